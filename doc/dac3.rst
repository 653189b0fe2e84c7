DAC on SKY130
=============

``dac3`` is the 15-level feedback DAC of the modulator (Continuous-Time ΣΔ Modulator for MEMS Microphones, section
3.4). It holds three cells, each of which is also signed off on its own:

- ``dac3_core``, the seven three-level current-steering elements (Core, below);
- ``dac3_bias``, the cascode bias generator (``doc/bias.rst`` for the circuit and its study, ``doc/dac3_bias.rst``
  for the layout);
- ``dac3_latches``, the retiming latches with their decoders and switch drivers (``doc/latches.rst`` for the
  circuit and its study, ``doc/dac3_latches.rst`` for the layout).

The latches are transparent while clk is low. A code that changes after a rising edge of clk reaches the switches
at the next falling edge, so the excess loop delay is half a period, as the thesis's coefficients assume
(Architecture, section 2.3). Each switch's decoder gate holds it on until another switch of its side is on, so a
source never sees all three of its switches off.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Label
     - Description
   * - avdd, avss
     - supply
     - met1, on the core's n-tap ring and on its sink array's tap strip
     - analogue supply, 1.8 V, and ground; avss is the isolated p-well inside the deep n-well
   * - dvdd, dvss
     - supply
     - met1, on the latch strip's rails; dvss also on the outer p-tap ring
     - latch supply, 1.8 V, and ground; dvss is the substrate
   * - vref
     - input
     - met4, at the top edge
     - bias reference, 0.6 V
   * - vcm
     - input
     - met3, on the core's vcm bus
     - dump node of idle elements, at avdd/2
   * - clk
     - input
     - met4, at the bottom edge
     - sampling clock, 3 MHz
   * - p0 to p6, n0 to n6
     - input
     - met4, at the bottom edge
     - signed-thermometer code of each element: (1, 0) is +1, (0, 1) is -1, (0, 0) and (1, 1) are 0
   * - outp, outn
     - output
     - met3, on the core's output buses
     - currents into the virtual grounds of the loop filter

Floorplan
---------

From the bottom, ``dac3`` holds the latch strip in its own ring, a gap of substrate, the core in its deep n-well
ring and the bias generator in a second deep n-well ring standing on the core's, with their left sides in line. A
p-tap ring at dvss, 0.5 um clear of everything, surrounds it all. The core's arrays set the width (146.25 um
inside its ring), and the strip's rows and the generator are narrower.

- The two analogue rings meet along the generator's bottom side, where their n-well sides lie against each other.
  A strip of deep n-well under those two sides joins the two deep n-wells into one, because two separate ones
  would stand 0.8 um apart against the 6.3 um of dnwell.3. avdd is joined by met1 between the two n-tap sides over
  their common length, and avss by four met2 links between the two p-tap sides. The core and the generator so sit
  in one analogue ring with a bar across it, and each array still has its own ring nearest around it.
- The latch strip's ring is a plain one (an n-tap ring on an n-well at dvdd around a p-tap ring at dvss, with no
  deep n-well), declared in the placement as a digital ring. Its n-well keeps the 4.5 um of nwell.7 from the
  core's deep n-well, which sets the gap.
- The bias lines vbp, vcp, vcn and vbn leave the generator's pads on met4, jog once on met3 over the core's source
  array, where met3 is free, and come down on met4 to the core's pads in its left margin. The generator and the
  core stand their pads in different orders, so each jog crosses the other lines' met4.
- vref rises on met4 from the generator to the top edge. clk and the 14 code inputs leave the strip on met4 to
  the bottom edge. Every port is labelled on metal in the top cell.
- A placed cell keeps the nets of its ports and renames its other nets with its instance name, so the generator's
  inner p1, p3 and n4 become ``bias_p1`` and so on in the netlist and never meet the code inputs p1, p3 and n4.

Switch gate routes
------------------

