.. written by runtap.benches.row_return from build/gds/tap_row.gds on a 0.25 um mesh; edit that, not this file

.. list-table::
   :header-rows: 1

   * - last-stage unit
     - emitter return to the gnd pin, ohm
     - to the Metal1 under the pin, ohm
     - emitter path, um
     - collector path, um
   * - tap 1, unit 1
     - 20.19
     - 7.81
     - 64.9
     - 17.3
   * - tap 1, unit 2
     - 20.56
     - 8.18
     - 72.2
     - 10.0
   * - tap 1, unit 3
     - 20.92
     - 8.53
     - 79.5
     - 12.8
   * - tap 1, unit 4
     - 21.24
     - 8.86
     - 86.8
     - 20.1
   * - tap 2, unit 1
     - 21.91
     - 9.53
     - 102.9
     - 17.3
   * - tap 2, unit 2
     - 22.16
     - 9.77
     - 110.2
     - 10.0
   * - tap 2, unit 3
     - 22.38
     - 10.00
     - 117.5
     - 12.8
   * - tap 3, unit 1
     - 22.95
     - 10.57
     - 140.9
     - 17.3
   * - tap 3, unit 2
     - 23.07
     - 10.69
     - 148.2
     - 10.0
   * - tap 3, unit 3
     - 23.16
     - 10.78
     - 155.5
     - 12.8
   * - tap 3, unit 4
     - 23.22
     - 10.84
     - 162.8
     - 20.1
   * - tap 3, unit 5
     - 23.27
     - 10.89
     - 170.1
     - 27.4
   * - tap 4, unit 1
     - 23.29
     - 10.90
     - 178.9
     - 17.3
   * - tap 4, unit 2
     - 23.27
     - 10.89
     - 186.2
     - 10.0
   * - tap 4, unit 3
     - 23.24
     - 10.85
     - 193.5
     - 12.8
   * - tap 4, unit 4
     - 23.18
     - 10.79
     - 200.8
     - 20.1
