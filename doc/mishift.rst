mishift reference manual
========================

mishift draws each cell of the library from its schematic in ``cells/CELL.spice``. It runs in
Magic 8.3 in batch mode with the kit's Magic technology, reads every rule value from the kit's
KLayout deck, and hands the GDS to a finishing step in KLayout Python. The GDS after that step,
``build/gds/CELL.gds``, is the layout that signoff judges.

Running
-------

``make`` draws every cell. For one cell make runs ``mishift/draw CELL cells/CELL.spice build``,
which checks the cell's name, deletes the cell's old views, runs::

    MISHIFT_CELL=CELL timeout $MAGIC_SECONDS magic -dnull -noconsole \
        -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc mishift/build.tcl < /dev/null
    $PYTHON_EXE mishift/finish.py build/magic/CELL.gds build/magic/CELL.finish build/gds/CELL.gds

and shows the ``mishift:`` lines of Magic's log while Magic runs: how many placements were
drawn, how many were routed in full, the cell's width and Magic's own DRC count, and at the end
the time the whole drawing took. A drawing in which Magic's DRC, with the kit's tech file, finds
any error stops and lists them. Magic in batch mode exits with status 0 after a script error
when its standard input is at its end, and waits for console input when it is open.
``build.tcl`` therefore catches every error, prints it after ``mishift:`` and exits 1, and Magic
gets ``/dev/null`` as standard input under a time-out of ``MAGIC_SECONDS`` (120 s unless set).
When any step fails, ``mishift/draw`` prints the ``mishift:`` line that gives the cause, or says
that the time-out was reached, and deletes every view of the cell, so that nothing stale is
judged. A cell with no schematic is named as such.

A cell name starts with a letter and holds only letters, digits and underscores, as the kit's
cell names do. The name becomes part of file names and Magic commands, so ``mishift/draw`` and
``build.tcl`` refuse any other name before anything is deleted or drawn, and no file but the
cell's own five views is ever removed.

The GDS and LEF views are both targets of one drawing, so a missing LEF redraws its cell, and
every drawing writes ``build/lef/mishift_site.lef`` as well. A view depends on its schematic,
its order file, its frame file, the ``cells`` folder and the synthesiser's sources. The folder
is there so that adding or removing an order or frame file redraws the cells.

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
   * - MISHIFT_FRAME
     - ``cells/CELL.frame``
     - an optional frame for a cell without devices; ``mishift/draw`` takes it from the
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
     - Magic's LEF writer, then ``views.tcl``, which adds the Via1 and Via2 cuts and drops
       the obsolete NOWIREEXTENSIONATPIN line
   * - site
     - ``build/lef/mishift_site.lef``
     - ``views.tcl``, because Magic's LEF writer writes no SITE

   * - extracted netlist
     - ``build/extracted/CELL.spice``
     - ``signoff extract``
   * - Liberty
     - ``build/lib/mishift_CORNER.lib``
     - ``char/liberty.tcl``
   * - Verilog
     - ``build/verilog/CELL.v``
     - ``char/verilog.tcl``, from the tt Liberty

Magic's LEF writer leaves the cut layers out, and a router then lays its own Via1 beside a
cell's hidden one, where the two merge (design review finding 82). ``views::add_cuts`` writes
every Via1 and Via2 cut of the layout into the LEF from the cut rectangles that the layout
step drew: a cut on a port's net into that pin's ``PORT``, where Magic has already written the
net's metal, and any other cut into ``OBS``. ``tests/views.test`` compares the cuts of each
built LEF with the Via1 and Via2 shapes of its GDS.

