.. Written by doc/dac3/area.py from the layout that mudbrick compile draws.

.. list-table::
   :header-rows: 1

   * - Part
     - Size (um)
     - Area (um2)
     - Share
   * - core, inside its n-well ring
     - 149.39 x 74.11
     - 11,071
     - 48.1 %
   * - core, its n-well ring
     - 152.25 x 76.97
     - 647
     - 2.8 %
   * - bias generator, inside its n-well ring
     - 136.05 x 45.99
     - 6,258
     - 27.2 %
   * - bias generator, its n-well ring
     - 138.91 x 48.85
     - 529
     - 2.3 %
   * - latch strip, inside its n-well ring
     - 149.15 x 15.53
     - 2,316
     - 10.1 %
   * - latch strip, its n-well ring
     - 150.83 x 17.21
     - 279
     - 1.2 %
   * - p-tap ring at dvss, spacings and the room beside the bias generator
     - 
     - 1,924
     - 8.4 %
   * - dac3
     - 154.32 x 149.20
     - 23,025
     - 100.0 %
