Divider-domain logic
====================

The divider domain runs on ``div_clk`` and contains the MASH 1-1-1 modulator
(``rtl/mash111.sv``) and the loss-of-reference detector
(``rtl/lor_detect.sv``). The lock detector (``rtl/lock_detect.sv``) runs on
``ref_clk``, but it judges each clip against a flag from the modulator, so it
is described here as well. ``niara_logic`` instantiates all three.

Loss of reference
-----------------

The reference domain keeps a 6-bit Gray count of rising reference edges. The
divider domain samples the count on every rising and every falling edge of
``div_clk`` and compares the live count with the sample taken one, two or
three divider periods earlier (the span). If the two are equal, no reference
edge arrived during the span, and ``lor`` rises on that divider edge.

Each reference edge changes one bit of the count, so a sample taken during an
edge reads one of the two neighbouring values and never a false one. No edge
is lost between samples at any ratio of the two clocks. The count takes the
place of the sticky flag in the architecture, and because the divider domain
never clears it, there is no race between a set and a clear.

``lor`` falls when the sampled count moves again, on the second divider edge
after the first returning reference edge. It is held low while ``enable`` is
low, and it is gated by ``enable`` after the last flop, so it drops at once
when ``enable`` falls.

Span
~~~~

A span must be longer than one reference period T (4 ns), so that a running
reference always has an edge inside it. It must also be short enough for
``lor`` to rise within 4 T (16 ns) of the last rising reference edge. The
detector counts E, the reference edges seen over 16 earlier divider periods
P, and 16 P then lies within one reference period of E T.

=========== ================= ===== =========================
E           Divider period P  Span  Span less T, least
=========== ================= ===== =========================
14 or less  3.75 ns or less   3     2 ns (P = 2 ns)
15 to 20    3.5 to 5.25 ns    2     3 ns
21 or more  5 ns or more      1     1 ns
=========== ================= ===== =========================

Until 18 divider periods have passed after reset, the span is 3 and ``lor``
cannot rise.

Delay
~~~~~

The detector cannot tell where in a divider period the last reference edge
fell. It must therefore see a whole empty span after the period that holds
that edge, and with rising edges alone the worst delay is (k + 1) P for a span
of k periods. For k = 1 this is 2P, which is more than 16 ns below 125 MHz.

The falling edge of ``div_clk`` comes h = 2 or 3 VCO periods after the rising
edge (see the divider notes). Spans that close on the falling edge are judged
by a second set of flops, so the worst delay becomes the larger of k P + h and
(k + 1) P - h. In band search the ratio is NI, at most 24, so h is at least
P/12, and with k = 1 the delay is at most 23P/12. This meets 16 ns down to a
divider rate of 119.8 MHz. Within a span of 2 or 3 the worst delay is 15.75 ns
(3P at 5.25 ns) and 15 ns (4P at 3.75 ns) before h is taken off.

Metastability
~~~~~~~~~~~~~

Two registers sample the count into the history, one on each divider edge.
Their outputs are used no earlier than the next edge of the same kind, which
gives them a full divider period, at least 2 ns, to resolve.

The decision itself compares the live count with a stored sample, and the
result goes straight to the ``lor`` flop, because a two-flop synchroniser after
the decision would add 2P (16 ns at 124 MHz). The comparison is safe for two
reasons. While the reference runs, every span holds a reference edge at least
0.5 ns before it closes. The Gray bit of that edge differs from the stored
sample and is stable, so the equality is held low even when a second
reference edge coincides with the divider edge. That happens on every cycle
in lock, where the divider edge sits on the reference edge at the PFD. Once
the reference has stopped, the count no longer moves, so the rising decision
always sees a stable input. Only a reference that returns exactly at a divider
edge can meet a changing input, and ``lor`` then falls through the sampled
history, which has had a full period to resolve.

Steps of the divider rate
~~~~~~~~~~~~~~~~~~~~~~~~~

The span is chosen from past divider periods, so a band change that makes the
divider faster is seen late. A span of one period rides out any step to a
period above one reference period, and a span of two any step to a period
above 2 ns. A step from a rate at or below 200 MHz (span 1) to a rate above
250 MHz can leave a span without a reference edge, and ``lor`` can then
rise for two divider periods. The bench shows this for a step from 180 to
300 MHz. The detector stays enabled through every band step. Holding
``enable`` low while a new band settles would hide a reference lost in that
time and delay ``lor`` past 4 reference periods. A false ``lor`` after a step
only makes the sequencer pass through hold and count the step again. The
search steps and their figures are given in the logic notes (Loss of
reference).

