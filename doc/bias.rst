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

Every mirror device is a set of chains of five units of the DAC's unit size (W 4 um, L 2 um) in series. A DAC
source or sink is two chains of ten, each carrying 1 uA. A chain of five at 2 uA runs at the same current density,
so three chains of five carry three unit currents and Iref is 6 uA.

The other choice at that density is chains of ten at 1 uA, as in the DAC (six reference chains, two for each feed).
It doubles every mirror's gate area, and an array of 10 rows and two dummy rows puts units 17.32 um from its tap
contacts, past the latch-up distance of 14.915 um (LU.2) that UnitArray keeps, so it would need folded or split
mirrors. We use chains of five. The feeds are then one chain at 2 uA, and the cascode references draw 4 uA.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Size
     - Drain, gate, source
     - Current at tt, 27 C
   * - M1
     - pMOS
     - 3 chains of 5 units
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
     - 3 chains of 5 units; W 12 um, L 1 um, 6 fingers
     - n4, vbn, avss; vbn, vcn, n4
     - 6.0 uA
   * - Ma, Mb
     - low-threshold nMOS input pair of OA_b
     - W 32 um, L 2 um each, four units of 8 um in a common centroid
     - da, vx, tail; vbp, vref, tail
     - 2.0 uA each
   * - Mla, Mlb
     - pMOS load of OA_b
     - W 2 um, L 5 um each
     - da, da, avdd; vbp, da, avdd
     - 2.0 uA each
   * - Mt
     - nMOS tail of OA_b
     - 2 chains of 5 units
     - tail, vbn, avss
     - 4.0 uA
   * - M5, Mrn
     - pMOS feed and nMOS diode stack of vcn
     - 1 chain of 5 units; 8 units of W 1.8 um, L 2 um in series
     - vcn, vbp, avdd; vcn, vcn, avss
     - 2.0 uA
   * - M6, Mrp
     - nMOS feed and pMOS diode stack of vcp
     - 1 chain of 5 units; 4 units of W 1.7 um, L 2 um in series
     - vcp, vbn, avss; vcp, vcp, avdd
     - 2.0 uA
   * - Msk, Msw
     - start-up sense (nMOS) and pull-up (pMOS)
     - 1 chain of 5 units; W 0.6 um, L 2 um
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
Iref. The input pair is nMOS and its load is a pMOS mirror from avdd, so OA_b's output follows avdd. Its input
offset still moves with avdd when the two pair devices sit at different VDS, because both drains follow avdd while
the tail does not, and the device at the lower VDS gains more current per volt. The load is therefore sized so
that its VSG at 2 uA is close to M1's, which puts da next to vbp and gives Ma and Mb the same VDS (see Supply
sensitivity). Our first schematic had a pMOS input pair with an nMOS load, and it left 0.4 to 0.9 %/V of DC supply
sensitivity in the unit current at tt and 27 C, because the pair's offset moved with avdd. That netlist came before
the compiled one and is not kept.

The pair's gates sit at 0.6 V, so its VGS sets the voltage across the tail. The pair is the kit's low-threshold
nMOS (sky130_fd_pr__nfet_01v8_lvt), because with the standard one the tail is left far less voltage (see
Headroom). The tail carries 4 uA, two unit currents, which puts the loop's unity gain near 2 MHz and makes it
correct more of the supply ripple at 1 MHz.

M1 and M3 each have a cascode at vcp, as the DAC sources do (design review DR1). Their drains then sit at the same
voltage as the sources' drains, so the mirror ratio does not move with the supply. M4 has a cascode at vcn with its
gate taken from the cascode's drain, which puts M4 at the VDS of the DAC sinks.

