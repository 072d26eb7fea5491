The block mishift_block
=======================

mishift_block shows that the row cells place, route and pass the kit's DRC and LVS in a real
block. ``make block`` places and routes it with OpenROAD, writes its GDS with KLayout and prints
its figures; ``make test`` runs it as the place-and-route stage, before signoff, whose routed
check judges the block's database and GDS.

Netlist
-------

``block/mishift_block.v`` is structural Verilog. An eight-bit bus ``data_l`` from the VDDL
domain crosses into the VDDH domain through eight mishift_els_1, whose EN is the VDDH input
``hold``, and leaves through eight mishift_isolo_1 clamped by the VDDH input ``iso`` as
``data_h``. A valid strobe ``valid_l`` crosses through mishift_lsup_1 and its own
mishift_isolo_1 to ``valid_h``. VDDH, VDDL and VSS are ports. The instances leave their supply
pins out, because OpenSTA's Verilog reader takes no supply pin that Liberty lists as a
``pg_pin``; ``block/route.tcl`` connects every cell's VDDH, VDDL and VSS pins to the supply nets
by name. The tap and fill cells are not in the Verilog, because they have no logic and their
places follow from the floorplan. ``route.tcl`` adds them, so every row cell of the library
stands in the placed and routed block. Each later cell issue adds its cell to the Verilog.

.. list-table:: Instances
   :header-rows: 1

   * - Cell
     - Count
     - Placed by
   * - mishift_els_1
     - 8
     - the netlist
   * - mishift_isolo_1
     - 9
     - the netlist
   * - mishift_lsup_1
     - 1
     - the netlist
   * - mishift_tap_1
     - 17
     - ``tapcell``, as end cap and as tap
   * - mishift_fill_1, mishift_fill_2, mishift_fill_4
     - 109 in all
     - ``filler_placement``, in every gap

Floorplan and power grid
------------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Why
   * - rows
     - 5 rows of 200 mishift_site, flipped in turn (N, FS)
     - about 60% of the rows for the cells and taps
   * - margins
     - 10.08 um at the sides, two row heights (15.12 um) below and above
     - whole Metal2 pitches (0.48 um) and whole row heights, so that the track grids meet the
       cells' pin grid in normal and flipped rows
   * - tracks
     - Metal1 to Metal5, 0.48 um apart from x = 0.24 um and 0.42 um apart from y = 0
     - the technology LEF's pitches; the vertical tracks pass over the cells' pin columns at
       0.24 + 0.48 k um
   * - taps
     - mishift_tap_1 at both row ends and ``tapcell -distance 40``, twice LU.b
     - see below
   * - fill
     - mishift_fill_4, mishift_fill_2 and mishift_fill_1 in every gap
     - two cells two sites apart break TGO.e (design review finding 83)
   * - VSS, VDDH
     - the cells' Metal1 rails, 0.44 um, as follow-pins
     - the template's rails
   * - VDDL
     - Metal3 stripes 0.30 um wide over the cells' VDDL rails, 1.95 um above a normal row's
       lower edge and 5.31 um above a flipped row's, 15.12 um apart
     - the template's VDDL rail
   * - straps
     - Metal4, vertical, 1.2 um wide, VDDH, VDDL and VSS 1.2 um apart, every 30.72 um;
       Metal5, horizontal, 1.2 um wide, every 15.12 um, to the die's edge
     - every supply joins its rails and stripes through Metal4, and Metal5 carries the
       supply pins
   * - pins
     - signal pins placed by ``place_pins`` on Metal3 at the side edges or on Metal4 at the
       lower and upper edges (in the run below all 20 on Metal4 at the lower edge), and the
       supply pins on the Metal5 straps at the side edges
     - 
   * - routing
     - Metal2 to Metal5, ``detailed_route -droute_end_iter 20``
     - a count limit on the router's iterations

The kit's deck bounds latch-up by LU.a and LU.b, 20 um from any p+ diffusion in an NWell to an
NWell tie and from any n+ diffusion in the p-well to a substrate tie, and by LU.c to LU.d1, which
bound how far a tie reaches beyond its contacts. Every mishift cell carries its substrate tie
under the VSS rail and its VDDH well tie over its whole width, and the lv pocket has its own, so
these rules hold within each cell wherever it stands. The tap is the row end and adds ties, and
the fill cells have no diffusion. ``route.tcl`` reads LU.b from the deck's rule values and sets
the tap distance to twice that. ``tapcell`` then puts a tap every 40 um in the lowest and
highest rows and every 80 um, offset by 40 um, in the rows between. The lowest and highest rows
therefore hold segments of 39.04 um between taps, and ``route.tcl`` stops if the widest cell
(mishift_els_1, 23.04 um) would not fit in one. A tap distance of LU.b itself left segments
shorter than mishift_els_1 (design review finding 87). The routed check runs the kit's whole
deck, the latch-up rules with it, on the block.

Row ends must line up. ThickGateOx reaches 0.27 um past the row end, so row ends that stand two
or three sites apart across a shared rail break TGO.e or TGO.f (design review finding 91). The
floorplan has no blockage, and every row spans the core.

Writing the GDS
---------------

``block/gds.py`` reads the routed DEF with KLayout's LEF/DEF reader, with the technology LEF,
the site and every cell's LEF view, and maps each LEF layer to its GDS layer through the kit's
layer map, less the instance names and outlines. Each placed cell comes from its own GDS. The
reader takes a flipped cell's offset from its LEF size: without the cells' LEF it placed every
cell of a flipped row one row too low (design review finding 85). A placed cell without a LEF
view or a GDS, and a LEF size that differs from the cell's outline on the die area's layer of
the map (189/4), stop the script.

Figures
-------

``block/figures.py`` reads the DEF, the cells' LEF, OpenROAD's log and the detailed router's
violation report, and writes ``build/block/route.txt``. It sums the wire length of each layer
from the DEF's routes, and that sum must agree within 1 um with the total that the detailed
router printed last, which it gives in whole um (the fraction cut off, in the runs seen). The utilisation counts the cells and taps
against the rows; fill is left out.

.. list-table:: Figures of ``make block`` in the CI run of commit fb0c4bb, on 2 cores
   :header-rows: 1

   * - Figure
     - Value
   * - die
     - 116.16 um by 68.04 um
   * - rows
     - 96.00 um by 37.80 um, 5 rows
   * - utilisation
     - 59.9% (cells and taps); the fill cells fill the rest
   * - largest distance between neighbouring taps in a row
     - 79.68 um
   * - wire length
     - Metal2 243.60 um, Metal3 418.86 um, Metal4 433.92 um, Metal5 0 um
   * - vertical Metal2
     - 223.44 um, 117.18 um of it over the cells
   * - pins without access points
     - 0 of 53
   * - detailed routing
     - 0 violations after 3 iterations
   * - place-and-route stage (``make block``)
     - 53 s

In the same run, signoff's routed check found every row cell in the block as now drawn, no
violation of the kit's deck and the 279 devices of the netlist in the extracted layout. It does
not judge the block's timing, antennas or density. The later changes to ``route.tcl`` (the site,
the VDDL rail and the tap width read from the LEF views) wrote the same DEF in a run outside
CI.

The cells' Metal2 routing rows are horizontal, against the kit's vertical Metal2. The router
still reached every pin and ran 117 um of vertical Metal2 over the cells, and did the rest of
the vertical wiring on Metal4.
