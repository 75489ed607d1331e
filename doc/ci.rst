CI time
=======

.ci/run installs make, git and GNU time, and runs ``make test`` on a clean clone with an empty HOME. Each stage of the Makefile prints its wall and CPU time, and the table below takes them from two runs of .ci/run on clean clones: one on eight cores with eight workers, and one pinned to two cores (``taskset -c 0,1``), where ``nproc`` and so the worker pool give two. The CPU column is user time, which includes the ngspice, Magic and OpenROAD processes that each stage starts. The environment set-up is the rest of the run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Stage
     - eight cores, commit 3e32ad3 (wall / CPU, s)
     - two cores, commit 3e32ad3 (wall / CPU, s)
     - architecture's budget (CPU-minutes, nine cells)
   * - unit tests
     - 34 / 53
     - 47 / 59
     - 1.5
   * - cells and views
     - 8 / 9
     - 8 / 8
     - 3, with extraction
   * - extraction of the cells and the counterparts
     - 2 / 5
     - 3 / 4
     -
   * - characterisation
     - 266 / 1816
     - 876 / 1662
     - 36
   * - block
     - 101 / 162
     - 124 / 146
     - 3
   * - signoff run, with the studies and the faults check
     - 90 / 457
     - 277 / 500
     - 51, of which studies 41 and faults 4
   * - tests marked built
     - 279 / 276
     - 334 / 324
     - 3
   * - whole run
     - 854 / 2847
     - 1744 / 2770
     - 99.5

Both runs ended with SIGNOFF OPEN and exit status 0. On two cores the whole run took 29 min 4 s. With eight workers the characterisation took 9% more CPU time than with two, for the same work. Three cells at two corners take 28 to 30 CPU-minutes of characterisation in these runs, and 33 to 39 in the runs at d8a607b and e47643c, against the 36 that the budget gives nine cells, which stands in signoff/pending as ``budget:characterisation_cpu``.

The retention study and the fault removed_feedback_gate came in at commit 3e32ad3. By their cpu_s the six retention runs took 33.8 CPU-seconds on eight cores and 36.8 on two, and the four bench runs of the fault's two entries 27.1 and 28.1. Each entry also builds the cells in its copy of the project, which took 8 to 9 CPU-seconds in the cells stage of these runs, and extracts the faulted cell. Together the study and the fault add about 80 CPU-seconds to ``make test``. The faults check, with its three entries, took 33 s of wall time on eight cores and 65 s on two, against 42 s on two cores with lagging_clkb alone at d8a607b. On two cores the signoff run took 277 s and 500 CPU-seconds, against 216 s and 382 CPU-seconds at d8a607b. On eight cores it took 90 s and 457 CPU-seconds, against 110 s and 506 CPU-seconds at e47643c, a spread between runs larger than what was added. The tests marked built gained tests/test_retention_runs.py, which reads the logs of the signoff run and simulates nothing.

The hold and race study, the faults check with the fault lagging_clkb, and the setup study's bisection changed the signoff stage and the tests marked built. On two cores the signoff run took 216 s and 382 CPU-seconds at d8a607b, against 371 s and 712 CPU-seconds at a040290 before these changes. Within it the six runs of the hold and race study took 120 CPU-seconds, the six setup runs 29 CPU-seconds where the setup sweep had taken about 90 each, and the faults check 42 s of wall time. On eight cores the signoff run took 110 s and 506 CPU-seconds, against 124 s and 697 CPU-seconds at bd14eff. The tests marked built gained the plain setup sweep of kh_lp__dfxtp_c2mos_1 at ss and the three hold and race tests, and took 399 s on two cores against 192 s before.
