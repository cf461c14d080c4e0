Loop logic
==========

The loop logic is the SystemVerilog that acts during a lock run. It contains
the MASH 1-1-1 modulator that sets the divider ratio, the lock detector, and
the switch that turns the acquisition pump off in lock. The top module is
``loop_logic`` (``rtl/loop_logic.sv``). You compile it for ngspice with
``make rtl``, which writes ``build/rtl/loop_logic.vvp``, and you load that file
into a ``d_cosim`` instance with ``simulation="ivlng"``.

The modulator runs on ``div_clk``. The lock detector and the pump switch run on
``ref_clk``. Each domain has its own reset synchroniser, so ``rst_n`` clears
every register at once and is released on the second rising edge of each clock.

Ports
-----

=================  ===== ======= ========================================================
Port               Dir   Domain  Meaning
=================  ===== ======= ========================================================
ref_clk            in            250 MHz reference
div_clk            in            divider output
rst_n              in    async   active-low reset
clip               in    ref     last cycle outlasted Δt (PFD)
near               in    ref     last cycle stayed inside W_lock (PFD)
ni[4:0]            in    static  integer part, 16 to 24
frac[15:0]         in    static  fraction F, in units of 1/65536
dither_en          in    static  LSB dither on
lock_preload[3:0]  in    static  consecutive-near count loaded while ``rst_n`` is low
ratio[4:0]         out   div     divider ratio NI + y, 13 to 28 (to the MMD)
acq_en             out   ref     acquisition pump on
trk_en             out   ref     tracking pump on
lock               out   ref     lock flag
clk_en             out   ref     output clock gate enable
=================  ===== ======= ========================================================

The static inputs cross into ``div_clk`` without synchronisation. They must
not change while ``rst_n`` is high.

d_cosim node order
------------------

``d_cosim`` maps the ports in declaration order and every vector MSB first.

====== ========= =================
Group  Positions Signal
====== ========= =================
input  1         ref_clk
input  2         div_clk
input  3         rst_n
input  4         clip
input  5         near
input  6 to 10   ni[4] to ni[0]
input  11 to 26  frac[15] to frac[0]
input  27        dither_en
input  28 to 31  lock_preload[3] to lock_preload[0]
output 1 to 5    ratio[4] to ratio[0]
output 6         acq_en
output 7         trk_en
output 8         lock
output 9         clk_en
====== ========= =================

``tests/cases/cosim_smoke.sp`` is a working deck with this order. Set these
options in your own deck:

* The clock bridges need a single threshold (``in_low = in_high = vdd/2``).
  With a band, a slow edge passes through the unknown state, and Icarus counts
  0 to X and X to 1 as two rising edges.
* ``d_cosim`` delays its outputs by 1 ns unless you give ``delay=1p``.
* ``sim_args`` is resolved from the directory ngspice runs in. The smoke deck
  uses ``build/rtl/loop_logic.vvp`` and runs from the project root.

Modulator
---------

The modulator is a MASH 1-1-1 of three 16-bit accumulators. Each accumulator
adds the previous stage's registered residue, and the carries are delayed to
match, so the noise-cancellation network gives::

    y[n] = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2]

with y from -3 to +4 and ``ratio = ni + y``. The modulator is enabled when
``frac`` is not zero. When it is disabled, the accumulators and the carry
history are cleared and y is 0, so integer mode gives ``ratio = ni`` in every
cycle. ``ratio`` also equals ``ni`` during reset.

With ``dither_en`` set, bit 0 of a 23-bit LFSR (x^23 + x^18 + 1) is added to the
LSB of the first accumulator. This moves the mean ratio up by half an LSB of F
(about 1.9 kHz at the output), which is not corrected.

Without dither, the sum of y over the 65536 cycles that follow the two-cycle
pipeline fill is F within one count, and the accumulated divider phase error
stays below 2 T_vco.

Lock detection
--------------

``near`` and ``clip`` come from PFD flip-flops that update when the tri-state
PFD resets, just after the rising reference edge. Both go through a two-flop
synchroniser clocked on the falling edge of ``ref_clk``, so each result is
sampled half a period after it settles and exactly once. A valid flag runs
through the same flops, and nothing is counted until it has passed.

The rule depends on the mode:

============ ================================ =====================================
Mode         Lock rises                       Lock falls
============ ================================ =====================================
integer      16 consecutive near cycles       4 cycles without near in the last 16
(F = 0)                                       (sliding window)
fractional   at most 4 clips in a 64-cycle    at least 12 clips in a 64-cycle window
(F > 0)      window                           (disjoint windows)
============ ================================ =====================================

The gap between the two thresholds is the hysteresis of the pump switch. In
integer mode a single miss never drops lock, and a single miss in every 16
cycles never lets it rise. The fractional thresholds are the register defaults
and are fixed until the register block exists.

While ``rst_n`` is low, the consecutive-near count holds ``lock_preload``
(0 to 15), so lock then needs 16 minus the preload near cycles. With ``near``
present in every cycle from reset, ``lock`` rises on the (19 - preload)th rising
edge of ``ref_clk`` after ``rst_n`` rises, and ``acq_en`` falls one edge later.
For ``acq_en`` to fall within a ten-cycle transistor run, the preload must be
at least 10.

Pump switch
-----------

=============== ======== ======== ========
State           acq_en   trk_en   clk_en
=============== ======== ======== ========
reset           0        0        0
enabled         1        1        1
enabled, lock   0        1        1
=============== ======== ======== ========

All three outputs are registered on ``ref_clk``, so they change one edge after
``lock`` and never glitch. The mode table and the sequencer will add the other
states.

Verification
------------

Each module has a self-checking Icarus testbench in ``tests/rtl/`` that prints
its cases as it runs and ends with a pass and fail count. ``tests/test_rtl.py``
compiles and runs every bench and the co-simulation deck. Results of
``python3 -m pytest -s tests/test_rtl.py`` (Icarus 13.0, ngspice 45):

================== ====== ======================================================
Bench              Result Cases
================== ====== ======================================================
mash111_tb         24/24  integer mode constant, disable clears, mean ratio and
                          y range at five fractions, phase error, dither on
lock_detect_tb     18/18  exact lock edge, preload 0, 5 and 15, one miss per 16,
                          near changing on the rising edge, loss after 4 misses,
                          fractional windows at 4, 5, 11 and 12 clips
acq_switch_tb      8/8    reset values, acq_en falls on lock and rises on loss
loop_logic_tb      15/15  outputs known 1 ps after reset and after it, ratio 24,
                          lock at edge 19 and 11 (preload 8), loss, 20 + 1/64
cosim_smoke.sp     pass   ratio 24, lock on edge 11 with preload 8, acq_en on
                          edge 12, loss on edge 40, relock on edge 60
================== ====== ======================================================

The reset tests fail on any X or Z output. The co-simulation checks the bit
order too, because a preload read LSB first would put lock on edge 18.

Design failures
---------------

**Preload lost after reset.** The synchroniser flops reset to 0, and the
counter read them as two misses in the first cycles after reset, which cleared
the preloaded count. A valid flag now passes through the synchroniser, and the
count, the miss window and the clip window wait for it.

**Double clocking in co-simulation.** With the clock bridges at
``in_low = 0.3`` and ``in_high = 0.4`` and 400 ps edges, lock rose on edge 5 in
place of edge 11. The bridge passes through the unknown state on each edge, and
Icarus treats both halves as a clock edge. The clock bridges now use a single
threshold at vdd/2. The data bridges keep the band, because ``near`` and
``clip`` settle half a period before they are sampled.

**Outputs 1 ns late in co-simulation.** Every ``d_cosim`` output lagged the
clock by 1 ns, a quarter of a reference period, because that is the default
``delay`` of the model. The deck sets ``delay=1p``.

**Reset without an edge in Icarus.** A testbench that declared ``rst_n`` with
an initial value of 0 gave no falling edge, so the asynchronous resets never
ran and the outputs stayed X until the first clock. The benches now start
``rst_n`` unknown and drive it low, as the bridge does at time 0.

**Unknown check that always failed.** In Icarus 13, ``$isunknown`` on a
concatenation returns 1 even when every bit is known. The reset test uses the
XOR reduction of the outputs, which is X on any X or Z bit.

Not yet covered
---------------

The sequencer, band search, loss-of-reference detection, the register block
and the mode table are not part of this logic yet. The fractional lock
thresholds are fixed at their defaults, and the static inputs are not
synchronised into ``div_clk``. The logic has not been through the OpenROAD
flow. A Yosys synthesis of ``loop_logic`` (read_slang, synth, check) reports
no problems.
