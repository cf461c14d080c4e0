Phase detector
==============

The phase detector is a tri-state PFD whose tracking outputs are clipped to a
window Δt after the first edge of each cycle. The tracking pulse of a phase
error e is e + t_rst wide, where t_rst is the reset delay, so the window cuts
it at the clip point e_clip = Δt - t_rst. The clip point is set to about
1.5 T_vco in every band and at every corner. It comes from a replica of the
oscillator: ten copies of ``ring_stage``, each loaded by its own
``band_bank``, on the same ``vctrl``, footer bias and band code as the ring,
launched through a replica of the core's reset path. The chain's delay follows
T_vco, and the replica makes Δt grow with t_rst, so the clip point holds over
bands and corners. The level ``pfd`` in ``spice/pfd.sp`` joins two leaves and
the chain:

- ``pfd_core`` holds the two resettable flip-flops and the reset gate.
- ``pfd_window`` launches the chain, gates the tracking pulses and registers
  the two flags ``clip`` and ``near``.

Ports
-----

The ``pfd`` subcircuit has these ports, in this order.

========  ====  ==============================================================
Port      Dir   Meaning
========  ====  ==============================================================
ref       in    reference clock, 250 MHz, rising edge is active
fb        in    divider output, rising edge is active
vctrl     in    control voltage, the same node as the ring's
vbn       in    ring footer bias ``vbn_ring``, the same node as the ring's
b0 to b3  in    band code, the same as the ring's (b0 least significant)
up        out   full pulse, ref leads (acquisition pump)
dn        out   full pulse, fb leads (acquisition pump)
up_trk    out   ``up`` clipped to the window (tracking pump)
dn_trk    out   ``dn`` clipped to the window (tracking pump)
clip      out   the last cycle outlasted Δt
near      out   the last cycle stayed inside W_lock
vdd, vss  io    supply
========  ====  ==============================================================

The leaves have these ports.

==============  ==========================================================================
Leaf            Ports
==============  ==========================================================================
pfd_core        ``ref fb up dn vdd vss``
pfd_window      ``up dn arrive lock_tap launch_p launch_n up_trk dn_trk clip near vdd vss``
==============  ==========================================================================

Core
----

Each side of the core is a flip-flop with its data tied high, built as two
static latches. An arm latch (a NOR pair) is set while its clock input is low
and cleared by the reset. The output latch is a single OAI gate,
``qb = !(arm & (clk | q))``, with an inverter of 6 fins that drives ``up`` or
``dn``. The output therefore rises on the clock edge once the latch is armed,
holds while the clock is low, and falls when the reset clears the arm latch.
Every node is static, which matters at 125 °C, where a dynamic node that is
left floating for a 2 ns half period loses its level.

The reset is ``up`` NAND ``dn`` and one inverter. The reset delay t_rst is
the width of the later pulse, about 35 ps at tt.

Window
------

The window opens at the first of ``up`` and ``dn``. A NOR of the two drives
four gates that copy the core's reset path: an inverter of 2 fins as the
reset inverter, a gate with a 2-fin pull-down as the arm clear, a gate with a
2-fin pull-up as the output latch, and an inverter at the output driver's
fanout. A taper to two 24-fin inverters then launches the chain. ``launch_p``
rises first and ``launch_n`` is its inverse, one gate later. The replica
adds about 15 ps to the launch at tt and scales over corners as t_rst does
(20 ps at ss, 11.5 ps at ff, from the probed coarse deck of attempt 2 in the
design notes). Together with the launch taper, the receiver and ``up_d``, the
fixed gates then add about as much to Δt as t_rst adds to the tracking pulse,
so the clip point is left with the chain delay.

The tenth chain output ``ch10_p`` drives the receiver (``arrive``), a 4-fin
inverter whose output ``arrivedb`` closes both gates
``up_trk = up_d & arrivedb`` and ``dn_trk = dn_d & arrivedb``. An eleventh
``ring_stage`` with its outputs open loads the tenth as the ring would.
``up_d`` and ``dn_d`` are ``up`` and ``dn`` delayed by two inverters (1 fin,
42 nm), which take off part of the launch and receiver offset. Both sides keep
the same delay, so the gain is not changed.

The flags are registered by two master-slave C2MOS flip-flops clocked by
``flag``, which is ``up_d`` OR ``dn_d``. The master is open while the pulse is
high and the output changes when the pulse ends, that is when the PFD has
reset.

- ``clip`` samples ``arrived``, a slow inverter (1 fin, 42 nm) on
  ``arrivedb``. It is set when the window closed before the pulse ended.
  The slow inverter makes the flag follow the end of the cut, not its onset.
- ``near`` samples ``lock_late``, a slow inverter (1 fin, 42 nm) on the
  second chain output ``ch2_p`` (``lock_tap``). It is set when the pulse ended
  before the chain passed its second stage. W_lock is two stage delays, which
  track T_vco, less the difference between the flag clock and the launch,
  which is made of gates on both sides.

Flag timing
~~~~~~~~~~~

``clip`` and ``near`` change only at the end of a cycle's pulse, about 80 ps
after the PFD reset at tt, and then hold until the end of the next cycle's
pulse. The logic samples both flags through its synchroniser on the falling
reference edge, 2 ns after the rising edge, so it never sees them change on
the edge that clocks it. A cycle with no pulse at all (no edge on either
input) leaves the flags unchanged.

``flagb`` lags ``flag`` by one inverter. The flip-flops rely on this order:
with the complement leading, the master and the slave are both open for
pull-up during the skew, and a cleared flag could pass through at the start
of the next pulse.

Chain behaviour
~~~~~~~~~~~~~~~

Note these properties of the ring stage in a chain before you change the
launch or the receiver.

- A pulse shorter than about one stage delay dies in the first stages. That
  is harmless, because the window only matters for pulses longer than Δt, and
  ``near`` is decided at the end of the pulse, while the second stage is still
  rising.
- The trailing edge runs through the chain about twice as slowly as the
  leading edge, because ``launch_n`` then follows ``launch_p`` the wrong way
  round. After the longest step of the bench, ``ch10_p`` is back at rest
  0.8 ns after the reference edge at tt.
- A stage in the chain lasts about 28 ps at 6.0 GHz, 0.167 T_vco, at every
  corner. The first two stages, driven by the full-swing launch, are faster.

Bench
-----

The command bench ``pfd`` (``benches/pfd.py``) finds its own operating point
and then runs four detector decks at a corner:

#. The ``bias`` and ``ring_bias`` leaves from a supply ramp, for that
   corner's ``vbp`` and ``vbn_ring``.
