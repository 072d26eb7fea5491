mishift reference manual
========================

mishift draws each cell of the library from its schematic in ``cells/CELL.spice``. It runs in
Magic 8.3 in batch mode with the kit's Magic technology, reads every rule value from the kit's
KLayout deck, and hands the GDS to a finishing step in KLayout Python. The GDS after that step,
``build/gds/CELL.gds``, is the layout that signoff judges.

Running
-------

``make`` draws every cell. For one cell make runs ``mishift/draw CELL cells/CELL.spice build``,
which deletes the cell's old views, runs::

    MISHIFT_CELL=CELL timeout $MAGIC_SECONDS magic -dnull -noconsole \
        -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc mishift/build.tcl < /dev/null
    $PYTHON_EXE mishift/finish.py build/magic/CELL.gds build/magic/CELL.finish build/gds/CELL.gds

and prints the ``mishift:`` lines of Magic's log. Magic in batch mode exits with status 0 after a
script error when its standard input is at its end, and waits for console input when it is open.
``build.tcl`` therefore catches every error, prints it after ``mishift:`` and exits 1, and Magic
gets ``/dev/null`` as standard input under a time-out of ``MAGIC_SECONDS`` (120 s unless set).
When any step fails, ``mishift/draw`` prints the ``mishift:`` line that gives the cause, or says
that the time-out was reached, and deletes every view of the cell, so that nothing stale is
judged. A cell with no schematic is named as such.

A view depends on its schematic, its order file, the ``cells`` folder and the synthesiser's
sources. The folder is there so that adding or removing an order file redraws the cells.

.. list-table:: Settings of ``build.tcl``
   :header-rows: 1

   * - Variable
     - Default
     - Meaning
   * - MISHIFT_CELL
     - none
     - the cell to draw
   * - MISHIFT_NETLIST
     - ``cells/CELL.spice``
     - its schematic
   * - MISHIFT_ORDER
     - ``cells/CELL.order``
     - an optional device order, one name per word; ``mishift/draw`` takes it from the
       schematic's folder
   * - MISHIFT_RULES
     - the kit's ``sg13g2_tech_default.json``
     - the rule values
   * - MISHIFT_OUT
     - ``build``
     - where the views go

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Path
     - Written by
   * - Magic layout
     - ``build/mag/CELL.mag``
     - Magic
   * - GDS before finishing
     - ``build/magic/CELL.gds``
     - Magic, with ``random seed`` fixed
   * - finishing rectangles
     - ``build/magic/CELL.finish``
     - ``views.tcl``
   * - GDS
     - ``build/gds/CELL.gds``
     - ``finish.py``
   * - LEF
     - ``build/lef/CELL.lef``
     - Magic's LEF writer
   * - site
     - ``build/lef/mishift_site.lef``
     - ``views.tcl``, because Magic's LEF writer writes no SITE

``make lef`` copies the LEF views into ``lef/``, where they are committed. signoff's rebuilt
check compares the two.

Steps
-----

.. list-table::
   :header-rows: 1

   * - Step
     - File
     - Does
   * - rules
     - ``rules.tcl``
     - reads the deck's JSON with tcllib and looks values up by the deck's names (``NW_b1``,
       ``Cnt_c``, ``Mn_b``); a missing name or an unreadable file is an error
   * - template
     - ``template.tcl``
     - holds the row template and checks every clearance it implies before drawing
   * - netlist
     - ``netlist.tcl``
     - reads the one ``.subckt`` of X instances of ``sg13_lv_nmos``, ``sg13_lv_pmos``,
       ``sg13_hv_nmos`` and ``sg13_hv_pmos`` with ``w``, ``l`` and ``ng``, and checks its nets
   * - placement and drawing
     - ``layout.tcl``
     - chains devices that share a diffusion net, draws the hv bands, the lv pocket, ties,
       wells and rails as rectangles in nm
   * - routing
     - ``layout.tcl``
     - joins each net on one Metal2 row, reached by Metal1 in the columns of its pins
   * - views
     - ``views.tcl``
     - paints the rectangles in Magic, labels the ports and writes the views
   * - finishing
     - ``finish.py``
     - writes ThickGateOx and the edge implants in place of Magic's own

