//! The ngspice deck of the mapped test design, built from the kit's subcircuits, and the
//! output arrivals read from its waveforms. The registers start from a reset pulse, then the
//! data input alternates at each rising clock edge, so that every output of the shift chain
//! rises at one measured edge and falls at the other.

use std::collections::BTreeMap;
use std::path::Path;

use super::sta::Constraints;
use super::verilog::{Module, Signal};
use super::Design;
use crate::liberty::Library;
use crate::netlist::Subckt;
use crate::timing::{ramp, Edge, Thresholds};
use crate::{fail, Error, Result};

/// Timing of the stimulus, in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub constraints: Constraints,
    pub vdd: f64,
    pub thresholds: Thresholds,
    /// Start of the reset's rising ramp, with the reset low before it.
    pub release: f64,
    /// Start of the first rising clock ramp.
    pub first_edge: f64,
    /// Rising clock edges in all. The data for edge k is 1 when k is even.
    pub edges: usize,
    /// Edges, counted from 0, at which arrivals are taken. The earlier ones fill the chain.
    pub measured: Vec<usize>,
    /// Largest time step of the transient.
    pub step_cap: f64,
}

/// Share of the supply within which an output counts as settled at a rail.
const RAIL: f64 = 0.1;

impl Plan {
    pub fn new(constraints: Constraints, vdd: f64, thresholds: Thresholds) -> Plan {
        Plan { constraints, vdd, thresholds, release: 0.5e-9, first_edge: 2e-9, edges: 4, measured: vec![2, 3], step_cap: 2e-12 }
    }

    fn edge_start(&self, k: usize) -> f64 {
        self.first_edge + k as f64 * self.constraints.period
    }

    fn stop(&self) -> f64 {
        self.edge_start(self.edges)
    }

    fn clock(&self) -> Vec<(f64, f64)> {
        let mut points = vec![(0.0, 0.0)];
        for k in 0..self.edges {
            let start = self.edge_start(k);
            points.extend(ramp(&self.thresholds, start, self.constraints.slew, 0.0, self.vdd));
            points.extend(ramp(&self.thresholds, start + self.constraints.period / 2.0, self.constraints.slew, self.vdd, 0.0));
        }
        points
    }

    fn reset(&self) -> Vec<(f64, f64)> {
        let mut points = vec![(0.0, 0.0)];
        points.extend(ramp(&self.thresholds, self.release, self.constraints.slew, 0.0, self.vdd));
        points
    }

    /// Data set a quarter period before each rising edge.
    fn data(&self) -> Vec<(f64, f64)> {
        let mut points = vec![(0.0, 0.0)];
        let mut level = 0.0;
        for k in 0..self.edges {
            let next = if k % 2 == 0 { self.vdd } else { 0.0 };
            if next != level {
                points.extend(ramp(&self.thresholds, self.edge_start(k) - self.constraints.period / 4.0, self.constraints.slew, level, next));
                level = next;
            }
        }
        points
    }
}

fn pwl(points: &[(f64, f64)]) -> Result<String> {
    if points.windows(2).any(|w| w[1].0 <= w[0].0) {
        fail!("stimulus times do not rise: {points:?}");
    }
    let text: Vec<String> = points.iter().map(|(t, v)| format!("{t:.6e} {v}")).collect();
    Ok(format!("PWL({})", text.join(" ")))
}

