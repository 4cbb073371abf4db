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
pub const TAIL: f64 = 1e-5;

/// Vertices a time constant: every tau_rise/10 up to 5 tau_rise, then every tau_fall/20. The
/// fall's vertices, 5 ps apart by default, match the 5 ps step cap of the first history.
const RISE_PER_TAU: f64 = 10.0;
const FALL_PER_TAU: f64 = 20.0;

/// The factor that makes a straight segment of width `h` between two points of
/// `exp(-t/tau)` carry the exponential's own charge over it: (2 tau/h) tanh(h/(2 tau)).
fn chord(h: f64, tau: f64) -> f64 {
    let x = h / (2.0 * tau);
    x.tanh() / x
}

/// Vertices (time after the strike in s, current per unit charge in 1/s), ending at zero.
/// Each vertex takes both terms of the double exponential, each scaled by its chord factor for
/// the segment that follows it. A straight segment then carries the charge that the double
/// exponential delivers over it, and the charge delivered up to any instant follows the double
/// exponential's within a few parts in a hundred thousand. Plain values on the curve would carry
/// about (h/tau)^2/12 of each term's charge amiss, since the curve bends away from its chords.
pub fn vertices(tau_rise: f64, tau_fall: f64) -> Vec<(f64, f64)> {
    assert!(tau_rise > 0.0 && tau_fall > tau_rise, "the pulse needs 0 < tau_rise < tau_fall");
    let mut times = vec![0.0];
    let rise_step = tau_rise / RISE_PER_TAU;
    let fall_step = tau_fall / FALL_PER_TAU;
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
    times
        .iter()
        .enumerate()
        .map(|(i, &t)| {
            if i == 0 || i == last {
                return (t, 0.0);
            }
            let h = times[i + 1] - t;
            let fall = chord(h, tau_fall) * (-t / tau_fall).exp();
            let rise = chord(h, tau_rise) * (-t / tau_rise).exp();
            (t, (fall - rise) / (tau_fall - tau_rise))
        })
        .collect()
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

    /// Charge of the PWL delivered up to `t`.
    fn delivered(v: &[(f64, f64)], t: f64) -> f64 {
        let mut q = 0.0;
        for w in v.windows(2) {
            let ((a, ka), (b, kb)) = (w[0], w[1]);
            if t <= a {
                break;
            }
            let end = t.min(b);
            let at_end = ka + (kb - ka) * (end - a) / (b - a);
            q += 0.5 * (ka + at_end) * (end - a);
        }
        q
    }

    #[test]
    fn charge_follows_the_double_exponential_at_every_instant() {
        for (rise, fall) in [(10e-12, 100e-12), (50e-12, 100e-12), (10e-12, 500e-12), (2e-12, 40e-12)] {
            let v = vertices(rise, fall);
            assert!((pwl_charge(&v) - 1.0).abs() < 5.0 * TAIL, "tau {rise:e}/{fall:e}: {}", pwl_charge(&v));
            // at every vertex and at four instants within each segment
            let mut worst: f64 = 0.0;
            for w in v.windows(2) {
                for k in 0..4 {
                    let t = w[0].0 + (w[1].0 - w[0].0) * k as f64 / 4.0;
                    worst = worst.max((delivered(&v, t) - (1.0 - remaining(t, rise, fall))).abs());
                }
            }
            assert!(worst < 5e-5, "tau {rise:e}/{fall:e}: the charge strays by {worst:e}");
        }
    }

    #[test]
    fn plain_values_on_the_curve_would_stray_further() {
        // Without the chord factor the rise's segments carry (h/tau)^2/12 of their charge too
        // little and the fall's too much, so by 50 ps the charge strays by 8.8e-5, and with it
        // by 1e-5 at most.
        let v = vertices(10e-12, 100e-12);
        let plain: Vec<(f64, f64)> = v.iter().enumerate().map(|(i, &(t, k))| (t, if i == 0 || i == v.len() - 1 { k } else { shape(t, 10e-12, 100e-12) })).collect();
        let at = 50e-12;
        let exact = 1.0 - remaining(at, 10e-12, 100e-12);
        assert!(exact - delivered(&plain, at) > 8e-5);
        assert!((delivered(&v, at) - exact).abs() < 1e-5);
        assert!((chord(10e-12, 100e-12) - (0.05f64.tanh() / 0.05)).abs() < 1e-15);
    }

    #[test]
    fn spacing_follows_the_time_constants() {
        let v = vertices(10e-12, 100e-12);
        for w in v.windows(2) {
            let gap = w[1].0 - w[0].0;
            let limit = if w[1].0 <= 50e-12 * (1.0 + 1e-9) { 1e-12 } else { 5e-12 };
            assert!(gap <= limit * (1.0 + 1e-9), "gap {gap:e} at {:e}", w[1].0);
        }
        assert_eq!(v.last().unwrap().1, 0.0);
        assert!(remaining(v.last().unwrap().0, 10e-12, 100e-12) < TAIL);
        assert!(remaining(v[v.len() - 2].0, 10e-12, 100e-12) >= TAIL);
    }

    #[test]
    fn long_fall_stretches_the_pulse() {
        assert!(duration(10e-12, 500e-12) > 5.5e-9);
        let default = duration(10e-12, 100e-12);
        assert!(default > 1.1e-9 && default < 1.2e-9, "{default:e}");
    }
}
