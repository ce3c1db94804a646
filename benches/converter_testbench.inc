* Converter testbench: 16 conversions at vhigh, then 16 at vlow (differential), from a supply ramp.
* The deck includes the macro and its logic before this file.

.param tramp = 20n
.param trel = 85n
.param tswitch = {trel + 975n}

* supplies and reference from 0 V; the supply has the chip's 200 pF of decoupling
VDD vdd_src 0 pwl(0 0 {tramp} {vdd})
RDD vdd_src vdd 0.5
CDD vdd 0 200p
VREFP vrefp_src 0 pwl(0 0 {tramp} {vref})
RREFP vrefp_src vrefp 10
VREFN vrefn_src 0 0
RREFN vrefn_src vrefn 10

* differential input, common mode vref/2, through 50 ohm
VINP vinp_src 0 pwl(0 0 {tramp} {(vref + vhigh)/2} {tswitch} {(vref + vhigh)/2} {tswitch + 1n} {(vref + vlow)/2})
VINN vinn_src 0 pwl(0 0 {tramp} {(vref - vhigh)/2} {tswitch} {(vref - vhigh)/2} {tswitch + 1n} {(vref - vlow)/2})
RINP vinp_src vinp 50
RINN vinn_src vinn 50

* 320 MHz clock with 50 ps edges, and reset for one conversion after the ramp
VCLK clk_src 0 pulse(0 {vdd} {tramp} 50p 50p 1.5125n 3.125n)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 {trel} 0 {trel + 50p} {vdd})
RRST rst_src rst_n 50

XDUT vinp vinn vrefp vrefn clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 dvalid vdd 0 nssar

* outputs drive kit inverters as the next stage
XL7 l7 d7 vdd 0 sg13g2_inv_1
XL6 l6 d6 vdd 0 sg13g2_inv_1
XL5 l5 d5 vdd 0 sg13g2_inv_1
XL4 l4 d4 vdd 0 sg13g2_inv_1
XL3 l3 d3 vdd 0 sg13g2_inv_1
XL2 l2 d2 vdd 0 sg13g2_inv_1
XL1 l1 d1 vdd 0 sg13g2_inv_1
XL0 l0 d0 vdd 0 sg13g2_inv_1
XLV lv dvalid vdd 0 sg13g2_inv_1

* solver
* Trapezoidal integration at the default reltol, with KLU, and the step held to 0.1 ns by each deck. Gear,
* Sparse and a damped trapezoidal rule each stopped with "timestep too small" somewhere else (design notes).
.option method=trap klu
