Logic
=====

The logic is synthesisable SystemVerilog in two clock domains. The reference
domain runs on ``ref_clk`` (250 MHz, also the APB clock) and holds the
register block, the sequencer, the lock detector and the reference side of the
band search. The divider domain runs on ``div_clk`` and holds the MASH 1-1-1,
the band-search counter and the loss-of-reference (LOR) detector, which must
keep working while the reference is missing. The top module is ``niara_logic``
in ``rtl/niara_logic.sv``, and ``make rtl`` compiles it into
``build/rtl/niara_logic.vvp``.

====================  =========================================================
Module                Contents
====================  =========================================================
``niara_regs``        APB registers
``sequencer``         modes, timers, gate ordering, hold, cal_fail
``band_search``       counting binary search
``gain_calibration``  loop-gain calibration at the second preset level
``gated_count``       divider count over a gated window, used by both of the above
``mash111``           modulator, with ``freeze`` and the large-error flag
``lock_detect``       integer and fractional lock rules
``lor_detect``        loss of reference, judged in the divider domain
``reference_gray``    Gray count of reference edges for both detectors
``synchroniser``      two-flop synchroniser
``niara_logic``       top, reset synchronisers, domain crossings, pump gating
====================  =========================================================

``rst_n`` is asynchronous and active low. Each domain has its own
two-flop synchroniser, so every register clears at once and is released on
the second rising edge of its own clock. Note that the divider domain stays in
reset until the ring runs, because the bias is powered down in off.

Ports
-----

================  ===  =====  ===========  =================================================
Port              Dir  Width  Domain       Meaning
================  ===  =====  ===========  =================================================
ref_clk           in   1                   250 MHz reference and APB clock
div_clk           in   1                   divider output, rising edge is the timing edge
rst_n             in   1      async        reset, active low
clip              in   1      PFD          last cycle's tracking pulse outlasted Δt
near              in   1      PFD          last cycle's error stayed inside W_lock
paddr             in   8      ref          APB address, word aligned
psel              in   1      ref          APB select
penable           in   1      ref          APB enable
pwrite            in   1      ref          APB write
pwdata            in   32     ref          APB write data
prdata            out  32     ref          APB read data, known whatever the address
pready            out  1                   always 1
pslverr           out  1      ref          high in the access phase of a refused write
band              out  4      ref          band code, 0 fastest, 15 slowest
ratio             out  5      div          divider ratio NI + y, 13 to 28
preset_en         out  1      ref          ties vctrl and the C1 node to vpreset
acq_en            out  1      ref and lor  acquisition pump on
trk_en            out  1      ref and lor  tracking pump on
clk_en            out  1      ref          output clock gate enable
bias_pd           out  1      ref          bias power-down, high only in off
lock              out  1      ref          lock flag
lor               out  1      div          loss of reference
cal_fail          out  1      ref          calibration failed
================  ===  =====  ===========  =================================================

``clip`` and ``near`` change just after each PFD reset, and the lock detector
samples them on the falling reference edge through two flops.

Registers and modes
-------------------

The register map, the mode table with its transitions and the start-up
figures are given in the datasheet (Logic), which the testbenches follow.

Timing
------

All counts are in reference cycles, from the edge on which the mode changes.

==============================================  ========================================
Event                                           Timing
==============================================  ========================================
bias wait at the start of preset                50 (preset_en low)
preset with the switch closed                   625 (2.5 µs)
one search step                                 16 settle + 256 count + about 6 to read
whole search (4 steps, 5 when band 0 is tried)  1109 to 1116, or 1393 to 1407
acquire timeout                                 2000
clk_en after preset_en falls or the band is     1
set for acquire or manual
band or preset_en after clk_en falls            at least 4
lock detector restart on each entry to acquire  1-cycle pulse on the first cycle
==============================================  ========================================

The search figures come from ``band_search_tb`` (below). Because ``preset_en``
rises only after the bias wait, every preset starts at least 50 cycles after
``clk_en`` fell, and the band is set to 8 (or ``manual_band``) on the same
edge. In cal_fail the band moves to the nearest end band exactly 4 cycles after
``clk_en`` falls. ``clk_en`` never rises on the edge where the band or
``preset_en`` changes, and hold keeps it as it was.

The lock flag is ignored in the cycle of the restart pulse, because the lock
detector clears it only at the end of that cycle.

Band search
-----------

The search is a successive approximation over the 16 bands, which starts at
band 8. Each step counts ``div_clk`` rising edges over W = 256 reference
cycles with the modulator off (ratio NI). A band is fast when

    count · NI · 65536 ≥ W · (NI · 65536 + F)

and a fast band keeps its bit. After the last bit, the search has measured the
faster band c of the pair that brackets the target and also c + 1, and it takes
c when

    (count_c + count_c+1) · NI · 65536 ≤ 2 W · (NI · 65536 + F)

that is, when c is the nearer of the two. When no trial was fast, band 0 is
measured in a fifth step. A search that finds every band fast ends at band 15,
and one that finds band 0 slow ends at band 0. Both are flagged as end bands
with nothing bracketing, and the sequencer acquires there. A divider clock that
never answers counts as zero, which drives the search to band 0.

A reference gap during a step makes the sequencer pass through hold. The step
is dropped and counted again from its settle time once the reference is back,
and the steps already taken are kept.

Lock detector
-------------

