Loop model
==========

The loop model (``niara/model.py``) follows the loop edge by edge. It is
fitted at each corner to transistor runs of the oscillator, the pumps, the
detector and the divider (``niara/model_fit.py``), and it carries the rows
that the specification gives to the model: cold start, tracking bandwidth,
phase margin, jitter and the fractional spur. The loop bench compares it with
the transistor settling run for the agreement row.

Model
-----

The model holds the filter state (``vctrl`` and the C1 node), the oscillator
phase counted in periods since the last divider boundary, and the state of
the phase detector. Between two events every current is constant, so each
quantity follows in closed form:

- The filter's total charge rises as I t, and the voltage across R relaxes
  with tau = R C1 C2 / (C1 + C2) towards I R C1 / (C1 + C2). ``vctrl`` and its
  integral over a span are exact.
- The oscillator frequency is taken from the band's tuning curve, linear in
  ``vctrl`` about the start of the span. A span in which ``vctrl`` would move
  more than 2 mV is split, so the curve's bend costs nothing measurable.
- The divider boundary falls when the phase reaches the ratio in force. It
  is found by Newton steps on the closed-form phase. The divider's output
  edge follows the boundary by the fitted divider delay. A new ratio counts
  from the next divider period, as the retimed ``p[4:0]`` of the divider does.

The events are the reference edges, the divider edges, the end of the
detector's reset and the end of its window.

The detector is a tri-state PFD. ``up`` rises at a reference edge and ``dn``
at a divider edge, and both fall t_rst after the later of the two. The
window opens at the first edge and closes Δt later. Both tracking pulses end
at the window, so the net tracking charge of a cycle follows the error up to
Δt and stops there. The leading pulse alone is cut at Δt - t_rst, which is
the clip point that sets ``clip``. ``near`` is set when the error is within
W_lock. Both flags change at the reset and hold until the next one.

The chain part of the window (Δt - t_rst) is a replica of the ring, so the
model scales it with the oscillator period from the point where the detector
was measured. W_lock is kept at its measured value.

The acquisition pump carries four times the tracking current on the
unclipped ``up`` and ``dn``. Both pumps take their up and down currents from
the pump fit at the present ``vctrl`` and pump code. The parked leakage of
the whole pump set flows at all times. In every cycle that the window does
not clip, the tracking pump's up and down pulses run together for t_rst,
and the fitted net charge of that overlap (``lock_charge``) is added to
``vctrl`` at the reset. The acquisition pump's own short-pulse charge is not
fitted and is left out. With ``preset`` high, ``vctrl`` and the
C1 node are held at ``vpreset`` (or the second level) and no pump acts.

Interface
~~~~~~~~~

=====================  ===================================================================
Name                   Use
=====================  ===================================================================
``LoopFit``            Everything fitted at one corner, with ``frequency(band, vctrl)``,
                       ``gain``, ``pump``, ``pump_scale(code)``, ``window`` and
                       ``to_json``/``from_json`` for a child process
``Loop``               The event model: ``set_controls`` applies the logic's outputs,
                       ``next_edge`` returns the next ``("ref" | "div", time)``, ``flags``
                       holds (clip, near, time) of the last finished cycle
``Mash111``            The modulator as ``rtl/mash111.sv`` builds it, dither included
``cycles``             A run of many reference cycles in one mode, with the phase error,
                       ``vctrl`` and the output phase per cycle, and optional seeded noise
``linear``             Open and closed loop of the tracking loop at a lock point:
                       ``bandwidth_hz``, ``crossover_hz`` and ``phase_margin_deg``
``LockDetect``         The integer-mode lock flag and ``acq_en`` as the logic clocks them,
                       for ``cycles(lock=...)``
=====================  ===================================================================

Bands without a measured row take the period interpolated linearly in the
band code between bands 0 and 15, because the binary-weighted band bank adds
capacitance in proportion to the code. A band with a local row is corrected
onto its measured points.

Linear loop
~~~~~~~~~~~

The tracking loop's open-loop gain is

    G(s) = g I_trk Z(s) K_vco / (N s) exp(-s (T_ref/2 + t_div))

with Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s tau)), I_trk the mean of the
fitted up and down currents at the lock point and code, and K_vco the slope
of the fitted tuning curve there. The detector gain g is the share of cycles
whose modulator error lies inside the net-charge clip (Δt in periods), from
16384 cycles of ``Mash111`` with dither on, and 1 in integer mode. The bench
also prints g at the leading pulse's clip point (Δt - t_rst). The bandwidth
is the closed-loop -3 dB frequency of G/(1 + G).

Fit
---

``model_fit.measure`` runs these decks at the bench's corner, from
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and fails on any run that does
not give its figure.

==============  =====================================================================
Part            Deck
==============  =====================================================================
bias            Operating point of ``bias`` and ``ring_bias``, with the second preset
                level where the bias has one
pump            DC sweep from 0.15 V to vdd - 0.15 V of a tracking pump with ``up``
                held on (at every code where the pump DAC exists), one with ``dn``
                held on, and the parked pump set with the open preset switch
filter          R, C1 and C2 read from ``loop_filter`` in the netlist, times rscale or
                cscale from the header
oscillator      Loaded rings of bands 0 and 15 at 0.15 V, both preset levels and
                vdd - 0.15 V, then two points 12 mV either side of each case's lock
                point, once more around a lock point that lies over 6 mV off the row's
                middle
detector        One transient of the PFD at the 6.0 GHz lock point: a warm-up launch,
                an aligned cycle (t_rst), and ±400 ps (Δt, W_lock), 1 ns a cycle
divider         The divider at ratio 13 on the loaded oscillator at the 6.0 GHz lock point
lock charge     One transient of the tracking pump at the settling case's code, its
                output held at the case's ``vctrl``, with ``up`` and ``dn`` pulsed
                together from one source at 15, 25, 35, 45 and 60 ps
==============  =====================================================================

Each ring in an oscillator deck has its own ``bias`` and ``ring_bias``, with
the loads it has in the IP. A deck runs until its slowest expected ring has
made 4.3 periods after 0.4 ns, and once more to 3.2 ns if a ring still makes
fewer than four edges. Band 0 is expected no slower than 4.5 GHz. Band 15
runs after it and is expected at 0.33 of band 0 at the same ``vctrl`` (0.42
to 0.43 at tt), which leaves room for the larger bank at ss. The detector run
ends 0.75 ns after its last reference edge, once the last flag clock has
fallen, and the divider's edges are counted from 0.4 ns.

W_lock is read from the long steps: ``near`` is set when the flag clock falls
(t_rst and the flag gates after the later edge) before ``lock_late`` falls
(two chain stages after the first edge). The leaves
are placed by port name, so a port added to a leaf stops the fit with its
name in place of a silent miswiring.

Model bench
-----------

Run it at one corner with
``signoff sim signoff/niara.toml model --corner tt -j 1 --out build/work/model-model-tt``.
It prints one line for each case, then the figures.

============================  ==========================================================================
Figure                        Meaning
============================  ==========================================================================
``bw_mhz``                    Bandwidth over 16 + 1/256, 20 + 1/64, 23 + 255/256 and 24. The lowest case is
                              taken if lowest/1 MHz is below 4 MHz/highest, else the highest, so a case
                              outside either limit fails the row. The line names the case.
