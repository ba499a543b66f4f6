SHELL := /bin/bash
LIB ?= sky130_fd_sc_hd
CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)
POINTS ?= full
LIBRARY := build/lib/yards_$(LIB)__$(CORNER).lib
CANDIDATES := build/lib/candidates/yards_$(LIB)__$(CORNER).lib
PARTS := build/lib/$(CORNER)
RELEASE ?= liberty/release/yards_$(LIB)__$(CORNER).lib

.PHONY: qa ci test unit lib left-out readback paths map map-release paths-release disable deps study proof-sigma signoff clean

qa: deps
	tclsh flows/qa.tcl -jobs $(JOBS)
	$(MAKE) lib left-out
	$(MAKE) readback disable map paths
	signoff run signoff/yards.toml

# the library is the header, the cell groups that write_lvf kept, and a closing brace
lib:
	@test -f $(PARTS)/header.lib || { echo "no $(PARTS)/header.lib: run yards::write_lvf first"; exit 1; }
	@mkdir -p build/lib/candidates
	{ cat $(PARTS)/header.lib; cat $(PARTS)/cells/*.lib; echo "}"; } > $(LIBRARY).part
	mv $(LIBRARY).part $(LIBRARY)
	{ cat $(PARTS)/header.lib; cat $(PARTS)/candidates/*.lib; echo "}"; } > $(CANDIDATES).part
	mv $(CANDIDATES).part $(CANDIDATES)

# every group that write_lvf left out needs its row in the pending list
left-out:
	tclsh flows/left_out.tcl $(PARTS)/missing.txt signoff/pending

readback:
	tclsh flows/readback.tcl $(LIBRARY)

disable:
	tclsh flows/disable_check.tcl -jobs $(JOBS)

map:
	tclsh flows/map.tcl -lib $(LIBRARY) -out build/map

paths:
	tclsh flows/paths.tcl -lib $(LIBRARY) -netlists build/extract -out build/paths -jobs $(JOBS)

# the release library on a design that places every mission cell on a timed path
map-release:
	tclsh flows/map.tcl -lib $(RELEASE) -out build/map_release -design tests/cases/paths_release.v -top paths_release

paths-release:
	tclsh flows/paths.tcl -lib $(RELEASE) -netlists build/extract -out build/paths_release \
		-design tests/cases/paths_release.v -top paths_release -jobs $(JOBS)

ci: deps
	tclsh flows/ci.tcl -jobs $(JOBS)
	$(MAKE) lib left-out
	$(MAKE) readback map paths

unit:
	tclsh tests/all.tcl

# each part is timed, so that CI's log gives the budget of every part
test: deps
	@echo "== part: unit tests"; time $(MAKE) --no-print-directory unit
	@echo "== part: CI sample, library, read-back, mapping, timed paths"; time $(MAKE) --no-print-directory ci
	@echo "== part: sign-off"; time $(MAKE) --no-print-directory signoff

signoff:
	signoff run signoff/yards.toml

study:
	tclsh flows/study.tcl -jobs $(JOBS)

proof-sigma:
	tclsh flows/proof_sigma.tcl -jobs $(JOBS) -points $(POINTS)

deps:
	bash .ci/deps.sh

clean:
	rm -rf build
