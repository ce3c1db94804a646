Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name the
run that showed them.

Integrator share switch too slow at ss_cold
-------------------------------------------

A 3 um share PMOS had settled the shared residue to only 86 % of its final value 2.9 ns after
SHARE rose at ss_cold (scratch run of the integrator alone, 1.343 pF on each top plate, 20 mV
residue), about two time constants where the budget asks for three. The PMOS passes the 0.9 V
common mode with only 0.9 V of gate drive. It is now 8 um in four fingers, which reached
99.7 % in the same run, with the top plate on the drain side so that the inner diffusion
strips face the array. The integrator then adds 5.4 fF to each top plate (AC run at tt).

Share PMOS leaked the top plate into the integrator
---------------------------------------------------

With VDD at 1.08 V the top plate rises to 1.345 V during the first trials of a full-scale
input. A share PMOS with its gate at VDD then has 0.27 V of gate drive and conducts; scaled
from a 30 um PMOS at ss_hot (operating point, DAC scratch runs) an 8 um switch would put about
1 mV on C_INT, 0.6 LSB through the gain of 4. The share switches are now NMOS on a gate boosted
to VREFP + VDD, which sees VDD from gate to channel. Off, with 1.345 V on the top plate, the
integrator moved by less than 1 pV in 10 ns at ss_hot and ff_hot (scratch runs).

Share booster never lifted
--------------------------

The first booster drove its bottom plate from the same inverter that enabled its start device,
so the bottom plate rose before switch_drive fell. The boosted node then discharged through the
charging PMOS and the share gate stayed at 0.7 V at tt. The bottom-plate driver now follows the
buffered SHARE through one more inverter; the share gate reaches 1.86 V at tt and the shared
residue settles to 99 % within 2.9 ns at ss_cold (scratch runs).

Preamplifier and separate latch too slow
----------------------------------------

A separate integrating preamplifier followed by a PMOS-input latch took 1.2 ns from CLKC to OUT
at ss_cold and kept a 2.3 mV memory of the previous decision. The preamplifier outputs collapsed
in about 60 ps, and the latch then sat near 0.5 V, where both device types are below threshold
at 1.08 V. The two input pairs are now the StrongARM's own input stage, meeting on its
integration nodes.

SR latch loaded the StrongARM unevenly
--------------------------------------

A NAND SR latch driven straight from the StrongARM outputs loaded them by state, which biased
the next decision enough to flip it at 1 mV. Equal inverters now buffer both outputs into a NOR
SR latch.

Tail nodes remembered the last input
------------------------------------

With a clocked tail for each input device, the tail nodes float up while CLKC is low and keep
the previous input: 8 mV between sides and 3.5 mV of hysteresis at ss_cold. A PMOS equalizer
cannot turn on at about 0.46 V, so NMOS equalizers on the inverted clock short the tail nodes
in reset. About 1 uV is left at ss_cold and 32 uV at ff_hot.

Relative gain moved with the integrator common mode
---------------------------------------------------

With one tail for each pair, a 50 mV shift of the integrator common mode moved G by about
10 % at ss_cold, and when the integration ended within about 40 ps the pairs reached triode and
G ranged from 3.1 to 5.5. Each input device now has its own tail of its own width, 1 um units
replace 2 um ones, and 30 fF MIM capacitors on the integration nodes stretch the integration.
G then stays within 3.80 to 4.11 with the integrator common mode 50 mV off (comparator_gain,
schematic, every corner).

Top-plate preset PMOS leaked at 1.345 V
---------------------------------------

A PMOS preset with its gate at VDD conducted about 4.5 uA (30 um, ss_hot) while the top plate
was at 1.345 V, plus 12 nA through its forward-biased well, about 14 mV lost from the top plate
in a full-scale conversion. The preset is an NMOS on a gate boosted to VREFP + VDD; off, it
leaks 0.24 nA at ff_hot.

Bottom plates dragged the floating top plate to 1.8 V
----------------------------------------------------

At P1 falling the bottom plates rose to VREFP before the preset booster had closed the
top-plate switch, and the top plate followed them up. An allow signal now holds every pull-up
off from the PRESET edge until the booster is up, and each pull-up turns on two inverter delays
after UP rises.

Driver and plate levels
-----------------------

An 8 um pull-up with its well on VDD stopped the reset at 0.70 V (body effect at 0.9 V of
drive), so the pull-ups have their well on VREFP and the MSB's is 16 um. Narrow pull-downs let
undecided plates lift the top plate to 1.39 V at mid-code, and fast ones drove plates below
VREFN at decision edges; the pull-downs are wider and turn on through a weak PMOS. A NAND3 node
fell to -0.2 V until UP moved to the bottom of the stack.

Bootstrap gate stalled at turn-off
----------------------------------

The finger gate and the boost capacitor discharged together through the switch PMOS and stopped
near 0.6 V, leaving the fingers half on. A release PMOS from VDD now turns the switch PMOS off.
A 0.3 um gate pull-down left the fingers on into mid-code (27 LSB error at ss_hot); it is 0.6 um.

Logic power over its budget
---------------------------

The first mapped logic drew 292 uW at tt over three conversions (a scratch deck with 20 fF on
each output). Measuring each cell on its own supply showed the clock gates and the binary slot
counter as the main costs. The sequencer is now a five-flop Johnson counter whose slots decode
from two bits, the bit registers sit behind AND-gate clock gates on the inverted phase (their
enables change only while phase_n is low, so the gated clock cannot glitch), the reset
synchroniser runs behind the output clock gate, and the toggle flip-flop's Q_N serves as the
inverted phase. The same deck then read 198 uW.

First conversion one period late at ss_hot
------------------------------------------

When the reset release itself was the first P1, the release net (about 40 reset pins) took
longer than half a period at ss_hot and PRESET came one period late. Reset now holds the
sequencer in slot 9, and the first P1 comes one slot after the release.

Co-simulation hung at time zero
-------------------------------

ngspice's Icarus interface keeps each port in one 32-bit word and hung on the 50-bit output
vector. The 50 outputs leave the co-simulation module as two 25-bit ports, read in the order
high, low.

Converter run over its CPU time
-------------------------------

The first 32-conversion run did not finish within 20 minutes. ngspice cuts trtol to 1 whenever
XSPICE devices are present, which multiplied the timepoints, and reltol = 1e-4 doubled them
again (250 ns windows: 241 s with gear and 1e-4, 121 s with gear and 1e-3). The converter decks
set xtrtol back to 7, because our XSPICE devices are digital and set their own breakpoints, and
use gear with the default reltol. Windows of 480 ns gave the same codes at 1e-3 and 1e-4. The
output loads became kit inverters.

