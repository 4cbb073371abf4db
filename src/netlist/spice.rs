//! Reader for the kit's SPICE subcircuits. The file is first cut into subcircuit blocks, which
//! checks its layout and the syntax of every element line; transistors are then built from the
//! blocks that are asked for. `read_cell` builds only the named cell, because the kit's antenna
//! cells instantiate diodes, which are no transistors and would otherwise fail every cell.

use std::collections::HashMap;
use std::path::Path;

use nom::bytes::complete::take_till1;
use nom::character::complete::{char, multispace0};
use nom::combinator::all_consuming;
use nom::multi::many0;
use nom::sequence::{preceded, separated_pair, terminated};
use nom::IResult;

use super::{Channel, Subckt, Transistor};
use crate::{fail, Error, Result};

/// One logical line: a physical line with its `+` continuations.
struct Card {
    /// Line number of the first physical line, counted from 1.
    line: usize,
    /// Index of the last physical line.
    last: usize,
    text: String,
}

/// An `X` or `M` line, split but not yet checked as a transistor.
struct Element {
    line: usize,
    name: String,
    nodes: Vec<String>,
    model: String,
    params: Vec<(String, String)>,
}

pub(crate) struct Block {
    pub(crate) name: String,
    pub(crate) ports: Vec<String>,
    pub(crate) line: usize,
    pub(crate) text: String,
    elements: Vec<Element>,
}

/// Element letters of the SPICE netlist, whose transistors are `X` calls of the PSP models.
const ELEMENTS: &[char] = &['X', 'M'];

pub fn parse_library(text: &str, file: &str) -> Result<Vec<Subckt>> {
    blocks(text, file, ELEMENTS)?
        .into_iter()
        .map(|block| subckt(block, file))
        .collect()
}

pub fn read_cell(path: &Path, cell: &str) -> Result<Subckt> {
    let (file, text) = read_netlist(path)?;
    let block = find_block(blocks(&text, &file, ELEMENTS)?, cell, &file)?;
    subckt(block, &file)
}

/// Reads a netlist file, returning its name for messages and its text.
pub(crate) fn read_netlist(path: &Path) -> Result<(String, String)> {
    let file = path.display().to_string();
    let text =
        std::fs::read_to_string(path).map_err(|e| Error(format!("cannot read {file}: {e}")))?;
    Ok((file, text))
}

pub(crate) fn find_block(blocks: Vec<Block>, cell: &str, file: &str) -> Result<Block> {
    match blocks.into_iter().find(|block| block.name == cell) {
        Some(block) => Ok(block),
        None => fail!("cell {cell} is not in {file}"),
    }
}

fn word(input: &str) -> IResult<&str, &str> {
    take_till1(char::is_whitespace)(input)
}

fn words(input: &str) -> Vec<&str> {
    let parsed: IResult<&str, Vec<&str>> =
        all_consuming(terminated(many0(preceded(multispace0, word)), multispace0))(input);
    match parsed {
        Ok((_, list)) => list,
        Err(_) => unreachable!("whitespace-separated words always parse"),
    }
}

fn parameter(input: &str) -> Option<(&str, &str)> {
    let parsed: IResult<&str, (&str, &str)> = all_consuming(separated_pair(
        take_till1(|c| c == '='),
        char('='),
        take_till1(|c| c == '='),
    ))(input);
    parsed.ok().map(|(_, pair)| pair)
}

fn cards(text: &str, file: &str) -> Result<Vec<Card>> {
    let mut cards: Vec<Card> = Vec::new();

    for (index, raw) in text.lines().enumerate() {
        let trimmed = raw.trim_start();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }

        if let Some(more) = trimmed.strip_prefix('+') {
            match cards.last_mut() {
                Some(card) => {
                    card.text.push(' ');
                    card.text.push_str(more);
                    card.last = index;
                }
                None => fail!(
                    "{file}:{}: continuation line with no line before it",
                    index + 1
                ),
            }
            continue;
        }

        cards.push(Card {
            line: index + 1,
            last: index,
            text: trimmed.to_string(),
        });
    }

    Ok(cards)
}

