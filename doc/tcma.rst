.. ----------------------------------------------------------------------------
.. tcma.rst : datasheet of the tunable current mirror amplifier
.. ----------------------------------------------------------------------------

==========================================
tcma, tunable current mirror amplifier
==========================================

1. Function
===========

The tcma is the improved (four-transistor) Wilson current mirror of the
sensor, as planned in "kurrentscale architecture", section 2.3. It takes the
background current of one half of the core at its injection port INJ (node X)
and sinks a multiple of it at its bias port BIAS, which biases the virtual
ground of the other half. Five injection-side branches of 1, 2, 4, 8 and 16
units and five bias-side branches of the same counts give 31 x 31 = 961
codes, with a gain of the selected bias units over the selected injection
units, from 1/31 to 31.

Each unit is a stacked pair of nfet_01v8 of equal width. On the injection
side the top device has its gate on X and its drain on the branch's drain
node, and the bottom device has its gate on node Y. On the bias side the top
device has its gate on X and its source on Y, and the bottom device is a
diode on Y. Every unit carries current in every code, so node Y's diode width
never changes and no unit sits at zero gate-source voltage across a port.

Each branch has two steering switches, nfet_01v8_lvt, from its drain node to
its port (selected) or to VDD (deselected). The switch that conducts has its
gate on X, driven through a transmission gate from INJ, and the other switch
has its gate pulled to GND. A unit's drain therefore sits at X less one
switch gate-source voltage whether its branch is selected or not, which is
the point of this scheme (section 4). The switch that is off at a port has a
negative gate-source voltage, since its source sits above GND.

The select inputs are logic levels on VDD. Each input drives a select
inverter on VDD and the transmission gates of its branch.

2. Pins
=======

The cell has the pins below, in the order of its subcircuit.

.. list-table:: Pins of tcma
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Function
   * - VDD, GND
     - supply
     - GND is the substrate and the true ground
   * - INJ
     - analog
     - injection port X; it also supplies the switch-gate drivers
   * - BIAS
     - analog
     - bias port; the mirror sinks the amplified current here
   * - SELI0 to SELI4
     - input
     - injection-side branches of 1, 2, 4, 8 and 16 units, high selects
   * - SELB0 to SELB4
     - input
     - bias-side branches of 1, 2, 4, 8 and 16 units, high selects

3. Devices and sizes
====================

The sizes are the starting values of the design point of the 3 uA reference
instance of each kit, which were set from exploratory simulations before the
sizing tool exists.
The table below lists them in um.

.. list-table:: Sizes of the design points
   :header-rows: 1
   :widths: 40 30 30

   * - Device
     - SKY130
     - SG13G2
   * - mirror unit, top and bottom, W / L
     - 8 / 1
     - 8 / 1
   * - steering switch, one a unit, W / L
     - 16 / 0.5 (nfet_01v8_lvt)
     - 16 / 0.13 (sg13_lv_nmos)
   * - driver transmission gate and pull-down, nMOS W / L
     - 0.42 / 1
     - 0.42 / 1
   * - driver transmission gate, pMOS W / L
     - 0.42 / 0.5
     - 0.42 / 0.5
   * - select inverter, nMOS and pMOS W / L
     - 0.42 / 0.5 and 0.84 / 0.5
     - 0.42 / 0.5 and 0.84 / 0.5
   * - VREF, and the gain bench's bias-port voltage
     - 1.0 V
     - 0.5 V

Every pMOS with its source at VDD (the select inverters) has L = 0.5 um, above
the 0.25 um that "Design review of the architecture", DR10, asks for on
SKY130. The cell has 328 devices: 124 mirror devices, 124 switches and 80
driver devices. SG13G2 has no low-threshold core device, so its switches are
sg13_lv_nmos of the shortest length.

4. Steering study
=================

The plan's first steering switches were a transmission gate to the port and a
switch to VDD. With them a deselected bias-side unit has its drain near VDD
while a selected one has its drain at the port, held at VREF. The pocket
implants of nfet_01v8 raise the subthreshold drain current by about 6% for a
0.4 V step of drain voltage at L = 1 um and still by 3 to 4% at L = 4 to 8 um,
so a longer unit does not remove the error; the deselected units take a
larger share of node Y's current than the selected ones, and the gain falls.

The study script doc/studies/steering.py simulates the 62 units with each
scheme at eight stress codes (1/1, 1/31, 31/1, 31/31, 1/2, 2/1, 16/15 and
15/16), with the bias port at 1.0 V and ideal switch-gate drivers. The table
below gives the worst error of the eight codes, from the runs
`python3 doc/studies/steering.py SCHEME CORNER VDD TEMP IIN 1.0`.

