.. ----------------------------------------------------------------------------
.. tcma.rst : datasheet of the tunable current mirror amplifier
.. ----------------------------------------------------------------------------

==========================================
tcma, tunable current mirror amplifier
==========================================

1. Function
===========

The tcma is the tunable Wilson current mirror of the sensor, as planned in
"kurrentscale architecture", section 2.3, in the separated form that the
SG13G2 topology study chose (section 8.6). It takes the background current of
one half of the core at its injection port INJ (node X) and sinks a multiple
of it at its bias port BIAS, which biases the virtual ground of the other
half. Five injection-side branches of 1, 2, 4, 8 and 16 units and five
bias-side branches of the same counts give 31 x 31 = 961 codes, with a gain
of the selected bias units over the selected injection units, from 1/31 to
31.

A fixed output stack closes the Wilson loop. It holds four tops with their
gates on X and their drains on VDD, each over a diode-connected bottom on
node Y of a unit's size. The injection and bias units are identical copies:
a bottom with its gate on Y, a top and a cascode with their gates on X. All
units of one branch share the cascode's drain and the top's drain, so each
branch is one path from its port to GND.

Each branch reaches its port through one pMOS switch a unit, whose gate is
the inverted select. A selected branch conducts; a deselected branch floats
and carries only leakage, so no unit has a dump path to VDD. The injection
switches sit in an n-well on INJ, so that a switch whose source is at X keeps
its drive without the body effect, and the bias switches in an n-well on
VDD, where their junctions leak least into the port (section 8.5). An off
switch has its gate at VDD, well above its source.

The select inputs are logic levels on VDD. Each input drives one select
inverter on VDD, whose output is the gate of its branch's switches.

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
     - injection port X; it is also the well of the injection switches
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
instance of each kit. The SG13G2 sizes come from the topology study
(candidate narrow_unit_level_shift) and the SKY130 ones from the same study's
SKY130 candidate, with wider switches that the layout's tracks and the
bias-port headroom ask for. The table below lists them in um.

.. list-table:: Sizes of the design points
   :header-rows: 1
   :widths: 40 30 30

   * - Device
     - SKY130
     - SG13G2
   * - unit, bottom and top, W / L
     - 8 / 1
     - 2 / 0.13
   * - output-stack top, W / L (bottom as a unit)
     - 8 / 1
     - 0.5 / 0.13
   * - cascode, injection side, W / L
     - 8 / 0.5
     - 1 / 0.5
   * - cascode, bias side, W / L
     - 8 / 0.5
     - 1 / 0.25
   * - injection switch, pMOS in the INJ well, W / L
     - 4 / 0.15
     - 2 / 0.13
   * - bias switch, pMOS in the VDD well, W / L
     - 12 / 0.15
     - 1 / 0.13
   * - select inverter, nMOS and pMOS W / L
     - 0.42 / 0.5 and 0.84 / 0.5
     - 0.42 / 0.5 and 0.84 / 0.5
   * - VREF, and the gain bench's bias-port voltage
     - 1.0 V
     - 0.8 V

Every pMOS with its source at VDD (the select inverters) has L = 0.5 um,
above the 0.25 um that "Design review of the architecture", DR10, asks for
on SKY130. The cell has 276 devices: 186 unit devices (cascode, top and
bottom), 62 switches, 8 output-stack devices and 20 inverter devices.
sg13_lv_nmos has its highest threshold at the shortest length (section 8),
so the SG13G2 units and output-stack tops are short, and its output-stack
top is a quarter of a unit's width, which lifts X by its extra gate-source
voltage at ff, 85 C and 100 nA. The layout draws the output stacks and the
cascodes in the unit's width, so the SKY130 point keeps them equal.

4. Steering study
=================

This section records the study behind the tcma's earlier topology, in which
every bias unit was a Wilson output stack and deselected units dumped their
current to VDD through nMOS switches with their gates on X. The separated
form of section 1 replaced it (section 8.6); the figures below were not
rerun on it.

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

5.1 Bench
---------

The gain bench (benches/gain.sp.j2) holds the bias port at VREF and the
injection port at the voltage that draws iin from it, and takes the gain of
each code against the input current that flows. For each count of injection
units, one DC sweep solves eight bias states: one unit, none, each branch
alone, the 8 and 16 branches together, and all 31 units. Every other code is
composed from the branch steps over the none state, as a current-steering
converter is tested.

The branches need not be independent. In the earlier topology of section 4
the bias units were Wilson output stacks sharing node Y, so each selected
branch lost a small share of its current for every other selected unit; on
that SKY130 schematic at ss, 85 C and 100 nA the share was about 6.3e-5 a
unit, which left a plain sum 0.14 points high at the all-selected code. In
the separated form the bias units draw nothing from Y, and any remaining
share comes from the port's wiring and the supply. The bench fits the share
for each injection count on the 8 and 16 pair and composes with it. It also solves the all-selected code
directly, and the largest difference between the composed and the solved
gain there over the 31 injection counts is printed as gain_residual_pct and
added to gain_error_pct, so that the printed worst carries a guard band for
the composition. The bench also prints the errors at gains 1/31 and 1/1
(both solved directly), the worst departure of the input current from iin
while the port is held (input_deviation_pct), and the counts of the port
search's extra steps (port_retries) and fallbacks (port_fallbacks). It writes
the error of every code to gain_codes.txt in its run folder.

