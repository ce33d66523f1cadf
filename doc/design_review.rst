=======================================
Findings on the first plan of the LDO
=======================================

The regulator is the low-quiescent LDO of the implant supply, built after the one in
"A Design of Telemetry System for Small Animals", section III.B.2. It takes the rectifier
output of 1.5 to 3.3 V and holds VOUT at 1.2 V for loads up to 1 mA, with a 100 pF output
capacitor and at most 15 uA of quiescent current. An sg13_hv_pmos pass device MP carries the
load, and two paths in parallel drive its gate VG. The fast path is a single-stage PMOS-input
folded cascode. Its pair compares FB with VREF, its cascoded mirror load delivers the full
gm of the pair at VG, and Cc from VOUT to VG splits the poles. The slow path is a two-stage
Miller control section of about 60 dB. It steers current into the mirror's diode branch
through MNX and sets the output accuracy and the line and load regulation at DC. A
load-tracking bias copies a share of the load current from a sense finger beside the pass
into the tail and both folding sinks. The unity-gain frequency then follows the output pole
from a low floor at no load up to 1 mA.

This note holds the twenty findings on the first plan of the regulator. For each one we give
the failing case, its severity, the fix that the design carries and the test or run that
covers it. Ten findings are serious and ten are minor. Every finding has a fix, and none of the
fixes eases a limit of the specification.

The fixes add four binding rows to the locked limits.

- ``output_noload_v`` holds the output at no load in the same window as the loaded output.
- ``pm_noload_deg`` asks for at least 45 degrees of phase margin at no load.
- ``load_release_peak_v`` caps VOUT at 1.32 V after the load falls from 1 mA to 50 uA.
- ``line_step_peak_v`` caps VOUT at 1.32 V after a line step out of dropout.

How coverage is named
---------------------

The last column of the table names the covering test by its name in the project.

- A ``spec:`` name is a row of the locked limits, judged by signoff at the three corners.
  Rows ending in ``_mc`` are the twins over 30 fixed-seed mismatch samples at the typical
  corner.
- A ``[[fault]]`` name is a fault planted in the design, which must make the named row or
  check fail.
- The solver's tests and our own tests are tests of the tool itself.
- ``mesquite compare`` holds the solver's predictions within a factor of 1.5 of the
  simulated figures.

Findings and their coverage
---------------------------

