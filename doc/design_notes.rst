Design notes
============

These notes keep each design failure met while NIARA was built, with its
cause and its fix, and the figures that decided a choice. Every figure names
the command that made it. The notes of each block follow the loop notes.

Closing the loop
----------------

The loop bench (``benches/loop.py``, ``signoff sim signoff/niara.toml loop
--corner tt``, or ``make loop``) closes the loop in two runs, because a
single transistor run of the whole settling takes about 40 minutes a corner.
Both runs start at N = 24 in integer mode with the logic already in acquire,
and they run side by side in two ngspice processes of one thread each.

========  ==========================================  =======================
Run       Circuit                                     Figures
========  ==========================================  =======================
settling  PFD, pumps, filter and bias in transistors  ``flag_cycles``,
          (``niara_core``) around a behavioural       ``settle_cycles``
          oscillator and divider fitted at the
          corner
lock      the whole analog top in transistors         ``count_errors``,
          (``niara_analog``)                          ``sign_errors``,
                                                      ``power_mw``,
                                                      ``min_phase_pct``
========  ==========================================  =======================

The bench prints the run that gave each figure beside it, and it fails if
either run fails, aborts or misses its pump switch.

Set-up at each corner
  The bench finds the band and control voltage for 6.0 GHz on the
  oscillator with its real loads, probing three bands a round and then
  refining by secant. It then measures, three runs at a time, the
  calibration's two oscillator runs, the loaded oscillator 30 mV below and
  30 mV above the lock point (clipped to the window), the transistor divider
  at ratio 24 on the loaded oscillator, the model's blocks, and the bias,
  pumps, filter, divider and PFD at rest. The lock point's own run is the
  middle point of the table. The rest values are solved for the start run
  (pumps parked), the lock run and the settling run, and a deck that two of
  them share is solved once. The PFD rests after one reset edge, with its
  divider input at the level that the divider (or the behavioural divider)
  starts with. Nothing is shared with another bench or kept between runs.
  The environment variable ``NIARA_LOOP_WORKERS`` lowers the number of
  set-up runs made at once (3 by default), so that two corners can share
  the machine.

Logic in acquire from the first edge
  Both runs co-simulate ``niara_logic`` in Icarus through ``d_cosim``,
  behind the bench-only wrapper ``benches/niara_logic_cosim.sv``. The wrapper
  runs a private boot clock (4 ps period) on ``ref_clk``, which is also
  ``pclk``, and on ``div_clk``. It releases ``rst_n`` and makes the APB
  writes a user would make: FREQ with NI = 24, TEST with ``skip_preset`` and
  the lock preload, and CTRL with ``enable``, ``manual_en`` and the lock band
  as ``manual_band``. The boot clock stops in the cycle in which ``acq_en``
  rises, because every further boot cycle would sample ``near`` and move the
  preloaded count. The logic is in acquire 56 ps into each run. The bench
  fails unless the wrapper's boot message shows ``acq_en`` high, the lock
  band and ratio 24 before the first reference edge. The bench itself holds
  ``preset`` and ``pd`` low, and it fails if the logic raises
  ``preset_en``, ``bias_pd`` or ``lor`` during a run. The wrapper is
  compiled in the run folder with ``iverilog -P`` for each run's NI, F,
  dither, manual band, lock preload, enable and divider model.

  ngspice ties the first node of a ``d_cosim`` vector to the most
  significant bit. This was found with a three-bit test module, and
  ``tests/test_cosim.py`` checks it (ratio 24 read in reverse would be 3,
  band 4 would be 2).

  ============  =====  ======================================================
  Vector        Bits   Nodes, first to last
  ============  =====  ======================================================
  input         4      ``ref_clk``, divider input (``div_clk``, or the
                       oscillator in the settling run), ``clip``, ``near``
  output        18     ``ratio[4:0]``, ``band[3:0]``, ``preset_en``,
                       ``acq_en``, ``trk_en``, ``clk_en``, ``bias_pd``,
                       ``lock``, ``lor``, ``cal_fail``, behavioural divider
  ============  =====  ======================================================

Settling run
  The oscillator is an XSPICE ``d_osc`` whose frequency table holds the
  three loaded-oscillator points of the lock band, interpolated linearly. Its
  edges enter the wrapper, where a bench-only divider counts them with the
  ratio that the logic gives and loads the ratio on its own output edge, as
  the transistor divider's retiming does. The divider output is delayed by
  the divider delay measured at the corner, taken after the oscillator edge
  and modulo one oscillator period, and it reaches the PFD through a DAC
  bridge and two real inverters. These stand-ins are allowed for this run
  only, and no ideal source, switch, delay or amplifier sits inside
  ``niara_core``. The start frequency error is read from the table at the
  start control voltage. A probe with the logic left off times the first
  divider edge at the PFD. The run then starts with the reference 50 ps
  ahead of it and the lock count at its reset value (0), and lasts 40
  reference cycles. A lock flag later than that fails the bench.

Lock run
  The whole analog top starts at the locked control voltage and C1 node.
  The lock point is first retuned on the oscillator deck with the lock
  run's own integration, Gear at 2 ps (Start error of the whole deck,
  below). A start run with the logic left off (pumps parked) then checks
  the frequency from 1.5 ns on, which must be within 0.1 %. It ends 20 ps
  after the first rising divider edge past 3 ns, or at 5.5 ns if no such
  edge comes, and a second start run is made at a corrected voltage when
  the error exceeds 0.05 %. The run
  then starts phase aligned on the first divider edge, with the lock count
  preloaded to 14, so that lock and the pump switch fall at about the fifth
  reference edge. The reference is delayed by 20 ps from the eighth edge on. ``count_errors``
  counts the divider periods that hold other than 24 oscillator cycles, and
  ``sign_errors`` counts the cycles after the step whose phase error did not
  move towards zero by at least 0.05 ps. ``power_mw`` is the IP's own
  supply over the last four cycles, in track, and ``min_phase_pct`` is the
  shortest output phase within three reference cycles of the ``acq_en``
  fall.

Single transistor run
  ``make loop-full`` (``NIARA_LOOP_FORM=full signoff sim signoff/niara.toml
  loop --corner tt``, another corner with ``CORNER=ss``) runs the former
  single form outside CI. The whole transistor deck runs 32 reference cycles
  from a 50 ps error, with the lock count preloaded to 8, through the same
  wrapper and ``niara_logic``. The datasheet keeps its figures from the CI
  run of commit bccfc21, which used the former logic top.

