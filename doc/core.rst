.. ----------------------------------------------------------------------------
.. core.rst : datasheet of the core netlist and leakage step
.. ----------------------------------------------------------------------------

=========================================================
Core netlist, partition, vectors and leakage tables
=========================================================

1. Function
===========

The characterise step is the first step of the sizing tool ("kurrentscale
architecture", sections 3.1 and 3.2). It reads a core's gate netlist, puts
every instance in the left or the right half, evaluates the core's logic for
every test vector, and characterises in ngspice every cell state that the
core uses, as signed tables of the current that the cell sends into its
virtual ground. From the tables it sums, for every vector, each half's current
into its virtual ground.

The command is

    kurrentscale characterise CORE.json --partition P --vectors V --kit KIT
        [--corner C] [--temp T] [--node VOLTS] [--tables DIR] [--workers N]

Without --corner and --temp it covers every locked corner of the kit at its
own supply, at 0, 27 and 85 C. It prints a count of ngspice runs done against
runs planned, then for every corner, temperature and vector the current into
each virtual ground with both grounds at 0 V and at the node voltage (default
half the kit's supply). The tables go to build/KIT/leakage unless --tables
names a folder.

2. Inputs
=========

2.1 Netlist
-----------

The core is a flattened Yosys JSON netlist (``write_json``) of
sky130_fd_sc_hd or sg13g2_stdcell cells (kurrentscale/netlist.py). Multi-bit
ports, constant bits, tie cells and flip-flops are read. Pin directions and
Boolean functions come from the kit's typical Liberty file through
yosys-filterlib, the Liberty filter that ships with Yosys, which reduces the
12.8 MB SKY130 file to the groups that the reader needs in about 0.1 s. A
cell attribute ``m`` (Yosys writes it with ``setattr -set m N``) gives the
instance's count of parallel copies; without it the count is 1.

2.2 Partition file
------------------

Each line is a rule ``L PATTERN`` or ``R PATTERN``, a shell glob on the
instance name, and the first rule that matches an instance sets its half.
Blank lines and lines starting with # are skipped. An instance that no rule
matches stops the tool with its name.

2.3 Vector file
---------------

The first line names the signals in order: primary inputs bit by bit, as
``name[i]`` where a port is wider than one bit, and flip-flop and latch
instances by instance name for their stored value, as after a scan load.
Each further line is one vector, a string of 0 and 1, with an optional label
after a space. For every vector the reader gives each instance's input
values, its half, and for every input pin the ground on which its driver's
low level sits: its own half's, the other half's, or true ground for a
primary input, a constant or a tie cell.

2.4 Errors
----------

An unreadable netlist, partition or vector line, a wrong bit count, an
unknown cell, an instance with no half, a combinational loop and an unknown
kit each stop the tool with a message that names the file and the line, or
for the netlist the instance or net. tests/test_netlist.py holds one case of
each, and a case with the made-up kit name nokit.

3. Leakage tables
=================

Each state of a cell runs in an ngspice deck of its own at one corner and
temperature (kurrentscale/leakage.py), so that no state's entries or top
depend on the states run with it. The state is one instance with its own
zero-volt ammeter from its ground pin (VGND on SKY130, VSS on SG13G2) to a
swept node VG, and on SKY130 one from its body pin VNB to true ground.
Inputs at 1 sit on the supply; inputs low on the cell's own ground sit on
VG, on true ground at 0 V, and on the other half's ground on a second swept
node VO. VG sweeps from 0 V to a top 0.1 V below the supply, in 5 mV steps
up to 0.1 V and in 32 steps above; VO, where a state needs it, takes 35
points over the same range. Where a deck falls back to a transient operating
point or its two directions disagree, it runs again with a top 0.15, 0.2,
0.25, 0.3, 0.35 and at last 0.4 V below the supply, and the table records
each state's top where it differs from the table's. The ground current is
positive when it leaves the cell's ground pin into VG; the current that
leaves through VNB never reaches the sensor and is kept in its own column.

A table folder only grows. ``characterise`` reads a cell's table that is
already in the folder, runs only the states that it does not hold, and
writes them beside the states that it had; a table whose kit, corner,
temperature, supply, gmin or abstol differs from the run, or that cannot be
read, stops the run and is left as it was. tests/test_table_folder.py runs
two state sets of sky130_fd_sc_hd__inv_1 and clkinv_1 into one folder and
looks up every state of both.

Until this repair one deck held every state of a cell, and a state's top
depended on the others. sky130_fd_sc_hd__o21bai_1 at ss and 0 C, in its
state A1=0 A2=0 B1_N=1 with A1 on the other half's ground, found no top
with the states of the SKY130 30 uA core's first four vectors (at 0.3 V
below the supply its two directions differed by 1.11 times the allowance
of section 3.1) and passed narrowly with the states of all 14 vectors (0.96
times). Its top row, 1.32 V, scatters by 0.5% to 1% between directions and
decks, while the rows up to 1.282 V agree within about 0.1%. In a deck of
its own the state now ends at 1.27 V with either set of states, and its
other rows are the same in both.

The whole deck is one DC sweep of a step count. Behavioural sources drive
the supply, VG and VO from that count: the supply first rises from 0 V in 60
steps, then VG runs up at the first VO point, down at the next and so on,
and then the whole path is run back. Every point therefore starts from its
neighbour's solution, and no point after the first, at 0 V, starts cold.
Each table entry is solved twice, once on the way out and once on the way
back, and the two must agree within 0.5% or an absolute floor (0.1 fA on
SKY130, 2.5 fA on SG13G2). Every deck runs with gmin 1e-18, an abstol of
1e-17 A on SKY130 and 1e-15 A on SG13G2, 500 Newton iterations a point and
one ngspice thread; a deck in which ngspice falls back to a transient
operating point is refused, and spicelib reads the raw file.

Three findings of this stage set those choices, and the table below gives
each with the deck that showed it.

.. list-table:: Convergence findings of the leakage decks
   :header-rows: 1
   :widths: 30 35 35

   * - Finding
     - Deck that showed it
     - Choice
   * - A cold operating point at a raised VO, or even at 0 V, can end in a
       transient operating point, which gave currents of 1e-8 A where the
       cell leaks femtoamperes
     - sky130_fd_sc_hd__o22ai_1 at tt and 27 C (VO 0.65 V) and at sf and
       27 C (first point)
     - One sweep with a supply ramp and a serpentine path, so that only the
       point at 0 V supply starts cold
   * - With less than about 0.3 V across a cell every device is off, and
       at ss and 0 C ngspice can fall back to transient operating points
       near the top
     - sky130_fd_sc_hd__nor2b_1 at ss and 0 C, whose table stops at
       1.37 V, 0.25 V below the supply
     - The sweep tries tops from 0.1 V to 0.4 V below the supply and keeps
       the highest one that runs
   * - At an abstol of 1e-19 A Newton fails at ordinary points, while
       1e-17 A converges and agrees with 1e-19 A wherever both converge
       within 0.23 of the allowance of section 3.1
     - sky130_fd_sc_hd__o22ai_1 at sf and 27 C, a21oi_1 at ss and 0 C;
       the comparison on inv_1, nand2_1, nor2_1 and a21oi_1 at tt and
       27 C, ss and 0 C and ff and 85 C, every state
     - abstol 1e-17 A on SKY130

The plan ("kurrentscale architecture", section 3.2) sweeps to the supply
less 0.1 V. In the runs of section 4 every combinational table reached it
except sky130_fd_sc_hd__nor2b_1 at ss and 0 C, which stops at 1.37 V; the
difference is listed as misses:leakage_sweep_top. ``kurrentscale
characterise`` prints the lowest top of each half for every vector.

The SG13G2 kit's cells tie VSS to the substrate ("Design review of the
architecture", DR5), and its netlists put the nMOS body on VSS, so an SG13G2
table holds the junction current inside the ground current, and the SG13G2
tables and every figure made from them hold in simulation only, until cells
with separate substrate ties exist.

3.2 Flip-flops and latches
--------------------------

A flip-flop or latch state carries, beside its input values, the Liberty
state variable IQ with the stored value that the vector gives, so that one
cell at the same inputs has two states. A bistable cell has two operating
points at every input, and a DC sweep left to the solver can jump between
them, so each register state runs alone in two decks
(kurrentscale/register.py).

The first deck is a transient that writes the value through the cell's own
pins, with both virtual grounds at 0 V, in 10 ns phases with 1 ns edges,
and again with 3 ns edges where the write does not hold (section 5.1). The
phases follow from the Liberty function of the cell, as the table below
says for each family; set and reset stay inactive until the last phase,
which puts every input at the vector's level. The deck then reads every
node of the cell, and raises the virtual ground in a staircase over the
table's grid points from 0.1 V up, each reached in 1 us and held for 1 ms,
with inputs low on the other half's ground following it. The first level at
whose end an output has left its value by more than half of the swing is
the state's retention limit, and the level below it the last level held.

.. list-table:: Write phases of each register family
   :header-rows: 1
   :widths: 30 70

   * - Family
     - Phases
   * - Flip-flop (dfxtp, dfrtp, dfrbp, sdfxtp and the like)
     - Data that makes next_state the stored value with the clock off;
       the clock on, an active edge; the clock at the vector's level (a
       falling clock is no active edge); every input at the vector's
       level. On a clock-high vector the slave holds the value and the
       master follows it; on a clock-low vector the master follows the
       vector's data and the slave holds the value.
   * - Latch (dlxtp, dlhq, dlrtp and the like)
     - The enable on with data that makes the value; the enable off; every
       input at the vector's level. A vector whose enable is on makes the
       latch transparent, and the netlist step already requires that the
       vector then gives the value that data forces.
   * - Clock gate, or a cell with a statetable or a second stored value
     - None: the Liberty reader stops with the cell's name and the group
       that it cannot model (sky130_fd_sc_hd__dlclkp_1, sg13g2_lgcp_1).

