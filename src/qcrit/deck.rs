//! Renders the Qcrit deck of one node, state and history.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::history::{self, History, Stimulus, Timing};
use super::pulse;
use super::{Condition, Settings, Target};
use crate::discover::Discovery;
use crate::sim::template::{load, render};
use crate::Result;

/// Where the device models come from.
#[derive(Debug, Clone)]
pub enum Models {
    /// The kit's corner file and one process section of it.
    Kit { corner_lib: PathBuf },
    /// A header that sets models, temperature and supply (signoff's, for the replay).
    Header(PathBuf),
}

impl Models {
    /// The deck's model line and its `.temp` line; a header sets the temperature itself.
    pub fn lines(&self, condition: &Condition) -> (String, String) {
        match self {
            Models::Kit { corner_lib } => (
                format!(".lib \"{}\" {}", corner_lib.display(), condition.corner),
                format!(".temp {}", condition.temperature),
            ),
            Models::Header(header) => (format!(".include \"{}\"", header.display()), String::new()),
        }
    }
}

/// What the control block does after the history.
#[derive(Debug, Clone)]
pub enum Mode {
    Search,
    Replay(Vec<f64>),
}

/// Which way the strike current flows.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    /// From the node to VSS, pulling a stored 1 down.
    NodeToVss,
    /// From VDD into the node, pulling a stored 0 up.
    VddToNode,
}

/// The strike pulls a node away from the level that it stores.
pub fn polarity(stored: bool) -> Polarity {
    if stored {
        Polarity::NodeToVss
    } else {
        Polarity::VddToNode
    }
}

/// Top-level net of a cell port; the rails get the deck's own supply nets.
pub fn port_net(found: &Discovery, port: &str) -> String {
    if port == found.vdd {
        "vdd".into()
    } else if port == found.vss {
        "vss".into()
    } else {
        port.to_lowercase()
    }
}

/// A net as ngspice names it from the deck's top level.
pub fn probe(found: &Discovery, net: &str) -> String {
    if found.ports.iter().any(|p| p == net) {
        port_net(found, net)
    } else {
        format!("xcell.{}", net.to_lowercase())
    }
}

/// Points that the strike source places in the check window.
const CHECK_POINTS: usize = 15;

fn number(x: f64) -> String {
    format!("{x:.6e}")
}

