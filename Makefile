PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: ci check signoff pending gmid demo cases area layout layout_png antenna nomim nomim_config rate_mismatch \
	crossings datasheet_runs rate_supply_png tempco model model_transfer clean rtl-sim rtl-sweep formal flow

MODEL_OSDI := build/model/lif_channel.osdi

# Every signoff run loads the compiled model and simulates the extracted channel, so each target
# that simulates builds both first.
SIM_DEPS := layout $(MODEL_OSDI)

ci: check layout signoff pending

check: $(MODEL_OSDI)
	$(PYTHON) -m pytest -q tests

signoff: $(SIM_DEPS)
	@status=0; for config in $(SIGNED); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

gmid:
	$(PYTHON) -m lif.gmid

area:
	$(PYTHON) -m lif.area cells/lif_bias.spice cells/lif_synapse.spice cells/lif_membrane.spice \
		cells/lif_comparator.spice cells/lif_refractory.spice

# The layout is a build product of the Tcl script, written to build/layout/. Magic exits with 0
# when the script stops on an error, so the target checks that the GDS was written.
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lif_channel.tcl </dev/null
	@test -f build/layout/lif_channel.gds || { echo "layout: build/layout/lif_channel.gds was not written" >&2; exit 1; }

# The plot is committed as doc/plots/layout.png, made by this target from the GDS of the layout.
# KLayout writes full colour, so the plot is rewritten with a palette to keep it small.
layout_png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/lif_channel.gds doc/plots/layout.png
	$(PYTHON) -m lif.plots shrink doc/plots/layout.png

# signoff checks no antenna rule, so Magic's antenna check runs here, outside CI, on a copy of the
# layout in build/antenna/. Its log is build/antenna/antenna.log, and the target fails unless the
# log ends with no violation.
antenna: layout
	rm -rf build/antenna
	mkdir -p build/antenna
	cp build/layout/*.mag build/antenna/
	cd build/antenna && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/antenna.tcl </dev/null > antenna.log 2>&1
	@grep "^antenna violations:" build/antenna/antenna.log || { echo "antenna: no result in build/antenna/antenna.log" >&2; exit 1; }
	@grep -q "^antenna violations: 0$$" build/antenna/antenna.log

# Magic counts the metal4 over metal3 inside each MIM square's own plates as a capacitor between
# the plates (72 fF of MEM). nomim writes the extracted channel without that count and a copy of
# signoff/lif.toml that simulates it, and runs the rate bench there at the extreme corners.
NOMIM_CONFIG := build/nomim/lif_nomim.toml
RATE_CORNERS := ss_cold,ff_hot

nomim_config: layout $(MODEL_OSDI)
	signoff extract signoff/lif_channel.toml lif_channel
	@mkdir -p build/nomim
	$(PYTHON) -m lif.mimcap build/extracted/lif_channel.spice build/nomim/lif_channel.spice
	sed 's#^layout = "build/layout/lif_channel.mag"$$#&\nextracted = "build/nomim/lif_channel.spice"#' signoff/lif.toml > $(NOMIM_CONFIG)
	@grep -q '^extracted = ' $(NOMIM_CONFIG) || { echo "nomim: no layout key for lif_channel in signoff/lif.toml" >&2; exit 1; }

nomim: nomim_config
	signoff sim $(NOMIM_CONFIG) rate --corner $(RATE_CORNERS) --samples 0 -j 2 --out build/nomim/rate

# The 30 fixed-seed mismatch samples of the rate bench at the extreme corners, outside CI, on the
# extracted channel (MISMATCH_CONFIG=$(NOMIM_CONFIG) runs them without the MIM count). Each corner
# takes about 50 core-minutes. The window is printed with the resistor's temperature correction.
MISMATCH_CONFIG ?= signoff/lif.toml

rate_mismatch: $(SIM_DEPS)
	signoff sim $(MISMATCH_CONFIG) rate --corner $(RATE_CORNERS) --samples 30 -j 2 --out build/mismatch
	$(PYTHON) -m lif.tempco --samples build/mismatch/spec/rate --dead-us 0.55

# The crossings of the ranges, run once outside CI: the shortest bench of each block at corners
# that signoff/lif.toml does not hold. The configuration is written to build/, because adding its
# corners to signoff/lif.toml would run every row at them.
CROSSINGS := ss_cold_1v98 ff_hot_1v62 ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := bias_headroom synapse_headroom comparator refractory powerup_ramps

crossings: $(SIM_DEPS)
	@mkdir -p build
	@printf 'include = "signoff/lif.toml"\n' > build/crossings.toml
	@printf '\n[[corner]]\nname = "ss_cold_1v98"\nprocess = "ss"\nvdd = 1.98\ntemp = 0\nres = "high"\ncap = "high"\n' >> build/crossings.toml
	@printf '\n[[corner]]\nname = "ff_hot_1v62"\nprocess = "ff"\nvdd = 1.62\ntemp = 70\nres = "low"\ncap = "low"\n' >> build/crossings.toml
	@printf '\n[[corner]]\nname = "ss_cold_rc_low"\nprocess = "ss"\nvdd = 1.62\ntemp = 0\nres = "low"\ncap = "low"\n' >> build/crossings.toml
	@printf '\n[[corner]]\nname = "ff_hot_rc_high"\nprocess = "ff"\nvdd = 1.98\ntemp = 70\nres = "high"\ncap = "high"\n' >> build/crossings.toml
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
		signoff sim build/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; \
		cp build/signoff/crossings.sim.$$bench/spec/$$bench/$$corner/run.log build/crossings.$$bench.$$corner.log; \
		cp build/signoff/crossings.sim.$$bench/spec/$$bench/$$corner/post.log build/crossings.$$bench.$$corner.post 2>/dev/null || true; \
	done; done

# The datasheet benches, run once a corner outside CI. The logs that doc/datasheet.md quotes are
# kept in build/datasheet/, because each signoff sim of a bench empties its run folder.
DATASHEET_CORNERS := tt ss_cold ff_hot
DATASHEET_BENCHES := pins supply spiking leak noise

datasheet_runs: $(SIM_DEPS)
	@mkdir -p build/datasheet
	@for bench in $(DATASHEET_BENCHES); do for corner in $(DATASHEET_CORNERS); do \
		folder=build/signoff/lif.sim.$$bench/spec/$$bench/$$corner; \
		signoff sim signoff/lif.toml $$bench --corner $$corner --samples 0 || exit 1; \
		cp $$folder/run.log build/datasheet/$$bench.$$corner.log || exit 1; \
		if [ -f $$folder/post.log ]; then cp $$folder/post.log build/datasheet/$$bench.$$corner.post; fi; \
	done; done

# The plot is committed as doc/plots/rate_supply.png, made by this target from the supply logs
# of datasheet_runs.
rate_supply_png:
	$(PYTHON) -m lif.plots supply build/datasheet doc/plots/rate_supply.png

# The lost temperature coefficient of R_th, from the kit's card, applied to the rates of the
# spiking logs of datasheet_runs.
tempco:
	$(PYTHON) -m lif.tempco --rates build/datasheet

# MODEL
# The compiled model is a build product. [spice] osdi in signoff/lif.toml loads it into every run.
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/lif_channel.va
	@mkdir -p build/model
	openvaf model/lif_channel.va -o $@

# The model's transfer at leak code 1 and the firing onset of each code, at each corner, with the
# parameters that the model bench fits there, beside the transfer bench's rates on the extracted
# channel. The records are committed as doc/model_transfer.csv, doc/model_onsets.csv and
# doc/plots/model_transfer.png. Each corner runs under its own configuration in build/model/, so
# that `make -j2 model_transfer` can run two corners at once; every call reruns every bench.
MODEL_CORNERS := tt ss_cold ff_hot

model_transfer: $(MODEL_CORNERS:%=build/model/fit_%.json) $(MODEL_CORNERS:%=build/model/transfer_%.log)
	$(PYTHON) -m lif.model records --corners $(MODEL_CORNERS) --build build/model \
		--transfer-csv doc/model_transfer.csv --onset-csv doc/model_onsets.csv --plot doc/plots/model_transfer.png

build/model/runs_%.toml:
	@mkdir -p build/model
	@printf 'include = "signoff/lif.toml"\n' > $@

build/model/fit_%.json: build/model/runs_%.toml $(SIM_DEPS)
	signoff sim $< model --corner $* --samples 0
	cp build/signoff/runs_$*.sim.model/spec/model/$*/params.json $@

