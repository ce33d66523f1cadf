# ldo_div and ldo_cout, the passives of the regulator

ldo_div is the feedback divider of the implant LDO, the regulator built after "A Design of
Telemetry System for Small Animals", section III.B.2. R1 runs from VSENSE to FB and R2 from FB to
VSS, in equal rhigh units, so that FB sits at 0.5 V when VOUT is 1.2 V. A cap_cmim across R1
flattens FB / VSENSE against the capacitance at FB. ldo_cout is the 100 pF output capacitor from
VOUT to VSS, a cell of its own beside the core. `mesquite layout` draws both cells from
build/ldo/sizing.toml, and `mesquite netlist` writes their subcircuits from the same sizes.

## Ports

| cell | port | net in the regulator | inside the cell |
| --- | --- | --- | --- |
| ldo_div | VSENSE | the sensed output | first unit of R1, bottom plate of the capacitor across R1 |
| ldo_div | FB | the error amplifier's input | last unit of R1, first unit of R2, top plate of the capacitor |
| ldo_div | VSS | ground | last unit of R2, both heads of each dummy, the units' substrate, the p-tap ring |
| ldo_cout | VOUT | output | every top plate, on TopMetal1 |
| ldo_cout | VSS | ground | every bottom plate, on Metal5 |

## Sizes

| element | cell | type | size | count |
| --- | --- | --- | --- | --- |
| R1 units | ldo_div | rhigh | w = 1 um, l = 64.4 um | 7 |
| R2 units | ldo_div | rhigh | w = 1 um, l = 64.4 um | 5 |
| dummies | ldo_div | rhigh, every terminal on VSS | w = 1 um, l = 64.4 um | 2 |
| CFF | ldo_div | cap_cmim, FB on the top plate | 10.25 um by 10.25 um, 0.159 pF | 1 |
| output units | ldo_cout | cap_cmim, VOUT on the top plate | 71.55 um by 71.55 um, 7.69 pF | 13 |

The sizes are those of the solver at commit b139bef. The divider reads 1.144 Mohm at the typical
corner and draws 1.05 uA from 1.2 V. FB takes the top plate of CFF because the bottom plate on
Metal5 carries the larger capacitance to what lies beneath it, and VSENSE is the low-impedance end.

## Layout of the divider

The fourteen units stand side by side in one row on a 2 um pitch, with 1 um between bodies. The
solver gives the row as D R1 R2 R1 R2 R1 R1 R2 R1 R2 R1 R2 R1 D. R2, the resistor with fewer
units, is spread evenly among the units of R1, unit k at the floor of (k + 1/2) 12 / 5. The
centroids of R1 and R2 then lie 0.17 of a pitch apart. Seven and five units cannot share one
centroid in a row of twelve, because a mirrored row holds an even count of each.

- Each unit is a PolyRes body under its own SalBlock, with a GatPoly head at each end. The head's
  contact row stands exactly Rhi.d from the SalBlock and keeps Cnt.d of poly beyond it.
- One rectangle of identical pSD and nSD (Rhi.b) covers the whole row and encloses the poly by
  Rhi.c, and EXTBlock covers the same rectangle (Rhi.e). It also holds each SalBlock, which runs
  Sal.c beyond its body. The SalBlocks of two units stand 0.6 um apart, past Sal.b.
- R1 runs left to right through its units from VSENSE, and R2 right to left from FB, so that the
  FB wire joins two neighbouring units. Both chains turn at every unit, and FB ends below the row.
- Every head climbs on a Metal1 stub to its net's Metal2 track in a channel below or above the
  row. The tracks are assigned by the left-edge rule (src/layout/tracks.rs). VSS has a track in
  each channel across the whole row, joined by Via1 to the ring on both sides.
- A p-tap ring on VSS surrounds the row and both channels, EXT.c beyond the EXTBlock, so that the
  units' substrate terminal is VSS as the schematic has it.
- CFF sits below the ring. FB falls on Metal3 from its track to a stack that rises to TopMetal1,
  and a TopMetal1 strip carries it onto the top plate. VSENSE falls on a Metal3 strap outside the
  ring's left side to a Metal5 tab of the bottom plate. The tab's Via4 stands far from the MIM.

The generator reads the drawn row back from the geometry before it writes anything. It follows
Metal1, Via1 and Metal2 from the VSENSE label to FB and from FB to VSS, marks a unit with both
heads on VSS as a dummy, and fails when the row differs from the solver's.

## Layout of the output capacitor

