//! Qcrit decks in ngspice: step cap, tolerances, the delivered-charge check, a hand value of
//! the strike, and a warm cache against a cold run.

use std::path::{Path, PathBuf};
use std::process::Command;

use nipcharge::discover::{self, Discovery};
use nipcharge::netlist::spice::read_cell;
use nipcharge::qcrit::{self, record, Condition, History, Row, Settings, Target};
use nipcharge::sim::pool::{Job, Pool};

mod common;
use common::{kit, project};

fn scratch(name: &str) -> PathBuf {
    common::scratch(&format!("decks-{name}"))
}

/// The latch, discovered into a scratch build folder.
fn latch(dir: &Path) -> Discovery {
    let kit = kit();
    let cell = read_cell(&kit.stdcell_spice(), "sg13g2_dlhrq_1").unwrap();
    let found = discover::discover(&cell).unwrap();
    discover::write(dir, &cell, &found, &kit.stdcell_spice()).unwrap();
    found
}

fn tt() -> Condition {
    Condition { corner: "mos_tt".into(), temperature: 27.0, vdd: 1.2 }
}

/// The row of qint storing 1, the node of the plan's probe.
fn row(found: &Discovery) -> Row<'_> {
    let node = found.storage.iter().find(|s| s.node == "qint").unwrap();
    let state = node.states.iter().find(|s| s.stored == 1).unwrap();
    Row { found, target: Target::storage(node, state), history: History::First, condition: tt() }
}

fn deck(dir: &Path, row: &Row, settings: &Settings) -> String {
    let netlist = dir.join("netlist/sg13g2_dlhrq_1.sp");
    qcrit::search_deck(&project().join("decks"), row, settings, &kit().corner_lib(), &netlist).unwrap()
}

/// A deck that runs the history and then strikes at fixed charges.
fn replay_deck(dir: &Path, row: &Row, settings: &Settings, charges: Vec<f64>) -> String {
    qcrit::deck::qcrit_deck(
        &project().join("decks"),
        row.found,
        &row.target,
        &row.condition,
        settings,
        &qcrit::deck::Models::Kit { corner_lib: kit().corner_lib() },
        &dir.join("netlist/sg13g2_dlhrq_1.sp"),
        &qcrit::deck::Mode::Replay(charges),
    )
    .unwrap()
}

fn run(dir: &Path, decks: Vec<String>) -> Vec<String> {
    let pool = Pool::new(kit(), dir.join("runs"), None, decks.len()).unwrap();
    let jobs: Vec<Job> = decks.into_iter().enumerate().map(|(i, deck)| Job { name: format!("job{i}"), deck }).collect();
    pool.run_all(&jobs, |_, _| Ok(())).into_iter().map(|r| r.unwrap().stdout).collect()
}

fn value(row: &Row, settings: &Settings, stdout: &str) -> f64 {
    qcrit::judge_search(row, settings, stdout).unwrap().value()
}

/// The qint row bisected under two settings, side by side.
fn bisect_twice(name: &str, first: &Settings, second: &Settings) -> (f64, f64) {
    let dir = scratch(name);
    let found = latch(&dir);
    let row = row(&found);
    let out = run(&dir, vec![deck(&dir, &row, first), deck(&dir, &row, second)]);
    let values = (value(&row, first, &out[0]), value(&row, second, &out[1]));
    std::fs::remove_dir_all(&dir).unwrap();
    values
}

#[test]
fn step_cap_of_one_nanosecond_gives_the_same_value() {
    // review finding DR1: with an exp source and a 1 ns cap the strike was stepped over
    let fine = Settings::default();
    let coarse = Settings { step_cap: 1e-9, ..Settings::default() };
    let (a, b) = bisect_twice("cap", &fine, &coarse);
    assert!((a - b).abs() <= fine.bound(), "5 ps cap {a} fC, 1 ns cap {b} fC");
}

#[test]
fn half_step_and_tighter_reltol_move_the_value_by_less_than_a_quarter_bound() {
    // review finding DR2
    let normal = Settings::default();
    let tight = Settings {
        step: normal.step / 2.0,
        options: normal.options.replace("reltol=1e-4", "reltol=1e-5"),
        ..Settings::default()
    };
    assert!(tight.options.contains("reltol=1e-5"));
    let (a, b) = bisect_twice("tolerance", &normal, &tight);
    assert!((a - b).abs() < 0.05, "normal {a} fC, half step and reltol=1e-5 {b} fC");
}

