Studies
=======

The studies set each drawn central cell beside its counterpart in sky130_fd_sc_hd (sky130_fd_sc_hd__dfxtp_1 for kh_lp__dfxtp_tg_1 and kh_lp__dfxtp_c2mos_1, sky130_fd_sc_hd__dfrtp_1 for kh_lp__dfrtp_tg_1). Each is a ``[[bench]]`` command of signoff/kh_lp.toml, ``python -m kappa_hold.study setup|energy|leakage CELL``, which ``signoff run`` runs at tt and ss. The command includes signoff's header (models, options, temperature) and the cell's netlist with parasitics that signoff hands it, and the counterpart's netlist that ``signoff extract`` wrote into build/extracted during ``make``. Both cells run in one ngspice process, which loads the models once, and each prints its figures as ``name = number``, the counterpart's with the prefix ``kit_``, and then each ratio of the kh_lp figure over the kit's. doc/comparison.rst holds the figures of the last run, and the specification's rows on the ratios are in signoff/kh_lp.toml.

Studies
-------

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Study
     - Method
     - Figures
   * - setup
     - CLK slew 0.15 ns, D slew 0.05 ns, 5 fF on Q. D rises, and in another copy falls, ts before the CLK edge (50% to 50%), over the fixed list 1000 ps, then 600 ps down to -100 ps in steps of 10 ps, twelve times at a time in one transient. Setup is read where CLK to Q has grown by 10% over its value at 1000 ps, on the line between the two points around it. Where the point past 10% did not capture, the last point within it is taken and the run prints a note. The sweep is written to sweep.csv in the run folder, and ``make plots`` draws the tt sweeps into build/doc.
     - clk_to_q_rise_ps, clk_to_q_fall_ps, setup_rise_ps, setup_fall_ps, and the ratios of CLK to Q and of setup plus CLK to Q for each edge
   * - energy
     - The clock runs at 250 MHz with a 0.15 ns slew and 5 fF on Q, with D held low in one copy and high in another. After two cycles, the VPWR charge of four cycles plus the charge that the CLK source gives on its rising edges, times the supply, over four; the figure is the mean of the two data levels.
     - clock_energy_fj (with the CLK pin's charge), clock_energy_vpwr_fj, ratio_clock_energy
   * - leakage
     - The characteriser's leakage code (``kappa_hold.characterise.leakage``) on both cells: each state clocked in by a short transient, then a DC operating point with ``.nodeset`` on the storage nodes, failing unless every node of each opaque latch lands within 10% of a rail. Eight states of CLK, D and Q, and four more with RESET_B low for the reset cells.
     - the VPWR power of each state, the worst and the mean, and their ratios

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

These were worked once from the outputs of the run that doc/comparison.rst names.

Setup. For kh_lp__dfxtp_tg_1 at tt, D rising, CLK to Q was 405.251 ps at 1000 ps, so the limit is 445.776 ps. The sweep gives 442.832 ps at ts = 70 ps and 456.654 ps at 60 ps. On the line between them the limit falls at 70 - 10 x (445.776 - 442.832) / (456.654 - 442.832) = 67.870 ps, the printed setup_rise_ps of 67.8702.

Clock energy. For kh_lp__dfxtp_tg_1 at tt, the extracted netlist has 6.02 fF of wiring on CLK, ``clkb`` and ``clkp`` together, and twelve gates of 0.42 um by 0.15 um on them. The Liberty's CLK capacitance (1.642 fF) less the 0.48 fF of wiring on CLK leaves 0.58 fF for each of the two gates that CLK drives, so the twelve gates hold about 7.0 fF. The 13.0 fF, switched once per cycle, take C V squared = 13.0 fF x 1.8 V x 1.8 V = 42.1 fJ, 9% under the study's 46.1 fJ. The rest was not estimated, and includes the drain junctions of the two clock inverters and their crossing current. Without the CLK source the study gives 40.81 fJ, so the pin's share is 5.33 fJ per cycle, against 1.642 fF x 1.8 V x 1.8 V = 5.32 fJ for the Liberty's pin capacitance.

Leakage. The study and the characteriser run one leakage code. tests/test_characterise_runs.py compares its operating point for the state ``!CLK&D&!Q`` of kh_lp__dfxtp_tg_1 at tt with a 400 us transient hold at a 1 ns maximum step, within 10%. The counterparts were not held in a transient.

Time
----

``signoff run signoff/kh_lp.toml --only spec``, which runs the nine study commands at two corners and nothing else, took 146 s of wall time and 11.7 CPU-minutes on eight cores (commit 2a4ef65). The setup sweeps take most of it, about 90 s for each cell and corner. In .ci/run the whole signoff run, studies included, took 162 s and 13.7 CPU-minutes on eight cores, and 405 s and 13.0 CPU-minutes on two (doc/ci.rst); before the studies it took about 21 s on eight cores.
