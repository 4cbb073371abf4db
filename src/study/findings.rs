//! Findings: the discovered function, state group, pin attributes and arcs of each cell set
//! against the shipped Liberty of each corner, with the pin directions of the CDL and the nets
//! that upset the output and recover. Every disagreement is listed with both values.

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;

use crate::discover::function::{Arc, Function, Group, Kind};
use crate::discover::{Discovery, Role};
use crate::kit::LibertyCorner;
use crate::liberty::expr::{self, Expr};
use crate::liberty;
use crate::qcrit::table::Entry;
use crate::{fail, Result};

/// One disagreement between discovery and a shipped library.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Difference {
    pub item: String,
    pub discovered: String,
    pub shipped: String,
}

/// The shipped cell, reduced to what discovery derives.
#[derive(Debug, Clone, Default)]
pub struct Shipped {
    pub kind: String,
    pub clock_gating: Option<String>,
    pub directions: BTreeMap<String, String>,
    pub outputs: BTreeMap<String, (String, String)>,
    pub group: Option<Group>,
    pub statetable: Option<(Vec<String>, String, Vec<String>)>,
    pub attributes: BTreeMap<(String, String), String>,
    pub arcs: Vec<Arc>,
}

const GROUP_EXPRESSIONS: [&str; 6] = ["clocked_on", "next_state", "enable", "data_in", "clear", "preset"];

fn shown(value: Option<&str>) -> String {
    value.map_or_else(|| "none".to_string(), |v| v.to_string())
}

/// True when two Liberty expressions give the same truth table, after renaming the shipped
/// state variables to the discovered ones.
fn same_function(discovered: &str, shipped: &str, rename: &BTreeMap<String, String>) -> Result<bool> {
    let ours = expr::parse(discovered)?;
    let theirs = renamed(&expr::parse(shipped)?, rename);
    expr::equivalent(&ours, &theirs)
}

fn renamed(e: &Expr, rename: &BTreeMap<String, String>) -> Expr {
    let inner = |x: &Expr| Box::new(renamed(x, rename));
    match e {
        Expr::Constant(v) => Expr::Constant(*v),
        Expr::Variable(name) => Expr::Variable(rename.get(name).unwrap_or(name).clone()),
        Expr::Not(a) => Expr::Not(inner(a)),
        Expr::And(a, b) => Expr::And(inner(a), inner(b)),
        Expr::Or(a, b) => Expr::Or(inner(a), inner(b)),
        Expr::Xor(a, b) => Expr::Xor(inner(a), inner(b)),
    }
}

/// A shipped cell reduced to the attributes that discovery derives. A timing group without a
/// timing type is combinational, as Liberty defines it.
pub fn shipped(cell: &liberty::Cell) -> Shipped {
    let kind = if cell.clock_gating_integrated_cell.is_some() {
        "clock_gate".to_string()
    } else if let Some(s) = &cell.storage {
        s.group.clone()
    } else if cell.statetable.is_some() {
        "statetable".to_string()
    } else {
        "none".to_string()
    };
    let mut view = Shipped {
        kind,
        clock_gating: cell.clock_gating_integrated_cell.clone(),
        group: cell.storage.as_ref().map(|s| Group {
            kind: s.group.clone(),
            variables: s.variables.clone(),
            clocked_on: s.clocked_on.clone(),
            next_state: s.next_state.clone(),
            enable: s.enable.clone(),
            data_in: s.data_in.clone(),
            clear: s.clear.clone(),
            preset: s.preset.clone(),
            clear_preset_var1: s.clear_preset_var1.clone(),
            clear_preset_var2: s.clear_preset_var2.clone(),
        }),
        statetable: cell.statetable.as_ref().map(|t| {
            (t.inputs.clone(), t.internals.join(" "), t.rows.iter().map(|r| r.text.clone()).collect())
        }),
        ..Default::default()
    };
    for pin in &cell.pins {
        view.directions.insert(pin.name.clone(), pin.direction.clone());
        if let Some(f) = &pin.function {
            view.outputs.insert(pin.name.clone(), ("function".into(), f.clone()));
        }
        if let Some(f) = &pin.state_function {
            view.outputs.insert(pin.name.clone(), ("state_function".into(), f.clone()));
        }
        let flags = [
            ("clock", pin.clock),
            ("clock_gate_clock_pin", pin.clock_gate_clock_pin),
            ("clock_gate_enable_pin", pin.clock_gate_enable_pin),
            ("clock_gate_test_pin", pin.clock_gate_test_pin),
            ("clock_gate_out_pin", pin.clock_gate_out_pin),
        ];
        for (name, value) in flags {
            if let Some(v) = value {
                view.attributes.insert((pin.name.clone(), name.into()), v.to_string());
            }
        }
        if let Some(t) = &pin.nextstate_type {
            view.attributes.insert((pin.name.clone(), "nextstate_type".into()), t.clone());
        }
        if let Some(n) = &pin.internal_node {
            view.attributes.insert((pin.name.clone(), "internal_node".into()), n.clone());
        }
        for t in &pin.timing {
            view.arcs.push(Arc {
                pin: pin.name.clone(),
                related_pin: t.related_pin.clone(),
                timing_type: t.timing_type.clone().unwrap_or_else(|| "combinational".into()),
                timing_sense: t.timing_sense.clone(),
                when: t.when.clone(),
            });
        }
    }
    view.arcs.sort();
    view
}

