.. list-table:: The +1 to -1 change at symmetric tt 27 C, symmetric decoder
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
     - 1.801
     - 1.809
     - 0.975
     - 1.755
     - 0.000
     - 0.000
     - 0.871
   * - 0.38
     - -0.003
     - 1.800
     - 1.657
     - 0.971
     - 0.136
     - 0.000
     - 0.000
     - 0.714
   * - 0.50
     - 0.284
     - 1.800
     - 1.238
     - 1.021
     - -0.002
     - -0.004
     - -0.003
     - 0.653
   * - 0.62
     - 1.168
     - 1.596
     - 1.587
     - 1.134
     - 0.000
     - 0.627
     - 0.002
     - 0.635
   * - 0.75
     - 1.640
     - 0.006
     - 1.756
     - 1.060
     - 0.000
     - 1.394
     - 0.000
     - 0.636
   * - 0.88
     - 1.768
     - 0.000
     - 1.792
     - 0.989
     - 0.000
     - 1.705
     - 0.000
     - 0.770
   * - 1.00
     - 1.797
     - 0.000
     - 1.799
     - 0.975
     - 0.000
     - 1.788
     - 0.000
     - 0.857
   * - 1.13
     - 1.806
     - 0.000
     - 1.802
     - 0.971
     - 0.000
     - 1.814
     - 0.000
     - 0.886
   * - 1.25
     - 1.804
     - 0.000
     - 1.801
     - 0.972
     - 0.000
     - 1.812
     - 0.000
     - 0.885
   * - 1.38
     - 1.803
     - 0.000
     - 1.801
     - 0.973
     - 0.000
     - 1.808
     - 0.000
     - 0.883
   * - 1.50
     - 1.801
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.804
     - 0.000
     - 0.880
   * - 1.62
     - 1.801
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.802
     - 0.000
     - 0.878
   * - 1.75
     - 1.800
     - 0.000
     - 1.800
     - 0.974
     - 0.000
     - 1.801
     - 0.000
     - 0.878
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
     - 0.975
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 2.12
     - 1.800
     - 0.000
     - 1.800
     - 0.975
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 2.25
     - 1.800
     - 0.000
     - 1.800
     - 0.975
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 2.38
     - 1.800
     - 0.000
     - 1.800
     - 0.975
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 2.50
     - 1.800
     - 0.000
     - 1.800
     - 0.975
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 2.63
     - 1.800
     - 0.000
     - 1.800
     - 0.975
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 2.75
     - 1.800
     - 0.000
     - 1.800
     - 0.975
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 2.88
     - 1.800
     - 0.000
     - 1.800
     - 0.975
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 3.00
     - 1.800
     - 0.000
     - 1.800
     - 0.975
     - 0.000
     - 1.800
     - 0.000
     - 0.877