The 42 switch gates rise on met4, 0.4 um wide, straight up from their drivers in the strip to their 0.5 um gate
pads in the core. Every driver stands at the x of its gate, so no route needs a jog, and all start at one height.
The nMOS switches sit 7.71 um lower than the pMOS ones, so the tiler's ``MatchedBus`` pads each nMOS route with a
hairpin: the route leaves its column 0.75 um below its pad, rises in a column 0.95 um to the side to 2.905 um
above the pad, and comes back down onto it. Every route is 46.345 um long as drawn, along its centre line from
the strip's edge to its pad. Inside the strip, the 42 output lines also start at one height, so the whole path
from each driver has one length. A rectilinear route between two points of the 5 nm grid has the parity of their
distance, so a route whose padding would be an odd number of grid steps ends one step above its pad's centre,
still on the pad.

``tests/test_routes.py`` fails a bus with one route one grid step (5 nm) short, wherever it stands in the list,
and passes equal ones. ``tests/test_top.py`` runs the same check on the routes that the drawn ``dac3`` records in
its placement file, and fails that bus with its first or last route shortened by one grid step.

Switching on the schematic
--------------------------

The step bench (``src/mudbrick/benches/dac3_steps.spice.j2``, rendered by ``mudbrick compile`` into
``build/sky130/dac3/dac3_steps.spice``) drives clk at 3 MHz and steps each element in turn from 0 to +1 to -1 to
0, one change a period, each 20 ns after a rising edge of clk. The loads are voltage sources at vcm, so I(outp)
and I(outn) are the currents into the loop filter's virtual grounds. For each change it reads the time at which
each output current crosses the middle of its step, the step itself, the largest rise of pcasK and fall of ncasK,
and the switch gates: the lowest of the three pMOS gates at its highest, and the highest of the three nMOS gates
at its lowest. A side is all off only if the first rises to about 0.9 V or the second falls to about 0.9 V (the
switches' thresholds with body effect, ``doc/latches.rst``).

This is a design check of the schematic netlist of ``dac3``, at tt and 27 C, and not the settling row of the
specification. ``doc/dac3/run_steps.sh`` runs it with ``signoff sim signoff/dac3_sky130.toml dac3_steps --schematic
--corner tt``, keeps the printed figures in ``doc/dac3/runs/steps_tt.txt``, and ``doc/dac3/steps.py`` writes the
table below from them. The run took 5 minutes 22 seconds on one core.

.. include:: dac3/steps.rst

Every output follows its code 167.06 to 167.32 ns after the latching edge, half a period (166.67 ns) plus 0.4 to
0.65 ns. A pMOS gate of each element stays within 5.2 mV of ground and an nMOS gate within 1 mV of dvdd through
every change, so one switch of each side conducts at all times. pcasK still rises by 36.1 mV and ncasK falls by
50.8 mV, against 17.7 mV and 28.8 mV in the latch study at the same point, which biases the element from ideal
sources and gives every device its junction areas. The schematic netlist of ``dac3`` carries no junction areas
and no wiring, so its cascode drains hold less charge against the switches' gate feedthrough. The extracted
netlist has not been run with this bench.

Area
----

The area row (``dac3.area_um2``, at most 30,000 um2) is measured by ``signoff run signoff/dac3_sky130.toml`` on
this cell as 23,025 um2 (154.32 um by 149.20 um, implants included), in the run of ``--only drc,lvs,pex`` at
65f3585. The table splits it by part. It is written by ``doc/dac3/area.py`` from the layout that ``mudbrick
compile`` draws.

.. include:: dac3/area.rst

Our own aim of 15,000 um2 is not met. The two source arrays with their dummies and tap strips take 6,230 um2
(146.25 um by 21.30 um each, from ``Dac3Core`` as compiled), the bias generator takes 6,786 um2 with its ring
(``dac3_bias.area_um2`` of the same run) and 6,258 um2 inside it, against the plan's 2,000 um2, and the room
beside the generator is unused.

Specification benches
---------------------

Each binding row of the DAC table is measured by a bench of ``src/mudbrick/benches/``, which ``mudbrick compile``
renders into a plain ngspice deck beside the cells (``build/sky130/dac3/NAME.spice``). ``signoff run`` runs every
bench on the extracted netlists at tt, ss and ff and at 0, 27 and 85 C, the mismatch bench on 40 samples at 0 and
85 C, with the models, corner, temperature and seed that it supplies. Every supply is fed from {vdd}, vcm and the
two loads sit at {vdd}/2, and the loads are voltage sources that stand for the loop filter's virtual grounds, so
I(outp) and I(outn) are the currents into them. Where a bench moves the supplies, vcm and the loads stay at the
nominal {vdd}/2 (DR2).

.. list-table::
   :header-rows: 1

   * - Bench
     - Cells
     - Analysis
     - Figure
   * - mismatch
     - ``dac3_core``, ``dac3_bias``
     - one run a sample; seven operating points in the run, each with one element at +1 and the others at 0
     - unit_sigma_pct, the pooled sigma of the 14 unit currents about the mean of their own polarity, in % of
       that mean, with 12 degrees of freedom
   * - swing
     - ``dac3_core``, ``dac3_bias``
     - one element at a time at +1, outp and outn swept together to vcm - 200 mV, vcm and vcm + 200 mV
     - change_pct, (greatest - least) over the current at vcm, the largest of both polarities and all elements
   * - supply
     - ``dac3``
     - code all +1 through the transparent latches, avdd and dvdd moved together to vdd - 50 mV, vdd and
       vdd + 50 mV
     - dc_pct_per_v, the change over the 100 mV per volt in % of the value at vdd, the worst of I(outp),
       I(outn) and I(outp) - I(outn) (SR1)
   * - ripple
     - ``dac3``
     - code all +1, clk at 3 MHz, 10 mV of 1 MHz on avdd and dvdd; 2 us of transient from the operating point
     - ac_pct_per_v, the 1 MHz component over the second microsecond (whole periods of the ripple and of clk),
       per volt of ripple in % of the mean, the worst of the same three currents (SR1)
   * - settling
     - ``dac3``
     - clk at 3 MHz; element k steps from 0 to +1 at the falling edge of period k + 2 and stays there
     - settle_ns, from the falling edge to the last entry of the current into 0.1 % of the element's step about
       its final value (read just before the next falling edge), the later of outp and outn (SR1), the worst
       element
   * - static
     - ``dac3``
     - supplies, vref, vcm and loads ramped from 0 V in 1 us and in 100 us, clk held low, one run of 3 us past the
       ramp for each ramp and each code (all 0, all +1, all -1)
     - idd_ua, the current of avdd and dvdd over the last microsecond, the greatest over ramps and codes; ifs_ua,
       the current into outp at all +1, the least over the ramps

The settling window of an element opens at the falling edge of clk, where the latches turn transparent and the
new code reaches the switches, and closes 0.5 ns before the next rising edge. The feedthrough of that rising edge
into the outputs is printed apart (pK_feed_na and nK_feed_na) and is no part of the figure. A current that is
still outside the band at the end of its window reads as settling in the whole window (166.2 ns), never as a
shorter time. Every figure comes from measures of its own run, and a measure that fails stops ngspice with an
error, which voids the run.

The two DC rows run on the extracted ``dac3_core`` and ``dac3_bias`` with the 42 switch gates held at the rails,
as the plan allows for DC rows. Extraction is capacitance only, so at DC the latch strip does nothing but hold
those gates at the rails. The bench ``mismatch_dac3`` measures the 14 nominal unit currents on the whole ``dac3``
through its latches, and they agree with the mismatch bench's within 0.01 % (Checks of the figures, below). The
swing sweep on ``dac3`` and on the two cells gave 0.0117513 % and 0.0117514 % at tt and 27 C, in two runs of the
rendered decks on the cells as extracted before the shield of the sink array (Layout, above). Every operating point of the generator needs gmin stepping
from a cold start, which costs about 750 Newton iterations, so the two DC benches include starting guesses
(``src/mudbrick/benches/dac3_nodesets.spice``, written by ``doc/dac3/run_nodesets.sh`` from one operating point at
tt and 27 C). With them an operating point takes 13 to 22 iterations at every corner, and its currents agree with
the gmin-stepped ones within 1e-8. A mismatch sample then takes about 8 s on one core, most of it loading the
models.

Specification table
-------------------

Every binding row is met at every corner and temperature on the extracted cells, with avdd and dvdd at 1.8 V.
With both supplies 5 % low (1.71 V), supply_dc and supply_1mhz fail, and supply_1mhz also fails at 1.8 V where
slow nMOS meets low-resistance poly, which the corners (ss with high-resistance poly, ff with low) do not pair.
The table comes from the whole ``signoff run signoff/dac3_sky130.toml`` of commit f7e0db9 on 2026-12-20, run under
``taskset -c 0,1`` (Run time, below). ``doc/dac3/spec_table.py`` writes it from that run's ``spec/values.csv`` and
the locked limits. signoff keeps a record of figures for digital blocks only, so ``make record`` copied the same
file to ``runs/dac3_sky130.values.csv``, and ``make test`` holds every later run to it within 2 % with
``doc/dac3/record.py`` (the tool row record:dac3_sky130 on ``signoff/pending``).

.. include:: dac3/spec.rst

The tightest row is supply_1mhz, 2.65 %/V at ss and 85 C against 3 %/V, set by the source side at every point. At
1 MHz the supply reaches the unit currents through capacitance as well, and the figure is several times the DC
one (0.14 to 0.35 %/V, set by the sink side at every point). The mismatch row has about twice its figure in hand
(0.218 to 0.275 %), close to the 0.30 to 0.32 % that the sizing probe gave for one composite at ss and 0 C
(``doc/sizing/README.md``). The swing row changes by no more than 0.021 %, because the cascoded units need only
40 MOhm and have far more.

Checks of the figures
---------------------

Each kind of figure is compared once with a second simulation or a second calculation, at tt (27 C, or 0 C for the
mismatch samples), by ``doc/dac3/run_checks.sh``. It runs ``dac3_checks`` and ``mismatch_dac3`` with ``signoff
sim`` on the extracted cells, and ``doc/dac3/checks.py`` compares them with the whole run above.

- mismatch: one sample's unit_sigma_pct against the pooled sigma of its 14 printed currents, recomputed apart from
  the deck; and the bench's 14 nominal currents on ``dac3_core`` with ``dac3_bias`` against ``mismatch_dac3``,
  which steps the codes through the latches of the whole ``dac3``;
- swing: the change of element 0 against its small-signal output conductance times the 0.4 V of the swing;
- supply: the DC figure against the small-signal supply gain at 1 Hz;
- ripple: the 1 MHz figure with clk running against the small-signal gain at 1 MHz with clk stopped;
- settling: every element's time on both outputs against the same time read from the transient's trace by a
  second calculation (``settle_from_trace``);
- static: idd_ua against the generator and seven source units of the bias bench (dac_ua), and ifs_ua against the
  full-scale current of the supply bench.

.. include:: dac3/checks.rst

The ripple figure with clk running lies close to the small-signal one with clk stopped, so the clock's edges add
little at 1 MHz, and the window over whole periods of both leaves their harmonics out. The settling figure was
also set against an RC estimate of the sink's cascode source node, the node that the switch's gate charge
disturbs. About 100 fF (32 fF of extracted wiring on core_nsrc0 and half the channel of the two top units,
2 x 8.3 fF/um2 x 4 um x 2 um / 2) over gm + gmb of the cascode (2 uA / (1.3 x 25.9 mV) x 1.25, 74 uS) gives
1.35 ns. In the settling trace of the recorded run at tt and 27 C, element 0's sink error falls from 12.1 nA
1.95 ns after the edge to 4.9 nA at 2.72 ns and 0.69 nA at 3.63 ns, time constants of 0.85 ns and then 0.59 ns, so
the estimate is 1.6 to 2.3 times slow. A smaller bump of 1.2 nA follows at 5.6 ns and decays with about 5 ns, as the
disturbance spreads into the chain's inner nodes, which the single node leaves out. The settling time of 5.5 ns
(the band is 2 nA) is about four of the estimated time constants.

Datasheet plots
---------------

``mudbrick sim dac3 --kit sky130 --corners tt,ss,ff --mc 40 --seed 11`` runs the six benches with ``signoff sim``
and draws these plots from what the run leaves: the unit currents of every mismatch sample by element, the
change of every unit current over the swing, and the settling trace of the seven steps.

.. image:: dac3/plots/unit_currents.png
.. image:: dac3/plots/swing.png
.. image:: dac3/plots/settling.png

Planted faults
--------------

``signoff run`` plants each fault of ``tests/faults/`` in a copy of the project, rebuilds it with ``make compile``
and runs the check that the fault must fail. The results are those of the whole run under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Result of the whole run
   * - source_w_cut
     - every pMOS source unit of element 3 drawn and written 5 % narrower (3.8 um)
     - spec:unit_mismatch
     - caught: the mean over 40 samples reads 1.24 to 1.28 % at the six points, against 0.5 %
   * - cascode_l_halved
     - the unit cascodes of every element (M2 and M4) at half their L; the generator keeps its own
     - spec:swing_change
     - not caught, as the design review expects (DR6): swing_change reads 0.0066 to 0.0078 % at the nine points,
       against 0.0072 to 0.0213 % as drawn, because the shorter cascode needs less VGS and leaves the source more
       VDS. It stays on ``signoff/pending`` as a listed miss, and the design is not changed to catch it.
   * - startup_leaker_removed
     - the leakers Msl1 and Msl2 of the bias generator left out of the drawing and the netlist
     - spec:start_up
     - caught: 31 to 50 pA at outp after both ramps at every point, against at least 7 uA: the zero-current
       state
   * - latch_ring_removed
     - the latch strip drawn without its own n-tap ring at dvdd and p-tap ring at dvss; the outer dvss ring of
       ``dac3`` stays
     - ``make check`` (``mudbrick check``), which must print "no dvdd ring closes around the array"
     - caught: on the patched copy the check prints for ``dac3`` "no dvdd ring closes around the array; the
       innermost closed ring around it is on dvss", and for ``dac3_latches`` that no dvdd and no dvss ring
       closes, and exits 1. Unpatched, ``make check`` passes all 28 arrays. Both are from 757e475: the fault's
       command log of ``signoff run signoff/dac3_sky130.toml --only faults``, which was stopped in its clean spec
       copy before its verdict line, and ``make check`` in the project.
   * - dummy_on_output
     - the drawer wires the top diffusion row of one sink dummy to outp
     - lvs
     - caught: avss and outp shorted in ``dac3_core``
   * - tiler_offset
     - the tiler places the fourth column of every array one 5 nm grid step off its pitch
     - drc
     - caught: li.1 in ``dac3_core``

The hand estimate of source_w_cut: a source unit 5 % low among six equal ones and seven equal sinks gives a pooled
sigma of 1.35 %, the square root of (6 x 0.0072^2 + 0.0432^2) / 12, before the mismatch of the sample adds to it.
The runs read a little less, so the cut takes about 4.6 % off the element's source current.

Sign-off
--------

``signoff run signoff/dac3_sky130.toml`` passes drc (KLayout sky130A_mr deck and Magic's full rules), lvs (Magic
and netgen) and pex for ``dac3``, ``dac3_core``, ``dac3_bias`` and ``dac3_latches``, the lock check and every
binding row of the specification, and five of the six planted faults are caught. ``make test`` runs the own ring
check before it. The verdict is SIGNOFF OPEN
while ``signoff/pending`` holds the expected miss of cascode_l_halved, the record that signoff keeps for no analog
run (a tool row, with ``doc/dac3/record.py`` standing in), and the parts of the plan not built yet.

Own ring check
--------------

signoff judges no ring, so ``mudbrick check build/sky130/dac3`` (``make check``, run by ``make test`` before
``signoff run``) checks that every array sits in its own ring. Each ring that a block declares in its placement
names the array, the kind (analogue or digital), the nets and the array's drawn devices (its transistors, dummies
included, and resistors). The check reads every placement file of the build and the GDS of its cell with
klayout.db, and the kit file's ``[connectivity]`` gives the layers by role.

