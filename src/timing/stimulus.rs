//! Pin sequences of the timing decks. Each measured edge gets a segment of its own: the cell is
//! first written to a known stored value through its clock, then the pins move to the side
//! state, and after a settling time the measured pin makes its edge. Everything is derived from
//! discovery's group and output functions, so no cell is named here.

use std::collections::BTreeMap;

use crate::discover::function::Arc;
use crate::discover::Discovery;
use crate::liberty::expr::{self, Expr};
use crate::timing::{Edge, Thresholds};
use crate::{fail, Result};

/// Input levels by pin name.
pub type Levels = BTreeMap<String, bool>;

/// What the stimuli need to know of a cell, namely how to write its stored value and how each
/// output shows it.
#[derive(Debug, Clone)]
pub struct Storage {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// The pin that writes the stored value, and the level at which it does so: the level
    /// after the active edge of a flip-flop, the open level of a latch.
    pub clock: String,
    pub active: bool,
    /// A latch passes its data while the clock is at the active level.
    pub transparent: bool,
    /// Next state of a flip-flop or data of a latch.
    data: Expr,
    clear: Option<Expr>,
    preset: Option<Expr>,
    /// How each output shows the stored value, in the order of `outputs`.
    shows: Vec<Shows>,
    /// The name under which an output's expression reads the stored value.
    state: String,
}

/// How an output shows the stored value.
#[derive(Debug, Clone, PartialEq)]
pub enum Shows {
    Stored,
    Inverted,
    /// An expression of the inputs and the stored value, as a clock gate's `state_function`.
    Expression(Expr),
}

/// The latch behind a clock gate's statetable: the clock, the clock level at which the latch is
/// open, its data over the other inputs and the internal node that holds it.
#[derive(Debug, Clone, PartialEq)]
pub struct GateLatch {
    pub clock: String,
    pub open: bool,
    pub data: Expr,
    pub internal: String,
}

/// Reads the latch of a clock gate from discovery's statetable. Every row at one clock level
/// holds (`N`), every row at the other gives a level, and the rows that give `H` make the data.
pub fn gate_latch(found: &Discovery) -> Result<GateLatch> {
    let cell = &found.cell;
    let Some(table) = &found.function.statetable else { fail!("{cell}: discovery gives no statetable") };
    let Some(clock) = found.function.attributes.iter().find(|a| a.name == "clock_gate_clock_pin").map(|a| a.pin.clone()) else {
        fail!("{cell}: no pin is the clock_gate_clock_pin")
    };
    let Some(column) = table.inputs.iter().position(|p| *p == clock) else { fail!("{cell}: the statetable has no column for {clock}") };
    let mut held = std::collections::BTreeSet::new();
    let mut passed = std::collections::BTreeSet::new();
    let mut products = Vec::new();
    for row in &table.rows {
        let fields: Vec<&str> = row.split(':').map(str::trim).collect();
        let ([levels, _, next], true) = (fields.as_slice(), fields.len() == 3) else { fail!("{cell}: statetable row \"{row}\" is not inputs : state : next") };
        let levels: Vec<&str> = levels.split_whitespace().collect();
        if levels.len() != table.inputs.len() {
            fail!("{cell}: statetable row \"{row}\" has {} inputs, not {}", levels.len(), table.inputs.len())
        }
        let level = match levels[column] {
            "L" => false,
            "H" => true,
            other => fail!("{cell}: statetable row \"{row}\" gives {clock} as {other}"),
        };
        if *next == "N" {
            held.insert(level);
        } else {
            passed.insert(level);
        }
        match *next {
            "N" | "L" => {}
            "H" => {
                let mut terms = Vec::new();
                for (pin, field) in table.inputs.iter().zip(&levels).filter(|(p, _)| **p != clock) {
                    match *field {
                        "H" => terms.push(pin.clone()),
                        "L" => terms.push(format!("!{pin}")),
                        "-" => {}
                        other => fail!("{cell}: statetable row \"{row}\" gives {pin} as {other}"),
                    }
                }
                products.push(if terms.is_empty() { "1".to_string() } else { format!("({})", terms.join("*")) });
            }
            other => fail!("{cell}: statetable row \"{row}\" ends in {other}"),
        }
    }
    let (Some(&open), 1, 1) = (passed.first(), passed.len(), held.len()) else {
        fail!("{cell}: the statetable must hold at one level of {clock} and pass data at the other")
    };
    if held.contains(&open) {
        fail!("{cell}: the statetable must hold at one level of {clock} and pass data at the other")
    }
    if products.is_empty() {
        fail!("{cell}: the statetable never stores a 1")
    }
    Ok(GateLatch { clock, open, data: expr::parse(&products.join("+"))?, internal: table.internal.clone() })
}

