# Share loop

The sense finger MS in ldo_pass copies a share of the pass current into ldo_bias, so the tail MT and the folding sinks MN1 and MN2 of ldo_amp follow the load. With mismatch, a change of the pass current becomes a current at VG. That is an inner loop of gain L inside the outer loop. This study measures L for the committed cells and eight attempts, checks that the committed cells keep one DC state, and looks at the wind-up of the control section, the slow load ramp and the start-up over mismatch.

## Running it

`make -C studies/share_loop all` runs four parts in turn, each also a target of its own.

- `gain` measures L and the phase margin over samples 1 to 30 and nominal, at 1.8 V with 50 uA and 1 mA, and at 1.5 V and 3.3 V with 50 uA.
- `stability` runs the committed cells at 1.8 V, 50 uA and 1 mA, samples 1 to 30. It takes the operating point, DC sweeps of the load (0 to 1 mA) and of VIN (1.5 to 3.3 V), each up and back down, and four forced starts. Each start holds VOUT or VG at VSS or at VIN through a conductance of 1 S from 10 to 30 us, lets go and runs to 3 ms, with the load as the resistor that draws the same current at 1.2 V. The conductance comes on over 10 to 11 us and goes off over 30 to 31 us, a decade every 77 ns, and the transient integrates by Gear. A sample passes when every start ends within 1 mV of the operating point and every pair of sweeps agrees within 1 mV. A start whose VOUT at 9 us, before the hold, stands more than 0.1 mV from the operating point fails, since its end would then be compared with a point it never started from.
- `windup` runs operating points at 1.5 V and 3.3 V with no load and 1 mA, and reads the current of MNX, CTRL and O1. It also runs benches/load_ramp.sp at both inputs.
- `startup` runs benches/startup.sp on the committed cells and every attempt as signoff's item startup_settle_us_mc runs it, at 1.5 V into 24 kohm, samples 1 to 30, with the bench's own measures. Its run folders add `optran 1 1 1 0 0 0` to the kit's .spiceinit, as the [spice] section of signoff's configuration does, so that the operating point by transient stays off.

All runs are at typical and 27 C, and sample N takes seed N. At most JOBS runs go at once (3 unless set), one thread each. Runs go to build/studies/share_loop, one folder per run with the kit's .spiceinit beside its deck. The tables go to stdout and to gain.txt, stability.txt, windup.txt and startup.txt there. Per-sample values go to gain_samples.txt, windup_samples.txt and startup_samples.txt. A run that ngspice ends with a status other than 0, or that leaves a value unprinted, counts as failed and gives no figure to any table.

Each attempt is a sed script in attempts/, applied to a copy of the concatenated cells. Every line of a script must change the netlist, or the study stops.

| Attempt | Change from the committed cells |
|---|---|
| v1 | MC1, MC2 at 16u/2u; MCN1, MCN2 at 8u/8u ng=2 |
| v2 | v1, with XMPPDB at 10.6u/4u ng=2 and XMNXF at 9.2u/4u ng=2 |
| v3 | v1, with the gates of MPC1 and MPC2 at VSS |
| v4 | v1, with a PMOS clamp XMCLO on O1, 1u/4u |
| v5 | v1, with MNY from VG to XS, its gate at an ideal 0.7 V |
| v6 | the tail floor at 0.2 uA, XMNF at 2.2u/4u |
| v7 | v1, with the tail floor at 0.4 uA, XMNF at 4.4u/4u |
| v8 | the solver's own sizing with the tail floor at 0.2 uA and the control inputs and mirror of v1 |

The ideal source of v5 belongs to this study only and never goes into a cell. v4 and v5 add a device, which changes the draws of the other devices under the same seed. In a one-off check at seed 5, a dummy PMOS added to ldo_ctrl moved the current of MNX from 70 nA to 92 nA. Their samples are therefore not the committed cells' samples device for device.

## How we measure L

T(0) is the loop gain at 0.1 Hz from benches/loop.sp. We take it as negative where |dc_phase_deg| > 90. T_open(0) is the same bench on a copy of the cells where open.sed opens the share path. In that copy, MS drains into a 0 V source at a copy of SENSE, and its current reaches SENSE only through a pole at 16 uHz. The operating point does not change. We take L = 1 - T_open(0)/T(0), so L above 1 turns T(0) negative. The sd is the sample standard deviation over the 30 samples.

