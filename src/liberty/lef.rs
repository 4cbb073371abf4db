//! Cell area from the SIZE of its MACRO in the kit's LEF.

use std::path::Path;

use crate::{fail, Error, Result};

/// SIZE w BY h of the cell's MACRO, in square metres. LEF gives SIZE in micrometres.
pub fn lef_area(lef: &Path, cell: &str) -> Result<f64> {
    let file = lef.display().to_string();
    let text = std::fs::read_to_string(lef).map_err(|e| Error(format!("cannot read {file}: {e}")))?;
    let mut opened: Option<usize> = None;
    let mut size: Option<(usize, f64)> = None;

    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let words: Vec<&str> = line.split('#').next().unwrap_or_default().split_whitespace().collect();
        match (opened, words.as_slice()) {
            (None, ["MACRO", name]) if *name == cell => opened = Some(number),
            (None, _) => {}
            (Some(start), ["MACRO", other]) => {
                fail!("{file}:{number}: MACRO {other} begins inside MACRO {cell}, which line {start} opens and no END closes")
            }
            (Some(_), ["SIZE", rest @ ..]) => {
                if let Some((first, _)) = size {
                    fail!("{file}:{number}: MACRO {cell} has a second SIZE; the first is at line {first}");
                }
                size = Some((number, read_size(rest).map_err(|e| Error(format!("{file}:{number}: {e}")))?));
            }
            (Some(start), ["END", name]) if *name == cell => {
                return match size {
                    Some((_, area)) => Ok(area),
                    None => fail!("{file}:{start}: MACRO {cell} has no SIZE"),
                };
            }
            (Some(_), _) => {}
        }
    }
    match opened {
        Some(start) => fail!("{file}:{start}: MACRO {cell} has no END {cell}"),
        None => fail!("{file}: has no MACRO {cell}"),
    }
}

/// `13.92 BY 3.78 ;` after the SIZE keyword, as square metres.
fn read_size(words: &[&str]) -> Result<f64> {
    let joined = words.join(" ");
    let body = joined.strip_suffix(';').map(str::trim_end);
    let parts: Vec<&str> = body.map(|b| b.split_whitespace().collect()).unwrap_or_default();
    let [width, "BY", height] = parts.as_slice() else {
        fail!("SIZE {joined} is not of the form SIZE width BY height ;");
    };
    let micrometres = |text: &str| -> Result<f64> {
        match text.parse::<f64>() {
            Ok(v) if v > 0.0 && v.is_finite() => Ok(v * 1e-6),
            _ => fail!("SIZE {joined} has {text}, which is not a positive number"),
        }
    };
    Ok(micrometres(width)? * micrometres(height)?)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Tests run in parallel, so each call writes its LEF into a folder of its own.
    fn area_of(text: &str, cell: &str) -> Result<f64> {
        static CALLS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let call = CALLS.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
        let dir = std::env::temp_dir().join(format!("nipcharge-lef-{}-{cell}-{call}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("cells.lef");
        std::fs::write(&path, text).unwrap();
        let area = lef_area(&path, cell);
        let _ = std::fs::remove_dir_all(&dir);
        area
    }

    const LEF: &str = "SITE CoreSite\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite\n\nMACRO casework_inv\n  CLASS CORE ;\n  SIZE 1.44 BY 3.78 ; # comment\n  PIN A\n  END A\nEND casework_inv\nMACRO casework_inv_2\n  SIZE 1.92 BY 3.78 ;\nEND casework_inv_2\n";

    fn failure(text: &str, cell: &str) -> String {
        match area_of(text, cell) {
            Ok(a) => panic!("read {a} from a garbled LEF"),
            Err(e) => e.0,
        }
    }

    #[test]
    fn size_of_the_named_macro_only() {
        let inv = area_of(LEF, "casework_inv").unwrap();
        assert!((inv - 1.44e-6 * 3.78e-6).abs() < 1e-24, "{inv}");
        let inv_2 = area_of(LEF, "casework_inv_2").unwrap();
        assert!((inv_2 - 1.92e-6 * 3.78e-6).abs() < 1e-24, "{inv_2}");
    }

    #[test]
    fn missing_macro_or_size_fails() {
        assert!(failure(LEF, "nokit_inv").ends_with("has no MACRO nokit_inv"));
        assert!(failure(LEF, "CoreSite").ends_with("has no MACRO CoreSite"));
        let message = failure(&LEF.replace("  SIZE 1.44 BY 3.78 ; # comment\n", ""), "casework_inv");
        assert!(message.ends_with(":5: MACRO casework_inv has no SIZE"), "{message}");
        let message = failure(&LEF.replace("END casework_inv\n", ""), "casework_inv");
        assert!(message.ends_with(":10: MACRO casework_inv_2 begins inside MACRO casework_inv, which line 5 opens and no END closes"), "{message}");
        let message = failure("MACRO casework_inv\n  SIZE 1 BY 2 ;\n", "casework_inv");
        assert!(message.ends_with(":1: MACRO casework_inv has no END casework_inv"), "{message}");
    }

    #[test]
    fn garbled_size_fails_at_its_line() {
        let garbles = [
            ("SIZE 1.44 3.78 ;", ":7: SIZE 1.44 3.78 ; is not of the form"),
            ("SIZE 1.44 BY 3.78", ":7: SIZE 1.44 BY 3.78 is not of the form"),
            ("SIZE 1.44 BY x ;", ":7: SIZE 1.44 BY x ; has x, which is not a positive number"),
            ("SIZE 0 BY 3.78 ;", ":7: SIZE 0 BY 3.78 ; has 0, which is not a positive number"),
            ("SIZE 1.44 BY 3.78 ;\n  SIZE 1 BY 1 ;", ":8: MACRO casework_inv has a second SIZE; the first is at line 7"),
        ];
        for (to, expected) in garbles {
            let message = failure(&LEF.replacen("SIZE 1.44 BY 3.78 ;", to, 1), "casework_inv");
            assert!(message.contains(expected), "{to}: {message}");
        }
        // semicolon joined to the height
        let joined = area_of(&LEF.replace("SIZE 1.44 BY 3.78 ;", "SIZE 1.44 BY 3.78;"), "casework_inv").unwrap();
        assert!((joined - 1.44e-6 * 3.78e-6).abs() < 1e-24);
    }
}
