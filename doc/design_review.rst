Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Each finding below was worked through with the plan's own numbers and the plan was changed.
A second reading of the fixed plan added findings R1 to R5. The last column names the bench or run
that covers each case, or says that it is still pending. Pending entries also stand in
``signoff/pending``. Figures in the findings are from the schematic runs that showed them.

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
     - ``logic`` bench: lock at N = 5, 6 and 7 with each corner's fit, the ss fit at N = 7
       locking in band 0 and the ff fit at N = 5 in band 7, and a band search that cannot succeed
       and raises band_err; ``model.lock_time_us`` at every corner.
   * - 2
     - div counted on the reference clock aliases: in lock every sample is equal, and 84 and
       116 MHz look alike. A binary count read across clock domains can return any value.
     - serious
     - Gray-coded counter clocked by div, two-flop synchronisers into the reference domain, and
       div timed as a second clock (2.8 ns) in the flow.
     - ``logic`` bench: div at f_ref at 16 phases, at 84 and 116 MHz and at 3 f_ref. Pending:
       flow timing of both clocks.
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
       closed-loop run starts this way. After align a launch latch releases sel 342 to 369 ps
       after the launching edge (L1). ``logic`` bench: injection enabled at 16 start phases.
   * - 4
     - Loss of lock on 16 equal sampler votes trips every few microseconds on trim residual and
       jitter alone.
     - serious
     - Loss of lock only on a count error above 2 in two successive windows or a one-sided window
       with trim at an end. In lock, 28 of 32 equal votes move trim one code.
     - ``logic`` bench: the noisy model with a half-step residual holds lock for 10,000 cycles
       at the ss and ff fits, and a slow drift flags loss of lock.
   * - 5
     - A full-period sel opened from the feedback tap could open while fb is high and the
       reference low, so injection became a race.
     - serious
     - sel is half a ring period wide, from a quarter period before to a quarter period after the
       expected edge, formed from two taps.
     - ``selmargin`` bench prints both margins at every corner (rows ``sel_open`` and
       ``sel_close``, at least 100 ps): open 280, 165 and 352 ps, close 373, 465 and 310 ps at
       tt, ss and ff (see L1). At ss the window sits late: injection leaves most of a late error
       (pending, see L1).
   * - 6
     - The detector compared the reference with a counter output, 150 to 300 ps after the edge
       that the mux sees, beyond the trim reach.
     - serious
     - The detector's feedback input is the mux feedback node through a tapbuf, and its reference
       input passes an identical tapbuf. fbwin only enables.
     - ``loop`` bench: the detector, the sampler and the measured error use exactly these taps at
       every corner, and the trim code that nulls the detector and pump charge is found through
       the same tapbufs. ``offset`` bench with refbuf, both tapbufs, detector, pump and sampler
       under mismatch (see L3).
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
       ``model.bw_max_mhz`` at every corner (see L5).
   * - R1
     - The regulator's reference filter (1.6 us) is at 72 % when the band search starts, so the
       ring reads slow and the top band bit is set wrongly.
     - serious
     - Bypass the filter resistor during start-up and open the bypass before the band search.
     - The regulator bypasses its reference filter resistor for about 1.4 us after en, and the
       ``ldo`` bench reads vreg within 2.1 mV at typical, 1.2 mV at ss and 1.4 mV at ff of its
       final value 2 us after en (schematic, CI run of commit a100c3c). The model bench measures
       the regulator's start at every corner and the lock-time run starts from it.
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
     - ``logic`` bench: a change of N while locked restarts at band search and relocks.
   * - R4
     - 500 and 600 MHz were never run on transistors.
     - serious
     - Run the transistor loop at N = 5 and 6 too, at every corner, and report the worst figures
       over N.
     - ``make loop-n`` runs the transistor loop at N = 5 and 6 at every corner outside CI
       (``doc/loop_n5_n6.rst``, runs on the circuits of run E); N = 7 runs in CI. Every figure is
       met at N = 5 and 6: detector error at most 3.73 ps, start error at least 155 ps, period
       spread at most 13.9 ps, model against transistors at most 5.25 % (at ss the loop locks in
       bands 3 and 1 at 0.715 and 0.680 V and starts early). ``make offset-n5`` gives the offset
       at the N = 5 lock point (``doc/offset.rst``).
   * - R5
     - The power figure left out the control logic, 1.0 mW in the budget.
     - moderate
     - Add the routed logic's power to ``loop.power_mw``.
     - ``loop.power_mw`` adds the logic's 1.0 mW budget until the flow's power figure exists;
       pending: the routed logic's own figure (logic step).

