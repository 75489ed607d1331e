PYTHON ?= python3.11
VENV = .venv
NPROC ?= $(shell nproc)
export NPROC

CONFIG = signoff/kh_lp.toml

# stages run in the order listed, also under make -j
.NOTPARALLEL:

.PHONY: all venv cells views signoff test clean

all: venv cells signoff

venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

cells: $(VENV)/stamp
	$(VENV)/bin/python -m kappa_hold.build cells

# a cell whose layout the generator cannot finish has no LEF to copy
views: cells
	cp build/spice/*.spice spice/
	cp build/verilog/*.v verilog/
	for f in build/lef/*.lef; do if [ -e "$$f" ]; then cp "$$f" lef/; fi; done

# the pending list is printed whatever the verdict, and the verdict is the exit status
signoff:
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: $(VENV)/stamp
	$(VENV)/bin/python -m pytest -q tests
	$(MAKE) all

clean:
	rm -rf build