build/model/transfer_%.log: build/model/runs_%.toml $(SIM_DEPS)
	signoff sim $< transfer --corner $* --samples 0
	cp build/signoff/runs_$*.sim.transfer/spec/transfer/$*/post.log $@

cases:
	$(PYTHON) tests/cases/make_cases.py

# The plot is committed as doc/plots/mem_spike_tt.png, made by this target. The run's rows are
# printed but do not stop the plot; the plot step fails if the run left no trace.
demo: $(SIM_DEPS)
	-signoff sim signoff/lif.toml spike --corner tt --samples 0
	$(PYTHON) -m lif.demo build/signoff/lif.sim.spike/spec/spike/tt/spike.txt doc/plots/mem_spike_tt.png

# READOUT
# The readout's benches, also run by signoff/lif_array.toml. Each recipe fails when a tool fails
# or when the run printed no figure.
READOUT_RTL := rtl/lif_aer.sv rtl/lif_aer_capture.sv rtl/lif_aer_core.sv rtl/lif_aer_reset.sv rtl/lif_aer_sync.sv
LOGIC := build/logic

$(LOGIC)/%.vvp: benches/logic/%.sv $(READOUT_RTL)
	@mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ -s $* $< $(READOUT_RTL)

rtl-sim: $(LOGIC)/lif_aer_tb.vvp $(LOGIC)/lif_aer_reset_tb.vvp
	@vvp -n $(LOGIC)/lif_aer_tb.vvp > $(LOGIC)/bench.log || { cat $(LOGIC)/bench.log; exit 1; }
	@vvp -n $(LOGIC)/lif_aer_reset_tb.vvp > $(LOGIC)/reset.log || { cat $(LOGIC)/reset.log; exit 1; }
	@cat $(LOGIC)/bench.log $(LOGIC)/reset.log
	@grep -q '^failures = [0-9]*$$' $(LOGIC)/bench.log || { echo "rtl-sim: the bench printed no failures" >&2; exit 1; }
	@grep -q '^unknown_outputs = [0-9]*$$' $(LOGIC)/reset.log || { echo "rtl-sim: the reset test printed no unknown_outputs" >&2; exit 1; }

# The least CLK without OVERFLOW, eight channels at 20 nA and at 200 nA enabled together (doc/array.md).
rtl-sweep: $(LOGIC)/lif_aer_tb.vvp
	@for current in 20 200; do \
		vvp -n $(LOGIC)/lif_aer_tb.vvp +sweep=$$current > $(LOGIC)/sweep_$$current.log || exit 1; \
		grep -E '^(least_clock_mhz|input_na|failures) = ' $(LOGIC)/sweep_$$current.log || exit 1; \
	done

formal:
	@mkdir -p build/formal
	@formal/run.sh

flow:
	@flow/run.sh

clean:
	rm -rf build
