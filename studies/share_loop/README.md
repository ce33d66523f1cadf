# Share loop

The sense finger MS in ldo_pass copies a share of the pass current into ldo_bias, so the tail MT and the folding sinks MN1 and MN2 of ldo_amp follow the load. With mismatch, a change of the pass current becomes a current at VG. That is an inner loop of gain L inside the outer loop. This study measures L, checks that the cells keep one DC state, and looks at the wind-up of the control section, the slow load ramp and the start-up over mismatch.

It runs three kinds of cells, which it calls variants.

- `committed` reads the cells in cells/, now those of commit bf01bdf. Their slow path has a steering pair, MNX and MNY in ldo_ctrl, that turns a sink following the tail between S1 and S2 of the mirror. A copy of the pull-down sits at the diode (MPDD and RPDD in ldo_amp), SREF in ldo_bias sets the gate of MNY, and the control inputs are larger.
- `before` reads the cells of commit 8ebd8a2 from git, where MNX alone sinks from the diode D1. These are the cells that the earlier runs of this study called committed.
- `v1` to `v8` are attempts, each a sed script on the cells of `before`.

## Running it

`make -C studies/share_loop all` runs four parts in turn, each also a target of its own. VARIANTS chooses the variants that a part runs, all of committed, before and v1 to v8 unless set, for example `make -C studies/share_loop all JOBS=3 VARIANTS="committed before"`. The variant before and the attempts need commit 8ebd8a2 in the checkout, and the study stops if git cannot show it.

- `gain` measures L and the phase margin over samples 1 to 30 and nominal, at 1.8 V with 50 uA and 1 mA, and at 1.5 V and 3.3 V with 50 uA.
- `stability` runs each variant at 1.8 V, 50 uA and 1 mA, samples 1 to 30. It takes the operating point, DC sweeps of the load (0 to 1 mA) and of VIN (1.5 to 3.3 V), each up and back down, and four forced starts. Each start holds VOUT or VG at VSS or at VIN through a conductance of 1 S from 10 to 30 us, lets go and runs to 3 ms, with the load as the resistor that draws the same current at 1.2 V. The conductance comes on over 10 to 11 us and goes off over 30 to 31 us, a decade every 77 ns, and the transient integrates by Gear. A sample passes when every start ends within 1 mV of the operating point and every pair of sweeps agrees within 1 mV. A start whose VOUT at 9 us, before the hold, stands more than 0.1 mV from the operating point fails, since its end would then be compared with a point it never started from.
- `windup` runs, for each variant, operating points at 1.5 V and 3.3 V with no load and 1 mA, and reads the current of MNX, CTRL and O1. It also runs benches/load_ramp.sp at both inputs.
- `startup` runs benches/startup.sp on each variant as signoff's item startup_settle_us_mc runs it, at 1.5 V into 24 kohm, samples 1 to 30, with the bench's own measures. Its run folders add `optran 1 1 1 0 0 0` to the kit's .spiceinit, as the [spice] section of signoff's configuration does, so that the operating point by transient stays off.

All runs are at typical and 27 C, and sample N takes seed N. At most JOBS runs go at once (3 unless set), one thread each. Runs go to build/studies/share_loop, one folder per run with the kit's .spiceinit beside its deck. Each part writes its figures only for the variants of its last run. The tables go to stdout and to gain.txt, stability.txt, windup.txt and startup.txt there. Per-sample values go to gain_samples.txt, windup_samples.txt and startup_samples.txt. The per-sample table of stability is in stability.txt. A run that ngspice ends with a status other than 0, or that leaves a value unprinted, counts as failed and gives no figure to any table.

Each attempt is a sed script in attempts/, applied to a copy of the concatenated cells of `before`. The scripts do not match the committed cells, whose ports and sizes changed. Every line of a script must change the netlist, or the study stops. open.sed edits the line of MS in ldo_pass, which is the same in both commits, and it matches both cell sets.

