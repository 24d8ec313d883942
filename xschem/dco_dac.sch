v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vring}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 120 0 0 {name=p4 lab=fine_t_n14}
C {ipin.sym} -400 160 0 0 {name=p5 lab=fine_t_n13}
C {ipin.sym} -400 200 0 0 {name=p6 lab=fine_t_n12}
C {ipin.sym} -400 240 0 0 {name=p7 lab=fine_t_n11}
C {ipin.sym} -400 280 0 0 {name=p8 lab=fine_t_n10}
C {ipin.sym} -400 320 0 0 {name=p9 lab=fine_t_n9}
C {ipin.sym} -400 360 0 0 {name=p10 lab=fine_t_n8}
C {ipin.sym} -400 400 0 0 {name=p11 lab=fine_t_n7}
C {ipin.sym} -400 440 0 0 {name=p12 lab=fine_t_n6}
C {ipin.sym} -400 480 0 0 {name=p13 lab=fine_t_n5}
C {ipin.sym} -400 520 0 0 {name=p14 lab=fine_t_n4}
C {ipin.sym} -400 560 0 0 {name=p15 lab=fine_t_n3}
C {ipin.sym} -400 600 0 0 {name=p16 lab=fine_t_n2}
C {ipin.sym} -400 640 0 0 {name=p17 lab=fine_t_n1}
C {ipin.sym} -400 680 0 0 {name=p18 lab=fine_t_n0}
C {ipin.sym} -400 720 0 0 {name=p19 lab=fine_b_n5}
C {ipin.sym} -400 760 0 0 {name=p20 lab=fine_b_n4}
C {ipin.sym} -400 800 0 0 {name=p21 lab=fine_b_n3}
C {ipin.sym} -400 840 0 0 {name=p22 lab=fine_b_n2}
C {ipin.sym} -400 880 0 0 {name=p23 lab=fine_b_n1}
C {ipin.sym} -400 920 0 0 {name=p24 lab=fine_b_n0}
C {pfet.sym} 0 0 0 0 {name=MD1 model=pmos_lvt l=20n nfin=640}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dmid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {nfin=640 ; diode, 2-stack like the leg; 0.19 uA a fin keeps the mirror in weak inversion} 60 40 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=MD2 model=pmos_lvt l=20n nfin=640}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=dmid}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {nfin=640 ; upper half of the diode stack} 460 40 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=ML1 model=pmos_lvt l=20n nfin=11600}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=lmid}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {nfin=11600 ; bias leg, 18x the diode: 2.4 mA, the ring current at fine 0} 860 40 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=ML2 model=pmos_lvt l=20n nfin=11600}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vring}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=lmid}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {nfin=11600 ; upper half of the leg stack, low flicker} 1260 40 0 0 0.2 0.2 {}
C {pfet.sym} 0 240 0 0 {name=MT14 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 20 210 0 0 {name=l17 lab=tmid14}
C {lab_pin.sym} -20 240 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l20 lab=vdd}
T {nfin=64 ; thermometer unit, 64 LSB} 60 280 0 0 0.2 0.2 {}
C {pfet.sym} 400 240 0 0 {name=MU14 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 210 0 0 {name=l21 lab=vring}
C {lab_pin.sym} 380 240 0 0 {name=l22 lab=fine_t_n14}
C {lab_pin.sym} 420 270 0 0 {name=l23 lab=tmid14}
C {lab_pin.sym} 420 240 0 0 {name=l24 lab=vdd}
T {nfin=8 ; switch in triode, 64:8 as every binary cell of 8 LSB or more, so their sources lose the same drop} 460 280 0 0 0.2 0.2 {}
C {pfet.sym} 800 240 0 0 {name=MT13 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 820 210 0 0 {name=l25 lab=tmid13}
C {lab_pin.sym} 780 240 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 820 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 820 240 0 0 {name=l28 lab=vdd}
T {nfin=64 ; thermometer unit, 64 LSB} 860 280 0 0 0.2 0.2 {}
C {pfet.sym} 1200 240 0 0 {name=MU13 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 210 0 0 {name=l29 lab=vring}
C {lab_pin.sym} 1180 240 0 0 {name=l30 lab=fine_t_n13}
C {lab_pin.sym} 1220 270 0 0 {name=l31 lab=tmid13}
C {lab_pin.sym} 1220 240 0 0 {name=l32 lab=vdd}
T {nfin=8 ; switch in triode, 64:8 as every binary cell of 8 LSB or more, so their sources lose the same drop} 1260 280 0 0 0.2 0.2 {}
C {pfet.sym} 1600 240 0 0 {name=MT12 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1620 210 0 0 {name=l33 lab=tmid12}
C {lab_pin.sym} 1580 240 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 1620 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 240 0 0 {name=l36 lab=vdd}
T {nfin=64 ; thermometer unit, 64 LSB} 1660 280 0 0 0.2 0.2 {}
C {pfet.sym} 2000 240 0 0 {name=MU12 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2020 210 0 0 {name=l37 lab=vring}
C {lab_pin.sym} 1980 240 0 0 {name=l38 lab=fine_t_n12}
C {lab_pin.sym} 2020 270 0 0 {name=l39 lab=tmid12}
C {lab_pin.sym} 2020 240 0 0 {name=l40 lab=vdd}
T {nfin=8 ; switch in triode, 64:8 as every binary cell of 8 LSB or more, so their sources lose the same drop} 2060 280 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=MT11 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 20 450 0 0 {name=l41 lab=tmid11}
C {lab_pin.sym} -20 480 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 20 510 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l44 lab=vdd}
T {nfin=64 ; thermometer unit, 64 LSB} 60 520 0 0 0.2 0.2 {}
C {pfet.sym} 400 480 0 0 {name=MU11 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 450 0 0 {name=l45 lab=vring}
C {lab_pin.sym} 380 480 0 0 {name=l46 lab=fine_t_n11}
C {lab_pin.sym} 420 510 0 0 {name=l47 lab=tmid11}
C {lab_pin.sym} 420 480 0 0 {name=l48 lab=vdd}
T {nfin=8 ; switch in triode, 64:8 as every binary cell of 8 LSB or more, so their sources lose the same drop} 460 520 0 0 0.2 0.2 {}
C {pfet.sym} 800 480 0 0 {name=MT10 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 820 450 0 0 {name=l49 lab=tmid10}
C {lab_pin.sym} 780 480 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 820 510 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 820 480 0 0 {name=l52 lab=vdd}
T {nfin=64 ; thermometer unit, 64 LSB} 860 520 0 0 0.2 0.2 {}
C {pfet.sym} 1200 480 0 0 {name=MU10 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 450 0 0 {name=l53 lab=vring}
C {lab_pin.sym} 1180 480 0 0 {name=l54 lab=fine_t_n10}
C {lab_pin.sym} 1220 510 0 0 {name=l55 lab=tmid10}
C {lab_pin.sym} 1220 480 0 0 {name=l56 lab=vdd}
T {nfin=8 ; switch in triode, 64:8 as every binary cell of 8 LSB or more, so their sources lose the same drop} 1260 520 0 0 0.2 0.2 {}
C {pfet.sym} 1600 480 0 0 {name=MT9 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1620 450 0 0 {name=l57 lab=tmid9}
C {lab_pin.sym} 1580 480 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 1620 510 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1620 480 0 0 {name=l60 lab=vdd}
T {nfin=64 ; thermometer unit, 64 LSB} 1660 520 0 0 0.2 0.2 {}
C {pfet.sym} 2000 480 0 0 {name=MU9 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2020 450 0 0 {name=l61 lab=vring}
C {lab_pin.sym} 1980 480 0 0 {name=l62 lab=fine_t_n9}
C {lab_pin.sym} 2020 510 0 0 {name=l63 lab=tmid9}
C {lab_pin.sym} 2020 480 0 0 {name=l64 lab=vdd}
T {nfin=8 ; switch in triode, 64:8 as every binary cell of 8 LSB or more, so their sources lose the same drop} 2060 520 0 0 0.2 0.2 {}
C {pfet.sym} 0 720 0 0 {name=MT8 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 20 690 0 0 {name=l65 lab=tmid8}
C {lab_pin.sym} -20 720 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 20 750 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l68 lab=vdd}
T {nfin=64 ; thermometer unit, 64 LSB} 60 760 0 0 0.2 0.2 {}
C {pfet.sym} 400 720 0 0 {name=MU8 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 690 0 0 {name=l69 lab=vring}
C {lab_pin.sym} 380 720 0 0 {name=l70 lab=fine_t_n8}
C {lab_pin.sym} 420 750 0 0 {name=l71 lab=tmid8}
C {lab_pin.sym} 420 720 0 0 {name=l72 lab=vdd}
T {nfin=8 ; switch in triode, 64:8 as every binary cell of 8 LSB or more, so their sources lose the same drop} 460 760 0 0 0.2 0.2 {}
C {pfet.sym} 800 720 0 0 {name=MT7 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 820 690 0 0 {name=l73 lab=tmid7}
C {lab_pin.sym} 780 720 0 0 {name=l74 lab=ibias}
C {lab_pin.sym} 820 750 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 820 720 0 0 {name=l76 lab=vdd}
T {nfin=64 ; thermometer unit, 64 LSB} 860 760 0 0 0.2 0.2 {}
C {pfet.sym} 1200 720 0 0 {name=MU7 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 690 0 0 {name=l77 lab=vring}
C {lab_pin.sym} 1180 720 0 0 {name=l78 lab=fine_t_n7}
C {lab_pin.sym} 1220 750 0 0 {name=l79 lab=tmid7}
C {lab_pin.sym} 1220 720 0 0 {name=l80 lab=vdd}
T {nfin=8 ; switch in triode, 64:8 as every binary cell of 8 LSB or more, so their sources lose the same drop} 1260 760 0 0 0.2 0.2 {}
C {pfet.sym} 1600 720 0 0 {name=MT6 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1620 690 0 0 {name=l81 lab=tmid6}
C {lab_pin.sym} 1580 720 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 1620 750 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1620 720 0 0 {name=l84 lab=vdd}
T {nfin=64 ; thermometer unit, 64 LSB} 1660 760 0 0 0.2 0.2 {}
C {pfet.sym} 2000 720 0 0 {name=MU6 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2020 690 0 0 {name=l85 lab=vring}
C {lab_pin.sym} 1980 720 0 0 {name=l86 lab=fine_t_n6}
C {lab_pin.sym} 2020 750 0 0 {name=l87 lab=tmid6}
C {lab_pin.sym} 2020 720 0 0 {name=l88 lab=vdd}
T {nfin=8 ; switch in triode, 64:8 as every binary cell of 8 LSB or more, so their sources lose the same drop} 2060 760 0 0 0.2 0.2 {}
C {pfet.sym} 0 960 0 0 {name=MT5 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 20 930 0 0 {name=l89 lab=tmid5}
C {lab_pin.sym} -20 960 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 20 990 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l92 lab=vdd}
T {nfin=64 ; thermometer unit, 64 LSB} 60 1000 0 0 0.2 0.2 {}
C {pfet.sym} 400 960 0 0 {name=MU5 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 930 0 0 {name=l93 lab=vring}
C {lab_pin.sym} 380 960 0 0 {name=l94 lab=fine_t_n5}
C {lab_pin.sym} 420 990 0 0 {name=l95 lab=tmid5}
C {lab_pin.sym} 420 960 0 0 {name=l96 lab=vdd}
T {nfin=8 ; switch in triode, 64:8 as every binary cell of 8 LSB or more, so their sources lose the same drop} 460 1000 0 0 0.2 0.2 {}
C {pfet.sym} 800 960 0 0 {name=MT4 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 820 930 0 0 {name=l97 lab=tmid4}
C {lab_pin.sym} 780 960 0 0 {name=l98 lab=ibias}
C {lab_pin.sym} 820 990 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 820 960 0 0 {name=l100 lab=vdd}
T {nfin=64 ; thermometer unit, 64 LSB} 860 1000 0 0 0.2 0.2 {}
C {pfet.sym} 1200 960 0 0 {name=MU4 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 930 0 0 {name=l101 lab=vring}
C {lab_pin.sym} 1180 960 0 0 {name=l102 lab=fine_t_n4}
C {lab_pin.sym} 1220 990 0 0 {name=l103 lab=tmid4}
C {lab_pin.sym} 1220 960 0 0 {name=l104 lab=vdd}
T {nfin=8 ; switch in triode, 64:8 as every binary cell of 8 LSB or more, so their sources lose the same drop} 1260 1000 0 0 0.2 0.2 {}
C {pfet.sym} 1600 960 0 0 {name=MT3 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1620 930 0 0 {name=l105 lab=tmid3}
C {lab_pin.sym} 1580 960 0 0 {name=l106 lab=ibias}
C {lab_pin.sym} 1620 990 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1620 960 0 0 {name=l108 lab=vdd}
T {nfin=64 ; thermometer unit, 64 LSB} 1660 1000 0 0 0.2 0.2 {}
C {pfet.sym} 2000 960 0 0 {name=MU3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2020 930 0 0 {name=l109 lab=vring}
C {lab_pin.sym} 1980 960 0 0 {name=l110 lab=fine_t_n3}
C {lab_pin.sym} 2020 990 0 0 {name=l111 lab=tmid3}
C {lab_pin.sym} 2020 960 0 0 {name=l112 lab=vdd}
T {nfin=8 ; switch in triode, 64:8 as every binary cell of 8 LSB or more, so their sources lose the same drop} 2060 1000 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=MT2 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 20 1170 0 0 {name=l113 lab=tmid2}
C {lab_pin.sym} -20 1200 0 0 {name=l114 lab=ibias}
C {lab_pin.sym} 20 1230 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l116 lab=vdd}
T {nfin=64 ; thermometer unit, 64 LSB} 60 1240 0 0 0.2 0.2 {}
C {pfet.sym} 400 1200 0 0 {name=MU2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 1170 0 0 {name=l117 lab=vring}
C {lab_pin.sym} 380 1200 0 0 {name=l118 lab=fine_t_n2}
C {lab_pin.sym} 420 1230 0 0 {name=l119 lab=tmid2}
C {lab_pin.sym} 420 1200 0 0 {name=l120 lab=vdd}
T {nfin=8 ; switch in triode, 64:8 as every binary cell of 8 LSB or more, so their sources lose the same drop} 460 1240 0 0 0.2 0.2 {}
C {pfet.sym} 800 1200 0 0 {name=MT1 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 820 1170 0 0 {name=l121 lab=tmid1}
C {lab_pin.sym} 780 1200 0 0 {name=l122 lab=ibias}
C {lab_pin.sym} 820 1230 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l124 lab=vdd}
T {nfin=64 ; thermometer unit, 64 LSB} 860 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1200 0 0 {name=MU1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 1170 0 0 {name=l125 lab=vring}
C {lab_pin.sym} 1180 1200 0 0 {name=l126 lab=fine_t_n1}
C {lab_pin.sym} 1220 1230 0 0 {name=l127 lab=tmid1}
C {lab_pin.sym} 1220 1200 0 0 {name=l128 lab=vdd}
T {nfin=8 ; switch in triode, 64:8 as every binary cell of 8 LSB or more, so their sources lose the same drop} 1260 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1200 0 0 {name=MT0 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1620 1170 0 0 {name=l129 lab=tmid0}
C {lab_pin.sym} 1580 1200 0 0 {name=l130 lab=ibias}
C {lab_pin.sym} 1620 1230 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1620 1200 0 0 {name=l132 lab=vdd}
T {nfin=64 ; thermometer unit, 64 LSB} 1660 1240 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1200 0 0 {name=MU0 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2020 1170 0 0 {name=l133 lab=vring}
C {lab_pin.sym} 1980 1200 0 0 {name=l134 lab=fine_t_n0}
C {lab_pin.sym} 2020 1230 0 0 {name=l135 lab=tmid0}
C {lab_pin.sym} 2020 1200 0 0 {name=l136 lab=vdd}
T {nfin=8 ; switch in triode, 64:8 as every binary cell of 8 LSB or more, so their sources lose the same drop} 2060 1240 0 0 0.2 0.2 {}
C {pfet.sym} 0 1440 0 0 {name=MB5 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 1410 0 0 {name=l137 lab=bmid5}
C {lab_pin.sym} -20 1440 0 0 {name=l138 lab=ibias}
C {lab_pin.sym} 20 1470 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 20 1440 0 0 {name=l140 lab=vdd}
T {nfin=32 ; binary cell, 32 LSB} 60 1480 0 0 0.2 0.2 {}
C {pfet.sym} 400 1440 0 0 {name=MV5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 1410 0 0 {name=l141 lab=vring}
C {lab_pin.sym} 380 1440 0 0 {name=l142 lab=fine_b_n5}
C {lab_pin.sym} 420 1470 0 0 {name=l143 lab=bmid5}
C {lab_pin.sym} 420 1440 0 0 {name=l144 lab=vdd}
T {nfin=4 ; switch in triode, scaled with the cell current} 460 1480 0 0 0.2 0.2 {}
C {pfet.sym} 800 1440 0 0 {name=MB4 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 820 1410 0 0 {name=l145 lab=bmid4}
C {lab_pin.sym} 780 1440 0 0 {name=l146 lab=ibias}
C {lab_pin.sym} 820 1470 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 820 1440 0 0 {name=l148 lab=vdd}
T {nfin=16 ; binary cell, 16 LSB} 860 1480 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1440 0 0 {name=MV4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1410 0 0 {name=l149 lab=vring}
C {lab_pin.sym} 1180 1440 0 0 {name=l150 lab=fine_b_n4}
C {lab_pin.sym} 1220 1470 0 0 {name=l151 lab=bmid4}
C {lab_pin.sym} 1220 1440 0 0 {name=l152 lab=vdd}
T {nfin=2 ; switch in triode, scaled with the cell current} 1260 1480 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1440 0 0 {name=MB3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1620 1410 0 0 {name=l153 lab=bmid3}
C {lab_pin.sym} 1580 1440 0 0 {name=l154 lab=ibias}
C {lab_pin.sym} 1620 1470 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1620 1440 0 0 {name=l156 lab=vdd}
T {nfin=8 ; binary cell, 8 LSB} 1660 1480 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1440 0 0 {name=MV3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1410 0 0 {name=l157 lab=vring}
C {lab_pin.sym} 1980 1440 0 0 {name=l158 lab=fine_b_n3}
C {lab_pin.sym} 2020 1470 0 0 {name=l159 lab=bmid3}
C {lab_pin.sym} 2020 1440 0 0 {name=l160 lab=vdd}
T {nfin=1 ; switch in triode, scaled with the cell current} 2060 1480 0 0 0.2 0.2 {}
C {pfet.sym} 0 1680 0 0 {name=MB2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1650 0 0 {name=l161 lab=bmid2}
C {lab_pin.sym} -20 1680 0 0 {name=l162 lab=ibias}
C {lab_pin.sym} 20 1710 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1680 0 0 {name=l164 lab=vdd}
T {nfin=4 ; binary cell, 4 LSB} 60 1720 0 0 0.2 0.2 {}
C {pfet.sym} 400 1680 0 0 {name=MV2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1650 0 0 {name=l165 lab=vring}
C {lab_pin.sym} 380 1680 0 0 {name=l166 lab=fine_b_n2}
C {lab_pin.sym} 420 1710 0 0 {name=l167 lab=bmid2}
C {lab_pin.sym} 420 1680 0 0 {name=l168 lab=vdd}
T {nfin=1 ; switch in triode, scaled with the cell current} 460 1720 0 0 0.2 0.2 {}
C {pfet.sym} 800 1680 0 0 {name=MB1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1650 0 0 {name=l169 lab=bmid1}
C {lab_pin.sym} 780 1680 0 0 {name=l170 lab=ibias}
C {lab_pin.sym} 820 1710 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 820 1680 0 0 {name=l172 lab=vdd}
T {nfin=2 ; binary cell, 2 LSB} 860 1720 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1680 0 0 {name=MV1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1650 0 0 {name=l173 lab=vring}
C {lab_pin.sym} 1180 1680 0 0 {name=l174 lab=fine_b_n1}
C {lab_pin.sym} 1220 1710 0 0 {name=l175 lab=bmid1}
C {lab_pin.sym} 1220 1680 0 0 {name=l176 lab=vdd}
T {nfin=1 ; switch in triode, scaled with the cell current} 1260 1720 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1680 0 0 {name=MB0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1650 0 0 {name=l177 lab=bmid0}
C {lab_pin.sym} 1580 1680 0 0 {name=l178 lab=ibias}
C {lab_pin.sym} 1620 1710 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1620 1680 0 0 {name=l180 lab=vdd}
T {nfin=1 ; binary cell, 1 LSB} 1660 1720 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1680 0 0 {name=MV0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1650 0 0 {name=l181 lab=vring}
C {lab_pin.sym} 1980 1680 0 0 {name=l182 lab=fine_b_n0}
C {lab_pin.sym} 2020 1710 0 0 {name=l183 lab=bmid0}
C {lab_pin.sym} 2020 1680 0 0 {name=l184 lab=vdd}
T {nfin=1 ; switch in triode, scaled with the cell current} 2060 1720 0 0 0.2 0.2 {}
C {cap.sym} 0 1920 0 0 {name=CW0 value=\{cwire\}}
C {lab_pin.sym} 0 1890 0 0 {name=l185 lab=ibias}
C {lab_pin.sym} 0 1950 0 0 {name=l186 lab=0}
T {wire load} 60 1960 0 0 0.2 0.2 {}
C {cap.sym} 400 1920 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 400 1890 0 0 {name=l187 lab=vring}
C {lab_pin.sym} 400 1950 0 0 {name=l188 lab=0}
T {wire load} 460 1960 0 0 0.2 0.2 {}
C {cap.sym} 800 1920 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 800 1890 0 0 {name=l189 lab=dmid}
C {lab_pin.sym} 800 1950 0 0 {name=l190 lab=0}
T {wire load} 860 1960 0 0 0.2 0.2 {}
C {cap.sym} 1200 1920 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 1200 1890 0 0 {name=l191 lab=lmid}
C {lab_pin.sym} 1200 1950 0 0 {name=l192 lab=0}
T {wire load} 1260 1960 0 0 0.2 0.2 {}
C {cap.sym} 1600 1920 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 1600 1890 0 0 {name=l193 lab=tmid14}
C {lab_pin.sym} 1600 1950 0 0 {name=l194 lab=0}
T {wire load} 1660 1960 0 0 0.2 0.2 {}
C {cap.sym} 2000 1920 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 2000 1890 0 0 {name=l195 lab=tmid13}
C {lab_pin.sym} 2000 1950 0 0 {name=l196 lab=0}
T {wire load} 2060 1960 0 0 0.2 0.2 {}
C {cap.sym} 0 2160 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 0 2130 0 0 {name=l197 lab=tmid12}
C {lab_pin.sym} 0 2190 0 0 {name=l198 lab=0}
T {wire load} 60 2200 0 0 0.2 0.2 {}
C {cap.sym} 400 2160 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 400 2130 0 0 {name=l199 lab=tmid11}
C {lab_pin.sym} 400 2190 0 0 {name=l200 lab=0}
T {wire load} 460 2200 0 0 0.2 0.2 {}
C {cap.sym} 800 2160 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 800 2130 0 0 {name=l201 lab=tmid10}
C {lab_pin.sym} 800 2190 0 0 {name=l202 lab=0}
T {wire load} 860 2200 0 0 0.2 0.2 {}
C {cap.sym} 1200 2160 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 1200 2130 0 0 {name=l203 lab=tmid9}
C {lab_pin.sym} 1200 2190 0 0 {name=l204 lab=0}
T {wire load} 1260 2200 0 0 0.2 0.2 {}
C {cap.sym} 1600 2160 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 1600 2130 0 0 {name=l205 lab=tmid8}
C {lab_pin.sym} 1600 2190 0 0 {name=l206 lab=0}
T {wire load} 1660 2200 0 0 0.2 0.2 {}
C {cap.sym} 2000 2160 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 2000 2130 0 0 {name=l207 lab=tmid7}
C {lab_pin.sym} 2000 2190 0 0 {name=l208 lab=0}
T {wire load} 2060 2200 0 0 0.2 0.2 {}
C {cap.sym} 0 2400 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 0 2370 0 0 {name=l209 lab=tmid6}
C {lab_pin.sym} 0 2430 0 0 {name=l210 lab=0}
T {wire load} 60 2440 0 0 0.2 0.2 {}
C {cap.sym} 400 2400 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 400 2370 0 0 {name=l211 lab=tmid5}
C {lab_pin.sym} 400 2430 0 0 {name=l212 lab=0}
T {wire load} 460 2440 0 0 0.2 0.2 {}
C {cap.sym} 800 2400 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 800 2370 0 0 {name=l213 lab=tmid4}
C {lab_pin.sym} 800 2430 0 0 {name=l214 lab=0}
T {wire load} 860 2440 0 0 0.2 0.2 {}
C {cap.sym} 1200 2400 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 1200 2370 0 0 {name=l215 lab=tmid3}
C {lab_pin.sym} 1200 2430 0 0 {name=l216 lab=0}
T {wire load} 1260 2440 0 0 0.2 0.2 {}
C {cap.sym} 1600 2400 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 1600 2370 0 0 {name=l217 lab=tmid2}
C {lab_pin.sym} 1600 2430 0 0 {name=l218 lab=0}
T {wire load} 1660 2440 0 0 0.2 0.2 {}
C {cap.sym} 2000 2400 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 2000 2370 0 0 {name=l219 lab=tmid1}
C {lab_pin.sym} 2000 2430 0 0 {name=l220 lab=0}
T {wire load} 2060 2440 0 0 0.2 0.2 {}
C {cap.sym} 0 2640 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 0 2610 0 0 {name=l221 lab=tmid0}
C {lab_pin.sym} 0 2670 0 0 {name=l222 lab=0}
T {wire load} 60 2680 0 0 0.2 0.2 {}
C {cap.sym} 400 2640 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 400 2610 0 0 {name=l223 lab=bmid5}
C {lab_pin.sym} 400 2670 0 0 {name=l224 lab=0}
T {wire load} 460 2680 0 0 0.2 0.2 {}
C {cap.sym} 800 2640 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 800 2610 0 0 {name=l225 lab=bmid4}
C {lab_pin.sym} 800 2670 0 0 {name=l226 lab=0}
T {wire load} 860 2680 0 0 0.2 0.2 {}
C {cap.sym} 1200 2640 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 1200 2610 0 0 {name=l227 lab=bmid3}
C {lab_pin.sym} 1200 2670 0 0 {name=l228 lab=0}
T {wire load} 1260 2680 0 0 0.2 0.2 {}
C {cap.sym} 1600 2640 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 1600 2610 0 0 {name=l229 lab=bmid2}
C {lab_pin.sym} 1600 2670 0 0 {name=l230 lab=0}
T {wire load} 1660 2680 0 0 0.2 0.2 {}
C {cap.sym} 2000 2640 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 2000 2610 0 0 {name=l231 lab=bmid1}
C {lab_pin.sym} 2000 2670 0 0 {name=l232 lab=0}
T {wire load} 2060 2680 0 0 0.2 0.2 {}
C {cap.sym} 0 2880 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 0 2850 0 0 {name=l233 lab=bmid0}
C {lab_pin.sym} 0 2910 0 0 {name=l234 lab=0}
T {wire load} 60 2920 0 0 0.2 0.2 {}
