.. list-table:: Chosen sizes, 28.4 um2 of gate an element (8.7 um2 with the symmetric decoder)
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
     - 1.26
     - 0.84
     -
     -
     - the six switch-gate inverters
   * - nor
     - 0.42
     - 0.84
     - 4.5
     - 0.15
     - dppK, dpnK
   * - nand
     - 0.42
     - 0.42
     - 0.15
     - 2.5
     - dnnK, dnpK
   * - aoi_p
     - 0.42
     - 0.84
     - 4.5
     - 0.15
     - dpcK
   * - aoi_n
     - 0.42
     - 0.42
     - 0.15
     - 2.5
     - dncK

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
     - 0.551
     - 0.202
     - 0.676
     - 0.995
     - 1.003
     - 0.874
     - 2.000, 2.000
     - 0.921, 0.912
   * - tt, 27 C
     - 0.586
     - 0.216
     - 0.661
     - 1.001
     - 0.974
     - 0.877
     - 2.000, 2.000
     - 0.872, 0.895
   * - tt, 85 C
     - 0.664
     - 0.248
     - 0.632
     - 1.014
     - 0.943
     - 0.881
     - 2.000, 2.000
     - 0.763, 0.858
   * - ss, 0 C
     - 0.538
     - 0.168
     - 0.693
     - 1.035
     - 1.044
     - 0.857
     - 2.000, 2.000
     - 0.963, 0.943
   * - ss, 27 C
     - 0.573
     - 0.180
     - 0.679
     - 1.043
     - 1.008
     - 0.864
     - 2.000, 2.000
     - 0.918, 0.926
   * - ss, 85 C
     - 0.651
     - 0.210
     - 0.649
     - 1.060
     - 0.961
     - 0.872
     - 2.000, 2.000
     - 0.817, 0.887
   * - ff, 0 C
     - 0.564
     - 0.235
     - 0.659
     - 0.957
     - 0.970
     - 0.885
     - 2.000, 2.000
     - 0.874, 0.877
   * - ff, 27 C
     - 0.599
     - 0.249
     - 0.644
     - 0.961
     - 0.951
     - 0.886
     - 2.000, 2.000
     - 0.821, 0.860
   * - ff, 85 C
     - 0.677
     - 0.284
     - 0.614
     - 0.970
     - 0.932
     - 0.887
     - 2.000, 2.000
     - 0.702, 0.825
   * - sf, 27 C
     - 0.545
     - 0.159
     - 0.633
     - 0.960
     - 1.041
     - 0.887
     - 2.000, 2.000
     - 0.970, 0.832
   * - fs, 27 C
     - 0.627
     - 0.271
     - 0.690
     - 1.041
     - 0.942
     - 0.855
     - 2.000, 2.000
     - 0.767, 0.956

.. list-table:: Worst change at each corner, skewed decoder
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
     - 0.535
     - 0.123
     - 1.721
     - 1.779
     - 8
     - 20
     - 275, 487
     - 0.75 to 2.19
     - 168.8
   * - tt, 27 C
     - 0.397
     - 0.026
     - 1.769
     - 1.797
     - 9
     - 19
     - 275, 466
     - 0.76 to 2.16
     - 168.8
   * - tt, 85 C
     - 0.170
     - 0.001
     - 1.795
     - 1.796
     - 10
     - 16
     - 247, 420
     - 0.78 to 2.04
     - 168.7
   * - ss, 0 C
     - 0.712
     - 0.201
     - 1.558
     - 1.694
     - 48
     - 22
     - 175, 448
     - 0.94 to 2.80
     - 169.4
   * - ss, 27 C
     - 0.576
     - 0.100
     - 1.676
     - 1.750
     - 7
     - 21
     - 223, 429
     - 0.96 to 2.75
     - 169.4
   * - ss, 85 C
     - 0.321
     - 0.006
     - 1.768
     - 1.794
     - 9
     - 17
     - 210, 385
     - 0.98 to 2.64
     - 169.3
   * - ff, 0 C
     - 0.321
     - 0.023
     - 1.791
     - 1.797
     - 9
     - 16
     - 324, 519
     - 0.61 to 1.71
     - 168.3
   * - ff, 27 C
     - 0.234
     - 0.007
     - 1.790
     - 1.797
     - 11
     - 15
     - 314, 497
     - 0.64 to 1.67
     - 168.3
   * - ff, 85 C
     - 0.077
     - 0.001
     - 1.792
     - 1.796
     - 12
     - 14
     - 277, 451
     - 0.63 to 1.60
     - 168.3
   * - sf, 27 C
     - 0.479
     - 0.084
     - 1.437
     - 1.730
     - 7
     - 6
     - 200, 497
     - 0.79 to 2.48
     - 169.2
   * - fs, 27 C
     - 0.374
     - 0.040
     - 1.795
     - 1.798
     - 12
     - 25
     - 314, 428
     - 0.78 to 1.98
     - 168.6

