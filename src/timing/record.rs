//! The `nipcharge segment` and `nipcharge crossing` records that the timing decks print.

use std::collections::BTreeMap;

use crate::timing::Edge;
use crate::{fail, Result};

/// What one segment of one load's run measured.
#[derive(Debug, Clone, PartialEq)]
pub struct SegmentRecord {
    /// Charge through the VDD source over the window, in coulombs; negative while it supplies.
    pub supply: f64,
    /// Mean current through the VDD source just before the edge, in amperes.
    pub quiet: f64,
    /// Charge through the moving pin's source over the window.
    pub pin: f64,
    /// Each output's voltage at the start of the edge and at the end of the window.
    pub before: BTreeMap<String, f64>,
    pub after: BTreeMap<String, f64>,
    /// Crossings of each output that moved.
    pub crossings: BTreeMap<String, Crossing>,
    /// Every net's voltage at the start of the edge, where the deck prints them.
    pub nets: BTreeMap<String, f64>,
}

/// Instants at which the watched output crossed its delay and slew thresholds, from the start
/// of the measured edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Crossing {
    pub edge: Edge,
    pub delay: f64,
    pub lower: f64,
    pub upper: f64,
}

fn fields<'a>(line: &'a str, rest: &'a str) -> Result<BTreeMap<&'a str, &'a str>> {
    let mut map = BTreeMap::new();
    for word in rest.split_whitespace() {
        let Some((key, value)) = word.split_once('=') else { fail!("record field '{word}' has no value: {line}") };
        if map.insert(key, value).is_some() {
            fail!("record field {key} appears twice: {line}")
        }
    }
    Ok(map)
}

fn take<'a>(map: &mut BTreeMap<&'a str, &'a str>, key: &str, line: &str) -> Result<&'a str> {
    match map.remove(key) {
        Some(v) => Ok(v),
        None => fail!("record lacks {key}: {line}"),
    }
}

fn number<'a>(map: &mut BTreeMap<&'a str, &'a str>, key: &str, line: &str) -> Result<f64> {
    let text = take(map, key, line)?;
    match text.parse::<f64>() {
        Ok(v) if v.is_finite() => Ok(v),
        _ => fail!("record field {key}={text} is not a number: {line}"),
    }
}

fn index<'a>(map: &mut BTreeMap<&'a str, &'a str>, key: &str, line: &str) -> Result<usize> {
    let text = take(map, key, line)?;
    text.parse::<usize>().map_err(|_| crate::Error(format!("record field {key}={text} is not a count: {line}")))
}