The cascode references are diode stacks of units of the DAC's length, 2 um, so their threshold tracks the units
over process and temperature. Four pMOS units of W 1.7 um put vcp at 0.259 V and eight nMOS units of W 1.8 um put
vcn at 0.982 V at tt and 27 C. That leaves the source composite 0.377 V and the sink composite 0.299 V of VDS at vcm
(the operating point of ``doc/bias/runs/hand_check.md``), above their saturation voltages. vcp also sets the drain
voltage of its own feed M6. With six units of W 1.8 um M6 was 40 mV out of saturation, and vcp followed avdd
by only 0.65 V/V (see Supply sensitivity). The vcp stack is the shortest that keeps M6 in
saturation while the stand-in's least margin stays above zero at all nine points. Headroom below gives the
margins.

OA_b's tail, the cascode feeds and the start-up sense are all mirrored from the reference branch, so the circuit has
a second stable state with no current. In that state vbn and vcn are at avss, so Msw pulls kick up, and Msl1 and
Msl2 pull vbp and vcp down. M1 and M3 then turn on, the current flows, vbn rises, Msk pulls kick down and the
leakers turn off. In normal operation vcn holds the gate of Msw 0.8 V below avdd, under its threshold, so Msk
holds kick near avss (0.25 mV at tt and 27 C).

Currents
--------

The generator draws 19.69 uA at tt and 27 C, and with the seven pMOS units of the elements the whole DAC draws
33.50 uA from avdd (figure ``bias.dac_ua`` of the extracted run). Our aim is 35 uA at every one of the nine points,
and the specification allows 80 uA. The aim is met at tt and ss and missed at ff (Unit current, under Results). The nMOS units return their current to vcm and do not load avdd. The second tail chain
adds 2 uA against the generator of one tail chain.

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
     - 4.0 uA
   * - Cascode references
     - 4.0 uA
   * - Total
     - 34.0 uA against 80 uA

Bias resistor
-------------

Rx sets every current of the DAC, so it is the kit's poly resistor with the smallest spread over the three corners
that signoff builds (ss with the high resistors, ff with the low ones) and 0 to 85 C (design review DR4). We
measured the candidates at the length that gives about 100 kohm at tt and 27 C with ``doc/probes/rx_candidates.py``,
which loads each corner as signoff does and puts 1 V across each resistor. Its printed table at 65f3585 is kept
in ``doc/probes/runs/rx_candidates.txt``, and the table below is that run's.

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
segments of 6.21 um (``netlists/dac3_bias.spice`` of ``signoff run signoff/dac3_sky130.toml --only drc,lvs,pex``
at 65f3585), which the probe's last row gives as 99.99 kohm at tt and 27 C. The kit file's fit of the resistor
(``PolyResistor.nominal``) puts the same segments at 99.98 kohm.

Benches
-------