``make lef`` copies the LEF views into ``lef/``, and ``make views`` copies the LEF, Liberty and
Verilog views into ``lef/``, ``lib/`` and ``verilog/``, where they are committed. signoff's rebuilt
check compares each committed view with the one just built, the Liberty figures within 1%.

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
     - holds the row template, the sizes that follow from the rules (via pads, Metal2 widths
       and least lengths, contact pitch) and checks every clearance the template implies before
       drawing
   * - netlist
     - ``netlist.tcl``
     - reads the one ``.subckt`` of X instances of ``sg13_lv_nmos``, ``sg13_lv_pmos``,
       ``sg13_hv_nmos`` and ``sg13_hv_pmos`` with ``w``, ``l`` and ``ng``, and checks its nets
   * - devices
     - ``devices.tcl``
     - maps each model to its kind and flavour, and each kind to its supply, its diffusion and
       contact layers and its least gate length
   * - placement
     - ``placement.tcl``
     - chains devices that share a diffusion net, arranges the chains, places the hv bands, and
       searches the placements for the best one that routes
   * - pocket
     - ``pocket.tcl``
     - places the lv devices, the VDDL NWell and its tie, and the guard ring
   * - drawing
     - ``drawing.tcl``
     - draws chains, gates, contacts, ties, wells and rails as rectangles in nm
   * - routing
     - ``routing.tcl``
     - joins each net on one to three Metal2 rows, reached by Metal1 in the columns of its pins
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

The reader takes the subcircuit of the cell's name and passes over any other subcircuit in the
file. An exported netlist is read as long as it holds only the lines below.

.. list-table:: Lines of a netlist
   :header-rows: 1

   * - Line
     - Read as
   * - ``.subckt CELL PORT ...``
     - the cell and its ports
   * - ``XNAME D G S B MODEL PARAMETER=VALUE ...``
     - a device, whose model is ``sg13_lv_nmos``, ``sg13_lv_pmos``, ``sg13_hv_nmos`` or
       ``sg13_hv_pmos``
   * - ``+ ...``
     - the continuation of the line above
   * - ``.ends``
     - the end of a subcircuit
   * - ``.end``
     - the end of the netlist, after the last subcircuit
   * - ``.lib``, ``.include``
     - not used, and accepted outside a subcircuit only, because the layout takes the kit's
       devices by their model names
   * - ``* ...``
     - a comment

A ``;``, or a ``$`` after white space, starts a comment that runs to the end of the line. A
``$`` inside a word is part of it, so ``n$1`` is a net name. Any other element (``M``, ``R`` or
``C`` lines, for example) is refused, as is any line outside a subcircuit that the table does not
list.

.. list-table:: Device parameters
   :header-rows: 1

   * - Parameter
     - Use
   * - ``w``, ``l``
     - width over all fingers and gate length, both required
   * - ``ng``
     - number of fingers, 1 if not given, and ``w`` must divide into them on the 1 nm grid
   * - ``m``
     - 1 only, since parallel devices are drawn as fingers with ``ng``
   * - ``ad``, ``as``, ``pd``, ``ps``, ``nrd``, ``nrs``, ``sa``, ``sb``, ``sd``
     - not used, because the layout draws its own diffusion, but each must be a number

Parameters and expressions are not read. A ``.param`` line, parameters on the ``.subckt`` line
(``wn=0.8u`` or ``params:``) and a value in braces or quotes (``w={wn}``, ``w='2*wn'``) are
refused, and the value must be written in their place (``w=0.8u``).

The run stops with an error that names the net or device when

* a supply port VDDH, VDDL or VSS is missing, since every cell carries the three rails,
* another port is named as a supply, which is a name that is or begins with VDD, VSS, VCC, VEE or
  GND, also after one letter (AVDD, DVSS), or is VPWR, VGND, VPB or VNB, in any case,
* a port is listed twice,
* two devices have the same name in any case (XMN1 and xmn1),
* a device has other than four terminals, counted up to its model, which is the first word that
  names one of the four models or else the last word before the first parameter,
* a net that is no port drives gates but touches no diffusion, which is an input left off the
  ``.subckt`` line,
* a net that is no port touches only sources and bodies, which is a supply left off the
  ``.subckt`` line (``VDD`` on PMOS sources) and leaves those devices floating,
* a net that is no port and drives no gate joins NMOS and PMOS diffusion, which is an output left
  off the ``.subckt`` line, or ends on a single drain,
* an lv gate is on VDDH, or on a net whose drains and sources are all on hv devices, since such a
  net can reach VDDH.

The node inside a series stack touches two diffusions of one type and stays legal. Note that it
must be the drain of one of its devices, because a net on sources alone is refused. An lv gate
may be on a port, on VDDL, on VSS or on a net that lv and hv devices drive together, as in the
down-shifter, whose cross-coupled lv PMOS pair is pulled down by hv NMOS.

