Retiming latches, decoder and switch drivers on SKY130
======================================================

Each element of the feedback DAC is steered by two latches, a decoder of six gates and six identical drivers
(Continuous-Time ΣΔ Modulator for MEMS Microphones, section 3.4). The latches are transparent while clk is low,
so a code that the quantizer gives out at a rising edge reaches the switches at the next falling edge, half a
period later, as the loop's coefficients assume. Every switch gate of ``dac3_core`` is driven by the same inverter
through a met4 route of the same length, so every control bit sees the same load.

When an element changes state, one switch of each side turns off and another turns on. If both are off at once,
the source's current has nowhere to go, pcasK rises towards psrcK and the cascode leaves saturation (ncasK falls
on the nMOS side). The decoder therefore turns a switch on quickly and off slowly. Its pMOS-side gates have a
strong pull-up and a weak pull-down, its nMOS-side gates the reverse, and the identical drivers pass the skew on.
A pMOS pair then crosses near ground and an nMOS pair near dvdd, so both switches of the pair conduct during the
change.

This note is a schematic study of one element. The circuit, with its devices and net names, is fixed, and the
study chooses the sizes of the kit table ``[dac3.logic]`` from which the latch strip will be drawn.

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
   * - dppK, dpnK
     - NOR2(rpbK, rnK) and NOR2(rpK, rnbK), high turns a pMOS switch on
     - strong pull-up, weak pull-down (``nor``)
   * - dpcK
     - AOI22(rpK, rnbK; rpbK, rnK), p XNOR n
     - strong pull-up, weak pull-down (``aoi_p``)
   * - dnnK, dnpK
     - NAND2(rpK, rnbK) and NAND2(rpbK, rnK), low turns an nMOS switch on
     - strong pull-down, weak pull-up (``nand``)
   * - dncK
     - AOI22(rpK, rnK; rpbK, rnbK), p XOR n
     - strong pull-down, weak pull-up (``aoi_n``)
   * - six drivers
     - swppK = NOT dppK and so on, one for each switch gate
     - ``driver``

The weak devices are long rather than narrow, because every width is already at the minimum of 0.42 um.

Testbench
---------

``doc/latches/cells.spice`` holds the gates, ``doc/latches/element.spice`` the testbench and
``doc/latches/study.control`` the analyses. ``doc/latches/study.py`` writes a case file for each corner,
temperature and decoder (the corner's ``.lib`` section of the kit's combined library, ``.temp``, the sizes as
parameters and the stimulus), runs ngspice in its own folder under ``build/latches/`` with the project's
``.spiceinit``, and measures the waveforms with ``doc/latches/measure.py``.

- The analogue half-circuits are those of ``dac3_core`` with the kit's ``[dac3]`` sizes, which the driver reads
  from the kit and checks against the deck. The source is 8 units of W 4 um, L 2 um in series with m = 6, the
  same circuit as 6 identical chains. Its cascode is W 4 um, L 1 um in
  two fingers, the switches W 1 um, L 0.15 um. The sink is the nMOS mirror image.
- vbp and vbn are ideal sources. A secant search over operating points in the control script sets them so that
  both cascodes carry exactly 2 uA at state 0 with the outputs at vcm. vcp and vcn come from diode stacks of the
  bias generator's replica size fed by a third of the unit current, buffered by ideal sources.
- dvdd = avdd = 1.8 V, and outp, outn and vcm are sources at 0.9 V.
- Each switch gate carries 15 fF to ground for its met4 route. This is an estimate until the latch strip is
  drawn. Junctions take 0.29 um of diffusion beside each gate.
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
the run fails. A run with any ngspice error or warning fails too.

The transient uses gear integration with a largest step of 1 ns. The tt, 27 C case rerun with a largest step of
0.1 ns (its case file from ``build/latches/`` with the tran line of ``study.control`` edited) moved every crossing
by at most 7 mV and 33 ps and every excursion of pcasK and ncasK by at most 0.7 mV.

Results
-------

Every figure below comes from ``doc/latches/runs/``, written with PDK_ROOT set by::

    .venv/bin/python doc/latches/study.py --corners tt,ss,ff --temps 0,27,85
    .venv/bin/python doc/latches/study.py --points sf:27,fs:27
    .venv/bin/python doc/latches/study.py --tables doc/latches/tables.rst