/// A pin named by a Liberty expression of one variable, such as `CLK` or `!GATE`.
fn single_pin(text: &str, what: &str) -> Result<(String, bool)> {
    match expr::parse(text)? {
        Expr::Variable(name) => Ok((name, true)),
        Expr::Not(inner) => match *inner {
            Expr::Variable(name) => Ok((name, false)),
            _ => fail!("{what} \"{text}\" is not one pin"),
        },
        _ => fail!("{what} \"{text}\" is not one pin"),
    }
}

impl Storage {
    pub fn of(found: &Discovery) -> Result<Storage> {
        let cell = &found.cell;
        if found.function.group.is_none() && found.function.statetable.is_some() {
            return Storage::of_gate(found);
        }
        let Some(group) = &found.function.group else {
            fail!("{cell}: discovery gives no ff or latch group, so there is no way to write the stored value")
        };
        let (clock_text, data_text) = match group.kind.as_str() {
            "ff" => (group.clocked_on.as_ref(), group.next_state.as_ref()),
            "latch" => (group.enable.as_ref(), group.data_in.as_ref()),
            other => fail!("{cell}: group kind {other} is neither ff nor latch"),
        };
        let (Some(clock_text), Some(data_text)) = (clock_text, data_text) else {
            fail!("{cell}: the {} group lacks its clock or data field", group.kind)
        };
        let (clock, active) = single_pin(clock_text, &format!("{cell}: clock"))?;
        if !found.inputs.contains(&clock) {
            fail!("{cell}: clock {clock} is not an input")
        }
        let optional = |field: &Option<String>| field.as_deref().map(expr::parse).transpose();

        let mut shows = Vec::new();
        for output in &found.outputs {
            let Some(f) = found.function.outputs.iter().find(|f| &f.pin == output) else {
                fail!("{cell}: output {output} has no function")
            };
            match f.value.as_str() {
                v if v == group.variables[0] => shows.push(Shows::Stored),
                v if v == group.variables[1] => shows.push(Shows::Inverted),
                v => fail!("{cell}: output {output} has function {v}, which is not one of the state variables {} and {}", group.variables[0], group.variables[1]),
            }
        }

        Ok(Storage {
            inputs: found.inputs.clone(),
            outputs: found.outputs.clone(),
            clock,
            active,
            transparent: group.kind == "latch",
            data: expr::parse(data_text)?,
            clear: optional(&group.clear)?,
            preset: optional(&group.preset)?,
            shows,
            state: group.variables[0].clone(),
        })
    }

    /// A clock gate: the latch of its statetable, each output an expression of the inputs and
    /// the internal node.
    fn of_gate(found: &Discovery) -> Result<Storage> {
        let cell = &found.cell;
        let latch = gate_latch(found)?;
        let mut shows = Vec::new();
        for output in &found.outputs {
            let Some(f) = found.function.outputs.iter().find(|f| &f.pin == output) else {
                fail!("{cell}: output {output} has no function")
            };
            let e = expr::parse(&f.value)?;
            if let Some(name) = e.variables().into_iter().find(|v| *v != latch.internal && !found.inputs.contains(v)) {
                fail!("{cell}: output {output} reads {name}, which is neither an input nor {}", latch.internal)
            }
            shows.push(Shows::Expression(e));
        }
        Ok(Storage {
            inputs: found.inputs.clone(),
            outputs: found.outputs.clone(),
            clock: latch.clock,
            active: latch.open,
            transparent: true,
            data: latch.data,
            clear: None,
            preset: None,
            shows,
            state: latch.internal,
        })
    }

    fn output_index(&self, pin: &str) -> Result<usize> {
        match self.outputs.iter().position(|o| o == pin) {
            Some(i) => Ok(i),
            None => fail!("{pin} is not an output"),
        }
    }

    /// The stored value that shows as `level` on `output`.
    pub fn stored_for(&self, output: &str, level: bool) -> Result<bool> {
        match &self.shows[self.output_index(output)?] {
            Shows::Stored => Ok(level),
            Shows::Inverted => Ok(!level),
            Shows::Expression(_) => fail!("{output} does not show the stored value alone"),
        }
    }