#[test]
fn strike_two_percent_heavy_fails_the_row() {
    let dir = scratch("charge");
    let found = latch(&dir);
    let row = row(&found);
    let settings = Settings::default();

    // a copy of the deck whose source carries 2 % more than its nominal charge
    let heavy = deck(&dir, &row, &settings).replace("{qamp*", "{qamp*1.02*");
    let out = run(&dir, vec![heavy]);
    let err = qcrit::judge_search(&row, &settings, &out[0]).unwrap_err();
    assert!(err.contains("delivered") && err.contains("% off"), "{err}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn delivered_charge_and_peak_match_the_hand_value() {
    // I0 = 1 mA with 10 ps and 100 ps carries I0 * (100 - 10) ps = 90 fC; the peak, at
    // t = ln(10) * 1000/90 ps = 25.6 ps, is 1 mA * (exp(-0.256) - exp(-2.558)) = 0.697 mA.
    let dir = scratch("hand");
    let found = latch(&dir);
    let row = row(&found);
    let settings = Settings::default();
    let text = replay_deck(&dir, &row, &settings, vec![90.0]);
    let probe = "  meas tran delivered integ i(vsense) from=$tstrike to=$tstop\n";
    assert!(text.contains(probe));
    let text = text.replace(
        probe,
        &format!("{probe}  meas tran peak max i(vsense) from=$tstrike to=$tstop\n  echo test-peak $&peak\n"),
    );
    let out = run(&dir, vec![text]);
    let parsed = record::parse(&out[0]).unwrap();
    let delivered = parsed.runs[0].delivered;
    assert!((delivered - 90.0).abs() < 0.9, "delivered {delivered} fC against 90 fC");
    let peak: f64 = out[0].lines().find_map(|l| l.trim().strip_prefix("test-peak ")).unwrap().trim().parse().unwrap();
    assert!((peak - 0.697e-3).abs() < 0.01 * 0.697e-3, "peak {peak} A against 0.697 mA");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn warm_cache_gives_the_cold_table_byte_for_byte() {
    let dir = scratch("warm");
    let bin = env!("CARGO_BIN_EXE_nipcharge");
    let kit = kit();
    let common = |cmd: &mut Command| {
        cmd.arg("--build").arg(&dir).arg("--decks").arg(project().join("decks")).arg("--pdk-root").arg(&kit.pdk_root);
    };
    let mut discover = Command::new(bin);
    discover.arg("discover").arg("--cell").arg("sg13g2_dlhrq_1");
    common(&mut discover);
    assert!(discover.status().unwrap().success());

    let mut tables = Vec::new();
    for pass in ["cold", "warm"] {
        let mut q = Command::new(bin);
        q.arg("qcrit").arg("--cell").arg("sg13g2_dlhrq_1").arg("--workers").arg("4");
        common(&mut q);
        let out = q.output().unwrap();
        assert!(out.status.success(), "{pass}: {}", String::from_utf8_lossy(&out.stderr));
        tables.push(std::fs::read(dir.join("qcrit/qcrit.csv")).unwrap());
        tables.push(std::fs::read(dir.join("qcrit/misses.csv")).unwrap());
    }
    assert_eq!(tables[0], tables[2], "qcrit.csv differs between the cold and the warm run");
    assert_eq!(tables[1], tables[3], "misses.csv differs between the cold and the warm run");
    let table = String::from_utf8(tables[0].clone()).unwrap();
    let storage = table.lines().filter(|l| l.contains(",storage,")).count();
    let upset = table.lines().filter(|l| l.contains(",upset,")).count();
    assert_eq!(storage, 4, "{table}");
    assert!(upset > 0, "{table}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn other_time_constants_deliver_their_charge() {
    // Cut at 5 * tau_fall, a 50/100 ps pulse loses 1.35 % of its charge and a 10/500 ps one
    // 0.69 %, and the 10/500 ps pulse would still be running 1.5 ns after the strike.
    for (rise, fall) in [(50e-12f64, 100e-12f64), (10e-12, 500e-12)] {
        let old_loss = qcrit::pulse::remaining(5.0 * fall, rise, fall);
        assert!(old_loss > 0.0067, "{rise:e}/{fall:e}: {old_loss}");
    }
    let dir = scratch("constants");
    let found = latch(&dir);
    let row = row(&found);
    let mut decks = Vec::new();
    let mut all = Vec::new();
    for (rise, fall) in [(50e-12, 100e-12), (10e-12, 500e-12)] {
        let settings = Settings { tau_rise: rise, tau_fall: fall, ..Settings::default() };
        decks.push(replay_deck(&dir, &row, &settings, vec![5.0, 200.0]));
        all.push(settings);
    }
    let out = run(&dir, decks);
    for (settings, stdout) in all.iter().zip(&out) {
        let parsed = record::parse(stdout).unwrap();
        qcrit::check_runs(&row, settings, &parsed).unwrap();
        assert_eq!(parsed.runs.len(), 2);
        assert!(parsed.runs[1].flipped && !parsed.runs[0].flipped);
    }
    std::fs::remove_dir_all(&dir).unwrap();
}
