TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIG = signoff/pistil_fuse.toml

.PHONY: all netlists layout plot test read crossings signoff clean

all: netlists layout

# the committed array netlists must be the ones that their generator types out
netlists: build/fuse_array.spice build/fuse_array_intact.spice
	cmp build/fuse_array.spice benches/fuse_array.spice
	cmp build/fuse_array_intact.spice benches/fuse_array_intact.spice

build/fuse_array.spice: scripts/gen_array.tcl tests/cases/pattern.txt
	mkdir -p build
	$(TCLSH) scripts/gen_array.tcl tests/cases/pattern.txt $@

build/fuse_array_intact.spice: scripts/gen_array.tcl tests/cases/pattern_intact.txt
	mkdir -p build
	$(TCLSH) scripts/gen_array.tcl tests/cases/pattern_intact.txt $@

# the drawn sense channel, written to build/layout
MAGIC ?= magic
layout: build/layout/sense_channel.gds

build/layout/sense_channel.gds: layout/sense_channel.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/sense_channel.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -s $@

# the layout plot kept in doc/, drawn with the klayout module of the kit's Python
PYTHON_EXE ?= python3
plot: build/layout/sense_channel.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/sense_channel_layout.png 500

test: netlists
	$(TCLSH) tests/run.tcl

# typical read of the whole array, each word against the pattern
read: netlists layout
	@echo "read: the array bench at tt, 1.80 V, 27 C (wake, 16 reads at 20 MHz), one ngspice run of about 4 min on one core, on the drawn channel; the 16 words follow when it ends"
	$(SIGNOFF) sim $(CONFIG) array --corner tt --at vdd=1.8 --at temp=27
	@cat build/signoff/pistil_fuse.sim.array/spec/array/*/post.log

# each block's shortest bench at the crossings of the specification's ranges, outside sign-off
CROSSINGS = crossings/pistil_fuse.toml
CROSSING_CORNERS = ss_cold_1v60,ss_cold_1v98,ff_hot_1v60,ff_rchigh_cold,ff_rchigh_hot,ss_rclow_cold,ss_rclow_hot
CROSSING_RUN = $(SIGNOFF) sim $(CROSSINGS) mirror loop margin access --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings
JOBS ?= 4

crossings: netlists
	@echo "crossings: 4 benches at 7 crossings, about 15 CPU min in all"
	$(CROSSING_RUN)
	$(TCLSH) scripts/crossings.tcl build/crossings $(CROSSINGS) signoff/pistil_fuse.limits.toml doc/crossings.md \
		"$(CROSSING_RUN)" "$$(git describe --always --dirty)"

# datasheet curves from a sign-off run folder; every caption names the run by the commit it was made on
.PHONY: datasheet-plots
RUN ?= build/signoff/pistil_fuse
RUN_NAME ?= sign-off run on commit $(COMMIT)
FIGURES ?= trip,access,mirror,loop
PLOT_PYTHON = /usr/bin/python3

datasheet-plots:
	@test -n "$(COMMIT)" || { echo "datasheet-plots: give COMMIT, the commit that $(RUN) was made on"; exit 1; }
	$(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-matplotlib >/dev/null; }
	$(PLOT_PYTHON) scripts/plot_datasheet.py $(RUN) --source "$(RUN_NAME)" --figures $(FIGURES) --out doc/datasheet

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