Conversion deck read only the upper four bits
----------------------------------------------

Two full runs at tt read 208 and 32 for +0.7 and -0.7 of full scale, against 217.1 and 37.9.
The codes were right on the output pins: 208 and 32 are the upper nibbles of 217 and 38. The
deck's code expression was split over a continuation line inside .control, and ngspice takes
the leading + of such a line as the continuation mark, so the + between the two halves
vanished and the lower four bits were dropped. The expression is now on one line; 480 ns
windows of the same netlist read 217 at the first four valid codes.

Timestep too small at ss_cold
-----------------------------

At ss_cold the converter run stopped at 325 ns with "timestep too small" (CI run, schematic).
The same 500 ns window ran through with reltol = 3e-4 (351 s of CPU) and with the default
reltol and vntol = 10 uV, abstol = 100 pA (241 s); abstol alone at 10 pA failed at the same
instant. The converter decks use the second set, which keeps the run within its time-out.

Drawn core offset from one-sided wiring
---------------------------------------

The first drawing of nssar_core passed DRC and LVS, but its extracted comparator was stuck: it
gave the same decision for every DAC differential within +-50 mV and balanced at 71 mV (scratch
bisection at ss_cold on the extracted netlist; the schematic balanced at 0.07 mV). CLKC had its
spine on the left and CLKB on the right, P had 2.3 fF more to VSS than Q, and LP saw 1.5 fF more
of CLKC than LN. The comparator is very sensitive to this, because the integration nodes carry
only about 50 fF, so 0.3 fF on P alone is worth 8 mV at the DAC input. Symmetrizing only P and Q
in the extracted netlist left 41 mV, only LP and LN 24 mV, and every twin 0.8 mV. The script now
wires every twin as the mirror image of the other. Shared nets (VSS, VDD, CLKC, CLKB) have spines
on both sides at mirrored places, the clock inverter is split into two halves, the equalizers
sit on the axis, and twins that both cross the axis take two adjacent tracks between VSS shields,
in one order in a row and the other order in the next. The extracted offset is now -0.4 mV.

Drawn core too slow after symmetrizing
--------------------------------------

The first mirrored drawing joined the two halves of every twin on bridges above the rows. The
offset fell to 0.07 mV, but LP and LN carried 26 fF of wiring and the decision took 2.3 ns from
CLKC at ss_cold, 3.3 ns from the CLK pin (comparator_speed, extracted). Local crossings inside
the channels brought LP and LN down to 16 fF and the decision to 1.7 ns. The rest came from the
latch itself: its regeneration is limited by the node capacitance, which the wiring now
dominates, so the cross pairs went from 3 um to 12 um, the inverters after them to 2 um and
1 um, and the output PMOS to 6 um. OUT rises through one more inverter than it falls, which made
the rising decision 0.25 ns slower. The decision now takes 1.30 to 1.42 ns from CLKC and 2.25 to
2.38 ns from the CLK pin at ss_cold (extracted).

Decision time read through the offset
-------------------------------------

A drawn comparator balances a little off zero. In one drawing it balanced at -0.95 mV, and the
speed bench's fixed +-1 mV became 0.05 and 1.95 mV of overdrive: the two decisions took 1.68 and
1.28 ns from CLKC at ss_cold (extracted). The bench now
finds the balance point first (eight bisection steps of the first decision after reset) and
applies 1 mV either side of it, and prints the offset on its own.

Relative gain read the offset as gain
-------------------------------------

The first comparator_gain balanced each integrator polarity on its own, so each figure read
G +- Vos/vint. With 0.3 fF more on P than on Q at ss_cold (a scratch copy of the schematic),
+-5 mV read 2.37 and 5.64 and the common-mode figures 2.14 and 2.44, while the two polarities
still averaged 4.00. The bench now searches the DAC differential that balances the comparator at
+vint and at -vint and takes G as the slope between the two points. The same case reads 4.003 at
5 mV with an offset of 8.2 mV printed on its own, against 4.004 without the extra capacitance.

Comparator offset moved with the CLKC edge
------------------------------------------

Under mismatch (ss_cold, sample 1, schematic) the offset read -36.1 mV with CLKC from a buf_8
and -39.2 mV through the converter's clock path, while the plate source impedance moved it by
only 0.05 mV. Every comparator deck now drives CLKC as the converter does (buf_4 and 12 fF).

Same seed, different draws
--------------------------

ngspice draws mismatch in netlist order, so with kit cells ahead of it the comparator got a
different offset in the decision deck than in the gain deck (delvto of one input device was
11.9 mV in one order and -12.2 mV in the other). The core is now the first instance in every deck
of the model bench, and in the DAC deck it is the top plate's load ahead of the array.

Model bench: operating point of the floating top plate
------------------------------------------------------

In one sample at ss_cold the DAC weights deck needed 4,296 iterations of gmin and source stepping
(14.7 s), because the top plate floats until the preset closes. An initial condition of VREFP on
the top plate brought it to 1,980 iterations (8.8 s).

Boosted-gate discharge devices over 1.32 V
------------------------------------------

The gate discharge devices of the input switch, the top-plate preset and the share booster had
their gate at VDD and their source on an inverter output, so each saw 1.42 to 1.54 V drain to
source while the boosted node was still near VIN + VDD or VREFP + VDD (dac bench with a
full-scale input and a scratch deck of the integrator, schematic, ff_hot and ss_cold). A thin
pair with its middle node held at VDD did not hold either: at ff_hot the switching edge kicked
the middle node to 1.36 V, and at ss_cold the upper device still saw 1.34 V, because the middle
node only stays up to VDD less a threshold. Each discharge device is now a thick-oxide
sg13_hv_nmos with its gate at VDD over a thin switch, which then sees at most VDD less the thick
device's threshold. A thick device drives about an eighth of a thin one, so the finger and preset
devices are 8 um and 4 um, and their thin switches have their source on inverters of their own,
which fall faster than track_buf and preset_buf. Tying the preset's thin switch to VSS lost the
lift that the old path gave preset_gate as PRESET rose, and the top plate reached 1.35 V in the
reset at ss_cold; with its own inverter the peak is 1.28 V. The conversion deck then printed
discharge_vds_v = 0.90 V at ff_hot and 0.57 V at ss_cold with every level and gap row met
(generated decks run directly, schematic core).

