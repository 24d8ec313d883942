* Lost-cycle 4/5 prescaler
* mc is sampled at the rising edge of pout: mc = 1 there makes the output period that starts at that edge
* 5 input cycles long. The toggle flop's master closes on poutn, one inverter ahead of pout, so mc may
* change from that edge on, and must be settled one latch delay (an estimate: 20 ps) before the next:
* an mc that the swallow counter makes from one pout edge may arrive up to 4 input cycles less that later.
.subckt prescaler vdd vss clk mc pout

* clock split
xsplit vdd vss clk pclk pclkb clock_split

* div2 ring: ring_a (pclk high) and ring_b (pclk low)
* sel = 1 closes the ring through the d1 pairs (inversion behind ring_b), sel = 0 through the d2
* pairs (inversion behind ring_a). Each change of sel holds one latch for an input cycle.
xring_a vdd vss pclk pclkb ring_bb ring_b ring_b ring_bb sel_a sel_ab ring_a ring_ab lc_latch
xring_b vdd vss pclkb pclk ring_a ring_ab ring_ab ring_a sel_b sel_bb ring_b ring_bb lc_latch

* mode retiming
* The toggle flop's output moves with pout, at any phase of the input clock, so sync_mode takes it
* first; sel_b and sel_a then change just after pclk rises and falls, while ring_b and ring_a hold.
* ring_b switches first and so holds for the lost cycle; pout is taken from it.
xsync_mode vdd vss pclkb pclk toggle sync sync_b mode_latch
xretime_b vdd vss pclk pclkb sync sel_b sel_bb mode_latch
xretime_a vdd vss pclkb pclk sel_b sel_a sel_ab mode_latch

* div2 on ring_b
xdiv_master vdd vss ring_bb ring_b half_b half half_b_unused mode_latch
xdiv_slave vdd vss ring_b ring_bb half half_q half_b mode_latch

* output
xoutput vdd vss half_q poutn pout pout_buffer

* toggle flop on pout: mc steers the master between toggle (d1) and keep (d2)
xinv_mc vdd vss mc mcb gate_inv
xtoggle_master vdd vss poutn pout toggle_b toggle toggle toggle_b mc mcb next next_b lc_latch
xtoggle_slave vdd vss pout poutn next toggle toggle_b mode_latch

.ends prescaler
