* nssar_core comparator memory: balance point after seven like decisions of each sign

* The compares follow one conversion from bit 7 to bit 1 (P7 to P19), and the balance point is
* then searched at the next conversion's MSB compare (P5), 18.75 ns after the last of the seven.
* The seven residues are those of a code next to mid-scale, 64 to 1 LSB, all of one sign (each plate
* moves half of the differential).
.param test_input=0
.param history_sign=1
.param lsb={2*vref/256}

.option noopiter
.csparam supply = {vdd}
.csparam lsb = {lsb}

* drawn core, with C_INT inside; share and integrator preset held off
* The core comes first so that it draws the same mismatch in every deck of a sample.
Xdut dacp dacn intp intn 0 0 clkc out vrefp vdd 0 nssar_core
Vrefp vrefp_src 0 {vref}
Rrefp vrefp_src vrefp 10

* supplies
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}

* compare clock through the converter's CLKC driver and wire, high in P7, P9 ... P19 and the next P5
Vclk clk 0 pwl(0 0
+ 6.3n 0 6.35n {vdd} 9.375n {vdd} 9.425n 0
+ 12.55n 0 12.6n {vdd} 15.625n {vdd} 15.675n 0
+ 18.8n 0 18.85n {vdd} 21.875n {vdd} 21.925n 0
+ 25.05n 0 25.1n {vdd} 28.125n {vdd} 28.175n 0
+ 31.3n 0 31.35n {vdd} 34.375n {vdd} 34.425n 0
+ 37.55n 0 37.6n {vdd} 40.625n {vdd} 40.675n 0
+ 43.8n 0 43.85n {vdd} 46.875n {vdd} 46.925n 0
+ 62.55n 0 62.6n {vdd} 65.625n {vdd} 65.675n 0)
Rclk clk clkin 50
Xclkc clkc clkin vdl 0 sg13g2_buf_4
Cwclkc clkc 0 12f

* DAC top plates float on the array, which its bottom plates move at each apply edge
* The drive steps land in the even periods, as the bit drivers do, and hold for the test compare.
Cdacp dacp bpp 1.32p
Cdacn dacn bpn 1.32p
Cparp dacp 0 30f
Cparn dacn 0 30f
Rholdp dacp vrefp_src 100Meg
Rholdn dacn vrefp_src 100Meg
Vbpp bpp 0 pwl(0 {vref/2}
+ 3.1n {vref/2} 3.15n {vref/2 + 32*history_sign*lsb}
+ 9.4n {vref/2 + 32*history_sign*lsb} 9.45n {vref/2 + 16*history_sign*lsb}
+ 15.65n {vref/2 + 16*history_sign*lsb} 15.7n {vref/2 + 8*history_sign*lsb}
+ 21.9n {vref/2 + 8*history_sign*lsb} 21.95n {vref/2 + 4*history_sign*lsb}
+ 28.15n {vref/2 + 4*history_sign*lsb} 28.2n {vref/2 + 2*history_sign*lsb}
+ 34.4n {vref/2 + 2*history_sign*lsb} 34.45n {vref/2 + history_sign*lsb}
+ 40.65n {vref/2 + history_sign*lsb} 40.7n {vref/2 + history_sign*lsb/2}
+ 46.9n {vref/2 + history_sign*lsb/2} 46.95n {vref/2 + test_input/2})
Vbpn bpn 0 pwl(0 {vref/2}
+ 3.1n {vref/2} 3.15n {vref/2 - 32*history_sign*lsb}
+ 9.4n {vref/2 - 32*history_sign*lsb} 9.45n {vref/2 - 16*history_sign*lsb}
+ 15.65n {vref/2 - 16*history_sign*lsb} 15.7n {vref/2 - 8*history_sign*lsb}
+ 21.9n {vref/2 - 8*history_sign*lsb} 21.95n {vref/2 - 4*history_sign*lsb}
+ 28.15n {vref/2 - 4*history_sign*lsb} 28.2n {vref/2 - 2*history_sign*lsb}
+ 34.4n {vref/2 - 2*history_sign*lsb} 34.45n {vref/2 - history_sign*lsb}
+ 40.65n {vref/2 - history_sign*lsb} 40.7n {vref/2 - history_sign*lsb/2}
+ 46.9n {vref/2 - history_sign*lsb/2} 46.95n {vref/2 - test_input/2})

* integrator plates float on C_INT between shares
Rintp intp vrefp_src 100Meg
Rintn intn vrefp_src 100Meg

* CMP load of the converter
.include $ROOT/benches/cmp_load.inc

.control
save clkc out dacp dacn
let half = supply/2

* balance point of the test compare after each history, by bisection of the test input
* OUT is high after the test compare when the input lies below the balance point. The balance is read as the
* top-plate differential just before the test compare, so the array's attenuation is taken into account.
let balance = 0*vector(2)
let history = 0
while history < 2
  let sign = 1 - 2*history
  alterparam history_sign = $&sign
  let low = -2m
  let high = 2m
  let step_count = 0
  while step_count < 8
    let middle = (low + high)/2
    alterparam test_input = $&middle
    reset
    tran 20p 68.95n
    meas tran out_end find v(out) at=68.9n
    let top_differential_wave = v(dacp) - v(dacn)
    meas tran top_differential find top_differential_wave at=62.5n
    if out_end > half
      let low = middle
    else
      let high = middle
    end
    let balance[history] = top_differential
    destroy all
    let step_count = step_count + 1
  end
  let history = history + 1
end

shell sh $ROOT/benches/cpu_time.sh
let balance_after_high_mv = balance[0]*1e3
let balance_after_low_mv = balance[1]*1e3
let memory_mv = abs(balance[0] - balance[1])*1e3
print balance_after_high_mv balance_after_low_mv memory_mv
.endc

.end
