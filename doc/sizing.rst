Sizing of kh_lp__dfxtp_tg_1
============================

kh_lp__dfxtp_tg_1 was reshaped and resized for sleep leakage, as the architecture's Sizing section asks: the choice rests on the leakage sweep and the first figure (doc/leakage.rst, doc/leakage_sweep.rst), and on trial runs of the studies. This page gives the shape, the sizes, the limits that the row template sets, the trials, and the figures before and after.

Shape
-----

Each latch keeps the reference lesson's transmission-gate form: a pass gate into the storage node, an inverter, and a feedback path that is closed while the pass gate is open. The feedback inverter and its transmission gate, which sit in series in the lesson's latch, are merged into one clocked inverter, its clock devices next to the storage node: ``master_fb`` drives ``master`` from ``master_b`` while CLK is high, and ``slave_fb`` drives ``slave`` from ``slave_b`` while CLK is low. The cell keeps 24 devices. The nodes ``master_fb`` and ``slave_fb``, each a contacted diffusion on both sides, become four uncontacted stack nodes, and the stick keeps one diffusion break. The pass gate's PMOS half is jogged to the clocked inverter's NMOS clock gate, as before.

Where the PMOS off current flows
--------------------------------

The probe deck tests/cases/probe/pfet_off_terminals_tt.sp holds three pfet_01v8_hvt 0.42/0.15 um at tt with gate and n-well at 1.8 V and drain at 0 V. With the source at 1.8 V, the sweep's case, 2.26 pA leaves the drain and 2.26 pA enters at the n-well, while the source gives 0.002 pA. With the source at 0 V, 2.26 pA leaves the drain and 2.26 pA the source. With the source at 0.9 V, 2.26 pA leaves the drain. The off current of pfet_01v8_hvt at these sizes is therefore drawn from the n-well into each low terminal beside a high gate, not from the source (``ngspice -b tests/cases/probe/pfet_off_terminals_tt.sp``, run on 2026-12-20). Two consequences lead the sizing:

- Two off PMOS in series do not leak less than one: the PMOS next to a low node leaks its full off current whatever holds the node between the two. The clocked inverter gains no leakage from its stack; its gain is the two contacted nodes that it removes.
- A PMOS leaks only where its gate is high and a terminal low, so the sizes that matter are those of the PMOS whose gate can be high beside a low node in some state: every inverter's PMOS, the pass gates' PMOS and the clocked inverters' PMOS.

The first figure counts accordingly: an off device adds its bare off current for each terminal held opposite to its body at full strength. A PMOS passes a 0, and an NMOS a 1, only to within a threshold of the rail; such a weak level adds nothing. Before this change the first figure counted an off device once where its two terminals differed, which misses the low stack node beside an off clock PMOS.

Sizes
-----

Every NMOS is nfet_01v8 0.42/0.15 um. The sweep gives nfet_01v8 at ss 0.107 pA at 0.42/0.15 um but 2.83 pA at 0.65/0.15 um and 1.57 pA at 0.55/0.15 um, because the models are binned in width, so a wider NMOS costs at ss more than it saves in delay. Every PMOS is 0.18 um long: pfet_01v8_hvt 0.42/0.18 um leaks 1.81 pA at tt against 2.26 pA at 0.15 um, and 1.0/0.18 um 0.341 pA, with 0.255 pA bare at ss and 1.57 pA at ff, less than 0.42/0.15 um at every corner.

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Devices
     - PMOS, NMOS (W/L um)
     - Reason
   * - clkb, clkp inverters
     - 1.0/0.18, 0.42/0.15
     - one of them sleeps with its PMOS off in every state; a sharp clock edge
   * - data_b inverter
     - 1.0/0.18, 0.42/0.15
     - its PMOS sleeps whenever D is high
   * - master_b, slave_b inverters
     - 1.0/0.18, 0.42/0.15
     - the forward path of CLK to Q, and a PMOS off in half the states
   * - output inverter q
     - 1.0/0.18, 0.42/0.15
     - drive of Q; its PMOS sleeps whenever Q is low
   * - pass gates, clocked inverters
     - 0.42/0.18, 0.42/0.15
     - the PMOS poly contact of a split clock gate sits in the high contact row, which a PMOS diffusion wider than 0.42 um covers

The row template sets the last row. A split gate's PMOS half takes its poly contact in the high row (1.745 um), which licon.9 with psdm.5a keeps 0.235 um below the PMOS diffusion, so the split gates' own PMOS and the PMOS of a neighbour within that reach are 0.42 um wide. A neighbour across a signal contact, 0.34 um away, is out of reach; the generator now measures that reach for each neighbour, where it counted every neighbour before, and lets neighbours of unequal width share a signal contact, where the diffusion steps. A 1.0 um PMOS over an NMOS wider than 0.42 um leaves no contact row at all, and 0.84 um leaves only the middle row over 0.65 um.

Trials
------

