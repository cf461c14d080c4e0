Charge pumps, loop filter and bias
==================================

The loop below the VCO is built from four leaves. ``chargepump`` is the tracking pump
(25 uA) and ``chargepump_acq`` the acquisition pump (100 uA). ``loop_filter`` holds R, C1, C2 and the preset switch. ``bias`` is a constant-gm reference
that gives the mirror gate voltages ``vbn`` and ``vbp`` and the buffered preset level
``vpreset``. Every device is an ASAP7 FinFET, and every R and C is ideal and scaled by
``rscale`` or ``cscale``.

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

``up`` and ``dn`` are gated with ``en`` by a NAND, and an inverter after each NAND gives
the complement for the dump switch. Half-size dummies sit on ``out``. With ``en`` low both
sources run into the dump node and no switch to ``out`` is closed.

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
     - Bias gate voltage (see Bias)
   * - vbp
     - in
     - Not used inside the pump
   * - out
     - out
     - To ``vctrl``
   * - vdd, vss
     - supply
     -

The tracking pump draws 78 uA from ``vdd`` at tt (sources, replica, amplifier and dump
buffer).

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
``m=4`` on an X line does not scale the OSDI FinFETs (see the design notes). It holds 36
FinFETs, 2 resistors and 4 capacitors, against 144, 8 and 16 for the copies, so the
transistor loop loses 108 FinFETs, 6 resistors, 12 capacitors and 78 wire capacitors.

Against the four copies, the pump bench gives the same 1 ns mismatch and leakage within
0.2 points at every corner. The 100 ps mismatch moved from 3.45, 4.63 and 3.24 % to 1.89,
3.60 and 4.05 % and the 30 ps charge from 0.33, 0.51 and 0.27 fC to 0.19, 0.39 and
0.29 fC (tt, ss, ff). The figures are in Results.

Loop filter
-----------

``R`` (1.5 kOhm) runs from ``vctrl`` to the node ``c1``, ``C1`` (100 pF) from ``c1`` to
``vss`` and ``C2`` (6 pF) from ``vctrl`` to ``vss``. These values follow the measured
K_vco and replace the first cut of 5 kOhm, 65 pF and 4 pF. Each value is set once in the
schematic, with its reason beside it. The loop bench sets ``.ic`` on ``v(x<name>.c1)``,
so the node name ``c1`` must be kept.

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
divider. The whole leaf draws 216 uA at tt, most of it in the ``vpreset`` output stage.

Benches
-------

Run each bench at one corner with, for example,
``signoff sim signoff/niara.toml pump --corner tt``.

``pump``
  A command bench (``benches/pump.py``). The bias, a tracking pump and an
  acquisition pump have their outputs held at five levels across 0.15 V to vdd - 0.15 V.
  Pulses come from a PWL source through 1 kOhm and two inverters: 1 ns up, 1 ns down,
  100 ps up, 100 ps down, then 30 ps on both. The charge of each pulse, less the idle
  current, gives the currents and the mismatch. A DC sweep with ``en`` low and both
  inputs high gives the leakage.
``preset``
  Bias, filter, both parked pumps and VCO footer loads from a 100 ns supply ramp with
  ``preset`` high (the DR-9 case).
``bias``
  Power-up, then 100 uA sourced and sunk at ``vpreset``, then a wake from ``pd`` in a
  second transient with a 5 ps step limit.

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
   * - bias.unit_ua, unit_p_ua
     - Current a fin at ``vbn`` and ``vbp``
   * - bias.startup_us, wake_us
     - Time until the unit current is within 2 % of its final value, from the start of
       the ramp and from ``pd`` falling
   * - bias.vpreset_load_mv
     - Largest shift of ``vpreset`` at 100 uA sourced or sunk

Results
-------

The figures below come from ``signoff sim signoff/niara.toml BENCH --corner CORNER`` on
the schematics, and the preset figures are with the filter values above. ss runs at
0.665 V and 125 C with R and C 20 % high, ff at 0.735 V and -40 C with R and C 20 % low.
The control window is 0.15 V to vdd - 0.15 V at each corner. The pump bench figures are
from ``signoff sim signoff/niara.toml pump --corner CORNER -j 1`` with the acquisition leaf
(commit 0336e43), and the tracking figures of those runs equal the earlier ones.

.. list-table:: Pump bench
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - trk_i_up_ua / trk_i_dn_ua
     - 25.48 / 25.57
     - 29.20 / 29.34
     - 25.44 / 25.47
     -
   * - trk_i_min_ua .. trk_i_max_ua
     - 23.20 .. 26.11
     - 25.87 .. 29.99
     - 23.14 .. 26.12
     -
   * - trk_mismatch_pct
     - 0.36
     - 1.23
     - 0.38
     - 2
   * - trk_short_mismatch_pct
     - 3.02
     - 4.53
     - 3.82
     -
   * - trk_lock_charge_fc
     - 0.071
     - 0.123
     - 0.063
     -
   * - trk_leak_na
     - 0.025
     - 1.13
     - 0.045
     - 10
   * - acq_i_up_ua / acq_i_dn_ua
     - 101.9 / 102.1
     - 116.9 / 117.3
     - 101.8 / 102.0
     -
   * - acq_i_min_ua .. acq_i_max_ua
     - 92.7 .. 104.4
     - 103.5 .. 119.9
     - 92.5 .. 104.6
     -
   * - acq_mismatch_pct
     - 0.25
     - 1.14
     - 0.35
     - 2
   * - acq_short_mismatch_pct
     - 1.89
     - 3.60
     - 4.05
     -
   * - acq_lock_charge_fc
     - 0.19
     - 0.39
     - 0.29
     -
   * - acq_leak_na
     - 0.099
     - 4.52
     - 0.18
     - 10
   * - acq_ratio_min .. acq_ratio_max
     - 3.993 .. 4.001
     - 3.998 .. 4.002
     - 3.993 .. 4.006
     - 3.88 .. 4.12

