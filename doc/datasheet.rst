NIARA datasheet
===============

NIARA generates a 4.0 to 6.0 GHz clock from a 250 MHz reference. It is a
charge-pump PLL with a three-stage differential ring oscillator, a 4-bit
band bank, a multi-modulus divider driven by a MASH 1-1-1 modulator and a
composite PFD that clips each tracking pump pulse to Δt in lock. Its logic
runs the loop from power-up through a counting band search to lock, and you
program it over APB. This sheet describes the loop as it locks in integer
mode at N = 24 on transistors, the loop model fitted to the blocks at each
corner, and the logic as its testbenches check it; the logic's layout is not
built yet. Every figure says whether it comes from the schematic in ngspice,
from the model or from an analysis, and names the run that made it.
ASAP7 has no drawn analog block here, so no figure is from an extracted
layout.

Operating conditions
--------------------

==================  ==============================================
Supply              0.70 V (0.665 to 0.735 V)
Temperature         -40 to 125 C
Process             ASAP7 FinFET predictive models, tt, ss and ff
Reference           250 MHz
Output              4.0 to 6.0 GHz into 20 fF
Passives            ideal R and C, ±20 % (rscale and cscale)
Wire load           0.15 fF on every local net
==================  ==============================================

Frequency plan and Δt
---------------------

The output is f_out = (NI + F/65536) x 250 MHz, with NI from 16 to 24 and a
16-bit fraction F. The MASH 1-1-1 adds y in -3 to +4 to NI, so the divider
runs from 13 to 28.

The divider phase error that the modulator leaves is x T_vco, where x is the
second difference of the last stage's quantisation error. For a busy
modulator x = e(n) - 2 e(n-1) + e(n-2) with e uniform over one LSB, so x lies
within ±2 with an rms of 0.707. The tracking pulse of a phase error e is
e + t_rst wide, and the window cuts it Δt after the pulse starts, so the
clip point in phase error is Δt - t_rst. Clipping at c = (Δt - t_rst)/T_vco
keeps a share g = P(\|x\| < c) of the cycles unclipped, and g is the
fractional-mode detector gain:

====  ==========  =================
c     g           Cycles clipped
====  ==========  =================
0.5   0.479       52 %
1.0   0.833       17 %
1.3   0.943       5.7 %
1.5   0.979       2.1 %
1.7   0.996       0.5 %
====  ==========  =================

(Monte Carlo over 4 million samples of uniform e.) The clip point is set to
1.5 T_vco, where only the tails of the modulator error are clipped and the
largest steps reach the filter at 1.5 T_vco in place of 2 T_vco. The window
is launched through a replica of the core's reset path, so it opens t_rst
late, and it closes after ten replica ring stages on the ring's own vctrl,
footer bias and band code, so it follows T_vco over bands and corners.

The PFD bench gives a clip point of 1.561, 1.549 and 1.568 T_vco at the lock
point (tt, ss, ff) and 1.549 to 1.579 over bands 0 and 15 and the lock band
(CI run of commit e02c313). At c = 1.55 to 1.57 about 1.5 % of the
modulator's cycles clip and g is 0.985.

Ports
-----

The analog top ``niara_analog`` (``spice/niara_analog.sp``):

=============  =====  ====================================================
Port           Dir    Meaning
=============  =====  ====================================================
ref            in     250 MHz reference, full swing
p0 to p4       in     divider ratio from the logic, 13 to 28
b0 to b3       in     band code, high adds capacitance, band 0 fastest
acq_en         in     acquisition pump on
trk_en         in     tracking pump on
clk_en         in     output clock enable, resynchronised inside
preset         in     ties vctrl and the C1 node to vpreset, and bypasses
                      the footer bias filter
preset_high    in     raises vpreset by one bias unit for the gain
                      calibration's second count
pd             in     bias power-down
q0 to q3       in     pump code: both pumps run at (6 + code)/11 of the
                      current at code 5
div_clk        out    divider output, rising edge is the timing edge
clip           out    last cycle outlasted Δt, registered at the PFD reset
near           out    last cycle stayed inside W_lock, registered at reset
clk_out        out    gated output clock
vctrl          inout  control voltage (filter node)
vdd, vss       io     supply
=============  =====  ====================================================

Logic
-----

The logic top ``niara_logic`` (``rtl/niara_logic.sv``) runs the loop from
power-up: bias wait, preset, counting band search, acquisition and tracking,
with loss-of-lock and loss-of-reference handling. It runs in two clock
domains, the reference (250 MHz, also the APB clock) and the divider output.
You program it over APB and start it with ``enable``. Its ports and the
design of each module are in the design notes (Logic).