``crossover_mhz``             Open-loop crossover of the same case
``pm_deg``                    Lowest phase margin over the cases
``spur_dbc``                  Worst fractional spur over the fractions below, dither on
``coldstart_us``              Slowest cold-start lock over ``niara.coldstart``'s cases for the corner
``jitter_ps``                 Jitter estimate of ``niara.noise`` at 20 + 1/64
``clip_over_tvco``            Clip point Δt - t_rst over T_vco at 6.0 GHz
``acq_pm_deg``                Lowest phase margin of the acquisition loop over the four cases
``acq_crossover_mhz``         Open-loop crossover of the acquisition loop in the same case
``hold_ps``                   Largest 8-cycle mean \|phase error\| of the settling case over 200 cycles,
                              from the settle cycle on
``hold_peak_cycle``           Last cycle of the window that gives ``hold_ps``
``lock_charge_fc``            Tracking pump's net charge a cycle with both pulses t_rst wide
``lock_offset_ps``            Static phase error that this charge sets, -q / I_trk
============================  ==========================================================================

The spur runs ``cycles`` at NI = 20 for the fractions 1/256, 1/128, 1/64,
1/16, 1/4, 1/3, 1/2, 1 - 1/256 and 16/65536, each for 1024 cycles to settle
and 8192 to measure, with the fitted mismatch and leakage. The output phase
is sampled at every reference edge, detrended and Hann-windowed. A phase
tone of beta radians peak makes two sidebands of beta/2 against the carrier,
so a spur is 20 log10(beta/2) dBc. The first eight harmonics of the fraction,
folded into half the reference, are searched, and each takes the largest of
its bin and the two beside it. Spurs closer to the carrier than two bins
(30.5 kHz) are not resolved.

When ``niara.coldstart`` or ``niara.noise`` cannot be imported or fails, its
figure is not printed, so its row fails.

Agreement
---------

The loop bench measures the pump, bias and detector as the model bench does
and takes the settling run's own oscillator table and divider delay. The
model then runs the settling run's case: the same band and start ``vctrl``,
the run's first phase error (50 ps, the reference leading), the acquisition
pump on from the first edge and off at the reference edge where the run's
``acq_en`` fell. ``agreement_pct`` is the largest difference between the
model's and the run's phase error over the run's 40 cycles, in percent of
50 ps. A loop gain off by a factor of two moves the settling of the step by
about a third of the step within the first ten cycles
(``tests/test_model.py``), so that error cannot pass the 20 % of the row.

The settling run is not the whole loop on transistors: it closes the
transistor detector, pumps, filter and bias around a behavioural oscillator
and divider fitted at the corner.

Hold and acquisition
--------------------

The settling run ends after 40 cycles, while the tracking loop's slow mode
(about R C1) still moves the phase error after the acquisition pump turns
off. The model bench therefore runs the settling run's case for 200
cycles. The band and start ``vctrl`` are the lock point that lies nearest
mid-window, as the loop bench's search picks it, the pump code is the
calibration's for that band at N = 24, and the reference starts 50 ps ahead.
Both pumps are on from the first edge. The acquisition pump goes off when
the logic's lock flag rises, by ``LockDetect``, which follows
``rtl/lock_detect.sv`` in integer mode and the sequencer's output register:

- Each rising reference edge takes ``near`` and ``clip`` of the cycle two
  edges back, because both pass two flops clocked on the falling edge.
- Sixteen ``near`` cycles in a row set the detector's lock on the edge that
  sees the sixteenth, and the sequencer drops ``acq_en`` and raises ``lock``
  one edge later.
- For 128 cycles after lock only a clip counts as a miss, then every cycle
  out of ``near`` does. Four misses in the last sixteen cycles clear lock,
  and ``acq_en`` rises again.

``tests/test_model_hold.py`` runs ``rtl/lock_detect.sv`` in Icarus on 575
cycles of ``near`` and ``clip`` that lock and lose lock four times each, and
requires the same lock after every edge from ``LockDetect``. At tt the model
raises the flag at cycle 24, as the loop bench's settling run at tt does
(``flag_cycles`` = 24).

``hold_ps`` is the largest 8-cycle mean of \|phase error\| over the windows
that start at the settle cycle or later, up to cycle 200. The settle cycle is
counted by ``niara.loop_measure.settle_cycles`` over the first 40 cycles, the
settling run's length. A case that has not settled by then prints no
``hold_ps``, so its row fails. The row ``model_hold`` holds it at 20 ps, the
settle limit, at every corner.

The tracking pump's short-pulse charge comes from its own deck (table of
the fit). Both inputs are driven from one PWL source through matched RC and
two-inverter drivers, and the charge of each pulse pair is the charge into
the held output less the idle current, as the pump bench takes it. The
charge at t_rst is interpolated between the pulsed widths, because it does
not follow a straight line in the width. Every model run of the bench takes
this one charge, including the cases at other codes and lock points. The deck runs at the 0.833 ps
timing limit (Step limits from the cycle). At 2 ps the charges, a few hundredths of a fC, moved by up
to half their value.

The acquisition loop is the linear loop with detector gain g + 4, since the
acquisition pump carries four tracking currents and has no window. It is
taken at each of the four cases with the case's code, and the row
``model_acq_margin`` holds its lowest phase margin at 45 deg at every
corner.

The model bench ran at each corner before (commit 7889d16) and after this
change (commit c1a87b1) with
``signoff sim signoff/niara.toml model --corner CORNER --out OUT``, two
corners at a time:

=====================  ========  ========  ========  ========  ========  ========
Figure                 tt        tt        ss        ss        ff        ff
                       before    after     before    after     before    after
=====================  ========  ========  ========  ========  ========  ========
bw_mhz                 2.5926    2.5926    2.6969    2.6969    3.1033    3.1033
crossover_mhz          1.7494    1.7494    1.7816    1.7816    2.0826    2.0826
pm_deg                 60.80     60.80     63.55     63.55     57.64     57.64
spur_dbc               -59.72    -60.11    -61.38    -58.19    -54.98    -54.73
coldstart_us           10.170    10.170    12.286    12.294    10.582    10.578
jitter_ps              2.721     2.721     3.012     3.012     2.503     2.503
clip_over_tvco         1.5712    1.5712    1.5550    1.5550    1.5844    1.5844
w_lock_ps              29.31     29.31     24.05     24.05     32.60     32.60
acq_pm_deg                       49.56               42.55               53.08
acq_crossover_mhz                7.2609              6.9265              8.7891
hold_ps                          12.17               8.47                14.22
hold_peak_cycle                  71                  24                  59
lock_charge_fc                   0.0128              -0.0592             0.0412
lock_offset_ps                   -1.022              3.159               -3.315
CPU-s, command         359.8     359.8     380.9     405.8     392.1     458.7
=====================  ========  ========  ========  ========  ========  ========

