//! Delay, energy, capacitance and leakage runs in ngspice, most of them against a second
//! simulation whose waveform or AC current is read here or in Python.

use std::path::{Path, PathBuf};
use std::process::Command;

use nipcharge::discover::function::Arc;
use nipcharge::discover::{self, Discovery};
use nipcharge::liberty::Library;
use nipcharge::netlist::spice::read_cell;
use nipcharge::qcrit::deck::Models;
use nipcharge::sim::Pool;
use nipcharge::sim::cpu;
use nipcharge::timing::deck::Deck;
use nipcharge::timing::stimulus::{arc_segments, Storage};
use nipcharge::timing::{delay, power, Bench, Edge, Electrical};

mod common;
use common::{kit, project};

/// A discovered kit cell at the tt corner, with the shipped header's thresholds and grid.
struct Setup {
    dir: PathBuf,
    found: Discovery,
    netlist: PathBuf,
    models: Models,
    electrical: Electrical,
    decks: PathBuf,
    slews: Vec<f64>,
    loads: Vec<f64>,
}

impl Setup {
    fn new(name: &str, cell: &str) -> Setup {
        let dir = common::scratch(&format!("timing-{name}"));
        let kit = kit();
        let subckt = read_cell(&kit.stdcell_spice(), cell).unwrap();
        let found = discover::discover(&subckt).unwrap();
        discover::write(&dir, &subckt, &found, &kit.stdcell_spice()).unwrap();
        let library = Library::read(&kit.stdcell_liberty("sg13g2_stdcell_typ_1p20V_25C")).unwrap();
        let header = &library.header;
        let template = header.lu_table_template.iter().find(|t| t.variable_1 == "input_net_transition").unwrap();
        let time = header.time_unit.value * si(&header.time_unit.unit);
        let farad = header.capacitive_load_unit.value * si(&header.capacitive_load_unit.unit);
        Setup {
            netlist: dir.join("netlist").join(format!("{cell}.sp")),
            dir,
            found,
            models: Models::Kit { corner_lib: kit.corner_lib() },
            electrical: Electrical::of("tt", header).unwrap(),
            decks: project().join("decks"),
            slews: template.index_1.iter().map(|s| s * time).collect(),
            loads: template.index_2.as_ref().unwrap().iter().map(|l| l * farad).collect(),
        }
    }

    fn bench(&self) -> Bench<'_> {
        Bench { decks: &self.decks, found: &self.found, netlist: &self.netlist, models: &self.models, electrical: &self.electrical }
    }

    fn pool(&self, cache: bool) -> Pool {
        let cache = cache.then(|| self.dir.join("cache"));
        Pool::new(kit(), self.dir.join("runs"), cache, 2).unwrap()
    }

    fn arc(&self, pin: &str, related: &str, kind: &str) -> Arc {
        self.found
            .function
            .arcs
            .iter()
            .find(|a| a.pin == pin && a.related_pin == related && a.timing_type == kind)
            .unwrap_or_else(|| panic!("{} has no {kind} arc {pin} from {related}", self.found.cell))
            .clone()
    }
}

fn si(unit: &str) -> f64 {
    match unit {
        "ns" => 1e-9,
        "ps" => 1e-12,
        "pf" | "pF" => 1e-12,
        "ff" | "fF" => 1e-15,
        other => panic!("unit {other}"),
    }
}

/// One test at a time runs ngspice, each on a pool of two workers, so that the file keeps to
/// two processes however many test threads cargo starts.
fn turn() -> std::sync::MutexGuard<'static, ()> {
    static NGSPICE: std::sync::Mutex<()> = std::sync::Mutex::new(());
    NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// sg13g2_dfrbp_1 in a scratch folder of its own. Tests run side by side, so each names its own.
fn flop(test: &str) -> Setup {
    Setup::new(&format!("{test}-flop"), "sg13g2_dfrbp_1")
}

fn latch(test: &str) -> Setup {
    Setup::new(&format!("{test}-latch"), "sg13g2_dlhrq_1")
}

