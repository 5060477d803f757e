.PHONY: ratio-sweep

# comparator trip points against the tail and reference pair sizes, recorded in doc/cmp_pair.rst
ratio-sweep: build/netlist/cmp_pair.spice build/netlist/bias.spice
	@mkdir -p build
	python3 scripts/ratio_sweep.py --folder build/ratio_sweep > build/ratio_sweep.txt
	@cat build/ratio_sweep.txt
