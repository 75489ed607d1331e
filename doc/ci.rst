CI time
=======

.ci/run installs make, git and GNU time, and runs ``make test`` on a clean clone with an empty HOME. Each stage of the Makefile prints its wall and CPU time, and the table below takes them from two runs of .ci/run on clean clones: one on eight cores with eight workers, and one pinned to two cores (``taskset -c 0,1``), where ``nproc`` and so the worker pool give two. The CPU column is user time, which includes the ngspice, Magic and OpenROAD processes that each stage starts. The environment set-up is the rest of the run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Stage
     - eight cores, commit c717329 (wall / CPU, s)
     - two cores, commit c717329 (wall / CPU, s)
     - architecture's line (two-core wall minutes, nine cells)
   * - environment set-up (the rest of the run)
     - 76 / -
     - 84 / -
     - 2
   * - unit tests
     - 44 / 67
     - 54 / 71
     - 1
   * - cells and views
     - 9 / 10
     - 13 / 13
     - 2, with extraction
   * - extraction of the cells and the counterparts
     - 2 / 5
     - 4 / 5
     -
   * - characterisation
     - 123 / 911
     - 497 / 958
     - 19
   * - block
     - 60 / 74
     - 98 / 100
     - 2.5
   * - signoff run, with the studies and the faults check
     - 83 / 415
     - 243 / 446
     - 27.5: own checks 3.5, studies 22, faults 2
   * - tests marked built
     - 234 / 232
     - 267 / 259
     - 3
   * - whole run
     - 632 / 1784
     - 1260 / 1929
     - 57

Both runs ended with SIGNOFF OPEN and exit status 0, with every signoff check that passed at 3e32ad3 passing again (rebuilt 11 of 11, liberty 41 of 41, arcs 127 of 127, faults 3 of 3), and the tests marked built 12 passed and 1 listed miss. On two cores the whole run took 21 min 0 s, against 29 min 4 s at 3e32ad3, and on eight cores 10 min 32 s against 14 min 14 s. The two-core run was alone on the machine; while the eight-core run went on, nothing else ran.

Per cell and corner
-------------------

The characteriser prints the CPU time of each cell and corner, and each study command prints ``cpu_s`` (doc/characterisation.rst, section Counts and times; doc/studies.rst, section Time). In the same two runs, in CPU-minutes per cell and corner:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Stage, per cell and corner
     - eight cores, commit c717329
     - two cores, commit c717329
     - architecture's line
   * - characterisation, kh_lp__dfxtp_tg_1
     - 1.92 to 1.98
     - 1.83 to 1.95
     - 2.0
   * - characterisation, kh_lp__dfxtp_c2mos_1
     - 2.10 to 2.23
     - 1.97 to 1.98
     - 2.0
   * - characterisation, kh_lp__dfrtp_tg_1
     - 3.53 to 3.62
     - 4.18 to 4.28
     - 2.0
   * - characterisation, the three cells (stage user time over six)
     - 2.53
     - 2.66
     - 2.0
   * - all five studies, counterpart included
     - 0.58 to 0.95 (mean 0.70)
     - 0.60 to 0.88 (mean 0.70)
     - 2.3

The studies meet their line on both machines. The characterisation of the cells without a clear pin meets its line on two cores and misses it by up to 12% on eight, and the clear cell misses it by 77% to 114%: its recovery, removal, clear arc and RESET_B pulse tables (41 transients) and its larger netlist cost as much again as the rest. The mean of the three cells misses the line on both, and stands in signoff/pending as ``budget:characterisation_cpu``. Before this work the same three cells took 4.6 to 5.0 CPU-minutes per cell and corner in the runs at 3e32ad3 (1662 CPU-seconds on two cores, 1816 on eight); doc/characterisation.rst, section Profile, gives what cut it. The host's speed moves from hour to hour by up to half (doc/characterisation.rst, section Profile), so each figure here is one run's.

Projection for nine cells
-------------------------

The nine-cell run is projected from the two-core run at c717329, stage by stage, in two-core wall time. Each cell is priced as the drawn cell it is most like: the x1, x2 and x4 TG cells and both C2MOS cells as the mean of kh_lp__dfxtp_tg_1 and kh_lp__dfxtp_c2mos_1, the clear cells and the preset cell as kh_lp__dfrtp_tg_1, and the set-plus-reset cell as kh_lp__dfrtp_tg_1 plus what its second asynchronous pin adds (the clear cell less a plain cell). Its studies are priced as the clear cell's. The drives change the load grid, not the counts, so they are priced alike; none of this was measured on cells not yet drawn.