- The tap diffusion is joined into nets through the contacts and metals of the kit's stack, and each net takes
  its name from the labels on its metal. A hole of the merged tap diffusion on one net is a closed ring of that
  net. A hole over the kit's isolation layer (the deep n-well on SKY130) is an analogue ring.
- An array passes when, for each of its nets, a closed ring of that net holds all its devices, when the
  innermost closed ring around them is on one of its nets and of its kind, and, for an analogue array, when no
  device of a digital array reaches into the hole of the outermost of its own rings.
- Where a net of the array has no closed ring, the check bridges the net's tap diffusion with growing closings
  up to 20 um and names each bridge that would close it, with its length along the ring and its box in um. A
  ring that no such bridge closes is reported as absent.

It prints one line for each array and a verdict line, and exits 0 when every array passes, 1 on a miss, and 2 with
a message when the build folder, a placement file, a GDS file or its cell is missing or unreadable, when the
placement names a device or a net that the GDS lacks, when a drawn guard ring has no tap shapes, or when the kit
gives no ``[connectivity]``. On the compiled ``dac3`` it passes all 28 arrays of the four cells; two runs of
``mudbrick check build/sky130/dac3`` at 757e475 took 2.99 and 3.01 s.

``tests/test_rules.py`` builds small cells with klayout.db and their placement records:

- a ring whose diffusion has a gap of one grid step fails and names the gap, and the same ring closed passes;
- a gap of 20 um is named, and one of 20.005 um is reported as an absent ring;
- a latch one grid step inside the analogue ring's hole fails, and one step outside passes;
- a ring that closes on another net fails, and so does an own ring that is not isolated;
- the innermost ring decides, with the own ring inside or outside the other, drawn in either order;
- with the latch ring left out and only an outer dvss ring and a dvdd tap strip, the latches fail (DR7);
- of two arrays, the open one is named whichever is listed first;
- a missing build folder, a garbled placement, a placement that names a device or net that the GDS lacks, a GDS
  without its cell, a missing GDS, a guard ring with no tap shapes and a kit without ``[connectivity]`` end with 2;
- the compiled ``dac3`` passes with a line for each array, and each drawn device belongs to exactly one array.

The check reads net names from labels only, so a ring whose metal carries no label is not seen as a ring of any
net, and one net named by two labels counts as both. It does not check that the devices of an array are the ones
that the netlist holds, which lvs does, nor any spacing, which drc does.

The kit's tap layer must hold taps only. SKY130 draws its taps on a layer of their own (tap, 65/44), which no
transistor uses. SG13G2 draws taps and transistors on the same Activ layer. If that layer were given as the tap,
the check would join each transistor's source and drain nets through its diffusion, and it could then report a ring
as closed on a net that it is not on. There is no SG13G2 kit file yet, and how its taps are told apart from
transistors is left to that work.

