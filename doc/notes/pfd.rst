Phase detector
==============

The phase detector is a tri-state PFD whose tracking outputs are clipped to a
window Δt after the first edge of each cycle. The window comes from a replica
of the oscillator: nine copies of ``ring_stage``, each loaded by its own
``band_bank``, on the same ``vctrl``, footer bias and band code as the ring. Six
stage delays make one VCO period, so the window is meant to be 1.5 T_vco in
every band and at every corner. In the chain it comes out between 1.29 and
1.38 T_vco (see Results). The level ``pfd`` in ``spice/pfd.sp`` joins two
leaves and the chain:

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
pfd_window      ``up dn arrive_p arrive_n launch_p launch_n up_trk dn_trk clip near vdd vss``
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

The window opens at the first of ``up`` and ``dn`` (a NOR of the two) and
launches the chain through a taper to two 24-fin inverters. ``launch_p``
rises first and ``launch_n`` is its inverse, one gate later. The chain's
ninth output ``ch9_p`` drives a receiver inverter, whose output
``arrivedb`` closes both gates ``up_trk = up_d & arrivedb`` and
``dn_trk = dn_d & arrivedb``. A tenth ``ring_stage`` with its outputs open
loads the ninth exactly as the ring would.

``up_d`` and ``dn_d`` are ``up`` and ``dn`` delayed by six inverters (1 fin,
42 nm). The delay cancels most of the launch offset, so the tracking pulse sees
a window that starts where the chain does. Both sides keep the same delay,
so the gain is not changed.

The flags are registered by two master-slave C2MOS flip-flops clocked by
``flag``, which is ``up_d`` OR ``dn_d``. The master is open while the pulse is
high and the output changes when the pulse ends, that is when the PFD has
reset.

- ``clip`` samples ``arrived`` (the chain has delivered its edge).
- ``near`` samples the end of a fixed chain of seven inverters (1 fin, 42 nm,
  the last of 3 fins) started by ``flag``. It is set when the pulse ended
  before this chain did, which is when the phase error is less than W_lock.

Flag timing
~~~~~~~~~~~

``clip`` and ``near`` change only at the end of a cycle's pulse, 90 to 100 ps
after the PFD reset at tt, and then hold until the end of the next cycle's
pulse. In lock that is about 150 ps after the rising reference edge, and
about 530 ps after it at the largest step of the bench (400 ps). The logic samples both flags through its synchroniser on the falling
reference edge, 2 ns later, so it never sees them change on the edge that
clocks it. A cycle with no pulse at all (no edge on either input) leaves the
flags unchanged.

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
  the flags are sampled at the end of the pulse, long before the chain would
  have delivered.
- The trailing edge runs through the chain about twice as slowly as the
  leading edge, because ``launch_n`` then follows ``launch_p`` the wrong way
  round. It is back at rest long before the next cycle.
- In the chain, nine stages last about 1.4 T_vco, not 1.5 T_vco, because a
  stage driven by a full-swing step switches faster than in the ring, whose
  waveforms are nearly sinusoidal. The launch, the first stage and the
  receiver add a fixed offset, and the ``up_d`` delay takes off slightly more
  than that at the ring's own bias. The ratio is therefore lowest in the
  fastest band, and it sits near 1.35 rather than 1.5.

Bench
-----

The command bench ``pfd`` (``benches/pfd.py``) runs five ngspice decks at a
corner:

#. The ``bias`` and ``ring_bias`` leaves from a supply ramp, for that
   corner's ``vbp`` and ``vbn_ring``.
#. The ring (``spice/vco.sp``) at the 6.0 GHz lock point of the oscillator
   bench (band and ``vctrl`` for the corner), for T_vco.
#. The detector over coarse phase steps: 0, ±10, ±20, ±30, ±40, ±50, ±200,
   ±400 ps and ±2.2 T_vco.
#. Fine steps at 2 ps past the last near cycle on each side, and at ±3 and
   ±6 ps around the phase whose pulse equals Δt.
#. The ring and two far steps in bands 0 and 15, for the ratio at the band
   ends.

The ring and the chain are biased as in the loop. Every deck after the
first runs its own ``ring_bias`` leaf from a source at the settled ``vbp``,
so ``vbn_ring`` sees the diode's impedance, and the node starts at its
settled value.

``ref`` and ``fb`` come from pulse sources with 20 ps edges through 500 Ω and
a 2-fin inverter each. ``up`` and ``dn`` each drive four copies of the
pump's input gate, as the acquisition pump does, and ``up_trk`` and
``dn_trk`` one copy each. ``clip`` and ``near`` drive one small inverter each.
Each step is one reference cycle, and the flags are read at its falling
reference edge. The first two cycles are a warm-up (see the design notes) and
are not counted.

The measurement code is ``niara/pfd_measure.py`` (tests in
``tests/test_pfd_measure.py``). The bench prints these figures.

