mishift_els_1
=============

mishift_els_1 is the enable level shifter, Y = A & !EN, with A in the VDDL domain and EN and Y
in the VDDH domain. It follows the block structure of "Wide Range Enable Level Shifter for
Multi-Supply Voltage Designs", Section 3.2: a modified Wilson current mirror turns the lv input
into an hv level, an inverter path and a complementary OR combine the two branches of the
mirror, and an output NOR clamps Y low while EN is high. Every device is sized for SG13G2.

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
     - VDDL may be off while EN is high

Operation
---------

The lv inverter on VDDL makes ``an``. MN1 (gate A) pulls the mirror's input node ``mi`` and MN2
(gate ``an``) pulls its output node ``mo``. The mirror is four hv PMOS: MP1 and MP3 in series from
VDDH to ``mi`` through ``mx``, MP2 and MP4 from VDDH to ``mo`` through ``my``, with MP2 and MP3
diode-connected. MP1 is ten times as wide as MP2, so a small current through MP4 into ``mo``
lifts ``mi`` quickly. The hv inverter from ``mi`` makes ``ip``, the NOR of ``ip`` and ``mo``
makes ``s``, and the NOR of ``s`` and EN is Y.

When A rises, MN1 pulls ``mi`` down and ``ip`` rises, so ``s`` falls and Y rises. MP4 then
charges ``mo`` from ``my``. When A falls, MN2 pulls ``mo`` down, MP4 pulls ``my`` down, MP1
turns on and MP3 lifts ``mi``. ``s`` rises only once both ``ip`` and ``mo`` are low, so the
falling edge waits for the mirror and is the slower one at every signoff corner.

The mirror alone leaves each of its nodes weakly held in one state: ``mo`` with A high, and
``mi`` with A low, where it rests about two thresholds below VDDH and the inverter path then
draws tens of microamps. Three PMOS settle them:

* MKI holds ``mi`` at VDDH while ``ip`` is low,
* MKO holds ``mo`` at VDDH while ``s`` is low,
* MKY lifts ``my`` to VDDH while ``ip`` is low, where the mirror alone leaves it about 0.45 V
  below the rail, so that MP1 is fully off.

MKI and MKO are long and narrow, because each is still on while its node's pull-down starts to
switch it, and the pull-down has only VDDL on its gate. MKY is off whenever the mirror works on
the falling edge and needs no such limit.

The low levels are held by MN1 and MN2 while VDDL is up. With EN high VDDL may be off, and then
MN1 and MN2 have no gate drive. EN itself therefore forces the cell into the state that A low
gives, whatever A and VDDL do:

* an hv inverter on VDDH, XMPB and XMNB, makes ``enb`` from EN,
* XMNE, in series with MN1 at its source, is off while EN is high, so MN1 cannot pull ``mi``,
* XMPH pulls ``mi`` to VDDH, and XMNH pulls ``mo`` to VSS.

With ``mi`` at VDDH, MP3 and MP4 are off, so the mirror carries no current, ``ip`` is low, ``s``
is high and every gate net sits at a rail. No device fights another in this state, so the holders
can be small. When EN falls, XMPH and XMNH let go and XMNE joins MN1 to VSS. With A low the cell
is already in its state. With A high, MN1 pulls ``mi`` down against MKI exactly as on a rising
edge of A, and Y rises once the mirror has switched. EN may fall before or after VDDL returns.
With VDDL still off when EN falls, ``an`` is low and MN2 is off, so ``mo`` is left low but not
held, and the state of A is taken as soon as VDDL returns.

The holders need EN high for the whole time that VDDL is off. With EN low and VDDL off nothing
holds ``mi`` or ``mo``, as in the first drawn cell, and leakage lifts the low one off VSS over
about a millisecond. The resume bench prints the largest VDDH current over the second after EN
falls with VDDL off, or after VDDL falls with EN low, from either state of A. It is 13.6 uA at
tt and 137 uA at ff on the extracted cell (``signoff sim signoff/mishift.toml resume``), against
the project's bound of 1 uA (row els_gap_current, open in ``signoff/pending``). A gap of 20 us
drew no such current in the reviewer's probes. The cell resolves to the state of A once VDDL
returns in every case.

