Sizing
======

The central cells are sized for sleep leakage, as the architecture's Sizing section asks: the choice rests on the leakage sweep and the first figure (doc/leakage.rst, doc/leakage_sweep.rst), and on trial runs of the studies. For each cell this page gives the shape, the sizes, the limits that the row template sets, the trials, and the figures before and after.

kh_lp__dfxtp_tg_1
-----------------

kh_lp__dfxtp_tg_1 was reshaped and resized first, and its findings on the PMOS off current lead the other cells.

Shape
~~~~~

Each latch keeps the reference lesson's transmission-gate form: a pass gate into the storage node, an inverter, and a feedback path that is closed while the pass gate is open. The feedback inverter and its transmission gate, which sit in series in the lesson's latch, are merged into one clocked inverter, its clock devices next to the storage node: ``master_fb`` drives ``master`` from ``master_b`` while CLK is high, and ``slave_fb`` drives ``slave`` from ``slave_b`` while CLK is low. The cell keeps 24 devices. The nodes ``master_fb`` and ``slave_fb``, each a contacted diffusion on both sides, become four uncontacted stack nodes, and the stick keeps one diffusion break. The pass gate's PMOS half is jogged to the clocked inverter's NMOS clock gate, as before.

Where the PMOS off current flows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The probe deck tests/cases/probe/pfet_off_terminals_tt.sp holds three pfet_01v8_hvt 0.42/0.15 um at tt with gate and n-well at 1.8 V and drain at 0 V. With the source at 1.8 V, the sweep's case, 2.26 pA leaves the drain and 2.26 pA enters at the n-well, while the source gives 0.002 pA. With the source at 0 V, 2.26 pA leaves the drain and 2.26 pA the source. With the source at 0.9 V, 2.26 pA leaves the drain. The off current of pfet_01v8_hvt at these sizes is therefore drawn from the n-well into each low terminal beside a high gate, not from the source (``ngspice -b tests/cases/probe/pfet_off_terminals_tt.sp``, run on 2026-12-20). Two consequences lead the sizing:

- Two off PMOS in series do not leak less than one: the PMOS next to a low node leaks its full off current whatever holds the node between the two. The clocked inverter gains no leakage from its stack; its gain is the two contacted nodes that it removes.
- A PMOS leaks only where its gate is high and a terminal low, so the sizes that matter are those of the PMOS whose gate can be high beside a low node in some state: every inverter's PMOS, the pass gates' PMOS and the clocked inverters' PMOS.

The first figure counts accordingly: an off device adds its bare off current for each terminal held opposite to its body at full strength. A PMOS passes a 0, and an NMOS a 1, only to within a threshold of the rail; such a weak level adds nothing. Before this change the first figure counted an off device once where its two terminals differed, which misses the low stack node beside an off clock PMOS.

Sizes
~~~~~

The leakage sizing gave every NMOS nfet_01v8 0.42/0.15 um and every PMOS a 0.18 um length; the timing closure below changed five devices, and the table gives the sizes as they stand. The sweep gives nfet_01v8 at ss 0.107 pA at 0.42/0.15 um but 2.83 pA at 0.65/0.15 um and 1.57 pA at 0.55/0.15 um, because the models are binned in width, so a wider NMOS costs at ss more than it saves in delay. A PMOS 0.18 um long leaks less: pfet_01v8_hvt 0.42/0.18 um leaks 1.81 pA at tt against 2.26 pA at 0.15 um, and 1.0/0.18 um 0.341 pA, with 0.255 pA bare at ss and 1.57 pA at ff, less than 0.42/0.15 um at every corner.

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Devices
     - PMOS, NMOS (W/L um)
     - Reason
   * - clkb inverter
     - 1.0/0.18, 0.42/0.15
     - its PMOS sleeps whenever CLK is high; a sharp clock edge
   * - clkp inverter
     - 1.0/0.15, 0.42/0.15
     - a sharp ``clkp`` edge, which turns off the master pass gate's PMOS half; its PMOS sleeps only while CLK is low, in states that stay under the worst one, and its shorter gate gives back width (section Timing closure)
   * - data_b inverter
     - 1.0/0.25, 0.42/0.18
     - slows a late D into the master for the race and hold rows; its PMOS sleeps whenever D is high, and leaks 0.033 pA at tt
   * - master_b, slave_b inverters
     - 1.0/0.18, 0.42/0.15
     - the forward path of CLK to Q, and a PMOS off in half the states
   * - output inverter q
     - 1.0/0.18, 0.42/0.15
     - drive of Q; its PMOS sleeps whenever Q is low
   * - master_pass
     - 0.42/0.18, 0.42/0.18
     - the PMOS poly contact of a split clock gate sits in the high contact row, which a PMOS diffusion wider than 0.42 um covers; the 0.18 um NMOS slows a late rising D
   * - slave_pass
     - 0.84/0.18, 0.42/0.15
     - the rising edge of ``slave``; as the left gate of its jogged pair it may take a PMOS wider than the high row allows
   * - clocked inverters
     - 0.42/0.18, 0.42/0.15
     - the PMOS poly contact of a split clock gate sits in the high contact row

The row template sets the last row. A split gate's PMOS half takes its poly contact in the high row (1.745 um), which licon.9 with psdm.5a keeps 0.235 um below the PMOS diffusion, so the split gates' own PMOS and the PMOS of a neighbour within that reach are 0.42 um wide. A neighbour across a signal contact, 0.34 um away, is out of reach; the generator now measures that reach for each neighbour, where it counted every neighbour before, and lets neighbours of unequal width share a signal contact, where the diffusion steps. A 1.0 um PMOS over an NMOS wider than 0.42 um leaves no contact row at all, and 0.84 um leaves only the middle row over 0.65 um.

Trials
~~~~~~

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
~~~~~~~~~~~~~~~~

Before is the run of ``make block signoff`` on 2026-12-20 at commit a901633, with the cell as it stood before this sizing (24 devices, each latch closed by an inverter and a transmission gate, every device 0.42/0.15 um but the output inverter at 0.84/0.15 over 0.65/0.15) at 18 sites. After is the run of ``make cells liberty views block signoff`` on 2026-12-20 after the resizing, in the working tree on eight cores, whose figures doc/comparison.rst gave in full until later runs replaced them. Both set the cell beside sky130_fd_sc_hd__dfxtp_1 extracted in the same run; the kit's figures did not change between them. Bars are the specification's.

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

