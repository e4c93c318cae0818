.. ----------------------------------------------------------------------------
.. design_review.rst : design review findings and their coverage
.. ----------------------------------------------------------------------------

===================================
kurrentscale design review table
===================================

1. Introduction
===============

This document is the project's design review table. It holds one row for
each finding DR1 to DR12 of "Design review of the architecture", one row for
a finding of our own (DR13) that was made while the tunable mirror was sized,
and one row for each case of "Cases from a second review of the plan", the
second review of the plan (issue 4 of the project's tracker), and one row
for each of the budget finding B1 and the findings R1 to R5 of the review of
the changed plan. Each row gives
the failing case in a sentence or two of our own words, its severity, the fix
or the reason there is none, and the test or run that covers it. The plan is
"kurrentscale architecture", and the sensor follows "A current monitoring
technique for IDDQ testing in digital integrated circuits" (sections 3.1 to
3.4). Every limit named below is a row of the specification.

"Design review of the architecture" judged every one of its findings serious,
and each of its rows here carries that severity. The figures in the rows DR1
to DR12 are the review's own, from its reviewers' hand calculations and
ngspice operating points. The figures of section 3 are the estimates of
issue 4, which were made by reading the plan and the specification, and no
simulation was run for them.

Only the SKY130 tunable mirror (tcma) is being built at this stage. A row
whose covering test belongs to later work therefore says plainly that it is
not covered yet, and names the test that the review asks for.

2. Findings of the design review
================================

The table below gives the findings DR1 to DR12 of "Design review of the
architecture" and the finding DR13 of our own, each with its state at this
stage. Section numbers in the table are those of "kurrentscale architecture".

