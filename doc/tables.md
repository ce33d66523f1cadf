# gm/ID tables

The solver sizes every transistor of the regulator from gm/ID tables that `mesquite tables`
builds with ngspice on the installed kit. It also reads the rhigh and cap_cmim figures from the
same build, so that the divider and the capacitors follow the kit's corners too. The tables land
in tests/cases/tables/ and are never committed. `make tables` builds them from nothing.

## Transistor tables

We sweep sg13_hv_nmos and sg13_hv_pmos at W = 10 um with one finger, each length as its own
instance on shared gate and drain sources.

| axis | values |
| --- | --- |
| L | the shortest thick-oxide gate (0.45 um NMOS by Gat.a3, 0.4 um PMOS by Gat.a4), 1, 2, 4 and 8 um |
| VDS | 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 1.8, 2.5 and 3.3 V |
| VGS | 0 to 3.3 V in 10 mV steps |
| corner | mos_tt, mos_ss and mos_ff of cornerMOShv |
| temperature | -20, 27 and 85 C |

Each table, `{device}_{corner}_{temp}.csv`, holds id, gm, gds, cgg and vth, read through the
inner PSP instance (`@n.xl1.nsg13_hv_nmos[gm]` and the like), and the derived gm/ID, gm/gds,
ID/W, Cgg/W and fT = gm / (2 pi cgg). The PMOS runs with its source and body at ground and a
negative gate and drain, so its table holds magnitudes, VSG and VSD in the VGS and VDS columns.

The reader interpolates linearly in VGS and VDS and in the logarithm of L. It interpolates the
logarithms of id, gds and cgg, so that a current in weak inversion and a current that falls as
1/L both come out close, and gm/ID and vth as they are. A point outside the grid is refused,
never extrapolated.

## Passives

Each corner also has a run of four rhigh resistors (0.5 and 1 um wide, 10 and 20 um long), two
square cap_cmim (10 and 20 um) and four more rhigh units (0.5 and 4 um wide, 1 and 20 um long)
for the capacitance to the substrate terminal bn. The resistor corner follows the MOS corner as
in the specification's corners, res_typ with tt, res_wcs with ss and res_bcs with ff, and the
same for cap_typ, cap_wcs and cap_bcs.

- The slope of R against length at each width gives the sheet resistance and the narrowing of
  the drawn width. The intercept gives both heads together.
- The two squares give the capacitance per area and per perimeter.
- The four further units, each with both terminals on one AC source and bn at ground, give the
  rhigh capacitance to bn as -imag(i) / (2 pi f) at 1 MHz, as the squares do.

The tables that `make` built at commit 366b0b2, where they were missing, hold these figures.

| corner | temp (C) | rhigh sheet (ohm) | narrowing (um) | heads (ohm um) | cmim area (fF/um2) | cmim perimeter (fF/um) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | -20 | 1513.3 | 0.080 | 178.3 | 1.500 | 0.040 |
| tt | 27 | 1360.0 | 0.080 | 160.3 | 1.500 | 0.040 |
| tt | 85 | 1188.2 | 0.080 | 140.0 | 1.500 | 0.040 |
| ss | -20 | 1891.6 | 0.080 | 178.4 | 1.650 | 0.040 |
| ss | 27 | 1700.0 | 0.080 | 160.3 | 1.650 | 0.040 |
| ss | 85 | 1485.2 | 0.080 | 140.1 | 1.650 | 0.040 |
| ff | -20 | 1135.0 | 0.080 | 178.3 | 1.350 | 0.040 |
| ff | 27 | 1020.0 | 0.080 | 160.2 | 1.350 | 0.040 |
| ff | 85 | 891.1 | 0.080 | 140.0 | 1.350 | 0.040 |

### rhigh capacitance to bn

The solver sizes the capacitor across the divider's upper resistor from the capacitance of the
rhigh units to bn. The kit's rhigh subcircuit adds the head length lhead (0.86 um) to the body's
length when it hands area and perimeter to the model. A unit therefore carries
a part that grows with its width alone and a fixed part, besides the parts in drawn area and
drawn perimeter. We keep them as two further quantities rather than let area and perimeter
absorb them.

