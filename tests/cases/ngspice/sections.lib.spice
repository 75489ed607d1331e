* A model library for tests/test_ngspice.py: a good section, an empty one, one that includes a
* missing file, and one with no .endl
.lib tt
.param corner_factor=1
* a comment inside the section

.include parameters.spice
.endl tt

.lib empty
.endl empty

.lib missing
.include nofile.spice
.endl missing

.lib open
.param corner_factor=1
