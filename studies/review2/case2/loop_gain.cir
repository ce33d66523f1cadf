Loop gain of the regulator macro model, fast path and slow path through the control section, tt, 27 C, 1.8 V
.lib cornerMOShv.lib mos_tt
.temp 27
.param load_current=0 slow_path=1 zero_hz=3.1k imbalance=0.05
.param tail_at_load={0.1u + (load_current + 1u)/50}

* Cm that puts the doublet zero gmc gmX/(Cm gm(MD)) at zero_hz, with gmc = 5 uS,
* gmX = 5 % of the tail / nUT and gm(MD) = 10 x tail; the tail cancels
.param cm={5u*0.05/(0.0333*6.2832*zero_hz*10)}

VIN vin 0 1.8
VREF ref 0 0.5

* PASS DEVICE AND OUTPUT
VPASSCURRENT vin pass_source 0
XMP vout vg pass_source vin sg13_hv_pmos w=150u l=0.4u ng=15
CC vout vg 1.5p
CL vout 0 100p
ILOAD vout 0 {load_current}

* DIVIDER
R1 vout fb 700k
R2 fb 0 500k

* LOOP BREAK AT THE AMPLIFIER INPUT
* The amplifier inputs draw no current, so a series voltage injection gives the
* loop gain exactly as -v(fb)/v(amplifier_input) with the loop closed at DC
VINJECTION amplifier_input fb dc 0 ac 1

* FAST PATH
* The plan's error amplifier: tail of 0.1 uA plus 1/50 of the pass current
BFAST 0 vg I = (0.1u + i(vpasscurrent)/50)/2 * tanh(20*(v(amplifier_input) - v(ref)))

* OUTPUT SWING
* VG stays between 0.05 V and VIN - 0.2 V, the plan's swing of the folded cascode
BSWING vg 0 I = 1m*(max(v(vg) - v(vin) + 0.2, 0) + min(v(vg) - 0.05, 0))

* IMBALANCE OF THE FAST PATH
* 5 % of the tail pulling VG down, held at its operating value so that it adds no
* local loop through the tail in the small-signal analysis
IIMBALANCE vg 0 {imbalance*tail_at_load}

* CONTROL SECTION
* Two-stage Miller amplifier as an integrator on Cm: first stage 0.5 uA at gm/ID 20,
* 60 dB at DC, output clamped
BCONTROL 0 control I = 0.5u*tanh(10*(v(amplifier_input) - v(ref)))
CM control 0 {cm}
RCONTROL control 0 200Meg
BCONTROLCLAMP control 0 I = 1m*(min(v(control) + 0.1, 0) + max(v(control) - 0.35, 0))

* MNX
* Weak inversion, 1 nA at 0 V and nUT = 33 mV, adding its current to VG through
* the mirror; its gm follows the correction it carries
BMNX 0 vg I = slow_path*1n*exp(v(control)/0.0333)

.control
set num_threads=1
set rndseed=1

* FAST PATH ALONE WITHOUT IMBALANCE, THEN THE ZERO A DECADE BELOW THE 50 UA AND THE NO-LOAD CROSSINGS
foreach case 0 1 2
  if $case = 0
    alterparam slow_path = 0
    alterparam imbalance = 0
  end
  if $case = 1
    alterparam slow_path = 1
    alterparam imbalance = 0.05
    alterparam zero_hz = 44e3
  end
  if $case = 2
    alterparam slow_path = 1
    alterparam imbalance = 0.05
    alterparam zero_hz = 3.1e3
  end
  foreach load 0 50e-6 1e-3
    alterparam load_current = $load
    reset
    echo "case = $case"
    echo "load_a = $load"
    op
    let tail_ua = 0.1 + 1e6*i(vpasscurrent)/50
    let mnx_ua = 1e-3*exp(v(control)/0.0333)
    echo "tail_ua = $&tail_ua"
    if $case > 0
      let zero_at_load_hz = 5u*(mnx_ua/0.0333)/(6.2832*@cm[capacitance]*10*tail_ua)
      echo "mnx_ua = $&mnx_ua"
      echo "zero_at_load_hz = $&zero_at_load_hz"
    end
    ac dec 50 0.1 1e9
    let loop = -v(fb)/v(amplifier_input)
    let loop_db = db(loop)
    let loop_phase_deg = 180/pi*cph(loop)
    meas ac ugf_hz when loop_db=0 cross=last
    meas ac phase_at_ugf_deg find loop_phase_deg at=$&ugf_hz
    let pm_deg = 180 + phase_at_ugf_deg
    echo "pm_deg = $&pm_deg"
    destroy all
  end
end
.endc
.end
