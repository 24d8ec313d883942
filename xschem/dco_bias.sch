v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pmid1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {nfin=32 ; mirror diode, lower half of a two-device stack: the stack's low DIBL keeps M2 equal to M1 when M2 runs short of headroom (ss -40 C)} 60 40 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=M2 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=pmid2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {nfin=32 ; 1:1 copy of M1 into the Vgs branch, stacked like M1} 460 40 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=M3 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=nfollow}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=nref}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {nfin=64 ; source follower closing the Vgs(M4)/R1 loop; wide for a low Vgs, which is the headroom of M2} 860 40 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=M4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=ncas4}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=nref}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {nfin=4 ; its Vgs across R1 sets the current; 4 fins at 8 uA sit near the zero-TC point} 1260 40 0 0 0.2 0.2 {}
C {nfet.sym} 1600 0 0 0 {name=M5 model=nmos_lvt l=20n nfin=60}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=ncas5}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=nref}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {nfin=60 ; 15x M4: 130 uA into the DAC diode, so ibias recovers from vring steps in about 0.25 ns} 1660 40 0 0 0.2 0.2 {}
C {pfet.sym} 2000 0 0 0 {name=M6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=pgate}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {nfin=1 ; off switch, only holds pgate at vdd} 2060 40 0 0 0.2 0.2 {}
C {res.sym} 0 240 0 0 {name=R1 value=\{34k*rfac\}}
C {lab_pin.sym} 0 210 0 0 {name=l25 lab=nref}
C {lab_pin.sym} 0 270 0 0 {name=l26 lab=vss}
T {Vgs(M4)/R1 is the core current, about 8 uA} 60 280 0 0 0.2 0.2 {}
C {res.sym} 400 240 0 0 {name=R2 value=\{1meg*rfac\}}
C {lab_pin.sym} 400 210 0 0 {name=l27 lab=en}
C {lab_pin.sym} 400 270 0 0 {name=l28 lab=nfollow}
T {start-up: lifts nfollow from the zero-current state, 1 % of the core current in operation} 460 280 0 0 0.2 0.2 {}
C {cap.sym} 800 240 0 0 {name=C1 value=\{50f*cfac\}}
C {lab_pin.sym} 800 210 0 0 {name=l29 lab=nfollow}
C {lab_pin.sym} 800 270 0 0 {name=l30 lab=vss}
T {dominant pole of the M3-M4 loop; without it the core oscillates once M5 loads nref} 860 280 0 0 0.2 0.2 {}
C {cap.sym} 0 480 0 0 {name=CW0 value=\{cwire\}}
C {lab_pin.sym} 0 450 0 0 {name=l31 lab=pgate}
C {lab_pin.sym} 0 510 0 0 {name=l32 lab=vss}
T {wire load} 60 520 0 0 0.2 0.2 {}
C {cap.sym} 400 480 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 400 450 0 0 {name=l33 lab=nfollow}
C {lab_pin.sym} 400 510 0 0 {name=l34 lab=vss}
T {wire load} 460 520 0 0 0.2 0.2 {}
C {cap.sym} 800 480 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 800 450 0 0 {name=l35 lab=nref}
C {lab_pin.sym} 800 510 0 0 {name=l36 lab=vss}
T {wire load} 860 520 0 0 0.2 0.2 {}
C {pfet.sym} 0 720 0 0 {name=M1B model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 690 0 0 {name=l37 lab=pgate}
C {lab_pin.sym} -20 720 0 0 {name=l38 lab=pgate}
C {lab_pin.sym} 20 750 0 0 {name=l39 lab=pmid1}
C {lab_pin.sym} 20 720 0 0 {name=l40 lab=vdd}
T {nfin=32 ; upper half of the M1 stack} 60 760 0 0 0.2 0.2 {}
C {pfet.sym} 400 720 0 0 {name=M2B model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 420 690 0 0 {name=l41 lab=nfollow}
C {lab_pin.sym} 380 720 0 0 {name=l42 lab=pgate}
C {lab_pin.sym} 420 750 0 0 {name=l43 lab=pmid2}
C {lab_pin.sym} 420 720 0 0 {name=l44 lab=vdd}
T {nfin=32 ; upper half of the M2 stack} 460 760 0 0 0.2 0.2 {}
C {nfet.sym} 800 720 0 0 {name=M7 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 820 690 0 0 {name=l45 lab=nfollow}
C {lab_pin.sym} 780 720 0 0 {name=l46 lab=nfollow}
C {lab_pin.sym} 820 750 0 0 {name=l47 lab=ncas4}
C {lab_pin.sym} 820 720 0 0 {name=l48 lab=vss}
T {nfin=16 ; cascode of M4, gate on nfollow like M8} 860 760 0 0 0.2 0.2 {}
C {nfet.sym} 1200 720 0 0 {name=M8 model=nmos_lvt l=20n nfin=240}
C {lab_pin.sym} 1220 690 0 0 {name=l49 lab=ibias}
C {lab_pin.sym} 1180 720 0 0 {name=l50 lab=nfollow}
C {lab_pin.sym} 1220 750 0 0 {name=l51 lab=ncas5}
C {lab_pin.sym} 1220 720 0 0 {name=l52 lab=vss}
T {nfin=240 ; cascode of M5 at the density of M7: M5 sees the drain voltage of M4 whatever the DAC diode needs} 1260 760 0 0 0.2 0.2 {}
C {cap.sym} 1200 480 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 1200 450 0 0 {name=l53 lab=ncas4}
C {lab_pin.sym} 1200 510 0 0 {name=l54 lab=vss}
T {wire load} 1260 520 0 0 0.2 0.2 {}
C {cap.sym} 1600 480 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 1600 450 0 0 {name=l55 lab=ncas5}
C {lab_pin.sym} 1600 510 0 0 {name=l56 lab=vss}
T {wire load} 1660 520 0 0 0.2 0.2 {}
