//! Renders the Qcrit deck of one node, state and history.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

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

fn number(x: f64) -> String {
    format!("{x:.6e}")
}

/// Deck text for one row.
#[allow(clippy::too_many_arguments)]
pub fn qcrit_deck(
    decks: &Path,
    found: &Discovery,
    target: &Target,
    condition: &Condition,
    settings: &Settings,
    models: &Models,
    netlist: &Path,
    mode: &Mode,
) -> Result<String> {
    let vdd = condition.vdd;
    let half = vdd / 2.0;
    let output = port_net(found, &found.data_output);

    let (models_text, temperature) = models.lines(condition);

    // input pins at their sensitising levels
    let mut pins = String::new();
    for pin in &found.inputs {
        let Some(&level) = target.pins.get(pin) else {
            crate::fail!("pin {pin} has no level in the state of {}", target.net)
        };
        pins.push_str(&format!("Vpin_{} {} 0 {}\n", pin.to_lowercase(), port_net(found, pin), number(level as f64 * vdd)));
    }
    let connections: Vec<String> = found.ports.iter().map(|p| port_net(found, p)).collect();

    // strike source
    let struck = probe(found, &target.net);
    let pwl = pulse::pwl_text(settings.tau_rise, settings.tau_fall, "qamp");
    let (polarity_text, strike) = match polarity(target.level == 1) {
        Polarity::NodeToVss => (
            "node to VSS",
            format!("Vsense sense vss 0\nIstrike {struck} sense pwl(\n+ {pwl})"),
        ),
        Polarity::VddToNode => (
            "VDD to node",
            format!("Vsense vdd sense 0\nIstrike sense {struck} pwl(\n+ {pwl})"),
        ),
    };

    // loop seeds, each its own parameter
    let mut seed_params = Vec::new();
    let mut initial = Vec::new();
    for (net, &level) in &target.holds {
        let param = format!("seed_{}", net.to_lowercase());
        seed_params.push(format!("{param}={}", number(level as f64 * vdd)));
        initial.push(format!("v({})={{{param}}}", probe(found, net)));
    }

    // settling of every net
    let mut settle = String::new();
    let mut nets: Vec<String> = found.nets.iter().map(|n| probe(found, n)).collect();
    for pin in &found.inputs {
        nets.push(port_net(found, pin));
    }
    for net in &nets {
        settle.push_str(&format!(
            "let moved = vecmax((abs(v({net}) - v({net})[length(time)-1]) gt {band}) * time)\nif moved > settled\n  let settled = moved\nend\n",
            band = number(0.01 * vdd)
        ));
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

    let settling = settings.settling.max(pulse::duration(settings.tau_rise, settings.tau_fall));
    let window = settling + settings.check;
    let tstep = number(settings.step_cap.min(1e-12));
    let tmax = number(settings.step_cap);

    let mut run_values = BTreeMap::new();
    run_values.insert("tstep", tstep.clone());
    run_values.insert("tmax", tmax.clone());
    let watch = probe(found, &target.watch);
    run_values.insert("watch", watch.clone());
    run_values.insert("partner", probe(found, &target.partner));
    run_values.insert("output", output.clone());
    run_values.insert("flipped", flipped);
    run_values.insert("held", held);
    let run = render(&load(decks, "qcrit_run.ctl")?, &run_values)?;

    let search = match mode {
        Mode::Search => {
            let mut v = BTreeMap::new();
            v.insert("run", run);
            v.insert("upper", format!("{}", settings.upper));
            v.insert("doublings", format!("{}", settings.doublings));
            v.insert("step", format!("{}", settings.step));
            render(&load(decks, "qcrit_search.ctl")?, &v)?
        }
        Mode::Replay(charges) => {
            let mut v = BTreeMap::new();
            v.insert("run", run);
            v.insert("charges", charges.iter().map(|c| format!("{c:.4}")).collect::<Vec<_>>().join(" "));
            render(&load(decks, "qcrit_replay.ctl")?, &v)?
        }
    };

    let mut values = BTreeMap::new();
    values.insert("cell", found.cell.clone());
    values.insert("kind", target.kind.name().to_string());
    values.insert("node", target.net.clone());
    values.insert("level", target.level.to_string());
    values.insert("watch", watch);
    values.insert("history", "first".to_string());
    values.insert("models", models_text);
    values.insert("netlist", netlist.display().to_string());
    values.insert("temperature", temperature);
    values.insert("vdd", format!("{vdd}"));
    values.insert("pre_stop", number(settings.pre_stop));
    values.insert("seed_params", format!(".param {}", seed_params.join(" ")));
    values.insert("options", settings.options.clone());
    values.insert("pins", pins.trim_end().to_string());
    values.insert("connections", connections.join(" "));
    values.insert("output", output);
    values.insert("load", number(settings.load));
    values.insert("polarity", polarity_text.to_string());
    values.insert("strike", strike);
    values.insert("initial", format!(".ic {}", initial.join(" ")));
    values.insert("tstep", tstep);
    values.insert("tmax", tmax);
    values.insert("settle", settle.trim_end().to_string());
    values.insert("window", number(window));
    values.insert("settling", number(settling));
    values.insert("search", search);
    render(&load(decks, "qcrit.sp")?, &values)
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