- `rhigh_area_ff_per_um2` per drawn area w l.
- `rhigh_perimeter_ff_per_um` per drawn perimeter 2 (w + l).
- `rhigh_heads_ff_per_um` for both heads per um of drawn width.
- `rhigh_unit_ff` for both heads, fixed per unit.

The slope against length at each width gives area and perimeter, and the intercepts give the
heads. The reader's `rhigh_substrate_f` adds the four parts for one unit.

Figures from `make tables` at commit b8f145f, the same in all nine tables:

| area (fF/um2) | perimeter (fF/um) | heads (fF/um) | fixed (fF) |
| --- | --- | --- | --- |
| 0.0900 | 0.0250 | 0.0774 | 0.0430 |

They equal the model card's ca and cp, lhead times ca, and lhead times 2 cp. The model has no
corner or temperature term for this capacitance. A 1 um by 100 um unit comes to 14.17 fF.

We checked the form on units that the table does not run, with runs of ngspice at res_typ 27 C,
res_wcs -20 C and res_bcs 85 C. An 8 um square gave 7.2222 fF and a 0.5 um by 150 um unit
14.3567 fF at all three, and the table's form gives the same to the printed digits. Area and
perimeter alone, solved from the two 20 um long units, would miss these by -5.4 % and +3.7 %, and
a 1 um by 60 um unit by +2.8 %.

## Second simulations

Each kind of figure in the tables is held against a second source in tests/tables.rs.

| figure | second source | tolerance | found |
| --- | --- | --- | --- |
| gm/ID and ID of sg13_hv_pmos, L = 2 um, VSG = 0.7 V, VSD = 0.5 V, ss, -20 C | a hand-written operating point with the source at 1.5 V, the current read from the supply | 5 % | 27.16 both, currents equal |
| gm/ID, ID and gm/gds of sg13_hv_nmos between grid points (L = 1.5 um, VGS = 0.705 V, VDS = 0.65 V), tt, 27 C | an operating point at that bias | 3 %, 5 % and 10 % | 1.30 %, 2.12 % and 2.14 % apart |
| rhigh sheet resistance at 27 C | rsh_rhigh of the kit's res_typ, res_wcs and res_bcs corners (1360, 1700 and 1020 ohm) | 1 % | within 0.001 % |
| cmim capacitance per area at 27 C | cap_carea of the kit's cap_typ, cap_wcs and cap_bcs corners (1.5, 1.65 and 1.35 fF/um2) | 1 % | within 0.001 % |
| rhigh capacitance to bn per area and per perimeter at tt 27 C, ss -20 C and ff 85 C | ca and cp of the kit's rhigh model card (0.09 fF/um2 and 0.025 fF/um) | 1 % | within 0.001 % |
| rhigh capacitance to bn of one unit, w = 1 um, l = 60 um, tt, 27 C | a hand-written AC run of that unit at 100 kHz | 2 % | 8.5704 fF both |

The "found" column is from `cargo test --release --test tables -- --nocapture` on the same
tables, and the run at commit 366b0b2 gave the same. The first comparison shares the model with
the table, so it checks the sweep, the columns and the signs rather than the model. The second is
the error of the interpolation.

## Build time

`mesquite tables` makes 27 ngspice runs, 18 transistor sweeps and 9 passive runs. On this
machine (8 cores) they took 1.1 to 1.2 s in three runs of `make tables`, and 2.8 to 2.9 s in
three runs with `--jobs 2` under `taskset -c 0,1`. Since the passive runs also measure the
rhigh capacitance, one run on 8 workers at commit 5d5036b took 1.0 s, and the `make tables` of
the CI run under `taskset -c 0,1` at commit dceafca took 3.1 s on 2 workers.

## Failures

- A run that fails, or prints an error, removes its table and the command lists every such run
  with its folder under build/tables/ and exits non-zero.
- A kit that is not installed stops the command before any run.
- The reader refuses a table that is missing, cut, garbled, holds a NaN or a non-positive
  current, gds or cgg, or gives a grid point twice, and names the file and line.
