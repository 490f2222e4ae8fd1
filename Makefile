# evtrit: the two commands of README.md are `make all` and `make test`.
# The project runs in its own virtual environment (.venv), made by `make setup` from the system's
# python3 (a Debian python3 refuses `pip install` outside one).
SYSPYTHON ?= python3
VENV   ?= .venv
PYTHON ?= $(VENV)/bin/python
JOBS   ?= $(shell nproc 2>/dev/null || echo 2)
BUILD  ?= build
export EVTRIT_JOBS := $(JOBS)

.PHONY: all setup debian library liberty libcheck views-check compare test unit cells abut xor block routebench macro verify sheet docs docs-text clean

all: setup library cells liberty macro verify sheet docs-text

# Python packages this project imports (gdstk, liberty-parser; pytest for the tests), installed
# into $(VENV); where $(SYSPYTHON) cannot make a virtual environment (a fresh Debian machine),
# the Debian packages below are installed first. The EDA tools (magic, netgen, klayout, ngspice,
# openroad, sta, yosys, iverilog) and the kit are on PATH / $PDK_ROOT.
DEBIAN_PACKAGES = python3-venv make
SUDO := $(shell [ "$$(id -u)" = 0 ] || echo sudo)
setup: $(VENV)/.setup
$(VENV)/.setup: pyproject.toml
	@test -x $(PYTHON) || $(SYSPYTHON) -m venv $(VENV) || { $(MAKE) debian && $(SYSPYTHON) -m venv --clear $(VENV); }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

# the Debian packages the project uses beyond the EDA tools (apt-get update once, then install)
debian:
	$(SUDO) apt-get update -q
	$(SUDO) env DEBIAN_FRONTEND=noninteractive apt-get install -y -q $(DEBIAN_PACKAGES)

# every cell's views into build/lib (GDS, CDL, LEF, Verilog)
library: setup
	@for c in $$($(PYTHON) -c "from evtrit import cells; print(' '.join(c.name for c in cells.all_cells()))"); do \
	  $(PYTHON) -m evtrit.cli cell $$c --out $(BUILD)/lib >/dev/null || exit 1; done
	@echo "views of every cell in $(BUILD)/lib"

# characterize every row cell at tt and ss into lib/ (Liberty), then check every entry with the
# independent checker (evtrit.libcheck: its own decks and measurements; reports/libcheck.md)
liberty: setup
	$(PYTHON) -m evtrit.cli liberty -j $(JOBS) --build $(BUILD)/charlib
	$(MAKE) libcheck

# every Liberty entry type of every row cell at tt and ss against the independent checker's own
# simulation of the extracted cells (src/evtrit/libcheck); LIB=dir checks another directory
LIB ?= lib
libcheck: setup
	$(PYTHON) -m evtrit.libcheck --lib $(LIB) -j $(JOBS) --build $(BUILD)/libcheck --markdown reports/libcheck.md

# the committed views in lib/ must equal freshly regenerated ones (same bytes)
views-check: setup
	@rm -rf $(BUILD)/lib_regen
	$(PYTHON) -m evtrit.cli library --out $(BUILD)/lib_regen
	$(PYTHON) -m evtrit.cli liberty -j $(JOBS) --out $(BUILD)/lib_regen --build $(BUILD)/charlib
	@for f in lib/evtrit.lef lib/evtrit_blackbox.v lib/evtrit__tt_025C_1v80.lib lib/evtrit__ss_100C_1v60.lib; do \
	  cmp $$f $(BUILD)/lib_regen/$$(basename $$f) || { echo "$$f differs from the regenerated view"; exit 1; }; \
	done; echo "lib/: committed LEF, stubs and Liberty equal the regenerated ones"

compare: setup
	$(PYTHON) -m evtrit.cli compare -j $(JOBS)

# build and verify every cell: DRC (Magic, KLayout) between taps, LVS, extracted simulation
cells: setup
	$(PYTHON) -m evtrit.cli check -j $(JOBS) --build $(BUILD)

abut: setup
	$(PYTHON) -m evtrit.cli abut --build $(BUILD)

unit: setup
	$(PYTHON) -m pytest -q -x tests

xor: setup
	$(PYTHON) -m evtrit.verify.xor --workdir $(BUILD)/xor -j $(JOBS)

# the P&R block (tests/cases/block.v) through OpenROAD, OpenSTA, Magic DRC, KLayout and LVS
block: setup
	$(PYTHON) -m evtrit.block --build $(BUILD) --every-cell

# gcd (OpenROAD-flow-scripts, read from $FLOW_HOME) routed on our library and by the kit's
# own flow on sky130hd, same cores; the ratio of OpenROAD floorplan -> routed into reports/routing.md
routebench: setup
	$(PYTHON) -m evtrit.routebench --build $(BUILD) -j $(JOBS)

# the shuttle macro: every structure built, verified and simulated, then composed
macro: setup
	$(PYTHON) -m evtrit.cli macro --out $(BUILD)/macro

# sign-off of the composed macro: Magic DRC (full), the kit's KLayout deck, netgen LVS
verify:
	@test -f $(BUILD)/macro/evtrit_macro.gds || { echo "no $(BUILD)/macro/evtrit_macro.gds: run evtrit macro (or make macro) first"; exit 2; }
	$(PYTHON) -m evtrit.structures verify --out $(BUILD)/macro

# the bring-up sheet from the macro's records (reports/sheet.md, sheet.csv, array_golden.csv)
sheet: setup
	EVTRIT_MACRO=$(BUILD)/macro $(PYTHON) -m evtrit.cli sheet --out reports

docs-text: setup
	$(PYTHON) -m evtrit.cli docs

# docs/: the design documents written from docs/src/ (every figure filled in from the repository)
# and docs/template.png, two rows of real cells rendered by KLayout
docs: docs-text
	$(PYTHON) -m evtrit.views.render --png docs/template.png --build $(BUILD)/docs

# the landing check (CI): every stage of spec.md's "Checks on every landing" and a summary table
test: setup
	$(PYTHON) -m evtrit.landing -j $(JOBS) --build $(BUILD)

clean:
	rm -rf $(BUILD)
