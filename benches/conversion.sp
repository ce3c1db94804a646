conversion: 16 conversions at +0.7 and 16 at -0.7 full scale from a supply ramp

.param vhigh = {0.7*vref}
.param vlow = {-0.7*vref}
.include $ROOT/spice/nssar.spice
.include $ROOT/spice/nssar_logic_cosim.spice
.model nssar_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/nssar_sar_cosim.vvp"] delay={tlogic}
.include $ROOT/benches/converter_testbench.inc

.control
save vdd vinp_src vinn_src vrefp_src d7 d6 d5 d4 d3 d2 d1 d0 dvalid
+ xdut.xanalog.topp xdut.xanalog.topn xdut.xanalog.intp xdut.xanalog.intn xdut.share xdut.preset
+ xdut.xanalog.xbootp.gate xdut.xanalog.xbootn.gate xdut.xanalog.bpp8 xdut.xanalog.bpn8
+ xdut.xanalog.xbootp.discharge_mid xdut.xanalog.xbootp.discharge_drive
+ xdut.xanalog.xbootn.discharge_mid xdut.xanalog.xbootn.discharge_drive
+ xdut.xanalog.xdacp.discharge_mid xdut.xanalog.xdacp.discharge_drive
+ xdut.xanalog.xdacn.discharge_mid xdut.xanalog.xdacn.discharge_drive
+ xdut.xanalog.xcore.xintegrator_discharge_mid
+ xdut.xanalog.xbootp.boost_bottom xdut.xanalog.xbootn.boost_bottom
* The conversion bench replaces the two marker lines below with lines that it generates from the simulated
* netlist: the nets of every thin-oxide device of the analog blocks, and their peak terminal-to-terminal voltage.
* thin-oxide save lines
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
let dint = v(xdut.xanalog.intp) - v(xdut.xanalog.intn)
let cmint = (v(xdut.xanalog.intp) + v(xdut.xanalog.intn))/2
meas tran vrefm find v(vrefp_src) at=2150n
let lsb = 2*vrefm/256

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
let vin = v(vinp_src) - v(vinn_src)
meas tran vin_high find vin at=500n
meas tran vin_low find vin at=2000n
let level_error_lsb = abs(sum_high/12 - (127.5 + vin_high/lsb))
print level_error_lsb
let level_error_lsb = abs(sum_low/12 - (127.5 + vin_low/lsb))
print level_error_lsb
let mean_code_high = sum_high/12
let mean_code_low = sum_low/12
print mean_code_high mean_code_low

* integrator common mode after conversion 5 (read during conversion 6)
meas tran t5 when v(dvalid)=$&vh fall=3
meas tran int_cm_v find cmint at=$&t5

* share-off to top-plate reset gap and V_INT step while the share switch is open, conversions 5..30
let gap_min = 1
let step_max = 0
let k = 5
while k <= 30
  meas tran tsf when v(xdut.share)=$&vh fall=$&k
  meas tran tpr when v(xdut.preset)=$&vh rise=1 td=$&tsf
  let gap = tpr - tsf
  if gap < gap_min
    let gap_min = gap
  end
  meas tran tsr when v(xdut.share)=$&vh rise=1 td=$&tsf
  let tbefore = tsr - 50p
  let tafter = tsf + 0.3n
  meas tran vafter find dint at=$&tafter
  meas tran vbefore find dint at=$&tbefore
  let step = abs(vbefore - vafter)
  if step > step_max
    let step_max = step
  end
  let k = k + 1
end
let share_reset_gap_ns = gap_min*1e9
let vint_step_mv = step_max*1e3
print share_reset_gap_ns vint_step_mv

* peak top-plate voltage after reset
meas tran top_peak_p max v(xdut.xanalog.topp) from=100n to=2150n
meas tran top_peak_n max v(xdut.xanalog.topn) from=100n to=2150n
let top_peak_v = top_peak_p
if top_peak_n > top_peak_p
  let top_peak_v = top_peak_n
end
print top_peak_v

* peak gate-to-drain voltage of the MSB input fingers after reset
let vgd_p = v(xdut.xanalog.xbootp.gate) - v(xdut.xanalog.bpp8)
let vgd_n = v(xdut.xanalog.xbootn.gate) - v(xdut.xanalog.bpn8)
meas tran vgd_peak_p max vgd_p from=100n to=2150n
meas tran vgd_peak_n max vgd_n from=100n to=2150n
let finger_vgd_v = vgd_peak_p
if vgd_peak_n > vgd_peak_p
  let finger_vgd_v = vgd_peak_n
end
print finger_vgd_v

* peak drain-to-source voltage of the thin switches in the boosted-gate discharge paths after reset:
* input switches, top-plate presets and the share booster
let vds_thin_bootp = abs(v(xdut.xanalog.xbootp.discharge_mid) - v(xdut.xanalog.xbootp.discharge_drive))
let vds_thin_bootn = abs(v(xdut.xanalog.xbootn.discharge_mid) - v(xdut.xanalog.xbootn.discharge_drive))
let vds_thin_presetp = abs(v(xdut.xanalog.xdacp.discharge_mid) - v(xdut.xanalog.xdacp.discharge_drive))
let vds_thin_presetn = abs(v(xdut.xanalog.xdacn.discharge_mid) - v(xdut.xanalog.xdacn.discharge_drive))
let vds_thin_share = abs(v(xdut.xanalog.xcore.xintegrator_discharge_mid))
meas tran vds_bootp max vds_thin_bootp from=100n to=2150n
meas tran vds_bootn max vds_thin_bootn from=100n to=2150n
meas tran vds_presetp max vds_thin_presetp from=100n to=2150n
meas tran vds_presetn max vds_thin_presetn from=100n to=2150n
meas tran vds_share max vds_thin_share from=100n to=2150n
let discharge_vds_v = vds_bootp
if vds_bootn > discharge_vds_v
  let discharge_vds_v = vds_bootn
end
if vds_presetp > discharge_vds_v
  let discharge_vds_v = vds_presetp
end
if vds_presetn > discharge_vds_v
  let discharge_vds_v = vds_presetn
end
if vds_share > discharge_vds_v
  let discharge_vds_v = vds_share
end
print discharge_vds_v

* least voltage on the bottom plate of either input booster, start-up included
meas tran bottom_min_p min v(xdut.xanalog.xbootp.boost_bottom)
meas tran bottom_min_n min v(xdut.xanalog.xbootn.boost_bottom)
let boost_bottom_min_v = bottom_min_p
if bottom_min_n < bottom_min_p
  let boost_bottom_min_v = bottom_min_n
end
print boost_bottom_min_v

* thin-oxide measure lines
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
