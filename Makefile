# ---------------------------------------------------------------------------
# Makefile    set-up, main job and test command
# ---------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv

# nproc counts the cores that this process may run on, as --jobs does
JOBS    ?= $(shell nproc)
BIN     := $(VENV)/bin
STEP    := $(BIN)/ucpathage step

.PHONY: venv main test unit tables-ci unseen-ci stress-ci ci-sample ageing-ci stress-fault ageing-fault \
        signoff-ci cost-ci pending

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# main job on the default mission
main: venv
	$(STEP) tables-main -- $(BIN)/ucpathage tables --set main --jobs $(JOBS)
	$(STEP) stress-main -- $(BIN)/ucpathage stress --set main --harsh tests/cases/harsh_mission.toml --jobs $(JOBS)
	$(STEP) unseen-main -- $(BIN)/ucpathage unseen --set main --benchmark --jobs $(JOBS)
	$(STEP) characterise-main -- $(BIN)/ucpathage characterise --set main --jobs $(JOBS)
	$(STEP) ageing-main -- $(BIN)/ucpathage ageing --set main --jobs $(JOBS)
	$(STEP) signoff-main --mark start
	signoff run signoff/lpflow.toml
	$(STEP) signoff-main --mark stop
	$(BIN)/ucpathage report signoff/lpflow.toml --out build/reports/signoff_main.md
	$(BIN)/ucpathage low-supplies signoff/lpflow.toml --out build/reports/low_supplies_main.md
	$(BIN)/ucpathage cost --set main --steps --out build/reports/cost_main.md
	$(MAKE) --no-print-directory pending

# The device tables go first, since the solver tests read their cache, and the stress run before
# the unseen points and the characterisation, which read its aged netlists. pytest runs on one
# thread, so it shares the cores with the stress run and the unseen points rather than leave one idle.
test: tables-ci
	$(MAKE) --no-print-directory --output-sync=target -j2 unit unseen-ci
	$(MAKE) --no-print-directory ci-sample ageing-ci signoff-ci cost-ci pending

unit: venv
	$(STEP) unit -- $(BIN)/pytest -q

tables-ci: venv
	$(STEP) tables-ci -- $(BIN)/ucpathage tables --set ci --jobs $(JOBS)

unseen-ci: venv stress-ci
	$(STEP) unseen-ci -- $(BIN)/ucpathage unseen --set ci --jobs $(JOBS)

stress-ci: venv
	$(STEP) stress-ci -- $(BIN)/ucpathage stress --set ci --harsh tests/cases/harsh_mission.toml --jobs $(JOBS)

ci-sample: venv
	$(STEP) ci-sample -- $(BIN)/ucpathage characterise --set ci --jobs $(JOBS)

ageing-ci: venv
	$(STEP) ageing-ci -- $(BIN)/ucpathage ageing --set ci --jobs $(JOBS)

# the second simulation of one cell, which the planted fault field_without_vdsat must fail
stress-fault: venv
	$(BIN)/ucpathage stress --set ci --cells sky130_fd_sc_hd__lpflow_clkinvkapwr_8 --build build/fault --jobs $(JOBS)

# the harsh mission's stress and the delay-shift check of the aged falling arc of one cell, which
# the planted faults ageing_on_pmos and lambda_shrinks_cold must fail
ageing-fault: venv
	$(BIN)/ucpathage stress --set ci --cells sky130_fd_sc_hd__lpflow_clkinvkapwr_8 --corner tt_n40C_1v80 \
		--harsh tests/cases/harsh_mission.toml --jobs $(JOBS)
	$(BIN)/ucpathage ageing --set ci --corner tt_n40C_1v80_aged --cells sky130_fd_sc_hd__lpflow_clkinvkapwr_8 \
		--mission harsh --output fall --jobs $(JOBS)

signoff-ci: venv
	$(STEP) signoff-ci --mark start
	signoff run signoff/lpflow_ci.toml
	$(STEP) signoff-ci --mark stop
	$(STEP) reports-ci -- $(BIN)/ucpathage report signoff/lpflow_ci.toml --out build/reports/signoff_ci.md
	$(STEP) low-supplies-ci -- $(BIN)/ucpathage low-supplies signoff/lpflow_ci.toml \
		--out build/reports/low_supplies_ci.md

# the steps above as the test command ran them, with the corners' thread-seconds
cost-ci: venv
	$(BIN)/ucpathage cost --set ci --steps --out build/reports/cost_ci.md

pending:
	@echo "signoff/pending:"
	@cat signoff/pending
