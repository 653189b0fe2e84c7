Bias generator on SKY130
========================

``dac3_bias`` makes the four bias voltages of the DAC elements from the reference input vref (Continuous-Time ΣΔ
Modulator for MEMS Microphones, section 3.4 and Figure 3.29). The single-stage amplifier OA_b drives the gate of
M1 so that vref appears across the poly resistor Rx, and M1 carries Iref = vref / Rx. The gate of M1 is vbp, the
bias of every pMOS source. A pMOS copy of M1 feeds the nMOS diode M4, whose gate is vbn. Two diode stacks fed by
mirrored currents give the cascode gate voltages vcp and vcn. A start-up leaker pulls the generator out of its
zero-current state.

Circuit
-------

Every mirror device is a set of chains of six units of the DAC's unit size (W 4 um, L 2 um) in series. A DAC
source or sink is two chains of twelve, each carrying 1 uA. A chain of six at 2 uA runs at the same current
density, so three chains of six carry three unit currents and Iref is 6 uA.

The other choice at that density is chains of twelve at 1 uA, as in the DAC (six reference chains, two for the
tail, one feed each). It doubles every mirror's gate area, and an array of 12 rows and two dummy rows puts its
middle row 20.2 um from its tap strips, past the latch-up distance of 15 um (LU.2) that UnitArray keeps, so it
would need mirrors split across two arrays. We use chains of six. The feeds are then one chain at 2 uA instead
of 0.67 uA, and the cascode references draw 4 uA instead of 1.3 uA.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Size
     - Drain, gate, source
     - Current at tt, 27 C
   * - M1
     - pMOS
     - 3 chains of 6 units
     - p1, vbp, avdd
     - Iref, 6.0 uA
   * - M1c
     - pMOS cascode
     - W 12 um, L 1 um, 6 fingers
     - vx, vcp, p1
     - Iref
   * - Rx
     - sky130_fd_pr__res_high_po_0p35
     - 14 segments of 6.21 um, 100 kohm
     - vx to avss
     - Iref
   * - M3, M3c
     - pMOS copy of M1 and its cascode
     - as M1 and M1c
     - p3, vbp, avdd; vbn, vcp, p3
     - 6.0 uA
   * - M4, M4c
     - nMOS diode and its cascode
     - 3 chains of 6 units; W 12 um, L 1 um, 6 fingers
     - n4, vbn, avss; vbn, vcn, n4
     - 6.0 uA
   * - Ma, Mb
     - low-threshold nMOS input pair of OA_b
     - W 32 um, L 2 um each, four units of 8 um in a common centroid
     - da, vx, tail; vbp, vref, tail
     - 1.0 uA each
   * - Mla, Mlb
     - pMOS load of OA_b
     - W 4 um, L 4 um each
     - da, da, avdd; vbp, da, avdd
     - 1.0 uA each
   * - Mt
     - nMOS tail of OA_b
     - 1 chain of 6 units
     - tail, vbn, avss
     - 2.0 uA
   * - M5, Mrn
     - pMOS feed and nMOS diode stack of vcn
     - 1 chain of 6 units; 8 units of W 1.8 um, L 2 um in series
     - vcn, vbp, avdd; vcn, vcn, avss
     - 2.0 uA
   * - M6, Mrp
     - nMOS feed and pMOS diode stack of vcp
     - 1 chain of 6 units; 6 units of W 1.8 um, L 2 um in series
     - vcp, vbn, avss; vcp, vcp, avdd
     - 2.0 uA
   * - Msk, Msw
     - start-up sense (nMOS) and pull-up (pMOS)
     - 1 chain of 6 units; W 0.6 um, L 2 um
     - kick, vbn, avss; kick, vcn, avdd
     - off once vcn is up
   * - Msl1, Msl2
     - start-up leakers (nMOS)
     - W 0.6 um, L 1 um
     - vbp, kick, avss; vcp, kick, avss
     - off once kick is low
   * - Cbp, Ccp, Cbn, Ccn
     - MOS capacitors
     - 4 units of W 5 um, L 5 um each
     - vbp, vcp to avdd; vbn, vcn to avss
     - none