/// Runs a deck outside the pool in `dir`, beside the kit's `.spiceinit`.
fn ngspice(dir: &Path, name: &str, text: &str) -> String {
    let kit = kit();
    let folder = dir.join(name);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(kit.spiceinit(), folder.join(".spiceinit")).unwrap();
    std::fs::write(folder.join("deck.sp"), text).unwrap();
    let out = Command::new("ngspice").arg("-b").arg("deck.sp").current_dir(&folder).envs(kit.env()).output().unwrap();
    let stdout = String::from_utf8_lossy(&out.stdout).into_owned();
    assert!(out.status.success(), "{stdout}{}", String::from_utf8_lossy(&out.stderr));
    stdout
}

/// The circuit of a one-load deck, with a control block that writes `vectors` of the same
/// transient to `wave.txt` instead of measuring.
fn waveform_deck(deck: &Deck, vectors: &str) -> String {
    assert_eq!(deck.loads.len(), 1);
    let text = &deck.job.deck;
    let circuit = &text[..text.find(".control").unwrap()];
    let tran = text.lines().find(|l| l.starts_with("tran ")).unwrap();
    format!("{circuit}.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n{tran}\nwrdata wave.txt {vectors}\n.endc\n.end\n")
}

/// Columns of a `wrdata` file by vector name.
fn columns(path: &Path) -> std::collections::BTreeMap<String, Vec<f64>> {
    let text = std::fs::read_to_string(path).unwrap();
    let mut lines = text.lines();
    let names: Vec<String> = lines.next().unwrap().split_whitespace().map(str::to_string).collect();
    let mut out: std::collections::BTreeMap<String, Vec<f64>> = names.iter().map(|n| (n.clone(), Vec::new())).collect();
    for line in lines {
        let fields: Vec<f64> = line.split_whitespace().map(|f| f.parse().unwrap()).collect();
        assert_eq!(fields.len(), names.len(), "{line}");
        for (n, v) in names.iter().zip(fields) {
            out.get_mut(n).unwrap().push(v);
        }
    }
    out
}

/// The last instant in (from, to) at which `v` crosses `level` in the given direction.
fn crossing(t: &[f64], v: &[f64], level: f64, rising: bool, from: f64, to: f64) -> f64 {
    let mut found = None;
    for i in 1..t.len() {
        if t[i] <= from || t[i - 1] >= to {
            continue;
        }
        let (a, b) = (v[i - 1] - level, v[i] - level);
        if (rising && a < 0.0 && b >= 0.0) || (!rising && a > 0.0 && b <= 0.0) {
            found = Some(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b));
        }
    }
    found.unwrap_or_else(|| panic!("no crossing of {level} V between {from:e} and {to:e}"))
}

fn value_at(t: &[f64], v: &[f64], at: f64) -> f64 {
    let i = t.iter().position(|&x| x >= at).unwrap();
    if i == 0 {
        return v[0];
    }
    v[i - 1] + (v[i] - v[i - 1]) * (at - t[i - 1]) / (t[i] - t[i - 1])
}

/// One point of CLK to Q, measured by the deck and rerun as a waveform, with the segment of
/// each output edge.
struct Waveform {
    setup: Setup,
    measured: Vec<delay::DelayMeasurement>,
    deck: Deck,
    segments: Vec<(usize, Edge)>,
    wave: std::collections::BTreeMap<String, Vec<f64>>,
}

fn clock_to_q_waveform(name: &str) -> Waveform {
    let s = Setup::new(name, "sg13g2_dfrbp_1");
    let arc = s.arc("Q", "CLK", "rising_edge");
    let point = (s.slews[2], s.loads[3]);
    let measured = delay::measure_arc(&s.bench(), &s.pool(false), &arc, &[point]).unwrap().remove(0);
    let (mut decks, _) = delay::arc_decks(&s.bench(), &arc, &[point]).unwrap();
    let deck = decks.remove(0);
    let storage = Storage::of(&s.found).unwrap();
    let timed = arc_segments(&storage, &arc).unwrap();
    let segments = measured
        .iter()
        .map(|m| (timed.iter().position(|(seg, e)| seg.label == m.side && *e == m.edge).unwrap(), m.edge))
        .collect();
    ngspice(&s.dir, "wave", &waveform_deck(&deck, "v(q) v(q_n) v(clk) i(vdd)"));
    let wave = columns(&s.dir.join("wave").join("wave.txt"));
    Waveform { setup: s, measured, deck, segments, wave }
}

