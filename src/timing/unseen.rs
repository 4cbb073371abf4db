//! The unseen-point bench: direct ngspice runs at points that the characterisation never saw,
//! against the written Liberty by bilinear interpolation (check C1). A delay or slew point is
//! one run compared as a value. A constraint point is run at the table value less and plus the
//! bound, and the cell must be disturbed at the first and work at the second.

use std::fmt::Write as _;

use super::constraint::{self, ConstraintPoint, SideVerdict, Start};
use super::delay;
use super::grid::{bound, start_bound, unseen_points};
use super::{Bench, Edge};
use crate::discover::function::Arc;
use crate::liberty::model::NamedTable;
use crate::liberty::{self, Values};
use crate::sim::Pool;
use crate::{fail, Result};

/// One timing group of a written cell, as read back from the library.
#[derive(Debug, Clone, PartialEq)]
pub struct LibertyArc {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub when: Option<String>,
    pub tables: Vec<NamedTable>,
}

/// One table value against its direct run.
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub cell: String,
    pub arc: String,
    pub kind: String,
    pub x: f64,
    pub y: f64,
    pub table: f64,
    pub simulated: f64,
}

impl Comparison {
    pub fn error(&self) -> f64 {
        self.table - self.simulated
    }

    /// Error in per cent of the simulated value; infinite where that is zero.
    pub fn percent(&self) -> f64 {
        if self.simulated == 0.0 {
            f64::INFINITY
        } else {
            100.0 * self.error() / self.simulated.abs()
        }
    }

    pub fn over_bound(&self) -> bool {
        self.error().abs() > bound(self.simulated)
    }

    /// Share of the bound used; the worst point is the one with the greatest.
    pub fn share(&self) -> f64 {
        self.error().abs() / bound(self.simulated)
    }

    pub fn line(&self) -> String {
        let (xu, yu) = if self.kind.ends_with("constraint") { ("ps", "ps") } else { ("ps", "fF") };
        let y = if yu == "fF" { self.y * 1e15 } else { self.y * 1e12 };
        format!(
            "{} {} {} at {:.2} {xu}, {:.2} {yu}: table {:.3} ps, ngspice {:.3} ps ({:+.2} %, {:+.3} ps)",
            self.cell,
            self.arc,
            self.kind,
            self.x * 1e12,
            y,
            self.table * 1e12,
            self.simulated * 1e12,
            self.percent(),
            self.error() * 1e12
        )
    }
}

/// One constraint point run at the table value less the start bound, less the bound and plus
/// the bound, in every side state and from each start.
#[derive(Debug, Clone, PartialEq)]
pub struct Check {
    pub cell: String,
    pub arc: String,
    pub kind: String,
    pub x: f64,
    pub y: f64,
    pub table: f64,
    pub bound: f64,
    pub start_bound: f64,
    pub sides: Vec<SideVerdict>,
}

fn named(side: &SideVerdict) -> String {
    format!("{} from {}", side.side, side.start.name())
}

impl Check {
    /// Side states and starts that fail at the value plus the bound: the table is too small
    /// for them.
    pub fn failing_above(&self) -> Vec<String> {
        self.sides.iter().filter(|s| !s.works_above).map(named).collect()
    }

    /// The side states and starts disturbed at the value less the bound; none means that the
    /// table is too large for the worst of them.
    pub fn disturbed_below(&self) -> Vec<String> {
        self.sides.iter().filter(|s| !s.works_below).map(named).collect()
    }

    /// Starts in which every side state works at the value less the start bound, where the
    /// table is too large for that start.
    pub fn starts_apart(&self) -> Vec<&'static str> {
        let mut starts: Vec<Start> = self.sides.iter().map(|s| s.start).collect();
        starts.sort();
        starts.dedup();
        starts.into_iter().filter(|&start| self.sides.iter().filter(|s| s.start == start).all(|s| s.works_start_below)).map(Start::name).collect()
    }

    pub fn over_bound(&self) -> bool {
        self.sides.is_empty() || !self.failing_above().is_empty() || self.disturbed_below().is_empty() || !self.starts_apart().is_empty()
    }

    pub fn line(&self) -> String {
        let (below, above) = ((self.table - self.bound) * 1e12, (self.table + self.bound) * 1e12);
        let apart = (self.table - self.start_bound) * 1e12;
        let verdict = if self.sides.is_empty() {
            "no side state was run, over the bound".to_string()
        } else if !self.failing_above().is_empty() {
            format!("side state {} fails at {above:.3} ps, over the bound above", self.failing_above().join(", "))
        } else if self.disturbed_below().is_empty() {
            format!("every side state works at {below:.3} ps from every start, over the bound below")
        } else if !self.starts_apart().is_empty() {
            format!("every side state from {} works at {apart:.3} ps, over the start bound below", self.starts_apart().join(" and "))
        } else {
            format!("works at {above:.3} ps in every side state and start and is disturbed at {below:.3} ps in side state {}", self.disturbed_below().join(", "))
        };
        format!("{} {} {} at {:.2} ps, {:.2} ps: table {:.3} ps, {verdict}", self.cell, self.arc, self.kind, self.x * 1e12, self.y * 1e12, self.table * 1e12)
    }
}