Each change of a select costs about 25 Newton iterations whether it flips one
branch or four, and a cold operating point with the port driven by the
current source costs about 160, so the bench avoids both where it can. The
current source sets the port once, at one injection unit. A held injection
unit then carries about the same current whatever the count, so each later
count starts one logarithmic Newton step from the last one, with the exponent
learnt from the last two counts. The first state of the sweep checks the
port; a port more than 0.02% of iin off takes secant steps on held operating
points and the sweep again, and a count that does not converge in eight
tries falls back to the current source. The bench keeps only the port
currents and voltage, and runs with device bypass on, which moved no figure
by more than 0.0001 points on the extracted netlist and saved a fifth of the
run time.

5.2 Second simulations
----------------------

The full bench (benches/gain_sweep.sp.j2, rendered by
``kurrentscale bench gain_sweep``) is the bench of the first landing. For
each injection count the current source sets the port in an operating point,
and a DC sweep then steps all 31 bias codes in Gray order with the port held.
The test tests/test_gain_compare.py runs both benches on the SKY130 schematic
at ss, 1.62 V, 85 C and 100 nA, the worst point of the earlier topology's
sign-off run, and fails if any of the 961 codes differs by more than 0.05
points. The same comparison was run with ``python3
doc/studies/gain_compare.py NETLIST CORNER VDD TEMP IIN``
(doc/studies/gain_compare.py) on the schematic netlist (build/sky130/spice/
tcma.spice) and, at two more points, on the netlist that Magic extracted
from the layout in the sign-off run of section 7
(build/signoff/bics_sky130/netlists/tcma.spice, NETLIST in the table). The
table below gives the results.

.. list-table:: Composed gain bench against the full sweep, all 961 codes
   :header-rows: 1
   :widths: 26 20 14 14 13 13

   * - Netlist and point
     - Command
     - Composed figure
     - Full sweep
     - Residual
     - Largest code difference
   * - schematic, ss, 1.62 V, 85 C, 100 nA
     - ``gain_compare.py build/sky130/spice/tcma.spice ss 1.62 85 100n``
     - 0.045653%
     - 0.038697%
     - 0.00673
     - 0.0067 at 24 injection and 31 bias units
   * - extracted, tt, 1.8 V, 27 C, 1 uA
     - ``gain_compare.py NETLIST tt 1.8 27 1u``
     - 0.025092%
     - 0.015536%
     - 0.00884
     - 0.0064 at 31 injection and 27 bias units
   * - extracted, ss, 1.62 V, 0 C, 10 uA
     - ``gain_compare.py NETLIST ss 1.62 0 10u``
     - 0.098794%
     - 0.090769%
     - 0.00802
     - 0.0084 at 31 injection and 31 bias units

Every code agrees within 0.01 points, against the 0.05 points that the test
allows, and the composed figure read above the full sweep's at all three
points, by about the residual. On the earlier topology the same comparison
also agreed within 0.01 points at every code; there the largest differences
fell on codes that both benches solve directly, from the port search's 0.02%
tolerance and from Newton convergence, which ngspice stops at a relative
change of 1e-3.

The test test_gain_held_port.py compares the held port with the current
source alone, one operating point a code, on the SKY130 schematic at tt,
27 C and 1 uA, at the codes 1/31 and 1/1, and requires agreement within 0.02
points.

The results of the sign-off run on the extracted netlist are in section 7,
and the run times of both benches are in the run-time budget document.

6. Layout
=========

The SKY130 layout is drawn by kurrentscale/layout/tcma.py on the project's own
primitives, in five blocks from bottom to top.

* The ten select inverters sit in one row, in pairs that share their rail
  column, with each output on its own metal 2 track below the row, a p+ tap
  under the tracks and an n+ tap over the p row.
* The bias switch row lies in an n-well on VDD and the injection switch row
  in an n-well on INJ, each with its n+ well tap below the fingers. A row
  holds the 31 fingers of its side, each branch between the port and the
  branch's drain, with one poly bar a branch above.
* Two rows of cascodes follow, one a side, one diffusion island a branch,
  with their gates on one poly bar of INJ and a p+ tap below each row.
* The mirror array holds the 62 units and the four output stacks, units of
  the two sides alternating in four rows that dummy gates close at both ends,
  inside a closed p+ guard ring with a p+ strip across its middle.

Horizontal nets run on metal 2 tracks across the array's width and vertical
trunks on metal 3. The guard-ring check (kurrentscale/layout/ring_check.py)
fails when the ring is missing or open or leaves a mirror gate outside it.

7. Sign-off results
===================

