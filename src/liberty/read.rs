//! Liberty's generic syntax read into a tree of groups and attributes.
//!
//! The reader knows no attribute names. It keeps every group, simple attribute and complex
//! attribute with the line where it begins, and drops quotes, so that `output` and `"output"`
//! read the same. Typed extraction in the parent module works on this tree.

use std::cell::Cell;
use std::path::Path;

use nom::branch::alt;
use nom::bytes::complete::{tag, take_until, take_while, take_while1};
use nom::character::complete::{char, multispace1};
use nom::combinator::{recognize, value};
use nom::error::{ErrorKind, ParseError};
use nom::multi::many0;
use nom::sequence::{pair, preceded};
use serde::Serialize;

use crate::{fail, Error, Result};

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Attribute {
    pub name: String,
    pub value: Value,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub enum Value {
    /// `name : value ;`
    Simple(String),
    /// `name (a, b, ...) ;`
    Complex(Vec<String>),
}

impl Group {
    pub fn groups_of<'g>(&'g self, kind: &'g str) -> impl Iterator<Item = &'g Group> + 'g {
        self.groups.iter().filter(move |g| g.kind == kind)
    }

    pub fn attributes_of<'g>(&'g self, name: &'g str) -> impl Iterator<Item = &'g Attribute> + 'g {
        self.attributes.iter().filter(move |a| a.name == name)
    }

    /// The group as it opens, for messages: `cell (sg13g2_dfrbp_1)`.
    pub fn title(&self) -> String {
        format!("{} ({})", self.kind, self.args.join(", "))
    }
}

pub fn read(path: &Path) -> Result<Group> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| Error(format!("cannot read {}: {e}", path.display())))?;
    parse(&text, &path.display().to_string())
}

/// Parses a whole file, which must hold exactly one top group.
pub fn parse(text: &str, file: &str) -> Result<Group> {
    let lines = Lines::new(text);
    let located = |rest: &str, message: String| Error(format!("{file}:{}: {message}", lines.at(rest)));

    let start = skip(text).map_err(|e| located(e.at, e.message))?;
    if start.is_empty() {
        fail!("{file}: holds no Liberty group");
    }
    let unbalanced = |at: &str, message: String| match lines.misaligned.take() {
        Some(m) => Error(format!(
            "{file}:{}: a brace is likely missing or extra in {}, whose closing brace at line {} is out of line with it; {} at line {}",
            m.line,
            m.title,
            m.closing,
            message,
            lines.at(at)
        )),
        None => located(at, message),
    };

    let (rest, item) = statement(&lines)(start).map_err(|e| match e {
        nom::Err::Error(f) | nom::Err::Failure(f) if f.unbalanced => unbalanced(f.at, f.message),
        nom::Err::Error(f) | nom::Err::Failure(f) => located(f.at, f.message),
        nom::Err::Incomplete(_) => Error(format!("{file}: ends early")),
    })?;
    let Item::Group(group) = item else {
        fail!("{file}:{}: the file must begin with a group, not an attribute", lines.at(start));
    };

    let rest = skip(rest).map_err(|e| located(e.at, e.message))?;
    if !rest.is_empty() {
        return Err(unbalanced(rest, format!("text follows the end of {}", group.title())));
    }
    Ok(group)
}

struct Lines {
    length: usize,
    starts: Vec<usize>,
    indents: Vec<usize>,
    /// First group whose closing brace is not lined up with its opening line.
    misaligned: Cell<Option<Misaligned>>,
}

struct Misaligned {
    line: usize,
    title: String,
    closing: usize,
}

impl Lines {
    fn new(text: &str) -> Lines {
        let starts: Vec<usize> = std::iter::once(0)
            .chain(text.match_indices('\n').map(|(i, _)| i + 1))
            .collect();
        let indents = starts
            .iter()
            .map(|&s| text[s..].len() - text[s..].trim_start_matches([' ', '\t']).len())
            .collect();
        Lines {
            length: text.len(),
            starts,
            indents,
            misaligned: Cell::new(None),
        }
    }