With the chosen sizes no change leaves a side without a conducting switch, at any of the eleven points. Over
all of them the lowest pMOS gate stays below 0.21 V and the highest nMOS gate above 1.69 V during every change,
pcasK rises by at most 48 mV (ss, 0 C) and ncasK falls by at most 25 mV (fs, 27 C). Away from ss and 0 C the
rise of pcasK stays at 12 mV or less. Both cascodes keep at least 175 mV of VDS above Vdsat.

The symmetric decoder (``[symmetric]`` in ``doc/latches/sizes.toml``, with the same latches and drivers) turns
every switch off as fast as it turns one on. At every point some change holds all three pMOS gates above 1.0 V
for a moment, and some change holds all three nMOS gates at ground. pcasK then rises by 162 to 210 mV and ncasK
falls by 211 to 325 mV, and the pMOS cascode is left with as little as 33 mV above Vdsat (ss, 85 C).

The gates of the swapping switches cross 0.61 to 2.80 ns after clk falls, the skewed path being the slow one.
The step of I(outp) - I(outn) is centred 168.0 to 169.4 ns after the rising edge at which the code was given out,
so the outputs follow the code half a period (166.7 ns) after that edge, plus 1.3 to 2.8 ns. The extra delay is
under 1 % of the period. The differential current at the end of every half period is 4 uA times the state
within 0.01 % at every point. In its slowest change the symmetric decoder is 1.0 to 1.7 ns faster.

The two tables below show the +1 to -1 change at tt and 27 C, from the waveforms of the runs above
(``study.py --trace skewed_tt_27 doc/latches/trace_skewed.rst`` and the same for ``symmetric_tt_27``). With the
skewed decoder swpn and swnp are nearly fully on before swpp and swnn start to turn off. With the symmetric one
all three pMOS gates are above 1.1 V at 0.625 ns, and all three nMOS gates are at ground at 0.5 ns.

.. include:: latches/trace_skewed.rst

.. include:: latches/trace_symmetric.rst

.. include:: latches/tables.rst

Choice of sizes
---------------

The topology leaves four kinds of size free: the latch, the driver, the strong devices of the decoder and the
weak ones. The skew has to cover the delay between the inner node of a latch (rpbK, rnbK) and its output (rpK,
rnK), because in some changes the switch that turns off is driven from the inner node, which moves first, and the
one that turns on from the output. It also has to cover the driver's own edge into its load of about 16 fF.

We searched at five points, tt at 27 C, ss at 85 C, ff at 0 C, fs at 27 C and sf at 27 C, with::

    .venv/bin/python doc/latches/study.py --points tt:27,ss:85,ff:0,fs:27,sf:27 --variants skewed \
        --sizes doc/latches/candidates/X.toml --runs RUNDIR

where X is the candidate. The runs of the candidates are not kept, only their sizes files. The latch is at
0.42 um throughout except in F (wp 0.84 um), and the weak widths are 0.42 um. Gate area is the sum of W L of the
68 devices of an element.