The SKY130 configuration was run whole with
``signoff run signoff/bics_sky130.toml -j 6`` (signoff 1.6c) on the committed
design point, on the netlist that Magic extracts from the layout, on 6 cores
of a machine of 8. It ended SIGNOFF OPEN, open only on rows of the pending
list. DRC (the kit's KLayout deck and Magic's full rules), LVS (276 devices
and 14 ports) and extraction passed, and both planted faults were caught:
the half-width branch by the gain_error row and the removed ring by the ring
check.

The gain_error row passed at all 30 points, with a worst of 1.40% against the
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
     - 0.016
     - 0.019
     - 0.027
     - 0.40
     - 0.053
     - 0.020
   * - ss
     - 0.013
     - 0.020
     - 0.086
     - 0.39
     - 0.050
     - 0.024
   * - ff
     - 0.020
     - 0.018
     - 0.024
     - 0.40
     - 0.057
     - 0.018
   * - sf
     - 0.021
     - 0.015
     - 1.40
     - 0.41
     - 0.059
     - 0.017
   * - fs
     - 0.018
     - 0.023
     - 0.028
     - 0.39
     - 0.048
     - 0.038

The worst point, sf, 0 C and 10 uA, is the code 1/1, where one bias unit
carries 10 uA through its switch, whose body on VDD sits 0.8 V above its
source. The topology study's SKY130 candidate, with bias switches of
8 / 0.15 um, gave 3.14% on its SPICE netlist at that point (section 8.7);
the committed 12 / 0.15 um switches were chosen for it. At 85 C and 100 nA
the figures near 0.4% are higher than the study's figures of 0.05% or less
on the SPICE netlist, which leaves out the junction leakage of the drawn
diffusions. The input current stayed within 0.020% of
iin while the port was held, at every point, the composition residual was
at most 0.00004 points, and no run fell back to the current source.

The stretch row gain_error_mismatch, 40 mismatch samples at tt and 1 uA, was
missed: its 40 values run from 2.25% to 11.66% (median 5.51%), and 23 of them
exceed 5%. The worst codes are those with one selected unit on one side
(errors at gains 1/31 and 1/1 reach 9.33% and 9.59%), where a single unit's
mismatch is not averaged. With units of 8 um by 1 um in weak inversion, the
threshold mismatch of one unit alone is several percent of its current.
The earlier topology gave 2.31% to 10.45% on the same row, so the separated
form leaves this row where it was. Scaling the measured spread with the
inverse square root of gate area, the worst of 40 samples would need about
four times the unit area to fall under 5%, an estimate that was not
simulated and which the 10000 um2 area row of the specification leaves no
room for once the comparator, switches and footers are added. The row gates
nothing; the miss is listed as misses:sky130_gain_mismatch.

The layout is 51.55 um by 99.49 um (5129 um2), with 1127 fF of extracted
wiring capacitance. The extracted netlist holds 284 transistors: 186 unit
devices, 62 switches, 8 output-stack devices, 20 inverter devices and 8
dummies.

8. SG13G2
=========

8.1 Threshold against length
----------------------------

sg13_lv_nmos has a strong reverse short-channel effect: at a fixed W / L
its threshold falls as the channel gets longer. The runs ``python3
doc/studies/sg13g2_threshold.py CORNER TEMP 3.2n 1u 10u`` gave the
gate-source voltages of a diode-connected device of W / L = 8 in the table
below, in V.

.. list-table:: Diode voltage of sg13_lv_nmos at W / L = 8
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Corner, temperature, current
     - L 0.13
     - L 0.25
     - L 0.5
     - L 1
     - L 2
     - L 8
   * - ff, 85 C, 3.2 nA
     - 0.086
     - 0.018
     - 0.004
     - 0.001
     - 0.001
     - 0.000
   * - tt, 27 C, 1 uA
     - 0.419
     - 0.307
     - 0.239
     - 0.193
     - 0.156
     - 0.096
   * - ss, 0 C, 10 uA
     - 0.616
     - 0.482
     - 0.403
     - 0.350
     - 0.306
     - 0.237

The first SG13G2 design point used units of 8 / 1 um and switches of
16 / 0.13 um, the shortest length in the belief that it had the lowest
threshold. It has the opposite: a switch of 0.13 um needs more gate-source
voltage than a unit of 1 um at the same current, so a unit's top device is
left with almost no drain-source voltage. An operating point of that point
at tt, 27 C, 1 uA and gain 1/1 put node Y at 0.194 V and the bias unit's
drain at 0.200 V.

8.2 Mirror study
----------------

The study script doc/studies/sg13g2_mirror.py runs the composed gain bench,
all 961 codes, on the earlier topology (written by
doc/studies/sg13g2_topology.py) with a candidate's unit and switch sizes and
VREF, at the three stress points of the SG13G2 work.
The table below gives the worst error over the 961 codes at each point
and the input current's largest departure from iin while the port is held
over the three points, from the runs ``python3
doc/studies/sg13g2_mirror.py CANDIDATE``. Sizes are W / L in um.

