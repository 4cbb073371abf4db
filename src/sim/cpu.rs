//! CPU time of the finished ngspice runs, from the kernel's count for this process.

use crate::{fail, Result};

/// Clock ticks a second in /proc; USER_HZ is 100 on every Linux port that this tool runs on.
const TICKS: f64 = 100.0;

fn stat() -> Result<String> {
    std::fs::read_to_string("/proc/self/stat").map_err(|e| crate::Error(format!("/proc/self/stat: {e}")))
}

/// User and system seconds of every child process that has finished and been waited for.
pub fn children() -> Result<f64> {
    Ok(seconds(&stat()?)?.1)
}

/// User and system seconds of this process and of its finished children.
pub fn own_and_children() -> Result<f64> {
    let (own, children) = seconds(&stat()?)?;
    Ok(own + children)
}

/// The process's own seconds (`utime` and `stime`) and its children's (`cutime` and
/// `cstime`) from one /proc/PID/stat line.
pub fn seconds(stat: &str) -> Result<(f64, f64)> {
    // the command name in parentheses may hold spaces, so count fields after its last ')'
    let Some(close) = stat.rfind(')') else { fail!("no command name in the stat line: {stat}") };
    let fields: Vec<&str> = stat[close + 1..].split_whitespace().collect();
    // fields 14 to 17 of the line, utime to cstime, are the 12th to 15th after the name
    let tick = |i: usize| -> Result<f64> {
        match fields.get(i).and_then(|f| f.parse::<u64>().ok()) {
            Some(n) => Ok(n as f64 / TICKS),
            None => fail!("field {} of the stat line is not a tick count: {stat}", i + 3),
        }
    };
    Ok((tick(11)? + tick(12)?, tick(13)? + tick(14)?))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn child_seconds_by_hand() {
        // 250 + 30 ticks of the process, 1234 + 66 of waited-for children: 2.8 s and 13.0 s
        let line = "4242 (nip charge) S 1 4242 4242 0 -1 4194304 900 0 0 0 250 30 1234 66 20 0 9 0 100 1000 200";
        assert_eq!(seconds(line).unwrap(), (2.8, 13.0));
        assert!(children().unwrap() >= 0.0 && own_and_children().unwrap() > 0.0);
    }

    #[test]
    fn garbled_stat_line_fails() {
        assert!(seconds("4242 nip S 1").unwrap_err().0.contains("no command name"));
        let short = "4242 (nip) S 1 4242 4242 0 -1 4194304 900 0 0 0 250 30 1234";
        assert!(seconds(short).unwrap_err().0.contains("field 17"), "{}", seconds(short).unwrap_err().0);
        let garbled = "4242 (nip) S 1 4242 4242 0 -1 4194304 900 0 0 0 250 30 12x4 66";
        assert!(seconds(garbled).unwrap_err().0.contains("field 16"));
    }
}
