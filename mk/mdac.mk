.PHONY: switch-sweep

# on-resistance of the mdac switches at ss, tt and ff, recorded in doc/switches.rst
switch-sweep:
	python3 scripts/switch_sweep.py --folder build/switch_sweep | tee build/switch_sweep.txt
