Control logic
=============

``mdll_ctrl`` (``rtl/``) starts the analog top, picks the band, acquires frequency, realigns the ring,
trims the pump offset and watches lock. It runs on the reference clock; only a 9-bit Gray counter
runs on div, and its value reaches the reference domain through two-flop synchronisers. ``early``
passes two flops as well. Every flop has an asynchronous reset from ``rst_n``, released through a
two-flop reset synchroniser in each clock domain.

Files: ``rtl/mdll_ctrl.sv`` (registers, sequencer), ``rtl/mdll_cdc.sv`` (synchronisers, div counter,
Gray decoder), ``rtl/mdll_windows.sv`` (64-cycle count window, 32-vote window). The RTL builds with
``iverilog -g2012`` and with ``yosys -p "read_slang rtl/*.sv; synth -top mdll_ctrl"``; mapped to
sky130_fd_sc_hd (ss_100C_1v60 Liberty, Yosys ``dfflibmap`` and ``abc``, no placement) it takes
about 10,800 um² with 215 flops.

Ports
-----

=========== ===== ===== ===========================================================================
Port        Dir   Width Function
=========== ===== ===== ===========================================================================
ref_clk     in    1     100 MHz reference, clocks everything but the div counter
rst_n       in    1     asynchronous reset, active low
div         in    1     ring divided by N from the analog top; clocks the Gray counter
early       in    1     sampler vote, feedback edge before the reference; synchronised
addr        in    4     register address
wdata       in    8     register write data
we          in    1     write strobe, sampled on the reference edge
rdata       out   8     register read data, registered: the register at addr one edge earlier
en          out   1     bias and regulator enable; 0 in reset, 1 from the third edge after rst_n rises
band        out   3     b2..b0, band code, 0 fastest
trim        out   5     t4..t0, pump trim code, 16 nominal; a higher code adds up current
nsel        out   2     nsel1, nsel0: 00 for N = 5, 01 for 6, 10 for 7
align       out   1     holds sel and the count; high for three whole reference cycles
inj_en      out   1     injection and detector window; moved only while align is high
cp_en       out   1     detector drives the pump; four reference edges after the launch
preset      out   1     vctrl to vmid (0.75 V); 1 in reset
acq_up      out   1     acquisition current up (vctrl rises, the ring slows)
acq_dn      out   1     acquisition current down
lock        out   1     locked
band_err    out   1     acquisition failed in the chosen band and its neighbour
=========== ===== ===== ===========================================================================

Registers
---------

Writes are taken from the third reference edge after ``rst_n`` rises (reset synchroniser).

==== ======== ====== ===== =======================================================================
Addr Name     Bits   Reset Function
==== ======== ====== ===== =======================================================================
0x0  n        [2:0]  5     N, read and write; a write of a value other than 5, 6 or 7 is ignored.
                           A new N restarts the sequence at band search and reaches nsel only
                           once injection is off
0x1  control  [0]    0     hold: park in the hold state (injection and pump off, preset on,
                           count windows back to back); clearing it restarts at band search
\    \        [1]    0     restart: write 1 to restart at band search; reads 0
\    \        [2]    0     clear: write 1 to clear lost and slip; reads 0
0x2  status   [0]    0     lock
\    \        [1]    0     band_err
\    \        [2]    0     lost, sticky: loss of lock (count error or one-sided window at trim 0 or 31)
\    \        [3]    0     slip, sticky: restart after four one-sided windows the same way
\    \        [7:4]  0     state (table below)
0x3  band     [2:0]  0     band code in use
0x4  trim     [4:0]  16    trim code in use
0x5  count    [7:0]  0     div edges in the last 64-cycle window, low byte
0x6  count_hi [0]    0     same, bit 8
0x7  votes    [5:0]  0     early votes in the last 32-vote window
0x8  restarts [7:0]  0     restarts at band search, saturating; the cold start is not one
0x9  windows  [7:0]  0     count windows finished, wrapping
0xa  —        —      0     0xa to 0xf read 0
==== ======== ====== ===== =======================================================================

Sequence
--------

===== ======== =============================================================================== ================
Code  State    Action                                                                          Cycles
===== ======== =============================================================================== ================
0     start    en high, preset on, wait for the regulator and bias, then stop                  200
8     stop     cp_en off; align up, inj_en off, align down, which launches the ring; load N    4
               into nsel
1     band     preset on. Three windows set b2, b1, b0 from the sign of the count error        5 × 72
               against 64 (a count above 64 sets the bit, a slower band). The final code is
               measured, then its neighbour on the side of the error; the nearer is kept
2     acquire  preset off. A window; if the error is at most 1, done. Else acq_up (count       3 + 64 + drive
               high) or acq_dn for one cycle a count, at most 32. A step limit (more than 96      a step
               cycles net) or a count that does not improve with the same sign in two
               successive windows means vctrl is at 0.3 or 1.2 V: the adjacent band in the
               direction of the error is tried once (preset for 16 cycles), then band_err
9     error    band_err, preset on, injection off, until N changes, restart or hold            —
3     align    align up; inj_en up a cycle later; align down on the launching edge             4
4     settle   cp_en four edges after the launch, then 60 cycles for the loop                  64
5     trim     binary search from the top bit: 16 cycles to settle, 32 votes; more than 16     6 × 48
               early votes keeps the bit (an early edge wants a higher code). Then a window
               at the other code of the final pair; the code whose count lies nearer 16 is
               kept, a tie keeps the search's code (below)
