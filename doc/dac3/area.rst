.. Written by doc/dac3/area.py from the layout that mudbrick compile draws.

.. list-table::
   :header-rows: 1

   * - Part
     - Size (um)
     - Area (um2)
     - Share
   * - core, inside its n-well ring
     - 172.92 x 74.11
     - 12,814
     - 50.7 %
   * - core, its n-well ring
     - 175.78 x 76.97
     - 715
     - 2.8 %
   * - bias generator, inside its n-well ring
     - 131.18 x 45.99
     - 6,033
     - 23.9 %
   * - bias generator, its n-well ring
     - 134.03 x 48.85
     - 515
     - 2.0 %
   * - latch strip, inside its n-well ring
     - 172.68 x 8.40
     - 1,451
     - 5.7 %
   * - latch strip, its n-well ring
     - 174.36 x 10.08
     - 307
     - 1.2 %
   * - p-tap ring at dvss, spacings and the room beside the bias generator
     - 
     - 3,432
     - 13.6 %
   * - dac3
     - 177.85 x 142.07
     - 25,267
     - 100.0 %
