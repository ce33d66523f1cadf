mod common;

use common::{close, hand_run, solved, tables};
use mesquite::netlist::{self, Element, Subcircuit};
use mesquite::solver::corners::{self, Corner, TYPICAL};
use mesquite::solver::prediction::{self, InputPrediction};
use mesquite::solver::{ldo_div, ldo_pass, poles, share_loop, signs, transients};

const SLOW_COLD: Corner = Corner { process: "ss", temp: -20 };
const FAST_HOT: Corner = Corner { process: "ff", temp: 85 };

// WORST CORNER
#[test]
fn worst_corner_is_the_least_margin_in_either_order() {
    for items in [vec![(SLOW_COLD, 0.3), (FAST_HOT, 0.7)], vec![(FAST_HOT, 0.7), (SLOW_COLD, 0.3)]] {
        let (chosen, margin) = corners::worst(&items).unwrap();
        assert!(
            chosen == SLOW_COLD && margin == 0.3,
            "the corner choice took {} with margin {margin}, not the least margin",
            chosen.name()
        );
    }
}

#[test]
fn margins_that_cannot_be_ranked_fail() {
    assert!(corners::worst::<Corner>(&[]).is_err());
    assert!(corners::worst(&[(SLOW_COLD, 0.3), (FAST_HOT, f64::NAN)]).is_err());
    assert!(corners::worst(&[(SLOW_COLD, f64::INFINITY)]).is_err());
}

// BOUNDS
#[test]
fn pass_margin_just_under_and_past_its_bound() {
    assert!(ldo_pass::check_margin(1.599).is_ok());
    assert!(ldo_pass::check_margin(1.6).is_err());
    assert!(ldo_pass::check_margin(1.601).is_err());
    assert!(ldo_pass::check_margin(f64::NAN).is_err());
}

#[test]
fn half_width_dropout_at_and_just_under_its_bound() {
    assert!(ldo_pass::check_half_width(230.0).is_ok());
    let error = ldo_pass::check_half_width(229.9).unwrap_err().to_string();
    assert!(error.contains("229.9 mV"), "{error}");
}

#[test]
fn phase_margin_at_and_just_under_its_bound() {
    assert!(poles::check_margin(55.0, "typical").is_ok());
    let error = poles::check_margin(54.9, "slow_cold").unwrap_err().to_string();
    assert!(error.contains("54.9 degrees at slow_cold"), "{error}");
    assert!(poles::check_margin(f64::NAN, "typical").is_err());
}

#[test]
fn local_margin_at_and_just_under_its_bound() {
    assert!(poles::check_local_margin(45.0, "typical").is_ok());
    let error = poles::check_local_margin(44.9, "fast_hot").unwrap_err().to_string();
    assert!(error.contains("44.9 degrees at fast_hot"), "{error}");
    assert!(poles::check_local_margin(f64::NAN, "typical").is_err());
}

#[test]
fn least_phase_at_and_just_under_its_bound() {
    assert!(poles::check_least_phase(-179.0, "typical").is_ok());
    let error = poles::check_least_phase(-179.1, "slow_cold").unwrap_err().to_string();
    assert!(error.contains("-179.1 degrees below the crossing at slow_cold"), "{error}");
    assert!(poles::check_least_phase(f64::NAN, "typical").is_err());
}

#[test]
fn quiescent_budget_at_and_just_past_its_bound() {
    assert!(prediction::check_quiescent(12.0).is_ok());
    let error = prediction::check_quiescent(12.01).unwrap_err().to_string();
    assert!(error.contains("12.01 uA"), "{error}");
    assert!(prediction::check_quiescent(f64::NAN).is_err());
}

