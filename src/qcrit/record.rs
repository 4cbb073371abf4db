//! Records that a Qcrit deck prints, and the bracket that they give.

use std::collections::BTreeMap;

use super::history::Sample;
use crate::{fail, Result};

/// One transient run at one strike charge.
#[derive(Debug, Clone, PartialEq)]
pub struct Run {
    pub charge: f64,
    pub delivered: f64,
    pub before: f64,
    /// The struck node just before the write edge, for the second history.
    pub written: Option<f64>,
    pub flipped: bool,
    pub held: bool,
}

/// Where the history without a strike put the strike.
#[derive(Debug, Clone, PartialEq)]
pub struct Settle {
    pub settled: f64,
    pub strike: f64,
    /// The watched node at the end of the settling span.
    pub stored: f64,
    pub span_end: f64,
    pub written: Option<f64>,
    /// Steady data periods and the next pin edge, for a running clock.
    pub periods: Option<usize>,
    pub next_edge: Option<f64>,
}

/// A net that the settling time left out, read at the strike (`at`) and at the span's end.
#[derive(Debug, Clone, PartialEq)]
pub struct LeftOut {
    pub net: String,
    pub at: f64,
    pub voltage: f64,
    pub end: f64,
}

/// The clock edge that next launches the data output after the strike, and the output's
/// mid-rail crossing, in a run without a strike.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Launch {
    pub clock: f64,
    pub output: f64,
    pub delay: f64,
}

/// What one deck printed for one history.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Trace {
    /// Steady-state samples of the last detection run.
    pub samples: Vec<Sample>,
    pub settle: Option<Settle>,
    pub left_out: Vec<LeftOut>,
    pub runs: Vec<Run>,
    pub stop: Option<String>,
    /// Every net's voltage at the instant `saved_at`, by its name from the deck's top level.
    pub state: BTreeMap<String, f64>,
    pub saved_at: Option<f64>,
    pub launch: Option<Launch>,
}

/// The settling window that the deck measured, for every history.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub clock_to_q: f64,
    pub settling: f64,
    pub window: f64,
}

/// What one deck printed.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Output {
    /// Clock-to-Q delay of each write through the output loop, by the level written.
    pub writes: Vec<(u8, f64)>,
    pub window: Option<Window>,
    pub histories: BTreeMap<String, Trace>,
    pub ended: bool,
}