Time and size
  The analog top holds 827 FinFETs: PFD with its replica chain 326, divider
  197, tracking and acquisition pumps 120, output gate and buffer 68,
  oscillator 54, bias and ring bias 30, pump DAC 22, filter switches 6 and
  the ring's footer filter 4. The settling run simulates the 508 of
  ``niara_core`` and 12 in the bench's drivers, and the lock run the whole
  top and 16 in the drivers.

  The run at tt (``signoff sim signoff/niara.toml loop --corner tt -j 1``,
  commit 86b18b3) took 21.2 minutes while other benches shared the eight
  cores, with the two runs side by side. The budget in the configuration is
  125 minutes, three times the bench's CPU time at ff after its sizing
  (below), rounded up.

  ================  ======  ========  ===========  ==========================
  Run               Points  Time (s)  ms a point   Step control
  ================  ======  ========  ===========  ==========================
  settling probe    1983    34        17           Gear, 5 ps limit
  settling          32890   502       15.3         Gear, 5 ps limit
  start (two runs)  2785,   124,      45, 39       Gear, 2 ps limit
                    2782    109
  lock              19472   753       38.7         Gear, 2 ps limit
  ================  ======  ========  ===========  ==========================

  The run at ss (the same command with ``--corner ss``, the same bench
  code) took 25.4 minutes, partly beside the tt run.

  With the settling run at a 3 ps limit (commit a4c0d26, the three corners
  run side by side with ``signoff sim signoff/niara.toml loop --corner C
  -j 1``), the bench took 19.5, 19.5 and 18.8 minutes at tt, ss and ff and
  about 35 CPU-minutes at each. The settling run took 51,566, 50,929 and
  52,456 points in 664, 673 and 659 s, and the lock run 724, 742 and 801 s.

  ==========================  ========  ========  ============================
  Figure                      tt        ss        Run
  ==========================  ========  ========  ============================
  ``flag_cycles``             24        26        settling
  ``settle_cycles``           10        13        settling
  start error (%)             -0.0001   -0.0058   settling (table)
  start error (%)             -0.0017   -0.0084   lock (second start run)
  ``count_errors``            0         0         lock (9 divider periods)
  ``sign_errors``             0         0         lock (20 ps step)
  ``power_mw``                1.756     1.429     lock
  ``min_phase_pct``           46.7      47.6      lock
  lock run points, ms each    19472,    21045,    lock
                              38.7      38.9
  settling points, ms each    32890,    31784,    settling
                              15.3      18.1
  ==========================  ========  ========  ============================

  At ff, in the CI run of commit f69439f, the lock run ran through but the
  settling run stopped at every step limit (below), so the bench gave no
  figure there.

  The plot ``doc/loop_lock.png`` is made from this settling run by
  ``tools/plot_lock.py``.