The run ``python3 doc/studies/register_families.py KIT DIR 2`` took up to
eight states of every ordinary flip-flop and latch family of each kit, with
inputs low on their own ground and stored values that the inputs do not
force otherwise, at tt and 27 C. Every family characterised: 14 SKY130
cells with 106 states in 535 s on two workers (dfxtp_1, dfxbp_1, dfrtp_1,
dfrtn_1, dfrbp_1, dfstp_1, dfbbp_1, edfxtp_1, sdfxtp_1, sdfrtp_1, dlxtp_1,
dlxtn_1, dlxbp_1 and dlrtp_1) and 10 SG13G2 cells with 78 states in 32 s
(dfrbp_1, dfrbpq_1, sdfbbp_1, sdfrbp_1, sdfrbpq_1, dlhq_1, dlhr_1, dlhrq_1,
dllr_1 and dllrq_1). Every state held its value to 1.600 V on SKY130 and
to 1.069 V or more on SG13G2; the lowest table top was 0.300 V, a state of
sky130_fd_sc_hd__dfxtp_1 whose DC solution loses the value there, and 1.35
V or more for every other SKY130 state and 1.037 V or more on SG13G2. The
clock gates sky130_fd_sc_hd__dlclkp_1 and sg13g2_lgcp_1 were refused with
their names.