Modulator
---------

The modulator is unchanged in its arithmetic, so every ratio sequence is the
one the modulator bench and the divider bench expect. Two functions were
added:

* ``freeze`` holds the accumulators, the carry history, the dither LFSR, the
  output and the phase error. The ratio is held with them. ``niara_logic``
  freezes the modulator while ``lor`` is high.
* ``large`` is high in the cycle whose own phase error exceeds 1.0 T_vco. The
  phase error is the running sum of 65536 y less the input (F plus the dither
  bit) that the same output carries, in units of 1/65536 T_vco. The input is
  delayed by the two cycles that y lags the cascade. The sum is then the second
  difference of the last residue, lies within ±2 T_vco and has no mean.

Because ``large`` is a keyword of SystemVerilog, the port is declared as the
escaped identifier ``\large`` (with a space before the next token).

Lock detector
-------------

Integer mode is as before. Lock needs 16 consecutive ``near`` cycles, counted
from ``preload``, and 4 cycles without ``near`` in the last 16 drop it.

A ``restart`` pulse (one reference cycle) clears ``lock``, loads ``preload``
into the count, clears the miss window and the clip window, and drops the two
PFD results still in the synchroniser, in the same way as a reset. With
``near`` present, ``lock`` rises on the (17 - preload)th rising edge after the
edge that samples ``restart``.

Fractional mode counts clips over disjoint 64-cycle windows. A clip is counted
only if the modulator's own phase error was not large in that cycle. Lock rises
at the end of the second window in a row with at most ``lock_clips`` counted
clips, and falls at the end of a window with at least ``loss_clips``.

Excuse threshold
~~~~~~~~~~~~~~~~

The PFD clips a cycle whose phase error passes the clip point c, which lies
between 1.3 and 1.7 T_vco. In a settled loop the error is the modulator's own
error plus a static offset. An excused cycle never counts, so a settled loop
is judged locked if every cycle with an own error of at most the threshold
stays inside c. With a threshold of 1.0 T_vco this holds for a static offset of
up to 0.3 T_vco at the lowest clip point.

The threshold also sets how many cycles cannot count, and so how fast a real
error is seen. The modulator bench gives the share of large cycles over 4096
cycles:

================ ======= ==============
F                Dither  Large cycles
================ ======= ==============
16384 (1/4)      off     25.0 %
49152 (3/4)      off     25.0 %
32768 (1/2)      off     0 %
1024 (1/64)      off     14.1 %
1, 12345, 43690  off     16 to 24 %
and 65535
all eight        on      17 to 24 %
================ ======= ==============

Alignment
~~~~~~~~~

The flag must meet the clip of the same divider edge. The modulator raises
``large`` with the ratio of divider cycle n. The divider loads that ratio for
cycle n + 1, so its phase error appears at the divider edge that meets
reference edge n + 2. The PFD registers the clip just after that edge and holds
it to the next one, and the detector samples it on the falling reference edge
through two flops. ``large`` is taken on the same falling edges through four
flops, two to synchronise it and two to delay it, and the counter sees both on
the rising edge after edge n + 3.

In lock the divider edge lies within 2 T_vco (about 0.5 ns) of the reference
edge, so the falling reference edge samples ``large`` about 1.5 ns away from
any change.

Verification
------------

