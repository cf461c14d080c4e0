Ring oscillator
===============

The oscillator is a ring of three pseudo-differential stages (``ring_stage``),
each loaded by its own 4-bit switched-capacitor bank (``band_bank``). The
subcircuit ``vco`` in ``spice/vco.sp`` connects them. In each stage, ``in_p``
drives ``out_n`` and ``in_n`` drives ``out_p``, so a stage follows its input
differentially and a chain of stages connects ``out_p`` to the next ``in_p``.
The ring closes with one twist (stage 3 ``out_p`` returns to stage 1 ``in_n``),
which gives the odd inversion. If you build the replica delay chain from
``ring_stage``, you get no inversion per stage.

Every stage is two rvt inverters with a pair of cross-coupled lvt inverters
across the outputs. All four nfets return to a shared tail node. Two slvt
footers pull the tail to ``vss``. The fixed one, gated by ``vbn``, sets the
floor current of every band, and the one gated by ``vctrl`` adds current and
sets K_vco. The pfets are not starved, so the outputs stay high a little
longer than low (54 % at vdd/2 at ss in band 1). Every device of the ring is at 42 nm, twice
the minimum length, to keep flicker noise down.

The bank grounds the bottom plate of a capacitor on each output when its bit
is high, so a higher code is a slower band and band 0 (code 0) is the fastest.
The capacitors are binary weighted, with a 3.4 fF unit times ``cscale``. Each
switch is an lvt nfet at minimum length, 8 fins per unit, to keep its
on-resistance far below the reactance of its capacitor.

Ports
-----

=========  ====  ==========================================================
Port       Dir   Meaning
=========  ====  ==========================================================
vctrl      in    control voltage from the loop filter, 0.15 V to vdd - 0.15 V
b0 to b3   in    band code, b0 least significant, high adds capacitance
vbn        in    footer bias, ``vbn_ring`` from ``ring_bias`` and ``ring_filter``
out_p      out   oscillator output, rising with ``out_n`` falling
out_n      out   complementary output
vdd, vss   --    supply
=========  ====  ==========================================================

``ring_stage`` has the ports ``in_p in_n out_p out_n vctrl vbn vdd vss`` and
``band_bank`` has ``out_p out_n b0 b1 b2 b3 vdd vss``. The bank does not use
``vdd``.

Devices
-------

==========  ========  ====  =======  ===============================================
Cell        Device    Kind  Fins     Purpose
==========  ========  ====  =======  ===============================================
ring_stage  N1, N3    pfet  96       inverter pull-up (rvt)
ring_stage  N2, N4    nfet  96       inverter pull-down to the tail (rvt)
ring_stage  N5 to N8  both  72       cross-coupled latch, 0.75 of the inverter (lvt)
ring_stage  N9        nfet  36       fixed footer on ``vbn`` (slvt)
ring_stage  N10       nfet  32       control footer on ``vctrl`` (slvt)
band_bank   MN1-MN8   nfet  8 to 64  band switches, 8 fins per unit (lvt, 21 nm)
==========  ========  ====  =======  ===============================================

The ``vco`` subcircuit holds 54 FinFETs and 87 capacitors (30 + 24 devices,
21 + 66 capacitors of which 24 are band capacitors).

Note that an instance multiplier ``m=`` on an X line does not multiply the
BSIM-CMG devices in ngspice 45. Two instances of a two-fin nfet, one with
``m=4``, drew the same current. Each bank switch is therefore drawn with its
own fin count.

Footer bias
-----------

``vbn`` is ``vbn_ring``, which ``ring_bias`` makes from the bias block's
``vbp`` and ``ring_filter`` smooths. Twenty fins of ``vbp`` carry 20 µA of
the constant-gm unit current into a diode-connected rvt nfet of four fins
at 42 nm. The diode runs in weak inversion at 5 µA a fin, where the fall of
its threshold with temperature almost cancels the rise of the unit current,
which is proportional to absolute temperature and to 1/R. ``vbn_ring``
therefore stays between 0.42 and 0.48 V over every corner and crossing of
supply and temperature, rising 0.25 mV/K. The fixed footer is biased by that
voltage, not by a copy of the unit current, so the floor of each band stays
nearly flat from -40 to 125 °C.