#[test]
fn solved_design_holds_its_bounds() {
    let s = solved();
    assert!(s.prediction.half_width_dropout_mv >= ldo_pass::HALF_WIDTH_DROPOUT_MIN_MV);
    for corner in &s.prediction.corner {
        for input in &corner.input {
            for load in &input.load {
                assert!(load.pm_deg >= poles::MARGIN_MIN_DEG, "{} {} V {} uA: {}", corner.name, input.vin, load.load_ua, load.pm_deg);
                assert!(load.least_phase_deg >= poles::LEAST_PHASE_MIN_DEG, "{} {} V {} uA: {}", corner.name, input.vin, load.load_ua, load.least_phase_deg);
            }
            assert!(input.iq_ua <= prediction::IQ_BUDGET_UA, "{} {} V: {} uA", corner.name, input.vin, input.iq_ua);
        }
    }
}

// INPUTS OF THE PREDICTION
/// The prediction at the corner's own input, where the report lines of `mesquite size` stand.
fn own_input(name: &str) -> &'static InputPrediction {
    let corner = solved().prediction.corner.iter().find(|c| c.name == name).unwrap();
    corner.input.iter().find(|i| i.vin == corner.vin).unwrap()
}

#[test]
fn every_corner_is_predicted_at_the_bench_inputs_and_its_own() {
    assert_eq!(prediction::inputs_with(1.8), [1.5, 1.8, 3.3]);
    assert_eq!(prediction::inputs_with(3.3), [1.5, 3.3]);
    assert_eq!(prediction::inputs_with(1.5), [1.5, 3.3]);
    for corner in &solved().prediction.corner {
        let inputs: Vec<f64> = corner.input.iter().map(|i| i.vin).collect();
        assert_eq!(inputs, prediction::inputs_with(corner.vin), "{}", corner.name);
        for input in &corner.input {
            let loads: Vec<f64> = input.load.iter().map(|l| l.load_ua).collect();
            assert_eq!(loads, [0.0, 50.0, 200.0, 1000.0], "{} {} V", corner.name, input.vin);
            assert!(input.iq_ua > 0.0, "{} {} V", corner.name, input.vin);
        }
    }
}

// SIGNS
fn loop_cells() -> (Subcircuit, Subcircuit, Subcircuit) {
    let sizing = &solved().sizing;
    let cell = |name| netlist::subcircuit(name, sizing).unwrap();
    (cell("ldo_amp"), cell("ldo_ctrl"), cell("ldo_bias"))
}

fn swap(nets: &mut [String], a: &str, b: &str) {
    for net in nets.iter_mut() {
        if net == a {
            *net = b.to_string();
        } else if net == b {
            *net = a.to_string();
        }
    }
}

#[test]
fn every_path_of_the_solved_design_is_negative() {
    let (amp, ctrl, core) = loop_cells();
    let found = signs::check(&amp, &ctrl, &core).unwrap();
    let paths: Vec<&str> = found.iter().map(|s| s.path).collect();
    assert_eq!(paths, ["fast path", "slow path", "Cc local loop", "load share", "transient pull-down"]);
    assert!(found.iter().all(|s| s.sign == -1));
}

#[test]
fn fb_and_vref_swapped_are_refused() {
    let (mut amp, ctrl, core) = loop_cells();
    for element in amp.elements.iter_mut() {
        if let Element::Instance { nets, .. } = element {
            swap(nets, "FB", "VREF");
        }
    }
    let error = signs::check(&amp, &ctrl, &core).unwrap_err().to_string();
    assert!(error.contains("fast path has a positive DC loop gain"), "{error}");

    let (amp, mut ctrl, core) = loop_cells();
    for device in ctrl.devices.iter_mut() {
        swap(&mut device.nets, "FB", "VREF");
    }
    let error = signs::check(&amp, &ctrl, &core).unwrap_err().to_string();
    assert!(error.contains("slow path has a positive DC loop gain"), "{error}");
}

/// The solved ldo_ctrl with one device's drain moved to `drain`.
fn drained(name: &str, drain: &str) -> Subcircuit {
    let (_, mut ctrl, _) = loop_cells();
    let device = ctrl.devices.iter_mut().find(|d| d.name == name).unwrap();
    device.nets[0] = drain.to_string();
    ctrl
}