/// The SPICE node of each net of the module. Assigns join nets, with a port's name kept over
/// an internal one, and constants go to the rails.
fn nodes(module: &Module) -> Result<BTreeMap<String, String>> {
    let mut name: BTreeMap<String, String> = BTreeMap::new();
    let ports: Vec<&String> = module.inputs.iter().chain(&module.outputs).collect();
    let find = |net: &str, name: &BTreeMap<String, String>| -> String {
        let mut at = net.to_string();
        while let Some(next) = name.get(&at) {
            if *next == at {
                break;
            }
            at = next.clone();
        }
        at
    };
    for (left, right) in &module.assigns {
        match (left, right) {
            (Signal::Net(l), Signal::Net(r)) => {
                let (a, b) = (find(l, &name), find(r, &name));
                if a != b {
                    // the root that a port names stays the root
                    let (keep, drop) = if ports.contains(&&b) { (b, a) } else { (a, b) };
                    name.insert(drop, keep);
                }
            }
            (Signal::Net(net), Signal::Constant(_)) | (Signal::Constant(_), Signal::Net(net)) => {
                fail!("net {net} is tied to a constant by an assign, which the deck does not drive")
            }
            _ => fail!("an assign joins two constants"),
        }
    }
    let mut out = BTreeMap::new();
    let mut taken: BTreeMap<String, String> = BTreeMap::new();
    let mut nets: Vec<String> = module.inputs.iter().chain(&module.outputs).cloned().collect();
    for instance in &module.instances {
        for (_, signal) in &instance.pins {
            if let Some(Signal::Net(n)) = signal {
                nets.push(n.clone());
            }
        }
    }
    for (l, r) in &module.assigns {
        for s in [l, r] {
            if let Signal::Net(n) = s {
                nets.push(n.clone());
            }
        }
    }
    for net in nets {
        let root = find(&net, &name);
        let node: String = root.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect();
        let key = node.to_ascii_lowercase();
        if ["vdd", "vss", "0", "gnd"].contains(&key.as_str()) {
            fail!("net {net} would meet the supply node {node}");
        }
        match taken.get(&key) {
            Some(other) if *other != root => fail!("nets {other} and {root} both become node {node}"),
            _ => {
                taken.insert(key, root.clone());
            }
        }
        out.insert(net, node);
    }
    Ok(out)
}

fn node_of(signal: &Signal, nodes: &BTreeMap<String, String>) -> String {
    match signal {
        Signal::Constant(true) => "vdd".to_string(),
        Signal::Constant(false) => "vss".to_string(),
        Signal::Net(n) => nodes[n].clone(),
    }
}

/// Renders the deck. `cells` are the subcircuits of `netlist`, which the deck includes whole,
/// and `library` gives each pin's direction. The waveforms of the clock and of every output
/// go to `waves`.
#[allow(clippy::too_many_arguments)]
pub fn render(
    module: &Module,
    design: &Design,
    library: &Library,
    cells: &[Subckt],
    header: &Path,
    netlist: &Path,
    plan: &Plan,
    waves: &Path,
) -> Result<String> {
    let nodes = nodes(module)?;
    for port in [&design.clock, &design.reset, &design.data] {
        if !module.inputs.contains(port) {
            fail!("the mapped design has no input {port}");
        }
    }
    if let Some(other) = module.inputs.iter().find(|i| ![&design.clock, &design.reset, &design.data].contains(i)) {
        fail!("the deck does not drive input {other}");
    }

    let mut deck = format!("* nipcharge paths bench: {} as mapped, from the kit's subcircuits\n", module.name);
    deck.push_str(&format!(".include \"{}\"\n.include \"{}\"\n", header.display(), netlist.display()));
    deck.push_str(&format!(".option {}\n\n", crate::qcrit::OPTIONS));
    deck.push_str(&format!("Vvdd vdd 0 {}\nVvss vss 0 0\n", plan.vdd));
    for (port, points) in [(&design.clock, plan.clock()), (&design.reset, plan.reset()), (&design.data, plan.data())] {
        let node = &nodes[port.as_str()];
        deck.push_str(&format!("V{node} {node} 0 {}\n", pwl(&points)?));
    }
    deck.push('\n');

    // cells in the subcircuits' port order
    for instance in &module.instances {
        let Some(subckt) = cells.iter().find(|c| c.name.eq_ignore_ascii_case(&instance.cell)) else {
            fail!("instance {} is a {}, which the netlist lacks", instance.name, instance.cell);
        };
        let cell = library.cell(&instance.cell)?;
        for (pin, _) in &instance.pins {
            if !subckt.ports.iter().any(|p| p.eq_ignore_ascii_case(pin)) {
                fail!("instance {}: the subcircuit {} has no port {pin}", instance.name, subckt.name);
            }
        }
        let mut line = format!("X{}", spice_name(&instance.name));
        for port in &subckt.ports {
            let node = match port.to_ascii_uppercase().as_str() {
                "VDD" => "vdd".to_string(),
                "VSS" => "vss".to_string(),
                _ => match instance.pins.iter().find(|(p, _)| p.eq_ignore_ascii_case(port)).and_then(|(_, s)| s.as_ref()) {
                    Some(signal) => node_of(signal, &nodes),
                    None => match cell.pin(port).map(|p| p.direction.as_str()) {
                        Some("output") => format!("open_{}_{port}", spice_name(&instance.name)),
                        Some(direction) => fail!("instance {}: {direction} pin {port} is not connected", instance.name),
                        None => fail!("instance {}: port {port} of the subcircuit is not a pin of {} in the library", instance.name, cell.name),
                    },
                },
            };
            line.push(' ');
            line.push_str(&node);
        }
        deck.push_str(&format!("{line} {}\n", subckt.name));
    }
    for output in &module.outputs {
        deck.push_str(&format!("Cload_{0} {0} 0 {1:.6e}\n", nodes[output.as_str()], plan.constraints.load));
    }

    let probes: Vec<String> = std::iter::once(&design.clock).chain(&module.outputs).map(|p| format!("v({})", nodes[p.as_str()])).collect();
    deck.push_str(&format!(
        "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\ntran 1p {:.6e} 0 {:.6e}\nwrdata {} {}\necho nipcharge waves written\n.endc\n.end\n",
        plan.stop(),
        plan.step_cap,
        waves.display(),
        probes.join(" ")
    ));
    Ok(deck)
}

