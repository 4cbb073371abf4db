//! Qcrit and reset-release decks in ngspice, against hand values and against each other.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use nipcharge::discover::{self, Discovery};
use nipcharge::netlist::spice::read_cell;
use nipcharge::qcrit::{self, record, Condition, Group, History, Row, Settings, Target};
use nipcharge::sim::pool::{Job, Pool};

mod common;
use common::{kit, project};

fn scratch(name: &str) -> PathBuf {
    common::scratch(&format!("decks-{name}"))
}

/// The cell `name` of `source`, discovered into a scratch build folder.
fn discovered(dir: &Path, source: &Path, name: &str) -> Discovery {
    let cell = read_cell(source, name).unwrap();
    let found = discover::discover(&cell).unwrap();
    discover::write(dir, &cell, &found, source).unwrap();
    found
}

/// A kit cell, discovered into a scratch build folder.
fn cell(dir: &Path, name: &str) -> Discovery {
    discovered(dir, &kit().stdcell_spice(), name)
}

fn latch(dir: &Path) -> Discovery {
    cell(dir, "sg13g2_dlhrq_1")
}

/// The row of `node` storing `level` under `history`.
fn row_of<'a>(found: &'a Discovery, node: &str, level: u8, history: History) -> Row<'a> {
    let storage = found.storage.iter().find(|s| s.node == node).unwrap();
    let state = storage.states.iter().find(|s| s.stored == level).unwrap();
    Row { found, target: Target::storage(storage, state), history, condition: tt() }
}

/// A deck of one row's history, with its steady period count given or detected.
fn history_deck(dir: &Path, row: &Row, settings: &Settings, periods: Option<usize>, mode: qcrit::deck::Mode) -> String {
    qcrit::deck::qcrit_deck(
        &project().join("decks"),
        row.found,
        &row.target,
        &row.condition,
        settings,
        &qcrit::deck::Models::Kit { corner_lib: kit().corner_lib() },
        &dir.join(format!("netlist/{}.sp", row.found.cell)),
        &[(row.history, periods)],
        &mode,
    )
    .unwrap()
}

fn tt() -> Condition {
    Condition { corner: "mos_tt".into(), temperature: 27.0, vdd: 1.2 }
}

/// The row of qint storing 1, the node of the plan's probe.
fn row(found: &Discovery) -> Row<'_> {
    row_of(found, "qint", 1, History::First)
}

fn deck(dir: &Path, row: &Row, settings: &Settings) -> String {
    let netlist = dir.join("netlist/sg13g2_dlhrq_1.sp");
    let group = Group { found: row.found, target: row.target.clone(), condition: row.condition.clone(), histories: vec![row.history] };
    qcrit::search_deck(&project().join("decks"), &group, settings, &kit().corner_lib(), &netlist).unwrap()
}

/// A deck that runs the history and then strikes at fixed charges.
fn replay_deck(dir: &Path, row: &Row, settings: &Settings, charges: Vec<f64>) -> String {
    history_deck(dir, row, settings, None, qcrit::deck::Mode::Replay(vec![charges]))
}

fn run(dir: &Path, decks: Vec<String>) -> Vec<String> {
    let pool = Pool::new(kit(), dir.join("runs"), None, decks.len()).unwrap();
    let jobs: Vec<Job> = decks.into_iter().enumerate().map(|(i, deck)| Job { name: format!("job{i}"), deck }).collect();
    pool.run_all(&jobs, |_, _| Ok(())).into_iter().map(|r| r.unwrap().stdout).collect()
}

fn judge(row: &Row, settings: &Settings, stdout: &str) -> Result<qcrit::Judged, String> {
    qcrit::judge_search(row, settings, &record::parse(stdout).map_err(|e| e.0)?)
}

