//! The shipped Liberty's header and cells, taken from the generic tree that `read` builds. Every
//! value keeps the line it came from, so a missing or garbled one fails with the file and line.
//! Scalar attributes stay in the header's units as written, while every timing and power table is
//! converted to SI units.

pub mod expr;
pub mod lef;
pub mod model;
pub mod read;
pub mod write;

use std::path::Path;

use serde::Serialize;

use crate::timing::Table;
use crate::{fail, Result};
use read::{Attribute, Group, Value};

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Library {
    pub file: String,
    pub header: Header,
    pub cells: Vec<Cell>,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Header {
    pub name: String,
    pub time_unit: Unit,
    pub voltage_unit: Unit,
    pub current_unit: Unit,
    pub capacitive_load_unit: Unit,
    pub leakage_power_unit: Unit,
    pub pulling_resistance_unit: Unit,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    pub operating_conditions: Vec<OperatingConditions>,
    pub default_operating_conditions: Option<String>,
    pub lu_table_template: Vec<Template>,
    pub power_lut_template: Vec<Template>,
}

/// A unit as the header writes it: `1ns` is 1 of `ns`, `(1,pf)` is 1 of `pf`.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Unit {
    pub value: f64,
    pub unit: String,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub temperature: f64,
    pub voltage: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Template {
    pub name: String,
    pub variable_1: String,
    pub variable_2: Option<String>,
    pub index_1: Vec<f64>,
    pub index_2: Option<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Cell {
    pub name: String,
    pub area: Option<f64>,
    pub cell_leakage_power: Option<f64>,
    #[serde(skip)]
    pub leakage_power: Vec<LeakagePower>,
    pub clock_gating_integrated_cell: Option<String>,
    pub dont_use: Option<bool>,
    pub pins: Vec<Pin>,
    pub storage: Option<Storage>,
    pub statetable: Option<Statetable>,
    /// The scan cell's view for test tools, kept apart from the cell's own pins.
    pub test_cell: Option<TestCell>,
    #[serde(skip)]
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct TestCell {
    pub pins: Vec<Pin>,
    pub storage: Option<Storage>,
    pub statetable: Option<Statetable>,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Pin {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
    pub state_function: Option<String>,
    pub internal_node: Option<String>,
    pub clock: Option<bool>,
    pub clock_gate_enable_pin: Option<bool>,
    pub clock_gate_clock_pin: Option<bool>,
    pub clock_gate_test_pin: Option<bool>,
    pub clock_gate_out_pin: Option<bool>,
    pub nextstate_type: Option<String>,
    pub signal_type: Option<String>,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub min_capacitance: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub timing: Vec<Timing>,
    #[serde(skip)]
    pub internal_power: Vec<InternalPower>,
    #[serde(skip)]
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Timing {
    pub related_pin: String,
    pub timing_type: Option<String>,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    /// Kinds of the table groups inside, in file order (`cell_rise`, `rise_transition`, ...).
    pub tables: Vec<String>,
    /// The same tables with their indices and values.
    #[serde(skip)]
    pub lookups: Vec<Lookup>,
    #[serde(skip)]
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct InternalPower {
    pub related_pin: Option<String>,
    pub when: Option<String>,
    pub lookups: Vec<Lookup>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct LeakagePower {
    pub when: Option<String>,
    /// In the header's leakage power unit, as written.
    pub value: f64,
    pub line: usize,
}

/// One table group, such as `cell_rise (TIMING_DELAY_7x7ds1) { ... }`, in SI units (seconds,
/// farads and joules).
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Lookup {
    pub kind: String,
    pub template: String,
    /// The template's variables, which a `scalar` table lacks.
    pub variable_1: Option<String>,
    pub variable_2: Option<String>,
    pub values: Values,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub enum Values {
    /// A `scalar` table's one value.
    Scalar(f64),
    Table(Table),
}

/// Factors from the header's units to SI units.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Scales {
    pub time: f64,
    pub capacitance: f64,
    pub leakage: f64,
    /// Liberty has no energy unit. Internal power tables are read in the voltage unit times
    /// the capacitive load unit, which is picojoules for volts and picofarads.
    pub energy: f64,
}

/// Square metres in the unit of Liberty's `area`, the square micrometre of the kit's libraries.
pub const AREA_UNIT: f64 = 1e-12;

/// Table kinds of a timing group and of an internal_power group.
pub const TIMING_TABLES: [&str; 6] =
    ["cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_constraint", "fall_constraint"];
pub const POWER_TABLES: [&str; 2] = ["rise_power", "fall_power"];

/// The `ff` or `latch` group.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Storage {
    pub group: String,
    pub variables: [String; 2],
    pub clocked_on: Option<String>,
    pub next_state: Option<String>,
    pub clear: Option<String>,
    pub preset: Option<String>,
    pub clear_preset_var1: Option<String>,
    pub clear_preset_var2: Option<String>,
    pub enable: Option<String>,
    pub data_in: Option<String>,
    #[serde(skip)]
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Statetable {
    pub inputs: Vec<String>,
    pub internals: Vec<String>,
    pub rows: Vec<StateRow>,
    #[serde(skip)]
    pub line: usize,
}

/// One row of a statetable: `L H L : - : H` has input `L H L`, current `-` and next `H`.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct StateRow {
    pub text: String,
    pub input: Vec<String>,
    pub current: Vec<String>,
    pub next: Vec<String>,
}

const DIRECTIONS: [&str; 4] = ["input", "output", "inout", "internal"];

impl Header {
    /// The header of a library tree, whose cells are not read.
    pub fn from_tree(tree: &Group, file: &str) -> Result<Header> {
        if tree.kind != "library" {
            fail!("{file}:{}: expected a library group, found {}", tree.line, tree.title());
        }
        header(tree, &Place { file })
    }

    pub fn scales(&self) -> Result<Scales> {
        let capacitance = self.capacitive_load_unit.si()?;
        Ok(Scales {
            time: self.time_unit.si()?,
            capacitance,
            leakage: self.leakage_power_unit.si()?,
            energy: self.voltage_unit.si()? * capacitance,
        })
    }

    pub fn template(&self, name: &str) -> Option<&Template> {
        self.lu_table_template.iter().chain(&self.power_lut_template).find(|t| t.name == name)
    }
}

impl Scales {
    /// SI units of one table axis.
    pub fn of_variable(&self, variable: &str) -> Result<f64> {
        match variable {
            "input_net_transition" | "input_transition_time" | "constrained_pin_transition"
            | "related_pin_transition" => Ok(self.time),
            "total_output_net_capacitance" => Ok(self.capacitance),
            other => fail!("table variable {other} has no known unit"),
        }
    }

    /// SI units of one table kind's values.
    pub fn of_table(&self, kind: &str) -> Result<f64> {
        if TIMING_TABLES.contains(&kind) {
            Ok(self.time)
        } else if POWER_TABLES.contains(&kind) {
            Ok(self.energy)
        } else {
            fail!("table kind {kind} has no known unit")
        }
    }
}

impl Library {
    pub fn read(path: &Path) -> Result<Library> {
        let file = path.display().to_string();
        let tree = read::read(path)?;
        Library::from_tree(&tree, &file)
    }

    pub fn parse(text: &str, file: &str) -> Result<Library> {
        let tree = read::parse(text, file)?;
        Library::from_tree(&tree, file)
    }

    pub fn from_tree(tree: &Group, file: &str) -> Result<Library> {
        let at = Place { file };
        let header = Header::from_tree(tree, file)?;
        let context = Context { header: &header, scales: header.scales()? };
        let cells = tree
            .groups_of("cell")
            .map(|g| cell(g, &at, &context))
            .collect::<Result<Vec<_>>>()?;
        Ok(Library {
            file: file.to_string(),
            header,
            cells,
        })
    }

    pub fn cell(&self, name: &str) -> Result<&Cell> {
        match self.cells.iter().find(|c| c.name == name) {
            Some(cell) => Ok(cell),
            None => fail!("{}: library {} has no cell {name}", self.file, self.header.name),
        }
    }
}

impl Unit {
    /// The unit in SI base units: 1 for `1V`, 1e-9 for `1ns`, 1e-12 for `(1,pf)`.
    pub fn si(&self) -> Result<f64> {
        let lower = self.unit.to_ascii_lowercase();
        let base = ["ohm", "s", "v", "a", "w", "f"]
            .into_iter()
            .find(|b| lower.ends_with(b));
        let Some(base) = base else {
            fail!("unit {} has no known base", self.unit);
        };
        let prefix = &self.unit[..self.unit.len() - base.len()];
        let scale = match prefix {
            "" => 1.0,
            "k" => 1e3,
            "m" => 1e-3,
            "u" => 1e-6,
            "n" => 1e-9,
            "p" => 1e-12,
            "f" => 1e-15,
            other => fail!("unit {} has an unknown prefix {other}", self.unit),
        };
        Ok(self.value * scale)
    }
}

impl Cell {
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|p| p.name == name)
    }
}

/// The header and the named cells as JSON; a name that the library lacks gives `null`.
pub fn dump(lib: &Library, cells: &[String]) -> serde_json::Value {
    let mut named = serde_json::Map::new();
    for name in cells {
        let cell = lib
            .cells
            .iter()
            .find(|c| &c.name == name)
            .and_then(|c| serde_json::to_value(c).ok())
            .unwrap_or(serde_json::Value::Null);
        named.insert(name.clone(), cell);
    }
    serde_json::json!({
        "header": serde_json::to_value(&lib.header).unwrap_or(serde_json::Value::Null),
        "cells": named,
    })
}

struct Place<'a> {
    file: &'a str,
}

/// What reading a table needs from the header.
struct Context<'a> {
    header: &'a Header,
    scales: Scales,
}

impl Place<'_> {
    /// The one simple attribute of that name, as text.
    fn text(&self, group: &Group, name: &str) -> Result<Option<String>> {
        match self.only(group, name)? {
            None => Ok(None),
            Some(Attribute {
                value: Value::Simple(text),
                ..
            }) => Ok(Some(text.clone())),
            Some(a) => fail!(
                "{}:{}: {name} in {} must be a simple attribute",
                self.file,
                a.line,
                group.title()
            ),
        }
    }

    fn needed_text(&self, group: &Group, name: &str) -> Result<String> {
        match self.text(group, name)? {
            Some(text) => Ok(text),
            None => fail!("{}:{}: {} has no {name}", self.file, group.line, group.title()),
        }
    }

    fn number(&self, group: &Group, name: &str) -> Result<Option<f64>> {
        let Some(text) = self.text(group, name)? else {
            return Ok(None);
        };
        let line = self.line_of(group, name);
        Ok(Some(self.parse_number(&text, name, line)?))
    }

    fn needed_number(&self, group: &Group, name: &str) -> Result<f64> {
        match self.number(group, name)? {
            Some(v) => Ok(v),
            None => fail!("{}:{}: {} has no {name}", self.file, group.line, group.title()),
        }
    }

    fn flag(&self, group: &Group, name: &str) -> Result<Option<bool>> {
        match self.text(group, name)?.as_deref() {
            None => Ok(None),
            Some("true") => Ok(Some(true)),
            Some("false") => Ok(Some(false)),
            Some(other) => fail!(
                "{}:{}: {name} is {other}, but must be true or false",
                self.file,
                self.line_of(group, name)
            ),
        }
    }

    fn parse_number(&self, text: &str, name: &str, line: usize) -> Result<f64> {
        match text.trim().parse::<f64>() {
            Ok(v) if v.is_finite() => Ok(v),
            _ => fail!("{}:{line}: {name} value {} is not a number", self.file, text.trim()),
        }
    }

    fn only<'g>(&self, group: &'g Group, name: &str) -> Result<Option<&'g Attribute>> {
        let found: Vec<&'g Attribute> = group.attributes.iter().filter(|a| a.name == name).collect();
        let first = found.first().copied();
        if let [a, b, ..] = found.as_slice() {
            fail!(
                "{}:{}: {name} is given twice in {}, at lines {} and {}",
                self.file,
                b.line,
                group.title(),
                a.line,
                b.line
            );
        }
        Ok(first)
    }

    fn line_of(&self, group: &Group, name: &str) -> usize {
        group
            .attributes_of(name)
            .next()
            .map_or(group.line, |a| a.line)
    }

    fn one_group<'g>(&self, group: &'g Group, kinds: &[&str]) -> Result<Option<&'g Group>> {
        let mut found = group.groups.iter().filter(|g| kinds.contains(&g.kind.as_str()));
        let first = found.next();
        if let (Some(a), Some(b)) = (first, found.next()) {
            fail!(
                "{}:{}: {} holds a second {} group; the first is at line {}",
                self.file,
                b.line,
                group.title(),
                kinds.join(" or "),
                a.line
            );
        }
        Ok(first)
    }

    fn name(&self, group: &Group) -> Result<String> {
        match group.args.as_slice() {
            [name] if !name.is_empty() => Ok(name.clone()),
            _ => fail!(
                "{}:{}: {} must have exactly one name",
                self.file,
                group.line,
                group.title()
            ),
        }
    }
}