Bench sizing
  The loop bench was sized so that CI fits on fewer cores. Every row and
  printed figure is kept, and both runs keep their step limits. The cuts
  are all in the set-up and the start runs:

  * The settling run's table holds three points: the lock point and the
    loaded oscillator 30 mV below and above it. The lock point's own run
    from the search is the middle point, in place of a second run at the
    same voltage. At tt the settling run's control voltage stayed between
    0.37826 and 0.38022 V (lock point 0.37855 V), so the six outer points of
    the former table (60 to 200 mV away) entered neither the ``d_osc`` nor
    the model, and the two segments in use are the same as before.
  * The three rest points share their decks. The divider's operating point
    is the same for all three, the bias and pumps differ only between the
    parked start run and the closed runs, and a PFD deck that comes out
    the same for two of them (at tt, the start run's and the lock run's)
    runs once. At tt the bench solved three operating points and two PFD
    settles in place of six and three.
  * The calibration's two oscillator runs run beside the table, divider and
    model block runs.

  The settling run now lasts 40 reference cycles (it lasted 36), so that a
  flag or a settling up to the limit of the lock rows falls inside the run.

  Start runs of 3 ns, read from 1.5 ns, were tried and taken out again. At
  tt the first one read -0.1112 % against -0.1108 % from the 5.5 ns run, but
  at ss the divider's output rests high and its first rising edge comes
  after 3 ns, so the bench stopped with "the start run shows no divider or
  reference edge". The start runs are back at 5.5 ns, read from 2 ns.

  Larger step limits were tried on decks that the bench wrote, and both
  stalled at ff, so neither was kept. The settling deck at a 6 ps limit
  stopped with "Timestep too small" at 3.93 ns. The lock deck at a 3 ps
  limit stopped at 29.7 ps, during the logic's boot, with "trouble with
  node ref_in". The two runs take about three quarters of the bench's CPU
  time, so the sizing gains far less than half of it.

  Both columns are one run of ``/usr/bin/time signoff sim
  signoff/niara.toml loop --corner tt`` with other simulations sharing the 8
  cores (load average 20 to 50), before the sizing (commit 2bbda3b) and
  after it (commit e95f4ae, which still had the 3 ns start runs). Identical
  decks took very different times under that load (the lock run, 61.8
  against 140.5 ms a point), so the points compare the two forms better
  than the seconds do.

  ==========================  ===============  ===============
  Run or figure               tt before        tt after
  ==========================  ===============  ===============
  oscillator runs             16               9
  rest decks (op, PFD)        6, 3             3, 2
  settling probe (points)     3084             3084
  start runs (points)         2783, 2784       1529, 1528
  settling run (points)       51613, 36 cyc.   57119, 40 cyc.
  lock run (points)           19471            19475
  bench, user + sys           2530 s           2331 s
  bench, wall                 3113 s           3417 s
  ``flag_cycles``             24               24
  ``settle_cycles``           11               11
  settle start error (%)      0.0041           0.0041
  ``start_error_pct``         -0.0021          -0.0023
  ``count_errors``            0                0
  ``sign_errors``             0                0
  ``power_mw``                1.6352           1.6352
  ``min_phase_pct``           46.829           46.829
  ``start_vctrl`` (V)         0.37952          0.37952
  ``agreement_pct``           4.02             4.02
  ==========================  ===============  ===============

  The settling run's phase error printed the same digits over the first 36
  cycles, and the four new cycles read -8.7, -8.7, -9.8 and -9.8 ps. The
  start voltage differs in its sixth digit, so the lock run's phase error
  moved by up to 0.05 ps.

  The bench as committed, with the 5.5 ns start runs (commit f7ba839), was
  then run at tt and ss side by side on a machine with little other load.
  At tt it took 2380 s of user and system time and printed every figure of
  the before column, digit for digit (lock run 19,471 points). At ss it took
  2320 s and printed ``flag_cycles`` 28, ``settle_cycles`` 14,
  ``count_errors`` and ``sign_errors`` 0, ``power_mw`` 1.3223,
  ``min_phase_pct`` 47.792 and ``agreement_pct`` 6.65, against 28, 14, 0,
  0, 1.32, 47.8 and 6.65 in the last CI run.

  At ff the sized bench (``signoff sim signoff/niara.toml loop --corner
  ff``, with the 3 ns start run, which needed no correction there) took
  2407 s of user and system time and printed ``flag_cycles`` 22,
  ``settle_cycles`` 9, ``count_errors`` and ``sign_errors`` 0, ``power_mw``
  2.2028, ``min_phase_pct`` 45.955 and ``agreement_pct`` 11.80, against
  22, 9, 0, 0, 2.20, 46.0 and 11.46 in the last CI run. The settling run ran
  through the 40 cycles at 3 ps (58,087 points). Its phase error drifts
  from -12 ps to -18 ps over the last ten cycles while the model's reaches
  -12 ps, and the largest difference, 11.8 % of 50 ps, falls in cycle 37.
  Over the first 36 cycles it is 11.4 % from the printed values.

  Three more forms of the settling deck were run by hand, on the decks
  that the sized bench wrote at tt, ss and ff (40 cycles, Gear, the node
  shunt and the absolute tolerances kept), to take the 3 ps limit off the
  quiet part of each cycle. Over 95 % of the settling run's steps sit at
  the limit, so the limit, not the circuit, sets its 57,000 points. None
  ran through at every corner, so the bench keeps 3 ps:

  * A 20 ps limit with an unconnected PWL source whose corners add a
    breakpoint every 2 ps over the logic's boot (the first 300 ps) and
    every 3 ps from 40 ps before to 80 ps after each reference edge. It ran
    through at ss (21,870 points and 480 s, against about 1,200 s at 3 ps)
    and on the first 24 ns at tt (3,843 points against 8,260, phase error
    within 0.7 ps of the 3 ps run), but stopped with "Timestep too small"
    at 90.1 ns at tt and at 6.14 ns at ff, each on a falling divider edge
    from the logic's divider. A 10 ps limit stopped at 26.1 ns at ff.
  * The same with the oscillator and divider as one ``d_osc`` at the
    oscillator's table over N (its rising edge is the divider edge, and the
    divider delay is its output delay), so that no edge at the oscillator
    rate enters the co-simulation. With breakpoints around each reference
    edge, and around the point 2 ns later where the divider falls, it
    stopped at every corner at 10 and 20 ps limits, between 1.9 and 10.2 ns
    (one ss run at 10 ps was stopped by hand at 42 ns). With breakpoints
    over the detector's whole window (80 ps before to 500 ps after each
    reference edge, 3 and 4 ps apart) at 20 ps, every corner stopped near
    10.2 ns.

  The two stops that were traced (tt and ff, first form) fell on a falling
  divider edge, which the logic sends to ngspice. With the logic taken out
  of the ff deck of the second form (its outputs held by sources at their
  boot values), the run stopped at the same instant, 4.33 ns, and with
  trapezoidal integration at 6.09 ns, so the co-simulation is not what
  stops the longer steps: the transistor core does not converge from a long
  step at some detector and divider edges. The other stops were not
  traced. A dense grid of breakpoints also costs time, because each one
  restarts the integration with a short step (a grid over 600 ps of each
  cycle gave 6,900 points for 24 ns, against 8,260 at 3 ps).

  Two more forms were run by hand on the tt settling deck of the bench at
  commit 3129652, to rule out the co-simulation as the cause:

  * The oscillator and divider as an analog phase integrator (a current
    source of f(vctrl)/N into a capacitor, the table of the three fitted
    points) and a divider output of tanh(k sin 2 pi phase) through the bench
    driver, so that no event enters the divider path. At 3 ps it ran the first
    24 ns in 150 s, as the ``d_osc`` form does. At 20 ps it stopped with
    "Timestep too small" on the first falling divider edge (2.03 ns) with k of
    10, 30 and 170, and at 10 ps on the first rising edge (4.02 ns). With the
    logic, the flag bridges and the code bridges also taken out (their levels
    held by sources), so that the deck held no event-driven part at all, it
    stopped at 20.5 ps, on the reference input (``trouble with node
    ref_in``). Gear of order one and trapezoidal integration stopped sooner,
    and ``itl4 = 100`` or ``trtol = 1`` did not move the stop.
  * A charge tolerance of 1e-18 C (``chgtol``, 1e-14 by default, above the
    gate charge of most devices here), so that the step control sees the
    devices' own charge. At 3 and 20 ps limits the 24 ns deck had not
    finished after 5 minutes, twice what the 3 ps run without it takes, and
    was stopped by hand, so it gains nothing even if it runs through.

  The inputs that hold still through a run (band bits, ``preset``,
  ``preset_high``, ``pd``, the pump code and, in the lock run, the ratio
  bits) are driven by a source that copies the driver's input through
  2 kOhm, in place of the two-inverter bench driver: eleven inputs in the
  settling deck and sixteen in the lock deck. The decks of the tt runs
  before (commit 3129652) and after (commit 7889d16) were cut to 24 ns
  (settling) and 8 ns (lock) and run side by side, so that both saw the
  same load. The settling deck took 154 s against 164 s (8,275 and 8,260
  points), and the lock deck 205 s against 221 s (4,062 points each), so the
  two long runs take about 6 % less. The whole bench at each corner
  (``signoff sim signoff/niara.toml loop --corner C``, the three corners side
  by side with other simulations on the machine) printed:

  =====================  ========  ========  ========  ========  ========  ========
  Figure                 tt        tt        ss        ss        ff        ff
                         before    after     before    after     before    after
  =====================  ========  ========  ========  ========  ========  ========
  ``flag_cycles``        24        24        28        28        22        22
  ``settle_cycles``      11        11        14        14        9         9
  ``start_error_pct``    -0.0021   -0.0019   -0.0018   -0.0017   -0.0117   -0.0117
  ``count_errors``       0         0         0         0         0         0
  ``sign_errors``        0         0         0         0         0         0
  first move (ps)        0.07      0.06      0.41      0.39      0.21      0.23
  ``power_mw``           1.6352    1.6352    1.3223    1.3224    2.2028    2.2060
  ``min_phase_pct``      46.829    46.829    47.792    47.792    45.955    45.954
  ``agreement_pct``      4.02      3.34      6.65      6.72      11.80     12.17
  =====================  ========  ========  ========  ========  ========  ========

  The first move is the lock run's phase error in the first cycle after the
  20 ps step, towards zero, which ``sign_errors`` holds at 0.05 ps or more.
  The before columns are the loop bench of the two-core CI run of commit
  9308e7c. The start voltage moved in its
  fifth digit (0.37951 against 0.37952 V at tt), and with it the lock run's
  phase error by up to 0.03 ps at tt, 0.08 ps at ss and 0.17 ps at ff, and
  the settling run's first divider edge by 0.7 ps at tt, which moved
  ``agreement_pct`` there by 0.7 points. Under the load
  of the three corners and other work (load average 8 to 14), the bench took
  2,247, 2,218 and 2,227 s of user and system time at tt, ss and ff.

  With the lock point retuned under Gear (Start error of the whole deck,
  below), the first start run lands within 0.05 % at every corner, so the
  second start run is no longer made. The start run and the settling probe
  were then cut to what is read from them. A ``d_dff`` latch on the
  divider input, behind its own ADC bridge, arms an ngspice stop
  condition, and each run ends 20 ps after the first rising divider edge
  past a given time. The latch starts low, so a divider that rests high at
  time zero is not read as an edge (``tests/test_loop_start.py``). The
  start run reads its frequency from 1.5 ns and ends after the first edge
  past 3 ns, which is at 3.0 ns where the divider rests low (tt, ff) and
  about 3.8 ns where it rests high (ss). It keeps 5.5 ns as its longest
  run. The settling probe ends at about 4.0 ns in place of 9.0 ns. Neither
  stop changes the waveform before it, so the first divider edge and the
  reference path are those of the full-length runs.

  The start deck of the tt CI run of commit 23d3aa5 (the second one, at
  0.37951 V), rerun by hand with the latch, took 1,529 points in place of
  2,783. It read -0.0026 % from 1.5 ns, against -0.0023 % from 2 ns over
  5.5 ns, with the same first divider edge (0.5959 ns) and reference path
  (8.82 ps).

  The bench with these changes (``signoff sim signoff/niara.toml loop
  --corner C``, the three corners side by side) made the runs below. The
  before columns are the CI run of commit 23d3aa5. The machine ran at a
  load average of 50 to 70, and the three benches were stopped by hand
  during their settling and lock runs, so the bench printed no figure and
  its whole CPU time with these changes was not measured.

  ==============================  ========  ========  ========  ========  ========  ========
  Run or figure                   tt        tt        ss        ss        ff        ff
                                  before    after     before    after     before    after
  ==============================  ========  ========  ========  ========  ========  ========
  settling probe (points)         3,079     1,394     3,054     1,397     3,166     1,417
  probe's first edge (ns)         4.0036    4.0036    4.0301    4.0301    3.9864    3.9864
  retune runs (Gear, 2 ps)        none      2         none      2         none      1
  start runs (points)             2,785,    1,529     2,784,    1,942     2,818     1,551
                                  2,783               2,784
  first start run's error (%)     -0.1097   -0.0039   -0.1502   -0.0073   -0.0137   -0.0154
  ``start_vctrl`` (V)             0.37951   0.37950   0.40342   0.40327   0.37745   0.37745
  start run's first edge (ns)     0.5959    0.5959    3.7922    3.7925    0.5727    0.5727
  ==============================  ========  ========  ========  ========  ========  ========

  The settling decks that these benches wrote are those of the CI run,
  byte for byte apart from the folder paths, at every corner, so the
  settling run and the figures read from it do not move. The lock decks
  differ only in the start voltage and, with the start run's first
  divider edge, in the reference edges: by 11 µV and 0.7 fs at tt, by
  0.149 mV and 0.32 ps at ss, and in the last digit of the edge times at
  ff. At ss the lower start voltage makes the oscillator start 0.006 %
  slower than before.

  The tt and ss lock decks of these benches were then run by hand to the
  end (about 760 CPU-seconds each, at a load average of about 30), and
  their waveforms read as the bench reads them:

  =====================  ========  ========  ========  ========
  Figure                 tt        tt        ss        ss
                         before    after     before    after
  =====================  ========  ========  ========  ========
  ``count_errors``       0         0         0         0
  ``sign_errors``        0         0         0         0
  first move (ps)        0.19      0.23      0.17      0.52
  ``power_mw``           1.6076    1.6041    1.3081    1.3078
  ``min_phase_pct``      46.831    46.831    47.798    47.792
  cycle 7 error (ps)     1.78      2.02      0.29      1.98
  lock run points        19,473    19,475    21,049    21,053
  =====================  ========  ========  ========  ========

  The lower start voltage lets the phase error drift further before the
  20 ps step (by 0.24 ps at tt and 1.7 ps at ss by cycle 7), which moves
  the error after the step towards zero, so the first move grew at both
  corners. The ff lock deck and the three settling decks were not run to
  the end, because the settling decks are those of the CI run and the ff
  lock deck differs from it by less than 1 fs in its edges.

  The tt decks of the probe and the start run, before (CI run of commit
  23d3aa5) and after (the bench above), were rerun by hand side by side at
  a load average of 35 to 45:

  =====================  ======  ========  =============================
  Deck                   Points  CPU (s)   Read from it
  =====================  ======  ========  =============================
  settling probe before  3,079   48.4      edge 4.003591 ns, path
                                           8.784 ps
  settling probe after   1,394   27.2      the same
  start run before       2,783   135.1     -0.0023 %, edge 0.5959 ns
  start run after        1,529   90.7      -0.0039 %, edge 0.5959 ns
  =====================  ======  ========  =============================

  With the first start run left out and the Gear retune added (one or
  two oscillator runs of about 5 CPU-seconds), the bench saves about 3.2
  CPU-minutes at tt, 2.9 at ss and 1.0 at ff (estimated from these tt
  decks and the points at each corner), against 34.7, 34.5 and 32.1
  in the two-core CI run of commit 23d3aa5. The shorter start run has 55 %
  of the points and took 67 % of the CPU time.

  The lock run keeps its ten reference edges. ``sign_errors`` needs two
  cycles after the step at the eighth edge, the bench fails unless
  ``acq_en`` falls two cycles before the end, and ``power_mw`` is read over
  the last four cycles, so a shorter run would drop a row or move its
  window. The set-up repeats no run that costs time. The calibration's
  preset levels and the model's bias point are two operating points each
  (under 0.2 CPU-seconds). The other set-up decks of the tt CI run,
  rerun by hand at a load average of about 45, took 77 CPU-seconds for the
  divider run, 62 for the detector steps, 24 for the pump currents, 17 for
  each PFD settle and about 9 for each oscillator run, and none of them
  repeats another.

  The settling run's cost was then measured on the tt settling deck of the
  same CI run, cut to 16 ns and rerun by hand with one part replaced at a
  time. The seven decks ran side by side under the same load (load average
  about 45 on the 8 cores), so their CPU times are good to about 5 %.
  ngspice's own count (``rusage all``) put 80 % of the transient's time in
  loading the matrix, that is in evaluating the devices, 5 % in factoring
  it, 1 % in solving it and 4 % in the truncation error check, at 2.3
  Newton iterations a point. About 10 % is left for the rest, the
  event-driven parts included.

  ===============================================  ======  =======  =======
  Deck                                             Points  CPU (s)  FinFETs
  ===============================================  ======  =======  =======
  as the bench writes it                           5,552   80.1     524
  divider as a ``d_fdiv`` outside ``d_cosim``      5,543   85.9     524
  logic taken out, its outputs held by sources     5,521   84.1     524
  PFD's band banks taken out                       5,650   67.7     444
  pumps taken out                                  5,516   59.8     404
  bias as three sources                            5,552   74.7     496
  four bench drivers as behavioural copies         5,566   75.0     508
  ===============================================  ======  =======  =======

  In the second deck the divider is an XSPICE ``d_fdiv`` at the measured
  delay, so that no oscillator edge enters the co-simulation. The
  co-simulation costs nothing that can be measured, and the time
  follows the number of FinFETs. The band banks hold 15 % of them and took
  16 % of the time, and the pumps 23 % and 25 %. The four bench drivers
  are the only bench part left. The reference and divider drivers shape
  the edges that the PFD times. The two enable drivers could be held
  through 2 kOhm as the still inputs are, for about 1.5 % of each long run,
  but the acquisition enable's edge is the pump switch that
  ``min_phase_pct`` reads, so they were kept. No safe cut was found, and
  the settling run's time stays set by its 3 ps limit and the 508 FinFETs
  of ``niara_core``.

