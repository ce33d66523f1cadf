# mesquite-sizer

mesquite-sizer sizes analog blocks on IHP SG13G2. It reads a specification in TOML, builds gm/ID
tables with ngspice on the installed kit, sizes the circuit, and writes every view of the sized
block: SPICE subcircuits, GDS, LEF, a Verilog-A model and a datasheet. Its first product is the
supply regulator of an inductively powered animal implant, the low-quiescent LDO of "A Design of
Telemetry System for Small Animals" (section III.B.2).

## What works today

| step | state |
| --- | --- |
| `mesquite layout` | draws `ldo_pass`, the pass array with its sense finger, into build/gds/ |
| `mesquite netlist` | writes the subcircuit of each drawn cell, with the sizes that the layout holds |
| `mesquite tables`, `size`, `merge`, `lef`, `veriloga`, `datasheet`, `compare` | not built yet; each says so and exits non-zero |

Sizes come from sizing/provisional.toml until the solver writes its own. signoff/pending lists
every row, cell, part and fault of the specification that is not built or not met yet.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds the tool, draws every view from source and runs `signoff run signoff/ldo.toml` |
| `make test` | runs the tool's own tests, then the same views and the whole sign-off run; fails when signoff says FAIL or ERROR |
| `make netlists` | rewrites the committed subcircuits in cells/ after a change of sizes or generators |

CI runs `bash .ci/run`, which installs what it needs, calls `make test` and prints the open items.

## Tools the project needs

- `signoff`, the machine's sign-off command. It runs the kit's KLayout DRC, extracts with Magic,
  matches with netgen, simulates our benches on the extracted netlists and holds every figure
  against the locked specification in signoff/ldo.limits.toml. Its last line is the verdict, and
  only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is still on the pending list.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, with Magic, netgen, KLayout and ngspice 45.
- Rust (cargo) to build the tool.
