# block benches once at the corner crossings, outside CI (about 25 CPU-minutes a crossing, the loop 35 more)
CROSSINGS := ss_cold ff_hot_low ff_rc_high ss_rc_low
CROSSING_BENCHES := refbuf bbpd outbuf dco dco_startup prescaler swallow divider

.PHONY: crossings $(addprefix crossings-,$(CROSSINGS)) crossings-loop crossings-setup crossings-bias crossings-table

crossings: $(addprefix crossings-,$(CROSSINGS))

$(addprefix crossings-,$(CROSSINGS)): crossings-%: netlists
	bash benches/crossings/run.sh $* $(CROSSING_BENCHES)

# the loop at the two crossings that stress it most
crossings-loop: netlists
	bash benches/crossings/run.sh ss_cold loop
	bash benches/crossings/run.sh ff_hot_low loop

# prescaler mc setup time at 8 GHz, bisection at tt, ss and ff (about 7 CPU-minutes a corner)
crossings-setup: netlists
	signoff sim benches/crossings/crossings.toml prescaler_setup --corner tt,ss,ff -j 1 --out build/crossings/setup

# DCO bias current at DC over process, temperature, supply and passives
crossings-bias: netlists
	$(PYTHON) benches/crossings/bias_dc.py

crossings-table:
	$(PYTHON) benches/crossings/summary.py
