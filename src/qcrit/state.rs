//! A cell's node voltages at the strike instant of one history, kept as `.ic` lines so that a
//! later deck can restart from them. The reader checks that every net of the cell is there,
//! because a net left out would start from whatever the DC solve gives it.

use std::collections::BTreeMap;

use super::deck::{port_net, probe};
use crate::discover::Discovery;
use crate::{fail, Result};

/// Node voltages of one row at the strike instant of one history.
#[derive(Debug, Clone, PartialEq)]
pub struct SavedState {
    /// What the state belongs to, for the first line of the file.
    pub label: String,
    /// Instant of the state and of the strike, in the history's own time, in s.
    pub time: f64,
    pub strike: f64,
    /// Load on the data output when the state was taken, in F.
    pub load: f64,
    /// Voltage of every net by its name from the deck's top level.
    pub voltages: BTreeMap<String, f64>,
}

/// Time from the saved state to the strike. The restart thus takes steps of its own before
/// the pulse starts, as the full history does, rather than striking at its first time point.
pub const LEAD: f64 = 100e-12;

/// Every net that a saved state must hold: each driven net of the cell and each input pin.
pub fn nets(found: &Discovery) -> Vec<String> {
    let mut nets: Vec<String> = found.nets.iter().map(|n| probe(found, n)).collect();
    nets.extend(found.inputs.iter().map(|p| port_net(found, p)));
    nets.sort();
    nets.dedup();
    nets
}

impl SavedState {
    /// The file text: two comment lines, then one `.ic` line a net.
    pub fn text(&self) -> String {
        let mut text =
            format!("* nipcharge saved state: {}\n* time {:.6e} strike {:.6e} load {:.6e}\n", self.label, self.time, self.strike, self.load);
        for (net, v) in &self.voltages {
            text.push_str(&format!(".ic v({net})={v:.6e}\n"));
        }
        text
    }

    /// Reads a state file back and checks that it holds every net of `found`.
    pub fn parse(text: &str, file: &str, found: &Discovery) -> Result<SavedState> {
        let mut lines = text.lines().enumerate().map(|(i, l)| (i + 1, l));
        let label = match lines.next() {
            Some((_, l)) if l.starts_with("* nipcharge saved state: ") => l["* nipcharge saved state: ".len()..].to_string(),
            _ => fail!("{file}:1: not a saved state, which starts with '* nipcharge saved state:'"),
        };
        let (time, strike, load) = match lines.next() {
            Some((n, l)) => {
                let fields: Vec<&str> = l.split_whitespace().collect();
                match fields.as_slice() {
                    ["*", "time", t, "strike", s, "load", c] => match (t.parse::<f64>(), s.parse::<f64>(), c.parse::<f64>()) {
                        (Ok(t), Ok(s), Ok(c)) if t.is_finite() && s > t && c > 0.0 => (t, s, c),
                        _ => fail!("{file}:{n}: garbled time, strike or load: {l}"),
                    },
                    _ => fail!("{file}:{n}: expected '* time T strike S load C', found: {l}"),
                }
            }
            None => fail!("{file}:2: the time, strike and load line is missing"),
        };

        // node voltages
        let mut voltages = BTreeMap::new();
        for (n, line) in lines {
            if line.trim().is_empty() {
                continue;
            }
            let parsed = line
                .strip_prefix(".ic v(")
                .and_then(|rest| rest.split_once(")="))
                .and_then(|(net, v)| v.trim().parse::<f64>().ok().filter(|v| v.is_finite()).map(|v| (net.to_string(), v)));
            let Some((net, v)) = parsed else { fail!("{file}:{n}: garbled line: {line}") };
            if voltages.insert(net.clone(), v).is_some() {
                fail!("{file}:{n}: net {net} is given twice");
            }
        }
        for net in nets(found) {
            if !voltages.contains_key(&net) {
                fail!("{file}: the saved state of {} holds no voltage for net {net}", found.cell);
            }
        }
        Ok(SavedState { label, time, strike, load, voltages })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn found() -> Discovery {
        crate::qcrit::tests::latch()
    }

    fn state(found: &Discovery) -> SavedState {
        let voltages = nets(found).into_iter().enumerate().map(|(i, n)| (n, 0.01 * i as f64)).collect();
        SavedState { label: "sg13g2_dlhrq_1 storage qint at 1, dss-50".into(), time: 802.15e-9, strike: 802.25e-9, load: 1e-15, voltages }
    }

    #[test]
    fn state_reads_back_as_written() {
        let found = found();
        let saved = state(&found);
        let text = saved.text();
        assert!(text.contains(".ic v(xcell.qint)="), "{text}");
        assert!(text.contains(".ic v(d)="), "{text}");
        assert_eq!(SavedState::parse(&text, "s.ic", &found).unwrap(), saved);
    }

    #[test]
    fn state_without_a_net_names_it() {
        let found = found();
        let mut saved = state(&found);
        saved.voltages.remove("xcell.qint_b");
        let err = SavedState::parse(&saved.text(), "s.ic", &found).unwrap_err().0;
        assert_eq!(err, "s.ic: the saved state of sg13g2_dlhrq_1 holds no voltage for net xcell.qint_b");
    }

    #[test]
    fn garbled_line_names_its_number() {
        let found = found();
        let text = state(&found).text();
        let mut lines: Vec<&str> = text.lines().collect();
        lines[4] = ".ic v(xcell.qint)=1.2.0";
        let err = SavedState::parse(&lines.join("\n"), "s.ic", &found).unwrap_err().0;
        assert_eq!(err, "s.ic:5: garbled line: .ic v(xcell.qint)=1.2.0");

        lines[4] = "* time 1e-9";
        let err = SavedState::parse(&lines[..5].join("\n"), "s.ic", &found).unwrap_err().0;
        assert_eq!(err, "s.ic:5: garbled line: * time 1e-9");

        let err = SavedState::parse("* nipcharge saved state: x\n* time 1e-9 strike 2e-9 load 0\n", "s.ic", &found).unwrap_err().0;
        assert_eq!(err, "s.ic:2: garbled time, strike or load: * time 1e-9 strike 2e-9 load 0");
        assert!(SavedState::parse("", "s.ic", &found).unwrap_err().0.starts_with("s.ic:1: not a saved state"));
    }
}
