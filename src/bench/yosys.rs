//! Mapping the test design with Yosys, and judging what Yosys printed and wrote.

use std::path::{Path, PathBuf};
use std::process::Command;

use super::verilog::{self, Module};
use super::Design;
use crate::liberty::Library;
use crate::netlist::Subckt;
use crate::{fail, Error, Result};

/// The Yosys script and the cells it must not pick.
#[derive(Debug, Clone)]
pub struct Script {
    pub path: PathBuf,
    /// Cell name patterns passed to `dfflibmap` and `abc` as `-dont_use`.
    pub dont_use: Vec<String>,
}

/// The lines of a Yosys run that count against the library.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Log {
    pub errors: Vec<String>,
    pub warnings: Vec<String>,
}

/// One Yosys run with its judged log, the design before any library cell was chosen, and the
/// mapped netlist, each present only where Yosys wrote it.
#[derive(Debug, Clone)]
pub struct Mapped {
    pub liberty: PathBuf,
    pub log: Log,
    pub generic: Option<Module>,
    pub netlist: Option<Module>,
    pub netlist_file: PathBuf,
}

/// Storage of one kind, by the internal cell types that Yosys infers.
fn generic_kind(cell: &str) -> Option<Kind> {
    let flip_flop = ["$_DFF", "$_SDFF", "$_ALDFF", "$_DFFSR", "$_DFFE"];
    if flip_flop.iter().any(|p| cell.starts_with(p)) {
        Some(Kind::FlipFlop)
    } else if cell.starts_with("$_DLATCH") || cell.starts_with("$_SR_") {
        Some(Kind::Latch)
    } else {
        None
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    FlipFlop,
    Latch,
}

/// Sorts every line of a Yosys run. Errors and warnings count, except the warning that the
/// design's own latches were inferred. Any other line that mentions an error or a warning
/// counts as an error, since we cannot tell what it means.
pub fn judge_log(stdout: &str, stderr: &str, design: &Design) -> Log {
    let expected: Vec<String> = design
        .latches
        .iter()
        .map(|signal| format!("Warning: Latch inferred for signal `\\{}.\\{signal}' ", design.top))
        .collect();
    let mut log = Log::default();
    let mut seen = 0;
    let mut summary = None;
    for line in stdout.lines().chain(stderr.lines()).map(str::trim) {
        let lower = line.to_ascii_lowercase();
        if line.starts_with("ERROR:") {
            log.errors.push(line.to_string());
        } else if line.starts_with("Warning:") {
            seen += 1;
            if !expected.iter().any(|e| line.starts_with(e.as_str())) {
                log.warnings.push(line.to_string());
            }
        } else if let Some(rest) = line.strip_prefix("Warnings: ") {
            match rest.split_once(" unique messages, ").and_then(|(_, t)| t.strip_suffix(" total")) {
                Some(total) if total.parse::<usize>().is_ok() => summary = total.parse::<usize>().ok(),
                _ => log.errors.push(format!("unread summary: {line}")),
            }
        } else if let Some(rest) = line.strip_prefix("Found and reported ") {
            match rest.strip_suffix(" problems.").and_then(|n| n.parse::<usize>().ok()) {
                Some(0) => {}
                Some(n) => log.errors.push(format!("check found {n} problems")),
                None => log.errors.push(format!("unread check line: {line}")),
            }
        } else if lower.contains("error") || lower.contains("warning") {
            log.errors.push(format!("unread line: {line}"));
        }
    }
    if let Some(total) = summary {
        if total != seen {
            log.errors.push(format!("Yosys counts {total} warnings and the log holds {seen}"));
        }
    }
    log
}

/// Runs the script on one library, in `dir`. A missing library, a Yosys that does not start
/// or ends without saying why, and a netlist that we cannot read are errors; an `ERROR:` line
/// of Yosys is kept in the log and counted.
pub fn map(script: &Script, design: &Design, liberty: &Path, dir: &Path) -> Result<Mapped> {
    if !liberty.is_file() {
        fail!("library {} is not there", liberty.display());
    }
    if !script.path.is_file() {
        fail!("Yosys script {} is not there", script.path.display());
    }
    std::fs::create_dir_all(dir)?;
    let generic_file = dir.join("generic.v");
    let netlist_file = dir.join("mapped.v");
    for stale in [&generic_file, &netlist_file] {
        if stale.exists() {
            std::fs::remove_file(stale)?;
        }
    }
    let absolute = |p: &Path| std::fs::canonicalize(p).map_err(|e| Error(format!("{}: {e}", p.display())));

    let output = Command::new("yosys")
        .arg("-c")
        .arg(absolute(&script.path)?)
        .current_dir(dir)
        .env("DESIGN", absolute(&design.verilog)?)
        .env("TOP", &design.top)
        .env("LIBERTY", absolute(liberty)?)
        .env("DONT_USE", script.dont_use.join(" "))
        .env("GENERIC", &generic_file)
        .env("MAPPED", &netlist_file)
        .output()
        .map_err(|e| Error(format!("cannot run yosys: {e}")))?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    std::fs::write(dir.join("yosys.log"), format!("{stdout}{stderr}"))?;
    let log = judge_log(&stdout, &stderr, design);

    match output.status.code() {
        Some(0) => {}
        Some(_) if log.errors.iter().any(|e| e.starts_with("ERROR:")) => {}
        Some(code) => fail!("yosys ended with {code} on {} and printed no error; see {}", liberty.display(), dir.join("yosys.log").display()),
        None => fail!("yosys was killed ({}) on {}", output.status, liberty.display()),
    }
    let read = |file: &Path| -> Result<Option<Module>> {
        if !file.is_file() {
            return Ok(None);
        }
        let text = std::fs::read_to_string(file)?;
        verilog::parse(&text, &file.display().to_string()).map(Some)
    };
    let generic = read(&generic_file)?;
    let netlist = read(&netlist_file)?;
    if output.status.success() && netlist.is_none() {
        fail!("yosys ended normally on {} and wrote no netlist", liberty.display());
    }
    Ok(Mapped { liberty: liberty.to_path_buf(), log, generic, netlist, netlist_file })
}

/// What one library's mapping counts.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Count {
    pub flip_flops: usize,
    pub latches: usize,
    /// Every Yosys error and library warning, and every storage element or other cell left
    /// unmapped, each by name.
    pub errors: Vec<String>,
}

