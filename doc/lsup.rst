mishift_lsup_1
==============

mishift_lsup_1 is the conventional cross-coupled level shifter, Y = A, with A in the VDDL
domain and Y in the VDDH domain. An lv inverter on VDDL makes ``an``. The hv pull-downs MN1
(gate A) and MN2 (gate ``an``) pull ``x`` and ``xb`` against the cross-coupled hv PMOS loads
MP1 and MP2, and an hv inverter driven by ``x`` buffers Y.

.. list-table:: Devices of ``cells/mishift_lsup_1.spice``
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Fingers
     - Role
   * - XMPI
     - sg13_lv_pmos
     - 2.0 / 0.13
     - 2
     - input inverter
   * - XMNI
     - sg13_lv_nmos
     - 1.0 / 0.13
     - 1
     - input inverter
   * - XMN1
     - sg13_hv_nmos
     - 5.0 / 0.45
     - 2
     - pulls ``x`` low when A is high
   * - XMN2
     - sg13_hv_nmos
     - 4.0 / 0.45
     - 2
     - pulls ``xb`` low when A is low
   * - XMP1
     - sg13_hv_pmos
     - 0.5 / 0.40
     - 1
     - pulls ``x`` high
   * - XMP2
     - sg13_hv_pmos
     - 0.3 / 0.40
     - 1
     - pulls ``xb`` high
   * - XMPO
     - sg13_hv_pmos
     - 1.0 / 0.40
     - 1
     - output inverter
   * - XMNO
     - sg13_hv_nmos
     - 0.8 / 0.45
     - 1
     - output inverter

The cell is sized with ``benches/lsup_size.tcl`` so that it switches at VDDL = 1.08 V with
VDDH = 3.6 V in the ss and sf corners at -40, 25 and 125 C. Each run drives A with the 0.2 ns
input transition of the specification, measured from 20% to 80% of VDDL, and loads Y with
7.5 fF. The figures below are from the runs in the report *mishift_lsup_1 sizing runs*, made by
``make report-lsup``. Which edge is slower depends on the corner. When A rises, MN1 must pull
``x`` down against MP1 with only VDDL on its gate, and MP1 stays fully on until ``xb`` rises. When
A falls, MN2 pulls ``xb`` down against MP2 with ``an`` at VDDL, and MP1 then pulls ``x`` up alone.
At the signoff corners tt, ss and ff and at fs the fall is the slower edge (342 ps against 282 ps
at tt). At sf with VDDH = 3.6 V and VDDL = 1.08 V the rise is slower at every temperature (430 ps
against 377 ps at -40 C, 515 against 423 at 25 C and 577 against 471 at 125 C), because slow
NMOS and fast PMOS make MN1's contest with MP1 the hardest, and it is the rise that fails first as
VDDL falls (12514 ps against 2630 ps at 0.90 V). At ss with the same supplies the two edges are
close, and the rise is the slower from 25 C up (505 ps against 500 ps at 25 C and 569 against 553
at 125 C).

MN1 is therefore the widest device, 5.0 um against 4.0 um for MN2. MP1 is wider than MP2 because
it alone pulls ``x`` up on the falling edge, which is the slower edge at the signoff corners and
at fs. That costs margin on the rising edge at sf, which the width of MN1 buys back. Splitting the
pull-downs into two fingers halves their drain capacitance. Smaller pull-downs would narrow the
NMOS band at some cost in delay.

At sf, -40 C and VDDH = 3.6 V the cell still switches at VDDL = 0.90 V, with a 12.5 ns rise
delay, and fails at 0.89 V. These runs judge Y and the VDDH current only. The lowest working
VDDL of the specification comes from the vmin bench (``benches/vmin.tcl``), which also asks
every internal net on a gate to settle within 10% of a rail. It simulates the nominal VDDL before
it bisects and prints no figure when the cell fails there, because at ss the nominal 1.08 V is
also the row's limit and a bisection alone never reaches it. On the extracted cell it gives
0.838 V at tt, 0.839 V at ss and 0.786 V at ff in the signoff run of this commit, and 0.898 V at
sf and 0.799 V at fs, -40 C and VDDH = 3.6 V, in the report *Lowest working VDDL by corner*.

Every lv device has its gate on A or ``an`` and its source and body on VDDL or VSS, so no lv
terminal pair sees more than VDDL.

The layout is 24 sites wide, 87.1 um2, drawn by mishift without an order file. The kit's
sg13g2_LevelUp, an IO library cell, covers 4.75 um by 20.04 um in its GDS.