Still open, with the measured values in signoff/pending: the width, CLK to Q rising and setup plus CLK to Q rising at ss (the trade-off of the last trial above), and the worst-state leakage at ss, where the junctions of the internal nodes' drains carry most of the current: the first figure puts from 22.6 to 28.8 pW of each ss state in junctions, against 22.4 to 25.1 pW simulated, so its junction fit runs high (doc/leakage_sweep.rst). The timing closure below met the two rising rows and the race and hold rows, and lowered the worst state at both corners.


Timing closure
~~~~~~~~~~~~~~

After the leakage sizing the cell missed four rows that it had not aimed at: CLK to Q and setup plus CLK to Q with Q rising, the race lag margin against the kit's at tt and ss, and hold with D falling against the kit's. The trials below size the D input inverter, the pass gates, slave_b, the output inverter and the clkp inverter for them, with the leakage ratio held at or under its starting figures at both corners (DR26) and the width at 18 sites.

Each trial drew the cell with one sizing, extracted it with ``signoff extract`` beside sky130_fd_sc_hd__dfxtp_1, and ran the setup, energy, leakage and hold and race benches with ``signoff sim`` at tt and ss, on 2026-12-21 in scratch clones of the project at commit 40798eb. The scripts that ran them are not committed. The start row is the signoff run of ``make cells liberty views block signoff`` at commit 40798eb in the working tree on eight cores. Ratios are the kh_lp figure over the kit's, tt / ss; a hold less the kit's is at most 20 ps under the specification's row, and the least race margin less the kit's least at least 0. A trial names only the sizes that differ from the start or from the trial that it names. Every size is in the size table, whose tests cover tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 24 5 7 7 7 7 7 7 7 7 7 7 7

   * - Trial
     - sites
     - leakage
     - energy
     - CLK to Q rise
     - CLK to Q fall
     - setup plus CLK to Q rise
     - setup plus CLK to Q fall
     - hold less kit's, D rising (ps)
     - hold less kit's, D falling (ps)
     - race, D falling (ps)
     - race, D rising (ps)
     - least race less kit's least (ps)
   * - start: the leakage sizing (signoff run at commit 40798eb)
     - 18
     - 0.445 / 0.829
     - 1.117 / 1.122
     - 1.146 / 1.218
     - 1.104 / 1.104
     - 1.120 / 1.159
     - 1.003 / 1.009
     - -4.7 / 1.6
     - 35.2 / 59.4
     - 48.3 / 85.7
     - 59.4 / 126.9
     - -1.0 / -42.5
   * - A: data_b PMOS 1.0/0.25
     - 19
     - 0.418 / 0.817
     - 1.137 / 1.143
     - 1.148 / 1.222
     - 1.107 / 1.108
     - 1.127 / 1.161
     - 1.087 / 1.100
     - -5.5 / 1.6
     - 6.2 / 8.6
     - 77.7 / 133.9
     - 59.5 / 127.0
     - 9.2 / 0.6
   * - B: data_b 1.0/0.25 over 0.42/0.18
     - 19
     - 0.418 / 0.817
     - 1.137 / 1.143
     - 1.148 / 1.221
     - 1.107 / 1.108
     - 1.148 / 1.188
     - 1.086 / 1.102
     - -10.9 / -13.3
     - 5.5 / 8.6
     - 77.5 / 134.1
     - 68.2 / 152.3
     - 18.8 / 7.6
   * - C: data_b and master_b NMOS 0.42/0.18
     - 18
     - 0.445 / 0.829
     - 1.117 / 1.122
     - 1.145 / 1.218
     - 1.114 / 1.126
     - 1.145 / 1.188
     - 1.025 / 1.061
     - -10.9 / -14.1
     - 32.0 / 54.7
     - 54.3 / 95.6
     - 68.9 / 152.4
     - 4.0 / -30.8
   * - D: data_b 0.84/0.18 over 0.42/0.18
     - 18
     - 0.478 / 0.821
     - 1.117 / 1.122
     - 1.145 / 1.218
     - 1.104 / 1.104
     - 1.140 / 1.179
     - 1.034 / 1.046
     - -9.4 / -10.2
     - 23.4 / 39.8
     - 61.4 / 103.6
     - 65.1 / 147.5
     - 11.1 / -22.9
   * - F: data_b 0.75/0.18 over 0.42/0.18
     - 18
     - 0.497 / 0.818
     - 1.117 / 1.122
     - 1.145 / 1.218
     - 1.104 / 1.105
     - 1.140 / 1.179
     - 1.062 / 1.071
     - -7.8 / -8.6
     - 15.6 / 26.6
     - 67.5 / 117.1
     - 64.2 / 145.9
     - 13.9 / -9.4
   * - E: slave_pass PMOS 0.84/0.18
     - 18
     - 0.445 / 0.829
     - 1.137 / 1.141
     - 1.035 / 1.044
     - 1.109 / 1.106
     - 1.041 / 1.037
     - 1.007 / 1.015
     - -2.3 / 6.2
     - 39.1 / 63.3
     - 49.8 / 87.3
     - 58.1 / 127.0
     - 0.5 / -41.0
   * - J: E with data_b and clkp NMOS 0.42/0.18
     - 18
     - 0.442 / 0.822
     - 1.144 / 1.149
     - 1.037 / 1.045
     - 1.112 / 1.110
     - 1.057 / 1.065
     - 1.010 / 1.013
     - -7.8 / -8.6
     - 37.5 / 64.8
     - 47.7 / 85.8
     - 65.6 / 152.7
     - -1.6 / -40.6
   * - G: E with data_b 1.0/0.25 over 0.42/0.18 and clkp PMOS 1.0/0.15
     - 18
     - 0.418 / 0.816
     - 1.122 / 1.125
     - 1.031 / 1.041
     - 1.080 / 1.069
     - 1.057 / 1.065
     - 1.087 / 1.101
     - -10.2 / -11.7
     - -1.6 / -3.1
     - 89.4 / 151.7
     - 69.8 / 153.4
     - 19.5 / 25.2
   * - H: G with data_b NMOS 0.42/0.15
     - 18
     - 0.418 / 0.816
     - 1.122 / 1.125
     - 1.031 / 1.042
     - 1.080 / 1.069
     - 1.038 / 1.035
     - 1.087 / 1.101
     - -3.9 / 3.9
     - -1.6 / -3.1
     - 87.6 / 150.1
     - 61.1 / 131.8
     - 11.8 / 5.3
   * - I (chosen): G with master_pass NMOS 0.42/0.18
     - 18
     - 0.415 / 0.809
     - 1.125 / 1.129
     - 1.032 / 1.041
     - 1.081 / 1.070
     - 1.069 / 1.080
     - 1.092 / 1.110
     - -12.5 / -18.0
     - -3.9 / -7.8
     - 90.5 / 155.2
     - 73.6 / 173.1
     - 23.3 / 28.7
   * - K: G with slave_b NMOS 0.42/0.18
     - 18
     - 0.415 / 0.809
     - 1.121 / 1.125
     - 1.064 / 1.090
     - 1.085 / 1.073
     - 1.087 / 1.104
     - 1.091 / 1.105
     - -10.2 / -10.9
     - -1.6 / -3.1
     - 89.4 / 151.7
     - 69.8 / 158.6
     - 19.5 / 25.2
   * - L: G with q NMOS 0.42/0.18
     - 18
     - 0.418 / 0.816
     - 1.122 / 1.125
     - 1.035 / 1.046
     - 1.101 / 1.097
     - 1.061 / 1.069
     - 1.104 / 1.123
     - -10.2 / -11.7
     - -1.6 / -3.1
     - 89.4 / 151.7
     - 69.8 / 153.4
     - 19.5 / 25.2
   * - M: I with slave_b and q NMOS 0.42/0.18
     - 18
     - 0.413 / 0.802
     - 1.125 / 1.130
     - 1.070 / 1.095
     - 1.106 / 1.101
     - 1.097 / 1.123
     - 1.113 / 1.135
     - -12.5 / -17.2
     - -3.9 / -7.0
     - 90.5 / 155.2
     - 73.6 / 173.1
     - 23.3 / 28.8

