//! The races behind each constraint arc, planned from discovery's function group and pin roles.
//! A race is two pin events at a bisected offset, with the stored value before it, the value
//! expected after it and the test that the output must pass.

use std::collections::BTreeMap;

use super::stimulus::gate_latch;
use super::Edge;
use crate::discover::function::Arc;
use crate::discover::{Discovery, Role};
use crate::liberty::expr::{self, Expr};
use crate::{fail, Result};

/// Pin levels by pin name, 0 or 1.
pub type Levels = BTreeMap<String, u8>;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Setup,
    Hold,
    Recovery,
    Removal,
    Pulse,
}

impl Kind {
    /// The kind of a constraint's timing type, and the related pin's edge where it names one.
    pub fn of(timing_type: &str) -> Result<(Kind, Option<Edge>)> {
        if timing_type == "min_pulse_width" {
            return Ok((Kind::Pulse, None));
        }
        let Some((head, tail)) = timing_type.rsplit_once('_') else {
            fail!("timing type {timing_type} is no constraint")
        };
        let kind = match head {
            "setup" => Kind::Setup,
            "hold" => Kind::Hold,
            "recovery" => Kind::Recovery,
            "removal" => Kind::Removal,
            _ => fail!("timing type {timing_type} is no constraint"),
        };
        let edge = match tail {
            "rising" => Edge::Rise,
            "falling" => Edge::Fall,
            _ => fail!("timing type {timing_type} names no clock edge"),
        };
        Ok((kind, Some(edge)))
    }
}

/// Which slew of the grid point an event takes.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Slew {
    Constrained,
    Related,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Event {
    pub pin: String,
    pub edge: Edge,
    pub slew: Slew,
}

/// What the output must do for a run to count as working.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Criterion {
    /// The output ends at the expected level, and its last crossing comes at most 10 % later
    /// after the first (or second) event than in the reference run.
    PushOut { from_first: bool },
    /// The output never moves more than 10 % of VDD from the level that it holds.
    Glitch,
    /// The output ends at the expected level.
    Ends,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Race {
    pub clock: String,
    pub latch: bool,
    /// The side state: levels of the pins that the arc leaves free.
    pub side: Levels,
    /// Every input's level just before the race.
    pub levels: Levels,
    /// Levels under which a write puts the start value in, or None where an asserted set or
    /// reset forces it.
    pub write: Option<Levels>,
    /// Levels under which a write puts in the value opposite to the one that the race starts
    /// from, as the `other` start does one enabling pulse or clock edge before the race.
    pub other: Levels,
    pub first: Event,
    pub second: Event,
    /// The data output's level before the race and the level that it must end at.
    pub start: u8,
    pub expected: u8,
    pub criterion: Criterion,
}

impl Race {
    /// The side state as `CLK=0 D=1`, or `none`.
    pub fn side_name(&self) -> String {
        if self.side.is_empty() {
            return "none".into();
        }
        named(&self.side)
    }
}

/// A set or reset pin: its active level and the value that it forces.
#[derive(Debug, Clone, PartialEq, Eq)]
struct Asynchronous {
    pin: String,
    active: u8,
    forced: u8,
}

/// The storage behaviour that the races need, read from the `ff` or `latch` group.
#[derive(Debug, Clone)]
pub struct Behaviour {
    latch: bool,
    clock: String,
    /// The level that a flip-flop's clock reaches on its writing edge, or at which a latch is
    /// open.
    active: u8,
    next: Expr,
    asynchronous: Vec<Asynchronous>,
    inputs: Vec<String>,
    /// A clock gate, whose data output passes the clock while the latch, closed, holds a 1.
    gate: bool,
}

fn level(edge: Edge) -> u8 {
    match edge {
        Edge::Rise => 1,
        Edge::Fall => 0,
    }
}

/// The edge that ends at `level`.
pub fn edge_to(level: u8) -> Edge {
    if level == 1 {
        Edge::Rise
    } else {
        Edge::Fall
    }
}

