//! Discovery of the kit cells against the expectations in tests/cases/discovery.

use std::collections::BTreeMap;
use std::path::PathBuf;

use nipcharge::discover::{discover, Discovery, Role};
use nipcharge::liberty::expr::equivalent;
use nipcharge::netlist::spice::read_cell;
use serde_json::Value;

mod common;
use common::kit;

fn cases() -> PathBuf {
    common::project().join("tests/cases/discovery")
}

fn role_name(r: Role) -> &'static str {
    match r {
        Role::Clock => "clock",
        Role::Data => "data",
        Role::ScanSelect => "scan_select",
        Role::ScanData => "scan_data",
        Role::Set => "set",
        Role::Reset => "reset",
        Role::Other => "other",
    }
}

fn check(cell: &str) {
    check_netlist(&kit().stdcell_spice(), cell);
}

/// A hand-written case: `NAME.sp` holds the subcircuit NAME, `NAME.json` its expectations.
fn check_case(name: &str) {
    check_netlist(&cases().join(format!("{name}.sp")), name);
}

fn check_netlist(netlist: &std::path::Path, cell: &str) {
    let expected: Value = serde_json::from_str(&std::fs::read_to_string(cases().join(format!("{cell}.json"))).unwrap()).unwrap();
    let found: Discovery = discover(&read_cell(netlist, cell).unwrap()).unwrap();

    // loops as sets of nodes
    let mut loops: Vec<Vec<String>> = found.loops.iter().map(|l| {
        let mut n = l.nodes.clone();
        n.sort();
        n
    }).collect();
    loops.sort();
    let mut want: Vec<Vec<String>> = expected["loops"].as_array().unwrap().iter().map(|l| {
        let mut n: Vec<String> = l.as_array().unwrap().iter().map(|x| x.as_str().unwrap().to_string()).collect();
        n.sort();
        n
    }).collect();
    want.sort();
    assert_eq!(loops, want, "{cell}: loops");

    // pin roles and levels
    let roles: BTreeMap<String, String> = found.pins.iter().map(|p| (p.pin.clone(), role_name(p.role).to_string())).collect();
    let want: BTreeMap<String, String> =
        expected["roles"].as_object().unwrap().iter().map(|(k, v)| (k.clone(), v.as_str().unwrap().to_string())).collect();
    assert_eq!(roles, want, "{cell}: roles");
    for (pin, level) in expected["levels"].as_object().unwrap() {
        let p = found.pins.iter().find(|p| &p.pin == pin).unwrap();
        assert_eq!(p.level, Some(level.as_u64().unwrap() as u8), "{cell}: level of {pin}");
    }

    // outputs
    assert_eq!(found.data_output, expected["data_output"].as_str().unwrap(), "{cell}: data output");
    for (port, source) in expected["polarity"].as_object().unwrap() {
        let p = found.polarity.iter().find(|p| &p.port == port).unwrap();
        assert_eq!(p.node, source[0].as_str().unwrap(), "{cell}: source of {port}");
        assert_eq!(p.inverted, source[1].as_bool().unwrap(), "{cell}: inversion of {port}");
    }

    // sensitising states
    let states = expected["states"].as_array().unwrap();
    let count: usize = found.storage.iter().map(|s| s.states.len()).sum();
    assert_eq!(count, states.len(), "{cell}: number of sensitised node states");
    for s in states {
        let node = s["node"].as_str().unwrap();
        let stored = s["stored"].as_u64().unwrap() as u8;
        let storage = found.storage.iter().find(|n| n.node == node).unwrap_or_else(|| panic!("{cell}: {node} not found"));
        let state = storage.states.iter().find(|x| x.stored == stored).unwrap();
        let pins: BTreeMap<String, u8> =
            s["pins"].as_object().unwrap().iter().map(|(k, v)| (k.clone(), v.as_u64().unwrap() as u8)).collect();
        assert_eq!(state.pins, pins, "{cell}: pins of {node} storing {stored}");
        assert_eq!(state.output, s["output"].as_u64().unwrap() as u8, "{cell}: output with {node} storing {stored}");
        let clocked = found.pins.iter().any(|p| p.role == Role::Clock);
        assert_eq!(state.opposite, clocked, "{cell}: {node} storing {stored}: opposite data where a clock can present it");
    }

    check_function(cell, &found, &expected["function"]);
}

