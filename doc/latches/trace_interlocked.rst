.. list-table:: The +1 to -1 change at tt, 27 C, interlocked decoder
   :header-rows: 1

   * - after clk falls (ns)
     - swpp (V)
     - swpn (V)
     - swpc (V)
     - pcas (V)
     - swnn (V)
     - swnp (V)
     - swnc (V)
     - ncas (V)
   * - 0.00
     - 0.000
     - 1.800
     - 1.800
     - 0.974
     - 1.800
     - 0.000
     - 0.000
     - 0.877
   * - 0.12
     - 0.000
     - 1.800
     - 1.800
     - 0.974
     - 1.800
     - 0.000
     - 0.000
     - 0.877
   * - 0.25
     - 0.000
     - 1.800
     - 1.800
     - 0.974
     - 1.800
     - -0.001
     - 0.000
     - 0.877
   * - 0.38
     - -0.005
     - 1.800
     - 1.799
     - 0.973
     - 1.803
     - -0.001
     - 0.001
     - 0.878
   * - 0.50
     - -0.001
     - 1.232
     - 1.799
     - 0.965
     - 1.807
     - 0.119
     - 0.009
     - 0.883
   * - 0.62
     - -0.002
     - 0.040
     - 1.800
     - 0.936
     - 1.801
     - 1.328
     - -0.006
     - 0.903
   * - 0.75
     - 0.683
     - 0.000
     - 1.801
     - 0.984
     - 1.759
     - 1.764
     - -0.004
     - 0.887
   * - 0.88
     - 1.670
     - 0.001
     - 1.800
     - 0.987
     - 0.384
     - 1.803
     - 0.000
     - 0.851
   * - 1.00
     - 1.798
     - 0.000
     - 1.800
     - 0.978
     - -0.007
     - 1.801
     - 0.000
     - 0.874
   * - 1.13
     - 1.802
     - 0.000
     - 1.800
     - 0.975
     - -0.001
     - 1.800
     - 0.000
     - 0.878
   * - 1.25
     - 1.801
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.800
     - 0.000
     - 0.878
   * - 1.38
     - 1.800
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 1.50
     - 1.800
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 1.62
     - 1.800
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 1.75
     - 1.800
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 1.88
     - 1.800
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 2.00
     - 1.800
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 2.12
     - 1.800
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 2.25
     - 1.800
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 2.38
     - 1.800
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 2.50
     - 1.800
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 2.63
     - 1.800
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 2.75
     - 1.800
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 2.88
     - 1.800
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 3.00
     - 1.800
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.800
     - 0.000
     - 0.877
