# model bench and the corner fits of the logic bench
.PHONY: model-fit-tt model-fit-ss model-fit-ff logic-bench

MODEL_RUN := build/signoff/tileclock.sim.model/spec/model

# fits the model at one corner for the logic bench; a missed row does not stop it, a missing fit does
model-fit-tt model-fit-ss model-fit-ff: model-fit-%: netlists
	-signoff sim signoff/tileclock.toml model --corner $* -j 1
	$(PYTHON) benches/logic/write_fit.py $* $(MODEL_RUN)/$*/model_fit.json tests/cases/model_fit_$*.json

logic-bench:
	signoff sim signoff/tileclock.toml logic
