dac: one side of the array and its input switch through one sample and conversion

* The input sits half an LSB above VREFN, so every decision is 0 and the MSB trial lifts the top plate
* furthest. After the conversion the bits are swapped against the bits below them, one by one, for the weights.
.param vin = {vref/512}
.param tp = 3.125n
.param t0 = 8n
.param te = 50p

* control edges at the array: clock edge plus the logic's clock-to-output
.param p1f = {t0 + 0.5*tp + tlogic}
.param p2r = {t0 + tp + tlogic}
.param p2f = {t0 + 1.5*tp + tlogic}
.param p3f = {t0 + 2.5*tp + tlogic}
.param p4r = {t0 + 3*tp + tlogic}
.param p4f = {t0 + 3.5*tp + tlogic}
.param e1 = {t0 + 5*tp + tlogic}
.param e2 = {t0 + 7*tp + tlogic}
.param e3 = {t0 + 9*tp + tlogic}
.param e4 = {t0 + 11*tp + tlogic}
.param e5 = {t0 + 13*tp + tlogic}
.param e6 = {t0 + 15*tp + tlogic}
.param e7 = {t0 + 17*tp + tlogic}
.param e8 = {t0 + 19*tp + tlogic}

* weight swaps every half period after P20: q0 raises bits 7..0, q1 swaps them for bit 8, q2 raises 6..0, ...
.param q0 = {t0 + 20*tp + tlogic}
.param q1 = {t0 + 20.5*tp + tlogic}
.param q2 = {t0 + 21*tp + tlogic}
.param q3 = {t0 + 21.5*tp + tlogic}
.param q4 = {t0 + 22*tp + tlogic}
.param q5 = {t0 + 22.5*tp + tlogic}
.param q6 = {t0 + 23*tp + tlogic}
.param q7 = {t0 + 23.5*tp + tlogic}
.param q8 = {t0 + 24*tp + tlogic}
.param q9 = {t0 + 24.5*tp + tlogic}
.param q10 = {t0 + 25*tp + tlogic}
.param q11 = {t0 + 25.5*tp + tlogic}
.param q12 = {t0 + 26*tp + tlogic}
.param q13 = {t0 + 26.5*tp + tlogic}
.param q14 = {t0 + 27*tp + tlogic}
.param q15 = {t0 + 27.5*tp + tlogic}
.param q16 = {t0 + 28*tp + tlogic}

* supplies ramp up from 0 V; the bootstrap and the array have their own sources for the energy split
VDD vdd 0 pwl(0 0 1n {vdd})
VDDB vdd_boot 0 pwl(0 0 1n {vdd})
VDDD vdd_dac 0 pwl(0 0 1n {vdd})
VREFP vrefp_src 0 pwl(0 0 1n {vref})
RREFP vrefp_src vrefp 10
VREFN vrefn_src 0 0
RREFN vrefn_src vrefn 10

VIN vin_src 0 {vin}
RIN vin_src vin 50

* sampling controls; the first PRESET pulse leaves the top plate at VREFP over plates at VREFN,
* as the last conversion (code 0) would
VPRE preset_src 0 pwl(0 0 4n 0 {4n+te} {vdd} 6n {vdd} {6n+te} 0 {p1f} 0 {p1f+te} {vdd} {p3f} {vdd} {p3f+te} 0)
VTRK track_src 0 pwl(0 0 {p2f} 0 {p2f+te} {vdd} {p4r} {vdd} {p4r+te} 0)

