# belfry-synth: the main job and the tests.
#   make          the closed transistor loop at tt through signoff, then the table of results
#   make test     RTL bench, unit tests, the whole sign-off run, and the pending list (CI calls this)
#   make signoff  the whole sign-off run alone
SHELL   := /bin/bash
CONFIG  := signoff/belfry.toml
export TMPDIR := /tmp

.PHONY: all loop table test test-rtl test-unit signoff plots

all: loop table

# the loop bench's minutes in $(CONFIG) stop the decks before their end in CI (signoff/pending,
# loop_cost); the main job runs the deck from a copy with that stop at 200 min, so that it reaches
# its end, also beside other work
MAIN    := build/belfry_main.toml

loop:
	mkdir -p build
	awk '/^name = "loop"/ {l = 1} l && /^minutes =/ {print "minutes = 200"; l = 0; next} {print}' \
	  $(CONFIG) > $(MAIN)
	grep -q '^minutes = 200$$' $(MAIN)
	python3 benches/follow.py build/signoff/belfry_main.sim.loop -- \
	  signoff sim $(MAIN) loop --corner tt | tee build/loop_tt.txt

table:
	python3 doc/results.py build/signoff

test:
	bash tests/run_all.sh

test-rtl:
	bash tests/rtl/run.sh

test-unit:
	python3 -m unittest discover -s tests/unit

signoff:
	signoff run $(CONFIG)

plots:
	python3 doc/plots/plot_dco.py
	python3 doc/plots/plot_dtc.py
	python3 doc/plots/plot_lock.py
	python3 doc/plots/plot_model_pn.py build/signoff/belfry/spec/model/ss/pn_by_source.csv
	python3 doc/plots/plot_model_hop.py
