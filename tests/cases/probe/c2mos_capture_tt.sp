* c2mos functional probe at tt: Q must follow D at each rising CLK edge (1, 5, 9, 13 ns) and ignore the D pulse at 10.1-11 ns
* run on build/extracted/kh_lp__dfxtp_c2mos_1.spice from signoff extract, run from the project root with ngspice -b; a probe, not a gate
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/kh_lp__dfxtp_c2mos_1.spice
.option gmin=1e-15
.temp 25
vdd vpwr 0 1.8
vclk clk 0 pulse(0 1.8 1n 0.1n 0.1n 1.9n 4n)
vd d 0 pwl(0 0 2n 0 2.1n 1.8 6n 1.8 6.1n 0 10n 0 10.1n 1.8 11n 1.8 11.1n 0)
x1 clk d 0 0 vpwr vpwr q kh_lp__dfxtp_c2mos_1
cq q 0 5f
.control
set num_threads=1
tran 5p 20n
foreach t 2.9n 4.9n 6.9n 8.9n 10.9n 12.9n 14.9n
  meas tran qv find v(q) at=$t
end
.endc
.end
