//! The Liberty reader on the kit's shipped libraries of the three corners.

mod common;

use std::collections::BTreeSet;
use std::sync::OnceLock;

use nipcharge::liberty::expr::{self, equivalent, Expr};
use nipcharge::liberty::read::{self, Group, Value};
use nipcharge::liberty::{Cell, Library, Unit};

const CELLS: [&str; 6] = [
    "sg13g2_dfrbp_1",
    "sg13g2_dfrbp_2",
    "sg13g2_sdfbbp_1",
    "sg13g2_dlhrq_1",
    "sg13g2_dllrq_1",
    "sg13g2_slgcp_1",
];

/// Attributes whose values are Boolean expressions.
const EXPRESSIONS: [&str; 9] = [
    "function",
    "state_function",
    "next_state",
    "clocked_on",
    "clear",
    "preset",
    "enable",
    "data_in",
    "when",
];

struct Corner {
    library: &'static str,
    voltage: f64,
    temperature: f64,
}

const CORNERS: [Corner; 3] = [
    Corner { library: "sg13g2_stdcell_typ_1p20V_25C", voltage: 1.2, temperature: 25.0 },
    Corner { library: "sg13g2_stdcell_slow_1p08V_125C", voltage: 1.08, temperature: 125.0 },
    Corner { library: "sg13g2_stdcell_fast_1p32V_m40C", voltage: 1.32, temperature: -40.0 },
];

/// Each shipped library as a tree and as typed cells, read once for all tests.
fn shipped() -> &'static [(Group, Library)] {
    static READ: OnceLock<Vec<(Group, Library)>> = OnceLock::new();
    READ.get_or_init(|| {
        let kit = common::kit();
        CORNERS
            .iter()
            .map(|corner| {
                let path = kit.stdcell_liberty(corner.library);
                let tree = read::read(&path).unwrap();
                let lib = Library::from_tree(&tree, &path.display().to_string()).unwrap();
                (tree, lib)
            })
            .collect()
    })
}

fn unit(value: f64, unit: &str) -> Unit {
    Unit { value, unit: unit.to_string() }
}

#[test]
fn liberty_headers_of_the_three_corners() {
    for (corner, (_, lib)) in CORNERS.iter().zip(shipped()) {
        let h = &lib.header;
        assert_eq!(h.name, corner.library);
        assert_eq!(h.time_unit, unit(1.0, "ns"));
        assert_eq!(h.voltage_unit, unit(1.0, "V"));
        assert_eq!(h.current_unit, unit(1.0, "uA"));
        assert_eq!(h.capacitive_load_unit, unit(1.0, "pf"));
        assert_eq!(h.leakage_power_unit, unit(1.0, "pW"));
        assert_eq!(h.pulling_resistance_unit, unit(1.0, "kohm"));

        let delays = [
            h.input_threshold_pct_rise,
            h.input_threshold_pct_fall,
            h.output_threshold_pct_rise,
            h.output_threshold_pct_fall,
        ];
        assert_eq!(delays, [50.0; 4], "{}", corner.library);
        assert_eq!((h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise), (20.0, 80.0));
        assert_eq!((h.slew_lower_threshold_pct_fall, h.slew_upper_threshold_pct_fall), (20.0, 80.0));
        assert_eq!(h.slew_derate_from_library, 1.0);

        assert_eq!((h.nom_voltage, h.nom_temperature, h.nom_process), (corner.voltage, corner.temperature, 1.0));
        let [conditions] = h.operating_conditions.as_slice() else {
            panic!("{} has {} operating_conditions groups", corner.library, h.operating_conditions.len());
        };
        assert_eq!(conditions.name, corner.library);
        assert_eq!((conditions.voltage, conditions.temperature), (corner.voltage, corner.temperature));
        assert_eq!(h.default_operating_conditions.as_deref(), Some(corner.library));

        let names: Vec<&str> = h.lu_table_template.iter().map(|t| t.name.as_str()).collect();
        assert_eq!(names, ["CONSTRAINT_4x4", "TIMING_DELAY_7x7ds1", "mpw_CONSTRAINT_4x4"]);
        let delay = &h.lu_table_template[1];
        assert_eq!(delay.variable_1, "input_net_transition");
        assert_eq!(delay.index_1.len(), 7);
        assert_eq!(delay.index_1.first(), Some(&0.0186));
        assert_eq!(delay.index_2.as_ref().and_then(|i| i.last()), Some(&0.3));
        assert_eq!(h.lu_table_template[2].variable_2, None);
    }
}

