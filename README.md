# amidband_nssar

amidband_nssar is an 8-bit passive noise-shaping SAR ADC hard macro for the IHP SG13G2 kit. It
converts a ±0.9 V differential input at 16 MS/s from a 320 MHz clock and shapes its quantization
error with NTF = 1 − 0.8z⁻¹, for 60 dB in-band SNDR over 1 MHz (OSR 8). It is meant for
motor-control and vibration-sensing chips on a sagging 1.2 V rail (1.08 to 1.32 V, −40 to 125 C).

The shaping is passive. After each conversion the DAC residue charge-shares onto an integration
capacitor four times the DAC's, and a two-input comparator weights the held integrator voltage
4× against the next residue through a 4:1 transconductance ratio. There is no OTA, no bias
network and no trim.

The comparator and the integrator network form one drawn cell, `nssar_core` (191 × 130 um, about
24,900 um²), written as a Magic Tcl script. Its 4× input pair is common-centroid in 1 um units,
the 1× pair is one unit a side mirrored about the axis, both with dummies at the row ends, C_INT
is one MIM a side mirrored about the axis, and every net of
the comparator is wired as the mirror image of its twin, because a fraction of a femtofarad on
one integration node alone moves the offset by millivolts. Every converter and comparator bench
simulates the core as Magic extracts it (capacitance only). The DAC and the input switch stay
schematic, with estimated wire loads.

![nssar_core layout](doc/nssar_core.png)

```
 VINP/VINN ─► nssar_bootstrap (9 fingers a side) ─► bottom plates ─┐   top plates held at VREFP while tracking
 VREFP/VREFN ─► nssar_dac drivers (3-state) ────────────────────────┤   256 unit cap_cmim a side
                                                                     │ TOPP/TOPN (residue, CM 0.9 V)
                        ┌────────────────────────────────────────────┴───────────┐ SHARE in P20
                        ▼                                                        ▼
   nssar_core:  comparator 1x pair                          integrator: C_INT 5.37 pF a side,
                comparator 4x pair ◄─────────────────────── preset to VREFP in reset and after overload
                        │ OUT (driver and keeper)
                        ▼
 CLK ─► buffer ─► nssar_sar (SystemVerilog) ─► TRACK, PRESET, SHARE, INTRST, CLKC, UP/DN[8:0] a side, DOUT[7:0], DVALID
```

## Results

The comparator and the integrator network are the drawn core as Magic extracts it (capacitance
only). The DAC and the input switch are schematics with estimated wire loads, and the logic is
co-simulated in Icarus (the power row runs it as the routed kit cells at transistor level, with
their extracted wiring). So the comparator rows are extracted figures, and the converter rows come
from an extracted core inside a schematic converter. Model figures come from the real-number model
on block figures that the same run simulates. Every figure below comes from the CI run of commit
e15a13a (`.ci/run` in a fresh clone, 2026-12-21), except the three crossed columns, which come from
`make crossed` at commit d3df994 (`signoff/crossed/record.txt`), before the comparator benches
carried the routed CMP wire.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Relative gain G at ±5 and ±30 mV (extracted) | 3.6 to 4.4 | 3.97 to 4.01 | 4.00 to 4.05 | 3.99 to 4.05 | 3.95 to 4.00 |
| G with the integrator common mode 50 mV high (extracted) | 3.6 to 4.4 | 4.02 to 4.08 | 3.95 to 4.00 | 4.04 to 4.10 | 3.99 to 4.03 |
| G with the integrator common mode 50 mV low (extracted) | 3.6 to 4.4 | 3.83 to 3.86 | 3.96 to 4.00 | 3.82 to 3.86 | 3.87 to 3.90 |
| Comparator offset at the DAC input (extracted) | none | −0.20 to −0.38 mV | −0.34 to −0.38 mV | −0.29 to −0.41 mV | −0.27 to −0.38 mV |
| Decision time at 1 mV either side of balance, CLKC to OUT (extracted) | 2.5 ns | | 0.97 to 1.05 ns | 1.33 to 1.44 ns | |
| Time from the CLK pin to OUT, same run (extracted) | 2.5 ns | | 1.91 to 1.99 ns | 2.30 to 2.40 ns | |

