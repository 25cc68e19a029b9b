Design review
=============

The plan of guidetrimsar was reviewed before any design work by reviewers who saw only the
specification and the plan. Each fault below was shown with a failing case, fixed in the plan, and
is covered by the test or run in its last column. Rows 1 to 11 are the first review of the plan, rows
12 and 13 a second one. A bench name is a bench of signoff/guidetrimsar.toml, run by ``signoff run``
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
       fitted slope, where a run outside 0.9 to 1.1 of nominal fails. The model's full ramp comes with
       the model.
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
       row comes with the model.
   * - 8
     - The aux gates' own kT/C noise, 0.33 to 0.37 mV at 78 fF, was left out of the comparator
       budget.
     - medium
     - Replica aux pair, 0.2 to 0.3 pF on each aux gate, and a .noise estimate of the core with the
       strings and trees in place.
     - comparator_noise bench (an estimate from .noise). The calibration statistics with and without
       the vote come with the model.
   * - 9
     - With every step at its lower acceptance limit the reach from code 31 or 32 is 34.4 mV.
     - medium
     - The step is set by the reference at 1.173 mV: reach 36.9 mV.
     - trimdac bench prints range_mv (row trim_range), measured through the sampler and array.
   * - 10
     - A 1.5 um unit on the low capacitor corner gives 69 uV of kT/C against 60 uV.
     - medium
     - Unit of 1.85 um square (8 fF).
     - The model bench takes kT/C from the array at each corner; it comes with the model.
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
       them. model_match uses them when the model comes.
   * - 13
     - The top-plate switch's charge shifts the input pair's common mode and not the aux pair's, and
       the trim range bench had only the core and the array's load.
     - medium
     - The top-plate switch's NMOS and PMOS are sized for equal channel charge at tt, and the trim
       range and step are measured with the real sampler and array, TRACK falling before each
       decision.
     - sampler bench prints top_cm_mv (row top_plate_common_mode, at most 2 mV). trimdac bench
       measures the flip points in compare mode of the whole converter.