/// Liberty expressions compare by their truth tables, so `(SCE*SCD)+(!SCE*D)` equals
/// `D*!SCE+SCD*SCE`.
fn same_expression(found: Option<&str>, want: &Value, what: &str) {
    match (found, want.as_str()) {
        (None, None) => {}
        (Some(f), Some(w)) => assert!(equivalent(f, w).unwrap(), "{what}: found {f}, expected {w}"),
        (f, _) => panic!("{what}: found {f:?}, expected {want}"),
    }
}

fn check_function(cell: &str, found: &Discovery, want: &Value) {
    let f = &found.function;
    assert_eq!(serde_json::to_value(f.kind).unwrap(), want["kind"], "{cell}: kind");

    // output functions
    let outputs: BTreeMap<String, (String, String)> =
        f.outputs.iter().map(|o| (o.pin.clone(), (o.attribute.clone(), o.value.clone()))).collect();
    let expected_outputs = want["outputs"].as_object().unwrap();
    assert_eq!(outputs.len(), expected_outputs.len(), "{cell}: output functions");
    for (pin, w) in expected_outputs {
        let (attribute, value) = &outputs[pin];
        assert_eq!(attribute, w[0].as_str().unwrap(), "{cell}: attribute of {pin}");
        same_expression(Some(value), &w[1], &format!("{cell}: function of {pin}"));
    }

    // ff or latch group
    match (&f.group, want.get("group")) {
        (None, None) => {}
        (Some(g), Some(w)) => {
            assert_eq!(g.kind, w["kind"].as_str().unwrap(), "{cell}: group");
            for (name, value) in g.fields() {
                if name.starts_with("clear_preset_var") {
                    assert_eq!(value.map(String::as_str), w[name].as_str(), "{cell}: {name}");
                } else {
                    same_expression(value.map(String::as_str), &w[name], &format!("{cell}: {name}"));
                }
            }
        }
        (g, w) => panic!("{cell}: group {g:?}, expected {w:?}"),
    }

    // clock gate
    assert_eq!(f.clock_gating.as_deref(), want["clock_gating"].as_str(), "{cell}: clock gating");
    assert_eq!(f.internal_node.as_deref(), want["internal_node"].as_str(), "{cell}: internal node");
    match (&f.statetable, want.get("statetable")) {
        (None, None) => {}
        (Some(t), Some(w)) => assert_eq!(serde_json::to_value(t).unwrap(), *w, "{cell}: statetable"),
        (t, w) => panic!("{cell}: statetable {t:?}, expected {w:?}"),
    }

    // pin attributes and arcs
    let attributes: Vec<Value> =
        f.attributes.iter().map(|a| serde_json::json!([a.pin, a.name, a.value])).collect();
    assert_eq!(Value::Array(attributes), want["attributes"], "{cell}: pin attributes");
    let expected_arcs = want["arcs"].as_array().unwrap();
    let keys: Vec<String> = f.arcs.iter().map(|a| format!("{} {} {}", a.pin, a.related_pin, a.timing_type)).collect();
    let want_keys: Vec<String> = expected_arcs
        .iter()
        .map(|a| format!("{} {} {}", a[0].as_str().unwrap(), a[1].as_str().unwrap(), a[2].as_str().unwrap()))
        .collect();
    assert_eq!(keys, want_keys, "{cell}: arcs");
    for (arc, w) in f.arcs.iter().zip(expected_arcs) {
        let what = format!("{cell}: {} from {} ({})", arc.pin, arc.related_pin, arc.timing_type);
        assert_eq!(arc.timing_sense.as_deref(), w[3].as_str(), "{what}: sense");
        same_expression(arc.when.as_deref(), &w[4], &format!("{what}: when"));
    }
}