The covering tests below are built and run in CI, with two exceptions. The comparison variant
of finding 10 is not built, so ``signoff run signoff/ldo_stack.toml`` does not run yet. The
file-size test of finding 8 holds ldo_pass only, because no MIM unit is drawn yet. Where a
covering row misses on the schematic, the list after the last table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 29 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - FB drove MD2 on the output side, so a rise of VOUT lowered VG and turned the pass
       harder on. The fast path was positive feedback from the handover to the crossover at
       every corner and load.
     - serious
     - FB now drives MD1 on the diode side and VREF drives MD2. The solver rejects any path
       whose DC loop gain has the wrong sign.
     - The solver's test with FB and VREF swapped, which must fail. ``spec:pm_deg`` and
       ``spec:pm_noload_deg``.
   * - 2
     - MP2 was driven by the control section instead of mirrored from MP1, so only gm(MD)/2
       reached VG. The predicted UGF of 0.45 MHz stood against about 0.22 MHz in simulation,
       a ratio of 2.0 that ``mesquite compare`` rejects.
     - serious
     - The pair works into a cascoded PMOS mirror, and the control section adds current into
       its diode branch.
     - ``mesquite compare`` on ``ugf_hz`` at every corner and load, and an independent
       calculation of the UGF at the typical corner.
   * - 3
     - The control output sat on the gate of MP2 and had to follow VIN. At fast_hot and 3.3 V
       it slewed at about 0.025 V/us against a 0.33 V/us ramp, which kept VOUT near 0 V for
       about 110 us and gave 8 to 14 dB of supply gain from 40 kHz up.
     - serious
     - The control output drives MNX, an NMOS referred to VSS that adds current into the
       mirror's diode branch, so the mirror gates follow VIN through the diode.
     - ``spec:startup_settle_us`` and the stretch row ``spec:psrr_db``.
   * - 4
     - On a load step from 50 uA to 1 mA, a charge model with the ngspice pass curves gave
       193 to 261 mV of undershoot against the 200 mV limit. Only 0.5 uA pulled VG down, and
       the adaptive tail fed the pair but not the sinks, so the cascode branches ran dry at
       1 mA.
     - serious
     - A load-tracking bias sets the tail and both folding sinks together, each sink at 0.75
       of the tail or more. A capacitively coupled pull-down on VG with no static current and
       a smaller pass complete the fix, and the solver predicts the undershoot from charge.
     - ``spec:undershoot_mv`` and ``spec:undershoot_mv_mc``, with the solver's predicted
       undershoot printed beside the bench figure.
   * - 5
     - With a 400 um pass and VG close to 0 V in dropout, the half-width copy still carried
       1 mA at 83 to 194 mV. A solver that took the best corner chose about 212 um (190 mV),
       so neither dropout fault was caught and signoff's fault check failed.
     - serious
     - The pass is sized from the real VG floor at the worst corner with a margin below 1.6,
       which we expect to give 130 to 200 um. The solver prints the half-width dropout and
       requires at least 230 mV.
     - ``[[fault]] pass_half_width`` on ``spec:dropout_mv``, and ``[[fault]]
       solver_best_corner`` on the solver's worst-corner test.
   * - 6
     - At no load the pass carried only the divider current of 0.7 to 1.6 uA, so the output
       pole sat at 20 to 28 kHz and the loop crossed at 70 to 110 kHz with 5 to 21 degrees of
       margin. At fast_hot the swing stopped at VIN - 0.3 V, so the pass carried 3.1 uA and
       VOUT drifted to about 2.2 V with no row to catch it.
     - serious
     - A bias floor near 0.1 uA keeps the no-load UGF below the output pole, and a wide-swing
       cascode lets VG reach VIN - 0.2 V. Two new rows hold the no-load case.
     - ``spec:output_noload_v`` and ``spec:pm_noload_deg``.
   * - 7
     - At slow_cold the pair works only from VIN of about 1.40 V, when VOUT already follows
       VIN at 1.39 V. With the control section wound up and nothing pulling VG up, VOUT
       followed VIN to 1.49 V (and towards 3.3 V at fast_hot), and a line step out of
       dropout failed the same way with no bench to show it.
     - serious
     - We add a start-up hold on the amplifier bias, a clamp on the control output and a
       class-AB pull-up on VG. A new line_step bench from 1.3 V to 3.3 V feeds a new peak
       row, and the solver predicts the start-up peak.
     - ``spec:startup_peak_v``, ``spec:startup_settle_us`` and ``spec:line_step_peak_v``.
   * - 8
     - Cells broke the 50 KB file limit. A flat 8 pF MIM unit needs about 3,100 vias
       (200 KB), and the flat pass array about 1,200 contacts plus vias (170 KB).
     - serious
     - Contact and via fields are AREFs of one-via cells, and the MIM units are placements of
       one unit cell.
     - Our file-size test, in which a unit drawn flat must fail. For ldo_pass it passes with
       arrays (6,442 bytes) and refuses the contact field drawn flat (55,634 bytes), as
       ``cargo test --release --test pass_layout -- --nocapture`` prints.
   * - 9
     - CI needed 62 to 70 minutes on 2 cores against a 60 minute limit. The load came from
       about 550 runs with 30-sample twins at every condition, two whole configurations,
       transients of 20 to 40 s and six fault rebuilds.
     - serious
     - Mismatch twins stay only where matching matters, and the comparison variant runs
       without transients. Transients start from the operating point and end 10 us after the
       last edge, and each bench is timed once.
     - The CI wall time printed by .ci/run, and the bench times in "The regulator at transistor
       level", section "Run times".
   * - 10
     - The comparison variant is expected to miss the output row. Under binding rows it
       would fail CI when run whole, or block every release from the pending list.
     - serious
     - The variant has a limits file of its own in which every row is stretch.
     - ``signoff run signoff/ldo_stack.toml`` in CI.
   * - 11
     - On a load release from 1 mA to 50 uA with 0.5 uA of pull-up, VOUT overshot by about
       230 mV to 1.43 V, and no row held it.
     - minor
     - We add a class-AB pull-up on VG and a new row ``load_release_peak_v`` with a limit of
       1.32 V.
     - ``spec:load_release_peak_v``.
   * - 12
     - A control-section pair of minimum size had 12.7 mV of offset sigma, which reaches VOUT
       as 30 mV sigma. The worst of 30 samples then lands near 70 mV.
     - minor
     - The control pair has at least 3 um2 per device and is laid out in common centroid.
     - ``spec:output_v_mc``.
   * - 13
     - With the handover two decades below the UGF, Cm at a tenth still left 52 degrees, so
       the Miller fault went uncaught. At one decade the same fault drops the margin to about
       36 degrees.
     - minor
     - The doublet sits one decade below the UGF, and the solver prints the margin with Cm at
       a tenth.
     - ``[[fault]] miller_tenth`` on ``spec:pm_deg``.
   * - 14
     - ``mesquite compare`` reads report.json, which does not exist before ``signoff run``.
       Its tests had no case of a missing or garbled report.
     - minor
     - CI runs compare after ``signoff run``. New tests cover a missing report, a missing
       figure and a number that does not parse.
     - Our tests of ``mesquite compare`` and the order of the steps in CI.
   * - 15
     - Counted from the end of the ramp, settle_us is negative when VOUT settles during the
       ramp. signoff refuses a figure that meets a lone maximum only by its sign.
     - minor
     - settle_us counts from the start of the ramp, and the row allows 30 us from there.
     - ``spec:startup_settle_us``.
   * - 16
     - Below about 1 V the ideal 1 mA sink of the dropout sweep pulls VOUT towards large
       negative values. ngspice may then abort, which voids the run.
     - minor
     - The sweep stops just past the 12 mV point.
     - ``spec:dropout_mv``.
   * - 17
     - The start-up bench used an ideal IBIAS that forces 1 uA even at VIN = 0.
     - minor
     - In the startup bench the bias source follows VIN.
     - ``spec:startup_peak_v``.
   * - 18
     - spec/ldo.toml and the locked limits are two copies of one table, and they can drift
       apart.
     - minor
     - ``mesquite size`` checks its specification against the locked limits and stops on any
       difference.
     - Our test with one limit changed, which must fail.
   * - 19
     - The output pole was written as gm(MP) / CL without the gate node. That gives 1.6 MHz,
       where the full expression with C1 gives about 0.9 MHz at 50 uA.
     - minor
     - The solver uses the full expression gm(MP) Cc / (C1 CL + Cc (C1 + CL)).
     - ``mesquite compare``, and an independent calculation of p2.
   * - 20
     - The ratio mismatch of the divider was stated as 0.3 %, while twelve units 1 um wide
       give 0.36 %.
     - minor
     - The figure is corrected to 0.36 %, about 2.5 mV sigma on VOUT.
     - ``spec:output_v_mc``.

