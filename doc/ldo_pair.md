# ldo_pair, the input pair of the error amplifier

ldo_pair is the PMOS input pair of the fast-path error amplifier in the implant LDO, the regulator
built after "A Design of Telemetry System for Small Animals", section III.B.2. MD1 takes FB on INN
and feeds the folding node F1, whose branch ends at the diode of the mirror load. MD2 takes VREF on
INP and feeds F2, whose branch drives VG. `mesquite layout` draws the cell, and `mesquite netlist`
writes its subcircuit, cells/ldo_pair.spice, from the drawn sizes.

The tail follows the load. The solver gives it a floor of 0.1 uA and a fiftieth of the pass
current on top, about 1.1 uA at a 50 uA load. We study the pair at a 1 uA tail, 0.5 uA in each
device, with INP at VREF = 0.5 V. An offset at the input reaches VOUT multiplied by
VOUT/VREF = 1.2/0.5 = 2.4.

## Ports

| port | net in the regulator | inside the cell |
| --- | --- | --- |
| TAIL | tail current, 0.1 uA plus a fiftieth of the pass current | sources and bulks of MD1 and MD2, every terminal of the dummies, n-tap guard ring |
| INN | FB | gate of MD1 |
| INP | VREF, 0.5 V | gate of MD2 |
| D1 | F1, folded into the diode side of the mirror load | drain of MD1 |
| D2 | F2, folded into the output side, VG | drain of MD2 |
| VSS | ground | p-tap ring only, no device terminal |

## Sizes

| device | d g s b | type | w | l | ng | finger width | gate area |
| --- | --- | --- | --- | --- | --- | --- | --- |
| MD1 | D1 INN TAIL TAIL | sg13_hv_pmos | 28.8 um | 2 um | 8 | 3.6 um | 57.6 um2 |
| MD2 | D2 INP TAIL TAIL | sg13_hv_pmos | 28.8 um | 2 um | 8 | 3.6 um | 57.6 um2 |
| MDUMMY1 to MDUMMY4 | all on TAIL | sg13_hv_pmos | 7.2 um | 2 um | 2 | 3.6 um | 14.4 um2 each |

The sizes are those of cells/ldo_pair.spice and of the solver's build/ldo/sizing.toml. Each of
MD1 and MD2 is drawn as four units of two 3.6 um fingers. The upper row reads dummy, A, B, B, A,
dummy. The lower row is the upper one turned by 180 degrees with A and B exchanged, so the
rows read ABBA over BAAB and both devices share one centroid. The four dummy units close the ends
of the rows.

## Layout

The two rows share one diffusion each, twelve gates of 2 um on a 2.38 um pitch. Every unit has
its drain strip between its two gates, and its source strips are shared with the neighbours, so
all source strips sit on TAIL. A poly bar above the upper row, and below the lower row, joins the
two gates of a unit and carries its gate contact.

- Sources run outward on Metal1 into the n-tap ring, which is TAIL.
- Drains run inward on Metal1 to four Metal2 tracks in the channel between the rows. The upper
  row reaches the two upper tracks and the lower row the two lower ones, so no stripe crosses a
  stripe of the other row. A Metal1 jumper at the left joins the two D1 tracks, and its turned
  copy at the right joins the two D2 tracks.
- Gates rise on Metal1 to two Metal2 tracks above the upper row and two below the lower row.
  A riser at the left joins the two INN tracks, and its turned copy at the right the two INP
  tracks.
- The upper half of the routing is drawn once and turned by 180 degrees about the centre of the
  cell, with D1 and D2, and INN and INP, exchanged. Both sides therefore carry the same wire and
  the same crossings.

The pair sits in one n-well, tied to TAIL by a closed n-tap guard ring contacted on all four
sides. A p-tap ring outside the well ties the substrate to VSS. Thick oxide covers the cell.

Our tests (tests/pair_layout.rs) trace each labelled net through Metal2, Via1 and Metal1 down to
its contacts. They read the unit order back from the drawn connectivity as DABBAD over DBAABD,
find the gate centroids of MD1 and MD2 equal, and find the wire of D1 equal to that of D2, and of
INN equal to that of INP, within one 5 nm grid step. A track made two grid steps longer on either
side is caught.

### Guard-ring check

