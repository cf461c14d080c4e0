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
different structure get different draws for a leaf they share. In the mismatch
bench this is the case for the ``bias`` leaf, which the pump deck and the
detector's bias deck each draw on their own.

``vary`` refuses a deck that it cannot vary in full: an instance of a
subcircuit that the text does not define, a fin count that is not a number, a
device that already has a ``delvtrand``, an instance with a multiplier, or a
deck with no FinFET at all. The tests are in ``tests/test_mismatch.py``.

Bench
-----

The bench first finds the 6.0 GHz lock point of the loaded oscillator with
``niara.oscillator.lock_point``, without mismatch. In lock the loop holds the
ring at 6.0 GHz whatever its offsets, so T_vco is taken as the nominal ring's
period there. The ring's offsets would also move the lock ``vctrl`` a little,
and that shift is left out of the pump and detector decks.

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
#. Two detector decks (``pfd_deck``). The first runs aligned edges and steps of
   ±20, ±30 and ±40 ps on 0.75 ns cycles, after a warm-up step of 40 ps. The
   second runs steps of ±400 ps on the detector bench's 1.5 ns cycle, after its
   ±2.2 T_vco warm-up. ``niara/pfd_measure.py`` gives t_rst, Δt on each side,
   the clip point and W_lock, the last to the 10 ps of the near steps.
#. The loop model (``niara/model.py``), fitted from the decks above. Its lock
   run in integer mode at N = 24 gives the static phase offset, and
   ``mismatch.reference_spur`` gives the reference spur of the loop parked at
   that offset.

The model takes its tuning row from the lock point's oscillator runs, R, C1 and
C2 from the netlist with the corner's scales, and the seed's pump table, t_rst,
Δt and W_lock. The parked leakage and the divider delay are set to zero. The
model adds the up and down currents over t_rst on its own while both pulses
run, so it is given the pulse pair's charge less (I_up − I_dn) × 30 ps. The
offset is the mean phase error of the last 100 of 400 cycles, and the run fails
if the means of the first and last 20 of those differ by more than 0.05 ps.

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

=========================  ==========================  ===========  ===============================================
Row                        Figure                      Limit        Same limit as
=========================  ==========================  ===========  ===============================================
mismatch_pump              pump_mismatch_pct           max 2 %      ``pump_mismatch``
mismatch_lock_charge       lock_charge_fc              max 0.025    ``pump_lock_charge``
mismatch_offset            offset_ps                   max 20 ps    phase error in lock (``lock_settle``)
mismatch_clip_low          clip_ratio_min              min 1.3      ``pfd_clip_ratio``
mismatch_clip_high         clip_ratio_max              max 1.7      ``pfd_clip_ratio``
mismatch_w_lock_low        w_lock_min_ps               min 20 ps    ``pfd_w_lock``
mismatch_w_lock_high       w_lock_max_ps               max 45 ps    ``pfd_w_lock``
=========================  ==========================  ===========  ===============================================

Design failures
---------------

Tracking pump mismatch
~~~~~~~~~~~~~~~~~~~~~~

The up/down mismatch of the tracking pump is far above its 2 % under the
stated offsets. The cause is the pump's current mirrors. The up source
``N19`` (40 fins) follows the replica ``N21`` (8 fins), whose current is set by
``N24`` (5 fins), a copy of the down source ``N20`` (25 fins) at one fifth
scale. All four are ``slvt`` devices at 42 nm carrying about 0.3 uA a fin, so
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
offset past W_lock, so that ``near`` and the lock flag can never be set in
integer mode.