/// Records of a deck with `loads` runs of `segments` segments each, indexed by load and then
/// segment. Every segment needs its record and the closing `nipcharge end`; a garbled,
/// repeated or unexpected record fails the deck.
pub fn parse(stdout: &str, outputs: &[String], loads: usize, segments: usize) -> Result<Vec<Vec<SegmentRecord>>> {
    let mut found: Vec<Vec<Option<SegmentRecord>>> = vec![vec![None; segments]; loads];
    let mut crossings: BTreeMap<(usize, usize), BTreeMap<String, Crossing>> = BTreeMap::new();
    let mut nets: BTreeMap<(usize, usize), BTreeMap<String, f64>> = BTreeMap::new();
    let mut ended = false;
    for line in stdout.lines().map(str::trim) {
        let Some(rest) = line.strip_prefix("nipcharge ") else { continue };
        if ended {
            fail!("record after the end: {line}")
        }
        let (kind, rest) = rest.split_once(' ').unwrap_or((rest, ""));
        let mut map = fields(line, rest)?;
        match kind {
            "end" if map.is_empty() => ended = true,
            "segment" | "crossing" | "nets" => {
                let load = index(&mut map, "load", line)?;
                let segment = index(&mut map, "segment", line)?;
                if load >= loads || segment >= segments {
                    fail!("record for load {load}, segment {segment} in a deck of {loads} loads and {segments} segments: {line}")
                }
                if kind == "nets" {
                    let mut levels = BTreeMap::new();
                    for key in map.keys().cloned().collect::<Vec<_>>() {
                        levels.insert(key.to_string(), number(&mut map, key, line)?);
                    }
                    if levels.is_empty() || nets.insert((load, segment), levels).is_some() {
                        fail!("nets record for load {load}, segment {segment} is empty or repeated: {line}")
                    }
                } else if kind == "crossing" {
                    let output = take(&mut map, "output", line)?;
                    if !outputs.iter().any(|o| o == output) {
                        fail!("crossing of {output}, which is not an output: {line}")
                    }
                    let edge = match take(&mut map, "edge", line)? {
                        "rise" => Edge::Rise,
                        "fall" => Edge::Fall,
                        other => fail!("crossing edge {other}: {line}"),
                    };
                    let crossing = Crossing {
                        edge,
                        delay: number(&mut map, "cross", line)?,
                        lower: number(&mut map, "lower", line)?,
                        upper: number(&mut map, "upper", line)?,
                    };
                    if crossings.entry((load, segment)).or_default().insert(output.to_string(), crossing).is_some() {
                        fail!("second crossing of {output} for load {load}, segment {segment}: {line}")
                    }
                } else {
                    let mut record = SegmentRecord {
                        supply: number(&mut map, "supply", line)?,
                        quiet: number(&mut map, "quiet", line)?,
                        pin: number(&mut map, "pin", line)?,
                        before: BTreeMap::new(),
                        after: BTreeMap::new(),
                        crossings: BTreeMap::new(),
                        nets: BTreeMap::new(),
                    };
                    for output in outputs {
                        record.before.insert(output.clone(), number(&mut map, &format!("before_{output}"), line)?);
                        record.after.insert(output.clone(), number(&mut map, &format!("after_{output}"), line)?);
                    }
                    if found[load][segment].replace(record).is_some() {
                        fail!("second record for load {load}, segment {segment}: {line}")
                    }
                }
                if let Some(key) = map.keys().next() {
                    fail!("record field {key} is not expected: {line}")
                }
            }
            _ => fail!("unknown record: {line}"),
        }
    }
    if !ended {
        fail!("the deck's output has no closing 'nipcharge end'")
    }
    let mut out = Vec::with_capacity(loads);
    for (load, row) in found.into_iter().enumerate() {
        let mut records = Vec::with_capacity(segments);
        for (segment, record) in row.into_iter().enumerate() {
            let Some(mut record) = record else { fail!("no record for load {load} (in the deck's order), segment {segment}") };
            record.crossings = crossings.remove(&(load, segment)).unwrap_or_default();
            record.nets = nets.remove(&(load, segment)).unwrap_or_default();
            records.push(record);
        }
        out.push(records);
    }
    if let Some(((load, segment), _)) = crossings.into_iter().next() {
        fail!("crossing for load {load}, segment {segment} has no segment record")
    }
    Ok(out)
}

/// One held state's operating point: the current through its VDD source and its outputs.
#[derive(Debug, Clone, PartialEq)]
pub struct Held {
    pub supply: f64,
    pub outputs: BTreeMap<String, f64>,
}

