Design review
=============

Each finding of a design review is kept here with its failing case, its severity, the fix and the test or run that covers it. A part that does not exist yet is marked open, not built.

Architecture
------------

Findings DR1 to DR12 come from Design review of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With a forward NAND in both latches, clear forces Q high through the master and low through the slave. Releasing RESET_B while CLK is high then moves Q without a clock edge, and a slave NAND on SET_B drives Q low.
     - high
     - Each forcing gate drives the node that must go high. Clear uses the master feedback gate and the slave forward gate, preset the mirror, and set-plus-reset uses three-input gates with preset winning.
     - signoff logic at tt and ss on the extracted kh_lp__dfrtp_tg_1, through every vector and state, and signoff arcs at the recovery and removal points, in the whole signoff run of ``make`` (see Characterisation for the run). tests/test_netlist.py checks that the pull-up devices of the two clear NANDs drive ``master_fb_pm`` and ``slave_b``, and the series paths of the master's clocked NAND and the slave's clocked inverter. The probe deck tests/cases/probe/dfrtp_clear_release_ss.sp was run at ss on the cell extracted by signoff extract, first on the cell with its first sizes and again on the resized cell (``ngspice -b tests/cases/probe/dfrtp_clear_release_ss.sp`` on 2026-12-21, on the netlist of ``make liberty`` in the working tree of the commit that resized it). Both times Q stayed low after RESET_B was released with CLK low and with CLK high (5 mV at 14.9 ns on the resized cell), and rose at the next rising edge with D high. It was run again in the kit's compatibility mode on the netlist of ``make liberty`` at commit 5264531 (``ngspice -b`` from the project root, whose start-up file .spiceinit sets the mode), and Q stayed low (6 mV at 14.9 ns) and rose at the next rising edge. A trial sizing of the resized cell with 0.42 um PMOS in the clocked NAND failed it (Q at 1.31 V at 14.9 ns), and the NAND's RESET_B PMOS is 1.0 um for that reason (doc/sizing.rst).
   * - DR2
     - At the default gmin of 1e-12 S each reverse-biased junction shunts about 1.8 pA, which is more than the cell leaks.
     - high
     - gmin 1e-15 and one ngspice thread for every simulation, set in the locked limits file.
     - signoff lock (the committed limits copy holds both settings), and tests/test_characterise_runs.py: every leakage state of kh_lp__dfxtp_tg_1 at tt moves by less than 2% when gmin drops to 1e-16.
   * - DR3
     - A pfet_01v8_hvt of W = 0.42 um and L from 0.45 to 0.6 um stops ngspice at ss in BSIM4 parameter checking, which voids every deck at that corner.
     - high
     - One table of allowed sizes for every device and every fault patch.
     - tests/test_sizes.py loads every size of the table at tt, ss and ff with a one-device operating point, and shows that W = 0.42 um, L = 0.5 um stops ss and is caught. Fault patches are open, not built.
   * - DR4
     - One model load per deck and one candidate per instance puts characterisation far over its time budget.
     - high
     - One ngspice process runs a table as a loop of ``alterparam``, ``reset`` and ``tran``, within 150 transients and 8 model loads per cell and corner.
     - tests/test_characterise.py holds the planned counts of every drawn cell to the budget (85 transients, 41 more for each asynchronous pin, 8 model loads), with a count just past each limit failing, and each characterisation run prints its counts and CPU time and fails over the budget. The counts, times and profile are in Characterisation.
   * - DR5
     - Single-threaded simulations spread over a pool take about 87 minutes on two cores.
     - high
     - The CI budget is kept in CPU-minutes and CI is timed with two workers (``make NPROC=2``).
     - The CPU time of characterisation and the wall time of CI on eight cores and on two are given in doc/ci.rst, with the runs that made them.
   * - DR6
     - The race margin depends on CLK slew, and a fixed capacitor list can step past the failing point.
     - medium
     - The race bench drives CLK with a 0.15 ns slew, bisects the added capacitance over a fixed number of passes, prints the CLK-to-``clkb`` delay and runs the kit's dfxtp_1 in the same bench.
     - The race test of ``python -m kappa_hold.study hold_race`` (doc/studies.rst, section Hold and race) for each central cell and its counterpart at tt and ss, in the signoff run of 2026-12-21 in the working tree of the commit that closed the timing rows of kh_lp__dfxtp_tg_1, on eight cores. There kh_lp__dfxtp_tg_1's race lag margin is 73.6 ps at tt and 155.2 ps at ss, 23.3 and 28.7 ps over sky130_fd_sc_hd__dfxtp_1's, and each race trial records when ``master`` and ``slave`` cross (doc/studies.rst, section Which path sets the margin). tests/test_race.py holds the search to a margin just past 40 ps in each case, and tests/test_race_runs.py repeats the least case of kh_lp__dfxtp_tg_1 at tt in plain decks at the margin less and plus 5 ps of lag, and the first lost trial of each rising-edge case at ss. In the same run signoff's faults check caught the fault lagging_clkb (tests/faults/lagging_clkb.patch), whose ``clkb`` falls 154.2 ps late at tt and 258.4 ps late at ss: the race margin row read 0 ps and race_kept 0 at both corners. The signoff run at commit f197501 had covered the row before the timing closure, with margins of 48.3 and 85.7 ps.
   * - DR7
     - A plain operating point leaves the held latch metastable, and leakage read soon after the last edge is high.
     - medium
     - Each state is clocked in by a short transient, then read as a DC operating point with ``.nodeset`` on the storage nodes, which must land within 10% of a rail.
     - ``kappa_hold.characterise.leakage.table_leakage`` fails a run whose opaque latch or Q is not at the rail of the value clocked in (tests/test_characterise.py), and tests/test_characterise_runs.py compares the operating point of one state of kh_lp__dfxtp_tg_1 at tt with a 400 us hold at a 1 ns maximum step, within 10%.
   * - DR8
     - Building views in place makes the rebuilt check compare each file with itself.
     - medium
     - Every stage writes into build/, signoff judges build/, and ``make views`` refreshes the committed copies.
     - signoff rebuilt for lef/, lib/, spice/ and verilog/.
   * - DR9
     - A block RTL naming all nine cells stops Yosys while only the central cells exist.
     - medium
     - The catalogue marks the drawn cells, and the signoff cell list, the views and the block RTL are made from it.
     - tests/test_catalogue.py (the signoff cell list equals the drawn cells), tests/test_netlist.py (an undrawn cell has no module) and tests/test_block.py (the block RTL holds each drawn cell four times and no undrawn cell, and a drawn cell with no layout stops it).
   * - DR10
     - Staged signoff runs cost a third of a run and one more block beyond the budget.
     - medium
     - One whole signoff run, after a build in the order central cells, block, Liberty, other cells.
     - ``make`` runs the cells, the Liberty, the block and then one whole signoff run. The stage times are printed in the CI log (see Characterisation and Routed block).
   * - DR11
     - A 1 ms retention hold in a deck that also resolves the clock edge needs about 100 million steps.
     - medium
     - The race and retention tests are separate decks, and the retention deck uses a 1 us maximum step with breakpoints at each edge.
     - The retention bench ``python -m kappa_hold.study retention`` (doc/studies.rst, section Retention) is a bench of its own for each central cell, apart from the hold and race bench. It runs the four cases of the cell and its counterpart as eight copies in one transient at a 1 us maximum step, with the corners of each source as breakpoints. In the clean-clone run at commit 3e32ad3 each run took about 1070 time points and 4.4 to 7.8 CPU-seconds per cell and corner, model load included.
   * - DR12
     - With the clock stopped low the master is transparent, so holding every storage node to its old level fails every good cell.
     - low
     - In each clock state only Q and the nodes of the opaque latch are judged.
     - tests/test_retention.py: a master that follows D with the clock stopped low is not judged, and a case whose opaque latch is at the other rail fails. In the clean-clone run at commit 3e32ad3 all four cases held in every central cell and counterpart at tt and ss.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - The race test only tries the rising CLK edge. At the falling edge ``clkb`` rises while ``clkp`` is still high, both NMOS of the master and slave input gates conduct, and D can pass both latches half a cycle early.
     - high
     - At each added lag, on ``clkp`` as well as on ``clkb``, the race bench also applies a falling CLK edge with D opposite to Q, and reports the smallest margin.
     - The race test's falling-edge cases load ``clkp`` with D settled opposite to Q (doc/studies.rst, section Hold and race), in the signoff run at commit f197501 on eight cores. In that run no cell lost its value at the falling edge at any lag that let ``clkp`` settle in the 3 ns before F0, so these margins are lower bounds and the rising edge sets each margin. The case holds for the plan. The probe decks tests/cases/race/falling_edge_tt.sp and falling_edge_ss.sp were run on the extracted kh_lp__dfxtp_tg_1 with a capacitor added on ``clkp``. Q stayed low through the falling edge with no added load at both corners. It rose at the falling edge with 160 fF added at tt and with 40 fF added at ss (20 fF held).
   * - DR14
     - The locked limits file has no rows for the study figures, so the studies would gate nothing.
     - medium
     - The signoff configuration adds rows race_kept (at least 1), race_lag_margin_ps (at least 40) and retention_held (at least 1) at every corner. The bars relative to the kit need the kit benches.
     - signoff spec. The rows race_kept, race_lag_margin and retention_held stand in the locked limits file for each central cell, run by the hold and race bench and the retention bench at tt and ss. The bars on CLK to Q, setup plus CLK to Q, clock energy and worst-state leakage relative to the kit are rows of the locked limits file for each drawn central cell, run by the studies. The race margin relative to the kit is a row as well (race_lag_margin_kit), met by all three cells at tt and ss in the signoff run of the clean-clone run at 6e188de.
   * - DR15
     - Pins placed at x = 0.17 + 0.34 k um do not move with the 0.46 um site, so a placed or flipped cell can leave a pin off its track.
     - medium
     - Pins are placed at x = 0.23 + 0.46 k um and y = 0.17 + 0.34 k um, which hold at every site and flip.
     - tests/test_layout.py (each pin of every drawn cell is labelled on such a crossing, with no met1 of the cell within a via pad and its spacing of it), and signoff routed on the block flop_chain, where every pin of the twelve kh_lp instances is reached by the router (doc/block.rst).