The second deck is a DC sweep, as for a combinational state, that starts
from the written nodes instead of a cold point. While the supply ramps, a
conductance of 1e-3 S holds every node of the cell at its written level as
a fraction of the supply; it then falls a decade a step to exactly zero,
and only then does VG run over the grid, up to the last level held and back
down. A state with an input low on the other half's ground writes its nodes
again for every VO column. The outputs are read at every point. Where the
DC solution loses the value below the retention limit, or its two
directions disagree, the column ends below that point; a loss that shows
first on the way down happened near the top, where the small swing hides
it, and is placed at the highest row at which an output differs up and down
by more than a tenth of the swing; a disagreement of the two directions is
placed at its highest row likewise, since the outputs can still read the
value while an internal node has jumped (sg13g2_dlhq_1 storing 1 at ff and
85 C drew 100 uA on the way down against 15 nA on the way up). The deck then
ran again over the largest rectangle of grid points from the origin in
which every column held, up to three runs. Since the regions of both
grounds (model datasheet, section 4.1) a state with an input from the
other half keeps each own row to its own end instead, and every row is
written again from the levels that the transient read at that level. Three causes were seen in the runs of
section 4: a Newton failure that restarts the whole circuit from a cold
point; an input low on the other half's ground near mid-rail (VO near
0.8 V with VG near 0 V) on sky130_fd_sc_hd__dfrtp_1, which limits that
state's VO axis to about 0.7 V; and up and down sweeps 0.6% apart near the
top at ss and 0 C. Each table file records, for every register state, the
last level held, the first level lost and the first DC point lost, and its
rows end where the state ends. A lookup above the end of a register state
fails with its name.

``kurrentscale characterise`` prints, for every vector, corner and
temperature, the highest ground reached with both grounds equal and with
each half's ground alone (the other at 0 V), each with the instance that
bounds it (model datasheet, section 4.1), and each half's retention
ceiling, the lowest last level held of its registers in that vector; it
also runs the holds alone at the crossings that the specification's supply
range allows beyond the locked corners, fs and sf at the lowest supply, and
prints their ceilings.

3.3 Retention against the design review
---------------------------------------

"Design review of the architecture", T3, gives two retention figures for
sky130_fd_sc_hd__dfxtp_1 at 1.62 V with CLK and D on its own ground. The
test tests/test_register.py writes the value and holds it for 1 ms at each
voltage; the table below gives both.

.. list-table:: Retention of dfxtp_1 against the review
   :header-rows: 1
   :widths: 26 37 37

   * - Case
     - Review
     - This deck
   * - Storing 0, fs, 85 C
     - Holds at 0.90 V; reads 1 within 60 us at 1.06 V
     - Holds at 0.90 V and at 1.06 V (Q 0.8 mV above its ground after
       1 ms); lost at 1.08 V
   * - Storing 1, ss, 0 C
     - Lost at 1.24 V
     - Holds at every level up to 1.52 V, where 0.1 V is left across the
       cell

