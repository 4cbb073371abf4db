//! The writer turns a characterised cell model into a Liberty cell group in the header's units,
//! and the merger puts the per-cell groups of one corner under the header of the shipped library.
//! Each table names the shipped template of its variables and sizes where one exists, and
//! otherwise one of ours named after its family and sizes (`nipcharge_delay_8x7`), which the
//! merger defines from the first table that names it. Every table writes its own indices, so a
//! template only gives the shape.

use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::path::Path;

use super::expr;
use super::model::{CellModel, NamedTable, PinModel, PowerModel, TimingModel};
use super::read::{self, Group, Value};
use super::{Header, Library, Scales, AREA_UNIT, POWER_TABLES, TIMING_TABLES};
use crate::discover::function::Statetable;
use crate::{fail, Error, Result};

/// A template family of our own: its name part, whether it is a power template, and its
/// variables.
struct Family {
    name: &'static str,
    power: bool,
    variable_1: &'static str,
    variable_2: Option<&'static str>,
}

const FAMILIES: [Family; 5] = [
    Family { name: "delay", power: false, variable_1: "input_net_transition", variable_2: Some("total_output_net_capacitance") },
    Family { name: "constraint", power: false, variable_1: "constrained_pin_transition", variable_2: Some("related_pin_transition") },
    Family { name: "pulse", power: false, variable_1: "constrained_pin_transition", variable_2: None },
    Family { name: "power", power: true, variable_1: "input_transition_time", variable_2: Some("total_output_net_capacitance") },
    Family { name: "passive", power: true, variable_1: "input_transition_time", variable_2: None },
];

const PREFIX: &str = "nipcharge_";

/// Header attributes that describe the shipped file rather than ours.
const DROPPED: [&str; 3] = ["comment", "date", "revision"];

/// One `cell (NAME) { ... }` group in the header's units, indented as inside a library.
pub fn write_cell(model: &CellModel, header: &Header) -> Result<String> {
    let scales = header.scales()?;
    let within = |e: Error| Error(format!("cell {}: {e}", model.cell));
    if let Some(group) = &model.group {
        if let Some(kind) = &model.clock_gating_integrated_cell {
            return Err(within(Error(format!("is a clock gate, {kind}, but holds storage group {}", group.kind))));
        }
        if model.statetable.is_some() {
            return Err(within(Error(format!("holds a statetable beside storage group {}; a cell takes one of them", group.kind))));
        }
    }
    names_known(model).map_err(within)?;
    let mut out = String::new();
    let _ = writeln!(out, "  cell ({}) {{", model.cell);

    positive("area", model.area).map_err(within)?;
    let _ = writeln!(out, "    area : {};", number(model.area / AREA_UNIT));

    // leakage, the cell's mean first
    let means: Vec<_> = model.leakage.iter().filter(|l| l.when.is_none()).collect();
    match means.as_slice() {
        [] => {}
        [mean] => {
            let _ = writeln!(out, "    cell_leakage_power : {};", number(finite("leakage", mean.watts).map_err(within)? / scales.leakage));
        }
        _ => return Err(within(Error(format!("{} leakage values have no when", means.len())))),
    }
    if let Some(kind) = &model.clock_gating_integrated_cell {
        clock_gating_known(kind).map_err(within)?;
        let _ = writeln!(out, "    clock_gating_integrated_cell : {};", quoted(kind));
    }
    for state in model.leakage.iter().filter(|l| l.when.is_some()) {
        let watts = finite("leakage", state.watts).map_err(within)?;
        let _ = writeln!(out, "    leakage_power () {{");
        let _ = writeln!(out, "      value : {};", number(watts / scales.leakage));
        let _ = writeln!(out, "      when : {};", quoted(state.when.as_deref().unwrap_or_default()));
        let _ = writeln!(out, "    }}");
    }

    if let Some(group) = &model.group {
        if !["ff", "latch"].contains(&group.kind.as_str()) {
            return Err(within(Error(format!("storage group {} is neither ff nor latch", group.kind))));
        }
        let _ = writeln!(out, "    {} ({}, {}) {{", group.kind, group.variables[0], group.variables[1]);
        for (name, value) in group.fields() {
            if let Some(value) = value {
                let _ = writeln!(out, "      {name} : {};", quoted(value));
            }
        }
        let _ = writeln!(out, "    }}");
    }
    if let Some(table) = &model.statetable {
        write_statetable(&mut out, table).map_err(within)?;
    }

    for pin in &model.pins {
        write_pin(&mut out, pin, header, &scales).map_err(|e| within(Error(format!("pin {}: {e}", pin.name))))?;
    }
    out.push_str("  }\n");
    Ok(out)
}

/// Integrated clock gate kinds that Liberty defines, as base and control.
const CLOCK_GATING: [&str; 4] = ["latch_posedge", "latch_negedge", "none_posedge", "none_negedge"];
const CLOCK_GATING_CONTROL: [&str; 5] = ["", "_precontrol", "_postcontrol", "_precontrol_obs", "_postcontrol_obs"];

fn clock_gating_known(kind: &str) -> Result<()> {
    let known = CLOCK_GATING.iter().any(|base| kind.strip_prefix(base).is_some_and(|rest| CLOCK_GATING_CONTROL.contains(&rest)));
    if !known {
        fail!("clock_gating_integrated_cell {kind} is none that Liberty defines")
    }
    Ok(())
}

/// Row symbols of a statetable: input levels and edges, and node states.
const STATE_INPUTS: [&str; 7] = ["L", "H", "-", "R", "F", "~R", "~F"];
const STATE_CURRENT: [&str; 5] = ["L", "H", "-", "L/H", "H/L"];
const STATE_NEXT: [&str; 7] = ["L", "H", "-", "L/H", "H/L", "N", "X"];

