overload: 16 conversions at 1.0 V differential, past the 0.9 V full scale, then 16 at zero

.param vhigh = 1.0
.param vlow = 0
.include $ROOT/spice/nssar.spice
.include $ROOT/spice/nssar_logic_cosim.spice
.model nssar_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/nssar_sar_cosim.vvp"] delay={tlogic}
.include $ROOT/benches/converter_testbench.inc

.control
save vdd d7 d6 d5 d4 d3 d2 d1 d0 dvalid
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

* the DVALID falling edge k reads conversion k + 2. Conversion 17 is the first at zero input;
* every code from there on must sit near mid-scale.
let err_max = 0
let k = 3
while k <= 30
  meas tran tread when v(dvalid)=$&vh fall=$&k
  meas tran code_read find code at=$&tread
  let conversion = k + 2
  echo "code $&conversion $&code_read"
  if k >= 15
    let err = abs(code_read - 127.5)
    if err > err_max
      let err_max = err
    end
  end
  let k = k + 1
end
meas tran tread when v(dvalid)=$&vh fall=14
meas tran overload_code find code at=$&tread
let overload_recovery_lsb = err_max
print overload_code overload_recovery_lsb
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