* reset to VREFP in P1, mid-code at P4 falling, trial k and decision k+1 (all 0) at each apply edge
VUP8 up8_src 0 pwl(0 0 {p1f} 0 {p1f+te} {vdd} {p2r} {vdd} {p2r+te} 0 {p4f} 0 {p4f+te} {vdd} {e1} {vdd} {e1+te}
+ 0 {q1} 0 {q1+te} {vdd} {q2} {vdd} {q2+te} 0)
VDN8 dn8_src 0 pwl(0 {vdd} {p1f} {vdd} {p1f+te} 0 {e1} 0 {e1+te} {vdd} {q1} {vdd} {q1+te} 0 {q2} 0 {q2+te}
+ {vdd})
VUP7 up7_src 0 pwl(0 0 {p1f} 0 {p1f+te} {vdd} {p2r} {vdd} {p2r+te} 0 {e1} 0 {e1+te} {vdd} {e2} {vdd} {e2+te} 0
+ {q0} 0 {q0+te} {vdd} {q1} {vdd} {q1+te} 0 {q3} 0 {q3+te} {vdd} {q4} {vdd} {q4+te} 0)
VDN7 dn7_src 0 pwl(0 {vdd} {p1f} {vdd} {p1f+te} 0 {p4f} 0 {p4f+te} {vdd} {e1} {vdd} {e1+te} 0 {e2} 0 {e2+te}
+ {vdd} {q0} {vdd} {q0+te} 0 {q1} 0 {q1+te} {vdd} {q3} {vdd} {q3+te} 0 {q4} 0 {q4+te} {vdd})
VUP6 up6_src 0 pwl(0 0 {p1f} 0 {p1f+te} {vdd} {p2r} {vdd} {p2r+te} 0 {e2} 0 {e2+te} {vdd} {e3} {vdd} {e3+te} 0
+ {q0} 0 {q0+te} {vdd} {q1} {vdd} {q1+te} 0 {q2} 0 {q2+te} {vdd} {q3} {vdd} {q3+te} 0 {q5} 0 {q5+te} {vdd} {q6}
+ {vdd} {q6+te} 0)
VDN6 dn6_src 0 pwl(0 {vdd} {p1f} {vdd} {p1f+te} 0 {p4f} 0 {p4f+te} {vdd} {e2} {vdd} {e2+te} 0 {e3} 0 {e3+te}
+ {vdd} {q0} {vdd} {q0+te} 0 {q1} 0 {q1+te} {vdd} {q2} {vdd} {q2+te} 0 {q3} 0 {q3+te} {vdd} {q5} {vdd} {q5+te}
+ 0 {q6} 0 {q6+te} {vdd})
VUP5 up5_src 0 pwl(0 0 {p1f} 0 {p1f+te} {vdd} {p2r} {vdd} {p2r+te} 0 {e3} 0 {e3+te} {vdd} {e4} {vdd} {e4+te} 0
+ {q0} 0 {q0+te} {vdd} {q1} {vdd} {q1+te} 0 {q2} 0 {q2+te} {vdd} {q3} {vdd} {q3+te} 0 {q4} 0 {q4+te} {vdd} {q5}
+ {vdd} {q5+te} 0 {q7} 0 {q7+te} {vdd} {q8} {vdd} {q8+te} 0)
VDN5 dn5_src 0 pwl(0 {vdd} {p1f} {vdd} {p1f+te} 0 {p4f} 0 {p4f+te} {vdd} {e3} {vdd} {e3+te} 0 {e4} 0 {e4+te}
+ {vdd} {q0} {vdd} {q0+te} 0 {q1} 0 {q1+te} {vdd} {q2} {vdd} {q2+te} 0 {q3} 0 {q3+te} {vdd} {q4} {vdd} {q4+te}
+ 0 {q5} 0 {q5+te} {vdd} {q7} {vdd} {q7+te} 0 {q8} 0 {q8+te} {vdd})
VUP4 up4_src 0 pwl(0 0 {p1f} 0 {p1f+te} {vdd} {p2r} {vdd} {p2r+te} 0 {e4} 0 {e4+te} {vdd} {e5} {vdd} {e5+te} 0
+ {q0} 0 {q0+te} {vdd} {q1} {vdd} {q1+te} 0 {q2} 0 {q2+te} {vdd} {q3} {vdd} {q3+te} 0 {q4} 0 {q4+te} {vdd} {q5}
+ {vdd} {q5+te} 0 {q6} 0 {q6+te} {vdd} {q7} {vdd} {q7+te} 0 {q9} 0 {q9+te} {vdd} {q10} {vdd} {q10+te} 0)
VDN4 dn4_src 0 pwl(0 {vdd} {p1f} {vdd} {p1f+te} 0 {p4f} 0 {p4f+te} {vdd} {e4} {vdd} {e4+te} 0 {e5} 0 {e5+te}
+ {vdd} {q0} {vdd} {q0+te} 0 {q1} 0 {q1+te} {vdd} {q2} {vdd} {q2+te} 0 {q3} 0 {q3+te} {vdd} {q4} {vdd} {q4+te}
+ 0 {q5} 0 {q5+te} {vdd} {q6} {vdd} {q6+te} 0 {q7} 0 {q7+te} {vdd} {q9} {vdd} {q9+te} 0 {q10} 0 {q10+te} {vdd})
VUP3 up3_src 0 pwl(0 0 {p1f} 0 {p1f+te} {vdd} {p2r} {vdd} {p2r+te} 0 {e5} 0 {e5+te} {vdd} {e6} {vdd} {e6+te} 0
+ {q0} 0 {q0+te} {vdd} {q1} {vdd} {q1+te} 0 {q2} 0 {q2+te} {vdd} {q3} {vdd} {q3+te} 0 {q4} 0 {q4+te} {vdd} {q5}
+ {vdd} {q5+te} 0 {q6} 0 {q6+te} {vdd} {q7} {vdd} {q7+te} 0 {q8} 0 {q8+te} {vdd} {q9} {vdd} {q9+te} 0 {q11} 0
+ {q11+te} {vdd} {q12} {vdd} {q12+te} 0)
VDN3 dn3_src 0 pwl(0 {vdd} {p1f} {vdd} {p1f+te} 0 {p4f} 0 {p4f+te} {vdd} {e5} {vdd} {e5+te} 0 {e6} 0 {e6+te}
+ {vdd} {q0} {vdd} {q0+te} 0 {q1} 0 {q1+te} {vdd} {q2} {vdd} {q2+te} 0 {q3} 0 {q3+te} {vdd} {q4} {vdd} {q4+te}
+ 0 {q5} 0 {q5+te} {vdd} {q6} {vdd} {q6+te} 0 {q7} 0 {q7+te} {vdd} {q8} {vdd} {q8+te} 0 {q9} 0 {q9+te} {vdd}
+ {q11} {vdd} {q11+te} 0 {q12} 0 {q12+te} {vdd})
VUP2 up2_src 0 pwl(0 0 {p1f} 0 {p1f+te} {vdd} {p2r} {vdd} {p2r+te} 0 {e6} 0 {e6+te} {vdd} {e7} {vdd} {e7+te} 0
+ {q0} 0 {q0+te} {vdd} {q1} {vdd} {q1+te} 0 {q2} 0 {q2+te} {vdd} {q3} {vdd} {q3+te} 0 {q4} 0 {q4+te} {vdd} {q5}
+ {vdd} {q5+te} 0 {q6} 0 {q6+te} {vdd} {q7} {vdd} {q7+te} 0 {q8} 0 {q8+te} {vdd} {q9} {vdd} {q9+te} 0 {q10} 0
+ {q10+te} {vdd} {q11} {vdd} {q11+te} 0 {q13} 0 {q13+te} {vdd} {q14} {vdd} {q14+te} 0)
VDN2 dn2_src 0 pwl(0 {vdd} {p1f} {vdd} {p1f+te} 0 {p4f} 0 {p4f+te} {vdd} {e6} {vdd} {e6+te} 0 {e7} 0 {e7+te}
+ {vdd} {q0} {vdd} {q0+te} 0 {q1} 0 {q1+te} {vdd} {q2} {vdd} {q2+te} 0 {q3} 0 {q3+te} {vdd} {q4} {vdd} {q4+te}
+ 0 {q5} 0 {q5+te} {vdd} {q6} {vdd} {q6+te} 0 {q7} 0 {q7+te} {vdd} {q8} {vdd} {q8+te} 0 {q9} 0 {q9+te} {vdd}
+ {q10} {vdd} {q10+te} 0 {q11} 0 {q11+te} {vdd} {q13} {vdd} {q13+te} 0 {q14} 0 {q14+te} {vdd})
VUP1 up1_src 0 pwl(0 0 {p1f} 0 {p1f+te} {vdd} {p2r} {vdd} {p2r+te} 0 {e7} 0 {e7+te} {vdd} {e8} {vdd} {e8+te} 0
+ {q0} 0 {q0+te} {vdd} {q1} {vdd} {q1+te} 0 {q2} 0 {q2+te} {vdd} {q3} {vdd} {q3+te} 0 {q4} 0 {q4+te} {vdd} {q5}
+ {vdd} {q5+te} 0 {q6} 0 {q6+te} {vdd} {q7} {vdd} {q7+te} 0 {q8} 0 {q8+te} {vdd} {q9} {vdd} {q9+te} 0 {q10} 0
+ {q10+te} {vdd} {q11} {vdd} {q11+te} 0 {q12} 0 {q12+te} {vdd} {q13} {vdd} {q13+te} 0 {q15} 0 {q15+te} {vdd}
+ {q16} {vdd} {q16+te} 0)
VDN1 dn1_src 0 pwl(0 {vdd} {p1f} {vdd} {p1f+te} 0 {p4f} 0 {p4f+te} {vdd} {e7} {vdd} {e7+te} 0 {e8} 0 {e8+te}
+ {vdd} {q0} {vdd} {q0+te} 0 {q1} 0 {q1+te} {vdd} {q2} {vdd} {q2+te} 0 {q3} 0 {q3+te} {vdd} {q4} {vdd} {q4+te}
+ 0 {q5} 0 {q5+te} {vdd} {q6} {vdd} {q6+te} 0 {q7} 0 {q7+te} {vdd} {q8} {vdd} {q8+te} 0 {q9} 0 {q9+te} {vdd}
+ {q10} {vdd} {q10+te} 0 {q11} 0 {q11+te} {vdd} {q12} {vdd} {q12+te} 0 {q13} 0 {q13+te} {vdd} {q15} {vdd}
+ {q15+te} 0 {q16} 0 {q16+te} {vdd})
VUP0 up0_src 0 pwl(0 0 {p1f} 0 {p1f+te} {vdd} {p2r} {vdd} {p2r+te} 0 {q0} 0 {q0+te} {vdd} {q1} {vdd} {q1+te} 0
+ {q2} 0 {q2+te} {vdd} {q3} {vdd} {q3+te} 0 {q4} 0 {q4+te} {vdd} {q5} {vdd} {q5+te} 0 {q6} 0 {q6+te} {vdd} {q7}
+ {vdd} {q7+te} 0 {q8} 0 {q8+te} {vdd} {q9} {vdd} {q9+te} 0 {q10} 0 {q10+te} {vdd} {q11} {vdd} {q11+te} 0 {q12}
+ 0 {q12+te} {vdd} {q13} {vdd} {q13+te} 0 {q14} 0 {q14+te} {vdd} {q15} {vdd} {q15+te} 0)
VDN0 dn0_src 0 pwl(0 {vdd} {p1f} {vdd} {p1f+te} 0 {p4f} 0 {p4f+te} {vdd} {q0} {vdd} {q0+te} 0 {q1} 0 {q1+te}
+ {vdd} {q2} {vdd} {q2+te} 0 {q3} 0 {q3+te} {vdd} {q4} {vdd} {q4+te} 0 {q5} 0 {q5+te} {vdd} {q6} {vdd} {q6+te}
+ 0 {q7} 0 {q7+te} {vdd} {q8} {vdd} {q8+te} 0 {q9} 0 {q9+te} {vdd} {q10} {vdd} {q10+te} 0 {q11} 0 {q11+te}
+ {vdd} {q12} {vdd} {q12+te} 0 {q13} 0 {q13+te} {vdd} {q14} {vdd} {q14+te} 0 {q15} 0 {q15+te} {vdd})

