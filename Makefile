# spotnoise
PYTHON ?= python3
CORNER ?= tt

.PHONY: sim test layout sweep crossings soa-bench dac nodeset plots bench logic flow model model-parameters temperature ratio-trim datasheet-plots clean

# trim bench at one corner, with its figures, on the drawn output_core
sim: layout
	signoff sim signoff/spotnoise.toml trim --corner $(CORNER) --samples 0

# any bench at one corner
bench: layout
	signoff sim signoff/spotnoise.toml $(BENCH) --corner $(CORNER) --samples 0

# model bench at one corner
MODEL_RUN = build/signoff/spotnoise.sim.model/spec/model
model: layout
	signoff sim signoff/spotnoise.toml model --corner $(CORNER) --samples 0

# the model's committed parameter set, from the model bench at tt
# The run judges the set committed before it, so its model_committed row may miss. The bench
# writes a set only after every block simulation has passed, and `make model` judges the new one.
model-parameters: layout
	-signoff sim signoff/spotnoise.toml model --corner tt --samples 0
	cp $(MODEL_RUN)/tt/spotnoise_model_params.svh model/spotnoise_model_params.svh

# what CI runs
# Four runs at a time: with eight, each run took about 1.5 times the CPU that it takes alone,
# and the whole run went over its CPU budget.
test: layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/output_core.toml
	signoff run signoff/spotnoise.toml -j 4

# draw output_core's GDS under build/layout and its picture in doc/
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/output_core.py

# ENR against alpha and stage-1 current at five corners on the extracted output_core, the code law
# fitted to it, and the DAC
sweep: layout
	signoff extract signoff/output_core.toml
	$(PYTHON) scripts/sweep.py --dir build/sweep --extracted build/extracted/output_core.spice
	$(PYTHON) scripts/plots.py sweep doc/sweep.png
	$(PYTHON) scripts/gen_trim_dac.py

# each block's shortest bench at the crossings of the ranges, on the extracted output_core, recorded in
# doc/crossings.csv, not run in CI
crossings: layout
	signoff extract signoff/output_core.toml
	$(PYTHON) scripts/crossings.py --dir build/crossings

# ENR at 150 GHz against temperature at the code trimmed at 27 C, for tt, slow and fast process
temperature: layout
	$(PYTHON) scripts/temperature.py --dir build/temperature

# trim by the hot-to-cold ratio at every corner, with the typical model's target for the die temperature
ratio-trim: layout
	$(PYTHON) scripts/ratio_trim.py --dir build/ratio_trim

# generated sources
soa-bench: layout
	signoff extract signoff/output_core.toml
	$(PYTHON) scripts/gen_soa.py --extracted build/extracted/output_core.spice

dac:
	$(PYTHON) scripts/gen_trim_dac.py

# operating-point guesses of the whole circuit, after any change of its nodes
nodeset:
	$(PYTHON) scripts/gen_nodeset.py

# trim search testbench around the real-number model; MODEL names another model file
MODEL ?= model/spotnoise_model.sv
MODEL_INCLUDE ?= $(dir $(MODEL))
LOGIC_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/logic)
logic:
	@test -f $(MODEL) || { echo "logic: no model at $(MODEL)"; exit 1; }
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -grelative-include -s trim_search_tb -I $(MODEL_INCLUDE) -o $(LOGIC_DIR)/trim_search_tb.vvp \
	  $(MODEL) logic/trim_search.sv benches/logic/trim_search_tb.sv
	vvp -n $(LOGIC_DIR)/trim_search_tb.vvp

# trim search through the kit's stock OpenROAD flow, slow and fast corners
flow:
	flow/run_flow.sh

# datasheet plots, the trim curves from the last sign-off run
TRIM = build/signoff/spotnoise/spec/trim
plots:
	$(PYTHON) scripts/plots.py sweep doc/sweep.png
	$(PYTHON) scripts/plots.py trim doc/enr_code.png --title "trim bench, extracted output_core, sign-off run" $(foreach c,tt slow_hot slow_cold fast_cold fast_hot,$(c)=$(TRIM)/$(c))

# datasheet plots, from one signoff sim run of each bench at each corner in build/signoff/BENCH_CORNER
CORNERS = tt slow_hot slow_cold fast_cold fast_hot
RUNS = build/signoff
SIM_TITLE = extracted, signoff sim --samples 0 at each corner
datasheet-plots:
	$(PYTHON) scripts/plots.py trim doc/datasheet_enr_code.png --title "trim bench, $(SIM_TITLE)" \
	  $(foreach c,$(CORNERS),$(c)=$(RUNS)/trim_$(c)/spec/trim/$(c))
	$(PYTHON) scripts/plots.py band doc/datasheet_enr_band.png --title "trim bench, $(SIM_TITLE)" \
	  $(foreach c,$(CORNERS),$(c)=$(RUNS)/trim_$(c)/spec/trim/$(c))
	$(PYTHON) scripts/plots.py s22 doc/datasheet_s22.png --title "sparam bench, $(SIM_TITLE)" \
	  $(foreach c,$(CORNERS),$(c)=$(RUNS)/sparam_$(c)/spec/sparam/$(c))

clean:
	rm -rf build spec