The loop of OA_b and M1 holds vx at vref. Vx drives the diode side of OA_b, so a rise of vx raises vbp and lowers
Iref. Because the input pair is nMOS and its load is a pMOS mirror from avdd, OA_b's output follows avdd with no
offset of its own, and the loop keeps Iref still when avdd moves. Our first schematic had a pMOS input pair with an
nMOS load, and it left 0.4 to 0.9 %/V of DC supply sensitivity in the unit current at tt and 27 C, because the
pair's offset moved with avdd. That netlist came before the compiled one and is not kept.

The pair's gates sit at 0.6 V, so its VGS sets the voltage across the tail. The pair is the kit's low-threshold
nMOS (sky130_fd_pr__nfet_01v8_lvt), because with the standard one the tail is left too little voltage to
saturate (see Headroom).

M1 and M3 each have a cascode at vcp, as the DAC sources do (design review DR1). Their drains then sit at the same
voltage as the sources' drains, so the mirror ratio does not move with the supply. M4 has a cascode at vcn with its
gate taken from the cascode's drain, which puts M4 at the VDS of the DAC sinks.

The cascode references are diode stacks of 1.8 um units of the DAC's length, 2 um, so their threshold tracks the
units over process and temperature. The units are three times as wide as in the generator of chains of four,
because the feeds carry three times the current, which keeps vcp and vcn where they were. Six pMOS units put vcp at
0.168 V and eight nMOS units put vcn at 0.979 V at tt and 27 C. That leaves the source composite 0.452 V and the
sink composite 0.297 V of VDS at vcm (the operating point of ``doc/bias/runs/hand_check.md``), above their
saturation voltages. Narrower stacks (W 1.2 and 1.5 um, run through ``doc/bias/headroom.py`` at ff while the size
was chosen, not kept) give the source composite more margin at 0 C but leave its cascode less at 85 C, so W 1.8 um
keeps the largest least margin. Headroom below gives the margins.

OA_b's tail, the cascode feeds and the start-up sense are all mirrored from the reference branch, so the circuit has
a second stable state with no current. In that state vbn and vcn are at avss, so Msw pulls kick up, and Msl1 and
Msl2 pull vbp and vcp down. M1 and M3 then turn on, the current flows, vbn rises, Msk pulls kick down and the
leakers turn off. In normal operation vcn holds the gate of Msw 0.8 V below avdd, under its threshold, so Msk
holds kick near avss (0.28 mV at tt and 27 C).

Currents
--------

The generator draws 17.67 uA at tt and 27 C, and with the seven pMOS units of the elements the whole DAC draws
31.42 uA from avdd (figure ``bias.dac_ua`` of the extracted run). That is below our aim of 35 uA and the
specification's 80 uA. The nMOS units return their current to vcm and do not load avdd. The feeds of the cascode
references now carry a unit current each, which adds 2.7 uA against the generator of chains of four.

.. list-table::
   :header-rows: 1

   * - Branch
     - Nominal current
   * - Seven elements, one pMOS unit each
     - 14.0 uA
   * - Reference branch through Rx
     - 6.0 uA
   * - nMOS mirror branch
     - 6.0 uA
   * - OA_b tail
     - 2.0 uA
   * - Cascode references
     - 4.0 uA
   * - Total
     - 32.0 uA against 80 uA

Bias resistor
-------------

Rx sets every current of the DAC, so it is the kit's poly resistor with the smallest spread over the three corners
that signoff builds (ss with the high resistors, ff with the low ones) and 0 to 85 C (design review DR4). We
measured the candidates at the length that gives about 100 kohm at tt and 27 C with ``doc/probes/rx_candidates.py``,
which loads each corner as signoff does and puts 1 V across each resistor.

