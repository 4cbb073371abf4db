//! Preconditioning histories and the rules that place the strike and its window. A clocked
//! history is built from cycles of the row's own loop, where the write edge opens the loop and
//! the closing edge shuts it again, and the strike lands in the hold phase that follows.

use std::collections::BTreeMap;

use super::{Settings, Target};
use crate::discover::{Discovery, Role};
use crate::{fail, Result};

/// Delay and width of a pin that never moves; far beyond any run.
const FAR: f64 = 1.0;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum History {
    /// DC point with the sensitising state, loop seeded to the target.
    First,
    /// DC point seeded to the opposite state, then one functional write of the target.
    Second,
    /// Clock running at the given duty cycle in percent, data toggling every cycle.
    Dss(u8),
}

impl History {
    pub fn name(&self) -> String {
        match self {
            History::First => "first".into(),
            History::Second => "second".into(),
            History::Dss(duty) => format!("dss-{duty}"),
        }
    }

    pub fn parse(text: &str) -> Result<History> {
        match text {
            "first" => Ok(History::First),
            "second" => Ok(History::Second),
            _ => {
                let duty = text.strip_prefix("dss-").and_then(|d| d.parse::<u8>().ok());
                match duty {
                    Some(d) if (1..=99).contains(&d) => Ok(History::Dss(d)),
                    _ => fail!("history '{text}' is none of first, second and dss-N with N from 1 to 99 %"),
                }
            }
        }
    }

    /// The duty cycle in percent of a running-clock history.
    pub fn duty(&self) -> Option<u8> {
        match self {
            History::Dss(d) => Some(*d),
            _ => None,
        }
    }

    pub fn clocked(&self) -> bool {
        !matches!(self, History::First)
    }
}

/// Timing of the clocked histories. Times in seconds, the tolerance in volts.
#[derive(Debug, Clone, PartialEq)]
pub struct Clocking {
    pub period: f64,
    /// Full ramp of every pin edge.
    pub edge: f64,
    /// First write edge after the DC point.
    pub lead: f64,
    /// Delay from the closing edge to the move of the other pins.
    pub toggle: f64,
    /// Open phase of the single write of the second history.
    pub write_open: f64,
    /// Steady-state samples are taken this long before a data period's first write edge.
    pub guard: f64,
    /// Data periods of the first, short detection run.
    pub look: usize,
    /// Data periods after which a history that has not settled fails its row.
    pub limit: usize,
    pub tolerance: f64,
    pub step_cap: f64,
}

impl Default for Clocking {
    fn default() -> Self {
        Clocking {
            period: 200e-9,
            edge: 50e-12,
            lead: 2e-9,
            toggle: 0.5e-9,
            write_open: 4e-9,
            guard: 1e-9,
            look: 3,
            limit: 20,
            tolerance: 1e-3,
            step_cap: 2e-9,
        }
    }
}

impl Clocking {
    /// A data period holds two clock cycles, since the data toggles every cycle.
    pub fn data_period(&self) -> f64 {
        2.0 * self.period
    }

    /// Time of steady-state sample `j`, just before the first write edge of data period `j + 1`.
    pub fn sample_time(&self, j: usize) -> f64 {
        self.lead + j as f64 * self.data_period() - self.guard
    }

    /// Write edge of the cycle in which the strike lands after `periods` steady data periods.
    pub fn strike_cycle(&self, periods: usize) -> f64 {
        self.lead + periods as f64 * self.data_period()
    }

    /// Start of the ramp of the first pin edge after the strike cycle's write edge.
    pub fn next_edge(&self, periods: usize) -> f64 {
        self.strike_cycle(periods) + self.period - self.edge / 2.0
    }

    /// Stop time of a run that ends with the strike cycle of `periods` data periods.
    pub fn through(&self, periods: usize) -> f64 {
        self.lead + (2 * periods + 1) as f64 * self.period
    }
}

/// One pin source: `pulse(v1 v2 delay edge edge width period)`, in volts and seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct Wave {
    pub v1: f64,
    pub v2: f64,
    pub delay: f64,
    pub width: f64,
    pub period: f64,
}