#[test]
fn both_outputs_of_the_clock_render_one_deck() {
    let _turn = turn();
    let s = flop("one-deck");
    let points = [(s.slews[0], s.loads[0])];
    let text = |pin: &str| delay::arc_decks(&s.bench(), &s.arc(pin, "CLK", "rising_edge"), &points).unwrap().0.remove(0).job.deck;
    assert_eq!(text("Q"), text("Q_N"));
}

#[test]
fn the_clear_arc_takes_the_slowest_of_clock_and_data_at_both_levels() {
    let _turn = turn();
    let s = flop("clear");
    let arc = s.arc("Q", "RESET_B", "clear");
    let point = [(s.slews[1], s.loads[2])];
    let pool = s.pool(true);
    let sides = delay::measure_sides(&s.bench(), &pool, &arc, &point).unwrap().remove(0);
    let [(edge, candidates)] = sides.as_slice() else { panic!("{sides:?}") };
    assert_eq!(*edge, Edge::Fall);
    let mut labels: Vec<&str> = candidates.iter().map(|m| m.side.as_str()).collect();
    labels.sort();
    assert_eq!(labels, ["CLK=0 D=0 stored=1", "CLK=0 D=1 stored=1", "CLK=1 D=0 stored=1", "CLK=1 D=1 stored=1"]);
    let delays: Vec<f64> = candidates.iter().map(|m| m.delay).collect();
    eprintln!("clear delays by side state: {:?} ps", candidates.iter().map(|m| (m.side.clone(), m.delay * 1e12)).collect::<Vec<_>>());

    let chosen = delay::measure_arc(&s.bench(), &pool, &arc, &point).unwrap().remove(0).remove(0);
    assert_eq!(chosen.delay, delays.iter().cloned().fold(f64::MIN, f64::max));
    assert!(delays.iter().any(|&d| d < chosen.delay), "the side states should differ: {delays:?}");
}

#[test]
fn an_arc_whose_output_never_moves_fails_with_its_name_and_point() {
    let _turn = turn();
    // D reaches Q of a flip-flop only through a clock edge
    let s = flop("never-moves");
    let made_up = Arc { pin: "Q".into(), related_pin: "D".into(), timing_type: "combinational".into(), timing_sense: Some("positive_unate".into()), when: None };
    let e = delay::measure_arc(&s.bench(), &s.pool(false), &made_up, &[(s.slews[0], s.loads[0])]).unwrap_err();
    assert!(e.0.contains("arc Q from D (combinational) at slew 1.86e-11 s, load 1e-15 F: no side state makes Q rise"), "{e}");
}

#[test]
fn clock_to_q_delay_and_transition_match_the_waveform() {
    let _turn = turn();
    let w = clock_to_q_waveform("wave-delay");
    let settle = w.deck.settles[0];
    let (t, q, clk) = (&w.wave["time"], &w.wave["v(q)"], &w.wave["v(clk)"]);
    assert_eq!(w.measured.len(), 2);
    for (m, &(k, edge)) in w.measured.iter().zip(&w.segments) {
        let (from, to) = (w.deck.layout.edge(k).at(settle), w.deck.layout.end(k).at(settle));
        // the output really moves the way the measurement says
        let rising = edge == Edge::Rise;
        assert_eq!(value_at(t, q, from) < 0.6, rising, "{m:?}");
        assert_eq!(value_at(t, q, to) > 0.6, rising, "{m:?}");

        let input = crossing(t, clk, 0.6, true, from, to);
        let output = crossing(t, q, 0.6, rising, from, to);
        let (low, high) = (crossing(t, q, 0.24, rising, from, to), crossing(t, q, 0.96, rising, from, to));
        let delay = output - input;
        let transition = (high - low).abs();
        eprintln!("{}: deck {:.4} ps / {:.4} ps, waveform {:.4} ps / {:.4} ps", edge.name(), m.delay * 1e12, m.transition * 1e12, delay * 1e12, transition * 1e12);
        // within 0.5 % or 0.3 ps: six printed digits and linear interpolation between points
        assert!((m.delay - delay).abs() <= (0.005 * delay).max(0.3e-12), "{m:?} against {delay:e}");
        assert!((m.transition - transition).abs() <= (0.005 * transition).max(0.3e-12), "{m:?} against {transition:e}");
    }
}

