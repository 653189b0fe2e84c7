Latch strip on SKY130
=====================

``dac3_latches`` holds the retiming latches, the decoder and the switch-gate drivers of all seven elements. It
sits below ``dac3_core`` in its own digital ring at dvdd and dvss, and every driver output leaves the top edge on
met4 at exactly the x of the switch gate that it drives, so the top cell can run 42 equal met4 routes straight up.

Circuit
-------

Each element has two C2MOS latches (lpK for pK, lnK for nK) that are transparent while clk is low, six decoder
gates and six identical inverters that drive the switch gates. The decoder is skewed so that a switch turns on
before its partner turns off.

.. list-table::
   :header-rows: 1

   * - Part
     - Function
     - Kit entry
   * - lpK, lnK
     - 12 transistors each: clock inverter, clocked input inverter, clocked feedback inverter, output inverter.
       rpK and rpbK come from lpK, rnK and rnbK from lnK
     - ``latch``
   * - dppK, dpnK
     - NOR2(rpbK, rnK), NOR2(rpK, rnbK)
     - ``nor``
   * - dpcK
     - AOI22(rpK, rnbK; rpbK, rnK)
     - ``aoi_p``
   * - dnnK, dnpK
     - NAND2(rpK, rnbK), NAND2(rpbK, rnK)
     - ``nand``
   * - dncK
     - AOI22(rpK, rnK; rpbK, rnbK)
     - ``aoi_n``
   * - swppK ... swncK
     - inverter of dppK ... dncK
     - ``driver``

The sizes live in ``[dac3.logic]`` of ``src/mudbrick/kits/sky130.toml``. The present values are provisional
(latch Wn = Wp = 0.42 um, driver Wn 0.42 um and Wp 0.84 um, and the weak side of every skewed gate at L 0.5 um).
Any W from 0.42 um and L from 0.15 um on the 5 nm grid is drawn. A value under the kit's least, off the grid, a
missing entry or an unknown key is refused with a ``SizeError`` that names it.

Layout
------

The strip is two rows of static CMOS that share one n-well and its n-tap strip. The lower row holds the latches
and decoder gates, the upper row, flipped, holds the drivers. Each driver is placed with its output contact at
its gate's x. The decoder gates sit under their drivers, with the element's two latches to their left, and a
one-row Abacus pass resolves overlaps in that order.

Every gate is drawn by ``CmosRow`` (``src/mudbrick/primitives/cmos.py``) as a row of poly columns over an nMOS
island and a pMOS island of shared diffusion. A node that only joins two devices of one stack has no contact, so
stacks are at poly pitch. A column whose two gates differ (the clocked pairs of a latch) has its poly split in
the channel, with a contact row for each half. Every transistor is a ``Device`` whose template holds only its
channel, and the row holds the shared diffusion, poly, contacts and wiring. No kit standard cell is used.

Signal wiring runs on met2 tracks over the row, reached by met1 stubs from the contacts. Tracks below the pad row
take the nMOS contacts and the nMOS halves of split columns, tracks above it the pMOS ones, and a net that needs
both crosses the channel at one of its own contacts with nothing else in its column. Nets are assigned to tracks
by the left-edge algorithm, and the row grows taller only when a group needs more tracks than fit. Decoder outputs
reach the driver row on met3 over each driver's gate column. The inputs clk, pK and nK leave on met4 down to the
bottom edge, and their risers are kept 0.75 um from every met3 link.

The ring is ``GuardRing`` of the new kind ``plain`` (an n-tap ring on n-well at dvdd, a p-tap ring inside it at
dvss, no deep n-well). It is listed in the kit under ``digital_ring_kinds``, apart from the analogue
``ring_kinds``, so ``--ring`` refuses it. The p-tap ring's bottom and top sides are the dvss rails of the two
rows, which draw no p-tap strip of their own. Sideways the ring keeps the n-well spacing (1.27 um, nwell.2a) from
the rows' n-well. The shared n-tap strip reaches the n-tap ring on met2 at both ends. Every device lies within
the 15 um latch-up distance (LU.2) of a tap strip, because both rails run the full length of each row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size (ring box)
     - 219.08 um by 9.79 um
   * - Area
     - 2,144.8 um2
   * - Wiring capacitance in the extracted netlist
     - 596.3 fF
   * - Transistors
     - 476 (68 an element)
   * - Rows
     - logic 4.65 um and drivers 3.37 um high, sharing a 0.41 um n-tap strip
   * - Least spacing of two switch gates
     - 1.175 um (one driver and the diffusion space)

The size is printed by ``mudbrick compile dac3 --kit sky130``. The area and the wiring capacitance are the
figures ``dac3_latches.area_um2`` and ``dac3_latches.wiring_fF`` of ``signoff run signoff/dac3_sky130.toml``
on this layout. The plan allowed 1,000 um2 for the latches. The strip is about twice that, mostly because the
drivers must stand at the gates' x in a row of their own and the ring adds about 2.2 um of height.

Placing the strip
-----------------

``Dac3Latches(kit, elements, gates, width)`` takes (net, x) of the 42 switch gates in nm, in the frame of the
core's content, and the core's content width. ``least_width(kit, elements)`` gives the width that the logic row
needs (169.78 um for seven elements), and the compile passes it to the core as its least width. The strip uses
the same x frame, and its rows span 0 to width, reaching up to 1 um past either side only when a driver or the
logic row needs it. y = 0 is the bottom edge of the lower dvss rail.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Contents
   * - ``outputs``
     - switch gate net to (x, y) where its met4 line meets the top edge of the ring box; x is the gate's x
   * - ``inputs``
     - clk, pK and nK to (x, y) where the met4 line meets the bottom edge
   * - ``box``
     - the ring box, (-2290, -1090, 172070, 8990) nm for the present core
   * - ``least_pitch``
     - the least spacing of two gates, in nm

The met4 output lines are 0.4 um wide and all start at the same height inside the strip, so the part of each
route inside the strip has the same length. The outer edge of the ring box is n-well at dvdd, which must keep
1.27 um from any other n-well. A gate list that does not name each of the 42 nets once, or holds an x off the
grid or outside 0 to width, or two gates closer than ``least_pitch``, is refused before anything is drawn.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer of its label
     - Description
   * - dvdd, dvss
     - supply
     - met1, on the n-tap and p-tap rings
     - latch supply and ground (dvss is the substrate)
   * - clk
     - input
     - met4, at the bottom edge
     - sampling clock, one net for all 14 latches
   * - p0 to p6, n0 to n6
     - input
     - met4, at the bottom edge
     - signed-thermometer code
   * - swppK, swpnK, swpcK, swnpK, swnnK, swncK
     - output
     - met4, at the top edge
     - switch gates of the core, 42 in all

Verification
------------

``signoff run signoff/dac3_sky130.toml`` passes drc (KLayout sky130A_mr deck and Magic's full rules), lvs
(Magic and netgen, 476 transistors and 59 ports matched uniquely) and pex for ``dac3_latches``.

``tests/test_latches.py`` checks the netlist of one element against the circuit: 34 nMOS and 34 pMOS, each latch
12 devices, and a switch-level evaluation of the element's devices for all four (p, n) with clk low, which must
set exactly the two switches of the state table on. It also checks that the latches hold while clk is high, that
every output met4 line stands at its gate's x and reaches the top edge, the inputs at the bottom edge, the
refusal of gates one grid step closer than ``least_pitch`` at either end of the list, the refusal of bad sizes
and garbled gate lists, another set of legal sizes, and the ring declared as ``Ring("latches", "digital",
("dvdd", "dvss"))``. No circuit simulation of the strip has been run yet.