The layout code works on plain lists of rectangles and never calls Magic, so the unit tests run
it under ``tclsh``.

Netlists
--------

Names are read without regard to case, as SPICE reads them. ``vss``, ``Vss`` and ``VSS`` are one
net, the supplies are known by their upper-case names inside mishift, and each port is labelled
as the ``.subckt`` line writes it. A value without a unit is in metres, as in SPICE.

The run stops with an error that names the net or device when

* a supply port VDDH, VDDL or VSS is missing, since every cell carries the three rails,
* a port is listed twice,
* a net that is no port drives gates but touches no diffusion, which is an input left off the
  ``.subckt`` line,
* a net that is no port and drives no gate joins NMOS and PMOS diffusion, which is an output left
  off the ``.subckt`` line, or ends on a single drain or source.

The node inside a series stack touches two diffusions of one type and stays legal.

Before anything is drawn every device is checked against the room it will get. A gate must be at
least as long as Gat.a1, Gat.a2, Gat.a3 or Gat.a4 allows for its type, and its fingers must fit
in the widest cell. A finger must be wide enough for a contact, Cnt.a with Cnt.c on both sides,
and no wider than its hv band, than the NMOS band above the lv gates for an lv NMOS, or than the
VDDL NWell less NW.c at both edges for an lv PMOS. The pocket's guard ring must keep NW.f from the
VDDH NWell, and the cell must be no wider than the widest cell.

Template
--------

The row is 7.56 um high and a whole number of 0.48 um sites wide. Rows are flipped in turn and
share their rails.

.. list-table::
   :header-rows: 1

   * - Feature
     - Layer
     - Cell coordinates (um)
   * - VSS rail
     - Metal1
     - y -0.22 to 0.22
   * - VDDH rail
     - Metal1
     - y 7.34 to 7.78
   * - VDDL rail
     - Metal3
     - y 1.95 to 2.25
   * - substrate tie
     - pSD Activ, contacted
     - y -0.15 to 0.15
   * - well tie
     - Activ in NWell, contacted
     - y 7.41 to 7.71
   * - VDDH NWell
     - NWell
     - from y 4.62, NW.e1 past the well tie and both side edges
   * - hv NMOS gates
     - GatPoly over Activ
     - y 0.58 to 4.00
   * - hv PMOS gates
     - GatPoly over Activ
     - y 5.24 to 6.98
   * - lv gates
     - GatPoly over Activ
     - from y 0.78
   * - VDDL NWell
     - NWell
     - from y 0.90, top at most 2.82
   * - ThickGateOx
     - ThickGateOx
     - y -0.42 to 7.98, 0.27 um past both side edges, less the pocket above y 0.44
   * - signal rows
     - Metal2, reached by Via1
     - y 0.84 to 6.72 on a 0.42 um pitch
   * - Metal1 tracks
     - Metal1
     - x centres at 0.24 + 0.48 k
   * - widest cell
     -
     - 48 um

ThickGateOx stays whole from y -0.42 to 0.44 um under the pocket, a strip exactly TGO.f wide,
so that the oxide below the shared VSS rail is one piece whatever cell stands below. The lv
gates therefore start at 0.78 um rather than the plan's 0.69 um, TGO.d above that strip. The
VDDL NWell starts where NW.f1 allows it beside the substrate tie under the strip, and where
NW.b1 keeps it from a flipped neighbour's own pocket.

``template::clearances`` lists each clearance with the one rule it is compared with, by the
deck's name, and ``template::check`` names every row that breaks. pSD.c1 and Gat.c set how far the
tie implant and the gate end caps reach, and enter the pSD.j1, pSD.j and Gat.d rows.

Bands
-----

