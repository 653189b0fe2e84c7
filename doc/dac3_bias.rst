Bias generator layout on SKY130
===============================

``dac3_bias`` is the bias generator of the feedback DAC. OA_b holds vx at vref, so the reference current vref / Rx
flows in M1. The pMOS mirror copies it into M3, whose current sets vbn through M4, and into M5, which feeds the
vcn replica. The nMOS mirror copies it into the tail of OA_b, into M6, which feeds the vcp replica, and into the
sense device of the start-up leaker. M1, M3 and M4 are cascoded at vcp and vcn. The circuit is the one of the
schematic study. This note covers how it is drawn.

Every size comes from the ``[dac3.bias]`` table of the kit, except the mirror unit, which is the DAC's own unit
(``--unit-w`` and ``--unit-l``) so that the bias mirrors match the elements' sources and sinks.
``mudbrick compile dac3`` writes ``dac3_bias.gds``, ``dac3_bias.spice`` and ``dac3_bias.placement.json`` beside the
core's views.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer of its label
     - Description
   * - avdd, avss
     - supply
     - met1
     - analogue supply and ground; avss is the isolated p-well inside the deep n-well
   * - vref
     - input
     - met2
     - reference voltage, 0.6 V
   * - vbp, vbn
     - output
     - met2
     - gate voltages of the source and sink arrays
   * - vcp, vcn
     - output
     - met3
     - gate voltages of the cascodes

The ports are written in the order avdd, avss, vref, vbp, vcp, vbn, vcn. vx and p1 are labelled on met3 as well,
because the benches probe them (``xdut.vx``, ``xdut.p1``), and ``signoff extract`` keeps both names.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Drawn as
   * - pMOS mirror
     - M1 (p1), M3 (p3), M5 (vcn)
     - one UnitArray of 9, 9 and 1 chains of 4 units of W 4 um, L 2 um, M1 and M3 interleaved ABBA
   * - nMOS mirror
     - M4 (n4), Mt (tail), M6 (vcp), Msk (kick)
     - one UnitArray of 9, 3, 1 and 1 chains of 4 units
   * - cascodes
     - M1c, M3c (pMOS), M4c (nMOS)
     - lone transistors of W 12 um, L 1 um, six fingers of 2 um
   * - OA_b pair
     - Ma (da), Mb (vbp)
     - CommonCentroid of 4 units of W 8 um, L 2 um each, ABBAABBA, low-threshold nMOS
   * - OA_b load
     - Mla (diode on da), Mlb (vbp)
     - UnitArray of one unit each, W 4 um, L 4 um
   * - replicas
     - vcp stack, vcn stack
     - UnitArrays of one chain of 6 (pMOS) and 8 (nMOS) units of W 0.6 um, L 2 um
   * - start-up leaker
     - Msw (pMOS, L 2 um), Msl1 and Msl2 (nMOS, L 1 um)
     - lone transistors of W 0.6 um
   * - decoupling
     - vbp and vcp to avdd, vbn and vcn to avss
     - one lone transistor each, four fingers of W 5 um, L 5 um, between tap strips
   * - Rx
     - vx to avss
     - 14 straight segments of 6.21 um of the 0.35 um p+ poly resistor, 99.98 kohm at tt

The cell has 166 active transistors, 162 dummies and 14 resistor segments. Each decoupling capacitor is one
four-finger device rather than a UnitArray of four units, which would take five times its area with its dummies.
It keeps the same gate, four units of W 5 um and L 5 um.