fn value(row: &Row, settings: &Settings, stdout: &str) -> f64 {
    judge(row, settings, stdout).unwrap().bracket.value()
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
    let err = judge(&row, &settings, &out[0]).unwrap_err();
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
    let delivered = parsed.trace("first").unwrap().runs[0].delivered;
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
        let window = qcrit::check_window(&found, settings, &parsed).unwrap();
        let trace = parsed.trace("first").unwrap();
        qcrit::check_trace(&row, settings, &window, trace, None).unwrap();
        assert_eq!(trace.runs.len(), 2);
        assert!(trace.runs[1].flipped && !trace.runs[0].flipped);
    }
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn second_history_seeded_to_its_target_fails_the_opposite_rail_check() {
    // review finding DR5: the slave of the flip-flop, which no pin forces before the write
    let dir = scratch("second");
    let found = cell(&dir, "sg13g2_dfrbp_1");
    let settings = Settings::default();
    let mut row = row_of(&found, "net5", 1, History::Second);
    let write = row.target.write.as_mut().unwrap();
    assert_ne!(write.holds, row.target.holds);
    write.holds = row.target.holds.clone();
    let out = run(&dir, vec![history_deck(&dir, &row, &settings, None, qcrit::deck::Mode::Search)]);
    let err = judge(&row, &settings, &out[0]).unwrap_err();
    assert!(err.contains("just before the write edge, not at the opposite rail"), "{err}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn twice_the_steady_periods_gives_the_same_value() {
    let dir = scratch("steady");
    let found = latch(&dir);
    let settings = Settings::default();
    let row = row_of(&found, "qint", 1, History::Dss(50));
    let out = run(&dir, vec![history_deck(&dir, &row, &settings, None, qcrit::deck::Mode::Search)]);
    let detected = judge(&row, &settings, &out[0]).unwrap();
    let periods = detected.periods.unwrap();
    assert!((1..=settings.clocking.limit).contains(&periods));

    let out = run(&dir, vec![history_deck(&dir, &row, &settings, Some(2 * periods), qcrit::deck::Mode::Search)]);
    let parsed = record::parse(&out[0]).unwrap();
    let window = qcrit::check_window(&found, &settings, &parsed).unwrap();
    let trace = parsed.trace("dss-50").unwrap();
    assert_eq!(qcrit::check_trace(&row, &settings, &window, trace, Some(2 * periods)), Ok(Some(2 * periods)));
    let doubled = record::bracket(&trace.runs, settings.step, settings.ceiling()).unwrap();
    let (a, b) = (detected.bracket.value(), doubled.value());
    assert!((a - b).abs() <= settings.bound(), "{periods} periods {a} fC, {} periods {b} fC", 2 * periods);
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn two_percent_strike_lands_in_the_short_high_phase_by_hand() {
    // The master of the flip-flop holds while CLK is high. At 2 % duty the first write edge
    // (CLK falling) is at 2 ns and the low phase lasts 196 ns, so after n steady data periods
    // of 400 ns CLK rises at 2 + 400 n + 196 ns. D moves 0.5 ns later and CLK starts to fall
    // 4 ns - 25 ps after the rise, so the strike lies after the D edge and at least the
    // 1.8 ns window and 200 ps before the fall.
    let dir = scratch("duty");
    let found = cell(&dir, "sg13g2_dfrbp_1");
    let settings = Settings::default();
    let row = row_of(&found, "net6", 1, History::Dss(2));
    assert_eq!(row.target.pins["CLK"], 1);
    let out = run(&dir, vec![history_deck(&dir, &row, &settings, None, qcrit::deck::Mode::Replay(vec![vec![0.0]]))]);
    let parsed = record::parse(&out[0]).unwrap();
    let window = qcrit::check_window(&found, &settings, &parsed).unwrap();
    let trace = parsed.trace("dss-2").unwrap();
    let n = qcrit::check_trace(&row, &settings, &window, trace, None).unwrap().unwrap();
    let settle = trace.settle.as_ref().unwrap();
    let rise = (2.0 + 400.0 * n as f64 + 196.0) * 1e-9;
    let strike = settle.strike;
    assert!(strike > rise + 0.5e-9, "strike {strike:e} s, CLK rises at {rise:e} s and D moves 0.5 ns later");
    assert!(strike <= rise + 3.975e-9 - 1.8e-9 - 0.2e-9, "strike {strike:e} s, CLK falls from {:e} s", rise + 3.975e-9);
    // the deck prints six figures, 10 ps near 1 us
    assert!((settle.next_edge.unwrap() - (rise + 3.975e-9)).abs() < 10e-12);
    assert!(!trace.runs[0].flipped);
    std::fs::remove_dir_all(&dir).unwrap();
}

/// A latch held open by its clock pin at `open` volts with D high, while RESET_B rises in
/// 50 ps from 1 ns on.
fn release_deck(dir: &Path, found: &Discovery, clock: &str, open: f64) -> String {
    let cell = &found.cell;
    let lib = kit().corner_lib();
    let netlist = dir.join(format!("netlist/{cell}.sp"));
    let ports = found.ports.join(" ");
    let options = qcrit::OPTIONS;
    format!(
        "* {cell}: RESET_B released with {clock} holding the latch open and D high
.lib \"{}\" mos_tt
.include \"{}\"
.temp 27
.option {options}

Vsupply VDD 0 1.2
Vground VSS 0 0
Vdata D 0 1.2
Vclock {clock} 0 {open}
Vreset RESET_B 0 pwl(0 0 1n 0 1.05n 1.2)
Xcell {ports} {cell}
Cload Q 0 5f

.control
set num_threads=1
tran 1p 3n 0 5p
meas tran reset_mid when v(RESET_B)=0.6 rise=1
meas tran q_mid when v(Q)=0.6 rise=1
meas tran q_before find v(Q) at=1n
meas tran q_after find v(Q) at=3n
echo release reset_mid=$&reset_mid q_mid=$&q_mid q_before=$&q_before q_after=$&q_after
.endc
.end
",
        lib.display(),
        netlist.display()
    )
}

/// The named values of the deck's `release` line.
fn release_values(stdout: &str) -> BTreeMap<String, f64> {
    let line = stdout.lines().find_map(|l| l.trim().strip_prefix("release ")).unwrap_or_else(|| panic!("no release line in\n{stdout}"));
    line.split_whitespace()
        .map(|field| {
            let (name, value) = field.split_once('=').unwrap_or_else(|| panic!("garbled field {field:?} in\n{stdout}"));
            let value: f64 = value.parse().unwrap_or_else(|_| panic!("{name} is not a number in\n{stdout}"));
            (name.to_string(), value)
        })
        .collect()
}

#[test]
fn reset_released_into_an_open_latch_lifts_q() {
    let dir = scratch("release");
    let latches = [("sg13g2_dllrq_1", "GATE_N", 0.0), ("sg13g2_dlhrq_1", "GATE", 1.2)];
    let found: Vec<Discovery> = latches.iter().map(|&(name, _, _)| cell(&dir, name)).collect();
    let decks = found.iter().zip(&latches).map(|(f, &(_, clock, open))| release_deck(&dir, f, clock, open)).collect();
    let out = run(&dir, decks);
    for ((name, _, _), stdout) in latches.iter().zip(&out) {
        let v = release_values(stdout);
        assert!(v["q_before"] < 0.12, "{name}: Q at {} V before the release", v["q_before"]);
        assert!(v["q_after"] > 1.08, "{name}: Q at {} V 1.95 ns after the release", v["q_after"]);

        // Both cells gave 99.6 ps here, so a delay of half or twice that falls outside.
        let delay = v["q_mid"] - v["reset_mid"];
        assert!(delay > 60e-12 && delay < 180e-12, "{name}: Q crosses mid-rail {delay:e} s after RESET_B");
    }
    std::fs::remove_dir_all(&dir).unwrap();
}

/// The clock gate's row of int_GATE storing 1, whose enable a CLK fall writes.
fn clock_gate_row(found: &Discovery, history: History) -> Row<'_> {
    let row = row_of(found, "int_GATE", 1, history);
    assert_eq!((row.target.pins["CLK"], row.target.pins["GATE"], row.target.pins["SCE"]), (1, 0, 0));
    row
}

#[test]
fn clock_gate_strike_at_two_percent_lands_in_the_short_high_phase_by_hand() {
    // int_GATE holds while CLK is high. At 2 % duty CLK falls at 2 ns, stays low for 196 ns,
    // and after n steady data periods of 400 ns rises at 198 + 400 n ns. GATE moves from 1 to 0
    // 0.5 ns later, and CLK starts to fall 3.975 ns after the rise, so the strike lies after
    // the GATE edge and at least the window and 200 ps before the fall.
    let dir = scratch("gate-duty");
    let found = cell(&dir, "sg13g2_slgcp_1");
    let settings = Settings::default();
    let row = clock_gate_row(&found, History::Dss(2));
    let out = run(&dir, vec![history_deck(&dir, &row, &settings, None, qcrit::deck::Mode::Replay(vec![vec![0.0]]))]);
    let parsed = record::parse(&out[0]).unwrap();
    let window = qcrit::check_window(&found, &settings, &parsed).unwrap();
    let trace = parsed.trace("dss-2").unwrap();
    let n = qcrit::check_trace(&row, &settings, &window, trace, None).unwrap().unwrap();
    let settle = trace.settle.as_ref().unwrap();
    let rise = (198.0 + 400.0 * n as f64) * 1e-9;
    let fall = rise + 3.975e-9;
    let strike = settle.strike;
    eprintln!("dss-2: {n} periods, CLK rises at {rise:e} s, strike at {strike:e} s, window {:e} s, falls at {fall:e} s", window.window);
    assert!(strike > rise + 0.5e-9, "strike {strike:e} s, CLK rises at {rise:e} s and GATE moves 0.5 ns later");
    assert!(strike + window.window <= fall - 0.2e-9, "strike {strike:e} s and a {:e} s window, CLK falls from {fall:e} s", window.window);
    // the deck prints six figures, 10 ps near 1 us
    assert!((settle.next_edge.unwrap() - fall).abs() < 10e-12);
    assert!(!trace.runs[0].flipped && trace.runs[0].held);
    std::fs::remove_dir_all(&dir).unwrap();
}

/// A deck apart from the templates: the clock gate under `stimulus`, its pins driven as the
/// stimulus gives them and its storage nodes seeded by `.ic`, struck on int_GATE at `strike`
/// seconds with `charge` fC. It prints int_GATE and GCLK over the check window, which ends at
/// `end`.
fn plain_gate_deck(dir: &Path, found: &Discovery, stimulus: &qcrit::history::Stimulus, stored: u8, strike: f64, charge: f64, end: f64) -> String {
    let cell = &found.cell;
    let lib = kit().corner_lib();
    let netlist = dir.join(format!("netlist/{cell}.sp"));
    let ports = found.ports.join(" ");
    let options = qcrit::OPTIONS;
    let edge = Settings::default().clocking.edge;
    let mut pins = String::new();
    for (pin, w) in &stimulus.pins {
        pins.push_str(&format!(
            "V{pin} {pin} 0 pulse({} {} {:.6e} {edge:e} {edge:e} {:.6e} {:.6e})\n",
            w.v1, w.v2, w.delay, w.width, w.period
        ));
    }
    let seeds: Vec<String> = stimulus.seeds.iter().map(|(net, &l)| format!("v(xcell.{})={}", net.to_lowercase(), 1.2 * f64::from(l))).collect();
    let pwl = qcrit::pulse::pwl_text(10e-12, 100e-12, "qamp");
    let comb: String = (0..=500).map(|k| format!("\n+ {:.6e} 0", strike + k as f64 * 5e-12)).collect();
    let source = if stored == 1 { "Vsense sense VSS 0\nIstrike xcell.int_gate sense" } else { "Vsense VDD sense 0\nIstrike sense xcell.int_gate" };
    let stop = end + 25e-12;
    format!(
        "* {cell}: int_GATE storing {stored} struck at {charge} fC
.lib \"{}\" mos_tt
.include \"{}\"
.temp 27
.param tstrike={strike:.6e} qamp={charge}
.option {options}

Vsupply VDD 0 1.2
Vground VSS 0 0
{pins}Xcell {ports} {cell}
Cload GCLK 0 10f

{source} pwl(
+ {pwl})
* Zero vertices every 5 ps for 2.5 ns from the strike cap the time step there.
Icomb xcell.int_gate sense pwl({comb})

.ic {}

.control
set num_threads=1
tran 1p {stop:.6e} 0 2n
meas tran delivered integ i(vsense) from={strike:.6e} to={stop:.6e}
meas tran before find v(xcell.int_gate) at={strike:.6e}
meas tran gclk_lo min v(gclk) from={strike:.6e} to={end:.6e}
meas tran gclk_hi max v(gclk) from={strike:.6e} to={end:.6e}
meas tran gclk_end find v(gclk) at={end:.6e}
meas tran gate_end find v(xcell.int_gate) at={end:.6e}
echo plain delivered=$&delivered before=$&before gclk_lo=$&gclk_lo gclk_hi=$&gclk_hi gclk_end=$&gclk_end gate_end=$&gate_end
.endc
.end
",
        lib.display(),
        netlist.display(),
        seeds.join(" ")
    )
}

/// The named values of a plain deck's `plain` lines.
fn plain_values(stdout: &str) -> BTreeMap<String, f64> {
    let mut values = BTreeMap::new();
    for line in stdout.lines().filter_map(|l| l.trim().strip_prefix("plain ")) {
        for field in line.split_whitespace() {
            let (name, value) = field.split_once('=').unwrap_or_else(|| panic!("garbled field {field:?} in\n{stdout}"));
            let value: f64 = value.parse().unwrap_or_else(|_| panic!("{name} is not a number in\n{stdout}"));
            values.insert(name.to_string(), value);
        }
    }
    values
}

/// One clock-gate row searched by the product's deck: its table value, strike instant, check
/// window end and stimulus.
struct Searched {
    value: f64,
    strike: f64,
    end: f64,
    stimulus: qcrit::history::Stimulus,
}

fn search_gate_rows(dir: &Path, found: &Discovery, rows: &[Row]) -> Vec<Searched> {
    let settings = Settings::default();
    let netlist = dir.join("netlist/sg13g2_slgcp_1.sp");
    let groups: Vec<Group> = rows
        .iter()
        .map(|r| Group { found, target: r.target.clone(), condition: tt(), histories: vec![r.history] })
        .collect();
    let decks = groups.iter().map(|g| qcrit::search_deck(&project().join("decks"), g, &settings, &kit().corner_lib(), &netlist).unwrap()).collect();
    let out = run(dir, decks);
    rows.iter()
        .zip(&groups)
        .zip(&out)
        .map(|((row, group), stdout)| {
            let judged = qcrit::judge_group(group, &settings, stdout).remove(0).unwrap();
            let parsed = record::parse(stdout).unwrap();
            let window = qcrit::check_window(found, &settings, &parsed).unwrap();
            let strike = parsed.trace(&row.history.name()).unwrap().settle.as_ref().unwrap().strike;
            let mut stimulus = qcrit::history::stimulus(found, &row.target, row.history, &settings, 1.2).unwrap();
            // a running clock starts from the opposite state, which its first write replaces
            if let Some(write) = &row.target.write {
                stimulus.seeds = write.holds.clone();
            }
            Searched { value: judged.bracket.value(), strike, end: strike + window.window, stimulus }
        })
        .collect()
}

#[test]
fn clock_gate_storage_and_glitch_rows_in_a_plain_deck() {
    // Review findings DR29 and DR37. A storage row of int_GATE is judged on int_GATE and on
    // GCLK's level at the end of the check window, and the glitch row on GCLK's excursion from
    // the strike on, each at its own table value less and plus the bound.
    let dir = scratch("gate-plain");
    let found = cell(&dir, "sg13g2_slgcp_1");
    let bound = Settings::default().bound();
    let high = clock_gate_row(&found, History::Dss(50));
    let low = row_of(&found, "int_GATE", 0, History::Dss(50));
    let glitch_target = Target { kind: qcrit::Kind::Glitch, watch: "GCLK".into(), partner: "GCLK".into(), write: None, ..high.target.clone() };
    let glitch = Row { found: &found, target: glitch_target, history: History::First, condition: tt() };
    let searched = search_gate_rows(&dir, &found, &[high.clone(), low, glitch]);

    let mut decks = Vec::new();
    for (k, s) in searched.iter().enumerate() {
        let stored = if k == 1 { 0 } else { 1 };
        for charge in [s.value - bound, s.value + bound] {
            decks.push(plain_gate_deck(&dir, &found, &s.stimulus, stored, s.strike, charge, s.end));
        }
    }
    let values: Vec<BTreeMap<String, f64>> = run(&dir, decks).iter().map(|o| plain_values(o)).collect();
    for (k, s) in searched.iter().enumerate() {
        eprintln!("row {k}: table value {:.4} fC, strike {:e} s, window end {:e} s", s.value, s.strike, s.end);
        for (charge, v) in [(s.value - bound, &values[2 * k]), (s.value + bound, &values[2 * k + 1])] {
            eprintln!("  {charge:.4} fC: {v:?}");
            assert!((v["delivered"] * 1e15 - charge).abs() < 0.01 * charge, "{charge} fC: delivered {} C", v["delivered"]);
        }
    }

    // int_GATE storing 1 with CLK high: GCLK high, and low once the enable flips
    let (held, flipped) = (&values[0], &values[1]);
    assert!(held["before"] > 1.188, "int_GATE at {} V before the strike", held["before"]);
    assert!(held["gate_end"] > 0.6 && held["gclk_end"] > 1.08, "storing 1 below the bound: {held:?}");
    assert!(flipped["gate_end"] < 0.6 && flipped["gclk_end"] < 0.12, "storing 1 above the bound: {flipped:?}");

    // int_GATE storing 0: GCLK low, and high once the enable flips
    let (held, flipped) = (&values[2], &values[3]);
    assert!(held["before"] < 0.012, "int_GATE at {} V before the strike", held["before"]);
    assert!(held["gate_end"] < 0.6 && held["gclk_end"] < 0.12, "storing 0 below the bound: {held:?}");
    assert!(flipped["gate_end"] > 0.6 && flipped["gclk_end"] > 1.08, "storing 0 above the bound: {flipped:?}");

    // the glitch row: GCLK keeps its high side below the bound and crosses mid-rail above it
    let (kept, crossed) = (&values[4], &values[5]);
    assert!(kept["gclk_lo"] > 0.6, "glitch row below the bound: {kept:?}");
    assert!(crossed["gclk_lo"] < 0.6, "glitch row above the bound: {crossed:?}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn net5_struck_with_clock_and_enable_high_gives_a_glitch_row() {
    // review finding DR23: 800 fC on net5 pulls GCLK low while the pulse lasts, and net5
    // recovers before the window ends
    let dir = scratch("glitch");
    let found = cell(&dir, "sg13g2_slgcp_1");
    let settings = Settings::default();
    assert_eq!(settings.ceiling(), 800.0);
    let condition = tt();
    let netlist = dir.join("netlist/sg13g2_slgcp_1.sp");
    let subckt = read_cell(&netlist, "sg13g2_slgcp_1").unwrap();
    let models = qcrit::deck::Models::Kit { corner_lib: kit().corner_lib() };
    let decks = project().join("decks");
    let scan = qcrit::scan::Scan { decks: &decks, models: &models, netlist: &netlist, condition: &condition, settings: &settings };
    let pool = Pool::new(kit(), dir.join("runs"), None, 2).unwrap();
    let findings = scan.run(&pool, &subckt, &found).unwrap();
    eprintln!("glitches {:?}", findings.glitches);

    let glitch = findings.glitches.iter().find(|(net, i)| {
        let state = &findings.states[*i];
        net == "net5" && state.pins["CLK"] == 1 && state.levels["int_GATE"] > 0.6
    });
    assert!(glitch.is_some(), "no glitch row of net5 with CLK=1 and int_GATE high in {:?}", findings.glitches);

    let targets = qcrit::scan::scan_targets(&found, &findings, condition.vdd).unwrap();
    let row = targets.iter().find(|t| t.kind == qcrit::Kind::Glitch && t.net == "net5" && t.pins["CLK"] == 1 && t.holds["int_GATE"] == 1);
    let row = row.unwrap_or_else(|| panic!("no glitch target of net5 with CLK=1 and int_GATE at 1 in {targets:?}"));
    assert_eq!((row.output, row.watch.as_str(), row.level), (1, "GCLK", 0));
    std::fs::remove_dir_all(&dir).unwrap();
}

/// A restart deck of `row` from `saved`, written beside its state file.
fn restart_deck(dir: &Path, row: &Row, settings: &Settings, saved: &qcrit::Saved, name: &str) -> String {
    let file = dir.join(format!("{name}.ic"));
    std::fs::write(&file, saved.state.text()).unwrap();
    let restart = qcrit::deck::Restart { state: &saved.state, file: &file, window: saved.window };
    qcrit::deck::restart_deck(
        &project().join("decks"),
        row.found,
        &row.target,
        &row.condition,
        settings,
        &qcrit::deck::Models::Kit { corner_lib: kit().corner_lib() },
        &dir.join(format!("netlist/{}.sp", row.found.cell)),
        row.history,
        &restart,
    )
    .unwrap()
}

#[test]
fn restart_at_the_same_load_reproduces_the_full_history_and_one_with_uic_does_not() {
    // Review finding DR21. Both bisections close to 0.02 fC, so that two runs of the same
    // threshold land within 0.05 fC of each other.
    let dir = scratch("restart");
    let found = latch(&dir);
    let settings = Settings { step: 0.02, ..Settings::default() };
    let row = row_of(&found, "qint", 1, History::Dss(50));
    let out = run(&dir, vec![history_deck(&dir, &row, &settings, None, qcrit::deck::Mode::Save { search: true })]);
    let saved = qcrit::judge_saved(&row, &settings, &record::parse(&out[0]).unwrap(), true).unwrap();
    let full = saved.judged.unwrap().bracket.value();
    let full_delay = saved.delay.unwrap();

    // The next launching edge writes the output loop as the deck's own clock-to-Q runs do,
    // from a DC point, so the two delays must agree; an edge a phase away would be 100 ns off.
    let written = saved.window.clock_to_q;
    assert!((full_delay - written).abs() < 0.05 * written, "launch {full_delay:e} s against a single write {written:e} s");

    // the uic copy differs in the tran lines alone
    let deck = restart_deck(&dir, &row, &settings, &saved, "qint");
    let uic: String = deck
        .lines()
        .map(|l| if l.trim_start().starts_with("tran ") { format!("{l} uic\n") } else { format!("{l}\n") })
        .collect();
    assert_eq!(uic.matches(" uic\n").count(), 2, "{uic}");
    let out = run(&dir, vec![deck, uic]);
    let (restarted, restarted_delay) = qcrit::judge_restart(&row, &settings, &out[0]).unwrap();
    let with_uic = qcrit::judge_restart(&row, &settings, &out[1]);
    eprintln!("full history {full} fC, {full_delay:e} s; restart {} fC, {restarted_delay:?} s; with uic {with_uic:?}", restarted.value());

    assert!((restarted.value() - full).abs() <= 0.05, "restart {} fC against {full} fC", restarted.value());
    let delay = restarted_delay.unwrap();
    assert!((delay - full_delay).abs() <= 0.02 * full_delay, "restart clock-to-Q {delay:e} s against {full_delay:e} s");
    if let Ok((bracket, _)) = with_uic {
        assert!((bracket.value() - full).abs() > 0.05, "with uic {} fC against {full} fC", bracket.value());
    }
    std::fs::remove_dir_all(&dir).unwrap();
}

/// A cell of `tests/cases/discovery`, discovered into a scratch build folder.
fn case_cell(dir: &Path, name: &str) -> Discovery {
    discovered(dir, &project().join(format!("tests/cases/discovery/{name}.sp")), name)
}

#[test]
fn strike_waits_for_no_floating_or_weak_stack_node() {
    // latch written to 1 and closed with G low: net1 floats between XN1 and XN2, and net4 meets
    // latch_b, now low, through XP5 alone, so both creep after the closing edge
    let dir = scratch("creeping");
    let found = case_cell(&dir, "clocked_inverter_latch");
    // a 4 ns span, twice the default, so that the slow creep of net1 leaves the band too
    let settings = Settings { pre_stop: 4e-9, ..Settings::default() };
    let row = row_of(&found, "latch", 1, History::Second);
    let out = run(&dir, vec![history_deck(&dir, &row, &settings, None, qcrit::deck::Mode::Replay(vec![vec![0.0]]))]);
    let parsed = record::parse(&out[0]).unwrap();
    let window = qcrit::check_window(&found, &settings, &parsed).unwrap();
    let trace = parsed.trace("second").unwrap();
    qcrit::check_trace(&row, &settings, &window, trace, None).unwrap();
    let settle = trace.settle.as_ref().unwrap();
    eprintln!("settled {:e} s, strike {:e} s, span end {:e} s", settle.settled, settle.strike, settle.span_end);
    eprintln!("{:?}", trace.left_out);

    let nets: Vec<&str> = trace.left_out.iter().map(|l| l.net.as_str()).collect();
    assert_eq!(nets, ["net1", "net4"]);
    for left in &trace.left_out {
        assert_eq!(left.at, settle.strike, "{} read at {:e} s", left.net, left.at);
        // still more than the 1 % band from its level at the span's end when the strike comes
        assert!((left.voltage - left.end).abs() > 0.012, "{}: {} V at the strike, {} V at the end", left.net, left.voltage, left.end);
    }
    assert!(trace.runs[0].held && !trace.runs[0].flipped);
    std::fs::remove_dir_all(&dir).unwrap();
}

/// The settling lines of the deck on stand-in waveforms: every net of `found` a source in a
/// subcircuit of the cell's name, constant unless `waves` gives it a PWL text, and the strike
/// and the left-out records printed as the deck prints them.
fn stand_in_deck(found: &Discovery, waves: &[(&str, String)], left_out: &[String]) -> String {
    let source = |net: &str| -> String {
        match waves.iter().find(|(n, _)| *n == net) {
            Some((_, pwl)) => format!("pwl({pwl})"),
            None => "0".into(),
        }
    };
    let mut inner = String::new();
    for net in &found.nets {
        inner.push_str(&format!("V{net} {net} 0 {}\n", source(net)));
    }
    let mut outer = String::new();
    for pin in &found.inputs {
        outer.push_str(&format!("V{pin} {} 0 {}\n", pin.to_lowercase(), source(pin)));
    }
    let ports: Vec<String> = found.ports.iter().map(|p| qcrit::deck::port_net(found, p)).collect();
    let settle = qcrit::deck::settle(found, "first", "xcell.latch", 0.012, left_out, "span_end");
    format!(
        "* settling lines on stand-in waveforms
.subckt {cell} {ports}
{inner}.ends
Vsupply vdd 0 1.2
Vground vss 0 0
{outer}Xcell {nodes} {cell}
.control
tran 0.1p 2.01n 0 10p
let span_start = 0
let span_end = 2e-9
set span_end = \"2e-9\"
{settle}
echo nipcharge settle history=first settled=$&settled strike=$&strike stored=$&stored span_end=$&span_end
echo nipcharge end
.endc
.end
",
        cell = found.cell,
        ports = found.ports.join(" "),
        nodes = ports.join(" "),
    )
}

#[test]
fn settling_band_and_instant_place_the_strike() {
    // latch steps from 1.224 V to 1.2 V in 0.1 ps at 1 ns less or more 1 ps; G_B dips at 1.5 ns
    // by 0.99 % or 1.01 % of VDD; net4, left out, creeps through the whole span
    let dir = scratch("band");
    let found = case_cell(&dir, "clocked_inverter_latch");
    let step = |at: f64| format!("0 1.224 {at:e} 1.224 {:e} 1.2", at + 0.1e-12);
    let dip = |depth: f64| format!("0 1.2 1.5e-9 1.2 1.51e-9 {} 1.52e-9 {} 1.53e-9 1.2", 1.2 - depth, 1.2 - depth);
    let creep = "0 0.3 2.01e-9 0.42".to_string();
    let left = vec!["net4".to_string()];
    let cases = [
        (step(0.999e-9), dip(0.01188), left.clone()),
        (step(1.001e-9), dip(0.01188), left.clone()),
        (step(0.999e-9), dip(0.01212), left.clone()),
        (step(0.999e-9), dip(0.01188), Vec::new()),
    ];
    let decks = cases
        .iter()
        .map(|(latch, g_b, left)| stand_in_deck(&found, &[("latch", latch.clone()), ("G_B", g_b.clone()), ("net4", creep.clone())], left))
        .collect();
    let out = run(&dir, decks);
    let strike = |i: usize| -> f64 {
        let parsed = record::parse(&out[i]).unwrap_or_else(|e| panic!("{e}\n{}", out[i]));
        parsed.trace("first").unwrap().settle.as_ref().unwrap().strike
    };
    let strikes: Vec<f64> = (0..cases.len()).map(strike).collect();
    eprintln!("strikes {strikes:?}");

    // 200 ps after the last instant outside the band, which the PWL corner marks
    assert!(strikes[0] >= 1.199e-9 && strikes[0] < 1.2e-9, "{}", strikes[0]);
    assert!(strikes[1] >= 1.201e-9 && strikes[1] < 1.2011e-9, "{}", strikes[1]);
    // a dip 1.01 % deep counts, one 0.99 % deep does not
    assert!(strikes[2] >= 1.7199e-9 && strikes[2] < 1.7202e-9, "{}", strikes[2]);
    // net4 counted: its creep of 59.7 mV/ns leaves the band about 0.2 ns before the span's end
    assert!(strikes[3] > 1.95e-9 && strikes[3] < 2.01e-9, "{}", strikes[3]);
    let left = record::parse(&out[0]).unwrap().trace("first").unwrap().left_out.clone();
    assert_eq!(left.len(), 1);
    assert!((left[0].voltage - (0.3 + 0.12 * strikes[0] / 2.01e-9)).abs() < 1e-3, "{left:?}");
    std::fs::remove_dir_all(&dir).unwrap();
}