ldo_cout places one unit cell, ldo_cmim_71550, thirteen times, in two full rows of five and a row
of three, as two arrays. The unit cell holds the MIM, its Metal5 bottom plate MIM.c larger, a
TopMetal1 top plate that covers the MIM exactly, and a field of TopVia1 TV1.d inside the top plate,
which is more than MIM.d asks. No MIM is drawn in the top cell.

- Bottom plates stand 2 um apart, past M5.f, so the top plates stand 3.2 um apart, past TM1.b.
- VOUT straps join the top plates on TopMetal1 across the upper third of each unit, along every row
  and up the first column. VSS straps join the bottom plates on Metal5 across the lower third.
- Each strap is 2 um wide. It carries 30 mA on TopMetal1 and 4 mA on Metal5 at the DC current
  densities of the kit's technology LEF, against the 1 mA load, which src/layout/current.rs checks.

The same unit generator (src/layout/mim.rs) draws a unit of any side from MIM.a up to MIM.g. Cc,
the pull-down's coupling capacitor and both capacitors of the held reference fit in one unit. Cm
is one square of 78.35 um, 6,139 um2, over MIM.g. The generator refuses it, and it waits for the
solver to split it into equal units.

## Results

Sign-off figures come from `signoff run signoff/ldo.toml --only drc,lvs,pex` on eight cores at
b139bef. The times per cell come from the same command in a scratch copy whose configuration
lists that cell alone.

| figure | ldo_div | ldo_cout |
| --- | --- | --- |
| drc | no violation | no violation |
| lvs | 15 devices and 3 ports match | 13 devices and 2 ports match |
| area (signoff) | 2,664.9 um2, 31.5 um by 84.5 um | 82,621 um2, 371.8 um by 222.3 um |
| share of the core's 0.03 mm2 | 8.9 % | outside the core's budget |
| wiring capacitance (pex) | 179.6 fF | 679.7 fF |
| DRC, LVS, extraction time alone | 5 s, 1 s, 1 s | 9 s, 1 s, 2 s |
| GDS file | 15,346 bytes | 2,268 bytes |

With all four drawn cells in one run, DRC took 7.9 s, LVS 1.6 s and extraction 1.6 s. The MIM
alone covers 66,550 um2 of ldo_cout, 81 % of its outline. Within ldo_div, FB carries 1.1 fF of
wiring to VSENSE and 3.5 fF to VSS in the extraction, beside 0.15 fF to the units and their heads.

## Tests

tests/passive_layout.rs holds the generators to the drawing and to a second calculation.

| test | what it compares | result at b139bef |
| --- | --- | --- |
| resistance by geometry | the drawn bodies' squares at 1360 ohm/sq of the narrowed width, and both heads, against the solver | 1.144319 against 1.144 Mohm |
| resistance by extraction | an ngspice operating point of the ldo_div that `signoff extract` wrote, at res_typ, against the geometry | 1.144322 Mohm, FB at 0.4999994 V |
| output capacitance | 13 units calculated from 1.5 fF/um2 and 0.04 fF/um, the kit's figures for cap_cmim, against an AC run at 100 kHz of the extracted ldo_cout | 99.98 pF calculated, 100.12 pF extracted |
| order | the row read back from the drawing against the solver's; R1 and R2 exchanged at places 1 and 2, 2 and 3, and 10 and 11 must fail | as expected |
| file limit | every drawn cell under 50,000 bytes; ldo_cout with its unit drawn flat must fail the limit | 453,792 bytes flat, refused |

The tolerances are 0.5 % for the geometry, 2 % for the extractions and 0.2 % for FB, which a
factor of 2 or an exchanged R1 and R2 would break. tests/cli.rs refuses a missing, garbled or
short sizing for both cells and writes nothing. A unit under Rhi.a or Rhi.f, a MIM over MIM.g or
under MIM.a, a row with other counts than the sizing's and a divider without its FB label are
refused too.

## Fault

The fault divider_open in signoff/ldo.toml runs tests/faults/divider_open.py in a copy of the
project. The script removes the PolyRes body of the unit at the centre of the row from the built
build/gds/ldo_div.gds. lvs of ldo_div then finds three rhigh in the layout against two in the
schematic and two unmatched nets, and the fault is caught. The faults group took 652 s with all
seven faults, on the code of b139bef and eight cores shared with the test runs.

## Not done

- The divider's and the capacitor's places in the core floor plan, and the top cell ldo.
- The split of Cm into units that the MIM generator draws.
- ldo_cout has no substrate tap of its own, so its extraction ties the substrate under the plates
  to ground through signoff's untied-substrate node. In ldo the core's taps hold it at VSS.