* kit buffers stand for the logic's output cells
XBPRE preset preset_src vdd 0 sg13g2_buf_2
XBTRK track track_src vdd 0 sg13g2_buf_2
XBU8 up8 up8_src vdd 0 sg13g2_buf_2
XBU7 up7 up7_src vdd 0 sg13g2_buf_2
XBU6 up6 up6_src vdd 0 sg13g2_buf_2
XBU5 up5 up5_src vdd 0 sg13g2_buf_2
XBU4 up4 up4_src vdd 0 sg13g2_buf_2
XBU3 up3 up3_src vdd 0 sg13g2_buf_2
XBU2 up2 up2_src vdd 0 sg13g2_buf_2
XBU1 up1 up1_src vdd 0 sg13g2_buf_2
XBU0 up0 up0_src vdd 0 sg13g2_buf_2
XBD8 dn8 dn8_src vdd 0 sg13g2_buf_2
XBD7 dn7 dn7_src vdd 0 sg13g2_buf_2
XBD6 dn6 dn6_src vdd 0 sg13g2_buf_2
XBD5 dn5 dn5_src vdd 0 sg13g2_buf_2
XBD4 dn4 dn4_src vdd 0 sg13g2_buf_2
XBD3 dn3 dn3_src vdd 0 sg13g2_buf_2
XBD2 dn2 dn2_src vdd 0 sg13g2_buf_2
XBD1 dn1 dn1_src vdd 0 sg13g2_buf_2
XBD0 dn0 dn0_src vdd 0 sg13g2_buf_2

