# nunatak-phase: phase-domain delta-sigma front end on IHP SG13G2.
#   make tran      the main job: the whole circuit at typical (bitstream mean, ETF phase, error)
#   make test      the project's tests (pytest)
#   make signoff   signoff run on every configuration in signoff/
#   make layout    every drawn cell, build/layout/CELL.gds from layout/CELL.py
#   make reduced   each drawn cell's reduced extraction, build/reduced/CELL.spice
#   make rc        the core with its wire resistance, build/rc/pdsm_gm_core.spice
#   make logic     the logic's testbench around the model; make flow: pdsm_digital through ORFS
#   make crossings, mismatch-corners, mismatch-whole   runs outside CI, in doc/
BUILD  := build
VENV   := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
VVP    := $(BUILD)/rtl/pdsm_ctrl_cosim.vvp
VVP_CH2 := $(BUILD)/rtl/pdsm_ctrl_cosim_ch2.vvp
VVP_SHORT := $(BUILD)/rtl/pdsm_ctrl_cosim_short.vvp
RTL    := rtl/pdsm_ctrl.sv rtl/pdsm_ctrl_cosim.sv
DRAWN  := pdsm_gm_core pdsm_integ pdsm_comp
GDS    := $(DRAWN:%=$(BUILD)/layout/%.gds)

.PHONY: all venv rtl tran test signoff gmid layout reduced rc clean
all: rtl

# pinned Python packages in a project venv; benches' scripts find it first on PATH
venv: $(PYTHON)
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: $(VVP) $(VVP_CH2) $(VVP_SHORT)
$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s pdsm_ctrl_cosim $(RTL)

# CH2 toggling every 32 periods, for the pdsm_ch2 and headroom benches
$(VVP_CH2): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s pdsm_ctrl_cosim -P pdsm_ctrl_cosim.CONV_LOG2=5 $(RTL)

# the short geometry's reference pair
$(VVP_SHORT): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s pdsm_ctrl_cosim -P pdsm_ctrl_cosim.ETF_SHORT=1 $(RTL)

# real-number model with the logic: Icarus and Verilator builds of model/pdsm_run.sv
MODEL_SRC := model/pdsm_model_pkg.sv rtl/pdsm_ctrl.sv rtl/pdsm_sinc2.sv rtl/pdsm_digital.sv \
  model/pdsm_etf_model.sv model/pdsm_gm_model.sv model/pdsm_integ_model.sv \
  model/pdsm_ch2_model.sv model/pdsm_comp_model.sv model/pdsm_model.sv model/pdsm_run.sv
MODEL_VVP := $(BUILD)/model/pdsm_run.vvp
MODEL_BIN := $(BUILD)/model/verilator/pdsm_run

.PHONY: model
model: $(MODEL_VVP) $(MODEL_BIN)
$(MODEL_VVP): $(MODEL_SRC)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s pdsm_run $(MODEL_SRC)
$(MODEL_BIN): $(MODEL_SRC)
	verilator --binary --timing -O3 -Wno-fatal -Wno-lint -Wno-style -j 1 \
	  --top-module pdsm_run --Mdir $(dir $@) -o pdsm_run $(MODEL_SRC)

tran: rtl venv reduced
	signoff sim signoff/pdsm.toml pdsm_tran --corner tt --at etf_deg=-43.8

# the logic around the model in Icarus, and pdsm_digital through the ORFS flow
.PHONY: logic flow
logic:
	signoff sim signoff/pdsm.toml logic --out $(BUILD)/logic

flow:
	signoff sim signoff/pdsm.toml flow --out $(BUILD)/flow

# The datasheet's PNGs: the model runs on fresh tt parameters (model_swing), and the
# transistor points are read from the pdsm_tran runs of an earlier signoff run.
CURVES := $(BUILD)/curves
CURVES_TRAN ?= $(BUILD)/signoff/pdsm/spec/pdsm_tran

.PHONY: curves
curves: venv reduced
	$(PYTHON) doc/plots.py noise doc/noise.png
	rm -rf $(CURVES)/params
	signoff sim signoff/pdsm.toml model_swing --corner tt,ss_cold,ff_hot -j 3 --out $(CURVES)/params
	$(PYTHON) doc/plots.py bitstream doc/bitstream.png --params $(CURVES)/params \
	  "$(CURVES_TRAN)/tt_etf_deg_-60.0:tt, -60 deg" "$(CURVES_TRAN)/tt:tt, -43.8 deg" \
	  "$(CURVES_TRAN)/tt_etf_deg_-20.0:tt, -20 deg" "$(CURVES_TRAN)/ss_cold:ss_cold, -60 deg@1.08" \
	  "$(CURVES_TRAN)/ff_hot:ff_hot, -20 deg@1.32"
	$(PYTHON) doc/plots.py reading doc/reading.png --params $(CURVES)/params
	for cell in $(DRAWN); do $(PYTHON) layout/$$cell.py $(BUILD)/layout/$$cell.gds --png doc/$$cell.png || exit 1; done

