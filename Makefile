# ============================================================================
# Makefile : build, simulate and sign off piccolo-drive
# ============================================================================

CELLS   := bias gm1 gm2 damp damp_gp classab gm3 miller rfb
CORECELLS = gm1 gm2 damp damp_gp classab gm3 miller
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KITCELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG  ?= signoff/piccolo.toml
BENCH   ?= powerup
CROSSING_JOBS ?= 6
CORNER  ?= tt
NETLISTS = $(CELLS:%=build/xschem/%.spice)
CTRL     = build/ctrl/ctrl.spice

# ----------------------------------------------------------------------------
# Main job: build, then the power-up bench at tt
# ----------------------------------------------------------------------------
all: build
	signoff sim $(CONFIG) powerup --corner tt

build: $(NETLISTS) $(CTRL) build/ctrl/ctrl_kit.spice build/bench/core_open.spice \
       build/bench/core_schematic.spice layout logic

# ----------------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------------
# xschem comments out the top .subckt and .ends, so they are restored here to
# leave an ordinary subcircuit file.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem/raw
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem/raw $<
	test -s build/xschem/raw/$*.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+/+/' -e '/^\.end *$$/d' \
	    build/xschem/raw/$*.spice > $@
	grep -q '^\.subckt $* ' $@

# classab with its selector stack opened, for the class-AB loop testbench only.
# The stack's top node STK becomes STK_M at the selector device and STK_D at
# the mirror diode.
build/bench/classab_open.spice: build/xschem/classab.spice
	@mkdir -p build/bench
	sed -e 's/^\.subckt classab /.subckt classab_open STK_M STK_D /' -e 's/\bSTK\b/STK_D/g' \
	    -e 's/^XMS2 STK_D /XMS2 STK_M /' -e 's/^\.ends.*/.ends classab_open/' $< > $@
	grep -q '^XMS2 STK_M ' $@
	test "$$(grep -c 'STK_D' $@)" -ge 3

# core with classab_open in place of classab, both halves of STK as ports
build/bench/core_open.spice: netlist/core.spice build/bench/classab_open.spice
	@mkdir -p build/bench
	sed -e 's/^\.subckt core /.subckt core_open STK_M STK_D /' \
	    -e 's/^\(xclassab  *\)\(.*[^ ]\)  *classab *$$/\1STK_M STK_D \2 classab_open/' \
	    -e 's/^\.ends core *$$/.ends core_open/' netlist/core.spice > $@
	test "$$(grep -c '^xclassab  *STK_M STK_D .* classab_open$$' $@)" -eq 1
	grep -q '^\.ends core_open$$' $@

# the core on the schematic, for the testbenches that stay there
build/bench/core_schematic.spice: netlist/core.spice netlist/wires.spice $(CORECELLS:%=build/xschem/%.spice)
	@mkdir -p build/bench
	cat $(CORECELLS:%=build/xschem/%.spice) netlist/core.spice netlist/wires.spice > $@

# ----------------------------------------------------------------------------
# Control logic through the OpenROAD flow, and its testbenches
# ----------------------------------------------------------------------------
CTRL_PORTS  = VDD VSS CLK RST_N LC0 LC1 LINE SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3 RNG RNG_B MIL MIL_B
ROUTED      = build/flow/results/sky130hd/ctrl/base/6_final.v
CELL_MODELS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# The flow runs here once, and the flow testbench only reads its reports.
$(ROUTED): rtl/ctrl.sv flow/ctrl.tcl flow/ctrl.sdc
	tclsh flow/ctrl.tcl run

build/ctrl/ctrl_yosys.spice: $(ROUTED) syn/routed.tcl
	@mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -c syn/routed.tcl

$(CTRL): build/ctrl/ctrl_yosys.spice syn/spice_fix.tcl
	tclsh syn/spice_fix.tcl -kit $(KITCELLS) -cells build/ctrl/ctrl_cells.v \
	    -in build/ctrl/ctrl_yosys.spice -out $@ -ports "$(CTRL_PORTS)"

flow: $(ROUTED)