| Attempt | Change from the cells of before |
|---|---|
| v1 | MC1, MC2 at 16u/2u; MCN1, MCN2 at 8u/8u ng=2 |
| v2 | v1, with XMPPDB at 10.6u/4u ng=2 and XMNXF at 9.2u/4u ng=2 |
| v3 | v1, with the gates of MPC1 and MPC2 at VSS |
| v4 | v1, with a PMOS clamp XMCLO on O1, 1u/4u |
| v5 | v1, with MNY from VG to XS, its gate at an ideal 0.7 V |
| v6 | the tail floor at 0.2 uA, XMNF at 2.2u/4u |
| v7 | v1, with the tail floor at 0.4 uA, XMNF at 4.4u/4u |
| v8 | the solver's own sizing with the tail floor at 0.2 uA and the control inputs and mirror of v1 |

The ideal source of v5 belongs to this study only and never goes into a cell. The steering device of v5 runs from VG, while the committed pair runs from S2 with its gate at SREF. v4 and v5 add a device, which changes the draws of the other devices under the same seed. In a one-off check at seed 5, a dummy PMOS added to ldo_ctrl moved the current of MNX from 70 nA to 92 nA. Their samples are therefore not the samples of before device for device. The same holds between committed and before, whose cells differ in their devices.

## How we measure L

T(0) is the loop gain at 0.1 Hz from benches/loop.sp. We take it as negative where |dc_phase_deg| > 90. T_open(0) is the same bench on a copy of the cells where open.sed opens the share path. In that copy, MS drains into a 0 V source at a copy of SENSE, and its current reaches SENSE only through a pole at 16 uHz. The operating point does not change. We take L = 1 - T_open(0)/T(0), so L above 1 turns T(0) negative. The sd is the sample standard deviation over the 30 samples.

The control section integrates at low frequency, and in the committed cells |T(0)| at 0.1 Hz lies between 4.3e5 and 1.5e9 over all cases of our run. Its phase there is no longer always within a few degrees of 0 or 180 degrees. We checked that the reading by sign still holds in two ways.

- gain_samples.txt gives the phase of T(0) and of T_open(0) and L from the complex ratio of the two. Over every case of our run, the real part of that L stands within 0.008 of the L read by sign, and its imaginary part is at most 0.66, beside an L of 50.9.
- The phase of T(0) at 1.8 V lies within 11.3 degrees of 0 or 180 degrees at 50 uA in both cell sets. At 1 mA it lies within 42.2 degrees for committed and within 29.3 degrees for before, both in sample 13. We ran the loop bench on the closed loop of four samples once, with its sweeps starting at 1 uHz (committed at 50 uA, samples 13 and 17, and at 1 mA, sample 13, and before at 1 mA, sample 13). At 1 uHz each phase stood within 0.001 degrees of 0 or 180 degrees, on the side that the reading at 0.1 Hz gave.

The sign reading therefore holds and we left it as it was. The magnitude at 0.1 Hz is not quite the DC gain where the phase lags most. At 1 uHz, |T| of committed at 1 mA, sample 13, stood 2.6 dB above its value at 0.1 Hz, and that of before at 1 mA, sample 13, 1.2 dB above. The open copy cannot be read much below 0.1 Hz, since its share path begins to close toward its pole at 16 uHz, so L stays the figure at 0.1 Hz.

## Results

### Runs

The rows of committed and before come from our runs of the parts with VARIANTS="committed before", in a checkout whose cells and benches are those of commit bf01bdf. The rows of the attempts come from the earlier runs on the cells of 8ebd8a2, which did not change, and we did not rerun them.

