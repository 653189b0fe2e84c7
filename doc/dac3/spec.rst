.. Written by doc/dac3/spec_table.py from the whole signoff run of commit f7e0db9 on 2026-12-20, under taskset -c 0,1.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Value
     - Limit
     - Margin
     - Met
   * - unit_mismatch
     - tt temp=0, mean of 40 samples
     - 0.2662 %
     - at most 0.5 %
     - 0.2338 % (46.8 %)
     - yes
   * - unit_mismatch
     - tt temp=85, mean of 40 samples
     - 0.2269 %
     - at most 0.5 %
     - 0.2731 % (54.6 %)
     - yes
   * - unit_mismatch
     - ss temp=0, mean of 40 samples
     - 0.2746 %
     - at most 0.5 %
     - 0.2254 % (45.1 %)
     - yes
   * - unit_mismatch
     - ss temp=85, mean of 40 samples
     - 0.2339 %
     - at most 0.5 %
     - 0.2661 % (53.2 %)
     - yes
   * - unit_mismatch
     - ff temp=0, mean of 40 samples
     - 0.255 %
     - at most 0.5 %
     - 0.245 % (49.0 %)
     - yes
   * - unit_mismatch
     - ff temp=85, mean of 40 samples
     - 0.2176 %
     - at most 0.5 %
     - 0.2824 % (56.5 %)
     - yes
   * - swing_change
     - tt temp=0
     - 0.009326 %
     - at most 0.5 %
     - 0.4907 % (98.1 %)
     - yes
   * - swing_change
     - tt temp=27
     - 0.01175 %
     - at most 0.5 %
     - 0.4882 % (97.6 %)
     - yes
   * - swing_change
     - tt temp=85
     - 0.01795 %
     - at most 0.5 %
     - 0.482 % (96.4 %)
     - yes
   * - swing_change
     - ss temp=0
     - 0.007237 %
     - at most 0.5 %
     - 0.4928 % (98.6 %)
     - yes
   * - swing_change
     - ss temp=27
     - 0.009466 %
     - at most 0.5 %
     - 0.4905 % (98.1 %)
     - yes
   * - swing_change
     - ss temp=85
     - 0.01525 %
     - at most 0.5 %
     - 0.4847 % (96.9 %)
     - yes
   * - swing_change
     - ff temp=0
     - 0.01203 %
     - at most 0.5 %
     - 0.488 % (97.6 %)
     - yes
   * - swing_change
     - ff temp=27
     - 0.01469 %
     - at most 0.5 %
     - 0.4853 % (97.1 %)
     - yes
   * - swing_change
     - ff temp=85
     - 0.02132 %
     - at most 0.5 %
     - 0.4787 % (95.7 %)
     - yes
   * - supply_dc
     - tt temp=0
     - 0.2312 %/V
     - at most 1 %/V
     - 0.7688 %/V (76.9 %)
     - yes
   * - supply_dc
     - tt temp=27
     - 0.2115 %/V
     - at most 1 %/V
     - 0.7885 %/V (78.9 %)
     - yes
   * - supply_dc
     - tt temp=85
     - 0.1735 %/V
     - at most 1 %/V
     - 0.8265 %/V (82.7 %)
     - yes
   * - supply_dc
     - ss temp=0
     - 0.1915 %/V
     - at most 1 %/V
     - 0.8085 %/V (80.8 %)
     - yes
   * - supply_dc
     - ss temp=27
     - 0.1716 %/V
     - at most 1 %/V
     - 0.8284 %/V (82.8 %)
     - yes
   * - supply_dc
     - ss temp=85
     - 0.1381 %/V
     - at most 1 %/V
     - 0.8619 %/V (86.2 %)
     - yes
   * - supply_dc
     - ff temp=0
     - 0.3457 %/V
     - at most 1 %/V
     - 0.6543 %/V (65.4 %)
     - yes
   * - supply_dc
     - ff temp=27
     - 0.3221 %/V
     - at most 1 %/V
     - 0.6779 %/V (67.8 %)
     - yes
   * - supply_dc
     - ff temp=85
     - 0.2646 %/V
     - at most 1 %/V
     - 0.7354 %/V (73.5 %)
     - yes
   * - supply_1mhz
     - tt temp=0
     - 1.878 %/V
     - at most 3 %/V
     - 1.122 %/V (37.4 %)
     - yes
   * - supply_1mhz
     - tt temp=27
     - 1.973 %/V
     - at most 3 %/V
     - 1.027 %/V (34.2 %)
     - yes
   * - supply_1mhz
     - tt temp=85
     - 2.251 %/V
     - at most 3 %/V
     - 0.749 %/V (25.0 %)
     - yes
   * - supply_1mhz
     - ss temp=0
     - 2.217 %/V
     - at most 3 %/V
     - 0.7834 %/V (26.1 %)
     - yes
   * - supply_1mhz
     - ss temp=27
     - 2.315 %/V
     - at most 3 %/V
     - 0.6847 %/V (22.8 %)
     - yes
   * - supply_1mhz
     - ss temp=85
     - 2.646 %/V
     - at most 3 %/V
     - 0.3542 %/V (11.8 %)
     - yes
   * - supply_1mhz
     - ff temp=0
     - 1.718 %/V
     - at most 3 %/V
     - 1.282 %/V (42.7 %)
     - yes
   * - supply_1mhz
     - ff temp=27
     - 1.737 %/V
     - at most 3 %/V
     - 1.263 %/V (42.1 %)
     - yes
   * - supply_1mhz
     - ff temp=85
     - 1.88 %/V
     - at most 3 %/V
     - 1.12 %/V (37.3 %)
     - yes
   * - settling
     - tt temp=0
     - 5.318 ns
     - at most 40 ns
     - 34.68 ns (86.7 %)
     - yes
   * - settling
     - tt temp=27
     - 5.493 ns
     - at most 40 ns
     - 34.51 ns (86.3 %)
     - yes
   * - settling
     - tt temp=85
     - 5.945 ns
     - at most 40 ns
     - 34.05 ns (85.1 %)
     - yes
   * - settling
     - ss temp=0
     - 6.038 ns
     - at most 40 ns
     - 33.96 ns (84.9 %)
     - yes
   * - settling
     - ss temp=27
     - 6.311 ns
     - at most 40 ns
     - 33.69 ns (84.2 %)
     - yes
   * - settling
     - ss temp=85
     - 6.798 ns
     - at most 40 ns
     - 33.2 ns (83.0 %)
     - yes
   * - settling
     - ff temp=0
     - 4.563 ns
     - at most 40 ns
     - 35.44 ns (88.6 %)
     - yes
   * - settling
     - ff temp=27
     - 4.723 ns
     - at most 40 ns
     - 35.28 ns (88.2 %)
     - yes
   * - settling
     - ff temp=85
     - 5.058 ns
     - at most 40 ns
     - 34.94 ns (87.4 %)
     - yes
   * - static_current
     - tt temp=0
     - 33.82 uA
     - at most 80 uA
     - 46.18 uA (57.7 %)
     - yes
   * - static_current
     - tt temp=27
     - 33.52 uA
     - at most 80 uA
     - 46.48 uA (58.1 %)
     - yes
   * - static_current
     - tt temp=85
     - 33.02 uA
     - at most 80 uA
     - 46.98 uA (58.7 %)
     - yes
   * - static_current
     - ss temp=0
     - 30.63 uA
     - at most 80 uA
     - 49.37 uA (61.7 %)
     - yes
   * - static_current
     - ss temp=27
     - 30.36 uA
     - at most 80 uA
     - 49.64 uA (62.0 %)
     - yes
   * - static_current
     - ss temp=85
     - 29.67 uA
     - at most 80 uA
     - 50.33 uA (62.9 %)
     - yes
   * - static_current
     - ff temp=0
     - 38.38 uA
     - at most 80 uA
     - 41.62 uA (52.0 %)
     - yes
   * - static_current
     - ff temp=27
     - 38.15 uA
     - at most 80 uA
     - 41.85 uA (52.3 %)
     - yes
   * - static_current
     - ff temp=85
     - 39.42 uA
     - at most 80 uA
     - 40.58 uA (50.7 %)
     - yes
   * - start_up
     - tt temp=0
     - 13.97 uA
     - at least 7 uA
     - 6.966 uA (99.5 %)
     - yes
   * - start_up
     - tt temp=27
     - 13.81 uA
     - at least 7 uA
     - 6.81 uA (97.3 %)
     - yes
   * - start_up
     - tt temp=85
     - 13.42 uA
     - at least 7 uA
     - 6.416 uA (91.7 %)
     - yes
   * - start_up
     - ss temp=0
     - 12.68 uA
     - at least 7 uA
     - 5.684 uA (81.2 %)
     - yes
   * - start_up
     - ss temp=27
     - 12.54 uA
     - at least 7 uA
     - 5.543 uA (79.2 %)
     - yes
   * - start_up
     - ss temp=85
     - 12.19 uA
     - at least 7 uA
     - 5.187 uA (74.1 %)
     - yes
   * - start_up
     - ff temp=0
     - 15.81 uA
     - at least 7 uA
     - 8.807 uA (125.8 %)
     - yes
   * - start_up
     - ff temp=27
     - 15.63 uA
     - at least 7 uA
     - 8.63 uA (123.3 %)
     - yes
   * - start_up
     - ff temp=85
     - 15.18 uA
     - at least 7 uA
     - 8.183 uA (116.9 %)
     - yes
   * - area
     - the bounding box of dac3
     - 2.302e+04 um2
     - at most 30000 um2
     - 6975 um2 (23.3 %)
     - yes