#[test]
fn steering_pair_on_swapped_sides_turns_the_slow_path_positive() {
    let (amp, mut ctrl, bias) = loop_cells();
    for device in ctrl.devices.iter_mut() {
        swap(&mut device.nets, "S1", "S2");
    }
    let error = signs::check(&amp, &ctrl, &bias).unwrap_err().to_string();
    assert!(error.contains("slow path has a positive DC loop gain"), "{error}");
}

#[test]
fn steering_pair_on_one_side_is_refused() {
    let (amp, _, bias) = loop_cells();
    for (name, drain) in [("MNY", "S1"), ("MNX", "S2"), ("MNY", "D1"), ("MNX", "VG")] {
        let error = signs::check(&amp, &drained(name, drain), &bias).unwrap_err().to_string();
        assert!(error.contains("not opposite sides of VG"), "{name} on {drain}: {error}");
    }
}

#[test]
fn steering_pair_drawing_from_neither_side_or_without_a_twin_is_refused() {
    let (amp, _, bias) = loop_cells();
    let error = signs::check(&amp, &drained("MNX", "VIN"), &bias).unwrap_err().to_string();
    assert!(error.contains("MNX drains from VIN, neither the mirror's diode nor VG"), "{error}");
    let (_, mut ctrl, _) = loop_cells();
    ctrl.devices.retain(|d| d.name != "MNY");
    let error = signs::check(&amp, &ctrl, &bias).unwrap_err().to_string();
    assert!(error.contains("no twin of MNX"), "{error}");
}

/// The solved ldo_amp with one folding sink or one cascode `ratio` times wider.
fn widened(name: &str, ratio: f64) -> Subcircuit {
    let (mut amp, _, _) = loop_cells();
    let device = amp.devices.iter_mut().find(|d| d.name == name).unwrap();
    device.w_nm = (device.w_nm as f64 * ratio).round() as i32;
    amp
}

#[test]
fn unequal_folding_sinks_are_refused_in_either_order() {
    let (_, ctrl, bias) = loop_cells();
    let error = signs::check(&widened("MN2", 1.15), &ctrl, &bias).unwrap_err().to_string();
    assert!(error.contains("MN1") && error.contains("MN2") && error.contains("closes a positive loop at VG"), "{error}");
    let error = signs::check(&widened("MN1", 1.15), &ctrl, &bias).unwrap_err().to_string();
    assert!(error.contains("closes a negative loop at VG"), "{error}");
    // One fabrication grid step apart is still unequal
    assert!(signs::check(&widened("MN2", 1.0 + 1e-4), &ctrl, &bias).is_err());
}

#[test]
fn unequal_cascodes_or_a_sink_off_the_shared_gate_are_refused() {
    let (_, ctrl, bias) = loop_cells();
    let error = signs::check(&widened("MNC2", 1.5), &ctrl, &bias).unwrap_err().to_string();
    assert!(error.contains("the cascodes MNC1 and MNC2 differ"), "{error}");

    let (mut amp, ctrl, bias) = loop_cells();
    amp.devices.iter_mut().find(|d| d.name == "MN2").unwrap().nets[1] = "NBX".to_string();
    let error = signs::check(&amp, &ctrl, &bias).unwrap_err().to_string();
    assert!(error.contains("not on one gate"), "{error}");
}

#[test]
fn control_bias_on_the_sense_finger_is_refused() {
    let (amp, ctrl, mut bias) = loop_cells();
    let share = bias.devices.iter().find(|d| d.name == "MNS").unwrap().clone();
    bias.devices.push(netlist::Device { name: "MNCS".to_string(), nets: ["PC", "SENSE", "VSS", "VSS"].map(str::to_string), ..share });
    let error = signs::check(&amp, &ctrl, &bias).unwrap_err().to_string();
    assert!(error.contains("MNCS on SENSE feeds the control section's bias PC"), "{error}");
}

