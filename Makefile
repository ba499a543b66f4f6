SHELL := /bin/bash
LIB ?= sky130_fd_sc_hd
CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)
POINTS ?= full
LIBRARY := build/lib/yards_$(LIB)__$(CORNER).lib
CANDIDATES := build/lib/candidates/yards_$(LIB)__$(CORNER).lib
PARTS := build/lib/$(CORNER)
PLAIN_CELLS ?= inv_1 nand2_1 buf_8 nor4b_1
PLAIN_PARTS := build/plain/lib/$(CORNER)
RELEASE ?= liberty/release/yards_$(LIB)__$(CORNER).lib
RELEASE_CELLS := o311a_1 mux2i_2 fa_1 ebufn_4 nor4b_1 buf_8 inv_1 nand2_1
SHIPPED ?= -config signoff/candidates.toml -plain signoff/yards_plain.toml -report build/qa/shipped.txt
DEFECT ?= -cell mux2i_2 -open Y -ohms '1k 3k 10k 30k' -vdd sweep -mc 100 -seed 11 \
	-report reports/defect_mux2i_2_Y_$(CORNER).txt
FINDINGS ?= build/qa/findings.txt
# CI's part of the defect screen: A0 to Y, both edges, 40 instances, no refinement; 30 kOhm must
# be decided caught and the control decided not caught
DEFECT_CI := -cell mux2i_2 -open Y -ohms '1k 3k 10k 30k' -vdd sweep -mc 40 -seed 11 -arcs A0-Y-negative \
	-refine 0 -require '30k caught control {not caught}'

.PHONY: qa ci test unit lib left-out plain shipped readback paths map map-release paths-release disable \
	extract release-check release-signoff release-results deps study proof-sigma signoff defect peer findings clean

# flows/qa.tcl merges the library, checks its left-out groups and writes the release with its report;
# every report names the commit, so the tree must hold no change outside the files that make qa writes
qa: deps
	@test -z "$$(git status --porcelain --untracked-files=no -- . ':!reports' ':!liberty')" || \
		{ echo "make qa: commit or stash the changes first, so that every report names a clean commit"; exit 1; }
	tclsh flows/qa.tcl -jobs $(JOBS)
	$(MAKE) plain PLAIN_CELLS="$(RELEASE_CELLS)"
	$(MAKE) shipped SHIPPED="-config signoff/candidates_release.toml -plain signoff/candidates_plain_release.toml -report reports/shipped_$(CORNER).txt"
	$(MAKE) readback disable map paths map-release paths-release release-signoff release-results
	$(MAKE) defect peer
	$(MAKE) findings FINDINGS="reports/findings_$(CORNER).txt -shipped reports/shipped_$(CORNER).txt \
		-defect reports/defect_mux2i_2_Y_$(CORNER).txt"

# the library is the header, the cell groups that write_lvf kept, and a closing brace, under a
# list of these parts with their SHA-256 that every reader of the library checks
lib:
	@test -f $(PARTS)/header.lib || { echo "no $(PARTS)/header.lib: run yards::write_lvf first"; exit 1; }
	tclsh flows/merge.tcl $(PARTS) cells $(LIBRARY)
	tclsh flows/merge.tcl $(PARTS) candidates $(CANDIDATES)

# every group that write_lvf left out needs its row in the pending list
left-out:
	tclsh flows/left_out.tcl $(PARTS)/missing.txt signoff/pending

# the sign-off's reference group on the unpruned libraries, with histograms and findings
shipped:
	tclsh flows/shipped.tcl $(SHIPPED) -corner $(CORNER)

# nominal library from the kit's own SPICE, which only signoff/yards_plain.toml reads
plain: deps
	tclsh flows/plain.tcl -jobs $(JOBS) -cells "$(PLAIN_CELLS)"
	$(MAKE) lib PARTS=$(PLAIN_PARTS) LIBRARY=build/lib/yards_plain_$(LIB)__$(CORNER).lib \
		CANDIDATES=build/lib/candidates/yards_plain_$(LIB)__$(CORNER).lib
	tclsh flows/left_out.tcl $(PLAIN_PARTS)/missing.txt signoff/pending plain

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
	$(MAKE) plain
	$(MAKE) shipped

extract:
	tclsh flows/extract.tcl -jobs $(JOBS)

# series opens screened against the Monte Carlo population; the options are defect_screen's
defect:
	tclsh flows/defect.tcl $(DEFECT) -jobs $(JOBS)

# what a library engineer must act on, read from the records and reports above; simulates nothing
findings:
	tclsh flows/findings.tcl $(FINDINGS) -corner $(CORNER)

# the scikit-learn peer on the datasets that the defect screen has just written
peer:
	YARDS_DEFECT_DIR=build/defect/mux2i_2/Y python3 -m pytest -q -p no:cacheprovider tests/peer

# the committed release library: digest of its inputs and the second method on its sigma
release-check:
	tclsh flows/release_check.tcl -library $(RELEASE) -report reports/release_$(CORNER).txt -jobs $(JOBS)

release-signoff:
	tclsh flows/parts.tcl $(RELEASE)
	signoff run signoff/release_$(CORNER).toml

# the release report's results: the sign-off verdict, the kit median and the second-method ratios
release-results:
	tclsh flows/release_results.tcl -report reports/release_$(CORNER).txt \
		-signoff build/signoff/release_$(CORNER)/report.json -records build/char/$(CORNER)

unit:
	JOBS=$(JOBS) tclsh tests/all.tcl

# each part is timed, so that CI's log gives the budget of every part
test: deps
	@echo "== part: unit tests"; time $(MAKE) --no-print-directory unit
	@echo "== part: CI sample, library, read-back, mapping, timed paths, plain library, shipped comparison"; time $(MAKE) --no-print-directory ci
	@echo "== part: defect screen of mux2i_2, open on Y, A0 to Y, its peer, and the findings"; time $(MAKE) --no-print-directory defect peer findings DEFECT="$(DEFECT_CI)"
	@echo "== part: sign-off"; time $(MAKE) --no-print-directory signoff
	@echo "== part: release library, extraction of its cells, digest, sigma, sign-off, mapping, timed paths"; time $(MAKE) --no-print-directory extract release-check release-signoff map-release paths-release

signoff:
	tclsh flows/parts.tcl $(LIBRARY) build/lib/yards_plain_$(LIB)__$(CORNER).lib
	signoff run signoff/yards.toml
	signoff run signoff/yards_plain.toml

study:
	tclsh flows/study.tcl -jobs $(JOBS)

proof-sigma:
	tclsh flows/proof_sigma.tcl -jobs $(JOBS) -points $(POINTS)

deps:
	bash .ci/deps.sh

clean:
	rm -rf build