The footer gates draw only leakage, so the 500 kΩ of ``ring_filter`` drops
well under 1 mV and ``vbn_ring`` equals the diode voltage.

Bench
-----

The command bench ``vco`` (``benches/vco.py``) measures the 16 bands at seven
``vctrl`` points spread evenly across the window, and it runs only the points
that its figures read. Each point is a transient with trap integration and a
step limit of 50 points a period (see Step limits from the cycle), kicked by
an initial condition on the outputs. The first
four periods after the first rising crossing of ``out_p - out_n`` are skipped,
and the frequency is averaged over the next four whole periods. The power is
averaged over the same four periods. The ring draws from its own supply, so
the power is that of the ring and banks alone. ``vbn`` comes from the IP's own
chain (``bias``, ``ring_bias``, ``ring_filter`` with its bypass open), wired
as in ``niara_core`` and supplied from the load supply. ``out_p`` drives a divider input
and an output buffer inverter, and ``out_n`` drives a buffer inverter and a
dummy, each 3 pfet and 2 nfet fins.

The bands are run from band 15 (the slowest) to band 0, at both window ends.
Each transient lasts 8.6 periods of the nearest slower point that has already
run (the same point of the band below, or a lower ``vctrl`` of the same band),
so it is long enough without a guess. Only band 15 at the window bottom
starts from an assumed 1.5 GHz. A point that ends with fewer than eight whole
periods is run again twice as long, at most twice. The middle point is then
run in every band that spans 6.0 GHz, and the other four points in the lock
candidates. These are the slowest band that meets 6.0 GHz at or below
mid-window and the fastest band that meets it above.

This gives the figures of a full sweep as long as every tuning curve rises
with ``vctrl`` and every band is slower than the one before at each point.
The band edges are then the window ends, and the ``vctrl`` at which a band
meets 6.0 GHz grows with the band, so only the two candidates can hold the
lock point. The bench checks both conditions at every point it has run, and
it sweeps all seven points of every band if either fails. In the full sweeps
of the CI run of 87b2960, every curve rose by at least 45 MHz from point to
point and adjacent bands were at least 90 MHz apart, at tt, ss and ff.

The table is written to ``$SIGNOFF_DIR/vco_table_CORNER.csv``. It holds all
seven points of the lock candidates and the two or three points run in every
other band, so a plot of it draws those bands as straight lines. The
figures the bench prints are these.

======================  =====================================================
Figure                  Meaning
======================  =====================================================
f_low_ghz               lowest frequency of the slowest band at the window bottom
f_high_ghz              highest frequency of the fastest band at the window top
overlap_pct             worst of the 15 seams, in percent of the seam frequency
kvco_ghz_per_v          slope at the 6.0 GHz lock point
kvco_bottom_ghz_per_v   slope of the lock band between the two lowest points
kvco_top_ghz_per_v      slope of the lock band between the two highest points
lock_band               band whose ``vctrl`` for 6.0 GHz lies nearest mid-window
lock_vctrl              that ``vctrl``, interpolated
power_mw                ring and bank power at the lock point
======================  =====================================================

The project row ``vco_footer_gain`` holds ``kvco_bottom_ghz_per_v`` to at
least 0.5 GHz/V at every corner, so a control footer that stops conducting at
0.15 V fails the bench.

The seam between band k and band k + 1 runs from the bottom of band k to the
top of band k + 1. A higher band that is not slower at both ends stops the
bench with an error, because the band search relies on the order.

Results
-------

Each corner was run with ``signoff sim signoff/niara.toml vco --corner
tt,ss,ff -j 3`` on commit 151b828, with the footer biased by the IP's own
chain.

