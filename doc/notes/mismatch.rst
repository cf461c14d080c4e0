Mismatch
========

Mismatch is a threshold offset on every FinFET. The specification states it as
sigvt = 25 mV, one sigma, for a one-fin device, and the corner parameter
``sigvt`` reaches every bench through ``SIGNOFF_SIGVT``. A device of n fins gets
``delvtrand`` drawn with a sigma of sigvt / sqrt(n), which the ASAP7 BSIM-CMG
takes as an instance parameter on the device line. ASAP7 rows take no samples,
so the command bench ``mismatch`` loops over its own fixed seeds.

Offsets in a deck
-----------------

``niara/mismatch.py`` writes the offsets into deck text. Use it in this order:

#. ``inline(text, folder, keep=[header])`` replaces every ``.include`` with the
   file it names, except the model header, so that the leaves of
   ``build/xschem/*.spice`` and the levels of ``spice/*.sp`` are in the text.
#. ``vary(text, seed, sigvt)`` appends ``delvtrand`` to every FinFET line
   (``N`` lines with ``nfin``), drawn from numpy's ``default_rng(seed)``.
#. ``offsets(text)`` lists each device of a varied deck by its path, for
   checks and reports.

A subcircuit that is instantiated several times must get a separate draw for
each instance. ``vary`` does not flatten the deck. It gives every instance its
own renamed copy of the subcircuit (``ring_stage__3`` and so on), and leaves
out the original definitions. Instance names are not changed, so probes such
as ``v(xdut.xs1.n3)`` and ``.ic`` lines still work. The draws follow the order
of the devices, depth first through the instances, so the same seed on decks
of the same structure gives the same offsets. Note that two decks of
different structure can give a leaf they share different draws. In the
mismatch bench the ``bias`` leaf is the first instance of both the pump deck
and the detector's bias deck, so it draws the same offsets in both, while the
``ring_bias`` leaf draws different ones in the bias deck and the detector
decks.

``vary`` refuses a deck that it cannot vary in full: an instance of a
subcircuit that the text does not define, a fin count that is not a number, a
device that already has a ``delvtrand``, an instance with a multiplier, or a
deck with no FinFET at all. The tests are in ``tests/test_mismatch.py``.

Bench
-----

The bench first finds the 6.0 GHz lock point of the loaded oscillator with
``niara.oscillator.lock_point``, without mismatch. In lock the loop holds the
ring at 6.0 GHz whatever its offsets, so T_vco is taken as the nominal ring's
period there. The lock ``vctrl`` is not moved for each seed. The ring's own
offsets, and those of the bias that the ring shares with the detector's
replica chain, would move it, and the chain would follow. This is left out, so
the clip point of a seed whose bias runs slow or fast is further from 1.5
T_vco than it would be in the locked loop (see Results).

Seeds 1 to 20 then run, the same seeds at every corner, three at a time. Each
seed runs these decks, built by the pump and detector benches' own functions
with the seed's offsets written in:

#. The tracking pump at the reference code (``benches/pump.py``,
   ``circuit``). Two DC sweeps of the output across the lock ``vctrl`` ±25 mV,
   one with ``up`` held high and one with ``dn`` held high, give the up and
   down currents. A transient of the pump bench's 30 ps pulse pair on ``up``
   and ``dn`` at the lock ``vctrl`` gives the lock charge, measured as the pump
   bench measures it.
#. The bias and ring-bias leaves from a supply ramp (``benches/pfd.py``,
   ``bias_deck``), for the seed's ``vbp`` and ``vbn_ring``.
#. One detector deck, the detector bench's deck (``pfd_deck``) with its own
   reference and feedback sources. It runs a warm-up step of 40 ps, then
   aligned edges and steps of ±20, ±30 and ±40 ps on 0.5 ns cycles. It
   then runs a step of −400 ps and one of +400 ps on the detector bench's
   1.5 ns cycle, each 1.5 ns after the cycle before. The waveforms are cut
   where the short cycles end and each part is read on its own cycle length.
   ``niara/pfd_measure.py`` gives t_rst, Δt on each side, the clip point and
   W_lock. W_lock is the largest phase with ``near`` set, as measured at the
   detector's inputs. The offsets of the input inverters move each step by a
   picosecond or two, so a seed whose ``near`` fails at the 30 ps step can
   read just under 20 ps.
#. The loop model (``niara/model.py``), fitted from the decks above. Its lock
   run in integer mode at N = 24 gives the static phase offset, and
   ``mismatch.reference_spur`` gives the reference spur of the loop parked at
   that offset.

The model takes its tuning row from the lock point's oscillator runs, R, C1 and
C2 from the netlist with the corner's scales, and the seed's pump table, t_rst,
Δt and W_lock. The parked leakage and the divider delay are set to zero. The
offset is the mean phase error of the last 100 of 400 cycles, and the run fails
if the means of the first and last 20 of those differ by more than 0.05 ps.

The bench gives the model each seed's measured lock charge as it stands. The model
adds the pump's up/down difference over the time both pulses run from its DC
currents, and at the reset it adds the rest of the pair's measured charge, so the
difference is counted once. Before that was so, the model added the whole measured
charge at the reset as well, and this bench gave it the charge less
(I_up − I_dn) × 30 ps; the 20-seed run above was made that way.

The reference spur comes from the model's filter over one reference cycle in
its periodic state: the leading pump alone for the offset, both pumps for
t_rst, and the lock charge at the reset. Each harmonic V_k of ``vctrl`` makes a
phase tone of K_vco V_k / (k f_ref) radians, and the worst of the first eight
harmonics is given.

Figures
-------

Each figure is given as its worst over the seeds, then as ``NAME_mean_UNIT``
and ``NAME_std_UNIT`` (sample standard deviation, signed values). Figures with
two limits give the lowest and highest seed.

======================================  ==============================================================
Figure                                  Meaning
======================================  ==============================================================
seeds                                   seeds run
pump_mismatch_pct                       largest \|I_up − I_dn\| over the mean, tracking pump, DC at the lock ``vctrl``
lock_charge_fc                          largest \|net charge\| of the 30 ps pulse pair
offset_ps                               largest \|static phase offset\| (model)
spur_dbc                                highest reference spur (model)
clip_ratio_min, clip_ratio_max          clip point (Δt − t_rst) over T_vco
w_lock_min_ps, w_lock_max_ps            W_lock, the worse side of each seed
t_rst_min_ps, t_rst_max_ps              reset delay
======================================  ==============================================================

The rows in ``signoff/parts/mismatch.toml`` hold the worst seed to the
project's own limits for the same quantities.

=========================  ==========================  ============  ===============================================
Row                        Figure                      Limit         Same limit as
=========================  ==========================  ============  ===============================================
mismatch_pump              pump_mismatch_pct           max 2 %       ``pump_mismatch``
mismatch_lock_charge       lock_charge_fc              max 0.025 fC  ``pump_lock_charge``
mismatch_offset            offset_ps                   max 20 ps     phase error in lock (``lock_settle``)
mismatch_clip_low          clip_ratio_min              min 1.3       ``pfd_clip_ratio``
mismatch_clip_high         clip_ratio_max              max 1.7       ``pfd_clip_ratio``
mismatch_w_lock_low        w_lock_min_ps               min 20 ps     ``pfd_w_lock``
mismatch_w_lock_high       w_lock_max_ps               max 45 ps     ``pfd_w_lock``
=========================  ==========================  ============  ===============================================

Design failures
---------------

Tracking pump mismatch
~~~~~~~~~~~~~~~~~~~~~~

The up/down mismatch of the tracking pump is far above its 2 % under the
stated offsets. The cause is the pump's current mirrors. The up source
``N19`` (40 fins) follows the replica ``N21`` (8 fins), whose current is set by
``N24`` (5 fins), a copy of the down source ``N20`` (25 fins) at one fifth
scale. All four are ``slvt`` devices at 42 nm carrying 0.3 to 0.5 uA a fin, so
they run in weak inversion, where the drain current moves by a factor of e for
about 31 mV of threshold. The four offsets add to a sigma of about 16 mV on the
up/down ratio, which is a current mismatch of about 50 % at one sigma.

In seed 1 at tt the tracking pump gave 7.93 uA up and 17.55 uA down. Run with
the offsets of the tracking pump leaf alone it gave 4.46 and 10.70 uA, with
those of ``N19``, ``N20``, ``N21`` and ``N24`` alone 4.60 and 10.70 uA, and
with those of the replica amplifier (``N25`` to ``N29``) alone 12.15 and
12.48 uA. ``N24`` drew −27.6 mV in that seed.

The fix belongs to the pump and is not made here. Holding 2 % with these
offsets needs mirror devices in strong inversion (longer, narrower channels at
a larger overdrive) and a replica at full scale, or an up/down trim that the
calibration sets. Note that a mismatch this large also moves the static phase
offset past W_lock in some seeds (seed 1 at tt: 40.5 ps against 20 ps), so
that ``near`` and the lock flag would never be set in integer mode.

Clip point and W_lock
~~~~~~~~~~~~~~~~~~~~~

At tt the clip point of four seeds lies above 1.7 T_vco and W_lock of five
seeds reads under 20 ps. The largest clip points come with the seeds whose
pump currents, and so whose bias currents, are lowest (seed 9 at 4.99 uA
with 1.927, seed 16 at 6.04 uA with 1.869), which points at the bias that the
chain shares with the ring. The bench does not move the lock ``vctrl`` for a
seed, so part of this spread would be taken out by the loop. The cause has not
been traced further, and no fix is made here.

Results
-------

The figures below come from the two-deck form of the detector. Run at tt on
commit 8473300 with ``signoff sim signoff/niara.toml mismatch
--corner tt --out /work/runs/work-mismatch/tt-w8`` and
``NIARA_MISMATCH_WORKERS=8``. The lock point was band 4 at 0.3786 V, T_vco
166.66 ps, K_vco 6.89 GHz/V. The ss and ff corners were not run.

==========================  =======  =======  ================
Figure (tt, 20 seeds)       Mean     Std      Worst
==========================  =======  =======  ================
Pump mismatch (%)           −0.53    36.8     81.4
Lock charge (fC)            −0.058   0.192    0.376
Static offset (ps)          8.64     20.7     63.0
Reference spur (dBc)        −103.4   8.7      −89.7
Clip point / T_vco          1.576    0.157    1.415 to 1.927
W_lock (ps)                 27.0     6.3      18.6 to 39.6
t_rst (ps)                  36.18    0.85     34.6 to 37.4
==========================  =======  =======  ================

Against the rows, ``mismatch_clip_low`` (1.415) and ``mismatch_w_lock_high``
(39.6 ps) are met. ``mismatch_pump`` (81.4 %), ``mismatch_lock_charge``
(0.376 fC), ``mismatch_offset`` (63.0 ps), ``mismatch_clip_high`` (1.927) and
``mismatch_w_lock_low`` (18.6 ps) are missed. The tracking pump's current at
the reference code ran from 4.9 to 38.6 uA over the seeds, against 12.47 uA
without offsets, because the bias and ``pump_dac`` offsets move up and down
together.

Bench time
----------

Only the typical corner is run. Mismatch is a spread about the typical
process, and the pump, detector and model benches hold the ss and ff corners
without offsets, so every row in ``signoff/parts/mismatch.toml`` has
``corners = ["tt"]``.

The lock point takes about 36 s of CPU time. A seed of the first form took
about 140 s, of which the detector took 118 s (68 s for the short-cycle deck
and 50 s for the 1.5 ns deck, seed 5 at tt run by hand), the pump deck 4 s
and the bias deck 0.3 s. The cost of a detector deck is set by its length. At
a 1 ps step limit each picosecond of the deck costs about 10 ms of CPU time
with the machine loaded, nearly all in device evaluation, and ngspice stops
with "Timestep too small" at any longer limit (see Bench sizing).

Bench sizing
------------

The two detector decks were merged into one, and the short cycles were cut
from 0.75 to 0.5 ns. The near steps take the place of the clipped steps'
own warm-up, so the deck runs 7.7 ns in place of 6.04 and 4.6 ns (7939
timepoints against 10907 on the nominal deck).

Both forms were run on the same lock point (band 4, 0.37855 V, T_vco
166.66 ps) at tt, without offsets and with the offsets of seeds 9 and 10.
The two forms must agree within 0.1 ps on t_rst and on W_lock, 1.5 ps on
each side's Δt and 0.005 on the clip ratio. The seed 10 figures of the first
form are those printed by its run at tt (Results), to the digits printed.

===========  =====  ==========  ==================  ============  ==============
Case         Form   t_rst (ps)  Δt up / dn (ps)     Clip / T_vco  W_lock (ps)
===========  =====  ==========  ==================  ============  ==============
No offsets   two    35.636      296.487 / 294.615   1.5596        29.997 / 29.999
No offsets   one    35.633      296.489 / 294.793   1.5601        29.998 / 29.999
Seed 9       two    37.191      359.191 / 357.460   1.9269        38.660 / 41.340
Seed 9       one    37.188      359.218 / 358.929   1.9314        38.660 / 41.340
Seed 10      two    36.4        not printed         1.657         29.8 / 30.2
Seed 10      one    36.373      313.751 / 311.543   1.6577        29.790 / 30.209
===========  =====  ==========  ==================  ============  ==============

The down side of seed 9 moved by 1.47 ps. In the two-deck form the −400 ps
step followed the −2.2 T_vco warm-up step 1.5 ns earlier, and the chain of a
slow seed has not fully recovered from a long step by then. In the one-deck
form it follows the ±40 ps steps. Seed 1 was not compared.

These were tried and not kept:

- A step limit of 2, 3, 5 or 20 ps, with ``minbreak`` of 1e-16 or 1e-15,
  Gear integration, ``reltol=1e-4``, or a tighter ``vntol`` and ``abstol``.
  Every run stopped with "Timestep too small" on ``vbn_ring``, between 3.6 ps
  and 1.17 ns. The step grows to the limit during an edge, and once a step
  fails none of the shorter retries converges.
- A 20 ps limit with a source whose knots lie 1 ps apart around every clock
  edge, to hold the step short only while the detector switches. The
  breakpoints tripled the timepoints of the short-cycle deck (18817), and the
  1.5 ns deck stopped with "Timestep too small" at 1.15 ns.
- KLU in place of the default sparse solver, which cut no time, because the
  matrix takes under 5 % of it.

The target of about 10 CPU-s a seed is not reached, because the detector
deck must still cover 7.7 ns at the 1 ps limit.

The one-deck form was run at tt with ``signoff sim signoff/niara.toml mismatch
--corner tt -j 1 --out /work/runs/work-mismatch/tt-one`` and
``NIARA_MISMATCH_WORKERS=2``, with a load average of 18 to 24 on the 8 cores.
It was stopped after seeds 1 to 6, so it gave no summary figures. The lock
point took 41 s of CPU time and the six seeds about 650 s, about 108 s a seed
against about 140 s in the first form. The whole command used 700 s of CPU
time. Twenty seeds are estimated at about 37 CPU-minutes, and ``minutes`` is
set to 115 from that estimate. Every figure of seeds 1 to 6 printed the same
as in the first run, to the digits printed, except the clip ratio of seed 6
(1.765 to 1.767) and t_rst of seed 3 (35.6 to 35.5 ps).