Before anything is drawn every device is checked against the room it will get. A gate must be at
least as long as Gat.a1, Gat.a2, Gat.a3 or Gat.a4 allows for its type, and its fingers must fit
in the widest cell. A finger must be wide enough for a contact, Cnt.a with Cnt.c on both sides,
and no wider than its hv band, than the NMOS band above the lv gates for an lv NMOS, or than the
VDDL NWell less NW.c at both edges for an lv PMOS. The pocket's guard ring must keep NW.f from the
VDDH NWell, and the cell must be no wider than the widest cell.

Frames
~~~~~~

A cell without devices, a tap or a fill cell, has nothing that sets its width, so its frame file
``cells/CELL.frame`` gives it: a line ``sites N`` and a line ``ties yes`` or ``ties no``, with
``#`` comments. Without a frame file such a cell would be one site wide with ties, which the
pSD.k check below refuses, so every cell without devices needs one. A frame file for a cell
with devices, a line that is not read and a width of no sites are errors. A cell with ties
gets the substrate tie under the VSS rail and the VDDH well tie, contacted on every track, as
every drawn cell does; a cell without ties gets the rails, the VDDL rail, the VDDH NWell and
ThickGateOx only.

Before a cell with ties is drawn, mishift checks that the pSD of its substrate tie alone, the
tie's height plus pSD.c1 above and below it by the cell's width plus pSD.c1 on both sides, meets
pSD.k (0.25 um2). Beside a fill cell or at a row end that pSD stands alone. One site gives
0.54 um by 0.36 um, 0.1944 um2, so mishift_tap_1 is two sites wide (design review finding 84).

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
at their ends; fingers of one device alternate their source and drain. The chain finder takes
the devices in netlist order and joins the first one left that has the chain's last net at an
end, of the same finger width where one is left. With an order file the devices are first
split into the pocket's rows and the two bands, so a chain never mixes types or oxides. Within
each, a chain joins only the next device named, at its source or its drain, whichever shares
the chain's last net, and starts a new chain where that device shares none. A chain's first
device starts from its source or its drain, whichever gives the longer chain, which for a device
with an even number of fingers decides which net lies at both of its ends. A band whose gate
lengths leave no room for a width step joins equal widths only, and takes them as it would without
an order file. Where two chained devices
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

The NMOS and PMOS rows of the pocket each take any number of chains, found by the same chain
finder as the hv bands, left to right in the order of the placement. The guard ring stands as
high as NW.f to the VDDH NWell allows, so that the Metal2 rows between the lv gates and the ring
stay free for the pocket's nets. Their gate contacts lie above the Activ and the contact columns
beside a gate are too close for a Metal1 run past it, so a gate is reached only from a row above
it and a source or drain only from a row across its own Activ. The run stops when the lv NMOS
are too wide for the ring to keep NW.f from the VDDH NWell, when the VDDL NWell would pass the
pocket's top at 2.82 um, when the pocket holds no lv PMOS, or when no placement routes.

Placement
---------

A cell is placed more than once and the narrowest placement that routes is kept, and among
those the one with the least signal wiring, and among those the one tried first. The signal
wiring is the length of every Metal1 and Metal2 shape off the supplies, and for each Metal2 shape
four times its run beside a latch partner's Metal2 on a neighbouring row. A placement chooses, for the pocket's NMOS and PMOS rows and for the two hv bands, an order of
the chains and which of them are turned end for end. For each hv band it chooses the device
that the chain finder starts from, which changes the order of devices inside a chain, and it
starts the PMOS band at the first track, above the first track of the NMOS band, or with its end
above the NMOS band's end, where that does not widen the cell. Placements are tried in rising
distance from the one the chain finder gives, where a step in the pocket or in the PMOS band's
start counts one and a step in a band's arrangement or its first device counts two, up to 48
placements. Placements at one distance are taken in a fixed order, so a rebuilt view is
the same. A placement routes when its signals and its supply gates are all joined. When none
routes, the placements are tried once more with a spare track at the right edge, which gives a
gate on the far rail a free track to drop on. With an order file the chains of the pocket and
the bands keep its order and are not turned, the chain finder starts from the first device
named, and only the PMOS band's start is chosen.