Where a planted fault is still not caught, it stays in the list as a miss, and we do not make
the design weaker to catch it.

Second review
-------------

Four more cases were raised by reading the plan. We ran the shortest simulation that would show
each one. The decks are in studies/review2, and ``make -C studies/review2`` runs them into
build/studies/review2. Cases 2 and 4 use a behavioural macro model of the amplifiers around the
kit's pass device (150 um, L = 0.4 um, tt, 27 C, 1.8 V), so their figures are feasibility
figures and not a design. None of the parts that these cases concern is built yet, so each rule
below stands in the reason of the pending row of that part.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - failing case
     - what the run showed
     - rule for the part
   * - 1
     - The planned transient pull-down couples VOUT to the gate of an NMOS. A fall of VOUT turns
       it off, and a rise turns it on and pulls VG down, which is positive feedback on a load
       release.
     - It holds. With a 1 pF coupling capacitor and 100 mV steps, the NMOS sink fell by 20 nA on
       the fall and rose by 24 nA on the rise (case1/nmos_pulldown.cir, tt, 27 C). A PMOS coupled
       to VOUT feeding an NMOS mirror rose by 201 nA on the fall and fell by 183 nA on the rise
       (case1/pmos_mirror_pulldown.cir).
     - The pull-down senses a fall of VOUT through a PMOS held just below threshold and sinks
       from VG through an NMOS mirror. The solver's sign check covers this path too.
   * - 2
     - A control section whose Miller zero is fixed cannot follow the load-tracking loop, and
       after a release from 1 mA its stale correction can shut the pass off.
     - It holds. A zero at 44 kHz left minus 3 degrees of margin at no load, and one at 3.1 kHz
       left 42 degrees (case2/loop_gain.cir). After a release with the 3.1 kHz zero, VOUT fell
       to 0.32 V and took 31 us to settle within 10 mV (case2/release_settling.cir).
     - The control section's input stage and the MNX current scale with the load-tracking bias,
       its zero leaves 45 degrees at no load, and the load-step bench also reports the lowest
       VOUT after the release.
   * - 4
     - The pole at FB is missing from the stability budget. FB sees 292 kohm, so 0.1 to 0.2 pF
       there takes most of the margin at 1 mA.
     - It holds. At 1 mA the margin fell from 47 degrees to 10 degrees with 0.1 pF at FB and to
       3 degrees with 0.2 pF. A capacitor across R1 of R2/R1 times the FB capacitance gave the
       47 degrees back (case4/fb_pole.cir).
     - The divider carries a capacitor across R1 of about R2/R1 times the capacitance at FB,
       and the solver's pole list holds the FB pole and this zero.

Case 3 did not hold as stated. It said that no single release threshold of the start-up hold
can serve both start-up and the dropout reading at slow_cold. With a 4/1 um pair at gm/ID of
about 20 and a weak-inversion tail, the tail kept 95 % of 0.5 uA down to VIN = 1.33 V and 99 %
down to 1.40 V (case3/pair_headroom.cir, ss, -20 C). A threshold between 1.33 and 1.388 V
therefore serves both at that corner. The window is 58 mV wide and must also hold the
threshold's own spread over corners and mismatch, so the hold is drawn with that window as its
target, or with hysteresis where the spread does not fit.

The pull-down of case 1 was replaced by the common-gate NMOS of finding 21 below, because a PMOS
that senses VOUT from VIN also senses every step of the input.

