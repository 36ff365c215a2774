Device characterisation
=======================

sg13_lv devices at W = 1 um, from `make characterise` (scripts/characterise.py, ngspice DC).
The threshold is the gate voltage at 100 nA x W/L with |Vds| = 50 mV. The on current is at
|Vgs| = |Vds| = vdd and the off current at Vgs = 0, |Vds| = vdd.

ss, -40 C, 1.08 V
-----------------

.. list-table::
   :header-rows: 1

   * - L (um)
     - NMOS Vth (V)
     - NMOS Ion (uA)
     - NMOS Ioff (nA)
     - PMOS Vth (V)
     - PMOS Ion (uA)
     - PMOS Ioff (nA)
   * - 0.13
     - 0.550
     - 230.9
     - 9.748e-05
     - 0.568
     - 126.2
     - 0.0001329
   * - 0.18
     - 0.488
     - 239.0
     - 0.0001137
     - 0.522
     - 93.5
     - 0.0001255
   * - 0.25
     - 0.437
     - 232.1
     - 0.0001615
     - 0.494
     - 73.4
     - 0.0001213
   * - 0.35
     - 0.399
     - 210.4
     - 0.000251
     - 0.475
     - 57.1
     - 0.0001188
   * - 0.5
     - 0.368
     - 178.6
     - 0.0003774
     - 0.461
     - 42.9
     - 0.0001171
   * - 0.7
     - 0.346
     - 146.5
     - 0.0005016
     - 0.452
     - 32.2
     - 0.000116
   * - 1
     - 0.328
     - 114.6
     - 0.000615
     - 0.446
     - 23.3
     - 0.0001152
   * - 1.5
     - 0.311
     - 83.8
     - 0.0007058
     - 0.441
     - 15.9
     - 0.0001145
   * - 2
     - 0.300
     - 66.0
     - 0.0007441
     - 0.438
     - 12.0
     - 0.0001141

tt, 25 C, 1.2 V
---------------

.. list-table::
   :header-rows: 1

   * - L (um)
     - NMOS Vth (V)
     - NMOS Ion (uA)
     - NMOS Ioff (nA)
     - PMOS Vth (V)
     - PMOS Ion (uA)
     - PMOS Ioff (nA)
   * - 0.13
     - 0.453
     - 401.1
     - 0.02388
     - 0.451
     - 211.7
     - 0.04204
   * - 0.18
     - 0.384
     - 384.8
     - 0.05179
     - 0.428
     - 142.0
     - 0.01558
   * - 0.25
     - 0.331
     - 347.4
     - 0.1045
     - 0.407
     - 105.1
     - 0.009007
   * - 0.35
     - 0.292
     - 296.2
     - 0.1665
     - 0.391
     - 78.5
     - 0.00624
   * - 0.5
     - 0.263
     - 236.9
     - 0.2191
     - 0.379
     - 57.4
     - 0.004672
   * - 0.7
     - 0.243
     - 185.1
     - 0.2458
     - 0.370
     - 42.2
     - 0.003721
   * - 1
     - 0.227
     - 138.7
     - 0.2501
     - 0.364
     - 30.2
     - 0.002999
   * - 1.5
     - 0.212
     - 97.6
     - 0.2338
     - 0.359
     - 20.5
     - 0.002403
   * - 2
     - 0.203
     - 75.3
     - 0.2145
     - 0.357
     - 15.4
     - 0.002085

ff, 85 C, 1.32 V
----------------

.. list-table::
   :header-rows: 1

   * - L (um)
     - NMOS Vth (V)
     - NMOS Ion (uA)
     - NMOS Ioff (nA)
     - PMOS Vth (V)
     - PMOS Ion (uA)
     - PMOS Ioff (nA)
   * - 0.13
     - 0.350
     - 581.9
     - 1.879
     - 0.330
     - 336.8
     - 4.259
   * - 0.18
     - 0.277
     - 521.7
     - 4.287
     - 0.324
     - 207.3
     - 1.284
   * - 0.25
     - 0.224
     - 442.4
     - 7.956
     - 0.310
     - 145.3
     - 0.6905
   * - 0.35
     - 0.187
     - 360.7
     - 11.29
     - 0.297
     - 104.4
     - 0.4614
   * - 0.5
     - 0.160
     - 277.1
     - 13.12
     - 0.286
     - 74.2
     - 0.3334
   * - 0.7
     - 0.142
     - 210.0
     - 13.16
     - 0.278
     - 53.6
     - 0.254
   * - 1
     - 0.127
     - 153.5
     - 11.98
     - 0.271
     - 37.8
     - 0.192
   * - 1.5
     - 0.115
     - 105.8
     - 9.945
     - 0.267
     - 25.4
     - 0.1397
   * - 2
     - 0.108
     - 80.7
     - 8.421
     - 0.264
     - 19.1
     - 0.1116

.. image:: device_vth.png
