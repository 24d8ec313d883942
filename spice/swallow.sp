* TSPC swallow counter: N = 4B + A
.subckt swallow vdd vss pout a1 a0 b3 b2 b1 b0 sync mc div divb

* d counts L = floor(B/2) down to 1 in each half of the divider cycle; h is the half flag. An odd B
* adds a state d = 0 at the start of the low half. sync clears every flop statically; from
* there div rises at the (L + 1)-th pout edge after release, near N/2 input cycles later.
* div follows h, but for an odd B it falls half a pout period late, so at every N it is high
* for 50 to 58 % of the cycle (N = 20 would have 40 % from h alone).

* state flops, all cleared by sync
xflop_d2 vdd vss pout d2_next sync d2 tspc_dff
xflop_d1 vdd vss pout d1_next sync d1 tspc_dff
xflop_d0 vdd vss pout d0_next sync d0 tspc_dff
xflop_h vdd vss pout h_next sync h tspc_dff
xflop_g1 vdd vss pout g1_next sync g1 tspc_dff
xflop_g0 vdd vss pout g0_next sync g0 tspc_dff

* complements
xinv_d0 vdd vss d0 d0b gate_inv
xinv_d1 vdd vss d1 d1b gate_inv
xinv_d2 vdd vss d2 d2b gate_inv
xinv_h vdd vss h hb gate_inv
xinv_g1 vdd vss g1 g1b gate_inv

* half end at d = 1
xnor_high vdd vss d2 d1 low_bits gate_nor2
xnand_end vdd vss low_bits d0 half_endb gate_nand2
xinv_end vdd vss half_endb half_end gate_inv

* reload L at d = 0 or 1, except the odd-B zero state
xnand_extra vdd vss half_end h b0 extrab gate_nand3
xnand_load vdd vss low_bits extrab loadb gate_nand2
xinv_load vdd vss loadb load gate_inv

* swallow reload at the div rising edge
xnand_swallow vdd vss half_end hb swallow_loadb gate_nand2
xinv_swallow vdd vss swallow_loadb swallow_load gate_inv

* down count or reload
xmux_d0 vdd vss load loadb b1 d0b d0_next gate_mux2
xxnor_d1 vdd vss d0 d0b d1 d1b d1_down gate_mux2
xmux_d1 vdd vss load loadb b2 d1_down d1_next gate_mux2
xnor_borrow vdd vss d1 d0 borrow gate_nor2
xinv_borrow vdd vss borrow borrowb gate_inv
xxor_d2 vdd vss borrow borrowb d2b d2 d2_down gate_mux2
xmux_d2 vdd vss load loadb b3 d2_down d2_next gate_mux2

* half flag
xmux_h vdd vss half_end half_endb hb h h_next gate_mux2

* swallow count in Gray code: 3 = 10, 2 = 11, 1 = 01, 0 = 00
xinv_a1 vdd vss a1 a1b gate_inv
xinv_a0 vdd vss a0 a0b gate_inv
xgray vdd vss a0 a0b a1b a1 a_gray gate_mux2
xnor_g1 vdd vss g1b g0 g1_down gate_nor2
xmux_g1 vdd vss swallow_load swallow_loadb a1 g1_down g1_next gate_mux2
xmux_g0 vdd vss swallow_load swallow_loadb a_gray g1 g0_next gate_mux2

* mode control
* One Gray bit changes a step, so mc cannot glitch. mc is set just after the div rising edge
* and the prescaler samples it at the next pout edge.
xnor_mc vdd vss g1 g0 mcb gate_nor2
xinv_mc vdd vss mcb mc gate_inv

* late fall for an odd B: h_late is h half a pout period later
xinv_pout vdd vss pout poutb gate_inv
xlatch_late vdd vss poutb pout h h_late h_late_b mode_latch
xnand_late vdd vss h_late b0 lateb gate_nand2
xnand_div vdd vss hb lateb h_div gate_nand2

* div and divb: equal two-stage paths
xdiv_driver vdd vss h_div div divb div_driver

* wire from each flop to its gates
cwire_d2 d2 vss {cwire}
cwire_d1 d1 vss {cwire}
cwire_d0 d0 vss {cwire}
cwire_h h vss {cwire}
cwire_g1 g1 vss {cwire}
cwire_g0 g0 vss {cwire}
.ends swallow

* Bench load like the counter's pout input, held in sync with A = B = 0: the six flops, the pout
* inverter and the late latch, without the logic. Cleared flops with A = B = 0 hold load high and
* half_end and swallow_load low, so every d_next is low; here d is tied low.
* A copy of only the devices on pout, their other terminals on the rails, made the pout edges
* 0.16 ps late: the flops' inner nodes follow pout by up to 85 mV.
.subckt swallow_input_copy vdd vss pout
xflop_d2 vdd vss pout vss vdd d2 tspc_dff
xflop_d1 vdd vss pout vss vdd d1 tspc_dff
xflop_d0 vdd vss pout vss vdd d0 tspc_dff
xflop_h vdd vss pout vss vdd h tspc_dff
xflop_g1 vdd vss pout vss vdd g1 tspc_dff
xflop_g0 vdd vss pout vss vdd g0 tspc_dff
xinv_pout vdd vss pout poutb gate_inv
xlatch_late vdd vss poutb pout h h_late h_late_b mode_latch

* wire from each flop to its gates
cwire_d2 d2 vss {cwire}
cwire_d1 d1 vss {cwire}
cwire_d0 d0 vss {cwire}
cwire_h h vss {cwire}
cwire_g1 g1 vss {cwire}
cwire_g0 g0 vss {cwire}
.ends swallow_input_copy
