//! Liberty Boolean expressions. Inversion binds tightest, then XOR, then AND, then OR, as in
//! the Liberty Reference Manual's section on pin functions. Two expressions are compared by
//! their truth tables over the union of their variables, and a truth table is written back as
//! a minimal sum of products in the form the kit uses (`(SCE*SCD)+(!SCE*D)`).

use std::borrow::Cow;
use std::collections::{BTreeMap, BTreeSet};

use nom::branch::alt;
use nom::bytes::complete::take_while1;
use nom::character::complete::{char, multispace0};
use nom::combinator::{all_consuming, map};
use nom::multi::many0;
use nom::sequence::{delimited, preceded, terminated};
use nom::IResult;
use serde::Serialize;

use crate::{fail, Result};

/// Most variables that `sum_of_products` writes.
pub const MAX_WRITTEN: usize = 8;

/// Most variables in the union that `equivalent` enumerates.
pub const MAX_COMPARED: usize = 16;

#[derive(Debug, Clone, PartialEq, Eq, Serialize)]
pub enum Expr {
    Constant(bool),
    Variable(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

pub fn parse(text: &str) -> Result<Expr> {
    match all_consuming(delimited(multispace0, or, multispace0))(text) {
        Ok((_, expr)) => {
            if let Some(value) = expr.clear_preset_value() {
                fail!("\"{text}\" is a clear_preset_var value ({value}), not a Boolean expression");
            }
            Ok(expr)
        }
        Err(nom::Err::Error(e) | nom::Err::Failure(e)) => {
            let column = text.len() - e.input.len() + 1;
            let found = if e.input.is_empty() {
                "the end".to_string()
            } else {
                format!("'{}'", e.input.chars().next().unwrap_or(' '))
            };
            fail!("cannot read Boolean expression \"{text}\": unexpected {found} at column {column}")
        }
        Err(nom::Err::Incomplete(_)) => fail!("cannot read Boolean expression \"{text}\""),
    }
}

impl Expr {
    pub fn variables(&self) -> Vec<String> {
        let mut names = BTreeSet::new();
        self.collect(&mut names);
        names.into_iter().collect()
    }

    /// Value under an assignment, which must give every variable of the expression.
    pub fn eval(&self, assignment: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Constant(v) => *v,
            Expr::Variable(name) => match assignment.get(name) {
                Some(v) => *v,
                None => fail!("variable {name} has no value in the assignment"),
            },
            Expr::Not(a) => !a.eval(assignment)?,
            Expr::And(a, b) => a.eval(assignment)? && b.eval(assignment)?,
            Expr::Or(a, b) => a.eval(assignment)? || b.eval(assignment)?,
            Expr::Xor(a, b) => a.eval(assignment)? != b.eval(assignment)?,
        })
    }

    /// Value with `values[i]` given to `variables[i]`; a variable not listed is an error.
    pub fn eval_row(&self, variables: &[String], values: &[bool]) -> Result<bool> {
        Ok(match self {
            Expr::Constant(v) => *v,
            Expr::Variable(name) => match variables.iter().position(|v| v == name) {
                Some(i) => values[i],
                None => fail!("variable {name} is not among {}", variables.join(", ")),
            },
            Expr::Not(a) => !a.eval_row(variables, values)?,
            Expr::And(a, b) => a.eval_row(variables, values)? && b.eval_row(variables, values)?,
            Expr::Or(a, b) => a.eval_row(variables, values)? || b.eval_row(variables, values)?,
            Expr::Xor(a, b) => a.eval_row(variables, values)? != b.eval_row(variables, values)?,
        })
    }

    fn collect(&self, names: &mut BTreeSet<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Variable(name) => {
                names.insert(name.clone());
            }
            Expr::Not(a) => a.collect(names),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect(names);
                b.collect(names);
            }
        }
    }

    fn clear_preset_value(&self) -> Option<&str> {
        match self {
            Expr::Variable(name) if name == "H" || name == "L" => Some(name),
            Expr::Not(a) => a.clear_preset_value(),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.clear_preset_value().or_else(|| b.clear_preset_value())
            }
            _ => None,
        }
    }
}

/// Either side of `equivalent`: a parsed expression or its text.
pub trait Operand {
    fn expression(&self) -> Result<Cow<'_, Expr>>;
}

impl Operand for Expr {
    fn expression(&self) -> Result<Cow<'_, Expr>> {
        Ok(Cow::Borrowed(self))
    }
}

impl Operand for str {
    fn expression(&self) -> Result<Cow<'_, Expr>> {
        parse(self).map(Cow::Owned)
    }
}