``lock_detect`` judges lock on the PFD's ``near`` and ``clip`` flags, which it
samples on the falling reference edge through two flops, so every count below
reaches ``lock`` two cycles after the flag. ``restart`` (each entry to
acquire) clears lock and every count and loads ``lock_preload`` into the near
count.

=================  ==========================================  ==============================================
Mode               Lock rises                                  Lock falls
=================  ==========================================  ==============================================
integer            16 consecutive ``near`` cycles, counted     4 cycles without ``near`` in a sliding 16,
                   from ``lock_preload``                       or 4 clips in 16 during the first 128 cycles
                                                               in lock
fractional         at the end of the second 64-cycle window    on the cycle in which the window's count
                   in a row with at most ``frac_lock_clips``   reaches ``frac_loss_clips``
=================  ==========================================  ==============================================

Fractional windows are disjoint and a clip whose cycle the modulator flags
as large is not counted. The fractional loss rule gives a settled loop
exactly the verdicts of a judgement at the window end, because a count that
reaches the threshold early also reaches it at the end. It only takes the
loss sooner.

The 128 cycles of clip-based loss in integer mode cover the tracking loop's
settling after lock turns the acquisition pump off. At lock the error is
still decaying on the overdamped acquisition loop and the filter's integral
path holds a frequency offset that the proportional path cancels. When the
pump current drops fivefold the offset shows, and the error rises to over
twice its value at lock before the integral path removes it. In the model
runs below the error was back inside W_lock 64 cycles after lock, and about
90 cycles after it with a 0.05 % step on top, so 128 cycles leave room for
the slowest tracking bandwidth (1.9 MHz). A loss that clips, such as an open
loop or a 0.5 % frequency step, is still caught at once. A drift too slow to
clip within the 128 cycles is caught by the ``near`` rule once they end (132
cycles after lock for the testbench's slow drift). What declares lock is
unchanged, so the loop bench's preloaded lock run keeps its lock edge and
pump switch.

``lock_detect_tb`` (Icarus 13, ``vvp -n build/rtl/lock_detect_tb.vvp`` after
the compile shown under Verification, on commit bea0b89) passes 69 of 69
checks. Its switched loop is an integer loop with per-cycle gains for about
1.8 MHz of tracking bandwidth, five times higher until lock, started at
60 ps.

=============================================  ==============================================
Case                                           Result
=============================================  ==============================================
switch at lock, loop closed                    lock held over 600 cycles, 50 misses in lock,
                                               peak 44.1 ps
loop opened 20 cycles into lock, 20 ps a       lock falls 16 cycles after opening
cycle
loop opened 20 cycles into lock, 1 ps a cycle  lock falls 132 cycles after lock
loop opened after the 128 cycles, 1 ps a       lock falls 40 cycles after opening (from
cycle                                          -4.4 ps)
fractional clips on every cycle from window    lock falls on the 12th clip of the next
cycle 58                                       window, 20 cycles after the first clip
behavioural 0.2 % and 0.5 % steps at window    lock falls 27 to 54 cycles after the step
cycles 0 to 60                                 (44 to 88 before the fix)
=============================================  ==============================================

Design failures
~~~~~~~~~~~~~~~

**Integer lock lost through the pump switch.** In the logic bench's
``hold_24_integer`` the lock flag rose with the phase error at 17.6 ps and
falling about 3 % a cycle with both pumps on. When ``acq_en`` fell, the error
grew to 38 ps, beyond W_lock (30 ps), four misses dropped lock 15 cycles
later, the acquisition pump returned and the loop relocked, so ``acq_en``
toggled. Integer holds at NI = 16 and 20 failed the same way. The cause is the
loss rule, which judged the switch transient as a loss. The fix is the
clip-based loss for the first 128 cycles in lock. With it, a traced run of the
same case (the bench's case with ``"trace": true`` and a 600-cycle hold,
through ``niara.coldstart.run_cases`` on the typed tt set, on commit bea0b89)
peaks at 46.4 ps 32 cycles after lock and is beyond W_lock from cycle 10 to
63, then back inside. The cost is that a small frequency step that the loop
follows inside the 128 cycles no longer drops lock. A 0.05 % reference step
about 10 cycles into lock, run the same way (``frequency_step`` with
``settle_cycles`` 8), peaks at 76 ps, is back inside W_lock about 90 cycles
after lock and holds lock, while the same step after 512 cycles in lock drops
it 30 cycles after the step. A 0.5 % step drops lock 20 cycles after the step
when it comes about 10 cycles into lock and 8 cycles after it when it comes
after 512. Integer holds of 10^4 cycles at NI = 16 and 20, run
the same way, keep lock (lock at 9.67 and 9.76 µs).

**Fractional loss of lock waited for the window end.** A 0.5 % reference step
moves the phase by 20 ps a cycle, so the loop soon clips on most cycles, but
loss was judged only at the end of each 64-cycle window. A step 45 cycles into
a window left too few clips in that window, and lock fell at the end of the
next one, 84 cycles after the step, against the 64 cycles of the design
review (DR-1). The fix takes the loss on the cycle in which the running count
reaches ``frac_loss_clips``.

The logic bench (``signoff sim signoff/niara.toml logic -j 1 --out
build/work/lock-logic-1`` on commit bea0b89) reports no failure in any
Icarus bench or in the 13 model cases. Lock
falls 36 cycles after the step in ``step_0p5_percent_early`` (window cycle 5,
60 before the fix) and 39 in ``step_0p5_percent_late`` (window cycle 45, 84
before), and ``hold_24_integer`` holds lock and ``acq_en`` low for 10^4 cycles
after lock at 9.83 µs.

Pump hand-over
--------------

When lock rises, the sequencer hands the acquisition pump over to the
tracking pump in steps. ``acq_en`` falls on the edge that raises ``lock``, as
before, and then comes back on single cycles while ``lock`` stays high:

================================  ===========================================
Cycle from the edge raising lock  ``acq_en``
================================  ===========================================
0                                 low
1 to 31                           high on odd cycles (16 pulses)
32 to 63                          high on cycles 35, 39, ... 63 (8 pulses)
64 on                             low
================================  ===========================================

In acquisition both pumps (five tracking currents) put charge on C1 while the
phase error is corrected. Switched off at once, the tracking pump alone must
take that charge back through a phase error five times the size, and the
error walks out over the loop's slow mode (about R·C1, 40 to 90 cycles). The
steps lower the mean acquisition current over 64 cycles, so most of the
charge is gone before the tracking pump is left alone. The model notes
(Acquisition branch and hand-over) give the figures.

The count (``handover`` in ``sequencer``) is cleared on every cycle of
acquisition (acquire, or manual without lock) and stops at 64. A reference
gap in track resumes in acquire, so the next lock starts a new hand-over. A
nonzero ``lock_preload`` skips the pulses (``skip_handover``), because the
loop bench's lock run, the only user of the preload, starts at the settled
control voltage and reads the output through one ``acq_en`` fall.

The loop-gain calibration tries codes from 0 up. It started at code 5
before, because below it the ff settling run walked past 20 ps after the
pump switch. With the hand-over and the filter's acquisition branch the
model holds the error under 8 ps at code 2 (ff) and code 0 (ff with R and C
20 % high).

The testbenches follow the hand-over:

- ``sequencer_tb`` takes the mode table in track and manual with the
  hand-over's pulses, counts 24 pulses after the first lock with
  ``acq_en`` low after them, and checks that ``skip_handover`` leaves none.
- ``niara_logic_tb`` holds lock with ``acq_en`` steady once the hand-over
  is over, and counts acquisitions (``acq_en`` rising with ``lock`` low) in
  place of ``acq_en`` edges for a loss of lock and a new lock.
- The cocotb closed loop watches ``lock`` through the hand-over and
  ``acq_en`` after it.

The logic bench (``signoff sim signoff/niara.toml logic --corner tt``) ran
on commit 40c654c at a load average of 50 to 70 on the 8 cores. Every Icarus
testbench passed except ``mash111_tb``, which reached the bench's 600 s limit
at 600 s of wall time (the CI run of commit 23d3aa5 took 275 s). Run alone on
the same commit it printed 67 passed, 0 failed, in 192 CPU-s. The bench hit
its own 30-minute limit after four of the thirteen closed-loop cases, and
the other nine were run with the bench's ``coldstart.run_cases`` on the same
fit. All thirteen passed. Against the CI run of commit 23d3aa5, only these
figures moved:

=========================  ====================  ====================
Case                       Before                After
=========================  ====================  ====================
hold_20_3_4_no_dither      lock 10.162 µs        lock 10.418 µs
hold_24_integer            lock 9.830 µs         lock 9.834 µs
step_0p5_percent_early     dropped in 36 cycles  dropped in 33 cycles
step_0p5_percent_late      dropped in 39 cycles  dropped in 33 cycles
reference_gap_in_lock      lor in 2.074 periods  lor in 2.049 periods
search_gaps_24             lock 13.574 µs        lock 13.558 µs
retune_16_to_24            relock 9.856 µs       relock 9.828 µs
=========================  ====================  ====================

The first lock at 20 + 3/4 comes one 64-cycle clip window later, because the
acquisition branch changes the approach. With the hold checks of commit
afed1e2, ``niara_logic_tb`` printed 207 passed, 0 failed, and the case at
20 + 3/4 passed again with ``lock`` watched through the hand-over.

Crossings
---------

========================  =============  ==============================================
Signal                    Direction      Scheme
========================  =============  ==============================================
count window (gate)       ref to div     two flops, then a third as acknowledge
count acknowledge         div to ref     two flops
count value (11 bits)     div to ref     read whole once the acknowledge is seen low
lor                       div to ref     sets two flops asynchronously, released
                                         through them
NI and F                  ref to div     held between writes, loaded on a toggle
                                         through two flops and on the first edge
                                         after reset
modulator on, freeze,     ref to div     two flops each
dither_en
acq_en, trk_en            lor gating     ANDed with ``!lor`` after the register
========================  =============  ==============================================

The band search and the gain calibration count with the same module
(``gated_count``), which holds the gate synchroniser, the counter and the
acknowledge synchroniser. The counter runs only while its synchronised gate is high, so the count is the
number of ``div_clk`` rising edges inside the 256-cycle gate, shifted by a
fixed two-edge latency at both ends. Whatever the ratio of the clocks, the
count differs from W · f_div / f_ref by less than one count. It can reach one
count only when divider edges meet both ends of the gate inside the
synchroniser's metastability window. At the target
(about 256 counts) one count is 0.39 % of the frequency, and over the search
range (120 to 500 MHz, 123 to 512 counts) it is 0.8 % to 0.2 %. The
counter is frozen from before the acknowledge falls until the next window
opens, so all 11 bits are stable when the reference side reads them.

The LOR flops are set by ``lor`` itself, so the sequencer sees a gap on the
first reference edge after it, even when the detector has already cleared
``lor``. The pumps are gated by ``lor`` directly, because the sequencer's
registers cannot move while the reference is missing.

Loss of reference
-----------------

``lor_detect`` judges the reference on both edges of ``div_clk`` (see the
divider-domain notes). Its delay follows the divider period P, because it
can only decide on a divider edge. The worst case is a last reference edge
just after a falling divider edge, which is seen on the next rising edge and
judged a whole span later, so a span of one period gives 2P - h (h being the
high time). No detector clocked by ``div_clk`` alone can do much better,
because it needs a reference period and a margin after the rising edge that
first sees the last reference edge.

The divider rates that the detector sees run from band 15 at vpreset and
NI = 24 in search to band 0 at vpreset and NI = 16, and in lock from ratio 28
at NI = 24 (214 MHz) to ratio 13 at NI = 16 (308 MHz). The tt band table
gives 139.7 to 491.7 MHz in search. Scaled by the oscillator bench's lowest
and highest frequencies at ss and ff (2.03 and 11.33 GHz, against 2.80 and
9.19 GHz at tt), the search range is about 101 to 606 MHz. The detector's
bench (``lor_detect_tb``, and the same bench run at the four end rates)
gives:

=========================================  ====================  ===========
Divider                                    Worst delay           Reference
                                                                 periods
=========================================  ====================  ===========
101 MHz, band 15 at ss, NI = 24 (scaled)   18.98 ns              4.744
119.8 MHz and above                        15.97 ns or less      3.993
214 and 308 MHz (the ratio ends in lock)   13.63 and 12.72 ns    3.407
locked to the reference, with wander       12.00 ns or less      3.000
606 MHz, band 0 at ff, NI = 16 (scaled)    6.46 ns               1.615
=========================================  ====================  ===========

The binary search measures a slower band only after the faster band above it
in the search was fast, and the largest such step in the tt table is 0.83
(band 8 to band 12). Apart from its first step at band 8, the search
therefore measures no rate below about 207 MHz, and the first step at ss
and NI = 24 runs at about 138 MHz (scaled). The slower rates are reached in
manual mode, where a band far from the target is acquired with the control
voltage at its rail (band 15 at NI = 24 at ss gives about 101 to 119 MHz).
On a steady divider at the rates of the automatic start-up the detector
meets 4 periods (3.549 periods at 135 MHz), but not just after a band step
(below).

Two more limits come from the span being learned from the last 16 divider
periods:

* A step to a faster divider (a band step in search) can leave a span
  without a reference edge. Steps by 1.27 (band 8 to band 4, the largest
  step of the search in the tt table) from 150 to 400 MHz raised no ``lor``
  in 96 steps, 200 to 260 MHz none in 8, and 180 to 300 MHz raised it in all
  8 (10 rises).
* A step to a slower divider keeps the span of the faster rate until the
  history has caught up. A reference lost 20 ns after a step from 305 to
  240 MHz gave ``lor`` after 4.069 periods (``lor_detect_tb`` prints the
  case without judging it). It belongs with the band-step limit
  (``lor_band_step``) and is the only measured case in the rates of the
  automatic start-up that exceeds 4 periods.

A reference gap shorter than the delay is not seen at all. During a band
search count it stretches the gate by the missing periods. The same bench
with one, two and three edges left out 8 times at each of 138, 160, 207, 250,
300 and 350 MHz raised ``lor`` for 0 to 4, 3 to 8 and 8 of the 8 gaps, so a
step can count up to two reference periods of divider edges too many (0.8 %
at 207 MHz) and choose the farther of two bracketing bands.

Attempts
~~~~~~~~

Each attempt below was simulated, and none was kept in the design. The
figures of the first three rows come from ``lor_detect_tb`` with 101 MHz added
to its rates, and the short-gap flag was run in a copy of the same bench that
leaves out one or two reference edges 8 times at each rate.

=======================  ==================================================  ==================================  ==================================
Row                      Tried                                               Gave                                Not kept because
=======================  ==================================================  ==================================  ==================================
``lor_high_time``        the present detector on both divider edges          4.744 periods at 101 MHz, 3.993     the present design
                                                                             at 119.8 MHz
``lor_high_time``        an extra span from each falling edge to the next    4.744 and 3.993 periods as before   the sample that first sees the
                         rising edge at span 1                                                                   last edge still comes up to P - h
                                                                                                                 after it
``lor_high_time``        ``lor_watch`` on a ring clock divided by eight      2.942 periods at most over 254 to   needs ports and an analog divider
                                                                             1420 MHz, steps included            that are not built (below)
``lor_band_step``        the present detector, steps by 1.27 and 1.67        no ``lor`` in 96 steps by 1.27, 8   the present design
                                                                             of 8 by 1.67 (180 to 300 MHz)
``lor_band_step``        span chosen from the last 8 divider periods in      5 of 8 by 1.67, delays and 305 to   still raises ``lor`` on the step,
                         place of 16                                         240 MHz (4.069) unchanged           with a coarser rate estimate
``lor_band_step``        ``lor_watch``                                       no ``lor`` in 48 steps up to 1.67   as above
``logic_short_gap``      the present detector, 138 to 350 MHz                two missing edges caught in 3 of    the present design
                                                                             8 at worst, three in 8 of 8
``logic_short_gap``      ``lor_watch``                                       two missing edges always caught,    as above
                                                                             one from 500 MHz
``logic_short_gap``      a gap flag on a span one period shorter, to drop    no flag in 4 µs of steady           one missing edge still passes in
                         and repeat the count it overlaps                    reference at any rate, one missing  up to 7 of 8 cases (1 of 8 caught
                                                                             edge flagged in 1 to 8 of 8, two    at 138 MHz, 3 at 160 and 300)
                                                                             in 6 to 8 of 8
``lock_slow_slip``       three good windows in place of two                  0.05 % never locked, 0.04 % and     trades 64 cycles of lock time
                                                                             0.03 % still locked at F = 49152    for a lower slip threshold
``lock_slow_slip``       128-cycle fractional windows with both thresholds   no lock at 0.05 % or 0.04 %, 1 of   22 of 69 checks fail, settled
                         doubled                                             8 at 0.03 %                         loops lose lock and a 0.2 % step
                                                                                                                 is lost after 64 cycles
``lock_slow_slip``       lock only when the two windows' clip counts are     no lock in 8 at 0.05 % or 0.04 %,   the closed-loop cases with it
                         within one of each other                            1 of 8 at 0.03 %, all 69 checks     were not completed (below)
                                                                             pass, lock times unchanged
``lock_settle_window``   settling cut from 128 to 96 and 64 cycles           drift reported after 100 and 68     64 fails the clip check, 96 is
                                                                             cycles                              close to the model's 90 cycles
                                                                                                                 with a 0.05 % step
``lock_settle_window``   lock lost after 64 cycles in a row without          drift reported 74 cycles after      the model's switch transient
                         ``near`` during the settling                        lock, all 69 checks pass            already misses 53 cycles in a
                                                                                                                 row at tt
``lock_settle_window``   settling ended by the first 16-cycle ``near`` run   drift still reported after 132      the drift leaves W_lock before
                         in lock                                             cycles                              any 16-cycle run
=======================  ==================================================  ==================================  ==================================

The slip figures are from a copy of ``lock_detect_tb`` with a sweep of
±0.05 %, ±0.04 % and ±0.03 % at NI = 20 and F = 16384, 49152, 12345 and 1024,
dither off. With the present two-window rule the same sweep declared lock in
4 of 8 cases at 0.05 %, 1 of 8 at 0.04 % and 3 of 8 at 0.03 %. The
window-count comparison is the best of the three. It was run with the logic
bench's 13 closed-loop cases, but the run was stopped before it reached them,
so its effect on the dithered holds of the model is not known and it was not
adopted.

``lor_watch`` was built and run on commit 2ee7152 of this branch
(``rtl/lor_watch.sv`` and ``tests/rtl/lor_watch_tb.sv``, 62 of 62 checks,
472 cells alone in Yosys), from which it can be restored. It is the
present judgement clocked by a ring phase divided by eight (254 MHz to
1.42 GHz at ss to ff), with a span of 11 (N + 1) / 128 watch periods for N
watch periods in sixteen reference periods. Its worst delay was 2.744
periods on a steady clock and 2.942 after a step down by 1.27 with the
reference lost 8 ns later, and it raised no ``lor`` in 48 steps up to 1.67.
It was taken out because the top does not instantiate it. Adopting it needs:

* a ``watch_clk`` input and a ``watch_en`` output of ``niara_logic``,
  ``watch_en`` being high in the band steps, in hold and below 200 MHz of
  divider,
* a gated divide-by-eight of the ring in the analog top,
* one more ``d_cosim`` input in the loop bench, and the new pin in the
  co-simulation wrapper and the cocotb harness.

Verification
------------

Each module has a self-checking Icarus testbench in ``tests/rtl/`` that
includes ``checks.svh``, prints its cases as it runs and ends with a pass and
fail count. You run one with::

    iverilog -g2012 -Wall -I tests/rtl -o build/rtl/sequencer_tb.vvp -s sequencer_tb rtl/*.sv tests/rtl/sequencer_tb.sv
    vvp -n build/rtl/sequencer_tb.vvp

==================  =======  ====  ==========================================================
Bench               Result   Time  Cases
==================  =======  ====  ==========================================================
niara_regs_tb       134/134  0 s   reset values, read back of every field, unused bits,
                                   unmapped addresses, STATUS read only, 5 accepted and 7
                                   refused FREQ words, pslverr only in the access phase
sequencer_tb        184/184  1 s   preset and search timing, lock and loss, both timeouts
                                   with their counts, end bands, FREQ writes in every mode,
                                   reference gaps in every enabled mode, enable low in every
                                   mode, manual with and without preset, the mode table and
                                   the gate ordering on every cycle
band_search_tb      157/157  1 s   five frequency words, seven fixed divider rates from 120
                                   to 500 MHz, every bracket with the nearer band on either
                                   side, both end bands, the band 0 step, a reference gap
                                   in a count, a dead divider, a restart
==================  =======  ====  ==========================================================

``sequencer_tb`` watched 65 band changes and 21 preset starts, none of them
less than 4 cycles after ``clk_en`` fell, and no ``clk_en`` rise with
``preset_en`` high. ``band_search_tb`` checked every count against its
divider rate (120 to 540 MHz, including 124, 135, 148, 250 and 500 MHz), and
the worst error was 0.952 counts. The whole logic with the loop around it
is checked by ``niara_logic_tb`` and ``niara_reset_tb``.

A synthesis of the top with
``yosys -p 'read_slang rtl/*.sv --top niara_logic; synth -top niara_logic'``
(Yosys 0.69) gave 2967 cells, no latch and no warning, before the gain
calibration, and 3972 cells with it (run by hand on commit bea0b89). Run the
same way, the top gave 4025 cells both before and after the search and the
calibration shared ``gated_count``, and 4055 cells with the same 665 flops
once both detectors shared ``reference_gray`` (the difference is in the
combinational mapping). The
placed and routed logic is described in the logic flow notes.

Design failures
---------------

**Port named large.** ``large`` is a Verilog keyword (a charge strength), so
Icarus and slang both refuse it as a port name. The modulator and the lock
detector declare the port as the escaped identifier ``\large``, and the top
connects it as ``.\large (large_error)``.

**Two asynchronous loads on the LOR flops.** The first top gave the LOR flops
an asynchronous reset and an asynchronous set from ``lor``. Yosys with
``read_slang`` stops with "multiple asynchronous loads unsupported". The flops
now keep only the set. ``lor`` is low throughout reset, and the reset mask on
their output keeps the STATUS bit known before the first reference edge.

**Frequency word lost while the ring is off.** The divider side first loaded
NI and F only on a change of the synchronised write toggle. In off the ring may
not run, so two writes there would return the toggle to its old value and the
divider would keep NI = 20. Found in review of the crossing. The divider side
now also loads the word on its first edge after reset.

**Enumerated states from a conditional.** Icarus 13 refuses an enum state
assigned from ``?:`` ("requires an explicit cast"). The sequencer uses
``if`` branches for those assignments.

**Testbench hang on an unknown band.** A behavioural divider whose period is
computed from an unknown band waits zero time, so the simulation never leaves
time 0. The band search bench toggles at a fixed rate until the band is known.
``$isunknown`` on a concatenation still returns 1 in Icarus 13 when every bit
is known, so the benches test unknowns with the XOR reduction.

**Preload lost after reset, double clocking and late outputs in
co-simulation, reset without an edge.** These were found on the first loop
logic and are still fixed. The lock detector waits for a valid flag through its
synchroniser before it counts. The clock bridges of a ``d_cosim`` deck need a
single threshold at vdd/2 and ``delay=1p``. Benches start ``rst_n`` unknown and
drive it low, so the asynchronous resets run at time 0.

**Half-cycle path into armed_fall.** ``armed_fall`` samples ``armed`` on the
falling divider edge, which comes only the divider's high time (206 ps at
606 MHz and NI = 16) after the rising one. ``armed`` was ``enable_sync &&
filled`` with ``filled`` decoded from the 5-bit ``fill`` counter, and the
placed logic missed setup on this path by about 80 ps at the slow library
corner. ``filled`` is now a flop, set on the edge on which ``fill`` reaches
18, so the path holds one AND gate between flops and the detector changes
state on the same edges as before. The logic bench still gives
``lor_periods`` = 3.993 and no failure, and the planted span fault still fails
``lor_detect_tb`` (27 failures).

Limitations
-----------

* A reference gap too short for ``lor`` (one or two missing edges, see Loss of
  reference) during a count stretches that window and can bias one step by
  the missing edges.
* ``lor`` contains the LOR enable combinationally, so ``freeze`` can change
  off the divider edge when the sequencer enters or leaves off or cal_fail.
  The modulator is being turned off at those moments.
* ``pslverr`` is unknown while ``psel`` is unknown, and a CTRL, LOCK or TEST
  write with unknown data stores it.
* A FREQ write during hold passes one cycle in preset before hold resumes.
* The pump-current code that the first-loop review asks for (FL-1) is not part
  of this logic.

Closed loop against the model
-----------------------------

The logic bench also runs ``niara_logic`` in Icarus under cocotb 2.1 with the
edge-by-edge loop model (``niara/model.py``) as its analog part. The harness
is ``tests/cocotb/closed_loop.py`` and the runner is ``niara/coldstart.py``,
which compiles the RTL once and runs each case in its own simulator process.
The model bench calls the same runner for the cold starts at its own corner,
with the fit it has just measured. You can run one corner's cold starts on
any fit with ``python3 niara/coldstart.py FIT --cases CORNER --out FOLDER``.
``tests/test_coldstart.py`` runs a 300-cycle case end to end and checks that
a failing case, a crashed case, a garbled fit and a missing cocotb are all
reported as failures.

Each step of the harness takes the next event, which is either the model's
next clock edge or one of its own (a falling edge or a PFD result), drives it
into the logic, waits for the logic to settle and hands every changed output
to the model with ``set_controls``. The model is asked for its next edge only
after that, so a new ratio, band or pump state counts from the edge that
caused it.

=====================  =======================================================
Signal                 Driven as
=====================  =======================================================
``ref_clk``            model reference edges, 50 % duty
``div_clk``            model divider edges, high for 2.5 oscillator periods
                       (the divider's output is high for two or three input
                       periods) or half the divider period if that is shorter
``clip``, ``near``     the cycle's result at the PFD reset, t_rst after the
                       later edge, held to the next reset
APB                    one transfer at a time, set up on falling reference
                       edges
``rst_n``              low from time 0, released at 10 ns
=====================  =======================================================

The model records a PFD cycle's flags only when it passes the reset on its
way to the following edge, which is a reference period too late for the lock
detector's falling-edge sample. The harness therefore computes clip and near
from the PFD state at the closing edge, with the model's rule, and stops the
case if the model's own record later disagrees.

``lor`` is the only output that changes on a falling divider edge. It reaches
the model at the model's next edge, at most one divider period late, while the
down pump of the unanswered divider edge is still on.

The bias is modelled as a start-up time. After ``bias_pd`` falls, the ring
runs once 190 ns have passed (the bias bench's start-up at tt) and the divider
makes no edge before that. The filter starts at vpreset, because the model
ties vctrl and the C1 node to it ideally. The preset bench gives 0.33 µs to
settle within 5 mV at tt, well inside the 2.5 µs preset.

Cases
~~~~~

The logic bench takes its loop from ``tests/cases/model_tt.json``, a
parameter set typed from the tt block figures of the datasheet and the tt
band table, with the source of each number in the file. A case that stops
without a verdict after its cycle budget fails, and so does one that cannot
be compiled or run.

The figures below are from the ``logic`` bench of the CI run of commit
3f6d0e6 (``.ci/run`` in a fresh clone, Icarus 13, cocotb 2.1). Each case took
4 to 26 s of wall-clock time there, compile excluded.

.. list-table::
   :header-rows: 1

   * - Case
     - Check
     - Result
     - Figure
   * - hold_20_1_64
     - 20 + 1/64, dither on: lock held and acq_en low for 10^4 cycles
     - PASS
     - lock 10.17 µs
   * - hold_16_1_256
     - 16 + 1/256, dither on, as above
     - PASS
     - lock 10.16 µs
   * - hold_23_255_256
     - 23 + 255/256, dither on, as above
     - PASS
     - lock 10.17 µs
   * - hold_20_1_4_no_dither
     - 20 + 1/4, dither off, as above
     - PASS
     - lock 10.17 µs
   * - hold_20_3_4_no_dither
     - 20 + 3/4, dither off, as above
     - PASS
     - lock 10.16 µs
   * - hold_24_integer
     - 24, integer, as above
     - PASS
     - lock 9.83 µs
   * - step_0p5_percent_early
     - 0.5 % reference step 5 cycles into a clip window: lock lost within 64 cycles
     - PASS
     - lock lost after 36 cycles
   * - step_0p5_percent_late
     - the same step 45 cycles into a window
     - PASS
     - lock lost after 39 cycles
   * - cal_fail_short_band_table
     - band 0 scaled to 6.0/1.1 GHz at vctrl = vdd, NI = 24: cal_fail by the acquire timeout
     - PASS
     - cal_fail 2000 cycles after acquire
   * - reference_gap_in_lock
     - 12 missing edges in track: lor within 4 periods, pumps parked, lock back within 2000 cycles
     - PASS
     - lor at 2.07 periods, lock back 0.79 µs after the reference
   * - search_gaps_24
     - cold start at NI = 24 with 12 missing edges halfway through each search and calibration count: lor on each gap, lock within 20 µs
     - PASS
     - 5 gaps, 5 lor events, lock 13.57 µs
   * - retune_16_to_24
     - NI 16 to 24 written in track: clk_en low in preset and search and before the band moves, lock back within 20 µs
     - PASS
     - lock back 9.86 µs after the write
   * - cold_start_20_1_64
     - cold start, lock within 20 µs
     - PASS
     - lock 10.17 µs

A step's loss of lock is counted from the last reference edge of the old
period, and its place in the window is the lock detector's own window count
at that edge.

Cold start at tt
~~~~~~~~~~~~~~~~

``python3 niara/coldstart.py tests/cases/model_tt.json --cases tt --out
build/work/cocotb-cold-tt3`` on commit a98c84a runs the model bench's three tt
cold starts on the typed set. Times are from the release of ``rst_n``, and
the APB write of enable takes effect 0.03 µs later.

=======================  ========  ===========  ========
Event (µs)               NI = 16   20 + 1/64    NI = 24
=======================  ========  ===========  ========
ring running             0.22      0.22         0.22
preset_en rises          0.23      0.23         0.23
search starts            2.73      2.73         2.73
calibration starts       7.18      7.19         7.19
(preset_high rises)
preset_high falls        8.87      8.87         8.87
acquire                  9.38      9.39         9.39
lock                     9.67      10.17        9.83
search (band: count)     8:293     8:234        8:195
                         12:242    4:297        4:248
                         10:265    6:262        2:286
                         11:254    7:249        3:267
band, pump_code          11, 7     6, 7         3, 8
calibration counts       254, 272  262, 281     248, 265
=======================  ========  ===========  ========

The slowest lock is 10.17 µs, against the specification's 20 µs. The search
takes 4.45 µs and the loop-gain calibration 2.2 µs up to acquire.

Cold starts on the model bench's fits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench writes the fit of its own corner into its run folder for its
cold starts. The fits that its runs in ``build/work/model-model-tt3``,
``build/work/model-model-ss`` and ``build/work/model-model-ff`` wrote (made
while the model was being built, not at a commit) were run again with
``python3 niara/coldstart.py FIT --cases C --out
build/work/cocotb-cold-C-modelfit``, FIT being the run's
``coldstart/ni16.fit.json``, on commit 4cd4b50 for ss and ff and a98c84a for
tt. Each entry that is not cal_fail is the lock time.

=======================  ========  ==================  ==================
Case                     tt        ss                  ff
=======================  ========  ==================  ==================
NI = 16                  9.84 µs   9.97 µs             10.12 µs
20 + 1/64                10.17 µs  10.17 µs            9.91 µs
NI = 24                  10.05 µs  11.89 µs            9.51 µs
end band at the limit              12.21 µs            10.39 µs
end band 10 % beyond               cal_fail 2000       cal_fail 2000
                                   cycles after        cycles after
                                   acquire             acquire
=======================  ========  ==================  ==================

The slowest lock is 12.21 µs at ss, where band 0, scaled to reach 6.0 GHz at
the top of the window, needs the band 0 step of the search.

Findings
~~~~~~~~

The two lock-detector faults that these cases found are described under Lock
detector, with their fixes.

**End-band cases 10 % beyond the band lock in the model.** Run with the
ss and ff cold-start cases on the typed tt set (``--cases ss --out
build/work/cocotb-cold-ssc`` and ``--cases ff --out build/work/cocotb-cold-ffc``
on commit 4bb0ca9), a band 0 scaled 10 % short of 6.0 GHz at the window top
locks at 11.59 µs, and a band 15 scaled 10 % above 4.0 GHz at the window
bottom locks at 9.87 µs, both without cal_fail. The scaled rows reach the
target at vctrl = 0.688 V and 0.058 V. The model extends each tuning row past 0.15 V and vdd - 0.15 V and
holds the pump currents flat there, so nothing stops the loop outside the
pump's window, and the typed set's rows are steep enough to reach the target
there. On the model bench's own ss and ff fits the scaled rows stay short of
the target even at 0 V and vdd, and both cases end in cal_fail (above). Both
end-band cases that must lock do lock on the typed set (10.86 and 9.74 µs).

**PFD flags a reference period late.** The model sets a cycle's clip and
near when it passes the reset on its way to the next edge. Handed on then,
they would reach the lock detector one sample late and misalign the
modulator's excuse. The harness predicts them at the closing edge and checks
each against the model's record (no disagreement in any case above).

**Relative run folder.** The simulator runs in the case folder, so a relative
folder made the harness look for its case file in the wrong place and the
case fail without a result. The runner now resolves the folder first.

Bench sizing
------------

The logic bench was run before and after the shared counter and the watch on
a loaded machine. CPU time is user plus system time of the whole command.

=================================  ==========  ========  =======  ===========  ============
Commit, command                    CPU         failures  unknown  lor_periods  model cases
                                                         outputs
=================================  ==========  ========  =======  ===========  ============
2bbda3b, ``benches/logic.py``      6.88 min    0         0        3.993        13 of 13 pass
0f2deaf (``gated_count``),         6.72 min    0         0        3.993        13 of 13 pass
``signoff sim``
1b3baa8 (and ``lor_watch``),       7.17 min    0         0        3.993        13 of 13 pass
``benches/logic.py``
=================================  ==========  ========  =======  ===========  ============

Every Icarus bench printed the same lines in all three runs, except the new
``lor_watch_tb`` and the slower-divider case added to ``lor_detect_tb``, and
the 13 model cases gave the same figures and cycle counts (for example lock
at 10.166 µs in ``cold_start_20_1_64`` and ``lor`` at 2.074 periods in
``reference_gap_in_lock``). The shared counter costs nothing. The watch adds
``lor_watch_tb`` (about 9 s alone). The rest of the difference is noise of
the loaded machine, which gave 7.02 min for an earlier run with the first
version of the watch and 6.72 min for the shared counter alone.

The LFSR period check of ``mash111_tb`` clocked the modulator until the
seed came back, 8.4 million cycles in Icarus. The rest of the testbench
takes about 20 CPU-s alone, and under a load average of 50 the whole
testbench passed the 600 s that the bench allows a testbench and was
counted as a failure. The testbench now reads the LFSR's step matrix from the design
(each unit state is forced into ``dut.lfsr`` and read back one clock
later) and checks it on 256 random states and on the 4096 states that
follow the seed in a free run. The seed's period is exactly 2^23 - 1 when
the matrix power 2^23 - 1 returns the seed and the powers (2^23 - 1) / 47
and (2^23 - 1) / 178481 do not. The check was run on copies of
``rtl/mash111.sv`` with the feedback taken from other bits in place of
``lfsr[17]``. Bit 13 (also maximal) passes, and bits 11 and 20, whose
periods from state 1 are 126945 and 7864305, fail the period check.

Both runs below were made with
``signoff sim signoff/niara.toml logic --corner tt --out OUT`` under
``/usr/bin/time`` at a load average of 40 to 55. The run before (commit
f305248) stopped ``mash111_tb`` at 600 s, so its CPU time is short of a
whole run. The two-core CI run of commit 23d3aa5 gives the whole bench
before.

====================  ============  ============  ============
Run                   CPU           failures      model cases
====================  ============  ============  ============
CI, 23d3aa5           6.7 min       0             13 of 13 pass
before, f305248       5.7 min       1 (time-out)  13 of 13 pass
after                 3.8 min       0             13 of 13 pass
====================  ============  ============  ============

Every other testbench printed the same lines, ``mash111_tb`` printed the same
lines up to the LFSR check and found the same seed (``79261b``), and the 13
model cases gave the same verdicts, times and cycle counts.
``unknown_outputs`` stayed 0 and ``lor_periods`` 3.993. The cases took 122
and 124 CPU-s inside the simulator before and after. The testbench alone
took 18 CPU-s with the new check. The bench's budget of
30 minutes stays over three times its CPU time.
