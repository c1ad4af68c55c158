# distil-gm build

SHELL   := /bin/bash
TCLSH   ?= tclsh
MAGIC   ?= magic
CHIP    ?= chips/ref.tcl
JOBS    ?= $(shell nproc)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LIB     := $(wildcard lib/distil/*.tcl)
CORNERS := tt ss ff sf fs tt_cold tt_hot

.PHONY: all tables size views layout bench update-views test signoff clean help core core-views core-mc core-report bias-views bias-layout predict biquad-views

# Build everything
all: tables size views layout core-views bias-views bias-layout biquad-views biquad-layout

tables: build/tables/done
size: build/size/cdta.dict
views: build/cells/cdta.spice
layout: build/layout/cdta.mag

# Tabulate the devices at every corner
build/tables/done: lib/distil/tables.tcl lib/distil/corners.tcl
	$(TCLSH) bin/distil-gm tables -jobs $(JOBS)
	touch $@

# Size the chip
build/size/cdta.dict: build/tables/done $(CHIP) $(LIB)
	set -o pipefail; $(TCLSH) bin/distil-gm size $(CHIP) | tee build/size.txt

# Write the views
build/cells/cdta.spice: build/size/cdta.dict
	$(TCLSH) bin/distil-gm views $(CHIP)

# Draw the layout
build/layout/cdta.mag: build/cells/cdta.spice $(wildcard layout/*.tcl)
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/cdta.tcl < /dev/null > cdta.magic.log 2>&1 || { tail -30 cdta.magic.log; exit 1; }
	test -s build/layout/cdta.mag && test -s build/layout/cdta.lef

# Size the bias generator and write its views
bias-views: build/cells/bias.spice

build/cells/bias.spice: build/size/cdta.dict $(CHIP) $(LIB)
	set -o pipefail; $(TCLSH) bin/distil-gm bias $(CHIP) | tee build/bias.txt

# Draw the bias generator's layout
bias-layout: build/layout/bias.mag

build/layout/bias.mag: build/cells/bias.spice $(wildcard layout/*.tcl)
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/bias.tcl < /dev/null > bias.magic.log 2>&1 || { tail -30 bias.magic.log; exit 1; }
	test -s build/layout/bias.mag && test -s build/layout/bias.lef

# Write the biquad's netlist
biquad-views: build/cells/biquad.spice

build/cells/biquad.spice: build/cells/cdta.spice build/cells/bias.spice $(CHIP) $(LIB)
	$(TCLSH) bin/distil-gm biquad $(CHIP)

# Draw the biquad's layout
.PHONY: biquad-layout
biquad-layout: build/layout/biquad.mag

build/layout/biquad.mag: build/cells/biquad.spice build/layout/cdta.mag build/layout/bias.mag layout/biquad.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/biquad.tcl < /dev/null > biquad.magic.log 2>&1 || { tail -30 biquad.magic.log; exit 1; }
	test -s build/layout/biquad.mag && test -s build/layout/biquad.lef

# Run the biquad's ac testbench over every code of the trim
# ac sweeps every one of the 32 codes here, outside the sign-off, and the table holds
# the best code at each corner against the prediction. The prediction is made for
# the extracted layout, so the run takes the extraction that the last signoff run
# left; CODES_NETLIST=build/cells/biquad.spice runs the schematic, where the best
# codes lie about two below.
CODES_NETLIST ?= build/signoff/biquad/netlists/biquad.spice

.PHONY: biquad-codes biquad-codes-report
biquad-codes: biquad-views
	@test -s $(CODES_NETLIST) || { echo "biquad-codes: $(CODES_NETLIST) is missing; run signoff run signoff/biquad.toml first"; exit 1; }
	printf '%s\n' $(CORNERS) | xargs -P $(JOBS) -I {} sh -c \
	    '$(TCLSH) benches/biquad_ac.tcl --corner {} --codes all --netlist $(CODES_NETLIST) --dir build/bench/biquad_ac_all/{} > /dev/null && echo "ac, every code, {}: done"'
	$(TCLSH) benches/biquad_codes.tcl

biquad-codes-report:
	$(TCLSH) benches/biquad_codes.tcl

# Print the bias prediction at every code and corner
predict: bias-views
	$(TCLSH) bin/distil-gm predict $(CHIP)

# Run the cell testbench at every corner
bench: build/cells/cdta.spice
	for c in $(CORNERS); do $(TCLSH) benches/cell.tcl --corner $$c || exit 1; done

# Copy the committed views from build/
# The sign-off's rebuilt check fails while these copies differ from build/.
update-views: views
	cp build/cells/cdta.spice cells/cdta.spice
	cp build/xschem/cdta.sch build/xschem/cdta.sym xschem/
	cp build/cells/bias.spice cells/bias.spice
	cp build/cells/biquad.spice cells/biquad.spice
	cp build/xschem/bias.sch build/xschem/bias.sym xschem/

# Run the tests
test:
	$(TCLSH) tests/all.tcl

# Sign off each design
signoff:
	for cfg in signoff/*.toml; do case $$cfg in *.limits.toml) continue;; esac; signoff run $$cfg || exit 1; done

# Remove the build
clean:
	rm -rf build

# List the targets
help:
	@echo "make all           build tables, sizing, views, layout and the core's views (the default)"
	@echo "make tables        tabulate the devices at every corner"
	@echo "make size          size the chip CHIP=$(CHIP)"
	@echo "make views         write the netlist, schematic, symbol and device list"
	@echo "make layout        draw the cell in Magic and write GDS and LEF"
	@echo "make bench         run the cell testbench at every corner"
	@echo "make update-views  copy the generated views into cells/ and xschem/"
	@echo "make test          run the tests"
	@echo "make signoff       sign off each design with a signoff/*.toml"
	@echo "make clean         remove build/"
	@echo "make core-views    write the filter core's netlist and schematic"
	@echo "make core          run ac and tune at every corner and powerup on the core"
	@echo "make core-mc       run 40 mismatch samples of the core at tt"
	@echo "make core-report   print the core's results table"
	@echo "make bias-views    size the bias generator and write its views"
	@echo "make bias-layout   draw the bias generator in Magic and write GDS and LEF"
	@echo "make biquad-layout draw the biquad with its cells and capacitors and write GDS and LEF"
	@echo "make predict       print IB1 and IB2 at every code and corner"
	@echo "make biquad-codes  run the biquad's ac bench over all 32 codes at every corner, with the prediction table"
	@echo "make help          list the targets"

# Run the filter core on its schematic
CORE_POWERUP := tt ss ff tt_cold tt_hot

core-views: build/cells/core.spice

build/cells/core.spice: build/cells/cdta.spice $(CHIP) $(LIB)
	$(TCLSH) bin/distil-gm core $(CHIP)

# Run ac and tune at every corner, powerup at five, and the xm return check at tt
core: core-views
	@for c in $(CORNERS); do echo "== ac $$c"; $(TCLSH) benches/ac.tcl --corner $$c || exit 1; done
	@for c in $(CORNERS); do echo "== tune $$c"; $(TCLSH) benches/tune.tcl --corner $$c || exit 1; done
	@for c in $(CORE_POWERUP); do echo "== powerup $$c"; $(TCLSH) benches/powerup.tcl --corner $$c || exit 1; done
	$(TCLSH) bin/distil-gm core $(CHIP) -xm2 vref -dir build/core_xm2_vref
	@echo "== ac tt, CDTA2 xm on vref"
	@$(TCLSH) benches/ac.tcl --corner tt --netlist build/core_xm2_vref/cells/core.spice --dir build/bench/ac_xm2_vref/tt

# Run 40 mismatch samples at tt
core-mc: core-views
	$(TCLSH) benches/mc.tcl --samples 40 --corner tt

# Print the results table of the core
core-report:
	$(TCLSH) benches/core_summary.tcl
