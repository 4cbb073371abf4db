//! Records that a Qcrit deck prints, and the bracket that they give.

use std::collections::BTreeMap;

use crate::{fail, Result};

/// One transient run at one strike charge.
#[derive(Debug, Clone, PartialEq)]
pub struct Run {
    pub charge: f64,
    pub delivered: f64,
    pub before: f64,
    pub flipped: bool,
    pub held: bool,
}

/// What one deck printed for one history.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Output {
    pub settled: Option<f64>,
    pub strike: Option<f64>,
    pub stored: Option<f64>,
    pub runs: Vec<Run>,
    pub stop: Option<String>,
    pub ended: bool,
}

fn fields(line: &str) -> Result<BTreeMap<&str, &str>> {
    let mut map = BTreeMap::new();
    for token in line.split_whitespace() {
        let Some((k, v)) = token.split_once('=') else {
            fail!("record field '{token}' is not name=value in: {line}")
        };
        map.insert(k, v);
    }
    Ok(map)
}

fn number(map: &BTreeMap<&str, &str>, key: &str, line: &str) -> Result<f64> {
    match map.get(key) {
        Some(v) => v.parse::<f64>().map_err(|_| crate::Error(format!("field {key}={v} is not a number in: {line}"))),
        None => fail!("field {key} is missing in: {line}"),
    }
}

fn flag(map: &BTreeMap<&str, &str>, key: &str, line: &str) -> Result<bool> {
    let v = number(map, key, line)?;
    if v == 0.0 {
        Ok(false)
    } else if v == 1.0 {
        Ok(true)
    } else {
        fail!("field {key} is neither 0 nor 1 in: {line}")
    }
}

/// Reads the `nipcharge ...` lines of a deck's output. Any such line that does not parse fails.
pub fn parse(stdout: &str) -> Result<Output> {
    let mut out = Output::default();
    for line in stdout.lines() {
        let Some(rest) = line.trim().strip_prefix("nipcharge ") else { continue };
        let (kind, body) = rest.split_once(' ').unwrap_or((rest, ""));
        let map = fields(body)?;
        match kind {
            "settle" => {
                out.settled = Some(number(&map, "settled", line)?);
                out.strike = Some(number(&map, "strike", line)?);
                out.stored = Some(number(&map, "stored", line)?);
            }
            "run" => out.runs.push(Run {
                charge: number(&map, "charge", line)?,
                delivered: number(&map, "delivered", line)? * 1e15,
                before: number(&map, "before", line)?,
                flipped: flag(&map, "flipped", line)?,
                held: flag(&map, "held", line)?,
            }),
            "stop" => match map.get("reason") {
                Some(r) => out.stop = Some(r.to_string()),
                None => fail!("stop record without a reason: {line}"),
            },
            "bracket" => {}
            "end" => out.ended = true,
            _ => fail!("unknown record '{kind}' in: {line}"),
        }
    }
    if !out.ended {
        fail!("the deck ended before its last record");
    }
    Ok(out)
}

/// The bracket that a search ended with.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bracket {
    pub low: f64,
    pub high: f64,
    pub iterations: usize,
}

impl Bracket {
    pub fn value(&self) -> f64 {
        0.5 * (self.low + self.high)
    }

    pub fn width(&self) -> f64 {
        self.high - self.low
    }
}

/// Derives the bracket from the runs alone: the greatest charge that held and the least that
/// flipped. Every holding charge must lie below every flipping one, the unstruck run must
/// hold, and the bracket must have closed to `step`.
pub fn bracket(runs: &[Run], step: f64, ceiling: f64) -> std::result::Result<Bracket, String> {
    let Some(first) = runs.first() else { return Err("no run".into()) };
    if first.charge != 0.0 {
        return Err(format!("the first run is at {} fC, not the unstruck check", first.charge));
    }
    if !first.held {
        return Err("the unstruck run did not hold (the strike would land in a transition)".into());
    }
    let greatest_hold = runs.iter().filter(|r| !r.flipped).map(|r| r.charge).fold(f64::NEG_INFINITY, f64::max);
    let least_flip = runs.iter().filter(|r| r.flipped).map(|r| r.charge).fold(f64::INFINITY, f64::min);
    if least_flip.is_infinite() {
        return Err(format!("no flip up to {ceiling} fC"));
    }
    if greatest_hold >= least_flip {
        return Err(format!("{greatest_hold} fC held but {least_flip} fC flipped: not monotonic"));
    }
    let b = Bracket { low: greatest_hold, high: least_flip, iterations: runs.len() - 1 };
    // 1e-9 fC absorbs the six figures that the deck prints
    if b.width() > step + 1e-9 {
        return Err(format!("the bracket {}..{} fC is wider than the {step} fC step", b.low, b.high));
    }
    Ok(b)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn run(charge: f64, flipped: bool) -> Run {
        Run { charge, delivered: charge, before: 1.2, flipped, held: !flipped }
    }

    #[test]
    fn picks_greatest_hold_and_least_flip_in_either_order() {
        let forward = vec![run(0.0, false), run(10.0, false), run(10.05, false), run(10.15, true), run(12.0, true)];
        let mut backward = forward.clone();
        backward[1..].reverse();
        for runs in [forward, backward] {
            let b = bracket(&runs, 0.1, 800.0).unwrap();
            assert_eq!((b.low, b.high), (10.05, 10.15));
            assert!((b.value() - 10.1).abs() < 1e-12);
        }
    }

    #[test]
    fn just_past_the_step_fails() {
        let runs = vec![run(0.0, false), run(10.0, false), run(10.1001, true)];
        assert!(bracket(&runs, 0.1, 800.0).unwrap_err().contains("wider"));
        let runs = vec![run(0.0, false), run(10.0, false), run(10.1, true)];
        assert!(bracket(&runs, 0.1, 800.0).is_ok());
    }

    #[test]
    fn upper_end_that_never_flips_is_a_miss() {
        let runs = vec![run(0.0, false), run(100.0, false), run(200.0, false), run(400.0, false), run(800.0, false)];
        assert_eq!(bracket(&runs, 0.1, 800.0).unwrap_err(), "no flip up to 800 fC");
    }

    #[test]
    fn unstruck_flip_fails() {
        let runs = vec![run(0.0, true), run(100.0, true)];
        assert!(bracket(&runs, 0.1, 800.0).unwrap_err().contains("unstruck"));
    }

    #[test]
    fn non_monotonic_fails() {
        let runs = vec![run(0.0, false), run(10.0, true), run(10.05, false), run(20.0, false)];
        assert!(bracket(&runs, 0.1, 800.0).unwrap_err().contains("monotonic"));
    }

    #[test]
    fn parses_records_and_rejects_garble() {
        let text = "junk\nnipcharge settle settled=0 strike=2e-10 stored=1.2\n\
                    nipcharge run charge=0 delivered=0 before=1.2 node_lo=1 node_hi=1.2 flipped=0 held=1\n\
                    nipcharge end\n";
        let out = parse(text).unwrap();
        assert_eq!(out.runs.len(), 1);
        assert_eq!(out.strike, Some(2e-10));
        assert!(parse("nipcharge run charge=x delivered=0 before=1 flipped=0 held=1\nnipcharge end\n").is_err());
        assert!(parse("nipcharge run charge=1 delivered=0 before=1 flipped=2 held=1\nnipcharge end\n").is_err());
        assert!(parse("nipcharge settle settled=0 strike=1\n").is_err());
        assert!(parse("nipcharge settle settled=0 strike=2e-10 stored=1.2\n").unwrap_err().0.contains("ended"));
        assert!(parse("").is_err());
    }
}
