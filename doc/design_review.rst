Design review of the DAC
========================

Three reviews found the cases below. The first (Design review of the DAC plan, DR1 to DR11) worked
cases through small ngspice decks with ideal stand-ins. SR1 came from a read of the plan and the specification,
with nothing simulated. The second review of the plan (DR12 to DR14) read the built SKY130 design and probed its
port to SG13G2 with small decks. We keep every finding here with the case that fails, its severity, the fix we
carry and the test or run that covers it. Where nothing in the project covers a finding yet, the last column says
"not built yet", and the part is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The reference device M1 of the bias generator has no cascode, so its VSD follows the supply. On SG13G2 at
       tt, with the outputs at 0.6 V and avdd stepped from 1.15 V to 1.25 V, the unit current moves by 3.0 %/V
       against the 1 %/V of supply_dc.
     - high
     - M1 and the pMOS copy that feeds the vbn branch get a cascode at vcp.
     - SKY130: ``dac3_bias`` has the cascodes M1c and M3c at vcp (and M4c at vcn). The bench ``bias`` moves avdd by
       50 mV each way with vcm and the loads held, on the extracted cell at tt, ss and ff and at 0, 27 and 85 C,
       in every ``signoff run`` (stretch rows bias_supply_dc_p and bias_supply_dc_n): 0.079 to 0.196 %/V
       (source) and 0.131 to 0.342 %/V (sink) in the study of ``doc/bias.rst`` on the 10 by 2 sources. The
       supply_dc row, on the extracted ``dac3`` at the nine points, gives 0.138 to 0.346 %/V in the whole run of
       ``doc/dac3.rst`` (Specification table). SG13G2: not built yet
   * - DR2
     - A supply bench that moves vcm and the loads with {vdd}/2 measures another quantity and reads worse
       (1.24 to 1.32 %/V at 0 C on SG13G2).
     - medium
     - Only avdd and dvdd move; vcm and the loads stay at the nominal {vdd}/2.
     - SKY130: the supply bench moves avdd and dvdd through one source and holds vcm and both loads at {vdd}/2
       (``tests/test_spec_benches.py``); supply_dc 0.138 to 0.346 %/V. SG13G2: not built yet
   * - DR3
     - The SG13G2 sink was sized from a probe at 18.5 uA. At the unit's 2 uA the mismatch is 3.2 % at 0 C, so 8
       units give about 1.1 % against 0.5 %.
     - high
     - Sources are sized from a Monte Carlo probe of the real series-parallel source at its own current, at ss
       and 0 C, for 0.35 %.
     - SKY130: the sizing probe in ``doc/sizing/`` sets ``source_series`` in the kit file; the unit_mismatch
       row, 40 samples at tt, ss and ff at 0 and 85 C on the extracted cells, gives 0.218 to 0.275 % against
       0.5 %. SG13G2: not built yet
   * - DR4
     - The bias resistor's corner and temperature spread moves the current: SG13G2 rhigh at its low corner and
       85 C gives 3.05 uA, a swing change of 0.81 % and 67 uA of static current.
     - high
     - Rx is the kit's resistor with the smallest spread; headroom and swing are checked at the highest-current
       corner; M1 gets at least 0.2 V of VDS.
     - SKY130: ``doc/probes/rx_candidates.py`` measured the p+ poly candidates over the three corners and 0 to 85 C,
       and Rx is res_high_po_0p35 (26.1 % as drawn, against 30.0 % for res_xhigh_po). The bench ``bias`` reads
       M1's VSD (at least 0.349 V, stretch row bias_m1_vsd) and the least VDS - Vdsat of the stand-in's sources and
       cascodes at both swing ends (at least 6.8 mV, bias_headroom) at all nine points on the extracted cell;
       ``doc/bias/headroom.py`` reads every device at each of the nine points. On the extracted cells at the nine
       points, swing_change is at most 0.0213 % (ff and 85 C) and static_current at most 39.4 uA (ff and 85 C).
       SG13G2: not built yet
   * - DR5
     - A bias generator left in its zero-current state after a supply ramp passes every row, since idd_ua reads
       near the latch leakage and no row looks for a minimum.
     - high
     - Locked row start_up, ramps of 1 us and 100 us with clk low, and the fault startup_leaker_removed.
     - SKY130: ``dac3_bias`` has a start-up leaker (Msw, Msk, Msl1, Msl2). The bench ``bias_startup`` ramps avdd in
       1 us and 100 us on the schematic and the extracted cell at the nine points, and both unit currents come
       within 1 % of their final values; ``doc/bias/variants.py`` takes the leakers out and the currents stay at
       about 1 pA, the zero-current state (``doc/bias.rst``, Start-up). The start_up row on the extracted
       ``dac3`` reads 12.2 to 15.8 uA at outp after both ramps at the nine points. The fault
       startup_leaker_removed takes Msl1 and Msl2 out of the drawing and the netlist and leaves 31 to 50 pA there,
       so the row catches it. SG13G2: not built yet
   * - DR6
     - The fault cascode_l_halved can't break swing_change: the row needs only 40 MOhm and halving the cascode's L
       gives the source more VDS (SKY130 0.0099 % to 0.0095 %, SG13G2 0.14 % to 0.09 % at tt).
     - high (fault)
     - Carried as an expected miss with this analysis; the patch halves the L of the unit cascodes only.
     - SKY130: the fault halves the kit's ``cascode`` L, from which every unit cascode of ``dac3_core`` is drawn,
       and the generator keeps its own. swing_change then reads 0.0066 to 0.0078 % at the nine points, against
       0.0072 to 0.0213 % as drawn, so the row passes and the fault stays on ``signoff/pending`` as the expected
       miss. SG13G2: not built yet
   * - DR7
     - With the latch ring left out, the outer dvss ring still has a closed hole around every latch, so a check
       that looks for any closed ring passes.
     - medium
     - Every array declares its own ring by kind and nets in the placement, and the check fails an array whose
       innermost closed ring is not its own.
     - The placement files of ``dac3_core``, ``dac3_bias``, ``dac3_latches`` and ``dac3`` record each array's
       ring by kind, nets and devices, and the latch strip's ring as digital at dvdd and dvss
       (``tests/test_latches.py``, ``tests/test_top.py``). ``mudbrick check`` reads them (``doc/dac3.rst``, Own
       ring check). ``test_dr7_the_outer_dvss_ring_never_stands_in_for_the_latch_ring`` in
       ``tests/test_rules.py`` covers the case, and the fault latch_ring_removed runs in every ``signoff run``
       (caught: the latches of ``dac3`` have no closed dvdd ring, and their innermost
       closed ring is on dvss; ``doc/dac3.rst``, Planted faults). SG13G2: not built yet
   * - DR8
     - If the netlister writes a dummy's terminals from the routed nets, a dummy drawn onto outp is written onto
       outp too, and LVS matches.
     - medium
     - The netlister writes every dummy terminal from the dummy's role, on its rail.
     - ``tests/test_views.py`` (a dummy placed with its drain on outp is written on avss; every dummy of the
       compiled core is on its rail), and the fault dummy_on_output of ``signoff/dac3_sky130.toml``, which
       lvs catches on SKY130 (avss and outp shorted through the dummy's ties); SG13G2 not built yet
   * - DR9
     - The noise bench reads exactly 0 with outp held by an ideal source, and ``.noise i(Vload)`` aborts.
     - medium
     - The load current is sensed by a zero-volt source and a current-controlled voltage source of R_i.
     - not built yet (noise bench)
   * - DR10
     - A whole run of the full DAC does not fit 60 minutes of CI on two cores (about 220 CPU minutes, most of it
       the mismatch row).
     - high
     - The first whole run of a full-size DAC is timed under ``taskset -c 0,1`` and recorded; nothing is eased.
     - SKY130: the first whole run took 44 min 49 s on eight cores and 79 min 22 s under ``taskset -c 0,1``
       (``doc/dac3.rst``, Run time), and CI on a clean clone took 46 min 24 s on eight cores, so CI fits 60 minutes
       on eight cores and not on two. Two changes made the
       mismatch row cheap: the DC benches run on ``dac3_core`` with ``dac3_bias``, and they start from committed
       guesses that take Newton straight to the operating point. The fault source_w_cut still runs its 240 samples
       on one core, about 30 minutes. SG13G2: not built yet
   * - DR11
     - A minimum switch drops 0.03 to 0.045 V at the highest-current corner, more than the 0.02 V planned.
     - low
     - The switches stay at W 1 um, L 0.15 um on SKY130, and the drop is allowed past 0.03 V. The pMOS switch
       drops 0.055 V at ss and 0 C, but the pMOS side has 0.7 V between avdd and the highest output voltage, and
       the swing row holds with it. On SG13G2, whose pMOS side has 0.4 V, the 0.03 V budget stands and the switches
       are to be widened until the drop fits (not built yet).
     - ``doc/probes/switch_drop.py`` runs ``doc/probes/switch_drop.spice`` (3 uA, W 1 um, L 0.15 um) at ss,
       tt and ff at 0 C and 85 C, and its printed output is ``doc/probes/runs/switch_drop.txt``. pMOS 0.0553 V at
       ss and 0 C and 0.0236 V at ff and 85 C, nMOS 0.0108 V or less. At ss and 0 C the current over the channel
       conductance gives 0.0615 V and 0.0098 V, a second estimate within 12 %. swing_change on the extracted cells
       is at most 0.0213 %
   * - SR1
     - At code all +1 outp carries only the pMOS sources and outn only the nMOS sinks. A supply or ripple bench
       that reads one output reports the pMOS figure (0.5 %/V) while the sinks move by 3 %/V through a cascode
       out of saturation in the bias copy, and the differential output moves by 1.75 %/V against 1 %/V. A
       settling bench that reads one output misses a slow sink the same way.
     - high
     - The supply and ripple benches report the worst relative change of I(outp), I(outn) and
       I(outp) - I(outn); the settling bench takes the later of the two outputs.
     - SKY130: the supply and ripple benches print the three figures and report the worst, and the settling bench
       the later output (``tests/test_spec_benches.py``). The sink side sets supply_dc at every point (0.138 to
       0.346 %/V), where I(outp) alone would read 0.100 to 0.194 %/V, and the source side sets supply_1mhz (1.72
       to 2.65 %/V). SG13G2: not built yet
   * - DR12
     - The SKY130 source shape fails the swing row on SG13G2 when hot: a pMOS chain of ten needs about 0.35 V and
       leaves the cascode and switch about 50 mV at 0.8 V (0.515 % at tt and 85 C, 0.635 % at ff and 85 C). A
       sizing probe that checks saturation at 0 C only accepts it.
     - high
     - Each kit sets its own series and parallel counts; SG13G2 takes short pMOS chains, and the sizing probe
       checks saturation at 0 C and at 85 C on both kits.
     - SKY130: the swing_change row on the extracted cells at the nine points (``doc/dac3.rst``, Specification
       table), 0.0072 to 0.0213 % in the whole runs there. The 85 C check of the sizing probe is not built yet,
       and its 0 C check, rerun at 65f3585 at the present bias study's drain voltages, finds the pMOS 10 x 2
       2 mV out of saturation at ss and 0 C at 2 uA (``doc/sizing/README.md``). SG13G2: not built yet
   * - DR13
     - The start-up leaker's pull-up Msw has its gate at vcn, which on SG13G2 sits 0.4 to 0.65 V below avdd, so
       at ff and 85 C it conducts and the leakers draw from vbp (about 17 %/V of supply sensitivity, collapse at
       vcn 0.55 V).
     - high
     - The pull-up is not gated by a cascode reference: an always-on weak pull-up that the sense device
       overpowers by ten times once Iref flows, on both kits.
     - not built yet (the generator on both kits still gates Msw with vcn)
   * - DR14
     - The SKY130 sink shape misses the sizing aim on SG13G2: its units run in weak inversion at 2 uA, so 10 by 2
       gives 0.356 % at ss and 0 C against 0.35 %.
     - medium
     - Longer nMOS chains on SG13G2 (16 by 2 or 20 by 2).
     - not built yet (SG13G2)