.. list-table:: Worst gain error of the stress codes, by steering scheme
   :header-rows: 1
   :widths: 40 30 30

   * - Scheme
     - ff, 1.98 V, 85 C, 100 nA
     - ss, 1.62 V, 0 C, 10 uA
   * - plan_pmos, pMOS switch to VDD
     - 11.78%
     - 52.02%
   * - plan_nmos, nMOS follower to VDD
     - 5.46%
     - 27.94%
   * - injection, switches with gates on X (this design)
     - 0.42%
     - 0.56%

At ss, 0 C and 10 uA the follower to VDD also starves the unit of headroom,
and the transmission gate to a 1.0 V port drops enough to push the selected
unit into triode. With gates on X, a unit's drain sits at X less one switch
gate-source voltage in either state, and the low-threshold switch keeps the
top device in saturation.

5. Gain error
=============

The gain bench (benches/gain.sp.j2) holds the bias port at VREF and drives the
injection port from an ideal current source iin. For each count of injection
units, the current source sets the injection port in one operating point; the
port is then held at that voltage while a DC sweep steps the bias units in
Gray order, and the gain is taken against the input current that flows. The
bench prints the worst error over the 961 codes (gain_error_pct), the errors
at gains 1/31 and 1/1, and the worst departure of the input current from iin
while the port is held (input_deviation_pct).

A current source swept alone converged in about 150 Newton iterations a code,
because ngspice extrapolates every device's voltages from the last two sweep
points and each code change is a step, so one run took about 3.5 minutes on
the schematic. The held port converges in about 20 iterations a code. The test
test_gain_held_port.py compares the two methods on the SKY130 schematic at tt,
27 C and 1 uA, at the codes 1/31 and 1/1, and requires agreement within 0.02
percentage points. In its run the current source alone gave 0.3762% and
0.3972%, and the held port 0.3761% and 0.3972%, with the input current within
0.18% of iin.

The results of the sign-off run on the extracted netlist are in section 7.

6. Layout
=========

The SKY130 layout is drawn by kurrentscale/layout/tcma.py on the project's own
primitives. The mirror array holds the 62 units, injection and bias units
alternating in eight rows that dummy gates on GND close at both ends, inside a
closed p+ guard ring with a p+ strip across its middle. Two rows of
low-threshold switches follow, one a side, and two rows of five drivers. The
guard-ring check (kurrentscale/layout/ring_check.py) fails when the ring is
missing or open or leaves a mirror gate outside it.

7. Sign-off results
===================

The SKY130 configuration was run whole with
``signoff run signoff/bics_sky130.toml`` (signoff 1.6c) on the committed
design point, on the netlist that Magic extracts from the layout, on a machine
of 8 cores; the run took 27 minutes and ended SIGNOFF OPEN, open only on rows
of the pending list. DRC (the kit's KLayout deck and Magic's full rules), LVS
(328 devices and 14 ports) and extraction passed, and both planted faults
were caught.

The gain_error row passed at all 30 points, with a worst of 2.19% against the
5% limit of the specification. The table below gives the worst error over the
961 codes at each point, in percent, from that run.

.. list-table:: gain_error_pct on the extracted netlist
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - 0 C, 100 nA
     - 0 C, 1 uA
     - 0 C, 10 uA
     - 85 C, 100 nA
     - 85 C, 1 uA
     - 85 C, 10 uA
   * - tt
     - 0.38
     - 0.40
     - 0.58
     - 2.14
     - 0.41
     - 0.71
   * - ss
     - 0.34
     - 0.35
     - 0.55
     - 2.19
     - 0.36
     - 0.69
   * - ff
     - 0.42
     - 0.44
     - 0.59
     - 2.10
     - 0.44
     - 0.71
   * - sf
     - 0.36
     - 0.37
     - 0.51
     - 2.12
     - 0.39
     - 0.63
   * - fs
     - 0.41
     - 0.43
     - 0.66
     - 2.13
     - 0.43
     - 0.81

The error is largest at 85 C and 100 nA, where junction leakage of the drawn
diffusions, which the schematic leaves out, is a larger share of a unit's
current (100 nA over 31 injection units is 3.2 nA). The input current stayed
within 0.37% of iin while the port was held, at every point.