======  ========  =========  =======  ==============  ====  ==========  =======
Corner  f_low     f_high     Overlap  K_vco at 6 GHz  Band  lock_vctrl  Power
======  ========  =========  =======  ==============  ====  ==========  =======
tt      2.51 GHz  8.95 GHz   32.2 %   8.40 GHz/V      3     0.366 V     1.00 mW
ss      1.80 GHz  6.81 GHz   17.0 %   5.76 GHz/V      0     0.336 V     0.65 mW
ff      3.51 GHz  11.33 GHz  44.7 %   11.83 GHz/V     8     0.360 V     1.54 mW
======  ========  =========  =======  ==============  ====  ==========  =======

The range must hold over the whole operating range, not only at the three
corners. The bench was run at every crossing of supply (0.665 and 0.735 V)
and temperature (-40 and 125 °C) with each corner's transistors, R and C,
on the same commit with ``signoff sim signoff/niara.toml vco --corner
tt,ss,ff --at temp=-40,125 --at vdd=0.665,0.735 -j 5``. The project row
``vco_low_hot`` holds ``f_low_ghz`` at ff and 125 °C (0.735 V) in CI.

=======  ======  =======  ========  =========  =======
Corner   Supply  Temp.    f_low     f_high     Overlap
=======  ======  =======  ========  =========  =======
tt       0.665   -40 °C   2.42 GHz  9.10 GHz   34.6 %
tt       0.735   -40 °C   2.60 GHz  10.43 GHz  43.4 %
tt       0.665   125 °C   2.44 GHz  7.64 GHz   20.3 %
tt       0.735   125 °C   2.69 GHz  8.64 GHz   25.4 %
ss       0.665   -40 °C   1.78 GHz  8.10 GHz   31.1 %
ss       0.735   -40 °C   1.93 GHz  9.38 GHz   40.5 %
ss       0.665   125 °C   1.80 GHz  6.81 GHz   17.0 %
ss       0.735   125 °C   2.00 GHz  7.76 GHz   22.2 %
ff       0.665   -40 °C   3.29 GHz  10.00 GHz  36.6 %
ff       0.735   -40 °C   3.51 GHz  11.33 GHz  44.7 %
ff       0.665   125 °C   3.28 GHz  8.35 GHz   22.8 %
ff       0.735   125 °C   3.58 GHz  9.37 GHz   27.5 %
=======  ======  =======  ========  =========  =======

The slowest band reaches 4.0 GHz with at least 10.6 % to spare (ff, 125 °C,
0.735 V), band 0 reaches 6.0 GHz with 13.5 % to spare (ss, 125 °C, 0.665 V),
and the worst seam is 17.0 % (ss, 125 °C, 0.665 V). The worst seam is between
bands 0 and 1 everywhere, because the unit step is largest against the
smallest node capacitance there.

.. image:: ../vco_tuning.png

The plot shows the tt table of the run above, which holds all seven points
of the lock candidates and the window ends of every other band. You make it with
``python3 benches/vco.py --plot build/signoff/niara.sim.vco/spec/vco/tt/vco_table_tt.csv doc/vco_tuning.png``
after the tt run.

Bench sizing
------------

The earlier bench ran all seven points of every band, 112 transients of
1.2 to 2.7 ns at tt. Each lasted 0.05 ns plus 6.5 periods at 0.85 times the
slowest frequency of the band before, and band 0 assumed 4 GHz, so it ran
twice as long as it needed. The bench was cut in three ways, and the 1 ps
step was kept.

* Only the points that a figure reads are run, which are 45 of the 112 at tt
  (the window ends of every band, the middle of bands 2 to 6 and all points
  of bands 3 and 4).
* Each transient lasts 8.6 periods of a slower point that has already run,
  in place of a guess.
* The four averaged periods follow four skipped ones, so a frequency no
  longer depends on the length of its transient.

