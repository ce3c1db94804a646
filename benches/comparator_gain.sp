* nssar_comparator relative gain at the balance point

* The search sets trial_gain, and the DAC pair gets minus trial_gain times the integrator differential.
.param trial_gain=4 polarity=1 cm_offset=0

* supplies
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}

* clock through a kit buffer
Vclk clk 0 pulse(0 {vdd} 0.3n 50p 50p 3.075n 6.25n)
Rclk clk clkin 50
Xclk clkc clkin vdl 0 sg13g2_buf_8

* DAC top plates
* The top plate floats during a comparison, so the source is slow next to the decision and the kickback stays on the plate.
Vdacp dacp_src 0 {vref - trial_gain*polarity*vint/2}
Vdacn dacn_src 0 {vref + trial_gain*polarity*vint/2}
Rdacp dacp_src dacp 2k
Rdacn dacn_src dacn 2k
Cdacp dacp 0 1.35p
Cdacn dacn 0 1.35p

* integrator
Vintp intp_src 0 {vref + cm_offset + polarity*vint/2}
Vintn intn_src 0 {vref + cm_offset - polarity*vint/2}
Rintp intp_src intp 2k
Rintn intn_src intn 2k
Vrefp vrefp_src 0 {vref}
Rrefp vrefp_src vrefp 10

* C_INT is inside the core; share and integrator preset held off
Xdut dacp dacn intp intn 0 0 clkc out vrefp vdd 0 nssar_core

* next stage: the SAR register input
Xreg reg_q reg_qn 0 out vdl vdl 0 sg13g2_dfrbp_1

.control
* searches: integrator polarity and common-mode offset
let search_polarity = vector(4)
let search_cm_offset = vector(4)
let search_polarity[0] = 1
let search_polarity[1] = -1
let search_polarity[2] = 1
let search_polarity[3] = 1
let search_cm_offset[0] = 0
let search_cm_offset[1] = 0
let search_cm_offset[2] = 0.05
let search_cm_offset[3] = -0.05
let balance = vector(4)

* bisection on the trial gain, one comparison a step
* OUT = 1 means (V_DACN - V_DACP) + G (V_INTN - V_INTP) > 0, that is trial_gain > G for a positive integrator input.
let k = 0
while k < 4
  let polarity_now = search_polarity[k]
  let cm_offset_now = search_cm_offset[k]
  alterparam polarity = $&polarity_now
  alterparam cm_offset = $&cm_offset_now
  let low = 0
  let high = 8
  let step = 0
  while step < 12
    let gain = (low + high)/2
    alterparam trial_gain = $&gain
    reset
    tran 20p 3.6n
    let decision = v(out)[length(v(out)) - 1]
    let threshold = v(vdd)[0]/2
    let vint_sign = v(intp)[0] - v(intn)[0]
    if vint_sign > 0
      if decision > threshold
        let high = gain
      else
        let low = gain
      end
    else
      if decision > threshold
        let low = gain
      else
        let high = gain
      end
    end
    destroy all
    let step = step + 1
  end
  let balance[k] = (low + high)/2
  let k = k + 1
end

* energy of one comparison from VDD, reset included
alterparam trial_gain = 0
alterparam polarity = 1
alterparam cm_offset = 0
reset
tran 20p 6.6n
let charge = integ(i(Vdd))
let energy_per_comparison_fj = -charge[length(charge) - 1]*v(vdd)[0]*1e15

let relative_gain = balance[0]
print relative_gain
let relative_gain = balance[1]
print relative_gain
let relative_gain_cm_high = balance[2]
print relative_gain_cm_high
let relative_gain_cm_low = balance[3]
print relative_gain_cm_low
print energy_per_comparison_fj

* CPU time of this process from /proc, in 10 ms ticks
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