/// The rows of a statetable with their fields checked and single-spaced.
fn statetable_rows(table: &Statetable) -> Result<Vec<String>> {
    if table.rows.is_empty() {
        fail!("statetable of {} has no row", table.internal)
    }
    let mut rows = Vec::new();
    for row in &table.rows {
        let fields: Vec<Vec<&str>> = row.split(':').map(|f| f.split_whitespace().collect()).collect();
        let [input, current, next] = fields.as_slice() else {
            fail!("statetable row \"{row}\" must have three fields split by ':'")
        };
        if input.len() != table.inputs.len() || current.len() != 1 || next.len() != 1 {
            fail!(
                "statetable row \"{row}\" has {} input, {} current and {} next fields, but the table has {} inputs and one node",
                input.len(),
                current.len(),
                next.len(),
                table.inputs.len()
            )
        }
        let symbols = [(input, &STATE_INPUTS[..]), (current, &STATE_CURRENT[..]), (next, &STATE_NEXT[..])];
        for (field, known) in symbols {
            if let Some(bad) = field.iter().find(|s| !known.contains(s)) {
                fail!("statetable row \"{row}\" holds {bad}, which is none of {}", known.join(" "))
            }
        }
        rows.push(format!("{} : {} : {}", input.join(" "), current[0], next[0]));
    }
    Ok(rows)
}

// Continue each row on its own line behind a backslash, as the kit's library does.
fn write_statetable(out: &mut String, table: &Statetable) -> Result<()> {
    let rows = statetable_rows(table)?;
    let _ = writeln!(out, "    statetable (\"{}\", \"{}\") {{", table.inputs.join(" "), table.internal);
    let _ = writeln!(out, "      table : \"{}\";", rows.join(&format!(",\\\n{}", " ".repeat(15))));
    let _ = writeln!(out, "    }}");
    Ok(())
}

/// Every expression names only the cell's ports, a function its state variables too and a
/// state function its internal pins, since readers warn of an unknown port and drop the
/// condition. A statetable takes ports as inputs and the node of an internal pin.
fn names_known(model: &CellModel) -> Result<()> {
    let ports: Vec<&str> = model.pins.iter().filter(|p| p.direction != "internal").map(|p| p.name.as_str()).collect();
    let internal: Vec<&PinModel> = model.pins.iter().filter(|p| p.direction == "internal").collect();
    let variables: Vec<&str> = model.group.iter().flat_map(|g| g.variables.iter().map(String::as_str)).collect();
    let nodes: Vec<&str> = internal.iter().map(|p| p.name.as_str()).collect();
    let check = |what: &str, text: &str, also: &[&str]| -> Result<()> {
        for name in expr::parse(text).map_err(|e| Error(format!("{what} {text}: {e}")))?.variables() {
            if !ports.contains(&name.as_str()) && !also.contains(&name.as_str()) {
                fail!("{what} {text} names {name}, which is no pin of the cell")
            }
        }
        Ok(())
    };
    for leakage in &model.leakage {
        if let Some(when) = &leakage.when {
            check("leakage when", when, &[])?;
        }
    }
    if let Some(group) = &model.group {
        for (name, value) in group.fields() {
            if let Some(value) = value.filter(|_| !name.starts_with("clear_preset")) {
                check(name, value, &[])?;
            }
        }
    }
    if let Some(table) = &model.statetable {
        if let Some(input) = table.inputs.iter().find(|i| !ports.contains(&i.as_str())) {
            fail!("statetable input {input} is no pin of the cell")
        }
        if !internal.iter().any(|p| p.internal_node.as_ref() == Some(&table.internal)) {
            fail!("statetable node {} is the internal_node of no internal pin", table.internal)
        }
    }
    let table_node = model.statetable.as_ref().map(|t| t.internal.as_str());
    for pin in &internal {
        if let Some(node) = pin.internal_node.as_deref().filter(|n| Some(*n) != table_node) {
            fail!("internal pin {} names node {node}, which no statetable of the cell holds", pin.name)
        }
    }
    for pin in &model.pins {
        if let Some(function) = &pin.function {
            check(&format!("function of {}", pin.name), function, &variables)?;
        }
        if let Some(function) = &pin.state_function {
            check(&format!("state_function of {}", pin.name), function, &nodes)?;
        }
        let related = pin.timing.iter().map(|t| (Some(&t.related_pin), &t.when));
        for (related_pin, when) in related.chain(pin.internal_power.iter().map(|p| (p.related_pin.as_ref(), &p.when))) {
            if let Some(related_pin) = related_pin.filter(|r| !ports.contains(&r.as_str())) {
                fail!("pin {} has an arc from {related_pin}, which is no pin of the cell", pin.name)
            }
            if let Some(when) = when {
                check(&format!("when of pin {}", pin.name), when, &[])?;
            }
        }
    }
    Ok(())
}

fn write_pin(out: &mut String, pin: &PinModel, header: &Header, scales: &Scales) -> Result<()> {
    match pin.direction.as_str() {
        "internal" => return write_internal_pin(out, pin),
        "input" | "output" => {}
        other => fail!("direction {other} is none of input, output and internal"),
    }
    if pin.internal_node.is_some() {
        fail!("internal_node belongs to an internal pin, not an {} one", pin.direction)
    }
    if pin.function.is_some() && pin.state_function.is_some() {
        fail!("has both a function and a state_function")
    }
    for (name, set) in pin.clock_gate_flags() {
        let output = name == "clock_gate_out_pin";
        if set && output != (pin.direction == "output") {
            fail!("{name} does not fit an {} pin", pin.direction)
        }
    }
    let _ = writeln!(out, "    pin ({}) {{", pin.name);
    let _ = writeln!(out, "      direction : {};", pin.direction);
    if let Some(function) = &pin.function {
        let _ = writeln!(out, "      function : {};", quoted(function));
    }
    if let Some(function) = &pin.state_function {
        let _ = writeln!(out, "      state_function : {};", quoted(function));
    }
    if pin.clock {
        let _ = writeln!(out, "      clock : true;");
    }
    for (name, set) in pin.clock_gate_flags() {
        if set {
            let _ = writeln!(out, "      {name} : true;");
        }
    }
    if let Some(kind) = &pin.nextstate_type {
        let _ = writeln!(out, "      nextstate_type : {kind};");
    }
    let scalars = [
        ("capacitance", pin.capacitance, scales.capacitance),
        ("rise_capacitance", pin.rise_capacitance, scales.capacitance),
        ("fall_capacitance", pin.fall_capacitance, scales.capacitance),
        ("max_transition", pin.max_transition, scales.time),
        ("min_capacitance", pin.min_capacitance, scales.capacitance),
        ("max_capacitance", pin.max_capacitance, scales.capacitance),
    ];
    for (name, value, scale) in scalars {
        if let Some(value) = value {
            let _ = writeln!(out, "      {name} : {};", number(positive(name, value)? / scale));
        }
    }
    for timing in &pin.timing {
        write_timing(out, timing, header, scales)?;
    }
    for power in &pin.internal_power {
        write_power(out, power, header, scales)?;
    }
    out.push_str("    }\n");
    Ok(())
}