.. list-table:: Every change at tt and 27 C, skewed decoder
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
     - 0.76
     - 1.799
     - 1.60
     - 5
     - 8
     - 168.3
   * - +1 to -1
     - 0.044
     - 1.89
     - 1.796
     - 1.96
     - 9
     - 19
     - 168.6
   * - -1 to 0
     - 0.013
     - 2.14
     - 1.798
     - 1.73
     - 8
     - 11
     - 168.8
   * - 0 to +1
     - 0.000
     - 0.76
     - 1.800
     - 1.61
     - 5
     - 8
     - 168.3
   * - +1 to 0
     - 0.000
     - 0.94
     - 1.779
     - 1.75
     - 7
     - 10
     - 168.0
   * - 0 to -1
     - 0.000
     - 1.77
     - 1.800
     - 1.59
     - 6
     - 6
     - 168.5
   * - -1 to 0
     - 0.017
     - 2.16
     - 1.798
     - 1.72
     - 8
     - 11
     - 168.8
   * - 0 to -1
     - 0.000
     - 0.86
     - 1.804
     - 1.77
     - 5
     - 7
     - 168.5
   * - -1 to +1
     - 0.397
     - 2.00
     - 1.769
     - 1.77
     - 6
     - 6
     - 168.7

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
     - 1.424
     - 1.303
     - 0.000
     - -0.003
     - 185
     - 252
     - 98, 256
     - 0.37 to 0.77
     - 167.5
   * - tt, 27 C
     - 1.407
     - 1.296
     - -0.001
     - -0.003
     - 185
     - 251
     - 98, 235
     - 0.37 to 0.75
     - 167.4
   * - tt, 85 C
     - 1.357
     - 1.111
     - -0.002
     - -0.003
     - 178
     - 250
     - 79, 186
     - 0.39 to 0.73
     - 167.5
   * - ss, 0 C
     - 1.453
     - 1.310
     - 0.000
     - -0.002
     - 182
     - 267
     - 40, 204
     - 0.45 to 0.98
     - 167.7
   * - ss, 27 C
     - 1.443
     - 1.272
     - 0.000
     - -0.003
     - 190
     - 263
     - 40, 187
     - 0.46 to 0.96
     - 167.6
   * - ss, 85 C
     - 1.361
     - 1.244
     - -0.001
     - -0.002
     - 185
     - 262
     - 33, 141
     - 0.48 to 0.93
     - 167.6
   * - ff, 0 C
     - 1.348
     - 1.217
     - -0.002
     - -0.003
     - 172
     - 254
     - 161, 281
     - 0.30 to 0.60
     - 167.3
   * - ff, 27 C
     - 1.336
     - 1.127
     - -0.002
     - -0.003
     - 175
     - 254
     - 150, 259
     - 0.30 to 0.59
     - 167.3
   * - ff, 85 C
     - 1.288
     - 1.034
     - -0.004
     - -0.004
     - 165
     - 247
     - 124, 217
     - 0.32 to 0.58
     - 167.2
   * - sf, 27 C
     - 1.482
     - 1.186
     - 0.000
     - -0.002
     - 162
     - 325
     - 45, 179
     - 0.37 to 0.84
     - 167.5
   * - fs, 27 C
     - 1.344
     - 1.325
     - -0.002
     - -0.003
     - 210
     - 211
     - 115, 242
     - 0.40 to 0.70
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
     - 0.000
     - 0.38
     - -0.001
     - 0.37
     - 13
     - 249
     - 167.4
   * - +1 to -1
     - 1.302
     - 0.65
     - 0.000
     - 0.42
     - 175
     - 245
     - 167.4
   * - -1 to 0
     - 1.276
     - 0.75
     - 1.316
     - 0.74
     - 183
     - 105
     - 167.3
   * - 0 to +1
     - 0.000
     - 0.38
     - -0.001
     - 0.37
     - 13
     - 249
     - 167.4
   * - +1 to 0
     - -0.005
     - 0.44
     - -0.001
     - 0.41
     - 13
     - 251
     - 167.1
   * - 0 to -1
     - 1.171
     - 0.67
     - 1.463
     - 0.70
     - 171
     - 94
     - 167.4
   * - -1 to 0
     - 1.272
     - 0.75
     - 1.304
     - 0.75
     - 185
     - 107
     - 167.3
   * - 0 to -1
     - 0.000
     - 0.38
     - 0.000
     - 0.40
     - 13
     - 232
     - 167.4
   * - -1 to +1
     - 1.407
     - 0.71
     - 0.000
     - 0.39
     - 140
     - 249
     - 167.4
