* A model library whose tt section holds a line that is neither .param nor .include, written
* for tests/test_ngspice.py
.lib tt
.param corner_factor=1
.include parameters.spice
.model nokit_nfet nmos level=1
.endl tt
