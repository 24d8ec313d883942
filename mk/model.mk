# model bench and the typical fit of the logic bench
.PHONY: model-fit-tt logic-bench

MODEL_RUN := build/signoff/tileclock.sim.model/spec/model/tt

# fits the model at the typical corner and commits it as the logic bench's input
model-fit-tt: netlists
	signoff sim signoff/tileclock.toml model --corner tt -j 1
	$(PYTHON) benches/logic/write_fit.py $(MODEL_RUN)/model_fit.json tests/cases/model_fit_tt.json

logic-bench:
	signoff sim signoff/tileclock.toml logic
