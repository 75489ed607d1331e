# kh_lp

kh_lp is a library of static, positive-edge D flip-flops for SKY130 whose aim is low sleep leakage. The cells drop into rows of sky130_fd_sc_hd (2.72 um high on the 0.46 um unithd site, met1 rails, signal pins on li1) and rely on the row's sky130_fd_sc_hd__tapvpwrvgnd_1 tap cells. All PMOS are sky130_fd_pr__pfet_01v8_hvt and all NMOS are sky130_fd_pr__nfet_01v8. The first three cells meet the aim only in part. All three are sized for leakage. In the run of make liberty block signoff at commit 5264531, each leaks less than half of its sky130_fd_sc_hd counterpart's worst state at tt (0.415 for kh_lp__dfxtp_tg_1, 0.479 for kh_lp__dfxtp_c2mos_1 and 0.461 for kh_lp__dfrtp_tg_1), within the bar of half, but 0.768, 0.752 and 0.855 times at ss (doc/comparison.rst, signoff/pending). In the same run three timing and energy rows miss their bar by less than 0.4%: setup plus CLK to Q with D rising of kh_lp__dfxtp_c2mos_1 at tt (1.152), CLK to Q with Q falling of the same cell at ss (1.150), and the clock energy of kh_lp__dfrtp_tg_1 (1.154 at tt and ss), and setup plus CLK to Q with D falling of kh_lp__dfxtp_c2mos_1 misses by a third (signoff/pending). doc/leakage.rst gives the sweep and the first figure, and doc/sizing.rst the sizing of each cell.

Both clock phases are made inside each cell. CLK drives an inverter to `clkb`, and `clkb` drives a second inverter to `clkp`. Each cell is a master latch, transparent while CLK is low, followed by a slave latch, transparent while CLK is high. The master holds its value in `master` and `master_b`, the slave in `slave` and `slave_b`, and an output inverter drives Q from `slave_b`. These internal net names are the same in every cell. In kh_lp__dfxtp_tg_1 each latch is a transmission gate into the storage node and an inverter, with the loop closed by a clocked inverter whose clock devices sit next to the storage node; in the clear cell the loop is closed by an inverter or NAND2 and a second transmission gate. In the C2MOS cells each latch is two clocked inverters on one output node, one forward and one feedback, with the clock devices next to the output. The clear cell replaces the master feedback inverter and the slave forward inverter with NAND2 gates on RESET_B, so that both latches are forced towards Q low.

| Cell | Circuit | State |
|---|---|---|
| kh_lp__dfxtp_tg_1 | transmission-gate master-slave, x1 | drawn, 18 sites (first bar 17) in the run at 57113b3 |
| kh_lp__dfxtp_c2mos_1 | C2MOS master-slave, x1 | drawn, 19 sites (first bar 17) in the run at 57113b3 |
| kh_lp__dfrtp_tg_1 | transmission gate with asynchronous clear, x1 | drawn, 23 sites (first bar 21) in the run at 57113b3 |
| kh_lp__dfxtp_c2mos_2 | C2MOS master-slave, x2 | not drawn yet |
| kh_lp__dfrtp_tg_2 | transmission gate with asynchronous clear, x2 | not drawn yet |
| kh_lp__dfxtp_tg_2, kh_lp__dfxtp_tg_4 | transmission-gate master-slave | not drawn yet |
| kh_lp__dfstp_tg_1 | transmission gate with asynchronous preset | not drawn yet |
| kh_lp__dfbtp_tg_1 | transmission gate with clear and preset | not drawn yet |

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock, captured on the rising edge |
| D | input | data |
| RESET_B | input | asynchronous clear, active low (kh_lp__dfrtp cells) |
| Q | output | stored value |
| VPWR, VGND | supply | met1 rails |
| VPB, VNB | body | n-well and p-substrate, tied by the row's tap cells |