#. The 6.0 GHz lock point of the loaded oscillator, found by
   ``niara.oscillator.lock_point``, the search that the loop and divider
   benches use as well: the pair of bands around 6.0 GHz at mid-window, the
   nearer of the two, then a secant on ``vctrl`` to within 2e-4. T_vco is
   taken from the last secant run. A corner where no band reaches 6.0 GHz
   fails the bench with a message that names the corner.
#. The detector over coarse phase steps: 0, ±20, ±30, ±40, ±200 and
   ±400 ps. Steps of ±2.2 T_vco are added only where 400 ps is less than
   2 T_vco, which is never the case at 6.0 GHz.
#. Fine steps at 2.5, 5 and 7.5 ps past the last near cycle on each side,
   and at ±5 ps around the phase whose pulse equals Δt.
#. T_vco and two far steps in bands 0 and 15 at the lock ``vctrl``, for the
   clip point at the band ends.

The ring and the chain are biased as in the loop. Every detector deck runs
its own ``ring_bias`` leaf from a source at the settled ``vbp``, so
``vbn_ring`` sees the diode's impedance, and the node starts at its settled
value.

``ref`` and ``fb`` come from sources with 20 ps edges through 500 Ω and a
2-fin inverter each. ``up`` and ``dn`` each drive the input gates of the four
acquisition pumps, drawn as one copy of the pump's input gate with four times
the fins, and ``up_trk`` and ``dn_trk`` one copy each. ``clip`` and ``near``
drive one small inverter each. Every net of these loads, and the two clock
nodes behind the 500 Ω resistors, carries the wire load ``{cwire}``, four of
them on each net of the merged pump copy, so a rerun with ``--at cwire=...``
changes the bench's own nets as it does the leaves'. Each step is one reference cycle of nine VCO
periods, at least 1.5 ns. A step of less than one VCO period launches the
chain only briefly, so the cycle after it is cut to 0.6 of that length
(0.9 ns at 6.0 GHz). The reference is high for the first half of each cycle,
and the flags are read at its falling edge. A deck stops 0.6 cycle after its
last reference edge, when every pulse of that cycle has ended. The chain has
recovered from the longest step well before the next cycle, and the flags
have settled well before they are read, so the 4 ns period of the loop is not
needed. Long steps that the feedback leads come before those that the
reference leads. The first cycle of every deck is a warm-up and is not
counted.

The detector decks integrate by trapezoids with a 2 ps step limit, which
keeps the widths within 0.6 ps of a 1 ps run, and the bias deck with a 2 ns
limit, 50 points over its 100 ns supply ramp. The section Step limits from
the cycle gives the reasons and what the limits cost in accuracy.

The measurement code is ``niara/pfd_measure.py`` (tests in
``tests/test_pfd_measure.py``). The bench prints its progress with the wall
and simulator CPU time of each part, and these figures.

====================  ===========================================================================
Figure                Meaning
====================  ===========================================================================
band, vctrl_v         6.0 GHz lock point of the loaded oscillator
vbn_ring_v            settled footer bias of the ring and the chain
tvco_ps               ring period at the lock point
t_rst_ps              wider of ``up`` and ``dn`` with aligned edges
dt_ps                 Δt, the mean width of the clipped ``up_trk`` and ``dn_trk``
dt_skew_ps            difference of the two clipped widths
clip_ps               clip point Δt − t_rst
clip_over_tvco        clip point over T_vco at the lock point
clip_ratio_min, max   smallest and largest clip point over T_vco in the lock band and bands 0 and 15
w_lock_ps             largest phase error below which every cycle sets ``near``, worse side
w_lock_skew_ps        difference between the two sides
pfd_flag_errors       cycles with a wrong ``clip`` or ``near``
pfd_gain_errors       steps where up − dn (or the tracking pair) falls with the phase or has the wrong sign
gain_slope            slope of up − dn width against phase within ±200 ps
cycles                counted cycles
retry_guard_restarts  step attempts in which the retry guard put back the last accepted solution
====================  ===========================================================================

The clip point at bands 0 and 15 takes t_rst from the lock band, because the
core does not see the band.

A ``clip`` is wrong when it disagrees with the pulse outlasting Δt. The pulse
is taken less the tracking gate's own shortening (the median of ``up`` minus
``up_trk`` in unclipped cycles), and a pulse within 4 ps of Δt may go either
way. A ``near`` is wrong when it is set beyond, or missing inside, the lock
window of its side.

Results
-------

Each corner was run on commit 0b487c1 with
``signoff sim signoff/niara.toml pfd --corner CORNER --out build/work/2ps-CORNER``
(CORNER is tt, ss or ff). The band and ``vctrl`` are the 6.0 GHz lock points
that the bench found, and T_vco is the loaded oscillator's period there.

======  ====  ======  ========  =====  =====  =====  =====  ======  =============  ======  =====  =====  =====
Corner  Band  vctrl   vbn_ring  T_vco  t_rst  Δt     Clip   Clip/T  Clip/T, bands  W_lock  Flags  Gain   Slope
======  ====  ======  ========  =====  =====  =====  =====  ======  =============  ======  =====  =====  =====
tt      4     0.3785  0.483     166.7  35.6   296.0  260.4  1.562   1.561..1.564   32.5    0      0      1.001
ss      1     0.4008  0.552     166.7  47.8   306.8  259.0  1.554   1.550..1.572   30      0      0      1.001
ff      9     0.3774  0.429     166.6  27.8   288.4  260.6  1.564   1.559..1.575   32.5    0      0      1.001
======  ====  ======  ========  =====  =====  =====  =====  ======  =============  ======  =====  =====  =====

Times are in picoseconds and voltages in volts. "Clip" is Δt − t_rst,
"Clip/T, bands" spans the lock band and bands 0 and 15 at the lock ``vctrl``,
"Flags" is ``pfd_flag_errors`` and "Gain" is ``pfd_gain_errors``. The
detector decks ran at the 2 ps step limit, which puts the widths 0.07 to
0.58 ps above a run at 1 ps. At tt, W_lock reads 32.5 ps at 2 ps and 30 ps
at 1 ps, because ``near`` turns within a fraction of a picosecond of the
+32.5 ps step (Step limits from the cycle).

The bands at the lock ``vctrl`` give these points.

======  ====  =====  =====  =====  ======
Corner  Band  T_vco  Δt     Clip   Clip/T
======  ====  =====  =====  =====  ======
tt      0     123.0  227.7  192.1  1.561
tt      15    288.1  486.2  450.6  1.564
ss      0     149.4  279.4  231.6  1.550
ss      15    422.9  712.4  664.7  1.572
ff      0     108.5  198.7  170.9  1.575
ff      15    205.4  348.2  320.3  1.559
======  ====  =====  =====  =====  ======