The first case agrees within one 20 mV step; the second does not. With
only 0.1 to 0.4 V across the cell at ss and 0 C every device is off and a
1 ms hold moves the nodes too little to lose the value. The two failing
cases stay in the tests as misses:t3_retention_fs and
misses:t3_retention_ss. Storing 0 at fs and 85 C with D high instead, the
same deck loses the value at 1.06 V within 1 ms (a run of
register.hold_state made for this section), so the retention limit depends
on the other inputs as well as on the stored value, which the tables keep
apart.

3.1 Sensitivity to gmin
-----------------------

The tables of the reference cores' cell states were made at gmin 1e-18 and
again at 1e-19 at tt and 27 C, and every entry compared, with the runs
``python3 doc/studies/gmin_check.py KIT tt 27 FOLDER ref0p3u ref3u ref30u``
of the committed module. The table below gives the largest change of each
kit as a share of its allowance, the larger of 1% of the entry and 0.1 fA;
a share above 1 would fail.

.. list-table:: Table entries at gmin 1e-19 against 1e-18, tt and 27 C
   :header-rows: 1
   :widths: 15 30 15 15 25

   * - Kit
     - Cores
     - States
     - Tables
     - Largest change
   * - SKY130
     - ref0p3u, ref3u and ref30u
     - 250
     - 27
     - 0.295 of the allowance
   * - SG13G2
     - ref0p3u, ref3u and ref30u
     - 224
     - 24
     - below 0.001 of the allowance

Both pass. A second run, ``python3 -m kurrentscale.leakage gmin-check sky130
FOLDER --cells sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__inv_1
sky130_fd_sc_hd__nand2_1 --workers 6``, covered every input state of those
three cells with every low level at all five corners and 0, 27 and 85 C
(36 states, 45 tables) and passed with a largest change of 0.292 of the
allowance; with the earlier module the nor2_1 deck at gmin 1e-19, ff and
27 C could not finish. A gmin step of 1e-18 S moves a current by at most
about 1e-18 A a volt, which is below both kits' abstol, so these runs show
that the solutions did not move at that abstol rather than measuring the
gmin error itself.

4. Cost and size of the tables
==============================

The runs ``kurrentscale characterise tests/cases/cores/KIT/CORE.json
--partition tests/cases/cores/KIT/CORE.partition --vectors
tests/cases/cores/KIT/CORE.vectors --kit KIT --tables DIR --workers N`` of
the committed module covered every locked corner at 0, 27 and 85 C for all
six reference cores, all six at once with nine ngspice workers in all on the
eight cores of this machine. The table below gives each run's decks, its
workers, its wall time and the size of its tables.

.. list-table:: Full characterisation of the reference cores
   :header-rows: 1
   :widths: 14 14 14 14 20 24

   * - Kit
     - Core
     - Decks
     - Workers
     - Wall time
     - Tables on disk
   * - SKY130
     - ref0p3u
     - 60
     - 1
     - 344 s
     - 8.7 MB
   * - SKY130
     - ref3u
     - 225
     - 2
     - 596 s
     - 73 MB
   * - SKY130
     - ref30u
     - 345
     - 3
     - 638 s
     - 80 MB
   * - SG13G2
     - ref0p3u
     - 165
     - 1
     - 187 s
     - 16 MB
   * - SG13G2
     - ref3u
     - 225
     - 1
     - 446 s
     - 50 MB
   * - SG13G2
     - ref30u
     - 315
     - 1
     - 701 s
     - 78 MB

A SKY130 deck thus costs about 5 core-seconds and an SG13G2 deck about 2,
with the machine fully loaded. The tables are therefore not committed: one
core's tables at every corner are tens of megabytes, mostly the
two-dimensional tables of states with an input driven from the other half.
Nor are all of them rebuilt in continuous integration, since the six cores
at every corner cost about 75 core-minutes. Each test builds the few tables
it needs (tests/test_leakage.py, tests/test_characterise.py and
tests/test_junction.py), and ``kurrentscale characterise`` builds the rest
when it is run. The decision and its figures are also in the run-time budget
document.

4.1 Cores with registers
------------------------

The six reference cores with their registers were characterised from empty
tables at every locked corner at 0, 27 and 85 C, with the holds at the two
crossings, by ``/usr/bin/time -v taskset -c 0-6 kurrentscale characterise
CORE.json --partition P --vectors V --kit KIT --workers 7 --tables DIR``
on commit e3b9926, one core after another on seven of the machine's eight
processor cores; a single-thread job of other work ran on the eighth for
most of the time. The table below gives the runs, the wall time, the
core-seconds (user and system time) and the tables on disk.

