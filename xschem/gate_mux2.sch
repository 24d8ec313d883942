v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission-gate multiplexer, y = d1 while s is high} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=s}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=sb}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=d1}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=d0}
C {opin.sym} -200 -20 0 0 {name=p7 lab=y}
C {nfet.sym} 100 60 0 0 {name=Mn1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=y}
C {lab_pin.sym} 80 60 0 0 {name=l2 lab=s}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=d1}
C {lab_pin.sym} 120 60 0 1 {name=l4 lab=vss}
T {nfin=1 ; minimum: drives one flop input or one pass gate} 60 105 0 0 0.15 0.15 {}
C {pfet.sym} 400 60 0 0 {name=Mp1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=y}
C {lab_pin.sym} 380 60 0 0 {name=l6 lab=sb}
C {lab_pin.sym} 420 90 0 1 {name=l7 lab=d1}
C {lab_pin.sym} 420 60 0 1 {name=l8 lab=vdd}
T {nfin=1 ; minimum: drives one flop input or one pass gate} 360 105 0 0 0.15 0.15 {}
C {nfet.sym} 700 60 0 0 {name=Mn0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 30 0 1 {name=l9 lab=y}
C {lab_pin.sym} 680 60 0 0 {name=l10 lab=sb}
C {lab_pin.sym} 720 90 0 1 {name=l11 lab=d0}
C {lab_pin.sym} 720 60 0 1 {name=l12 lab=vss}
T {nfin=1 ; minimum: drives one flop input or one pass gate} 660 105 0 0 0.15 0.15 {}
C {pfet.sym} 1000 60 0 0 {name=Mp0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 30 0 1 {name=l13 lab=y}
C {lab_pin.sym} 980 60 0 0 {name=l14 lab=s}
C {lab_pin.sym} 1020 90 0 1 {name=l15 lab=d0}
C {lab_pin.sym} 1020 60 0 1 {name=l16 lab=vdd}
T {nfin=1 ; minimum: drives one flop input or one pass gate} 960 105 0 0 0.15 0.15 {}
C {cap.sym} 100 220 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 100 190 0 1 {name=l17 lab=y}
C {lab_pin.sym} 100 250 0 1 {name=l18 lab=vss}
T {wire load} 100 270 0 0 0.15 0.15 {}
