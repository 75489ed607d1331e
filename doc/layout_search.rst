Layout search
=============

This file is written by ``python -m kappa_hold.layout report`` and is not edited by hand.

Each drawn cell is solved by the layout model from the width of its kit counterpart upward, one site at a time, until the model draws it. The run was made at commit 57113b3 with one search worker, seed 1 and a deterministic-time limit of 5.0. INFEASIBLE is the model's verdict within its forms at that width, not a proof that the stick cannot fit it. CPU seconds include building the model.

kh_lp__dfxtp_tg_1 (inputs c9a3a850daea)
---------------------------------------

.. list-table::
   :header-rows: 1

   * - Sites
     - Verdict
     - Deterministic time
     - CPU-s
     - Model
   * - 16
     - INFEASIBLE
     - 0.00
     - 3.6
     - booleans 6560, constraints 41454, exclusions 35653, nets 10, terminals 30
   * - 17
     - INFEASIBLE
     - 0.58
     - 8.2
     - booleans 6560, constraints 41454, exclusions 35653, nets 10, terminals 30
   * - 18
     - FEASIBLE
     - 5.69
     - 28.5
     - booleans 6560, constraints 41454, exclusions 35653, nets 10, terminals 30

The least width drawn is 18 sites.

kh_lp__dfxtp_c2mos_1 (inputs 8aea850e1ae0)
------------------------------------------

.. list-table::
   :header-rows: 1

   * - Sites
     - Verdict
     - Deterministic time
     - CPU-s
     - Model
   * - 16
     - INFEASIBLE
     - 0.00
     - 0.0
     - the least placement is wider
   * - 17
     - INFEASIBLE
     - 0.00
     - 3.7
     - booleans 6649, constraints 39085, exclusions 33198, nets 9, terminals 29
   * - 18
     - INFEASIBLE
     - 0.00
     - 2.7
     - booleans 6649, constraints 39085, exclusions 33198, nets 9, terminals 29
   * - 19
     - FEASIBLE
     - 6.88
     - 28.9
     - booleans 6649, constraints 39085, exclusions 33198, nets 9, terminals 29

The least width drawn is 19 sites.

kh_lp__dfrtp_tg_1 (inputs 190cd1d23b9e)
---------------------------------------

.. list-table::
   :header-rows: 1

   * - Sites
     - Verdict
     - Deterministic time
     - CPU-s
     - Model
   * - 20
     - INFEASIBLE
     - 0.00
     - 3.5
     - booleans 8396, constraints 58353, exclusions 50876, nets 12, terminals 36
   * - 21
     - INFEASIBLE
     - 0.30
     - 8.7
     - booleans 8396, constraints 58353, exclusions 50876, nets 12, terminals 36
   * - 22
     - INFEASIBLE
     - 4.05
     - 20.1
     - booleans 8396, constraints 58353, exclusions 50876, nets 12, terminals 36
   * - 23
     - FEASIBLE
     - 6.92
     - 32.6
     - booleans 8396, constraints 58353, exclusions 50876, nets 12, terminals 36

The least width drawn is 23 sites.

