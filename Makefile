PYTHON_SYSTEM ?= /usr/bin/python3
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
VENV := build/venv
PY := $(VENV)/bin/python
RUN := PATH=$(abspath $(VENV))/bin:$$PATH
CORNER ?= tt_1v80_27C
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv unit gds model plots signoff test sim pending records crossings model-records datasheet clean

all: test

$(PY): requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $(PY)

venv: $(PY)

unit: venv model
	$(PY) -m pytest -q tests

# the drawn input core, from its script
gds: build/gds/csa_core.gds

build/gds/csa_core.gds: layout/csa_core.py
	@mkdir -p build/gds
	$(PYTHON_KLAYOUT) layout/csa_core.py $@

# the verilog-a model, compiled from source
model: build/model/channel.osdi

build/model/channel.osdi: model/channel.va
	@mkdir -p build/model
	openvaf model/channel.va -o $@

# committed picture of the drawn core, made from the same script
plots: doc/csa_core_layout.png

doc/csa_core_layout.png: layout/csa_core.py
	@mkdir -p build/plots
	$(PYTHON_KLAYOUT) layout/csa_core.py build/plots/csa_core.gds --png $@

# every configuration, whole; signoff exits 1 on a failure that is not pending
signoff: venv gds model
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(RUN) signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: unit signoff pending

# a first look at the channel: function, gain, inl and peaking at one corner, and a picture of
# shaper_out and out at 10 and 100 fc
sim: venv gds
	@$(RUN) signoff sim signoff/baofe.toml channel pulse --corner $(CORNER) --samples 0 --out build/sim -j 2 \
	  > build/sim.log; status=$$?; grep -E '^(channel|pulse) |^row (function|gain|inl|peaking)' build/sim.log; exit $$status
	$(RUN) python3 -m measure.view build/sim $(CORNER) build/sim/channel_$(CORNER).png

clean:
	rm -rf build

# recorded design runs, outside CI: cpu time of one charge (extracted core and schematic), idle current
# of each block, headroom at every crossing of supply and temperature at tt, ss and ff,
# noise shares by budget group at tt and ss_1v62_85C, arming trip points over mismatch and at the
# fast, hot, low-supply crossing, and the cfd offset run
records: venv gds
	$(RUN) signoff sim runs/runs.toml charge_time --corner ss_1v62_m20C --out build/records/charge_time | tail -n 1
	@grep "Total analysis time" build/records/charge_time/spec/charge_time/ss_1v62_m20C/run.log
	$(RUN) signoff sim runs/runs.toml charge_time --corner ss_1v62_m20C --schematic --out build/records/charge_time_schematic | tail -n 1
	@grep "Total analysis time" build/records/charge_time_schematic/spec/charge_time/ss_1v62_m20C/run.log
	$(RUN) signoff sim runs/runs.toml block_current --corner tt_1v80_27C --out build/records/block_current | grep -v '^Not a sign-off'
	@rm -rf build/records/headroom_*
	@for corner in tt_1v80_27C ss_1v62_85C ff_1v98_m20C; do \
	  $(RUN) signoff sim runs/runs.toml headroom --corner $$corner --at vdd=1.62,1.98 --at temp=-20,85 --schematic \
	    --out build/records/headroom_$$corner -j 4 > build/records/headroom_$$corner.log || exit 1; \
	done
	@for log in build/records/headroom_*/spec/headroom/*/run.log; do \
	  awk -v run=$$(basename $$(dirname $$log)) '/_(rest|pulse)_v = / { \
	    kind = ($$1 ~ /_rest_v$$/) ? "rest" : "pulse"; \
	    if (!(kind in least) || $$3 < least[kind]) { least[kind] = $$3; device[kind] = $$1 } } \
	    /^out_mirror_(rest|pulse)_v = / { mirror = mirror " " $$1 " " $$3 } \
	    END { printf "%s: least %s %s, least %s %s,%s\n", run, device["rest"], least["rest"], device["pulse"], least["pulse"], mirror }' $$log; \
	done
	@for corner in tt_1v80_27C ss_1v62_85C; do \
	  $(RUN) signoff sim runs/runs.toml noise_shares --corner $$corner --out build/records/noise_shares_$$corner | head -n 1 \
	    && cat build/records/noise_shares_$$corner/spec/noise_shares/$$corner/post.log || exit 1; \
	done
	$(RUN) signoff sim runs/runs.toml arming_trip --schematic --samples 16 --corner tt_1v80_27C --out build/records/arming_trip | grep -v '^Not a sign-off'
	$(RUN) signoff sim runs/runs.toml arming_trip --schematic --corner ff_1v98_m20C --at vdd=1.62 --at temp=85 --out build/records/arming_trip_hot | grep -v '^Not a sign-off'
	$(RUN) signoff sim runs/runs.toml cfd_offset --schematic --corner tt_1v80_27C --out build/records/cfd_offset | grep -v '^Not a sign-off'

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_1v62_m20C ss_1v98_m20C ss_1v98_85C ff_1v62_m20C ff_1v62_85C ff_1v98_85C \
  tt_1v62_m20C tt_1v62_85C tt_1v98_m20C tt_1v98_85C \
  ss_lowrc_1v62_m20C ss_lowrc_1v62_85C ff_highrc_1v98_m20C ff_highrc_1v98_85C

crossings: venv gds
	@for corner in $(CROSSINGS); do \
	  $(RUN) signoff sim runs/crossings.toml channel pulse noise csa_loop shaper_loop pole_cv --corner $$corner \
	    --out build/crossings/$$corner -j 4 | grep -v '^Not a sign-off'; \
	done

# records that run through the model, outside CI: the model bench fits the parameters at each
# corner, then the model sweeps charge in 1 fC steps, the strip from 5 to 40 pF and the spectrum
MODEL_CORNERS := tt_1v80_27C ss_1v62_85C

model-records: venv gds model
	@set -e; mkdir -p build/records; for corner in $(MODEL_CORNERS); do \
	  $(RUN) signoff sim signoff/baofe.toml model --corner $$corner --out build/records/model_$$corner > build/records/model_$$corner.log; \
	  head -n 1 build/records/model_$$corner.log; \
	  $(RUN) python3 -m measure.records build/records/model_$$corner/spec/model/$$corner/model_parameters.txt \
	    build/records/model_$$corner/records $$corner; \
	done

# plots and results tables of the datasheet and README, from the last signoff run and the model's
# records; RUN_NAME names that run in the tables
datasheet: venv plots
	@test -n "$(RUN_NAME)" || { echo "make datasheet RUN_NAME='the signoff run' RECORDS_RUN='the model-records run'"; exit 1; }
	@test -n "$(RECORDS_RUN)" || { echo "make datasheet RUN_NAME='the signoff run' RECORDS_RUN='the model-records run'"; exit 1; }
	$(RUN) python3 doc/datasheet.py --run "$(RUN_NAME)" --records-run "$(RECORDS_RUN)"