Review of the changed parts
---------------------------

The plan was changed to carry the fixes of the four cases above and the new locked row
``load_release_min_v``. A review of the changed parts then raised five more faults, which we
number 21 to 25 after the first twenty. Three are serious and two are minor, and no limit was
eased to fix them. The solver's figures below come from ``mesquite size spec/ldo.toml`` and
the sign-off figures from the sign-off run on the schematic, both at commit d32636c, and the
figures of finding 23 from ``make -C studies/hold`` and the solver's tests on the same committed
cells. All five are built and covered by the solver's tests. For findings 21 to 23 we have since
run the line-step and DC benches on the schematic at commit adc0c6a with ``signoff sim``, and
each row below names its run. The loop bench's rows of findings 24 and 25 come from the sign-off
run at commit 445c54c. At commit 366b0b2, ``make`` with its sign-off run and ``cargo test
--release --locked --test solver --test circuit_benches -- --nocapture`` gave the same figures.
We did not run ``make -C studies/hold`` again.

.. list-table::
   :header-rows: 1
   :widths: 4 25 8 33 30

   * - #
     - failing case
     - severity
     - fix in the design
     - covered by
   * - 21
     - The pull-down of the second review sensed VOUT through a PMOS from VIN, so it saw VIN
       minus VOUT. On the line step from 1.3 to 3.3 V at fast_hot it sank 76 uA from VG and
       drove VOUT to about 2.1 V in the review's macro model. The sign check could not see it,
       because the path from VIN closes no loop.
     - serious
     - MPD in ldo_amp is an NMOS with its drain on VG and its gate on PDB, which comes from the
       replica MPDR in ldo_core. Its source SPD is coupled to VOUT by CPD, a 1 pF cap_cmim, and
       held near VSS by RPD, about 500 kohm of rhigh. MPDR has its own rhigh source resistor
       RPDR equal to RPD. No terminal of the pull-down is at VIN.
     - The solver's sign check refuses by name a pull-down with a terminal at VIN, and it
       refuses one coupled to VOUT at its gate as a positive loop
       (``pulldown_from_vin_or_through_its_gate_is_refused``). The solver's line-step case
       (``pulldown_stays_put_on_a_line_step_at_fast_hot``) steps VIN from 1.3 to 3.3 V at ff
       85 C. The standing sink goes from 82.2 to 104.3 nA at 50 uA and from 57.3 to 99.9 nA at
       1 mA, only through the rise of its drain, and stays below twice its standing 80 nA.
       ``signoff sim signoff/ldo.toml line_step --schematic --corner fast_hot --samples 0
       --at iload=50u,1m`` at commit adc0c6a runs the line-step bench with the pull-down in
       place. ``spec:line_step_peak_v`` misses at both loads, with 2.622 V at 50 uA and
       1.796 V at 1 mA against at most 1.32 V. ``spec:line_step_min_v`` misses too, with dips
       to 0.027 V at 50 uA and 0.632 V at 1 mA against at least 1.05 V. VOUT stood at 1.252
       and 1.186 V before the step.
   * - 22
     - To remove 0.35 pC from VG within the 1 us ramp, the pull-down must stand at about 80 nA,
       which is close to the 0.1 uA tail floor. At fast_hot, 3.3 V and no load, a 70 nA replica
       cell pulled VG to 0.08 V and VOUT to 3.3 V in the macro model. The slow path, scaled
       down to the floor, had too little range to win back the difference.
     - serious
     - The solver prints the no-load balance of VG at every corner and temperature of the
       tables at 1.5 and 3.3 V, 18 lines in all. It reads the standing current of the pull-down
       from the tables at VG, which gives 82 to 113 nA with the highest, 112.9 nA, at ff,
       -20 C and 3.3 V. The fixed range of MNX is that worst-corner sink plus 100 nA, set by
       MNXF mirrored from IBIAS. The solver refuses any corner where the range of MNX falls
       short.
     - ``no_load_balance_is_printed_and_held_at_every_corner``, in which a case 0.1 nA short
       fails. The sign-off run on the schematic at commit d32636c met
       ``spec:output_noload_v`` with 1.2000 to 1.2001 V at all three corners and both inputs.
       It met ``spec:iq_ua`` with at most 3.969 uA, at fast_hot and 3.3 V, and
       ``spec:iq_ua_mc`` with at most 3.390 uA over 30 samples. ``signoff sim signoff/ldo.toml
       dc --schematic --corner fast_hot --samples 0 --at iload=0 --at vdd=1.5,3.3`` at commit
       adc0c6a, with the pull-down's standing sink in place, meets ``spec:output_noload_v``
       with 1.20001 V at both inputs. It meets ``spec:iq_ua`` with 3.847 uA at 1.5 V and
       3.969 uA at 3.3 V.
   * - 23
     - The line-step bench started from the operating point at 1.3 V, below the lowest release
       of the start-up hold (1.33 V at slow_cold). The hold was then engaged and the pass off,
       and the ideal 1 mA load pulled VOUT to -30 V. The peak row passed without testing the
       exit from dropout.
     - serious
     - The plan gives the hold hysteresis, with its falling threshold below 1.3 V at
       slow_cold, and brings the bench to 1.3 V by a slow ramp down from the corner's supply.
       A hold that holds on a level alone, with a detector of VIN against VREF, two inverters
       and a switch from VIN to VG, made the operating point of ngspice fail at 28 of 36 DC
       points (three corners, 1.5, 1.8 and 3.3 V, four loads), because source stepping ramps the
       input through the held state (studies/hold). The hold in ldo_core is therefore armed by
       the rise of VIN through a 1 pF capacitor and disarmed by the detector above its
       threshold. It holds only while the input climbs below 1.357 V at slow_cold, never on a
       falling or steady input, so its falling threshold lies below any input, and its switch is
       limited to 5 uA. With it, all 36 points converge.
     - ``hold_threshold_at_and_just_past_its_window`` holds the solver's 1.357 V inside 1.33 to
       1.388 V. ``hold_keeps_the_pass_off_while_the_input_climbs`` ramps VIN to 1.5 V in 10 us
       at slow_cold and reads VOUT at 1.2 V of input, 0.066 V with the hold and 0.454 V with its
       switch off. ``hold_stays_off_on_a_steady_input_below_its_threshold`` finds VG the same
       within 1 mV with and without the switch at a steady 1.25 V.

       The line-step bench prints vout_start_v, VOUT at 20 us after the slow ramp down to
       1.3 V. ``held_start_shows_in_the_line_step_figures`` runs it at slow_cold and 1.5 V on
       the committed cells of adc0c6a and on a copy whose hold holds on the input level,
       with a PMOS source from VIN into RS biased from PDB2 in place of the capacitor. The
       copy's operating point did not converge at either load, because source stepping ramps
       VIN through the held state, where the ideal load pulls VOUT below ground. A narrower
       source of 1.2 um in place of 2 um failed the same way in a throw-away run at 50 uA. The
       test therefore starts the copy from the committed cells' operating point at 1.5 V by a
       nodeset. The copy read -3.646 V at 50 uA and 0.956 V at 1 mA, and the committed cells
       read 1.2095 and 1.1268 V. At 1 mA the level hold does not turn the pass off, and VOUT
       settles only 0.34 V below the input. That case clears the test's bound of 1.0 V by
       44 mV.
       ``cargo test --release --locked --test circuit_benches -- --nocapture`` prints these
       figures.

       ``signoff sim signoff/ldo.toml line_step --schematic --corner slow_cold --samples 0
       --at vdd=1.5 --at iload=50u,1m`` at commit adc0c6a gives the same vout_start_v on the
       committed cells. Its peak is 2.610 V at 50 uA and 1.755 V at 1 mA, and its dip 0.090 and
       0.602 V, so both line-step rows miss at slow_cold as well.
   * - 24
     - A control section scaled in proportion to the tail keeps its zero one decade below the
       unity-gain frequency at no load as well. That is the 3.1 kHz case of the second review
       again, with 42 degrees of margin.
     - minor
     - The tail has a floor of 0.1 uA and a share of 1/50 of the pass current. The control
       section has a floor of 2 nA, the least current that we mirror, and a share of 0.00296,
       which gives it 0.15 uA at 50 uA. The solver searches for the control floor that puts the
       doublet three times further below the unity-gain frequency at no load than at 50 uA. The
       search ends at its 2 nA bound, because at no load the share of the divider current alone
       already sets the control current. The predicted doublet therefore sits 8 to 10 times
       below the unity-gain frequency at no load, short of the 30 times that the search aims for,
       and 8 to 11 times below from 50 uA up.
     - ``no_load_margin_holds_with_the_doublet_at_slow_cold_and_fast_hot``, with predicted
       no-load margins of 55.3 degrees at slow_cold and 64.8 degrees at fast_hot with the
       doublet. The loop bench at commit 445c54c (``signoff run signoff/ldo.toml``) meets
       ``spec:pm_noload_deg`` with 76.1 to 77.0 degrees at all three corners and both inputs.
   * - 25
     - The capacitor across R1, sized as R2/R1 times the capacitance at FB (0.071 pF), left out
       about 10 fF at each inner node of the rhigh units. That left 9.9 degrees of phase error
       at 2 MHz and 23 % less gain at 4 MHz, near the crossover at 1 mA.
     - minor
     - The gm/ID tables now hold the capacitance of rhigh to its substrate terminal per area,
       per perimeter and for its heads, so a unit 1 um by 100 um carries 14.17 fF. The solver
       computes FB over VSENSE for the ladder of twelve units, with the capacitance of each unit
       split between its ends and 182 fF at FB, which is the two input gates and 10 fF of
       wiring. It picks the capacitor across R1 on a 1 fF step for the least phase error from
       10 kHz to 10 MHz. It chose 160 fF, which leaves 1.46 degrees.
     - ``divider_alone_beside_the_solvers_capacitor_across_r1`` runs ldo_div alone in an
       ngspice AC analysis at the typical corner. It agrees with the solver's transfer within
       0.5 degree and 1 % of gain at 0.1, 1, 2, 4 and 10 MHz, and the run gave 0.004 degree and
       0.013 % at most. Without the capacitor the phase at 10 MHz is -99 degrees. The loop
       bench at commit 445c54c meets ``spec:pm_deg`` at 1 mA with 80.5 to 86.7 degrees.