Registers
~~~~~~~~~

Every register is 32 bits wide. Unused bits and unmapped addresses read 0.

=======  ======  ======  ======================  =====  ==========================================
Address  Name    Access  Field                   Reset  Meaning
=======  ======  ======  ======================  =====  ==========================================
0x00     CTRL    RW      [0] enable              0      run the sequencer
                         [1] dither_en           0      LSB dither in the modulator
                         [2] manual_en           0      manual band
                         [7:4] manual_band       0      band used in manual
0x04     FREQ    RW      [4:0] NI                20     integer part, 16 to 24
                         [31:16] F               0      fraction in units of 1/65536
0x08     LOCK    RW      [6:0] frac_lock_clips   4      clips per 64-cycle window to lock
                         [14:8] frac_loss_clips  12     clips per 64-cycle window to lose lock
0x0C     STATUS  RO      [2:0] mode              0      mode code (table below)
                         [7:4] band              8      band in use
                         [8] lock                0      lock flag
                         [9] lor                 0      loss of reference, in the reference domain
                         [10] cal_fail           0      calibration failed
0x10     TEST    RW      [3:0] lock_preload      0      consecutive-near count loaded on each
                                                        entry to acquire
                         [8] skip_preset         0      manual enters acquire at once, no preset
0x14     GAIN    RW      [3:0] forced_code       5      pump code used while code_force is set
                         [8] code_force          0      use forced_code, skip the calibration
                         [19:16] pump_code       5      code in use (read only)
=======  ======  ======  ======================  =====  ==========================================

A FREQ write with NI below 16, NI above 24, or NI = 24 with F not zero is
refused. ``pslverr`` is then high in the access phase and FREQ keeps its value.
Every accepted FREQ write restarts the run while enabled, even when it writes
the value already held. ``skip_preset`` serves short transistor runs that start
at the locked control voltage.

Modes
~~~~~

==========  ====  =======================  ===================  ==============  =========  ======
Mode        Code  Pumps (acq_en, trk_en)   Band                 Modulator       preset_en  clk_en
==========  ====  =======================  ===================  ==============  =========  ======
off         0     (0, 0)                   held                 off, ratio NI   0          0
preset      1     (0, 0)                   8, or manual_band    off             1          0
search      2     (0, 0)                   searching            off             1          0
acquire     3     (1, 1)                   held                 on if F ≠ 0     0          1
track       4     (0, 1)                   held                 on if F ≠ 0     0          1
hold        5     (0, 0)                   held                 frozen          as before  as before
cal_fail    6     (0, 0)                   nearest end band     off             0          0
manual      7     (!lock, 1)               manual_band          on if F ≠ 0     0          1
==========  ====  =======================  ===================  ==============  =========  ======

Preset begins with a 50-cycle bias wait, during which ``preset_en`` is
still low. ``bias_pd`` is high only in off, and ``cal_fail`` only in cal_fail. The LOR
detector is enabled in every mode except off and cal_fail. It stays enabled in
hold, so that ``lor`` remains valid until the reference is back.

==========  =========================================================  ==========
From        Event                                                      To
==========  =========================================================  ==========
any         enable low                                                 off
off         enable high                                                preset
enabled     accepted FREQ write, change of manual_en, or new           preset
            manual_band in manual
preset      bias wait and preset done, automatic                       search
preset      bias wait and preset done, manual                          manual
search      search done                                                acquire
acquire     lock                                                       track
track       loss of lock                                               acquire
acquire     first timeout                                              preset
acquire     second timeout, or first timeout after a search that       cal_fail
            ended in an end band with nothing bracketing
preset,     reference missing                                          hold
search,
acquire,
track,
manual
hold        reference back                                             the interrupted mode (track returns to acquire)
==========  =========================================================  ==========

With ``skip_preset`` set, every start in manual (enable, FREQ write, new
``manual_band``) goes straight to manual. The gate is shut and the pumps are parked for 4
cycles before the band changes.

A lock in track clears the timeout count, so a timeout after a lock counts as
the first. There is no acquire timeout in manual. In cal_fail ``lor`` is not
judged. cal_fail lasts until enable falls or a FREQ write restarts the run.

Start-up
~~~~~~~~

A cold start runs the logic (``niara_logic`` in Icarus under cocotb) around
the loop model fitted at the corner, from reset release to the lock flag.
The times below are from the ``model`` bench of the CI run of commit
e02c313, case 20 + 1/64 at tt. All counts are reference cycles of 4 ns.