The clip point is 1.55 to 1.58 T_vco over bands and corners. Δt moves with
t_rst (288.4 ps at ff to 306.8 ps at ss), so the clip point stays within
1 ps of 260 ps at 6.0 GHz. The clip point is above the 1.5 T_vco of the plan
by 9 to 11 ps, because a chain stage lasts 0.167 T_vco and the fixed gates
around it add a little, and it lies inside the 1.3 to 1.7 of the rows with
room on both sides.

W_lock is 30 to 32.5 ps at the three corners, because two chain stages
(56 ps) set it and the gates on either side of the comparison slow down
together. Every ``clip`` agrees with the pulse length at the ±5 ps steps
around the clip edge, with the 4 ps guard of the bench.

Bench time
~~~~~~~~~~

The bench prints the wall and simulator CPU time of each part. In the runs of
Results, on an AMD EPYC of 8 cores (``lscpu``) shared with other
simulations at a load average of about 2, the parts took these seconds of
simulator CPU time.

============  ===  ===  ===  ================================================
Part          tt   ss   ff   Note
============  ===  ===  ===  ================================================
bias          0    0    0    1.2 µs at a 2 ns step
lock point    17   18   19   five or six oscillator runs of 2 ns
coarse steps  36   38   31   12 cycles of 1.5 ns, seven of them cut to 0.9 ns
fine steps    33   34   31   11 cycles of 1.5 ns, six of them cut to 0.9 ns
band ends     39   42   37   two oscillator runs and two decks of 3 cycles
whole bench   125  131  119
user + sys    127  133  121  the whole ``signoff sim`` command
============  ===  ===  ===  ================================================

The budget in ``signoff/parts/pfd.toml`` is 35 minutes, and the bench uses
less than a tenth of it.

Step limits from the cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every ngspice run of the bench loads the retry guard after the kit's
BSIM-CMG (design review, CW-4). Where a Newton iterate runs away, the guard
puts back the last accepted solution before the retry, so the "Timestep too
small" stops of design note 16 no longer end a run. The limits that those
stops forced have been replaced, and the bench prints
``retry_guard_restarts``. A run that still stops fails the bench with
ngspice's message and its log. Nothing is rerun at a smaller step.

=================  ======================  ======================  ==========================================
Deck               Before                  After                   Reason for the limit after
=================  ======================  ======================  ==========================================
detector           1 ps, ``minbreak``      2 ps, default           The widths checked stay within 0.6 ps of
                   1e-16 s                 ``minbreak``            a 1 ps run. The rule of 200 points a cycle
                                                                   of the 6.0 GHz chain gives 0.83 ps,
                                                                   which costs more than the 1 ps it would
                                                                   replace.
bias               1 ns                    2 ns                    The deck gives only the levels it settles
                                                                   to, so 50 points span the 100 ns ramp.
oscillator runs    1 ps                    1 ps                    Set in ``niara.oscillator``, shared by
                                                                   the loop and divider benches.
=================  ======================  ======================  ==========================================

The detector decks are ``coarse``, ``fine``, ``band0`` and ``band15``.
Every deck integrates by trapezoids. The 1 ps limit and ``minbreak`` came
from the fine deck's stop at a 1.25e-24 s step (design note 13) and the stops
at 2 to 5 ps (design note 16), and the 1 ns bias step from a stop of the
ramp at 69 ns at ff with 2 ns.

The detector limit is not set by the rule of 200 points a cycle. The widths,
Δt and W_lock are picosecond edge times of the pulses of the core and the
window, and the window's replica chain runs at the ring's 6.0 GHz.
At that signal the rule gives 0.83 ps, finer than the 1 ps it would replace
and dearer. The first limit tried took the reference as the signal,
200 points of the shortest reference cycle of 0.9 ns, which is 4.5 ps (The
4.5 ps trial, below). Its width errors, up to 3.2 ps, were larger than the
2.5 ps grid that W_lock is read on. The bench therefore takes 2 ps, the
longest limit of the hand sweep below whose widths all stay within 0.6 ps of
the 1 ps run.

Before and after
^^^^^^^^^^^^^^^^

The bench before the change (commit 1c69e6b) and after it (commit 0b487c1)
were run at each corner, each into its own folder, with ``/usr/bin/time -f
"%U %S" signoff sim signoff/niara.toml pfd --corner CORNER --out
build/work/RUN`` (RUN is before-CORNER or 2ps-CORNER). Between the two
commits the bench also dropped ``minbreak``, moved the bias deck to a 2 ns
step, gave its own nets their wire loads and began to print its restart
count. The machine is an AMD EPYC of 8 cores (``lscpu``), shared with other
simulations. The runs before met a load average of about 6 and the runs
after one of about 2, so the CPU times carry part of that difference. The
time points do not.

The shift column gives after less before. Shifts of ``t_rst_ps``,
``dt_ps`` and ``clip_ps`` are taken from the step tables of the wrdata
files, to 0.01 ps, and the others from the printed digits.

====================  ========  ========  =======  ========  ========  =======  =========  ========  =======
Figure                tt        tt        Shift    ss        ss        Shift    ff         ff        Shift
                      before    after              before    after              before     after
====================  ========  ========  =======  ========  ========  =======  =========  ========  =======
band                  4         4         0        1         1         0        9          9         0
vctrl_v               0.3785    0.3785    0        0.4008    0.4008    0        0.3774     0.3774    0
vbn_ring_v            0.4827    0.4827    0        0.5523    0.5523    0        0.4285     0.4285    0
tvco_ps               166.7     166.7     0        166.7     166.7     0        166.6      166.6     0
t_rst_ps              35.65     35.62     −0.03    47.95     47.78     −0.17    27.78      27.81     +0.03
dt_ps                 295.6     296       +0.39    306.4     306.8     +0.32    287.9      288.4     +0.54
dt_skew_ps            1.924     1.845     −0.079   2.723     2.686     −0.037   1.341      1.153     −0.188
clip_ps               260       260.4     +0.42    258.5     259       +0.49    260.1      260.6     +0.51
clip_over_tvco        1.560     1.562     +0.002   1.551     1.554     +0.003   1.561      1.564     +0.003
clip_ratio_min        1.557     1.561     +0.004   1.546     1.550     +0.004   1.557      1.559     +0.002
clip_ratio_max        1.562     1.564     +0.002   1.571     1.572     +0.001   1.571      1.575     +0.004
w_lock_ps             30        32.5      +2.5     30        30        0        32.5       32.5      0
w_lock_skew_ps        2.502     0.00267   −2.499   0.00256   0.002873  +0.0003  0.0001987  0.001508  +0.0013
pfd_flag_errors       0         0         0        0         0         0        0          0         0
pfd_gain_errors       0         0         0        0         0         0        0          0         0
gain_slope            1.001     1.001     0        1.002     1.001     −0.001   1.001      1.001     0
cycles                21        21        0        21        21        0        21         21        0
retry_guard_restarts  0         0         0        0         0         0        0          0         0
====================  ========  ========  =======  ========  ========  =======  =========  ========  =======

