Charge pumps, loop filter and bias
==================================

The loop below the VCO is built from five leaves. ``chargepump`` is the tracking pump
and ``chargepump_acq`` the acquisition pump, four times as strong. ``pump_dac`` sets the
current of both from a 4-bit pump code, 12.4 uA and 49.6 uA at the reference code 5 at tt.
``loop_filter`` holds R, C1, C2 and the preset switch. ``bias`` is a constant-gm reference
that gives the mirror gate voltages ``vbn`` and ``vbp`` and the buffered preset level
``vpreset``, with a second, higher level for the loop-gain calibration. Every device is an
ASAP7 FinFET, and every R and C is ideal and scaled by ``rscale`` or ``cscale``.

The pump code comes from the logic. After the band search the logic counts the divider at
both preset levels and picks the code that holds the loop gain over corners and the
frequency plan (see Loop-gain calibration).

Charge pump
-----------

Both sources run all the time. Each is steered either to ``out`` or to an internal dump
node, and a two-stage buffer holds the dump node at ``out``, so the source drains do not
jump when a pulse starts. The down source is an ``nmos_slvt`` (25 fins, l = 42n) mirrored
from ``vbn`` through a local 40 kOhm and 0.5 pF filter. The up source (40 fins) has no
mirror of its own. A replica branch at one fifth scale, with its middle node compared to
``out`` by a small amplifier, sets the up gate so that the up current equals the down
current at the present ``out`` voltage. This is what holds the mismatch over the whole
control window, because a plain mirror of any length moves by 15 % to 17 % between 0.1 V and
0.55 V of drain voltage.

``up`` and ``dn`` are gated with ``en`` by a NAND. Two inverters after each NAND give a
copy delayed by two gate delays, and each source's out switch and dump switch are driven
from the NAND output and the delayed copy. The out switch closes on the first edge of a
pulse and opens on the delayed last edge, while the dump switch opens only while both are
in. Every steering edge is therefore made before it is broken, so the source drain is
always held by ``out`` or by the dump node when a switch moves (see Net charge in lock).
Half-size dummies sit on ``out``. With ``en`` low both sources run into the dump node and
no switch to ``out`` is closed.

.. list-table:: Ports of ``chargepump``
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - up, dn
     - in
     - Logic pulses from the PFD, full swing, 30 ps or longer
   * - en
     - in
     - Logic level, low parks the pump
   * - vbn
     - in
     - ``vbn_cp`` from ``pump_dac`` in the IP, so every current of the pump follows the code
   * - vbp
     - in
     - Not used inside the pump
   * - out
     - out
     - To ``vctrl``
   * - vdd, vss
     - supply
     -

The tracking pump drew 78 uA from ``vdd`` at tt with 25 uA sources (sources, replica,
amplifier and dump buffer). All of it scales with the code.

Acquisition pump
~~~~~~~~~~~~~~~~

``chargepump_acq`` has the ports of ``chargepump`` and the same circuit with four times
the sources, switches, dummies and switch drivers (up source 160 fins, down source 100
fins, switches 40 fins). The replica branch keeps its size, so it is one twentieth of the
main branch, and one matching amplifier and one dump buffer serve the whole pump. Each
replica device runs at the current density of its main device, because the ratio of fins
and of currents is the same. The dump buffer's output devices are four times larger, and
``C1``, ``C3`` and the ``vbn`` filter are sized as four tracking pumps in parallel (4 pF,
2 pF, 10 kOhm with 2 pF), so the kicks a unit of source sees are unchanged.

The leaf replaces four copies of ``chargepump`` in parallel, which were used because
``m=4`` on an X line does not scale the OSDI FinFETs (see the design notes). It holds 60
FinFETs, 2 resistors and 4 capacitors, against 240, 8 and 16 for the copies, so the
transistor loop loses 180 FinFETs, 6 resistors, 12 capacitors and 114 wire capacitors.
The analog top holds the tracking leaf and this leaf, one each (design notes, Settling
run stalls with the one-leaf acquisition pump, for the runs that kept the four copies
there until the steering below).

Against the four copies, the pump bench gives the same 1 ns mismatch and leakage within
0.2 points at every corner. The 100 ps mismatch moved from 3.45, 4.63 and 3.24 % to 1.89,
3.60 and 4.05 % and the 30 ps charge from 0.33, 0.51 and 0.27 fC to 0.19, 0.39 and
0.29 fC (tt, ss, ff). The figures are in Results.

Net charge in lock
~~~~~~~~~~~~~~~~~~

In lock both tracking pulses end at the detector's window, so the pump sees equal up and
down pulses, and any net charge they leave on ``vctrl`` is a static phase offset of the
charge over the pump current. The pump bench measures it with a 30 ps pulse on both
inputs (``trk_lock_charge_fc``), and the row ``pump_lock_charge`` holds it to 0.025 fC.
That is 3 ps at 8.3 uA, the least code-2 tracking current over the window at tt and ff.
The bench also prints the offset in picoseconds at each code (``trk_lock_offset_ps``).

Before the change the figure was 0.072, 0.089 and 0.120 fC at tt, ss and ff. The charges
of the bench's pulses at tt locate it. The difference between the 1 ns and 100 ps charges
gives each current, and up and down matched within 0.2 % at every code and level, so the
whole 1 ns mismatch and the whole 30 ps charge were a fixed charge a pulse. Fitted over
codes 2 and 11 at 0.35 V, an up pulse gave 0.049 fC more than its current times its width
less 3.4 ps of current, and a down pulse 0.052 fC less plus 3.6 ps of current. Together
that is 0.10 fC less 7.0 ps times the current, +0.033 fC at code 2 and -0.035 fC at code
11.

The fixed part is the channel charge of the out switches. Scratch runs of the bench's
pulse deck (tracking pump alone, tt) gave the following.

- Without both dummies the net charge moved by 0.005 fC or less. A dummy has both ends on
  ``out``, so it returns every charge it takes within a pulse and cannot trim the net.
- With the four steering switches at 5 fins in place of 10 it moved by -0.065 fC at code 2
  and -0.05 fC at code 11, so the fixed part follows the switch size.
- The up out switch closed before its dump switch opened and opened before the dump switch
  closed again. Its source drain was held at the first edge and floating at the last, so
  the channel charge split differently at the two edges. The down side had the opposite
  order. With a pfet on one side and an nfet on the other, both sides left positive charge
  on ``out``, and in lock the two added.
- Opening the dump first on both sides (an inverter added on the up side) gave +0.11 fC
  at 0.15 V and -0.09 fC at 0.55 V, and closing the out switch first on both sides gave
  -0.11 fC and +0.08 fC. A floating drain moves during the gap by an amount that depends
  on the level, and the charge it leaves then follows the level.

The steering is now made before it is broken at both edges of both sides, so each drain is
held whenever a switch moves. Two inverters after each input NAND give a copy delayed by
two gate delays (``upb``, ``dnb``). The up out switch takes the AND of ``upn`` and ``upb``
(a NAND and an inverter), and the up dump switch their NOR. The down out switch takes the
NAND of ``dnn`` and ``dnb``, and the down dump switch the NAND of ``dna`` and ``dnc``, the
inverse of ``dnb``. The new gates use 6-fin parallel and 8-fin series devices. The
pull-up of the up delay inverter is 3 fins, which lengthens the up pulse against the down
pulse. ``chargepump_acq`` has the same gates at four times the fins.

.. list-table:: Scratch runs, tt, tracking pump, net charge of the 30 ps pulse
   :header-rows: 1

   * - Steering
     - Code 2, 0.15 / 0.35 / 0.55 V
     - Code 11, 0.15 / 0.35 / 0.55 V
   * - Before
     - +0.072 / +0.033 / +0.052 fC
     - +0.030 / -0.035 / -0.006 fC
   * - Overlap at both edges, 3-fin and 4-fin gates
     - -0.046 / -0.034 / -0.039 fC
     - -0.058 / -0.045 / -0.041 fC
   * - The same, 2-fin delay pull-up
     - -0.034 / -0.022 / -0.026 fC
     - -0.025 / -0.008 / -0.004 fC
   * - 6-fin and 8-fin gates, 6-fin delay pull-up
     - -0.029 / -0.016 / -0.028 fC
     - -0.042 / -0.030 / -0.026 fC
   * - 6-fin and 8-fin gates, 2-fin delay pull-up
     - -0.014 / +0.001 / -0.008 fC
     - -0.003 / +0.016 / +0.021 fC

With 3-fin and 4-fin gates and the 2-fin up delay pull-up, the down delay inverter's
pull-up at 2, 3, 10 and 14 fins in place of 6 made the worst figure larger in every case
(scratch, tt). These scratch decks have no wire load on the new nets. With the wire loads
and the 2-fin pull-up, the pump bench read 0.017, 0.059 and 0.035 fC at tt, ss and ff
(217.1 s, 221.3 s and 210.3 s of CPU time, with ``trk_mismatch_pct`` 1.258, 0.907
and 1.568). The up pulse was then longer by 1.3 to 2.6 ps at ss at every code, and the
down pulse longer by up to 3.7 ps at ff at code 2. The weak
pull-up is a pfet delay and follows the corner, so the pull-up was set over the three
corners.

