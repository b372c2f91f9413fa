# Pulser build, tests and sign-off
PYTHON ?= python3
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
RTL = rtl/search.sv rtl/pulser_logic.sv
JOBS ?= $(shell nproc)

.PHONY: all setup logic model layout flow test tt signoff check clean sweeps crossings decoupling mismatch

all: logic

setup:
	bash scripts/setup.sh

logic: model build/pulser_logic.vvp

# behavioural model of pulser_analog, loaded by every simulation of signoff/pulser.toml
model: build/model/pulser.osdi

build/model/pulser.osdi: model/pulser.va
	@mkdir -p build/model
	openvaf $< -o $@

build/pulser_logic.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ $^

build/search_tb.vvp: $(RTL) tests/rtl/search_tb.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# routed logic (OpenROAD flow), with its cells in SPICE and its states for the standby and burst benches
FLOW_RESULTS = build/flow/results/sky130hd/pulser_logic/base
flow: build/flow/pulser_logic.spice build/flow/standby_ic.spice build/flow/resample_ic.spice

$(FLOW_RESULTS)/6_final.odb: $(RTL) scripts/flow.sh scripts/flow/config.mk scripts/flow/constraints.sdc scripts/flow/clock_tree.tcl scripts/flow/async_load.tcl
	bash scripts/flow.sh build/flow

build/flow/pulser_logic_cells.v: $(FLOW_RESULTS)/6_final.odb scripts/flow/cells.tcl
	FLOW_ODB=$< FLOW_CELLS=$@ openroad -no_init -exit scripts/flow/cells.tcl > build/flow/cells.log 2>&1 \
		|| { tail -5 build/flow/cells.log; exit 1; }

build/flow/pulser_logic_cells.json: build/flow/pulser_logic_cells.v
	TMPDIR=/tmp yosys -q -p "read_verilog -lib $(KIT_CELLS)/verilog/sky130_fd_sc_hd__blackbox.v; \
		read_verilog $<; hierarchy -check -top pulser_logic; write_json $@"

build/flow/rtl_ports.json: $(RTL)
	@mkdir -p build/flow
	TMPDIR=/tmp yosys -q -p "read_slang $(RTL) --top pulser_logic; write_json $@"

build/flow/pulser_logic.spice: build/flow/pulser_logic_cells.json build/flow/rtl_ports.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice build/flow/pulser_logic \
		--ports-like build/flow/rtl_ports.json

# states of the routed logic from a gate-level run: idle after a search, for the standby bench, and
# near the end of a resample, for the burst bench
build/flow/standby_state.txt build/flow/resample_state.txt &: build/flow/pulser_logic.spice benches/standby_state.sv
	cd build/flow && iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I. -o standby_state.vvp \
		$(KIT_CELLS)/verilog/primitives.v $(KIT_CELLS)/verilog/sky130_fd_sc_hd.v \
		pulser_logic_gates.v ../../benches/standby_state.sv
	cd build/flow && vvp -n standby_state.vvp

build/flow/standby_ic.spice: build/flow/standby_state.txt scripts/standby_ic.py
	$(PYTHON) scripts/standby_ic.py build/flow/pulser_logic_flops.txt $< $@

build/flow/resample_ic.spice: build/flow/resample_state.txt scripts/standby_ic.py
	$(PYTHON) scripts/standby_ic.py build/flow/pulser_logic_flops.txt $< $@

# drawn oscillator core, and its extraction with the parallel fingers merged for the pulser's benches
layout: build/layout/osc_core.gds build/layout/osc_core_merged.spice

build/layout/osc_core.gds: layout/osc_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/layout/magic.log 2>&1 </dev/null
	@test -s $@ || { tail -5 build/layout/magic.log; exit 1; }

build/layout/osc_core_merged.spice: build/layout/osc_core.gds scripts/merge_fingers.py
	signoff extract signoff/osc_core.toml osc_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/osc_core.spice > $@

