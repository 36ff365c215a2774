.. written by scripts/rows_table.py from spec/values.csv of CI run ci-f5101be

.. list-table:: Specification rows, CI run ci-f5101be
   :header-rows: 1

   * - row
     - limit
     - where
     - measured
     - netlist label
   * - rw_typical
     - at most 0
     - tt
     - 0
     - schematic
   * - rw_corners
     - at most 0
     - tt
     - 0
     - schematic
   * - rw_corners
     - at most 0
     - ss
     - 0
     - schematic
   * - rw_corners
     - at most 0
     - ff
     - 0
     - schematic
   * - rw_corners
     - at most 0
     - sf
     - 0
     - schematic
   * - rw_corners
     - at most 0
     - fs
     - 0
     - schematic
   * - rw_mismatch
     - at most 0
     - ss temp=-40, worst of 40 samples
     - 0
     - schematic
   * - rw_mismatch
     - at most 0
     - ss temp=85, worst of 40 samples
     - 0
     - schematic
   * - retention
     - at most 0
     - tt
     - 0
     - schematic
   * - retention
     - at most 0
     - ss
     - 0
     - schematic
   * - retention
     - at most 0
     - ff
     - 0
     - schematic
   * - retention
     - at most 0
     - sf
     - 0
     - schematic
   * - retention
     - at most 0
     - fs
     - 0
     - schematic
   * - timer_start
     - at most 45 us
     - tt temp=-40
     - 15.2244 us
     - schematic
   * - timer_start
     - at most 45 us
     - tt temp=85
     - 15.6724 us
     - schematic
   * - timer_start
     - at most 45 us
     - ss temp=-40
     - 12.0023 us
     - schematic
   * - timer_start
     - at most 45 us
     - ss temp=85
     - 19.1156 us
     - schematic
   * - timer_start
     - at most 45 us
     - ff temp=-40
     - 18.5556 us
     - schematic
   * - timer_start
     - at most 45 us
     - ff temp=85
     - 10.9459 us
     - schematic
   * - timer_start
     - at most 45 us
     - sf temp=-40
     - 16.9613 us
     - schematic
   * - timer_start
     - at most 45 us
     - sf temp=85
     - 11.8382 us
     - schematic
   * - timer_start
     - at most 45 us
     - fs temp=-40
     - 15.9497 us
     - schematic
   * - timer_start
     - at most 45 us
     - fs temp=85
     - 8.12744 us
     - schematic
   * - read_access
     - at most 10 ns
     - ss temp=-40
     - 6.29822 ns
     - schematic
   * - read_access
     - at most 10 ns
     - ss temp=85
     - 6.29641 ns
     - schematic
   * - standby_leakage
     - at most 1 uA
     - ff
     - 2.0827 uA
     - schematic
   * - standby_leakage_stretch
     - at most 0.5 uA
     - ff
     - 2.0827 uA
     - schematic
   * - single_node_60fc
     - at most 0
     - tt
     - 2
     - schematic
   * - single_node_60fc
     - at most 0
     - ss
     - 5
     - schematic
   * - single_node_60fc
     - at most 0
     - ff
     - 2
     - schematic
   * - single_node_60fc
     - at most 0
     - sf
     - 5
     - schematic
   * - single_node_60fc
     - at most 0
     - fs
     - 5
     - schematic
   * - charge_ratio
     - at least 1.3
     - ss
     - 1.6
     - schematic
   * - charge_ratio_stretch
     - at least 1.6
     - ss
     - 1.6
     - schematic
   * - supply_power
     - at most 100 uW
     - tt
     - 121.372 uW
     - schematic
   * - model_access
     - at most 15 %
     - tt
     - 0.512 %
     - schematic
   * - model_access
     - at most 15 %
     - ss
     - 0.853 %
     - schematic
   * - model_access
     - at most 15 %
     - ff
     - 0.382 %
     - schematic
   * - model_access
     - at most 15 %
     - sf
     - 0.552 %
     - schematic
   * - model_access
     - at most 15 %
     - fs
     - 0.788 %
     - schematic
   * - logic_bench
     - at most 0
     - tt
     - 0
     - configured
   * - logic_reset
     - at most 0
     - tt
     - 0
     - configured
   * - flow_routing
     - at most 0
     - tt
     - 0
     - configured
   * - flow_setup
     - at least 0 ns
     - tt
     - 0.055 ns
     - configured
   * - flow_hold
     - at least 0 ns
     - tt
     - 0.0117 ns
     - configured
   * - flow_derate
     - at least 5 %
     - tt
     - 5 %
     - configured
   * - flow_period
     - at most 5 ns
     - tt
     - 5 ns
     - configured
   * - rfp_row_select
     - at least -0.12 V, at most 0.12 V
     - tt
     - 1.68792e-06 V
     - schematic
   * - read_split
     - at least 150 mV
     - ss
     - 408.17 mV
     - schematic

Rows with no value in CI run ci-f5101be: timer_mismatch.
