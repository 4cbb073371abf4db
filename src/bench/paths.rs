//! The paths bench compares each output's arrival from the rising clock edge in OpenSTA with the
//! same path in ngspice, and prints the figures that sign-off reads.

use std::path::PathBuf;

use super::deck::{self, Measured, Plan};
use super::sta::{self, Arrival, Constraints};
use super::yosys::{self, Script};
use super::Design;
use crate::liberty::Library;
use crate::qcrit::scan::netlist_cells;
use crate::sim::pool::{Job, Pool};
use crate::timing::{Edge, Thresholds};
use crate::{fail, Error, Result};

/// Largest error of a whole path, in percent of the ngspice arrival (check C1).
pub const BOUND_PCT: f64 = 10.0;

/// One path in both tools.
#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub output: String,
    pub edge: Edge,
    pub sta: f64,
    pub spice: f64,
    pub startpoint: String,
}

impl Compared {
    /// Error of the OpenSTA arrival against ngspice in percent, positive when OpenSTA is later.
    pub fn error_pct(&self) -> f64 {
        (self.sta - self.spice) / self.spice * 100.0
    }

    pub fn over_bound(&self) -> bool {
        self.error_pct().abs() > BOUND_PCT
    }

    pub fn name(&self) -> String {
        format!("clock to {} {} from {}", self.output, self.edge.name(), self.startpoint)
    }
}

/// Pairs every OpenSTA path with the ngspice arrival of the same output and edge. A path that
/// did not switch in ngspice fails, and so does one that switched at two measured edges with
/// arrivals more than 1 % apart, since then the stimulus does not give one path.
pub fn compare(sta: &[Arrival], spice: &[Measured]) -> Result<Vec<Compared>> {
    if sta.is_empty() {
        fail!("OpenSTA timed no path");
    }
    let mut out = Vec::new();
    for a in sta {
        let found: Vec<&Measured> = spice.iter().filter(|m| m.output == a.output && m.edge == a.edge).collect();
        let Some(first) = found.first() else {
            fail!("output {} does not {} in ngspice at any measured clock edge", a.output, a.edge.name());
        };
        if let Some(other) = found.iter().find(|m| (m.arrival - first.arrival).abs() > 0.01 * first.arrival) {
            fail!(
                "output {} {}s {:.2} ps after clock edge {} and {:.2} ps after edge {}",
                a.output,
                a.edge.name(),
                first.arrival * 1e12,
                first.clock_edge,
                other.arrival * 1e12,
                other.clock_edge
            );
        }
        if first.arrival.is_nan() || first.arrival <= 0.0 {
            fail!("output {} {}s {:e} s from the clock edge in ngspice", a.output, a.edge.name(), first.arrival);
        }
        out.push(Compared { output: a.output.clone(), edge: a.edge, sta: a.arrival, spice: first.arrival, startpoint: a.startpoint.clone() });
    }
    Ok(out)
}

/// The path of the largest error in size, the first of equal ones.
pub fn worst(paths: &[Compared]) -> Option<&Compared> {
    paths.iter().fold(None, |worst: Option<&Compared>, p| match worst {
        Some(w) if w.error_pct().abs() >= p.error_pct().abs() => Some(w),
        _ => Some(p),
    })
}

/// The bench's figures and, on a line of its own, the worst path.
pub fn figures(paths: &[Compared]) -> Result<String> {
    let Some(w) = worst(paths) else { fail!("no path was compared") };
    let over = paths.iter().filter(|p| p.over_bound()).count();
    Ok(format!(
        "paths = {}\nover_bound = {over}\nworst_pct = {:.3}\nworst path: {}, OpenSTA {:.2} ps, ngspice {:.2} ps\n",
        paths.len(),
        w.error_pct(),
        w.name(),
        w.sta * 1e12,
        w.spice * 1e12
    ))
}

/// Everything one run of the bench reads.
#[derive(Debug, Clone)]
pub struct Bench {
    pub design: Design,
    pub script: Script,
    pub tcl: PathBuf,
    pub liberty: PathBuf,
    /// Models and temperature ($SIGNOFF_HEADER).
    pub header: PathBuf,
    /// The cells' subcircuits ($SIGNOFF_NETLIST).
    pub netlist: PathBuf,
    pub vdd: f64,
    pub temperature: f64,
    /// Clock period, input slew and output load, in seconds and farads.
    pub constraints: Constraints,
    /// Work folder of the Yosys and OpenSTA logs, the deck's run folder and its waveforms.
    pub dir: PathBuf,
}