Run time
--------

The first whole runs of the full-size DAC were timed on this machine, which has eight cores, at the commits
named. Every ngspice run has one thread. signoff runs as many simulations at once as it has cores, and each planted
fault on one core, the faults side by side.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall
     - CPU
     - drc, lvs, pex
     - spec
     - faults
   * - ``signoff run`` on all eight cores, commit 93a04ef
     - 44 min 49 s
     - 156 min
     - 39 s
     - 847 s
     - 1,839 s
   * - ``taskset -c 0,1 signoff run``, commit f7e0db9
     - 79 min 22 s
     - 145 min
     - 74 s
     - 3,128 s
     - 1,633 s

The two commits run the same decks but for the mismatch bench, which reads its currents from the op plots in the
second. During the first 48 minutes of the run on two cores, ``mudbrick sim`` ran on the other six cores of the
machine. On two cores the spec check spends 103 CPU minutes: the 240 mismatch samples 31.4 (7.9 s each, most of
it loading the models), settling 28.5 (190 s a run), static 15.7 (105 s), ripple 14.7 (98 s), bias 5.4, supply 5.2
and swing 2.0. The faults then take 27 to 31 minutes on either machine, because source_w_cut runs its 240 samples
one after another on one core. ``make test`` adds about six minutes (the venv, pytest and the compile). On a clean
clone of commit 5d5c823 with an empty HOME, ``CI=true bash .ci/run`` took 46 min 24 s on the eight cores (spec
796 s, faults 1,649 s). On two cores CI would take about 86 minutes, past the 60. No row, corner, sample count or
fault was eased (DR10).

