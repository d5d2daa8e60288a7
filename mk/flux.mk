# Poisson photon trains through the whole front end at tt, kept out of CI
# CYCLE names the cycle JSON of the model bench, for example CYCLE=build/sim/model/model.json
CYCLE ?= tests/cases/cycle_tt.json
# runs at a time, one ngspice thread each; five fit beside nothing else on 8 cores
FLUX_JOBS ?= 5

.PHONY: flux

flux: build
	$(PYTHON) flux/run_flux.py --cycle $(CYCLE) --jobs $(FLUX_JOBS)