| Run | Command | Commit of the cells | Runs | Seconds |
|---|---|---|---|---|
| G2 | `make -C studies/share_loop gain JOBS=3 VARIANTS="committed before"` | bf01bdf | 496 | 395 |
| S2 | `make -C studies/share_loop stability JOBS=3 VARIANTS="committed before"` | bf01bdf | 660 | 1113 |
| W2 | `make -C studies/share_loop windup JOBS=3 VARIANTS="committed before"` | bf01bdf | 240 | 335 |
| U2 | `make -C studies/share_loop startup JOBS=3 VARIANTS="committed before"` | bf01bdf | 60 | 45 |
| G1 | `make -C studies/share_loop gain windup JOBS=7`, gain part | d2b766c | 2232 | 584 |
| W1 | the same command, windup part | d2b766c | 1080 | 584 |
| S1 | `make -C studies/share_loop stability JOBS=3` | 8ebd8a2 | 330 | 580 |
| U1 | `make -C studies/share_loop startup JOBS=3` | 8ebd8a2 | 270 | 182 |

The cells of d2b766c are those of 8ebd8a2. The committed rows of G1, W1, S1 and U1 were of the cells that are now before, and our rows of before agree with them to the last digit in every table. We therefore show only our rows for before.

### Inner loop gain at 1.8 V

| Cells | Run | L nominal, 50 uA | L over samples, 50 uA | sd, 50 uA | T(0) < 0, 50 uA | least pm, 50 uA | L over samples, 1 mA | sd, 1 mA | T(0) < 0, 1 mA | least pm, 1 mA |
|---|---|---|---|---|---|---|---|---|---|---|
| committed | G2 | 0.78 | -17.34 to 16.60 | 8.38 | 13 | 89.8 | -1.00 to 1.55 | 0.64 | 3 | 62.4 |
| before | G2 | -5.52 | -58.92 to 50.85 | 29.55 | 14 | 86.8 | -3.61 to 11.02 | 4.20 | 12 | 64.4 |
| v1 | G1 | -4.99 | -47.99 to 30.35 | 18.84 | 7 | 92.6 | - | 3.11 | 8 | 66.2 |
| v2 | G1 | -11.73 | -40.10 to 14.42 | 13.04 | 3 | 102.2 | - | 3.60 | 8 | 74.7 |
| v3 | G1 | -2.48 | -23.23 to 14.95 | 9.24 | 7 | 24.4 | - | 3.29 | 8 | 49.9 |
| v4 | G1 | 27.53 | -6.26 to 56.59 | 16.24 | 28 | 68.2 | - | 3.77 | 26 | 65.2 |
| v5 | G1 | -18.90 | -42.07 to -0.41 | 10.11 | 0 | 82.7 | - | 2.84 | 8 | 66.4 |
| v6 | G1 | -4.66 | -52.30 to 47.93 | 27.19 | 14 | 83.4 | - | 4.17 | 12 | 64.2 |
| v7 | G1 | -2.92 | -38.34 to 26.66 | 16.26 | 7 | 83.4 | - | 3.03 | 8 | 65.7 |
| v8 | G1 | -4.16 | -45.18 to 29.20 | 18.05 | 7 | 6.4 | - | 3.09 | 8 | 77.0 |

Counts are of 30 samples. The range of L at 1 mA was not kept from G1. At 50 uA, the sd of L at 1.5 V and 3.3 V is 7.76 and 6.70 for committed and 27.44 and 23.36 for before (G2), and 9.13 and 8.52 for v5 (G1). gain.txt has the cases of the last run. v8's least margin at 50 uA is -9.5 degrees at 3.3 V (G1). No run failed in G1 or G2.

The steering pair cuts the spread of L at 50 uA to 8.38 from 29.55, and at 1 mA to 0.64 from 4.20. It does not bring L under unity. L is above 1 and T(0) negative in 13 of 30 samples at 50 uA, and in 3 at 1 mA.

### One DC state

