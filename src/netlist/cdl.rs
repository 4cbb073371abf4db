//! Reader for the kit's CDL subcircuits, which describe the same cells as the SPICE netlist
//! with `M` transistors and a `*.PININFO` comment giving each port's direction. The file is cut
//! into blocks by the SPICE reader's machinery, and the direction comment is checked against
//! the `.SUBCKT` line when its cell is built.

use std::collections::{BTreeMap, HashMap};
use std::fmt;
use std::path::Path;

use nom::bytes::complete::take_till1;
use nom::character::complete::char;
use nom::combinator::all_consuming;
use nom::number::complete::double;
use nom::sequence::separated_pair;
use nom::IResult;
use serde::{Deserialize, Serialize};

use super::spice::{blocks, find_block, read_netlist, subckt, Block};
use super::{Subckt, Transistor};
use crate::{fail, Result};

/// Accept `D` lines so that the antenna cells' diodes pass the layout check. They fail only
/// when their own cell is built, as the SPICE reader's `XD` lines do.
const ELEMENTS: &[char] = &['M', 'D'];

/// Parameters whose values must agree between the SPICE and CDL forms of a transistor.
const COMPARED: &[&str] = &["w", "l", "ng", "m"];

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Direction {
    Input,
    Output,
    /// `B` in the CDL, which the kit gives to the rails.
    Inout,
}

impl fmt::Display for Direction {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Direction::Input => "input",
            Direction::Output => "output",
            Direction::Inout => "inout",
        })
    }
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct PinInfo {
    /// Every port with its direction, in the order of the `.SUBCKT` line.
    pub ports: Vec<(String, Direction)>,
}

impl PinInfo {
    pub fn direction(&self, port: &str) -> Option<Direction> {
        self.ports
            .iter()
            .find(|(name, _)| name == port)
            .map(|&(_, direction)| direction)
    }
}

/// One `*.PININFO` line of a block: its line number and its entries.
struct PinLine {
    line: usize,
    entries: Vec<String>,
}

pub fn parse_library(text: &str, file: &str) -> Result<Vec<(Subckt, PinInfo)>> {
    let blocks = blocks(text, file, ELEMENTS)?;
    let mut lines = pin_lines(text, &blocks, file)?;
    blocks
        .into_iter()
        .map(|block| {
            let own = lines.remove(&block.line).unwrap_or_default();
            cell(block, own, file)
        })
        .collect()
}

pub fn read_cell(path: &Path, cell_name: &str) -> Result<(Subckt, PinInfo)> {
    let (file, text) = read_netlist(path)?;
    let blocks = blocks(&text, &file, ELEMENTS)?;
    let mut lines = pin_lines(&text, &blocks, &file)?;
    let block = find_block(blocks, cell_name, &file)?;
    let own = lines.remove(&block.line).unwrap_or_default();
    cell(block, own, &file)
}

/// Gives a transistor's device name without its element letter, so that `XN0` in the SPICE
/// netlist and `MN0` in the CDL both give `N0`.
pub fn device_name(element: &str) -> &str {
    let mut chars = element.chars();
    chars.next();
    chars.as_str()
}

/// Compares the directions of a cell's `*.PININFO` line with those that discovery derives,
/// where `rails` stand for the CDL's `B`. Each disagreement names the port and both directions.
pub fn direction_mismatches(
    info: &PinInfo,
    inputs: &[String],
    outputs: &[String],
    rails: &[String],
) -> Vec<String> {
    let mut derived: BTreeMap<&str, Vec<Direction>> = BTreeMap::new();
    for (ports, direction) in [
        (inputs, Direction::Input),
        (outputs, Direction::Output),
        (rails, Direction::Inout),
    ] {
        for port in ports {
            derived.entry(port.as_str()).or_default().push(direction);
        }
    }

    let mut mismatches = Vec::new();
    for (port, given) in &info.ports {
        match derived.remove(port.as_str()).as_deref() {
            Some([found]) if found == given => {}
            Some([found]) => mismatches.push(format!(
                "{port}: PININFO gives {given}, discovery gives {found}"
            )),
            Some(found) => {
                let names: Vec<String> = found.iter().map(|d| d.to_string()).collect();
                mismatches.push(format!(
                    "{port}: PININFO gives {given}, discovery gives {}",
                    names.join(" and ")
                ));
            }
            None => mismatches.push(format!(
                "{port}: PININFO gives {given}, discovery gives none"
            )),
        }
    }

    for (port, found) in derived {
        let names: Vec<String> = found.iter().map(|d| d.to_string()).collect();
        mismatches.push(format!(
            "{port}: PININFO gives none, discovery gives {}",
            names.join(" and ")
        ));
    }
    mismatches
}