=========================  ========  ==========  ===================================
Phase                      Starts    Cycles      Note
=========================  ========  ==========  ===================================
Enable written             0.03 µs
Bias wait                  0.03 µs   50          ring running 0.19 µs after bias_pd
Preset                     0.23 µs   625         vctrl and C1 at vpreset
Band search                2.73 µs   4 steps     each step 256 cycles and a settle;
                                                 a fifth step at ss, NI = 24
Gain calibration           7.19 µs   about 420   160-cycle wait at vpreset_high, a
                                                 256-cycle count, code chosen
Return to vpreset          8.87 µs   128
Acquisition                9.39 µs
Lock flag                  10.17 µs
=========================  ========  ==========  ===================================

=============================================  ==========  ==========  ==========  ========
Case (model bench, CI run of commit e02c313)   tt          ss          ff          Limit
=============================================  ==========  ==========  ==========  ========
NI = 16                                        10.24 µs    10.31 µs    10.17 µs    20 µs
NI = 20 + 1/64                                 10.17 µs    10.43 µs    10.16 µs    20 µs
NI = 24                                        10.25 µs    11.28 µs    9.84 µs     20 µs
End band just meets the target                             12.51 µs    11.23 µs    20 µs
                                                           (band 0,    (band 15,
                                                           NI = 24)    NI = 16)
Target 10 % beyond the end band                            cal_fail    cal_fail
                                                           at 18.54    at 17.36
                                                           µs          µs
Pump code chosen (NI = 16 / 20 + 1/64 / 24)    3 / 3 / 2   4 / 5 / 4   3 / 2 / 2
=============================================  ==========  ==========  ==========  ========

At ff, 125 C and 0.735 V, inside the operating range but outside the
corners, the cold start at NI = 16 locks in band 15 in 10.08 µs at pump
code 3, and the other cases lock within 10.53 µs, except that the case with
a target 10 % beyond band 15 locks where ``cal_fail`` is expected
(``coldstart_cal_fail_crossing`` in ``signoff/pending``; ``signoff sim
signoff/niara.toml model --corner ff --at temp=125`` on commit 260e23a).

The end-band cases scale the fitted band table so that band 0 runs at
exactly 6.0 GHz at the top of the control window (ss) or band 15 at exactly
4.0 GHz at its bottom (ff). The search then ends at the end band with
nothing bracketing and acquires there.

In integer mode lock rises after 16 consecutive ``near`` cycles (counted from
``lock_preload``) and falls after 4 misses in a sliding window of 16. For the
first 128 cycles in lock only a clip counts as a miss, so the settling after
the pump switch does not drop lock. In fractional mode lock is judged on the
``clip`` count of disjoint 64-cycle windows: it rises after two windows in a
row at or below ``frac_lock_clips`` and falls on the cycle at which the
running count of a window reaches ``frac_loss_clips``. A cycle whose own modulator phase error exceeds
1.0 T_vco is not counted, because the logic knows that error exactly and a
settled loop clips there by design. ``lor`` rises within 4 reference periods
of the last reference edge for a divider clock from 120 to 500 MHz, parks
both pumps directly and freezes the modulator.

Loop
----

=====================  ==========================  ============================
Quantity               Value                       Source
=====================  ==========================  ============================
Tracking pump          (6 + code)/11 x 12.4 µA     pump bench, tt, code 5
                       at tt, code 5 to 15
Acquisition pump       4 x tracking                pump bench
Pump code at 6.0 GHz   3 (tt), 4 to 5 (ss), 2 to   gain calibration (loop and
                       3 (ff)                      model benches)
Filter                 R 2.7 kΩ, C1 100 pF,        design notes (pump notes,
                       C2 5 pF                     Loop-gain calibration)
Acquisition branch     R3 7.6 kΩ and a 16-fin      model notes (Acquisition
                       switch, C3 30 pF, while     branch and hand-over)
                       acq_en is high
Footer bias filter     500 kΩ into 20 pF,          noise notes
                       bypassed in preset
K_vco at 6.0 GHz       8.4 GHz/V (tt), 5.8 (ss),   oscillator bench
                       11.8 (ff)
Closed-loop BW         2.2 to 2.8 MHz over the     model bench (table below)
(tracking)             corners and the plan
Phase margin           54.2° least                 model bench (table below)
=====================  ==========================  ============================