Loop filter from the measured oscillator gain
  The plan's filter (R = 5 kOhm, C1 = 65 pF, C2 = 4 pF) was sized for K_vco
  of 0.45 f_vco per volt. The oscillator bench measured 6.7 GHz/V at 6 GHz at
  tt, 3.2 GHz/V at ss and 11.9 GHz/V at ff (``signoff sim
  signoff/niara.toml vco``), so the plan's filter would have given a 7 MHz
  tracking bandwidth at tt. A linear analysis of the third-order loop with
  the measured gains and pump currents (25 uA tracking, 125 uA with the
  acquisition pump) chose R = 1.5 kOhm, C1 = 100 pF and C2 = 6 pF: a
  closed-loop bandwidth of 2.7, 1.8 and 3.6 MHz at tt, ss and ff with phase
  margins of 54, 54 and 50 degrees, and about 12 MHz with the acquisition
  pump at tt. That first filter was replaced with the loop-gain
  calibration below.

Loop gain held by a calibrated pump current
  With a fixed pump current the loop gain followed K_vco/f_vco, which
  spreads 0.53 to 1.98 per volt over the corners, so the first filter gave
  1.8 to 4.0 MHz over the corners and 33 degrees at ss with R and C 20 %
  low. The pump current is now set by a code: after the band search the
  logic counts the divider at vpreset and at a second preset level one bias
  unit higher, and chooses the code (5 to 15) that holds I_cp x K_vco/f_vco
  near constant. A pump DAC scales both pumps by (6 + code)/11, and the
  filter became R = 2.7 kOhm, C1 = 100 pF and C2 = 5 pF. The choice, its
  design figures at the corners and crossings, and the code floor of 5 that
  the ff settling run needed are in the pump notes (Loop-gain calibration).
  The model bench gives the bandwidth and phase margin rows.

Footer bias filter
  The jitter estimate first came out at 24 ps at tt, almost all of it noise
  on the ring's footer bias, which nothing filtered. A 500 kOhm and 20 pF
  low-pass (``ring_filter``, bypassed while preset is high) brought it to
  2.7 to 3.0 ps over the corners. The noise notes give the estimate by
  source.

Behavioural closure at N = 24
  The development deck ``benches/loop_behavioural.sp`` (``make
  behavioural``) closes the loop with a PFD of XSPICE flip-flops, a B-source
  pump of 125 uA, an oscillator that integrates its phase at the measured
  6.72 GHz/V and a divider that rises as the phase passes a multiple of 24,
  around the filter above. It settles a 50 ps step below 20 ps (8-cycle
  mean) in 10 reference cycles. An earlier run of the same deck with the
  plan's gain (2.7 GHz/V) and R = 3 kOhm settled in 13 cycles.