The simulated time at tt fell from 215 ns to 88 ns. The CPU time is user
plus system time of ``/usr/bin/time -f "%U user %S sys %e wall" signoff sim
signoff/niara.toml vco --corner CORNER -j 1 --out build/work/FOLDER``, with no
other simulation of this bench running.

=======  ======  =====  =====  ======  ======================
Bench    Corner  CPU    Wall   Points  FOLDER
=======  ======  =====  =====  ======  ======================
9f6cd7d  tt      449 s  454 s  112     ``size-vco-before``
6686497  tt      151 s  151 s  45      ``size-vco-after-2``
6686497  ss      205 s  207 s  42      ``size-vco-after-ss``
6686497  ff      214 s  221 s  53      ``size-vco-after-ff``
09e21a1  tt      124 s  126 s  45      ``size-vco-after-3``
=======  ======  =====  =====  ======  ======================

The CPU time at tt fell by 66 %. The two tt runs of the sized bench ran the
same transients and printed the same figures, so the load of the shared
machine moves the CPU time by about 20 %. At ff, 13 bands span 6.0 GHz and need
their middle point, so ff costs the most. The figures were compared with a
reference run at tt (``size-vco-reference``), which is the sized bench with
a 0.5 ps step and 12 skipped periods, an edit of ``SKIP_PERIODS`` and of the
``tran`` line that was not committed. The tolerance of a figure is the error
of the earlier bench against that reference, and the sized bench must come
no further from the reference than that.

=====================  ==========  ==========  ==========  ==========
Figure                 9f6cd7d     6686497     Reference   Tolerance
=====================  ==========  ==========  ==========  ==========
f_low_ghz              2.7979      2.7973      2.7973      0.0006
f_high_ghz             9.1962      9.1941      9.1931      0.0031
overlap_pct            24.434      24.525      24.537      0.103
kvco_ghz_per_v         6.7233      6.7345      6.7350      0.0117
kvco_bottom_ghz_per_v  1.7471      1.7477      1.7476      0.0005
kvco_top_ghz_per_v     3.4021      3.4096      3.4091      0.0070
lock_band              4           4           4           0
lock_vctrl             0.3792      0.3797      0.3797      0.0005
power_mw               1.0784      1.0795      1.0802      0.0018
=====================  ==========  ==========  ==========  ==========

Every figure of the sized bench lies at least as near the reference as the
earlier one. The largest moves are 0.091 points of ``overlap_pct`` and 0.22 % of
``kvco_top_ghz_per_v``. Both are differences of two frequencies, so a small
error of each becomes a large one of the figure. Point by point, the earlier
frequencies were up to 0.17 % above the reference (band 1 at the window
bottom), and the sized ones are within 0.020 % of it, which also bounds the
error of the 1 ps step. The ring power of the sized bench is up to 0.20 %
below the reference (band 0 at the window bottom), against 0.38 % for the
earlier bench.

At ss and ff the sized bench was compared with the CI run of 87b2960. Its
frequencies moved by at most 0.029 % at ss and 0.33 % at ff. The largest
move is band 1 at the window bottom at ff, where the CI figure averaged the
second to seventh periods (6.4322 GHz) and the sized bench the fifth to
eighth (6.4108 GHz), and the eighth period alone gives 6.4103 GHz. Every row
of the bench is met at the three corners.

A later round sizes each transient from the period that its point is
expected to have, in place of the period of a slower point already run.
Between two points of a band already run, the period is interpolated in
``vctrl``. At a window end with the two next slower bands run, it is
extrapolated in the band code, because the period grows almost linearly
with the code. Two percent is added, and a transient never runs longer than
before. Band 15 keeps its first guess of 1.5 GHz. On the tt points of the
bench before, the ninth edge, the last that a figure reads, came 8.07 to
8.19 periods after the start. The transients now end 8.50 to 8.98 periods
after it, where they ended 8.80 to 10.27 periods after it before, and the
middle points gain most, because they were sized from the window bottom.
The simulated time at tt fell by 4 %.