/// Lists every disagreement between the SPICE and CDL forms of one cell: name, port order,
/// and for each device (matched by `device_name`) its terminals, model, channel and the
/// values of w, l, ng and m. A value that is missing or is no number is a disagreement too.
pub fn differences(spice: &Subckt, cdl: &Subckt) -> Vec<String> {
    let mut found = Vec::new();
    if spice.name != cdl.name {
        found.push(format!("name: SPICE {}, CDL {}", spice.name, cdl.name));
    }
    if spice.ports != cdl.ports {
        found.push(format!(
            "ports: SPICE {}, CDL {}",
            spice.ports.join(" "),
            cdl.ports.join(" ")
        ));
    }

    let spice_devices = by_device(spice, "SPICE", &mut found);
    let mut cdl_devices = by_device(cdl, "CDL", &mut found);

    for (device, s) in spice_devices {
        match cdl_devices.remove(device) {
            Some(c) => found.extend(device_differences(device, s, c)),
            None => found.push(format!("{device}: only in the SPICE")),
        }
    }
    for device in cdl_devices.keys() {
        found.push(format!("{device}: only in the CDL"));
    }
    found
}

fn by_device<'a>(
    cell: &'a Subckt,
    form: &str,
    found: &mut Vec<String>,
) -> BTreeMap<&'a str, &'a Transistor> {
    let mut map = BTreeMap::new();
    for device in &cell.devices {
        if map.insert(device_name(&device.name), device).is_some() {
            found.push(format!(
                "{}: device name given twice in the {form}",
                device.name
            ));
        }
    }
    map
}

fn device_differences(device: &str, spice: &Transistor, cdl: &Transistor) -> Vec<String> {
    let mut found = Vec::new();
    let terminals = |t: &Transistor| format!("{} {} {} {}", t.drain, t.gate, t.source, t.bulk);
    if terminals(spice) != terminals(cdl) {
        found.push(format!(
            "{device}: terminals SPICE {}, CDL {}",
            terminals(spice),
            terminals(cdl)
        ));
    }
    if spice.model != cdl.model {
        found.push(format!(
            "{device}: model SPICE {}, CDL {}",
            spice.model, cdl.model
        ));
    }
    if spice.channel != cdl.channel {
        found.push(format!(
            "{device}: channel SPICE {:?}, CDL {:?}",
            spice.channel, cdl.channel
        ));
    }

    for key in COMPARED {
        let values = (
            value(device, spice, key, "SPICE"),
            value(device, cdl, key, "CDL"),
        );
        match values {
            (Ok((a, _)), Ok((b, _))) if same(a, b) => {}
            (Ok((_, a)), Ok((_, b))) => found.push(format!("{device}: {key} SPICE {a}, CDL {b}")),
            (a, b) => found.extend([a.err(), b.err()].into_iter().flatten()),
        }
    }
    found
}

/// A parameter's value with its text as written, or why there is none.
fn value<'a>(
    device: &str,
    t: &'a Transistor,
    key: &str,
    form: &str,
) -> std::result::Result<(f64, &'a str), String> {
    let Some((_, text)) = t.params.iter().find(|(k, _)| k.eq_ignore_ascii_case(key)) else {
        return Err(format!("{device}: {key} is missing in the {form}"));
    };
    match number(text) {
        Some(x) => Ok((x, text.as_str())),
        None => Err(format!("{device}: {key}={text} in the {form} is no number")),
    }
}

/// Compare to a relative 1e-12, so that `420n` and `0.42u` agree after scaling.
fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-12 * a.abs().max(b.abs())
}