/// An internal pin carries its node and nothing else.
fn write_internal_pin(out: &mut String, pin: &PinModel) -> Result<()> {
    let Some(node) = &pin.internal_node else { fail!("internal pin has no internal_node") };
    let bare = PinModel { internal_node: Some(node.clone()), ..PinModel::bare(&pin.name, "internal") };
    if *pin != bare {
        fail!("internal pin carries more than its internal_node")
    }
    let _ = writeln!(out, "    pin ({}) {{", pin.name);
    let _ = writeln!(out, "      direction : internal;");
    let _ = writeln!(out, "      internal_node : {};", quoted(node));
    out.push_str("    }\n");
    Ok(())
}

fn write_timing(out: &mut String, timing: &TimingModel, header: &Header, scales: &Scales) -> Result<()> {
    let place = format!("timing {} from {}", timing.timing_type, timing.related_pin);
    let _ = writeln!(out, "      timing () {{");
    let _ = writeln!(out, "        related_pin : {};", quoted(&timing.related_pin));
    if let Some(sense) = &timing.timing_sense {
        let _ = writeln!(out, "        timing_sense : {sense};");
    }
    let _ = writeln!(out, "        timing_type : {};", timing.timing_type);
    if let Some(when) = &timing.when {
        let _ = writeln!(out, "        when : {};", quoted(when));
    }
    write_tables(out, &timing.tables, &TIMING_TABLES, false, header, scales).map_err(|e| Error(format!("{place}: {e}")))?;
    out.push_str("      }\n");
    Ok(())
}

// Energy is written in the voltage unit times the capacitive load unit, which Liberty implies
// for internal power and which is pJ for the kit's volts and picofarads.
fn write_power(out: &mut String, power: &PowerModel, header: &Header, scales: &Scales) -> Result<()> {
    let place = format!("internal_power from {}", power.related_pin.as_deref().unwrap_or("no pin"));
    let _ = writeln!(out, "      internal_power () {{");
    if let Some(pin) = &power.related_pin {
        let _ = writeln!(out, "        related_pin : {};", quoted(pin));
    }
    if let Some(when) = &power.when {
        let _ = writeln!(out, "        when : {};", quoted(when));
    }
    write_tables(out, &power.tables, &POWER_TABLES, true, header, scales).map_err(|e| Error(format!("{place}: {e}")))?;
    out.push_str("      }\n");
    Ok(())
}

fn write_tables(out: &mut String, tables: &[NamedTable], kinds: &[&str], power: bool, header: &Header, scales: &Scales) -> Result<()> {
    if tables.is_empty() {
        fail!("holds no table")
    }
    let mut seen = BTreeSet::new();
    for named in tables {
        if !kinds.contains(&named.kind.as_str()) {
            fail!("table {} is none of {}", named.kind, kinds.join(", "))
        }
        if !seen.insert(named.kind.as_str()) {
            fail!("table {} is given twice", named.kind)
        }
        let t = &named.table;
        t.check().map_err(|e| Error(format!("{}: {e}", named.kind)))?;
        if named.variable_2.is_some() == t.index_2.is_empty() {
            fail!("{}: variable_2 and index_2 must come together", named.kind)
        }
        let template = template_for(header, power, named)?;
        let value_scale = scales.of_table(&named.kind)?;

        let _ = writeln!(out, "        {} ({template}) {{", named.kind);
        let axis = |values: &[f64], variable: &str| -> Result<String> {
            let scale = scales.of_variable(variable)?;
            Ok(values.iter().map(|v| number(v / scale)).collect::<Vec<_>>().join(", "))
        };
        let _ = writeln!(out, "          index_1 (\"{}\");", axis(&t.index_1, &named.variable_1)?);
        if let Some(variable) = &named.variable_2 {
            let _ = writeln!(out, "          index_2 (\"{}\");", axis(&t.index_2, variable)?);
        }
        let rows: Vec<String> = if named.variable_2.is_some() {
            t.values
                .iter()
                .map(|row| row.iter().map(|v| number(v / value_scale)).collect::<Vec<_>>().join(", "))
                .collect()
        } else {
            vec![t.values.iter().map(|row| number(row[0] / value_scale)).collect::<Vec<_>>().join(", ")]
        };
        let _ = writeln!(out, "          values ( \\");
        for (i, row) in rows.iter().enumerate() {
            let comma = if i + 1 < rows.len() { "," } else { "" };
            let _ = writeln!(out, "            \"{row}\"{comma} \\");
        }
        let _ = writeln!(out, "          );");
        out.push_str("        }\n");
    }
    Ok(())
}

