TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIG = signoff/pistil_fuse.toml

.PHONY: all netlists layout flow sequencer-netlist sequencer-spice plot test read crossings model-records autoload-5mhz iref-range signoff clean

all: netlists layout flow sequencer-netlist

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

# the sequencer through the stock OpenROAD flow on sky130hd, about a minute on two cores
FLOW_RESULTS = build/flow/results/sky130hd/autoload_seq/base
flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: rtl/autoload_seq.sv flow/config.mk flow/constraint.sdc flow/run_flow.tcl
	$(TCLSH) flow/run_flow.tcl

# the flow's final netlist, fill and tap cells included, as one subcircuit over the kit's cell netlists
OPENROAD ?= openroad
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQUENCER_PORTS = clk rst_n read_en addr0 addr1 addr2 addr3 data0 data1 data2 data3 data4 data5 data6 data7 \
	data_valid autoload_done read_error en rd a0 a1 a2 a3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dvalid vdd vss
sequencer-netlist: build/seq/autoload_seq.spice

build/seq/autoload_seq.spice: $(FLOW_RESULTS)/6_final.odb scripts/cell_spice.tcl
	mkdir -p build/seq
	CELL_SPICE_ARGS="$(FLOW_RESULTS)/6_final.odb autoload_seq {$(KIT_CELLS)} $@ $(SEQUENCER_PORTS)" \
		$(OPENROAD) -no_init -no_splash -threads 1 -exit scripts/cell_spice.tcl > build/seq/cell_spice.log 2>&1 \
		|| { cat build/seq/cell_spice.log; exit 1; }
	test -s $@

# the netlist as transistors: an autoload start at tt and the power-down current at ff, two ngspice runs one
# after the other on one core, about 7 min
sequencer-spice: build/seq/autoload_seq.spice
	$(TCLSH) scripts/sequencer_spice.tcl $< build/seq/check

# the layout plot kept in doc/, drawn with the klayout module of the kit's Python
PYTHON_EXE ?= python3
plot: build/layout/sense_channel.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/sense_channel_layout.png 500

test: netlists
	$(TCLSH) tests/run.tcl

