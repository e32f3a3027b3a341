Drawn delay line
================

dcell, injmux and capbank are drawn in Magic by one Tcl script each (``layout/``), which places the
kit's device generators and draws the wires at written coordinates. ``make layout`` writes their GDS
to ``build/layout/`` (never committed); ``signoff run signoff/dline.toml`` checks them (DRC in the
kit's KLayout deck and Magic's full rules, LVS in netgen, extraction of capacitance) and runs the
dline bench, the ring of the extracted cells in band 0 at vctrl 0.3 V with injection off. In the
models configuration every bench that uses these cells simulates their extracted netlists. The ring
that places the cells is not drawn; its routes between cells carry the floor plan's estimate
(Ring floor plan). ``make layout-png`` writes the pictures below with ``scripts/plot_layout.py``;
the pictures are drawn from the GDS of run L (``.ci/run`` on a clean clone of commit 483c286).

.. list-table:: Cells (DRC, LVS and pex of the drawn delay line's configuration: a design run on commit 6377c3c, and run L with the same area and wiring)
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Wiring (fF, all nets)
     - Devices matched
   * - dcell
     - 20.00 x 9.01
     - 180.20
     - 41.83
     - 14 (34 fingers)
   * - injmux
     - 20.00 x 10.05
     - 201.00
     - 61.42
     - 38 after parallel pairs are merged
   * - capbank
     - 10.52 x 21.30
     - 224.08
     - 26.30
     - 10 (switch fingers 4, 2 and 1), and one dummy unit with both plates on vss, which LVS drops
       as shorted

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Edge
     - Ports (layer)
   * - dcell
     - top
     - inn, sinn, sinp, inp (m2) at x 4, 8, 12, 16; vreg rail (m1)
   * - dcell
     - bottom
     - outp, outn (m2) at x 9.37 and 10.63; vss rail (m1)
   * - dcell
     - left
     - vctrl (m3), which also runs up both edges and along the bottom
   * - injmux
     - top
     - sfbp, srefp, fbp, refp, refn, fbn, srefn, sfbn (m2); vss rail (m1)
   * - injmux
     - bottom
     - outn, soutn, soutp, outp (m2) at x 4, 8, 12, 16, over dcell's inputs when the mux sits on
       top; vreg rail (m1)
   * - injmux
     - inside
     - sel (m1), labelled at x 6.2, y 4.0
   * - capbank
     - top
     - node (m4), the strap over both columns of units
   * - capbank
     - bottom
     - b2, b1, b0 (m2); vss rail (m1) over the substrate tap

Symmetry: the outn half of dcell and the n half of injmux are mirror images of their p halves,
except for the two crossing wires of dcell's cross-coupled pair; the seven bank units sit at one
pitch in two columns of four, the eighth place holding the dummy so that every unit has the same
surroundings on the metal3 plate. The bank switches are drawn in fingers of 1.25 um, one a unit
(four for b2, two for b1, one for b0). dcell's tail pair is two fingers under the top of the nfet
row; its width is one variable of the script, and 2.4 to 2.8 um pass DRC and LVS as drawn.

Extracted wire on the ring's nets, per net (sums over the pex netlists of a design run of the drawn
delay line's configuration, commit 6377c3c, capacitance only):

.. list-table::
   :header-rows: 1

   * - Net
     - fF
   * - dcell outp, outn
     - 6.60, 6.60
   * - dcell inp, inn; sinp, sinn
     - 1.59; 0.95
   * - injmux fbp, fbn; sfbp, sfbn
     - 1.51; 1.44
   * - injmux outp, outn; soutp, soutn
     - 1.07; 1.04
   * - capbank node (of it to the bottom plates; to vss)
     - 11.78 (9.63; 2.13)
   * - capbank bot0, bot1, bot2 to vss
     - 1.96, 2.56, 4.43

Results on the drawn cells are in the README and in Extracted ring speed. dcell and injmux were
drawn a second time at wider sizes, and dcell's source strips carry metal1, after the first
drawing missed 700 MHz at the slow corner (Design failures, 'Extracted ring too slow at ss').

Planted layout fault ``bank_switch_width`` (``tests/faults/bank_switch_width.patch``): the b2
switch drawn in fingers of w 0.625 in place of 1.25 (w 2.5 in place of 5). The shorter fingers no
longer reach the drain bar, so LVS fails on the bot2 connection (10 nets against 8, the two drain
strips apart) before the width.

.. image:: layout_dcell.png
.. image:: layout_injmux.png
.. image:: layout_capbank.png