.. list-table:: Findings DR1 to DR13 and their coverage
   :header-rows: 1
   :widths: 7 33 9 28 23

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - DR1
     - The first sizing flow needed VREF to size the mirror but took VREF
       from the codes, which need the mirror. With VREF defined that way the
       margin held by construction, so a vector whose halves differ 40 times
       was never discarded and only raised VREF for every other vector.
     - serious
     - Each kit has a VREF window from the comparator window study. The tool
       searches VREF inside it, sizes the width against it, and picks and
       discards codes against the fixed VREF (section 3.4). The fix is in the
       plan, and the sizing tool is not built yet.
     - Not covered yet. The review asks for a core in tests/cases with a
       vector of half ratio 40, which must be listed as discarded while VREF
       stays unchanged.
   * - DR2
     - One code served both tested halves of a vector. A vector whose halves
       differ 1.5 times needs a gain near 0.67 in one phase, and the same
       code sinks far too little current in the other phase, so the node
       rises and a fault-free part fails.
     - serious
     - Codes, discards and defect limits are kept per vector and per tested
       half, and the sense and defect benches run both phases (sections 3.5
       and 7). The fix is in the plan, and neither the code step nor those
       benches are built yet.
     - Not covered yet. The review asks that the case of half ratio 1.5
       meet the fault_free_margin row in both phases.
   * - DR3
     - The plan modelled the core by scaling the zero-volt cell leakage with
       fitted factors, but the kits' cell currents fall steeply as the
       virtual ground rises and change sign where the source junctions take
       over, and the planned sweep stopped below the injection port. At a
       slow, cold corner a half may supply no current to the mirror at all.
     - serious
     - The core is modelled from signed tables swept from 0 V to VDD - 0.1 V
       and interpolated, every deck sets gmin to 1e-18 with a check of its
       sensitivity, and the tool reports every corner and vector at which the
       injecting half cannot supply the mirror (sections 2.5, 3.2 and 3.3).
       The signed tables are built (core datasheet, section 3); they stop
       at VDD - 0.3 V, below the highest injection port at ss and 0 C,
       because ngspice cannot solve the cells above it there
       (misses:leakage_sweep_top). The model solves both grounds from the
       tables and reports a vector whose injecting half sends less than the
       mirror draws at 1 mV on X (model datasheet, section 4).
     - Partly covered. tests/test_leakage.py requires the SKY130 inv_1 table
       with its input high at tt and 27 C to be negative at 0.75 V and
       positive at 0 V, and the gmin sensitivity run is in the core
       datasheet. tests/test_acceptance.py compares the 0.3 uA SKY130 core
       at ss, 1.62 V and 0 C with ngspice: all eight points (four vectors,
       both tested halves) agree within 50 mV, the worst by 6.2 mV in the
       run of the model datasheet, section 6. The sense bench at that point
       is not built.
   * - DR4
     - In test mode the two virtual grounds differ by a few hundred mV, and a
       cell whose input is driven from the other half draws thousands of
       times the leakage it draws with its input at its own ground. One
       crossing net can outweigh hundreds of ordinary cells and lift the
       fault-free node past VREF.
     - serious
     - The netlist step records each instance's half and the half that
       drives each input, rejects an instance with no half, and the leakage
       tables carry the input-low level as an axis (sections 2.5, 3.1 and
       3.2). The netlist reader and the tables with the other half's low
       level as an axis are built (core datasheet, sections 2 and 3).
     - Partly covered. tests/test_netlist.py reads an inverter in the left
       half driving a NAND2 in the right half as a low on the other half's
       ground, and tests/test_leakage.py compares the NAND2's table entries
       for that input low on the other and on its own ground with a second
       simulation of the two cells together. The reference cores have nets
       crossing between the halves. The comparison within 50 mV at ss and ff
       and the fault_free_margin row are not covered yet.
   * - DR5
     - The SG13G2 standard cells carry a p+ substrate tap under their VSS
       rail. On silicon both virtual grounds of a partitioned core are then
       joined to GND through the substrate and neither node can rise, which
       the kit's netlists do not show.
     - serious
     - The plan states that an SG13G2 core needs cells with separate
       substrate ties, that SG13G2 results hold in simulation only until such
       cells exist, and that on SKY130 the core's tap cells tie VNB to the
       true ground (section 2.5). The core datasheet, section 3, states that
       the SG13G2 tables and every figure made from them hold in simulation
       only. The tap check is not built yet.
     - Partly covered by that statement. The klayout.db check of the
       reference core's cells that reports a VSS-tied tap is not built
       yet.
   * - DR6
     - On SG13G2 at ff and 85 C an sg13_lv_nmos with its gate at its source
       still leaks several nA per um of width, so a branch that is deselected
       by grounding its gates keeps conducting. At a gain of 1/7 and 100 nA
       the deselected units add more current than the wanted output, a gain
       error of 150% or more.
     - serious
     - Steering is in the tcma schematic on both kits, and no unit is cut
       by grounding its gates. The first SG13G2 topology steered every
       deselected unit's current to VDD through nMOS switches with their
       gates on X; at ff, 85 C and 100 nA those switches could not be turned
       off (tcma datasheet, sections 8.4 and 8.5). The tcma is now a
       separated Wilson: a fixed output stack closes the loop, the injection
       and bias units are identical cascoded copies, and each branch reaches
       its port through a pMOS switch driven by a logic level, so a
       deselected branch floats and an off switch has its gate at VDD.
     - Run, and met on the schematic. The gain bench on the committed SG13G2
       schematic meets the gain row at all 30 points, worst 4.357% at ff,
       85 C and 100 nA (tcma datasheet, section 8.8), against 537.6% for
       the earlier topology. The full test, on an extracted SG13G2 netlist,
       is not covered yet, since SG13G2 has no layout. The model's gain
       error at that point is 6.90% at both 1/31 and 1/1, where the bench
       gives 0.545% and 0.790% ("Device fit and sensor model", section
       6.1, Mirror gain against the gain bench). The model's output runs
       high, mainly through the fitted DIBL coefficient: with it set to
       zero the model's errors fall from 6.90%, 20.37% and 59.52% to
       0.18%, 1.91% and 9.94% at 1/1, 7/7 and 31/1. The case is listed as
       misses:model_gain_sg13g2.
   * - DR7
     - Near the sensing node 1% of current moves the node by 6 to 8 mV, so
       the 20 mV margin is only about 3% of current. That is less than the
       model's own 50 mV acceptance and the 5% gain_error row allow, so a
       margin set on the model alone can be negative on the part.
     - serious
     - The design point is confirmed with fault-free nodes from ngspice at
       the ten sign-off points, plus an extraction allowance measured on the
       laid-out mirror (section 3.4). The fix is in the plan, and the sensor
       and the sense bench are not built yet.
     - Not covered yet. The review asks for a margin of at least 20 mV from
       the sense bench at all ten points on the extracted netlist, which is
       the fault_free_margin row. The model prints the node's rise for 1%
       more tested-half current at every acceptance point: 0 to 6.5 mV on
       SKY130 and 1.5 to 9.4 mV on SG13G2 over the 0.3 and 3 uA cores,
       and 0 to 3.1 mV and 1.9 to 3.9 mV on the 30 uA cores, at the points
       that agree (doc/acceptance_points.txt, model datasheet, section 6).
   * - DR8
     - With 3 and 5 bits the gains next to unity were 6/7, 1 and 8/7, so a
       vector just above unity took a gain about 13% higher than it needed.
       That step alone used most of the resolution budget.
     - serious
     - Fixed. The tcma has 5 injection and 5 bias branches of 1, 2, 4, 8 and
       16 units, which give 961 codes with a step of 3.2% near unity
       (section 2.3).
     - The gain bench checks all 961 codes on SKY130 after extraction. The
       review's own test, the defect bench on SG13G2 with a vector whose half
       ratio is about 1.07, is not covered yet.
   * - DR9
     - The offset row alone is 400 runs per kit, and a planted fault aimed at
       that row ran them again. At a few seconds of model loading per run
       that took about 25 minutes before layout checks, defect searches,
       SG13G2 and pytest, against the 60 minutes that CI has on 2 cores.
     - serious
     - Each planted fault names the cheapest row that catches it, the defect
       search has a fixed step count and a bench of its own, and the run
       count per kit is the budget of section 8.
     - The time of one sign-off run of the gain bench and the time of
       ``make check`` on 2 cores are measured and recorded in the project's
       run-time budget document. Every later issue that adds runs repeats
       the measurement.
   * - DR10
     - An off pfet_01v8 at L = 0.15 um leaks 26 to 80 nA per um at ff, 85 C
       and 1.98 V, so the 1 uA normal_current row allows only 12 to 38 um of
       such width tied to VDD. The comparator and the select, mode and
       footer drivers need more than that.
     - serious
     - Fixed in the design point, where every pMOS with its source at VDD has
       L of at least 0.25 um. The select inverters of the tcma use 0.5 um.
     - Not covered yet. The review asks for the idle bench at ff and 85 C
       with every select and mode input high and then low, and that bench
       is not built yet.
   * - DR11
     - The MIM capacitance moves by about 11% between its corners, so a node
       at code 48 reads 54 at ss and 43 at ff. The ramp starts from GND, so
       FAIL is high from the first clock and a count that stops when FAIL
       rises returns 0.
     - serious
     - Each session converts the reset level and VREF with CAL high and
       scales the codes between the two counts, and the count stops on the
       falling edge of FAIL (section 2.6). The fix is in the plan, and the
       converter is not built yet. Case 3 of section 3 adds a rule to this
       calibration.
     - Not covered yet. The review asks for the adc bench at ss and ff with
       the calibration, and for one case without it, kept as a listed miss,
       that shows the 5 LSB error.
   * - DR12
     - On SKY130 at 0 C the n+ diffusions on a virtual ground draw more
       current into the substrate than the channels supply, so the fault-free
       node stays within a few mV of GND. A defect must then be several times
       the background current to reach VREF, while at 85 C the same node
       sits near 0.8 V.
     - serious
     - The tables carry the junction current, the sizing report prints the
       ratio of channel supply to junction sink per vector and corner, and
       the design point holds one VREF for each test temperature (sections
       2.5 and 3.4). A row that stays out of reach at 0 C is listed as unmet
       with its best figure, and its limit is not changed. The fix is in the
       plan, and the sizing tool is not built yet.
     - Partly covered. ``kurrentscale junctions`` reports the junction sink
       and the channel part per cell and state and per vector and half
       (core datasheet, section 7). On the 0.3 uA SKY130 core at 0 C the
       sink exceeds the channels at 0.3 V in 27 of 28 halves at ss and in
       none at the other corners; tests/test_junction.py checks the split
       against the device current of a second simulation. Beside the
       model's predicted grounds on that core at ss, 1.62 V and 0 C the
       sink exceeds the combinational cells' channel supply in seven of
       eight halves (0.765 to 0.945 nA against 0.069 to 0.585 nA), and the
       grounds sit at 0.27 to 0.30 V on the current of the flip-flops,
       which the split leaves out (the run ``taskset -c 1 python3
       doc/studies/dr12_split.py TABLES WORK`` at commit 539e876; the model
       datasheet dropped its table at commit a5041cd). The defect bench
       at fs and ss at 0 C on the 3 uA core is not built.
   * - DR13
     - With the steering switches of the plan, a transmission gate to the
       port and a switch to VDD, a deselected bias-side unit has its drain
       near VDD while a selected one has its drain at the output, which is
       held at VREF. The pocket implants of nfet_01v8 make the subthreshold
       drain current rise by about 6% for a 0.4 V step of drain voltage at
       L = 1 um and still by about 3 to 4% at L = 4 to 8 um, so a longer
       unit does not cure it. The steering study of the tcma datasheet
       (section 4) gives a worst gain error over its eight stress codes of
       11.8% (switch to VDD of pMOS) and 5.5% (nMOS follower to VDD) at ff,
       85 C and 100 nA, and 52% and 28% at ss, 0 C and 10 uA, where the
       follower also starves the unit of headroom, against the 5% gain_error
       row.
     - serious
     - The first tcma steered with nfet_01v8_lvt switches whose conducting
       gate sat on X in either state, so a unit's drain sat at X less one
       switch gate-source voltage whether it was selected or not. The
       separated Wilson that replaced it (tcma datasheet, section 1) has no
       dump path at all: the bias units are copies of the injection units,
       a deselected branch floats, and a cascode with its gate on X holds
       each selected unit's drain at the same voltage on both sides.
     - Covered by the gain bench over all 961 codes, which the gain_error
       row of the sign-off judges; met at all 30 points on the extracted
       SKY130 netlist, worst 1.40% (tcma datasheet, section 7).

