* falling-edge race probe at tt: CLK falls with D opposite to Q, and a load on clkp delays it
* cell.spice is build/extracted/kh_lp__dfxtp_tg_1.spice with 'Cextra clkp VGND {cx}' and 'Cextrb clkb VGND {cb}' before .ends
* run it with ngspice -b in a folder that holds cell.spice and a start-up file .spiceinit with 'set ngbehavior=hsa', the kit's compatibility mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cell.spice
.param cx=0 cb=0
.option gmin=1e-15
.temp 25
vdd vpwr 0 1.8
* CLK: rises at 1 ns (captures D=0), falls at 3 ns, rises at 5 ns; 0.15 ns ramps (20-80 about 0.09)
vclk clk 0 pwl(0 0 1n 0 1.15n 1.8 3n 1.8 3.15n 0 5n 0 5.15n 1.8 7n 1.8)
* D low until 2 ns, then high (legal: long after the rising edge, long before the falling one)
vd d 0 pwl(0 0 2n 0 2.05n 1.8 7n 1.8)
x1 clk d 0 0 vpwr vpwr q kh_lp__dfxtp_tg_1
.control
set num_threads=1
foreach c 0 5f 10f 20f 40f 80f 160f
  alterparam cx=$c
  reset
  tran 2p 4.9n
  meas tran qmax max v(q) from=3n to=4.9n
  meas tran tclk when v(clk)=0.9 fall=1
  meas tran tclkp when v(x1.clkp)=0.9 fall=1
  let lag = tclkp - tclk
  echo "cx=$c clk_to_clkp_ps=$&lag qmax_after_fall=$&qmax"
end
.endc
.end