fn kind_name(kind: Kind) -> &'static str {
    match kind {
        Kind::Ff => "ff",
        Kind::Latch => "latch",
        Kind::ClockGate => "clock_gate",
        Kind::Storage => "storage",
    }
}

/// Compares one cell with its shipped form.
pub fn compare(found: &Discovery, shipped: &Shipped) -> Result<Vec<Difference>> {
    let f: &Function = &found.function;
    let mut out = Vec::new();
    let mut differ = |item: String, discovered: String, shipped: String| {
        out.push(Difference { item, discovered, shipped });
    };

    // kind and clock gating
    if kind_name(f.kind) != shipped.kind {
        differ("kind".into(), kind_name(f.kind).into(), shipped.kind.clone());
    }
    if f.clock_gating != shipped.clock_gating {
        differ("clock_gating_integrated_cell".into(), shown(f.clock_gating.as_deref()), shown(shipped.clock_gating.as_deref()));
    }

    // state variables
    let mut rename = BTreeMap::new();
    if let (Some(g), Some(theirs)) = (&f.group, &shipped.group) {
        for (ours, theirs) in g.variables.iter().zip(&theirs.variables) {
            rename.insert(theirs.clone(), ours.clone());
        }
    }

    // pin directions
    let mut directions: BTreeMap<String, String> = BTreeMap::new();
    for p in &found.inputs {
        directions.insert(p.clone(), "input".into());
    }
    for p in &found.outputs {
        directions.insert(p.clone(), "output".into());
    }
    if let Some(node) = &f.internal_node {
        directions.insert(node.clone(), "internal".into());
    }
    let pins: BTreeSet<&String> = directions.keys().chain(shipped.directions.keys()).collect();
    for pin in pins {
        let ours = directions.get(pin).map(String::as_str);
        let theirs = shipped.directions.get(pin).map(String::as_str);
        if ours != theirs {
            differ(format!("pin {pin} direction"), shown(ours), shown(theirs));
        }
    }

    // output functions
    let outputs: BTreeSet<&String> = f.outputs.iter().map(|o| &o.pin).chain(shipped.outputs.keys()).collect();
    for pin in outputs {
        let ours = f.outputs.iter().find(|o| &o.pin == pin);
        let theirs = shipped.outputs.get(pin);
        match (ours, theirs) {
            (Some(o), Some((attribute, value))) => {
                if &o.attribute != attribute {
                    differ(format!("pin {pin} function attribute"), o.attribute.clone(), attribute.clone());
                }
                if !same_function(&o.value, value, &rename)? {
                    differ(format!("pin {pin} {}", o.attribute), o.value.clone(), value.clone());
                }
            }
            (Some(o), None) => differ(format!("pin {pin} {}", o.attribute), o.value.clone(), "none".into()),
            (None, Some((attribute, value))) => differ(format!("pin {pin} {attribute}"), "none".into(), value.clone()),
            (None, None) => {}
        }
    }

    // ff or latch group
    match (&f.group, &shipped.group) {
        (Some(g), Some(theirs)) => {
            if g.kind != theirs.kind {
                differ("state group".into(), g.kind.clone(), theirs.kind.clone());
            }
            for ((name, value), (_, shipped_value)) in g.fields().into_iter().zip(theirs.fields()) {
                let agree = match (value, shipped_value) {
                    (None, None) => true,
                    (Some(a), Some(b)) if GROUP_EXPRESSIONS.contains(&name) => same_function(a, b, &rename)?,
                    (Some(a), Some(b)) => a == b,
                    _ => false,
                };
                if !agree {
                    differ(format!("{} {name}", g.kind), shown(value.map(String::as_str)), shown(shipped_value.map(String::as_str)));
                }
            }
        }
        (Some(g), None) => differ("state group".into(), g.kind.clone(), "none".into()),
        (None, Some(theirs)) => differ("state group".into(), "none".into(), theirs.kind.clone()),
        (None, None) => {}
    }

    // statetable, compared row by row once every dash is expanded
    match (&f.statetable, &shipped.statetable) {
        (Some(t), Some((inputs, internal, rows))) => {
            if &t.internal != internal {
                differ("statetable internal node".into(), t.internal.clone(), internal.clone());
            }
            let ours = expand_statetable(&t.inputs, &t.rows)?;
            let theirs = expand_statetable(inputs, rows)?;
            if ours != theirs {
                differ("statetable".into(), t.rows.join(", "), rows.join(", "));
            }
        }
        (Some(t), None) => differ("statetable".into(), t.rows.join(", "), "none".into()),
        (None, Some((_, _, rows))) => differ("statetable".into(), "none".into(), rows.join(", ")),
        (None, None) => {}
    }

    // pin attributes
    let mut attributes: BTreeMap<(String, String), String> = BTreeMap::new();
    for a in &f.attributes {
        if a.name != "direction" {
            attributes.insert((a.pin.clone(), a.name.clone()), a.value.clone());
        }
    }
    let keys: BTreeSet<&(String, String)> = attributes.keys().chain(shipped.attributes.keys()).collect();
    for key in keys {
        let ours = attributes.get(key).map(String::as_str);
        let theirs = shipped.attributes.get(key).map(String::as_str);
        if ours != theirs {
            differ(format!("pin {} {}", key.0, key.1), shown(ours), shown(theirs));
        }
    }

    // arcs, matched by pin, related pin and timing type
    let key = |a: &Arc| (a.pin.clone(), a.related_pin.clone(), a.timing_type.clone());
    let mut theirs: BTreeMap<(String, String, String), Vec<&Arc>> = BTreeMap::new();
    for a in &shipped.arcs {
        theirs.entry(key(a)).or_default().push(a);
    }
    let mut ours: BTreeMap<(String, String, String), Vec<&Arc>> = BTreeMap::new();
    for a in &f.arcs {
        ours.entry(key(a)).or_default().push(a);
    }
    let keys: BTreeSet<&(String, String, String)> = ours.keys().chain(theirs.keys()).collect();
    for k in keys {
        let name = format!("arc {} from {} {}", k.0, k.1, k.2);
        let mine = ours.get(k).cloned().unwrap_or_default();
        let shipped_arcs = theirs.get(k).cloned().unwrap_or_default();
        if mine.is_empty() {
            for a in shipped_arcs {
                differ(name.clone(), "none".into(), arc_text(a));
            }
            continue;
        }
        if shipped_arcs.is_empty() {
            for a in mine {
                differ(name.clone(), arc_text(a), "none".into());
            }
            continue;
        }
        let mut matched = BTreeSet::new();
        for a in &mine {
            let mut found_one = false;
            for (j, b) in shipped_arcs.iter().enumerate() {
                if !matched.contains(&j) && same_arc(a, b)? {
                    matched.insert(j);
                    found_one = true;
                    break;
                }
            }
            if !found_one {
                let closest = shipped_arcs.iter().enumerate().find(|(j, _)| !matched.contains(j));
                match closest {
                    Some((j, b)) => {
                        matched.insert(j);
                        differ(name.clone(), arc_text(a), arc_text(b));
                    }
                    None => differ(name.clone(), arc_text(a), "none".into()),
                }
            }
        }
        for (j, b) in shipped_arcs.iter().enumerate() {
            if !matched.contains(&j) {
                differ(name.clone(), "none".into(), arc_text(b));
            }
        }
    }
    out.sort();
    Ok(out)
}

