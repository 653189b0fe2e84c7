Retiming latches, decoder and switch drivers on SKY130
======================================================

Each element of the feedback DAC is steered by two latches, a decoder and six identical drivers (Continuous-Time
ΣΔ Modulator for MEMS Microphones, section 3.4). The latches are transparent while clk is low, so a code that the
quantizer gives out at a rising edge reaches the switches at the next falling edge, half a period later, as the
loop's coefficients assume. Every switch gate of ``dac3_core`` is driven by the same inverter through a met4
route of the same length, so every control bit sees the same load.

When an element changes state, one switch of each side turns off and another turns on. If all three switches of
a side are off at once, the source's current has nowhere to go, pcasK rises towards psrcK and the cascode leaves
saturation (ncasK falls on the nMOS side). With body effect the switches have a threshold of about 0.9 V and
pcasK and ncasK sit near 0.9 V, so a pMOS switch conducts only with its gate within about 0.1 V of ground and an
nMOS switch only with its gate near dvdd. With symmetric edges a side is then left without a conducting switch
for most of every change.

The decoder is therefore interlocked. Each switch gate has a hold gate that keeps the switch on while its select
is true or while both other switches of its side are off, and the other switches' gates are read at the switch
gates themselves. A switch is thus released only once another switch of its side is on, whatever the delays of
the latches and the decoder. A pMOS hold gate has a strong pull-down and a weak pull-up, so it reads a pMOS switch
gate as low only near ground, and an nMOS hold gate reads an nMOS switch gate as high only near dvdd. The rest of
the gap between that threshold and full conduction is covered by the loop delay of the hold gate, its buffer and
the driver. No device is longer than 0.15 um.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Drive
   * - latch lpK, lnK
     - clock inverter, C2MOS input stage, output inverter, C2MOS feedback; rpK = Q, rpbK = the inner node
     - all devices at ``latch``
   * - xK, xbK
     - AOI22(rpK, rnbK; rpbK, rnK) = p XNOR n, and AOI22(rpK, rnK; rpbK, rnbK) = p XOR n
     - ``select``
   * - hppK, hpnK
     - AOI22(rpK, rnbK; swpnK, swpcK) and AOI22(rpbK, rnK; swppK, swpcK)
     - strong pull-down, weak pull-up (``hold_p``)
   * - hpcK
     - AOI21(swppK, swpnK; xK)
     - ``hold_p``
   * - hnnK, hnpK
     - OAI22(rpbK, rnK; swnpK, swncK) and OAI22(rpK, rnbK; swnnK, swncK)
     - strong pull-up, weak pull-down (``hold_n``)
   * - hncK
     - OAI21(swnnK, swnpK; xbK)
     - ``hold_n``
   * - six buffers
     - dppK = NOT hppK and so on
     - ``buffer``
   * - six drivers
     - swppK = NOT dppK and so on, one for each switch gate
     - ``driver``

Written out, the pMOS side is dppK = p NOT n + swpnK swpcK, dpnK = NOT p n + swppK swpcK and dpcK = (p XNOR n) +
swppK swpnK, where a pMOS switch is on while its driver input dpK is high. The nMOS side is dnnK = NOT(p NOT n)
(swnpK + swncK) and the like, where an nMOS switch is on while its driver input is low. In a steady state exactly
the two switches of the state table are on. When the select of every switch of a side is false for a moment,
which happens when rpbK has already moved and rpK not yet, the switch that is on stays on. When two selects are
true for a moment, both switches turn on and the one whose select falls is released by the other.

The hold gates carry the interlock's threshold, so the buffer between each hold gate and its driver keeps the
polarity that the identical driver needs. The circuit of one element is ``element_logic_gate`` in
``doc/latches/logic_interlocked.spice``, and ``tests/test_latches.py`` checks it against the element that the
library draws, device by device with its sizes.

Testbench
---------

