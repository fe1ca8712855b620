# Slitx build

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := slitx_bias slitx_pfd slitx_cp slitx_lpf slitx_ldo slitx_ring slitx_inj slitx_div slitx_buf
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists test loop clean
all: netlists

# Install the Python packages and check the tools the benches call
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest matplotlib
	@for tool in ngspice xschem signoff iverilog vvp verilator yosys magic netgen klayout openroad sta; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f $(FLOW_HOME)/Makefile || { echo "missing OpenROAD flow scripts under FLOW_HOME=$(FLOW_HOME)"; exit 1; }
	@test -d $(PDK_ROOT)/sky130A || { echo "missing PDK under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

netlists: $(NETLISTS)

# Netlist one leaf cell; xschem exits 0 on some failures, so the .subckt line is checked
.SECONDEXPANSION:
build/xschem/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* failed, see build/xschem/$*.log"; rm -f $@; exit 1; }

test: netlists rtl
	$(PYTHON) -m pytest -v tests

loop: netlists
	signoff sim signoff/slitx.toml loop --corner tt

.PHONY: model loop-long
model: netlists
	signoff sim signoff/slitx.toml model --corner tt

# Whole-transistor loop from the presets to four settling time constants, about 2.8 CPU hours at one
# corner. It takes the band and trim code that the model chose in the clean-clone CI of fb15424 and
# compares its spur with that run's loop bench.
CORNER ?= slow
CI_SPUR_tt := -36.95
CI_SPUR_slow := -40.73
CI_SPUR_fast := -36.52
CI_CODES_tt := 0 1
CI_CODES_slow := 0 3
CI_CODES_fast := 2 1
loop-long: netlists gds
	LOOP_CI_SPUR_DBC=$(CI_SPUR_$(CORNER)) LOOP_CI_CODES="$(CI_CODES_$(CORNER))" signoff sim bench/loop_long.toml loop_long --corner $(CORNER) --out build/signoff/loop_long/$(CORNER)

# Loop bench at N = 5, the other end of the divide range, outside CI, about 15 CPU minutes at one
# corner with the fast ngspice of a working shell
.PHONY: loop-n5
loop-n5: netlists
	signoff sim bench/loop_n5.toml loop_n5 --corner $(CORNER) --out build/signoff/loop_n5/$(CORNER)

# Spur against the drift at the model's trim code and a neighbour, outside CI, about 25 CPU minutes at tt
.PHONY: spur-drift
spur-drift: netlists
	signoff sim bench/spur_drift.toml spur_drift --corner $(CORNER) --out build/signoff/spur_drift/$(CORNER)

# Duty cycle under mismatch at one corner as CI runs it, 16 samples of about 1.1 CPU minutes
.PHONY: duty duty-point
duty: netlists
	signoff sim signoff/slitx.toml duty --corner $(CORNER)

# Nominal lock point of the duty bench at one corner, for POINTS in bench/duty.py
duty-point: netlists
	SLITX_WORKERS=1 signoff sim bench/duty.toml duty_point --corner $(CORNER) --out build/signoff/duty_point/$(CORNER)

clean:
	rm -rf build

# The drawn ring's GDS, written by its Magic script; never committed
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: gds
gds: build/gds/slitx_ring.gds
build/gds/slitx_ring.gds: layout/slitx_ring.tcl
	@mkdir -p build/gds
	SLITX_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/gds/slitx_ring.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no GDS, see build/gds/slitx_ring.log"; exit 1; }

# Picture of the drawn ring for the documents, drawn from the GDS by KLayout
PYTHON_EXE ?= python3
.PHONY: layout-png
layout-png: build/gds/slitx_ring.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/slitx_ring_layout.png

# Lint the logic and synthesise it; any latch or error fails
.PHONY: rtl
rtl:
	@mkdir -p build/rtl
	verilator --lint-only -Wall --top-module slitx_ctrl rtl/*.sv
	TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -p 'read_slang rtl/*.sv; synth -top slitx_ctrl; select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$sr t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*; stat'

# Place and route the logic with the stock flow, outside CI, into build/flow
.PHONY: flow
flow:
	flow/run.sh build/flow

# Run each block's shortest bench at the corner crossings, outside CI, one simulation at a time
.PHONY: crossings
crossings: netlists
	$(PYTHON) bench/crossings.py

# One outside bench at tt, slow and fast in turn
each_corner = for corner in tt slow fast; do signoff sim $(1) $(2) --corner $$corner || exit 1; done

# Ring period from 30 to 300 ns after a start from the operating point, outside CI, about 4 CPU minutes
.PHONY: ring-drift
ring-drift: netlists
	$(call each_corner,bench/ring_drift.toml,ring_drift)

# Ring injection strength and ring current at every corner, outside CI, about 8 CPU minutes
.PHONY: ring-strength
ring-strength: netlists
	$(call each_corner,bench/ring_strength.toml,ring_strength)

# Drive of the preset path into vctrl at every corner, outside CI, a few CPU seconds
.PHONY: preset-drive
preset-drive: netlists
	$(call each_corner,bench/preset_drive.toml,preset_drive)

# Capacitance of the regulators' inputs on vctrl at every corner, outside CI, a few CPU seconds
.PHONY: vctrl-load
vctrl-load: netlists
	$(call each_corner,bench/vctrl_load.toml,vctrl_load)

# Step-control convergence of the loop bench's runs at one corner, outside CI, about 35 CPU minutes
# with the fast ngspice of a working shell:
# make convergence CORNER=tt. Each corner writes a folder of its own, so corners can run side by side.
.PHONY: convergence
convergence: netlists
	signoff sim bench/convergence.toml convergence --corner $(CORNER) --out build/signoff/convergence/$(CORNER)

# Datasheet plots from a signoff run folder; each script checks its figures against the run's logs
RUN ?= build/signoff/slitx
RUN_NAME ?= signoff run in $(RUN)
.PHONY: plots
plots: layout-png
	$(PYTHON) plots/tuning.py $(RUN) --name "$(RUN_NAME)"
	$(PYTHON) plots/model_lock.py $(RUN) --name "$(RUN_NAME)"
	$(PYTHON) plots/phase_step.py $(RUN) --name "$(RUN_NAME)"
	SLITX_WORKERS=2 $(PYTHON) plots/phase_noise.py $(RUN) --name "$(RUN_NAME)"
