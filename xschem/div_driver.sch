v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div and divb from the half flag, two equal stages each} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=h}
C {opin.sym} -200 -110 0 0 {name=p4 lab=div}
C {opin.sym} -200 -80 0 0 {name=p5 lab=divb}
C {pfet.sym} 100 60 0 0 {name=Mpre_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=div_pre}
C {lab_pin.sym} 80 60 0 0 {name=l2 lab=h}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 60 0 1 {name=l4 lab=vdd}
T {nfin=1 ; minimum: a few fins of gates, settles in a fraction of the 500 ps pout cycle} 60 105 0 0 0.15 0.15 {}
C {nfet.sym} 400 60 0 0 {name=Mpre_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=div_pre}
C {lab_pin.sym} 380 60 0 0 {name=l6 lab=h}
C {lab_pin.sym} 420 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l8 lab=vss}
T {nfin=1 ; minimum: a few fins of gates, settles in a fraction of the 500 ps pout cycle} 360 105 0 0 0.15 0.15 {}
C {pfet.sym} 700 60 0 0 {name=Mdiv_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 30 0 1 {name=l9 lab=div}
C {lab_pin.sym} 680 60 0 0 {name=l10 lab=div_pre}
C {lab_pin.sym} 720 90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 720 60 0 1 {name=l12 lab=vdd}
T {nfin=2 ; detector input inverters plus wire, near 10 ps edges} 660 105 0 0 0.15 0.15 {}
C {nfet.sym} 1000 60 0 0 {name=Mdiv_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 30 0 1 {name=l13 lab=div}
C {lab_pin.sym} 980 60 0 0 {name=l14 lab=div_pre}
C {lab_pin.sym} 1020 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1020 60 0 1 {name=l16 lab=vss}
T {nfin=2 ; detector input inverters plus wire, near 10 ps edges} 960 105 0 0 0.15 0.15 {}
C {nfet.sym} 100 220 0 0 {name=Mpass_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 120 190 0 1 {name=l17 lab=divb_pre}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 120 250 0 1 {name=l19 lab=h}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=vss}
T {nfin=1 ; always on, matches the delay of Mpre} 60 265 0 0 0.15 0.15 {}
C {pfet.sym} 400 220 0 0 {name=Mpass_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 190 0 1 {name=l21 lab=divb_pre}
C {lab_pin.sym} 380 220 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l23 lab=h}
C {lab_pin.sym} 420 220 0 1 {name=l24 lab=vdd}
T {nfin=1 ; always on, matches the delay of Mpre} 360 265 0 0 0.15 0.15 {}
C {pfet.sym} 700 220 0 0 {name=Mdivb_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 190 0 1 {name=l25 lab=divb}
C {lab_pin.sym} 680 220 0 0 {name=l26 lab=divb_pre}
C {lab_pin.sym} 720 250 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 720 220 0 1 {name=l28 lab=vdd}
T {nfin=2 ; detector input inverters plus wire, near 10 ps edges} 660 265 0 0 0.15 0.15 {}
C {nfet.sym} 1000 220 0 0 {name=Mdivb_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 190 0 1 {name=l29 lab=divb}
C {lab_pin.sym} 980 220 0 0 {name=l30 lab=divb_pre}
C {lab_pin.sym} 1020 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1020 220 0 1 {name=l32 lab=vss}
T {nfin=2 ; detector input inverters plus wire, near 10 ps edges} 960 265 0 0 0.15 0.15 {}
C {cap.sym} 100 380 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 100 350 0 1 {name=l33 lab=div_pre}
C {lab_pin.sym} 100 410 0 1 {name=l34 lab=vss}
C {cap.sym} 220 380 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 220 350 0 1 {name=l35 lab=div}
C {lab_pin.sym} 220 410 0 1 {name=l36 lab=vss}
C {cap.sym} 340 380 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 340 350 0 1 {name=l37 lab=divb_pre}
C {lab_pin.sym} 340 410 0 1 {name=l38 lab=vss}
C {cap.sym} 460 380 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 460 350 0 1 {name=l39 lab=divb}
C {lab_pin.sym} 460 410 0 1 {name=l40 lab=vss}
T {wire load} 100 430 0 0 0.15 0.15 {}
