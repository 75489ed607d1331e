PYTHON ?= python3.11
VENV = .venv
NPROC ?= $(shell nproc)
export NPROC

CONFIG = signoff/kh_lp.toml

# stages run in the order listed, also under make -j
.NOTPARALLEL:

.PHONY: all venv cells liberty views signoff test clean

all: venv cells liberty signoff

venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

cells: $(VENV)/stamp
	$(VENV)/bin/python -m kappa_hold.build cells

# extraction by signoff, then the characteriser on NPROC workers (make liberty NPROC=2),
# which writes build/lib and the Verilog models whose specify block takes the tt Liberty
liberty: $(VENV)/stamp
	signoff extract $(CONFIG) $$($(VENV)/bin/python -m kappa_hold.build drawn)
	$(VENV)/bin/python -m kappa_hold.characterise

# a cell whose layout the generator cannot finish has no LEF to copy
views: cells liberty
	cp build/spice/*.spice spice/
	cp build/verilog/*.v verilog/
	cp build/lib/*.lib lib/
	for f in build/lef/*.lef; do if [ -e "$$f" ]; then cp "$$f" lef/; fi; done

# the pending list is printed whatever the verdict, and the verdict is the exit status
signoff:
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# the tests marked built compare the characteriser with second simulations on what make built
test: $(VENV)/stamp
	$(VENV)/bin/python -m pytest -q -m "not built" tests
	$(MAKE) all
	$(VENV)/bin/python -m pytest -q -m built tests

clean:
	rm -rf build
