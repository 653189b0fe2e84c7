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
     - one UnitArray of 3, 3 and 1 chains of 5 units of W 4 um, L 2 um, M1 and M3 interleaved ABBAAB
   * - nMOS mirror
     - Mt (tail), M4 (n4), M6 (vcp), Msk (kick)
     - one UnitArray of 2, 3, 1 and 1 chains of 5 units
   * - cascodes
     - M1c, M3c (pMOS), M4c (nMOS)
     - lone transistors of W 12 um, L 1 um, six fingers of 2 um
   * - OA_b pair
     - Ma (da), Mb (vbp)
     - CommonCentroid of 4 units of W 8 um, L 2 um each, ABBAABBA, low-threshold nMOS
   * - OA_b load
     - Mla (diode on da), Mlb (vbp)
     - UnitArray of one unit each, W 2 um, L 5 um
   * - replicas
     - vcp stack, vcn stack
     - UnitArrays of one chain of 4 pMOS units of W 1.7 um and 8 nMOS units of W 1.8 um, L 2 um
   * - start-up leaker
     - Msw (pMOS, L 2 um), Msl1 and Msl2 (nMOS, L 1 um)
     - lone transistors of W 0.6 um
   * - decoupling
     - vbp and vcp to avdd, vbn and vcn to avss
     - one lone transistor each, four fingers of W 5 um, L 5 um, between tap strips
   * - Rx
     - vx to avss
     - 14 straight segments of 6.21 um of the 0.35 um p+ poly resistor, 99.99 kohm at tt and 27 C
       (``doc/probes/runs/rx_candidates.txt``)

The cell has 102 active transistors, 124 dummies and 14 resistor segments. Each decoupling capacitor is one
four-finger device rather than a UnitArray of four units, which would take five times its area with its dummies.
It keeps the same gate, four units of W 5 um and L 5 um.

