* dco: bias, current DAC, ring with band bank, and one restorer on each ring node
.subckt dco vdd vss en band_n4 band_n3 band_n2 band_n1 band_n0
+ fine_t_n14 fine_t_n13 fine_t_n12 fine_t_n11 fine_t_n10 fine_t_n9 fine_t_n8 fine_t_n7
+ fine_t_n6 fine_t_n5 fine_t_n4 fine_t_n3 fine_t_n2 fine_t_n1 fine_t_n0
+ fine_b_n5 fine_b_n4 fine_b_n3 fine_b_n2 fine_b_n1 fine_b_n0 ck0 ck1 ck2

xbias vdd vss en ibias dco_bias

xdac vdd vring ibias
+ fine_t_n14 fine_t_n13 fine_t_n12 fine_t_n11 fine_t_n10 fine_t_n9 fine_t_n8 fine_t_n7
+ fine_t_n6 fine_t_n5 fine_t_n4 fine_t_n3 fine_t_n2 fine_t_n1 fine_t_n0
+ fine_b_n5 fine_b_n4 fine_b_n3 fine_b_n2 fine_b_n1 fine_b_n0 dco_dac

xring vdd vring vss band_n4 band_n3 band_n2 band_n1 band_n0 ph0 ph1 ph2 dco_ring

* restorers: ck0 output buffer, ck1 prescaler, ck2 dummy of the prescaler load
xrestore0 vdd vss ph0 ck0 restorer
xrestore1 vdd vss ph1 ck1 restorer
xrestore2 vdd vss ph2 ck2 restorer
.ends dco
