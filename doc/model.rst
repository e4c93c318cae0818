.. ----------------------------------------------------------------------------
.. model.rst : datasheet of the device fit and the sensor's model
.. ----------------------------------------------------------------------------

=========================================================
Device fit and sensor model
=========================================================

1. Function
===========

The fit step gives the sizing tool a device model for the mirror, the
switches and the footers ("kurrentscale architecture", sections 3.1 and
3.3). It sweeps single kit devices in ngspice and fits the parameters of the
seed paper's leakage equation (its equation 1): the zero-bias threshold
Vth0, the subthreshold slope factor n, the DIBL coefficient eta, the
transconductance parameter k' and the linearised body coefficient gamma.

The command is

    kurrentscale fit --kit KIT [--corner C] [--temp T] [--workers N] [--write]

Without --corner and --temp it fits every locked corner of the kit at 0, 27
and 85 C. It prints one line a fit with its parameters and its worst
relative error over its sweep. With --write it replaces the committed table
of the kit (kurrentscale/fits/KIT.csv), which the model reads.

The model (kurrentscale/model.py) solves both virtual grounds of one
vector, tested half, code, corner and temperature from the core's leakage
tables and these fits (section 4). ``kurrentscale predict`` prints them
from the model and ``kurrentscale simulate`` from a whole-core ngspice
deck with the sensor (section 5); the acceptance compares the two
(section 6).

2. Fitted form
==============

