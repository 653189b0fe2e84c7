.. Written by doc/dac3/steps.py from doc/dac3/runs/steps_tt.txt.

.. list-table::
   :header-rows: 1

   * - Element
     - Delay after the latching edge (ns)
     - Step 0 to +1 of I(outp), I(outn) (uA)
     - Step +1 to -1 of I(outp), I(outn) (uA)
     - Step -1 to 0 of I(outp), I(outn) (uA)
     - pcasK rise (mV)
     - ncasK fall (mV)
     - Lowest pMOS gate, at its highest (V)
     - Highest nMOS gate, at its lowest (V)
   * - 0
     - 167.06 to 167.32
     - +1.973, -1.959
     - -3.932, +3.932
     - +1.959, -1.973
     - 36.1
     - 50.8
     - 0.005
     - 1.799
   * - 1
     - 167.06 to 167.32
     - +1.973, -1.959
     - -3.932, +3.932
     - +1.959, -1.973
     - 36.1
     - 50.8
     - 0.005
     - 1.799
   * - 2
     - 167.06 to 167.32
     - +1.973, -1.959
     - -3.932, +3.932
     - +1.959, -1.973
     - 36.1
     - 50.8
     - 0.005
     - 1.799
   * - 3
     - 167.06 to 167.32
     - +1.973, -1.959
     - -3.932, +3.932
     - +1.959, -1.973
     - 36.1
     - 50.8
     - 0.005
     - 1.799
   * - 4
     - 167.06 to 167.32
     - +1.973, -1.959
     - -3.932, +3.932
     - +1.959, -1.973
     - 36.1
     - 50.8
     - 0.005
     - 1.799
   * - 5
     - 167.06 to 167.32
     - +1.973, -1.959
     - -3.932, +3.932
     - +1.959, -1.973
     - 36.1
     - 50.8
     - 0.005
     - 1.799
   * - 6
     - 167.06 to 167.32
     - +1.973, -1.959
     - -3.932, +3.932
     - +1.959, -1.973
     - 36.1
     - 50.8
     - 0.005
     - 1.799

Over all the changes, vcp moves by 0.0 mV and vcn by 0.1 mV peak to peak.
