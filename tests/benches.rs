mod common;

use common::{ideal_run, Run};
use mesquite::inputs::tables::log_errors;
use std::f64::consts::PI;
use std::path::Path;

// ASSEMBLY
// The deck is put together as signoff does, with the stand-in in place of cells.spice and no
// kit models.
fn deck(bench: &str, conditions: &[(&str, &str)], stand_in: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("benches/{bench}.sp"));
    let text = std::fs::read_to_string(&path).unwrap();
    let (_title, body) = text.split_once('\n').unwrap();
    let mut deck = format!("* {bench} on an ideal stand-in\n.option seed=1 rshunt=1e11\n.temp 27\n");
    for (name, value) in conditions {
        deck += &format!(".param {name}={value}\n");
    }
    deck += stand_in;
    deck += body;
    deck
}

fn ldo(body: &str) -> String {
    format!(".subckt ldo vin vss vout vsense vref ibias\n{body}.ends\n")
}

fn run(case: &str, bench: &str, conditions: &[(&str, &str)], stand_in: &str) -> Run {
    ideal_run(&format!("benches/{case}"), &deck(bench, conditions, stand_in))
}

fn passes(case: &str, bench: &str, conditions: &[(&str, &str)], stand_in: &str) -> Run {
    let run = run(case, bench, conditions, stand_in);
    assert!(run.succeeded && log_errors(&run.log).is_empty(), "{}", run.log);
    run
}

fn fails(case: &str, bench: &str, conditions: &[(&str, &str)], stand_in: &str) -> Run {
    let run = run(case, bench, conditions, stand_in);
    assert!(!run.succeeded, "the run quit with status 0:\n{}", run.log);
    run
}

fn near(run: &Run, name: &str, want: f64, tolerance: f64) {
    let got = run.figure(name);
    eprintln!("{name}: {got:.4} against {want:.4} expected");
    assert!((got - want).abs() <= tolerance, "{name}: {got} against {want} expected, more than {tolerance} apart");
}

fn ratio_near(run: &Run, name: &str, want: f64, tolerance: f64) {
    let got = run.figure(name);
    eprintln!("{name}: {got:.4e} against {want:.4e} expected");
    assert!((got / want - 1.0).abs() <= tolerance, "{name}: {got} against {want} expected, more than {tolerance} apart");
}

/// A source of 0 V with a triangle of 100 ns base centred on each time in us, of the given
/// height in V; the times are in order.
fn excursions(triangles: &[(f64, f64)]) -> String {
    if triangles.is_empty() {
        return "0".to_string();
    }
    let mut points = vec!["0 0".to_string()];
    for (at_us, volts) in triangles {
        points.push(format!("{:.3}u 0 {at_us:.3}u {volts} {:.3}u 0", at_us - 0.05, at_us + 0.05));
    }
    format!("pwl({})", points.join(" "))
}

// LOOP
// An amplifier of gain A on VREF - VSENSE, buffered sections for the poles and zeros, an
// optional high pass, and an output resistance into VOUT; VSENSE is loaded by a resistor. The
// probe then sees T = A x Rsense / (Rsense + Rout) times the sections.
struct Loop {
    gain: f64,
    poles_hz: &'static [f64],
    right_poles_hz: &'static [f64],
    zeros_hz: &'static [f64],
    right_zeros_hz: &'static [f64],
    high_pass_hz: Option<f64>,
    sense_ohm: f64,
    output_ohm: f64,
}

impl Loop {
    // The driver keeps 1 ohm of output resistance: with none, the whole injected current flows
    // into VOUT and the deck's current ratio divides by zero.
    fn new(gain: f64, poles_hz: &'static [f64]) -> Loop {
        Loop {
            gain,
            poles_hz,
            right_poles_hz: &[],
            zeros_hz: &[],
            right_zeros_hz: &[],
            high_pass_hz: None,
            sense_ohm: 1e6,
            output_ohm: 1.0,
        }
    }

    fn stand_in(&self) -> String {
        let farad = |hz: f64| 1.0 / (2.0 * PI * 1e3 * hz);
        let mut body = format!(
            "rbias ibias vss 1meg\nrsense vsense vss {}\neamp stage0 vss vref vsense {}\n",
            self.sense_ohm, self.gain
        );

        // Poles
        // An RC section of -1 kohm gives 1 / (1 - s / p), a pole in the right half plane.
        let mut stage = 0;
        let poles = self.poles_hz.iter().map(|hz| (hz, "1k")).chain(self.right_poles_hz.iter().map(|hz| (hz, "-1k")));
        for (hz, ohm) in poles {
            body += &format!("rpole{stage} stage{stage} lag{stage} {ohm}\ncpole{stage} lag{stage} vss {:.9e}\n", farad(*hz));
            body += &format!("ebuffer{stage} stage{} vss lag{stage} vss 1\n", stage + 1);
            stage += 1;
        }

        // Zeros
        // The current that charges C through a 0 V source, times 1 kohm, adds s R C v to the
        // stage's voltage: 1 + s / z, or 1 - s / z with -1 kohm.
        let zeros = self.zeros_hz.iter().map(|hz| (hz, "1k")).chain(self.right_zeros_hz.iter().map(|hz| (hz, "-1k")));
        for (hz, ohm) in zeros {
            body += &format!("vzero{stage} stage{stage} charge{stage} 0\nczero{stage} charge{stage} vss {:.9e}\n", farad(*hz));
            body += &format!("hzero{stage} stage{} stage{stage} vzero{stage} {ohm}\n", stage + 1);
            stage += 1;
        }

        // High pass
        if let Some(hz) = self.high_pass_hz {
            body += &format!("chigh stage{stage} lead {:.9e}\nrhigh lead vss 1k\n", farad(hz));
            body += &format!("ebuffer{stage} stage{} vss lead vss 1\n", stage + 1);
            stage += 1;
        }

        // Output
        body += &format!("rout stage{stage} vout {}\n", self.output_ohm);
        ldo(&body)
    }
}

