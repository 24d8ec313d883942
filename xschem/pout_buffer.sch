v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Prescaler output stage: poutn clocks the toggle flop one inverter ahead of pout} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=in}
C {opin.sym} -200 -110 0 0 {name=p4 lab=poutn}
C {opin.sym} -200 -80 0 0 {name=p5 lab=pout}
C {nfet.sym} 100 60 0 0 {name=Mpoutn_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=poutn}
C {lab_pin.sym} 80 60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 60 0 1 {name=l4 lab=vss}
T {nfin=2 ; drives the 6-fin output stage} 60 105 0 0 0.15 0.15 {}
C {pfet.sym} 400 60 0 0 {name=Mpoutn_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=poutn}
C {lab_pin.sym} 380 60 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 90 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 60 0 1 {name=l8 lab=vdd}
T {nfin=2 ; drives the 6-fin output stage} 360 105 0 0 0.15 0.15 {}
C {nfet.sym} 700 60 0 0 {name=Mpout_n model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 720 30 0 1 {name=l9 lab=pout}
C {lab_pin.sym} 680 60 0 0 {name=l10 lab=poutn}
C {lab_pin.sym} 720 90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 720 60 0 1 {name=l12 lab=vss}
T {nfin=6 ; six TSPC clock pins (42 fins) and the toggle flop} 660 105 0 0 0.15 0.15 {}
C {pfet.sym} 1000 60 0 0 {name=Mpout_p model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1020 30 0 1 {name=l13 lab=pout}
C {lab_pin.sym} 980 60 0 0 {name=l14 lab=poutn}
C {lab_pin.sym} 1020 90 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 60 0 1 {name=l16 lab=vdd}
T {nfin=6 ; six TSPC clock pins (42 fins) and the toggle flop} 960 105 0 0 0.15 0.15 {}
C {cap.sym} 100 220 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 100 190 0 1 {name=l17 lab=poutn}
C {lab_pin.sym} 100 250 0 1 {name=l18 lab=vss}
C {cap.sym} 220 220 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 220 190 0 1 {name=l19 lab=pout}
C {lab_pin.sym} 220 250 0 1 {name=l20 lab=vss}
T {wire load} 100 270 0 0 0.15 0.15 {}
