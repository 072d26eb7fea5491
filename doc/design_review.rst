Design review
=============

The project keeps its own review table here. Findings 1 to 10 are the review of the plan that was
made before any design work. Finding 11 is the first case of the second review of the plan.
Findings 12 to 16 were found while the synthesiser was written and run against the kit's DRC deck
and signoff. Findings 17 to 22 come from a review of the changed template by one reviewer who had
only the plan and the template as built, with probes on the kit's DRC deck. Findings 23 to 31
come from a review of the landed core that was tried as a new user would try it on a clean
clone. Findings 32 to 40 come from a review of the routing change (several Metal2 rows for a net,
any number of chains in the pocket, the placement search) by one reviewer who had only the
requirements and the plan as changed, and finding 41 from the delay bench of mishift_lsup_1.
Findings 42 to 45 were found while mishift_els_1 and its benches were built, and findings 46
to 51 come from a review of that change by one reviewer who had only the requirements, the plan
and the changed cell, manual sections and order file, with probes on the schematic. Findings 52
to 56 and 60 were found while the off state and the current benches of mishift_els_1 were repaired, and
findings 57 to 59 come from a review of that circuit change by one reviewer who had only the
requirements, the plan and the changed cell, with probes on the schematic. Findings 61 to 66
were found while mishift_isolo_1, the characteriser and the Liberty and Verilog writers were
built and run against signoff's logic, liberty and arcs checks. Findings 67 to 73 were found
while the band check replaced the full stacking check in CI, findings 74 to 79 come from a review
of the band check's argument by one reviewer who had only the requirements, the changed plan
section and the manual's section with the check's code, with probes on the kit's deck,
finding 80 from the runs that planted the new stacking cases, and finding 81 from the
side-by-side run. Findings 82 to 84 are the plan review's findings from the trial place and
route (LEF without cuts, two-site gaps, the lone row-end tap) as they were built, and findings
85 to 90 were found while the fill cells, the LEF cuts and the routed block were built and run
through signoff's routed check. Findings 91 to 95 come from a review of that change by one
reviewer who had only the requirements and the plan, with the change and probes on the kit's
deck. Findings 96 to 105 were found while the synthesiser was repaired after it was tried as a
new user would try it: names, large netlists, netlist mistakes and exported netlists. Findings
106 and 107 were found while the router was repaired for conventional shifters drawn with
sizes at random. Findings 108 to 115 were measured on mishift_els_1 before it was changed to
hold its state with VDDL off whatever EN does, findings 116 to 120 are findings 19 to 23 of the
plan review of the fourth plan change, findings 121 to 126 come from a review of that circuit
change by one reviewer who had only the requirements, the plan and the changed cell, with probes
on the schematic, finding 127 was found while the cell was sized, and finding 128 by the bench
``tables``. A cover that names a ``signoff/pending`` row is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Cover
   * - 1
     - The hv NMOS band began 0.22 um from the substrate tie's pSD where pSD.j1 asks 0.40 um,
       the hv PMOS band left no room for pSD.i1 below the well tie, and signal tracks sat
       0.12 um from the rails.
     - high
     - Gates from 0.58 to 4.00 um and from 5.24 to 6.98 um, signal rows from 0.84 to 6.72 um.
       ``template::check`` reads every rule of the plan's list before anything is drawn and
       names the broken rule.
     - ``tests/template.test`` (pSD.j1 and NW.b1 5 nm past and 5 nm inside, pSD.i1 5 nm past);
       signoff drc on every cell in CI.
   * - 2
     - Magic grows ThickGateOx per cell, so abutted cells and a one-site fill left gaps narrower
       than TGO.e, and ties flush with the side edges had no NWell, ThickGateOx or pSD
       enclosure at a row end.
     - high
     - ``mishift/finish.py`` writes ThickGateOx over the whole cell, 0.27 um past both side
       edges, less the pocket, and the tie's pSD past the side edges. NWell reaches NW.e1 past
       both side edges. mishift_tap_1 is the row end.
     - signoff drc (each cell between taps) and abutment (every pair and flip, rows that share
       rails) in CI.
   * - 3
     - Cutting mo away from the complementary OR leaves Y = A & !EN, so the planted netlist
       fault passes every check. A patch to the schematic alone leaves a stale layout.
     - high
     - The netlist cut disconnects MN2's drain from mo, and every fault's build reruns mishift.
     - The layout faults ``els_pins_exchanged_layout`` and ``els_mirror_cut_layout`` in
       ``signoff/mishift.toml``, each rebuilding the cell and failing lvs in signoff's faults
       check. The netlist faults ``els_pins_exchanged_netlist`` and ``els_mirror_cut_netlist``
       patch the schematic, rebuild the cell and fail logic.
   * - 4
     - The down-shifter put VDDH on thin-oxide gates.
     - high
     - hv NMOS pull-downs into a cross-coupled lv PMOS pair on VDDL, and a safe-operating bench
       for every cell.
     - ``plan:cell:mishift_lsdn_1``; the soa bench in signoff's spec check, rows
       lsup_lv_stress and els_lv_stress, at most 1.331 V at ff in the run of this commit, and
       ``tests/benches.test`` (soa-hand: mishift_lsup_1 at tt within 0.1 V of VDDL).
   * - 5
     - An error in the Magic driver exited with status 0, or hung with standard input open, so
       a stale layout was judged as new.
     - high
     - ``mishift/build.tcl`` catches every error and exits 1, make runs Magic under
       ``timeout`` with standard input from ``/dev/null``, and the cell's old views are deleted
       before it is drawn.
     - ``tests/rules.test`` and ``tests/netlist.test``: a garbled rule file, a missing rule, a
       garbled netlist, an unknown device and a device wider than its band each end Magic with
       status 1, print the cause and leave none of the stale views planted before the run.
   * - 6
     - The lowest-input-supply study overran the CI budget.
     - high
     - 8 bisection steps, five combinations in CI, the full matrix as a make target of its own
       (``make study-full``, which comes with the study and does not exist yet), jobs across the
       cores, and the time of every stage in the CI log.
     - Stage times in every CI log (``scripts/stage``); the study itself is
       ``plan:study:lowest-input-supply``.
   * - 7
     - The area goals were below what the template allows.
     - medium
     - Stretch goals of 55 and 80 um2.
     - The stretch rows in signoff. mishift_lsup_1 is 87.1 um2, listed as
       ``plan:spec:lsup_area_goal``.
   * - 8
     - An always-on keeper outdrives MN1 at 0.6 V on its gate.
     - medium
     - The 0.6 V goal stays a stretch row. The keepers of mishift_els_1 are 0.3/1.9 um and
       carry 0.58 times MN1's current at the lowest working VDDL at sf and -40 C, which is
       stated in ``doc/els.rst`` with the runs at four keeper lengths.
     - ``reports/els_keepers.md`` (``make report-keepers``) and ``reports/vmin_corners.md``
       (``make report-vmin``, sf and fs at -40 C on the extracted cell);
       ``plan:spec:els_vddl_min_goal`` and ``plan:study:lowest-input-supply``.
   * - 9
     - The critical-charge hand check could not catch a factor of 2.
     - medium
     - Compare at mi with its keeper held off, against C x (V0 - Vtrip), and report masked
       pairs as no upset below 1000 fC.
     - ``plan:study:hand-checks``.
   * - 10
     - The lowest-supply criterion accepted Y switching while a mirror node rested near 2 V.
     - medium
     - A supply works only when every internal node settles within 10% of a rail and the VDDH
       current falls below 100 nA.
     - ``tests/benches.test`` (verdict-unsettled: Y switches while ``mi`` rests at 1.9 V and
       the run does not work; the settle cases 0.1 mV past and inside the band); the vmin bench in
       signoff's spec check, rows els_vddl_min and lsup_vddl_min.
   * - 11
     - At ss the bisection of mishift_lsup_1 runs from 0.3 V to 1.08 V, which is also the row's
       limit. A cell that fails at every supply moves only the lower bound, never simulates
       1.08 V and returns 1.08 V, which meets the row.
     - high
     - The vmin bench must simulate the nominal VDDL first and print no figure, so that the row
       fails, when the cell does not work there; its tests get a cell that works at no supply.
     - ``tests/benches.test`` (vmin-search-nominal-first, vmin-search-fails-nominal, and
       vmin-dead-cell, which runs the bench on ``tests/cases/vmin_dead.spice`` and finds one
       run, at 1.2 V, and no figure).
   * - 12
     - The lv gates began at 0.69 um. A flipped neighbour's ThickGateOx reaches 0.42 um, and
       TGO.d asks 0.34 um between ThickGateOx and a thin-oxide gate, so the gates must start at
       0.76 um.
     - high
     - The template check reads TGO.d as well. Finding 17 moved the limit on to 0.78 um.
     - ``tests/template.test`` (TGO.d 5 nm past).
   * - 13
     - Below the pocket the substrate tie lies inside a flipped neighbour's ThickGateOx, so
       NW.f1 (0.62 um) applies to the VDDL NWell, and a flipped neighbour's own pocket puts a
       second VDDL NWell that NW.b1 keeps 1.8 um away when the deck cannot see the two as one
       net.
     - high
     - The VDDL NWell starts at the larger of the two, 0.90 um, derived from the rules. The
       guard ring keeps NW.f1 from the NWell where a flipped neighbour's ThickGateOx covers its
       lower end.
     - ``template::clearances`` (NW.f1 and NW.b1 rows); signoff abutment in CI.
   * - 14
     - With the pocket 0.54 um from the side edge, the ThickGateOx strip left of the pocket is
       0.54 um wide, under TGO.f (0.86 um), in a cell alone.
     - medium
     - The finishing step opens ThickGateOx through the side edge as well wherever the strip
       beside the pocket would be narrower than TGO.f.
     - signoff drc of mishift_lsup_1 in CI.
   * - 15
     - In the pocket a gate contact placed at Cnt.e above the Activ is 0.15 um from the Metal1 of
       the neighbouring source and drain contacts, under M1.b.
     - medium
     - Where the neighbouring contact columns are closer than M1.b, the gate contact is raised
       until its Metal1 keeps M1.b from theirs, and the contact Metal1 grows away from the gate.
     - signoff drc of mishift_lsup_1 in CI.
   * - 16
     - signoff's spec row for an area reads the bounding box of every layer, 111.65 um2 for
       mishift_lsup_1 with its wells and ThickGateOx past the edges, where the cell outline is
       87.1 um2.
     - low
     - None in the design: the cell outline, which signoff's lvs check reports as
       ``mishift_lsup_1.area_um2``, stands in.
     - ``plan:tool:spec-area``.
   * - 17
     - With the pocket opened through the lower edge, a pocket cell over a flipped cell shifted
       by some sites leaves the oxide below the shared VSS rail open where only one opening
       lies: TGO.e where the openings overlap by less than 0.86 um and TGO.f where they miss
       each other by less than 0.18 um. signoff's abutment check stacks cells aligned only.
     - high
     - ThickGateOx stays whole from -0.42 to 0.44 um under the pocket, the lv gates start at
       0.78 um and the guard ring keeps NW.f1 from the NWell up to the strip. The stacking
       check lays every pair at every site offset.
     - ``make stacking`` in CI, and the ``[[fault]]`` pocket_opening_through_edge, which puts
       the old opening back and must fail it; ``plan:tool:abutment-offsets``.
   * - 18
     - Where a flipped neighbour's ThickGateOx or the strip covers the lower end of the guard
       ring, NW.f1 asks 0.42 um between the ring and the VDDL NWell, not NW.f's 0.24 um.
     - high
     - The ring gap is derived from NW.f1 and the height of the strip above the NWell's lower
       edge.
     - signoff drc and abutment, ``make stacking``.
   * - 19
     - The lv PMOS implant reaches 0.30 um past the Activ, so a guard ring placed NW.f above the
       NWell leaves 0.22 um between the two implants, under pSD.b.
     - medium
     - The ring's top strip keeps pSD.b beyond the PMOS implant.
     - signoff drc of mishift_lsup_1.
   * - 20
     - The routing rows are horizontal Metal2, against the kit's vertical Metal2, and block
       vertical Metal2 routes and Via1 pin access over the cell.
     - medium
     - None yet: whether the block routes over the cells is measured when the block is built.
     - ``plan:finding:metal2-rows``.
   * - 21
     - The 0.30 um VDDL rail on a 0.42 um track leaves 0.17 um to a wire on the next Metal3
       track, so each rail takes three of the row's Metal3 tracks.
     - low
     - None: the rail's width is the plan's.
     - The block's routing, not built yet.
   * - 22
     - The VDDL NWell start of 0.90 um keeps NW.b1 from a flipped neighbour's pocket, though the
       two wells are one net once the grid joins them and only NW.b applies.
     - low
     - None: the deck cannot see the join in a cell array, so the larger distance stays.
     - ``template::clearances``.
   * - 23
     - A gate on VSS or VDDH was drawn floating and the run ended with status 0, because routing
       passed over every pin on those nets. A gate on VDDL in a cell with no pocket was never
       joined to the VDDL rail.
     - high
     - Gates on VSS and VDDH are joined to their rail, on Metal1 in their own column or over a
       Metal2 row to a drop in the nearest free track, and the run stops naming the device when
       neither is possible. Gates on VDDL in a cell with no pocket are joined on the row under
       the VDDL rail and a Via2.
     - ``tests/layout.test`` (layout-gates-on-rails, layout-gates-on-rails-apart, layout-tie),
       which follow the drawn metal by geometry; ``make corpus`` (signoff drc and lvs of
       case_gate_rails and case_tie).
   * - 24
     - Supply names were compared with regard to case, so a netlist that wrote ``vss`` drew a
       source on a floating signal net with status 0, though SPICE and LVS read it as VSS.
     - high
     - Every name is read without regard to case. The supplies take their upper-case names inside
       mishift and each port keeps its own spelling on its label.
     - ``tests/netlist.test`` (netlist-case, netlist-port-spelling), ``tests/layout.test``
       (layout-lower-case-supply); ``make corpus`` (case_lower_vss).
   * - 25
     - A port left off the ``.subckt`` line was drawn as an internal net with no pin, and the cell
       passed LVS because the schematic is also the reference.
     - high
     - The netlist reader stops, naming the net, at an internal net that drives gates and touches
       no diffusion, one that joins NMOS and PMOS diffusion and drives no gate, and one that ends
       on a single drain or source. It also asks for the three supply ports and refuses a port
       listed twice. A series node stays legal.
     - ``tests/netlist.test`` (netlist-no-output, netlist-no-input, netlist-dangling,
       netlist-series-node, netlist-no-supply-port, netlist-port-twice, netlist-magic-no-output).
   * - 26
     - A length with no unit is in metres. ``l=0.45`` painted a gate 0.45 m long until the 120 s
       time-out, wrote a log of 20 MB or more, and make showed only Magic's last five lines.
     - medium
     - Every device is checked against the room it will get before anything is drawn: gate
       lengths against Gat.a1 to Gat.a4 and the widest cell of 48 um, finger widths against a
       contact and the band or the pocket, and the guard ring against the VDDH NWell.
       ``mishift/draw`` prints the ``mishift:`` line of a failed run, or says that the time-out
       was reached.
     - ``tests/netlist.test`` (netlist-magic-no-unit), ``tests/layout.test`` (layout-short-gate
       to layout-cell-widest), ``tests/make.test`` (make-shows-cause, make-time-out).
   * - 27
     - ``$(wildcard cells/%.order)`` expanded to nothing when the Makefile was read, so adding an
       order file left the old layout.
     - medium
     - The rule names the order file through secondary expansion, and the ``cells`` folder is a
       prerequisite as well, so that adding or removing an order file redraws.
     - ``tests/make.test`` (make-order-added, make-order-edited, make-order-removed).
   * - 28
     - A build that stopped before Magic left all five old views, and a failed finishing step
       left the LEF and the ``.mag``, so stale views could be judged.
     - high
     - ``mishift/draw`` deletes every view of the cell first and again after any failure.
     - ``tests/make.test`` (make-no-pdk, make-finish-fails, make-shows-cause, make-time-out).
   * - 29
     - ``make build/gds/nosuch.gds`` said only that there was no rule for the target.
     - low
     - ``mishift/draw`` names the missing ``cells/NAME.spice``.
     - ``tests/make.test`` (make-no-schematic).
   * - 30
     - In the template check the row labelled pSD.i1 compared against pSD.d1 and repeated the
       pSD.d1 row, so its test passed only through that duplicate, and the row labelled Gat.c
       compared against Gat.d.
     - medium
     - Each row names one rule and is compared with that rule's value, by construction, and the
       check names every row that breaks. The gate end-cap rows are Gat.d rows. Rows were added
       for the VDDL tie under the rail's Via2 (NW.e) and the lv gate end caps (Gat.d).
     - ``tests/template.test``: a case 5 nm past and 5 nm inside for each of the 33 rows that a
       template number can break, and a test that lists the three rows of the derived VDDL
       NWell edge as the only ones without a case.
   * - 31
     - ``doc/lsup.rst`` named A falling as the slow edge, where the sizing runs show the rise
       slower at sf with VDDH = 3.6 V, ``doc/mishift.rst`` gave the wrong routing order, finding
       6 named a make target that does not exist yet, and the README left out the stacking stage
       and the tools patch and timeout.
     - low
     - The text is corrected.
     - None; text only.
   * - 32
     - Two pocket cells abutted with their pockets facing, one of them flipped about Y, would
       leave ThickGateOx narrower than TGO.f between the two openings.
     - high
     - None needed. The finishing step runs the opening through the side edge wherever the oxide
       beside it would be narrower than TGO.f, so facing openings merge.
     - signoff abutment (every pair in every flip) in CI, which passed on mishift_lsup_1.
   * - 33
     - Metal2 rows block the block router's vertical Metal2 and its access to pins.
     - high
     - Not fixed here. It stays open until the block is routed.
     - ``signoff/pending`` (plan:finding:metal2-rows).
   * - 34
     - The charge on latch partners on neighbouring rows is soft, misses their Metal1 side by
       side and leaves the extracted delay of mishift_lsup_1 out of any check.
     - high
     - The placement search, the partner charge and units of pins that may go to different rows
       brought the rise and fall ratios from 1.244 and 1.499 to 1.061 and 1.140. The Metal1 of
       x and xb in neighbouring columns follows from the cross-coupled chain and is not avoided.
       ``benches/parasitics.tcl`` measures the ratios and ``reports/parasitics.md`` gives them
       (1.048 and 1.139 with the 0.2 ns transition from 20% to 80%, finding 55).
       The ratio is a report, not a limit of the specification, so no check gates it.
     - ``tests/parasitics.test``, ``tests/routing.test`` (routing-coupling, routing-partners,
       routing-units); ``make report-parasitics``.
   * - 35
     - The down-shifter's lv PMOS drains reach only the rows across their Activ, and the VDDL
       tie's Via2 stands in the row at 2.10 um, so x and xb might find no rows out of the pocket.
     - high
     - The guard ring stands as high as NW.f allows, a net may take two or three rows, and the
       pocket chains are ordered and turned by the placement search. The structure routes.
     - corpus lsdn_pair (drc and lvs in CI); ``tests/routing.test`` (routing-down-shifter,
       routing-rows, routing-ring-high).
   * - 36
     - A Via1 pad in the first or last track ends its Metal2 0.095 um from the side edge, so two
       abutted cells would be 0.19 um apart where Mn.b asks 0.21 um. Joints and drops could take
       those tracks.
     - high
     - Joints and drops keep off the two edge tracks. Device columns already start one track
       in. A cell that then routes in no placement is tried once with a spare track, which
       case_tie needs (2.88 um instead of 2.40 um).
     - ``tests/routing.test`` (routing-edges, routing-inner-tracks); corpus case_tie.
   * - 37
     - Supply gates joined after the signals might stop a build that another placement would
       finish, and the paths of the pocket's supply columns were not stated.
     - medium
     - A placement routes only when its supply gates are joined too, and the next placement is
       tried when they are not. VSS columns of the lv NMOS run on Metal1 into the VSS rail and
       VDDL columns are routed to the VDDL tie like a signal net. The manual says so.
     - corpus case_pocket_rails and case_pocket_vddl_gate (drc and lvs in CI).
   * - 38
     - The reroute order, what the count of 3,000 row sets bounds, and the time for a large
       cell were not stated.
     - medium
     - The manual states the reorder rule, that 15 rows give at most 575 sets a net, and the
       9.6 s that lsdn_pair took to draw.
     - ``tests/routing.test`` (routing-search-bounded); the corpus stage time in each CI log.
   * - 39
     - The raised guard ring lies outside the template's check.
     - medium
     - The ring's top is set NW.f below the VDDH NWell by construction, inside the ThickGateOx
       opening, and the existing check stops a ring that would come closer.
     - ``tests/routing.test`` (routing-ring-high); signoff drc on every corpus cell.
   * - 40
     - The text left tie-breaks, the order file's reach and the meaning of latch partners
       unclear.
     - low
     - The manual states that placements at one distance come in a fixed order, that an order
       file fixes the chains of the pocket and the bands, and that partners gate each other's
       drain or source.
     - None; text only.
   * - 41
     - mishift_lsup_1's extracted delay grew by 24% on the rise and 50% on the fall against its
       schematic, because the PMOS band started at the first track and x and xb ran side by side
       across the cell.
     - high
     - The PMOS band may start over the NMOS band, the chain finder may start from another
       device, placements are compared by their wiring, a net may take two rows where that is
       shorter, and the two gates of the output inverter may go to different rows. The ratios
       of extracted to schematic delay are 1.061 on the rise and 1.140 on the fall, from the
       earlier shell form of the parasitics bench (a 0.2 ns ramp from rail to rail) run on the
       working tree while the layout was changed. No limit of the specification applies to
       them (finding 34).
     - ``reports/parasitics.md`` (``make report-parasitics``).
   * - 42
     - The settle criterion of finding 10 fails mishift_els_1 at every supply, because the
       series nodes ``mx``, ``sp`` and ``yp`` rest between two devices that are off. A probe of
       the schematic at tt, whose deck is not in the repository, read ``mx`` at 0.95 V 10 us
       after A rose.
     - medium
     - The criterion is applied to every internal net on a gate, which the bench reads from
       the netlist it simulates. A series node drives no gate and draws no current through a
       following stage, and the VDDH current limit still covers any path through it. ``my``
       drives MP1 and MP2 and rested 0.45 V below VDDH with A low, so MKY now lifts it.
     - ``tests/benches.test`` (subcircuit-gates, the settle cases); ``doc/els.rst``, Settling.
   * - 43
     - The chain finder joins only devices of equal finger width where widths may mix, and
       even-fingered devices only on their source side, so mishift_els_1 was drawn with five
       or six PMOS chains, 21.6 to 26.4 um wide, in 41 to 82 s against the 10 s budget.
     - high
     - With an order file, a chain goes on while the next device named shares a diffusion net
       on either side, and a chain's first device takes the side that gives the longer chain.
       The PMOS band holds three chains, the least its nets allow, and the cell draws in about
       3 s at 22.56 um. Cells without an order file are drawn as before.
     - signoff drc, lvs and abutment of mishift_els_1; the draw time in the build stage of
       each CI log.
   * - 44
     - The falling delay of mishift_els_1 at ss at 50 fF was 3.09 ns extracted against 1.73 ns
       on the schematic, past the 2.5 ns limit, because ``s`` and ``mi`` took 10.4 fF and
       8.0 fF of wiring.
     - high
     - The order file places the complementary OR beside the output NOR and the mirror's input
       branch over MN1, and the mirror, the inverter path and the complementary OR were
       resized. The extracted delay is 1.98 ns at ss.
     - signoff's spec check, row els_delay_50f.
   * - 45
     - With mishift_els_1, 47 sites wide, the stacking check lays 954 pairs instead of 240 and
       took 910 s on 2 cores in CI instead of 131 s. signoff's faults check runs the pocket
       fault's command on a clean copy and on the faulty one, which would have stacked every
       cell twice more and brought CI near its 60 minutes.
     - medium
     - The pocket fault stacks mishift_lsup_1 alone (``make stacking STACKED=mishift_lsup_1``),
       which is the cell it was written against and still catches it. The stacking stage
       stacks every cell once.
     - The time of the stacking and signoff stages in each CI log; signoff's faults check.
   * - 46
     - With VDDL off and EN high, MN1 and MN2 hold nothing, and leakage can lift ``mo`` or
       ``mi`` off VSS until the complementary OR or the inverter path conducts. The isolation
       bench, a transient of 80 ns, could not see it. The reviewer's DC solutions and 1 s
       transients of the schematic gave 16 uA at ff, 0 C and 3.0 V, 1.4 uA at tt, -40 C and
       3.0 V and 1.3 uA at fs, 125 C and 3.0 V. Transients of 10 ms from the states that A
       leaves, run afterwards as probes whose decks are not in the repository, ended at those
       points with ``mi`` and ``mo`` at VDDH and under 1 nA, so what the cell settles to over
       seconds is not decided.
     - high
     - The isolation bench solves the DC state, with the solver started from the two states A
       leaves. Holders of
       ``mi`` and ``mo`` switched by EN were tried at 0.9, 1.9 and 3.8 um and left the cell
       between states after A fell with EN high (92 uA extracted at tt with 0.9 um, 10 and 4 of
       30 corners on the schematic with 1.9 and 3.8 um), so the cell has none. The row
       els_off_current_wide repeats the isolation row at -40, 0 and 125 C and 3.0 and 3.6 V. It
       fails at ff, 0 C and 3.0 V with 501 nA on the extracted cell and stays open.
     - signoff's spec check, rows els_off_current and els_off_current_wide; the corpus netlist
       els_holders_left keeps the holder variant drawn. Finding 52 replaces the fix.
   * - 47
     - A device in the order file that cannot join the chain before it silently starts a new
       chain, so a mistyped order gives a worse layout without a word.
     - medium
     - None in the code. A new chain where the nets do not join is how a file names several
       chains, so it is no error. The manual states the rule, and the NMOS line of
       mishift_els_1 gives two chains by that rule.
     - ``tests/routing.test`` (chains-ordered).
   * - 48
     - The order-file rule might join an lv and an hv device, or an NMOS and a PMOS, that share a
       net, or devices whose widths the band cannot step between.
     - low
     - Held. The devices are split into the pocket's rows and the two bands before the order
       applies, and a band without room for a width step joins equal widths only. The manual
       now says both.
     - ``tests/routing.test`` (chains-width-first, chains-ordered).
   * - 49
     - ``doc/els.rst`` gave 14 devices in the PMOS band, which holds 12, and called the first
       device of a chain turned where its source or drain is chosen.
     - low
     - Both corrected. Three chains is the least for the PMOS band, because six of its diffusion
       nets touch an odd number of device ends.
     - None; text only.
   * - 50
     - The settle rule for gate nets stands in the project's manual while the plan still says
       every internal node.
     - low
     - The plan is not the project's to edit. ``doc/els.rst`` and the vmin bench state the rule,
       finding 42 gives the reason, and the manual now says that an hv net's low level is judged
       against 10% of VDDL.
     - ``tests/benches.test`` (verdict-unsettled, verdict-series-node).
   * - 51
     - ``doc/els.rst`` put the static current with A high down to the lv PMOS, while VDDH carries
       3.93 of the 3.97 nA at tt, and the bench summed the supplies without showing each.
     - low
     - The static bench prints each supply apart, and the manual gives both.
     - signoff's spec check, row els_static.
   * - 52
     - With A low, EN raised and VDDL then switched off, the first drawn mishift_els_1 let
       ``mo`` drift off VSS for about 100 ms. At ff, 0 C and VDDH = 3.0 V the schematic settled
       with ``mo`` at 0.78 V and 16.1 uA from VDDH, and at ff, -40 C and 3.6 V it drew 33.8 uA
       at 10 ms before it settled at 1.3 pA. The isolation bench solved one DC state and read
       0.05 nA at tt, a figure that no history reaches.
     - high
     - EN forces the state that A low gives: an hv inverter makes ``enb``, XMNE cuts MN1 from
       VSS, XMPH pulls ``mi`` to VDDH and XMNH pulls ``mo`` to VSS, so no device fights another
       while EN is high. The isolation bench runs five histories into VDDL off with EN high to
       100 s and reads the settled current, and prints the largest VDDH current from 1 us to 1 s
       after VDDL switches off. The resume bench runs ten histories out of EN high.
     - signoff's spec check, rows els_off_y, els_off_current, els_off_current_wide,
       els_off_switch and els_resume at tt, ss and ff; ``tests/histories.test``.
   * - 53
     - The static bench read the current about 40 ns after an edge, where the mirror's current
       still falls roughly as 1/t: 3.83 nA for A high and EN low, against 0.07 nA at 2 us and
       0.0017 nA at the operating point on the extracted cell at tt. It never reached A high
       with EN high by a rising A.
     - medium
     - The static bench runs 28 histories into the four states (power-up in both orders, every
       sequence of A and EN edges, VDDL off and on again with EN high) to 100 s, and takes the
       worst settled current of each state. A current that moved more than 1% in its last
       decade fails. An operating point from the end state of each worst history must agree
       within 20%.
     - signoff's spec check, rows els_static and els_static_second; ``tests/histories.test``
       (the settle cases, a history left out, the worst pick in both orders, a stand-in cell
       whose current is known by hand).
   * - 54
     - ``make report-vmin`` and ``make report-keepers`` failed on a clean machine with
       "Unknown model type psp103va", because their ngspice ran without the kit's start-up
       file. Inside signoff the same bench worked, because signoff names its own.
     - medium
     - Every bench and report script runs ngspice through one runner in ``benches/bench.tcl``,
       which writes the start-up file that loads the kit's compiled models into a folder that
       SPICE_USERINIT_DIR names, as signoff does, unless signoff has named one already.
     - ``tests/benchlib.test``; each of the four report targets, run once with an empty HOME
       when the runner was written.
   * - 55
     - The 0.2 ns input transition was written two ways. ``benches/parasitics.sh`` drove a 0.2 ns
       full ramp (0.12 ns from 20% to 80%) and ``benches/delay.sp`` 0.2 ns from 20% to 80%,
       which gave 247 ps and 295 ps for one rising edge of mishift_lsup_1 at 7.5 fF. The vmin
       and soa benches also used the full ramp.
     - medium
     - One definition in ``benches/bench.tcl`` (a straight ramp of 0.2/0.6 ns) that every bench
       and report uses. The reports were run again.
     - ``tests/benchlib.test`` (the 20% and 80% points of an edge are 0.2 ns apart).
   * - 56
     - The planted layout fault els_mirror_cut_layout erased the one contact column of ``mo`` in
       the NMOS band. XMNH adds a second, so the fault's build stopped.
     - low
     - ``tests/faults/drain_box.tcl`` takes the device as well and erases each column of ``mo``
       next to MN2's own gates, one box for each.
     - signoff's faults check, els_mirror_cut_layout.
   * - 57
     - The holders act only while EN is high. When EN falls before VDDL returns and the gap
       lasts milliseconds, or VDDL falls while EN is low, ``mi`` or ``mo`` drifts as in the
       first cell. In the reviewer's probes of the schematic, whose decks are not in the
       repository, ``mo`` reached 0.86 V and VDDH drew 32 uA at 10 ms at ff, -40 C and 3.6 V,
       and Y rose to VDDH at about 17 ms with A low. A gap of 20 us was harmless, and Y took
       the state of A once VDDL returned in every case.
     - medium
     - None in the circuit. The isolation protocol keeps EN high from before VDDL falls until
       VDDL is valid, and ``doc/els.rst`` states it. Cross-coupled NMOS keepers on ``mi`` and
       ``mo`` would hold the mirror without VDDL but fight every edge of A and raise the lowest
       working VDDL, and were not tried. The project's row els_gap_current bounds the VDDH
       current of such a gap at 1 uA and was missed (13.6 uA at tt, 137 uA at ff, extracted).
       Finding 108 closes it with keepers that let go while the input changes.
     - The resume bench's gap histories, rows els_gap_current and els_gap_flips.
   * - 58
     - A falling EN with A high now switches the mirror before Y rises, so the EN to Y rising
       delay at 50 fF grew from 0.31 to 0.82 ns at tt, 0.46 to 1.38 ns at ss and 0.22 to
       0.55 ns at ff, and depends on VDDL (1.65 ns at ss with VDDL at 0.95 V). No row bounds it.
     - low
     - None. ``doc/els.rst`` gives the figures, and the Liberty views time the EN arc as
       characterised (extracted, 0.2 ns and 50 fF: 1.02 ns at tt, 1.76 ns at ss and 0.67 ns at
       ff in the files of the commit that added them).
     - signoff's arcs check on the EN to Y tables; the resume bench's histories in which EN
       falls with A high.
   * - 59
     - The change costs a little delay and lowest working VDDL: on the schematic the A to Y
       rising delay at 50 fF went from 0.749 to 0.792 ns at tt and 1.216 to 1.304 ns at ss, and
       the lowest working VDDL moved by at most 10 mV at tt, ss, ff, sf and fs.
     - low
     - None needed. The worst delay is the falling one, which did not move, and both stay well
       inside their limits. The extracted figures before and after are in ``doc/els.rst``.
     - signoff's spec check, rows els_vddl_min and els_delay_50f.
   * - 60
     - At -40 C the VDDH current with VDDL off is 25 to 45 fA, and it moved 3.9% from 100 ms to
       1 s and 1.4% from 10 s to 100 s, changes of about 1 fA. ngspice solves each current only
       to within its abstol of 1e-15 A, and a run at 1e-16 A did not end in 10 minutes, so a 1%
       rule cannot be decided there and the isolation row failed as unsettled.
     - medium
     - The reads go on to 100 s, and a change of no more than abstol (1 fA) counts as settled
       besides a change of at most 1%. The bench sets abstol from the same value that the rule
       reads. 1 fA is a ten-millionth of the 100 nA limit.
     - ``tests/histories.test`` (settle-abstol-inside, settle-abstol-past); the isolation rows
       at -40 C.
   * - 61
     - The first Liberty leakage counted the VDDH and VDDL sources only. signoff's arcs check
       counts every source, and the gate current of a high A is drawn from the driving cell: at
       ff the A-high state of mishift_lsup_1 read 55 pW in Liberty against 236 pW in ngspice,
       and the check still passed it.
     - medium
     - A high input's gate current counts with the input's own supply in each leakage state,
       and the totals now equal signoff's figures (136.8 pW at tt for that state).
     - ``tests/char.test`` (char-states-input-current); signoff's arcs check, leakage items.
   * - 62
     - The VDDH current of mishift_els_1 decays roughly as 1/t after an edge, and was still
       4.6 uA at the end of a 3 ns window after A fell (tt). An energy figure therefore depends
       on where its window ends, and the settled current at that time is no leakage.
     - low
     - Each window ends 1.25 times the arc's largest delay plus transition, plus 0.2 ns, after
       its edge, and the leakage subtracted is the operating point of the state after the edge.
       The tail past the window is not in the files. signoff's energy figure agreed within 1%
       (1223 against 1219 fJ at tt).
     - signoff's arcs check, energy items.
   * - 63
     - A window sized from the slowest grid point is too short for any point that is slower,
       and the measures can still succeed on a delayed copy of the input, so the delay is read
       but the energy windows overlap.
     - medium
     - Each edge of each point must end within its window, by the input's 50% point plus the
       delay plus the transition, or the job fails.
     - ``tests/char.test`` (char-window-inside, char-window-past).
   * - 64
     - Input pins carry no internal power, so the energy of an input edge that leaves the
       output where it is (EN while A is low, which switches ``enb`` and the holders of
       mishift_els_1) is missing from power analysis.
     - low
     - None yet. ``doc/mishift.rst`` (Characterisation) states it.
     - None.
   * - 65
     - A netlist fault that moves MN2's drain onto a net of its own cannot be built, because
       mishift refuses a net that leads nowhere.
     - low
     - The patch ties MN2's drain to VSS, its own source, which leaves ``mo`` with no pull-down
       while EN is low, as design review finding 3 asks.
     - signoff's faults check, els_mirror_cut_netlist (caught by logic).
   * - 66
     - The pin capacitance is read at one point (0.2 ns, 7.5 fF). On A of mishift_els_1 the
       charge over swing ranged from 7.7 to 13.4 fF over the edges and points that signoff
       simulated at tt, and the file gives 13.2 fF.
     - low
     - None needed. rise_capacitance and fall_capacitance are given apart, and signoff's check
       passes each within its factor.
     - signoff's arcs check, capacitance items.
   * - 67
     - Laying every ordered pair of cells at every site offset costs the square of the library:
       1616 stacked pairs and 1446 s on 2 cores for the four cells after mishift_isolo_1 (CI of
       186697f), against a 120 s budget, and hours for the thirteen cells of the plan.
     - high
     - ``make stacking`` runs the band check (``tests/bands.py``), which lays only the pieces
       where two cells' pocket and implant bands can meet. The full check stays as
       ``make stacking-full``, outside CI.
     - The stacking stage's time in the CI log; ``reports/stacking_compare.md``.
   * - 68
     - The band check is sound only if cells differ near a shared rail in nothing but their
       pocket and implant layers. Bands that held device layers would never group.
     - high
     - The template's numbers prove the device layers across a shared rail, because
       ``template::check`` covers every cell flipped across either rail. Bands are taken on
       NWell, pSD, nSD and ThickGateOx within d of the rail, as differences from a row of the
       filler, and d is the largest distance among those layers' rules in the kit's rule file.
       The groups are found from the built GDS on every run.
     - ``tests/bands.test`` (a well one grid step inside and one outside d, bands that differ by
       one shape in both orders, a band moved by whole sites, a missing or unreadable GDS or
       LEF, a missing rule file); the side-by-side runs in ``reports/stacking_compare.md``.
   * - 69
     - A group never laid against itself misses the pocket opening through the lower edge,
       whose markers all come from mishift_lsup_1 over a flipped mishift_lsup_1.
     - high
     - Every group is laid against itself and every other group, plain included, in both
       mirrors, at every offset where the bands come within d.
     - ``tests/bands.test`` (bands-self, bands-plain-rows); the fault
       pocket_opening_through_edge, whose command now stacks every cell.
   * - 70
     - Cutting a piece makes errors of its own. Clipped at the cut, the library's pieces gave
       7424 markers outside the counting windows, and reading them into one report took about a
       minute of the run.
     - medium
     - Each piece takes every shape that touches its cut whole, which left 60 markers outside
       the windows, and only markers within d of the rail and within d of a band count.
     - ``tests/bands.test`` (bands-window, one grid step inside and outside); the side-by-side
       runs.
   * - 71
     - The kit's DRC runner drops its extra rules, which hold TGO.a and TGO.e, whenever tables
       are named. A band check run on five named tables found the planted pocket fault at 3 of
       the 10 places where the full check found it.
     - high
     - The band check runs every front-end table and the extra rules, as the full check does.
     - The planted case pocket_opening_through_edge in ``reports/stacking_compare.md``.
   * - 72
     - The deck's start-up on every table costs about 50 s on 2 cores whatever the layout, and
       its deep mode took twice the time of its flat one on the flat pieces.
     - medium
     - Pieces hold only Activ, GatPoly, nSD, pSD, NWell, ThickGateOx and PWell, and the deck runs
       in its flat mode. The metal rules are left to signoff, because only Metal1 of the shared
       rail's own net meets across the rail.
     - The stacking stage's time in the CI log; the side-by-side runs.
   * - 73
     - Rows that share the VDDH rail are laid by neither stacking check. PMOS pSD ends at
       7.38 um, exactly pSD.d1 from the well tie and 0.36 um from its mirror across the rail
       against pSD.b's 0.31 um, so a cell whose implants near VDDH differ could meet another
       cell's devices at some offset.
     - medium
     - None yet. No pocket lies near that rail, and its implants end at the heights that the
       template sets, which ``template::check`` proves only for a cell against itself flipped.
     - ``plan:stacking:vddh-rail`` in ``signoff/pending``.
   * - 74
     - A band was laid only against other bands and a row of the filler, and a group only
       through its first cell. pSD that reached 0.12 um further past the lower edge than the
       tie's implant met another cell's hv NMOS gate at pSD.j1 in the full check at offsets -1
       to 1, and the band check laid no such piece, because the plain cell was replaced by the
       filler. The result also depended on which member of a group was named first.
     - high
     - The cell that stands for each group is laid under every cell of the library, plain ones
       included, at every offset where its band comes within d of that cell, and the group key
       holds Activ and GatPoly within d of the band, so a group's cells agree there.
     - The planted case oxide_past_lower_edge, whose oxide below the lower edge meets the lv
       devices of a flipped pocket cell, as a [[fault]] on ``make stacking`` and in
       ``reports/stacking_compare.md``; ``tests/bands.test`` (bands-plain-cells, bands-moved).
   * - 75
     - The manual gave a wrong reason for leaving contacts out, since every piece keeps whole
       shapes. Without contacts the deck cannot join NWells through the ties, so two NWells of
       one net closer than 1.8 um would be reported as NW.b1 where the full check reports NW.b.
     - low
     - The manual states the real reasons (the metal rules are signoff's, and the deck runs
       faster) and that such an NW.b1 would be a false alarm, never a miss.
     - The side-by-side runs, where no rule is found by the band check alone.
   * - 76
     - d comes from rule names only. NBL.c and NBL.d (3.2 and 2.2 um) act on the nBuLay that the
       deck grows from NWell, LU.b is a distance of 20 um, and the extra rules carry fixed
       numbers in the deck, so d does not follow them.
     - low
     - None needed today. The pocket is at most 1.92 um tall, which grows no nBuLay near the
       rail, and ThickGateOx's largest rule plus its overhang (0.86 plus 0.42 um) stays under
       1.8 um. A taller pocket would need d to be revisited.
     - None.
   * - 77
     - A plain row laid once, the band's cell laid only in the lower row and a mirrored cell's
       band taken from the unmirrored one all assume that the filler equals its own mirror
       image.
     - low
     - The check compares the filler with its mirror image on the four band layers and stops
       when they differ.
     - ``tests/bands.test`` (bands-filler-mirror).
   * - 78
     - Both stacking checks fill rows with the filler, so effects that need three cells (a notch
       in merged pSD or ThickGateOx, two pockets at their 0.54 um side clearance leaving 0.54 um
       of ThickGateOx against TGO.f) are never laid, and signoff's abutment lays rows aligned
       only.
     - low
     - None. The manual says that the checks judge pairs in rows filled with the filler.
     - signoff's abutment check, for aligned rows only.
   * - 79
     - Metal off the rail's net near the lower edge (a pocket net's Metal2 row, say) could meet
       another cell's metal at a site offset, and signoff lays rows aligned only.
     - low
     - None yet. No check lays metal at site offsets.
     - None.
   * - 80
     - The kit's deck joins every contact to all of Activ, so in any stacked pair every NWell
       joins the shared VSS net and NW.b1 (1.8 um between NWells of different nets) never fires
       across the rail. A tab of the pocket NWell down to 0.80 um passed the full check.
     - low
     - None in the stacking checks. The template derives the pocket NWell's lower edge from
       NW.b1, half of it from the rail, so its mirror across the rail lies exactly NW.b1 away.
     - None by the deck; ``tests/template.test`` states why the derived edge has no case.
   * - 81
     - Pieces without contacts leave the deck's latch-up rules no tie, and LU.a fired at 4
       places in the band pieces of the corpus cell case_pocket_vddl_gate, where the full check
       found nothing.
     - medium
     - The band check does not count latch-up markers and prints how many there were. A
       neighbour across the rail only adds ties, so stacking cannot break a latch-up rule, and
       signoff's drc judges them in each cell between taps. A latch-up marker of the full
       check shows in the side-by-side report as found by the full check alone.
     - ``tests/bands.test`` (bands-window); ``reports/stacking_compare.md``.
   * - 82
     - Magic's LEF writer leaves the Via1 and Via2 cuts out, so a router lays its own Via1 beside
       a cell's hidden one and the two merge: a trial block failed V1.a 11 times and M2.c1 5
       times.
     - high
     - ``views::add_cuts`` writes every cut of the layout into the LEF, in the pin's port on a
       port's net and in OBS elsewhere.
     - ``tests/views.test`` (cuts-built compares each built LEF's cuts with its GDS). The block
       does not show the hazard: with ``views::add_cuts`` taken out, one run outside CI routed
       it the same way and signoff's routed check passed it, so that check is no cover here.
   * - 83
     - ThickGateOx reaches 0.27 um past both side edges, so two cells two sites apart leave
       0.42 um against TGO.e's 0.86 um.
     - high
     - mishift_fill_1, mishift_fill_2 and mishift_fill_4, drawn from netlists without devices
       and frame files; the block fills every gap and the README says that a row must be
       filled.
     - signoff's drc, abutment and routed checks; ``build/block/route.txt`` (filled_pct).
   * - 84
     - mishift_tap_1 alone at a row end, beside a fill cell, has 0.54 by 0.36 um of pSD at its
       substrate tie, 0.19 um2 against pSD.k's 0.25 um2. A taller pSD in the one-site tap broke
       pSD.j1 at 61 places in signoff's abutment check: the template keeps the hv NMOS gates
       exactly pSD.j1 from the tie's pSD of the cell across the rail.
     - medium
     - mishift_tap_1 is two sites wide, and mishift checks before drawing that the tie's pSD of
       every cell with ties meets pSD.k alone.
     - ``tests/layout.test`` (frame-tie-area-short, frame-tie-area-enough); signoff's drc and
       routed checks, where each row's end tap has nothing on its outer side; one run of the
       kit's deck on the tap and on each fill cell alone, outside CI, found nothing.
   * - 85
     - KLayout's DEF reader, without the cells' LEF, made each cell a macro of no size and
       placed every cell of a flipped row one row too low. The first routed check found NW.c,
       NW.c1, NW.e1 and NW.f 104 times, and its LVS found the supply and output ports shorted
       through the substrate.
     - high
     - ``block/gds.py`` reads every cell's LEF view with the DEF and stops when a placed cell
       has no LEF view or no GDS.
     - ``tests/block.test`` (gds-placed checks a flipped cell's box, gds-no-lef, gds-no-cell);
       signoff's routed check.
   * - 86
     - The stacking checks fill rows one site at a time and refused the two-site tap. With
       mishift_fill_1 as the filler, every cell with ties had a band over its whole width: 2472
       pieces, 138 s on 8 cores.
     - medium
     - ``stacking.one_site`` derives a one-site filler from the tap and refuses a filler whose
       shapes do not repeat every site; the derived cell laid at both of the tap's sites must
       give the tap back. 1890 pieces, 125 s on 2 cores in the CI run of 9daf3d6, over the
       stage's 120 s (``signoff/pending``, plan:budget:stacking).
     - ``tests/stacking.test`` (stacking-one-site, stacking-one-site-differs,
       stacking-tap-derived).
   * - 87
     - ``tapcell`` with a distance of 20 um, LU.b itself, left row segments shorter than
       mishift_els_1, which could not be placed.
     - low
     - The tap distance is twice LU.b, read from the deck, and ``route.tcl`` stops when the
       segments that it leaves in the lowest and highest rows cannot hold the widest cell. Taps
       alone then leave some diffusion farther than LU.b from a tap in the rows between, but
       every cell ties its own substrate and well over its whole width, so LU.a and LU.b hold
       in each cell.
     - signoff's routed check, which runs the deck's latch-up rules on the block;
       ``tests/block.test`` (block-lu-b, block-widest).
   * - 88
     - Magic writes NOWIREEXTENSIONATPIN into every LEF, which LEF 5.6 made obsolete, and
       OpenROAD warned once per cell.
     - low
     - ``views::drop_obsolete`` drops the line.
     - ``tests/views.test`` (lef-obsolete).
   * - 89
     - The cells' Metal2 routing rows are horizontal, against the kit's vertical Metal2, and a
       trial left 2% of mishift_els_1's width free for a vertical Metal2 wire.
     - low
     - None needed: in the block every pin had access points and the router ran 117 um of
       vertical Metal2 over the cells, the rest of the vertical wiring on Metal4.
     - ``build/block/route.txt`` (pins_without_access, metal2_vertical_over_cells_um);
       ``doc/block.rst``.
   * - 90
     - A wire-length figure summed from the DEF could misread a route statement and still
       look plausible.
     - low
     - ``block/figures.py`` holds each layer's sum to the detailed router's own total within
       1 um and refuses points after a via, diagonal segments and statements it does not read.
     - ``tests/block.test`` (figures-case by hand, figures-wire-inside, figures-wire-past).
   * - 91
     - Row ends that do not line up across a shared rail fail: two taps at row ends two sites
       apart across the VDDH rail broke TGO.e, and three sites apart across the VSS rail broke
       TGO.f, because ThickGateOx reaches 0.27 um past every cell edge. One site apart was
       clean.
     - low
     - None in the cells. The README and ``doc/block.rst`` say that row ends must line up, and
       the block's rows all span its core.
     - None; a floorplan with blockages or macros would need its own check.
   * - 92
     - ``block/gds.py`` took a stale LEF view, 0.48 um narrower than the cell's GDS, with exit
       0 and placed the flipped taps 0.48 um off their places, over their neighbours.
     - medium
     - The script stops when a placed cell's LEF size differs from its outline on 189/4.
     - ``tests/block.test`` (gds-size).
   * - 93
     - ``views::add_cuts`` files a cut by its net, so a pin with two ports would get every cut
       of its net in both, and a cut of a port's net away from the pin's metal would still go
       into the port. Magic writes one port a pin, with all of the net's metal, and every built
       LEF passed a comparison of each cut with its port's metal.
     - low
     - A pin with more than one port stops the run.
     - ``tests/views.test`` (cuts-two-ports, cuts-built).
   * - 94
     - A cell without devices and without a frame file would be one site wide with ties, which
       the pSD.k check always refuses, and the manual called that the default.
     - low
     - The manual says that every cell without devices needs a frame file.
     - ``tests/layout.test`` (frame-tie-area-short).
   * - 95
     - The stacking checks fill the rows around a laid cell with the filler derived from the
       tap, so a fill cell beside a cell with a band in the same row, across the rail from a
       third cell, is never laid, although the block has such neighbours.
     - low
     - None in the stacking checks. The manual names the gap; signoff's abutment check lays
       every pair side by side and the routed block has them.
     - signoff's abutment and routed checks, for aligned rows only.
   * - 96
     - ``mishift/draw`` removed the old views with an unquoted list, so a cell named ``g space``
       deleted ``space.gds`` in the project's root and a cell named ``*`` deleted every GDS, LEF
       and Magic view in the output folder, ``mishift_site.lef`` among them. Both runs then
       stopped with "no subcircuit", which hid the loss. Names with a dot or a slash stopped
       with Magic's or the shell's words.
     - high
     - A cell name must start with a letter and hold only letters, digits and underscores, as
       the kit's cell names do. ``mishift/draw`` and ``build.tcl`` refuse any other name before
       anything is deleted, and every path is quoted.
     - ``tests/draw.test`` (draw-name-*, with the cases of ``tests/cases/cell_names.txt``).
   * - 97
     - Draw time grew steeply with the device count: a chain of hv inverters took 38 s for 20
       devices, 524 s for 36 and did not finish in 1500 s for 40, and lsup_buffered took 26.1 s
       and hv_aoi21 22.4 s against the 10 s a cell that the plan allows (runs of
       ``mishift/draw`` on commit b672746, each pinned to one core). The chain finder's
       arrangements built every order of a band's chains for each placement, every one of the
       48 placements was routed in full, and every row set of every net was drawn.
     - high
     - An arrangement is taken by its index. The placements are routed in rising order of a
       bound on their wiring and dropped once they cannot beat the best, row sets are drawn in
       rising order of a bound on their cost, a column's drawing is remembered until metal is
       added near it, and the metal is filed by site column. The count bounds are unchanged.
       Every cell of the library and the corpus was drawn with the same rectangles as before,
       compared as layout lists in ``tclsh``. The placement search moved into
       ``placement.tcl``.
     - ``reports/draw_times.md`` (``make report-draw``); ``tests/draw.test`` (draw-chain,
       draw-twice), which prints both times in every CI log.
   * - 98
     - Netlist mistakes were drawn with exit 0 and passed drc and lvs, because the schematic
       carried them too: two devices of one name, a net named VDD that is no port on PMOS
       sources, which left them floating, VDD as an extra port, which the LEF gave as a signal
       output, and an lv gate on a net that only hv devices drive.
     - high
     - The netlist reader refuses each, naming the net or device, and refuses an lv gate on
       VDDH.
     - ``tests/netlist.test`` with a case for each in ``tests/cases``, and a case a step past
       each limit.
   * - 99
     - Lines that exported schematics hold were refused (``.end``, ``.lib`` outside the
       subcircuit, ad, as, pd and ps, ``$`` comments), parameters were reported as ports that
       touch no device, and a five-pin call as an unknown device.
     - medium
     - Those lines are read and the diffusion parameters are not used. Parameters, ``.param``
       and ``{expr}`` values are refused with a message that says they are not read, and a
       device line with other than four terminals is refused with its count.
     - ``tests/netlist.test``, among them a Magic run on an exported inverter.
   * - 100
     - ``make build/lef/mishift_lsup_1.lef`` said "is up to date" when only the LEF was
       missing, and ``make lef`` then failed in cp.
     - low
     - The GDS and the LEF are targets of one drawing, and a missing site view redraws the tap.
     - ``tests/make.test`` (make-lef-missing, make-site-missing).
   * - 101
     - Derived sizes and helpers had several homes (the supply list, the 5 nm snap, the nm
       formatter, the diffusion half-width, via, pad and Metal2 sizes, the spacing test and
       contact arrays), GDS layer numbers were typed in ``finish.py``, and four procedures did
       several jobs each.
     - low
     - ``template::size`` holds the sizes that follow from the rules, ``layout::least`` the
       spacing a shape asks, ``layout::contact`` a contact cut, and the supply list sits in
       ``devices.tcl``. ``finish.py`` reads the layer numbers from the kit's layer properties.
       ``netlist::load``, ``draw_pocket``, ``row_set`` and ``layout::build`` are split along their
       steps.
     - The layout comparison of finding 97; ``tests/finish.test``; every committed LEF view
       rebuilt byte-equal in the CI run of the change.
   * - 102
     - The manual said that the routing cost charges blocking for each pin of a net still to
       route, while the code computes the demand once and charges every other net's units,
       routed or not. It called the partner charge four times more in one place and four times
       the length in another. Draw times of 9.6 s and 6.3 s, a delay-ratio limit of 1.15 in
       finding 41, 2.7 fF on net an in ``reports/parasitics.md`` and 10 ms transients and a
       10 us reading of mx in ``doc/els.rst`` and finding 46 named no run that made them.
     - medium
     - The manual gives the cost as the code computes it and the draw times by their report.
       Finding 41 names the ratios' source and no limit, the parasitics bench prints an's
       wiring capacitance, and the transients and the reading of mx are named as probes whose
       decks are not in the repository.
     - None; text, and the report of ``make report-parasitics``.
   * - 103
     - The new check of a net on sources alone refuses a correct series stack whose inner node
       is written as the source of both of its devices.
     - low
     - None. SPICE allows it, but the manual asks for the inner node of a stack to be the drain
       of one of its devices, and the message names the net.
     - ``tests/netlist.test`` (the only-sources case).
   * - 104
     - A placement is dropped once its routed nets and the bounds of those left reach the best
       wiring. Where a later net would have failed and the next order of nets would have come
       out cheaper, the cell kept is not the one that routing every placement in full would
       keep.
     - low
     - None. No cell of the library or the corpus changed, and the manual names the case.
     - The layout comparison of finding 97.
   * - 105
     - The bound on a placement's wiring counts one upright run for a net whose pins lie both
       low and high in two columns, where the router lays two rows and a joint, so it is
       about three quarters of the wiring that routing finds. For a chain of inverters every
       placement but the best is routed through most of its nets before it is dropped, and
       hv_chain40 takes about 35 s to draw.
     - medium
     - None yet. The cells of the library and the corpus draw within 10 s.
     - ``reports/draw_times.md``; ``tests/draw.test`` (draw-chain), which prints the time.
   * - 106
     - In a conventional shifter the drain column of one hv NMOS and the gate column of the
       cross-coupled PMOS it drives lie 0.24 um apart on one net, and both dropped onto one
       Metal2 row: their Via1 came 0.05 um apart against V1.b's 0.22 um, and their pads left a
       0.03 um notch under M1.b. The spacing test held every shape it was given to the rule,
       shapes of one net included, but each column of a set was tested only against what was
       drawn before it, and the columns of a set, drawn together, were never tested against
       each other. The test also let a Via1 of one net overlap part of another. Of 40
       conventional shifters with sizes drawn at random inside the bands (a probe whose
       netlists are not in the repository), 25 failed signoff's drc in this way; the corpus
       cell els_holders_left did too.
     - high
     - The columns of a set, and the drops of a supply gate's row, are tested against each
       other before the set is taken, so a set whose Metal1 leaves a gap under M1.b or whose
       Via1 come closer than V1.b is refused whatever nets they carry; a Via1 touches another
       only where the two are one. In the same probe all 40 were clean in drc and lvs at the
       widths they had before, and no cell of the library or the rest of the corpus changed.
     - ``tests/routing.test`` (routing-via-space, routing-via-overlap, routing-notch,
       routing-crowded-vias, routing-crowded-notch, routing-case-vias); corpus lsup_case_a,
       lsup_case_b, lsup_case_c and els_holders_left (drc and lvs in CI).
   * - 107
     - Magic's own DRC, run by every drawing with the kit's tech file, counted 6 errors in
       each of the cells of finding 106, and the drawing printed the count and went on.
     - medium
     - A drawing in which Magic's DRC finds any error stops, lists them and leaves no view.
     - ``tests/rules.test`` (rules-magic-drc, with a rule file whose M1.b is loosened to
       0.1 um, and rules-magic-good).
   * - 108
     - With VDDL off and EN low nothing held the mirror's low node, and it drifted. From A high
       the VDDH current burst to about 30 uA at tt for some 20 ms, and at ff from A low it
       reached 99 uA and Y went from 0 to 3.6 V after 72 ms. The row els_gap_current stood open
       at 13.6 uA (tt), 32.7 uA (ss) and 137 uA (ff). The kit's sg13g2_LevelUp draws 5.3 uA at
       tt and 243 uA at ff in the same state from A high.
     - high
     - Each low mirror node has a keeper of its own. MKIN1 and MKIN2 in series (gates ``ip``
       and ``mo``) hold ``mi`` at VSS in the A-high state, and MKON (gate ``mi``) holds ``mo``
       at VSS in the A-low state, so the cell holds its state by its own feedback whatever EN
       does. The EN holders, MNE and the ``enb`` inverter are gone. In the signoff run of
       1473efb the largest VDDH current over the second after each gap history is 0.028 to
       0.235 nA at tt, ss and ff, and no history flips.
     - The resume bench's gap histories (rows els_gap_current and els_gap_flips, tt, ss and ff);
       the sizing run's candidate no_low_keepers (``reports/els_sizing.md``).
   * - 109
     - Between 0.684 and 0.747 V of VDDL at tt the cell gave the right Y but drew 16 to 46 uA
       from VDDH with A high, because MN1 could not pull ``mi`` down against MKI and the mirror.
     - medium
     - MN1 is 6 um wide, and once ``mo`` is high the ``mi`` keeper pulls ``mi`` to VSS. The
       lowest working VDDL, with the VDDH current under 100 nA, is 0.7043 V at tt and 0.6825 V
       at ff (signoff run of 1473efb).
     - The vmin bench (row els_vddl_min).
   * - 110
     - Extraction added a third to the falling edge: 0.898 ns on the schematic against 1.207 ns
       extracted at tt and 50 fF.
     - medium
     - The order file puts MP1 and MP3 in one diffusion chain and MKIN1 beside MN1. The ratio is
       1.257 for the falling edge and 1.119 for the rising edge at tt, against 1.2. ``mi``
       still carries about 8 fF of wiring, and the falling edge waits for the mirror to lift
       it. Missed, and listed.
     - ``reports/els_sizing.md`` (extracted over schematic); ``signoff/pending``
       (plan:target:els_fall_ratio).
   * - 111
     - The EN falling to Y rising delay grew from 0.12 to 0.83 ns at 7.5 fF when the EN holders
       were added, and it depended on VDDL. While EN forces the mirror into the A-low state, EN
       falling waits for the whole mirror (1.02 ns at 50 fF, 0.75 ns at the smallest point;
       the sixth, low case of the plan review of the fourth plan change).
     - medium
     - EN only clamps Y through the output NOR. The worst EN to Y delay at 50 fF with A high is
       0.495 ns at tt, 0.761 ns at ss and 0.344 ns at ff (signoff run of 1473efb).
     - The delay bench (rows els_en_delay_50f and the stretch row els_en_delay_50f_goal).
   * - 112
     - EN was a heavy pin, 14.6 fF in the tt Liberty, so the block's shared enable carried
       0.126 pF against the 0.05 pF that any output may drive.
     - medium
     - EN drives only MPY1 and MNY2: 5.17 fF in the tt Liberty.
     - signoff's arcs check (capacitance of EN against ngspice); ``reports/els_sizing.md`` (EN
       cap).
   * - 113
     - In a 32-bit bus block routed at 60% and 75% utilisation and timed with OpenSTA on
       OpenRCX parasitics at tt against 1 ns from input to output, every path through
       mishift_els_1 failed (arrival 1.33 ns, 1.10 ns of it in the shifter).
     - medium
     - None yet. The tt Liberty's A to Y fall at its smallest point is 0.887 ns (it was
       1.0 ns), and the timing step itself is not built.
     - ``signoff/pending`` (plan:block:timing-step).
   * - 114
     - mishift_lsup_1 followed by mishift_isolo_1 is 134 um2 and switches in about 0.7 ns at
       50 fF, so wherever VDDL stays above 0.84 V a block designer gains nothing from
       mishift_els_1.
     - low
     - None beyond this change. The manual sets the three side by side in the same runs and
       names what mishift_els_1 is for: inputs below the conventional shifter's lowest VDDL and
       a state held with VDDL off.
     - ``reports/els_compare.md`` (``make report-els-compare``); doc/els.rst.
   * - 115
     - The falling edge drew 715 fJ from VDDH at 7.5 fF, 2.3 times the kit shifter's 311 fJ.
     - medium
     - The cell is sized for the falling edge and its energy: 591.6 fJ on the fall and 584.7 fJ
       on the rise (extracted, energy bench of the sizing run). The fall meets 600 fJ, and the
       rise misses its bound of 573 fJ by 2%.
     - ``reports/els_sizing.md``; ``signoff/pending`` (plan:target:els_rise_energy).
   * - 116
     - Finding 19 of the plan review of the fourth plan change: mishift_lsup_1 does not switch
       at VDDL 0.8 V (its lowest working VDDL is 0.834 V at tt), so a 0.8 V corner in the main
       configuration would fail it.
     - high
     - None yet. Each lower input supply gets a configuration of its own that lists only the
       cells that work there, with a binding lowest-VDDL row 50 mV below that supply.
     - ``signoff/pending`` (plan:char:low-vddl-liberty).
   * - 117
     - Finding 20 of the same review: OpenSTA checks no driver limit on a net that an input
       port drives, so the timing step would pass with an unbuffered enable.
     - medium
     - None yet. Every input port gets a driving cell, and a case with an unbuffered enable
       must fail the step.
     - ``signoff/pending`` (plan:block:timing-step).
   * - 118
     - Finding 21 of the same review: one load index gives every output max_capacitance
       0.05 pF, so a buffer of four times the drive could still drive only three EN pins.
     - medium
     - None yet. Each cell's load index scales with its drive.
     - ``signoff/pending`` (plan:char:load-index).
   * - 119
     - Finding 22 of the same review: no gap history had VDDH rising with VDDL off and EN low.
       The landed cell then drew 55.1 uA at 1 us and 63.9 uA at 3.39 us at tt and settled with
       Y at 3.3 V and A low.
     - medium
     - The gap histories include VDDH rising with VDDL off and EN low, from A low and A high.
       Y's level is its value 1 us after the last event, and the resume bench counts each gap
       history in which Y leaves it by more than 10% of VDDH within 1 s, or the cell is not
       settled after 1 ms (row els_gap_flips, at most 0).
     - The resume bench at tt, ss and ff; ``tests/histories.test`` (gap flip counts a step past
       and inside 10% of VDDH, a late flip, a cell not settled at 1 ms).
   * - 120
     - Finding 23 of the same review: the characterisation budget did not follow from its own
       numbers.
     - low
     - ``make test`` prints the characterisation stage against 600 s (10 min), the figure of
       the plan's budget table.
     - The stage times in the CI log.
   * - 121
     - From the review of this change: the A to Y targets at 50 fF (1.0 ns at tt, 1.7 ns at
       ss) are out of reach at the sizes that the review probed (schematic fall 0.899 ns at
       tt, 1.443 ns at ss), and the new keepers cost 55 ps on the falling edge at tt.
     - high
     - The cell was sized again on extracted figures (``reports/els_sizing.md``). The drawn
       cell gives 1.091 ns at tt and 1.797 ns at ss, extracted. Both targets are missed and
       listed, with the reason that the falling edge waits for the mirror to lift ``mi`` to the
       inverter's threshold.
     - The delay bench (row els_delay_50f and the stretch row); ``signoff/pending``
       (plan:target:els_delay_tt, plan:target:els_delay_ss).
   * - 122
     - From the same review: at low VDDL, MN2 cannot pull ``mo`` below MKIN2's threshold, so
       the ``mi`` keeper holds ``mi`` against the mirror and the cell rests between states (tt,
       0.708 V: ``mi`` 1.04 V, ``mo`` 1.26 V, 97 uA). With VDDL coming back on a 1 ms ramp at ff
       the cell draws up to 332 uA for 247 us (33 nC), against 1.9 nC without the new keepers.
       The netlist's comment said that the keeper never fights the mirror.
     - medium
     - The comment is corrected. A 2 um long MKIN1 gave back 14 mV of the lowest VDDL on the
       schematic in the review for 47 ps of falling delay. In the sizing run (candidate
       mi_keeper_long) it cost 71 ps of falling delay, extracted, and the vmin bench gave
       0.747 V, so it was not taken. The ramp current has no fix yet.
     - ``reports/els_sizing.md``; ``signoff/pending`` (plan:finding:els-vddl-ramp).
   * - 123
     - From the same review: a DC solution or a coarse time step can rest on an unstable middle
       state. At sf, -40 C and 3.6 V the vmin search's DC start alternated between fail and
       pass and gave 0.873 V against 0.782 V, and Gear with a step of a thousandth of the run
       held VDDH rising with VDDL off and EN high in a middle state for 1 s (29.7 uA at ss,
       102 uA at ff), a false failure that two step sizes agree on.
     - medium
     - None yet in the benches. The signoff rows did not meet the case in the signoff run of
       1473efb. The lowest-supply study must start each point from a ramp or confirm the state
       it starts from.
     - ``signoff/pending`` (plan:finding:middle-state-start).
   * - 124
     - From the same review: the critical charge of ``mi`` (discharged, A and EN low) is
       41.5 fC on the schematic, below the landed cell's 53.8 fC.
     - low
     - None needed. The extracted cell gives 56.5 fC (``study/charge.tcl``), wiring included.
     - ``reports/els_sizing.md`` (least charge).
   * - 125
     - From the same review: little margin on the EN to Y delay against the 0.6 ns target and
       the 0.5 ns stretch row.
     - low
     - None. Extracted, the worst is 0.495 ns at tt.
     - The delay bench (rows els_en_delay_50f and els_en_delay_50f_goal).
   * - 126
     - From the same review: ``mx`` rests near |Vtp| with A high and ``nk`` floats with A low,
       so a check of every internal node would flag them.
     - low
     - None. The vmin bench judges only the nets that drive a gate, read from the netlist it
       simulates.
     - ``tests/works.test``.
   * - 127
     - While the cell was sized, a shorter MKO (1.9 um) and another order file each moved the
       lowest working VDDL: the vmin search's DC start at 0.806 V rested in the A-high state
       with A low, so tt rose to 0.81 V, and the other order file put ff at 0.826 V. Below some
       VDDL both states are stable with A low.
     - medium
     - MKO stays 3.0 um long and the order file is that of the signoff run of 1473efb (ff
       0.6825 V). The margin is not shown by any check beyond the vmin bench at three corners.
     - The vmin bench (row els_vddl_min); finding 123.
   * - 128
     - At ff and 0.365 fF, transitions read up to 2.7 ps slow (mishift_isolo_1: 20.39 against
       17.70 ps), from the characteriser's 10 ps step.
     - medium
     - Fast points run again at an eighth of their output edge.
     - Row liberty_small_loads (bench ``tables``).
