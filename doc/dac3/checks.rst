.. Written by doc/dac3/checks.py from build/signoff/dac3_sky130, build/checks and build/checks_samples.

.. list-table::
   :header-rows: 1

   * - Check
     - Figure
     - Second value
     - Test
     - Result
   * - mismatch: unit_sigma_pct of one sample against the sigma of its 14 printed currents
     - 0.250266
     - 0.250266
     - 1.0000 in [0.9999, 1.0001]
     - passed
   * - mismatch: largest difference (%) of the 14 nominal currents, dac3_core with dac3_bias against dac3 through its latches
     - 2.02748e-08
     - 0
     - +2.03e-08 within 0.01
     - passed
   * - swing: change_pct of element 0, p side, against its output conductance times 0.4 V
     - 0.0117514
     - 0.00991386
     - 1.1853 in [0.75, 1.33]
     - passed
   * - swing: change_pct of element 0, n side, against its output conductance times 0.4 V
     - 0.00668618
     - 0.0074475
     - 0.8978 in [0.75, 1.33]
     - passed
   * - supply: p_pct_per_v against the small-signal supply gain at 1 Hz
     - 0.12288
     - 0.118745
     - 1.0348 in [0.8, 1.25]
     - passed
   * - supply: n_pct_per_v against the small-signal supply gain at 1 Hz
     - 0.211467
     - 0.186134
     - 1.1361 in [0.8, 1.25]
     - passed
   * - supply: diff_pct_per_v against the small-signal supply gain at 1 Hz
     - 0.167017
     - 0.15232
     - 1.0965 in [0.8, 1.25]
     - passed
   * - ripple: p_pct_per_v, clk running, against the small-signal gain at 1 MHz, clk stopped
     - 1.97282
     - 1.97098
     - 1.0009 in [0.8, 1.25]
     - passed
   * - ripple: n_pct_per_v, clk running, against the small-signal gain at 1 MHz, clk stopped
     - 1.17081
     - 1.16652
     - 1.0037 in [0.8, 1.25]
     - passed
   * - ripple: diff_pct_per_v, clk running, against the small-signal gain at 1 MHz, clk stopped
     - 1.30872
     - 1.30614
     - 1.0020 in [0.8, 1.25]
     - passed
   * - settling: p0_ns against the trace
     - 4.5088
     - 4.50882
     - -1.81e-05 within 0.5
     - passed
   * - settling: n0_ns against the trace
     - 3.3532
     - 3.35308
     - +0.000122 within 0.5
     - passed
   * - settling: p1_ns against the trace
     - 4.574
     - 4.57355
     - +0.000449 within 0.5
     - passed
   * - settling: n1_ns against the trace
     - 5.493
     - 5.49279
     - +0.00021 within 0.5
     - passed
   * - settling: p2_ns against the trace
     - 4.528
     - 4.5283
     - -0.000296 within 0.5
     - passed
   * - settling: n2_ns against the trace
     - 4.493
     - 4.4929
     - +0.0001 within 0.5
     - passed
   * - settling: p3_ns against the trace
     - 4.26
     - 4.25951
     - +0.000487 within 0.5
     - passed
   * - settling: n3_ns against the trace
     - 4.47
     - 4.47042
     - -0.000419 within 0.5
     - passed
   * - settling: p4_ns against the trace
     - 4.307
     - 4.30739
     - -0.00039 within 0.5
     - passed
   * - settling: n4_ns against the trace
     - 3.62
     - 3.61984
     - +0.000163 within 0.5
     - passed
   * - settling: p5_ns against the trace
     - 4.498
     - 4.49667
     - +0.00133 within 0.5
     - passed
   * - settling: n5_ns against the trace
     - 1.983
     - 1.98349
     - -0.000495 within 0.5
     - passed
   * - settling: p6_ns against the trace
     - 4.553
     - 4.55412
     - -0.00112 within 0.5
     - passed
   * - settling: n6_ns against the trace
     - 4.204
     - 4.20489
     - -0.000885 within 0.5
     - passed
   * - static: idd_ua against the generator and seven source units of the bias bench (dac_ua)
     - 33.5201
     - 33.5026
     - 1.0005 in [0.97, 1.03]
     - passed
   * - static: ifs_ua against the full-scale current of the supply bench (ip_ua)
     - 13.8102
     - 13.8102
     - 1.0000 in [0.995, 1.005]
     - passed