#[test]
fn clock_to_q_energy_matches_the_supply_integral_in_python() {
    let _turn = turn();
    let w = clock_to_q_waveform("wave-energy");
    let settle = w.deck.settles[0];
    let load = w.deck.loads[0];
    let t = &w.wave["time"];
    for (m, &(k, _)) in w.measured.iter().zip(&w.segments) {
        let (start, end) = (w.deck.layout.edge(k).at(settle), w.deck.layout.end(k).at(settle));
        let quiet = w.deck.layout.quiet(k).at(settle);
        let rising = ["v(q)", "v(q_n)"].iter().filter(|o| value_at(t, &w.wave[**o], start) < 0.6 && value_at(t, &w.wave[**o], end) > 0.6).count();
        assert_eq!(rising, 1, "one of Q and Q_N rises on each clock edge");
        let out = Command::new("python3")
            .arg(project().join("python").join("supply_energy.py"))
            .arg(w.setup.dir.join("wave").join("wave.txt"))
            .args(["--vdd", "1.2", "--start", &start.to_string(), "--end", &end.to_string(), "--quiet", &quiet.to_string()])
            .args(["--load", &load.to_string(), "--rising", &rising.to_string()])
            .output()
            .unwrap();
        assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
        let python: f64 = String::from_utf8_lossy(&out.stdout).trim().parse().unwrap();
        eprintln!("{}: deck {:.5} fJ, python {:.5} fJ", m.edge.name(), m.energy * 1e15, python * 1e15);
        assert!((m.energy / python - 1.0).abs() < 0.01, "{m:?} against {python:e}");
    }
}

/// The delay arcs of a cell: every arc of a delay timing type.
fn delay_arcs(s: &Setup) -> Vec<Arc> {
    let kinds = ["rising_edge", "falling_edge", "combinational", "clear", "preset"];
    s.found.function.arcs.iter().filter(|a| kinds.contains(&a.timing_type.as_str())).cloned().collect()
}

// Cost runs; run each on its own under `taskset` and read the seconds that it prints.

#[test]
#[ignore = "cost run: about 64 CPU seconds on one worker"]
fn cost_of_clock_to_q_on_the_grid_on_one_worker() {
    let _turn = turn();
    let s = flop("cost-one");
    // outside the cache, on one worker
    let pool = Pool::new(kit(), s.dir.join("runs"), None, 1).unwrap();
    let before = cpu::children().unwrap();
    let (timing, power) = delay::delay_tables(&s.bench(), &pool, &s.arc("Q", "CLK", "rising_edge"), &s.slews, &s.loads).unwrap();
    let seconds = cpu::children().unwrap() - before;
    eprintln!("delay_tables Q from CLK of sg13g2_dfrbp_1, 7x7, one worker: {seconds:.1} CPU seconds");
    for t in timing.tables.iter().chain(&power.tables) {
        eprintln!("{} {:?}", t.kind, t.table.values);
    }
}

#[test]
#[ignore = "cost run: about 12 CPU-minutes on two workers"]
fn cost_of_every_delay_and_power_measurement_of_both_cells() {
    let _turn = turn();
    // through a cold cache, so that the arcs of Q_N reuse the decks of Q as they would in a build
    for s in [flop("cost-all"), latch("cost-all")] {
        let pool = s.pool(true);
        let before = cpu::children().unwrap();
        for arc in delay_arcs(&s) {
            let (timing, power) = delay::delay_tables(&s.bench(), &pool, &arc, &s.slews, &s.loads).unwrap();
            eprintln!("{} {} from {} {}: {} tables", s.found.cell, arc.pin, arc.related_pin, arc.timing_type, timing.tables.len() + power.tables.len());
            for t in timing.tables.iter().chain(&power.tables) {
                eprintln!("  {} first row {:?}", t.kind, t.table.values[0]);
            }
        }
        for (pin, model) in power::input_power(&s.bench(), &pool, &s.slews).unwrap() {
            eprintln!("{} {pin} input energy {:?}", s.found.cell, model.tables.iter().map(|t| (t.kind.clone(), t.table.values[0][0])).collect::<Vec<_>>());
        }
        for (pin, rise, fall) in power::pin_capacitance(&s.bench(), &pool).unwrap() {
            eprintln!("{} {pin} capacitance rise {:.4} fF fall {:.4} fF", s.found.cell, rise * 1e15, fall * 1e15);
        }
        for l in power::leakage(&s.bench(), &pool).unwrap() {
            eprintln!("{} leakage {:?} {:.4} pW", s.found.cell, l.when, l.watts * 1e12);
        }
        let seconds = cpu::children().unwrap() - before;
        eprintln!("{}: every delay arc, input energy, capacitance and leakage: {seconds:.1} CPU seconds", s.found.cell);
    }
}

