# ---------------------------------------------------------------------------
# Makefile    set-up, main job and test command
# ---------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
JOBS    ?= $(shell nproc)
BIN     := $(VENV)/bin

.PHONY: venv main test unit tables-ci unseen-ci stress-ci ci-sample ageing-ci stress-fault ageing-fault \
        signoff-ci pending

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# main job on the default mission
main: venv
	$(BIN)/ucpathage tables --set main --jobs $(JOBS)
	$(BIN)/ucpathage stress --set main --harsh tests/cases/harsh_mission.toml --jobs $(JOBS)
	$(BIN)/ucpathage unseen --set main --benchmark --jobs $(JOBS)
	$(BIN)/ucpathage characterise --set main --jobs $(JOBS)
	$(BIN)/ucpathage cost --set main --out build/reports/cost_main.md
	$(BIN)/ucpathage ageing --set main --jobs $(JOBS)
	signoff run signoff/lpflow.toml
	$(BIN)/ucpathage report signoff/lpflow.toml --out build/reports/signoff_main.md
	$(BIN)/ucpathage low-supplies signoff/lpflow.toml --out build/reports/low_supplies_main.md
	$(MAKE) --no-print-directory pending

# The device tables go first, since the solver tests read their cache, and the stress run before
# the unseen points and the characterisation, which read its aged netlists.
test: tables-ci unit stress-ci unseen-ci ci-sample ageing-ci signoff-ci pending

unit: venv
	$(BIN)/pytest -q

tables-ci: venv
	$(BIN)/ucpathage tables --set ci --jobs $(JOBS)

unseen-ci: venv
	$(BIN)/ucpathage unseen --set ci --jobs $(JOBS)

stress-ci: venv
	$(BIN)/ucpathage stress --set ci --harsh tests/cases/harsh_mission.toml --jobs $(JOBS)

ci-sample: venv
	$(BIN)/ucpathage characterise --set ci --jobs $(JOBS)
	$(BIN)/ucpathage cost --set ci --out build/reports/cost_ci.md

ageing-ci: venv
	$(BIN)/ucpathage ageing --set ci --jobs $(JOBS)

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
	signoff run signoff/lpflow_ci.toml
	$(BIN)/ucpathage report signoff/lpflow_ci.toml --out build/reports/signoff_ci.md
	$(BIN)/ucpathage low-supplies signoff/lpflow_ci.toml --out build/reports/low_supplies_ci.md

pending:
	@echo "signoff/pending:"
	@cat signoff/pending