#[test]
fn cc_on_vg_or_off_the_cascode_is_refused() {
    let (mut amp, ctrl, bias) = loop_cells();
    for element in amp.elements.iter_mut() {
        if let Element::Cmim { name, nets, .. } = element {
            if name == "CC" {
                nets[1] = "VG".to_string();
            }
        }
    }
    let error = signs::check(&amp, &ctrl, &bias).unwrap_err().to_string();
    assert!(error.contains("Cc joins VOUT and VG"), "{error}");

    let (mut amp, ctrl, bias) = loop_cells();
    for element in amp.elements.iter_mut() {
        if let Element::Cmim { name, nets, .. } = element {
            if name == "CC" {
                nets[1] = "F1".to_string();
            }
        }
    }
    let error = signs::check(&amp, &ctrl, &bias).unwrap_err().to_string();
    assert!(error.contains("not the source of an NMOS cascode on VG"), "{error}");
}

#[test]
fn pulldown_from_vin_or_through_its_gate_is_refused() {
    let (mut amp, ctrl, core) = loop_cells();
    let pd = amp.devices.iter_mut().find(|d| d.name == "MPD").unwrap();
    pd.nets = ["VG", "SPD", "VIN", "VIN"].map(str::to_string);
    let error = signs::check(&amp, &ctrl, &core).unwrap_err().to_string();
    assert!(error.contains("transient pull-down: MPD has a terminal at VIN"), "{error}");

    let (mut amp, ctrl, core) = loop_cells();
    let pd = amp.devices.iter_mut().find(|d| d.name == "MPD").unwrap();
    pd.nets = ["VG", "SPD", "VSS", "VSS"].map(str::to_string);
    let error = signs::check(&amp, &ctrl, &core).unwrap_err().to_string();
    assert!(error.contains("transient pull-down has a positive DC loop gain"), "{error}");
}

// LINE STEP, BALANCE, DOUBLET AND DIVIDER
/// The figures of every report line that starts with `prefix`, in nA, after each `word`.
fn report_values(prefix: &str, words: &[&str]) -> Vec<Vec<f64>> {
    solved()
        .report
        .lines()
        .filter(|l| l.starts_with(prefix))
        .map(|line| {
            words
                .iter()
                .map(|word| {
                    let at = line.find(word).unwrap_or_else(|| panic!("{word:?} not in {line}")) + word.len();
                    line[at..].trim_start().split(' ').next().unwrap().parse().unwrap()
                })
                .collect()
        })
        .collect()
}

#[test]
fn pulldown_stays_put_on_a_line_step_at_fast_hot() {
    let steps = report_values("line step 1.3 to 3.3 V at ff 85 C", &["sinks", "before and"]);
    assert_eq!(steps.len(), 2, "one line each at 50 uA and 1 mA");
    // Referred to VSS it sees the step only as the rise of its drain, so it never fires
    let standing_na = mesquite::solver::bias::PULLDOWN_STANDING_A * 1e9;
    for step in steps {
        assert!(step[1] < 2.0 * standing_na, "{step:?}");
    }
}

#[test]
fn no_load_balance_is_printed_and_held_at_every_corner() {
    let lines = report_values("no-load balance at", &["stands at", "differs by", "pair turns"]);
    assert_eq!(lines.len(), corners::all().len() * 2);
    for line in &lines {
        assert!(line[1] <= line[2], "{line:?}");
        assert!(line[1] > 0.0 && line[1] < line[0], "the copy differs by a part of the standing sink: {line:?}");
    }

    let short = transients::Balance { corner: FAST_HOT, vin: 3.3, vg: 2.98, standing_a: 107e-9, needed_a: 126e-9, range_a: 125.9e-9 };
    let error = transients::check_balance(&short).unwrap_err().to_string();
    assert!(error.contains("ff 85 C and 3.3 V"), "{error}");
    assert!(transients::check_balance(&transients::Balance { range_a: 126e-9, ..short }).is_ok());
}

