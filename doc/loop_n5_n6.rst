Closed loop at N = 5 and 6
==========================

This file is written by scripts/loop_table.py from the runs of the make loop-n commands (signoff sim of loop_n5 and loop_n6 at the three corners), run side by side on the circuits and benches of commit d685e4c on 2026-12-22 (schematic, the loop bench's whole transistor deck at each N and corner). A missed figure is marked, and a run that ended without figures says why.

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
     - 0.742
     - 4.08
     - 164
     - 0.0193
     - 7.46
     - 3.96
   * - 5
     - ss_125C_1v71
     - 2
     - 0.696
     - 1.13
     - 165
     - 0.138
     - 9.43
     - 3.39
   * - 5
     - ff_n40C_1v89
     - 7
     - 1.034
     - 1.48
     - 151
     - 0.00696
     - 5.97
     - 3.55
   * - 6
     - tt_027C_1v80
     - 3
     - 0.743
     - 3.97
     - 154
     - 0.0403
     - 7.31
     - 7.99
   * - 6
     - ss_125C_1v71
     - 0
     - 0.671
     - 0.708
     - 172
     - 0.152
     - 11.9
     - 4.37
   * - 6
     - ff_n40C_1v89
     - 7
     - 0.867
     - 4.41
     - 160
     - 0.165
     - 8.19
     - 4.34