| Converter row (extracted core) | Limit | tt | ss_hot | ss_cold | ff_hot | ss 1.08 V −40 C, fast passives | ff 1.32 V 125 C, slow passives | ff 1.08 V 125 C |
|---|---|---|---|---|---|---|---|---|
| Level error at ±0.7 full scale, mean of 12 codes | 1.5 LSB | 0.1 | 0.1 | 0.1 | 0.02 to 0.1 | 0.1 | 0.1 | stopped (see below) |
| Mean codes at +0.7 and −0.7 full scale | | 217 and 38 | 217 and 38 | 217 and 38 | 217 and 37.9 | 217 and 38 | 217 and 38 | |
| Integrator common mode after conversion 5 | 0.85 V min | 0.899 V | 0.902 V | 0.902 V | 0.891 V | 0.903 V | 0.891 V | |
| SHARE off to top-plate reset | 0.15 ns min | 1.62 ns | 1.59 ns | 1.61 ns | 1.59 ns | 1.60 ns | 1.59 ns | |
| Integrator step while SHARE is open | 0.1 mV | 0.022 mV | 0.039 mV | 0.039 mV | 0.022 mV | 0.044 mV | 0.020 mV | |
| Peak gate-to-drain voltage of an MSB input finger | 1.32 V | 1.09 V | 0.99 V | 0.99 V | 1.17 V | 0.97 V | 1.19 V | |
| Peak drain-to-source voltage of the discharge switches | 1.32 V | 0.76 V | 0.67 V | 0.66 V | 0.88 V | 0.64 V | 0.90 V | |
| CPU time of the run, one thread | | 1,637 s | 1,266 s | 1,266 s | 1,501 s | 1,236 s | 1,413 s | |

At ff, 1.08 V, 125 C the conversion deck stops with ngspice's "timestep too small" at 666 ns,
where Newton fails at every step size as TRACK rises. The conversion run of `make crossed` at
commit 5dc05a2, whose decks added 1e12 ohm from every node to ground, ran through there: level
errors 0.57 and 0.1 LSB (mean codes 217.67 and 38), integrator common mode 0.900 V, SHARE-to-reset
gap 1.62 ns, integrator step 0.028 mV, finger 0.96 V and discharge switches 0.66 V, every row met.
The same shunt stopped the tt deck at 1,687 ns, so the decks run without it and the stop is
listed as open (design notes, "Timestep too small at a crossed corner").

