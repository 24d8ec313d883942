v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dummy load like the prescaler's clock input: its clock split, and the ring's clock gates as capacitors} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=in}
C {nfet.sym} 100 60 0 0 {name=Msplit_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=clka}
C {lab_pin.sym} 80 60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 60 0 1 {name=l4 lab=vss}
T {nfin=4 ; as the prescaler's split inverter} 60 105 0 0 0.15 0.15 {}
C {pfet.sym} 400 60 0 0 {name=Msplit_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=clka}
C {lab_pin.sym} 380 60 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 90 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 60 0 1 {name=l8 lab=vdd}
T {nfin=4 ; as the prescaler's split inverter} 360 105 0 0 0.15 0.15 {}
C {nfet.sym} 700 60 0 0 {name=Mpass_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 720 30 0 1 {name=l9 lab=in}
C {lab_pin.sym} 680 60 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 720 90 0 1 {name=l11 lab=clkb_pass}
C {lab_pin.sym} 720 60 0 1 {name=l12 lab=vss}
T {nfin=4 ; as the prescaler's pass gate} 660 105 0 0 0.15 0.15 {}
C {pfet.sym} 1000 60 0 0 {name=Mpass_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 30 0 1 {name=l13 lab=in}
C {lab_pin.sym} 980 60 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1020 90 0 1 {name=l15 lab=clkb_pass}
C {lab_pin.sym} 1020 60 0 1 {name=l16 lab=vdd}
T {nfin=4 ; as the prescaler's pass gate} 960 105 0 0 0.15 0.15 {}
C {nfet.sym} 100 220 0 0 {name=Mpclk_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 120 190 0 1 {name=l17 lab=pclk}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=clka}
C {lab_pin.sym} 120 250 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=vss}
T {nfin=4 ; as the prescaler's pclk inverter} 60 265 0 0 0.15 0.15 {}
C {pfet.sym} 400 220 0 0 {name=Mpclk_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 190 0 1 {name=l21 lab=pclk}
C {lab_pin.sym} 380 220 0 0 {name=l22 lab=clka}
C {lab_pin.sym} 420 250 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 420 220 0 1 {name=l24 lab=vdd}
T {nfin=4 ; as the prescaler's pclk inverter} 360 265 0 0 0.15 0.15 {}
C {nfet.sym} 700 220 0 0 {name=Mpclkb_n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 720 190 0 1 {name=l25 lab=pclkb}
C {lab_pin.sym} 680 220 0 0 {name=l26 lab=clkb_pass}
C {lab_pin.sym} 720 250 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 720 220 0 1 {name=l28 lab=vss}
T {nfin=4 ; as the prescaler's pclkb inverter} 660 265 0 0 0.15 0.15 {}
C {pfet.sym} 1000 220 0 0 {name=Mpclkb_p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 190 0 1 {name=l29 lab=pclkb}
C {lab_pin.sym} 980 220 0 0 {name=l30 lab=clkb_pass}
C {lab_pin.sym} 1020 250 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 220 0 1 {name=l32 lab=vdd}
T {nfin=4 ; as the prescaler's pclkb inverter} 960 265 0 0 0.15 0.15 {}
C {cap.sym} 100 380 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 100 350 0 1 {name=l33 lab=clka}
C {lab_pin.sym} 100 410 0 1 {name=l34 lab=vss}
C {cap.sym} 220 380 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 220 350 0 1 {name=l35 lab=clkb_pass}
C {lab_pin.sym} 220 410 0 1 {name=l36 lab=vss}
C {cap.sym} 340 380 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 340 350 0 1 {name=l37 lab=pclk}
C {lab_pin.sym} 340 410 0 1 {name=l38 lab=vss}
C {cap.sym} 460 380 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 460 350 0 1 {name=l39 lab=pclkb}
C {lab_pin.sym} 460 410 0 1 {name=l40 lab=vss}
T {wire load} 100 430 0 0 0.15 0.15 {}
C {cap.sym} 700 700 0 0 {name=Cgates_pclk value=\{1f*cfac\}}
C {lab_pin.sym} 700 670 0 1 {name=l900 lab=pclk}
C {lab_pin.sym} 700 730 0 1 {name=l901 lab=vss}
C {cap.sym} 820 700 0 0 {name=Cgates_pclkb value=\{1f*cfac\}}
C {lab_pin.sym} 820 670 0 1 {name=l902 lab=pclkb}
C {lab_pin.sym} 820 730 0 1 {name=l903 lab=vss}
T {the ring's 15 fins of clock gates} 700 750 0 0 0.15 0.15 {}
