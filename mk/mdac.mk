.PHONY: switch-sweep

# conductance of the mdac switches at ss, tt and ff, recorded in doc/switches.rst
switch-sweep:
	@mkdir -p build
	python3 scripts/switch_sweep.py --folder build/switch_sweep > build/switch_sweep.txt
	@cat build/switch_sweep.txt