impl Wave {
    pub fn constant(v: f64) -> Wave {
        Wave { v1: v, v2: v, delay: FAR, width: FAR, period: 2.0 * FAR }
    }

    /// Level at time `t`, with ramps of `edge` as the deck's pulse source has them.
    pub fn at(&self, t: f64, edge: f64) -> f64 {
        if t <= self.delay {
            return self.v1;
        }
        let s = (t - self.delay) % self.period;
        let step = self.v2 - self.v1;
        if s < edge {
            self.v1 + step * s / edge
        } else if s <= edge + self.width {
            self.v2
        } else if s < 2.0 * edge + self.width {
            self.v2 - step * (s - edge - self.width) / edge
        } else {
            self.v1
        }
    }

    /// The wave from `from` to `to` as PWL vertices on a time axis that starts at `from`, so
    /// that a deck restarted from a state saved at `from` sees every later edge where the
    /// history had it.
    pub fn shifted(&self, edge: f64, from: f64, to: f64) -> Vec<(f64, f64)> {
        let mut times = vec![from];
        if self.v1 != self.v2 {
            let first = ((from - self.delay) / self.period).floor().max(0.0) as u64;
            for k in first.. {
                let start = self.delay + k as f64 * self.period;
                if start >= to {
                    break;
                }
                for corner in [0.0, edge, edge + self.width, 2.0 * edge + self.width] {
                    let t = start + corner;
                    if t > from && t < to {
                        times.push(t);
                    }
                }
            }
        }
        times.push(to);
        times.into_iter().map(|t| (t - from, self.at(t, edge))).collect()
    }
}

/// When a history runs and how its strike is placed.
#[derive(Debug, Clone, PartialEq)]
pub enum Timing {
    /// Constant pins; the run stops at `stop` and the nets must settle before it.
    Dc { stop: f64 },
    /// One write; the node is read just before `write_edge`, the nets settle before `span_end`.
    Write { write_edge: f64, span_end: f64 },
    /// Running clock; `open` is the length of the open phase.
    Running { open: f64 },
}

/// The pins, seeds and timing of one history of one row.
#[derive(Debug, Clone, PartialEq)]
pub struct Stimulus {
    pub pins: BTreeMap<String, Wave>,
    pub seeds: BTreeMap<String, u8>,
    pub timing: Timing,
}

/// The clock pin of a cell with exactly one.
pub fn clock_pin(found: &Discovery) -> std::result::Result<&str, String> {
    let clocks: Vec<&str> = found.pins.iter().filter(|p| p.role == Role::Clock).map(|p| p.pin.as_str()).collect();
    match clocks.as_slice() {
        [one] => Ok(one),
        [] => Err(format!("{} has no clock pin, so it has no clocked history", found.cell)),
        _ => Err(format!("{} has clock pins {}; a clocked history drives one", found.cell, clocks.join(" "))),
    }
}