Third review
------------

Findings DR16 to DR20 come from Design review of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR16
     - The kit's GDS labels only the ports, so the extracted counterpart names its inner nets by position, and a bench cannot load ``clkb`` or set ``.nodeset`` on the storage nodes by name.
     - medium
     - ``kappa_hold.study`` keeps a map from kit net to role for each counterpart, and the bench fails when a mapped net is missing or is not driven by devices whose gates are the expected nets. Counterparts are extracted by ``signoff extract`` in ``make``.
     - tests/test_study.py: the map holds on a counterpart cut from the extracted sky130_fd_sc_hd__dfxtp_1, fails when the master pass gate is cut away, and fails for a net that the counterpart lacks. Each study run checks the map on the netlist it simulates.
   * - DR17
     - With the clock stopped high, the kit's dfxtp_1 at tt leaks 5.63 pA with Q = 1 and D = 0 and 10.05 pA with D = 1, so a ``when`` on CLK and Q alone has no single value.
     - medium
     - Eight states of CLK, D and Q in the Liberty and in the study; the bar takes the worst of the eight, and cell_leakage_power is their mean.
     - The characteriser writes the eight states (twelve with RESET_B), and the study reads the same states with the same code (``kappa_hold.characterise.leakage``). In the studies' run of doc/comparison.rst the kit's dfxtp_1 at tt drew 10.13 pW (5.63 pA) and 18.09 pW (10.05 pA) in those two states.
   * - DR18
     - At ss the drain junctions leak as much as the channels, so a design led by the count of off devices aims at the smaller term.
     - medium
     - The first leakage figure of each state adds the junction leakage of every internal node, and the sweep uses drawn areas.
     - The leakage sweep simulates each size bare and with its drawn drain at tt, ss and ff, and the first figure of each state adds the junction leakage of the extracted areas and perimeters (doc/leakage.rst, doc/leakage_sweep.rst; tests/test_first_figure.py and tests/test_sweep.py). The studies simulate the extracted netlists, whose devices carry their drawn diffusion areas. kh_lp__dfxtp_tg_1 was resized from these figures (doc/sizing.rst): every NMOS is 0.42/0.15 um, the width at which nfet_01v8 leaks least at ss, and the clocked-inverter feedback removes two contacted nodes. Its worst ss state is still 0.84 of the kit's in the run of doc/comparison.rst against the bar of 0.5, a row of signoff/pending. The C2MOS and clear cells are not resized yet.
   * - DR19
     - pfet_01v8_hvt at L = 0.15 um leaks 2.26 pA at 0.42 um wide and 1.43 pA at 0.55 um at tt, because the models are binned in width.
     - medium
     - Widths, like lengths, are chosen from the committed sweep at every corner.
     - The leakage sweep (doc/leakage_sweep.rst) gives pfet_01v8_hvt 0.42/0.15 um at 2.26 pA and 0.55/0.15 um at 1.43 pA at tt, and the longer sizes that gain at every corner have joined the size table. The sizes of kh_lp__dfxtp_tg_1 are chosen from the sweep at every corner (doc/sizing.rst): pfet_01v8_hvt 1.0/0.18 um (0.341 pA at tt) wherever the row template's contact rows allow a 1.0 um PMOS, 0.42/0.18 um (1.81 pA) at and beside the split clock gates, and nfet_01v8 0.42/0.15 um. The C2MOS and clear cells keep their first sizes.
   * - DR20
     - Clock energy from VPWR alone leaves out the charge through the CLK pin, so a cell with a clkb inverter twice the kit's passes a 1.15 bar while it costs 1.27 times the kit.
     - medium
     - The clock energy figure adds the charge that the CLK source gives on its rising edges, times the supply, for both cells.
     - ``kappa_hold.study`` prints the figure with the pin's charge and from VPWR alone. In the run of doc/comparison.rst the kit's dfxtp_1 at tt took 41.09 fJ from VPWR and 47.70 fJ with its CLK pin, per cycle.