const LOOP_AT: &[(&str, &str)] = &[("vdd", "1.5"), ("iload", "50u")];

#[test]
fn loop_one_pole() {
    // T = 1000 / (1 + jf / 1 kHz): 60 dB, crossing at 1 kHz x sqrt(1000^2 - 1) = 1 MHz, where
    // the pole gives -89.94 degrees, so a margin of 90.06.
    let run = passes("loop_one_pole", "loop", LOOP_AT, &Loop::new(1000.0, &[1e3]).stand_in());
    near(&run, "gain_db", 60.0, 0.05);
    near(&run, "dc_phase_deg", 0.0, 0.1);
    ratio_near(&run, "ugf_hz", 1e6, 0.01);
    near(&run, "pm_deg", 90.06, 0.2);
    near(&run, "crossings", 1.0, 0.0);
}

#[test]
fn loop_two_poles() {
    // Poles at 1 kHz and 1 MHz: with u = (f / 1 MHz)^2, u (1 + u) = 1 puts the crossing at
    // sqrt(0.618) MHz = 786 kHz, where the phase is -atan(786) - atan(0.786) = -128.1 degrees.
    let run = passes("loop_two_poles", "loop", LOOP_AT, &Loop::new(1000.0, &[1e3, 1e6]).stand_in());
    near(&run, "gain_db", 60.0, 0.05);
    ratio_near(&run, "ugf_hz", 786.1e3, 0.01);
    near(&run, "pm_deg", 51.9, 0.2);
    near(&run, "crossings", 1.0, 0.0);
}

#[test]
fn loop_negative_at_low_frequency() {
    // The two-pole loop with its sign turned: it starts at +180 degrees, crosses at the same
    // 786 kHz with a phase of 180 - 128.1 = 51.9 degrees, and the margin of 231.9 folds to -128.1.
    let run = passes("loop_negative", "loop", LOOP_AT, &Loop::new(-1000.0, &[1e3, 1e6]).stand_in());
    near(&run, "gain_db", 60.0, 0.05);
    near(&run, "dc_phase_deg", 180.0, 0.1);
    ratio_near(&run, "ugf_hz", 786.1e3, 0.01);
    near(&run, "pm_deg", -128.1, 0.2);
}

#[test]
fn loop_two_crossings_smaller_margin_first() {
    // A band pass of gain 100 from a high pass at 1 kHz and poles at 100 kHz and 1 MHz: -40 dB
    // at 0.1 Hz, rising through unity at 10 Hz with a lead of 89.42 degrees, a margin of 269.42
    // that folds to -90.58, and falling at 3.083 MHz, where the lags of 88.14 and 72.03 less the
    // lead of 0.02 leave a margin of 19.85.
    let band_pass = Loop { high_pass_hz: Some(1e3), ..Loop::new(100.0, &[1e5, 1e6]) };
    let run = passes("loop_smaller_first", "loop", LOOP_AT, &band_pass.stand_in());
    near(&run, "gain_db", -40.0, 0.05);
    near(&run, "dc_phase_deg", 90.0, 0.1);
    ratio_near(&run, "ugf_hz", 10.0, 0.01);
    near(&run, "pm_deg", -90.58, 0.2);
    near(&run, "crossings", 2.0, 0.0);
}

#[test]
fn loop_two_crossings_smaller_margin_second() {
    // The same band pass with its sign turned: the margins become 89.42 at 10 Hz and
    // 19.85 - 180 = -160.15 at 3.083 MHz.
    let band_pass = Loop { high_pass_hz: Some(1e3), ..Loop::new(-100.0, &[1e5, 1e6]) };
    let run = passes("loop_smaller_second", "loop", LOOP_AT, &band_pass.stand_in());
    near(&run, "dc_phase_deg", -90.0, 0.1);
    ratio_near(&run, "ugf_hz", 10.0, 0.01);
    near(&run, "pm_deg", -160.15, 0.2);
    near(&run, "crossings", 2.0, 0.0);
}

#[test]
fn loop_never_crossing_unity_fails() {
    // A gain of 0.5 at most, -6.02 dB, never reaches unity.
    let run = fails("loop_never_crossing", "loop", LOOP_AT, &Loop::new(0.5, &[1e3]).stand_in());
    near(&run, "gain_db", -6.02, 0.05);
    assert!(!run.figures.contains_key("pm_deg") && !run.figures.contains_key("ugf_hz"), "{}", run.log);
    assert!(run.log.contains("never crosses unity"), "{}", run.log);
}

#[test]
fn loop_just_under_45_degrees() {
    // Poles at 1 kHz and 1 MHz with a gain of 1460 cross at 1.021 MHz, where
    // 180 - atan(1021) - atan(1.021) = 44.45 degrees.
    let run = passes("loop_under_45", "loop", LOOP_AT, &Loop::new(1460.0, &[1e3, 1e6]).stand_in());
    ratio_near(&run, "ugf_hz", 1.021e6, 0.01);
    near(&run, "pm_deg", 44.45, 0.2);
}

