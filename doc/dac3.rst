DAC core on SKY130
==================

``dac3_core`` holds the seven three-level current-steering elements of the feedback DAC (Continuous-Time ΣΔ
Modulator for MEMS Microphones, section 3.4 and Figure 3.28). Each element has a pMOS source with its cascode and
an nMOS sink with its cascode, and six switches steer the two currents into outp, outn or vcm. The bias
generator (``dac3_bias``) and the latch strip (``dac3_latches``, doc/dac3_latches.rst) are cells of their own, and
the top cell ``dac3`` is not built yet, so the bias and cascode voltages and the 42 switch gates are ports of the
core.

Element
-------

The unit current is 2 uA. A pMOS switch conducts with its gate low and an nMOS switch with its gate high.

.. list-table::
   :header-rows: 1

   * - State
     - Switches on
     - pMOS current goes to
     - nMOS current comes from
   * - +1
     - swppK, swnnK
     - outp
     - outn
   * - -1
     - swpnK, swnpK
     - outn
     - outp
   * - 0
     - swpcK, swncK
     - vcm
     - vcm

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Size
     - Drain, gate, source
   * - source (M1)
     - sky130_fd_pr__pfet_01v8
     - 2 chains of 10 units of W 4 um, L 2 um (20 units)
     - psrcK, vbp, avdd
   * - cascode (M2)
     - sky130_fd_pr__pfet_01v8
     - W 4 um, L 1 um, two fingers of 2 um
     - pcasK, vcp, psrcK
   * - swppK, swpnK, swpcK
     - sky130_fd_pr__pfet_01v8
     - W 1 um, L 0.15 um
     - outp, outn, vcm; gate; pcasK
   * - sink (M3)
     - sky130_fd_pr__nfet_01v8
     - 2 chains of 10 units of W 4 um, L 2 um (20 units)
     - nsrcK, vbn, avss
   * - cascode (M4)
     - sky130_fd_pr__nfet_01v8
     - W 4 um, L 1 um, two fingers of 2 um
     - ncasK, vcn, nsrcK
   * - swnpK, swnnK, swncK
     - sky130_fd_pr__nfet_01v8
     - W 1 um, L 0.15 um
     - outp, outn, vcm; gate; ncasK

The source and sink sizes are ``source_series`` and ``source_parallel`` in the kit file, 10 in series by 2 in
parallel for both polarities, as chosen in ``doc/sizing/README.md`` (Chosen sizes): 0.302 % (pMOS) and 0.319 %
(nMOS) for one composite at ss and 0 C, with the drain-side unit saturated at every corner checked. The first
probe's 8 by 6 still builds, and so do 12 by 2 and 16 by 2 (see Layout). The switches keep W 1 um, because their drop at 3 uA (finding DR11 in ``doc/design_review.rst``) fits well inside
the 0.7 V that the pMOS side has between avdd and the highest output voltage.

Sizes and counts
----------------

``mudbrick compile dac3`` and the class ``Dac3Core`` check every size and count against the kit before anything
is drawn. A refusal ends the command with exit status 2 and one line that names the argument and the rule, and
nothing is written. Sizes must lie on the kit's 0.005 um grid, so the GDS and the SPICE netlist always carry the
same W and L.

.. list-table::
   :header-rows: 1

   * - Argument
     - Least
     - Greatest at the other defaults
     - Set by
   * - ``--unit-w``
     - 0.59 um
     - none
     - difftap.2 (0.42 um), and an mcon (ct.1) with its met1 enclosure (m1.5) inside the unit's straps, which
       are inset by 0.15 um so that abutted columns keep their met1 spacing
   * - ``--unit-l``
     - 0.15 um
     - 3.3 um
     - poly.1a, and the latch-up distance (LU.2) from the tap contacts to the farthest diffusion of an array,
       14.915 um as Magic grows it (seven rows of 4.14 um reach 14.91 um)
   * - ``--dummies``
     - 1
     - 2
     - the dummy rows carry the gate buses and tap ties; a third row on each side puts the folded arrays past LU.2
   * - ``--elements``
     - 1
     - 139
     - the drop along the output buses at full scale, with the core as wide as its arrays

