//! The mapping and paths benches as signoff runs them, on hand-made libraries and on the
//! kit's shipped tt library.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;
use common::{kit, project};

fn scratch(name: &str) -> PathBuf {
    common::scratch(&format!("benches-{name}"))
}

fn nipcharge(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_nipcharge")).args(args).current_dir(project()).output().unwrap()
}

fn shipped_tt() -> PathBuf {
    kit().stdcell_liberty("sg13g2_stdcell_typ_1p20V_25C")
}

/// The figures of a run that must end normally.
fn figures(out: &Output) -> Vec<(String, String)> {
    let stdout = String::from_utf8_lossy(&out.stdout);
    assert!(out.status.success(), "{stdout}{}", String::from_utf8_lossy(&out.stderr));
    stdout
        .lines()
        .filter_map(|l| l.split_once(" = "))
        .map(|(n, v)| (n.to_string(), v.to_string()))
        .collect()
}

fn figure(figures: &[(String, String)], name: &str) -> f64 {
    figures.iter().find(|(n, _)| n == name).unwrap_or_else(|| panic!("no figure {name} in {figures:?}")).1.parse().unwrap()
}

fn failure(out: &Output) -> String {
    let stderr = String::from_utf8_lossy(&out.stderr).to_string();
    assert_eq!(out.status.code(), Some(1), "{}{stderr}", String::from_utf8_lossy(&out.stdout));
    assert!(!stderr.contains("panicked"), "{stderr}");
    stderr
}

fn mapping(lib: &Path, dir: &Path) -> Output {
    nipcharge(&["mapping", "--lib", &lib.display().to_string(), "--dont-use", "sg13g2_dfrbpq_*", "--out", &dir.display().to_string()])
}

#[test]
fn mapping_with_the_two_storage_cells_is_clean() {
    let dir = scratch("storage");
    let f = figures(&mapping(&project().join("tests/cases/bench/storage_only.lib"), &dir));
    assert_eq!((figure(&f, "errors"), figure(&f, "flip_flops"), figure(&f, "latches")), (0.0, 3.0, 1.0));
    let f = figures(&mapping(&shipped_tt(), &dir));
    assert_eq!((figure(&f, "errors"), figure(&f, "flip_flops"), figure(&f, "latches")), (0.0, 3.0, 1.0));
}

#[test]
fn a_mapped_cell_without_a_subcircuit_is_a_mapping_error() {
    let dir = scratch("subcircuits");
    let (_, netlist) = signoff_inputs(&dir);
    let lib = project().join("tests/cases/bench/storage_only.lib");
    let run = |netlist: &Path| {
        nipcharge(&["mapping", "--lib", &lib.display().to_string(), "--netlist", &netlist.display().to_string(), "--out", &dir.join("out").display().to_string()])
    };
    assert_eq!(figure(&figures(&run(&netlist)), "errors"), 0.0);

    // the flip-flop alone: the latch has no subcircuit
    let flops = dir.join("flops.spice");
    let text = std::fs::read_to_string(&netlist).unwrap();
    std::fs::write(&flops, text.lines().filter(|l| !l.contains("dlhrq")).collect::<Vec<_>>().join("\n")).unwrap();
    let out = run(&flops);
    assert_eq!(figure(&figures(&out), "errors"), 1.0);
    assert!(String::from_utf8_lossy(&out.stderr).contains("sg13g2_dlhrq_1, which has no subcircuit"));
    assert!(failure(&run(&dir.join("nowhere.spice"))).contains("nowhere.spice"));
}

/// Review finding DR20: Yosys stops on the latch when the library has none.
#[test]
fn a_library_without_a_latch_gives_mapping_errors() {
    let dir = scratch("no-latch");
    let out = mapping(&project().join("tests/cases/bench/flops_only.lib"), &dir);
    let f = figures(&out);
    assert!(figure(&f, "errors") >= 1.0, "{f:?}");
    assert_eq!(figure(&f, "latches"), 0.0);
    assert!(String::from_utf8_lossy(&out.stderr).contains("cannot be legalized"));

    // with a good library beside it, the errors still count and the fewest cells are printed
    let both = nipcharge(&[
        "mapping",
        "--lib",
        "tests/cases/bench/storage_only.lib",
        "--lib",
        "tests/cases/bench/flops_only.lib",
        "--out",
        &dir.display().to_string(),
    ]);
    let f = figures(&both);
    assert!(figure(&f, "errors") >= 1.0 && figure(&f, "latches") == 0.0, "{f:?}");
}

