Output buffer and clock gate
============================

The output path turns the ring's pseudo-differential clock into one single-ended clock and
gates it so that a pulse is never cut short. It is built from two leaves. ``outbuf`` converts
``in_p`` and ``in_n`` into the ungated clock ``clk``. ``clkgate`` resynchronises ``clk_en`` to
that clock, gates the clock and drives ``clk_out`` into its 20 fF load.

Design
------

Differential to single-ended
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each ring output drives a 2-fin inverter. The two inverter outputs (``a`` and ``b``) are tied
together by a pair of 2-fin inverters connected back to back, so one half cannot switch without
pulling the other along. Two 3-fin inverters buffer ``a`` and ``b``. The one on ``a`` gives
``clk``, in phase with ``in_p``. The one on ``b`` gives the complementary clock on ``out``, and a
second back-to-back pair of 2-fin inverters ties ``clk`` and ``out``. You can leave ``out`` open.

The two coupled pairs make the edges follow the crossing of ``in_p`` and ``in_n`` rather than the
threshold of either input inverter. This matters because the ring's outputs are not centred on
that threshold. The ring stage has a footer but no header, so its outputs cross near 0.44 V at tt
and each output spends about 54.7 % of the period above vdd/2. Its edges are also unequal (about
27 mV/ps rising and 19 mV/ps falling at tt). A single-ended inverter on one output would therefore
give a duty cycle near 45 %, while the difference of the two outputs stays at 50.0 %.

Gate and driver
~~~~~~~~~~~~~~~

``clkgate`` contains:

- two 4-fin inverters that make the local clock phases (``cn``, ``cp``) for the flops and the
  latch,
- two static master-slave flops (pass gates with clocked-inverter keepers, 2 fins throughout)
  that resynchronise ``clk_en`` on the falling edge of ``clk``,
- a latch of the same kind, transparent while ``clk`` is low, whose output is buffered to the
  net ``en`` by a 3-fin inverter,
- a NAND of ``clk`` and ``en``, followed by three inverters of 3, 6 and 16 fins that drive ``out``.

The flops sample on the falling edge, so a new enable reaches the NAND in the middle of the low
phase, where it cannot change the output. Flops on the rising edge would race the latch as it
closes on that same edge, with a margin of about one gate delay. The NAND takes ``clk`` straight
from the port rather than from the local clock, so its clock input has fallen before ``en`` can
move. The latch keeps a late enable (for example after a long metastable event in the first
flop) out of the high phase. The bench reports both margins as ``en_hold_ps`` (falling edge to
``en``) and ``en_setup_ps`` (``en`` to the next rising edge).

Ports
-----

======= ======== ========= ==================================================
Leaf    Port     Direction Function
======= ======== ========= ==================================================
outbuf  in_p     input     ring output, true phase
outbuf  in_n     input     ring output, complementary phase
outbuf  clk      output    single-ended clock, in phase with ``in_p``
outbuf  out      output    complementary clock, balances the two halves
clkgate clk      input     clock from ``outbuf``
clkgate clk_en   input     enable, asynchronous to ``clk``
clkgate out      output    gated clock, drives 20 fF
both    vdd, vss supply
======= ======== ========= ==================================================

Connect the leaves in the analog top as follows.

=========================== ==========================
From                        To
=========================== ==========================
vco ``out_p``, ``out_n``    outbuf ``in_p``, ``in_n``
outbuf ``clk``              clkgate ``clk``
logic ``clk_en``            clkgate ``clk_en``
clkgate ``out``             ``clk_out`` (20 fF)
outbuf ``out``              open
=========================== ==========================

``outbuf`` has 16 FinFETs (36 fins) and ``clkgate`` has 56 FinFETs (166 fins), all lvt at the
minimum length.

Operation
---------

The first whole pulse appears two to three clock periods after ``clk_en`` rises, and the output
stops the same time after ``clk_en`` falls. Every pulse that reaches ``out`` is a whole high
phase of ``clk``, so the output duty cycle is that of ``clk`` plus the skew of the driver.

The flops have no reset. Hold ``clk_en`` low for at least three clock periods after the ring
starts, so that whatever state the flops power up in is flushed before the output is used.
In the bench, one pulse leaves the gate before the low enable has passed through.

Bench
-----

Run the bench with ``signoff sim signoff/niara.toml buffer --corner tt``. It runs 4.0 and
6.0 GHz at every corner and adds 7.5 GHz at ff, near the top of the oscillator's range there.

The stimulus is built as follows:

- each ring phase is a pulse source with 20 ps edges, 1 kΩ of source resistance and a 2-fin
  inverter,
- ``clk_en`` comes from a PWL source with 25 ps edges through 1 kΩ and a 2-fin inverter,
- ``out`` is loaded by 20 fF.

