* A garbled extracted netlist for the characteriser's tests: the port Q is lost.
.subckt kh_lp__dfxtp_tg_1 CLK D VGND VNB VPB VPWR
X0 slave_b slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends kh_lp__dfxtp_tg_1