impl Behaviour {
    pub fn of(found: &Discovery) -> Result<Behaviour> {
        if found.function.group.is_none() && found.function.statetable.is_some() {
            return Behaviour::of_gate(found);
        }
        let Some(group) = &found.function.group else { fail!("{}: discovery gives no ff or latch group", found.cell) };
        let (latch, clocking, next) = match group.kind.as_str() {
            "ff" => (false, &group.clocked_on, &group.next_state),
            "latch" => (true, &group.enable, &group.data_in),
            other => fail!("{}: group {other} is neither ff nor latch", found.cell),
        };
        let (Some(clocking), Some(next)) = (clocking, next) else {
            fail!("{}: the {} group lacks its clock or data expression", found.cell, group.kind)
        };
        let clocking = expr::parse(clocking)?;
        let [clock] = clocking.variables().try_into().map_err(|_| crate::Error(format!("{}: the clock expression names more than one pin", found.cell)))?;
        let at = |value: bool| clocking.eval(&[(clock.clone(), value)].into_iter().collect());
        let (high, low) = (at(true)?, at(false)?);
        if high == low {
            fail!("{}: the clock expression does not depend on {clock}", found.cell)
        }
        let asynchronous = found
            .pins
            .iter()
            .filter_map(|p| match (p.role, p.level) {
                (Role::Reset, Some(active)) => Some(Asynchronous { pin: p.pin.clone(), active, forced: 0 }),
                (Role::Set, Some(active)) => Some(Asynchronous { pin: p.pin.clone(), active, forced: 1 }),
                _ => None,
            })
            .collect();
        Ok(Behaviour { latch, clock, active: u8::from(high), next: expr::parse(next)?, asynchronous, inputs: found.inputs.clone(), gate: false })
    }

    /// A clock gate's latch, from its statetable. Its data output must be the clock at the
    /// closed level gated by the internal node, since its races are planned on that.
    fn of_gate(found: &Discovery) -> Result<Behaviour> {
        let latch = gate_latch(found)?;
        let Some(output) = found.function.outputs.iter().find(|o| o.pin == found.data_output) else {
            fail!("{}: data output {} has no function", found.cell, found.data_output)
        };
        let shown = expr::parse(&output.value)?;
        for clock in [false, true] {
            for stored in [false, true] {
                let levels = [(latch.clock.clone(), clock), (latch.internal.clone(), stored)].into_iter().collect();
                if shown.eval(&levels)? != (clock != latch.open && stored) {
                    fail!("{}: {} = {} is not {} gated by {}", found.cell, output.pin, output.value, latch.clock, latch.internal)
                }
            }
        }
        Ok(Behaviour {
            latch: true,
            clock: latch.clock,
            active: u8::from(latch.open),
            next: latch.data,
            asynchronous: Vec::new(),
            inputs: found.inputs.clone(),
            gate: true,
        })
    }

    /// The value that a write under `levels` stores.
    fn next(&self, levels: &Levels) -> Result<u8> {
        let assignment = levels.iter().map(|(pin, &l)| (pin.clone(), l == 1)).collect();
        Ok(u8::from(self.next.eval(&assignment)?))
    }

    fn asynchronous(&self, pin: &str) -> Option<&Asynchronous> {
        self.asynchronous.iter().find(|a| a.pin == pin)
    }

    /// The edge on which a set or reset pin lets go, or None for another pin.
    pub fn release(&self, pin: &str) -> Option<Edge> {
        self.asynchronous(pin).map(|a| edge_to(1 - a.active))
    }

    /// The clock edge at which a flip-flop writes or a latch closes.
    fn storing_edge(&self) -> Edge {
        if self.latch {
            edge_to(1 - self.active)
        } else {
            edge_to(self.active)
        }
    }

    /// The clock level before the storing edge: idle for a flip-flop, open for a latch.
    fn before_storing(&self) -> u8 {
        if self.latch {
            self.active
        } else {
            1 - self.active
        }
    }

