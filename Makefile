TCLSH ?= tclsh
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF ?= signoff

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif

SIZES = designs/zcd/sizes.tcl $(wildcard sizes/*.tcl)
PACKAGE = $(filter-out lib/bitsiz/layout.tcl,$(wildcard lib/bitsiz/*.tcl))
STAGES = zcd_stage1
CELLS = $(STAGES) zcd_latch zcd_bias

VIEWS = $(foreach cell,$(CELLS),build/views/zcd/$(cell).sch build/views/zcd/$(cell).sym)
NETLISTS = $(foreach cell,$(CELLS),build/netlist/$(cell).spice)
LAYOUTS = $(foreach cell,$(CELLS),build/gds/$(cell).gds)
ABSTRACTS = $(foreach cell,$(CELLS),build/lef/$(cell).lef)

.PHONY: all views layout tables fits recompute predict test unit signoff designs clean

all: views layout

views: $(VIEWS) $(NETLISTS)

$(VIEWS) $(NETLISTS) &: $(SIZES) $(PACKAGE) bin/bitsiz
	$(TCLSH) bin/bitsiz views --sizes designs/zcd/sizes.tcl

layout: $(LAYOUTS) $(ABSTRACTS)

build/gds/%.gds build/lef/%.lef: layout/%.tcl lib/bitsiz/layout.tcl $(SIZES) $(PACKAGE)
	$(MAGIC) layout/$*.tcl < /dev/null

# gm/ID tables, five processes side by side; the tests read them
TABLES = build/tables/index.tcl

tables: $(TABLES)

$(TABLES): lib/bitsiz/gmid.tcl lib/bitsiz/mismatch.tcl lib/bitsiz/ngspice.tcl lib/bitsiz/cells.tcl bin/bitsiz
	$(TCLSH) bin/bitsiz tables

# latch delay and current at every table corner, from the schematic netlists
FITS = build/fits/latch.tcl

fits: $(FITS)

$(FITS): $(NETLISTS) benches/latch_fire.sp benches/latch_current.sp benches/latch_input.sp \
		specs/zcd.tcl lib/bitsiz/latch.tcl lib/bitsiz/ngspice.tcl bin/bitsiz
	$(TCLSH) bin/bitsiz fit latch

unit: tables fits
	$(TCLSH) tests/all.tcl

# the thesis's figure 3.11, with stage 1's own Vlin from its schematic netlist
recompute: views
	$(TCLSH) bin/bitsiz recompute

# the second run goes ahead when the first fails, so both verdicts are printed
signoff: all
	@status=0; \
	for config in signoff/zcd.toml signoff/strongarm.toml; do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

# every figure of the default sizes at every evaluation corner
predict: tables fits
	$(TCLSH) bin/bitsiz predict --output build/predicted.tcl

test: unit recompute predict signoff

# refresh the committed copies of the generated views
designs: views layout
	cp $(VIEWS) $(ABSTRACTS) designs/zcd/

clean:
	rm -rf build