checks/guard_ring.py reads the GDS with KLayout and fails with a message when the n-tap ring around
the pair's PMOS gates is missing, open, outside the pair's well or without a contact. It exits 2
when it cannot read the file or the cell. `make guard-ring` runs it on ldo_pair before every
sign-off run, and the fault `guard_ring_missing` in signoff/ldo.toml drops the ring from the
generator and expects the check to print "no n-tap guard ring". tests/guard_ring.rs runs the check
on the drawn pair, on a ring with one gap, on a pair without a ring, on a ring outside the well, on
a ring without contacts, on a pair split over two wells, on a cell without PMOS gates, on a missing
file, on a cut and a garbled file, and on a file without the cell.

### Sign-off figures

| figure | value |
| --- | --- |
| ldo_pair.area_um2 | 631.54 |
| ldo_pair.wiring_fF | 70.95 |

Both come from `signoff run signoff/ldo.toml` in `make` at commit 366b0b2, where DRC, LVS and
extraction of ldo_pair passed and netgen matched MD1 and MD2 with the four dummies dropped. The
bounding box of build/gds/ldo_pair.gds from the same run, read with KLayout, is 35.4 um by
17.84 um.

Summed over the capacitors of the extracted netlist of the same run
(build/signoff/ldo/netlists/ldo_pair.spice), D1 and D2 carry 21.64 fF each and INN and INP
31.33 fF each. The TAIL pad on the top side of the ring has an unlabelled twin on the bottom
side for this reason. We drew a throw-away copy of commit 366b0b2 without the twin and extracted
it with `signoff run signoff/ldo.toml --only pex`. There INP read 31.33 fF against 30.99 fF on
INN.

## Operating point

We take gm/ID from one device of the pair at 0.5 uA, tt, 27 C, with source and bulk at 1.5 V
and the drain tied to the gate. The deck reads gm through the inner PSP instance,
`@n.xm1.nsg13_hv_pmos[gm]`. The figures come from `make -C studies/pair_offset gm_over_id`, which
writes build/studies/pair_offset/gm_over_id.log.

| quantity | value |
| --- | --- |
| ID | 0.500 uA |
| gm | 10.19 uS |
| gm/ID | 20.38 1/V |
| source-gate voltage | 0.631 V |
| threshold (PSP vth) | 0.680 V |

These are from the run at commit 2022fe0, whose deck holds the drawn width of 28.8 um. The gate
sits 49 mV short of the threshold, so the pair works near weak inversion.

## Mismatch model of the kit

cornerMOShv.lib holds a mismatch twin of each of the five corners, named with a `_mismatch` suffix.
`mos_tt_mismatch` sets the same typical parameters as `mos_tt` and then includes
sg13g2_moshv_mismatch.lib for the parameters and sg13g2_moshv_mod_mismatch.lib for the
subcircuits that apply them. The switch `mm_ok` is 1 by default, so every instance draws its own
values.

| parameter | draw per instance | sg13_hv_pmos value |
| --- | --- | --- |
| delvto | agauss, mean 0, sigma delvto_mm / sqrt(m w l), w l in um2 | delvto_mm = 4.5 mV |
| factuo | agauss, mean 1, sigma factuo_mm / sqrt(m w l), w l in um2 | factuo_mm = 0.004 |
| w | agauss, mean w, sigma dw_mm, not scaled by area | dw_mm = 3 nm |
| l | agauss, mean l, sigma dl_mm, not scaled by area | dl_mm = 3 nm |

The third argument of every agauss is 1, so the sigma of each draw equals its second argument.
The instance parameter w is the total width of all eight fingers, so the area is 28.8 um times
2 um, 57.6 um2, with m = 1. factuo scales the mobility and so the current factor. MD1 and MD2 draw
independently, so the pair difference of each parameter is sqrt(2) times the sigma of one device.

## Hand calculation

The input-referred offset has a threshold term and a current-factor term. The current-factor term
is the relative current difference divided by gm/ID. The two draws are independent, so the terms
add as the root of the sum of their squares.

| term | one device | pair difference | at the input |
| --- | --- | --- | --- |
| threshold, delvto | 4.5 mV / sqrt(57.6) = 0.593 mV | 0.839 mV | 0.839 mV |
| current factor, factuo | 0.004 / sqrt(57.6) = 527 ppm | 745 ppm | 745 ppm / 20.38 1/V = 37 uV |
| sum of both | | | 0.839 mV |
| at VOUT, times 2.4 | | | 2.01 mV |