test: rtl venv
	$(PYTHON) -m pytest -q tests

signoff: rtl venv reduced
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

gmid: venv
	$(PYTHON) sizing/gmid.py

layout: venv $(GDS)
$(BUILD)/layout/%.gds: layout/%.py layout/draw.py layout/pcell.py spice/%.spice
	$(PYTHON) layout/$*.py $@

# Magic's netlist of each cell listed in layout/reduced.toml, with parallel fingers merged
REDUCED_CONFIG := layout/reduced.toml
REDUCED_CELLS := $(shell python3 -c "import tomllib; print(*tomllib.load(open('$(REDUCED_CONFIG)', 'rb'))['library']['cells'])")
REDUCED := $(REDUCED_CELLS:%=$(BUILD)/reduced/%.spice)

reduced: layout $(REDUCED)
	$(if $(REDUCED_CELLS),,$(error no cells read from $(REDUCED_CONFIG)))
$(BUILD)/reduced/%.spice: $(BUILD)/layout/%.gds spice/%.spice $(REDUCED_CONFIG) layout/reduce.py
	signoff extract $(REDUCED_CONFIG) $*
	$(PYTHON) layout/reduce.py build/extracted/$*.spice $@

# The core with wire resistance (layout/rc.toml), recorded outside CI: the largest supply
# drop from the vdd port to a P-booster device and rise from vss to an N-booster device,
# at the operating point of benches/gm_rc_op.sp at tt and ff_hot. Its own folder, because
# signoff extract writes build/extracted/CELL.spice, which make reduced also writes.
RC := $(BUILD)/rc
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
rc_tt := mos_tt res_typ cap_typ 27 1.2
rc_ff_hot := mos_ff res_bcs cap_bcs 125 1.32

.PHONY: rc
rc: venv layout
	signoff extract layout/rc.toml pdsm_gm_core --to $(RC) --out $(RC)/log
	sed 's/$$PDK_ROOT\/$$PDK/$(subst /,\/,$(PDK_ROOT))\/ihp-sg13g2/' $(MODELS)/.spiceinit > $(RC)/.spiceinit
	echo "set num_threads=1" >> $(RC)/.spiceinit
	for corner in tt ff_hot; do \
	  set -- $$(case $$corner in tt) echo $(rc_tt);; ff_hot) echo $(rc_ff_hot);; esac); \
	  printf '.lib %s\n' "$(MODELS)/models/cornerMOSlv.lib $$1" "$(MODELS)/models/cornerRES.lib $$2" \
	    "$(MODELS)/models/cornerCAP.lib $$3" > $(RC)/corner.inc; \
	  printf '.temp %s\n.param vdd=%s\n' $$4 $$5 >> $(RC)/corner.inc; \
	  (cd $(RC) && ngspice -b $(CURDIR)/benches/gm_rc_op.sp > op_$$corner.log 2>&1) || exit 1; \
	  mv $(RC)/op.txt $(RC)/op_$$corner.txt; \
	  echo "rc $$corner:"; $(PYTHON) benches/rc_drop.py $(RC)/pdsm_gm_core.spice $(RC)/op_$$corner.txt || exit 1; \
	done

clean:
	rm -rf $(BUILD)

