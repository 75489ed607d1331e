PYTHON ?= python3.11
VENV = .venv
NPROC ?= $(shell nproc)
export NPROC

CONFIG = signoff/kh_lp.toml

# wall and CPU time of each stage, for the CI budget
TIMED = /usr/bin/time -f "time of $@: %e s wall, %U s user, %S s system"

# stages run in the order listed, also under make -j
.NOTPARALLEL:

.PHONY: all venv cells liberty block views signoff plots test clean

all: venv cells liberty block signoff

venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

cells: $(VENV)/stamp
	$(TIMED) $(VENV)/bin/python -m kappa_hold.build cells

# extraction by signoff of the drawn cells and their kit counterparts, then the characteriser on NPROC workers (make liberty NPROC=2),
# which writes build/lib and the Verilog models whose specify block takes the tt Liberty
liberty: $(VENV)/stamp
	$(TIMED) signoff extract $(CONFIG) $$($(VENV)/bin/python -m kappa_hold.build drawn counterparts)
	$(TIMED) $(VENV)/bin/python -m kappa_hold.characterise

# flop_chain through OpenROAD-flow-scripts on NPROC cores, in a fresh work folder; the flow's
# own lvs target is not run, because it fails on this installation
FLOW_RESULTS = build/block/work/results/sky130hd/flop_chain/base

block: $(VENV)/stamp
	rm -rf build/block
	$(VENV)/bin/python -m kappa_hold.block
	$(TIMED) $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block/work \
		KH_LP_ROOT=$(CURDIR) NUM_CORES=$(NPROC) finish
	cp $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.gds build/block/
	$(VENV)/bin/python -m kappa_hold.block orientations $(FLOW_RESULTS)/6_final.def

# a cell whose layout the generator cannot finish has no LEF to copy
views: cells liberty
	cp build/spice/*.spice spice/
	cp build/verilog/*.v verilog/
	cp build/lib/*.lib lib/
	for f in build/lef/*.lef; do if [ -e "$$f" ]; then cp "$$f" lef/; fi; done

# the pending list is printed whatever the verdict, and the verdict is the exit status
signoff:
	status=0; $(TIMED) signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# the setup sweeps of the last signoff run, drawn into build/doc
plots: $(VENV)/stamp
	$(VENV)/bin/python -m kappa_hold.plots

# the tests marked built compare the characteriser with second simulations on what make built
test: $(VENV)/stamp
	$(TIMED) $(VENV)/bin/python -m pytest -q -m "not built" tests
	$(MAKE) all
	$(TIMED) $(VENV)/bin/python -m pytest -q -m built tests

clean:
	rm -rf build
