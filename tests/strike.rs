//! Rows of the CI Qcrit table replayed in plain decks whose strike follows the double
//! exponential far more closely than the project's, run by `make qcrit-tests` after `make qcrit`.

mod common;

use std::path::{Path, PathBuf};

use nipcharge::discover;
use nipcharge::qcrit::deck::port_net;
use nipcharge::qcrit::table::{self, Entry};
use nipcharge::sim::{Job, Pool};

/// Five first-event rows above 100 fC, where the strike's shape moves the threshold most:
/// cell, struck net, stored level, pins, corner and temperature.
const ROWS: [(&str, &str, u8, &str, &str, f64); 5] = [
    ("sg13g2_dlhrq_1", "net60", 1, "D=1 GATE=0 RESET_B=1", "mos_tt", 27.0),
    ("sg13g2_dlhrq_1", "net60", 1, "D=1 GATE=0 RESET_B=1", "mos_ss", 125.0),
    ("sg13g2_dfrbp_1", "net11", 0, "CLK=0 D=0 RESET_B=1", "mos_tt", 27.0),
    ("sg13g2_dfrbp_1", "net11", 0, "CLK=0 D=1 RESET_B=1", "mos_tt", 27.0),
    ("sg13g2_dfrbp_1", "Db", 0, "CLK=1 D=1 RESET_B=1", "mos_ss", 125.0),
];

/// The replay bound, twice the final charge step.
const BOUND_FC: f64 = 0.2;

const STRIKE: f64 = 1e-9;

/// The double exponential as a PWL of its own points, every 0.1 ps to 100 ps and every 0.25 ps
/// to 2.5 ns, unscaled. Its charge is within 1e-6 of nominal for 10 and 100 ps.
fn faithful(charge_fc: f64, tau_rise: f64, tau_fall: f64) -> String {
    let i0 = charge_fc * 1e-15 / (tau_fall - tau_rise);
    let mut times: Vec<f64> = (0..1000).map(|k| k as f64 * 0.1e-12).collect();
    times.extend((0..=9600).map(|k| 100e-12 + k as f64 * 0.25e-12));
    let mut text = String::new();
    for (k, t) in times.iter().enumerate() {
        let i = if k == times.len() - 1 { 0.0 } else { i0 * ((-t / tau_fall).exp() - (-t / tau_rise).exp()) };
        text.push_str(&format!("\n+ {:.7e} {:.9e}", STRIKE + t, i));
    }
    text
}

fn levels(text: &str) -> Vec<(String, u8)> {
    text.split_whitespace()
        .map(|w| {
            let (name, level) = w.split_once('=').unwrap_or_else(|| panic!("'{w}' is no level"));
            (name.to_string(), level.parse().unwrap_or_else(|_| panic!("'{w}' is no level")))
        })
        .collect()
}

/// A deck apart from the templates: the pins at the row's levels from ideal sources, the row's
/// holds as `.ic` seeds, the row's load on the data output and the project's option line with a
/// 5 ps step cap. It prints the data output before the strike and its extremes from 1.5 to
/// 1.8 ns and from 5 to 10 ns after it.
fn deck(build: &Path, row: &Entry, charge_fc: f64) -> String {
    let kit = common::kit();
    let found = discover::read(build, &row.cell).unwrap();
    let mut text = format!(
        "* faithful strike\n.lib \"{}\" {}\n.include \"{}\"\n.temp {}\n.option reltol=1e-4 chgtol=1e-16 method=gear\n",
        kit.corner_lib().display(),
        row.corner,
        build.join(format!("netlist/{}.sp", row.cell)).display(),
        row.temperature
    );
    text.push_str(&format!("Vdd vdd 0 {0}\nVss vss 0 0\n", row.vdd));
    for (pin, level) in levels(&row.pins) {
        text.push_str(&format!("V{pin} {} 0 {}\n", port_net(&found, &pin), f64::from(level) * row.vdd));
    }
    let ports: Vec<String> = found.ports.iter().map(|p| port_net(&found, p)).collect();
    text.push_str(&format!("Xcell {} {}\n", ports.join(" "), row.cell));
    let output = port_net(&found, &found.data_output);
    text.push_str(&format!("Cload {output} 0 {}f\n", row.load_ff));
    for (net, level) in levels(&row.holds) {
        text.push_str(&format!(".ic v(xcell.{})={}\n", net.to_lowercase(), f64::from(level) * row.vdd));
    }
    let struck = format!("xcell.{}", row.node.to_lowercase());
    let (from, to) = if row.state == 1 { (struck.as_str(), "vss") } else { ("vdd", struck.as_str()) };
    text.push_str(&format!("Istrike {from} {to} pwl(0 0{})\n", faithful(charge_fc, row.tau_rise_ps * 1e-12, row.tau_fall_ps * 1e-12)));
    text.push_str(&format!(
        ".control\nset num_threads=1\ntran 1p {stop:e} 0 5p\nmeas tran before find v({output}) at={before:e}\n\
         meas tran low1 min v({output}) from={a:e} to={b:e}\nmeas tran high1 max v({output}) from={a:e} to={b:e}\n\
         meas tran low2 min v({output}) from={c:e} to={stop:e}\nmeas tran high2 max v({output}) from={c:e} to={stop:e}\n\
         echo faithful before=$&before low1=$&low1 high1=$&high1 low2=$&low2 high2=$&high2\n.endc\n.end\n",
        before = STRIKE - 10e-12,
        a = STRIKE + 1.5e-9,
        b = STRIKE + 1.8e-9,
        c = STRIKE + 5e-9,
        stop = STRIKE + 10e-9,
    ));
    text
}