Every row is met at every corner, before and after. The bench before did not
print ``retry_guard_restarts``, and its count is the sum over the runs' logs.
The figures moved for these reasons.

- ``t_rst_ps``, ``dt_ps``, ``clip_ps`` and the three clip ratios moved with
  the step limit and the wire loads together. Each deck below, rerun by hand
  at 1 ps with the wire loads in place, reads every width of the 2 ps run
  higher by 0.17 to 0.58 ps (ff coarse), 0.07 to 0.31 ps (ss coarse) and
  0.13 to 0.35 ps (tt fine). The wire loads alone, at 1 ps, moved the widths
  by −0.15 to +0.05 ps at ff and −0.26 to +0.03 ps at ss. The two nearly
  cancel in ``t_rst_ps``, which read 47.95 ps before, 47.69 ps with the
  wire loads at 1 ps and 47.78 ps at 2 ps at ss, and 27.78, 27.63 and
  27.81 ps at ff. At tt the wire loads were not run apart from the limit.
  Over every width of the four decks, the runs after read −0.21 to +0.63 ps
  against the runs before. The largest shift at each corner is a clipped
  tracking pulse, at −400 ps or at a clip-edge step, which carries the error
  of both its edges and of the chain.
- ``w_lock_ps`` at tt rose from 30 to 32.5 ps, because the +32.5 ps step now
  sets ``near``. The fine deck of ``2ps-tt``, rerun by hand at 1 ps, clears
  ``near`` at +32.5 ps and gives the same flags everywhere else. With
  ``flag`` and ``lock_late`` probed at half the supply, at that step
  ``lock_late`` falls 3.72 ps before
  ``flag`` at 2 ps and 3.86 ps before it at 1 ps, and the flag register's
  decision lies between the two. The +32.5 ps step therefore sits within
  0.14 ps of the point where ``near`` turns, and the step limit decides
  which of the two grid points W_lock reads. The 2 ps limit does not undo
  this shift of the 4.5 ps trial. ``w_lock_skew_ps`` at tt fell from 2.5 ps
  to 0.003 ps for the same reason. Both readings lie inside the 20 to 45 ps
  of the row.
- ``dt_skew_ps`` fell by 0.04 to 0.19 ps, because the clipped ``dn_trk`` at
  −400 ps grew more than the clipped ``up_trk`` at +400 ps (+0.63 against
  +0.44 ps at ff, +0.42 against +0.35 ps at tt).
- ``gain_slope`` at ss moved by 0.001 and ``w_lock_skew_ps`` at ss and ff by
  a few femtoseconds, within their spread.
- ``band``, ``vctrl_v``, ``tvco_ps`` and ``vbn_ring_v`` printed the same
  digits. The oscillator runs did not change, and the 2 ns bias step moved
  ``vbp`` and ``vbn_ring`` by at most 30 nV.
- The guard acted in none of the runs after. It acted 124 times at ff in the
  4.5 ps trial, and 14 times in the ff coarse deck at 2 ps without the
  bench's wire loads (the hand sweep below).

The ngspice runs wrote these time points, and the whole command took these
seconds of CPU time (user and system).

====================  ==========  ==========  ==========  ==========  ==========  ==========
Deck                  tt before   tt after    ss before   ss after    ff before   ff after
====================  ==========  ==========  ==========  ==========  ==========  ==========
bias                  1,214       614         1,214       614         1,214       614
coarse                14,188      7,226       14,188      7,281       14,189      7,228
fine                  13,238      6,755       13,253      6,769       13,238      6,755
band0                 4,554       2,317       4,612       2,346       4,522       2,301
band15                7,760       3,922       11,210      5,651       5,651       2,864
oscillator runs       14,489      14,489      15,096      15,096      16,091      16,091
restarts              0           0           0           0           0           0
user + sys            206.5 s     127.1 s     207.2 s     133.4 s     199.0 s     120.8 s
====================  ==========  ==========  ==========  ==========  ==========  ==========

The detector decks wrote 1.95 to 1.98 times fewer points, and the bench took
0.61 to 0.64 of the CPU time before. Part of that saving may come from the
lighter load.

The 4.5 ps trial
^^^^^^^^^^^^^^^^

The detector decks first ran at 4.5 ps, 200 points of the shortest
reference cycle, on commit a88633b, with the same command into
``build/work/after-CORNER``. The ff corner was also run on commit ab711ac,
which had the 4.5 ps limit but not yet the wire loads on the bench's own
nets (``step-ff``). These runs met a load average of about 6. Every row was
met, with these figures.

====================  ==========  ==========  ==========  ==========
Figure                tt          ss          ff          ff, limit
                                                          only
====================  ==========  ==========  ==========  ==========
t_rst_ps              36.32       48.26       28.93       29.25
dt_ps                 298.2       308.4       290.1       290.6
dt_skew_ps            0.6536      2.064       0.8316      0.3689
clip_ps               261.9       260.1       261.2       261.4
clip_over_tvco        1.571       1.560       1.567       1.569
clip_ratio_min        1.569       1.556       1.564       1.566
clip_ratio_max        1.571       1.574       1.589       1.592
w_lock_ps             32.5        30          32.5        32.5
w_lock_skew_ps        0.001616    0.003876    0.003465    0.00348
pfd_flag_errors       0           0           0           0
pfd_gain_errors       0           0           0           0
gain_slope            1.002       1.003       1.000       1.000
retry_guard_restarts  0           0           124         168
coarse, fine points   3,363       3,357       3,467       3,470
                      3,140       3,141       3,245       3,255
band0, band15 points  1,073       1,086       1,086       1,097
                      1,787       2,566       1,336       1,350
user + sys            82.2 s      92.1 s      121.0 s     103.1 s
====================  ==========  ==========  ==========  ==========

