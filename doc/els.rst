mishift_els_1
=============

mishift_els_1 is the enable level shifter, Y = A & !EN, with A in the VDDL domain and EN and Y
in the VDDH domain. It follows the block structure of "Wide Range Enable Level Shifter for
Multi-Supply Voltage Designs", Section 3.2: a modified Wilson current mirror turns the lv input
into an hv level, an inverter path and a complementary OR combine the two branches of the
mirror, and an output NOR clamps Y low while EN is high. Every device is sized for SG13G2.
The cell holds its state by its own feedback while VDDL is off, whatever EN does.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Domain
     - Function
   * - A
     - VDDL
     - data input
   * - EN
     - VDDH
     - clamps Y low when high
   * - Y
     - VDDH
     - A & !EN
   * - VDDH, VDDL, VSS
     - supplies
     - VDDL may be off

Operation
---------

The lv inverter on VDDL makes ``an``. MN1 (gate A) pulls the mirror's input node ``mi`` and MN2
(gate ``an``) pulls its output node ``mo``. The mirror is four hv PMOS: MP1 and MP3 in series from
VDDH to ``mi`` through ``mx``, MP2 and MP4 from VDDH to ``mo`` through ``my``, with MP2 and MP3
diode-connected. MP1 is 17 times as wide as MP2, so a small current through MP4 into ``mo``
lifts ``mi`` quickly. The hv inverter from ``mi`` makes ``ip``, the NOR of ``ip`` and ``mo``
makes ``s``, and the NOR of ``s`` and EN is Y.

When A rises, MN1 pulls ``mi`` down and ``ip`` rises, so ``s`` falls and Y rises. MP4 then
charges ``mo`` from ``my``. When A falls, MN2 pulls ``mo`` down, MP4 pulls ``my`` down, MP1
turns on and MP3 lifts ``mi``. ``s`` rises only once both ``ip`` and ``mo`` are low, so the
falling edge waits for the mirror to lift ``mi`` to the threshold of the inverter path, which
trips low for that reason.

Each mirror node is driven in one direction only, so each has a keeper for the other level:

.. list-table:: Keepers
   :header-rows: 1

   * - Device
     - Holds
     - On while
   * - MKI
     - ``mi`` at VDDH
     - ``ip`` is low (A low)
   * - MKO
     - ``mo`` at VDDH
     - ``s`` is low (A high)
   * - MKY
     - ``my`` at VDDH, so that MP1 is fully off
     - ``ip`` is low (A low)
   * - MKIN1 and MKIN2, in series
     - ``mi`` at VSS
     - ``ip`` and ``mo`` are both high (A high)
   * - MKON
     - ``mo`` at VSS
     - ``mi`` is high (A low)

MKI and MKO are long and narrow, because each is still on while its node's pull-down starts to
switch it, and the pull-down has only VDDL on its gate. The low keepers let go early in each
edge. MKON turns off as MN1 pulls ``mi`` down, and the ``mi`` keeper turns off as soon as MN2
pulls ``mo`` below an NMOS threshold, so the mirror does not have to overcome it. Below about
0.71 V of VDDL at tt, MN2 no longer brings ``mo`` that low against MKO and MP4, and the ``mi``
keeper then holds ``mi`` against the mirror. That sets the lowest working VDDL together with
MKI and MKO (design review finding 122).

With VDDL off, A and ``an`` are both at VSS, so MN1 and MN2 are off and the keepers alone hold
the state that the cell had. Y keeps its level whatever EN does, and the mirror draws no
current because every node sits at a rail. When VDDL returns, MN1 or MN2 takes the state of A
exactly as on an edge of A. With VDDH rising and VDDL never up the keepers settle the cell into
one of its two states during the ramp.

EN only clamps Y. It drives MPY1, in series with MPY2 on the VDDH side of Y, and MNY2 from Y to
VSS, and nothing in the mirror. EN falling with A high therefore lets Y rise through the output
NOR alone, and the EN pin carries two gates (5.17 fF in the tt Liberty). The isolation protocol
still keeps EN high from before VDDL falls until VDDL is valid, because Y is a function of A
only while VDDL is up.

