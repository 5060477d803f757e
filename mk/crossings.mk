.PHONY: reltol crossings mismatch-clock mismatch-convert

# runs outside CI, recorded in doc/crossings.rst
CROSSINGS := mk/crossings.toml
CROSSING_RUNS := build/crossings
CROSSING_CORNERS := ss_1.32_85,ff_1.08_85,ff_1.32_-40,sf_1.08_-40,sf_1.32_85,fs_1.08_-40,fs_1.32_85,tt_1.08_-40,tt_1.08_85,tt_1.32_-40,tt_1.32_85,ss_1.08_85,ss_1.32_-40,ff_1.08_-40,ss_bcs_1.08_-40,ff_wcs_1.32_85
CROSSING_INPUTS := -0.47168,-0.31348,-0.13184,-0.02051,0.03418,0.12207,0.29004,0.45605
CROSSING_SIM := signoff sim $(CROSSINGS)
CROSSING_COLLECT := python3 scripts/crossings.py
JOBS ?= 4
CLOCK_SEEDS ?= 20
CONVERT_SEEDS ?= 3

# the crossings where the block benches come out worst (gain at 1.08 V and 85 C, clock order, decision and phase margins)
CONVERT_CROSSINGS := ss_1.08_85,ff_1.08_85,ff_1.32_-40,ss_bcs_1.08_-40

# signoff sim exits 1 whenever a row misses or has no figure (agree has no model yet), so its
# status is dropped here and the collector fails on every run that printed no figures

# convert with the looser tolerance, and the option listing that shows the value in force
$(CROSSING_RUNS)/convert_loose.sp: benches/convert.sp
	@mkdir -p $(@D)
	sed -e '1a .option reltol=1e-3' -e 's/^\.end$$/.control\noption\n.endc\n.end/' $< > $@

reltol: all $(CROSSING_RUNS)/convert_loose.sp
	@mkdir -p $(CROSSING_RUNS)/reltol/1e-4 $(CROSSING_RUNS)/reltol/1e-3
	-for corner in tt slow fast; do \
		$(CROSSING_SIM) convert_loose --corner $$corner --at vin=$(CROSSING_INPUTS) -j $(JOBS) --out $(CROSSING_RUNS)/reltol/1e-3/$$corner \
			> $(CROSSING_RUNS)/reltol/1e-3/$$corner.txt; \
		$(CROSSING_SIM) convert --corner $$corner -j $(JOBS) --out $(CROSSING_RUNS)/reltol/1e-4/$$corner \
			> $(CROSSING_RUNS)/reltol/1e-4/$$corner.txt; \
	done
	$(CROSSING_COLLECT) reltol $(CROSSING_RUNS)/reltol > $(CROSSING_RUNS)/reltol.txt; status=$$?; cat $(CROSSING_RUNS)/reltol.txt; exit $$status

crossings: all
	@mkdir -p $(CROSSING_RUNS)
	-$(CROSSING_SIM) trip --corner $(CROSSING_CORNERS) --samples 0 --at dvcm=-0.1,0,0.1 -j $(JOBS) --out $(CROSSING_RUNS)/trip \
		> $(CROSSING_RUNS)/trip.txt
	-$(CROSSING_SIM) decision gain settle stability startup clkgen --corner $(CROSSING_CORNERS) -j $(JOBS) --out $(CROSSING_RUNS)/blocks \
		> $(CROSSING_RUNS)/blocks.txt
	-$(CROSSING_SIM) convert --corner $(CONVERT_CROSSINGS) -j $(JOBS) --out $(CROSSING_RUNS)/convert \
		> $(CROSSING_RUNS)/convert.txt
	$(CROSSING_COLLECT) crossings $(CROSSING_RUNS) --convert-at $(CONVERT_CROSSINGS) > $(CROSSING_RUNS)/crossings.txt; \
		status=$$?; cat $(CROSSING_RUNS)/crossings.txt; exit $$status

mismatch-clock: all
	@mkdir -p $(CROSSING_RUNS)
	-$(CROSSING_SIM) clkgen --corner fast,ff_1.32_-40 --samples $(CLOCK_SEEDS) -j $(JOBS) --out $(CROSSING_RUNS)/mismatch_clock \
		> $(CROSSING_RUNS)/mismatch_clock.txt
	$(CROSSING_COLLECT) clock $(CROSSING_RUNS)/mismatch_clock --corners fast ff_1.32_-40 --samples $(CLOCK_SEEDS) \
		> $(CROSSING_RUNS)/mismatch_clock_table.txt; status=$$?; cat $(CROSSING_RUNS)/mismatch_clock_table.txt; exit $$status

mismatch-convert: all
	@mkdir -p $(CROSSING_RUNS)
	-$(CROSSING_SIM) convert_seeded --corner tt,slow --samples $(CONVERT_SEEDS) --at vin=$(CROSSING_INPUTS) -j $(JOBS) \
		--out $(CROSSING_RUNS)/mismatch_convert > $(CROSSING_RUNS)/mismatch_convert.txt
	$(CROSSING_COLLECT) convert $(CROSSING_RUNS)/mismatch_convert --corners tt slow --samples $(CONVERT_SEEDS) --bench convert_seeded \
		> $(CROSSING_RUNS)/mismatch_convert_table.txt; status=$$?; cat $(CROSSING_RUNS)/mismatch_convert_table.txt; exit $$status