The stretch row gain_error_mismatch, 40 mismatch samples at tt and 1 uA, was
missed: its 40 values run from 2.30% to 10.44% (median 5.71%), and 24 of them
exceed 5%. The worst codes are those with one selected unit on one side
(errors at gains 1/31 and 1/1 reach 7.96% and 8.35%), where a single unit's
mismatch is not averaged. With units of 8 um by 1 um in weak inversion, the
threshold mismatch of one unit alone is several percent of its current.
Scaling the measured spread with the inverse square root of gate area, the
worst of 40 samples would need about four times the unit area to fall under
5%, an estimate that was not simulated and which the 10000 um2 area row of the specification leaves no room for
once the comparator, switches and footers are added. The row gates nothing;
the miss is listed as misses:sky130_gain_mismatch.

The layout is 49.06 um by 88.40 um (4337 um2), with 1168 fF of extracted
wiring capacitance. The extracted netlist holds 336 transistors: 124 mirror
devices, 124 switches, 80 driver devices and 8 dummies.

8. SG13G2
=========

The SG13G2 tcma has its schematic and no layout yet, so its rows are
measured on the schematic. "Design review of the architecture", DR6, asks for
the gain bench at ff, 85 C and 100 nA at the codes 1/31 and 1/1. The run
``signoff sim signoff/bics_sg13g2.toml gain --schematic --corner ff --at temp=85 --at iin=100n``
printed the figures in the table below for the committed SG13G2 design point
(the nominal run; the command also drew 40 mismatch samples, whose worst
was 10551%). The held port let the input current depart from iin by up to
3.13% here, against at most 0.37% on SKY130, because the port current of
these leaky units moves with the bias-side codes; at errors of this size
that does not matter, but the held-port method must be checked again when a
working SG13G2 mirror exists.

.. list-table:: SG13G2 gain error at ff, 85 C and 100 nA, schematic
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - gain error at gain 1/31
     - 10151.5%
   * - gain error at gain 1/1
     - 207.3%
   * - worst over all 961 codes
     - 10151.5%
   * - input current's worst departure from iin while the port is held
     - 3.13%

Both miss the 5% row by far, and the case is listed as
misses:sg13g2_steering_ff_85c. At this point X sits near 80 mV and node Y
near 30 mV: sg13_lv_nmos at ff and 85 C carries a unit's share of 100 nA
(3.2 nA over 8 um) at almost zero gate-source voltage. An off switch then has
its source only about 40 mV above GND, so its negative gate-source voltage is
far too small, and the 16 um wide off select switches leak more into BIAS than
the 3.2 nA that gain 1/31 should sink; units of L = 1 um also leak more than
short ones on this kit. The whole configuration run
``signoff run signoff/bics_sg13g2.toml`` gave errors from 37% to 10152% over
its 30 points, and the mismatch stretch row 43% to 57%.

The study script doc/studies/sg13g2_sizes.py, with ideal drivers, found no
size that holds both ends of the current range. The runs
``python3 doc/studies/sg13g2_sizes.py 0.5 0.13 2 ff 1.32 85 100n`` and
``python3 doc/studies/sg13g2_sizes.py 0.5 0.13 2 ss 1.08 0 10u`` gave a worst
of 14.3% (gain 1/1) at ff, 85 C and 100 nA for units of 0.5 um by 0.13 um with
2 um switches, but 460% at ss, 0 C and 10 uA, where the port of such small
units rises to 4 V, far above the supply. Steering keeps every
unit conducting, as DR6 asks, but a working SG13G2 mirror needs either a
device of higher threshold for the units and switches or a negative
gate-source voltage for the off switches; that belongs to the SG13G2 work of
"kurrentscale architecture", section 10, step 6.

9. Hazards and open points
==========================

The switch-gate drivers draw their supply from INJ. Their static draw from
INJ is the leakage of the off pull-downs, which adds to the input current and
is part of the measured gain error; the pull-downs are long (L = 1 um) for
this reason.

In normal mode both virtual grounds sit near GND, so X is near GND and every
switch gate is near GND; the dump switches then see VDD across them, and
their leakage reaches GND only through the off mirror units below them. The
run ``python3 doc/studies/tcma_idle.py`` (schematic, ff, 1.98 V, 85 C, both
ports grounded) gave a supply current of 14.8 nA with the select inputs all
low and 14.8 nA with them all high, against the 1 uA normal_current row of
the specification for the whole sensor. The schematic leaves out junction
leakage, and the idle bench of the whole sensor, which is the sign-off
measurement of that row, is not built yet.

The schematic netlist carries no diffusion areas, so its simulations leave out
the junction leakage of the mirror. The extracted netlist carries them, and
the sign-off rows are judged on it.
