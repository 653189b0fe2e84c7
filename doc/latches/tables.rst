.. list-table:: Chosen sizes, 10.4 um2 of gate an element (9.1 um2 with the symmetric decoder)
   :header-rows: 1

   * - Entry
     - wn (um)
     - wp (um)
     - ln (um)
     - lp (um)
     - used as
   * - latch
     - 0.42
     - 0.42
     -
     -
     - every device of both latches
   * - driver
     - 0.84
     - 1.68
     -
     -
     - the six switch-gate inverters
   * - select
     - 0.42
     - 0.42
     - 0.15
     - 0.15
     - xK = p XNOR n and xbK = p XOR n
   * - hold_p
     - 0.84
     - 0.42
     - 0.15
     - 0.15
     - hppK, hpnK (AOI22), hpcK (AOI21)
   * - hold_n
     - 0.42
     - 1.26
     - 0.15
     - 0.15
     - hnnK, hnpK (OAI22), hncK (OAI21)
   * - buffer
     - 0.42
     - 0.42
     -
     -
     - the six inverters from hold gate to driver

.. list-table:: Operating point with the bias found by the search
   :header-rows: 1

   * - Corner
     - vbp (V)
     - vcp (V)
     - vbn (V)
     - vcn (V)
     - pcas (V)
     - ncas (V)
     - source, sink (uA)
     - switch Vth p, n (V)
   * - tt, 0 C
     - 0.355
     - 0.149
     - 0.784
     - 0.979
     - 1.003
     - 0.874
     - 2.000, 2.000
     - 0.921, 0.912
   * - tt, 27 C
     - 0.379
     - 0.160
     - 0.777
     - 0.984
     - 0.974
     - 0.877
     - 2.000, 2.000
     - 0.872, 0.895
   * - tt, 85 C
     - 0.434
     - 0.186
     - 0.764
     - 0.995
     - 0.943
     - 0.881
     - 2.000, 2.000
     - 0.763, 0.858
   * - ss, 0 C
     - 0.340
     - 0.138
     - 0.802
     - 1.003
     - 1.044
     - 0.857
     - 2.000, 2.000
     - 0.963, 0.943
   * - ss, 27 C
     - 0.365
     - 0.148
     - 0.795
     - 1.008
     - 1.008
     - 0.864
     - 2.000, 2.000
     - 0.918, 0.926
   * - ss, 85 C
     - 0.419
     - 0.173
     - 0.782
     - 1.020
     - 0.961
     - 0.872
     - 2.000, 2.000
     - 0.817, 0.887
   * - ff, 0 C
     - 0.369
     - 0.162
     - 0.766
     - 0.955
     - 0.970
     - 0.885
     - 2.000, 2.000
     - 0.874, 0.877
   * - ff, 27 C
     - 0.394
     - 0.173
     - 0.759
     - 0.959
     - 0.951
     - 0.886
     - 2.000, 2.000
     - 0.821, 0.860
   * - ff, 85 C
     - 0.449
     - 0.201
     - 0.746
     - 0.969
     - 0.932
     - 0.887
     - 2.000, 2.000
     - 0.702, 0.825
   * - sf, 27 C
     - 0.337
     - 0.134
     - 0.748
     - 0.952
     - 1.041
     - 0.887
     - 2.000, 2.000
     - 0.970, 0.832
   * - fs, 27 C
     - 0.421
     - 0.192
     - 0.806
     - 1.015
     - 0.942
     - 0.855
     - 2.000, 2.000
     - 0.767, 0.956

