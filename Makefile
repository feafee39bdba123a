# kaytap build, test and sign-off targets

PYTHON ?= python3
export MPLCONFIGDIR ?= /tmp/kaytap-matplotlib
export TMPDIR ?= /tmp

.PHONY: setup test sim model rtl flow plots layout layout_plot clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

# Every transistor bench at every corner
sim: setup
	signoff run signoff/kaytap.toml

# The model rows at the three corners; relock also runs at 105 C, as its row asks
model: setup
	status=0; for corner in tt ss ff; do \
		signoff sim signoff/kaytap.toml model --corner $$corner --out build/model-$$corner -j 1 || status=1; \
	done; exit $$status

# Synthesis of the logic, stopped by a failed yosys check or any latch
RTL := rtl/kaytap_pkg.sv $(filter-out rtl/kaytap_pkg.sv,$(wildcard rtl/*.sv))

rtl: build/rtl/kaytap_logic.v

build/rtl/kaytap_logic.v: $(RTL)
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -p "read_slang $(RTL); synth -top kaytap_logic; check -assert; \
		select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat; write_verilog -noattr $@"

# The logic through the stock OpenROAD flow into build/flow/FLOW_RUN; rewrites flow/logic_power.toml
FLOW_RUN ?= flow-make

flow:
	$(PYTHON) -m kaytap.flowbench --dir build/flow/$(FLOW_RUN) --power-file flow/logic_power.toml

# The drawn line, written with KLayout's Python module

layout:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) layout/delay_line.py build/layout/delay_line.gds

layout_plot: layout
	$(PYTHON) layout/plot.py build/layout/delay_line.gds doc/plots/line_layout.png \
		$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# CYCLES, TUNING and NOISE name fresh bench data to copy into doc/plots first
plots: setup
	$(PYTHON) -m kaytap.plots $(if $(CYCLES),--cycles $(CYCLES)) $(if $(TUNING),--tuning $(TUNING)) $(if $(NOISE),--noise $(NOISE))

clean:
	rm -rf build .pytest_cache
	find . -name __pycache__ -type d -prune -exec rm -rf {} +
