# mesquite-sizer

mesquite-sizer sizes analog blocks on IHP SG13G2. It reads a specification in TOML, builds gm/ID
tables with ngspice on the installed kit, sizes the circuit, and writes every view of the sized
block: SPICE subcircuits, GDS, LEF, a Verilog-A model and a datasheet. Its first product is the
supply regulator of an inductively powered animal implant, the low-quiescent LDO of "A Design of
Telemetry System for Small Animals" (section III.B.2).

## The regulator

`ldo` holds VOUT at 1.2 V from an input of 1.5 to 3.3 V, for loads up to 1 mA, with a 100 pF
output capacitor and at most 15 uA of quiescent current. It is the core `ldo_core` and the output
capacitor `ldo_cout`. The core is six cells: the pass, the divider, the error amplifier with its
compensation into the output cascode's source, the control section, the bias and the start-up
hold of the reference. The block drawing of the core is doc/ldo_core.svg, which `make drawing`
writes from the xschem schematic doc/ldo_core.sch.

| pin | use | in the benches |
| --- | --- | --- |
| VIN | input, the rectifier output, 1.5 to 3.3 V | a voltage source at the row's input, ramped or stepped in the transient benches |
| VSS | ground and substrate | ground |
| VOUT | regulated output, 1.2 V | a load current of 0 to 1 mA, or a resistor in the start-up bench |
| VSENSE | top of the feedback divider | tied to VOUT by a 0 V source, the loop bench's probe in its place |
| VREF | reference, 0.5 V | an ideal 0.5 V source |
| IBIAS | bias current, 1 uA into a diode-connected NMOS | an ideal 1 uA source from VIN, which follows VIN in the start-up bench |

VREF and IBIAS arrive on pins. The regulator holds no reference and no bias generator of its own,
so the ideal sources of VREF and IBIAS stand only in the benches in benches/. spec/ldo.toml gives
their values in its design inputs.

The start-up rows hold only where the input and both pins come up as they do in the start-up
bench.

- The start-up is specified for VIN rising from 0 in 10 us or slower, as in the start-up row.
  A much faster rise to 3.3 V overshoots VOUT past 1.32 V.
- VREF must fall with VIN. A reference held at 0.5 V while VIN is off keeps the hold's capacitor
  CRF charged, so the next rise of VIN skips the hold's ramp and VOUT overshoots past 1.32 V.
- IBIAS must rise with VIN. Until it arrives nothing holds VG near VIN, and VOUT follows VIN.

## Build and check

On this machine cargo is rustup's, and rustup looks for its toolchains under HOME. Where HOME is
not /root, set RUSTUP_HOME first, or cargo stops at once without a toolchain.

```sh
export RUSTUP_HOME=/root/.rustup
make
```

`make` builds the tool, builds the gm/ID tables when they are missing and sizes the regulator.
It then draws ldo_pass, ldo_pair, ldo_div and ldo_cout, writes every subcircuit, runs our guard-ring check and ends
with `signoff run signoff/ldo.toml`. It does not run `make compare`. On a fresh clone at commit
366b0b2 with an empty HOME it took 676 s on two cores (`taskset -c 0,1`), of which 71 s built the
tool and 437 s went to the specification's benches. In a work tree at the same commit it took
215 s on eight cores.

```sh
bash .ci/run
```

`bash .ci/run` is what CI runs. It sets RUSTUP_HOME itself, builds the tables from nothing, runs
the tool's own tests and the listed misses, the generator samples, the whole sign-off and
`mesquite compare`, prints the open items of signoff/pending and ends with the wall time,
signoff's verdict, compare's verdict, the count of tests that passed and failed and the count of
listed misses. On a fresh clone at commit 05f5100 with an empty HOME and shared/ beside the clone
it took 498 s on two cores (`taskset -c 0,1`) and ended with 211 passed, 0 failed and 3 listed
misses. On six cores (`taskset -c 2-7`) it took 242 s at the same commit.

## Where the results land

| file | what it holds |
| --- | --- |
| build/signoff/ldo/spec/table.md | one line per row of the specification, with its limit, its worst figure and where that was found, its least and greatest figure, and whether it was met |
| build/signoff/ldo/report.json | the verdict, every check with its items (the worst figure of each row and where it was found) and figures such as the areas of the drawn cells |
| build/signoff/ldo/spec/values.csv | every point of every row, one line each with the row, the conditions, the value, the unit and the netlist |
| build/signoff/ldo/spec/BENCH/RUN/run.log | each ngspice run's log with the figures that its bench printed, beside the deck run.sp |
| build/ldo/sizing.toml | the solver's sizes |
| build/ldo/prediction.toml | the solver's figures at every corner, input and load |
| build/gds/, build/cells/ | the drawn cells and the subcircuits written from the sizing |

A run folder is named by its corner and the conditions that its bench takes, for example
build/signoff/ldo/spec/dc/typical_iload_50u_vdd_1.5/run.log or
build/signoff/ldo/spec/load_step/slow_cold_vdd_3.3/run.log. A mismatch sample adds
`_sample_N`.