#[test]
fn loop_just_over_45_degrees() {
    // A gain of 1380 crosses at 983.8 kHz: 180 - atan(983.8) - atan(0.9838) = 45.53 degrees.
    let run = passes("loop_over_45", "loop", LOOP_AT, &Loop::new(1380.0, &[1e3, 1e6]).stand_in());
    ratio_near(&run, "ugf_hz", 983.8e3, 0.01);
    near(&run, "pm_deg", 45.53, 0.2);
}

#[test]
fn loop_past_a_whole_turn_reads_negative() {
    // Five poles at 1 kHz with a gain of 1000 cross where (1 + x^2)^2.5 = 1000, x = 3.853, at
    // 3.853 kHz; each pole lags 75.45 degrees, 377.3 in all, so the margin is -197.3 and the loop
    // is unstable: (1 + s / p)^5 = -1000 has roots at s / p = 3.98 x (0.809 +- j 0.588) - 1,
    // in the right half plane.
    let run = passes("loop_past_a_turn", "loop", LOOP_AT, &Loop::new(1000.0, &[1e3; 5]).stand_in());
    ratio_near(&run, "ugf_hz", 3.853e3, 0.01);
    let margin = run.figure("pm_deg");
    eprintln!("pm_deg: {margin:.4} against -197.3 expected");
    assert!(margin < 0.0, "pm_deg: {margin} for a loop that passed -180 degrees before it crossed");
}

#[test]
fn loop_probe_sees_through_loading() {
    // 10 kohm out of the driver into 10 kohm at VSENSE halve the loop: T = 500 / (1 + jf / 1 kHz),
    // 53.98 dB, crossing at 500 kHz with a margin of 90.1. The voltage ratio alone reads
    // A + Rout / Rsense = 1001 and would cross at 1 MHz.
    let loaded = Loop { sense_ohm: 1e4, output_ohm: 1e4, ..Loop::new(1000.0, &[1e3]) };
    let run = passes("loop_loaded", "loop", LOOP_AT, &loaded.stand_in());
    near(&run, "gain_db", 53.98, 0.05);
    ratio_near(&run, "ugf_hz", 500e3, 0.01);
    near(&run, "pm_deg", 90.1, 0.2);
}

fn no_gain_margin(run: &Run) {
    assert!(!run.figures.contains_key("gain_margin_db"), "{}", run.log);
    assert!(run.log.contains("has no gain margin because its phase never reaches -180 degrees"), "{}", run.log);
}

#[test]
fn loop_one_pole_has_no_gain_margin() {
    // One pole lags 90 degrees at most, so the phase never reaches -180 and the run still gives
    // its phase margin.
    let run = passes("loop_one_pole_no_margin", "loop", LOOP_AT, &Loop::new(1000.0, &[1e3]).stand_in());
    near(&run, "pm_deg", 90.06, 0.2);
    no_gain_margin(&run);
}

#[test]
fn loop_three_poles_ordinary_sign() {
    // Poles at 1 kHz, 1 MHz and 10 MHz: with x = f / 1 MHz and u = x^2,
    // u (1 + u)(1 + u / 100) = 1 puts the crossing at x = 0.7844, where the lags of 89.927,
    // 38.111 and 4.485 degrees leave a margin of 47.48. The phase reaches -180 where
    // atan(x) + atan(x / 10) = 90 + atan(1 / 1000 x), that is 1 - x^2 / 10 = -0.0011,
    // x^2 = 10.011 and 3.164 MHz, where the gain is 1000 / (3164 x 3.318 x 1.0489) = 0.0908,
    // 20.84 dB. The least phase below the crossing is at the last point above unity, 707.9 kHz:
    // -(89.919 + 35.296 + 4.049) = -129.26.
    let run = passes("loop_three_poles", "loop", LOOP_AT, &Loop::new(1000.0, &[1e3, 1e6, 1e7]).stand_in());
    near(&run, "dc_phase_deg", -0.006, 0.01);
    ratio_near(&run, "ugf_hz", 784.4e3, 0.01);
    near(&run, "pm_deg", 47.48, 0.2);
    near(&run, "phase_min_deg", -129.26, 0.2);
    near(&run, "gain_margin_db", 20.84, 0.2);
}

#[test]
fn loop_right_half_plane_pole_from_minus_180() {
    // T = -1000 / ((1 - jf / 1 kHz)(1 + jf / 1 MHz)(1 + jf / 10 MHz)) has the magnitude of the
    // three-pole loop and crosses at the same 784.4 kHz. The right-half-plane pole leads, so the
    // phase at 0.1 Hz is -180 + 0.006 degrees, already on the branch, and that is its least below
    // the crossing. It rises to -180 + 89.927 - 38.111 - 4.485 = -132.67 at the crossing, a margin
    // of 47.33, and falls back to -180 where atan(x) + atan(x / 10) = 90 - atan(1 / 1000 x),
    // x^2 = 9.989 and 3.1605 MHz, where the gain is 1000 / (3160.5 x 3.315 x 1.0488) = 0.0910,
    // 20.82 dB.
    let right = Loop { poles_hz: &[1e6, 1e7], right_poles_hz: &[1e3], ..Loop::new(-1000.0, &[]) };
    let run = passes("loop_right_pole_minus", "loop", LOOP_AT, &right.stand_in());
    near(&run, "gain_db", 60.0, 0.05);
    near(&run, "dc_phase_deg", -179.994, 0.01);
    ratio_near(&run, "ugf_hz", 784.4e3, 0.01);
    near(&run, "pm_deg", 47.33, 0.2);
    near(&run, "crossings", 1.0, 0.0);
    near(&run, "phase_min_deg", -179.994, 0.2);
    near(&run, "gain_margin_db", 20.82, 0.2);
}

