* parameters for tests/test_ngspice.py
.param nokit_factor=1