The output buses outp and outn are met3 lines 0.4 um wide across the whole core, with the port in the middle.
At full scale every element feeds one of them at its own slot, so the current falls linearly towards each end
and the far element sits r I W / 8 above the port, for a bus of r ohm per um, a total current I and a length
W. We hold that drop to 20 mV, a tenth of the 200 mV by which the swing row moves the outputs, so every element
sees nearly the swing that the row applies. The figures are the met3 sheet resistance of Magic's high-resistance
extraction variants (0.056 ohm per square, in the kit file) and 3 uA a unit, the highest-current corner of the
switch probe. The arrays set the width, 19.5 um an element (146.25 um for seven, 0.054 mV), and the class holds up
to 139 elements. ``mudbrick compile`` passes the latch strip's least width to the core, but the strip's two logic
rows need less (133.66 um for seven, doc/dac3_latches.rst), so the compiled core is as wide as one built alone.
With the earlier strip of one logic row the core was 24.25 um an element (169.78 um for seven, 0.062 mV) and held
125 elements. The test ``test_output_drop_against_a_ladder_of_the_drawn_core`` in
``tests/test_sizes.py`` sums the drops of the seven drawn switch feeds of the core built alone to the port label
one by one. It holds the two within 5 %, and they differ by 3.5 %, because the slots sit to the right of the bias
margin while the port is in the middle. The same sum on a 139-element core built alone, run once while the limit
was set, gave 19.90 mV.

These greatest values are the core's. ``dac3_bias`` is built by the same command, and its own layout fails drc
(via2.4) and lvs at ``--dummies 2`` and at ``--unit-l`` 2.815 (run with the core at 12 by 2) and 3.3 (at 10 by 2)
in ``signoff run signoff/dac3_sky130.toml --only drc,lvs``, where ``dac3_core`` passes both. At ``--unit-l`` 2.1
and 2.2 both cells pass.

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
   * - vbp, vbn
     - input
     - met2
     - gate voltages of the source and sink arrays
   * - vcp, vcn
     - input
     - met1
     - gate voltages of the cascodes
   * - vcm
     - input
     - met3
     - dump node of idle elements, at avdd/2
   * - swppK, swpnK, swpcK, swnpK, swnnK, swncK (K = 0 to 6)
     - input
     - met4, at the bottom edge (none with ``controls=False``)
     - switch gates, 42 in all
   * - outp, outn
     - output
     - met3
     - currents into the virtual grounds of the loop filter

Layout
------

From the bottom, the core holds the sink array, a channel of seven met3 buses (nsrcK), the nMOS cascode and switch
row, the three output buses, the pMOS switch and cascode row, a channel of seven met3 buses (psrcK) and the source
array. A deep n-well lies under all of it, with an n-well ring tapped to avdd on its edge and a closed p-tap ring
at avss just inside that. The p-well inside is also tapped to avss by strips above and below the sink array and
beside the nMOS switch row, which reach the p-tap ring on met1. The pMOS half is an n-well island, tapped by
strips above and below the source array and beside the pMOS switch row, which cross the p-tap ring on met2 to the
n-tap ring. Every diffusion lies within the latch-up distance of a tap contact (LU.2, 14.915 um as Magic checks
it).

A chain of 10 units in one column would need 12 rows with its dummies, and its middle rows would lie 17.3 um from
the tap contacts. Every chain is therefore folded (see Tap distance and folded chains in ``doc/primitives.rst``):
it is drawn as two adjacent columns of five units, joined by a met1 strap over the dummy row on the channel side,
so its source and its drain both sit on the rail side. The drain column's met2 stub runs down the column into
the channel, as an unfolded chain's stub did. Each array has 30 columns of 7 rows. The two chains of each element
take 4 columns, ordered so that the right half mirrors the left and every element's centroid lies on the centre
line, and one dummy row and one dummy column close the array on every side. Units abut on a pitch equal to their
boundary (4.875 um by 2.84 um) and are strapped in series on met1. Dummies have their gate, source and drain
tied on li to the array's tap strips, and the netlister writes every dummy terminal on its rail (avdd or avss)
from its role, never from the drawn nets. The cascodes have two fingers each, with their drains on the outer
contact rows, so the drain meets the met1 link to its switches and the source row in the middle is reached on
met2 from the channel.

An element's cascodes and switches need a slot of 19.25 um (the nMOS group and the pMOS group side by side, each
9.625 um), and each group moves by up to 0.6 um so that its channel drop clears the arrays' stubs. With the bias
margin below, the rows need 137.1 um, so the 146.25 um of the arrays set the width of a core built alone. The
latch strip under the core takes the driver x of every switch gate from the core, so ``mudbrick compile`` and the
top cell pass the width that the strip's logic rows need to the core (``least_width``, a function of the element
count), and the slots are spread over the wider of the two. For seven elements the strip needs 133.66 um, so the
arrays set the width. The sizes 12 by 2 and
16 by 2 keep the width and change only the height, and 8 by 6 is not folded and gives the former 44 columns.