The threshold term carries the offset. The current-factor term adds 0.1 % to the sum.

The hand calculation leaves out the variation of w and l. We estimate its size with ID taken as
proportional to W/L.

- 3 nm on L = 2 um is 1500 ppm of current per device and 2120 ppm for the pair. Divided by gm/ID
  that is 104 uV at the input.
- 3 nm on the total W of 28.8 um is 104 ppm per device and 147 ppm for the pair, 7 uV at the
  input.
- With both in, the sum rises from 0.839 mV to 0.846 mV, under 1 %.

The Monte Carlo below keeps the w and l draws in.

## Monte Carlo of the pair alone

The deck is studies/pair_offset/pair_offset.cir, and studies/pair_offset/Makefile runs it.

- ldo_pair comes from cells/ldo_pair.spice, copied beside each deck, on `mos_tt_mismatch` at
  27 C.
- An ideal 1 uA source feeds TAIL, and INP sits at 0.5 V.
- Voltage sources hold both drains at 0.5 V, so VDS equals VGS as in the gm/ID run.
- A behavioural source drives INN until the two drain currents are equal, with 1 mV per pA of
  difference near balance. The offset is V(INN) minus V(INP) at balance.
- The loop leaves at most 2.7 pA between the drains over all 1000 seeds, which is 0.3 uV at the
  input.
- Each seed is one ngspice run with one thread in its own folder under
  build/studies/pair_offset, with the kit's .spiceinit beside the deck and `set rndseed=N`.
- The circuit is parsed before the control block runs, so the deck follows `set rndseed=N` with
  `setseed` and `mc_source` to draw the circuit again from that seed.
- statistics.awk gathers the seed logs into offset_SAMPLES.log. SAMPLES sets the count of seeds,
  1 to 200 by default.

A clean rerun of the 200 seeds at the same commit gave the same figures, and the 1000-seed run reuses seeds 1 to 200.

| figure | hand calculation | Monte Carlo, 200 seeds | Monte Carlo, 1000 seeds |
| --- | --- | --- | --- |
| offset sigma at the input | 0.839 mV | 0.808 mV | 0.843 mV |
| ratio to the hand calculation | 1 | 0.963 | 1.004 |
| offset sigma at VOUT | 2.01 mV | 1.94 mV | 2.02 mV |
| mean offset at the input | 0 | 51 uV | 7 uV |
| pair difference of the drawn delvto | 0.839 mV | 0.798 mV | 0.828 mV |

Both runs were made at commit 366b0b2, on the 28.8 um pair of cells/ldo_pair.spice.

| run | command | log |
| --- | --- | --- |
| 200 seeds | `make -C studies/pair_offset -j4 offset` | build/studies/pair_offset/offset_200.log |
| 1000 seeds | `make -C studies/pair_offset -j4 SAMPLES=1000 offset` | build/studies/pair_offset/offset_1000.log |

The 200-seed sigma lies 3.7 % below the hand calculation, inside the 20 % that we allow. A sigma
taken from 200 samples has a standard error of about 5 %. The 200 draws themselves came out with
a delvto difference 4.8 % below the model's 0.839 mV, which accounts for the shortfall. Over 1000
seeds the simulated sigma lies within 0.4 % of the hand calculation. The mean stays within one
standard error of zero in both runs, since the netlist holds no systematic difference between MD1
and MD2.

These figures come from the netlist of the drawn sizes and the kit's mismatch model. Gradients,
stress and well proximity in the real layout lie outside that model and outside these figures.

## Budget line for the worst of 30 samples

The `_mc` rows of the specification judge 30 fixed-seed samples at the typical corner. The worst
of 30 samples is expected near 2.5 sigma. The output window of 1.15 to 1.25 V leaves 50 mV on each
side of 1.2 V.

| source | sigma at VOUT | worst of 30, 2.5 sigma | half of the window | share |
| --- | --- | --- | --- | --- |
| ldo_pair offset, hand calculation | 2.01 mV | 5.0 mV | 50 mV | 10 % |
| ldo_pair offset, Monte Carlo of 200 seeds | 1.94 mV | 4.9 mV | 50 mV | 10 % |

This line is the share of the pair alone. The reference, the divider, the folding sinks, the
mirror load and the control section take their own shares, and this note makes no claim that the
regulator holds its window.