Converter decks slower with the drawn core
------------------------------------------

The converter decks had taken 983 to 1,289 s of CPU in the CI run of the schematic. With the
extracted core, the thick-oxide discharge paths and six to eight other ngspice runs on the
machine, conversion took 2,146 s at ss_cold and 2,501 s at ff_hot (generated decks run
directly), and 1,890 to 2,042 s at the crossed corners, so several runs stopped at signoff's
30-minute time-out. A 400 ns window at tt spent 425 of 482 s loading devices, with 4.3 Newton
iterations a timepoint (rusage), so the matrix is not the cost. The maximum step went from the
0.1 ns print step to 0.4 ns, which took 20 % of the timepoints away and left the codes and the
integrator voltage within 1 uV (400 ns windows at tt). A larger charge tolerance (chgtol 1e-13)
was twice as fast but moved the integrator voltage by millivolts, and KLU was no faster. The
decks run with a 60-minute time-out while their CPU time stays over the plan's 15 minutes.

Timestep too small at a crossed corner
--------------------------------------

With the drawn core, the conversion deck stopped with "timestep too small" at 541 ns at ff,
1.08 V, 125 C (make crossed), and a copy of the deck at tt stopped the same way at 1,449 ns while
the comparator clock rose. In the last points before the stop the bottom plates and the unit
capacitors' inner nodes flipped by about 0.5 mV from step to step. The 541 ns case is repeatable.
It ran through 600 ns with reltol 3e-4, and with ngspice's default abstol and vntol in place of
the looser 100 pA and 10 uV that the ss_cold schematic run needed, but not with a larger itl4.
The CI run of the drawn core then stopped the same way at 113 ns at ss_cold, the corner whose
schematic run had needed the looser tolerances, with Sparse and with KLU alike. With the default
tolerances that window ran through, but the next CI run stopped at 1219 ns at ss_cold instead. A
copy of the deck at tt with every node saved showed the comparator latch resolving a near tie
(its nodes 0.1 mV apart as they fell) when Newton failed at every step size, and the stops at
tt sat about 1.25 ns into a compare period. KLU ran a whole run at tt through with the looser
tolerances (1,700 s), and reltol 3e-4 ran the 113 ns window at ss_cold through. The converter
decks then used reltol 3e-4 with KLU, which costs about half as much CPU again, and the next CI
run failed.

A copy of the ss_cold deck with every node saved then showed that the 113 ns stop is no near
tie: the top plates were 0.6 V apart, the latch had resolved, and SN had begun to rise when
Newton failed at every step down to 5e-22 s. No net of the extracted core lacks a DC path. The
same window ran through with the trapezoidal rule, with the schematic core, with trtol at 1,
with rshunt 1e12 and with abstol 100 pA, but not with gmin 1e-11 or itl4 100, so the stop
follows the exact trajectory and not one circuit fault. With the trapezoidal rule at the
default reltol all four corners ran through on the drawn core, with mean codes 217 and 38 as with
gear (generated decks run directly, two threads each; CI run of 09b43ac), but make crossed at
09b43ac stopped the same way at 666 ns at ff, 1.08 V, 125 C. A copy with every node saved
stopped just as TRACK began to rise in the input switch. Copies of that deck passed 666 ns with
rshunt 1e12, with reltol 3e-4 and with gear at reltol 3e-4 (the last two stopped by hand after
25 minutes of CPU), and with the shunt it ran through and read level errors of 0.57 and 0.1 LSB
(1,560 s of CPU, one thread; the conversion run of make crossed at 5dc05a2 gave the same figures
and met every converter row at that corner). The shunt, 1e12 ohm from every node to ground,
draws 0.9 pA from a 0.9 V node, about 45 nV on a top plate over one conversion, and passed both
stopping points at no cost in CPU. But the CI run
of 5dc05a2, which added it to the converter decks, stopped the tt conversion the same way at
1,687 ns, where the run without it had gone through. So each setting stops somewhere else, and
none is shown to be free of it. The decks keep the trapezoidal rule without the shunt, which ran
every deck of CI through (CI run of 09b43ac), and the crossed deck at ff, 1.08 V, 125 C stays
listed, with its shunted run as the figures at that corner.

Timestep stops traced to the step across fast edges
---------------------------------------------------