.. list-table::
   :header-rows: 1

   * - Model
     - l (um)
     - tt 0 / 27 / 85 C (kohm)
     - ss 0 / 27 / 85 C (kohm)
     - ff 0 / 27 / 85 C (kohm)
     - (max - min) / nominal
   * - res_xhigh_po_0p35
     - 13.59
     - 100.01 / 100.01 / 99.99
     - 115.00 / 115.00 / 114.99
     - 85.01 / 85.01 / 85.00
     - 30.00 %
   * - res_xhigh_po_0p69
     - 31.7
     - 99.99 / 99.99 / 99.97
     - 114.98 / 114.98 / 114.97
     - 84.99 / 84.99 / 84.98
     - 30.00 %
   * - res_xhigh_po_1p41
     - 67.67
     - 100.00 / 100.00 / 99.99
     - 115.00 / 115.00 / 114.99
     - 85.00 / 85.00 / 85.00
     - 30.00 %
   * - res_high_po_0p35
     - 99.54
     - 98.73 / 100.00 / 103.33
     - 108.73 / 110.13 / 113.80
     - 87.09 / 88.22 / 91.15
     - 26.70 %
   * - res_high_po_0p69
     - 211.21
     - 98.72 / 100.00 / 103.34
     - 110.62 / 112.05 / 115.80
     - 85.52 / 86.62 / 89.52
     - 30.28 %
   * - res_high_po_1p41
     - 433
     - 98.72 / 100.00 / 103.35
     - 111.52 / 112.96 / 116.74
     - 84.81 / 85.91 / 88.78
     - 31.93 %
   * - drawn Rx, 14 segments of res_high_po_0p35
     - 6.21 each
     - 98.83 / 99.99 / 103.00
     - 108.83 / 110.10 / 113.43
     - 87.31 / 88.33 / 90.99
     - 26.12 %

Note that ngspice 45 shows no temperature change for res_xhigh_po. Its body is a resistor whose value depends on
node voltages, and ngspice then drops the model's tc1 and tc2 (about -0.25 %/K in the card), so its real spread is
wider than the table shows. The 0.35 um res_high_po wins partly because the ss and ff corners also shift the poly
width by 5.5 nm, which moves a narrow resistor against its sheet corner. Magic extracts the drawn Rx as the same 14
segments, 99.99 kohm at tt and 27 C.

Benches
-------

