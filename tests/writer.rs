//! Round trips of the Liberty writer and merger through our reader, OpenSTA and Yosys, and cell
//! areas from the kit's LEF. The clock gate casework_madeup_slgcp is made by hand, its every
//! value a made-up test input from a simple formula.

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use nipcharge::kit::LIBERTY_CORNERS;
use nipcharge::liberty::lef::lef_area;
use nipcharge::liberty::model::{CellModel, NamedTable};
use nipcharge::liberty::write::{merge, merge_sources, write_cell};
use nipcharge::liberty::{Header, Library, Lookup, Values, AREA_UNIT};

const MODELS: [&str; 3] = ["casework_dfrbp", "casework_dlhrq", "casework_madeup_slgcp"];

fn case(name: &str) -> PathBuf {
    common::project().join("tests/cases/liberty").join(name)
}

fn model(name: &str) -> CellModel {
    let text = std::fs::read_to_string(case(&format!("{name}.model.json"))).unwrap();
    serde_json::from_str(&text).unwrap()
}

fn models() -> Vec<CellModel> {
    MODELS.iter().map(|m| model(m)).collect()
}

fn shipped_tt() -> PathBuf {
    let tt = LIBERTY_CORNERS.iter().find(|c| c.name == "tt").unwrap();
    common::kit().stdcell_liberty(tt.library)
}

fn header_of(path: &Path) -> Header {
    Library::read(path).unwrap().header
}

/// The models written and merged under the header of `shipped`.
fn merged(shipped: &Path, name: &str, models: &[CellModel]) -> String {
    let header = header_of(shipped);
    let cells: Vec<String> = models.iter().map(|m| write_cell(m, &header).unwrap()).collect();
    merge(shipped, name, &cells).unwrap()
}

fn same(what: &str, ours: f64, read: f64) -> Result<(), String> {
    if (ours - read).abs() <= 1e-6 * ours.abs().max(read.abs()) {
        Ok(())
    } else {
        Err(format!("{what}: model has {ours:e}, the library reads {read:e}"))
    }
}

fn same_axis(what: &str, ours: &[f64], read: &[f64]) -> Result<(), String> {
    if ours.len() != read.len() {
        return Err(format!("{what}: model has {} points, the library {}", ours.len(), read.len()));
    }
    ours.iter().zip(read).enumerate().try_for_each(|(i, (a, b))| same(&format!("{what}[{i}]"), *a, *b))
}

fn same_tables(what: &str, ours: &[NamedTable], read: &[Lookup]) -> Result<usize, String> {
    if ours.len() != read.len() {
        return Err(format!("{what}: model has {} tables, the library {}", ours.len(), read.len()));
    }
    for (named, lookup) in ours.iter().zip(read) {
        let place = format!("{what} {}", named.kind);
        if lookup.kind != named.kind
            || lookup.variable_1.as_deref() != Some(named.variable_1.as_str())
            || lookup.variable_2 != named.variable_2
        {
            return Err(format!("{place}: the library has {} on {:?} and {:?}", lookup.kind, lookup.variable_1, lookup.variable_2));
        }
        let Values::Table(table) = &lookup.values else {
            return Err(format!("{place}: the library has a scalar"));
        };
        same_axis(&format!("{place} index_1"), &named.table.index_1, &table.index_1)?;
        same_axis(&format!("{place} index_2"), &named.table.index_2, &table.index_2)?;
        if named.table.values.len() != table.values.len() {
            return Err(format!("{place}: row counts differ"));
        }
        for (i, (a, b)) in named.table.values.iter().zip(&table.values).enumerate() {
            same_axis(&format!("{place} row {i}"), a, b)?;
        }
    }
    Ok(ours.len())
}

