* A small netlist for the first-figure tests: an inverter from A to Y, and a pass gate from Y to Z on EN and ENB.
.subckt latch A EN ENB VGND VNB VPB VPWR Z
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.05 ps=0.5 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.0 as=0.05 ps=0.5 w=0.42 l=0.15
X2 Z EN Y VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.42 l=0.15
X3 Z ENB Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.42 l=0.15
.ends latch