    /// The level of output `index` with `stored` held and the inputs at `levels`.
    fn shown(&self, index: usize, stored: bool, levels: &Levels) -> Result<bool> {
        match &self.shows[index] {
            Shows::Stored => Ok(stored),
            Shows::Inverted => Ok(!stored),
            Shows::Expression(e) => {
                let mut levels = levels.clone();
                levels.insert(self.state.clone(), stored);
                e.eval(&levels)
            }
        }
    }

    /// Whether the latch is open at `levels`.
    fn open(&self, levels: &Levels) -> bool {
        self.transparent && levels.get(&self.clock) == Some(&self.active)
    }

    /// Levels of every input but the clock under which the clock writes `value`: set and
    /// reset at rest, and the data giving `value`. The first such vector in counting order.
    pub fn writer(&self, value: bool) -> Result<Levels> {
        let others: Vec<&String> = self.inputs.iter().filter(|p| **p != self.clock).collect();
        for code in 0..(1usize << others.len()) {
            let mut levels: Levels = others.iter().enumerate().map(|(i, p)| ((*p).clone(), code >> i & 1 == 1)).collect();
            levels.insert(self.clock.clone(), self.active);
            let at_rest = |e: &Option<Expr>| -> Result<bool> { Ok(match e { Some(e) => !e.eval(&levels)?, None => true }) };
            if at_rest(&self.clear)? && at_rest(&self.preset)? && self.data.eval(&levels)? == value {
                levels.remove(&self.clock);
                return Ok(levels);
            }
        }
        fail!("no input vector lets {} write {}", self.clock, u8::from(value))
    }

    /// The value that the clock's active edge or level writes under `levels`; None while a
    /// set or reset holds the cell.
    pub fn writes(&self, levels: &Levels) -> Result<Option<bool>> {
        let mut levels = levels.clone();
        levels.insert(self.clock.clone(), self.active);
        for e in [&self.clear, &self.preset].into_iter().flatten() {
            if e.eval(&levels)? {
                return Ok(None);
            }
        }
        Ok(Some(self.data.eval(&levels)?))
    }

    /// Every vector of the inputs other than `pin`, in counting order, that `when` allows.
    pub fn side_states(&self, pin: &str, when: Option<&str>) -> Result<Vec<Levels>> {
        let when = when.map(expr::parse).transpose()?;
        let others: Vec<&String> = self.inputs.iter().filter(|p| *p != pin).collect();
        let mut states = Vec::new();
        for code in 0..(1usize << others.len()) {
            let levels: Levels = others.iter().enumerate().map(|(i, p)| ((*p).clone(), code >> i & 1 == 1)).collect();
            let allowed = match &when {
                Some(w) => w.eval(&levels)?,
                None => true,
            };
            if allowed {
                states.push(levels);
            }
        }
        Ok(states)
    }
}

/// The related pin's edge and the output's edge of each transition that an arc times.
pub fn arc_edges(arc: &Arc) -> Result<Vec<(Edge, Edge)>> {
    use Edge::{Fall, Rise};
    let sense = arc.timing_sense.as_deref();
    let follows = |input: Edge| -> Result<Vec<(Edge, Edge)>> {
        Ok(match sense {
            Some("positive_unate") => vec![(input, input)],
            Some("negative_unate") => vec![(input, if input == Rise { Fall } else { Rise })],
            Some("non_unate") | None => vec![(input, Rise), (input, Fall)],
            Some(other) => fail!("arc {} from {}: timing_sense {other}", arc.pin, arc.related_pin),
        })
    };
    let output = |out: Edge| -> Result<Vec<(Edge, Edge)>> {
        let input = match sense {
            Some("positive_unate") => out,
            Some("negative_unate") => {
                if out == Rise {
                    Fall
                } else {
                    Rise
                }
            }
            other => fail!("{} arc {} from {} needs a unate sense, not {other:?}", arc.timing_type, arc.pin, arc.related_pin),
        };
        Ok(vec![(input, out)])
    };
    match arc.timing_type.as_str() {
        "rising_edge" => follows(Rise),
        "falling_edge" => follows(Fall),
        "combinational" => Ok([follows(Rise)?, follows(Fall)?].concat()),
        "clear" => output(Fall),
        "preset" => output(Rise),
        other => fail!("arc {} from {}: timing_type {other} is not a delay arc", arc.pin, arc.related_pin),
    }
}