fn cell<'a>(lib: &'a Library, name: &str) -> &'a Cell {
    lib.cell(name).unwrap()
}

#[test]
fn liberty_six_cells_in_each_corner() {
    for (_, lib) in shipped() {
        for name in CELLS {
            let cell = cell(lib, name);
            assert!(!cell.pins.is_empty(), "{name} in {}", lib.header.name);
        }

        // Flip-flop with reset
        let dfrbp = cell(lib, "sg13g2_dfrbp_1");
        let ff = dfrbp.storage.as_ref().unwrap();
        assert_eq!((ff.group.as_str(), ff.variables.clone()), ("ff", ["IQ".to_string(), "IQN".to_string()]));
        assert_eq!(ff.clocked_on.as_deref(), Some("CLK"));
        assert_eq!(ff.next_state.as_deref(), Some("D"));
        assert_eq!(ff.clear.as_deref(), Some("!RESET_B"));
        assert_eq!(ff.preset, None);
        assert_eq!(dfrbp.pin("Q_N").unwrap().function.as_deref(), Some("IQN"));
        assert_eq!(dfrbp.pin("CLK").unwrap().clock, Some(true));
        let launch = &dfrbp.pin("Q").unwrap().timing[0];
        assert_eq!(launch.related_pin, "CLK");
        assert_eq!(launch.timing_type.as_deref(), Some("rising_edge"));
        assert_eq!(launch.timing_sense.as_deref(), Some("non_unate"));
        assert!(launch.tables.iter().any(|t| t == "cell_rise"));
        let reset = &dfrbp.pin("Q").unwrap().timing[1];
        assert_eq!((reset.related_pin.as_str(), reset.timing_type.as_deref()), ("RESET_B", Some("clear")));
        assert_eq!(cell(lib, "sg13g2_dfrbp_2").pin("D").unwrap().nextstate_type.as_deref(), Some("data"));

        // Scan flip-flop with set and reset
        let sdfbbp = cell(lib, "sg13g2_sdfbbp_1");
        assert_eq!(sdfbbp.dont_use, Some(true));
        assert_eq!(sdfbbp.pins.len(), 8);
        let ff = sdfbbp.storage.as_ref().unwrap();
        assert_eq!(ff.next_state.as_deref(), Some("(SCE*SCD)+(!SCE*D)"));
        assert_eq!(ff.preset.as_deref(), Some("!SET_B"));
        assert_eq!((ff.clear_preset_var1.as_deref(), ff.clear_preset_var2.as_deref()), (Some("H"), Some("L")));
        assert_eq!(sdfbbp.pin("D").unwrap().nextstate_type.as_deref(), Some("data"));
        assert_eq!(sdfbbp.pin("SCD").unwrap().signal_type, None);
        let scan = &sdfbbp.pin("Q").unwrap().timing[0];
        assert_eq!(scan.when.as_deref(), Some("SCE"));
        assert_eq!(scan.sdf_cond.as_deref(), Some("SCE == 1'b1"));

        let test = sdfbbp.test_cell.as_ref().unwrap();
        assert_eq!(test.pins.len(), 8);
        assert_eq!(test.storage.as_ref().unwrap().next_state.as_deref(), Some("D"));
        let scd = test.pins.iter().find(|p| p.name == "SCD").unwrap();
        assert_eq!(scd.signal_type.as_deref(), Some("test_scan_in"));
        assert!(test.pins.iter().all(|p| p.timing.is_empty()));

        // Latches
        let high = cell(lib, "sg13g2_dlhrq_1").storage.as_ref().unwrap();
        assert_eq!(high.group, "latch");
        assert_eq!((high.enable.as_deref(), high.data_in.as_deref()), (Some("GATE"), Some("D")));
        assert_eq!(high.clear.as_deref(), Some("!RESET_B"));
        let dllrq = cell(lib, "sg13g2_dllrq_1");
        assert_eq!(dllrq.storage.as_ref().unwrap().enable.as_deref(), Some("!GATE_N"));
        let open = &dllrq.pin("Q").unwrap().timing[1];
        assert_eq!((open.related_pin.as_str(), open.timing_type.as_deref()), ("GATE_N", Some("falling_edge")));

        // Clock gate
        let slgcp = cell(lib, "sg13g2_slgcp_1");
        assert_eq!(slgcp.clock_gating_integrated_cell.as_deref(), Some("latch_posedge_precontrol"));
        assert_eq!(slgcp.storage, None);
        let table = slgcp.statetable.as_ref().unwrap();
        assert_eq!(table.inputs, ["CLK", "GATE", "SCE"]);
        assert_eq!(table.internals, ["int_GATE"]);
        assert_eq!(table.rows.len(), 5);
        assert_eq!(table.rows[1].text, "L L H : - : H");
        assert_eq!((table.rows[4].input.clone(), table.rows[4].next.clone()), (vec!["H".to_string(), "-".into(), "-".into()], vec!["N".to_string()]));
        let gclk = slgcp.pin("GCLK").unwrap();
        assert_eq!(gclk.state_function.as_deref(), Some("CLK * int_GATE"));
        assert_eq!(gclk.clock_gate_out_pin, Some(true));
        assert_eq!(slgcp.pin("SCE").unwrap().clock_gate_test_pin, Some(true));
        assert_eq!(slgcp.pin("GATE").unwrap().clock_gate_enable_pin, Some(true));
        assert_eq!(slgcp.pin("int_GATE").unwrap().direction, "internal");
    }
}

