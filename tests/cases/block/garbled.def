# A placed DEF for the block tests: one component has lost a coordinate.
VERSION 5.8 ;
DESIGN flop_chain ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 50240 50240 ) ;
COMPONENTS 6 ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_8 + SOURCE DIST + PLACED ( 1380 2720 ) N ;
    - u_stage_1 kh_lp__dfxtp_tg_1 + PLACED ( 5520 19040 ) N ;
    - u_stage_2 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 5980 21760 ) FS ;
    - u_stage_3 kh_lp__dfxtp_tg_1 + PLACED ( 31280 ) FN ;
    - u_stage_5 kh_lp__dfxtp_tg_1
      + PLACED ( 8740 10880 ) FS ;
    - u_stage_7 kh_lp__dfxtp_tg_1 + FIXED ( 6440 35360 ) S ;
END COMPONENTS
END DESIGN
