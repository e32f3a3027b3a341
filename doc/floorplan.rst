Ring floor plan
===============

Floor plan of the delay line: the four stages (injmux over dcell), the eight capbanks and the
eight tap buffers. dcell, injmux and capbank are drawn (``layout/``) and extracted; the ring that
places them is not drawn, so this plan sets the wire of the routes between the cells (``cw_`` lines
of the ring netlist). Wire capacitance
is taken at 0.2 fF/um, the upper end of 0.15 to 0.2 fF/um, because every ring node runs beside
its complement and a neighbouring node for most of its length.

Placement
---------

The stages sit in a 2 by 2 quad around a cross-shaped routing channel, in ring order around the
quad, so that every stage's next stage is an edge neighbour and the stage two ahead is the
diagonal one. Each stage's two banks sit on its outer side, with the two tap buffers of its
nodes beyond them.

::

      tap1n tap1p                                      tap2p tap2n
    +-------+-------+------------+    +------------+-------+-------+
    | bank  | bank  |  injmux 1  |    |  injmux 2  | bank  | bank  |
    |  1n   |  1p   |  dcell 1   | ch |  dcell 2   |  2p   |  2n   |
    +-------+-------+------------+    +------------+-------+-------+
                        channel (6 um), all ring nodes
    +-------+-------+------------+    +------------+-------+-------+
    | bank  | bank  |  dcell 4   | ch |  dcell 3   | bank  | bank  |
    |  4n   |  4p   |  injmux 4  |    |  injmux 3  |  3p   |  3n   |
    +-------+-------+------------+    +------------+-------+-------+
      tap4n tap4p                                      tap3p tap3n

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Count
     - Size (um)
     - Place
   * - stage tile (injmux over dcell)
     - 4
     - 20 x 19.06 drawn (16 x 16 planned)
     - quad, ring order 1, 2, 3, 4 clockwise; dcell output pins face the channel
   * - capbank
     - 8
     - 10.52 x 21.3 drawn (11 x 16 planned)
     - two beside each stage on the quad's outer side, p inner, n outer
   * - tapbuf
     - 8
     - 5 x 6
     - outer edge, above or below the bank of its node
   * - channel
     - 1
     - 6 wide
     - cross between the tiles; eight node tracks and the vctrl and band lines

The quad is 46 x 48.6 um and the whole delay line about 88 x 61 um. Stage pitch is 26 um across
and 27.3 um down (the bank, taller than the tile, sets the row), so every node takes one step of
each from its stage to the stage two ahead.

Ring nodes
----------

Every node outK_p and outK_n (K = 1 to 4) takes the same route: from dcell K into the channel,
along it to the primary input of mux K+1, on to the secondary input of mux K+2, and back out
across its own tile to its bank and its tap buffer. Stage K+2 is the diagonal tile for every K,
so the eight routes differ only by the polarity swap of out4 and out3 at the wrap, which is a jog
of both tracks of a pair.

.. list-table:: Route of one ring node
   :header-rows: 1

   * - Segment
     - Length (um)
   * - dcell output to the channel
     - 3
   * - channel to the primary input of the next stage's mux
     - 26 (across) or 27.3 (down)
   * - on to the secondary input of the mux two stages ahead
     - 27.3 (down) or 26 (across)
   * - across the own tile to the own bank
     - 20
   * - top-plate strap over the bank's seven units
     - 14
   * - bank to tap buffer
     - 6
   * - jog at the wrap (every pair gets the same jog, so the lengths stay equal)
     - 2
   * - total
     - 98

.. list-table:: Wire loads at 0.2 fF/um
   :header-rows: 1

   * - Net
     - Length (um)
     - Wire (fF)
     - In
   * - each ring node outK_p, outK_n: dcell output to the channel, bank strap
     - 17
     - extracted
     - dcell and capbank layouts
   * - each ring node: channel, tile and tap runs, jog
     - 81
     - 16.2
     - ring netlist ``cw_out`` lines
   * - each mux output (outp, outn, soutp, soutn) to its dcell's gates
     - 5
     - 1.0
     - ring netlist ``cw_in`` and ``cw_sin`` lines

The first drawn cells (run F, commit f8f242d) made a tile of 17.2 x 14.75 um, and the plan's
68 um of routes between cells stood. Their wire inside the cells came out larger than the plan's
13 um a node (7.6 fF on each dcell output, 6.5 fF on each bank node, 1.8 fF on each mux output),
and the ring was too slow at ss (Design failures, 'Extracted ring too slow at ss'). The wider cells
that mended it make a tile of 20 x 18.26 um, so the pitch and the across-tile run grew and the
routes between cells became 78 um (15.6 fF) a node. The band plan's larger bank (units of
3.2 x 3.2 um, a bank of 10.52 x 21.3 um) is taller than the tile of 20 x 19.06 um, so it sets the
row pitch at 27.3 um and the routes between cells are 81 um (16.2 fF) a node. The wire inside the
cells is in Layout, 'Cells'.

Sense loads
-----------

A ring node carries a sense load only where a block outside the delay line takes it, and a dummy
only where it balances such a load on the partner node of the same stage.

.. list-table:: Sense loads on the ring nodes
   :header-rows: 1

   * - Node
     - Load
     - In
   * - out1_p
     - the counter's start input, an nfet and a pfet of 0.42/0.15
     - tspc_counter (port start), analog top
   * - out1_n
     - a copy of the start gates, placed where the start input taps out1_p
     - ring netlist
   * - out4_n, out4_p
     - one input gate each of the differential sampler, nfet 3/0.3
     - bbsampler (ports fbp, fbn), analog top
   * - out2_p, out2_n, out3_p, out3_n
     - none
     -

The sense gates are devices, so they carry no budget line in the wire table, and the plan gives
them no wire of their own. The start input and the sampler take their nodes at the tap buffers of stages one and four; their
stubs into the analog top are not in this plan and belong to the analog top's own floor plan,
with the copy on out1_n at the end of a stub as long as out1_p's. The route lengths between cells are
estimates from this plan until the ring itself is drawn.