XBOOT vin bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 track vdd_boot 0 nssar_bootstrap
XDAC top bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ preset vrefp vrefn vdd_dac 0 nssar_dac

* top plate: comparator pair and share switch, plus the converter's wire estimate
CTOP top 0 10f
CWTOP top 0 8f
* bottom-plate and control wires as in the converter top
CWBP8 bp8 0 20f
CWBP7 bp7 0 12f
CWBP6 bp6 0 8f
CWTRK track 0 30f
CWPRE preset 0 30f
CWU8 up8 0 12f
CWU7 up7 0 12f
CWU6 up6 0 12f
CWU5 up5 0 12f
CWU4 up4 0 12f
CWU3 up3 0 12f
CWU2 up2 0 12f
CWU1 up1 0 12f
CWU0 up0 0 12f
CWD8 dn8 0 12f
CWD7 dn7 0 12f
CWD6 dn6 0 12f
CWD5 dn5 0 12f
CWD4 dn4 0 12f
CWD3 dn3 0 12f
CWD2 dn2 0 12f
CWD1 dn1 0 12f
CWD0 dn0 0 12f

.option method=gear reltol=1e-4
.control
save top vin_src vrefp_src vrefp vdd preset up8 dn8 up0 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 xboot.gate
+ xboot.discharge_mid xboot.discharge_drive xdac.discharge_mid xdac.discharge_drive
+ vddb#branch vddd#branch vrefp#branch
tran 0.1n 97.5n 0 uic