Each frequency and power is read from the fifth to ninth edges, which do not
depend on where the transient stops. The bench before (commit 2bbda3b) and
after (commit 87cd76f) were run side by side at each corner, with the command
and environment that ``signoff sim signoff/niara.toml vco --corner CORNER``
sets up, under ``/usr/bin/time -f "%U user %S sys %e wall"``. They were run
outside ``signoff``, because the shared machine ran at a load average of 40
on 8 cores and the runs would have passed the 15 minute budget at which
``signoff`` stops the bench. CPU time is user plus system time.

======  ==========  ==========  =========  =========
Corner  CPU before  CPU after   Simulated  Simulated
                                before     after
======  ==========  ==========  =========  =========
tt      186 s       178 s       87.8 ns    84.1 ns
ss      212 s       206 s       105.3 ns   101.4 ns
ff      202 s       186 s       92.6 ns    85.4 ns
======  ==========  ==========  =========  =========

The run folders were ``d-vco-CORNER-before`` and ``d-vco-CORNER-after``. Every figure and every row of the table that the bench writes
came out the same, digit for digit, at the three corners, and no point was
run again. The figures at tt are those of the earlier table above, and at
ss and ff they are:

=====================  ========  ========
Figure                 ss        ff
=====================  ========  ========
f_low_ghz              2.0268    3.5033
f_high_ghz             7.0612    11.3347
overlap_pct            9.109     45.030
kvco_ghz_per_v         3.2088    11.8886
kvco_bottom_ghz_per_v  1.7646    1.8417
kvco_top_ghz_per_v     2.4184    4.5147
lock_band              1         8
lock_vctrl             0.3950    0.3610
power_mw               0.7316    1.5370
=====================  ========  ========

The CPU time fell by 3 to 8 %, about as much as the simulated time. The tt
bench before also took 186 s of CPU time through ``signoff sim`` at a lower
load. The time budget of 15 minutes stays more than three times the slowest
corner (ss, 206 s).

Time step by point
~~~~~~~~~~~~~~~~~~

Every transient ran at a 1 ps step, which the step control nearly always
takes in full (the median step of the tt runs was 1 ps). The slower points
do not need it. The step now follows the period that sizes each transient,
at 128 steps a period, and is held between 1 ps and 2 ps. Points above
about 7.8 GHz keep 1 ps, and band 15 and the window bottom of the slow bands
run at 2 ps.

Two tt decks of the bench, run alone with ``ngspice -b`` at each step, show
how far a step moves a frequency:

=========================  ==========  ==========  ==========  ==========
Point                      0.5 ps      1 ps        1.5 ps      2 ps
=========================  ==========  ==========  ==========  ==========
band 2, 0.15 V (GHz)       5.62374     5.62385     5.62386     5.62377
band 2, 0.55 V (GHz)       7.84391     7.84320     7.84163     7.83981
band 15, 0.15 V (GHz)      --          2.79726     2.79723     2.79723
=========================  ==========  ==========  ==========  ==========

Band 15 at 3 ps and 4 ps gave 2.79718 and 2.79710 GHz. The error grows
fastest at the window top, where the edges are steepest, and 1.5 ps there
(85 steps a period) already moves the frequency by 0.02 %, hence the floor of
128 steps a period.

The bench before (commit f305248) and after were run at tt with
``signoff sim signoff/niara.toml vco --corner tt --out OUT`` under
``/usr/bin/time``, with the machine at a load average of about 40. At ss,
the bench after was run the same way and is compared with the CI run of
commit 23d3aa5, whose leaves are the same.

