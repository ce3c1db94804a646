v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn core: the comparator and the integrator network, as laid out in the Magic script} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=DACP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=DACN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=INTP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=INTN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=SHARE}
C {ipin.sym} -400 200 0 0 {name=p6 lab=RST}
C {ipin.sym} -400 240 0 0 {name=p7 lab=CLKC}
C {opin.sym} -400 280 0 0 {name=p8 lab=OUT}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VREFP}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
C {nssar_comparator.sym} 0 0 0 0 {name=xcomparator}
C {lab_pin.sym} -120 10 0 1 {name=l1 lab=DACP}
C {lab_pin.sym} -120 30 0 1 {name=l2 lab=DACN}
C {lab_pin.sym} -120 50 0 1 {name=l3 lab=INTP}
C {lab_pin.sym} -120 70 0 1 {name=l4 lab=INTN}
C {lab_pin.sym} -120 90 0 1 {name=l5 lab=CLKC}
C {lab_pin.sym} 120 10 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} 120 30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 120 50 0 0 {name=l8 lab=VSS}
C {nssar_integrator.sym} 500 0 0 0 {name=xintegrator}
C {lab_pin.sym} 380 10 0 1 {name=l9 lab=DACP}
C {lab_pin.sym} 380 30 0 1 {name=l10 lab=DACN}
C {lab_pin.sym} 380 50 0 1 {name=l11 lab=INTP}
C {lab_pin.sym} 380 70 0 1 {name=l12 lab=INTN}
C {lab_pin.sym} 380 90 0 1 {name=l13 lab=SHARE}
C {lab_pin.sym} 380 110 0 1 {name=l14 lab=RST}
C {lab_pin.sym} 620 10 0 0 {name=l15 lab=VREFP}
C {lab_pin.sym} 620 30 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 620 50 0 0 {name=l17 lab=VSS}