/// Whether the data output flipped: it crossed mid-rail from its level before the strike and
/// stayed across in both windows. A run that is neither flipped nor held fails the test.
fn flipped(stdout: &str, vdd: f64) -> bool {
    let line = stdout.lines().find_map(|l| l.trim().strip_prefix("faithful ")).unwrap_or_else(|| panic!("no record: {stdout}"));
    let figure = |name: &str| -> f64 { line.split_whitespace().find_map(|w| w.strip_prefix(name)).unwrap().parse().unwrap() };
    let mid = vdd / 2.0;
    let high_before = figure("before=") > mid;
    let windows = [(figure("low1="), figure("high1=")), (figure("low2="), figure("high2="))];
    let across = windows.iter().all(|&(low, high)| if high_before { high < mid } else { low > mid });
    let kept = windows.iter().all(|&(low, high)| if high_before { low > mid } else { high < mid });
    assert!(across || kept, "the output neither flipped nor held: {line}");
    across
}

/// Each row must hold at its table value less the bound and flip at its value plus the bound
/// under a strike that follows the double exponential, as check A1 asks of every row.
#[test]
#[ignore = "needs make qcrit"]
fn upset_rows_above_a_hundred_femtocoulomb_replay_with_a_faithful_strike() {
    let build = common::project().join("build");
    let rows = table::read(&build.join("qcrit/qcrit.csv")).unwrap();
    let dir: PathBuf = common::scratch("faithful-strike");
    let pool = Pool::new(common::kit(), dir.join("runs"), None, 2).unwrap();
    let mut jobs = Vec::new();
    let mut cases = Vec::new();
    for (cell, node, state, pins, corner, temperature) in ROWS {
        let row = rows
            .iter()
            .find(|r| r.cell == cell && r.node == node && r.state == state && r.pins == pins && r.corner == corner && r.temperature == temperature && r.history == "first")
            .unwrap_or_else(|| panic!("no first-event row of {cell} {node} at {state}, {pins}, {corner} {temperature} C"));
        let value = row.result.as_ref().unwrap_or_else(|e| panic!("{cell} {node}: {e}")).charge;
        for (side, charge) in [("below", value - BOUND_FC), ("above", value + BOUND_FC)] {
            jobs.push(Job { name: format!("{cell} {node} {state} {pins} {corner} {side}"), deck: deck(&build, row, charge) });
        }
        cases.push((format!("{cell} {node} at {state}, {pins}, {corner} {temperature} C"), value, row.vdd));
    }
    let outcomes = pool.run_all(&jobs, |_, _| Ok(()));
    let mut misses = Vec::new();
    for (k, (name, value, vdd)) in cases.iter().enumerate() {
        let below = flipped(&outcomes[2 * k].as_ref().unwrap().stdout, *vdd);
        let above = flipped(&outcomes[2 * k + 1].as_ref().unwrap().stdout, *vdd);
        eprintln!("{name}: table {value:.2} fC, {} at {:.2} fC, {} at {:.2} fC", if below { "flips" } else { "holds" }, value - BOUND_FC, if above { "flips" } else { "holds" }, value + BOUND_FC);
        if below || !above {
            misses.push(name.clone());
        }
    }
    assert!(misses.is_empty(), "rows that do not replay within the bound with a faithful strike: {misses:?}");
    std::fs::remove_dir_all(&dir).ok();
}