The band, ``vctrl_v``, ``vbn_ring_v``, ``tvco_ps`` and ``cycles`` rows were
the same as in the runs before. Over every width of the four decks, the
4.5 ps runs read 0.0 to 3.5 ps above the runs before. ``dt_ps`` rose by 2.0
to 2.6 ps, ``clip_ps`` by 1.1 to 1.9 ps, and ``clip_ratio_max`` at ff by
0.018, in band 0, the fastest band. At 4.5 ps the widths scatter by about
±0.7 ps from step to step (``up`` at ff reads 27.1 to 28.4 ps where the
feedback leads, against 26.71 ps at every such step at 1 ps), which is as
large as the skew itself, so ``dt_skew_ps`` fell by 0.5 to 1.3 ps. W_lock at
tt read 32.5 ps for the reason given above. The guard acted at ff only, and
its restarts took part of the saving there.

Hand sweep of the limit
^^^^^^^^^^^^^^^^^^^^^^^

The coarse deck of ``step-ff`` was rerun by hand at other limits, with
``niara.spice.run`` and the bench's step table. The shifts are against the
1 ps run, over every width of the 11 steps.

=====  ===========  ========  ======  ======================  ===============
Limit  Time points  Restarts  CPU     t_rst (aligned ``up``)  Width shifts
=====  ===========  ========  ======  ======================  ===============
0.5    28,089       0         123 s   27.73                   −0.11 to −0.03
1      14,189       0         67 s    27.78
2      7,265        14        49 s    27.96                   +0.13 to +0.57
3      5,042        47        33 s    28.33                   +0.32 to +1.40
4.5    3,470        64        26 s    29.25                   +0.56 to +3.20
=====  ===========  ========  ======  ======================  ===============

Limits are in picoseconds, widths in picoseconds. The 1 ps limit was within
0.11 ps of the 0.5 ps run, so it stands for the converged widths. The
largest shift at every limit is the clipped ``dn_trk`` at −400 ps. At 1 ps
the deck needed no restart and no ``minbreak``.

The decks of the runs after were rerun by hand at 1 ps in the same way,
with the wire loads in place, against their 2 ps widths.

==================  ===========  ===========  ================  ==============================
Deck                Points 1 ps  Points 2 ps  Width shifts      Flags
==================  ===========  ===========  ================  ==============================
ff coarse           14,189       7,228        +0.17 to +0.58    the same
ss coarse           14,188       7,281        +0.07 to +0.31    the same
tt fine             13,215       6,755        +0.13 to +0.35    ``near`` at +32.5 ps differs
==================  ===========  ===========  ================  ==============================

None of these runs needed a restart. The ff coarse deck is that of
``after-ff`` at 1 ps, which is the same deck as that of ``2ps-ff`` but for
the limit. The tt fine deck at 1 ps with the default ``minbreak`` stopped at
8.32 ns with "Timestep too small ... timestep = 1.25e-24" on ``vb3``, with
no restart of the guard, so it was run with ``minbreak=1e-16`` as in the
bench before. The guard does not act on this stop of design note 13. The
2 ps decks of the three corners ran through, but the stop depends on where
the source corners fall against the steps, so a deck with other knots may
still meet it, and the bench then fails with ngspice's message.

These were not run. No rerun with ``--at cwire=0.3e-15`` was made after the
change. The detector decks still start from ``uic``, which design note 7
brought in against a failed operating point at ff and −40 °C. It was kept
because the warm-up cycle needs it as well, and it was not tried without.
The oscillator runs keep the 1 ps limit of ``niara.oscillator``. The rule of
50 points a cycle would give 2.2 ps there, from band 0 at ff (9.2 GHz).

Bench sizing
~~~~~~~~~~~~

The bench runs only the cycles and oscillator runs that its rows need. Run
at tt with ``/usr/bin/time -f "%U user %S sys %e wall" signoff sim
signoff/niara.toml pfd --corner tt -j 1 --out build/work/size-pfd-before``
on commit 9f6cd7d, it took 862 s of CPU time (user and system) and 867 s of
wall time, with other simulations sharing the machine. The same command into ``build/work/size-pfd-after-2`` on commit
b075f07 took 623 s of CPU time and 629 s of wall time, 28 % less. These parts
were cut:

- The band search of the lock point. The period of the loaded ring grows
  almost linearly with the band code, so the bench interpolates the period
  between the bands it knows in place of bisecting. It runs three or four
  bands at mid-window in place of six (tt, ss and ff of the last CI run). The
  pair around 6.0 GHz, the choice of the nearer band and the secant are those
  of ``niara.oscillator.lock_point``.
- The separate T_vco run at the lock point, which repeated the deck of the
  last secant run. T_vco now comes from that run.
- One third of every oscillator run. The runs stop at 2 ns in place of 3 ns
  and are measured from 1 ns on, as before. On the oscillator waveforms of
  the run before, the frequency from the edges up to 2 ns differs from that
  up to 3 ns by at most 3e-5, against the 2e-4 to which the secant
  converges. Band 15 runs 3 ns, because it can make fewer than four edges by
  2 ns.
- The ±2.2 T_vco steps of the coarse deck. At 6.0 GHz they lie between the
  ±200 and ±400 ps steps, and the ±400 ps steps are already beyond the
  2 T_vco from which the clipped width is taken.
- The ±9 ps steps around the clip edge. The ±5 ps steps, just outside the
  4 ps guard, test ``clip`` on both sides of the point where it turns.

The figures moved by no more than their resolution. For pulse widths and
the quantities made from them this is taken as 0.1 ps, and for
``dt_skew_ps`` as the spread between the two clipped cycles of one side in
the runs before (0.08 ps at tt, 0.2 ps at ff). For ``vctrl_v`` and
``tvco_ps`` it is the window of ±2e-4 of 6.0 GHz in which the secant stops
(±0.033 ps of T_vco), and for ``w_lock_ps`` the 2.5 ps step. At tt every
figure printed the same digits as before except these.

=============  ======  =====  ===========================================
Figure         Before  After  Reason
=============  ======  =====  ===========================================
dt_skew_ps     2.024   1.958  one clipped cycle a side in place of two
cycles         27      21     six steps fewer
=============  ======  =====  ===========================================

At ss and ff (the same command, with ``--corner ss`` into
``build/work/size-pfd-after-2-ss`` on commit b075f07 and ``--corner ff``
into ``build/work/size-pfd-after-2-ff`` on commit 8c2f621) every row is met,
and the figures are compared with the last CI run. At ss only
``dt_skew_ps`` (2.736 to 2.725 ps) and ``cycles`` changed. At ff the secant
stopped one run later, because the second run gave 2.03e-4 in place of
1.97e-4 above 6.0 GHz, so ``vctrl_v`` fell by 0.11 mV (0.3775 to 0.3774 V)
and ``tvco_ps`` rose by 0.034 ps (166.6 to 166.7 ps), both inside the window
of the secant. ``dt_skew_ps`` moved from 1.531 to 1.402 ps, within the
0.2 ps spread of the clipped cycles at ff, and Δt, the clip points and
W_lock printed the same digits. The ngspice runs of the bench wrote 26 %,
27 % and 24 % fewer time points in total at tt, ss and ff than before (the
run before at tt, the CI run at ss and ff), which measures the cut without
the load of the machine.

