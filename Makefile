# nunatak-phase: phase-domain delta-sigma front end on IHP SG13G2.
#   make tran      the main job: the whole circuit at typical (bitstream mean, ETF phase, error)
#   make test      the project's tests (pytest)
#   make signoff   signoff run on every configuration in signoff/
PYTHON ?= python3
BUILD  := build
VVP    := $(BUILD)/rtl/pdsm_ctrl_cosim.vvp
RTL    := rtl/pdsm_ctrl.sv rtl/pdsm_ctrl_cosim.sv

.PHONY: all rtl tran test signoff gmid clean
all: rtl

rtl: $(VVP)
$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s pdsm_ctrl_cosim $(RTL)

tran: rtl
	signoff sim signoff/pdsm.toml pdsm_tran --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/pdsm.toml

gmid:
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf $(BUILD)
