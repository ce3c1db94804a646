* nssar_core comparator decision time at 1 mV through the converter's clock path and CMP load

.param dac_diff=1m dac_offset=0
.param period=3.125n

* supplies
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}

* CLK pin, its wire and the macro's input buffer
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p {period/2 - 50p} {period})
Rclk clk_src clk 50
Cwclk clk 0 10f
Xclkbuf clki clk vdl 0 sg13g2_buf_4

* input buffer fan-out: the phase flop and the falling-edge gate
Vrst rst_src 0 pwl(0 0 0.4n 0 0.45n {vdd})
Rrst rst_src rst_n 50
Xphase phase phase_n clki phase_n rst_n vdl 0 sg13g2_dfrbp_1
Xfall fall clki vdl vdl 0 sg13g2_nor2b_1

* phase fan-out: sequencer and output flops, output gate
Xjohnson[0] jq[0] phase vdl rst_n vdl 0 sg13g2_dfrbpq_1
Xjohnson[1] jq[1] phase vdl rst_n vdl 0 sg13g2_dfrbpq_1
Xjohnson[2] jq[2] phase vdl rst_n vdl 0 sg13g2_dfrbpq_1
Xjohnson[3] jq[3] phase vdl rst_n vdl 0 sg13g2_dfrbpq_1
Xjohnson[4] jq[4] phase vdl rst_n vdl 0 sg13g2_dfrbpq_1
Xdvalid dq phase 0 rst_n vdl 0 sg13g2_dfrbpq_1
Xoutgate ogclk phase 0 vdl 0 sg13g2_lgcp_1

* phase_n fan-out: eleven clock-gate AND inputs
Xgates[0] g[0] phase_n 0 vdl 0 sg13g2_and2_1
Xgates[1] g[1] phase_n 0 vdl 0 sg13g2_and2_1
Xgates[2] g[2] phase_n 0 vdl 0 sg13g2_and2_1
Xgates[3] g[3] phase_n 0 vdl 0 sg13g2_and2_1
Xgates[4] g[4] phase_n 0 vdl 0 sg13g2_and2_1
Xgates[5] g[5] phase_n 0 vdl 0 sg13g2_and2_1
Xgates[6] g[6] phase_n 0 vdl 0 sg13g2_and2_1
Xgates[7] g[7] phase_n 0 vdl 0 sg13g2_and2_1
Xgates[8] g[8] phase_n 0 vdl 0 sg13g2_and2_1
Xgates[9] g[9] phase_n 0 vdl 0 sg13g2_and2_1
Xgates[10] g[10] phase_n 0 vdl 0 sg13g2_and2_1

* compare gate, open through the test as in the bit slots, its driver and the CLKC wire
Xcmpgate gclk phase vdl vdl 0 sg13g2_lgcp_1
Xclkc clkc gclk vdl 0 sg13g2_buf_4
Cwclkc clkc 0 12f

* DAC top plates about the balance point, +1 mV, then -1 mV, then +1 mV
* Each step lands in the reset half of CLKC and settles for over 15 time constants before the next compare edge.
Vdacp dacp_src 0 pwl(0 {vref + (dac_offset + dac_diff)/2} 5.3n {vref + (dac_offset + dac_diff)/2} 5.35n {vref + (dac_offset - dac_diff)/2}
+ 11.55n {vref + (dac_offset - dac_diff)/2} 11.6n {vref + (dac_offset + dac_diff)/2})
Vdacn dacn_src 0 pwl(0 {vref - (dac_offset + dac_diff)/2} 5.3n {vref - (dac_offset + dac_diff)/2} 5.35n {vref - (dac_offset - dac_diff)/2}
+ 11.55n {vref - (dac_offset - dac_diff)/2} 11.6n {vref - (dac_offset + dac_diff)/2})
Rdacp dacp_src dacp 100
Rdacn dacn_src dacn 100
Cdacp dacp 0 1.35p
Cdacn dacn 0 1.35p

* integrator at zero differential; C_INT is inside the core
Vint int_src 0 {vref}
Rintp int_src intp 100
Rintn int_src intn 100
Vrefp vrefp_src 0 {vref}
Rrefp vrefp_src vrefp 10

Xdut dacp dacn intp intn 0 0 clkc out vrefp vdd 0 nssar_core

* CMP load of the converter
.include $ROOT/benches/cmp_load.inc

.control
* Balance point: the first decision after reset, bisected over +-8 mV to 0.06 mV. The drawn core's
* offset is a figure of its own, so the decision time is taken 1 mV either side of it.
alterparam dac_diff = 0
let low = -8m
let high = 8m
let step = 0
while step < 8
  let trial = (low + high)/2
  alterparam dac_offset = $&trial
  reset
  tran 20p 4.6n
  if v(out)[length(v(out)) - 1] > v(vdd)[0]/2
    let low = trial
  else
    let high = trial
  end
  destroy all
  let step = step + 1
end
let balance = (low + high)/2
let offset_mv = balance*1e3
alterparam dac_offset = $&balance
alterparam dac_diff = 1m
reset
tran 20p 18n

* The 1st, 3rd and 5th rising CLK edges start a comparison. The 3rd sets OUT and the 5th clears it.
let half = v(vdd)[0]/2
meas tran clkc_rise_3 when v(clkc)=$&half rise=2
meas tran clkc_rise_5 when v(clkc)=$&half rise=3
meas tran rise_delay trig v(clkc) val=$&half rise=2 targ v(out) val=$&half rise=1 td=7n
meas tran fall_delay trig v(clkc) val=$&half rise=3 targ v(out) val=$&half fall=1 td=13n
meas tran clk_rise_delay trig v(clk) val=$&half rise=3 targ v(out) val=$&half rise=1 td=7n
meas tran clk_fall_delay trig v(clk) val=$&half rise=5 targ v(out) val=$&half fall=1 td=13n
let decision_time_ns = rise_delay*1e9
print decision_time_ns
let decision_time_ns = fall_delay*1e9
print decision_time_ns
let clk_to_out_ns = clk_rise_delay*1e9
print clk_to_out_ns
let clk_to_out_ns = clk_fall_delay*1e9
print clk_to_out_ns
print offset_mv

shell sh $ROOT/benches/cpu_time.sh
.endc

.end