Stand-ins inside the transistor loop bench
  The blocks were not swapped into the transistor bench one at a time. A
  version of the loop bench that replaced the PFD, pumps, oscillator and
  divider by behavioural subcircuits stopped with "Timestep too small" near
  a reference edge about 20 ns into every run (Gear or trapezoidal
  integration, 1 ps or 2 ps step limit, longer bridge and co-simulation
  delays all failed alike), so it was taken out, and the whole transistor
  loop was closed at once. The settling run now keeps the PFD and pumps in
  transistors and uses a ``d_osc`` oscillator and a divider inside the
  co-simulated logic in place of those subcircuits.

Acquisition pump instanced with m=4 gave the tracking current
  ngspice 45 applies ``m`` on an X line to the ideal R and C inside the
  subcircuit but not to the OSDI FinFETs, so an ``m=4`` pump drew 25 uA.
  The analog top writes out four copies of the pump, each with its own
  two matching amplifiers. ``chargepump_acq``, one leaf with four times the
  sources and switches and one amplifier, passes the pump bench (pump notes)
  but is not yet in the loop (below).

Ring stalled on the bias block's vbn
  The ring's footers were sized on a one-fin diode at 20 uA (0.48 V at tt),
  but the bias block's ``vbn`` is a 20-fin diode at 1 uA a fin (0.22 V). With
  that ``vbn`` the ring at band 0 and 0.15 V did not start, and the PFD
  replica ran at 3.3 to 3.7 GHz. A leaf of its own, ``ring_bias``, mirrors
  20 units from ``vbp`` into a diode and feeds ``vbn_ring`` to the ring and
  to the replica chain. The diode was one slvt fin at first and is four rvt
  fins in weak inversion now (oscillator notes, Floor above 4.0 GHz at ff and
  125 °C).

No operating point for the whole loop
  ngspice finds no operating point for the whole netlist. The divider's TSPC
  nodes need a shunt to ground (``rshunt`` of 1 GOhm or less) to converge,
  and the PFD then fails to converge with that shunt. Starting from zero with
  ``uic`` does not serve either: the bias needs 0.2 us to start, and with
  bias nodes set by ``.ic`` under ``uic`` the OSDI devices start with
  inconsistent charges, which kicked ``vbp`` from 0.463 V to 0.517 V and the
  ring from 6.0 to 4.3 GHz. The bench now solves the bias, ring bias, pumps,
  filter and PFD at rest in one operating point, and the divider in another
  with the shunt, and holds all those nodes with ``.ic`` while the whole
  loop's operating point is solved. The start run then reads -0.04 % at tt.

Logic registers never reset
  The reset source started at 0 V, so Icarus saw no falling edge on
  ``rst_n`` and the lock detector stayed unknown, which the output bridge
  showed as 0. ``acq_en`` never rose and the pumps stayed parked while the
  phase error grew by 15 ps a cycle. The reset then started high and fell at
  0.1 ns. The logic wrapper now drives ``rst_n`` itself, low at time zero.

Time step too small at a logic edge
  With trapezoidal integration and a 2 ps step limit the closed run stopped
  at 6.5 ns ("Timestep too small") where the logic's outputs switch. A 1 ps
  limit ran through, and so did Gear integration at 2 ps, which takes half
  the points. The loop bench uses Gear at 2 ps.

Single run over 30 minutes
  The single transistor run held 861 FinFETs (PFD with its replica chain
  328, divider 197, five pump copies 180, output path 68, oscillator 54, bias
  28, filter switches 6) and 60 in the bench's drivers. The closed run at tt
  took 2024 s for 67,788 time points (29.9 ms a point) over 130 ns of
  simulated time, Gear at a 2 ps limit, on one core while another simulation
  ran on the machine (``signoff sim signoff/niara.toml loop --corner tt``,
  the run that stopped on the missing ``clk_en`` drive). With its lock-point
  search, operating points and start run the bench took about 40 minutes a
  corner, over the 30 minutes a corner that the specification allows for a
  single run, so the bench now uses the two runs above.

Output gate never enabled
  The bench drove the logic's ``clk_en`` onto a net of another name, so the
  gate's enable floated low and ``clk_out`` never toggled. The run reported
  "no complete phase in the waveform" for ``min_phase_pct``. The driver now
  lands on the IP's ``clk_en`` port.

No operating point for the PFD at ff
  At ff the PFD and its replica chain have no operating point that ngspice
  finds, with or without a shunt to ground or a larger gmin. The bench now
  settles the PFD for 4 ns from zero, with its footer bias and vctrl held at
  the values the bias operating point gives, and takes the last point as the
  PFD's starting values.

Settling run stopped at a PFD edge
  With Gear integration and a 20 ps step limit the settling deck stopped
  with "Timestep too small" at the first reference edge (1.04 ns), and with
  a 10 ps limit at the first divider edge (4.07 ns). Trapezoidal
  integration at 10 ps stopped at 4.0 ns. A 2 ps limit ran through but took
  4547 points for the 9 ns probe, against 1987 at a 5 ps limit, which also
  ran through. The settling run used Gear at a 5 ps limit until it stalled
  at ff (below).

