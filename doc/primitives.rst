Matched-device primitives
=========================

A matched group of transistors is described once, as a ``Mirror`` or a ``Pair`` that knows its kit, its unit
size and its nets. An array then places the group's chains, and a guard ring can close around the array. Every
unit is an upright transistor of the same W and L, and every chain is ``rows`` units in series.

.. code-block:: python

   kit = Kit.load("sky130")
   sources = UnitArray(Mirror(kit, w=4, l=2, ratio=(6, 1)), rows=2, dummies=1)
   analogue = GuardRing(sources, supply="avdd")
   pair = CommonCentroid(Pair(kit, w=4, l=2))

Devices
-------

.. list-table::
   :header-rows: 1

   * - Call
     - Owners
     - Defaults
   * - ``Mirror(kit, w, l, ratio, polarity="p", gate=None, source=None, body=None, drains=None, name="mirror", threshold="standard")``
     - one for each entry of ``ratio``, which gives its chain count; the first is the reference
     - gate vbp (vbn for ``polarity="n"``), source avdd (avss), body on the source, the reference's drain on
       the gate (a diode) and the copies on out1, out2 and so on
   * - ``Pair(kit, w, l, polarity="p", gates=("inp", "inn"), drains=("outn", "outp"), source="tail", body=None, units=2, name="pair", threshold="standard")``
     - two, ``units`` chains each
     - body avdd (avss for ``polarity="n"``), so the tail is not the body

Sizes are checked against the kit when the group is made, with the same rules as the DAC core. A chain count
must be a whole number of at least 1. A Pair needs two different gates and two different drains, and its drains
can be neither its gates nor its tail. A gate on the source or body is refused, because it holds the devices
off.

Low-threshold devices
---------------------

``threshold="lvt"`` makes an nMOS group of the kit's low-threshold device, ``sky130_fd_pr__nfet_01v8_lvt`` on
SKY130. The array then draws one lvtn rectangle over all its units, dummies included, 0.18 um past their
diffusion on every side (lvtn.4b). The dummies are written with the same model, so the netlist holds the devices
that Magic extracts. A lone ``UprightMos(kit, "n", w, l, threshold="lvt")`` draws its own rectangle in the same
way, and its ``model`` attribute names the model for the block's ``Device``.

The flavour is refused for a pMOS, for any value other than ``"standard"`` and ``"lvt"``, and on a kit without
the ``nfet_lvt`` model, the lvtn layer or its rules. The least gate length is the kit's ``lvt_length_min``
(0.15 um, poly.1a). A pMOS would need the n-well to enclose the marker (lvtn.10) and L of 0.35 um or more
(poly.1b), which the devices do not draw.

Magic measures lvtn.3a from an lvt gate to any standard gate, 0.36 um, and lvtn.3b across a standard gate's source
and drain, 0.415 um. A block that places standard devices beside an lvt array must keep them that far from the
array's outer units. It must also keep n-wells clear of the rectangle.

Arrays
------

``UnitArray(devices, rows=1, dummies=1, joined=True, fold=None)`` places each owner's chains side by side, with
``rows`` units in series in each chain. ``CommonCentroid`` takes the same arguments and orders the chains so that
the right half mirrors the left, which puts every owner's centroid on the centre line. It refuses an odd chain
count. Two chains on each side of a Pair give ABBA.

The chains run from the source at the rail side (top for pMOS, bottom for nMOS) to the drains at the far edge.
The wiring is as follows:

- Each gate has a met2 bus over the rail-side dummy rows.
- A source on the body is strapped on met1 to the rail-side tap strip. Any other source has a met2 bus over the
  source row of the chains' last units.
- Every drain leaves on a met2 stub at the far edge.
- A drain on the body is strapped to the far tap strip, so a Mirror whose drains are its source (on the body)
  is a MOS capacitor from the gate to that supply.
- A drain on its own gate is joined to the column's gate line on met1.
- Any other drain with several columns is joined on a met3 track across its stubs, 0.65 um apart from the far
  edge inwards. A drain on a source off the body gets a track too, with a met3 riser to the source bus.

``joined=False`` leaves the columns of an ordinary drain apart. The DAC core uses it, because its channels join
each element's stubs outside the arrays. At W 4 um and L 2 um, one dummy row holds up to six gate buses, and an
array of one row leaves room for nine met3 tracks. Past either limit the array refuses to be built.

After ``cell()`` an array gives the places where a block reaches its nets.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Contents
   * - ``ends``
     - (owner, x) of every drain stub, which leaves at height ``edge``, one for each chain
   * - ``buses``
     - net to (layer, box) of each gate bus and of the source (the rail-side tap strip when it is the body)
   * - ``tracks``
     - net to the met3 box of each drain joined on a track
   * - ``taps``
     - (net, met1 box) of both tap strips