At each frequency the bench first bisects, in short runs, the time at which the first flop
just captures a rising enable, and then a falling one. Each search ends with a bracket of
1/16384 of the period (15 fs at 4 GHz), finer than the 0.01 % to which ``min_phase_pct`` is
printed. Both enables are probed in the third period, after the flops have flushed their
power-up state. For a falling enable the enable first rises a quarter period in, so that the
gate is already passing pulses at the decision, as it is in the gating run. The bench stops
with an error if the gate is running at a rising decision or stopped at a falling one. The
falling search starts from the 1/16 of a period after the rising decision and falls back to the
whole period if the decision is not there.

The gating run then applies 48 toggles, each three periods plus 1/47 of a period after the
last, so that rising and falling enables each sweep the whole period. Four more toggles sit at
both ends of the two bisection brackets. The enable then stays high, and duty, delay and power
are taken over the last 12 periods.

Every probe and gating deck starts from one operating point, which the bench finds once with
ngspice's usual order of methods (gmin stepping, then source stepping). The sources of every
deck have the same levels at time zero, whatever the frequency, so the point is the same for
all of them. The bench stops with an error if it is not found. Each deck integrates by
trapezoids with a step limit of 1/200 of its period (1.25 ps at 4.0 GHz, 0.83 ps at 6.0 GHz
and 0.67 ps at 7.5 GHz). The three source nodes behind the 1 kΩ resistors carry the wire load
``{cwire}``, so a rerun with ``--at cwire=0.3e-15`` moves them too. The bench prints
``retry_guard_restarts``, the number of step attempts in which the retry guard acted over all
its runs.

``min_phase_pct`` is the shortest high or low phase at ``out``, measured at vdd/2 from one period
before the first toggle to the end, in percent of the period. A runt that passes vdd/4 or 3vdd/4
and turns back without reaching vdd/2 counts as a phase of its width at that level. The bench
stops with an error if the output does not stop once for each disable.

=================== =======================================================================
Figure              Meaning
=================== =======================================================================
min_phase_pct       shortest output phase through gating, all frequencies (row gate_phase)
en_hold_ps          least time from a falling edge of ``clk`` to a change of ``en``
en_setup_ps         least time from a change of ``en`` to the next rising edge of ``clk``
duty_pct            output duty cycle at 6 GHz, enable held high
delay_ps            ``in_p`` rising to ``out`` rising at 6 GHz
power_mw            supply power of both leaves with the 20 fF load at 6 GHz
=================== =======================================================================

The same figures are printed for each frequency with a tag in the name (``min_phase_4g_pct``,
``duty_7g5_pct``), together with the duty cycle of ``clk`` alone (``duty_clk_6g_pct``).

The ring-driven form of this bench, which finds the lock point at each frequency, runs the
ring with its real loads for duty, delay and power and replays one recorded ring period through
PWL sources for the probes and the gating run (branch ``work-duty``, commit 4800103), took 17.2
CPU-minutes at tt against 3.8 for the form above, run outside ``signoff`` under a load average
of 30 to 70. The replay puts about one PWL point per picosecond into the gating run. It gave
``min_phase_pct`` 49.53 against 49.74 and ``duty_pct`` 50.46 at tt, and its ss and ff runs did
not finish. It is not in CI, because CI's whole budget is 170 CPU-minutes. The duty cycle on the
ring is judged by the duty bench below, and the gate's phases are still judged on the stand-in.

Duty bench
----------

Run the bench with ``signoff sim signoff/niara.toml duty --corner tt``. It finds the 6.0 GHz lock
point as the buffer bench does and runs the same ring deck once without mismatch, from the
ring's start, for 1 ns and then 4 periods. The last point of that run is the starting state of
20 mismatch runs (seeds 1 to 20). Each of these adds ``delvtrand`` to every FinFET of the deck,
drawn with a sigma of sigvt/sqrt(nfin) (``niara/mismatch.py``, one copy of each leaf per
instance). A seed run lasts 6.25 periods and its duty cycle is measured over periods 2 to 6.
Every run integrates by trapezoids with a step limit of 1/200 of the 6.0 GHz period (0.83 ps),
and the bench prints ``retry_guard_restarts``. Every net of the deck other than the supplies is a
port of a leaf and carries its wire load there, so the bench adds none of its own. The lock
point search runs the shared oscillator deck, which keeps its own 1 ps limit. At
tt seed 1 read 0.05 % higher over periods 2 to 8 than over periods 8 to 14, so the seed runs
still drift slowly after the offsets are applied.