The benches are Jinja2 templates in ``src/mudbrick/benches/``, rendered by ``mudbrick compile`` into
``build/sky130/dac3/`` as plain ngspice decks with a title line. Each instantiates ``dac3_bias`` by name and carries
no models, temperature or seed, so ``signoff sim`` runs it on the schematic (``--schematic``) or on the extracted
cell. The bias generator drives a stand-in element: one pMOS source composite of ``dac3_core`` (two chains of
ten units, from ``source_series`` and ``source_parallel`` in the kit's ``[dac3]`` table) with its cascode, and one
nMOS sink composite with its cascode, each into a voltage source at vcm. The other six elements' composites and
cascodes hang on vbp, vbn, vcp and vcn as one multiplied copy, so OA_b sees the gate load of all 14 source
composites.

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
checks, the variants, the supply probes and the headroom detail, also kept in ``doc/bias/runs/``.

Results
-------

All figures in this section come from one run of ``make bias-study`` (``doc/bias/run_study.sh``), whose output is
in ``doc/bias/runs/``, on the layout committed with it (sources of 10 x 2 units, mirror chains of five). The script
stopped in ``doc/bias/supply.py``, which could not yet handle a tail of two chains. That script was fixed, and it
and the headroom detail were then run with the script's own commands on the same build. Figures of the generator
before this change, with one tail chain, the load of W 4 um and L 4 um and six vcp units, come from
``doc/bias/supply.py`` run on a build of commit 3716f71 and are named as such.

Unit current
~~~~~~~~~~~~

The unit current is 1.973 uA (source) and 1.959 uA (sink) at tt and 27 C, and it spans 1.741 to 2.258 uA (source)
and 1.724 to 2.245 uA (sink) over the nine points, -11.8 % to +14.4 %. The spread is Rx's: the high-resistance
corner at 85 C gives the least current and the low one at 0 C the most. The extracted cell gives the same currents
to four digits. The whole DAC draws 29.6 to 38.3 uA from avdd (33.50 uA at tt and 27 C). That is within our aim
of 35 uA at the six points of tt and ss, and over it at ff at every temperature (38.34, 37.96 and 36.97 uA).

Headroom
~~~~~~~~

M1 keeps 0.349 V of VSD or more at every point (DR4 asks for 0.2 V). The least VDS - Vdsat of the stand-in's
drain-side source and sink units and their cascodes, over both swing ends, is 6.8 mV (ff, 85 C) to 10.7 mV on both
netlists. ``doc/bias/headroom.py`` reads every device at every point (``doc/bias/runs/headroom_*.md``). At ff and
0 C and at ss and 0 C:

.. include:: bias/runs/headroom_ff_0.md
   :literal:

.. include:: bias/runs/headroom_ss_0.md
   :literal:

Every device of the bias path and of the element other than the tail is saturated at every point. The source's
drain-side unit sets the least margin, 7 to 12 mV, and M1 and M3 keep 13 to 20 mV. Raising vcp to keep the vcp feed
in saturation took most of the margin that the generator with six vcp units left there. The source cascode keeps
127 mV or more and the sink side 78 mV or more. The margin is thin, and a random offset of the unit's threshold
moves it, which the study does not run.

The tail's drain sits at vref less the pair's VGS, 0.124 to 0.201 V, and the tail's drain-side units are 44 to
59 mV below saturation at every point, the most at ss and 0 C. The tail carries 3.24 to 4.22 uA, 4 to 11 % less
than two unit currents. The tail runs at the unit's current density, set by vbn, so any chain of units on vbn needs
about vbn less the threshold across it, whatever its length or count of chains. Only a higher tail node (a pair of
lower VGS) or a gate voltage of its own would saturate it. ``doc/bias/supply.py`` holds the tail's drain at its
operating point, which is what a saturated tail would do, and the unit current's supply sensitivity changes by
0.01 %/V at DC and by at most 0.11 %/V at 1 MHz (see Supply sensitivity), so the tail is left as it is.

``doc/bias/variants.py`` writes the pair back as the standard nMOS, of the same sizes, and reads the tail again.
Its drain then sits at 0.050 V (ss, 0 C) and 0.064 V (ff, 0 C), 127 and 129 mV below saturation, and the tail
carries 1.81 and 2.57 uA. That is why the pair is drawn with the low-threshold device.

Loop
~~~~

The loop crosses unity at 1.57 to 2.28 MHz with 68.1 to 73.5 degrees of phase margin on the extracted cell (71.4 to
76.1 on the schematic), above our aim of 60 degrees at every point. A 10 mV step of vref moves the unit current by
29.0 to 37.7 nA, overshoots by 5.9 to 12.5 % of the step on the extracted cell (3.9 to 8.5 % on the schematic), and
settles within 1 % in 439 to 634 ns. The generator before this change had 79 degrees of phase margin at tt and
ff on the schematic (``doc/bias/runs/supply_before.md``). The faster loop and the slower pole of the new load at da
cost the margin and add the overshoot.

Supply sensitivity
~~~~~~~~~~~~~~~~~~

With avdd moved by 50 mV each way and vcm and the loads held at 0.9 V (DR2), the unit current moves by 0.079 to
0.196 %/V (source) and 0.131 to 0.342 %/V (sink) on the extracted cell, within our aim of 0.5 %/V at every point.
With 10 mV of 1 MHz ripple on avdd, the sink's current moves by 1.011 to 1.199 %/V on the extracted cell (0.476 to
0.823 on the schematic), within our aim of 1.5 %/V. The source's moves by 0.681 to 1.643 %/V on the extracted cell
(0.237 to 0.925 on the schematic), over 1.5 %/V at ss and 27 C and ss and 85 C. The specification's row for the
whole DAC is 3 %/V.

