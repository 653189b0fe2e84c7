.. list-table:: The +1 to -1 change at tt, 27 C, symmetric decoder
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
     - 1.786
     - 0.000
     - 0.000
     - 0.874
   * - 0.38
     - -0.003
     - 1.800
     - 1.774
     - 0.973
     - 0.609
     - 0.000
     - 0.000
     - 0.744
   * - 0.50
     - 0.539
     - 1.800
     - 1.663
     - 1.051
     - -0.009
     - -0.004
     - -0.004
     - 0.656
   * - 0.62
     - 1.665
     - 1.728
     - 1.783
     - 1.158
     - 0.000
     - 1.108
     - 0.003
     - 0.667
   * - 0.75
     - 1.803
     - 0.240
     - 1.801
     - 1.153
     - 0.000
     - 1.763
     - 0.001
     - 0.810
   * - 0.88
     - 1.800
     - -0.007
     - 1.800
     - 1.004
     - 0.000
     - 1.801
     - 0.000
     - 0.875
   * - 1.00
     - 1.800
     - 0.000
     - 1.800
     - 0.977
     - 0.000
     - 1.800
     - 0.000
     - 0.878
   * - 1.13
     - 1.800
     - 0.000
     - 1.800
     - 0.971
     - 0.000
     - 1.800
     - 0.000
     - 0.878
   * - 1.25
     - 1.800
     - 0.000
     - 1.800
     - 0.971
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 1.38
     - 1.800
     - 0.000
     - 1.800
     - 0.972
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 1.50
     - 1.800
     - 0.000
     - 1.800
     - 0.972
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 1.62
     - 1.800
     - 0.000
     - 1.800
     - 0.973
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 1.75
     - 1.800
     - 0.000
     - 1.800
     - 0.973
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