The ideal codes at ±0.7 of full scale are 217.1 and 37.9. The mid-scale step for inputs 0.5 LSB
apart is 0.75 LSB at tt (limit 0.2 to 0.8 LSB; 0.50 LSB on the schematic core with gear), and
the overload recovery is 0.5 LSB at tt (limit 3 LSB). Total power at tt is 410.8 uW, over the
400 uW limit (244.8 uW logic, 114.9 uW analog, 51.1 uW from VREFP). With the logic as the
unplaced mapped netlist the same bench read 371 uW. The routed logic carries about 700 fF of wire
and the fanout buffers that the Liberty limit of 8 asks for, and the row stays open until the
logic switches fewer registers on every phase (design notes, "Power over the limit with the
routed logic").

The conversion bench also prints two figures from the design review (R16, R22), on the extracted
core inside the schematic converter (`signoff sim` of the conversion bench, circuits of
c5e2cfd). The least voltage on the bottom plate of either input booster over the whole run,
start-up included, is -0.027 V at tt and -0.024 V at ss_cold, against -0.19 and -0.23 V at tt
before the bootstrap held its bottom plate through the hand-over. The peak terminal-to-terminal
voltage over every thin-oxide device of the three analog blocks is 1.93 V at tt and 1.84 V at
ss_cold. Gate to bulk of the boosted NMOS switches sets it, since their gates sit at VIN + VDD or
VREFP + VDD over a bulk at VSS. Without those pairs the peak is 1.36 and 1.29 V, from gates in
the DAC drivers and the core that ring beyond the rail on fast edges. The bench echoes both
peaks with the device and its terminals, and the 1.32 V limit of the review is not met (design
notes, "Thin-oxide peak above 1.32 V"). At ff_hot the same deck stopped with "timestep too
small" at 2,136.6 ns, after the last counted code but before its closing reads, with -0.036 V
and 2.01 V up to the stop (1.50 V without gate to bulk); a copy that ends at 2,135 ns ran
through there with level errors of 0.1 LSB. At tt and ss_cold the bench's other rows read as in
the table above: level errors 0.1 LSB, int_cm_v 0.899 and 0.902 V, and the model within
0.17 LSB of the transistors.

The decision time also meets the 1.5 ns stretch figure at both slow corners, but the time from
the CLK pin misses the 1.8 ns design target at ss_cold by 0.50 to 0.60 ns. The comparator benches load
OUT with the twelve logic inputs that read CMP and 30 fF of wire, 12 fF between the blocks and
17.9 fF routed inside the logic. About 0.95 ns of it
is the clock path (input buffer, phase flop, clock gate and CLKC driver). The drawn core measures
191 × 130 um and passes DRC and LVS in its own configuration, whose row holds G at tt, ss_cold
and ff_hot (`signoff/nssar_core.toml`, SIGNOFF PASS in the same CI run).

Mismatch at 1.08 V slow comes from the `model` bench, which runs short comparator and DAC decks
for each of 40 fixed seeds on the extracted core and the schematic array:

| Figure, 40 samples | Limit | ss_hot | ss_cold |
|---|---|---|---|
| G of every sample at ±5 mV, the slope between two balance points | 3.6 to 4.4 | 3.74 to 4.31 | 3.72 to 4.27 |
| Offset at the DAC input, σ (recorded, stretch bound 50 mV) | none | 37.8 mV | 35.2 mV |
| Decision time at 1 mV either side of balance, CLKC to OUT | 2.5 ns | 0.96 to 1.06 ns | 1.32 to 1.47 ns |
| σ(b8)/σ(b1) | near 8 | 7.5 | 7.4 |
| In-band SNDR of the model, least and greatest | 58 dB in 38 of 40 | 64.0 to 66.4 dB | 64.3 to 67.9 dB |
| Samples at 58 dB or more | 38 of 40 | 40 of 40 | 40 of 40 |
| Comparator noise at the DAC input, estimate from `.noise` | | 1.79 to 1.93 mV | 1.08 to 1.19 mV |
| CPU time a sample, block runs, model and spectrum, mean and largest | 30 s | 30.2 and 45.3 s | 34.2 and 41.2 s |

The weight spread of the MSB over the LSB is σ(b8)/σ(b1), with the weights normalised to 256
units. Independent unit capacitors give about 8 on that scale, and one shared draw a bit would
give about 64. `doc/datasheet.rst` gathers these figures for a chip team, with the model's
parameters, the timing diagram and plots.

### Real-number model

`nssar_model` (`rtl/nssar_model.sv`) has the macro's pins and runs the real SAR logic, with the
arrays, the integrator and the comparator as charge equations whose parameters come from the
block benches (`doc/datasheet.rst` lists them). For each corner and mismatch sample the `model`
bench runs the short comparator and DAC decks, sets the model's parameters from them, converts
4096 points of a −1 dBFS coherent sine at bin 61 (238.3 kHz) in Icarus, and measures the
in-band SNDR with `model/spectrum.py`. The comparator's noise is an estimate from `.noise`,
since ngspice's devices are silent in a transient.

At tt, without mismatch, the model reads 67.1 dB in band at −1 dBFS (stretch row 64 dB, and
the project row model_sndr_typical holds 58 dB there so that a block fault shows in one short
run). The mismatch table above gives its spread at the slow corners. A model sample takes more
CPU than the plan's 30 s, mostly in the comparator_gain searches (open, model_cpu).

The `conversion` bench runs the transistor conversion deck and, at the same corner, the model on
its own block figures with the same stimulus, so the typical deck runs once and serves both the
level rows and the agreement row. In the CI run of e15a13a, where a separate bench still ran the
deck again for this, the model's mean codes were 217.17 and 37.83 against 217.00 and 38.00 on
transistors, 0.17 LSB apart (limit 0.3 LSB). The remaining difference is the model's sampling
and comparator noise, since the transistor transient is silent.

### SAR logic

The logic has a self-checking Icarus testbench around the model (`benches/logic_bench.sv`). With
the model's blocks ideal and its noise off, every code must equal the loop's equations, and it
checks DOUT and DVALID timing, full scale, overload and recovery, and a reset in mid-conversion.
Its reset test counts every check at which DOUT or DVALID is unknown from power-up on. Over
1,271 conversions and 55,911 checks it printed failures = 0 and unknown_outputs = 0.

`logic/flow.tcl` takes `nssar_sar` through the kit's stock OpenROAD flow (floorplan to detailed
route, slow and fast Liberty, a 5% derate, the comparator's CLK-to-OUT time at ss as the input
delay of CMP). The routed logic has 205 cells (3,453 um² of cell area) on a die of about 11,150 um². The `logic_flow`
bench reads the routed database, extracts it with OpenRCX and times it at each corner in its own
session: 0 route violations, setup slack 0.065 ns at slow and hold slack 0.137 ns at
fast. The flow takes about 170 s of CPU.

What is not met yet is listed in `signoff/pending`, which CI prints: the power row (410.8 uW
against 400 uW), the CPU time of the converter decks and of a model sample against the plan's
budgets, the timestep stop at the crossed corner ff, 1.08 V, 125 C, and the thin-oxide peak.