#[test]
fn a_missing_or_garbled_library_fails_the_mapping() {
    let dir = scratch("missing");
    let text = failure(&mapping(&dir.join("nowhere.lib"), &dir));
    assert!(text.contains("nowhere.lib is not there"), "{text}");
    let text = failure(&mapping(&project().join("tests/cases/bench/garbled.lib"), &dir));
    assert!(text.contains("garbled.lib"), "{text}");
}

/// Header and netlist written the way signoff writes them, for the kit's tt models at 25 C and
/// the cells that discovery writes to BUILD/netlist.
fn signoff_inputs(dir: &Path) -> (PathBuf, PathBuf) {
    let build = dir.join("build");
    let out = nipcharge(&["discover", "--cell", "sg13g2_dfrbp_1", "--cell", "sg13g2_dlhrq_1", "--build", &build.display().to_string()]);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let header = dir.join("header.spice");
    std::fs::write(&header, format!(".lib {} mos_tt\n.temp 25\n.param vdd=1.2\n", kit().corner_lib().display())).unwrap();
    let netlist = dir.join("cells.spice");
    let mut text = String::from("* The cells of bench paths\n");
    for cell in ["sg13g2_dfrbp_1", "sg13g2_dlhrq_1"] {
        text.push_str(&format!(".include \"{}\"\n", build.join("netlist").join(format!("{cell}.sp")).display()));
    }
    std::fs::write(&netlist, text).unwrap();
    (header, netlist)
}

fn paths(lib: &Path, header: &Path, netlist: &Path, dir: &Path) -> Output {
    nipcharge(&[
        "paths",
        "--lib",
        &lib.display().to_string(),
        "--dont-use",
        "sg13g2_dfrbpq_*",
        "--header",
        &header.display().to_string(),
        "--netlist",
        &netlist.display().to_string(),
        "--vdd",
        "1.2",
        "--temperature",
        "25",
        "--build",
        &dir.join("build").display().to_string(),
        "--out",
        &dir.join("paths").display().to_string(),
    ])
}

/// A development run against the kit's own tt tables, with each path's two arrivals on
/// standard error.
#[test]
fn paths_against_the_shipped_tt_library() {
    let dir = scratch("paths-tt");
    let (header, netlist) = signoff_inputs(&dir);
    let out = paths(&shipped_tt(), &header, &netlist, &dir);
    eprintln!("{}{}", String::from_utf8_lossy(&out.stderr), String::from_utf8_lossy(&out.stdout));
    let f = figures(&out);
    assert_eq!(figure(&f, "paths"), 8.0);
    assert_eq!(figure(&f, "over_bound"), 0.0);
    assert!(figure(&f, "worst_pct").abs() <= 10.0);
    assert!(String::from_utf8_lossy(&out.stdout).contains("worst path: clock to "));
}

/// Scales the CLK to Q cell_rise table of sg13g2_dfrbp_1 in a copy of a library.
fn scale_clock_to_q_rise(text: &str, factor: f64) -> String {
    let cell = text.find("cell (sg13g2_dfrbp_1)").expect("the flip-flop");
    let pin = cell + text[cell..].find("pin (Q)").expect("its Q pin");
    let clock = pin + text[pin..].find("related_pin : \"CLK\"").expect("the CLK arc");
    let table = clock + text[clock..].find("cell_rise").expect("its cell_rise table");
    let start = table + text[table..].find("values (").expect("values") + "values (".len();
    let end = start + text[start..].find(");").expect("the end of the values");
    let mut scaled = String::new();
    for (i, part) in text[start..end].split('"').enumerate() {
        if i % 2 == 1 {
            let numbers: Vec<String> = part.split(',').map(|v| format!("{:.6}", v.trim().parse::<f64>().unwrap() * factor)).collect();
            scaled.push_str(&numbers.join(", "));
        } else {
            scaled.push_str(part);
        }
        scaled.push('"');
    }
    scaled.pop();
    let banner = format!("/* Deliberate test bug: the CLK to Q cell_rise table of sg13g2_dfrbp_1 is scaled by {factor}. */\n");
    format!("{banner}{}{scaled}{}", &text[..start], &text[end..])
}

