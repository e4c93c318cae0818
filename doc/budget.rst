.. ----------------------------------------------------------------------------
.. budget.rst : run-time budget of sign-off and continuous integration
.. ----------------------------------------------------------------------------

==================================
kurrentscale run-time budget
==================================

1. Purpose
==========

"kurrentscale architecture", section 8, gives continuous integration 60
minutes on a machine of 2 cores, and "Design review of the architecture",
DR9, asks that the time of one sign-off run of each bench and the time of
``make check`` on 2 cores be measured and kept here at every issue that adds
runs. This document holds those measurements. Every figure names the command
that made it and the machine state it ran in.

2. Runs of one make check
=========================

The table below counts the ngspice runs of one ``make check`` at this stage.
The rows come from the locked specification; the sign-off command runs every
row at every corner and temperature, pending or not.

.. list-table:: ngspice runs of one make check
   :header-rows: 1
   :widths: 40 15 45

   * - Item
     - Runs
     - Where the count comes from
   * - SKY130 gain_error row, extracted netlist
     - 30
     - 5 corners, 0 and 85 C, 100 nA, 1 uA and 10 uA
   * - SKY130 gain_error_mismatch stretch row
     - 40
     - 40 samples at tt and 1 uA
   * - SKY130 half_width_branch fault
     - 30
     - the fault simulates the gain_error row again on its own extraction
   * - SG13G2 gain_error row, schematic
     - 30
     - as for SKY130
   * - SG13G2 gain_error_mismatch stretch row
     - 40
     - as for SKY130
   * - SG13G2 half_width_branch fault
     - 30
     - the fault simulates the gain_error row again on its own schematic
       netlist (added with the separated Wilson)
   * - pytest, gain benches on the ideal stand-in
     - 22
     - both gain benches around tests/cases/tcma_stub.spice.j2, no models
   * - pytest, gain benches on the SKY130 schematic
     - 6
     - the held port against the current source (4 runs) and the composed
       bench against the full sweep (2 runs)
   * - pytest, gain bench on faulted SKY130 schematics
     - 2
     - the unit short at tt, 27 C and 1 uA and the half-width cascode at ff,
       85 C and 100 nA (tcma datasheet, section 10)
   * - pytest, acceptance points
     - 46 whole-core decks, and a release deck where a register lost its
       value in the first
     - the fixed list of tests/test_acceptance.py, after the tables of the
       four cores at tt, 27 C and the four corners and temperatures

3. Time of one gain-bench run
=============================

The composed gain bench of commit 1bc6757 (tcma datasheet, section 5)
replaced the full sweep of the first landing, which stays in the repository
as benches/gain_sweep.sp.j2. The four runs of the table below ran at the
same time on this machine of 8 cores, each pinned to its own idle core with
``taskset``, at tt, 1.8 V, 85 C and 100 nA, on decks that
``signoff sim signoff/bics_sky130.toml gain [--schematic] --corner tt --at temp=85 --at iin=100n --samples 0``
wrote; the decks of the full sweep were the same with the bench body of
commit 9fce000. Times are wall times from ``/usr/bin/time``, and the Newton
iterations are ngspice's own count (``rusage totiter``).

.. list-table:: One gain run before and after, side by side
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Netlist
     - Full sweep, time
     - Composed, time
     - Full sweep, iterations
     - Composed, iterations
   * - SKY130 schematic, 328 devices
     - 20.4 s
     - 4.8 s
     - 29,640
     - 7,372
   * - SKY130 extracted, 336 devices and 1,002 capacitors
     - 29.7 s
     - 8.5 s
     - 36,020
     - 11,282

On the extracted netlist the composed bench is 3.5 times faster, and 4.3
times on the schematic. It printed 2.14503% against the full sweep's
2.14472% on the extracted netlist, and 0.433858% against 0.433437% on the
schematic. Reading the SKY130 models takes about 0.2 s a run on this
machine (a deck of one transistor and one operating point with the sign-off
header, 0.16 to 0.17 s in three runs), and the SG13G2 models with their
compiled PSP models about 0.15 s, so a run's cost is nearly all Newton
iterations.

The runs of the first landing are kept here for comparison. The sign-off run
``signoff run signoff/bics_sky130.toml`` of commit bb3f551 took 72 to 146 s a
run on the extracted netlist, eight at a time on 8 cores, and on 2 cores
(``taskset -c 0,1 make check`` on a clean clone of commit b97c47a, two runs
at a time) the 30 binding runs took 62 to 127 s each.