``doc/latches/cells.spice`` holds the gates, ``doc/latches/logic_*.spice`` one element's logic for each decoder,
``doc/latches/element.spice`` the testbench and ``doc/latches/study.control`` the analyses.
``doc/latches/study.py`` writes a case file for each corner, temperature and decoder (the corner's ``.lib``
section of the kit's combined library, ``.temp``, the sizes as parameters, the element's logic and the stimulus),
runs ngspice in its own folder under ``build/latches/`` with the project's ``.spiceinit``, and measures the
waveforms with ``doc/latches/measure.py``.

- The analogue half-circuits are those of ``dac3_core`` with the kit's ``[dac3]`` sizes, which the driver reads
  from the kit and checks against the deck. The source is 10 units of W 4 um, L 2 um in series with m = 2, the
  same circuit as 2 identical chains. Its cascode is W 4 um, L 1 um in two fingers, the switches W 1 um, L
  0.15 um. The sink is the nMOS mirror image.
- vbp and vbn are ideal sources. A secant search over operating points in the control script sets them so that
  both cascodes carry exactly 2 uA at state 0 with the outputs at vcm. Its steps are held under 0.1 V and shrink
  once a current is within 0.1 nA, because at fs and 27 C a secant on two nearly equal currents threw the search
  off. vcp and vcn come from diode stacks of the bias generator's replica sizes (4 units of W 1.7 um and 8 of
  W 1.8 um, L 2 um), each fed, as in the generator, by one chain of 5 units at vbn or vbp (2 uA), and buffered by
  ideal sources. Every node has 1 TOhm to ground (rshunt), without which the first time point at fs and 27 C
  fails on the vcn buffer. The driver refuses a kit whose source_series,
  rows, feed or replica stacks differ from the deck.
- dvdd = avdd = 1.8 V, and outp, outn and vcm are sources at 0.9 V.
- Each switch gate carries 15 fF to ground for its met4 route. This is an estimate, because the strip has not been
  simulated from its extracted netlist. Junctions take 0.29 um of diffusion beside each gate.
- clk runs at 3 MHz with 0.1 ns edges. (p, n) steps through 0, +1, -1, 0, +1, 0 (as (1, 1)), -1, 0, -1, +1, 5 ns
  after each rising edge, so every change between the three states is seen at least once.

For every change the measurement takes, from the falling edge that passes it to the switches:

- the crossing of the two pMOS gates that swap and of the two nMOS gates, in voltage and in time after clk falls,
- the lowest of the three pMOS gates at its highest during the change, and the highest of the three nMOS gates at
  its lowest. These show whether a side is ever left with no switch on, also when a change passes through the
  third state on the way (+1 to -1 may do so, because p and n do not arrive at exactly the same time),
- the largest rise of pcasK and fall of ncasK from their values 1 ns before the edge, within 40 ns,
- the least VDS - Vdsat of each cascode (Vdsat from the operating point),
- the time from the rising edge at which the quantizer gave out the code to the middle of the step of
  I(outp) - I(outn).

The differential output current at the end of each half period must be within 5 % of 4 uA times the state, or
the run fails. A run with any ngspice error or warning fails too. The transient uses gear integration with a
largest step of 1 ns.

Results
-------

Every figure below comes from ``doc/latches/runs/``, written with PDK_ROOT set by::

    .venv/bin/python doc/latches/study.py --corners tt,ss,ff --temps 0,27,85 --variants interlocked,symmetric,provisional
    .venv/bin/python doc/latches/study.py --points sf:27,fs:27 --variants interlocked,symmetric,provisional
    .venv/bin/python doc/latches/study.py --tables doc/latches/tables.rst

With the interlocked decoder no change leaves a side without a conducting switch, at any of the eleven points.
Over all of them the lowest pMOS gate stays at or below 5 mV and the highest nMOS gate at or above 1.737 V (ff,
0 C) during every change. pcasK rises by at most 29 mV (ff, 85 C) and ncasK falls by at most 31 mV (fs, 27 C).
The pMOS cascode keeps at least 237 mV of VDS above Vdsat (sf, 27 C) and the nMOS cascode at least 409 mV (ss,
85 C).