.. list-table:: Up delay pull-up, scratch runs with wire loads, net charge over codes 2 and 11 and 0.15 to 0.55 V
   :header-rows: 1

   * - Pull-up
     - tt
     - ss
     - ff
   * - 2 fins
     - -0.013 .. +0.017 fC
     - +0.009 .. +0.049 fC
     - -0.034 .. +0.003 fC
   * - 3 fins (leaf)
     - -0.024 .. -0.008 fC
     - -0.011 .. +0.005 fC
     - -0.035 .. -0.007 fC
   * - 4 fins
     - -0.031 .. -0.021 fC
     - -0.030 .. -0.010 fC
     - -0.041 .. -0.022 fC
   * - 6 fins
     - -0.043 .. -0.030 fC
     - -0.055 .. -0.021 fC
     - -0.050 .. -0.028 fC

The ss and ff scratch decks kept the tt input and code levels (0.7 V) and the levels
0.15 V to 0.55 V. With the 2-fin pull-up they read within 0.008 fC of the bench at ff.

.. list-table:: Pump bench before and after the steering change
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - trk_i_up_ua / trk_i_dn_ua
     - 12.394 / 12.387
     - 12.354 / 12.394
     - 14.70 / 14.74
     - 14.689 / 14.733
     - 12.42 / 12.38
     - 12.359 / 12.390
   * - trk_i_min_ua .. trk_i_max_ua
     - 11.296 .. 12.753
     - 11.362 .. 12.697
     -
     - 13.382 .. 15.069
     -
     - 11.311 .. 12.757
   * - trk_mismatch_pct
     - 0.995
     - 1.197
     - 0.760
     - 0.943
     - 1.627
     - 1.421
   * - trk_short_mismatch_pct
     - 9.41
     - 2.27
     - 4.01
     - 0.66
     - 15.83
     - 6.65
   * - trk_lock_charge_fc
     - 0.0717
     - 0.0240
     - 0.089
     - 0.0149
     - 0.120
     - 0.0401
   * - trk_lock_offset_ps
     -
     - 2.64
     -
     - 0.66
     -
     - 4.30
   * - trk_leak_na
     - 0.0279
     - 0.0276
     - 0.743
     - 0.742
     - 0.0456
     - 0.0456
   * - acq_i_up_ua / acq_i_dn_ua
     - 49.592 / 49.505
     - 49.416 / 49.542
     -
     - 58.787 / 58.923
     -
     - 49.430 / 49.534
   * - acq_i_min_ua .. acq_i_max_ua
     - 45.151 .. 51.017
     - 45.427 .. 50.766
     -
     - 53.524 .. 60.267
     -
     - 45.222 .. 51.012
   * - acq_mismatch_pct
     - 1.056
     - 1.064
     - 0.669
     - 0.812
     - 1.640
     - 1.349
   * - acq_short_mismatch_pct
     - 10.29
     - 2.59
     -
     - 0.91
     - 16.04
     - 5.30
   * - acq_lock_charge_fc
     - 0.315
     - 0.101
     -
     - 0.108
     - 0.492
     - 0.150
   * - acq_lock_offset_ps
     -
     - 3.03
     -
     - 1.19
     -
     - 4.20
   * - acq_leak_na
     - 0.110
     - 0.109
     - 2.971
     - 2.970
     - 0.1816
     - 0.1818
   * - acq_ratio_min .. acq_ratio_max
     - 3.9966 .. 4.0019
     - 3.9970 .. 4.0044
     - 3.998 .. 4.003
     - 3.9988 .. 4.0050
     - 3.991 .. 4.000
     - 3.9962 .. 4.0028
   * - CPU time
     - 127.0 s
     - 197.8 s
     - 157.8 s
     - 202.9 s
     - 172.8 s
     - 225.9 s

Every run is ``/usr/bin/time signoff sim signoff/niara.toml pump --corner CORNER --out
DIR``, the tt run before on commit 7889d16 and the runs after on the leaf above (3-fin
up delay pull-up). The ss and ff columns before are those of Bench sizing (same leaf and bench), and the ff acquisition
figures before are its run at code 2 and 0.15 V, which sets them. Figures left blank were
not printed in those tables. The grid step was checked on the 2-fin leaf at the worst points
of ss (code 11, 0.515 V) and ff (code 2, 0.585 V) against a 1 ps step limit, and the 30 ps
charge agreed within 0.002 fC and the 1 ns mismatch within 0.01 points.

The 1 ns mismatch is now largest at the top of the window at code 2, against the 2 %
row. There the dump node drifts by 11 mV during a 1 ns up pulse (scratch, tt), and the
overlap at the last edge joins it to ``out`` through both switches. The CPU time per run
rose with the 48 new devices, and the machine's load rose too. Scratch runs of the old
and new leaf side by side (tracking pump alone, six runs, 2-fin pull-up) took 33.5 s and
42.8 s.

The row is met at tt (0.024 fC) and ss (0.015 fC) and missed at ff (0.040 fC). At ff
the down pulse is longer than the up pulse at every code and level, by up to 4.3 ps at
code 2 and 1.8 ps at code 11, both at the ends of the window. The up out switch is a pfet
and takes an active-low gate through one more stage than the nfet down out switch, so the
two widths follow different rise and fall delays, and a trim that centres one corner
moves another. Other trims of the leaf with the 2-fin pull-up at ff (scratch) moved code
11 more than code 2.

.. list-table:: Trims tried at ff, net charge over codes 2 and 11 and 0.15 to 0.55 V
   :header-rows: 1

   * - Change from the 2-fin delay pull-up
     - ff
     - tt
   * - None
     - -0.034 .. +0.003 fC
     - -0.013 .. +0.017 fC
   * - Up delay pull-up 1 fin
     - -0.013 .. +0.060 fC
     -
   * - Delay pull-downs 8 fins (shorter first overlap)
     - -0.052 .. -0.018 fC
     -
   * - Up dump NOR series pfets 4 fins
     - -0.039 .. -0.015 fC
     -
   * - Up dump NOR series pfets 16 fins
     - -0.016 .. +0.043 fC
     -
   * - Down dump NAND series nfets 4 fins
     - -0.022 .. +0.026 fC
     - +0.001 .. +0.041 fC
   * - Down dump NAND series nfets 6 fins
     - -0.029 .. +0.013 fC
     - -0.007 .. +0.027 fC
   * - Down dump NAND series nfets 16 fins
     - -0.048 .. -0.027 fC
     -

Equal-depth steering, tried and not kept
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The steering was also built with gate chains of equal depth on both sides (branch
``work-charge``, commit b6da4fb). Every switch gate moved three gates after the first edge
of its input and five after the last, with an always-on pass gate (4-fin nfet and 6-fin
pfet) in the two paths that were a stage short (``dnm`` to ``dng`` and ``upd`` to
``upk``), and the up delay inverter and out NAND at the down side's sizes. Each leaf gained
four FinFETs.

