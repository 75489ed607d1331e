CI time
=======

.ci/run installs make, git and GNU time, and runs ``make test`` on a clean clone with an empty HOME. Each stage of the Makefile prints its wall and CPU time, and the table below takes them from two runs of .ci/run on clean clones: one on eight cores with eight workers, and one pinned to two cores (``taskset -c 0,1``) with ``NPROC=2``. The CPU column is user time, which includes the ngspice, Magic and OpenROAD processes that each stage starts. The environment set-up is the rest of the run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Stage
     - eight cores, commit bd14eff (wall / CPU, s)
     - two cores, commit a040290 (wall / CPU, s)
     - architecture's budget (CPU-minutes, nine cells)
   * - unit tests
     - 47 / 78
     - 59 / 79
     -
   * - cells and views
     - 11 / 11
     - 14 / 14
     - 2
   * - extraction of the cells and the counterparts
     - 3 / 6
     - 4 / 5
     - 2
   * - characterisation
     - 227 / 1545
     - 1097 / 2089
     - 40
   * - block
     - 72 / 113
     - 117 / 135
     - 6
   * - signoff run, with the studies
     - 124 / 697
     - 371 / 712
     - 50
   * - tests marked built
     - 150 / 146
     - 192 / 186
     -
   * - whole run
     - 720 / 2596
     - 1932 / 3220
     - about 100

Both runs ended with SIGNOFF OPEN and exit status 0. On two cores the whole run took 32 min 12 s. The eight-core run is of bd14eff, before the 120 us leakage hold joined the built tests as a listed miss. With three cells, characterisation already takes 26 to 38 CPU-minutes of the 40 that the budget gives nine cells, which stands in signoff/pending as ``budget:characterisation_cpu``.
