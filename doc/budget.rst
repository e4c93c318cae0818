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

2. Runs a full check
====================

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
   * - pytest
     - 8
     - the gain bench on its ideal stand-in (5 runs, no models) and the
       held-port comparison (3 runs with the SKY130 models)

3. Time of one gain-bench run
=============================

The sign-off run ``signoff run signoff/bics_sky130.toml`` of commit bb3f551
ran every SKY130 gain-bench run on the extracted netlist of 336 transistors,
eight at a time on 8 cores. Each of its 30 binding runs took 72 to 146 s from
deck to figure (log file times), with a median near 115 s. The SG13G2 run
``signoff run signoff/bics_sg13g2.toml`` of commit 0bfaf67 ran its 70
schematic runs, eight at a time, in 847 s of wall time, about 90 s a run.

On 2 cores (``taskset -c 0,1 make check`` on a clean clone of commit
b97c47a, two runs at a time) the 30 binding SKY130 runs took 62 to 127 s each
(median 90 s) and the 40 mismatch samples 61 to 128 s (median 93 s).

4. Time of make check
=====================

The table below gives the wall times of whole runs.

.. list-table:: Wall times of whole runs
   :header-rows: 1
   :widths: 50 20 30

   * - Command
     - Cores
     - Wall time
   * - ``signoff run signoff/bics_sky130.toml`` (commit bb3f551)
     - 8
     - 1626 s (27 minutes), of which spec 1014 s and faults 611 s
   * - ``signoff run signoff/bics_sg13g2.toml`` (commit 0bfaf67)
     - 8
     - 847 s (14 minutes)
   * - ``bash .ci/run`` on a clean clone of commit b97c47a, empty HOME,
       ``taskset -c 2-7``
     - 6
     - 3405 s (57 minutes), exit 0; pytest 153 s
   * - ``make check`` on a clean clone of commit b97c47a,
       ``taskset -c 0,1``
     - 2
     - pytest 206 s, SKY130 sign-off 5830 s (spec 3249 s, faults 2557 s),
       97 minutes from the start to the end of the SKY130 run; the SG13G2
       run was still going when this document was written

The SG13G2 run on 2 cores was not waited for. At the 90 s a run seen on 2
cores, its 70 runs would take about 53 minutes, so ``make check`` on 2 cores
is estimated at about 150 minutes, two and a half times the 60 minutes of
"kurrentscale architecture", section 8. The faults alone took 43 minutes on
2 cores, because the sign-off command gives each of the two faults one core
and the half-width fault simulates all 30 points of the gain_error row. The
miss is listed on the pending list as misses:ci_two_cores. The counts of runs
come from the locked rows, so the remedies are a faster bench (fewer Newton
iterations for the 31 operating points that set the injection port, which
take roughly a third of the 30,000 Newton iterations of a run on the
schematic) and fewer extracted devices.

5. What moved the budget
========================

Three changes to the gain bench and the layout cut the time of a run. The
figures below are wall times of single ``ngspice -b`` runs of the rendered
bench with the SKY130 models, each run once, on this machine of 8 cores.

.. list-table:: Changes that cut the run time
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Effect
   * - Port held at the current source's voltage while the bias units are
       swept (tcma datasheet, section 5)
     - at ff, 85 C and 100 nA on the schematic, the first form of the bench
       (one DC sweep of all codes from the current source), run on the
       first switch-gate drivers before they were committed, took 205 s; the
       held-port bench of commit 3e50edf took 31 s on the committed drivers
   * - Shunt of 1e-15 S on every node (rshunt)
     - at tt, 0 C and 1 uA on the extracted netlist of the first layout, one
       run took 6.1 minutes without it and 2.5 minutes with it on a busy
       machine, and gave 0.446317% and 0.446327%
   * - One full-width finger a mirror device in the layout
     - 468 to 336 transistors in the extracted netlist; 393 s to 146 s at tt,
       85 C and 1 uA on 2 busy cores
