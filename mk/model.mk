# model bench and the typical fit of the logic bench
.PHONY: model-fit-tt logic-bench

MODEL_RUN := build/signoff/tileclock.sim.model/spec/model/tt

# fits the model at the typical corner for the logic bench; a missed row does not stop it, a missing fit does
model-fit-tt: netlists
	-signoff sim signoff/tileclock.toml model --corner tt -j 1
	$(PYTHON) benches/logic/write_fit.py $(MODEL_RUN)/model_fit.json tests/cases/model_fit_tt.json

logic-bench:
	signoff sim signoff/tileclock.toml logic