/// The stimulus of `history` for `target`. A row that a history can't serve gets the reason.
pub fn stimulus(
    found: &Discovery,
    target: &Target,
    history: History,
    settings: &Settings,
    vdd: f64,
) -> std::result::Result<Stimulus, String> {
    let level = |l: u8| f64::from(l) * vdd;
    if history == History::First {
        let pins = target.pins.iter().map(|(p, &l)| (p.clone(), Wave::constant(level(l)))).collect();
        return Ok(Stimulus { pins, seeds: target.holds.clone(), timing: Timing::Dc { stop: settings.pre_stop } });
    }

    let c = &settings.clocking;
    let clock = clock_pin(found)?;
    let Some(write) = &target.write else {
        return Err(format!("{} {} has no opposite state to write from", target.kind.name(), target.net));
    };
    let hold = *target.pins.get(clock).ok_or_else(|| format!("the state of {} sets no level on {clock}", target.net))?;
    let writer = writing_pin(found, &target.pins)?;
    let open_level = 1 - hold;
    let (open, period) = match history {
        History::Second => (c.write_open, FAR),
        History::Dss(duty) => {
            let high = f64::from(duty) / 100.0 * c.period;
            (if open_level == 1 { high } else { c.period - high }, c.period)
        }
        History::First => unreachable!(),
    };
    if open <= c.edge || period - open <= c.edge {
        return Err(format!("a {:.3} ns phase is too short for {:.3} ns edges", open.min(period - open) * 1e9, c.edge * 1e9));
    }

    // clock: write edge at lead, closing edge one open phase later
    let closing = c.lead + open;
    let mut pins = BTreeMap::new();
    pins.insert(
        clock.to_string(),
        Wave { v1: level(hold), v2: level(open_level), delay: c.lead - c.edge / 2.0, width: open - c.edge, period },
    );

    // the writing pin: its other level, then the row's after the closing edge, once or every cycle
    let (width, repeat) = if history == History::Second { (FAR, 2.0 * FAR) } else { (c.period - c.edge, c.data_period()) };
    for (pin, &target_level) in &target.pins {
        if pin == clock {
            continue;
        }
        let wave = if pin == writer {
            let before = 1 - target_level;
            Wave { v1: level(before), v2: level(target_level), delay: closing + c.toggle - c.edge / 2.0, width, period: repeat }
        } else {
            Wave::constant(level(target_level))
        };
        pins.insert(pin.clone(), wave);
    }

    let timing = match history {
        History::Second => Timing::Write { write_edge: c.lead, span_end: closing + c.toggle + settings.pre_stop },
        _ => Timing::Running { open },
    };
    Ok(Stimulus { pins, seeds: write.holds.clone(), timing })
}

/// The data pin that writes a row through the path its other pins select: the first data pin,
/// then the first scan data pin, whose setup arc applies at the row's levels. A select pin
/// never moves, so a scan row with its select at 1 is written through its scan data pin.
pub fn writing_pin<'a>(found: &'a Discovery, pins: &BTreeMap<String, u8>) -> std::result::Result<&'a str, String> {
    let levels: BTreeMap<String, bool> = pins.iter().map(|(p, &l)| (p.clone(), l == 1)).collect();
    for role in [Role::Data, Role::ScanData] {
        for pin in found.pins.iter().filter(|p| p.role == role) {
            let setups: Vec<_> =
                found.function.arcs.iter().filter(|a| a.pin == pin.pin && a.timing_type.starts_with("setup_")).collect();
            for arc in setups {
                let applies = match &arc.when {
                    None => true,
                    Some(when) => crate::liberty::expr::parse(when)
                        .and_then(|e| e.eval(&levels))
                        .map_err(|e| format!("the setup arc of {} has when \"{when}\": {e}", pin.pin))?,
                };
                if applies {
                    return Ok(&pin.pin);
                }
            }
        }
    }
    let at: Vec<String> = pins.iter().map(|(p, l)| format!("{p}={l}")).collect();
    Err(format!("no data pin has a setup arc that applies at {}", at.join(" ")))
}

/// The settling window after the strike: the configured floor, the pulse itself, or the
/// measured clock-to-Q delay plus the margin, whichever is longest (review finding DR6).
pub fn settling(settings: &Settings, clock_to_q: f64) -> f64 {
    settings
        .settling
        .max(super::pulse::duration(settings.tau_rise, settings.tau_fall))
        .max(clock_to_q + settings.margin)
}

/// Checks that the check window of a running-clock strike ends 200 ps before the next pin edge.
pub fn fits(strike: f64, window: f64, next_edge: f64) -> std::result::Result<(), String> {
    let end = strike + window;
    // 1 fs absorbs rounding in the sum
    if end + super::STRIKE_DELAY > next_edge + 1e-15 {
        return Err(format!(
            "the check window ends at {:.4} ns, less than 200 ps before the next pin edge at {:.4} ns",
            end * 1e9,
            next_edge * 1e9
        ));
    }
    Ok(())
}

/// Every net's level at one steady-state sample.
#[derive(Debug, Clone, PartialEq)]
pub struct Sample {
    pub period: usize,
    pub levels: BTreeMap<String, f64>,
}