.. list-table:: Worst change at each corner, interlocked decoder
   :header-rows: 1

   * - Corner
     - pMOS crossing, highest (V)
     - lowest pMOS gate, highest (V)
     - nMOS crossing, lowest (V)
     - highest nMOS gate, lowest (V)
     - pcas rise (mV)
     - ncas fall (mV)
     - cascode margin p, n (mV)
     - crossing delays (ns)
     - outputs after clk rises (ns)
   * - tt, 0 C
     - 0.000
     - 0.002
     - 1.745
     - 1.752
     - 15
     - 30
     - 223, 490
     - 0.50 to 0.85
     - 167.5
   * - tt, 27 C
     - 0.000
     - 0.003
     - 1.743
     - 1.767
     - 17
     - 29
     - 219, 470
     - 0.50 to 0.86
     - 167.4
   * - tt, 85 C
     - 0.005
     - 0.003
     - 1.744
     - 1.762
     - 24
     - 26
     - 182, 426
     - 0.50 to 0.87
     - 167.4
   * - ss, 0 C
     - 0.000
     - 0.002
     - 1.760
     - 1.786
     - 13
     - 30
     - 185, 468
     - 0.63 to 1.08
     - 167.7
   * - ss, 27 C
     - 0.001
     - 0.002
     - 1.771
     - 1.786
     - 14
     - 29
     - 190, 450
     - 0.64 to 1.07
     - 167.7
   * - ss, 85 C
     - 0.003
     - 0.003
     - 1.772
     - 1.787
     - 18
     - 26
     - 169, 410
     - 0.64 to 1.08
     - 167.7
   * - ff, 0 C
     - 0.000
     - 0.003
     - 1.718
     - 1.737
     - 19
     - 30
     - 254, 507
     - 0.42 to 0.68
     - 167.3
   * - ff, 27 C
     - 0.000
     - 0.003
     - 1.719
     - 1.740
     - 22
     - 28
     - 240, 486
     - 0.42 to 0.68
     - 167.3
   * - ff, 85 C
     - 0.034
     - 0.005
     - 1.722
     - 1.750
     - 29
     - 26
     - 191, 439
     - 0.42 to 0.69
     - 167.3
   * - sf, 27 C
     - 0.000
     - 0.003
     - 1.719
     - 1.759
     - 12
     - 23
     - 174, 488
     - 0.51 to 0.93
     - 167.5
   * - fs, 27 C
     - 0.000
     - 0.003
     - 1.760
     - 1.777
     - 26
     - 31
     - 234, 443
     - 0.51 to 0.83
     - 167.4

.. list-table:: Every change at tt and 27 C, interlocked decoder
   :header-rows: 1

   * - Change
     - pMOS crossing (V)
     - after clk falls (ns)
     - nMOS crossing (V)
     - after clk falls (ns)
     - pcas rise (mV)
     - ncas fall (mV)
     - outputs after clk rises (ns)
   * - 0 to +1
     - -0.008
     - 0.66
     - 1.778
     - 0.55
     - 15
     - 29
     - 167.3
   * - +1 to -1
     - -0.004
     - 0.66
     - 1.763
     - 0.75
     - 16
     - 26
     - 167.4
   * - -1 to 0
     - 0.000
     - 0.85
     - 1.743
     - 0.66
     - 17
     - 24
     - 167.2
   * - 0 to +1
     - -0.008
     - 0.66
     - 1.779
     - 0.54
     - 15
     - 29
     - 167.3
   * - +1 to 0
     - 0.000
     - 0.62
     - 1.752
     - 0.69
     - 17
     - 25
     - 167.2
   * - 0 to -1
     - 0.000
     - 0.61
     - 1.764
     - 0.73
     - 15
     - 28
     - 167.4
   * - -1 to 0
     - 0.000
     - 0.86
     - 1.760
     - 0.66
     - 17
     - 23
     - 167.2
   * - 0 to -1
     - 0.000
     - 0.62
     - 1.756
     - 0.50
     - 16
     - 28
     - 167.2
   * - -1 to +1
     - -0.007
     - 0.65
     - 1.766
     - 0.77
     - 14
     - 28
     - 167.4