4. Time of make check
=====================

The table below gives the wall times of whole runs. The rows of commits
1bc6757, ea663ce, cb8fbad, d0a4cad and 2644b96 ran on clean clones with a copy of the shared folder
beside them, two at a time: continuous integration on cores 2 to 7 and the
README's test command on cores 0 and 1.

.. list-table:: Wall times of whole runs
   :header-rows: 1
   :widths: 50 15 35

   * - Command
     - Cores
     - Wall time
   * - ``taskset -c 0,1 bash -c "python3 -m pip install -q -e '.[test]' && make check"``
       (commit 0d9b48f, the regions of both grounds and the fixed list
       of 20 acceptance points, TMPDIR and HOME empty folders)
     - 2
     - 3437 s (57 minutes), exit 0; pytest 1680 s (432 tests and 10
       listed misses), of which the acceptance took 1509 s, SKY130 spec
       263 s and faults 267 s, SG13G2 spec 888 s and faults 325 s; the
       6-core run below used the other cores for its first 26 minutes
   * - ``env HOME=<empty folder> CI=true taskset -c 2-7 bash .ci/run``
       (commit 0d9b48f)
     - 6
     - 1559 s (26 minutes), exit 0; pytest 935 s, of which the acceptance
       took 744 s, SKY130 spec 86 s and faults 91 s, SG13G2 spec 316 s
       and faults 112 s, with the 2-core run above on cores 0 and 1
   * - ``taskset -c 0,1 bash -c "python3 -m pip install -q -e '.[test]' && make check"``
       (commit b15b335, the fixed list of 46 acceptance points, TMPDIR
       and HOME empty folders, nothing else running on the machine)
     - 2
     - 3468 s (58 minutes), exit 0; pytest 1301 s (377 tests and 37
       listed misses), of which the acceptance took 1139 s, SKY130 spec
       299 s and faults 299 s, SG13G2 spec 1146 s and faults 404 s
   * - ``env HOME=<empty folder> CI=true bash .ci/run``
       (commit b15b335, all eight cores, nothing else running)
     - 8
     - 1237 s (21 minutes), exit 0; pytest 632 s (377 tests and 37 listed
       misses), of which the acceptance took 481 s, SKY130 spec 81 s and
       faults 80 s, SG13G2 spec 313 s and faults 115 s
   * - ``env HOME=<empty folder> CI=true taskset -c 2-7 bash .ci/run``
       (commit a5041cd, with the narrowed SKY130 library and the
       acceptance of the 0.3 and 3 uA cores)
     - 6
     - 3075 s (51 minutes), exit 0; pytest 1777 s (390 tests and 35 listed
       misses), SKY130 spec 200 s and faults 169 s, SG13G2 spec 671 s and
       faults 228 s, with the 2-core run below on the other cores
   * - ``taskset -c 0,1 bash -c "python3 -m pip install -q -e '.[test]' && make check"``
       (commit a5041cd, TMPDIR an empty folder)
     - 2
     - not finished after 87 minutes, when the SG13G2 spec run had gone
       for 22 minutes and the session ended; pytest took 2944 s (49
       minutes; 390 tests and 35 listed misses), SKY130 spec 425 s and
       faults 498 s, with the run above on the other cores for its first
       54 minutes
   * - ``env HOME=<empty folder> CI=true taskset -c 2-7 bash .ci/run``
       (commit 057f4f9, with shared draw grids, 0.3 uA cores)
     - 6
     - 4002 s (67 minutes), exit 0; pytest 1799 s (311 tests and 22 listed
       misses), SKY130 spec 362 s and faults 288 s, SG13G2 spec 1121 s and
       faults 397 s, with a 2-core ``make check`` on the other cores that
       was stopped unfinished after 60 minutes
   * - ``env HOME=<empty folder> CI=true taskset -c 2-7 bash .ci/run``
       (commit f3a12f3, with the registers, the fit, the model and the
       acceptance test)
     - 6
     - 2298 s (38 minutes), exit 0; pytest 1708 s (301 tests and 20 listed
       misses), SKY130 spec 94 s and faults 80 s, SG13G2 spec 304 s and
       faults 95 s
   * - ``taskset -c 0,1 bash -c "python3 -m pip install -q -e '.[test]' && make check"``
       (commit f3a12f3)
     - 2
     - 3553 s (59 minutes), exit 0; pytest 2201 s, SKY130 spec 183 s and faults
       161 s, SG13G2 spec 745 s and faults 250 s, with the run above on the other cores for its first
       38 minutes
   * - ``env HOME=<empty folder> CI=true taskset -c 2-7 bash .ci/run``
       (commit 2644b96, with the separated Wilson and the SG13G2 half-width
       fault)
     - 6
     - 717 s (12 minutes), exit 0; pytest 124 s (176 tests), SKY130 spec
       88 s and faults 82 s, SG13G2 spec 304 s and faults 107 s
   * - ``taskset -c 0,1 bash -c "python3 -m pip install -q -e '.[test]' && make check"``
       (commit 2644b96)
     - 2
     - 1718 s (29 minutes), exit 0; pytest 129 s, SKY130 spec 249 s and
       faults 234 s, SG13G2 spec 814 s and faults 278 s, with the run above
       on the other cores for its first 11 minutes
   * - ``env HOME=<empty folder> CI=true taskset -c 2-7 bash .ci/run``
       (commit d0a4cad, with the new SG13G2 design point)
     - 6
     - 630 s (11 minutes), exit 0; pytest 135 s (173 tests), SKY130 spec
       105 s and faults 90 s, SG13G2 spec 288 s
   * - ``taskset -c 0,1 bash -c "python3 -m pip install -q -e '.[test]' && make check"``
       (commit d0a4cad)
     - 2
     - 1540 s (26 minutes), exit 0; pytest 140 s, SKY130 spec 299 s and
       faults 260 s, SG13G2 spec 828 s, with the run above on the other
       cores for its first 11 minutes
   * - ``env HOME=<empty folder> CI=true taskset -c 2-7 bash .ci/run``
       (commit cb8fbad, with the junction split and the swept-path leakage
       decks)
     - 6
     - 614 s (10 minutes), exit 0; pytest 146 s (171 tests), SKY130 spec
       111 s and faults 92 s, SG13G2 spec 251 s; mirror studies shared cores
       2 to 7 for part of it
   * - ``taskset -c 0,1 bash -c "python3 -m pip install -q -e '.[test]' && make check"``
       (commit cb8fbad)
     - 2
     - 1440 s (24 minutes), exit 0; pytest 150 s, SKY130 spec 302 s and
       faults 302 s, SG13G2 spec 672 s, with the run above and the studies
       on the other cores
   * - ``env HOME=<empty folder> CI=true taskset -c 2-7 bash .ci/run``
       (commit ea663ce, with the characterise step)
     - 6
     - 781 s (13 minutes), exit 0; pytest 141 s (156 tests), SKY130 spec
       325 s and faults 93 s, SG13G2 spec 206 s; leakage runs of a study
       shared cores 4 to 7 for part of it
   * - ``taskset -c 0,1 bash -c "python3 -m pip install -q -e '.[test]' && make check"``
       (commit ea663ce)
     - 2
     - 1442 s (24 minutes), exit 0; pytest 138 s, SKY130 spec 312 s and
       faults 266 s, SG13G2 spec 712 s, with the run above and leakage runs
       on the other cores
   * - ``env HOME=<empty folder> CI=true taskset -c 2-7 bash .ci/run``
       (commit 1bc6757)
     - 6
     - 480 s (8 minutes), exit 0; pytest 77 s (65 tests), SKY130 spec 104 s
       and faults 87 s, SG13G2 spec 201 s
   * - ``taskset -c 0,1 bash -c "python3 -m pip install -q -e '.[test]' && make check"``
       (commit 1bc6757)
     - 2
     - 1210 s (20 minutes), exit 0; pytest 82 s, SKY130 spec 290 s and
       faults 248 s, SG13G2 spec 581 s
   * - ``bash .ci/run`` on a clean clone of commit b97c47a, empty HOME,
       ``taskset -c 2-7``
     - 6
     - 3405 s (57 minutes), exit 0; pytest 153 s
   * - ``make check`` on a clean clone of commit b97c47a,
       ``taskset -c 0,1``
     - 2
     - pytest 206 s and SKY130 sign-off 5830 s, 97 minutes to the end of the
       SKY130 run; the SG13G2 run was not waited for, and about 150 minutes
       in all were estimated

