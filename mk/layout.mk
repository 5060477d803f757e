.PHONY: layout

layout: build/layout/cmp_pair.gds

# magic runs inside build/layout so that its scratch files stay out of the tree
build/layout/cmp_pair.gds: layout/cmp_pair.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc \
		$(abspath $<) < /dev/null > magic.log 2>&1
	@test -s $@ || { echo "magic wrote no layout, see $(@D)/magic.log"; exit 1; }
