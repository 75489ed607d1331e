* two devices of node x, written for the tests of kappa_hold.layout.diffusion
.subckt two A Y VGND VNB VPB VPWR
X0 x A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=1.4 as=0.1 ps=1 w=1 l=0.15
X1 x A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.05 ps=0.8 w=0.42 l=0.15
X2 Y x VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.05 ps=0.8 w=0.42 l=0.15
.ends