The pump code holds I_cp x K_vco/f_vco near constant: after the band search
the logic counts the divider at vpreset and at vpreset_high (one bias unit
higher, 61 to 101 mV over the corners) and chooses the code from the two
counts. Any code from 0 to 15 can be chosen. While ``acq_en`` is high the
loop filter adds an acquisition branch (R3 = 3R in series with C3 = 0.3 C1)
beside R and C1, which places the acquisition loop's zero for its five-fold
current, and after lock the logic hands ``acq_en`` back in single cycles
(every second cycle up to cycle 32, every fourth up to cycle 64), so the
error does not walk after the switch.

Loop model
~~~~~~~~~~

The model (``niara/model.py``) is edge by edge: reference and divider
edges, the tri-state PFD with its reset delay and the Δt clip, both pumps
against vctrl with their fitted mismatch and leakage, the exact response of
R, C1 and C2 between events and the oscillator phase from the fitted band
table. The ``model`` bench fits it at its own corner from oscillator, pump,
bias, detector and divider runs, then gives the rows. The bandwidth is the
closed-loop -3 dB frequency of the jitter transfer with the tracking pump
alone, the crossover that of the open loop, and the detector gain is taken
at each corner's clip point. Figures from the CI run of commit e02c313.

==============  =========================  =========================  =========================
NI + F          tt: BW, crossover, PM      ss: BW, crossover, PM      ff: BW, crossover, PM
==============  =========================  =========================  =========================
16 + 1/256      2.20, 1.49 MHz, 60.4°      2.75, 1.81 MHz, 64.0°      2.39, 1.60 MHz, 54.2°
20 + 1/64       2.63, 1.78 MHz, 62.1°      2.32, 1.56 MHz, 63.8°      2.58, 1.73 MHz, 55.6°
23 + 255/256    2.40, 1.62 MHz, 61.4°      2.79, 1.83 MHz, 64.0°      2.52, 1.69 MHz, 55.2°
24              2.40, 1.63 MHz, 61.4°      2.79, 1.83 MHz, 64.0°      2.52, 1.69 MHz, 55.2°
==============  =========================  =========================  =========================

The limits are 1 to 4 MHz and 45° at least. The acquisition loop, with
both pumps and the acquisition branch, has its lowest margin at 59.3, 53.1
and 63.7° (crossover 6.09, 6.12 and 5.77 MHz) at tt, ss and ff, against
45°. At ff, 125 C and 0.735 V (run of commit 260e23a above) the tracking
bandwidth is at most 3.32 MHz with 58.9° of margin.

Passive crossings
~~~~~~~~~~~~~~~~~

CI does not run the passive crossings. ``make crossings`` runs the model
bench at ss with R and C 20 % low and at ff with R and C 20 % high
(``signoff sim signoff/niara.toml model --corner ss --at rscale=0.8 --at
cscale=0.8``, and the same at ff with 1.2). Its run of commit e02c313 gave:

===============================  ==================  ==================
Figure                           ss, R and C -20 %   ff, R and C +20 %
===============================  ==================  ==================
Tracking bandwidth (MHz)         3.39 to 3.44        2.14 to 2.32
Tracking phase margin            59.5°               63.6°
Acquisition crossover, margin    7.87 MHz, 60.1°     5.28 MHz, 56.5°
Hold over 200 cycles (ps)        5.27 (cycle 22)     4.59 (cycle 29)
Cold start, slowest (µs)         11.25               failed (below)
Jitter estimate (ps rms)         2.83                3.33
Pump code at 6.0 GHz             8 to 10             1
Lock charge (fC), offset (ps)    +0.025, -0.9        -0.021, +4.0
===============================  ==================  ==================

The calibration holds the tracking bandwidth under 4 MHz at both crossings,
with code 1 at ff with R and C 20 % high and codes 8 to 10 at ss with R and
C 20 % low, and the acquisition branch keeps the acquisition loop above
45°. The jitter estimate at ff with R and C 20 % high is 3.33 ps, under the
3.5 ps stretch goal. Every cold start locks there, but the case with a
target 10 % beyond band 15 (``ni16_band15_10pct_long``) locks where
``cal_fail`` is expected (``coldstart_cal_fail_crossing``), because the
model extends the tuning rows linearly past the control window. At ss with
R and C 20 % low every row is met, and its case with a target 10 % beyond
band 0 ends in ``cal_fail``.

The ``loop`` bench runs the same model on its own settling run's case and
prints ``agreement_pct``: the largest difference between the model's and
the settling run's phase error over the run's 40 reference cycles, as a
percentage of the 50 ps start. A factor of two in loop gain moves it past
20 %.

Jitter estimate
~~~~~~~~~~~~~~~

