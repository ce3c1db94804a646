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
472f531 (`.ci/run` in a fresh clone, 2026-12-21), except the three crossed columns and the mid-scale
steps away from tt, which come from `make crossed` at commit 35ad636, whose circuits are the same
(`signoff/crossed/record.txt`).

| Row | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Relative gain G at ±5 and ±30 mV (extracted) | 3.6 to 4.4 | 3.97 to 4.01 | 4.00 to 4.05 | 4.00 to 4.05 | 3.96 to 4.00 |
| G with the integrator common mode 50 mV high (extracted) | 3.6 to 4.4 | 4.02 to 4.08 | 3.95 to 4.00 | 4.04 to 4.10 | 3.99 to 4.03 |
| G with the integrator common mode 50 mV low (extracted) | 3.6 to 4.4 | 3.82 to 3.86 | 3.96 to 4.00 | 3.82 to 3.86 | 3.87 to 3.90 |
| Comparator offset at the DAC input (extracted) | none | −0.20 to −0.38 mV | −0.35 to −0.38 mV | −0.27 to −0.41 mV | −0.30 to −0.38 mV |
| Decision time at 1 mV either side of balance, CLKC to OUT (extracted) | 2.5 ns | | 0.97 to 1.05 ns | 1.33 to 1.44 ns | |
| Time from the CLK pin to OUT, same run (extracted) | 2.5 ns | | 1.91 to 1.99 ns | 2.30 to 2.40 ns | |

| Converter row (extracted core) | Limit | tt | ss_hot | ss_cold | ff_hot | ss 1.08 V −40 C, fast passives | ff 1.32 V 125 C, slow passives | ff 1.08 V 125 C |
|---|---|---|---|---|---|---|---|---|
| Level error at ±0.7 full scale, mean of 12 codes, without mismatch (the untrimmed comparator offset adds to it) | 1.5 LSB | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| Mean codes at +0.7 and −0.7 full scale |  | 217 and 37.92 | 217 and 37.92 | 217 and 37.92 | 217 and 38 | 217 and 37.92 | 217 and 38 | 217 and 38 |
| Model against transistors, each level | 0.3 LSB at tt | 0.17 | 0.17 | 0.17 | 0.17 | 0.08 | 0.17 | 0.17 |
| Integrator common mode after conversion 5 | 0.85 V min | 0.894 V | 0.894 V | 0.895 V | 0.892 V | 0.895 V | 0.892 V | 0.894 V |
| SHARE off to top-plate reset | 0.15 ns min | 1.61 ns | 1.58 ns | 1.58 ns | 1.59 ns | 1.59 ns | 1.59 ns | 1.58 ns |
| Integrator step while SHARE is open | 0.1 mV | 0.037 mV | 0.050 mV | 0.049 mV | 0.047 mV | 0.054 mV | 0.039 mV | 0.041 mV |
| Peak gate-to-drain voltage of an MSB input finger | 1.32 V | 1.08 V | 0.98 V | 0.99 V | 1.16 V | 0.97 V | 1.19 V | 0.95 V |
| Peak drain-to-source voltage of the discharge switches | 1.32 V | 0.67 V | 0.57 V | 0.59 V | 0.83 V | 0.58 V | 0.83 V | 0.62 V |
| Least boost_bottom voltage, start-up included | −0.05 V min | −0.028 V | −0.026 V | −0.023 V | −0.036 V | −0.023 V | −0.037 V | −0.028 V |
| Peak voltage between two terminals of a thin-oxide device, start-up included | 1.32 V | 1.93 V | 1.84 V | 1.84 V | 2.02 V | 1.82 V | 2.06 V | 1.81 V |
| The same without gate to bulk (recorded) |  | 1.35 V | 1.23 V | 1.30 V | 1.70 V | 1.30 V | 1.70 V | 1.21 V |
| CPU time of the bench, one thread |  | 3,366 s | 1,347 s | 1,415 s | 1,645 s | 1,391 s | 1,593 s | 1,527 s |

