.. written by scripts/pair_table.py from the strike2 log of CI run ci-f5101be

.. list-table:: Upsetting primary charge (fC) of every ordered pair of the 13T cell, CI run ci-f5101be
   :header-rows: 1

   * - stored
     - primary
     - secondary
     - 10 ns before rfa
     - after the refresh
   * - 0
     - a2
     - d
     - 192.0
     - 192.0
   * - 0
     - a2
     - db
     - never
     - never
   * - 0
     - a2
     - x
     - never
     - never
   * - 0
     - d
     - a2
     - 27.5
     - 25.6
   * - 0
     - d
     - db
     - 256.0
     - 256.0
   * - 0
     - d
     - x
     - never
     - never
   * - 0
     - db
     - a2
     - never
     - never
   * - 0
     - db
     - d
     - 192.0
     - 192.0
   * - 0
     - db
     - x
     - never
     - never
   * - 0
     - x
     - a2
     - never
     - never
   * - 0
     - x
     - d
     - 256.0
     - 500.0
   * - 0
     - x
     - db
     - never
     - never
   * - 1
     - a1
     - d
     - 128.0
     - 128.0
   * - 1
     - a1
     - db
     - never
     - never
   * - 1
     - d
     - a1
     - 38.6
     - 96.0
   * - 1
     - d
     - db
     - 500.0
     - never
   * - 1
     - db
     - a1
     - never
     - never
   * - 1
     - db
     - d
     - 384.0
     - never

.. list-table:: Upsetting primary charge (fC) of every ordered pair of the DICE reference, CI run ci-f5101be
   :header-rows: 1

   * - stored
     - primary
     - secondary
     - charge
   * - 0
     - x1
     - x2
     - never
   * - 0
     - x1
     - x3
     - 22.5
   * - 0
     - x1
     - x4
     - 16.0
   * - 0
     - x2
     - x1
     - never
   * - 0
     - x2
     - x3
     - 16.3
   * - 0
     - x2
     - x4
     - 21.8
   * - 0
     - x3
     - x1
     - 22.5
   * - 0
     - x3
     - x2
     - 16.0
   * - 0
     - x3
     - x4
     - never
   * - 0
     - x4
     - x1
     - 16.3
   * - 0
     - x4
     - x2
     - 21.8
   * - 0
     - x4
     - x3
     - never
   * - 1
     - x1
     - x2
     - 16.3
   * - 1
     - x1
     - x3
     - 21.8
   * - 1
     - x1
     - x4
     - never
   * - 1
     - x2
     - x1
     - 16.0
   * - 1
     - x2
     - x3
     - never
   * - 1
     - x2
     - x4
     - 22.5
   * - 1
     - x3
     - x1
     - 21.8
   * - 1
     - x3
     - x2
     - never
   * - 1
     - x3
     - x4
     - 16.3
   * - 1
     - x4
     - x1
     - never
   * - 1
     - x4
     - x2
     - 22.5
   * - 1
     - x4
     - x3
     - 16.0

A pair that never flips up to 500 fC is marked never.