This is an estimate. The ring's phase noise comes from its impulse
sensitivity function, measured with 20 charge kicks in one transient on a
stage output and 20 on a stage tail, and from ``.noise`` of every ring
device at 48 points of the cycle. The ASAP7 cards carry no noise
parameters, so BSIM-CMG's default flicker and thermal noise coefficients
apply (noise notes). Pump, bias and footer-bias noise come from ``.noise``,
the filter resistor is 4kTR, the modulator error is a seeded MASH 1-1-1
run through the PFD clipped at the corner's clip point, and the reference
is a -150 dBc/Hz floor. Every source is shaped by the model's tracking loop
and integrated from 10 kHz to 100 MHz at 5.00390625 GHz (20 + 1/64).
Figures in ps rms from the ``model`` bench of the CI run of commit e02c313.

========================  ========  ========  ========  ========
Source                    Budget    tt        ss        ff
========================  ========  ========  ========  ========
Ring                      1.5       2.26      2.94      1.76
Footer bias (filtered)              0.51      0.29      0.67
Pump                      1.0 with  0.66      0.42      0.70
Filter resistor           the pump  1.67      1.25      1.75
Modulator, folded         0.8       0.77      0.66      0.87
Reference                           0.06      0.05      0.06
Total                     2.5       3.03      3.30      2.80
========================  ========  ========  ========  ========

The limit is 5 ps and the stretch goal 3.5 ps. Against the CI run of
commit c7ed6f1 (2.73, 3.03 and 2.81 ps) the estimate rose by 0.3 ps at tt
and ss, because the footer bias of commit 151b828 raised the oscillator
gain there (8.4 and 5.8 GHz/V at 6.0 GHz, against 6.7 and 3.2), so the ring's
own noise and the filter resistor's reach the output with more gain. At ff,
125 C and 0.735 V the estimate is 2.36 ps (run of commit 260e23a). The divider and output
buffers (0.3 ps in the budget), band switches and the detector's own jitter
are not in the estimate.

.. image:: noise_ss.png

The plot is the ss estimate by source, drawn by ``python3 tools/plot_noise.py``
from the tables that the ``model`` bench wrote in the CI run of commit
e02c313.

Fractional spur
~~~~~~~~~~~~~~~

The model runs 8192 cycles (after 1024 to settle) with the dither on and
the fitted pump mismatch and leakage, and the largest line of the output
phase spectrum away from the carrier gives the spur in dBc. Figures from the
``model`` bench of the CI run of commit e02c313, at NI = 20.

==============  ====================  ====================  ====================
F               tt                    ss                    ff
==============  ====================  ====================  ====================
1/256           -62.2 at 0.98 MHz     -72.5 at 7.81 MHz     -57.0 at 0.98 MHz
1/128           -61.0 at 1.95 MHz     -69.4 at 7.81 MHz     -56.6 at 1.95 MHz
1/64            -62.2 at 31.3 MHz     -66.1 at 31.3 MHz     -60.0 at 31.3 MHz
1/16            -65.2 at 78.1 MHz     -69.2 at 78.1 MHz     -62.4 at 78.1 MHz
1/4             -70.2 at 125 MHz      -70.6 at 125 MHz      -63.1 at 125 MHz
1/3             -71.2 at 83.3 MHz     -71.8 at 83.3 MHz     -64.6 at 83.3 MHz
1/2             -66.6 at 125 MHz      -70.2 at 125 MHz      -63.6 at 125 MHz
1 - 1/256       -64.9 at 0.98 MHz     -69.9 at 7.81 MHz     -61.2 at 0.98 MHz
16/65536        -58.8 at 61.0 kHz     -61.3 at 61.0 kHz     -56.4 at 61.0 kHz
Worst           -58.8                 -61.3                 -56.4
==============  ====================  ====================  ====================

The limit is -35 dBc.

Transistor loop
~~~~~~~~~~~~~~~

The ``loop`` bench closes the loop at N = 24 in integer mode in two runs,
from the locked control voltage that it finds at each corner, with the logic
already in acquire. The settling run puts the transistor PFD, pumps, filter
and bias around a behavioural oscillator and divider fitted at the corner by
the bench's own oscillator and divider runs, and starts with a 50 ps phase
error. The lock run is ten reference cycles on the whole analog top in
transistors, started in lock with the lock count preloaded with 14, through
the acquisition-to-tracking switch and a 20 ps reference step at the
seventh edge. Both runs take the pump code that the calibration chooses at
the corner. The settling run lasts 40 reference cycles, the window of the
lock rows. The figures are from the CI run of commit e02c313 (8 cores, AMD
EPYC), with the retry guard loaded in every run (design notes, Simulator
stops and the retry guard). The settling run integrates by trapezoids at
3 ps, and the lock run at 3.3 ps, 50 points a cycle of the 6.0 GHz ring.
Both merge breakpoints closer than 0.1 fs (``minbreak``, design notes).

