"""The index grid of the Liberty tables, which the characteriser simulates and the Liberty
writer prints."""

# index of every 7-point table, from sky130_fd_sc_hd: input slew in ns, and load in pF by drive
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LOADS = {
    1: (0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620583),
}
# index of the 3 by 3 constraint tables, CLK slew by constrained pin slew, in ns
CONSTRAINT_SLEWS = (0.01, 0.5, 1.5)

# the load on Q while constraints and pulse widths are searched: the third load of the table
CONSTRAINT_LOAD = 2

CAPACITANCE_SLEW = 2  # index into SLEWS of the slew at which pin capacitance is read