/// The shipped template of the table's variables and sizes, else one of our families.
fn template_for(header: &Header, power: bool, named: &NamedTable) -> Result<String> {
    let shipped = if power { &header.power_lut_template } else { &header.lu_table_template };
    let (n1, n2) = (named.table.index_1.len(), named.table.index_2.len());
    let fits = shipped.iter().find(|t| {
        t.variable_1 == named.variable_1
            && t.variable_2 == named.variable_2
            && t.index_1.len() == n1
            && t.index_2.as_ref().map_or(0, |i| i.len()) == n2
    });
    if let Some(t) = fits {
        return Ok(t.name.clone());
    }
    let family = FAMILIES.iter().find(|f| {
        f.power == power && f.variable_1 == named.variable_1 && f.variable_2 == named.variable_2.as_deref()
    });
    match family {
        Some(f) if f.variable_2.is_some() => Ok(format!("{PREFIX}{}_{n1}x{n2}", f.name)),
        Some(f) => Ok(format!("{PREFIX}{}_{n1}", f.name)),
        None => fail!(
            "{}: no template has variables {} and {}",
            named.kind,
            named.variable_1,
            named.variable_2.as_deref().unwrap_or("none")
        ),
    }
}

/// A template of our own that a cell's table names, in the header's units as written.
struct Defined {
    name: String,
    family: &'static Family,
    index_1: String,
    index_2: Option<String>,
}

/// The family and sizes that a template name of ours gives: `nipcharge_delay_8x7`.
fn family_of(name: &str) -> Option<(&'static Family, usize, Option<usize>)> {
    let rest = name.strip_prefix(PREFIX)?;
    let (family, sizes) = rest.rsplit_once('_')?;
    let family = FAMILIES.iter().find(|f| f.name == family)?;
    let size = |s: &str| s.parse::<usize>().ok().filter(|&n| n >= 2);
    match (family.variable_2, sizes.split_once('x')) {
        (Some(_), Some((a, b))) => Some((family, size(a)?, Some(size(b)?))),
        (None, None) => Some((family, size(sizes)?, None)),
        _ => None,
    }
}

/// The whole library `name`: the shipped header, the templates of ours that the cells name, and
/// the cells.
pub fn merge(shipped: &Path, name: &str, cells: &[String]) -> Result<String> {
    let sources: Vec<(String, String)> =
        cells.iter().enumerate().map(|(i, text)| (format!("cell text {}", i + 1), text.clone())).collect();
    merge_sources(shipped, name, &sources)
}

/// As `merge`, with each cell's text after the name that its messages give, such as its file.
pub fn merge_sources(shipped: &Path, name: &str, cells: &[(String, String)]) -> Result<String> {
    let file = shipped.display().to_string();
    let tree = read::read(shipped)?;
    // Read the shipped cells too, so that a garbled one fails here with its line.
    let header = Library::from_tree(&tree, &file)?.header;
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        fail!("library name '{name}' must be letters, digits and underscores")
    }
    if cells.is_empty() {
        fail!("library {name} would hold no cell")
    }

    // cells and the templates of ours that they name
    let mut names: Vec<(String, String, usize)> = Vec::new();
    let mut defined: Vec<Defined> = Vec::new();
    for (source, text) in cells {
        let cell = read::parse(text, source)?;
        if cell.kind != "cell" || cell.args.len() != 1 {
            fail!("{source}:{}: holds {}, but must hold one cell group", cell.line, cell.title());
        }
        let cell_name = cell.args[0].clone();
        if let Some((_, first, line)) = names.iter().find(|(n, _, _)| *n == cell_name) {
            fail!("{source}:{}: cell {cell_name} is given twice; the first is in {first}:{line}", cell.line);
        }
        collect_templates(&cell, source, &header, &file, &mut defined)?;
        names.push((cell_name, source.clone(), cell.line));
    }

    let mut out = String::new();
    let _ = writeln!(out, "library ({name}) {{");
    let _ = writeln!(out, "  comment : {};", quoted(&format!("nipcharge characterisation under the header of {}", header.name)));
    let (volts, farads) = (&header.voltage_unit, &header.capacitive_load_unit);
    let _ = writeln!(
        out,
        "  /* Internal power tables hold energy per transition in {}{} x {}{}, that is {} J. */",
        number(volts.value),
        volts.unit,
        number(farads.value),
        farads.unit,
        number(header.scales()?.energy)
    );
    let mut items: Vec<(usize, Item)> = Vec::new();
    for a in &tree.attributes {
        if !DROPPED.contains(&a.name.as_str()) {
            items.push((a.line, Item::Attribute(a)));
        }
    }
    for g in tree.groups.iter().filter(|g| g.kind != "cell") {
        items.push((g.line, Item::Group(g)));
    }
    items.sort_by_key(|(line, _)| *line);
    for (_, item) in items {
        match item {
            Item::Attribute(a) => print_attribute(&mut out, &a.name, &a.value, 1),
            Item::Group(g) => print_group(&mut out, g, 1),
        }
    }
    for d in &defined {
        let kind = if d.family.power { "power_lut_template" } else { "lu_table_template" };
        let _ = writeln!(out, "  {kind} ({}) {{", d.name);
        let _ = writeln!(out, "    variable_1 : {};", d.family.variable_1);
        if let Some(variable) = d.family.variable_2 {
            let _ = writeln!(out, "    variable_2 : {variable};");
        }
        let _ = writeln!(out, "    index_1 (\"{}\");", d.index_1);
        if let Some(index) = &d.index_2 {
            let _ = writeln!(out, "    index_2 (\"{index}\");");
        }
        out.push_str("  }\n");
    }
    for (_, text) in cells {
        out.push_str(text.trim_end_matches('\n'));
        out.push('\n');
    }
    out.push_str("}\n");

    // the merged text read back, templates and tables included
    let merged = format!("merged library {name}");
    let lib = Library::parse(&out, &merged)?;
    if lib.cells.len() != cells.len() {
        fail!("{merged}: holds {} cells, but {} were merged", lib.cells.len(), cells.len());
    }
    Ok(out)
}

