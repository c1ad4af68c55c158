# distil-gm: `make` builds tables, sizes the reference chip and writes every view and
# layout into build/; `make test` runs the tcltest suites; `make signoff` runs the
# machine's sign-off on each design that has a configuration.
SHELL   := /bin/bash
TCLSH   ?= tclsh
MAGIC   ?= magic
CHIP    ?= chips/ref.tcl
JOBS    ?= $(shell nproc)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LIB     := $(wildcard lib/distil/*.tcl)
CORNERS := tt ss ff sf fs tt_cold tt_hot

.PHONY: all tables size views layout bench test signoff clean update-views

all: tables size views layout

tables: build/tables/done
size: build/size/cdta.dict
views: build/cells/cdta.spice
layout: build/layout/cdta.mag

build/tables/done: lib/distil/tables.tcl lib/distil/corners.tcl signoff/cdta.limits.toml
	$(TCLSH) bin/distil-gm tables -jobs $(JOBS)
	touch $@

build/size/cdta.dict: build/tables/done $(CHIP) $(LIB)
	set -o pipefail; $(TCLSH) bin/distil-gm size $(CHIP) | tee build/size.txt

build/cells/cdta.spice: build/size/cdta.dict
	$(TCLSH) bin/distil-gm views $(CHIP)

# Magic draws the cell with the kit's device generators from the sized device list.
build/layout/cdta.mag: build/cells/cdta.spice $(wildcard layout/*.tcl)
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/cdta.tcl < /dev/null > cdta.magic.log 2>&1 || { tail -30 cdta.magic.log; exit 1; }
	test -s build/layout/cdta.mag && test -s build/layout/cdta.lef

# The cell bench on the schematic at every corner, outside the sign-off.
bench: build/cells/cdta.spice
	for c in $(CORNERS); do $(TCLSH) benches/cell.tcl --corner $$c || exit 1; done

# Copy the generated views that are committed from build/ (signoff's rebuilt check
# holds them equal).
update-views: views
	cp build/cells/cdta.spice cells/cdta.spice
	cp build/xschem/cdta.sch build/xschem/cdta.sym xschem/

test:
	$(TCLSH) tests/all.tcl

signoff:
	for cfg in signoff/*.toml; do case $$cfg in *.limits.toml) continue;; esac; signoff run $$cfg || exit 1; done

clean:
	rm -rf build
