Extracted ring speed
====================

Written by ``scripts/speed_ratio.py`` from two tune runs: the schematic tune bench on the circuits of commit 483c286 at the three corners (signoff sim tune --schematic, each ring on its own rail) and the extracted tune bench of run L (.ci/run on a clean clone of commit 483c286).
The ratio is the extracted ring's frequency over the schematic's at the same band and
control voltage. Both carry the floor plan's estimate for the routes between cells; only the
extracted ring carries the wire inside dcell, injmux and capbank.

.. list-table:: Extracted over schematic ring frequency
   :header-rows: 1

   * - Band
     - tt_027C_1v80 at 0.3 V
     - tt_027C_1v80 at 1.2 V
     - ss_125C_1v71 at 0.3 V
     - ss_125C_1v71 at 1.2 V
     - ff_n40C_1v89 at 0.3 V
     - ff_n40C_1v89 at 1.2 V
   * - 0
     - 0.882
     - 0.870
     - 0.895
     - 0.896
     - 0.871
     - 0.819
   * - 1
     - 0.889
     - 0.883
     - 0.902
     - 0.909
     - 0.878
     - 0.830
   * - 2
     - 0.889
     - 0.886
     - 0.901
     - 0.912
     - 0.878
     - 0.832
   * - 3
     - 0.898
     - 0.899
     - 0.909
     - 0.925
     - 0.887
     - 0.845
   * - 4
     - 0.899
     - 0.902
     - 0.911
     - 0.929
     - 0.889
     - 0.848
   * - 5
     - 0.906
     - 0.911
     - 0.916
     - 0.937
     - 0.896
     - 0.857
   * - 6
     - 0.910
     - 0.917
     - 0.919
     - 0.942
     - 0.901
     - 0.862
   * - 7
     - 0.918
     - 0.927
     - 0.926
     - 0.951
     - 0.909
     - 0.872

Lowest ratio over every band, control voltage and corner: 0.819.
