# LAYOUT
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout_plot

# Magic can end a failed script with exit 0, so the rule also wants a complete biquad.mag.
layout: netlists build/lvs/biquad.spice
	@mkdir -p build/mag
	@rm -f build/mag/biquad.mag
	magic -dnull -noconsole -rcfile $(MAGIC_RC) mag/biquad.tcl < /dev/null > build/mag.log 2>&1 \
	    || { tail -20 build/mag.log; exit 1; }
	@if grep -q '^Error' build/mag.log || ! grep -q '^<< end >>' build/mag/biquad.mag 2>/dev/null; then \
	    grep -A3 '^Error' build/mag.log; echo "layout: magic wrote no build/mag/biquad.mag" >&2; exit 1; fi
	@tail -1 build/mag.log

# LVS SCHEMATIC
# The estimated wire loads (C instances and their continuation lines) are dropped, and the
# xschem cells get their .subckt lines back, so the three files read as one netlist.
build/lvs/biquad.spice: spice/biquad.spice build/xschem/ccii.spice build/xschem/capbank.spice
	@mkdir -p $(@D)
	awk '/^\+/ { if (!drop) print; next } \
	    { drop = /^[Cc]/ } drop || /^\.end$$/ { next } \
	    { sub(/^\*\*\.subckt/, ".subckt"); sub(/^\*\*\.ends/, ".ends"); print }' $^ > $@

signoff: layout

# LAYOUT PLOT, from the GDS that signoff writes of the drawn biquad
layout_plot: layout
	signoff extract signoff/biquad.toml biquad
	klayout -zz -r doc/plot_layout.py -rd gds=build/extracted/biquad.gds -rd png=doc/biquad_layout.png \
	    -rd caption="biquad, drawn layout: make layout_plot, $$(date +%F)"
	@test -s doc/biquad_layout.png

all: layout
