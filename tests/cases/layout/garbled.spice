* a device line with no drain area, written for the tests of kappa_hold.layout.diffusion
.subckt two A Y VGND VNB VPB VPWR
X0 x A VPWR VPB sky130_fd_pr__pfet_01v8_hvt pd=1.4 as=0.1 ps=1 w=1 l=0.15
.ends