==================== ============================================================================
Figure               Meaning
==================== ============================================================================
duty_pct             the seed farther from 50 % of the two below, read by both stretch rows
duty_low_pct         lowest duty cycle of ``clk_out`` over the seeds
duty_high_pct        highest duty cycle of ``clk_out`` over the seeds
duty_mean_pct        mean over the seeds
duty_sigma_pct       standard deviation over the seeds
duty_nominal_pct     duty cycle without mismatch
duty_clk_nominal_pct duty cycle of ``clk`` without mismatch
ring_power_mw        ring and bias supply power without mismatch
buffer_power_mw      ``outbuf`` and ``clkgate`` supply power without mismatch
==================== ============================================================================

The bench was run outside ``signoff`` at each corner, with the environment that ``signoff sim
signoff/niara.toml duty --corner CORNER`` sets up, because the shared machine ran at a load
average of 30 to 70 and ``signoff`` stopped the runs at their 20 minute budget. The seeds that
``signoff`` had finished by then gave the same figures to the printed digit.

====== ======== ======== ========= ======== ========= ============ ============== ================
Corner duty_pct low      high      mean     sigma     nominal      ring_power_mw  buffer_power_mw
====== ======== ======== ========= ======== ========= ============ ============== ================
tt     48.36    48.36    51.57     50.27    0.827     50.46        1.248          0.1031
ss     47.46    47.46    50.96     49.34    0.952     49.63        0.913          0.0884
ff     51.89    48.48    51.89     50.68    0.843     50.82        1.773          0.1232
====== ======== ======== ========= ======== ========= ============ ============== ================

Both stretch rows are met at tt and ff. At ss ``duty_stretch_low`` fails, with seed 1 at 47.89 %
and seed 3 at 47.99 %. The nominal duty cycle at ss is 0.37 % under 50 %, from the gate's own
skew, and the seeds spread it with a sigma of 0.95 %. Which devices set that spread has not been
traced.

The bench took 167, 163 and 182 s of CPU time at tt, ss and ff (user plus system time of
``/usr/bin/time`` around the bench command). The lock point search takes six or seven
oscillator runs of 2 ns, and one of them at tt, run by hand, took 7.1 s of CPU time.

Results
-------

Ring-driven bench
~~~~~~~~~~~~~~~~~

The ring-driven bench was run outside ``signoff`` at tt, ss and ff, with the environment
that ``signoff sim signoff/niara.toml buffer --corner CORNER`` sets up, because the shared
machine ran at a load average of 30 to 70. The tt run finished and printed ``min_phase_pct =
49.53`` (row gate_phase, at least 40), ``en_hold_ps = 32.41``, ``en_setup_ps = 48.17``,
``duty_pct = 50.46``, ``delay_ps = 55.2`` and ``power_mw = 0.1031`` at 6.0 GHz, against 49.74,
32.86, 48.04, 50.25, 41.22 and 0.09221 from the stand-in. The ss and ff runs were stopped after
their 4.0 GHz figures:

====== ============= ========== =========== ======== ============ ======== ======== =============
Corner min_phase_pct en_hold_ps en_setup_ps duty_pct duty_clk_pct delay_ps power_mw ring_power_mw
====== ============= ========== =========== ======== ============ ======== ======== =============
tt     49.65         32.41      89.76       50.34    50.23        61.12    0.0704   1.213
ss     49.89         43.50      78.14       49.90    50.21        76.36    0.0606   0.880
ff     49.39         25.10      97.28       50.61    50.30        53.09    0.0862   1.476
====== ============= ========== =========== ======== ============ ======== ======== =============

Against the stand-in bench at 4.0 GHz and tt, the shortest phase moved from 49.82 to 49.65 %,
the hold margin from 32.86 to 32.41 ps, the setup margin from 89.71 to 89.76 ps, the delay from
41.2 to 61.1 ps and the power from 0.0615 to 0.0704 mW. The delay now runs from the ring's own
slower edge at ``in_p`` and includes the second coupled pair.

Stand-in bench
~~~~~~~~~~~~~~

The tables below are from the earlier form of the bench, which drove the first cut of ``outbuf``
from pulse sources with 20 ps edges through 1 kΩ and a 2-fin inverter. They are kept because
the ring-driven bench has no complete run yet.

From ``signoff sim signoff/niara.toml buffer --corner CORNER`` for CORNER in tt, ss and ff:

====== ============= ========== =========== ======== ======== ========
Corner min_phase_pct en_hold_ps en_setup_ps duty_pct delay_ps power_mw
====== ============= ========== =========== ======== ======== ========
tt     49.74         32.9       48.0        50.25    41.2     0.092
ss     49.43         44.0       36.2        49.49    56.7     0.080
ff     49.29         25.5       39.2        50.56    31.0     0.107
====== ============= ========== =========== ======== ======== ========

