use super::poles::Figures;

/// The reference paper's equations (11) to (14) for this topology: the loop's DC gain T is
/// beta (gm(pair) + A0 gm(MNX)) R(VG) gm(MP) R(out), where A0 is the control section's gain.
#[derive(Clone, Copy, Debug)]
pub struct Sensitivities {
    pub loop_gain_db: f64,
    pub vout_per_vref: f64,
    pub vout_per_tail_mv_per_ua: f64,
    pub line_mv_per_v: f64,
    pub load_mv_per_ma: f64,
}

pub fn at(f: &Figures, beta: f64, control_gain: f64, gds_pass: f64) -> Sensitivities {
    let transconductance = f.gm_pair + control_gain * f.gm_mnx;
    let t = beta * transconductance * f.r_vg * f.gm_pass * f.r_out;
    Sensitivities {
        loop_gain_db: 20.0 * t.log10(),
        vout_per_vref: t / (1.0 + t) / beta,
        // The sink excess turns a change of the tail into an offset current at VG
        vout_per_tail_mv_per_ua: super::amplifier::SINK_EXCESS * 1e-6 / transconductance / beta * 1e3,
        line_mv_per_v: gds_pass * f.r_out / (1.0 + t) * 1e3,
        load_mv_per_ma: f.r_out / (1.0 + t) * 1e-3 * 1e3,
    }
}