Settling run stalls with the one-leaf acquisition pump
  With the four pump copies replaced by ``chargepump_acq``, the CI run of
  commit e852d26 stopped the settling run at tt with "time reversal" in the
  Icarus co-simulation (ngspice rejected a step after the logic had already
  advanced to 7.981 ns) and the ff settling probe with "Timestep too small"
  at 4.03 ns, next to a singular matrix at the internal node of the
  acquisition pump's dummy switch. The ss corner ran through. Rerun by hand,
  the tt deck stopped at the same time again and, at a 2 ps limit, with
  "Timestep too small" at 27.9 ns; the ff probe ran through at 2 ps. The
  analog top went back to the four copies, which had run through at tt and
  ss at 5 ps.

  The singular matrix is not the stop. ngspice reports it while gmin
  stepping finds the first operating point, at the inner node of a dummy
  (drain and source both on ``out``) for the four copies as well as for the
  leaf, and at other leaves' devices (``pump_dac``) too. The stop was traced
  on the tt settling deck that the bench writes with the leaf, rerun by hand
  to 20 ns with the old settings (Gear at 5 ps, no node shunt, default
  tolerances):

  ===========================================  ============================
  Deck                                         Result
  ===========================================  ============================
  four copies                                  ran through
  leaf                                         "time reversal" at 19.966 ns
  leaf, each dummy as four 5-fin devices       "time reversal" at 19.966 ns
  leaf without dummies                         "time reversal" at 19.966 ns
  leaf, vctrl starting 20 µV higher            ran through
  four copies, vctrl starting 20 µV higher     ran through
  ===========================================  ============================

  The dummy switch is therefore not the cause, and the leaf has no fault to
  mend. In every one of these runs, with the copies as with the leaf, the
  co-simulation stepped back ("XSPICE time is behind vtime") on a reference
  edge at the PFD (3.98, 7.98, 15.97 or 19.97 ns), because ngspice rejected
  a step after the logic had taken it. The run stops only when such a
  rejected step crosses an event of the logic, which moves with any small
  numerical change, as in the ff stall below. The leaf stepped back on more
  edges than the copies (two or three against one in 20 ns), which was not
  traced further.

  With the settling deck's present settings (3 ps limit, node shunt and
  absolute tolerances), ``signoff sim signoff/niara.toml loop --corner tt``
  ran through with the leaf in the analog top, and neither run stepped back.
  The copies' figures come from the same command on commit 2bbda3b:

  ==========================  ===========  ===========
  Figure                      Four copies  Leaf
  ==========================  ===========  ===========
  flag_cycles                 24           24
  settle_cycles               11           11
  power_mw                    1.6352       1.6223
  min_phase_pct               46.829       46.812
  count_errors                0            0
  sign_errors                 0            1
  agreement_pct               4.02         6.27
  settle_points               51613        51676
  lock_points                 19471        19470
  bench CPU minutes           42.2         35.3
  ==========================  ===========  ===========

  The machine was loaded unevenly, so the printed ``lock_ms_per_point``
  (61.8 ms with the copies, 126.9 ms with the leaf) is not a fair
  comparison. On the first 6 ns of each tt lock deck, rerun by hand side by
  side, the copies took 57.8 ms of CPU time a point and the leaf 50.2 ms.

  At ff (``--corner ff``) the leaf ran through and met every row, with
  flag_cycles 22, settle_cycles 9, power_mw 2.1757, min_phase_pct 45.952, no
  count or sign error and agreement_pct 12.5, in 38.7 CPU minutes. The CI
  run of commit 3f6d0e6 gave 22, 9, 2.20, 46.0, 0, 0 and 11.46 with the
  copies. The ss corner was not run with the leaf.

  The sign error is the first cycle after the 20 ps reference step, in
  which the phase error moved from -19.64 to -19.61 ps, less than the 0.05
  ps that the row asks for. With the copies it moved from -19.12 to -19.05
  ps, so the row holds by a small margin either way. The leaf puts 24
  amplifier input fins on ``vctrl`` where the copies put 96, and its
  settling run ended at -8.7 ps against -7.7 ps, so the static phase offset
  moved by about 1 ps. That was not traced further. The analog top kept the
  four copies until the row held with the leaf.

  The pump's steering now overlaps at both edges (pump notes, Net charge in
  lock), which took the tracking pump's net charge in lock from 0.07 to
  0.12 fC down to 0.015 to 0.040 fC, and the acquisition leaf's from 0.32
  to 0.49 fC down to 0.10 to 0.15 fC. With that leaf change and the
  one-leaf acquisition pump in the analog top (commit 330dc11), the loop
  bench (``signoff sim signoff/niara.toml loop --corner C``, the three
  corners side by side) printed, against the four copies with the old
  steering (commit 7889d16, Bench sizing above):

  =====================  ========  ========  ========  ========  ========  ========
  Figure                 tt        tt        ss        ss        ff        ff
                         copies    leaf      copies    leaf      copies    leaf
  =====================  ========  ========  ========  ========  ========  ========
  ``flag_cycles``        24        24        28        27        22        22
  ``settle_cycles``      11        11        14        13        9         10
  first move (ps)        0.06      0.19      0.39      0.17      0.23      0.78
  ``sign_errors``        0         0         0         0         0         0
  ``count_errors``       0         0         0         0         0         0
  ``power_mw``           1.6352    1.6076    1.3224    1.3081    2.2060    2.1225
  ``min_phase_pct``      46.829    46.831    47.792    47.798    45.954    45.962
  ``agreement_pct``      3.34      2.89      6.72      4.92      12.17     3.28
  cycle 40 error (ps)    -9.4      -7.5      -0.5      -4.3      -18.1     -11.2
  CPU-s, bench           2,258     1,957     2,227     2,007     2,238     1,988
  =====================  ========  ========  ========  ========  ========  ========

  Every row holds at every corner, with the first move after the 20 ps step
  three times the row's 0.05 ps at tt and ss. The ff settling run no longer
  walks to -18.1 ps by cycle 40, and the model, which takes the fitted lock
  charge, now follows it within 3.3 % of the 50 ps step. The bench takes
  about 4 CPU-minutes less at each corner, with 60 FinFETs fewer in the
  pumps.

Settling run stalls at ff
  With the four pump copies, the settling run at ff stopped with "Timestep
  too small" at a 5 ps limit (39.9 ns), at 2 ps, and at 1 ps (59.9 ns), in
  the CI run of commit f69439f. Every stop fell on a reference edge with the
  divider edge a few picoseconds away, and ngspice cut the step from a few
  picoseconds down to 1e-23 s without converging ("cause unrecorded"). The
  lock run on the whole transistor deck ran through. On that run's ff deck,
  run by hand to 62 ns at a 5 ps limit, Gear stopped at the same instant
  with ``minbreak`` of 1e-16, with a relative tolerance of 2e-3, with a
  low-pass filter on the behavioural oscillator's control input, and with
  either clock bridge changed, and Gear of first order stopped at 47.9 ns.
  Trapezoidal integration, KLU, a 4 ps limit, a 1 TOhm node shunt, a gmin of
  1e-10 and wider absolute tolerances each ran through that span. On the
  deck that the present bench writes at ff, which differs only in the PFD's
  rest values and the last corner of the reference source, Gear at 5 ps with
  the shunt and the wider tolerances, with KLU, with a gmin of 1e-9 or 1e-10,
  or with the flag bridges changed or removed all stopped at the same edge
  (39.93 ns), trapezoidal integration stopped at 7.98 ns, and a 4 ps limit at
  103.9 ns. The shunt with 10 pA and 10 µV absolute tolerances at a 3 ps
  limit ran the full 150 ns. The settling deck now uses those settings. The
  stop moves with small numerical changes and has no cause found yet in the
  circuit, so it may come back at another corner or on another machine.
  Note that the PFD bench meets the same stops at step limits of 2 ps and
  more (PFD notes). The bench no longer reruns a stalled deck at a smaller
  limit, because ``signoff`` voids a run whose output names an ngspice
  error, so a rerun could not give a figure.

  The stop came back in the CI run of commit 953a5e8, at 59.9 ns of the ff
  settling run ("Timestep too small ... cause unrecorded"), after the
  bias's ``vpreset`` sink became a 120-fin 21 nm device. That change moved
  ``vpreset_high`` at ff by 0.5 mV, the calibration's high count from 279
  to 278 and the pump code from 2 to 3. The same bench at ff on commit
  b3b65f9, with the old sink and code 2, ran through and met every loop
  row.

  The stop's cause was in the simulator (Simulator stops and the retry
  guard, below). With the retry guard loaded and the deck unchanged, the ff
  settling run of commit 1c69e6b went through the old stop: the guard acted
  once, at 59.94 ns, where an iterate reached -15.2 V, and the bench met
  every loop row at ff with code 3 (flag 23, settle 12 cycles, switch phase
  48.91 %, agreement 9.23 %, 0 count and 0 sign errors). The shunt, the
  tolerances and Gear were then taken out of the settling deck (Step limits
  from the cycle, below).