The cell spanned 8.23 um of its 18 sites (8.28 um). A 0.25 um gate stands 0.07 um farther from its neighbours than a 0.18 um one, so the 0.25 um data_b PMOS of A and B took the cell to 19 sites. A clkp PMOS 0.15 um long gives back 0.03 um, and G to M draw 18 sites at 8.27 um of span.

The D input inverter's PMOS sets hold with D falling and the race with D falling. At 1.0/0.25 um (A) it brought hold with D falling within 6.2 and 8.6 ps of the kit's, and the D-falling race margin from 48.3 and 85.7 ps to 77.7 and 133.9 ps, and it leaks 0.033 pA at tt where 1.0/0.18 um leaks 0.341 pA, so the worst state fell to 0.418 and 0.817 of the kit's. The narrower 0.18 um PMOS that keep 18 sites without the clkp change, 0.84 um (D) and 0.75 um (F), leak more than 1.0/0.18 um in these models and took the worst state at tt to 0.478 and 0.497 of the kit's, over the 0.445 at the start, and still left hold with D falling 23.4 and 39.8 ps (D) and 15.6 and 26.6 ps (F) over the kit's. 0.18 um NMOS in data_b and master_b (C) moved hold with D falling by 3 to 5 ps.

The race with D rising at ss stood at 127.0 ps in A, within 1 ps of the kit's least of 126.4 ps. The data_b NMOS at 0.42/0.18 um (B) raised it to 152.3 ps, and with the master pass gate's NMOS at 0.42/0.18 um as well (I) to 173.1 ps, at a cost in setup plus CLK to Q rising of 0.01 to 0.03, since the same devices carry a rising D into ``master`` (doc/studies.rst, section Which path sets the margin).

The slave pass gate's PMOS at 0.84/0.18 um (E) met both rising rows: CLK to Q rising 1.035 and 1.044 and setup plus CLK to Q rising 1.041 and 1.037, with CLK to Q falling at 1.109 and 1.106 against 1.104 at the start. It is the left gate of its jogged pair, which may take a PMOS wider than the high row allows, as in the clear cell. This avoids the trade-off of the last trial of the leakage sizing, where a 0.65/0.15 um NMOS in slave_b met CLK to Q rising at ss only by taking CLK to Q falling to 1.154 and 1.158 and the worst ss state to 0.992 of the kit's (DR28). The wider PMOS also halves the off current of that gate in the states with CLK low, where both of its terminals can be low: 2 x 0.722 pA at tt in place of 2 x 1.81 pA.

The clkp PMOS at 1.0/0.15 um (G) leaks 1.52 pA at tt where 1.0/0.18 um leaks 0.341 pA, but only while CLK is low, and E had left those states 2.5 pW under the worst state, which has CLK high. In I the worst state with CLK low is 8.22 pW at tt and 24.23 pW at ss, against the worst state of 8.50 pW and 24.53 pW (the signoff run below). The sharper ``clkp`` edge turns the master pass gate's PMOS half off sooner, and with it the D-falling race margin at ss rose from 134.1 ps (B) to 151.7 ps (G), which differs from B by the clkp PMOS and by E's slave pass gate, which alone moved that margin by 1.6 ps. Without the data_b NMOS change (H) the race with D rising at ss was 131.8 ps, 5.3 ps over the kit's least, about the study's resolution at that corner; J, with the 0.18 um PMOS of the start, left hold with D falling 37.5 and 64.8 ps over the kit's.

I is chosen. Its least race case has 23.3 ps over the kit's least at tt (the D-rising case, 73.6 against 50.3 ps) and 28.7 ps at ss (the D-falling case, 155.2 against 126.4 ps), against the study's last bracket of 1.0 ps and 1.6 ps in those cases and 5.1 ps in the D-rising case at ss. Every ratio row of the cell but the width and the leakage at ss is met, the timing rows with 0.04 or more to spare and the clock energy with 0.02. K, L and M give slave_b and the output inverter 0.18 um NMOS, which lower the worst state to 0.413 and 0.802 at best (M) and take the rising or falling Q edge 0.02 to 0.06 closer to the bar; the ss leakage row stays far from 0.5 in all three, so they were not taken.

Before and after
^^^^^^^^^^^^^^^^