fn same_arc(a: &Arc, b: &Arc) -> Result<bool> {
    if a.timing_sense != b.timing_sense {
        return Ok(false);
    }
    match (&a.when, &b.when) {
        (None, None) => Ok(true),
        (Some(x), Some(y)) => same_function(x, y, &BTreeMap::new()),
        _ => Ok(false),
    }
}

fn arc_text(a: &Arc) -> String {
    let mut parts = vec![a.timing_type.clone()];
    if let Some(s) = &a.timing_sense {
        parts.push(s.clone());
    }
    if let Some(w) = &a.when {
        parts.push(format!("when {w}"));
    }
    parts.join(", ")
}

/// Every full input vector of a statetable with its next value, keyed by input name so that
/// two tables with their inputs in another order still compare.
fn expand_statetable(inputs: &[String], rows: &[String]) -> Result<BTreeMap<Vec<(String, char)>, String>> {
    let mut out = BTreeMap::new();
    for row in rows {
        let fields: Vec<&str> = row.split(':').map(str::trim).collect();
        let [given, _, next] = fields.as_slice() else {
            fail!("statetable row {row:?} has no input, state and next fields");
        };
        let levels: Vec<&str> = given.split_whitespace().collect();
        if levels.len() != inputs.len() {
            fail!("statetable row {row:?} has {} inputs, the table names {}", levels.len(), inputs.len());
        }
        let mut vectors: Vec<Vec<(String, char)>> = vec![Vec::new()];
        for (name, level) in inputs.iter().zip(levels) {
            let choices: Vec<char> = match level {
                "L" => vec!['L'],
                "H" => vec!['H'],
                "-" => vec!['L', 'H'],
                other => fail!("statetable row {row:?}: input level {other} is not L, H or -"),
            };
            vectors = vectors
                .into_iter()
                .flat_map(|v| {
                    choices.iter().map(move |&c| {
                        let mut w = v.clone();
                        w.push((name.clone(), c));
                        w
                    })
                })
                .collect();
        }
        for mut v in vectors {
            v.sort();
            if let Some(previous) = out.insert(v.clone(), next.to_string()) {
                if previous != *next {
                    fail!("statetable rows give {previous} and {next} for one input vector");
                }
            }
        }
    }
    Ok(out)
}