The two runs of commit b15b335 ran one after the other on clean clones
with a copy of the shared folder beside them, the 8-core run first, each
with nothing else on the machine; the segment times are the differences
of the time stamps of the lines that each segment printed, and the pytest
figures also carry pytest's own durations (``PYTEST_ADDOPTS=--durations=80``,
which changes no test). Their sign-off segments ran 1.5 to 1.9 times longer
than those of commit f3a12f3.

The sign-off segments, whose code has not changed since commit f3a12f3,
ran 3.6 to 4.2 times longer on commit 057f4f9 and 2.1 to 2.4 times longer
on commit a5041cd than on f3a12f3, so this machine ran slower on those days
and the later rows compare with each other better than with the earlier
ones. Commit a5041cd runs twice the acceptance points of commit 057f4f9
in about the same pytest time, because the SKY130 decks read the narrowed
library (section 5.3). On 2 cores pytest alone took 49 minutes on
commit a5041cd, so ``make check`` there runs past the 60 minutes of
"kurrentscale architecture", section 8, on this machine as it ran that day,
which signoff/pending lists as misses:ci_two_cores; the pending row
sizing:reference_cores keeps the 30 uA cores out of it.

5. What moved the budget
========================

Four changes to the gain bench and the layout cut the time of a run. The
figures of the first three rows are wall times of single ``ngspice -b`` runs
of the rendered bench with the SKY130 models, each run once; the last row is
from section 3.

