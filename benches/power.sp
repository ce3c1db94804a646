power: converter with its logic as routed kit cells with extracted wiring, three conversions after reset at 16 MS/s

.include $ROOT/spice/nssar.spice
.include $ROOT/build/logic/nssar_logic_routed.spice

.param tramp = 5n
.param trel = 20n
.param vin = {0.3*vref}

VDD vdd_src 0 pwl(0 0 {tramp} {vdd})
RDD vdd_src vdd 0.5
CDD vdd 0 200p
VREFP vrefp_src 0 pwl(0 0 {tramp} {vref})
RREFP vrefp_src vrefp 10
VREFN vrefn_src 0 0
RREFN vrefn_src vrefn 10
VINP vinp_src 0 pwl(0 0 {tramp} {(vref + vin)/2})
VINN vinn_src 0 pwl(0 0 {tramp} {(vref - vin)/2})
RINP vinp_src vinp 50
RINN vinn_src vinn 50
VCLK clk_src 0 pulse(0 {vdd} {tramp} 50p 50p 1.5125n 3.125n)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 {trel} 0 {trel + 50p} {vdd})
RRST rst_src rst_n 50

* The macro's two halves side by side, wired as in nssar, so that .probe can split the supply
* (pin 54 of nssar_logic is VDD).
XANALOG vinp vinn vrefp vrefn clk clki cmp clkc track preset share intrst
+ upp8 upp7 upp6 upp5 upp4 upp3 upp2 upp1 upp0 dnp8 dnp7 dnp6 dnp5 dnp4 dnp3 dnp2 dnp1 dnp0
+ upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0 dnn8 dnn7 dnn6 dnn5 dnn4 dnn3 dnn2 dnn1 dnn0
+ d7 d6 d5 d4 d3 d2 d1 d0 dvalid vdd 0 nssar_analog
XLOGIC clki rst_n cmp clkc track preset share intrst
+ upp8 upp7 upp6 upp5 upp4 upp3 upp2 upp1 upp0 dnp8 dnp7 dnp6 dnp5 dnp4 dnp3 dnp2 dnp1 dnp0
+ upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0 dnn8 dnn7 dnn6 dnn5 dnn4 dnn3 dnn2 dnn1 dnn0
+ d7 d6 d5 d4 d3 d2 d1 d0 dvalid vdd 0 nssar_logic
.probe I(XLOGIC,54)

* outputs drive kit inverters as the next stage
XL7 l7 d7 vdd 0 sg13g2_inv_1
XL6 l6 d6 vdd 0 sg13g2_inv_1
XL5 l5 d5 vdd 0 sg13g2_inv_1
XL4 l4 d4 vdd 0 sg13g2_inv_1
XL3 l3 d3 vdd 0 sg13g2_inv_1
XL2 l2 d2 vdd 0 sg13g2_inv_1
XL1 l1 d1 vdd 0 sg13g2_inv_1
XL0 l0 d0 vdd 0 sg13g2_inv_1
XLV lv dvalid vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-3
.control
save vdd vdd_src vrefp_src share i(vdd) i(vrefp) xlogic:vdd#branch
tran 0.1n 290n 0 uic

* three whole conversions: from the first SHARE rising edge to the fourth
meas tran vddm find v(vdd) at=280n
let vh = vddm/2
meas tran t1 when v(share)=$&vh rise=1
meas tran t4 when v(share)=$&vh rise=4
let p_vdd = -v(vdd_src)*i(vdd)
let p_ref = -v(vrefp_src)*i(vrefp)
let p_logic = v(vdd)*xlogic:vdd#branch
meas tran vdd_w avg p_vdd from=$&t1 to=$&t4
meas tran ref_w avg p_ref from=$&t1 to=$&t4
meas tran logic_w avg p_logic from=$&t1 to=$&t4
let conversion_rate_mhz = 3/(t4 - t1)/1e6
let logic_uw = logic_w*1e6
let analog_uw = (vdd_w - logic_w)*1e6
let vrefp_uw = ref_w*1e6
let total_uw = (vdd_w + ref_w)*1e6
print conversion_rate_mhz logic_uw analog_uw vrefp_uw total_uw
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