The lock charge deck took 18 to 21 CPU-s, and the hold run and the
acquisition loop under 1 CPU-s. The ff run after the change took 66.6 CPU-s
more than the one before, of which the unchanged parts took 47 CPU-s (the
jitter 11, the detector and divider 17), with a load average of 9.5 on the
8 cores. The settling case ran at band 4 and code 5
at tt, band 1 and code 8 at ss (the loop bench's calibration gave code 7
there), and band 9 and code 5 at ff. Its flag rose at cycle 24, 26 and 22.

The hold peaks at cycle 71 (tt) and 59 (ff), 47 and 37 cycles after the
acquisition pump turns off. At ss the error after the switch stays under the
error at the switch, so the largest window ends at cycle 24. At ff the model
trails the transistor settling run, which the design review (finding LM-1)
gives at -7.6 ps at cycle 22 and -17.2 ps at cycle 36, against -4.6 and
-10.7 ps in the model. The ff ``hold_ps`` of 14.2 ps may therefore read
about 6 ps low.

The lock charge moves the spur and cold-start figures, because every model
run now carries it. At ss the charge of -0.059 fC sets a static offset of
+3.2 ps, and the worst spur rises from -61.4 to -58.2 dBc at 16/65536.

The acquisition loop misses 45 deg at ss (42.6 deg at 20 + 1/64, crossover
6.93 MHz). It meets 45 deg at tt (49.6 deg) and ff (53.1 deg). The loop
filter and the pump are unchanged, so ``model_acq_margin`` fails at ss.

Long settling run
-----------------

The loop bench's settling run ends at cycle 40, while the model's hold at
ff peaks in the window that ends at cycle 59. The long form of the loop
bench carries the same settling run on to cycle 100 so that the transistor
detector, pumps, filter and bias can be seen through the peak. It runs
outside CI. Start it with::

    make loop-hold                 # ff
    make loop-hold CORNER=tt

which runs ``NIARA_LOOP_FORM=long signoff sim signoff/niara.toml loop``
into ``build/work/loop-hold-CORNER`` (``--long`` selects the same form when
you run ``benches/loop.py`` by hand). The set-up is the one of the CI form:
the lock point search, the calibration's pump code, the oscillator table,
the divider delay, the rest point with the behavioural divider and the
model's block figures. The settling deck is the CI deck with 100 reference
edges in place of 40 (``settle_long.sp``), and the lock run is left out.

The bench prints the run's phase error by cycle, the model's on the same
case and the two side by side from the acquisition pump's switch on. The
model runs as it does for ``agreement_pct``, so the acquisition pump goes
off at the reference edge where the run's ``acq_en`` fell.

===============================  =========================================================
Figure                           Meaning
===============================  =========================================================
``flag_cycles``                  reference cycles until ``lock`` rises
``acq_off_cycle``                reference cycles until ``acq_en`` falls
``long_settle_cycles``           settle cycle of the run, over its first 40 cycles
``long_hold_ps``                 largest 8-cycle mean \|phase error\| of the run, windows
                                 from the settle cycle to cycle 100
``long_hold_peak_cycle``         cycle that ends that window
``long_model_hold_ps``           the same for the model on the loop bench's fit
``long_model_hold_peak_cycle``   cycle that ends the model's window
``agreement_pct``                largest difference of model and run over 100 cycles, in
                                 percent of 50 ps
===============================  =========================================================

The hold is counted as ``hold_ps`` is counted (``hold_window`` in
``benches/loop.py``, which the model bench uses too), but up to cycle 100
and not 200. Note that ``long_model_hold_ps`` is not the model bench's
``hold_ps``: the model bench fits its own oscillator rows and switches the
acquisition pump at the lock rule's flag, while the long form takes the
loop bench's table and the run's own switch. ``signoff sim`` checks the
loop bench's rows against what this form prints, so ``flag_cycles`` and
``agreement_pct`` are judged on their rows, and the rows whose figures come
from the lock run have no figure and fail. ``tests/test_loop_long.py``
checks the hold window and the report on a synthetic run drawn from the
model.

The CI form's settling and probe decks were built from the same inputs
before and after this form was added and are the same text. The CI form
was not rerun.

The long form ran once at ff on commit ab8302e with
``NIARA_LOOP_FORM=long signoff sim signoff/niara.toml loop --corner ff --out OUT``
under ``/usr/bin/time``, with other simulations on the machine (load
average 3 to 14 on the 8 cores). It took 41.9 CPU-minutes (2497 s user, 17
s system) and 40.8 minutes of wall time, of which the settling deck took
2289 s for 142,011 points (16.1 ms a point). The case is band 9 at
0.37745 V with pump code 5, the band and code of the model bench's settling
case at ff. ``lock`` rose and ``acq_en`` fell at cycle 22.

=========================  ==========  ==========================  ================
Figure                     Run         Model, loop bench's fit     Model bench
=========================  ==========  ==========================  ================
settle cycle               9           9
largest 8-cycle mean (ps)  19.32       14.31                       14.22 (200 cyc.)
window ends at cycle       51          57                          59
largest \|error\| (ps)     20.0 (51)   14.4 (53)
error at cycle 100 (ps)    -10.1       -6.0
=========================  ==========  ==========================  ================

``agreement_pct`` over the 100 cycles is 12.17, against 20 on its row. The
tail of the two phase errors (ps, the reference leading):

=====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Cycle  22     30     36     40     45     51     55     60     70     80     90     100
=====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Run    -8.7   -12.3  -16.5  -18.1  -19.2  -20.0  -19.2  -19.2  -17.2  -15.5  -11.2  -10.1
Model  -5.2   -7.6   -10.9  -12.4  -13.7  -14.3  -14.3  -14.0  -12.5  -10.4  -8.1   -6.0
=====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

The run follows the model's shape, a slow swing after the acquisition pump
turns off that peaks near cycle 51 and decays by cycle 100, but it lies 3
to 6 ps further from zero over the whole tail. Its hold of 19.32 ps is
0.68 ps under the 20 ps settle limit and 5.1 ps over the model bench's
``hold_ps``, close to the 6 ps by which the ff ``hold_ps`` was judged to
read low. The run's phase error moves in steps of about 1 ps (it holds
-19.2 ps for nine cycles), so its figures are good to about a picosecond.

That run had the four acquisition copies and the pumps' old steering. The
same command on commit 77e538e, with the steering that makes before it
breaks and the one-leaf acquisition pump, took 39.0 CPU-minutes beside a
six-core CI run (142,093 points in 2,894 s for the settling deck). The lock
flag rose and ``acq_en`` fell at cycle 22, the run settled at cycle 10, and
its hold is 14.54 ps in the window ending at cycle 58, against 14.52 ps at
cycle 57 for the model on the loop bench's fit. ``agreement_pct`` over the
100 cycles is 6.38.

=====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Cycle  22     30     36     40     45     51     58     60     70     80     90     100
=====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Run    -5.2   -7.7   -11.1  -11.2  -14.5  -14.5  -14.5  -14.5  -12.3  -8.7   -6.9   -4.9
Model  -5.3   -7.7   -11.0  -12.6  -13.9  -14.5  -14.4  -14.2  -12.7  -10.6  -8.3   -6.1
=====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

