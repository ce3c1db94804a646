* nssar_dac bit weights from swaps on a floating top plate

* The top plate is preset to VREFP with 64 units up, then floats. Each swap raises bit k and drops the
* bits below it, so the top plate moves by about one unit and the voltage dependence of its load drops out.
.param te = 50p
.param ton = 0.3n
.param edge = 1n
.param e1 = 2.7n
.param e2 = {e1 + 1*edge}
.param e3 = {e1 + 2*edge}
.param e4 = {e1 + 3*edge}
.param e5 = {e1 + 4*edge}
.param e6 = {e1 + 5*edge}
.param e7 = {e1 + 6*edge}
.param e8 = {e1 + 7*edge}
.param e9 = {e1 + 8*edge}
.param e10 = {e1 + 9*edge}
.param e11 = {e1 + 10*edge}
.param e12 = {e1 + 11*edge}
.param e13 = {e1 + 12*edge}
.param e14 = {e1 + 13*edge}
.param e15 = {e1 + 14*edge}
.param e16 = {e1 + 15*edge}
.param e17 = {e1 + 16*edge}
.param e18 = {e1 + 17*edge}
.param e19 = {e1 + 18*edge}
.param e_charge = {e19 + edge}
.param tstop = {e_charge + edge}
.param step_charge = 20f
.option noopiter
.csparam edge = {edge}
.csparam tstop = {tstop}
.csparam e1_time = {e1}
.csparam e_charge = {e_charge}
.csparam step_charge = {step_charge}

* drawn core in reset on the top plate, as its load: comparator input and share switch
* It comes first so that it draws the same mismatch as in the comparator decks, and the array draws its own after it.
Xcmp top side side side 0 0 0 cmp_out vrefp vdd 0 nssar_core
Vside side 0 {vref}

* supplies and references
Vdd vdd 0 {vdd}
Vrefp vrefp_src 0 {vref}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 0
Rrefn vrefn_src vrefn 10

* preset, then released at e1
Vpreset preset_src 0 pwl(0 0 0.2n 0 {0.2n + te} {vdd} {e1} {vdd} {e1 + te} 0)
Rpreset preset_src preset 200

* bit controls: UP from the source, DN through a kit inverter
Vup8 up8_src 0 pwl(0 0 {e3} 0 {e3+te} {vdd} {e4} {vdd} {e4+te} 0)
Vup7 up7_src 0 pwl(0 0 {e2} 0 {e2+te} {vdd} {e3} {vdd} {e3+te} 0 {e5} 0 {e5+te} {vdd} {e6} {vdd} {e6+te} 0)
Vup6 up6_src 0 pwl(0 0 {ton} 0 {ton+te} {vdd} {e3} {vdd} {e3+te} 0 {e4} 0 {e4+te} {vdd} {e5} {vdd} {e5+te} 0
+ {e7} 0 {e7+te} {vdd} {e8} {vdd} {e8+te} 0)
Vup5 up5_src 0 pwl(0 0 {ton} 0 {ton+te} {vdd} {e3} {vdd} {e3+te} 0 {e4} 0 {e4+te} {vdd} {e5} {vdd} {e5+te} 0
+ {e6} 0 {e6+te} {vdd} {e7} {vdd} {e7+te} 0 {e9} 0 {e9+te} {vdd} {e10} {vdd} {e10+te} 0)
Vup4 up4_src 0 pwl(0 0 {ton} 0 {ton+te} {vdd} {e3} {vdd} {e3+te} 0 {e4} 0 {e4+te} {vdd} {e5} {vdd} {e5+te} 0
+ {e6} 0 {e6+te} {vdd} {e7} {vdd} {e7+te} 0 {e8} 0 {e8+te} {vdd} {e9} {vdd} {e9+te} 0 {e11} 0 {e11+te} {vdd}
+ {e12} {vdd} {e12+te} 0)
Vup3 up3_src 0 pwl(0 0 {ton} 0 {ton+te} {vdd} {e3} {vdd} {e3+te} 0 {e4} 0 {e4+te} {vdd} {e5} {vdd} {e5+te} 0
+ {e6} 0 {e6+te} {vdd} {e7} {vdd} {e7+te} 0 {e8} 0 {e8+te} {vdd} {e9} {vdd} {e9+te} 0 {e10} 0 {e10+te} {vdd}
+ {e11} {vdd} {e11+te} 0 {e13} 0 {e13+te} {vdd} {e14} {vdd} {e14+te} 0)
Vup2 up2_src 0 pwl(0 0 {ton} 0 {ton+te} {vdd} {e3} {vdd} {e3+te} 0 {e4} 0 {e4+te} {vdd} {e5} {vdd} {e5+te} 0
+ {e6} 0 {e6+te} {vdd} {e7} {vdd} {e7+te} 0 {e8} 0 {e8+te} {vdd} {e9} {vdd} {e9+te} 0 {e10} 0 {e10+te} {vdd}
+ {e11} {vdd} {e11+te} 0 {e12} 0 {e12+te} {vdd} {e13} {vdd} {e13+te} 0 {e15} 0 {e15+te} {vdd} {e16} {vdd}
+ {e16+te} 0)
Vup1 up1_src 0 pwl(0 0 {ton} 0 {ton+te} {vdd} {e3} {vdd} {e3+te} 0 {e4} 0 {e4+te} {vdd} {e5} {vdd} {e5+te} 0
+ {e6} 0 {e6+te} {vdd} {e7} {vdd} {e7+te} 0 {e8} 0 {e8+te} {vdd} {e9} {vdd} {e9+te} 0 {e10} 0 {e10+te} {vdd}
+ {e11} {vdd} {e11+te} 0 {e12} 0 {e12+te} {vdd} {e13} {vdd} {e13+te} 0 {e14} 0 {e14+te} {vdd} {e15} {vdd}
+ {e15+te} 0 {e17} 0 {e17+te} {vdd} {e18} {vdd} {e18+te} 0)
Vup0 up0_src 0 pwl(0 0 {ton} 0 {ton+te} {vdd} {e3} {vdd} {e3+te} 0 {e4} 0 {e4+te} {vdd} {e5} {vdd} {e5+te} 0
+ {e6} 0 {e6+te} {vdd} {e7} {vdd} {e7+te} 0 {e8} 0 {e8+te} {vdd} {e9} {vdd} {e9+te} 0 {e10} 0 {e10+te} {vdd}
+ {e11} {vdd} {e11+te} 0 {e12} 0 {e12+te} {vdd} {e13} {vdd} {e13+te} 0 {e14} 0 {e14+te} {vdd} {e15} {vdd}
+ {e15+te} 0 {e16} 0 {e16+te} {vdd} {e17} {vdd} {e17+te} 0 {e19} 0 {e19+te} {vdd})
Rup8 up8_src up8 200
Rup7 up7_src up7 200
Rup6 up6_src up6 200
Rup5 up5_src up5 200
Rup4 up4_src up4 200
Rup3 up3_src up3 200
Rup2 up2_src up2 200
Rup1 up1_src up1 200
Rup0 up0_src up0 200
Xdn8 dn8 up8 vdd 0 sg13g2_inv_1
Xdn7 dn7 up7 vdd 0 sg13g2_inv_1
Xdn6 dn6 up6 vdd 0 sg13g2_inv_1
Xdn5 dn5 up5 vdd 0 sg13g2_inv_1
Xdn4 dn4 up4 vdd 0 sg13g2_inv_1
Xdn3 dn3 up3 vdd 0 sg13g2_inv_1
Xdn2 dn2 up2 vdd 0 sg13g2_inv_1
Xdn1 dn1 up1 vdd 0 sg13g2_inv_1
Xdn0 dn0 up0 vdd 0 sg13g2_inv_1

