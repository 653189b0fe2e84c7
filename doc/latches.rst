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

This note is a schematic study of one element. It sets the sizes of the kit table ``[dac3.logic]``, which the
latch strip will be drawn from. The circuit (devices and net names) is fixed by the latch topology of the plan.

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

- The analogue half-circuits are those of ``dac3_core`` with the kit's ``[dac3]`` sizes. The source is 8 units of
  W 4 um, L 2 um in series with m = 6, the same circuit as 6 identical chains. Its cascode is W 4 um, L 1 um in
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

Results
-------

Every figure below comes from ``doc/latches/runs/``, written by::

    PDK_ROOT=/opt/pdk .venv/bin/python doc/latches/study.py --corners tt,ss,ff --temps 0,27,85
    PDK_ROOT=/opt/pdk .venv/bin/python doc/latches/study.py --points sf:27,fs:27
    .venv/bin/python doc/latches/study.py --tables doc/latches/tables.rst

RESULTS_TEXT

.. include:: latches/tables.rst

Choice of sizes
---------------

SEARCH_TEXT

Kit values
----------

The chosen sizes in the kit's format, for ``src/mudbrick/kits/sky130.toml``. They are also in
``doc/latches/sizes.toml``, from which the study reads them.

.. code-block:: toml

KIT_BLOCK

Not covered
-----------

- Layout parasitics. The 15 fF route is an estimate, and the latch outputs carry no wiring capacitance.
- The bias generator. The element is biased from ideal sources here, so coupling of the switch edges into vbp,
  vcp, vbn and vcn is not seen.
- Mismatch between the two latches of an element and between elements, and supply noise on dvdd.
- The clock tree. clk is an ideal source with 0.1 ns edges at every latch.
