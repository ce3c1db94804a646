amidband_nssar datasheet
========================

amidband_nssar is an 8-bit noise-shaping SAR ADC hard macro for IHP SG13G2. It converts a
±0.9 V differential input at 16 MS/s from a 320 MHz clock and shapes its quantization error
with NTF = 1 − 0.8z⁻¹, so the in-band SNDR over 1 MHz (OSR 8) is about 68 dB at −1 dBFS in the
ideal loop. It is meant for motor-control and vibration-sensing chips that run from a sagging
1.2 V rail.

The shaping is passive. After each conversion the residue on the capacitive DAC is shared onto
an integration capacitor four times its size, and a comparator with two input pairs adds the
integrator voltage, weighted 4× by a transconductance ratio, to the next residue. The macro
needs no bias current, no OTA and no trim, and it draws no static current apart from leakage.

Operating conditions
--------------------

=============================  ===============  ==========================================
Parameter                      Value            Note
=============================  ===============  ==========================================
Supply VDD                     1.08 to 1.32 V   one supply for the analog core and logic
Junction temperature           −40 to 125 C
Clock CLK                      320 MHz          20 periods a conversion, 50% duty
Conversion rate                16 MS/s
VREFP, VREFN                   0.9 V, 0 V       VREFP is loaded by the DAC charge, 10 Ω
                                                source assumed in every bench
Supply order                   VREFP ≤ VDD      apply VREFP with or after VDD: above VDD
                                                it forward-biases junctions into VDD
Input VINP, VINN               0 to 0.9 V each  common mode 0.45 V, 50 Ω source assumed
Full scale                     ±0.9 V           differential, 1 LSB = 7.03 mV
Signal band                    DC to 1 MHz      OSR 8
=============================  ===============  ==========================================

Pins
----

==========  =========  ==========================================================================
Pin         Direction  Function
==========  =========  ==========================================================================
VINP, VINN  in         differential input, sampled on the bottom plates of the DAC arrays
VREFP       in         reference, 0.9 V; presets the top plates and the integrator
VREFN       in         reference, 0 V
CLK         in         320 MHz clock
RST_N       in         asynchronous reset, active low; presets the integrator and the top plates
                       to VREFP. Must be held low while VDD comes up: the sequencer leaves an
                       unused state only through a reset
DOUT[7:0]   out        code of the last conversion, offset binary, updated at the first rising
                       edge of CLK of a conversion (P1)
DVALID      out        high for the first ten periods after each new code, low for the first two
                       conversions after reset
VDD, VSS    supply     1.08 to 1.32 V
==========  =========  ==========================================================================

Timing
------

A conversion takes 20 periods of CLK, P1 to P20, each starting at a rising edge. The input is
tracked from the falling edge of P2 and sampled at the falling edge of P3, when the top-plate
preset opens. Bits 7 down to 0 are compared in the odd periods P5 to P19 and applied at the
next rising edge. In P20 the residue is shared onto the integrator.

.. code-block:: text

           P20   P1    P2    P3    P4    P5    P6    P7    P8     … P19   P20   P1
   CLK     ‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___ … ‾‾‾___‾‾‾___‾‾‾___
   SHARE   ‾‾‾‾‾‾________________________________________________ … ______‾‾‾‾‾‾______
   PRESET  _________‾‾‾‾‾‾‾‾‾‾‾‾_________________________________ … _______________‾‾‾
   TRACK   _______________‾‾‾‾‾‾‾‾‾______________________________ … __________________
   CLKC    ______________________________‾‾‾‾‾‾______‾‾‾‾‾‾______ … ‾‾‾‾‾‾____________
   DOUT    ======X================================================ … ============X=====
   DVALID  ______‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ … ____________‾‾‾‾‾‾

SHARE, PRESET, TRACK and CLKC are internal and shown for reference. The code on DOUT at P1 is
the result of the conversion that ended in the P20 before it, so the latency from the sampling
instant to DOUT is 17.5 periods (54.7 ns). DOUT holds until the next P1, so a receiving register
can take it on a rising edge of CLK while DVALID is high, or on the falling edge of DVALID.

================  ===========================================================================
Edge              Action
================  ===========================================================================
P1 rising         SHARE opens, DOUT and DVALID update
P1 falling        top plates preset to VREFP, every bottom plate driven to VREFP
P2 rising         bottom-plate drivers off
P2 falling        TRACK on: the bootstrapped fingers connect the bottom plates to the inputs
P3 falling        PRESET off, the sampling instant
P4 rising         TRACK off
P4 falling        drivers set to mid-code
P5 to P19, odd    comparator clock high, bits 7 down to 0
P6 to P20, even   decision applied, next trial set
P20               SHARE closed for the whole period, unless the code is 0 or 255
================  ===========================================================================

RST_N must be held low while VDD comes up. The sequencer is a Johnson counter that uses 10 of
its 32 states, and it leaves an unused state, in which flip-flops can power up, only through a
reset. While RST_N is low the top plates are preset to VREFP and every bottom plate is driven to
VREFP, the state that P1 falling sets, so the arrays come up with the supplies. PRESET then stays
high through the first P1 after the release and falls at P3 as usual.