Two rows miss in the runs at commit adc0c6a. ``spec:line_step_peak_v`` reads 1.755 to 2.622 V
against at most 1.32 V, and ``spec:line_step_min_v`` reads 0.027 to 0.632 V against at least
1.05 V, at fast_hot and slow_cold and at both loads. These misses are known, and we leave them
to the redesign of the gate drive. ``spec:output_noload_v`` and ``spec:iq_ua`` are met at
fast_hot.

The benches of the first review's rows ran in the same sign-off run at commit 445c54c, on the
schematic.

- Finding 4: ``spec:undershoot_mv`` is met with at most 159.9 mV, and its mismatch twin with
  at most 153.3 mV.
- Finding 6: ``spec:pm_noload_deg`` is met with at least 76.1 degrees.
- Finding 7: ``spec:startup_peak_v`` misses with 1.730 V and ``spec:startup_settle_us`` with
  45.8 us, both at slow_cold.
- Finding 11: ``spec:load_release_peak_v`` misses with 1.390 V at fast_hot and 1.5 V.
- Finding 13: the sign-off run catches ``[[fault]] miller_tenth``. ``signoff sim
  signoff/ldo.toml loop --schematic --samples 0`` on a copy of adc0c6a with each patch applied
  and ``make netlists`` rebuilt gives the margins. With Cm at a tenth the least margin falls to
  39.1 degrees at fast_hot, 1 mA and 1.5 V. With Cc at a tenth (``compensation_tenth``) it is
  still 52.2 degrees, at slow_cold, 1 mA and 3.3 V, so that fault is not caught. It stays as a
  listed miss and runs only at a release.