At ff the shortest phase and the setup margin come from the 7.5 GHz run, where the duty cycle
is 50.70 % and the power 0.133 mW. The shortest phase is an ordinary phase of the running clock.
The first and last pulses of every burst, and the low phases next to them, are as wide to
within 0.01 % of the period. The least setup margin (36.2 ps at ss and 6 GHz) is set by the
path from the falling edge through the second flop, the latch and the ``en`` buffer, so at ss
the margin would run out near 10.5 GHz.

Stand-in bench, wire load doubled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff sim signoff/niara.toml buffer --corner CORNER --at cwire=0.3e-15`` with the
stand-in bench and the first cut of ``outbuf`` (not rerun since):

====== ============= ========== =========== ======== ======== ========
Corner min_phase_pct en_hold_ps en_setup_ps duty_pct delay_ps power_mw
====== ============= ========== =========== ======== ======== ========
tt     49.46         40.6       40.5        50.53    46.3     0.097
ss     49.81         55.3       25.3        49.87    64.0     0.085
====== ============= ========== =========== ======== ======== ========

The shortest phase moves by less than 0.4 % of the period. The setup margin at ss and 6 GHz
falls by 11 ps and is the figure most sensitive to wire load.

Bench sizing
------------

The bench was sized to use less CPU time without changing what it measures. The gating run
now spaces its toggles three periods apart instead of five and holds the enable low for four
periods before the first one instead of eight. A change of ``clk_en`` reaches ``en`` within
two periods and the output then stays low for about three periods after each disable, so every
stop is still counted. The probes start the enable in the third period instead of the fifth,
the bisection takes 14 steps instead of 18, and the falling search starts from a sixteenth of a
period. The maximum time step stayed at 1 ps.

The 18-step bracket (about 1 fs) was finer than the gating run can reproduce. In the 4 and
6 GHz gating runs of the earlier bench at tt, both falling bracket toggles were captured at
the same clock edge and the rising pair in reverse order, so the decision in the long run
differs from that of the short probe runs by more than 1 fs. With the 14-step bracket of 1/16384 of the
period, the rising pair at 6 GHz falls on both sides of the decision in the gating run at tt,
and the other three pairs fall on one side of it, as all four did before.

CPU time is user plus system time from ``/usr/bin/time`` around ``signoff sim
signoff/niara.toml buffer --corner CORNER -j 1``. Other runs kept the load average of the
eight cores between 3 and 10, and the same 4 GHz gating deck took 69 s in one run and 107 s in
another, so the times below vary by some 30 %. The number of simulated clock periods, which sets
most of the cost, fell by 45 % (from 508 to 278 a frequency, probes included).

The tt times before are from the bench as it was, run the same way. The ss and ff times before
are the wall times of those corners in the last CI run, which ran several benches at once.

============ ================ =============== ================
Corner       Before (s)       After, CPU (s)  After, wall (s)
============ ================ =============== ================
tt, first    562.6 (CPU)      331.2           339.2
tt, second   484.6 (CPU)      342.1           361.0
ss           572 (wall, CI)   226.9           230.4
ff           683 (wall, CI)   360.6           367.6
============ ================ =============== ================

At tt the before and after runs were made in two pairs, each after the other. The first pair
shows a cut of 41 % and the second, whose before run met a lighter load than its after run,
a cut of 29 %.

Every figure printed at tt is unchanged to its printed digits. At ss and ff, against the last CI
run, ``min_phase_6g_pct`` at ss moved by 0.01 % and ``en_hold_ps``, ``en_setup_ps`` and their
per-frequency forms by 0.01 ps, and nothing else moved. Each figure was allowed to move by its
own resolution: 0.02 % of the period for the phase and duty figures (the spread of the nominally
equal output phases within one run), 0.03 ps for ``en_hold_ps`` and ``en_setup_ps`` (the spread
of the margins of equal ``en`` edges within one run) and one printed digit for ``delay_ps`` and
``power_mw``, which repeat exactly from period to period. ``worst_at_ns`` marks which of many equal phases came out shortest and moves with
the schedule.

The probes then took their operating point by source stepping alone (``.option gminsteps=0
noopiter``), and the gating runs kept the default. One shared operating point has since
replaced both (see Step limits from the cycle). At tt, gmin stepping failed on the flops in
every probe before source stepping found the operating point. A 6 GHz probe deck of the tt
run, run by hand, took 2.1 s of CPU time as it was and 1.4 s without gmin stepping, and the
same deck cut off after 10 ps, nearly all of it operating point, took 1.0 s. At ss and ff gmin stepping succeeds and the probes
gain only about 10 %.