The pair is ``sky130_fd_pr__nfet_01v8_lvt`` (``threshold = "lvt"`` in the kit's table), its 22 dummies too, under
one lvtn rectangle. With the standard nMOS the pair's VGS leaves the tail node too low for the tail to saturate
(see ``doc/bias.rst``, Headroom). The rectangle lies between the pair's tap strips and keeps its spacing to every
standard gate and n-well, so the size of the cell does not depend on the pair's flavour.

Layout
------

The pMOS mirror sits on the nMOS mirror with their drain edges facing, so every drain of both mirrors leaves into
the same line between them. The OA_b pair lies to the right of the nMOS mirror, and the load stands on the pair
with its drain stubs dropping onto the pair's da and vbp tracks. The cascodes and the start-up devices fill the
space between the pair and the pMOS mirror. M4c, Msl1 and Msl2 use the pair's top tap strip. Msw, M3c and M1c
sit in that order in an n-well joined to the mirror's, directly under its bottom tap strip, so that their pins
reach the lanes under the meeting line. Rx stands above the load. The pMOS decoupling and the vcp replica follow
to the right in one n-well with the load. The nMOS decoupling and the vcn replica close the row on the pair, the
replica at the pair's right-hand end. Their avss strips reach the pair's top tap strip on met1.

- Six met3 lanes run below the meeting line, 0.65 um apart. The top two are the nMOS mirror's own tail and n4
  tracks, carried on to the right. Below them come kick, vx, vcn and vcp.
- Two floor lanes on met3 run over the pair's bottom tap strip, vbn at its centre and vcn 0.65 um above. vbn
  comes down from the nMOS mirror's gate bus and rises on met4 to the drains of M4c and M3c and to its
  capacitor. vcn comes down on met4 from its lane after the tail and vx drops, and rises on met4 to its capacitor
  and over the pair to the vcn replica's gate bus.
- M1c and M3c reach the pMOS mirror's p1 and p3 tracks on met2 between its stubs. The mirror's vcn stub drops
  into the vcn lane.
- tail and vx go down to the pair's buses on met4. vx rises on met4 to Rx as well. vbp runs on met3 over the top
  of the pMOS mirror, from its gate bus to the load and the decoupling.
- Everything stands in one deep n-well ring. avss strips reach the p-tap ring on met1, and avdd strips cross it
  on met2 to the n-tap ring.

When the row over the pair does not fit on it, which happens for a unit wider than 10.655 um or a pair narrower than
7.035 um, the vcn replica stands beside the pair instead, on the bottom of the ring, and the cell grows by its
width. The floorplan is computed from the arrays as drawn, so it follows the unit size. The order of the lanes and
the tracks is chosen for supply coupling, as described below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size, ring included
     - 138.91 um by 48.855 um
   * - Area
     - 6,786 um2
   * - Wiring capacitance in the extracted netlist
     - 1,760 fF

The size comes from ``mudbrick`` itself (``Dac3Bias.width`` and ``height``). The area and the wiring are
``dac3_bias.area_um2`` and ``dac3_bias.wiring_fF`` of ``signoff run signoff/dac3_sky130.toml --only drc,lvs,pex``
at 65f3585, and the area counts the ring. Inside its ring the generator takes 6,258 um2 (``doc/dac3/area.rst``).
Either way it is more than three times the 2,000 um2 that the plan budgets for the bias.
The width is set by the nMOS mirror (43.875 um) and the pair (88.75 um) side by side, and the height by the two
mirrors stacked (21.3 um each). The second chain of OA_b's tail widened the nMOS mirror by one column, 4.875 um,
and the cell with it. The cell of one tail chain was 134.035 um by 48.855 um, 6,547 um2.

Content, ring and pads
----------------------

``Dac3Bias.cell()`` returns the ringed cell that signoff checks as ``dac3_bias``. It is ``enclose(content())``:
``content()`` draws every device and wire inside the ring, and ``enclose()`` adds the GuardRing, links the supply
strips to it, and writes the labels and ports. The content lies in the frame of the ringed cell, because the
ring places it at the origin, and ``box`` holds the outer edge of the ring once the cell is drawn.

The top cell places ``dac3_bias`` over ``dac3_core`` and runs met4 lines between them. Each bias line has a via
stack up to a met4 pad of 0.5 um by 0.5 um, and ``pads`` gives the pad centres in the cell's frame. Below each of
the four pads of the bias lines no met4 comes within 0.3 um of a 0.3 um line down to the bottom edge of the ring
box, and above the vref pad none up to the top edge. ``enclose()`` checks every corridor with
``corridor_blockers()`` and refuses the cell if one is crossed.

.. list-table::
   :header-rows: 1

   * - Net
     - Pad centre (um)
     - Reached from
     - Corridor
   * - vbp
     - 4.000, 41.075
     - its gate bus, on met3 left over the pMOS mirror's top dummy row
     - down to y = -2.825
   * - vcp
     - 5.500, 17.750
     - its lane, carried on to the left
     - down
   * - vcn
     - 7.000, 18.400
     - its lane, carried on to the left
     - down
   * - vbn
     - 9.500, 2.130
     - the nMOS mirror's gate bus
     - down
   * - vref
     - 71.830, 1.725
     - the pair's vref bus, at the first column from its left end that no met4 comes within 0.5 um of
     - up to y = 46.030

The ring box runs from (-2.830, -2.825) to (136.080, 46.030) um. The labels and ports of the cell are those of
the standalone cell, listed above.

Supply coupling
---------------

Ripple on avdd reaches the sink current through vbn, which is a low-impedance node only at DC. At 1 MHz the 1/gm
of M4 is shunted by the gates of the sinks, so wiring capacitance from any net that follows avdd moves vbn. The
same holds for n4, because charge put on n4 passes through M4c into vbn. Charge put on vx moves Iref itself,
because the loop holds vx, so M1 supplies or takes that charge's current. The nets that follow avdd are avdd
itself with the n-wells, vbp, vcp, da and p1. p3 does not, and tail and vcn hardly matter.

The layout keeps to four rules:

- n4 does not face p1 across the meeting line. With two tail chains tail has a track, and it faces p1, while n4's
  track faces p3. With a tail of one chain n4's track is the top one, and the pMOS mirror puts p3's track nearest
  the line.
- Neither n4 nor vx runs beside vcp, and vbn has no lane under the meeting line. vcn runs beside vcp, because the
  sink follows vcn very little (see ``doc/bias.rst``, Supply sensitivity).
- vbn and vcn reach the decoupling and the vcn replica on the floor lanes over avss, not over the load, the pMOS
  decoupling and their n-wells.
- vbn's capacitor stands against the vcn replica, not beside the vcp capacitor or an n-well.

The coupling capacitances between these nets in the extracted netlist of ``signoff run
signoff/dac3_sky130.toml --only pex`` (``build/signoff/dac3_sky130/netlists/dac3_bias.spice``) are:

.. list-table::
   :header-rows: 1

   * - Nets
     - Capacitance (fF)
   * - vbn to avdd
     - 1.90
   * - vbn to vcp
     - 2.91
   * - vbn to vbp, da
     - 0.11, 0.09
   * - n4 to p1, p3
     - 0.00, 0.00
   * - vcn to avdd
     - 1.66
   * - vcn to vcp
     - 6.45
   * - vcn to vbp
     - 0.88
   * - vx to da, avdd, vcp, p1, vbp
     - 2.57, 1.66, 1.57, 1.45, 0.71

The 8.0 fF between vx and the nets that follow avdd carry a large share of the source's ripple on the extracted
cell. ``doc/bias.rst`` (Supply sensitivity) gives it. Most of it lies inside the pair, where the vx bus runs along
the da track, and inside M1c, whose drain is vx and whose gate and source are vcp and p1. Moving the vx lane away
from vcp took vx to vcp from 2.60 fF to 1.57 fF, and put vcn to vcp from 3.25 fF up to 6.45 fF.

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
     - 16.575 um
     - 16.57 um
     - the load, the decoupling and the vcp replica must fit over the pair beside the pMOS mirror, with the vcn
       replica beside the pair
   * - pair w
     - 3.705 um
     - (3.71 um)
     - the drain of Msl1 must drop between the pair's side strap and its first stub
   * - pair w
     - 6.165 um
     - 6.17 um
     - as ``--unit-w``

Between the limits the row over the pair decides where the vcn replica stands: on the pair up to a unit of
10.655 um and down to a pair of 7.035 um, beside it past them. Rows are limited to 8 with one dummy row, and two
dummy rows leave room for 6. The pair width in brackets passes its own limit but is still refused by the last
one. The load's drain stubs must also land on the pair's da and vbp tracks. With the kit's sizes that check refuses
nothing that the last limit lets through, so its test uses a copy of the kit file with a pair of two units and
decoupling of W 1.5 um. There a pair of 8.68 um builds and 8.675 um puts the load's vbp stub 0.29 um past the
track's end. The load moves in steps of 100 nm, so the build just inside the limit leaves 0.62 um, and the
stub's landing exactly at the track's end is not reached. The da end of the check is reached by no size. The tests
in ``tests/test_bias.py`` hold every other limit at both values.

Sign-off
--------

``signoff run signoff/dac3_sky130.toml --only drc,lvs,pex`` after ``make compile`` at 65f3585 passes all four
cells. For ``dac3_bias`` DRC finds no violation, LVS matches 240 devices and 7 ports, and PEX extracts 1,760 fF of
wiring. The top cell ``dac3`` matches 1,472 devices and 23 ports in the same run. The bench ``bias`` runs on the extracted netlist at
every corner, and its figures are printed as stretch rows that gate nothing. ``doc/bias.rst`` gives them with the
runs that made them.
