Bench run time
==============

What a bench costs is the number of ngspice time steps it takes times the cost of a step, which
grows with the circuit and, more than in proportion, with the number of rings that share one
matrix. Frequency is read at 50 trap steps a ring cycle, and every run is sized by a count of ring
cycles, never by a fixed length of time.

Cost of a step
--------------

Measured at ff_n40C_1v89 (``signoff sim`` on a shared machine; the figures move by 10 to 25 %
with the machine's load, and an identical deck gave 37 to 50 CPU-s in three runs).

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU a step
   * - one ring alone, vctrl stepping, settled
     - 4.6 to 5.3 ms
   * - one ring alone, started from its kick
     - about 11 ms
   * - two rings in one deck, each on its own rail
     - 12 ms (2.6 times one ring)
   * - ten rings of a band behind one rail (the tune bench before)
     - 117 ms
   * - analog top (sweep, screen, closed loop, carry)
     - 9 to 14 ms
   * - detector, pump and bias (trim deck)
     - 1.5 to 2 ms

Rings side by side cost more than the same rings apart, so a bench that measures rings runs one a
deck. Loading a deck costs about 2 s.

How each bench is sized
-----------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
   * - ``tune``
     - One deck a band, one ring on its own rail, vctrl stepping 0.3 to 1.2 V. Each step's window
       holds the edge after the step (three after the kick in the first), four measured cycles and
       the part period before the first edge, at the slowest frequency expected there; the time step
       gives the fastest expected 50 steps a cycle. Band 0 is expected from a prior below the ss
       corner, every later band from the band before it. A short or unsettled band runs again twice
       as long, then at half the step; a ring faster than its step allows runs again at its own.
   * - ``model``
     - Every band swept on the analog top at seven vctrl steps. Each window holds the edge after the
       step and seven measured cycles, a whole period of the counter, whose pattern moves single
       periods by up to 0.6 %; the hold drives vctrl through 10 ohm, so it settles within a period.
       A short run of band 4 at 0.3 V sizes band 4's sweep; the bands above and below are each
       sized from their neighbour, in two chains side by side. Then the pump, the trim search (a
       line through two codes and a walk to the sign change, three or four two-cycle runs), the
       gain runs and the noise estimate.
   * - ``loop``
     - Band screen, one sweep sized from the screen reading of its band, trim search, gain and
       pump-table runs (one skew a run: with the skew changing from cycle to cycle in one run the
       charges read 1 to 2 % larger), four carry runs of four cycles launched at 4 ns, and the
       closed transistor loop until the fitted G has brought 150 ps below 2 ps, then 20 cycles.
   * - ``selmargin``
     - Band screen, one sweep sized from the screen, the sel run.
   * - ``coldstart``
     - One deck: the analog top from a 20 ns supply ramp through the logic's sequence to the end of
       the first 16 cycles of the first band-search window, about 2.37 us. Only these 16 cycles are
       counted, not the window's 64, which would add about 75 % to the run. While the ring is
       stopped the truncation error sets the step under 1 ns, and the reference edges alone take
       about 58 steps a reference cycle (some 13,000 points of the run's 22,000 to 23,500 in design
       runs on commit 35dbe48); from
       the fall of align three sines on their own 1 pF nodes hold the step near 30 ps, since
       ngspice keeps one largest step for a whole run, and the bench fails a run with fewer than
       20 steps in any 714 ps after it.

Run time per corner
-------------------

CPU minutes of ngspice, ``signoff sim signoff/milregmdll.toml BENCH --corner NAME -j 2`` one bench
at a time (model with MODEL_WORKERS=2), on the extracted delay line; before is commit c9e3567.
The machine was shared, so the figures move by 10 to 25 % from run to run (the model at ff read
19.2 and 18.1 minutes before). Time steps do not: the analog top's steps fell by 8 to 17 % in each
sweep (50 steps a cycle now, against 36 of band 0 at ff before), by 11 % in the loop bench (carry
runs), and the trim decks' steps by 36 %; the noise estimate's are unchanged.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - tune
     - 17.2
     - 3.3
     - 15.6
     - 3.1
     - 35.5
     - 3.3
   * - loop
     - 12.2
     - 8.6
     - 12.9
     - 9.5
     - 12.3
     - 9.4
   * - model
     - 13.9
     - 13.9
     - 13.8
     - 11.9
     - 18.1
     - 14.3
   * - selmargin
     - 3.1
     - 2.9
     - 2.8
     - 2.8
     - 3.6
     - 3.5

The noise estimate takes about 4 to 5 of the model's minutes at each corner. A whole run puts
eight benches side by side on eight cores, and its CPU figures read 1.2 to 1.7 times these: run G
gave tune 1.2, loop 1.4, model 1.7 and selmargin 1.7 times the same benches run alone. ``scripts/bench_cpu.py`` prints a whole run's table.

.. list-table:: Totals over the three corners, CPU minutes
   :header-rows: 1

   * - Bench
     - Before
     - After
   * - tune
     - 68.3
     - 9.8
   * - loop
     - 37.4
     - 27.6
   * - model
     - 45.8
     - 40.2
   * - selmargin
     - 9.5
     - 9.2
   * - all four
     - 161.0
     - 86.7

In run K (eight cores, nothing else running, the cells before the band plan) the benches took tune 9.2,
offset 68.9, loop 30.9, model 48.6, selmargin 11.2 and the regulator and filter benches 3.9
CPU-minutes, 172.7 in all, in 1553 s. The offset bench's figure includes the replayed feedback
stage of design review D3 (``doc/offset.rst``).

In run L (the README's whole run, commit 483c286, the band plan's cells) they took tune 15.5, ends
3.0, offset 94.3, loop 47.8, model 75.2, selmargin 17.7 and the regulator and filter benches 4.1
CPU-minutes, 257.5 in all, in 2238 s, above the 180 (pending ``ci.cpu``). The band plan's low end is
slower, so the windows that a count of cycles sizes are longer: the model's sweep of band 7 at tt
takes 6677 time points against 5669 for run K's cells and, the two decks run one after the other,
1.24 times the CPU; the tune bench's band 7 at ss 1.16 times. The rest of the rise is the load of eight runs side by side: the
same sweep took 143.7 CPU-s in run L and 83.6 beside fewer runs, and a carry deck of the loop bench
cost the same on both cells run side by side (44.8 and 46.8 CPU-s) where runs K and L read 31.1 and
58.1.