doc/img/osc_core_layout.png: build/layout/osc_core.gds scripts/layout_png.py
	QT_QPA_PLATFORM=offscreen klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

# measurement code and the logic's own test
test: model build/search_tb.vvp
	$(PYTHON) -m pytest -q tests
	vvp -n build/search_tb.vvp | tee build/search_tb.log
	grep -q '^failures = 0$$' build/search_tb.log

# the whole circuit at the typical corner
tt: logic
	signoff sim signoff/pulser.toml system --corner tt

signoff: logic layout flow
	signoff run signoff/osc_core.toml -j $(JOBS)
	signoff run signoff/pulser.toml -j $(JOBS)

check: test signoff

# exploration sweeps behind the design notes, outside CI (about 25 CPU-minutes in all)
CORNERS = tt ss_cold ss_hot ff_cold ff_hot
sweeps: layout
	@mkdir -p build/sweeps
	signoff extract signoff/osc_core.toml osc_core
	for corner in $(CORNERS); do for candidate in "ratio 0.6" "ratio 0.75" "ratio 0.9" "swing 0.33"; do \
		echo "$$corner $$candidate"; done; done | xargs -P $(JOBS) -L 1 sh -c '$(PYTHON) sweeps/bias_candidates.py $$0 $$1 $$2 > /dev/null'
	for corner in $(CORNERS); do echo $$corner; done | xargs -P $(JOBS) -L 1 sh -c '$(PYTHON) sweeps/code_sweep.py $$0 --extracted > /dev/null'
	$(PYTHON) sweeps/sink_mismatch.py > /dev/null
	$(PYTHON) sweeps/tables.py build/sweeps

# the supply and passives crossings that the corners leave out, outside CI; printed figures land in build/crossings
CROSSINGS = ss_cold:vdd=1.9 ss_hot:vdd=1.9 ff_hot:vdd=1.7 ff_cold:vdd=1.7
crossings: logic layout
	@mkdir -p build/crossings
	signoff extract signoff/osc_core.toml osc_core
	for crossing in $(CROSSINGS); do for bench in pulse divider crossing; do \
		signoff sim signoff/pulser.toml $$bench --corner $${crossing%%:*} --at $${crossing#*:} --samples 0 -j 1 \
			> build/crossings/$$bench.$${crossing%%:*}.$${crossing#*=}.txt 2>&1; done; done
	for corner in ss_1v9_cold ss_1v9_hot ff_1v7_hot ff_1v7_cold ss_passives_low ff_passives_high; do echo $$corner; done \
		| xargs -P $(JOBS) -L 1 sh -c '$(PYTHON) sweeps/code_sweep.py $$0 --extracted 0 63 > build/crossings/code.$$0.txt'

# the pulse bench behind a bond wire with on-chip decoupling, outside CI; printed figures land in build/decoupling
DROOP_CASES = tt:32 ss_cold:32 tt:63
decoupling: layout
	@mkdir -p build/decoupling
	for case in $(DROOP_CASES); do echo $${case%%:*} $${case#*:}; done \
		| xargs -P 2 -L 1 sh -c '$(PYTHON) sweeps/decoupling.py $$0 $$1 > build/decoupling/$$0_code$$1.log'

# codes 0 and 63 at tt over 32 fixed mismatch samples, outside CI; figures and their summary land in build/mismatch
MISMATCH_SAMPLES = 32
mismatch: logic layout
	@mkdir -p build/mismatch
	signoff sim signoff/pulser.toml crossing --corner tt --at vdd=1.8 --samples $(MISMATCH_SAMPLES) -j 3 \
		--out build/mismatch/signoff > build/mismatch/crossing.txt 2>&1 || { tail -5 build/mismatch/crossing.txt; exit 1; }
	$(PYTHON) sweeps/mismatch_summary.py build/mismatch/signoff/spec/crossing > build/mismatch/summary.txt
	cat build/mismatch/summary.txt

clean:
	rm -rf build