With the lock charge cut, the model on the run's own fit and switch now
follows the transistors through the peak. The model bench's ``hold_ps`` at
ff in the CI run of the same commit reads 10.08 ps, 4.5 ps under the run,
because that bench fits its own oscillator rows and switches the
acquisition pump by the lock rule, and that difference was not traced.

Acquisition branch and hand-over
--------------------------------

Two changes keep the phase error from walking after the acquisition pump
turns off, and keep the acquisition loop's phase margin at 45 deg with both
pumps on.

The loop filter has an acquisition branch (``loop_filter_acq``), placed in
the analog top beside ``loop_filter``. While ``acq_en`` is high, R3 and C3
sit from ``vctrl`` to ground beside R and C1:

=========  ==============  ===================================================
Part       Value           Purpose
=========  ==============  ===================================================
R3         7.6k·rscale     with the switch, three times R
N3, N4     16 fins each    switch, 0.33k (ff) to 0.76k (ss) at 0.35 V
C3         30p·cscale      0.3 C1, keeps its share of the charge when the
                           switch opens
R4         10 MΩ           keeper, holds C3 at ``vctrl`` while the switch is
                           open, so that it joins with no step
N7, N8     8 fins each     preset of C3 to ``vpreset`` with C1
=========  ==============  ===================================================

The branch lowers the filter's resistance at the acquisition crossover
(about 6 MHz), where the five tracking currents put it, and moves the C2
pole up with it. The model takes the branch as designed, as it takes the
acquisition pump's ratio: ``acq_branch_r`` = 3 and ``acq_branch_c`` = 0.3 of
the fit's R and C1, so that they follow rscale and cscale.
``tests/test_model.py`` checks both against the two leaf descriptions. While
``acq`` is on, ``Loop`` steps the filter with the branch (``BranchFilter``,
closed form in the eigenvectors of the three-node network) and carries the
C3 node. ``linear`` joins the branch when its gain exceeds 1, that is when
the acquisition pump is counted in, or when ``acquisition=True`` is given.

The sequencer hands the acquisition pump over in steps (logic notes, Pump
hand-over). ``LockDetect`` pulses ``acq`` on the same cycles, and
``cycles(acq_until=...)``, which the loop bench's agreement and long run use,
follows the hand-over from the ``acq_en`` fall that it is given.

Each attempt below ran the model bench's hold case (``hold_run``: 50 ps
ahead, the calibration's code with no floor, 200 cycles, the logic's lock
rule) on saved fits: tt, ss and ff from the CI run of commit 23d3aa5, and
the passive crossings from the unchanged model bench on commit f305248
(``--corner ss --at rscale=0.8 --at cscale=0.8`` and ``--corner ff --at
rscale=1.2 --at cscale=1.2``). The codes were 5, 8, 2, 11 and 0. Figures are
``hold_ps`` in ps, then the lowest acquisition phase margin over the four
bandwidth cases in degrees.

=================================  =====  =====  =====  ======  =======  =============================
Attempt                            tt     ss     ff     ss low  ff high  Margin (tt ss ff low high)
=================================  =====  =====  =====  ======  =======  =============================
switch at lock (as built)          10.33  9.64   13.72  11.87   8.49     49.6 42.5 57.4 53.2 44.8
R × 0.7 while ``acq_en`` is high   14.94  13.79  19.33  15.40   10.17    59.6 55.1 61.3 60.4 56.8
R × 0.45 while ``acq_en`` is high  21.06  19.23  26.18  20.77   15.37    59.5 62.3 53.1 55.7 62.3
``acq_en`` held 16 cycles longer   7.78   9.31   8.70   8.47    8.49     as built
``acq_en`` held 48 cycles longer   6.95   9.31   5.85   6.52    8.49     as built
hand-over in steps                 6.95   9.31   6.13   6.52    8.49     as built
R3 and C3 branch                   11.15  10.14  14.65  12.45   6.61     59.6 53.7 63.9 61.7 55.7
branch and hand-over (kept)        5.55   5.66   7.43   5.88    4.83     59.6 53.7 63.9 61.7 55.7
=================================  =====  =====  =====  ======  =======  =============================

A lower R in acquisition fixes the margin but makes the walk worse. The
charge that acquisition leaves on C1 for a given phase correction grows as
the proportional path shrinks, and the tracking pump must take it back.
Holding ``acq_en`` longer works, but the loop bench's 40-cycle settling run
needs ``acq_en`` to fall inside it, after the flag at cycle 22 to 28. The
steps keep that fall and take the charge off over the next 64 cycles. The
branch then adds the margin, and C3 carries its share of the charge away.

With the kept pair, the error no longer walks after the switch. Below, the
first figure is the \|phase error\| at the first cycle with ``acq_en`` low
and the second the largest 8-cycle mean after it, with the cycle that ends
its window:

==========================  ===============  ===============  ===============  ===============  ===============
Case                        tt               ss               ff               ss low           ff high
==========================  ===============  ===============  ===============  ===============  ===============
switch at lock              5.4, 10.3 (68)   7.2, 9.6 (80)    5.6, 13.7 (60)   4.0, 11.9 (58)   7.4, 6.1 (65)
branch and hand-over        4.9, 5.5 (40)    5.7, 5.5 (132)   5.5, 7.4 (40)    5.5, 5.9 (38)    5.0, 4.6 (32)
==========================  ===============  ===============  ===============  ===============  ===============

The model bench ran with the code of commit 40c654c at a load average of 30 to 70 on the
8 cores. At tt and ss (``signoff sim signoff/niara.toml model --corner
CORNER``) it reached its 30-minute limit in the spur runs, after the rows
below, at 5.0 CPU-minutes each. At ff and the two crossings the bench's own
command (``python3 benches/loop.py --model``) ran with the header and
netlist that signoff had written for the same corner, with no time limit.
The figures before are from the CI run of commit 23d3aa5 (tt, ss, ff) and the
unchanged bench on commit f305248 (crossings).

=====================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
Figure                 tt       tt       ss       ss       ff       ff       ss low   ss low   ff high  ff high
                       before   after    before   after    before   after    before   after    before   after
=====================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
settling case code     5        5        8        8        5        2        11       11       5        0
bw_mhz                 2.593    2.593    2.697    2.697    3.103    2.501    3.073    3.073    4.458    2.425
pm_deg                 60.80    60.8     63.55    63.6     57.64    54.32    57.34    57.34    61.74    63.61
acq_pm_deg             49.56    59.6     42.55    53.7     53.08    63.94    53.24    61.71    32.33    55.74
acq_crossover_mhz      7.261    6.00     6.927    5.97     8.789    5.557    8.682    6.985    9.592    5.485
hold_ps                10.33    5.55     9.64     5.66     10.08    7.28     11.87    5.88     12.30    4.61
hold_peak_cycle        68       40       80       29       55       40       58       38       18       29
lock_offset_ps         0.797    0.80     -0.412   -0.41    0.690    1.374    -0.937   -0.937   1.691    3.977
spur_dbc               -59.38            -61.47            -55.02   -56.54   -56.77   -56.77   -56.21   -55.91
coldstart_us           10.170            12.282            10.582   11.522   11.158   11.158   none     none
jitter_ps              2.721             3.012             2.503    2.802    2.691    2.691    3.067    3.861
CPU-minutes            6.2      5.0      5.8      5.0      7.2      7.8      7.4      7.2      8.0      7.9
=====================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