Each trial drew the cell with one sizing, extracted it with ``signoff extract`` beside sky130_fd_sc_hd__dfxtp_1, and ran the setup, energy and leakage functions of ``kappa_hold.study`` at tt and ss, on 2026-12-20 in a scratch copy of the working tree; the script that ran them is not committed. Ratios are the kh_lp figure over the kit's.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 10 10 10

   * - Trial
     - sites
     - leakage tt
     - leakage ss
     - energy tt
     - CLK to Q rise, tt / ss
     - CLK to Q fall, tt / ss
     - setup plus CLK to Q rise, tt / ss
   * - clocked-inverter feedback, every device as before (0.42/0.15, q 0.84/0.15 over 0.65)
     - 18
     - 1.131
     - 0.922
     - 0.941
     - 1.118 / 1.172
     - 1.313 / 1.368
     - 1.169 / 1.215
   * - 0.35 um PMOS at the clock gates, data_b 1.0/0.35, NMOS 0.42
     - 21
     - 0.412
     - 0.887
     - 1.110
     - 1.387 / 1.374
     - 1.231 / 1.224
     - 1.461 / 1.546
   * - 0.18 um PMOS, clkb 0.42/0.18, clkp, slave_b and q 0.84/0.18, NMOS 0.42
     - 19
     - 0.607
     - 0.808
     - 1.040
     - 1.147 / 1.214
     - 1.132 / 1.135
     - 1.146 / 1.241
   * - the sizes above (chosen)
     - 19
     - 0.445
     - 0.836
     - 1.138
     - 1.150 / 1.223
     - 1.108 / 1.109
     - 1.126 / 1.157
   * - the sizes above with slave_b 0.84/0.18 over 0.65/0.15
     - 18
     - 0.452
     - 0.992
     - 1.118
     - 1.066 / 1.110
     - 1.154 / 1.158
     - 1.056 / 1.069

The third and fourth trials drew 19 sites, before the generator took the narrow via at the cell edge; with it the chosen sizes draw 18 sites, which the last trial and the figures below measure. The last trial shows the trade-off on the rising edge at ss: the 0.65 um NMOS of ``slave_b`` pulls ``slave_b`` down faster and brings CLK to Q rising at ss within the bar, but it leaks 2.83 pA at ss whenever ``slave_b`` is high, which takes the worst ss state from 0.836 to 0.992 of the kit's, and the 0.84 um PMOS that the template then allows over it slows the falling edge past the bar. The chosen sizes keep the ss leakage and leave CLK to Q rising at ss open.

Before and after
----------------

Before is the run of ``make block signoff`` on 2026-12-20 at commit a901633, with the cell as it stood before this sizing (24 devices, each latch closed by an inverter and a transmission gate, every device 0.42/0.15 um but the output inverter at 0.84/0.15 over 0.65/0.15) at 18 sites. After is the run of ``make cells liberty views block signoff`` on 2026-12-20 after the resizing, in the working tree on eight cores, whose figures doc/comparison.rst gives in full. Both set the cell beside sky130_fd_sc_hd__dfxtp_1 extracted in the same run; the kit's figures did not change between them. Bars are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 10 11 11 11 11 12

   * - Ratio to sky130_fd_sc_hd__dfxtp_1
     - bar
     - before, tt
     - before, ss
     - after, tt
     - after, ss
     - after, met
   * - width (sites, 16 for the kit)
     - 17
     - 18
     - 18
     - 18
     - 18
     - no
   * - worst-state sleep leakage
     - 0.5
     - 1.527
     - 1.043
     - 0.445
     - 0.829
     - at tt
   * - CLK to Q, Q rising
     - 1.15
     - 1.122
     - 1.173
     - 1.146
     - 1.218
     - at tt
   * - CLK to Q, Q falling
     - 1.15
     - 1.331
     - 1.383
     - 1.104
     - 1.104
     - yes
   * - setup plus CLK to Q, D rising
     - 1.15
     - 1.171
     - 1.220
     - 1.122
     - 1.155
     - at tt
   * - setup plus CLK to Q, D falling
     - 1.15
     - 1.267
     - 1.310
     - 1.001
     - 1.007
     - yes
   * - clock energy per cycle
     - 1.15
     - 0.954
     - 0.953
     - 1.117
     - 1.122
     - yes

In figures, the worst state went from 31.3 to 9.1 pW at tt and from 31.6 to 25.1 pW at ss (kit 20.5 and 30.3 pW), CLK to Q at the falling Q edge from 480 to 398 ps at tt, and the clock energy from 45.5 to 53.3 fJ per cycle at tt (kit 47.7 fJ): the 1.0 um clock PMOS and the 0.18 um clock gates cost clock charge, which the bar still allows. In the after run the characterisation of the three cells at two corners took 420 s of wall time and 2299 s of CPU time on eight cores.

Still open, with the measured values in signoff/pending: the width, CLK to Q rising and setup plus CLK to Q rising at ss (the trade-off of the last trial above), and the worst-state leakage at ss, where the junctions of the internal nodes' drains carry most of the current: the first figure puts from 22.6 to 28.8 pW of each ss state in junctions, against 22.4 to 25.1 pW simulated, so its junction fit runs high (doc/leakage_sweep.rst).