The 48 placements are all drawn first, without their wiring, which sets each one's width. Each
then gets a bound that its wiring cannot be under: the wiring already drawn, and for each net
to route the Metal1 over the pins of each unit, the height from its lowest to its highest pin
less the Metal2 of three rows (what routing adds is joined, and only Metal1 runs upright), and
for a net of several columns a via pad in each and Metal2 from its first column to its last.
The placements are routed narrowest first and in rising order of that bound. Routing stops at
the first placement that is wider than the best one found, or whose bound is not below the best
wiring, and a placement is dropped as soon as the wiring of its routed nets and the bounds of
those left reach the best wiring. The cell that is kept is the one that routing every placement
would keep, with one exception: a placement dropped in an order of nets that a later net would
have made the router give up, and whose next order would then have come out cheaper, is lost.
Every cell of the library and the corpus was drawn with the same rectangles before and after
this search was introduced (a comparison of the layout lists in ``tclsh``, listed in design
review finding 96). The chain finder's arrangements are taken by their index, so a band of many
chains costs no more to arrange than a band of few.

Routing
-------

Nets are routed one at a time, the one whose pins span the widest first, and among nets of equal
span the one with the most columns. The Metal2 rows run against the kit's preferred vertical
direction for Metal2 and block vertical Metal2 over the cell, which the block will have to show
it can live with. A net whose pins all lie in one column is joined on Metal1 when nothing else
is between them.

For any other net, the pins are taken in units: the pins of one column form one unit unless
more than a row pitch (0.42 um) lies between them, as between the gate of an NMOS and the gate
of a PMOS in one column. Every signal row from 0.84 um to 6.72 um that a unit reaches is found
first: Metal1 grows in the column from the unit's pins to a Via1 pad on the row, and none of its
rectangles may come closer to another net's Metal1 or Via1 than the deck's rule. Sets of one and
two of those rows are then tried, and sets of three when no smaller set routes. Each unit goes
to the row of the set that it reaches with the least Metal1, every row takes a Metal2 wire from
its first to its last column, and neighbouring rows of the set are joined by Metal1 in a column
of the net or a free track whose stripe reaches both. Stripes of one column closer than M1.b
are drawn as one. The columns of a set are tested against each other as well as against what
is drawn, since they go in together: where the Metal1 of two of them leaves a gap under M1.b, or
their Via1 come closer than V1.b, the set is refused whatever nets they carry, and so is a
drop of a supply gate's row. A Via1 may touch another only where the two are one. In the pocket such a joint is found right of the guard ring, because Metal1 cannot pass the gates inside it. Joints and drops never use
the track at either side edge, where a Via1 pad's Metal2 would come within Mn.b of an abutted
cell's. A set is taken only when its Metal2 keeps Mn.b from every other net. Its cost is:

* for each unit, the Metal1 run from its pins to its row,
* for each joint, the part of its height that no pin of its column covers, and how far its
  column lies outside the columns of the two rows,
* for each row, the length of its Metal2, four times the length that it runs beside a latch
  partner's Metal2 on a neighbouring row, and 4,200 for each unit of another net that lies
  under it on that row, divided by the number of rows that the unit could reach.

The units of the last item are found once for each placement, before any net is routed, and
only units that could reach three rows or fewer count. They count whether their net is routed
already or not. The cheapest set is drawn, and of sets of equal cost the one of fewer rows,
then the one of lower rows. A via pad under M1.b from a shape of its own net is joined to it with Metal1, so that no
notch is left.

Sets are not all drawn. Each set first gets a bound that its cost cannot be under: the runs of
its units, the joints' heights less what one column of the net covers, and each row's Metal2
from its first to its last unit with that Metal2's partner and blocking charges. Sets are
drawn in rising order of that bound, and the search stops where the bound reaches the best
cost found. A joint column whose stripe would cross another net's Metal1 is passed over without
drawing it, and the columns that a net reaches are remembered until Metal1 or Via1 is added
near them.