    /// Line, counted from 1, where `rest` begins.
    fn at(&self, rest: &str) -> usize {
        let offset = self.length - rest.len();
        self.starts.partition_point(|&s| s <= offset)
    }

    fn column(&self, rest: &str) -> usize {
        self.length - rest.len() - self.starts[self.at(rest) - 1]
    }

    /// Notes a group closed on a later line by a brace indented unlike its opening line.
    /// Only the first is kept, since one missing brace shifts every group after it.
    fn closing(&self, group: &Group, brace: &str) {
        let closing = self.at(brace);
        if closing == group.line || self.column(brace) == self.indents[group.line - 1] {
            return;
        }
        let first = self.misaligned.take().unwrap_or(Misaligned {
            line: group.line,
            title: group.title(),
            closing,
        });
        self.misaligned.set(Some(first));
    }
}

#[derive(Debug)]
struct Fault<'a> {
    at: &'a str,
    message: String,
    /// Set where braces do not balance, so that the message can name a likely place.
    unbalanced: bool,
}

impl<'a> ParseError<&'a str> for Fault<'a> {
    fn from_error_kind(input: &'a str, kind: ErrorKind) -> Self {
        Fault {
            at: input,
            message: format!("unexpected text ({kind:?})"),
            unbalanced: false,
        }
    }

    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

type Parsed<'a, T> = nom::IResult<&'a str, T, Fault<'a>>;

fn failure<T>(at: &str, message: String) -> Parsed<'_, T> {
    Err(nom::Err::Failure(Fault {
        at,
        message,
        unbalanced: false,
    }))
}

/// Turns a recoverable miss into `None` and keeps a committed failure.
fn attempt<'a, T>(result: Parsed<'a, T>) -> std::result::Result<Option<(&'a str, T)>, nom::Err<Fault<'a>>> {
    match result {
        Ok(found) => Ok(Some(found)),
        Err(nom::Err::Error(_)) => Ok(None),
        Err(other) => Err(other),
    }
}

enum Item {
    Group(Group),
    Attribute(Attribute),
}

/// Skips blanks, both kinds of comment and backslash line continuations.
fn skip(input: &str) -> std::result::Result<&str, Fault<'_>> {
    let block = preceded(tag("/*"), pair(take_until("*/"), tag("*/")));
    let line = preceded(tag("//"), take_while(|c| c != '\n'));
    let continuation = pair(char('\\'), alt((tag("\r\n"), tag("\n"))));
    let mut filler = many0(alt((
        value((), multispace1),
        value((), block),
        value((), line),
        value((), continuation),
    )));
    match filler(input) {
        Ok((rest, _)) if rest.starts_with("/*") => Err(Fault {
            at: rest,
            message: "comment is never closed".to_string(),
            unbalanced: false,
        }),
        Ok((rest, _)) => Ok(rest),
        Err(nom::Err::Error(f) | nom::Err::Failure(f)) => Err(f),
        Err(nom::Err::Incomplete(_)) => Err(Fault {
            at: input,
            message: "text ends early".to_string(),
            unbalanced: false,
        }),
    }
}

fn blank(input: &str) -> Parsed<'_, ()> {
    match skip(input) {
        Ok(rest) => Ok((rest, ())),
        Err(f) => Err(nom::Err::Failure(f)),
    }
}

fn name(input: &str) -> Parsed<'_, &str> {
    recognize(pair(
        take_while1(|c: char| c.is_ascii_alphabetic() || c == '_'),
        take_while(|c: char| c.is_ascii_alphanumeric() || c == '_'),
    ))(input)
}

fn bare(input: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| !c.is_whitespace() && !"\";,(){}\\".contains(c))(input)
}