3. Cases of the second review
=============================

"Cases from a second review of the plan" (issue 4) lists four cases that were
found by reading the plan and the specification. None of the parts they
concern is built yet, so no simulation was run for them here either. Each
case was set against the text of "kurrentscale architecture" and held for the
plan, because the plan does what the case describes, and each row says where.
The issue grades no case. Each is rated serious here, because each would let
a row of the specification pass on a part that misses it, or would leave the
sized figures belonging to a mirror that is not the one laid out. The project
adopts the rule of each row, which goes into the description of the part when
the part is built.

The table below gives the four cases, each with its rule and its state.

.. list-table:: Cases of "Cases from a second review of the plan"
   :header-rows: 1
   :widths: 7 35 9 28 21

   * - Case
     - Failing case
     - Severity
     - Rule adopted
     - State
   * - 1
     - The resolution row passes because vectors that fail it are discarded
       before the defect bench sees them, and a VREF search that compares
       kept vectors only favours discarding. For a core of 20 vectors, a VREF
       A that keeps 2 of them at a worst resolution of 4% beats a VREF B that
       keeps all 20 at 8%. The case holds for the plan, whose section 3.4
       compares kept vectors only and whose section 3.5 discards every
       vector above the resolution row.
     - serious
     - The vector list of the defect bench is fixed before sizing. A
       discarded vector counts in the resolution row at its real figure.
       VREF is chosen first by the most vectors and tested halves kept, and
       then by resolution.
     - Held for the plan. Not built yet, and listed on the pending list as
       ``misses:plan_case_1``.
   * - 2
     - FAIL starts low, because the footers hold both virtual grounds near
       0 V until TENB falls, and nothing states how long the tester must wait
       before reading it. A 3 uA core of about 2 million cells at about 1 fF
       each has about 1 nF on each half's virtual ground, and a 10% defect
       needs about 0.28 ms to lift that node to 0.5 V even with the full
       1.8 uA, while the real current falls as the node rises. The case
       holds for the plan, whose decision bench holds only the comparator
       and whose defect bench is solved at DC (section 7).
     - serious
     - A test sequence is defined, in which the footers are turned on, the
       vector is applied, the footers are turned off, the tester waits, and
       FAIL is read. The wait is computed from the virtual-ground
       capacitance, and a transient defect bench reads FAIL after that wait.
     - Held for the plan. Not built yet, and listed on the pending list as
       ``misses:plan_case_2``.
   * - 3
     - Converter calibration at the reset level may give no FAIL edge. With
       CAL high and VREF at 0 V both comparator inputs start at 0 V, and an
       offset within the 10 mV comparator_offset row can hold FAIL low from
       the start. With a 0.4 V full scale one LSB is 6.3 mV, so the low codes
       are then wrong by about 1.6 LSB against the 1 LSB adc_error row. The
       case holds for the plan, whose section 2.6 converts the reset level
       with CAL high.
     - serious
     - The converter is calibrated at two VREF levels, both inside the
       comparator's window and well above its offset, and the line through
       them is extrapolated to zero. The adc bench is run with +10 mV and
       with -10 mV of added offset.
     - Held for the plan. Not built yet, and listed on the pending list as
       ``misses:plan_case_3``.
   * - 4
     - The VREF search of section 3.4 derives the unit width from each
       candidate VREF and searches the entries for 0, 27 and 85 C in that
       way, so each temperature gives its own width while the layout has
       one. Since the fault-free node moves from a few mV at 0 C to about
       0.8 V at 85 C, the widths differ, and the codes and resolutions of two
       of the temperatures belong to a mirror that is not built.
     - serious
     - The unit width is the outer search variable. For each width the tool
       finds the three VREF entries and one shared code set, and it scores
       the width by its worst result over all temperatures.
     - Held for the plan. Not built yet, and listed on the pending list as
       ``misses:plan_case_4``.