enum Item<'a> {
    Attribute(&'a read::Attribute),
    Group(&'a Group),
}

/// Finds the templates of ours that the tables of a cell name and checks the rest are shipped.
fn collect_templates(cell: &Group, source: &str, header: &Header, file: &str, defined: &mut Vec<Defined>) -> Result<()> {
    for pin in cell.groups_of("pin") {
        for parent in pin.groups.iter().filter(|g| g.kind == "timing" || g.kind == "internal_power") {
            for table in &parent.groups {
                let here = format!("{source}:{}: {}", table.line, table.title());
                let [template] = table.args.as_slice() else {
                    fail!("{here} must name one template");
                };
                if template == "scalar" || header.template(template).is_some() {
                    continue;
                }
                let Some((family, n1, n2)) = family_of(template) else {
                    fail!("{here} names template {template}, which neither {file} nor nipcharge defines");
                };
                if family.power != POWER_TABLES.contains(&table.kind.as_str()) {
                    fail!("{here} names template {template} of the wrong kind for this table");
                }
                let index_1 = own_index(table, "index_1", n1, &here)?;
                let index_2 = match n2 {
                    Some(n) => Some(own_index(table, "index_2", n, &here)?),
                    None => None,
                };
                if !defined.iter().any(|d| d.name == *template) {
                    defined.push(Defined { name: template.clone(), family, index_1, index_2 });
                }
            }
        }
    }
    Ok(())
}

/// A table's own index, which a template of ours takes as its shape.
fn own_index(table: &Group, name: &str, size: usize, here: &str) -> Result<String> {
    let found: Vec<_> = table.attributes_of(name).collect();
    let [attribute] = found.as_slice() else {
        fail!("{here} must give its own {name} once, since its template is one of ours");
    };
    let Value::Complex(args) = &attribute.value else {
        fail!("{here}: {name} must be a complex attribute");
    };
    let text = args.join(", ");
    let points = text.split(',').count();
    if points != size {
        fail!("{here}: {name} has {points} points, but its template name says {size}");
    }
    Ok(text)
}

fn print_group(out: &mut String, group: &Group, depth: usize) {
    let pad = "  ".repeat(depth);
    let args: Vec<String> = group.args.iter().map(|a| word(a)).collect();
    let _ = writeln!(out, "{pad}{} ({}) {{", group.kind, args.join(", "));
    let mut items: Vec<(usize, Item)> = group.attributes.iter().map(|a| (a.line, Item::Attribute(a))).collect();
    items.extend(group.groups.iter().map(|g| (g.line, Item::Group(g))));
    items.sort_by_key(|(line, _)| *line);
    for (_, item) in items {
        match item {
            Item::Attribute(a) => print_attribute(out, &a.name, &a.value, depth + 1),
            Item::Group(g) => print_group(out, g, depth + 1),
        }
    }
    let _ = writeln!(out, "{pad}}}");
}

fn print_attribute(out: &mut String, name: &str, value: &Value, depth: usize) {
    let pad = "  ".repeat(depth);
    match value {
        Value::Simple(text) => {
            let _ = writeln!(out, "{pad}{name} : {};", word(text));
        }
        Value::Complex(args) => {
            let args: Vec<String> = args.iter().map(|a| word(a)).collect();
            let _ = writeln!(out, "{pad}{name} ({});", args.join(", "));
        }
    }
}

/// A value bare where it is a name or a number, else quoted.
fn word(text: &str) -> String {
    let name = text.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    let numeric = !text.is_empty()
        && text.chars().all(|c| c.is_ascii_digit() || "+-.eE".contains(c))
        && text.parse::<f64>().is_ok();
    if name || numeric {
        text.to_string()
    } else {
        quoted(text)
    }
}

fn quoted(text: &str) -> String {
    format!("\"{}\"", text.replace('"', "\\\""))
}

/// Ten significant digits, plain where that is short, so a value read back is within 1e-9.
pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let scientific = format!("{value:.9e}");
    let (mantissa, exponent) = scientific.split_once('e').expect("an exponent in {:e}");
    let exponent: i32 = exponent.parse().expect("a whole exponent");
    if (-4..=6).contains(&exponent) {
        let decimals = (9 - exponent) as usize;
        trim(&format!("{value:.decimals$}")).to_string()
    } else {
        format!("{}e{exponent}", trim(mantissa))
    }
}

fn trim(text: &str) -> &str {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.')
    } else {
        text
    }
}

fn finite(name: &str, value: f64) -> Result<f64> {
    if !value.is_finite() {
        fail!("{name} is {value:e}")
    }
    Ok(value)
}

