Closed loop at N = 5 and 6
==========================

This file is written by scripts/loop_table.py from the runs of the make loop-n commands (signoff sim of loop_n5 and loop_n6 at the three corners, with -j 3 and -j 2), run side by side on the circuits and benches of commit 0afc21d on 2026-12-24 (extracted delay line, other cells schematic, the loop bench's whole transistor deck at each N and corner). A missed figure is marked, and a run that ended without figures says why.

.. list-table::
   :header-rows: 1

   * - N
     - Corner
     - Band
     - vctrl (V)
     - detector error, last 10 cycles (ps, limit 50)
     - error at the first compared edge (ps, limit 100)
     - vctrl drift, last 10 cycles (mV, limit 5)
     - period spread, last 20 cycles (ps, limit 30)
     - model against transistors (%, limit 20)
   * - 5
     - tt_027C_1v80
     - 4
     - 0.784
     - 2.67
     - 162
     - 0.0306
     - 24.1
     - 10.4
   * - 5
     - ss_125C_1v71
     - 2
     - 0.729
     - 0.104
     - 187
     - 0.0561
     - 8.26
     - 8.71
   * - 5
     - ff_n40C_1v89
     - 7
     - 0.878
     - 1.3
     - 227
     - 0.0532
     - 38.9 (missed)
     - 12.2
   * - 6
     - tt_027C_1v80
     - 2
     - 0.787
     - 1.3
     - 163
     - 0.0745
     - 11.4
     - 11.1
   * - 6
     - ss_125C_1v71
     - 0
     - 0.830
     - 0.529
     - 190
     - 0.137
     - 9.58
     - 11.1
   * - 6
     - ff_n40C_1v89
     - 6
     - 0.773
     - 2.35
     - 156
     - 0.0899
     - 30.3 (missed)
     - 14.2
