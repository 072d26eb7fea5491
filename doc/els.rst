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
nothing holds them, and leakage can lift ``mo`` or ``mi`` off VSS until the complementary OR or
the inverter path conducts. Y stays low. The isolation bench solves the DC state with VDDL off,
starting the solver from the states that A leaves, and at the signoff corners VDDH then draws
under 1 nA. At ff, 0 C and VDDH = 3.0 V the solver finds a state with ``mo`` at 0.51 V that draws
501 nA on the extracted cell. Transients of 10 ms on the schematic from the states that A
leaves end instead with ``mi`` and ``mo`` both at VDDH, under 1 nA, at that point and at three
others, but they do not show what the cell does over seconds, so the row stays open in
``signoff/pending``. Holders of ``mi`` and ``mo`` switched by EN would stop any drift, but every
length tried left the cell between states after A fell with EN high, so the cell has none.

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
   * - XMN2
     - sg13_hv_nmos
     - 6.0 / 0.45
     - 2
     - pulls ``mo`` low when A is low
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
schematic that the figures below come from. Without keepers the cell draws 56 uA at tt, because
``mi`` rests between the rails, and it fails the vmin bench already at the nominal VDDL. With
keepers of any length from 0.4 to 3.9 um the static current is 1.4 nA at tt and 2.6 nA at ss,
so the static current does not trade against the keeper length once the keepers are there.
What the length buys is the lowest working VDDL, at the cost of width in the PMOS band:

.. list-table:: Keeper length, schematic
   :header-rows: 1

   * - Keeper length (um)
     - Lowest VDDL, tt (V)
     - Lowest VDDL, sf, -40 C, VDDH 3.6 V (V)
     - Keeper / MN1 at that VDDL
   * - 0.4
     - 0.926
     - 0.993
     - 0.80
   * - 0.9
     - 0.817
     - 0.894
     - 0.70
   * - 1.9 (drawn)
     - 0.740
     - 0.813
     - 0.58
   * - 3.9
     - 0.687
     - 0.761
     - 0.47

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
VDDH. For this cell those nets are ``an``, ``ip``, ``mi``, ``mo``, ``my`` and
``s``. The series nodes ``mx``, ``sp`` and ``yp`` are left out. Each sits between two devices
that are both off in some state and drives no gate, so it cannot draw current through a
following stage. At tt on the schematic, ``mx`` rests at 1.11 V 20 ns after A rises and at
0.95 V after 10 us, so no settling time would bring it within 10% of a rail. The bench takes the
gate nets from the netlist it simulates, schematic or extracted.

Figures
-------

The signoff figures below are from the extracted layout, in the signoff run of this commit at
the three signoff corners. The sf and fs lines are from ``reports/vmin_corners.md``
(``make report-vmin``), which runs the same search on the same extracted netlists.

.. list-table:: Extracted figures
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - lowest working VDDL (V)
     - 0.743
     - 0.739
     - 0.710
     - 0.95
   * - worst delay at 50 fF, 0.2 ns input transition (ns)
     - 1.207
     - 1.978
     - 0.771
     - 2.5
   * - static current, worst of the four states (nA)
     - 3.97
     - 6.09
     - 2.97
     - 100
   * - Y with VDDL off and EN high, settled (uV)
     - 0.0004
     - 0.20
     - 0.0002
     - 100000
   * - VDDH current with VDDL off and EN high, settled (nA)
     - 0.052
     - 0.221
     - 0.0005
     - 100
   * - largest voltage across an lv device (V)
     - 1.212
     - 1.096
     - 1.329
     - 1.5

At sf and fs, -40 C, VDDH = 3.6 V and VDDL = 1.2 V, the search finds 0.813 V and 0.736 V. In
the same runs and on netlists extracted the same way, mishift_lsup_1 gives 0.898 V and 0.799 V,
and the kit's sg13g2_LevelUp from its IO library 0.989 V and 0.880 V. At tt the three cells
work down to 0.743 V, 0.838 V and 0.919 V. sg13g2_LevelUp has no enable and covers 95.2 um2
(4.75 um by 20.04 um in its GDS), little more than half of mishift_els_1.

The static current is the sum of both supplies. It is highest with A high and EN low, where
VDDH carries 3.93 nA of the 3.97 nA at tt. With A low the sum is 25 pA, 23 pA of it from VDDL.
The static bench prints each supply apart.

The falling delay at ss is 1.98 ns extracted against 1.43 ns on the schematic (``signoff sim
signoff/mishift.toml delay --schematic``). The placement keeps ``mi``, ``s`` and ``ip`` short:
an order file puts the mirror's input devices over MN1, the complementary OR next to the output
NOR and the output stage at the right end.

Layout
------

The cell is 47 sites wide, 22.56 um by 7.56 um, 170.55 um2, drawn by mishift with the order file
``cells/mishift_els_1.order``. The input inverter sits in the lv pocket at the left. The PMOS band
decides the width: its 12 devices form three chains, the least that their nets allow, because
six of their diffusion nets touch an odd number of device ends, and the two keepers take 2.4 um
each. The NMOS band ends about 6 um short of the cell's right edge.