`make compare` reads the last sign-off run beside build/ldo/prediction.toml and prints a table of
predicted against simulated figures at every point, with the ratio and its state. Its last line
is the verdict. After `make signoff` at commit 07ce06f and `make size` at e5c8daa it read
`compare: OPEN, 24 of 135 pairs open on the pending list, 111 within 1.5`. It writes no file.

## Reading the verdict

The last line of a sign-off run is its verdict, and only `SIGNOFF PASS` is signed off. Today a
run ends in `SIGNOFF OPEN ldo (not signed off)`. OPEN means that every item that failed stands in
signoff/pending, and the exit code is 0. A failure that is not on the pending list gives
`SIGNOFF FAIL`.

Most cells are not drawn yet, so signoff judges the regulator on its schematic. Each row of the
specification has two items.

- ROW is the row on the extracted regulator. It fails with "ldo has no layout yet" until the
  regulator is drawn, and the words after it say how the schematic fared. The repeated line
  `fail output_v: ldo has no layout yet; met on the schematic` therefore means that the row holds
  on the schematic. Its figure is in table.md, and the bracket after the line gives the reason of
  its row in signoff/pending.
- ROW/schematic holds the schematic to the row. The terminal shows it only where it fails, with
  the worst figure and where it was found.

In the run of `make signoff` at commit c5b6d11 the terminal listed 12 of the spec check's 20
failed items and left the other 8 to report.json, which holds them all.

signoff/pending is the list of what is not built or not met. Each row is a key and a reason.

- `ldo:spec:ROW` for every row not yet measured on the extracted regulator, and
  `ldo:spec:ROW/schematic` for a row missed on the schematic, with its worst figure. No row
  misses on the schematic today.
- `build:part:`, `build:cell:` and `build:fault:` for the parts of the tool, the cells and the
  planted faults that are not built or not caught. `build:part:compare:FIGURE` lists each
  figure whose predictions miss the bench, with the ratios.
- `stretch:` for the stretch rows, and `release2:` for the blocks of the next release.

CI prints the list after its tests.

A test of ours that fails today stays in with `#[ignore = "listed miss: ..."]`, the reason
after the colon. `make test` runs these apart (`make misses`) and prints each as
`listed miss: NAME ... FAILED`, and CI counts them beside the tests without failing on them. A
listed miss that passes prints as `... ok`, and its ignore can then go. Three are listed today:
two of the loop broken at FB, which crosses first and again at the local loop's resonance, and
the macro model's dip after the release.

## One bench alone

`signoff sim` runs one or more benches without a sign-off. Give it `--out`, because it empties
its output folder first, and by default that is build/signoff/ldo, where the last sign-off run
lies.

```sh
signoff sim signoff/ldo.toml load_step --schematic --corner typical --samples 0 --at vdd=1.8 --out build/sim/load_step
```

At commit 7504580 this took 2 s. It printed an undershoot of 34.936 mV, a release peak of
1.2333 V and a least VOUT after the release of 1.1987 V, and for each of the three rows whether
the figure meets it. The run lies in
build/sim/load_step/spec/load_step/typical_vdd_1.8/, and table.md and values.csv in
build/sim/load_step/spec/. `--at` sets only the conditions that the bench takes, so load_step,
whose load steps itself, refuses `--at iload=...`. `signoff sim --help` lists the other options.

## What works today

| step | state |
| --- | --- |
| `mesquite size spec/ldo.toml` | checks the specification against the locked limits, reads every table and sizes the whole regulator from the corner with the least margin; writes build/ldo/sizing.toml and build/ldo/prediction.toml and prints each step |
| `mesquite layout` | draws `ldo_pass`, the pass array with its sense finger, `ldo_pair`, the error pair in common centroid inside its guard ring, `ldo_div`, the rhigh divider in the solver's order with its capacitor across R1, and `ldo_cout`, 13 placements of one cap_cmim unit, into build/gds/ |
| `mesquite netlist` | writes the subcircuit of every cell of the regulator from the sizing: the four drawn cells as their layouts hold them, then ldo_amp, ldo_ctrl, ldo_bias, ldo_hold, ldo_core and ldo |
| `mesquite layout --cell sample_hv_nmos` | draws a sample of the multi-finger thick-oxide transistor generator, which the amplifier cells will use |
| `mesquite tables` | sweeps sg13_hv_nmos and sg13_hv_pmos at three corners and three temperatures, and rhigh and cap_cmim at the same corners, into tests/cases/tables/, as the note "gm/ID tables" describes |
| `mesquite compare` | holds the predicted dropout, quiescent current, phase margin, unity-gain frequency, least phase below the crossing and the transient figures against those of the last sign-off run at every point that both hold, and fails on a pair more than 1.5 times apart unless signoff/pending lists it; the transients' voltages are held as excursions from 1.2 V, which also agree within 5 mV |
| `mesquite merge`, `lef`, `veriloga`, `datasheet` | not built yet; each says so and exits non-zero |

The specification, spec/ldo.toml, repeats every row of signoff/ldo.limits.toml with its limit and
conditions, and adds the load, input and temperature ranges and the design inputs (VREF, the bias
current and the output capacitor). A row that differs from the locked one stops the tool with a
message that names it.