impl Operand for String {
    fn expression(&self) -> Result<Cow<'_, Expr>> {
        self.as_str().expression()
    }
}

/// Whether two expressions agree on every row of the union of their variables.
pub fn equivalent<A, B>(a: &A, b: &B) -> Result<bool>
where
    A: Operand + ?Sized,
    B: Operand + ?Sized,
{
    let (a, b) = (a.expression()?, b.expression()?);
    let mut names: BTreeSet<String> = a.variables().into_iter().collect();
    names.extend(b.variables());
    let variables: Vec<String> = names.into_iter().collect();
    if variables.len() > MAX_COMPARED {
        fail!(
            "cannot compare expressions over {} variables; at most {MAX_COMPARED} are enumerated",
            variables.len()
        );
    }

    let mut values = vec![false; variables.len()];
    for row in 0..1usize << variables.len() {
        for (i, v) in values.iter_mut().enumerate() {
            *v = row >> i & 1 == 1;
        }
        if a.eval_row(&variables, &values)? != b.eval_row(&variables, &values)? {
            return Ok(false);
        }
    }
    Ok(true)
}

/// Minimal sum of products of a truth table, written in Liberty syntax.
///
/// Literals follow the order of `variables`, and products are ordered by their literals on
/// the same variables, a true literal before a false one. Panics past `MAX_WRITTEN`
/// variables, since the exact cover search grows too fast beyond them.
pub fn sum_of_products(variables: &[String], value: impl Fn(&[bool]) -> bool) -> String {
    let n = variables.len();
    assert!(
        n <= MAX_WRITTEN,
        "sum_of_products writes at most {MAX_WRITTEN} variables, and was given {n}"
    );

    let mut ones = Vec::new();
    let mut values = vec![false; n];
    for row in 0..1u32 << n {
        for (i, v) in values.iter_mut().enumerate() {
            *v = row >> i & 1 == 1;
        }
        if value(&values) {
            ones.push(row);
        }
    }
    if ones.is_empty() {
        return "0".to_string();
    }
    if ones.len() == 1 << n {
        return "1".to_string();
    }

    let mut table = vec![false; 1 << n];
    for &row in &ones {
        table[row as usize] = true;
    }
    let primes = prime_implicants(n, &table);
    let mut cover = minimum_cover(&primes, &ones);

    // Product order
    cover.sort_by_key(|cube| {
        (0..n)
            .map(|i| match (cube.care >> i & 1, cube.value >> i & 1) {
                (1, 1) => 0,
                (1, _) => 1,
                _ => 2,
            })
            .collect::<Vec<u8>>()
    });

    let products: Vec<String> = cover
        .iter()
        .map(|cube| {
            let literals: Vec<String> = (0..n)
                .filter(|&i| cube.care >> i & 1 == 1)
                .map(|i| {
                    if cube.value >> i & 1 == 1 {
                        variables[i].clone()
                    } else {
                        format!("!{}", variables[i])
                    }
                })
                .collect();
            literals.join("*")
        })
        .collect();

    if products.len() == 1 {
        return products.into_iter().next().unwrap_or_default();
    }
    products
        .into_iter()
        .map(|p| if p.contains('*') { format!("({p})") } else { p })
        .collect::<Vec<_>>()
        .join("+")
}

/// A product term: bit i of `care` says variable i appears, bit i of `value` its polarity.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Cube {
    care: u32,
    value: u32,
}

impl Cube {
    fn literals(&self) -> u32 {
        self.care.count_ones()
    }

    fn rows(&self, n: usize) -> impl Iterator<Item = u32> + '_ {
        let free = !self.care & ((1u32 << n) - 1);
        // Subsets of the free bits
        let mut subset = Some(0u32);
        std::iter::from_fn(move || {
            let current = subset?;
            subset = if current == free {
                None
            } else {
                Some((current.wrapping_sub(free)) & free)
            };
            Some(self.value | current)
        })
    }

    fn covers(&self, row: u32) -> bool {
        row & self.care == self.value
    }
}

/// Every cube whose rows are all true and from which no literal can be dropped.
fn prime_implicants(n: usize, table: &[bool]) -> Vec<Cube> {
    let implicant = |cube: &Cube| cube.rows(n).all(|row| table[row as usize]);
    let mut primes = Vec::new();
    for care in 0..1u32 << n {
        let mut value = care;
        loop {
            let cube = Cube { care, value };
            if implicant(&cube)
                && (0..n).filter(|&i| care >> i & 1 == 1).all(|i| {
                    let wider = Cube {
                        care: care & !(1 << i),
                        value: value & !(1 << i),
                    };
                    !implicant(&wider)
                })
            {
                primes.push(cube);
            }
            if value == 0 {
                break;
            }
            value = (value - 1) & care;
        }
    }
    primes
}