The midscale deck on the extracted core stopped with "timestep too small" at 206.6 ns at
ss_cold and at 1,600.4 ns at ff_hot (trapezoidal rule, KLU, 0.4 ns step limit). Scratch copies
of the generated decks, saved in full over the last few nanoseconds, showed the same picture
at each of the four stops we saved: the last accepted step was 60 to 110 ps long and took a fast edge in one go (the
comparator's latch finishing a near-balance decision and its output stage starting to switch at
ss_cold, every bit driver's inner node switching together at ff_hot), and from that state
Newton failed at every step down to 5e-22 s without naming a node. We tried the three causes
that the review suspected:

- the unit capacitors' 55 mOhm: a copy of the kit's cap_cmim without it stopped at the same
  instant to six digits, so the 514 inner nodes play no part;
- the single-threshold bridge on the clock and CMP: at the ss_cold stop the bridges' inputs sat
  far from their threshold, and with 0.4 and 0.6 VDD thresholds the ff_hot deck stopped earlier,
  at 528.7 ns, as TRACK rose while boost_bottom floated (design review R16);
- the bootstrap's floating boost_bottom: it accounts for that TRACK-edge stop and for the
  crossed-corner stop at 666 ns, but not for the ss_cold one.

The other solvers only moved the stops. Sparse ran past 206.6 ns and stopped at 269.1 ns, one
conversion later at the same compare and the same node voltages. Gear stopped at 925.5 ns at
ss_cold. The trapezoidal rule damped with xmu = 0.4 and a tighter error tolerance (trtol 3) both
passed the first two stops in 300 ns windows, at 12 % and 33 % more CPU. Holding the step to
0.1 ns ran the whole midscale deck through at ss_cold (1,161 s of CPU) and at ff_hot (1,376 s,
step 0.50 LSB), where the 0.4 ns limit had stopped both, for about 15 % more CPU than the
0.4 ns limit takes per nanosecond. The converter decks now hold the step to 0.1 ns, and the
bootstrap keeps boost_bottom driven through the TRACK edge. The error estimate of the
trapezoidal rule does not see a regenerative edge coming, so the limit on the step is what keeps
it from being taken whole.

The limit makes the stops rarer but does not end them. In the first CI run with it (commit
156e21d) the conversion deck ran through at ss_hot, ss_cold and ff_hot, the midscale deck at
tt, and ``make crossed`` ran every conversion and midscale deck through, but the tt conversion
deck stopped at 2,005.6 ns. A converter bench whose deck stops now runs it once more with the
step held to 0.08 ns and prints a rerun line, and a second stop fails the bench. The stops follow
the exact trajectory, so the rerun takes another path through the same circuit, and both runs
count in its CPU time.

Reset clock late and over the supply in the drawn core
------------------------------------------------------

A copy of the conversion deck at ss_cold with every node saved showed the comparator's inner
clock CLKB at 1.31 V, 0.23 V over VDD, 0.2 ns after CLKC began to rise, and still at 0.79 V
0.57 ns after that start, so the tail equalizers stayed on into the compare. The extraction put
19.6 fF between CLKC and CLKB, whose spines ran side by side, and 48 fF on CLKB in all, against an
inverter of 0.5 um NMOS. The spines now have VDD between them (9.3 fF left, extracted) and the
inverter is 1 um NMOS and 2 um PMOS. One of 2 um NMOS and 4 um PMOS loaded CLKC so much that the
decision time at ss_cold grew by 25 ps; the middle size left it at 1.31 to 1.43 ns and
CLK-to-OUT at 2.27 to 2.39 ns (comparator_speed at ss_cold, extracted, against 1.30 to 1.42 and
2.25 to 2.38 ns before). With the equalizers off before the compare, the mismatch run's offset
spread went from 33 to 35 and 38 mV and the gain range from 3.83 to 4.25 to 3.72 to 4.31
(model bench, CI runs of b662cf8 and d3df994), inside the rows.

Converter decks still over 15 minutes of CPU
--------------------------------------------

The plan asks for 15 minutes of CPU a converter deck. A 400 ns window at tt (generated deck,
gear at the default reltol) spent 212 of 244 s loading devices and took 5.2 Newton iterations
an accepted timepoint. Between 100 and 250 ns it took about 65 timepoints a 3.125 ns clock
period, half of them in the 250 ps after the two CLK edges. The netlist holds about 750 kit MOSFETs: 342 in the two DACs, 126 in the
extracted core, 58 in the input switches and about 220 in the logic's interface cells and the
output loads. 32 conversions of 20 periods at 65 timepoints and 5 iterations make about 210,000
iterations, and at about 7 us a MOSFET an iteration that is near 1,100 s before anything else.
Three attempts were recorded:

- The maximum step went from 0.1 to 0.4 ns (20 % fewer timepoints, same codes; see above).
- One instance a bit in place of one a unit capacitor, in generated decks only, took 5 to 10 %
  off (2,205 against 2,440 s at tt and 1,887 against 1,986 s at ss_cold, two threads each) and
  would lose the independent unit draws of the mismatch run, so the array keeps its units.
- The trapezoidal rule at the default reltol, which the decks now use, took 1,295 to 1,674 s of
  CPU (CI run of 09b43ac, one thread) and 1,197 to 1,581 s in the CI run of d3df994, against
  1,700 s with gear at tt and about half as much again at reltol 3e-4.

Reaching 15 minutes needs fewer devices or fewer timepoints a period than the 32 conversions of
the locked rows allow, so the decks keep their 60-minute time-out and the item stays open.

Bit drivers with fewer devices
------------------------------

Each bit driver held 16 devices (two inverters and a NAND3 on UP, two inverters on DN, the
pull-up and the pull-down), 144 of the 172 devices of a DAC. Three simpler forms were tried on
the dac bench and found wanting:

- One NAND2 of UP and the shared allow in every bit (72 devices a DAC) let the pull-ups
  conduct for about 100 ps at the reset edge. PRESET reaches the array about 40 ps after UP,
  and allow falls one gate later still. DN has fallen by then, so the top plate and every
  undriven plate move as one node with only the wiring to ground, and a few early units lift
  it far: the top plate reached 1.26 V in the reset against 1.11 V (top_reset_peak_v at tt).
  Leaving bits 4 to 0 ungated (16 units) still gave 1.21 V.
- With DN straight on every pull-down, the MSB fell fast and dragged the rising trial plate
  to -0.25 V against -0.18 V (bit 7 at the first decision, tt).
- A NAND2 with a narrow UP device in every bit held the pull-ups off until allow fell, but the
  narrow device also sits in the path that resets the plate, and the MSB plate reached only
  0.65 V at ss_cold against 0.76 V.

Bits 8 to 6 now keep their drivers. Bits 5 to 0 (32 units) each have one NAND2 with a narrow,
long device on UP (0.15/0.6 um for bit 5, 0.15/1.2 um below), so at the reset edge
pull_up_n stays above 0.72 V until allow takes it back (the pull-ups conduct near 0.5 V), and
DN drives their pull-downs directly. A DAC now holds 112 devices. At tt, ss_cold and ff_hot the
dac bench reads the same weights, settling error and finger voltage as before, code gains
within 0.1 %, top_reset_peak_v 1.09, 1.26 and 1.10 V against 1.11, 1.28 and 1.13 V, and reset_level_v
0.885, 0.763 and 0.897 V against 0.886, 0.758 and 0.899 V. Bit 5 dips to -0.13 V at ff_hot at
a decision edge, within the -0.18 V of bit 7. The conversion deck at tt read the same codes
(217 and 38), integrator common mode, gap, step, peaks and stresses as the old drivers within
1 mV and 1 ps, and took 1,317 s of CPU against 1,528 s (``signoff sim`` of the conversion bench
on the same machine, one thread, another run beside it). At ss_cold it read level errors of 0.1 LSB,
0.902 V, 1.58 ns, 0.039 mV, finger 0.99 V and discharge 0.65 V in 1,054 s, against 1,266 s in
the CI run of e15a13a. The model at tt read 67.2 dB from the new weights. The midscale deck at
tt stopped with "timestep too small" at 1,643 ns (909 s of CPU), while the same deck with the
old drivers, run beside it, went through and read a step of 0.75 LSB in 1,575 s, as in CI. The
stop is of the kind that R15 lists. With the step held to 0.1 ns the same deck runs through and
reads 0.50 LSB (CI run of 472f531, with the mended share booster). The decks now hold about 630
MOSFETs.

Reset race with one-stage logic output cells
--------------------------------------------

The logic drives the plate controls and the outputs from one-stage gates and flop outputs, and
the co-simulation wrapper stands for them with buf_1. With inv_1 behind an inverting bridge in
their place (90 devices fewer), a 400 ns window of the conversion deck at tt took 160 s of CPU
against 182 s, and the whole deck took 1,055 s against 1,317 s and read the same codes. But UP
then reached the arrays earlier against PRESET, which keeps its buf_2, and the top plate rose
to 1.72 V at two reset edges (top_peak_v, against 1.20 V), and the midscale deck at tt stopped
with "timestep too small" at 630.5 ns. On the dac bench, PRESET delayed by 50 and 100 ps
against UP gave a reset peak of 1.30 and 1.81 V with the old drivers and 1.10 and 1.64 V with
the new ones, so the allow gate holds only while PRESET comes within about 40 ps of UP. Slower
up_late inverters and longer UP devices held the peak at 1.07 V with 100 ps, but let the
falling MSB drag the rising plate of bit 7 to -0.48 V. The wrapper keeps buf_1, and the reset
margin stays open (dac_reset_race).

Model record not coherent
-------------------------

The first model runs read 29.0 dB for both an ideal loop (G = 4) and no shaping at all (G = 0).
At a 1 ps time precision Icarus rounds the 1.5625 ns half period of CLK to 1.563 ns, so the
4096-point record drifted off its bin. The model's testbenches now run at 1 fs, and the same
two cases read 69.3 and 58.4 dB, as the loop's equations predict.

Logic unknown after a reset held from time zero
-----------------------------------------------

A testbench that starts RST_N at 0 gives the kit's reset flops no falling edge, so every
register of nssar_sar stayed unknown and the model produced no codes. The model's and the logic
bench's testbenches start RST_N unknown and take it low at 1 ns, as tests/logic already did.
The model's supply check then turned DVALID from unknown to 0, which the level run read as a
DVALID fall and counted as one more conversion. Only a fall from 1 to 0 is read now.

Glitch watch of the logic testbench counted nothing
---------------------------------------------------

Icarus 13 gives wrong answers for ``$isunknown`` of a concatenation (``{b, b}`` with b = 0 reads
as unknown), so the glitch watch in ``tests/logic/nssar_sar_tb.sv`` skipped every move. It now
asks each bit on its own. The RTL run then showed four double moves of the bit-6 plate drives
at the instant reset is asserted in mid-conversion: reset clears the Johnson counter, whose new
decode clocks bit register 6 once before that register's own reset lands. The conversion is
being abandoned at that point and the next one starts from the preset, so we accept it, and the
watch leaves out double moves at the instant reset is asserted. The mapped netlist showed none.
The logic bench avoids concatenations in ``$isunknown`` too.

Model sample over 30 s of CPU
-----------------------------

The plan allows 30 s of CPU for each model sample, block runs, model and spectrum together. A
sample takes 26 to 37 s on a quiet machine and 41 to 51 s with eight runs beside it (``signoff
sim`` of the model bench at tt, 40 samples). The Icarus run and the spectrum take about 2 s, and
the comparator_gain searches take 9 to 17 s, with about a quarter of their Newton iterations in
the operating point of each comparison. Three attempts were recorded:

- The 1 mV decision runs stop at 2.8 ns and the 10 mV run at 2.3 ns, and G at 30 mV comes from
  one search against the 5 mV pair's offset instead of a second pair. This took the worst
  sample from 21 to 18 comparisons.
- A 40 ps step in the gain deck moved G by 0.9 %, more than the search resolution, so the deck
  keeps 20 ps.
- Without ``noopiter`` the operating points start with plain Newton. The gain deck at tt then
  took 16.5 s, against 11.7 and 14.5 s in two runs with it, so the option stays.

A shorter settling margin and a larger first jump of the search gave more comparisons, not
fewer. The item stays open (model_cpu).

Later attempts, on the same four samples at ss_cold (``signoff sim -j 2 ... model --corner
ss_cold --samples 4``, before and after):

- Each comparison of the gain search now stops as soon as the two output buffers have split by
  80 % of the supply (``stop when`` on a probe of their difference), in place of a stop time
  0.7 ns after the last decision and a rerun in full when a comparison had not settled. Every
  trial takes the same decision as before, and G, G at 30 mV and the offset are the same to the
  printed digits (for example 3.98284, 4.09314 and -55.9043 mV in sample 2). In one scratch run of
  sample 2 the deck took 9.9 s against 11.9 s, with 17 comparisons against 18.
- An operating point starts from zero and takes about 127 Newton iterations of gmin stepping, a
  quarter of the search. With every node of a previous solution as ``.nodeset`` and plain Newton
  it took 4, with the comparator's nodes alone 45, and with a guess of the tail nodes 231. ngspice
  has no way to take a solution over from one analysis to the next within a run, so the search
  keeps its operating points.
- The decision deck's three runs (``alterparam`` and ``reset``) reload the netlist each time,
  about 1 s of CPU. One transient with three compares, the plates set between them through stiff
  sources by ``stop``, ``alter`` and ``resume``, lost the second decision in its first trial and
  was not pursued.

With the clock path now measured in the decision deck (see below), the samples took 28.3 to
36.4 s of CPU (two runs side by side on a machine with a load near 7), against 21.8 to 26.1 s
before on a machine with a load near 5. The decision deck went from about 4.3 to 6.6 to 7.7 s.
The Icarus run of the model takes 4.8 s on its own (4,128 conversions of the gate-level logic),
so a sample at 15 s leaves about 9 s for every deck. The item stays open.

The plan now allows 15 s a sample. Attempts on the same four ss_cold samples as above (scratch
copies of sample 1's decks run one after the other, and ``signoff sim -j 2 ... model --corner
ss_cold --samples 4`` before and after):

- The decision deck no longer reloads the netlist between its three runs. The DAC inputs are set
  by ``alter`` as in the gain search, and OUT's starting level, which needed ``.ic`` and so a
  reload, is held by a source set from the control section and let go 1 ns before CLKC rises.
  With ``noopiter`` an operating point takes about 207 Newton iterations against 308. Each
  reload had cost 0.9 s. The deck went from 6.7 to 5.1 s in sample 1. The decision times moved by
  at most 0.1 ps (1.4310 and 1.3506 ns before, 1.4309 and 1.3507 ns after), and the integration
  time and clock path are the same to the printed digits.
- A 50 ps step in place of 20 ps in the decision deck cut it to 3.5 s but moved the decision
  times by up to 28 ps and the clock path by 20 ps, so the step stays.
- In the weights deck a step of 0.25 or 0.5 ns in place of 0.1 ns took the same CPU (the swaps set
  the steps, 451 time points and 1,764 iterations) and moved alpha by 0.05 %. Swaps 0.5 or
  0.7 ns apart gave weights off by far more than 0.1 % (0.7 ns read 206 for bit 8), because the
  plates are still moving. The weights deck keeps its 0.1 ns and 1 ns.
- The Icarus run takes 3.7 s of the sample. A time precision of 100 fs took the same time, and
  computing the input only while the arrays track or preset saved about 0.3 s with the same
  codes, which was not kept.

The share deck now runs in every sample (below), about 2 s, so the sample still takes about 22 to
25 s on a quiet machine. The gain search spends about 10 of its 15 comparisons on the first
balance point in the worst samples: the latch estimate crosses zero about 2 mV away from where
the decision flips (output-stage mismatch), and the search learns that offset only after its
first balance point. The item stays open.

Clock path scaled from tt
-------------------------

The model took its CLK-to-CLKC time as tt's 0.605 ns scaled by the corner's flop delay. The
decision deck now drives CLKC as the converter does: the CLK pin through 50 ohm and 10 fF, the
input buffer, the phase flop, the compare gate, the buf_4 and 12 fF. The rest of the logic's clock
fan-out is held as the kit's typical pin capacitances (2.9 fF on CLKI, 21.6 fF on phase and 28 fF
on phase_n), because the cells themselves would triple the deck's CPU time. At ss_cold the path
reads 0.934 to 0.969 ns over four mismatch samples, against 0.968 ns scaled. The decision times
from CLKC moved by -16 to +16 ps with the real CLKC edge (1.4114 and 1.3149 ns in sample 1 against
1.3948 and 1.3280 ns). SNDR moved by less than 0.11 dB in the same samples.