/// One measured edge and the state that it starts from.
#[derive(Debug, Clone, PartialEq)]
pub struct Segment {
    /// Value written through the clock before the side state is applied.
    pub stored: bool,
    /// Level of every input just before the measured edge.
    pub side: Levels,
    /// The pin that moves, and how; None holds every pin (a leakage state).
    pub moving: Option<(String, Edge)>,
    /// Words that name the side state in reports.
    pub label: String,
}

/// `CLK=0 D=1` style label of a vector, stored value last.
pub fn label(levels: &Levels, stored: bool) -> String {
    let mut words: Vec<String> = levels.iter().map(|(p, l)| format!("{p}={}", u8::from(*l))).collect();
    words.push(format!("stored={}", u8::from(stored)));
    words.join(" ")
}

/// The segments of one arc, each side state that `when` allows for each edge pair, starting
/// from the stored value that shows the output's level before the edge.
///
/// Two kinds of arc leave out the side states in which the group says that the output cannot
/// move. An arc of the clock keeps those in which its edge writes a new value, and an arc
/// through an open latch keeps those in which the latch is open and the new data differ from
/// the stored value. Clear and preset arcs run every side state and let the run tell.
pub fn arc_segments(storage: &Storage, arc: &Arc) -> Result<Vec<(Segment, Edge)>> {
    let index = storage.output_index(&arc.pin)?;
    if let Shows::Expression(_) = storage.shows[index] {
        return gated_segments(storage, arc, index);
    }
    let clocked = arc.related_pin == storage.clock && matches!(arc.timing_type.as_str(), "rising_edge" | "falling_edge");
    let through = storage.transparent && arc.timing_type == "combinational" && storage.data.variables().contains(&arc.related_pin);
    let mut segments = Vec::new();
    for side in storage.side_states(&arc.related_pin, arc.when.as_deref())? {
        for (input, output) in arc_edges(arc)? {
            let stored = storage.stored_for(&arc.pin, output == Edge::Fall)?;
            if clocked && storage.writes(&side)? != Some(!stored) {
                continue;
            }
            if through {
                let mut after = side.clone();
                after.insert(arc.related_pin.clone(), input == Edge::Rise);
                if after.get(&storage.clock) != Some(&storage.active) || storage.writes(&after)? != Some(!stored) {
                    continue;
                }
            }
            let mut levels = side.clone();
            levels.insert(arc.related_pin.clone(), input == Edge::Fall);
            segments.push((
                Segment { stored, label: label(&side, stored), side: levels, moving: Some((arc.related_pin.clone(), input)) },
                output,
            ));
        }
    }
    // in a fixed order, so that every output's arc from one pin gives the same deck
    segments.sort_by(|a, b| (&a.0.label, a.0.moving.as_ref().map(|m| m.1)).cmp(&(&b.0.label, b.0.moving.as_ref().map(|m| m.1))));
    Ok(segments)
}

/// The segments of an arc to an output that reads inputs as well as the stored value, such as
/// a clock gate's. A side state counts where the output starts at one level and the edge takes
/// it to the other, with an open latch holding its data before and after the edge.
fn gated_segments(storage: &Storage, arc: &Arc, index: usize) -> Result<Vec<(Segment, Edge)>> {
    let related = &arc.related_pin;
    let mut segments = Vec::new();
    for side in storage.side_states(related, arc.when.as_deref())? {
        for (input, output) in arc_edges(arc)? {
            let mut before = side.clone();
            before.insert(related.clone(), input == Edge::Fall);
            let mut after = side.clone();
            after.insert(related.clone(), input == Edge::Rise);
            for stored in [false, true] {
                if storage.open(&before) && storage.writes(&before)? != Some(stored) {
                    continue;
                }
                let next = match storage.open(&after) {
                    true => match storage.writes(&after)? {
                        Some(v) => v,
                        None => continue,
                    },
                    false => stored,
                };
                if storage.shown(index, stored, &before)? == (output == Edge::Fall) && storage.shown(index, next, &after)? == (output == Edge::Rise) {
                    segments.push((Segment { stored, label: label(&side, stored), side: before.clone(), moving: Some((related.clone(), input)) }, output));
                    break;
                }
            }
        }
    }
    segments.sort_by(|a, b| (&a.0.label, a.0.moving.as_ref().map(|m| m.1)).cmp(&(&b.0.label, b.0.moving.as_ref().map(|m| m.1))));
    Ok(segments)
}