- Findings 2, 14 and 19: ``mesquite compare`` holds dropout, quiescent current and phase margin
  within 1.5 at every point. The solver's unity-gain frequency is 1.52 to 2.25 times the loop
  bench's at 15 of 24 points, which signoff/pending lists.

Findings on the revised gate drive
----------------------------------

The gate drive was redrawn after the runs of the schematic at commit 9d1712a, which met the DC
rows and every margin but missed the release, the line step, the start-up and the PSRR. Cc now
runs from VOUT into F2, the source of the NMOS output cascode, so VG carries only the pass's own
capacitance. The class-AB pull-up that never conducted is gone. The folding sinks are equal and
the control section runs from the bias current alone, which removes the inner loop through the
load share. The start-up hold of VG gave way to a hold of the amplifiers' reference, which keeps
VREFS at VSS while the input comes up and lets it rise on a ramp. The bias and the hold are cells
of their own, ldo_bias and ldo_hold. Six findings of the review of this redesign, four serious
and two minor, are below with their coverage.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 29 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 26
     - A line step at 50 uA and fast_hot with 0.5 uA at VG: 0.1 pF from VG to VSS gave a peak of
       1.274 V, and 0.3 pF gave 3.28 V with a dip to 0.55 V.
     - serious
     - VG's capacitance to nodes other than VIN is the output cascode's drain, the pull-down's
       drain and the pass's overlap to VOUT, which the solver puts at 70 fF. At 50 uA the tail
       gives VG 1.1 uA of pull-up and pull-down, of which the load share gives 1.0 uA and the
       floor 0.1 uA, so the 1 uA is not independent of the load share. No feed-forward
       capacitor is used.
     - ``spec:line_step_peak_v`` and ``spec:line_step_min_v`` at 50 uA on the schematic: peaks of
       1.216 to 1.219 V and dips to 1.175 to 1.181 V at the three corners (``make signoff`` at
       c5b6d11). The capacitance at VG after extraction is not checked, because ldo_amp is not
       drawn.
   * - 27
     - Indirect compensation with the output cascode at 0.25 of the tail left 32 degrees at no
       load in the macro model, and at 1 mA the crossing moved to about 18 MHz.
     - serious
     - Cc enters F2. The sinks are 1.25 times the tail, so the output cascode carries 0.75 of
       it. An operating point of the cells of c5b6d11 at no load and 1.5 V gives its gm 1.64
       to 1.69 times that of MD1 at the three corners. The solver's loop model holds every
       margin at 55 degrees, and the local loop through Cc at 45 degrees.
     - ``spec:pm_noload_deg``: 59.3 and 60.7 degrees at slow_cold, 72.4 and 72.3 at fast_hot.
       ``spec:pm_deg`` at 1 mA: 66.3 to 70.2 degrees, with the crossing at 5.5 to 9.0 MHz. The
       margin after extraction is not measured, because only ldo_pass and ldo_pair are drawn.
   * - 28
     - A tail floor five times higher took the no-load margin to 17 degrees with Miller and below
       zero with indirect compensation.
     - serious
     - The solver tries tail floors of 0.05, 0.1 and 0.2 uA with sinks of 1.25, 1.4 and 1.6
       times the tail in the order of their quiescent current, and takes the first that holds
       every loop bound. It took 0.1 uA and 1.25. The floors at 0.05 uA held at most 25 degrees
       at no load in the model. A higher tail floor with a lower divider total is not tried.
     - ``spec:pm_noload_deg`` as above. ``mesquite compare`` puts the solver's no-load margins
       of 57.7 to 69.8 degrees beside the bench's, within 1.5 at every no-load point.
   * - 29
     - In dropout FB is about 5 mV low, so a raised mirror floor or an unmatched fixed pull-up
       holds VG over 0.1 V and moves the dropout past 200 mV.
     - serious
     - No fixed current enters the mirror's diode branch. MNX, the only other current there, is
       set by the control section to the pull-down's standing sink at VG. With equal sinks at
       the unit cascode width VG stood at 0.14 V in dropout at slow_cold, so the NMOS cascodes
       are drawn at twice their unit. The solver's choice of floors does not itself judge the
       dropout; the pass is sized for VG at 0.1 V.
     - ``spec:dropout_mv``: 177.2 mV at slow_cold, and 160.1 mV at worst over mismatch. A run of
       the dropout bench at ss and 85 C on the same cells, outside signoff, gave 187.0 mV.
   * - 30
     - The plan gave Cc as about 1.5 pF while the schematic held 5.1 pF, and the no-load margin
       depends on which.
     - minor
     - The solver prints Cc, and the netlist carries it.
     - ``mesquite size`` at c5b6d11 prints Cc 0.55 pF and Cm 9.22 pF, and cells/ldo_amp.spice
       holds XCC of 19.1 um by 19.1 um, 0.5503 pF at the typical corner in the sizing.
   * - 31
     - The quiescent budget still totalled 7.2 uA and did not itemise raised floors.
     - minor
     - The solver prints the quiescent current item by item at each corner's worst input and
       refuses a predicted worst-corner current over 12 uA.
     - ``spec:iq_ua``: 4.083 uA at worst (fast_hot, 3.3 V) beside the predicted 3.88 uA, a ratio
       of 1.05 in ``mesquite compare``. ``quiescent_budget_at_and_just_past_its_bound`` holds
       12 uA and refuses 12.01 uA.