/// Small-signal capacitance of `pin` at each bias in `biases`, the other inputs held at
/// `levels`, from the imaginary part of the pin source's current at 1 MHz.
///
/// Keep the frequency low. Near the input inverter's switching point its output is a
/// high-impedance node whose pole lies far below a gigahertz, so the Miller part of the
/// capacitance falls with frequency (the mean over the swing is 1.72 fF at 1 MHz and 100 kHz,
/// 1.60 fF at 100 MHz and 1.32 fF at 1 GHz), while charge over swing counts all of it.
fn ac_capacitance(s: &Setup, pin: &str, levels: &[(&str, bool)], biases: &[f64]) -> Vec<f64> {
    let found = &s.found;
    let (models, temperature) = s.models.lines(&s.electrical.condition());
    let net = |p: &str| nipcharge::qcrit::deck::port_net(found, p);
    let mut text = format!("* {} capacitance of {pin} by AC\n{models}\n.include \"{}\"\n{temperature}\n", found.cell, s.netlist.display());
    text += ".param vdd=1.2 bias=0\nVdd vdd 0 {vdd}\nVss vss 0 0\n";
    for (other, level) in levels {
        text += &format!("Vpin_{} {} 0 {}\n", other.to_lowercase(), net(other), if *level { "{vdd}" } else { "0" });
    }
    text += &format!("Vpin_{} {} 0 dc {{bias}} ac 1\n", pin.to_lowercase(), net(pin));
    let ports: Vec<String> = found.ports.iter().map(|p| net(p)).collect();
    text += &format!("Xcell {} {}\n", ports.join(" "), found.cell);
    for o in &found.outputs {
        text += &format!("Cload_{} {} 0 {:e}\n", o.to_lowercase(), net(o), power::QUIET_LOAD);
    }
    text += ".control\nset num_threads=1\n";
    for b in biases {
        text += &format!(
            "alterparam bias = {b:.6e}\nreset\nac lin 1 1e6 1e6\nlet c = -imag(i(vpin_{p})) / (2 * pi * 1e6)\necho nipcharge ac bias={b:.6e} c=$&c\ndestroy all\n",
            p = pin.to_lowercase()
        );
    }
    text += ".endc\n.end\n";
    let stdout = ngspice(&s.dir, "ac", &text);
    let values: Vec<f64> = stdout
        .lines()
        .filter_map(|l| l.trim().strip_prefix("nipcharge ac "))
        .map(|l| l.split_whitespace().find_map(|w| w.strip_prefix("c=")).unwrap().parse().unwrap())
        .collect();
    assert_eq!(values.len(), biases.len(), "{stdout}");
    values
}

#[test]
fn data_pin_capacitance_matches_the_ac_current() {
    let _turn = turn();
    // CLK low opens the master, so every net behind D follows it without hysteresis and the
    // charge over the swing equals the integral of the small-signal capacitance over it.
    let s = flop("capacitance");
    let pool = s.pool(false);
    let storage = Storage::of(&s.found).unwrap();
    let deck = power::pin_deck(&s.bench(), &storage, "D", power::CAPACITANCE_SLEW).unwrap();
    let records = nipcharge::timing::deck::run(&s.bench(), &pool, std::slice::from_ref(&deck)).unwrap().remove(0).remove(0);
    let vdd = s.electrical.vdd;
    let swing = |edge: Edge| -> f64 {
        let k = deck
            .segments
            .iter()
            .position(|seg| seg.label == "CLK=0 RESET_B=1 stored=0" && seg.moving.as_ref().unwrap().1 == edge)
            .unwrap();
        records[k].pin.abs() / vdd
    };

    // 25 mV steps near the rails and 2 mV steps across the input inverter's switching, where
    // its gain puts a narrow Miller peak on the capacitance
    let mut biases: Vec<f64> = (0..18).map(|i| 0.025 * i as f64).collect();
    biases.extend((0..175).map(|i| 0.45 + 0.002 * i as f64));
    biases.extend((0..=16).map(|i| 0.8 + 0.025 * i as f64));
    assert!((biases.last().unwrap() - vdd).abs() < 1e-12);
    let c = ac_capacitance(&s, "D", &[("CLK", false), ("RESET_B", true)], &biases);
    let area: f64 = (1..biases.len()).map(|i| (biases[i] - biases[i - 1]) * (c[i] + c[i - 1]) / 2.0).sum();
    let mean = area / vdd;

    let (rise, fall) = (swing(Edge::Rise), swing(Edge::Fall));
    eprintln!("D: charge over swing rise {:.4} fF, fall {:.4} fF; AC mean {:.4} fF, from {:.4} to {:.4} fF", rise * 1e15, fall * 1e15, mean * 1e15, c.iter().cloned().fold(f64::MAX, f64::min) * 1e15, c.iter().cloned().fold(0.0, f64::max) * 1e15);
    // within 1 %, for the trapezoid error of the sweep and six printed digits
    for value in [rise, fall] {
        assert!((value / mean - 1.0).abs() < 0.01, "{value:e} against {mean:e}");
    }

    let all = power::pin_capacitance(&s.bench(), &pool).unwrap();
    let (_, d_rise, d_fall) = all.iter().find(|(p, _, _)| p == "D").unwrap();
    eprintln!("D over every quiet state: rise {:.4} fF, fall {:.4} fF", d_rise * 1e15, d_fall * 1e15);
}