Latch partners are the nets that gate each other's drain or source in two devices of one kind
and flavour, such as x and xb of a cross-coupled pair. Their charge keeps them off neighbouring rows
where another set or placement allows it, which is the rule chosen for the latch nodes.

When a net finds no set, the nets are routed again from the start with that net first and the
others in their previous order, until an order comes back that was tried already. That ends the
placement. Fifteen rows give at most 575 sets for a net, so the count of 3,000 sets drawn per
net stops only a search on a taller row. The build stops with the message of the chain finder's
own placement when no placement routes. The time each cell took to draw is in
``reports/draw_times.md``.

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
side edges, less the pocket with a TGO.b margin above the strip, and, in a cell with ties, the
substrate tie's pSD past both side edges. The opening runs through the left edge where the oxide left of it would
be narrower than TGO.f.

Stacking
--------

signoff's abutment check stacks rows with their cells aligned, so a cell over a flipped cell
shifted by some sites is never judged there. ``make stacking`` runs ``tests/bands.py``, which
judges pairs of cells in two rows that share a VSS rail, filled with mishift_tap_1, at every site
offset where one of them can differ from what the template proves.

Both stacking checks fill a row one site at a time. mishift_tap_1 is two sites wide, and its
shapes repeat every site, so ``stacking.one_site`` derives the filler from it: its first site,
with what reaches past its left edge, and what reaches past its right edge moved one site to the
left. The derived cell, laid at each site of the tap, must give the tap back on every layer, or
the check refuses the filler. A row of the derived cell has the tap's shapes at every site. The
fill cells have no ties, so each has a band, its whole width at the VSS rail, and is laid as a
cell. The filler that stands beside the laid cells in their own rows is always the derived tap,
so a fill cell beside a cell with a band in the same row is not laid here; signoff's abutment
check and the routed block judge that neighbour.

The template's numbers prove the device layers across a shared rail, because
``template::check`` covers every cell flipped across either rail. What can differ between two
cells near the rail is the lv pocket (its NWell, guard ring and ThickGateOx opening) and the
edges of the implants. The check therefore reads the depth d from the kit's rule values, as the
largest distance among the rules of NWell, pSD, nSD and ThickGateOx (1.8 um, NW.a1 and NW.b1
today), and takes each cell's band: the x range where those four layers, within d of the rail
and past it, differ from a row of the filler when the cell stands in such a row. A cell whose
band is empty is plain. Cells whose bands hold the same shapes on those four layers and on Activ
and GatPoly, from d before the band to d after it and counted from the band's first site, form a
group, and the first of them stands for it. A cell whose band is another's moved by whole sites
therefore joins that group. The groups come from the built GDS on every run.

The cell that stands for each group is laid in the lower row, under every cell of the library
in the upper row, flipped, in both x-mirrors, at every site offset where its band comes within
d of the other cell. Laying the band's cell in the upper row as well would add nothing: turned
by half a turn and mirrored, such a pair is one of those laid, because the filler equals its own
mirror image, which the check verifies. Two plain cells are the template's and are not laid.
Each piece is the two rows cut 2d around the band, with every shape that touches the cut whole,
and only markers within d of the rail and within d of the band count. The kit's deck runs in
its flat mode on the front-end layers with every table and its extra rules, because naming
tables would drop the extra rules, which hold TGO.a and TGO.e. The check prints the groups, the
number of pieces, each counted marker with its pair, mirror, offset and place, and the totals by
rule.

The pieces hold Activ, GatPoly, nSD, pSD, NWell, ThickGateOx and PWell only. The metal rules
are left to signoff, because only Metal1 of the shared rail's own net meets across the rail, and
the deck runs faster without contacts and metal. Without
contacts the deck cannot join two NWells through the substrate ties, so the band check can
report NW.b1 where the full check reports NW.b. That is a false alarm and never a miss. The
latch-up rules find no tie without contacts either, so their markers are not counted. A
neighbour across the rail only adds ties, and signoff's drc judges latch-up in each cell.

Rows that share the VDDH rail are not laid by either check, because no pocket lies near it and
the implants there end at the heights that the template sets. ``signoff/pending`` lists it.