pcasK also dips by up to 42 mV when the new switch's gate falls, before the old one is released. This is charge
from the falling gate through the switch's overlap capacitance, and it moves the cascode away from the edge of
saturation, not towards it.

The symmetric decoder (``[symmetric]`` in ``doc/latches/sizes.toml``: NOR2, NAND2 and AOI22 gates driven straight
from the latches, with about equal rise and fall, and the same latches and drivers) turns every switch off as fast
as it turns one on. At every point some change holds all three pMOS gates above 1.5 V and all three nMOS gates
at ground for a moment. pcasK then rises by 200 to 256 mV and ncasK falls by 199 to 305 mV, and the pMOS
cascode keeps as little as 37 mV of VDS above Vdsat (ss, 27 C). The same decoder with the kit's earlier
provisional skew (``[provisional]``: weak devices at L 0.5 um, driver Wn 0.42 um and Wp 0.84 um) does little
better: pcasK rises by 187 to 279 mV and ncasK falls by 68 to 130 mV.

The gates of the swapping switches cross 0.42 to 1.08 ns after clk falls with the interlocked decoder, against
0.36 to 0.95 ns with the symmetric one. The step of I(outp) - I(outn) is centred 167.0 to 167.7 ns after the
rising edge at which the code was given out, so the outputs follow the code half a period (166.7 ns) after that
edge, plus 0.3 to 1.0 ns, under 1 % of the period. The differential current at the end of every half period is
4 uA times the state within 0.001 % at every point.

The two tables below show the +1 to -1 change at tt and 27 C, from the waveforms of the runs above
(``study.py --trace interlocked_tt_27 doc/latches/trace_interlocked.rst`` and the same for ``symmetric_tt_27``).
With the interlocked decoder swpn is at 40 mV before swpp starts to rise, and swnp reaches 1.764 V while swnn is
still at 1.759 V. With the symmetric one all three pMOS gates are above 1.6 V at 0.625 ns, and all three nMOS gates
are at ground at 0.5 ns.

.. include:: latches/trace_interlocked.rst

.. include:: latches/trace_symmetric.rst

.. include:: latches/tables.rst

Choice of decoder
-----------------

The first decoder of this study was the symmetric one above, skewed by length: the weak device of each gate was
made long, so that a switch turned on fast and off slowly. With the weak devices at L 4.5 um (pMOS side) and
2.5 um (nMOS side) it kept every excursion under 50 mV at the earlier 8 x 6 sources, but drawn as a row of poly
columns those devices make the strip 508.96 um wide, and dac3 512.20 by 142.53 um (73,000 um2), from ``mudbrick
compile dac3`` on the main branch with those sizes in the kit. At L 0.5 um (``[provisional]``) it fits, and fails
by a factor of four. Skew by width was not simulated. By the ratio of W / L, a strong device at the least length would
need some 30 times the least width to match the skew of L 4.5 um, which costs as much row height as the long devices cost
width, and any skew still has to cover the latch's own delay between rpbK and rpK at every corner.

The interlock makes the order of the edges a property of the logic rather than of its timing. We compared two
forms, with the sizes searched at ss, 0 C and tt, 27 C first, with::

    .venv/bin/python doc/latches/study.py --sizes doc/latches/candidates/interlock.toml --variants X \
        --points ss:0,tt:27 --rundir RUNDIR --runs RUNS

where X is the candidate's table. B and E were then run at all eleven points and F at sf and fs. The runs of the
candidates are not kept, only their sizes file. The candidates ran on the deck's earlier vcp stack (6 units of W 1.8 um), before
the bias generator moved to 4 units of W 1.7 um; only the runs of Results are on the present deck. Gate area is the sum of W L of the devices of one element.

