PYTHON ?= python3
# the synthesiser of this tree, also in the copies that signoff's faults build
export PYTHONPATH := $(CURDIR)
SNARL ?= $(PYTHON) -m snarl.cli
SIGNOFF ?= signoff
CONFIG := signoff/snarl.toml
CASES := signoff/cases.toml
# The gate cases have no Liberty and no block, and signoff cannot leave liberty,
# arcs and routed out of a cells configuration, so the suite runs the drawn checks.
CASE_CHECKS := lock,drc,abutment,lvs,pex,lef,original,logic

.PHONY: all cells lib verilog views block cases test signoff release check clean
.NOTPARALLEL:

all: views block

cells:
	$(SNARL) build --all

# Liberty of every corner, from ngspice on the netlists of signoff extract. CI leaves
# the fast corner out, since .ci/run on 2 cores passed 50 minutes with it, and the
# release target characterises it and compares it with the committed file.
ifeq ($(CI),true)
LIB_CORNERS ?= --corner tt_1p20V_25C --corner ss_1p08V_125C
endif

lib: cells
	$(PYTHON) -m snarl.liberty --all $(LIB_CORNERS)

# path delays from the committed typical Liberty, which rebuilt holds to a fresh one
PATH_DELAYS := $(SNARL) verilog --all --liberty lib/snarl_tt_1p20V_25C.lib

verilog: cells
	$(PATH_DELAYS)

views: cells lib
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(PATH_DELAYS)
	cp build/verilog/*.v verilog/

# the 4-bit adder, placed and routed by OpenROAD-flow-scripts on a platform written
# from the kit's; the flow's own make is started with a clean MAKEFLAGS
BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/work/results/snarl/snarl_adder4/base
# two threads on every machine, so that the route is the same in CI as here
FLOW_CORES ?= 2

block: cells
	mkdir -p $(BLOCK)
	$(PYTHON) block/make_netlist.py --out $(BLOCK)/snarl_adder4.v --check
	$(PYTHON) block/platform.py --out $(BLOCK)/platform
	rm -rf $(BLOCK)/work $(BLOCK)/6_final.odb $(BLOCK)/6_final.gds
	@start=$$(date +%s); \
	env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS $(MAKE) -C $(FLOW_HOME) \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk SNARL_ROOT=$(CURDIR) \
		SNARL_BUILD=$(CURDIR)/$(BLOCK) WORK_HOME=$(CURDIR)/$(BLOCK)/work \
		NUM_CORES=$(FLOW_CORES) > $(BLOCK)/flow.log 2>&1 \
		|| { tail -40 $(BLOCK)/flow.log; echo "block: the flow failed, see $(BLOCK)/flow.log"; exit 1; }; \
	echo $$(( $$(date +%s) - start )) > $(BLOCK)/flow_seconds
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK)/
	cp $(BLOCK)/work/reports/snarl/snarl_adder4/base/final_routing.webp.png $(BLOCK)/snarl_adder4_routed.png
	$(PYTHON) block/report.py --build $(BLOCK) --flow-seconds $$(cat $(BLOCK)/flow_seconds)

# gate test cases, built past any cell that fails
cases:
	$(SNARL) build --keep-going --all --out build/cases \
		--library tests/cases/gates/library.toml --cells-dir tests/cases/gates
	$(SNARL) build --keep-going --out build/cases \
		--library tests/cases/route/library.toml --cells-dir tests/cases/route \
		snarl_aoi22 snarl_checker

test:
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run $(CONFIG)

# Every corner characterised and compared with the committed Liberty. Like check, it
# never copies views, so that rebuilt compares the committed files with fresh ones.
release: cells lib verilog block
	$(SIGNOFF) run signoff/release.toml

# check builds the GDS but never copies views, so that the rebuilt check
# compares what is committed with what was just built
check: cells lib verilog block cases
	@status=0; \
	$(PYTHON) -m pytest -q && $(SIGNOFF) run $(CONFIG) || status=$$?; \
	$(SIGNOFF) run $(CASES) --only $(CASE_CHECKS) || status=$$?; \
	echo; \
	echo "signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build .pytest_cache
