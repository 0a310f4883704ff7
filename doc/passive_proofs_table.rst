.. list-table::
   :header-rows: 1

   * - GHz
     - figure
     - model (dB)
     - hand (dB)
     - abs(dS)
   * - 105
     - insertion loss S21
     - -3.32
     - -3.30
     - 0.046
   * - 105
     - input match S11
     - -17.98
     - -17.70
     - 0.019
   * - 105
     - output match S22
     - -41.97
     - -34.60
     - 0.012
   * - 105
     - isolation S32
     - -16.04
     - -17.36
     - 0.030
   * - 105
     - largest of all nine
     - 
     - 
     - 0.046
   * - 140
     - insertion loss S21
     - -3.29
     - -3.26
     - 0.061
   * - 140
     - input match S11
     - -27.88
     - -40.49
     - 0.031
   * - 140
     - output match S22
     - -36.54
     - -80.81
     - 0.015
   * - 140
     - isolation S32
     - -32.26
     - -40.40
     - 0.029
   * - 140
     - largest of all nine
     - 
     - 
     - 0.061

.. list-table::
   :header-rows: 1

   * - GHz
     - rows x columns x unit (fF)
     - model, -Y12 (fF)
     - difference (%)
   * - 105
     - 153.20
     - 160.67
     - +4.9
   * - 140
     - 153.20
     - 166.99
     - +9.0

.. list-table::
   :header-rows: 1

   * - GHz
     - R (ohm)
     - X (ohm)
     - S11 (dB)
   * - 105
     - 50.02
     - 1.36
     - -37.3
   * - 140
     - 50.05
     - 1.81
     - -34.9
