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
     - -1.1859
     - 45.83
     - -1.1821
     - 45.56
     - 4.11e-03
     - -0.269
     - 0.005, 0.3
     - pass
   * - meander
     - 140
     - -1.4256
     - -60.75
     - -1.4325
     - -61.01
     - 3.83e-03
     - -0.254
     - 0.005, 0.3
     - pass
   * - meander
     - 200
     - -1.5091
     - 120.70
     - -1.4939
     - 120.73
     - 1.57e-03
     - 0.037
     - 0.005, 0.3
     - pass
