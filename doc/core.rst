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
node VO. VG sweeps from 0 V to the supply less 0.1 V, in 5 mV steps up to
0.1 V and in 32 steps above, once up and once down, and the two sweeps must
agree within 0.5% or an absolute floor (0.1 fA on SKY130, 2.5 fA on
SG13G2); VO, where a state needs it, takes 35 points over the same range.
Every deck runs with gmin 1e-18, an abstol of 1e-19 A on SKY130 (ngspice's
default of 1 pA accepted unconverged fA currents) and 1e-15 A on SG13G2
(whose models stall below it), and one ngspice thread; a deck in which
ngspice falls back to a transient operating point is refused, and spicelib
reads the raw file. The ground current is positive when
it leaves the cell's ground pin into VG; the current that leaves through VNB
never reaches the sensor and is kept in its own column.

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
again at 1e-19 at tt and 27 C, and every entry compared, with the run
``python3 doc/studies/gmin_check.py KIT tt 27 FOLDER CORE ...``. The
table below gives the largest change of each kit as a share of its allowance,
the larger of 1% of the entry and 0.1 fA; a share above 1 would fail.

.. list-table:: Table entries at gmin 1e-19 against 1e-18, tt and 27 C
   :header-rows: 1
   :widths: 15 30 15 15 25

   * - Kit
     - Cores
     - States
     - Tables
     - Largest change
   * - SKY130
     - ref0p3u and ref30u
     - 203
     - 23
     - 0.26 of the allowance
   * - SG13G2
     - ref0p3u, ref3u and ref30u
     - 224
     - 24
     - 0.00007 of the allowance

Both pass. The SKY130 run left out ref3u, whose o22ai_1 deck stops the
step (section 5). On SG13G2 the abstol of 1e-15 A is above the change that a
gmin step of 1e-18 S makes over 1 V, so the SG13G2 result shows only that the
solutions did not move at that abstol. The SG13G2 run used the module before
its SKY130 agreement floor was set to 0.1 fA, a change that does not touch
SG13G2.

4. Cost and size of the tables
==============================

The figures of this section and of section 5 were made with the leakage
module as it stood before its up and down sweeps, its finer grid near 0 V
and its refusal of transient operating points; the committed module gives
the same currents at tt and 27 C on the five cores that it completes
(section 5), and it runs every VG sweep twice, so a deck now costs more than
below. The run ``kurrentscale characterise tests/cases/cores/KIT/ref3u.json
--partition ... --vectors ... --kit KIT --tables DIR --workers 4`` covered
every locked corner at 0, 27 and 85 C, 225 ngspice decks a kit (15 cells at
15 corner and temperature points). The table below gives its cost on this
machine, four runs at a time on four cores, and the size of its tables.

.. list-table:: Full characterisation of the 3 uA reference core
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Kit
     - Decks
     - Wall time
     - Core-seconds
     - Tables on disk
   * - SKY130
     - 225
     - 250 s
     - 916 s
     - 48 MB
   * - SG13G2
     - 225
     - 48 s
     - 167 s
     - 33 MB

The tables are therefore not committed: one core's tables at every corner
are tens of megabytes, mostly the two-dimensional tables of states with an
input driven from the other half. Nor are all of them rebuilt in continuous
integration, since the six reference cores at every corner would cost about
an hour of one core on SKY130 alone. Each test builds the few tables it
needs (tests/test_leakage.py and tests/test_characterise.py), and
``kurrentscale characterise`` builds the rest when it is run. The decision
and its figures are also in the run-time budget document.

5. Reference cores
==================

Three reference cores, small Verilog in tests/cases/cores that serves both
kits, are synthesised by Yosys with each kit's typical Liberty file (one
synth.tcl a kit, which generates the JSON and sets every instance's m). Their registers are cut as section 3
says. tests/cases/cores/cases.py writes each core's partition (the
lower-numbered half of the gates on the left, so that many nets cross
between the halves) and fourteen vectors drawn from a seeded random
generator. Every instance carries the same m, chosen so that the median
background current over the vectors at tt and 27 C lands near 0.3, 3 and
30 uA.

The table below gives the cores and their background current at tt and
27 C, the sum of both halves with both virtual grounds at 0 V, from the runs
``kurrentscale characterise tests/cases/cores/KIT/CORE.json --partition
tests/cases/cores/KIT/CORE.partition --vectors tests/cases/cores/KIT/CORE.vectors
--kit KIT --corner tt --temp 27``.

.. list-table:: Reference cores at tt and 27 C
   :header-rows: 1
   :widths: 14 14 12 14 16 30

   * - Kit
     - Core
     - Cells
     - m
     - Median current
     - Range over 14 vectors
   * - SKY130
     - ref0p3u
     - 13
     - 12,000
     - 0.289 uA
     - 0.212 to 0.502 uA
   * - SKY130
     - ref3u
     - 30
     - 83,000
     - 2.99 uA
     - 2.54 to 4.18 uA
   * - SKY130
     - ref30u
     - 59
     - 320,000
     - 30.2 uA
     - 25.3 to 35.0 uA
   * - SG13G2
     - ref0p3u
     - 20
     - 150
     - 0.303 uA
     - 0.242 to 0.358 uA
   * - SG13G2
     - ref3u
     - 33
     - 1,100
     - 3.09 uA
     - 2.79 to 3.59 uA
   * - SG13G2
     - ref30u
     - 70
     - 4,800
     - 30.1 uA
     - 28.1 to 33.3 uA

The committed module reproduced every figure of this table to the last
printed digit on five of the six cores. On the SKY130 3 uA core it stops at
sky130_fd_sc_hd__o22ai_1, whose deck at tt and 27 C falls back to a
transient operating point, so the ref3u row comes from the earlier run;
the miss is listed as misses:sky130_o22ai_transient_op.

With both virtual grounds at half the supply the same runs show the two
kits apart. Every SKY130 half sends a negative current into its virtual
ground at 0.9 V (for ref3u, -29 to -55 nA a half), because the junctions of
the diffusions on the virtual ground sink more than the channels supply, as
"Design review of the architecture", DR3, found for a single inverter. The
SG13G2 halves at 0.6 V still send 0.3 to 0.7 uA (ref3u), about a fifth of
their current at 0 V.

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

7. Open items
=============

The report of channel supply against junction sink per cell and state at the
cold corners ("Design review of the architecture", DR12) is not built: the
ground and body columns of a table do not separate the channel current from
the junction current of the diffusions on the virtual ground, since the body
column also holds the junctions of every other node. At 0 C the 0.3 uA
SKY130 core still sends 15 to 80 nA a half into its virtual ground at ss and
0 V, and 46% to 61% of that at 0.05 V (run ``kurrentscale characterise
tests/cases/cores/sky130/ref0p3u.json ... --kit sky130 --temp 0 --node
0.05``), far more than the review's single-cell figures at 0 C suggest; the
source of that current in the kit models is not yet found. Both items are on
the pending list.