The Python package `kappa_hold` is the generator. Its catalogue is the one list of cells and marks which are drawn. Each cell starts as an Hdl21 netlist whose device sizes come from one table of allowed sizes. Hdl21 7.0.0 and sky130-hdl21 7.0.0 install from the package index into the project's virtual environment and are used as they are. The netlist is written as a SPICE subcircuit, laid out from a stick diagram, and abstracted into LEF and a Verilog model. The stick gives the order of the devices, the diffusion breaks and the poly jogs of the clock pairs. The layout stage is solved, not drawn from fixed spacings. From the stick and the netlist, a constraint model places every gate and diffusion contact on the 5 nm grid, each contact at licon.11 from its gates unless the model pays for more, chooses a pad position for every piece of poly, and routes every net on li1 and met1 with mcon: li1 along the columns and, within two columns, along the rows, a li1 join of a contact column that may stand 0.125 um off it, met1 trunks along six tracks, and each net one tree. Every rule of the rule table is an exclusion between two candidate shapes that holds only where the placement brings them closer than the rule. OR-Tools' CP-SAT (9.9.3963, pinned in requirements.txt) solves the model with one search worker, seed 1 and a deterministic-time limit. The least width comes first. At that width the model takes the least sum of the junction leakage of the contacted nodes at ss and a wire term in which the clock nets count ten times, and then, with the placement held, the least wire. The two terms are weighted rather than taken one after the other, because with the junction term first the clock nets of kh_lp__dfxtp_tg_1 and kh_lp__dfxtp_c2mos_1 were drawn long enough to fail their clock energy rows in a local run at commit 9f1e47c. `make cells` solves each cell at the width that the catalogue records and, where the model's verdict is INFEASIBLE, at each next site up to four more; UNKNOWN stops the build. A digest of each cell's inputs (its catalogue entry, netlist and stick, the rule table, the source of kappa_hold/layout and the OR-Tools version) is kept beside its solution in build/layout, and a cell whose digest is unchanged is drawn from that solution without solving again. `python -m kappa_hold.layout report > doc/layout_search.rst` solves each drawn cell from its kit counterpart's width upward. Pins land on the router's track crossings (x = 0.23 + 0.46 k um, y = 0.17 + 0.34 k um). npc reaches the cell edge only between y = 0.975 and 1.345 um, the band where the kit's cells have theirs, and elsewhere covers the poly licons and stops there. The abutment check sets each cell beside signoff's three default kit cells and beside one kit cell of each other edge form, which `python -m kappa_hold.edges > doc/kit_edges.rst` finds in the kit's LEF and GDS. Every stage writes into build/. The committed views in lef/, lib/, spice/ and verilog/ are copies that signoff holds equal to the ones just built.

## Set-up and run

The machine must provide Python 3.11, make, GNU time, ngspice, Magic, Netgen, KLayout, OpenROAD, Yosys and Icarus Verilog on PATH, OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, and the `signoff` tool on PATH. Every ngspice run of the project is in the kit's compatibility mode (`set ngbehavior=hsa`), as the kit's own spinit and signoff set it. Each run folder holds a start-up file .spiceinit with that line, and so does the project root, for the probe decks of tests/cases that are run from there with `ngspice -b`.

```
make
```

creates the virtual environment, builds every drawn cell into build/, has `signoff extract` write each drawn cell's netlist with parasitics, characterises those netlists into the Liberty files build/lib/kh_lp__tt_025C_1v80.lib and build/lib/kh_lp__ss_100C_1v60.lib and the Verilog models whose specify block takes its delays from the tt Liberty, places and routes the block flop_chain with OpenROAD-flow-scripts from `$FLOW_HOME` (doc/block.rst), and runs `signoff run signoff/kh_lp.toml`, then prints signoff/pending. The signoff run includes the studies, which set each drawn central cell beside its extracted sky130_fd_sc_hd counterpart in setup, clock energy, sleep leakage, hold, the race test at both clock edges and retention for 1 ms with the clock stopped (doc/studies.rst), and the faults check, which plants each patch of tests/faults in a copy of the project and must see the row that it names fail; `python -m kappa_hold.comparison RUN > doc/comparison.rst` writes their figures into doc/comparison.rst, and `make plots` draws the setup sweeps into build/doc. `python -m kappa_hold.sweep run` and `python -m kappa_hold.first_figure report RUN SIMULATION > doc/leakage_sweep.rst` remake the leakage sweep and its report, and `python -m kappa_hold.first_figure floor CELL CORNER` prints the least leakage of each state within the row template (doc/leakage.rst). The characteriser and the flow run on as many workers as the machine has cores; `make NPROC=2` sets fewer. Each stage prints its wall and CPU time. doc/characterisation.rst gives its method and profile, and doc/ci.rst the stage times of CI on eight and two cores and the projection for nine cells. A run is signed off only when the last line that signoff prints is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds the items not built or not met yet with their reasons.

```
make test
```

runs the unit tests, then all of `make`, then the tests marked `built`, which compare the characteriser's figures with second simulations on what `make` built. This is what CI runs. `make cells`, `make liberty`, `make block`, `make views` and `make signoff` run one stage; `make views` copies the built views into lef/, lib/, spice/ and verilog/.
