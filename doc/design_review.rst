Design review
=============

The plan was read by reviewers who had no part in it, each working concrete cases through it
at the worst corner. The first review found R1 to R9, a second reading found C1 to C3, and the
review of the first converter built found R10 to R14, and the review of the complete macro
found R15 to R22. The table keeps each failing case, how serious it was, what the design does
about it and the run that shows the fix, or says that the case is still open. Severity "blocks ROW" means the case alone would fail that row of the
specification.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With top-plate sampling the code gain is 1 + C_P/C_DAC. About 20 to 25 fF of top-plate
       parasitic gives 1.4 to 1.9 LSB of level error at 0.7 of full scale.
     - blocks levels, levels_tt
     - Bottom-plate sampling with the top plates preset to VREFP, so input and DAC are
       attenuated alike and the comparator common mode is 0.9 V at every corner.
     - ``conversion`` (level_error_lsb) at every corner; ``dac`` prints code_gain and alpha.
   * - R2
     - One cap_cmim with m = 2^k a bit draws one mismatch value for the whole bit, so the MSB
       has a sigma of 0.5 LSB and 8 to 12 of 40 model runs miss 58 dB.
     - blocks model_sndr_yield
     - Every unit is its own instance (xschem instance arrays), 256 a side.
     - ``dac`` prints each bit's weight. ``model`` prints every bit's weight and the model's
       in-band SNDR for 40 seeds at ss_hot and ss_cold (model_sndr_yield).
   * - R3
     - SHARE opening, the top-plate reset and tracking fell on one clock edge. Every 10 ps of
       wrong-way skew adds 0.7 to 0.8 LSB at 0.7 of full scale through the gain of 4.
     - blocks levels, model_agreement
     - Actions on one node are half a period apart (timing table in the README).
     - ``conversion`` prints share_reset_gap_ns and vint_step_mv at every corner;
       ``tests/logic`` checks the edge order in Icarus; ``agreement`` compares the model's
       mean codes with the transistor converter's at tt (model_agreement).
   * - R4
     - C_INT starts at 0 V, so the 4x pair is nearly off for the first conversions and G is
       near zero.
     - blocks levels at ss_cold
     - INTP and INTN are preset to VREFP while RST_N is low, and DVALID stays low for two
       conversions. The share switch is an NMOS on a gate boosted to VREFP + VDD (design notes,
       "Share PMOS leaked the top plate into the integrator").
     - ``conversion`` prints int_cm_v at conversion 5; ``comparator_gain`` prints G with the
       integrator common mode 50 mV high and low.
   * - R5
     - A free-running 320 MHz counter alone costs about 100 uW, taking the total to 365 to
       430 uW.
     - blocks power
     - One toggle flip-flop at 320 MHz, the rest at 160 MHz or behind kit clock gates.
     - ``power`` with the logic as mapped kit cells at transistor level.
   * - R6
     - At ss the flip-flop's clock-to-output, the clock buffer and setup leave about 2.06 ns
       of the 3.125 ns compare period.
     - degrades margin
     - Decision-time target of 1.8 ns at ss; bridges carry tlogic.
     - ``comparator_speed`` from the CLK edge through the real clock path; ``conversion`` at
       ss with tlogic; ``logic_flow`` times the routed logic with CLK-to-OUT at ss as the input
       delay of CMP (logic_setup_slack).
   * - R7
     - A 32-conversion run at forced 10 ps steps costs about 41 minutes of CPU.
     - blocks CI
     - Steps are left to the breakpoints; the power run covers three conversions.
     - Every deck prints cpu_time_s; the README records the CI wall time. The converter decks
       take 983 to 1289 s, over 20 minutes at tt and ff_hot (open, converter_cpu).
   * - R8
     - The top plate peaks at 0.9 + 0.45 alpha = 1.345 V, 0.27 V above VDD at 1.08 V.
     - minor
     - Accepted; switch wells and gate stress checked.
     - ``conversion`` prints top_peak_v at every corner.
   * - R9
     - Conventional switching draws 0.66 C_DAC VREF^2 per array per conversion, 23 uW rather
       than 40 uW.
     - minor
     - Budget corrected to 25 uW.
     - ``power`` prints its VREFP part.
   * - C1
     - After an overload the integrator holds about 0.1 V. The 4x pair then outweighs the
       saturated DAC pair, and the loop locks into codes 0 and 255 until reset.
     - blocks function after overload
     - A conversion whose code is 0 or 255 skips its share and presets the integrator
       instead, so the next conversion starts from an empty integrator.
     - ``overload``: 16 conversions at 1.0 V then 16 at zero, overload_recovery_lsb.
   * - C2
     - The power run uses the netlist before placement, with no clock tree and no wire loads,
       which can hide about 70 uW.
     - blocks power
     - The power bench runs the logic as routed by the stock flow, with its clock buffers and
       the extracted wire capacitance of every net. That took the total from 371 to 458 uW.
       Port buffers, hold repair in a two-corner session, a three-buffer clock tree and an
       upsized CMP reader were removed and the floorplan tightened, for 410.8 uW. The row
       stays open, since the rest needs fewer registers switching on every phase (design
       notes, "Power over the limit with the routed logic").
     - ``power`` at tt with the routed netlist (total_uw and its logic, analog and VREFP
       parts); ``logic_flow`` for the routed logic's timing.
   * - C3
     - At the P1 falling edge a boosted finger gate reaches VIN + VDD while its bottom plate is
       still at VREFN, about 2.1 V gate to drain at ff_hot.
     - reliability
     - All bottom plates are driven to VREFP before the fingers turn on.
     - ``conversion`` prints finger_vgd_v at every corner.
   * - R10
     - comparator_gain balanced each polarity on its own, so each figure read G +- Vos/vint.
       With 0.3 fF more on P than on Q at ss_cold, +-5 mV read 2.37 and 5.64. Under mismatch the
       offset is tens of mV, which pins such a search at its rails.
     - blocks relative_gain once drawn; corrupts the model's parameters
     - The bench searches the DAC differential that balances the comparator at +vint and at
       -vint. G is the slope between the two points and the offset is printed on its own. The
       0.3 fF case now reads 4.003 with an offset of 8.2 mV.
     - ``comparator_gain`` at every corner (relative_gain, offset_mv), extracted; ``model``
       over 40 samples at ss_hot and ss_cold; the 0.3 fF case in the design notes.
   * - R11
     - comparator_speed drove CLKC from a buf_8 and left CMP nearly unloaded. With the
       converter's clock path and the logic on CMP the decision took 2.08 to 2.16 ns from the
       CLK pin at ss_cold, not 1.64 to 1.72 ns.
     - cuts the decision_time margin
     - The bench carries the input buffer, the phase flop and its fan-out, the clock gate,
       buf_4, 12 fF on CLKC, and the twelve logic inputs and 12 fF on CMP. The SR latch became
       a driver from both latch outputs with a keeper, sized for that load and the drawn wiring.
       The row's figure is CLKC to OUT, taken 1 mV either side of the balance point; the time
       from the CLK pin is held by the project row clk_to_out at 2.5 ns.
     - ``comparator_speed`` at ss_hot and ss_cold, extracted (decision_time, clk_to_out).
   * - R12
     - The discharge devices of the bootstrap gate, the top-plate preset gate and the share
       gate had VDD on the gate and an inverter output on the source, so they saw VIN + VDD or
       VREFP + VDD, about 2.1 V, drain to source while conducting.
     - reliability
     - A thick-oxide NMOS (sg13_hv_nmos, gate at VDD) takes the drop and a thin switch below
       it does the switching. No thin device of these paths sees more than the supply.
     - ``conversion`` prints discharge_vds_v at every corner (project row, 1.32 V); ``dac``
       prints it for the bootstrap and preset paths.
   * - R13
     - The converter decks took 983 to 1,289 s of CPU each and set CI's wall time. KLU was no
       faster, so device evaluations, not the matrix, are the cost.
     - blocks the 30-minute CI
     - The maximum step is 0.4 ns between edges (20 % fewer timepoints, same codes), and the
       decks integrate with the trapezoidal rule, which took 1,197 to 1,581 s a deck with the
       extracted core (CI run of d3df994) against 1,700 s with gear. Device loads are 87 % of
       the time, and about 750 MOSFETs over 32 conversions set a floor near 1,100 s, so the
       15-minute target stays open (converter_cpu) with three attempts in the design notes.
       With the model's 80 samples, the agreement deck and the routed power run, the CI run of
       e15a13a took 3,093 s on 8 cores.
     - cpu_time_s of every deck; the CI wall time in the README.
   * - R14
     - The documents lagged the design. The review table called the share switch a
       transmission gate, and the comparator is one StrongARM whose 4:1 input pairs integrate on
       30 fF MIMs, where the specification names an integrating preamplifier followed by a
       StrongARM latch.
     - documentation
     - R4 above now names the boosted NMOS. The comparator differs from the specification's
       structure because a separate preamplifier and latch took 1.2 ns at ss_cold and kept a
       2.3 mV memory (design notes, "Preamplifier and separate latch too slow"). Merging them
       costs kickback: the input pairs' drains swing rail to rail, so about 0.3 mV of common
       mode kicks back onto the top plates and returns in reset, and it costs noise, because
       the latch's own noise is no longer divided by a preamplifier gain. Both enter with the
       quantization error and are shaped by the loop.
     - ``doc/design_review.rst``; ``comparator_gain`` and ``comparator_speed``.
   * - R15
     - The midscale deck on the extracted core stopped with "timestep too small" at ss_cold
       (206.6 ns) and ff_hot (1,600 ns), another mid-scale input stopped at tt, and the crossed
       conversion deck stopped at ff, 1.08 V, 125 C (666 ns). A damped trapezoidal rule passed
       one stop and stopped at ss_hot instead.
     - leaves the converter unverified near balance away from tt
     - Each stop followed one accepted step of about 0.1 ns that took a fast edge whole (a latch
       finishing a near-balance decision, the bit drivers switching together, the TRACK edge
       with boost_bottom floating). The unit capacitors' series resistance and the bridges'
       threshold were ruled out, and gear and Sparse only moved the stops (design notes,
       "Timestep stops traced to the step across fast edges"). The converter decks hold the
       step to 0.1 ns, and the bootstrap holds boost_bottom (R16). A deck that still stops runs
       once more with the step held to 0.08 ns; in the CI run of 472f531 only the tt conversion
       deck needed it.
     - ``make crossed`` (``signoff/crossed/record.txt``): the midscale deck at the four locked
       corners and the three full crossed corners, and the conversion bench at the crossed
       corners, all run through; CI at the locked corners.
   * - R16
     - The bootstrap turned MBOT off one NOR delay after TRACK rose, while MST and the switch
       PMOS conducted only after track_buf rose, so boost_bottom floated as the capacitor's
       charge went to about 100 fF of finger gates: -0.18 to -0.29 V on boost_bottom at every
       TRACK rise and corner.
     - erodes tracking, forward-biases junctions
     - MBOT's gate comes from a thick-oxide inverter on the boosted gate, so MBOT holds the
       bottom plate until the gate is up; MBOT is 8 um and MST 0.5 um (design notes,
       "Bootstrap bottom plate floated at the TRACK edge"). boost_bottom stays above -0.04 V.
     - boost_bottom_min_v of the conversion bench, at least -0.05 V at every corner.
   * - R17
     - After an overload the integrator is preset, so the next code carries the whole comparator
       offset rather than a fifth of it, and DVALID flags it. With 37 mV of offset spread at the
       DAC input, 28 of 40 samples at ss are more than 3 LSB off on that code.
     - wrong flagged codes after an overload under mismatch
     - Open. A model stimulus for every mismatch sample and a row over the 40 samples come with
       the DVALID change.
     - ``overload_mismatch`` in ``signoff/pending``.
   * - R18
     - Power reads 410.8 uW against 400 uW, and the cheap cuts lie in the core's P/Q
       capacitors, its clock wiring, the two registers a bit and the 36 DAC lines.
     - blocks power
     - Open. The power bench's split by block comes first, then the cuts.
     - The ``power`` row, listed in ``signoff/pending``.
   * - R19
     - The model's share ratio and capacitances were design values, and its clock path was tt's
       figure scaled by the flop delay.
     - model fidelity
     - The model bench runs a share deck (the extracted core with the array's measured top-plate
       load, sharing a known residue through the real SHARE drive) and takes the share ratio
       and C_INT from it, the top-plate capacitance from a charge step in the weights deck, and
       the clock path from the decision deck, which drives CLKC through the converter's own
       clock path. Every model parameter now comes from a block run of the same corner.
     - ``share``, and the ``model`` bench's printed share_ratio and clock_path_ns.
   * - R20
     - The mid-scale step read 0.75 LSB at tt and 1.00 LSB at ss_cold, where every code was 128
       at +0.25 LSB and 127 at -0.25 LSB.
     - margin on midscale_step; no shaping near mid-scale at ss_cold
     - The share switches hardly conducted in the drawn core: the booster's 80 fF capacitor
       shared its charge with the extracted wiring, so the share gate peaked at 1.44 V at
       ss_cold and the share ratio read 0.0002 there and 0.042 at tt. The booster now has a
       20 um capacitor, stronger drivers and 8 um switches (design notes, "Share booster too
       weak in the drawn core"), and the share deck reads 0.18 to 0.22 at the four corners. The
       comparator's memory was ruled out: after seven like decisions of each sign its balance
       point moves by 0.018 to 0.050 mV over the locked corners. The midscale deck now reads
       0.50 LSB at every locked corner and 0.42 to 0.50 LSB at the crossed corners.
     - ``midscale`` at tt in CI; the midscale deck at every locked corner and the comparator
       memory deck in ``make crossed``.
   * - R21
     - CI used about 17,300 s of CPU and would take 165 minutes on two cores. The agreement
       bench repeated the typical conversion deck.
     - blocks landing on a two-core machine
     - The conversion bench runs the model beside the transistor deck, so the typical deck runs
       once. The DAC's bit drivers dropped from 172 to 112 devices a side, which took 14 % off
       a converter deck. Holding the step to 0.1 ns (R15) gave about 15 % back, and the model
       samples still take about 22 to 25 s on a quiet machine. The CI run of 472f531 took 16,820 s
       of CPU, beside ``make crossed`` for its first half, so the 10,000 s budget is not met.
     - ``.ci/run`` prints its CPU time; ``converter_cpu`` and ``model_cpu`` in
       ``signoff/pending``.
   * - R22
     - Reset left the top plates at 0 V, and the first preset lifted them by 0.9 V, which kicked
       bit 1's weakly driven bottom plate to 1.63 V at ss_cold, about 1.5 V from the finger's
       gate on thin oxide.
     - reliability at start-up
     - Reset holds PRESET high and every bottom plate at VREFP, and PRESET drops from the
       release to the first P1 so that the first preset is boosted (design notes, "Start-up
       preset kicked bit 1's bottom plate"). Bit 1 now peaks at 1.11 V. The peak over every
       thin-oxide device stays above 1.32 V, set by gate to bulk of the boosted switches
       (design notes, "Thin-oxide peak above 1.32 V"), and is open.
     - thin_oxide_peak_v of the conversion bench, at most 1.32 V at every corner.
