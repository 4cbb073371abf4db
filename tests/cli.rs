//! The command line and the CI script: messages for a missing kit and a garbled table.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;
use common::project;

fn scratch(name: &str) -> PathBuf {
    common::scratch(&format!("cli-{name}"))
}

fn nipcharge(args: &[&str], pdk_root: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_nipcharge"));
    command.args(args).current_dir(project());
    match pdk_root {
        Some(root) => command.env("PDK_ROOT", root),
        None => command.env_remove("PDK_ROOT"),
    };
    command.output().unwrap()
}

/// Standard error of a run that must fail with exit code 1, ended by a newline.
fn failure(out: &Output) -> String {
    let text = String::from_utf8_lossy(&out.stderr).to_string();
    assert_eq!(out.status.code(), Some(1), "{text}");
    assert!(text.ends_with('\n'), "no newline at the end of: {text:?}");
    assert!(!text.contains("panicked"), "{text}");
    text
}

#[test]
fn empty_kit_root_names_the_variable_and_the_folder() {
    let dir = scratch("empty-root");
    let build = dir.display().to_string();
    let text = failure(&nipcharge(&["discover", "--cell", "sg13g2_dlhrq_1", "--build", &build], Some("")));
    assert!(text.contains("PDK_ROOT is empty") && text.contains("$PDK_ROOT/ihp-sg13g2"), "{text}");

    let text = failure(&nipcharge(&["discover", "--cell", "sg13g2_dlhrq_1", "--build", &build], None));
    assert!(text.contains("PDK_ROOT is not set"), "{text}");

    let text = failure(&nipcharge(&["discover", "--cell", "sg13g2_dlhrq_1", "--build", &build], Some(&build)));
    assert!(text.contains(&dir.join("ihp-sg13g2").display().to_string()) && text.contains("PDK_ROOT is"), "{text}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn garbled_table_row_fails_the_replay_with_its_line() {
    let root = common::pdk_root();
    let dir = scratch("garbled-replay");
    let build = dir.join("build");
    let build_text = build.display().to_string();
    let found = nipcharge(&["discover", "--cell", "sg13g2_dlhrq_1", "--build", &build_text], Some(&root));
    assert!(found.status.success(), "{}", String::from_utf8_lossy(&found.stderr));

    // time constants swapped on the second row
    let table = dir.join("qcrit.csv");
    let good = "sg13g2_dlhrq_1,qint,storage,1,D=0 GATE=0 RESET_B=1,qint=1 qint_b=0,first,,,mos_tt,27,1.2,10,10,100,11.3770,0.0977,11,2.2,net60=0.7123";
    let swapped = "sg13g2_dlhrq_1,qint,storage,0,D=1 GATE=0 RESET_B=1,qint=0 qint_b=1,first,,,mos_tt,27,1.2,10,100,10,17.7200,0.0977,11,,";
    std::fs::write(
        &table,
        format!("{}\n{}\n{good}\n{swapped}\n", nipcharge::qcrit::table::HEADER, nipcharge::qcrit::table::COLUMNS),
    )
    .unwrap();
    let header = dir.join("header.sp");
    std::fs::write(&header, "* no models: the table is read before any run\n").unwrap();
    let netlist = build.join("netlist/sg13g2_dlhrq_1.sp");
    let out = nipcharge(
        &[
            "replay",
            "--build",
            &build_text,
            "--header",
            &header.display().to_string(),
            "--netlist",
            &netlist.display().to_string(),
            "--corner",
            "mos_tt",
            "--temperature",
            "27",
            "--vdd",
            "1.2",
            "--table",
            &table.display().to_string(),
            "--runs",
            &dir.join("runs").display().to_string(),
            "--workers",
            "1",
            "--sample",
            "mos_tt,27,1.2:first",
        ],
        Some(&root),
    );
    let text = failure(&out);
    assert!(text.contains(&format!("{}:4:", table.display())) && text.contains("time constants"), "{text}");
    assert!(out.stdout.is_empty(), "figures printed: {}", String::from_utf8_lossy(&out.stdout));
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn replay_without_a_sample_of_its_condition_fails() {
    let root = common::pdk_root();
    let dir = scratch("no-sample");
    let header = dir.join("header.sp");
    std::fs::write(&header, "* no models: the sample is read before any run\n").unwrap();
    let text = failure(&nipcharge(
        &[
            "replay",
            "--build",
            &dir.join("build").display().to_string(),
            "--header",
            &header.display().to_string(),
            "--netlist",
            &header.display().to_string(),
            "--corner",
            "mos_ss",
            "--temperature",
            "27",
            "--vdd",
            "1.2",
            "--sample",
            "mos_ss,125,1.2:first",
            "--sample",
            "mos_tt,27,1.2:first",
        ],
        Some(&root),
    ));
    assert!(text.contains("no --sample names mos_ss at 27 C and 1.2 V"), "{text}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn liberty_on_committed_axes_needs_a_grid_file_for_each_cell() {
    let root = common::pdk_root();
    let dir = scratch("liberty-grid");
    let build = dir.join("build").display().to_string();
    let grids = dir.join("grids");
    std::fs::create_dir_all(&grids).unwrap();
    let grids_text = grids.display().to_string();
    let args = ["liberty", "--cell", "sg13g2_dlhrq_1", "--corner", "tt", "--build", &build, "--grid", &grids_text, "--workers", "1"];
    let text = failure(&nipcharge(&args, Some(&root)));
    assert!(text.contains(&format!("sg13g2_dlhrq_1: no grid file at {}", grids.join("sg13g2_dlhrq_1.json").display())), "{text}");
    assert!(!dir.join("build/runs").exists(), "a run folder was made before the grid was read");

    // a refining run writes grids and cannot also read them, and names its run
    let out = nipcharge(&[&args[..], &["--write-grid", &grids_text, "--run", "test"]].concat(), Some(&root));
    assert_eq!(out.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&out.stderr).contains("cannot be used with"));
    let args = ["liberty", "--cell", "sg13g2_dlhrq_1", "--corner", "tt", "--build", &build, "--write-grid", &grids_text];
    let out = nipcharge(&args, Some(&root));
    assert_eq!(out.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&out.stderr).contains("--run <RUN>"));
    std::fs::remove_dir_all(&dir).unwrap();
}

/// `.ci/run` under an empty PATH: it must stop at its kit check, which uses shell built-ins only,
/// so a run that got past the check would fail on its first command instead of building.
fn ci_run(pdk_root: Option<&Path>) -> Output {
    let mut command = Command::new("/bin/sh");
    command.arg(project().join(".ci/run")).env_clear().env("PATH", "");
    if let Some(root) = pdk_root {
        command.env("PDK_ROOT", root);
    }
    command.output().unwrap()
}

#[test]
fn ci_script_stops_without_a_kit_root() {
    let text = failure(&ci_run(None));
    assert!(text.contains("PDK_ROOT is not set"), "{text}");

    let dir = scratch("ci-root");
    let text = failure(&ci_run(Some(&dir)));
    assert!(text.contains(&format!("PDK_ROOT={} holds no ihp-sg13g2", dir.display())), "{text}");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn qcrit_of_a_cell_not_yet_discovered_names_the_discover_command() {
    let dir = scratch("not-discovered");
    let build = dir.display().to_string();
    let text = failure(&nipcharge(&["qcrit", "--cell", "nokit_cell", "--build", &build], Some(&common::pdk_root())));
    let json = std::fs::canonicalize(&dir).unwrap().join("discover/nokit_cell.json");
    assert!(
        text.contains(&format!(
            "nokit_cell has not been discovered: run `nipcharge discover --cell nokit_cell` first (no {})",
            json.display()
        )),
        "{text}"
    );
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn reuse_state_without_or_with_garbled_verdicts_fails_before_any_run() {
    let root = common::pdk_root();
    let dir = scratch("reuse-state");
    let build = dir.join("build");
    let build_text = build.display().to_string();
    let found = nipcharge(&["discover", "--cell", "sg13g2_dlhrq_1", "--build", &build_text], Some(&root));
    assert!(found.status.success(), "{}", String::from_utf8_lossy(&found.stderr));

    let args = ["qcrit", "--cell", "sg13g2_dlhrq_1", "--build", &build_text, "--reuse-state"];
    let text = failure(&nipcharge(&args, Some(&root)));
    assert!(text.contains("loadclaim/verdict.txt: No such file") && text.contains("make loadclaim writes it"), "{text}");

    let verdicts = dir.join("verdict.txt");
    std::fs::write(&verdicts, "sg13g2_dlhrq_1 holds: worst Qcrit difference +0.000 fC\nsg13g2_dlhrq_1 perhaps\n").unwrap();
    let verdicts_text = verdicts.display().to_string();
    let text = failure(&nipcharge(&[&args[..], &["--verdicts", &verdicts_text]].concat(), Some(&root)));
    assert!(text.contains("verdict.txt:2: not a verdict line: sg13g2_dlhrq_1 perhaps"), "{text}");
    assert!(!build.join("runs").exists(), "a run folder was made before the verdicts were read");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn unseen_points_and_starts_that_do_not_read_fail_before_any_run() {
    let root = common::pdk_root();
    let dir = scratch("unseen-options");
    let runs = dir.join("runs").display().to_string();
    let lib = dir.join("none.lib").display().to_string();
    let base = ["unseen", "--lib", lib.as_str(), "--corner", "tt", "--vdd", "1.2", "--runs", runs.as_str(), "--table", "fall_constraint"];
    for (extra, says) in [
        (["--point-ps", "100,350,7"], "is not two figures"),
        (["--point-ps", "100;350"], "--point-ps 100;350"),
        (["--point-ps", "100,abc"], "--point-ps 100,abc"),
        (["--start", "same"], "neither settled nor other"),
    ] {
        let args: Vec<&str> = base.iter().copied().chain(extra).collect();
        let text = failure(&nipcharge(&args, Some(&root)));
        assert!(text.contains(says), "{extra:?}: {text}");
    }
    let without: Vec<&str> = base[..base.len() - 2].iter().copied().chain(["--point-ps", "100,350"]).collect();
    let text = failure(&nipcharge(&without, Some(&root)));
    assert!(text.contains("--point-ps needs --table"), "{text}");
    std::fs::remove_dir_all(&dir).ok();
}