#[test]
fn loop_right_half_plane_pole_from_plus_180() {
    // The loop above with a lag doublet, a pole at 1 Hz and a zero at 2 Hz, and its gain doubled
    // to -2000 so that it is the same above 20 Hz. The doublet's lag puts the phase at 0.1 Hz at
    // 180 - atan(0.1) + atan(0.05) + 0.006 = 177.16 degrees, as the regulator's negative loops
    // start, and the deck takes it a turn down to -182.84. The lag is most at 1.413 Hz,
    // atan(1.413) - atan(0.707) = 19.47 degrees less 0.08 of lead, so the least phase is -199.39.
    // The margins are those above, 47.33 degrees and 20.82 dB. Read from +177.16, the least phase
    // would be 160.61 and the phase would never reach -180.
    let right = Loop { poles_hz: &[1.0, 1e6, 1e7], right_poles_hz: &[1e3], zeros_hz: &[2.0], ..Loop::new(-2000.0, &[]) };
    let run = passes("loop_right_pole_plus", "loop", LOOP_AT, &right.stand_in());
    near(&run, "gain_db", 65.99, 0.05);
    near(&run, "dc_phase_deg", 177.16, 0.01);
    ratio_near(&run, "ugf_hz", 784.4e3, 0.01);
    near(&run, "pm_deg", 47.33, 0.2);
    near(&run, "phase_min_deg", -199.39, 0.2);
    near(&run, "gain_margin_db", 20.82, 0.2);
}

#[test]
fn loop_gain_margin_just_above_the_crossing() {
    // Poles at 1 kHz and twice at 1 MHz reach -180 degrees where
    // 2 atan(x) = 90 + atan(1 / 1000 x), x = f / 1 MHz = 1.001, and there T = A / (1001 x 2.002).
    // A gain of 1900 crosses just below, where x (1 + x^2) = 1.9, x = 0.9745, with
    // 180 - 89.941 - 2 x 44.261 = 1.54 degrees of margin, so the gain margin is read above the
    // crossing: 1900 / 2004 = 0.948, 0.46 dB.
    let run = passes("loop_margin_above", "loop", LOOP_AT, &Loop::new(1900.0, &[1e3, 1e6, 1e6]).stand_in());
    ratio_near(&run, "ugf_hz", 974.5e3, 0.01);
    near(&run, "pm_deg", 1.54, 0.2);
    near(&run, "gain_margin_db", 0.46, 0.2);
}

#[test]
fn loop_past_minus_180_at_the_crossing() {
    // A gain of 2100 crosses just above the -180 point, at x (1 + x^2) = 2.1, x = 1.0245, where
    // the phase is -89.944 - 2 x 45.694 = -181.33 degrees: a margin of -1.33, and a gain margin
    // of 0 dB read at the crossing.
    let run = passes("loop_past_at_crossing", "loop", LOOP_AT, &Loop::new(2100.0, &[1e3, 1e6, 1e6]).stand_in());
    ratio_near(&run, "ugf_hz", 1.0245e6, 0.01);
    near(&run, "pm_deg", -1.33, 0.2);
    near(&run, "gain_margin_db", 0.0, 0.2);
}

// TWO PASSES THROUGH -180 DEGREES
// A pole at 10 Hz and a right-half-plane zero at 10 kHz hold the phase just above -180 degrees
// above 10 kHz, at a gain of 100 x 10 / 10k = 0.1, after a crossing at 1.005 kHz with a margin
// of 84.8. A lag doublet from a pole at 1 MHz takes the phase below -180, a lead doublet of a
// zero at 10 MHz and a pole at 40 MHz brings it back above with four times the gain, and a pole
// at 100 MHz takes it below again.
fn two_passes(case: &str, zeros_hz: &'static [f64]) -> Run {
    let stand_in = Loop { right_zeros_hz: &[1e4], zeros_hz, ..Loop::new(100.0, &[10.0, 1e6, 4e7, 1e8]) };
    let run = passes(case, "loop", LOOP_AT, &stand_in.stand_in());
    ratio_near(&run, "ugf_hz", 1005.0, 0.01);
    near(&run, "pm_deg", 84.8, 0.2);
    run
}

#[test]
fn loop_first_pass_nearer_unity() {
    // The lag doublet's zero at 8 MHz: the first pass is at 111.3 kHz, where the lags of 89.995,
    // 84.866, 6.350, 0.159 and 0.064 degrees less the leads of 0.797 and 0.638 make 180, and the
    // gain is 0.0998, 20.02 dB. The second, at 38.9 MHz with a gain of 0.0342, would read
    // 29.31 dB.
    let run = two_passes("loop_first_pass_nearer", &[8e6, 1e7]);
    near(&run, "gain_margin_db", 20.02, 0.2);
}

#[test]
fn loop_second_pass_nearer_unity() {
    // The lag doublet's zero at 2 MHz: the first pass is at 152.8 kHz, where the lags of 89.996,
    // 86.255, 8.686, 0.219 and 0.088 degrees less the leads of 4.368 and 0.875 make 180, and the
    // gain is 0.0994, 20.06 dB. The second, at 49.6 MHz with a gain of 0.142, would read
    // 16.93 dB.
    let run = two_passes("loop_second_pass_nearer", &[2e6, 1e7]);
    near(&run, "gain_margin_db", 20.06, 0.2);
}