At tt the operating point moved by less than 1 uV, the probe waveforms by less than 0.4 uV,
and the bench found the same brackets, wrote the same gating waveforms and printed the same
figures, digit for digit. At ss and ff the two methods power the flops up in opposite states (``q1`` high after gmin stepping, low after source stepping).
The flops are flushed before the decision, yet the decision still moved slightly. The decision
searches alone, run by hand with each form of the bench, gave the same brackets at 4 GHz and
moved each 6 GHz bracket and the rising 7.5 GHz bracket at ff by one step of 1/16384 of the
period (10 fs at 6 GHz), because the decision moved across one probe time. The gating
runs at those frequencies, run by hand with the brackets of both forms, gave the same figures
at 6 GHz at ss and ff. At 7.5 GHz at ff, ``en_hold_7g5_ps`` moved from 25.48 to 25.47 ps and
``en_setup_7g5_ps`` from 39.2 to 39.19 ps, within their 0.03 ps resolution, and every other
figure printed the same digits. At ff ``en_hold_ps`` can print the lower value. The whole
bench was not run at ss and ff.

CPU time is user plus system time of ``/usr/bin/time`` around the bench command, with the
environment that ``signoff sim signoff/niara.toml buffer --corner CORNER`` sets up. The runs
were made outside ``signoff`` because the shared machine ran at a load average of 40 to 50 on
8 cores, and ``signoff`` stopped the bench at its 20 minute budget. Before and after were run
side by side.

==================  ========  ========
Run                 Before    After
==================  ========  ========
tt, whole bench     339 s     275 s
ss, probes only     107 s     94 s
ff, probes only     150 s     135 s
==================  ========  ========

Driving the bench from the ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each frequency now adds a lock point search (about six oscillator runs of 2 ns) and one ring run
of 1 ns and 12 periods. The gating run holds the enable high for 6 periods after its last toggle
instead of 16, because duty, delay and power are now taken from the ring run. The probes
replay the ring through PWL sources in place of three pulse-driven inverters.

The bench as it was took 227.7 s of CPU time at tt in this work (3.8 CPU-minutes, ``signoff
sim`` at a load average near 50), against 3.5, 3.7 and 4.6 CPU-minutes at tt, ss and ff in the
last CI run. The ring-driven bench took 1031.6 s of CPU time at tt (17.2 CPU-minutes, outside
``signoff`` at a load average of 30 to 40), four to five times as much, so the bench misses its
aim of at most a minute more a corner. Its times at ss and ff are not known. The 4.0 GHz lock
point and ring run took 167 s (tt) and 183 s (ss) of wall time, and the 4.0 GHz gating runs took 865 s (ss) and 837 s (ff) of wall time, at a load average of 30
to 40.
The replayed period holds one PWL point per simulated time point of the ring run (about one a
picosecond), and every point is a breakpoint for ngspice. The first 10 ns of the 4.0 GHz gating
deck at tt, run by hand, took 87.7 s of CPU time and 44489 time points as the bench writes it,
and 35.6 s and 17984 points with every fourth replay point kept. The thinned replay moved the
edges of ``clk`` and ``out`` by up to 0.1 ps, more than the 0.03 ps resolution of the enable
margins, so it is not in the bench. A replay with fewer breakpoints that keeps the edges is the
next step for the bench's CPU time.

Bench failures met while sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff the probes first stopped with ``Timestep too small`` at the operating point. With the
replayed ring and the coupled ``outbuf``, source stepping alone does not find it there, while
gmin stepping does. A probe whose operating point failed was then run again with gmin stepping,
until the shared operating point of Step limits from the cycle replaced it.
A replay that started at the crossing of ``in_p`` and ``in_n`` failed the same way, and the
4.0 GHz lock point at ff was out of reach of the shared search at first (see Bench).


With ``signoff sim signoff/niara.toml buffer --corner tt``, a falling enable probed two periods
in, one period after the enable rose, was found 0.76 ps early (145.905 ps against 146.664 ps at
4 GHz). The gate had not yet passed a pulse, and
the running gate loads ``clk`` enough to move its falling edge. The enable now rises a quarter
period in. With ``--corner ss``, a rising enable probed in the second period was found 0.81 ps
late (145.752 ps against 144.940 ps at 4 GHz), because at ss the flops power up with ``q1`` and
``q2`` high and the gate runs for the first period. Both directions are now probed in the third
period, and the bench checks the state of ``en`` half a period before each decision.

With ``--corner tt``, a maximum time step of 2 ps halved the number of time points but moved ``en_hold_4g_ps``
by 0.23 ps, ``delay_4g_ps`` by 0.30 ps and ``min_phase_4g_pct`` by 0.02 %, so the 1 ps step
was kept.

Step limits from the cycle
--------------------------