- **Characterisation**: 116 s a cell and corner for the five plain cells, 254 s for the three cells with one asynchronous pin and 392 s for the cell with two, 3468 CPU-seconds at two corners (3.2 CPU-minutes a cell and corner), and 0.519 s of wall time for each CPU-second as in the measured stage: 30.0 minutes.
- **signoff run**: studies 37.2 s a cell and corner for the plain cells and 50.7 s for the others, 778 CPU-seconds; signoff's own checks, taken as the measured rest of the stage (80 CPU-seconds, after the studies and the faults) times three; the faults check, its six bench runs as measured (62 CPU-seconds) and each entry's build of the cells times three (159): 1239 CPU-seconds, at the stage's measured 0.544 s of wall time for each: 11.2 minutes. The abutment check tries every pair of cells, so its part grows with the square of the cells and not three times; it was not measured apart.
- **Cells and extraction** three times the measured, 0.8 minutes; **set-up, unit tests, block and the tests marked built** as measured, 8.4 minutes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Stage, two-core wall minutes
     - nine cells, tt and ss
     - nine cells, tt, ss and ff
     - architecture's line (two corners)
   * - set-up, unit tests, cells, extraction
     - 3.1
     - 3.1
     - 5
   * - characterisation
     - 30.0
     - 45.0
     - 19
   * - block
     - 1.6
     - 1.6
     - 2.5
   * - signoff run
     - 11.2
     - 16.1
     - 27.5
   * - tests marked built
     - 4.5
     - 4.5
     - 3
   * - whole run
     - 50.4
     - 70.3
     - 57

At two corners the projection comes to 50 minutes, within the 60 that CI must keep, though characterisation overruns its line by 11 minutes and the tests marked built by 1.5; the studies, about 7 minutes of the signoff run, leave 15 minutes of their line of 22 unused. With ff as a third corner the simulation lines grow by half (characterisation, studies, signoff's own checks and the faults' bench runs), and the run comes to 70 minutes, over 60, so ff cannot join the locked corners on these costs; the pending row ``corner:ff`` says so.

History
-------

Every ngspice run of the project was put in the kit's compatibility mode at commit 5264531 (doc/characterisation.rst, section Netlists and simulator). The clean-clone run of .ci/run at commit 68cd204 on eight cores took 427 s. The unit tests took 78 s and 102 CPU-seconds, against 154 s and 202 CPU-seconds at 6541931 for the same work and about a second more, so this host ran about twice as fast. Characterisation took 72 s and 535 CPU-seconds in ngspice, with 69 to 72 CPU-seconds per cell and corner for the cells without a clear pin and 124 to 127 for kh_lp__dfrtp_tg_1, a mean of 1.49 CPU-minutes, and the same transient and model-load counts as the plan. The block took 44 s, the signoff run 52 s and 223 CPU-seconds, and the tests marked built 131 s. No two-core run was made, and the projection above was not redone.

The cells were redrawn by the layout model at commits 13d13bd and 57113b3 (README, Generator). The clean-clone run of .ci/run at commit 6541931 on eight cores took 968 s. The unit tests took 154 s and 202 CPU-seconds, against 44 s and 67 CPU-seconds at c717329, because they solve the three cells into build/ and kh_lp__dfxtp_tg_1 twice more, in two processes, for the determinism test. The cells stage then drew the three cells from their solutions in 2 s. In the run of doc/layout_search.rst each cell took 28.5 to 32.6 CPU-seconds to solve at its drawn width, and the search of all three from the kit's widths 140.5 CPU-seconds. The CI run solves each cell once and, in the faults check, the patched kh_lp__dfxtp_tg_1 of each of the three entries once more, at 18 sites and then 19 for lagging_clkb. Characterisation took 183 s and 1316 CPU-seconds in ngspice, 142 to 172 CPU-seconds per cell and corner for the cells without a clear pin and 326 to 344 for kh_lp__dfrtp_tg_1, 3.66 CPU-minutes per cell and corner for the three against 2.42 at 6e188de, with the same transients and model loads. The block took 111 s, the signoff run 147 s and 745 CPU-seconds with the faults check at 67 s, and the tests marked built 278 s. The run ended with SIGNOFF OPEN, rebuilt 11 of 11, arcs 127 of 127 and faults 3 of 3, but the tests marked built failed twice: the listed miss of the Liberty hold table with D falling passed and so failed its strict mark, and the race test at ss kept Q where the study lost it. The first lost its mark and the second became a listed miss (doc/studies.rst). The clean-clone run of .ci/run at commit 191bc63 on eight cores then ended with exit status 0 in 1121 s, with SIGNOFF OPEN and the same checks passing, and the tests marked built 15 passed and 2 listed misses. There the unit tests took 171 s and 226 CPU-seconds, characterisation 205 s and 1453 CPU-seconds in ngspice, the signoff run 158 s and the tests marked built 355 s. Both runs drew the same cells, and their characterisation and block stages took 12% and 22% longer in the second.