/// Every scalar and table of the model against the library read back; gives the table count.
fn agrees(model: &CellModel, lib: &Library) -> Result<usize, String> {
    let cell = lib.cell(&model.cell).map_err(|e| e.0)?;
    let scales = lib.header.scales().map_err(|e| e.0)?;
    let mut tables = 0;
    same("area", model.area, cell.area.ok_or("no area")? * AREA_UNIT)?;

    let mean = model.leakage.iter().find(|l| l.when.is_none()).map(|l| l.watts);
    match (mean, cell.cell_leakage_power) {
        (Some(w), Some(read)) => same("cell_leakage_power", w, read * scales.leakage)?,
        (None, None) => {}
        other => return Err(format!("cell_leakage_power: {other:?}")),
    }
    let states: Vec<_> = model.leakage.iter().filter(|l| l.when.is_some()).collect();
    if states.len() != cell.leakage_power.len() {
        return Err(format!("{} leakage states, the library has {}", states.len(), cell.leakage_power.len()));
    }
    for (state, read) in states.iter().zip(&cell.leakage_power) {
        if state.when != read.when {
            return Err(format!("leakage when {:?} against {:?}", state.when, read.when));
        }
        same("leakage_power", state.watts, read.value * scales.leakage)?;
    }

    match (&model.group, &cell.storage) {
        (Some(group), Some(storage)) => {
            let read_fields = [
                &storage.clocked_on,
                &storage.next_state,
                &storage.enable,
                &storage.data_in,
                &storage.clear,
                &storage.preset,
                &storage.clear_preset_var1,
                &storage.clear_preset_var2,
            ];
            if group.kind != storage.group || group.variables != storage.variables {
                return Err(format!("storage group {} against {}", group.kind, storage.group));
            }
            for ((name, ours), read) in group.fields().into_iter().zip(read_fields) {
                if ours != read.as_ref() {
                    return Err(format!("{name}: {ours:?} against {read:?}"));
                }
            }
        }
        (None, None) => {}
        (ours, read) => return Err(format!("storage group {ours:?} against {read:?}")),
    }
    if model.clock_gating_integrated_cell != cell.clock_gating_integrated_cell {
        return Err(format!("clock_gating_integrated_cell {:?} against {:?}", model.clock_gating_integrated_cell, cell.clock_gating_integrated_cell));
    }
    match (&model.statetable, &cell.statetable) {
        (Some(ours), Some(read)) => {
            let rows: Vec<&String> = read.rows.iter().map(|r| &r.text).collect();
            if ours.inputs != read.inputs || [&ours.internal] != read.internals.iter().collect::<Vec<_>>()[..] || ours.rows.iter().collect::<Vec<_>>() != rows {
                return Err(format!("statetable {ours:?} against {read:?}"));
            }
        }
        (None, None) => {}
        (ours, read) => return Err(format!("statetable {ours:?} against {read:?}")),
    }

    let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    let ours: Vec<&str> = model.pins.iter().map(|p| p.name.as_str()).collect();
    if names != ours {
        return Err(format!("pins {ours:?} against {names:?}"));
    }
    for (pin, read) in model.pins.iter().zip(&cell.pins) {
        let at = format!("pin {}", pin.name);
        if pin.direction != read.direction || pin.function != read.function || pin.nextstate_type != read.nextstate_type {
            return Err(format!("{at}: direction, function or nextstate_type differ"));
        }
        if pin.state_function != read.state_function || pin.internal_node != read.internal_node {
            return Err(format!("{at}: state_function or internal_node differ"));
        }
        let read_flags = [read.clock_gate_clock_pin, read.clock_gate_enable_pin, read.clock_gate_test_pin, read.clock_gate_out_pin];
        let flags = std::iter::once(("clock", pin.clock, read.clock)).chain(pin.clock_gate_flags().into_iter().zip(read_flags).map(|((n, f), r)| (n, f, r)));
        for (name, ours, read) in flags {
            if ours != (read == Some(true)) {
                return Err(format!("{at}: {name} differs"));
            }
        }
        let scalars = [
            ("capacitance", pin.capacitance, read.capacitance, scales.capacitance),
            ("rise_capacitance", pin.rise_capacitance, read.rise_capacitance, scales.capacitance),
            ("fall_capacitance", pin.fall_capacitance, read.fall_capacitance, scales.capacitance),
            ("max_transition", pin.max_transition, read.max_transition, scales.time),
            ("min_capacitance", pin.min_capacitance, read.min_capacitance, scales.capacitance),
            ("max_capacitance", pin.max_capacitance, read.max_capacitance, scales.capacitance),
        ];
        for (name, ours, read, scale) in scalars {
            match (ours, read) {
                (Some(a), Some(b)) => same(&format!("{at} {name}"), a, b * scale)?,
                (None, None) => {}
                other => return Err(format!("{at} {name}: {other:?}")),
            }
        }

        if pin.timing.len() != read.timing.len() {
            return Err(format!("{at}: {} timing groups against {}", pin.timing.len(), read.timing.len()));
        }
        for (t, r) in pin.timing.iter().zip(&read.timing) {
            let place = format!("{at} {} from {}", t.timing_type, t.related_pin);
            if t.related_pin != r.related_pin
                || Some(&t.timing_type) != r.timing_type.as_ref()
                || t.timing_sense != r.timing_sense
                || t.when != r.when
            {
                return Err(format!("{place}: related_pin, timing_type, timing_sense or when differ"));
            }
            tables += same_tables(&place, &t.tables, &r.lookups)?;
        }
        if pin.internal_power.len() != read.internal_power.len() {
            return Err(format!("{at}: {} internal_power groups against {}", pin.internal_power.len(), read.internal_power.len()));
        }
        for (p, r) in pin.internal_power.iter().zip(&read.internal_power) {
            let place = format!("{at} internal_power from {:?}", p.related_pin);
            if p.related_pin != r.related_pin || p.when != r.when {
                return Err(format!("{place}: related_pin or when differ"));
            }
            tables += same_tables(&place, &p.tables, &r.lookups)?;
        }
    }
    Ok(tables)
}