.. list-table:: Worst change at each corner, provisional decoder
   :header-rows: 1

   * - Corner
     - pMOS crossing, highest (V)
     - lowest pMOS gate, highest (V)
     - nMOS crossing, lowest (V)
     - highest nMOS gate, lowest (V)
     - pcas rise (mV)
     - ncas fall (mV)
     - cascode margin p, n (mV)
     - crossing delays (ns)
     - outputs after clk rises (ns)
   * - tt, 0 C
     - 1.499
     - 1.362
     - 0.695
     - 0.895
     - 214
     - 94
     - 24, 426
     - 0.55 to 1.15
     - 167.5
   * - tt, 27 C
     - 1.466
     - 1.333
     - 0.757
     - 0.966
     - 211
     - 95
     - 25, 404
     - 0.56 to 1.12
     - 167.5
   * - tt, 85 C
     - 1.415
     - 1.161
     - 0.864
     - 0.905
     - 190
     - 86
     - 14, 366
     - 0.57 to 1.08
     - 167.5
   * - ss, 0 C
     - 1.545
     - 1.513
     - 0.708
     - 0.876
     - 218
     - 100
     - -23, 398
     - 0.70 to 1.45
     - 167.8
   * - ss, 27 C
     - 1.543
     - 1.437
     - 0.773
     - 0.849
     - 219
     - 91
     - -17, 388
     - 0.71 to 1.45
     - 167.8
   * - ss, 85 C
     - 1.482
     - 1.354
     - 0.876
     - 1.064
     - 208
     - 87
     - -23, 348
     - 0.73 to 1.41
     - 167.7
   * - ff, 0 C
     - 1.393
     - 1.259
     - 0.747
     - 0.967
     - 201
     - 90
     - 72, 447
     - 0.45 to 0.89
     - 167.4
   * - ff, 27 C
     - 1.355
     - 1.239
     - 0.797
     - 1.031
     - 197
     - 88
     - 64, 426
     - 0.45 to 0.87
     - 167.4
   * - ff, 85 C
     - 1.305
     - 1.115
     - 0.867
     - 0.880
     - 172
     - 84
     - 48, 380
     - 0.46 to 0.84
     - 167.4
   * - sf, 27 C
     - 1.444
     - 1.293
     - 0.401
     - 0.646
     - 183
     - 130
     - 2, 380
     - 0.58 to 1.16
     - 167.6
   * - fs, 27 C
     - 1.518
     - 1.413
     - 1.031
     - 1.118
     - 246
     - 68
     - 12, 407
     - 0.57 to 1.13
     - 167.5

.. list-table:: Every change at tt and 27 C, provisional decoder
   :header-rows: 1

   * - Change
     - pMOS crossing (V)
     - after clk falls (ns)
     - nMOS crossing (V)
     - after clk falls (ns)
     - pcas rise (mV)
     - ncas fall (mV)
     - outputs after clk rises (ns)
   * - 0 to +1
     - 0.000
     - 0.61
     - 1.522
     - 0.68
     - 11
     - 38
     - 167.4
   * - +1 to -1
     - 1.352
     - 0.68
     - 1.117
     - 0.64
     - 203
     - 95
     - 167.5
   * - -1 to 0
     - 1.357
     - 0.77
     - 1.790
     - 0.90
     - 211
     - 16
     - 167.3
   * - 0 to +1
     - 0.000
     - 0.61
     - 1.566
     - 0.69
     - 11
     - 32
     - 167.4
   * - +1 to 0
     - 0.197
     - 0.56
     - 1.195
     - 0.64
     - 20
     - 89
     - 167.4
   * - 0 to -1
     - 0.933
     - 0.75
     - 1.800
     - 1.12
     - 153
     - 12
     - 167.5
   * - -1 to 0
     - 1.362
     - 0.79
     - 1.790
     - 0.91
     - 210
     - 17
     - 167.3
   * - 0 to -1
     - 0.013
     - 0.58
     - 1.732
     - 0.81
     - 11
     - 11
     - 167.4
   * - -1 to +1
     - 1.466
     - 0.73
     - 0.757
     - 0.59
     - 112
     - 60
     - 167.5