A conversion whose code is 0 or 255 does not share. The integrator is preset to VREFP instead,
so the loop cannot lock into full-scale codes after an overload and recovers within a few
conversions once the input returns into range.

Transfer function
-----------------

For a differential input v the mean code is 127.5 + v/LSB with LSB = 1.8 V/256 = 7.03 mV, and
DOUT saturates at 0 and 255. The quantization error e is shaped:
D[n] = V_IN[n] − (e[n] − 0.8·e[n−1]). With a relative gain G = 4(1+δ) the NTF gains a pole at
−0.8δ, which costs at most 0.7 dB of in-band SNDR for G from 3.6 to 4.4. Sampling noise, sharing
noise and DAC mismatch are not shaped.

Real-number model
-----------------

``rtl/nssar_model.sv`` holds ``nssar_model``, a SystemVerilog model with the macro's pins for
chip-level simulation. VINP, VINN, VREFP, VREFN, VDD and VSS are ``real`` inputs in volts, and
the digital pins are logic. The model runs the real SAR logic ``nssar_sar`` with the kit's cell
models, so codes, DVALID timing and the overload rule come from the logic itself. The analog part
is a set of charge equations driven by the logic's controls:

- the bottom plates hold the input at the falling edge of PRESET, with the kT/C noise of the
  arrays;
- the top-plate differential is ALPHA times the weighted sum of the plate steps since sampling;
- SHARE moves the integrator to SHARE_RATIO times the residue plus (1 − SHARE_RATIO) times its
  old value, with the kT/C noise of sharing, and INTRST presets it;
- the comparator decides on the residue plus G times the integrator voltage, less the offset,
  plus Gaussian noise, with G interpolated between its values at 5 and 30 mV;
- OUT moves CLOCK_PATH_NS plus the decision time after the compare edge. The decision time is
  the 1 mV figure plus DECISION_TAU_NS times ``ln(1 mV / abs(v))``, held at its 10 mV value
  above 10 mV. A comparison that has not decided by the logic's capture edge leaves OUT at its
  last level, as the comparator's keeper does.

DOUT and DVALID are unknown while VDD − VSS lies outside 1.08 to 1.32 V. Noise is drawn from
SEED, so a run repeats exactly. The defaults are typical figures of the ``model`` bench at tt
without mismatch (extracted core and schematic DAC; the decision times from the CI run of commit
e15a13a, the others from an earlier run of the same bench). SHARE_RATIO, the two capacitances and
CLOCK_PATH_NS were design values then. The bench now measures every parameter in the table from
a block run of its own corner and sample, and the defaults are kept so that chip-level runs
repeat the plots below:

============================  ==================  ==========================================================================================
Parameter                     Default             Source
============================  ==================  ==========================================================================================
WEIGHT_B8 … WEIGHT_B0         128.001 … 1.0000    ``dac_weights``, in units of 1/256 of the array
ALPHA                         0.9745              ``dac_weights``, C_DAC/(C_DAC + C_P)
SHARE_RATIO                   0.2012              ``share``, the fraction of the residue that one share moves onto the integrator
ARRAY_CAPACITANCE_F           1.352 pF            ``dac_weights``, a known charge on the floating top plate, for the kT/C
INTEGRATOR_CAPACITANCE_F      5.37 pF             ``share``, C_INT a side from the share and the plate capacitance
GAIN_5MV, GAIN_30MV           3.969, 4.019        ``comparator_gain``, balance points at ±5 and 30 mV
OFFSET_V                      −0.28 mV            ``comparator_gain``, at the DAC input
NOISE_V                       1.55 mV             estimate from ``.noise``, 22.5 nV/√Hz over an integration time of 0.106 ns, σ = √(S/2T)
DECISION_RISE_NS, _FALL_NS    0.652, 0.622 ns     ``comparator_decision``, 1 mV either side
DECISION_TAU_NS               0.034 ns            ``comparator_decision``, 1 and 10 mV
CLOCK_PATH_NS                 0.605 ns            ``comparator_decision``, CLK pin to CLKC through the input buffer, phase flop, clock gate and CLKC driver
TEMPERATURE_C                 27                  for kT/C
SEED                          1
============================  ==================  ==========================================================================================

ngspice has no periodic noise analysis and its devices are silent in a transient, so NOISE_V is
an estimate from ``.noise`` on the comparator held at mid-integration. The ``model`` bench sets
every parameter per corner and mismatch sample from its own block runs, and the ``conversion``
bench compares the model with the transistor converter at each corner.

SAR logic
---------

``nssar_sar`` is synthesised by Yosys onto the kit's standard cells and taken through the kit's
stock OpenROAD flow by ``logic/flow.tcl`` (``make logic-flow``). Only the phase flip-flop runs at
320 MHz. The rest runs at 160 MHz or behind clock gates. The constraints clock CLK at 3.125 ns,
put generated clocks on the phase flip-flop and on each clock gate, and take the comparator's
CLK-to-OUT time at ss (2.39 ns, extracted) as the input delay of CMP. Timing is read at the slow
(1.08 V, 125 C) and fast (1.32 V, −40 C) Liberty corners with a 5% derate, each corner in its own
session.

