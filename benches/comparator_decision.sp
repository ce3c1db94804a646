* nssar_core comparator decision time at 1 mV either side of its offset and at 10 mV, and the converter's clock path

* dac_offset is the DAC-input offset from comparator_gain (mean of its two balance points). The trial sits
* 1 mV below it (OUT rises) or above it (OUT falls), and OUT starts at the other level.
* A last rising trial at large_overdrive gives the slope of the decision time against the log of the input.
.param dac_offset=0
.param overdrive=1m
.param large_overdrive=10m
.option noopiter

* drawn core, with C_INT inside; share and integrator preset held off
* The core comes first so that it draws the same mismatch as in comparator_gain.
Xdut dacp dacn intp intn 0 0 clkc out vrefp vdd 0 nssar_core
Vrefp vrefp_src 0 {vref}
Rrefp vrefp_src vrefp 10

* supplies
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}

* CLK pin, its wire and the macro's input buffer
Vclk clk_src 0 pulse(0 {vdd} 0.3n 50p 50p 3.075n 6.25n)
Rclk clk_src clk 50
Cwclk clk 0 10f
Xclkbuf clki clk vdl 0 sg13g2_buf_4

* phase flop, released from reset before the first CLK edge
Vrst rst_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
Rrst rst_src rst_n 50
Xphase phase phase_n clki phase_n rst_n vdl 0 sg13g2_dfrbp_1

* compare gate, open as in the bit slots, its driver and the CLKC wire
Xcmpgate gclk phase vdl vdl 0 sg13g2_lgcp_1
Xclkc clkc gclk vdl 0 sg13g2_buf_4
Cwclkc clkc 0 12f

* Rest of the logic's clock fan-out as the kit's pin capacitances (typical Liberty): on CLKI the
* falling-edge NOR, on phase six flop clocks and the output gate, on phase_n eleven AND inputs.
* The cells themselves would triple the deck's CPU time.
Cfanclki clki 0 2.9f
Cfanphase phase 0 21.6f
Cfanphasen phase_n 0 28f

* DAC top plates and integrator plates, as in comparator_gain, the DAC input set from the control section
Vdacp dacp_src 0 {vref}
Vdacn dacn_src 0 {vref}
Rdacp dacp_src dacp 2k
Rdacn dacn_src dacn 2k
Cdacp dacp 0 1.35p
Cdacn dacn 0 1.35p
Vintp intp_src 0 {vref}
Vintn intn_src 0 {vref}
Rintp intp_src intp 2k
Rintn intn_src intn 2k

* CMP load of the converter
.include $ROOT/benches/cmp_load.inc

* OUT starts at the level that the decision leaves
* A source set from the control section holds it there through the operating point and lets go 1 ns before
* CLKC rises. Unlike .ic, it changes without a reload of the netlist, which cost about 0.9 s of CPU a run.
Vout_start out_start 0 0
Vout_hold out_hold 0 pwl(0 1 0.1n 1 0.15n 0)
Bout_start out 0 i=0.1*v(out_hold)*(v(out) - v(out_start))

.csparam supply = {vdd}
.csparam vref = {vref}
.csparam dac_offset = {dac_offset}
.csparam overdrive = {overdrive}
.csparam large_overdrive = {large_overdrive}

.control
save clk clkc out xdut.xcomparator_lp xdut.xcomparator_ln
let half = supply/2
let rise_time = 0
let fall_time = 0
let integration_time = 0
let clock_path = 0

* below the offset, OUT rises
* Each run stops as OUT crosses half the supply. The integration ends as the latch starts to regenerate,
* taken where its common mode has fallen 10% below VDD.
let dac_p = vref + (dac_offset - overdrive)/2
let dac_n = vref - (dac_offset - overdrive)/2
alter @vdacp[dc] = $&dac_p
alter @vdacn[dc] = $&dac_n
stop when v(out) > $&half
tran 20p 4n
meas tran clock_delay trig v(clk) val=$&half rise=1 targ v(clkc) val=$&half rise=1
meas tran rise_delay trig v(clkc) val=$&half rise=1 targ v(out) val=$&half rise=1
let latch_cm = (v(xdut.xcomparator_lp) + v(xdut.xcomparator_ln))/2
let latch_start = 0.9*supply
meas tran latch_delay trig v(clkc) val=$&half rise=1 targ latch_cm val=$&latch_start fall=1
let rise_time = rise_delay
let integration_time = latch_delay
let clock_path = clock_delay
destroy all

* above the offset, OUT falls
let dac_p = vref + (dac_offset + overdrive)/2
let dac_n = vref - (dac_offset + overdrive)/2
alter @vdacp[dc] = $&dac_p
alter @vdacn[dc] = $&dac_n
alter @vout_start[dc] = $&supply
delete all
stop when v(out) < $&half
tran 20p 4n
meas tran fall_delay trig v(clkc) val=$&half rise=1 targ v(out) val=$&half fall=1
let fall_time = fall_delay
destroy all

* far below the offset, OUT rises, well before the 1 mV decisions
let dac_p = vref + (dac_offset - large_overdrive)/2
let dac_n = vref - (dac_offset - large_overdrive)/2
alter @vdacp[dc] = $&dac_p
alter @vdacn[dc] = $&dac_n
alter @vout_start[dc] = 0
delete all
stop when v(out) > $&half
tran 20p 4n
meas tran large_delay trig v(clkc) val=$&half rise=1 targ v(out) val=$&half rise=1

* CPU time of this process from /proc, in 10 ms ticks
shell sh $ROOT/benches/cpu_time.sh
let decision_time_ns = rise_time*1e9
print decision_time_ns
let decision_time_ns = fall_time*1e9
print decision_time_ns
let decision_time_large_ns = large_delay*1e9
let integration_time_ns = integration_time*1e9
let clock_path_ns = clock_path*1e9
print decision_time_large_ns integration_time_ns clock_path_ns
.endc

.end