``make stacking-full`` runs ``tests/stacking.py``, the check that lays every ordered pair of
cells at every site offset and either way round, fills both rows with the filler derived from
mishift_tap_1 and runs the whole front-end deck. It costs the square of the library (1616
stacked pairs and 1446 s on 2 cores for four cells, in the CI run of commit 186697f), so it
stays out of CI. ``make stacking-compare`` runs both checks side by side with ``tests/stacking_compare.py``
on the library, on each corpus cell with a band and on the planted cases, and writes
``reports/stacking_compare.md``. A marker of either check is placed by its rule, the group whose
band it lies near, the other cell, the mirror, where the other cell stands against the band and
where the marker lies against the band, with the band's cell turned into the lower row.

Corpus
------

``tests/cases/corpus`` holds netlists that exercise the synthesiser. ``make corpus`` draws them
with one Magic process a core, each in a run folder of its own under ``build/corpus/run``, and
copies the GDS and LEF of each drawing that succeeded into ``build/corpus/gds`` and
``build/corpus/lef``. It then runs signoff's drc and lvs on them through ``signoff/corpus.toml``,
with mishift_tap_1 as their tap, and prints how many passed both (``scripts/corpus_count.tcl``).

.. list-table::
   :header-rows: 1

   * - Netlists
     - Exercise
   * - case_gate_rails, case_tie, case_lower_vss, case_pocket_rails, case_pocket_vddl_gate
     - gates on every supply and on the far rail, supplies in lower case
   * - lsup_buffered, lsup_buffered_out2
     - the conventional shifter with a buffered input, A, an and ab in the pocket, with one- and
       two-finger output stages
   * - lsup_out2, lsup_out4
     - two- and four-finger output stages
   * - lsup_smallest, lsup_largest
     - every finger as narrow as a contact allows, and as wide as the bands and the pocket take
   * - lsdn_pair
     - hv pull-downs into a cross-coupled lv PMOS pair on VDDL with an lv output inverter, the
       down-shifter's structure
   * - hv_inv2, hv_inv4, hv_buf3, hv_nand2, hv_nor2, hv_aoi21
     - hv logic with two, three and four fingers
   * - lsup_case_a, lsup_case_b, lsup_case_c
     - conventional shifters with sizes drawn at random inside the bands, in which a gate column
       and a drain column of one net, 0.24 um apart, both drop onto one row
   * - els_holders_left
     - the enable level shifter with EN-switched holders on ``mi`` and ``mo``, with an order file
       that puts them at the left of the NMOS band

``make corpus`` prints how many netlists passed both checks, and the CI log holds that count for
each commit. A netlist that does not draw clean stays in the corpus with a row in
``signoff/pending``.

Two larger cases stand outside the corpus: ``tests/cases/hv_chain40.spice``, a chain of 20 hv
inverters, and ``tests/cases/els_twice.spice``, two copies in one cell (52 devices) of mishift_els_1 as it
was at commit 705eb5b, with its EN holders (``tests/cases/els_landed.spice``). ``tests/cases/generate.tcl`` writes both, and ``tests/draw.test`` checks that the
committed files are what it writes, draws both and prints their times. The chain must draw, and
els_twice is refused, because every placement of it is wider than the widest cell of 48 um.

Characterisation
----------------

``make char`` extracts every cell with ``signoff extract`` and characterises the netlists that it
writes, which are the ones signoff's arcs check simulates again. ``char/characterise.tcl`` runs
one ngspice job per arc, cell and corner and one per cell and corner for the leakage states, as
many at once as ``JOBS`` (the number of cores unless set), each with one thread in its own folder
under ``build/char/CORNER/CELL``. It then writes ``build/lib/mishift_CORNER.lib`` for tt, ss and ff,
and ``char/verilog.tcl`` writes the Verilog models from the tt Liberty. The cells, the supply of
each pin, the function and the level-shifter and isolation attributes are listed in
``char/cells.tcl``. The arcs are found from the function: for each input, the levels of the other
inputs at which it moves the output, and the sense with which it does. A pin that moves the
output both ways is refused.

