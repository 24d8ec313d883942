v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {opin.sym} -400 120 0 0 {name=p4 lab=out}
C {pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {nfin=3 ; self-biased at its trip point by R1} 60 40 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=M2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {nfin=3 ; equal to M1, trip near vdd/2} 460 40 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=M3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {nfin=4 ; drives the output buffer (7/8 fins) or the prescaler's clock split} 860 40 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=M4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {nfin=4 ; equal to M3} 1260 40 0 0 0.2 0.2 {}
C {cap.sym} 0 240 0 0 {name=C1 value=\{10f*cfac\}}
C {lab_pin.sym} 0 210 0 0 {name=l17 lab=in}
C {lab_pin.sym} 0 270 0 0 {name=l18 lab=gate}
T {AC coupling, 20x the gate load} 60 280 0 0 0.2 0.2 {}
C {res.sym} 400 240 0 0 {name=R1 value=\{200k*rfac\}}
C {lab_pin.sym} 400 210 0 0 {name=l19 lab=gate}
C {lab_pin.sym} 400 270 0 0 {name=l20 lab=mid}
T {self-bias; high-pass corner near 0.5 GHz with the Miller gain} 460 280 0 0 0.2 0.2 {}
C {cap.sym} 0 480 0 0 {name=CW0 value=\{cwire\}}
C {lab_pin.sym} 0 450 0 0 {name=l21 lab=gate}
C {lab_pin.sym} 0 510 0 0 {name=l22 lab=vss}
T {wire load} 60 520 0 0 0.2 0.2 {}
C {cap.sym} 400 480 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 400 450 0 0 {name=l23 lab=mid}
C {lab_pin.sym} 400 510 0 0 {name=l24 lab=vss}
T {wire load} 460 520 0 0 0.2 0.2 {}
C {cap.sym} 800 480 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 800 450 0 0 {name=l25 lab=out}
C {lab_pin.sym} 800 510 0 0 {name=l26 lab=vss}
T {wire load} 860 520 0 0 0.2 0.2 {}
