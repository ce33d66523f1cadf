# A fresh mismatch draw of the regulator

The locked mismatch rows of signoff/ldo.limits.toml hold over seeds 1 to 30, and the sign-off
tool's larger draw takes seeds 1 to 300. We drew 100 samples with seeds that neither uses, 7001 to
7100, to see how the committed subcircuits fare on a draw they were never judged on. Sample k has
seed 7000 + k.

The draw is a score. It gates nothing, and no limit is revised by it.

## What we ran

Every run is at the typical corner with mismatch, tt models, typ resistors and capacitors, 27 C,
at inputs of 1.5 V and 3.3 V.

- benches/loop.sp at no load, 50 uA and 1 mA
- benches/load_ramp.sp
- benches/startup.sp into 24 kohm and 1.2 kohm

That is 12 runs a sample and 1200 in all. `make -C studies/fresh_draw all` writes them under
build/studies/fresh_draw/draw, one folder a run, and writes the summary to
build/studies/fresh_draw/summary.txt. `JOBS`, `FIRST_SEED` and `SAMPLES` set the parallel runs, the
first seed and the size of the draw.

Each deck is the header that the sign-off tool writes for a mismatch run, followed by the bench
without its title line. The cells file is cells/*.spice in dependency order. Beside the deck lie
the cells file and the kit's .spiceinit with two lines of the tool's own init added. These turn op
by transient off, as signoff/ldo.toml asks, and print figures to ten digits.

A run that fails, prints no figure or prints a garbled one counts as a miss of its limited
figures. None of the 1200 runs did any of these.

We ran it at commit 8e9097e. The whole of `make all`, with three ngspice processes at a time and
other simulation work sharing the machine, took 1296 s of wall time. Commit d2b766c came in after
the run. It leaves cells/, benches/ and signoff/ as they were, so its decks would be the same.

## Seed 1 against the sign-off tool

We ran seed 1 through the same script. build/signoff holds no run of the loop bench at 1.5 V and
50 uA for seed 1. It holds one at 1.8 V and 50 uA, made with an earlier version of the loop bench,
and one of the load ramp at 3.3 V, made with the committed bench. We ran both points as well.

| Point | Figure | Ours | Sign-off tool |
| --- | --- | --- | --- |
| loop at 1.8 V, 50 uA | gain_db | 102.14666163 | 102.14666163 |
| loop at 1.8 V, 50 uA | dc_phase_deg | -0.7369413253 | -0.7369413253 |
| loop at 1.8 V, 50 uA | pm_deg | 102.38073482 | 102.38073482 |
| loop at 1.8 V, 50 uA | ugf_hz | 851238.86735 | 851238.86735 |
| loop at 1.8 V, 50 uA | crossings | 1 | 1 |
| loop at 1.8 V, 50 uA | phase_min_deg | -103.1877943 | -103.1877943 |
| loop at 1.8 V, 50 uA | gain_margin_db | 8.0083012008 | 9.9337166118 |
| load_ramp at 3.3 V | peak_v | 1.452701 | 1.452701 |
| load_ramp at 3.3 V | min_v | 1.174973 | 1.174973 |

Every figure agrees to the last printed digit except the gain margin. The committed loop bench
interpolates the gain at the first pass through -180 degrees, where the earlier one took the gain
at the first point past it, so that figure is not expected to agree. The tool's deck also includes
sg13g2_bondpad.lib, which defines only a bond pad subcircuit that no bench uses. We leave it out.

Seed 1 at 1.5 V and 50 uA reads pm_deg 102.1 deg and gain_db 97.4 dB in our run, with nothing of
the tool's to set them against. The comparison is in build/studies/fresh_draw/reference.txt.

## Results

| Figure | Input | Case | Least | Greatest | Worst sample (seed) | Outside the limit | Limit |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pm_deg | 1.5 V | no load | 8.4 deg | 78.5 deg | 32 (7032) | 4 | at least 45 deg |
| pm_deg | 1.5 V | 50 uA | 54.1 deg | 109.5 deg | 9 (7009) | 0 | at least 45 deg |
| pm_deg | 1.5 V | 1 mA | 64.7 deg | 69.6 deg | 46 (7046) | 0 | at least 45 deg |
| pm_deg | 3.3 V | no load | 22.7 deg | 78.5 deg | 32 (7032) | 3 | at least 45 deg |
| pm_deg | 3.3 V | 50 uA | 71.4 deg | 110.4 deg | 9 (7009) | 0 | at least 45 deg |
| pm_deg | 3.3 V | 1 mA | 65.7 deg | 72.6 deg | 46 (7046) | 0 | at least 45 deg |
| load_ramp peak_v | 1.5 V | slow ramp | 1.1763 V | 1.4462 V | 100 (7100) | 57 | at most 1.25 V |
| load_ramp peak_v | 3.3 V | slow ramp | 1.1698 V | 1.4752 V | 100 (7100) | 57 | at most 1.25 V |
| load_ramp min_v | 1.5 V | slow ramp | 1.0020 V | 1.2150 V | 46 (7046) | 18 | at least 1.15 V |
| load_ramp min_v | 3.3 V | slow ramp | 1.0648 V | 1.2135 V | 46 (7046) | 10 | at least 1.15 V |
| startup peak_v | 1.5 V | 24 kohm | 1.1706 V | 1.2109 V | 18 (7018) | 0 | at most 1.32 V |
| startup peak_v | 1.5 V | 1.2 kohm | 1.1739 V | 1.2153 V | 36 (7036) | 0 | at most 1.32 V |
| startup peak_v | 3.3 V | 24 kohm | 1.1650 V | 1.2082 V | 79 (7079) | 0 | at most 1.32 V |
| startup peak_v | 3.3 V | 1.2 kohm | 1.1734 V | 1.2132 V | 54 (7054) | 0 | at most 1.32 V |
| startup settle_us | 1.5 V | 24 kohm | 17.87 us | 34.40 us | 92 (7092) | 6 | at most 30 us |
| startup settle_us | 1.5 V | 1.2 kohm | 17.53 us | 31.23 us | 92 (7092) | 1 | at most 30 us |
| startup settle_us | 3.3 V | 24 kohm | 16.79 us | 29.50 us | 92 (7092) | 0 | at most 30 us |
| startup settle_us | 3.3 V | 1.2 kohm | 16.45 us | 26.48 us | 92 (7092) | 0 | at most 30 us |

156 points miss a limit, and 78 of the 100 samples miss at least one.

| Row | Misses | Samples |
| --- | --- | --- |
| pm_noload_deg at 1.5 V | 4 | 9, 20, 32, 53 |
| pm_noload_deg at 3.3 V | 3 | 9, 32, 53 |
| pm_deg | 0 | |
| load_ramp_peak_v at 1.5 V | 57 | listed in summary.txt |
| load_ramp_peak_v at 3.3 V | 57 | listed in summary.txt |
| load_ramp_min_v at 1.5 V | 18 | 9, 16, 18, 20, 29, 32, 35, 36, 40, 43, 46, 54, 57, 61, 64, 73, 85, 96 |
| load_ramp_min_v at 3.3 V | 10 | 9, 16, 32, 40, 43, 46, 57, 61, 64, 85 |
| startup_settle_us at 1.5 V, 24 kohm | 6 | 7, 18, 20, 28, 49, 92 |
| startup_settle_us at 1.5 V, 1.2 kohm | 1 | 92 |
| startup_peak_v | 0 | |

The loop figures without a limit read as follows. Every loop crosses unity once. The least gain
margin is 4.1 dB, at 3.3 V and 50 uA in sample 99.

## What the draw shows

- The slow load ramp is the row that fails most. More than half the samples rise above 1.25 V at
  either input, up to 1.475 V.
- The no-load phase margin falls below 45 degrees in four samples, down to 8.4 degrees in sample
  32 at 1.5 V. The loaded margins keep at least 54 degrees.
- Start-up settles late at 1.5 V into the light load in six samples, by up to 4.4 us. Its peak
  stays below 1.22 V everywhere.

The draw falls into two groups by the loop's phase at 0.1 Hz. In 37 samples at 1.5 V and 50 uA,
and 32 at 3.3 V, the loop starts near +180 or -180 degrees, that is with a negative loop gain at
0.1 Hz, where the rest start near 0 degrees. Every load_ramp_min_v miss lies in the first group
and every load_ramp_peak_v miss in the second. We have not looked further into the cause.
