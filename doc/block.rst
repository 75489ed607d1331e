Routed block
============

The block ``flop_chain`` places and routes every drawn kh_lp cell beside sky130_fd_sc_hd logic, so that signoff's routed check can show the cells working in a real block. ``make block`` writes its RTL with ``kappa_hold.block``, runs OpenROAD-flow-scripts from ``$FLOW_HOME`` on the sky130hd platform through the ``finish`` target, and copies 6_final.odb and 6_final.gds into build/block/, where the ``[routed]`` table of signoff/kh_lp.toml points. The flow's own ``lvs`` target is not run, because it fails on this installation, and signoff's routed check runs DRC and LVS on the final GDS.

Circuit
-------

The block is a linear-feedback shift register. Its stages take turns between kh_lp cells and sky130_fd_sc_hd__dfxtp_1, and each drawn kh_lp cell takes eight stages, so the register grows by sixteen stages with each drawn cell. Eight copies, not four, are placed so that each cell lands in rows of both orientations: with four copies the placer put every kh_lp__dfrtp_tg_1 of the 23-site layout in FS rows. With the three central cells the register has 48 stages and the taps 48, 47, 21 and 20 of a maximal-length register. tests/test_block.py clocks the 8-, 16- and 24-stage registers through all 2^n - 1 states, and shows for every length of its table that x has order 2^n - 1 modulo the register's polynomial, a test that it checks against the clocked 8- and 16-stage registers. Two sky130_fd_sc_hd__xor2_1 and one sky130_fd_sc_hd__xnor2_1 form the feedback. The feedback is an XNOR, so the all-zero state left by a clear runs on. RESET_B of each kh_lp__dfrtp_tg_1 is the block input ``rst_n``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - clk
     - clock of every stage
   * - rst_n
     - clear, active low, of the kh_lp__dfrtp_tg_1 stages
   * - q
     - the last stage

The RTL names only drawn cells, so a cell that is not drawn has no instance (DR9), and a drawn cell with no GDS stops ``make block``.

Configuration
-------------

block/config.mk adds the built kh_lp LEF, GDS and tt Liberty to the platform with ``ADDITIONAL_LEFS``, ``ADDITIONAL_GDS`` and ``ADDITIONAL_LIBS``, at a core utilisation of 25%. The flow writes only into build/block/work (``WORK_HOME``), and nothing in the platform is copied or changed. block/constraint.sdc sets a 5 ns clock and gives its reason.

After the flow, ``python -m kappa_hold.block orientations`` reads the final DEF and fails unless each drawn kh_lp cell has eight instances at least, in rows of both orientations.

Results
-------

The figures are from ``make cells liberty views block signoff`` on 2026-12-20 after the resizing of kh_lp__dfxtp_tg_1 (doc/sizing.rst), the 48-stage block, in the working tree on eight cores. The block was placed and routed again with the resized kh_lp__dfxtp_c2mos_1 and kh_lp__dfrtp_tg_1 in the run of the same command on 2026-12-21 that resized the clear cell, where the orientations check and signoff's routed check passed, but the figures below were not read again. The area and instance figures are those of logs/sky130hd/flop_chain/base/6_report.json under build/block/work; the slacks come from OpenROAD on 6_final.odb with 6_final.sdc, 6_final.spef, the platform's tt Liberty and build/lib/kh_lp__tt_025C_1v80.lib, with propagated clocks (report_worst_slack, report_checks and report_check_types -violators).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - die, core
     - 68.55 by 68.55 um, core 1.38 to 67.16 by 2.72 to 65.28 um (4115 um2)
   * - cell area after routing, utilisation
     - 1285 um2, 31%
   * - clock period
     - 5 ns
   * - worst setup slack at tt (report_worst_slack)
     - 2.92 ns
   * - worst register-to-register setup slack
     - 4.10 ns, u_stage_21 (kh_lp__dfxtp_c2mos_1) to u_stage_1 (kh_lp__dfxtp_tg_1)
   * - worst hold slack
     - 0.33 ns, u_stage_42 to u_stage_43
   * - slew, capacitance and fanout violations
     - 0

.. list-table:: Instances in the final design (6_report.json) and the rows of the kh_lp cells (kappa_hold.block orientations)
   :header-rows: 1
   :widths: 60 20 20

   * - Cells
     - count
     - in N rows / FS rows
   * - kh_lp__dfxtp_tg_1
     - 8
     - 2 / 6
   * - kh_lp__dfxtp_c2mos_1
     - 8
     - 2 / 6
   * - kh_lp__dfrtp_tg_1
     - 8
     - 4 / 4
   * - sky130_fd_sc_hd__dfxtp_1
     - 24
     -
   * - xor2_1 and xnor2_1 of the feedback
     - 3
     -
   * - clock buffers and inverters of the clock tree
     - 6, 2
     -
   * - buffers that the flow added, antenna cell
     - 2, 1
     -
   * - tap cells
     - 50
     -
   * - fill cells
     - 393
     -

Path against the Liberty
------------------------

This comparison was made once, on the earlier 24-stage block with the TG cell as it was then sized, and was not repeated for this run.

The longest register-to-register path runs from u_stage_17 (kh_lp__dfrtp_tg_1) through u_tap_b and u_feedback into D of u_stage_1 (kh_lp__dfxtp_tg_1). OpenROAD reported it with slews and loads after routing, from 6_final.odb with its SPEF, and each stage was then read from the Liberty tables by bilinear interpolation between the neighbouring points.

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Arc
     - input slew, load
     - OpenROAD (ns)
     - Liberty (ns)
   * - kh_lp__dfrtp_tg_1 CLK to Q, rise
     - 0.121 ns, 10.7 fF
     - 0.4979
     - 0.4977
   * - sky130_fd_sc_hd__xor2_1 B to X, rise
     - 0.156 ns, 5.4 fF
     - 0.1917
     - 0.1916
   * - sky130_fd_sc_hd__xnor2_1 B to Y, rise
     - 0.157 ns, 4.3 fF
     - 0.1454
     - 0.1452
   * - kh_lp__dfxtp_tg_1 setup of D rising
     - CLK 0.121 ns, D 0.145 ns
     - 0.1178
     - 0.1178

The path's cell delays add to 0.8345 ns from the Liberty against 0.8358 ns in OpenROAD, which adds 0.8 ps of wire delay, so the two agree within 0.2%.