// LEAST PHASE ON THE SHIFTED BRANCH
// T = -1000 times two lag doublets, over a right-half-plane pole at 10 kHz: the gain falls to
// 1000 / 8 = 125 through the doublets and crosses at 125 x 10 kHz = 1.25 MHz, where the pole's
// lead leaves -180 + atan(125) = -90.46 degrees, a margin of 89.54. The phase then rises
// towards -90 and never reaches -180. A doublet of ratio 2 lags at most
// atan(1.414) - atan(0.707) = 19.47 degrees, one of ratio 4 atan(2) - atan(0.5) = 36.87.
fn two_dips(case: &str, poles_hz: &'static [f64], zeros_hz: &'static [f64]) -> Run {
    let stand_in = Loop { right_poles_hz: &[1e4], zeros_hz, ..Loop::new(-1000.0, poles_hz) };
    let run = passes(case, "loop", LOOP_AT, &stand_in.stand_in());
    ratio_near(&run, "ugf_hz", 1.25e6, 0.01);
    near(&run, "pm_deg", 89.54, 0.2);
    no_gain_margin(&run);
    run
}

#[test]
fn loop_least_phase_deeper_dip_first() {
    // Ratio 4 at 1 to 4 Hz, ratio 2 at 100 to 200 Hz: 180 - 5.711 + 1.432 - 0.029 = 175.69
    // degrees at 0.1 Hz, taken a turn down. The least is at 1.995 Hz, -180 - 36.870 less 0.571
    // of the other doublet's lag and with 0.011 of lead: -217.43.
    let run = two_dips("loop_deeper_dip_first", &[1.0, 100.0], &[4.0, 200.0]);
    near(&run, "dc_phase_deg", 175.69, 0.01);
    near(&run, "phase_min_deg", -217.43, 0.2);
}

#[test]
fn loop_least_phase_deeper_dip_second() {
    // Ratio 2 at 1 to 2 Hz, ratio 4 at 100 to 400 Hz: 180 - 5.711 + 2.862 - 0.043 = 177.11
    // degrees at 0.1 Hz, taken a turn down. The least is at 199.5 Hz, -180 - 36.870 less 0.287
    // of the other doublet's lag and with 1.143 of lead: -216.01.
    let run = two_dips("loop_deeper_dip_second", &[1.0, 100.0], &[2.0, 400.0]);
    near(&run, "dc_phase_deg", 177.11, 0.01);
    near(&run, "phase_min_deg", -216.01, 0.2);
}

// START EITHER SIDE OF +90 DEGREES
// T = -1000 / (1 + jf / p)^2 crosses at p x sqrt(999), where the two poles lag
// 2 atan(31.6) = 176.38 degrees, so the margin is -176.38 on either branch.

#[test]
fn loop_start_just_above_90_degrees() {
    // Poles at 0.11 Hz: 180 - 2 atan(0.909) = 95.45 degrees at 0.1 Hz, taken a turn down, so the
    // phase is -356.38 at the crossing at 3.477 Hz and the gain margin reads 0 dB there. The least
    // phase is at 3.162 Hz: -180 - 2 atan(28.75) = -356.02.
    let run = passes("loop_start_above_90", "loop", LOOP_AT, &Loop::new(-1000.0, &[0.11, 0.11]).stand_in());
    near(&run, "dc_phase_deg", 95.45, 0.01);
    ratio_near(&run, "ugf_hz", 3.477, 0.01);
    near(&run, "pm_deg", -176.38, 0.2);
    near(&run, "phase_min_deg", -356.02, 0.2);
    near(&run, "gain_margin_db", 0.0, 0.2);
}

#[test]
fn loop_start_just_below_90_degrees() {
    // Poles at 0.09 Hz: 180 - 2 atan(1.111) = 83.97 degrees at 0.1 Hz, kept, so the phase falls
    // to 3.62 at the crossing at 2.845 Hz and never reaches -180. The least phase is at 2.818 Hz:
    // 180 - 2 atan(31.32) = 3.66.
    let run = passes("loop_start_below_90", "loop", LOOP_AT, &Loop::new(-1000.0, &[0.09, 0.09]).stand_in());
    near(&run, "dc_phase_deg", 83.97, 0.01);
    ratio_near(&run, "ugf_hz", 2.845, 0.01);
    near(&run, "pm_deg", -176.38, 0.2);
    near(&run, "phase_min_deg", 3.66, 0.2);
    no_gain_margin(&run);
}

// LOAD STEP
// VOUT = 1.2 V - 100 ohm x I(load) plus the excursions: 1.195 V at 50 uA and 1.1 V at 1 mA, so
// 95 mV of undershoot. On the ramps at 2.1 and 13.1 us the load is 145 uA and 905 uA, which
// leave 1.1855 and 1.1095 V.
fn load_step(case: &str, triangles: &[(f64, f64)]) -> Run {
    let stand_in = ldo(&format!(
        "rbias ibias vss 1meg\nvset set vss 1.2\nvexcursion shifted set {}\nrout shifted vout 100\n",
        excursions(triangles)
    ));
    passes(case, "load_step", &[("vdd", "1.5")], &stand_in)
}

