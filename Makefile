# lulfilt build and sign-off

PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim layout picture build signoff unit test results crossings sweeps plots clean

all: test

# walk bench at the typical corner
sim:
	signoff sim signoff/lulfilt.toml walk --corner tt

# every drawn cell, the macro's GDS and its LEF into build/layout, each block
# in a Magic session of its own
LAYOUT_SCRIPTS := lulfilt_integrator lulfilt_bias lulfilt_vgbias lulfilt_buffer lulfilt_average lulfilt
layout:
	mkdir -p build/layout
	rm -f build/layout/*.gds build/layout/*.lef
	cd build/layout && for script in $(LAYOUT_SCRIPTS); do \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/$$script.tcl < /dev/null || exit 1; \
	done

# picture of the macro for the docs
picture: layout
	klayout -zz -r layout/render_layout.py

# check every configuration reads
build: layout
	@for config in $(CONFIGS); do echo "validate $$config"; signoff validate $$config || exit 1; done

# whole sign-off of every configuration, then the open items. The
# configurations run side by side, each into its own log, and the small ones
# on two cores, so that their drawn checks overlap the loop's long transients.
signoff: build
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cores=2; [ "$$name" = lulfilt ] && cores=$$(nproc); \
	  echo "signoff run $$config on $$cores cores, log in build/logs/$$name.log"; \
	  signoff run -j $$cores $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; set -- $$pids; for config in $(CONFIGS); do \
	  wait $$1 || status=1; shift; \
	  echo "signoff run $$config:"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "Open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

# measurement scripts
unit:
	tclsh tests/run.tcl

test: signoff unit

# README tables from the last whole run, as signoff wrote them
results:
	tclsh scripts/splice_table.tcl README.md build/signoff/lulfilt/spec/table.md build/signoff/lulfilt_integrator/spec/table.md build/signoff/lulfilt_macro/spec/table.md

# trim, cmfb, startup, leak, tune and range at every corner crossing
CROSSINGS := x_ss_cold_low,x_ff_hot_low,x_ff_hot_high,x_ff_cold_high
CROSSING_BENCHES := trim cmfb startup leak tune range
CROSSING_CORES ?= 2
crossings: layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  echo "crossing $$bench"; \
	  signoff sim crossings/lulfilt.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(CROSSING_CORES) --out build/crossings/$$bench || status=1; \
	done; exit $$status

# model sweeps over code, vtune, temperature and amplitude, from the tt fit of the model bench
sweeps: layout
	signoff sim signoff/lulfilt.toml model --corner tt -j 1 --out build/sweeps/model
	tclsh scripts/sweeps.tcl build/sweeps/model/spec/model/tt/model_27.f doc/sweeps

# datasheet plots from transistor runs at tt and the model sweeps
plots: layout
	signoff sim signoff/lulfilt.toml trim --corner tt --samples 0 -j 1 --out build/plots/trim
	signoff sim signoff/lulfilt.toml cmfb --corner tt -j 1 --out build/plots/cmfb
	signoff sim datasheet/lulfilt.toml tuning --corner tt --at temp=0,27,70 -j 3 --out build/plots/tuning
	tclsh scripts/plots.tcl --trim build/plots/trim/spec/trim/tt --cmfb build/plots/cmfb/spec/cmfb/tt \
	  --tuning build/plots/tuning/spec/tuning/tt_temp_0.0 --tuning build/plots/tuning/spec/tuning/tt_temp_27.0 \
	  --tuning build/plots/tuning/spec/tuning/tt_temp_70.0 \
	  --f0-model doc/sweeps/f0_vtune_model.csv --thd-model doc/sweeps/thd_amplitude_model.csv

clean:
	rm -rf build