## Results

The gain and wind-up tables come from our run at commit d2b766c, `make -C studies/share_loop gain windup JOBS=7`, 584 s for gain (2232 runs) and 584 s for windup (1080 runs). The stability and start-up tables come from `make -C studies/share_loop stability JOBS=3` (330 runs in 580 s) and `make -C studies/share_loop startup JOBS=3` (270 runs in 182 s) on the cells of commit 8ebd8a2, which are those of d2b766c.

### Inner loop gain at 1.8 V

| Cells | L nominal, 50 uA | L over samples, 50 uA | sd, 50 uA | T(0) < 0, 50 uA | least pm, 50 uA | sd, 1 mA | T(0) < 0, 1 mA | least pm, 1 mA |
|---|---|---|---|---|---|---|---|---|
| committed | -5.52 | -58.92 to 50.85 | 29.55 | 14 | 86.8 | 4.20 | 12 | 64.4 |
| v1 | -4.99 | -47.99 to 30.35 | 18.84 | 7 | 92.6 | 3.11 | 8 | 66.2 |
| v2 | -11.73 | -40.10 to 14.42 | 13.04 | 3 | 102.2 | 3.60 | 8 | 74.7 |
| v3 | -2.48 | -23.23 to 14.95 | 9.24 | 7 | 24.4 | 3.29 | 8 | 49.9 |
| v4 | 27.53 | -6.26 to 56.59 | 16.24 | 28 | 68.2 | 3.77 | 26 | 65.2 |
| v5 | -18.90 | -42.07 to -0.41 | 10.11 | 0 | 82.7 | 2.84 | 8 | 66.4 |
| v6 | -4.66 | -52.30 to 47.93 | 27.19 | 14 | 83.4 | 4.17 | 12 | 64.2 |
| v7 | -2.92 | -38.34 to 26.66 | 16.26 | 7 | 83.4 | 3.03 | 8 | 65.7 |
| v8 | -4.16 | -45.18 to 29.20 | 18.05 | 7 | 6.4 | 3.09 | 8 | 77.0 |

At 50 uA, the sd of L at 1.5 V and 3.3 V is 27.44 and 23.36 for the committed cells and 9.13 and 8.52 for v5. gain.txt has all 36 cases. v8's least margin at 50 uA is -9.5 degrees at 3.3 V. No run failed.

### One DC state, committed cells

The sweeps up and down agree in every sample, within 0.059 mV for the load and 0.069 mV for the input. All 240 forced starts finish, and all end within 0.3 mV of the operating point 3 ms after the release. All 30 samples pass.

| Load | Node held | At | Within 1 mV | Outside | Failed | End less operating point |
|---|---|---|---|---|---|---|
| 50 uA | VOUT | 0 V | 30 | 0 | 0 | 0.0 mV |
| 50 uA | VOUT | 1.8 V | 30 | 0 | 0 | 0.0 mV |
| 50 uA | VG | 0 V | 30 | 0 | 0 | 0.0 mV |
| 50 uA | VG | 1.8 V | 30 | 0 | 0 | 0.0 mV |
| 1 mA | VOUT | 0 V | 30 | 0 | 0 | 0.0 to 0.3 mV |
| 1 mA | VOUT | 1.8 V | 30 | 0 | 0 | -0.2 to 0.0 mV |
| 1 mA | VG | 0 V | 30 | 0 | 0 | -0.2 to 0.0 mV |
| 1 mA | VG | 1.8 V | 30 | 0 | 0 | 0.0 to 0.3 mV |

These come from `make -C studies/share_loop stability JOBS=3` on the cells of 8ebd8a2, 330 runs in 580 s. VOUT at 9 us stood within 0.063 mV of the operating point in every start.

Earlier forms of the hold did not finish every start. The last two forms below come from our runs of this part on the same cells.