Fourth review
-------------

Findings DR21 to DR24 come from Design review of the architecture, section Review of the remaining studies, the faults and the CI budget.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR21
     - A latch that has lost its value also sits within 10% of a rail, and a floating ``slave`` may drift less than 10% of the supply in 1 ms while its operating point has lost the value.
     - high
     - Q and the opaque latch are judged against the rail of the value clocked in over the whole retention hold, the leakage study prints a held figure per state, and the removed feedback gate fault has two entries, on the retention row and on the leakage_held row.
     - The retention bench and the leakage study judge Q and the opaque latch against the rail of the value clocked in, the retention bench at every time point of the hold. tests/test_measure.py and tests/test_retention.py hold a node just inside and just past 10% of its rail, and a node at the opposite rail, which fails. tests/test_study.py clears leakage_held on a lost state, and tests/test_characterise.py stops the characteriser on one. The race test judges Q the same way (tests/test_race.py). In the clean-clone run at commit 3e32ad3 signoff's faults check caught the fault removed_feedback_gate (tests/faults/removed_feedback_gate.patch) by both of its entries at tt and ss. retention_held read 0, with ``slave`` 199.3 mV from its rail at tt and 177.2 mV at ss, and leakage_held read 0, with four states lost at tt and three at ss (doc/studies.rst, section Retention).
   * - DR22
     - Two workers speed the simulation stages by about 1.9 and the other stages hardly at all, so the old budget came to about 62 minutes on two cores, and the studies already took 1.95 CPU-minutes per cell and corner.
     - high
     - The budget is kept in two-core wall minutes per stage, characterisation at 2.0 and all studies at 2.3 CPU-minutes per cell and corner, each study printing its CPU time; one run of a counterpart serves every cell set beside it; ff joins only when the measured costs allow.
     - doc/ci.rst holds the stage table of two clean-clone runs of .ci/run at commit c717329, on eight cores and on two (21 min 0 s), the CPU time per cell and corner of characterisation and of the studies beside the architecture's lines, and the projection of the nine-cell run on two cores: 50.4 minutes at two corners and 70.3 with ff, so ff does not join. The studies took 0.58 to 0.95 CPU-minutes per cell and corner against 2.3, each command printing its counts, model load and cpu_s. Characterisation took 1.83 to 2.23 CPU-minutes per cell and corner for the cells without a clear pin and 3.53 to 4.28 for the clear cell against 2.0, and stands in signoff/pending as budget:characterisation_cpu with its figures. One run of a counterpart serving every cell set beside it was weighed and not built, as the studies sit at a third of their line (doc/studies.rst, section Time).
   * - DR23
     - ``out_of_reach`` is a key of a ``[[spec]]`` row, and a locked row cannot be changed by the project, so a sizing issue cannot add the records to a locked ratio row.
     - medium
     - The project records three attempts with their runs in its documents and keeps the row pending, and the review adds the records to the locked row. Ratio rows move into the lock only after the study benches have their final names.
     - open: doc/leakage.rst, section Floor at ss, puts the least ss leakage of kh_lp__dfxtp_tg_1, kh_lp__dfxtp_c2mos_1 and kh_lp__dfrtp_tg_1 within the row template under the bar, at 0.73, 0.70 and 0.68 of it, so no row has been shown out of reach and none carries ``out_of_reach``. The three ss attempts on kh_lp__dfxtp_tg_1 are recorded in doc/leakage.rst, section Attempts at ss, and the trials of the C2MOS and clear cells in doc/sizing.rst, each with its run, for the review. The clear cell's floor lies under the bar, so it has no attempts recorded as out of reach. The study rows are now in the locked limits file, and signoff/kh_lp.toml dropped its copies in the commit that took the lock.
   * - DR24
     - A hold 30 ps earlier than the counterpart's prints -30 against a row of at most 20 ps, and signoff fails a figure that meets a lone maximum only by its sign.
     - medium
     - The hold and race bench lists the hold differences in its ``as_printed``.
     - tests/test_race_runs.py: each hold row of the configuration and its locked limits file, with its bench's ``as_printed``, meets -30 ps in ``signoff sim`` on a deck that prints it.