Since the cell leaves EN high in the state of A low, a falling EN with A high must switch the
mirror before Y rises. The EN to Y rising delay at 50 fF therefore grew from 0.31 ns to 0.82 ns
at tt, from 0.46 ns to 1.38 ns at ss and from 0.22 ns to 0.55 ns at ff (schematic, from the
review of the change), and it now depends on VDDL as the A to Y delay does. No row of the
specification bounds it. The falling edge of Y on a rising EN is unchanged.

The first drawn cell had no such holders. With VDDL off and EN high, leakage lifted ``mo`` off
VSS over milliseconds, and at ff, 0 C and VDDH = 3.0 V the schematic settled after about 100 ms
with ``mo`` at 0.78 V and 16.1 uA from VDDH. Holders of ``mi`` and ``mo`` that kept the cell's
present state while EN was high were tried before, and they left it between states when A fell
with EN high. The holders here do not keep a state. They force one, and the pull-down that
would fight them is cut.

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
     - 4.0 / 0.45
     - 2
     - pulls ``mi`` low when A is high
   * - XMNE
     - sg13_hv_nmos
     - 4.0 / 0.45
     - 2
     - cuts MN1 from VSS while EN is high
   * - XMN2
     - sg13_hv_nmos
     - 6.0 / 0.45
     - 2
     - pulls ``mo`` low when A is low
   * - XMPB, XMNB
     - sg13_hv_pmos, sg13_hv_nmos
     - 1.0 / 0.40, 0.5 / 0.45
     - 1, 1
     - ``enb`` = !EN
   * - XMPH
     - sg13_hv_pmos
     - 0.3 / 0.40
     - 1
     - holds ``mi`` at VDDH while EN is high
   * - XMNH
     - sg13_hv_nmos
     - 0.5 / 0.45
     - 1
     - holds ``mo`` at VSS while EN is high
   * - XMP1, XMP3
     - sg13_hv_pmos
     - 3.0 / 0.40
     - 2
     - mirror input branch, MP3 diode-connected
   * - XMP2, XMP4
     - sg13_hv_pmos
     - 0.3 / 0.40, 1.0 / 0.40
     - 1
     - mirror output branch, MP2 diode-connected
   * - XMKI, XMKO
     - sg13_hv_pmos
     - 0.3 / 1.90
     - 1
     - keepers of ``mi`` and ``mo``
   * - XMKY
     - sg13_hv_pmos
     - 1.0 / 0.40
     - 1
     - lifts ``my``
   * - XMPP, XMNP
     - sg13_hv_pmos, sg13_hv_nmos
     - 0.3 / 0.40, 2.0 / 0.45
     - 1
     - inverter path, tripping low so that ``ip`` falls early in the rise of ``mi``
   * - XMPS1, XMPS2, XMNS1, XMNS2
     - sg13_hv_pmos, sg13_hv_nmos
     - 1.5 / 0.40, 1.0 / 0.45
     - 1
     - complementary OR, ``s`` = !(``ip`` | ``mo``)
   * - XMPY1, XMPY2
     - sg13_hv_pmos
     - 3.0 / 0.40
     - 3, 2
     - output NOR, EN on the VDDH side
   * - XMNY1, XMNY2
     - sg13_hv_nmos
     - 2.0 / 0.45, 1.0 / 0.45
     - 2, 1
     - output NOR

Keepers and the lowest working VDDL
-----------------------------------