.. list-table:: SG13G2 mirror candidates, worst gain error over 961 codes
   :header-rows: 1
   :widths: 22 11 11 8 13 12 12 11

   * - Candidate
     - Unit
     - Switch
     - VREF
     - ff, 1.32 V, 85 C, 100 nA
     - ss, 1.08 V, 0 C, 10 uA
     - tt, 1.2 V, 27 C, 1 uA
     - Input departure
   * - first_point
     - 8 / 1
     - 16 / 0.13
     - 0.5 V
     - 10152%
     - 63.0%
     - 55.7%
     - 26.4%
   * - wide_unit
     - 40 / 1
     - 40 / 0.13
     - 0.5 V
     - 78890%
     - 60.1%
     - 102%
     - 25.4%
   * - narrow_unit
     - 1 / 4
     - 2 / 0.5
     - 0.5 V
     - 453%
     - 322%
     - 15.7%
     - 77.0%
   * - long_switch
     - 8 / 1
     - 4 / 1
     - 0.5 V
     - 10740%
     - 30.8%
     - 28.7%
     - 14.5%
   * - high_vref
     - 8 / 1
     - 16 / 0.13
     - 0.8 V
     - 13250%
     - 24.9%
     - 25.2%
     - 12.4%
   * - wide_unit_high_vref
     - 40 / 1
     - 40 / 0.13
     - 0.8 V
     - 101800%
     - 24.4%
     - 170%
     - 12.2%
   * - short_unit_long_switch
     - 8 / 0.13
     - 32 / 2
     - 0.5 V
     - 1149%
     - 61.5%
     - 9.51%
     - 26.2%
   * - short_narrow_unit
     - 2 / 0.13
     - 32 / 2
     - 0.5 V
     - 163%
     - 800%
     - 37.8%
     - 94.3%
   * - short_wide_unit
     - 16 / 0.13
     - 64 / 2
     - 0.5 V
     - 3394%
     - 38.1%
     - 5.22%
     - 16.6%
   * - short_unit_high_vref
     - 8 / 0.13
     - 32 / 2
     - 0.8 V
     - 1302%
     - 2.01%
     - 2.27%
     - 3.84%
   * - short_unit_mid_switch
     - 8 / 0.13
     - 32 / 0.5
     - 0.8 V
     - 1335%
     - 2.90%
     - 3.17%
     - 3.38%
   * - narrow_unit_mid_switch
     - 4 / 0.13
     - 32 / 0.5
     - 0.8 V
     - 538%
     - 3.05%
     - 3.55%
     - 3.36%
   * - narrow_unit_vref_0p7
     - 4 / 0.13
     - 32 / 0.5
     - 0.7 V
     - 506%
     - 12.5%
     - 4.82%
     - 5.45%
   * - narrow_unit_vref_0p6
     - 4 / 0.13
     - 32 / 0.5
     - 0.6 V
     - 478%
     - 32.3%
     - 7.22%
     - 13.9%

Short units with longer switches and a VREF of 0.8 V meet the row at the
two cold and typical points, and narrow_unit_mid_switch, the best at
ff and 85 C among those, was the design point of the earlier topology
until the topology study of section 8.6. Below 0.8 V the
bias port leaves the bias units too little drain-source voltage at ss,
0 C and 10 uA. None of the candidates meets the row at ff, 85 C and
100 nA.

8.3 Sign-off of the earlier point
---------------------------------

The run ``signoff run signoff/bics_sg13g2.toml`` with the point
narrow_unit_mid_switch, in the earlier topology, measured the gain_error row on the schematic at its 30 points. 20 of them
meet the 5% row, from 2.66% (ss, 0 C, 100 nA) upwards. The table below
gives the 10 that miss.

.. list-table:: SG13G2 gain error points above 5%, schematic
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Temperature
     - iin
     - Gain error
   * - ff
     - 85 C
     - 100 nA
     - 537.6%
   * - fs
     - 85 C
     - 100 nA
     - 225.7%
   * - tt
     - 85 C
     - 100 nA
     - 75.8%
   * - ff
     - 0 C
     - 100 nA
     - 23.1%
   * - ff
     - 85 C
     - 1 uA
     - 11.3%
   * - sf
     - 85 C
     - 100 nA
     - 10.7%
   * - fs
     - 0 C
     - 100 nA
     - 9.32%
   * - fs
     - 85 C
     - 1 uA
     - 6.97%
   * - ss
     - 85 C
     - 100 nA
     - 6.06%
   * - tt
     - 85 C
     - 1 uA
     - 5.19%

Every miss is at 100 nA or at 85 C, where a unit carries the least current
against the leakage of its off switches. The mismatch stretch row gave 11%
to 60% over its 40 samples at tt and 1 uA.

8.4 Why ff and 85 C miss
------------------------