#[test]
fn load_step_follows_the_load() {
    // The release window opens at 13 us with the load still at 1 mA, so its least is the loaded 1.1 V.
    let run = load_step("load_step_plain", &[]);
    near(&run, "undershoot_mv", 95.0, 0.5);
    near(&run, "peak_v", 1.195, 0.0005);
    near(&run, "release_min_v", 1.1, 0.0005);
}

#[test]
fn load_step_undershoot_opens_at_2us() {
    // The dip of 0.4 V at 1.9 us is before the window; the one of 0.2 V at 2.1 us reaches 0.9855 V.
    let run = load_step("load_step_2us", &[(1.9, -0.4), (2.1, -0.2)]);
    near(&run, "undershoot_mv", 209.5, 0.5);
}

#[test]
fn load_step_undershoot_closes_at_13us() {
    // The dip of 0.2 V at 12.9 us gives 0.9 V and 295 mV; the deeper one at 13.1 us, 0.7095 V,
    // belongs to the release. A rise of 0.4 V at 12.8 us is no release peak; the one of 0.2 V
    // at 13.2 us, with 810 uA of load, is: 1.2 - 0.081 + 0.2 = 1.319 V.
    let run = load_step("load_step_13us", &[(12.8, 0.4), (12.9, -0.2), (13.1, -0.4), (13.2, 0.2)]);
    near(&run, "undershoot_mv", 295.0, 0.5);
    near(&run, "release_min_v", 0.7095, 0.0005);
    near(&run, "peak_v", 1.319, 0.0005);
}

#[test]
fn load_step_release_opens_at_13us() {
    // The dip of 0.4 V at 12.9 us, 0.7 V and 495 mV of undershoot, is not the release's; the one
    // of 0.2 V at 13.1 us is: 0.9095 V.
    let run = load_step("load_step_release_13us", &[(12.9, -0.4), (13.1, -0.2)]);
    near(&run, "undershoot_mv", 495.0, 0.5);
    near(&run, "release_min_v", 0.9095, 0.0005);
}

#[test]
fn load_step_release_runs_to_24us() {
    // A rise of 0.3 V at 23.7 us and a dip of 0.2 V at 23.9 us from 1.195 V.
    let run = load_step("load_step_24us", &[(23.7, 0.3), (23.9, -0.2)]);
    near(&run, "peak_v", 1.495, 0.0005);
    near(&run, "release_min_v", 0.995, 0.0005);
}

#[test]
fn load_step_takes_the_extremes_in_either_order() {
    // Dips of 0.1 and 0.2 V in the step, 295 mV; rises of 0.1 and 0.2 V after the release,
    // 1.395 V; and dips of 0.1 and 0.2 V after it, 0.995 V.
    let larger_first = [(5.0, -0.2), (9.0, -0.1), (16.0, 0.2), (18.0, 0.1), (20.0, -0.2), (22.0, -0.1)];
    let larger_second = [(5.0, -0.1), (9.0, -0.2), (16.0, 0.1), (18.0, 0.2), (20.0, -0.1), (22.0, -0.2)];
    for (case, triangles) in [("load_step_larger_first", larger_first), ("load_step_larger_second", larger_second)] {
        let run = load_step(case, &triangles);
        near(&run, "undershoot_mv", 295.0, 0.5);
        near(&run, "peak_v", 1.395, 0.0005);
        near(&run, "release_min_v", 0.995, 0.0005);
    }
}

// LOAD RAMP
// VOUT = 1.2 V - 100 ohm x I(load) plus the excursions: 1.1 V at 1 mA, rising to 1.2 V as the
// load ramps to 0 from 10 us to 1.01 ms, held there until 2.51 ms, and back to 1.1 V at 3.51 ms.
fn load_ramp(case: &str, triangles: &[(f64, f64)]) -> Run {
    let stand_in = ldo(&format!(
        "rbias ibias vss 1meg\nvset set vss 1.2\nvexcursion shifted set {}\nrout shifted vout 100\n",
        excursions(triangles)
    ));
    passes(case, "load_ramp", &[("vdd", "1.5")], &stand_in)
}

#[test]
fn load_ramp_follows_the_load() {
    // 1.2 V through the hold at no load, and 1.1 V at the full load on either side.
    let run = load_ramp("load_ramp_plain", &[]);
    near(&run, "peak_v", 1.2, 0.0005);
    near(&run, "min_v", 1.1, 0.0005);
}

#[test]
fn load_ramp_opens_at_10us() {
    // A rise and a dip of 0.4 V at 9.8 and 9.9 us are before the window. The dip of 0.2 V at
    // 10.1 us, with 999.9 uA of load, reaches 1.2 - 0.09999 - 0.2 = 0.90001 V, and the rise of
    // 0.2 V at 10.2 us, with 999.8 uA, 1.2 - 0.09998 + 0.2 = 1.30002 V.
    let run = load_ramp("load_ramp_10us", &[(9.8, 0.4), (9.9, -0.4), (10.1, -0.2), (10.2, 0.2)]);
    near(&run, "min_v", 0.90001, 0.0005);
    near(&run, "peak_v", 1.30002, 0.0005);
}

#[test]
fn load_ramp_runs_to_3960us() {
    // A rise of 0.3 V at 3959.7 us and a dip of 0.2 V at 3959.9 us from the loaded 1.1 V.
    let run = load_ramp("load_ramp_3960us", &[(3959.7, 0.3), (3959.9, -0.2)]);
    near(&run, "peak_v", 1.4, 0.0005);
    near(&run, "min_v", 0.9, 0.0005);
}

