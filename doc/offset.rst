Offset bench
============

The ``offset`` bench measures the static offset of the detector, the pump and the sampler at the
mux, where injection replaces the ring's edge, and the trim search that nulls it. It runs once for
each mismatch sample at each corner.

Each sample first finds its own operating point. It runs the analog top's band screen at vmid
(0.75 V), takes the band that the loop's band search leaves, or the neighbour that acquisition
moves to, sweeps that band's ring, and places vctrl where the ring runs at N times the reference
(N = 7, or 5 for ``offset_n5``). It prints the band, vctrl and the ring frequency.

The offset deck (``benches/offset.sp``) then holds band and vctrl at that point and runs refbuf, a
second refbuf whose ring-stage output stands for the mux feedback node, stage one's mux and cell,
the tap buffers with the counter's tap loads, the detector, the differential sampler and the pump.
One run takes a trim code and a placement of the feedback edge, and gives the pump's charge over
the second reference cycle, the skew at the mux (differential crossing of fbp and fbn less that of
refp and refn) and the sampler's vote.

For each code that the search visits, the lock skew is the skew at which the charge is zero. The
charge is linear in the skew on each side of zero, so one run at the predicted lock gives it when
the step it asks for is short and the votes of the runs so far settle the vote there; otherwise a
secant step runs again. The search visits code 16 and keeps or clears each lower bit on the vote,
as the logic does, then runs the final code and the end code on the untrimmed side for the reach.
A vote within the sampler's metastable window is read again 0.5 ps early.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``trimmed_ps``
     - magnitude of the lock skew at the final code (row ``offset_trimmed``)
   * - ``untrimmed_share``
     - lock skew at code 16 over the reach on its side (row ``trim_reach``, three sigma)
   * - ``reach_ps``, ``step_ps``
     - lock skew from code 16 to the end code, and per code
   * - ``sampler_null_ps``
     - skew at the mux between the latest early and the earliest late vote
   * - ``band``, ``vctrl_v``, ``ring_mhz``
     - the operating point
   * - ``runs``
     - transient runs of the offset deck in the sample

Results at N = 5
----------------

``offset_n5`` runs outside the whole run (``make offset-n5``). One run was made, at every corner with
12 samples (schematic, ``make offset-n5`` on the circuits and benches of run E, 2026-12-23). Three
sigma of the untrimmed share is computed here from the 12 samples' figures, with the sample standard
deviation, since no row holds this bench.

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
stopped on an undecided vote before the fix among them. The figures at N = 7 are those of the whole
run in the README.