fn positive(name: &str, value: f64) -> Result<f64> {
    if !(value > 0.0 && value.is_finite()) {
        fail!("{name} is {value:e}, but must be positive")
    }
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::discover::function::Group as Storage;
    use crate::liberty::model::{Leakage, PinModel};
    use crate::timing::Table;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
    }

    fn header() -> Header {
        Library::read(&case("good_header.lib")).unwrap().header
    }

    fn delay(kind: &str, rows: usize) -> NamedTable {
        let index_1: Vec<f64> = (0..rows).map(|i| 2e-11 * (i + 1) as f64).collect();
        let index_2 = vec![1e-15, 1e-14, 1e-13];
        let values = index_1.iter().map(|s| index_2.iter().map(|c| 5e-11 + 0.1 * s + 4e3 * c).collect()).collect();
        NamedTable {
            kind: kind.to_string(),
            variable_1: "input_net_transition".to_string(),
            variable_2: Some("total_output_net_capacitance".to_string()),
            table: Table::new(index_1, index_2, values).unwrap(),
        }
    }

    fn input(name: &str) -> PinModel {
        PinModel { capacitance: Some(1.5e-15), ..PinModel::bare(name, "input") }
    }

    /// A latch whose Q arcs use the header's 3x3 template and a 2x3 one of ours.
    fn latch() -> CellModel {
        let arc = |related: &str, kind: &str, sense: &str, rows: usize| TimingModel {
            related_pin: related.to_string(),
            timing_type: kind.to_string(),
            timing_sense: Some(sense.to_string()),
            when: None,
            tables: vec![delay("cell_rise", rows), delay("cell_fall", rows)],
        };
        let q = PinModel {
            function: Some("IQ".to_string()),
            timing: vec![arc("GATE", "rising_edge", "non_unate", 3), arc("D", "combinational", "positive_unate", 2)],
            ..PinModel::bare("Q", "output")
        };
        CellModel {
            cell: "casework_dlhq".to_string(),
            corner: "tt".to_string(),
            area: 2.5e-11,
            group: Some(Storage {
                kind: "latch".to_string(),
                variables: ["IQ".to_string(), "IQN".to_string()],
                clocked_on: None,
                next_state: None,
                enable: Some("GATE".to_string()),
                data_in: Some("D".to_string()),
                clear: None,
                preset: None,
                clear_preset_var1: None,
                clear_preset_var2: None,
            }),
            clock_gating_integrated_cell: None,
            statetable: None,
            leakage: vec![Leakage { when: None, watts: 3e-10 }, Leakage { when: Some("D&!GATE".to_string()), watts: 2.9e-10 }],
            pins: vec![input("D"), PinModel { clock: true, ..input("GATE") }, q],
            added_points: Vec::new(),
        }
    }

    /// A clock gate in the form that discovery gives, with one made-up delay arc.
    fn clock_gate() -> CellModel {
        let gclk = PinModel {
            state_function: Some("CLK*int_GATE".to_string()),
            clock_gate_out_pin: true,
            timing: vec![TimingModel {
                related_pin: "CLK".to_string(),
                timing_type: "combinational".to_string(),
                timing_sense: Some("positive_unate".to_string()),
                when: None,
                tables: vec![delay("cell_rise", 3), delay("cell_fall", 3)],
            }],
            ..PinModel::bare("GCLK", "output")
        };
        let rows = ["L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N"];
        CellModel {
            cell: "casework_gate".to_string(),
            corner: "tt".to_string(),
            area: 3e-11,
            group: None,
            clock_gating_integrated_cell: Some("latch_posedge_precontrol".to_string()),
            statetable: Some(Statetable {
                inputs: vec!["CLK".to_string(), "GATE".to_string(), "SCE".to_string()],
                internal: "int_GATE".to_string(),
                rows: rows.iter().map(|r| r.to_string()).collect(),
            }),
            leakage: vec![Leakage { when: None, watts: 4e-10 }, Leakage { when: Some("!CLK&GATE&!SCE&!GCLK".to_string()), watts: 3.5e-10 }],
            pins: vec![
                PinModel { internal_node: Some("int_GATE".to_string()), ..PinModel::bare("int_GATE", "internal") },
                gclk,
                PinModel { clock: true, clock_gate_clock_pin: true, ..input("CLK") },
                PinModel { clock_gate_enable_pin: true, ..input("GATE") },
                PinModel { clock_gate_test_pin: true, ..input("SCE") },
            ],
            added_points: Vec::new(),
        }
    }

    fn write_error(change: impl Fn(&mut CellModel)) -> String {
        write_error_of(latch(), change)
    }

    fn write_error_of(mut model: CellModel, change: impl Fn(&mut CellModel)) -> String {
        change(&mut model);
        match write_cell(&model, &header()) {
            Ok(text) => panic!("wrote a faulty model:\n{text}"),
            Err(e) => e.0,
        }
    }

    #[test]
    fn numbers_keep_ten_digits_and_read_back_within_1e_9() {
        let cases = [
            (0.0, "0"),
            (-0.0, "0"),
            (0.0186, "0.0186"),
            (52.6176, "52.6176"),
            (2.5074, "2.5074"),
            (-31.9, "-31.9"),
            (1234567.891, "1234567.891"),
            (12345678.0, "1.2345678e7"),
            (0.00012345, "0.00012345"),
            (1.5e-5, "1.5e-5"),
            (9.99999999996, "10"),
            (1.0 / 3.0, "0.3333333333"),
        ];
        for (value, text) in cases {
            assert_eq!(number(value), text, "{value}");
        }
        for exponent in -20..20 {
            for mantissa in [1.0, -1.234567890123, 9.87654321987, std::f64::consts::PI] {
                let value = mantissa * 10f64.powi(exponent);
                let back: f64 = number(value).parse().unwrap();
                assert!((back - value).abs() <= 1e-9 * value.abs(), "{value} came back as {back}");
            }
        }
    }

    #[test]
    fn header_words_are_quoted_unless_names_or_numbers() {
        assert_eq!(word("top"), "top");
        assert_eq!(word("table_lookup"), "table_lookup");
        assert_eq!(word("1ns"), "\"1ns\"");
        assert_eq!(word("0_1k"), "\"0_1k\"");
        assert_eq!(word("1.27008e+06"), "1.27008e+06");
        assert_eq!(word("-40"), "-40");
        assert_eq!(word(""), "\"\"");
        assert_eq!(word("0.1, 0.2"), "\"0.1, 0.2\"");
        assert_eq!(word("say \"hi\""), "\"say \\\"hi\\\"\"");
        assert_eq!(word("e"), "e");
        assert_eq!(word("+"), "\"+\"");
    }

    #[test]
    fn template_names_of_ours_give_family_and_sizes() {
        let (family, n1, n2) = family_of("nipcharge_delay_8x7").unwrap();
        assert_eq!((family.name, n1, n2), ("delay", 8, Some(7)));
        let (family, n1, n2) = family_of("nipcharge_pulse_4").unwrap();
        assert_eq!((family.name, n1, n2, family.variable_2), ("pulse", 4, None, None));
        for name in ["nipcharge_delay_8", "nipcharge_pulse_4x4", "nipcharge_delay_1x7", "nipcharge_delay_8x", "nipcharge_other_3x3", "delay_3x3", "nipcharge_power_x7"] {
            assert!(family_of(name).is_none(), "{name}");
        }
    }

    #[test]
    fn shipped_template_where_variables_and_sizes_fit() {
        let text = write_cell(&latch(), &header()).unwrap();
        assert!(text.contains("cell_rise (delay_3x3) {"), "{text}");
        assert!(text.contains("cell_rise (nipcharge_delay_2x3) {"), "{text}");

        // a constraint on one axis of three points fits width_3, one of four does not
        let pulse = |points: usize| NamedTable {
            kind: "rise_constraint".to_string(),
            variable_1: "constrained_pin_transition".to_string(),
            variable_2: None,
            table: Table::new((1..=points).map(|i| i as f64 * 1e-11).collect(), vec![], (1..=points).map(|i| vec![i as f64 * 1e-11]).collect()).unwrap(),
        };
        assert_eq!(template_for(&header(), false, &pulse(3)).unwrap(), "width_3");
        assert_eq!(template_for(&header(), false, &pulse(4)).unwrap(), "nipcharge_pulse_4");
        let mut odd = pulse(3);
        odd.variable_1 = "related_pin_transition".to_string();
        let message = template_for(&header(), false, &odd).unwrap_err().0;
        assert!(message.contains("no template has variables related_pin_transition and none"), "{message}");
        let mut timing = pulse(3);
        timing.kind = "rise_power".to_string();
        assert!(template_for(&header(), true, &timing).is_err());
    }

    #[test]
    fn faulty_models_are_not_written() {
        type Change = Box<dyn Fn(&mut CellModel)>;
        let cases: [(&str, Change); 10] = [
            ("table rise_power is none of", Box::new(|m| m.pins[2].timing[0].tables[0].kind = "rise_power".into())),
            ("table cell_rise is given twice", Box::new(|m| m.pins[2].timing[0].tables[1].kind = "cell_rise".into())),
            ("variable_2 and index_2 must come together", Box::new(|m| m.pins[2].timing[0].tables[0].variable_2 = None)),
            ("capacitance is -1e-15, but must be positive", Box::new(|m| m.pins[0].capacitance = Some(-1e-15))),
            ("direction inout is none of input, output and internal", Box::new(|m| m.pins[0].direction = "inout".into())),
            ("leakage when D&!SET_B names SET_B, which is no pin", Box::new(|m| m.leakage[1].when = Some("D&!SET_B".into()))),
            ("has an arc from CLK, which is no pin", Box::new(|m| m.pins[2].timing[0].related_pin = "CLK".into())),
            ("2 leakage values have no when", Box::new(|m| m.leakage[1].when = None)),
            ("storage group statetable is neither ff nor latch", Box::new(|m| m.group.as_mut().unwrap().kind = "statetable".into())),
            ("area is 0e0, but must be positive", Box::new(|m| m.area = 0.0)),
        ];
        for (expected, change) in cases {
            let message = write_error(change);
            assert!(message.starts_with("cell casework_dlhq: ") && message.contains(expected), "{expected}: {message}");
        }
        // a function may name the state variables, a when may not
        let message = write_error(|m| m.pins[2].timing[0].when = Some("IQ".into()));
        assert!(message.contains("when of pin Q IQ names IQ"), "{message}");
    }

    #[test]
    fn clock_gate_reads_back_as_written() {
        let text = write_cell(&clock_gate(), &header()).unwrap();
        let expected = [
            "    clock_gating_integrated_cell : \"latch_posedge_precontrol\";\n",
            "    statetable (\"CLK GATE SCE\", \"int_GATE\") {\n      table : \"L L L : - : L,\\\n               L L H : - : H,\\\n",
            "               H - - : - : N\";\n    }\n",
            "    pin (int_GATE) {\n      direction : internal;\n      internal_node : \"int_GATE\";\n    }\n",
            "      direction : output;\n      state_function : \"CLK*int_GATE\";\n      clock_gate_out_pin : true;\n",
            "      clock : true;\n      clock_gate_clock_pin : true;\n",
            "      clock_gate_enable_pin : true;\n",
            "      clock_gate_test_pin : true;\n",
        ];
        for part in expected {
            assert!(text.contains(part), "{part}\nis not in\n{text}");
        }

        let merged = merge(&case("good_header.lib"), "casework_merged", &[text]).unwrap();
        let lib = Library::parse(&merged, "merged.lib").unwrap();
        let cell = lib.cell("casework_gate").unwrap();
        assert_eq!(cell.clock_gating_integrated_cell.as_deref(), Some("latch_posedge_precontrol"));
        assert!(cell.storage.is_none());
        let table = cell.statetable.as_ref().unwrap();
        assert_eq!((table.inputs.join(" "), table.internals.join(" ")), ("CLK GATE SCE".to_string(), "int_GATE".to_string()));
        let rows: Vec<&str> = table.rows.iter().map(|r| r.text.as_str()).collect();
        assert_eq!(rows, clock_gate().statetable.unwrap().rows);
        let pins: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(pins, ["int_GATE", "GCLK", "CLK", "GATE", "SCE"]);
        let node = cell.pin("int_GATE").unwrap();
        assert_eq!((node.direction.as_str(), node.internal_node.as_deref()), ("internal", Some("int_GATE")));
        let gclk = cell.pin("GCLK").unwrap();
        assert_eq!((gclk.state_function.as_deref(), gclk.function.as_deref()), (Some("CLK*int_GATE"), None));
        assert_eq!(gclk.clock_gate_out_pin, Some(true));
        let clk = cell.pin("CLK").unwrap();
        assert_eq!((clk.clock, clk.clock_gate_clock_pin, clk.clock_gate_enable_pin), (Some(true), Some(true), None));
        assert_eq!(cell.pin("GATE").unwrap().clock_gate_enable_pin, Some(true));
        assert_eq!(cell.pin("SCE").unwrap().clock_gate_test_pin, Some(true));
    }

    #[test]
    fn faulty_clock_gates_are_not_written() {
        type Change = Box<dyn Fn(&mut CellModel)>;
        fn table(m: &mut CellModel) -> &mut Statetable {
            m.statetable.as_mut().unwrap()
        }
        let cases: [(&str, Change); 16] = [
            ("statetable row \"L L : - : L\" has 2 input, 1 current and 1 next fields, but the table has 3 inputs", Box::new(|m| table(m).rows[0] = "L L : - : L".into())),
            ("statetable row \"L L L L : - : L\" has 4 input", Box::new(|m| table(m).rows[0] = "L L L L : - : L".into())),
            ("statetable row \"L L L : L\" must have three fields", Box::new(|m| table(m).rows[0] = "L L L : L".into())),
            ("statetable row \"L L L : - : \" has 3 input, 1 current and 0 next fields", Box::new(|m| table(m).rows[0] = "L L L : - : ".into())),
            ("statetable row \"L Q L : - : L\" holds Q, which is none of", Box::new(|m| table(m).rows[0] = "L Q L : - : L".into())),
            ("statetable of int_GATE has no row", Box::new(|m| table(m).rows.clear())),
            ("state_function of GCLK CLK*int_CLK names int_CLK, which is no pin", Box::new(|m| m.pins[1].state_function = Some("CLK*int_CLK".into()))),
            ("statetable input TE is no pin of the cell", Box::new(|m| table(m).inputs[2] = "TE".into())),
            ("statetable node int_CLK is the internal_node of no internal pin", Box::new(|m| table(m).internal = "int_CLK".into())),
            ("when of pin GCLK int_GATE names int_GATE, which is no pin", Box::new(|m| m.pins[1].timing[0].when = Some("int_GATE".into()))),
            ("is a clock gate, latch_posedge_precontrol, but holds storage group ff", Box::new(|m| m.group = Some(Storage { kind: "ff".into(), ..latch().group.unwrap() }))),
            ("clock_gating_integrated_cell latch_sideways is none that Liberty defines", Box::new(|m| m.clock_gating_integrated_cell = Some("latch_sideways".into()))),
            ("pin CLK: clock_gate_out_pin does not fit an input pin", Box::new(|m| m.pins[2].clock_gate_out_pin = true)),
            ("pin GCLK: has both a function and a state_function", Box::new(|m| m.pins[1].function = Some("CLK".into()))),
            ("pin int_GATE: internal pin carries more than its internal_node", Box::new(|m| m.pins[0].capacitance = Some(1e-15))),
            ("pin GATE: internal_node belongs to an internal pin, not an input one", Box::new(|m| m.pins[3].internal_node = Some("int_GATE".into()))),
        ];
        for (expected, change) in cases {
            let message = write_error_of(clock_gate(), change);
            assert!(message.starts_with("cell casework_gate: ") && message.contains(expected), "{expected}: {message}");
        }

        // a statetable beside a latch group, and an internal pin with no statetable
        let message = write_error(|m| m.statetable = clock_gate().statetable);
        assert!(message.contains("holds a statetable beside storage group latch; a cell takes one of them"), "{message}");
        let message = write_error_of(clock_gate(), |m| m.statetable = None);
        assert!(message.contains("internal pin int_GATE names node int_GATE, which no statetable of the cell holds"), "{message}");
        let message = write_error_of(clock_gate(), |m| {
            m.statetable = None;
            m.pins[0].internal_node = None;
        });
        assert!(message.contains("pin int_GATE: internal pin has no internal_node"), "{message}");
    }

    #[test]
    fn merged_library_defines_our_templates_once() {
        let cells = [write_cell(&latch(), &header()).unwrap()];
        let text = merge(&case("good_header.lib"), "casework_merged", &cells).unwrap();
        assert_eq!(text.matches("lu_table_template (nipcharge_delay_2x3) {").count(), 1, "{text}");
        let lib = Library::parse(&text, "merged.lib").unwrap();
        let ours = lib.header.template("nipcharge_delay_2x3").unwrap();
        assert_eq!(ours.index_1, [0.02, 0.04]);
        assert_eq!(ours.index_2.as_deref(), Some(&[0.001, 0.01, 0.1][..]));
        assert_eq!(lib.header.operating_conditions.len(), 2);
        assert!(!text.contains("/* Header for the reader's tests"));
    }

    #[test]
    fn faulty_cell_texts_are_not_merged() {
        let good = write_cell(&latch(), &header()).unwrap();
        let merged = |cells: &[&str]| -> String {
            let cells: Vec<String> = cells.iter().map(|c| c.to_string()).collect();
            merge(&case("good_header.lib"), "casework_merged", &cells).unwrap_err().0
        };
        let line_of = |text: &str, needle: &str| text.lines().position(|l| l.contains(needle)).unwrap() + 1;

        let unknown = good.replacen("cell_rise (delay_3x3)", "cell_rise (nokit_delay_3x3)", 1);
        let message = merged(&[&unknown]);
        let line = line_of(&unknown, "nokit_delay_3x3");
        assert!(message.starts_with(&format!("cell text 1:{line}: cell_rise (nokit_delay_3x3) names template nokit_delay_3x3, which neither")), "{message}");

        let wrong_size = good.replacen("(nipcharge_delay_2x3)", "(nipcharge_delay_3x3)", 1);
        let message = merged(&[&wrong_size]);
        assert!(message.contains("index_1 has 2 points, but its template name says 3"), "{message}");

        let wrong_kind = good.replacen("(nipcharge_delay_2x3)", "(nipcharge_power_2x3)", 1);
        assert!(merged(&[&wrong_kind]).contains("of the wrong kind for this table"));

        let message = merged(&[&good, &good]);
        assert!(message.starts_with("cell text 2:1: cell casework_dlhq is given twice; the first is in cell text 1:1"), "{message}");

        let pin = "pin (D) {\n  direction : input;\n}\n";
        assert!(merged(&[pin]).contains("cell text 1:1: holds pin (D), but must hold one cell group"));
        assert!(merged(&[&format!("{good}{good}")]).contains("text follows the end of cell (casework_dlhq)"));
        assert!(merged(&[]).contains("would hold no cell"));

        let garbled = good.replacen("      direction : output;\n", "      direction : output\n", 1);
        let message = merged(&[&garbled]);
        let line = line_of(&good, "direction : output;");
        assert!(message.starts_with(&format!("cell text 1:{line}: attribute direction has no ';'")), "{message}");

        let cells = vec![good.clone()];
        let message = merge(&case("good_header.lib"), "nokit lib", &cells).unwrap_err().0;
        assert!(message.contains("must be letters, digits and underscores"), "{message}");
    }
}