.. list-table:: Characterisation grid and thresholds
   :header-rows: 1

   * - Quantity
     - Value
   * - input transition, 20% to 80%
     - 0.05, 0.2, 0.5, 1.0 and 2.0 ns, a straight ramp of 1/0.6 of that from rail to rail
   * - output load
     - 0.365, 2, 7.5, 20 and 50 fF
   * - delay
     - from 50% of the input pin's own supply to 50% of VDDH
   * - transition
     - 20% to 80% of VDDH
   * - largest time step
     - 10 ps, or one eighth of the point's faster output transition where that is shorter

An arc's deck loads the models once. It first runs the slowest point (2.0 ns and 50 fF) with 40 ns
after each edge, and sizes the window after each edge of every grid point from what it measured,
1.25 times the larger delay plus the larger transition, plus 0.2 ns. Each point is then set with
``alterparam`` and ``reset`` and holds a rising and a falling input edge. It is simulated with a
largest step of 10 ps, and where the faster of its two output transitions is under 80 ps it is
simulated again with a largest step of one eighth of that transition, and its figures are taken
from that run. A measure that fails, a point missing from the log or a figure that is no number
fails the job, and a failed job fails ``make char``. Where more than one state of the other inputs lets a pin move the output, each is
simulated and each table takes the slowest at every point. Every arc of the present cells has one
such state.

.. list-table:: Figures of the Liberty files
   :header-rows: 1

   * - Figure
     - How it is taken
   * - cell_rise, cell_fall, rise_transition, fall_transition
     - the grid above, by the output's edge
   * - rise_power, fall_power
     - the charge each supply delivered from the input edge to the end of its window, times
       the supply's voltage, less the leakage of the state after the edge over the window, and,
       for a rising output, less the load's C times VDDH squared; one group for each supply that
       a pin of the cell is on
   * - pin capacitance
     - the charge into the pin over each input edge divided by the pin's own swing, at 0.2 ns and
       7.5 fF; ``capacitance`` is the mean of the rising and falling figures
   * - leakage_power
     - an operating point in every state of the inputs, for each supply; a high input's gate
       current counts with the input's own supply, which feeds the driving cell
   * - cell_leakage_power
     - the mean over the states of the sum over the supplies

Each Liberty file has pg_pin groups for VDDH, VDDL and VSS with a voltage_map, and
related_power_pin and related_ground_pin on every signal pin. The shifters carry
is_level_shifter, level_shifter_type LH, input_voltage_range (1.08 V to 1.32 V) and
output_voltage_range (3.0 V to 3.6 V), with level_shifter_data_pin on A. mishift_isolo_1 and
mishift_els_1 carry is_isolation_cell, with isolation_cell_enable_pin on EN and
isolation_cell_data_pin on A, and mishift_els_1 also level_shifter_enable_pin on EN.
mishift_tap_1 has area and supply pins only, and is dont_use. Input pins carry no internal
power of their own, so the energy of an input edge that leaves the output where it is (EN while
A is low) is not in the files.

