.. written by python -m runtap.analysis.reference; edit runtap/analysis/reference.py, not this file

Loading factor
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - M
     - G_T, Fig. 4-5 (dB)
     - G_T, code (dB)
     - null, Fig. 4-5 (dB)
     - null, code (dB)
     - attenuation, Fig. 4-5 (dB)
     - attenuation, code (dB)
   * - 1
     - 9
     - 9.03
     - -2.3
     - -2.24
     - 11.3
     - 11.27
   * - 3
     - 7.6
     - 7.57
     - -9.3
     - -10.73
     - 16.9
     - 18.30
   * - 5
     - 6.5
     - 6.48
     - -13.4
     - -16.01
     - 19.9
     - 22.49
   * - 7
     - 5.6
     - 5.61
     - -16.2
     - -19.79
     - 21.8
     - 25.40

Tap voltages
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - line
     - \|V1\| to \|V4\| at 140 GHz (per volt of EMF)
     - V1 to V4 at 105 GHz
   * - constant, M = 4
     - 0.500 / 0.500 / 0.500 / 0.500
     - 0.649 at 0° / 0.540 at 90° / 0.514 at 180° / 0.411 at -90°
   * - constant, M = 6
     - 0.500 / 0.500 / 0.500 / 0.500
     - 0.615 at 0° / 0.538 at 90° / 0.526 at 180° / 0.451 at -90°
   * - scaled, Z0 = 80 ohm
     - 0.500 / 0.500 / 0.500 / 0.500
     - 0.500 at 0° / 0.500 at 90° / 0.500 at 180° / 0.500 at -90°

Section impedances
~~~~~~~~~~~~~~~~~~

Constant-Z0 line with M = 4, in units of Z0, sections counted from the termination as in Fig. 4-4.

.. list-table::
   :header-rows: 1

   * - section (Fig. 4-4)
     - frequency
     - Z_in, Fig. 4-4(b)
     - Z_in, code
     - Z_out, Fig. 4-4(b)
     - Z_out, code
   * - L1
     - 140 GHz
     - 0.8000
     - 0.8000
     - 0.8000
     - 0.8000
   * - L2
     - 140 GHz
     - 0.6667
     - 0.6667
     - 0.6667
     - 0.6667
   * - L3
     - 140 GHz
     - 0.5714
     - 0.5714
     - 0.5714
     - 0.5714
   * - L1
     - 105 GHz
     - 1.2500
     - 1.2500
     - 0.8000
     - 0.8000
   * - L2
     - 105 GHz
     - 1.0500
     - 1.0500
     - 0.9524
     - 0.9524
   * - L3
     - 105 GHz
     - 1.2024
     - 1.2024
     - 0.8317
     - 0.8317

Appendix B, constant-Z0 line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - Appendix B
     - hand model
     - ngspice
   * - termination noise, V_n,Z0 (nV/√Hz)
     - 0.89
     - 0.8949
     - 
   * - termination noise at each tap (nV/√Hz)
     - 0.27
     - 0.2685
     - 0.2687
   * - V_n,be(Z0) (nV/√Hz)
     - 0.056
     - 0.0556
     - 0.05565
   * - V_n,rb (nV/√Hz)
     - 0.81
     - 0.8004
     - 
   * - V_n,be(1) (nV/√Hz)
     - 0.16
     - 0.1589
     - 0.1589
   * - V_n,be(2) (nV/√Hz)
     - 0.0229
     - 0.02265
     - 0.02267
   * - C
     - -0.237 + j0.971
     - -0.237 + j0.971
     - -0.237 + j0.971
   * - output noise from the termination (1e-18 V²/Hz)
     - 0.38
     - 0.379
     - 0.379
   * - output noise from r_b (1e-18 V²/Hz)
     - 0.77
     - 0.758
     - 0.758
   * - output noise from shot noise (1e-18 V²/Hz)
     - 6
     - 6.01
     - 6.01
   * - V_n,out (nV/√Hz)
     - 2.68
     - 2.673
     - 2.673
   * - Gmax (dB)
     - 9
     - 8.98
     - 
   * - NF (dB)
     - 10.9
     - 10.89
     - 10.90

ngspice differs from the hand model by at most 0.0047% on V_n,out, within the 10% bound.

ngspice differs from the hand model by at most 0.086% on termination noise at a tap, within the 10% bound.

Appendix B, scaled-Z0 line
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - Appendix B
     - hand model
     - ngspice
   * - V_n,rb (nV/√Hz)
     - 0.81
     - 0.8004
     - 
   * - V_n,be(1) (nV/√Hz)
     - 0.29
     - 0.2837
     - 0.2837
   * - V_n,be(2) (nV/√Hz)
     - 0.057
     - 0.05659
     - 0.05671
   * - C
     - -0.598 + j0.801
     - -0.598 + j0.802
     - -0.598 + j0.802
   * - output noise from r_b (1e-18 V²/Hz)
     - 1.62
     - 1.58
     - 1.58
   * - output noise from shot noise (1e-18 V²/Hz)
     - 5.96
     - 6.01
     - 6.01
   * - V_n,out (nV/√Hz)
     - 2.76
     - 2.755
     - 2.755
   * - Gmax (dB)
     - 9
     - 8.98
     - 
   * - NF (dB)
     - 7.6
     - 7.63
     - 7.63

ngspice differs from the hand model by at most 0.015% on V_n,out, within the 10% bound.
