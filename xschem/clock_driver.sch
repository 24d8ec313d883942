v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bench clock driver: an inverter of the DCO restorer's output stage} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=a}
C {opin.sym} -200 -110 0 0 {name=p4 lab=y}
C {pfet.sym} 100 60 0 0 {name=Mp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=y}
C {lab_pin.sym} 80 60 0 0 {name=l2 lab=a}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 60 0 1 {name=l4 lab=vdd}
T {nfin=4 ; as the restorer's output stage, which drives this clock in the design} 60 105 0 0 0.15 0.15 {}
C {nfet.sym} 400 60 0 0 {name=Mn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=y}
C {lab_pin.sym} 380 60 0 0 {name=l6 lab=a}
C {lab_pin.sym} 420 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l8 lab=vss}
T {nfin=4 ; as the restorer's output stage, which drives this clock in the design} 360 105 0 0 0.15 0.15 {}