Every row that the model bench holds is met at tt, ss and ff where it
printed, and ``bw_mhz`` at ff with R and C 20 % high falls from 4.46 to 2.43 MHz, inside
4 MHz, with the calibration at code 0. The code floor's removal moves the
ff figures: code 2 in place of 5 lowers the tracking current, so the
tracking phase margin falls to 54.3 deg and the jitter estimate rises to
2.80 ps at ff and to 3.86 ps at ff with R and C 20 % high, over the 3.5 ps
stretch goal there. The crossing's cold start still locks where cal_fail is
expected in the case 10 % beyond band 15, as before, so it gives no
``coldstart_us``. The figures left blank at tt and ss were not reached.
Their code and tracking loop are unchanged.

The branch and the hand-over have not been run on transistors. The loop
bench at ff (``signoff sim signoff/niara.toml loop --corner ff``) was started
with the code of commit 40c654c and stopped after 33 minutes of wall time, still in its
start and settling runs, which at that load would have needed about two
hours.

Results
-------

The model bench was run at each corner with
``NIARA_LOOP_WORKERS=2 signoff sim signoff/niara.toml model --corner CORNER -j 1 --out build/work/model-model-FOLDER``
with FOLDER tt5 on commit e8b4758, ss2 on commit 02f4087 and ff2 on commit 3b9286e. The ring filter
in the footer bias came in between, and the fit takes it where the netlist has it. Every figure is
from the model, on the schematic fit of that run.

======================  ========  ========  ========  ======================================
Figure                  tt        ss        ff        Case
======================  ========  ========  ========  ======================================
bw_mhz                  2.59      2.69      2.50      highest over the four cases
lowest bandwidth (MHz)  2.27      2.15      2.41      23 + 255/256
pm_deg                  60.8      63.6      54.3      lowest over the four cases
spur_dbc                -59.7     -61.3     -52.6     16/65536 (tt, ss), 1/256 (ff)
coldstart_us            10.35     12.23     10.79     slowest cold start of the corner's cases
clip_over_tvco          1.571     1.552     1.561     at 6.0 GHz
w_lock_ps               29.3      24.0      32.1      narrower side
======================  ========  ========  ========  ======================================

The passive crossings of FL-1 in the design review were run the same way
with ``--corner ss --at rscale=0.8 --at cscale=0.8`` (folder ss-rc08, commit
ec56a49) and ``--corner ff --at rscale=1.2 --at cscale=1.2`` (folder ff-rc12,
commit a590338). The bandwidth over the four cases is 2.87 to 3.07 MHz with
a phase margin of 57.3 deg at the first, and 2.17 to 2.42 MHz with 63.6 deg
at the second, where the calibration chooses code 0 in every case. The
spur is -58.6 and -54.2 dBc. At the ff crossing the cold start printed no
figure, because its case with band 15 set 10 % beyond 4.0 GHz locked where
cal_fail was expected.

W_lock from the edge timing reads up to 6 ps under the detector bench's
stepped figure (30 to 32.5 ps with 2.5 ps steps), most at ss, so the
model's integer-mode lock is judged slightly late.

The loop bench at tt
(``NIARA_LOOP_WORKERS=1 signoff sim signoff/niara.toml loop --corner tt -j 1 --out build/work/model-loop-tt``
on commit 789ba0b, pump code 5) gives ``agreement_pct`` = 1.82. The model's
phase error follows the settling run's within 0.9 ps over all 36 cycles:

=====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  =====  =====
Cycle  0     1     2     3     4     5     6     7     8     9     12     16
=====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  =====  =====
Run    50.4  47.0  42.8  36.8  30.0  24.0  18.5  12.3  6.7   2.6   -6.6   -8.7
Model  50.4  47.6  42.9  37.0  30.6  24.1  17.8  12.1  7.0   2.6   -6.0   -8.8
=====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  =====  =====

Phase errors are in picoseconds, the reference leading.

The full transistor run kept from ``make loop-full`` at tt
(``build/work/loop-full-tt``, 32 cycles, an earlier design with R = 1.5 kOhm,
C2 = 6 pF and no pump code) was compared with
``python3 benches/loop.py --compare-full build/work/loop-full-tt/spec/loop/tt --fit build/work/model-model-tt/spec/model/tt/model_fit.json --table build/work/loop-loop-tt/spec/loop/tt/command.log``.
The fit is that of the first model bench run at tt on the same leaves, with
the lock band's table from the loop bench run of that design. The largest
difference is 4.8 ps, 9.53 % of the step. The model's undershoot reaches
-7.6 ps against -3.6 ps in the full run. This comparison is a record, not a
bench figure, and it was not repeated on the present design because the full
run takes an hour.

Bench sizing
~~~~~~~~~~~~

The bench prints the CPU seconds of its parts, simulators included. At tt,
before the sizing below, ``signoff sim signoff/niara.toml model --corner tt``
of the unchanged bench (run with eight other benches on the machine) took
410 CPU-s:

=====================  =====
Part                   CPU-s
=====================  =====
pump                   5
oscillator rows        75
oscillator at cases    48
detector and divider   122
spur                   20
cold start             15
jitter                 123
whole bench            410
=====================  =====

Most of the bench is transistor runs that are already at the length their
figures need, so the sizing only trims three decks:

- Band 15 rows. The deck ran until a ring at 1.8 GHz would have made 4.3
  periods, 2.79 ns at every corner, while band 15 runs at 2.79 GHz and more
  at tt. It now runs after band 0 and takes 0.33 of band 0's frequency as
  its expectation, 2.37 ns at tt. The band 15 rings hold their period to
  0.01 ps from their first period, so the shorter run moves their
  frequencies by 3 ppm at most, well under the 0.1 MHz they are printed to.
- Detector. The run went on for a whole 1 ns cycle after the last
  reference edge. It now ends 0.75 ns after it, 0.24 ns after the last flag
  clock falls. The shorter run is the same waveform cut short, so t_rst, Δt
  and W_lock are unchanged to the femtosecond.
- Divider. Edges were counted from 1 ns, and the run lasted 1 ns plus 2.3
  divider periods. Counting now starts at 0.4 ns. At tt the delay of the
  first counted edge is within 0.03 ps of the later ones, and the mean moves
  by 0.01 ps.

The loop bench takes the same divider run at ratio 24, so its run is 0.6 ns
shorter too. The old and the new deck of each, from the same netlist at tt,
were run side by side under the same load, with ``ngspice -b`` under
``/usr/bin/time``:

==========================  ========  ========  =========  =========
Deck                        Before    After     Before     After
                            (ns)      (ns)      (CPU-s)    (CPU-s)
==========================  ========  ========  =========  =========
band 15 rows (four rings)   2.79      2.37      44.8       37.7
detector                    4.67      4.42      61.8       57.8
divider at ratio 13         5.98      5.38      41.6       38.4
==========================  ========  ========  =========  =========