.. list-table:: Changes that cut the run time
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Effect
   * - Port held at the current source's voltage while the bias units are
       swept
     - at ff, 85 C and 100 nA on the schematic, the first form of the bench
       (one DC sweep of all codes from the current source) took 205 s; the
       held-port bench of commit 3e50edf took 31 s
   * - Shunt of 1e-15 S on every node (rshunt)
     - at tt, 0 C and 1 uA on the extracted netlist of the first layout, one
       run took 6.1 minutes without it and 2.5 minutes with it on a busy
       machine, and gave 0.446317% and 0.446327%
   * - One full-width finger a mirror device in the layout
     - 468 to 336 transistors in the extracted netlist; 393 s to 146 s at tt,
       85 C and 1 uA on 2 busy cores
   * - Eight bias states an injection count, the other codes composed; the
       port found by held operating points instead of the current source;
       only the port signals kept; device bypass
     - 36,020 to 11,282 Newton iterations and 29.7 s to 8.5 s on the
       extracted netlist at tt, 85 C and 100 nA. Keeping only the port
       signals took one run on the schematic at ss, 85 C and 100 nA from
       9.3 s to 6.2 s, and bypass one extracted run at tt, 85 C and 100 nA
       from 9.6 s to 7.8 s, with figures within 0.0001 points

5.1 The model's acceptance
--------------------------

The acceptance test (tests/test_acceptance.py) first built the tables of
the first four vectors of the 0.3 uA cores at tt, 27 C and at ss and ff at
0 and 85 C, and ran 64 whole-core ngspice decks with the sensor and 64
predictions; it took 709 s on six processor cores and most of pytest's
1708 s in the run of ``.ci/run`` on commit f3a12f3. With the 3 uA cores
added, the run of ``.ci/run`` on commit 539e876 was still on the SKY130 3
uA core after 30 minutes, and the 3 and 30 uA cores were left out.

Two changes brought all six cores in. Each register state is written once
a corner and temperature and every deck of a core runs in one pool of
workers (commit 539e876), and the SKY130 decks read a model library
narrowed to their own fets and sizes (section 5.3). The test now builds
each core's tables for the states of all its vectors, as ``kurrentscale
characterise`` does, because a smaller set left one cell without a table
(model datasheet, section 6). The run ``python3
doc/studies/acceptance_points.py WORK KIT``, one kit on four processor
cores and the other kit on the other four at the same time, took the wall
times below, tables included.

.. list-table:: Wall time of the acceptance of each core, four workers
   :header-rows: 1
   :widths: 20 20 20 20

   * - Kit
     - 0.3 uA core
     - 3 uA core
     - 30 uA core
   * - SKY130
     - 493 s
     - 251 s
     - 870 s
   * - SG13G2
     - 284 s
     - 583 s
     - 2,267 s

Together the six cores took 1,614 s of wall time on SKY130 and 3,134 s on
SG13G2, at most 19,000 core-seconds, which on two processor cores would be
more than two hours. The SG13G2 30 uA core alone took 2,267 s, most of it
in whole-core decks whose operating point fails ngspice's gmin stepping
before source stepping finds it (section 5.3). At commit a5041cd
continuous integration ran the 0.3 and 3 uA cores, 1,611 s of the table's
wall time.