A rising A must pull ``mi`` through MKI, and a falling A must pull ``mo`` through MKO, each with
only VDDL on the pull-down's gate. The keepers therefore set the lowest working VDDL, and their
length is the trade. ``reports/els_keepers.md`` (``make report-keepers``) holds the runs of the
schematic that the figures below come from. Without keepers the cell fails the vmin bench
already at the nominal VDDL, and its settled static current is 6.1 uA at tt, because ``mi``
rests between the rails. With keepers of any length from 0.4 to 3.9 um the settled static
current is 0.043 nA at tt and 0.61 nA at ss, so the static current does not trade against the
keeper length once the keepers are there.
What the length buys is the lowest working VDDL, at the cost of width in the PMOS band:

.. list-table:: Keeper length, schematic
   :header-rows: 1

   * - Keeper length (um)
     - Lowest VDDL, tt (V)
     - Lowest VDDL, sf, -40 C, VDDH 3.6 V (V)
     - Keeper / MN1 at that VDDL
   * - 0.4
     - 0.957
     - 1.028
     - 0.68
   * - 0.9
     - 0.831
     - 0.912
     - 0.63
   * - 1.9 (drawn)
     - 0.747
     - 0.820
     - 0.55
   * - 3.9
     - 0.694
     - 0.764
     - 0.45

The ratio is the drain current of one keeper, 0.3 um wide, with its gate at VSS, over that of
MN1 with its gate at the lowest working VDDL of that row, both with 3.6 V across them, at sf and
-40 C. At 0.95 V on MN1's gate the drawn keeper carries 0.23 times MN1's current. The cell fails
before a keeper outdrives MN1, because MP3 also feeds ``mi`` while MN1 pulls it down. The 0.6 V
goal would need keepers well beyond 3.9 um, or keepers that are off while A changes, which only
an lv signal could switch in time and an lv signal cannot turn off an hv PMOS on VDDH.

Settling
--------

The vmin bench counts a supply as working only when Y passes 90% and 10% of VDDH within 20 ns of
each edge, the VDDH current in the last nanosecond before that falls below 100 nA, and every
internal net that drives a gate lies within 10% of a rail. Any net, lv or hv, counts as low
within 10% of VDDL above VSS, the VDDL level takes 10% of VDDL either side and VDDH takes 10% of
VDDH. For this cell those nets are ``an``, ``enb``, ``ip``, ``mi``, ``mo``, ``my`` and
``s``. The series nodes ``mx``, ``ne``, ``sp`` and ``yp`` are left out. Each sits between two
devices that are both off in some state and drives no gate, so it cannot draw current through a
following stage. In probes of the schematic at tt, whose decks are not in the repository,
``mx`` rested at 1.11 V 20 ns after A rose and at 0.95 V after 10 us, so no settling time would
bring it within 10% of a rail. The bench takes the gate nets from the netlist it simulates,
schematic or extracted.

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

Figures
-------

The figures below are from the extracted layout at the three signoff corners. The columns
"before" are the cell of commit 7cea737 without the EN holders, 47 sites wide, run through the
benches of this commit in one signoff run. The columns "after" are the signoff run of this
commit. Both runs drive A with the 0.2 ns transition from 20% to 80%.

.. list-table:: Extracted figures, before and after the EN holders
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
     - 0.743
     - 0.7465
     - 0.7388
     - 0.7388
     - 0.7104
     - 0.7184
     - 0.95
   * - worst delay at 50 fF, 0.2 ns input transition (ns)
     - 1.208
     - 1.206
     - 1.978
     - 1.990
     - 0.771
     - 0.772
     - 2.5
   * - area, cell outline (um2)
     - 170.55
     - 192.33
     -
     -
     -
     -
     - 80, stretch

