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

One ngspice deck holds every state of one cell at one corner and
temperature (kurrentscale/leakage.py). Each state is one instance with its
own zero-volt ammeter from its ground pin (VGND on SKY130, VSS on SG13G2) to
a swept node VG, and on SKY130 one from its body pin VNB to true ground.
Inputs at 1 sit on the supply; inputs low on the cell's own ground sit on
VG, on true ground at 0 V, and on the other half's ground on a second swept
node VO. VG sweeps from 0 V to the supply less 0.3 V, in 5 mV steps up to
0.1 V and in 32 steps above; VO, where a state needs it, takes 35 points
over the same range. The ground current is positive when it leaves the
cell's ground pin into VG; the current that leaves through VNB never
reaches the sensor and is kept in its own column.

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
       at ss and 0 C ngspice falls back to transient operating points at
       most points above 1.3 V
     - sky130_fd_sc_hd__a21bo_1 and nor2b_1 at ss and 0 C
     - The sweep stops at the supply less 0.3 V instead of 0.1 V; a
       virtual ground never sits there
   * - At an abstol of 1e-19 A Newton fails at ordinary points, while
       1e-17 A converges and agrees with 1e-19 A wherever both converge
       within 0.23 of the allowance of section 3.1
     - sky130_fd_sc_hd__o22ai_1 at sf and 27 C, a21oi_1 at ss and 0 C;
       the comparison on inv_1, nand2_1, nor2_1 and a21oi_1 at tt and
       27 C, ss and 0 C and ff and 85 C, every state
     - abstol 1e-17 A on SKY130

The plan ("kurrentscale architecture", section 3.2) sweeps to the supply
less 0.1 V; the tables stop 0.2 V lower, and the difference is listed as
misses:leakage_sweep_top.

The SG13G2 kit's cells tie VSS to the substrate ("Design review of the
architecture", DR5), and its netlists put the nMOS body on VSS, so an SG13G2
table holds the junction current inside the ground current, and the SG13G2
tables and every figure made from them hold in simulation only, until cells
with separate substrate ties exist.

Flip-flops and latches have no tables yet, because a state (cell, inputs,
lows) does not carry the stored value; the leakage step stops on them with a
message. The reference cores of section 5 are therefore cut at their
registers (the stored value is a primary input, the next value an output),
and the miss is listed as misses:sequential_leakage.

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

5. Reference cores
==================

Three reference cores, small Verilog in tests/cases/cores that serves both
kits, are synthesised by Yosys with each kit's typical Liberty file (one
synth.tcl a kit, which generates the JSON and sets every instance's m).
Their registers are cut as section 3 says. tests/cases/cores/cases.py
writes each core's partition (the lower-numbered half of the gates on the
left, so that many nets cross between the halves) and fourteen vectors
drawn from a seeded random generator. Every instance carries the same m,
chosen so that the median background current over the vectors at tt and
27 C lands near 0.3, 3 and 30 uA.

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

The tt and 27 C figures are those of the earlier module to the printed
digit. The SKY130 cores fall only 4 to 5 times from tt and 27 C to ss and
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
ngspice deck, every instance a kit cell with its m of 12,000, the inputs of
vector v01, and both virtual grounds on sources, and compares the two
currents with the sums of the tables. In its run at tt and 27 C the two
agreed within 0.0001% at 0 V (97.73 nA and 130.66 nA), and at 0.6 V the
deck gave -2.684 nA and -2.202 nA against -2.775 nA and -2.290 nA from the
tables, 3% to 4% apart, because in the whole core the logic levels of
internal nets sit a little off the ideal levels of the table decks. The test
allows 0.5% at 0 V and 10% at 0.6 V.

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
     - Flip-flops and latches have no tables, because a state does not
       carry the stored value; the reference cores are cut at their
       registers.
   * - misses:leakage_interpolation
     - Between grid points 91 to 95% of lookups fall within 1% or 0.1 fA
       of a run at twice the grid density; the figure was measured with
       the module of commit 7df908c, before the sweep top moved.
   * - misses:leakage_sweep_top
     - The tables stop at the supply less 0.3 V (section 3), below the
       highest injection port of the SKY130 schematic, 1.536 V at ss,
       0 C, 10 uA and one injection unit, read from the port search of
       the gain bench.
