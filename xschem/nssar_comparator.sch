v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=DACP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=DACN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INTP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INTN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=CLKC}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUT}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {DAC pair (1x)} 0 -260 0 0 0.3 0.3 {}
T {1u units keep the integration caps, and so the energy, small.} 0 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -150 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -180 0 0 {name=l9 lab=P}
C {lab_pin.sym} 20 -150 0 1 {name=l10 lab=DACP}
C {lab_pin.sym} 60 -120 0 0 {name=l11 lab=SA1}
C {lab_pin.sym} 60 -150 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -150 0 0 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -180 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 220 -150 0 1 {name=l14 lab=DACN}
C {lab_pin.sym} 260 -120 0 0 {name=l15 lab=SA2}
C {lab_pin.sym} 260 -150 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=MTA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -30 0 0 {name=l17 lab=SA1}
C {lab_pin.sym} 20 0 0 1 {name=l18 lab=CLKC}
C {lab_pin.sym} 60 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 60 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MTA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l21 lab=SA2}
C {lab_pin.sym} 220 0 0 1 {name=l22 lab=CLKC}
C {lab_pin.sym} 260 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 260 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 120 0 0 {name=MEA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 90 0 0 {name=l25 lab=SA1}
C {lab_pin.sym} 120 120 0 1 {name=l26 lab=CLKB}
C {lab_pin.sym} 160 150 0 0 {name=l27 lab=SA2}
C {lab_pin.sym} 160 120 0 0 {name=l28 lab=VSS}
T {Integrator pair (4x), four units a side} 460 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=MB1[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l29 lab=P}
C {lab_pin.sym} 480 -150 0 1 {name=l30 lab=INTP}
C {lab_pin.sym} 520 -120 0 0 {name=l31 lab=SB1}
C {lab_pin.sym} 520 -150 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -150 0 0 {name=MB2[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l33 lab=Q}
C {lab_pin.sym} 680 -150 0 1 {name=l34 lab=INTN}
C {lab_pin.sym} 720 -120 0 0 {name=l35 lab=SB2}
C {lab_pin.sym} 720 -150 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MTB1[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l37 lab=SB1}
C {lab_pin.sym} 480 0 0 1 {name=l38 lab=CLKC}
C {lab_pin.sym} 520 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MTB2[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l41 lab=SB2}
C {lab_pin.sym} 680 0 0 1 {name=l42 lab=CLKC}
C {lab_pin.sym} 720 30 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MEB[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l45 lab=SB1}
C {lab_pin.sym} 580 120 0 1 {name=l46 lab=CLKB}
C {lab_pin.sym} 620 150 0 0 {name=l47 lab=SB2}
C {lab_pin.sym} 620 120 0 0 {name=l48 lab=VSS}
T {Each input device has its own clocked tail of equal width. The tail works as a triode
degeneration whose ratio to the input width keeps G flat against the integrator common mode.} 0 200 0 0 0.2 0.2 {}
T {The tail nodes float up while CLKC is low and would keep the last input. MEA and MEB
short the tail nodes of each pair in reset, which removes that memory.} 0 250 0 0 0.2 0.2 {}
T {Integration caps} 920 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 960 -150 0 0 {name=C1 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -180 0 0 {name=l49 lab=P}
C {lab_pin.sym} 960 -120 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1060 -150 0 0 {name=C2 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -180 0 0 {name=l51 lab=Q}
C {lab_pin.sym} 1060 -120 0 0 {name=l52 lab=VSS}
T {About 30 fF stretch the integration to well past the
clock edge, so most of the signal is gathered while the
pairs are in saturation. With the bare node capacitance
the pairs went to triode first and G fell with the
integrator common mode.} 920 -60 0 0 0.2 0.2 {}
T {StrongARM latch} 1300 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -450 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -480 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1320 -450 0 1 {name=l54 lab=CLKC}
C {lab_pin.sym} 1360 -420 0 0 {name=l55 lab=P}
C {lab_pin.sym} 1360 -450 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -450 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -480 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1520 -450 0 1 {name=l58 lab=CLKC}
C {lab_pin.sym} 1560 -420 0 0 {name=l59 lab=Q}
C {lab_pin.sym} 1560 -450 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -450 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -480 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1720 -450 0 1 {name=l62 lab=CLKC}
C {lab_pin.sym} 1760 -420 0 0 {name=l63 lab=LP}
C {lab_pin.sym} 1760 -450 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -450 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -480 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1920 -450 0 1 {name=l66 lab=CLKC}
C {lab_pin.sym} 1960 -420 0 0 {name=l67 lab=LN}
C {lab_pin.sym} 1960 -450 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -300 0 0 {name=MP1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -330 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1320 -300 0 1 {name=l70 lab=LN}
C {lab_pin.sym} 1360 -270 0 0 {name=l71 lab=LP}
C {lab_pin.sym} 1360 -300 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -300 0 0 {name=MP2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -330 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1520 -300 0 1 {name=l74 lab=LP}
C {lab_pin.sym} 1560 -270 0 0 {name=l75 lab=LN}
C {lab_pin.sym} 1560 -300 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -150 0 0 {name=MN1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -180 0 0 {name=l77 lab=LP}
C {lab_pin.sym} 1320 -150 0 1 {name=l78 lab=LN}
C {lab_pin.sym} 1360 -120 0 0 {name=l79 lab=P}
C {lab_pin.sym} 1360 -150 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -150 0 0 {name=MN2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -180 0 0 {name=l81 lab=LN}
C {lab_pin.sym} 1520 -150 0 1 {name=l82 lab=LP}
C {lab_pin.sym} 1560 -120 0 0 {name=l83 lab=Q}
C {lab_pin.sym} 1560 -150 0 0 {name=l84 lab=VSS}
T {The latch regenerates in subthreshold at ss_cold. The drawn core puts
about 20 fF of wiring on LP and LN, so the cross pairs are 12u: at 3u the
decision took 2.3 ns from CLKC at ss_cold, extracted.} 1740 -300 0 0 0.2 0.2 {}
T {Reset clock} 1300 20 0 0 0.3 0.3 {}
T {CLKB turns the tail equalizers off as CLKC rises. At 0.5u the NMOS let CLKB
fall 0.4 ns late at ss_cold under 48 fF of drawn wiring, the equalizers
stayed on into the compare.} 1300 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 100 0 0 {name=MI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 70 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1320 100 0 1 {name=l86 lab=CLKC}
C {lab_pin.sym} 1360 130 0 0 {name=l87 lab=CLKB}
C {lab_pin.sym} 1360 100 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 200 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 170 0 0 {name=l89 lab=CLKB}
C {lab_pin.sym} 1320 200 0 1 {name=l90 lab=CLKC}
C {lab_pin.sym} 1360 230 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1360 200 0 0 {name=l92 lab=VSS}
T {Output inverters} 1600 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 100 0 0 {name=MV2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 70 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1620 100 0 1 {name=l94 lab=LP}
C {lab_pin.sym} 1660 130 0 0 {name=l95 lab=SP}
C {lab_pin.sym} 1660 100 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 200 0 0 {name=MV1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 170 0 0 {name=l97 lab=SP}
C {lab_pin.sym} 1620 200 0 1 {name=l98 lab=LP}
C {lab_pin.sym} 1660 230 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1660 200 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 100 0 0 {name=MV4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 70 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1820 100 0 1 {name=l102 lab=LN}
C {lab_pin.sym} 1860 130 0 0 {name=l103 lab=SN}
C {lab_pin.sym} 1860 100 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 200 0 0 {name=MV3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 170 0 0 {name=l105 lab=SN}
C {lab_pin.sym} 1820 200 0 1 {name=l106 lab=LN}
C {lab_pin.sym} 1860 230 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1860 200 0 0 {name=l108 lab=VSS}
T {The inverters isolate LP and LN from the state-dependent load of the output stage.
An SR latch on them biased the next decision enough to flip it at 1 mV.} 1600 270 0 0 0.2 0.2 {}
T {Output driver} 2200 -560 0 0 0.3 0.3 {}
T {SP pulls OUT down and, through SPB, OUTB up, and SN the reverse. Both drive together, so neither edge waits
for a stacked PMOS. CMP carries twelve logic inputs and about 12 fF of wire. The rising edge has one more
inverter, so its PMOS and the inverters are twice the first sizes.} 2200 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -400 0 0 {name=MW2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -430 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 2220 -400 0 1 {name=l142 lab=SP}
C {lab_pin.sym} 2260 -370 0 0 {name=l143 lab=SPB}
C {lab_pin.sym} 2260 -400 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -280 0 0 {name=MW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -310 0 0 {name=l145 lab=SPB}
C {lab_pin.sym} 2220 -280 0 1 {name=l146 lab=SP}
C {lab_pin.sym} 2260 -250 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 2260 -280 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -400 0 0 {name=MW4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -430 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 2420 -400 0 1 {name=l150 lab=SN}
C {lab_pin.sym} 2460 -370 0 0 {name=l151 lab=SNB}
C {lab_pin.sym} 2460 -400 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -280 0 0 {name=MW3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 -310 0 0 {name=l153 lab=SNB}
C {lab_pin.sym} 2420 -280 0 1 {name=l154 lab=SN}
C {lab_pin.sym} 2460 -250 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 2460 -280 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -400 0 0 {name=MO1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -430 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 2620 -400 0 1 {name=l158 lab=SNB}
C {lab_pin.sym} 2660 -370 0 0 {name=l159 lab=OUT}
C {lab_pin.sym} 2660 -400 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -280 0 0 {name=MO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -310 0 0 {name=l161 lab=OUT}
C {lab_pin.sym} 2620 -280 0 1 {name=l162 lab=SP}
C {lab_pin.sym} 2660 -250 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 2660 -280 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -400 0 0 {name=MO3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 -430 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 2820 -400 0 1 {name=l166 lab=SPB}
C {lab_pin.sym} 2860 -370 0 0 {name=l167 lab=OUTB}
C {lab_pin.sym} 2860 -400 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -280 0 0 {name=MO4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -310 0 0 {name=l169 lab=OUTB}
C {lab_pin.sym} 2820 -280 0 1 {name=l170 lab=SN}
C {lab_pin.sym} 2860 -250 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 2860 -280 0 0 {name=l172 lab=VSS}
T {Keeper, holds OUT while CLKC is low and every driver is off} 2200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l174 lab=OUTB}
C {lab_pin.sym} 2260 30 0 0 {name=l175 lab=OUT}
C {lab_pin.sym} 2260 0 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 120 0 0 {name=MK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 90 0 0 {name=l177 lab=OUT}
C {lab_pin.sym} 2220 120 0 1 {name=l178 lab=OUTB}
C {lab_pin.sym} 2260 150 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 2260 120 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 0 0 0 {name=MK4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 2420 0 0 1 {name=l182 lab=OUT}
C {lab_pin.sym} 2460 30 0 0 {name=l183 lab=OUTB}
C {lab_pin.sym} 2460 0 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 120 0 0 {name=MK3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 90 0 0 {name=l185 lab=OUTB}
C {lab_pin.sym} 2420 120 0 1 {name=l186 lab=OUT}
C {lab_pin.sym} 2460 150 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 2460 120 0 0 {name=l188 lab=VSS}