The pair is ``sky130_fd_pr__nfet_01v8_lvt`` (``threshold = "lvt"`` in the kit's table), its 22 dummies too, under
one lvtn rectangle. With the standard nMOS the pair's VGS left the tail node at 0.06 to 0.14 V, so the tail ran
in triode at every corner (see ``doc/bias.rst``, Headroom). The rectangle lies between the pair's tap strips. The
nearest standard gate, of M4c, is 1.29 um from it and the nearest n-well 0.80 um, so the floorplan is unchanged,
and so is the size of the cell.

Layout
------

The pMOS mirror sits on the nMOS mirror with their drain edges facing, so every drain of both mirrors leaves into
the same line between them. The OA_b pair lies to the right of the nMOS mirror, and the load stands on the pair
with its drain stubs dropping onto the pair's da and vbp tracks. The cascodes and the start-up devices fill the
space between the pair and the pMOS mirror. M4c, Msl1 and Msl2 use the pair's top tap strip. Msw, M3c and M1c
sit in that order in an n-well joined to the mirror's and use its bottom tap strip. Rx stands above the load. The
pMOS decoupling and the vcp replica follow to the right in one n-well with the load. The nMOS decoupling stands
against the vcn replica, which closes the row at the right-hand edge.

- Six met3 lanes run below the meeting line, 0.65 um apart. The top two are the nMOS mirror's own tail and n4
  tracks, carried on to the right. Below them come kick, vcp, vx and vcn.
- Two floor lanes on met3 run over the pair's bottom tap strip, vbn at its centre and vcn 0.65 um above. vbn
  comes down from the nMOS mirror's gate bus and rises on met4 to the drains of M4c and M3c and to its
  capacitor. vcn comes down on met4 from its lane after the tail and vx drops, and rises to its capacitor and to
  the vcn replica's gate bus.
- M1c and M3c reach the pMOS mirror's p1 and p3 tracks on met2 between its stubs. The mirror's vcn stub drops
  into the vcn lane.
- tail and vx go down to the pair's buses on met4. vx rises on met4 to Rx as well. vbp runs on met3 over the top
  of the pMOS mirror, from its gate bus to the load and the decoupling.
- Everything stands in one deep n-well ring. avss strips reach the p-tap ring on met1, and avdd strips cross it
  on met2 to the n-tap ring.

The floorplan is computed from the arrays as drawn, so it follows the unit size. The order of the lanes and the
tracks is chosen for supply coupling, as described below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size, ring included
     - 178.26 um by 43.20 um
   * - Area
     - 7,702 um2
   * - Wiring capacitance in the extracted netlist
     - 1,977 fF

The width is set by the nMOS mirror (78.0 um) and the pair (88.75 um) side by side, plus the vcn replica. At
29.8 um the vcn replica is too tall for the 27.6 um above the pair. The three fixed arrays alone (both mirrors and
the pair) cover 4,330 um2 of bounding boxes, so our own aim of 6,000 um2 can't be met with these forms. The
strip stays under 45 um, which lets it run along the 220.5 um side of ``dac3_core``.

Supply coupling
---------------

Ripple on avdd reaches the sink current through vbn, which is a low-impedance node only at DC. At 1 MHz the 1/gm
of M4 (about 14 kohm) is shunted by about 16 pF of sink gates, so wiring capacitance from any net that follows
avdd moves vbn. The same holds for n4, because charge put on n4 passes through M4c into vbn. The nets that follow
avdd are avdd itself with the n-wells, vbp, vcp, da and p1. p3 does not, and tail, vx and vcn hardly matter.
While the layout was reworked, an AC analysis at 1 MHz of the extracted netlist at tt and 27 C (the probe), run
with single capacitors taken out, showed that each fF from such a net adds about 0.05 %/V to
bias_supply_1mhz_n when it lands on vbn or n4, and about 0.01 %/V when it lands on vcn. The probe reproduced the
bench's transient figure, and it is not kept in the repository.

The layout keeps to four rules:

- The nMOS mirror's tail track, not its n4 track, faces the pMOS mirror's p1 track across the meeting line. n4
  there picked up 4.9 fF from p1, worth 0.24 %/V. p1 needs its capacitance to a quiet net, however: without the
  5.7 fF that it now has to tail, the probe's p side rises from 0.95 to 1.30 %/V.
- Neither n4 nor vcn runs beside vcp, and vbn has no lane under the meeting line.
- vbn and vcn reach the decoupling and the vcn replica on the floor lanes over avss, not over the load, the pMOS
  decoupling and their n-wells.
- vbn's capacitor stands against the vcn replica. Beside the vcp capacitor or an n-well its edge picked up
  about 0.9 fF.

.. list-table::
   :header-rows: 1

   * - Nets
     - First layout (fF)
     - Now (fF)
   * - vbn to avdd
     - 2.98
     - 1.88
   * - vbn to vcp
     - 3.40
     - 1.61
   * - vbn to vbp, da
     - 0.50, 0.74
     - 0.14, 0.04
   * - n4 to p1
     - 4.89
     - 0.12
   * - vcn to avdd
     - 3.84
     - 1.67
   * - vcn to vcp
     - 4.84
     - 1.30
   * - vcn to vbp
     - 0.65
     - 0.97

The probe reads 1.08 %/V at tt and 27 C, against 1.62 %/V for the first layout and 0.73 %/V with every wiring
capacitance removed. The probe figures of this section were taken with the pair of standard nMOS, and the wiring
has not changed since. We have not located what is left on vbn (1.9 fF to avdd, 1.6 fF to vcp). Its wires now run
over avss, so we expect most of it inside M3c, whose drain is vbn in the n-well beside the vcp gates, and in the
nMOS mirror's vcp column, where routing does not reach.

Sizes and limits
----------------

A missing key of ``[dac3.bias]``, or one that is not a number, ends the compile with one line that names it. Sizes
and counts then go through the checks of the devices and arrays. We add three limits of the floorplan.

.. list-table::
   :header-rows: 1

   * - Limit
     - Refused at
     - Builds at
     - Set by
   * - rows, replica p and n
     - 9
     - 8
     - the 15 um latch-up distance (LU.2) of the middle row of an array with one dummy row
   * - ``--unit-w``
     - 6.765 um
     - 6.76 um
     - the load, the decoupling and the vcp replica must fit over the pair beside the pMOS mirror
   * - pair w
     - 3.705 um
     - (3.71 um)
     - the drain of Msl1 must drop between the pair's side strap and its first stub
   * - pair w
     - 4.255 um
     - (4.26 um)
     - the load's drain stubs must land on the pair's da and vbp tracks

A pair under 6.62 um also runs into the ``--unit-w`` limit, so the two pair widths in brackets pass their own
limit but are still refused by the next one. The tests in ``tests/test_bias.py`` hold every limit at both
values.

Sign-off
--------

``signoff run signoff/dac3_sky130.toml`` passes drc, lvs and pex for ``dac3_bias`` and ``dac3_core``, with lock
and both planted faults. The bench ``bias`` runs on the extracted netlist at every corner, and its figures are
printed as stretch rows that gate nothing. ``doc/bias.rst`` gives them with the runs that made them.