.. list-table:: Extracted figures after the EN holders
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - static current, settled, worst of the four states and their histories (nA)
     - 0.043
     - 0.608
     - 0.046
     - 100
   * - operating point against the settled static current, largest difference (%)
     - 0.0008
     - 0.0004
     - 0.0013
     - 20
   * - Y with VDDL off and EN high, settled (V)
     - 1.3e-10
     - 2.8e-8
     - 5.8e-10
     - 0.1
   * - VDDH current with VDDL off and EN high, settled (nA)
     - 0.0010
     - 0.120
     - 0.0031
     - 100
   * - largest VDDH current from 1 us to 1 s after VDDL switches off (nA)
     - 0.0080
     - 0.122
     - 0.0079
     - 1000
   * - largest VDDH current from 1 us to 1 s of EN low with VDDL off (nA)
     - 13635
     - 32682
     - 137236
     - 1000, project's own
   * - histories out of EN high that end wrong
     - 0
     - 0
     - 0
     - 0
   * - largest voltage across an lv device (V)
     - 1.234
     - 1.113
     - 1.355
     - 1.5

.. list-table:: Settled static current by state, worst history, signoff run of this commit (pA)
   :header-rows: 1

   * - State
     - tt total, VDDH
     - tt history
     - ss total, VDDH
     - ss history
     - ff total, VDDH
     - ff history
   * - A low, EN low
     - 24.6, 1.5
     - en_then_a
     - 225.5, 152.7
     - hv_first
     - 45.2, 2.6
     - hv_first
   * - A high, EN low
     - 43.1, 1.9
     - en_then_a
     - 607.7, 217.9
     - a_then_en
     - 22.0, 1.4
     - en_edge
   * - A high, EN high
     - 42.2, 1.1
     - a_edge
     - 516.2, 126.4
     - hv_first
     - 23.7, 3.1
     - a_then_en
   * - A low, EN high
     - 24.1, 1.0
     - hv_first
     - 192.4, 119.7
     - hv_first
     - 45.8, 3.1
     - lv_first

The histories into one state differ by less than 0.01% at every corner, so the worst is named only
to show which run gave the figure. Most of the current at tt and ff flows from VDDL, through the
lv input inverter. The operating points solved from the end states agree with the settled
currents to within 0.002%.

The row els_off_current_wide repeats the settled VDDH current with VDDL off at -40, 0 and
125 C with VDDH at 3.0 and 3.6 V at each corner. Its largest value is 1.63 nA, at ff, 125 C and
3.6 V. The cell of commit 7cea737, run through the same benches, gives 5.22 uA in that row at
tt, 0 C and 3.6 V, and 81 uA at ff in the switch-off row (``signoff sim signoff/mishift.toml
isolation --corner ff`` in a copy of this commit with that cell). The static current of that cell, settled over the same
histories, was already 0.043 nA at tt. Its old figure of 3.97 nA was read 40 ns after an edge.

The lowest working VDDL at sf and fs, -40 C, VDDH = 3.6 V and VDDL = 1.2 V is 0.824 V and
0.743 V (``reports/vmin_corners.md``, ``make report-vmin``, the same search on the same extracted
netlists). In the same runs mishift_lsup_1 gives 0.898 V and 0.799 V, and the kit's
sg13g2_LevelUp 0.989 V and 0.880 V. At tt the three cells work down to 0.747 V, 0.838 V and
0.919 V. sg13g2_LevelUp has no enable and covers 95.2 um2 (4.75 um by 20.04 um in its GDS),
about half of mishift_els_1.

The falling delay at ss is 1.99 ns extracted against 1.44 ns on the schematic (``signoff sim
signoff/mishift.toml delay --schematic``). The placement keeps ``mi``, ``s`` and ``ip`` short:
an order file puts the mirror's input devices over MN1, the complementary OR next to the output
NOR and the output stage at the right end.

Layout
------

The cell is 53 sites wide, 25.44 um by 7.56 um, 192.33 um2, drawn by mishift with the order file
``cells/mishift_els_1.order``. The input inverter sits in the lv pocket at the left. The PMOS band
decides the width: its 14 devices form four chains, and the two keepers take 2.4 um each. The
EN holders added 6 sites, 2.88 um, to the 47 sites of the first cell. XMNE shares its diffusion
with MN1, and XMNH with MN2. The NMOS band ends about 3.5 um short of the cell's right edge.
