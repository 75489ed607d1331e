* where the off current of pfet_01v8_hvt flows at tt: each device has its gate and n-well at 1.8 V
* and its drain at 0 V, with its source at 1.8 V (xa, the sweep's case), at 0 V (xb) and at 0.9 V (xc);
* a zero-volt source on each terminal gives the current into it. Run from the project root with
* ngspice -b; a probe, not a gate, for doc/sizing.rst.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15
.temp 25
vdd vdd 0 1.8
vmid mid 0 0.9
vda 0 da 0
vsa vdd sa 0
vba vdd ba 0
xa da vdd sa ba sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
vdb 0 db 0
vsb 0 sb 0
vbb vdd bb 0
xb db vdd sb bb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
vdc 0 dc 0
vsc mid sc 0
vbc vdd bc 0
xc dc vdd sc bc sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.control
set num_threads=1
op
print i(vda) i(vsa) i(vba)
print i(vdb) i(vsb) i(vbb)
print i(vdc) i(vsc) i(vbc)
quit
.endc
.end
