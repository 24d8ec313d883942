v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Prescaler clock split: two paths of equal depth, so pclk and pclkb cross near the same time} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=clk}
C {opin.sym} -200 -110 0 0 {name=p4 lab=pclk}
C {opin.sym} -200 -80 0 0 {name=p5 lab=pclkb}
C {nfet.sym} 100 60 0 0 {name=Msplit_a_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=clka}
C {lab_pin.sym} 80 60 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 60 0 1 {name=l4 lab=vss}
T {nfin=4 ; drives the 4-fin pclk inverter} 60 105 0 0 0.15 0.15 {}
C {pfet.sym} 400 60 0 0 {name=Msplit_a_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=clka}
C {lab_pin.sym} 380 60 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 90 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 60 0 1 {name=l8 lab=vdd}
T {nfin=4 ; drives the 4-fin pclk inverter} 360 105 0 0 0.15 0.15 {}
C {nfet.sym} 700 60 0 0 {name=Mpclk_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 720 30 0 1 {name=l9 lab=pclk}
C {lab_pin.sym} 680 60 0 0 {name=l10 lab=clka}
C {lab_pin.sym} 720 90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 720 60 0 1 {name=l12 lab=vss}
T {nfin=4 ; 15 fins of clock gates} 660 105 0 0 0.15 0.15 {}
C {pfet.sym} 1000 60 0 0 {name=Mpclk_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 30 0 1 {name=l13 lab=pclk}
C {lab_pin.sym} 980 60 0 0 {name=l14 lab=clka}
C {lab_pin.sym} 1020 90 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 60 0 1 {name=l16 lab=vdd}
T {nfin=4 ; 15 fins of clock gates} 960 105 0 0 0.15 0.15 {}
C {nfet.sym} 100 220 0 0 {name=Msplit_b_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 120 190 0 1 {name=l17 lab=clk}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 120 250 0 1 {name=l19 lab=clkb_pass}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=vss}
T {nfin=4 ; always on, as strong as the inverter it copies} 60 265 0 0 0.15 0.15 {}
C {pfet.sym} 400 220 0 0 {name=Msplit_b_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 190 0 1 {name=l21 lab=clk}
C {lab_pin.sym} 380 220 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l23 lab=clkb_pass}
C {lab_pin.sym} 420 220 0 1 {name=l24 lab=vdd}
T {nfin=4 ; always on, as strong as the inverter it copies} 360 265 0 0 0.15 0.15 {}
C {nfet.sym} 700 220 0 0 {name=Mpclkb_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 720 190 0 1 {name=l25 lab=pclkb}
C {lab_pin.sym} 680 220 0 0 {name=l26 lab=clkb_pass}
C {lab_pin.sym} 720 250 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 720 220 0 1 {name=l28 lab=vss}
T {nfin=4 ; the same load as pclk} 660 265 0 0 0.15 0.15 {}
C {pfet.sym} 1000 220 0 0 {name=Mpclkb_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 190 0 1 {name=l29 lab=pclkb}
C {lab_pin.sym} 980 220 0 0 {name=l30 lab=clkb_pass}
C {lab_pin.sym} 1020 250 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 220 0 1 {name=l32 lab=vdd}
T {nfin=4 ; the same load as pclk} 960 265 0 0 0.15 0.15 {}
C {cap.sym} 100 380 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 100 350 0 1 {name=l33 lab=clka}
C {lab_pin.sym} 100 410 0 1 {name=l34 lab=vss}
C {cap.sym} 220 380 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 220 350 0 1 {name=l35 lab=pclk}
C {lab_pin.sym} 220 410 0 1 {name=l36 lab=vss}
C {cap.sym} 340 380 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 340 350 0 1 {name=l37 lab=clkb_pass}
C {lab_pin.sym} 340 410 0 1 {name=l38 lab=vss}
C {cap.sym} 460 380 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 460 350 0 1 {name=l39 lab=pclkb}
C {lab_pin.sym} 460 410 0 1 {name=l40 lab=vss}
T {wire load} 100 430 0 0 0.15 0.15 {}
