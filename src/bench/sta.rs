//! Timing the mapped design in OpenSTA, and reading the arrivals that `tcl/paths.tcl` prints.

use std::path::Path;
use std::process::Command;

use super::Design;
use crate::liberty::Header;
use crate::timing::Edge;
use crate::{fail, Error, Result};

/// The clock and loads that OpenSTA and ngspice share, in SI units.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Constraints {
    pub period: f64,
    /// Table slew of the clock and of every other input.
    pub slew: f64,
    /// Load on every output port.
    pub load: f64,
}

/// One output's latest arrival after the rising clock edge, for one output edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Arrival {
    pub output: String,
    pub edge: Edge,
    pub arrival: f64,
    pub startpoint: String,
    /// Pins of the data path from the startpoint to the output.
    pub pins: Vec<String>,
    /// Slew at the clock port, as OpenSTA took it.
    pub clock_slew: f64,
}

/// Runs OpenSTA on the script with the library, the mapped netlist and the constraints
/// converted to the library's units. A non-zero exit or any line we cannot read fails.
pub fn run(tcl: &Path, liberty: &Path, netlist: &Path, design: &Design, constraints: &Constraints, header: &Header, log: &Path) -> Result<Vec<Arrival>> {
    if !liberty.is_file() {
        fail!("library {} is not there", liberty.display());
    }
    let time = header.time_unit.si()?;
    let capacitance = header.capacitive_load_unit.si()?;
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(tcl)
        .env("LIBERTY", liberty)
        .env("NETLIST", netlist)
        .env("TOP", &design.top)
        .env("CLOCK", &design.clock)
        .env("PERIOD", format!("{}", constraints.period / time))
        .env("SLEW", format!("{}", constraints.slew / time))
        .env("LOAD", format!("{}", constraints.load / capacitance))
        .output()
        .map_err(|e| Error(format!("cannot run sta: {e}")))?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    std::fs::write(log, format!("{stdout}{stderr}"))?;
    if !output.status.success() {
        fail!("sta ended with {} on {}; see {}", output.status, liberty.display(), log.display());
    }
    let arrivals = parse(&stdout, &stderr, &design.clock)?;
    for a in &arrivals {
        check_slew(a, constraints)?;
    }
    Ok(arrivals)
}

/// The marker line before each path's report.
const MARK: &str = "nipcharge path ";
const DONE: &str = "nipcharge paths done ";

/// Reads the script's output of a marker line and one JSON report for each output and edge,
/// then a closing count. Any other line, a second path or none, or a path that starts
/// anywhere but at the rising edge of `clock` fails.
pub fn parse(stdout: &str, stderr: &str, clock: &str) -> Result<Vec<Arrival>> {
    if let Some(line) = stderr.lines().find(|l| !l.trim().is_empty()) {
        fail!("OpenSTA printed on standard error: {line}");
    }
    let mut blocks: Vec<(String, String)> = Vec::new();
    let mut done = None;
    for line in stdout.lines() {
        if let Some(rest) = line.strip_prefix(MARK) {
            if done.is_some() {
                fail!("OpenSTA printed a path after its closing line: {line}");
            }
            blocks.push((rest.trim().to_string(), String::new()));
        } else if let Some(rest) = line.strip_prefix(DONE) {
            match rest.trim().parse::<usize>() {
                Ok(n) if done.is_none() => done = Some(n),
                _ => fail!("unread closing line from OpenSTA: {line}"),
            }
        } else if let (Some((_, json)), None) = (blocks.last_mut(), done) {
            json.push_str(line);
            json.push('\n');
        } else if !line.trim().is_empty() {
            fail!("unread line from OpenSTA: {line}");
        }
    }
    let Some(count) = done else { fail!("OpenSTA output ends before its closing line") };
    if count != blocks.len() || count == 0 {
        fail!("OpenSTA closed on {count} paths and printed {}", blocks.len());
    }
    blocks.iter().map(|(head, json)| arrival(head, json, clock)).collect()
}

