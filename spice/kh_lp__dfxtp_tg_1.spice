* kh_lp__dfxtp_tg_1, written by kappa_hold.netlist from its Hdl21 module
.subckt kh_lp__dfxtp_tg_1 CLK D VGND VNB VPB VPWR Q
Xclkb_p clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18
Xclkb_n clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xclkp_p clkp clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xclkp_n clkp clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdata_b_p data_b D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
Xdata_b_n data_b D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Xmaster_pass_p data_b clkp master VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
Xmaster_pass_n data_b clkb master VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
Xmaster_b_p master_b master VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18
Xmaster_b_n master_b master VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmaster_fb_in_p master_fb_pm master_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
Xmaster_fb_clk_p master clkb master_fb_pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
Xmaster_fb_clk_n master clkp master_fb_nm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmaster_fb_in_n master_fb_nm master_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xslave_pass_p master_b clkb slave VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18
Xslave_pass_n master_b clkp slave VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xslave_b_p slave_b slave VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18
Xslave_b_n slave_b slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xslave_fb_in_p slave_fb_pm slave_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
Xslave_fb_clk_p slave clkp slave_fb_pm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
Xslave_fb_clk_n slave clkb slave_fb_nm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xslave_fb_in_n slave_fb_nm slave_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xq_p Q slave_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18
Xq_n Q slave_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
