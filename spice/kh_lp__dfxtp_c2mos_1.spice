* kh_lp__dfxtp_c2mos_1, written by kappa_hold.netlist from its Hdl21 module
.subckt kh_lp__dfxtp_c2mos_1 CLK D VGND VNB VPB VPWR Q
Xclkb_p clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.18
Xclkb_n clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xclkp_p clkp clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18
Xclkp_n clkp clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmaster_pass_in_p master_pass_pm D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmaster_pass_clk_p master clkp master_pass_pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmaster_pass_clk_n master clkb master_pass_nm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmaster_pass_in_n master_pass_nm D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmaster_b_p master_b master VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
Xmaster_b_n master_b master VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmaster_hold_in_p master_hold_pm master_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmaster_hold_clk_p master clkb master_hold_pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
Xmaster_hold_clk_n master clkp master_hold_nm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmaster_hold_in_n master_hold_nm master_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xslave_pass_in_p slave_pass_pm master VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xslave_pass_clk_p slave clkb slave_pass_pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xslave_pass_clk_n slave clkp slave_pass_nm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xslave_pass_in_n slave_pass_nm master VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xslave_b_p slave_b slave VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18
Xslave_b_n slave_b slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xslave_hold_in_p slave_hold_pm slave_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xslave_hold_clk_p slave clkp slave_hold_pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
Xslave_hold_clk_n slave clkb slave_hold_nm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xslave_hold_in_n slave_hold_nm slave_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xq_p Q slave_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18
Xq_n Q slave_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