Both benches now take their step limit from the signal. Apart from the averaged powers, the
figures they print are timing figures read to fractions of a picosecond (phases, margins, delay
and duty cycle), so each deck takes 200 points in a period of the clock it runs. The before runs are of commit 1c69e6b, which already loads
the retry guard, and the after runs of commit 890ea3d.

======================== ======= ======= ===============================================
Deck                     Before  After   Reason for the limit after
======================== ======= ======= ===============================================
buffer, 4.0 GHz          1 ps    1.25 ps 200 points a period of the 4.0 GHz clock
buffer, 6.0 GHz          1 ps    0.83 ps 200 points a period of the 6.0 GHz clock
buffer, 7.5 GHz (ff)     1 ps    0.67 ps 200 points a period of the 7.5 GHz clock
duty, nominal and seeds  1 ps    0.83 ps 200 points a period of the 6.0 GHz output
duty, lock point search  1 ps    1 ps    the shared oscillator deck, not changed here
======================== ======= ======= ===============================================

The buffer bench kept 1 ps in Bench sizing because 2 ps moved its figures by up to 0.3 ps. The
duty bench used 1 ps, the step of 1 ps or less that Notes on signoff, ngspice and the kit gave
for ASAP7 before the retry guard.
Every deck integrates by trapezoids, as before. The buffer bench's three source nodes behind
1 kΩ now carry ``{cwire}``. No run stopped, and neither bench reruns a deck at a smaller step.

Operating point of the buffer probes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The probes took their operating point by source stepping alone, and at ff source stepping
failed in all 84 probes. ngspice then found the point by its transient operating point, in
which the retry guard acted once in each probe, so the bench's rerun with gmin stepping never
ran. A 7.5 GHz probe deck of the ff run, run by hand, spent 0.84 s of CPU time on its
operating point this way and 0.20 s with gmin stepping. At a 1 ps limit, outside ``signoff``
and at different loads, the whole ff bench took 243.9 s of CPU time with the old operating
point and 171.3 s with the shared one described below.

The failure comes from ``clkgate``, not from the coupled ``outbuf``. At ff source stepping
succeeds on the deck without ``clkgate`` and fails on ``clkgate`` driven straight from
``in_p``. On ``clkgate`` alone, driven by ideal sources, it fails with ``clk`` high and
``clk_en`` low and succeeds with either input at the other level. At time zero both pulse
sources are low, so ``in_p`` and ``in_n`` are both high and ``outbuf`` rests at its balanced
point, with ``clk`` at 0.54 V at ff.

Every source of the bench has the same level at time zero in every deck, whatever the
frequency. The bench therefore finds one operating point with ngspice's usual order of methods
and starts every probe and gating deck from it through ``.ic``. Gmin stepping found it at every
corner. The probes' options and their rerun are gone. The probes now start from the same state
as the gating runs, which at a 1 ps limit moved the ff decisions by 0.03 to 0.06 ps and no
figure by more than 0.01.

Figures
~~~~~~~

The runs are ``signoff sim signoff/niara.toml BENCH --corner CORNER``, except the before runs
at tt and ss. Those ran the bench of commit 1c69e6b outside ``signoff``, with the header and
cells that ``signoff sim`` wrote for the after run. The bench of commit 1c69e6b prints no
restart count, so its counts are summed from the ngspice logs of a second run of the same
bench that kept every log. That run printed the same figures.

====== ====== ============= ========== =========== ======== ======== ======== ========
Corner Run    min_phase_pct en_hold_ps en_setup_ps duty_pct delay_ps power_mw restarts
====== ====== ============= ========== =========== ======== ======== ======== ========
ff     before 49.29         25.23      39.47       50.56    33.67    0.1156   84
ff     after  49.30         25.15      39.51       50.56    33.62    0.1156   0
tt     before 49.78         32.51      48.53       50.21    44.44    0.09923  0
tt     after  49.78         32.49      48.55       50.21    44.40    0.0992   0
ss     before 49.32         43.58      36.91       49.38    60.85    0.08627  0
ss     after  49.32         43.56      36.92       49.38    60.83    0.08626  0
====== ====== ============= ========== =========== ======== ======== ======== ========

Row gate_phase (``min_phase_pct``, at least 40 %) is met at every corner, before and after.

