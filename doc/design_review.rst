Design review
=============

The plan was reviewed before design by reviewers who had no part in it and who were given only the
requirements and the plan. Each finding below is a failing case that they showed by hand
calculation. The table gives the case, its severity, the fix taken into the design and the test or
run that covers it. Status says what the last runs showed; figures are from the schematic with
estimated wire loads and name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 17 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A refresh pulse shared by every word of a column closes the loop of all 16 cells on each read, so a
       60 fC strike on d of an unread cell just before or during that pulse latches the wrong value.
     - serious
     - rf and rfb are row lines, gated by the row select in the row driver, made from one rfp pulse.
     - strike1, strike time swept across the neighbouring word's rf pulse; the planted fault that
       removes the gating must fail single_node_60fc
     - strike1 upsets 0 at every corner; the planted fault gave 6 upsets at tt and was caught in CI run ci-b2f737e
   * - R2
     - a1 falls only to about \|Vtp\| and a2 rises only to vdd - Vtn, so with short devices M10 and M11 are
       near threshold at sf and fs, -40 C, recovery takes microseconds and the stored-0 read current is tens
       of nA.
     - serious
     - Long pass and restore devices; a hold check prints the overdrive of M10 and M11.
     - hold bench at every corner; strike1 at sf and fs with the refresh 10 ns after the strike; access at
       ss -40 C
     - hold overdrive of M11 0.10 V and of M10 0.25 V at sf, M10 0.16 V at fs (hold bench, design notes); strike1 recovery 41.8 ns at fs; read access 6.25 ns at ss -40 C. With the drawn cell and M11 and M9 0.5 um wide, strike1 recovery is 3.35 to 5.40 ns at every corner (ci-fa44e7d)
   * - R3
     - With the primary charge on d and a small secondary on a2 (stored 0) or a1 (stored 1), M11 or M10
       turns off and d floats to the Schmitt threshold with a few fC, a ratio of about 0.1 to an equal-width
       DICE.
     - serious
     - Gate area on d, the Schmitt threshold, and the level and capacitance of a1 and a2 are sized for it;
       every ordered pair is estimated by hand before the search.
     - strike2 at ss printing every ordered pair of both cells; design notes record each attempt
     - met: ratio 1.60 at ss against the DICE reference at the strongest PMOS to NMOS width ratio of make dice-sweep, every ordered pair of both cells printed (strike2, CI run ci-f5101be)
   * - R4
     - With busy high through tick 7 a request at the end of tick 7 was refused, so a 25 MHz stream lost
       every second access.
     - serious
     - An access starts when req is high and the sequencer is idle or in tick 7; busy is high in ticks 0 to 6.
     - rw and power with accesses 40 ns apart from a held req; power counts wordline pulses; the logic
       testbench checks that accesses start exactly eight ticks apart with req held
     - 8 wordline pulses in 8 accesses 40 ns apart (power, ci-b2f737e); logic testbench failures 0 in
       1426523 checks (logic, CI run ci-f5101be)
   * - R5
     - A running 200 MHz clock draws tens of uA in the sequencer at ff, against the 1 uA standby limit.
     - serious
     - Standby is defined with clk held low, req low and rst_n high.
     - standby at ff with clk stopped, vdd and vddl printed apart; one run with the clock running (make
       standby-clock), which gates nothing
     - clk stopped; vdd 1.22 uA and vddl 0.31 uA printed apart at ff (ci-b2f737e). With the clock running
       vddl draws 38.5 uA against 0.32 uA stopped and vdd stays at 1.53 uA (make standby-clock at commit
       d27335c, drawn cell extracted)
   * - R6
     - After a strike on a1 or a2 of an unread word, d floats until leakage restores the node, and leakage can
       carry d to the Schmitt threshold before the next read.
     - serious
     - The strike evaluation holds the cell for 100 us after an a1 or a2 strike before the refresh.
     - strike1 at every corner
     - no upset after the 100 us hold at any corner (strike1, ci-b2f737e); see case S2 below. A db strike on a stored 0 right after a refresh also floats d, because M7 and M8 conduct when db falls below ground and discharge a2; strike1 prints that d stands at most 0.112 V from its rail at the next refresh (off_rail_v, sf, ci-fa44e7d), and the cell holds
   * - R7
     - A strike run that stops with a simulator error scored as never flipping, and a read of the value dout
       already held gives no edge to time.
     - serious
     - Every strike run ends as upset, held or failed, and a failed run fails the bench. Every timed read
       follows a read of the other value, and a missing dout edge fails.
     - tests/test_strike.py (stub failing at 500 fC), tests/test_measure.py (read without a dout edge)
     - tests pass; every strike run classified, 0 failed runs in ci-b2f737e
   * - R8
     - At ff 85 C cell, periphery and sequencer leakage together can reach the 1 uA limit.
     - minor
     - Budget split into array, periphery and sequencer parts; leaking devices kept narrow.
     - standby at ff printing the array, periphery and vddl parts
     - open: 1.53 uA at ff, array 0.75, periphery 0.47, sequencer 0.31 uA (ci-b2f737e); pending
   * - R9
     - Precharge and write driver switched on the same edge, so the precharge fought the low bitline in
       every column.
     - minor
     - wen rises with wl_en in tick 2 and falls with it in tick 4; precharge is off from tick 1 to tick 5.
     - rw at every corner checks that precharge and write driver are never on together
     - overlap 0 ns at every corner (rw, ci-b2f737e)
   * - R10
     - A reset during a write can freeze db mid-swing into a1 and a2, leaving M10 and M11 both on.
     - minor
     - Reset only while busy is low or at power-up; a word cut by reset must be rewritten.
     - make reset-run, rst_n low for one clock at each tick of a write and of a read, then standby
       current, node levels and read-back
     - at tt, a write cut at tick 2 leaves 9 cells of word 15 off the rails and draws 155 uA until the
       word is refreshed; the other 15 cases hold the old or the new word at the rails (design notes,
       Reset during an access); not run at other corners
   * - R11
     - The CI time recounted with corners, samples and faults is 45 to 60 minutes on 8 cores.
     - minor
     - cellrw runs from seeded sources, faults aim at short benches, the strike search runs on parallel
       workers.
     - the recorded wall time of a clean CI run, in the README
     - 41 min wall, 258 CPU min on 8 cores (ci-b2f737e)