/// The figures that the bench prints.
#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub points: usize,
    pub over_bound: usize,
    pub worst: Option<Comparison>,
}

impl Figures {
    /// Counts every point of both kinds; the worst error is that of the points compared as
    /// values, since a constraint point is only inside or outside its bound.
    pub fn of(comparisons: &[Comparison], checks: &[Check]) -> Figures {
        let worst = comparisons.iter().fold(None::<&Comparison>, |w, c| match w {
            Some(w) if w.share() >= c.share() => Some(w),
            _ => Some(c),
        });
        Figures {
            points: comparisons.len() + checks.len(),
            over_bound: comparisons.iter().filter(|c| c.over_bound()).count() + checks.iter().filter(|c| c.over_bound()).count(),
            worst: worst.cloned(),
        }
    }

    /// `name = number` lines for signoff, then the worst point in words.
    pub fn print(&self) -> String {
        let mut out = format!("points = {}\nover_bound = {}\n", self.points, self.over_bound);
        if let Some(w) = &self.worst {
            let _ = writeln!(out, "worst_pct = {:.3}", w.percent().abs());
            let _ = writeln!(out, "worst_ps = {:.3}", w.error().abs() * 1e12);
            let _ = writeln!(out, "worst point: {}", w.line());
        }
        out
    }
}

/// The timing groups of a cell read back from a library, with their tables in SI units. A
/// scalar table or a group with no timing_type has no place in this check and fails it.
pub fn written_arcs(cell: &liberty::Cell) -> Result<Vec<LibertyArc>> {
    let mut out = Vec::new();
    for pin in &cell.pins {
        for timing in &pin.timing {
            let Some(timing_type) = &timing.timing_type else {
                fail!("{} pin {}: timing group at line {} has no timing_type", cell.name, pin.name, timing.line)
            };
            let mut tables = Vec::new();
            for lookup in &timing.lookups {
                let Values::Table(table) = &lookup.values else {
                    fail!("{} pin {}: {} at line {} is a scalar", cell.name, pin.name, lookup.kind, lookup.line)
                };
                let Some(variable_1) = &lookup.variable_1 else {
                    fail!("{} pin {}: {} at line {} has no variable_1", cell.name, pin.name, lookup.kind, lookup.line)
                };
                tables.push(NamedTable {
                    kind: lookup.kind.clone(),
                    variable_1: variable_1.clone(),
                    variable_2: lookup.variable_2.clone(),
                    table: table.clone(),
                });
            }
            out.push(LibertyArc {
                pin: pin.name.clone(),
                related_pin: timing.related_pin.clone(),
                timing_type: timing_type.clone(),
                when: timing.when.clone(),
                tables,
            });
        }
    }
    Ok(out)
}

/// The timing groups whose name starts with `prefix`, or all of them.
pub fn chosen(arcs: Vec<LibertyArc>, prefix: Option<&str>) -> Vec<LibertyArc> {
    match prefix {
        Some(p) => arcs.into_iter().filter(|a| label(a).starts_with(p)).collect(),
        None => arcs,
    }
}

fn label(arc: &LibertyArc) -> String {
    let when = arc.when.as_deref().map(|w| format!(" when {w}")).unwrap_or_default();
    format!("{} from {} {}{when}", arc.pin, arc.related_pin, arc.timing_type)
}

/// The discovered arc that a written timing group stands for.
pub fn discovered<'a>(arcs: &'a [Arc], written: &LibertyArc) -> Result<&'a Arc> {
    match arcs
        .iter()
        .find(|a| a.pin == written.pin && a.related_pin == written.related_pin && a.timing_type == written.timing_type && a.when == written.when)
    {
        Some(a) => Ok(a),
        None => fail!("the library's arc {} is not one that discovery gives", label(written)),
    }
}

