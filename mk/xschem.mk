# xschem netlists and local runs of the OTA bench

# xschem exits 1 with no netlist when $HOME/.xschem is missing, and parallel
# runs collide in the on-disk undo buffer, so both are handled here. A size
# missing from the Tcl file is netlisted as W=? with exit code 0, so the
# netlist is checked for it.
XSCHEM = mkdir -p $$HOME/.xschem && xschem --rcfile xschem/xschemrc -n -s -q -x \
	--tcl 'set undo_type memory; $(1) source $(SIZES_TCL)' -o $(dir $@) -N $(notdir $@) $< \
	&& ! grep -nE '=[?]( |$$)|tcleval' $@ || (rm -f $@ && false)

NETLISTS := build/netlists/ota.spice build/netlists/bias_core.spice build/netlists/bias_startup.spice \
	build/netlists/bias.spice build/netlists/bootstrap_switch.spice \
	build/benches/ota_ac.spice build/benches/ota_window.spice build/benches/bias_startup.spice \
	build/benches/bootstrap_switch.spice

netlist: $(NETLISTS)

# cells
build/netlists/ota.spice: xschem/ota.sch xschem/ota.sym xschem/xschemrc $(SIZES_TCL)
	mkdir -p $(dir $@)
	$(call XSCHEM,set top_is_subckt 1;)

build/netlists/bias_core.spice: xschem/bias_core.sch xschem/bias_core.sym xschem/xschemrc $(SIZES_TCL)
	mkdir -p $(dir $@)
	$(call XSCHEM,set top_is_subckt 1;)

build/netlists/bias_startup.spice: xschem/bias_startup.sch xschem/bias_startup.sym xschem/xschemrc $(SIZES_TCL)
	mkdir -p $(dir $@)
	$(call XSCHEM,set top_is_subckt 1;)

build/netlists/bootstrap_switch.spice: xschem/bootstrap_switch.sch xschem/bootstrap_switch.sym xschem/xschemrc \
		$(SIZES_TCL)
	mkdir -p $(dir $@)
	$(call XSCHEM,set top_is_subckt 1;)

# the instances are netlisted by name only, so the cells' sheets are not needed here
build/netlists/bias.spice: xschem/bias.sch xschem/bias.sym xschem/bias_core.sym xschem/bias_startup.sym \
		xschem/xschemrc $(SIZES_TCL)
	mkdir -p $(dir $@)
	$(call XSCHEM,set top_is_subckt 1;)

# benches
build/benches/ota_ac.spice: xschem/ota_ac.sch xschem/ota.sym xschem/bias.sym xschem/xschemrc $(SIZES_TCL)
	mkdir -p $(dir $@)
	$(call XSCHEM,)

build/benches/ota_window.spice: xschem/ota_window_tb.sch xschem/ota.sym xschem/bias.sym xschem/xschemrc $(SIZES_TCL)
	mkdir -p $(dir $@)
	$(call XSCHEM,)

build/benches/bias_startup.spice: xschem/bias_startup_tb.sch xschem/bias_core.sym xschem/bias_startup.sym \
		xschem/xschemrc $(SIZES_TCL)
	mkdir -p $(dir $@)
	$(call XSCHEM,)

build/benches/bootstrap_switch.spice: xschem/bootstrap_switch_tb.sch xschem/bootstrap_switch.sym xschem/bias.sym \
		xschem/xschemrc $(SIZES_TCL) $(WELLS_TCL)
	mkdir -p $(dir $@)
	$(call XSCHEM,source $(WELLS_TCL);)
