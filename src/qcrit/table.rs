//! The Qcrit model file and its misses file.

use std::path::Path;

use crate::files::write_atomic;
use crate::{fail, Result};

pub const HEADER: &str = "# nipcharge qcrit: critical charge per struck net, state and history, written by \
nipcharge qcrit; kind storage is a discovered storage node, kind upset a net that upsets the output and \
recovers, kind glitch a net that takes a clock gate's output across mid-rail for a moment; state is the struck net's level, holds the storage nodes' levels; history is first, second \
or dss-DUTY, duty the running clock's duty cycle in percent and periods its steady data periods before \
the strike (both empty for the other histories); charge and step in fC, load in fF, time constants in \
ps, temperature in C, vdd in V; strike is the strike instant in ns, and left_out gives each net that the \
settling time does not wait for, as net=volts at the strike";
pub const COLUMNS: &str = "cell,node,kind,state,pins,holds,history,duty,periods,corner,temperature,vdd,load,\
tau_rise,tau_fall,charge,step,iterations,strike,left_out";
pub const MISS_HEADER: &str = "# nipcharge qcrit misses: rows that gave no table value, with the reason, \
written by nipcharge qcrit";
pub const MISS_COLUMNS: &str =
    "cell,node,kind,state,pins,holds,history,duty,periods,corner,temperature,vdd,load,tau_rise,tau_fall,strike,left_out,reason";

/// One row of either file. `charge`, `step` and `iterations` are empty for a miss.
#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub cell: String,
    pub node: String,
    pub kind: String,
    pub state: u8,
    pub pins: String,
    pub holds: String,
    pub history: String,
    pub duty: Option<u8>,
    /// Steady data periods before the strike; a miss may lack them.
    pub periods: Option<usize>,
    pub corner: String,
    pub temperature: f64,
    pub vdd: f64,
    pub load_ff: f64,
    pub tau_rise_ps: f64,
    pub tau_fall_ps: f64,
    /// Where the history put the strike, when it got that far.
    pub placement: Option<Placement>,
    pub result: std::result::Result<Value, String>,
}

/// The strike instant and the voltage at it of each net that the settling time left out.
#[derive(Debug, Clone, PartialEq)]
pub struct Placement {
    pub strike_ns: f64,
    pub left_out: Vec<(String, f64)>,
}

impl Placement {
    fn text(placement: &Option<Placement>) -> String {
        match placement {
            Some(p) => format!(
                "{:.4},{}",
                p.strike_ns,
                p.left_out.iter().map(|(net, v)| format!("{net}={v:.4}")).collect::<Vec<_>>().join(" ")
            ),
            None => ",".into(),
        }
    }

