v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 120 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 160 0 0 {name=p5 lab=inn}
C {opin.sym} -300 200 0 0 {name=p6 lab=early}
C {opin.sym} -300 240 0 0 {name=p7 lab=late}
C {nfet.sym} 0 0 0 0 {name=Minp_1n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=inp_b}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {nfin=4: modest load on the divider} -40 45 0 0 0.2 0.2 {}
C {pfet.sym} 260 0 0 0 {name=Minp_1p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=inp_b}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {nfin=4: as n, each path has one rise and one fall} 220 45 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=Minp_2n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=inp_d}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=inp_b}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {nfin=4: at 2, a 1 ps late div reverses at ss} 480 45 0 0 0.2 0.2 {}
C {pfet.sym} 780 0 0 0 {name=Minp_2p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=inp_d}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=inp_b}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {nfin=4: as n, each path has one rise and one fall} 740 45 0 0 0.2 0.2 {}
C {nfet.sym} 1040 0 0 0 {name=Minn_1n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=inn_b}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {nfin=4: modest load on the divider} 1000 45 0 0 0.2 0.2 {}
C {pfet.sym} 1300 0 0 0 {name=Minn_1p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=inn_b}
C {lab_pin.sym} 1280 0 0 1 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {nfin=4: as n, each path has one rise and one fall} 1260 45 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=Minn_2n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=inn_d}
C {lab_pin.sym} -20 200 0 1 {name=l26 sig_type=std_logic lab=inn_b}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {nfin=4: at 2, a 1 ps late div reverses at ss} -40 245 0 0 0.2 0.2 {}
C {pfet.sym} 260 200 0 0 {name=Minn_2p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 170 0 0 {name=l29 sig_type=std_logic lab=inn_d}
C {lab_pin.sym} 240 200 0 1 {name=l30 sig_type=std_logic lab=inn_b}
C {lab_pin.sym} 280 230 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {nfin=4: as n, each path has one rise and one fall} 220 245 0 0 0.2 0.2 {}
C {nfet.sym} 520 200 0 0 {name=Mtail model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 540 170 0 0 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 200 0 1 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {nfin=12: at 8, a 1 ps late div reverses at ss} 480 245 0 0 0.2 0.2 {}
C {nfet.sym} 780 200 0 0 {name=Minp model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 800 170 0 0 {name=l37 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 760 200 0 1 {name=l38 sig_type=std_logic lab=inp_d}
C {lab_pin.sym} 800 230 0 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 800 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {nfin=8: 11 mV threshold sigma each} 740 245 0 0 0.2 0.2 {}
C {nfet.sym} 1040 200 0 0 {name=Minn model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1060 170 0 0 {name=l41 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1020 200 0 1 {name=l42 sig_type=std_logic lab=inn_d}
C {lab_pin.sym} 1060 230 0 0 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {nfin=8: matches Minp} 1000 245 0 0 0.2 0.2 {}
C {nfet.sym} 1300 200 0 0 {name=Mlatch_np model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1320 170 0 0 {name=l45 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 1280 200 0 1 {name=l46 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1320 230 0 0 {name=l47 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 1320 200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {nfin=4: resolves in 58 ps at tt, 208 ps at 2 fins} 1260 245 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=Mlatch_nn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} -20 400 0 1 {name=l50 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {nfin=4: matches Mlatch_np} -40 445 0 0 0.2 0.2 {}
C {pfet.sym} 260 400 0 0 {name=Mlatch_pp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 370 0 0 {name=l53 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 240 400 0 1 {name=l54 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 280 430 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {nfin=2: holds the high side} 220 445 0 0 0.2 0.2 {}
C {pfet.sym} 520 400 0 0 {name=Mlatch_pn model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 370 0 0 {name=l57 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 500 400 0 1 {name=l58 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 540 430 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {nfin=2: matches Mlatch_pp} 480 445 0 0 0.2 0.2 {}
C {pfet.sym} 780 400 0 0 {name=Mpre_sp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 370 0 0 {name=l61 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 760 400 0 1 {name=l62 sig_type=std_logic lab=clk}
C {lab_pin.sym} 800 430 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 400 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {nfin=1: 2 ns to precharge} 740 445 0 0 0.2 0.2 {}
C {pfet.sym} 1040 400 0 0 {name=Mpre_sn model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 370 0 0 {name=l65 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1020 400 0 1 {name=l66 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 430 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {nfin=1: 2 ns to precharge} 1000 445 0 0 0.2 0.2 {}
C {pfet.sym} 1300 400 0 0 {name=Mpre_dp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 370 0 0 {name=l69 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 1280 400 0 1 {name=l70 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1320 430 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {nfin=1: clears the last decision} 1260 445 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=Mpre_dn model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} -20 600 0 1 {name=l74 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {nfin=1: clears the last decision} -40 645 0 0 0.2 0.2 {}
C {pfet.sym} 260 600 0 0 {name=Mearly_p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 570 0 0 {name=l77 sig_type=std_logic lab=early}
C {lab_pin.sym} 240 600 0 1 {name=l78 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 280 630 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {nfin=1: small load on the sense nodes} 220 645 0 0 0.2 0.2 {}
C {pfet.sym} 520 600 0 0 {name=Mearly_p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 570 0 0 {name=l81 sig_type=std_logic lab=early}
C {lab_pin.sym} 500 600 0 1 {name=l82 sig_type=std_logic lab=late}
C {lab_pin.sym} 540 630 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {nfin=1: small load on the sense nodes} 480 645 0 0 0.2 0.2 {}
C {nfet.sym} 780 600 0 0 {name=Mearly_n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 570 0 0 {name=l85 sig_type=std_logic lab=early}
C {lab_pin.sym} 760 600 0 1 {name=l86 sig_type=std_logic lab=late}
C {lab_pin.sym} 800 630 0 0 {name=l87 sig_type=std_logic lab=early_stack}
C {lab_pin.sym} 800 600 0 0 {name=l88 sig_type=std_logic lab=vss}
T {nfin=1: feedback input on top} 740 645 0 0 0.2 0.2 {}
C {nfet.sym} 1040 600 0 0 {name=Mearly_n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 570 0 0 {name=l89 sig_type=std_logic lab=early_stack}
C {lab_pin.sym} 1020 600 0 1 {name=l90 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 1060 630 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {nfin=1: sense input at the rail} 1000 645 0 0 0.2 0.2 {}
C {pfet.sym} 1300 600 0 0 {name=Mlate_p1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 570 0 0 {name=l93 sig_type=std_logic lab=late}
C {lab_pin.sym} 1280 600 0 1 {name=l94 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1320 630 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 600 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {nfin=1: small load on the sense nodes} 1260 645 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=Mlate_p2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l97 sig_type=std_logic lab=late}
C {lab_pin.sym} -20 800 0 1 {name=l98 sig_type=std_logic lab=early}
C {lab_pin.sym} 20 830 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {nfin=1: small load on the sense nodes} -40 845 0 0 0.2 0.2 {}
C {nfet.sym} 260 800 0 0 {name=Mlate_n1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 770 0 0 {name=l101 sig_type=std_logic lab=late}
C {lab_pin.sym} 240 800 0 1 {name=l102 sig_type=std_logic lab=early}
C {lab_pin.sym} 280 830 0 0 {name=l103 sig_type=std_logic lab=late_stack}
C {lab_pin.sym} 280 800 0 0 {name=l104 sig_type=std_logic lab=vss}
T {nfin=1: feedback input on top} 220 845 0 0 0.2 0.2 {}
C {nfet.sym} 520 800 0 0 {name=Mlate_n2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 770 0 0 {name=l105 sig_type=std_logic lab=late_stack}
C {lab_pin.sym} 500 800 0 1 {name=l106 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 540 830 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l108 sig_type=std_logic lab=vss}
T {nfin=1: sense input at the rail} 480 845 0 0 0.2 0.2 {}
C {cap.sym} 780 800 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 780 770 0 0 {name=l109 sig_type=std_logic lab=inp_b}
C {lab_pin.sym} 780 830 0 0 {name=l110 sig_type=std_logic lab=vss}
C {cap.sym} 1040 800 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 1040 770 0 0 {name=l111 sig_type=std_logic lab=inp_d}
C {lab_pin.sym} 1040 830 0 0 {name=l112 sig_type=std_logic lab=vss}
C {cap.sym} 1300 800 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 1300 770 0 0 {name=l113 sig_type=std_logic lab=inn_b}
C {lab_pin.sym} 1300 830 0 0 {name=l114 sig_type=std_logic lab=vss}
C {cap.sym} 0 1000 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 0 970 0 0 {name=l115 sig_type=std_logic lab=inn_d}
C {lab_pin.sym} 0 1030 0 0 {name=l116 sig_type=std_logic lab=vss}
C {cap.sym} 260 1000 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 260 970 0 0 {name=l117 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 1030 0 0 {name=l118 sig_type=std_logic lab=vss}
C {cap.sym} 520 1000 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 520 970 0 0 {name=l119 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 520 1030 0 0 {name=l120 sig_type=std_logic lab=vss}
C {cap.sym} 780 1000 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 780 970 0 0 {name=l121 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 780 1030 0 0 {name=l122 sig_type=std_logic lab=vss}
C {cap.sym} 1040 1000 0 0 {name=C8 value=\{cwire\}}
C {lab_pin.sym} 1040 970 0 0 {name=l123 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 1040 1030 0 0 {name=l124 sig_type=std_logic lab=vss}
C {cap.sym} 1300 1000 0 0 {name=C9 value=\{cwire\}}
C {lab_pin.sym} 1300 970 0 0 {name=l125 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1300 1030 0 0 {name=l126 sig_type=std_logic lab=vss}
C {cap.sym} 0 1200 0 0 {name=C10 value=\{cwire\}}
C {lab_pin.sym} 0 1170 0 0 {name=l127 sig_type=std_logic lab=early}
C {lab_pin.sym} 0 1230 0 0 {name=l128 sig_type=std_logic lab=vss}
C {cap.sym} 260 1200 0 0 {name=C11 value=\{cwire\}}
C {lab_pin.sym} 260 1170 0 0 {name=l129 sig_type=std_logic lab=late}
C {lab_pin.sym} 260 1230 0 0 {name=l130 sig_type=std_logic lab=vss}
C {cap.sym} 520 1200 0 0 {name=C12 value=\{cwire\}}
C {lab_pin.sym} 520 1170 0 0 {name=l131 sig_type=std_logic lab=early_stack}
C {lab_pin.sym} 520 1230 0 0 {name=l132 sig_type=std_logic lab=vss}
C {cap.sym} 780 1200 0 0 {name=C13 value=\{cwire\}}
C {lab_pin.sym} 780 1170 0 0 {name=l133 sig_type=std_logic lab=late_stack}
C {lab_pin.sym} 780 1230 0 0 {name=l134 sig_type=std_logic lab=vss}
T {The input buffers delay div and divb by about the time from the clock edge to the sampling instant,} -300 -320 0 0 0.3 0.3 {}
T {so the decision flips within 0.65 ps of the clock edge at every corner (0.82 ps with wire loads doubled).} -300 -280 0 0 0.3 0.3 {}
T {The NAND gates take the sense nodes on their rail-side devices and are small: their state then loads} -300 -240 0 0 0.3 0.3 {}
T {the sense nodes nearly alike, and the last decision biases the next one by under 0.2 ps.} -300 -200 0 0 0.3 0.3 {}
T {At ss a decision near the flip can still reverse. Once div and divb pass their crossing, the low side's input device} -300 -160 0 0 0.3 0.3 {}
T {turns off and leakage lifts its sense node. A 1 ps late div turns 3.0 ns after the edge, after the logic samples at 2 ns.} -300 -120 0 0 0.3 0.3 {}
