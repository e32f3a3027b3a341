Extracted ring speed
====================

Written by ``scripts/speed_ratio.py`` from two tune runs: the schematic tune bench of commit bec7c00 at the three corners (signoff sim --schematic) and the extracted tune bench of run F (.ci/run on a clean clone of commit f8f242d).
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
     - 0.761
     - 0.772
     - 0.761
     - 0.773
     - 0.765
     - 0.765
   * - 1
     - 0.771
     - 0.786
     - 0.772
     - 0.787
     - 0.774
     - 0.777
   * - 2
     - 0.777
     - 0.793
     - 0.777
     - 0.795
     - 0.779
     - 0.783
   * - 3
     - 0.788
     - 0.808
     - 0.789
     - 0.809
     - 0.790
     - 0.797
   * - 4
     - 0.794
     - 0.815
     - 0.795
     - 0.817
     - 0.795
     - 0.804
   * - 5
     - 0.804
     - 0.827
     - 0.804
     - 0.828
     - 0.804
     - 0.815
   * - 6
     - 0.812
     - 0.837
     - 0.812
     - 0.838
     - 0.812
     - 0.825
   * - 7
     - 0.823
     - 0.850
     - 0.822
     - 0.850
     - 0.823
     - 0.838

Lowest ratio over every band, control voltage and corner: 0.759.