.. list-table:: Worst change at each corner, symmetric decoder
   :header-rows: 1

   * - Corner
     - pMOS crossing, highest (V)
     - lowest pMOS gate, highest (V)
     - nMOS crossing, lowest (V)
     - highest nMOS gate, lowest (V)
     - pcas rise (mV)
     - ncas fall (mV)
     - cascode margin p, n (mV)
     - crossing delays (ns)
     - outputs after clk rises (ns)
   * - tt, 0 C
     - 1.763
     - 1.683
     - -0.011
     - -0.006
     - 203
     - 237
     - 34, 284
     - 0.43 to 0.75
     - 167.4
   * - tt, 27 C
     - 1.752
     - 1.669
     - -0.010
     - -0.006
     - 204
     - 237
     - 32, 262
     - 0.44 to 0.74
     - 167.4
   * - tt, 85 C
     - 1.729
     - 1.619
     - -0.009
     - -0.006
     - 190
     - 236
     - 15, 216
     - 0.46 to 0.71
     - 167.4
   * - ss, 0 C
     - 1.789
     - 1.732
     - -0.004
     - -0.005
     - 196
     - 248
     - 0, 250
     - 0.52 to 0.95
     - 167.6
   * - ss, 27 C
     - 1.756
     - 1.716
     - -0.007
     - -0.005
     - 205
     - 244
     - -3, 236
     - 0.55 to 0.94
     - 167.6
   * - ss, 85 C
     - 1.745
     - 1.696
     - -0.010
     - -0.006
     - 193
     - 236
     - -8, 200
     - 0.58 to 0.91
     - 167.6
   * - ff, 0 C
     - 1.705
     - 1.672
     - -0.011
     - -0.007
     - 207
     - 245
     - 65, 292
     - 0.36 to 0.59
     - 167.3
   * - ff, 27 C
     - 1.704
     - 1.617
     - -0.005
     - -0.007
     - 203
     - 243
     - 58, 271
     - 0.36 to 0.58
     - 167.3
   * - ff, 85 C
     - 1.664
     - 1.544
     - -0.002
     - 0.001
     - 186
     - 235
     - 33, 230
     - 0.37 to 0.57
     - 167.2
   * - sf, 27 C
     - 1.772
     - 1.633
     - -0.002
     - -0.004
     - 176
     - 305
     - 9, 206
     - 0.43 to 0.83
     - 167.5
   * - fs, 27 C
     - 1.711
     - 1.654
     - -0.008
     - -0.007
     - 229
     - 199
     - 29, 276
     - 0.46 to 0.69
     - 167.4

.. list-table:: Every change at tt and 27 C, symmetric decoder
   :header-rows: 1

   * - Change
     - pMOS crossing (V)
     - after clk falls (ns)
     - nMOS crossing (V)
     - after clk falls (ns)
     - pcas rise (mV)
     - ncas fall (mV)
     - outputs after clk rises (ns)
   * - 0 to +1
     - -0.002
     - 0.44
     - -0.010
     - 0.44
     - 17
     - 222
     - 167.3
   * - +1 to -1
     - 1.697
     - 0.63
     - -0.009
     - 0.50
     - 194
     - 229
     - 167.3
   * - -1 to 0
     - 1.665
     - 0.74
     - 1.704
     - 0.73
     - 204
     - 26
     - 167.3
   * - 0 to +1
     - -0.002
     - 0.44
     - -0.010
     - 0.44
     - 17
     - 222
     - 167.3
   * - +1 to 0
     - 0.003
     - 0.49
     - -0.007
     - 0.48
     - 15
     - 235
     - 167.1
   * - 0 to -1
     - 1.643
     - 0.66
     - 1.751
     - 0.67
     - 194
     - 27
     - 167.4
   * - -1 to 0
     - 1.658
     - 0.74
     - 1.698
     - 0.73
     - 204
     - 26
     - 167.3
   * - 0 to -1
     - -0.007
     - 0.47
     - -0.005
     - 0.46
     - 17
     - 218
     - 167.3
   * - -1 to +1
     - 1.752
     - 0.69
     - -0.003
     - 0.45
     - 174
     - 237
     - 167.4
