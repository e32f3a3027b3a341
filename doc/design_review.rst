Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Each finding below was worked through with the plan's own numbers and the plan was changed.
A second reading of the fixed plan added findings R1 to R5. The last column names the bench or run
that covers each case, or says that it is still pending and in which step it will be covered.
Pending entries also stand in ``signoff/pending``. Figures are from the schematic in the
clean-clone CI run of commit a100c3c, except the sel delay at ss (about 600 ps), which comes from
the counter and ring benches run while designing (schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A band was accepted only when its count at vmid was within 2 of 64. At ss with N = 7 band 0
       counts about 54 at vmid although it reaches 700 MHz near 0.37 V, so the search set band_err
       at a specified corner.
     - serious
     - Each band bit is set from the sign of the count error, the final code and its neighbour
       are measured and the nearer is kept. band_err only when acquisition runs out of range in
       the chosen band and its neighbour.
     - Pending: logic bench cases with the ss fit at N = 7 and the ff fit at N = 5, and
       ``model.lock_time_us`` at every corner (logic and model step).
   * - 2
     - div counted on the reference clock aliases: in lock every sample is equal, and 84 and
       116 MHz look alike. A binary count read across clock domains can return any value.
     - serious
     - Gray-coded counter clocked by div, two-flop synchronisers into the reference domain, and
       div timed as a second clock (2.8 ns) in the flow.
     - Pending: logic bench at f_ref with swept phase, at 84 and 116 MHz and at 3 f_ref; flow
       timing of both clocks (logic step).
   * - 3
     - Injection enabled at a random counter phase with the pump on puts the reference edge
       outside sel (up to 5 ns of detector error), and without injection the ring and the single
       capacitor form an undamped double integrator.
     - serious
     - Realignment: align holds sel open with the count at zero while the reference is low, so
       the ring stops, and the next reference edge launches ring and count together. The pump is
       enabled four cycles later and never without injection.
     - ``selmargin`` bench at every corner: no feedback edge while align holds the ring
       (``align_stop``), and the ring restarts on the reference edge. ``loop`` bench: every
       closed-loop run starts this way. Still open: sel stays open about 940 ps after the
       launching edge, so the first windows after align miss the reference (``sel_open``).
       Pending: injection enabled at 16 start phases in the model and logic bench.
   * - 4
     - Loss of lock on 16 equal sampler votes trips every few microseconds on trim residual and
       jitter alone.
     - serious
     - Loss of lock only on a count error above 2 in two successive windows or a one-sided window
       with trim at an end. In lock, 28 of 32 equal votes move trim one code.
     - Pending: logic bench with the noisy model holding lock for 10,000 cycles at ss and ff, and
       a drift case that must flag (logic step).
   * - 5
     - A full-period sel opened from the feedback tap could open while fb is high and the
       reference low, so injection became a race.
     - serious
     - sel is half a ring period wide, from a quarter period before to a quarter period after the
       expected edge, formed from two taps.
     - ``selmargin`` bench prints both margins at every corner (rows ``sel_open`` and
       ``sel_close``, at least 100 ps). Still open: the open margin misses at every corner (the
       launch window, and at ss every window, because sel lags the ring nodes by about 600 ps).
   * - 6
     - The detector compared the reference with a counter output, 150 to 300 ps after the edge
       that the mux sees, beyond the trim reach.
     - serious
     - The detector's feedback input is the mux feedback node through a tapbuf, and its reference
       input passes an identical tapbuf. fbwin only enables.
     - ``loop`` bench: the detector, the sampler and the measured error use exactly these taps at
       every corner, and the trim code that nulls the detector and pump charge is found through
       the same tapbufs. Pending: ``offset`` bench with refbuf, both tapbufs and mismatch.
   * - 7
     - A switched load scales one tuning curve, so the gain spread is the bank ratio times the
       in-band spread: 4.5 at typical and 4.8 at ss.
     - serious
     - In-band gain spread budget 1.4, band ratio 1.7, bank ratio 2.5.
     - ``tune.gain_spread`` at every corner.
   * - 8
     - The band plan ignored the MIM corner. With cap low band 7 at ff reached only 512 MHz.
     - serious
     - Band 7 at 1.2 V budgeted at 300 MHz typical, band 0 at 0.3 V at 1.25 GHz.
     - ``tune.f_low_mhz`` and ``tune.f_high_mhz`` at every corner.
   * - 9
     - At 1.3 MHz of bandwidth a 40-cycle run still carried 18 ps of its start error into the
       last 20 cycles. A pump scaled with N made G proportional to N.
     - serious
     - Constant pump current, so G does not depend on N or band. The run lasts until the
       measured G brings the start error below 2 ps, plus 20 cycles.
     - ``loop`` bench: the run length comes from the gain measured at the corner (ring sweep in
       the analog top, detector and pump charge against input skew). ``model.bw_min_mhz`` and
       ``model.bw_max_mhz`` at every corner; the upper one still misses (pending).
   * - R1
     - The regulator's reference filter (1.6 us) is at 72 % when the band search starts, so the
       ring reads slow and the top band bit is set wrongly.
     - serious
     - Bypass the filter resistor during start-up and open the bypass before the band search.
     - The regulator bypasses its reference filter resistor for about 1.4 us after en, and the
       ``ldo`` bench reads vreg within 2.1 mV at typical, 1.2 mV at ss and 1.4 mV at ff of its
       final value 2 us after en (schematic, CI run of commit a100c3c). Pending: regulator start at
       every corner in the lock-time model (model step).
   * - R2
     - inj_en reached no analog block, so the counter opened sel during band search and
       acquisition, and the injected ring counted exactly N per reference for a wrong band.
     - serious
     - inj_en is a port of tspc_counter, forcing sel and fbwin low while it is low.
     - ``loop`` and ``model`` benches count div with injection off and the reference running in
       every band (row ``div_count``).
   * - R3
     - Changing N while locked kept lock high on a wrong clock, because the count under injection
       is exactly N per reference.
     - serious
     - Clear lock and restart at band search whenever N changes, and after successive one-sided
       windows.
     - Pending: logic bench case (logic step).
   * - R4
     - 500 and 600 MHz were never run on transistors.
     - serious
     - Run the transistor loop at N = 5 and 6 too, at every corner, and report the worst figures
       over N.
     - Pending: the closed-loop transistor run at N = 5 and 6.
   * - R5
     - The power figure left out the control logic, 1.0 mW in the budget.
     - moderate
     - Add the routed logic's power to ``loop.power_mw``.
     - ``loop.power_mw`` adds the logic's 1.0 mW budget until the flow's power figure exists;
       pending: the routed logic's own figure (logic step).

Lesser findings were fixed in the plan without a run of their own: power restated at the vdd18
pin, a CPU budget for each bench, at least 200 pF on vreg, the detector and sampler placed on vreg
with level shifters at the pump and logic, a note that the always-on loads carry the gain at high
vctrl, and injmux switching both input pairs of stage one so that injection is complete.