#[test]
fn no_load_margin_holds_with_the_doublet_at_slow_cold_and_fast_hot() {
    for name in ["slow_cold", "fast_hot"] {
        let corner = solved().prediction.corner.iter().find(|c| c.name == name).unwrap();
        for input in &corner.input {
            let none = input.load.iter().find(|l| l.load_ua == 0.0).unwrap();
            eprintln!("{name}, {} V at no load: {:.1} degrees, UGF {:.0} Hz, doublet {:.0} Hz", input.vin, none.pm_deg, none.ugf_hz, none.doublet_hz);
            assert!(none.pm_deg >= poles::MARGIN_MIN_DEG);
            assert!(none.doublet_hz * 3.0 < none.ugf_hz, "the doublet must sit well below the crossing");
        }
    }
}

/// The divider alone in ngspice at the typical corner, with the solver's capacitance at FB.
#[test]
fn divider_alone_beside_the_solvers_capacitor_across_r1() {
    let sizing = &solved().sizing;
    let div = netlist::subcircuit("ldo_div", sizing).unwrap().to_spice();
    let tables = tables();
    let typical = TYPICAL.passives(&tables).unwrap();
    let d = sizing.divider.as_ref().unwrap();
    let c_ff = sizing.capacitors.as_ref().unwrap().feedforward.pf * 1e-12;
    let c_fb = solved().prediction.fb_capacitance_ff * 1e-15;
    let frequencies = [1e5, 1e6, 2e6, 4e6, 1e7];
    let run = |with_ff: bool| {
        let cell = if with_ff { div.clone() } else { div.lines().filter(|l| !l.starts_with("XCFF")).collect::<Vec<_>>().join("\n") + "\n" };
        let mut deck = format!(".title divider alone\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n{cell}\nVS vsense 0 dc 1.2 ac 1\nXD vsense fb 0 ldo_div\nCFB fb 0 {c_fb:e}\n.control\nset num_threads=1\n");
        for (k, hz) in frequencies.iter().enumerate() {
            deck += &format!("ac lin 1 {hz:e} {hz:e}\nlet phase_{k} = 180/pi*cph(v(fb))\nlet gain_{k} = abs(v(fb))\nprint phase_{k}\nprint gain_{k}\n");
        }
        deck + ".endc\n.end\n"
    };
    let with = hand_run("divider_with", &run(true));
    let without = hand_run("divider_without", &run(false));
    for (k, hz) in frequencies.iter().enumerate() {
        let predicted = ldo_div::transfer(typical, d, c_fb, c_ff, *hz);
        let phase = with[&format!("phase_{k}")];
        eprintln!("{hz:e} Hz: ngspice {phase:.3} deg, gain {:.4}; solver {:.3} deg, gain {:.4}; without it {:.3} deg", with[&format!("gain_{k}")], predicted.degrees(), predicted.abs(), without[&format!("phase_{k}")]);
        assert!((phase - predicted.degrees()).abs() < 0.5, "phase at {hz:e} Hz");
        close("gain", with[&format!("gain_{k}")], predicted.abs(), 0.01);
        assert!(phase.abs() <= solved().prediction.feedforward_phase_error_deg + 0.1, "the capacitor across R1 leaves {phase} degrees at {hz:e} Hz");
    }
    assert!(without["phase_4"].abs() > 3.0 * with["phase_4"].abs().max(0.5), "the capacitor across R1 does nothing");
}

// PREDICTIONS BESIDE HAND CALCULATIONS AND SECOND SIMULATIONS
#[test]
fn local_loop_frequency_by_its_expression() {
    // 1 mS through the pass, 50 uS in the cascode, 0.3 pF at VG, 100 pF of load and 0.5 pF of
    // Cc, worked out on paper. Where Cc limits: 1e-3 * 0.5e-12 / (100e-12 * 0.3e-12) / 2 pi is
    // 2.6526 MHz; where the cascode limits: sqrt(1e-3 * 50e-6 / (100e-12 * 0.3e-12)) / 2 pi is
    // 6.4975 MHz. The lower one stands.
    close("local loop, Cc limits", poles::local_hz(1e-3, 50e-6, 0.3e-12, 100e-12, 0.5e-12), 2.6526e6, 0.001);
    close("local loop, cascode limits", poles::local_hz(1e-3, 50e-6, 0.3e-12, 100e-12, 2e-12), 6.4975e6, 0.001);
}