    /// Levels at which a write stores `start` and leaves the inputs nearest to `levels`: the
    /// clock at the level before its storing edge, every set and reset inactive, and where
    /// needed the fewest other pins changed.
    fn write(&self, levels: &Levels, start: u8) -> Result<Option<Levels>> {
        let mut base = levels.clone();
        base.insert(self.clock.clone(), self.before_storing());
        for a in &self.asynchronous {
            base.insert(a.pin.clone(), 1 - a.active);
        }
        if self.next(&base)? == start {
            return Ok(Some(base));
        }
        // fewest pins changed first, one pin in input order before any pair
        let free: Vec<&String> = self.inputs.iter().filter(|p| **p != self.clock && self.asynchronous(p).is_none()).collect();
        let mut subsets: Vec<usize> = (1..1usize << free.len()).collect();
        subsets.sort_by_key(|s| (s.count_ones(), *s));
        for subset in subsets {
            let mut changed = base.clone();
            for (_, pin) in free.iter().enumerate().filter(|(k, _)| subset >> k & 1 == 1) {
                changed.insert((*pin).clone(), 1 - base[*pin]);
            }
            if self.next(&changed)? == start {
                return Ok(Some(changed));
            }
        }
        Ok(None)
    }

    /// Levels at which a write stores the value opposite to `start`, with every set and reset
    /// at rest.
    fn other(&self, levels: &Levels, start: u8, side: &Levels) -> Result<Levels> {
        match self.write(levels, 1 - start)? {
            Some(w) => Ok(w),
            None => fail!("no write stores {} ahead of the race with {}", 1 - start, named(side)),
        }
    }

    /// Every race of one constraint arc and constrained edge, one for each side state that
    /// puts a value at stake. An empty list means that the function gives the edge no job.
    pub fn races(&self, arc: &Arc, edge: Edge) -> Result<Vec<Race>> {
        let (kind, related_edge) = Kind::of(&arc.timing_type)?;
        let pin = arc.pin.as_str();
        let related = arc.related_pin.as_str();
        if !self.inputs.iter().any(|p| p == pin) || !self.inputs.iter().any(|p| p == related) {
            fail!("arc {} of {pin}: {pin} or {related} is no input of the cell", arc.timing_type)
        }
        if kind != Kind::Pulse {
            if related != self.clock {
                fail!("arc {} of {pin} is related to {related}, and the cell's clock is {}", arc.timing_type, self.clock)
            }
            if related_edge != Some(self.storing_edge()) {
                fail!("arc {} of {pin}: the clock stores on its {} edge", arc.timing_type, self.storing_edge().name())
            }
        } else if pin != related {
            fail!("min_pulse_width of {pin} is related to another pin, {related}")
        }

        // side states over the free pins
        let fixed: Vec<&str> = self.asynchronous.iter().map(|a| a.pin.as_str()).filter(|p| *p != pin && *p != related).collect();
        let free: Vec<&String> = self.inputs.iter().filter(|p| *p != pin && *p != related && !fixed.contains(&p.as_str())).collect();
        let mut races = Vec::new();
        for index in 0..(1usize << free.len()) {
            let side: Levels = free.iter().enumerate().map(|(k, p)| ((*p).clone(), ((index >> k) & 1) as u8)).collect();
            let mut levels = side.clone();
            for a in self.asynchronous.iter().filter(|a| fixed.contains(&a.pin.as_str())) {
                levels.insert(a.pin.clone(), 1 - a.active);
            }
            if let Some(race) = self.race(kind, pin, edge, side, levels)? {
                races.push(race);
            }
        }
        Ok(races)
    }