=========================================  ========  ========  ========  =========  ========
Figure                                     tt        ss        ff        Limit      Run
=========================================  ========  ========  ========  =========  ========
Lock band                                  3         0         8
Pump code                                  3         5         3
Start frequency error (%)                  +0.0097   +0.0005   +0.0048   0.1        settling
Cycles to the lock flag                    24        25        23        40         settling
Cycles to 8-cycle mean below 20 ps         12        12        11        40         settling
Model against the run (%)                  10.36     5.08      10.35     20         settling
Settling step limit (ps)                   3         3         3                    settling
Start frequency error (%)                  -0.0062   -0.0120   +0.0171   0.1        lock
Divider periods not of 24 cycles           0         0         0         0          lock
Corrections of the wrong sign              0         0         0         0          lock
First move after the 20 ps step (ps)       0.36      0.75      0.68      0.05       lock
Shortest output phase across the switch    49.5 %    49.6 %    48.9 %    40 %       lock
IP supply power in lock (mW)               1.54      1.23      2.09      40 (tt)    lock
Points, ms a point (settling)              56,467,   56,401,   57,230,
                                           7.6       7.8       7.7
Points, ms a point (lock)                  11,887,   12,815,   13,043,
                                           25.3      25.3      26.0
Retry guard restarts (both runs)           1         0         58
=========================================  ========  ========  ========  =========  ========

With the acquisition branch and the stepped hand-over the error no longer
walks after ``acq_en`` falls: from cycle 17 to 40 the settling run stays
between -1.9 and -5.9 ps at tt, -4.0 and -9.0 ps at ss and -1.7 and
-3.8 ps at ff, and ends at -3.0, -5.0 and -2.0 ps. The model on each run's
own fit follows within 10.4 %. At ss the lock point now lies in band 0, at
0.336 V, because band 0 runs just under 6.0 GHz at mid-window there, so
the lock point search moves along that end band as the logic's band search
does.

The 100-cycle settling run (``make loop-hold``, ff, the corner where the
model's 200-cycle hold peaks highest) was run on commit 81978da with the
present switch, before the footer bias of commit 151b828, and has not been
run since. Its largest 8-cycle mean after settling is 5.81 ps at cycle
41, against 9.07 ps at cycle 39 for the model on the run's own fit, and
from cycle 17 to 100 the error stays between -2.0 and -6.0 ps, ending at
-3.0 ps (model -4.0 ps). The guard acted in 93 step attempts of its
139,797 points. With the switch before (commit 77e538e) the same run
peaked at 14.54 ps at cycle 58.

The power is that of the IP's own supply over the last four reference
cycles, in track. It excludes the logic, which is simulated in Verilog, and
the bench's drivers.

The single transistor run (``make loop-full CORNER=tt``, and ss and ff) is
kept outside CI. It is the whole analog top in transistors for 32 reference
cycles from the locked control voltage with a 50 ps phase error, the logic in
acquire from the first edge and the lock count preloaded with 8. It was run
with the bench as it stands in commit a4c0d26, before the acquisition
branch and the stepped hand-over, and gave these figures. Its rows that need
the lock run (corrections of the wrong sign, divider periods) and the model
(agreement) are not printed, so the make target ends with an error after the
figures.

=========================================  ========  ========  ========  =========
Figure                                     tt        ss        ff        Limit
=========================================  ========  ========  ========  =========
Start frequency error (%)                  -0.0017   -0.0084   -0.0097   0.1
Cycles to the lock flag                    23        27        22        40
Cycles to 8-cycle mean below 20 ps         10        13        9         40
Shortest output phase across the switch    46.7 %    47.6 %    45.5 %    40 %
IP supply power in lock (mW)               1.67      1.43      2.23      40 (tt)
Points, ms a point                         63,784,   65,287,   67,422,
                                           50.6      48.8      51.6
Bench time (minutes)                       62.6      62.0      62.7
=========================================  ========  ========  ========  =========

.. image:: loop_lock.png

The plot is the settling run at tt from the CI run of commit e02c313
(``tools/plot_lock.py`` on its ``settle.txt``).

Block figures
-------------

Each figure is from the CI run of commit e02c313, bench as given, with each
bench's step limits set from its cycle (each block's notes, Step limits
from the cycle). The pump figures are at code 5, except the mismatch, which
is the worst over codes 2, 5 and 11. The oscillator bench biases the ring's
footer from the IP's own chain (``bias``, ``ring_bias``, ``ring_filter``),
and its 6.0 GHz point lies in band 3 at tt and band 0 at ss. At ff and
125 C the slowest band reaches 3.58 GHz at the window bottom (project row
``vco_low_hot``), and over every crossing of supply and temperature with
each corner's transistors, R and C the range is 3.58 GHz at most to
6.81 GHz at least, with seams of 17.0 % or more (oscillator notes,
Results).

