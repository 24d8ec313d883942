v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vring}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p4 lab=band_n4}
C {ipin.sym} -400 160 0 0 {name=p5 lab=band_n3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=band_n2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=band_n1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=band_n0}
C {opin.sym} -400 320 0 0 {name=p9 lab=ph0}
C {opin.sym} -400 360 0 0 {name=p10 lab=ph1}
C {opin.sym} -400 400 0 0 {name=p11 lab=ph2}
C {pfet.sym} 0 0 0 0 {name=MP0 model=pmos_lvt l=20n nfin=400}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ph1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ph0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vring}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vring}
T {starved by the DAC through vring} 60 40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=MN0 model=nmos_lvt l=20n nfin=400}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=ph1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ph0}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {equal to MP, near 50 % duty} 460 40 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=MC0_4 model=pmos_lvt l=20n nfin=4000}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=plate0_4}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ph1}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=plate0_4}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {bit 4: 250 fins a band step; inverted with its plate at vdd, overlap only at vss} 860 40 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=MH0_4 model=pmos_lvt l=20n nfin=400}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=plate0_4}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=band4}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {plate pull-up, 1/10 of its capacitor: RC near 2 ps} 1260 40 0 0 0.2 0.2 {}
C {nfet.sym} 1600 0 0 0 {name=ML0_4 model=nmos_lvt l=20n nfin=200}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=plate0_4}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=band4}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {plate pull-down; carries only the overlap current} 1660 40 0 0 0.2 0.2 {}
C {pfet.sym} 2000 0 0 0 {name=MC0_3 model=pmos_lvt l=20n nfin=2000}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=plate0_3}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ph1}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=plate0_3}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
C {pfet.sym} 0 240 0 0 {name=MH0_3 model=pmos_lvt l=20n nfin=200}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=plate0_3}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=band3}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=vdd}
C {nfet.sym} 400 240 0 0 {name=ML0_3 model=nmos_lvt l=20n nfin=100}
C {lab_pin.sym} 420 210 0 0 {name=l29 lab=plate0_3}
C {lab_pin.sym} 380 240 0 0 {name=l30 lab=band3}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 240 0 0 {name=l32 lab=vss}
C {pfet.sym} 800 240 0 0 {name=MC0_2 model=pmos_lvt l=20n nfin=1000}
C {lab_pin.sym} 820 210 0 0 {name=l33 lab=plate0_2}
C {lab_pin.sym} 780 240 0 0 {name=l34 lab=ph1}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=plate0_2}
C {lab_pin.sym} 820 240 0 0 {name=l36 lab=vdd}
C {pfet.sym} 1200 240 0 0 {name=MH0_2 model=pmos_lvt l=20n nfin=100}
C {lab_pin.sym} 1220 210 0 0 {name=l37 lab=plate0_2}
C {lab_pin.sym} 1180 240 0 0 {name=l38 lab=band2}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 240 0 0 {name=l40 lab=vdd}
C {nfet.sym} 1600 240 0 0 {name=ML0_2 model=nmos_lvt l=20n nfin=50}
C {lab_pin.sym} 1620 210 0 0 {name=l41 lab=plate0_2}
C {lab_pin.sym} 1580 240 0 0 {name=l42 lab=band2}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 240 0 0 {name=l44 lab=vss}
C {pfet.sym} 2000 240 0 0 {name=MC0_1 model=pmos_lvt l=20n nfin=500}
C {lab_pin.sym} 2020 210 0 0 {name=l45 lab=plate0_1}
C {lab_pin.sym} 1980 240 0 0 {name=l46 lab=ph1}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=plate0_1}
C {lab_pin.sym} 2020 240 0 0 {name=l48 lab=vdd}
C {pfet.sym} 0 480 0 0 {name=MH0_1 model=pmos_lvt l=20n nfin=50}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=plate0_1}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=band1}
C {lab_pin.sym} 20 510 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vdd}
C {nfet.sym} 400 480 0 0 {name=ML0_1 model=nmos_lvt l=20n nfin=25}
C {lab_pin.sym} 420 450 0 0 {name=l53 lab=plate0_1}
C {lab_pin.sym} 380 480 0 0 {name=l54 lab=band1}
C {lab_pin.sym} 420 510 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 480 0 0 {name=l56 lab=vss}
C {pfet.sym} 800 480 0 0 {name=MC0_0 model=pmos_lvt l=20n nfin=250}
C {lab_pin.sym} 820 450 0 0 {name=l57 lab=plate0_0}
C {lab_pin.sym} 780 480 0 0 {name=l58 lab=ph1}
C {lab_pin.sym} 820 510 0 0 {name=l59 lab=plate0_0}
C {lab_pin.sym} 820 480 0 0 {name=l60 lab=vdd}
C {pfet.sym} 1200 480 0 0 {name=MH0_0 model=pmos_lvt l=20n nfin=25}
C {lab_pin.sym} 1220 450 0 0 {name=l61 lab=plate0_0}
C {lab_pin.sym} 1180 480 0 0 {name=l62 lab=band0}
C {lab_pin.sym} 1220 510 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 480 0 0 {name=l64 lab=vdd}
C {nfet.sym} 1600 480 0 0 {name=ML0_0 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1620 450 0 0 {name=l65 lab=plate0_0}
C {lab_pin.sym} 1580 480 0 0 {name=l66 lab=band0}
C {lab_pin.sym} 1620 510 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1620 480 0 0 {name=l68 lab=vss}
C {pfet.sym} 2000 480 0 0 {name=MP1 model=pmos_lvt l=20n nfin=400}
C {lab_pin.sym} 2020 450 0 0 {name=l69 lab=ph2}
C {lab_pin.sym} 1980 480 0 0 {name=l70 lab=ph1}
C {lab_pin.sym} 2020 510 0 0 {name=l71 lab=vring}
C {lab_pin.sym} 2020 480 0 0 {name=l72 lab=vring}
C {nfet.sym} 0 720 0 0 {name=MN1 model=nmos_lvt l=20n nfin=400}
C {lab_pin.sym} 20 690 0 0 {name=l73 lab=ph2}
C {lab_pin.sym} -20 720 0 0 {name=l74 lab=ph1}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l76 lab=vss}
C {pfet.sym} 400 720 0 0 {name=MC1_4 model=pmos_lvt l=20n nfin=4000}
C {lab_pin.sym} 420 690 0 0 {name=l77 lab=plate1_4}
C {lab_pin.sym} 380 720 0 0 {name=l78 lab=ph2}
C {lab_pin.sym} 420 750 0 0 {name=l79 lab=plate1_4}
C {lab_pin.sym} 420 720 0 0 {name=l80 lab=vdd}
C {pfet.sym} 800 720 0 0 {name=MH1_4 model=pmos_lvt l=20n nfin=400}
C {lab_pin.sym} 820 690 0 0 {name=l81 lab=plate1_4}
C {lab_pin.sym} 780 720 0 0 {name=l82 lab=band4}
C {lab_pin.sym} 820 750 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 820 720 0 0 {name=l84 lab=vdd}
C {nfet.sym} 1200 720 0 0 {name=ML1_4 model=nmos_lvt l=20n nfin=200}
C {lab_pin.sym} 1220 690 0 0 {name=l85 lab=plate1_4}
C {lab_pin.sym} 1180 720 0 0 {name=l86 lab=band4}
C {lab_pin.sym} 1220 750 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=l88 lab=vss}
C {pfet.sym} 1600 720 0 0 {name=MC1_3 model=pmos_lvt l=20n nfin=2000}
C {lab_pin.sym} 1620 690 0 0 {name=l89 lab=plate1_3}
C {lab_pin.sym} 1580 720 0 0 {name=l90 lab=ph2}
C {lab_pin.sym} 1620 750 0 0 {name=l91 lab=plate1_3}
C {lab_pin.sym} 1620 720 0 0 {name=l92 lab=vdd}
C {pfet.sym} 2000 720 0 0 {name=MH1_3 model=pmos_lvt l=20n nfin=200}
C {lab_pin.sym} 2020 690 0 0 {name=l93 lab=plate1_3}
C {lab_pin.sym} 1980 720 0 0 {name=l94 lab=band3}
C {lab_pin.sym} 2020 750 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2020 720 0 0 {name=l96 lab=vdd}
C {nfet.sym} 0 960 0 0 {name=ML1_3 model=nmos_lvt l=20n nfin=100}
C {lab_pin.sym} 20 930 0 0 {name=l97 lab=plate1_3}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=band3}
C {lab_pin.sym} 20 990 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l100 lab=vss}
C {pfet.sym} 400 960 0 0 {name=MC1_2 model=pmos_lvt l=20n nfin=1000}
C {lab_pin.sym} 420 930 0 0 {name=l101 lab=plate1_2}
C {lab_pin.sym} 380 960 0 0 {name=l102 lab=ph2}
C {lab_pin.sym} 420 990 0 0 {name=l103 lab=plate1_2}
C {lab_pin.sym} 420 960 0 0 {name=l104 lab=vdd}
C {pfet.sym} 800 960 0 0 {name=MH1_2 model=pmos_lvt l=20n nfin=100}
C {lab_pin.sym} 820 930 0 0 {name=l105 lab=plate1_2}
C {lab_pin.sym} 780 960 0 0 {name=l106 lab=band2}
C {lab_pin.sym} 820 990 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 820 960 0 0 {name=l108 lab=vdd}
C {nfet.sym} 1200 960 0 0 {name=ML1_2 model=nmos_lvt l=20n nfin=50}
C {lab_pin.sym} 1220 930 0 0 {name=l109 lab=plate1_2}
C {lab_pin.sym} 1180 960 0 0 {name=l110 lab=band2}
C {lab_pin.sym} 1220 990 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 960 0 0 {name=l112 lab=vss}
C {pfet.sym} 1600 960 0 0 {name=MC1_1 model=pmos_lvt l=20n nfin=500}
C {lab_pin.sym} 1620 930 0 0 {name=l113 lab=plate1_1}
C {lab_pin.sym} 1580 960 0 0 {name=l114 lab=ph2}
C {lab_pin.sym} 1620 990 0 0 {name=l115 lab=plate1_1}
C {lab_pin.sym} 1620 960 0 0 {name=l116 lab=vdd}
C {pfet.sym} 2000 960 0 0 {name=MH1_1 model=pmos_lvt l=20n nfin=50}
C {lab_pin.sym} 2020 930 0 0 {name=l117 lab=plate1_1}
C {lab_pin.sym} 1980 960 0 0 {name=l118 lab=band1}
C {lab_pin.sym} 2020 990 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2020 960 0 0 {name=l120 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=ML1_1 model=nmos_lvt l=20n nfin=25}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=plate1_1}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=band1}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vss}
C {pfet.sym} 400 1200 0 0 {name=MC1_0 model=pmos_lvt l=20n nfin=250}
C {lab_pin.sym} 420 1170 0 0 {name=l125 lab=plate1_0}
C {lab_pin.sym} 380 1200 0 0 {name=l126 lab=ph2}
C {lab_pin.sym} 420 1230 0 0 {name=l127 lab=plate1_0}
C {lab_pin.sym} 420 1200 0 0 {name=l128 lab=vdd}
C {pfet.sym} 800 1200 0 0 {name=MH1_0 model=pmos_lvt l=20n nfin=25}
C {lab_pin.sym} 820 1170 0 0 {name=l129 lab=plate1_0}
C {lab_pin.sym} 780 1200 0 0 {name=l130 lab=band0}
C {lab_pin.sym} 820 1230 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l132 lab=vdd}
C {nfet.sym} 1200 1200 0 0 {name=ML1_0 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1220 1170 0 0 {name=l133 lab=plate1_0}
C {lab_pin.sym} 1180 1200 0 0 {name=l134 lab=band0}
C {lab_pin.sym} 1220 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l136 lab=vss}
C {pfet.sym} 1600 1200 0 0 {name=MP2 model=pmos_lvt l=20n nfin=400}
C {lab_pin.sym} 1620 1170 0 0 {name=l137 lab=ph0}
C {lab_pin.sym} 1580 1200 0 0 {name=l138 lab=ph2}
C {lab_pin.sym} 1620 1230 0 0 {name=l139 lab=vring}
C {lab_pin.sym} 1620 1200 0 0 {name=l140 lab=vring}
C {nfet.sym} 2000 1200 0 0 {name=MN2 model=nmos_lvt l=20n nfin=400}
C {lab_pin.sym} 2020 1170 0 0 {name=l141 lab=ph0}
C {lab_pin.sym} 1980 1200 0 0 {name=l142 lab=ph2}
C {lab_pin.sym} 2020 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l144 lab=vss}
C {pfet.sym} 0 1440 0 0 {name=MC2_4 model=pmos_lvt l=20n nfin=4000}
C {lab_pin.sym} 20 1410 0 0 {name=l145 lab=plate2_4}
C {lab_pin.sym} -20 1440 0 0 {name=l146 lab=ph0}
C {lab_pin.sym} 20 1470 0 0 {name=l147 lab=plate2_4}
C {lab_pin.sym} 20 1440 0 0 {name=l148 lab=vdd}
C {pfet.sym} 400 1440 0 0 {name=MH2_4 model=pmos_lvt l=20n nfin=400}
C {lab_pin.sym} 420 1410 0 0 {name=l149 lab=plate2_4}
C {lab_pin.sym} 380 1440 0 0 {name=l150 lab=band4}
C {lab_pin.sym} 420 1470 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 420 1440 0 0 {name=l152 lab=vdd}
C {nfet.sym} 800 1440 0 0 {name=ML2_4 model=nmos_lvt l=20n nfin=200}
C {lab_pin.sym} 820 1410 0 0 {name=l153 lab=plate2_4}
C {lab_pin.sym} 780 1440 0 0 {name=l154 lab=band4}
C {lab_pin.sym} 820 1470 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 820 1440 0 0 {name=l156 lab=vss}
C {pfet.sym} 1200 1440 0 0 {name=MC2_3 model=pmos_lvt l=20n nfin=2000}
C {lab_pin.sym} 1220 1410 0 0 {name=l157 lab=plate2_3}
C {lab_pin.sym} 1180 1440 0 0 {name=l158 lab=ph0}
C {lab_pin.sym} 1220 1470 0 0 {name=l159 lab=plate2_3}
C {lab_pin.sym} 1220 1440 0 0 {name=l160 lab=vdd}
C {pfet.sym} 1600 1440 0 0 {name=MH2_3 model=pmos_lvt l=20n nfin=200}
C {lab_pin.sym} 1620 1410 0 0 {name=l161 lab=plate2_3}
C {lab_pin.sym} 1580 1440 0 0 {name=l162 lab=band3}
C {lab_pin.sym} 1620 1470 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1620 1440 0 0 {name=l164 lab=vdd}
C {nfet.sym} 2000 1440 0 0 {name=ML2_3 model=nmos_lvt l=20n nfin=100}
C {lab_pin.sym} 2020 1410 0 0 {name=l165 lab=plate2_3}
C {lab_pin.sym} 1980 1440 0 0 {name=l166 lab=band3}
C {lab_pin.sym} 2020 1470 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2020 1440 0 0 {name=l168 lab=vss}
C {pfet.sym} 0 1680 0 0 {name=MC2_2 model=pmos_lvt l=20n nfin=1000}
C {lab_pin.sym} 20 1650 0 0 {name=l169 lab=plate2_2}
C {lab_pin.sym} -20 1680 0 0 {name=l170 lab=ph0}
C {lab_pin.sym} 20 1710 0 0 {name=l171 lab=plate2_2}
C {lab_pin.sym} 20 1680 0 0 {name=l172 lab=vdd}
C {pfet.sym} 400 1680 0 0 {name=MH2_2 model=pmos_lvt l=20n nfin=100}
C {lab_pin.sym} 420 1650 0 0 {name=l173 lab=plate2_2}
C {lab_pin.sym} 380 1680 0 0 {name=l174 lab=band2}
C {lab_pin.sym} 420 1710 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 420 1680 0 0 {name=l176 lab=vdd}
C {nfet.sym} 800 1680 0 0 {name=ML2_2 model=nmos_lvt l=20n nfin=50}
C {lab_pin.sym} 820 1650 0 0 {name=l177 lab=plate2_2}
C {lab_pin.sym} 780 1680 0 0 {name=l178 lab=band2}
C {lab_pin.sym} 820 1710 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 820 1680 0 0 {name=l180 lab=vss}
C {pfet.sym} 1200 1680 0 0 {name=MC2_1 model=pmos_lvt l=20n nfin=500}
C {lab_pin.sym} 1220 1650 0 0 {name=l181 lab=plate2_1}
C {lab_pin.sym} 1180 1680 0 0 {name=l182 lab=ph0}
C {lab_pin.sym} 1220 1710 0 0 {name=l183 lab=plate2_1}
C {lab_pin.sym} 1220 1680 0 0 {name=l184 lab=vdd}
C {pfet.sym} 1600 1680 0 0 {name=MH2_1 model=pmos_lvt l=20n nfin=50}
C {lab_pin.sym} 1620 1650 0 0 {name=l185 lab=plate2_1}
C {lab_pin.sym} 1580 1680 0 0 {name=l186 lab=band1}
C {lab_pin.sym} 1620 1710 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1620 1680 0 0 {name=l188 lab=vdd}
C {nfet.sym} 2000 1680 0 0 {name=ML2_1 model=nmos_lvt l=20n nfin=25}
C {lab_pin.sym} 2020 1650 0 0 {name=l189 lab=plate2_1}
C {lab_pin.sym} 1980 1680 0 0 {name=l190 lab=band1}
C {lab_pin.sym} 2020 1710 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2020 1680 0 0 {name=l192 lab=vss}
C {pfet.sym} 0 1920 0 0 {name=MC2_0 model=pmos_lvt l=20n nfin=250}
C {lab_pin.sym} 20 1890 0 0 {name=l193 lab=plate2_0}
C {lab_pin.sym} -20 1920 0 0 {name=l194 lab=ph0}
C {lab_pin.sym} 20 1950 0 0 {name=l195 lab=plate2_0}
C {lab_pin.sym} 20 1920 0 0 {name=l196 lab=vdd}
C {pfet.sym} 400 1920 0 0 {name=MH2_0 model=pmos_lvt l=20n nfin=25}
C {lab_pin.sym} 420 1890 0 0 {name=l197 lab=plate2_0}
C {lab_pin.sym} 380 1920 0 0 {name=l198 lab=band0}
C {lab_pin.sym} 420 1950 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 420 1920 0 0 {name=l200 lab=vdd}
C {nfet.sym} 800 1920 0 0 {name=ML2_0 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 820 1890 0 0 {name=l201 lab=plate2_0}
C {lab_pin.sym} 780 1920 0 0 {name=l202 lab=band0}
C {lab_pin.sym} 820 1950 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 820 1920 0 0 {name=l204 lab=vss}
C {pfet.sym} 1200 1920 0 0 {name=MBP4_1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 1890 0 0 {name=l205 lab=band4_1}
C {lab_pin.sym} 1180 1920 0 0 {name=l206 lab=band_n4}
C {lab_pin.sym} 1220 1950 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1220 1920 0 0 {name=l208 lab=vdd}
T {first of three stages, fan-out near 6: the pin presents a few fins} 1260 1960 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1920 0 0 {name=MBN4_1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 1890 0 0 {name=l209 lab=band4_1}
C {lab_pin.sym} 1580 1920 0 0 {name=l210 lab=band_n4}
C {lab_pin.sym} 1620 1950 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1620 1920 0 0 {name=l212 lab=vss}
T {equal to MBP} 1660 1960 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1920 0 0 {name=MBP4_2 model=pmos_lvt l=20n nfin=25}
C {lab_pin.sym} 2020 1890 0 0 {name=l213 lab=band4_2}
C {lab_pin.sym} 1980 1920 0 0 {name=l214 lab=band4_1}
C {lab_pin.sym} 2020 1950 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2020 1920 0 0 {name=l216 lab=vdd}
C {nfet.sym} 0 2160 0 0 {name=MBN4_2 model=nmos_lvt l=20n nfin=25}
C {lab_pin.sym} 20 2130 0 0 {name=l217 lab=band4_2}
C {lab_pin.sym} -20 2160 0 0 {name=l218 lab=band4_1}
C {lab_pin.sym} 20 2190 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 20 2160 0 0 {name=l220 lab=vss}
C {pfet.sym} 400 2160 0 0 {name=MBP4_3 model=pmos_lvt l=20n nfin=150}
C {lab_pin.sym} 420 2130 0 0 {name=l221 lab=band4}
C {lab_pin.sym} 380 2160 0 0 {name=l222 lab=band4_2}
C {lab_pin.sym} 420 2190 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 420 2160 0 0 {name=l224 lab=vdd}
T {drives the plate drivers of its bit} 460 2200 0 0 0.2 0.2 {}
C {nfet.sym} 800 2160 0 0 {name=MBN4_3 model=nmos_lvt l=20n nfin=150}
C {lab_pin.sym} 820 2130 0 0 {name=l225 lab=band4}
C {lab_pin.sym} 780 2160 0 0 {name=l226 lab=band4_2}
C {lab_pin.sym} 820 2190 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 820 2160 0 0 {name=l228 lab=vss}
C {pfet.sym} 1200 2160 0 0 {name=MBP3_1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 2130 0 0 {name=l229 lab=band3_1}
C {lab_pin.sym} 1180 2160 0 0 {name=l230 lab=band_n3}
C {lab_pin.sym} 1220 2190 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1220 2160 0 0 {name=l232 lab=vdd}
C {nfet.sym} 1600 2160 0 0 {name=MBN3_1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 2130 0 0 {name=l233 lab=band3_1}
C {lab_pin.sym} 1580 2160 0 0 {name=l234 lab=band_n3}
C {lab_pin.sym} 1620 2190 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1620 2160 0 0 {name=l236 lab=vss}
C {pfet.sym} 2000 2160 0 0 {name=MBP3_2 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2020 2130 0 0 {name=l237 lab=band3_2}
C {lab_pin.sym} 1980 2160 0 0 {name=l238 lab=band3_1}
C {lab_pin.sym} 2020 2190 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 2020 2160 0 0 {name=l240 lab=vdd}
C {nfet.sym} 0 2400 0 0 {name=MBN3_2 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 20 2370 0 0 {name=l241 lab=band3_2}
C {lab_pin.sym} -20 2400 0 0 {name=l242 lab=band3_1}
C {lab_pin.sym} 20 2430 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l244 lab=vss}
C {pfet.sym} 400 2400 0 0 {name=MBP3_3 model=pmos_lvt l=20n nfin=75}
C {lab_pin.sym} 420 2370 0 0 {name=l245 lab=band3}
C {lab_pin.sym} 380 2400 0 0 {name=l246 lab=band3_2}
C {lab_pin.sym} 420 2430 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 420 2400 0 0 {name=l248 lab=vdd}
C {nfet.sym} 800 2400 0 0 {name=MBN3_3 model=nmos_lvt l=20n nfin=75}
C {lab_pin.sym} 820 2370 0 0 {name=l249 lab=band3}
C {lab_pin.sym} 780 2400 0 0 {name=l250 lab=band3_2}
C {lab_pin.sym} 820 2430 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 820 2400 0 0 {name=l252 lab=vss}
C {pfet.sym} 1200 2400 0 0 {name=MBP2_1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 2370 0 0 {name=l253 lab=band2_1}
C {lab_pin.sym} 1180 2400 0 0 {name=l254 lab=band_n2}
C {lab_pin.sym} 1220 2430 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 1220 2400 0 0 {name=l256 lab=vdd}
C {nfet.sym} 1600 2400 0 0 {name=MBN2_1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 2370 0 0 {name=l257 lab=band2_1}
C {lab_pin.sym} 1580 2400 0 0 {name=l258 lab=band_n2}
C {lab_pin.sym} 1620 2430 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1620 2400 0 0 {name=l260 lab=vss}
C {pfet.sym} 2000 2400 0 0 {name=MBP2_2 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2020 2370 0 0 {name=l261 lab=band2_2}
C {lab_pin.sym} 1980 2400 0 0 {name=l262 lab=band2_1}
C {lab_pin.sym} 2020 2430 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 2020 2400 0 0 {name=l264 lab=vdd}
C {nfet.sym} 0 2640 0 0 {name=MBN2_2 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 2610 0 0 {name=l265 lab=band2_2}
C {lab_pin.sym} -20 2640 0 0 {name=l266 lab=band2_1}
C {lab_pin.sym} 20 2670 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 20 2640 0 0 {name=l268 lab=vss}
C {pfet.sym} 400 2640 0 0 {name=MBP2_3 model=pmos_lvt l=20n nfin=38}
C {lab_pin.sym} 420 2610 0 0 {name=l269 lab=band2}
C {lab_pin.sym} 380 2640 0 0 {name=l270 lab=band2_2}
C {lab_pin.sym} 420 2670 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 420 2640 0 0 {name=l272 lab=vdd}
C {nfet.sym} 800 2640 0 0 {name=MBN2_3 model=nmos_lvt l=20n nfin=38}
C {lab_pin.sym} 820 2610 0 0 {name=l273 lab=band2}
C {lab_pin.sym} 780 2640 0 0 {name=l274 lab=band2_2}
C {lab_pin.sym} 820 2670 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 820 2640 0 0 {name=l276 lab=vss}
C {pfet.sym} 1200 2640 0 0 {name=MBP1_1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 2610 0 0 {name=l277 lab=band1_1}
C {lab_pin.sym} 1180 2640 0 0 {name=l278 lab=band_n1}
C {lab_pin.sym} 1220 2670 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 1220 2640 0 0 {name=l280 lab=vdd}
C {nfet.sym} 1600 2640 0 0 {name=MBN1_1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 2610 0 0 {name=l281 lab=band1_1}
C {lab_pin.sym} 1580 2640 0 0 {name=l282 lab=band_n1}
C {lab_pin.sym} 1620 2670 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1620 2640 0 0 {name=l284 lab=vss}
C {pfet.sym} 2000 2640 0 0 {name=MBP1_2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 2610 0 0 {name=l285 lab=band1_2}
C {lab_pin.sym} 1980 2640 0 0 {name=l286 lab=band1_1}
C {lab_pin.sym} 2020 2670 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 2020 2640 0 0 {name=l288 lab=vdd}
C {nfet.sym} 0 2880 0 0 {name=MBN1_2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 2850 0 0 {name=l289 lab=band1_2}
C {lab_pin.sym} -20 2880 0 0 {name=l290 lab=band1_1}
C {lab_pin.sym} 20 2910 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 20 2880 0 0 {name=l292 lab=vss}
C {pfet.sym} 400 2880 0 0 {name=MBP1_3 model=pmos_lvt l=20n nfin=19}
C {lab_pin.sym} 420 2850 0 0 {name=l293 lab=band1}
C {lab_pin.sym} 380 2880 0 0 {name=l294 lab=band1_2}
C {lab_pin.sym} 420 2910 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 420 2880 0 0 {name=l296 lab=vdd}
C {nfet.sym} 800 2880 0 0 {name=MBN1_3 model=nmos_lvt l=20n nfin=19}
C {lab_pin.sym} 820 2850 0 0 {name=l297 lab=band1}
C {lab_pin.sym} 780 2880 0 0 {name=l298 lab=band1_2}
C {lab_pin.sym} 820 2910 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 820 2880 0 0 {name=l300 lab=vss}
C {pfet.sym} 1200 2880 0 0 {name=MBP0_1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 2850 0 0 {name=l301 lab=band0_1}
C {lab_pin.sym} 1180 2880 0 0 {name=l302 lab=band_n0}
C {lab_pin.sym} 1220 2910 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 1220 2880 0 0 {name=l304 lab=vdd}
C {nfet.sym} 1600 2880 0 0 {name=MBN0_1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 2850 0 0 {name=l305 lab=band0_1}
C {lab_pin.sym} 1580 2880 0 0 {name=l306 lab=band_n0}
C {lab_pin.sym} 1620 2910 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 1620 2880 0 0 {name=l308 lab=vss}
C {pfet.sym} 2000 2880 0 0 {name=MBP0_2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 2850 0 0 {name=l309 lab=band0_2}
C {lab_pin.sym} 1980 2880 0 0 {name=l310 lab=band0_1}
C {lab_pin.sym} 2020 2910 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 2020 2880 0 0 {name=l312 lab=vdd}
C {nfet.sym} 0 3120 0 0 {name=MBN0_2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 3090 0 0 {name=l313 lab=band0_2}
C {lab_pin.sym} -20 3120 0 0 {name=l314 lab=band0_1}
C {lab_pin.sym} 20 3150 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 20 3120 0 0 {name=l316 lab=vss}
C {pfet.sym} 400 3120 0 0 {name=MBP0_3 model=pmos_lvt l=20n nfin=9}
C {lab_pin.sym} 420 3090 0 0 {name=l317 lab=band0}
C {lab_pin.sym} 380 3120 0 0 {name=l318 lab=band0_2}
C {lab_pin.sym} 420 3150 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 420 3120 0 0 {name=l320 lab=vdd}
C {nfet.sym} 800 3120 0 0 {name=MBN0_3 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 820 3090 0 0 {name=l321 lab=band0}
C {lab_pin.sym} 780 3120 0 0 {name=l322 lab=band0_2}
C {lab_pin.sym} 820 3150 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 820 3120 0 0 {name=l324 lab=vss}
C {cap.sym} 1200 3120 0 0 {name=CW0 value=\{cwire\}}
C {lab_pin.sym} 1200 3090 0 0 {name=l325 lab=ph0}
C {lab_pin.sym} 1200 3150 0 0 {name=l326 lab=vss}
C {cap.sym} 1600 3120 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 1600 3090 0 0 {name=l327 lab=ph1}
C {lab_pin.sym} 1600 3150 0 0 {name=l328 lab=vss}
C {cap.sym} 2000 3120 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 2000 3090 0 0 {name=l329 lab=ph2}
C {lab_pin.sym} 2000 3150 0 0 {name=l330 lab=vss}
C {cap.sym} 0 3360 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 0 3330 0 0 {name=l331 lab=plate0_4}
C {lab_pin.sym} 0 3390 0 0 {name=l332 lab=vss}
C {cap.sym} 400 3360 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 400 3330 0 0 {name=l333 lab=plate0_3}
C {lab_pin.sym} 400 3390 0 0 {name=l334 lab=vss}
C {cap.sym} 800 3360 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 800 3330 0 0 {name=l335 lab=plate0_2}
C {lab_pin.sym} 800 3390 0 0 {name=l336 lab=vss}
C {cap.sym} 1200 3360 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 1200 3330 0 0 {name=l337 lab=plate0_1}
C {lab_pin.sym} 1200 3390 0 0 {name=l338 lab=vss}
C {cap.sym} 1600 3360 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 1600 3330 0 0 {name=l339 lab=plate0_0}
C {lab_pin.sym} 1600 3390 0 0 {name=l340 lab=vss}
C {cap.sym} 2000 3360 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 2000 3330 0 0 {name=l341 lab=plate1_4}
C {lab_pin.sym} 2000 3390 0 0 {name=l342 lab=vss}
C {cap.sym} 0 3600 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 0 3570 0 0 {name=l343 lab=plate1_3}
C {lab_pin.sym} 0 3630 0 0 {name=l344 lab=vss}
C {cap.sym} 400 3600 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 400 3570 0 0 {name=l345 lab=plate1_2}
C {lab_pin.sym} 400 3630 0 0 {name=l346 lab=vss}
C {cap.sym} 800 3600 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 800 3570 0 0 {name=l347 lab=plate1_1}
C {lab_pin.sym} 800 3630 0 0 {name=l348 lab=vss}
C {cap.sym} 1200 3600 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 1200 3570 0 0 {name=l349 lab=plate1_0}
C {lab_pin.sym} 1200 3630 0 0 {name=l350 lab=vss}
C {cap.sym} 1600 3600 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 1600 3570 0 0 {name=l351 lab=plate2_4}
C {lab_pin.sym} 1600 3630 0 0 {name=l352 lab=vss}
C {cap.sym} 2000 3600 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 2000 3570 0 0 {name=l353 lab=plate2_3}
C {lab_pin.sym} 2000 3630 0 0 {name=l354 lab=vss}
C {cap.sym} 0 3840 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 0 3810 0 0 {name=l355 lab=plate2_2}
C {lab_pin.sym} 0 3870 0 0 {name=l356 lab=vss}
C {cap.sym} 400 3840 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 400 3810 0 0 {name=l357 lab=plate2_1}
C {lab_pin.sym} 400 3870 0 0 {name=l358 lab=vss}
C {cap.sym} 800 3840 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 800 3810 0 0 {name=l359 lab=plate2_0}
C {lab_pin.sym} 800 3870 0 0 {name=l360 lab=vss}
C {cap.sym} 1200 3840 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 1200 3810 0 0 {name=l361 lab=band4_1}
C {lab_pin.sym} 1200 3870 0 0 {name=l362 lab=vss}
C {cap.sym} 1600 3840 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 1600 3810 0 0 {name=l363 lab=band4_2}
C {lab_pin.sym} 1600 3870 0 0 {name=l364 lab=vss}
C {cap.sym} 2000 3840 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 2000 3810 0 0 {name=l365 lab=band4}
C {lab_pin.sym} 2000 3870 0 0 {name=l366 lab=vss}
C {cap.sym} 0 4080 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 0 4050 0 0 {name=l367 lab=band3_1}
C {lab_pin.sym} 0 4110 0 0 {name=l368 lab=vss}
C {cap.sym} 400 4080 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 400 4050 0 0 {name=l369 lab=band3_2}
C {lab_pin.sym} 400 4110 0 0 {name=l370 lab=vss}
C {cap.sym} 800 4080 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 800 4050 0 0 {name=l371 lab=band3}
C {lab_pin.sym} 800 4110 0 0 {name=l372 lab=vss}
C {cap.sym} 1200 4080 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 1200 4050 0 0 {name=l373 lab=band2_1}
C {lab_pin.sym} 1200 4110 0 0 {name=l374 lab=vss}
C {cap.sym} 1600 4080 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 1600 4050 0 0 {name=l375 lab=band2_2}
C {lab_pin.sym} 1600 4110 0 0 {name=l376 lab=vss}
C {cap.sym} 2000 4080 0 0 {name=CW26 value=\{cwire\}}
C {lab_pin.sym} 2000 4050 0 0 {name=l377 lab=band2}
C {lab_pin.sym} 2000 4110 0 0 {name=l378 lab=vss}
C {cap.sym} 0 4320 0 0 {name=CW27 value=\{cwire\}}
C {lab_pin.sym} 0 4290 0 0 {name=l379 lab=band1_1}
C {lab_pin.sym} 0 4350 0 0 {name=l380 lab=vss}
C {cap.sym} 400 4320 0 0 {name=CW28 value=\{cwire\}}
C {lab_pin.sym} 400 4290 0 0 {name=l381 lab=band1_2}
C {lab_pin.sym} 400 4350 0 0 {name=l382 lab=vss}
C {cap.sym} 800 4320 0 0 {name=CW29 value=\{cwire\}}
C {lab_pin.sym} 800 4290 0 0 {name=l383 lab=band1}
C {lab_pin.sym} 800 4350 0 0 {name=l384 lab=vss}
C {cap.sym} 1200 4320 0 0 {name=CW30 value=\{cwire\}}
C {lab_pin.sym} 1200 4290 0 0 {name=l385 lab=band0_1}
C {lab_pin.sym} 1200 4350 0 0 {name=l386 lab=vss}
C {cap.sym} 1600 4320 0 0 {name=CW31 value=\{cwire\}}
C {lab_pin.sym} 1600 4290 0 0 {name=l387 lab=band0_2}
C {lab_pin.sym} 1600 4350 0 0 {name=l388 lab=vss}
C {cap.sym} 2000 4320 0 0 {name=CW32 value=\{cwire\}}
C {lab_pin.sym} 2000 4290 0 0 {name=l389 lab=band0}
C {lab_pin.sym} 2000 4350 0 0 {name=l390 lab=vss}