meas tran vddm find v(vdd) at=2n
meas tran vin_dc find v(vin_src) at=2n
meas tran vref_dc find v(vrefp_src) at=2n
let vh = vddm/2
let lsb = vref_dc/256
let veq = (128*v(bp8) + 64*v(bp7) + 32*v(bp6) + 16*v(bp5) + 8*v(bp4) + 4*v(bp3) + 2*v(bp2) + v(bp1) + v(bp0))/256

* edges at the array: reset (first UP8 rise after the supply ramp), end of reset (UP8 fall), sampling
* (second PRESET fall), mid-code (second UP8 rise), first decision (DN8 rise), first swap (UP0 rise)
meas tran treset when v(up8)=$&vh rise=1 td=2n
meas tran treset_end when v(up8)=$&vh fall=1 td=2n
meas tran tsample when v(preset)=$&vh fall=2
meas tran tmid when v(up8)=$&vh rise=2 td=2n
meas tran tdecide when v(dn8)=$&vh rise=1 td=2n
meas tran tswap when v(up0)=$&vh rise=2 td=2n

* plates when the reset ends, and the top plate while it runs
let tcheck = treset_end - 20p
meas tran bp8_reset find v(bp8) at=$&tcheck
meas tran bp7_reset find v(bp7) at=$&tcheck
let reset_level_v = bp8_reset
if bp7_reset < bp8_reset
  let reset_level_v = bp7_reset
