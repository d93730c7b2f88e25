# gridos: simulation, tests and sign-off
CONFIG := signoff/gridos.toml
BENCHES := mid tuning startup ripple power railstep devices st_dc ring_load follower_dc varactor_cv ndbb_dc pdbb_dc ls_edge
CORNERS := tt ss_cold ff_hot sf fs
BENCH ?= mid
CORNER ?= tt
PYTHON ?= python3

.PHONY: sim run test check devices cases plots help

help:
	@echo "make run                             mid-scale converter at tt, prints its frequency"
	@echo "make sim BENCH=mid CORNER=tt         one bench at one corner (benches: $(BENCHES))"
	@echo "make test                            measurement tests"
	@echo "make check                           tests, then signoff run on every configuration"
	@echo "make devices                         device study at every corner and at 0, 27 and 70 C"
	@echo "make layout                          GDS of the drawn core into build/gds (make layout-png: doc/plots/core.png)"
	@echo "make crossings                       block benches at the crossings of the ranges, outside CI"

sim: layout
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "make sim: unknown bench '$(BENCH)'; one of: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make sim: unknown corner '$(CORNER)'; one of: $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

run: layout
	signoff sim $(CONFIG) mid --corner tt

test:
	$(PYTHON) -m pytest -q tests

check: test layout
	@mkdir -p build
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/last-signoff.log; \
	  last=$$(tail -n 1 build/last-signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config ended in: $$last" >&2; status=1;; esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

devices:
	$(PYTHON) -m gridos.devices

plots:
	$(PYTHON) -m gridos.plots

cases:
	$(PYTHON) tests/cases/make_cases.py

.PHONY: layout layout-png
PYTHON_EXE ?= /opt/eda/bin/python3

layout:
	$(PYTHON_EXE) layout/core.py

layout-png: layout
	$(PYTHON_EXE) layout/plot_core.py

# block benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold ff_hot_low ff_rc_high ss_rc_low
CROSSING_BENCHES := st_dc ring_load follower_dc varactor_cv ndbb_dc pdbb_dc ls_edge mid
.PHONY: crossings
crossings:
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	    > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	  grep -h "^$$bench $$corner" build/crossings/$$bench.$$corner.log || { echo "$$bench $$corner: no figures"; status=1; }; \
	done; done; exit $$status