# typical autoload of the whole array through the sequencer's transistors, each word against the pattern
read: all
	@echo "read: the autoload bench at tt, 1.80 V, 27 C (the sequencer's autoload from reset, 16 reads at 20 MHz), one ngspice run of about 6 min on one core, on the drawn channel; the 16 words follow when it ends"
	$(SIGNOFF) sim $(CONFIG) autoload --corner tt --at vdd=1.8 --at temp=27
	@cat build/signoff/pistil_fuse.sim.autoload/spec/autoload/*/post.log

# each block's shortest bench at the crossings of the specification's ranges, and the trip search with mismatch at
# the passive crossings, outside sign-off; the trip row of the configuration picks its crossings and samples
CROSSINGS = crossings/pistil_fuse.toml
CROSSING_RUN = $(SIGNOFF) sim $(CROSSINGS) mirror loop margin access trip -j $(JOBS) --out build/crossings
JOBS ?= 4
# the commit is taken before the recipe, which ends by rewriting doc/crossings.md
CROSSING_COMMIT := $(shell git describe --always --dirty 2>/dev/null)

crossings: netlists layout
	@echo "crossings: 4 benches at 7 crossings and 40 trip samples at 3, about 70 CPU min in all"
	OMP_NUM_THREADS=1 $(CROSSING_RUN) || echo "crossings: signoff sim exited with $$?, so the page lists the runs that gave no figure"
	$(TCLSH) scripts/crossings.tcl build/crossings $(CROSSINGS) signoff/pistil_fuse.limits.toml doc/crossings.md \
		"$(CROSSING_RUN)" "$(CROSSING_COMMIT)"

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

# sense-node noise at the trip current from ngspice's .noise, outside sign-off because its decks run with KLU;
# ss takes the high resistor and capacitor parameters, as the sign-off corner does
.PHONY: noise
NGSPICE ?= ngspice
KIT_MODELS = $(PDK_ROOT)/sky130A/libs.tech/combined
NOISE_POINTS = tt:tt:27:1.80 ss_cold:ss:-40:1.60 ss_hot:ss:125:1.60
NOISE_FIGURES = trip_fuse_ohm trip_ohm trip_cell_ua trip_sense_v sense_diff_500_mv sense_diff_5000_mv bandwidth_mhz \
	noise_band_uv noise_cell_na noise_ohm noise_loads_uv noise_trip_resistor_uv noise_fuse_uv noise_wide_uv noise_wide_ohm

noise:
	@test -d "$(KIT_MODELS)" || { echo "noise: no kit models under PDK_ROOT ($(KIT_MODELS))"; exit 1; }
	@for point in $(NOISE_POINTS); do \
		set -- $$(echo $$point | tr : ' '); \
		folder=build/noise/$$1; \
		rm -rf $$folder && mkdir -p $$folder; \
		printf '.lib "%s/sky130.lib.spice" %s\n.temp %s\n.param vdd=%s\n' "$(KIT_MODELS)" $$2 $$3 $$4 > $$folder/corner.spice; \
		if [ $$2 = ss ]; then \
			printf '.include "%s/continuous/parameters_%s_high.spice"\n' "$(KIT_MODELS)" res "$(KIT_MODELS)" cap >> $$folder/corner.spice; \
		fi; \
		printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $$folder/.spiceinit; \
		echo "noise: $$2, $$4 V, $$3 C in $$folder"; \
		(cd $$folder && OMP_NUM_THREADS=1 $(NGSPICE) -b ../../../benches/noise.sp > noise.log 2>&1) || { tail -20 $$folder/noise.log; exit 1; }; \
		if grep -qi 'error' $$folder/noise.log; then grep -i 'error' $$folder/noise.log; exit 1; fi; \
		for name in $(NOISE_FIGURES); do \
			grep -E "^$$name +=" $$folder/noise.log || { echo "noise: $$folder/noise.log has no $$name"; exit 1; }; \
		done; \
	done

# the model's trip resistance over supply and temperature at each process corner, outside sign-off: the model bench
# at the five sign-off corners, then block simulations and the model's trip search at 90 points on the drawn channel
# that the bench's run extracted
MODEL_RUN = build/model-bench
RECORD_JOBS ?= 3
# the commit is taken before the recipe, which rewrites model/parameters_tt.txt
MODEL_COMMIT := $(shell git describe --always --dirty 2>/dev/null)
MODEL_CAPTION = Lines: the model, make model-records on commit $(MODEL_COMMIT), block simulations at each point, passives as at the sign-off corner of each process. Circles: the transistor trip search of the model bench in the same run.

model-records: netlists layout
	@echo "model-records: the model bench at 5 corners, then 90 points of block simulations, about 45 CPU min, $(RECORD_JOBS) runs at a time"
	OMP_NUM_THREADS=1 $(SIGNOFF) sim $(CONFIG) model -j $(RECORD_JOBS) --out $(MODEL_RUN)
	$(TCLSH) scripts/model_records.tcl bench $(MODEL_RUN) model/trip_transistors.csv
	OMP_NUM_THREADS=1 $(TCLSH) scripts/model_records.tcl $(MODEL_RUN)/spec/model/tt/cells.spice build/model-records \
		model/trip_records.csv model/parameters_tt.txt $(RECORD_JOBS)
	$(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null || apt-get install -y python3-matplotlib
	$(PLOT_PYTHON) scripts/model_trip_plot.py model/trip_records.csv model/trip_transistors.csv doc/model_trip.png \
		"$(MODEL_CAPTION)"

# the sequencer's autoload at 5 MHz as transistors, once, outside sign-off: about 30 CPU minutes at tt
autoload-5mhz: all
	$(SIGNOFF) sim records/pistil_fuse.toml autoload_5mhz --corner tt --at vdd=1.8 --at temp=27 --out build/autoload-5mhz
	@cat build/autoload-5mhz/spec/autoload_5mhz/*/post.log

# the trip search without mismatch and the access bench over the reference current, outside sign-off: tt and ss at
# both temperature ends, at the ends of the iref range and at 10 uA, then the datasheet's table from that run
IREF_RANGE = records/iref_range.toml
IREF_RUN = $(SIGNOFF) sim $(IREF_RANGE) trip access --corner tt_iref_min,tt,tt_iref_max,ss_iref_min,ss,ss_iref_max \
	--at temp=-40,125 --samples 0 -j 2 --out build/iref-range
IREF_COMMIT := $(shell git describe --always --dirty 2>/dev/null)

iref-range: netlists layout
	@echo "iref-range: 12 trip searches and 12 access runs, about 30 CPU min, two at a time"
	OMP_NUM_THREADS=1 $(IREF_RUN)
	$(TCLSH) scripts/iref_table.tcl build/iref-range doc/datasheet.md signoff/pistil_fuse.limits.toml "$(IREF_COMMIT)"

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
