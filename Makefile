# make demo: build and run the main job on the default net; make check: every test.
WORKERS ?= $(shell echo $$(( $$(nproc) / 2 > 0 ? $$(nproc) / 2 : 1 )))
export WOVEL_WORKERS := $(WORKERS)

.PHONY: all ext demo check clean cases
all: ext

ext:
	$(MAKE) -C ext

demo: ext
	bin/wovel reduce tests/cases/tree.spef -order 8 -out out/tree_reduced.sp -report out/tree_report.json

check: ext
	tclsh tests/all.tcl

cases:
	bin/wovel gen-nets tests/cases

clean:
	$(MAKE) -C ext clean
	rm -rf out runs build
