PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STIMULI := benches/top_stimulus.spice benches/settle_stimulus.spice benches/supply_stimulus.spice \
	benches/standby_stimulus.spice benches/wake_stimulus.spice benches/range_stimulus.spice
LAYOUTS := buffer_ota bias_core ladder_switch r2r_ladder gain_network
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CI_CORNERS := tt,ss_cold,ff_hot,ff_hot_low,fs_hot_low
CROSSINGS := ss_hot_low,sf_cold_low,sf_hot_low,fs_cold_low,ff_hot_low_rc_high,ss_cold_low_rc_low,tt_low,tt_high,tt_cold_high,ss_cold_high,sf_cold_high,fs_cold_high,fs_cold_high_rc_high
JOBS ?= 8
FIXED_GATE := 1.2493

.PHONY: all layout plots test pytest signoff crossings headroom nulling inl-mismatch ladder-gradient model-sweep datasheet clean

all: cells/buffer_ota.spice build/dac8_ctrl.spice build/model/dac8.osdi $(STIMULI) layout

# buffer, one instance a drawn finger
cells/buffer_ota.spice: cells/buffer_ota.py
	$(PYTHON) cells/buffer_ota.py $@

# register, synthesised to kit cells and typed out as spice
build/dac8_ctrl.json: rtl/dac8_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -c scripts/synth_ctrl.tcl

build/dac8_ctrl.spice: build/dac8_ctrl.json scripts/spice_ctrl.py
	$(PYTHON) scripts/spice_ctrl.py $< $@

# behavioural model
build/model/dac8.osdi: model/dac8.va
	mkdir -p build/model
	openvaf $< -o $@

# whole-circuit stimuli
benches/top_stimulus.spice: benches/stimulus.py
	$(PYTHON) benches/stimulus.py top_stimulus "16:1 17:1 18:1 20:1 24:1 96:1 160:1 239:1 16:2 17:2 18:2 20:2 24:2 96:2 160:2 239:2" --period 2.5e-6 --output $@

benches/settle_stimulus.spice: benches/stimulus.py
	$(PYTHON) benches/stimulus.py settle_stimulus "16:2 239:2 16:2" --period 3e-6 --output $@

benches/supply_stimulus.spice: benches/stimulus.py
	$(PYTHON) benches/stimulus.py supply_stimulus "239:2 16:1" --period 4e-6 --output $@

# power-down at 3 us, a 10 MHz clock burst in it from 7 us
benches/standby_stimulus.spice: benches/stimulus.py
	$(PYTHON) benches/stimulus.py standby_stimulus "239:2" --period 3e-6 --pd "0:0 3e-6:1" \
		--clock "7e-6:8e-6:1e-7" --output $@

# pd high through the supply ramp and the load, then woken at 12 us, after a 20 ns pulse at 15 us,
# and after 3 us of power-down from 18 us
benches/wake_stimulus.spice: benches/stimulus.py
	$(PYTHON) benches/stimulus.py wake_stimulus "239:2" --start 10.5e-6 --reset-end 10.3e-6 --period 3e-6 \
		--pd "0:1 12e-6:0 15e-6:1 15.02e-6:0 18e-6:1 21e-6:0" --output $@

# range changes at code 239 through the register, at 3 us and 5.5 us
benches/range_stimulus.spice: benches/stimulus.py
	$(PYTHON) benches/stimulus.py range_stimulus "239:1 239:2 239:1" --period 2.5e-6 --output $@

# drawn core; each script writes CELL.gds into the folder that it runs in
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null
	test -s $@

build/layout/r2r_ladder.gds: layout/r2r_order.tcl

# committed pictures of the drawn core
plots: $(LAYOUTS:%=doc/plots/%.png)

doc/plots/%.png: build/layout/%.gds scripts/plot_layout.py
	mkdir -p doc/plots
	$(PYTHON_EXE) scripts/plot_layout.py --width 560 $< $@

# runs outside CI, from benches/crossings.toml; a missed row is printed in the table and the
# target goes on, so that failures are recorded too
crossings: all
	mkdir -p build/reports
	-signoff sim benches/crossings.toml linearity offset loop startup branch dead_start dead_start_ramp settle -j $(JOBS) --samples 0 \
		--corner $(CROSSINGS) --out build/crossings > build/reports/crossings.log 2>&1
	cat build/crossings/spec/table.md

headroom: all
	mkdir -p build/reports
	-signoff sim benches/crossings.toml headroom --schematic -j $(JOBS) \
		--corner $(CI_CORNERS),$(CROSSINGS) --out build/headroom > build/reports/headroom.log 2>&1
	grep '^headroom ' build/reports/headroom.log
	cat build/headroom/spec/table.md

# inl over 100 mismatch samples at fs_hot_low in both gains, five times the draw that ci runs
inl-mismatch: all
	mkdir -p build/reports
	-signoff sim benches/crossings.toml linearity -j $(JOBS) --corner fs_hot_low \
		--out build/inl_mismatch > build/reports/inl_mismatch.log 2>&1
	grep '^linearity \|^row ' build/reports/inl_mismatch.log

# the replica-biased nulling device against its gate held at the replica's tt value
nulling: all build/buffer_ota_fixed_gate.spice
	mkdir -p build/reports
	-signoff sim benches/crossings.toml nulling loop --schematic -j $(JOBS) --corner $(CI_CORNERS) \
		--out build/nulling/replica > build/reports/nulling_replica.log 2>&1
	-signoff sim benches/crossings.toml nulling loop --schematic -j $(JOBS) --corner $(CI_CORNERS) \
		-D buffer_schematic=build/buffer_ota_fixed_gate.spice --out build/nulling/fixed \
		> build/reports/nulling_fixed.log 2>&1
	grep -h '^nulling \|^loop ' build/reports/nulling_replica.log build/reports/nulling_fixed.log

build/buffer_ota_fixed_gate.spice: cells/buffer_ota.spice
	mkdir -p build
	sed -e '/^xm8 /d' -e '/^xm10 /d' -e '/^xm11_/d' -e 's/^\.ends buffer_ota/vgate vz vss $(FIXED_GATE)\n&/' $< > $@

# dnl at the major carries of the extracted ladder under a 0.5 % length gradient, in the drawn
# unit order and in the schematic's; runs outside CI
ladder-gradient: build/layout/r2r_ladder.gds
	signoff extract signoff/r2r_ladder.toml r2r_ladder
	$(PYTHON) scripts/ladder_gradient.py build/extracted/r2r_ladder.spice --out build/ladder_gradient

# the model over all codes at each corner of a model run, and the datasheet plots from a
# sign-off run; both run outside CI
SIGNOFF_RUN ?= build/signoff/dac8
MODEL_RUN ?= $(SIGNOFF_RUN)/spec/model

model-sweep: build/model/dac8.osdi
	$(PYTHON) scripts/model_sweep.py $(MODEL_RUN) -j 4

datasheet: model-sweep
	$(PYTHON) scripts/datasheet_plots.py $(SIGNOFF_RUN) --sweep build/model_sweep --out doc/plots

test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@test -f signoff/pending && { echo "signoff/pending:"; sed 's/^/  /' signoff/pending; } || true
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

clean:
	rm -rf build