4. Budget finding and the review of the changed plan
====================================================

"Design review of the architecture" adds a budget finding, B1, found while
the first landing was measured, and five findings, R1 to R5, of a reviewer
who read the plan after the second review's cases and B1 had changed it.
Each is rated serious here: B1 kept every landing on a machine of 2 cores
past its time limit, and each of R1 to R5 would let a row pass on a part that
misses it, or fail a good part. The table below gives each finding with its
fix and its state at this stage.

.. list-table:: Findings B1 and R1 to R5 and their coverage
   :header-rows: 1
   :widths: 7 33 9 28 23

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - B1
     - The gain bench solved all 961 codes, about 23 Newton iterations for
       each change of one select and about 26,000 a run. The locked rows and
       the half-width fault run it about 100 times a kit, so ``make check``
       on 2 cores took about 150 minutes with only the mirror built, past
       the 120 minutes at which a landing is refused and the 60 minutes of
       the plan.
     - serious
     - The gain bench now solves eight bias states for each injection count
       and composes the other codes from them, with a fitted share for the
       loading between selected branches. It solves the all-selected code
       directly and adds the largest composition residual of the run to its
       figure. The full sweep stays as benches/gain_sweep.sp.j2, the second
       simulation (tcma datasheet, section 5).
     - Covered. tests/test_gain_compare.py compares the two benches over all
       961 codes on the SKY130 schematic at ss, 1.62 V, 85 C and 100 nA and
       fails above 0.05 points; the same comparison on the extracted netlist
       at two more points is recorded in the tcma datasheet, section 5. The
       times are in the run-time budget document.
   * - R1
     - Selected bias units starve when deselected units are steered to VDD
       through plain switches, because the units share node Y and one whose
       drain sits at VDD takes more of its current: -21% for one unit and
       -6.4% for the 16-unit branch at tt and 27 C.
     - serious
     - The case holds for the plan's first text but not for the built tcma.
       Its first form cascoded every unit with low-threshold steering
       switches whose conducting gate sat on X (DR13); the separated Wilson
       that replaced it steers nothing to VDD, since its bias units draw
       nothing from node Y and a deselected branch floats.
     - Covered on both kits. The gain bench solves one unit and the 16-unit
       branch with 31 injection units at every point of every run; the
       gain_error row was met at all 30 points on the extracted SKY130
       netlist and on the SG13G2 schematic (tcma datasheet, sections 7 and
       8.8).
   * - R2
     - The wait before FAIL is read was taken from the tested node alone,
       with the mirror already biased. In a two-node model of a 3 uA SKY130
       core with a half ratio of 20, the injection port charges from a
       current that falls to 6.6 nA, the mirror sinks too little for
       milliseconds, and the fault-free node stays above VREF from 0.8 to
       16.7 ms.
     - serious
     - The wait comes from a transient of both nodes per vector group; if no
       wait within 3 ms holds both the margin and the threshold defect, the
       injecting half is released first (architecture section 3.7).
     - Not covered yet. The review asks for the defect bench's no-defect
       transient on a ratio-20 vector at tt and 27 C in both directions;
       the defect bench is not built.
   * - R3
     - A transient bisection of the defect, 8 vectors in both directions, 8
       steps and 3 corners, is 384 transient runs a kit, each reading the
       models again, against about 60 runs for every other binding row.
     - serious
     - Budgets are kept in processes and Newton iterations; every bench
       reads the models once and searches inside the run with ``alter``; the
       defect search bisects at DC and confirms each pair with two
       transients (architecture sections 3.7 and 8).
     - Not covered yet. ``make check`` on 2 cores with both the gain and the
       defect bench in place is the review's test; the defect bench is not
       built. The projection in the run-time budget document counts the
       planned defect search.
   * - R4
     - A SKY130 node at 5 mV at 0 C, converted with -10 mV of added offset,
       leaves FAIL low from the end of reset, and the count runs to 63.
     - serious
     - The tester samples FAIL at the end of reset and reads low as code 0
       (architecture section 2.6).
     - Not covered yet. The review asks for the adc bench at ss and ff at
       0 C with -10 mV of offset on a vector whose node is below 10 mV; the
       converter is not built.
   * - R5
     - A 0 C VREF entry placed near 50 mV sits below the mirror's output
       compliance (Y plus about four thermal voltages, with Y at 0.44 V for
       4/4 um units at 10 nA), so the gain bench fails every design there
       and widths cannot be ranked on the 0 C resolution.
     - serious
     - Each VREF entry is bounded below by the worst-corner compliance at its
       temperature, and widths are ranked on the temperatures at which the
       node sits above it (architecture section 3.4).
     - Not covered yet. The review asks for the gain bench at ss and 0 C with
       the output at the design point's 0 C entry; the design point holds one
       VREF until the sizing tool exists.