Equation 1 of the seed paper holds in weak inversion only, and its k' and
Vth0 enter there as one product. The fitted form is therefore an EKV-type
interpolation (kurrentscale/fit.py) that is equation 1 where the channel is
weakly inverted and tends to the paper's equation 3, without channel-length
modulation, in strong inversion. Its threshold carries the body term of
the paper's equation 4 with 2 Phi held at 0.8 V, in place of the linear
term of equation 1, because a bias switch's well sits up to the whole
supply above its source, far beyond the range where a linear term holds.
With the threshold Vth = Vth0 - eta VDS + gamma (sqrt(0.8 - VBS) -
sqrt(0.8)), the forward variable x = (VGS - Vth) / (n VT) and
F(x) = ln^2(1 + c exp(x/2)), where c = e^0.9 / (n sqrt 2), the drain
current is

    I = (k'/2) (W/L) (2 n VT)^2 [F(x) - F(x - VDS/VT)].

Where both F terms are small this is
k' (W/L) VT^2 e^1.8 exp((VGS - Vth)/(n VT)) (1 - exp(-VDS/VT)), the
paper's equation 1 with that threshold. A pMOS is fitted on magnitudes, so
that VGS, VDS and VBS stand for VSG, VSD and VSB.

The sweep is one ngspice run a device, geometry, corner and temperature, at
the corner's supply from the specification's limits. VGS runs from 0 V to
the supply in 10 mV steps at VDS of 50 mV, half the supply and the supply,
each with the body on the source and at a quarter, a half, three quarters
and the whole of the supply of reverse bias. The
fit keeps the points at which the channel carries the drain current: a
hundred times the body current, which holds the junction leakage and the
gate-induced drain leakage, and at most 10 uA, the largest branch current
of the gain bench. It minimises the error of ln I over those points with
scipy's bounded least squares, and reports the largest relative error over
the same points as the fit's worst error.

Each kit's devices are fitted at two geometries: the mirror unit of the
design point of the 3 uA reference instance, and the devices of the kit's
inv_1. The SKY130 cells use pfet_01v8_hvt for their pMOS; the fit is of
pfet_01v8, the device of the mirror's switches and select inverters.

3. Fits
=======

The committed tables were made by ``kurrentscale fit --kit sky130 --workers
1 --write`` and ``kurrentscale fit --kit sg13g2 --workers 1 --write``, 60
fits a kit. The table below gives, for each device and geometry, the fit at
tt and 27 C and the range over the 15 corners and temperatures.

.. list-table:: Fitted parameters at tt and 27 C, and their ranges
   :header-rows: 1
   :widths: 10 14 10 10 8 8 8 12 10 10

   * - Kit
     - Device
     - W/L (um)
     - Vth0 (V)
     - n
     - eta
     - gamma (V^0.5)
     - k' (A/V2)
     - Worst error at tt, 27 C
     - Worst error, all
   * - SKY130
     - nfet_01v8
     - 8/1
     - 0.590
     - 1.326
     - 0.0056
     - 0.460
     - 2.20e-4
     - 48%
     - 51% (ff, 27 C)
   * - SKY130
     - nfet_01v8
     - 0.65/0.15
     - 0.731
     - 1.400
     - 0.0597
     - 0.269
     - 1.39e-4
     - 137%
     - 191% (ff, 0 C)
   * - SKY130
     - pfet_01v8
     - 8/1
     - 0.952
     - 1.483
     - 0.0021
     - 0.498
     - 3.23e-5
     - 99%
     - 119% (ff, 0 C)
   * - SKY130
     - pfet_01v8
     - 1/0.15
     - 0.692
     - 2.118
     - 0.1283
     - 0.323
     - 2.54e-5
     - 172%
     - 233% (sf, 85 C)
   * - SG13G2
     - sg13_lv_nmos
     - 2/0.13
     - 0.502
     - 1.339
     - 0.0637
     - 0.230
     - 2.62e-4
     - 45%
     - 93% (ss, 0 C)
   * - SG13G2
     - sg13_lv_nmos
     - 0.74/0.13
     - 0.496
     - 1.337
     - 0.0611
     - 0.239
     - 1.69e-4
     - 58%
     - 96% (ss, 0 C)
   * - SG13G2
     - sg13_lv_pmos
     - 2/0.13
     - 0.456
     - 1.365
     - 0.0529
     - 0.304
     - 8.73e-5
     - 44%
     - 83% (tt, 0 C)
   * - SG13G2
     - sg13_lv_pmos
     - 1.12/0.13
     - 0.452
     - 1.374
     - 0.0529
     - 0.304
     - 7.74e-5
     - 47%
     - 81% (tt, 0 C)

Over all corners and temperatures, n lies between 1.29 and 1.34 for the
SKY130 unit nMOS, 1.37 and 1.46 for its cell nMOS, 1.36 and 1.57 for the
unit pMOS and 1.90 and 2.23 for the cell pMOS, and between 1.20 and 1.48
for every SG13G2 device.

The worst errors are large because one n cannot follow a slope that changes
with the gate voltage. The run ``python3 doc/studies/fit_slope.py sky130
pmos cell tt 27`` reads the local slope factor over 50 mV steps of the
curve at a VSD of 1.8 V with no body bias: on pfet_01v8 at 1/0.15 um it is
2.26 at VSG = 0 V, 2.6 to 2.8 from 0.1 to 0.5 V and 3.50 at 0.6 V, where
the device leaves weak inversion, and the fit's n of 2.12 cannot follow both.
The same run for the unit geometry (``... sky130 pmos unit tt 27``) gives a
current that falls from 91 fA to 29 fA as VSG rises from 0 to 0.2 V, where
gate-induced drain leakage outweighs the channel, and a local n of 1.30,
1.29 and 1.37 at 0.4, 0.5 and 0.6 V, below a threshold near 1 V. Whether
errors of this size keep the predicted virtual grounds within the
specification's 50 mV of ngspice is the acceptance run's question, which
is not answered in this stage.

The test tests/test_fit.py checks one fitted n of each kit against the
textbook two-point reading of the same sweep, n = dVGS / (VT ln(I2 / I1))
between 0.1 and 0.2 V at the highest VDS and no body bias, within 10%, and
the committed SKY130 table against a fresh fit at tt and 27 C. It also
checks the fitted form against equation 1 in weak inversion within 0.5%
and against equation 3 at 1.5 V of overdrive within 5%, and recovers known
parameters from points of the form with one point raised by 20%.

4. Model
========

The model (kurrentscale/model.py) takes one vector, a tested half, a code
I/B (I injection units and B bias units selected, each 1 to 31, for a gain
of B/I) and a corner and temperature. The injecting half's ground is the
mirror's injection port X and the tested half's ground its bias port; the
switch box is taken as direct wires, since it is not built yet.

Each half's current into its ground is the sum of its instances' table
entries with their m, with the other half's ground on the inputs that it
drives ("kurrentscale architecture", section 3.3). The sum is formed once
a vector on a grid of 5 mV on the half's own ground and 10 mV on the other
half's, each state interpolated as its table interpolates (pchip of
arcsinh(I / 10 fA), one axis after the other), and is read between those
grid points bilinearly in the same scale. Summing first on the tables'
own grid, of 50 mV steps above 0.1 V, put a cliff into each half's current
where it changes sign, and the first runs of the 3 uA SKY130 core
predicted the tested ground 43 mV below ngspice; on the 5 mV grid the same
points came within 4 mV.