TG timing closure
-----------------

Findings DR25 to DR29 come from Design review of the architecture, section Review of the TG cell's timing closure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR25
     - Counting a row with three recorded attempts as passed for the order of the cells would let the x2 and x4 cells be drawn on a central cell that fails its specification.
     - high
     - The sentence was withdrawn before filing. The central cells pass when every row of theirs is met; a row that no sizing in the template meets calls for a change of the design, not of the order.
     - signoff/pending, which keeps the six cells that are not drawn and every open row of the central cells, and tests/test_catalogue.py, which holds the drawn cells to the three central ones. ``make signoff`` after the timing closure (doc/sizing.rst, section Timing closure) ended SIGNOFF OPEN with the width and leakage rows of the central cells and setup plus CLK to Q with D falling of kh_lp__dfxtp_c2mos_1 open; no further cell is drawn.
   * - DR26
     - A sizing step can raise the leakage at one corner while the leakage row is already pending for the other, so the pending list looks the same.
     - high
     - A sizing work item asks that the leakage ratio be no higher at tt or ss than at its start and that no row met at its start end pending, and its before and after table gives both.
     - doc/sizing.rst, section Timing closure: the worst state went from 0.445 to 0.415 of the kit's at tt and from 0.829 to 0.809 at ss in the signoff run of the timing closure. The trials that cost leakage at tt (D and F, at 0.478 and 0.497) are recorded and were not taken, and signoff/pending lost four rows of kh_lp__dfxtp_tg_1 and gained none.
   * - DR27
     - A row that the trials show reachable could be recorded as out of reach after three attempts aimed elsewhere.
     - high
     - The race and hold rows must be met; only CLK to Q rising could have stood pending with three recorded attempts.
     - The signoff run of the timing closure: race_lag_margin_kit_dfxtp_tg_1, hold_fall_kit_dfxtp_tg_1, clk_to_q_rise_dfxtp_tg_1 and setup_clk_to_q_rise_dfxtp_tg_1 are met at tt and ss and their pending rows are removed; no row carries out_of_reach.
   * - DR28
     - The slave_b trade-off on the rising Q edge was stated without its cost on the falling edge.
     - medium
     - The work item states both costs of the 0.65 um slave_b NMOS: CLK to Q falling at 1.154 and 1.158, and the worst ss state at 0.992 of the kit's.
     - doc/sizing.rst, section Timing closure: the slave pass gate's 0.84 um PMOS (trial E) met CLK to Q rising with CLK to Q falling at 1.109 and 1.106, and the signoff run gives 1.032 and 1.041 rising and 1.081 and 1.070 falling.
   * - DR29
     - At ss the race row turned on the rising edge with D rising, which the D path PMOS hardly moves, and the best trial passed by less than the study's bisection resolves.
     - medium
     - The work item names the D-rising case and the data_b NMOS, and asks that the least case have room over the kit's least of at least the study's resolution at that corner.
     - doc/sizing.rst, section Timing closure: the 0.18 um NMOS of data_b and master_pass took the D-rising margin at ss from 127.0 to 173.1 ps. In the signoff run of the timing closure the least case is 23.3 ps over the kit's least at tt and 28.7 ps at ss, against last brackets of 1.0 ps and 1.6 ps in those cases and at most 5.1 ps in any rising-edge case.