/// Reads a SPICE number with an optional scale suffix (`420.00n`, `1.12u`, `1.428e-13`).
/// Trailing units such as the `F` of `1uF` are refused.
fn number(text: &str) -> Option<f64> {
    let parsed: IResult<&str, f64> = double(text);
    let (rest, mantissa) = parsed.ok()?;
    let scale = match rest.to_ascii_lowercase().as_str() {
        "" => 1.0,
        "t" => 1e12,
        "g" => 1e9,
        "meg" => 1e6,
        "k" => 1e3,
        "mil" => 25.4e-6,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        "a" => 1e-18,
        _ => return None,
    };
    let value = mantissa * scale;
    value.is_finite().then_some(value)
}

/// Finds the `*.PININFO` lines and files each under the `.SUBCKT` line of its block.
fn pin_lines(text: &str, blocks: &[Block], file: &str) -> Result<HashMap<usize, Vec<PinLine>>> {
    let spans: Vec<(usize, usize)> = blocks
        .iter()
        .map(|b| (b.line, b.line + b.text.lines().count() - 1))
        .collect();

    let mut found: HashMap<usize, Vec<PinLine>> = HashMap::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let mut tokens = raw.split_whitespace();
        let is_pininfo = tokens
            .next()
            .is_some_and(|head| head.eq_ignore_ascii_case("*.PININFO"));
        if !is_pininfo {
            continue;
        }

        let Some(&(first, _)) = spans
            .iter()
            .find(|(first, last)| (*first..=*last).contains(&line))
        else {
            fail!("{file}:{line}: *.PININFO outside a subcircuit");
        };
        found.entry(first).or_default().push(PinLine {
            line,
            entries: tokens.map(str::to_string).collect(),
        });
    }
    Ok(found)
}

fn cell(block: Block, lines: Vec<PinLine>, file: &str) -> Result<(Subckt, PinInfo)> {
    let name = block.name.clone();
    let ports = block.ports.clone();
    let line = block.line;

    let Some(first) = lines.first() else {
        fail!("{file}:{line}: subcircuit {name} has no *.PININFO line");
    };
    let first = first.line;

    // entries against the port list
    let mut given: HashMap<String, Direction> = HashMap::new();
    for pin_line in &lines {
        let at = pin_line.line;
        for entry in &pin_line.entries {
            let (port, direction) = pin_entry(entry, file, at)?;
            if !ports.iter().any(|p| p == port) {
                fail!("{file}:{at}: PININFO names {port}, which is not a port of {name}");
            }
            if given.insert(port.to_string(), direction).is_some() {
                fail!("{file}:{at}: PININFO gives port {port} twice");
            }
        }
    }

    let mut info = Vec::new();
    for port in &ports {
        match given.get(port) {
            Some(&direction) => info.push((port.clone(), direction)),
            None => fail!("{file}:{first}: port {port} of {name} has no PININFO entry"),
        }
    }

    Ok((subckt(block, file)?, PinInfo { ports: info }))
}