``doc/bias/supply.py`` runs the same figures as the bench, by operating points and by an AC analysis at 1 MHz
(which agrees with the bench's transient, see Hand checks), with one part of the circuit made ideal at a time, at
tt and 27 C, ff and 0 C and ss and 85 C. Its columns add vx's move per volt of avdd, vcp's move per volt of avdd and the
saturation margin of the vcp feed M6. On the schematic of the generator before this change (``doc/bias/supply.py``
on a build of commit 3716f71, ``doc/bias/runs/supply_before.md``):

.. include:: bias/runs/supply_before.md
   :literal:

Three mechanisms carried the figures:

- **Iref followed avdd.** vx moved by 3.07 mV/V (tt) and 4.59 mV/V (ff), so Iref = vx / Rx moved by 0.51 and
  0.77 %/V. With the sink's gate held at its operating point the sink's figures fell to 0.001 %/V at DC and
  0.02 %/V at 1 MHz, and with vcn held they did not move, so all of the sink's DC figure was Iref's. vx moved
  because OA_b's input offset did: da sat at the load's VSG below avdd and vbp at M1's larger VSG, so Ma and Mb
  had different VDS, and as avdd rose both gained the same VDS but not the same current.
- **vcp lagged avdd.** vcp sat so low that the vcp feed M6 was 40 mV (tt) and 55 mV (ff) out of saturation,
  drew more current as vcp rose, and held vcp to 0.65 V/V (tt) and 0.55 V/V (ff) of avdd. M1's and the source's
  VSD then moved with avdd, and M1's chains of five gain more current per volt than the source's chains of ten, so
  the source's DC figure was Iref's less 0.35 %/V (tt). Held at its operating point M6 let vcp follow avdd by
  0.999 V/V, and both DC figures became Iref's, 0.51 %/V.
- **M6 coupled vcp's ripple into vbn.** In triode M6's drain-side unit has its gate capacitance split between
  drain and source, so vcp's ripple, which follows avdd's through Ccp and the stack, reached vbn, the gate of every
  sink. Holding M6's drain took the sink's 1 MHz figure from 3.02 to 0.45 %/V (tt) and from 3.33 to 0.42 %/V (ff).

The tail's drain, M5's drain and vcn carried 0.01 %/V or less at DC and up to 0.05 %/V at 1 MHz. The decoupling
was drawn at one unit of four gates, and ``doc/bias/variants.py`` shows below what more would do.

The generator now has the load of W 2 um and L 5 um, whose VSG at 2 uA is close to M1's, and OA_b's tail carries
4 uA so that each side runs at 2 uA. vx then moves by 1.16 mV/V (tt) and 1.92 mV/V (ff). Four vcp units of W
1.7 um put vcp at 0.259 V, where M6 keeps 52 mV (tt) and 26 mV (ff) of margin and vcp follows avdd by 0.958 and
0.917 V/V. The same script on the schematic of this build (``doc/bias/runs/supply.md``):

.. include:: bias/runs/supply.md
   :literal:

The sink's DC figure is again all Iref's (0.207 and 0.343 %/V, 0.002 with vbn held). The source's is Iref's less
what is left of vcp's lag (0.115 %/V at tt). Holding M6's drain now makes the source's 1 MHz figure worse, from 0.63 to
1.16 %/V at tt, because vcp's remaining ripple partly cancels the ripple at the source's gate.

On the extracted cell the 1 MHz figures rise. ``doc/bias/supply.py --netlist`` runs the extracted netlist of
``signoff run signoff/dac3_sky130.toml --only pex`` and adds one case, the wiring capacitance between vx and the
nets that follow avdd (da, vcp, avdd, p1 and vbp, 8.0 fF in all) taken out (``doc/bias/runs/supply_extracted.md``):

.. include:: bias/runs/supply_extracted.md
   :literal:

On the extracted cell the source's 1 MHz figure is 1.26 %/V at tt and 27 C and 1.64 %/V at ss and 85 C, against
0.63 and 0.93 %/V on the schematic. With the source's gate held to avdd it would be 0.92 and 0.90 %/V, so the
excess arrives on vbp. Without the 8.0 fF between vx and the nets that follow avdd it is 0.79 and 1.10 %/V. Charge
from those nets lands on vx, the loop answers it with a change of M1's current, and vbp carries that change to
every source. The same capacitors cancel part of the sink's ripple, which rises from 1.01 to 1.28 %/V (tt) and from
1.20 to 1.36 %/V (ss, 85 C) without them. The sink's ripple on the extracted cell all comes through vbn (0.04 %/V
with vbn held at tt), and the tail, the feeds and vcn each move it by 0.2 %/V or less. The same script on the
extracted netlist of the generator before this change is kept in ``doc/bias/runs/supply_before_extracted.md``.
There the source's 1 MHz figure was 0.88 (tt), 1.39 (ff) and 0.98 %/V (ss, 85 C) and the sink's 3.19 to
3.71 %/V, and the same wiring to vx lowered the source's figure, which was 1.35, 1.93 and 1.04 %/V without it. The
charge on vx helps or hurts by its phase against the other paths, so keeping vx away from the nets that follow avdd
is the fix that holds for both.

