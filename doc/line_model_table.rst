.. list-table::
   :header-rows: 1

   * - width (um)
     - stack
     - model Z0 (ohm)
     - solve Z0 (ohm)
     - Z0 error (%)
     - model eps_eff
     - solve eps_eff
     - eps_eff error (%)
     - solve's own change (%)
   * - 2
     - covered
     - 89.68
     - 89.32
     - +0.40
     - 3.359
     - 3.328
     - +0.93
     - 0.15
   * - 2
     - uncovered
     - 105.25
     - 104.70
     - +0.52
     - 2.438
     - 2.422
     - +0.69
     - 0.16
   * - 6.38
     - covered
     - 69.53
     - 69.41
     - +0.18
     - 3.300
     - 3.308
     - -0.24
     - 0.19
   * - 6.38
     - uncovered
     - 77.53
     - 77.43
     - +0.13
     - 2.654
     - 2.658
     - -0.14
     - 0.18
   * - 10
     - covered
     - 59.63
     - 59.55
     - +0.13
     - 3.316
     - 3.325
     - -0.26
     - 0.21
   * - 10
     - uncovered
     - 65.20
     - 65.18
     - +0.04
     - 2.773
     - 2.775
     - -0.07
     - 0.21
   * - 15.58
     - covered
     - 49.25
     - 49.24
     - +0.00
     - 3.357
     - 3.364
     - -0.21
     - 0.17
   * - 15.58
     - uncovered
     - 52.90
     - 52.93
     - -0.06
     - 2.909
     - 2.911
     - -0.08
     - 0.17
   * - 17
     - covered
     - 47.19
     - 47.21
     - -0.03
     - 3.368
     - 3.374
     - -0.20
     - 0.15
   * - 17
     - uncovered
     - 50.53
     - 50.57
     - -0.08
     - 2.938
     - 2.941
     - -0.10
     - 0.14

.. list-table::
   :header-rows: 1

   * - Z0 (ohm)
     - static model width (um)
     - quasi-static solve width (um)
   * - 50
     - 15.09
     - 15.08
   * - 70.7
     - 6.03
     - 5.99