Since commit 75fcc4c it runs a fixed list of 46 points ("kurrentscale
architecture", section 8): the 30 listed misses of the 0.3 and 3 uA cores
and one agreeing point for each of those cores, corners and temperatures.
The tables are still built for every state of the core at the five corners
and temperatures of the points. With a deck a state (commit f91c9cf) the
whole acceptance of the six cores, ``taskset -c 2-7 python3
doc/studies/acceptance_points.py WORK KIT`` with six workers, took 153,
114 and 263 s on the SKY130 0.3, 3 and 30 uA cores and 122, 258 and 675 s
on SG13G2, 1,585 s of wall time in all (model datasheet, section 6).

5.2 Prediction time
-------------------

The sizing calls the model for every width, code, corner and temperature,
so it needs well under a second a vector. The run ``taskset -c 7 python3 doc/studies/predict_time.py KIT
ref30u TABLES CORNER TEMP 7/7,22/18,1/31`` on the 30 uA cores, which have
14 vectors, took at most 0.215 s a vector on SKY130 and 0.373 s on SG13G2
at a fresh code, and 0.017 to 0.146 s at a code whose draw grids are
filled, including the second solve for the node's slope (model datasheet,
section 7). Reading the tables and summing the halves took 6.5 to 14.7 s
a corner and temperature, once for all codes. Before the shared grids a
vector took 1 to 15 s.

5.3 SKY130 model library narrowed to the deck
---------------------------------------------

Most of the time of a small SKY130 deck was spent reading the kit's
combined model library. A deck of one resistor and a .lib line for tt
took 14.9 s of ngspice's "netlist loading time" on one busy processor core
of this machine (``ngspice -b`` with ``rusage all``), nearly all of it in
models_fet.spice, whose subcircuits of the 5, 10, 16 and 20 V devices no
deck here calls. The same corner's lines with that file narrowed to the
five 1.8 V fets loaded in 0.54 s. A larger deck has a second cost: each
instance of a kit fet copies every size bin of its subcircuit, 108 cards
for sky130_fd_pr__nfet_01v8, so that a whole-core deck of the 30 uA core
with the tcma spent 29.3 s of its 39.6 s expanding subcircuits.

The project's own decks (not the sign-off command's) therefore take the
corner's section of the library with models_fet.spice narrowed to the fets
that the deck's X lines call and to the bins that hold their sizes
(kurrentscale/spice.py, header). The narrowed copy is written at run time
in the temporary folder, outside the repository, once for each set of
fets and sizes. The table below gives single runs on one processor core,
each with the whole library and with the narrowed one, while other runs
used the rest of the machine.

.. list-table:: Runs with the whole and the narrowed SKY130 library
   :header-rows: 1
   :widths: 40 20 20 20

   * - Deck
     - Whole library
     - Narrowed
     - Figures
   * - One resistor and the models, tt
     - 17.7 s
     - 0.58 s
     - no devices
   * - Leakage deck of sky130_fd_sc_hd__a21oi_1, four states, ss, 0 C
       (``leakage.run``)
     - 20.5 s
     - 1.45 s
     - every table entry equal
   * - Whole-core deck of the 30 uA core with the tcma, v04 with the left
       half tested, code 31/30, ss, 0 C
     - 39.6 s
     - 13.9 s
     - grounds 0.249839 and 0.248981 V in both

Two tests keep the narrowing honest (tests/test_spice.py): a leakage deck
and a whole-core deck of the 0.3 uA core with the tcma run through both
libraries and must print the same figures to the last digit, and a fet
left out of the narrowed file must stop ngspice. pytest without the
acceptance test then took 286 s on two processor cores (``taskset -c 0,1
python3 -m pytest -q tests --deselect tests/test_acceptance.py``); in the
run of all tests on commit 057f4f9 on six cores the same tests had taken
about 1,120 s, the whole-core test of tests/test_characterise.py 327 s of
it against 38 s now.

Two other savings were tried and not taken. A tighter relative tolerance
(``.option reltol=1e-5``) on the leakage deck of sky130_fd_sc_hd__o21bai_1
at ss and 0 C, which finds no top with the states of the 30 uA core's
first four vectors alone, had not finished after 15 minutes, against 34 s
for the deck as it is. On SG13G2 whole-core decks, where ngspice's gmin
stepping fails and source stepping then succeeds, ``.option gminsteps=0``
cut three decks of the 30 uA core from 85.6, 22.4 and 18.5 s to 14.7, 20.2
and 13.4 s with the same grounds to 1 uV, but the same option on a SKY130
whole-core deck had not finished after ten minutes; it is left for a later
issue.

5.4 Whole-core deck of a 400-instance core
------------------------------------------