.. list-table:: Full characterisation of the six cores on seven workers
   :header-rows: 1
   :widths: 12 12 22 14 16 14

   * - Kit
     - Core
     - Runs and holds
     - Wall time
     - Core-seconds
     - Tables on disk
   * - SKY130
     - ref0p3u
     - 285 and 90
     - 489 s
     - 3,304
     - 33 MB
   * - SKY130
     - ref3u
     - 480 and 90
     - 693 s
     - 4,614
     - 76 MB
   * - SKY130
     - ref30u
     - 765 and 144
     - 1,182 s
     - 7,750
     - 165 MB
   * - SG13G2
     - ref0p3u
     - 360 and 78
     - 138 s
     - 864
     - 35 MB
   * - SG13G2
     - ref3u
     - 450 and 90
     - 192 s
     - 1,123
     - 67 MB
   * - SG13G2
     - ref30u
     - 660 and 156
     - 347 s
     - 2,046
     - 102 MB

The largest resident set of the runs was 1.6 GB on SKY130 and 2.5 GB on
SG13G2. Every run completed and printed each half's lowest table top and
retention ceiling for every vector. The lowest retention ceiling of the
locked corners is 1.150 V on SKY130 (fs, 1.8 V, 85 C) and 0.925 V on SG13G2
(ss, 1.08 V, 85 C); at the crossings it is 0.987 V on SKY130 (fs, 1.62 V,
85 C) and 0.843 V on SG13G2 (sf, 1.08 V, 0 C), the same on every core of a
kit, since every core of a kit uses the same flip-flop.

Every table reaches its own top except the register states of section 3.2
and sky130_fd_sc_hd__nor2b_1 at ss and 0 C. A register state with an input
low on the other half's ground also ends on that axis, where the DC
solution loses the value or the two sweep directions part as the input
nears mid-rail: the other-half axis of sky130_fd_sc_hd__dfrtp_1 states ends
at 0.75 V at sf and tt, 0 C, that of sky130_fd_sc_hd__dlxtp_1 at 0.65 V
(sf, 0 C), and that of sg13g2_dfrbp_1 and sg13g2_dlhq_1 at 0.519 V at ss at every
temperature; one dfrtp_1 state ends on its own axis at 0.712 V (ff, 85 C).
Since such a state bounds the other half's ground, ``kurrentscale
characterise`` prints as a half's top the lowest of its own states' tops
and of the other half's cross-half states' other axis, and its report of
the currents at the node voltage says where the node lies above a
register's held top. The ends were listed by ``python3
doc/studies/table_ends.py KIT CORE DIR 0.85`` on the tables of these runs.

The first runs of this stage ended two ways that were then repaired. On
SKY130 the 30 uA core stopped at ss and 27 C, where a
sky130_fd_sc_hd__dlxtp_1 state still lost its value below each new top
after three DC runs; each further run now cuts two rows deeper than the
last, up to four runs. At sf and 0 C a dfrtp_1 state's table ended at
0.15 V, because the largest rectangle of held grid points was taken by
area, which favoured the full other-half axis; the rectangle is now the one
whose corner reaches the highest voltage on both axes, until the regions
replaced the rectangles. The figures above are from the repaired module
of that time.

5. Reference cores
==================

Three reference cores, small sequential Verilog in tests/cases/cores that
serves both kits, are synthesised by Yosys with each kit's typical Liberty
file (one synth.tcl a kit, which generates the JSON and sets every
instance's m). Their registers map to sky130_fd_sc_hd__dfrtp_1 and
sg13g2_dfrbp_1, and the 30 uA core also holds three latches
(sky130_fd_sc_hd__dlxtp_1 and sg13g2_dlhq_1). tests/cases/cores/cases.py
writes each core's partition (the registers to the two halves in turn, and
of the other gates the lower-numbered half on the left, so that many nets
cross between the halves) and fourteen vectors drawn from a seeded random
generator, each giving every register's stored value. Every instance
carries the same m, chosen so that the median background current over the
vectors at tt and 27 C lands near 0.3, 3 and 30 uA.

5.1 Cores with their registers
------------------------------

The table below gives the m of each core with its registers and its
background current at 0 V over the 14 vectors, from one run of ``kurrentscale
characterise ... --corner tt --temp 27 --workers 4`` per core on the
committed files (tests/cases/cores/README.txt gives the command whole).

