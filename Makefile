PYTHON ?= python3
# the synthesiser of this tree, also in the copies that signoff's faults build
export PYTHONPATH := $(CURDIR)
SNARL ?= $(PYTHON) -m snarl.cli
SIGNOFF ?= signoff
CONFIG := signoff/snarl.toml

.PHONY: all cells views test signoff check clean
.NOTPARALLEL:

all: cells views

cells:
	$(SNARL) build --all

views: cells
	mkdir -p lef verilog
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

test:
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run $(CONFIG)

# check builds the GDS but never copies views, so that the rebuilt check
# compares what is committed with what was just built
check: cells
	@status=0; \
	$(PYTHON) -m pytest -q && $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo; \
	echo "signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build .pytest_cache