6     check    two successive count windows within 1 give lock; two windows above 2 give       ≥ 128
               lost and a restart
7     lock     count window above 2 twice in a row: lost, restart. Vote window of 28 or more   —
               equal votes moves trim one code, but a move met within two windows by one the
               other way ends on the nearer code of the pair, held (below); all 32 equal with
               trim at 31 or 0: lost, restart. Four successive all-equal windows the same way:
               slip, restart (a held window and the window that ends a hold count to no slip)
10    hold     preset on, injection off, windows back to back (bench and test use)             —
===== ======== =============================================================================== ================

Every restart passes through stop, so inj_en falls only under align and the pump is off first.
The start passes through stop too, because the ring powers up latched in common mode (both
outputs of stages one and three near the rail, of two and four low) and does not run while sel is
closed: align holds sel open, stage one follows the reference, and the fall of align launches the
ring before the band search, after every reset. The div counter leaves reset on its second edge,
so the first count window after div starts reads short; the band search waits 8 cycles after
every band change and the windows begin after the start and stop.

Nearer code
-----------

The search clears a bit when 16 or fewer of 32 votes are early, so it ends on the highest code c
whose window was early: with every window settled the null lies between c and c + 1, and c may be
up to a step short of it. (At ss and N = 7 the loop's time constant is about 14 cycles against the
16-cycle wait, and a window after a move of two codes or more can read the code before it; the
nearer_code results below show one. The lock rule then moves the trim as usual.)
After the last bit the logic takes one more window, 16 cycles to settle and 32 votes as for a bit,
at the other code of the pair: c + 1 when the last bit was kept, c when it was cleared (the last
window was then at c + 1). It keeps the code whose early count lies nearer 16 (``VOTE_HALF``), by
the distance \|votes − 16\|.

- With jitter σ the share of early votes at a code d short of the null is about Φ(d/σ), σ a little
  above the per-edge jitter as the loop carries part of each error over. The fits give 0.57 to
  0.79 ps a cycle against the 3.75 ps step (0.71 to 1.04 ps in the fits before those of commit
  375adaa), so within about 2σ of the null the
  count is an analog measure of the distance, and of two neighbours the one whose count lies nearer
  16 is the nearer code.
- Both windows one-sided (32 and 0) put the null more than about 2σ from both codes, near midway,
  where either code is within about half a step (3.75 ps − 2σ = 2.2 to 2.6 ps).
- A tie keeps the search's code c. Equal distances say that neither code is measurably nearer, so
  either is within about half a step; keeping c means the extra window changes the result only on
  evidence. Without jitter both windows are one-sided and tie, so the cases without noise trim as
  before, within a step.
- When the last window is early at c = 31 there is no code above it, and no extra window.

In lock the hold keeps the nearer code of a pair by the same measure (below).

Trim hold in lock
-----------------

