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
figures. None of the 1200 runs did any of these. Every run ended with status 0 and printed every
figure of its bench.

We ran it with the checkout at 18d68b4, whose cells/ and benches/ are those of commit bf01bdf, the
cells of the steering pair in the slow path. The whole of `make -C studies/fresh_draw all JOBS=3`,
with three ngspice processes at a time and one thread each, took 1099 s of wall time.

The earlier draw at 8e9097e, on the cells before the steering pair, missed 156 points.

## Seed 1 against the sign-off tool

We ran seed 1 through the same script at the three reference points and set it against a sign-off
run on the same cells, `signoff run signoff/ldo.toml` on a clone at commit 18d68b4, whose cells
are those of bf01bdf: `./compare.sh build/studies/fresh_draw/reference reference.points
<clone>/build/signoff`.

| Point | Figure | Ours | Sign-off tool |
| --- | --- | --- | --- |
| loop at 1.5 V, 50 uA | gain_db | 124.48895091 | 124.48895091 |
| loop at 1.5 V, 50 uA | dc_phase_deg | -1.853931852 | -1.853931852 |
| loop at 1.5 V, 50 uA | pm_deg | 101.2666513 | 101.2666513 |
| loop at 1.5 V, 50 uA | ugf_hz | 953132.00682 | 953132.00682 |
| loop at 1.5 V, 50 uA | crossings | 1 | 1 |
| loop at 1.5 V, 50 uA | phase_min_deg | -142.4502554 | -142.4502554 |
| loop at 1.5 V, 50 uA | gain_margin_db | 6.6479432906 | 6.6479432906 |
| load_ramp at 3.3 V | peak_v | 1.236196 | 1.236196 |
| load_ramp at 3.3 V | min_v | 1.197711 | 1.197711 |

Every figure that both print agrees to the last printed digit. The sign-off run holds no loop at
1.8 V, because the locked loop rows now run at 1.5 and 3.3 V, so our run of that point, pm_deg
102.07 degrees and gain_db 125.5 dB, has nothing to set against. The tool's deck also includes
sg13g2_bondpad.lib, which defines only a bond pad subcircuit that no bench uses. We leave it out.

## Results

| Figure | Input | Case | Least | Greatest | Worst sample (seed) | Outside the limit | Limit |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pm_deg | 1.5 V | no load | 59.7 deg | 77.7 deg | 3 (7003) | 0 | at least 45 deg |
| pm_deg | 1.5 V | 50 uA | 67.2 deg | 107.3 deg | 41 (7041) | 0 | at least 45 deg |
| pm_deg | 1.5 V | 1 mA | 63.5 deg | 67.7 deg | 98 (7098) | 0 | at least 45 deg |
| pm_deg | 3.3 V | no load | 60.0 deg | 78.5 deg | 3 (7003) | 0 | at least 45 deg |
| pm_deg | 3.3 V | 50 uA | 92.5 deg | 108.0 deg | 41 (7041) | 0 | at least 45 deg |
| pm_deg | 3.3 V | 1 mA | 63.6 deg | 69.3 deg | 41 (7041) | 0 | at least 45 deg |
| load_ramp peak_v | 1.5 V | slow ramp | 1.1913 V | 1.2473 V | 99 (7099) | 0 | at most 1.25 V |
| load_ramp peak_v | 3.3 V | slow ramp | 1.1911 V | 1.2448 V | 99 (7099) | 0 | at most 1.25 V |
| load_ramp min_v | 1.5 V | slow ramp | 1.1508 V | 1.2040 V | 41 (7041) | 0 | at least 1.15 V |
| load_ramp min_v | 3.3 V | slow ramp | 1.1549 V | 1.2043 V | 41 (7041) | 0 | at least 1.15 V |
| startup peak_v | 1.5 V | 24 kohm | 1.1976 V | 1.2455 V | 54 (7054) | 0 | at most 1.32 V |
| startup peak_v | 1.5 V | 1.2 kohm | 1.1972 V | 1.2565 V | 54 (7054) | 0 | at most 1.32 V |
| startup peak_v | 3.3 V | 24 kohm | 1.1939 V | 1.2437 V | 54 (7054) | 0 | at most 1.32 V |
| startup peak_v | 3.3 V | 1.2 kohm | 1.1921 V | 1.2525 V | 54 (7054) | 0 | at most 1.32 V |
| startup settle_us | 1.5 V | 24 kohm | 17.29 us | 21.77 us | 7 (7007) | 0 | at most 30 us |
| startup settle_us | 1.5 V | 1.2 kohm | 17.13 us | 37.53 us | 54 (7054) | 1 | at most 30 us |
| startup settle_us | 3.3 V | 24 kohm | 16.17 us | 20.69 us | 7 (7007) | 0 | at most 30 us |
| startup settle_us | 3.3 V | 1.2 kohm | 16.01 us | 25.01 us | 54 (7054) | 0 | at most 30 us |

One point misses a limit, and 99 of the 100 samples miss none.

| Row | Misses at 8e9097e | Misses at bf01bdf | Samples at bf01bdf |
| --- | --- | --- | --- |
| pm_noload_deg at 1.5 V | 4 | 0 | |
| pm_noload_deg at 3.3 V | 3 | 0 | |
| pm_deg | 0 | 0 | |
| load_ramp_peak_v at 1.5 V | 57 | 0 | |
| load_ramp_peak_v at 3.3 V | 57 | 0 | |
| load_ramp_min_v at 1.5 V | 18 | 0 | |
| load_ramp_min_v at 3.3 V | 10 | 0 | |
| startup_settle_us at 1.5 V, 24 kohm | 6 | 0 | |
| startup_settle_us at 1.5 V, 1.2 kohm | 1 | 1 | 54 |
| startup_peak_v | 0 | 0 | |

Of the loop figures without a limit, every loop crosses unity once, and the least gain margin is
3.9 dB, at 3.3 V and 50 uA in sample 93.

## What the draw shows

- The slow load ramp stays inside both limits in every sample. The highest peak is 1.2473 V and the
  lowest dip 1.1508 V, both at 1.5 V, so the margins are 2.7 mV and 0.8 mV.
- The no-load phase margin keeps at least 59.7 degrees, and the loaded margins keep at least
  63.5 degrees.
- Start-up misses once. Sample 54 at 1.5 V into 1.2 kohm peaks at 1.2565 V, above the 1.25 V top
  of the band that the settling time is judged in, and settles at 37.53 us. The same sample
  has the highest start-up peak at every input and load.

The loop's phase at 0.1 Hz still splits most of the draw in two. It starts near 0 degrees, or
near +180 or -180 degrees, which is a negative loop gain at 0.1 Hz. The table counts the samples by
how far that phase lies from 0 degrees.

| Input | Load | Within 20 deg of 0 | 20 to 160 deg | Within 20 deg of 180 |
| --- | --- | --- | --- | --- |
| 1.5 V | no load | 62 | 1 | 37 |
| 1.5 V | 50 uA | 46 | 3 | 51 |
| 1.5 V | 1 mA | 100 | 0 | 0 |
| 3.3 V | no load | 63 | 1 | 36 |
| 3.3 V | 50 uA | 46 | 0 | 54 |
| 3.3 V | 1 mA | 83 | 2 | 15 |

No sample misses the ramp limits in either group. We have not looked further into the cause.
