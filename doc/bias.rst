Bias generator on SKY130
========================

``dac3_bias`` makes the four bias voltages of the DAC elements from the reference input vref (Continuous-Time ΣΔ
Modulator for MEMS Microphones, section 3.4 and Figure 3.29). The single-stage amplifier OA_b drives the gate of
M1 so that vref appears across the poly resistor Rx, and M1 carries Iref = vref / Rx. The gate of M1 is vbp, the
bias of every pMOS source. A pMOS copy of M1 feeds the nMOS diode M4, whose gate is vbn. Two diode stacks fed by
mirrored currents give the cascode gate voltages vcp and vcn. A start-up leaker pulls the generator out of its
zero-current state.

Circuit
-------

Every mirror device is a set of chains of four units of the DAC's unit size (W 4 um, L 2 um) in series. A DAC
source or sink is six chains of eight, so nine chains of four carry three unit currents and Iref is 6 uA.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Size
     - Drain, gate, source
     - Current at tt, 27 C
   * - M1
     - pMOS
     - 9 chains of 4 units
     - p1, vbp, avdd
     - Iref, 6.0 uA
   * - M1c
     - pMOS cascode
     - W 12 um, L 1 um, 6 fingers
     - vx, vcp, p1
     - Iref
   * - Rx
     - sky130_fd_pr__res_high_po_0p35
     - 14 segments of 6.21 um, 100 kohm
     - vx to avss
     - Iref
   * - M3, M3c
     - pMOS copy of M1 and its cascode
     - as M1 and M1c
     - p3, vbp, avdd; vbn, vcp, p3
     - 6.0 uA
   * - M4, M4c
     - nMOS diode and its cascode
     - 9 chains of 4 units; W 12 um, L 1 um, 6 fingers
     - n4, vbn, avss; vbn, vcn, n4
     - 6.0 uA
   * - Ma, Mb
     - nMOS input pair of OA_b
     - W 32 um, L 2 um each, four units of 8 um in a common centroid
     - da, vx, tail; vbp, vref, tail
     - 1.0 uA each
   * - Mla, Mlb
     - pMOS load of OA_b
     - W 4 um, L 4 um each
     - da, da, avdd; vbp, da, avdd
     - 1.0 uA each
   * - Mt
     - nMOS tail of OA_b
     - 3 chains of 4 units
     - tail, vbn, avss
     - 2.0 uA
   * - M5, Mrn
     - pMOS feed and nMOS diode stack of vcn
     - 1 chain of 4 units; 8 units of W 0.6 um, L 2 um in series
     - vcn, vbp, avdd; vcn, vcn, avss
     - 0.67 uA
   * - M6, Mrp
     - nMOS feed and pMOS diode stack of vcp
     - 1 chain of 4 units; 6 units of W 0.6 um, L 2 um in series
     - vcp, vbn, avss; vcp, vcp, avdd
     - 0.67 uA
   * - Msk, Msw
     - start-up sense (nMOS) and pull-up (pMOS)
     - 1 chain of 4 units; W 0.6 um, L 2 um
     - kick, vbn, avss; kick, vcn, avdd
     - off once vcn is up
   * - Msl1, Msl2
     - start-up leakers (nMOS)
     - W 0.6 um, L 1 um
     - vbp, kick, avss; vcp, kick, avss
     - off once kick is low
   * - Cbp, Ccp, Cbn, Ccn
     - MOS capacitors
     - 4 units of W 5 um, L 5 um each
     - vbp, vcp to avdd; vbn, vcn to avss
     - none

The loop of OA_b and M1 holds vx at vref. Vx drives the diode side of OA_b, so a rise of vx raises vbp and lowers
Iref. Because the input pair is nMOS and its load is a pMOS mirror from avdd, OA_b's output follows avdd with no
offset of its own, and the loop keeps Iref still when avdd moves. A first version with a pMOS input pair and an
nMOS load left 0.4 to 0.9 %/V of DC supply sensitivity in the unit current. The pair's offset changed with avdd
because its tail sat within 0.25 V of its saturation limit under vref = 0.6 V.

M1 and M3 each have a cascode at vcp, as the DAC sources do (design review DR1). Their drains then sit at the same
voltage as the sources' drains, so the mirror ratio does not move with the supply. M4 has a cascode at vcn with its
gate taken from the cascode's drain, which puts M4 at the VDS of the DAC sinks.

The cascode references are diode stacks of 0.6 um units of the DAC's length, 2 um, so their threshold tracks the
units over process and temperature. Six pMOS units put vcp at about 0.28 V and eight nMOS units put vcn at about
0.98 V at tt and 27 C. That leaves the source composite about 0.36 V and the sink composite about 0.30 V of VDS at
vcm, above their saturation voltages of 0.19 V and 0.11 V.

OA_b's tail, the cascode feeds and the start-up sense are all mirrored from the reference branch, so the circuit has
a second stable state with no current. In that state vbn and vcn are at avss, so Msw pulls kick up, and Msl1 and
Msl2 pull vbp and vcp down. M1 and M3 then turn on, the current flows, vbn rises, Msk pulls kick down and the
leakers turn off. Msw is off in normal operation because vcn holds its gate within 0.85 V of avdd.

Currents
--------

The generator draws 15.1 uA at tt and 27 C, and with the seven pMOS units of the elements the whole DAC draws
29.0 uA from avdd (figure ``bias.dac_ua``). That is below our aim of 35 uA and the specification's 80 uA. The
nMOS units return their current to vcm and do not load avdd.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current at tt, 27 C
   * - Seven elements, one pMOS unit each
     - 13.9 uA
   * - Reference branch through Rx
     - 6.0 uA
   * - nMOS mirror branch
     - 6.0 uA
   * - OA_b tail
     - 2.0 uA
   * - Cascode references
     - 1.3 uA
   * - Total
     - 29.0 uA against 80 uA
