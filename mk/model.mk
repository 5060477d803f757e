.PHONY: model model-plots stage-budget

# the real-number model around the sequencer's own RTL, and the logic bench around the model
MODEL_RTL := model/stage.sv rtl/sequencer.sv
MODEL_BINARIES := build/model/bench/Vmodel_bench build/model/logic/Vlogic_bench
VERILATE := verilator --binary --timing --build-jobs 1

all: model

model: $(MODEL_BINARIES)

build/model/bench/Vmodel_bench: model/model_bench.sv model/weytrip_model.sv $(MODEL_RTL)
	@mkdir -p build/model
	$(VERILATE) --Mdir $(@D) --top-module model_bench -o $(@F) $^ > build/model/bench.log

build/model/logic/Vlogic_bench: tests/logic/sequencer_reference.sv tests/logic/logic_bench.sv $(MODEL_RTL)
	@mkdir -p build/model
	$(VERILATE) --Mdir $(@D) --top-module logic_bench -o $(@F) $^ > build/model/logic.log

# the model's spectrum at the worst corner and its DNL and INL, for the datasheet
model-plots: all build/extracted/cmp_pair.spice
	python3 scripts/plot_model.py --folder build/model_plots

# SNDR against the stage gain and DAC step, for the limits of the residue rows (doc/mdac.rst)
NOISE_INPUT_UV ?= 91
NOISE_RESIDUE_UV ?= 130
stage-budget: model
	python3 scripts/stage_budget.py --noise-input-uv $(NOISE_INPUT_UV) --noise-residue-uv $(NOISE_RESIDUE_UV)
