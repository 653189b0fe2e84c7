Latch strip on SKY130
=====================

``dac3_latches`` holds the retiming latches, the decoder and the switch-gate drivers of all seven elements. It
sits below ``dac3_core`` in its own digital ring at dvdd and dvss, and every driver output leaves the top edge on
met4 at exactly the x of the switch gate that it drives, so the top cell can run 42 equal met4 routes straight up.

Circuit
-------

Each element has two C2MOS latches (lpK for pK, lnK for nK) that are transparent while clk is low, an interlocked
decoder of two select gates, six hold gates and six buffers, and six identical inverters that drive the switch
gates. Each hold gate reads the other two switch gates of its side and keeps its switch on until one of them is
on, so a side is never left with all three switches off (doc/latches.rst).

.. list-table::
   :header-rows: 1

   * - Part
     - Function
     - Kit entry
   * - lpK, lnK
     - 12 transistors each: clock inverter, clocked input inverter, clocked feedback inverter, output inverter.
       rpK and rpbK come from lpK, rnK and rnbK from lnK
     - ``latch``
   * - xK, xbK
     - AOI22(rpK, rnbK; rpbK, rnK) and AOI22(rpK, rnK; rpbK, rnbK)
     - ``select``
   * - hppK, hpnK, hpcK
     - AOI22(rpK, rnbK; swpnK, swpcK), AOI22(rpbK, rnK; swppK, swpcK), AOI21(swppK, swpnK; xK)
     - ``hold_p``
   * - hnnK, hnpK, hncK
     - OAI22(rpbK, rnK; swnpK, swncK), OAI22(rpK, rnbK; swnnK, swncK), OAI21(swnnK, swnpK; xbK)
     - ``hold_n``
   * - dppK ... dncK
     - inverter of hppK ... hncK
     - ``buffer``
   * - swppK ... swncK
     - inverter of dppK ... dncK
     - ``driver``

The sizes live in ``[dac3.logic]`` of ``src/mudbrick/kits/sky130.toml``, from the schematic study of
doc/latches.rst: every device at L 0.15 um and W 0.42 um, except the driver (Wn 0.84 um, Wp 1.68 um), the nMOS of
``hold_p`` (0.84 um) and the pMOS of ``hold_n`` (1.26 um). Any W from 0.42 um and L from 0.15 um on the 5 nm grid
is drawn. A value under the kit's least, off the grid, a missing entry or an unknown key is refused with a
``SizeError`` that names it. The series order in each stack is that of the study's deck
(``doc/latches/logic_interlocked.spice``).

Layout
------

The strip is three rows of static CMOS. From the bottom:

- the latch row holds each element's two latches and two select gates, centred under the element's switch gates,
- the hold row holds the six hold gates of each element, each centred under its driver, with its own p-tap strip
  and rail,
- the driver row, flipped onto the hold row's n-tap strip so that the two share one n-well, holds each driver with
  its output contact at its switch gate's x and its buffer just to its left.

A one-row Abacus pass resolves overlaps in each logic row, in the order above. The hold row's p-tap strip keeps the
p-tap-to-n-well spacing (0.13 um, difftap.11) and 0.12 um more from the latch row's n-well.

Every gate is drawn by ``CmosRow`` (``src/mudbrick/primitives/cmos.py``) as a row of poly columns over an nMOS
island and a pMOS island of shared diffusion. A node that only joins two devices of one stack has no contact, so
stacks are at poly pitch. A column whose two gates differ (the clocked pairs of a latch) has its poly split in
the channel, with a contact row for each half. Every transistor is a ``Device`` whose template holds only its
channel, and the row holds the shared diffusion, poly, contacts and wiring. No kit standard cell is used.

Signal wiring runs on met2 tracks over the row, reached by met1 stubs from the contacts. Tracks below the pad row
take the nMOS contacts and the nMOS halves of split columns, tracks above it the pMOS ones, and a net that needs
both crosses the channel at one of its own contacts with nothing else in its column. Where one column has an
nMOS and a pMOS contact of different nets (the ends of the AOI and OAI gates), the lowest upper track stands
clear enough of the highest lower track for both stubs to keep met1 spacing. Nets are assigned to tracks by the
left-edge algorithm, and the row grows taller only when a group needs more tracks than fit.

Nets between rows run on met3, each a vertical line from a via2 on its track in one row to a via2 on its track in
the other:

- latch outputs and selects (rpK, rpbK, rnK, rnbK, xK, xbK) from the latch row up to the hold row, each near the
  mean x of its gates and at least met3 spacing from every other link,
