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
     - 0.354
     - 0.238
     - 0.784
     - 0.980
     - 1.003
     - 0.874
     - 2.000, 2.000
     - 0.921, 0.912
   * - tt, 27 C
     - 0.378
     - 0.253
     - 0.777
     - 0.984
     - 0.974
     - 0.877
     - 2.000, 2.000
     - 0.872, 0.895
   * - tt, 85 C
     - 0.433
     - 0.291
     - 0.764
     - 0.996
     - 0.943
     - 0.881
     - 2.000, 2.000
     - 0.763, 0.858
   * - ss, 0 C
     - 0.340
     - 0.219
     - 0.802
     - 1.004
     - 1.044
     - 0.857
     - 2.000, 2.000
     - 0.963, 0.943
   * - ss, 27 C
     - 0.364
     - 0.234
     - 0.795
     - 1.009
     - 1.008
     - 0.864
     - 2.000, 2.000
     - 0.918, 0.926
   * - ss, 85 C
     - 0.418
     - 0.270
     - 0.782
     - 1.021
     - 0.961
     - 0.872
     - 2.000, 2.000
     - 0.817, 0.887
   * - ff, 0 C
     - 0.369
     - 0.257
     - 0.766
     - 0.956
     - 0.970
     - 0.885
     - 2.000, 2.000
     - 0.874, 0.877
   * - ff, 27 C
     - 0.393
     - 0.273
     - 0.759
     - 0.960
     - 0.951
     - 0.886
     - 2.000, 2.000
     - 0.821, 0.860
   * - ff, 85 C
     - 0.448
     - 0.311
     - 0.746
     - 0.970
     - 0.932
     - 0.887
     - 2.000, 2.000
     - 0.702, 0.825
   * - sf, 27 C
     - 0.336
     - 0.210
     - 0.748
     - 0.953
     - 1.041
     - 0.887
     - 2.000, 2.000
     - 0.970, 0.832
   * - fs, 27 C
     - 0.421
     - 0.298
     - 0.806
     - 1.016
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
     - 297, 489
     - 0.50 to 0.85
     - 167.5
   * - tt, 27 C
     - 0.000
     - 0.003
     - 1.743
     - 1.767
     - 18
     - 29
     - 297, 469
     - 0.50 to 0.86
     - 167.4
   * - tt, 85 C
     - 0.005
     - 0.003
     - 1.744
     - 1.762
     - 25
     - 26
     - 268, 425
     - 0.50 to 0.87
     - 167.4
   * - ss, 0 C
     - 0.000
     - 0.002
     - 1.760
     - 1.786
     - 13
     - 30
     - 252, 467
     - 0.63 to 1.08
     - 167.7
   * - ss, 27 C
     - 0.001
     - 0.002
     - 1.771
     - 1.786
     - 14
     - 29
     - 261, 449
     - 0.64 to 1.07
     - 167.7
   * - ss, 85 C
     - 0.003
     - 0.003
     - 1.772
     - 1.787
     - 19
     - 26
     - 249, 409
     - 0.64 to 1.08
     - 167.7
   * - ff, 0 C
     - 0.000
     - 0.003
     - 1.718
     - 1.737
     - 19
     - 30
     - 332, 506
     - 0.42 to 0.68
     - 167.3
   * - ff, 27 C
     - 0.000
     - 0.003
     - 1.719
     - 1.740
     - 22
     - 28
     - 322, 485
     - 0.42 to 0.68
     - 167.3
   * - ff, 85 C
     - 0.034
     - 0.005
     - 1.722
     - 1.750
     - 29
     - 26
     - 283, 438
     - 0.42 to 0.69
     - 167.3
   * - sf, 27 C
     - 0.000
     - 0.003
     - 1.719
     - 1.759
     - 13
     - 23
     - 237, 487
     - 0.51 to 0.93
     - 167.5
   * - fs, 27 C
     - 0.000
     - 0.003
     - 1.760
     - 1.777
     - 26
     - 31
     - 321, 443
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
     - 18
     - 24
     - 167.2
   * - 0 to +1
     - -0.008
     - 0.66
     - 1.779
     - 0.54
     - 16
     - 29
     - 167.3
   * - +1 to 0
     - 0.000
     - 0.62
     - 1.752
     - 0.69
     - 18
     - 25
     - 167.2
   * - 0 to -1
     - 0.000
     - 0.61
     - 1.764
     - 0.73
     - 16
     - 28
     - 167.4
   * - -1 to 0
     - 0.000
     - 0.86
     - 1.759
     - 0.66
     - 18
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
     - 15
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
     - 238
     - 94
     - 74, 426
     - 0.55 to 1.15
     - 167.5
   * - tt, 27 C
     - 1.466
     - 1.333
     - 0.757
     - 0.966
     - 235
     - 95
     - 79, 404
     - 0.56 to 1.12
     - 167.5
   * - tt, 85 C
     - 1.415
     - 1.162
     - 0.864
     - 0.905
     - 215
     - 86
     - 78, 365
     - 0.57 to 1.08
     - 167.5
   * - ss, 0 C
     - 1.545
     - 1.499
     - 0.708
     - 0.876
     - 258
     - 100
     - 6, 397
     - 0.70 to 1.45
     - 167.8
   * - ss, 27 C
     - 1.543
     - 1.437
     - 0.773
     - 0.849
     - 255
     - 91
     - 19, 387
     - 0.71 to 1.44
     - 167.8
   * - ss, 85 C
     - 1.482
     - 1.354
     - 0.876
     - 1.064
     - 249
     - 87
     - 19, 348
     - 0.73 to 1.41
     - 167.7
   * - ff, 0 C
     - 1.393
     - 1.259
     - 0.747
     - 0.967
     - 214
     - 90
     - 138, 446
     - 0.45 to 0.89
     - 167.4
   * - ff, 27 C
     - 1.355
     - 1.239
     - 0.797
     - 1.031
     - 211
     - 88
     - 134, 425
     - 0.45 to 0.87
     - 167.4
   * - ff, 85 C
     - 1.305
     - 1.114
     - 0.867
     - 0.880
     - 187
     - 84
     - 124, 379
     - 0.46 to 0.84
     - 167.4
   * - sf, 27 C
     - 1.444
     - 1.292
     - 0.401
     - 0.646
     - 209
     - 130
     - 40, 380
     - 0.58 to 1.16
     - 167.6
   * - fs, 27 C
     - 1.518
     - 1.413
     - 1.031
     - 1.118
     - 279
     - 68
     - 68, 406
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
     - 1.119
     - 0.64
     - 223
     - 95
     - 167.5
   * - -1 to 0
     - 1.357
     - 0.77
     - 1.790
     - 0.90
     - 235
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
     - 162
     - 12
     - 167.5
   * - -1 to 0
     - 1.362
     - 0.79
     - 1.790
     - 0.91
     - 232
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
     - 115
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
     - 225
     - 237
     - 87, 283
     - 0.43 to 0.75
     - 167.4
   * - tt, 27 C
     - 1.752
     - 1.670
     - -0.010
     - -0.006
     - 226
     - 237
     - 88, 261
     - 0.44 to 0.74
     - 167.4
   * - tt, 85 C
     - 1.729
     - 1.619
     - -0.009
     - -0.006
     - 215
     - 236
     - 77, 216
     - 0.46 to 0.71
     - 167.4
   * - ss, 0 C
     - 1.789
     - 1.732
     - -0.004
     - -0.005
     - 227
     - 248
     - 38, 249
     - 0.52 to 0.95
     - 167.6
   * - ss, 27 C
     - 1.756
     - 1.716
     - -0.007
     - -0.005
     - 237
     - 244
     - 37, 235
     - 0.55 to 0.94
     - 167.6
   * - ss, 85 C
     - 1.745
     - 1.695
     - -0.010
     - -0.006
     - 227
     - 236
     - 41, 199
     - 0.58 to 0.91
     - 167.6
   * - ff, 0 C
     - 1.705
     - 1.666
     - -0.011
     - -0.007
     - 222
     - 245
     - 130, 291
     - 0.36 to 0.59
     - 167.3
   * - ff, 27 C
     - 1.704
     - 1.616
     - -0.005
     - -0.007
     - 218
     - 243
     - 126, 270
     - 0.36 to 0.58
     - 167.3
   * - ff, 85 C
     - 1.664
     - 1.544
     - -0.002
     - 0.001
     - 208
     - 235
     - 104, 229
     - 0.37 to 0.57
     - 167.2
   * - sf, 27 C
     - 1.772
     - 1.634
     - -0.002
     - -0.004
     - 200
     - 305
     - 49, 206
     - 0.43 to 0.83
     - 167.5
   * - fs, 27 C
     - 1.711
     - 1.654
     - -0.008
     - -0.007
     - 256
     - 199
     - 92, 275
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
     - 212
     - 228
     - 167.3
   * - -1 to 0
     - 1.665
     - 0.74
     - 1.704
     - 0.73
     - 226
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
     - 212
     - 27
     - 167.4
   * - -1 to 0
     - 1.662
     - 0.74
     - 1.699
     - 0.73
     - 225
     - 27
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
     - 186
     - 237
     - 167.4
