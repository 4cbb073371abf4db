//! The double-exponential strike current written as a piecewise-linear source. ngspice sets no
//! breakpoint inside an `exp` source, so a large step cap can step over the whole pulse, while
//! a PWL source gets a breakpoint at every vertex.

/// Charge of `i0 * (exp(-t/tau_fall) - exp(-t/tau_rise))`, in the units of `i0` times seconds.
pub fn nominal_charge(i0: f64, tau_rise: f64, tau_fall: f64) -> f64 {
    i0 * (tau_fall - tau_rise)
}

/// Current per unit charge at time `t` after the strike, in 1/s.
pub fn shape(t: f64, tau_rise: f64, tau_fall: f64) -> f64 {
    ((-t / tau_fall).exp() - (-t / tau_rise).exp()) / (tau_fall - tau_rise)
}

/// Share of the charge that arrives after time `t`.
pub fn remaining(t: f64, tau_rise: f64, tau_fall: f64) -> f64 {
    (tau_fall * (-t / tau_fall).exp() - tau_rise * (-t / tau_rise).exp()) / (tau_fall - tau_rise)
}

/// Remaining charge at which the pulse is cut off.
pub const TAIL: f64 = 1e-3;

/// Vertices (time after the strike in s, current per unit charge in 1/s), ending at zero.
/// Their trapezoid integral is one.
pub fn vertices(tau_rise: f64, tau_fall: f64) -> Vec<(f64, f64)> {
    assert!(tau_rise > 0.0 && tau_fall > tau_rise, "the pulse needs 0 < tau_rise < tau_fall");
    let mut times = vec![0.0];
    let rise_step = tau_rise / 5.0;
    let fall_step = tau_fall / 10.0;
    let mut t = 0.0;
    let mut k = 0u32;
    while t < 5.0 * tau_rise * (1.0 - 1e-9) {
        k += 1;
        t = k as f64 * rise_step;
        times.push(t);
    }
    let rise_end = t;
    let mut k = 0u32;
    while remaining(t, tau_rise, tau_fall) >= TAIL {
        k += 1;
        t = rise_end + k as f64 * fall_step;
        times.push(t);
    }
    let last = times.len() - 1;
    let raw: Vec<(f64, f64)> = times
        .iter()
        .enumerate()
        .map(|(i, &t)| (t, if i == 0 || i == last { 0.0 } else { shape(t, tau_rise, tau_fall) }))
        .collect();

    // Scale so that the PWL carries exactly the nominal charge; the straight segments and the
    // cut tail lose up to 0.3 % with the coarsest spacing.
    let scale = 1.0 / pwl_charge(&raw);
    raw.into_iter().map(|(t, k)| (t, k * scale)).collect()
}

/// Time from the strike to the last vertex.
pub fn duration(tau_rise: f64, tau_fall: f64) -> f64 {
    vertices(tau_rise, tau_fall).last().unwrap().0
}

/// Charge carried by the PWL itself, by the trapezoid rule that a linear segment obeys.
pub fn pwl_charge(vertices: &[(f64, f64)]) -> f64 {
    vertices.windows(2).map(|w| 0.5 * (w[0].1 + w[1].1) * (w[1].0 - w[0].0)).sum()
}

/// The source's PWL list, with times offset by the deck parameter `tstrike` and values scaled
/// by the charge parameter `amplitude`, in fC.
pub fn pwl_text(tau_rise: f64, tau_fall: f64, amplitude: &str) -> String {
    vertices(tau_rise, tau_fall)
        .iter()
        .map(|&(t, k)| format!("{{tstrike+{t:.6e}}} {{{amplitude}*{:.9e}}}", k * 1e-15))
        .collect::<Vec<_>>()
        .join("\n+ ")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn hand_value_of_the_charge() {
        // 1 mA for tau_fall - tau_rise = 90 ps carries 90 fC
        let q = nominal_charge(1e-3, 10e-12, 100e-12);
        assert!((q - 90e-15).abs() < 1e-20);
    }

    #[test]
    fn pwl_carries_its_nominal_charge() {
        for (rise, fall) in [(10e-12, 100e-12), (50e-12, 100e-12), (10e-12, 500e-12), (2e-12, 40e-12)] {
            let v = vertices(rise, fall);
            assert!((pwl_charge(&v) - 1.0).abs() < 1e-9);

            // the scaling stays small: the shape is within 0.5 % of the double exponential
            for &(t, k) in &v[1..v.len() - 1] {
                let exact = shape(t, rise, fall);
                assert!((k / exact - 1.0).abs() < 5e-3, "tau {rise:e}/{fall:e} at {t:e}: {k} against {exact}");
            }
        }
    }

    #[test]
    fn spacing_follows_the_time_constants() {
        let v = vertices(10e-12, 100e-12);
        for w in v.windows(2) {
            let gap = w[1].0 - w[0].0;
            let limit = if w[1].0 <= 50e-12 * (1.0 + 1e-9) { 2e-12 } else { 10e-12 };
            assert!(gap <= limit * (1.0 + 1e-9), "gap {gap:e} at {:e}", w[1].0);
        }
        assert_eq!(v.last().unwrap().1, 0.0);
        assert!(remaining(v.last().unwrap().0, 10e-12, 100e-12) < TAIL);
        assert!(remaining(v[v.len() - 2].0, 10e-12, 100e-12) >= TAIL);
    }

    #[test]
    fn long_fall_stretches_the_pulse() {
        assert!(duration(10e-12, 500e-12) > 3.4e-9);
        assert!(duration(10e-12, 100e-12) < 0.8e-9);
    }
}
