Offset bench
============

The ``offset`` bench measures the static offset of the detector, the pump and the sampler at the
mux, where injection replaces the ring's edge, and the trim search that nulls it. It runs once for
each mismatch sample at each corner (N = 7; ``offset_n5`` at N = 5). Every sample carries its own
mismatch through the rings of its operating point and through refbuf, the tap buffers, the
detector, the pump and the sampler.

Operating point
---------------

From rings alone, each on its own rail (``milregmdll/ringdeck.py``), at one time step in every ring
deck (50 steps a period of 1 GHz; steps set for a 700 MHz ring left 0.2 % of period noise at ff):

1. Band screen. The band search of the logic (``top.band_search``) asks for a band at vmid
   (0.75 V); each band it asks for runs as one ring for 9.5 ns and is read over two periods after
   2.5 ns. The search reads three to five bands.
2. Sweep. The chosen band (``top.choose_band``, which moves to the neighbour that acquisition
   would reach when the range runs out) runs at two vctrl points. From its vmid reading and a
   relative slope of 0.6 per volt the lock lies at some distance from vmid; the first pair reaches
   from half to 1.35 times that distance (relative slopes of 0.45 to 1.2 per volt, which spans ss
   and ff), at least 60 mV wide. When the pair does not bracket N f_ref, a secant through the
   points places a pair 30 mV either side of its estimate, up to three pairs. The lock is
   interpolated on the points (``model.lock_point``).

The bench prints band, vctrl, the ring frequency there and the ring's mean rail.

Trains of reference cycles
--------------------------

``benches/offset.sp`` holds refbuf, the mux feedback node, stage one's mux and cell, the tap
buffers with the counter's tap loads, the detector, the differential sampler and the pump, with
band and vctrl at the operating point. The feedback node is stage four of the delay line: a mux
(primary one stage back, secondary two back), a dcell, its banks, the 15.6 fF route, the secondary
pair of the mux two stages on, the two tap buffers, the sampler and stage one's mux. Its mux
inputs replay out3 and out2 of a ring that each sample runs alone at its lock point for 6.3 of its
cycles (5 ps steps; the last full period, on one 10 ps grid, held between cycles, through
behavioural sources: plain pwl sources tripled the time steps). At tt the fed node crosses at
0.766 V against 0.770 V of a free-running ring node, with 13.40 against 13.37 mV/ps. A first
train of one cycle measures where a placement lands at the mux, since the replayed edge does not
share refbuf's delay (40 ps apart over the corners), and the reference starts high and falls where
the cycle before would have (from the operating point its first crossing came 5 ps late at ss
against the replayed edge). The feedback node of the earlier bench was a second refbuf's output,
which shared the reference's edge shape and understated the sampler's null by about 10 ps (Design
failures, 'Sampler null from the edge shapes of its two pairs').
``benches/offset_train.py`` fills in a train: reference edges every 5 ns, one feedback placement a
cycle and one trim code for the whole train. A first cycle that repeats the first placement and is
not read settles the pump; where only votes count the first cycle is read instead and its charge is
left out. Each cycle gives the pump's charge into vctrl over the cycle, the skew at the mux
(differential crossing of fbp and fbn less that of refp and refn), the skew at the detector and the
sampler's vote. Trains that only bracket the null and find the locks of code 16 and the end code
take 10 ps time steps at most; those that read the null and the final lock take 5 ps. At 10 ps the
skew at the mux and the charge are 0.3 to 0.5 ps apart from 5 ps at ff, and jump by up to 0.1 fC
(about 0.8 ps) where the reference and feedback sources' edges come within about 20 ps of each
other; at 5 ps the same scan is smooth.

What a train may share was checked on the earlier bench (feedback from a second refbuf) at
tt_027C_1v80 without mismatch (band 2, 0.7713 V), against
one placement repeated in a train of its own at the same time step, and against separate runs of
one placement each at 5 ps steps, as the previous bench made them:

.. list-table::
   :header-rows: 1

   * - Quantity
     - This bench
     - One placement repeated, 10 ps
     - Separate runs, 5 ps
   * - lock skew at code 16 (ps)
     - 3.99
     - 3.93
     - 4.12
   * - lock skew at code 0 (ps)
     - -91.00
     - -91.1
     - -90.95
   * - lock skew at code 13 (ps)
     - -7.72
     - -7.40
     - -7.77
   * - sampler null (ps)
     - -7.73, bracket 1.20
     - not read
     - -7.51, bracket 0.2

- Placements share a train. A cycle keeps about 3 % of the previous cycle's charge (after a step of
  60 ps, 0.18 fC of 5.5 fC), so placements change in small steps and a lock is read where the charge
  is small. The first cycle after the operating point reads 12 % apart from a steady one, so every
  train repeats its first cycle.
- Codes do not share a train. From code 16 to 31 at one placement (3.8 ps at the mux) the next six
  cycles read -15.2, 0.5, 6.2, 9.5, 11.3 and 11.6 fC, where a train at code 31 from its operating
  point reads 8.07 fC: turning the trim gates on shares their charge with the up mirrors' gate
  (vbp rises 75 mV), and the replica loop has not restored it 30 ns later.
- Against a 5 ns period, a 10 ns one moved neither the null nor the charge (0.02 fC), a 4 ns one
  moved the null 0.3 ps and a 3 ns one about 1 ps. A 15 ps time step put code 0's lock 2.4 ps
  early; LTE control (trtol 1) with 10 or 20 ps steps made the scan rougher, not smoother.

The trim search
---------------

At one skew the pump's charge rises along the code by the same amount a code (tt, at 3.8 ps:
0.553, 0.540, 0.543 and 0.533 fC a code from code 0 to 8, 8 to 16, 16 to 24 and 24 to 31), because
each trim bit adds half units of up current. The lock skew is not straight in the code: the charge
falls with skew more slowly far from zero (0.119 fC/ps near code 16's lock, 0.097 at 70 ps late),
and early of the detector's zero its slope follows the up current. At tt the lock moves 4.3 ps a
code near the null and 5.9 ps a code on average from code 16 to code 0. The search therefore works
on the charge at the sampler's null:

1. Code 16 scans the sampler from 8 to -24 ps at the mux in 8 ps steps (scanned further in 8 ps
   steps while every vote lies on one side, up to 64 ps). The scan brackets the null and gives
   code 16's charge line (from 0 ps on; the first cycle's charge is not read); its lock is
   interpolated on it, or read again with a pair about it, 15 % of the distance either side, while
   it lies beyond the readings.