The Schmitt-trigger feedback in the pull-down path of node d is read as the Schmitt pull-down of the
inverter whose input is d (M4, M12 and the feedback device M13 driven by db), as in Section IV of
"Analysis and Design of Nanoscale CMOS Storage Elements for Single Event Hardening with Multiple Node Upset" (Lin, Kim and Lombardi). That path raises the threshold that d must cross
when it is the secondary node.

Second review
-------------

A second reading of the plan raised two cases about words that are not accessed for a long time.
Both were checked with the shortest simulation that shows them, a cell holding at sf, -40 C, with
no access (hold runs recorded in the design notes, schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Finding
     - Status
   * - S1
     - An unread word loses the levels of a1 and a2 by leakage, and with them M10 and M11 and the
       strike hardness, because only accessed rows are refreshed.
     - serious
     - Holds. a2 of a stored 0 drifts by -51 mV/ms and a1 of a stored 1 by +224 mV/ms, so M10 has
       lost most of its drive after about 1 ms.
     - addressed: the refresh timer refreshes every word, and the strike benches start from
       end-of-interval levels; see R13 and the retention row below
   * - S2
     - The 100 us hold after a strike on a2 ends before leakage decides the outcome at cold, and a
       strike on db gets no long hold at all.
     - serious
     - Holds. After 60 fC on a2, a2 stays below the threshold of M11 for 3 ms while d rises to
       0.23 V at 100 us, 0.60 V at 1 ms and 0.70 V at 3 ms, near its threshold.
     - addressed: every node, db and x included, is struck right after a refresh and floats a whole
       interval, and is judged after the next refresh once d and db have left the middle band

Third review
------------

The plan was revised for the refresh of every word and reviewed again. Each finding below names the
bench or run that covers it. Status figures are from the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 17 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R12
     - A periodic rfa pulse on every word closes every loop once an interval, and a 60 fC strike on d
       during the pulse is copied into a1 and a2 by the boosted M8, as the planted rf_ungated fault
       showed.
     - serious
     - rfa is a partial refresh. strike1 sweeps 60 fC through a whole rfa pulse and a neighbour's rfp
       pulse, and every upset counts; strikes during a word's own access are printed apart.
     - refresh bench (one rfa pulse with db held at the wrong rail); strike1 at every corner
     - open: the partial refresh was out of reach in three recorded attempts (design notes, Partial refresh); restore margins -0.28 to -0.56 V at every corner and crossing (refresh bench); 2 to 5 upsets in 70 runs at every corner, all inside the rfa pulse (strike1, ci-820fcf6); pending
   * - R13
     - A timer that follows channel or junction leakage spreads by four orders of magnitude over the
       corners, while the drift that it must outrun is mostly gate tunnelling.
     - serious
     - The period is set by a self-cascode reference current charging a MIM capacitor.
     - timer bench at every corner and both temperature ends; retention bench with the lowest M10
       and M11 overdrive in the last of five intervals
     - interval 31.4 to 81.1 us at every corner and both ends (timer, ci-820fcf6); retention read no error at every corner, lowest overdrive 0.23 V at fs (ci-820fcf6); mismatch open after nine recorded attempts
   * - R14
     - The standby budget did not add up once the refresh charge and the boost were counted.
     - serious
     - Budget recounted; every part must shrink, and the row stays pending with its best figure.
     - standby at ff over two intervals with the refresh, timer and sequencer parts printed apart
     - open: 2.083 uA at ff (standby, ci-820fcf6), 1.885 uA before M11 and M9 were widened and the read wordline gated; pending
   * - R15
     - The write refresh and the boost take the supply power past 100 uW.
     - serious
     - rf and rfb are driven to the rail from the supply and only the last part comes from the boost
       capacitors.
     - power at tt with the write refresh and the boost
     - open: 121.37 uW at tt with the drawn cell (power, ci-820fcf6), after the read wordline pulse and the periphery resizing; pending
   * - R16
     - A 0.1 fC bisection at two strike times and holds of a whole interval would take about 300 CPU
       minutes in all.
     - minor
     - Each strike command simulates the interval once per stored value and starts its runs by .ic;
       strike2 scans coarsely and bisects only the pairs near the lowest; the macro benches run at the
       default tolerance.
     - the CPU minutes of each bench in the log of a clean CI run
     - 176.6 CPU minutes, 28 minutes on 8 cores (ci-820fcf6), with the KLU solver and the step limits
       of the design notes (CPU time of CI), after 211.9 minutes on commit b3144d3; met
   * - R17
     - One pulse generator cannot make both the short rfp and the longer rfa into 16 rows.
     - minor
     - rfa has its own refresh pulse generator, with its own delay and a driver for 16 rows.
     - pulse bench at every corner and both temperature ends; rfp_row_select row with the planted
       fault that removes the row select
     - rfa 3.2 to 7.1 ns and rfp 0.9 to 2.0 ns wide (pulse bench); unselected rf 1.7 uV at tt (ci-820fcf6); the planted fault was caught (faults, ci-820fcf6)
   * - R22
     - An rfa pulse spanning its own wordline rise left rf and rfb floating kicked: 2.02 V at tt.
     - serious
     - Lines driven while the row is armed; the wordline is held off while a kick is in place.
     - overlap bench
     - met, 1.554 V at ff (.ci/run on 24a68d6)
   * - R23
     - A read met by a kick got a late, cut wordline: 28 of 35 samples misread at ss -40 C.
     - serious
     - Row armed at the clock edge; wordline three delay cells later.
     - cellrw_rfa bench
     - 0 errors where runs completed; 3 runs stopped (31508d1); pending
