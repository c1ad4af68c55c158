# distil-gm: `make` builds tables, sizes the reference chip and writes every view and
# layout into build/; `make test` runs the tcltest suites; `make signoff` runs the
# machine's sign-off on each design that exists.
SHELL   := /bin/bash
TCLSH   ?= tclsh
MAGIC   ?= magic
CHIP    ?= chips/ref.tcl
JOBS    ?= $(shell nproc)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DESIGNS := cdta

.PHONY: all tables size views layout test signoff clean update-views

all: tables size views layout

tables: build/tables/done

build/tables/done: lib/distil/tables.tcl lib/distil/corners.tcl signoff/cdta.limits.toml
	$(TCLSH) bin/distil-gm tables -jobs $(JOBS)
	touch $@

size: tables
	$(TCLSH) bin/distil-gm size $(CHIP)

views: tables
	$(TCLSH) bin/distil-gm views $(CHIP)

# Magic draws the cell with the kit's device generators from the sized parameters.
layout: views
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/cdta.tcl < /dev/null > cdta.magic.log 2>&1 || { tail -30 cdta.magic.log; exit 1; }
	test -s build/layout/cdta.mag

# Copy the generated views that are committed (cells/*.spice, xschem/*) from build/.
update-views: views
	cp build/cells/cdta.spice cells/cdta.spice

test:
	$(TCLSH) tests/all.tcl

signoff:
	for d in $(DESIGNS); do signoff run signoff/$$d.toml || exit 1; done

clean:
	rm -rf build