/// Fewest products, then fewest literals, that cover every true row.
fn minimum_cover(primes: &[Cube], ones: &[u32]) -> Vec<Cube> {
    struct Search<'p> {
        primes: &'p [Cube],
        ones: &'p [u32],
        best: Option<(usize, u32, Vec<usize>)>,
    }

    impl Search<'_> {
        fn run(&mut self, chosen: &mut Vec<usize>, literals: u32) {
            let uncovered: Vec<u32> = self
                .ones
                .iter()
                .copied()
                .filter(|&row| !chosen.iter().any(|&p| self.primes[p].covers(row)))
                .collect();
            if let Some((count, least, _)) = &self.best {
                let bound = chosen.len() + usize::from(!uncovered.is_empty());
                if bound > *count || (bound == *count && literals >= *least) {
                    return;
                }
            }
            if uncovered.is_empty() {
                self.best = Some((chosen.len(), literals, chosen.clone()));
                return;
            }

            // Branch on the row with fewest covering primes
            let candidates = |row: u32| -> Vec<usize> {
                (0..self.primes.len())
                    .filter(|&p| self.primes[p].covers(row))
                    .collect()
            };
            let row = uncovered
                .iter()
                .copied()
                .min_by_key(|&row| candidates(row).len())
                .unwrap_or(uncovered[0]);
            let mut options = candidates(row);
            options.sort_by_key(|&p| self.primes[p].literals());
            for p in options {
                chosen.push(p);
                self.run(chosen, literals + self.primes[p].literals());
                chosen.pop();
            }
        }
    }

    let mut search = Search {
        primes,
        ones,
        best: None,
    };
    search.run(&mut Vec::new(), 0);
    let (_, _, chosen) = search.best.unwrap_or_default();
    chosen.into_iter().map(|p| primes[p]).collect()
}

// Grammar, loosest first

fn or(input: &str) -> IResult<&str, Expr> {
    let (rest, first) = and(input)?;
    let (rest, others) = many0(preceded(
        terminated(alt((char('+'), char('|'))), multispace0),
        and,
    ))(rest)?;
    Ok((rest, others.into_iter().fold(first, |a, b| Expr::Or(Box::new(a), Box::new(b)))))
}

fn and(input: &str) -> IResult<&str, Expr> {
    let (rest, first) = xor(input)?;
    let explicit = preceded(terminated(alt((char('*'), char('&'))), multispace0), xor);
    let (rest, others) = many0(alt((explicit, xor)))(rest)?;
    Ok((rest, others.into_iter().fold(first, |a, b| Expr::And(Box::new(a), Box::new(b)))))
}

fn xor(input: &str) -> IResult<&str, Expr> {
    let (rest, first) = unary(input)?;
    let (rest, others) = many0(preceded(terminated(char('^'), multispace0), unary))(rest)?;
    Ok((rest, others.into_iter().fold(first, |a, b| Expr::Xor(Box::new(a), Box::new(b)))))
}

fn unary(input: &str) -> IResult<&str, Expr> {
    alt((
        map(preceded(terminated(char('!'), multispace0), unary), |e| {
            Expr::Not(Box::new(e))
        }),
        postfix,
    ))(input)
}

fn postfix(input: &str) -> IResult<&str, Expr> {
    let (rest, base) = primary(input)?;
    let (rest, primes) = terminated(many0(terminated(char('\''), multispace0)), multispace0)(rest)?;
    Ok((rest, primes.into_iter().fold(base, |e, _| Expr::Not(Box::new(e)))))
}