The pump bench gave the figures below (ss and ff run through the bench's own command on
the header and cells that ``signoff sim`` wrote, because the machine's load made the
``signoff`` runs reach the bench's 12-minute limit). Every other pump row held.

==========================  ================  ================  ================
Figure                      tt, before/after  ss, before/after  ff, before/after
==========================  ================  ================  ================
``trk_lock_charge_fc``      0.0240 / 0.0186   0.0149 / 0.0274   0.0401 / 0.0321
``trk_mismatch_pct``        1.197 / 0.683     0.943 / 0.672     1.421 / 0.908
``trk_short_mismatch_pct``  2.27 / 1.17       0.66 / 2.01       6.65 / 4.67
CPU-minutes                 3.30 / 4.05       3.38 / 3.91       3.77 / 4.11
==========================  ================  ================  ================

The row then failed at ss and ff in place of ff alone, so the leaf was not changed. In every
structure compared, a single up pulse at code 2 at the top of the window at ff gave 3.1 to
3.8 ps less than its current times its width, against under 1 ps at tt. That part follows
the level and the corner, not the steering, and it sets the ff figure. Its cause is not
traced yet.

Pump current DAC
----------------

``pump_dac`` mirrors ``vbp`` in ``pmos_slvt`` units (l = 42n, one fin each) into a
diode-connected ``nmos_slvt`` of 25 fins, whose gate ``vbn_cp`` replaces ``vbn`` at every
pump. Six units are always on and the code adds 1, 2, 4 and 8 units, so the pump current is
(6 + code)/11 of its value at the reference code 5. Each switched group is steered either
into the diode or to ``vss``, so its source never starves and a code change settles in the
pumps' own 40 kOhm filters. The units run about 9 % above a bias unit, because their drains
sit at ``vbn_cp`` (about 0.2 V) and the ``vbp`` reference at 0.24 V below ``vdd``. The
diode was sized from the pump bench for 12.4 uA at tt, which centres the calibrated
bandwidth (Design figures).

.. list-table:: Ports of ``pump_dac``
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - code0 .. code3
     - in
     - Pump code from the logic, ``code0`` least significant, full swing
   * - vbp
     - in
     - Bias gate voltage
   * - vbn_cp
     - out
     - To ``vbn`` of the tracking pump and all four acquisition pump copies
   * - vdd, vss
     - supply
     -

The pump scales its replica, matching amplifier and dump buffer with ``vbn_cp``, so at the
smallest code in use (2) every internal current is 8/11 of its reference value.

Loop filter
-----------

``R`` (2.7 kOhm) runs from ``vctrl`` to the node ``c1``, ``C1`` (100 pF) from ``c1`` to
``vss`` and ``C2`` (5 pF) from ``vctrl`` to ``vss``. With the pump code fixing the loop
gain, the phase margin is set by where the crossover falls against the zero, and the
±20 % passives move the zero by a factor of 2.25. R went from 1.5 kOhm to 2.7 kOhm to put
the zero at 0.59 MHz, and the pump current fell in proportion (25 uA to 12.4 uA at tt),
so the crossover stays between 1.35 and 2 MHz. C2 went from 6 pF to 5 pF. The arithmetic
is under Loop-gain calibration. Each value is set once in the schematic, with its reason
beside it. The loop bench sets ``.ic`` on ``v(x<name>.c1)``, so the node name ``c1`` must
be kept.

While ``preset`` is high, two transmission gates (lvt, 8 fins on ``vctrl`` and 16 fins on
``c1``) tie both nodes to ``vpreset``. An inverter inside the leaf makes the complement.
With ``preset`` low, the gates leak at most 1.3 nA into ``vctrl`` inside the window at
ss (DC sweep of the leaf alone, worst at the top of the window).

Bias
----

The core is a beta multiplier of ``slvt`` devices (K = 8, 15.5 kOhm) with a start-up leg.
Its current follows absolute temperature over the resistor, as the loop budget assumes.
Two mirror branches drive the diode-connected references:

.. list-table:: Bias outputs
   :header-rows: 1

   * - Node
     - Reference device
     - Current a fin (tt / ss / ff)
     - How to use it
   * - vbn
     - ``nmos_slvt``, l = 42n, diode, 20 fins
     - 0.985 / 1.136 / 0.976 uA
     - Gate of an ``nmos_slvt`` with l = 42n and source at ``vss``. Each fin then sinks
       one unit, with the drain above about 0.1 V. The VCO footer takes as many fins as it
       wants microamperes.
   * - vbp
     - ``pmos_slvt``, l = 42n, diode, 20 fins
     - 1.005 / 1.160 / 1.002 uA
     - Gate of a ``pmos_slvt`` with l = 42n and source at ``vdd``, one unit a fin.
   * - vpreset
     - Two-stage buffer of ``vdd/2``
     - 
     - Preset level for ``loop_filter``. It sources or sinks 100 uA within the figure below.

Another device kind or length on ``vbn`` or ``vbp`` gives another current, so it must be
measured before use. Load the nodes with gates only. The tracking pump adds 0.5 pF to
``vbn`` through its 40 kOhm filter, and the acquisition pump 2 pF through 10 kOhm.

``pd`` high stops the core, pulls ``vbn`` to ``vss``, ``vbp`` to ``vdd`` and opens the
divider. The whole leaf draws 279 uA at tt, most of it in the ``vpreset`` output stage.

Second preset level
~~~~~~~~~~~~~~~~~~~

The input ``high`` (the logic's ``preset_high``) switches one ``pmos_slvt`` unit from
``vbp`` into the ``vdd/2`` divider (two 150 kOhm resistors), which lifts ``vref``, and
``vpreset`` with it, by one unit times 75 kOhm: 76 mV at tt. The step is a bias current
times a resistor of the filter's kind, so it follows absolute temperature as the pump
current times R does. The calibration divides by the step, which takes the
temperature spread of I·R (0.78 to 1.34) out of the loop gain, and ``rscale`` drops out of
both. A single ``nfet_slvt`` switches the unit. A steering pair with a dump path stalled
ngspice at the falling edge at ss (Design notes).

Loop-gain calibration
---------------------

The tracking loop's crossover follows I_cp·R·K_vco/N. Over the plan, K_vco/f_vco at the
6.0 GHz lock point is 0.58, 1.16 and 1.98 per volt at ss, tt and ff (oscillator bench), and
I_cp·R follows absolute temperature (0.78 to 1.34), so a fixed pump current gives a loop
gain that spreads by more than four to one (FL-1 in the design review). The calibration
measures K_vco/f_vco on the band that the search chose and sets the pump code so that
I_cp·K_vco/f_vco stays constant. Because N·f_ref = f_vco, the loop gain then no longer
depends on the frequency word either.

Sequence
~~~~~~~~

The calibration is the last step of the search, run by ``gain_calibration`` once
``band_search`` has chosen a band. The sequencer still reports the search mode, so the
preset stays closed, both pumps stay parked, the modulator stays off and ``clk_en`` stays
low through it. A loss of reference pauses it like a search count and it repeats the count
when the reference returns. A frequency write or a new enable restarts the whole search.

#. ``preset_high`` rises and the logic waits 160 reference cycles for ``vctrl`` and ``c1``
   to settle on the high level.
#. The divider is counted over W = 256 reference cycles, with the ratio held at NI, which
   gives ``count_high``. ``count_low`` is the search's own count of the chosen band at
   ``vpreset``.
#. ``preset_high`` falls and ``gain_code`` chooses the code, one code a cycle.
#. The logic waits 128 cycles in all for ``vctrl`` to return to ``vpreset``, then the search
   ends and acquisition starts with the new code.

The code is the one whose scale 6 + code lies nearest GAIN_Q16/16 × count_low /
(count_high − count_low), with GAIN_Q16 = 15, rounded half down and limited to 5 to 15.
A count that does not rise (a dead divider, or no gain) gives code 15.
``niara/calibration.py`` holds the same rule in Python (``choose_code``), and
``tests/test_calibration.py`` runs ``rtl/gain_code.sv`` in Icarus on the same 300 or so count
pairs, every tie between two codes included, and compares every code.

.. list-table:: Register GAIN (0x14)
   :header-rows: 1

   * - Bits
     - Field
     - Reset
     - Meaning
   * - 3:0
     - forced_code
     - 5
     - Pump code used while ``code_force`` is set
   * - 8
     - code_force
     - 0
     - Use ``forced_code`` at once and skip the calibration step of the search
   * - 19:16
     - pump_code
     - 5
     - Code in use (read only)

Manual mode does not calibrate. It runs with the forced code, or with the last calibrated
code (5 after reset).

Resolution
~~~~~~~~~~

With f_div near f_ref, a count is about W, and the rise is W·(K_vco/f_vco)·ΔV. At the
measured steps this is about 17 counts at ss, 22 at tt and 28 at ff. Each count may be one
edge off, so the code can move by one or two steps either way, which the tables below
carry as a code range. A longer window would narrow it but costs 1 µs a count.

Design figures
~~~~~~~~~~~~~~

The table comes from the linear third-order loop in ``niara/calibration.py``, run as

``python3 -m niara.calibration --r 2700 --c2 5e-12 tt:TT:12.40:0.3506:76.18:1:1:1.55 ss:SS:14.72:0.3314:101.24:1.2:1.2:1.55 ff:FF:12.39:0.3686:61.16:0.8:0.8:1.55``

TT, SS and FF stand for the oscillator tables that
``signoff sim signoff/niara.toml vco --corner C -j 1 --out build/work/gain-vco-C`` writes
(``build/work/gain-vco-C/spec/vco/C/vco_table_C.csv``). Each corner takes its table, the
tracking current at code 5 from the pump bench, and
``vpreset`` and the step from the preset bench, with the detector's clip point at 1.55
T_vco. For each of the words 16 + 1/256, 20 + 1/64, 23 + 255/256 and 24 it finds the band
that the search picks, the lock ``vctrl``, the counts and the code, and the loop's figures
with a sampling delay of half a reference period. The code range covers counts one edge
off either way, and the bandwidth and margin columns hold the worst over words and codes.
The model bench gives the rows themselves.

.. list-table:: Calibrated loop over the frequency plan
   :header-rows: 1

   * - Corner
     - R and C
     - Codes
     - Tracking current, nominal code
     - Crossover, nominal code
     - Bandwidth (-3 dB)
     - Phase margin, least
   * - tt
     - nominal
     - 4 .. 6
     - 12.4 uA
     - 1.54 .. 1.75 MHz
     - 2.10 .. 2.81 MHz
     - 59.9 deg
   * - ss
     - 20 % high
     - 7 .. 11
     - 18.7 .. 20.1 uA
     - 1.36 .. 1.83 MHz
     - 1.87 .. 3.16 MHz
     - 62.8 deg
   * - ss
     - 20 % low
     - 7 .. 11
     - 28.1 .. 30.1 uA
     - 1.53 .. 2.00 MHz
     - 2.16 .. 3.31 MHz
     - 52.2 deg
   * - ff
     - 20 % low
     - 2 .. 3
     - 9.0 uA
     - 1.57 .. 1.66 MHz
     - 2.35 .. 2.73 MHz
     - 53.9 deg
   * - ff
     - 20 % high
     - 2 .. 3
     - 6.0 uA
     - 1.40 .. 1.49 MHz
     - 2.07 .. 2.49 MHz
     - 63.5 deg

The bandwidth stays between 1.87 and 3.31 MHz against the 1 to 4 MHz of the specification, and the
phase margin is at least 52.2 deg against 45 deg. At 24.0 the loop bench's own oscillator runs gave code 5 at tt and 7 at ss (Results), inside these ranges.

Cold start
~~~~~~~~~~

The calibration adds 160 + 256 + about 5 + 128 = 549 reference cycles, 2.2 µs, to the
cold start. With the bias wait (0.2 µs), the preset (2.5 µs), four or five search counts of
about 278 cycles (4.4 to 5.6 µs) and the acquisition budget (2 µs), the cold start is about
11.3 to 12.5 µs. That is over the plan's 10 µs aim and inside the 20 µs limit. The
model bench measures the row.

Benches
-------

Run each bench at one corner with, for example,
``signoff sim signoff/niara.toml pump --corner tt``.

``pump``
  A command bench (``benches/pump.py``). The bias, the pump DAC, a tracking pump and an
  acquisition pump have their outputs held at five levels across 0.15 V to vdd - 0.15 V.
  Pulses come from a PWL source through 1 kOhm and two inverters: 1 ns up, 1 ns down,
  100 ps up, 100 ps down, then 30 ps on both, in 13 ns. The charge of each pulse, less the idle
  current, gives the currents and the mismatch. A DC sweep with ``en`` low and both
  inputs high gives the leakage. The whole set runs at the codes 2, 5 and 11, the
  smallest and largest that the calibration chooses at the corners and passive crossings
  and the reference code. The currents are printed at code 5, and every figure that a
  row bounds is the worst of the three codes. Each code's own figures are printed with
  the suffix ``_code2`` or ``_code11``.
``preset``
  Bias, filter, both parked pumps and VCO footer loads from a 100 ns supply ramp with
  ``preset`` high (the DR-9 case). ``preset_high`` is raised from 2.55 us to 3.15 us.
``bias``
  Power-up, then 100 uA sourced and sunk at ``vpreset``, then a wake from ``pd`` in a
  second transient (see Step limits from the cycle). Its three rows are also held
  at ss and -40 C (``bias_vpreset_load_cold``, ``bias_startup_cold``, ``bias_wake_cold``),
  where the unit current is lowest. Run them with
  ``signoff sim signoff/niara.toml bias --corner ss --at temp=-40``.

The planted fault ``tests/faults/bias_startup_type.patch`` draws the start-up kick
``N8`` as a pfet. The core still starts, but the kick keeps pulling on ``nb``, and the unit
current settles at two to three times its value. Row ``bias_startup`` must then fail at ff
(1.14 us).

.. list-table:: Figures printed
   :header-rows: 1

   * - Figure
     - Meaning
   * - pump.trk_i_up_ua, trk_i_dn_ua
     - Up and down current from 1 ns pulses at the window middle
   * - pump.trk_i_min_ua, trk_i_max_ua
     - Lowest and highest of both currents over the window
   * - pump.trk_mismatch_pct
     - Worst up/down charge mismatch of 1 ns pulses over the window
   * - pump.trk_short_mismatch_pct
     - The same with 100 ps pulses
   * - pump.trk_lock_charge_fc
     - Worst net charge of a 30 ps pulse on both inputs
   * - pump.trk_lock_offset_ps
     - The same charge over the mean of the up and down current at its own level, the
       static phase offset it gives in lock. Each level's value is in the progress lines.
   * - pump.trk_leak_na
     - Worst current into ``out`` with ``en`` low
   * - pump.acq_*
     - The same for the acquisition pump
   * - pump.acq_ratio_min, acq_ratio_max
     - Lowest and highest acquisition over tracking current, up and down at each level
   * - preset.error_mv
     - Larger of ``|vctrl - vpreset|`` and ``|c1 - vpreset|`` at 2.5 us
   * - preset.settle_us
     - Time from the start of the ramp until both stay within 5 mV of ``vpreset``
   * - preset.high_step_mv
     - Rise of ``vpreset`` with ``preset_high`` high
   * - preset.high_settle_ns, low_settle_ns
     - Time from each edge of ``preset_high`` until ``vctrl`` and ``c1`` stay within 1 mV
       of the new level
   * - bias.unit_ua, unit_p_ua
     - Current a fin at ``vbn`` and ``vbp``
   * - bias.startup_us, wake_us
     - Time until the unit current is within 2 % of its final value, from the start of
       the ramp and from ``pd`` falling
   * - bias.vpreset_load_mv
     - Largest shift of ``vpreset`` at 100 uA sourced or sunk

Results
-------

The figures below come from ``signoff sim signoff/niara.toml BENCH --corner CORNER -j 1
--out build/work/gain-BENCH-CORNER`` on the schematics. ss runs at 0.665 V and 125 C with
R and C 20 % high, ff at 0.735 V and -40 C with R and C 20 % low. The control window is
0.15 V to vdd - 0.15 V at each corner. The pump runs are of commit b700049 (25-fin DAC
diode), the preset runs of commit 93173f6 (single step switch, R = 2.7 kOhm, C2 = 5 pF)
and the bias runs of the same leaf at commit 789ba0b, all with the benches as they were
before their sizing. Bench sizing gives the figures of the benches now, and Net charge in
lock those of the pump leaves with their present steering.

.. list-table:: Pump bench, codes 2, 5 and 11
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - trk_i_up_ua / trk_i_dn_ua (code 5)
     - 12.40 / 12.40
     - 14.70 / 14.74
     - 12.42 / 12.37
     - 
   * - trk_i_up_ua at codes 2 and 11
     - 9.13 / 18.87
     - 10.88 / 22.20
     - 9.14 / 18.92
     - 
   * - trk_i_min_ua .. trk_i_max_ua (code 5)
     - 11.29 .. 12.76
     - 13.32 .. 15.12
     - 11.21 .. 12.83
     - 
   * - trk_mismatch_pct, worst code
     - 1.11
     - 0.76
     - 1.83
     - 2
   * - trk_short_mismatch_pct, worst code
     - 9.62
     - 3.99
     - 17.8
     - 
   * - trk_lock_charge_fc, worst code
     - 0.073
     - 0.090
     - 0.115
     - 
   * - trk_leak_na, worst code
     - 0.028
     - 0.74
     - 0.046
     - 10
   * - acq_i_up_ua / acq_i_dn_ua (code 5)
     - 49.57 / 49.49
     - 58.83 / 58.93
     - 49.70 / 49.54
     - 
   * - acq_mismatch_pct, worst code
     - 1.07
     - 0.67
     - 1.68
     - 2
   * - acq_leak_na, worst code
     - 0.110
     - 2.97
     - 0.182
     - 10
   * - acq_ratio_min .. acq_ratio_max
     - 3.991 .. 4.005
     - 3.997 .. 4.003
     - 3.984 .. 4.016
     - 3.88 .. 4.12

The worst 1 ns mismatch is at code 2 at tt and ff, at the bottom of the window, where the
pump's matching amplifier runs on 8/11 of its reference tail, and at code 11 at ss, where
the up source has the least headroom. The current falls by about 10 % towards the bottom
of the window, as before.

.. list-table:: Preset and bias benches
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - preset.error_mv
     - 0.00003
     - 0.00003
     - 0.00002
     - 5
   * - preset.settle_us
     - 0.306
     - 0.445
     - 0.210
     - 2.5
   * - preset.high_step_mv
     - 76.2
     - 101.2
     - 61.2
     - 40 .. 120
   * - preset.high_settle_ns
     - 255
     - 501
     - 135
     - 640
   * - preset.low_settle_ns
     - 237
     - 387
     - 146
     - 512
   * - bias.unit_ua / unit_p_ua
     - 0.985 / 1.005
     - 1.136 / 1.160
     - 0.976 / 1.002
     - 
   * - bias.vpreset_v
     - 0.351
     - 0.331
     - 0.369
     - 
   * - bias.vpreset_load_mv
     - 1.66
     - 3.84
     - 0.90
     - 5
   * - bias.startup_us
     - 0.190
     - 0.182
     - 0.146
     - 0.2
   * - bias.wake_us
     - 0.134
     - 0.153
     - 0.092
     - 0.2

The loop bench ran with the DAC, the new filter and the second preset level at tt (commit
2064dfe) and at ss (commit 6763eff, which adds the ring's footer filter):
``NIARA_LOOP_WORKERS=1 signoff sim signoff/niara.toml loop --corner C -j 1 --out
build/work/gain-loop-C`` (the ss folder is ``gain-loop-ss2``). At tt the bench found band 4
and 0.37855 V for 6.0 GHz, ran the oscillator at ``vpreset`` (0.3506 V, 5.79989 GHz) and at
the high level (0.4268 V, 6.30377 GHz), counted 247 and 268 and forced code 5 into the
logic. At ss it found band 1 and 0.40093 V, 5.71732 GHz at 0.3314 V and 6.10579 GHz at
0.4325 V, counts 243 and 260, and code 7. Every loop row was met at both corners.

.. list-table:: Loop bench with the calibrated code
   :header-rows: 1

   * - Figure
     - tt (code 5)
     - ss (code 7)
     - Limit
   * - flag_cycles / settle_cycles
     - 24 / 11
     - 28 / 14
     - 40
   * - power_mw
     - 1.64
     - 1.32
     - 40
   * - min_phase_pct
     - 46.7
     - 47.8
     - 40
   * - agreement_pct
     - 4.02
     - 6.65
     - 20
   * - count_errors / sign_errors
     - 0 / 0
     - 0 / 0
     - 0

The runs took 1300 s (tt) and 1370 s (ss) of wall clock and 2143 s and 2220 s of CPU time
while other runs shared the machine. The ff run (commit ca7734d, band 9, counts 251 and
279, code 2) failed in its settling run: the phase error fell from 49.8 ps to -15.5 ps by
cycle 16, held there for ten cycles and then drifted to -23.0 ps by cycle 36, so it never
stayed below 20 ps. That run also had the ring's footer filter at 500 kOhm.

The same ff run with the code forced to 5 (a scratch copy of the loop bench,
``signoff sim signoff/niara.toml loop --corner ff``, commit 0584d61) settled in 9 cycles,
with the lock flag after 22 and an agreement of 11.5 %, while a copy with the footer filter
at 1 kOhm and code 2 drifted as before. The model on the ff fit shows the same walk at
code 2 after ``acq_en`` falls, so it is the tracking loop's own tail, not a leak: with
R and C 20 % low and the smallest pump current, the charge that acquisition leaves on C1
is worked off too slowly. The code is therefore held at 5 or above (``MIN_CODE`` in
``rtl/gain_code.sv``, the same floor in ``niara/calibration.py``). At ff the tracking
bandwidth rises to 2.9 to 3.1 MHz, still inside 4 MHz. At ff with R and C 20 % high it
rises to 4.0 to 4.5 MHz on the model's linear loop, over the limit, and stands in
``signoff/pending`` (``gain_crossing_ff_high``).


Bench sizing
------------

The three benches were sized to the settling that their figures read. Every row, code,
level and corner stayed, and no limit moved. Unless said otherwise, each CPU time below
is the user plus system time of one ``/usr/bin/time signoff sim signoff/niara.toml BENCH
--corner CORNER --out DIR``, with many other simulations sharing the 8 cores (a load of
40 to 50), so the wall-clock times were four to ten times the CPU times. The time-outs
(``minutes`` in ``signoff/parts/pump.toml``) are now 12, 5 and 2 minutes for the pump,
preset and bias benches, at least three times the CPU time of their slowest corner. The
pump bench went from 10 to 12 minutes with the steering gates of Net charge in lock.

Pump bench
~~~~~~~~~~

The pulse runs take nearly all of the bench. Two things were changed in them.

The schedule is 13.03 ns long in place of 26 ns. The quiet span that gives the idle
current is 0.2 ns to 0.7 ns, the first pulse starts at 1 ns, and each charge window opens
0.3 ns before its pulse and closes 2 ns after the end of a 1 ns pulse and 1.5 ns after the
end of a 100 ps or 30 ps pulse. The waits come from the waveforms of the bench before
(tt, all three codes): 50 ps after each pulse the output current was within 10 nA of its
idle value, and the charge still to come was at most the following.

=============  ============  ==========  ==========
Pulse          After 0.5 ns  After 1 ns  After 2 ns
=============  ============  ==========  ==========
1 ns up, down  4.5 aC        2.3 aC      0.9 aC
100 ps         0.7 aC        0.4 aC      0.12 aC
30 ps, both    0.04 aC       0.03 aC     0.02 aC
=============  ============  ==========  ==========

A 1 ns pulse carries 8 fC to 19 fC and a 100 ps pulse 0.8 fC to 1.9 fC, so the charge
left outside a window is below 0.02 % of its pulse. Note that ``i(vtrk)`` and ``i(vacq)``
swing by up to 2 uA from one time point to the next after each edge. This is the
trapezoidal rule ringing on the capacitance of the held output, and the charge sum
cancels it, so a tail must be read from the mean of neighbouring points.

The step limit is 50 ps, and an unloaded source (``vgrid``) has a breakpoint every 2 ps
from 10 ps before to 80 ps after each input edge, where the pump switches. The charge of
a pulse depends on how finely the edges are resolved and not on the step between them.
The table compares single runs at code 2 and 0.15 V at tt, the point that sets
``trk_mismatch_pct``, both short-pulse figures and ``trk_lock_charge_fc``.

===================================  ======  ========  =========  ========  ========  =========  ========
Run                                  Points  trk 1 ns  trk 100ps  trk both  acq 1 ns  acq 100ps  acq both
===================================  ======  ========  =========  ========  ========  =========  ========
26 ns schedule, 2 ps (bench before)  13069   1.109 %   9.62 %     0.0725    1.066 %   10.05 %    0.316
26 ns schedule, 1 ps                 26068   0.992 %   9.36 %     0.0727    1.049 %   10.04 %    0.310
13 ns schedule, 1 ps                 13098   0.986 %   9.38 %     0.0731    1.040 %   10.08 %    0.311
13 ns schedule, 4 ps                 3327    1.184 %   9.77 %     0.1012    0.886 %   7.22 %     0.412
13 ns schedule, 5 ps                 2676    1.396 %   15.65 %    0.1144    1.419 %   14.78 %    0.207
13 ns, 50 ps, 5 ps grid              1532    1.049 %   9.22 %     0.0727    1.124 %   11.62 %    0.317
13 ns, 50 ps, 2 ps grid (bench now)  2161    0.997 %   9.42 %     0.0717    1.056 %   10.29 %    0.315
===================================  ======  ========  =========  ========  ========  =========  ========

The charges are in fC. The shorter schedule moves the 1 ns mismatch by less than 0.01
points at 1 ps. The bench before was 0.12 points high in ``trk_mismatch_pct`` at its
2 ps step, against both 1 ps runs, and the bench now is within 0.011 points of them. A
uniform 10 ps limit stopped with "Timestep too small" at 1.035 ns on ``upacq0`` and at
4.355 ns on ``xbias.pdb``, a uniform 20 ps limit at 1.031 ns on ``xbias.pdb``, and a
10 ps grid gave a 100 ps mismatch of 15.6 % for the acquisition pump. The same 5 ps grid with a 20 ps limit gave the same
charges as with 50 ps, so the spans between edges need no finer step. The single runs
were scratch decks of ``benches/pump.py`` with the schedule and step changed.

At tt, ``signoff sim`` of the bench before overran its 40-minute time-out under the load
after 13 of its 15 pulse runs. The whole bench before was then run by a script that sets
the same ``SIGNOFF_*`` variables, header and cells and calls its ``main``. That run took
640.0 s of CPU time and printed the before column below. It agrees with the last CI run
(10.8 to 11.7 CPU-minutes a corner).

==============================  ================  ================
Figure (tt)                     before            after
==============================  ================  ================
trk_i_up_ua / trk_i_dn_ua       12.401 / 12.399   12.394 / 12.387
trk_i_min_ua .. trk_i_max_ua    11.290 .. 12.756  11.296 .. 12.753
trk_mismatch_pct                1.109             0.995
trk_short_mismatch_pct          9.62              9.41
trk_lock_charge_fc              0.0725            0.0717
trk_leak_na                     0.0278533         0.0278533
acq_i_up_ua / acq_i_dn_ua       49.568 / 49.489   49.592 / 49.505
acq_i_min_ua .. acq_i_max_ua    45.148 .. 50.999  45.151 .. 51.017
acq_mismatch_pct                1.065             1.056
acq_short_mismatch_pct          10.05             10.29
acq_lock_charge_fc              0.316             0.315
acq_leak_na                     0.110049          0.110049
acq_ratio_min .. acq_ratio_max  3.9907 .. 4.0049  3.9966 .. 4.0019
CPU time                        640.0 s           139.1 s
==============================  ================  ================

Every current moved by 0.04 % or less (the largest change of all 54 printed figures was
0.033 uA, ``acq_i_dn_ua_code11``), and the leakage did not move. The mismatch and
short-pulse figures moved by the step error of the bench before, as the single runs above
show. The ratio bounds moved by 0.006 or less, towards 4.

The ss and ff runs before are those of the Results (commit b700049, the same pump
leaves and bench). The ``signoff sim`` runs of the unchanged bench at ss and ff were
heading for the same time-out as the tt run and were stopped, so their CPU times are not
given.

==============================  ==============  ==============  ==============  ==============
Figure                          ss before       ss after        ff before       ff after
==============================  ==============  ==============  ==============  ==============
trk_i_up_ua / trk_i_dn_ua       14.70 / 14.74   14.70 / 14.74   12.42 / 12.37   12.42 / 12.38
trk_mismatch_pct                0.76            0.760           1.83            1.627
trk_short_mismatch_pct          3.99            4.01            17.8            15.83
trk_lock_charge_fc              0.090           0.089           0.115           0.120
trk_leak_na                     0.74            0.743           0.046           0.0456
acq_mismatch_pct                0.67            0.669           1.68            1.640
acq_leak_na                     2.97            2.971           0.182           0.1816
acq_ratio_min .. acq_ratio_max  3.997 .. 4.003  3.998 .. 4.003  3.984 .. 4.016  3.991 .. 4.000
CPU time                        -               157.8 s         -               172.8 s
==============================  ==============  ==============  ==============  ==============

At ff the mismatch moved more than at tt, so the single runs were repeated there at code 2
and 0.15 V, the point that sets every mismatch and short-pulse figure at ff.

===================================  ======  ========  =========  ========  ========  =========  ========
Run (ff)                             Points  trk 1 ns  trk 100ps  trk both  acq 1 ns  acq 100ps  acq both
===================================  ======  ========  =========  ========  ========  =========  ========
26 ns schedule, 2 ps (bench before)  13069   1.832 %   17.76 %    0.1150    1.683 %   17.67 %    0.517
26 ns schedule, 1 ps                 26068   1.634 %   15.70 %    0.1158    1.666 %   16.21 %    0.470
13 ns schedule, 1 ps                 13098   1.636 %   15.64 %    0.1156    1.665 %   16.15 %    0.469
13 ns, 50 ps, 2 ps grid (bench now)  2188    1.627 %   15.83 %    0.1198    1.640 %   16.04 %    0.492
===================================  ======  ========  =========  ========  ========  =========  ========

The bench before read ``trk_mismatch_pct`` 0.20 points high at ff, and the bench now is
within 0.01 points of the 1 ps runs and within 0.03 points for the acquisition pump. The
30 ps charge of the acquisition pump is 0.022 fC above the 1 ps runs, where the bench
before was 0.047 fC above them. At ss no figure moved by more than 0.02 points or
0.002 fC.

The DC sweep for the leakage was not changed and prints the same figures.

Preset bench
~~~~~~~~~~~~

The transient runs at a 200 ps step limit in place of 20 ps. The rows read settling to
5 mV and 1 mV with time constants of hundreds of nanoseconds, and the bias start-up at ff,
which stalled ngspice at 1 ns, ran through at 200 ps at every corner.

==============  ==========  ===========  ===========  ===========  ===========  ===========
Figure          tt before   tt after     ss before    ss after     ff before    ff after
==============  ==========  ===========  ===========  ===========  ===========  ===========
error_mv        2.8152e-05  2.79307e-05  3.48627e-05  3.42108e-05  2.37684e-05  2.39496e-05
settle_us       0.305698    0.305697     0.444719     0.444718     0.210253     0.210253
high_step_mv    76.1791     76.1791      101.24       101.24       61.1577      61.1577
high_settle_ns  255.341     255.352      501.182      501.183      134.751      134.753
low_settle_ns   236.868     236.869      386.578      386.578      145.641      145.642
CPU time        456.9 s     51.5 s       464.7 s      52.8 s       454.7 s      53.1 s
==============  ==========  ===========  ===========  ===========  ===========  ===========

Every settling time agreed within 0.011 ns, the step within 0.0001 mV, and the 2.5 us
error, which is a few tens of nanovolts, within 0.7 nV. The tt columns and the runs after
are ``signoff sim`` runs. The ss and ff runs before are ngspice runs of the unchanged deck
behind the header and cells that ``signoff sim`` writes, because ``signoff sim`` of the
deck before overran its time-out at ff under the load.

Bias bench
~~~~~~~~~~

The wake transient runs at a 100 ps step limit, with a breakpoint every 1 ps from 50 ps
before the ``pd`` edge to 350 ps after it from the source ``vgrid``, in place of 5 ps
throughout. The power-up transient was not changed. Uniform limits of 10 ps and 20 ps
stopped with "Timestep too small" at the ``pd`` edge on node ``pdsrc`` at tt, and so
did breakpoints every 2.5 ps across the edge at ff.

===============  =========  ========  =========  ========  =========  =========
Figure           tt before  tt after  ss before  ss after  ff before  ff after
===============  =========  ========  =========  ========  =========  =========
vpreset_load_mv  1.6561     1.6561    3.8373     3.8373    0.8963     0.8963
startup_us       0.189976   0.189976  0.182479   0.182479  0.145731   0.145731
wake_us          0.134025   0.134027  0.152919   0.152917  0.0923044  0.0923061
CPU time         141.4 s    13.2 s    140.4 s    14.7 s    138.7 s    15.1 s
===============  =========  ========  =========  ========  =========  =========

The other figures the bench prints (unit currents, gate voltages, ``vpreset`` and the
power-down levels) agreed digit for digit, except ``pd_vbn_mv``, which moved in its sixth
digit. The tt columns and the three runs after are ``signoff sim`` runs. The ss and ff
runs before are ngspice runs of the unchanged deck behind the same header and cells as
``signoff sim`` writes, to keep them clear of the time-outs that the load had already
caused for the preset and pump runs before the change.


The wake transient stopped again at ss and -40 C, with "Timestep too small; time = 1.00022e-07"
on ``pdsrc``. The grid source had a pulse width of zero, and with it ngspice set none of the
grid's breakpoints, so the steps grew to 3, 6 and 13 ps across the ``pd`` edge. The grid
pulse now rises for 1 ps, stays high for 1 ps and falls for 1 ps, with a 4 ps period, which
again gives a time point every 1 ps. The figures did not move, and the wake now runs at ss
and -40 C. Each column is one ``signoff sim signoff/niara.toml bias --corner CORNER -j 1``,
before the change with the ``pd`` source as it was and after it on the same leaf.

===============  =========  ========  ==============  ========  ========
Figure           tt before  tt after  ss, -40 before  ss after  ff after
===============  =========  ========  ==============  ========  ========
vpreset_load_mv  1.6561     1.6561    162.14          3.8373    0.8963
startup_us       0.189976   0.18998   0.2765          0.18248   0.14573
wake_us          0.134028   0.13403   stalled         0.15292   0.092306
CPU time         19.7 s     20.9 s    9.0 s           23.6 s    27.8 s
===============  =========  ========  ==============  ========  ========

The ss run at -40 C after the change gave wake_us 0.18382. The runs before the change at ss
and ff were not repeated, and the last figures from them are those of the table above.
Step limits from the cycle
--------------------------

With the retry guard loaded, a runaway Newton iterate no longer stops a run, so each step
limit of the three benches now follows the settling that its figures read, and the limits
and tricks that only a stall forced are gone. A run that still stops fails its bench. Each
bench prints the guard's restart count as ``retry_guard_restarts``.

The runs below were ``signoff sim signoff/niara.toml BENCH --corner CORNER --out
build/work/RUN`` under ``/usr/bin/time -f "%U %S"``, before on commit 1c69e6b and after
on commit c1d230e, one at a time on the 8-core AMD EPYC (``lscpu``) of the shared machine.
CPU time is user plus system time. Time points are the data rows that ngspice reports, or
for the pump the rows of its wrdata files. The single runs that chose the limits were
scratch decks of each bench behind the header and cells of the ff run before, run alone
with ``ngspice -b``.

=======  ===============================================  ================================================
Bench    Before                                           After
=======  ===============================================  ================================================
pump     50 ps, a point every 2 ps across each edge       30 ps, a point every 1 ps across each edge
preset   200 ps, because 1 ns stalled at ff               0.64 ns, 200 points over 128 ns
bias     1 ns power-up, 100 ps wake with a point every    0.46 ns in both runs, 200 points over 92 ns
         1 ps across the ``pd`` edge, ``pd`` through 500  with ``pd`` through 1 kOhm
         Ohm
=======  ===============================================  ================================================

The bench-only nodes of all three now carry ``{cwire}``: the first two nodes of each driver
chain in the pump bench and the preset deck, and the ``pd`` source node behind its resistor
and both probe drains in the bias deck. The nets that reach a leaf already carry the
leaf's own wire load. ``signoff sim signoff/niara.toml bias --corner tt --at
cwire=0.3e-15`` and the same for ``preset`` now run (columns "tt, 0.3 fF" below), where
before they stopped with "the deck of bench bias never uses {cwire}".

Pump
~~~~

A pulse's charge is set at its edges. After each input edge the output current is within
2 % of its new level 45 to 57 ps later (ff, code 2, 0.585 V, from a 0.5 ps run). The
charges are integrals over that settling, not one crossing time, so 50 points over it are
enough, and the grid source now puts a time point every 1 ps from 10 ps before to 80 ps after
each input edge. Between edges the windows read the output's tail, which they follow for
1.5 ns after the shorter pulses, so the limit there is 30 ps. The grid stays because it is
not a stall remedy. A uniform limit of 5 ps or more now runs through, with 16 to 34
restarts, but it reads charges far off, as the single runs show at ff, code 2 and 0.585 V,
the point that sets the tracking pump's figures at ff.

===============================  ======  ========  =========  =========  =========  =========  =========  ========
Run (ff)                         Points  Restarts  trk 1 ns   trk 100ps  trk both   acq 1 ns   acq 100ps  acq both
===============================  ======  ========  =========  =========  =========  =========  =========  ========
0.5 ps uniform (reference)       26127   0         -1.431 %   -6.23 %    -0.0355    -1.315 %   -5.71 %    -0.131
1 ps uniform                     13098   0         -1.436 %   -6.28 %    -0.0356    -1.297 %   -5.61 %    -0.148
2 ps uniform                     6584    0         -1.391 %   -6.05 %    -0.0367    -1.263 %   -5.03 %    -0.111
5 ps uniform                     2705    16        -1.802 %   -16.03 %   -0.0381    -2.750 %   -8.35 %    +0.036
10 ps uniform                    1433    28        -1.208 %   -5.24 %    -0.0897    -1.831 %   -9.25 %    -0.292
20 ps uniform                    812     30        -1.696 %   -3.78 %    -0.0808    -2.294 %   -5.62 %    -0.341
2 ps grid, 50 ps (bench before)  2188    0         -1.422 %   -6.65 %    -0.0401    -1.349 %   -5.30 %    -0.150
1 ps grid, 50 ps                 4046    0         -1.438 %   -6.24 %    -0.0352    -1.326 %   -5.79 %    -0.133
1 ps grid, 30 ps (bench now)     4202    0         -1.438 %   -6.24 %    -0.0352    -1.326 %   -5.79 %    -0.134
0.5 ps grid, 50 ps               7787    0         -1.434 %   -6.25 %    -0.0352    -1.318 %   -5.75 %    -0.131
1 ps grid, 20 ps to 150 ps       6610    0         -1.436 %   -6.29 %    -0.0355    -1.329 %   -5.76 %    -0.133
===============================  ======  ========  =========  =========  =========  =========  =========  ========

The charges are in fC. The bench now agrees with the 0.5 ps runs within 0.012 points on
the 1 ns mismatch, 0.09 points on the 100 ps mismatch and 0.003 fC on the 30 ps charges.
The 2 ps grid was 0.0046 fC high on the tracking pump's 30 ps charge (13 %) and 0.42
points high on its 100 ps mismatch. A wider grid span and a 0.5 ps grid changed the charges
by less than 0.001 fC on the tracking pump.

=======================  ==========  ==========  ==========  ==========
Figure                   ff before   ff after    tt after    ss after
=======================  ==========  ==========  ==========  ==========
trk_i_up_ua              12.359      12.356      12.352      14.689
trk_i_dn_ua              12.390      12.393      12.391      14.732
trk_i_min_ua             11.311      11.308      11.359      13.381
trk_i_max_ua             12.757      12.754      12.696      15.068
trk_mismatch_pct         1.4215      1.4373      1.1888      0.9412
trk_short_mismatch_pct   6.654       6.248       2.273       0.696
trk_lock_charge_fc       0.04014     0.03545     0.02337     0.01554
trk_lock_offset_ps       4.300       4.029       2.649       0.686
trk_leak_na              0.045702    0.045702    0.027740    0.742375
acq_i_up_ua              49.430      49.433      49.417      58.784
acq_i_dn_ua              49.534      49.535      49.536      58.920
acq_i_min_ua             45.222      45.211      45.420      53.522
acq_i_max_ua             51.012      50.990      50.757      60.262
acq_mismatch_pct         1.3491      1.3077      1.0525      0.8143
acq_short_mismatch_pct   5.297       5.620       2.514       0.958
acq_lock_charge_fc       0.1503      0.1390      0.0957      0.1153
acq_lock_offset_ps       4.199       4.128       2.859       1.273
acq_leak_na              0.181785    0.181785    0.110163    2.969500
acq_ratio_min            3.9962      3.9966      3.9969      3.9989
acq_ratio_max            4.0028      4.0044      4.0043      4.0049
retry_guard_restarts     0           0           0           0
Time points              32,820      63,030      63,030      63,030
CPU time                 85.8 s      153.5 s     160.2 s     166.2 s
=======================  ==========  ==========  ==========  ==========

Every figure that moved at ff moved by the step error of the bench before, as the single
runs show. ``trk_lock_charge_fc`` fell by 0.0047 fC and its offset by 0.27 ps.
``acq_lock_charge_fc`` fell by 0.011 fC and ``trk_short_mismatch_pct`` by 0.41 points,
while ``acq_short_mismatch_pct`` rose by 0.32 points. ``trk_mismatch_pct`` rose by 0.016
points and ``acq_mismatch_pct`` fell by 0.041.
The currents moved by 0.05 % at most and the leakage, a DC sweep, not at all. Row
``pump_lock_charge`` is still missed at ff (0.0355 fC against 0.025), as the open item on
it says, and is met at tt (0.0234 fC) and ss (0.0155 fC). Every other row is met at the
three corners. The bench costs more than before, because the grid has twice the points,
but its slowest corner (ss, 166 s) stays inside a quarter of its 12-minute budget. The
mismatch bench builds its pump deck from this bench's grid and step, so it now runs at the
same limits. It has not been run again.

Preset
~~~~~~

Each figure is one crossing time of a settling waveform, so the run takes 200 points over
the shortest of them, the settling after ``preset_high`` falls at ff (128 ns), which gives
0.64 ns. The 200 ps limit was set for a stall at 1 ns on the bias start-up at ff, and
the run now goes through at 2.5 ns with two restarts. Single runs at ff:

==========  ======  ========  =========  ==============  =============  =============
Limit       Points  Restarts  settle_us  high_step_mv    high_settle    low_settle
==========  ======  ========  =========  ==============  =============  =============
0.1 ns      37538   0         0.211473   61.0666         139.721 ns     127.960 ns
0.2 ns      18791   0         0.211473   61.0666         139.729 ns     127.959 ns
0.64 ns     5905    0         0.211473   61.0663         139.642 ns     127.953 ns
1 ns        3797    0         0.211469   61.0677         139.652 ns     127.945 ns
2.5 ns      1553    2         0.211441   61.0716         139.649 ns     127.835 ns
==========  ======  ========  =========  ==============  =============  =============

===============  ==========  ==========  ==========  ==========  ==========
Figure           ff before   ff after    tt after    ss after    tt, 0.3 fF
===============  ==========  ==========  ==========  ==========  ==========
error_mv         2.3959e-05  2.4414e-05  2.8315e-05  3.0196e-05  2.8145e-05
vctrl_error_mv   2.3959e-05  2.4414e-05  2.8315e-05  3.0196e-05  2.8145e-05
settle_us        0.211473    0.211473    0.30825     0.44831     0.30828
high_step_mv     61.0666     61.0663     75.826      95.663      75.826
high_settle_ns   139.722     139.642     264.01      543.60      263.64
low_settle_ns    127.960     127.953     231.71      403.44      231.74
restarts         0           0           0           0           0
Time points      18,791      5,905       5,905       5,905       5,905
CPU time         29.2 s      9.4 s       9.4 s       12.6 s      9.5 s
===============  ==========  ==========  ==========  ==========  ==========

The settling times at ff moved by 0.08 ns at most, the step error of 0.64 ns against the
0.1 ns run. The error at 2.5 us is a few tens of nanovolts, the numerical floor of the
run, and moved by 0.5 nV. Every row is met at the three corners and at tt with the wire
loads doubled, and the CPU time at ff fell by 68 %.

Bias
~~~~

The start-up and the wake are each one crossing of a 2 % band, so both runs take 200 points
over the shortest of them, the wake at ff (92 ns), which gives 0.46 ns. The wake's grid
source, its 100 ps limit and the 500 Ohm ``pd`` drive were each set for a stall at the
``pd`` edge, and are gone. The ``pd`` source drives through 1 kOhm, as the other benches'
drivers do. Where the 1 kOhm drive once stalled, the guard now restarts once or twice at the end of
the ``pd`` edge (100.05 ns) at ff and at tt, and not at ss, and the run goes on. The power-up run's 1 ns limit was
not a stall remedy. It is now 0.46 ns, because at 1.8 ns (50 points) the wake read 3 % late.
Single runs at ff of the deck as it is now:

==========  ==============  ========  ===========  ===========
Limit       Points          Restarts  startup_us   wake_us
==========  ==============  ========  ===========  ===========
0.1 ns      20029 + 3022    1         0.145629     0.0922865
0.5 ns      4031 + 627      1         0.145656     0.0923076
1 ns        2033 + 330      1         0.145728     0.0924140
1.8 ns      1147 + 200      1         0.145776     0.0951562
3 ns        703 + 139       2         0.146199     0.0974078
==========  ==============  ========  ===========  ===========

``signoff sim`` runs the bench twice at each corner, once more at -40 C for the three
``_cold`` rows. The ff before and ff after columns are both of those runs, which are the
same point at ff. The time points are those of the power-up and wake runs, and the restarts
and CPU time are for both runs together.

================  ============  ============  ===========  ===========  ==========  ===========
Figure            ff before     ff after      tt after     ss after     ss, -40 C   tt, 0.3 fF
================  ============  ============  ===========  ===========  ==========  ===========
unit_ua           0.97605       0.97605       0.98462      1.1362       0.62183     0.98462
vpreset_load_mv   0.6419        0.6419        1.1765       3.1903       1.2147      1.1765
startup_us        0.145722      0.145652      0.189936     0.182486     0.276449    0.190006
wake_us           0.0922881     0.092215      0.134016     0.153049     0.18383     0.13441
pd_vbn_mv         0.0071338     0.0071323     0.042014     0.83032      0.026159    0.041807
restarts          0             2             4            0            (with ss)   1
Time points       2033 + 4781   4378 + 679    4378 + 682   4378 + 674   4378 + 674  4378 + 674
CPU time          22.4 s        14.6 s        17.8 s       20.3 s       (with ss)   15.4 s
================  ============  ============  ===========  ===========  ==========  ===========

At ff the start-up moved by -0.07 ns and the wake by -0.07 ns, within 0.08 % of the 0.1 ns
run. The other figures moved in their fourth digit or not at all. Rows ``bias_vpreset_load``,
``bias_startup`` and ``bias_wake`` are met at the three corners and at tt with the wire loads
doubled. At ss and -40 C ``bias_startup_cold`` is still missed at 0.2764 us against 0.2 us,
as its open item says, which is the figure it had with the grid (0.2765 us). Note that
``signoff sim`` at tt also runs the ``_cold`` rows at tt and -40 C, where the start-up reads
0.204 us, and then exits 1. That point is not one of the rows' corners, and the deck before
the change gives the same 0.204 us there.

Design notes
------------

Each entry gives the failure, its cause and the fix. Runs named "scratch" were small decks
of the leaves outside signoff, with the same models and corner parameters.

A fixed pump current spreads the loop gain over four to one
  With 25 uA at every corner and the first filter (1.5 kOhm, 100 pF, 6 pF), the review's
  linear analysis gave 1.8 to 5.1 MHz and 33 deg at ss with R and C 20 % low (FL-1). The
  pump code now holds I_cp·K_vco/f_vco, and the preset step takes out the temperature
  spread of I·R (Loop-gain calibration).

The calibrated loop still lost phase at the ss crossing with R = 1.5 kOhm
  With the code chosen and the filter unchanged, ``python3 -m niara.calibration`` gave
  41.3 deg at ss with R and C 20 % low, at 23 + 255/256, because the crossover stays where
  the gain puts it while the zero moves up by 1.56. R went to 2.7 kOhm and C2 to 5 pF, and
  the pump current fell to keep the crossover (54.1 deg with the currents and steps of the
  first bench runs).

``alterparam`` takes one parameter
  The first pump bench run gave the same currents at codes 5 and 11 and 9.6 % more at
  code 5 than at code 2, where 37.5 % was expected. A single ``alterparam`` line with four
  assignments applied only the first, so the codes ran as 4, 5 and 5. The bench now writes
  one ``alterparam`` a parameter.

The DAC units run above a bias unit
  With a 20-fin diode, ``signoff sim signoff/niara.toml pump --corner tt`` gave 15.4 uA at
  code 5 against the 14.2 uA that one unit a fin gives, because the unit drains sit at
  ``vbn_cp`` while the ``vbp`` reference drain sits 0.24 V below ``vdd``. The diode went
  to 22 fins (14.05 uA in the same command), then to 25 fins to centre the calibrated
  bandwidth.

The preset step's steering pair stalled ngspice at ss
  ``signoff sim signoff/niara.toml preset --corner ss`` stopped with "Timestep too small;
  time = 2.55003e-06" at node ``xbias.pdb``, on the ``preset_high`` edge, with the unit
  steered between ``vref`` and a dump to ``vss`` by two lvt pfets and a local inverter. A
  scratch run of the same deck with the edge at 0.8 us stopped at the falling edge, and one
  ``nfet_slvt`` switch in place of the pair and the inverter ran through (101.7 mV step).
  The leaf now has the single switch.

The high level settled in 501 ns at ss
  The same preset command, run again, gave high_settle_ns 501 and low_settle_ns 387 at ss,
  against a 100-cycle (400 ns) wait in the logic. The calibration now waits 160 cycles at
  the high level and 128 cycles after it, and the rows bound the settling by those waits.

Plain mirrors cannot hold 2 % over the window
  A DC sweep of one ``nmos_slvt`` at 1.25 uA a fin (scratch, tt) moved its current by
  15 % to 17 % between 0.1 V and 0.55 V of drain voltage at every length from 21n to 168n.
  Up and down sources that move in opposite directions would miss 2 % by far.
  The up gate is therefore set by the replica loop. With the inputs held, the DC mismatch
  is within 0.25 % from 0.15 V to 0.55 V at tt and ff (scratch).

A one-stage dump buffer cannot carry the source current
  A five-transistor amplifier with a 32 uA tail left the dump node 66 mV below ``out`` at
  0.35 V and 140 mV below at 0.15 V while ``up`` was held high, because the whole down
  current then flows out of the dump node (scratch, tt). The buffer is now two-stage with a
  40 uA class-A sink, and it holds the dump node within 3.7 mV of ``out`` from 0.15 V to
  0.45 V at every corner (scratch).

``m=4`` does not scale the FinFETs
  A DC operating point of one instance with ``m=1`` and one with ``m=4`` (scratch, tt,
  ``out`` at 0.35 V) gave 25.51 uA for both. ngspice 45 applies the multiplier to the
  ideal R and C but not to OSDI devices. The benches first instanced four copies, each
  with its own replica, amplifiers and capacitors. The acquisition pump is now its own
  leaf, ``chargepump_acq``, with four times the sources and switches and one amplifier.

Steering kicks on ``vbn`` upset the match
  With every pump gate on the bare ``vbn``,
  ``signoff sim signoff/niara.toml pump --corner tt`` gave trk_mismatch_pct 1.14 and
  acq_mismatch_pct 1.18, although the held-input mismatch was 0.03 %. During a 1 ns pulse
  the plateau currents differed by 0.8 %, and ``vbn`` moved by 5.5 mV even with one pump
  (scratch). Each pump now takes ``vbn`` through its own 40 kOhm and 0.5 pF filter, and the
  same command gives 0.36 % and 0.40 %.

Both switches open for one gate delay
  The dump-switch gate was one inverter behind the out-switch gate, so for a few
  picoseconds at the end of an up pulse and the start of a down pulse neither switch
  conducted. Larger NAND gates and complement inverters took the 100 ps mismatch from
  3.8 % to 3.0 % (scratch, tt). An extra inverter on the up side, so that both sides open
  the dump first, centred it at mid-window but left +7.3 % and -6.2 % at the window ends
  (scratch). The net charge in lock that this order left was 0.072 fC at tt, and the
  steering is now made before it is broken at both edges (Net charge in lock).

ngspice stalls on the ``pd`` edges
  ``signoff sim signoff/niara.toml bias --corner tt`` with one transient at a 1 ns step
  limit stopped with "Timestep too small; time = 2.50013e-06" at the ``pd`` edge. An
  inverter driving a pfet whose drain has only a 1 MOhm load and the wire capacitor
  reproduces it at step limits of 50 ps and above and runs at 20 ps (scratch). Gear
  integration, gmin, reltol, rshunt and KLU did not help. The wake runs as a second
  transient with 1 ps time points across the ``pd`` edge (Bench sizing), started from zero
  with ``pd`` high, because the operating point with ``pd`` high does not converge at ff.

  With the pumps' steering gates added (Net charge in lock), the wake run stopped at ff
  in the CI run of commit c0bd234, and by hand at tt, with "Timestep too small; time =
  1.00022e-07" and trouble at ``pdsrc``, 22 ps into the 50 ps ``pd`` edge. A 0.5 ps grid,
  Gear integration, 2 fF at ``pdsrc`` or a 60 ps edge each still stopped at some corner. The
  ``pd`` source now drives through 500 Ohm in place of 1 kOhm, which runs at every corner
  and gives the same figures: wake_us 0.134028, 0.152918 and 0.092306 at tt, ss and ff
  against 0.134027, 0.152917 and 0.0923061 (``signoff sim signoff/niara.toml bias --corner
  C``).

``vbn`` slewed too slowly at power-up
  A 2 pF capacitor on ``vbn`` with the pump filters behind it gave startup_us 0.345 in
  ``signoff sim signoff/niara.toml bias --corner tt``. The capacitor was removed, the
  ``vbn`` reference current doubled to 20 uA and each pump filter capacitor halved. The
  same command now gives 0.190.

The ``vpreset`` sink fell short at ss and -40 C
  ``signoff sim signoff/niara.toml bias --corner ss --at temp=-40`` gave vpreset_load_mv
  162.14, with a unit current of 0.622 uA. The class A sink ``N25`` (150 fins, l = 42n, on
  ``vbn``) then carried about 93 uA, less than the 100 uA load, so ``vpreset`` rose until
  the sink took it. Sourcing was within 1 mV. ``N25`` is now 120 fins at l = 21n, which
  runs at a higher current a fin from the same ``vbn`` and has a lower gate load on it. The
  same command gives 1.21 mV, and the corners give 1.18, 3.19 and 0.64 mV at tt, ss and ff
  (1.66, 3.84 and 0.90 mV before). The leaf's supply current at tt rose from 216 uA to
  279 uA, measured as the mean from 1.0 to 1.15 us in a scratch copy of the bias bench with
  the leaf on its own supply source. ``signoff sim signoff/niara.toml pump --corner tt``
  before and after the change met every row with the same figures to four digits, except the
  leakage (trk_leak_na 0.02763 to 0.02774, acq_leak_na 0.1094 to 0.1102).

``vpreset`` was still settling at ss
  With 2 pF on the divider (time constant 290 ns at ss) the bias bench measured ``vpreset``
  8 mV low at 1.15 us, and ``signoff sim signoff/niara.toml bias --corner ss`` reported
  vpreset_load_mv 11.0. The capacitor is now 0.5 pF and the same command gives 3.83.

The bias start-up stalls ngspice at ff
  ``signoff sim signoff/niara.toml preset --corner ff`` stopped with "Timestep too small;
  time = 2.182e-07" in the core start-up at a 1 ns step limit. 50 fF on the core nodes
  ``na``, ``nb`` and ``ns`` slows the start-up edge but was not enough alone. The preset
  bench ran at a 20 ps limit, and now at 200 ps (Bench sizing).

Open points
-----------

- The pump leaves ``vbp`` unused. It stays a port for other blocks.
- The pump's amplifiers and dump buffer are biased from ``vbn_cp``, so they slow down at the
  small codes. The 100 ps mismatch (no row) grows to 15.8 % at code 2 at ff, at the
  bottom of the window, and the 1 ns mismatch there is 1.63 % against the 2 % row (Bench
  sizing).
- The calibration measures K_vco as a secant across the step, while the loop sees the
  slope at the lock point. On the oscillator tables the two differ by up to 15 % (ss at
  20 + 1/64), which the design tables carry.
- The loop bench runs the transistor loop in manual band with the code forced to the one
  that ``niara.calibration`` computes from two oscillator runs at the two preset levels. The
  logic's own calibration runs in the RTL testbenches and the model's cold starts.
- The net charge in lock is 0.024, 0.015 and 0.040 fC at tt, ss and ff against the
  0.025 fC row (Net charge in lock). At ff it is over the row, a static phase offset of up
  to 4.3 ps at code 2, which the loop model should carry.
- ``bias.startup_us`` is 0.190 us at tt against the 0.2 us budget, because of the
  start-up capacitors above.
- At ss and -40 C ``bias.startup_us`` is 0.2765 us against 0.2 us, and the row
  ``bias_startup_cold`` fails. The core is on about 20 ns after the end of the supply ramp,
  and the rest is ``vbn`` settling with a time constant of about 37 ns, driven by ``N14`` at
  four times the core current, which follows the unit current down to 0.62 uA. A start-up
  whose ``vbn`` drive does not scale with the unit current has not been built.
- Mismatch runs with seeded threshold offsets have not been made. The replica loop does
  not correct random offsets between the main and replica devices.