fn spice_name(instance: &str) -> String {
    instance.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect()
}

/// Columns of a `wrdata` file with one time scale and a header of vector names.
#[derive(Debug, Clone, PartialEq)]
pub struct Waves {
    pub time: Vec<f64>,
    pub columns: BTreeMap<String, Vec<f64>>,
}

pub fn read_waves(text: &str) -> Result<Waves> {
    let mut lines = text.lines().filter(|l| !l.trim().is_empty());
    let Some(head) = lines.next() else { fail!("the waveform file is empty") };
    let names: Vec<&str> = head.split_whitespace().collect();
    if names.first() != Some(&"time") || names.len() < 2 {
        fail!("the waveform file starts with {head:?}, not time and vectors");
    }
    let mut rows: Vec<Vec<f64>> = vec![Vec::new(); names.len()];
    for (i, line) in lines.enumerate() {
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|w| w.parse::<f64>().map_err(|_| Error(format!("waveform row {}: {w} is not a number", i + 1))))
            .collect::<Result<_>>()?;
        if values.len() != names.len() {
            fail!("waveform row {} has {} values for {} columns", i + 1, values.len(), names.len());
        }
        for (column, v) in rows.iter_mut().zip(values) {
            column.push(v);
        }
    }
    let time = rows.remove(0);
    if time.len() < 2 || time.windows(2).any(|w| w[1] < w[0]) {
        fail!("the waveform's time does not rise over {} rows", time.len());
    }
    let columns = names[1..].iter().map(|n| n.to_string()).zip(rows).collect();
    Ok(Waves { time, columns })
}

impl Waves {
    fn column(&self, node: &str) -> Result<&[f64]> {
        let key = format!("v({node})");
        self.columns.get(&key).map(|c| c.as_slice()).ok_or_else(|| Error(format!("the waveforms hold no {key}")))
    }

    /// Value at `t`, interpolated between samples.
    fn at(&self, values: &[f64], t: f64) -> Result<f64> {
        let i = self.time.partition_point(|&x| x < t);
        if i == 0 || i >= self.time.len() {
            if i < self.time.len() && self.time[i] == t {
                return Ok(values[i]);
            }
            fail!("{t:e} s lies outside the waveform");
        }
        let (t0, t1) = (self.time[i - 1], self.time[i]);
        let share = if t1 > t0 { (t - t0) / (t1 - t0) } else { 1.0 };
        Ok(values[i - 1] + share * (values[i] - values[i - 1]))
    }