.. list-table:: Candidates, worst change over the points run
   :header-rows: 1

   * - Candidate
     - driver wn / wp (um)
     - hold_p wn / wp (um)
     - hold_n wn / wp, ln (um)
     - gate area (um2)
     - points
     - pcas rise (mV)
     - ncas fall (mV)
     - highest nMOS gate, lowest (V)
   * - inputs (hold gates read the drivers' inputs)
     - 1.26 / 0.84
     - 0.42 / 0.84 (OAI)
     - 0.84 / 0.42 (AOI)
     - 8.6
     - ss 0 C, tt 27 C
     - 11
     - 94
     - 1.425
   * - A
     - 1.26 / 0.84
     - 0.84 / 0.42
     - 0.42 / 0.84
     - 9.3
     - ss 0 C, tt 27 C
     - 12
     - 81
     - 1.580
   * - B
     - 0.84 / 1.26
     - 0.84 / 0.42
     - 0.42 / 1.26
     - 10.0
     - all eleven
     - 26
     - 45
     - 1.653
   * - C
     - 0.84 / 1.26
     - 0.84 / 0.42
     - 0.42 / 0.84, 0.5
     - 10.9
     - ss 0 C, tt 27 C
     - 16
     - 37
     - 1.759
   * - D
     - 1.26 / 1.26
     - 0.84 / 0.42
     - 0.42 / 1.26, 0.3
     - 11.1
     - ss 0 C, tt 27 C
     - 15
     - 44
     - 1.723
   * - E (chosen)
     - 0.84 / 1.68
     - 0.84 / 0.42
     - 0.42 / 1.26
     - 10.4
     - all eleven
     - 29
     - 31
     - 1.737
   * - F
     - 0.84 / 1.26
     - 0.84 / 0.42
     - 0.42 / 1.68
     - 10.7
     - sf, fs 27 C
     - 24
     - 35
     - 1.676

Latches, select gates and buffers are at 0.42 um throughout. What the search shows:

- Hold gates that read the other drivers' inputs save the six buffers, but the driver's delay then falls inside
  the interlock. The nMOS side releases its old switch while the new gate is at 1.43 V, and ncasK falls by 94 mV.
- Reading the switch gates keeps pcasK within 12 mV from the first sizes (A). The pMOS side has the margin,
  because the hold gate's nMOS reads low only below its threshold and the driver's strong nMOS pulls the new gate
  the rest of the way fast.
- The nMOS side is limited by the rise of the new nMOS gate from the hold gate's threshold, about 1.3 V, to near
  dvdd, which is the weak edge of the driver. A stronger driver pMOS (B, E) helps most. A stronger pull-up in the
  OAI gates (F) or a longer weak device (C, D) helps less for more area.

We chose E, the driver at Wn 0.84 um and Wp 1.68 um, which keeps both excursions near 30 mV at every point with
every device at the least length. It has 108 transistors an element against 68 for the decoders of NOR2, NAND2 and
AOI22 gates, and 10.4 um2 of gate against 28.4 um2 for the decoder skewed by length.

Kit values
----------

The chosen sizes in the kit's format, for ``src/mudbrick/kits/sky130.toml``. They are also in
``doc/latches/sizes.toml``, from which the study reads them, and a test keeps the two equal.

.. code-block:: toml

   [dac3.logic]
   latch = { wn = 0.42, wp = 0.42 }
   driver = { wn = 0.84, wp = 1.68 }
   select = { wn = 0.42, wp = 0.42 }
   hold_p = { wn = 0.84, wp = 0.42 }
   hold_n = { wn = 0.42, wp = 1.26 }
   buffer = { wn = 0.42, wp = 0.42 }

Not covered
-----------

- Layout parasitics. The 15 fF route is an estimate, and the latch and hold gate outputs carry no wiring
  capacitance here. The strip's extracted netlist (814.7 fF of wiring in all, ``dac3_latches.wiring_fF``) has not
  been simulated.
- The bias generator. The element is biased from ideal sources here, so coupling of the switch edges into vbp,
  vcp, vbn and vcn is not seen.
- Mismatch between the two latches of an element and between elements, and supply noise on dvdd.
- The clock tree. clk is an ideal source with 0.1 ns edges at every latch.
- Start-up. At power-up every switch gate of a side can start high (pMOS) or low (nMOS), which turns all three on
  until the selects settle. That is harmless but was not simulated.