logic: build/logic/ctrl_tb.vvp build/logic/ctrl_reset.vvp

build/logic/ctrl_tb.vvp: tb/ctrl_tb.sv rtl/ctrl.sv model/ctrl_model.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# the routed netlist on the kit's functional cell models
build/logic/ctrl_reset.vvp: tb/ctrl_reset_tb.sv $(ROUTED)
	@mkdir -p build/logic
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ $^ \
	    $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

# ctrl with the kit cells that it uses, for testbenches that list no ctrl
build/ctrl/ctrl_kit.spice: $(CTRL)
	awk 'FNR == NR { if ($$1 ~ /^X/) used[$$NF] = 1; next } \
	     $$1 == ".subckt" { keep = ($$2 in used) } keep { print } $$1 == ".ends" { keep = 0 }' \
	    $(CTRL) $(KITCELLS) > $@
	cat $(CTRL) >> $@
	test "$$(grep -c '^\.subckt sky130_fd_sc_hd__' $@)" -eq "$$(awk '$$1 ~ /^X/ { print $$NF }' $(CTRL) | sort -u | wc -l)"

# ----------------------------------------------------------------------------
# One bench at one corner, and the tests
# ----------------------------------------------------------------------------
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Outside CI: each block's shortest bench at the crossing corners
crossings: build
	tclsh crossings/run.tcl $(CROSSING_JOBS) > build/crossings.md
	mv build/crossings.md doc/crossings.md

# Outside CI: damping at GP and O2 and the large Miller capacitor swept on
# the extracted core
SWEEP_JOBS ?= 6
sweep: build
	tclsh sweep/run.tcl $(SWEEP_JOBS) > build/damping_sweep.md
	mv build/damping_sweep.md doc/damping_sweep.md

# Outside CI: THD and class-step records from the model, with the model
# bench's parameters of MODEL_CORNER, into doc/model_records.md
MODEL_CORNER ?= tt
MODEL_PARAMS  = build/signoff/piccolo.sim.model/spec/model/$(MODEL_CORNER)_line_0/model_params.svh

model-records: build
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) -j 2
	tclsh benches/model_records.tcl -params $(MODEL_PARAMS) -corner $(MODEL_CORNER)

# Wire resistance of the output path on the drawn core
outpath: build/layout/core.gds
	signoff sim signoff/piccolo.toml outpath

check-scripts:
	tclsh tests/run.tcl

test: build check-scripts
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== pending"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Layout of the core, its LVS schematic and a picture
# ----------------------------------------------------------------------------
MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/core.gds build/lvs/core.spice

# Magic writes each generated device next to the script's working folder,
# where the script reads it back.
build/layout/core.gds: layout/core.tcl
	@rm -rf build/layout/cells
	@mkdir -p build/layout/cells
	cd build/layout/cells && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/core.tcl > ../magic.log 2>&1
	@grep -i 'error' build/layout/magic.log || true
	@grep 'core size' build/layout/magic.log
	test -s $@

# netlist/core.spice less its estimated wiring, with the children it uses.
build/lvs/core.spice: netlist/core.spice $(CORECELLS:%=build/xschem/%.spice)
	@mkdir -p build/lvs
	sed -e '/^xwires /d' netlist/core.spice > $@
	cat $(CORECELLS:%=build/xschem/%.spice) >> $@
	! grep -q '^xwires ' $@

layout-png: doc/core_layout.png

# wiring capacitance of O1, O2, GP and OUT in the extracted core
wiring: layout
	signoff extract signoff/core.toml core
	tclsh layout/wiring.tcl build/extracted/core.spice

# ----------------------------------------------------------------------------
# Datasheet plots, from signoff sim runs at tt and ff_cold (needs ImageMagick)
# ----------------------------------------------------------------------------
plots: build
	tclsh plots/plots.tcl doc/plots

doc/core_layout.png: build/layout/core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/layout/core.gds $@

clean:
	rm -rf build

.PHONY: all build sim outpath crossings sweep model-records check-scripts test layout layout-png wiring plots flow logic clean