Share deck reads a weak share
-----------------------------

A first share deck (``benches/share.sp``) puts the extracted core between two plate capacitors
of the array's top-plate capacitance with the 8 fF wire, holds a 40 mV residue on them, presets
the integrator and drives SHARE for one period through a buf_2 and 12 fF. It measures the plates'
capacitance with a known charge step (1.348 pF, against 1.35 pF put in) and then the share. The
integrator took only 4.2 % of the residue at tt and almost none at ss_cold (sample 2), where the
loop's equations ask for about 20 %. The share gate rose to only 1.37 V at ss_cold, and only
about 2 ns after SHARE, against 1.86 V at tt in the schematic runs of the booster. In the
booster, the PMOS that precharges boost_top from VDD has its gate on the share gate itself, so
we suspect that it holds boost_top at VDD until the share gate is within a threshold of VDD, while
the share gate charges from boost_top only as boost_bottom rises. This is not confirmed. The reading has not yet
been checked against the share in the conversion deck, so the deck is not yet used by the model,
which keeps the design ratio. A share this weak would fit the dead zone of design review R20.

Share booster too weak in the drawn core
----------------------------------------

The weak share of the share deck comes from the drawn booster, not from the deck. Before SHARE
boost_top sits at VDD (1.2 V at tt, 1.08 V at ss_cold), and the schematic core in the same deck
(``--schematic``) reads a share ratio of 0.201 at tt and 0.180 at ss_cold with the share gate at
1.81 and 1.74 V. The extracted core read 0.042 and -0.0002. In the layout every booster net runs
out to its spine beside the rows and carries 18 to 36 fF of wiring, which the schematic's sizes
had not allowed for. The 80 fF boost capacitor then shared its charge with about 50 fF on
share_gate and 20 fF on boost_top, and the 0.5 um devices that drive share_n, switch_drive and
share_late_n pulled switch_drive down about 0.4 ns later than in the schematic at tt. At ss_cold
the share gate reached 1.24 V only 1.7 ns after SHARE and peaked at 1.44 V, where the switches see about 0.5 V over the 0.9 V plates and hardly
conduct. boost_top dipped to 0.97 V at tt when M12 finally opened, which is the charge sharing
and not a leak through M11.