#[test]
fn a_clock_to_q_table_scaled_by_a_fifth_is_over_the_bound() {
    let dir = scratch("paths-scaled");
    let (header, netlist) = signoff_inputs(&dir);
    let original = std::fs::read_to_string(shipped_tt()).unwrap();
    let scaled = scale_clock_to_q_rise(&original, 1.2);
    assert_ne!(scaled, original);
    let lib = dir.join("scaled_tt.lib");
    std::fs::write(&lib, scaled).unwrap();

    let out = paths(&lib, &header, &netlist, &dir);
    eprintln!("{}{}", String::from_utf8_lossy(&out.stderr), String::from_utf8_lossy(&out.stdout));
    let f = figures(&out);
    assert_eq!(figure(&f, "paths"), 8.0);
    assert!(figure(&f, "over_bound") > 0.0, "{f:?}");
    assert!(figure(&f, "worst_pct") > 10.0, "{f:?}");
}

#[test]
fn the_paths_bench_fails_on_a_missing_garbled_or_latchless_library() {
    let dir = scratch("paths-broken");
    // the library is read before any input, so these inputs are never opened
    let header = dir.join("header.spice");
    let netlist = dir.join("cells.spice");
    std::fs::write(&header, "* not read\n").unwrap();
    std::fs::write(&netlist, "* not read\n").unwrap();
    let text = failure(&paths(&dir.join("nowhere.lib"), &header, &netlist, &dir));
    assert!(text.contains("nowhere.lib"), "{text}");
    let text = failure(&paths(&project().join("tests/cases/bench/garbled.lib"), &header, &netlist, &dir));
    assert!(text.contains("garbled.lib"), "{text}");
    let text = failure(&paths(&project().join("tests/cases/bench/flops_only.lib"), &header, &netlist, &dir));
    assert!(text.contains("mapping with") && text.contains("cannot be legalized"), "{text}");

    // mapped cleanly, but with no arcs, so OpenSTA finds no clocked path
    let text = failure(&paths(&project().join("tests/cases/bench/storage_only.lib"), &header, &netlist, &dir));
    assert!(text.contains("report of q1 rise"), "{text}");
}

#[test]
fn a_missing_tool_fails_the_bench() {
    let dir = scratch("tools");
    let lib = project().join("tests/cases/bench/storage_only.lib").display().to_string();
    let out = dir.join("out").display().to_string();
    let run = |args: &[&str], path: &Path| Command::new(env!("CARGO_BIN_EXE_nipcharge")).args(args).current_dir(project()).env("PATH", path).output().unwrap();

    let text = failure(&run(&["mapping", "--lib", &lib, "--out", &out], &dir.join("nothing")));
    assert!(text.contains("cannot run yosys"), "{text}");

    // Yosys and ngspice alone on the path, so that the mapping runs and OpenSTA is missing
    let bin = dir.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    for tool in ["yosys", "ngspice"] {
        let found = ["/usr/local/bin", "/usr/bin"].into_iter().map(|d| Path::new(d).join(tool)).find(|p| p.is_file()).expect(tool);
        std::os::unix::fs::symlink(found, bin.join(tool)).unwrap();
    }
    let (header, netlist) = (dir.join("header.spice"), dir.join("cells.spice"));
    std::fs::write(&header, "* not read\n").unwrap();
    std::fs::write(&netlist, "* not read\n").unwrap();
    let (header, netlist) = (header.display().to_string(), netlist.display().to_string());
    let args = ["paths", "--lib", &lib, "--header", &header, "--netlist", &netlist, "--vdd", "1.2", "--temperature", "25", "--out", &out];
    let text = failure(&run(&args, &bin));
    assert!(text.contains("cannot run sta"), "{text}");
}
