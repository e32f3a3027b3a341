Closed loop at N = 5 and 6
==========================

This file is written by scripts/loop_table.py from the runs of the ``make loop-n`` commands (``signoff sim`` of loop_n5 and loop_n6 at the three corners), run side by side on the circuits and benches of commit 8271042 on 2026-12-22 (schematic, the loop bench's whole transistor deck at each N and corner). A missed figure is marked, and a run that ended without figures says why.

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
     - 1.29
     - 166
     - 0.0146
     - 7.1
     - 6.39
   * - 5
     - ss_125C_1v71
     - 2
     - 0.696
     - 1.41
     - 169
     - 0.107
     - 9.76
     - 5.99
   * - 5
     - ff_n40C_1v89
     - 7
     - 1.034
     - 0.601
     - 152
     - 0.0216
     - 4.95
     - 6.09
   * - 6
     - tt_027C_1v80
     - 3
     - 0.743
     - 1.68
     - 160
     - 0.0666
     - 7.4
     - 6.67
   * - 6
     - ss_125C_1v71
     - 0
     - 0.671
     - 1.24
     - 181
     - 0.158
     - 11.6
     - 7.24
   * - 6
     - ff_n40C_1v89
     - 7
     - 0.867
     - 0.637
     - 161
     - 0.00707
     - 6.08
     - 7.82