That is 14 CPU-s, about 3.5 % of the bench. A divider run at ratio 24 on the
loop bench's deck and on the shared deck gave 68.29 and 68.28 ps, in 81 and
78 CPU-s.

These were not changed, each for its reason:

- The band 0 rows and the rows at the cases. Band 0 rings settle slowly
  (their period still grows by about 0.06 ps over the run), and the case
  rows cut to four edges read up to 25 ppm off their full runs. Cutting
  either would move the slopes at the cases by up to 0.1 %, and the
  bandwidth with them.
- The ISF kick count. The jitter estimate is not yet converged at 20 kicks
  (see the noise notes), so fewer kicks would move the figure down.
- The pump sweep (6 CPU-s), the ``.noise`` points (4 CPU-s in all) and the
  detector's max step. A detector run with a 3 ps max step stopped with
  "timestep too small" at ``vbn_rb``.
- The cold-start cases. The three at every corner reach different bands by
  different search steps, and the two more at ss and ff are the end-band
  cases of DR-3 in the design review.
- The spur's nine fractions. 16/65536 gives the worst spur at tt and ss.

The sized bench was run at each corner on a copy of commit 1fdb400 whose
model bench had ``minutes = 90``, because the first runs, with six model
benches and other work on the machine, passed the 30 minutes and were
stopped. The command was
``signoff sim signoff/niara.toml model --corner CORNER --out OUT`` under
``/usr/bin/time``, three corners at once with other work on the machine.
Every figure at tt is the same as before to the last printed digit, and at
ss and ff every figure matches the last CI run to the digits it gives.

=====================  ==========  ========  ========  ========
Figure                 tt before   tt        ss        ff
=====================  ==========  ========  ========  ========
bw_mhz                 2.5926      2.5926    2.6969    3.1033
crossover_mhz          1.7494      1.7494    1.7816    2.0826
pm_deg                 60.80       60.80     63.55     57.64
spur_dbc               -59.72      -59.72    -61.38    -54.98
coldstart_us           10.170      10.170    12.286    10.582
jitter_ps              2.721       2.721     3.012     2.503
clip_over_tvco         1.5712      1.5712    1.5550    1.5844
w_lock_ps              29.31       29.31     24.05     32.60
=====================  ==========  ========  ========  ========

=====================  ==========  ========  ========  ========
CPU-s                  tt before   tt        ss        ff
=====================  ==========  ========  ========  ========
pump                   5           6         6         9
oscillator rows        75          77        75        83
oscillator at cases    48          56        67        59
detector and divider   122         104       106       106
spur                   20          18        18        20
cold start             15          13        25        29
jitter                 123         122       124       131
whole command          414         401       426       444
=====================  ==========  ========  ========  ========

The whole command is user plus system time from ``/usr/bin/time``. The load
on the machine moves a part's CPU time by up to a fifth from run to run
(the oscillator rows took no less time, although their deck is shorter),
so the side-by-side runs above are the measure of the sizing. The slowest
corner, ff, took 7.4 CPU-minutes, and the bench's ``minutes`` stays at 30,
over three times that.

A second round measured the bench of commit f305248 at tt and ff, with
``signoff sim signoff/niara.toml model --corner CORNER --out OUT`` under
``/usr/bin/time``, both at once on a machine at a load average of 30 to 50:

=====================  ========  ========
CPU-s                  tt        ff
=====================  ========  ========
pump                   21        13
oscillator rows        53        57
oscillator at cases    46        51
detector and divider   110       120
lock charge            26        27
spur                   19        18
cold start             13        25
jitter                 124       125
whole command          419       443
=====================  ========  ========

The jitter estimate was the largest part, and almost all of it is the three
ISF runs. They carried the whole clock gate, whose flip-flops load only the
gate's inner clock. They now carry the gate's input stage, as the
oscillator decks here do, which took the estimate from 127 to 85 CPU-s at
tt with every printed figure the same. At ff the jitter moved by 0.0001 ps,
across a rounding step (2.503 to 2.504 ps). The noise notes give the
figures at the three corners.

The bench with this change was run at tt the same way, on a copy whose
model bench had ``minutes = 90``, because the first attempt, at a load
average of about 50, passed the 30 minutes and was stopped. Every line
that the bench printed, the cases, the hold, the spurs, the cold starts and
the estimate included, came out the same as before, apart from the times.

=====================  ==========  ==========
CPU-s at tt            Before      After
=====================  ==========  ==========
pump                   21          17
oscillator rows        53          56
oscillator at cases    46          50
detector and divider   110         115
lock charge            26          21
spur                   19          17
cold start             13          12
jitter                 124         79
whole command          419         372
=====================  ==========  ==========

The whole command fell from 7.0 to 6.2 CPU-minutes. The parts other than
the jitter moved by up to a fifth with the load, as in the first round.

At ff, run the same way, the jitter part took 70 CPU-s against 125 and the
whole command 388 CPU-s (6.5 CPU-minutes) against 443. Every printed line
came out the same except the ring's white level (7.607e+04 to 7.608e+04),
the footer bias gain (11.111 to 11.112 GHz/V) and ``jitter_ps`` (2.503 to
2.504 ps), the 0.0001 ps move that the noise notes give.

These were measured and not changed:

- The ring decks' 1 ps step. The oscillator bench shows that a step of
  128 to the period moves single frequencies by up to 0.013 %. Across the
  24 mV of a local row that is up to 0.4 % of the slope, and the bandwidth
  would move with it.
- The divider run at ratio 13 and the detector run, sized in the first
  round.
- The spur part (19 CPU-s) is the cycle model's own Python loop in
  ``niara/model.py``, nine fractions of 9216 cycles.
- The cold-start cases. Reading the logic's outputs through handles found
  once saved no measurable CPU time over the logic bench's 13 cases (122
  and 124 CPU-s), so the harness is unchanged.

The loop bench's divider run is the same deck at ratio 24, 9.6 ns long. At
the loop bench's tt lock point (band 4, 0.378554 V), the same deck at ratio
13 gives a delay of 68.276 ps in 44.5 CPU-s, against 68.248 ps in 76.2 CPU-s
at ratio 24, run side by side with ``model_fit.divider_delay``. The loop
bench still runs ratio 24.

Step limits from the cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench's ngspice runs load the retry guard, which puts back the last
accepted solution when a BSIM-CMG iterate runs away, so no step limit has to
hold off a stall any longer. Each transient's limit is now set from the
signal that its figure reads, with trap integration throughout. A
frequency figure takes 50 points a cycle of the fastest ring in its deck, and
a timing figure takes 200 points a cycle of the ring it is timed against.

=====================  ============  ==============  ====================================================
Deck                   Before        After           Reason
=====================  ============  ==============  ====================================================
band 0 rows            1 ps          1.739 ps        frequency, 50 points a cycle of the fastest ring of
                                                     the bands (``FASTEST_RING``, 11.5 GHz, band 0 at the
                                                     window top at ff)
band 15 rows           1 ps          2.93 to 4.73    frequency, 50 points a cycle of 0.6 of band 0's
                                     ps              fastest ring in the deck (``SLOW_CEILING``)