Before is the start row above. After is the signoff run of ``make cells liberty views block signoff`` on 2026-12-21 in the working tree of the commit that closed the timing rows, on eight cores, whose figures doc/comparison.rst and doc/studies.rst give; its figures equal trial I's to the printed digits. Its signoff stage failed only on the four pending rows of kh_lp__dfxtp_tg_1 under which nothing failed any more; ``make signoff`` run again after their removal ended SIGNOFF OPEN, with every figure the same but the CPU times. Bars are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 10 11 11 11 11 12

   * - Figure of kh_lp__dfxtp_tg_1 beside sky130_fd_sc_hd__dfxtp_1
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
   * - worst-state sleep leakage (ratio)
     - 0.5
     - 0.445
     - 0.829
     - 0.415
     - 0.809
     - at tt
   * - CLK to Q, Q rising (ratio)
     - 1.15
     - 1.146
     - 1.218
     - 1.032
     - 1.041
     - yes
   * - CLK to Q, Q falling (ratio)
     - 1.15
     - 1.104
     - 1.104
     - 1.081
     - 1.070
     - yes
   * - setup plus CLK to Q, D rising (ratio)
     - 1.15
     - 1.120
     - 1.159
     - 1.069
     - 1.080
     - yes
   * - setup plus CLK to Q, D falling (ratio)
     - 1.15
     - 1.003
     - 1.009
     - 1.092
     - 1.110
     - yes
   * - clock energy per cycle (ratio)
     - 1.15
     - 1.117
     - 1.122
     - 1.125
     - 1.129
     - yes
   * - hold less the kit's, D rising (ps)
     - 20
     - -4.7
     - 1.6
     - -12.5
     - -18.0
     - yes
   * - hold less the kit's, D falling (ps)
     - 20
     - 35.2
     - 59.4
     - -3.9
     - -7.8
     - yes
   * - race margin, rising edge, D falling (ps)
     -
     - 48.3
     - 85.7
     - 90.5
     - 155.2
     -
   * - race margin, rising edge, D rising (ps)
     -
     - 59.4
     - 126.9
     - 73.6
     - 173.1
     -
   * - race lag margin, least of the four (ps)
     - 40
     - 48.3
     - 85.7
     - 73.6
     - 155.2
     - yes
   * - race lag margin less the kit's (ps)
     - 0
     - -1.0
     - -42.5
     - 23.3
     - 28.7
     - yes

In figures, the worst state went from 9.11 to 8.50 pW at tt and from 25.13 to 24.53 pW at ss (kit 20.48 and 30.33 pW), CLK to Q at the rising Q edge from 412.1 to 371.4 ps at tt, and the clock energy from 53.3 to 53.7 fJ per cycle at tt. Hold with D falling is -53.1 and -101.6 ps against the kit's -49.2 and -93.8 ps. The planted fault lagging_clkb still fails the race margin row at both corners in the same run's faults check: its ``clkb`` now falls 154.2 ps late at tt and 258.4 ps at ss (tests/faults/lagging_clkb.patch), beyond the healthy margins of 73.6 and 155.2 ps. The width and the leakage row at ss stay open in signoff/pending.

kh_lp__dfxtp_c2mos_1
--------------------

Shape
~~~~~

Each latch is two clocked inverters back to back on the storage node, the forward one (``master_pass``, ``slave_pass``) from the latch input and the feedback one (``master_hold``, ``slave_hold``) from the latch's inverter. In each clocked inverter the clock devices sit next to the storage node, so that the two clock gates of a latch stand on either side of the storage node's shared contact, where the PMOS half of the forward inverter's clock gate is jogged to the NMOS half of the feedback inverter's. The stick keeps two diffusion breaks, because the five inverter outputs (``clkb``, ``clkp``, ``master_b``, ``slave_b`` and Q) each end a strip. Moving the clock devices to the supply side was not tried.

Where the PMOS off current flows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

By the finding of the TG cell, a PMOS leaks only where its gate is high and a terminal low. In the C2MOS cell this is the PMOS of the clkb or clkp inverter in every state, the PMOS of master_b, slave_b or the output inverter whose output is low, and the clock PMOS of an off clocked inverter whose storage node is low. The input PMOS of an off clocked inverter reaches its stack node only through the clock PMOS, which passes a 0 weakly, so it adds little. In the first trials the worst state of each corner held one clock inverter PMOS, one PMOS on the master side (``master_b`` or the master_hold clock gate), one slave clock gate and, with Q low, the output PMOS.

Sizes
~~~~~

The storage loops are the master_b and slave_b inverters and the two hold clocked inverters. As the architecture's Sizing section asks, their devices keep 0.42/0.15 um or take a size that the sweep shows to leak less at every corner, here a PMOS 0.18 um long. The forward clocked inverters and the clock and output inverters lie outside the loops and take sizes for speed where the leakage allows. Every NMOS but the output one is nfet_01v8 0.42/0.15 um, the size that leaks least at ss, for the reason given for the TG cell.

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Devices
     - PMOS, NMOS (W/L um)
     - Reason
   * - clkb inverter
     - 0.75/0.18, 0.42
     - one of the two clock inverters sleeps with its PMOS off in every state
   * - clkp inverter
     - 1.0/0.18, 0.42
     - a sharp clkp edge at the least off current that the template allows
   * - master_b inverter
     - 0.42/0.18, 0.42
     - in the master loop, a PMOS off whenever ``master_b`` is low
   * - slave_b inverter
     - 1.0/0.18, 0.42
     - in the slave loop, and the falling edge of Q
   * - output inverter q
     - 0.84/0.18, 0.52
     - drive of Q; its PMOS sleeps whenever Q is low, and the 0.52 um NMOS speeds the falling edge
   * - master_hold, slave_hold clock devices
     - 0.42/0.18, 0.42
     - in the loops, a PMOS off beside the storage node whenever it is low
   * - master_hold, slave_hold input devices, master_pass
     - 0.42, 0.42
     - the split clock gates' PMOS poly contact sits in the high row
   * - slave_pass
     - 0.84, 0.42
     - the rising edge of ``slave``, which sets CLK to Q with Q rising

The row template sets the widths of the clocked inverters. A split clock gate takes its PMOS poly contact in the high row, so its PMOS, and its stack partner's, which must be as wide, are 0.42 um. The PMOS half of the left clock gate of a jogged pair has no contact of its own, because its net takes the jog's contact, and the generator now lets that gate take a PMOS wider than the high row allows, in which case the jog's net keeps only the low contact at the right gate. This frees the forward clocked inverter of one latch. With both forward inverters wider than 0.42 um (the master's at 0.55 to 0.84 um and the slave's at 0.64 to 0.84 um, twelve pairs), the channel router found no assignment. A trial version of the generator that also jogs from a left NMOS half to a right PMOS half, so that either gate of a pair can be the wide one, drew 192 arrangements of the three strips (both clock inverter orders, four orientations of each latch, and the six orders of the strips) with the master's forward inverter at 0.55, 0.64 or 0.84 um and the slave's at 0.75 um, and none was routed. That trial version is not committed.

The output inverter's 0.84 um PMOS leaves the middle contact row over a 0.52 um NMOS, where a 1.0 um PMOS leaves none. Each 0.18 um gate column adds 30 nm to the cell, and the chosen sizes have seven, which take the cell to 20 sites. At 19 sites the generator routed no more than two such columns in the combinations tried.

