Design review
=============

The plan was reviewed before any design work by readers who had no part in
it and worked concrete cases by hand. A second reading of the plan and the
specification added four more cases (R2-1 to R2-4), also found by reading,
with nothing simulated. This table keeps every finding in the project's
terms, with the test or run that covers it. A cover marked pending is not
built yet and stands in ``signoff/pending``.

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
     - Built in the lock detector and its unit testbench
       (``tests/rtl/lock_detect_tb.sv``). The logic bench against the model
       at 20 + 1/64, 16 + 1/256 and 23 + 255/256 is pending (``model``).
   * - DR-2
     - A short Δt folds the shaped modulator noise into a flat in-band floor
       (4 to 9 ps rms for c = 0.3 to 0.8) and lowers the fractional gain, so
       bandwidth and phase margin fall at ff where an inverter chain is
       shortest.
     - high
     - Δt = 1.5 T_vco from nine replica ring-stage delays, biased by vctrl
       and loaded by a replica band bank, so c tracks the ring over bands
       and corners.
     - Built: the ``pfd`` bench prints ``dt_over_tvco`` at every corner and
       the project row ``pfd_dt_ratio`` holds it. The model rows and the
       c sweep are pending (``model``).
   * - DR-3
     - At ss and NI = 24 every search step reads "faster" and the search
       ends in band 0 with nothing bracketing, which set ``cal_fail``.
     - high
     - A search that ends at an end band acquires there. ``cal_fail`` is set
       only if that acquisition fails to lock within 2000 cycles.
     - Pending with the sequencer (``sequencer``).
   * - DR-4
     - A reference gap during search, or a write of NI in track, leaves the
       loop acquiring in a wrong band with vctrl railed.
     - high
     - Hold returns to search when entered from search. A write of NI or F
       restarts preset and search. An acquire timeout returns to search
       once, then sets ``cal_fail``.
     - Pending with the sequencer (``sequencer``).
   * - DR-5
     - A weak-inversion beta multiplier makes I·R follow absolute
       temperature, so the bandwidth reaches 4 MHz at ss.
     - medium
     - The loop budget carries the temperature spread. Bandwidth is the
       closed-loop -3 dB frequency of the jitter transfer.
     - Pending with the model rows ``bandwidth`` and ``phase_margin``.
   * - DR-6
     - Sampling a reference toggle on a slow ``div_clk`` sees two edges per
       sample and raises ``lor`` with the reference present.
     - medium
     - Every reference edge sets a sticky flag, read and cleared through two
       flip-flops in the divider domain.
     - Pending with the loss-of-reference detector (``sequencer``).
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
     - Still open: the fractional lock detector counts the Δt clips.
       Listed in ``signoff/pending`` (``fractional_lock_window``).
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
     - Pending with the sequencer (``sequencer``).
   * - R2-4
     - No mode defines ``clk_en``, so a retune can clock the chip above
       6.0 GHz during band search.
     - medium
     - ``clk_en`` is off in off, preset, search and ``cal_fail``, and the
       output is gated off before any preset or band change.
     - Pending with the sequencer (``sequencer``). The gate itself is
       built and its phases are checked by the ``buffer`` bench.
