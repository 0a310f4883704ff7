.. list-table::
   :header-rows: 1

   * - case
     - GHz
     - model S21 (dB)
     - model S21 (deg)
     - ngspice S21 (dB)
     - ngspice S21 (deg)
     - largest abs(dS)
     - S21 phase error (deg)
     - bounds
     - result
   * - ltra105
     - 105
     - -0.5473
     - 125.34
     - -0.5473
     - 125.34
     - 4.06e-07
     - 0.000
     - 0.0001, 0.01
     - pass
   * - ltra140
     - 140
     - -0.6265
     - 47.53
     - -0.6265
     - 47.53
     - 1.56e-07
     - -0.000
     - 0.0001, 0.01
     - pass
   * - ltra200
     - 200
     - -0.7498
     - -85.83
     - -0.7498
     - -85.83
     - 9.16e-08
     - -0.000
     - 0.0001, 0.01
     - pass
   * - ladder
     - 105
     - -0.6301
     - 125.35
     - -0.6308
     - 125.16
     - 3.01e-03
     - -0.185
     - 0.005, 0.3
     - pass
   * - ladder
     - 140
     - -0.7367
     - 47.54
     - -0.7383
     - 47.32
     - 3.57e-03
     - -0.223
     - 0.005, 0.3
     - pass
   * - ladder
     - 200
     - -0.9071
     - -85.82
     - -0.9041
     - -85.85
     - 2.61e-03
     - -0.036
     - 0.005, 0.3
     - pass
   * - meander
     - 105
     - -1.2636
     - 91.26
     - -1.2599
     - 91.04
     - 3.22e-03
     - -0.212
     - 0.005, 0.3
     - pass
   * - meander
     - 140
     - -1.0109
     - 2.16
     - -1.0171
     - 1.91
     - 3.82e-03
     - -0.243
     - 0.005, 0.3
     - pass
   * - meander
     - 200
     - -1.3500
     - -149.14
     - -1.3346
     - -149.14
     - 1.52e-03
     - -0.002
     - 0.005, 0.3
     - pass
