PYTHON_SYSTEM ?= /usr/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
RUN := PATH=$(abspath $(VENV))/bin:$$PATH
CORNER ?= tt_1v80_27C
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv unit signoff test sim pending records clean

all: test

$(PY): requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $(PY)

venv: $(PY)

unit: venv
	$(PY) -m pytest -q tests

# every configuration, whole; signoff exits 1 on a failure that is not pending
signoff: venv
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(RUN) signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: unit signoff pending

sim: venv
	$(RUN) signoff sim signoff/baofe.toml channel --corner $(CORNER)

clean:
	rm -rf build

# recorded design runs, outside CI: cpu time of one charge, csa headroom, noise shares
records: venv
	$(RUN) signoff sim runs/runs.toml charge_time --corner ss_1v62_m20C | head -n 1
	@grep "Total analysis time" build/signoff/runs.sim.charge_time/spec/charge_time/ss_1v62_m20C/run.log
	$(RUN) signoff sim runs/runs.toml headroom --corner ss_1v62_m20C --schematic | head -n 1
	$(RUN) signoff sim runs/runs.toml headroom --corner ff_1v98_m20C --at vdd=1.62 --at temp=85 --schematic | head -n 1
	$(RUN) signoff sim runs/runs.toml noise_shares --corner tt_1v80_27C | head -n 1
	@cat build/signoff/runs.sim.noise_shares/spec/noise_shares/tt_1v80_27C/post.log
