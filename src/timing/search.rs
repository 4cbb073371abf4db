//! The narrowing step of a constraint search. The deck's control block runs it in ngspice
//! (decks/timing_constraint_search.ctl), and the judge replays it here on the printed runs, so
//! that a deck which strays from these rules fails. A push-out criterion narrows by regula falsi
//! with the Illinois correction on the push-out less its limit, and halves where an end has no
//! output edge or the last false-position trial left too much of the bracket. A lost-value
//! criterion halves.

use crate::{fail, Result};

/// Width of the last bracket in ps.
pub const RESOLUTION_PS: f64 = 0.1;

/// A false-position trial closer than the resolution to an end goes this far from that end
/// instead, so that a root as close as the estimate says closes the bracket in one run.
pub const CLOSING_PS: f64 = 0.9 * RESOLUTION_PS;

/// Shares of the bracket that a false-position trial may leave before the next trial halves:
/// one for a trial that replaced the same end as the false-position trial before it, and one
/// for any trial.
pub const REPEAT_SHARE: f64 = 0.5;
pub const TRIAL_SHARE: f64 = 0.75;

/// Slack of the replay against the deck's six printed digits, in ps.
const SLACK_PS: f64 = 2e-3;

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Step {
    Halve,
    FalsePosition,
}

/// One end of the bracket: its offset in ps and, where the run had an output edge, its
/// push-out less the limit in ps.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct End {
    pub offset: f64,
    pub excess: Option<f64>,
}

/// The bracket of a search between a failing lower end and a working upper end.
#[derive(Debug, Clone, PartialEq)]
pub struct Narrowing {
    pub low: End,
    pub high: End,
    falsi: bool,
    /// The end that the last false-position trial replaced: true for the upper end.
    replaced: Option<bool>,
    /// Whether the last false-position trial left more of the bracket than its share; None
    /// where it lay within the print slack of that share, so that either next step stands.
    stalled: Option<bool>,
}

fn round_printed(x: f64) -> f64 {
    format!("{x:.5e}").parse().expect("a formatted number")
}

impl Narrowing {
    /// A bracket whose lower end failed and whose upper end worked. `falsi` is true for a
    /// push-out criterion.
    pub fn new(low: End, low_works: bool, high: End, high_works: bool, falsi: bool) -> Result<Narrowing> {
        if low_works || !high_works || !(low.offset < high.offset) {
            fail!(
                "the bracket from {} ps ({}) to {} ps ({}) does not straddle the limit",
                low.offset,
                if low_works { "works" } else { "fails" },
                high.offset,
                if high_works { "works" } else { "fails" }
            )
        }
        Ok(Narrowing { low, high, falsi, replaced: None, stalled: Some(false) })
    }

    pub fn width(&self) -> f64 {
        self.high.offset - self.low.offset
    }

    pub fn done(&self) -> bool {
        self.width() <= RESOLUTION_PS * (1.0 + 1e-6)
    }

    /// The next trial, with the step that gives it.
    pub fn next(&self) -> (f64, Step) {
        self.candidates(0.0)[0]
    }

    /// The trials that the rules allow where a decision lies within `slack` ps of its
    /// threshold; the first is the one that the rules give.
    fn candidates(&self, slack: f64) -> Vec<(f64, Step)> {
        let (low, high) = (self.low.offset, self.high.offset);
        let halve = ((low + high) / 2.0, Step::Halve);
        let (Some(f_low), Some(f_high)) = (self.low.excess, self.high.excess) else { return vec![halve] };
        if !self.falsi || self.stalled == Some(true) {
            return vec![halve];
        }
        let estimate = (low * f_high - high * f_low) / (f_high - f_low);
        let mut out = Vec::new();
        let mut place = |x: f64| out.push((x, Step::FalsePosition));
        if estimate - low < RESOLUTION_PS {
            place(low + CLOSING_PS);
        } else if high - estimate < RESOLUTION_PS {
            place(high - CLOSING_PS);
        } else {
            place(estimate);
        }
        if (estimate - low - RESOLUTION_PS).abs() <= slack || (high - estimate - RESOLUTION_PS).abs() <= slack {
            place(estimate);
        }
        if self.stalled.is_none() {
            out.push(halve);
        }
        out
    }

