# xschem netlists and local runs of the OTA bench

# xschem exits 1 with no netlist when $HOME/.xschem is missing, and parallel
# runs collide in the on-disk undo buffer, so both are handled here. A size
# missing from the Tcl file is netlisted as W=? with exit code 0, so the
# netlist is checked for it.
XSCHEM = mkdir -p $$HOME/.xschem && xschem --rcfile xschem/xschemrc -n -s -q -x \
	--tcl 'set undo_type memory; $(1) source $(SIZES_TCL)' -o $(dir $@) -N $(notdir $@) $< \
	&& ! grep -nE '=[?]( |$$)|tcleval' $@ || (rm -f $@ && false)

NETLISTS := build/netlists/ota.spice build/benches/ota_ac.spice

netlist: $(NETLISTS)

# cells
build/netlists/ota.spice: xschem/ota.sch xschem/ota.sym xschem/xschemrc $(SIZES_TCL)
	mkdir -p $(dir $@)
	$(call XSCHEM,set top_is_subckt 1;)

# benches
build/benches/ota_ac.spice: xschem/ota_ac.sch xschem/ota.sym xschem/xschemrc $(SIZES_TCL)
	mkdir -p $(dir $@)
	$(call XSCHEM,)

# Local schematic runs at the CI corners (make -j5 ota_ac-corners). The bench
# holds neither models nor cells, because signoff supplies both, so a wrapper
# deck adds them here.
OTA_AC_CORNERS := tt ss sf fs ff
corner_tt := tt 1.80 27
corner_ss := ss 1.62 125
corner_sf := sf 1.62 -40
corner_fs := fs 1.62 -40
corner_ff := ff 1.98 125

.PHONY: ota_ac-corners
ota_ac-corners: $(OTA_AC_CORNERS:%=build/sim/ota_ac/%/run.log)
	@grep -HE '^[a-z0-9_]+ += ' $^

build/sim/ota_ac/%/run.log: build/benches/ota_ac.spice build/netlists/ota.spice
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	set -- $(corner_$*) && printf '%s\n' \
	  "* ota_ac at $$1, $$2 V, $$3 C" \
	  ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$1" \
	  ".include ../../../netlists/ota.spice" \
	  ".include ../../../benches/ota_ac.spice" \
	  ".param vdd=$$2" \
	  ".temp $$3" \
	  ".end" > $(dir $@)run.sp
	printf '%s\n' "set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck" > $(dir $@).spiceinit
	cd $(dir $@) && OMP_NUM_THREADS=1 ngspice -b run.sp > run.out 2>&1
	! grep -iE '^(error|fatal)|failed!|timestep too small|no such vector' $(dir $@)run.out
	mv $(dir $@)run.out $@