fn arrival(head: &str, json: &str, clock: &str) -> Result<Arrival> {
    let words: Vec<&str> = head.split_whitespace().collect();
    let (output, edge) = match words.as_slice() {
        [output, "rise"] => (output.to_string(), Edge::Rise),
        [output, "fall"] => (output.to_string(), Edge::Fall),
        _ => fail!("unread path marker from OpenSTA: {head}"),
    };
    let report: serde_json::Value = serde_json::from_str(json).map_err(|e| Error(format!("report of {output} {}: {e}", edge.name())))?;
    let at = format!("report of {output} {}", edge.name());
    let checks = report.get("checks").and_then(|c| c.as_array()).ok_or_else(|| Error(format!("{at} has no checks")))?;
    let [check] = checks.as_slice() else { fail!("{at} holds {} paths, not one", checks.len()) };
    let text = |key: &str| -> Result<String> {
        check.get(key).and_then(|v| v.as_str()).map(str::to_string).ok_or_else(|| Error(format!("{at} has no {key}")))
    };
    if text("endpoint")? != output {
        fail!("{at} ends at {}", text("endpoint")?);
    }
    if text("path_type")? != "max" {
        fail!("{at} is a {} path", text("path_type")?);
    }
    if text("source_clock")? != clock || text("source_clock_edge")? != "rise" {
        fail!("{at} starts at the {} edge of {}, not the rising edge of {clock}", text("source_clock_edge")?, text("source_clock")?);
    }
    let path = check.get("source_path").and_then(|p| p.as_array()).ok_or_else(|| Error(format!("{at} has no source_path")))?;
    let mut pins = Vec::new();
    let mut arrival = None;
    for point in path {
        let pin = point.get("pin").and_then(|p| p.as_str()).ok_or_else(|| Error(format!("{at} has a point without a pin")))?;
        let time = point.get("arrival").and_then(|a| a.as_f64()).ok_or_else(|| Error(format!("{at}: pin {pin} has no arrival")))?;
        pins.push(pin.to_string());
        arrival = Some(time);
    }
    let Some(arrival) = arrival else { fail!("{at} has an empty source_path") };
    if !(arrival > 0.0 && arrival.is_finite()) {
        fail!("{at}: arrival {arrival:e} s");
    }
    if pins.last().map(String::as_str) != Some(output.as_str()) {
        fail!("{at}: the path's last pin is not the output");
    }
    let clock_slew = check["source_clock_path"][0]["slew"].as_f64().ok_or_else(|| Error(format!("{at} has no clock slew")))?;
    Ok(Arrival { output, edge, arrival, startpoint: text("startpoint")?, pins, clock_slew })
}

/// The clock slew that OpenSTA reports at the clock port must be the one we asked for, which
/// shows that the constraints reached it in the library's units.
fn check_slew(a: &Arrival, constraints: &Constraints) -> Result<()> {
    if (a.clock_slew - constraints.slew).abs() > 1e-3 * constraints.slew {
        fail!("OpenSTA has a clock slew of {:e} s on the path to {} where {:e} s was set", a.clock_slew, a.output, constraints.slew);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn report(endpoint: &str, edge: &str, arrival: &str) -> String {
        format!(
            "{MARK}{endpoint} {edge}\n{{\"checks\": [\n{{\n  \"type\": \"unconstrained\",\n  \"path_type\": \"max\",\n  \"startpoint\": \"_4_/Q\",\n  \"endpoint\": \"{endpoint}\",\n  \"source_clock\": \"clk\",\n  \"source_clock_edge\": \"rise\",\n  \"source_clock_path\": [\n    {{\"pin\": \"clk\", \"arrival\": 0.000e+00, \"slew\": 1.000e-10}}\n  ],\n  \"source_path\": [\n    {{\"pin\": \"_4_/Q\", \"arrival\": {arrival}}},\n    {{\"pin\": \"{endpoint}\", \"arrival\": {arrival}}}\n  ]\n}}\n]\n}}\n"
        )
    }

    fn two() -> String {
        format!("{}{}{DONE}2\n", report("q1", "rise", "2.568e-10"), report("q1", "fall", "2.380e-10"))
    }

    #[test]
    fn two_paths_read() {
        let a = parse(&two(), "", "clk").unwrap();
        assert_eq!(a.len(), 2);
        assert_eq!((a[0].output.as_str(), a[0].edge, a[0].arrival), ("q1", Edge::Rise, 2.568e-10));
        assert_eq!(a[1].edge, Edge::Fall);
        assert_eq!(a[1].pins, ["_4_/Q", "q1"]);
        let c = Constraints { period: 4e-9, slew: 1e-10, load: 1e-14 };
        check_slew(&a[1], &Constraints { slew: 1.0009e-10, ..c }).unwrap();
        assert!(check_slew(&a[1], &Constraints { slew: 1.0011e-10, ..c }).is_err());
    }

    #[test]
    fn unread_or_missing_output_fails() {
        let cases = [
            (format!("Warning: shift.v line 3, module foo not found.\n{}", two()), "unread line"),
            (two().replace(&format!("{DONE}2\n"), ""), "ends before"),
            (two().replace(&format!("{DONE}2"), &format!("{DONE}3")), "closed on 3"),
            (two().replace("\"max\"", "\"min\""), "min path"),
            (two().replace("\"rise\"", "\"fall\""), "not the rising edge"),
            (two().replace("2.380e-10", "INF"), "report of q1 fall"),
            (two().replace("q1 fall\n{", "q1 fall\n{ garbled"), "report of q1 fall"),
            (two().replace("q1 rise", "q1 up"), "unread path marker"),
            (format!("{MARK}q1 rise\n{{\"checks\": [\n]\n}}\n{DONE}1\n"), "holds 0 paths"),
            (format!("{}No paths found.\n", two()), "unread line"),
            (format!("{DONE}0\n"), "closed on 0"),
        ];
        for (text, says) in cases {
            let e = parse(&text, "", "clk").unwrap_err();
            assert!(e.0.contains(says), "{says}: {e}");
        }
        assert!(parse(&two(), "Error: cannot open shift.lib\n", "clk").unwrap_err().0.contains("standard error"));
    }
}