end
meas tran top_reset_peak_v max v(top) from=$&treset to=$&tsample

* sampled error: plate average less the top plate's offset from VREFP, against the source, taken
* at the PRESET edge (the switch opens a little later, so this is the larger error)
meas tran veq_s find veq at=$&tsample
meas tran top_s find v(top) at=$&tsample
meas tran vrefp_s find v(vrefp) at=$&tsample
meas tran bp8_s find v(bp8) at=$&tsample
meas tran bp0_s find v(bp0) at=$&tsample
let track_error_mv = 1000*abs(veq_s - (top_s - vrefp_s) - vin_dc)
let msb_plate_error_mv = 1000*abs(bp8_s - vin_dc)
let lsb_plate_error_mv = 1000*abs(bp0_s - vin_dc)

* top plate and plates just before mid-code, before each decision edge and before the first swap
let tread = 0*vector(10)
let tread[0] = tmid - 50p
let j = 1
while j < 9
  let tread[j] = tdecide + (j - 1)*2*3.125n - 50p
  let j = j + 1
end
let tread[9] = tswap - 50p
let vtop = 0*vector(10)
let plate = 0*vector(90)
let i = 0
while i < 10
  let tt = tread[i]
  meas tran x find v(top) at=$&tt
  let vtop[i] = x
  let k = 0
  while k < 9
    meas tran x find v(bp$&k) at=$&tt
    let plate[9*i + k] = x
    let k = k + 1
  end
  let i = i + 1
end

* alpha: step j of the conversion moves bit 8 - j up and bit 9 - j down; each bit's share of the
* top-plate step is solved from the MSB down, bits not solved yet at their nominal share
let share = 0*vector(9)
let k = 1
while k < 9
  let share[k] = 0.98*2^(k - 1)/256
  let k = k + 1
end
let share[0] = share[1]
let j = 0
while j < 8
  let bit = 8 - j
  let rest = vtop[j + 1] - vtop[j]
  let k = 0
  while k < 9
    if k ne bit
      let rest = rest - share[k]*(plate[9*(j + 1) + k] - plate[9*j + k])
    end
    let k = k + 1
  end
  let share[bit] = rest/(plate[9*(j + 1) + bit] - plate[9*j + bit])
  let j = j + 1
end
let share[0] = share[1]
let alpha = 0
let k = 0
while k < 9
  let alpha = alpha + share[k]
  let k = k + 1
end

* code gain: top-plate change per code LSB, mid-code (128) down to 0, over alpha times an input LSB
let code_gain = (vtop[1] - vtop[9])/(128*alpha*lsb)

* Weights from the swaps. Swap k raises bit k and drops bits k-1..0, so the top plate barely moves and
* the voltage dependence of C_P drops out. Each weight is kept as wa + wb*w0, and the dummy's w0 follows
* from a total of 256.
let ts = 0*vector(17)
let i = 0
while i < 17
  let ts[i] = tswap + i*3.125n/2 - 50p
  let i = i + 1
