//! The committed axes of every table of one cell at one corner, `lib/grids/CORNER/CELL.json`.
//! The refining run, `nipcharge liberty --write-grid`, writes them, and `--grid` reads them back
//! so that a run characterises on exactly those points with no trial points. A missing, garbled
//! or stale file fails the run, which never falls back to refining.

use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use super::constraint::EdgeAxes;
use super::Edge;
use crate::{fail, files, Error, Result};

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GridFile {
    /// The command that wrote the file.
    pub generator: String,
    /// The run, in the words of its command line.
    pub run: String,
    pub cell: String,
    /// Liberty corner name (`tt`).
    pub corner: String,
    pub tables: Vec<TableAxes>,
    /// Where the file was read from, for messages.
    #[serde(skip)]
    pub path: PathBuf,
}

/// The axes of one table in seconds and farads, as the cell model holds them.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TableAxes {
    /// The timing group as the characterisation names it (`D from CLK setup_rising`).
    pub group: String,
    pub kind: String,
    pub index_1: Vec<f64>,
    /// Empty for a one-axis table.
    pub index_2: Vec<f64>,
}

/// The tables that one timing group makes, known before any run.
#[derive(Debug, Clone, PartialEq)]
pub enum Makes {
    /// A delay arc, by its output edges.
    Delay(Vec<Edge>),
    /// A constraint arc, by its constrained edges; a pulse width has one axis.
    Constraint { edges: Vec<Edge>, pulse: bool },
}

impl Makes {
    /// Timing table kinds in the order that the characterisation writes them.
    pub fn kinds(&self) -> Vec<String> {
        match self {
            Makes::Delay(edges) => edges.iter().flat_map(|e| [format!("cell_{}", e.name()), format!("{}_transition", e.name())]).collect(),
            Makes::Constraint { edges, .. } => edges.iter().map(|e| format!("{}_constraint", e.name())).collect(),
        }
    }
}

/// The points of one timing group on committed axes.
#[derive(Debug, Clone, PartialEq)]
pub enum Planned {
    /// Every slew by every load, for all delay, transition and power tables of the arc.
    Delay { slews: Vec<f64>, loads: Vec<f64> },
    /// Each constrained edge on its own axes.
    Constraint(Vec<EdgeAxes>),
}

/// At least two points, each finite and above zero, rising strictly.
fn check_axis(name: &str, axis: &[f64]) -> std::result::Result<(), String> {
    if axis.len() < 2 {
        return Err(format!("{name} has {} points; a table needs at least two", axis.len()));
    }
    if let Some(x) = axis.iter().find(|x| !(x.is_finite() && **x > 0.0)) {
        return Err(format!("{name} holds {x:e}, which is no positive figure"));
    }
    if axis.windows(2).any(|w| w[1] <= w[0]) {
        return Err(format!("{name} does not rise: {axis:?}"));
    }
    Ok(())
}

impl GridFile {
    pub fn path_of(dir: &Path, cell: &str) -> PathBuf {
        dir.join(format!("{cell}.json"))
    }

    /// Reads and checks the grid of one cell at one corner from its folder.
    pub fn read(dir: &Path, cell: &str, corner: &str) -> Result<GridFile> {
        let path = Self::path_of(dir, cell);
        let text = std::fs::read_to_string(&path).map_err(|e| Error(format!("{cell}: no grid file at {}: {e}", path.display())))?;
        Self::parse(&text, &path, cell, corner)
    }

    /// Checks the text of a grid file. `path` names it in messages.
    pub fn parse(text: &str, path: &Path, cell: &str, corner: &str) -> Result<GridFile> {
        let mut grid: GridFile = serde_json::from_str(text).map_err(|e| Error(format!("{cell}: grid file {} is garbled: {e}", path.display())))?;
        grid.path = path.to_path_buf();
        if grid.cell != cell {
            fail!("{cell}: grid file {} is the grid of cell {}", path.display(), grid.cell)
        }
        if grid.corner != corner {
            fail!("{cell}: grid file {} is the grid of corner {}, not {corner}", path.display(), grid.corner)
        }
        for (k, t) in grid.tables.iter().enumerate() {
            let mut axes = vec![("index_1", &t.index_1)];
            if !t.index_2.is_empty() {
                axes.push(("index_2", &t.index_2));
            }
            for (name, axis) in axes {
                check_axis(name, axis).map_err(|e| Error(format!("{cell}: grid file {}, {} {}: {e}", path.display(), t.group, t.kind)))?;
            }
            if grid.tables[..k].iter().any(|u| u.group == t.group && u.kind == t.kind) {
                fail!("{cell}: grid file {} gives {} {} twice", path.display(), t.group, t.kind)
            }
        }
        Ok(grid)
    }