====== ====== ======== ===== ===== ===== ====== ======= ===== ========== ============ ========
Corner Run    duty_pct low   high  mean  sigma  nominal clk   ring_power buffer_power restarts
====== ====== ======== ===== ===== ===== ====== ======= ===== ========== ============ ========
ff     before 51.89    48.48 51.89 50.68 0.8424 50.82   50.34 1.822      0.1232       0
ff     after  51.89    48.48 51.89 50.68 0.8436 50.82   50.34 1.822      0.1232       0
tt     before 48.36    48.36 51.57 50.27 0.827  50.46   50.30 1.292      0.1031       0
tt     after  48.36    48.36 51.57 50.27 0.827  50.46   50.30 1.292      0.1031       0
ss     before 47.46    47.46 50.96 49.34 0.9521 49.63   50.26 0.9553     0.08844      0
ss     after  47.46    47.46 50.96 49.34 0.9521 49.63   50.27 0.9553     0.08843      0
====== ====== ======== ===== ===== ===== ====== ======= ===== ========== ============ ========

The duty columns are ``duty_pct``, ``duty_low_pct``, ``duty_high_pct``, ``duty_mean_pct``,
``duty_sigma_pct``, ``duty_nominal_pct`` and ``duty_clk_nominal_pct`` in percent, and the
powers are ``ring_power_mw`` and ``buffer_power_mw`` in mW. The stretch rows duty_stretch_low
(at least 48 %) and duty_stretch_high (at most 52 %) are met at tt and ff. Row
duty_stretch_low fails at ss with 47.46 %, before and after. At ff the highest seed, 51.89 %,
lies 0.11 % inside duty_stretch_high.

Shifts
~~~~~~

The buffer figures moved with the step limit, by 0.08 ps at most. To tell the causes apart,
the ff bench was also run outside ``signoff`` at a 1 ps limit without the source wire loads,
and at the new limits without them. The shared operating point alone moved ``en_hold_4g_ps``
by +0.01 ps and nothing else. The source wire loads alone moved no figure by more than one
printed digit. The step limits moved the rest, as follows at ff.

========= =========== ============== =============== ==============
Frequency Limit (ps)  en_hold (ps)   en_setup (ps)   delay (ps)
========= =========== ============== =============== ==============
4.0 GHz   1 to 1.25   +0.05          -0.05           +0.07
6.0 GHz   1 to 0.83   -0.06          +0.03           -0.04
7.5 GHz   1 to 0.67   -0.08          +0.04           -0.08
========= =========== ============== =============== ==============

The 7.5 GHz run also moved ``min_phase_7g5_pct`` from 49.29 to 49.30 %, and it sets
``min_phase_pct`` and ``en_hold_ps`` at ff. At tt and ss the 4.0 GHz hold margins and delays
moved by +0.02 to +0.07 ps and the 6.0 GHz ones by -0.02 to -0.04 ps, while the setup margins
moved the other way by 0.01 to 0.03 ps. There the row figures follow the 6.0 GHz run. The powers
moved by 0.05 % at most. At a 1 ps limit the ff delay came out 33.67 ps at all three
frequencies. With the limit set from the period it reads 33.73, 33.62 and 33.59 ps, falling as
the step shrinks, so the shift is the integration error of the coarser step. ``worst_at_7g5_ns``
moved from 2.517 to 12.25 ns because another of many equal phases came out shortest.

The duty figures moved by one printed digit or less. The seeds' duty cycles moved by at most
0.006 % at ff, 0.003 % at tt and 0.002 % at ss, which moved ``duty_sigma_pct`` at ff and the
last digit of two figures at ss.

Time points and CPU time
~~~~~~~~~~~~~~~~~~~~~~~~

Time points are the accepted points of every transient, counted as the data rows of the
ngspice logs. CPU time is user plus system time of ``/usr/bin/time`` around the bench, on an
AMD EPYC (``lscpu``) with 8 cores shared with other work. Each before and after pair below ran
back to back at a load average of 1 to 3, before outside ``signoff`` with the same
environment and after through ``signoff sim``.

====== ====== ================= ================= ============ ===========
Bench  Corner Points before     Points after      CPU before   CPU after
====== ====== ================= ================= ============ ===========
buffer ff     165,616           179,362           212.6 s      167.5 s
buffer tt     124,144           119,578           123.2 s      124.9 s
buffer ss     124,161           119,573           120.5 s      125.4 s
duty   ff     34,765            39,266            78.8 s       91.6 s
duty   tt     32,757            37,258            76.8 s       82.0 s
duty   ss     32,757            37,258            73.2 s       80.1 s
====== ====== ================= ================= ============ ===========

The buffer's points split into probes and gating runs as 59,741 and 105,875 before and 64,741
and 114,621 after at ff, and as 44,663 and 79,481 before and 43,091 and 76,487 after at tt. The
probes now take about 21,500 points at each frequency, where they took 26,400 at 4.0 GHz,
18,200 at 6.0 GHz and 15,100 at 7.5 GHz. The duty bench's points are the lock point search
(12,048 at ff and 10,040 at tt and ss, the same before and after), the nominal run (1,717
before, 2,058 after) and the 20 seeds (21,000 before, 25,160 after).