The ideal codes at ±0.7 of full scale are 217.1 and 37.9. In the CI run the tt conversion deck stopped with "timestep too small" at 2,005.6 ns with the step held to 0.1 ns, and ran through when the bench ran it again with 0.08 ns; its CPU time holds both runs. Every other converter deck at the locked and crossed corners ran
through at the first try with the step held to 0.1 ns (design notes, "Timestep stops traced to
the step across fast edges").

Two rows of the table are new. The least voltage on the bottom plate of either input booster, start-up
included, stays above −0.04 V at every corner, since the bootstrap now holds its bottom plate
through the TRACK edge (it fell to −0.19 V at tt before). The peak voltage between any two
terminals of any thin-oxide device of the three analog blocks, start-up included, misses its
1.32 V limit at every corner. Gate to bulk of the boosted NMOS switches sets it, because their
gates sit at VIN + VDD or VREFP + VDD over a bulk at VSS while the channel sees only VDD. Without
the gate-to-bulk pairs the peak is 1.23 to 1.70 V over the locked corners, from driver gates in the DAC that ring past the rail
on fast edges. The bench echoes both peaks with the device and its terminals, and the row is
open (design notes, "Thin-oxide peak above 1.32 V").

The mid-scale step for inputs 0.5 LSB apart is 0.50 LSB at every locked corner (limit 0.2 to
0.8 LSB, design target 0.35 to 0.65 LSB), as the loop's equations give, and 0.50, 0.50 and
0.42 LSB at the three crossed corners (fast passives, 1.08 V at 125 C, and slow passives). It read 0.75 LSB at tt and 1.00 LSB at ss_cold while the drawn share booster was
too weak to turn the share switches on (design notes, "Mid-scale dead zone from a share that did
not happen"). The comparator's balance point after seven like decisions of each sign moves by
0.018 mV at tt and ss_hot, 0.042 mV at ss_cold and 0.050 mV at ff_hot (comparator memory deck, `make crossed`). The overload recovery is 0.5 LSB at tt
(limit 3 LSB). Total power at tt is 428.0 uW, over the 400 uW limit (252.1 uW logic, 124.0 uW analog, 51.8 uW from VREFP); the
larger share booster and switches and the start-up logic added about 17 uW to the 410.8 uW of
the CI run of e15a13a, and the row stays open for the next round of cuts.

The decision time also meets the 1.5 ns stretch figure at both slow corners, but the time from
the CLK pin misses the 1.8 ns design target at ss_cold. The comparator benches load OUT with the
twelve logic inputs that read CMP and 30 fF of wire, 12 fF between the blocks and 17.9 fF routed
inside the logic. About 0.95 ns of it is the clock path (input buffer, phase flop, clock gate and
CLKC driver). The drawn core measures 191 × 130 um and passes DRC and LVS in its own
configuration, whose row holds G at tt, ss_cold and ff_hot (`signoff run signoff/nssar_core.toml`
after the CI run, SIGNOFF PASS).

Mismatch at 1.08 V slow comes from the `model` bench, which runs short comparator, DAC and share
decks for each of 40 fixed seeds on the extracted core and the schematic array:

| Figure, 40 samples | Limit | ss_hot | ss_cold |
|---|---|---|---|
| G of every sample at ±5 mV, the slope between two balance points | 3.6 to 4.4 | 3.82 to 4.30 | 3.84 to 4.32 |
| Offset at the DAC input, σ (recorded, stretch bound 50 mV) | none | 40.7 mV | 37.9 mV |
| Decision time at 1 mV either side of balance, CLKC to OUT | 2.5 ns | 0.95 to 1.07 ns | 1.33 to 1.47 ns |
| σ(b8)/σ(b1) | near 8 | 9.0 | 8.9 |
| Share ratio, share deck | | 0.197 to 0.198 | 0.197 to 0.198 |
| Clock path from the CLK pin to CLKC, decision deck | | 0.91 to 0.95 ns | 0.92 to 0.97 ns |
| In-band SNDR of the model, least and greatest | 58 dB in 38 of 40 | 62.6 to 66.3 dB | 63.8 to 67.8 dB |
| Samples at 58 dB or more | 38 of 40 | 40 of 40 | 40 of 40 |
| Comparator noise at the DAC input, estimate from `.noise` | | 1.79 to 1.94 mV | 1.08 to 1.23 mV |
| CPU time a sample, block runs, model and spectrum, mean and largest | 15 s | 38.3 and 48.4 s | 41.7 and 50.2 s |

The weight spread of the MSB over the LSB is σ(b8)/σ(b1), with the weights normalised to 256
units. Independent unit capacitors give about 8 on that scale, and one shared draw a bit would
give about 64. `doc/datasheet.rst` gathers these figures for a chip team, with the model's
parameters, the timing diagram and plots.

### Real-number model

`nssar_model` (`rtl/nssar_model.sv`) has the macro's pins and runs the real SAR logic, with the
arrays, the integrator and the comparator as charge equations (`doc/datasheet.rst` lists them).
For each corner and mismatch sample the `model` bench runs the short comparator, DAC and share
decks, sets every model parameter from them, converts 4096 points of a −1 dBFS coherent sine at
bin 61 (238.3 kHz) in Icarus, and measures the in-band SNDR with `model/spectrum.py`. The bit
weights and alpha come from the DAC deck, which also measures the top plate's whole capacitance
with a known charge, the share ratio and C_INT from the share deck (the extracted core with that
plate load, sharing a known residue through the real SHARE drive), G and the offset from the gain
search, the decision times and the clock path from the decision deck (CLK pin to CLKC through the
converter's own clock path), and the comparator's noise is an estimate from `.noise`, since
ngspice's devices are silent in a transient. So every model parameter comes from a block
simulation of the same corner and sample.

At tt, without mismatch, the model reads 67.2 dB in band at −1 dBFS with a share ratio of
0.198 and a clock path of 0.59 ns (stretch row 64 dB, and the project row
model_sndr_typical holds 58 dB there so that a block fault shows in one short run). The mismatch
table above gives its spread at the slow corners. A model sample takes more CPU than the plan's
15 s (open, model_cpu).

The `conversion` bench runs the transistor conversion deck and, at the same corner, the model on
its own block figures with the same stimulus, so the typical deck runs once and serves both the
level rows and the agreement row. At tt the model's mean codes are 217.17 and 37.83 against 217.00 and 37.92 on transistors, 0.17 LSB
apart (limit 0.3 LSB). The remaining difference is the model's sampling and comparator noise,
since the transistor transient is silent.

### SAR logic

The logic has a self-checking Icarus testbench around the model (`benches/logic_bench.sv`). With
the model's blocks ideal and its noise off, every code must equal the loop's equations, and it
checks DOUT and DVALID timing, full scale, overload and recovery, and a reset in mid-conversion.
Its reset test counts every check at which DOUT or DVALID is unknown from power-up on. In the CI
run it printed failures = 0 and unknown_outputs = 0. Reset now holds PRESET high and every
bottom plate at VREFP, so the top plates are preset from power-up, and PRESET drops for the 2.5
periods between the release and the first P1, so that the first preset is boosted.

`logic/flow.tcl` takes `nssar_sar` through the kit's stock OpenROAD flow (floorplan to detailed
route, slow and fast Liberty, a 5% derate, the comparator's CLK-to-OUT time at ss as the input
delay of CMP). The `logic_flow` bench reads the routed database, extracts it with OpenRCX and
times it at each corner in its own session: 0 route violations, setup slack 0.063 ns at slow and hold slack 0.161 ns at fast.

What is not met yet is listed in `signoff/pending`, which CI prints: the power row, the
thin-oxide peak, the CPU time of the converter decks, of a model sample and of the whole CI run
against their budgets, the DAC's reset race margin, and the model's overload and recovery run
under mismatch (design review R17).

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
what it needs, calls `make test`, and prints the run's wall time and its CPU time (user plus sys
of everything it ran). The CI run of commit 472f531 took 4,255 s of wall time and 16,820 s of CPU on
8 cores (user plus sys as `time` printed it), with `make crossed` running beside it for its first 30
minutes, which slows every run and inflates its CPU time. It ended SIGNOFF FAIL on one item: the
overload bench's script read the overload code that the deck prints twice as an error. The next
commit mends the script, which then read 0.5 LSB from that run's own overload log, and the core's
configuration, which the loop in `make test` did not reach, was run on its own after it. That is over the 10,000 s of CPU that let two cores finish in about 90
minutes and over the 30 minutes that CI aims at (open, converter_cpu and model_cpu). The converter
benches hold one conversion deck each and run with a 90-minute time-out, since a deck that ngspice
stops with "timestep too small" runs once more with a smaller step. signoff starts runs in the
order of the rows, the locked rows first, so the four conversion decks, the midscale deck and the
power deck start at once and the overload deck, the first project row, waits for the 81 model
samples.
The `dac` bench (alpha, code gain, bit weights, tracking error) has no row of its own and runs
with `signoff sim signoff/amidband_nssar.toml dac --corner tt`.

## Ports

| Port | Direction | Function |
|---|---|---|
| VINP, VINN | in | differential input, common mode 0.45 V, each 0 to 0.9 V |
| VREFP, VREFN | in | reference, 0.9 V and 0 V; VREFP at or below VDD, so applied with or after VDD, since above VDD it forward-biases junctions into VDD |
| CLK | in | 320 MHz clock, 20 periods a conversion |
| RST_N | in | asynchronous reset, active low; presets the integrator. Must be held low while VDD comes up: the sequencer leaves an unused state only through a reset |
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
