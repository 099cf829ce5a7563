PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/ratlaf.toml

.PHONY: all gmid headers response test check signoff cases trim-tables headroom crossings clean layout layout-png records datasheet yield

# main job: the filter at typical, trimmed, its response printed and plotted
all: gmid headers response layout

gmid:
	$(PYTHON) -m ratlaf.gmid --out build/gmid

headers:
	$(PYTHON) -m ratlaf.corners build/headers

response: headers
	$(PYTHON) -m ratlaf.response --corner tt --out build/response

test:
	$(PYTHON) -m pytest -q

check: test signoff

# every configuration: the filter (kind models) and the drawn core (kind analog)
signoff: layout
	mkdir -p build/signoff
	echo "signoff run of $$(git rev-parse --short HEAD 2>/dev/null || echo 'an unversioned tree') on $$(date -u +%Y-%m-%d)" > build/signoff/ratlaf.run
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/dvcccta.toml

cases:
	PYTHONPATH=. $(PYTHON) tests/cases/make_trim_cases.py

# the trim bench's tables at the corners and the 27 C trims with 40 samples each and at the crossings: the
# extremes copied into tests/cases/trim/, the figures behind the trim's windows printed; outside CI, about
# twenty minutes on two cores
trim-tables: layout
	PYTHONPATH=. $(PYTHON) tests/cases/collect_trim_tables.py --simulate

clean:
	rm -rf build

# headroom windows at ss_cold from the gm/ID tables, written into doc/
headroom: gmid
	$(PYTHON) -m ratlaf.headroom --gmid build/gmid --out doc/headroom_windows.rst

# each block's shortest bench once at the crossings of the specification's ranges, outside CI
CROSSINGS = ss_hot_low ff_hot_low ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES = rx dac vcmbuf tune trim

crossings:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	    > build/crossings/$$bench.$$corner.log 2>&1 || { tail -n 20 build/crossings/$$bench.$$corner.log; exit 1; }; \
	done; done
	grep -h "^[a-z]* [a-z_]*: " build/crossings/*.log

# the drawn DVCCCTA core, and the picture of it in doc/
layout:
	$(PYTHON) layout/dvcccta.py build/layout/dvcccta_core.gds

layout-png: layout
	$(PYTHON) layout/plot.py build/layout/dvcccta_core.gds doc/dvcccta_layout.png

# the model's long records (THD against level, cutoff against temperature, peaking yield and I/Q image
# rejection at ss_cold), outside CI, from the last 'make signoff' run
records:
	$(PYTHON) -m ratlaf.records --run build/signoff/ratlaf/spec --out build/records --jobs 6

# the datasheet's curves in doc/, from that run and the records
datasheet:
	$(PYTHON) doc/plots.py --run build/signoff/ratlaf/spec --records build/records --stamp build/signoff/ratlaf.run --out doc
	$(PYTHON) doc/characteristics.py --values build/signoff/ratlaf/spec/values.csv --stamp build/signoff/ratlaf.run --out doc/ds_characteristics.rst

# the thd bench over 20 fixed-seed mismatch samples at tt and ff_hot, outside CI; the share and spread go
# into doc/thd_yield.rst, which doc/linearity.rst includes
YIELD_CORNERS = tt ff_hot

yield: layout
	mkdir -p build/yield
	echo "signoff sim of $$(git rev-parse --short HEAD 2>/dev/null || echo 'an unversioned tree') on $$(date -u +%Y-%m-%d)" > build/yield/run
	for corner in $(YIELD_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) thd --corner $$corner --samples 20 --out build/yield/$$corner \
	    > build/yield/$$corner.log 2>&1 || { tail -n 20 build/yield/$$corner.log; exit 1; }; \
	done
	$(PYTHON) -m ratlaf.yields --runs build/yield --corners $(YIELD_CORNERS) --stamp build/yield/run --out doc/thd_yield.rst