/// Rows of the Qcrit tables of one kind, upset or glitch, for nets that recover.
pub fn struck_rows<'a>(tables: &'a [Entry], cell: &str, kind: &str) -> Vec<&'a Entry> {
    tables.iter().filter(|e| e.cell == cell && e.kind == kind).collect()
}

/// The least Qcrit of each upsetting net of one cell, with the row that gives it; ties keep
/// the first row in table order.
pub fn least_per_net<'a>(rows: &[&'a Entry]) -> Vec<(&'a Entry, f64)> {
    let mut best: BTreeMap<&str, (&Entry, f64)> = BTreeMap::new();
    for e in rows {
        let Ok(v) = &e.result else { continue };
        match best.get(e.node.as_str()) {
            Some((_, q)) if *q <= v.charge => {}
            _ => {
                best.insert(e.node.as_str(), (e, v.charge));
            }
        }
    }
    let mut out: Vec<(&Entry, f64)> = best.into_values().collect();
    out.sort_by(|a, b| a.1.total_cmp(&b.1).then_with(|| a.0.node.cmp(&b.0.node)));
    out
}

/// Everything the report draws on.
pub struct Sources<'a> {
    /// The run that made the report, named in its first paragraph.
    pub run: &'a str,
    pub cells: &'a [Discovery],
    /// Each Liberty corner with the shipped form of every cell.
    pub corners: Vec<(LibertyCorner, BTreeMap<String, Shipped>)>,
    /// Per cell, the disagreements between the CDL's `*.PININFO` and discovery.
    pub pininfo: BTreeMap<String, Vec<String>>,
    /// Qcrit tables, each with the name it is shown by.
    pub tables: Vec<(String, Vec<Entry>)>,
}

/// A cell of a markdown table: pipes escaped and emphasis characters kept literal.
fn cell_text(text: &str) -> String {
    format!("`{}`", text.replace('|', "\\|"))
}