=====================================================  =========  =========  =========
Figure (bench)                                         tt         ss         ff
=====================================================  =========  =========  =========
Lowest frequency (GHz) (vco)                           2.51       1.80       3.51
Highest frequency (GHz) (vco)                          8.95       6.81       11.33
Worst band seam (%) (vco)                              32.2       17.0       44.7
K_vco at 6.0 GHz (GHz/V) (vco)                         8.40       5.76       11.83
Oscillator power at 6.0 GHz (mW) (vco)                 1.00       0.65       1.54
Tracking pump up (µA) (pump)                           12.4       14.7       12.4
Tracking pump down (µA) (pump)                         12.4       14.7       12.4
Tracking pump mismatch, 1 ns pulses (%) (pump)         1.19       0.94       1.44
Tracking pump leakage parked (nA) (pump)               0.03       0.74       0.05
Tracking pump net charge in lock (fC) (pump)           0.023      0.016      0.035
Acquisition leaf, current over tracking (pump)         4.00       4.00       4.00
Acquisition leaf mismatch (%) (pump)                   1.05       0.81       1.31
Acquisition leaf leakage parked (nA) (pump)            0.11       2.97       0.18
Preset settle to 5 mV (µs) (preset)                    0.31       0.45       0.21
vpreset_high step (mV) (preset)                        75.8       95.7       61.1
Bias start-up (µs) (bias)                              0.19       0.18       0.15
vpreset shift at 100 µA (mV) (bias)                    1.18       3.19       0.64
T_vco at the lock point (ps) (pfd)                     166.7      166.7      166.6
Reset delay t_rst (ps) (pfd)                           35.6       47.8       27.8
Δt (ps) (pfd)                                          295.7      305.9      289.1
Clip point Δt - t_rst over T_vco (pfd)                 1.561      1.549      1.568
W_lock (ps) (pfd)                                      30         27.5       32.5
Divider test frequency, band 0 top + 10 % (GHz) (mmd)  9.86       7.49       12.48
Divider ratio errors, 13 to 28 (mmd)                   0          0          0
Divider clock-to-out (ps) (mmd)                        70.1       94.2       54.2
Shortest gated output phase (%) (buffer)               49.8       49.3       49.3
Output duty cycle at 6 GHz, stand-in (%) (buffer)      50.2       49.4       50.6
Output buffer and gate power at 6 GHz (mW) (buffer)    0.099      0.086      0.116
=====================================================  =========  =========  =========

The acquisition pump in the analog top is one leaf (``chargepump_acq``)
with four times the tracking pump's sources and switches.

Logic
~~~~~

The ``logic`` bench runs every testbench in ``tests/rtl/`` in Icarus, and
thirteen cases of the logic closed around the loop model under cocotb (the
design notes, Logic, list them): in the CI run of commit e02c313 no check
failed, no output was unknown after reset,
and ``lor`` within 3.99 reference periods at the worst divider rate
(120 MHz) of the loss-of-reference testbench, 3.45 in the top-level bench.
The stock OpenROAD flow (``flow/``, ``make flow``, platform asap7) maps,
places, routes and times the logic top at 250 MHz. ``div_clk`` is
constrained at 606 MHz with a 206 ps high time, the fastest band at the
preset voltage over NI = 16 in search at ff, and the crossings between the
two clocks as the synchronisers intend (flow notes). Its run by hand on
commit 3bf6829 gave:

==========================================  ==============
Figure                                      Value
==========================================  ==============
Setup slack, slow and fast, 5 % derate      +0.0199 ns
Hold slack, slow and fast, 5 % derate       +0.0196 ns
Detailed-routing violations                 0
Cells (placed, with taps), synthesised      5509, 4470
Cell area                                   668 µm²
Utilisation                                 49.4 %
==========================================  ==============

The flow costs about 28 CPU-minutes and its layout fault about 35, so CI
does not run it (the three flow rows stand in ``signoff/pending``).

Mismatch
--------