#[test]
fn latch_sg13g2_dlhrq_1() {
    check("sg13g2_dlhrq_1");
}

#[test]
fn flip_flop_sg13g2_dfrbp_1() {
    check("sg13g2_dfrbp_1");
}

#[test]
fn flip_flop_sg13g2_dfrbp_2() {
    check("sg13g2_dfrbp_2");
}

#[test]
fn scan_flip_flop_with_set_and_reset_sg13g2_sdfbbp_1() {
    check("sg13g2_sdfbbp_1");
}

#[test]
fn negative_latch_sg13g2_dllrq_1() {
    check("sg13g2_dllrq_1");
}

#[test]
fn clock_gate_sg13g2_slgcp_1() {
    check("sg13g2_slgcp_1");
}

#[test]
fn transmission_gate_latch() {
    check_case("tg_latch");
}

#[test]
fn clocked_inverter_latch() {
    check_case("clocked_inverter_latch");
}

#[test]
fn set_dominant_pair() {
    check_case("set_dominant_pair");
}

#[test]
fn reset_dominant_pair() {
    check_case("reset_dominant_pair");
}

#[test]
fn mux_in_front_of_a_latch() {
    check_case("mux_latch");
}

#[test]
fn cross_coupled_pair_is_storage_without_a_clock() {
    check_case("cross_coupled");
}

#[test]
fn scan_mux_in_front_of_a_flip_flop() {
    check_case("scan_flop");
}

#[test]
fn negative_level_latch() {
    check_case("negative_latch");
}

#[test]
fn latch_based_clock_gate() {
    check_case("clock_gate");
}

#[test]
fn cell_without_storage_fails() {
    let cell = read_cell(&cases().join("inverter.sp"), "inv_nostore").unwrap();
    assert!(discover(&cell).unwrap_err().0.contains("no storage loop"));
}

#[test]
fn mixed_bulks_fail() {
    let cell = read_cell(&cases().join("mixed_bulk.sp"), "mixed_bulk").unwrap();
    assert!(discover(&cell).unwrap_err().0.contains("bulk"));
}

#[test]
fn missing_cell_fails_with_its_name() {
    let err = read_cell(&kit().stdcell_spice(), "sg13g2_nocell_1").unwrap_err();
    assert!(err.0.contains("sg13g2_nocell_1"));
}

#[test]
fn written_result_reads_back() {
    let cell = read_cell(&kit().stdcell_spice(), "sg13g2_dlhrq_1").unwrap();
    let found = discover(&cell).unwrap();
    let dir = std::env::temp_dir().join(format!("nipcharge-test-discovery-{}", std::process::id()));
    nipcharge::discover::write(&dir, &cell, &found, &kit().stdcell_spice()).unwrap();
    assert_eq!(nipcharge::discover::read(&dir, "sg13g2_dlhrq_1").unwrap(), found);
    let netlist = std::fs::read_to_string(dir.join("netlist/sg13g2_dlhrq_1.sp")).unwrap();
    assert!(netlist.contains(&cell.text));
    std::fs::remove_dir_all(&dir).unwrap();
    assert!(nipcharge::discover::read(&dir, "sg13g2_dlhrq_1").is_err());
}

#[test]
fn output_driven_from_two_loops_at_the_same_depth_fails() {
    let cell = read_cell(&cases().join("two_loops_one_nand.sp"), "two_loops_one_nand").unwrap();
    let err = discover(&cell).unwrap_err();
    assert!(err.0.contains("output Z is driven from several storage nodes at the same depth"), "{err}");
}

#[test]
fn output_takes_the_nearest_storage_node() {
    check_case("nearest_storage_node");
}
