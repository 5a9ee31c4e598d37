TCLSH ?= tclsh
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF ?= signoff

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif

PACKAGE = $(filter-out lib/bitsiz/layout.tcl,$(wildcard lib/bitsiz/*.tcl))
DESIGNED_SIZES = $(wildcard sizes/*.tcl)
STAGES = zcd_stage1
DESIGNED = zcd_latch zcd_bias
CELLS = $(STAGES) $(DESIGNED)

# the sizer's choice; every stage view and layout follows from it
SIZED = build/views/zcd/sizes.tcl build/views/zcd/predicted.tcl

views_of = $(foreach cell,$(1),build/views/zcd/$(cell).sch build/views/zcd/$(cell).sym build/netlist/$(cell).spice)
DESIGNED_VIEWS = $(call views_of,$(DESIGNED))
STAGE_VIEWS = $(call views_of,$(STAGES))
VIEWS = $(foreach cell,$(CELLS),build/views/zcd/$(cell).sch build/views/zcd/$(cell).sym)
LAYOUTS = $(foreach cell,$(CELLS),build/gds/$(cell).gds)
ABSTRACTS = $(foreach cell,$(CELLS),build/lef/$(cell).lef)

# stage 1 as committed, for the latch fit's deck and the recomputation,
# which the sizer reads and so must come before it
COMMITTED = build/committed/netlist/zcd_stage1.spice

.PHONY: all views layout tables fits recompute size predict test unit signoff designs clean

# the ZCD is sized before anything of its stages is drawn
all: size views layout

views: $(DESIGNED_VIEWS) $(STAGE_VIEWS)

$(DESIGNED_VIEWS) &: $(DESIGNED_SIZES) $(PACKAGE) bin/bitsiz
	$(TCLSH) bin/bitsiz views --cells "$(DESIGNED)"

$(STAGE_VIEWS) &: $(SIZED) $(PACKAGE) bin/bitsiz
	$(TCLSH) bin/bitsiz views --sizes build/views/zcd/sizes.tcl --cells "$(STAGES)"

$(COMMITTED): designs/zcd/sizes.tcl $(PACKAGE) bin/bitsiz
	$(TCLSH) bin/bitsiz views --sizes designs/zcd/sizes.tcl --cells zcd_stage1 --build build/committed

layout: $(LAYOUTS) $(ABSTRACTS)

$(foreach cell,$(STAGES),build/gds/$(cell).gds build/lef/$(cell).lef): $(SIZED)
$(foreach cell,$(DESIGNED),build/gds/$(cell).gds build/lef/$(cell).lef): $(DESIGNED_SIZES)

build/gds/%.gds build/lef/%.lef: layout/%.tcl lib/bitsiz/layout.tcl $(PACKAGE)
	$(MAGIC) layout/$*.tcl < /dev/null

# gm/ID tables, five processes side by side; the tests read them
TABLES = build/tables/index.tcl

tables: $(TABLES)

$(TABLES): lib/bitsiz/gmid.tcl lib/bitsiz/mismatch.tcl lib/bitsiz/ngspice.tcl lib/bitsiz/cells.tcl bin/bitsiz
	$(TCLSH) bin/bitsiz tables

# latch delay and current at every table corner, from the schematic netlists
FITS = build/fits/latch.tcl

fits: $(FITS)

$(FITS): build/netlist/zcd_latch.spice $(COMMITTED) benches/latch_fire.sp benches/latch_current.sp \
		benches/latch_input.sp specs/zcd.tcl lib/bitsiz/latch.tcl lib/bitsiz/ngspice.tcl bin/bitsiz
	$(TCLSH) bin/bitsiz fit latch

# the thesis's figure 3.11, with the committed stage 1's own Vlin
RECOMPUTE = build/recompute.tcl

recompute: $(RECOMPUTE)

$(RECOMPUTE): $(COMMITTED) benches/stage_transfer.sp lib/bitsiz/delay.tcl bin/bitsiz
	$(TCLSH) bin/bitsiz recompute

# The three stages for least area within every constraint. The default
# request is out of reach of the stage circuit (doc/sizing.rst, Reach), so
# the build takes the candidate of least shortfall, which the sizer prints,
# and the rows it misses stay in signoff/pending.
size: $(SIZED)

# the designed cells' committed LEFs give their drawn area to the sizer's area constraint
DRAWN_LEFS = $(foreach cell,$(DESIGNED),designs/zcd/$(cell).lef)

$(SIZED) &: $(TABLES) $(FITS) $(RECOMPUTE) specs/zcd.tcl $(DESIGNED_SIZES) $(DRAWN_LEFS) $(PACKAGE) bin/bitsiz
	$(TCLSH) bin/bitsiz size --best 1

unit: tables fits views
	$(TCLSH) tests/all.tcl

# the second run goes ahead when the first fails, so both verdicts are printed
signoff: all
	@status=0; \
	for config in signoff/zcd.toml signoff/strongarm.toml; do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

# every figure of the committed sizes at every evaluation corner
predict: tables fits
	$(TCLSH) bin/bitsiz predict --output build/predicted.tcl

test: unit recompute predict signoff

# refresh the committed copies of the sizer's choice and the generated views
designs: size views layout
	cp $(SIZED) $(VIEWS) $(ABSTRACTS) designs/zcd/

clean:
	rm -rf build
