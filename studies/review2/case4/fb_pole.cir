Loop gain at 1 mA with capacitance at FB and a feed-forward capacitor across R1, macro model, tt, 27 C, 1.8 V
.lib cornerMOShv.lib mos_tt
.temp 27
.param load_current=1m zero_hz=3.1k imbalance=0.05 feedback_cap=0 feedforward_cap=0
.param tail_at_load={0.1u + (load_current + 1u)/50}
.param cm={5u*0.05/(0.0333*6.2832*zero_hz*10)}

VIN vin 0 1.8
VREF ref 0 0.5

* PASS DEVICE AND OUTPUT
VPASSCURRENT vin pass_source 0
XMP vout vg pass_source vin sg13_hv_pmos w=150u l=0.4u ng=15
CC vout vg 1.5p
CL vout 0 100p
ILOAD vout 0 {load_current}

* DIVIDER WITH THE CAPACITANCE AT FB
* FB sees R1 || R2 = 292 kohm; the feed-forward capacitor across R1 cancels the
* pole when R1 x feedforward_cap = R2 x feedback_cap
R1 vout fb 700k
R2 fb 0 500k
CFEEDBACK fb 0 {feedback_cap}
CFEEDFORWARD vout fb {feedforward_cap}

* LOOP BREAK AT THE AMPLIFIER INPUT
* Injected on the amplifier side of FB, so the capacitance stays in the divider's path
VINJECTION amplifier_input fb dc 0 ac 1

* FAST PATH
BFAST 0 vg I = (0.1u + i(vpasscurrent)/50)/2 * tanh(20*(v(amplifier_input) - v(ref)))

* OUTPUT SWING
BSWING vg 0 I = 1m*(max(v(vg) - v(vin) + 0.2, 0) + min(v(vg) - 0.05, 0))

* IMBALANCE OF THE FAST PATH
IIMBALANCE vg 0 {imbalance*tail_at_load}

* CONTROL SECTION, ZERO AT 3.1 KHZ
BCONTROL 0 control I = 0.5u*tanh(10*(v(amplifier_input) - v(ref)))
CM control 0 {cm}
RCONTROL control 0 200Meg
BCONTROLCLAMP control 0 I = 1m*(min(v(control) + 0.1, 0) + max(v(control) - 0.35, 0))

* MNX
BMNX 0 vg I = 1n*exp(v(control)/0.0333)

.control
set num_threads=1
set rndseed=1

* NONE, 0.1 PF, 0.2 PF, THEN EACH WITH 5/7 OF IT ACROSS R1
foreach case 0 1 2 3 4
  if $case = 0
    alterparam feedback_cap = 0
    alterparam feedforward_cap = 0
  end
  if $case = 1
    alterparam feedback_cap = 0.1p
    alterparam feedforward_cap = 0
  end
  if $case = 2
    alterparam feedback_cap = 0.2p
    alterparam feedforward_cap = 0
  end
  if $case = 3
    alterparam feedback_cap = 0.1p
    alterparam feedforward_cap = 0.0714p
  end
  if $case = 4
    alterparam feedback_cap = 0.2p
    alterparam feedforward_cap = 0.1429p
  end
  reset
  echo "case = $case"
  let feedback_cap_pf = 1e12*@cfeedback[capacitance]
  let feedforward_cap_pf = 1e12*@cfeedforward[capacitance]
  echo "feedback_cap_pf = $&feedback_cap_pf"
  echo "feedforward_cap_pf = $&feedforward_cap_pf"
  ac dec 100 1 1e9
  let loop = -v(fb)/v(amplifier_input)
  let loop_db = db(loop)
  let loop_phase_deg = 180/pi*cph(loop)
  meas ac ugf_hz when loop_db=0 cross=last
  meas ac phase_at_ugf_deg find loop_phase_deg at=$&ugf_hz
  let pm_deg = 180 + phase_at_ugf_deg
  echo "pm_deg = $&pm_deg"
  destroy all
end
.endc
.end