## Use

Two commands do all the set-up and work from a fresh clone with the kit under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make` | netlists the cells, builds the logic and runs the typical conversion bench, printing its codes |
| `make test` | what CI runs: the project's own tests, then `signoff run` on every configuration in `signoff/` |

Other targets: `make model` builds the model's Icarus images with its default figures, `make
model-test` runs the spectrum code's tests on synthetic sines of known SNDR and `make bench-test`
the tests of the conversion bench's thin-oxide lines on small netlists (both part of `make
test`), and `make logic-flow` takes the logic through the OpenROAD flow and writes the routed
netlist that the power bench runs.

Longer runs stay out of CI. `make crossed` runs the conversion bench at three crossed corners of
the specification's range (ff at 1.08 V and 125 C, ss devices with fast passives, ff devices with
slow passives), the midscale deck at those three and at the four locked corners, the comparator
memory deck at the locked corners, and each block's shortest bench at the crossed corners (with
sf and fs at 1.08 V, -40 and 125 C for the comparator). It runs one bench a core, longest first,
and writes `signoff/crossed/record.txt`. `make layout` draws the core, and `make plot` renders the core's
picture, the model's spectrum and NTF and the typical ±0.7 full-scale codes for the datasheet
(it needs matplotlib and the last signoff run's conversion log).

The project needs the `signoff` command, which judges every figure against the specification's
limits. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure is
on the list of open items in `signoff/pending`, which CI prints. CI runs `.ci/run`, which installs
what it needs and calls `make test`. The CI run of commit e15a13a took 3,093 s of wall time on 8 cores,
over the 30 minutes that CI aims at. Its converter decks took 1,266 to 1,644 s of CPU each, over the
plan's 15 minutes, and run with a 60-minute time-out. signoff starts runs in the order of the
rows, so in that run the agreement and overload decks waited for the 81 model samples and ended
the run.
The `dac` bench (alpha, code gain, bit weights, tracking error) has no row of its own and runs
with `signoff sim signoff/amidband_nssar.toml dac --corner tt`.

## Ports

| Port | Direction | Function |
|---|---|---|
| VINP, VINN | in | differential input, common mode 0.45 V, each 0 to 0.9 V |
| VREFP, VREFN | in | reference, 0.9 V and 0 V |
| CLK | in | 320 MHz clock, 20 periods a conversion |
| RST_N | in | asynchronous reset, active low; presets the integrator |
| DOUT[7:0] | out | code of the last conversion, offset binary, updated at the first clock of a conversion |
| DVALID | out | high for the first ten periods after each new code; low for the first two conversions after reset |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Timing

One conversion takes 20 periods of CLK (3.125 ns each). Pn starts at its rising edge.

| Edge | Action |
|---|---|
| P1 rising | SHARE opens |
| P1 falling | top plates preset to VREFP, every bottom plate driven to VREFP |
| P2 rising | bottom-plate drivers off |
| P2 falling | TRACK on: bootstrapped fingers connect the bottom plates to the inputs |
| P3 falling | PRESET off: the sampling instant |
| P4 rising | TRACK off |
| P4 falling | drivers set mid-code (MSB to VREFP on both arrays) |
| P5, P7, … P19 | comparator clock high: compare bit 7 down to bit 0 |
| P6, P8, … P18 rising | apply the decision, set the next trial |
| P20 rising | apply the last decision, SHARE closes for the whole period |

A conversion whose code is 0 or 255 does not share. The integrator is preset to VREFP instead, so
the loop cannot lock into alternating full-scale codes after an overload.

## Layout of the project

| Folder | Content |
|---|---|
| `xschem/` | the four analog cells and the core that holds two of them, as xschem schematics |
| `layout/` | the Magic script that draws `nssar_core`, and the script for its picture |
| `spice/` | the converter top `nssar` with estimated wire loads, and the logic's co-simulation wrapper |
| `rtl/` | the SAR logic `nssar_sar` and the real-number model `nssar_model` in SystemVerilog |
| `logic/` | Yosys mapping to kit cells, the OpenROAD flow script with its constraints, and the netlist converter |
| `model/` | the numpy spectrum code and the datasheet's plot script |
| `benches/` | ngspice decks and the command benches (model, conversion, logic bench and flow) of the signoff configuration |
| `signoff/` | the signoff configurations (converter and drawn core), the locked limits, the open items, and the crossed-corner configuration and record |
| `tests/` | the logic's Icarus test bench, the netlist converter's and spectrum code's tests, their cases (`tests/cases/`) and planted faults |
| `doc/` | the datasheet, design notes, the design review table and the plots |