Each Verilog model has its supply ports inside ```ifdef USE_POWER_PINS``, the function as an
``assign``, and a specify delay for each arc, the tt Liberty's cell_rise and cell_fall at 0.2 ns
and 7.5 fF.

signoff's logic and arcs checks simulate the extracted cells again at tt, ss and ff. On
mishift_tap_1, which has no logic, the bench ``tap`` (``benches/tap.tcl``) stands in for them
with the row tap_current, at most 1 nA from VDDH and VDDL together at an operating point.

The arcs check simulates one grid point of each table and its sharp bends. The bench ``tables``
(``benches/tables.tcl``) judges the committed Liberty of each corner at the two smallest loads of
every delay and transition table, at every input transition, where the output edges are fastest.
It drives the input with the straight ramp and reads the thresholds of the Liberty file, holds
the other inputs at each level at which the pin moves the output and takes the slowest. Each
point is simulated with a largest step of one eighth of the faster output transition in the table
and again with half that step. The finer run is judged, and only when the two runs agree within
a quarter of the allowance, else the bench fails. The row liberty_small_loads allows no entry
that differs from the finer run by more than 5% or 2 ps. The entries are listed in
``tables.md`` in the bench's run folder. signoff's fault char_coarse_step keeps every point of
the characteriser at 10 ps and characterises mishift_isolo_1 at ff again, and the row must fail
on the Liberty that it writes.

Cells
-----

Every cell but mishift_els_1 is drawn without an order file. mishift_els_1 has one, because the
chain finder alone gave its PMOS band five or six chains and routed ``s`` and ``mi`` across the
whole cell (design review findings 43 and 44).

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Area (um2)
   * - mishift_lsup_1
     - 24
     - 87.1
   * - mishift_els_1
     - 48
     - 174.18
   * - mishift_isolo_1
     - 13
     - 47.17
   * - mishift_tap_1
     - 2
     - 7.26
   * - mishift_fill_1
     - 1
     - 3.63
   * - mishift_fill_2
     - 2
     - 7.26
   * - mishift_fill_4
     - 4
     - 14.52

The areas are the cell outlines that signoff's lvs check reported in the run of this commit.

Clamp-low isolation
~~~~~~~~~~~~~~~~~~~

mishift_isolo_1 is the clamp-low isolation cell of the always-on domain, Y = A & !EN. It is a
3.3 V cell on VDDH and VSS built from thick-oxide devices only. An hv inverter makes ``an`` from
A, and an hv NOR2 of ``an`` and EN drives Y, so Y follows A while EN is low and is held low while
EN is high. The cell carries the template's VDDL rail but has no device on it.

.. list-table::
   :header-rows: 1

   * - EN
     - A
     - Y
   * - 0
     - 0
     - 0
   * - 0
     - 1
     - 1
   * - 1
     - 0 or 1
     - 0

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
   * - A
     - input
     - VDDH
   * - EN
     - input
     - VDDH
   * - Y
     - output
     - VDDH
   * - VDDH
     - supply
     - 3.3 V, always on
   * - VDDL
     - supply
     - 1.2 V, rail only
   * - VSS
     - supply
     - common ground

Both inputs swing to VDDH, so the cell's own ``levels`` in ``signoff/mishift.toml`` drive A and
EN between 0 and ``vdd`` in place of the library's VDDL level for A.

.. list-table:: Devices of ``cells/mishift_isolo_1.spice``
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Fingers
     - Role
   * - XMPI
     - sg13_hv_pmos
     - 1.5 / 0.40
     - 1
     - input inverter
   * - XMNI
     - sg13_hv_nmos
     - 0.6 / 0.45
     - 1
     - input inverter
   * - XMPY1A, XMPY1B
     - sg13_hv_pmos
     - 1.5 / 0.40 each
     - 1 each
     - NOR pull-up from VDDH to ``yp``, gate EN
   * - XMPY2
     - sg13_hv_pmos
     - 3.0 / 0.40
     - 2
     - NOR pull-up from ``yp`` to Y, gate ``an``
   * - XMNY1
     - sg13_hv_nmos
     - 1.0 / 0.45
     - 1
     - NOR pull-down, gate ``an``
   * - XMNY2
     - sg13_hv_nmos
     - 1.0 / 0.45
     - 1
     - NOR pull-down, gate EN

The NOR has the sizes of the corpus netlist hv_nor2, with one finger in each NMOS. The two
series PMOS of 3.0 um against one NMOS of 1.0 um balance the edges that EN causes, and the
inverter's 1.5 um PMOS against its 0.6 um NMOS balances those that A causes. The extracted cell
at tt, with a 0.2 ns input transition and 7.5 fF on Y, rises 192 ps and falls 186 ps after A, and
rises 105 ps and falls 109 ps after EN (``lib/mishift_tt.lib`` of this commit).

XMPY1 is written as two parallel single-finger devices, which lvs merges into one. The chain
finder then places them on either side of XMPY2, and the PMOS band is one chain of six contact
columns on ``an``, VDDH, ``yp``, Y, ``yp`` and VDDH. As one two-finger device XMPY1 left ``yp`` at
both of its own ends and needed a second chain, which made the cell 15 sites wide. The cell is
drawn without an order file, 13 sites wide (6.24 um), and its outline is 47.17 um2, the figure
mishift_isolo_1.area_um2 of signoff's lvs check in the run of this commit.
