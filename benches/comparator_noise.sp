* nssar_core comparator input-referred noise density in its integration phase

* Run by the model bench only, on a copy of the extracted core whose integration nodes P and Q are two more ports.
* ngspice has no periodic noise analysis, so we take the core at the operating point of mid-integration: CLKC
* high, both inputs at balance, and P and Q held 0.2 V below VDD through 1 H. Above a few MHz the inductors are
* open and P and Q integrate the pair currents on their own capacitance, so the density referred to the DAC input
* is that of the integration. The model bench divides it by twice the integration time.
.param dac_offset=0
.param hold_drop=0.2
.option sparse

Xdut dacp dacn intp intn 0 0 clkc out vrefp vdd 0 p q nssar_core
Vrefp vrefp_src 0 {vref}
Rrefp vrefp_src vrefp 10

* supplies and the compare clock, held high
Vdd vdd 0 {vdd}
Vclkc clkc 0 {vdd}

* DAC input at the comparator's balance point; the noise is referred to Vdacp
Vdacp dacp 0 dc {vref + dac_offset/2} ac 1
Vdacn dacn 0 {vref - dac_offset/2}
Vintp intp 0 {vref}
Vintn intn 0 {vref}

* integration nodes held for the operating point only
Vhold hold 0 {vdd - hold_drop}
Lp p hold 1
Lq q hold 1

* CMP wire, to the logic and inside it
Cwcmp out 0 30f

.control
noise v(p, q) vdacp dec 10 100Meg 2G
setplot noise1
let density = inoise_spectrum
let band = length(density)
let k = 0
let low = 0
while k < band
  if frequency[k] >= 300e6
    break
  end
  let k = k + 1
end
let low = k
let sum = 0
let count = 0
while k < band
  let sum = sum + density[k]^2
  let count = count + 1
  let k = k + 1
end
let noise_density_nv = 1e9*sqrt(sum/count)
print noise_density_nv
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
