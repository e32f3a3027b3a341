Closed loop at N = 5 and 6
==========================

This file is written by scripts/loop_table.py from the runs of the make loop-n commands (signoff sim of loop_n5 and loop_n6 at the three corners), run side by side on the circuits and benches of commit defc3b3 (those of run E) on 2026-12-23 (schematic, the loop bench's whole transistor deck at each N and corner). A missed figure is marked, and a run that ended without figures says why.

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
     - 6
     - 0.776
     - 0.738
     - 161
     - 0.00332
     - 12.5
     - 3.65
   * - 5
     - ss_125C_1v71
     - 3
     - 0.715
     - 1.97
     - 169
     - 0.0451
     - 13.9
     - 1.36
   * - 5
     - ff_n40C_1v89
     - 7
     - 1.002
     - 3.73
     - 155
     - 0.132
     - 10.8
     - 3.04
   * - 6
     - tt_027C_1v80
     - 3
     - 0.787
     - 0.326
     - 155
     - 0.0289
     - 10.8
     - 3.74
   * - 6
     - ss_125C_1v71
     - 1
     - 0.680
     - 2.43
     - 179
     - 0.0754
     - 12.6
     - 4.09
   * - 6
     - ff_n40C_1v89
     - 7
     - 0.842
     - 3.09
     - 158
     - 0.166
     - 9.68
     - 5.25
