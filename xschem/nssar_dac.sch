v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=BP[8:0]}
C {ipin.sym} -400 80 0 0 {name=p3 lab=UP[8:0]}
C {ipin.sym} -400 120 0 0 {name=p4 lab=DN[8:0]}
C {ipin.sym} -400 160 0 0 {name=p5 lab=PRESET}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VREFP}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VREFN}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
T {Capacitive DAC, one side} -400 -700 0 0 0.4 0.4 {}
T {Unit array} 0 -560 0 0 0.3 0.3 {}
T {One 1.8 um x 1.8 um cap_cmim instance a unit, so every unit draws its own mismatch} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C8[127:0] model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l10 lab=TOP}
C {lab_pin.sym} 0 -370 0 1 {name=l11 lab=BP[8]}
C {sg13g2_pr/cap_cmim.sym} 160 -400 0 0 {name=C7[63:0] model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 160 -430 0 1 {name=l12 lab=TOP}
C {lab_pin.sym} 160 -370 0 1 {name=l13 lab=BP[7]}
C {sg13g2_pr/cap_cmim.sym} 320 -400 0 0 {name=C6[31:0] model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l14 lab=TOP}
C {lab_pin.sym} 320 -370 0 1 {name=l15 lab=BP[6]}
C {sg13g2_pr/cap_cmim.sym} 480 -400 0 0 {name=C5[15:0] model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 480 -430 0 1 {name=l16 lab=TOP}
C {lab_pin.sym} 480 -370 0 1 {name=l17 lab=BP[5]}
C {sg13g2_pr/cap_cmim.sym} 640 -400 0 0 {name=C4[7:0] model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 640 -430 0 1 {name=l18 lab=TOP}
C {lab_pin.sym} 640 -370 0 1 {name=l19 lab=BP[4]}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 0 {name=C3[3:0] model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 1 {name=l20 lab=TOP}
C {lab_pin.sym} 800 -370 0 1 {name=l21 lab=BP[3]}
C {sg13g2_pr/cap_cmim.sym} 960 -400 0 0 {name=C2[1:0] model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -430 0 1 {name=l22 lab=TOP}
C {lab_pin.sym} 960 -370 0 1 {name=l23 lab=BP[2]}
C {sg13g2_pr/cap_cmim.sym} 1120 -400 0 0 {name=C1 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l24 lab=TOP}
C {lab_pin.sym} 1120 -370 0 1 {name=l25 lab=BP[1]}
C {sg13g2_pr/cap_cmim.sym} 1280 -400 0 0 {name=C0 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -430 0 1 {name=l26 lab=TOP}
C {lab_pin.sym} 1280 -370 0 1 {name=l27 lab=BP[0]}
T {Bit drivers} 0 -160 0 0 0.3 0.3 {}
T {Bits 8 to 6. UP enters the NAND3 directly, so the pull-up turns off at once, and through two inverters, so at the reset edge it} 0 -120 0 0 0.2 0.2 {}
T {turns on only after allow has fallen. The pull-downs turn on through a weak PMOS, so a falling bit moves the top plate slowly.} 0 -95 0 0 0.2 0.2 {}
T {Bits 5 to 0. One NAND2 of UP and allow, with a narrow long device on UP. At the reset edge pull_up_n then falls so slowly that} 2100 -120 0 0 0.2 0.2 {}
T {allow takes it back before the pull-up conducts. These plates hold 32 units together, so DN drives their pull-downs directly.} 2100 -95 0 0 0.2 0.2 {}
T {Pull-ups have their well on VREFP. They recharge each bit's full capacitance in the reset, about 1.1 ns once the preset is up:} 0 1000 0 0 0.2 0.2 {}
T {the MSB plate reaches 0.76 V at ss_cold and 0.90 V at ff_hot. Pull-downs are wide enough to hold undecided plates near VREFN (dac bench).} 0 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MF8P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l29 lab=UP[8]}
C {lab_pin.sym} 20 -370 0 1 {name=l30 lab=up_n[8]}
C {lab_pin.sym} 20 -400 0 1 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MF8N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l32 lab=up_n[8]}
C {lab_pin.sym} -20 -280 0 0 {name=l33 lab=UP[8]}
C {lab_pin.sym} 20 -250 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 20 -280 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MG8P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l37 lab=up_n[8]}
C {lab_pin.sym} 220 -370 0 1 {name=l38 lab=up_late[8]}
C {lab_pin.sym} 220 -400 0 1 {name=l39 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -280 0 0 {name=MG8N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -310 0 1 {name=l40 lab=up_late[8]}
C {lab_pin.sym} 180 -280 0 0 {name=l41 lab=up_n[8]}
C {lab_pin.sym} 220 -250 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 220 -280 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA8PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l45 lab=up_late[8]}
C {lab_pin.sym} 20 30 0 1 {name=l46 lab=pull_up_n[8]}
C {lab_pin.sym} 20 0 0 1 {name=l47 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MA8PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l49 lab=allow}
C {lab_pin.sym} 220 30 0 1 {name=l50 lab=pull_up_n[8]}
C {lab_pin.sym} 220 0 0 1 {name=l51 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MA8PC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l53 lab=UP[8]}
C {lab_pin.sym} 420 30 0 1 {name=l54 lab=pull_up_n[8]}
C {lab_pin.sym} 420 0 0 1 {name=l55 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MA8NA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l56 lab=pull_up_n[8]}
C {lab_pin.sym} -20 120 0 0 {name=l57 lab=up_late[8]}
C {lab_pin.sym} 20 150 0 1 {name=l58 lab=nand_up_mid[8]}
C {lab_pin.sym} 20 120 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MA8NB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l60 lab=nand_up_mid[8]}
C {lab_pin.sym} -20 240 0 0 {name=l61 lab=allow}
C {lab_pin.sym} 20 270 0 1 {name=l62 lab=nand_up_low[8]}
C {lab_pin.sym} 20 240 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MA8NC l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l64 lab=nand_up_low[8]}
C {lab_pin.sym} -20 360 0 0 {name=l65 lab=UP[8]}
C {lab_pin.sym} 20 390 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MC8P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l69 lab=DN[8]}
C {lab_pin.sym} 20 510 0 1 {name=l70 lab=dn_n[8]}
C {lab_pin.sym} 20 480 0 1 {name=l71 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MC8N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l72 lab=dn_n[8]}
C {lab_pin.sym} -20 600 0 0 {name=l73 lab=DN[8]}
C {lab_pin.sym} 20 630 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=ME8P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 180 480 0 0 {name=l77 lab=dn_n[8]}
C {lab_pin.sym} 220 510 0 1 {name=l78 lab=pull_down[8]}
C {lab_pin.sym} 220 480 0 1 {name=l79 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=ME8N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l80 lab=pull_down[8]}
C {lab_pin.sym} 180 600 0 0 {name=l81 lab=dn_n[8]}
C {lab_pin.sym} 220 630 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MU8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l84 lab=VREFP}
C {lab_pin.sym} -20 800 0 0 {name=l85 lab=pull_up_n[8]}
C {lab_pin.sym} 20 830 0 1 {name=l86 lab=BP[8]}
C {lab_pin.sym} 20 800 0 1 {name=l87 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MD8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l88 lab=BP[8]}
C {lab_pin.sym} 180 800 0 0 {name=l89 lab=pull_down[8]}
C {lab_pin.sym} 220 830 0 1 {name=l90 lab=VREFN}
C {lab_pin.sym} 220 800 0 1 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MF7P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 680 -400 0 0 {name=l93 lab=UP[7]}
C {lab_pin.sym} 720 -370 0 1 {name=l94 lab=up_n[7]}
C {lab_pin.sym} 720 -400 0 1 {name=l95 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -280 0 0 {name=MF7N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -310 0 1 {name=l96 lab=up_n[7]}
C {lab_pin.sym} 680 -280 0 0 {name=l97 lab=UP[7]}
C {lab_pin.sym} 720 -250 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 720 -280 0 1 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MG7P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 880 -400 0 0 {name=l101 lab=up_n[7]}
C {lab_pin.sym} 920 -370 0 1 {name=l102 lab=up_late[7]}
C {lab_pin.sym} 920 -400 0 1 {name=l103 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -280 0 0 {name=MG7N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -310 0 1 {name=l104 lab=up_late[7]}
C {lab_pin.sym} 880 -280 0 0 {name=l105 lab=up_n[7]}
C {lab_pin.sym} 920 -250 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 920 -280 0 1 {name=l107 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MA7PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l109 lab=up_late[7]}
C {lab_pin.sym} 720 30 0 1 {name=l110 lab=pull_up_n[7]}
C {lab_pin.sym} 720 0 0 1 {name=l111 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MA7PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l113 lab=allow}
C {lab_pin.sym} 920 30 0 1 {name=l114 lab=pull_up_n[7]}
C {lab_pin.sym} 920 0 0 1 {name=l115 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MA7PC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l117 lab=UP[7]}
C {lab_pin.sym} 1120 30 0 1 {name=l118 lab=pull_up_n[7]}
C {lab_pin.sym} 1120 0 0 1 {name=l119 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MA7NA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l120 lab=pull_up_n[7]}
C {lab_pin.sym} 680 120 0 0 {name=l121 lab=up_late[7]}
C {lab_pin.sym} 720 150 0 1 {name=l122 lab=nand_up_mid[7]}
C {lab_pin.sym} 720 120 0 1 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=MA7NB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 210 0 1 {name=l124 lab=nand_up_mid[7]}
C {lab_pin.sym} 680 240 0 0 {name=l125 lab=allow}
C {lab_pin.sym} 720 270 0 1 {name=l126 lab=nand_up_low[7]}
C {lab_pin.sym} 720 240 0 1 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=MA7NC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l128 lab=nand_up_low[7]}
C {lab_pin.sym} 680 360 0 0 {name=l129 lab=UP[7]}
C {lab_pin.sym} 720 390 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 720 360 0 1 {name=l131 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 480 0 0 {name=MC7P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 680 480 0 0 {name=l133 lab=DN[7]}
C {lab_pin.sym} 720 510 0 1 {name=l134 lab=dn_n[7]}
C {lab_pin.sym} 720 480 0 1 {name=l135 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MC7N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l136 lab=dn_n[7]}
C {lab_pin.sym} 680 600 0 0 {name=l137 lab=DN[7]}
C {lab_pin.sym} 720 630 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 720 600 0 1 {name=l139 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 480 0 0 {name=ME7P l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 880 480 0 0 {name=l141 lab=dn_n[7]}
C {lab_pin.sym} 920 510 0 1 {name=l142 lab=pull_down[7]}
C {lab_pin.sym} 920 480 0 1 {name=l143 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=ME7N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l144 lab=pull_down[7]}
C {lab_pin.sym} 880 600 0 0 {name=l145 lab=dn_n[7]}
C {lab_pin.sym} 920 630 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l147 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MU7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l148 lab=VREFP}
C {lab_pin.sym} 680 800 0 0 {name=l149 lab=pull_up_n[7]}
C {lab_pin.sym} 720 830 0 1 {name=l150 lab=BP[7]}
C {lab_pin.sym} 720 800 0 1 {name=l151 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MD7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l152 lab=BP[7]}
C {lab_pin.sym} 880 800 0 0 {name=l153 lab=pull_down[7]}
C {lab_pin.sym} 920 830 0 1 {name=l154 lab=VREFN}
C {lab_pin.sym} 920 800 0 1 {name=l155 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MF6P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=l157 lab=UP[6]}
C {lab_pin.sym} 1420 -370 0 1 {name=l158 lab=up_n[6]}
C {lab_pin.sym} 1420 -400 0 1 {name=l159 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -280 0 0 {name=MF6N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -310 0 1 {name=l160 lab=up_n[6]}
C {lab_pin.sym} 1380 -280 0 0 {name=l161 lab=UP[6]}
C {lab_pin.sym} 1420 -250 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1420 -280 0 1 {name=l163 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MG6P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 1580 -400 0 0 {name=l165 lab=up_n[6]}
C {lab_pin.sym} 1620 -370 0 1 {name=l166 lab=up_late[6]}
C {lab_pin.sym} 1620 -400 0 1 {name=l167 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -280 0 0 {name=MG6N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -310 0 1 {name=l168 lab=up_late[6]}
C {lab_pin.sym} 1580 -280 0 0 {name=l169 lab=up_n[6]}
C {lab_pin.sym} 1620 -250 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1620 -280 0 1 {name=l171 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MA6PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l173 lab=up_late[6]}
C {lab_pin.sym} 1420 30 0 1 {name=l174 lab=pull_up_n[6]}
C {lab_pin.sym} 1420 0 0 1 {name=l175 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MA6PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l177 lab=allow}
C {lab_pin.sym} 1620 30 0 1 {name=l178 lab=pull_up_n[6]}
C {lab_pin.sym} 1620 0 0 1 {name=l179 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MA6PC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l181 lab=UP[6]}
C {lab_pin.sym} 1820 30 0 1 {name=l182 lab=pull_up_n[6]}
C {lab_pin.sym} 1820 0 0 1 {name=l183 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MA6NA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l184 lab=pull_up_n[6]}
C {lab_pin.sym} 1380 120 0 0 {name=l185 lab=up_late[6]}
C {lab_pin.sym} 1420 150 0 1 {name=l186 lab=nand_up_mid[6]}
C {lab_pin.sym} 1420 120 0 1 {name=l187 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MA6NB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 210 0 1 {name=l188 lab=nand_up_mid[6]}
C {lab_pin.sym} 1380 240 0 0 {name=l189 lab=allow}
C {lab_pin.sym} 1420 270 0 1 {name=l190 lab=nand_up_low[6]}
C {lab_pin.sym} 1420 240 0 1 {name=l191 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 0 {name=MA6NC l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l192 lab=nand_up_low[6]}
C {lab_pin.sym} 1380 360 0 0 {name=l193 lab=UP[6]}
C {lab_pin.sym} 1420 390 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 1420 360 0 1 {name=l195 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=MC6P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l196 lab=VDD}
C {lab_pin.sym} 1380 480 0 0 {name=l197 lab=DN[6]}
C {lab_pin.sym} 1420 510 0 1 {name=l198 lab=dn_n[6]}
C {lab_pin.sym} 1420 480 0 1 {name=l199 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MC6N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l200 lab=dn_n[6]}
C {lab_pin.sym} 1380 600 0 0 {name=l201 lab=DN[6]}
C {lab_pin.sym} 1420 630 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l203 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=ME6P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 1580 480 0 0 {name=l205 lab=dn_n[6]}
C {lab_pin.sym} 1620 510 0 1 {name=l206 lab=pull_down[6]}
C {lab_pin.sym} 1620 480 0 1 {name=l207 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=ME6N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l208 lab=pull_down[6]}
C {lab_pin.sym} 1580 600 0 0 {name=l209 lab=dn_n[6]}
C {lab_pin.sym} 1620 630 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l211 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MU6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l212 lab=VREFP}
C {lab_pin.sym} 1380 800 0 0 {name=l213 lab=pull_up_n[6]}
C {lab_pin.sym} 1420 830 0 1 {name=l214 lab=BP[6]}
C {lab_pin.sym} 1420 800 0 1 {name=l215 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MD6 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l216 lab=BP[6]}
C {lab_pin.sym} 1580 800 0 0 {name=l217 lab=pull_down[6]}
C {lab_pin.sym} 1620 830 0 1 {name=l218 lab=VREFN}
C {lab_pin.sym} 1620 800 0 1 {name=l219 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MA5PU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l220 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l221 lab=UP[5]}
C {lab_pin.sym} 2120 30 0 1 {name=l222 lab=pull_up_n[5]}
C {lab_pin.sym} 2120 0 0 1 {name=l223 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MA5PE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l224 lab=VDD}
C {lab_pin.sym} 2280 0 0 0 {name=l225 lab=allow}
C {lab_pin.sym} 2320 30 0 1 {name=l226 lab=pull_up_n[5]}
C {lab_pin.sym} 2320 0 0 1 {name=l227 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 120 0 0 {name=MA5NE l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 90 0 1 {name=l228 lab=pull_up_n[5]}
C {lab_pin.sym} 2080 120 0 0 {name=l229 lab=allow}
C {lab_pin.sym} 2120 150 0 1 {name=l230 lab=nand_up_low[5]}
C {lab_pin.sym} 2120 120 0 1 {name=l231 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 240 0 0 {name=MA5NU l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 210 0 1 {name=l232 lab=nand_up_low[5]}
C {lab_pin.sym} 2080 240 0 0 {name=l233 lab=UP[5]}
C {lab_pin.sym} 2120 270 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 2120 240 0 1 {name=l235 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MU5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l236 lab=VREFP}
C {lab_pin.sym} 2080 800 0 0 {name=l237 lab=pull_up_n[5]}
C {lab_pin.sym} 2120 830 0 1 {name=l238 lab=BP[5]}
C {lab_pin.sym} 2120 800 0 1 {name=l239 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 800 0 0 {name=MD5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 1 {name=l240 lab=BP[5]}
C {lab_pin.sym} 2280 800 0 0 {name=l241 lab=DN[5]}
C {lab_pin.sym} 2320 830 0 1 {name=l242 lab=VREFN}
C {lab_pin.sym} 2320 800 0 1 {name=l243 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MAPU[4:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l244 lab=VDD}
C {lab_pin.sym} 2580 0 0 0 {name=l245 lab=UP[4:0]}
C {lab_pin.sym} 2620 30 0 1 {name=l246 lab=pull_up_n[4:0]}
C {lab_pin.sym} 2620 0 0 1 {name=l247 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MAPE[4:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l248 lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l249 lab=allow}
C {lab_pin.sym} 2820 30 0 1 {name=l250 lab=pull_up_n[4:0]}
C {lab_pin.sym} 2820 0 0 1 {name=l251 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 120 0 0 {name=MANE[4:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 90 0 1 {name=l252 lab=pull_up_n[4:0]}
C {lab_pin.sym} 2580 120 0 0 {name=l253 lab=allow}
C {lab_pin.sym} 2620 150 0 1 {name=l254 lab=nand_up_low[4:0]}
C {lab_pin.sym} 2620 120 0 1 {name=l255 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 240 0 0 {name=MANU[4:0] l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 210 0 1 {name=l256 lab=nand_up_low[4:0]}
C {lab_pin.sym} 2580 240 0 0 {name=l257 lab=UP[4:0]}
C {lab_pin.sym} 2620 270 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 2620 240 0 1 {name=l259 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 800 0 0 {name=MU[4:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l260 lab=VREFP}
C {lab_pin.sym} 2580 800 0 0 {name=l261 lab=pull_up_n[4:0]}
C {lab_pin.sym} 2620 830 0 1 {name=l262 lab=BP[4:0]}
C {lab_pin.sym} 2620 800 0 1 {name=l263 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MD[4:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l264 lab=BP[4:0]}
C {lab_pin.sym} 2780 800 0 0 {name=l265 lab=DN[4:0]}
C {lab_pin.sym} 2820 830 0 1 {name=l266 lab=VREFN}
C {lab_pin.sym} 2820 800 0 1 {name=l267 lab=VSS}
T {Reset gate} 5500 -120 0 0 0.3 0.3 {}
T {allow stays low from the PRESET edge until the preset booster is up,} 5500 -80 0 0 0.2 0.2 {}
T {otherwise the plates would lift the floating top plate to 1.8 V.} 5500 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 0 0 0 {name=MRDYP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 -30 0 1 {name=l348 lab=VDD}
C {lab_pin.sym} 5480 0 0 0 {name=l349 lab=boost_bottom}
C {lab_pin.sym} 5520 30 0 1 {name=l350 lab=ready_n}
C {lab_pin.sym} 5520 0 0 1 {name=l351 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 120 0 0 {name=MRDYN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 90 0 1 {name=l352 lab=ready_n}
C {lab_pin.sym} 5480 120 0 0 {name=l353 lab=boost_bottom}
C {lab_pin.sym} 5520 150 0 1 {name=l354 lab=VSS}
C {lab_pin.sym} 5520 120 0 1 {name=l355 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 300 0 0 {name=MALPA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 270 0 1 {name=l356 lab=VDD}
C {lab_pin.sym} 5480 300 0 0 {name=l357 lab=PRESET}
C {lab_pin.sym} 5520 330 0 1 {name=l358 lab=allow}
C {lab_pin.sym} 5520 300 0 1 {name=l359 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 300 0 0 {name=MALPB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 270 0 1 {name=l360 lab=VDD}
C {lab_pin.sym} 5680 300 0 0 {name=l361 lab=ready_n}
C {lab_pin.sym} 5720 330 0 1 {name=l362 lab=allow}
C {lab_pin.sym} 5720 300 0 1 {name=l363 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 420 0 0 {name=MALNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 390 0 1 {name=l364 lab=allow}
C {lab_pin.sym} 5480 420 0 0 {name=l365 lab=PRESET}
C {lab_pin.sym} 5520 450 0 1 {name=l366 lab=allow_mid}
C {lab_pin.sym} 5520 420 0 1 {name=l367 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 540 0 0 {name=MALNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 510 0 1 {name=l368 lab=allow_mid}
C {lab_pin.sym} 5480 540 0 0 {name=l369 lab=ready_n}
C {lab_pin.sym} 5520 570 0 1 {name=l370 lab=VSS}
C {lab_pin.sym} 5520 540 0 1 {name=l371 lab=VSS}
T {Preset booster} 0 1400 0 0 0.3 0.3 {}
T {As in the input switch, with VREFP in place of VIN: preset_gate goes to VREFP + VDD while PRESET is high.} 0 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l372 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l373 lab=PRESET}
C {lab_pin.sym} 20 1530 0 1 {name=l374 lab=preset_n}
C {lab_pin.sym} 20 1500 0 1 {name=l375 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=MPI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l376 lab=preset_n}
C {lab_pin.sym} -20 1620 0 0 {name=l377 lab=PRESET}
C {lab_pin.sym} 20 1650 0 1 {name=l378 lab=VSS}
C {lab_pin.sym} 20 1620 0 1 {name=l379 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MPI2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l380 lab=VDD}
C {lab_pin.sym} 180 1500 0 0 {name=l381 lab=preset_n}
C {lab_pin.sym} 220 1530 0 1 {name=l382 lab=preset_buf}
C {lab_pin.sym} 220 1500 0 1 {name=l383 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1620 0 0 {name=MPI2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1590 0 1 {name=l384 lab=preset_buf}
C {lab_pin.sym} 180 1620 0 0 {name=l385 lab=preset_n}
C {lab_pin.sym} 220 1650 0 1 {name=l386 lab=VSS}
C {lab_pin.sym} 220 1620 0 1 {name=l387 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MPRPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l388 lab=VDD}
C {lab_pin.sym} 380 1500 0 0 {name=l389 lab=PRESET}
C {lab_pin.sym} 420 1530 0 1 {name=l390 lab=nor_mid}
C {lab_pin.sym} 420 1500 0 1 {name=l391 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1620 0 0 {name=MPRPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1590 0 1 {name=l392 lab=nor_mid}
C {lab_pin.sym} 380 1620 0 0 {name=l393 lab=preset_buf}
C {lab_pin.sym} 420 1650 0 1 {name=l394 lab=bottom_on}
C {lab_pin.sym} 420 1620 0 1 {name=l395 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1740 0 0 {name=MPRNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1710 0 1 {name=l396 lab=bottom_on}
C {lab_pin.sym} 380 1740 0 0 {name=l397 lab=PRESET}
C {lab_pin.sym} 420 1770 0 1 {name=l398 lab=VSS}
C {lab_pin.sym} 420 1740 0 1 {name=l399 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1740 0 0 {name=MPRNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1710 0 1 {name=l400 lab=bottom_on}
C {lab_pin.sym} 580 1740 0 0 {name=l401 lab=preset_buf}
C {lab_pin.sym} 620 1770 0 1 {name=l402 lab=VSS}
C {lab_pin.sym} 620 1740 0 1 {name=l403 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MPBOT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l404 lab=boost_bottom}
C {lab_pin.sym} -20 1980 0 0 {name=l405 lab=bottom_on}
C {lab_pin.sym} 20 2010 0 1 {name=l406 lab=VSS}
C {lab_pin.sym} 20 1980 0 1 {name=l407 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1980 0 0 {name=MPTOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1950 0 1 {name=l408 lab=VDD}
C {lab_pin.sym} 180 1980 0 0 {name=l409 lab=preset_gate}
C {lab_pin.sym} 220 2010 0 1 {name=l410 lab=boost_top}
C {lab_pin.sym} 220 1980 0 1 {name=l411 lab=boost_top}
C {sg13g2_pr/cap_cmim.sym} 400 1980 0 0 {name=MPC model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1950 0 1 {name=l412 lab=boost_top}
C {lab_pin.sym} 400 2010 0 1 {name=l413 lab=boost_bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1980 0 0 {name=MPIN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1950 0 1 {name=l414 lab=boost_bottom}
C {lab_pin.sym} 580 1980 0 0 {name=l415 lab=preset_gate}
C {lab_pin.sym} 620 2010 0 1 {name=l416 lab=VREFP}
C {lab_pin.sym} 620 1980 0 1 {name=l417 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2180 0 0 {name=MPSW l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2150 0 1 {name=l418 lab=boost_top}
C {lab_pin.sym} -20 2180 0 0 {name=l419 lab=switch_gate}
C {lab_pin.sym} 20 2210 0 1 {name=l420 lab=preset_gate}
C {lab_pin.sym} 20 2180 0 1 {name=l421 lab=boost_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2180 0 0 {name=MPOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2150 0 1 {name=l422 lab=boost_top}
C {lab_pin.sym} 180 2180 0 0 {name=l423 lab=preset_gate}
C {lab_pin.sym} 220 2210 0 1 {name=l424 lab=switch_gate}
C {lab_pin.sym} 220 2180 0 1 {name=l425 lab=boost_top}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2180 0 0 {name=MPON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2150 0 1 {name=l426 lab=switch_gate}
C {lab_pin.sym} 380 2180 0 0 {name=l427 lab=preset_gate}
C {lab_pin.sym} 420 2210 0 1 {name=l428 lab=boost_bottom}
C {lab_pin.sym} 420 2180 0 1 {name=l429 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2180 0 0 {name=MPST l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2150 0 1 {name=l430 lab=switch_gate}
C {lab_pin.sym} 580 2180 0 0 {name=l431 lab=preset_buf}
C {lab_pin.sym} 620 2210 0 1 {name=l432 lab=boost_bottom}
C {lab_pin.sym} 620 2180 0 1 {name=l433 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2180 0 0 {name=MPREL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2150 0 1 {name=l434 lab=VDD}
C {lab_pin.sym} 780 2180 0 0 {name=l435 lab=preset_buf}
C {lab_pin.sym} 820 2210 0 1 {name=l436 lab=switch_gate}
C {lab_pin.sym} 820 2180 0 1 {name=l437 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2380 0 0 {name=MPDIS l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2350 0 1 {name=l438 lab=preset_gate}
C {lab_pin.sym} -20 2380 0 0 {name=l439 lab=VDD}
C {lab_pin.sym} 20 2410 0 1 {name=l440 lab=discharge_mid}
C {lab_pin.sym} 20 2380 0 1 {name=l441 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MPDSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l446 lab=discharge_mid}
C {lab_pin.sym} -20 2500 0 0 {name=l447 lab=VDD}
C {lab_pin.sym} 20 2530 0 1 {name=l448 lab=discharge_drive}
C {lab_pin.sym} 20 2500 0 1 {name=l449 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2500 0 0 {name=MPDDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2470 0 1 {name=l450 lab=VDD}
C {lab_pin.sym} 180 2500 0 0 {name=l451 lab=preset_n}
C {lab_pin.sym} 220 2530 0 1 {name=l452 lab=discharge_drive}
C {lab_pin.sym} 220 2500 0 1 {name=l453 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2620 0 0 {name=MPDDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2590 0 1 {name=l454 lab=discharge_drive}
C {lab_pin.sym} 180 2620 0 0 {name=l455 lab=preset_n}
C {lab_pin.sym} 220 2650 0 1 {name=l456 lab=VSS}
C {lab_pin.sym} 220 2620 0 1 {name=l457 lab=VSS}
T {Gate discharge as in the input switch. MPDIS is 4 um, not 8 um, because its drain adds to preset_gate and} 400 2380 0 0 0.2 0.2 {}
T {a slower preset lets the plates lift the top plate further in the reset (1.28 V at ss_cold with 4 um, 1.30 V with 8 um).} 400 2405 0 0 0.2 0.2 {}
T {The preset is below 1.2 V 0.56 ns after PRESET falls at ss_cold, well before TRACK falls (dac bench).} 400 2430 0 0 0.2 0.2 {}
T {MPDSW keeps its source on its own inverter, not on VSS, so the path still lifts preset_gate toward VDD as PRESET rises.} 400 2455 0 0 0.2 0.2 {}
T {Switched to VSS instead, it let the reset peak reach 1.35 V at ss_cold (scratch run).} 400 2480 0 0 0.2 0.2 {}
T {Top-plate preset} 1000 1400 0 0 0.3 0.3 {}
T {NMOS on a boosted gate. A PMOS with its gate at VDD conducts when the top plate peaks at 1.345 V at 1.08 V} 1100 1450 0 0 0.2 0.2 {}
T {(4.5 uA from 30 um at ss_hot, operating point). Off, this one leaks 0.24 nA at ff_hot. 16 um adds about 9 fF to TOP} 1100 1475 0 0 0.2 0.2 {}
T {(drain on the inner strips) and settles tracking within 0.05 mV.} 1100 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MPRE l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l442 lab=TOP}
C {lab_pin.sym} 980 1500 0 0 {name=l443 lab=preset_gate}
C {lab_pin.sym} 1020 1530 0 1 {name=l444 lab=VREFP}
C {lab_pin.sym} 1020 1500 0 1 {name=l445 lab=VSS}