The current follows the bias, so it is 15 % higher at ss, and it falls by about 10 %
towards the bottom of the window, where the down source and its switch share 0.15 V.
Up and down fall together. The worst 1 ns mismatch is at the top of the
window at ss, where the up source and the matching amplifier run short of headroom.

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
     - 0.334
     - 0.481
     - 0.228
     - 2.5
   * - bias.unit_ua
     - 0.985
     - 1.136
     - 0.976
     -
   * - bias.unit_p_ua
     - 1.005
     - 1.160
     - 1.002
     -
   * - bias.vbn_v / vbp_v
     - 0.219 / 0.463
     - 0.214 / 0.447
     - 0.224 / 0.481
     -
   * - bias.vpreset_v
     - 0.350
     - 0.331
     - 0.368
     -
   * - bias.vpreset_load_mv
     - 1.66
     - 3.83
     - 0.90
     - 5
   * - bias.startup_us
     - 0.190
     - 0.183
     - 0.146
     - 0.2
   * - bias.wake_us
     - 0.134
     - 0.153
     - 0.092
     - 0.2

.. list-table:: Bench run times on one core
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - pump
     - 176 s
     - 164 s
     - 112 s
   * - preset
     - 309 s
     - 294 s
     - 317 s
   * - bias
     - 116 s
     - 109 s
     - 156 s

Each pump run shared the machine with one divider bench run, so its time is an upper
bound for the bench alone.


Design notes
------------

Each entry gives the failure, its cause and the fix. Runs named "scratch" were small decks
of the leaves outside signoff, with the same models and corner parameters.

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
  The dump-switch gate is one inverter behind the out-switch gate, so for a few
  picoseconds at the end of an up pulse and the start of a down pulse neither switch
  conducts. The down charge is larger by about 0.08 fC a pulse, which is 3 % of a 100 ps
  pulse and 0.3 % of a 1 ns pulse. Larger NAND gates and complement inverters took it from
  3.8 % to 3.0 % (scratch, tt, 100 ps). An extra inverter on the up side, so that both
  sides open the dump first, centred it at mid-window but left +7.3 % and -6.2 % at the
  window ends (scratch), so it was not kept. No row bounds the short-pulse figures. They
  are printed for the loop model (trk_short_mismatch_pct, trk_lock_charge_fc).

ngspice stalls on the ``pd`` edges
  ``signoff sim signoff/niara.toml bias --corner tt`` with one transient at a 1 ns step
  limit stopped with "Timestep too small; time = 2.50013e-06" at the ``pd`` edge. An
  inverter driving a pfet whose drain has only a 1 MOhm load and the wire capacitor
  reproduces it at step limits of 50 ps and above and runs at 20 ps (scratch). Gear
  integration, gmin, reltol, rshunt and KLU did not help. The wake now runs as a second
  transient at a 5 ps limit, started from zero with ``pd`` high, because the operating
  point with ``pd`` high does not converge at ff.

``vbn`` slewed too slowly at power-up
  A 2 pF capacitor on ``vbn`` with the pump filters behind it gave startup_us 0.345 in
  ``signoff sim signoff/niara.toml bias --corner tt``. The capacitor was removed, the
  ``vbn`` reference current doubled to 20 uA and each pump filter capacitor halved. The
  same command now gives 0.190.

``vpreset`` was still settling at ss
  With 2 pF on the divider (time constant 290 ns at ss) the bias bench measured ``vpreset``
  8 mV low at 1.15 us, and ``signoff sim signoff/niara.toml bias --corner ss`` reported
  vpreset_load_mv 11.0. The capacitor is now 0.5 pF and the same command gives 3.83.

The bias start-up stalls ngspice at ff
  ``signoff sim signoff/niara.toml preset --corner ff`` stopped with "Timestep too small;
  time = 2.182e-07" in the core start-up at a 1 ns step limit. 50 fF on the core nodes
  ``na``, ``nb`` and ``ns`` slows the start-up edge but was not enough alone. The preset
  bench now runs at a 20 ps limit, which takes 317 s at ff.

Open points
-----------

- The pump leaves ``vbp`` unused. It stays a port for other blocks.
- The 100 ps and 30 ps figures show a constant charge offset of about 0.08 fC a pulse
  (0.13 fC at ss), which the loop model should carry as a static phase offset.
- ``bias.startup_us`` is 0.190 us at tt against the 0.2 us budget, because of the
  start-up capacitors above.
- Mismatch runs with seeded threshold offsets have not been made. The replica loop does
  not correct random offsets between the main and replica devices.
