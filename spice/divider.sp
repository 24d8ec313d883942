* divider: lost-cycle 4/5 prescaler and swallow counter, N = 4B + A
.subckt divider vdd vss clk a1 a0 b3 b2 b1 b0 sync div divb pout
xprescaler vdd vss clk mc pout prescaler
xswallow vdd vss pout a1 a0 b3 b2 b1 b0 sync mc div divb swallow
.ends divider