#[test]
fn load_ramp_takes_the_extremes_in_either_order() {
    // Rises of 0.1 and 0.2 V and dips of 0.1 and 0.2 V in the hold at 1.2 V: 1.4 and 1.0 V.
    let larger_first = [(1500.0, 0.2), (1800.0, 0.1), (2000.0, -0.2), (2300.0, -0.1)];
    let larger_second = [(1500.0, 0.1), (1800.0, 0.2), (2000.0, -0.1), (2300.0, -0.2)];
    for (case, triangles) in [("load_ramp_larger_first", larger_first), ("load_ramp_larger_second", larger_second)] {
        let run = load_ramp(case, &triangles);
        near(&run, "peak_v", 1.4, 0.0005);
        near(&run, "min_v", 1.0, 0.0005);
    }
}

// LINE STEP
// VOUT = 0.4 V + VIN / 2 plus the excursions: 1.05 V at an input of 1.3 V and 2.05 V at 3.3 V.
// On the ramps at 20.1 and 31.1 us the input is 1.5 and 3.1 V, which leave 1.15 and 1.95 V.
fn line_step(case: &str, triangles: &[(f64, f64)]) -> Run {
    let stand_in = ldo(&format!(
        "rbias ibias vss 1meg\nvbase base vss 0.4\nvexcursion shifted base {}\nefollow vout shifted vin vss 0.5\n",
        excursions(triangles)
    ));
    passes(case, "line_step", &[("vdd", "1.5"), ("iload", "1m")], &stand_in)
}

#[test]
fn line_step_follows_the_input() {
    let run = line_step("line_step_plain", &[]);
    near(&run, "vout_start_v", 1.05, 0.0005);
    near(&run, "peak_v", 2.05, 0.0005);
    near(&run, "dip_v", 1.05, 0.0005);
}

#[test]
fn line_step_peak_opens_at_20us() {
    // A rise of 1.5 V at 19.9 us is before the window; the one of 1.2 V at 20.1 us reaches 2.35 V.
    // Neither touches the start at 20 us.
    let run = line_step("line_step_20us", &[(19.9, 1.5), (20.1, 1.2)]);
    near(&run, "vout_start_v", 1.05, 0.0005);
    near(&run, "peak_v", 2.35, 0.0005);
}

#[test]
fn line_step_dip_opens_at_31us() {
    // A dip of 1.5 V at 30.9 us, to 0.55 V, is before the window; the one of 1.2 V at 31.1 us
    // reaches 0.75 V.
    let run = line_step("line_step_31us", &[(30.9, -1.5), (31.1, -1.2)]);
    near(&run, "dip_v", 0.75, 0.0005);
    near(&run, "peak_v", 2.05, 0.0005);
}

#[test]
fn line_step_windows_run_to_42us() {
    // A rise of 1.2 V at 41.7 us and a dip of 0.3 V at 41.9 us from 1.05 V.
    let run = line_step("line_step_42us", &[(41.7, 1.2), (41.9, -0.3)]);
    near(&run, "peak_v", 2.25, 0.0005);
    near(&run, "dip_v", 0.75, 0.0005);
}

#[test]
fn line_step_takes_the_extremes_in_either_order() {
    // Rises of 0.1 and 0.2 V on 2.05 V, 2.25 V; dips of 0.1 and 0.2 V on 1.05 V, 0.85 V.
    let larger_first = [(25.0, 0.2), (28.0, 0.1), (35.0, -0.2), (38.0, -0.1)];
    let larger_second = [(25.0, 0.1), (28.0, 0.2), (35.0, -0.1), (38.0, -0.2)];
    for (case, triangles) in [("line_step_larger_first", larger_first), ("line_step_larger_second", larger_second)] {
        let run = line_step(case, &triangles);
        near(&run, "peak_v", 2.25, 0.0005);
        near(&run, "dip_v", 0.85, 0.0005);
    }
}

// START-UP
// The input ramps from 0 to vdd in 10 us. Settling is read at the last sample outside the band,
// at most 20 ns before the entry.
fn startup(case: &str, vdd: &str, body: &str) -> Run {
    let stand_in = ldo(body);
    run(case, "startup", &[("vdd", vdd), ("rload", "1.2k")], &stand_in)
}

fn settled(run: &Run) {
    assert!(run.succeeded && log_errors(&run.log).is_empty(), "{}", run.log);
}

#[test]
fn startup_enters_leaves_and_enters_again() {
    // VOUT = min(VIN, 1.2 V) enters at 1.15 / 1.5 x 10 us = 7.67 us; a rise of 0.1 V at 20 us
    // leaves through 1.25 V at 19.975 us and enters again at 20.025 us, with a peak of 1.3 V.
    let body = format!(
        "rbias ibias vss 1meg\nbclamp clamped vss v = min(v(vin), 1.2)\nvexcursion vout clamped {}\n",
        excursions(&[(20.0, 0.1)])
    );
    let run = startup("startup_enters_again", "1.5", &body);
    settled(&run);
    near(&run, "peak_v", 1.3, 0.0005);
    near(&run, "settle_us", 20.025, 0.03);
}

#[test]
fn startup_never_settling_fails() {
    // VOUT = 1.2 V x (1 - exp(-t / 20 us)) reaches 1.15 V only at 20 us x ln 24 = 63.6 us; at
    // 50 us it stands at 1.2 x (1 - exp(-2.5)) = 1.1015 V.
    let body = "rbias ibias vss 1meg\nbslow vout vss v = 1.2 * (1 - exp(-time / 20u))\n";
    let run = startup("startup_never_settling", "1.5", body);
    assert!(!run.succeeded, "the run quit with status 0:\n{}", run.log);
    near(&run, "peak_v", 1.1015, 0.0005);
    assert!(!run.figures.contains_key("settle_us"), "{}", run.log);
}