This section explains the misses of the earlier topology. An off switch has its gate at GND and its source on its unit's drain, while
the on switch of the same size has its gate on X and carries the unit's
current. In weak inversion their currents differ by about exp(X / (n kT/q)),
with n kT/q near 40 mV at 85 C. At gain 1/31 and 100 nA each of the 31
injection units carries 3.2 nA, and the 30 off port switches of the bias
side must leak less than 5% of the one selected unit's 3.2 nA, about 5 pA
each, so the on-to-off ratio must exceed about 600 and X must reach about
0.26 V. The diode voltages of section 8.1 give X near 2 x 0.086 V at ff,
85 C and 3.2 nA for the shortest units of W / L = 8, and a narrower unit
raises X by only n kT/q ln of the width ratio, while at ss, 0 C and 10 uA
the same narrower unit needs two gate-source voltages above 0.6 V each at a
supply of 1.08 V. The sizes and VREF of this Wilson form therefore cannot
hold both ends of the range, and section 8.5 changes the topology. The VREF
of 0.8 V is also above the 0.78 V top of the leakage tables at ss
(misses:leakage_sweep_top) and leaves the tested half 0.28 V of supply at
ss; both come back when the sizing tool chooses VREF.

8.5 Devices at ff and 85 C
--------------------------

The run ``python3 doc/studies/sg13g2_device_leakage.py`` biased single
devices as the tcma devices sit at the stress points. Its figures explain
why the earlier topology cannot be sized out of the miss, and they set
the rules for the candidates of section 8.6.

At ff and 85 C sg13_lv_nmos has almost no threshold left. A unit of
4 / 0.13 um carries 31 nA at a gate-source voltage of 50 mV, ten times the
3.2 nA that it carries at 100 nA and 31 injection units. The weakest device
of the kit barely helps: 0.15 / 0.13 um carries 1.55 nA at 50 mV and
0.3 / 0.13 um 1.53 nA, because the narrow-width effect cancels the smaller
width, and a long device is stronger still (0.15 / 2 um carries 15.7 nA).
Every node of an nMOS stack fed with 3.2 nA therefore sits within about
0.1 V of the one below it, a few kT/q, and no device of the stack can be
held in saturation there. The mirror is then only accurate if the
injection and bias units see the same terminal voltages.

An nMOS switch that is off with its gate at GND is not off at these
points. In the earlier topology the dump switch of a selected
injection unit (32 / 0.5 um) has its source on the unit's drain at
0.16 V and leaks 12.9 nA from VDD into it, four times the unit's own
current. An off bias port switch of the same size with the port at 0.8 V
also loses 98 pA through its gate by tunnelling.

Gate tunnelling matters at the injection port as well. Every device with
its gate on X draws gate current from INJ, and a deselected unit's channel
sits near GND. A cascode of 4 / 1 um at ff, 0 C and X = 0.57 V draws
125 pA, so 60 of them take 7.5% of a 100 nA input; one of 1 / 0.5 um draws
17 pA.

The pMOS switch has the opposite problem. Its well junctions leak into
the port at 85 C: an off bias switch of 2 / 0.13 um at sf and 85 C, with
the port at 0.8 V and its well on VDD, sends 5.4 pA into the port through
its source junction and gate overlap; with its well on the port, the
reverse-biased drain junction draws 9.6 pA from the port. A well on VDD
leaks less, and a narrower switch less again.

8.6 Topology study
------------------

The study script doc/studies/sg13g2_topology.py writes each candidate as a
SPICE subcircuit with the ports of tcma and runs the composed gain bench,
all 961 codes, at the three stress points of section 8.2, at the supplies
of the specification's corners. Most candidates share one topology, the
separated Wilson:

* A fixed output stack closes the Wilson loop: four tops with their gates
  on X and their drains on VDD, each over a diode on Y of the unit's size.
* The injection and bias units are identical copies: a bottom with its
  gate on Y, a top and a cascode with their gates on X.
* Each branch reaches its port through a pMOS switch whose gate is the
  inverted select, a logic level on VDD. A deselected branch floats, so no
  unit has a dump path to VDD and the switch-gate drivers on INJ go away.
* A weak output-stack top lifts X by its extra gate-source voltage, which
  gives the injection units' stack room at ff, 85 C and 100 nA.

The candidates differ in sizes and in where the switch wells sit. Two
further candidates test the other forms that the mirror study named. The
first, transmission_gates, adds an nMOS half to every switch. The second,
stacked_off_switch, is the earlier topology at its last design point
(candidate earlier_topology, which gives the 537.6% of section 8.3 at ff,
85 C and 100 nA) with each steering switch split into two devices in
series. The table below gives the worst error
over the 961 codes at each point and the input current's largest
departure from iin over the three points, from the runs ``python3
doc/studies/sg13g2_topology.py CANDIDATE``. The script lists each
candidate's sizes.

.. list-table:: SG13G2 topology candidates, worst gain error over 961 codes
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Candidate
     - ff, 1.32 V, 85 C, 100 nA
     - ss, 1.08 V, 0 C, 10 uA
     - tt, 1.2 V, 27 C, 1 uA
     - Input departure
   * - separated_vdd_wells
     - 957.6%
     - 2.28%
     - 4.64%
     - 0.090%
   * - separated_port_wells
     - 137%
     - 2.23%
     - 4.58%
     - 0.139%
   * - port_wells_cascode
     - 64.2%
     - 0.311%
     - 0.676%
     - 0.477%
   * - bias_well_vdd_cascode
     - 28.2%
     - 0.606%
     - 1.17%
     - 0.922%
   * - small_cascode_level_shift
     - 11.5%
     - 3.44%
     - 1.50%
     - 0.117%
   * - narrow_unit_level_shift
     - 4.36%
     - 2.93%
     - 1.08%
     - 0.122%
   * - transmission_gates
     - 418%
     - 2.94%
     - 1.06%
     - 0.110%
   * - stacked_off_switch
     - 520.8%
     - 1.62%
     - 1.53%
     - 4.63%