/// A quoted string without its quotes. A backslash before a line end joins the lines, and
/// `\"` stands for a quote; any other backslash is kept.
fn quoted(input: &str) -> Parsed<'_, String> {
    let (mut rest, _) = char('"')(input)?;
    let mut text = String::new();
    loop {
        let mut chars = rest.chars();
        match chars.next() {
            None => return failure(input, "quoted string is never closed".to_string()),
            Some('"') => return Ok((chars.as_str(), text)),
            Some('\\') => {
                let after = chars.as_str();
                if let Some(next) = after.strip_prefix("\r\n").or_else(|| after.strip_prefix('\n')) {
                    rest = next;
                } else if let Some(next) = after.strip_prefix('"') {
                    text.push('"');
                    rest = next;
                } else {
                    text.push('\\');
                    rest = after;
                }
            }
            Some(c) => {
                text.push(c);
                rest = chars.as_str();
            }
        }
    }
}

fn word(input: &str) -> Parsed<'_, String> {
    alt((quoted, |i| bare(i).map(|(r, w)| (r, w.to_string()))))(input)
}

fn statement<'a>(lines: &'a Lines) -> impl Fn(&'a str) -> Parsed<'a, Item> + 'a {
    move |input| {
        let line = lines.at(input);
        let Ok((rest, title)) = name(input) else {
            let found: String = input.chars().take(12).collect();
            return failure(input, format!("expected an attribute or group name, found '{found}'"));
        };
        let (rest, _) = blank(rest)?;

        if let Ok((rest, _)) = char::<_, Fault>(':')(rest) {
            let (rest, _) = blank(rest)?;
            let Some((rest, text)) = attempt(word(rest))? else {
                return failure(input, format!("attribute {title} has no value"));
            };
            let (after, _) = blank(rest)?;
            let Ok((rest, _)) = char::<_, Fault>(';')(after) else {
                return failure(input, format!("attribute {title} has no ';' after its value"));
            };
            return Ok((
                rest,
                Item::Attribute(Attribute {
                    name: title.to_string(),
                    value: Value::Simple(text),
                    line,
                }),
            ));
        }

        let Ok((rest, _)) = char::<_, Fault>('(')(rest) else {
            return failure(input, format!("{title} is followed by neither ':' nor '('"));
        };
        let (rest, args) = arguments(rest, input, title)?;
        let (rest, _) = blank(rest)?;

        if let Ok((rest, _)) = char::<_, Fault>(';')(rest) {
            return Ok((
                rest,
                Item::Attribute(Attribute {
                    name: title.to_string(),
                    value: Value::Complex(args),
                    line,
                }),
            ));
        }
        let Ok((mut rest, _)) = char::<_, Fault>('{')(rest) else {
            return failure(input, format!("{title} (...) is followed by neither ';' nor '{{'"));
        };

        let mut group = Group {
            kind: title.to_string(),
            args,
            attributes: Vec::new(),
            groups: Vec::new(),
            line,
        };
        loop {
            let (next, _) = blank(rest)?;
            if next.is_empty() {
                return Err(nom::Err::Failure(Fault {
                    at: input,
                    message: format!("{} is never closed", group.title()),
                    unbalanced: true,
                }));
            }
            if let Ok((after, _)) = char::<_, Fault>('}')(next) {
                lines.closing(&group, next);
                return Ok((after, Item::Group(group)));
            }
            let (next, item) = statement(lines)(next)?;
            match item {
                Item::Group(g) => group.groups.push(g),
                Item::Attribute(a) => group.attributes.push(a),
            }
            rest = next;
        }
    }
}