fn primary(input: &str) -> IResult<&str, Expr> {
    let parenthesised = delimited(
        terminated(char('('), multispace0),
        or,
        char(')'),
    );
    alt((parenthesised, |i| {
        let (rest, text) = take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_')(i)?;
        let (rest, _) = multispace0(rest)?;
        match text {
            "0" => Ok((rest, Expr::Constant(false))),
            "1" => Ok((rest, Expr::Constant(true))),
            _ if text.starts_with(|c: char| c.is_ascii_digit()) => Err(nom::Err::Error(
                nom::error::Error::new(i, nom::error::ErrorKind::Digit),
            )),
            _ => Ok((rest, Expr::Variable(text.to_string()))),
        }
    }))(input)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    fn same(a: &str, b: &str) -> bool {
        let by_text = equivalent(a, b).unwrap();
        assert_eq!(equivalent(&parse(a).unwrap(), &parse(b).unwrap()).unwrap(), by_text);
        by_text
    }

    fn written(variables: &[&str], text: &str) -> String {
        let expr = parse(text).unwrap();
        let variables = names(variables);
        sum_of_products(&variables, |values| expr.eval_row(&variables, values).unwrap())
    }

    #[test]
    fn every_operator_spelling_reads() {
        let var = |n: &str| Box::new(Expr::Variable(n.to_string()));
        let and = Expr::And(var("A"), var("B"));
        for text in ["A*B", "A&B", "A B", " A  *  B ", "(A)(B)"] {
            assert_eq!(parse(text).unwrap(), and, "{text}");
        }
        let or = Expr::Or(var("A"), var("B"));
        for text in ["A+B", "A|B", "(A + B)"] {
            assert_eq!(parse(text).unwrap(), or, "{text}");
        }
        assert_eq!(parse("A'").unwrap(), Expr::Not(var("A")));
        assert_eq!(parse("!A").unwrap(), Expr::Not(var("A")));
        assert_eq!(parse("A^B").unwrap(), Expr::Xor(var("A"), var("B")));
        assert_eq!(parse("0").unwrap(), Expr::Constant(false));
        assert_eq!(parse("1").unwrap(), Expr::Constant(true));
        assert_eq!(parse("int_GATE").unwrap(), *var("int_GATE"));
    }

    #[test]
    fn inversion_then_xor_then_and_then_or() {
        assert!(same("A+B*C", "A+(B*C)"));
        assert!(!same("A+B*C", "(A+B)*C"));
        assert!(same("A*B^C", "A*(B^C)"));
        assert!(!same("A*B^C", "(A*B)^C"));
        assert!(same("!A*B", "(!A)*B"));
        assert!(same("A^B'", "A^(!B)"));
        assert!(same("(A+B)'", "!A*!B"));
        assert!(same("A''", "A"));
        assert!(same("A B+C", "(A*B)+C"));
    }

    #[test]
    fn eval_needs_every_variable() {
        let expr = parse("(SCE*SCD)+(!SCE*D)").unwrap();
        let assignment: BTreeMap<String, bool> =
            [("SCE", true), ("SCD", false), ("D", true)].map(|(k, v)| (k.to_string(), v)).into();
        assert!(!expr.eval(&assignment).unwrap());
        let partial: BTreeMap<String, bool> = [("SCE".to_string(), false)].into();
        let message = expr.eval(&partial).unwrap_err().0;
        assert!(message.contains("has no value in the assignment"), "{message}");
        assert_eq!(expr.variables(), ["D", "SCD", "SCE"]);
        assert!(parse("1").unwrap().variables().is_empty());
    }

    #[test]
    fn equal_and_unequal_functions() {
        assert!(same("!(A*B)", "!A+!B"));
        assert!(same("A^B", "(A*!B)+(!A*B)"));
        assert!(same("!(A^B)", "(A*B)+(!A*!B)"));
        assert!(same("A", "A*(B+!B)"));
        assert!(same("(A0*(!S0*!S1))+(A1*(S0*!S1))+(A2*(!S0*S1))+(A3*(S0*S1))",
            "!S1*(!S0*A0+S0*A1)+S1*(!S0*A2+S0*A3)"));

        // Unequal in both orders
        for (a, b) in [("A*B", "A+B"), ("A", "B"), ("A^B", "A+B"), ("0", "A*!A*B+C")] {
            assert!(!same(a, b), "{a} against {b}");
            assert!(!same(b, a), "{b} against {a}");
        }
        assert!(same("0", "A*!A"));
        assert!(same("1", "A+!A"));
    }

    #[test]
    fn equivalent_stops_just_past_its_limit() {
        let wide = |n: usize| parse(&(0..n).map(|i| format!("V{i}")).collect::<Vec<_>>().join("+")).unwrap();
        assert!(equivalent(&wide(MAX_COMPARED), &wide(MAX_COMPARED)).unwrap());
        let message = equivalent(&wide(MAX_COMPARED + 1), &wide(1)).unwrap_err().0;
        assert!(message.contains("over 17 variables"), "{message}");
        let message = equivalent("A+", "A").unwrap_err().0;
        assert!(message.contains("\"A+\""), "{message}");
    }

    #[test]
    fn garbled_expressions_fail_with_their_text() {
        for text in ["", "A+", "(A*B", "A**B", "A $ B", "A)", "10", "2A", "!", "A+(B", "A^^B"] {
            let message = parse(text).unwrap_err().0;
            assert!(message.contains(&format!("\"{text}\"")), "{text}: {message}");
        }
        for text in ["H", "L", "!L", "A*H"] {
            let message = parse(text).unwrap_err().0;
            assert!(message.contains("is a clear_preset_var value"), "{text}: {message}");
        }
    }

    #[test]
    fn writes_as_the_kit_does() {
        assert_eq!(written(&["D"], "D"), "D");
        assert_eq!(written(&["RESET_B"], "!RESET_B"), "!RESET_B");
        assert_eq!(written(&["SCE", "SCD", "D"], "(SCE*SCD)+(!SCE*D)"), "(SCE*SCD)+(!SCE*D)");
        assert_eq!(written(&["CLK", "int_GATE"], "CLK * int_GATE"), "CLK*int_GATE");
        assert_eq!(written(&["A", "B"], "A^B"), "(A*!B)+(!A*B)");
        assert_eq!(written(&["A1", "A2", "B1"], "((A1*A2)+B1)"), "(A1*A2)+B1");
        assert_eq!(written(&["A", "B"], "A*!A"), "0");
        assert_eq!(written(&["A", "B"], "B+!B"), "1");
        assert_eq!(sum_of_products(&[], |_| true), "1");
        assert_eq!(sum_of_products(&[], |_| false), "0");
    }

    /// Fewest products, then fewest literals, over every cover by cubes, for three variables.
    fn least_cover(table: &[bool]) -> (usize, u32) {
        let n = 3;
        let cubes: Vec<Cube> = (0..1u32 << n)
            .flat_map(|care| {
                (0..1u32 << n)
                    .filter(move |value| value & !care == 0)
                    .map(move |value| Cube { care, value })
            })
            .filter(|cube| cube.rows(n).all(|row| table[row as usize]))
            .collect();
        let mut best = (usize::MAX, u32::MAX);
        for chosen in 0u64..1 << cubes.len() {
            if chosen.count_ones() as usize > best.0 {
                continue;
            }
            let picked: Vec<&Cube> = (0..cubes.len()).filter(|i| chosen >> i & 1 == 1).map(|i| &cubes[i]).collect();
            let covered = (0..1u32 << n).all(|row| !table[row as usize] || picked.iter().any(|c| c.covers(row)));
            if covered {
                let cost = (picked.len(), picked.iter().map(|c| c.literals()).sum());
                best = best.min(cost);
            }
        }
        best
    }

    #[test]
    fn every_three_variable_function_is_written_minimal() {
        let variables = names(&["A", "B", "C"]);
        for function in 0u32..256 {
            let table: Vec<bool> = (0..8).map(|row| function >> row & 1 == 1).collect();
            let index = |values: &[bool]| values.iter().enumerate().map(|(i, &v)| usize::from(v) << i).sum::<usize>();
            let text = sum_of_products(&variables, |values| table[index(values)]);

            let expr = parse(&text).unwrap();
            for (row, &expected) in table.iter().enumerate() {
                let values: Vec<bool> = (0..3).map(|i| row >> i & 1 == 1).collect();
                assert_eq!(expr.eval_row(&variables, &values).unwrap(), expected, "{function:08b}: {text}");
            }
            if text != "0" && text != "1" {
                let products = text.split('+').count();
                let literals = text.matches(['A', 'B', 'C']).count() as u32;
                assert_eq!((products, literals), least_cover(&table), "{function:08b}: {text}");
            }
        }
    }

    #[test]
    fn eight_variables_are_written() {
        let variables = names(&["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "Q", "Q_N"]);
        let text = "!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
        let expr = parse(text).unwrap();
        let back = sum_of_products(&variables, |v| expr.eval_row(&variables, v).unwrap());
        assert_eq!(back, "!CLK*D*RESET_B*!SCD*!SCE*SET_B*!Q*Q_N");
        let parity = sum_of_products(&variables, |v| v.iter().filter(|&&b| b).count() % 2 == 1);
        assert_eq!(parity.split('+').count(), 128);
    }

    #[test]
    #[should_panic(expected = "at most 8 variables, and was given 9")]
    fn nine_variables_are_refused() {
        let variables = names(&["A", "B", "C", "D", "E", "F", "G", "H0", "I"]);
        sum_of_products(&variables, |v| v[0]);
    }
}