Step limits from the cycle
  With the retry guard, the loop decks take their limits from the signals
  they are read on, not from past stops. The lock run and its start run
  use trapezoidal integration at 3.3 ps, 50 points a cycle of the 6.0 GHz
  ring whose periods ``count_errors`` reads, in place of Gear at 2 ps, and
  the lock point is retuned under that integration. The settling run keeps
  3 ps, because the co-simulated logic meets "time reversal" from a 5 ps
  limit on, but drops the 1 TOhm shunt, the 10 pA and 10 µV tolerances and
  Gear, which only moved the old stop. The bench's drivers, the reference
  receiver's input and the still inputs behind their 2 kOhm now carry the
  ``{cwire}`` wire load of every local net.

  Both columns are ``signoff sim signoff/niara.toml loop --corner ff``,
  one run each with five other benches sharing the 8 cores (AMD EPYC),
  before (commit 1c69e6b, the old limits with the guard loaded) and after
  (the commit that added this section).

  ==========================  ===============  ===============
  Run or figure               ff before        ff after
  ==========================  ===============  ===============
  settling run (points)       58606, 3 ps      57182, 3 ps
  lock run (points)           20560, 2 ps      13005, 3.3 ps
  start run (points)          1555             972
  guard restarts              2                67
  bench, user + sys           1021 s           952 s
  bench, wall                 9.5 min          9.0 min
  ``flag_cycles``             23               23
  ``settle_cycles``           12               11
  ``start_error_pct``         -0.0161          +0.0014
  ``count_errors``            0                0
  ``sign_errors``             0                0
  ``power_mw``                2.1437           2.1399
  ``min_phase_pct``           48.911           48.903
  ``agreement_pct``           9.23             10.83
  ==========================  ===============  ===============

  The lock run takes 37 % fewer points, but the guard acts in 67 of its
  step attempts against none before, and each such attempt runs Newton to
  its iteration limit, so a point costs 23.7 ms against 19.6 ms. The
  settling run settles one cycle sooner and agrees with the model to 10.83 %
  against 9.23 %, from the dropped shunt and tolerances and the change of
  integration. The start run now reads +0.0014 % against -0.0161 %, because
  the retune integrates as the deck does.

Rest point of the PFD at a 0.2 ps step
  The PFD's rest point comes from 4 ns of transient saved from 3.99 ns.
  With a start time and no step limit, ngspice limits the step to a
  fiftieth of the saved span, 0.2 ps, so each of the loop bench's three PFD
  settles took 200 to 240 s at tt. With a 2 ps limit one takes 14 s, and the
  rest values move by at most 6.6 mV, on an internal node of the clip
  register (ff, by hand).

Logic image not found under a capital letter
  Runs in a folder whose path held a capital letter loaded no logic, because
  ngspice lowercases the whole deck, the ``sim_args`` of ``d_cosim``
  included, and Icarus then could not open the image ("Unable to open input
  file"). The logic's outputs stayed at zero, and the bench failed on the
  missing boot message. The deck now names the image relative to the run
  folder, and image names are lower case.

Singular matrix on the unused ratio drivers
  The first settling deck kept the bench's inverters for the ratio bits and
  ``clk_en``, whose outputs drive nothing once the divider and the output
  gate are left out. ngspice reported a singular matrix at those drivers
  and the probe stopped at 50 ps. The settling run now drives only the
  pumps.

Start value of vbn_ring on a missing node
  ``vbn_ring`` is a port of ``niara_core``, so an ``.ic`` on
  ``xcore.vbn_ring`` named a node that does not exist, and ngspice ignored
  it. The ``.ic`` now names the net one level up.

Control voltage pulled down before the first reference edge
  The first lock run at tt placed the first reference edge on the second
  divider edge (4.6 ns), as the former bench did, because the first divider
  edge comes at 0.59 ns. With the pumps on from 56 ps, the PFD held ``dn``
  from the first divider edge until the first reference edge, and vctrl
  fell from 0.380 V to 0.27 V. The oscillator then ran at 5.43 GHz and the
  phase error reached 2.3 ns in five cycles. The first reference edge is now
  paired with the first divider edge.

Start error of the whole deck
  At tt the lock point of the loaded oscillator (0.37853 V) gave -0.108 %
  in the whole transistor deck, over the 0.1 % limit, so the bench made a
  second start run at the corrected voltage. In the CI run of commit
  23d3aa5 the first start run read -0.1097 % at tt and -0.1502 % at ss, and
  both corners needed the second run, of about 2,800 points at the 2 ps
  limit.

  The cause is the integration. The lock point search runs the oscillator
  deck by trapezoids at a 1 ps limit, while the transistor decks of the
  loop need Gear at 2 ps, which slows the ring. The search's last deck at
  each corner of that CI run was rerun by hand with one change at a time:

  ========================================  ========  ========  ========
  Deck, error from 6.0 GHz (%)              tt        ss        ff
  ========================================  ========  ========  ========
  search deck, trapezoidal at 1 ps          +0.0041   -0.0090   +0.0128
  search deck, Gear at 2 ps                 -0.1084   -0.1418   -0.0075
  Gear at 2 ps with the ring's filter       -0.1148   -0.1490   stopped
  whole deck, first start run (CI)          -0.1097   -0.1502   -0.0137
  ========================================  ========  ========  ========

  Gear accounts for nearly all of the error, and the ring's footer filter,
  which the oscillator deck leaves out, for another 0.006 to 0.007 %. The
  remaining loads, supply and rest points of the whole deck add less than
  0.01 %. At ff the Gear deck with the filter stopped with "Timestep too
  small" at 0.96 ns, on the bias's power-down node.

  The bench now retunes the lock point before the start run. It runs the
  oscillator deck with Gear at 2 ps at the searched point, moves the
  control voltage by the search's slope, and repeats until the error is
  within the search's tolerance (0.02 %), which took two runs of about 5
  CPU-seconds each at tt. The retune leaves the filter out, so that it runs
  at every corner. At tt it gave 0.37951 V, where the second start run of
  the CI run had been made. The settling run keeps the searched point and
  the trapezoidal table, because its behavioural oscillator stands for the
  ring itself.

Divider level at time zero read as an edge
  With the pumps on from 56 ps, vctrl in the lock run fell from 0.3795 V to
  0.3697 V before the first edge, and the phase error of the run started
  in lock grew from 2 ps to 74 ps, so near never held and ``acq_en`` never
  fell (``signoff sim signoff/niara.toml loop --corner tt``). The start run
  with the pumps parked stayed flat. The divider's operating point has its
  output high, while the PFD had been settled with both inputs low, so the
  PFD took the high level at time zero as a divider edge and held ``dn``
  until the first reference edge. Solving the pumps enabled, or holding the
  enables high through the boot, did not change the drop. The PFD is now
  settled after one reset edge with its divider input at the divider's own
  rest level (low for the behavioural divider).

Simulator stops and the retry guard
-----------------------------------

Every "Timestep too small" stop met on the ASAP7 decks (PFD, divider,
settling and lock decks, and the stand-ins above) has one cause, in ngspice
45 and not in the circuit. The kit's BSIM-CMG has no voltage limiting, and
ngspice limits the junction and gate voltages of its built-in MOSFETs only.
On a fast edge at a node of little capacitance, Newton can then run away:
on the probe deck below the iterates of a failing step reached 10 V, then
1e4 V and more, then NaN. When the step fails, ngspice keeps the last
iterate as the start of its retry at an eighth of the step. Its OSDI load
linearises every OSDI device around that iterate, and the built-in
capacitors read it too, so once it holds NaN every retry starts from NaN and
ends in NaN, down to the minimum step, and the run stops. The node named in
the message is stale. Gear, gmin, ``rshunt``, KLU, ``minbreak``, tolerances
and smaller step limits only moved the stop, which is why it came and went
with small numerical changes.

The retry guard (``ngspice/retry_guard.c``, built by ``make`` into
``build/ngspice/retry_guard.osdi``) removes the cause. It is an OSDI library
that adds no device. Every ngspice run loads it after the kit's BSIM-CMG:
under ``signoff`` through ``[spice] osdi`` in ``signoff/niara.toml``, and
outside it through the start file that ``niara.spice.environment`` writes.
On load it finds the kit's ``bsimcmg_va`` descriptor among the loaded
libraries, checks the OSDI version (0.4) and descriptor size (360 bytes) it
was written for, and wraps the descriptor's ``eval``. The wrapper keeps a
copy of the solution accepted at each time point. At the first evaluation of
each Newton iteration of a transient step, if the incoming iterate holds a
non-finite value or a BSIM-CMG node beyond 10 V, it writes that copy back,
so the iteration starts again from the last accepted solution. A step that
runs away therefore ends on a finite iterate, and its retry starts from the
last accepted solution instead of NaN. Nothing else changes. Where it does
not act, ngspice computes every value exactly as without it.

Two forms were tried first on the probe deck. Putting the solution back only
at the start of a retry did not help, because the built-in capacitors load
before the OSDI devices and had already read the NaN iterate, so the first
solve of the retry was NaN again. A 3 V threshold acted on iterates that
Newton would have brought back: in the probe deck at a 10 ps limit, 18 of
632 accepted steps had an iterate between 3 and 5.4 V, and none above, while
every step that ended non-finite passed 10 V first.

The guard fails the run where it cannot act: no ``bsimcmg_va`` descriptor
loaded, another OSDI version or descriptor size, a BSIM-CMG evaluation from
a second thread (it needs ``num_threads=1``), or a solution vector whose size
it cannot read. At exit it prints ``retry_guard_restarts = N``, the number
of step attempts in which it acted. ``niara.spice`` fails any run whose log
lacks that line, and every bench prints the sum over its runs as the figure
``retry_guard_restarts``.

The probe deck (``tests/cases/retry_guard_stop.sp``) is a three-inverter
chain at ff and -40 C with a 0.15 fF wire load on every net, driven by 1 ps
edges. ``tests/test_retry_guard.py`` runs it in CI:

==========================  ======================  ==========================
Run                         Without the guard       With the guard
==========================  ======================  ==========================
20 ps limit                 "Timestep too small"    runs through, 2 restarts;
                            at 1.92 ns              edges within 0.65 ps of
                                                    a 1 ps run
5 ps limit                  runs through            0 restarts, output
                                                    byte-identical
==========================  ======================  ==========================

The same chain with no load on any net runs through with the guard too, but
with 38 and 40 restarts at 5 and 20 ps limits, and without it some of its
accepted points lay far outside the rails. Bench-only nodes therefore carry
their wire load like every net of the IP.

A second stop has another cause and the guard does not act on it. ngspice is
built with XSPICE, which keeps breakpoints as close together as ten times the
minimum step (1e-10 of the step limit, 3e-22 s at 3 ps) and sets no floor on
the step taken between two of them. A step that short is too short for the
Newton solve of the FinFETs, and its retry at an eighth of it ends the run
with "Timestep too small" and a step of 1.25e-12 times the limit, with no
restart of the guard. The settling run at ss stopped this way at 91.97 ns,
7 ps into a reference edge, on the bridge output that ngspice named
``aout#branch_1_5`` (``signoff sim signoff/niara.toml loop --corner ss``, run
before this remedy on the footer bias of commit 151b828). The same deck
with ``minbreak=1e-16``, which merges breakpoints closer than 0.1 fs, ran
through, and its output up to the stop was byte-identical. The loop bench's
settling and lock decks therefore set ``minbreak=1e-16``. The PFD notes record
the same stop on a detector deck at a 1 ps limit.