.. list-table:: Reference cores with registers, tt and 27 C, at 0 V
   :header-rows: 1
   :widths: 14 14 10 14 20 28

   * - Kit
     - Core
     - Cells
     - m
     - Median
     - Least to greatest
   * - SKY130
     - ref0p3u
     - 17
     - 4,500
     - 0.297 uA
     - 0.222 to 0.370 uA
   * - SKY130
     - ref3u
     - 36
     - 35,000
     - 2.98 uA
     - 2.19 to 3.59 uA
   * - SKY130
     - ref30u
     - 70
     - 180,000
     - 30.3 uA
     - 28.0 to 33.0 uA
   * - SG13G2
     - ref0p3u
     - 24
     - 77
     - 0.302 uA
     - 0.244 to 0.327 uA
   * - SG13G2
     - ref3u
     - 38
     - 590
     - 3.01 uA
     - 2.48 to 3.46 uA
   * - SG13G2
     - ref30u
     - 81
     - 3,000
     - 29.6 uA
     - 27.0 to 31.8 uA

Section 4.1 gives the runs of all six cores at every locked corner and
temperature. The SG13G2 cores' lowest retention ceiling, 0.843 V (sf,
1.08 V, 0 C), lies 43 mV above the design point's VREF of 0.8 V, while the
other-half axis of their register states ends at 0.519 V at ss, below it.

With 1 ns edges in the write, the run of the SG13G2 30 uA core printed its
currents and then stopped in the holds at the sf crossing (1.08 V, 27 C):
sg13g2_dlhq_1 storing 1 with GATE and D low lost the value in the write
itself, its internal node following D within 1 ns when D fell 10 ns after
GATE had closed, although both of its input transistors were then off. With
3 ns edges the same write holds at every corner at 1.08 V, while with 3 ns
edges sg13g2_dfrbp_1 storing 0 with CLK low takes a rising D at tt and 0 C.
A write therefore runs with 1 ns edges and, where the value does not hold at
its end, once more with 3 ns edges. With the tighter transient tolerances
of the register decks (model datasheet, section 4.1) the 1 ns write of
sg13g2_dlhq_1 holds at sf, 1.08 V and 27 C, so the loss was the
integration's, and tests/test_register.py now requires it to hold.

5.2 Cores cut at their registers
--------------------------------

Before the registers, each core's register was cut at its flip-flops (the
stored value a primary input, the next value an output). The table below
is kept from those cores.

The table below gives the cores and their background current, the sum of
both halves with both virtual grounds at 0 V, from the full runs of
section 4: the median and range over the 14 vectors at tt and 27 C, and
the median at the two extreme points, ss at 0 C and ff at 85 C.

.. list-table:: Reference cores, background current at 0 V
   :header-rows: 1
   :widths: 11 11 8 11 13 18 14 14

   * - Kit
     - Core
     - Cells
     - m
     - tt, 27 C, median
     - tt, 27 C, range
     - ss, 0 C, median
     - ff, 85 C, median
   * - SKY130
     - ref0p3u
     - 13
     - 12,000
     - 0.289 uA
     - 0.212 to 0.502 uA
     - 0.069 uA
     - 16.2 uA
   * - SKY130
     - ref3u
     - 30
     - 83,000
     - 2.99 uA
     - 2.54 to 4.18 uA
     - 0.644 uA
     - 184 uA
   * - SKY130
     - ref30u
     - 59
     - 320,000
     - 30.2 uA
     - 25.3 to 35.0 uA
     - 6.63 uA
     - 1,679 uA
   * - SG13G2
     - ref0p3u
     - 20
     - 150
     - 0.303 uA
     - 0.242 to 0.358 uA
     - 0.0145 uA
     - 18.6 uA
   * - SG13G2
     - ref3u
     - 33
     - 1,100
     - 3.09 uA
     - 2.79 to 3.59 uA
     - 0.153 uA
     - 181 uA
   * - SG13G2
     - ref30u
     - 70
     - 4,800
     - 30.1 uA
     - 28.1 to 33.3 uA
     - 1.45 uA
     - 1,807 uA

These figures are from the cores cut at their registers and the module of
commit 27e1baf; section 5.1 gives the cores with their registers. The SKY130 cores fall only 4 to 5 times from tt and 27 C to ss and
0 C, against 20 times on SG13G2. In the one cell checked alone,
sky130_fd_sc_hd__inv_1 with its input high, whose current at 0 V is the off
current of its pfet_01v8_hvt, the current falls from 1.5 pA at tt and 27 C
to 0.31 pA at ss and 0 C, also about 5 times.

With both virtual grounds at half the supply the same runs show the two
kits apart. At tt and 27 C every SKY130 half sends a negative current into
its virtual ground at 0.9 V (for ref3u, -29 to -55 nA a half), because the
junctions of the diffusions on the virtual ground sink more than the
channels supply, as "Design review of the architecture", DR3, found for a
single inverter; section 7 splits the two. The SG13G2 halves at 0.6 V still
send 0.32 to 0.68 uA (ref3u), about a fifth of their current at 0 V.

6. Second simulations
=====================

6.1 Whole core against the table sum
------------------------------------

