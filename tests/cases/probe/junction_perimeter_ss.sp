* which drain area and perimeter the junctions of nfet_01v8 and pfet_01v8_hvt count at ss: each
* device is off with its drain reverse-biased, bare (a), with a perimeter equal to its width (b),
* with 1 um of perimeter beyond that (c), and with 0.3 um2 of area and a perimeter equal to its
* width (d), at 0.42 um (1) and 1.0 um (2) wide. Run from the project root with ngspice -b; a
* probe, not a gate, for doc/leakage.rst.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.option gmin=1e-15
.temp 100
vdd vdd 0 1.6
vn1a vdd dn1a 0
xn1a dn1a 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vn1b vdd dn1b 0
xn1b dn1b 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 pd=0.42
vn1c vdd dn1c 0
xn1c dn1c 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 pd=1.42
vn1d vdd dn1d 0
xn1d dn1d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.3 pd=0.42
vn2a vdd dn2a 0
xn2a dn2a 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vn2b vdd dn2b 0
xn2b dn2b 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0 pd=1
vn2c vdd dn2c 0
xn2c dn2c 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0 pd=2
vn2d vdd dn2d 0
xn2d dn2d 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 pd=1
vp1a dp1a 0 0
xp1a dp1a vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
vp1b dp1b 0 0
xp1b dp1b vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0 pd=0.42
vp1c dp1c 0 0
xp1c dp1c vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0 pd=1.42
vp1d dp1d 0 0
xp1d dp1d vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.3 pd=0.42
vp2a dp2a 0 0
xp2a dp2a vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
vp2b dp2b 0 0
xp2b dp2b vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0 pd=1
vp2c dp2c 0 0
xp2c dp2c vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0 pd=2
vp2d dp2d 0 0
xp2d dp2d vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.3 pd=1
.control
set num_threads=1
op
print i(vn1a) i(vn1b) i(vn1c) i(vn1d)
print i(vn2a) i(vn2b) i(vn2c) i(vn2d)
print i(vp1a) i(vp1b) i(vp1c) i(vp1d)
print i(vp2a) i(vp2b) i(vp2c) i(vp2d)
quit
.endc
.end
