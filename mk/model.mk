# model bench and the corner fits of the logic bench
.PHONY: model-fit-tt model-fit-ss model-fit-ff model-budget-tt model-budget-ss model-budget-ff logic-bench model-noise-1ms figure-phase-noise

MODEL_RUN := build/signoff/tileclock.sim.model/spec/model

# fits the model at one corner for the logic bench; a missed row does not stop it, a missing fit does
model-fit-tt model-fit-ss model-fit-ff: model-fit-%: netlists
	-signoff sim signoff/tileclock.toml model --corner $* -j 1
	$(PYTHON) benches/logic/write_fit.py $* $(MODEL_RUN)/$*/model_fit.json tests/cases/model_fit_$*.json

# the noise budget at one corner for the logic bench's noise cases, from the same model bench run
model-budget-tt model-budget-ss model-budget-ff: model-budget-%: netlists
	-signoff sim signoff/tileclock.toml model --corner $* -j 1
	$(PYTHON) benches/logic/write_budget.py $* $(MODEL_RUN)/$*/noise_budget.json tests/cases/noise_budget_$*.json

logic-bench:
	signoff sim signoff/tileclock.toml logic

# DR1: a millisecond of tracking at 7.0 GHz with the tt noise budget injected must end without lol; it reads the
# fit and the budget of the last tt model bench run
model-noise-1ms:
	$(PYTHON) benches/model/noise_long.py $(MODEL_RUN)/tt build/model_noise_1ms

# phase noise by source at 7.0 GHz from the last tt model bench run's noise budget
figure-phase-noise:
	$(PYTHON) plots/phase_noise.py $(MODEL_RUN)/tt/noise_budget.json --label "model bench, tt" --out doc/figures/phase_noise.png