Start-up
~~~~~~~~

After avdd ramps from 0 V in 1 us, both unit currents are within 1 % of their final values from 1.98 to 2.41 us on
the extracted cell. With the 100 us ramp they are within 1 % from 87.7 to 91.5 us, while avdd is still rising. With
the two leakers Msl1 and Msl2 taken out of the netlist (``doc/bias/variants.py``), both currents stay at about
1 pA (0.92 pA for the source, 1.12 pA for the sink) after either ramp at tt and 27 C, the zero-current state that
the leaker removes.

Noise
~~~~~

The generator alone puts 8.22 uV at the modulator input at tt and 27 C (7.54 to 9.02 uV over the nine points on the
extracted cell), and the element with its bias 10.57 uV. The thesis gives 2.84 uV for its bias generator and
5.07 uV for one element with it (Table 3.7 and section 3.4.3). ``doc/bias/variants.py`` splits our figure by part
on the schematic (flicker, and all noise of the part, in uV at the modulator input):

.. list-table::
   :header-rows: 1

   * - Part
     - Flicker
     - All
   * - M4
     - 5.77
     - 6.14
   * - M1
     - 2.97
     - 4.05
   * - M3
     - 1.48
     - 2.02
   * - OA_b pair
     - 1.07
     - 1.76
   * - OA_b load
     - 1.53
     - 1.64
   * - Rx
     - 0
     - 1.88

Flicker noise dominates, and most of it comes from M4, whose chains of five have less gate area than the chains
of six before them. With the pair written back as the standard nMOS, the same run gives 4.67 uV of flicker and
5.02 uV in all for the pair, and 9.51 uV for the generator. Iref is three unit currents, not the thesis's six, to
hold the DAC near 34 uA. The same run doubled M1, M3, M4, their cascodes and Rx, which makes Iref six unit
currents: the generator's noise fell to 6.06 uV (2.6 dB) and the whole DAC rose to 45.49 uA, over our aim of 35 uA.
The noise row of the specification is a stretch row, and its bench on the whole DAC comes with the specification's
benches.

Decoupling
~~~~~~~~~~

