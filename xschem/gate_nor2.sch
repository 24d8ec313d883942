v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-input NOR, minimum size} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=a}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=b}
C {opin.sym} -200 -80 0 0 {name=p5 lab=y}
C {pfet.sym} 100 60 0 0 {name=Mpa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=stack}
C {lab_pin.sym} 80 60 0 0 {name=l2 lab=a}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 60 0 1 {name=l4 lab=vdd}
T {nfin=1 ; minimum: a few fins of gates, settles in a fraction of the 500 ps pout cycle} 60 105 0 0 0.15 0.15 {}
C {pfet.sym} 400 60 0 0 {name=Mpb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=y}
C {lab_pin.sym} 380 60 0 0 {name=l6 lab=b}
C {lab_pin.sym} 420 90 0 1 {name=l7 lab=stack}
C {lab_pin.sym} 420 60 0 1 {name=l8 lab=vdd}
T {nfin=1 ; minimum: a few fins of gates, settles in a fraction of the 500 ps pout cycle} 360 105 0 0 0.15 0.15 {}
C {nfet.sym} 700 60 0 0 {name=Mna model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 30 0 1 {name=l9 lab=y}
C {lab_pin.sym} 680 60 0 0 {name=l10 lab=a}
C {lab_pin.sym} 720 90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 720 60 0 1 {name=l12 lab=vss}
T {nfin=1 ; minimum: a few fins of gates, settles in a fraction of the 500 ps pout cycle} 660 105 0 0 0.15 0.15 {}
C {nfet.sym} 1000 60 0 0 {name=Mnb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 30 0 1 {name=l13 lab=y}
C {lab_pin.sym} 980 60 0 0 {name=l14 lab=b}
C {lab_pin.sym} 1020 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1020 60 0 1 {name=l16 lab=vss}
T {nfin=1 ; minimum: a few fins of gates, settles in a fraction of the 500 ps pout cycle} 960 105 0 0 0.15 0.15 {}
C {cap.sym} 100 220 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 100 190 0 1 {name=l17 lab=y}
C {lab_pin.sym} 100 250 0 1 {name=l18 lab=vss}
C {cap.sym} 220 220 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 220 190 0 1 {name=l19 lab=stack}
C {lab_pin.sym} 220 250 0 1 {name=l20 lab=vss}
T {wire load} 100 270 0 0 0.15 0.15 {}