With the null (the code at which the pump's offset is zero) between two codes and the jitter of
the fits (0.57 to 0.79 ps a cycle against a 3.75 ps step), a vote window at either code is one-sided
toward the other, so the plain rule moves the code every other window: a square wave of static
phase at clk_out. The hold stops it and still follows a drift.

- A move is met when one of the two windows after it would move the code the other way (28 or
  more votes back; the first window after a move is partly the loop settling, whose time constant
  is about 14 cycles at ss and N = 7). The window that made the move and the window back are one
  window at each code of the pair: the code whose count lies nearer 16 is kept and held, so
  windows that would move it to the other code do not move it. A tie returns to the code before
  the move, as the hold did before the nearer code: the counts then say nothing, and the
  hysteresis stays as it was.
- The held move (to the other code of the pair) is tried again after 4096 held windows (about
  1.3 ms), or at once after a run of successive one-sided windows (all 32 or all 0) toward it. The
  run (release run, below) is 2 windows while the hold is young, 10 once it has stood 16 windows or
  a retry of the pair has been met by a window back, then 16 and 32 after each further retry so
  met. A move that stands two windows, or any move away from the held pair, sets it back to 2.
- A window that would move the code away from the held pair moves it, and the hold ends.
- The loss-of-lock rules stand: count error above 2 twice, a one-sided window at trim 0 or 31. The
  slip rule counts the all-equal windows of the trim following; a held window and the window that
  ends a hold count to no slip, as the trim was held there, not behind.

Release run
~~~~~~~~~~~

=============================================== ===== ==============================================
Level (``release_level``)                       Run   Entered
=============================================== ===== ==============================================
0                                               2     a new hold, not from a retry
1                                               10    a hold at level 0 that has stood 16 windows
                                                      (``HOLD_YOUNG``), or a retry met by a window back
                                                      at level 0
2                                               16    a retry met by a window back at level 1
3                                               32    the same at level 2 or 3
=============================================== ===== ==============================================

- Only the held code's windows speak while the trim is held. At a midway null each is one-sided
  toward the held move with probability p, 0.27 at ss and 0.76 at ff (held windows of seeds 1 to 12
  in scratch runs of the bench's harness on commit c239989), and a run of r such windows comes
  about once in (1 − p^r)/((1 − p)·p^r) windows: at ss once in 17 windows for r = 2, 260 for r = 4
  and 7·10^5 for r = 10; at ff once in 61 windows for r = 10, 330 for r = 16 and 2.7·10^4 for
  r = 32. With the fits of commit 375adaa p is 0.72 at ss, 0.93 at tt and 0.96 at ff (Fits of
  commit 375adaa, below): at ss a run of 10 comes once in 92 windows, 16 once in 680.
- A young hold (fewer than 16 windows) may be one made by noise while the trim follows a drift, so
  it leaves after 2 windows. A hold that has stood 16 windows is taken for a null near midway: a run
  of 10 at ss comes less than once in 4096 windows, so the hold stands until the wait, and a drift
  of 0.94 ps/us is still followed within 2 codes (results below). With the fits of commit 375adaa
  it comes once in about 92 windows, and the drift cases fail (Fits of commit 375adaa, below).
- The run that the hold has when a drift begins sets the lag: half a code at the start, plus the
  drift until the held code's windows are one-sided (the null about a code from it), plus the
  drift over the run. At 0.94 ps/us (0.08 codes a window) and a run of 10 this is about 1.7 codes.
  At 3.75 ps/us (0.32 codes a window) the drift leaves three or four one-sided windows before the
  lag passes 2 codes, and a run that short comes at a midway null about once in 70 to 260 windows
  at ss: no run holds such a null through 1500 cycles (47 windows) and keeps this drift within 2
  codes at most seeds (results below).

Registers of the rule, none in the register block: ``held`` (1), the barred direction ``held_up``
(1), the direction of the last move ``move_up`` (1), ``retry`` (1, the last move was a held move
tried again), ``since_move`` (2, windows since the last move, 2 for none recent),
``release_level`` (2, the release run's level), ``toward_run`` (6, successive one-sided windows
toward the held move), ``hold_wait`` (12, held windows; its count also marks a young hold) and
``pair_distance`` (5, \|votes − 16\| of the window at the code before the last move): 31 flops.
The search's pair window uses ``move_up`` and ``pair_distance`` too, and ``phase`` 1 marks it. A
generic Yosys synthesis (``yosys -p "read_slang rtl/*.sv; synth -top mdll_ctrl; stat"``, no
Liberty) counts 248 flops and 1648 cells (247 and 1643 before the start passed stop's align
pulse), against 245 and 1619 before the release run (commit
c239989), 240 and 1504 before the nearer code and 216 and 1366 before the hold; the mapped area
above was not made again.

Plant model
-----------

``milregmdll.plant.Plant`` is the analog top as the logic sees it, one reference edge at a time,
built on ``milregmdll.model.Ring``. At edge k it takes the logic's outputs for the coming cycle and
returns the cycle's div edges and the sampler vote.

- The ring's Nth edge after the last injection, launch or count wrap is the feedback edge. sel is
  open a quarter ring period either side of it. With inj_en on and the reference edge inside sel,
  the reference replaces the edge, the ring restarts from it, and with cp_en the pump moves
  vctrl by −I_cp·(τ + offset − (trim − 16)·3.75 ps)/C, τ being the feedback edge less the
  reference edge. A reference edge outside sel is dropped: no injection, no pump.
- The sampler vote is the feedback node's level at the reference edge: high for the half ring
  period after a ring edge, so τ < 0 on an injected edge, and a walking pattern on a free ring.
- align stops the ring at the low half of the cycle in which it rises; the edge at which it falls
  launches ring and count, the first div edge N ring periods later.
- preset sets vctrl to 0.75 V; acq_up and acq_dn move it ±I_cp/32 · 10 ns / C (14.06 mV at 90 uA and
  2 pF) a cycle; vctrl is held within 0.3 to 1.2 V.
- The ring powers up stopped, as the analog top does on transistors (``coldstart`` bench), and
  runs from the first fall of align after the regulator settle time; en low stops it again until
  the next align. div follows each feedback edge by 2 ns.
- With noise on, each feedback edge gets Gaussian jitter of the fit's rms value from a fixed seed.
- For the bench, the offset can drift linearly and the ring frequency can step from a given time.
- It counts protocol faults: inj_en moved without align, pump without injection, pump with preset
  or acquisition, N moved with injection on, reference edges dropped with injection on.

Fit file
--------

JSON, read by ``milregmdll.plant.load_fit``. Missing or malformed fields fail.

=========== ========= ===================================================================================
Key         Unit      Meaning
=========== ========= ===================================================================================
bands       —         list of 8 objects, band 0 first, each {"vctrl": [V], "frequency": [Hz]}; frequency
                      falls as vctrl rises; the table spans at least 0.3 to 1.2 V
i_cp        A         pump current
c           F         loop capacitor
offset      s         static offset at trim 16, as ``model.LoopParams.offset``
settle      s         regulator and bias settle time after en; an align that falls before it
                      launches no ring
jitter      s rms     optional, per reference cycle, default 3 ps
i_acq_up    A         optional, acquisition current up; else i_acq, else 3 i_cp / 32
i_acq_dn    A         optional, acquisition current down; else i_acq, else 3 i_cp / 32
corner      —         optional, corner name
synthetic   —         optional, true for a fit that no simulation made
=========== ========= ===================================================================================

``tests/cases/logic_fit_tt.json``, ``logic_fit_ss.json`` and ``logic_fit_ff.json`` are the model
bench's fits (delay line extracted, capacitance only; other cells schematic), written by
``scripts/save_fits.py`` from single ``signoff sim`` runs of the model bench at each corner on
commit 375adaa (the band plan's delay cell and bank, the circuits of commit 0afc21d); each file's
note names its source.
They carry the 4.6 pF capacitor as the filter bench measures it at each corner (4.59, 5.15 and
4.05 pF) and both acquisition currents. ``tests/cases/logic_fit_weak_acquisition.json`` is
synthetic (the first synthetic typical curve with 12.4 pF), for a unit test that a weak
acquisition still locks.

Bench
-----

``python3 benches/logic.py`` builds the RTL with Icarus through cocotb's Python runner
(``cocotb_tools.runner``), runs the cases of ``benches/logic/test_logic.py`` around the plant, then
the reset test ``benches/logic/reset_tb.sv`` in Icarus alone. Builds go under ``$SIGNOFF_DIR/logic``,
else ``build/logic``. It prints ``failures``, ``cases`` (the cocotb cases plus the reset test) and
``unknown_outputs`` (output bits seen x or z at any checked edge from reset on), ``listed_misses``
and ``trim_moves``
(trim moves of the trim_hold case, which writes it to a figures file; no line when that case did not
lock, whose failure is counted), and exits 2 if the simulator, cocotb, a results file or the figures
file is missing or unreadable. ``lock_time_us(fit_file, n)`` in the same file runs the cold-start
case with a fit and returns the time from reset to lock.

A case that fails and stays in is a listed miss: ``LISTED_MISSES`` in ``benches/logic.py`` names
it with its reason, the bench prints it as ``listed miss: NAME: REASON`` and counts it in
``listed_misses``, not in ``failures``, and ``signoff/pending`` holds it
(``logic.listed_misses``). A listed case that passes, or that does not run, counts as a failure,
so the list cannot outlive its miss or hide a case that was dropped.

.. list-table:: Listed misses
   :header-rows: 1

   * - Case
     - Why it fails
   * - drift_after_hold/rate=1.0 (3.75 ps/us)
     - after a hold at a midway null the ss fit's held windows show the drift too late to follow
       within 2 codes: 2.50 codes behind (Results, 'Launch in the start', and Design failures, 'Drift
       after a hold too fast to follow')
   * - drift_after_hold_seeds
     - with the fits' jitter (0.79 ps at ss) the held code's windows at a midway null are
       one-sided by chance, so at seeds 1 and 5 of the six the release run of 10 comes before the
       drift and the hold is not kept for its 1500 cycles (Design failures, 'Drift after a hold with
       the lower jitter of the band plan')
   * - nearer_code/corner=tt/thirds=2
     - with the tt fit's jitter (0.61 ps) both windows of the final pair are one-sided (32 and 0
       early votes), and the tie keeps the search's code 21 where 22 is nearer; 4 of 12 noise seeds
       tie (Results, 'Launch in the start')

Every cold start checks: lock within 20 us; the band kept by the search against the search rule on
the plant's counts at vmid; the ring within 0.2 % of N·100 MHz in lock; the mean phase error of the
last 32 cycles within a trim step; no protocol fault; no reference dropped with injection on; cp_en
four cycles after the launch; the pump never at the compliance; the ring running in every cycle of
the band search.

========================== ===========================================================================
Case                       Checks
========================== ===========================================================================
lock (9)                   N = 5, 6, 7 with the tt, ss and ff fits; lock held 300 cycles
band_unreachable           ring ×0.3 at N = 5 and ×3 at N = 7: band_err, vctrl driven to a compliance end,
                           injection, pump and lock never on, band_err held 500 cycles
acquisition_neighbour      band 3 made narrow (625 to 645 MHz) at N = 6: search keeps 3, acquisition
                           fails in it and locks in band 4
start_phases               tt, N = 6, ring phase at align 0, 1/16 .. 15/16 of a div period: all lock clean
div_at_reference           hold, div at 100 MHz at 16 phases: 64 in every window
div_off_reference (3)      hold, div at 84, 116 and 300 MHz: within 1 of 53.76, 74.24, 192 a window, and
                           the sum of six windows within 1
lock_held_with_noise (2)   ss and ff at N = 7, the fit's jitter, offset 20.625 ps (half a trim step from a
                           code): lock, lost and slip clean for 10,000 cycles
trim_hold                  ss at N = 7, the fit's jitter, null halfway between codes 21 and 22: at most 8
                           trim moves in 10,000 cycles after lock (a dithering trim makes about 150),
                           lock, lost and slip clean; writes the figure trim_moves
hold_retry_after_wait      the same for 151,072 cycles: one hold longer than 65,536 cycles, ended after 4096
                           to 4100 windows by the held move, tried again
drift_after_hold (2)       the same, 3000 cycles in lock (the trim held for the last 1500), then the offset
                           drifts toward the held move at 0.94 and 3.75 ps/us: trim reaches the end of its
                           reach no more than 2 codes behind the null, lost set (not slip), restart
drift_after_hold_seeds     the same at 0.94 ps/us with noise seeds 1 to 6 in turn: in each the trim is held
                           for the 1500 cycles before the drift, then follows it as above
drift_loses_lock           tt, N = 7, offset drifting 3.75 ps/us after lock: trim reaches 31, lost set,
                           restart at band search
fast_drift_restarts        the same at 37.5 ps/us: slip set before trim reaches 31, restart
frequency_step_loses_lock  tt, N = 7, ring 10 % fast from a cycle in lock: references dropped, lost
                           set from the count (not slip), restart, relock at 700 MHz
nearer_code (4)            tt and ss at N = 7, the fit's jitter, null a third and two thirds of a step above
                           code 21: the search ends on the nearer code (21, 22) and the trim is there for at
                           least 90 % of 3000 cycles in lock; lock, lost and slip clean
reset_relaunches           tt, lock at N = 7, rst_n low for 4 cycles: the ring stops with en and stays
                           stopped through the start wait, then runs through the band search; relock
                           at 700 MHz
n_change_restarts          tt, lock at N = 6, N written to 7: band search within 10 cycles, lock at
                           700 MHz, restart count up by one
reset test                 Icarus: 4,000 cycles with register traffic and a second reset; any x or z on
                           an output bit from the first checked edge in reset on counts
========================== ===========================================================================

Results
-------

The logic bench in run D (``.ci/run`` on a clean clone of commit 336658b), RTL logic around
the plant model with the model bench's fits: failures = 0, cases = 23, unknown_outputs = 0, about
25 CPU-seconds. A single ``signoff sim`` run of the same state before it printed the same lines.

====== ======= ==== ===== ======= ============
Fit    N       Band Trim  vctrl   Lock time
====== ======= ==== ===== ======= ============
tt     5       6    17    0.742 V 10.90 us
tt     6       3    17    0.743 V 10.90 us
tt     7       1    17    0.730 V 10.90 us
ss     5       2    15    0.696 V 11.62 us
ss     6       0    15    0.671 V 10.89 us
ss     7       0    15    0.321 V 12.47 us
ff     5       7    15    1.034 V 11.85 us
ff     6       7    15    0.867 V 12.39 us
ff     7       7    15    0.726 V 10.90 us
====== ======= ==== ===== ======= ============

Band, trim and vctrl are read 300 cycles after lock. The neighbour case locks in 17.75 us, over
the 16.1 us budget and under the 20 us limit. With noise the trim dithers between 21 and 22 (156 moves at ss
and 157 at ff in 10,000 cycles) and lock holds. The slow drift lost lock 1506 cycles after it
began, with trim at 31; the fast one slipped after 130 cycles with trim at 19. The frequency step
lost lock from the count 127 cycles after the step, and the loop relocked in band 2 in 8.19 us.

``tests/faults/band_sign.patch`` sets the band bits from the wrong sign; with it the bench gives
failures = 17 of 23 cases in the fault run of run D, with
the model bench's fits: every case that needs a lock fails (band_err or a band the search rule
would not keep); the four div counts, band_unreachable and the reset test pass.

With the trim hold, a single ``signoff sim`` run of the logic bench while designing and run E of
the README (RTL logic around the plant model, the model bench's fits of run D) each gave
failures = 0, cases = 27, unknown_outputs = 0, trim_moves = 6. Bands, vctrl and lock times of the lock cases are
those of the table; the trim 300 cycles after lock is 16 at tt and 14 at ss, where the table's 17
and 15 were one side of a dither. Without jitter the hold keeps the code from before the first
move, which may be the farther of the two, so the static phase error is within a step, as before,
but steady. With noise and a half-step residual the trim makes 6 moves at ss and 10 at ff in
10,000 cycles; the trim_hold case run once on the RTL before the hold counted 156 moves and
failed. Over 151,072 cycles at ss the trim moved 8 times, the held move tried again 131,104 cycles
(4097 windows) after the hold began. After a hold, a drift toward the held move of 0.94 ps/us lost
lock 4073 cycles after it began, with trim at 31 and the trim at most 0.96 codes behind the null
(0.92 on the RTL before the hold); at 3.75 ps/us after 1065 cycles, at most 1.86 codes behind
(1.66 before). The slow drift,
the fast drift and the frequency step gave 1506, 130 and 127 cycles as before. The band_sign patch,
made again for the new file, gave failures = 21 of 27 in a run of the bench on a patched copy
(not signoff's fault run): the same cases fail and pass as in run D, with the four new ones among
the failures.

Nearer code: the logic bench in a single ``signoff sim signoff/milregmdll.toml logic`` run on
commit fdd48d9 (RTL logic around the plant model, the model bench's fits) gave failures = 1,
cases = 31, unknown_outputs = 0, trim_moves = 4; the same command on commit c9e3567, before the
change, gave failures = 0, cases = 27, unknown_outputs = 0, trim_moves = 6. The failure is
drift_after_hold at 3.75 ps/us, a listed miss (below).

====== ==== ==== ========================== ============ ===========
Fit    N    Band Trim, null at code         Lock before  Lock after
====== ==== ==== ========================== ============ ===========
tt     5    6    16, 16.35                  10.90 us     11.40 us
tt     6    3    16, 16.35                  10.90 us     11.40 us
tt     7    1    16, 16.35                  10.90 us     11.40 us
ss     5    2    14, 14.66                  11.62 us     12.12 us
ss     6    0    14, 14.66                  10.89 us     11.39 us
ss     7    0    14, 14.66                  12.47 us     12.97 us
ff     5    7    15, 15.89                  11.85 us     12.35 us
ff     6    7    15, 15.89                  12.39 us     12.89 us
ff     7    7    15, 15.89                  10.90 us     11.40 us
====== ==== ==== ========================== ============ ===========

Lock times are the lock cases of the two runs, and ``lock_time_us`` on the same fits gave the same
figures; the worst N goes from 10.90, 12.47 and 12.39 us to 11.40, 12.97 and 12.89 us at tt, ss and
ff. The pair window adds 50 reference cycles to every cold start. The neighbour case locks in
18.25 us (17.75 before), over the 16.1 us budget and under the 20 us limit; the relock after the
frequency step takes 8.69 us (8.19). These cases have no jitter, so the pair window ties and the
trim is the search's code as before: at ss and ff the farther of the pair, within a step.

- nearer_code: on fdd48d9 the four cases pass; the search ends on 21 and 22 and the trim is there
  for 2936 of 3000 cycles in lock. On a copy of the tree with the RTL before the change and this
  bench's cases, tt with the null two thirds above 21 fails: the search ended on 21 (the lock
  then moved to 22 and held it for 2903 cycles); the other three pass, the ss one because the
  search's fourth window, at 22, was still settling from 20 and read 17 votes early (the new
  RTL's pair window at 22, settled, read 3). Ten seeds at tt, ss and ff and both placements
  (scratch runs with the bench's harness, not bench cases): the search ended on the nearer code
  in 60 of 60 (31 of 60 before, 1 of 30 with the null two thirds above), and the trim was at the
  nearer code for 90 % of 3000 cycles in lock in 58 of 60 (42 of 60 before); the two misses are
  ff, at 83 %.
- trim_hold and lock_held_with_noise: 4 moves at ss and 11 at ff in 10,000 cycles (6 and 10
  before). Twelve seeds (scratch runs): 2 to 5 at ss (4 to 6 before), 7 to 14 at ff (8 to 14).
- hold_retry_after_wait: 6 moves in 151,072 cycles; the held move tried again 131,168 cycles
  (4099 windows) after the hold began.
- The hold now keeps 22 with the null at 21.5 in the drift cases (21 before), so the drift toward
  the held move runs down over 22 codes. At 0.94 ps/us lock was lost 8841 cycles after the drift
  began, with trim at 0 and at most 1.12 codes behind the null.
- Miss: at 3.75 ps/us the trim fell 2.18 codes behind the null, over the case's 2. The hold was
  at release level 1 when the drift began (a retry met by a window back in the 3000 cycles
  before), so the held move waited for four all-0 windows, and the first two windows of the drift
  were not all 0: the trim stood for 168 cycles of the drift, 1.68 codes, after a half-code
  start. The release rule is
  unchanged; twelve seeds (scratch runs) give the largest lag as 1.86 to 3.46 codes on the RTL
  before (over 2 in 8, the bench's seed 1.86) and 1.22 to 3.46 after (over 2 in 9), so the case
  met its limit before by its seed. The fix belongs to the release rule and is not made here.
- The slow drift, the fast drift and the frequency step gave 1570, 130 and 127 cycles.

The band_sign patch, made again for the hunk's new line, applies (``git apply --check``) to a clean
copy of fdd48d9; ``python3 benches/logic.py`` on a patched copy (a temporary worktree, not
signoff's fault run) gave failures = 25 of 31: the 21 of before and the four nearer_code cases.
The four div counts, band_unreachable and the reset test pass.

Release run: a single ``signoff sim signoff/milregmdll.toml logic --out build/logic_sim`` run on
commit 6b387f3 (RTL logic around the plant model, the model bench's fits) gave failures = 1,
cases = 32, unknown_outputs = 0, trim_moves = 3. The failure is drift_after_hold at 3.75 ps/us,
a listed miss (below); the same command on commit 497c623, which lists it, gave failures = 0,
listed_misses = 1, cases = 32, unknown_outputs = 0, trim_moves = 3. Lock times and the trims of the lock cases are those of the nearer-code
table above (worst 11.40, 12.97 and 12.89 us at tt, ss and ff); the neighbour case locks in
18.25 us, the relock after the frequency step takes 8.69 us and after the change of N 9.45 us.

- trim_hold: 3 moves (4 on c239989). lock_held_with_noise: 3 at ss and 7 at ff (4 and 11).
- hold_retry_after_wait: 4 moves in 151,072 cycles; the held move tried again 131,168 cycles
  (4099 windows) after the hold began.
- drift_after_hold at 0.94 ps/us: lost 8841 cycles after the drift began, trim at 0, at most 1.40
  codes behind the null (1.12 on c239989). drift_after_hold_seeds: seeds 1 to 6 lost lock at the
  end of reach, at most 1.32 to 1.64 codes behind; on a copy of the tree with the RTL of c239989
  the case fails, the trim moving in the 1500 cycles before the drift at seeds 4 and 6.
- Miss: drift_after_hold at 3.75 ps/us. The hold had stood more than 16 windows, so the held move
  waited for 10 all-0 windows (the third to the twelfth of the drift): the trim stood for 360
  cycles of the drift and fell 4.10 codes behind, and the catch-up made four one-sided windows in
  a row, a slip and a restart with the trim at 18.
  On c239989 the same case missed by 2.18 codes and met its limit at 3 of 12 seeds (below); no
  run holds a midway null through 1500 cycles and keeps this drift within 2 codes (Release run,
  above). Meeting it needs a change of the case (its rate, its limit or its midway start), not of
  the rule.
- The slow drift, the fast drift and the frequency step gave 1570, 130 and 127 cycles.

Scratch runs of the bench's harness with the cases' checks (``build/sweep``, not bench cases),
seeds 1 to 12, the same cases before (c239989) and after (6b387f3). A drift case fails when its
trim moved in the 1500 cycles before the drift, when the lag passes 2 codes, or when the loss is a
slip or comes before the end of reach.

====== ============ ============================================ ============================================
Fit    Drift        Before: largest lag, failures                After: largest lag, failures
====== ============ ============================================ ============================================
ss     0.94 ps/us   1.00 to 1.56 codes; 3 of 12 (not held)       1.32 to 1.64 codes; 0 of 12
ss     3.75 ps/us   1.22 to 3.46; 9 of 12 (9 lag, 3 not held,    3.78 to 4.10; 12 of 12 (lag, slip)
                    1 slip)
ff     0.94 ps/us   0.92 to 1.88; 6 of 12 (not held)             0.92 to 3.08; 7 of 12 (7 not held, 3 lag)
ff     3.75 ps/us   2.18 to 5.70; 12 of 12 (lag; 10 slip,        2.18 to 10.00; 12 of 12 (lag; 11 slip,
                    6 not held)                                  7 not held)
====== ============ ============================================ ============================================

- trim_hold (null midway, 10,000 cycles): 1 to 3 moves at ss (2 to 5 before), 4 to 8 at ff (7 to
  14), 3 to 6 at tt (5 to 8).
- hold_retry_after_wait: 12 of 12 at ss before and after. At tt 12 of 12 before and 7 of 12 after:
  with the tt fit's jitter (0.84 ps) a held midway code gives one-sided windows more often than at
  ss, and at 5 seeds a run of 10 came by chance before the wait, so no hold lasted 2048 windows.
  The case is set at ss; the tt figure is for information.
- drift_loses_lock and fast_drift_restarts with the fit's jitter at ss and ff, and the nine-run
  cold start to lock (N = 5, 6, 7) with jitter: all pass before and after, the same lock times, at
  most 1.94 (ss) and 0.85 (ff) codes behind in the slow drift from lock.
- nearer_code at tt, ss and ff, both placements: 24 of 24 at tt and ss, 22 of 24 at ff before
  and after (the trim at the nearer code for 83 % of the cycles at two seeds before, 85 % and 86 %
  at two after).
- At ff (0.76 all-one-sided windows a held midway code) no run holds the pair through 1500 cycles
  and still follows 0.94 ps/us within 2 codes: the 10 of a mature hold is met by chance within
  about 61 windows, and the 16 or 32 after a retry met back is too long for the drift. The drift
  cases are set at ss; the ff figures are for information.

The band_sign patch, made again for the hunk's new line, applies (``git apply --check``) to a clean
copy of 6b387f3; ``python3 benches/logic.py`` on a patched copy (a temporary folder, not signoff's
fault run) gave failures = 26 of 32: the 25 of before and drift_after_hold_seeds. The four div
counts, band_unreachable and the reset test pass. On a copy of the tree with the RTL of c9e3567 the
nearer_code cases fail as before at tt with the null two thirds above 21 (the search ended on 21).

Fits of commit 375adaa: a single ``signoff sim signoff/milregmdll.toml logic --corner tt_027C_1v80
--out build/logic_sim`` run on commit 9a6a5f5 (RTL of commit 0afc21d around the plant model, the
model bench's fits of commit 375adaa) gave failures = 2, listed_misses = 1, cases = 32,
unknown_outputs = 0, trim_moves = 5; an earlier run of the same fits on 0afc21d printed the same
lines. The failures are drift_after_hold at 0.94 ps/us and drift_after_hold_seeds.

====== ============================ ============================ ============================
Key    tt, before → now             ss, before → now             ff, before → now
====== ============================ ============================ ============================
jitter 0.84 → 0.61 ps               1.04 → 0.79 ps               0.71 → 0.57 ps
i_cp   115.0 → 114.9 uA             119.5 → 127.0 uA             110.7 → 110.3 uA
offset 1.33 → 1.69 ps               −5.03 → 0.78 ps              −0.40 → 1.04 ps
settle 1.72 → 1.25 us               1.51 → 1.39 us               1.69 → 0.62 us
bands  968 → 1026 MHz, 323 → 259    705 → 773, 254 → 216         1340 → 1381, 440 → 335
====== ============================ ============================ ============================

Bands: band 0 at 0.3 V, band 7 at 1.2 V.

====== ==== ==== ===== ======= ============
Fit    N    Band Trim  vctrl   Lock time
====== ==== ==== ===== ======= ============
tt     5    4    16    0.784 V 12.12 us
tt     6    2    16    0.787 V 12.12 us
tt     7    1    16    0.745 V 11.40 us
ss     5    2    16    0.729 V 11.40 us
ss     6    0    16    0.829 V 12.85 us
ss     7    0    16    0.570 V 13.60 us
ff     5    7    17    0.879 V 12.95 us
ff     6    6    17    0.773 V 11.40 us
ff     7    4    17    0.756 V 10.66 us
====== ==== ==== ===== ======= ============

The nulls lie at codes 16.45, 16.21 and 16.28; at ff the trim is the farther of the pair (no
jitter, the pair window ties). The neighbour case locks in 15.28 us, the relock after the frequency
step takes 9.43 us and after the change of N 9.45 us. trim_hold: 5 moves; lock_held_with_noise: 5
at ss and 14 at ff; hold_retry_after_wait: 9 moves in 151,072 cycles, the held move tried again
131,104 cycles (4097 windows) after the hold began. The slow drift, the fast drift and the
frequency step gave 1506, 130 and 127 cycles. nearer_code: the search ended on the nearer code in
all four, the trim there for 2872 (tt) and 2936 (ss) of 3000 cycles.

- drift_after_hold at 0.94 ps/us (seed 11): the hold at 21 (null 21.5) was at release level 1, a
  retry having been met by a window back 2647 cycles before the drift. Its tenth all-early window
  in a row was the last window before the drift, and the trim moved to 22 twenty-two cycles before
  it: the trim was not held in the 1500 cycles before the drift. The drift was then followed (at
  most 0.88 codes behind, lost at trim 0 after 8841 cycles, no slip).
- drift_after_hold_seeds: seed 5 the same way, the run of 10 coming 1857 cycles after lock. Seeds 1
  to 6 were at most 1.08 to 1.56 codes behind.
- The listed miss at 3.75 ps/us fails in this run on the same move before the drift; its 0.90
  codes behind say nothing of a drift after a hold, as there was none.

The fit key that moves these cases is the jitter. Scratch runs of the bench's harness with the
drift case's checks (ss, 0.94 ps/us, RTL of 0afc21d, not bench cases):

=============================== ===== ==================== ============ ====================
Fit                             Seeds Fail                 Largest lag  p
=============================== ===== ==================== ============ ====================
ss of 375adaa                   1-24  7 (6 not held, 1     0.84 to 2.12 0.72
                                      lag: 2.12)
ss of 375adaa, jitter 1.04 ps   1-12  0                    1.16 to 1.72 0.23
ss before, jitter 0.79 ps       1-12  4 (4 not held, one   0.96 to 2.60 0.74
                                      also 2.60 behind)
tt of 375adaa                   1-12  11                   0.92 to 3.32 0.93
ff of 375adaa                   1-12  11                   1.60 to 3.32 0.96
=============================== ===== ==================== ============ ====================

p is the share of held windows (at the held code, the hold older than one window, before the
drift) all one-sided toward the held move. At a midway null the held code sits half a step
(1.875 ps) from the null; at 0.79 ps a window lacks any vote the other way 72 % of the time (23
to 27 % at 1.04 ps), so the run of 10 of a mature hold comes by chance once in about 92 windows,
and at 6 of 24 seeds it came within the 1500 cycles before the drift.

No rule on these votes meets the drift after a hold at 0.94 ps/us with margin at this jitter. The
held code's windows are the only evidence of a drift toward the held move, and a window gives it
only by lacking a vote the other way. Following 0.08 codes a window within 2 codes needs the move
within about 16 one-sided windows (half a code at the start, about two windows until the windows
are one-sided, then the run: 0.5 + 0.08·(2 + r) ≤ 2), and a run of 16 comes by chance once in
about 680 windows at p = 0.72, at about 7 % of seeds within the 47 windows before the drift. A
probe of the other code instead costs two moves a try and would need one every 16 windows, about
40 moves in the 312 windows of trim_hold against its 8. Two variants of the release run at level 1
(scratch RTL, not committed; the same harness, ss, 0.94 ps/us, seeds 1 to 24) trace the trade:

=========== =========================== ============ ==============================
Level 1 run Fail                        Largest lag  Bench seeds (1 to 6, 11) failed
=========== =========================== ============ ==============================
10 (RTL)    7 (6 not held, 1 lag)       2.12         5, 11
13          3 (3 not held)              1.88         5
16          3 (2 not held, 1 at 2.00)   2.00         5
=========== =========================== ============ ==============================

The hold itself has less margin with these fits. trim_hold over seeds 1 to 12 (the same harness,
10,000 cycles from lock): 4 to 8 moves at ss against the case's 8 (1 to 3 on 6b387f3 with the fits
before), and for information 9 to 14 at tt and 13 to 18 at ff (3 to 6 and 4 to 8 before), where a
run of 32 comes by chance once in about 130 and 70 windows (p = 0.93 and 0.96).

The RTL is unchanged and the two cases fail with these fits. What would meet them lies outside the
rule: a trim step nearer the jitter with the reach kept (the dead zone at a midway null is half a
step against σ), or a change of the cases.

Launch in the start
-------------------

``python3 benches/logic.py`` on commit 70573fa (RTL logic around the plant model, the fits of
commit 375adaa) gave failures = 0, listed_misses = 3, cases = 33, unknown_outputs = 0,
trim_moves = 4.

====== ==== ==== ===== ======= ============
Fit    N    Band Trim  vctrl   Lock time
====== ==== ==== ===== ======= ============
tt     5    4    16    0.784 V 12.16 us
tt     6    2    16    0.787 V 12.16 us
tt     7    1    16    0.745 V 11.44 us
ss     5    2    16    0.729 V 11.44 us
ss     6    0    16    0.829 V 12.89 us
ss     7    0    16    0.570 V 12.18 us
ff     5    7    17    0.879 V 12.94 us
ff     6    6    17    0.773 V 12.16 us
ff     7    4    17    0.756 V 11.44 us
====== ==== ==== ===== ======= ============

Bands, trims and lock points are those of the fits' table above. The start takes four reference
cycles more; beyond that the launch moves the plant's count windows and its noise draws, so some
searches and acquisitions end a window earlier or later (ss at N = 7 locks 1.42 us sooner, ff at
N = 6 and 7 0.76 us later). The neighbour case locks in 15.32 us, the relock after the frequency
step takes 9.43 us, after the change of N 9.45 us and after a reset 11.44 us. trim_hold: 4 moves;
hold_retry_after_wait: 8 moves in 151,072 cycles, the held move tried again 131,104 cycles after
the hold began.

- drift_after_hold at 0.94 ps/us (seed 11) holds through the 1500 cycles and follows the drift (at
  most 1.00 code behind, lost at trim 31). The early release by chance of a held midway code shows
  in drift_after_hold_seeds at seeds 1 and 5 (seed 5 then 3.16 codes behind). At 3.75 ps/us the
  trim falls 2.50 codes behind the null.
- nearer_code at tt with the null two thirds above 21: the search's window at 21 read 32 early votes
  and the pair window at 22 read 0, a tie, so the search kept 21 (the lock then moved to 22 and held
  it for 2967 of 3000 cycles). Over noise seeds 1 to 12 of the bench's harness (scratch runs, not
  bench cases) the search ended on 21 at 4 seeds, 1, 3, 11 and 12.
