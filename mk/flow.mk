.PHONY: flow flow-png

FLOW_GDS := build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds

# every run starts the flow afresh, so the figures and the run time always belong to one whole run
flow:
	python3 scripts/flow.py

$(FLOW_GDS): rtl/sequencer.sv $(wildcard flow/*) scripts/flow.py
	python3 scripts/flow.py

flow-png: doc/img/sequencer_layout.png

doc/img/sequencer_layout.png: $(FLOW_GDS) scripts/flow_png.py scripts/layout_png.py
	python3 scripts/flow_png.py $< $@
