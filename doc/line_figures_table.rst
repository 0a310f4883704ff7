.. list-table::
   :header-rows: 1

   * - Z0 asked (ohm)
     - width (um)
     - GHz
     - abs(Z0) (ohm)
     - eps_eff from beta
     - guided wavelength (um)
     - R (ohm/mm)
     - conductor loss (dB/mm)
     - total loss (dB/mm)
   * - 50
     - 15.58
     - 105
     - 50.06
     - 3.464
     - 1534.2
     - 6.31
     - 0.548
     - 0.630
   * - 50
     - 15.58
     - 140
     - 50.00
     - 3.454
     - 1152.2
     - 7.22
     - 0.627
     - 0.737
   * - 50
     - 15.58
     - 200
     - 49.97
     - 3.446
     - 807.5
     - 8.63
     - 0.750
     - 0.907
   * - 70.7
     - 6.38
     - 105
     - 70.82
     - 3.420
     - 1544.0
     - 10.16
     - 0.623
     - 0.705
   * - 70.7
     - 6.38
     - 140
     - 70.70
     - 3.407
     - 1160.2
     - 11.65
     - 0.716
     - 0.824
   * - 70.7
     - 6.38
     - 200
     - 70.58
     - 3.394
     - 813.7
     - 13.93
     - 0.857
     - 1.012

.. list-table::
   :header-rows: 1

   * - Z0 asked (ohm)
     - width (um)
     - static Z0 (ohm)
     - static eps_eff
     - bend L (pH)
     - bend C (fF)
     - open end (um)
   * - 50
     - 15.58
     - 49.25
     - 3.357
     - 0.097
     - 1.375
     - 3.75
   * - 70.7
     - 6.38
     - 69.53
     - 3.300
     - -0.474
     - 0.292
     - 2.99