``simulate`` on the SKY130 UART of tests/cases/uart (394 instances, m = 1,
67 sky130_fd_sc_hd__dfxtp_1 and 42 edfxtp_1) at ss and 0 C, code 1/1, right
half tested, vectors v01 to v03, two workers on two processor cores of
this machine while the whole acceptance study used six others, took 623 s
at commit 5be5738:

``python3 -m kurrentscale simulate tests/cases/uart/sky130/uart.json --partition tests/cases/uart/sky130/uart.partition --vectors tests/cases/uart/sky130/uart.vectors --kit sky130 --corner ss --temp 0 --point designs/sky130/ref3u.toml --code 1/1 --tested R --labels v01,v02,v03 --workers 2 --work RUN``

It gave left and right grounds of 0.2692 and 0.2852 V, 0.2684 and
0.2717 V, and 0.2792 and 0.2858 V. In each vector the operating point
from nodesets lost a register's value and the release deck gave the
grounds. Run again alone on one processor core with ``ngspice -b``, the
operating-point deck of v01 took 315 s and 617 MB, and its release deck
66 s and 768 MB; the writes of the 37 register states took about 10 s on
the two workers. A whole-core deck of such a core thus costs about 6
minutes of one core a vector where the operating point fails, against 12
to 42 s a vector on the 30 uA reference cores (model datasheet, section
7).

6. Projection of the finished project
=====================================

The table below projects the ngspice work of one ``make check`` once every
row, cell and fault of the locked specification is built, for one kit. The
run counts come from the locked rows and faults (five corners at 0 and 85 C
unless a row says otherwise; each fault simulates the row that it names
again). The cost of a gain run is measured (section 4: core-seconds of the
2-core sign-off runs divided by their run count). Every other cost is an
estimate, because those benches are not built yet: it takes the measured
cost of a Newton iteration (0.6 ms for the 328-device SKY130 schematic,
0.73 ms for its extraction, and 1.3 ms for the SG13G2 schematic with its PSP
models, from the runs of sections 3 and 4), scales it with the device count,
and assumes a count of iterations for each analysis.