The three testbenches are in ``tests/rtl`` and run in the logic bench
(``python3 benches/logic.py WORK``, or ``signoff sim signoff/niara.toml
logic``). You can run one of them alone, for example::

    iverilog -g2012 -I tests/rtl -o lor.vvp -s lor_detect_tb rtl/*.sv tests/rtl/lor_detect_tb.sv
    vvp -n lor.vvp

The figures below come from these single runs (Icarus 13, no corner applies).
The times are those of the logic bench run, except the loss-of-reference bench,
which took 6 s alone and 11 s there.

================ ======= ====== ====================================================
Bench            Checks  Time   Cases
================ ======= ====== ====================================================
lor_detect_tb    82/82   11 s   14 divider rates from 120 to 500 MHz, 16 stops each
                                with the phase swept; locked divider coincident,
                                5 ps either side and wandering 2 T_vco; steps of
                                rate; enable low
lock_detect_tb   59/59   18 s   integer lock, loss, preload and restart; programmed
                                thresholds; flag alignment; 14 settled loops; 6
                                frequency steps; 8 slipping loops
mash111_tb       67/67   198 s  textbook model with ``large`` at 8 fractions, dither
                                on and off; freeze against a free run; LFSR period
================ ======= ====== ====================================================

The loss-of-reference bench stops the reference high or low and prints the
worst delay at each rate. ``lor_periods`` is the worst over all rates.

=========== ============ ========== ===========
Rate (MHz)  Worst (ns)   Rate (MHz) Worst (ns)
=========== ============ ========== ===========
120         15.97        222        13.14
124         15.46        251.3      11.61
135         14.20        300        13.05
148         12.95        350        11.19
160         11.98        400        9.79
180         10.65        450        8.70
200         14.38        500        7.83
=========== ============ ========== ===========

``lor_periods = 3.993``. With the divider locked to the reference the worst
delay is 12.0 ns, and ``lor`` clears on the second divider edge after the
reference returns at every rate.

The lock bench drives ``clip`` and ``near`` from a behavioural loop. Its divider
runs from the ratio that a real ``mash111`` gives, with the one-cycle load
delay of the divider, and a proportional loop with a time constant of 64
cycles pulls the phase error to a static offset. Every settled case below
locked on cycle 129 after the restart and held lock for 10,000 cycles:

==== ======= ====== ========== ======= ============= ===============
NI   F       Dither c (T_vco)  Offset  Raw clips     Counted clips
                                       per window    per window
==== ======= ====== ========== ======= ============= ===============
20   16384   off    1.3        +0.25   8             0
20   16384   off    1.5        -0.25   8             0
20   16384   off    1.7        0       0             0
20   49152   off    1.3        -0.25   8             0
20   49152   off    1.5        +0.25   8             0
20   1024    on     1.3        +0.25   12            0
20   1024    on     1.5        -0.25   7             0
20   1024    off    1.3        0       1             0
16   256     on     1.3        -0.25   17            0
23   65280   on     1.3        +0.25   18            0
20   32768   off    1.3        +0.25   0             0
18   12345   off    1.3        -0.25   15            0
24   1       off    1.3        +0.25   3             0
16   65535   on     1.7        -0.25   1             0
==== ======= ====== ========== ======= ============= ===============

With the excuse off, the first case counts 8 clips in every window and never
locks, which is the failure that the excuse removes. A frequency step of
0.5 % (or 0.2 %) in a locked loop drops lock 44 to 88 cycles after the step,
depending on where in the window it falls. Open loops slipping at 0.1 % or
faster never lock within 2000 cycles.

Design failures
---------------

**Port named after a keyword.** The contract names the modulator flag
``large``, which is a charge-strength keyword, and Icarus refused the module.
The port is the escaped identifier ``\large``. Inside the module the register
is ``large_error``.

**Loss of reference over 16 ns at the slowest rates.** The first detector
judged on rising divider edges only. The phase-swept bench measured 16.67 ns
at 120 MHz and 16.13 ns at 124 MHz, which is 2P as the arithmetic predicts. A
second judgement on the falling edge brought both inside 16 ns (15.97 and
15.46 ns).

**First sweep missed the slowest phase.** The first bench stopped the
reference on arbitrary edges and reported 11.8 ns at 124 MHz, well under the
true 2P. The bench now moves the divider so that the last reference edge
falls just after a rising or a falling divider edge, as well as on a sweep of
12 phases.

**Slow slips declared locked.** With the excuse and a single good window, an
open loop slipping at 0.1 % was declared locked while its phase passed zero.
The excused cycles are those with the largest own error, which are the first
to clip when a slip begins, so a window near zero phase counted too few. Lock
now needs two good windows in a row, and every slip of 0.1 % or more in the
bench stays unlocked. A slip of 0.05 % can still be declared locked for a
while, and the bench prints that case with and without the excuse.

**Stale modulator between bench cases.** The lock bench first gave different
clip counts for the same case depending on the case before it. The modulator
clears its state when ``enable`` is low only on a divider edge, and the bench
stopped its divider while disabled. The bench now clocks the disabled
modulator before each case.

**Loop processes not stopped.** ``disable fork`` inside a task did not stop
the divider and PFD processes of the previous case in Icarus, so two dividers
drove the loop. Each process now carries a run number and returns when it no
longer matches.

Not covered
-----------

The step tolerance of the loss-of-reference detector above is a limit of the
design, not of the bench. The metastability arguments are reasoned, not
simulated, because Icarus resolves a coincident sample in one fixed order.
The timing of the half-cycle paths from the rising to the falling divider edge
has not been through the OpenROAD flow.