#[test]
fn pass_width_at_slow_cold_beside_one_device() {
    let tables = tables();
    let table = SLOW_COLD.pmos(&tables).unwrap();
    let (vout, vin) = (1.2 - ldo_pass::DROPOUT_FALL_V, 1.2 - ldo_pass::DROPOUT_FALL_V + 0.2);
    let width = ldo_pass::width_needed(table, vin, vout, ldo_pass::VG_FLOOR_V, 1e-3).unwrap();
    let deck = format!(
        ".title pass at slow_cold\n.lib cornerMOShv.lib mos_ss\n.temp -20\nVS s 0 {vin}\nVG g 0 {}\nVD d 0 {vout}\nXP d g s s sg13_hv_pmos w={width:.3}u l=0.4u ng=1\n.control\nset num_threads=1\nop\nlet drain_current = abs(i(vd))\nprint drain_current\n.endc\n.end\n",
        ldo_pass::VG_FLOOR_V
    );
    close("pass current at the least width", hand_run("pass_slow_cold", &deck)["drain_current"], 1e-3, 0.03);

    // An ngspice operating point of the kit's device: 150 um at VIN = 1.39 V and VG = 0 drops 91 mV
    let dropout = ldo_pass::dropout_v(table, 150.0, 1.39 - 0.091, 0.0, 1e-3).unwrap();
    close("dropout of 150 um with VG at 0 V", dropout, 0.091, 0.06);
}

/// The committed cells with a source and load, at the typical corner.
fn regulator_deck(title: &str, load: f64, body: &str) -> String {
    let root = env!("CARGO_MANIFEST_DIR");
    let mut cells = String::new();
    for cell in mesquite::layout::DRAWN.iter().chain(netlist::UNDRAWN.iter()) {
        cells += &std::fs::read_to_string(format!("{root}/cells/{cell}.spice")).unwrap();
    }
    format!(
        ".title {title}\n.lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n.option rshunt=1e11\n{cells}\nVIN vin 0 1.8\nVREF vref 0 0.5\nIBIAS vin ibias 1u\nILOAD vout 0 {load:e}\nxdut vin 0 vout vsense vref ibias ldo\n{body}"
    )
}

#[test]
fn quiescent_current_beside_an_operating_point() {
    let deck = regulator_deck("quiescent", 0.0, "VSENSE vout vsense 0\n.control\nset num_threads=1\noptran 1 1 1 0 0 0\nop\nlet iq_ua = -1e6*i(vin)\nprint iq_ua\n.endc\n.end\n");
    let simulated = hand_run("quiescent", &deck)["iq_ua"];
    close("quiescent current", own_input("typical").iq_ua, simulated, 0.15);
}

/// The loop broken at VSENSE: a large inductor closes it for the operating point and opens it
/// for AC, and a large capacitor injects at VSENSE.
#[test]
fn unity_gain_frequency_at_typical_50ua_beside_an_ac_run() {
    let body = "LB vout vsense 1e9\nCB vsense injection 1\nVAC injection 0 dc 0 ac 1\n.control\nset num_threads=1\noptran 1 1 1 0 0 0\nac dec 100 10 100meg\nlet gain = abs(v(vout)/v(vsense))\nlet phase = 180/pi*cph(-v(vout)/v(vsense))\nlet count = length(gain)\nlet k = 0\nrepeat $&count\n  if gain[k] < 1\n    break\n  end\n  let k = k + 1\nend\nlet ugf_hz = real(frequency[k])\nlet margin_deg = 180 + phase[k]\nprint ugf_hz\nprint margin_deg\n.endc\n.end\n";
    let run = hand_run("ugf_typical", &regulator_deck("loop", 50e-6, body));
    let predicted = own_input("typical").load.iter().find(|l| l.load_ua == 50.0).unwrap();
    eprintln!("typical, 1.8 V, 50 uA: ngspice {:.0} Hz and {:.1} degrees, solver {:.0} Hz and {:.1} degrees", run["ugf_hz"], run["margin_deg"], predicted.ugf_hz, predicted.pm_deg);
    let ratio = run["ugf_hz"] / predicted.ugf_hz;
    assert!(ratio > 1.0 / 1.5 && ratio < 1.5, "unity-gain frequency {ratio:.2} times the prediction");
}