fn table_count(model: &CellModel) -> usize {
    let pins = model.pins.iter();
    pins.map(|p| p.timing.iter().map(|t| t.tables.len()).sum::<usize>() + p.internal_power.iter().map(|i| i.tables.len()).sum::<usize>())
        .sum()
}

fn read_back(text: &str, dir: &Path, file: &str) -> Library {
    let path = dir.join(file);
    std::fs::write(&path, text).unwrap();
    Library::read(&path).unwrap()
}

#[test]
fn writer_round_trip_under_the_shipped_tt_header() {
    let dir = common::scratch("writer-round-trip");
    let text = merged(&shipped_tt(), "nipcharge_tt", &models());
    let lib = read_back(&text, &dir, "nipcharge_tt.lib");
    assert_eq!(lib.header.name, "nipcharge_tt");
    assert_eq!(lib.cells.len(), 3);
    for m in models() {
        let tables = agrees(&m, &lib).unwrap();
        assert_eq!(tables, table_count(&m), "{}", m.cell);
    }

    // shipped templates where variables and sizes fit, ours where the grid was refined
    let dff = lib.cell("casework_dfrbp").unwrap();
    let q = dff.pin("Q").unwrap();
    assert_eq!(q.timing[0].lookups[0].template, "nipcharge_delay_8x7");
    assert_eq!(q.timing[1].lookups[0].template, "TIMING_DELAY_7x7ds1");
    assert_eq!(q.internal_power[0].lookups[0].template, "POWER_7x7ds1");
    let clock = dff.pin("CLK").unwrap();
    assert_eq!(clock.timing[0].lookups[0].template, "mpw_CONSTRAINT_4x4");
    assert_eq!(clock.internal_power[0].lookups[1].template, "passive_POWER_7x1ds1");
    assert_eq!(dff.pin("D").unwrap().timing[0].lookups[0].template, "nipcharge_constraint_5x4");
    assert_eq!(dff.pin("RESET_B").unwrap().timing[0].lookups[0].template, "CONSTRAINT_4x4");
    let ours: Vec<&str> = lib.header.lu_table_template.iter().map(|t| t.name.as_str()).filter(|n| n.starts_with("nipcharge_")).collect();
    assert_eq!(ours, ["nipcharge_delay_8x7", "nipcharge_constraint_5x4"]);
    let delay = lib.header.template("nipcharge_delay_8x7").unwrap();
    assert_eq!((delay.index_1.len(), delay.index_2.as_ref().map(|i| i.len())), (8, Some(7)));

    // header facts of the shipped library, and none of its cells
    let shipped = Library::read(&shipped_tt()).unwrap();
    assert_eq!(lib.header.time_unit, shipped.header.time_unit);
    assert_eq!(lib.header.operating_conditions, shipped.header.operating_conditions);
    assert_eq!(lib.header.slew_lower_threshold_pct_rise, shipped.header.slew_lower_threshold_pct_rise);
    assert_eq!(lib.header.power_lut_template, shipped.header.power_lut_template);
    assert!(!text.contains("sg13g2_dfrbp_1"));
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn writer_clock_gate_round_trip_and_planted_differences() {
    let dir = common::scratch("writer-clock-gate");
    let gate = model("casework_madeup_slgcp");
    let lib = read_back(&merged(&shipped_tt(), "nipcharge_tt", std::slice::from_ref(&gate)), &dir, "gate.lib");
    assert_eq!(agrees(&gate, &lib).unwrap(), table_count(&gate));
    let cell = lib.cell("casework_madeup_slgcp").unwrap();
    assert_eq!(cell.pin("GCLK").unwrap().timing[0].lookups[0].template, "TIMING_DELAY_7x7ds1");
    assert_eq!(cell.pin("GATE").unwrap().timing[0].lookups[0].template, "CONSTRAINT_4x4");
    assert_eq!(cell.pin("SCE").unwrap().internal_power[0].lookups[0].template, "passive_POWER_7x1ds1");
    assert_eq!(cell.statetable.as_ref().unwrap().rows.len(), 5);

    type Change = Box<dyn Fn(&mut CellModel)>;
    let plants: [(&str, Change); 6] = [
        ("statetable ", Box::new(|m| m.statetable.as_mut().unwrap().rows[4] = "H - - : - : L".into())),
        ("clock_gating_integrated_cell Some(\"latch_posedge\")", Box::new(|m| m.clock_gating_integrated_cell = Some("latch_posedge".into()))),
        ("pin GCLK: state_function or internal_node differ", Box::new(|m| m.pins[1].state_function = Some("CLK*GATE".into()))),
        ("pin int_GATE: state_function or internal_node differ", Box::new(|m| m.pins[0].internal_node = Some("net6".into()))),
        ("pin SCE: clock_gate_test_pin differs", Box::new(|m| m.pins[4].clock_gate_test_pin = false)),
        ("pin GATE: clock_gate_clock_pin differs", Box::new(|m| m.pins[3].clock_gate_clock_pin = true)),
    ];
    for (start, change) in plants {
        let mut planted = gate.clone();
        change(&mut planted);
        let message = agrees(&planted, &lib).unwrap_err();
        assert!(message.starts_with(start), "{start}: {message}");
    }
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn writer_factor_of_1000_fails_the_round_trip() {
    let dir = common::scratch("writer-factor");
    let good = case("good_header.lib");
    let lib = read_back(&merged(&good, "casework_written", &models()), &dir, "good.lib");
    agrees(&models()[0], &lib).unwrap();

    // one table of the model a thousand times too large
    let mut planted = models()[0].clone();
    planted.pins[0].timing[0].tables[1].table.values[3][2] *= 1000.0;
    let message = agrees(&planted, &lib).unwrap_err();
    assert!(message.starts_with("pin Q rising_edge from CLK rise_transition row 3[2]"), "{message}");

    // the cell written for ns but merged under a header in ps
    let header_text = std::fs::read_to_string(&good).unwrap().replace("time_unit : \"1ns\"", "time_unit : \"1ps\"");
    let picoseconds = dir.join("picoseconds.lib");
    std::fs::write(&picoseconds, &header_text).unwrap();
    let cells: Vec<String> = models().iter().map(|m| write_cell(m, &header_of(&good)).unwrap()).collect();
    let wrong = read_back(&merge(&picoseconds, "casework_wrong", &cells).unwrap(), &dir, "wrong.lib");
    let message = agrees(&models()[0], &wrong).unwrap_err();
    assert!(message.contains("index_1[0]") || message.contains("max_transition"), "{message}");

    // written for ps, it reads back right, with every time a thousand times the ns figure
    let right = read_back(&merged(&picoseconds, "casework_ps", &models()), &dir, "ps.lib");
    agrees(&models()[0], &right).unwrap();
    let ns = lib.cell("casework_dfrbp").unwrap().pin("CLK").unwrap().max_transition.unwrap();
    let ps = right.cell("casework_dfrbp").unwrap().pin("CLK").unwrap().max_transition.unwrap();
    assert!((ps / ns - 1000.0).abs() < 1e-9, "{ps} against {ns}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn written_case_is_what_the_writer_writes() {
    // The Python check's tests read this pair, so it must follow the writer.
    let text = merged(&case("good_header.lib"), "casework_written", &models());
    let committed = std::fs::read_to_string(case("casework_written.lib")).unwrap();
    if text != committed {
        let dir = common::scratch("writer-case");
        let written = dir.join("casework_written.lib");
        std::fs::write(&written, &text).unwrap();
        let first = text.lines().zip(committed.lines()).position(|(a, b)| a != b).map_or(0, |i| i + 1);
        panic!(
            "tests/cases/liberty/casework_written.lib differs from the writer's output, first at line {first}; the output is in {}",
            written.display()
        );
    }
}

/// Output lines of a tool run that are warnings or errors, and a failed exit.
fn complaints(output: &std::process::Output) -> Vec<String> {
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    let mut found: Vec<String> = stdout
        .lines()
        .chain(stderr.lines())
        .filter(|l| {
            let lower = l.to_ascii_lowercase();
            lower.contains("warning") || lower.contains("error")
        })
        .map(String::from)
        .collect();
    if !output.status.success() {
        found.push(format!("exit status {}", output.status));
    }
    found
}

fn opensta(library: &Path) -> std::process::Output {
    Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(common::project().join("tcl/read_liberty.tcl"))
        .env("NIPCHARGE_LIBERTY", library)
        .output()
        .expect("sta, OpenSTA's program, must be on PATH")
}

fn yosys(library: &Path) -> std::process::Output {
    Command::new("yosys")
        .arg("-p")
        .arg(format!("read_liberty -lib {}", library.display()))
        .output()
        .expect("yosys must be on PATH")
}

#[test]
fn writer_opensta_reads_the_merged_library_with_no_warning() {
    let dir = common::scratch("writer-opensta");
    let path = dir.join("nipcharge_tt.lib");
    let text = merged(&shipped_tt(), "nipcharge_tt", &models());
    std::fs::write(&path, &text).unwrap();
    let output = opensta(&path);
    let found = complaints(&output);
    assert!(found.is_empty(), "{found:#?}");
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(stdout.lines().any(|l| l == "library nipcharge_tt: 3 cells"), "{stdout}");
    assert_eq!(stdout.lines().last(), Some("read_liberty: done"), "{stdout}");

    // the same check on a planted fault and on a missing file
    let planted = dir.join("planted.lib");
    std::fs::write(&planted, text.replacen("direction : input;", "direction : sideways;", 1)).unwrap();
    let found = complaints(&opensta(&planted));
    assert!(found.iter().any(|l| l.contains("unknown port direction")), "{found:#?}");
    let absent = opensta(&dir.join("absent.lib"));
    assert!(!complaints(&absent).is_empty());
    assert!(!String::from_utf8_lossy(&absent.stdout).contains("read_liberty: done"));
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn writer_yosys_reads_the_merged_library() {
    let dir = common::scratch("writer-yosys");
    let path = dir.join("nipcharge_tt.lib");
    let text = merged(&shipped_tt(), "nipcharge_tt", &models());
    std::fs::write(&path, &text).unwrap();
    let output = yosys(&path);
    let found = complaints(&output);
    assert!(found.is_empty(), "{found:#?}");
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(stdout.lines().any(|l| l.starts_with("End of script.")), "{stdout}");

    // a brace short fails
    let planted = dir.join("planted.lib");
    std::fs::write(&planted, text.trim_end().trim_end_matches('}')).unwrap();
    assert!(!complaints(&yosys(&planted)).is_empty());
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn merge_fails_on_a_missing_threshold_or_garbled_group_with_the_line() {
    let header = header_of(&case("good_header.lib"));
    let cells: Vec<String> = models().iter().map(|m| write_cell(m, &header).unwrap()).collect();
    let message = merge(&case("missing_threshold.lib"), "casework_written", &cells).unwrap_err().0;
    assert!(message.ends_with("missing_threshold.lib:4: library (casework_typ) has no slew_upper_threshold_pct_rise"), "{message}");
    let message = merge(&case("garbled_group.lib"), "casework_written", &cells).unwrap_err().0;
    assert!(message.contains("garbled_group.lib:37: a brace is likely missing or extra in pin (Q)"), "{message}");

    let dir = common::scratch("writer-missing-unit");
    let unitless = dir.join("unitless.lib");
    let text = std::fs::read_to_string(case("good_header.lib")).unwrap();
    std::fs::write(&unitless, text.replace("  leakage_power_unit : \"1pW\";\n", "")).unwrap();
    let message = merge(&unitless, "casework_written", &cells).unwrap_err().0;
    assert!(message.ends_with("unitless.lib:4: library (casework_typ) has no leakage_power_unit"), "{message}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn merge_command_writes_the_corner_library() {
    let dir = common::scratch("writer-command");
    let cells_dir = dir.join("cells");
    std::fs::create_dir_all(&cells_dir).unwrap();
    let header = header_of(&shipped_tt());
    for m in models() {
        std::fs::write(cells_dir.join(format!("{}.lib", m.cell)), write_cell(&m, &header).unwrap()).unwrap();
    }
    let out = dir.join("nipcharge_tt.lib");
    let run = |cells: &Path, corner: &str| {
        Command::new(env!("CARGO_BIN_EXE_nipcharge"))
            .args(["merge", "--corner", corner, "--cells-dir"])
            .arg(cells)
            .arg("--out")
            .arg(&out)
            .output()
            .unwrap()
    };
    let done = run(&cells_dir, "tt");
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    let lib = Library::read(&out).unwrap();
    assert_eq!(lib.header.name, "nipcharge_tt");
    for m in models() {
        agrees(&m, &lib).unwrap();
    }

    // a garbled cell file is named with its line, an empty folder and a foreign corner fail
    let text = write_cell(&models()[1], &header).unwrap();
    let garbled = text.replacen("      direction : input;\n", "      direction : input\n", 1);
    std::fs::write(cells_dir.join("casework_dlhrq.lib"), garbled).unwrap();
    let failed = run(&cells_dir, "tt");
    let stderr = String::from_utf8_lossy(&failed.stderr);
    assert!(!failed.status.success());
    let line = text.lines().position(|l| l == "      direction : input;").unwrap() + 1;
    assert!(stderr.contains(&format!("casework_dlhrq.lib:{line}: attribute direction has no ';'")), "{stderr}");
    let empty = dir.join("empty");
    std::fs::create_dir_all(&empty).unwrap();
    let stderr = String::from_utf8_lossy(&run(&empty, "tt").stderr).to_string();
    assert!(stderr.contains("holds no cell file"), "{stderr}");
    let stderr = String::from_utf8_lossy(&run(&cells_dir, "nokit").stderr).to_string();
    assert!(stderr.contains("Liberty corner nokit is none of tt, ss, ff"), "{stderr}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn merge_names_a_garbled_cell_source() {
    let header = header_of(&case("good_header.lib"));
    let text = write_cell(&models()[0], &header).unwrap();
    let cells = [("cells/casework_dfrbp.lib".to_string(), text.replacen("    }\n", "", 1))];
    let message = merge_sources(&case("good_header.lib"), "casework_written", &cells).unwrap_err().0;
    assert!(message.starts_with("cells/casework_dfrbp.lib:"), "{message}");
    assert!(message.contains("is never closed") || message.contains("brace is likely missing"), "{message}");
}

/// SIZE of a MACRO found with a plain text search, as square metres.
fn plain_size(lef: &str, cell: &str) -> f64 {
    let start = lef.lines().position(|l| l.trim() == format!("MACRO {cell}")).unwrap();
    let size = lef.lines().skip(start).find(|l| l.trim_start().starts_with("SIZE ")).unwrap();
    let words: Vec<&str> = size.split_whitespace().collect();
    words[1].parse::<f64>().unwrap() * words[3].parse::<f64>().unwrap() * 1e-12
}

#[test]
fn lef_area_of_the_ci_cells() {
    let path = common::kit().stdcell_lef();
    let text = std::fs::read_to_string(&path).unwrap();
    for cell in ["sg13g2_dfrbp_1", "sg13g2_dlhrq_1"] {
        let area = lef_area(&path, cell).unwrap();
        let expected = plain_size(&text, cell);
        assert!((area - expected).abs() <= 1e-12 * expected, "{cell}: {area} against {expected}");
        assert!(area > 1e-12 && area < 1e-10, "{cell}: {area} m2");
    }
    let message = lef_area(&path, "nokit_dfrbp_1").unwrap_err().0;
    assert!(message.ends_with("has no MACRO nokit_dfrbp_1"), "{message}");
}