end
let wa = 0*vector(9)
let wb = 0*vector(9)
let wb[0] = 1
let k = 1
while k < 9
  let before = ts[2*(8 - k) + 1]
  let after = ts[2*(8 - k) + 2]
  meas tran x find v(top) at=$&before
  meas tran y find v(top) at=$&after
  let ra = 256*(y - x)/alpha
  let rb = 0
  let i = 0
  while i < 9
    meas tran x find v(bp$&i) at=$&before
    meas tran y find v(bp$&i) at=$&after
    if i < k
      let ra = ra - wa[i]*(y - x)
      let rb = rb - wb[i]*(y - x)
    end
    if i > k
      let ra = ra - 2^(i - 1)*(y - x)
    end
    if i eq k
      let stepk = y - x
    end
    let i = i + 1
  end
  let wa[k] = ra/stepk
  let wb[k] = rb/stepk
  let k = k + 1
end
let suma = 0
let sumb = 0
let k = 0
while k < 9
  let suma = suma + wa[k]
  let sumb = sumb + wb[k]
  let k = k + 1
end
let w0 = (256 - suma)/sumb
let weight = wa + wb*w0

* MSB up at mid-code and down at the first decision, 2.3 ns after the edge at the array
let top_lsb = alpha*lsb
let tcheck = tmid + 2.3n
meas tran x find v(top) at=$&tcheck
let msb_up_error_lsb = abs(x - vtop[1])/top_lsb
let tcheck = tdecide + 2.3n
meas tran x find v(top) at=$&tcheck
let msb_down_error_lsb = abs(x - vtop[2])/top_lsb
let settle_error_lsb = msb_up_error_lsb
if msb_down_error_lsb > msb_up_error_lsb
  let settle_error_lsb = msb_down_error_lsb
end

* MSB finger gate to drain, and the top-plate peak over the conversion
let vgd = v(xboot.gate) - v(bp8)
meas tran vgd_max max vgd
meas tran vgd_min min vgd
let finger_vgd_max_v = vgd_max
if -vgd_min > vgd_max
  let finger_vgd_max_v = -vgd_min
end
meas tran top_peak_v max v(top) from=$&treset to=$&tswap

* thin switches under the thick-oxide discharge devices of the finger gate and the preset gate
let vds_boot = abs(v(xboot.discharge_mid) - v(xboot.discharge_drive))
let vds_preset = abs(v(xdac.discharge_mid) - v(xdac.discharge_drive))
meas tran vds_boot_peak max vds_boot from=2n to=97.5n
meas tran vds_preset_peak max vds_preset from=2n to=97.5n
let discharge_vds_v = vds_boot_peak
if vds_preset_peak > vds_boot_peak
  let discharge_vds_v = vds_preset_peak
end

* energy of one conversion, P1 rising to the end of P20
let tfrom = tswap - 20*3.125n
meas tran qboot integ vddb#branch from=$&tfrom to=$&tswap
meas tran qdrivers integ vddd#branch from=$&tfrom to=$&tswap
meas tran qref integ vrefp#branch from=$&tfrom to=$&tswap
let energy_boot_pj = -1e12*qboot*vddm
let energy_drivers_pj = -1e12*qdrivers*vddm
let energy_vrefp_pj = -1e12*qref*vref_dc

* CPU time first, on a line of its own, while the figures below are still buffered
shell sh $ROOT/benches/cpu_time.sh
let weight_b8 = weight[8]
let weight_b7 = weight[7]
let weight_b6 = weight[6]
let weight_b5 = weight[5]
let weight_b4 = weight[4]
let weight_b3 = weight[3]
let weight_b2 = weight[2]
let weight_b1 = weight[1]
let weight_b0 = weight[0]
print alpha code_gain track_error_mv msb_plate_error_mv lsb_plate_error_mv
print settle_error_lsb msb_up_error_lsb msb_down_error_lsb
print weight_b8 weight_b7 weight_b6 weight_b5 weight_b4 weight_b3 weight_b2 weight_b1 weight_b0
print finger_vgd_max_v top_peak_v top_reset_peak_v reset_level_v discharge_vds_v
print energy_boot_pj energy_drivers_pj energy_vrefp_pj
.endc
.end