- each hold output up to its buffer's gate column, and each switch gate down from its driver's output x to the
  hold gates that read it.

The inputs clk, pK and nK leave the latch row on met4 down to the bottom edge, their met3 pads clear of every
link and of each other.

The ring is ``GuardRing`` of the kind ``plain`` (an n-tap ring on n-well at dvdd, a p-tap ring inside it at dvss,
no deep n-well). It is listed in the kit under ``digital_ring_kinds``, apart from the analogue ``ring_kinds``, so
``--ring`` refuses it. The p-tap ring's bottom and top sides are the dvss rails of the latch row and the driver
row, which draw no p-tap strip of their own. Sideways the ring keeps the n-well spacing (1.27 um, nwell.2a) from
the rows' n-well. The n-tap strips reach the n-tap ring on met2 at both ends, and the hold row's dvss rail reaches
the p-tap ring on met1. Every device lies within the 15 um latch-up distance (LU.2) of a tap strip, because the
rails run the full length of each row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size (ring box)
     - 150.83 um by 17.21 um
   * - Area
     - 2,595.8 um2
   * - Wiring capacitance in the extracted netlist
     - 814.7 fF
   * - Transistors
     - 756 (108 an element)
   * - Rows
     - latches 4.81 um, hold gates 5.57 um and drivers 4.63 um high
   * - Least spacing of two switch gates
     - 2.35 um (a driver, its buffer and two diffusion spaces)

The size is the ring box that ``mudbrick compile dac3 --kit sky130`` prints. The area and the wiring capacitance
are the figures ``dac3_latches.area_um2`` and ``dac3_latches.wiring_fF`` of ``signoff run
signoff/dac3_sky130.toml --only drc,lvs,pex`` at 65f3585. signoff measures the box of every layer, and for the
strip no implant reaches past the ring, so its area is the ring box's. The strip with the earlier decoder of NOR2,
NAND2 and AOI22 gates in one logic row was 174.36 um by 10.08 um, because that row needed 169.78 um for seven
elements. The two logic rows now need 105.66 um and 133.66 um, both under the 146.25 um that the core's arrays
take, so the strip is 23.5 um narrower and 7.1 um taller. The ring box of the top cell ``dac3`` went from
177.60 um by 141.82 um to 154.07 um by 148.95 um (22,949 um2), both as the compile prints them. The same run's
``dac3.area_um2`` is 23,025 um2, because the implants of the top cell reach 0.125 um past its ring on every side
(154.32 um by 149.20 um).

Placing the strip
-----------------

``Dac3Latches(kit, elements, gates, width)`` takes (net, x) of the 42 switch gates in nm, in the frame of the
core's content, and the core's content width. ``least_width(kit, elements)`` gives the width that the wider of the
two logic rows needs (133.66 um for seven elements), and the compile passes it to the core as its least width. The strip uses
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
     - the ring box, (-2290, -1090, 148540, 16120) nm for the present core
   * - ``least_pitch``
     - the least spacing of two gates, in nm

The met4 output lines are 0.4 um wide and all start at the same height inside the strip, so the part of each
route inside the strip has the same length. The outer edge of the ring box is n-well at dvdd, which must keep
1.27 um from any other n-well. A gate list that does not name each of the 42 nets once, or holds an x off the
grid or outside 0 to width, or two gates closer than ``least_pitch``, is refused before anything is drawn. So is a
width too narrow for either logic row, or a first gate so near the edge that its buffer would reach more than 1 um
past it.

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

``signoff run signoff/dac3_sky130.toml --only drc,lvs,pex`` passes drc (KLayout sky130A_mr deck and Magic's full
rules), lvs (Magic and netgen, 815 devices and 409 nets matched uniquely) and pex for ``dac3_latches`` and for
``dac3``.

``tests/test_latches.py`` checks the netlist of one element against the circuit: 54 nMOS and 54 pMOS, each latch
12 devices, 12 buffers and drivers, and a switch-level evaluation of the element's devices for all four (p, n)
with clk low, which must set exactly the two switches of the state table on. It checks the element against the
study's deck (``cells.spice`` and ``logic_interlocked.spice`` flattened with the kit's sizes), device by device
with the nets each device reaches. It also checks that the latches hold while clk is high, that every output met4
line stands at its gate's x and reaches the top edge, the inputs at the bottom edge, the refusal of gates one grid
step closer than ``least_pitch`` at either end of the list, of a width too narrow for either logic row, of bad
sizes and garbled gate lists, another set of legal sizes, and the ring declared as ``Ring("latches", "digital",
("dvdd", "dvss"))``. No circuit simulation of the drawn strip has been run.