rows at the cases      1 ps          3.11 to 4.65    frequency, 50 points a cycle of 1.05 times the
                                     ps              provisional fit's fastest ring in the deck
                                                     (``FIT_CEILING``)
detector               1 ps,         0.833 ps        timing, 200 points a cycle of the 6.0 GHz ring
                       ``minbreak``                  (``TIMING_STEP``), whose replica times the window
divider                2 ps          0.833 ps        timing, the same, for the delay after the ring's edge
lock charge            1 ps          0.833 ps        timing, the same, for a charge set by picosecond
                                                     edges
ISF runs               1 ps          0.999 ps        timing, 200 points a cycle at the jitter point
                                                     (noise notes)
=====================  ============  ==============  ====================================================

In every ring deck of the runs below, the fastest ring made 50.6 to 84.7
points a cycle (band 0 at the window top at ff is the 50.6). The
detector's ``minbreak=1e-16`` was a workaround for a stall at a corner of
the feedback source. Without it the detector run gives the same t_rst, Δt
and W_lock to 1 fs at tt. The split of a ring deck whose run failed, which
the operating point of four band 0 rings at ff once needed, is gone. The ff
runs below start those four rings in one deck, and a deck that still fails
now stops the bench with ngspice's message.

The divider deck keeps ``rshunt=1e9``. It is no step trick: without it the
divider has no operating point at tt (gmin and source stepping both fail),
and the run had not left the transient's operating point after 10 minutes.

The bench-only nodes of the decks now carry the wire load ``{cwire}``, so
that a rerun with doubled wire loads moves them too. They are the internal
nets of the load inverters and flag loads of the detector deck, the two
clock inputs behind their 500 Ohm resistors, the drivers' internal net and
the RC nodes of the lock charge deck, and the enable NAND's nets of the
clock gate's input stage (``gate_input``) in every oscillator deck. The
oscillator runs of the lock point search, which the loop, PFD, divider,
duty and mismatch benches share, keep 1 ps (see below).

The runs were made with
``signoff sim signoff/niara.toml model --corner C --out OUT`` under
``/usr/bin/time``, one at a time, on commit 1c69e6b (before) and commit
d0779ed (after), on a machine with an AMD EPYC CPU (``lscpu``) of 8 cores
shared with other work. Every row is met before and after at every corner.

======================  =========  =========  =========  =========  =========  =========
Figure                  tt before  tt after   ss before  ss after   ff before  ff after
======================  =========  =========  =========  =========  =========  =========
bw_mhz                  2.5929     2.5807     2.6970     2.6935     2.4149     2.4061
crossover_mhz           1.7496     1.7416     1.7817     1.7796     1.6167     1.6106
pm_deg                  60.80      60.76      63.72      63.60      53.30      53.30
acq_pm_deg              59.58      59.66      53.70      53.72      64.19      64.21
acq_crossover_mhz       6.0025     5.9754     5.9723     5.9662     5.3284     5.3049
hold_ps                 5.55       5.52       5.72       5.68       7.28       7.22
hold_peak_cycle         40         40         28         28         40         40
lock_charge_fc          -0.0099    -0.0120    0.0101     0.0105     -0.0126    -0.0162
lock_offset_ps          0.797      0.966      -0.504     -0.526     1.374      1.773
spur_dbc                -59.39     -59.27     -61.50     -61.49     -56.55     -56.35
coldstart_us            10.346     10.286     12.274     12.250     11.538     11.130
jitter_ps               2.722      2.732      3.013      3.029      2.803      2.810
clip_over_tvco          1.5713     1.5717     1.5551     1.5557     1.5845     1.5857
w_lock_ps               29.31      29.33      24.05      24.07      32.61      32.64
retry_guard_restarts    0          10         0          0          0          85
time points             52,399     53,882     52,906     53,898     52,563     54,172
model_cpu_s             162        154        171        165        204        198
CPU-s, command          164.0      155.8      172.7      166.6      205.7      200.1
wall time (s)           135        116        138        126        169        162
======================  =========  =========  =========  =========  =========  =========

The time points are the accepted points of every transient, counted from
its wrdata file. The CPU time is user plus system time of the whole
command. The slowest corner, ff, took 2.7 minutes of wall time against the
bench's 30.

The points moved from the ring decks to the timing decks:

===================  =========  =========  =========  =========  =========  =========
Points               tt before  tt after   ss before  ss after   ff before  ff after
===================  =========  =========  =========  =========  =========  =========
band 0 rows          1,364      789        1,364      789        1,364      789
band 15 rows         2,377      672        2,678      574        2,304      835
rows at the cases    3,986      1,160      4,192      1,274      4,221      1,286
detector             4,518      5,401      4,518      5,401      4,520      5,402
divider              2,701      6,471      2,701      6,471      2,701      6,471
lock charge          9,645      11,566     9,645      11,566     9,645      11,566
ISF runs             27,808     27,823     27,808     27,823     27,808     27,823
===================  =========  =========  =========  =========  =========  =========

The CPU time by part followed. The oscillator rows and the rows at the
cases fell from 53, 53 and 53 CPU-s to 23, 23 and 41 at tt, ss and ff, and
the detector and divider rose from 39, 42 and 44 to 60, 65 and 56, most of it
the divider's 2.4 times as many points.

The guard acted only in the ring decks at the longer limits: 10 restarts at
tt (4 in the band 15 rows, 6 in the rows at the cases) and 85 at ff (18 and
67). Every run went through.

Each figure's shift and its cause:

- ``bw_mhz``, ``crossover_mhz`` and ``acq_crossover_mhz`` fell by 0.1 to
  0.5 %. At 50 points a cycle a ring reads 5e-4 to 6e-4 slow at 6 GHz, more
  at its faster end, so the two points of a case row 24 mV apart give a
  slope 0.4 % lower (band 4 at tt: 5.9475 and 6.1109 GHz before, 5.9445 and
  6.1072 after, K_vco 6.81 to 6.78 GHz/V). The bench sizing above foresaw
  this shift of the 1 ps decks. Holding them at 1 ps would cost 12 to 30
  CPU-s a corner.
- The case lock points moved by -0.2 to +1.0 mV of ``vctrl`` for the same
  reason. At ss this moved the two cases in band 1 (0.4007 and 0.4010 V
  before, 0.4017 and 0.4020 V after) off a node of the band's merged table
  at 0.401 V, where the centred gain is the mean of two segments (3.70 and
  3.50 GHz/V), into the segment beside it.
  Their K_vco fell from 3.60 to 3.48 GHz/V and their bandwidths from 2.240
  and 2.255 to 2.165 and 2.184 MHz. ``bw_mhz`` reads the highest case there,
  so it moved by 0.13 %.
- The phase margins moved by up to 0.12°, and the hold and spur by 0.06 ps
  and 0.2 dB. ``coldstart_us`` at ff fell by 0.41 us: its slowest case, band
  15 at 4 GHz, searched and calibrated as before and then acquired about 100
  reference cycles sooner. Its acquisition, at the edge of band 15, moves
  with the small changes of the band 15 rows.