=====================  ==========  ==========  ==========  ==========
Figure                 tt before   tt after    ss before   ss after
=====================  ==========  ==========  ==========  ==========
f_low_ghz              2.7973      2.7972      2.0268      2.0268
f_high_ghz             9.1941      9.1941      7.0612      7.0609
overlap_pct            24.525      24.525      9.109       9.106
kvco_ghz_per_v         6.7345      6.7332      3.2088      3.2084
kvco_bottom_ghz_per_v  1.7477      1.7476      1.7646      1.7641
kvco_top_ghz_per_v     3.4096      3.4094      2.4184      2.4196
lock_band              4           4           1           1
lock_vctrl             0.3797      0.3797      0.3950      0.3951
power_mw               1.0795      1.0795      0.7316      0.7316
CPU time               151 s       123 s       180 s (CI)  130 s
=====================  ==========  ==========  ==========  ==========

The same points were run (45 at tt, 42 at ss), none of them twice. Point
by point, the frequencies moved by -0.013 % to +0.002 % at tt and by
-0.012 % to -0.001 % at ss, within the 0.020 % that bounds the error of the
1 ps step, and the ring power by 0.016 % at most. Every figure moved by less
than its tolerance in the table of the first sizing round, the largest
being ``kvco_top_ghz_per_v`` at ss (0.0012 GHz/V against 0.0070). The CPU
time at tt fell by 19 %. The ss time before is that of the two-core CI run,
which ran under other load, so only the tt pair is a like-for-like measure.
The time budget of 15 minutes stays more than three times the slowest
corner.

Step limits from the cycle
--------------------------

Every frequency figure is an average over four whole periods of the ring, so
each point now runs at 50 points a period of its own ring. The step limit is
the point's guessed period over 55, because the guesses run up to 9 % long
(the middle points, whose period is interpolated across the S-shaped curve).
Band 15 has no slower band to guess from, and its first point starts from
1.5 GHz, so its limit is held at or below that of 7.5 GHz, which lies above
the top of band 15 at every corner (6.04 GHz at ff). The bench prints the
fewest steps that any point took over its measured period, and the retry
guard's restart count as ``retry_guard_restarts``. A point whose transient
stops fails the bench. The rerun twice as long of a point that ended with
too few periods stays, because it sizes the run length and keeps the step.
No point was run again in the runs below.

======  ============================  ==================================================
Run     Step limit                    Reason
======  ============================  ==================================================
Before  guess / 128, 1 ps to 2 ps     128 steps a period, 0.02 % on the frequency
After   guess / 55, 1.6 ps to 9.0 ps  50 points a period of a guess up to 9 % long
======  ============================  ==================================================

Before, the 1 ps floor gave the points above 7.8 GHz fewer than 128 steps a
period (88 at the top of band 0 at ff). After, the limits ran from 1.6 ps to
5.2 ps at ff, 2.0 ps to 6.5 ps at tt and 2.6 ps to 9.0 ps at ss.

The runs were ``signoff sim signoff/niara.toml vco --corner CORNER --out
build/work/RUN`` under ``/usr/bin/time -f "%U %S"``, before on commit 1c69e6b
and after on commit c1d230e, one at a time on the 8-core AMD EPYC (``lscpu``)
of the shared machine. CPU time is user plus system time. Time points are the
rows of the transients' wrdata files, which hold every accepted point.

=====================  ==========  ==========  ==========  ==========
Figure                 ff before   ff after    tt after    ss after
=====================  ==========  ==========  ==========  ==========
f_low_ghz              3.5038      3.5043      2.7972      2.0267
f_high_ghz             11.3347     11.3303     9.1898      7.0568
overlap_pct            45.024      44.902      24.447      9.079
kvco_ghz_per_v         11.8847     11.8459     7.7232      3.2013
kvco_bottom_ghz_per_v  1.8384      1.8191      1.8531      1.7590
kvco_top_ghz_per_v     4.5174      4.5174      3.6487      2.4161
lock_band              8           8           3           1
lock_vctrl             0.3610      0.3610      0.3201      0.3961
power_mw               1.5369      1.5365      1.0005      0.7320
retry_guard_restarts   0           0           0           0
Fewest steps a period  88.2        50.5        52.7        52.7
Transients             53          53          45          42
Time points            59,525      27,888      24,002      22,997
CPU time               58.3 s      45.4 s      32.2 s      43.3 s
=====================  ==========  ==========  ==========  ==========

