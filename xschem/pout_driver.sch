v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pout to the logic's counter clock, inverted} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=in}
C {opin.sym} -200 -110 0 0 {name=p4 lab=out}
C {pfet.sym} 100 60 0 0 {name=Mp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=out}
C {lab_pin.sym} 80 60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 60 0 1 {name=l4 lab=vdd}
T {nfin=1 ; minimum: one standard-cell clock pin (about 0.5 fF) and its wire} 60 105 0 0 0.15 0.15 {}
C {nfet.sym} 400 60 0 0 {name=Mn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 380 60 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l8 lab=vss}
T {nfin=1 ; minimum: one standard-cell clock pin (about 0.5 fF) and its wire} 360 105 0 0 0.15 0.15 {}
C {cap.sym} 100 220 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 100 190 0 1 {name=l9 lab=out}
C {lab_pin.sym} 100 250 0 1 {name=l10 lab=vss}
T {wire load} 100 270 0 0 0.15 0.15 {}
