* nssar_core comparator relative gain as the slope between two balance points

* common_mode_pairs = 1 adds the pairs with the integrator common mode 50 mV high and low;
* small_vint > 0 adds a pair at that integrator input, which then gives the offset;
* large_vint > 0 adds one last point at +large_vint, whose G is taken against the offset printed;
* each balance point is bracketed to resolution times the integrator input
.param common_mode_pairs=1
.param small_vint=0
.param large_vint=0
.param resolution=0.02

.option noopiter
.csparam vint = {vint}
.csparam vref = {vref}
.csparam supply = {vdd}
.csparam common_mode_pairs = {common_mode_pairs}
.csparam small_vint = {small_vint}
.csparam large_vint = {large_vint}
.csparam resolution_share = {resolution}

* drawn core, with C_INT inside; share and integrator preset held off
* The core comes first so that it draws the same mismatch in every deck of a sample.
Xdut dacp dacn intp intn 0 0 clkc out vrefp vdd 0 nssar_core
Vrefp vrefp_src 0 {vref}
Rrefp vrefp_src vrefp 10

* supplies
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}

* compare clock through the converter's CLKC driver and wire
* The offset moves by a few mV under mismatch with the CLKC edge, so the edge must be the converter's.
Vclk clk 0 pulse(0 {vdd} 0.3n 50p 50p 3.075n 6.25n)
Rclk clk clkin 50
Xclkc clkc clkin vdl 0 sg13g2_buf_4
Cwclkc clkc 0 12f

* DAC top plates, set from the control section
* The top plate floats during a comparison, so the source is slow next to the decision and the kickback stays on the plate.
Vdacp dacp_src 0 {vref}
Vdacn dacn_src 0 {vref}
Rdacp dacp_src dacp 2k
Rdacn dacn_src dacn 2k
Cdacp dacp 0 1.35p
Cdacn dacn 0 1.35p

* integrator plates, set from the control section
Vintp intp_src 0 {vref}
Vintn intn_src 0 {vref}
Rintp intp_src intp 2k
Rintn intn_src intn 2k

* next stage: the SAR register input
Xreg reg_q reg_qn 0 out vdl vdl 0 sg13g2_dfrbp_1

* output-buffer split, a probe that ends each comparison as soon as the decision is made
Bsplit split 0 v=v(xdut.xcomparator_sp)-v(xdut.xcomparator_sn)
Rsplit split 0 1meg

.control
* latch nets inside the comparator, to change along with the DUT line and the split probe
set latch_p = xdut.xcomparator_lp
set latch_n = xdut.xcomparator_ln

* balance points: integrator input and common-mode offset, in pairs of opposite polarity
let int_input = 0*vector(8)
let cm_offset = 0*vector(8)
let balance = 0*vector(8)
let points = 2
let int_input[0] = vint
let int_input[1] = -vint
let small_pair = -1
if small_vint > 0
  let small_pair = points/2
  let int_input[points] = small_vint
  let int_input[points + 1] = -small_vint
  let points = points + 2
end
let cm_pair = -1
if common_mode_pairs > 0
  let cm_pair = points/2
  let int_input[points] = vint
  let int_input[points + 1] = -vint
  let int_input[points + 2] = vint
  let int_input[points + 3] = -vint
  let cm_offset[points] = 0.05
  let cm_offset[points + 1] = 0.05
  let cm_offset[points + 2] = -0.05
  let cm_offset[points + 3] = -0.05
  let points = points + 4
end
let large_point = -1
if large_vint > 0
  let large_point = points
  let int_input[points] = large_vint
  let points = points + 1
end