/// Cuts a netlist into subcircuit blocks, accepting elements whose names start with one of
/// `letters` (either case).
pub(crate) fn blocks(text: &str, file: &str, letters: &[char]) -> Result<Vec<Block>> {
    let lines: Vec<&str> = text.lines().collect();
    let mut blocks: Vec<Block> = Vec::new();
    let mut first_seen: HashMap<String, usize> = HashMap::new();
    let mut open: Option<Block> = None;

    for card in cards(text, file)? {
        let tokens = words(&card.text);
        let head = tokens[0];
        let line = card.line;

        if head.starts_with('.') {
            let dot = head.to_ascii_lowercase();
            match (dot.as_str(), open.take()) {
                (".subckt", None) => {
                    let Some(name) = tokens.get(1) else {
                        fail!("{file}:{line}: .subckt without a name");
                    };
                    let assigned = |t: &&&str| t.contains('=') || t.eq_ignore_ascii_case("params:");
                    if let Some(port) = tokens[2..].iter().find(assigned) {
                        fail!("{file}:{line}: subcircuit parameter {port} is not supported");
                    }
                    if let Some(earlier) = first_seen.insert(name.to_string(), line) {
                        fail!("{file}:{line}: subcircuit {name} is defined again, first at line {earlier}");
                    }
                    open = Some(Block {
                        name: name.to_string(),
                        ports: tokens[2..].iter().map(|t| t.to_string()).collect(),
                        line,
                        text: String::new(),
                        elements: Vec::new(),
                    });
                }
                (".subckt", Some(outer)) => {
                    fail!(
                        "{file}:{line}: .subckt inside subcircuit {} (line {})",
                        outer.name,
                        outer.line
                    )
                }
                (".ends", Some(mut block)) => {
                    if let Some(closing) = tokens.get(1) {
                        if *closing != block.name {
                            fail!(
                                "{file}:{line}: .ends {closing} closes subcircuit {}",
                                block.name
                            );
                        }
                    }
                    if tokens.len() > 2 {
                        fail!("{file}:{line}: .ends takes at most one name");
                    }
                    let mut body = lines[block.line - 1..=card.last].join("\n");
                    body.push('\n');
                    block.text = body;
                    blocks.push(block);
                }
                (".ends", None) => fail!("{file}:{line}: .ends without .subckt"),
                (_, Some(block)) => {
                    fail!(
                        "{file}:{line}: unexpected card {head} inside subcircuit {}",
                        block.name
                    )
                }
                (_, None) => fail!("{file}:{line}: unexpected card {head} outside a subcircuit"),
            }
            continue;
        }

        match open.as_mut() {
            Some(block) => block.elements.push(element(&tokens, file, line, letters)?),
            None => fail!("{file}:{line}: line outside a subcircuit: {}", card.text),
        }
    }

    if let Some(block) = open {
        fail!(
            "{file}:{}: subcircuit {} is never closed by .ends",
            block.line,
            block.name
        );
    }

    Ok(blocks)
}

fn element(tokens: &[&str], file: &str, line: usize, letters: &[char]) -> Result<Element> {
    let name = tokens[0];
    let kind = name.chars().next().map(|c| c.to_ascii_uppercase());
    if !kind.is_some_and(|k| letters.contains(&k)) {
        let expected: Vec<String> = letters.iter().map(|c| c.to_string()).collect();
        fail!(
            "{file}:{line}: unknown element {name}, expected an {} line",
            expected.join(" or ")
        );
    }

    let split = tokens
        .iter()
        .position(|t| t.contains('='))
        .unwrap_or(tokens.len());
    let (bare, assigned) = tokens.split_at(split);

    let mut params = Vec::new();
    for token in assigned {
        match parameter(token) {
            Some((key, value)) => params.push((key.to_string(), value.to_string())),
            None => fail!("{file}:{line}: {name}: parameter {token} is not key=value"),
        }
    }

    if bare.len() < 3 {
        fail!("{file}:{line}: {name}: too few terminals before the model");
    }

    Ok(Element {
        line,
        name: name.to_string(),
        nodes: bare[1..bare.len() - 1]
            .iter()
            .map(|t| t.to_string())
            .collect(),
        model: bare[bare.len() - 1].to_string(),
        params,
    })
}

pub(crate) fn subckt(block: Block, file: &str) -> Result<Subckt> {
    let devices = block
        .elements
        .into_iter()
        .map(|element| transistor(element, file))
        .collect::<Result<Vec<_>>>()?;

    Ok(Subckt {
        name: block.name,
        ports: block.ports,
        devices,
        text: block.text,
        line: block.line,
    })
}