    /// A race of a clock gate. The gated clock is low while the latch is open, so setup and
    /// hold race the data against the closing edge. An enable must pass the clock's edge with at
    /// most the push-out of a flip-flop's setup, and a disable must keep the output within 10 %
    /// of VDD of ground through the high phase (DR16). A held enable must keep the output high,
    /// and a held disable must keep it low as a latch's hold does. A low pulse of the clock must
    /// write the new enable, and the high pulse, which writes nothing, has no race.
    fn gate_race(&self, kind: Kind, pin: &str, edge: Edge, side: Levels, mut levels: Levels) -> Result<Option<Race>> {
        let event = |p: &str, e: Edge, slew: Slew| Event { pin: p.to_string(), edge: e, slew };
        let clock = self.clock.as_str();
        let closing = event(clock, self.storing_edge(), Slew::Related);
        let to = level(edge);
        let (first, second, stored, start, expected, criterion) = match kind {
            Kind::Setup | Kind::Hold => {
                if pin == clock {
                    fail!("{pin} has a setup or hold arc and is the clock")
                }
                levels.insert(clock.to_string(), self.active);
                levels.insert(pin.to_string(), 1 - to);
                let before = self.next(&levels)?;
                let mut moved = levels.clone();
                moved.insert(pin.to_string(), to);
                let after = self.next(&moved)?;
                if before == after {
                    return Ok(None);
                }
                let data = event(pin, edge, Slew::Constrained);
                match kind {
                    Kind::Setup if after == 1 => (data, closing, before, 0, 1, Criterion::PushOut { from_first: false }),
                    Kind::Setup => (data, closing, before, 0, 0, Criterion::Glitch),
                    _ if before == 1 => (closing, data, before, 0, 1, Criterion::Ends),
                    _ => (closing, data, before, 0, 0, Criterion::Glitch),
                }
            }
            Kind::Pulse if pin == clock => {
                if to != self.active {
                    return Ok(None);
                }
                levels.insert(clock.to_string(), 1 - to);
                let written = self.next(&levels)?;
                let lead = event(pin, edge, Slew::Related);
                let back = event(pin, edge_to(1 - to), Slew::Related);
                (lead, back, 1 - written, 1 - written, written, Criterion::PushOut { from_first: written == 0 })
            }
            _ => fail!("{} of {pin}: a clock gate has no set or reset, and only its clock a pulse width", arc_kind(kind)),
        };
        let Some(write) = self.write(&levels, stored)? else { fail!("no write stores {stored} ahead of the race with {}", named(&side)) };
        let other = self.other(&levels, stored, &side)?;
        Ok(Some(Race { clock: self.clock.clone(), latch: true, side, levels, write: Some(write), other, first, second, start, expected, criterion }))
    }

    fn race(&self, kind: Kind, pin: &str, edge: Edge, side: Levels, mut levels: Levels) -> Result<Option<Race>> {
        if self.gate {
            return self.gate_race(kind, pin, edge, side, levels);
        }
        let event = |p: &str, e: Edge, slew: Slew| Event { pin: p.to_string(), edge: e, slew };
        let clock = self.clock.as_str();
        let storing = event(clock, self.storing_edge(), Slew::Related);
        let to = level(edge);
        let (first, second, start, expected, criterion, forced) = match kind {
            Kind::Setup | Kind::Hold => {
                if pin == clock || self.asynchronous(pin).is_some() {
                    fail!("{pin} has a setup or hold arc and is a clock, set or reset pin")
                }
                levels.insert(clock.to_string(), self.before_storing());
                levels.insert(pin.to_string(), 1 - to);
                let before = self.next(&levels)?;
                let mut moved = levels.clone();
                moved.insert(pin.to_string(), to);
                let after = self.next(&moved)?;
                if before == after {
                    return Ok(None);
                }
                let data = event(pin, edge, Slew::Constrained);
                match (kind, self.latch) {
                    (Kind::Setup, false) => (data, storing, before, after, Criterion::PushOut { from_first: false }, false),
                    (Kind::Hold, false) => (storing, data, after, before, Criterion::Ends, false),
                    (Kind::Setup, true) => (data, storing, before, after, Criterion::PushOut { from_first: true }, false),
                    _ => (storing, data, before, before, Criterion::Glitch, false),
                }
            }
            Kind::Recovery | Kind::Removal => {
                let Some(a) = self.asynchronous(pin) else { fail!("{pin} has a recovery or removal arc and is no set or reset pin") };
                if to == a.active {
                    fail!("{pin} releases on its {} edge, and the arc asks for {}", edge_to(1 - a.active).name(), edge.name())
                }
                levels.insert(clock.to_string(), self.before_storing());
                levels.insert(pin.to_string(), a.active);
                let written = self.next(&levels)?;
                if written == a.forced {
                    return Ok(None);
                }
                let release = event(pin, edge, Slew::Constrained);
                match (kind, self.latch) {
                    (Kind::Recovery, false) => (release, storing, a.forced, written, Criterion::PushOut { from_first: false }, true),
                    (Kind::Recovery, true) => (release, storing, a.forced, written, Criterion::PushOut { from_first: true }, true),
                    _ => (storing, release, a.forced, a.forced, Criterion::Glitch, true),
                }
            }
            Kind::Pulse => {
                let lead = event(pin, edge, Slew::Related);
                let back = event(pin, edge_to(1 - to), Slew::Related);
                if pin == clock {
                    levels.insert(clock.to_string(), 1 - to);
                    if self.latch && to != self.active {
                        return Ok(None);
                    }
                    let written = self.next(&levels)?;
                    let from_first = self.latch || to == self.active;
                    (lead, back, 1 - written, written, Criterion::PushOut { from_first }, false)
                } else if let Some(a) = self.asynchronous(pin) {
                    if to != a.active || (self.latch && side.get(clock) == Some(&self.active)) {
                        return Ok(None);
                    }
                    levels.insert(pin.to_string(), 1 - a.active);
                    (lead, back, 1 - a.forced, a.forced, Criterion::PushOut { from_first: true }, false)
                } else {
                    fail!("min_pulse_width of {pin}, which is neither the clock nor a set or reset pin")
                }
            }
        };
        let write = if forced {
            None
        } else {
            match self.write(&levels, start)? {
                Some(w) => Some(w),
                None => fail!("no write stores {start} ahead of the race with {}", named(&side)),
            }
        };
        let other = self.other(&levels, start, &side)?;
        Ok(Some(Race { clock: self.clock.clone(), latch: self.latch, side, levels, write, other, first, second, start, expected, criterion }))
    }
}