/// Segments that move `pin` both ways from every side state and stored value. Those that
/// switch no output give the pin's own energy and capacitance.
pub fn pin_segments(storage: &Storage, pin: &str) -> Result<Vec<Segment>> {
    let mut segments = Vec::new();
    for side in storage.side_states(pin, None)? {
        for stored in [false, true] {
            for edge in [Edge::Rise, Edge::Fall] {
                let mut levels = side.clone();
                levels.insert(pin.to_string(), edge == Edge::Fall);
                segments.push(Segment { stored, label: label(&side, stored), side: levels, moving: Some((pin.to_string(), edge)) });
            }
        }
    }
    Ok(segments)
}

/// Every input vector with each stored value, holding still.
pub fn leakage_segments(storage: &Storage) -> Result<Vec<Segment>> {
    let mut segments = Vec::new();
    for side in storage.side_states("", None)? {
        for stored in [false, true] {
            segments.push(Segment { stored, label: label(&side, stored), side: side.clone(), moving: None });
        }
    }
    Ok(segments)
}

/// Times of one deck's segments. Each segment takes six preparation steps `gap` apart, a
/// settling time, the measured ramp and a second settling time. The settling time is a deck
/// parameter, so that one deck serves every load with a window to suit it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Layout {
    pub gap: f64,
    /// Full ramp of a preparation edge.
    pub quick: f64,
    /// Full ramps of a rising and a falling measured edge, and the longer of the two, which
    /// the window takes.
    pub rise: f64,
    pub fall: f64,
    pub ramp: f64,
}

impl Layout {
    pub fn new(gap: f64, quick: f64, rise: f64, fall: f64) -> Layout {
        Layout { gap, quick, rise, fall, ramp: rise.max(fall) }
    }

    fn full(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.rise,
            Edge::Fall => self.fall,
        }
    }
}

/// A time as `fixed + settles * settle`, written into the deck as a parameter expression.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Instant {
    pub fixed: f64,
    pub settles: u32,
}

impl Instant {
    pub fn at(self, settle: f64) -> f64 {
        self.fixed + f64::from(self.settles) * settle
    }

    pub fn text(self) -> String {
        format!("{{{:.9e}+{}*settle}}", self.fixed, self.settles)
    }
}

/// Preparation steps of a segment.
const STEPS: u32 = 6;

impl Layout {
    /// Start of segment `k`.
    pub fn start(&self, k: usize) -> Instant {
        let k32 = k as u32;
        Instant { fixed: k as f64 * (f64::from(STEPS) * self.gap + self.ramp + self.gap), settles: 2 * k32 }
    }

    fn step(&self, k: usize, step: u32) -> Instant {
        let s = self.start(k);
        Instant { fixed: s.fixed + f64::from(step) * self.gap, settles: s.settles }
    }

    /// Start of the measured edge of segment `k`.
    pub fn edge(&self, k: usize) -> Instant {
        let s = self.start(k);
        Instant { fixed: s.fixed + f64::from(STEPS) * self.gap, settles: s.settles + 1 }
    }

    /// End of the window of segment `k`, where every output must have settled.
    pub fn end(&self, k: usize) -> Instant {
        let e = self.edge(k);
        Instant { fixed: e.fixed + self.ramp, settles: e.settles + 1 }
    }

    /// Start of the span before the measured edge over which the leakage is taken.
    pub fn quiet(&self, k: usize) -> Instant {
        let e = self.edge(k);
        Instant { fixed: e.fixed - self.gap / 2.0, settles: e.settles }
    }

    /// End of the last segment, where the run stops.
    pub fn stop(&self, count: usize) -> Instant {
        let e = self.end(count.saturating_sub(1));
        Instant { fixed: e.fixed + self.gap, settles: e.settles }
    }
}