Each bias line has a MOS capacitor of four 5 um by 5 um gates (about 0.85 pF) to its own rail. vbp carries 10.2 pF
of source gates (C_vbp in the hand check), and no decoupling filters the noise below 20 kHz.
``doc/bias/variants.py`` scaled all four capacitors together:

.. include:: bias/runs/variants.md
   :literal:

The drawn size takes 0.31 %/V off the source's ripple and 0.10 off the sink's on the schematic. Four times the size
brings the sink to 0.41 %/V but the source back up to 0.82 %/V, and slows the step from 524 to 773 ns. The
capacitors stay at one unit of four gates.

Hand checks
~~~~~~~~~~~

``doc/bias/hand_check.py`` compares one point of each kind of figure with a hand calculation or a second
simulation, at tt and 27 C on the schematic, and fails past the ratio it allows (1.03 for the current, 1.05 for the
noise and the lone source, 1.3 for the rest).

.. include:: bias/runs/hand_check.md
   :literal:

- Unit current: vref / Rx is 6.0 uA, a third of it 2.0 uA, against 1.973 uA simulated. The 1.4 % is the mirror's
  error between chains of five and chains of ten.
- Loop: with OA_b's transconductance gm_a (the input device at its operating point), M1's gm/Id from an open-loop
  copy of M1 at the same VSG and VSD, Rx, and the gate capacitance on vbp, the two-pole estimate gm_a gm1 Rx / (2 pi
  C_vbp) lands within 2 % of the unity-gain frequency of the AC run.
- Ripple: an AC analysis at 1 MHz agrees with the transient's Fourier figure to 0.7 %. A second run drives the
  source composite and its cascode alone with the phasors of avdd, vbp and vcp from the closed run, and gives the
  same figure to 0.1 %, so the source's ripple arrives through those three nets only. The same run splits it: with
  vbp and vcp following avdd exactly the source moves by 0.36 %/V, VSG's ripple alone adds 1.32 %/V and vcp's lag
  alone 0.46 %/V, and the three partly cancel to 0.63 %/V. The earlier check, gm/Id times VSG's ripple, counted only
  the second of these, and it no longer holds now that vcp and the gate carry ripple of opposite sign.
- Noise: Rx's thermal noise, 4 k T / Rx over 20 Hz to 20 kHz, divided by three into the source and into the sink,
  added in phase and taken through R_i, is 1.918 uV against 1.876 uV from ``.noise``.

Tables
------

.. include:: bias/tables.rst

Open items
----------

- On the extracted cell the source's 1 MHz figure is 1.52 and 1.64 %/V at ss and 27 C and ss and 85 C, over our
  aim of 1.5 %/V and within the specification's 3 %/V. Most of the excess comes from vx's wiring to the nets that
  follow avdd (see Supply sensitivity), much of it inside the pair and M1c. A vx bus shielded from the pair's da
  track, or a vcp capacitor of twice the size, are the next things to try.
- OA_b's tail is 44 to 59 mV out of saturation at every point and carries 4 to 11 % less than two unit currents
  (see Headroom). It costs the supply figures 0.01 %/V at DC. A saturated tail needs a gate voltage of its own or a
  pair of lower VGS.
- The least saturation margin of the stand-in's source is 7 to 12 mV, so a unit whose threshold is a few mV off
  leaves saturation at vcm + 200 mV. No mismatch was run on the generator or the stand-in.
- The whole DAC draws 37.0 to 38.3 uA at ff, over our aim of 35 uA, because OA_b's tail now carries two unit
  currents.
- The bias generator with its ring is 138.91 um by 48.855 um, 6,786 um2 (``dac3_bias.area_um2`` of ``signoff run
  signoff/dac3_sky130.toml --only drc,lvs,pex`` at 65f3585), against 6,547 um2 before the second tail chain and
  the 2,000 um2 that the plan budgets. Inside its ring it takes 6,258 um2 (``doc/dac3/area.rst``). The ring box of
  the top cell ``dac3`` is 154.07 um by 148.95 um, as ``mudbrick compile`` prints it at the same commit.