Core
----

``dac3_core`` holds the seven three-level current-steering elements (Continuous-Time ΣΔ Modulator for MEMS
Microphones, section 3.4 and Figure 3.28). Each element has a pMOS source with its cascode and an nMOS sink with
its cascode, and six switches steer the two currents into outp, outn or vcm. Built alone, the core takes the bias
and cascode voltages and the 42 switch gates as ports.

Element
~~~~~~~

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
(nMOS) for one composite at ss and 0 C. The sizing probe's rerun at 65f3585, at the drain voltages of the present
bias study, finds the nMOS drain-side unit saturated by 71 mV or more at every point checked. The pMOS one keeps
29 mV at ff and 0 C but is 2 mV out of saturation at ss and 0 C at 2 uA, where it loses 0.72 % of its current
against 0.5 V. At the bench's own 1.81 uA there the stand-in keeps 11 mV (``doc/bias.rst``, Headroom), and the
swing row is met (Specification table). The size is kept, and the pMOS margin at ss and 0 C stays an open finding
of that rerun. The first probe's 8 by 6 still builds, and so do 12 by 2 and 16 by 2 (see Layout). The switches
keep W 1 um, because their drop at 3 uA (finding DR11 in ``doc/design_review.rst``) fits well inside the 0.7 V
that the pMOS side has between avdd and the highest output voltage.