/// The `nipcharge held` records of a leakage deck with `states` states, in state order.
pub fn parse_held(stdout: &str, outputs: &[String], states: usize) -> Result<Vec<Held>> {
    let mut found: Vec<Option<Held>> = vec![None; states];
    let mut ended = false;
    for line in stdout.lines().map(str::trim) {
        let Some(rest) = line.strip_prefix("nipcharge ") else { continue };
        if ended {
            fail!("record after the end: {line}")
        }
        let (kind, rest) = rest.split_once(' ').unwrap_or((rest, ""));
        let mut map = fields(line, rest)?;
        match kind {
            "end" if map.is_empty() => ended = true,
            "held" => {
                let state = index(&mut map, "state", line)?;
                if state >= states {
                    fail!("record for state {state} in a deck of {states}: {line}")
                }
                let mut held = Held { supply: number(&mut map, "supply", line)?, outputs: BTreeMap::new() };
                for output in outputs {
                    held.outputs.insert(output.clone(), number(&mut map, &format!("out_{output}"), line)?);
                }
                if let Some(key) = map.keys().next() {
                    fail!("record field {key} is not expected: {line}")
                }
                if found[state].replace(held).is_some() {
                    fail!("second record for state {state}: {line}")
                }
            }
            _ => fail!("unknown record: {line}"),
        }
    }
    if !ended {
        fail!("the deck's output has no closing 'nipcharge end'")
    }
    found.into_iter().enumerate().map(|(i, h)| h.ok_or_else(|| crate::Error(format!("no record for state {i}")))).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn outputs() -> Vec<String> {
        vec!["Q".into(), "Q_N".into()]
    }

    const GOOD: &str = "noise\n\
        nipcharge segment load=0 segment=0 supply=-1.5e-14 quiet=-2e-9 pin=3e-15 before_Q=0.001 after_Q=1.199 before_Q_N=1.2 after_Q_N=0.0\n\
        nipcharge crossing load=0 segment=0 output=Q edge=rise cross=2.1e-9 lower=2.05e-9 upper=2.2e-9\n\
        nipcharge segment load=0 segment=1 supply=-1e-15 quiet=-2e-9 pin=3e-15 before_Q=1.2 after_Q=1.2 before_Q_N=0 after_Q_N=0\n\
        nipcharge end\n";

    #[test]
    fn reads_segments_and_their_crossings() {
        let r = parse(GOOD, &outputs(), 1, 2).unwrap();
        assert_eq!(r[0][0].crossings["Q"].edge, Edge::Rise);
        assert_eq!(r[0][0].crossings["Q"].delay, 2.1e-9);
        assert_eq!(r[0][0].after["Q"], 1.199);
        assert!(r[0][1].crossings.is_empty());
        assert_eq!(r[0][1].supply, -1e-15);
    }

    #[test]
    fn a_missing_record_fails() {
        let e = parse(GOOD, &outputs(), 1, 3).unwrap_err();
        assert!(e.0.contains("no record for load 0 (in the deck's order), segment 2"), "{e}");
        let e = parse(GOOD, &outputs(), 2, 2).unwrap_err();
        assert!(e.0.contains("load 1 (in the deck's order), segment 0"), "{e}");
    }

    #[test]
    fn a_missing_end_fails() {
        let cut = GOOD.replace("nipcharge end\n", "");
        assert!(parse(&cut, &outputs(), 1, 2).unwrap_err().0.contains("nipcharge end"));
    }

    #[test]
    fn garbled_records_fail() {
        for (from, to) in [
            ("supply=-1.5e-14", "supply=nan"),
            ("supply=-1.5e-14", "supply="),
            ("supply=-1.5e-14 ", ""),
            ("before_Q_N=1.2", "before_QN=1.2"),
            ("edge=rise", "edge=up"),
            ("output=Q ", "output=QB "),
            ("output=Q ", ""),
            ("cross=2.1e-9", "cross=2.1e-9 cross=2e-9"),
            ("segment=1", "segment=one"),
            ("pin=3e-15 before_Q=1.2", "pin=3e-15 extra=1 before_Q=1.2"),
            ("nipcharge end", "nipcharge ended"),
        ] {
            let text = GOOD.replacen(from, to, 1);
            assert_ne!(text, GOOD, "{from}");
            assert!(parse(&text, &outputs(), 1, 2).is_err(), "{to} passed");
        }
    }

    #[test]
    fn nets_records_attach_to_their_segment() {
        let text = GOOD.replacen("nipcharge end", "nipcharge nets load=0 segment=1 xcell.net2=1.2 q=0\nnipcharge end", 1);
        let r = parse(&text, &outputs(), 1, 2).unwrap();
        assert_eq!(r[0][1].nets["xcell.net2"], 1.2);
        assert!(r[0][0].nets.is_empty());
        let twice = text.replacen("nipcharge end", "nipcharge nets load=0 segment=1 q=0\nnipcharge end", 1);
        assert!(parse(&twice, &outputs(), 1, 2).is_err());
        assert!(parse(&text.replace("q=0", "q=zero"), &outputs(), 1, 2).is_err());
    }

    #[test]
    fn held_states_need_every_record() {
        let text = "nipcharge held state=0 supply=-1.5e-9 out_Q=0 out_Q_N=1.2\nnipcharge held state=1 supply=-2e-9 out_Q=1.2 out_Q_N=0\nnipcharge end\n";
        let held = parse_held(text, &outputs(), 2).unwrap();
        assert_eq!(held[1].supply, -2e-9);
        assert_eq!(held[0].outputs["Q_N"], 1.2);
        assert!(parse_held(text, &outputs(), 3).unwrap_err().0.contains("no record for state 2"));
        assert!(parse_held(&text.replace("out_Q_N=0", "out_Q_N="), &outputs(), 2).is_err());
        assert!(parse_held(&text.replace("nipcharge end\n", ""), &outputs(), 2).is_err());
        assert!(parse_held(&text.replace("state=1", "state=0"), &outputs(), 2).is_err());
    }

    #[test]
    fn a_crossing_without_its_segment_or_twice_fails() {
        let orphan = GOOD.replacen("nipcharge end", "nipcharge crossing load=0 segment=1 output=Q_N edge=fall cross=1 lower=1 upper=1\nnipcharge crossing load=0 segment=1 output=Q_N edge=fall cross=1 lower=1 upper=1\nnipcharge end", 1);
        assert!(parse(&orphan, &outputs(), 1, 2).unwrap_err().0.contains("second crossing"));
        let out_of_range = GOOD.replacen("segment=1 supply", "segment=7 supply", 1);
        assert!(parse(&out_of_range, &outputs(), 1, 2).is_err());
    }
}