/// Output edge and quantity of a delay table kind.
fn delay_quantity(kind: &str) -> Result<(Edge, bool)> {
    match kind {
        "cell_rise" => Ok((Edge::Rise, true)),
        "cell_fall" => Ok((Edge::Fall, true)),
        "rise_transition" => Ok((Edge::Rise, false)),
        "fall_transition" => Ok((Edge::Fall, false)),
        other => fail!("delay table of kind {other}"),
    }
}

/// What the bench checks of each timing group: every table at its unseen points from both
/// starts, or one table kind at given points from the given starts.
#[derive(Debug, Clone, PartialEq)]
pub struct Selection {
    pub kind: Option<String>,
    pub points: Option<Vec<(f64, f64)>>,
    pub starts: Vec<Start>,
}

impl Default for Selection {
    fn default() -> Selection {
        Selection { kind: None, points: None, starts: Start::ALL.to_vec() }
    }
}

/// Every delay, transition and constraint table of one written cell against direct runs.
pub fn compare_cell(bench: &Bench, pool: &Pool, written: &[LibertyArc], selection: &Selection) -> Result<(Vec<Comparison>, Vec<Check>)> {
    let cell = &bench.found.cell;
    let mut out = Vec::new();
    let mut checks = Vec::new();
    for group in written {
        let arc = discovered(&bench.found.function.arcs, group)?;
        let delay_tables: Vec<&NamedTable> =
            group.tables.iter().filter(|t| t.kind.starts_with("cell_") || t.kind.ends_with("_transition")).collect();
        let constraint_tables: Vec<&NamedTable> = group.tables.iter().filter(|t| t.kind.ends_with("_constraint")).collect();
        if delay_tables.len() + constraint_tables.len() != group.tables.len() {
            fail!("{cell} {}: a table of a kind that the bench does not compare", label(group))
        }
        let picked = |t: &&NamedTable| selection.kind.as_ref().map(|k| *k == t.kind).unwrap_or(true);
        let delay_tables: Vec<&NamedTable> = delay_tables.into_iter().filter(picked).collect();
        let constraint_tables: Vec<&NamedTable> = constraint_tables.into_iter().filter(picked).collect();
        let at = |table: &crate::timing::Table| selection.points.clone().unwrap_or_else(|| unseen_points(table));

        // delay and transition: one run per point serves every table of the arc
        if let Some(first) = delay_tables.first() {
            if let Some(other) = delay_tables.iter().find(|t| t.table.index_1 != first.table.index_1 || t.table.index_2 != first.table.index_2) {
                fail!("{cell} {}: {} and {} have different axes", label(group), first.kind, other.kind)
            }
            let points = at(&first.table);
            let measured = delay::measure_arc(bench, pool, arc, &points)?;
            if measured.len() != points.len() {
                fail!("{cell} {}: {} runs for {} points", label(group), measured.len(), points.len())
            }
            for table in &delay_tables {
                let (edge, is_delay) = delay_quantity(&table.kind)?;
                for ((x, y), m) in points.iter().zip(&measured) {
                    let Some(m) = m.iter().find(|m| m.edge == edge) else {
                        fail!("{cell} {} {}: no {} edge at {x:e}, {y:e}", label(group), table.kind, edge.name())
                    };
                    out.push(Comparison {
                        cell: cell.clone(),
                        arc: label(group),
                        kind: table.kind.clone(),
                        x: *x,
                        y: *y,
                        table: table.table.interpolate(*x, *y)?,
                        simulated: if is_delay { m.delay } else { m.transition },
                    });
                }
            }
        }

        for table in &constraint_tables {
            let edge = if table.kind == "rise_constraint" { Edge::Rise } else { Edge::Fall };
            let one_axis = table.table.index_2.is_empty();
            let points = at(&table.table);
            let requests = constraint_requests(edge, &points, one_axis);
            let values: Vec<f64> = points.iter().map(|&(x, y)| table.table.interpolate(x, y)).collect::<Result<_>>()?;
            let results = constraint::check_points(bench, pool, arc, &requests, &values, &selection.starts);
            for (((x, y), value), result) in points.iter().zip(&values).zip(results) {
                let sides = result.map_err(|e| crate::Error(format!("{cell} {} {} at {x:e}, {y:e}: {e}", label(group), table.kind)))?;
                let (bound, start_bound) = (bound(*value), start_bound(*value));
                checks.push(Check { cell: cell.clone(), arc: label(group), kind: table.kind.clone(), x: *x, y: *y, table: *value, bound, start_bound, sides });
            }
        }
    }
    Ok((out, checks))
}