The sign-off run at c5b6d11 meets every row on the schematic at the three corners and over
mismatch, but the stretch row ``psrr_db``, which reads 11.6 to 14.6 dB at 1 mA against 20 dB.
All six faults are caught, among them ``sinks_unequal``, whose unequal sinks the solver refuses
by the sign of the load share's loop. ``compensation_tenth`` is caught again on ``pm_deg``, and
``miller_tenth`` on ``pm_noload_deg``, because above no load the crossing lies far above the
doublet and Cm at a tenth still left 66 degrees. We ran the line-step and start-up benches once
more, outside CI, at slow_cold with 3.3 V and at fast_hot with 1.5 V: the line-step peaks were
1.216 and 1.251 V, the dips 1.104 and 1.155 V, the start-up peaks 1.194 and 1.202 V and the
settling 21.4 and 17.6 us at worst, all within their rows.

Findings measured on the schematic at c6ffe97
---------------------------------------------

Runs outside the locked cases at commit c6ffe97 found five weak spots of the redrawn gate drive:
a fresh mismatch draw, a slow load ramp, and forced starts and sweeps over the locked samples.
The locked limits gained rows for each of them. We built the benches and the studies that
measure them and searched the circuit for a cure. The steering pair of bf01bdf cures the slow
load ramp and the start-up over mismatch. The loop through the load share is smaller but not
under unity at 3 sigma, and its row stands open with its figures.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 29 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 40
     - The load ramped from 1 mA to 0 in 1 ms and back, typical, over the locked 30 samples at
       1.5 and 3.3 V, drove VOUT from 1.0711 to 1.5019 V, 36 of 60 runs outside 1.15 to 1.25 V.
       Nominal fast_hot at 3.3 V reached 1.2493 V. The excursion comes as the load reaches zero.
     - serious
     - Cured at bf01bdf. The control section wound up at 1 mA, where the mismatch current at VG
       exceeded MNX's whole standing current, and at no load the pair's floor tail alone could
       not hold VG while the control section recovered. The slow path is now a steering pair
       whose sink follows the tail, so the split that balances the mismatch holds at every load,
       and a copy of the pull-down at the mirror's diode balances the pull-down's standing sink.
       The section "Slow load ramp" of the regulator's notes gives the node currents before and
       after, and the eight earlier attempts stay recorded in studies/share_loop.
     - ``spec:load_ramp_peak_v`` and ``spec:load_ramp_min_v`` and their ``_mc`` twins, met on the
       schematic: 1.1939 to 1.2053 V at the corners and 1.1707 to 1.2436 V over the locked
       samples (``signoff run --only spec`` on the cells of bf01bdf). benches/load_ramp.sp with
       its tests in tests/benches.rs.
   * - 41
     - The loop through the load share has a gain L of -5.5 at nominal and 50 uA and spreads
       from -59 to +51 over the locked samples. T(0) is negative in 26 of 60.
     - serious
     - Smaller, not cured. The steering pair of bf01bdf cancels the part of each imbalance that
       grows with the tail, and L now spans -17.3 to 16.6 at typical, 1.8 V and 50 uA over the
       locked samples (sd 8.38, T(0) negative in 13 of 30) and -1.00 to 1.55 at 1 mA, against
       -58.9 to 50.9 and -3.6 to 11.0 before. The solver predicts L's spread at every corner,
       input and load with the pair's cancellation and the pull-down against its copy, 45.8 at
       3 sigma at worst. Its refusal of L at 3 sigma at or over unity is written and tested but
       not applied, because the present design would be refused.
     - studies/share_loop (``make -C studies/share_loop gain stability VARIANTS="committed
       before"`` at bf01bdf). Every locked sample keeps one DC state, with the sweeps of the load
       and the input up and down within 0.007 mV and all 240 forced starts back within
       0.007 mV. ``spec:pm_deg_mc`` and ``spec:pm_noload_deg_mc`` on the schematic (the run of
       finding 40). The solver's tests ``share_loop_just_under_and_at_unity`` and
       ``share_loop_of_a_wider_sink_within_the_factor``.
   * - 42
     - Where T(0) is negative the loop bench printed the gain at 1 GHz as the gain margin,
       87.7 dB where the waveform showed about 8 dB.
     - serious
     - The loop bench reads the margins, the least phase and the gain margin on the branch
       that starts at the phase at 0.1 Hz, and prints no gain margin where the phase never
       reaches -180 degrees above the crossing.
     - ``loop_right_half_plane_pole_from_plus_180`` (20.82 dB on a loop of negative T(0)),
       ``loop_one_pole_has_no_gain_margin`` and the other loop cases of tests/benches.rs.
       Sample 10 of the locked draw at typical, 1.8 V and 50 uA reads 8.21 dB with the new
       deck, where the old one printed 86.9 dB.
   * - 43
     - A fresh 30-sample draw at typical gave 40.3 degrees of margin at no load and 1.5 V, where
       the lock held no mismatch at no load or at the ends of the input range.
     - serious
     - The lock holds mismatch twins at both input ends and at no load.
     - ``spec:pm_deg_mc`` at 1.5 and 3.3 V and ``spec:pm_noload_deg_mc``, met on the schematic
       with 64.2 and 59.4 degrees at least (the run of finding 40). A fresh draw of 100 samples
       with seeds 7001 to 7100 (studies/fresh_draw at 18d68b4, the cells of bf01bdf) keeps 59.7
       degrees at no load and misses one point of 1200, a start-up into 1.2 kohm at 37.53 us,
       listed in signoff/pending. At 8e9097e the same draw had found 7 no-load points under 45
       degrees.
   * - 44
     - The same draw gave 31.3 us of start-up settling at 1.5 V into 24 kohm.
     - minor
     - The lock holds a mismatch twin of the settling row at the low input and the light load.
       The steering pair of bf01bdf holds it.
     - ``spec:startup_settle_us_mc``, met on the schematic with 17.49 to 20.97 us (same run as
       finding 40); it read 30.65 us at sample 16 on the cells of d2b766c. The start-up part of
       studies/share_loop gives the earlier attempts' figures.

Findings with the drawn cells extracted and at power-up
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 29 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 45
     - With ldo_pass, ldo_pair, ldo_div and ldo_cout extracted, the light-load loop crosses unity
       again through Cc and the output cascode.
     - serious
     - None yet.
     - No committed run. ``spec:pm_deg`` and ``spec:pm_deg_mc`` stand open in signoff/pending.
   * - 46
     - VIN rising much faster than 10 us, VREF held while VIN is off, or IBIAS arriving late
       drives VOUT past 1.32 V at start-up.
     - serious
     - Stated as conditions at the pins.
     - No bench holds them.
