# The regulator at transistor level

The regulator holds VOUT at 1.2 V from an input of 1.5 to 3.3 V, for loads up to 1 mA, with a
100 pF output capacitor and at most 15 uA of quiescent current. A PMOS pass device carries the
load. Two paths drive its gate VG.

- The fast path is a folded cascode with a PMOS input pair. Its cascoded mirror load delivers
  the full gm of the pair at VG, and Cc from VOUT to VG splits the poles.
- The slow path is a two-stage Miller control section. It adds current into the mirror's diode
  through MNX and sets the output's accuracy and its line and load regulation at DC.

A sense finger beside the pass copies a share of the load current into the bias, so that the
tail and the folding sinks follow the load. `mesquite size spec/ldo.toml` sizes the regulator,
and `mesquite netlist` writes it into eight subcircuits in cells/. Every device is a kit
sg13_hv_nmos, sg13_hv_pmos, rhigh or cap_cmim, and no cell holds an ideal element.

## Cells

| cell | ports | content |
| --- | --- | --- |
| ldo | VIN VSS VOUT VSENSE VREF IBIAS | ldo_core and ldo_cout |
| ldo_core | VIN VSS VOUT VSENSE VREF IBIAS | the four cells below, Cc from VOUT to VG, the bias (the IBIAS diode, the sense diode, the sum node of the load-tracking bias with the cap on its share, the cascode biases, the control section's bias, the pull-down's replica and the clamp's bias) and the start-up hold |
| ldo_pass | VIN VG VOUT SENSE | the pass MP and the sense finger MS, drawn |
| ldo_amp | VIN VSS VG FB VREF VOUT D1 PB NB NBC PBC PDB | tail MT, ldo_pair, folding sinks MN1 and MN2, NMOS cascodes, cascoded PMOS mirror MP1 and MP2, the class-AB pull-up MPU with its level shift, and the transient pull-down MPD with its coupling capacitor and source resistor |
| ldo_pair | TAIL INN INP D1 D2 VSS | MD1 and MD2 in common centroid with dummies, drawn |
| ldo_ctrl | VIN VSS FB VREF D1 PC NB IBIAS CLB | the two-stage Miller control section with Cm, MNX and its current limit, and the clamp MCLP of the control output |
| ldo_div | VSENSE FB VSS | seven rhigh units from VSENSE to FB, five to VSS, a dummy at each end, and the capacitor across R1 |
| ldo_cout | VOUT VSS | 13 cap_cmim units |

We draw ldo_core at block level in doc/ldo_core.sch. The four cells are our own symbols, and the
other devices are the kit's, grouped in framed areas by function. The drawing shows no sizes,
because the solver sets them. `make drawing` writes the picture below from the schematic with
xschem. tests/drawing.rs netlists the schematic with xschem and fails on every device, cell or
connection that differs from cells/ldo_core.spice.

![ldo_core at block level](ldo_core.svg)

FB drives MD1, whose branch feeds the mirror's diode, so a rise of VOUT raises VG. The control
section's non-inverting input is FB, and MNX adds current into the same diode. Cc joins VOUT and
VG, and the pull-down's source is coupled to VOUT. The solver reads these four signs from the
subcircuits before it writes anything, and refuses a positive one by the name of its path.

## Solver

The solver evaluates every figure at the nine corners and temperatures of the tables and sizes
from the corner with the least margin.

- **Pass.** The least width that carries 1 mA at 200 mV with VG at 0.1 V, at the corner that
  needs the most, times the width that a floor 0.1 V higher would need over it. The margin
  stays under 1.6 and the half-width design must drop at least 230 mV.
- **Divider.** 7 : 5 from VREF and VOUT in units 1 um wide, long enough that the divider draws at
  most 1.6 uA at its lowest sheet resistance. The capacitor across R1 is the one that flattens
  FB over VSENSE best from 10 kHz to 10 MHz, with each unit's capacitance to its substrate and
  the capacitance at FB.
- **Amplifier and bias.** The pair at gm/ID 20 at 50 uA, current sources at gm/ID 10 and
  cascodes at 15 for the largest current each carries, on the typical tables.
- **Control section.** 0.15 uA at 50 uA, its floor searched so that the doublet sits further
  below the unity-gain frequency at no load than at 50 uA.
- **Loop.** The tail floor and Cc are searched so that the predicted margin is at least 55
  degrees at every corner, both inputs and all four loads, and Cm puts the doublet one decade
  below the unity-gain frequency at 50 uA.
- **Start-up hold.** The detector's PMOS is sized at slow_cold so that the hold lets go of VG in
  the middle of 1.33 to 1.388 V. The solver prints where it lets go at every corner.
- **Checks.** The no-load balance of VG with the pull-down's standing sink at every corner, and
  the pull-down on a line step from 1.3 to 3.3 V at fast_hot.

The start-up hold is armed by the rise of VIN through a 1 pF capacitor, which pulls the gate of
its switch down, and the detector of VIN against VREF disarms it above the threshold. It holds
VG at VIN only while the input climbs below the threshold, and never on a steady or falling
input. A hold that holds on the level alone made the operating point fail at 28 of 36 DC points,
because ngspice's source stepping ramps the input through the held state (studies/hold). The
load-tracking share is capped at 1.5 times its value at 1 mA, because with the pass fully on the
uncapped share pulled the sum node to ground and the operating point failed at slow_cold.

| item | solved value |
| --- | --- |
| pass | 13 fingers of 10 um, L = 0.4 um, beside a 2 um sense finger |
| pair | 8 fingers of 3.6 um each side, L = 2 um |
| control section inputs | 2 fingers of 4 um, L = 1 um, 8 um2 each |
| divider | 12 units of 1 um by 64.4 um, 1.144 Mohm at the typical corner |
| tail | 0.1 uA floor plus 1/50 of the pass current |
| control section | 2 nA floor plus 0.00296 of the pass current |
| Cc, Cm | 5.10 pF, 7.94 pF |
| capacitor across R1 | 160 fF, for 182 fF at FB |
| start-up hold | lets go at 1.357 V at slow_cold, 1.258 V at typical, 1.141 V at ff 85 C |
| pull-down | 80 nA standing, 1 pF coupling, about 500 kohm to VSS |
| output capacitor | 13 units of 7.69 pF |

These come from `mesquite size spec/ldo.toml` at commit d32636c, and `make` at commit 366b0b2
wrote the same sizing.toml. At 366b0b2 the solver took 7.1 and 8.0 s in two runs on one core,
against 1.2 s for the tables on eight workers and 3.1 s on two.

## Simulation set-up

signoff/ldo.toml gives every simulation 100 Gohm from each node to ground (`rshunt`). Without
it, Newton, gmin and source stepping all failed at -20 C, where some nodes are held only by
junction leakage, and 1 Tohm still failed at slow_cold with no load. It adds at most 33 pA to a
node, against the smallest branch current of 2 nA. The operating point by transient is switched
off, because it stopped before the slow nodes had settled, and its figures would have read as a
solved operating point.

## Measured on the schematic

`signoff sim signoff/ldo.toml dc dropout line --schematic` at commit d32636c gave these figures,
and the sign-off run of `make` at commit 366b0b2 gave the same to the printed digits. The
mismatch columns are 30 fixed-seed samples at the typical corner.

| figure | typical | slow_cold | fast_hot | over mismatch | limit |
| --- | --- | --- | --- | --- | --- |
| VOUT at 50 uA and 1 mA, 1.5 and 3.3 V (V) | 1.2001 | 1.2001 | 1.2000 to 1.2001 | 1.1896 to 1.2148 | 1.15 to 1.25 |
| VOUT at no load (V) | 1.2000 | 1.2000 to 1.2001 | 1.2000 | 1.1899 to 1.2137 at 3.3 V | 1.15 to 1.25 |
| dropout at 1 mA (mV) | 128.7 | 153.2 | 113.2 | 124.1 to 133.5 | at most 200 |
| quiescent current, 1.5 and 3.3 V (uA) | 3.17, 3.29 | 2.79, 2.92 | 3.85, 3.97 | 3.16 to 3.39 at 3.3 V | at most 15 |
| line regulation at 1 mA (mV/V) | 0.0063 | 0.0091 | 0.0045 | 0.0051 to 0.034 | at most 15 |

The solver predicted a dropout of 138.5, 165.2 and 117.8 mV and a quiescent current of 3.21,
2.87 and 3.85 uA at the three corners, each at the corner's own input. Its dropout takes VG at
0.1 V, and the amplifier pulls VG lower than that, so the measured dropout is smaller. At 1 mA
the input gives 74 to 80 uA beside the load, most of it to the load-tracking bias, which no row
limits.

## Benches

Each bench is a plain ngspice deck in benches/ that instantiates ldo, takes VREF (0.5 V) and
IBIAS (1 uA) from ideal sources, and prints its figures as "name = value". Every bench but the
loop ties VSENSE to VOUT with a 0 V source. The transients start from the operating point and
end 10 us after their last edge.

| bench | conditions | figures |
| --- | --- | --- |
| dc | {vdd}, {iload} | vout_v, iq_ua |
| dropout | VIN swept down from 1.5 V in 1 mV steps at {iload} | dropout_mv |
| line | VIN swept from 1.5 to 3.3 V at {iload} | line_mv_per_v |
| load_step | 50 uA to 1 mA from 2 to 3 us, back from 13 to 14 us, run to 24 us | undershoot_mv (VOUT at 2 us less its least value up to 13 us), peak_v and release_min_v (13 to 24 us) |
| line_step | VIN from {vdd} down to 1.3 V in 10 us, 1.3 to 3.3 V from 20 to 21 us, back from 31 to 32 us, run to 42 us, at {iload} | vout_start_v (at 20 us), peak_v (20 to 42 us), dip_v (31 to 42 us) |
| startup | VIN from 0 to {vdd} in 10 us, the bias current 1 uA times VIN over {vdd}, {rload}, run to 50 us | peak_v, settle_us (from the start of the ramp until VOUT stays within 1.15 to 1.25 V) |
| loop | double injection between VOUT and VSENSE, 0.1 Hz to 1 GHz at 20 points a decade, {vdd}, {iload} | gain_db and dc_phase_deg (at 0.1 Hz), pm_deg (least over every unity-gain crossing), ugf_hz (first crossing), crossings |
| psrr | 1 V of ripple on VIN at 20 MHz, {iload} | psrr_db |

The loop bench replaces the VSENSE source by a 0 V probe with AC on it, and injects an AC
current at VSENSE in a second run. It takes the loop gain from the two runs by Middlebrook's
null double injection, so the loading on both sides of the probe is counted. The phase runs on
from 0.1 Hz without jumps, so a loop whose phase passes -180 degrees before it crosses reads a
negative margin. A margin over 180 degrees is taken a whole turn down, because at 18 of the 24
corner points the gain at 0.1 Hz is negative and the phase starts half a turn away. Such a loop
is not a plain negative loop at DC, and its margin at the crossing is a reading of the Bode plot
only.

A start-up that is still outside the window at 50 us prints no settle_us, and the run gives no
figure.

## Dynamics on the schematic

`signoff run signoff/ldo.toml` at commit 445c54c gave these figures on the schematic, each the
same as `signoff sim ... --schematic` at adc0c6a and as the sign-off run of `make` at 366b0b2. Two values in a cell are at 1.5 and 3.3 V, or
at 50 uA and 1 mA for the line step and the PSRR. The mismatch column is 30 samples at the
typical corner and its 1.8 V.

| figure | typical | slow_cold | fast_hot | over mismatch | limit |
| --- | --- | --- | --- | --- | --- |
| undershoot (mV) | 150.2, 145.0 | 143.9, 138.5 | 159.9, 154.6 | 143.9 to 153.3 | at most 200 |
| peak after the release (V) | 1.383, 1.370 | 1.380, 1.366 | 1.390, 1.377 | 1.363 to 1.395 | at most 1.32, missed |
| least VOUT after the release (V) | 1.155, 1.160 | 1.158, 1.163 | 1.151, 1.157 | 1.142 to 1.173 | at least 1.15 |
| VOUT before the line step (V) | 1.220, 1.168 | 1.210, 1.127 | 1.252, 1.186 | | |
| line-step peak (V) | 2.595, 1.768 | 2.610, 1.755 | 2.622, 1.796 | | at most 1.32, missed |
| line-step dip (V) | 0.014, 0.625 | 0.090, 0.602 | 0.027, 0.632 | | at least 1.05, missed |
| phase margin, 50 uA to 1 mA (deg) | 80.0 to 84.2 | 80.9 to 86.7 | 79.3 to 82.0 | 78.2 to 85.3 | at least 45 |
| phase margin, no load (deg) | 76.8, 77.0 | 76.7, 76.1 | 76.5, 76.9 | | at least 45 |
| start-up peak, 1.2 kohm (V) | 1.268, 1.327 | 1.262, 1.315 | 1.277, 1.344 | | at most 1.32, missed |
| start-up peak, 24 kohm (V) | 1.250, 1.701 | 1.240, 1.730 | 1.258, 1.674 | | at most 1.32, missed |
| start-up settling, 1.2 kohm (us) | 30.2, 9.5 | 42.0, 9.5 | 19.3, 9.5 | | at most 30, missed |
| start-up settling, 24 kohm (us) | 41.0, 13.6 | 45.8, 14.3 | 38.1, 13.1 | | at most 30, missed |
| PSRR at 20 MHz (dB) | 24.9, 9.6 | 25.2, 9.9 | 24.7, 9.1 | | at least 20, stretch, missed |

Every loop point has one unity-gain crossing. The least VOUT after the release meets its row at
the corners by 1.3 mV at fast_hot and 1.5 V, and falls to 1.142 V in one mismatch sample, which
no row judges. Node currents read from runs of the same cells at commit 9d1712a explain the
misses. We did not trace them again.

- The class-AB pull-up MPU never conducts, because its level shift leaves its gate within a few
  millivolts of VIN. After a release only the mirror pulls VG up, and the load-tracking share
  collapses before VG has risen.
- Cc ties VG to VOUT. On a 2 V/us input edge VOUT stands still, so VG follows VIN only if
  Cc x 2 V/us, 10 uA at 5.1 pF, flows into it. The same tie passes about 0.9 of the input ripple
  to the gate of the pass at 20 MHz.
- After the start-up hold lets go, no current flows into VG while VIN still rises.

The misses stand in signoff/pending with their worst figures until the gate drive is redrawn.

## Predictions beside the benches

build/ldo/prediction.toml holds every corner at 1.5 V, at 3.3 V and at its own input, each at no
load, 50 uA, 200 uA and 1 mA, because the loop and quiescent rows are run at 1.5 and 3.3 V at
every corner. `mesquite compare` reads it after `signoff run` beside report.json, the values
table that signoff leaves next to it and the loop runs' logs, and holds each predicted dropout,
quiescent current, phase margin and unity-gain frequency within a factor of 1.5 of ngspice's. A
pair beyond the factor fails, unless a row `build:part:compare` or `build:part:compare:FIGURE`
of signoff/pending lists it, and a listing row with no miss under it fails too. A missing or
garbled input is an error that no row excuses.

`mesquite compare` after the sign-off run at commit 445c54c, with the prediction of `mesquite
size` at the same commit, gave these ratios of simulated over predicted. `make compare` after
`make` at commit 366b0b2 gave the same.

| figure | pairs | least ratio | greatest ratio | beyond 1.5 |
| --- | --- | --- | --- | --- |
| dropout | 3 | 0.927 | 0.961 | none |
| quiescent current | 6 | 0.974 | 1.029 | none |
| phase margin | 24 | 1.034 | 1.388 | none |
| unity-gain frequency | 24 | 0.444 | 0.951 | 15, listed |

The solver puts the unity-gain frequency 1.52 to 2.25 times above the loop bench at every
no-load and every slow_cold point and at 1 mA but for fast_hot at 3.3 V. Its undershoot of 117
to 135 mV sits below the measured 138 to 160 mV, and its release and start-up peaks of 1.200 V
leave out what makes them miss, so those charge-model figures are printed but not compared.

## Run times

We timed one run of each transient bench and of the loop bench on one thread, from the run
folders of the sign-off run at commit 445c54c, once on the schematic and once with ldo_pass
(with its wiring resistance) and ldo_pair as `signoff extract` gives them. The other cells are
not drawn yet, so a fully extracted regulator is not timed.

| bench | point | schematic | extracted pass and pair | runs in a sign-off |
| --- | --- | --- | --- | --- |
| load_step | typical, 1.5 V | 2.7 s | 5.7 s | 6 and 30 mismatch |
| line_step | typical, 1 mA | 4.5 s | 5.7 s | 6 |
| startup | typical, 24 kohm, 3.3 V | 3.3 s | 3.5 s | 12 |
| loop | typical, 1 mA, 1.5 V | 3.3 s | 4.3 s | 24 and 60 mismatch |

On two cores (`taskset -c 0,1`, a fresh clone at commit 061c575 with an empty HOME) CI took
673 s in all. Its spec group took 397 s for about 380 runs, against 183 s for the three DC
benches alone in the same kind of run at commit b39bb69, and the faults took 125 s. The same kind
of run at commit 4717974, whose code is that of 366b0b2, took 796 s, with 460 s in the spec group
and 152 s in the faults.

If every run of a fully extracted regulator takes three times as long as on the schematic, which
is more than the 1.1 to 2.1 times seen with two cells extracted and is an assumption, not a
measurement, the spec group of the run at 061c575 grows to about 20 minutes and the faults to
about 6, so CI stays near 35 minutes with the layouts' DRC, LVS and extraction added. From the
run at 4717974 the same assumption gives about 23 minutes for the spec group and 8 for the
faults, and CI near 40 minutes.

## Not built yet

- The layouts of every cell but ldo_pass and ldo_pair.