/// Counts the storage cells of the mapped netlist by their Liberty group, and the storage
/// elements of the design that did not reach a library cell of their kind.
pub fn count(mapped: &Mapped, library: &Library) -> Count {
    let mut count = Count::default();
    count.errors.extend(mapped.log.errors.iter().cloned());
    count.errors.extend(mapped.log.warnings.iter().cloned());

    let mut inferred = (0, 0);
    match &mapped.generic {
        Some(generic) => {
            for instance in &generic.instances {
                match generic_kind(&instance.cell) {
                    Some(Kind::FlipFlop) => inferred.0 += 1,
                    Some(Kind::Latch) => inferred.1 += 1,
                    None => {}
                }
            }
        }
        None => count.errors.push("Yosys stopped before the design was synthesised".to_string()),
    }

    let Some(netlist) = &mapped.netlist else {
        count.errors.push("Yosys wrote no mapped netlist".to_string());
        return count;
    };
    let mut left = (0, 0);
    for instance in &netlist.instances {
        if instance.cell.starts_with('$') {
            count.errors.push(format!("{} of type {} is left unmapped", instance.name, instance.cell));
            match generic_kind(&instance.cell) {
                Some(Kind::FlipFlop) => left.0 += 1,
                Some(Kind::Latch) => left.1 += 1,
                None => {}
            }
            continue;
        }
        match library.cells.iter().find(|c| c.name == instance.cell) {
            Some(cell) => match cell.storage.as_ref().map(|s| s.group.as_str()) {
                Some("ff") => count.flip_flops += 1,
                Some("latch") => count.latches += 1,
                _ => {}
            },
            None => count.errors.push(format!("{} is a {}, which the library lacks", instance.name, instance.cell)),
        }
    }

    // storage that vanished, or became a cell of another kind
    if inferred.0 > count.flip_flops + left.0 {
        count.errors.push(format!("{} of {} flip-flops are missing from the mapped netlist", inferred.0 - count.flip_flops - left.0, inferred.0));
    }
    if inferred.1 > count.latches + left.1 {
        count.errors.push(format!("{} of {} latches are missing from the mapped netlist", inferred.1 - count.latches - left.1, inferred.1));
    }
    count
}

/// Instances of the mapped netlist whose cell has no subcircuit among `cells`, so that the
/// mapped design could not be simulated from the transistor netlist.
pub fn missing_subcircuits(mapped: &Mapped, cells: &[Subckt]) -> Vec<String> {
    let Some(netlist) = &mapped.netlist else { return Vec::new() };
    netlist
        .instances
        .iter()
        .filter(|i| !i.cell.starts_with('$') && !cells.iter().any(|c| c.name.eq_ignore_ascii_case(&i.cell)))
        .map(|i| format!("{} is a {}, which has no subcircuit in the netlist", i.name, i.cell))
        .collect()
}