.. list-table:: Devices of ``cells/mishift_els_1.spice``
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Fingers
     - Role
   * - XMPI, XMNI
     - sg13_lv_pmos, sg13_lv_nmos
     - 1.0 / 0.13, 0.5 / 0.13
     - 1, 1
     - input inverter on VDDL
   * - XMN1
     - sg13_hv_nmos
     - 6.0 / 0.45
     - 2
     - pulls ``mi`` low when A is high
   * - XMN2
     - sg13_hv_nmos
     - 6.0 / 0.45
     - 2
     - pulls ``mo`` low when A is low
   * - XMP1, XMP3
     - sg13_hv_pmos
     - 5.1 / 0.40, 3.4 / 0.40
     - 3, 2
     - mirror input branch, MP3 diode-connected
   * - XMP2, XMP4
     - sg13_hv_pmos
     - 0.3 / 0.40, 1.5 / 0.40
     - 1
     - mirror output branch, MP2 diode-connected
   * - XMKI, XMKO
     - sg13_hv_pmos
     - 0.3 / 1.90, 0.3 / 3.00
     - 1
     - high keepers of ``mi`` and ``mo``
   * - XMKY
     - sg13_hv_pmos
     - 1.0 / 0.40
     - 1
     - lifts ``my``
   * - XMKIN1, XMKIN2, XMKON
     - sg13_hv_nmos
     - 0.3 / 0.45
     - 1
     - low keepers of ``mi`` and ``mo``
   * - XMPP, XMNP
     - sg13_hv_pmos, sg13_hv_nmos
     - 0.3 / 0.40, 1.3 / 0.45
     - 1
     - inverter path, tripping low so that ``ip`` falls early in the rise of ``mi``
   * - XMPS1, XMPS2, XMNS1, XMNS2
     - sg13_hv_pmos, sg13_hv_nmos
     - 1.7 / 0.40, 1.0 / 0.45
     - 1
     - complementary OR, ``s`` = !(``ip`` | ``mo``)
   * - XMPY1, XMPY2
     - sg13_hv_pmos
     - 1.7 / 0.40
     - 1
     - output NOR, EN on the VDDH side
   * - XMNY1, XMNY2
     - sg13_hv_nmos
     - 2.0 / 0.45, 0.6 / 0.45
     - 2, 1
     - output NOR

Sizing
------

The sizes come from a sizing run of the schematic and of the extracted layout of each
candidate (``reports/els_sizing.md``, ``make report-els-sizing``). Each candidate changes the
drawn cell in one respect, and the run draws it with mishift, extracts it and runs the benches
of signoff on both netlists. The pick is made on the extracted figures, and it is the drawn
cell. Without the low keepers (no_low_keepers) the falling edge is 66 ps faster at tt, but the
gap current reaches 57 uA and the least critical charge falls to 48.3 fC. With each low node held
by the other mirror node (cross_keepers) the lowest working VDDL rises to 0.715 V and the
falling-edge energy to 624 fJ, because the ``mi`` keeper then stays on whenever ``mo`` sticks
partway on a falling edge at low VDDL. Longer MKI and MKO (long_keepers) lower the lowest working
VDDL of the schematic to 0.690 V but raise that of the extracted cell to 0.754 V, and cost
0.10 ns of falling delay and 261 fJ of falling-edge energy. A 2 um long MKIN1 (mi_keeper_long)
gave 0.697 V on the schematic in the review, from a search that started each point in the
right state, but 0.824 V in the vmin bench, whose operating point at the start can rest in the
wrong state. The earlier study of keeper length on the first cells is in
``reports/els_keepers.md``, made on commit 5060f00.