Two larger cuts were tried and left out, because they change what the bench
measures (design notes 16 and 17).

A second round cut the bench by another fifth. The bench before it (commit
4bb0ca9, exported to a folder of its own with only the bias port of design
note 18 added) and after it (commit a5ddf55, the same files as the tt runs
of Bench time) were run side by side at tt, so that both saw the same load,
with ``/usr/bin/time -f "%U user %S sys %e wall" signoff sim
signoff/niara.toml pfd --corner tt -j 1 --out build/work/speed-pfd-tt-NAME``
(NAME ``before2`` and ``after2``). The parts took these seconds of simulator
CPU time.

============  ======  =====  =========================================================
Part          Before  After  Change
============  ======  =====  =========================================================
lock point    70      32     five oscillator runs in place of seven, and a lighter deck
coarse steps  164     156    deck stops 0.6 cycle after its last edge, merged loads
fine steps    154     122    the same
band ends     154     111    the same, and the two oscillator runs sized to their period
whole bench   542     421
user + sys    546     424    the whole ``signoff sim`` command
wall          553     432
============  ======  =====  =========================================================

These parts were cut:

- The lock point search is ``niara.oscillator.lock_point``, shared with the
  loop and divider benches. It runs band 0 first and then the codes where
  the period line through the bands already run crosses 6.0 GHz, so band 15
  is no longer run at mid-window. The secant starts from a gain of 1.2 times
  the frequency a volt in place of 6 GHz a volt, and at tt it stopped after
  two runs in place of three.
- The oscillator deck loads ``outbuf`` with the clock gate's input stage in
  place of the whole ``clkgate``, whose 56 devices took a third of each
  oscillator run. On bands 4 at tt, 0 at ff and 2 at ss the frequency moved
  by at most 3e-6 (oscillator deck alone, run by hand). A test checks the
  stage against the ``clkgate`` netlist.
- The runs at bands 0 and 15 at the lock ``vctrl`` are sized from the line
  through the lock band and band 0, so band 15 runs 2.4 ns in place of
  3 ns at tt.
- The four copies of the pump's input gate on ``up`` and the four on ``dn``
  are one copy each with four times the fins. On the first 4 ns of the tt
  coarse deck, run by hand both ways, the time points were the same and no
  edge moved by 0.01 fs.
- Each detector deck stops 0.6 cycle after its last reference edge in place
  of a whole cycle. The flags are read half a cycle in and every pulse of the
  last step has ended by then. The bench now fails if a deck gives fewer
  cycles than it sent, or if a pulse is still high at the end of a run.

Every figure printed the same digits except ``vctrl_v``, 0.3785 V before and
0.3786 V after. The secant stopped at 0.37855 V (6.00025 GHz) in place of
0.37852 V (5.99997 GHz), both inside its window of 2e-4. The detector decks
wrote 2,851 fewer time points (5.7 %), and in the step table one
``up_trk`` width moved from 64.0 to 64.1 ps, a change in the last digit.

The same pair of commands at ss and ff (NAME ``before`` and ``after``, on
commit 8bacb2b for the bench after) took these seconds of CPU time (user and
system) for the whole command.

======  ======  =====  ======
Corner  Before  After  Change
======  ======  =====  ======
tt      546     424    -22 %
ss      610     494    -19 %
ff      552     458    -17 %
======  ======  =====  ======

At ss ``vctrl_v`` printed 0.4009 in place of 0.401 V (0.40093 V at
5.99945 GHz against 0.40099 V at 5.99968 GHz), and two clipped ``dn_trk``
widths in the step table moved by 0.1 ps in the last digit. At ff the secant
stopped one run earlier, at 0.37745 V and 6.00081 GHz (1.35e-4 above, inside
the window) in place of 0.37737 V and 5.99996 GHz, so ``tvco_ps`` printed
166.6 in place of 166.7 ps and the clip-edge steps, which are placed from
T_vco, moved by 0.1 ps. ``dt_skew_ps`` went from 1.402 to 1.4 ps and
``w_lock_skew_ps`` from 0.0047 to 0.0002 ps, both within their spread. Every
figure that a row reads (``clip_over_tvco``, ``clip_ratio_min``,
``clip_ratio_max``, ``pfd_flag_errors``, ``w_lock_ps``, ``pfd_gain_errors``
and ``gain_slope``) printed the same digits at all three corners.

Three more cuts were tried by hand on the tt decks and left out. The KLU
solver made the first 4 ns of the coarse deck 29 % slower (52 s against
40 s of CPU time). An ideal source in place of the ``bias`` leaf in the
oscillator deck moved the frequency by 0.14 %, because ``vbp`` moves with
the ring's current. A run measured from 0.6 to 1.4 ns in place of 1 to
2 ns would save 30 % of each oscillator run, but on the oscillator runs
at tt, ss and ff it differed by up to 1.4e-4 from the 1 to 3 ns window,
close to the secant's 2e-4, because the ring takes about 1 ns to settle
after its start.

The lock point search needs five oscillator runs at tt and ss and six at
ff. It runs bands 0, 3 and 4 and two secant steps at tt, bands 0 and 1 and
three secant steps at ss, and bands 0, 6, 8 and 9 and two secant steps at ff
(``niara.oscillator.lock_point`` called by hand on the loaded oscillator
deck of each corner). The first band guess takes a code to add 9 % of
band 0's period, against 8.9 % at tt, 11.6 % at ss and 5.9 % at ff, and the
secant starts from a gain of 1.2 times the frequency a volt, against 1.24
at tt, 0.75 at ss and 1.86 at ff. A step and a gain fitted to band 0's
frequency would save the fourth band run at ff and the third secant run at
ss, about 9 s of CPU time each. They were left out, because the saving is
small and the secant at ss would then stop at another ``vctrl``. On the tt
runs of the bench, the frequency measured from 1.0 to 1.5 ns differs from
that of 1 to 2 ns by at most 2.9e-5, but a run must also hold five periods
after the start-up, which takes it to 1.83 ns at 6.0 GHz, so the run length
was left as it is.