The first loop that locked on transistors (at tt and ff, not at ss) was reviewed again by reading
its netlists and benches and by its ``selmargin``, ``outbuf`` and whole sign-off runs (schematic,
CI run of commit e74015b). Findings L1 to L7 and their fixes follow. Figures in the last column,
and the figures of rows 3, 5 and 9 above, come from run D (``.ci/run`` on a clean clone of commit 336658b,
schematic and model) unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - No lock at ss_125C_1v71. After align, sel stayed open 1102 ps after the launching edge
       (936 at tt, 812 at ff) while the ring's first feedback edge returns to the mux 714 ps
       after it, so the ring restarted about 400 ps late and was never injected. The same late
       release gave the -120 ps launch window and the 628 ps start error at tt and 111 % model
       disagreement at ff. The sel delay was not the cause.
     - serious
     - A set-reset latch in tspc_counter, set by align and reset by the first rise of stage one
       (the raw node out1_p), releases sel; no clocked tap is in that path. Each ring node carries
       the same start-gate load.
     - ``selmargin`` (a command bench that takes band and lock voltage from the corner's own
       ring sweep) gives each margin against the reference edge and against the ring's own
       feedback edge, and counts uninjected windows (row ``sel_injected``); ``loop`` at every
       corner. The release comes 342 to 369 ps after the launching edge at tt, ss and ff. With
       the counter clocked from ph1 and sel formed from ph4 and ph0 (an eighth earlier than
       before) the ss window opens 141 ps before the ring's own feedback edge and no window is
       uninjected at any corner; the loop locks at every corner. Still open: at ss a late error
       is only partly removed by injection (60 to 83 % stays a cycle, since the window opens
       after the secondary pair's edge), so the loop bench's 150 ps late start grows to about
       420 ps; the model with the measured carry and the pump's large-signal charge misses the
       step by 21.8 % there (pending ``model_agreement`` and ``loop.ss_start``; Design failures,
       'Late start error grows at ss').
   * - L2
     - The upper range would not survive extraction: 838 MHz at ss with 1 fF of wire a node,
       380 to 670 MHz once drawn.
     - serious
     - Wire estimates from a floor plan (``doc/floorplan.rst``, 81 um a node at 0.2 fF/um),
       delay cell and bank re-sized.
     - ``tune`` at every corner. Still open: band 0 at 0.3 V reaches about 706 MHz at ss with
       these loads, against the 800 MHz that extraction needs (pending).
   * - L3
     - The trim could not see the tap-buffer skew (about 14 ps sigma), which stayed as static
       offset at the mux, 42 ps at 3 sigma against 15. The tap buffer's latch was stronger than
       its input device.
     - serious
     - The sampler compares refp with the feedback node out4_n ahead of any tap buffer, so the
       trim search nulls the tap skew with the pump's offset; the latch is a quarter of the input
       drive.
     - ``offset`` bench, 12 mismatch samples at every corner with the trim search in the deck.
       Still open at ff (pending).
   * - L4
     - The cycle that the reference starts was about 58 ps longer than the others (period spread
       38.6 ps at ff), because stage one lost its secondary lead under injection.
     - serious
     - refbuf ends in two replica ring stages, so the secondary pair takes a copy of the
       reference one stage delay before the primary pair, with a ring node's edge; each mux
       switches a copy of stage one's input load onto its feedback nodes while sel is high.
     - ``inject`` bench at every corner (while designing); ``loop.period_spread_ps`` at every
       corner.
   * - L5
     - Loop bandwidth up to 10.1 MHz at tt and 15.5 MHz at ff, from 110 to 131 uA of effective
       pump current.
     - serious
     - Loop capacitor 4.6 pF (three MIM units of 27.5 um, 4.06 to 5.15 pF over the corners);
       acquisition current 3 I_cp / 32, driven one cycle for each count of error. The model
       counts every lock point that the band search can leave: the chosen band and both
       neighbours, at N = 5, 6 and 7.
     - ``model.bw_min_mhz`` and ``model.bw_max_mhz`` at every corner: 3.15 to 4.65 MHz at tt,
       1.21 to 3.14 at ss, 4.12 to 6.13 at ff; ``lfilter.c_loop_pf`` (row ``loop_cap``); fault
       ``loop_cap_quarter``, caught by ``loop_cap``. The 6.2 pF of the first fix left 0.89 MHz at
       ss.
   * - L6
     - ``make lock`` on a fresh clone failed with "No module named 'scipy'".
     - moderate
     - Every make target depends on a ``venv`` target that builds the environment in
       ``build/``; ``.ci/run`` calls ``make check``.
     - ``make lock`` and ``make check`` on a clean clone with an empty HOME, each ended with exit
       status 0: ``make lock`` on commit 6e1248c (697 s, with only PATH, PDK_ROOT and PDK in the
       environment, so that the system's Python built the environment) and ``make check`` through
       ``.ci/run`` on commit defc3b3 (run E, 2132 s).
   * - L7
     - The corners crossed (ss at -40 C and ff at 125 C, both at 1.71 V) were never run; the ring's
       gain spread at ss -40 C was 5.7, and selmargin picked band and vctrl from a table keyed to
       the rail, so it ran the ring at 1.06 GHz at ff 125 C.
     - moderate
     - selmargin takes band and lock voltage from the corner's own band screen and ring sweep, as
       the loop bench does.
     - ``make crossings`` (``scripts/crossing.py``) runs tune, selmargin and the loop (with its
       detector and pump decks) at both crossings outside the whole run, since they are not
       corners of the locked limits. ff 125 C 1.71 V: every row met (f_high 1012.1 MHz, spread
       2.36, sel margins 329 and 369 ps, lock error 3.05 ps). ss -40 C 1.71 V: band 0 at 0.3 V
       reaches 685.6 MHz and the gain spread is 6.99, so the loop cannot lock there (pending
       ``corners.crossings`` and ``ring.headroom``). The model and offset benches and passives
       against transistors were not run at the crossings.

The loop that locks at every corner (commit 28d3e41) was reviewed again by reading its netlists,
benches, logic and fits, by a clean-clone CI run and by one ring deck at ss_125C_1v71. Findings M1
to M4 and their fixes follow. Figures in the last column are schematic (or, for M4, the RTL around
the plant model) and come from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The ring's rail followed the pin. The regulator made vreg 5/6 of vdd18, so at 1.71 V the
       ring ran from 1.425 V; band 0 at 0.3 V at ss was 712.1 MHz there and 778.6 MHz from 1.5 V.
       A larger ratio would have put ff at 1.658 V and band 7 at 1.2 V near 497 MHz.
     - serious
     - A current-mode bandgap of the kit's pnp devices (1 to 8 emitters, NMOS low-vt amplifier,
       start-up kick and a trickle out of the zero-current state) gives 0.6 V behind an 80 kHz
       filter, and the 0.4 divider sets vreg to 1.5 V. The pass is three 1000/0.35 devices for
       5 mA in the 210 mV dropout at 1.71 V, with 2.35 nF on vreg and a 3.7 pF Miller capacitor.
       The corners' vring is 1.455, 1.5 and 1.545 V (rows ``vreg_low`` and ``vreg_high``).
     - ``ldo`` and ``ldo_pm`` at every corner and at both crossings (single ``signoff sim`` runs
       while designing): vreg 1.493 to 1.512 V over 0.5 to 5 mA and the 20 MHz tone, rejection
       34.3 to 40.5 dB, phase margin 51.2 to 68.1 degrees at 0.5 mA and 79.4 to 85.1 at 5 mA. The
       fault ``miller_cap_slip`` is drawn against the new cell. Figures of the whole run are in
       the README.
   * - M2
     - Fixed sense loads on every ring node (an idle sampler and a copy of the counter's start
       gates) cost 4.4 % of band 0 at ss (712.1 against 743.2 MHz without them), so the delay cell
       had to give the last 3 to 4 % of the 800 MHz that extraction needs.
     - serious
     - The seven idle samplers and six of the seven start-gate copies are gone. The differential
       sampler loads out4_n and out4_p alike, the counter's start input (out1_p) is at minimum
       size and out1_n carries its one copy. Three re-sized delay cells reached 800 MHz but not a
       gain spread within 4 at ss -40 C 1.71 V, or broke the band plan at ff, so the cell is
       unchanged (Design failures, 'Delay cell re-sized for headroom').
     - ``tune`` at every corner and both crossings (single runs while designing): band 0 at 0.3 V
       758.4 MHz at ss 125 C and 761.1 MHz at ss -40 C 1.71 V, gain spread 6.47 at ss -40 C, and
       band 7 at 1.2 V 545.2 MHz at ff 125 C 1.71 V. Still open (pending ``ring.headroom`` and
       ``corners.crossings``). ``selmargin`` and ``loop`` ran again at every corner (README).
   * - M3
     - The offset bench ran far from lock. Band and vctrl were keyed to the rail (ss band 0 at
       0.875 V, a 524 MHz ring, against lock in band 0 at 0.32 V), so the edges were a third slower
       than in lock and the pump sat 0.55 V from its working point.
     - serious
     - The offset bench is a command bench that takes band and lock voltage from each sample's band
       screen and ring sweep at N = 7, as the loop's band search finds them, and prints them. The
       sampler is differential (refp with fbn against refn with fbp), clocked by one
       high-threshold inverter on refn, so it nulls the crossing that the mux switches on. The
       trim search takes one run a code where the votes so far settle the vote at the lock
       (9 to 12 runs a sample, against about 17).
     - ``offset``, 12 mismatch samples at every corner, in run E (README): worst trimmed offset
       10.8, 9.5 and 8.8 ps at tt, ss and ff, and three sigma of the untrimmed share within -0.89
       and 0.87 at every corner. ``offset_n5``: ``doc/offset.rst``.
   * - M4
     - The trim dithered in lock. 28 of 32 equal votes moved it one code, a rule set for 3 ps rms
       of jitter, while the fits give 0.71 to 1.04 ps per edge. With the null halfway between two
       codes the ``trim_hold`` case (ss fit, 10,000 cycles after lock) counted 156 trim moves on
       the earlier logic, a square wave of static phase inside the loop bandwidth.
     - moderate
     - Hysteresis in mdll_ctrl. A move met within two windows by a window back is undone and the
       pair is held. The held move is tried again after 4096 windows, or after a run of 2 to 16
       one-sided windows toward it, so that a drift is still followed. Held windows count toward
       no slip, and the loss-of-lock rules are unchanged.
     - ``logic`` bench: ``trim_hold`` (6 moves in 10,000 cycles against at most 8, printed as
       ``logic.trim_moves`` and held by the row ``trim_hold``), ``hold_retry_after_wait`` (the
       held move retried 4097 windows later), ``drift_after_hold`` (a drift toward the held move
       at 0.94 and 3.75 ps/us followed to trim 31 within 2 codes, then lost) and
       ``drift_loses_lock``.

Lesser findings were fixed in the plan without a run of their own: power restated at the vdd18
pin, a CPU budget for each bench, at least 200 pF on vreg, the detector and sampler placed on vreg
with level shifters at the pump and logic, a note that the always-on loads carry the gain at high
vctrl, and injmux switching both input pairs of stage one so that injection is complete. The review of
the corner loop added two lesser findings: the crossing script wrote the kit's corner headers
itself, so ``make crossings`` now runs ``signoff sim`` with ``--at temp=...`` and ``--at vdd=...``
on the ss and ff corners; and ``benches/loop.py`` held two benches and every deck builder, so the
model bench is now ``benches/model.py`` and the analog-top decks and the characterisation that
both use are in ``milregmdll/top.py``.

The drawn delay line (commit 8a97333) was reviewed by a clean-clone ``.ci/run`` with an empty
HOME, its run folders and the bench CPU table, by one-ring decks and by a ``.noise`` deck of the
regulator. Findings D1 to D6 follow. D1, D2 and D5 were mended with the range-over-temperature
repairs. Run I is the project's CI
(``.ci/run``) on the submission of commit 95f7442: 1414 s and 155.8 CPU minutes of ngspice, exit
status 2 only because ``sel_injected`` was met under its pending row. Run K is the whole run
of the drawn delay line before the repairs; run L (``.ci/run`` on a clean clone of commit 483c286,
2238 s and 257.5 CPU minutes) is the one the README names.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The tune bench's ten rings shared one rail behind 0.5 ohm and read 2 to 4 % slow at ff
       (vreg about 21 mV low), so band 7 at 1.2 V read 489.7 MHz at ff_n40C_1v89 and met
       ``range_low``, where the ring on its own rail runs at 510.3 MHz; the cold start at N = 5
       fails there for lack of range, not at the pump's compliance.
     - serious
     - Every ring of a bench on its own rail with the regulator's output capacitance, each rail
       printed (``milregmdll/ringdeck.py``, used by tune, ends, the model's and offset's operating
       points), and the band plan redone from the corrected curves (D2).
     - ``tune`` at every corner: band 7 at 1.2 V 259.4, 216.0 and 335.7 MHz at tt, ss and ff, ``range_low``
       met (run L); the failure record corrected (Design failures, 'Rings on one rail read
       slow').
   * - D2
     - The range's low end does not hold over temperature: at ff 125 C 1.71 V band 7 at 1.2 V runs
       at 655.7 MHz, and the bank sets only 1.34 of range at tt.
     - serious
     - A new band plan drawn and extracted: a standard-vt crossing tail that flattens the curve
       within a band to about 2.0, low-vt loads of 16/0.35, and a bank of 3.2 um units (ratio
       1.75 to 1.99 at tt); three earlier attempts (standard-vt or long loads, a larger bank
       alone) are in Design failures, 'Range low end moves with temperature'. The ``ends`` bench
       runs band 7 at 1.2 V and band 0 at 0.3 V, each ring on its own rail, at -40 and 125 C and
       1.71 V on every corner; own rows ``lock_point_low`` and ``lock_point_high`` hold the lock
       points of N = 5, 6 and 7 in the chosen band within 0.4 to 1.1 V.
     - ``ends`` at six conditions (run L): ``f_low_mhz`` 129.9 to 452.5 MHz (ss -40 C to ff 125 C), ``f_high_mhz`` 777.3 to 1385.9 MHz
       (ss 125 C to ff -40 C);
       ``model.vlock_min_v`` and ``vlock_max_v`` 0.570 to 0.878 V (run L); ``tune`` gain spread
       3.282, 3.352 and 3.075 at tt, ss and ff (run L); ``make crossings`` on commit 0afc21d: gain spread 6.045 at ss -40 C and 4.934 at
       ff 125 C, missed (pending ``corners.crossings``).
   * - D3
     - ``offset_trimmed`` failed on its mean, not on a tail: the sampler's null averaged -7.8, -5.9
       and -6.8 ps at tt, ss and ff (sigma 4.4 to 4.7 ps over 12 samples), every sample's trim
       ended 0.2 to 5 ps early of it, and three samples exceeded 15 ps. The bench's feedback node,
       a second refbuf's output, was itself no ring node's edge, so it understated the null.
     - serious
     - The search and ``rtl/mdll_ctrl.sv`` keep the code of the final pair nearer the null
       (``nearer_code`` cases fail on the old rule). The offset deck's feedback node is stage four
       of the delay line, its mux replaying out3 and out2 of a ring at the sample's lock point,
       so it carries a ring node's edge into a ring node's loads; there the null was -16.8 ps at
       tt (design run on a draft of that deck, no mismatch). The sampler's tail clock is a low-vt pfet whose gate load on refp and refn (and its
       dummy's) slows the reference edge and whose earlier trip moves the decision, sized so that
       the null sits at zero skew at every corner. This balances the edge-shape difference, it
       does not remove it; chopping, seven sampler topologies and a refbuf of ring stages did not
       (Design failures, 'Sampler null from the edge shapes of its two pairs').
     - ``offset``, 12 samples at every corner: null mean -1.10, -2.55 and -1.50 ps (sigma 5.88,
       6.65, 5.03), worst trimmed 9.25, 13.97 and 8.19 ps (run K); ``make offset-n5``
       (``doc/offset.rst``); logic ``nearer_code``. On the band plan's cells (run L) the null
       is -0.92, -3.17 and -7.24 ps on average (sigma 6.76, 8.13, 7.13) and the worst trimmed
       13.12, 21.92 and 17.44 ps: ``offset_trimmed`` is pending again after three attempts (Design
       failures, 'Sampler null still sets the trimmed offset on the band plan').
   * - D4
     - The offset bench cost 217 CPU-minutes of the run's 446: every sample found the same
       operating point on the whole analog top, then made about ten transient runs; one sample
       reached the 10-minute time-out in run G.
     - serious for CI
     - Operating point from rings alone (band screen and a sweep of two to six vctrl points, each
       ring on its own rail); trains of reference cycles, one feedback placement a cycle and one
       code a train; the trim from the pump's charge at the sampler's null, which is linear in the
       code; the null from the votes of one train bracketing it (``doc/offset.rst``). Every sample
       keeps its own mismatch through refbuf, tap buffers, detector, pump and sampler.
     - Bench CPU table: offset 53.0 CPU-minutes for 36 samples in run I (1.0 to 2.0 a sample), the
       whole run 155.8 CPU-minutes and 1414 s on eight cores. With D3's replayed feedback stage,
       run K (README): offset 68.9, above its 60 (pending ``offset.cpu``), the whole run 172.7
       CPU-minutes and 1553 s. On the band plan's cells, run L: offset 94.3, the whole run 257.5
       CPU-minutes and 2238 s, above the 180 (pending ``ci.cpu``).
   * - D5
     - The period spread at ss rose to 26.3 ps on the drawn cells, 12 % from its limit, with a
       fixed pattern by position in the window: at ss sel opens after the secondary reference's
       edge.
     - serious
     - The counter is clocked from ph0 and sel is opened by ph3 and closed by ph7, a tap earlier,
       with the counter's clock gates copied on reftap and the offset and injection decks' tap
       loads moved with them; the enable pull-up and pull-down resized for the earlier tap (Design
       failures, 'Sel window after the secondary reference at ss' and 'Stray sel pulse from a wider
       enable pull-up'). The loop bench prints ``period_pattern_ps``, and its ``step_agreement``
       takes the model's offset from the block benches' trimmed pump residual.
     - ``selmargin`` at every corner (run L): ``sel_open`` 472.5, 361.0 and 530.2 ps, ``sel_injected`` 0;
       ``loop``: ``period_spread_ps`` 11.99, 10.99 and 19.49 ps, ``period_pattern_ps`` 6.05, 5.08 and 9.19 ps (run L);
       ``make crossings`` on commit 0afc21d: ``sel_open`` 168.5 and 542.8 ps, no window
       uninjected; at N = 5 and 6 the period spread at ff misses (pending
       ``loop_n.period_spread``).
   * - D6
     - The random-jitter estimate left out the regulator, whose cell gave 1231 to 1273 µV rms on
       vreg (10 kHz to 50 MHz), 94 % from the error amplifier's nmos mirror magnified by the
       input pair's 40 kohm degeneration: 4.4 to 6.2 ps rms through the ring's rail sensitivity.
     - serious
     - A low-noise error amplifier (undegenerated low-vt input pair, long degenerated mirror),
       reference filter and divider in res_high_po, a filtered bias, a pass for 10 mA and a
       start-up gear (Design failures, 'Regulator noise ten times its budget' and 'Regulator
       start-up slowed by the quiet loop'); own row ``ldo_noise`` at most 150 µV at 10 mA; the
       estimate carries the regulator's part from ``.noise`` of the regulator and the ring's
       measured rail sensitivity (``doc/noise.rst``).
     - ``ldo_noise`` at every corner: 98.9, 108.1 and 91.0 µV (run K, schematic); model at
       ss: ``rj_rms_ps`` 0.565 ps, 0.419 ps of it from the regulator (run K; an estimate).

Later findings, from runs on transistors:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The ring powers up latched in common mode; the start skipped align, so the band search
       counted a stopped ring.
     - serious
     - The start passes stop's align pulse.
     - ``cold_start`` at every corner and crossing; logic bench.
   * - C2
     - After a short power-down the regulator's start-up bypass opened before vref recovered, so
       vreg stayed low for tens of microseconds.
     - moderate
     - The bypass delay empties while en is low.
     - ``ldo_rearm`` and ``ldo_rearm_short`` at every corner and crossing.
   * - C3
     - At N = 5 on fast devices at 125 C the loop bandwidth reaches 8 MHz at 1.71 V and exceeds
       it at 1.89 V.
     - serious
     - None yet.
     - Pending ``corners.crossings``; the model bench is not run at the crossings.
