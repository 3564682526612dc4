# make demo: set up, build, and run the main job on the default net (tests/cases/tree.spef).
# make check: set up, build, and run every test (ends with "N passed, N failed"); a test whose
# input (kit, ngspice, sta, yosys, the specification) is missing fails naming it.
# Workers for ngspice/sta pools: nproc/2 unless WORKERS is given.
WORKERS ?= $(shell n=$$(nproc); echo $$(( n / 2 > 0 ? n / 2 : 1 )))
export WOVEL_WORKERS := $(WORKERS)
APT_PACKAGES := tcl tcl-dev libeigen3-dev tcllib g++ make time zlib1g-dev patch

.PHONY: all setup ext demo check signoff bench clean cases liberty unmet
all: ext

# Debian packages the build and tests use; ngspice 45 and OpenSTA's sta come with the machine.
setup:
	@missing=""; for p in $(APT_PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	  echo "installing:$$missing"; \
	  SUDO=$$( [ "$$(id -u)" = 0 ] || echo sudo ); \
	  $$SUDO apt-get update -qq && DEBIAN_FRONTEND=noninteractive $$SUDO apt-get install -y -qq --no-install-recommends $$missing; \
	fi
	@command -v tclsh >/dev/null || { echo "missing on PATH: tclsh"; exit 1; }
	@for t in ngspice sta yosys; do command -v $$t >/dev/null || echo "missing on PATH: $$t (every test and run that needs it fails naming it)"; done

ext: setup
	$(MAKE) -C ext -j2

demo: ext
	bin/wovel reduce tests/cases/tree.spef -out out/tree_reduced.sp -report out/tree_report.json

# TESTS: test files to run (names without .test; default all).
check: ext
	tclsh tests/all.tcl $(TESTS)

# The whole sign-off on the test nets behind every driver arc (-grid all: 3,900 ngspice decks),
# reports in out/spine-report.md, out/rlc.md and out/drivers.md, the gates not met in
# out/unmet/signoff.rows (reports/unmet/ holds the committed copy UNMET.md is made from). A
# rerun reuses finished decks.
signoff: ext
	bin/wovel signoff -grid all -workers $(WORKERS) -rundir runs/signoff -report out/spine-report.md \
	    -rlc_report out/rlc.md -drivers_report out/drivers.md -unmet out/unmet

# The written driver libraries (issue 8): the nine cells of each library on the full 9 x 9 grid,
# out/wovel_hd.lib and out/wovel_hdll.lib, with JSON reports beside them; then every check of
# issue 8 on them (out/liberty.md; reports/liberty.md is a copy), the cells left out in
# out/unmet/liberty.rows (reports/unmet/liberty.rows is a copy). A rerun reuses finished decks.
liberty: ext
	bin/wovel characterize -lib hd -workers $(WORKERS) -out out/wovel_hd.lib -report out/wovel_hd.json
	bin/wovel characterize -lib hdll -workers $(WORKERS) -out out/wovel_hdll.lib -report out/wovel_hdll.json
	bin/wovel libcheck -hd out/wovel_hd.lib -hdll out/wovel_hdll.lib -workers $(WORKERS) -rundir runs/libcheck -report out/liberty.md \
	    -unmet out/unmet

# Performance bench: large generated nets (SPEF in runs/bench), wovel reduce against OpenSTA arnoldi,
# wall time and peak memory one process at a time; table in reports/bench.md. Options of
# bench/run.tcl through BENCH_ARGS, e.g. make bench BENCH_ARGS="-sizes '1e4 1e5'".
bench: ext
	TCLLIBPATH="$(CURDIR)/tcl $(CURDIR)/ext" tclsh bench/run.tcl -workdir runs/bench -report reports/bench.md $(BENCH_ARGS)

# UNMET.md from this run's rows (build/unmet: make check and make bench write them) and the
# committed ones (reports/unmet: the full runs' and the items not built).
unmet:
	bin/wovel unmet

cases:
	bin/wovel gen-nets tests/cases

clean:
	$(MAKE) -C ext clean
	rm -rf out runs build
