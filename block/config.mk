# flop_chain on the sky130hd platform of OpenROAD-flow-scripts; KH_LP_ROOT is the project's root
export DESIGN_NAME = flop_chain
export PLATFORM    = sky130hd

export VERILOG_FILES = $(KH_LP_ROOT)/build/block/flop_chain.v
export SDC_FILE      = $(KH_LP_ROOT)/block/constraint.sdc

# the kh_lp views as just built, which signoff's routed check compares with the layouts
export ADDITIONAL_LEFS = $(sort $(wildcard $(KH_LP_ROOT)/build/lef/kh_lp__*.lef))
export ADDITIONAL_LIBS = $(KH_LP_ROOT)/build/lib/kh_lp__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(sort $(wildcard $(KH_LP_ROOT)/build/gds/kh_lp__*.gds))

export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.45
