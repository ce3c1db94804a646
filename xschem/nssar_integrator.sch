v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator: C_INT a side, share transmission gates, preset to VREFP} 0 -500 0 0 0.4 0.4 {}
T {C_INT = 4 (C_DAC + C_P) = 4 (1.318p + 25f) = 5.37 pF sets the NTF zero at 0.8.
One 59.8 um square MIM a side. Bottom plate (MINUS) to VSS so its substrate parasitic is grounded.} 0 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1 model=cap_cmim w=59.8e-6 l=59.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=INTP}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=59.8e-6 l=59.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=INTN}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=VSS}
T {Share switches: NMOS on a boosted gate. A PMOS with its gate at VDD conducts while the top plate
sits at 1.345 V at 1.08 V, which would leak the residue into C_INT. With the gate at VREFP + VDD the
NMOS sees VDD from gate to channel. Series C of DAC and C_INT is 1.07 pF, so three time constants
in P20 less the logic delay need R under 800 ohm at ss_cold. DAC side on the drain (inner strips).
8 um, because the extracted booster lifts the gate only about 0.85 ns into P20 at ss_cold.} 0 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l100 lab=DACP}
C {lab_pin.sym} 80 300 0 0 {name=l101 lab=share_gate}
C {lab_pin.sym} 120 330 0 0 {name=l102 lab=INTP}
C {lab_pin.sym} 120 300 0 0 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l110 lab=DACN}
C {lab_pin.sym} 280 300 0 0 {name=l111 lab=share_gate}
C {lab_pin.sym} 320 330 0 0 {name=l112 lab=INTN}
C {lab_pin.sym} 320 300 0 0 {name=l113 lab=VSS}
T {Share booster: boost_top is charged to VDD while SHARE is low, then lifted by VREFP.
The drawn share_gate carries about 60 fF with its wiring and boost_top about 30 fF, so C3 is about 600 fF
to keep the gate at VDD + 0.6 V or more at 1.08 V. The start device pulls switch_drive down before boost_bottom rises.} 500 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l120 lab=boost_top}
C {lab_pin.sym} 600 330 0 0 {name=l121 lab=boost_bottom}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l131 lab=share_gate}
C {lab_pin.sym} 820 330 0 0 {name=l132 lab=boost_top}
C {lab_pin.sym} 820 300 0 0 {name=l133 lab=boost_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l140 lab=boost_top}
C {lab_pin.sym} 980 300 0 0 {name=l141 lab=switch_drive}
C {lab_pin.sym} 1020 330 0 0 {name=l142 lab=share_gate}
C {lab_pin.sym} 1020 300 0 0 {name=l143 lab=boost_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l151 lab=share_buf}
C {lab_pin.sym} 1220 330 0 0 {name=l152 lab=switch_drive}
C {lab_pin.sym} 1220 300 0 0 {name=l153 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l160 lab=switch_drive}
C {lab_pin.sym} 1380 300 0 0 {name=l161 lab=share_buf}
C {lab_pin.sym} 1420 330 0 0 {name=l162 lab=boost_bottom}
C {lab_pin.sym} 1420 300 0 0 {name=l163 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l170 lab=switch_drive}
C {lab_pin.sym} 1580 300 0 0 {name=l171 lab=share_gate}
C {lab_pin.sym} 1620 330 0 0 {name=l172 lab=boost_bottom}
C {lab_pin.sym} 1620 300 0 0 {name=l173 lab=VSS}
T {Share gate discharge. share_gate falls from about VREFP + VDD while the path conducts, more than a thin
device may hold. M16 is thick oxide and takes that drop, and it keeps discharge_mid below VDD less its
threshold, so thin M25 switches it. A thin pair with its middle held at VDD kicked the middle above 1.32 V
at ff_hot and left 1.34 V on its upper device at ss_cold (scratch runs).} 1800 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l180 lab=share_gate}
C {lab_pin.sym} 1780 300 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 1820 330 0 0 {name=l182 lab=discharge_mid}
C {lab_pin.sym} 1820 300 0 0 {name=l183 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l184 lab=discharge_mid}
C {lab_pin.sym} 1980 300 0 0 {name=l185 lab=share_n}
C {lab_pin.sym} 2020 330 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l187 lab=VSS}
T {boost_bottom driver, supplied from VREFP. It follows share_buf through one more inverter,
so that the start device has pulled switch_drive down before boost_bottom rises.
M17 has only VREFP of gate drive and lifts C3 with the gate load in series, so it is 8 um.} 800 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M17 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l190 lab=VREFP}
C {lab_pin.sym} 780 500 0 0 {name=l191 lab=share_late_n}
C {lab_pin.sym} 820 530 0 0 {name=l192 lab=boost_bottom}
C {lab_pin.sym} 820 500 0 0 {name=l193 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l200 lab=boost_bottom}
C {lab_pin.sym} 980 500 0 0 {name=l201 lab=share_late_n}
C {lab_pin.sym} 1020 530 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=l203 lab=VSS}
T {Share buffers, sized for about 35 fF of wiring on each of share_n, share_buf and share_late_n} 1200 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=l211 lab=SHARE}
C {lab_pin.sym} 1220 530 0 0 {name=l212 lab=share_n}
C {lab_pin.sym} 1220 500 0 0 {name=l213 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l220 lab=share_n}
C {lab_pin.sym} 1380 500 0 0 {name=l221 lab=SHARE}
C {lab_pin.sym} 1420 530 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 1420 500 0 0 {name=l223 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=M21 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l230 lab=VDD}
C {lab_pin.sym} 1580 500 0 0 {name=l231 lab=share_n}
C {lab_pin.sym} 1620 530 0 0 {name=l232 lab=share_buf}
C {lab_pin.sym} 1620 500 0 0 {name=l233 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l240 lab=share_buf}
C {lab_pin.sym} 1780 500 0 0 {name=l241 lab=share_n}
C {lab_pin.sym} 1820 530 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 1820 500 0 0 {name=l243 lab=VSS}
T {Preset: holds C_INT at VREFP in reset, and clears most of an overload's integrator voltage
within P20 (tau about 1 ns at tt). Both ends sit near 0.9 V when off, so the width costs no leakage.} 0 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=M5 l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l21 lab=VREFP}
C {lab_pin.sym} 80 600 0 0 {name=l22 lab=RST_B}
C {lab_pin.sym} 120 630 0 0 {name=l23 lab=INTP}
C {lab_pin.sym} 120 600 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M6 l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l25 lab=VREFP}
C {lab_pin.sym} 280 600 0 0 {name=l26 lab=RST_B}
C {lab_pin.sym} 320 630 0 0 {name=l27 lab=INTN}
C {lab_pin.sym} 320 600 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l250 lab=VDD}
C {lab_pin.sym} 1980 500 0 0 {name=l251 lab=share_buf}
C {lab_pin.sym} 2020 530 0 0 {name=l252 lab=share_late_n}
C {lab_pin.sym} 2020 500 0 0 {name=l253 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=M24 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 0 {name=l260 lab=share_late_n}
C {lab_pin.sym} 2180 500 0 0 {name=l261 lab=share_buf}
C {lab_pin.sym} 2220 530 0 0 {name=l262 lab=VSS}
C {lab_pin.sym} 2220 500 0 0 {name=l263 lab=VSS}
T {Preset inverter} 0 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=M9 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 280 900 0 0 {name=l38 lab=RST}
C {lab_pin.sym} 320 930 0 0 {name=l39 lab=RST_B}
C {lab_pin.sym} 320 900 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l41 lab=RST_B}
C {lab_pin.sym} 280 1000 0 0 {name=l42 lab=RST}
C {lab_pin.sym} 320 1030 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=l44 lab=VSS}
C {iopin.sym} 900 0 0 0 {name=p1 lab=DACP}
C {iopin.sym} 900 40 0 0 {name=p2 lab=DACN}
C {iopin.sym} 900 80 0 0 {name=p3 lab=INTP}
C {iopin.sym} 900 120 0 0 {name=p4 lab=INTN}
C {ipin.sym} 900 160 0 0 {name=p5 lab=SHARE}
C {ipin.sym} 900 200 0 0 {name=p6 lab=RST}
C {iopin.sym} 900 240 0 0 {name=p7 lab=VREFP}
C {iopin.sym} 900 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} 900 320 0 0 {name=p9 lab=VSS}