fn header(tree: &Group, at: &Place) -> Result<Header> {
    let name = at.name(tree)?;
    let threshold = |attribute: &str| -> Result<f64> {
        let value = at.needed_number(tree, attribute)?;
        if !(0.0..=100.0).contains(&value) {
            fail!(
                "{}:{}: {attribute} is {value}, outside 0 to 100 percent",
                at.file,
                at.line_of(tree, attribute)
            );
        }
        Ok(value)
    };

    let header = Header {
        time_unit: text_unit(tree, "time_unit", "s", at)?,
        voltage_unit: text_unit(tree, "voltage_unit", "V", at)?,
        current_unit: text_unit(tree, "current_unit", "A", at)?,
        capacitive_load_unit: load_unit(tree, at)?,
        leakage_power_unit: text_unit(tree, "leakage_power_unit", "W", at)?,
        pulling_resistance_unit: text_unit(tree, "pulling_resistance_unit", "ohm", at)?,
        input_threshold_pct_rise: threshold("input_threshold_pct_rise")?,
        input_threshold_pct_fall: threshold("input_threshold_pct_fall")?,
        output_threshold_pct_rise: threshold("output_threshold_pct_rise")?,
        output_threshold_pct_fall: threshold("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: threshold("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: threshold("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: threshold("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: threshold("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: at.needed_number(tree, "slew_derate_from_library")?,
        nom_process: at.needed_number(tree, "nom_process")?,
        nom_temperature: at.needed_number(tree, "nom_temperature")?,
        nom_voltage: at.needed_number(tree, "nom_voltage")?,
        operating_conditions: tree
            .groups_of("operating_conditions")
            .map(|g| {
                Ok(OperatingConditions {
                    name: at.name(g)?,
                    process: at.needed_number(g, "process")?,
                    temperature: at.needed_number(g, "temperature")?,
                    voltage: at.needed_number(g, "voltage")?,
                })
            })
            .collect::<Result<Vec<_>>>()?,
        default_operating_conditions: at.text(tree, "default_operating_conditions")?,
        lu_table_template: tree
            .groups_of("lu_table_template")
            .map(|g| template(g, at))
            .collect::<Result<Vec<_>>>()?,
        power_lut_template: tree
            .groups_of("power_lut_template")
            .map(|g| template(g, at))
            .collect::<Result<Vec<_>>>()?,
        name,
    };

    for edge in ["rise", "fall"] {
        let lower = format!("slew_lower_threshold_pct_{edge}");
        let upper = format!("slew_upper_threshold_pct_{edge}");
        let (low, high) = if edge == "rise" {
            (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
        } else {
            (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
        };
        if low >= high {
            fail!(
                "{}:{}: {lower} ({low}) is not below {upper} ({high})",
                at.file,
                at.line_of(tree, &upper)
            );
        }
    }

    if let Some(default) = &header.default_operating_conditions {
        if !header.operating_conditions.iter().any(|c| &c.name == default) {
            fail!(
                "{}:{}: default_operating_conditions names {default}, which no operating_conditions group defines",
                at.file,
                at.line_of(tree, "default_operating_conditions")
            );
        }
    }
    Ok(header)
}

/// A unit written as text, such as `"1ns"`, whose base must be `base`.
fn text_unit(tree: &Group, name: &str, base: &str, at: &Place) -> Result<Unit> {
    let text = at.needed_text(tree, name)?;
    let line = at.line_of(tree, name);
    let split = text
        .find(|c: char| c.is_ascii_alphabetic())
        .unwrap_or(text.len());
    let (number, unit) = text.split_at(split);
    let Ok(value) = number.trim().parse::<f64>() else {
        fail!("{}:{line}: {name} is {text}, which is not a number and a unit", at.file);
    };
    let unit = Unit {
        value,
        unit: unit.trim().to_string(),
    };
    let lower = unit.unit.to_ascii_lowercase();
    let prefix = lower.strip_suffix(&base.to_ascii_lowercase());
    if prefix.is_none_or(|p| p.len() > 1) || unit.si().is_err() {
        fail!("{}:{line}: {name} is {text}, which is not a unit of {base}", at.file);
    }
    Ok(unit)
}

fn load_unit(tree: &Group, at: &Place) -> Result<Unit> {
    let name = "capacitive_load_unit";
    let Some(attribute) = at.only(tree, name)? else {
        fail!("{}:{}: {} has no {name}", at.file, tree.line, tree.title());
    };
    let line = attribute.line;
    match &attribute.value {
        Value::Complex(args) if args.len() == 2 => {
            let unit = Unit {
                value: at.parse_number(&args[0], name, line)?,
                unit: args[1].clone(),
            };
            if !["ff", "pf"].contains(&unit.unit.to_ascii_lowercase().as_str()) {
                fail!("{}:{line}: {name} unit is {}, but must be ff or pf", at.file, unit.unit);
            }
            Ok(unit)
        }
        _ => fail!(
            "{}:{line}: {name} must be written ({{value}}, ff|pf)",
            at.file
        ),
    }
}

/// An `index_1 ("...")` or `index_2` attribute, which must rise strictly.
fn index(group: &Group, name: &str, at: &Place) -> Result<Option<Vec<f64>>> {
    let Some(attribute) = at.only(group, name)? else {
        return Ok(None);
    };
    let Value::Complex(args) = &attribute.value else {
        fail!("{}:{}: {name} must be a complex attribute", at.file, attribute.line);
    };
    let values = args
        .iter()
        .flat_map(|a| a.split(','))
        .map(|v| at.parse_number(v, name, attribute.line))
        .collect::<Result<Vec<f64>>>()?;
    if values.is_empty() {
        fail!("{}:{}: {name} holds no value", at.file, attribute.line);
    }
    if values.windows(2).any(|w| w[0] >= w[1]) {
        fail!("{}:{}: {name} does not increase", at.file, attribute.line);
    }
    Ok(Some(values))
}

fn template(group: &Group, at: &Place) -> Result<Template> {
    let index = |name: &str| index(group, name, at);
    let name = at.name(group)?;
    let variable_2 = at.text(group, "variable_2")?;
    let index_2 = index("index_2")?;
    if variable_2.is_some() != index_2.is_some() {
        fail!(
            "{}:{}: {} has variable_2 and index_2 only in part",
            at.file,
            group.line,
            group.title()
        );
    }
    Ok(Template {
        name,
        variable_1: at.needed_text(group, "variable_1")?,
        variable_2,
        index_1: match index("index_1")? {
            Some(values) => values,
            None => fail!("{}:{}: {} has no index_1", at.file, group.line, group.title()),
        },
        index_2,
    })
}

fn cell(group: &Group, at: &Place, context: &Context) -> Result<Cell> {
    let test_cell = match at.one_group(group, &["test_cell"])? {
        None => None,
        Some(g) => Some(TestCell {
            pins: pins(g, at, context)?,
            storage: storage(g, at)?,
            statetable: statetable(g, at)?,
        }),
    };
    Ok(Cell {
        name: at.name(group)?,
        area: at.number(group, "area")?,
        cell_leakage_power: at.number(group, "cell_leakage_power")?,
        leakage_power: group
            .groups_of("leakage_power")
            .map(|g| {
                Ok(LeakagePower {
                    when: at.text(g, "when")?,
                    value: at.needed_number(g, "value")?,
                    line: g.line,
                })
            })
            .collect::<Result<Vec<_>>>()?,
        clock_gating_integrated_cell: at.text(group, "clock_gating_integrated_cell")?,
        dont_use: at.flag(group, "dont_use")?,
        pins: pins(group, at, context)?,
        storage: storage(group, at)?,
        statetable: statetable(group, at)?,
        test_cell,
        line: group.line,
    })
}

fn pins(group: &Group, at: &Place, context: &Context) -> Result<Vec<Pin>> {
    let mut pins: Vec<Pin> = Vec::new();
    for g in group.groups_of("pin") {
        let pin = pin(g, at, context)?;
        if let Some(first) = pins.iter().find(|p| p.name == pin.name) {
            fail!(
                "{}:{}: pin {} is defined twice in {}; the first is at line {}",
                at.file,
                g.line,
                pin.name,
                group.title(),
                first.line
            );
        }
        pins.push(pin);
    }
    Ok(pins)
}

fn pin(group: &Group, at: &Place, context: &Context) -> Result<Pin> {
    let direction = at.needed_text(group, "direction")?;
    if !DIRECTIONS.contains(&direction.as_str()) {
        fail!(
            "{}:{}: direction {direction} is none of {}",
            at.file,
            at.line_of(group, "direction"),
            DIRECTIONS.join(", ")
        );
    }
    Ok(Pin {
        name: at.name(group)?,
        direction,
        function: at.text(group, "function")?,
        state_function: at.text(group, "state_function")?,
        internal_node: at.text(group, "internal_node")?,
        clock: at.flag(group, "clock")?,
        clock_gate_enable_pin: at.flag(group, "clock_gate_enable_pin")?,
        clock_gate_clock_pin: at.flag(group, "clock_gate_clock_pin")?,
        clock_gate_test_pin: at.flag(group, "clock_gate_test_pin")?,
        clock_gate_out_pin: at.flag(group, "clock_gate_out_pin")?,
        nextstate_type: at.text(group, "nextstate_type")?,
        signal_type: at.text(group, "signal_type")?,
        capacitance: at.number(group, "capacitance")?,
        rise_capacitance: at.number(group, "rise_capacitance")?,
        fall_capacitance: at.number(group, "fall_capacitance")?,
        max_transition: at.number(group, "max_transition")?,
        min_capacitance: at.number(group, "min_capacitance")?,
        max_capacitance: at.number(group, "max_capacitance")?,
        timing: group
            .groups_of("timing")
            .map(|g| {
                Ok(Timing {
                    related_pin: at.needed_text(g, "related_pin")?,
                    timing_type: at.text(g, "timing_type")?,
                    timing_sense: at.text(g, "timing_sense")?,
                    when: at.text(g, "when")?,
                    sdf_cond: at.text(g, "sdf_cond")?,
                    tables: g.groups.iter().map(|t| t.kind.clone()).collect(),
                    lookups: lookups(g, &TIMING_TABLES, &context.header.lu_table_template, at, context)?,
                    line: g.line,
                })
            })
            .collect::<Result<Vec<_>>>()?,
        internal_power: group
            .groups_of("internal_power")
            .map(|g| {
                Ok(InternalPower {
                    related_pin: at.text(g, "related_pin")?,
                    when: at.text(g, "when")?,
                    lookups: lookups(g, &POWER_TABLES, &context.header.power_lut_template, at, context)?,
                    line: g.line,
                })
            })
            .collect::<Result<Vec<_>>>()?,
        line: group.line,
    })
}

/// The table groups of a timing or internal_power group. Each names a template of `templates`
/// or `scalar`, and its own indices replace the template's.
fn lookups(group: &Group, kinds: &[&str], templates: &[Template], at: &Place, context: &Context) -> Result<Vec<Lookup>> {
    let mut found = Vec::new();
    for table in &group.groups {
        let here = format!("{}:{}: {}", at.file, table.line, table.title());
        if !kinds.contains(&table.kind.as_str()) {
            fail!("{here} is none of the tables {} of {}", kinds.join(", "), group.title());
        }
        let template = at.name(table)?;
        let scale = context.scales.of_table(&table.kind)?;
        let Some(attribute) = at.only(table, "values")? else {
            fail!("{here} has no values");
        };
        let Value::Complex(rows) = &attribute.value else {
            fail!("{}:{}: values must be a complex attribute", at.file, attribute.line);
        };
        let rows = rows
            .iter()
            .map(|row| {
                row.split(',')
                    .map(|v| Ok(at.parse_number(v, "values", attribute.line)? * scale))
                    .collect::<Result<Vec<f64>>>()
            })
            .collect::<Result<Vec<_>>>()?;

        if template == "scalar" {
            let [row] = rows.as_slice() else {
                fail!("{here} has {} rows of values, but a scalar table holds one value", rows.len());
            };
            let [value] = row.as_slice() else {
                fail!("{here} has {} values, but a scalar table holds one", row.len());
            };
            found.push(Lookup {
                kind: table.kind.clone(),
                template,
                variable_1: None,
                variable_2: None,
                values: Values::Scalar(*value),
                line: table.line,
            });
            continue;
        }

        let Some(shape) = templates.iter().find(|t| t.name == template) else {
            fail!("{here} names template {template}, which the header does not define for this table");
        };
        let own_1 = index(table, "index_1", at)?;
        let own_2 = index(table, "index_2", at)?;
        if shape.variable_2.is_none() && own_2.is_some() {
            fail!("{here} has index_2, but template {template} has one variable");
        }
        let axis = |values: Vec<f64>, variable: &str| -> Result<Vec<f64>> {
            let scale = context.scales.of_variable(variable).map_err(|e| crate::Error(format!("{here}: {e}")))?;
            Ok(values.into_iter().map(|v| v * scale).collect())
        };
        let index_1 = axis(own_1.unwrap_or_else(|| shape.index_1.clone()), &shape.variable_1)?;
        let (index_2, values) = match (&shape.variable_2, own_2.or_else(|| shape.index_2.clone())) {
            (Some(variable), Some(index_2)) => (axis(index_2, variable)?, rows),
            // one row on a one-axis table, one value per point of index_1
            _ => match rows.as_slice() {
                [row] => (Vec::new(), row.iter().map(|&v| vec![v]).collect()),
                _ => fail!("{here} has {} rows of values, but its template has one variable", rows.len()),
            },
        };
        let table_values = Table::new(index_1, index_2, values).map_err(|e| crate::Error(format!("{here}: {e}")))?;
        found.push(Lookup {
            kind: table.kind.clone(),
            template,
            variable_1: Some(shape.variable_1.clone()),
            variable_2: shape.variable_2.clone(),
            values: Values::Table(table_values),
            line: table.line,
        });
    }
    Ok(found)
}

fn storage(group: &Group, at: &Place) -> Result<Option<Storage>> {
    let Some(g) = at.one_group(group, &["ff", "latch"])? else {
        return Ok(None);
    };
    let [first, second] = g.args.as_slice() else {
        fail!(
            "{}:{}: {} must name two state variables",
            at.file,
            g.line,
            g.title()
        );
    };
    Ok(Some(Storage {
        group: g.kind.clone(),
        variables: [first.clone(), second.clone()],
        clocked_on: at.text(g, "clocked_on")?,
        next_state: at.text(g, "next_state")?,
        clear: at.text(g, "clear")?,
        preset: at.text(g, "preset")?,
        clear_preset_var1: at.text(g, "clear_preset_var1")?,
        clear_preset_var2: at.text(g, "clear_preset_var2")?,
        enable: at.text(g, "enable")?,
        data_in: at.text(g, "data_in")?,
        line: g.line,
    }))
}

fn statetable(group: &Group, at: &Place) -> Result<Option<Statetable>> {
    let Some(g) = at.one_group(group, &["statetable"])? else {
        return Ok(None);
    };
    let [inputs, internals] = g.args.as_slice() else {
        fail!(
            "{}:{}: statetable must have two arguments, the input and the internal names",
            at.file,
            g.line
        );
    };
    let inputs: Vec<String> = inputs.split_whitespace().map(String::from).collect();
    let internals: Vec<String> = internals.split_whitespace().map(String::from).collect();
    let table = at.needed_text(g, "table")?;
    let line = at.line_of(g, "table");

    let mut rows = Vec::new();
    for text in table.split(',') {
        let text = text.split_whitespace().collect::<Vec<_>>().join(" ");
        let fields: Vec<Vec<String>> = text
            .split(':')
            .map(|f| f.split_whitespace().map(String::from).collect())
            .collect();
        let [input, current, next] = fields.as_slice() else {
            fail!(
                "{}:{line}: statetable row \"{text}\" must have three fields split by ':'",
                at.file
            );
        };
        if input.len() != inputs.len()
            || current.len() != internals.len()
            || next.len() != internals.len()
        {
            fail!(
                "{}:{line}: statetable row \"{text}\" does not fit {} inputs and {} internal nodes",
                at.file,
                inputs.len(),
                internals.len()
            );
        }
        rows.push(StateRow {
            input: input.clone(),
            current: current.clone(),
            next: next.clone(),
            text,
        });
    }
    Ok(Some(Statetable {
        inputs,
        internals,
        rows,
        line: g.line,
    }))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/liberty")
            .join(name)
    }

    fn read_case(name: &str) -> Result<Library> {
        Library::read(&case(name))
    }

    fn failure(result: Result<Library>) -> String {
        match result {
            Ok(lib) => panic!("{} was read, but it is garbled", lib.header.name),
            Err(e) => e.0,
        }
    }

    fn good_header() -> String {
        std::fs::read_to_string(case("good_header.lib")).unwrap()
    }

    /// The good header with one line replaced.
    fn edited(from: &str, to: &str) -> Result<Library> {
        let text = good_header();
        assert!(text.contains(from), "good_header.lib has no {from}");
        Library::parse(&text.replacen(from, to, 1), "edited.lib")
    }

    #[test]
    fn good_header_gives_units_thresholds_and_conditions() {
        let lib = read_case("good_header.lib").unwrap();
        let h = &lib.header;
        assert_eq!(h.name, "casework_typ");
        assert_eq!(h.time_unit, Unit { value: 1.0, unit: "ns".to_string() });
        assert_eq!(h.capacitive_load_unit, Unit { value: 1.0, unit: "pf".to_string() });
        assert_eq!(h.pulling_resistance_unit.unit, "kohm");
        assert_eq!(h.leakage_power_unit.unit, "pW");
        assert_eq!(h.input_threshold_pct_rise, 50.0);
        assert_eq!(h.output_threshold_pct_fall, 45.0);
        assert_eq!(h.slew_lower_threshold_pct_rise, 10.0);
        assert_eq!(h.slew_upper_threshold_pct_fall, 90.0);
        assert_eq!(h.slew_derate_from_library, 0.5);
        assert_eq!((h.nom_process, h.nom_temperature, h.nom_voltage), (1.0, 25.0, 1.2));
        assert_eq!(h.operating_conditions.len(), 2);
        assert_eq!(h.operating_conditions[1].temperature, -40.0);
        assert_eq!(h.default_operating_conditions.as_deref(), Some("casework_typ"));

        assert_eq!(h.lu_table_template.len(), 2);
        let delay = &h.lu_table_template[0];
        assert_eq!(delay.variable_2.as_deref(), Some("total_output_net_capacitance"));
        assert_eq!(delay.index_1, [0.02, 0.1, 0.5]);
        assert_eq!(delay.index_2.as_deref(), Some(&[0.001, 0.01, 0.1][..]));
        assert_eq!(h.lu_table_template[1].index_2, None);
        assert!(lib.cells.is_empty());
    }

    #[test]
    fn missing_threshold_fails_at_the_library_line() {
        let message = failure(read_case("missing_threshold.lib"));
        assert!(
            message.ends_with("missing_threshold.lib:4: library (casework_typ) has no slew_upper_threshold_pct_rise"),
            "{message}"
        );
    }

    #[test]
    fn missing_or_foreign_units_fail() {
        let message = failure(edited("  time_unit : \"1ns\";\n", ""));
        assert!(message.starts_with("edited.lib:4: library (casework_typ) has no time_unit"), "{message}");

        let message = failure(edited("time_unit : \"1ns\"", "time_unit : \"1nV\""));
        assert!(message.contains("time_unit is 1nV, which is not a unit of s"), "{message}");

        let message = failure(edited("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,pW)"));
        assert!(message.contains("unit is pW, but must be ff or pf"), "{message}");

        let message = failure(edited("capacitive_load_unit (1,pf)", "capacitive_load_unit : 1pf"));
        assert!(message.contains("capacitive_load_unit must be written"), "{message}");

        let message = failure(edited("voltage_unit : \"1V\"", "voltage_unit : \"oneV\""));
        assert!(message.contains("voltage_unit is oneV, which is not a number and a unit"), "{message}");
    }

    #[test]
    fn thresholds_just_past_their_limits_fail() {
        edited("input_threshold_pct_rise : 50", "input_threshold_pct_rise : 100").unwrap();
        edited("input_threshold_pct_rise : 50", "input_threshold_pct_rise : 0").unwrap();
        let message = failure(edited("input_threshold_pct_rise : 50", "input_threshold_pct_rise : 100.01"));
        assert!(message.contains("outside 0 to 100 percent"), "{message}");
        let message = failure(edited("input_threshold_pct_rise : 50", "input_threshold_pct_rise : -0.01"));
        assert!(message.contains("outside 0 to 100 percent"), "{message}");

        // Lower and upper slew thresholds in both orders
        let message = failure(edited("slew_lower_threshold_pct_fall : 10", "slew_lower_threshold_pct_fall : 90"));
        assert!(message.contains("slew_lower_threshold_pct_fall (90) is not below slew_upper_threshold_pct_fall (90)"), "{message}");
        edited("slew_lower_threshold_pct_fall : 10", "slew_lower_threshold_pct_fall : 89.9").unwrap();
        let message = failure(edited("slew_upper_threshold_pct_rise : 90", "slew_upper_threshold_pct_rise : 5"));
        assert!(message.contains("slew_lower_threshold_pct_rise (10) is not below slew_upper_threshold_pct_rise (5)"), "{message}");
    }

    #[test]
    fn header_faults_name_their_line() {
        let message = failure(edited("nom_voltage : 1.2", "nom_voltage : 1.2V"));
        assert!(message.starts_with("edited.lib:"), "{message}");
        assert!(message.contains("nom_voltage value 1.2V is not a number"), "{message}");

        let message = failure(edited("nom_voltage : 1.2;", "nom_voltage : 1.2;\n  nom_voltage : 1.3;"));
        assert!(message.contains("nom_voltage is given twice"), "{message}");

        let message = failure(edited("default_operating_conditions : casework_typ", "default_operating_conditions : nokit_typ"));
        assert!(message.contains("names nokit_typ, which no operating_conditions group defines"), "{message}");

        let message = failure(edited("    voltage : 1.2;\n", ""));
        assert!(message.contains("operating_conditions (casework_typ) has no voltage"), "{message}");

        let message = failure(edited("\"0.02, 0.1, 0.5\"", "\"0.02, 0.5, 0.5\""));
        assert!(message.contains("index_1 does not increase"), "{message}");

        let message = failure(edited("\"0.02, 0.1, 0.5\"", "\"0.02, 0.1, x\""));
        assert!(message.contains("index_1 value x is not a number"), "{message}");

        let message = failure(edited("    variable_2 : total_output_net_capacitance;\n", ""));
        assert!(message.contains("has variable_2 and index_2 only in part"), "{message}");
    }

    #[test]
    fn garbled_group_fails_at_its_line() {
        let message = failure(read_case("garbled_group.lib"));
        assert!(
            message.ends_with("garbled_group.lib:37: a brace is likely missing or extra in pin (Q), whose closing brace at line 56 is out of line with it; library (casework_garbled) is never closed at line 4"),
            "{message}"
        );
    }

    #[test]
    fn quoted_and_bare_directions_read_the_same() {
        let lib = read_case("directions.lib").unwrap();
        let bare = lib.cell("casework_dff_bare").unwrap();
        let quoted = lib.cell("casework_dff_quoted").unwrap();
        // Lines differ, so compare what a dump holds
        assert_eq!(
            serde_json::to_value(&bare.pins).unwrap(),
            serde_json::to_value(&quoted.pins).unwrap()
        );
        assert_eq!(
            serde_json::to_value(&bare.storage).unwrap(),
            serde_json::to_value(&quoted.storage).unwrap()
        );
        assert_eq!(bare.pin("Q").unwrap().direction, "output");
        assert_eq!(bare.pin("D").unwrap().nextstate_type.as_deref(), Some("data"));
        assert_eq!(bare.pin("CLK").unwrap().clock, Some(true));

        let storage = quoted.storage.as_ref().unwrap();
        assert_eq!(storage.group, "ff");
        assert_eq!(storage.variables, ["IQ".to_string(), "IQN".to_string()]);
        assert_eq!(storage.clocked_on.as_deref(), Some("CLK"));
        assert_eq!(storage.clear_preset_var1.as_deref(), Some("L"));

        let q = &quoted.pin("Q").unwrap().timing[0];
        assert_eq!(q.related_pin, "CLK");
        assert_eq!(q.timing_type.as_deref(), Some("rising_edge"));
        assert_eq!(q.tables, ["cell_rise", "rise_transition"]);
    }

    #[test]
    fn scan_view_stays_apart_from_the_cell() {
        let lib = read_case("directions.lib").unwrap();
        let cell = lib.cell("casework_sdff").unwrap();
        assert_eq!(cell.pins.len(), 5);
        assert_eq!(cell.storage.as_ref().unwrap().next_state.as_deref(), Some("(SCE*SCD)+(!SCE*D)"));

        let test = cell.test_cell.as_ref().unwrap();
        assert_eq!(test.pins.len(), 2);
        assert_eq!(test.pins[1].signal_type.as_deref(), Some("test_scan_out"));
        assert_eq!(test.storage.as_ref().unwrap().next_state.as_deref(), Some("D"));
        assert!(cell.pins.iter().all(|p| p.signal_type.is_none()));
    }

    #[test]
    fn statetable_rows_split_into_fields() {
        let lib = read_case("directions.lib").unwrap();
        let cell = lib.cell("casework_icg").unwrap();
        assert_eq!(cell.clock_gating_integrated_cell.as_deref(), Some("latch_posedge"));
        assert_eq!(cell.dont_use, Some(true));
        let table = cell.statetable.as_ref().unwrap();
        assert_eq!(table.inputs, ["CLK", "GATE"]);
        assert_eq!(table.internals, ["int_GATE"]);
        assert_eq!(table.rows.len(), 3);
        assert_eq!(table.rows[2].text, "H - : - : N");
        assert_eq!(table.rows[2].input, ["H", "-"]);
        assert_eq!(table.rows[2].current, ["-"]);
        assert_eq!(table.rows[2].next, ["N"]);
        let gclk = cell.pin("GCLK").unwrap();
        assert_eq!(gclk.state_function.as_deref(), Some("CLK * int_GATE"));
        assert_eq!(gclk.clock_gate_out_pin, Some(true));
        assert_eq!(cell.pin("int_GATE").unwrap().internal_node.as_deref(), Some("int_GATE"));
    }

    #[test]
    fn cell_faults_name_their_line() {
        let text = std::fs::read_to_string(case("directions.lib")).unwrap();
        let edit = |from: &str, to: &str| {
            assert!(text.contains(from), "directions.lib has no {from}");
            failure(Library::parse(&text.replacen(from, to, 1), "cells.lib"))
        };

        let message = edit("direction : output;", "direction : outward;");
        assert!(message.contains("direction outward is none of input, output, inout, internal"), "{message}");
        let message = edit("clock : true;", "clock : yes;");
        assert!(message.contains("clock is yes, but must be true or false"), "{message}");
        let message = edit("ff (IQ,IQN)", "ff (IQ)");
        assert!(message.contains("ff (IQ) must name two state variables"), "{message}");
        let message = edit("H - : - : N", "H - : N");
        assert!(message.contains("statetable row \"H - : N\" must have three fields"), "{message}");
        let message = edit("H - : - : N", "H : - : N");
        assert!(message.contains("does not fit 2 inputs and 1 internal nodes"), "{message}");
        let message = edit("related_pin : \"CLK\";", "");
        assert!(message.contains("timing () has no related_pin"), "{message}");
        let message = edit("pin (D) {", "pin (Q) {");
        assert!(message.contains("pin Q is defined twice"), "{message}");
        assert!(message.starts_with("cells.lib:"), "{message}");

        let lib = Library::parse(&text, "cells.lib").unwrap();
        let missing = lib.cell("nokit_dff").unwrap_err().0;
        assert_eq!(missing, "cells.lib: library casework_cells has no cell nokit_dff");
    }

    /// The good header with a power template and one cell whose tables are `tables`.
    fn with_tables(tables: &str) -> Result<Library> {
        let text = good_header();
        let power = "  power_lut_template (energy_3) {\n    variable_1 : input_transition_time;\n    index_1 (\"0.02, 0.1, 0.5\");\n  }\n";
        let cell = format!("  cell (casework_buf) {{\n    pin (A) {{\n      direction : input;\n    }}\n    pin (Y) {{\n      direction : output;\n      function : \"A\";\n{tables}    }}\n  }}\n");
        let at = text.rfind('}').unwrap();
        Library::parse(&format!("{}{power}{cell}}}\n", &text[..at]), "tables.lib")
    }

    const ARC: &str = "      timing () {\n        related_pin : \"A\";\n        cell_rise (delay_3x3) {\n          values (\"0.1, 0.2, 0.3\", \"0.4, 0.5, 0.6\", \"0.7, 0.8, 0.95\");\n        }\n        rise_transition (delay_3x3) {\n          index_1 (\"0.01, 0.2, 1.5\");\n          values (\"1, 2, 3\", \"4, 5, 6\", \"7, 8, 9\");\n        }\n      }\n";
    const POWER: &str = "      internal_power () {\n        related_pin : \"A\";\n        rise_power (energy_3) {\n          values (\"0.002, 0.003, 0.005\");\n        }\n        fall_power (scalar) {\n          values (\"0.25\");\n        }\n      }\n";

    #[test]
    fn tables_read_in_si_units_with_the_template_indices() {
        let lib = with_tables(&format!("{ARC}{POWER}")).unwrap();
        let y = lib.cell("casework_buf").unwrap().pin("Y").unwrap();
        let [rise, transition] = y.timing[0].lookups.as_slice() else { panic!("{:?}", y.timing[0].lookups) };
        assert_eq!((rise.kind.as_str(), rise.template.as_str(), rise.line), ("cell_rise", "delay_3x3", 58));
        assert_eq!(rise.variable_2.as_deref(), Some("total_output_net_capacitance"));
        let Values::Table(table) = &rise.values else { panic!("scalar") };
        let close = |a: &[f64], b: &[f64]| a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() <= 1e-12 * y.abs());
        assert!(close(&table.index_1, &[0.02e-9, 0.1e-9, 0.5e-9]), "{:?}", table.index_1);
        assert!(close(&table.index_2, &[1e-15, 1e-14, 1e-13]), "{:?}", table.index_2);
        assert!(close(&table.values[2], &[0.7e-9, 0.8e-9, 0.95e-9]), "{:?}", table.values);
        let Values::Table(own) = &transition.values else { panic!("scalar") };
        assert!(close(&own.index_1, &[0.01e-9, 0.2e-9, 1.5e-9]), "{:?}", own.index_1);

        // energy in V x pF, a one-axis table row by row, and a scalar
        let power = &y.internal_power[0];
        assert_eq!(power.related_pin.as_deref(), Some("A"));
        let Values::Table(energy) = &power.lookups[0].values else { panic!("scalar") };
        assert!(close(&energy.values.concat(), &[0.002e-12, 0.003e-12, 0.005e-12]), "{:?}", energy.values);
        assert!(energy.index_2.is_empty());
        assert_eq!(power.lookups[1].values, Values::Scalar(0.25e-12));
        assert_eq!(power.lookups[1].variable_1, None);
    }

    #[test]
    fn garbled_tables_fail_at_their_line() {
        let cases = [
            ("cell_rise (delay_3x3)", "cell_rise (nokit_3x3)", "tables.lib:58: cell_rise (nokit_3x3) names template nokit_3x3, which the header does not define"),
            ("\"0.7, 0.8, 0.95\"", "\"0.7, 0.8\"", "tables.lib:58: cell_rise (delay_3x3): table row 2 has 2 values for 3 points of index_2"),
            ("\"0.7, 0.8, 0.95\"", "\"0.7, 0.8, x\"", "tables.lib:59: values value x is not a number"),
            ("cell_rise (delay_3x3)", "rise_power (delay_3x3)", "tables.lib:58: rise_power (delay_3x3) is none of the tables"),
            ("index_1 (\"0.01, 0.2, 1.5\")", "index_1 (\"0.01, 0.2, 0.2\")", "tables.lib:62: index_1 does not increase"),
            ("rise_power (energy_3)", "rise_power (delay_3x3)", "tables.lib:68: rise_power (delay_3x3) names template delay_3x3, which the header does not define for this table"),
            ("\"0.002, 0.003, 0.005\"", "\"0.002, 0.003, 0.005\", \"0.1, 0.2, 0.3\"", "tables.lib:68: rise_power (energy_3) has 2 rows of values, but its template has one variable"),
            ("\"0.25\"", "\"0.25, 0.5\"", "tables.lib:71: fall_power (scalar) has 2 values, but a scalar table holds one"),
            ("          values (\"0.25\");\n", "", "tables.lib:71: fall_power (scalar) has no values"),
        ];
        let text = format!("{ARC}{POWER}");
        for (from, to, expected) in cases {
            assert!(text.contains(from), "{from}");
            let message = failure(with_tables(&text.replacen(from, to, 1)));
            assert!(message.starts_with(expected), "{to}: {message}");
        }
    }

    #[test]
    fn units_scale_to_si() {
        let unit = |value: f64, unit: &str| Unit { value, unit: unit.to_string() };
        assert_eq!(unit(1.0, "ns").si().unwrap(), 1e-9);
        assert_eq!(unit(1.0, "kohm").si().unwrap(), 1e3);
        assert_eq!(unit(10.0, "ps").si().unwrap(), 10.0 * 1e-12);
        assert_eq!(unit(1.0, "V").si().unwrap(), 1.0);
        assert!(unit(1.0, "Ns").si().is_err());
        assert!(unit(1.0, "furlong").si().is_err());
    }

    #[test]
    fn dump_holds_header_and_named_cells() {
        let lib = read_case("directions.lib").unwrap();
        let json = dump(&lib, &["casework_sdff".to_string(), "nokit_dff".to_string()]);
        assert_eq!(json["header"]["name"], "casework_cells");
        assert_eq!(json["header"]["capacitive_load_unit"]["unit"], "pf");
        let cell = &json["cells"]["casework_sdff"];
        assert_eq!(cell["storage"]["next_state"], "(SCE*SCD)+(!SCE*D)");
        assert_eq!(cell["pins"][0]["timing"][0]["related_pin"], "CLK");
        assert_eq!(cell["test_cell"]["pins"][0]["direction"], "input");
        assert!(cell["pins"][0]["function"].is_string());
        assert!(cell["pins"][1]["function"].is_null());
        assert!(json["cells"]["nokit_dff"].is_null());
        assert!(json["cells"].get("casework_icg").is_none());
    }
}