The array's cell labels these nets and declares them as ports, gates first, then the source, drains and body.
A cell that places the array labels again the ports that it exports, because labels of placed cells are not
written.

Tap distance and folded chains
------------------------------

Every diffusion of an array must lie within the latch-up distance of a tap contact in the strips above and below
it. LU.2 gives 15 um, but Magic's full rules grow the tap contacts, not the tap diffusion, in steps that add up to
14.915 um, and that figure is the kit's ``tap_reach_grown``. The array measures from the contact row of a strip
to the farthest diffusion, which with an even number of rows ends 0.135 um short of the middle. At W 4 um and
L 2 um (rows of 2.84 um) and one dummy row on each side, ten rows reach 14.485 um and eleven 16.04 um.

A chain that would break that distance is folded. It takes two adjacent columns of ``rows / 2`` units, the
source column and the drain column, and a met1 fold strap joins their far rows over the far dummy rows, so the
chain's source and its drain both sit on the rail side. The source column is strapped to the rail-side tap
strip as usual. The drain column takes its via on its rail-side row, and its met2 stub runs down the whole
column to the far edge, where a block's channel or a met3 track picks it up as before. The parts are kept apart
as follows:

- The gate buses are placed at least the met2 spacing beyond the drain stubs' ends.
- The fold strap has a leg in each column and a 0.3 um bar between them, 0.3 um past the active rows, so it
  passes the end of the gate line that runs between the two columns.
- The stub is met2 and the straps met1, so the stub crosses the fold strap and the far tap strip freely.

``fold=None`` (the default) folds exactly when an unfolded chain breaks the tap distance, ``fold=True`` folds
always and ``fold=False`` never. The array refuses a fold that can't be drawn:

- an odd number of units in series, which can't make two columns of equal height;
- a source off the body, because the drain column's rail-side row would meet the source bus;
- a folded chain that still breaks the tap distance (at the sizes above, more than 16 units in series).

In a ``CommonCentroid`` a folded chain takes one place in the mirrored order, so an owner's two columns stay
side by side and its centroid stays on the centre line. A chain in the right half is drawn as the mirror image of
its twin, drain column first. The attributes ``fold``, ``series`` (units in a chain) and ``rows`` (units in a
drawn column) tell which form was drawn, ``chains`` gives the owner of each place in the order, and ``order`` and
``sides`` give the owner and the side (source, drain or None when unfolded) of every column.

Guard ring
----------

``GuardRing(content, supply="avdd", well="avss", kind=None, clearance=0.5, name=None)`` takes an array, or a
Cell that carries its kit (``Cell(name, kit)``). The kind defaults to the kit's first ring kind. Around an
array, the ring links the tap strips on the well net to the p-tap ring on met1 and those on the supply to the
n-tap ring on met2, and it exports the array's ports with its own two nets. Every n-well inside deep n-well
joins it, so a pMOS array inside must have its body on the supply, and an nMOS array its body on the well net.
A Cell is placed as it is, and its block draws its own links and labels, as ``dac3_core`` does.

A kind listed under the kit's ``digital_ring_kinds`` (``plain`` on SKY130) draws the same n-tap and p-tap rings
with no deep n-well, so the p-tap ring ties the substrate. It is for digital blocks, and the analogue ``--ring``
option refuses it. ``clearance`` may also be a tuple (left, bottom, right, top) in um, taken as it is, for a
block that lays its own rails on the p-tap ring, as ``dac3_latches`` does.

Static CMOS rows
----------------

``CmosRow(kit, name, stages, span, ground="dvss", supply="dvdd", risers=None, prefer=None, split_levels=1,
ground_tap=True)`` draws digital gates from kit rules. A ``Stage`` is a list of poly columns, each with an nMOS
and a pMOS ``Gate`` (net, W, L, device name), and the diffusion nets of both rows between them. ``inverter``,
``nand2``, ``nor2`` and ``aoi22`` make the usual stages. Each stage is one nMOS and one pMOS island of shared
diffusion, and a column whose two gates have different nets is split in the channel. Stages are placed by the
left edge of their diffusion, at least the diffusion space apart.

The row wires every net on met2 tracks over it, reached by met1 stubs. ``risers`` puts a via2 on a net's track at
the given x for wiring above, and ``prefer`` sends a net to the tracks below or above the pad row. A net that has
contacts for both groups of tracks and no free column to cross the channel is refused.