- ``jitter_ps`` rose by 0.007 to 0.016 ps. The ISF runs at 0.999 ps against
  1 ps add 0.001 ps at tt (noise notes), and the rest follows the jitter
  case's lock point and K_vco.
- t_rst fell by 0.18 to 0.27 ps (tt 35.65 to 35.44, ss 47.93 to 47.66, ff
  27.78 to 27.60 ps), almost all from the wire loads on the detector deck's
  own loads and clock inputs. With them, the deck at 1 ps gives within
  0.03 ps of the 0.833 ps figure, and 0.833 ps gives within 0.03 ps of
  0.5 ps. Δt moved by -0.17 to +0.01 ps, mostly with the lock point's
  ``vctrl`` (at tt the old deck gives 297.53 and 297.38 ps at 0.3787 and
  0.3792 V). W_lock rose by 0.02 to 0.04 ps and ``clip_over_tvco`` by
  0.0012 at most.
- ``lock_charge_fc`` and ``lock_offset_ps``. The charges of a few
  hundredths of a fC move with the wire loads on the drivers and with the
  step. At ff, with the new deck, the charge at t_rst is -0.0272, -0.0162 and
  -0.0196 fC at 1, 0.833 and 0.5 ps (-0.0124 with the old deck at 1 ps), so
  the figure scatters by about 0.005 fC either way, 0.5 ps of offset. At ss
  the 15 ps pulse pair, which the figure does not use, went from +0.117 to
  -0.012 fC with the wire loads on the drivers.
- The divider delay, which no row reads, fell by 0.3 to 0.6 ps (tt 68.27 to
  67.89, ss 90.35 to 90.06, ff 53.49 to 52.93 ps). At 2 ps the edge read
  late. At tt, with the deck as it was, 2 and 0.833 ps gave 68.27 and
  67.89 ps.

The oscillator runs that find the lock point are shared with the loop,
PFD, divider, duty and mismatch benches and keep 1 ps, 167 points a cycle at
6.0 GHz and 87 at the fastest ring. The secant stops within 2e-4 of its
target, and at 50 points a cycle (3.333 ps) the lock point's ring read
6.5e-4 slow at tt and 7.7e-4 at ss against 0.5 ps (8.8e-5 at ff), where 1 ps
reads it within 5.1e-5. A search at 50 points a cycle put the lock point
0.59 mV higher at tt and 1.25 mV at ss, where a 1 ps run gave 6.0043 and
6.0039 GHz. The search was run from a short script before and after,
at each corner:

==========  ====  ================  ================  ================  ================
Corner      Band  vctrl before (V)  vctrl after (V)   Before (GHz)      After (GHz)
==========  ====  ================  ================  ================  ================
tt          4     0.378506          0.378506          6.000239          6.000238
ss          1     0.400815          0.400815          5.999459          5.999458
ff          9     0.377420          0.377420          6.000817          6.000818
==========  ====  ================  ================  ================  ================

The wire loads on the clock gate's input stage move the ring by 2e-7.

Planted fault
~~~~~~~~~~~~~

``tests/faults/pump_dac_diode.patch`` gives the pump DAC's output diode 12
fins in place of 25, so every pump carries about twice the current of its
code, which the calibration does not see because it measures only the
oscillator. The [[fault]] entry renetlists and expects the bandwidth row to
fail. The model bench is the only bench that prints a model row, so the
fault reruns it whole. A fault reruns its row at every corner that the row
lists, so the entry names the project's row ``bandwidth_tt``, the
bandwidth at tt alone with the limits of the specification's row, and the
fault costs one model bench in place of three. The fault doubles the loop
gain, which lifts the bandwidth over its limit at every corner (table
below), while the phase margin rises with it, so the bandwidth stays the
figure that names the fault.

The patch was applied with ``patch -p1`` to a copy of commit 1fdb400, with
``minutes = 90`` as above, and ``make netlist`` was run there. The model
bench then ran at each corner with
``signoff sim signoff/niara.toml model --corner CORNER --out OUT``:

=============================  ========  ========  ========
Figure                         tt        ss        ff
=============================  ========  ========  ========
tracking pump at vdd/2 (uA)    25.31     29.66     25.43
bw_mhz                         5.3624    5.5648    6.1846
bw_mhz without the fault       2.5926    2.6969    3.1033
lowest case bandwidth (MHz)    4.582     4.399     5.761
pm_deg                         62.38     59.26     62.41
CPU time (s)                   403       430       440
=============================  ========  ========  ========

The bandwidth row (1 to 4 MHz) was missed at every corner, by 1.36 MHz or
more, and it was the only row missed. The fault was not run through
``signoff run``.

In the second round the patch was applied the same way to a copy of commit
5d1ff03, and the model bench was run there at each corner with the
committed 30 minutes. At a load average of about 50 all three runs passed
the 30 minutes and were stopped before they printed their figures, but each
had printed its cases. The tracking pump at vdd/2 and every case's
bandwidth came out as in the table above, the lowest case at 4.582, 4.399
and 5.761 MHz at tt, ss and ff, so the bandwidth row is still missed at
every corner. The CPU times of these stopped runs (5.1 to 5.2 CPU-minutes
each) are not those of a whole run. With the ISF change, the fault was
run again at tt on a copy with ``minutes = 90``. It printed ``bw_mhz`` =
5.3624, which misses the bandwidth row and ``bandwidth_tt`` as before, and
took 376 CPU-s. It also missed ``model_acq_margin`` (33.52 deg), as the CI
fault run of commit 23d3aa5 did.

Design failures met
-------------------

- The lock charge's sign. The first lock charge deck negated the held
  source's current, as the pump sweep must for its sources, whose plus node
  faces away from the pump. In this deck the plus node is the pump's output,
  so the charge came out with the wrong sign (-0.08 fC at code 2 and 0.15 V
  at tt, where the pump bench gives +0.072 fC for a 30 ps pulse pair). The
  current is now taken as read, and the same point gives +0.08 fC.
- A hold figure that counted the settling. The first ``hold_ps`` took every
  8-cycle window that ends at or after the settle cycle, so the window that
  ends there, still under 20 ps by one count, set the figure (18.9 ps at tt
  on the fit of the run before). The windows now start at the settle cycle.

- Rings sharing one bias. The first oscillator decks put several rings on
  one ``bias`` and ``ring_bias``. Their kicks moved the shared footer bias,
  and the band 4 ring ran 0.55 % fast at 0.3785 V against the loop bench's
  lone ring. Each ring now has its own bias, and the same point gives
  6.0002 GHz against 6.0000.
- An oscillator deck that does not start. At ff and -40 C the operating
  point of four band 0 rings, each with its own bias, failed ("timestep too
  small" at the bias's ``pdb``), while one ring and the other three each
  converged. A deck that failed was split in two and run again. With the
  retry guard the four rings run through in one deck, so the split is gone.
- A fixed window. With Δt held at its 6.0 GHz value, the window at 5.0 GHz
  cut the tracking pulses at 1.49 T_vco, and the spur at 20 + 1/256 came out
  at -34.4 dBc. The chain part of the window now follows the period, as the
  replica does (the detector bench gives 1.546 to 1.571 T_vco over bands),
  and the same case gives -57.5 dBc.