    /// Writes the file as `DIR/CELL.json`, returning its path.
    pub fn write(&self, dir: &Path) -> Result<PathBuf> {
        let path = Self::path_of(dir, &self.cell);
        files::write_atomic(&path, (serde_json::to_string_pretty(self)? + "\n").as_bytes())?;
        Ok(path)
    }

    /// The axes of one table, which must be there with one axis or two as the table has.
    pub fn axes(&self, group: &str, kind: &str, one_axis: bool) -> Result<&TableAxes> {
        let Some(t) = self.tables.iter().find(|t| t.group == group && t.kind == kind) else {
            fail!("{}: grid file {} has no {kind} table of {group}", self.cell, self.path.display())
        };
        if one_axis != t.index_2.is_empty() {
            let shape = if one_axis { "one axis" } else { "two axes" };
            fail!("{}: grid file {} gives {group} {kind} {} points of index_2, where the table has {shape}", self.cell, self.path.display(), t.index_2.len())
        }
        Ok(t)
    }

    /// The points of one timing group, less the tables that `dropped` leaves out. The tables of
    /// a delay arc come from the same runs, so they must share one pair of axes.
    pub fn plan(&self, group: &str, makes: &Makes, dropped: &[String]) -> Result<Planned> {
        match makes {
            Makes::Delay(_) => {
                let kinds: Vec<String> = makes.kinds().into_iter().filter(|k| !dropped.contains(k)).collect();
                let Some(first) = kinds.first() else {
                    fail!("{}: every table of {group} is left out; leave out the group instead", self.cell)
                };
                let axes = self.axes(group, first, false)?;
                for kind in &kinds[1..] {
                    let other = self.axes(group, kind, false)?;
                    if other.index_1 != axes.index_1 || other.index_2 != axes.index_2 {
                        fail!("{}: grid file {} gives {group} {kind} other axes than its {first}; the tables of a delay arc share one grid", self.cell, self.path.display())
                    }
                }
                Ok(Planned::Delay { slews: axes.index_1.clone(), loads: axes.index_2.clone() })
            }
            Makes::Constraint { edges, pulse } => {
                let mut tables = Vec::new();
                for &edge in edges {
                    let kind = format!("{}_constraint", edge.name());
                    if dropped.contains(&kind) {
                        continue;
                    }
                    let axes = self.axes(group, &kind, *pulse)?;
                    tables.push(EdgeAxes { edge, index_1: axes.index_1.clone(), index_2: axes.index_2.clone() });
                }
                Ok(Planned::Constraint(tables))
            }
        }
    }

