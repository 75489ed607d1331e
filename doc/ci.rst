CI time
=======

.ci/run installs make, git and GNU time, and runs ``make test`` on a clean clone with an empty HOME. Each stage of the Makefile prints its wall and CPU time, and the table below takes them from two runs of .ci/run on clean clones: one on eight cores with eight workers, and one pinned to two cores (``taskset -c 0,1``), where ``nproc`` and so the worker pool give two. The CPU column is user time, which includes the ngspice, Magic and OpenROAD processes that each stage starts. The environment set-up is the rest of the run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Stage
     - eight cores, commit e47643c (wall / CPU, s)
     - two cores, commit d8a607b (wall / CPU, s)
     - architecture's budget (CPU-minutes, nine cells)
   * - unit tests
     - 37 / 61
     - 58 / 74
     - 1.5
   * - cells and views
     - 12 / 13
     - 11 / 11
     - 3, with extraction
   * - extraction of the cells and the counterparts
     - 3 / 6
     - 3 / 4
     -
   * - characterisation
     - 342 / 2342
     - 1038 / 2010
     - 36
   * - block
     - 97 / 152
     - 107 / 125
     - 3
   * - signoff run, with the studies and the faults check
     - 110 / 506
     - 216 / 382
     - 51, of which studies 41 and faults 4
   * - tests marked built
     - 319 / 316
     - 399 / 388
     - 3
   * - whole run
     - 1002 / 3472
     - 1914 / 3068
     - 99.5

Both runs ended with SIGNOFF OPEN and exit status 0. On two cores the whole run took 31 min 54 s. With eight workers the characterisation took 17% more CPU time than with two, for the same work. Three cells at two corners take 33 to 39 CPU-minutes of characterisation, against the 36 that the budget gives nine cells, which stands in signoff/pending as ``budget:characterisation_cpu``.

The hold and race study, the faults check with the fault lagging_clkb, and the setup study's bisection changed the signoff stage and the tests marked built. On two cores the signoff run took 216 s and 382 CPU-seconds at d8a607b, against 371 s and 712 CPU-seconds at a040290 before these changes. Within it the six runs of the hold and race study took 120 CPU-seconds, the six setup runs 29 CPU-seconds where the setup sweep had taken about 90 each, and the faults check 42 s of wall time. On eight cores the signoff run took 110 s and 506 CPU-seconds, against 124 s and 697 CPU-seconds at bd14eff. The tests marked built gained the plain setup sweep of kh_lp__dfxtp_c2mos_1 at ss and the three hold and race tests, and took 399 s on two cores against 192 s before.