Repeated code
-------------

The divider-side gated count of the band search and the gain calibration
is one module (``rtl/gated_count.sv``), the loop bench and the model fit
run one divider deck (``niara.model_fit.divider_delay``), and the noise
estimate reads its tables through ``niara.spice.read_wrdata``. ``duplicates
--most 30`` on the whole tree of commit 9308e7c lists 94 pairs, 59 of them
boilerplate of shape alone. The rest are kept for these reasons:

- The two pump leaf descriptions (``xschem/leaves/chargepump.py`` and
  ``chargepump_acq.py``) describe two leaves with the same topology. They
  go when the leaves are drawn in xschem.
- The reference-side sequences of the band search and the calibration
  (settle, count window, drain) share their shape but differ in the settle
  time, its condition and the step that follows the drain. The counter and
  its synchronisers, which were the same to the letter, are shared.
- The testbenches repeat the top's port declarations and their preambles
  (``niara_logic_tb``, ``niara_reset_tb``, the wrapper
  ``niara_logic_cosim``), as each must instantiate the top.
- The port lists of the logic modules (``niara_logic``, ``niara_regs``,
  ``sequencer``, ``lock_detect``) match in shape only.
- ``rtl/lor_detect.sv`` judges the reference once on each divider edge,
  and ``rtl/mash111.sv`` spells out its second and third accumulator
  stages. Each pair runs on its own edge or stage.
- The detector's input loads (``pump_in``, ``flag_in``, ``clock_in``) are
  written in the PFD bench and in the model fit's detector deck. Both
  load the detector as the analog top does, and a shared text would tie
  the bench to the model's module.
- The loop bench's printed reports for the two-run, the single and the
  long form repeat their print statements and the phase-error reading of
  the settling run (``report``, ``report_full`` and ``report_long``). The
  long form came after the last CI run, and a shared reader would change
  the CI form's code after that run, so the merge waits for the next one.
- ``niara/pump_measure.py`` and ``niara/phase_measure.py`` keep their own
  wrdata readers, with their own error types, which their tests of garbled
  input expect. They are the next to go through ``niara.spice.read_wrdata``.

Drawn leaves
------------

A drawn leaf is an xschem schematic placed by hand, with no description in
``xschem/leaves/``. Its devices sit in their circuit with ``vdd`` along the
top and ``vss`` along the bottom, its pins at the left and right edges, and
the reason for each size beside its device. The wire loads of a drawn leaf
are one ``{cwire}`` capacitor on each local net, kept in a labelled column
at the right of the sheet. You must keep that column complete when you add a
net, because no check counts the wire loads of a drawn leaf.

Each drawn leaf was checked against the netlist that the last CI run built
from its description, device for device, after ``make all``:

.. code-block:: sh

   python3 tools/netlist_compare.py CELL --old /work/ci-clone/build/xschem/CELL.spice \
       --new build/xschem/CELL.spice

===========  =====================================
Cell         Output line
===========  =====================================
band_bank    ``band_bank: equal, 30 devices``
ring_bias    ``ring_bias: equal, 4 devices``
ring_filter  ``ring_filter: equal, 10 devices``
pump_dac     ``pump_dac: equal, 37 devices``
mmd_outbuf   ``mmd_outbuf: equal, 13 devices``
mmd_retime   ``mmd_retime: equal, 22 devices``
===========  =====================================

Apart from the instance names, the netlist lines of these six leaves are the
old ones, with the same pins in the same order. The transistors are named
MP and MN by polarity. ``pump_dac`` and ``band_bank`` keep the old numbers
(``N22`` became ``MN22``), and the other leaves are numbered afresh. The
planted pump DAC fault now patches ``MN22`` in ``xschem/pump_dac.sch``.

The benches that run these leaves were rerun at tt after the change, one at a
time with ``-j 1``, and every figure they printed was unchanged. Only the run
times moved.

======  ============================================  ===========
Bench   Compared with                                 CPU-minutes
======  ============================================  ===========
mmd     the last CI run                               6.8
vco     the last CI run                               3.0
pump    the last CI run                               4.2
model   a run of the same commit before the drawings  7.4 (6.7)
======  ============================================  ===========

The model bench was compared with its own run before the change, because the
model has changed since the last CI run. Its CPU time before the change is
given in parentheses.

.. include:: notes/vco.rst
.. include:: notes/pump.rst
.. include:: notes/mmd.rst
.. include:: notes/pfd.rst
.. include:: notes/outbuf.rst
.. include:: notes/logic.rst
.. include:: notes/divider_domain.rst
.. include:: notes/model.rst
.. include:: notes/noise.rst