impl Output {
    pub fn trace(&self, history: &str) -> std::result::Result<&Trace, String> {
        self.histories.get(history).ok_or_else(|| format!("the deck printed nothing for the {history} history"))
    }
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

fn optional(map: &BTreeMap<&str, &str>, key: &str, line: &str) -> Result<Option<f64>> {
    if map.contains_key(key) {
        number(map, key, line).map(Some)
    } else {
        Ok(None)
    }
}

fn count(map: &BTreeMap<&str, &str>, key: &str, line: &str) -> Result<usize> {
    match map.get(key) {
        Some(v) => v.parse::<usize>().map_err(|_| crate::Error(format!("field {key}={v} is not a count in: {line}"))),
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
        let mut map = fields(body)?;
        if kind == "end" {
            out.ended = true;
            continue;
        }
        if kind == "clock_to_q" {
            let level = match map.get("level") {
                Some(&"0") => 0,
                Some(&"1") => 1,
                _ => fail!("clock_to_q record without a level of 0 or 1: {line}"),
            };
            out.writes.push((level, number(&map, "delay", line)?));
            continue;
        }
        if kind == "window" {
            out.window = Some(Window {
                clock_to_q: number(&map, "clock_to_q", line)?,
                settling: number(&map, "settling", line)?,
                window: number(&map, "window", line)?,
            });
            continue;
        }
        let Some(history) = map.remove("history") else { fail!("record without a history: {line}") };
        let trace = out.histories.entry(history.to_string()).or_default();
        match kind {
            "detect" => trace.samples.clear(),
            "sample" => {
                let period = count(&map, "period", line)?;
                let mut levels = BTreeMap::new();
                for (net, _) in map.iter().filter(|(k, _)| **k != "period") {
                    levels.insert(net.to_string(), number(&map, net, line)?);
                }
                trace.samples.push(Sample { period, levels });
            }
            "settle" => {
                trace.settle = Some(Settle {
                    settled: number(&map, "settled", line)?,
                    strike: number(&map, "strike", line)?,
                    stored: number(&map, "stored", line)?,
                    span_end: number(&map, "span_end", line)?,
                    written: optional(&map, "written", line)?,
                    periods: if map.contains_key("periods") { Some(count(&map, "periods", line)?) } else { None },
                    next_edge: optional(&map, "next_edge", line)?,
                })
            }
            "left_out" => {
                let Some(net) = map.get("net") else { fail!("left_out record without a net: {line}") };
                if trace.left_out.iter().any(|l| l.net == *net) {
                    fail!("net {net} is left out twice in one history: {line}");
                }
                trace.left_out.push(LeftOut {
                    net: net.to_string(),
                    at: number(&map, "at", line)?,
                    voltage: number(&map, "v", line)?,
                    end: number(&map, "end", line)?,
                });
            }
            "run" => trace.runs.push(Run {
                charge: number(&map, "charge", line)?,
                delivered: number(&map, "delivered", line)? * 1e15,
                before: number(&map, "before", line)?,
                written: optional(&map, "written", line)?,
                flipped: flag(&map, "flipped", line)?,
                held: flag(&map, "held", line)?,
            }),
            "stop" => match map.get("reason") {
                Some(r) => trace.stop = Some(r.to_string()),
                None => fail!("stop record without a reason: {line}"),
            },
            "state" => {
                let Some(net) = map.get("net") else { fail!("state record without a net: {line}") };
                let v = number(&map, "v", line)?;
                if trace.state.insert(net.to_string(), v).is_some() {
                    fail!("net {net} is printed twice in the state of one history: {line}");
                }
            }
            "saved" => trace.saved_at = Some(number(&map, "time", line)?),
            "launch" => {
                trace.launch = Some(Launch {
                    clock: number(&map, "clock", line)?,
                    output: number(&map, "output", line)?,
                    delay: number(&map, "delay", line)?,
                })
            }
            "bracket" => {}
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
        Run { charge, delivered: charge, before: 1.2, written: None, flipped, held: !flipped }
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
        let text = "junk\nnipcharge window clock_to_q=2.5e-10 settling=1.5e-09 window=1.8e-09\n\
                    nipcharge clock_to_q level=1 delay=2.5e-10\n\
                    nipcharge settle history=first settled=0 strike=2e-10 stored=1.2 span_end=2e-9\n\
                    nipcharge left_out history=first net=net60 at=2e-10 v=0.71 end=0.69\n\
                    nipcharge left_out history=first net=net89 at=2e-10 v=1.03 end=1.02\n\
                    nipcharge run history=first charge=0 delivered=0 before=1.2 node_lo=1 node_hi=1.2 flipped=0 held=1\n\
                    nipcharge detect history=dss-2 periods=3\n\
                    nipcharge sample history=dss-2 period=0 q=1.2 xcell.net6=0\n\
                    nipcharge detect history=dss-2 periods=20\n\
                    nipcharge sample history=dss-2 period=0 q=1.1 xcell.net6=0.1\n\
                    nipcharge settle history=dss-2 settled=1e-6 strike=1.0002e-6 stored=1.2 span_end=1.1e-6 periods=2 next_edge=1.2e-6\n\
                    nipcharge end\n";
        let out = parse(text).unwrap();
        let first = out.trace("first").unwrap();
        assert_eq!(first.runs.len(), 1);
        assert_eq!(first.settle.as_ref().unwrap().strike, 2e-10);
        assert_eq!(first.left_out[0], LeftOut { net: "net60".into(), at: 2e-10, voltage: 0.71, end: 0.69 });
        assert_eq!(first.left_out[1].net, "net89");
        assert_eq!(out.writes, vec![(1, 2.5e-10)]);
        assert_eq!(out.window.unwrap().window, 1.8e-9);
        let dss = out.trace("dss-2").unwrap();
        assert_eq!(dss.samples.len(), 1, "a new detection run starts the samples afresh");
        assert_eq!(dss.samples[0].levels["xcell.net6"], 0.1);
        assert_eq!(dss.settle.as_ref().unwrap().periods, Some(2));
        assert!(out.trace("second").is_err());
        let end = "nipcharge end\n";
        assert!(parse(&format!("nipcharge run history=first charge=x delivered=0 before=1 flipped=0 held=1\n{end}")).is_err());
        assert!(parse(&format!("nipcharge run history=first charge=1 delivered=0 before=1 flipped=2 held=1\n{end}")).is_err());
        assert!(parse(&format!("nipcharge run charge=1 delivered=0 before=1 flipped=0 held=1\n{end}")).unwrap_err().0.contains("history"));
        assert!(parse(&format!("nipcharge settle history=first settled=0 strike=1\n{end}")).is_err());
        assert!(parse(&format!("nipcharge sample history=dss-2 period=1.5 q=1\n{end}")).is_err());
        let left = "nipcharge left_out history=first net=net1 at=1e-9 v=0.45 end=0.44\n";
        assert!(parse(&format!("{left}{end}")).is_ok());
        assert!(parse(&format!("{left}{left}{end}")).unwrap_err().0.contains("twice"));
        assert!(parse(&format!("nipcharge left_out history=first at=1e-9 v=0.45 end=0.44\n{end}")).unwrap_err().0.contains("net"));
        assert!(parse(&format!("nipcharge left_out history=first net=net1 at=1e-9 end=0.44\n{end}")).is_err());
        assert!(parse(&format!("nipcharge left_out history=first net=net1 at=1e-9 v=$&left_at end=0.44\n{end}")).is_err());
        assert!(parse(&format!("nipcharge sample history=dss-2 period=1 q=high\n{end}")).is_err());
        assert!(parse(&format!("nipcharge clock_to_q level=2 delay=1e-10\n{end}")).is_err());
        assert!(parse(&format!("nipcharge clock_to_q level=1 delay=$&delay\n{end}")).is_err());
        assert!(parse("nipcharge settle history=first settled=0 strike=2e-10 stored=1.2 span_end=2e-9\n").unwrap_err().0.contains("ended"));
        assert!(parse("").is_err());
    }
}