A third round shortens the cycle after a short step. A step of less than one
VCO period holds the launch for less than 200 ps, and the chain and the flags
settle long before 0.9 ns, so the cycle after it lasts 0.6 of a full one.
Long steps keep the full cycle, because they set the chain's recovery (design
note 17). The coarse deck has seven short cycles of twelve, and the fine deck
six of eleven. The tt coarse deck of the bench was run by hand with full and
with short cycles. No pulse width moved by more than 0.03 ps (``dn_trk`` at
−400 ps, 294.61 to 294.64 ps), every flag read the same, and the deck wrote
14,188 time points in place of 18,388.

The bench before this round (commit f305248, exported to a folder of its own)
and after it (commit 34eb6fb) were run side by side at tt, and after it at ss
and ff, with ``/usr/bin/time signoff sim CONFIG pfd --corner CORNER``. CONFIG
was a copy of ``signoff/niara.toml`` with ``patience = 3``, because 30 to 70
other simulations shared the 8 cores, every ngspice run got about an eighth
of a core, and the 35-minute budget stopped the first run before at its band
ends. The CPU time of each run is inflated by that load. The detector decks
wrote these time points, which do not depend on the load, and the parts at
tt took these seconds of simulator CPU time.

============  ======  ======  =========  =========
Deck or part  Before  After   CPU tt     CPU tt
                              before     after
============  ======  ======  =========  =========
lock point                    34 s       35 s
coarse steps  18,388  14,188  206 s      172 s
fine steps    16,825  13,236  181 s      156 s
band ends     12,314  12,314  160 s      154 s
user + sys                    595 s      530 s
============  ======  ======  =========  =========

The time points are those at tt. At ff the coarse and fine decks wrote
14,189 and 13,238 in place of 18,389 and 16,827. Before the round, the
decks at tt were the same as those of the 8-core CI run of commit 23d3aa5,
to the time point. At tt every figure printed the same digits as before
except ``dt_skew_ps`` (1.958 to 1.924 ps) and ``clip_ps`` (259.9 to 260 ps,
a shift of a few hundredths across the rounding). At ff only ``dt_skew_ps``
(1.4 to 1.34 ps) and ``w_lock_skew_ps`` (2.3e-4 to 2.0e-4 ps) changed, against
the CI run, and at ss only ``dt_skew_ps`` (2.725 to 2.724 ps) and
``w_lock_skew_ps`` (2.3e-3 to 2.6e-3 ps). In the step table of the fine deck
at tt, the −258 ps clip-edge step is placed 0.04 ps further out, and because
it lies on the soft edge of the window its ``dn_trk`` moved by 0.23 ps and
its ``up_trk`` by 0.14 ps.
Every other width in the table moved by 0.03 ps or less, and every flag read
the same. Every figure that a row reads printed the same digits at the
three corners.

These cuts were tried by hand on the same deck and left out:

- A longer step limit. With short cycles, 1.25 and 1.5 ps wrote 20 % and
  33 % fewer time points, but moved t_rst from 35.65 to 35.68 and 35.71 ps
  and the clipped ``dn_trk`` at −400 ps from 294.64 to 294.73 and
  294.82 ps, so ``dt_ps`` would print 295.7 and 295.8 in place of 295.6. At
  2 ps t_rst was 35.81 ps. The detector decks kept 1 ps then, and now run
  at 2 ps (Step limits from the cycle).
- Short cycles of 0.7 ns. The same ``dn_trk`` moved by 0.07 ps, and the
  400 ps step would fall outside the half cycle within which the bench reads
  a cycle.
- No warm-up in band 15, where every band switch is closed. The first launch
  still gave a ``dn_trk`` of 305.3 ps against 484.8 ps after the warm-up, so
  every deck keeps its warm-up.

Device count
------------

==============================  =======  =====  ==========================================
Part                            Devices  Fins   Note
==============================  =======  =====  ==========================================
pfd_core                        42       72     two flip-flops, reset gate
pfd_window                      94       261    replica, launch, gates, two flag registers
ring_stage, 11 copies           110      8140   ten in the chain, one as its load
band_bank, 10 copies            80       2400   one on every chain stage
Total                           326      10873
==============================  =======  =====  ==========================================

The tenth stage and its bank add 18 devices. Taking ``near`` from the chain
through one inverter in place of a seven-inverter delay removes 12, shortening
the ``up_d`` and ``dn_d`` delays from six inverters to two removes 16, and the
replica adds 8, so the PFD has two devices fewer than with nine stages.
Almost all of the fins are in the replica, which follows the ring's own
sizes. The chain draws current only while a pulse runs through it.

Design notes
------------

Each failure below was met during the design, with its cause and its fix.

#. **First chain stage slow.** With ``launch_n`` leading ``launch_p``, the
   first stage took 155 ps against 35 ps for the others (band 0, tt). Its
   ``out_p`` rose at once through the pfet, while ``out_n`` still had to fall
   through the starved tail. With both outputs high, the latch nfet on
   ``out_p`` took the tail current away from ``out_n``. Now ``launch_p`` leads
   and ``launch_n`` is its inverse, and nine stages take 303 ps instead of
   415 ps.
#. **First long launch slow.** The first long pulse after the operating point
   gave a window of 712 ps, and every later one 628 ps (band 8, tt, with the
   ring stage as it was then). The band-bank nodes behind open switches start
   from their DC values and only reach their working levels after the chain
   has switched. The bench therefore sends one long launch before the steps
   that count. In the loop the chain switches every cycle.
#. **Window too long in the fast bands.** With the real stage, the first cut
   gave Δt = 1.34 T_vco + 63 ps (bands 0 and 15 at ``vctrl`` = 0.35 V, tt),
   which is 1.72 T_vco at 6 GHz. The launch taper and the receiver caused the
   offset. Delaying ``up`` and ``dn`` into the tracking gates by six inverters
   of 42 nm cut it to 27 ps (1.51 T_vco at 6 GHz by the same fit).
#. **clip missed slightly clipped cycles.** The first run at tt
   (``signoff sim signoff/niara.toml pfd --corner tt``) gave four flag errors:
   ``clip`` stayed low in cycles whose tracking pulse was cut by up to 5 ps.
   The register sampled the chain's ``arrive_n`` side, which falls through the
   starved tail well after ``arrive_p`` rises and closes the gates, and it was
   clocked by ``launch_p``, before the delayed gate inputs fell. Now
   ``arrived`` is the inverse of ``arrivedb`` and the flag clock is ``up_d``
   OR ``dn_d``.
#. **Receiver load out of date.** The receiver was first sized as a ring-stage
   input (48 fins), and the ring stage then grew to 96 fins. A spare
   ``ring_stage`` now loads the last chain stage, so the load follows the
   ring.