// START-UP HOLD
/// The committed cells with the hold's switch shorted by a 0 V source, so the reference reaches
/// the amplifier as soon as the input rises. Its gate tied to VIN is not enough, because the
/// switch then still charges the reference's capacitor slowly at a low input.
fn cells_without_the_hold() -> String {
    let cells = committed_cells();
    let switch = cells.lines().find(|line| line.starts_with("XMSS VREF GSS VREFS VSS ")).expect("ldo_hold has no XMSS").to_string();
    common::changed(&cells, &switch, "VSHORT VREF VREFS 0")
}

fn committed_cells() -> String {
    let root = env!("CARGO_MANIFEST_DIR");
    let mut cells = String::new();
    for cell in mesquite::layout::DRAWN.iter().chain(netlist::UNDRAWN.iter()) {
        cells += &std::fs::read_to_string(format!("{root}/cells/{cell}.spice")).unwrap();
    }
    cells
}

/// The regulator started from nothing at slow_cold: VIN from 0 to 1.5 V in 10 us into 24 kohm
/// with the bias current following VIN, the start-up that peaked highest without the hold.
/// Returns the peak of VOUT and VOUT at 50 us.
fn startup_peak(name: &str, cells: &str) -> (f64, f64) {
    let deck = format!(
        ".title start-up from nothing\n.lib cornerMOShv.lib mos_ss\n.lib cornerRES.lib res_wcs\n.lib cornerCAP.lib cap_wcs\n.temp -20\n.option rshunt=1e11\n{cells}\nVIN vin 0 PWL(0 0 10u 1.5)\nVREF vref 0 0.5\nGBIAS vin ibias vin 0 {{1u/1.5}}\nVSENSE vout vsense 0\nRLOAD vout 0 24k\nxdut vin 0 vout vsense vref ibias ldo\n.control\nset num_threads=1\ntran 10n 50u\nmeas tran peak_v max v(vout)\nmeas tran final_v find v(vout) at=50u\nprint peak_v\nprint final_v\n.endc\n.end\n"
    );
    let run = hand_run(name, &deck);
    (run["peak_v"], run["final_v"])
}

#[test]
fn hold_keeps_the_start_up_under_its_peak_limit() {
    let (held, held_final) = startup_peak("start_held", &committed_cells());
    let (free, _) = startup_peak("start_free", &cells_without_the_hold());
    eprintln!("slow_cold start-up to 1.5 V into 24 kohm: peak {held:.3} V with the hold, {free:.3} V with its switch shorted");
    assert!(held <= 1.32, "the hold let VOUT reach {held} V");
    assert!(held_final > 1.15, "with the hold VOUT ends at {held_final} V");
    assert!(free > 1.32, "without the hold VOUT peaks at only {free} V, so the case shows nothing");
}

#[test]
fn hold_passes_the_reference_on_a_steady_input() {
    let deck = regulator_deck("steady 1.8 V", 0.0, "VSENSE vout vsense 0\n.control\nset num_threads=1\noptran 1 1 1 0 0 0\nop\nlet held_v = v(xdut.xcore.vrefs) - v(vref)\nprint held_v\n.endc\n.end\n");
    let held = hand_run("steady_reference", &deck)["held_v"];
    eprintln!("VREFS - VREF at a steady 1.8 V: {:.3} uV", held * 1e6);
    assert!(held.abs() < 1e-4, "the hold moves the reference by {held} V on a steady input");
}