Trials
~~~~~~

Each trial drew the cell with one sizing, extracted it with ``signoff extract`` beside sky130_fd_sc_hd__dfxtp_1, and ran the setup, energy and leakage benches with ``signoff sim`` at tt and ss, on 2026-12-21 in scratch clones of the project, the first four at commit 7b16d94, the next four at commit f2efcf9 and the last five at commit bca6b77. The scripts that ran them are not committed. Ratios are the kh_lp figure over the kit's, tt / ss, and a trial names only the sizes that differ from the row above it or from the row it names.

.. list-table::
   :header-rows: 1
   :widths: 30 7 11 11 11 11 11 8

   * - Trial
     - sites
     - leakage
     - CLK to Q rise
     - CLK to Q fall
     - setup plus CLK to Q rise
     - setup plus CLK to Q fall
     - energy
   * - A: first sizes, every device 0.42/0.15 um, q 0.84 over 0.65
     - 19
     - 0.747 / 0.851
     - 1.157 / 1.216
     - 1.433 / 1.492
     - 1.169 / 1.213
     - 1.542 / 1.606
     - 0.964 / 0.965
   * - B: the TG cell's method, clkb, clkp and q PMOS 1.0/0.18, slave_b 1.0/0.15, master_b and the hold clock PMOS 0.42/0.18, q NMOS 0.42
     - 20
     - 0.437 / 0.738
     - 1.292 / 1.383
     - 1.128 / 1.124
     - 1.271 / 1.320
     - 1.399 / 1.450
     - 1.142 / 1.148
   * - C: B with clkb PMOS 0.75/0.18
     - 20
     - 0.446 / 0.738
     - 1.289 / 1.378
     - 1.124 / 1.119
     - 1.269 / 1.321
     - 1.400 / 1.449
     - 1.110 / 1.115
   * - D: C with slave_b PMOS 0.42/0.15
     - 20
     - 0.495 / 0.719
     - 1.183 / 1.262
     - 1.321 / 1.359
     - 1.174 / 1.219
     - 1.542 / 1.617
     - 1.110 / 1.114
   * - E: C with slave_pass 0.84
     - 20
     - 0.445 / 0.744
     - 1.051 / 1.044
     - 1.135 / 1.130
     - 1.075 / 1.067
     - 1.405 / 1.451
     - 1.119 / 1.124
   * - F: clkb and master_b 0.55/0.15, clkp and q 1.0/0.18, slave_b 1.0/0.15, every clocked inverter 0.42/0.15 but master_pass 0.84
     - 19
     - 0.496 / 0.756
     - 1.270 / 1.356
     - 1.117 / 1.107
     - 1.285 / 1.345
     - 1.027 / 0.981
     - 1.064 / 1.066
   * - G: F with master_pass 0.42 and slave_pass 0.84
     - 19
     - 0.495 / 0.774
     - 1.046 / 1.037
     - 1.138 / 1.134
     - 1.066 / 1.053
     - 1.425 / 1.474
     - 1.108 / 1.111
   * - H: G with slave_pass 0.75
     - 19
     - 0.495 / 0.768
     - 1.080 / 1.075
     - 1.133 / 1.128
     - 1.091 / 1.079
     - 1.412 / 1.461
     - 1.104 / 1.107
   * - I: H with master_b 0.42/0.15, slave_b 1.0/0.18 and clkp 1.0/0.15
     - 19
     - 0.568 / 0.765
     - 1.097 / 1.093
     - 1.134 / 1.128
     - 1.112 / 1.097
     - 1.417 / 1.467
     - 1.091 / 1.094
   * - J: E with slave_pass 0.75 and slave_b 1.0/0.18
     - 20
     - 0.445 / 0.740
     - 1.104 / 1.101
     - 1.164 / 1.168
     - 1.118 / 1.113
     - 1.414 / 1.470
     - 1.118 / 1.122
   * - K: J with q 0.84/0.18 over 0.52
     - 20
     - 0.479 / 0.769
     - 1.134 / 1.133
     - 1.134 / 1.130
     - 1.144 / 1.140
     - 1.395 / 1.442
     - 1.117 / 1.121
   * - L: K with slave_pass 0.84 (chosen)
     - 20
     - 0.479 / 0.769
     - 1.097 / 1.092
     - 1.139 / 1.136
     - 1.116 / 1.108
     - 1.408 / 1.458
     - 1.120 / 1.125
   * - M: L with q NMOS 0.65
     - 20
     - 0.479 / 0.877
     - 1.107 / 1.102
     - 1.122 / 1.116
     - 1.125 / 1.114
     - 1.394 / 1.443
     - 1.120 / 1.125

Trials B to D are the method of the TG cell. The 1.0 um clock and output PMOS and the 0.18 um clock gates met the leakage row at tt, and slave_b's PMOS traded the two Q edges. At 0.42 um it left CLK to Q falling at 1.321 and 1.359, and at 1.0 um it met the falling edge and took the rising one to 1.289 and 1.378, because both rising paths then pass two 0.42 um PMOS in series and the wide slave_b gate loads ``slave``. Trials E to H use the wide forward clocked inverter. In the slave it meets both CLK to Q rows and setup plus CLK to Q rising. In the master (F) it meets setup plus CLK to Q falling (1.027 and 0.981) and loses CLK to Q rising (1.270 and 1.356). One latch only can take it, so setup plus CLK to Q falling stays at about 1.41 and 1.46 in every trial with the slave's. Setup with D falling is then 212 to 226 ps at tt and 418 to 442 ps at ss, against the kit's 86 and 166 ps, because ``master`` rises through two 0.42 um PMOS in series.

Trials G and H kept 19 sites with a 0.55/0.15 um master_b and a 1.0/0.15 um slave_b. Both leak more than 0.42/0.15 um at ss and ff in the sweep (0.714 and 0.709 pA bare at ss against 0.673 pA), so the storage-loop rule excludes them. With sizes that the rule allows, 19 sites routed only two 0.18 um columns, and the worst state at tt came to 0.568 (I) or 0.671 (with clkp 1.0/0.18 and q 1.0/0.15) of the kit's. The chosen sizes meet the leakage row at tt at 20 sites. In J the 0.18 um slave_b missed CLK to Q falling (1.164 and 1.168), and the 0.52 um output NMOS of K brought it back at 0.89 pA more off current at ss whenever Q is high (0.989 against 0.107 pA bare). A 0.65 um output NMOS (M) gains a little more on the falling edge and takes the worst ss state from 0.769 to 0.877 of the kit's.

