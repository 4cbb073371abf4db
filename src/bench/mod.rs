//! The mapping and paths benches of the Liberty sign-off. Both map the small test design of
//! `synth/` with Yosys. The mapping bench counts what Yosys could not map, and the paths bench
//! times the mapped netlist in OpenSTA and in ngspice from the kit's subcircuits, and compares
//! the arrival of every output.

pub mod deck;
pub mod paths;
pub mod sta;
pub mod verilog;
pub mod yosys;

use std::path::{Path, PathBuf};

use crate::liberty::Library;
use crate::qcrit::scan::netlist_cells;
use crate::Result;
use yosys::Script;

/// The test design and the ports that the ngspice deck drives.
#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    pub verilog: PathBuf,
    pub top: String,
    pub clock: String,
    /// Active-low asynchronous reset of every register.
    pub reset: String,
    pub data: String,
    /// Signals whose latch the design means, so that Yosys's warning on them is expected.
    pub latches: Vec<String>,
}

impl Design {
    /// The three-stage shift register with its output latch, under the project's root.
    pub fn shift(root: &Path) -> Design {
        Design {
            verilog: root.join("synth/shift.v"),
            top: "shift".to_string(),
            clock: "clk".to_string(),
            reset: "reset_n".to_string(),
            data: "d".to_string(),
            latches: vec!["q".to_string()],
        }
    }
}

/// The mapping bench over several libraries, with one line a library on `log`. With a
/// netlist, a mapped cell that it lacks counts as an error.
pub fn mapping(script: &Script, design: &Design, libraries: &[PathBuf], netlist: Option<&Path>, dir: &Path, log: &mut dyn std::io::Write) -> Result<String> {
    let cells = match netlist {
        Some(path) => netlist_cells(path)?,
        None => Vec::new(),
    };
    let mut counts = Vec::new();
    for (i, liberty) in libraries.iter().enumerate() {
        let mapped = yosys::map(script, design, liberty, &dir.join(format!("lib{i}")))?;
        let library = Library::read(liberty)?;
        let mut count = yosys::count(&mapped, &library);
        if netlist.is_some() {
            count.errors.extend(yosys::missing_subcircuits(&mapped, &cells));
        }
        writeln!(log, "{}: {} flip-flops, {} latches, {} errors", liberty.display(), count.flip_flops, count.latches, count.errors.len())?;
        for e in &count.errors {
            writeln!(log, "  {e}")?;
        }
        counts.push(count);
    }
    yosys::figures(&counts)
}
