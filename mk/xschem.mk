# XSCHEM NETLISTS
XSCHEM_CELLS := ccii capbank bias
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)
XSCHEM_RUN := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: netlists
netlists: $(XSCHEM_NETLISTS) build/xschem/cells.spice

# xschem can exit 1 without a netlist when HOME has no .xschem, so the rule makes it first.
# A vectored unit row PX[3:0] is netlisted as XPX3 to XPX0, because ngspice cannot read
# a device path with brackets in an @ vector (@m.xf.xpx[0]...).
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) "$$HOME/.xschem"
	$(XSCHEM_RUN) -o $(@D) -N $(@F) $< || { rm -f $@; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }
	sed -i -E 's/^([A-Za-z][A-Za-z0-9_]*)\[([0-9]+)\] /\1\2 /' $@

# plain decks and block benches read the cells with their .subckt lines in force
build/xschem/%.sub.spice: build/xschem/%.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $< > $@

build/xschem/cells.spice: $(XSCHEM_CELLS:%=build/xschem/%.sub.spice)
	cat $^ > $@

# SCHEMATIC PLOT of the conveyor for the datasheet
# xschem writes SVG without a display; cairosvg (pip) turns it into the PNG.
.PHONY: schematic_plot
schematic_plot: xschem/ccii.sch xschem/ccii.sym xschem/xschemrc
	@mkdir -p build/xschem "$$HOME/.xschem"
	xschem -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set dark_colorscheme 0' \
	    --command 'xschem zoom_full; xschem print svg build/xschem/ccii.svg 2400 1000; exit' xschem/ccii.sch
	@test -s build/xschem/ccii.svg || { echo "xschem wrote no SVG of ccii" >&2; exit 1; }
	python3 doc/plots/plot_schematic.py build/xschem/ccii.svg doc/figures/ccii_schematic.png \
	    "ccii, schematic: make schematic_plot, $$(date +%F)"
	@test -s doc/figures/ccii_schematic.png