2. The end code (0 when code 16 locks late of zero, else 31) is read with a pair about its
   expected lock (code 16's less 95 ps, or plus 80 ps), placed again while the lock lies beyond the
   pair, and once at the null.
3. The charge line. Charge at the null against the code, straight between the codes read. A
   code's vote is early where its charge at the null is negative (its lock lies below the null).
   The logic's successive approximation from code 16 runs on these votes; of its final code and
   the neighbour across the null, the code whose lock lies nearer the null is kept (the rule of
   the logic's vote count under symmetric jitter). Lock skews near the null come from the chosen
   code's own charge line moved along the code line.
4. The code chosen on the coarse null scans the null's bracket with three placements and reads a
   pair 0.6 ps either side of its expected lock, in one sweep at 5 ps steps. The null is taken from
   these votes (and those of later 5 ps trains) where they bracket it, and the search runs again on
   it.
5. The final code is read at its lock: ``trimmed_ps`` is interpolated between two of its own
   readings, of one train, that bracket zero charge no more than 2 ps apart (readings of two
   trains at one skew differ by a few hundredths of a fC). A final code without such a pair gets
   a train of a pair about its estimate, up to three. The charge bends at the detector's zero (at ff
   its slope is 0.16 fC/ps on one side and 0.075 on the other), so a lock is never taken from one
   reading and a slope.

A sample takes three to seven trains, 12 to 26 reference cycles. A vote inside the sampler's
metastable window (output between 0.2 and 0.8 of the rail) is no decision; between the latest early
and the earliest late vote it lies at the null, and the null is taken there. A failed run, an edge
not found once in its cycle, a charge that does not fall with skew or rise with the code, votes that
contradict each other by more than 0.3 ps, a lock beyond its readings after two more pairs, a final
lock not bracketed after three pairs, or more than nine trains end the sample with its reason. The
time-out (8 minutes a sample) is three to six times a sample's CPU time in run K (78 to 160 s).

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``trimmed_ps``
     - magnitude of the lock skew at the final code (row ``offset_trimmed``)
   * - ``offset_final_ps``, ``predicted_final_ps``
     - lock skew at the final code, read and as the line predicted it from code 16's train
   * - ``untrimmed_share``
     - lock skew at code 16 over the reach on its side (row ``trim_reach``, three sigma)
   * - ``untrimmed_ps``, ``end_lock_ps``
     - lock skew at code 16 and at the end code
   * - ``reach_ps``, ``step_ps``
     - lock skew from code 16 to the end code, and that over the codes between them
   * - ``final_step_ps``
     - lock skew a code at the final code
   * - ``final_code``, ``search_code``, ``end_code``
     - the code kept, the successive approximation's last code, the end code
   * - ``sampler_null_ps``, ``null_bracket_ps``
     - the sampler's null and the width of the bracket of votes about it
   * - ``single_final_ps``
     - single-ended crossing of fbp less that of refp at the final code's reading
   * - ``tapbuf_ref_delay_ps``, ``tapbuf_fb_delay_ps``, ``refbuf_delay_ps``
     - delays at the final code's reading
   * - ``band``, ``vctrl_v``, ``ring_mhz``, ``ring_rail_v``
     - the operating point
   * - ``runs``, ``cycles``
     - trains and reference cycles in the sample, first cycles included
   * - ``cpu_point_s``, ``cpu_trim_s``, ``cpu_null_s``
     - CPU seconds of the operating point, the trim readings and the null scans

Results at N = 7
----------------

Run K (commit 7607f1a, the cells before the band plan): ``offset`` with 12 samples at each corner,
extracted delay line (dcell, injmux, capbank), other cells schematic. Three sigma uses the sample
standard deviation, as ``trim_reach`` does. CPU is the run folders' ``cpu_seconds``
(``scripts/bench_cpu.py``) in the whole run, eight benches side by side.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, vctrl (V)
     - Worst trimmed (ps, limit 15)
     - Untrimmed share, mean and three sigma (limit -1 to 1)
     - Untrimmed mean, sigma (ps)
     - Sampler null mean, sigma (ps)
     - Reach (ps)
     - Step, at the final code (ps)
     - CPU a sample, mean and range (s)
   * - tt_027C_1v80
     - 2 (10), 3 (2); 0.723 to 0.776
     - 9.25
     - -0.03, -0.91 to 0.84
     - -0.5, 23.6
     - -1.10, 5.88
     - 71.0 to 97.1
     - 4.73 to 6.07, 2.6 to 6.3
     - 101.3, 78.4 to 126.1
   * - ss_125C_1v71
     - 0; 0.598 to 0.612
     - 13.97
     - -0.01, -0.95 to 0.92
     - 1.4, 27.8
     - -2.55, 6.65
     - 78.0 to 107.8
     - 5.20 to 6.74, 3.2 to 8.6
     - 107.3, 87.6 to 138.5
   * - ff_n40C_1v89
     - 7; 0.847 to 0.854
     - 8.19
     - 0.01, -0.81 to 0.82
     - 2.4, 20.4
     - -1.50, 5.03
     - 64.2 to 85.3
     - 4.28 to 5.33, 3.2 to 6.3
     - 135.6, 104.6 to 159.5

The 36 samples took 68.9 CPU-minutes, above the 60 of design review D4 (pending ``offset.cpu``):
the replayed ring (about 7 CPU-s a sample) and the one-cycle probe train (about 5) are new, and
the trains carry a larger deck. Every sample ran. The sampler's null now averages within 2.6 ps of
zero; its sigma rose from 4.1 to 4.9 ps to 5.0 to 6.7 ps, since the feedback stage's own mismatch
is in the deck now, as it is in the ring. ``trim_reach`` is met with 0.05 to 0.19 to spare.

Run L (the README's whole run, commit 483c286, the band plan's cells), the same bench:

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, vctrl (V)
     - Worst trimmed (ps, limit 15)
     - Untrimmed share, mean and three sigma
     - Untrimmed mean, sigma (ps)
     - Sampler null mean, sigma (ps)
     - CPU a sample, mean and range (s)
   * - tt_027C_1v80
     - 1; 0.745 to 0.754
     - 13.12
     - 0.08, -0.55 to 0.70
     - 8.6, 18.8
     - -0.92, 6.76
     - 151.8, 113.2 to 209.5
   * - ss_125C_1v71
     - 0; 0.575 to 0.589
     - 21.92
     - 0.11, -0.51 to 0.72
     - 12.9, 21.1
     - -3.17, 8.13
     - 164.5, 112.4 to 235.6
   * - ff_n40C_1v89
     - 4; 0.757 to 0.763
     - 17.44
     - 0.09, -0.58 to 0.75
     - 8.2, 17.8
     - -7.24, 7.13
     - 155.2, 120.1 to 223.7

On the band plan's cells the sampler's null spreads further and its mean at ff moved, so
``offset_trimmed`` misses at ss and ff (pending; Design failures, 'Sampler null still sets the
trimmed offset on the band plan'). The 36 samples took 94.3 CPU-minutes (pending ``offset.cpu``).

Before the fix of design review D3 (commit c9e3567: feedback from a second refbuf, the sampler's
clock a 12/0.15 pfet; ``signoff sim signoff/milregmdll.toml offset --corner NAME --samples 12 -j
2``, the same cells extracted and schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, vctrl (V)
     - Worst trimmed (ps, limit 15)
     - Untrimmed share, mean and three sigma (limit -1 to 1)
     - Untrimmed mean, sigma (ps)
     - Sampler null mean, sigma (ps)
     - Reach (ps)
     - Step, at the final code (ps)
     - CPU a sample, mean and range (s)
   * - tt_027C_1v80
     - 2 (10), 3 (2); 0.723 to 0.776
     - 15.88 (missed, sample 4, null -14.2)
     - -0.14, -0.98 to 0.70
     - -9.0, 22.3
     - -8.07, 4.19
     - 63.6 to 92.5
     - 4.24 to 5.78, 3.4 to 7.8
     - 75.0, 63.9 to 86.8
   * - ss_125C_1v71
     - 0; 0.598 to 0.612
     - 12.77
     - -0.11, -0.99 to 0.77
     - -7.5, 25.8
     - -6.45, 4.05
     - 71.2 to 117.4
     - 4.75 to 7.34, 4.0 to 6.6
     - 78.2, 58.4 to 92.0
   * - ff_n40C_1v89
     - 7; 0.847 to 0.854
     - 13.97
     - -0.08, -0.89 to 0.74
     - -4.0, 20.0
     - -6.60, 4.86
     - 56.2 to 83.2
     - 3.75 to 5.20, 3.2 to 7.4
     - 91.3, 73.5 to 117.2

The 36 samples took 48.9 CPU-minutes (15.0, 15.6 and 18.3), against 217.3 for the previous bench in
a whole run. Every sample ran. Every final lock lies within half a step of its sampler's null (2.4
ps at most), so the null's mean of -6.5 to -8.1 ps and its sigma of 4.1 to 4.9 ps set the row; the
one miss (tt sample 4) has a null of -14.2 ps. ``trim_reach`` is met with 0.01 to 0.11 to spare, on
the side toward code 31.

Against the previous bench at tt_027C_1v80 without mismatch (``--samples 0``): band 2 at 0.7693 V
against 0.7721 V, final code 13 in both, trimmed 7.71 against 7.72 ps, untrimmed 4.17 against 3.99
ps, reach 95.0 against 95.0 ps, sampler null between -7.78 and -3.80 ps (-5.79) against -7.73 ps
(bracket 1.2 ps), and 293.3 against 94.7 CPU seconds. Its step (4.45 ps) was measured from code 16
to code 8; this bench's ``step_ps`` is the reach over its 16 codes (5.94 ps) and its
``final_step_ps`` the step at the final code (4.6 ps).

Results at N = 5
----------------

``offset_n5`` runs outside the whole run. ``make offset-n5``'s command with ``-j 6`` (``signoff sim
signoff/milregmdll.toml offset_n5 --corner tt_027C_1v80,ss_125C_1v71,ff_n40C_1v89 --samples 12``)
on the circuits of commit 7b49b49, with the sampler's clock of design review D3 and the replayed
feedback stage; extracted delay line, other cells schematic. No row holds this bench, so three
sigma is computed here from the samples' figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, vctrl (V)
     - Worst trimmed (ps, limit 15)
     - Untrimmed share, mean and three sigma (limit -1 to 1)
     - Untrimmed mean, sigma (ps)
     - Sampler null mean, sigma (ps)
     - Reach (ps)
     - CPU a sample, mean (s)
   * - tt_027C_1v80
     - 7; 0.900 to 0.909
     - 14.40
     - -0.08, -1.13 to 0.97 (missed)
     - -3.1, 26.7
     - 2.12, 6.64
     - 63.2 to 96.0
     - 120.2
   * - ss_125C_1v71
     - 5; 0.728 to 0.736
     - 13.86
     - -0.06, -1.18 to 1.07 (missed)
     - -1.4, 31.8
     - 2.23, 7.34
     - 72.2 to 104.0
     - 117.8
   * - ff_n40C_1v89
     - none
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured

At ff_n40C_1v89 no sample has a lock point at N = 5: band 7 at 1.2 V runs at 509 to 514 MHz on the
ring alone, above 500 MHz, so every sample ends with that reason (design review D1). The trimmed
offset holds at tt and ss, with less margin than at N = 7: the sampler's balance was sized at
N = 7, and at N = 5 its null sits 2 ps late on average (+2.79 and +3.94 ps without mismatch at tt
and ss). Three sigma of the untrimmed offset (sigma 27 to 32 ps) exceeds the trim's reach on both
sides (pending ``offset.n5_reach``). The CPU figures come from a machine shared with other runs.

The same command on the circuits of commit c9e3567 (feedback from a second refbuf, sampler clock
before D3) gave: tt band 7, worst trimmed 15.74 ps (1 of 12 over 15), share -0.23 and -1.24 to 0.78,
sampler null -7.89 and 7.03 ps; ss band 5, worst trimmed 16.91 ps (2 of 12 over 15), share -0.21
and -1.32 to 0.90, sampler null -9.06 and 5.72 ps; ff no lock point.

Results at N = 5 (bench before design review D4)
-------------------------------------------------

These figures are of the previous bench (operating point on the whole analog top, one run a
placement, the search ending on the code that votes early), on the circuits of run E. ``offset_n5``
runs outside the whole run (``make offset-n5``). One run was made, at every corner with 12 samples
(schematic, ``make offset-n5`` on the circuits and benches of run E, 2026-12-23). Three sigma of the
untrimmed share is computed here from the 12 samples' figures, with the sample standard deviation,
since no row holds this bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, vctrl (V)
     - Worst trimmed (ps, limit 15)
     - Untrimmed mean, sigma (ps)
     - Untrimmed share, three sigma (limit -1 to 1)
     - Reach (ps)
     - Step (ps)
     - Runs
   * - tt_027C_1v80
     - 6 and 7, 0.722 to 0.779
     - 12.1
     - sigma 26.9
     - -1.03 to 1.00 (missed)
     - 64 to 110
     - 3.96 to 5.46
     - 9 to 13
   * - ss_125C_1v71
     - 3, 0.708 to 0.722
     - 12.3
     - sigma 30.5
     - -1.13 to 1.09 (missed)
     - 64 to 118
     - 4.00 to 5.71
     - 9 to 14
   * - ff_n40C_1v89
     - 7, 0.995 to 1.009
     - 10.7
     - sigma 23.8
     - -1.08 to 1.00 (missed)
     - 55 to 97
     - 3.35 to 4.76
     - 8 to 12

The trimmed offset holds at N = 5, but the trim's reach does not cover three sigma of the
untrimmed offset at any corner (pending ``offset.n5_reach``). Every sample ran, the one that had
stopped on an undecided vote before the fix among them.