At ff the buffer bench takes 8 % more points and 21 % less CPU time, because its probes no
longer fail source stepping. At tt and ss it takes 4 % fewer points and about the same time.
The duty bench takes 13 to 14 % more points and 7 to 16 % more CPU time. The first
``signoff sim`` runs at ff, at a heavier load, gave 223.1 s before and 199.3 s after for the
buffer and 103.3 s before and 89.6 s after for the duty bench. The same duty seed deck, run by
hand four times, took 2.5 to 3.9 s at 1 ps and 2.6 to 5.2 s at 0.83 ps, so one CPU figure can
be off by some 30 %. The longest run, 199 s for the buffer at ff, is 11 % of the bench's 30
minutes, and the duty bench's longest, 92 s, is 8 % of its 20.

Design failures
---------------

Output duty cycle high on the ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut coupled ``a`` and ``b`` with 1-fin inverters and had no pair after the 3-fin
buffers. On the ring at the 6.0 GHz lock point (the duty bench's nominal deck), ``clk_out`` had a
duty cycle of 53.09 % at tt, 52.11 % at ss and 53.90 % at ff, although the difference of the ring
outputs was at 49.98, 50.00 and 49.97 %. The stand-in bench had reported 50.25, 49.49 and
50.56 %, because its pulses switched between the rails at the input inverters' threshold. The
cause is the ring's crossing level, near 0.44 V at tt and about 0.09 V above the input
inverters' threshold, together with its unequal edges. The weak pair let each half of
``outbuf`` switch near its own input's threshold crossing.

Coupling at the strength of the input inverters makes both halves switch at the mean of the two
single-ended crossings, and for two outputs of the same shape half a period apart the mean
lies at the same place in both halves of the period. The second pair after the 3-fin buffers
removes most of what the first leaves. With the replayed ring outputs of each corner:

============================ ======== ======== ======== ========
``outbuf`` coupling          tt       ss       ff       delay tt
============================ ======== ======== ======== ========
1 fin, none after (first)    53.08    52.10    53.89    47.1 ps
2 fins, 1 fin after          50.69    49.82    51.08    54.0 ps
2 fins, 2 fins after (kept)  50.47    49.62    50.82    55.2 ps
3 fins, 2 fins after         50.34    49.49    50.70    62.0 ps
============================ ======== ======== ======== ========

The figures are the duty cycle of ``clk_out`` in percent. ``clk`` itself is at 50.31, 50.27
and 50.35 % with the kept coupling. What remains at ``clk_out`` is the gate's own skew, which
changes sign with the corner (+0.16 % at tt, -0.65 % at ss and +0.48 % at ff). The gate has not
been changed for it. In the same replayed runs, a 24-fin output stage after an 8-fin ``g3`` with
a 4-fin series pull-down in the NAND gave 50.25, 49.78 and 50.49 % at ``clk_out`` (0.1063 mW at
tt against 0.1018 mW), and a larger output stage alone moved every corner up. Neither has been
run in the benches.

The coupling costs about 8 ps of delay and some power. On the ring at tt the two leaves draw
0.1031 mW against 0.0939 mW before, and the ring and its bias 1.248 mW in both cases. The
replayed runs at ss and ff gave 0.0796 to 0.0863 mW and 0.1134 to 0.1261 mW for the two leaves.

Output duty cycle low at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut used a NAND with a 3-fin series pull-down. ``signoff sim signoff/niara.toml
buffer --corner tt`` gave ``duty_pct = 48.81`` and ``min_phase_pct = 48.8``, although ``clk``
itself was at 49.98 %, and the output came out lower still at ss. The two series devices made
the NAND output fall more slowly than it rose, which delays every rising edge of ``out``. Widening the series pull-down to 5 fins brought the same command to
``duty_pct = 50.25`` at tt, and the duty cycle now stays between 49.5 % and 50.7 % over the
corners and frequencies.

Enable setup margin lost with doubled wire load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 1-fin devices in the flops and the latch, ``signoff sim signoff/niara.toml buffer --corner
tt --at cwire=0.3e-15`` gave ``en_setup_6g_ps = 25.53`` against 39.91 with the normal wire load.
At ss, which had 24.4 ps with the normal load, that loss would use up nearly the whole margin.
A wire load of 0.3 fF is more than twice the gate capacitance of a 1-fin inverter, so every node
on the path from the falling edge to ``en`` was slowed almost in proportion to the wire load.
The flops and the latch now use 2 fins, the local clock inverters 4 fins and the ``en`` buffer
3 fins. With that change the same command gives ``en_setup_6g_ps = 40.5`` at tt, and ss keeps
25.3 ps with the doubled load (see Stand-in bench, wire load doubled).