    /// Every table of the file must be one that the cell makes. `groups` holds each timing group
    /// of the cell with what it makes, None where it is left out and its tables go unchecked.
    pub fn check_known(&self, groups: &[(String, Option<Makes>)]) -> Result<()> {
        for t in &self.tables {
            let known = groups.iter().any(|(g, makes)| *g == t.group && makes.as_ref().is_none_or(|m| m.kinds().contains(&t.kind)));
            if !known {
                fail!("{}: grid file {} gives {} {}, which the cell does not make", self.cell, self.path.display(), t.group, t.kind)
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::timing::constraint::schedule;
    use crate::timing::delay::grid_points;

    const SETUP: &str = "D from GATE setup_falling";
    const PULSE: &str = "GATE from GATE min_pulse_width";
    const DELAY: &str = "Q from GATE rising_edge";

    fn axes(group: &str, kind: &str, index_1: &[f64], index_2: &[f64]) -> TableAxes {
        TableAxes { group: group.into(), kind: kind.into(), index_1: index_1.to_vec(), index_2: index_2.to_vec() }
    }

    /// A latch's grid whose rise and fall setup tables have different axes.
    fn sample() -> GridFile {
        let slews = [18.6e-12, 96.6e-12, 516.4e-12];
        let loads = [1e-15, 23.4e-15, 0.5 * (23.4e-15 + 39e-15)];
        GridFile {
            generator: "nipcharge liberty --corner tt --write-grid lib/grids/tt".into(),
            run: "unit test".into(),
            cell: "sg13g2_dlhrq_1".into(),
            corner: "tt".into(),
            tables: vec![
                axes(DELAY, "cell_rise", &slews, &loads),
                axes(DELAY, "rise_transition", &slews, &loads),
                axes(DELAY, "cell_fall", &slews, &loads),
                axes(DELAY, "fall_transition", &slews, &loads),
                axes(SETUP, "rise_constraint", &[18.6e-12, 267.5e-12, 516.4e-12], &[18.6e-12, 516.4e-12]),
                axes(SETUP, "fall_constraint", &[18.6e-12, 516.4e-12], &[18.6e-12, 142.0e-12, 516.4e-12]),
                axes(PULSE, "rise_constraint", &[18.6e-12, 96.6e-12, 516.4e-12], &[]),
            ],
            path: PathBuf::new(),
        }
    }

    fn text(grid: &GridFile) -> String {
        serde_json::to_string_pretty(grid).unwrap()
    }

    fn parsed(text: &str) -> Result<GridFile> {
        GridFile::parse(text, Path::new("lib/grids/tt/sg13g2_dlhrq_1.json"), "sg13g2_dlhrq_1", "tt")
    }

    fn error(result: Result<impl std::fmt::Debug>) -> String {
        result.unwrap_err().0
    }

    fn setup() -> Makes {
        Makes::Constraint { edges: vec![Edge::Rise, Edge::Fall], pulse: false }
    }

    fn both() -> Makes {
        Makes::Delay(vec![Edge::Rise, Edge::Fall])
    }

    #[test]
    fn a_written_grid_reads_back_the_same() {
        let dir = std::env::temp_dir().join(format!("nipcharge-test-axes-{}", std::process::id()));
        let path = sample().write(&dir).unwrap();
        let back = GridFile::read(&dir, "sg13g2_dlhrq_1", "tt").unwrap();
        std::fs::remove_dir_all(&dir).unwrap();
        // a refined midpoint needs all 17 figures to read back to the bit
        assert_eq!(back, GridFile { path: path.clone(), ..sample() });
        assert_eq!(back.tables[0].index_2[2].to_bits(), (0.5 * (23.4e-15 + 39e-15_f64)).to_bits());
        assert_eq!(path, dir.join("sg13g2_dlhrq_1.json"));
    }

    #[test]
    fn fields_are_written_in_their_order() {
        let text = text(&sample());
        let at = |field: &str| text.find(&format!("\"{field}\"")).unwrap();
        assert!(at("generator") < at("run") && at("run") < at("cell") && at("cell") < at("corner") && at("corner") < at("tables"));
        assert!(at("group") < at("kind") && at("kind") < at("index_1") && at("index_1") < at("index_2"));
        assert!(!text.contains("\"path\""));
    }

    #[test]
    fn a_missing_file_names_the_cell_and_the_path() {
        let dir = std::env::temp_dir().join(format!("nipcharge-test-axes-missing-{}", std::process::id()));
        let message = error(GridFile::read(&dir, "sg13g2_dlhrq_1", "tt"));
        assert!(message.starts_with("sg13g2_dlhrq_1: no grid file at "), "{message}");
        assert!(message.contains(&dir.join("sg13g2_dlhrq_1.json").display().to_string()), "{message}");
    }

    #[test]
    fn a_garbled_file_gives_its_line() {
        // the comma after the corner goes, so line 6 holds "tables" where a comma belongs
        let good = text(&sample());
        assert!(parsed(&good).is_ok());
        let garbled = good.replacen("\"tt\",", "\"tt\"", 1);
        let message = error(parsed(&garbled));
        assert!(message.contains("is garbled") && message.contains("line 6"), "{message}");
        // a field that is not ours, and a field that is missing
        let message = error(parsed(&good.replacen("\"run\"", "\"runs\"", 1)));
        assert!(message.contains("unknown field `runs`") && message.contains("line 3"), "{message}");
        let message = error(parsed(&good.replacen("\"kind\": \"cell_rise\",", "", 1)));
        assert!(message.contains("missing field `kind`"), "{message}");
        assert!(error(parsed("")).contains("is garbled"));
    }

    #[test]
    fn a_grid_of_another_cell_or_corner_fails() {
        let message = error(parsed(&text(&GridFile { cell: "sg13g2_dfrbp_1".into(), ..sample() })));
        assert!(message.contains("the grid of cell sg13g2_dfrbp_1"), "{message}");
        let message = error(parsed(&text(&GridFile { corner: "ss".into(), ..sample() })));
        assert!(message.contains("the grid of corner ss, not tt"), "{message}");
    }

    #[test]
    fn axes_must_rise_be_finite_and_hold_two_points() {
        let with = |index_1: Vec<f64>, index_2: Vec<f64>| {
            let mut grid = sample();
            grid.tables[4].index_1 = index_1;
            grid.tables[4].index_2 = index_2;
            parsed(&text(&grid))
        };
        let loads = vec![18.6e-12, 516.4e-12];
        assert!(with(vec![18.6e-12, 18.61e-12], loads.clone()).is_ok());
        let message = error(with(vec![18.6e-12, 18.6e-12], loads.clone()));
        assert!(message.contains("D from GATE setup_falling rise_constraint: index_1 does not rise"), "{message}");
        assert!(error(with(vec![18.6e-12, 18.59e-12], loads.clone())).contains("does not rise"));
        assert!(error(with(loads.clone(), vec![516.4e-12, 18.6e-12])).contains("index_2 does not rise"));
        assert!(error(with(vec![18.6e-12], loads.clone())).contains("index_1 has 1 points"));
        assert!(error(with(vec![], loads.clone())).contains("index_1 has 0 points"));
        assert!(error(with(loads.clone(), vec![18.6e-12])).contains("index_2 has 1 points"));
        // JSON has no infinity or NaN, so a figure past f64 is garbled text
        let grid = text(&sample()).replacen("1.86e-11", "1e999", 1);
        assert!(error(parsed(&grid)).contains("is garbled"), "{grid}");
        assert!(check_axis("index_1", &[18.6e-12, f64::INFINITY]).unwrap_err().contains("no positive figure"));
        assert!(check_axis("index_1", &[f64::NAN, 18.6e-12]).unwrap_err().contains("no positive figure"));
        assert!(with(vec![1e-18, 18.6e-12], loads.clone()).is_ok());
        assert!(error(with(vec![0.0, 18.6e-12], loads.clone())).contains("no positive figure"));
        assert!(error(with(vec![-1e-18, 18.6e-12], loads)).contains("no positive figure"));
    }

    #[test]
    fn a_table_given_twice_fails() {
        let mut grid = sample();
        grid.tables.push(grid.tables[0].clone());
        assert!(error(parsed(&text(&grid))).contains("gives Q from GATE rising_edge cell_rise twice"));
    }

    #[test]
    fn a_table_the_file_lacks_names_cell_group_and_kind() {
        let mut grid = sample();
        grid.tables.remove(5);
        let grid = parsed(&text(&grid)).unwrap();
        let message = error(grid.plan(SETUP, &setup(), &[]));
        assert_eq!(message, "sg13g2_dlhrq_1: grid file lib/grids/tt/sg13g2_dlhrq_1.json has no fall_constraint table of D from GATE setup_falling");
        // left out, it is not needed
        assert!(grid.plan(SETUP, &setup(), &["fall_constraint".into()]).is_ok());

        let mut grid = sample();
        grid.tables.remove(3);
        let grid = parsed(&text(&grid)).unwrap();
        assert!(error(grid.plan(DELAY, &both(), &[])).contains("no fall_transition table of Q from GATE rising_edge"));
        assert!(grid.plan(DELAY, &Makes::Delay(vec![Edge::Rise]), &[]).is_ok());
    }

    #[test]
    fn a_table_of_the_wrong_shape_fails() {
        let grid = parsed(&text(&sample())).unwrap();
        let message = error(grid.plan(PULSE, &setup(), &["fall_constraint".into()]));
        assert!(message.contains("0 points of index_2, where the table has two axes"), "{message}");
        let message = error(grid.plan(SETUP, &Makes::Constraint { edges: vec![Edge::Rise], pulse: true }, &[]));
        assert!(message.contains("2 points of index_2, where the table has one axis"), "{message}");
    }

    #[test]
    fn the_tables_of_a_delay_arc_share_their_axes() {
        let mut grid = sample();
        grid.tables[3].index_2[1] = 23.5e-15;
        let grid = parsed(&text(&grid)).unwrap();
        assert!(error(grid.plan(DELAY, &both(), &[])).contains("gives Q from GATE rising_edge fall_transition other axes than its cell_rise"));
        assert!(grid.plan(DELAY, &both(), &["fall_transition".into()]).is_ok());
        assert!(error(grid.plan(DELAY, &Makes::Delay(vec![Edge::Rise]), &["cell_rise".into(), "rise_transition".into()])).contains("every table"));
    }

    #[test]
    fn a_table_the_cell_does_not_make_fails() {
        let grid = parsed(&text(&sample())).unwrap();
        let groups = |pulse: Option<Makes>| vec![(DELAY.to_string(), Some(both())), (SETUP.to_string(), Some(setup())), (PULSE.to_string(), pulse)];
        let pulse = Makes::Constraint { edges: vec![Edge::Rise], pulse: true };
        assert!(grid.check_known(&groups(Some(pulse))).is_ok());
        // a left-out group's tables stand unchecked
        assert!(grid.check_known(&groups(None)).is_ok());
        let fall_only = Makes::Constraint { edges: vec![Edge::Fall], pulse: true };
        assert!(error(grid.check_known(&groups(Some(fall_only)))).contains("gives GATE from GATE min_pulse_width rise_constraint, which the cell does not make"));
        assert!(error(grid.check_known(&groups(None)[..2])).contains("GATE from GATE min_pulse_width"));
    }

    #[test]
    fn committed_axes_plan_exactly_their_points() {
        let grid = parsed(&text(&sample())).unwrap();
        let product = |t: &TableAxes| -> Vec<(u64, u64)> {
            let ys = if t.index_2.is_empty() { t.index_1.clone() } else { t.index_2.clone() };
            let mut points: Vec<(u64, u64)> = Vec::new();
            for &x in &t.index_1 {
                if t.index_2.is_empty() {
                    points.push((x.to_bits(), x.to_bits()));
                } else {
                    points.extend(ys.iter().map(|y| (x.to_bits(), y.to_bits())));
                }
            }
            points.sort();
            points
        };
        let bits = |points: Vec<(f64, f64)>| -> Vec<(u64, u64)> {
            let mut b: Vec<(u64, u64)> = points.into_iter().map(|(x, y)| (x.to_bits(), y.to_bits())).collect();
            b.sort();
            b
        };

        // a delay arc runs its grid once for all of its tables
        let Planned::Delay { slews, loads } = grid.plan(DELAY, &both(), &[]).unwrap() else { panic!("no delay plan") };
        assert_eq!(bits(grid_points(&slews, &loads)), product(&grid.tables[0]));

        // each constraint table on its own axes, every point once, and none else
        for (group, makes, first) in [(SETUP, setup(), 4), (PULSE, Makes::Constraint { edges: vec![Edge::Rise], pulse: true }, 6)] {
            let Planned::Constraint(tables) = grid.plan(group, &makes, &[]).unwrap() else { panic!("no constraint plan") };
            let waves = schedule(&tables);
            for (e, table) in tables.iter().enumerate() {
                let run: Vec<(f64, f64)> = waves.iter().flatten().filter(|s| s.table == e).map(|s| (s.constrained_slew, s.related_slew)).collect();
                assert_eq!(bits(run), product(&grid.tables[first + e]), "{group} {}", table.edge.name());
            }
        }

        // a left-out table is not run
        let Planned::Constraint(tables) = grid.plan(SETUP, &setup(), &["rise_constraint".into()]).unwrap() else { panic!("no constraint plan") };
        assert_eq!(tables.len(), 1);
        assert_eq!(tables[0].edge, Edge::Fall);
        assert_eq!(schedule(&tables).iter().flatten().count(), 2 * 3);
    }
}