#[test]
fn liberty_missing_cell_is_named() {
    let (_, lib) = &shipped()[0];
    let message = lib.cell("nokit_dfrbp_1").unwrap_err().0;
    assert!(message.ends_with("library sg13g2_stdcell_typ_1p20V_25C has no cell nokit_dfrbp_1"), "{message}");
}

fn collect(group: &Group, found: &mut BTreeSet<String>) {
    for attribute in &group.attributes {
        if let (true, Value::Simple(text)) = (EXPRESSIONS.contains(&attribute.name.as_str()), &attribute.value) {
            found.insert(text.clone());
        }
    }
    for inner in &group.groups {
        collect(inner, found);
    }
}

#[test]
fn liberty_expressions_round_trip() {
    let mut found = BTreeSet::new();
    for (tree, _) in shipped() {
        collect(tree, &mut found);
    }
    assert!(found.len() > 500, "only {} distinct expressions", found.len());

    for text in &found {
        let parsed = expr::parse(text).unwrap();
        let variables = parsed.variables();
        let written = expr::sum_of_products(&variables, |values| parsed.eval_row(&variables, values).unwrap());
        assert!(equivalent(text, &written).unwrap(), "{text} came back as {written}");

        let inverted = Expr::Not(Box::new(parsed.clone()));
        assert!(!equivalent(&parsed, &inverted).unwrap(), "{text} equals its inverse");
    }

    // The kit's own spellings come back unchanged
    for text in ["D", "!RESET_B", "(SCE*SCD)+(!SCE*D)"] {
        assert!(found.contains(text), "{text} is not in the shipped libraries");
    }
    let variables: Vec<String> = ["SCE", "SCD", "D"].map(String::from).to_vec();
    let next_state = expr::parse("(SCE*SCD)+(!SCE*D)").unwrap();
    let written = expr::sum_of_products(&variables, |v| next_state.eval_row(&variables, v).unwrap());
    assert_eq!(written, "(SCE*SCD)+(!SCE*D)");
}