| Cells | Load | Node held | At | Within 1 mV | Outside | Failed | End less operating point |
|---|---|---|---|---|---|---|---|
| committed | 50 uA | VOUT | 0 V | 30 | 0 | 0 | 0.0 mV |
| committed | 50 uA | VOUT | 1.8 V | 30 | 0 | 0 | 0.0 mV |
| committed | 50 uA | VG | 0 V | 30 | 0 | 0 | 0.0 mV |
| committed | 50 uA | VG | 1.8 V | 30 | 0 | 0 | 0.0 mV |
| committed | 1 mA | VOUT | 0 V | 30 | 0 | 0 | 0.0 mV |
| committed | 1 mA | VOUT | 1.8 V | 30 | 0 | 0 | 0.0 mV |
| committed | 1 mA | VG | 0 V | 30 | 0 | 0 | 0.0 mV |
| committed | 1 mA | VG | 1.8 V | 30 | 0 | 0 | 0.0 mV |
| before | 50 uA | VOUT | 0 V | 30 | 0 | 0 | 0.0 mV |
| before | 50 uA | VOUT | 1.8 V | 30 | 0 | 0 | 0.0 mV |
| before | 50 uA | VG | 0 V | 30 | 0 | 0 | 0.0 mV |
| before | 50 uA | VG | 1.8 V | 30 | 0 | 0 | 0.0 mV |
| before | 1 mA | VOUT | 0 V | 30 | 0 | 0 | 0.0 to 0.3 mV |
| before | 1 mA | VOUT | 1.8 V | 30 | 0 | 0 | -0.2 to 0.0 mV |
| before | 1 mA | VG | 0 V | 30 | 0 | 0 | -0.2 to 0.0 mV |
| before | 1 mA | VG | 1.8 V | 30 | 0 | 0 | 0.0 to 0.3 mV |

All rows come from S2, and the rows of before repeat S1 exactly. All 30 samples of each cell set pass.

- In the committed cells, the sweeps up and down agree within 0.007 mV for the load and for the input. All 240 forced starts finish and end within 0.007 mV of the operating point 3 ms after the release.
- In the cells of before, the sweeps agree within 0.059 mV for the load and 0.069 mV for the input. All 240 forced starts finish and end within 0.3 mV.
- VOUT at 9 us stood within 0.095 mV of the operating point in every start of committed and within 0.063 mV in every start of before. The 0.095 mV is that of sample 13 at 50 uA, the same in all four of its starts, so it comes from the transient's own start. It lies close to the limit of 0.1 mV, and a sample a little further off would fail as "off op" without any fault of the hold.

Earlier forms of the hold did not finish every start. The last two forms below come from our runs of this part on the cells of before.

- A switch of 1 ohm that let go within one time step stopped 5 starts with "Timestep too small" just after the release, in samples 13, 16, 23, 25 and 28 (`make -C studies/share_loop stability JOBS=6` at d2b766c). The same switch released over 2 us, with or without Gear integration, stopped 14 and 22 runs.
- With the conductance's logarithm as the control of the hold, the hold was on while ngspice stepped the sources up to the operating point. The transient's own operating point then came out more than 0.1 mV, and up to 45 mV, from the operating point in VOUT in 39 of the 60 starts that hold VG at VIN, and two of them, samples 8 and 20 at 1 mA, ended 2.4 and 2.3 mV off. The control is now 0 at the operating point.
- With trapezoidal integration, the smooth hold still stopped 2 of 240 starts at IBIAS just after the release, in samples 1 and 22 with VG held at VIN and 50 uA.

Forced starts from `.ic` of 300 us, which an earlier form of this part ran, stopped at IBIAS in 50 runs and had not settled in the rest.

### Wind-up and slow ramp