/// The first data period whose sample differs from the one before by less than `tolerance` on
/// every net. The samples must run from period 0 without a gap and name the same nets, and a
/// history that has not settled by `limit` fails.
pub fn steady_period(samples: &[Sample], tolerance: f64, limit: usize) -> std::result::Result<usize, String> {
    let Some(first) = samples.first() else { return Err("the deck printed no steady-state sample".into()) };
    if first.levels.is_empty() {
        return Err("a steady-state sample holds no net".into());
    }
    for (i, s) in samples.iter().enumerate() {
        if s.period != i {
            return Err(format!("steady-state sample {} where {i} was due", s.period));
        }
        if s.levels.keys().ne(first.levels.keys()) {
            return Err(format!("steady-state sample {i} names other nets than sample 0"));
        }
        if let Some((net, v)) = s.levels.iter().find(|(_, v)| !v.is_finite()) {
            return Err(format!("steady-state sample {i} holds {v} V on {net}"));
        }
    }
    for pair in samples.windows(2) {
        let period = pair[1].period;
        if period > limit {
            break;
        }
        let worst = pair[1].levels.iter().map(|(n, v)| (v - pair[0].levels[n]).abs()).fold(0.0, f64::max);
        if worst < tolerance {
            return Ok(period);
        }
    }
    let last = samples.last().map(|s| s.period).unwrap_or(0);
    if last < limit {
        return Err(format!("the samples end at data period {last}, before the limit of {limit}"));
    }
    Err(format!("no steady state within {limit} data periods"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample(period: usize, levels: &[(&str, f64)]) -> Sample {
        Sample { period, levels: levels.iter().map(|(n, v)| (n.to_string(), *v)).collect() }
    }

    /// Samples whose net `b` moves by `steps[j]` from period j to j + 1.
    fn moving(steps: &[f64]) -> Vec<Sample> {
        let mut b = 0.2;
        let mut out = vec![sample(0, &[("a", 1.2), ("b", b)])];
        for (j, step) in steps.iter().enumerate() {
            b += step;
            out.push(sample(j + 1, &[("a", 1.2), ("b", b)]));
        }
        out
    }

    #[test]
    fn histories_parse_and_name() {
        for name in ["first", "second", "dss-2", "dss-50", "dss-98"] {
            assert_eq!(History::parse(name).unwrap().name(), name);
        }
        assert_eq!(History::parse("dss-2").unwrap().duty(), Some(2));
        assert_eq!(History::parse("second").unwrap().duty(), None);
        for bad in ["third", "dss-0", "dss-100", "dss-", "dss-x", "DSS-50", ""] {
            assert!(History::parse(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn steady_just_inside_and_just_past_a_millivolt() {
        assert_eq!(steady_period(&moving(&[0.3, 0.000999]), 1e-3, 20), Ok(2));
        assert_eq!(steady_period(&moving(&[0.3, 0.001001, 0.0002]), 1e-3, 20), Ok(3));
        // a fall counts as a change as much as a rise
        assert_eq!(steady_period(&moving(&[0.3, -0.001001, -0.000999]), 1e-3, 20), Ok(3));
        // the worst net decides, whichever of the two it is
        for (a, b) in [(0.002, 0.0005), (0.0005, 0.002)] {
            let samples = vec![
                sample(0, &[("a", 0.0), ("b", 0.0)]),
                sample(1, &[("a", a), ("b", b)]),
                sample(2, &[("a", a), ("b", b)]),
            ];
            assert_eq!(steady_period(&samples, 1e-3, 20), Ok(2), "{a} {b}");
        }
    }

    #[test]
    fn settling_only_after_the_limit_fails() {
        let mut steps = vec![0.01; 20];
        steps.push(0.0);
        let samples = moving(&steps);
        assert_eq!(samples.len(), 22);
        assert_eq!(steady_period(&samples, 1e-3, 20).unwrap_err(), "no steady state within 20 data periods");
        assert_eq!(steady_period(&samples, 1e-3, 21), Ok(21));
        // samples that stop short of the limit are a failed detection, not an unsteady row
        assert!(steady_period(&moving(&[0.01; 5]), 1e-3, 20).unwrap_err().contains("end at data period 5"));
    }

    #[test]
    fn garbled_or_empty_samples_fail() {
        assert!(steady_period(&[], 1e-3, 20).is_err());
        assert!(steady_period(&[sample(0, &[])], 1e-3, 20).is_err());
        let mut gap = moving(&[0.3, 0.0]);
        gap.remove(1);
        assert!(steady_period(&gap, 1e-3, 20).unwrap_err().contains("where 1 was due"));
        let mut renamed = moving(&[0.3, 0.0]);
        renamed[2].levels.insert("c".into(), 0.0);
        assert!(steady_period(&renamed, 1e-3, 20).unwrap_err().contains("other nets"));
        let mut nan = moving(&[0.3, 0.0]);
        nan[1].levels.insert("b".into(), f64::NAN);
        assert!(steady_period(&nan, 1e-3, 20).unwrap_err().contains("NaN"));
    }

    #[test]
    fn settling_window_follows_the_clock_to_q_delay() {
        let s = Settings::default();
        assert_eq!(settling(&s, 0.3e-9), 1.5e-9);
        assert_eq!(settling(&s, 0.999e-9), 1.5e-9);
        assert!((settling(&s, 1.001e-9) - 1.501e-9).abs() < 1e-18);
        assert!((settling(&s, 1.2e-9) - 1.7e-9).abs() < 1e-18);
    }

    #[test]
    fn window_just_inside_and_past_two_hundred_picoseconds() {
        assert!(fits(1.0e-9, 1.8e-9, 3.0e-9).is_ok());
        assert!(fits(1.0e-9, 1.8e-9, 2.999e-9).unwrap_err().contains("200 ps"));
    }

    #[test]
    fn running_clock_edges_by_hand() {
        let c = Clocking::default();
        // 2 ns lead, 400 ns data periods, samples 1 ns before each period's first write edge
        assert!((c.sample_time(0) - 1e-9).abs() < 1e-18);
        assert!((c.sample_time(3) - 1201e-9).abs() < 1e-15);
        assert!((c.strike_cycle(2) - 802e-9).abs() < 1e-15);
        assert!((c.next_edge(2) - 1001.975e-9).abs() < 1e-15);
        assert!((c.through(2) - 1002e-9).abs() < 1e-15);
    }

    fn discovered(cell: &str) -> Discovery {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of the process kits");
        let kit = crate::kit::Kit::open(std::path::Path::new(&root), "ihp-sg13g2").unwrap();
        crate::discover::discover(&crate::netlist::spice::read_cell(&kit.stdcell_spice(), cell).unwrap()).unwrap()
    }

    fn target_of(found: &Discovery, node: &str, stored: u8) -> Target {
        let storage = found.storage.iter().find(|s| s.node == node).unwrap();
        let state = storage.states.iter().find(|s| s.stored == stored).unwrap();
        Target::storage(storage, state)
    }

    /// A pulse wave against hand values in volts and nanoseconds, to 1 fs.
    fn assert_wave(pin: &str, wave: &Wave, v1: f64, v2: f64, delay: f64, width: f64, period: f64) {
        let close = |a: f64, ns: f64| (a - ns * 1e-9).abs() < 1e-15;
        assert!(
            wave.v1 == v1 && wave.v2 == v2 && close(wave.delay, delay) && close(wave.width, width) && close(wave.period, period),
            "{pin}: {wave:?}, by hand pulse({v1} {v2} {delay}n 50p 50p {width}n {period}n)"
        );
    }

    fn open_phase(stimulus: &Stimulus) -> f64 {
        match stimulus.timing {
            Timing::Running { open } => open,
            ref other => panic!("a running clock, not {other:?}"),
        }
    }

    #[test]
    fn negative_latch_edges_by_hand() {
        // qint of sg13g2_dllrq_1 holds while GATE_N is high. At 50 % duty GATE_N falls at 2 ns
        // (ramp 1.975 to 2.025 ns), stays low for 100 ns and rises at 102 ns. D goes from the
        // written 1 to the row's 0 at 102 + 0.5 ns and back 200 ns later, so its ramp starts at
        // 102.475 ns, lasts 199.95 ns and repeats every 400 ns. After n steady data periods the
        // strike cycle's write edge is at 2 + 400 n ns, D moves at 102.5 + 400 n ns and the next
        // GATE_N edge starts at 201.975 + 400 n ns.
        let found = discovered("sg13g2_dllrq_1");
        let target = target_of(&found, "qint", 1);
        assert_eq!(target.pins, [("D", 0), ("GATE_N", 1), ("RESET_B", 1)].map(|(p, l)| (p.to_string(), l)).into());
        let s = Settings::default();
        let stimulus = super::stimulus(&found, &target, History::Dss(50), &s, 1.2).unwrap();
        assert_eq!(stimulus.pins.len(), 3);
        assert_wave("GATE_N", &stimulus.pins["GATE_N"], 1.2, 0.0, 1.975, 99.95, 200.0);
        assert_wave("D", &stimulus.pins["D"], 1.2, 0.0, 102.475, 199.95, 400.0);
        assert_eq!(stimulus.pins["RESET_B"], Wave::constant(1.2));
        assert_eq!(stimulus.seeds, [("qint", 0), ("qint_b", 1)].map(|(n, l)| (n.to_string(), l)).into());

        let open = open_phase(&stimulus);
        assert!((open - 100e-9).abs() < 1e-15);
        let c = &s.clocking;
        assert!((c.strike_cycle(3) - 1202e-9).abs() < 1e-15);
        assert!((c.strike_cycle(3) + open + c.toggle - 1302.5e-9).abs() < 1e-15);
        assert!((c.next_edge(3) - 1401.975e-9).abs() < 1e-15);
    }

    #[test]
    fn scan_flip_flop_edges_by_hand() {
        // pre_q, the slave of sg13g2_sdfbbp_1, holds while CLK is low. At 50 % duty CLK rises
        // at 2 ns (ramp from 1.975 ns), stays high for 100 ns and falls at 102 ns; the writing
        // pin moves at 102.5 ns, ramps from 102.475 ns, and repeats every 400 ns.
        let found = discovered("sg13g2_sdfbbp_1");
        let s = Settings::default();
        let c = &s.clocking;

        // The row storing 0 has SCE at 1, so SCD writes it: 0 through the open phase, then the
        // row's 1. D, SCE, SET_B and RESET_B stay at the row's levels.
        let target = target_of(&found, "pre_q", 0);
        assert_eq!((target.pins["SCE"], target.pins["SCD"], target.pins["D"]), (1, 1, 0));
        let stimulus = super::stimulus(&found, &target, History::Dss(50), &s, 1.2).unwrap();
        assert_eq!(stimulus.pins.len(), 6);
        assert_wave("CLK", &stimulus.pins["CLK"], 0.0, 1.2, 1.975, 99.95, 200.0);
        assert_wave("SCD", &stimulus.pins["SCD"], 0.0, 1.2, 102.475, 199.95, 400.0);
        for (pin, v) in [("D", 0.0), ("SCE", 1.2), ("RESET_B", 1.2), ("SET_B", 1.2)] {
            assert_eq!(stimulus.pins[pin], Wave::constant(v), "{pin}");
        }
        assert!((open_phase(&stimulus) - 100e-9).abs() < 1e-15);

        // The row storing 1 has SCE at 0, so D writes it, 1 and then the row's 0.
        let target = target_of(&found, "pre_q", 1);
        assert_eq!((target.pins["SCE"], target.pins["SCD"], target.pins["D"]), (0, 0, 0));
        let stimulus = super::stimulus(&found, &target, History::Dss(50), &s, 1.2).unwrap();
        assert_wave("CLK", &stimulus.pins["CLK"], 0.0, 1.2, 1.975, 99.95, 200.0);
        assert_wave("D", &stimulus.pins["D"], 1.2, 0.0, 102.475, 199.95, 400.0);
        for (pin, v) in [("SCD", 0.0), ("SCE", 0.0), ("RESET_B", 1.2), ("SET_B", 1.2)] {
            assert_eq!(stimulus.pins[pin], Wave::constant(v), "{pin}");
        }
        assert_eq!(stimulus.seeds, target.write.as_ref().unwrap().holds);
        assert!((c.strike_cycle(1) + open_phase(&stimulus) + c.toggle - 502.5e-9).abs() < 1e-15);
    }

    #[test]
    fn shifted_wave_by_hand() {
        // pulse(0 1.2 10n 50p 50p 99.95n 200n) from 205 ns to 420 ns: the edge at 210 ns rises
        // to 210.05 ns, falls from 310 ns to 310.05 ns, and the next rise starts at 410 ns.
        let wave = Wave { v1: 0.0, v2: 1.2, delay: 10e-9, width: 99.95e-9, period: 200e-9 };
        let edge = 50e-12;
        let pwl = wave.shifted(edge, 205e-9, 420e-9);
        let hand = [(0.0, 0.0), (5e-9, 0.0), (5.05e-9, 1.2), (105e-9, 1.2), (105.05e-9, 0.0), (205e-9, 0.0), (205.05e-9, 1.2), (215e-9, 1.2)];
        assert_eq!(pwl.len(), hand.len(), "{pwl:?}");
        for ((t, v), (th, vh)) in pwl.iter().zip(hand) {
            assert!((t - th).abs() < 1e-15 && (v - vh).abs() < 1e-9, "{pwl:?}");
        }

        // mid-ramp at both ends, and a constant pin
        let pwl = wave.shifted(edge, 210.025e-9, 310.025e-9);
        assert!((pwl[0].1 - 0.6).abs() < 1e-9 && (pwl.last().unwrap().1 - 0.6).abs() < 1e-9, "{pwl:?}");
        assert_eq!(Wave::constant(1.2).shifted(edge, 1e-6, 2e-6), vec![(0.0, 1.2), (1e-6, 1.2)]);
    }

    #[test]
    fn writing_pin_follows_the_select_in_both_orders() {
        let found = discovered("sg13g2_sdfbbp_1");
        let levels = |sce: u8, scd: u8, d: u8| -> BTreeMap<String, u8> {
            [("CLK", 0), ("D", d), ("RESET_B", 1), ("SCD", scd), ("SCE", sce), ("SET_B", 1)]
                .map(|(p, l)| (p.to_string(), l))
                .into()
        };
        assert_eq!(writing_pin(&found, &levels(0, 1, 0)), Ok("D"));
        assert_eq!(writing_pin(&found, &levels(1, 0, 1)), Ok("SCD"));

        // clock gate: GATE writes while SCE is 0, and SCE while GATE is 0
        let gate = discovered("sg13g2_slgcp_1");
        let pins = |g: u8, sce: u8| -> BTreeMap<String, u8> {
            [("CLK", 1), ("GATE", g), ("SCE", sce)].map(|(p, l)| (p.to_string(), l)).into()
        };
        assert_eq!(writing_pin(&gate, &pins(0, 0)), Ok("GATE"));
        assert_eq!(writing_pin(&gate, &pins(0, 1)), Ok("SCE"));
        assert_eq!(writing_pin(&gate, &pins(1, 0)), Ok("GATE"));
    }

    #[test]
    fn writing_pin_fails_without_an_applying_arc_or_with_a_garbled_when() {
        let mut found = discovered("sg13g2_slgcp_1");
        let pins: BTreeMap<String, u8> = [("CLK", 1), ("GATE", 1), ("SCE", 1)].map(|(p, l)| (p.to_string(), l)).into();
        let err = writing_pin(&found, &pins).unwrap_err();
        assert_eq!(err, "no data pin has a setup arc that applies at CLK=1 GATE=1 SCE=1");

        for arc in found.function.arcs.iter_mut().filter(|a| a.pin == "GATE") {
            arc.when = Some("!SCE*".into());
        }
        let err = writing_pin(&found, &pins).unwrap_err();
        assert!(err.starts_with("the setup arc of GATE has when \"!SCE*\""), "{err}");
    }

    #[test]
    fn clock_gate_edges_at_two_percent_by_hand() {
        // int_GATE of sg13g2_slgcp_1 holds while CLK is high. At 2 % duty CLK is high for 4 ns
        // of the 200 ns period, so it falls at 2 ns (ramp from 1.975 ns), stays low for 196 ns
        // (195.95 ns between the ramps) and rises at 198 ns. The writing pin moves at 198.5 ns,
        // its ramp starting at 198.475 ns. After n steady data periods CLK rises at
        // 198 + 400 n ns and starts to fall at 201.975 + 400 n ns.
        let found = discovered("sg13g2_slgcp_1");
        let s = Settings::default();
        let c = &s.clocking;

        // storing 1 with GATE and SCE at 0: GATE writes it; storing 0 with SCE at 1: SCE does
        for (stored, writer, before, after, still, level) in
            [(1, "GATE", 1.2, 0.0, "SCE", 0.0), (0, "SCE", 0.0, 1.2, "GATE", 0.0)]
        {
            let target = target_of(&found, "int_GATE", stored);
            assert_eq!((target.pins["CLK"], target.pins["GATE"]), (1, 0));
            let stimulus = super::stimulus(&found, &target, History::Dss(2), &s, 1.2).unwrap();
            assert_eq!(stimulus.pins.len(), 3);
            assert_wave("CLK", &stimulus.pins["CLK"], 1.2, 0.0, 1.975, 195.95, 200.0);
            assert_wave(writer, &stimulus.pins[writer], before, after, 198.475, 199.95, 400.0);
            assert_eq!(stimulus.pins[still], Wave::constant(level), "{still}");
            let open = open_phase(&stimulus);
            assert!((open - 196e-9).abs() < 1e-15);
            assert!((c.strike_cycle(2) + open - 998e-9).abs() < 1e-15);
            assert!((c.strike_cycle(2) + open + c.toggle - 998.5e-9).abs() < 1e-15);
            assert!((c.next_edge(2) - 1001.975e-9).abs() < 1e-15);
        }
    }

    #[test]
    fn clock_gate_window_just_inside_and_past_the_falling_edge() {
        // int_GATE storing 1 at 2 %, two steady data periods: CLK starts to fall at 1001.975 ns,
        // so a 1.8 ns window ending 200 ps before it allows a strike up to 999.975 ns.
        let found = discovered("sg13g2_slgcp_1");
        let s = Settings::default();
        let row = crate::qcrit::Row {
            found: &found,
            target: target_of(&found, "int_GATE", 1),
            history: History::Dss(2),
            condition: crate::qcrit::Condition::parse("mos_tt,27,1.2").unwrap(),
        };
        let next = s.clocking.next_edge(2);
        assert!(fits(999.974e-9, 1.8e-9, next).is_ok());
        assert_eq!(
            fits(999.976e-9, 1.8e-9, next).unwrap_err(),
            "the check window ends at 1001.7760 ns, less than 200 ps before the next pin edge at 1001.9750 ns"
        );

        let window = crate::qcrit::record::Window { clock_to_q: 0.2e-9, settling: 1.5e-9, window: 1.8e-9 };
        let trace = |strike: f64| crate::qcrit::record::Trace {
            samples: Vec::new(),
            settle: Some(crate::qcrit::record::Settle {
                settled: strike - 200e-12,
                strike,
                stored: 1.2,
                span_end: 1000.5e-9,
                written: None,
                periods: Some(2),
                next_edge: Some(next),
            }),
            runs: vec![crate::qcrit::record::Run {
                charge: 0.0,
                delivered: 0.0,
                before: 1.2,
                written: None,
                flipped: false,
                held: true,
            }],
            ..Default::default()
        };
        assert_eq!(crate::qcrit::check_trace(&row, &s, &window, &trace(999.974e-9), Some(2)), Ok(Some(2)));
        let err = crate::qcrit::check_trace(&row, &s, &window, &trace(999.976e-9), Some(2)).unwrap_err();
        assert!(err.contains("less than 200 ps before the next pin edge at 1001.9750 ns"), "{err}");
    }
}