At tt the bench's lock point moved from band 4 (0.380 V, 6.73 GHz/V in the
CI run of commit 9ac6d1a) to band 3 (0.3201 V, 7.72 GHz/V). Both bands are
lock candidates there, and the bench takes the one whose 6.0 GHz point lies
nearest mid-window, a choice that the small frequency shifts of the 50-point
limit turned. The loop and model benches
take their lock band from their own search (band 4 at tt in the CI run of
commit c7ed6f1), so only this bench's ``kvco_ghz_per_v`` and ``power_mw``
moved with it.

Every row is met at the three corners. At ff the time points fell by 53 %
but the CPU time only by 22 %, because each of the 19 ngspice runs also loads
the kit and the cells. The fewest steps a period of the run before come from its
table and decks, because that bench did not print them. The bench uses 45 s of its 15-minute budget at the
slowest corner, ff.

Point by point at ff, the frequencies moved by -0.068 % to +0.115 %, against
0.02 % for the step before. The window bottom runs fast (+0.09 % to +0.11 %)
and the window top slow (-0.04 % to -0.06 %), so the figures that take the
difference of two near frequencies move most. ``kvco_bottom_ghz_per_v`` fell
by 1.0 %, because the 133 MHz between the two lowest points of band 8 lost
1.4 MHz. ``overlap_pct`` fell by 0.12 points, because the bottom of band 0
rose by 0.09 % and the top of band 1 fell by 0.04 %. The ring power moved by
0.04 % at most. The tt and ss columns have no run before to compare with.

K_vco along the window
----------------------

The control footer is in weak inversion at the bottom of the window, so the
tuning curve is S-shaped. The table gives K_vco/f of the lock band between
adjacent points, by the middle of each interval, from the tables of the
corner runs under Results (bands 3, 0 and 8 at tt, ss and ff).

======  ======  ======  ======  ======  ======  ======
Corner  0.18 V  0.25 V  0.32 V  0.38 V  0.45 V  0.52 V
======  ======  ======  ======  ======  ======  ======
tt      0.45/V  1.24/V  1.62/V  1.37/V  0.93/V  0.60/V
ss      0.48/V  0.90/V  1.07/V  0.94/V  0.70/V  0.50/V
ff      0.40/V  1.56/V  2.09/V  1.65/V  1.02/V  0.60/V
======  ======  ======  ======  ======  ======  ======

At ss the points sit slightly lower, because the window ends at 0.515 V. In
lock the band search leaves ``vctrl`` near mid-window, where K_vco is near its
peak. The loop is sized from the measured lock-point slope, which is 0.96
f_vco per volt at ss, 1.40 at tt and 1.97 at ff.

Design failures
---------------

Control footer off at the window bottom
    Checked before sizing, an lvt control footer carries 13 nA a fin at
    0.15 V at tt and 3 nA at ff and -40 °C, so the oscillator had no gain
    there. It is slvt now, which
    gives 56 nA a fin at ff and -40 °C. K_vco still falls to 0.4 f_vco per
    volt at the bottom at ff and to 0.13 at slow and cold. This is not fixed.
    It is harmless while lock sits mid-window, but you should not park
    ``vctrl`` at the window bottom.

Band 0 too fast and the ss seam open
    Rvt inverters were chosen over lvt first, because they run about 0.75
    times as fast at every corner for the same capacitance. With a latch half
    the inverter and a fixed footer 1.5 times the control footer, band 0
    still ran at 9.5 to 11.7 GHz at tt, the seam between bands 0 and 1 was
    1.9 % open at ss, and the slowest band stayed at 4.28 GHz at ff. The
    latch is 0.75 of the inverter now, which lowers band 0 with device
    capacitance that ``cscale`` does not move. The fixed footer was cut to
    36 fins against 32 on ``vctrl``, which raised the ss tuning range to
    22 %. The unit capacitor was then reduced by a quarter, for a 9 % worst
    seam at ss.