impl Bench {
    /// Maps, times and simulates, and pairs the paths. The library must be mapped without an
    /// error, and its nominal supply and temperature must be the corner's.
    pub fn run(&self, pool: &Pool, log: &mut dyn std::io::Write) -> Result<Vec<Compared>> {
        let library = Library::read(&self.liberty)?;
        if (library.header.nom_voltage - self.vdd).abs() > 1e-6 {
            fail!("library {} is for {} V and the corner for {} V", self.liberty.display(), library.header.nom_voltage, self.vdd);
        }
        if (library.header.nom_temperature - self.temperature).abs() > 1e-6 {
            fail!("library {} is for {} C and the corner for {} C", self.liberty.display(), library.header.nom_temperature, self.temperature);
        }
        let thresholds = Thresholds::of(&library.header)?;

        let mapped = yosys::map(&self.script, &self.design, &self.liberty, &self.dir.join("yosys"))?;
        let count = yosys::count(&mapped, &library);
        if !count.errors.is_empty() {
            fail!("mapping with {} gives {} errors, the first: {}", self.liberty.display(), count.errors.len(), count.errors[0]);
        }
        let Some(module) = mapped.netlist else { fail!("yosys wrote no netlist") };
        writeln!(log, "mapped {} flip-flops and {} latches with {}", count.flip_flops, count.latches, self.liberty.display())?;

        let sta_log = self.dir.join("sta.log");
        let timed = sta::run(&self.tcl, &self.liberty, &mapped.netlist_file, &self.design, &self.constraints, &library.header, &sta_log)?;

        // the same netlist in ngspice
        let cells = netlist_cells(&self.netlist)?;
        let plan = Plan::new(self.constraints, self.vdd, thresholds);
        let waves = std::fs::canonicalize(&self.dir)?.join("paths.waves");
        if waves.exists() {
            std::fs::remove_file(&waves)?;
        }
        let text = deck::render(&module, &self.design, &library, &cells, &self.header, &self.netlist, &plan, &waves)?;
        let job = Job { name: format!("paths {}", self.design.top), deck: text };
        let marker = |_: &Job, stdout: &str| -> Result<()> {
            if stdout.lines().any(|l| l.trim() == "nipcharge waves written") {
                Ok(())
            } else {
                fail!("the deck ended before it wrote its waveforms")
            }
        };
        pool.run_all(std::slice::from_ref(&job), marker).remove(0)?;
        let text = std::fs::read_to_string(&waves).map_err(|e| Error(format!("{}: {e}", waves.display())))?;
        let measured = deck::arrivals(&deck::read_waves(&text)?, &module, &self.design, &plan)?;

        let paths = compare(&timed, &measured)?;
        for p in &paths {
            writeln!(log, "{}: OpenSTA {:.2} ps, ngspice {:.2} ps, {:+.2} %", p.name(), p.sta * 1e12, p.spice * 1e12, p.error_pct())?;
        }
        Ok(paths)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn arrival(output: &str, edge: Edge, time: f64) -> Arrival {
        Arrival { output: output.into(), edge, arrival: time, startpoint: format!("{output}/Q"), pins: vec![output.into()], clock_slew: 1e-10 }
    }

    fn measured(output: &str, edge: Edge, time: f64, clock_edge: usize) -> Measured {
        Measured { output: output.into(), edge, arrival: time, clock_edge }
    }

    #[test]
    fn a_path_just_past_the_bound_is_over() {
        let spice = [measured("q1", Edge::Rise, 200e-12, 2), measured("q2", Edge::Rise, 200e-12, 2), measured("q3", Edge::Fall, 200e-12, 3)];
        let sta = [arrival("q1", Edge::Rise, 219.98e-12), arrival("q2", Edge::Rise, 220.02e-12), arrival("q3", Edge::Fall, 179.9e-12)];
        let paths = compare(&sta, &spice).unwrap();
        let over: Vec<bool> = paths.iter().map(Compared::over_bound).collect();
        assert_eq!(over, [false, true, true]);
        assert!(figures(&paths).unwrap().starts_with("paths = 3\nover_bound = 2\nworst_pct = -10.050\n"));
    }

    #[test]
    fn the_worst_path_is_the_largest_error_in_either_order() {
        let a = Compared { output: "q1".into(), edge: Edge::Rise, sta: 105e-12, spice: 100e-12, startpoint: "a".into() };
        let b = Compared { output: "q".into(), edge: Edge::Fall, sta: 92e-12, spice: 100e-12, startpoint: "b".into() };
        assert_eq!(worst(&[a.clone(), b.clone()]).unwrap().output, "q");
        assert_eq!(worst(&[b.clone(), a.clone()]).unwrap().output, "q");
        assert!(figures(&[a, b]).unwrap().contains("worst path: clock to q fall from b, OpenSTA 92.00 ps, ngspice 100.00 ps"));
        assert!(figures(&[]).is_err());
    }

    #[test]
    fn a_path_that_does_not_switch_fails() {
        let spice = [measured("q1", Edge::Rise, 200e-12, 2)];
        let e = compare(&[arrival("q1", Edge::Fall, 200e-12)], &spice).unwrap_err();
        assert!(e.0.contains("q1 does not fall"), "{e}");
        assert!(compare(&[], &spice).is_err());
    }

    #[test]
    fn one_path_at_two_edges_must_agree() {
        let sta = [arrival("q1", Edge::Rise, 200e-12)];
        let close = [measured("q1", Edge::Rise, 200e-12, 2), measured("q1", Edge::Rise, 201.9e-12, 3)];
        assert!(compare(&sta, &close).is_ok());
        let apart = [measured("q1", Edge::Rise, 200e-12, 2), measured("q1", Edge::Rise, 202.1e-12, 3)];
        assert!(compare(&sta, &apart).unwrap_err().0.contains("after edge 3"));
    }
}