Switch gates leave on met4 to labelled pins on the bottom edge, where the latch strip will sit. A top cell that
draws its own gate lines calls ``cell(controls=False)``, which leaves out the 42 lines and their labels. In both
forms the attribute ``controls`` lists (net, x, y) of every switch gate's met4 pad (0.5 um square) in the cell's
frame.

The left margin, between the ring and the first element, holds a met4 pad for each bias net, for a top cell
that brings the bias lines down from above. Each pad lies on its own line of x, on a 0.8 um pitch, so that a
met4 line 0.3 um wide from the pad straight up to the top of the ring meets no other met4, and the pad's lower
metals touch nothing else. The attribute ``bias_pads`` gives {net: (x, y)} in the cell's frame.

.. list-table::
   :header-rows: 1

   * - Net
     - x
     - Pad reached from
   * - vcn
     - 0.5 um
     - the vcn line (met1), by a stack of via1 to via3
   * - vcp
     - 1.3 um
     - the vcp line (met1), by a stack of via1 to via3
   * - vbn
     - 2.1 um
     - the vbn gate bus of the sink array (met2), through a via2 and a met3 strap over the bottom dummy row
   * - vbp
     - 2.9 um
     - the vbp gate bus of the source array (met2), through a via2 and a met3 strap over the top dummy row

The vbn pad is in the sink array, below the vcn line, so its line is the only one to run on past the switch
rows. Nothing else in the core uses met4 at these x, and the standalone cell keeps the four pads as met4 islands
on their own nets.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compiled, as wide as built alone
   * - Size
     - 152.25 um by 76.97 um
   * - Area
     - 11,718 um2
   * - Wiring capacitance in the extracted netlist
     - 3,142 fF
   * - Transistors
     - 336 active, 140 dummies

The size is printed by ``mudbrick compile dac3 --kit sky130``, and the area and wiring capacitance are the
figures ``dac3_core.area_um2`` and ``dac3_core.wiring_fF`` of ``signoff run signoff/dac3_sky130.toml --only
drc,lvs,pex`` on the compiled layout. With the earlier latch strip the compiled core was 175.78 um by 76.97 um
(13,529 um2, 3,505 fF of wiring). The core built alone is the 10 by 2 row of the table below.
Before the latch strip was merged and the compile took its width, the same command with ``source_series`` and
``source_parallel`` set in the kit file gave these sizes of the core built alone (commit f1ba322), each passing
drc and lvs in ``signoff run signoff/dac3_sky130.toml --only drc,lvs``. A whole ``signoff run
signoff/dac3_sky130.toml`` at 12 by 2 (commit e841807) passed drc, lvs, pex and both faults and gave 3,391 fF of
wiring.

.. list-table::
   :header-rows: 1

   * - Series by parallel
     - Folded
     - Size
     - Area
   * - 12 by 2
     - yes
     - 152.25 um by 82.64 um
     - 12,583 um2
   * - 16 by 2
     - yes
     - 152.25 um by 94.00 um
     - 14,312 um2
   * - 10 by 2
     - yes
     - 152.25 um by 76.97 um
     - 11,718 um2
   * - 8 by 6
     - no
     - 220.50 um by 94.00 um
     - 20,728 um2

Sign-off
--------

``signoff run signoff/dac3_sky130.toml`` passes drc (KLayout sky130A_mr deck and Magic's full rules), lvs (Magic
and netgen) and pex for ``dac3_core``, and its lock check. Two planted faults guard what this cell already has,
and both are caught in ``signoff run signoff/dac3_sky130.toml --only faults``:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - dummy_on_output
     - the drawer wires the top diffusion row of one sink dummy to outp
     - lvs: avss and outp shorted through the dummy's ties
   * - tiler_offset
     - the tiler places the fourth column of every array one 5 nm grid step off its pitch
     - drc: li.1, where a dummy's tie line meets its tap bridge (signoff names dac3_bias first, and dac3_core
       fails the same rule at four places)

The verdict is SIGNOFF OPEN, because every row of the specification needs the whole DAC and its benches, which
are not built yet. Each open row is named in ``signoff/pending``.

Benches to come
---------------

The benches of the specification are not built yet. Besides the plan, they follow this rule from the second
review (SR1 in ``doc/design_review.rst``): at code all +1, outp carries only the pMOS sources and outn only the
nMOS sinks, so the supply and ripple benches report the worst relative change of I(outp), I(outn) and
I(outp) - I(outn), and the settling bench takes the later of the two outputs.