pub fn report(sources: &Sources) -> Result<String> {
    let mut r = String::new();
    let corner_names: Vec<String> =
        sources.corners.iter().map(|(c, _)| format!("{} (`{}`)", c.name, c.library)).collect();
    writeln!(r, "# Findings against the shipped Liberty\n").unwrap();
    writeln!(
        r,
        "This file is written by `nipcharge findings` ({}). It sets the function, state group, pin attributes and \
         timing arcs that discovery derives from the kit's SPICE netlist against the shipped library of each Liberty \
         corner: {}. Expressions are compared by their truth tables, so `(SCE*SCD)+(!SCE*D)` and `D*!SCE+SCD*SCE` \
         agree. Arcs are matched by pin, related pin and timing type; a shipped arc without a timing type is \
         combinational. Every disagreement is listed with both values, and neither side is changed to meet the other.\n",
        sources.run,
        corner_names.join(", ")
    )
    .unwrap();

    // differences per cell and corner
    let mut differences: BTreeMap<(String, String), Vec<Difference>> = BTreeMap::new();
    for found in sources.cells {
        for (corner, cells) in &sources.corners {
            let Some(shipped) = cells.get(&found.cell) else {
                fail!("{}: the {} library holds no cell {}", corner.library, corner.name, found.cell);
            };
            differences.insert((found.cell.clone(), corner.name.to_string()), compare(found, shipped)?);
        }
    }

    // summary
    writeln!(r, "## Summary\n").unwrap();
    let mut head = "| Cell | Kind | Arcs |".to_string();
    let mut rule = "|---|---|---|".to_string();
    for (c, _) in &sources.corners {
        write!(head, " Disagreements at {} |", c.name).unwrap();
        rule.push_str("---|");
    }
    writeln!(r, "{head}\n{rule}").unwrap();
    for found in sources.cells {
        write!(r, "| {} | {} | {} |", found.cell, kind_name(found.function.kind), found.function.arcs.len()).unwrap();
        for (c, _) in &sources.corners {
            write!(r, " {} |", differences[&(found.cell.clone(), c.name.to_string())].len()).unwrap();
        }
        writeln!(r).unwrap();
    }
    writeln!(r).unwrap();

    // each cell
    for found in sources.cells {
        let f = &found.function;
        writeln!(r, "## {}\n", found.cell).unwrap();
        let roles: Vec<String> = found.pins.iter().map(|p| format!("{} {}", p.pin, role_text(p.role))).collect();
        if roles.is_empty() {
            writeln!(r, "Discovery gives a {} and no input pins.", kind_text(f.kind)).unwrap();
        } else {
            writeln!(r, "Discovery gives a {} with pins {}.", kind_text(f.kind), roles.join(", ")).unwrap();
        }
        let mut facts = Vec::new();
        for o in &f.outputs {
            facts.push(format!("{} of {} is {}", o.attribute, o.pin, cell_text(&o.value)));
        }
        if let Some(g) = &f.group {
            for (name, value) in g.fields() {
                if let Some(v) = value {
                    facts.push(format!("{name} is {}", cell_text(v)));
                }
            }
        }
        if let Some(kind) = &f.clock_gating {
            facts.push(format!("clock_gating_integrated_cell is {}", cell_text(kind)));
        }
        if let Some(t) = &f.statetable {
            facts.push(format!("statetable over {} gives {} rows {}", t.inputs.join(" "), t.internal, cell_text(&t.rows.join(", "))));
        }
        if !facts.is_empty() {
            writeln!(r, "The {}.", facts.join(", the ")).unwrap();
        }
        writeln!(r).unwrap();

        // arcs with their agreement per corner
        let mut head = "| Pin | Related pin | Timing type | Sense | When |".to_string();
        let mut rule = "|---|---|---|---|---|".to_string();
        for (c, _) in &sources.corners {
            write!(head, " {} |", c.name).unwrap();
            rule.push_str("---|");
        }
        writeln!(r, "{head}\n{rule}").unwrap();
        for a in &f.arcs {
            write!(
                r,
                "| {} | {} | {} | {} | {} |",
                a.pin,
                a.related_pin,
                a.timing_type,
                a.timing_sense.as_deref().unwrap_or(""),
                a.when.as_deref().map(cell_text).unwrap_or_default()
            )
            .unwrap();
            let name = format!("arc {} from {} {}", a.pin, a.related_pin, a.timing_type);
            for (c, _) in &sources.corners {
                let list = &differences[&(found.cell.clone(), c.name.to_string())];
                let agrees = !list.iter().any(|d| d.item == name && d.discovered == arc_text(a));
                write!(r, " {} |", if agrees { "agrees" } else { "differs" }).unwrap();
            }
            writeln!(r).unwrap();
        }
        writeln!(r).unwrap();

        // disagreements, merged over the corners that share them
        let mut merged: BTreeMap<Difference, Vec<&str>> = BTreeMap::new();
        for (c, _) in &sources.corners {
            for d in &differences[&(found.cell.clone(), c.name.to_string())] {
                merged.entry(d.clone()).or_default().push(c.name);
            }
        }
        if merged.is_empty() {
            writeln!(r, "Discovery and the shipped libraries agree at every corner.\n").unwrap();
        } else {
            writeln!(r, "| Item | Discovered | Shipped | Corners |\n|---|---|---|---|").unwrap();
            for (d, corners) in &merged {
                writeln!(r, "| {} | {} | {} | {} |", d.item, cell_text(&d.discovered), cell_text(&d.shipped), corners.join(" ")).unwrap();
            }
            writeln!(r).unwrap();
        }
    }

    // CDL
    writeln!(r, "## Pin directions against the CDL\n").unwrap();
    writeln!(
        r,
        "The CDL netlist gives each port's direction on its `*.PININFO` line. Discovery derives them from the \
         transistors alone, a port on a channel being an output and a port on gates only an input.\n"
    )
    .unwrap();
    writeln!(r, "| Cell | Inputs | Outputs | Disagreements |\n|---|---|---|---|").unwrap();
    for found in sources.cells {
        let Some(list) = sources.pininfo.get(&found.cell) else {
            fail!("{}: no *.PININFO comparison was given", found.cell);
        };
        let text = if list.is_empty() { "none".to_string() } else { list.join("; ") };
        writeln!(r, "| {} | {} | {} | {} |", found.cell, found.inputs.join(" "), found.outputs.join(" "), text).unwrap();
    }
    writeln!(r).unwrap();

    // nets that upset the output and recover
    writeln!(r, "## Nets that upset the output and recover\n").unwrap();
    let names: Vec<String> = sources.tables.iter().map(|(n, _)| format!("`{n}`")).collect();
    writeln!(
        r,
        "The storage scan strikes every internal net. A net that upsets the output but is driven back by its own \
         gate is no storage node, but it is a soft-error target, so it has rows of kind upset in the Qcrit table. \
         A net whose strike takes a clock gate's output across mid-rail for a moment has rows of kind glitch, \
         since that spurious edge clocks every register behind the gate. Below is the least Qcrit of each such \
         net and kind, from {}.\n",
        names.join(" and ")
    )
    .unwrap();
    writeln!(r, "| Cell | Net | Kind | Level | Pins | History | Corner | Least Qcrit (fC) |\n|---|---|---|---|---|---|---|---|").unwrap();
    let all: Vec<Entry> = sources.tables.iter().flat_map(|(_, t)| t.iter().cloned()).collect();
    let mut without = Vec::new();
    for found in sources.cells {
        if all.iter().all(|e| e.cell != found.cell) {
            without.push(found.cell.clone());
            continue;
        }
        let least = ["upset", "glitch"].iter().flat_map(|kind| least_per_net(&struck_rows(&all, &found.cell, kind)));
        for (e, q) in least {
            writeln!(
                r,
                "| {} | {} | {} | {} | {} | {} | {} {} C {} V | {:.2} |",
                e.cell,
                e.node,
                e.kind,
                e.state,
                e.pins,
                e.history,
                e.corner,
                crate::qcrit::table::compact(e.temperature),
                crate::qcrit::table::compact(e.vdd),
                q
            )
            .unwrap();
        }
    }
    writeln!(r).unwrap();
    if !without.is_empty() {
        writeln!(r, "No table given holds {}, so their upsetting nets are not listed here.\n", without.join(", ")).unwrap();
    }
    Ok(r)
}