/// PWL vertices of every input over a run of segments, as (time, level) pairs.
pub fn waves(storage: &Storage, layout: &Layout, segments: &[Segment]) -> Result<BTreeMap<String, Vec<(Instant, bool)>>> {
    let Some(first) = segments.first() else { fail!("a timing deck needs at least one segment") };
    let mut now: Levels = first.side.clone();
    for pin in &storage.inputs {
        if !now.contains_key(pin) {
            fail!("segment {} gives no level for {pin}", first.label)
        }
    }
    let mut waves: BTreeMap<String, Vec<(Instant, bool)>> = now.iter().map(|(p, l)| (p.clone(), vec![(Instant { fixed: 0.0, settles: 0 }, *l)])).collect();
    let mut set = |now: &mut Levels, pin: &str, level: bool, at: Instant, ramp: f64| {
        if now[pin] != level {
            let wave = waves.get_mut(pin).unwrap();
            wave.push((at, now[pin]));
            wave.push((Instant { fixed: at.fixed + ramp, settles: at.settles }, level));
            now.insert(pin.to_string(), level);
        }
    };
    let clock = storage.clock.as_str();
    for (k, segment) in segments.iter().enumerate() {
        let writer = storage.writer(segment.stored)?;
        let quick = layout.quick;

        // Write the stored value
        set(&mut now, clock, !storage.active, layout.step(k, 0), quick);
        for (pin, &level) in &writer {
            set(&mut now, pin, level, layout.step(k, 1), quick);
        }
        set(&mut now, clock, storage.active, layout.step(k, 2), quick);
        set(&mut now, clock, !storage.active, layout.step(k, 3), quick);

        // Side state
        let Some(&clock_side) = segment.side.get(clock) else { fail!("segment {} gives no level for {clock}", segment.label) };
        set(&mut now, clock, clock_side, layout.step(k, 4), quick);
        for pin in &storage.inputs {
            let Some(&level) = segment.side.get(pin) else { fail!("segment {} gives no level for {pin}", segment.label) };
            set(&mut now, pin, level, layout.step(k, 5), quick);
        }

        // Measured edge
        if let Some((pin, edge)) = &segment.moving {
            if now[pin.as_str()] != (*edge == Edge::Fall) {
                fail!("segment {}: {pin} is not at the level its {} starts from", segment.label, edge.name())
            }
            set(&mut now, pin, *edge == Edge::Rise, layout.edge(k), layout.full(*edge));
        }
    }
    Ok(waves)
}

/// The PWL source text of one pin.
pub fn pwl(name: &str, net: &str, wave: &[(Instant, bool)]) -> String {
    let points: Vec<String> = wave.iter().map(|(t, l)| format!("{} {}", t.text(), if *l { "{vdd}" } else { "0" })).collect();
    format!("Vpin_{name} {net} 0 pwl(\n+ {})", points.join("\n+ "))
}

