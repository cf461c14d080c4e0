Design review
=============

The plan was reviewed before any design work by readers who had no part in
it and worked concrete cases by hand. A second reading of the plan and the
specification added four more cases (R2-1 to R2-4), also found by reading,
with nothing simulated. The first closed loop was then reviewed in the same
way, on its netlists, waveforms, datasheet and a whole CI run, which added
eleven findings (FL-1 to FL-11). The logic, the loop model and the
loop-gain calibration were then reviewed as they landed, with a whole CI
run, which added six more (LM-1 to LM-6). The corners work was reviewed on
main at commit 7f8a7c7 with a whole CI run in a fresh clone, ``make flow``,
``make temperature`` and the benches with doubled wire loads, and its
trimmed pump was reviewed before it is built, which added fourteen more
(CW-1 to CW-14). A run of the oscillator on the IP's own footer bias at ff
and 125 °C added one more (OC-1). This table keeps every finding in the
project's terms, with the test or run that covers it. A cover marked pending
is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-1
     - In fractional mode the Δt window clips a large share of cycles by
       design, so a lock rule of "4 bad cycles in 16" drops lock within a few
       windows and the acquisition pump chatters.
     - high
     - Lock depends on the mode. Integer mode counts consecutive ``near``
       cycles. Fractional mode counts clips over disjoint 64-cycle windows,
       locking at 4 or fewer and losing lock at 12 or more.
     - Built in the lock detector and its testbench
       (``tests/rtl/lock_detect_tb.sv``). The ``logic`` bench closes the
       logic around the loop model under cocotb: lock is held with no
       ``acq_en`` toggle for 10^4 cycles at 20 + 1/64, 16 + 1/256 and
       23 + 255/256 with the dither on, and a 0.5 % frequency step drops
       it within 64 cycles early and late in a clip window, in the CI run
       of commit 3f6d0e6. Fractional loss is judged on the running count
       of the window, because loss at the window's end took 84 cycles.
   * - DR-2
     - A short Δt folds the shaped modulator noise into a flat in-band floor
       (4 to 9 ps rms for c = 0.3 to 0.8) and lowers the fractional gain, so
       bandwidth and phase margin fall at ff where an inverter chain is
       shortest.
     - high
     - A clip point of 1.5 T_vco from ten replica ring-stage delays,
       biased by vctrl and loaded by a replica band bank, launched through a
       replica of the reset delay, so c tracks the ring over bands and
       corners.
     - Built: the ``pfd`` bench prints ``clip_over_tvco`` at every corner
       and the project rows ``pfd_clip_ratio``, ``pfd_clip_ratio_low`` and
       ``pfd_clip_ratio_high`` hold it. The ``model`` bench takes the
       detector gain at each corner's clip point (g 0.996 to 1.000) for the
       bandwidth and phase-margin rows, and folds the clipped modulator
       error into the jitter estimate (0.72 to 1.04 ps), in the CI run of
       commit 3f6d0e6. The model's test checks the clipped floor at
       c = 0.836 against the known 0.0101 T_vco² a cycle. The datasheet
       gives g over c from 0.5 to 1.7; the model's folded jitter over c from
       0.5 to 2 is not given (``clip_sweep`` in ``signoff/pending``).
   * - DR-3
     - At ss and NI = 24 every search step reads "faster" and the search
       ends in band 0 with nothing bracketing, which set ``cal_fail``.
     - high
     - A search that ends at an end band acquires there. ``cal_fail`` is set
       only if that acquisition fails to lock within 2000 cycles.
     - Built: ``tests/rtl/niara_logic_tb.sv`` runs the search against the
       ss and ff band tables scaled to meet 6.0 and 4.0 GHz with no margin
       (acquires in the end band) and a target 10 % beyond the end band
       (``cal_fail`` after the acquire timeout). The ``model`` bench runs
       the same cases on the logic around the model fitted at ss and ff:
       lock in 12.29 µs (ss, NI = 24, band 0 at 6.0 GHz) and 10.58 µs (ff,
       NI = 16, band 15 at 4.0 GHz), and ``cal_fail`` for a target 10 %
       beyond the end band, in the CI run of commit 3f6d0e6.
   * - DR-4
     - A reference gap during search, or a write of NI in track, leaves the
       loop acquiring in a wrong band with vctrl railed.
     - high
     - Hold returns to search when entered from search. A write of NI or F
       restarts preset and search. An acquire timeout returns to search
       once, then sets ``cal_fail``.
     - Built: ``tests/rtl/sequencer_tb.sv`` and
       ``tests/rtl/niara_logic_tb.sv`` check hold from every state, writes
       of NI and F in every mode and both timeouts. On the model (``logic``
       bench, cocotb) a write of NI from 16 to 24 in track relocks in
       9.86 µs with ``clk_en`` low through the retune, and a cold start
       with a gap in every search and calibration count locks in 13.57 µs.
   * - DR-5
     - A weak-inversion beta multiplier makes I·R follow absolute
       temperature, so the bandwidth reaches 4 MHz at ss.
     - medium
     - The loop budget carries the temperature spread. Bandwidth is the
       closed-loop -3 dB frequency of the jitter transfer.
     - The ``model`` bench gives 2.1 to 3.1 MHz and at least 57.6° over
       16 + 1/256, 20 + 1/64, 23 + 255/256 and 24 at tt, ss and ff in the
       CI run of commit 3f6d0e6. The loop-gain calibration (FL-1) holds
       the temperature spread of I·R with it, because its second preset
       level is one bias unit into the same resistor kind.
   * - DR-6
     - Sampling a reference toggle on a slow ``div_clk`` sees two edges per
       sample and raises ``lor`` with the reference present.
     - medium
     - Every reference edge sets a sticky flag, read and cleared through two
       flip-flops in the divider domain.
     - Built, with a Gray count of reference edges sampled on both
       divider edges in place of the sticky flag: ``tests/rtl/lor_detect_tb.sv``
       finds no false ``lor`` at 14 divider rates from 120 to 500 MHz and
       ``lor`` within 3.99 reference periods at each. A band step in search
       can raise ``lor`` for two divider periods (``lor_band_step`` in
       ``signoff/pending``).
   * - DR-7
     - The output was judged through the pump switch, but no run contained
       the switch.
     - medium
     - The loop bench runs past the acquisition-to-tracking switch and fails
       if ``acq_en`` does not fall inside it. A preload of the lock count
       shortens the run.
     - Built: the ``loop`` bench measures ``min_phase_pct`` across the
       ``acq_en`` fall. The preload is covered by
       ``tests/rtl/lock_detect_tb.sv``.
   * - DR-8
     - From a preset start the loop needs 90 to 400 cycles, so the 40-cycle
       rows hold only from within about 0.1 % of the target frequency.
     - medium
     - The loop run starts from the locked vctrl and C1 voltage at its
       corner, prints its starting frequency error and fails above 0.1 %.
     - Built: the ``loop`` bench prints ``start_error_pct``. The time per
       step is recorded in the design notes.
   * - DR-9
     - A preset switch on vctrl alone leaves C1 charging through R, so the
       first count reads the band slow.
     - medium
     - The switch ties vctrl and the C1 node to a buffered vpreset for
       5·R·C1 at ss.
     - Built: the ``preset`` bench prints the preset error at the start of
       the first count at every corner.
   * - DR-10
     - The largest band step left under 5 % overlap at ss, where the window
       narrows and the ideal capacitors grow.
     - medium
     - The largest step is sized for 5 % overlap at ss.
     - Built: the ``vco`` bench prints every seam at every corner
       (``band_overlap``).
   * - R2-1
     - At F = 1/4 or 3/4 with dither off, the modulator's own steps reach
       1.5 T_vco plus t_rst in one cycle of eight, so a settled loop shows
       8 clips in 64 and never declares fractional lock.
     - high
     - Judge fractional lock on a separate, longer replica window
       (over 2 T_vco + t_rst), so modulator steps alone never count. Add
       cold starts at F = 1/4 and 3/4 with dither off.
     - Fixed at its cause in the logic instead: the modulator knows its
       own phase error exactly, and cycles where it exceeds 1.0 T_vco are
       not counted. ``tests/rtl/lock_detect_tb.sv`` locks settled loops at
       F = 1/4 and 3/4 with dither off (8 clips a window without the
       excuse) and holds them for 10,000 cycles. On the model, the
       ``logic`` bench locks and holds 20 + 1/4 and 20 + 3/4 with the
       dither off for 10^4 cycles.
   * - R2-2
     - ``clip`` released on the reference edge that samples it, so errors of
       one polarity go uncounted and a slipping loop can look locked.
     - high
     - The PFD registers each cycle's ``clip`` and ``near`` when that cycle
       resets and holds them until the next reset. The logic captures them
       through a synchroniser on the falling reference edge.
     - Built: the ``pfd`` bench checks the registered flags, and
       ``tests/rtl/lock_detect_tb.sv`` changes ``near`` on the rising edge.
   * - R2-3
     - A reference lost during band search raises nothing, because the plan
       flags ``lor`` only in acquire and track.
     - medium
     - Raise ``lor`` and hold the band from every enabled state, and restart
       the interrupted count when the reference returns.
     - Built: ``lor`` is judged in preset, search, acquire, track and
       manual, and ``tests/rtl/niara_logic_tb.sv`` stops and restores the
       reference in each (worst 3.45 periods there, 3.99 in
       ``tests/rtl/lor_detect_tb.sv``).
   * - R2-4
     - No mode defines ``clk_en``, so a retune can clock the chip above
       6.0 GHz during band search.
     - medium
     - ``clk_en`` is off in off, preset, search and ``cal_fail``, and the
       output is gated off before any preset or band change.
     - Built: the sequencer's mode table has a ``clk_en`` column, and
       ``tests/rtl/sequencer_tb.sv`` finds no band change or preset less
       than 4 cycles after ``clk_en`` falls (65 band changes, 21 presets).
       The gate's phases are checked by the ``buffer`` bench.
   * - FL-1
     - K_vco at 6 GHz is 3.2, 6.7 and 11.9 GHz/V at ss, tt and ff (0.53 to
       1.98 f_vco per volt) while the tracking current stays near 25 µA. A
       linear analysis on the datasheet's own figures gives a closed-loop
       bandwidth of 1.8 to 4.0 MHz over the corners, 5.1 MHz at ff with R
       and C 20 % high, and 33° of phase margin at ss with R and C 20 % low.
     - high
     - Spread the range over bands rather than over vctrl, or calibrate the
       loop gain: the sequencer measures K_vco with its counter and sets a
       pump-current code.
     - Built: the loop-gain calibration. The logic counts the divider at
       vpreset and one bias unit higher, and sets a pump code (5 to 15)
       that holds I_cp x K_vco/f_vco; a pump DAC scales both pumps, and the
       filter is R = 2.7 kΩ, C1 = 100 pF, C2 = 5 pF. The ``model`` bench
       gives 2.1 to 3.1 MHz and at least 57.6° at the three corners (CI run
       of commit 3f6d0e6), and 2.87 to 3.07 MHz and 57.3° at ss with R and C
       20 % low. At ff with R and C 20 % high it gives 3.96 to 4.45 MHz,
       over the limit, because the code is held at 5 or above for the ff
       settling (``gain_crossing_ff_high`` in ``signoff/pending``).
   * - FL-2
     - Every leaf is written by a generator from a Python description and
       renders as a grid of unconnected devices with net labels, so it
       cannot be read or edited as a schematic.
     - high
     - Draw each leaf in xschem as a designer would, split leaves of more
       than about 40 devices, delete the generator and show that the
       netlists are unchanged device for device.
     - Partly built. Six leaves are drawn in xschem (``band_bank``,
       ``ring_bias``, ``ring_filter``, ``pump_dac``, ``mmd_outbuf`` and
       ``mmd_retime``), and ``tools/netlist_compare.py`` finds each netlist
       equal, device for device, to the generated one (design notes, Drawn
       leaves). The other fourteen are still generated (``drawn_leaves``).
   * - FL-3
     - One transistor loop run takes about 40 minutes a corner, over the 30
       minutes for which the specification allows a single run.
     - medium
     - The two-run form: a settling run with a behavioural oscillator and
       divider fitted at the corner, and ten reference cycles on the whole
       transistor deck started in lock. The single run stays as
       ``make loop-full``.
     - Built: the ``loop`` bench runs the settling run and the ten-cycle
       lock run side by side at every corner, and each figure names its
       run; in the CI run of commit fd65b78 it met every loop row at tt,
       ss and ff in 28 to 29 minutes a corner. ``make loop-full`` keeps
       the single 32-cycle run, whose figures at three corners are in the
       datasheet.
   * - FL-4
     - The clip point in phase error is Δt - t_rst, because the tracking
       pulse of an error e is e + t_rst wide. The PFD gave 1.13, 1.02 and
       1.19 T_vco at tt, ss and ff against the plan's 1.5, so 9 to 16 % of
       modulator cycles clip and the folded modulator noise alone is about
       2 to 2.7 ps rms. W_lock was 18 ps at ff, and one flag was judged
       wrong at ss.
     - high
     - Set the clip point itself to 1.5 T_vco, judge (Δt - t_rst)/T_vco in
       the project's rows, take part of W_lock from a replica delay.
     - Built: the ``pfd`` bench judges ``clip_over_tvco``,
       ``clip_ratio_min`` and ``clip_ratio_max`` (1.546 to 1.571 over the
       bands and corners), ``w_lock_ps`` (30 to 32.5 ps) and
       ``pfd_flag_errors`` (0) in the project's PFD rows. The jitter row
       is met: 2.72, 3.01 and 2.50 ps at tt, ss and ff, with the footer
       bias filter that the estimate called for (CI run of commit
       3f6d0e6).
   * - FL-5
     - The acquisition pump is four full copies of the tracking pump, each
       with its own two amplifiers, because ``m=4`` on a subcircuit line
       does not reach the OSDI devices.
     - low
     - One acquisition pump leaf with four times the sources and switches
       and one amplifier.
     - Built and in the analog top. The ``pump`` bench checks it
       (``pump_mismatch_acq``, ``pump_leak_acq``, ``pump_acq_ratio_low``
       and ``pump_acq_ratio_high``). With the one leaf the tt lock run first
       gave a correction 0.03 ps short of the bench's 0.05 ps (commit
       7564f30), so the copies stayed. Once the pumps' steering overlapped
       at both edges (LM-3), the leaf went in (commit 330dc11): the first
       move after the 20 ps step is 0.19, 0.17 and 0.78 ps at tt, ss and
       ff, every loop row holds, and the loop bench takes about 4
       CPU-minutes less a corner (design notes, Settling run stalls with
       the one-leaf acquisition pump; CI run of commit 77e538e).
   * - FL-6
     - The lock-count preload is a pin of the logic top and serves only a
       run started in lock.
     - low
     - A test field of the register block.
     - Built: ``lock_preload`` in the TEST register, loaded on each
       entry to acquire; checked by ``tests/rtl/niara_regs_tb.sv``,
       ``tests/rtl/lock_detect_tb.sv`` and the manual-to-track case of
       ``tests/rtl/niara_logic_tb.sv``, and used by the ``loop`` bench's
       lock run.
   * - FL-7
     - The pending row for the layout fault waited for a drawn analog block,
       but on ASAP7 the layout is the logic's routed block.
     - low
     - The layout fault goes with the logic's OpenROAD flow.
     - Built outside CI. The flow (``flow/``, ``make flow``) routes the
       logic on ASAP7 with 0 routing violations, +0.0199 ns of setup and
       +0.0196 ns of hold slack at the slow and fast corners with the 5 %
       derate (run by hand on commit 3bf6829), and the layout fault
       ``tests/faults/flow_crossing_units.patch`` (a crossing bound in ns
       where the flow reads ps) gave -0.421 ns on a patched copy. The flow
       costs about 28 CPU-minutes and its fault 35, so CI leaves its part
       out (``fault_layout`` and the three flow rows in ``signoff/pending``).
   * - FL-8
     - The PFD and divider benches took their operating point from
       per-corner constants typed from earlier runs, and the PFD bench fell
       back silently to band 8 at vdd/2 at any other corner.
     - medium
     - Find the 6.0 GHz band and vctrl, and band 0's top frequency, at run
       time, and fail where they cannot be found.
     - Built: the ``pfd`` bench finds the 6.0 GHz band and vctrl with
       the loop bench's lock-point search, and the ``mmd`` bench measures
       band 0 at the window top, at any corner; either fails where the point
       cannot be found.
   * - FL-9
     - CI was not reliably green: a fresh clone took 97 minutes on 8 cores
       and the divider bench passed its 45-minute budget under load.
     - high
     - Size each bench to its purpose, take the loop to the two-run form,
       and give every bench a budget of at least twice its time under load.
     - Built: the divider bench runs each ratio once with the ratio
       changing every cycle (170 s for the ratio run at tt against 1,472 s),
       the PFD bench runs cycles of nine oscillator periods, and the loop
       runs in two forms. The oscillator, buffer, divider and PFD benches
       were then sized again (28 to 66 % less CPU time at tt, notes of each
       block), and the CI run of commit fd65b78 took 37.6 minutes on 8
       cores. With the model bench and its fault, the CI run of commit
       3f6d0e6 took 48.1 minutes on 8 cores and 300 CPU-minutes, every bench
       under half its budget; on two cores that is about 150 minutes, over
       CI's 120. The sizing that followed is under LM-4 and CW-4.
   * - FL-10
     - The buffer bench drives the output stage from pulse sources, whose
       duty cycle (50.3 % at tt) is not the ring's (53.2 % at tt in the
       closed loop), so the duty rows would be judged on a waveform that
       the IP never sees.
     - medium
     - Drive the buffer and duty benches from the ring at the lock point
       with its real loads, and correct the skew at its cause.
     - Built. The ring's outputs sit above vdd/2 for about 54.7 % of the
       period, and the output buffer's 1-fin coupling pair let each half
       switch at its own input's threshold. The coupling pair is now 2 fins
       and a second 2-fin pair couples ``clk`` and ``out``, so ``clk``
       follows the ring's crossing (50.3 % at every corner, outbuf notes).
       The new ``duty`` bench runs the ring at the lock point with its real
       loads over 20 mismatch seeds and prints the worst duty cycle for the
       stretch rows. The buffer bench's gate phases are still judged on the
       stand-in, because its ring-driven form took 17.2 CPU-minutes at tt
       (``buffer_bench_ring`` in ``signoff/pending``).
   * - FL-11
     - The loop run released the logic's reset 0.5 ns into the run, so the
       acquisition pump came on only at the third reference edge and the
       50 ps error went uncorrected for three cycles.
     - low
     - Start both loop runs with the logic out of reset and in acquire.
     - Built: the bench-only wrapper ``benches/niara_logic_cosim.sv``
       makes the register writes before the first reference edge, and the
       ``loop`` bench fails unless ``acq_en`` is high then.
   * - LM-1
     - The settle verdict is taken on the settling run alone, while after
       the acquisition-to-tracking switch the tracking loop's slow mode
       (about R·C1, 43 cycles at ff) keeps the error moving; a linear loop
       puts the post-switch peak at cycle 50 (ff), 63 (tt) and 86 (ss). The
       code floor of 5 that the ff settling run needed is what leaves the ff
       crossing with R and C 20 % high over 4 MHz.
     - high
     - Judge the hold in the model over 200 cycles at every corner and
       crossing with the pump's lock charge, make the pump switch bumpless,
       then remove the code floor.
     - Built. The model bench runs the settling case for 200 cycles with
       the logic's lock rule and the fitted lock charge (row ``model_hold``).
       The switch is bumpless: while ``acq_en`` is high the loop filter
       connects an acquisition branch (R3 = 3R with C3 = 0.3 C1, leaf
       ``loop_filter_acq``), and after lock the sequencer hands ``acq_en``
       back in single cycles, every second cycle to cycle 32 and every
       fourth to cycle 64. The code floor is gone. The model's hold fell
       from 10.33, 9.64 and 10.08 ps to 5.55, 5.66 and 7.28 ps at tt, ss
       and ff (model notes, Acquisition branch and hand-over), 6.27 and
       4.62 ps at the passive crossings (``make crossings``, commit
       9897063), where ff with R and C 20 % high now gives 2.43 MHz. The
       transistor settling run at ff with code 2 stays between -0.7 and
       -5.6 ps from cycle 17 to 40 (loop bench at ff on commit b3b65f9).
       The 100-cycle transistor run at ff (``make loop-hold`` on commit
       81978da) peaks at 5.81 ps at cycle 41, against 9.07 ps for the model,
       and ends at -3.0 ps (datasheet, Loop).
   * - LM-2
     - Both pumps run in acquisition, five times the tracking current,
       while the calibration sets only the tracking crossover. At ff with R
       and C 20 % high the acquisition loop has about 35 to 39° of phase
       margin (linear estimate), and no row covers it.
     - medium
     - Print the acquisition loop's crossover and phase margin in the
       model at every corner and crossing, and hold it at 45° or more.
     - Built. The acquisition branch of LM-1 places the acquisition loop's
       zero for the acquisition current. ``model_acq_margin`` gives 59.6,
       53.7 and 63.9° at tt, ss and ff (model bench runs on the branch, model
       notes), and 61.7 and 55.7° at the passive crossings (``make
       crossings``, commit 9897063), against 49.6, 42.6, 53.1 and 32.3°
       before.
   * - LM-3
     - The tracking pump's net charge in lock (``trk_lock_charge_fc``) is
       printed with no limit, and the model takes the pump from its DC
       curves only. At 12.4 µA it is a static phase offset of 6 to 9 ps.
     - medium
     - Fit the net charge against pulse width into the model and bound it
       in a row of the pump bench.
     - Built, missed at ff. The charge came from the out switches'
       channel charge, split unequally because each side broke one edge
       before making the other. The steering now makes before it breaks at
       both edges (pump notes, Net charge in lock), and the row
       ``pump_lock_charge`` holds it at 0.025 fC, 3 ps at the least code-2
       current: 0.024, 0.015 and 0.040 fC at tt, ss and ff, against 0.072,
       0.089 and 0.120 before (CI runs of commits 77e538e and 9308e7c). At
       ff the down pulse outlasts the up pulse (``niara:spec:pump_lock_charge``).
       The model fits the charge against pulse width at the chosen code and
       adds it in every cycle, less the up/down difference that its DC
       currents already give while both pulses run. Gate chains of equal
       depth on both sides were tried and not kept (0.0186, 0.0274 and
       0.0321 fC, pump notes).
   * - LM-4
     - CI took 256 to 300 CPU-minutes (37.6 to 48.1 minutes on 8 cores),
       about 130 to 150 minutes on the project's two-core machines, over
       CI's 120.
     - high
     - Size every bench to its purpose, aim the model's planted fault at
       the shortest run, and record a two-core run.
     - Built. The pump, preset, bias, buffer, oscillator, model, PFD, logic
       and loop benches were sized (README, CI time), the model's fault
       reruns one bench and the logic's fault the loss-of-reference
       testbench alone. The two-core runs of commits 9308e7c and c0bd234
       took 119.0 and 114.1 minutes (233 and 223 CPU-minutes) on another
       machine. With the retry guard and the step limits from the cycle
       (CW-4), the CI run of commit c7ed6f1 on an 8-core AMD EPYC took 18.2
       minutes and 117.4 CPU-minutes, and the same run under ``taskset -c
       0,1`` in a fresh clone with an empty HOME took 60.6 minutes and 117.4
       CPU-minutes, with the same figures, every bench inside half its
       budget.
   * - LM-5
     - Repeats left by the calibration and the model: the divider-side
       gated count in the band search and the calibration, the divider deck
       in the loop bench and the model fit, and a second wrdata reader in
       the noise estimate.
     - low
     - One gated-count module, one divider deck, one reader.
     - Built: ``rtl/gated_count.sv`` (with ``rtl/synchroniser.sv``) serves
       both counts, ``niara.model_fit.divider_delay`` is the one divider
       deck, and ``niara/noise.py`` reads through ``niara.spice.read_wrdata``.
       The logic bench printed the same lines and cocotb figures before and
       after (logic notes), and the CI run of commit 9308e7c passed. The
       repeats that ``duplicates`` still lists are given, each with its
       reason, in the design notes (Repeated code).
   * - LM-6
     - Inside the operating range, ss at -40 C, the divider miscounts at
       its test frequency and the bias starts in 0.277 µs against the
       logic's 0.2 µs wait, with vpreset moving 162 mV when it sinks 100 µA.
     - high
     - Mend the divider and the bias at their cause, and keep ss at -40 C
       as rows on the short benches that failed there.
     - Built for the bias and the divider. The divider did not miscount:
       at ss and -40 C its first interval after the start from zero holds
       14 input periods, so the bench's start run ended too early; its runs
       are now 8 periods longer and the divider meets every row there. The
       bias's ``vpreset`` sink is 120 fins at l = 21n and takes 100 µA there
       (1.21 mV), and the wake run's time grid is mended. The rows
       ``*_cold`` hold both benches at ss and -40 C in CI. The start-up
       still takes 0.2765 µs there (``niara:spec:bias_startup_cold``), and
       the whole crossing run (``make temperature``) has not been run
       (``corner_crossings``). The circuit fault
       ``tests/faults/bias_startup_type.patch`` (the bias start-up kick drawn
       as a pfet, which leaves the unit current two to three times high) is
       caught by ``bias_startup`` at ff in the CI run of commit 9ac6d1a.
   * - CW-1
     - Lock is never flagged in some parts: the tracking pump's up source
       follows a 1/5-scale replica through weak-inversion mirrors, 37 % up/down
       mismatch at one sigma, static offsets past W_lock.
     - high
     - Full-scale replica and sources sized for matching, with an up/down
       trim set off the loop before lock (CW-9 to CW-14).
     - Open (mismatch work, ``mismatch_pump``, ``mismatch_offset``).
   * - CW-2
     - The same mismatch folds the modulator's noise (5.55 ps at 74 %).
     - high
     - The trim of CW-1, and the jitter estimate at each seed's pump.
     - Open (mismatch work).
   * - CW-3
     - The loop-gain calibration counts across a preset step that one 1-fin
       device sets, so one sigma moves the loop gain by up to two times.
     - high
     - Build the step from the pump's own current, or from 64 fins or more.
     - Open (mismatch work).
   * - CW-4
     - Every "Timestep too small" stop has one cause in ngspice 45: BSIM-CMG
       has no voltage limiting, and a failed step's diverged iterate starts
       every retry from NaN. The ff loop rows had no figure in CI, and the
       step limits that the stops forced cost most of CI's time.
     - high
     - A remedy at the cause, loaded through the configuration, failing
       where it cannot act and counting its restarts; step limits from the
       cycle; wire loads on bench-only nodes.
     - Built: the retry guard (``ngspice/retry_guard.c``, design notes,
       Simulator stops and the retry guard), loaded by every ngspice run.
       ``tests/test_retry_guard.py`` runs a deck that stops without it and
       runs through with it, and a deck on which it does not act with
       byte-identical output. Every bench prints ``retry_guard_restarts``.
       The loop bench at ff met every loop row on commit 1c69e6b (flag 23,
       settle 12 cycles) and with limits from the cycle on commit 980b62e
       (flag 23, settle 11). In the CI run of commit c7ed6f1 every loop row
       is met at all three corners and no bench stopped; the guard acted in
       1, 0 and 68 step attempts of the loop bench at tt, ss and ff, up to
       247 in the divider bench at ff, and never in the PFD, pump,
       oscillator, buffer or duty benches. Every bench's limit now comes from
       the cycle of the signal its figures read, each recorded with its
       figures before and after in its notes (Step limits from the cycle):
       the PFD at 2 ps, where the rule at the reference cycle (4.5 ps) left
       a step error over its 2.5 ps W_lock grid, moved its widths by -0.2 to
       +0.6 ps.
   * - CW-5
     - ``make wire-loads`` stops at once, because the bias and preset decks
       never use ``{cwire}``; with them left out, doubled wire loads make
       the divider miscount at its test frequency at ff and at -40 C.
     - medium
     - Let every deck take ``cwire``, and mend the divider's speed where a
       margin closes.
     - Partly built. Every bench-only node of the bias and preset decks, and
       of every command bench, carries ``{cwire}``, and the bias and preset
       decks ran with ``--at cwire=0.3e-15`` at tt with every row met on
       commit c1d230e (pump notes). The whole doubled-wire-load run (``make
       wire-loads``) has not been run (``wire_load_report``), so the
       divider's margin there is not known yet.
   * - CW-6
     - CPU time is not comparable between machines: the same work took 98
       CPU-minutes on one 8-core machine and 252 on another, and the README
       named no CPU.
     - medium
     - Give the CPU model beside every time and CPU figure, and record the
       two-core run on the machine at hand.
     - Built. The README gives the CPU model (AMD EPYC, 8 cores) beside
       every CI time and CPU figure, and each command bench prints its own
       CPU seconds (``bench_cpu_s``). On this machine the CI run of commit
       c7ed6f1 took 18.2 minutes and 117.4 CPU-minutes on 8 cores and 60.6
       minutes on two (``taskset -c 0,1``, fresh clone, empty HOME). The
       figures of the runs of commit 9ac6d1a and before come from another
       machine whose CPU was not recorded.
   * - CW-7
     - In fractional mode the acquisition pump, gated on alternate cycles
       during the hand-over, samples the modulator's error.
     - low
     - Step the acquisition current down through the DAC, or hand over in
       integer mode.
     - Open (mismatch work).
   * - CW-8
     - The filter's branch switch moves 0.11 to 0.15 fC at each ``acq_en``
       pulse and no run or model covers it; the pump bench does not run the
       codes that the calibration picks at the crossings.
     - low
     - Carry the branch charge in the model, and bench codes 0 and 15.
     - Open (mismatch work).
   * - CW-9
     - The acquisition pump keeps its own 1/20-scale replica, so its up/down
       mismatch alone can hold the offset past W_lock.
     - high
     - The same full-scale replica and matched sources, and a trim off the
       loop for both pumps.
     - Open (mismatch work).
   * - CW-10
     - A part that needs the trim loses lock before a trim after lock can
       finish, and neither ``cal_fail`` nor a trim flag is raised.
     - high
     - Trim before lock, off the loop, with its own timeout and flag.
     - Open (mismatch work).
   * - CW-11
     - Starting the modulator after an integer-mode trim is a frequency step
       that the clipped tracking loop cannot follow.
     - high
     - Trim while the pumps are parked (preset and search).
     - Open (mismatch work).
   * - CW-12
     - The calibration cannot see the pump's own current: the mirror from
       the DAC's diode to the pump's down source adds about 20 % sigma of
       loop gain.
     - high
     - Build the step from the pump's own source current.
     - Open (mismatch work).
   * - CW-13
     - A decision from which edge leads cannot resolve a 2 % step inside the
       cold-start budget.
     - medium
     - Measure the net current off the loop with a long overlap of both
       pulses, and give the model's trim the loop's noise.
     - Open (mismatch work).
   * - CW-14
     - Nulling which edge leads zeroes the offset, not the current mismatch.
     - low
     - Trim the current ratio off the loop.
     - Open (mismatch work).
   * - OC-1
     - At ff, 125 °C and 0.735 V band 15 ran at 4.18 GHz, because the
       footer followed the unit current up.
     - high
     - Footer biased from a weak-inversion rvt diode.
     - ``vco_low_hot`` (3.58 GHz, commit 151b828).
