.PHONY: rules layout-png

# LU.b tie distance and wide-line spacing of the comparator pair, printed as figures
rules: build/layout/cmp_pair.gds
	python3 -m weytrip.rules $< > build/layout/cmp_pair_rules.txt
	@cat build/layout/cmp_pair_rules.txt

layout-png: doc/img/cmp_pair_layout.png

doc/img/cmp_pair_layout.png: build/layout/cmp_pair.gds scripts/layout_png.py
	python3 scripts/layout_png.py $< $@