# Crossings of the specified ranges and mismatch at the extreme corners, outside CI:
#   make crossings           doc/crossings.rst
#   make mismatch-corners    doc/mismatch.rst
SIM_JOBS ?= 4
CROSSING_BENCHES := fe_ac gm_offset gm_noise opamp_ac loops startup comp_tran model_swing
CROSSINGS := ss_low_hot ff_low_hot ff_high_cold ss_cold_bcs ff_hot_wcs
# fe_ac also runs at tt, the reference of its phase
crossing_tt := signoff/pdsm.toml --corner tt
crossing_ss_low_hot := signoff/pdsm.toml --corner ss_cold --at vdd=1.08 --at temp=125
crossing_ff_low_hot := signoff/pdsm.toml --corner ff_hot --at vdd=1.08
crossing_ff_high_cold := signoff/pdsm.toml --corner ff_hot --at temp=-40
crossing_ss_cold_bcs := sweeps/pdsm_crossings.toml --corner ss_cold_bcs
crossing_ff_hot_wcs := sweeps/pdsm_crossings.toml --corner ff_hot_wcs
# gm_noise's row runs it at 125 C, where ff at 1.32 V is the locked ff_hot
# The whole circuit runs at the two crossings where the integrator swings most (ss, 1.08 V,
# -40 C, passives bcs) and where the front-end phase moves most (ff, 1.08 V, 125 C).
# headroom runs twice there: its deck's -1.5 mV, and +1.5 mV from the at of the
# int_headroom_positive row.
CROSSING_WHOLE := pdsm_tran.ss_cold_bcs pdsm_tran.ff_low_hot headroom.ss_cold_bcs \
  short_agree.ss_cold_bcs short_agree.ff_low_hot
# pdsm_tran at the crossing's own ETF phase only: without it, bitstream_tt's two phases
# would run there too
crossing_only_pdsm_tran.ss_cold_bcs := --at etf_deg=-60.0
crossing_only_pdsm_tran.ff_low_hot := --at etf_deg=-20.0
# the whole-circuit runs come first, so that they start first
CROSSING_LOGS := $(CROSSING_WHOLE:%=build/crossings/%.log) build/crossings/fe_ac.tt.log \
  $(filter-out build/crossings/gm_noise.ff_high_cold.log, \
  $(foreach crossing,$(CROSSINGS),$(CROSSING_BENCHES:%=build/crossings/%.$(crossing).log)))
MISMATCH_CORNERS := tt ss_cold ff_hot
EDITED := , with uncommitted edits in spice/, benches/ or signoff/*.toml
CIRCUIT = commit $(shell git log -1 --format=%h 2>/dev/null)$(if $(shell git status --porcelain -- spice benches 'signoff/*.toml' 2>/dev/null),$(EDITED))

.PHONY: crossings mismatch-corners $(CROSSING_LOGS)

crossings: rtl venv reduced
	rm -rf build/crossings
	$(MAKE) -j$(SIM_JOBS) $(CROSSING_LOGS)
	$(PYTHON) sweeps/tables.py crossings doc/crossings.rst "$(CIRCUIT)" $(CROSSING_LOGS)

# Keep going past a failing run: its log and exit status go into the table.
$(CROSSING_LOGS): build/crossings/%.log:
	@mkdir -p build/crossings
	@echo "crossings: $(word 1,$(subst ., ,$*)) at $(word 2,$(subst ., ,$*))"
	@signoff sim $(crossing_$(word 2,$(subst ., ,$*))) $(crossing_only_$*) $(word 1,$(subst ., ,$*)) \
	  --samples 0 -j 1 --out build/crossings/$* > $@.part 2>&1; echo "signoff exit status $$?" >> $@.part
	@mv $@.part $@

mismatch-corners: venv reduced
	rm -rf build/mismatch
	mkdir -p build/mismatch
	for corner in $(MISMATCH_CORNERS); do \
	  echo "mismatch: gm_offset at $$corner, 40 samples"; \
	  signoff sim signoff/pdsm.toml gm_offset --corner $$corner --samples 40 -j $(SIM_JOBS) \
	    --out build/mismatch/$$corner > build/mismatch/$$corner.log 2>&1; \
	  echo "signoff exit status $$?" >> build/mismatch/$$corner.log; \
	done
	$(PYTHON) sweeps/tables.py mismatch doc/mismatch.rst "$(CIRCUIT)" $(MISMATCH_CORNERS:%=build/mismatch/%.log)

# Whole-circuit mismatch runs in both CH2 states, outside CI: doc/whole_runs.rst.
# Ten runs, four at once; the table records failed runs too.
MISMATCH_WHOLE_OUT := build/mismatch_whole

.PHONY: mismatch-whole

mismatch-whole: rtl venv reduced
	status=0; \
	signoff sim sweeps/pdsm_mismatch.toml pdsm_ch2 --corner ss_cold,ff_hot --samples 5 -j 4 \
	  --out $(MISMATCH_WHOLE_OUT) || status=$$?; \
	$(PYTHON) benches/mismatch_table.py $(MISMATCH_WHOLE_OUT) doc/whole_runs.rst \
	  --corners ss_cold,ff_hot --samples 5 || status=1; \
	exit $$status