| Cells | Run | MNX under 5 nA at 1 mA, 1.5 V / 3.3 V | VOUT, no load | Ramp outside 1.15 to 1.25 V, 1.5 V / 3.3 V | Ramp failed, 1.5 V / 3.3 V | Finished ramps at 1.5 V, peak and min |
|---|---|---|---|---|---|---|
| committed | W2 | 0 / 0 | 1.1909 to 1.2088 V | 0 / 0 | 0 / 0 | 1.2436, 1.1707 V |
| before | W2 | 13 / 12 | 1.1728 to 1.2240 V | 20 / 16 | 0 / 0 | 1.4479, 1.0704 V |
| v1 | W1 | 13 / 13 | 1.1933 to 1.2084 V | 18 / 17 | 0 / 0 | 1.4084, 1.1366 V |
| v2 | W1 | 6 / 5 | 1.1933 to 1.2085 V | 16 / 10 | 14 / 20 | 1.4978, -19.73 V |
| v3 | W1 | 13 / 14 | 1.1933 to 1.2084 V | 19 / 23 | 0 / 0 | 1.4097, 1.1289 V |
| v4 | W1 | 0 / 0 | 1.1714 to 1.1894 V | 20 / 14 | 0 / 0 | 1.2371, 1.0176 V |
| v5 | W1 | 0 / 0 | 1.1933 to 1.2086 V | 20 / 21 | 10 / 8 | 1.4984, 0.2720 V |
| v6 | W1 | 13 / 12 | 1.1728 to 1.2239 V | 15 / 14 | 0 / 0 | 1.3118, 1.1278 V |
| v7 | W1 | 13 / 13 | 1.1933 to 1.2084 V | 1 / 1 | 0 / 0 | 1.2505, 1.1743 V |
| v8 | W1 | 13 / 13 | 1.1933 to 1.2084 V | 12 / 13 | 0 / 0 | 1.2945, 1.1833 V |

Counts are of 30 samples, and VOUT with no load spans both inputs. No sample of any row has MNX under 5 nA with no load. In W2 no run failed.

In the committed cells MNX is one half of the steering pair, so the column reads the end of the pair's range where MNY carries the whole steering current. No sample reaches it at 1 mA, and every slow ramp stays inside 1.15 to 1.25 V. The part does not read MNY's current. At 3.3 V their ramps reach 1.2417 V at most and 1.1734 V at least. At 1 mA and 1.5 V, CTRL stands at 0.723 to 0.814 V and O1 at 0.585 to 0.622 V in the committed cells, against 0.310 to 0.681 V and 0.588 to 0.985 V in the cells of before.

The 52 failed ramps of W1 (v2 and v5) stopped with "Timestep too small" between 1.05 and 2.63 ms. In windup_samples.txt of that run, every one of them had already left the band before it stopped. The negative minimum of v2 comes from the ideal current load. We reran v2 sample 25 at 1.5 V once with the trace written out. VG was 0.30 V below VIN when VOUT reached -19.7 V at 2.61 ms, so the load, about 0.1 mA by then, discharged the output capacitor while the pass device was nearly off.

### Start-up over mismatch

| Cells | Run | Settling, least | Settling, greatest | Samples over 30 us | Runs failed |
|---|---|---|---|---|---|
| committed | U2 | 17.49 us | 20.97 us | 0 | 0 |
| before | U2 | 17.26 us | 30.65 us | 1 | 0 |
| v1 | U1 | 17.43 us | 32.51 us | 3 | 0 |
| v2 | U1 | 16.97 us | 22.46 us | 0 | 0 |
| v3 | U1 | 19.89 us | 39.16 us | 11 | 0 |
| v4 | U1 | 18.47 us | 37.05 us | 5 | 0 |
| v5 | U1 | 18.45 us | 49.23 us | 16 | 13 |
| v6 | U1 | 17.09 us | 21.90 us | 0 | 0 |
| v7 | U1 | 17.01 us | 22.71 us | 0 | 0 |
| v8 | U1 | 17.09 us | 21.48 us | 0 | 0 |

Counts are of 30 samples, and the limit of the item is 30 us. The committed row gives the figures of signoff's item startup_settle_us_mc for the cells of bf01bdf, though we have not compared it with a signoff run of those cells. In U1 the cells of before, then called committed, agreed with signoff's run of them to 0.01 us in every sample. Sample 16 of before is the one over 30 us.

The 13 failed runs of v5 printed no settling time, because VOUT stood outside 1.15 to 1.25 V at 50 us, the end of the bench. We reran v5 sample 1 once to 200 us with the trace written out. VOUT rose to 1.293 V at 21 us and came back under 1.25 V only at 52 us.
