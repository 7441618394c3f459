# REBOS build, benches and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/rebos.toml
CORNER   ?= tt

LEAVES := ptat_bias bg_core ea_input ea_gain out_stage cal_switch sign_det lvl_up lvl_down
NETLISTS := $(LEAVES:%=build/spice/%.spice)
RTL := rtl/rebos_cal.sv rtl/rebos_cal_cosim.sv
PYTHON_EXE ?= python3
DRAWN := bg_core ea_input
GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: all netlists logic layout rail bench long crossings datasheet test signoff flow gates clean characterise model
.DELETE_ON_ERROR:

all: netlists logic layout

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so check that a subcircuit came out
build/spice/%.spice: design/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/spice -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

logic: build/rtl/rebos_cal.vvp

# the drawn leaves: one KLayout script a cell
layout: $(GDS)

build/gds/%.gds: layout/%.py layout/kit.py
	@mkdir -p build/gds
	$(PYTHON_EXE) $< $@

build/rtl/rebos_cal.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -s rebos_cal_cosim -o $@ $(RTL)

# the model's parameters from the block benches at each corner (about 12 minutes on 2 cores)
characterise: all
	$(PYTHON_EXE) tools/characterise.py --jobs 2

# the model alone at one code and condition: make model CORNER=fast_hot CODE=30 TEMP_C=100 VDD33=3.4
# (TEMP_C and VDD33 default to the corner's; CAL=1 lets rebos_cal search the code around the model)
CODE ?= 32
CAL  ?= 0
model: build/model/rebos_model_$(CORNER).vvp
	vvp -n $< +code=$(CODE) +cal=$(CAL) $(if $(TEMP_C),+temp=$(TEMP_C)) $(if $(VDD33),+vdd33=$(VDD33))

build/model/rebos_model_%.vvp: model/rebos_model.sv model/rebos_model_run.sv model/rebos_params.svh rtl/rebos_cal.sv
	@mkdir -p build/model
	iverilog -g2012 -I model -DCORNER_NAME=\"$*\" -s rebos_model_run -o $@ \
	    model/rebos_model.sv model/rebos_model_run.sv rtl/rebos_cal.sv

# the main job: power up, calibrate and regulate at typical
rail: all
	signoff sim $(CONFIG) rail --corner $(CORNER)

# any bench at one corner: make bench BENCH=psrr CORNER=slow_cold
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# runs too long for CI, recorded in doc/design_review.rst: make long CORNER=slow_cold
long: all
	signoff sim benches/long.toml rail_ramp trim_drift --corner $(CORNER) --out build/signoff/long_$(CORNER)
	signoff sim benches/long.toml dip --corner $(CORNER) --at vdip=2.5,0 --out build/signoff/long_dip_$(CORNER)

# each block's shortest bench and the whole IP's rail at the crossings of the corners (benches/crossings.toml),
# run outside CI and recorded in doc/design_review.rst
CROSSINGS := ss_3v6_cold_bcs,ff_3v0_cold_bcs,ff_3v0_hot_wcs,ff_3v0_hot_bcs,ss_3v6_hot_wcs,ss_3v0_cold_bcs,sf_cold,sf_typ,sf_hot,fs_cold,fs_typ,fs_hot
BLOCK_BENCHES := ptat_bias_dc ptat_bias_ok bg_core ea_ac ea_dac ea_cmp out_stage_dc lvl_up lvl_down cal_stub
crossings: all
	signoff sim benches/crossings.toml $(BLOCK_BENCHES) rail --corner $(CROSSINGS) --out build/signoff/crossings

# the calibration logic through the stock OpenROAD flow (ihp-sg13g2), routed, then its figures
ROUTED := build/flow/results/ihp-sg13g2/rebos_cal/base/6_final.v

flow:
	bash flow/run.sh

$(ROUTED): rtl/rebos_cal.sv flow/config.mk flow/rebos_cal.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/corner_slack.tcl
	bash flow/run.sh

# the routed netlist under the logic's bench, with the kit's cell models
gates: $(ROUTED)
	bash tests/gates.sh $(ROUTED)

# datasheet curves: the two datasheet benches at typical, then the pictures in doc/ from them and from
# the sign-off run's psrr, loadstep, rail and offset folders (RUN)
RUN ?= build/signoff/rebos/spec
datasheet: all
	signoff sim -j 3 $(CONFIG) vout_temp --corner tt --at code=32,48,63 --out build/sheet/vout_temp
	signoff sim $(CONFIG) vout_load --corner tt --out build/sheet/vout_load
	/usr/bin/python3 tools/plot_datasheet.py $(RUN) --sheet build/sheet --corner tt --doc doc

test: all $(ROUTED)
	bash tests/run.sh

# the configurations run side by side, each into its own log, which is printed when all have ended:
# the drawn leaves' short runs fill the cores that the whole IP's last runs leave idle
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all
	@mkdir -p build/logs
	@rm -f build/logs/signoff_*.rc
	@echo "== signoff run, side by side: $(CONFIGS) (logs in build/logs)"
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > build/logs/signoff_$$name.log 2>&1; \
	      echo $$? > build/logs/signoff_$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat build/logs/signoff_$$name.log; \
	    rc=$$(cat build/logs/signoff_$$name.rc 2>/dev/null || echo 1); \
	    [ "$$rc" = 0 ] || { echo "signoff run $$config: exit $$rc"; status=1; }; \
	done; exit $$status

clean:
	rm -rf build