The mirror follows the committed schematic ("tcma, tunable current mirror
amplifier", section 1). The output stack of four tops over diode bottoms
sets node Y from X; every selected unit is one path of its pMOS switch,
its cascode and top with their gates on X and its bottom with its gate on
Y, solved from the bottom up for its current and its nodes M, C and D;
every deselected unit leaks through its off switch from the port; the
injection switches have their well on X and the bias switches on VDD. The
devices are the fits of section 3: the nMOS unit fit for the mirror's
nMOS, whose cascodes take it at their own W/L although their channel is
shorter (SKY130) or longer (SG13G2) than the unit's, and the pMOS cell fit
for the switches. The footers are off nMOS of the plan's size, 24/0.15 um
on SKY130 and 21/0.13 um on SG13G2 ("kurrentscale architecture", section
2.4), from the cell fit, until the footer cell exists. The n-well junction
of the injection switches and gate tunnelling on X are not counted: the
schematic deck that the model is compared with has neither (the SKY130
models set igcmod to 0, and a schematic has no well diode).

The solve alternates two one-dimensional searches, X where the injecting
half's current meets what the injection units, off switches and footer
draw, and the tested ground where the tested half's current meets what the
bias units draw, until neither moves by 10 uV. Where the two swing, as
they did at ss and 85 C, X is settled inside a search on the tested
ground. A vector is reported, not solved, where the injecting half sends
less than the mirror draws at 1 mV on X, where a ground would rise above
the highest voltage that its tables reach (its own tables' tops, and the
highest other-half ground of the other half's states with an input from
it), where the solved pair lies outside the region of a register state of
either half (section 4.1), or where a ground lies above its half's
retention ceiling. The model also
gives the tested ground's rise for 1% more tested-half current
("Design review of the architecture", DR7).

What the mirror's ports draw does not depend on the vector: the injection
port's draw is a function of X alone and the bias port's of its own
voltage and X, at one code, corner and temperature. The solve therefore
reads both from grids that are shared by every vector at that code and
filled as the searches reach them: ln of the draw on steps of 10 mV in X
and 5 mV in the bias port's voltage, interpolated linearly, with points
below one step solved exactly. The grids of the 16 most recent codes,
corners and temperatures are kept. The run ``taskset -c 7 python3
doc/studies/draw_grids.py KIT ref30u TABLES CORNER TEMP`` solved the first
four vectors of the 30 uA cores, both tested halves and the codes 7/7,
22/18, 1/31 and 31/1 on the grids and exactly, with the tables of
section 7. On SKY130 the grounds agreed within 0.0003 mV at tt, 27 C and
0.0002 mV at ss, 0 C (32 solved points each; none is served at ff and
85 C), and on SG13G2 within 0.0037 mV at ss, 0 C (12 points) and 0.016 mV
at ff, 85 C (one point); no point was served one way and not the other.
tests/test_model.py holds the grids to 0.2 mV of the exact solve on made-up halves.

4.1 Reach of both grounds
-------------------------

A register state with an input low on the other half's ground holds its
value over a region of the two grounds, not a rectangle ("kurrentscale
architecture", section 3.2, and "Design review of the architecture", M1).
Its table keeps, at each row of its own ground up to its retention, the
highest other-half ground at which the DC solution held the value: the row
is written at its own level with both grounds equal, from the node levels
that the write's transient held at that level for 1 ms, and the other
half's ground then runs down to 0 V, up to the top of the grid and back
(kurrentscale/register.py). Between two rows the region reaches the lower
of their two ends. A combinational state, or a register state without an
input from the other half, covers its whole rectangle. The model solves
each vector as before and then tests the solved pair of X and the tested
ground against the region of every register state of both halves, the
injecting half's states with X as their own ground and the tested half's
with the tested ground; a pair outside one of them is refused with the
instance that bounds it. ``characterise`` prints, for every vector, the
highest ground reached with both grounds equal, and for each half with
the other half's ground at 0 V, each with the instance that bounds it.

The register reference case (tests/cases/registers) holds four enable and
four plain flip-flops whose data, enable and clock inputs come from gates
in the other half. The runs below characterised it at tt and 27 C, first
with the rectangles of commit ae4f90b and then with the regions, each
with the command given, KIT and the table folder set for the run.

``python3 -m kurrentscale characterise tests/cases/registers/KIT/registers.json --partition tests/cases/registers/KIT/registers.partition --vectors tests/cases/registers/KIT/registers.vectors --kit KIT --corner tt --temp 27 --workers 2 --tables FOLDER``

The table below gives, for each vector, the lowest table top of the two
halves that the rectangles printed, and the highest ground reached with
both grounds equal that the regions print. The design point's VREF is
1.0 V on SKY130 and 0.8 V on SG13G2.

.. list-table:: Reach of the register reference case at tt and 27 C
   :header-rows: 1
   :widths: 10 20 20 20 20

   * - Vector
     - SKY130 rectangle, L and R
     - SKY130 region, both equal
     - SG13G2 rectangle, L and R
     - SG13G2 region, both equal
   * - v01
     - 0.800, 0.800 V
     - 1.200 V
     - 0.582, 0.582 V
     - 1.069 V
   * - v02
     - 0.800, 0.800 V
     - 1.550 V
     - 0.582, 0.582 V
     - 1.069 V
   * - v03
     - 0.800, 0.800 V
     - 1.200 V
     - 0.582, 0.582 V
     - 1.069 V
   * - v04
     - 0.800, 0.800 V
     - 1.200 V
     - 0.582, 0.582 V
     - 1.069 V
   * - v05
     - 0.750, 0.750 V
     - 1.500 V
     - 0.582, 0.582 V
     - 1.069 V
   * - v06
     - 0.800, 1.450 V
     - 1.550 V
     - 0.582, 1.069 V
     - 1.037 V
   * - v07
     - 1.450, 0.800 V
     - 1.200 V
     - 1.100, 0.582 V
     - 1.069 V
   * - v08
     - 0.300, 0.300 V
     - 1.550 V
     - 1.069, 1.069 V
     - 1.069 V

With the regions the sensing node is served up to the design point's VREF
in every vector on both kits. With one ground at 0 V the reach stays lower,
0.75 to 0.80 V on SKY130 and 0.582 V on SG13G2 in most vectors, bounded by
the registers whose clock or data comes from the half that stays low. The
SKY130 top of 0.300 V in v08 came from sky130_fd_sc_hd__dfxtp_1 storing 1
with CLK and D high, a state with no input from the other half: its DC
sweep, continued along its own ground, lost the value at 0.35 V where a
1 ms hold keeps it to 1.7 V. Such a state is now written again at every
point and reaches 1.55 V.

The failing case of M1, a UART synthesised by Yosys from ordinary RTL
(tests/cases/uart, 394 instances on SKY130 with 67 dfxtp_1 and 42
edfxtp_1 under Yosys's own names), printed half tops of 0.30 V in 7 of its
16 vectors with the rectangles. Characterised at tt and 27 C at commit
5be5738 with three workers (199.5 s of wall time), it reaches 1.150 V
with both grounds equal in 7 vectors, bounded by a receiver flip-flop
whose data comes from the other half, and 1.550 V in the other 9; with
one ground at 0 V the left half reaches 1.500 or 1.550 V and the right
half 1.550 V in every vector.

The study ``python3 doc/studies/register_region.py WORK`` checks the
regions against the register alone (tests/test_register_region.py runs
it): each state's table at tt and 27 C, and at pairs of grounds inside and
outside the region, a transient that writes the register through its pins
and holds it 1 ms at the pair. The table below gives its run at commit
9bfc7f5. Every pair that the region holds was kept, and every pair outside
it was lost.

.. list-table:: Regions against a 1 ms hold of the register alone, tt and 27 C
   :header-rows: 1
   :widths: 12 34 12 12 15 15

   * - Kit
     - State
     - Own ground
     - Other ground
     - Region, rectangle
     - 1 ms hold
   * - SKY130
     - dfxtp_1 storing 1, CLK from the other half (V2)
     - 0.25 V
     - 0.70 V
     - in, none
     - kept
   * - SKY130
     - the same
     - 0.25 V
     - 1.10 V
     - out, none
     - lost
   * - SKY130
     - dfxtp_1 storing 1, D from the other half
     - 1.00 V
     - 1.00 V
     - in, out
     - kept
   * - SKY130
     - the same
     - 1.00 V
     - 1.20 V
     - in, out
     - kept
   * - SG13G2
     - dfrbpq_1 storing 1, CLK and D from the other half
     - 0.80 V
     - 0.80 V
     - in, out
     - kept
   * - SG13G2
     - dfrbpq_1 storing 0 with D high, CLK from the other half
     - 0.20 V
     - 0.30 V
     - in, in
     - kept
   * - SG13G2
     - the same
     - 0.20 V
     - 0.90 V
     - out, out
     - lost

The SKY130 state with the clock from the other half ends its 0.25 V row at
0.95 V: a clock low 0.7 V above the cell's own ground is a clock edge for
it ("Design review of the architecture", V2). The SG13G2 states with the
clock from the other half end each row about 0.3 to 0.6 V above its own
level, for the same reason. The regions are not smooth: where an input
from the other half passes mid-rail, the DC solution of some rows jumps to
another solution that the transient does not show (the SKY130 state with
D from the other half ends its 65 mV row at 0.80 V and its 0.25 V row at
0.95 V, while the rows beside them reach 1.7 V), so the region is smaller
than the hold's in places and never larger at the pairs checked.

The transients of the register decks set the charge tolerance to 1e-18 C,
the truncation factor to 1 and the relative tolerance to 1e-4. At
ngspice's defaults a step of 0.3 us across the flip of a master latch
flipped the slave of sky130_fd_sc_hd__dfxtp_1 through its off
transmission gate and left one node at -2 V, and with the first two alone
a step of 46 ns still flipped it with no input moving. With the three the
1 ns write edge of sg13g2_dlhq_1 storing 1 holds at sf, 1.08 V and 27 C,
which the earlier tolerances lost (core datasheet, section 5.1).

5. Commands
===========

The commands below print both grounds of every vector, one line a vector
with its label and the tokens VGNDL= and VGNDR=, or the reason that the
vector cannot be served.

    kurrentscale predict CORE.json --partition P --vectors V --kit KIT
        --point DESIGN.toml --code I/B --tested L|R [--corner C] [--temp T]
        [--labels A,B,...] [--tables DIR]
    kurrentscale simulate CORE.json --partition P --vectors V --kit KIT
        --point DESIGN.toml --code I/B --tested L|R [--corner C] [--temp T]
        [--labels A,B,...] [--workers N] [--work DIR]

``predict`` reads the tables of ``kurrentscale characterise`` and stops on
a missing one. ``simulate`` netlists the tcma of the design point, writes
each register state of the vectors once (register.hold_state), and runs
one ngspice operating point a vector: the whole core with its m factors
and the m check of the core datasheet, section 6.2, the tcma with its
selects from the code, two off footers, and direct wires for the switch
box. The written nodes of the registers are nodesets, and the deck prints
every register output; a register whose output has left its stored value
at the operating point is the vector's reason, and a run that falls back
to a transient operating point fails. A first form of the deck, the DC
path of the core datasheet's second simulation with the grounds released
from 0 V after the registers, took 108 s a vector on the SKY130 3 uA core
and ended 5 mV from the operating point, which took 17 s.

6. Acceptance
=============

The acceptance compares ``predict`` with ``simulate`` for the first four
vectors of a core, both tested halves, the code nearest the halves'
current ratio at tt, 27 C and 0 V (the gain B/I nearest the tested half's
current over the injecting half's on a log scale), at ss and ff and at 0
and 85 C, with the kit's 3 uA design point; both grounds must agree within
the specification's 50 mV. The runs ``python3 doc/studies/acceptance.py
KIT CORE DIR WORK 1``, on commit 8cfa397 with the tables of the core
datasheet's section 4.1, gave the figures below, 32 points a core. A point
that is not served is one where the model puts a ground above the
highest voltage that its tables reach, or where the whole-core deck loses
a register's stored value.

.. list-table:: Acceptance of the six reference cores
   :header-rows: 1
   :widths: 10 10 10 14 14 14 14 14

   * - Kit
     - Core
     - Agree
     - Worst of those
     - Beyond the tables
     - Register lost in ngspice
     - Differ by more than 50 mV
     - Wall time, one worker
   * - SKY130
     - ref0p3u
     - 30
     - 20.3 mV
     - 2
     - 0
     - 0
     - 725 s
   * - SKY130
     - ref3u
     - 26
     - 26.3 mV
     - 5
     - 1
     - 0
     - 710 s
   * - SKY130
     - ref30u
     - 18
     - 7.3 mV
     - 13
     - 1
     - 0
     - 1,354 s
   * - SG13G2
     - ref0p3u
     - 17
     - 49.9 mV
     - 0
     - 13
     - 2
     - 185 s
   * - SG13G2
     - ref3u
     - 25
     - 41.2 mV
     - 4
     - 3
     - 0
     - 560 s
   * - SG13G2
     - ref30u
     - 9
     - 47.2 mV
     - 22
     - 0
     - 1
     - 1,548 s

A point with a ground beyond the tables and a register lost in ngspice is
counted once, as beyond the tables. Where both sides give grounds the
model follows ngspice within 26.3 mV at every such point on SKY130, within
6.2 mV at ss and 0 C on the 0.3 uA core, and within 49.9 mV at the SG13G2
points that agree. The wall times are of one worker with five other studies
on the machine. The points beyond the tables are at ff and 85 C on
SKY130 and at ss or ff and 85 C on SG13G2, where ngspice puts a ground at
0.7 to 1.2 V and the other-half axis of a register state with an input from
the other half ends at 0.52 to 0.99 V (core datasheet, section 4.1); the
model reports them and gives no number. On SG13G2 the whole-core deck loses
the stored value of gate_20, gate_21 or gate_22 of the 0.3 uA core and
gate_33 or gate_35 of the 3 uA core as its grounds rise, from the operating
point and from the release of held nodes alike, while each register's own
tables hold the value above 0.9 V; the cause was not found in this stage.
The three SG13G2 points that differ by more than 50 mV, by 74.4, 65.2 and
53.5 mV, are the 0.3 uA core's v04 and v03 and the 30 uA core's v03, each
with the left half tested at ss and 0 C, where the model's X lies below
ngspice's. On SKY130 the 30 uA core's gate_60 loses its value in ngspice at
ss for v04 with the right half tested.

Over all six cores, the worst difference where both sides give grounds is
26.3 mV on SKY130 (3 uA core) and 74.4 mV on SG13G2 (0.3 uA core, v04 with
the left half tested at ss and 0 C), from the runs of the table above.

The node's rise for 1% more tested-half current ("Design review of the
architecture", DR7) was 0 to 6.5 mV on SKY130 and 1.5 to 9.4 mV on SG13G2
at the agreeing points of the 0.3 and 3 uA cores; 0 mV marks a tested
ground held by its bias switch near the switch's threshold, where the
tested half's current no longer moves it.

The acceptance test, tests/test_acceptance.py, builds each core's tables
for every state that the core uses in any of its 14 vectors, as
``kurrentscale characterise`` builds them. Since commit f91c9cf each state
runs in a deck of its own (core datasheet, section 3), so a state's table
no longer depends on the states beside it.

The whole acceptance of the six cores, 32 points a core, is a study that
runs at every change of the tables or the model. Its run on commit f91c9cf,
``taskset -c 2-7 python3 doc/studies/acceptance_points.py WORK KIT`` for
SKY130 and then SG13G2 on six processor cores, gave the table below. It
has the counts of the study at commit a5041cd (doc/acceptance_points.txt):
every point kept its kind, and every difference moved by less than 0.5 mV.
Each line of the run names the solve that gave its prediction; the nested
search gave 2 to 5 points of each core that it served and the alternating
search the rest.

.. list-table:: Whole acceptance of the six cores, commit f91c9cf
   :header-rows: 1
   :widths: 10 10 10 14 14 14 14 14

   * - Kit
     - Core
     - Agree
     - Worst of those
     - Beyond the tables
     - Register lost in ngspice
     - Differ by more than 50 mV
     - Wall time, six workers
   * - SKY130
     - ref0p3u
     - 30
     - 20.3 mV
     - 2
     - 0
     - 0
     - 153 s
   * - SKY130
     - ref3u
     - 26
     - 26.3 mV
     - 5
     - 1
     - 0
     - 114 s
   * - SKY130
     - ref30u
     - 18
     - 7.2 mV
     - 13
     - 1
     - 0
     - 263 s
   * - SG13G2
     - ref0p3u
     - 17
     - 49.9 mV
     - 0
     - 13
     - 2
     - 122 s
   * - SG13G2
     - ref3u
     - 25
     - 41.2 mV
     - 4
     - 3
     - 0
     - 258 s
   * - SG13G2
     - ref30u
     - 9
     - 47.3 mV
     - 22
     - 0
     - 1
     - 675 s

The wall times include building the core's tables at the five corners and
temperatures; nothing else ran on the machine's other two cores. The
lines of every point of the study at commit a5041cd are in
doc/acceptance_points.txt; those of this run were compared with them line
by line and are not committed.

Continuous integration runs a fixed list of 46 of these points
(tests/test_acceptance.py), as "kurrentscale architecture", section 8,
asks: all 30 points of the 0.3 and 3 uA cores that are listed as misses,
and for each of those cores, corners and temperatures the agreeing point
with the largest difference, 16 in all. Each listed miss carries its kind
(beyond the reach, a register lost in ngspice, or a difference with its
figure), and a point that misses another way, or by more than its figure
plus 5 mV, fails the run instead of counting as the listed miss. A test
checks that every point of the misses:model_acceptance rows is in the
list. The listed misses of the 30 uA cores, 14 on SKY130 and 23 on
SG13G2, run in the study only (signoff/pending, sizing:reference_cores).

6.1 Mirror gain against the gain bench
--------------------------------------

The row DR6 of "kurrentscale design review table" gives the gain bench
on the SG13G2 schematic at ff, 85 C and 100 nA. This section sets the
model's mirror beside that bench at the codes 1/31, 1/1, 7/7 and 31/1.
kurrentscale/mirror_gain.py solves the model's mirror as the bench drives
it. X is solved where the selected injection units and the off switches
of the deselected ones draw the input current, the bias port is held at
VREF, and the error is ``|(output / input) / (B / I) - 1|``. The bench has
no footers, and none are counted.

The run ``taskset -c 6,7 python3 doc/studies/model_gain.py sg13g2 ff 85
100e-9 1/31,1/1,31/1,7/7 WORK`` at commit 75fcc4c gave the bench and
model columns of the table below at 1.32 V, the same figures as its first
run at commit 539e876. The bench's gain error over all 961 codes in the
same run was 4.357%, which is its worst code, 31/31 at 4.337%, with the
bench's composition residual added. The run ``taskset -c 6,7 python3
doc/studies/model_gain_dibl.py sg13g2 ff 85 100e-9 1/1,7/7,31/1,1/31
WORK`` at the same commit printed the model with the committed fits, the
same figures again, and then with the DIBL coefficient eta of every fit
set to zero on a copy of the fit table in memory, which gave the last two
columns.

.. list-table:: Gain error of the SG13G2 mirror at ff, 1.32 V, 85 C and 100 nA
   :header-rows: 1
   :widths: 12 16 16 16 18 18

   * - Code
     - Gain bench
     - Model
     - Model X, V
     - Model, eta zero
     - Model X, eta zero, V
   * - 1/31
     - 0.545%
     - 6.901%
     - 0.4271
     - 0.180%
     - 0.5055
   * - 1/1
     - 0.790%
     - 6.901%
     - 0.4271
     - 0.180%
     - 0.5055
   * - 7/7
     - 0.267%
     - 20.365%
     - 0.2684
     - 1.908%
     - 0.3345
   * - 31/1
     - 0.483%
     - 59.520%
     - 0.1747
     - 9.939%
     - 0.2164

The model's output is high at every code, by the same 6.9% at 1/31 and
1/1, whose injection side is the same single unit. The off bias switches
carry less than 0.005% of the output at every code of the run. The error
grows as X falls with more injection units, and with eta set to zero it
falls to 0.18%, 1.91% and 9.94% at 1/1, 7/7 and 31/1. The fitted DIBL
coefficient is therefore the main cause. The committed SG13G2 fits put it
at 0.064 V/V for the unit nMOS at tt and 27 C (section 3) and 0.068 V/V at
ff and 85 C, so the fitted threshold falls linearly with the drain
voltage. A reading of the mirror, not separated by any run, is that the
bias units' cascodes, whose drains sit at VREF and not at X, pass that
drop down the stack to the units, while the kit's devices on the bench do
not follow a linear drain term. A run from the command line with every
switch taken as 1 kOhm, recorded at commit 057f4f9 and not repeated
since, left the errors at 6.90%, 20.34% and 59.52% at 1/1, 7/7 and 31/1,
so the switch fit is not the cause. Even without eta, the model is 9.9%
high at 31/1, where X is lowest; the cause of that remainder is not found.

The same study at commit 6c3d925, at the codes 1/1, 7/7 and 31/31, at tt,
1.2 V and 27 C and at ss, 1.08 V and 0 C, and at 100 nA, 1 uA and 10 uA,
ran as ``taskset -c 6 python3 doc/studies/model_gain_dibl.py sg13g2
CORNER TEMP IIN 1/1,7/7,31/31 WORK``, one run a corner and current, with
the ss runs on core 7. At ss, 0 C the model finds no X below VDD at 1/1
for 10 uA with the committed fits, nor at 1/1 for 1 uA or at 1/1 and 7/7
for 10 uA with eta zero; the script stops at such a code, and those runs
were repeated at the other codes alone. With the committed fits the
model's errors were 1.5 to 5.7%, always high, where the bench's worst over
all codes was 1.08 to 2.93%. With eta zero they were below 0.05%, against
0.31 to 1.47% on the bench at the same codes.

The case is tests/test_mirror_gain.py, which requires the model within one
point of the bench at 1/31 and 1/1 and is listed as
misses:model_gain_sg13g2. The virtual grounds of section 6 are far less
sensitive: a 7% error of current moves a node by about n VT ln 1.07, near
2.7 mV with the unit nMOS's n of 1.30 at ff and 85 C.

6.2 Registers lost in the whole-core deck
-----------------------------------------

On the SG13G2 0.3 uA core the whole-core deck lost a register's stored
value at 13 acceptance points (gate_20, gate_21 or gate_22) where each
register's own tables hold it. The loss came from the deck, not from the
circuit. The study ``python3 doc/studies/register_loss.py RUN``, run on
commit ae4f90b and again at commit fc362f7 with the
same figures, rebuilt the first point (v02, left half tested, code 23/18,
ff, 1.32 V, 0 C) and read the losing register, gate_20
(sg13g2_dfrbp_1, m = 77, left half, storing 0 with CLK, D and RESET_B
high). Its CLK and RESET_B come from primary inputs and its D from gate_14
in the right half, all at 1.32 V, 0.847 V above its own ground of
0.473 V; no input sat low, so its tables had nothing of the other half's
ground to show. The register alone, written through its pins, moved to
those levels over 1 us and held there 1 ms, kept the value, and so did its
DC from the written node levels with its ground swept to 0.473 V and
back; the registers of the points v03 and v04 kept theirs alone too.

In the whole core the operating point from nodesets failed its Newton
solve and fell back to gmin stepping, and the release deck, whose holds and
ground ties fell a decade a step, kept the value up to the step with the
ties at 1e-6 S (left ground 0.2595 V) and lost it at the next step, where
the left ground had to rise to 0.4397 V. Its log showed a second run of
gmin stepping at that step: where Newton fails at a step of a DC sweep,
ngspice solves the step again from its junction start, and that start
landed in the other stored state. The release deck now lets its holds
and ties fall ten steps a decade (characterise.RELEASE_STEPS). With it
every one of the 13 points keeps its registers' values, as do the listed
losses of the SG13G2 3 uA core (v01 with the right half tested and v02 with
the left half tested at ss and 85 C, v02 right and v04 left at ss and
0 C) and of the SKY130 3 uA and 30 uA cores (v03 left and v04 right at ss
and 0 C); the SKY130 3 uA point took 6 s in place of 53 s. Ties alone at
three or five steps a decade still lost 9 and 3 of the 13, and ten linear
steps a step of the old path lost 7. A release deck that restarts from the
junction start at a later step still reports a lost value rather than a
failed run, because the run's log is not read for it; at ten steps a
decade no run of the points above showed more than one gmin stepping.

6.3 Acceptance with the regions
-------------------------------

The whole acceptance ran again at commit 5be5738, with the regions of
section 4.1 and the release deck of section 6.2, as ``taskset -c LIST
python3 doc/studies/acceptance_points.py WORK KIT CORE ...``, each core's
tables built from empty folders in the run: the 0.3 and 3 uA cores of each
kit on four processor cores, and the 30 uA cores on three. The table
below gives its counts beside those of the study at commit f91c9cf with
the rectangles. Continuous integration now runs 20 points of the 0.3 and
3 uA cores (tests/test_acceptance.py): the four listed misses and the
largest agreeing point of each core, corner and temperature.

.. list-table:: Whole acceptance, 32 points a core, with regions and with rectangles
   :header-rows: 1
   :widths: 10 10 14 14 14 14 14

   * - Kit
     - Core
     - Agree, regions
     - Worst agreeing
     - Agree, rectangles
     - Misses with the regions
     - Wall time
   * - SKY130
     - ref0p3u
     - 32
     - 20.3 mV
     - 30
     - none
     - 533 s
   * - SKY130
     - ref3u
     - 32
     - 26.3 mV
     - 26
     - none
     - 677 s
   * - SKY130
     - ref30u
     - 32
     - 22.1 mV
     - 18
     - none
     - 613 s
   * - SG13G2
     - ref0p3u
     - 30
     - 49.9 mV
     - 17
     - v02, v03 and v04 with the left half tested at ss and 0 C, 74.7, 65.2
       and 74.4 mV
     - 570 s
   * - SG13G2
     - ref3u
     - 31
     - 49.0 mV
     - 25
     - v02 with the right half tested at ss and 0 C, 51.8 mV
     - 774 s
   * - SG13G2
     - ref30u
     - 31
     - 48.1 mV
     - 9
     - v03 with the left half tested at ss and 0 C, 53.5 mV
     - 1,565 s

No point of the six cores is now beyond the tables' reach, and no
register is lost in ngspice, against 46 and 18 points of the study at
f91c9cf. Every miss left is a difference of the tested ground at ss and
0 C on SG13G2, where the model's grounds lie below ngspice's; its cause
belongs to the repair of the model's mirror, with the gain errors of
section 6.1. The wall times include building each core's tables, which
took the larger part: the register states now write every row or point
again and run their transients at tighter tolerances (budget datasheet,
section 7.2).

The SG13G2 3 uA core's first run in the study reported a lost register at
six points (v01 with the right half tested at ss and 85 C, v02 left at ss
and 85 C, v02 right at ff and 85 C and at ss and 0 C, v04 left at ss and
0 C and 85 C). The same 32 points run again with the tables already
built, and the release decks of that first run run again alone with
``ngspice -b``, kept every register's value, with the grounds that the
table above counts; ngspice gave one answer on every repeat of those
decks. What made the first run differ is not found, and the row
misses:model_acceptance_sg13g2 says so.

7. Performance
==============

The run ``taskset -c 7 python3 doc/studies/predict_time.py KIT ref30u
TABLES CORNER TEMP 7/7,22/18,1/31``, with the tables of the 30 uA core
built by ``kurrentscale characterise`` at that corner and temperature,
timed ``predict`` on every one of the core's 14 vectors at three codes and
both tested halves, and then at the first code again, on one processor
core with five characterisation runs on others. Each time includes the
second solve for the node's slope. The table below gives the slowest time
a vector at a fresh code, whose call fills the shared grids, and the time
at the repeated code, whose grids are filled.

.. list-table:: Prediction time a vector on the 30 uA cores
   :header-rows: 1
   :widths: 14 18 16 18 18

   * - Kit
     - Corner
     - Vectors served
     - Fresh code, slowest
     - Repeated code
   * - SKY130
     - tt, 27 C
     - 14 of 14
     - 0.215 s
     - 0.064 s
   * - SKY130
     - ss, 0 C
     - 14 of 14
     - 0.214 s
     - 0.058 to 0.060 s
   * - SKY130
     - ff, 85 C
     - 1 or 2 of 14
     - 0.213 s
     - 0.032 to 0.035 s
   * - SG13G2
     - ss, 0 C
     - 5 of 14
     - 0.373 s
     - 0.038 to 0.146 s
   * - SG13G2
     - ff, 85 C
     - 0 to 3 of 14
     - 0.112 s
     - 0.017 to 0.018 s

Reading the tables and summing both halves of all 14 vectors on their
grids took 6.5 to 14.7 s a corner and temperature before the first
prediction. Before the shared grids, one vector took 1 to 4 s where the
alternating searches settle and about 15 s where the nested search takes
over (SKY130 3 uA core at ss and 85 C). A vector that is not served stops
at its first search and is fast. ``simulate`` took 12 to 42 s a vector on
the 30 uA SKY130 core from the operating point, most of it in ngspice's
setup of the core's devices, and about 100 s more where it fell back to
the release deck; with the narrowed SKY130 model library (budget
datasheet, section 5.3) one such deck took 13.9 s instead of 39.6 s.

8. Open items
=============

The items below are in signoff/pending.

.. list-table:: Open items of the fit and the model
   :header-rows: 1
   :widths: 30 70

   * - Row
     - What is missing
   * - sizing:parameter_fit
     - The fits exist for both kits; their worst errors reach 233% on the
       SKY130 pfet_01v8 at 1/0.15 um, and how much of the acceptance
       difference they cause is not separated.
   * - sizing:reference_cores
     - Continuous integration runs the 0.3 and 3 uA cores; the 30 uA
       cores run in the same test on request, for the run-time budget
       (section 6).
   * - misses:model_gain_sg13g2
     - The model's mirror gain at ff, 85 C and 100 nA against the gain
       bench on the SG13G2 schematic (section 6.1).
   * - misses:model_acceptance_sg13g2
     - The SG13G2 points that differ by more than 50 mV at ss and 0 C
       (section 6.3); every SKY130 point agrees.
   * - misses:leakage_sweep_top
     - Some combinational tables end below the supply's top, and rows of
       register regions end where the DC solution jumps, below the level
       that a 1 ms hold keeps (section 4.1; core datasheet, section 4.1).
