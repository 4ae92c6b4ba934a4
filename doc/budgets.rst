Budget changes
==============

The plan's first-cut budgets moved where simulation on the kit's models showed them out of reach. Each change below
names the run that set it, on the schematic.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Plan
     - Now
     - Reason
   * - Switch and coupling gate bias
     - gates on the tank, DC through the coil
     - AC-coupled through 0.39 pF MIM, held at vgsw (about 1.1 V) through 20 kohm
     - The stack needs a doubler gate above the supply otherwise (Design failures, Stack headroom)
   * - Doubler gate level
     - vbias of about 1.35 V from a replica
     - From a replica of the doubler on a replica of ct, fed from iref (1.484, 1.417 and 1.534 V at tt, slow and
       fast, bench gate_bias on commit 658c78a)
     - The tank's DC level is vbias less the doubler's Vgs (ct 0.729, 0.595 and 0.845 V), so a doubler gate near the
       rail leaves the tail and the switch pair their headroom. It was 0.915 of the supply, which let a supply step
       move the output by 10.7 MHz (Design failures, Supply step)
   * - Doubler body
     - substrate
     - ct, in an isolated p-well
     - Body effect at 0.8 V of source added about 0.2 V of Vgs
   * - Doubler pair
     - nfet_01v8_lvt pair
     - W=40 L=0.18 each in four 10 um fingers, gates coupled through 14 x 14 um MIMs
     - At W=20 L=0.15 the held code gave 107.7 mV of output at ss, 1.62 V, 85 C near the band's low edge. The wider
       pair's lower Vgs lifts ct under the same vbias, and the longer channel keeps a supply step out of ct (Design
       failures, Output amplitude at hot, low supply)
   * - Tail unit
     - W=4 L=0.5
     - W=8 L=0.5, 30 units a core
     - A lower saturation voltage at the same current
   * - Second-harmonic return
     - bypass at the tail or at ct
     - 3.1 pF MIM at ct, none at the tail
     - A tail capacitor made the cores squeg (Design failures)
   * - Varactor
     - about 250 um^2 a side
     - 100 um^2 a side (w=10 l=0.5, 20 fingers) behind 2.03 pF of MIM (two 25 x 20 um units, from the kit's model
       at tt)
     - The kit's cap_var_lvt gives 8.5 fF/um^2 at accumulation, and short fingers keep its well resistance low
   * - Centring capacitor
     - 0.6 pF a side
     - two crossed halves of 14.2 x 14.2 um between the tank nodes (0.81 pF differential at tt)
     - Puts the trimmed code at 7 at tt on the extracted core, whose wiring and MIM plate overlap add about 0.4 pF a
       side, and keeps every corner and crossing on codes 2 to 13 (Design failures, Band centring). The 13.2 um halves
       left fast on code 14 and the passives-low crossing on code 15.
   * - Core amplitude
     - 0.4 V differential peak
     - 0.445, 0.517 and 0.368 V at tt, slow and fast (lo on the extracted core at codes 6, 3 and 9, clean-clone CI
       on commit f1df854)
     - The tank's loaded resistance is higher than the plan's 650 ohm estimate, and the 2 kohm coupling network
       loads it more than the first 6.5 kohm one. The 5.5 kohm doubler-gate and varactor-gate networks, which keep a
       supply step and the growing swing off the varactors, load it too (Design failures, Supply step, and Output
       amplitude at hot, low supply)
   * - Gate-bias power
     - 0.25 mW
     - 0.59 mW at tt (bench gate_bias, commit 106943a)
     - The replica runs at 50 uA to settle the eight switch and coupling gates in time, the vbias replica at 60 uA to
       hold vbias against the supply, and vvar at 150 uA to settle the varactor gates within the start-up time
   * - Tank DC level
     - about 0.8 V at slow
     - 0.639, 0.605 and 0.607 V quiescent at tt, slow and fast (ct of bench gate_bias on commit f62372b)
     - The ct replica is clamped so that the vbias mirror keeps 0.2 V at 1.62 V and 85 C, and the doubler pair's
       lower Vgs lifts the tanks above the replica (Design failures, Bias headroom at low supply, and Output
       amplitude at hot, low supply)
