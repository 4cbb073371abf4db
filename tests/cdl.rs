//! The kit's SPICE and CDL forms of each cell, compared device by device and through discovery.

use nipcharge::discover::{discover, Discovery};
use nipcharge::netlist::cdl::{self, device_name, differences, direction_mismatches};
use nipcharge::netlist::spice;

mod common;
use common::kit;

fn normalised(mut found: Discovery) -> Discovery {
    for ccc in &mut found.cccs {
        for device in &mut ccc.devices {
            *device = device_name(device).to_string();
        }
    }
    found
}

fn check(cell: &str) {
    let kit = kit();
    let from_spice = spice::read_cell(&kit.stdcell_spice(), cell).unwrap();
    let (from_cdl, info) = cdl::read_cell(&kit.stdcell_cdl(), cell).unwrap();

    // netlists
    assert_eq!(from_spice.ports, from_cdl.ports, "{cell}: port order");
    let found = differences(&from_spice, &from_cdl);
    assert!(
        found.is_empty(),
        "{cell}: SPICE and CDL differ:\n{}",
        found.join("\n")
    );

    // discovery
    let spice_found = discover(&from_spice).unwrap_or_else(|e| panic!("{cell}: SPICE: {e}"));
    let cdl_found = discover(&from_cdl).unwrap_or_else(|e| panic!("{cell}: CDL: {e}"));
    assert!(
        cdl_found
            .cccs
            .iter()
            .flat_map(|c| &c.devices)
            .all(|d| d.starts_with('M')),
        "{cell}: CDL discovery names devices without their element letter"
    );
    let cdl_found = normalised(cdl_found);
    let spice_found = normalised(spice_found);
    assert_eq!(
        spice_found, cdl_found,
        "{cell}: discovery differs between SPICE and CDL"
    );

    // directions
    let rails = [cdl_found.vdd.clone(), cdl_found.vss.clone()];
    let mismatches = direction_mismatches(&info, &cdl_found.inputs, &cdl_found.outputs, &rails);
    assert!(
        mismatches.is_empty(),
        "{cell}: PININFO disagrees:\n{}",
        mismatches.join("\n")
    );
}

#[test]
fn dfrbp_1() {
    check("sg13g2_dfrbp_1");
}

#[test]
fn dfrbp_2() {
    check("sg13g2_dfrbp_2");
}

#[test]
fn sdfbbp_1() {
    check("sg13g2_sdfbbp_1");
}

#[test]
fn dlhrq_1() {
    check("sg13g2_dlhrq_1");
}

#[test]
fn dllrq_1() {
    check("sg13g2_dllrq_1");
}

#[test]
fn slgcp_1() {
    check("sg13g2_slgcp_1");
}