hv NMOS devices stand on 0.58 um and hv PMOS devices hang from 6.98 um. Source and drain
contact columns lie on the Metal1 tracks, two tracks apart for gate lengths up to 0.58 um, with
the gate midway. A chain shares a contact column between two devices that have a diffusion net
at their ends; fingers of one device alternate their source and drain. Where two chained devices
differ in width, the wider one's contact column steps its Activ down Gat.d clear of the narrower
gate. Gate contacts lie beyond the Activ, above it in the NMOS band and below it in the PMOS
band, and their Metal1 grows back over the gate to the least Metal1 area. The first and last
contact columns keep one track from the cell edges, so that Act.b holds between any two cells.
Contacts on VSS run on Metal1 into the VSS rail and contacts on VDDH into the VDDH rail. The
substrate and well ties carry a contact on every track, centred on the tie.

Pocket
------

A cell with lv devices has a pocket in its lower left, at least 0.54 um from the side edge:
the lv NMOS devices, then the VDDL NWell with the lv PMOS devices and the NWell tie, all inside
a pSD guard ring that closes on the substrate tie. The last lv PMOS column is on VDDL and is
joined on Metal1 to the NWell tie, which carries a Via1 and Via2 stack to the VDDL rail. Gate
contacts lie above the Activ, raised where the contact columns beside them are closer than M1.b.
The hv NMOS band starts right of the pocket, TGO.b and TGO.a or TGO.c clear of the opening in
ThickGateOx.

Routing
-------

Nets are routed one at a time, the one whose pins span the widest first, and among nets of equal
span the one with the most columns. The Metal2 rows run
against the kit's preferred vertical direction for Metal2 and block vertical Metal2 over the
cell, which the block will have to show it can live with. A net whose pins all lie in
one column is joined on Metal1 when nothing else is between them. Otherwise every signal row
from 0.84 um to 6.72 um is tried: Metal1 grows in each pin's column to a Via1 pad on the row, and
one Metal2 wire joins the pads. A row is taken only when none of its rectangles comes closer to
another net's Metal1, Metal2 or Via1 than the deck's rule, and among such rows the one with the
least new Metal1. A net with no such row stops the build with its name; an order file can then
give another placement.

Gates on a supply are joined to its rail after the signals. A gate on VSS or VDDH is joined on
Metal1 in its own column when nothing lies between its contact and the rail. Otherwise a Metal2
row takes it to a Metal1 drop onto the rail in the nearest free track. Gates on VDDL join the
pocket's VDDL tie like any other net. In a cell with no pocket they are joined on the Metal2 row
under the VDDL rail, which a Via2 takes up to it. A supply gate that no path reaches stops the
build with the device's name.

Finishing
---------

Magic grows ThickGateOx and the implants from each cell's own diffusion, which leaves gaps
between abutted cells. ``finish.py`` clears Magic's ThickGateOx and writes the rectangles of
``CELL.finish``: ThickGateOx over the whole cell from y -0.42 to 7.98 um and 0.27 um past both
side edges, less the pocket with a TGO.b margin above the strip, and the substrate tie's pSD
past both side edges. The opening runs through the left edge where the oxide left of it would
be narrower than TGO.f.

Stacking
--------

signoff's abutment check stacks rows with their cells aligned. ``make stacking`` runs
``tests/stacking.py``, which lays every ordered pair of cells in two rows that share a VSS rail,
the upper row flipped, at every site offset and either way round in x, fills both rows to equal
length with mishift_tap_1, and runs the kit's DRC deck on the front-end layers. Only Metal1 of
the shared rail's own net meets across the rail, so the metal rules are left to signoff.

Corpus
------

``tests/cases/corpus`` holds netlists that exercise the synthesiser: gates on every supply, gates
on the far rail and supplies written in lower case. ``make corpus`` draws them into
``build/corpus`` and runs signoff's drc and lvs on them through ``signoff/corpus.toml``, with
mishift_tap_1 as their tap.

Cells
-----

Every cell so far is drawn without an order file (2 of 2).

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Area (um2)
   * - mishift_lsup_1
     - 24
     - 87.1
   * - mishift_tap_1
     - 1
     - 3.6

The areas are the cell outlines that signoff's lvs check reported in the run of this commit.