/// Time from the start of a measured ramp to its crossing of the input delay threshold.
pub fn input_offset(thresholds: &Thresholds, layout: &Layout, edge: Edge) -> f64 {
    let share = match edge {
        Edge::Rise => thresholds.input_rise,
        Edge::Fall => 1.0 - thresholds.input_fall,
    };
    share * layout.full(edge)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) fn flop() -> Storage {
        Storage {
            inputs: vec!["CLK".into(), "D".into(), "RESET_B".into()],
            outputs: vec!["Q".into(), "Q_N".into()],
            clock: "CLK".into(),
            active: true,
            transparent: false,
            data: expr::parse("D").unwrap(),
            clear: Some(expr::parse("!RESET_B").unwrap()),
            preset: None,
            shows: vec![Shows::Stored, Shows::Inverted],
            state: "IQ".into(),
        }
    }

    fn arc(pin: &str, related: &str, kind: &str, sense: &str) -> Arc {
        Arc { pin: pin.into(), related_pin: related.into(), timing_type: kind.into(), timing_sense: Some(sense.into()), when: None }
    }

    #[test]
    fn the_writer_holds_reset_at_rest_and_sets_data() {
        let s = flop();
        let one = s.writer(true).unwrap();
        assert!(one["D"]);
        assert!(one["RESET_B"]);
        assert!(!one.contains_key("CLK"));
        assert!(!s.writer(false).unwrap()["D"]);
    }

    #[test]
    fn edges_of_each_arc_kind() {
        use Edge::{Fall, Rise};
        assert_eq!(arc_edges(&arc("Q", "CLK", "rising_edge", "non_unate")).unwrap(), vec![(Rise, Rise), (Rise, Fall)]);
        assert_eq!(arc_edges(&arc("Q", "RESET_B", "clear", "positive_unate")).unwrap(), vec![(Fall, Fall)]);
        assert_eq!(arc_edges(&arc("Q_N", "RESET_B", "preset", "negative_unate")).unwrap(), vec![(Fall, Rise)]);
        assert_eq!(arc_edges(&arc("Q", "RESET_B", "preset", "positive_unate")).unwrap(), vec![(Rise, Rise)]);
        assert_eq!(arc_edges(&arc("Q", "D", "combinational", "positive_unate")).unwrap(), vec![(Rise, Rise), (Fall, Fall)]);
        assert!(arc_edges(&arc("D", "CLK", "setup_rising", "positive_unate")).is_err());
        assert!(arc_edges(&arc("Q", "RESET_B", "clear", "non_unate")).is_err());
    }

    #[test]
    fn a_clock_arc_covers_every_side_state_for_both_edges() {
        let segments = arc_segments(&flop(), &arc("Q_N", "CLK", "rising_edge", "non_unate")).unwrap();
        // of the four side states of D and RESET_B, only D=0 and D=1 with RESET_B at rest write
        assert_eq!(segments.len(), 2);
        // Q_N rises from a stored 1 with D at 0
        let (first, edge) = &segments[0];
        assert_eq!(*edge, Edge::Rise);
        assert!(first.stored);
        assert!(!first.side["CLK"]);
        assert!(!first.side["D"]);
        assert_eq!(first.moving, Some(("CLK".to_string(), Edge::Rise)));
        assert_eq!(segments[1].1, Edge::Fall);

        // a clear arc keeps every side state of CLK and D
        let clear = arc_segments(&flop(), &arc("Q", "RESET_B", "clear", "positive_unate")).unwrap();
        assert_eq!(clear.len(), 4);
        assert!(clear.iter().all(|(s, e)| s.stored && *e == Edge::Fall && s.side["RESET_B"]));
    }

    #[test]
    fn both_outputs_of_one_pin_share_their_segments() {
        let s = flop();
        let segments = |a: Arc| -> Vec<Segment> { arc_segments(&s, &a).unwrap().into_iter().map(|(seg, _)| seg).collect() };
        assert_eq!(segments(arc("Q", "CLK", "rising_edge", "non_unate")), segments(arc("Q_N", "CLK", "rising_edge", "non_unate")));
        assert_eq!(segments(arc("Q", "RESET_B", "clear", "positive_unate")), segments(arc("Q_N", "RESET_B", "preset", "negative_unate")));
    }

    #[test]
    fn data_through_an_open_latch_keeps_the_open_states() {
        let latch = Storage {
            inputs: vec!["D".into(), "GATE".into(), "RESET_B".into()],
            outputs: vec!["Q".into()],
            clock: "GATE".into(),
            active: true,
            transparent: true,
            data: expr::parse("D").unwrap(),
            clear: Some(expr::parse("!RESET_B").unwrap()),
            preset: None,
            shows: vec![Shows::Stored],
            state: "IQ".into(),
        };
        let segments = arc_segments(&latch, &arc("Q", "D", "combinational", "positive_unate")).unwrap();
        assert_eq!(segments.len(), 2);
        for (segment, edge) in &segments {
            assert!(segment.side["GATE"] && segment.side["RESET_B"]);
            assert_eq!(segment.stored, *edge == Edge::Fall);
        }
        // the same cell read as a flip-flop has no open state, so nothing is left out
        let flop = Storage { transparent: false, ..latch };
        assert_eq!(arc_segments(&flop, &arc("Q", "D", "combinational", "positive_unate")).unwrap().len(), 8);
    }

    pub(crate) fn clock_gate(edit: impl Fn(String) -> String) -> Result<Discovery> {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/discovery/clock_gate.sp");
        let text = edit(std::fs::read_to_string(&path).unwrap());
        let cells = crate::netlist::spice::parse_library(&text, "clock_gate.sp")?;
        crate::discover::discover(&cells[0])
    }

    #[test]
    fn a_clock_gate_latch_opens_at_clk_low_and_takes_gate_or_sce() {
        let found = clock_gate(|t| t).unwrap();
        let latch = gate_latch(&found).unwrap();
        assert_eq!((latch.clock.as_str(), latch.open), ("CLK", false));
        for (gate, sce) in [(false, false), (false, true), (true, false), (true, true)] {
            let levels = [("GATE".to_string(), gate), ("SCE".to_string(), sce)].into_iter().collect();
            assert_eq!(latch.data.eval(&levels).unwrap(), gate || sce);
        }
    }

    #[test]
    fn a_garbled_or_two_sided_statetable_fails() {
        let mut found = clock_gate(|t| t).unwrap();
        let rows = found.function.statetable.as_ref().unwrap().rows.clone();
        let with = |found: &mut Discovery, rows: Vec<String>| {
            found.function.statetable.as_mut().unwrap().rows = rows;
            gate_latch(found).unwrap_err().0
        };
        let mut short = rows.clone();
        short[0] = "L L : - : L".into();
        assert!(with(&mut found, short).contains("has 2 inputs"));
        let mut open_both = rows.clone();
        let last = open_both.len() - 1;
        open_both[last] = "H - - : - : L".into();
        assert!(with(&mut found, open_both).contains("hold at one level"));
        let mut no_colon = rows.clone();
        no_colon[0] = "L L L - L".into();
        assert!(with(&mut found, no_colon).contains("inputs : state : next"));
        let never: Vec<String> = rows.iter().map(|r| r.replace(": H", ": L")).collect();
        assert!(with(&mut found, never).contains("never stores a 1"));
        found.function.statetable = None;
        assert!(gate_latch(&found).unwrap_err().0.contains("no statetable"));
    }

    #[test]
    fn a_gated_clock_arc_runs_only_the_enabled_states() {
        let found = clock_gate(|t| t).unwrap();
        let storage = Storage::of(&found).unwrap();
        let arc = arc("GCLK", "CLK", "combinational", "positive_unate");
        let segments = arc_segments(&storage, &arc).unwrap();
        // the rise needs GATE or SCE at 1 while the latch is open, three states; the fall needs
        // a stored 1 and takes all four
        let rises: Vec<&Segment> = segments.iter().filter(|(_, e)| *e == Edge::Rise).map(|(s, _)| s).collect();
        let falls: Vec<&Segment> = segments.iter().filter(|(_, e)| *e == Edge::Fall).map(|(s, _)| s).collect();
        assert_eq!((rises.len(), falls.len()), (3, 4));
        assert!(rises.iter().all(|s| s.stored && !s.side["CLK"] && (s.side["GATE"] || s.side["SCE"])));
        assert!(falls.iter().all(|s| s.stored && s.side["CLK"]));
        assert!(storage.stored_for("GCLK", true).is_err());
    }

    #[test]
    fn when_narrows_the_side_states() {
        let s = flop();
        assert_eq!(s.side_states("RESET_B", None).unwrap().len(), 4);
        let narrow = s.side_states("RESET_B", Some("CLK&!D")).unwrap();
        assert_eq!(narrow.len(), 1);
        assert!(s.side_states("RESET_B", Some("SE")).is_err());
    }

    #[test]
    fn layout_instants_rise_through_each_segment() {
        let layout = Layout::new(0.5e-9, 50e-12, 1e-9, 1e-9);
        let settle = 2e-9;
        for k in 0..3 {
            let times = [layout.start(k), layout.quiet(k), layout.edge(k), layout.end(k), layout.start(k + 1)].map(|i| i.at(settle));
            assert!(times.windows(2).all(|w| w[1] > w[0]), "{times:?}");
        }
        // segment 1 starts after 6 gaps, the ramp, one more gap and two settles
        assert!((layout.start(1).at(settle) - (3.5e-9 + 1e-9 + 4e-9)).abs() < 1e-18);
    }

    #[test]
    fn waves_write_then_set_the_side_then_move() {
        let s = flop();
        let segments = arc_segments(&s, &arc("Q", "CLK", "rising_edge", "non_unate")).unwrap();
        let layout = Layout::new(0.5e-9, 50e-12, 1e-9, 1e-9);
        let first: Vec<Segment> = segments.iter().take(1).map(|(s, _)| s.clone()).collect();
        let w = waves(&s, &layout, &first).unwrap();
        // Q falls from a stored 1 with D at 0: D rises for the write, the clock pulses, D
        // returns to 0 and the clock rises
        assert_eq!(segments[0].1, Edge::Fall);
        let clk: Vec<bool> = w["CLK"].iter().map(|(_, l)| *l).collect();
        assert_eq!(clk, vec![false, false, true, true, false, false, true]);
        let d: Vec<bool> = w["D"].iter().map(|(_, l)| *l).collect();
        assert_eq!(d, vec![false, false, true, true, false]);
        assert!(w["D"][3].0.at(1e-9) > w["CLK"][4].0.at(1e-9));
        // every wave's instants rise
        for wave in w.values() {
            assert!(wave.windows(2).all(|p| p[1].0.at(1e-9) > p[0].0.at(1e-9)));
        }
    }
}
