.PHONY: residue residue-mismatch plot-settling

RESIDUE_SEEDS ?= 10
RESIDUE_JOBS ?= 3
SEED ?=

# stage gain, DAC step and offset from the residue bench, by hand at one corner
residue: netlists build/extracted/cmp_pair.spice
	python3 -m weytrip.residue --corner $(CORNER) $(AT) $(if $(SEED),--seed $(SEED))

# their spread over fixed mismatch seeds at tt and slow, recorded in doc/mdac.rst
# signoff sim's status is dropped so that the table names every run that printed no figures
residue-mismatch: netlists build/extracted/cmp_pair.spice
	@mkdir -p build
	-signoff sim signoff/weytrip.toml residue --corner tt,slow --samples $(RESIDUE_SEEDS) -j $(RESIDUE_JOBS) \
		--out build/residue_mismatch > build/residue_mismatch.txt
	python3 scripts/crossings.py residue build/residue_mismatch --corners tt slow --samples $(RESIDUE_SEEDS) \
		> build/residue_mismatch_table.txt; status=$$?; cat build/residue_mismatch_table.txt; exit $$status

# the datasheet's settling plot, from a run at tt
plot-settling: netlists build/extracted/cmp_pair.spice
	python3 scripts/plot_settling.py --out doc/img/residue_settling.png