fn transistor(element: Element, file: &str) -> Result<Transistor> {
    let Element {
        line,
        name,
        nodes,
        model,
        params,
    } = element;

    let lower = model.to_ascii_lowercase();
    let channel = if lower.contains("nmos") {
        Channel::N
    } else if lower.contains("pmos") {
        Channel::P
    } else {
        fail!("{file}:{line}: {name}: model {model} is neither an nmos nor a pmos");
    };

    let [drain, gate, source, bulk] = <[String; 4]>::try_from(nodes).map_err(|nodes| {
        let problem = if nodes.len() < 4 {
            "too few"
        } else {
            "too many"
        };
        Error(format!(
            "{file}:{line}: {name}: {problem} terminals for a transistor ({} of 4)",
            nodes.len()
        ))
    })?;

    Ok(Transistor {
        name,
        drain,
        gate,
        source,
        bulk,
        model,
        channel,
        params,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn kit_spice() -> PathBuf {
        let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the folder of the process kits");
        PathBuf::from(root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    }

    fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/netlist")
            .join(name)
    }

    fn parse_case(name: &str) -> Result<Vec<Subckt>> {
        let path = case(name);
        let text = std::fs::read_to_string(&path).expect("test case is readable");
        parse_library(&text, name)
    }

    fn failure(name: &str) -> String {
        match parse_case(name) {
            Ok(_) => panic!("{name} parsed, but it is garbled"),
            Err(e) => e.0,
        }
    }

    #[test]
    fn latch_keeps_ports_and_devices() {
        let cell = read_cell(&kit_spice(), "sg13g2_dlhrq_1").unwrap();
        assert_eq!(cell.ports, ["Q", "D", "GATE", "RESET_B", "VDD", "VSS"]);
        assert_eq!(cell.devices.len(), 20);
        assert!(cell
            .text
            .starts_with(".subckt sg13g2_dlhrq_1 Q D GATE RESET_B VDD VSS\n"));
        assert!(cell.text.ends_with(".ends\n"));

        let first = &cell.devices[0];
        assert_eq!(first.name, "XN8");
        assert_eq!(
            (
                first.drain.as_str(),
                first.gate.as_str(),
                first.source.as_str(),
                first.bulk.as_str()
            ),
            ("net116", "RESET_B", "VSS", "VSS")
        );
        assert_eq!(first.model, "sg13_lv_nmos");
        assert_eq!(first.channel, Channel::N);
        let keys: Vec<&str> = first.params.iter().map(|(k, _)| k.as_str()).collect();
        assert_eq!(keys, ["w", "l", "ng", "ad", "as", "pd", "ps", "m"]);
        assert_eq!(first.params[0].1, "740.00n");

        let pull_ups = cell
            .devices
            .iter()
            .filter(|d| d.channel == Channel::P)
            .count();
        assert_eq!(pull_ups, 10);
    }

    #[test]
    fn flip_flop_keeps_ports_and_devices() {
        let cell = read_cell(&kit_spice(), "sg13g2_dfrbp_1").unwrap();
        assert_eq!(
            cell.ports,
            ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
        );
        assert_eq!(cell.devices.len(), 34);
        assert_eq!(cell.text.lines().count(), 36);
        let pull_ups = cell
            .devices
            .iter()
            .filter(|d| d.channel == Channel::P)
            .count();
        assert_eq!(pull_ups, 17);

        let text = std::fs::read_to_string(kit_spice()).unwrap();
        let line = text.lines().nth(cell.line - 1).unwrap();
        assert_eq!(line, ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS");
    }

    #[test]
    fn missing_cell_is_named() {
        let e = read_cell(&kit_spice(), "sg13g2_nocell_1").unwrap_err();
        assert!(e.0.contains("cell sg13g2_nocell_1 is not in"), "{e}");
        assert!(e.0.contains("sg13g2_stdcell.spice"), "{e}");
    }

    #[test]
    fn missing_file_is_named() {
        let path = case("absent.sp");
        let e = read_cell(&path, "cell").unwrap_err();
        assert!(e.0.contains(&path.display().to_string()), "{e}");
    }

    #[test]
    fn kit_antenna_diodes_are_not_transistors() {
        let text = std::fs::read_to_string(kit_spice()).unwrap();
        let diode = 1 + text
            .lines()
            .position(|l| l.starts_with("XD1 VSS A dantenna"))
            .unwrap();

        let e = read_cell(&kit_spice(), "sg13g2_antennanp").unwrap_err();
        assert!(
            e.0.contains(&format!(":{diode}: XD1: model dantenna is neither")),
            "{e}"
        );

        let e = parse_library(&text, "stdcell").unwrap_err();
        assert!(e.0.starts_with(&format!("stdcell:{diode}: XD1")), "{e}");
    }

    #[test]
    fn continuation_lines_join() {
        let cells = parse_case("continued.sp").unwrap();
        assert_eq!(cells.len(), 2);

        let inverter = &cells[0];
        assert_eq!(inverter.name, "inv");
        assert_eq!(inverter.line, 3);
        assert_eq!(inverter.ports, ["Y", "A", "VDD", "VSS"]);
        let params: Vec<(&str, &str)> = inverter.devices[0]
            .params
            .iter()
            .map(|(k, v)| (k.as_str(), v.as_str()))
            .collect();
        assert_eq!(params, [("w", "1u"), ("l", "130n"), ("m", "1")]);
        assert_eq!(inverter.devices[1].name, "MP1");
        assert_eq!(inverter.devices[1].bulk, "VDD");
        assert_eq!(inverter.devices[1].channel, Channel::P);
        assert!(inverter.text.contains("+ w=1u\n"));
        assert!(inverter.text.ends_with(".ENDS inv\n"));

        assert_eq!(cells[1].name, "buf");
        assert_eq!(cells[1].ports, ["X", "A", "VDD", "VSS"]);
        assert_eq!(cells[1].devices.len(), 1);
    }

    #[test]
    fn garbled_lines_fail_with_their_line() {
        let cases = [
            (
                "few_terminals.sp",
                "few_terminals.sp:4:",
                "too few terminals",
            ),
            ("bare_parameter.sp", "bare_parameter.sp:3:", "not key=value"),
            (
                "unknown_element.sp",
                "unknown_element.sp:5:",
                "unknown element R1",
            ),
            (
                "card_inside.sp",
                "card_inside.sp:4:",
                "unexpected card .param",
            ),
            ("stray_ends.sp", "stray_ends.sp:6:", ".ends without .subckt"),
            ("never_closed.sp", "never_closed.sp:2:", "never closed"),
            ("nameless.sp", "nameless.sp:3:", ".subckt without a name"),
            ("outside.sp", "outside.sp:2:", "outside a subcircuit"),
            (
                "other_model.sp",
                "other_model.sp:3:",
                "neither an nmos nor a pmos",
            ),
            ("leading_plus.sp", "leading_plus.sp:2:", "continuation line"),
        ];
        for (name, place, what) in cases {
            let e = failure(name);
            assert!(e.starts_with(place), "{name}: {e}");
            assert!(e.contains(what), "{name}: {e}");
        }
    }

    #[test]
    fn terminal_count_limits() {
        let three = "X1 d g s nmos w=1u";
        let e = parse_library(&format!(".subckt c d g s\n{three}\n.ends\n"), "f").unwrap_err();
        assert!(
            e.0.contains("too few terminals for a transistor (3 of 4)"),
            "{e}"
        );

        let five = "X1 d g s b e nmos";
        let e = parse_library(&format!(".subckt c d g s b e\n{five}\n.ends\n"), "f").unwrap_err();
        assert!(
            e.0.contains("too many terminals for a transistor (5 of 4)"),
            "{e}"
        );

        let four = ".subckt c d g s b\nX1 d g s b nmos\nM2 d g s b pmos\n.ends\n";
        assert_eq!(parse_library(four, "f").unwrap()[0].devices.len(), 2);

        let e = parse_library(".subckt c d g\nM1 d g nmos\n.ends\n", "f").unwrap_err();
        assert!(
            e.0.contains("f:2: M1: too few terminals for a transistor (2 of 4)"),
            "{e}"
        );

        let e = parse_library(".subckt c d\nX1 nmos w=1u\n.ends\n", "f").unwrap_err();
        assert!(
            e.0.contains("f:2: X1: too few terminals before the model"),
            "{e}"
        );
    }

    #[test]
    fn parameters_must_be_single_assignments() {
        for bad in ["w=", "=1u", "w=1u=2u"] {
            let text = format!(".subckt c d g s b\nX1 d g s b nmos {bad}\n.ends\n");
            let e = parse_library(&text, "f").unwrap_err();
            assert!(e.0.starts_with("f:2: X1: parameter"), "{bad}: {e}");
        }
    }

    #[test]
    fn subckt_names_and_closings_are_checked() {
        let twice = ".subckt c a\n.ends\n.subckt c a\n.ends\n";
        let e = parse_library(twice, "f").unwrap_err();
        assert!(
            e.0.starts_with("f:3:") && e.0.contains("first at line 1"),
            "{e}"
        );

        let wrong = ".subckt c a\n.ends d\n";
        let e = parse_library(wrong, "f").unwrap_err();
        assert!(e.0.starts_with("f:2: .ends d closes subcircuit c"), "{e}");

        let nested = ".subckt c a\n.SUBCKT d a\n.ends\n.ends\n";
        assert!(parse_library(nested, "f")
            .unwrap_err()
            .0
            .starts_with("f:2:"));

        for header in [".subckt c a w=1u", ".subckt c a PARAMS: w=1u"] {
            let e = parse_library(&format!("{header}\n.ends\n"), "f").unwrap_err();
            assert!(e.0.starts_with("f:1: subcircuit parameter"), "{e}");
        }
    }

    #[test]
    fn empty_file_has_no_cells() {
        assert!(parse_library("* nothing\n\n", "f").unwrap().is_empty());
        let e = read_cell(&case("continued.sp"), "nand2").unwrap_err();
        assert!(e.0.starts_with("cell nand2 is not in"), "{e}");
    }
}