fn pin_entry<'a>(entry: &'a str, file: &str, line: usize) -> Result<(&'a str, Direction)> {
    let parsed: IResult<&str, (&str, &str)> = all_consuming(separated_pair(
        take_till1(|c| c == ':'),
        char(':'),
        take_till1(|c| c == ':'),
    ))(entry);
    let Ok((_, (port, letter))) = parsed else {
        fail!("{file}:{line}: PININFO entry {entry} is not PORT:DIRECTION");
    };

    let direction = match letter {
        "I" => Direction::Input,
        "O" => Direction::Output,
        "B" => Direction::Inout,
        _ => fail!("{file}:{line}: PININFO entry {entry}: direction {letter} is not I, O or B"),
    };
    Ok((port, direction))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Channel;
    use std::path::PathBuf;

    fn kit_cdl() -> PathBuf {
        crate::kit::tests::kit().stdcell_cdl()
    }

    fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/netlist")
            .join(name)
    }

    fn parse_case(name: &str) -> Result<Vec<(Subckt, PinInfo)>> {
        let text = std::fs::read_to_string(case(name)).expect("test case is readable");
        parse_library(&text, name)
    }

    fn failure(name: &str) -> String {
        match parse_case(name) {
            Ok(_) => panic!("{name} parsed, but it is garbled"),
            Err(e) => e.0,
        }
    }

    fn strings(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    fn one_cell(pininfo: &str) -> Result<Vec<(Subckt, PinInfo)>> {
        let text = format!(
            ".SUBCKT inv Y A VDD VSS\n{pininfo}\nMN0 Y A VSS VSS nmos w=1u\nMP0 Y A VDD VDD pmos w=2u\n.ENDS\n"
        );
        parse_library(&text, "f")
    }

    #[test]
    fn kit_latch_keeps_ports_devices_and_directions() {
        let (cell, info) = read_cell(&kit_cdl(), "sg13g2_dlhrq_1").unwrap();
        assert_eq!(cell.ports, ["Q", "D", "GATE", "RESET_B", "VDD", "VSS"]);
        assert_eq!(cell.devices.len(), 20);
        assert!(cell
            .text
            .starts_with(".SUBCKT sg13g2_dlhrq_1 Q D GATE RESET_B VDD VSS\n*.PININFO "));
        assert!(cell.text.ends_with(".ENDS\n"));

        let first = &cell.devices[0];
        assert_eq!(first.name, "MN8");
        assert_eq!(device_name(&first.name), "N8");
        assert_eq!(
            [&first.drain, &first.gate, &first.source, &first.bulk],
            ["net116", "RESET_B", "VSS", "VSS"]
        );
        assert_eq!(first.model, "sg13_lv_nmos");
        assert_eq!(first.channel, Channel::N);
        let keys: Vec<&str> = first.params.iter().map(|(k, _)| k.as_str()).collect();
        assert_eq!(keys, ["m", "w", "l", "ng"]);

        use Direction::*;
        let directions: Vec<Direction> = info.ports.iter().map(|&(_, d)| d).collect();
        assert_eq!(directions, [Output, Input, Input, Input, Inout, Inout]);
        assert_eq!(info.direction("GATE"), Some(Input));
        assert_eq!(info.direction("GATE_B"), None);
    }

    #[test]
    fn kit_antenna_diodes_are_not_transistors() {
        let text = std::fs::read_to_string(kit_cdl()).unwrap();
        let diode = 1 + text
            .lines()
            .position(|l| l.starts_with("DD1 VSS A dantenna"))
            .unwrap();

        let e = read_cell(&kit_cdl(), "sg13g2_antennanp").unwrap_err();
        assert!(
            e.0.contains(&format!(":{diode}: DD1: model dantenna is neither")),
            "{e}"
        );

        let e = parse_library(&text, "stdcell").unwrap_err();
        assert!(e.0.starts_with(&format!("stdcell:{diode}: DD1")), "{e}");
    }

    #[test]
    fn missing_cell_and_file_are_named() {
        let e = read_cell(&kit_cdl(), "sg13g2_nocell_1").unwrap_err();
        assert!(e.0.contains("cell sg13g2_nocell_1 is not in"), "{e}");
        assert!(e.0.contains("sg13g2_stdcell.cdl"), "{e}");

        let path = case("cdl_absent.cdl");
        let e = read_cell(&path, "inv").unwrap_err();
        assert!(e.0.contains(&path.display().to_string()), "{e}");
    }

    #[test]
    fn good_library_gives_directions_in_port_order() {
        let cells = parse_case("cdl_cells.cdl").unwrap();
        assert_eq!(cells.len(), 2);

        let (inverter, info) = &cells[0];
        assert_eq!(inverter.name, "inv");
        assert_eq!(inverter.ports, ["Y", "A", "VDD", "VSS"]);
        assert_eq!(inverter.devices.len(), 2);
        assert_eq!(inverter.devices[1].channel, Channel::P);
        use Direction::*;
        assert_eq!(
            info.ports,
            [
                ("Y".to_string(), Output),
                ("A".to_string(), Input),
                ("VDD".to_string(), Inout),
                ("VSS".to_string(), Inout)
            ]
        );

        // entries split over two lines, port list continued
        let (latch, info) = &cells[1];
        assert_eq!(latch.ports, ["Q", "D", "EN", "VDD", "VSS"]);
        assert_eq!(latch.line, 13);
        assert_eq!(info.direction("EN"), Some(Input));
        assert_eq!(info.direction("Q"), Some(Output));
        assert_eq!(info.ports.len(), 5);

        let (cell, info) = read_cell(&case("cdl_cells.cdl"), "latch").unwrap();
        assert_eq!(&cell, latch);
        assert_eq!(info.direction("VSS"), Some(Inout));
    }

    #[test]
    fn pininfo_faults_fail_with_their_line() {
        let cases = [
            (
                "cdl_unknown_port.cdl",
                "cdl_unknown_port.cdl:4:",
                "PININFO names Z, which is not a port of inv",
            ),
            (
                "cdl_unlisted_port.cdl",
                "cdl_unlisted_port.cdl:3:",
                "port A of inv has no PININFO entry",
            ),
            (
                "cdl_unknown_direction.cdl",
                "cdl_unknown_direction.cdl:3:",
                "direction X is not I, O or B",
            ),
            (
                "cdl_garbled_entry.cdl",
                "cdl_garbled_entry.cdl:3:",
                "entry A=I is not PORT:DIRECTION",
            ),
            (
                "cdl_no_pininfo.cdl",
                "cdl_no_pininfo.cdl:8:",
                "subcircuit buf has no *.PININFO line",
            ),
            (
                "cdl_stray_pininfo.cdl",
                "cdl_stray_pininfo.cdl:2:",
                "*.PININFO outside a subcircuit",
            ),
            (
                "cdl_repeated_port.cdl",
                "cdl_repeated_port.cdl:4:",
                "PININFO gives port A twice",
            ),
        ];
        for (name, place, what) in cases {
            let e = failure(name);
            assert!(e.starts_with(place), "{name}: {e}");
            assert!(e.contains(what), "{name}: {e}");
        }
    }

    #[test]
    fn pininfo_entries_just_past_the_form() {
        let good = one_cell("*.PININFO Y:O A:I VDD:B VSS:B").unwrap();
        assert_eq!(good[0].1.direction("A"), Some(Direction::Input));
        let lower_case_card = one_cell("*.pininfo Y:O A:I VDD:B VSS:B").unwrap();
        assert_eq!(lower_case_card[0].1, good[0].1);

        for bad in ["A", "A:", ":I", "A:I:O", "A::I"] {
            let e = one_cell(&format!("*.PININFO Y:O {bad} VDD:B VSS:B")).unwrap_err();
            assert!(
                e.0.starts_with(&format!("f:2: PININFO entry {bad} is not PORT:DIRECTION")),
                "{bad}: {e}"
            );
        }
        for bad in ["IO", "i", "X"] {
            let e = one_cell(&format!("*.PININFO Y:O A:{bad} VDD:B VSS:B")).unwrap_err();
            assert!(
                e.0.starts_with(&format!(
                    "f:2: PININFO entry A:{bad}: direction {bad} is not"
                )),
                "{bad}: {e}"
            );
        }

        let e = one_cell("*.PININFO").unwrap_err();
        assert!(
            e.0.starts_with("f:2: port Y of inv has no PININFO entry"),
            "{e}"
        );

        let e = one_cell("* PININFO Y:O A:I VDD:B VSS:B").unwrap_err();
        assert!(
            e.0.starts_with("f:1: subcircuit inv has no *.PININFO line"),
            "{e}"
        );
    }

    #[test]
    fn cdl_refuses_other_elements() {
        let text = ".SUBCKT c d g s b\n*.PININFO d:O g:I s:B b:B\nXN0 d g s b nmos\n.ENDS\n";
        let e = parse_library(text, "f").unwrap_err();
        assert!(
            e.0.starts_with("f:3: unknown element XN0, expected an M or D line"),
            "{e}"
        );
    }

    #[test]
    fn device_names_drop_one_letter() {
        assert_eq!(device_name("XN0"), "N0");
        assert_eq!(device_name("MP13"), "P13");
        assert_eq!(device_name("M"), "");
        assert_eq!(device_name(""), "");
    }

    #[test]
    fn directions_agree_or_are_named() {
        let info = PinInfo {
            ports: vec![
                ("Q".to_string(), Direction::Output),
                ("D".to_string(), Direction::Input),
                ("VDD".to_string(), Direction::Inout),
                ("VSS".to_string(), Direction::Inout),
            ],
        };
        let rails = strings(&["VDD", "VSS"]);
        assert!(direction_mismatches(&info, &strings(&["D"]), &strings(&["Q"]), &rails).is_empty());

        // swapped both ways
        let found = direction_mismatches(&info, &strings(&["Q"]), &strings(&["D"]), &rails);
        assert_eq!(
            found,
            [
                "Q: PININFO gives output, discovery gives input",
                "D: PININFO gives input, discovery gives output"
            ]
        );

        // a rail taken for a signal, a port in two lists, a port on one side only
        let found = direction_mismatches(
            &info,
            &strings(&["D", "VSS", "EN"]),
            &strings(&["D"]),
            &strings(&["VDD"]),
        );
        assert_eq!(
            found,
            [
                "Q: PININFO gives output, discovery gives none",
                "D: PININFO gives input, discovery gives input and output",
                "VSS: PININFO gives inout, discovery gives input",
                "EN: PININFO gives none, discovery gives input"
            ]
        );
    }

    fn pair() -> (Subckt, Subckt) {
        let spice = ".subckt inv Y A VDD VSS\n\
                     XN0 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1e-13 m=1\n\
                     XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1\n.ends\n";
        let cdl = ".SUBCKT inv Y A VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n\
                   MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.42u l=130n ng=1\n\
                   MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1120n l=0.13u ng=1.0\n.ENDS\n";
        let spice = crate::netlist::spice::parse_library(spice, "s")
            .unwrap()
            .remove(0);
        let cdl = parse_library(cdl, "c").unwrap().remove(0).0;
        (spice, cdl)
    }

    #[test]
    fn forms_agree_as_numbers() {
        let (spice, cdl) = pair();
        assert!(
            differences(&spice, &cdl).is_empty(),
            "{:?}",
            differences(&spice, &cdl)
        );
    }

    #[test]
    fn forms_differ_by_name() {
        let (spice, mut cdl) = pair();
        cdl.devices[0].params[1].1 = "421n".to_string();
        cdl.devices[1].gate = "Y".to_string();
        cdl.devices[1].model = "sg13_hv_pmos".to_string();
        assert_eq!(
            differences(&spice, &cdl),
            [
                "N0: w SPICE 420.00n, CDL 421n",
                "P0: terminals SPICE Y A VDD VDD, CDL Y Y VDD VDD",
                "P0: model SPICE sg13_lv_pmos, CDL sg13_hv_pmos"
            ]
        );
        assert_eq!(
            differences(&cdl, &spice),
            [
                "N0: w SPICE 421n, CDL 420.00n",
                "P0: terminals SPICE Y Y VDD VDD, CDL Y A VDD VDD",
                "P0: model SPICE sg13_hv_pmos, CDL sg13_lv_pmos"
            ]
        );

        let (spice, mut cdl) = pair();
        cdl.ports.swap(0, 1);
        cdl.devices[0].channel = Channel::P;
        cdl.devices[1].name = "MP1".to_string();
        assert_eq!(
            differences(&spice, &cdl),
            [
                "ports: SPICE Y A VDD VSS, CDL A Y VDD VSS",
                "N0: channel SPICE N, CDL P",
                "P0: only in the SPICE",
                "P1: only in the CDL"
            ]
        );
    }

    #[test]
    fn missing_or_garbled_values_are_differences() {
        let (spice, mut cdl) = pair();
        cdl.devices[0].params.retain(|(k, _)| k != "ng");
        cdl.devices[1].params[1].1 = "1.12uF".to_string();
        cdl.devices.push(cdl.devices[0].clone());
        assert_eq!(
            differences(&spice, &cdl),
            [
                "MN0: device name given twice in the CDL",
                "N0: ng is missing in the CDL",
                "P0: w=1.12uF in the CDL is no number"
            ]
        );
    }

    #[test]
    fn numbers_scale_by_suffix() {
        assert_eq!(number("1"), Some(1.0));
        assert_eq!(number("1.428e-13"), Some(1.428e-13));
        assert!(same(number("420.00n").unwrap(), 420e-9));
        assert!(same(number("1.12u").unwrap(), 1.12e-6));
        assert!(same(number("2MEG").unwrap(), 2e6));
        assert!(same(number("2m").unwrap(), 2e-3));
        for bad in ["", "u", "1x", "1uF", "inf", "nan", "1e999"] {
            assert_eq!(number(bad), None, "{bad}");
        }
        assert!(same(1.0, 1.0 + 1e-13));
        assert!(!same(1.0, 1.0 + 1e-11));
        assert!(!same(1.0 + 1e-11, 1.0));
    }
}