Eight benches in benches/ measure every row of the specification: the operating point, the
dropout and line sweeps, the load step and its release, the line step out of dropout, start-up,
the loop gain by double injection and the supply rejection. The note "The regulator at
transistor level" gives the cells, the solver's steps, the benches and their figures. Every row
is met on the schematic at the three corners and over mismatch, but the stretch row of the PSRR
at 1 mA (`make signoff` at commit c5b6d11).

## Commands

| command | what it does |
| --- | --- |
| `make` | builds the tool, draws every view from source and runs `signoff run signoff/ldo.toml` |
| `make tables` | builds the gm/ID tables from nothing with ngspice, one run per table on every core |
| `make size` | sizes the regulator into build/ldo/, building the tables first when they are missing |
| `make test` | builds the tables, runs the tool's own tests and then the listed misses apart, then the generator samples, the same views, the guard-ring check, the whole sign-off run and compare; fails when any of them fails or signoff says FAIL or ERROR, but not on a listed miss |
| `make misses` | runs the tests ignored as listed misses and prints each one's outcome |
| `make compare` | holds the predictions against the last sign-off run in build/signoff/ldo/ |
| `make netlists` | rewrites the committed subcircuits in cells/ after a change of sizes or generators |
| `make guard-ring` | runs our guard-ring check on ldo_pair, which fails when the n-tap ring around the pair is missing, open or outside the pair's well |
| `make samples` | draws the generator samples and runs signoff's DRC, LVS and extraction on them alone |
| `make drawing` | writes doc/ldo_core.svg from the xschem schematic doc/ldo_core.sch |
| `make unchanged BASE=COMMIT` | builds the tool at COMMIT in build/base and fails unless its sizing, predictions, subcircuits and GDS files equal those of this tree, from the same specification and tables |

## Source tree

The tool reads its inputs, sizes the regulator in steps, and writes each cell's views. A cell's
sizing, subcircuit and drawing sit in files named after the cell, for example
src/solver/ldo_pass.rs, src/netlist/ldo_pass.rs and src/layout/ldo_pass.rs.

| folder | what it holds |
| --- | --- |
| src/inputs/ | the specification held against the lock (spec.rs), the installed kit (kit.rs), the table runs (tables.rs) and the table reader (lookup.rs) |
| src/solver/ | `size` in mod.rs, which calls each step in turn and gathers its report lines, and one file per step |
| src/sizing.rs | build/ldo/sizing.toml, which the solver writes and the views read |
| src/netlist/ | the SPICE writer and one file per cell, from ldo.rs to ldo_pass.rs |
| src/layout/ | the generators of ldo_pass, ldo_pair, ldo_div, ldo_cout and the multi-finger transistor, the rhigh and MIM units (resistor.rs, mim.rs), the kit's layers and rules (rules.rs), shared shapes and via stacks (draw.rs, mos.rs), channel tracks (tracks.rs), the nets that the own checks trace (connect.rs), the current limits of metal and cuts (current.rs) and the GDS writer (gds.rs) |
| src/compare.rs | `mesquite compare` |

The solver's steps run in this order.

| step | file | what it sets |
| --- | --- | --- |
| pass | ldo_pass.rs | the pass width and the sense finger |
| divider | ldo_div.rs | the rhigh units of R1 and R2, and their order in the drawn row |
| compensation | compensation.rs | the tail floor and the sinks' ratio to the tail, MNX's range, every transistor (transistors.rs, from units shared by ldo_pair.rs, ldo_amp.rs, ldo_ctrl.rs, ldo_bias.rs and ldo_hold.rs), the capacitor across R1, Cc and Cm |
| capacitors | capacitors.rs | every cap_cmim, the output units of ldo_cout among them, and the pull-down's resistor |
| signs | signs.rs | refuses a positive loop sign read from the written subcircuits, unequal folding sinks or cascodes, and a control section biased from the sense finger |
| balance and line step | transients.rs | refuses a no-load VG that MNX can't balance, and reports the pull-down on a line step |
| predictions | prediction.rs | the loop, the quiescent current item by item, dropout and the transients of the macro model (transients.rs) at the specification's corners; refuses a worst-corner quiescent current over 12 uA and a start-up that settles too late |
| sensitivities | sensitivity.rs | the sensitivities at typical and 50 uA |

Beside the steps, bias.rs holds the bias currents, corners.rs the corners of the tables and of
the specification, device.rs the width and VGS lookups, and poles.rs the loop model, which solves the node
equations at each frequency, with its arithmetic in complex.rs.

## Tools the project needs

- `signoff`, the machine's sign-off command. It runs the kit's KLayout DRC, extracts with Magic,
  matches with netgen, simulates our benches on the extracted netlists and holds every figure
  against the locked specification in signoff/ldo.limits.toml. Its last line is the verdict, and
  only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is still on the pending list.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, with Magic, netgen, KLayout and ngspice 45.
- Rust (cargo) to build the tool.
- Python with KLayout's `klayout` module, for the guard-ring check (`PYTHON_EXE`, python3 by default).