npc was kept to the kit's band at the cell edges at commit 6e188de, and the abutment check gained sky130_fd_sc_hd__conb_1 and sky130_fd_sc_hd__buf_1, which take it from 57 to 81 junctions. The clean-clone run of .ci/run at that commit on eight cores took 627 s and 1800 CPU-seconds. Its characterisation took 117 s and 873 CPU-seconds in ngspice, with 103 to 118 CPU-seconds per cell and corner for the cells without a clear pin and 210 to 214 for kh_lp__dfrtp_tg_1, a mean of 2.42 CPU-minutes. No circuit changed since 1425a32, where the mean was 3.73, so this host ran faster, and its speed was not gauged otherwise. The unit tests took 33 s, the block 84 s, the signoff stage 101 s, within which the abutment check took 28 s, and the tests marked built 223 s. The signoff run ended SIGNOFF OPEN with every check that passed at 1425a32 passing again. One test marked built failed, because it read the hold rows from signoff/kh_lp.toml after the lock had moved them to the limits file, and it was mended in the next commit. The two-core run was not repeated.

kh_lp__dfxtp_tg_1 was sized for its timing rows at commit 64da5c9, and the race study records each race trial's path (98512fc). The clean-clone run of .ci/run at commit 1425a32 on eight cores took 895 s and 2505 CPU-seconds. Its characterisation took 179 s and 1341 CPU-seconds in ngspice, with 151 to 182 CPU-seconds per cell and corner for the cells without a clear pin and 331 to 340 for kh_lp__dfrtp_tg_1, a mean of 3.73 CPU-minutes. kh_lp__dfxtp_c2mos_1, whose circuit did not change, took 179 and 182 CPU-seconds against 176 to 207 at adb8ae2. The block took 95 s, the signoff stage 111 s and the tests marked built 344 s, with 14 passed and 2 listed misses. The two-core run was not repeated.

kh_lp__dfrtp_tg_1 was resized for sleep leakage at commit 834085c, and the characteriser's recovery and removal deck changed with it (98f4dcf). The clean-clone run of .ci/run at commit adb8ae2 on eight cores took 1163 s and 2894 CPU-seconds. Its characterisation took 290 s and 1506 CPU-seconds in ngspice, with 176 to 207 CPU-seconds per cell and corner for the cells without a clear pin and 366 to 373 for kh_lp__dfrtp_tg_1, a mean of 4.18 CPU-minutes. The two cells without a clear pin kept their circuits and their Liberty to the last digit, and took 124 to 141 CPU-seconds at 22bc50c, so the host ran about 40% slower in this run than in that one. Its speed was not gauged otherwise. The block took 155 s, the signoff stage 180 s and the tests marked built 356 s. The two-core run was not repeated.

kh_lp__dfxtp_c2mos_1 was resized for sleep leakage at commit 720801f, and the CLK to Q deck of the characteriser now opens the master before D moves (f4eee8e), which lengthens each CLK to Q transient by about 0.34 ns. The clean-clone run of .ci/run at commit 22bc50c on eight cores took 642 s and 1929 CPU-seconds, against 632 s and 1784 CPU-seconds at c717329. Its characterisation took 141 s and 1056 CPU-seconds, with 124 to 141 CPU-seconds per cell and corner for the cells without a clear pin and 263 to 265 for kh_lp__dfrtp_tg_1, a mean of 2.97 CPU-minutes against 2.53 at c717329. The host's speed was not gauged in this run, and the two-core run was not repeated. The signoff stage took 87 s and the tests marked built 208 s.

The retention study and the fault removed_feedback_gate came in at commit 3e32ad3. By their cpu_s the six retention runs took 33.8 CPU-seconds on eight cores and 36.8 on two, and the four bench runs of the fault's two entries 27.1 and 28.1. Each entry also builds the cells in its copy of the project, which took 8 to 9 CPU-seconds in the cells stage of these runs, and extracts the faulted cell. Together the study and the fault add about 80 CPU-seconds to ``make test``. The faults check, with its three entries, took 33 s of wall time on eight cores and 65 s on two, against 42 s on two cores with lagging_clkb alone at d8a607b. On two cores the signoff run took 277 s and 500 CPU-seconds, against 216 s and 382 CPU-seconds at d8a607b. On eight cores it took 90 s and 457 CPU-seconds, against 110 s and 506 CPU-seconds at e47643c, a spread between runs larger than what was added. The tests marked built gained tests/test_retention_runs.py, which reads the logs of the signoff run and simulates nothing.

The hold and race study, the faults check with the fault lagging_clkb, and the setup study's bisection changed the signoff stage and the tests marked built. On two cores the signoff run took 216 s and 382 CPU-seconds at d8a607b, against 371 s and 712 CPU-seconds at a040290 before these changes. Within it the six runs of the hold and race study took 120 CPU-seconds, the six setup runs 29 CPU-seconds where the setup sweep had taken about 90 each, and the faults check 42 s of wall time. On eight cores the signoff run took 110 s and 506 CPU-seconds, against 124 s and 697 CPU-seconds at bd14eff. The tests marked built gained the plain setup sweep of kh_lp__dfxtp_c2mos_1 at ss and the three hold and race tests, and took 399 s on two cores against 192 s before.