Mismatch is the specification's threshold offset: each FinFET gets
``delvtrand`` drawn with sigma 25 mV / sqrt(nfin) from a fixed seed. The
``mismatch`` bench (``make mismatch``, outside CI, about 37 CPU-minutes)
runs 20 seeds at tt, each a pump DC sweep and lock-charge pulse, one
detector deck and the loop model on that seed's fit. Its run of commit
9261192 gave:

===========================  ========  ========  ================  ==========
Figure                       Mean      Sigma     Worst             Limit
===========================  ========  ========  ================  ==========
Pump up/down mismatch (%)    -0.53     36.8      81.4              2
Pump lock charge (fC)        -0.059    0.192     0.376             0.025
Static offset, model (ps)    8.27      18.0      54.2              20
Reference spur, model (dBc)  -81.3     11.5      -69.0
Clip point over T_vco        1.577     0.158     1.415 to 1.932    1.3 to 1.7
W_lock (ps)                  27.0      6.3       18.6 to 39.6      20 to 45
Reset delay t_rst (ps)       36.18     0.85      34.6 to 37.4
===========================  ========  ========  ================  ==========

Five of the seven rows are missed. The tracking pump's mirrors and the
bias core run in weak inversion on a few fins each, so one seed moves the
pump current by up to a factor of two and its up/down balance by tens of
percent, and the clip point follows the bias current. The pump and bias
need larger devices in stronger inversion, or a trim, before mismatch is
met (mismatch notes, and each row in ``signoff/pending``).

Duty cycle
----------

The ``duty`` bench finds the 6.0 GHz lock point at its corner, runs the
ring there with its real loads (its bias, the divider's input buffer, the
output buffer and the clock gate driving 20 fF) and then 20 mismatch seeds
from the nominal run's last point. ``duty_pct`` is the seed farthest from
50 %, so that both stretch rows judge it. CI run of commit e02c313:

=====================================  ========  ========  ========
Figure                                 tt        ss        ff
=====================================  ========  ========  ========
Nominal duty at ``clk_out`` (%)        50.49     49.69     50.83
Nominal duty at ``clk`` (%)            50.33     50.32     50.35
Lowest and highest of 20 seeds (%)     48.26,    47.39,    48.46,
                                       51.67     51.10     51.90
Mean, sigma (%)                        50.29,    49.40,    50.67,
                                       0.86      0.99      0.85
Ring and bias power (mW)               1.217     0.872     1.764
Output buffer and gate power (mW)      0.104     0.089     0.124
=====================================  ========  ========  ========

The stretch goal of 48 to 52 % is met at tt and ff and missed at ss by one
seed (47.39 %). The ring's outputs sit above vdd/2 for about 54.7 % of the
period, and the output buffer's coupled pairs make ``clk`` follow their
crossing. The rest of the skew at ``clk_out`` is the clock gate's own
(+0.16, -0.65 and +0.48 % at tt, ss and ff, outbuf notes).

Temperature crossing
--------------------

ss at -40 C lies inside the operating range but outside the specification's
corners: the ring runs fastest there against the slowest FinFETs, and the
bias's unit current is lowest (0.62 µA against 0.98 at tt). The bias and
divider benches keep rows there (the ``_cold`` rows in
``signoff/parts/pump.toml`` and ``signoff/parts/mmd.toml``). CI run of commit
e02c313:

==========================================  ===========  ==========
Figure                                      ss, -40 C    Limit
==========================================  ===========  ==========
vpreset shift at 100 µA (mV)                1.21         5
Bias start-up (µs)                          0.2765       0.2, missed
Bias wake from power-down (µs)              0.184        0.2
Divider test frequency (GHz)                8.92
Divider ratio errors, 13 to 28              0            0
Divider slow-input errors                   0            0
Divider clock-to-out (ps)                   80.4
==========================================  ===========  ==========

The start-up misses by 77 ns, because ``vbn`` settles with a time constant
of about 37 ns driven at four times the core current, which follows the
unit current down (``niara:spec:bias_startup_cold`` in ``signoff/pending``).
The whole crossing run of the block benches, with ff at 125 C and 0.665 V
(``make temperature``), has not been run.

Area
----

The area is an estimate by block: FinFETs at the kit's fin and gate
pitches, capacitors as MOS capacitors at a density measured on the kit's
model, both doubled for wells, contacts and spacing, and the logic's core
from the flow. Resistors are not counted, because the kit has none.
``python3 tools/area.py`` writes the table.

.. include:: area.rst

Not yet given
-------------

The wire-load report (``make wire-loads``) and the whole temperature
crossing run (``make temperature``) are built but have not been run. Each
stands in ``signoff/pending``, with the shortfalls of what is built.