Layout model
------------

Findings DR30 to DR35 come from Design review of the architecture, section Review of the layout model, and DR36 to DR40 from its section Review of the work items for the layout model. The layout model that most of them concern is kappa_hold/layout, a CP-SAT model solved with one search worker, seed 1 and a deterministic-time limit (README, Generator).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR30
     - Diffusion contacts at licon.11 leave the worst ss state of kh_lp__dfxtp_tg_1 at 0.62 of the kit's, not under the bar, and the draft claimed more.
     - high
     - The architecture states the figures at that geometry and names what is sought beyond it.
     - The model places each diffusion contact at licon.11 from its gates unless its routing needs more room, and minimises the junction term of the first figure at ss. In the run of make liberty block signoff at commit 5264531 the worst ss states came to 0.768, 0.752 and 0.855 of the kit's, and the ss leakage rows stay pending. Much of each cell's diffusion stays above the licon.11 geometry, because a li1 join between two gates at licon.11 leaves no room for their poly contacts.
   * - DR31
     - The lagging clkb fault lengthens the clkb NMOS, and a model that solves only at the catalogue width leaves the patched cell without a layout.
     - high
     - The build solves at the catalogue width and at each next site up to four more.
     - ``make cells`` and each fault build solve at the catalogue width and at each next site up to four more. In the faults check of the run at 57113b3, the lagging clkb copy of kh_lp__dfxtp_tg_1 was drawn at 19 sites after INFEASIBLE at 18, and the fault was caught. tests/test_layout.py stops a build whose limit is too small for a verdict with an error naming UNKNOWN.
   * - DR32
     - CI solves each cell about fifty times, and a conflict limit does not bound an optimisation.
     - medium
     - A deterministic-time limit with one worker, and a digest of each cell's inputs that skips an unchanged cell.
     - The limit is CP-SAT's deterministic time, 5 for each of the model's three steps, with one worker and seed 1. The digest of each cell's inputs is kept beside its solution in build/layout, and tests/test_layout.py checks that an unchanged digest is not solved again and that a change to the netlist or to the layout source is. The unit tests write the cells into build/, so that ``make cells`` after them solves none. Every solve that CI runs is listed in doc/ci.rst.
   * - DR33
     - Less diffusion speeds the D path and takes the race room over the kit.
     - medium
     - A layout change is closed as a sizing change, with race, hold, setup and leakage rerun.
     - Race, hold, setup, energy, retention and leakage were rerun on the three redrawn cells, last in the run of make liberty block signoff at commit 5264531. There the least race case of each cell kept more than the study's 5 ps resolution over the kit's least at tt and ss (20.8 and 17.4 ps, 50.7 and 94.4 ps, 20.6 and 15.9 ps in the spec rows race_lag_margin_kit), and no size was changed. The redraw lost two rows that the channel router's cells met, setup plus CLK to Q with D rising of the C2MOS cell at tt and the clock energy of the clear cell (signoff/pending).
   * - DR34
     - INFEASIBLE was read as proof, though the model lacks the kit's finger strap.
     - low
     - INFEASIBLE is the model's verdict within its forms, and the model gains a poly strap.
     - INFEASIBLE is reported as the model's verdict at a width, by the build and by doc/layout_search.rst, whose text says that it is no proof. The poly strap that joins finger gates is not built, because no drawn cell has fingers. It stays open for the first cell that has them.
   * - DR35
     - Every kh_lp cell drew npc across its full width from y = 0.745 to 1.93 um, and sky130_fd_sc_hd__conb_1 to its right keeps npc 0.255 um from its edge, against npc.2's 0.27 um.
     - high
     - npc reaches the cell edge only between y = 0.975 and 1.345 um. Elsewhere it covers the poly licons with licon.npc and stops there, 0.36 um or more from the edge in the three drawn cells. The abutment check names conb_1.
     - signoff abutment with conb_1 among its neighbours, in the whole signoff run of ``make``. tests/test_layout.py holds the npc of each drawn cell to the band within half of npc.2 of either edge, with npc 5 nm past each end of the band and 5 nm inside the half rule failing, and stops a build whose npc leaves the band. A probe run of ``signoff run --only abutment`` on copies of the three cells whose npc was cut back only to 0.135 um from the edge failed npc.2 beside sky130_fd_sc_hd__buf_1 and conb_1, so half of npc.2 alone is not enough beside the kit's cells whose npc reaches the edge outside the band.
   * - DR36
     - One work item held the whole layout model, three redrawn cells and a timing closure.
     - high
     - The model and the three redrawn cells come first, and each width and the TG cell's ss leakage follow as items of their own.
     - This item built the model and redrew the three cells at the least width that the search finds (18, 19 and 23 sites). The width rows, the C2MOS setup row and the ss leakage of the TG cell are the items that follow.
   * - DR37
     - Redrawing the clear cell at its present sizes leaves its race room under the study's resolution.
     - high
     - Every redrawn cell may take sizes from the size table where its race room needs it, and its room is reported at tt and ss.
     - No cell needed a size change for its race room. The least race case of the clear cell kept 20.6 ps (tt) and 15.9 ps (ss) over the kit's in the run of make liberty block signoff at commit 5264531.
   * - DR38
     - The fault patches name code and figures that the layout model removes or moves.
     - medium
     - Each item that changes the layout, the TG sizes or the TG stick regenerates both patches and restates their first lines.
     - Both patches were regenerated against kappa_hold/layout and restate their first lines from this item's runs. The removed feedback patch keeps slave_pass at 0.42/0.18 um, because with its healthy 0.84 um PMOS the model found no layout of the patched cell at 18 to 22 sites. The faults check of the run at 57113b3 caught all three entries.
   * - DR39
     - ``library.abuts`` replaces signoff's three default neighbours, so naming conb_1 alone drops the kit flop that kh_lp replaces.
     - medium
     - The list names the three defaults, conb_1, and one cell of each other edge form of the kit, at most nine in all.
     - doc/kit_edges.rst, written by ``python -m kappa_hold.edges``, gives the forms, their counts and the five neighbours, and the junction count for three and nine cells (81 and 351). tests/test_edges.py holds ``library.abuts`` to the survey's choice and the committed report to the one that the survey writes, and checks the form criteria just past each limit and the choice in both orders. Its junction count agrees with the 81 junctions that signoff printed for the three cells and five neighbours and the 501 it printed for forty neighbours.
   * - DR40
     - A build that skips unchanged cells makes the determinism test unable to fail.
     - medium
     - The digest covers the source of the layout package, and the determinism test solves into two empty build folders.
     - tests/test_layout.py solves kh_lp__dfxtp_tg_1 into two empty build folders and compares the GDS byte for byte. The digest covers every source file of kappa_hold/layout, which a test checks by changing one.

Simulation
----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR41
     - The project's ngspice runs lacked the kit's compatibility mode, so the ss hold of D rising lay up to 56 ps optimistic.
     - high
     - Each run folder's start-up file sets ``ngbehavior=hsa``, and a run without the mode fails.
     - tests/test_ngspice.py, tests/test_characterise_runs.py