    fn parse(strike: &str, left_out: &str) -> std::result::Result<Option<Placement>, String> {
        if strike.is_empty() {
            return if left_out.is_empty() { Ok(None) } else { Err(format!("left_out '{left_out}' without a strike")) };
        }
        let strike_ns: f64 = strike.parse().map_err(|_| format!("strike '{strike}' is not a number"))?;
        if !(strike_ns >= 0.0 && strike_ns.is_finite()) {
            return Err(format!("strike {strike_ns} ns is not an instant"));
        }
        let mut nets = Vec::new();
        for token in left_out.split_whitespace() {
            let parsed = token.split_once('=').and_then(|(net, v)| Some((net, v.parse::<f64>().ok()?)));
            match parsed {
                Some((net, v)) if !net.is_empty() && v.is_finite() => nets.push((net.to_string(), v)),
                _ => return Err(format!("left_out '{token}' is not net=volts")),
            }
        }
        Ok(Some(Placement { strike_ns, left_out: nets }))
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Value {
    pub charge: f64,
    pub step: f64,
    pub iterations: usize,
}

/// Pin levels written as `CLK=1 D=0 RESET_B=1`.
pub fn pins_text(pins: &std::collections::BTreeMap<String, u8>) -> String {
    pins.iter().map(|(p, l)| format!("{p}={l}")).collect::<Vec<_>>().join(" ")
}

/// A figure with at most six decimals and no trailing zeros, so that 10 fF reads 10.
pub fn compact(x: f64) -> String {
    let text = format!("{x:.6}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".into() } else { text.to_string() }
}

fn optional<T: ToString>(x: Option<T>) -> String {
    x.map(|v| v.to_string()).unwrap_or_default()
}

fn common(e: &Entry) -> String {
    format!(
        "{},{},{},{},{},{},{},{},{},{},{},{},{},{},{}",
        e.cell,
        e.node,
        e.kind,
        e.state,
        e.pins,
        e.holds,
        e.history,
        optional(e.duty),
        optional(e.periods),
        e.corner,
        compact(e.temperature),
        compact(e.vdd),
        compact(e.load_ff),
        compact(e.tau_rise_ps),
        compact(e.tau_fall_ps)
    )
}

/// Writes `qcrit.csv` and `misses.csv` into `dir`, rows in the order given.
pub fn write(dir: &Path, entries: &[Entry]) -> Result<()> {
    let mut table = format!("{HEADER}\n{COLUMNS}\n");
    let mut misses = format!("{MISS_HEADER}\n{MISS_COLUMNS}\n");
    for e in entries {
        match &e.result {
            Ok(v) => table.push_str(&format!(
                "{},{:.4},{:.4},{},{}\n",
                common(e),
                v.charge,
                v.step,
                v.iterations,
                Placement::text(&e.placement)
            )),
            Err(reason) => misses.push_str(&format!(
                "{},{},{}\n",
                common(e),
                Placement::text(&e.placement),
                reason.replace([',', '\n'], ";")
            )),
        }
    }
    write_atomic(&dir.join("qcrit.csv"), table.as_bytes())?;
    write_atomic(&dir.join("misses.csv"), misses.as_bytes())?;
    Ok(())
}

/// Reads a `qcrit.csv`. A missing file, a wrong header, or a line that does not parse or holds
/// a figure out of its range fails with its line number.
pub fn read(path: &Path) -> Result<Vec<Entry>> {
    let text = std::fs::read_to_string(path).map_err(|e| crate::Error(format!("{}: {e}", path.display())))?;
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, l)) if l.starts_with("# nipcharge qcrit:") => {}
        _ => fail!("{}:1: not a nipcharge qcrit table", path.display()),
    }
    match lines.next() {
        Some((_, l)) if l == COLUMNS => {}
        _ => fail!("{}:2: the columns are not {COLUMNS}", path.display()),
    }
    let mut out = Vec::new();
    for (i, line) in lines {
        let at = |what: &str| crate::Error(format!("{}:{}: {what}", path.display(), i + 1));
        let f: Vec<&str> = line.split(',').collect();
        if f.len() != 20 {
            return Err(at(&format!("{} fields where 20 are expected", f.len())));
        }
        let num = |k: usize| f[k].parse::<f64>().map_err(|_| at(&format!("'{}' is not a number", f[k])));
        if !["storage", "upset", "glitch"].contains(&f[2]) {
            return Err(at(&format!("kind '{}' is none of storage, upset and glitch", f[2])));
        }
        let state: u8 = match f[3] {
            "0" => 0,
            "1" => 1,
            other => return Err(at(&format!("state '{other}' is neither 0 nor 1"))),
        };
        let history = super::History::parse(f[6]).map_err(|e| at(&e.0))?;
        let duty = if f[7].is_empty() { None } else { Some(f[7].parse::<u8>().map_err(|_| at(&format!("duty '{}' is not a percentage", f[7])))?) };
        let periods = if f[8].is_empty() { None } else { Some(f[8].parse::<usize>().map_err(|_| at(&format!("periods '{}' is not a count", f[8])))?) };
        if duty != history.duty() {
            return Err(at(&format!("duty '{}' does not belong to the {} history", f[7], f[6])));
        }
        match (history.duty(), periods) {
            (Some(_), Some(n)) if n >= 1 => {}
            (None, None) => {}
            _ => return Err(at(&format!("periods '{}' does not belong to the {} history", f[8], f[6]))),
        }
        let (temperature, vdd, load_ff) = (num(10)?, num(11)?, num(12)?);
        let (tau_rise_ps, tau_fall_ps) = (num(13)?, num(14)?);
        let (charge, step) = (num(15)?, num(16)?);
        if !temperature.is_finite() {
            return Err(at(&format!("temperature {temperature} C is not a figure")));
        }
        if !(vdd > 0.0 && vdd.is_finite()) {
            return Err(at(&format!("supply {vdd} V is not positive")));
        }
        super::check_strike(tau_rise_ps, tau_fall_ps, load_ff).map_err(|e| at(&e))?;
        if !(charge >= 0.0 && charge.is_finite() && step > 0.0 && step.is_finite()) {
            return Err(at(&format!("charge {charge} fC with step {step} fC is not a search result")));
        }
        out.push(Entry {
            cell: f[0].to_string(),
            node: f[1].to_string(),
            kind: f[2].to_string(),
            state,
            pins: f[4].to_string(),
            holds: f[5].to_string(),
            history: f[6].to_string(),
            duty,
            periods,
            corner: f[9].to_string(),
            temperature,
            vdd,
            load_ff,
            tau_rise_ps,
            tau_fall_ps,
            placement: Placement::parse(f[18], f[19]).map_err(|e| at(&e))?,
            result: Ok(Value {
                charge,
                step,
                iterations: f[17].parse().map_err(|_| at(&format!("'{}' is not a count", f[17])))?,
            }),
        });
    }
    Ok(out)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) fn entry(result: std::result::Result<Value, String>) -> Entry {
        Entry {
            cell: "sg13g2_dlhrq_1".into(),
            node: "qint".into(),
            kind: "storage".into(),
            state: 1,
            pins: "D=0 GATE=0 RESET_B=1".into(),
            holds: "qint=1 qint_b=0".into(),
            history: "first".into(),
            duty: None,
            periods: None,
            corner: "mos_tt".into(),
            temperature: 27.0,
            vdd: 1.2,
            load_ff: 10.0,
            tau_rise_ps: 10.0,
            tau_fall_ps: 100.0,
            placement: Some(Placement { strike_ns: 2.2, left_out: vec![("net60".into(), 0.7123), ("net89".into(), 1.1)] }),
            result,
        }
    }

    fn temp(name: &str) -> std::path::PathBuf {
        let dir = std::env::temp_dir().join(format!("nipcharge-test-table-{name}-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    #[test]
    fn compact_figures() {
        assert_eq!(compact(10.000000000000002), "10");
        assert_eq!(compact(1.2), "1.2");
        assert_eq!(compact(-40.0), "-40");
        assert_eq!(compact(0.0), "0");
    }

    #[test]
    fn round_trip_and_misses_apart() {
        let dir = temp("round");
        let v = Value { charge: 11.3770, step: 0.0977, iterations: 11 };
        write(&dir, &[entry(Ok(v)), entry(Err("no flip up to 800 fC".into()))]).unwrap();
        let back = read(&dir.join("qcrit.csv")).unwrap();
        assert_eq!(back.len(), 1);
        assert_eq!(back[0].result, Ok(v));
        assert_eq!(back[0].placement, entry(Ok(v)).placement);
        let misses = std::fs::read_to_string(dir.join("misses.csv")).unwrap();
        assert!(misses.contains("no flip up to 800 fC"));
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn garbled_table_fails_with_line() {
        let dir = temp("garbled");
        let path = dir.join("qcrit.csv");
        let good = "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,10,10,100,11.5,0.1,3,,";
        std::fs::write(&path, format!("{HEADER}\n{COLUMNS}\n{good}\n")).unwrap();
        assert_eq!(read(&path).unwrap().len(), 1);
        let dss = "a,b,storage,1,p,h,dss-2,2,3,mos_tt,27,1.2,10,10,100,11.5,0.1,3,,";
        std::fs::write(&path, format!("{HEADER}\n{COLUMNS}\n{dss}\n")).unwrap();
        let back = read(&path).unwrap();
        assert_eq!((back[0].duty, back[0].periods), (Some(2), Some(3)));
        let placed = "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,10,10,100,11.5,0.1,3,2.25,net1=0.4512 net10=-0.01";
        std::fs::write(&path, format!("{HEADER}\n{COLUMNS}\n{placed}\n")).unwrap();
        let back = read(&path).unwrap();
        let expected = Placement { strike_ns: 2.25, left_out: vec![("net1".into(), 0.4512), ("net10".into(), -0.01)] };
        assert_eq!(back[0].placement, Some(expected));
        for bad in [
            "a,b,storage,1,p,h,first,2,,mos_tt,27,1.2,10,10,100,11.5,0.1,3,,",
            "a,b,storage,1,p,h,first,,1,mos_tt,27,1.2,10,10,100,11.5,0.1,3,,",
            "a,b,storage,1,p,h,dss-2,2,,mos_tt,27,1.2,10,10,100,11.5,0.1,3,,",
            "a,b,storage,1,p,h,dss-2,2,0,mos_tt,27,1.2,10,10,100,11.5,0.1,3,,",
            "a,b,storage,1,p,h,dss-2,50,3,mos_tt,27,1.2,10,10,100,11.5,0.1,3,,",
            "a,b,storage,1,p,h,dss-2,,3,mos_tt,27,1.2,10,10,100,11.5,0.1,3,,",
            "a,b,storage,1,p,h,dss-2,2,x,mos_tt,27,1.2,10,10,100,11.5,0.1,3,,",
            "a,b,storage,1,p,h,third,,,mos_tt,27,1.2,10,10,100,11.5,0.1,3,,",
            "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,10,10,100,x,0.1,3,,",
            "a,b,other,1,p,h,first,,,mos_tt,27,1.2,10,10,100,11.5,0.1,3,,",
            "a,b,storage,2,p,h,first,,,mos_tt,27,1.2,10,10,100,11.5,0.1,3,,",
            "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,10,10,100,11.5,0.1,,",
            "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,10,100,10,11.5,0.1,3,,",
            "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,10,100,100,11.5,0.1,3,,",
            "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,10,0,100,11.5,0.1,3,,",
            "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,0,10,100,11.5,0.1,3,,",
            "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,-10,10,100,11.5,0.1,3,,",
            "a,b,storage,1,p,h,first,,,mos_tt,27,0,10,10,100,11.5,0.1,3,,",
            "a,b,storage,1,p,h,first,,,mos_tt,NaN,1.2,10,10,100,11.5,0.1,3,,",
            "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,10,10,inf,11.5,0.1,3,,",
            "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,10,10,100,-0.5,0.1,3,,",
            "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,10,10,100,11.5,0,3,,",
            "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,10,10,100,11.5,0.1,3,,net1=0.4",
            "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,10,10,100,11.5,0.1,3,late,",
            "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,10,10,100,11.5,0.1,3,-1,",
            "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,10,10,100,11.5,0.1,3,2.2,net1",
            "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,10,10,100,11.5,0.1,3,2.2,net1=low",
            "a,b,storage,1,p,h,first,,,mos_tt,27,1.2,10,10,100,11.5,0.1,3,2.2,=0.4",
        ] {
            std::fs::write(&path, format!("{HEADER}\n{COLUMNS}\n{good}\n{bad}\n")).unwrap();
            assert!(read(&path).unwrap_err().0.contains(":4:"), "{bad}");
        }
        std::fs::write(&path, "cell,node\n").unwrap();
        assert!(read(&path).is_err());
        assert!(read(&dir.join("absent.csv")).is_err());
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