tests/test_characterise.py builds the whole SKY130 0.3 uA core in one
ngspice deck, every instance a kit cell with its m, the inputs of vector
v01, and both virtual grounds on sources, and compares the two currents
with the sums of the tables. Its four flip-flops, each of m 4,500, are
written the same way as their tables: each flip-flop's state is written in
a transient of the cell alone (``characterise.write_state``, which the
model's second simulation also calls), and the core deck holds those nodes
while the supply ramps and releases them a decade a step to exactly zero
before both grounds move to the test voltage. Each hold is a conductance of
the instance's m times register.FORCE, so that it outdrives the m parallel
copies of the cell; one function writes these lines for the core deck and
for the model's release deck, and the same function writes the model's
nodesets. The deck prints every register output at the last point, and the
run stops where a register has left its stored value. The test allows 0.5%
at 0 V and 10% at 0.6 V.

The holds of commit 75fcc4c carried no m in the core deck. The run
``taskset -c 2,3 python3 doc/studies/core_holds.py WORK`` on that commit and
on commit 6c3d925 gave the currents below (tt, 27 C, both grounds at the
voltage of the row). Both commits keep every stored value, and the currents
differ by at most 0.005% between them.

.. list-table:: Whole core against the table sum, vector v01
   :header-rows: 1
   :widths: 12 8 20 20 20 20

   * - Grounds
     - Half
     - Tables
     - Whole core, holds without m (75fcc4c)
     - Whole core, holds with m (6c3d925)
     - Difference with m
   * - 0 V
     - L
     - 137.4338 nA
     - 137.4340 nA
     - 137.4340 nA
     - +0.000%
   * - 0 V
     - R
     - 155.7407 nA
     - 155.7410 nA
     - 155.7410 nA
     - +0.000%
   * - 0.6 V
     - L
     - -1.822437 nA
     - -1.822930 nA
     - -1.822850 nA
     - -0.023%
   * - 0.6 V
     - R
     - -1.527594 nA
     - -1.527720 nA
     - -1.527640 nA
     - -0.003%

The acceptance points of the model do not use the core deck: their second
simulation (the model datasheet, section on acceptance) runs the sensor
deck and, where a register lost its value there, the release deck, which
carried the m since commit 8cfa397, so no acceptance point changes with
this repair. The earlier figures of 3% to 4% at 0.6 V were measured on the
core cut at its registers.

6.2 m on cell instances
-----------------------

ngspice applies m on a cell instance to the kit devices inside only for the
device subcircuits that some X line of the deck calls with m. With no such
line, an m of 2 on sky130_fd_sc_hd__inv_1 changed nothing; with an
nfet_01v8 line carrying m it doubled the nMOS only, so the current with the
input low doubled and the current with the input high did not. "kurrentscale
architecture", section 3.6, speaks of one sentinel line; the core deck
therefore carries one zero-bias device line with m=1 for every device
subcircuit that its cells call, and every core deck measures one instance of
its first cell against an m = 2 instance, with all inputs low and all high,
and fails unless both ratios are 2 within 0.1%. A test removes the sentinel
lines from a copy of the deck and requires that failure.

7. Channel supply against junction sink
=======================================

"Design review of the architecture", DR12, asks for the ratio of channel
supply to junction sink per cell and state at the cold corners. The ground
and body columns of a table cannot give it, since the body column also
holds the junctions of every other node. The command

    kurrentscale junctions CORE.json --partition P --vectors V --kit sky130
        [--corner C] [--temp T] [--volts V ...]

(kurrentscale/junction.py) therefore runs one more DC sweep a cell, with
both virtual grounds on VG, and saves the junction currents (ibd and ibs)
of the kit's BSIM4 instances whose drain or source is on VGND. Their sum is
the junction sink, and the channel part is the ground current plus the
sink. The channel part is a net figure: where an internal node between off
devices sits below VG, its own junction draws current from VG through a
channel, and the channel part turns negative. The command refuses SG13G2,
whose cells put the nMOS body on VSS (DR5), and a device that reads zero at
every point, which is what ngspice writes for a device that does not exist.
By default it covers every locked corner at 0 C at VG of 0.05 and 0.3 V.

The run ``kurrentscale junctions tests/cases/cores/sky130/ref0p3u.json
--partition tests/cases/cores/sky130/ref0p3u.partition --vectors
tests/cases/cores/sky130/ref0p3u.vectors --kit sky130`` gave the figures
below, each over the 28 halves of the 14 vectors, with the m factors of the
0.3 uA core counted.

.. list-table:: Halves of the 0.3 uA SKY130 core at 0 C
   :header-rows: 1
   :widths: 10 10 20 20 20 20

   * - Corner
     - VG
     - Junction sink
     - Channel part
     - Ratio
     - Halves whose sink exceeds the channel part
   * - tt
     - 0.05 V
     - 1.65 to 2.03 nA
     - 51 to 199 nA
     - 25 to 98
     - 0
   * - tt
     - 0.3 V
     - 2.04 to 2.52 nA
     - 6.1 to 25.8 nA
     - 2.4 to 10.2
     - 0
   * - ss
     - 0.05 V
     - 1.65 to 2.03 nA
     - 9.2 to 49 nA
     - 4.5 to 24
     - 0
   * - ss
     - 0.3 V
     - 2.04 to 2.52 nA
     - -0.29 to 2.36 nA
     - -0.11 to 1.16
     - 27
   * - ff
     - 0.05 V
     - 1.65 to 2.03 nA
     - 222 to 644 nA
     - 109 to 341
     - 0
   * - ff
     - 0.3 V
     - 2.04 to 2.52 nA
     - 44 to 131 nA
     - 17.5 to 54
     - 0
   * - sf
     - 0.3 V
     - 2.04 to 2.52 nA
     - 5.9 to 25.7 nA
     - 2.4 to 10.2
     - 0
   * - fs
     - 0.3 V
     - 2.04 to 2.52 nA
     - 7.1 to 31 nA
     - 2.8 to 12.3
     - 0

The junction sink is about 10 fA a drain or source on VGND at 0.3 V and
8 fA at 0.05 V, the figure that the review gives. It hardly depends on the
corner; the body currents of sky130_fd_sc_hd__inv_1 at 0, 27 and 85 C are
all 10 fA, so the kit's models give it almost no temperature dependence.
The kit's cell netlists give no diffusion areas. At 0 C only the ss corner
lets the sink exceed the channels at 0.3 V, in 27 of 28 halves, so the
fault-free node of this core settles between 0.05 and 0.3 V at ss and 0 C
and above 0.3 V at the other corners, with no sensor attached.

The table below gives each cell of the core at ss and 0 C and 0.3 V, with
the sink of each state and the range of the channel part over its states;
the command prints every state.

.. list-table:: Cells of the 0.3 uA SKY130 core at ss, 0 C and 0.3 V
   :header-rows: 1
   :widths: 28 12 18 24 18

   * - Cell
     - States
     - Sink a state
     - Channel part
     - States below their sink
   * - sky130_fd_sc_hd__and2_0
     - 4
     - 20 fA
     - 2.4 to 68 fA
     - 1
   * - sky130_fd_sc_hd__maj3_1
     - 12
     - 40 fA
     - -39 to 58 fA
     - 9
   * - sky130_fd_sc_hd__o211ai_1
     - 10
     - 20 fA
     - -50 to 25 fA
     - 8
   * - sky130_fd_sc_hd__xnor2_1
     - 8
     - 30 fA
     - -5.9 to 14 fA
     - 8

tests/test_junction.py checks the split against a second simulation: for
sky130_fd_sc_hd__inv_1 with its input low on its own ground at ss, 0 C and
0.3 V, the channel part must equal the drain current that ngspice reports
for the cell's one nMOS in its own operating point within 2%, and the sink
must be half the body current of the leakage table within 10%, since VNB
collects both junctions of that nMOS. It also checks the sums per half
against a hand sum with made-up parts, and the refusals above.

The design review's test for DR12, the defect bench at fs and ss at 0 C on
the 3 uA core, needs the sensor and is not built yet (codes:defect_search).

8. Open items
=============

The following items of this step stay on the pending list.

.. list-table:: Open items of the characterise step
   :header-rows: 1
   :widths: 35 65

   * - Pending row
     - Reason
   * - misses:sequential_leakage
     - The register tables are built and the six cores characterise at
       every locked corner and temperature (section 4.1); clock gates and
       cells with a statetable are refused by name (section 3.2).
   * - misses:t3_retention_fs, misses:t3_retention_ss
     - The review's two retention figures are not reproduced (section
       3.3).
   * - misses:junction_split_registers
     - The channel and junction split of section 7 leaves flip-flops and
       latches out of each half's sum and names them.
   * - misses:leakage_interpolation
     - Between grid points 91 to 95% of lookups fall within 1% or 0.1 fA
       of a run at twice the grid density; the figure was measured with
       the module of commit 7df908c, before the sweep top moved.
   * - misses:leakage_sweep_top
     - sky130_fd_sc_hd__nor2b_1 at ss and 0 C stops at 1.37 V, and register
       tables end where the DC solution loses the value, down to 1.121 V
       for dfrtp_1 at ss and 0 C (section 3), below the highest injection
       port of the SKY130 schematic, 1.536 V at ss, 0 C, 10 uA and one
       injection unit. The other-half axis of cross-half register states
       ends as low as 0.519 V on SG13G2 (section 4.1), below the design
       point's VREF.