5. Review of the separated mirror and the register tables
=========================================================

"Design review of the architecture" adds findings T1 to T5 of a reviewer who
read the plan after the mirror became a separated Wilson and the tables had
to take registers. This stage built the register tables and the table tops,
which cover T2 and T3; the table below gives both with their state. T1, T4
and T5 belong to the sizing, which is not built.

.. list-table:: Findings T2 and T3 and their coverage
   :header-rows: 1
   :widths: 7 33 9 28 23

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - T2
     - At 1.08 V the SG13G2 tables stopped at 0.78 V, below the design
       point's VREF of 0.8 V at ss and 0 C.
     - serious
     - Every table sweeps to 0.1 V below the supply, and where ngspice
       falls back to a transient operating point or the two directions
       disagree, to the next lower of 0.15, 0.2, 0.25 and 0.3 V below it;
       each table records its top and ``kurrentscale characterise`` prints
       each half's lowest top (the characterise datasheet, section 3).
     - ``kurrentscale characterise`` of the SG13G2 3 uA core at ss and 0 C:
       every combinational table reaches 0.98 V and the lowest register
       table 0.953 V, above the 0.85 V that the review asks. The sizing's
       test that no code puts a node above the top is not built. On SKY130
       sky130_fd_sc_hd__nor2b_1 at ss and 0 C stops at 1.37 V
       (misses:leakage_sweep_top).
   * - T3
     - A dfxtp_1 storing 0 at fs, 85 C and 1.62 V reads 1 within 60 us at
       1.06 V; DC continuation jumped between stored values.
     - serious
     - Each register state is written through its pins by a transient and
       then held for 1 ms at every grid point from 0.1 V up; its table ends
       at the last level held, and its DC points start from the written
       nodes (the characterise datasheet, section 3.2).
     - tests/test_register.py: the write phases of four families, a stored
       value that changes the current, an entry within 1% of a second deck
       that sets the stored value by .nodeset on the cell's own node names,
       a planted patch that drops the write and must fail,
       and the review's two retention cases. The fs case holds at 0.90 V as
       the review says but also at 1.06 V, and is lost at 1.08 V
       (misses:t3_retention_fs); the ss case holds up to 1.52 V against the
       review's 1.24 V (misses:t3_retention_ss). The sense bench's register
       read is not built.