===================  ===========================================================================
Figure               Meaning
===================  ===========================================================================
band, vctrl_v        operating point of the ring and the chain
vbn_ring_v           settled footer bias of the ring and the chain
tvco_ps              ring period at that point
t_rst_ps             wider of ``up`` and ``dn`` with aligned edges
dt_ps                Δt, the mean width of the clipped ``up_trk`` and ``dn_trk``
dt_skew_ps           difference of the two clipped widths
dt_over_tvco         Δt / T_vco at the operating point
dt_ratio_min, _max   smallest and largest Δt / T_vco over the operating band and bands 0 and 15
w_lock_ps            largest phase error below which every cycle sets ``near``, worse side
w_lock_skew_ps       difference between the two sides
pfd_flag_errors      cycles with a wrong ``clip`` or ``near``
pfd_gain_errors      steps where up − dn (or the tracking pair) falls with the phase or has the wrong sign
gain_slope           slope of up − dn width against phase within ±200 ps
cycles               counted cycles
===================  ===========================================================================

A ``clip`` is wrong when it disagrees with the pulse outlasting Δt. The pulse
is taken less the tracking gate's own shortening (the median of ``up`` minus
``up_trk`` in unclipped cycles), and a pulse within 4 ps of Δt may go either
way. A ``near`` is wrong when it is set beyond, or missing inside, the lock
window of its side.

Results
-------

Each corner was run with ``signoff sim signoff/niara.toml pfd --corner CORNER``,
with the ring and the chain biased from ``ring_bias``. The band and ``vctrl``
are the 6.0 GHz lock points of the oscillator bench, and the ring runs at
6.0 GHz there.

======  ====  =====  ========  =====  =====  =====  =====  =============  ======  =====  =====  =====  ========
Corner  Band  vctrl  vbn_ring  T_vco  t_rst  Δt     Δt/T   Δt/T, bands    W_lock  Flags  Gain   Slope  Run time
======  ====  =====  ========  =====  =====  =====  =====  =============  ======  =====  =====  =====  ========
tt      4     0.379  0.483     166.4  35.7   223.8  1.345  1.324..1.371   28      0      0      1.001  22 min
ss      1     0.395  0.552     167.1  48.0   218.6  1.309  1.295..1.378   42      1      0      1.001  21 min
ff      8     0.361  0.429     165.5  27.8   225.2  1.361  1.355..1.365   18      0      0      1.001  20 min
======  ====  =====  ========  =====  =====  =====  =====  =============  ======  =====  =====  =====  ========

Times are in picoseconds and voltages in volts. "Δt/T, bands" spans the lock
band and bands 0 and 15. "Flags" is ``pfd_flag_errors`` and "Gain" is
``pfd_gain_errors``.

At tt, band 0 runs at 8.14 GHz (T_vco 122.8 ps) with Δt = 162.6 ps, and
band 15 at 3.47 GHz (287.8 ps) with Δt = 394.7 ps. The three points fit
Δt = 1.41 T_vco − 10 ps, so the ratio is now lowest in the fastest band. With
the footer at 0.48 V the chain stages switch faster than they did at 0.22 V,
and the six-inverter ``up_d`` delay now cancels more than the launch offset.
At ss the fit is Δt = 1.42 T_vco − 19 ps, because the ``up_d`` inverters
slow down more than the chain, which runs at the locked T_vco. Band 0 runs at
6.68 GHz there (149.8 ps) with Δt = 193.9 ps, a ratio of 1.295, which misses
the 1.3 bound of ``pfd_dt_ratio_low``. The ratio sits near 1.3 to 1.35, below
the 1.5 T_vco that the NIARA design review derives (DR-2). Taking the window
from the tenth stage (with an eleventh as its load) would add about
0.16 T_vco in every band and bring it near 1.5, at a cost of one
``ring_stage`` and one ``band_bank`` (18 devices).

The ss flag error is at +172.6 ps. ``clip`` was set with the pulse, less the
gate's own shortening, 5.4 ps short of the clipped width, while ``up_trk``
was already 1.7 ps shorter than in an unclipped cycle. The register and the
gates share ``arrivedb``, so ``clip`` follows the onset of the cut, and at ss
the soft window edge is wider than the 4 ps guard (see the design notes).

W_lock does not depend on the chain. It is the difference between the fixed
inverter chain and the reset delay, so it moves more than either of them, from
18 ps at ff to 42 ps at ss, and ff misses the 20 ps bound of ``pfd_w_lock``. A lock window that follows the corner less
would take part of its delay from a source that holds still at lock, such as
one replica stage, whose delay is T_vco / 6 at every corner.

Device count
------------

==============================  =======  =====  ==========================================
Part                            Devices  Fins   Note
==============================  =======  =====  ==========================================
pfd_core                        42       72     two flip-flops, reset gate
pfd_window                      114      274    launch, gates, delays, two flag registers
ring_stage, 10 copies           100      7400   nine in the chain, one as its load
band_bank, 9 copies             72       2160   one on every chain stage
Total                           328      9906
==============================  =======  =====  ==========================================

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
   input (48 fins), and the ring stage then grew to 96 fins. A tenth
   ``ring_stage`` now loads the ninth, so the load follows the ring.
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
   The feedback pulse is now 600 ps wide.
#. **Ring at 3.3 to 3.7 GHz in the bench.** The bench first took the chain's
   footer bias from the ``bias`` leaf's ``vbn`` (about 1 µA a fin,
   0.214 to 0.224 V), so at the oscillator bench's lock points the ring ran at
   3.3 to 3.7 GHz and Δt/T_vco was measured away from lock (1.397 at tt,
   and 1.288 in band 15 at ss). The ring and the chain now take ``vbn_ring``
   from the ``ring_bias`` leaf, as in the loop, and the ring runs at 6.0 GHz
   at the lock points.