The falling edge sets the delay. Of its 1.09 ns at tt and 50 fF, extracted, 0.76 ns pass
before ``ip`` falls: MN2 pulls ``mo`` down by 0.28 ns and the mirror then lifts ``mi``, which
carries 8.3 fF of wiring (``reports/els_caps.md``, ``make report-els-caps``). In a probe outside
the repository, the same capacitance added to ``mi`` of the schematic slowed its falling edge by
0.11 ns.

Settling
--------

The vmin bench counts a supply as working only when Y passes 90% and 10% of VDDH within 20 ns of
each edge, the VDDH current in the last nanosecond before that falls below 100 nA, and every
internal net that drives a gate lies within 10% of a rail. Any net, lv or hv, counts as low
within 10% of VDDL above VSS, the VDDL level takes 10% of VDDL either side and VDDH takes 10% of
VDDH. For this cell those nets are ``an``, ``ip``, ``mi``, ``mo``, ``my`` and ``s``. The series
nodes ``mx``, ``nk``, ``sp`` and ``yp`` drive no gate and are left out. ``mx`` rests near one
PMOS threshold with A high, and ``nk`` floats with A low. The bench takes the gate nets from
the netlist it simulates, schematic or extracted.

The search starts each VDDL from an operating point. Below some VDDL both states of the mirror
are stable with A low, and an operating point can then start the cell in the wrong one. The
drawn cell meets its row at the three signoff corners, but a shorter MKO or another order file
moved the lowest working VDDL by up to 0.14 V this way (design review findings 123 and 127).

Static and off-state currents
-----------------------------

The mirror's current falls roughly as 1/t for microseconds after an edge, and with VDDL off the
mirror nodes of the first drawn cell moved for up to a second, so a current read shortly after
an edge, or a DC solution from one chosen start, says little about where the cell rests. The
static and isolation benches (``benches/static.tcl``, ``benches/isolation.tcl``) therefore run
every listed history into each state as a transient, each history on its own copy of the cell
with its own supplies, all in one ngspice run. The supply currents are read every decade from
1 us to 100 s after the history's last event. A current is settled when its last decade moved it
by at most 1% of the smaller of the two reads, or by no more than 1 fA, the absolute tolerance
(abstol) to which ngspice solves every current in these runs. The 100 s read is then its figure.
A current that is not settled fails the bench. The reads go on to 100 s because at -40 C the off
state carries 25 to 45 fA, which still moved 3.9% from 100 ms to 1 s. Supplies ramp in 10 ns, and A and EN
switch with the 0.2 ns transition (20% to 80%). A follows VDDL and EN follows VDDH.

.. list-table:: Histories
   :header-rows: 1

   * - Name
     - Into
     - Events
   * - hv_first, lv_first
     - each of the four states with VDDL up
     - VDDH, then VDDL 90 ns later, or the other way round, with A and EN at the state's levels
   * - a_edge, en_edge
     - each of the four states
     - power-up into the state that differs in A or in EN, then that edge at 300 ns
   * - a_then_en, en_then_a
     - each of the four states
     - power-up into the state that differs in both, then both edges, 100 ns apart, in either
       order
   * - vddl_off_from_a0, vddl_off_from_a1
     - the two states with EN high
     - power-up with EN high and A low or high, VDDL off at 200 ns and on again at 300 ns, A at
       the state's level from 250 ns
   * - off_from_a0, off_from_a1
     - VDDL off with EN high
     - power-up with EN high and A low or high, VDDL off at 300 ns
   * - vddh_alone
     - VDDL off with EN high
     - VDDH up with EN high, VDDL never up
   * - en_after_off_a0, en_after_off_a1
     - VDDL off with EN high
     - power-up with EN low and A low or high, VDDL off at 200 ns, EN up at 300 ns

The static figure is the total of both supplies, worst over the histories into each state, and
the bench prints the history that gave it. For each state an operating point is then solved
from a nodeset at the end voltages of that worst history, and its current must lie within 20%
of the settled one (row els_static_second). The isolation bench gives Y and the VDDH current at
the end of each history into VDDL off with EN high, and the largest VDDH current from 1 us to
1 s after VDDL switches off in off_from_a0 and off_from_a1.

