//! Discovery of the kit cells against the expectations in tests/cases/discovery.

use std::collections::BTreeMap;
use std::path::PathBuf;

use nipcharge::discover::{discover, Discovery, Role};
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
        Role::Set => "set",
        Role::Reset => "reset",
        Role::Other => "other",
    }
}

fn check(cell: &str) {
    let expected: Value = serde_json::from_str(&std::fs::read_to_string(cases().join(format!("{cell}.json"))).unwrap()).unwrap();
    let found: Discovery = discover(&read_cell(&kit().stdcell_spice(), cell).unwrap()).unwrap();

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
        assert!(state.opposite, "{cell}: {node} storing {stored} has no opposite data");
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