/// The mapping bench's figures over several libraries: every error of each, and the fewest
/// flip-flops and latches that any of them mapped.
pub fn figures(counts: &[Count]) -> Result<String> {
    if counts.is_empty() {
        fail!("no library was mapped");
    }
    let errors: usize = counts.iter().map(|c| c.errors.len()).sum();
    let flip_flops = counts.iter().map(|c| c.flip_flops).min().unwrap_or(0);
    let latches = counts.iter().map(|c| c.latches).min().unwrap_or(0);
    Ok(format!("errors = {errors}\nflip_flops = {flip_flops}\nlatches = {latches}\n"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn design() -> Design {
        Design::shift(Path::new("."))
    }

    const CLEAN: &str = "2. Executing Liberty frontend: lib.lib\n\
        Warning: Latch inferred for signal `\\shift.\\q' from process `\\shift.$proc$shift.v:20$3': $auto$proc_dlatch.cc:543:proc_dlatch$34\n\
        3.26. Executing CHECK pass (checking for obvious problems).\n\
        Found and reported 0 problems.\n\
        unmapped dff/dlatch cell: $_DFF_N_\n\
        Warnings: 1 unique messages, 1 total\n\
        End of script.\n";

    #[test]
    fn the_designs_own_latch_is_no_warning() {
        assert_eq!(judge_log(CLEAN, "", &design()), Log::default());
    }

    #[test]
    fn one_library_warning_counts() {
        let text = CLEAN.replace("Warnings: 1 unique messages, 1 total", "Warning: Found unsupported expression 'X' in pin attribute of cell 'c'\nWarnings: 2 unique messages, 2 total");
        let log = judge_log(&text, "", &design());
        assert!(log.errors.is_empty(), "{log:?}");
        assert_eq!(log.warnings.len(), 1);
    }

    #[test]
    fn a_latch_the_design_does_not_mean_counts() {
        let text = CLEAN.replace("`\\shift.\\q'", "`\\shift.\\q1'");
        assert_eq!(judge_log(&text, "", &design()).warnings.len(), 1);
    }

    #[test]
    fn unread_lines_that_look_like_errors_count() {
        for line in ["Error in the liberty file", "a warning without its prefix", "Found and reported 2 problems.", "Found and reported many problems.", "Warnings: some unique messages"] {
            let log = judge_log(&format!("{CLEAN}{line}\n"), "", &design());
            assert_eq!(log.errors.len(), 1, "{line}: {log:?}");
        }
        let log = judge_log(CLEAN, "ERROR: FF shift.$auto (type $_DLATCH_PN0_) cannot be legalized\n", &design());
        assert_eq!(log.errors.len(), 1);
        let log = judge_log(&CLEAN.replace("1 total", "2 total"), "", &design());
        assert_eq!(log.errors, ["Yosys counts 2 warnings and the log holds 1"]);
    }

    const GENERIC: &str = "module shift(clk, d, q);\ninput clk;\ninput d;\noutput q;\nwire s;\n\
        \\$_DFF_PN0_ a (.C(clk), .D(d), .Q(s), .R(d));\n\\$_DLATCH_PN0_ b (.D(s), .E(clk), .Q(q), .R(d));\nendmodule\n";

    fn counted(mapped: &str) -> Count {
        let library = Library::parse(include_str!("../../tests/cases/bench/storage_only.lib"), "storage_only.lib").unwrap();
        let mapped = Mapped {
            liberty: PathBuf::from("storage_only.lib"),
            log: Log::default(),
            generic: Some(verilog::parse(GENERIC, "generic.v").unwrap()),
            netlist: Some(verilog::parse(mapped, "mapped.v").unwrap()),
            netlist_file: PathBuf::from("mapped.v"),
        };
        count(&mapped, &library)
    }

    #[test]
    fn each_storage_element_that_is_not_mapped_counts_once() {
        let mapped = GENERIC.replace("\\$_DFF_PN0_ a (.C(clk)", "sg13g2_dfrbp_1 a (.CLK(clk)").replace("\\$_DLATCH_PN0_ b (.D(s), .E(clk)", "sg13g2_dlhrq_1 b (.D(s), .GATE(clk)");
        assert_eq!(counted(&mapped), Count { flip_flops: 1, latches: 1, errors: vec![] });

        // the latch left as Yosys inferred it
        let left = GENERIC.replace("\\$_DFF_PN0_ a (.C(clk)", "sg13g2_dfrbp_1 a (.CLK(clk)");
        let c = counted(&left);
        assert_eq!((c.flip_flops, c.latches), (1, 0));
        assert_eq!(c.errors, ["b of type $_DLATCH_PN0_ is left unmapped"]);

        // the flip-flop gone, and a cell that the library lacks
        let gone = mapped.replace("sg13g2_dfrbp_1 a (.CLK(clk), .D(d), .Q(s), .R(d));", "sg13g2_buf_1 a (.A(d), .X(s));");
        let c = counted(&gone);
        assert_eq!(c.errors, ["a is a sg13g2_buf_1, which the library lacks", "1 of 1 flip-flops are missing from the mapped netlist"]);
    }

    #[test]
    fn figures_take_every_error_and_the_fewest_cells() {
        let a = Count { flip_flops: 3, latches: 1, errors: vec![] };
        let b = Count { flip_flops: 2, latches: 0, errors: vec!["x".into()] };
        for pair in [[a.clone(), b.clone()], [b, a]] {
            assert_eq!(figures(&pair).unwrap(), "errors = 1\nflip_flops = 2\nlatches = 0\n");
        }
        assert!(figures(&[]).is_err());
    }
}