fn kind_text(kind: Kind) -> &'static str {
    match kind {
        Kind::Ff => "flip-flop",
        Kind::Latch => "latch",
        Kind::ClockGate => "clock gate",
        Kind::Storage => "storage loop with no clock pin",
    }
}

fn role_text(role: Role) -> &'static str {
    match role {
        Role::Clock => "clock",
        Role::Data => "data",
        Role::ScanSelect => "scan select",
        Role::ScanData => "scan data",
        Role::Set => "set",
        Role::Reset => "reset",
        Role::Other => "unused",
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::discover::discover;
    use crate::kit::tests::kit;
    use crate::liberty::Library;
    use crate::netlist::spice::read_cell;
    use crate::qcrit::table::Value;

    fn flip_flop() -> (Discovery, Shipped) {
        let kit = kit();
        let found = discover(&read_cell(&kit.stdcell_spice(), "sg13g2_dfrbp_1").unwrap()).unwrap();
        let library = Library::read(&kit.stdcell_liberty("sg13g2_stdcell_typ_1p20V_25C")).unwrap();
        let view = shipped(library.cell("sg13g2_dfrbp_1").unwrap());
        (found, view)
    }

    fn items(list: &[Difference]) -> Vec<(&str, &str, &str)> {
        list.iter().map(|d| (d.item.as_str(), d.discovered.as_str(), d.shipped.as_str())).collect()
    }

    #[test]
    fn kit_flip_flop_agrees_with_its_shipped_cell() {
        let (found, view) = flip_flop();
        assert_eq!(compare(&found, &view).unwrap(), Vec::new());
    }

    #[test]
    fn swapped_sense_is_listed_from_either_side() {
        let (found, view) = flip_flop();
        let target = |a: &Arc| a.pin == "Q" && a.related_pin == "RESET_B";

        let mut shipped_side = view.clone();
        shipped_side.arcs.iter_mut().filter(|a| target(a)).for_each(|a| a.timing_sense = Some("negative_unate".into()));
        assert_eq!(
            items(&compare(&found, &shipped_side).unwrap()),
            [("arc Q from RESET_B clear", "clear, positive_unate", "clear, negative_unate")]
        );

        let mut discovered_side = found.clone();
        discovered_side.function.arcs.iter_mut().filter(|a| target(a)).for_each(|a| a.timing_sense = Some("negative_unate".into()));
        assert_eq!(
            items(&compare(&discovered_side, &view).unwrap()),
            [("arc Q from RESET_B clear", "clear, negative_unate", "clear, positive_unate")]
        );
    }

    #[test]
    fn arcs_missing_on_either_side_are_listed() {
        let (found, view) = flip_flop();
        let recovery = |a: &Arc| a.timing_type == "recovery_rising";

        let mut fewer = found.clone();
        fewer.function.arcs.retain(|a| !recovery(a));
        assert_eq!(items(&compare(&fewer, &view).unwrap()), [("arc RESET_B from CLK recovery_rising", "none", "recovery_rising")]);

        let mut shipped_fewer = view.clone();
        shipped_fewer.arcs.retain(|a| !recovery(a));
        assert_eq!(
            items(&compare(&found, &shipped_fewer).unwrap()),
            [("arc RESET_B from CLK recovery_rising", "recovery_rising", "none")]
        );
    }

    #[test]
    fn group_expressions_compare_by_truth_table() {
        let (mut found, mut view) = flip_flop();
        found.function.group.as_mut().unwrap().next_state = Some("(D*D)+0".into());
        assert_eq!(compare(&found, &view).unwrap(), Vec::new());

        found.function.group.as_mut().unwrap().next_state = Some("!D".into());
        assert_eq!(items(&compare(&found, &view).unwrap()), [("ff next_state", "!D", "D")]);

        // shipped state variables under other names
        found.function.group.as_mut().unwrap().next_state = Some("D".into());
        view.group.as_mut().unwrap().variables = ["STATE".into(), "STATE_N".into()];
        view.outputs.insert("Q".into(), ("function".into(), "STATE".into()));
        view.outputs.insert("Q_N".into(), ("function".into(), "STATE_N".into()));
        assert_eq!(compare(&found, &view).unwrap(), Vec::new());
        view.outputs.insert("Q".into(), ("function".into(), "STATE_N".into()));
        assert_eq!(items(&compare(&found, &view).unwrap()), [("pin Q function", "IQ", "STATE_N")]);
    }

    #[test]
    fn garbled_shipped_expression_fails() {
        let (found, mut view) = flip_flop();
        view.group.as_mut().unwrap().clear = Some("!(RESET_B".into());
        let err = compare(&found, &view).unwrap_err();
        assert!(err.0.contains("!(RESET_B"), "{err}");
    }

    #[test]
    fn statetable_dashes_expand_and_inputs_may_reorder() {
        let inputs: Vec<String> = ["CLK", "EN"].iter().map(|s| s.to_string()).collect();
        let short = expand_statetable(&inputs, &["L - : - : H".into(), "H - : - : N".into()]).unwrap();
        assert_eq!(short.len(), 4);
        let reordered: Vec<String> = ["EN", "CLK"].iter().map(|s| s.to_string()).collect();
        let long = expand_statetable(
            &reordered,
            &["L L : - : H".into(), "H L : - : H".into(), "L H : - : N".into(), "H H : - : N".into()],
        )
        .unwrap();
        assert_eq!(short, long);
    }

    #[test]
    fn garbled_statetable_rows_fail() {
        let inputs: Vec<String> = ["CLK", "EN"].iter().map(|s| s.to_string()).collect();
        for (row, says) in [
            ("L L : H", "no input, state and next fields"),
            ("L : - : H", "has 1 inputs"),
            ("L X : - : H", "X is not L, H or -"),
        ] {
            let err = expand_statetable(&inputs, &[row.to_string()]).unwrap_err();
            assert!(err.0.contains(says), "{row}: {err}");
        }
        let err = expand_statetable(&inputs, &["L - : - : H".into(), "L L : - : L".into()]).unwrap_err();
        assert!(err.0.contains("give H and L"), "{err}");
    }

    fn upset(node: &str, charge: f64) -> Entry {
        let mut e = crate::qcrit::table::tests::entry(Ok(Value { charge, step: 0.1, iterations: 12 }));
        e.node = node.into();
        e.kind = "upset".into();
        e
    }

    #[test]
    fn upset_and_glitch_rows_of_one_net_stay_apart() {
        let mut glitch = upset("a", 10.0);
        glitch.kind = "glitch".into();
        let rows = vec![upset("a", 30.0), glitch];
        let cell = rows[0].cell.clone();
        let least = |kind: &str| least_per_net(&struck_rows(&rows, &cell, kind)).iter().map(|(_, q)| *q).collect::<Vec<_>>();
        assert_eq!(least("upset"), [30.0]);
        assert_eq!(least("glitch"), [10.0]);
        assert!(struck_rows(&rows, "nokit_cell", "upset").is_empty());
    }

    #[test]
    fn least_charge_per_net_in_either_order() {
        for rows in [vec![upset("a", 30.0), upset("a", 20.0), upset("b", 25.0)], vec![upset("b", 25.0), upset("a", 20.0), upset("a", 30.0)]] {
            let refs: Vec<&Entry> = rows.iter().collect();
            let least: Vec<(&str, f64)> = least_per_net(&refs).iter().map(|(e, q)| (e.node.as_str(), *q)).collect();
            assert_eq!(least, [("a", 20.0), ("b", 25.0)]);
        }
    }

    #[test]
    fn report_needs_every_source() {
        let (found, view) = flip_flop();
        let cells = [found];
        let corner = crate::kit::LIBERTY_CORNERS[0];
        let corners = || vec![(corner, BTreeMap::from([("sg13g2_dfrbp_1".to_string(), view.clone())]))];
        let pininfo = BTreeMap::from([("sg13g2_dfrbp_1".to_string(), Vec::new())]);

        let text = report(&Sources { run: "a unit test", cells: &cells, corners: corners(), pininfo: pininfo.clone(), tables: Vec::new() }).unwrap();
        assert!(text.contains("agree at every corner"));
        assert!(text.contains("No table given holds sg13g2_dfrbp_1"));

        let err = report(&Sources { run: "", cells: &cells, corners: vec![(corner, BTreeMap::new())], pininfo: pininfo.clone(), tables: Vec::new() })
            .unwrap_err();
        assert!(err.0.contains("holds no cell sg13g2_dfrbp_1"), "{err}");
        let err = report(&Sources { run: "", cells: &cells, corners: corners(), pininfo: BTreeMap::new(), tables: Vec::new() }).unwrap_err();
        assert!(err.0.contains("no *.PININFO comparison"), "{err}");
    }

    /// The report on kit cells against the typical library, with the CDL's pin directions.
    fn kit_report(names: &[&str]) -> String {
        let kit = kit();
        let library = Library::read(&kit.stdcell_liberty("sg13g2_stdcell_typ_1p20V_25C")).unwrap();
        let mut cells = Vec::new();
        let mut shipped_cells = BTreeMap::new();
        let mut pininfo = BTreeMap::new();
        for &cell in names {
            let found = discover(&read_cell(&kit.stdcell_spice(), cell).unwrap()).unwrap();
            shipped_cells.insert(cell.to_string(), shipped(library.cell(cell).unwrap()));
            let (_, info) = crate::netlist::cdl::read_cell(&kit.stdcell_cdl(), cell).unwrap();
            let rails = [found.vdd.clone(), found.vss.clone()];
            pininfo.insert(cell.to_string(), crate::netlist::cdl::direction_mismatches(&info, &found.inputs, &found.outputs, &rails));
            cells.push(found);
        }
        let corners = vec![(crate::kit::LIBERTY_CORNERS[0], shipped_cells)];
        report(&Sources { run: "a unit test", cells: &cells, corners, pininfo, tables: Vec::new() }).unwrap()
    }

    #[test]
    fn report_names_the_kind_of_a_clock_gate() {
        let text = kit_report(&["sg13g2_slgcp_1"]);
        assert!(text.contains("Discovery gives a clock gate with pins CLK clock, GATE data, SCE data."), "{text}");
    }

    #[test]
    fn report_names_the_kind_of_a_flip_flop_a_latch_and_a_bare_loop() {
        let text = kit_report(&["sg13g2_dfrbp_1", "sg13g2_dlhrq_1"]);
        assert!(text.contains("Discovery gives a flip-flop with pins CLK clock, D data, RESET_B reset."), "{text}");
        assert!(text.contains("Discovery gives a latch with pins D data, GATE clock, RESET_B reset."), "{text}");

        // a hand netlist has no shipped cell, so an empty one stands in for it
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/discovery/cross_coupled.sp");
        let cells = [discover(&read_cell(&path, "cross_coupled").unwrap()).unwrap()];
        let corners = vec![(crate::kit::LIBERTY_CORNERS[0], BTreeMap::from([("cross_coupled".to_string(), Shipped::default())]))];
        let pininfo = BTreeMap::from([("cross_coupled".to_string(), Vec::new())]);
        let text = report(&Sources { run: "a unit test", cells: &cells, corners, pininfo, tables: Vec::new() }).unwrap();
        assert!(text.contains("Discovery gives a storage loop with no clock pin and no input pins."), "{text}");
    }
}
