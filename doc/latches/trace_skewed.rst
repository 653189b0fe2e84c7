.. list-table:: The +1 to -1 change at skewed tt 27 C, skewed decoder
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
     - 1.797
     - 1.800
     - 0.974
     - 1.800
     - 0.000
     - 0.000
     - 0.877
   * - 0.25
     - 0.000
     - 1.796
     - 1.799
     - 0.974
     - 1.800
     - 0.000
     - 0.000
     - 0.877
   * - 0.38
     - 0.000
     - 1.798
     - 1.799
     - 0.974
     - 1.799
     - 0.000
     - 0.000
     - 0.877
   * - 0.50
     - 0.000
     - 1.799
     - 1.803
     - 0.975
     - 1.798
     - 0.000
     - 0.000
     - 0.877
   * - 0.62
     - 0.000
     - 1.800
     - 1.806
     - 0.975
     - 1.798
     - 0.000
     - 0.000
     - 0.877
   * - 0.75
     - 0.000
     - 1.801
     - 1.808
     - 0.975
     - 1.799
     - 0.000
     - 0.000
     - 0.877
   * - 0.88
     - 0.000
     - 1.801
     - 1.805
     - 0.975
     - 1.800
     - 0.000
     - 0.000
     - 0.877
   * - 1.00
     - 0.000
     - 1.800
     - 1.801
     - 0.974
     - 1.801
     - 0.000
     - 0.000
     - 0.877
   * - 1.13
     - 0.000
     - 1.799
     - 1.797
     - 0.974
     - 1.802
     - 0.000
     - -0.001
     - 0.878
   * - 1.25
     - 0.000
     - 1.799
     - 1.795
     - 0.974
     - 1.802
     - -0.003
     - -0.002
     - 0.878
   * - 1.38
     - 0.000
     - 1.799
     - 1.796
     - 0.974
     - 1.802
     - 0.107
     - 0.002
     - 0.880
   * - 1.50
     - -0.001
     - 1.801
     - 1.797
     - 0.974
     - 1.802
     - 0.684
     - 0.004
     - 0.890
   * - 1.62
     - -0.002
     - 1.806
     - 1.799
     - 0.974
     - 1.803
     - 1.361
     - 0.002
     - 0.893
   * - 1.75
     - -0.002
     - 1.631
     - 1.800
     - 0.971
     - 1.803
     - 1.695
     - 0.001
     - 0.890
   * - 1.88
     - 0.032
     - 0.095
     - 1.801
     - 0.943
     - 1.808
     - 1.784
     - 0.000
     - 0.888
   * - 2.00
     - 0.258
     - -0.001
     - 1.802
     - 0.971
     - 1.756
     - 1.797
     - 0.000
     - 0.883
   * - 2.12
     - 0.644
     - 0.000
     - 1.802
     - 0.982
     - 1.183
     - 1.799
     - 0.000
     - 0.864
   * - 2.25
     - 1.081
     - 0.000
     - 1.802
     - 0.982
     - 0.266
     - 1.800
     - 0.000
     - 0.860
   * - 2.38
     - 1.482
     - 0.000
     - 1.801
     - 0.980
     - -0.009
     - 1.800
     - 0.000
     - 0.875
   * - 2.50
     - 1.698
     - 0.000
     - 1.800
     - 0.978
     - 0.000
     - 1.800
     - 0.000
     - 0.878
   * - 2.63
     - 1.780
     - 0.000
     - 1.800
     - 0.976
     - 0.001
     - 1.800
     - 0.000
     - 0.878
   * - 2.75
     - 1.801
     - 0.000
     - 1.799
     - 0.975
     - 0.001
     - 1.800
     - 0.000
     - 0.877
   * - 2.88
     - 1.812
     - 0.000
     - 1.799
     - 0.974
     - 0.000
     - 1.800
     - 0.000
     - 0.877
   * - 3.00
     - 1.809
     - 0.000
     - 1.799
     - 0.974
     - 0.000
     - 1.800
     - 0.000
     - 0.877