/// Requests at the unseen points of a constraint table.
fn constraint_requests(edge: Edge, points: &[(f64, f64)], one_axis: bool) -> Vec<ConstraintPoint> {
    points
        .iter()
        .map(|&(x, y)| {
            let (constrained_slew, related_slew) = if one_axis { (x, x) } else { (x, y) };
            ConstraintPoint::new(edge, constrained_slew, related_slew)
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn comparison(table: f64, simulated: f64) -> Comparison {
        Comparison { cell: "c".into(), arc: "a".into(), kind: "cell_rise".into(), x: 1e-10, y: 1e-14, table, simulated }
    }

    #[test]
    fn over_bound_just_past_five_per_cent_and_two_ps() {
        assert!(!comparison(104.9e-12, 100e-12).over_bound());
        assert!(comparison(105.1e-12, 100e-12).over_bound());
        assert!(!comparison(11.9e-12, 10e-12).over_bound());
        assert!(comparison(12.1e-12, 10e-12).over_bound());
        assert!(comparison(-12.1e-12, -10e-12 - 4.2e-12).over_bound());
    }

    #[test]
    fn worst_is_the_greatest_share_of_the_bound_in_either_order() {
        let (small, large) = (comparison(101e-12, 100e-12), comparison(13e-12, 10e-12));
        for list in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            let f = Figures::of(&list, &[]);
            assert_eq!(f.points, 2);
            assert_eq!(f.over_bound, 1);
            assert_eq!(f.worst.as_ref(), Some(&large));
        }
    }

    #[test]
    fn figures_print_as_signoff_reads_them() {
        let f = Figures::of(&[comparison(103e-12, 100e-12)], &[]);
        let text = f.print();
        assert!(text.starts_with("points = 1\nover_bound = 0\nworst_pct = 3.000\nworst_ps = 3.000\n"), "{text}");
        assert_eq!(Figures::of(&[], &[]).print(), "points = 0\nover_bound = 0\n");
    }

    #[test]
    fn comparison_line_gives_the_error_in_per_cent_and_ps() {
        let high = comparison(103e-12, 100e-12).line();
        assert!(high.ends_with("(+3.00 %, +3.000 ps)"), "{high}");
        let low = comparison(97e-12, 100e-12).line();
        assert!(low.ends_with("(-3.00 %, -3.000 ps)"), "{low}");
    }

    #[test]
    fn an_arc_that_discovery_does_not_give_fails() {
        let arcs = vec![Arc {
            pin: "Q".into(),
            related_pin: "CLK".into(),
            timing_type: "rising_edge".into(),
            timing_sense: Some("non_unate".into()),
            when: None,
        }];
        let mut written = LibertyArc { pin: "Q".into(), related_pin: "CLK".into(), timing_type: "rising_edge".into(), when: None, tables: vec![] };
        assert!(discovered(&arcs, &written).is_ok());
        written.timing_type = "falling_edge".into();
        assert!(discovered(&arcs, &written).is_err());
    }

    #[test]
    fn chosen_keeps_the_groups_that_the_prefix_names() {
        let arc = |pin: &str, related: &str, timing_type: &str| LibertyArc {
            pin: pin.into(),
            related_pin: related.into(),
            timing_type: timing_type.into(),
            when: None,
            tables: vec![],
        };
        let arcs = vec![arc("Q", "CLK", "rising_edge"), arc("Q_N", "CLK", "rising_edge"), arc("D", "CLK", "setup_rising")];
        let picked = chosen(arcs.clone(), Some("Q from CLK"));
        assert_eq!(picked, vec![arcs[0].clone()]);
        assert_eq!(chosen(arcs.clone(), None).len(), 3);
        assert!(chosen(arcs, Some("nothing")).is_empty());
    }

    #[test]
    fn delay_kinds_name_their_edge_and_quantity() {
        assert_eq!(delay_quantity("cell_fall").unwrap(), (Edge::Fall, true));
        assert_eq!(delay_quantity("rise_transition").unwrap(), (Edge::Rise, false));
        assert!(delay_quantity("rise_power").is_err());
    }

    /// A stand-in cell whose side states work from their own true values up, checked around a
    /// table value of 100 ps with its 5 ps bound and a 10 ps start bound.
    fn from_starts(sides: &[(&str, Start, f64)]) -> Check {
        let (table, bound, start_bound) = (100e-12, 5e-12, 10e-12);
        let sides = sides
            .iter()
            .map(|&(side, start, truth)| SideVerdict {
                side: side.into(),
                start,
                works_start_below: table - start_bound >= truth,
                works_below: table - bound >= truth,
                works_above: table + bound >= truth,
            })
            .collect();
        Check { cell: "c".into(), arc: "D from CLK setup_rising".into(), kind: "rise_constraint".into(), x: 2e-11, y: 4e-11, table, bound, start_bound, sides }
    }

    fn stand_in(sides: &[(&str, f64)]) -> Check {
        let settled: Vec<(&str, Start, f64)> = sides.iter().map(|&(side, truth)| (side, Start::Settled, truth)).collect();
        from_starts(&settled)
    }

    #[test]
    fn a_constraint_point_just_inside_the_bound_passes_on_either_side() {
        for truth in [104.9e-12, 95.1e-12] {
            let check = stand_in(&[("D=1", truth)]);
            assert!(!check.over_bound(), "{}", check.line());
        }
        let line = stand_in(&[("D=1", 104.9e-12)]).line();
        assert!(line.ends_with("works at 105.000 ps in every side state and start and is disturbed at 95.000 ps in side state D=1 from settled"), "{line}");
    }

    #[test]
    fn a_constraint_point_just_past_the_bound_fails_with_its_side_named() {
        let above = stand_in(&[("D=1", 105.1e-12)]);
        assert!(above.over_bound());
        assert!(above.line().ends_with("side state D=1 from settled fails at 105.000 ps, over the bound above"), "{}", above.line());
        let below = stand_in(&[("D=1", 94.9e-12)]);
        assert!(below.over_bound());
        assert!(below.line().ends_with("every side state works at 95.000 ps from every start, over the bound below"), "{}", below.line());
        let none = Check { sides: vec![], ..stand_in(&[]) };
        assert!(none.over_bound());
    }

    #[test]
    fn one_side_state_disturbed_below_is_enough_in_either_order() {
        for sides in [[("D=1", 96e-12), ("D=0", 90e-12)], [("D=0", 90e-12), ("D=1", 96e-12)]] {
            let check = stand_in(&sides);
            assert!(!check.over_bound(), "{}", check.line());
            assert_eq!(check.disturbed_below(), ["D=1 from settled"]);
        }
        // a second side state past the bound above fails the point in either order
        for sides in [[("D=1", 96e-12), ("D=0", 105.5e-12)], [("D=0", 105.5e-12), ("D=1", 96e-12)]] {
            let check = stand_in(&sides);
            assert!(check.over_bound());
            assert_eq!(check.failing_above(), ["D=0 from settled"]);
        }
    }

    #[test]
    fn a_start_just_inside_its_bound_passes_and_just_past_it_fails_in_either_order() {
        // the other start sets the table, and the settled start lies below it
        let (worst, inside, past) = ((Start::Other, 99e-12), (Start::Settled, 90.1e-12), (Start::Settled, 89.9e-12));
        for sides in [[worst, inside], [inside, worst]] {
            let check = from_starts(&[("D=1", sides[0].0, sides[0].1), ("D=1", sides[1].0, sides[1].1)]);
            assert!(!check.over_bound(), "{}", check.line());
            assert!(check.starts_apart().is_empty());
        }
        for sides in [[worst, past], [past, worst]] {
            let check = from_starts(&[("D=1", sides[0].0, sides[0].1), ("D=1", sides[1].0, sides[1].1)]);
            assert!(check.over_bound());
            assert_eq!(check.starts_apart(), ["settled"]);
            assert!(check.line().ends_with("every side state from settled works at 90.000 ps, over the start bound below"), "{}", check.line());
        }

        // a start is judged on its own side states: one disturbed side state is enough
        let check = from_starts(&[("D=0", Start::Settled, 80e-12), ("D=1", Start::Settled, 92e-12), ("D=1", Start::Other, 98e-12), ("D=0", Start::Other, 85e-12)]);
        assert!(!check.over_bound(), "{}", check.line());
    }

    #[test]
    fn checks_count_as_points_and_over_the_bound() {
        let comparisons = [comparison(101e-12, 100e-12)];
        let checks = [stand_in(&[("D=1", 100e-12)]), stand_in(&[("D=1", 110e-12)])];
        let figures = Figures::of(&comparisons, &checks);
        assert_eq!((figures.points, figures.over_bound), (3, 1));
        assert_eq!(figures.worst.unwrap().table, 101e-12);
    }

    #[test]
    fn constraint_requests_start_no_search() {
        let r = constraint_requests(Edge::Rise, &[(2e-11, 3e-11), (4e-11, 0.0)], false);
        assert_eq!((r[0].constrained_slew, r[0].related_slew, r[0].bracket), (2e-11, 3e-11, None));
        let r = constraint_requests(Edge::Fall, &[(4e-11, 0.0)], true);
        assert_eq!((r[0].constrained_slew, r[0].related_slew), (4e-11, 4e-11));
    }
}