- A switch of 1 ohm that let go within one time step stopped 5 starts with "Timestep too small" just after the release, in samples 13, 16, 23, 25 and 28 (`make -C studies/share_loop stability JOBS=6` at d2b766c). The same switch released over 2 us, with or without Gear integration, stopped 14 and 22 runs.
- With the conductance's logarithm as the control of the hold, the hold was on while ngspice stepped the sources up to the operating point. The transient's own operating point then came out more than 0.1 mV, and up to 45 mV, from the operating point in VOUT in 39 of the 60 starts that hold VG at VIN, and two of them, samples 8 and 20 at 1 mA, ended 2.4 and 2.3 mV off. The control is now 0 at the operating point.
- With trapezoidal integration, the smooth hold still stopped 2 of 240 starts at IBIAS just after the release, in samples 1 and 22 with VG held at VIN and 50 uA.

Forced starts from `.ic` of 300 us, which an earlier form of this part ran, stopped at IBIAS in 50 runs and had not settled in the rest.

### Wind-up and slow ramp

| Cells | MNX under 5 nA at 1 mA, 1.5 V / 3.3 V | VOUT, no load | Ramp outside 1.15 to 1.25 V, 1.5 V / 3.3 V | Ramp failed, 1.5 V / 3.3 V | Finished ramps at 1.5 V, peak and min |
|---|---|---|---|---|---|
| committed | 13 / 12 | 1.1728 to 1.2240 V | 20 / 16 | 0 / 0 | 1.4479, 1.0704 V |
| v1 | 13 / 13 | 1.1933 to 1.2084 V | 18 / 17 | 0 / 0 | 1.4084, 1.1366 V |
| v2 | 6 / 5 | 1.1933 to 1.2085 V | 16 / 10 | 14 / 20 | 1.4978, -19.73 V |
| v3 | 13 / 14 | 1.1933 to 1.2084 V | 19 / 23 | 0 / 0 | 1.4097, 1.1289 V |
| v4 | 0 / 0 | 1.1714 to 1.1894 V | 20 / 14 | 0 / 0 | 1.2371, 1.0176 V |
| v5 | 0 / 0 | 1.1933 to 1.2086 V | 20 / 21 | 10 / 8 | 1.4984, 0.2720 V |
| v6 | 13 / 12 | 1.1728 to 1.2239 V | 15 / 14 | 0 / 0 | 1.3118, 1.1278 V |
| v7 | 13 / 13 | 1.1933 to 1.2084 V | 1 / 1 | 0 / 0 | 1.2505, 1.1743 V |
| v8 | 13 / 13 | 1.1933 to 1.2084 V | 12 / 13 | 0 / 0 | 1.2945, 1.1833 V |

Counts are of 30 samples. No sample has MNX under 5 nA with no load. The 52 failed ramps (v2 and v5) stopped with "Timestep too small" between 1.05 and 2.63 ms. In windup_samples.txt, every one of them had already left the band before it stopped. The negative minimum of v2 comes from the ideal current load. We reran v2 sample 25 at 1.5 V once with the trace written out. VG was 0.30 V below VIN when VOUT reached -19.7 V at 2.61 ms, so the load, about 0.1 mA by then, discharged the output capacitor while the pass device was nearly off.

### Start-up over mismatch

| Cells | Settling, least | Settling, greatest | Samples over 30 us | Runs failed |
|---|---|---|---|---|
| committed | 17.26 us | 30.65 us | 1 | 0 |
| v1 | 17.43 us | 32.51 us | 3 | 0 |
| v2 | 16.97 us | 22.46 us | 0 | 0 |
| v3 | 19.89 us | 39.16 us | 11 | 0 |
| v4 | 18.47 us | 37.05 us | 5 | 0 |
| v5 | 18.45 us | 49.23 us | 16 | 13 |
| v6 | 17.09 us | 21.90 us | 0 | 0 |
| v7 | 17.01 us | 22.71 us | 0 | 0 |
| v8 | 17.09 us | 21.48 us | 0 | 0 |

These come from `make -C studies/share_loop startup JOBS=3` on the cells of 8ebd8a2, 270 runs in 182 s. Counts are of 30 samples, and the limit of the item is 30 us. The committed cells give the figures of signoff's item startup_settle_us_mc, and agree with signoff's run of the same cells to 0.01 us in every sample. Sample 16 is the one over 30 us.

The 13 failed runs of v5 printed no settling time, because VOUT stood outside 1.15 to 1.25 V at 50 us, the end of the bench. We reran v5 sample 1 once to 200 us with the trace written out. VOUT rose to 1.293 V at 21 us and came back under 1.25 V only at 52 us.