Sizes and counts
~~~~~~~~~~~~~~~~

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

These greatest values are the core's. ``dac3_bias`` and the rest of ``dac3`` are built by the same command. At
65f3585 we compiled the default command with one argument changed and ran ``signoff run signoff/dac3_sky130.toml
--only drc,lvs`` on each build. All four cells pass drc and lvs at every setting run:

.. list-table::
   :header-rows: 1

   * - Setting
     - dac3 (um)
     - Devices matched by lvs (dac3, core, bias, latches)
   * - ``--dummies 2``
     - 163.82 x 171.67
     - 1,700, 632, 312, 756
   * - ``--unit-l 3.3``
     - 154.07 x 185.35
     - 1,472, 476, 240, 756
   * - ``--unit-l 2.815``, core at 12 by 2
     - 154.07 x 179.08
     - 1,532, 536, 240, 756
   * - ``--unit-l 2.2``
     - 154.07 x 154.55
     - 1,472, 476, 240, 756

The 12 by 2 core came from a copy of the kit file with ``source_series`` at 12, because the compile has no
argument for the chain shape. drc ran without its density and antenna rules, as in every run of this
configuration. ``--unit-l`` 2.1 was not run at this commit.

Ports
~~~~~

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
~~~~~~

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
arrays set the width. The sizes 12 by 2 and 16 by 2 keep the width and change only the height, and 8 by 6 is not
folded and gives the former 44 columns.

In the core built alone, the switch gates leave on met4 to labelled pins on the bottom edge. The top cell draws
its own gate lines and calls ``cell(controls=False)``, which leaves out the 42 lines and their labels. In both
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
     - the vbn gate bus of the sink array (met2), run on in met2 over the bottom dummy row to beside the array's
       side strap, then a via2 and a met3 strap over the side strap
   * - vbp
     - 2.9 um
     - the vbp gate bus of the source array (met2), run on in met2 over the top dummy row to beside the array's
       side strap, then a via2 and a met3 strap

The vbn pad is in the sink array, below the vcn line, so its line is the only one to run on past the switch
rows. Nothing else in the core uses met4 at these x, but for the guard below, and the standalone cell keeps the four
pads as met4 islands on their own nets.

The 42 switch gate lines cross the sink array on met4 on their way from the bottom edge to the switch rows. Each
line couples to the vbn wiring under it, and an element that changes state swings four of its gates, two up and
two down. Where those four couplings are unequal, vbn takes a step, and every sink then moves with it while the
mirror's diode recovers over about 170 ns. In the first whole ``signoff run`` of the benches, before the two
shapes below, element 6 settled in 165 to 166 ns against 40 ns at every point: its swpc6 line passed beyond the
end of the sink array's vbn bus, so 0.665 fC reached vbn and stepped it by 243 uV. Two shapes now keep vbn clear of the gate lines:

- a met3 plane at avss over the whole sink array, right of the vbn pad's strap, which takes every gate line's
  coupling to the array; it is tied to the array's right side strap by five via2;
- an avss line on met4 on the vbp track, from the sink array up to the source channel, between the vbn line that
  a top cell brings down the margin and the first element's switch lines. It drops onto a met3 tab of the plane.
  Above the source channel the vbp track is left to the top cell.

With both, the extracted ``dac3`` gives at most 0.009 fC onto vbn for any change of one element (0 to +1, 0 to -1
or +1 to -1), summed over the coupling capacitances of its four moving gates, against 0.665 fC before, and the
worst element settles in 4.6 to 6.8 ns over the nine points (Specification table, below). The plane and the line
change neither the cell's size nor its sign-off.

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