The resume bench (``benches/resume.tcl``) runs the histories out of EN high. A falls or rises
while EN is high and EN then falls, or VDDL goes off with EN high and A at either level, and
comes back with A at either level before or after EN falls. Each of the ten histories must end,
30 ns after its last event, with Y at the level of A within 10% of VDDH and every gate net
within 10% of a rail (row els_resume).

The resume bench also runs six gap histories, each on its own copy of the cell: EN falling with
VDDL off (en_falls_off_a0, en_falls_off_a1), VDDL falling with EN low (off_en_low_a0,
off_en_low_a1) and VDDH rising with EN low and VDDL never up (vddh_rises_off_a0,
vddh_rises_off_a1), from A low and A high. It prints the largest VDDH current from 1 us to 1 s
after the last event (row els_gap_current, at most 1 uA) and the number of histories in which Y
leaves its level 1 us after the last event by more than 10% of VDDH within that second, or in
which Y or a gate net is more than 10% of VDDH from every rail 1 ms after it (row
els_gap_flips, none). Within the peak window a breakpoint falls every millisecond.
``reports/els_gap_step.md`` (``make report-gap-step``) repeats the histories with a step ten
times finer and compares the peaks.

Figures
-------

The figures below are from the extracted layout at the three signoff corners. The columns
"before" are the signoff run of commit 705eb5b, with the EN holders, except the gap and EN
figures, which come from the resume and delay benches of commit d2e6944 run on that cell. The
columns "after" are the signoff run of commit 1473efb, whose cell is the one drawn here. Both
drive A and EN with the 0.2 ns transition from 20% to 80%.

.. list-table:: Extracted figures before and after the change
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
     - Limit
   * - lowest working VDDL (V)
     - 0.7465
     - 0.7043
     - 0.7388
     - 0.6961
     - 0.7184
     - 0.6825
     - 0.95
   * - worst A to Y delay at 50 fF (ns)
     - 1.206
     - 1.091
     - 1.990
     - 1.797
     - 0.772
     - 0.709
     - 2.5
   * - worst EN to Y delay at 50 fF, A high (ns)
     - 1.021
     - 0.495
     - 1.759
     - 0.761
     - 0.669
     - 0.344
     - 2.5
   * - largest VDDH current over the second of a gap (nA)
     - 280084
     - 0.033
     - 6069
     - 0.235
     - 484781
     - 0.028
     - 1000, project's own
   * - gap histories in which Y flips or does not settle
     - 2
     - 0
     - 3
     - 0
     - 5
     - 0
     - 0, project's own
   * - static current, settled, worst of the four states (nA)
     - 0.043
     - 0.043
     - 0.608
     - 0.646
     - 0.046
     - 0.045
     - 100
   * - Y with VDDL off and EN high, settled (V)
     - 1.3e-10
     - 3.3e-10
     - 2.8e-8
     - 1.8e-7
     - 5.8e-10
     - 3.8e-10
     - 0.1
   * - VDDH current with VDDL off and EN high, settled (nA)
     - 0.0010
     - 0.0016
     - 0.120
     - 0.257
     - 0.0031
     - 0.0021
     - 100
   * - largest VDDH current from 1 us to 1 s after VDDL switches off (nA)
     - 0.0080
     - 0.047
     - 0.122
     - 0.259
     - 0.0079
     - 0.035
     - 1000
   * - largest voltage across an lv device (V)
     - 1.234
     - 1.208
     - 1.113
     - 1.092
     - 1.355
     - 1.325
     - 1.5

The before figures of the gap rows include the VDDH-rising histories, which the cell of
705eb5b was never run through in its own signoff run. There the largest current over the
second was 13.6 uA at tt, 32.7 uA at ss and 137 uA at ff, without those histories. The row
els_off_current_wide has its largest value, 2.85 nA, at ff, 125 C and VDDH 3.6 V.