#. **Soft window edge.** The gate cuts a pulse gradually over its last few
   picoseconds, so a single Δt can't separate clipped from unclipped cycles to
   2 ps. The second tt run counted one error at +394 ps, where the pulse was
   3.4 ps short of the clipped width but ``up_trk`` was already 1.7 ps short.
   The check now compares each side with its own clipped width, less its own
   gate delay, with a 4 ps guard. The same run, measured again that way, has
   no error.
#. **No operating point at ff.** At ff and -40 °C the operating point of the
   detector deck failed (timestep too small on ``ref``). The detector decks now
   start from zero (``uic``), and the warm-up cycles set every latch before the
   steps that count.
#. **Feedback steps overlapping.** In the bench, a large step followed by a
   large step of the other sign put the feedback source's knots out of order.
   The feedback pulse is now a quarter of the reference period wide.
#. **Ring at 3.3 to 3.7 GHz in the bench.** The bench first took the chain's
   footer bias from the ``bias`` leaf's ``vbn`` (about 1 µA a fin,
   0.214 to 0.224 V), so at the oscillator bench's lock points the ring ran at
   3.3 to 3.7 GHz and Δt/T_vco was measured away from lock (1.397 at tt,
   and 1.288 in band 15 at ss). The ring and the chain now take ``vbn_ring``
   from the ``ring_bias`` leaf, as in the loop, and the ring runs at 6.0 GHz
   at the lock points.
#. **Clip point at 1.02 to 1.19 T_vco.** The nine-stage window gave
   Δt = 223.8, 218.6 and 225.2 ps with t_rst = 35.7, 48.0 and 27.8 ps at tt,
   ss and ff (pfd bench of the last CI run before this change), and the rows
   judged Δt/T_vco. The tracking pulse of an error e is e + t_rst wide, so the
   clip point was Δt − t_rst, 1.13, 1.02 and 1.19 T_vco.
   Nine to 16 % of modulator cycles clipped. The rows now judge
   (Δt − t_rst)/T_vco, and the window was lengthened (next two notes).
#. **Clip point still moving with t_rst (attempt 1).** Ten stages, launched
   through the reset-path replica, with ``up_d`` still six inverters long,
   gave Δt = 263.1, 261.1 and 263.5 ps at tt, ss and ff with t_rst = 35.7,
   48.0 and 27.8 ps, so the clip point was 1.36, 1.28 and 1.41 T_vco (coarse
   deck of ``signoff sim signoff/niara.toml pfd --corner CORNER -j 1 --out
   build/work/pfd-pfd-CORNER`` on the working tree before commit 5c7cc8c).
   The six 42-nm ``up_d`` inverters slowed down at ss as much as the replica,
   so Δt stayed put while t_rst moved. With ``up_d`` cut to two inverters
   (attempt 2, the circuit of commit 5c7cc8c), Δt follows t_rst and the clip
   point is the same at every corner (Results). The internal delays quoted in
   Window and Chain behaviour come from a run of attempt 2 with the same
   command whose coarse deck also wrote the chain and window nodes.
#. **near too narrow (attempt 1).** With ``near`` sampling a 1-fin, 21-nm
   inverter on ``ch2_p`` and the flag clock behind six ``up_d`` inverters,
   ``near`` was set only with aligned edges at tt and ff, and not even then at
   ss, so W_lock was below 20 ps (same runs as the previous note). The flag
   clock came too late. The two-inverter ``up_d`` moves it 24 ps earlier at
   tt, and a 42-nm inverter on the tap adds a few picoseconds back. In
   attempt 2 ``near`` is set at ±30 ps and clear at ±40 ps at every corner.
#. **Fine deck aborted.** The fine deck stopped at tt, ss and ff with
   "Timestep too small ... timestep = 1.25e-24" on a band-bit source, exactly
   at a corner of the feedback or reference source, with both pulse and PWL
   sources. Gear integration, ``rshunt`` and a wider ``abstol`` stop at the
   same instant, and moving every knot by 0.1 ps moves the stop with it (tt
   deck alone, run by hand). A 0.9 ps step limit passes, and so does
   ``minbreak=1e-16`` at the 1 ps step. The bench first used the 0.9 ps limit
   (commit 5c7cc8c), which made the detector decks about 60 % slower, and then
   set ``minbreak``. The bench has since dropped ``minbreak`` and runs the
   detector decks at 2 ps, where no deck stopped at the three corners. The
   retry guard does not act on this stop. The tt fine deck of the 2 ps
   bench, rerun by hand at 1 ps, stopped here again with no restart (Step
   limits from the cycle).
#. **Feedback knots before time zero.** With the deck starting 0.3 ns before
   the first reference edge, the warm-up step that the feedback leads put the
   first feedback corner before zero, and the core saw no aligned cycle. Every
   deck now starts after its largest lead.
#. **Lock point without its cells.** The loaded oscillator of the lock point
   search contains ``mmd_inbuf``, ``outbuf`` and ``clkgate``, which were
   missing from the bench's cell list, so ngspice stopped on an unknown
   subcircuit. They are listed now.
#. **Detector decks at a longer step.** With the step limit of the coarse
   deck raised from 1 ps to 2, 3, 4 or 5 ps (the tt deck of the bench, run by
   hand), ngspice stopped with "Timestep too small" between 0.37 and 9.8 ns,
   at a step of 1.25e-12 times the limit. Gear integration, ``trtol=1`` and
   ``itl4=50`` stop as well, and with ``vbn_ring`` held by a source the run
   stops on ``refr`` in place of ``vbn_ring``. Once a step fails to
   converge, none of the retries at an eighth of the step converges down to
   the minimum step. The detector decks kept the 1 ps limit until the retry
   guard of design review CW-4 put back the last accepted solution before
   each retry. They now run at 2 ps (Step limits from the cycle).
#. **Shorter reference cycle.** A cycle of six VCO periods, at least 1 ns,
   with the reference high for 0.75 ns as before, made the tt bench 24 %
   cheaper. The clipped widths grew by 0.45 to 0.78 ps and the full pulses
   moved by up to 0.1 ps, because the step before still acts after 1 ns
   (``build/work/size-pfd-after-1``, the tt command of Bench sizing). The
   cycle stays at nine VCO periods, at least 1.5 ns.
#. **Bias leaf with a new input.** The ``bias`` leaf gained the input
   ``high``, which selects the second preset level, and the bench stopped on
   its first deck (ngspice exited 1 on ``bias.sp``, because the instance had
   one node too few). The bias deck and the oscillator deck now tie ``high``
   low.
