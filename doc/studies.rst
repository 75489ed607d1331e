Studies
=======

The studies set each drawn central cell beside its counterpart in sky130_fd_sc_hd (sky130_fd_sc_hd__dfxtp_1 for kh_lp__dfxtp_tg_1 and kh_lp__dfxtp_c2mos_1, sky130_fd_sc_hd__dfrtp_1 for kh_lp__dfrtp_tg_1). Each is a ``[[bench]]`` command of signoff/kh_lp.toml, ``python -m kappa_hold.study setup|energy|leakage|hold_race|retention CELL``, which ``signoff run`` runs at tt and ss. The command includes signoff's header (models, options, temperature) and the cell's netlist with parasitics that signoff hands it, and the counterpart's netlist that ``signoff extract`` wrote into build/extracted during ``make``. Both cells run in one ngspice process, which loads the models once, and each prints its figures as ``name = number``, the counterpart's with the prefix ``kit_``, and then each ratio of the kh_lp figure over the kit's. doc/comparison.rst holds the figures of the last run, and the specification's rows on the ratios are in signoff/kh_lp.toml.

Studies
-------

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Study
     - Method
     - Figures
   * - setup
     - CLK slew 0.15 ns, D slew 0.05 ns, 5 fF on Q. D rises, and in another copy falls, ts before the CLK edge (50% to 50%). A trial works when Q crosses half the supply, does not cross back and ends within 10% of the rail, with CLK to Q at most 10% over its value with D 1000 ps early. Each part and sense has a bisection (``kappa_hold.measure.Bisection``) whose first pass tries -64, 192 and 448 ps and the 1000 ps reference, and whose nine further passes each try the midpoint of the bracket or, where the first list holds no failing or no working trial, step 512 ps beyond it. Within the first list the bracket closes to 0.5 ps, and one step beyond it to 2 ps. Setup is the working end of the bracket. The run fails when the bracket is wider than 2 ps, as it is when setup lies more than 512 ps outside the first list. The search had eight passes until the layout model redrew the cells, when the falling setup of kh_lp__dfxtp_c2mos_1 at ss came to lie above 448 ps and its bracket stopped at 8 ps. The deck holds one copy of each part for each sense, so the first pass takes four transients and each later pass one, thirteen in all at a 20 ps maximum step, and the run prints the count in a note. Every transient places the CLK edge 1.47 ns after the clock-in pulse falls, whatever its trials. At ss, clkb of kh_lp__dfxtp_c2mos_1 is still rising 0.6 ns after that edge, and when each transient set its CLK edge by its earliest D, the setup of the cell came out 6 ps off in each sense (126 ps and 330 ps against 120 ps and 336 ps). Every trial is written to sweep.csv in the run folder, blank where a search did not try that ts or Q was not captured, and ``make plots`` draws the tt sweeps into build/doc.
     - clk_to_q_rise_ps, clk_to_q_fall_ps, setup_rise_ps, setup_fall_ps, and the ratios of CLK to Q and of setup plus CLK to Q for each edge
   * - energy
     - The clock runs at 250 MHz with a 0.15 ns slew and 5 fF on Q, with D held low in one copy and high in another. After two cycles, the VPWR charge of four cycles plus the charge that the CLK source gives on its rising edges, times the supply, over four; the figure is the mean of the two data levels.
     - clock_energy_fj (with the CLK pin's charge), clock_energy_vpwr_fj, ratio_clock_energy
   * - hold_race
     - The hold search and the race test of the section Hold and race, in one run of both cells.
     - hold_rise_ps, hold_fall_ps, race_margin_CASE_ps for the four cases, race_kept, race_lag_margin_ps, clk_to_clkb_ps, and for each hold and the margin the kh_lp figure less the kit's
   * - leakage
     - The characteriser's leakage code (``kappa_hold.characterise.leakage``) on both cells: each state clocked in by a short transient, then a DC operating point with ``.nodeset`` on the storage nodes. A state is held when Q and both nodes of the opaque latch lie within 10% of the supply from the rail of the value clocked in, at the end of the transient and at the operating point. Clear stores 0 and holds the slave at either clock level and the master with CLK high. A lost state is printed in a note, and the characteriser stops on it. Eight states of CLK, D and Q, and four more with RESET_B low for the reset cells.
     - the VPWR power of each state and whether it held, the worst and the mean power and their ratios, and leakage_held (1 when every state held)
   * - retention
     - The clock stopped low and high with Q at 0 and 1, D at the other value for 1 ms, in one transient of both cells (section Retention).
     - retention_held, and for each case its verdict, the end level of each judged node, its stray over the hold, and the supply current at the end of the hold beside the operating point of the same state

Hold and race
-------------

``python -m kappa_hold.study hold_race CELL`` runs the hold search and the race test of the cell and its counterpart in one ngspice process (``kappa_hold.race``). Every copy sees the same clock at a 0.15 ns slew: a rising edge R0 clocks the first value in, and the falling edge F0 and the rising edge R1 are the edges under test. CLK is high for 3 ns before F0 and low for 3 ns before R1, so that a loaded phase settles before each edge, and the run stops 1.5 ns after R1. D moves at a 0.05 ns slew and Q carries 5 fF.

The hold search clocks the late value in at R0, moves D to the other value in the middle of the low phase, and moves it back th after R1 (50% to 50%). The copy works when Q crosses to the value clocked in, does not cross back, and ends within 10% of its rail, as in the characteriser's hold table. D rising after the edge gives hold_rise_ps and D falling hold_fall_ps. The first pass tries th from -150 ps to +50 ps in steps of 50 ps, and six more passes each try the midpoint of the bracket, so the hold is the earliest working th within 0.8 ps. A bracket that the list misses moves 200 ps a pass toward it.

The race test has four cases, each run in a copy of its own. D moves at a time when the cell must keep the value clocked in, and a capacitor on one clock phase delays that phase until Q takes the new value.

.. list-table:: The four race cases
   :header-rows: 1
   :widths: 16 14 26 12 32

   * - Case
     - CLK edge
     - D
     - Loaded phase
     - Counts as kept when Q stays within 10% of the rail of the value clocked in
   * - rise_d_fall
     - rising, R1
     - high from the start, clocked in at R0 and R1; falls 20 ps after R1
     - ``clkb``
     - from the start of R1 to the stop, 1.5 ns after R1
   * - rise_d_rise
     - rising, R1
     - low from the start, clocked in at R0 and R1; rises 20 ps after R1
     - ``clkb``
     - from the start of R1 to the stop, 1.5 ns after R1
   * - fall_d_fall
     - falling, F0
     - high from the start, clocked in at R0; falls in the middle of the high phase, so it is settled opposite to Q when CLK falls at F0
     - ``clkp``
     - from the start of F0 to the start of R1
   * - fall_d_rise
     - falling, F0
     - low from the start, clocked in at R0; rises in the middle of the high phase
     - ``clkp``
     - from the start of F0 to the start of R1

A glitch past 10% of the rail counts as a race. The capacitor is searched like the hold: 0, 6, 18 and 54 fF, then six midpoints. The lag of a trial is the time by which the loaded phase crosses 50% later than in the same case with no capacitor, and the margin of a case is the lag of the largest capacitor at which Q kept its value. A trial whose loaded phase has not settled within 10% of its rail by the edge under test, because the capacitor is too large for the 3 ns before the edge, measures no lag and counts with the races, so the margin of such a case is a lower bound and the run prints a note. race_kept is 1 when Q kept its value in all four cases with no capacitor, race_lag_margin_ps is the least margin of the four, and clk_to_clkb_ps is the delay from CLK to ``clkb`` at R1 with no capacitor. The kh_lp figure less the counterpart's is printed for each hold and for the margin, and the hold differences are listed in the bench's ``as_printed``, because an earlier hold than the kit's gives a negative figure under a row of at most 20 ps.

Each race trial also records when ``master`` and ``slave`` first cross 50% after the start of the edge under test, in either sense, and the level of the loaded phase when ``master`` crosses. For each case whose search ends at a lost trial the run prints a note naming the node that crossed first in that trial.

Each part has six copies in the deck, one for each hold sense and each race case, which run the later passes in one transient. The first pass runs in five rounds of the same deck. A run writes trials.csv into its folder with every trial, its verdict, its lag and, for a race trial, the two crossings and the phase's level.

The tables below come from the studies in the run of ``make liberty block signoff`` at commit 5264531 on 2026-12-21, on eight cores. The falling-edge margins are lower bounds in every cell and counterpart at both corners, because Q kept its value at every lag that let ``clkp`` settle in the 3 ns before F0. The rising edge therefore sets each race lag margin. With ideal clocks, Latches and Flip-Flops in Transistors finds a hold of about -35 ps (section Where Setup, Hold and Clock-to-Q Come From) and a race at 100 ps of ``clkb`` lag (section Clock Overlap and the C2MOS Latch). Those figures are context only.

.. list-table:: kh_lp__dfxtp_tg_1 beside sky130_fd_sc_hd__dfxtp_1 (ps)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt kh_lp
     - tt kit
     - ss kh_lp
     - ss kit
   * - hold, D rising after the edge
     - -28.9
     - -17.2
     - -53.9
     - -48.4
   * - hold, D falling after the edge
     - -51.6
     - -49.2
     - -93.8
     - -93.8
   * - race margin, rising edge, D falling
     - 86.9
     - 78.7
     - 149.1
     - 128.4
   * - race margin, rising edge, D rising
     - 71.0
     - 50.3
     - 143.9
     - 126.4
   * - race margin, falling edge, D falling
     - 699.1
     - 453.3
     - 819.2
     - 505.7
   * - race margin, falling edge, D rising
     - 703.7
     - 456.9
     - 829.8
     - 517.1
   * - race lag margin, least of the four
     - 71.0
     - 50.3
     - 143.9
     - 126.4
   * - CLK to clkb
     - 98.7
     - 86.7
     - 140.1
     - 124.5

.. list-table:: kh_lp__dfxtp_c2mos_1 beside sky130_fd_sc_hd__dfxtp_1 (ps)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt kh_lp
     - tt kit
     - ss kh_lp
     - ss kit
   * - hold, D rising after the edge
     - -54.7
     - -17.2
     - -103.9
     - -48.4
   * - hold, D falling after the edge
     - -175.0
     - -49.2
     - -350.0
     - -94.5
   * - race margin, rising edge, D falling
     - 152.9
     - 78.7
     - 269.9
     - 128.0
   * - race margin, rising edge, D rising
     - 100.0
     - 49.3
     - 220.7
     - 126.3
   * - race margin, falling edge, D falling
     - 661.2
     - 453.3
     - 712.7
     - 505.7
   * - race margin, falling edge, D rising
     - 663.5
     - 456.9
     - 712.4
     - 517.1
   * - race lag margin, least of the four
     - 100.0
     - 49.3
     - 220.7
     - 126.3
   * - CLK to clkb
     - 92.3
     - 86.7
     - 131.7
     - 124.5

.. list-table:: kh_lp__dfrtp_tg_1 beside sky130_fd_sc_hd__dfrtp_1 (ps)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt kh_lp
     - tt kit
     - ss kh_lp
     - ss kit
   * - hold, D rising after the edge
     - -32.0
     - -22.7
     - -64.8
     - -57.8
   * - hold, D falling after the edge
     - -38.3
     - -32.8
     - -64.8
     - -66.4
   * - race margin, rising edge, D falling
     - 88.9
     - 79.3
     - 145.1
     - 129.2
   * - race margin, rising edge, D rising
     - 77.5
     - 56.9
     - 165.1
     - 147.7
   * - race margin, falling edge, D falling
     - 660.3
     - 449.5
     - 710.1
     - 505.1
   * - race margin, falling edge, D rising
     - 663.7
     - 455.7
     - 711.4
     - 513.9
   * - race lag margin, least of the four
     - 77.5
     - 56.9
     - 145.1
     - 129.2
   * - CLK to clkb
     - 101.5
     - 87.0
     - 143.5
     - 125.4

Which path sets the margin
~~~~~~~~~~~~~~~~~~~~~~~~~~

In the run of ``make liberty block signoff`` at commit 5264531, the notes of the study at ss give, for the first lost trial of each rising-edge case of kh_lp__dfxtp_tg_1, the node that crossed 50% first, read from trials.csv:

.. list-table:: First lost rising-edge race trials at ss (times after the 50% point of R1)
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Part, case
     - ``clkb`` load (fF)
     - ``master`` crosses 50% (ps)
     - ``clkb`` then (V)
     - ``slave`` crosses 50% (ps)
     - lag (ps)
   * - kh_lp__dfxtp_tg_1, D falling
     - 16.875
     - 331.3
     - 0.661
     - 833.4
     - 150.7
   * - kh_lp__dfxtp_tg_1, D rising
     - 17.0625
     - 165.8
     - 1.209
     - 1028.3
     - 145.4
   * - sky130_fd_sc_hd__dfxtp_1, D falling
     - 14.625
     - 355.6
     - 0.417
     - 943.1
     - 129.9
   * - sky130_fd_sc_hd__dfxtp_1, D rising
     - 14.8125
     - 139.9
     - 1.271
     - 935.3
     - 128.2

In both cases ``master`` moves first and ``slave``, already open, follows some 500 to 860 ps later, so the race is lost in the master: the late D reaches ``master`` through the master pass gate before the gate closes, and the master keeps the new value. With D falling, ``master`` rises through the pass gate's PMOS half: it crosses 50% while ``clkb`` is at 0.66 V and ``clkp``, which turns that half off, has not yet risen. With D rising, ``master`` falls through the NMOS half, and crosses while ``clkb`` is still at 1.2 V. The D-falling margin is therefore set by the PMOS of the D input inverter and of the master pass gate against the rise of ``clkp``, and the D-rising margin by their NMOS against the fall of ``clkb``; the x2, x4 and preset cells, which keep this D path, can size it from that. The kit's cell shows the same order, with ``clkb`` at 0.42 V and 1.27 V. At tt the same notes give ``clkb`` at 0.646 V (D falling) and 1.336 V (D rising) for kh_lp__dfxtp_tg_1.

tests/test_race_runs.py repeats the reading at one point for each case, in a plain ``ngspice -b`` deck of the extracted cell at ss with the load of the first lost trial. It holds the time at which ``master`` crosses within 10 ps of the study's and the level of ``clkb`` then within 0.1 V, and finds ``slave`` crossing after ``master`` and Q lost, while a copy without the load keeps Q. The two ``clkb`` levels lie 0.55 V apart, so a swapped edge or D sense would fall outside the bound.

Retention
---------

``python -m kappa_hold.study retention CELL`` holds the cell and its counterpart with the clock stopped (``kappa_hold.retention``). Each part has four copies in one deck: the clock stops low with Q at 0 and at 1, and stops high with Q at 0 and at 1. D holds the value from the start and a rising CLK edge at 1 ns clocks it in. In the cases that stop low CLK falls again at 2.5 ns. D moves to the other value at 4 ns and stays there for 1 ms. The edges take 0.05 ns and Q carries 5 fF. RESET_B is held high.

The eight copies run in one transient at a 1 us maximum step. The corners of each piecewise-linear source are breakpoints, so the edges are resolved without a fine step over the hold, and the race test runs in a deck of its own. The deck integrates by Gear's method. With the trapezoidal rule, in a trial run of the study on kh_lp__dfxtp_tg_1 at tt before commit 3e32ad3, the supply current over the end of the hold read 1.2 nA to 21 nA in the four cases against 2.7 pA to 5.1 pA at their operating points, because the integrator rang at the long steps. With Gear's method the two agreed within 1% in the same run.

Q and both nodes of the opaque latch (``slave`` and ``slave_b`` with CLK low, ``master`` and ``master_b`` with CLK high) must stay within 10% of the supply from the rail of the value clocked in, from the start of the D move to the end of the hold. The transparent latch follows D and is not judged. A latch that has lost its value sits at the other rail and fails, and a copy whose Q is not at the value clocked in when D starts to move stops the run. retention_CASE_held is 1 when the case holds and retention_held is 1 when all four hold. retention_CASE_stray_mv is the greatest distance of a judged node from its rail over the hold, retention_stray_mv the greatest of the four, and retention_CASE_NODE_v the level of each judged node at the end.

retention_CASE_current_pa is the mean supply current over the last 100 us of the hold. After the transient the run sets the storage nodes of each copy by ``.nodeset`` to their levels at the end, holds the inputs at their final levels, and prints the supply current of the DC operating point as retention_CASE_op_pa, as the leakage study reads the state with the same CLK and Q and the other D.

The run prints its counts and cpu_s. The tables below come from the run of ``make liberty block signoff`` at commit 5264531 on eight cores. Every case of every cell and counterpart held at both corners. The stray is the greatest distance of a judged node from its rail over the hold, and the two currents are the mean over the last 100 us of the hold and the operating point of the same state.

.. csv-table:: kh_lp__dfxtp_tg_1 beside sky130_fd_sc_hd__dfxtp_1
   :header: "Corner", "Case", "Cell", "Q (V)", "opaque latch (V)", "stray (mV)", "current (pA)", "operating point (pA)"
   :widths: 8 12 8 8 26 10 12 16

   "tt", "CLK 0, Q 0", "kh_lp", "0.000", "slave 0.000, slave_b 1.800", "9.5", "4.57", "4.56"
   "tt", "CLK 0, Q 0", "kit", "0.000", "slave 0.000, slave_b 1.800", "5.5", "10.10", "10.09"
   "tt", "CLK 0, Q 1", "kh_lp", "1.800", "slave 1.800, slave_b 0.000", "14.6", "3.03", "3.02"
   "tt", "CLK 0, Q 1", "kit", "1.800", "slave 1.800, slave_b 0.000", "10.9", "6.93", "6.91"
   "tt", "CLK 1, Q 0", "kh_lp", "0.000", "master 1.800, master_b 0.000", "21.0", "4.74", "4.72"
   "tt", "CLK 1, Q 0", "kit", "0.000", "master 1.800, master_b 0.000", "14.5", "11.39", "11.38"
   "tt", "CLK 1, Q 1", "kh_lp", "1.800", "master 0.000, master_b 1.800", "9.1", "2.65", "2.64"
   "tt", "CLK 1, Q 1", "kit", "1.800", "master 0.000, master_b 1.800", "7.1", "5.64", "5.63"
   "ss", "CLK 0, Q 0", "kh_lp", "0.000", "slave 0.000, slave_b 1.600", "8.3", "14.34", "14.34"
   "ss", "CLK 0, Q 0", "kit", "0.000", "slave 0.000, slave_b 1.600", "5.1", "18.89", "18.89"
   "ss", "CLK 0, Q 1", "kh_lp", "1.600", "slave 1.600, slave_b 0.000", "12.6", "13.90", "13.90"
   "ss", "CLK 0, Q 1", "kit", "1.600", "slave 1.600, slave_b 0.000", "8.8", "16.63", "16.63"
   "ss", "CLK 1, Q 0", "kh_lp", "0.000", "master 1.600, master_b 0.000", "19.7", "14.55", "14.55"
   "ss", "CLK 1, Q 0", "kit", "0.000", "master 1.600, master_b 0.000", "15.2", "16.79", "16.79"
   "ss", "CLK 1, Q 1", "kh_lp", "1.600", "master 0.000, master_b 1.600", "9.1", "13.06", "13.06"
   "ss", "CLK 1, Q 1", "kit", "1.600", "master 0.000, master_b 1.600", "7.8", "18.65", "18.65"

.. csv-table:: kh_lp__dfxtp_c2mos_1 beside sky130_fd_sc_hd__dfxtp_1
   :header: "Corner", "Case", "Cell", "Q (V)", "opaque latch (V)", "stray (mV)", "current (pA)", "operating point (pA)"
   :widths: 8 12 8 8 26 10 12 16

   "tt", "CLK 0, Q 0", "kh_lp", "0.000", "slave 0.000, slave_b 1.800", "10.1", "4.57", "4.57"
   "tt", "CLK 0, Q 0", "kit", "0.000", "slave 0.000, slave_b 1.800", "5.6", "10.10", "10.09"
   "tt", "CLK 0, Q 1", "kh_lp", "1.800", "slave 1.800, slave_b 0.000", "8.0", "2.67", "2.66"
   "tt", "CLK 0, Q 1", "kit", "1.800", "slave 1.800, slave_b 0.000", "11.8", "6.93", "6.91"
   "tt", "CLK 1, Q 0", "kh_lp", "0.000", "master 1.800, master_b 0.000", "1.9", "5.45", "5.45"
   "tt", "CLK 1, Q 0", "kit", "0.000", "master 1.800, master_b 0.000", "14.5", "11.39", "11.38"
   "tt", "CLK 1, Q 1", "kh_lp", "1.800", "master 0.000, master_b 1.800", "1.3", "3.77", "3.74"
   "tt", "CLK 1, Q 1", "kit", "1.800", "master 0.000, master_b 1.800", "7.1", "5.64", "5.63"
   "ss", "CLK 0, Q 0", "kh_lp", "0.000", "slave 0.000, slave_b 1.600", "8.5", "13.35", "13.35"
   "ss", "CLK 0, Q 0", "kit", "0.000", "slave 0.000, slave_b 1.600", "4.6", "18.89", "18.89"
   "ss", "CLK 0, Q 1", "kh_lp", "1.600", "slave 1.600, slave_b 0.000", "6.3", "14.24", "14.24"
   "ss", "CLK 0, Q 1", "kit", "1.600", "slave 1.600, slave_b 0.000", "9.5", "16.63", "16.63"
   "ss", "CLK 1, Q 0", "kh_lp", "0.000", "master 1.600, master_b 0.000", "1.9", "13.49", "13.49"
   "ss", "CLK 1, Q 0", "kit", "0.000", "master 1.600, master_b 0.000", "15.2", "16.79", "16.79"
   "ss", "CLK 1, Q 1", "kh_lp", "1.600", "master 0.000, master_b 1.600", "1.8", "13.44", "13.44"
   "ss", "CLK 1, Q 1", "kit", "1.600", "master 0.000, master_b 1.600", "7.8", "18.65", "18.65"

.. csv-table:: kh_lp__dfrtp_tg_1 beside sky130_fd_sc_hd__dfrtp_1
   :header: "Corner", "Case", "Cell", "Q (V)", "opaque latch (V)", "stray (mV)", "current (pA)", "operating point (pA)"
   :widths: 8 12 8 8 26 10 12 16

   "tt", "CLK 0, Q 0", "kh_lp", "0.000", "slave 0.000, slave_b 1.800", "7.3", "3.51", "3.50"
   "tt", "CLK 0, Q 0", "kit", "0.000", "slave 0.000, slave_b 1.800", "6.4", "10.03", "10.01"
   "tt", "CLK 0, Q 1", "kh_lp", "1.800", "slave 1.800, slave_b 0.000", "13.3", "2.96", "2.94"
   "tt", "CLK 0, Q 1", "kit", "1.800", "slave 1.800, slave_b 0.000", "14.8", "9.95", "9.93"
   "tt", "CLK 1, Q 0", "kh_lp", "0.000", "master 1.800, master_b 0.000", "13.7", "5.25", "5.25"
   "tt", "CLK 1, Q 0", "kit", "0.000", "master 1.800, master_b 0.000", "16.8", "11.32", "11.31"
   "tt", "CLK 1, Q 1", "kh_lp", "1.800", "master 0.000, master_b 1.800", "12.8", "4.17", "4.15"
   "tt", "CLK 1, Q 1", "kit", "1.800", "master 0.000, master_b 1.800", "9.9", "8.70", "8.69"
   "ss", "CLK 0, Q 0", "kh_lp", "0.000", "slave 0.000, slave_b 1.600", "5.8", "15.29", "15.29"
   "ss", "CLK 0, Q 0", "kit", "0.000", "slave 0.000, slave_b 1.600", "6.5", "15.65", "15.65"
   "ss", "CLK 0, Q 1", "kh_lp", "1.600", "slave 1.600, slave_b 0.000", "11.1", "15.37", "15.37"
   "ss", "CLK 0, Q 1", "kit", "1.600", "slave 1.600, slave_b 0.000", "12.1", "16.14", "16.14"
   "ss", "CLK 1, Q 0", "kh_lp", "0.000", "master 1.600, master_b 0.000", "18.6", "17.22", "17.22"
   "ss", "CLK 1, Q 0", "kit", "0.000", "master 1.600, master_b 0.000", "18.3", "14.79", "14.79"
   "ss", "CLK 1, Q 1", "kh_lp", "1.600", "master 0.000, master_b 1.600", "11.8", "15.64", "15.64"
   "ss", "CLK 1, Q 1", "kit", "1.600", "master 0.000, master_b 1.600", "10.5", "19.57", "19.57"

The planted fault tests/faults/removed_feedback_gate.patch leaves the slave's clocked feedback inverter out of kh_lp__dfxtp_tg_1, in its schematic and its layout, so that ``slave`` holds only as charge while CLK is low. signoff's faults check runs it twice, once against retention_held_dfxtp_tg_1 and once against leakage_held_dfxtp_tg_1, and in the clean-clone run of .ci/run at commit 3e32ad3 both rows read 0 at tt and at ss. In the retention bench the case that stops the clock low with Q at 0 lost its value at both corners, with a stray of 199.3 mV at tt and 177.2 mV at ss against 180 mV and 160 mV allowed. The two corners failed in different ways. A transient of the faulted cell's extracted netlist with the bench's waves, run outside signoff, shows that the slave pass gate left ``slave`` at -0.14 V at tt and -0.17 V at ss when CLK fell, and that the D move pulled it briefly to -0.15 V and -0.18 V. At tt ``slave`` then rose to 0.199 V by the end of the hold. At ss it rose only to 0.137 V, within the limit, and the case failed on the -0.177 V at the D move. The case that stops low with Q at 1 strayed 43.0 mV at tt and 122.7 mV at ss, and the cases that stop high held. In the leakage study the operating point lost all four states with CLK low at tt and three of them at ss, with ``slave`` at 0.591 V or 1.062 V at tt and at 0.327 V or 1.453 V at ss. In the signoff run of the timing closure of kh_lp__dfxtp_tg_1 (doc/sizing.rst), where the patch also gives the slave pass gate's PMOS 0.42/0.18 um because the gate no longer ends a jogged pair, the retention entry read 0 at tt only: the case that stops low with Q at 0 strayed 201.0 mV at tt, and 153.8 mV at ss against 160 mV allowed, so at ss it held. The leakage entry still read 0 at both corners, with three states lost at ss. In the run of ``make liberty block signoff`` at commit 5264531 the retention entry again read 0 at tt only, with a stray of 200.8 mV at tt and 158.3 mV at ss in the case that stops low with Q at 0, and the leakage entry read 0 at both corners, with three states lost at ss. The faults check passes on a row that fails at one corner, so the fault is still caught, but at ss the retention row no longer sees it.

Counterpart nets
----------------

The kit's layout labels only its ports, so the counterpart's inner nets are named by position. ``kappa_hold.study.ROLE_MAPS`` gives the net of each role for each counterpart, read from its extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Role
     - driven by devices whose gates are
     - sky130_fd_sc_hd__dfxtp_1
     - sky130_fd_sc_hd__dfrtp_1
   * - clkb
     - CLK
     - a_27_47
     - a_27_47
   * - clkp
     - clkb
     - a_193_47
     - a_193_47
   * - master
     - clkb and clkp
     - a_466_413
     - a_543_47
   * - master_b
     - master
     - a_634_159
     - a_761_289
   * - slave
     - clkb and clkp
     - a_891_413
     - a_1108_47
   * - slave_b
     - slave
     - a_1059_315
     - a_1283_21

Each run checks the map on the netlist that it simulates, and on the kh_lp cell the names themselves, and stops when a net is missing or is not driven as the table says.

Second figures
--------------

Each paragraph names the run that it was worked from.

Setup. In the signoff run at commit f197501, before kh_lp__dfxtp_c2mos_1 was resized, for that cell at ss (``signoff sim signoff/kh_lp.toml setup_dfxtp_c2mos_1 --corner ss``), D rising, CLK to Q was 688.945 ps with D 1000 ps early, so a trial works up to 757.840 ps. The first pass found 192 ps working (700.939 ps) and -64 ps failing. The midpoints 64, 128, 96, 112, 120, 116 and 118 ps followed, and the last two gave 764.971 ps and 759.023 ps, both failing, against 756.848 ps at 120 ps. The bracket is 118 ps to 120 ps, and setup_rise_ps is 120. A plain ``ngspice -b`` sweep of D arrival in 5 ps steps at a 5 ps maximum step (tests/test_characterise_runs.py) has 115 ps failing and 120 ps working for D rising, and 335 ps failing and 340 ps working for D falling, where the study gives 336 ps.

Clock energy. These figures come from the run of ``signoff run signoff/kh_lp.toml --only spec`` at commit 2a4ef65, before kh_lp__dfxtp_tg_1 was resized. For kh_lp__dfxtp_tg_1 at tt, the extracted netlist has 6.02 fF of wiring on CLK, ``clkb`` and ``clkp`` together, and twelve gates of 0.42 um by 0.15 um on them. The Liberty's CLK capacitance (1.642 fF) less the 0.48 fF of wiring on CLK leaves 0.58 fF for each of the two gates that CLK drives, so the twelve gates hold about 7.0 fF. The 13.0 fF, switched once per cycle, take C V squared = 13.0 fF x 1.8 V x 1.8 V = 42.1 fJ, 9% under the study's 46.1 fJ. The rest was not estimated, and includes the drain junctions of the two clock inverters and their crossing current. Without the CLK source the study gives 40.81 fJ, so the pin's share is 5.33 fJ per cycle, against 1.642 fF x 1.8 V x 1.8 V = 5.32 fJ for the Liberty's pin capacitance.

Hold. In the signoff run of the timing closure of kh_lp__dfxtp_tg_1 the study gives that cell at tt a hold of -29.7 ps with D rising and -53.1 ps with D falling. tests/test_race_runs.py runs both in a plain ``ngspice -b`` deck at a 1 ps step: a D change 2 ps after each hold keeps Q, and one 5 ps before it loses Q. A second test reads the Liberty's hold table between its points at 0.01 and 0.5 ns for CLK slew 0.15 ns and D slew 0.05 ns and holds each sense within 12 ps of the study, the bound that the coarse grid allowed when the test was written (-29.4 and -22.4 ps against -21.9 and -14.1 ps in the run at commit f197501). With the sizes of the timing closure the table gives -37.7 ps with D rising, within the bound, and -67.1 ps with D falling, 13.9 ps from the study: the case with D falling stayed in as a listed miss, marked to fail, until the cells were redrawn by the layout model, after which it passed in the clean-clone run of .ci/run at commit 6541931 and lost its mark. In that run the plain deck of the race test at ss kept Q at the clkb lag of the first lost rising-edge trial with D rising (within 41 mV of 0), where the study's shared transient lost it, and that test stays in as a listed miss, marked to fail. In the run of make liberty block signoff at commit 5264531 the same deck kept Q within 1 mV of 0. The table's hold with D falling runs from -79.2 ps at the 0.01 ns D slew to -316.7 ps at 0.5 ns with CLK at 0.01 ns, and from -79.2 to +31.3 ps over the CLK slews, so the straight line between the points is a poor guide at 0.05 ns.

Race margin. In the same run the least case of kh_lp__dfxtp_tg_1 at tt is the rising edge with D rising, 73.6 ps. tests/test_race_runs.py loads ``clkb`` in a plain deck with the capacitance that the study's trials give for the margin less and plus 5 ps of lag, found on the line between the trials around each, reads each lag against an unloaded copy in the same deck within 2 ps, and finds Q kept at the first and lost at the second. The section Which path sets the margin gives the second simulation of the race path at ss.

Retention current. tests/test_retention_runs.py reads the retention and leakage runs of the last signoff run. In the clean-clone run at commit 3e32ad3, kh_lp__dfxtp_tg_1 at tt with the clock stopped low and Q at 1 drew 2.986 pA over the last 100 us of the 1 ms hold, and the leakage study gave the state ``!CLK&!D&Q`` 5.338 pW, which is 2.966 pA at 1.8 V. The two lie 0.7% apart, within the test's 10%.

Leakage. The study and the characteriser run one leakage code. tests/test_characterise_runs.py compares its operating point for the state ``!CLK&D&!Q`` of kh_lp__dfxtp_tg_1 at tt with a 400 us transient hold at a 1 ns maximum step, within 10%. The counterparts were not held in a transient.

Time
----

Each study command prints ``cpu_s``, the CPU time of its process and of its ngspice, for its cell and corner with the counterpart included. In the clean-clone run of .ci/run at commit c717329 on eight cores the fifteen study commands at two corners gave these figures, from least to greatest over the three cells and two corners.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Study
     - CPU time per cell and corner (s)
     - Runs of ngspice
   * - setup
     - 4.1 to 6.8
     - 11 transients of 4 copies
   * - energy
     - 2.3 to 3.4
     - 1 transient of 4 copies
   * - leakage
     - 6.4 to 21.1
     - 1 transient and 1 operating point of 16 or 24 copies
   * - hold_race
     - 15.2 to 21.5
     - 11 transients of 12 copies
   * - retention
     - 4.2 to 6.5
     - 1 transient of about 1070 points and 1 operating point of 8 copies

Together the studies took 34.7 to 57.0 CPU-seconds per cell and corner, as in the run at 3e32ad3 (34 to 57), within the 2.3 CPU-minutes of the architecture's study line, and the retention study within the 0.2 CPU-minutes (12 s) set for it. The setup study took about 90 s per cell and corner as a sweep of 72 points before it searched by bisection (commit 2a4ef65). In the signoff run at commit f197501 on eight cores, before the retention study, the other four commands took 43 to 68 CPU-seconds per cell and corner with the same counts, which shows how far the figures move between runs on one machine. doc/ci.rst gives the stage times of .ci/run.

Each command also prints its counts and the CPU time that ngspice took to load the deck and models, as ``transients``, ``operating_points``, ``model_loads`` and ``cpu_load_s`` beside ``cpu_s``; these are measurements and gate nothing. The profile below comes from ``signoff sim signoff/kh_lp.toml BENCH --corner tt`` for each study of kh_lp__dfrtp_tg_1, the cell with the most states and tables, run one at a time on one core of the otherwise idle build machine at commit 49322bf on 2026-12-20. The rest of ``cpu_s`` after the load is the simulation and the Python process, whose imports take about a second.

.. list-table::
   :header-rows: 1
   :widths: 20 30 16 16 18

   * - Study
     - Runs of ngspice, with the counterpart
     - model load (s)
     - rest (s)
     - cpu_s
   * - setup
     - 11 transients, 1 load
     - 0.9
     - 3.6
     - 4.5
   * - energy
     - 1 transient, 1 load
     - 0.9
     - 1.6
     - 2.5
   * - leakage
     - 1 transient and 1 operating point of 24 copies, 1 load
     - 7.5
     - 8.1
     - 15.6
   * - hold_race
     - 11 transients, 1 load
     - 2.1
     - 13.7
     - 15.8
   * - retention
     - 1 transient of 1068 points and 1 operating point, 1 load
     - 2.0
     - 4.8
     - 6.8
   * - all five
     - 25 transients, 2 operating points, 5 loads
     - 13.4
     - 31.8
     - 45.2

The five studies of the clear cell at tt took 45.2 CPU-seconds, 0.75 CPU-minutes, against the architecture's 2.3 for all studies of a cell and corner. The signoff header that each study includes lists the kit's model files rather than reading the whole library, so a load costs the expansion of the copies' devices: the leakage study's 24 copies took 7.5 s of it. Because the studies sit at a third of their line, the levers that the characterisation issue named for them were weighed and not built: one run of a counterpart serving every kh_lp cell set beside it (the counterpart is one of the two parts of each deck; its share of the time was not measured apart), and one process for all the studies of a cell and corner, which would save four of the five model loads but put every study's rows under one bench. The stage times of .ci/run on eight and on two cores are in doc/ci.rst.
