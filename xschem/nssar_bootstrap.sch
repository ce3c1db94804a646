v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=BP[8:0]}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TRACK}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {Bootstrapped input switch, one side} -400 -300 0 0 0.4 0.4 {}
T {Booster} 0 -120 0 0 0.3 0.3 {}
T {The capacitor charges to VDD while TRACK is low. Its bottom plate then goes to VIN and lifts gate to VIN + VDD.} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=TRACK}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=track_n}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l10 lab=track_n}
C {lab_pin.sym} -20 120 0 0 {name=l11 lab=TRACK}
C {lab_pin.sym} 20 150 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l15 lab=track_n}
C {lab_pin.sym} 220 30 0 1 {name=l16 lab=track_buf}
C {lab_pin.sym} 220 0 0 1 {name=l17 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MI2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l18 lab=track_buf}
C {lab_pin.sym} 180 120 0 0 {name=l19 lab=track_n}
C {lab_pin.sym} 220 150 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 220 120 0 1 {name=l21 lab=VSS}
T {Bottom-plate hold} 400 -120 0 0 0.3 0.3 {}
T {MBOT stays on until the boosted gate itself crosses the threshold of the thick inverter MSN/MSP, so it holds} 400 -80 0 0 0.2 0.2 {}
T {boost_bottom while MSW hands the capacitor's charge to about 100 fF of finger gates. Released at the TRACK edge,} 400 -55 0 0 0.2 0.2 {}
T {boost_bottom fell to -0.42 V at ss_cold (bootstrap scratch bench). MBOT is 8 um because it sinks that charge} 400 -30 0 0 0.2 0.2 {}
T {with under 40 mV, and the weak MST spreads the hand-over over about 0.3 ns. The inverter is thick oxide because} 400 -5 0 0 0.2 0.2 {}
T {its gate reaches VIN + VDD. MSP is minimum width to keep its charge off bottom_on as gate rises.} 400 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 120 0 0 {name=MSP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 380 120 0 0 {name=l23 lab=gate}
C {lab_pin.sym} 420 150 0 1 {name=l24 lab=bottom_on}
C {lab_pin.sym} 420 120 0 1 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 240 0 0 {name=MSN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l30 lab=bottom_on}
C {lab_pin.sym} 380 240 0 0 {name=l31 lab=gate}
C {lab_pin.sym} 420 270 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 420 240 0 1 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MBOT l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l38 lab=boost_bottom}
C {lab_pin.sym} -20 480 0 0 {name=l39 lab=bottom_on}
C {lab_pin.sym} 20 510 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l41 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=MTOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 180 480 0 0 {name=l43 lab=gate}
C {lab_pin.sym} 220 510 0 1 {name=l44 lab=boost_top}
C {lab_pin.sym} 220 480 0 1 {name=l45 lab=boost_top}
C {sg13g2_pr/cap_cmim.sym} 400 480 0 0 {name=MC model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 400 450 0 1 {name=l46 lab=boost_top}
C {lab_pin.sym} 400 510 0 1 {name=l47 lab=boost_bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=MIN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l48 lab=boost_bottom}
C {lab_pin.sym} 580 480 0 0 {name=l49 lab=gate}
C {lab_pin.sym} 620 510 0 1 {name=l50 lab=VIN}
C {lab_pin.sym} 620 480 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=MSW l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l52 lab=boost_top}
C {lab_pin.sym} -20 680 0 0 {name=l53 lab=switch_gate}
C {lab_pin.sym} 20 710 0 1 {name=l54 lab=gate}
C {lab_pin.sym} 20 680 0 1 {name=l55 lab=boost_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 680 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=l56 lab=boost_top}
C {lab_pin.sym} 180 680 0 0 {name=l57 lab=gate}
C {lab_pin.sym} 220 710 0 1 {name=l58 lab=switch_gate}
C {lab_pin.sym} 220 680 0 1 {name=l59 lab=boost_top}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 680 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 650 0 1 {name=l60 lab=switch_gate}
C {lab_pin.sym} 380 680 0 0 {name=l61 lab=gate}
C {lab_pin.sym} 420 710 0 1 {name=l62 lab=boost_bottom}
C {lab_pin.sym} 420 680 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 680 0 0 {name=MST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 650 0 1 {name=l64 lab=switch_gate}
C {lab_pin.sym} 580 680 0 0 {name=l65 lab=track_buf}
C {lab_pin.sym} 620 710 0 1 {name=l66 lab=boost_bottom}
C {lab_pin.sym} 620 680 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 680 0 0 {name=MREL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 650 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 780 680 0 0 {name=l69 lab=track_buf}
C {lab_pin.sym} 820 710 0 1 {name=l70 lab=switch_gate}
C {lab_pin.sym} 820 680 0 1 {name=l71 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MDIS l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l72 lab=gate}
C {lab_pin.sym} -20 880 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 20 910 0 1 {name=l74 lab=discharge_mid}
C {lab_pin.sym} 20 880 0 1 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MDSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l112 lab=discharge_mid}
C {lab_pin.sym} -20 1000 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 20 1030 0 1 {name=l114 lab=discharge_drive}
C {lab_pin.sym} 20 1000 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MDDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l117 lab=track_n}
C {lab_pin.sym} 220 1030 0 1 {name=l118 lab=discharge_drive}
C {lab_pin.sym} 220 1000 0 1 {name=l119 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1120 0 0 {name=MDDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1090 0 1 {name=l120 lab=discharge_drive}
C {lab_pin.sym} 180 1120 0 0 {name=l121 lab=track_n}
C {lab_pin.sym} 220 1150 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 220 1120 0 1 {name=l123 lab=VSS}
T {0.79 pF, about ten times the gate load: gate - VIN = 1.11 V at tt (dac bench)} 440 440 0 0 0.2 0.2 {}
T {MREL frees switch_gate at turn-off. Without it gate and boost_top discharge together and the booster stalls near 0.6 V.} 1000 680 0 0 0.2 0.2 {}
T {Gate discharge. gate falls from VIN + VDD, 2.1 V at ff_hot, while the path conducts. Thick-oxide MDIS takes that drop} 300 860 0 0 0.2 0.2 {}
T {and keeps discharge_mid below VDD less its threshold, so thin MDSW and its own driver stay within the supply.} 300 885 0 0 0.2 0.2 {}
T {MDIS is 8 um because a thick device drives about an eighth of a thin one. The fingers are below 0.3 V 1.07 ns after TRACK falls at ss_cold (dac bench).} 300 910 0 0 0.2 0.2 {}
T {MI2 pulls down weakly so track_buf falls no faster than gate can follow.} 300 935 0 0 0.2 0.2 {}
T {Input fingers} 1000 440 0 0 0.3 0.3 {}
T {Widths follow the bit weight from the 0.15 um minimum, 38.4 um in all. Through 50 ohm and the top-plate preset the plates settle} 1000 480 0 0 0.2 0.2 {}
T {to within 0.05 mV of VIN in 3.125 ns at every corner. Peak gate to drain 1.21 V at ff_hot (dac bench).} 1000 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MF8 l=0.13u w=19.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l76 lab=BP[8]}
C {lab_pin.sym} 980 600 0 0 {name=l77 lab=gate}
C {lab_pin.sym} 1020 630 0 1 {name=l78 lab=VIN}
C {lab_pin.sym} 1020 600 0 1 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MF7 l=0.13u w=9.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l80 lab=BP[7]}
C {lab_pin.sym} 1180 600 0 0 {name=l81 lab=gate}
C {lab_pin.sym} 1220 630 0 1 {name=l82 lab=VIN}
C {lab_pin.sym} 1220 600 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MF6 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l84 lab=BP[6]}
C {lab_pin.sym} 1380 600 0 0 {name=l85 lab=gate}
C {lab_pin.sym} 1420 630 0 1 {name=l86 lab=VIN}
C {lab_pin.sym} 1420 600 0 1 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MF5 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l88 lab=BP[5]}
C {lab_pin.sym} 1580 600 0 0 {name=l89 lab=gate}
C {lab_pin.sym} 1620 630 0 1 {name=l90 lab=VIN}
C {lab_pin.sym} 1620 600 0 1 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MF4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l92 lab=BP[4]}
C {lab_pin.sym} 1780 600 0 0 {name=l93 lab=gate}
C {lab_pin.sym} 1820 630 0 1 {name=l94 lab=VIN}
C {lab_pin.sym} 1820 600 0 1 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MF3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l96 lab=BP[3]}
C {lab_pin.sym} 1980 600 0 0 {name=l97 lab=gate}
C {lab_pin.sym} 2020 630 0 1 {name=l98 lab=VIN}
C {lab_pin.sym} 2020 600 0 1 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l100 lab=BP[2]}
C {lab_pin.sym} 2180 600 0 0 {name=l101 lab=gate}
C {lab_pin.sym} 2220 630 0 1 {name=l102 lab=VIN}
C {lab_pin.sym} 2220 600 0 1 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l104 lab=BP[1]}
C {lab_pin.sym} 2380 600 0 0 {name=l105 lab=gate}
C {lab_pin.sym} 2420 630 0 1 {name=l106 lab=VIN}
C {lab_pin.sym} 2420 600 0 1 {name=l107 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MF0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l108 lab=BP[0]}
C {lab_pin.sym} 2580 600 0 0 {name=l109 lab=gate}
C {lab_pin.sym} 2620 630 0 1 {name=l110 lab=VIN}
C {lab_pin.sym} 2620 600 0 1 {name=l111 lab=VSS}