The benches are Jinja2 templates in ``src/mudbrick/benches/``, rendered by ``mudbrick compile`` into
``build/sky130/dac3/`` as plain ngspice decks with a title line. Each instantiates ``dac3_bias`` by name and carries
no models, temperature or seed, so ``signoff sim`` runs it on the schematic (``--schematic``) or on the extracted
cell. The bias generator drives a stand-in element: one pMOS source composite of ``dac3_core`` (two chains of
twelve units, from ``source_series`` and ``source_parallel`` in the kit's ``[dac3]`` table) with its cascode, and one nMOS sink composite with its cascode, each into a voltage source at vcm. The
other six elements' composites and cascodes hang on vbp, vbn, vcp and vcn as one multiplied copy, so OA_b sees the
gate load of all 14 source composites.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analyses
     - Figures
   * - ``bias``
     - operating points at vcm and at vcm +/- 200 mV; avdd at 1.8 V +/- 50 mV; AC from vref; transient with a
       10 mV step of vref; transient with 10 mV of 1 MHz ripple on avdd, read over five whole periods
     - iunit_p_ua, iunit_n_ua, bias_ua, dac_ua, m1_vsd, headroom_mv, pm_deg, step_na, overshoot_pct,
       settle_ns, dc_p_pct_per_v, dc_n_pct_per_v, ac_p_pct_per_v, ac_n_pct_per_v
   * - ``bias_startup``
     - avdd ramped from 0 V in 1 us and in 100 us, 200 us each
     - fast_start_us and slow_start_us, when the unit currents enter 1 % of their final values for the last time
   * - ``bias_noise``
     - ``.noise`` of R_i (I(outp) - I(outn)), 20 Hz to 20 kHz, R_i = 0.7 V / (7 Iunit) = 50 kohm
     - element_uv, and bias_uv, the generator's share: the total less the stand-in's own devices

The loop gain comes from the closed loop. Vx follows vref, so with H the AC gain from vref to vx the loop gain is
H / (1 - H), and the bench reads its unity-gain frequency and phase there. The load is at the real gate
capacitance of every source, because the loop is never opened.

``signoff run signoff/dac3_sky130.toml`` runs ``bias`` on the extracted cell at tt, ss and ff and at 0, 27 and
85 C, and prints its figures as stretch rows (``bias_*``), which gate nothing. The specification's rows need the
top cell ``dac3`` and stay in ``signoff/pending``. ``make bias-study`` (``doc/bias/run_study.sh``) runs all three
benches on the schematic and on the extracted cell at the nine points and keeps what they print in
``doc/bias/runs/``. The tables below are generated from those files by ``doc/bias/tables.py``. Then it runs the hand
checks, the variants and the headroom detail, also kept in ``doc/bias/runs/``.

Results
-------

All figures in this section come from one run of ``doc/bias/run_study.sh``, the script of ``make bias-study``,
whose output is in ``doc/bias/runs/``, on the layout committed with it. ``make bias-study`` compiles first, and in
this tree ``make compile`` stops at ``dac3_core`` (see ``doc/dac3_bias.rst``, Sign-off), so the views and benches
of ``dac3_bias`` were written without the core and the script was started directly. It stopped at the failed hand
check, and its last steps were run with its own commands (see Hand checks). Figures of the earlier generator, of
mirror chains of four, come from the previous run (commit 5e402c4) and are named as such.

Unit current
~~~~~~~~~~~~

The unit current is 1.965 uA (source) and 1.956 uA (sink) at tt and 27 C, and it spans 1.734 to 2.249 uA
(source) and 1.721 to 2.240 uA (sink) over the nine points, -11.8 % to +14.4 %. The spread is Rx's: the
high-resistance corner at 85 C gives the least current and the low one at 0 C the most. The extracted cell gives
the same currents to four digits. The mirror's error between chains of six and the DAC's chains of twelve is
1.7 % at tt and 27 C. The whole DAC draws 27.8 to 35.9 uA from avdd (31.42 uA at tt and 27 C), over our aim of
35 uA at ff and 0 C (35.88 uA) and ff and 27 C (35.50 uA).

Headroom
~~~~~~~~

M1 keeps 0.420 V of VSD or more at every point (DR4 asks for 0.2 V). The least VDS - Vdsat of the stand-in's
drain-side source and sink units and their cascodes, over both swing ends, is 41 mV (ff, 0 C) on both netlists.
``doc/bias/headroom.py`` reads every device on the schematic at the highest-current point, ff and 0 C, and at ss
and 0 C, where the tail of OA_b has the least voltage:

.. include:: bias/runs/headroom_ff_0.md
   :literal:

.. include:: bias/runs/headroom_ss_0.md
   :literal:

At both points every device of the bias path and of the element other than the tail is saturated, with at least
41 mV to spare at ff and 0 C and 52 mV at ss and 0 C. The drain-side units of the composites and of M1 and M3 set
those figures, and the cascodes keep 131 mV or more. The sink side has room to spare: its cascode keeps 265 mV or
more at every point, so vcn could rise if the sinks need more.

The tail's drain sits at vref less the pair's VGS. The same script at all nine points
(``doc/bias/runs/headroom_*.md``) puts it at 0.145 to 0.226 V, as before, but the tail is now one chain of six at
the units' current density and needs more than that. Its drain-side unit is 40 to 54 mV below saturation at every
point, the most at ss and 0 C, and the tail carries 1.67 to 2.15 uA against unit currents of 1.73 to 2.25 uA, 3 to
7 % less than its share. The loop still settles and keeps its phase margin, but OA_b then runs with a tail that
follows its common-mode input. A tail of longer chains, or a drawn device of lower current density outside the
nMOS mirror, would bring it back, and it is an open item.

``doc/bias/variants.py`` writes the pair back as the standard nMOS, of the same sizes, and reads the tail again.
Its drain then sits at 0.066 V (ss, 0 C) and 0.081 V (ff, 0 C), 127 and 128 mV below saturation, and the tail
carries 1.06 and 1.45 uA. That is why the pair is drawn with the low-threshold device.

Loop
~~~~

The loop crosses unity at 0.74 to 1.11 MHz with 79.2 to 82.3 degrees of phase margin on the extracted cell (80.9
to 83.6 on the schematic), above our aim of 60 degrees at every point. A 10 mV step of vref moves the unit current
by 29 to 37 nA, overshoots by at most 0.40 % of the step, and settles within 1 % in 412 to 673 ns.

Supply sensitivity
~~~~~~~~~~~~~~~~~~

With avdd moved by 50 mV each way and vcm and the loads held at 0.9 V (DR2), the unit current moves by 0.22 to
1.28 %/V (source) and 0.65 to 1.92 %/V (sink) on the extracted cell, the most at ff. Our aim is 0.5 %/V, half of
the specification's 1 %/V, and at ff both sides are over 1 %/V, the sink at tt and 0 or 27 C as well. With 10 mV of 1 MHz ripple on
avdd, the source's current moves by 1.46 to 4.25 %/V on the extracted cell (1.35 to 4.55 on the schematic), and
the sink's by 3.64 to 4.87 %/V (3.07 to 4.51 on the schematic), against our aim of 1.5 %/V and the
specification's 3 %/V for the whole DAC.

The previous run of ``make bias-study`` (commit 5e402c4, sources of six chains of eight) gave at most 0.03 %/V at
DC and 1.18 %/V at 1 MHz, with the generator and its wiring drawn as now. Two things changed with the composite.
Each source or sink now has half the gate area (24 units instead of 48), so vbp and vbn carry half the
capacitance that filtered the ripple. And a unit runs at 4.5 times the current per square, so the stand-in's
drain-side units keep 41 to 60 mV of saturation margin instead of 96 mV or more, where we expect their output
conductance to be higher. We have not separated the two shares. Neither is a choice of the generator, and both
are open items below. ``doc/dac3_bias.rst`` (Supply coupling) describes how the
layout keeps the wiring capacitance onto vbn small.

Start-up
~~~~~~~~

After avdd ramps from 0 V in 1 us, both unit currents are within 1 % of their final values from 2.3 to 3.1 us on
the extracted cell. With the 100 us ramp they are within 1 % from 91 to 95 us, while avdd is still rising through
about 1.65 V. The composites of twelve units need more supply than those of eight, which made that 77 to 81 us. With the two leakers Msl1 and Msl2 taken out of the netlist (``doc/bias/variants.py``), both currents
stay at about 1 pA after either ramp at tt and 27 C, the zero-current state that the leaker removes.

Noise
~~~~~

The generator alone puts 7.62 uV at the modulator input at tt and 27 C (7.15 to 8.26 uV over the nine points on
the extracted cell), and the element with its bias 9.65 uV. The thesis gives 2.84 uV for its bias generator and
5.07 uV for one element with it (Table 3.7 and section 3.4.3). ``doc/bias/variants.py`` splits our figure by part
on the schematic (flicker, and all noise of the part, in uV at the modulator input):

.. list-table::
   :header-rows: 1

   * - Part
     - Flicker
     - All
   * - M4
     - 4.88
     - 5.26
   * - M1
     - 2.65
     - 3.74
   * - M3
     - 1.33
     - 1.88
   * - OA_b load
     - 1.91
     - 2.19
   * - OA_b pair
     - 1.02
     - 2.13
   * - Rx
     - 0
     - 1.88

Flicker noise dominates, and most of it comes from M4. The mirrors run at a higher current density than the chains
of four, which lowers their share. With the pair written back as the standard nMOS, the same run gives 4.73 uV of
flicker and 5.30 uV in all for the pair, and 9.15 uV for the generator. Iref is three unit currents, not the
thesis's six, to hold the DAC near 31 uA. The same run doubled M1, M3, M4, their cascodes and Rx, which makes Iref
six unit currents: the generator's noise fell to 5.81 uV (2.4 dB) and the whole DAC rose to 43.36 uA, over our aim
of 35 uA. The noise row of the specification is a stretch row, and its bench on the whole DAC comes with the
specification's benches.

Decoupling
~~~~~~~~~~

Each bias line has a MOS capacitor of four 5 um by 5 um gates (about 0.85 pF) to its own rail. vbp carries about
12 pF of source gates (C_vbp in the hand check), half of what the sources of six chains of eight gave it, and no
decoupling filters the noise below 20 kHz.
``doc/bias/variants.py`` scaled all four capacitors together:

.. include:: bias/runs/variants.md
   :literal:

The drawn size takes 0.63 %/V off the source's ripple and 0.42 off the sink's. Four times the size brings the
source to 1.20 %/V and the sink to 3.34 %/V, and slows the step from 521 to 665 ns. With the sources of six chains
of eight, four times the size added little, so the capacitors were drawn at one unit of four gates. They stay at
that size in this layout, and a larger vbp capacitor is the first thing to try against the source's ripple.

Hand checks
~~~~~~~~~~~

``doc/bias/hand_check.py`` compares one point of each kind of figure with a hand calculation or a second
simulation, at tt and 27 C on the schematic, and fails past the ratio it allows (1.03 for the current, 1.05 for the
noise, 1.3 for the rest).

.. include:: bias/runs/hand_check.md
   :literal:

- Unit current: vref / Rx is 6.0 uA, a third of it 2.0 uA, against 1.965 uA simulated. The 1.7 % is the mirror's
  error between chains of six and chains of twelve.
- Loop: with OA_b's transconductance gm_a (the input device at its operating point), M1's gm/Id from an open-loop
  copy of M1 at the same VSG and VSD, Rx, and the gate capacitance on vbp, the two-pole estimate gm_a gm1 Rx / (2 pi
  C_vbp) lands within 17 % of the unity-gain frequency of the AC run.
- Ripple: an AC analysis at 1 MHz agrees with the transient's Fourier figure to 0.2 %. M1's gm/Id times the
  simulated VSG ripple is 0.73 %/V against 2.77 %/V in the AC run, a ratio of 3.8, so this row fails. With the
  sources of six chains of eight the same estimate came within 21 %. Now only about a quarter of the source's
  ripple arrives through its gate, and the rest through its drain side, which is where the smaller saturation
  margin of the new composite points (see Supply sensitivity). The check is kept as it is, because it shows that
  the ripple mechanism has changed.
- Noise: Rx's thermal noise, 4 k T / Rx over 20 Hz to 20 kHz, divided by three into the source and into the sink,
  added in phase and taken through R_i, is 1.918 uV against 1.877 uV from ``.noise``.

``doc/bias/run_study.sh`` stops when a hand check fails, so in this run it stopped after ``hand_check.py``. The
variants and the headroom detail below were then run with the script's own commands, ``doc/bias/variants.py`` and
``doc/bias/headroom.py --corner C --temp T`` for each corner and temperature, on the same build.

Tables
------

.. include:: bias/tables.rst

Open items
----------

- Supply sensitivity rose with the 12 x 2 composite (see Supply sensitivity). At DC the sink misses the
  specification's 1 %/V at five of the nine points (ff at every temperature, tt at 0 and 27 C) and the source at
  the three ff points. At 1 MHz the sink is over 3 %/V at every point and the source at ff and 0 or 27 C, before
  the latches add their own ripple. More decoupling on vbp and vbn, or vcp
  and vcn moved to give the composites more margin, are the next things to try on the generator's side.
- OA_b's tail is one chain of six at the units' current density (see Headroom), and its drain-side unit is 40 to
  54 mV out of saturation at every point.
- The whole DAC draws 35.9 uA at ff and 0 C, over our aim of 35 uA, because the feeds of vcp and vcn now carry a
  unit current each.
- The bias generator is 134.04 um by 54.54 um, 7,310 um2, which is more than the 2,000 um2 that the plan budgets.
  The two mirrors stacked set the height. Placed side by side, with the pair under them, the cell would be about
  41 um tall at 155 um wide, but that needs a new floorplan and new wiring.
- No mismatch was run on the generator. Its mismatch moves every unit together, which is a gain error of the DAC.