The hold and race and the retention benches were run on trial H at tt and ss (2026-12-21, 01:19, at commit f2efcf9), and every row passed. The signoff run below covers them on the chosen sizes.

Before and after
~~~~~~~~~~~~~~~~

Before is the signoff run at commit f197501, with the first sizes at 19 sites, whose figures doc/comparison.rst held until this resizing. After is the signoff run on 2026-12-21 in the working tree of the commit that resized the cell. The later signoff run of doc/comparison.rst, after the resizing of kh_lp__dfrtp_tg_1, gave this cell the same figures. Both set the cell beside sky130_fd_sc_hd__dfxtp_1 extracted in the same run. Bars are the specification's.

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
     - 19
     - 19
     - 20
     - 20
     - no
   * - worst-state sleep leakage
     - 0.5
     - 0.747
     - 0.851
     - 0.479
     - 0.769
     - at tt
   * - CLK to Q, Q rising
     - 1.15
     - 1.157
     - 1.216
     - 1.097
     - 1.092
     - yes
   * - CLK to Q, Q falling
     - 1.15
     - 1.433
     - 1.492
     - 1.139
     - 1.136
     - yes
   * - setup plus CLK to Q, D rising
     - 1.15
     - 1.169
     - 1.213
     - 1.116
     - 1.108
     - yes
   * - setup plus CLK to Q, D falling
     - 1.15
     - 1.542
     - 1.606
     - 1.408
     - 1.458
     - no
   * - clock energy per cycle
     - 1.15
     - 0.964
     - 0.965
     - 1.120
     - 1.125
     - yes

In figures, the worst state went from 15.3 to 9.8 pW at tt and from 25.8 to 23.3 pW at ss (kit 20.5 and 30.3 pW), and CLK to Q at the falling Q edge from 517 to 411 ps at tt. In the same run the hold and race rows held at both corners: the race lag margin was 88.9 ps at tt and 193.1 ps at ss, 39.6 and 66.7 ps over the kit's, and hold less the kit's was -26.6 and -40.6 ps with D rising and -107.0 and -213.3 ps with D falling. The cell is one site wider than before, which the width row already missed, and the leakage row at ss and setup plus CLK to Q with D falling stay open in signoff/pending with the reasons above.

kh_lp__dfrtp_tg_1
-----------------

Shape
~~~~~

The clear cell takes the latches of the TG cell wherever the clear NANDs allow. The clear NANDs stay where the architecture's section Clear and preset puts them (DR1), on the master's feedback and the slave's forward gate. The slave's feedback, an inverter and a transmission gate before, is now the TG cell's clocked inverter ``slave_fb``, its clock devices next to ``slave``. The master's feedback NAND and its transmission gate are merged in the same way into one clocked NAND. Its clock devices (``master_fb_clk``) sit next to ``master`` and conduct while CLK is high, its two PMOS (gated by ``master_b`` and RESET_B) join VPWR in parallel to the node ``master_fb_pm``, and its three NMOS run in series from ``master`` to VGND. While CLK is high and RESET_B is low it drives ``master`` high, as the NAND and its gate did. The cell keeps 28 devices, and the nets ``master_fb`` and ``slave_fb`` are gone. tests/test_netlist.py holds both feedback paths.

The stick keeps its four strips: the master strip (master_b, data_b, the master pass gate and the clocked NAND), the clkp inverter, the slave strip (the slave pass gate, the clocked inverter and the slave NAND) and the output and clkb inverters. The clocked NAND ends its strip on ``master_fb_pm`` in the PMOS diffusion, whose two contacts are joined in the channel as ``master_fb`` was.

Where the PMOS off current flows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the cell as it stood, the node ``master_fb`` between the NAND and its transmission gate was driven at full strength by the NAND, so in the states with ``master`` low each off PMOS of the NAND had a low drain, and the gate's PMOS, off whenever CLK is low, had both of its terminals low and drew its off current twice, by the finding of the TG cell. The slave's feedback inverter likewise drove ``slave_fb`` at full strength. In the clocked NAND and the clocked inverter the clock PMOS has a stack node on its other side, which reaches a low level only weakly through the clock PMOS, so only the clock PMOS counts, once. With the sizes of trial A below, the first figure of the schematic came to 21.71 pW in the worst state at tt with the NAND and gate in the master and the inverter and gate in the slave, 9.06 pA of it in the NAND's two PMOS, the gate's PMOS counted twice and the slave inverter's PMOS, each 0.42/0.18 um, and to 10.65 pW with the clocked NAND and the clocked inverter, against the bar of 11.80 pW (half of the kit's 23.60 pW). Both figures come from a script that is not committed and that adds the first figure's terms on the schematic netlist.

Sizes
~~~~~

The storage loops are the master_b inverter and the clocked NAND, and the slave NAND and the slave's clocked inverter. Their PMOS take 0.18 um lengths, which the sweep shows to leak less than 0.42/0.15 um at every corner, and their NMOS stay 0.42/0.15 um.

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Devices
     - PMOS, NMOS (W/L um)
     - Reason
   * - clkb inverter
     - 0.84/0.18, 0.42
     - its PMOS sleeps whenever CLK is high, and a 1.0 um PMOS took the clock energy to 1.142 and 1.148 of the kit's
   * - clkp inverter
     - 1.0/0.18, 0.42
     - a sharp clkp edge, which closes the master and sets the race margin
   * - data_b inverter
     - 0.84/0.25, 0.42/0.18
     - slows D into the master, so that the race and hold rows hold, and leaks 0.144 pA at tt when D is high
   * - master_b inverter
     - 1.0/0.18, 0.42
     - in the master loop, and the D path into the slave
   * - master_fb clocked NAND, clock and master_b input devices
     - 0.42/0.18, 0.42
     - in the master loop. The split clock gate takes its PMOS poly contact in the high row, and a wider master_b input PMOS holds ``master`` harder against a late D (trial M)
   * - master_fb clocked NAND, RESET_B devices
     - 1.0/0.18, 0.42
     - forces ``master`` high within a short RESET_B pulse while CLK is high (trial L)
   * - slave_pass
     - 0.84/0.18, 0.42
     - the rising edge of ``slave``. As the left gate of its jogged pair it may take a PMOS wider than the high row allows
   * - master_pass, slave_fb clocked inverter
     - 0.42/0.18, 0.42
     - the split gates' PMOS poly contact sits in the high row
   * - slave_b NAND
     - 0.84/0.18, 0.42
     - in the slave loop, and the falling edge of Q
   * - output inverter q
     - 1.0/0.18, 0.42
     - drive of Q, whose PMOS sleeps whenever Q is low