.. list-table:: Figures of the sizing run at tt, extracted (``reports/els_sizing.md``)
   :header-rows: 1

   * - Figure
     - before
     - after
     - Target of the change
   * - VDDH energy per rising edge of Y at 7.5 fF (fJ)
     - 572.6
     - 584.7
     - 573, missed
   * - VDDH energy per falling edge of Y at 7.5 fF (fJ)
     - 714.5
     - 591.6
     - 600
   * - EN capacitance (fF)
     - 14.73
     - 5.34
     - 7
   * - extracted over schematic, falling edge at 50 fF
     - 1.34
     - 1.257
     - 1.2, missed
   * - least critical charge of ``mi`` and ``mo`` (fC)
     - 53.5
     - 56.5
     - 53.8
   * - area, cell outline (um2)
     - 192.33
     - 174.18
     - 220

The before column of this table comes from the benches of the sizing run at commit a934102 on
the cell of 705eb5b (energy, EN capacitance and ratio) and from ``study/charge.tcl`` of commit
691295e on its extracted netlist (charge). Both least charges are for ``mi`` discharged with A and EN low. No other node and
state of ``mi`` and ``mo`` upsets Y below 1000 fC, and every state with EN high is masked.

The worst A to Y delay misses the 1.0 ns at tt and the 1.7 ns at ss that the change aimed at,
and the rising-edge energy misses its 573 fJ by 2%. All three are listed in
``signoff/pending`` with the reason above.

Against other crossings
-----------------------

.. list-table:: Three ways across at tt, extracted (``reports/els_compare.md``, ``make report-els-compare``; lowest VDDL from ``reports/vmin_corners.md``)
   :header-rows: 1

   * - Figure
     - mishift_els_1
     - mishift_lsup_1 into mishift_isolo_1
     - sg13g2_LevelUp
   * - A to Y delay at 50 fF, Y rise / fall (ns)
     - 1.007 / 1.091
     - 0.630 / 0.656
     - 0.723 / 0.766
   * - A to Y delay at 50 fF, ss, Y rise / fall (ns)
     - 1.635 / 1.797
     - 1.054 / 1.055
     - 1.611 / 1.498
   * - VDDH energy per Y rise / fall at 7.5 fF (fJ)
     - 584.7 / 591.6
     - 382.6 / 257.4
     - 424.6 / 311.2
   * - lowest working VDDL, tt and sf at -40 C (V)
     - 0.704, 0.778
     - 0.838, 0.898
     - 0.919, 0.989
   * - area (um2)
     - 174.18
     - 134.27
     - 95.19
   * - enable
     - EN clamps Y low
     - EN clamps Y low
     - none

The lowest working VDDL of the three at the five corners of the lowest-supply study is in
``reports/vmin_corners.md`` (``make report-vmin``). mishift_els_1 works down to 0.704 V at tt and
0.778 V at sf, -40 C and VDDH 3.6 V, against 0.838 V and 0.898 V for mishift_lsup_1 and 0.919 V
and 0.989 V for sg13g2_LevelUp. Where VDDL stays above about 0.9 V at every corner, the pair of
mishift_lsup_1 and mishift_isolo_1 is smaller and faster. mishift_els_1 is for inputs from a
lower supply, and for a state that holds with VDDL off whatever EN does.

Layout
------

The cell is 48 sites wide, 23.04 um by 7.56 um, 174.18 um2, drawn by mishift with the order file
``cells/mishift_els_1.order``. The input inverter sits in the lv pocket at the left. The PMOS band
decides the width. The order file puts MP1 beside MP3, so that ``mx`` stays inside one diffusion
(1.7 fF of wiring on ``mx`` against 6.0 fF with MP1 in another chain, in a probe outside
the repository), keeps MP2, MP4, MKO
and the complementary OR together, and puts the output NOR last. In the NMOS band it places
MKIN2 and MKIN1 beside MN1, and MKON beside MN2.