Floor above 4.0 GHz at ff and 125 °C
    The bench first fed the footer from an ideal 20 µA into a one-fin slvt
    diode, held constant over corners. The IP feeds it from the constant-gm
    unit current, which follows absolute temperature and 1/R, and the
    one-fin diode in strong inversion turned that into a gate voltage of
    0.429 V at ff and -40 °C and 0.579 V at ff and 125 °C. There the fixed
    footer alone held band 15 at 4.14 GHz with ``vctrl`` at 0 V, and at
    4.184 GHz at the window bottom, so NI = 16 could not be reached (bench
    on the IP's chain, commit 2425f52). Cutting the fixed footer, or the
    ring bias current, lowered the floor but raised K_vco at every corner
    (tt 7.3 to 11.6 GHz/V at 12 of 20 bias fins, in trial decks built as
    the model's ring decks and not kept), and a fixed gate voltage ran too fast at ff and -40 °C, because
    the ff footer carries more current at the same voltage. The diode is
    now four rvt fins in weak inversion (see Footer bias), which gives
    3.577 GHz at ff and 125 °C and leaves ff and -40 °C as it was
    (3.512 GHz, commit 151b828).

Binary switches not binary
    The first bank model scaled bits 1 to 3 with ``m=`` on the instance.
    Band 8 then ran faster than band 7, because the switch did not grow with
    its capacitor (see the note under Devices). Every switch now has its own
    fin count.

K_vco spread over corners
    K_vco at the lock point is 3.7 times higher at ff than at ss, and twice
    the planned 0.4 to 0.5 f_vco per volt at tt. Degenerating the control
    footer with a resistor was tried to flatten it. The ratio of mid-window
    slopes moved only from 2.8 to 2.7, and the ss seam fell to about 5 %,
    so the resistor was left out. Weak-inversion bias current partly offsets the
    spread, because I·R is 1.34 at 125 °C and 0.78 at -40 °C.
    The footer bias of commit 151b828 (below) raised the lock-point slope
    at tt and ss, and the spread fell to 2.1 times.

Bench run time
    The first bench swept nine points with a 0.3 ns start-up skip and ran
    6.6 minutes at tt. It was cut to seven points, one skipped period and
    four averaged, which still took 7.5 minutes of CPU at tt. The ring had
    not settled after one period (see the next entry), and the bench was
    resized as described under Bench sizing.

Frequency set by the run length
    From the initial condition, two of the three tail nodes start at 0 V
    and charge to their running level (0.13 V in band 0 at the window
    bottom at tt) over about four periods, and the ring runs fast
    meanwhile. In band 0 at the window bottom at tt, the second period was
    0.93 % shorter than the sixteenth, the third 0.23 % and the fifth
    0.03 %. The earlier bench averaged every whole period after the first up
    to the end of a transient whose length came from the band before, so a
    frequency moved with the run length. Against the reference run under
    Bench sizing, it was up to 0.17 % high at tt. The bench now skips four
    periods and averages exactly four. Presetting the tail nodes to their
    running level let bands 8 and 15 settle within two periods, but in
    band 0 the mean of the third to sixth periods was still 0.04 % off, so
    the preset was left out. These period figures come from a diagnostic
    edit of the bench (not committed) that ran band 0 at both window ends,
    band 8 mid-window and band 15 at the bottom for 16 periods each, with
    and without the preset, at tt
    (``signoff sim signoff/niara.toml vco --corner tt -j 1 --out build/work/size-vco-diag``).

Open points
-----------

The divider must divide 10 % above ``f_high_ghz`` at ff, which is 12.5 GHz.
Phase noise has not been estimated yet. The ring power is 1.08 mW at
6.0 GHz at tt, well inside its 4 mW share, so it can be scaled up if the
jitter estimate needs it.
