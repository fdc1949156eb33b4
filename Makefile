# nunatak-phase: phase-domain delta-sigma front end on IHP SG13G2.
#   make tran      the main job: the whole circuit at typical (bitstream mean, ETF phase, error)
#   make test      the project's tests (pytest)
#   make signoff   signoff run on every configuration in signoff/
#   make layout    the drawn gm-stage core, build/layout/pdsm_gm_core.gds
BUILD  := build
VENV   := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
VVP    := $(BUILD)/rtl/pdsm_ctrl_cosim.vvp
RTL    := rtl/pdsm_ctrl.sv rtl/pdsm_ctrl_cosim.sv
GM_GDS := $(BUILD)/layout/pdsm_gm_core.gds

.PHONY: all venv rtl tran test signoff gmid layout clean
all: rtl

# pinned Python packages in a project venv; benches' scripts find it first on PATH
venv: $(PYTHON)
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: $(VVP)
$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s pdsm_ctrl_cosim $(RTL)

tran: rtl venv
	signoff sim signoff/pdsm.toml pdsm_tran --corner tt

test: rtl venv
	$(PYTHON) -m pytest -q tests

signoff: rtl venv layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

gmid: venv
	$(PYTHON) sizing/gmid.py

layout: venv $(GM_GDS)
$(GM_GDS): layout/gm_core.py layout/pcell.py spice/pdsm_gm_core.spice
	$(PYTHON) layout/gm_core.py $@

clean:
	rm -rf $(BUILD)