fn arc_kind(kind: Kind) -> &'static str {
    match kind {
        Kind::Setup => "setup",
        Kind::Hold => "hold",
        Kind::Recovery => "recovery",
        Kind::Removal => "removal",
        Kind::Pulse => "pulse width",
    }
}

fn named(levels: &Levels) -> String {
    levels.iter().map(|(pin, level)| format!("{pin}={level}")).collect::<Vec<_>>().join(" ")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::discover::function::{Function, Group, Kind as GroupKind};
    use crate::discover::PinRole;

    fn cell(latch: bool) -> Discovery {
        let group = Group {
            kind: if latch { "latch" } else { "ff" }.into(),
            variables: ["IQ".into(), "IQN".into()],
            clocked_on: (!latch).then(|| "CLK".into()),
            next_state: (!latch).then(|| "D".into()),
            enable: latch.then(|| "CLK".into()),
            data_in: latch.then(|| "D".into()),
            clear: Some("!RESET_B".into()),
            preset: None,
            clear_preset_var1: None,
            clear_preset_var2: None,
        };
        let role = |pin: &str, role, level| PinRole { pin: pin.into(), role, level };
        Discovery {
            cell: "test".into(),
            ports: vec![],
            vdd: "VDD".into(),
            vss: "VSS".into(),
            inputs: vec!["CLK".into(), "D".into(), "RESET_B".into()],
            outputs: vec!["Q".into()],
            nets: vec![],
            cccs: vec![],
            pins: vec![role("CLK", Role::Clock, Some(1)), role("D", Role::Data, None), role("RESET_B", Role::Reset, Some(0))],
            loops: vec![],
            polarity: vec![],
            data_output: "Q".into(),
            storage: vec![],
            function: Function {
                kind: if latch { GroupKind::Latch } else { GroupKind::Ff },
                outputs: vec![],
                group: Some(group),
                statetable: None,
                clock_gating: None,
                internal_node: None,
                attributes: vec![],
                arcs: vec![],
            },
        }
    }

    fn arc(pin: &str, related: &str, timing_type: &str) -> Arc {
        Arc { pin: pin.into(), related_pin: related.into(), timing_type: timing_type.into(), timing_sense: None, when: None }
    }

    #[test]
    fn a_missing_or_garbled_group_fails() {
        let mut found = cell(false);
        found.function.group.as_mut().unwrap().clocked_on = Some("CLK*RESET_B".into());
        assert!(Behaviour::of(&found).unwrap_err().0.contains("more than one pin"));
        found.function.group.as_mut().unwrap().clocked_on = Some("CLK+".into());
        assert!(Behaviour::of(&found).is_err());
        found.function.group.as_mut().unwrap().clocked_on = None;
        assert!(Behaviour::of(&found).unwrap_err().0.contains("lacks"));
        found.function.group = None;
        assert!(Behaviour::of(&found).unwrap_err().0.contains("no ff or latch"));
    }

    #[test]
    fn flip_flop_setup_writes_the_new_level_after_a_write_of_the_old() {
        let b = Behaviour::of(&cell(false)).unwrap();
        let races = b.races(&arc("D", "CLK", "setup_rising"), Edge::Rise).unwrap();
        assert_eq!(races.len(), 1);
        let r = &races[0];
        assert_eq!((r.start, r.expected), (0, 1));
        assert_eq!(r.first.pin, "D");
        assert_eq!(r.second, Event { pin: "CLK".into(), edge: Edge::Rise, slew: Slew::Related });
        assert_eq!(r.criterion, Criterion::PushOut { from_first: false });
        assert_eq!(r.levels["RESET_B"], 1);
        assert_eq!(r.write.as_ref().unwrap()["D"], 0);
        assert_eq!((r.other["D"], r.other["CLK"], r.other["RESET_B"]), (1, 0, 1));
    }

    #[test]
    fn flip_flop_hold_starts_opposite_to_the_captured_level() {
        let b = Behaviour::of(&cell(false)).unwrap();
        let r = &b.races(&arc("D", "CLK", "hold_rising"), Edge::Rise).unwrap()[0];
        assert_eq!((r.start, r.expected, r.criterion), (1, 0, Criterion::Ends));
        assert_eq!(r.first.pin, "CLK");
        assert_eq!(r.write.as_ref().unwrap()["D"], 1);
    }

    #[test]
    fn the_wrong_clock_edge_fails() {
        let b = Behaviour::of(&cell(false)).unwrap();
        assert!(b.races(&arc("D", "CLK", "setup_falling"), Edge::Rise).is_err());
        let latch = Behaviour::of(&cell(true)).unwrap();
        assert!(latch.races(&arc("D", "CLK", "setup_rising"), Edge::Rise).is_err());
        assert!(b.races(&arc("D", "CLK", "setup"), Edge::Rise).is_err());
    }

    #[test]
    fn recovery_writes_against_the_reset_and_removal_keeps_it() {
        let b = Behaviour::of(&cell(false)).unwrap();
        let r = &b.races(&arc("RESET_B", "CLK", "recovery_rising"), Edge::Rise).unwrap()[0];
        assert_eq!(r.side_name(), "D=1");
        assert_eq!((r.start, r.expected), (0, 1));
        assert!(r.write.is_none());
        // before the reset, the other start holds the value that the reset does not force
        assert_eq!((r.other["D"], r.other["RESET_B"]), (1, 1));
        let r = &b.races(&arc("RESET_B", "CLK", "removal_rising"), Edge::Rise).unwrap()[0];
        assert_eq!((r.start, r.expected, r.criterion), (0, 0, Criterion::Glitch));
        assert!(b.races(&arc("RESET_B", "CLK", "recovery_rising"), Edge::Fall).is_err());
        assert_eq!(b.release("RESET_B"), Some(Edge::Rise));
        assert_eq!(b.release("D"), None);
    }

    #[test]
    fn pulse_side_states() {
        let ff = Behaviour::of(&cell(false)).unwrap();
        let clock = arc("CLK", "CLK", "min_pulse_width");
        assert_eq!(ff.races(&clock, Edge::Rise).unwrap().len(), 2);
        let low = ff.races(&clock, Edge::Fall).unwrap();
        assert_eq!(low.len(), 2);
        assert_eq!(low[0].criterion, Criterion::PushOut { from_first: false });
        let reset = arc("RESET_B", "RESET_B", "min_pulse_width");
        assert_eq!(ff.races(&reset, Edge::Fall).unwrap().len(), 4);
        assert!(ff.races(&reset, Edge::Rise).unwrap().is_empty());

        // a latch's closing pulse changes nothing, and its reset pulse counts only while closed
        let latch = Behaviour::of(&cell(true)).unwrap();
        assert_eq!(latch.races(&clock, Edge::Rise).unwrap().len(), 2);
        assert!(latch.races(&clock, Edge::Fall).unwrap().is_empty());
        let held = latch.races(&reset, Edge::Fall).unwrap();
        assert_eq!(held.len(), 2);
        assert!(held.iter().all(|r| r.side["CLK"] == 0));
    }

    #[test]
    fn clock_gate_races_follow_the_enable_and_disable_rules() {
        let found = crate::timing::stimulus::tests::clock_gate(|t| t).unwrap();
        let b = Behaviour::of(&found).unwrap();
        let gate = |timing_type: &str, edge: Edge| {
            let mut a = arc("GATE", "CLK", timing_type);
            a.when = Some("!SCE".into());
            b.races(&a, edge).unwrap()
        };

        // enable setup: GCLK must rise with CLK, pushed out by at most 10 %
        let enable = gate("setup_rising", Edge::Rise);
        assert_eq!(enable.len(), 1);
        let r = &enable[0];
        assert_eq!((r.start, r.expected, r.criterion), (0, 1, Criterion::PushOut { from_first: false }));
        assert_eq!((r.first.pin.as_str(), r.second.pin.as_str(), r.second.edge), ("GATE", "CLK", Edge::Rise));
        assert_eq!(r.side_name(), "SCE=0");
        assert_eq!(r.write.as_ref().unwrap()["GATE"], 0);

        // disable setup: GCLK stays low through the high phase
        let r = &gate("setup_rising", Edge::Fall)[0];
        assert_eq!((r.start, r.expected, r.criterion), (0, 0, Criterion::Glitch));
        assert_eq!(r.write.as_ref().unwrap()["GATE"], 1);

        // holds: a held enable must end high, a held disable must not glitch
        let r = &gate("hold_rising", Edge::Fall)[0];
        assert_eq!((r.first.pin.as_str(), r.start, r.expected, r.criterion), ("CLK", 0, 1, Criterion::Ends));
        let r = &gate("hold_rising", Edge::Rise)[0];
        assert_eq!((r.start, r.expected, r.criterion), (0, 0, Criterion::Glitch));

        // the low pulse writes the other enable, the high pulse has no race
        let clock = arc("CLK", "CLK", "min_pulse_width");
        let low = b.races(&clock, Edge::Fall).unwrap();
        assert_eq!(low.len(), 4);
        for r in &low {
            let written = u8::from(r.side["GATE"] == 1 || r.side["SCE"] == 1);
            assert_eq!((r.start, r.expected), (1 - written, written));
            assert_eq!(r.criterion, Criterion::PushOut { from_first: written == 0 });
        }
        assert!(b.races(&clock, Edge::Rise).unwrap().is_empty());
    }

    #[test]
    fn a_clock_gate_whose_output_is_not_the_gated_clock_fails() {
        let mut found = crate::timing::stimulus::tests::clock_gate(|t| t).unwrap();
        let output = found.function.outputs.iter_mut().find(|o| o.pin == "GCLK").unwrap();
        output.value = output.value.replace('*', "+");
        assert!(Behaviour::of(&found).unwrap_err().0.contains("is not CLK gated by"));
    }

    #[test]
    fn latch_hold_is_judged_on_the_glitch() {
        let b = Behaviour::of(&cell(true)).unwrap();
        let r = &b.races(&arc("D", "CLK", "hold_falling"), Edge::Fall).unwrap()[0];
        assert_eq!((r.start, r.expected, r.criterion), (1, 1, Criterion::Glitch));
        assert_eq!(r.first, Event { pin: "CLK".into(), edge: Edge::Fall, slew: Slew::Related });
    }
}