let half = supply/2
let full_stop = 3.3n
let split_level = 0.8*supply
let split_low = -split_level
stop when v(split) > $&split_level
stop when v(split) < $&split_low
let linear_limit = 0.25*supply
let slope = 0
let threshold = 0
let offset = 0
let gain_guess = 4
let failures = 0
let comparisons = 0
let estimate = 0
let decision = 0
let decided = 0
let linear = 0
let side = 0
let previous_side = 0
let previous_d = 0
let previous_estimate = 0
let previous_linear = 0
let previous_mode = 0
let mode = 0
let low_estimate = 0
let high_estimate = 0
let low_linear = 0
let high_linear = 0
let next = 0
let energy_per_comparison_fj = 0

* Each search brackets the balance point between DAC differentials that gave opposite decisions.
* OUT = 1 means that the DAC differential d = V(DACP) - V(DACN) lies below the balance point.
* The latch differential halfway down its swing is linear in d near balance and guides the trials:
* across the bracket, or along the slope from the last trial, each placed just past the estimate so
* that the bracket closes from the other side. Output-stage mismatch moves the decision away from
* the zero of this estimate, so each search learns the estimate's value at the decision for the next.
* A guided trial that fails to cross is followed by steps that double until one crosses.
let p = 0
while p < points
  * A resolution of 2 % keeps G within 0.25 %. The range covers a DAC-input offset of 300 mV
  * (5.5 sigma of the 54 mV seen under mismatch at ss_hot) plus the integrator input at G = 4.4.
  let amplitude = abs(int_input[p])
  let resolution = resolution_share*amplitude
  let range = 0.3 + 4.4*amplitude
  let int_p = vref + cm_offset[p] + int_input[p]/2
  let int_n = vref + cm_offset[p] - int_input[p]/2
  alter @vintp[dc] = $&int_p
  alter @vintn[dc] = $&int_n
  let low = -range
  let high = range
  let low_seen = 0
  let high_seen = 0
  let d = -gain_guess*int_input[p] + offset
  let jump = 0.002
  let walk = 4*resolution
  let have_previous = 0
  let mode = 0
  let step = 0
  while step < 20
    let dac_p = vref + d/2
    let dac_n = vref - d/2
    alter @vdacp[dc] = $&dac_p
    alter @vdacn[dc] = $&dac_n

    * one comparison, stopped once the buffers have split by most of the supply
    tran 20p $&full_stop
    let latch_diff = v($latch_p) - v($latch_n)
    let latch_cm = (v($latch_p) + v($latch_n))/2
    * With a weak integrator pair the latch common mode can stay above half the supply; the
    * trial then has no estimate, and the search falls back to steps and halving.
    let latch_mid = 2*supply
    meas tran latch_mid find latch_diff when latch_cm=$&half fall=1
    let last = length(v(split)) - 1
    let estimate = latch_mid
    let decided = 0
    let decision = 0
    if v(split)[last] < -split_level
      let decided = 1
      let decision = supply
    end
    if v(split)[last] > split_level
      let decided = 1
    end
    destroy all
    let comparisons = comparisons + 1
    if decided = 0
      let failures = failures + 1
      break
    end

    let linear = 0
    if abs(estimate) < linear_limit
      let linear = 1
    end
    let side = 0
    if decision > half
      let side = 1
      let low = d
      let low_seen = 1
      let low_estimate = estimate
      let low_linear = linear
    else
      let high = d
      let high_seen = 1
      let high_estimate = estimate
      let high_linear = linear
    end
    let step = step + 1
    if high - low <= resolution
      break
    end

    * slope of the estimate from two trials in its linear range
    if have_previous = 1
      if linear = 1
        if previous_linear = 1
          if abs(d - previous_d) > 1e-7
            let slope_now = (estimate - previous_estimate)/(d - previous_d)
            if slope_now < 0
              let slope = slope_now
            end
          end
        end
      end
    end

    * a guided trial or a step that stayed on its side
    let missed = 0
    if have_previous = 1
      if side = previous_side
        if previous_mode > 0
          let missed = 1
        end
      end
    end
    if side ne previous_side
      let walk = 4*resolution
    end

    * next trial
    let next = (low + high)/2
    let mode = 0
    if missed = 1
      if low_seen = 0
        let mode = 2
      end
      if high_seen = 0
        let mode = 2
      end
      if high - low > 8*resolution
        let mode = 2
      end
      if mode = 2
        if side = 1
          let next = d + walk
        else
          let next = d - walk
        end
        let walk = 2*walk
      end
    else
      if low_seen = 1
        if high_seen = 1
          if low_linear = 1
            if high_linear = 1
              let next = low + (high - low)*(low_estimate - threshold)/(low_estimate - high_estimate)
              let mode = 1
            end
          end
        end
      end
      if mode = 0
        if linear = 1
          if slope < 0
            let next = d - (estimate - threshold)/slope
            let mode = 1
          end
        end
      end
      if mode = 0
        if low_seen = 0
          let next = d - jump
          let jump = 2*jump
        end
        if high_seen = 0
          let next = d + jump
          let jump = 2*jump
        end
      end
      if mode = 1
        if side = 1
          let next = next + 0.4*resolution
        else
          let next = next - 0.4*resolution
        end
      end
    end
    if next <= low
      let next = (low + high)/2
      let mode = 0
    end
    if next >= high
      let next = (low + high)/2
      let mode = 0
    end
    let previous_d = d
    let previous_estimate = estimate
    let previous_linear = linear
    let previous_side = side
    let previous_mode = mode
    let have_previous = 1
    let d = next
  end

  * Both ends of the bracket must come from decisions, or the balance point lies outside the range.
  if high - low > resolution
    let failures = failures + 1
  end
  if low_seen = 0
    let failures = failures + 1
  end
  if high_seen = 0
    let failures = failures + 1
  end
  if low_linear = 1
    if high_linear = 1
      let threshold = (low_estimate + high_estimate)/2
    end
  end
  let balance[p] = (low + high)/2
  if p % 2 = 1
    let offset = (balance[p] + balance[p - 1])/2
    let gain_guess = (balance[p] - balance[p - 1])/(2*amplitude)
  else
    let offset = balance[p] + gain_guess*int_input[p]
  end
  let p = p + 1