#[test]
fn start_up_settling_at_and_just_past_its_bound() {
    assert!(transients::check_startup(30.0, 30.0).is_ok());
    let error = transients::check_startup(30.01, 30.0).unwrap_err().to_string();
    assert!(error.contains("30.01 us"), "{error}");
    assert!(transients::check_startup(f64::INFINITY, 30.0).is_err());
    assert!(transients::check_startup(f64::NAN, 30.0).is_err());
}

// SHARE LOOP
fn share_point(load_a: f64, sigma: f64) -> share_loop::ShareLoop {
    share_loop::ShareLoop { corner: TYPICAL, vin: 1.5, load_a, terms: Vec::new(), r_vg: 1e8, gm_pass: 1e-3, gain_per_imbalance: 1e3, steering_left: 1.0, sigma }
}

#[test]
fn share_loop_just_under_and_at_unity() {
    share_loop::check(&share_point(50e-6, 0.9999 / 3.0)).unwrap();
    let error = share_loop::check(&share_point(50e-6, 1.0001 / 3.0)).unwrap_err().to_string();
    assert!(error.contains("reaches a gain of 1.00 at 3 sigma"), "{error}");
    assert!(share_loop::check(&share_point(50e-6, f64::NAN)).is_err());
}

#[test]
fn share_loop_worst_is_the_greatest_in_either_order() {
    let (small, large) = (share_point(0.0, 2.0), share_point(1e-3, 5.0));
    for points in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
        assert_eq!(share_loop::worst(&points).unwrap().load_a, 1e-3);
    }
    assert!(share_loop::worst(&[small.clone(), share_point(50e-6, f64::NAN)]).is_err());
    assert!(share_loop::worst(&[]).is_err());
}

#[test]
fn share_loop_spread_of_one_pair_by_hand() {
    // 10 um by 1 um at gm/ID 20: the threshold spreads by sqrt(2) 7 mV / sqrt(10) = 3.130 mV,
    // 6.261 % of current, and the current factor by sqrt(2) 0.5 % / sqrt(10) = 0.2236 %, so
    // 6.265 % in all.
    let device = mesquite::sizing::MosSizing { w_um: 10.0, l_um: 1.0, fingers: 1 };
    let spread = share_loop::pair_spread(20.0, device, share_loop::NMOS_THRESHOLD_V_UM, share_loop::NMOS_FACTOR_UM);
    assert!((spread - 0.06265).abs() < 2e-5, "{spread}");
}

#[test]
fn share_loop_mismatch_is_the_kits() {
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let path = format!("{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
    let value = |name: &str| -> f64 {
        let line = text.lines().find(|l| l.split_whitespace().nth(1) == Some(name)).unwrap_or_else(|| panic!("no {name} in {path}"));
        line.split('=').nth(1).unwrap().trim().parse().unwrap()
    };
    assert_eq!(value("sg13g2_hv_nmos_delvto_mm"), share_loop::NMOS_THRESHOLD_V_UM);
    assert_eq!(value("sg13g2_hv_nmos_factuo_mm"), share_loop::NMOS_FACTOR_UM);
    assert_eq!(value("sg13g2_hv_pmos_delvto_mm"), share_loop::PMOS_THRESHOLD_V_UM);
    assert_eq!(value("sg13g2_hv_pmos_factuo_mm"), share_loop::PMOS_FACTOR_UM);
}

#[test]
fn share_loop_predicted_at_every_corner_input_and_load() {
    let points = &solved().prediction.share_loop;
    assert_eq!(points.len(), 3 * 2 * 4);
    assert!(points.iter().all(|p| p.sigma.is_finite() && p.sigma > 0.0 && (p.three_sigma / p.sigma - 3.0).abs() < 1e-2));
}
