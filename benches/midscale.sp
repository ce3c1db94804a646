midscale: 16 conversions at +0.25 LSB and 16 at -0.25 LSB around mid-scale

* one LSB is vref/128
.param vhigh = {vref/512}
.param vlow = {-vref/512}
.include $ROOT/spice/nssar.spice
.include $ROOT/spice/nssar_logic_cosim.spice
.model nssar_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/nssar_sar_cosim.vvp"] delay={tlogic}
.include $ROOT/benches/converter_testbench.inc
.csparam lsb_volts = {2*vref/256}

.control
save vdd d7 d6 d5 d4 d3 d2 d1 d0 dvalid xdut.share xdut.xanalog.intp xdut.xanalog.intn
* XSPICE cuts trtol to 1 whenever A devices exist; ours are digital and set their own breakpoints
set xtrtol=7
* The step is held to 0.1 ns. With 0.4 ns the trapezoidal rule took a regenerating latch or a switching
* driver in one step of about 0.1 ns, and Newton then failed at every step size (design notes).
tran 0.1n 2170n 0 0.1n uic

* code as a number, read at each DVALID falling edge
meas tran vddm find v(vdd) at=2150n
let vh = vddm/2
* one line: ngspice takes a leading + as the continuation mark, so a split sum loses its +
let code = 128*(v(d7) gt vh) + 64*(v(d6) gt vh) + 32*(v(d5) gt vh) + 16*(v(d4) gt vh) + 8*(v(d3) gt vh) + 4*(v(d2) gt vh) + 2*(v(d1) gt vh) + (v(d0) gt vh)

* the DVALID falling edge k reads conversion k + 2; conversions 5..16 and 21..32 are counted
let sum_high = 0
let sum_low = 0
let k = 3
while k <= 30
  meas tran tread when v(dvalid)=$&vh fall=$&k
  meas tran code_read find code at=$&tread
  if k <= 14
    let sum_high = sum_high + code_read
  end
  if k >= 19
    let sum_low = sum_low + code_read
  end
  let conversion = k + 2
  echo "code $&conversion $&code_read"
  let k = k + 1
end
* integrator differential after each share, in LSB at the DAC input
let int_differential = v(xdut.xanalog.intp) - v(xdut.xanalog.intn)
let share_count = 1
while share_count <= 30
  meas tran share_end when v(xdut.share)=$&vh fall=$&share_count
  let share_read = share_end + 0.3n
  meas tran int_read find int_differential at=$&share_read
  let int_lsb = int_read/lsb_volts
  echo "int_after_share $&share_count $&int_lsb"
  let share_count = share_count + 1
end

let mean_code_high = sum_high/12
let mean_code_low = sum_low/12
let step_lsb = mean_code_high - mean_code_low
print mean_code_high mean_code_low step_lsb
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