/// Arguments after the opening parenthesis, through the closing one.
fn arguments<'a>(input: &'a str, start: &'a str, title: &str) -> Parsed<'a, Vec<String>> {
    let mut args = Vec::new();
    let (mut rest, _) = blank(input)?;
    if let Ok((rest, _)) = char::<_, Fault>(')')(rest) {
        return Ok((rest, args));
    }
    loop {
        let Some((next, arg)) = attempt(word(rest))? else {
            return failure(start, format!("{title} has a malformed argument list"));
        };
        args.push(arg);
        let (next, _) = blank(next)?;
        let closing: Parsed<char> = alt((char(','), char(')')))(next);
        match closing {
            Ok((after, ',')) => rest = blank(after)?.0,
            Ok((after, _)) => return Ok((after, args)),
            Err(_) => {
                return failure(start, format!("{title} has an argument list that is never closed"))
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn failure(text: &str) -> String {
        match parse(text, "f.lib") {
            Ok(g) => panic!("parsed {}, but the text is garbled", g.title()),
            Err(e) => e.0,
        }
    }

    #[test]
    fn groups_and_both_attribute_kinds_keep_their_lines() {
        let text = "/* head */\nlibrary (lib) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1,pf);\n  cell (inv) {\n    area : 1.5 ;\n  }\n}\n";
        let lib = parse(text, "f.lib").unwrap();
        assert_eq!(lib.title(), "library (lib)");
        assert_eq!(lib.line, 2);
        assert_eq!(lib.attributes[0].value, Value::Simple("1ns".to_string()));
        assert_eq!(lib.attributes[0].line, 3);
        assert_eq!(
            lib.attributes[1].value,
            Value::Complex(vec!["1".to_string(), "pf".to_string()])
        );
        assert_eq!(lib.groups[0].line, 5);
        assert_eq!(lib.groups[0].attributes[0].line, 6);
    }

    #[test]
    fn comments_and_continuations_are_blanks() {
        let text = "library (lib) { // trailing\n  /* a\n  b */ values ( \\\n    \"1, 2\", \\\n    \"3, \\\n4\" ) ;\n  empty () { }\n}";
        let lib = parse(text, "f.lib").unwrap();
        let values = &lib.attributes[0];
        assert_eq!(values.line, 3);
        assert_eq!(
            values.value,
            Value::Complex(vec!["1, 2".to_string(), "3, 4".to_string()])
        );
        assert!(lib.groups[0].args.is_empty());
    }

    #[test]
    fn quotes_do_not_change_a_value() {
        let lib = parse("library (x) { a : output; b : \"output\"; }", "f.lib").unwrap();
        assert_eq!(lib.attributes[0].value, lib.attributes[1].value);
    }

    #[test]
    fn garbles_fail_with_their_line() {
        let cases = [
            ("library (x) {\n  cell (a) {\n  }\n", "f.lib:1: library (x) is never closed"),
            ("library (x) {\n  cell (a) {\n    area : 1;\n}\n", "f.lib:2: a brace is likely missing or extra in cell (a), whose closing brace at line 4 is out of line with it; library (x) is never closed at line 1"),
            ("library (x) {\n}\n}\n", "f.lib:3: text follows the end of library (x)"),
            ("library (x) {\n  pin (a) {\n    }\n  }\n}\n", "f.lib:2: a brace is likely missing or extra in pin (a), whose closing brace at line 3 is out of line with it; text follows the end of library (x) at line 5"),
            ("library (x) {\n  area : 1\n  b : 2;\n}\n", "f.lib:2: attribute area has no ';'"),
            ("library (x) {\n  area : ;\n}\n", "f.lib:2: attribute area has no value"),
            ("library (x) {\n  area :\n}\n", "f.lib:2: attribute area has no value"),
            ("library (x) {\n  fanout_length (1, 2)\n}\n", "f.lib:2: fanout_length (...) is followed by neither"),
            ("library (x) {\n  pin (a, ) { }\n}\n", "f.lib:2: pin has a malformed argument list"),
            ("library (x) {\n  pin (a b) { }\n}\n", "f.lib:2: pin has an argument list that is never closed"),
            ("library (x) {\n  f : \"A+B;\n}\n", "f.lib:2: quoted string is never closed"),
            ("library (x) {\n  area 1;\n}\n", "f.lib:2: area is followed by neither ':' nor '('"),
            ("library (x) {\n  ; }\n", "f.lib:2: expected an attribute or group name, found '; }"),
            ("library (x) {\n  /* open\n}\n", "f.lib:2: comment is never closed"),
            ("area : 1;\n", "f.lib:1: the file must begin with a group"),
            ("\n/* nothing */\n", "f.lib: holds no Liberty group"),
        ];
        for (text, expected) in cases {
            let message = failure(text);
            assert!(message.starts_with(expected), "{text:?} gave {message}");
        }
    }
}