#[test]
fn leakage_does_not_move_with_the_transient_that_reaches_it() {
    let _turn = turn();
    let s = latch("leakage");
    let pool = s.pool(false);
    let taken = power::leakage(&s.bench(), &pool).unwrap();
    let later = power::leakage_after(&s.bench(), &pool, 4.0 * power::LEAKAGE_SETTLE).unwrap();
    assert_eq!(taken.len(), later.len());
    // every input vector with each stored value it holds, and the mean
    assert_eq!(taken.len(), 11);
    assert_eq!(taken.last().unwrap().when, None);
    for (a, b) in taken.iter().zip(&later) {
        assert_eq!(a.when, b.when);
        eprintln!("{:?}: {:.2} pW, four times later {:.2} pW", a.when, a.watts * 1e12, b.watts * 1e12);
        assert!((a.watts / b.watts - 1.0).abs() < 0.02, "{a:?} against {b:?}");
    }
}

#[test]
#[ignore = "long run: about 2 CPU-minutes on two workers"]
fn clock_to_q_tables_between_grid_points() {
    let _turn = turn();
    // C1 asks for 5 % or 2 ps against a direct run at the midpoint of every interval in both
    // axes. On the shipped grid the worst was 0.96 of that bound, rise_transition at 1885 ps
    // and 12.2 fF, so a small change could need added points there.
    let s = flop("midpoints");
    let pool = s.pool(true);
    let arc = s.arc("Q", "CLK", "rising_edge");
    let (timing, _) = delay::delay_tables(&s.bench(), &pool, &arc, &s.slews, &s.loads).unwrap();
    let mid = |axis: &[f64]| -> Vec<f64> { axis.windows(2).map(|w| (w[0] + w[1]) / 2.0).collect() };
    let points: Vec<(f64, f64)> = mid(&s.slews).into_iter().flat_map(|x| mid(&s.loads).into_iter().map(move |y| (x, y))).collect();
    let direct = delay::measure_arc(&s.bench(), &pool, &arc, &points).unwrap();
    let mut worst = (0.0, String::new());
    for (&(x, y), measured) in points.iter().zip(&direct) {
        for m in measured {
            for (kind, value) in [(format!("cell_{}", m.edge.name()), m.delay), (format!("{}_transition", m.edge.name()), m.transition)] {
                let table = &timing.tables.iter().find(|t| t.kind == kind).unwrap().table;
                let error = (table.interpolate(x, y).unwrap() - value).abs();
                let excess = error / (0.05 * value).max(2e-12);
                if excess > worst.0 {
                    worst = (excess, format!("{kind} at slew {:.1} ps, load {:.2} fF: table {:.2} ps, direct {:.2} ps", x * 1e12, y * 1e15, table.interpolate(x, y).unwrap() * 1e12, value * 1e12));
                }
            }
        }
    }
    eprintln!("worst midpoint: {} ({:.2} of the bound)", worst.1, worst.0);
    assert!(worst.0 <= 1.0, "{}", worst.1);
}
