.PHONY: trip-temperature conversion-timing

# trip points of the extracted pair from -40 to 85 C at five process corners, recorded in doc/cmp_pair.rst
trip-temperature: build/netlist/bias.spice build/extracted/cmp_pair.spice
	@mkdir -p build
	python3 scripts/trip_temperature.py --folder build/trip_temperature --plot doc/img/trip_temperature.png \
		> build/trip_temperature.txt; status=$$?; cat build/trip_temperature.txt; exit $$status

# one convert run at tt, about 3 minutes, for the datasheet's timing plot
conversion-timing: netlists build/sequencer/sequencer.so build/extracted/cmp_pair.spice
	python3 scripts/plot_timing.py --folder build/conversion_timing --plot doc/img/conversion_timing.png