The assumptions are these. The offset bench solves the comparator (about 25
devices) alone, searching its offset in about 20 DC steps within one run. The
sense and defect benches hold the whole sensor (about 450 devices) and the 3
uA reference core (about 700 devices, with m factors), about 2.2 ms an
iteration on SKY130 and 4.6 ms on SG13G2, and 28 vector and tested-half
pairs. The sense bench spends 30 iterations a pair at DC and one fault-free
transient a pair read at the wait; the defect bench bisects in 8 DC steps a
pair and confirms each pair with two transients ("kurrentscale
architecture", section 3.7). A transient of the test sequence is taken at
2,000 iterations (for example 500 time points of 4 iterations); that figure
is the least certain, and the sense and defect rows scale with it.

.. list-table:: Projected ngspice work of one make check, one kit
   :header-rows: 1
   :widths: 30 10 16 16 14 14

   * - Bench and rows
     - Runs
     - SKY130, core-s a run
     - SG13G2, core-s a run
     - SKY130, core-s
     - SG13G2, core-s
   * - gain: gain_error, gain_error_mismatch, half_width_branch
     - 100
     - 8.3 (measured)
     - 16.6 (measured)
     - 830
     - 1,660
   * - offset: comparator_offset, 40 samples
     - 400
     - 0.5
     - 1
     - 200
     - 400
   * - decision: decision_time
     - 5
     - 2
     - 4
     - 10
     - 20
   * - sense: fault_free_margin, margin_mismatch
     - 50
     - 134
     - 280
     - 6,700
     - 14,000
   * - defect: resolution, shorted_input_pair
     - 20
     - 280
     - 585
     - 5,600
     - 11,700
   * - idle and footer: normal_current, footer_drop, opened_footer
     - 30
     - 1
     - 2
     - 30
     - 60
   * - adc: adc_error, adc_dnl
     - 8
     - 11
     - 23
     - 88
     - 184
   * - Sum
     - 613
     -
     -
     - 13,458
     - 28,024

With pytest (about 80 core-seconds now) and the layout checks, the two kits
come to about 41,600 core-seconds, which is about 350 minutes on 2 cores and
about 87 minutes on 8 cores if the runs spread evenly, against the 60 minutes
of the specification's plan and the 120 minutes at which a landing is
refused. The gain bench, now 2,490 core-seconds for both kits, is no longer
the obstacle; the sense and defect benches are 38,000 of the 41,600. For
``make check`` to end within 60 minutes on 2 cores (7,200 core-seconds), the
140 sense and defect runs of both kits may spend about 3,600 core-seconds
together, about 26 core-seconds a run, about a tenth of the estimate above. The issues that build those benches have to win that
factor in the bench, for example by confirming transients only at the
slowest corner at which the wait is computed, by one transient per vector
group instead of per pair, or by fewer time points, and measure it. This
projection was made from the figures above and not from any run of the
unbuilt benches.

7. Leakage tables
=================

The characterise step (core datasheet, section 4) ran every locked corner at
0, 27 and 85 C for all six reference cores at once, nine ngspice workers on
the eight cores of this machine: 630 SKY130 decks in about 3,450
core-seconds with 162 MB of tables, and 705 SG13G2 decks in about 1,330
core-seconds with 144 MB. The tables are neither committed, at tens of
megabytes a core, nor rebuilt whole in continuous integration, which for
the six cores would take about 75 core-minutes. The tests build the few
tables they use (tests/test_leakage.py, tests/test_characterise.py and
tests/test_junction.py, 59 s together in one pytest process on this
machine), and ``kurrentscale characterise`` builds the others when it is
run. The model acceptance of the next step will need the tables of the
reference cores at five corner and temperature points in continuous
integration; at about 30 cells a kit, 5 core-seconds a SKY130 deck and 2 an
SG13G2 deck, that is about 18 minutes of one core for both kits, an
estimate to be measured then.

7.1 Registers
-------------

A register state runs alone in two decks or more (core datasheet, section
3.2): a transient that writes the value and holds it for 1 ms at every grid
point from 0.1 V up, and a DC sweep, run again over a smaller rectangle
where the value is lost, up to three times. The run ``python3
doc/studies/register_decks.py KIT ref30u`` measured, one state after
another on one core of this machine with other runs on the other cores,
the register states that the 30 uA core uses at tt and 27 C; the SKY130
run was stopped after 13 of the 15 states of dfrtp_1 to leave the machine
to the final checks, and its latch was not reached. The table below gives
its totals per cell.

.. list-table:: Register decks of the 30 uA cores at tt and 27 C
   :header-rows: 1
   :widths: 30 14 18 18

   * - Cell
     - States
     - ngspice runs
     - Seconds
   * - sg13g2_dfrbp_1
     - 18
     - 39
     - 88.4
   * - sg13g2_dlhq_1
     - 8
     - 18
     - 26.8
   * - sky130_fd_sc_hd__dfrtp_1
     - 13 of 15
     - 32
     - 167.5

A state with an input on the other half's ground writes its nodes again for
each of 35 VO columns and takes 8 to 27 s; a state without one takes 1 to
20 s. The whole characterisation of the 3 uA core from empty tables, at
every locked corner at 0, 27 and 85 C with the holds at the two crossings,
took 693 s of wall time and 4,614 core-seconds on SKY130 and 192 s and
1,123 core-seconds on SG13G2 (``kurrentscale characterise ... --workers 7``
on seven processor cores, commit e3b9926; core datasheet, section 4.1,
gives all six cores). Eight workers were not used for these figures, since
one processor core ran other work. Registers therefore do not change the
decision of this section: continuous integration builds only the tables
that its tests use. The register tests (tests/test_register.py) and the
whole-core test with its four flip-flops (tests/test_characterise.py) took
pytest from 124 s (176 tests) to 540 s (189 tests and two listed misses) in
the run of ``.ci/run`` on commit e0a3189.

7.2 Register regions
--------------------

The register decks changed with the regions of both grounds (model
datasheet, section 4.1): a state with an input from the other half writes
each own row again and runs the other half's ground down and up along it,
a state without one writes every point of its own ground again, every DC
row holds the levels that the transient read at its own level, and the
transients run with tighter tolerances. The figures below come from runs
at commit 5be5738 on this machine, each sharing it with other runs.

.. list-table:: Register states at tt and 27 C after the regions
   :header-rows: 1
   :widths: 46 27 27

   * - Run
     - Processor cores
     - Wall time
   * - SKY130 dfxtp_1 state with D from the other half, table alone
     - one
     - 5 to 8 s
   * - SG13G2 dfrbpq_1 state with CLK and D from the other half, table alone
     - one
     - 55 s
   * - Each case of doc/studies/register_region.py, table and holds
     - one
     - 15 to 20 s on SKY130, 47 to 57 s on SG13G2
   * - ``kurrentscale characterise`` of the SKY130 UART (540 states)
     - three workers
     - 199.5 s
   * - ``kurrentscale characterise`` of the SG13G2 UART (364 states)
     - two workers
     - 205.0 s

The whole acceptance study, which builds each core's tables from empty
folders at tt and 27 C and at the four acceptance corners, took 533 s for
the SKY130 0.3 uA core and 570 s for the SG13G2 one on four processor
cores, against 153 and 122 s on six at commit f91c9cf (model datasheet,
section 6.3); most of the growth is in the register tables.

Two changes of commit 0d9b48f cut that growth. The held levels of each
DC deck are now a source with corners only where a level changes: with a
corner a step, ngspice's search of the source from its first corner made
the deck of one sky130_fd_sc_hd__dfrtp_1 state at ss and 0 C run for
minutes. And a first deck writes each row at its own level alone and
drops the rows from the first that loses the value there, where before
every point of such a row near the top fell back to gmin stepping. On one
processor core, ``register.table_state`` of dfrtp_1 storing 0 with CLK
high and D from the other half, at ss and 0 C, took 54.3 s with the new
source and without the first deck, and 5.8 s with both, with the same 46
rows and retention; of sg13g2_dfrbp_1 storing 1 with CLK low on the true
ground and D from the other half, at ss and 0 C, it took 71.5 s at commit
8f1ee91 and 54.2 s at commit 0d9b48f.

8. Shares of the plan's budget
==============================

"kurrentscale architecture", section 8, divides the 7,200 core-seconds of
one 2-core ``make check`` into shares. The table below gives each share
with its runs, its cost a run and its core-seconds for both kits, measured
where the bench exists, from the 2-core run of commit 0d9b48f in section 4
(core-seconds are twice the segment's wall time on two cores), and
otherwise the plan's estimate, marked as such.

.. list-table:: Shares of one 2-core make check, commit 0d9b48f
   :header-rows: 1
   :widths: 34 12 30 24

   * - Share
     - Runs, both kits
     - Cost a run
     - Core-seconds, both kits
   * - gain rows and mismatch row, with DRC, LVS and extraction (spec)
     - 140
     - measured, 7.5 core-seconds SKY130 (526 for 70 runs), 25.4 SG13G2
       on the schematic (1,776 for 70 runs)
     - 2,302 (measured)
   * - half-width fault, on its own extraction or netlist (faults)
     - 60
     - measured, 17.8 core-seconds SKY130 (534 for 30 runs), 21.7 SG13G2
       (650 for 30 runs)
     - 1,184 (measured)
   * - offset rows
     - 800
     - estimated, about 1 s
     - 800 (plan's estimate)
   * - sense rows, margin and margin_mismatch
     - 100
     - estimated, 40 s SKY130 and 70 s SG13G2
     - 5,500 (plan's estimate)
   * - defect row and the shorted-input fault
     - 40
     - estimated, 90 s SKY130 and 160 s SG13G2
     - 5,000 (plan's estimate)
   * - idle, footer, opened-footer and decision rows
     - 70
     - estimated, about 2 s
     - 140 (plan's estimate)
   * - converter rows
     - 16
     - estimated, 20 s
     - 320 (plan's estimate)
   * - pytest, the 20 acceptance points of the fixed list with their
       tables
     - 20 points, 4 cores' tables at tt and the points' corners and
       temperatures
     - measured, 150.9 core-seconds a point with its share of the tables
     - 3,018 (measured)
   * - pytest, every other test
     - 432 tests in all
     - measured
     - 342 (measured)
   * - total
     -
     -
     - 6,846 measured, 18,606 with the estimates

The measured shares come to 6,846 core-seconds, and the 2-core run of
commit 0d9b48f took 3,437 s, inside the 60 minutes of the plan on this
machine on the day it ran, with about 3 minutes to spare, while a 6-core
``.ci/run`` shared the machine for its first 26 minutes. With the plan's
estimates for the benches that are not built, the total is about 18,600
core-seconds, 155 minutes on 2 cores, past the 120 minutes at which a
landing is refused, and about 39 minutes on 8 cores. The largest measured
share is now the acceptance (3,018 core-seconds for 20 points against
2,278 for 46 at commit b15b335): the points are fewer, since the regions
leave fewer misses to list, but the register tables that they build cost
more (section 7.2). The sense and defect benches must therefore be built
at a cost a run far below the plan's estimate, as section 6 says, and
signoff/pending keeps misses:ci_two_cores with these figures.