#[test]
fn startup_settled_early() {
    // VOUT = min(8 VIN, 1.2 V) enters at 1.15 / 8 / 1.5 x 10 us = 0.958 us.
    let body = "rbias ibias vss 1meg\nbclamp vout vss v = min(8 * v(vin), 1.2)\n";
    let run = startup("startup_settled_early", "1.5", body);
    settled(&run);
    near(&run, "peak_v", 1.2, 0.0005);
    near(&run, "settle_us", 0.958, 0.03);
}

#[test]
fn startup_bias_follows_the_input() {
    // Over 1.2 Mohm the bias current is VOUT in uA x 1.2: 1.2 V at the full 1 uA, entering at
    // 1.15 / 1.2 x 10 us = 9.58 us. Over 2.4 Mohm and clamped at 1.2 V the entry comes at half
    // the current and the input, 1.15 / 2.4 x 10 us = 4.79 us. Both hold at either input.
    for vdd in ["1.5", "3.3"] {
        let full = "rbias ibias vss 1.2meg\nebias vout vss ibias vss 1\n";
        let run = startup(&format!("startup_bias_full_{vdd}"), vdd, full);
        settled(&run);
        near(&run, "peak_v", 1.2, 0.0005);
        near(&run, "settle_us", 9.583, 0.03);

        let half = "rbias ibias vss 2.4meg\nbclamp vout vss v = min(v(ibias), 1.2)\n";
        let run = startup(&format!("startup_bias_half_{vdd}"), vdd, half);
        settled(&run);
        near(&run, "peak_v", 1.2, 0.0005);
        near(&run, "settle_us", 4.792, 0.03);
    }
}

// SUPPLY REJECTION
const PSRR_AT: &[(&str, &str)] = &[("vdd", "1.5"), ("iload", "50u")];

#[test]
fn psrr_large_rejection() {
    // An RC low pass from VIN with its corner at 20 kHz passes 1 / sqrt(1 + 1000^2) at 20 MHz:
    // 60 dB.
    let farad = 1.0 / (2.0 * PI * 1e3 * 20e3);
    let stand_in = ldo(&format!("rbias ibias vss 1meg\nrfilter vin vout 1k\ncfilter vout vss {farad:.9e}\n"));
    let run = passes("psrr_large", "psrr", PSRR_AT, &stand_in);
    near(&run, "psrr_db", 60.0, 0.05);
}

#[test]
fn psrr_small_rejection() {
    // Two equal resistors halve the ripple: 6.02 dB.
    let stand_in = ldo("rbias ibias vss 1meg\nrtop vin vout 1k\nrbottom vout vss 1k\n");
    let run = passes("psrr_small", "psrr", PSRR_AT, &stand_in);
    near(&run, "psrr_db", 6.02, 0.05);
}

#[test]
fn psrr_amplified_ripple_reads_negative() {
    // VOUT = 2 VIN doubles the ripple: -6.02 dB.
    let stand_in = ldo("rbias ibias vss 1meg\nedouble vout vss vin vss 2\n");
    let run = passes("psrr_amplified", "psrr", PSRR_AT, &stand_in);
    near(&run, "psrr_db", -6.02, 0.05);
}

// DROPOUT, LINE AND OPERATING POINT
#[test]
fn dropout_below_a_knee() {
    // VOUT = min(0.5 V + VIN / 2, 1.2 V) falls 12 mV below 1.2 V at an input of 2 x 0.688 V =
    // 1.376 V: 188 mV. The slope of one half below the knee makes the figure depend on the point.
    let stand_in = ldo("rbias ibias vss 1meg\nbknee vout vss v = min(0.5 + v(vin) / 2, 1.2)\n");
    let run = passes("dropout_knee", "dropout", &[("vdd", "1.5"), ("iload", "1m")], &stand_in);
    near(&run, "dropout_mv", 188.0, 0.5);
}

#[test]
fn line_of_a_straight_slope() {
    // VOUT = 1.2 V + 5 mV/V x (VIN - 1.5 V) spreads 9 mV over the 1.8 V sweep: 5 mV/V.
    let stand_in = ldo("rbias ibias vss 1meg\nbslope vout vss v = 1.2 + 0.005 * (v(vin) - 1.5)\n");
    let run = passes("line_slope", "line", &[("vdd", "1.5"), ("iload", "1m")], &stand_in);
    near(&run, "line_mv_per_v", 5.0, 0.01);
}

#[test]
fn dc_counts_the_bias_in_the_quiescent_current() {
    // A pass that draws the load current from VIN, beside 10 uA of its own and the 1 uA of bias
    // that the stand-in sinks: 11 uA apart from the load, at 1.2 V = 2.4 x VREF.
    let stand_in = ldo("rbias ibias vss 1meg
iquiescent vin vss 10u
eset regulated vss vref vss 2.4
vpass regulated vout 0
fpass vin vss vpass 1
");
    let run = passes("dc_pass", "dc", &[("vdd", "1.5"), ("iload", "1m")], &stand_in);
    near(&run, "vout_v", 1.2, 0.0005);
    near(&run, "iq_ua", 11.0, 0.01);
}