    /// Every instant in `(from, to)` at which the values cross `level`, each with its direction.
    fn crossings(&self, values: &[f64], level: f64, from: f64, to: f64) -> Vec<(f64, Edge)> {
        let mut out = Vec::new();
        for i in 1..self.time.len() {
            let (t0, t1) = (self.time[i - 1], self.time[i]);
            if t1 <= from || t0 >= to {
                continue;
            }
            let (v0, v1) = (values[i - 1], values[i]);
            let edge = if v0 < level && v1 >= level {
                Edge::Rise
            } else if v0 >= level && v1 < level {
                Edge::Fall
            } else {
                continue;
            };
            let t = t0 + (level - v0) / (v1 - v0) * (t1 - t0);
            if t > from && t < to {
                out.push((t, edge));
            }
        }
        out
    }
}

/// One output's arrival after one measured clock edge, at the output threshold from the
/// clock's input threshold.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub output: String,
    pub edge: Edge,
    pub arrival: f64,
    /// The clock edge, counted from 0.
    pub clock_edge: usize,
}

/// Arrivals of every output at the measured edges. An output must sit at a rail when each
/// measured edge starts and when the next one starts, and cross its threshold once between
/// them if it changed and not at all if it did not.
pub fn arrivals(waves: &Waves, module: &Module, design: &Design, plan: &Plan) -> Result<Vec<Measured>> {
    let nodes = nodes(module)?;
    let clock = waves.column(&nodes[design.clock.as_str()])?;
    let t = &plan.thresholds;
    let mut out = Vec::new();
    for &k in &plan.measured {
        let (start, end) = (plan.edge_start(k), plan.edge_start(k + 1).min(*waves.time.last().unwrap_or(&0.0)));
        let crossed = waves.crossings(clock, t.input_rise * plan.vdd, start, start + plan.constraints.period / 2.0);
        let rising: Vec<f64> = crossed.iter().filter(|c| c.1 == Edge::Rise).map(|c| c.0).collect();
        let [clock_at] = rising.as_slice() else {
            fail!("clock edge {k}: the clock crosses its threshold {} times rising", rising.len());
        };
        for output in &module.outputs {
            let values = waves.column(&nodes[output.as_str()])?;
            let level = |time: f64| -> Result<bool> {
                let v = waves.at(values, time)?;
                if v < RAIL * plan.vdd {
                    Ok(false)
                } else if v > (1.0 - RAIL) * plan.vdd {
                    Ok(true)
                } else {
                    fail!("output {output} is at {v:.3} V at {time:e} s, at neither rail")
                }
            };
            let (before, after) = (level(start)?, level(end)?);
            let threshold = if after { t.output_rise } else { t.output_fall } * plan.vdd;
            let crossed = waves.crossings(values, threshold, start, end);
            match (before == after, crossed.as_slice()) {
                (true, []) => {}
                (true, _) => fail!("output {output} glitches across {threshold:.3} V after clock edge {k}"),
                (false, [(at, edge)]) => out.push(Measured { output: output.clone(), edge: *edge, arrival: at - clock_at, clock_edge: k }),
                (false, _) => fail!("output {output} crosses {threshold:.3} V {} times after clock edge {k}", crossed.len()),
            }
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bench::verilog::parse;

    fn thresholds() -> Thresholds {
        crate::timing::shipped_thresholds()
    }

    fn plan() -> Plan {
        let constraints = Constraints { period: 4e-9, slew: 60e-12, load: 10e-15 };
        Plan { measured: vec![1], edges: 2, ..Plan::new(constraints, 1.0, thresholds()) }
    }

    fn module() -> Module {
        parse("module m(clk, reset_n, d, q);\ninput clk;\ninput reset_n;\ninput d;\noutput q;\nendmodule\n", "m.v").unwrap()
    }

    /// Waves on a 0.1 ns grid. The clock ramp of edge 1 spans 6.0 to 6.1 ns, so it is
    /// at 0.5 V at 6.05 ns.
    fn waves(q: &[(f64, f64)]) -> Waves {
        let times: Vec<f64> = (0..=100).map(|i| i as f64 * 0.1e-9).collect();
        let clock = |t: f64| if (6.0e-9..=6.1e-9).contains(&t) { (t - 6.0e-9) / 0.1e-9 } else if t > 6.1e-9 && t < 8.0e-9 { 1.0 } else { 0.0 };
        let q_at = |t: f64| {
            let i = q.partition_point(|p| p.0 <= t);
            if i == 0 {
                q[0].1
            } else if i == q.len() {
                q[i - 1].1
            } else {
                let ((t0, v0), (t1, v1)) = (q[i - 1], q[i]);
                v0 + (t - t0) / (t1 - t0) * (v1 - v0)
            }
        };
        let mut columns = BTreeMap::new();
        columns.insert("v(clk)".to_string(), times.iter().map(|&t| clock(t)).collect());
        columns.insert("v(q)".to_string(), times.iter().map(|&t| q_at(t)).collect());
        Waves { time: times, columns }
    }

    #[test]
    fn an_output_that_rises_once_gives_its_arrival() {
        // q crosses 0.5 V at 6.3 ns, 250 ps after the clock
        let w = waves(&[(0.0, 0.0), (6.2e-9, 0.0), (6.4e-9, 1.0), (10e-9, 1.0)]);
        let m = arrivals(&w, &module(), &Design::shift(Path::new(".")), &plan()).unwrap();
        assert_eq!(m.len(), 1);
        assert_eq!((m[0].edge, m[0].clock_edge), (Edge::Rise, 1));
        assert!((m[0].arrival - 250e-12).abs() < 1e-15, "{}", m[0].arrival);
    }

    #[test]
    fn an_output_that_holds_gives_nothing() {
        let w = waves(&[(0.0, 1.0), (10e-9, 1.0)]);
        assert!(arrivals(&w, &module(), &Design::shift(Path::new(".")), &plan()).unwrap().is_empty());
    }

    #[test]
    fn glitches_and_half_levels_fail() {
        let design = Design::shift(Path::new("."));
        let glitch = waves(&[(0.0, 0.0), (6.2e-9, 0.0), (6.4e-9, 0.8), (6.6e-9, 0.0), (10e-9, 0.0)]);
        assert!(arrivals(&glitch, &module(), &design, &plan()).unwrap_err().0.contains("glitches"));
        let twice = waves(&[(0.0, 0.0), (6.2e-9, 0.0), (6.4e-9, 1.0), (6.6e-9, 0.0), (6.8e-9, 1.0), (10e-9, 1.0)]);
        assert!(arrivals(&twice, &module(), &design, &plan()).unwrap_err().0.contains("3 times"));
        // just inside and just outside the 10 % rail band before the edge
        let inside = waves(&[(0.0, 0.099), (6.0e-9, 0.099), (6.2e-9, 0.099), (6.4e-9, 1.0), (10e-9, 1.0)]);
        assert_eq!(arrivals(&inside, &module(), &design, &plan()).unwrap().len(), 1);
        let outside = waves(&[(0.0, 0.101), (6.0e-9, 0.101), (6.2e-9, 0.101), (6.4e-9, 1.0), (10e-9, 1.0)]);
        assert!(arrivals(&outside, &module(), &design, &plan()).unwrap_err().0.contains("neither rail"));
    }

    #[test]
    fn garbled_waveform_files_fail() {
        assert!(read_waves("").is_err());
        assert!(read_waves("v(q) time\n1 2\n").is_err());
        assert!(read_waves("time v(q)\n0 0\n1e-9 x\n").unwrap_err().0.contains("not a number"));
        assert!(read_waves("time v(q)\n0 0\n1e-9\n").unwrap_err().0.contains("columns"));
        assert!(read_waves("time v(q)\n1e-9 0\n0 0\n").unwrap_err().0.contains("does not rise"));
        let w = read_waves(" time v(q)\n 0.0e+00 1.0\n 1.0e-09 0.5\n").unwrap();
        assert_eq!(w.columns["v(q)"], [1.0, 0.5]);
    }

    #[test]
    fn data_alternates_after_the_reset() {
        let p = Plan::new(Constraints { period: 4e-9, slew: 60e-12, load: 10e-15 }, 1.2, thresholds());
        // a 60 ps slew is a 100 ps ramp, and data rises before edges 0 and 2
        let d = p.data();
        assert_eq!(d[1], (1e-9, 0.0));
        assert!((d[2].0 - 1.1e-9).abs() < 1e-18 && d[2].1 == 1.2);
        assert_eq!(d.len(), 9);
        assert_eq!(p.reset()[1], (0.5e-9, 0.0));
        assert!((p.stop() - 18e-9).abs() < 1e-18);
    }

    fn subckt(name: &str, ports: &[&str]) -> Subckt {
        Subckt { name: name.into(), ports: ports.iter().map(|p| p.to_string()).collect(), devices: vec![], text: String::new(), line: 1 }
    }

    const SHIFT_ONE: &str = "module shift(clk, reset_n, d, q);\ninput clk;\ninput reset_n;\ninput d;\noutput q;\nwire [1:0] s;\n\
        sg13g2_dfrbp_1 _4_ (.CLK(clk), .D(d), .Q(s[0]), .Q_N(), .RESET_B(reset_n));\n\
        sg13g2_dlhrq_1 _3_ (.D(s[0]), .GATE(clk), .Q(q), .RESET_B(reset_n));\nendmodule\n";

    fn render_shift(text: &str, cells: &[Subckt]) -> Result<String> {
        let library = Library::parse(include_str!("../../tests/cases/bench/storage_only.lib"), "storage_only.lib").unwrap();
        let plan = Plan::new(Constraints { period: 4e-9, slew: 60e-12, load: 10e-15 }, 1.2, thresholds());
        let module = parse(text, "shift.v").unwrap();
        render(&module, &Design::shift(Path::new(".")), &library, cells, Path::new("/h.spice"), Path::new("/n.spice"), &plan, Path::new("/w.txt"))
    }

    fn kit_order() -> Vec<Subckt> {
        vec![
            subckt("sg13g2_dfrbp_1", &["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]),
            subckt("sg13g2_dlhrq_1", &["Q", "D", "GATE", "RESET_B", "VDD", "VSS"]),
        ]
    }

    #[test]
    fn cells_follow_the_subcircuit_port_order() {
        let deck = render_shift(SHIFT_ONE, &kit_order()).unwrap();
        assert!(deck.contains("\nX_4_ s_0_ open__4__Q_N clk d reset_n vdd vss sg13g2_dfrbp_1\n"), "{deck}");
        assert!(deck.contains("\nX_3_ q s_0_ clk reset_n vdd vss sg13g2_dlhrq_1\n"), "{deck}");
        assert!(deck.contains("\nCload_q q 0 1.000000e-14\n"), "{deck}");
        assert!(deck.contains("wrdata /w.txt v(clk) v(q)\n"), "{deck}");
        assert!(deck.contains("set num_threads=1"));
    }

    #[test]
    fn an_assign_joins_a_net_to_its_port() {
        let text = SHIFT_ONE.replace(".Q(q)", ".Q(s[1])").replace("endmodule", "assign q = s[1];\nendmodule");
        let deck = render_shift(&text, &kit_order()).unwrap();
        assert!(deck.contains("\nX_3_ q s_0_ clk reset_n vdd vss sg13g2_dlhrq_1\n"), "{deck}");
        let tied = SHIFT_ONE.replace("endmodule", "assign q = 1'h0;\nendmodule");
        assert!(render_shift(&tied, &kit_order()).unwrap_err().0.contains("tied to a constant"));
    }

    #[test]
    fn a_deck_that_cannot_stand_for_the_netlist_fails() {
        let cases = [
            (SHIFT_ONE.replace(".D(d), ", ".D(), "), kit_order(), "input pin D is not connected"),
            (SHIFT_ONE.to_string(), kit_order()[..1].to_vec(), "which the netlist lacks"),
            (SHIFT_ONE.replace(".GATE(clk)", ".GATE(clk), .SCE(d)"), kit_order(), "has no port SCE"),
            (SHIFT_ONE.replace("input d;", "input d;\ninput e;").replace("shift(clk,", "shift(e, clk,"), kit_order(), "does not drive input e"),
            (SHIFT_ONE.replace("reset_n", "rst"), kit_order(), "no input reset_n"),
            (SHIFT_ONE.replace("s[0]", "VDD"), kit_order(), "supply node"),
        ];
        for (text, cells, says) in cases {
            let e = render_shift(&text, &cells).unwrap_err();
            assert!(e.0.contains(says), "{says}: {e}");
        }
        let mut odd = kit_order();
        odd[1].ports.insert(0, "NOTAPIN".into());
        assert!(render_shift(SHIFT_ONE, &odd).unwrap_err().0.contains("not a pin of sg13g2_dlhrq_1"));
    }
}