    /// Takes a trial's verdict and push-out excess into the bracket.
    pub fn record(&mut self, offset: f64, works: bool, excess: Option<f64>, step: Step) {
        let before = self.width();
        let end = End { offset, excess };
        if works {
            self.high = end;
        } else {
            self.low = end;
        }
        if step == Step::Halve {
            self.replaced = None;
            self.stalled = Some(false);
            return;
        }

        // Illinois: the end kept twice in a row counts half
        let repeat = self.replaced == Some(works);
        if repeat {
            let kept = if works { &mut self.low } else { &mut self.high };
            kept.excess = kept.excess.map(|f| round_printed(f / 2.0));
        }
        self.replaced = Some(works);

        let left = self.width() / before;
        let near = |share: f64| (left - share).abs() * before <= SLACK_PS;
        self.stalled = if near(TRIAL_SHARE) || (repeat && near(REPEAT_SHARE)) {
            None
        } else {
            Some(left > TRIAL_SHARE || (repeat && left > REPEAT_SHARE))
        };
    }

    /// Whether the deck's trial at `offset` ps is one that the rules allow, and by which step.
    pub fn allows(&self, offset: f64) -> Option<Step> {
        let slack = SLACK_PS + 1e-5 * offset.abs();
        self.candidates(slack).into_iter().find(|(x, _)| (x - offset).abs() <= slack).map(|(_, step)| step)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A stand-in run at an offset: whether it works, and its excess where it has an edge.
    type Curve = dyn Fn(f64) -> (bool, Option<f64>);

    /// Narrows a stand-in curve from a bracket as the deck does, giving the least working
    /// offset and the trials after the two ends.
    fn narrow(curve: &Curve, low: f64, high: f64, falsi: bool) -> Result<(f64, usize)> {
        let (low_works, low_excess) = curve(low);
        let (high_works, high_excess) = curve(high);
        let mut bracket = Narrowing::new(End { offset: low, excess: low_excess }, low_works, End { offset: high, excess: high_excess }, high_works, falsi)?;
        let mut trials = 0;
        while !bracket.done() {
            let (x, step) = bracket.next();
            let (works, excess) = curve(round_printed(x));
            bracket.record(round_printed(x), works, excess, step);
            trials += 1;
            if trials > 40 {
                fail!("no end after 40 trials")
            }
        }
        Ok((bracket.high.offset, trials))
    }

    /// A setup-like push-out: the output edge is lost below `lost` ps, and the delay climbs
    /// towards it, so the excess is `scale / (x - lost) - margin`.
    fn push_out(lost: f64, scale: f64, margin: f64) -> impl Fn(f64) -> (bool, Option<f64>) {
        move |x: f64| {
            if x <= lost {
                (false, None)
            } else {
                let excess = scale / (x - lost) - margin;
                (excess <= 0.0, Some(excess))
            }
        }
    }

    fn within_resolution(found: f64, root: f64) {
        assert!(found >= root && found - root <= RESOLUTION_PS * (1.0 + 1e-6), "{found} ps against the root at {root} ps");
    }

    #[test]
    fn a_smooth_push_out_ends_within_the_resolution_in_fewer_trials_than_halving() {
        // root where 200 / (x - 50) = 10, at 70 ps
        let curve = push_out(50.0, 200.0, 10.0);
        let (found, falsi) = narrow(&curve, 66.0, 74.0, true).unwrap();
        within_resolution(found, 70.0);
        let (found, halving) = narrow(&curve, 66.0, 74.0, false).unwrap();
        within_resolution(found, 70.0);
        assert_eq!((falsi, halving), (6, 7));
    }

    #[test]
    fn a_straight_excess_closes_in_two_trials() {
        let curve = |x: f64| (x >= 31.37, Some(0.8 * (31.37 - x)));
        let (found, trials) = narrow(&curve, 21.0, 41.0, true).unwrap();
        within_resolution(found, 31.37);
        assert_eq!(trials, 2);
    }

    #[test]
    fn a_lower_end_with_no_output_edge_halves() {
        // the lower end loses the edge, so the first trial is the middle
        let curve = push_out(60.0, 200.0, 10.0);
        let low = End { offset: 55.0, excess: None };
        let high = End { offset: 95.0, excess: curve(95.0).1 };
        let bracket = Narrowing::new(low, false, high, true, true).unwrap();
        assert_eq!(bracket.next(), (75.0, Step::Halve));
        let (found, trials) = narrow(&curve, 55.0, 95.0, true).unwrap();
        within_resolution(found, 80.0);
        assert_eq!(trials, 8);
    }

    #[test]
    fn an_excess_flat_near_the_limit_ends_within_the_resolution() {
        let root = 43.21;
        let curve = move |x: f64| {
            let excess = -1e-4 * (x - root).powi(3) - 1e-6 * (x - root);
            (excess <= 0.0, Some(excess))
        };
        let (found, trials) = narrow(&curve, 23.0, 63.0, true).unwrap();
        within_resolution(found, root);
        assert_eq!(trials, 10);
    }

    #[test]
    fn a_bracket_that_does_not_straddle_the_limit_fails() {
        let curve = push_out(50.0, 200.0, 10.0);
        assert!(narrow(&curve, 71.0, 74.0, true).unwrap_err().0.contains("from 71 ps (works) to 74 ps (works)"));
        assert!(narrow(&curve, 60.0, 69.0, true).unwrap_err().0.contains("does not straddle"));
    }

    #[test]
    fn a_trial_close_to_an_end_closes_the_bracket() {
        // the estimate lies 0.05 ps above the lower end, so the trial goes 0.09 ps above it
        let low = End { offset: 10.0, excess: Some(0.5) };
        let high = End { offset: 20.0, excess: Some(-99.5) };
        let bracket = Narrowing::new(low, false, high, true, true).unwrap();
        let (x, step) = bracket.next();
        assert!((x - 10.09).abs() < 1e-9 && step == Step::FalsePosition, "{x}");
        // and the same close to the upper end
        let bracket = Narrowing::new(End { offset: 10.0, excess: Some(99.5) }, false, End { offset: 20.0, excess: Some(-0.5) }, true, true).unwrap();
        assert!((bracket.next().0 - 19.91).abs() < 1e-9);
    }

    #[test]
    fn the_end_kept_twice_counts_half_and_a_slow_trial_halves_next() {
        let mut bracket = Narrowing::new(End { offset: 0.0, excess: Some(30.0) }, false, End { offset: 40.0, excess: Some(-10.0) }, true, true).unwrap();
        assert_eq!(bracket.next(), (30.0, Step::FalsePosition));
        bracket.record(30.0, false, Some(5.0), Step::FalsePosition);
        assert_eq!(bracket.high.excess, Some(-10.0));

        // the lower end replaced again: the upper end's excess halves
        let (x, step) = bracket.next();
        assert!((x - 100.0 / 3.0).abs() < 1e-9 && step == Step::FalsePosition, "{x}");
        bracket.record(x, false, Some(2.0), Step::FalsePosition);
        assert_eq!(bracket.high.excess, Some(-5.0));

        // that trial replaced the same end and left two thirds of the bracket, so the next one
        // halves
        let (x, step) = bracket.next();
        assert!((x - (100.0 / 3.0 + 40.0) / 2.0).abs() < 1e-9 && step == Step::Halve, "{x}");
    }

    #[test]
    fn a_lost_value_criterion_halves() {
        let bracket = Narrowing::new(End { offset: 0.0, excess: Some(30.0) }, false, End { offset: 40.0, excess: Some(-10.0) }, true, false).unwrap();
        assert_eq!(bracket.next(), (20.0, Step::Halve));
    }

    #[test]
    fn the_replay_allows_the_printed_digits_and_nothing_further() {
        let bracket = Narrowing::new(End { offset: 0.0, excess: Some(30.0) }, false, End { offset: 40.0, excess: Some(-10.0) }, true, true).unwrap();
        assert_eq!(bracket.allows(30.001), Some(Step::FalsePosition));
        assert_eq!(bracket.allows(30.01), None);
        assert_eq!(bracket.allows(20.0), None);
    }
}
