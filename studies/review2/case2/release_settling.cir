Load release 1 mA to 50 uA on the regulator macro model with the control section, tt, 27 C, 1.8 V
.lib cornerMOShv.lib mos_tt
.temp 27
.param slow_path=1 zero_hz=3.1k imbalance=0.05
.param cm={5u*0.05/(0.0333*6.2832*zero_hz*10)}

VIN vin 0 1.8
VREF ref 0 0.5

* PASS DEVICE AND OUTPUT
VPASSCURRENT vin pass_source 0
XMP vout vg pass_source vin sg13_hv_pmos w=150u l=0.4u ng=15
CC vout vg 1.5p
CL vout 0 100p

* LOAD RELEASE AT 10 US
* The load stops drawing as VOUT nears 0 V, as a real load does; above 0.15 V it
* is the bench's ideal source
VLOADSET load_set 0 PWL(0 1m 10u 1m 11u 50u)
BLOAD vout 0 I = v(load_set) * tanh(max(v(vout), 0)/0.05)

* DIVIDER
R1 vout fb 700k
R2 fb 0 500k

* FAST PATH
BFAST 0 vg I = (0.1u + i(vpasscurrent)/50)/2 * tanh(20*(v(fb) - v(ref)))

* OUTPUT SWING
BSWING vg 0 I = 1m*(max(v(vg) - v(vin) + 0.2, 0) + min(v(vg) - 0.05, 0))

* IMBALANCE OF THE FAST PATH
* 5 % of the tail pulling VG down; it follows the tail, so it shrinks on the release
BIMBALANCE vg 0 I = imbalance*(0.1u + i(vpasscurrent)/50)

* CONTROL SECTION AND Cm AS IN loop_gain.cir
BCONTROL 0 control I = 0.5u*tanh(10*(v(fb) - v(ref)))
CM control 0 {cm}
RCONTROL control 0 200Meg
BCONTROLCLAMP control 0 I = 1m*(min(v(control) + 0.1, 0) + max(v(control) - 0.35, 0))

* MNX
BMNX 0 vg I = slow_path*1n*exp(v(control)/0.0333)

.control
set num_threads=1
set rndseed=1

* FAST PATH ALONE WITHOUT IMBALANCE, THEN THE ZERO AT 44 KHZ AND AT 3.1 KHZ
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
  reset
  echo "case = $case"
  tran 10n 300u 0 20n
  let mnx_ua = 1e-3*exp(v(control)/0.0333)
  meas tran vout_before_v find v(vout) at=10u
  meas tran mnx_before_ua find mnx_ua at=10u
  meas tran peak_v max v(vout) from=10u to=300u
  meas tran lowest_v min v(vout) from=11u to=300u
  meas tran vg_highest_v max v(vg) from=10u to=300u
  meas tran mnx_at_15us_ua find mnx_ua at=15u
  meas tran mnx_at_30us_ua find mnx_ua at=30u
  meas tran vout_at_20us_v find v(vout) at=20u
  meas tran vout_at_50us_v find v(vout) at=50u
  meas tran vout_at_100us_v find v(vout) at=100u
  meas tran vout_final_v find v(vout) at=300u
  meas tran mnx_final_ua find mnx_ua at=300u
  if $case > 0
    meas tran last_below_1v15_s when v(vout)=1.15 rise=last
    meas tran last_outside_10mv_s when v(vout)=1.19 rise=last
  end
  destroy all
end
.endc
.end