The booster is now sized for the drawn wiring:

============================  ==============  ==============
Device                        Before          Now
============================  ==============  ==============
C3 (boost capacitor)          7.3 x 7.3 um    20 x 20 um
M17 (boost_bottom driver)     2 um            8 um, 4 fingers
M12 (share gate switch)       2 um            4 um, 2 fingers
M14, M15 (start devices)      0.5 um          2 um
M19, M20 (share_n)            1 um, 0.5 um    2 um, 2 um
M21, M22 (share_buf)          2 um, 1 um      4 um, 2 um
M23, M24 (share_late_n)       1 um, 0.5 um    2 um, 4 um
M18 (boost_bottom reset)      1 um            2 um
M1, M3 (share switches)       4 um, 2 fingers 8 um, 4 fingers
============================  ==============  ==============

The wider switches halve their resistance, because the share gate still needs about 0.7 ns
after SHARE at ss_cold. The upper integrator row keeps its width of 36.43 um (1.93 um of NWell
spacing between its wells), so the comparator rows and spines do not move. The share
deck on the extracted core now reads:

=========  ===========  =================  ====================
Corner     Share ratio  Share gate (peak)  Settled at end of P20
=========  ===========  =================  ====================
tt         0.197        1.91 V (1.94 V)    100 %
ss_hot     0.183        1.82 V (1.84 V)    100 %
ss_cold    0.183        1.82 V (1.84 V)    100 %
ff_hot     0.215        2.00 V (2.03 V)    100 %
=========  ===========  =================  ====================

The share gate passes VDD + 0.6 V 0.68 ns after SHARE crosses VDD/2 at the core at ss_cold and
ss_hot, 0.48 ns at tt and 0.36 ns at ff_hot. The settled fraction compares the end of P20 with a
20 ns share (scratch copies of the share deck). The ratio reads low at the slow corners because
the deck holds the plates at 1.35 pF while C_INT takes the corner's MIM value. At ff_hot the share
gate stays at most 1.13 V above the plates, inside the 1.32 V of the thin switches, and M12 and
M15 see at most 1.20 V. M11 sees VDD from gate to boost_top while it precharges, as before. The
core's relative gain reads 3.96 to 4.05 at tt, ss_cold and ff_hot (core configuration).

Mid-scale dead zone from a share that did not happen
----------------------------------------------------

