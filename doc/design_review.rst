Design review
=============

The plan of guidetrimsar was reviewed before any design work by reviewers who saw only the
specification and the plan. Each fault below was shown with a failing case, fixed in the plan, and
is covered by the test or run in its last column. Rows 1 to 11 are the first review of the plan, rows
12 and 13 a second one, rows 14 to 20 the review of the first whole converter, and rows 21 to 26 the
review of the second trim DAC, which was given the specification and the new trim DAC's plan alone,
rows 27 to 33 the review of the half-step trial in the offset search, given the specification
and that plan, rows 34 to 38 the review of the converged converter, which read the design and ran
fresh mismatch draws, the crossed corners, the step over mismatch at ss_cold, the converter's own
code edges and the routed sequencer asleep, rows 39 to 41 faults found while the array, sampler
and bias were drawn, and rows 42 and 43 faults found in the bias's real load and in the documents.
A bench name is a bench of signoff/guidetrimsar.toml, run by ``signoff run``
at the corners of its rows; a test is under tests/ and runs with ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Top-plate sampling scales the DAC by Cdac/(Cdac+Cp) and not the input, so with Cp at 3% the
       outer 23 mV of each end read 0 or 1023.
     - high
     - Bottom-plate sampling with a top-plate switch to VCM that opens first (sampler, capdac). Input
       and DAC see the same attenuation.
     - adc bench: codes at +0.79 V and -0.79 V against the sweep's line (row full_scale_ends), and the
       fitted slope, where a run outside 0.9 to 1.1 of nominal fails. array bench: every code edge
       of the model on the array's weights (rows array_dnl, array_inl, array_missing_codes).
   * - 2
     - A tap on one aux gate and the midpoint on the other moves the aux common mode with the code,
       so the step grows to 1.57 mV at m = 31.
     - high
     - Two trees pick taps symmetric about the midpoint, and the aux pair is a replica of the input
       pair on the same tail.
     - trimdac bench at every corner: every code 0 to 63 through the decoder, max_step_mv and
       min_step_mv, and aux_gain (offset against aux difference, outside 0.9 to 1.1 the run fails).
   * - 3
     - Offset-binary k decoded as magnitude bits made offset(k) jump by 37 mV between codes 31 and
       32, so searches ended 27 mV to 47 mV off.
     - high
     - TRIM carries k at every port and the trim DAC decodes the magnitude as k[4:0] XNOR k[5].
     - trimdac bench: taps across 31 and 32 and the measured offsets at 31 and 32 (both printed as
       max_step_mv). trim bench: searches on eight mismatch samples. The sequencer's testbench searches
       raw offsets of both signs.
   * - 4
     - A regular-Vt gate passing 0.9 V at ss, -20 C and 1.62 V is about 50 kohm, and the only
       sampler case ended where one device of each gate conducts.
     - high
     - Low-Vt gates for every switch near VCM, array and top plates parked at VCM in power-down, two
       off gates between each pin and VCM.
     - sampler bench with a full-scale step and a step ending at 0 V differential, at ss_cold among
       the corners (row sample_settling). pd bench at ff_hot.
   * - 5
     - In power-down the clamps held the bias off and the start-up branch turned on against them,
       about 15 uA at ff_hot.
     - high
     - Power-down also cuts the start-up detector and holds the start-up device off.
     - pd bench with the bias inside. bias bench prints the start-up device's current once running
       (row bias_startup_branch).
   * - 6
     - The top plates kept the last sample through power-down, so after +0.7 V a +10 mV offset ended
       with 10.6 mV left.
     - medium
     - CAL and TRACK stay on through the 24-cycle start-up wait with the first trial code applied.
     - trim bench: it converts +0.7 V and powers down before the wake-up that it measures.
   * - 7
     - An override raised in a search judged the rest against the forced code; one held across a
       wake-up left a stale code with no flag.
     - medium
     - override_en is sampled at wake-up and held until power-down, and cal_done is set only by a
       finished search.
     - The sequencer's Icarus testbench (tests/test_sequencer.py) runs each case: override raised mid-
       search, held across a wake-up, released while awake, and power-down mid-search. The logic bench
       (row logic_bench) repeats them around the real-number model, with reset in a conversion.
   * - 8
     - The aux gates' own kT/C noise, 0.33 to 0.37 mV at 78 fF, was left out of the comparator
       budget.
     - medium
     - Replica aux pair, 0.2 to 0.3 pF on each aux gate, and a .noise estimate of the core with the
       strings and trees in place.
     - comparator_noise bench (an estimate from .noise). The model bench prints the calibration
       statistics with and without the vote over 1000 raw offsets with each corner's noise estimate
       (row model_residual_offset, at most 2 mV), and the logic bench the same at the model's
       nominal noise.
   * - 9
     - With every step at its lower acceptance limit the reach from code 31 or 32 is 34.4 mV.
     - medium
     - The step is set by the reference at 1.173 mV: reach 36.9 mV.
     - trimdac bench prints range_mv (row trim_range), measured through the sampler and array.
   * - 10
     - A 1.5 um unit on the low capacitor corner gives 69 uV of kT/C against 60 uV.
     - medium
     - Unit of 1.85 um square (8 fF).
     - model bench: c_sample from the array at each corner, printed with its kT/C as ktc_uv.
   * - 11
     - The INL budget left out the rounding of each code, which took it to 1.9 of 2 LSB.
     - medium
     - Re-budgeted with the rounding on bottom-plate sampling: 1.5 LSB.
     - adc bench, dc_sweep at every corner.
   * - 12
     - Eight even levels 0.2 V apart sit 128 LSB apart with the residue near zero at the fourth
       decision, so dead or swapped low-order capacitors give the right codes and pass dc_sweep and
       model_match. Five dead capacitors from 16 units down read 576 at +0.1 V, right, and 575 at
       +51 mV, 31 LSB off.
     - high
     - Eight levels at code centres near the even targets, chosen by tools/sweep_levels.py so that
       every capacitor switches both ways and every single dead or swapped capacitor shifts a code by
       more than 2 LSB, or by the most its weight allows for the two smallest.
     - tests/test_sweep_levels.py checks the committed levels and the worked case. adc bench sweeps
       them. The model bench converts them on transistors and on the model (row model_match).
   * - 13
     - The top-plate switch's charge shifts the input pair's common mode and not the aux pair's, and
       the trim range bench had only the core and the array's load.
     - medium
     - The top-plate switch's NMOS and PMOS are sized for equal channel charge at tt, and the trim
       range and step are measured with the real sampler and array, TRACK falling before each
       decision.
     - sampler bench prints top_cm_mv (row top_plate_common_mode, at most 2 mV). trimdac bench
       measures the flip points in compare mode of the whole converter.
   * - 14
     - The converter decks integrated trapezoidally at ngspice's default tolerance, which does not
       follow the latch's regeneration. One input at the centre of code 78 read 80, 80 and 78, the
       sweep's INL read 4.2 to 5.05 LSB and the residuals clustered near -5 mV.
     - high
     - An integration setting (benches/setting.inc) checked against a tighter reference at each
       corner, to the code and to 0.1 mV of bisected offset.
     - Convergence table in doc/design_notes.rst, from the converge and converge_reference decks.
   * - 15
     - CI took 104 of its 120 minutes on 8 cores, and the converged setting costs more.
     - high
     - A trim DAC of 174 transistors, sequences that hold only what their rows need, and a short step
       only while the comparator fires. The CI run of commit 76f68a5 took 44 min 41 s on 8 cores,
       with 18,526 s of bench CPU, and that of commit 5fd381a 40 min 46 s with 17,559 s.
     - The wall time that .ci/run prints, and the README's bench table.
   * - 16
     - The trim DAC was 534 of the converter's 1,128 transistors, most of them decoders and select
       buffers.
     - medium
     - Binary PMOS trees that share five index lines, so the decoder is one multiplexer and two
       inverters a bit: 174 transistors. Reviewed before it was built (rows 21 to 26).
     - Device count in cells/trimdac.spice (tests/test_generated.py); ladder and trimdac benches.
   * - 17
     - The trimdac bench read the taps one code a cycle while the comparator fired, so above code 22
       its steps alternated between 0.24 and 2.1 mV.
     - medium
     - Each tap is read at the end of its cycle while the sequencer waits after a wake-up with the
       override held, so the comparator never fires during the reading.
     - trimdac bench, every code at every corner.
   * - 18
     - In one of eight samples the search kept code 30 where compare mode put the flip between 31
       and 32.
     - medium
     - Traced on the converged benches with the glitch of row 19 removed: every search kept the last
       code on the negative side of the flip that compare mode then measured, with residuals of 0.05
       to 1.15 mV over the eight samples at the three corners (signoff sim of trim, extracted core).
       The disagreement came from the simulation.
     - trim bench, eight samples at every corner.
   * - 19
     - In compare mode the tester shifted its level into the deck's register during the track cycle,
       so the input passed through intermediate words (+185 mV, then -756 mV).
     - high
     - The tester fills two shadow registers with the two levels that can follow a decision and
       loads the chosen one onto the input in one step, 15 ns after the comparator fired, outside
       the track cycle.
     - tests/test_level_register.py runs the deck's register in ngspice with the sequencer and
       tester, and checks that the input moves only while the array holds and never through another
       word. trim, override and trimdac benches at ss_cold.
   * - 20
     - At ff_hot, mismatch sample 8, moving from code 31 to 32 moved the flip by a tenth of the aux
       difference.
     - high
     - Traced on the converged setting and the new trim DAC: at ff_hot the trimdac bench gives a gain
       of 1.016 from aux difference to flip point and 1.206 mV from code 31 to 32 (signoff sim of
       trimdac, ff_hot, extracted core). The tenth of the gain came from the simulation.
     - trimdac bench's gain check at every corner (a run outside 0.9 to 1.1 fails). trim bench at
       ff_hot.
   * - 21
     - With unit mismatch (2.97% rms for a 1 um by 1 um res_high_po unit), the mean of the aux gates
       follows the ratio of the two 38-unit sections: 1.3 mV rms, with 59 of 100 dies over 1 mV at some
       code.
     - high
     - The middle of the 4-unit middle section is tied to VCM, and power-down opens both ends of the
       string, which then rests at VCM.
     - ladder bench on eight mismatch samples at tt (row ladder_common_mode_mismatch, at most 1 mV).
   * - 22
     - The step across codes 31 and 32 rests on one fine unit, so with 2.97% unit mismatch about 2%
       of dies exceed 1.25 mV there, and a network Monte Carlo put 17% over at some code.
     - medium
     - Units of 2 um by 3 um (1.23% rms), every unit of the string alike, so the step stays a ratio of
       the reference.
     - ladder bench on eight mismatch samples at tt (rows trim_step_mismatch and
       trim_range_mismatch).
   * - 23
     - A mid tap sees about 35 units for its common mode, not the 16 that the plan gave, so after an
       upward polarity flip (16 to 32) the aux gates' mean was still 4 to 11 mV off at the first
       decision.
     - low
     - The VCM tie halves the common-mode resistance. The search has one polarity flip (32 to 16),
       which leaves 0.4 mV or less, and the tester lets a firing pass after every code it sets.
     - trim bench (search), trimdac bench (bisections after a code change).
   * - 24
     - In power-down the taps fell to VREFN, and after release their common mode took 320 to 400 ns
       to come within 1 mV, against one settling cycle before the first trial.
     - low
     - The string rests at VCM in power-down (row 21), so nothing has to settle.
     - trim bench: the search starts 24 cycles after release.
   * - 25
     - The count of 171 transistors left out the six two-inverter buffers on TRIM.
     - low
     - The buffers are sar_analog's input buffers, counted there, as the first trim DAC's count of 534
       did. The trim DAC itself is 174 transistors after rows 21 and 22.
     - tests/test_generated.py counts cells/trimdac.spice.
   * - 26
     - The resistor body's temperature coefficient is positive, so the highest unit resistance and
       the lowest string current (12.35 uA) are at ss, 1.62 V, 105 C with high resistors, which the
       locked corners do not include.
     - low
     - That crossing is one of the crossed corners of the block benches.
     - make crossed, ladder bench (doc/crossed_corners.rst).
   * - 27
     - With the half step decoded from CAL AND COMP_EN, the calibration plates moved before the
       top-plate switch had opened, and part of the step drained into VCM: the top plates kept 59% of
       it at ff_hot, 75% at tt and 98% at ss_cold, so a kept code could lie 0.89 mV from the flip.
     - high
     - The step is decoded from CAL AND HOLD. HOLD is made from the sampler's late track phase, so the
       plates move only once the top plates float.
     - sampler bench: the half step on floating plates after the real track phases, at every corner
       (row half_step, 0.5 to 0.7 mV).
   * - 28
     - The 3/8-unit size left out the kit's MIM edge bias. A 1.07 um square is 0.349 of a unit at
       ff_hot (capacitor low), so the half step there would be 0.545 mV against a 1.21 mV trim step.
     - medium
     - 1.1 um square, 0.37 to 0.41 of a unit over the capacitor corners.
     - sampler bench at every corner (row half_step).
   * - 29
     - No figure measured the half step, and the binding 2 mV row passes with it missing or reversed
       (worst residual 1.22 or 1.77 mV).
     - medium
     - The sampler bench prints the half step, held by row half_step. The reviewer's other proposal, a
       nearest-code figure from the override bench's three bisections, was not built.
     - sampler bench (row half_step); the planted fault half_step_sides, with the two capacitors on
       the wrong top plates, must fail it.
   * - 30
     - The capdac's port list changes, so the sampler bench, which holds the capdac, would stop.
     - low
     - The capdac has a CAL port; the sampler bench drives it for its half-step sample and holds it
       low before.
     - sampler bench at every corner.
   * - 31
     - From now on CAL with TRACK low sets an analog offset. A later change that kept CAL high in
       compare mode would shift every compare-mode flip point by half a step without failing a row.
     - low
     - The sequencer's testbench checks on every cycle that CAL is high with TRACK low only while the
       comparator fires before the search has finished, and its behavioural array adds the half step.
     - tests/test_sequencer.py (the sequencer's self-checking testbench).
   * - 32
     - Descriptions of the search still gave a residual between zero and one step, and the real-number
       model, not yet written, must apply the half step or its calibration records show the old
       window.
     - low
     - README and design notes describe the half step. The model's entry in signoff/pending says that
       it must include the half step, as a parameter taken from the sampler bench.
     - model bench: half_step from the array deck's calibration sample at each corner.
   * - 33
     - The ten transistors add about 1% to every whole-converter run, with CI close to its budget.
     - low
     - The decode and switches are minimal (ten transistors in all). The CI run of commit 5fd381a took
       40 min 46 s on 8 cores with 17,559 s of bench CPU, against 44 min 41 s and 18,526 s before.
     - the wall time that .ci/run prints, and the README's bench table.
   * - 34
     - Asleep the sequencer clocked every register: 107.5 uW at 16 MHz (54.2 uW in a clock tree of
       nine clkbuf_16 for 82 flip-flops), 1,500 times the analog blocks in power-down.
     - high
     - The library's clock-gating cell on the inverted clock stops every register but the power-down
       synchroniser in Sleep, the reset synchroniser behind the gate once it has released, and a clock
       tree of clkbuf_2 without latency balancing.
     - flow bench: flow.sleep_power_uw from a gate-level simulation of the routed netlist asleep (row
       logic_sleep_power, at most 5 uW); the sequencer's testbench checks that no gated edge follows
       power-down; the logic bench and reset test unchanged.
   * - 35
     - On eight mismatch samples at ss_cold the whole-path trim step read 1.211 to 1.238 mV from the
       taps and up to 1.256 mV from a bisection of codes 31 and 32 that resolved only 0.1 mV. The
       spread of 1.156 to 1.215 mV across codes without mismatch was taps read before the fine string
       had settled from the select lines' kick at codes that flip every index bit.
     - high
     - Fine string of paired units with its middle tap on VCM, which settles that kick four times
       faster and halves each step's mismatch; outer sections of 36 units for a 1.173 mV step; the
       two tail mirrors interleaved about one tap, each finger its own instance; the bisected middle
       step printed as middle_step_mv, apart from max_step_mv.
     - core bench (signoff/core.toml): core_trim_range at every corner, core_trim_step_mismatch on eight
       samples at ff_hot, where the gain is highest, and core_trim_range_mismatch on eight samples at
       ss_cold; trimdac bench at every corner; tests/test_post_core.py and tests/test_post_converter.py.
   * - 36
     - No row held the converter's own offset and gain error after trim, which the compare-mode
       residual and the sweep's fitted line do not show.
     - medium
     - The override bench bisects the lower edges of codes 512 and 513 with whole conversions at the
       searched code, and the adc bench prints the sweep's gain error.
     - override bench at every corner (rows offset_error, at most 1 LSB, and midscale_code_width, 0.5
       to 1.5 LSB); adc bench (gain_error, reported).
   * - 37
     - Bisection figures are noiseless, while the comparator's noise estimate is 0.2 to 0.33 mV rms, so
       a tester reading an override step with one firing a level would read under 0.5 step on a few
       per cent of dies.
     - low
     - The datasheet gives the firings a level that a compare-mode reading needs.
     - model bench: the override read in compare mode 100 times with 1, 3, 5, 9, 15 and 25 firings a
       level with each corner's noise, and the least count that holds 0.5 to 2 steps with three sigma
       to spare (compare_firings, reported).
   * - 38
     - The array's linearity over capacitor mismatch was measured nowhere, and a bit's capacitor of m
       units draws one mismatch value whose sigma depends on the multiplier that the kit's model reads.
     - medium
     - The capdac gives both mult (read by the combined models that signoff simulates, which already
       gave the right sigma) and mf (read by SkyWater's own model file). The model's full ramp runs on
       the array's weights at every corner and on its mismatch samples, and over 1000 dies drawn with
       SkyWater's larger coefficient (make linearity).
     - array bench (rows array_dnl, array_inl, array_missing_codes at every corner, array_dnl_mismatch
       on the eight samples); make linearity, with its figures in the datasheet.
   * - 39
     - The bias bench read gm and the start-up currents by device name, which an extracted netlist
       numbers anew, so the bias could not be simulated once drawn.
     - medium
     - The bench reads copies of the devices at the bias's own node voltages, and its post script
       checks the copies against the schematic.
     - bias bench (rows bias_loop_gain and bias_startup_branch on the extracted bias);
       tests/test_post_bias.py.
   * - 40
     - A fault planted in one side's sampler schematic no longer reaches the settling row once the
       block is drawn, because LVS refuses it first.
     - low
     - The planted fault changes both input gates in schematic and layout alike.
     - signoff/sampler.toml and the converter's fault sampler_pmos_phase.
   * - 41
     - The model and array benches dropped an included cell file only when all its subcircuits were
       in signoff's netlist, which an extracted, flattened capdac (no capdac_slice) is not.
     - low
     - A file is dropped when its outer subcircuits, which nothing in the same file calls, are all
       provided.
     - tests/test_model_bench.py (flat, full, absent and inner-only cases).
   * - 42
     - With the comparator's filter on the loop's own VBN, the bias took 1.74 us to start at ss_cold.
     - high
     - VBN is an output diode fed by two copies of M4.
     - bias bench with the extracted core as load (bias_startup, comparator_bias_startup).
   * - 43
     - Datasheet and constraints claimed a 10 ns decision at ss_cold, a held override_code, a clean
       first compare decision, and extracted blocks that its results table had not simulated.
     - low
     - Each statement narrowed to what holds.
     - datasheet Pins and Test modes; flow/sar_sequencer.sdc.
