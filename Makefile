# ---------------------------------------------------------------------------
# Makefile  builds, simulations and checks of thole-sar
# ---------------------------------------------------------------------------

CONFIG       = signoff/thole_sar.toml
SIM          = signoff sim $(CONFIG)
RUNS         = build/signoff/thole_sar.sim.$(1)/spec/$(1)
CORNERS      = tt ss_cold ff_hot
SEED        ?= 7
PLOTS       ?= vtc dc offset model
PLOT_PYTHON ?= python3
DRAWN        = comparator_core cdac_half sample_switch bias comparator_gate trim_timer
MAGIC        = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout core cdac switch bias gate timer plot plots typ corners offset testmode model sine crossings idle logic flow check clean

all: build/sar_ctrl.vvp layout

# Controller for ngspice d_cosim
build/sar_ctrl.vvp: rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# Controller bench around the model's switches, CDAC and comparator
build/sar_ctrl_tb.vvp: tb/sar_ctrl_tb.sv rtl/sar_ctrl.sv model/signal_path.sv model/top_plate.sv model/vtc_comparator.sv tb/model_params.svh
	mkdir -p build
	iverilog -g2012 -I tb -o $@ $(filter %.sv,$^)

# Drawn blocks, each from its own Magic script, afresh on every call
layout:
	mkdir -p build/layout
	for cell in $(DRAWN); do \
	  rm -f build/layout/$$cell.gds; \
	  $(MAGIC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
	  test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; exit 1; }; \
	done

# DRC, LVS, extraction and the decide row on the drawn core
core: layout
	signoff run signoff/comparator_core.toml

# DRC, LVS, extraction and the top-plate row on the drawn CDAC half
cdac: layout
	signoff run signoff/cdac_half.toml

# DRC, LVS, extraction and the own row of the drawn switch and bias
switch: layout
	signoff run signoff/sample_switch.toml

bias: layout
	signoff run signoff/bias.toml

# DRC, LVS, extraction and the closing row of the drawn comparator gate
gate: layout
	signoff run signoff/comparator_gate.toml

# DRC, LVS, extraction and the delay rows of the drawn trim timer
timer: layout
	signoff run signoff/trim_timer.toml

plot: layout
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# Datasheet plots from the recorded runs, with a fresh VTC curve at tt
plots: layout
	$(SIM) vtc_curve --corner tt
	$(PLOT_PYTHON) doc/plots.py $(addprefix --plot ,$(PLOTS))

# Eight DC levels at typical
typ: build/sar_ctrl.vvp layout
	$(SIM) adc_dc --corner tt
	grep '^level' $(call RUNS,adc_dc)/tt/run.log

corners: build/sar_ctrl.vvp layout
	for corner in $(CORNERS); do \
	  $(SIM) adc_dc --corner $$corner || exit 1; \
	  grep '^level' $(call RUNS,adc_dc)/$$corner/run.log; \
	done

# Offset over 30 mismatch draws from seed SEED
offset: layout
	$(SIM) offset --corner tt --seed $(SEED)

testmode: build/sar_ctrl.vvp layout
	$(SIM) testmode --corner tt

# Block runs, converter model and transistor DC set at typical
model: layout
	$(SIM) model --corner tt
	grep -E '^(sndr_db|agree_lsb|far_mismatches|inl_lsb|dnl_lsb) = ' $(call RUNS,model)/tt/command.log

# Short converter sine on transistors and on the model at ss_cold
sine: build/sar_ctrl.vvp layout
	$(SIM) sine --corner ss_cold
	grep -E '^(hd3_dbc|held_hd3_dbc|sndr_db|model_sndr_db|sndr_gap_db) = ' $(call RUNS,sine)/ss_cold/command.log

# First conversion after 1 ms of idle, outside CI
idle: build/sar_ctrl.vvp layout
	$(SIM) idle --corner ff_hot

# Block benches at the range crossings, outside CI
CROSS_BENCHES = switch vtc_op decide cdac_step
CROSS_CORNERS = ss_cold_rc_typ ff_hot_low_supply ss_cold_rc_low ff_hot_rc_high

crossings: layout
	mkdir -p build
	rm -f build/crossings.log
	for bench in $(CROSS_BENCHES); do \
	  for corner in $(CROSS_CORNERS); do \
	    signoff sim crossings/crossings.toml $$bench --corner $$corner >> build/crossings.log 2>&1 || exit 1; \
	  done; \
	done
	grep -v '^Not a sign-off' build/crossings.log

# Self-checking controller bench, prints failures and unknown outputs
logic: build/sar_ctrl_tb.vvp
	vvp -n build/sar_ctrl_tb.vvp

# ORFS flow of the controller from scratch, prints its five figures
flow:
	$(SIM) flow
	grep -E '^[a-z_]+ = ' $(call RUNS,flow)/tt/command.log

check: build/sar_ctrl_tb.vvp
	python3 -m unittest discover -s tests
	vvp -n build/sar_ctrl_tb.vvp | tee build/logic.log
	grep -qx 'failures = 0' build/logic.log
	grep -qx 'unknown_outputs = 0' build/logic.log

clean:
	rm -rf build
