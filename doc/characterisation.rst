Characterisation
================

``kappa_hold.characterise`` (``make liberty``) writes build/lib/kh_lp__tt_025C_1v80.lib and build/lib/kh_lp__ss_100C_1v60.lib for every drawn cell, and the Verilog models whose ``specify`` block takes its figures from the tt file. ``make views`` copies them into lib/ and verilog/, and signoff's rebuilt check holds the copies equal to the built files.

Netlists and simulator
----------------------

Every figure is simulated on the netlist that ``signoff extract signoff/kh_lp.toml CELL`` writes to build/extracted/CELL.spice, with the kit's models of ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` at the corner's process. Each deck carries the lines of that process's section of the library (``kappa_hold.ngspice.corner_models``): its parameters and its ``.include`` lines, made absolute, which are the model files that ``.lib`` would load and the ones that signoff's own header lists. ``.lib`` makes ngspice read the whole library, which took about 5 CPU-seconds a load on the build machine (a deck of one resistor in ``ngspice -p``: 5.4 CPU-seconds with ``.lib``, 0.3 with the section's lines, on 2026-12-20). A test marked built runs one CLK to Q transient of kh_lp__dfxtp_tg_1 at tt with each preamble and finds the same time points, Q and supply current to the last printed digit, and tests/test_ngspice.py fails a section that is missing, empty, open or holds a line other than ``.param`` and ``.include``, and an include that is missing. The options and init lines (``gmin=1e-15``, ``set num_threads=1``) and the corners (tt at 1.80 V and 25 C, ss at 1.60 V and 100 C) are read from the locked limits file, the one that signoff uses for its own runs.

ngspice runs in the kit's compatibility mode (``set ngbehavior=hsa``), which the kit's own ``libs.tech/ngspice/spinit`` and signoff set before every sky130 deck. Every ngspice process of the project, in the characteriser, the studies, the leakage sweep and the second simulations of the tests, starts in a run folder that holds a start-up file .spiceinit with that line (``kappa_hold.ngspice.startup``). ngspice reads it before the deck and reads no other user start-up file, and a run stops with an error unless ngspice reports the mode (``Compatibility modes selected: hs a``) as it loads the deck. The mode changes how the kit's models evaluate devices longer than 0.15 um. An nfet_01v8 0.42/0.18 um at ss and 100 C draws 90.6 uA at Vgs = Vds = 1.6 V in the mode and 84.5 uA without it, and tests/test_ngspice.py holds both figures within 1%.

The characteriser is the package ``kappa_hold.characterise``, one module for each kind of table and for the run machinery: ``run`` (input waves, decks of copies and the ngspice process of a task), ``delay`` (CLK to Q and RESET_B to Q), ``constraint`` (setup, hold, recovery and removal), ``pulse`` (pulse widths), ``inputs`` (input power and pin capacitance), ``leakage``, ``plan`` (the tasks of a cell and their counts against the budget) and ``pool`` (the run of every task on a pool of workers). The index grid of the tables (slews, loads, constraint slews) is ``kappa_hold.grid``, which the Liberty writer imports too, and no module of the Liberty writer imports the characteriser.

Each task, one or more tables of one cell at one corner, is one ngspice process in pipe mode in its own folder, build/characterise/runs/CORNER/CELL/TASK. The tasks are CLK to Q, setup, hold with the pulse widths, input power, leakage, and for the clear cell recovery with removal, and the clear arc. A task loads the deck, and with it the models, once, and then runs its tables as a loop of ``alter`` (each source's piecewise-linear wave and each load capacitor) and ``tran``; the leakage task adds ``alterparam``, ``reset`` and ``op``. The deck holds several copies of the cell, each with its own sources, its own VPWR source and its own load on Q, so that one transient measures a whole row of a table or a whole pass of a search. Each transient's waveforms come back through ``wrdata``, and the measurements (threshold crossings, slews, charges) are made in ``kappa_hold.measure``. A crossing that is not found, a level that has not settled before the next input moves, an ngspice error line or a quit stops the run with an error that names the cell, corner, table and point. Tasks run in a pool of ``NPROC`` workers, by default the number of cores.

Stimulus and thresholds
-----------------------

Every input edge is a straight ramp whose 20% to 80% time is the table's slew, so the full swing takes the slew divided by 0.6, as in the driver waveform of sky130_fd_sc_hd; signoff drives the same ramp. Delays are read from 50% to 50%, slews from 20% to 80%. Edges that only set a state before the measured one have a 0.05 ns slew. Every corner of a wave lies on a 0.1 ps grid.

The simulator's step is bounded by 5 ps where the output slews of the four lightest loads are read (the first four columns of the CLK to Q and clear tables, and the input power rows below 0.1 ns), and by 40 ps elsewhere; ngspice shortens the step further at every edge by its own error control.

Tables
------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Liberty group
     - Method
   * - CLK to Q: ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``
     - 7 by 7, CLK slew 0.01 to 1.5 ns by load 0.5 fF to 162 fF, the index of sky130_fd_sc_hd__dfxtp_1. Each copy is clocked with D low, then high, then low. Each D edge comes 0.3 ns after the CLK fall that opens the master and 1 ns before the measured CLK edge, 50% to 50%. Q must have settled at its rail before each measured edge and after it. One transient per slew for the four light loads and one for the three heavy ones: 14 transients.
   * - ``internal_power`` of Q, related to CLK
     - From the same transients: the energy drawn from VPWR from the start of the CLK ramp until D next moves, less half of C V squared of the load, and less the cell's mean leakage over the window. Rise and fall are split as in sky130_fd_sc_hd, so that their sum is the supply energy less C V squared of the load, and the fall entry turns negative at heavy loads.
   * - ``setup_rising`` of D, rise and fall
     - 3 by 3, CLK slew by D slew (0.01, 0.5, 1.5 ns), load 3.4 fF. Setup is the least D-to-CLK time (50% to 50%) at which CLK to Q has grown by no more than 10% over its value with D early (its ramp ending 1 ns before the clock's begins). Two passes of six candidates; the second spans the bracket that the first found, and the result is read on the line between the bracket's ends where CLK to Q crosses 110% of the reference. Because CLK to Q grows ever faster as D comes later, that line lies above the curve, and the result lies on the working side of the true point. The reference runs in the first pass of each point only. The second pass puts the CLK edge at least 1 ns after the quiet time that follows the clock-in pulse, about as far as the reference of the table's first point has it, or later where its latest D needs it, so that the cell has settled as far as there. Before commit 500ecef the reference ran in both passes and set the second pass's CLK edge, up to 3 ns later at the 1.5 ns D slew.
   * - ``hold_rising`` of D, rise and fall
     - 3 by 3 as for setup. Q is clocked to the value opposite the late D change; hold is the earliest change after the CLK edge (50% to 50%, negative before it) that leaves Q at the value clocked in, with no crossing of 50% back. Three passes of five candidates; the result is the least candidate that worked with every later one working too.
   * - ``min_pulse_width`` of CLK
     - By CLK slew (0.01, 0.5, 1.5 ns). The narrowest high pulse, and the narrowest low pulse, after which Q holds the value of D, with D rising to 1 and falling to 0 before it and the worse taken. A pulse narrower than its own ramp does not reach the rail, so the search starts at the full ramp, and a cell that works there takes that value, as sky130_fd_sc_hd writes it. Each pass runs the high and the low pulse in a transient each, with a copy for each width and data value, in the deck of the hold task.
   * - ``recovery_rising`` and ``removal_rising`` of RESET_B
     - 3 by 3, CLK slew by RESET_B slew. Recovery: the least time from the release of RESET_B to the CLK edge at which CLK to Q (D high) grows by no more than 10% over its value with RESET_B released early, as for setup. Removal: the earliest release after the edge that leaves Q low with no crossing of 50%. Two passes of six candidates; the recovery reference runs in the first pass only, as for setup.
   * - ``clear`` arc, RESET_B to Q: ``cell_fall``, ``fall_transition``, and Q's ``internal_power`` related to RESET_B
     - 7 by 7, RESET_B slew by load, the slower of CLK low and CLK high at each point, since a delay must be that of the slowest side state that its ``when`` allows.
   * - ``min_pulse_width`` of RESET_B
     - By RESET_B slew: the narrowest low pulse after which Q stays low, with CLK low and with CLK high, the worse taken. It runs in the deck of the hold task, and its transients count against the asynchronous pin.
   * - ``internal_power`` of CLK, D and RESET_B
     - By the pin's own slew, with Q steady and the last clock edge 1 ns before: the energy from VPWR over each edge and 1 ns after it, less the mean leakage over the window. CLK is read with D and Q both low and both high, and the mean is written. D has one group ``when : "!CLK"`` and one ``when : "CLK"``.
   * - ``capacitance``, ``rise_capacitance``, ``fall_capacitance``
     - Charge through the pin's source over each edge at the 0.0531 ns slew, over the swing; ``capacitance`` is the mean of rise and fall.
   * - ``leakage_power``, ``cell_leakage_power``
     - Eight states of CLK, D and Q, and for kh_lp__dfrtp_tg_1 four more with RESET_B low and Q low, with ``when`` as sky130_fd_sc_hd writes them (for example ``CLK&D&!Q``). One copy per state: a short transient clocks each state in and ends at the state's levels, which are also the levels of the sources at time 0. The storage nodes ``master``, ``master_b``, ``slave`` and ``slave_b`` at the transient's end become ``.nodeset`` parameters (``alterparam``, ``reset``), and the leakage is the VPWR current of the DC operating point, which also feeds VPB. The run fails unless Q and both nodes of the opaque latch lie within 10% of the supply from the rail of the value clocked in, at the transient's end and at the operating point. The opaque latch is the slave with CLK low and the master with CLK high. Clear stores 0 and holds the slave at either clock level and the master with CLK high, while with CLK low the master follows D. ``cell_leakage_power`` is the mean of the states.
   * - ``area``
     - The width of the built LEF times the 2.72 um row height.

Searches
--------

Each point of a 3 by 3 table is a search of a fixed number of passes over a fixed number of candidates (``kappa_hold.measure.Search``). The first pass spans 0.3 ns about the value that the finished points foretell: along a row the last two points carried on in a line, in later rows the row above shifted by the step that this row has taken from it so far; the first point of a table spans 0.6 ns about a fixed start. A pass where every candidate worked, or every one failed, is followed by one a whole span lower, or higher, and a search whose passes found no bracket stops the run.

Budget and counts
-----------------

The architecture allows 150 transients and 8 model loads per cell and corner, and 60 more transients for each asynchronous pin. The characteriser holds each cell and corner to 85 transients, 41 more for each asynchronous pin and 8 model loads, the plans of the central cells, whose CPU time is measured in the section Profile below. ``kappa_hold.characterise.plan.planned`` counts the transients that the fixed passes take (85 for each cell, and 41 on RESET_B for kh_lp__dfrtp_tg_1) and the model loads (5, and 7 for the clear cell), and tests/test_characterise.py holds every drawn cell to the budget, with a count just past each limit failing. Each run prints its own counts per cell and corner, with its CPU time and the part of it that ngspice took to load the decks and models, and fails when the counts exceed the budget. The CPU time is a measurement and gates nothing. Pulse searches that start at the full ramp and find it working stop early, so a run takes at most the planned count.

Second simulations
------------------

Each kind of figure that signoff does not re-simulate to the project's own definition is compared at one point with a simulation made another way, by the tests marked ``built`` in tests/test_characterise_runs.py, which run after ``make all``:

- leakage of kh_lp__dfxtp_tg_1 at tt, every state, moves by less than 2% when gmin drops from 1e-15 to 1e-16;
- the operating-point leakage of the state ``!CLK&D&!Q`` against the VPWR current over the last microsecond of a 400 us transient hold at a 1 ns maximum step, within 10%;
- setup of D rising at CLK and D slew 0.01 ns against the 10% point of a sweep of CLK to Q over D-to-CLK times 2 ps apart;
- CLK rise and fall power at the 0.0531 ns slew against the supply charge of each half period of a plain ``ngspice -b`` transient whose ``.meas`` integrates it, within 8%;
- D rise and fall power at the same slew, under ``when`` ``!CLK`` and ``CLK``, against the same kind of plain transient with CLK held low and high: the sum of the two edges within 8%, and each edge within 8% or 0.2 fJ;
- hold of D rising of kh_lp__dfxtp_tg_1 at ss, CLK and D slews 1.5 ns, in a plain ``ngspice -b`` deck: D rising at the Liberty's entry plus the allowance of signoff's arcs check (the larger of 5% of the entry, 2 ps and 3% of the cell's slowest delay at the first point of its tables) leaves Q at the value clocked in, and D rising 0.5 ns earlier is captured;
- a netlist with a device of a model that the kit lacks stops the run.

tests/test_liberty.py compares each figure of each committed Verilog model's ``specify`` block with the entry of the committed tt Liberty that its comment names, found by the index values that the comment gives.

Results
-------

The figures below come from the characteriser in the run of ``make liberty block signoff`` at commit 5264531 on 2026-12-21, with eight workers on eight cores, on the netlists that ``signoff extract`` wrote in the same run. Its Liberty files are the ones in lib/. Delays are at the CLK slew 0.0531 ns and load 3.4 fF, and constraints and CLK pulse widths at CLK and D slew 0.01 ns. Leakage is ``cell_leakage_power``, the mean of the states, the CLK pin is the pin's ``capacitance``, and CLK energy is rise plus fall power at the 0.0531 ns slew. In the same run signoff's logic, liberty and arcs checks passed on these files (13, 41 and 127 items).

.. list-table::
   :header-rows: 1
   :widths: 22 6 12 12 12 12 10 10 10

   * - Cell
     - Corner
     - CLK to Q rise / fall (ps)
     - setup rise / fall (ps)
     - hold rise / fall (ps)
     - CLK pulse high / low (ps)
     - leakage mean (pW)
     - CLK pin (fF)
     - CLK energy (fJ)
   * - kh_lp__dfxtp_tg_1
     - tt
     - 324 / 346
     - 84 / 129
     - -46 / -75
     - 146 / 217
     - 6.7
     - 2.27
     - 47.3
   * - kh_lp__dfxtp_c2mos_1
     - tt
     - 345 / 369
     - 91 / 286
     - -71 / -225
     - 150 / 446
     - 7.4
     - 2.08
     - 47.6
   * - kh_lp__dfrtp_tg_1
     - tt
     - 386 / 385
     - 107 / 148
     - -50 / -67
     - 162 / 254
     - 6.9
     - 2.10
     - 50.3
   * - kh_lp__dfxtp_tg_1
     - ss
     - 529 / 568
     - 152 / 249
     - -83 / -133
     - 250 / 375
     - 22.2
     - 2.20
     - 37.7
   * - kh_lp__dfxtp_c2mos_1
     - ss
     - 553 / 613
     - 178 / 532
     - -133 / -400
     - 250 / 792
     - 21.8
     - 2.02
     - 38.1
   * - kh_lp__dfrtp_tg_1
     - ss
     - 643 / 636
     - 190 / 273
     - -96 / -104
     - 279 / 421
     - 25.5
     - 2.04
     - 40.1

These are the kh_lp cells alone. Their comparison with the kit's counterparts, extracted and simulated in the same run, belongs to the studies (doc/studies.rst and doc/comparison.rst), and no kit figure is given here.

Profile
-------

Two runs of ``python -m kappa_hold.characterise kh_lp__dfrtp_tg_1`` ran at the same time on 2026-12-20, each with two workers pinned to two cores of its own (``NPROC=2``, ``taskset -c 0,1`` and ``taskset -c 2,3``), one at commit 49322bf, before the changes of this section, and one at commit bc9a847, after them. The clear cell has every kind of table. Each task keeps the CPU time that ngspice took to load its deck and models, read from /proc when the deck has loaded, and since commit 73f423e the CPU time of each search that it runs; the rest is the transients and operating points. At tt:

.. list-table::
   :header-rows: 1
   :widths: 30 22 12 12 12 12

   * - Table kind
     - transients
     - load before (s)
     - simulation before (s)
     - load after (s)
     - simulation after (s)
   * - setup
     - 18
     - 14.6
     - 113.4
     - 4.9
     - 70.4
   * - hold
     - 27
     - 13.3
     - 68.6
     - 3.2, shared with the pulse widths
     - 49.4
   * - pulse widths, CLK and RESET_B
     - 5 and 5 on RESET_B before; 10 and 5 after
     - 11.5
     - 29.4
     - (in the hold task)
     - 17.9 CLK, 10.3 RESET_B
   * - recovery and removal
     - 18 on RESET_B
     - 11.5
     - 67.8
     - 5.5
     - 53.6
   * - clear arc
     - 14 on RESET_B
     - 8.4
     - 30.4
     - 2.6
     - 30.3
   * - CLK to Q
     - 14
     - 7.4
     - 19.7
     - 1.2
     - 23.3
   * - input power and capacitance
     - 7
     - 6.3
     - 5.2
     - 1.2
     - 5.9
   * - leakage
     - 1 and 1 operating point
     - 9.1
     - 3.4
     - 3.8
     - 3.8
   * - all, tt
     - 109 before, 114 after
     - 82.1
     - 337.9
     - 22.4
     - 265.6
   * - all, ss
     - 109 before, 114 after
     - 79
     - 338
     - 20
     - 263

The whole cell and corner came from 420 to 288 CPU-seconds at tt and from 417 to 283 at ss. Three changes made the cut:

- **The kit's section as include lines.** The decks had loaded the models with ``.lib``, which reads the whole library and took about 5 CPU-seconds a load. They now carry the section's lines (section Netlists and simulator), and the loads came from 82 to 22 CPU-seconds a cell and corner. What is left is ngspice expanding each device of each copy into the kit's binned model, about 14 ms a device, so a load grows with the copies of its deck.
- **The reference in the first pass only.** Setup and recovery ran their reference in both passes, and the reference's early data set the CLK edge of the second pass up to 3 ns later than its candidates need (section Tables). Run alone on two quiet cores at the same time, the setup table of the clear cell at tt took 52.3 CPU-seconds of simulation before and 36.0 after, and recovery with removal 61.2 and 51.1.
- **The pulse widths in the hold task.** The CLK pulse search had a deck of its own, twenty copies of which the RESET_B passes used ten. It now runs in the hold task's deck of ten copies, each pulse kind in a transient of its own. That saves a model load and the idle copies, which cost as much as working ones (a deck of eight copies with four idle took 0.65 s a transient, as much as eight working copies, against 0.29 s for four).

The host's speed moved during these runs: the tables that no change touched (the hold search, the clear arc, CLK to Q, input power) took 0.72 to 1.18 times as long in the run after as in the run before. A job run outside the project to gauge the host, five transients of four copies of kh_lp__dfxtp_tg_1 at tt with the same waves, took 0.29 to 0.32 s a transient in earlier runs that day and 0.44 to 0.48 s just before these two. The split of a run into tables is therefore good to about a third, and the whole run to about a fifth.

The figures of the searches moved with the second pass's CLK edge: 125 setup and recovery figures of the two corners moved, 121 of them by less than 1% or 0.5 ps and four by 0.75 to 1.42 ps (1.0% to 4.4%), inside the second pass's bracket of 8.6 ps, at points of 0.5 and 1.5 ns CLK slew. The pulse widths, the delays, the energies and the leakage kept their values to the last digit.

Counts and times
----------------

The characteriser in the run of ``make liberty block signoff`` at commit 5264531 (section Results), on eight workers, took 71 s of wall time and 515 CPU-seconds in ngspice for the 34 tasks of the three cells at two corners. The table gives the counts and CPU times that it printed for each cell and corner.

.. list-table::
   :header-rows: 1
   :widths: 30 8 14 14 12 12 12

   * - Cell
     - Corner
     - transients
     - on RESET_B
     - model loads
     - CPU (s)
     - of which loads (s)
   * - kh_lp__dfxtp_tg_1
     - tt
     - 77
     - 0
     - 5
     - 68
     - 3
   * - kh_lp__dfxtp_tg_1
     - ss
     - 77
     - 0
     - 5
     - 70
     - 3
   * - kh_lp__dfxtp_c2mos_1
     - tt
     - 77
     - 0
     - 5
     - 69
     - 3
   * - kh_lp__dfxtp_c2mos_1
     - ss
     - 79
     - 0
     - 5
     - 72
     - 2
   * - kh_lp__dfrtp_tg_1
     - tt
     - 77
     - 37
     - 7
     - 116
     - 5
   * - kh_lp__dfrtp_tg_1
     - ss
     - 77
     - 37
     - 7
     - 120
     - 4

Every cell keeps to the transient and model-load budget. In this run the cells without a clear pin took 1.1 to 1.2 CPU-minutes per cell and corner, and the clear cell 1.9 to 2.0, against the architecture's 2.0. The CPU time of .ci/run on eight and on two cores, and the line that stands in signoff/pending, are in doc/ci.rst.

CI on a clean clone
-------------------

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run of .ci/run on a clean clone, empty HOME
     - wall
     - CPU (user)
     - characterisation wall and ngspice CPU
   * - commit 8b0d876, eight cores, eight workers
     - 9 min 33 s
     - 40.6 min
     - 297 s, 2099 s
   * - commit f8ac613, pinned to two cores (``taskset -c 0,1``) with ``NPROC=2``
     - 18 min 50 s
     - 32.0 min
     - 809 s, 1581 s

Both ended with SIGNOFF OPEN, logic, liberty, arcs and rebuilt passing, and the tests marked ``built`` passing. The same ngspice work takes less CPU time on two busy cores than on eight.

Figures that signoff checks
---------------------------

signoff's logic, liberty and arcs checks passed on the Liberty files committed at 8b0d876, in ``signoff run signoff/kh_lp.toml --only logic,liberty,arcs`` in the working tree where they were characterised (41, 13 and 127 items). A first run had failed one arc: the low CLK pulse of kh_lp__dfxtp_c2mos_1 at tt, searched then with D rising only, was 270.8 ps, and signoff found the cell still failing at 284.4 ps when D falls. The pulse searches now take the worse of D rising and falling.

The transient hold that stands beside the leakage operating point ran first for 40 us, as the architecture names: the state ``!CLK&D&!Q`` of kh_lp__dfxtp_tg_1 at tt still drew 19.7 pA there against 17.4 pA at the operating point, and 18.8, 18.2, 17.9 and 17.7 pA after 80, 120, 160 and 199 us. The test held for 120 us until kh_lp__dfxtp_tg_1 was resized for leakage (doc/sizing.rst). The resized cell's state drew 10.3, 5.83, 5.03, 4.85 and 4.81 pA after 40, 120, 200, 300 and 400 us against 4.79 pA at the operating point (a run of the test's deck on 2026-12-20 in the working tree), because its clocked-inverter stack nodes settle through off currents of a few pA, so the test holds for 400 us. The 120 us case stays in tests/test_characterise_runs.py as a listed miss, marked to fail, so that a pass would stop the run.

The second D edge of the CLK to Q transient first came while CLK was high, and CLK fell 0.3 ns after it, so the master had only about 0.8 ns before the measured edge to settle after it opened. The resized kh_lp__dfxtp_c2mos_1, whose master takes a D fall through two 0.42 um PMOS in series, then gave a CLK to Q fall at ss of 616.9 ps at the 0.0531 ns slew and 0.5 fF, where signoff's arcs check simulated 575.9 ps from a settled state. With a CLK low phase of 2.4 ns a transient of the same cell gave 572.8 ps, and the table of that run gave 573.3 ps. tests/test_characterise.py holds each measured edge of the deck 1 ns after its D edge, with the CLK fall that opens the master before D moves.

The recovery and removal transient first set its CLK edge from the recovery candidates alone and its stop from the removal candidates alone. The resized kh_lp__dfrtp_tg_1 at ss moved a removal search at the 1.5 ns RESET_B slew to releases so far before the edge that a release's ramp began before the transient did, and the characteriser stopped on the overlapping edge. The edge now leaves room for the earliest release of either search and the stop waits for the latest. tests/test_characterise.py holds a removal candidate 3 ns before the edge and a recovery candidate 2 ns after it, and fails on the old times. The two cells without a clear pin have no such table, and their Liberty did not change.

The internal power of D with CLK high was first read 0.3 ns after a CLK edge, whose own current then fell in the window: the rising edge came to 1.04 fJ at tt against 0.27 fJ in a plain transient. Each input edge now comes 1 ns after the cell's last clock edge, and the test marked built holds both D groups to a plain transient.

The setup search first ran with a 40 ps step bound, and its setup of D rising at tt (105.8 ps) lay 4 ps on the failing side of the fine sweep's 10% point (109.8 to 111.8 ps); the graded searches now run at a 20 ps bound.