Xdac top bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ preset vrefp vrefn vdd 0 nssar_dac

* The top plate floats until the preset closes, so the operating point holds it at VREFP.
.ic v(top)={vref}

* rest of the top-plate load: share switch and wire
Cshare top 0 5.4f
Cwtop top 0 8f

* known charge onto the floating top plate after the last swap, for its whole capacitance
* The top plate settles within 0.1 % only about 1 ns after the charge (it read 1.2 % low at 0.45 ns).
Icharge 0 top pwl(0 0 {e_charge} 0 {e_charge + te} {step_charge/(0.2n + te)} {e_charge + 0.2n + te}
+ {step_charge/(0.2n + te)} {e_charge + 0.2n + 2*te} 0)

.control
save top bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
tran 0.1n $&tstop

* plates before and after each swap (bits 8 to 1), then the dummy's own step
let dtop = 0*vector(9)
let dplate = 0*vector(81)
let m = 0
while m < 9
  let t_edge = e1_time + (2 + 2*m)*edge
  let t_before = t_edge - 50p
  let t_after = t_edge + edge - 50p
  meas tran x find v(top) at=$&t_before
  meas tran y find v(top) at=$&t_after
  let dtop[m] = y - x
  let j = 0
  while j < 9
    meas tran x find v(bp$&j) at=$&t_before
    meas tran y find v(bp$&j) at=$&t_after
    let dplate[9*m + j] = y - x
    let j = j + 1
  end
  let m = m + 1
end

* Each step gives one equation, dtop = sum of c_j times the plate steps, with c_j a bit's share of the
* top-plate capacitance. Bit k is solved from its own swap, LSB first, and three sweeps settle the
* small coupling terms.
let share = 0*vector(9)
let sweep = 0
while sweep < 3
  let k = 0
  while k < 9
    let m = 8 - k
    if k = 0
      let m = 8
    end
    let rest = dtop[m]
    let j = 0
    while j < 9
      if j ne k
        let rest = rest - share[j]*dplate[9*m + j]
      end
      let j = j + 1
    end
    let share[k] = rest/dplate[9*m + k]
    let k = k + 1
  end
  let sweep = sweep + 1
end
let alpha = 0
let k = 0
while k < 9
  let alpha = alpha + share[k]
  let k = k + 1
end
let weight = 256*share/alpha
meas tran top_released find v(top) at=$&e1_time
let t_before = e_charge - 50p
let t_after = tstop - 50p
meas tran x find v(top) at=$&t_before
meas tran y find v(top) at=$&t_after
let top_capacitance_f = step_charge/(y - x)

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
print weight_b8 weight_b7 weight_b6 weight_b5 weight_b4 weight_b3 weight_b2 weight_b1 weight_b0
print alpha top_released top_capacitance_f
.endc

.end