Each 0.18 um gate column stands 30 nm farther from its neighbours than a 0.15 um one, and the 0.25 um data_b column 100 nm, which takes the four-strip stick from 23 to 24 sites (10.77 um of span against 10.28 um). The split gates' PMOS are 0.42 um wide, as in the TG cell, but for slave_pass, the left gate of its jogged pair. With the other sizes of trial A, a 1.0 um PMOS in slave_b found no channel assignment.

Width
~~~~~

The bar is 21 sites and the kit's cell is 20. The stick needs four strips, because the five inverter outputs and the two NAND outputs each end a strip, and only the supply sides of data_b and master_b, and of q and clkb, can share a contact. A helper examined the generator for a narrower cell on 2026-12-21, with ``layout.build`` only and no DRC:

- Every stick of two and three strips that it enumerated, including columns that pair the PMOS of one gate with the NMOS of another, placed at 22 sites or more with the generator's spacing. The 24 sticks whose placement fits 21 sites with a tighter spacing have six to eight nets crossing one column on met1, against the channel's five rows, and the 64 three-strip orders at 22 sites with a peak of five found no channel assignment, with D, clkp, clkb, master and master_b the nets in conflict.
- A trial spacing that adds a long gate's extra length only inside a jogged pair, and elsewhere keeps only licon.11 to a contact and poly.2 to the next gate of a stack, drew the sizes of trial A at 23 sites on the four-strip stick. It found no channel assignment with a 0.25 um data_b or with a master_pass wider than 0.42 um. With a 0.18 um data_b the race and hold rows fail at 1.0 um (trial A), and at 0.75 and 0.64 um, with a 1.0 um clkb PMOS, the first figure of the schematic puts the worst tt state at 11.72 and 12.20 pW, 0.497 and 0.517 of the kit's. The trial spacing is not committed. With it the C2MOS cell placed and routed at 19 sites and the TG cell at 18.

Trials
~~~~~~

Each trial drew the cell with one sizing, extracted it with ``signoff extract`` beside sky130_fd_sc_hd__dfrtp_1, and ran the setup, energy, leakage and hold and race benches with ``signoff sim`` at tt and ss, on 2026-12-21 in scratch clones of the project at commit ff48b9d with the clocked NAND and clocked inverter above. The scripts that ran them are not committed. Trial A ran on a stick of five strips, with clkb and q each alone, because the four-strip stick found no channel assignment at its sizes, and the others on the four-strip stick. Trial M is the signoff run of ``make cells liberty views block signoff`` in the working tree on 2026-12-21. Ratios are the kh_lp figure over the kit's, tt / ss, and a trial names only the sizes that differ from the row that it names.

.. list-table::
   :header-rows: 1
   :widths: 30 6 9 9 9 9 9 9 9 9

   * - Trial
     - sites
     - leakage
     - CLK to Q rise
     - CLK to Q fall
     - setup plus CLK to Q rise
     - setup plus CLK to Q fall
     - energy
     - race margin less the kit's (ps)
     - hold, D falling, less the kit's (ps)
   * - A: the TG cell's method, clkb, clkp, data_b, master_b and q PMOS 1.0/0.18, slave_b PMOS 0.84/0.18, every other PMOS 0.42/0.18, every NMOS 0.42/0.15 (a five-strip stick with clkb and q each alone)
     - 25
     - 0.449 / 0.864
     - 1.157 / 1.202
     - 0.967 / 0.948
     - 1.154 / 1.165
     - 0.926 / 0.939
     - 1.103 / 1.109
     - -5.0 / -38.8
     - 25.0 / 44.5
   * - B: A with data_b 1.0/0.25 over 0.42/0.18 and slave_pass PMOS 0.84/0.18, on the four-strip stick
     - 24
     - 0.426 / 0.914
     - 1.090 / 1.085
     - 1.000 / 0.979
     - 1.135 / 1.123
     - 1.023 / 1.040
     - 1.142 / 1.148
     - 19.2 / 6.7
     - 2.3 / 1.6
   * - C: B with slave_b NMOS 0.52
     - 24
     - 0.426 / 0.967
     - 1.049 / 1.018
     - 1.008 / 0.987
     - 1.098 / 1.068
     - 1.030 / 1.046
     - 1.142 / 1.148
     - 19.2 / 6.7
     - 2.3 / 1.6
   * - D: B with clkp PMOS 0.75/0.18
     - 24
     - 0.426 / 0.914
     - 1.086 / 1.077
     - 1.047 / 1.024
     - 1.136 / 1.125
     - 1.043 / 1.049
     - 1.107 / 1.113
     - 14.8 / -7.7
     - 8.6 / 15.6
   * - E: D with clkb PMOS 0.75/0.18
     - 24
     - 0.471 / 0.904
     - 1.082 / 1.073
     - 1.043 / 1.020
     - 1.137 / 1.126
     - 1.043 / 1.050
     - 1.076 / 1.080
     - 15.9 / -6.4
     - 5.5 / 11.7
   * - F: B with data_b PMOS 1.0/0.35
     - 24
     - 0.431 / 0.914
     - 1.091 / 1.085
     - 1.000 / 0.979
     - 1.141 / 1.128
     - 1.132 / 1.143
     - 1.142 / 1.148
     - 23.0 / 49.4
     - -43.8 / -69.5
   * - G: F with clkp PMOS 0.75/0.18
     - 24
     - 0.431 / 0.914
     - 1.086 / 1.077
     - 1.047 / 1.024
     - 1.145 / 1.130
     - 1.151 / 1.157
     - 1.108 / 1.113
     - 22.5 / 54.2
     - -33.6 / -53.9
   * - H: B with data_b PMOS 0.84/0.25
     - 24
     - 0.434 / 0.906
     - 1.091 / 1.085
     - 1.000 / 0.979
     - 1.132 / 1.118
     - 1.066 / 1.072
     - 1.142 / 1.148
     - 17.3 / 23.3
     - -13.3 / -16.4
   * - J: H with clkb PMOS 0.75/0.18
     - 24
     - 0.480 / 0.897
     - 1.087 / 1.080
     - 0.996 / 0.975
     - 1.133 / 1.119
     - 1.066 / 1.071
     - 1.110 / 1.115
     - 19.3 / 26.2
     - -16.4 / -18.8
   * - K: H with slave_pass PMOS 0.75/0.18
     - 24
     - 0.434 / 0.896
     - 1.106 / 1.099
     - 0.999 / 0.978
     - 1.140 / 1.127
     - 1.065 / 1.069
     - 1.138 / 1.144
     - 17.4 / 23.3
     - -14.1 / -17.2
   * - L: H with clkb PMOS 0.84/0.18
     - 24
     - 0.463 / 0.899
     - 1.089 / 1.082
     - 0.998 / 0.976
     - 1.129 / 1.121
     - 1.064 / 1.070
     - 1.122 / 1.127
     - 19.2 / 26.4
     - -15.6 / -17.2
   * - M: L with both parallel PMOS of the clocked NAND 1.0/0.18
     - 24
     - 0.458 / 0.899
     - 1.093 / 1.088
     - 0.998 / 0.977
     - 1.161 / 1.144
     - 1.072 / 1.072
     - 1.123 / 1.128
     - 24.2 / 26.4
     - -8.6 / -4.7
   * - N: L with the RESET_B PMOS of the clocked NAND 1.0/0.18 (chosen)
     - 24
     - 0.461 / 0.899
     - 1.090 / 1.084
     - 0.998 / 0.976
     - 1.135 / 1.122
     - 1.068 / 1.072
     - 1.122 / 1.127
     - 19.2 / 26.4
     - -12.5 / -12.5