end

* energy of one comparison from VDD, reset included
if common_mode_pairs > 0
  delete all
  let dac_p = vref
  alter @vdacp[dc] = $&dac_p
  alter @vdacn[dc] = $&dac_p
  let int_p = vref + vint/2
  let int_n = vref - vint/2
  alter @vintp[dc] = $&int_p
  alter @vintn[dc] = $&int_n
  tran 20p 6.6n
  let charge = integ(i(Vdd))
  let energy_per_comparison_fj = -charge[length(charge) - 1]*supply*1e15
  destroy all
end

* CPU time of this process from /proc, in 10 ms ticks
shell sh $ROOT/benches/cpu_time.sh

* G of a pair is the slope (b(-v) - b(+v))/(2v), and its offset the mean of b(+v) and b(-v)
if failures > 0
  echo "comparator_gain: $&failures searches did not bracket a balance point within the range"
else
  let relative_gain = (balance[1] - balance[0])/(2*vint)
  let offset_mv = 1000*(balance[0] + balance[1])/2
  print relative_gain
  if small_pair > 0
    let first = 2*small_pair
    let relative_gain = (balance[first + 1] - balance[first])/(2*small_vint)
    let offset_mv = 1000*(balance[first] + balance[first + 1])/2
    print relative_gain
  end
  print offset_mv comparisons
  if large_point > 0
    let relative_gain_large = (offset_mv/1000 - balance[large_point])/large_vint
    print relative_gain_large
  end
  if cm_pair > 0
    let first = 2*cm_pair
    let relative_gain_cm_high = (balance[first + 1] - balance[first])/(2*vint)
    let relative_gain_cm_low = (balance[first + 3] - balance[first + 2])/(2*vint)
    print relative_gain_cm_high relative_gain_cm_low energy_per_comparison_fj
  end
end
.endc

.end