fn values<const N: usize>(pairs: [(&'static str, String); N]) -> BTreeMap<&'static str, String> {
    pairs.into_iter().collect()
}

/// The writes through the loop that drives the data output, one for each level, whose
/// clock-to-Q delay sets the settling window. A cell with no single clock pin has none.
pub fn clock_writes(found: &Discovery) -> Vec<Target> {
    if history::clock_pin(found).is_err() {
        return Vec::new();
    }
    let Some(source) = found.polarity.iter().find(|p| p.port == found.data_output) else { return Vec::new() };
    let Some(node) = found.storage.iter().find(|s| s.node == source.node) else { return Vec::new() };
    node.states.iter().map(|state| Target::storage(node, state)).collect()
}

/// `alterparam` lines that set every pin and seed of a stimulus.
fn apply(found: &Discovery, stimulus: &Stimulus, vdd: f64) -> Result<String> {
    let mut text = String::new();
    for pin in &found.inputs {
        let Some(w) = stimulus.pins.get(pin) else {
            crate::fail!("pin {pin} has no waveform")
        };
        let p = pin.to_lowercase();
        for (field, value) in [("v1", w.v1), ("v2", w.v2), ("td", w.delay), ("pw", w.width), ("per", w.period)] {
            text.push_str(&format!("alterparam {p}_{field} = {}\n", number(value)));
        }
    }
    for (net, &level) in &stimulus.seeds {
        text.push_str(&format!("alterparam seed_{} = {}\n", net.to_lowercase(), number(f64::from(level) * vdd)));
    }
    Ok(text.trim_end().to_string())
}

/// Control lines that find when every net last moved by more than 1 % of VDD from its level at
/// `span_end` within the span, and put the strike 200 ps later.
fn settle(found: &Discovery, watch: &str, band: f64) -> String {
    let mut nets: Vec<String> = found.nets.iter().map(|n| probe(found, n)).collect();
    for pin in &found.inputs {
        nets.push(port_net(found, pin));
    }
    let mut text = String::from("let settled = span_start\n");
    for net in &nets {
        text.push_str(&format!(
            "meas tran level find v({net}) at=$span_end\n\
             let moved = vecmax((abs(v({net}) - level) gt {band}) * (time ge span_start) * (time le span_end) * time)\n\
             if moved > settled\n  let settled = moved\nend\n",
            band = number(band)
        ));
    }
    text.push_str(&format!("let strike = settled + {}\n", number(super::STRIKE_DELAY)));
    text.push_str(&format!("meas tran stored find v({watch}) at=$span_end"));
    text
}

/// Control lines that keep one history's strike and window for its search.
fn keep(index: usize) -> String {
    format!(
        "set tstrike_{index} = \"$&strike\"\nlet stop_{index} = strike + $window\nset tstop_{index} = \"$&stop_{index}\"\n\
         let start_{index} = strike + $settling\nset wstart_{index} = \"$&start_{index}\""
    )
}

/// Deck text for every history of one target. A history given with a period count runs that
/// many steady data periods instead of detecting them.
#[allow(clippy::too_many_arguments)]
pub fn qcrit_deck(
    decks: &Path,
    found: &Discovery,
    target: &Target,
    condition: &Condition,
    settings: &Settings,
    models: &Models,
    netlist: &Path,
    histories: &[(History, Option<usize>)],
    mode: &Mode,
) -> Result<String> {
    let vdd = condition.vdd;
    let half = vdd / 2.0;
    let band = 0.01 * vdd;
    let output = port_net(found, &found.data_output);
    let clocking = &settings.clocking;
    let (models_text, temperature) = models.lines(condition);
    let connections: Vec<String> = found.ports.iter().map(|p| port_net(found, p)).collect();
    let watch = probe(found, &target.watch);

    // pin sources, each a pulse whose shape every history sets
    let mut pins = String::new();
    let mut pin_params = Vec::new();
    for pin in &found.inputs {
        let Some(&level) = target.pins.get(pin) else {
            crate::fail!("pin {pin} has no level in the state of {}", target.net)
        };
        let p = pin.to_lowercase();
        let still = history::Wave::constant(f64::from(level) * vdd);
        for (field, value) in [("v1", still.v1), ("v2", still.v2), ("td", still.delay), ("pw", still.width), ("per", still.period)] {
            pin_params.push(format!("{p}_{field}={}", number(value)));
        }
        pins.push_str(&format!(
            "Vpin_{p} {} 0 pulse({{{p}_v1}} {{{p}_v2}} {{{p}_td}} {{edge}} {{edge}} {{{p}_pw}} {{{p}_per}})\n",
            port_net(found, pin)
        ));
    }

    // strike source
    let struck = probe(found, &target.net);
    let pwl = pulse::pwl_text(settings.tau_rise, settings.tau_fall, "qamp");
    // Zero vertices through the check window make ngspice place a point every CHECK_POINTS-th
    // of it; with a coarse step cap the window would otherwise hold no point to measure.
    let comb: String = (1..=CHECK_POINTS).map(|k| format!("\n+ {{tstrike+settle_p+{k}*dcheck}} 0")).collect();
    let (polarity_text, strike) = match polarity(target.level == 1) {
        Polarity::NodeToVss => ("node to VSS", format!("Vsense sense vss 0\nIstrike {struck} sense pwl(\n+ {pwl}{comb})")),
        Polarity::VddToNode => ("VDD to node", format!("Vsense vdd sense 0\nIstrike sense {struck} pwl(\n+ {pwl}{comb})")),
    };

    // storage seeds, each its own parameter that every history sets
    let mut seed_params = Vec::new();
    let mut initial = Vec::new();
    let mut seeded: Vec<&String> = target.holds.keys().collect();
    if let Some(write) = &target.write {
        seeded.extend(write.holds.keys());
    }
    seeded.sort();
    seeded.dedup();
    for net in seeded {
        let param = format!("seed_{}", net.to_lowercase());
        let level = target.holds.get(net).copied().unwrap_or(0);
        seed_params.push(format!("{param}={}", number(f64::from(level) * vdd)));
        initial.push(format!("v({})={{{param}}}", probe(found, net)));
    }

    let fine = (number(settings.step_cap.min(1e-12)), number(settings.step_cap));
    let coarse = (number(clocking.step_cap.min(1e-12)), number(clocking.step_cap));
    let steps = |h: History| if h.clocked() { coarse.clone() } else { fine.clone() };

    // clock-to-Q of both writes through the output loop
    let mut clock_to_q = String::new();
    for write in clock_writes(found) {
        let stimulus = history::stimulus(found, &write, History::Second, settings, vdd).map_err(crate::Error)?;
        let Timing::Write { write_edge, span_end } = stimulus.timing else { unreachable!() };
        let (tstep, tmax) = coarse.clone();
        let v = values([
            ("level", write.output.to_string()),
            ("apply", apply(found, &stimulus, vdd)?),
            ("stop", number(span_end)),
            ("tstep", tstep),
            ("tmax", tmax),
            ("output", output.clone()),
            ("half", number(half)),
            ("from", number(write_edge - clocking.edge)),
            ("edge_time", number(write_edge)),
        ]);
        clock_to_q.push_str(&render(&load(decks, "qcrit_clock.ctl")?, &v)?);
        clock_to_q.push('\n');
    }

    // flip and hold tests on the check window
    let watched = target.watch_level() == 1;
    let partner_stored = target.holds.get(&target.partner).copied().map(|l| l == 1).unwrap_or(!watched);
    let output_level = target.output == 1;
    let side = |name: &str, level: bool, crossed: bool| -> String {
        // a node that stored 1 has crossed when its maximum is below mid-rail
        match (level, crossed) {
            (true, true) | (false, false) => format!("({name}_hi lt {})", number(half)),
            (true, false) | (false, true) => format!("({name}_lo gt {})", number(half)),
        }
    };
    let flipped = format!(
        "{} and {} and {}",
        side("watch", watched, true),
        side("partner", partner_stored, true),
        side("output", output_level, true)
    );
    let held = format!(
        "{} and {} and {}",
        side("watch", watched, false),
        side("partner", partner_stored, false),
        side("output", output_level, false)
    );

    // each history: its run without a strike, then its search or replay
    let mut prepare = String::new();
    let mut search = String::new();
    let mut names = Vec::new();
    for (index, &(history, fixed)) in histories.iter().enumerate() {
        let name = history.name();
        names.push(name.clone());
        let stimulus = history::stimulus(found, target, history, settings, vdd).map_err(|e| crate::Error(format!("{name}: {e}")))?;
        let applied = apply(found, &stimulus, vdd)?;
        let (tstep, tmax) = steps(history);
        let (written, written_field) = match stimulus.timing {
            Timing::Write { write_edge, .. } => (
                format!("  meas tran written find v({watch}) at={}", number(write_edge - clocking.edge)),
                " written=$&written".to_string(),
            ),
            _ => (String::new(), String::new()),
        };
        let section = match &stimulus.timing {
            Timing::Dc { stop } | Timing::Write { span_end: stop, .. } => render(
                &load(decks, "qcrit_prepare.ctl")?,
                &values([
                    ("history", name.clone()),
                    ("apply", applied.clone()),
                    ("stop", number(*stop)),
                    // the run goes a little past the span, since ngspice reads no level at its last point
                    ("run_stop", number(*stop + 10e-12)),
                    ("tstep", tstep.clone()),
                    ("tmax", tmax.clone()),
                    ("settle", settle(found, &watch, band)),
                    ("written", written.trim_start().to_string()),
                    ("written_field", written_field.clone()),
                    ("keep", keep(index)),
                    ("index", index.to_string()),
                ]),
            )?,
            Timing::Running { open } => {
                let detect = match fixed {
                    Some(periods) => render(
                        &load(decks, "qcrit_fixed.ctl")?,
                        &values([
                            ("periods", periods.to_string()),
                            ("stop", number(clocking.through(periods))),
                            ("tstep", tstep.clone()),
                            ("tmax", tmax.clone()),
                        ]),
                    )?,
                    None => detect(decks, found, clocking, &name, &tstep, &tmax)?,
                };
                let indent = |text: String| text.lines().map(|l| format!("  {l}")).collect::<Vec<_>>().join("\n");
                render(
                    &load(decks, "qcrit_steady.ctl")?,
                    &values([
                        ("history", name.clone()),
                        ("apply", applied.clone()),
                        ("detect", detect.trim_end().to_string()),
                        ("index", index.to_string()),
                        ("lead", number(clocking.lead)),
                        ("data_period", number(clocking.data_period())),
                        ("period", number(clocking.period)),
                        ("edge", number(clocking.edge)),
                        ("open", number(*open)),
                        ("toggle", number(clocking.toggle)),
                        ("span", number(settings.pre_stop)),
                        ("settle", indent(settle(found, &watch, band))),
                        ("keep", indent(keep(index))),
                        ("delay", number(super::STRIKE_DELAY)),
                    ]),
                )?
            }
        };
        prepare.push_str(&section);
        prepare.push('\n');

        let run = render(
            &load(decks, "qcrit_run.ctl")?,
            &values([
                ("tstep", tstep.clone()),
                ("tmax", tmax.clone()),
                ("watch", watch.clone()),
                ("partner", probe(found, &target.partner)),
                ("output", output.clone()),
                ("flipped", flipped.clone()),
                ("held", held.clone()),
                ("history", name.clone()),
                ("written", written),
                ("written_field", written_field),
            ]),
        )?;
        let (purpose, body) = match mode {
            Mode::Search => (
                "bisection",
                render(
                    &load(decks, "qcrit_search.ctl")?,
                    &values([
                        ("run", run),
                        ("upper", format!("{}", settings.upper)),
                        ("doublings", format!("{}", settings.doublings)),
                        ("step", format!("{}", settings.step)),
                        ("history", name.clone()),
                    ]),
                )?,
            ),
            Mode::Replay(charges) => (
                "replay",
                render(
                    &load(decks, "qcrit_replay.ctl")?,
                    &values([("run", run), ("charges", charges.iter().map(|c| format!("{c:.4}")).collect::<Vec<_>>().join(" "))]),
                )?,
            ),
        };
        search.push_str(&render(
            &load(decks, "qcrit_history.ctl")?,
            &values([
                ("history", name.clone()),
                ("purpose", purpose.to_string()),
                ("index", index.to_string()),
                ("apply", applied),
                ("body", body.trim_end().to_string()),
            ]),
        )?);
        search.push('\n');
    }

    let v = values([
        ("cell", found.cell.clone()),
        ("kind", target.kind.name().to_string()),
        ("node", target.net.clone()),
        ("level", target.level.to_string()),
        ("histories", format!("histories {}", names.join(" "))),
        ("watch", watch),
        ("models", models_text),
        ("netlist", netlist.display().to_string()),
        ("temperature", temperature),
        ("vdd", format!("{vdd}")),
        ("parked", number(settings.pre_stop)),
        ("dcheck", number(settings.check / CHECK_POINTS as f64)),
        ("edge", number(clocking.edge)),
        ("pin_params", format!(".param {}", pin_params.join(" "))),
        ("seed_params", format!(".param {}", seed_params.join(" "))),
        ("options", settings.options.clone()),
        ("pins", pins.trim_end().to_string()),
        ("connections", connections.join(" ")),
        ("output", output),
        ("load", number(settings.load)),
        ("polarity", polarity_text.to_string()),
        ("strike", strike),
        ("initial", format!(".ic {}", initial.join(" "))),
        ("clock_to_q", clock_to_q.trim_end().to_string()),
        ("settling", number(history::settling(settings, 0.0))),
        ("margin", number(settings.margin)),
        ("check", number(settings.check)),
        ("prepare", prepare.trim_end().to_string()),
        ("search", search.trim_end().to_string()),
    ]);
    render(&load(decks, "qcrit.sp")?, &v)
}

/// The detection runs of a running-clock history, which print every net at each sample.
fn detect(decks: &Path, found: &Discovery, clocking: &history::Clocking, name: &str, tstep: &str, tmax: &str) -> Result<String> {
    let mut nets: Vec<String> = found.nets.iter().map(|n| probe(found, n)).collect();
    for pin in &found.inputs {
        nets.push(port_net(found, pin));
    }
    let mut clear = String::new();
    let mut sample = String::new();
    let mut printed = String::new();
    for (i, net) in nets.iter().enumerate() {
        clear.push_str(&format!("    let last_{i} = 0\n"));
        sample.push_str(&format!(
            "      meas tran now_{i} find v({net}) at=$at\n      let change = abs(now_{i} - last_{i})\n      \
             if change > worst\n        let worst = change\n      end\n      let last_{i} = now_{i}\n"
        ));
        printed.push_str(&format!(" {net}=$&now_{i}"));
    }
    let spans = if clocking.look < clocking.limit { format!("{} {}", clocking.look, clocking.limit) } else { clocking.limit.to_string() };
    render(
        &load(decks, "qcrit_detect.ctl")?,
        &values([
            ("spans", spans),
            ("lead", number(clocking.lead)),
            ("period", number(clocking.period)),
            ("tstep", tstep.to_string()),
            ("tmax", tmax.to_string()),
            ("history", name.to_string()),
            ("clear", clear.trim_end().to_string()),
            ("first_sample", number(clocking.sample_time(0))),
            ("data_period", number(clocking.data_period())),
            ("sample", sample.trim_end().to_string()),
            ("values", printed),
            ("tolerance", number(clocking.tolerance)),
        ]),
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn strike_pulls_away_from_the_stored_level() {
        assert_eq!(polarity(true), Polarity::NodeToVss);
        assert_eq!(polarity(false), Polarity::VddToNode);
    }
}