The midscale deck read 0.75 LSB at tt and 1.00 LSB at ss_cold, where every code was 128 at
+0.25 LSB and 127 at -0.25 LSB, as a plain SAR without shaping would give. We split circuit from
numerics with four runs:

- the extracted core with the step held to 0.1 ns instead of 0.4 ns (scratch copy of the
  generated ss_cold deck, the old booster) still read 1.00 LSB, so the step control is not the
  cause;
- the share deck on the schematic core read a share ratio of 0.180 at ss_cold, where the
  extracted core read -0.0002, so the drawn core is at fault;
- the integrator differential after each share, which the midscale deck now echoes, stayed
  frozen with the old booster and dithers between -0.11 and +0.07 LSB with the new one
  (ss_cold, ``signoff sim`` of the midscale bench);
- the comparator memory deck (``benches/comparator_memory.sp``: seven decisions on the residues
  of a code next to mid-scale, then the balance point at the next conversion's MSB compare)
  moved the balance point by only 0.018 mV at tt and 0.042 mV at ss_cold between the two signs,
  so neither memory nor kickback holds the dead zone.

The share switches hardly conducted in the drawn core (the entry above). With the new booster
the midscale deck reads 0.50 LSB at tt and at ss_cold (``signoff sim`` of the midscale bench,
extracted core, 1,785 and 1,579 s of CPU with other runs on the machine). The loop's equations
give 0.50 at this input, so the model needs no extra term for this effect.

Model took the share ratio from design values
---------------------------------------------

The model set SHARE_RATIO from C_DAC = 1.318 pF over alpha against C_INT = 5.37 pF, 0.2013 in
every sample, and the share deck read 0.183 at the slow corners because it held the plates at
1.35 pF while C_INT took the corner's MIM value. The weights deck now puts a known 20 fC on the
floating top plate after its last swap and reads the plate's whole capacitance (1.356 pF at tt,
1.476 to 1.478 pF over four ss_cold samples), and the model bench passes that to the share deck as
its plate load. SHARE_RATIO and C_INT come from the share deck and the array capacitance from the
weights deck, so the three agree. The charge step leaves the weights exactly as before.

==============  ===========  ==========  ================  ==================
Run             Share ratio  C_INT       SNDR (measured)   SNDR (design 0.2013)
==============  ===========  ==========  ================  ==================
tt              0.1981       5.488 pF    67.25 dB
ss_cold         0.1970       6.016 pF    67.92 dB          68.52 dB
ss_cold, 1      0.1969       6.020 pF    67.02 dB          67.07 dB
ss_cold, 2      0.1974       6.010 pF    64.48 dB          64.55 dB
ss_cold, 3      0.1969       6.022 pF    66.58 dB          66.84 dB
ss_cold, 4      0.1972       6.014 pF    66.64 dB          66.60 dB
==============  ===========  ==========  ================  ==================

These are ``signoff sim`` runs of the model bench (extracted core, schematic DAC), and the last
column is the run before the change on the same samples. The plate capacitance that the share deck
itself measures agrees with the weights deck's within 0.02 %. The settled top plate needs about
1 ns after the charge: 0.45 ns after it, it read 1.2 % low.

Power over the limit with the routed logic
------------------------------------------

With the logic as the unplaced mapped netlist the power bench read 371 uW at tt. Routed by the
stock flow, with its clock tree and the extracted wire capacitance of every net, the logic rose
from 210 to 330 uW and the total to 498 uW (power run of 66bdf06). The flow had buffered every
port and turned the inv_1 that reads CMP into an inv_16, because the port has no driver in the
timer. Timing both corners in one session, where a divided clock takes the slow corner's latency
at the fast corner too, it also added 14 delay cells for a -0.24 ns hold miss and upsized 26
gates after global routing for a -0.41 ns setup miss, neither of which one-corner timing shows,
and it built three-buffer trees with dummy loads on ``phase_n`` and ``output_clock``. Three
attempts were recorded (power bench at tt, routed logic, extracted core):

- No port buffers, and the CLKC, SHARE and PRESET drivers marked do-not-touch: 458.3 uW (logic
  286 uW), 0.086 ns setup slack at slow, 0.124 ns hold slack at fast (456c1d2).
- No hold repair and no repair after global routing, with hold judged by the ``logic_flow``
  bench one corner at a time, utilization 50 % and no dummy clock loads: 439.5 uW (8b4714a).
- The CMP readers kept at their mapped sizes, utilization 65 % and density 0.85, setup repair
  margin 0.05 ns, and ``phase_n`` and ``output_clock`` each split by one buf_2 in place of a
  clock tree: 410.8 uW (logic 244.8, analog 114.9, VREFP 51.1 uW), slack 0.065 ns at slow and
  0.137 ns at fast (24e0d09).

A denser floorplan (80 %) gave more wire, not less, and a setup margin of zero left -0.058 ns at
slow. What remains above the mapped logic is about 700 fF of wire and the fanout buffers that the
Liberty limit of 8 asks for, and the registers on the 160 and 320 MHz clocks carry most of the
logic's power. Closing the last 11 uW needs fewer registers switching on every phase, which is
a change to ``nssar_sar``, so the power row stays open with 410.8 uW.

CMP load lighter in the comparator benches than in the routed logic
-------------------------------------------------------------------

The comparator benches loaded OUT with the twelve logic inputs and 12 fF of wire between the
blocks. The routed logic puts another 17.9 fF of wire on CMP inside its own block. The benches
now carry 30 fF (``benches/cmp_load.inc``, shared by comparator_speed and comparator_decision),
and at ss_cold the decision time went from 1.31 to 1.43 ns to 1.33 to 1.44 ns and CLK-to-OUT
from 2.27 to 2.39 ns to 2.30 to 2.40 ns (``signoff sim`` of comparator_speed, extracted). The
logic's constraints take 2.41 ns as the input delay of CMP.

Agreement run hung in a folder with capitals
--------------------------------------------

In a clone under a path with capital letters the agreement bench's transistor deck never
advanced: ngspice lowercases a ``.model`` line, so the co-simulation image named by its full
path could not be opened, and with no logic attached the run waited until its time-out. The
signoff benches never showed it, because signoff copies the image into each run folder. The
model runs now do the same, under a lowercase name relative to the run folder.

Bootstrap bottom plate floated at the TRACK edge
------------------------------------------------