Trial A, the method of the TG cell as it stands, met the leakage row at tt and the energy row, and missed CLK to Q rising, setup plus CLK to Q rising, the race margin against the kit's and hold with D falling. The 0.84 um PMOS of the slave pass gate (B) met both rising rows, as in the C2MOS cell. The D input inverter sets the race and hold rows. With D falling after the rising edge, ``data_b`` rises through its PMOS and reaches ``master`` through the master pass gate's PMOS half, which clkp closes last. A 1.0/0.25 um PMOS (B) left the race margin at ss 6.7 ps over the kit's, 1.0/0.35 um (F) 49.4 ps with setup plus CLK to Q falling at 1.132 and 1.143, and 0.84/0.25 um (H) 23.3 ps with 1.066 and 1.072. A 0.75 um clkp PMOS (D, G) saved clock energy but closed the master later, which cost the race margin at ss or setup with D falling. The 0.52 um NMOS in slave_b (C) gained 0.04 to 0.07 on CLK to Q rising, but it leaks more than 0.42/0.15 um at ss (0.989 against 0.107 pA bare), so the storage-loop rule of the architecture's Sizing section excludes it. From B to H the clock energy lay within 1% of the bar, and the clkb PMOS traded it against the leakage at tt: 1.142 and 0.434 at 1.0 um (H), 1.110 and 0.480 at 0.75 um (J), and 1.122 and 0.463 at 0.84 um (L).

Trial L failed the probe deck of DR1 (tests/cases/probe/dfrtp_clear_release_ss.sp) at ss. After a RESET_B pulse of 0.45 ns with CLK high, Q rose to 1.31 V at 14.9 ns, 2.1 ns before the next rising edge. During the pulse ``master`` rose only through the clocked NAND's RESET_B PMOS and clock PMOS, two 0.42/0.18 um devices in series, and ``master_b`` had not fallen when RESET_B rose, so the NAND drove ``master`` low again. With both parallel PMOS at 1.0/0.18 um (M) Q stayed at 9 mV, but the wide master_b input PMOS also strengthened the feedback against a late D and took setup plus CLK to Q rising to 1.161 at tt. With only the RESET_B PMOS at 1.0/0.18 um (N), Q stayed at 5 mV and the setup rows came back to those of L. The hold and race figures of L and N come from ``signoff sim``, and those of M from the signoff run.

Before and after
~~~~~~~~~~~~~~~~

Before is the signoff run of 2026-12-21 in the working tree of the commit that resized kh_lp__dfxtp_c2mos_1, with the cell's first sizes (every device 0.42/0.15 um but the output inverter at 0.84/0.15 over 0.65/0.15 um) at 23 sites. After is the signoff run of doc/comparison.rst, on 2026-12-21 in the working tree of the commit that resized the cell, on eight cores. Both set the cell beside sky130_fd_sc_hd__dfrtp_1 extracted in the same run. Bars are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 10 11 11 11 11 12

   * - Ratio to sky130_fd_sc_hd__dfrtp_1
     - bar
     - before, tt
     - before, ss
     - after, tt
     - after, ss
     - after, met
   * - width (sites, 20 for the kit)
     - 21
     - 23
     - 23
     - 24
     - 24
     - no
   * - worst-state sleep leakage
     - 0.5
     - 1.497
     - 1.151
     - 0.461
     - 0.899
     - at tt
   * - CLK to Q, Q rising
     - 1.15
     - 1.141
     - 1.169
     - 1.090
     - 1.084
     - yes
   * - CLK to Q, Q falling
     - 1.15
     - 1.134
     - 1.150
     - 0.998
     - 0.976
     - yes
   * - setup plus CLK to Q, D rising
     - 1.15
     - 1.297
     - 1.320
     - 1.135
     - 1.122
     - yes
   * - setup plus CLK to Q, D falling
     - 1.15
     - 1.131
     - 1.170
     - 1.068
     - 1.072
     - yes
   * - clock energy per cycle
     - 1.15
     - 0.943
     - 0.943
     - 1.122
     - 1.127
     - yes

In figures, the worst state went from 35.3 to 10.9 pW at tt and from 37.1 to 29.0 pW at ss (kit 23.6 and 32.2 pW), and CLK to Q at the rising Q edge from 449.6 to 429.7 ps at tt. In the after run the race lag margin was 76.1 ps at tt and 155.6 ps at ss, 19.2 and 26.4 ps over the kit's, where the run at commit f197501 of doc/studies.rst gave 11.9 and -6.7 ps with the first sizes. Hold less the kit's was -9.4 and -10.9 ps with D rising and -12.5 ps at both corners with D falling. signoff's logic, liberty and arcs checks passed on the resized cell in the same run, the arcs check with the clear arc, recovery and removal. In the Liberty of that run the narrowest RESET_B pulse at ss is 0.4625 ns at the 0.01 ns slew, against 0.3917 ns with the first sizes and 0.3719 ns for sky130_fd_sc_hd__dfrtp_1, and the removal time at ss grew from 0.366 to 0.520 ns at its largest. The output NMOS is 0.42 um where it was 0.65 um, so Q falls more slowly into a large load: CLK to Q falling at ss is 1.985 ns at the largest load of the table, against 1.565 ns.

The width and the leakage row at ss stay open in signoff/pending with the reasons above. The floor at ss (doc/leakage.rst) lies under the bar, so the row is not out of reach, and the junctions of the drawn diffusion carry the gap, as in the other two cells.
