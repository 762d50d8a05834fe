# belfry-synth: the main job and the tests.
#   make                 the loop bench at tt through signoff (its two runs), then the table of results
#   make test            unit tests, the quad's layout, the sign-off runs (the RTL bench and reset test in belfry's), and the pending list (CI calls this)
#   make signoff         the whole sign-off runs alone, the drawn quad's and belfry's
#   make loop-full CORNER=tt|ss|ff   the whole transistor deck at one corner (about 2.5 h; outside CI)
#   make crossings       each block's shortest bench at the crossing corners (outside CI)
#   make quad-layout     the quad's GDS from the kit's PCells and its extracted netlist (build/quad)
#   make flow            the logic's layout (ORFS on ihp-sg13g2), DRC, LVS, timing and power (build/flow)
SHELL   := /bin/bash
CONFIG  := signoff/belfry.toml
CORNER  ?= tt
PYTHON_EXE ?= python3
export TMPDIR := /tmp

.PHONY: all loop loop-full crossings flow table test test-rtl test-unit signoff plots quad-layout

all: loop table

loop: quad-layout
	mkdir -p build
	python3 benches/follow.py build/signoff/belfry.sim.loop -- \
	  signoff sim $(CONFIG) loop --corner tt | tee build/loop_tt.txt

loop-full: quad-layout
	mkdir -p build
	python3 benches/follow.py build/signoff/belfry.sim.loop_full -- \
	  signoff sim $(CONFIG) loop_full --corner $(CORNER) | tee build/loop_full_$(CORNER).txt

crossings:
	bash crossings/run.sh

flow:
	mkdir -p build
	set -o pipefail; bash flow/run.sh | tee build/flow.txt

table:
	python3 doc/results.py build/signoff

test:
	bash tests/run_all.sh

test-rtl:
	bash tests/rtl/run.sh

test-unit:
	python3 -m unittest discover -s tests/unit

signoff: quad-layout
	signoff run signoff/quad.toml
	signoff run $(CONFIG)

quad-layout: build/quad/quad_extracted.spice

build/quad/quad.gds: layout/quad.py
	mkdir -p build/quad
	$(PYTHON_EXE) layout/quad.py $@

# Magic's extraction as signoff runs it, then its fingers merged into the schematic's devices
build/quad/quad_extracted.spice: build/quad/quad.gds analog/quad.sp layout/quad_netlist.py
	signoff extract signoff/quad.toml -D extracted= quad
	python3 layout/quad_netlist.py build/extracted/quad.spice analog/quad.sp $@

plots: quad-layout
	python3 doc/plots/plot_dco.py
	python3 doc/plots/plot_dtc.py
	python3 doc/plots/plot_lock.py
	python3 doc/plots/plot_model_pn.py build/signoff/belfry/spec/model/ss/pn_by_source.csv
	python3 doc/plots/plot_model_hop.py
	python3 doc/plots/plot_quad_layout.py
