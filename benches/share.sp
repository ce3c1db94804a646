* nssar_core share ratio in P20, with the array's top-plate capacitance on its DAC inputs

* top_capacitance is the top plate's whole load in the converter (array, core input and wire), measured by the
* DAC weights deck. Each DAC input here carries it, less the 8 fF wire added below and less a guess of the core's
* own input; a charge step then measures what the plates really carry, so the guess drops out.
.param top_capacitance=1.35p
.param core_guess=15f
.param residue=40m
.param step_charge=10f
.param period=3.125n
.param te=50p
.param t_step=0.5n
.param t_share=1.6n
.csparam supply = {vdd}
.csparam top_capacitance = {top_capacitance}
.csparam step_charge = {step_charge}
.csparam t_step = {t_step}
.csparam t_share = {t_share}
.csparam period = {period}

* drawn core, comparator in reset as in P20
* The core comes first so that it draws the same mismatch as in the comparator decks.
Xdut dacp dacn intp intn share intrst clkc out vrefp vdd 0 nssar_core
Vrefp vrefp_src 0 {vref}
Rrefp vrefp_src vrefp 10

* supplies
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}

* CLKC held low by its driver, and the CMP wire
Xclkc clkc 0 vdl 0 sg13g2_buf_4
Cwclkc clkc 0 12f
Cwcmp out 0 30f

* DAC top plates: the array's equivalent and the wire, holding the residue from the start
* The 1 Gohm paths give the plates a DC level for the operating point and move them by under 1 uV here.
Ctopp dacp 0 {top_capacitance - 8f - core_guess}
Ctopn dacn 0 {top_capacitance - 8f - core_guess}
Cwtopp dacp 0 8f
Cwtopn dacn 0 8f
Rbiasp dacp vrefp 1g
Rbiasn dacn vrefp 1g
.ic v(dacp)={vref + residue/2} v(dacn)={vref - residue/2}

* known differential charge onto the floating plates, before the share
Istepp 0 dacp pwl(0 0 {t_step} 0 {t_step + te} {step_charge/(0.2n + te)} {t_step + 0.2n + te} {step_charge/(0.2n + te)}
+ {t_step + 0.2n + 2*te} 0)
Istepn dacn 0 pwl(0 0 {t_step} 0 {t_step + te} {step_charge/(0.2n + te)} {t_step + 0.2n + te} {step_charge/(0.2n + te)}
+ {t_step + 0.2n + 2*te} 0)

* integrator preset, released before the share, through the logic's buf_1 and wire
Vintrst intrst_src 0 pwl(0 {vdd} 0.3n {vdd} {0.3n + te} 0)
Xintrst intrst intrst_src vdl 0 sg13g2_buf_1
Cwintrst intrst 0 12f

* SHARE for one period, through the logic's buf_2 and wire
Vshare share_src 0 pwl(0 0 {t_share} 0 {t_share + te} {vdd} {t_share + period} {vdd} {t_share + period + te} 0)
Xshare share share_src vdl 0 sg13g2_buf_2
Cwshare share 0 12f

.control
save dacp dacn intp intn
tran 20p 5.3n

* plate charge step: the plates' own capacitance from the differential jump
let t_before = t_step - 0.1n
let t_after = t_share - 0.1n
let t_end = t_share + period + 0.5n
let top_diff = v(dacp) - v(dacn)
let int_diff = v(intp) - v(intn)
meas tran top_start find top_diff at=$&t_before
meas tran top_before find top_diff at=$&t_after
meas tran int_before find int_diff at=$&t_after
meas tran int_after find int_diff at=$&t_end
let plate_capacitance_f = 2*step_charge/(top_before - top_start)

* Share: the integrator takes a share a_raw of the plates' difference from it. Charge conservation gives
* C_INT from a_raw and the plates' capacitance; the converter's ratio then takes top_capacitance in their place.
let ratio_raw = (int_after - int_before)/(top_before - int_before)
let integrator_capacitance_f = plate_capacitance_f*(1 - ratio_raw)/ratio_raw
let share_ratio = top_capacitance/(top_capacitance + integrator_capacitance_f)

shell sh $ROOT/benches/cpu_time.sh
print share_ratio ratio_raw plate_capacitance_f integrator_capacitance_f
.endc

.end