6. Review of the model's landing
================================

"Design review of the architecture" adds findings M1 to M5, from a
measurement of the model's landing on a real netlist and against the gain
bench, and V1 to V5 of a reviewer who read the changed plan. The table
below gives the seven that the repairs of listed misses, register holds,
growing tables and the budget, and of the model's reach, cover; M2 and V1
and V3 belong to later repairs and benches and are not covered yet.

.. list-table:: Findings M1, M3, M4, M5, V2, V4 and V5 and their coverage
   :header-rows: 1
   :widths: 7 33 9 28 23

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - M1
     - The tables of a register state with an input from the other half
       were rectangles: the other axis ended at its lowest row's end at
       every row, which put the half tops of a register core at 0.30 V on
       SKY130 and 0.582 V on SG13G2, far below the VREF of 1.0 and 0.8 V.
     - critical
     - A register state with an input low on the other half's ground is
       swept along each own-ground row, written at the row's own level,
       and keeps the highest other-half ground held at each row; the model
       refuses a solved pair outside the region of any state of either
       half, naming its instance, and characterise prints each vector's
       highest ground with both grounds equal and with the other at 0 V
       (model datasheet, section 7). Every DC row is written from the
       levels that the transient hold read at that level, and a register
       with no input from the other half is written again at every point.
     - tests/test_table_region.py: a made-up state with a stepped region,
       points inside and outside in both orders, the region read back
       from a written table and garbled tables; tests/test_model.py: a
       pair outside either half's region refused with its instance;
       tests/test_characterise.py: the reach of made-up vectors in both
       orders; tests/test_register_region.py: the region against a 1 ms
       hold of the register alone at pairs inside and outside it on both
       kits.
   * - M3
     - A second characterise run into one folder rewrote a cell's table
       with its own states only, and a lookup of a state of the first run
       stopped.
     - serious
     - A table already in the folder is read first and only the states
       that it lacks are run and added; a table whose header differs stops
       the run. Each state runs in a deck of its own, so that no state's
       top depends on the others (the characterise datasheet, section 3).
     - tests/test_table_folder.py: two runs of different state sets into
       one folder and a lookup of every state of both, a rerun that runs
       nothing, disagreeing headers in each field, and a state's table
       alone against its table with other states.
   * - M4
     - A test marked as a listed miss passed on any exception, and a row
       name inside a comment or a reason counted as listed.
     - serious
     - The miss mark expects an AssertionError only; each listed
       acceptance point records its kind (beyond the reach, a register
       lost in ngspice, or a difference with its figure) and a point that
       misses another way, or by more than its figure plus 5 mV, raises
       another exception; row names are the first column of rows that are
       not comments.
     - tests/test_conftest.py plants, in a copy of the conftest, a listed
       test that raises another exception, a passing listed test and a name
       that appears only in a comment and a reason, and each fails the run;
       tests/test_acceptance.py checks the kind check in both directions.
   * - M5
     - Yosys names such as ``$auto$ff.cc:337:slice$1019`` went into node
       names, nodesets and control lines of the whole-core decks, where
       ``$`` starts a variable.
     - critical
     - Every whole-core deck names instance N of the sorted instances
       ``iN``, with a comment line giving the netlist's name, and every
       message prints the netlist's own names; a partition rule that
       equals an instance's name matches it before any glob.
     - tests/test_names.py: decks of a netlist whose names hold ``$``,
       ``:``, ``.``, ``\`` and ``[ ]`` parsed for unsafe names, colliding
       names in both orders, and predict against simulate on it.
   * - V2
     - A SKY130 dfxtp_1 in the injecting half storing 1, its ground at
       0.25 V and its clock from the tested half, holds with the clock low
       at 0.7 V and loses the value at 1.1 V, which the reach checked only
       where the grounds settle.
     - serious
     - The state's region ends its 0.25 V row at 0.95 V of the other
       ground, so the model refuses the pair (0.25, 1.1) and serves
       (0.25, 0.7). The check at every time point of the wait transient
       belongs to the defect bench.
     - tests/test_register_region.py: both pairs against a 1 ms hold of
       the register alone; the transient check stays open with the defect
       bench.
   * - V4
     - The budget's shares did not add up against the locked run counts.
     - serious
     - Every share is a run count times a measured cost a run where the
       bench exists (budget datasheet, section 8); misses:ci_two_cores keeps
       the measured 2-core figure until it fits.
     - The 2-core ``make check`` and the 8-core ``.ci/run`` on a clean
       clone of the landing commit (budget datasheet, section 8).
   * - V5
     - A subset of the acceptance by corner dropped listed misses from CI.
     - serious
     - CI runs a fixed list of points: every point of the 0.3 and 3 uA
       cores listed as a miss and the agreeing point with the largest
       difference of each core, corner and temperature; the whole
       acceptance of the six cores is a study (model datasheet, section 6).
     - tests/test_acceptance.py: every point of the misses:model_acceptance
       rows is in the list, and one agreeing point stands for each core,
       corner and temperature.

7. Changes to the rows
======================

A row's coverage is updated when its test is built and passes. A test that is
built and fails stays listed by name as a miss on the pending list, with its
reason, and the row names that miss until the test passes. No limit of the
specification is changed to close a row.