.. list-table:: Candidates, worst change over the five points
   :header-rows: 1

   * - Candidate
     - driver wn / wp (um)
     - nor, aoi_p wp / ln (um)
     - nand, aoi_n lp (um)
     - gate area (um2)
     - pcas rise (mV)
     - ncas fall (mV)
     - lowest pMOS gate, highest (V)
     - highest nMOS gate, lowest (V)
   * - A
     - 0.42 / 0.42
     - 0.84 / 6
     - 3
     - 34.0
     - 22
     - 115
     - 0.18
     - 1.29
   * - B
     - 0.42 / 0.42
     - 0.84 / 4
     - 2
     - 23.9
     - 159
     - 216
     - 0.52
     - 0.81
   * - C
     - 0.84 / 0.84
     - 0.84 / 4
     - 2
     - 24.7
     - 50
     - 28
     - 0.30
     - 1.53
   * - D
     - 0.84 / 0.84
     - 0.84 / 5
     - 2.5
     - 29.7
     - 12
     - 26
     - 0.12
     - 1.72
   * - E
     - 0.84 / 1.26
     - 0.84 / 4
     - 2
     - 25.1
     - 60
     - 25
     - 0.32
     - 1.73
   * - F
     - 0.84 / 0.84
     - 0.84 / 4
     - 2
     - 25.5
     - 54
     - 25
     - 0.27
     - 1.77
   * - G
     - 1.26 / 1.26
     - 0.84 / 3
     - 1.5
     - 20.4
     - 73
     - 31
     - 0.42
     - 1.53
   * - H
     - 1.68 / 1.68
     - 0.84 / 2.5
     - 1.25
     - 18.6
     - 80
     - 30
     - 0.48
     - 1.56
   * - I
     - 0.84 / 0.84
     - 0.42 / 5
     - 2.5
     - 29.2
     - 205
     - 24
     - 0.79
     - 1.67
   * - J
     - 0.84 / 0.84
     - 0.84 / 5
     - 2
     - 28.1
     - 11
     - 42
     - 0.08
     - 1.51
   * - K
     - 0.84 / 0.84
     - 1.26 / 4
     - 2
     - 25.2
     - 15
     - 31
     - 0.08
     - 1.44
   * - L
     - 1.26 / 0.84
     - 0.84 / 4
     - 2.5
     - 26.8
     - 11
     - 25
     - 0.14
     - 1.74
   * - M
     - 1.26 / 0.84
     - 0.84 / 3.5
     - 2
     - 23.4
     - 41
     - 30
     - 0.26
     - 1.60
   * - N
     - 1.26 / 0.84
     - 0.84 / 3.5
     - 2.5
     - 25.1
     - 52
     - 25
     - 0.30
     - 1.75
   * - O
     - 1.26 / 0.84
     - 0.84 / 4
     - 2
     - 25.1
     - 12
     - 30
     - 0.12
     - 1.57
   * - P (chosen)
     - 1.26 / 0.84
     - 0.84 / 4.5
     - 2.5
     - 28.4
     - 12
     - 25
     - 0.08
     - 1.73

What the search shows:

- Minimum drivers (A, B) need long weak devices, because their slow edges eat the skew. A driver of 0.84 um or
  more does better for less area.
- A stronger pMOS in the driver (E) speeds the edge that turns a pMOS switch off and costs the pMOS side its
  skew. A stronger nMOS (L, O, P) helps the pMOS side and leaves the nMOS side, which has more margin, about
  where it was.
- The strong devices of the pMOS-side gates must be at least 0.84 um (I has 0.42 um and fails).
- Shorter weak devices with wider drivers (G, H, M, N) save area but let the pMOS gates rise to 0.26 to 0.48 V.

D and L were then run at ss and tt at 0 C (``--points ss:0,tt:0``), which the five points leave out, and O over the
full grid of the results above. At ss and 0 C pcasK rose by 75 mV (D), 92 mV (L) and 73 mV (O, whose ncasK also
fell by 51 mV) in the +1 to -1 change, against 48 mV for P. The cold slow corner is the hardest for the pMOS side,
probably because the long weak devices gain more from the higher mobility at 0 C than the velocity-limited short
ones. We chose P, which costs 3.3 um2 of gate an element more than O (28.4 um2 against 25.1 um2, or 199 um2 of gate
for all seven elements) and keeps every excursion under 50 mV. The 16 long devices take 23.5 um2 of the 28.4 um2.

Kit values
----------

The chosen sizes in the kit's format, for ``src/mudbrick/kits/sky130.toml``. They are also in
``doc/latches/sizes.toml``, from which the study reads them.

.. code-block:: toml

   [dac3.logic]
   latch = { wn = 0.42, wp = 0.42 }
   driver = { wn = 1.26, wp = 0.84 }
   nor = { wn = 0.42, wp = 0.84, ln = 4.5 }
   nand = { wn = 0.42, wp = 0.42, lp = 2.5 }
   aoi_p = { wn = 0.42, wp = 0.84, ln = 4.5 }
   aoi_n = { wn = 0.42, wp = 0.42, lp = 2.5 }

Not covered
-----------

- Layout parasitics. The 15 fF route is an estimate, and the latch outputs carry no wiring capacitance.
- The bias generator. The element is biased from ideal sources here, so coupling of the switch edges into vbp,
  vcp, vbn and vcn is not seen.
- Mismatch between the two latches of an element and between elements, and supply noise on dvdd.
- The clock tree. clk is an ideal source with 0.1 ns edges at every latch.