Performance
-----------

Every figure below comes from the CI run of commit 472f531 (2026-12-21), and the crossed corners
from ``make crossed`` at commit 35ad636, whose circuits are the same. "Extracted" means the drawn
core as Magic extracts it (capacitance only) inside a converter whose DAC and input switch are
schematics with estimated wire loads. "Model" means the real-number model on block figures that
the same run simulated. Limits are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 14 30 22

   * - Parameter
     - Limit
     - Value
     - Source
   * - Resolution, conversion rate
     -
     - 8 bits, 16 MS/s from 320 MHz
     -
   * - Level error at ±0.7 of full scale, mean of 12 codes
     - 1.5 LSB
     - 0.1 LSB or less at tt, ss_hot, ss_cold and ff_hot and at the three crossed corners,
       without mismatch; the untrimmed comparator offset adds to it
     - extracted
   * - Mid-scale step for inputs 0.5 LSB apart
     - 0.2 to 0.8 LSB at tt
     - 0.50 LSB at tt (CI) and at ss_hot, ss_cold and ff_hot (``make crossed``)
     - extracted
   * - Overload recovery, distance from mid-scale after 16 conversions at 1.0 V, tt
     - 3 LSB
     - 0.5 LSB
     - extracted
   * - In-band SNDR at −1 dBFS, 1 MHz band, tt
     - 64 dB (stretch)
     - 67.2 dB
     - model
   * - In-band SNDR over 40 mismatch samples, 1.08 V slow, 125 C and −40 C
     - 58 dB in 38 of 40
     - 62.6 to 66.3 dB and 63.8 to 67.8 dB, 40 and 40 of 40 at 58 dB or more
     - model
   * - Model against transistors, mean code of each level at ±0.7 of full scale, tt
     - 0.3 LSB
     - 0.17 LSB
     - model and extracted
   * - Comparator relative gain G at ±5 and ±30 mV, four corners
     - 3.6 to 4.4
     - 3.96 to 4.05
     - extracted
   * - G over 40 mismatch samples at ±5 mV, 1.08 V slow
     - 3.6 to 4.4
     - 3.82 to 4.30 (125 C), 3.84 to 4.32 (−40 C)
     - extracted
   * - Comparator offset at the DAC input, nominal and σ over 40 samples
     -
     - −0.20 to −0.41 mV, σ 40.7 and 37.9 mV
     - extracted
   * - Comparator noise at the DAC input, 1.08 V slow
     -
     - 1.79 to 1.94 mV (125 C), 1.08 to 1.23 mV (−40 C)
     - estimate from ``.noise``
   * - Decision time at 1 mV, CLKC to OUT, 1.08 V slow
     - 2.5 ns
     - 0.97 to 1.05 ns (125 C), 1.33 to 1.44 ns (−40 C)
     - extracted
   * - CLK pin to OUT at 1 mV, 1.08 V slow
     - 2.5 ns
     - 1.91 to 1.99 ns (125 C), 2.30 to 2.40 ns (−40 C)
     - extracted
   * - Share ratio of one share, share deck
     -
     - 0.198 at tt, 0.197 to 0.198 over the mismatch samples
     - extracted
   * - Least voltage of the input switches' boost_bottom, start-up included
     - −0.05 V
     - −0.023 to −0.037 V over the locked and crossed corners
     - extracted
   * - Peak voltage between two terminals of a thin-oxide device, start-up included
     - 1.32 V
     - 1.84 to 2.02 V over the locked corners, not met (gate to bulk of the boosted switches)
     - extracted
   * - Power at 1.2 V, 27 C, 16 MS/s, with reference charge
     - 400 uW
     - 428.0 uW, not met (252.1 logic, 124.0 analog, 51.8 VREFP)
     - extracted core, routed logic
   * - Routed logic: route violations, setup slack at slow, hold slack at fast, 5% derate
     - 0, ≥ 0, ≥ 0
     - 0, 0.063 ns, 0.161 ns
     - routed and extracted
   * - Core area (comparator and integrator)
     -
     - 191 × 130 um
     - layout

The power and thin-oxide rows are open. The crossed corners (sf and fs at 1.08 V, ss devices with
fast passives, ff devices with slow passives, ff at 1.08 V and 125 C) are recorded by ``make
crossed`` in ``signoff/crossed/record.txt``. There every converter deck runs through, and every
row is met but the thin-oxide peak.

Plots
-----

``make plot`` draws these with ``model/plots.py``.

.. figure:: model_spectrum.png

   Output spectrum of the model at tt (4096 points, −1 dBFS at bin 61, default parameters) and
   the NTF of the ideal loop and of the model's G and sharing ratio.

.. figure:: conversion_codes.png

   Codes of the typical ±0.7 full-scale run after reset, transistors (extracted core, CI run of
   commit e15a13a) and the model with its default parameters on the same stimulus.

.. figure:: nssar_core.png

   The drawn core, comparator and integrator, 191 × 130 um.