The steps between the rows follow section 8.5. With the wells on VDD the
injection switch, whose source sits at X, loses its drive to the body
effect and starves the injection units; a well on INJ restores it. Without
cascodes the bias units' drains sit at the port while the injection units'
drains sit at X, and at 85 C the drain-induced barrier lowering of the
short units tells them apart. Large cascodes draw gate current from X, and
a well on the bias port draws junction leakage from it. The
narrower units of narrow_unit_level_shift lift X at ff, 85 C, 100 nA and
31/31 units from 0.095 V (small_cascode_level_shift) to 0.130 V, in the
runs ``python3 doc/studies/sg13g2_topology.py CANDIDATE --port``, which
keeps the injection cascode out of deep triode. The nMOS half of a transmission gate is an
off nMOS switch with its source near GND and leaks as section 8.5 says,
and stacking two off nMOS switches barely helps (520.8% against the
earlier point's 537.6%), since the lower device of the stack keeps its
source on the unit's drain and its gate at GND.

8.7 The separated Wilson on all 30 points
-----------------------------------------

The candidate narrow_unit_level_shift has units of 2 / 0.13 um, output-stack
tops of 0.5 / 0.13 um, cascodes of 1 / 0.5 um on the injection side and
1 / 0.25 um on the bias side, injection switches of 2 / 0.13 um in a well
on INJ and bias switches of 1 / 0.13 um in a well on VDD, with VREF at
0.8 V. The run ``python3 doc/studies/sg13g2_topology.py
narrow_unit_level_shift --all`` solved all 30 points of the gain_error row
on its SPICE netlist, and all 30 meet the 5% limit. The table below gives
the worst error over the 961 codes, in percent.

.. list-table:: gain_error_pct of narrow_unit_level_shift, SG13G2 netlist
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
     - 1.57
     - 1.12
     - 1.60
     - 2.16
     - 0.91
     - 1.16
   * - ss
     - 1.30
     - 1.10
     - 2.93
     - 1.89
     - 1.10
     - 2.73
   * - ff
     - 1.73
     - 1.16
     - 1.24
     - 4.36
     - 0.75
     - 0.64
   * - sf
     - 1.43
     - 1.10
     - 1.82
     - 2.65
     - 1.02
     - 1.55
   * - fs
     - 1.66
     - 1.14
     - 1.51
     - 1.09
     - 0.82
     - 0.95

The worst point is ff, 85 C and 100 nA at the code 31/31, 0.64 points
under the limit, and the input current stayed within 0.39% of iin at
every point. The separated Wilson shares no diode among the bias units, so
the composition of section 5.1 was checked against the full sweep at that
point with ``python3 doc/studies/gain_compare.py NETLIST ff 1.32 85 100n
--point designs/sg13g2/ref3u.toml`` on the candidate's netlist (tcma.spice
in the study's run folder). The full sweep gave 4.338% against the
composed 4.357%, which carries a residual of 0.020 points, and no code
differed by more than 0.031 points, at 6 injection and 31 bias units. The same topology on SKY130, candidate sky130_separated (units
and output-stack tops of 8 / 1 um, cascodes of 8 / 0.5 um, injection
switches of 2 / 0.15 um and bias switches of 8 / 0.15 um, wells as on
SG13G2, VREF 1.0 V), gave at most 3.14% over its 30 points in the run
``python3 doc/studies/sg13g2_topology.py sky130_separated --all``. Its
worst points are sf, 0 C, 10 uA at 3.14% and ss, 0 C, 10 uA at 1.28%,
both at a single bias unit whose switch sits in a well on VDD; the other
28 points stay under 0.07%.

The separated Wilson is now the tcma schematic on both kits
(xschem/tcma_sch.py), with these sizes in the SG13G2 design point and the
SKY130 sizes of section 3, and the SKY130 layout follows it (sections 6 and
7). Its hazards are listed in section 9.

8.8 Sign-off of the committed point
-----------------------------------

The run ``signoff run signoff/bics_sg13g2.toml -j 6`` (signoff 1.6c) on the
committed SG13G2 point measured the gain_error row on the schematic netlist
at its 30 points, and all 30 meet the 5% limit, as in section 8.7: the
worst is 4.357% at ff, 85 C and 100 nA, and the next are 2.92% at ss, 0 C,
10 uA and 2.70% at ss, 85 C, 10 uA. The input current stayed within 0.39%
of iin while the port was held, the composition residual was at most 0.090
points, and no run fell back to the current source. The row stays open
only because SG13G2 has no layout yet, so it is met on the schematic alone
(bics_sg13g2:spec:gain_error on the pending list).

The SG13G2 half-width fault, the bias branch of 16 units at half width in a
patched copy of the design point (tests/faults/half_width_branch_sg13g2.patch),
was caught by the gain_error row in the same run.

The stretch row gain_error_mismatch was missed by far: its 40 samples at tt
and 1 uA run from 18.9% to 89.2% (median 32.1%), all above 5%, with errors
at gains 1/31 and 1/1 up to 52.7% and 89.2%. A unit of 2 / 0.13 um has a
gate area of 0.26 um2, 31 times less than a SKY130 unit, and a single
selected unit's threshold mismatch in weak inversion is not averaged. The
row gates nothing; the miss is listed as misses:sg13g2_gain_mismatch, and
the unit area is the lever that the sizing tool will have to weigh against
the headroom of section 8.4.

9. Hazards and open points
==========================

In normal mode both virtual grounds sit near GND, so X is near GND and every
unit is off; a selected branch's switch conducts between a grounded port and
an idle unit, and a deselected one is off. The run ``python3
doc/studies/tcma_idle.py`` (SKY130 schematic, ff, 1.98 V, 85 C, both ports
grounded) gave a supply current of 0.30 nA with the select inputs all low
and 0.073 nA with them all high, against the 1 uA normal_current row of the
specification for the whole sensor; the earlier topology drew 14.8 nA
there through its dump switches. The schematic leaves out junction leakage,
and the idle bench of the whole sensor, which is the sign-off measurement of
that row, is not built yet.

The SKY130 schematic netlist carries no diffusion areas, so its simulations
leave out the junction leakage of the mirror. The extracted netlist carries
them, and the sign-off rows are judged on it. The SG13G2 device models
compute diffusion areas from the width when none are given, so the SG13G2
schematic does carry junction leakage (section 8.5).

The separated Wilson has hazards of its own, none of them simulated yet:

* The injection switches share an n-well on INJ. Its junction to the
  substrate leaks from INJ; no schematic models it, and on SKY130 the
  extracted netlist carries no well diode either.
* At ss, 0 C and 10 uA with one injection unit and one bias unit, X sits
  at 1.310 V, above the 1.08 V supply (``python3
  doc/studies/sg13g2_topology.py narrow_unit_level_shift --port``), and an
  off injection switch then has its source 0.23 V above its gate. A virtual ground cannot rise
  above VDD, so the sensor itself never reaches that point.
* Its margin at ff, 85 C and 100 nA is 0.64 points on the SPICE netlist,
  before the junction and well leakage of a layout.
* The mismatch stretch row was not run on it.

10. Faults that no row sees
===========================

Two random fault draws on the SKY130 schematic are seen by no row of the
specification. The first is a 1 ohm short from drain to source of the top
device of one unit of the 16-unit injection branch (XTI4[0]), and the second
is one cascode of that branch (XCI4[0]) at half width, 4 um instead of 8 um.
Each is a patch of the generated schematic netlist, tests/faults/
tcma_unit_short.patch and tests/faults/tcma_cascode_half_width.patch, and each
is listed as a miss of its own (misses:tcma_unit_short and
misses:tcma_cascode_half_width).

10.1 Figures
------------

The netlist and benches of commit 75fcc4c were built with ``make netlists
benches KIT=sky130`` in three copies of the project, two of them with one
fault written into the netlist as its patch writes it. Each copy ran
``signoff sim signoff/bics_sky130.toml gain --schematic --samples 0 --corner
CORNER --at temp=TEMP --at iin=IIN`` (signoff 1.6c, ngspice-45, one thread,
6 to 9 s a run). The table below gives gain_error_pct in percent at the
three points of the draw.

.. list-table:: gain_error_pct on the schematic with each fault
   :header-rows: 1
   :widths: 34 22 22 22

   * - Point
     - Fault-free
     - Unit short
     - Cascode at half width
   * - tt, 1.8 V, 27 C, 1 uA
     - 0.014831
     - 0.027513
     - 0.014830
   * - ss, 1.62 V, 0 C, 10 uA
     - 0.086051
     - 0.086060
     - 0.086051
   * - ff, 1.98 V, 85 C, 100 nA
     - 0.053728
     - 0.038583
     - 0.061698

The printed figure is the worst code, and the faults move only the codes
with the 16-unit branch selected on the injection side. The fault-free worst
code is one injection and one bias unit at tt and ss, which neither fault
touches, and 31 injection and 31 bias units at ff, where the short shifts
the codes with 16 or more injection units against their fault-free error
and lowers the figure. Nine more runs of the same bench gave the per-code
tables, through kurrentscale's gain-bench runner with ngbehavior=hsa added
as signoff sets it (a script under /tmp, not committed); their figures agree
with those above within 0.00002 points. The table below gives the largest
change of any code.

.. list-table:: Largest change of one code's error, in points
   :header-rows: 1
   :widths: 34 33 33

   * - Point
     - Unit short
     - Cascode at half width
   * - tt, 1.8 V, 27 C, 1 uA
     - +0.0257 at 16 and 1 units
     - +0.0103 at 16 and 31 units
   * - ss, 1.62 V, 0 C, 10 uA
     - +0.0277 at 16 and 1 units
     - -0.0100 at 16 and 7 units
   * - ff, 1.98 V, 85 C, 100 nA
     - -0.0388 at 16 and 16 units
     - +0.0137 at 16 and 11 units

The units are the injection and then the bias units of the code. No code
with fewer than 16 injection units moved by more than 0.00002 points. The
full sweep of section 5.2 (benches/gain_sweep.sp.j2, 17 s a run) at tt,
27 C and 1 uA read 0.014764% fault-free and 0.027468% with the short, at the
same worst code of 16 injection units and one bias unit, so it sees what the
composed bench sees and no more.

A probe deck on the schematic measured what each fault does to the units.
It selects the 16-unit branch on both sides, drives INJ from a current source
of iin, holds BIAS at VREF, and reads the bottom currents of two units of the
injection branch and one of the bias branch through 0 V sources added to a
copy of each netlist. With the short, the shorted unit carries 0.470%, 0.445%
and 0.624% more than its neighbour at tt, ss and ff, where the fault-free
units agree within 0.0001%. The bottom sets a unit's current and is in
saturation, so removing the top only lifts its drain and moves its current
through its drain conductance; the probe did not print the node voltages.
The 16 cascodes of a branch share both their nodes, so the half-width one
leaves every unit's current unchanged within 0.0001%; it raises the port X
by 9, 9 and 14 uV, and the bias unit's current against an injection unit
moves by +0.010, +0.010 and +0.014 points.

10.2 Why no row sees them
-------------------------

The gain_error row of the specification allows 5% on every code. The short
raises the printed figure by 0.0127 points at most and moves no code by more
than 0.039 points, and the half-width cascode raises it by 0.0080 points and
moves no code by more than 0.014 points. The largest of these shifts is
1/128 of the limit, and the fault-free figures on the extracted netlist
already reach 1.40% (section 7). The stretch row gain_error_mismatch spreads
over 2.25% to 11.66% from the mismatch of single units, so a shift of a few
hundredths of a point is lost in it. The other rows judge the whole sensor,
whose benches are not built yet, and by reasoning alone the resolution row's
limit of 10% is far above what a gain shift of this size could move.

10.3 Benches that could see them
--------------------------------

Any check that could see these faults needs a mismatch-free simulation, since
a single unit's mismatch moves its current by several percent (section 7).
None of them is a specification row, because both faults leave the cell
well inside its performance. They are checks of the schematic against
itself, which any intended change of sizes would also trip.

* A tighter limit on the printed figure cannot work as one limit. The
  fault-free figures run up to 0.0861% at these three points, above the
  faulted 0.0275% and 0.0617% elsewhere, and the half-width cascode does not
  move the figure at tt and ss by more than 0.000001 points. A limit at each
  point would see the short at tt and the cascode at ff alone.
* A comparison of all 961 codes against the fault-free table of the same
  netlist flow sees both faults at all three points, by 0.010 to 0.039
  points at the codes with 16 or more injection units. Its tolerance must
  sit above the spread of the bench itself. The composed bench and the full
  sweep differ by up to 0.0084 points at a code (section 5.2), and the bench
  without ngbehavior=hsa reads the fault-free figure 0.0036 points higher at
  tt, 27 C and 1 uA. A tolerance of 0.005 points would leave the half-width
  cascode a margin of two. This comparison was not built.
* A per-unit current check sees the short, by 0.45% to 0.62% on one unit,
  and not the half-width cascode. The units of a branch share one select, so
  no code of the cell and no bench at its pins selects a single unit; only
  a probe inside the simulated netlist reads one.
* A unit-by-unit code sweep is not possible for the same reason, and the
  961-code sweep sees the branch sums that the composed bench sees.

Layout against schematic comparison would flag either fault only where one
view carried it and the other did not; as a defect of a made part, neither
has a check.

10.4 Test
---------

The test tests/test_tcma_faults.py applies each patch with ``patch -p1
--fuzz=0`` to a netlist that it generates in a temporary folder, runs the
composed gain bench at one point for each fault (the short at tt, 27 C and
1 uA, the half-width cascode at ff, 85 C and 100 nA), and then asserts that
the gain_error row fails, which it does not, so each of the two fails by
that assertion as a failing case of its misses row. A patch that does not
apply, a missing figure, or a figure more than 0.002 points from the one
recorded above fails the run in another way. Runs of ``taskset -c 6,7
python3 -m pytest -q tests/test_tcma_faults.py`` took 8.8 to 10.4 s for the
file, almost all of it in the two bench runs of 4.2 to 4.7 s of one core
each; in a copy of the project with both rows listed and both tests marked
as misses, the two were expected failures and the other 17 tests passed.
The test's runner reads 0.061678% for the half-width cascode at ff, 0.00002
points below the figure of signoff sim. The two decks differ in the resistor
and capacitor corner, in signoff's seed line and in the narrowed model
library, and no run separated which of them gives the difference.