MBOT, which holds the boost capacitor's bottom plate at VSS, was driven by a NOR of TRACK and
track_buf and turned off one gate delay after TRACK rose. The switch PMOS MSW only conducts once
MST follows track_buf, so boost_bottom floated while MSW handed the capacitor's charge to about
100 fF of finger gates. It fell to -0.19 and -0.23 V at tt in a 240 ns copy of the conversion
deck, and to -0.31 to -0.42 V at every corner in a scratch bench of the bootstrap alone with 5 ps
steps (bottom plates loaded with their array capacitance, 50 ohm source). Two attempts did not
hold it:

- A thick-oxide device on the boosted gate in the NOR's pull-down, so that bottom_on fell only
  once the gate was up: bottom_on then floated high for a few hundred picoseconds and the
  gates of the NOR kicked it to 1.64 V at ff_hot, and the 1 um MBOT still let boost_bottom reach
  -0.16 to -0.22 V.
- A static thick-oxide inverter on the boosted gate driving a 4 um MBOT: -0.05 V at ss_cold
  and -0.10 V at ff_hot, because MBOT carries the whole hand-over current.

MBOT is now 8 um on bottom_on from the thick inverter MSN/MSP, and MST is 0.5 um, which spreads
the hand-over over about 0.3 ns. In the bench boost_bottom stays above -0.04 V at tt, ss_cold,
ss_hot and ff_hot for inputs of 0.135 and 0.765 V, the gate still reaches VIN + 0.97 to 1.18 V,
and the MSB plate is within 0.004 mV of the input at the sampling instant. In the 240 ns copies
of the conversion deck the least boost_bottom is -0.024 V at ss_cold and -0.036 V at ff_hot.
The inverter's PMOS is minimum width because its channel charge lifted bottom_on to 1.45 V at
ff_hot when it was 4 um (0.3 um: 1.35 V).

Start-up preset kicked bit 1's bottom plate
-------------------------------------------

Reset held PRESET low and every bottom plate at VREFN, so the top plates floated at 0 V until
the first P1. That preset lifted them by 0.9 V and pushed the weakly driven bottom plate of bit 1
to 1.64 V at tt (BPN1 at 100.9 ns, 240 ns copy of the conversion deck), about 1.5 V from the
finger's gate. Reset now holds the state that P1 sets, PRESET high and every bottom plate at
VREFP, so the plates rise with the supplies and the top plates follow them to 0.888 V at tt and
ss_cold.

The first attempt kept PRESET high from reset through the first P3. The preset booster lifts its
gate only on a rising edge, so the top-plate switch stayed on an unboosted gate (0.94 V at tt,
0.79 V at ss_cold) and could not hold the top plates once the first conversion tracked: their
common mode fell to 0.45 V at ss_cold. That conversion is never flagged valid, but its share
left 7 mV on the integrator and pulled its common mode to 0.860 V. At ss_cold, where the share
switches no longer conduct near 0.9 V (see the next entry), the 7 mV stayed, and the conversion
bench read 213 and 34 for 217.1 and 37.9, a level error of 4.1 LSB; at tt int_cm_v fell from
0.899 to 0.859 V (signoff sim conversion at tt and ss_cold). PRESET now drops from the release of
run_n to the first P1 falling edge (2.5 periods) while the bottom plates stay driven to VREFP, so
the booster recharges and the first preset has its edge. In a 460 ns copy of the deck at ss_cold
the preset gate reaches 1.83 V at the first P1, the top plates are at 0.900 V at the sampling
instant, int_cm_v is 0.902 V and BPN1 peaks at 1.11 V.

Share switches off at ss_cold
-----------------------------

In the same ss_cold run the share gate rose only to 1.37 to 1.44 V, not VREFP + VDD, and with
the arrays and the integrator near 0.89 V the share switches had about 0.5 V of gate drive and
did not conduct: across the second conversion's share the integrator's differential voltage
stayed at 7.0 mV while the residue was -28 mV (240 ns copy of the deck, before the PRESET gap).
The loop then runs as a plain SAR, which fits the mid-scale dead zone found at ss_cold. The share
booster and its switches are in the drawn core and are not changed here.

A reset value alone shifted the preset sequence
-----------------------------------------------

preset_fall and track_fall step through four states on the four falling edges of P1 to P4. With
only preset_fall reset to 1, reset left the pair in the state that P1 sets, so P1 moved it on to
the state of P2, and every later conversion stayed one step early: the logic testbench on a
scratch copy saw PRESET fall at P2 falling and TRACK rise at P1 falling (2,123 failed checks).
track_fall now loads only at the falling edges of even periods unless it is already set, which
leaves the reset state in place at the first P1 and changes nothing after it.

Thin-oxide peak above 1.32 V
----------------------------

The peak terminal-to-terminal voltage over every thin-oxide device of the analog blocks, start-up
included, read 1.94 V at tt before these changes and 1.84 V at ss_cold and 2.00 V at ff_hot after
them (240 ns copies of the conversion deck). Gate to bulk of the boosted NMOS switches sets it:
the preset booster's MPIN, the bootstrap's MIN and fingers, and the share switch, whose gates sit
at VREFP + VDD or VIN + VDD while their bulk is at VSS. Their gate-to-channel voltage is VDD.
Without the gate-to-bulk pairs the peak is 1.29 V at ss_cold but 1.50 V at ff_hot, where gate
outputs ring 0.1 to 0.2 V beyond the 1.32 V rail on fast edges (DAC driver gates, the core's
SHARE inverters, track_buf, bottom_on). The conversion bench echoes both peaks with the device
and terminals. Neither is mended yet.

Timestep too small at ff_hot at the end of the conversion run
-------------------------------------------------------------

With the bootstrap's new hand-over and the PRESET gap, the conversion deck at ff_hot stopped with
"timestep too small" at 2,136.6 ns, in the compare of the thirty-third conversion, after the last
code counted but before the deck's reference reads at 2,150 ns, so no level figure was printed
(signoff sim of the conversion bench, circuits of c5e2cfd, 1,308 s of CPU). Up to the stop it
read boost_bottom_min_v -0.036 V, finger_vgd_v 1.16 V, discharge_vds_v 0.88 V and a thin-oxide
peak of 2.01 V. The same circuits ran through at tt and ss_cold. A copy of the generated deck
that stops at 2,135 ns and reads its references at 2,134 ns ran through at ff_hot (1,618 s of
CPU): codes 217 and 38 (level errors 0.1 LSB), int_cm_v 0.891 V, share_reset_gap_ns 1.59,
vint_step_mv 0.022, and the figures above. The solver settings were not changed; the stop is
listed with the others of its kind.
