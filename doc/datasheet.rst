guidetrimsar datasheet
======================

guidetrimsar is a 10-bit, 1 MS/s differential successive-approximation ADC in SKY130 at 1.8 V, for
on-die supply and temperature telemetry. It sleeps between bursts of conversions. At every wake-up
it shorts its input to common mode, trims its comparator's offset with a six-step binary search
through the normal signal path, and gives its first valid code within 6 us of leaving power-down.

The IP has two parts that are placed together: sar_analog, the analog top (sampler, capacitor DAC,
comparator with its trim DAC, bias), and sar_sequencer, a synthesisable SystemVerilog sequencer that
runs the conversion, the wake-up search and the test modes on the same 16 MHz clock.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -20
     - 27
     - 105
     - C
   * - VREFP, VREFN, VCM (from outside, each with 10 nF at the pin)
     -
     - 1.3, 0.5, 0.9
     -
     - V
   * - Differential input, VINP - VINN, at a common mode of VCM
     - -0.8
     -
     - 0.8
     - V
   * - Source resistance of each input
     -
     - 100
     -
     - ohm
   * - Clock CLK, 50% duty cycle
     -
     - 16
     -
     - MHz

The references do not move with the supply, and full scale is 2 (VREFP - VREFN) = 1.6 Vpp
differential, so one LSB is 1.5625 mV. The sampling capacitors are on the bottom plates, so the
top-plate parasitic scales input and DAC alike and does not change full scale.

Pins
----

sar_analog:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VREFP, VREFN, VCM
     - reference
     - references and common mode
   * - VINP, VINN
     - analog in
     - differential input
   * - CLK
     - in
     - 16 MHz clock; the comparator fires on each rising edge while COMP_EN is high
   * - PD
     - in
     - power-down of every analog block; the array and top plates are parked at VCM
   * - CAL
     - in
     - input isolated and the input gates tied to VCM; with the array's hold phase it adds half a
       trim step to each decision
   * - TRACK
     - in
     - bottom plates track the input; the top-plate switches open first when it falls
   * - COMP_EN
     - in
     - enables the comparator's clock
   * - UP[8:0], DN[8:0]
     - in
     - bit pair k: UP puts the P plate at VREFP and the N plate at VREFN, DN the reverse, neither
       leaves both at VCM
   * - TRIM[5:0]
     - in
     - trim code k, offset rising one step a code
   * - COMP
     - out
     - decision, 1 when top P exceeds top N by more than the trimmed offset

sar_sequencer (the analog pins above connect by name, lower case):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - clk, rst_n
     - in
     - 1
     - clock, asynchronous active-low reset
   * - pd
     - in
     - 1
     - power-down request, asynchronous; it aborts a conversion or a search at once
   * - dout, drdy
     - out
     - 10, 1
     - conversion result, offset binary (0 at -0.8 V), and a one-cycle strobe when it is updated;
       in compare mode drdy strobes each decision
   * - cal_done, trim_code
     - out
     - 1, 6
     - set when a search has finished since wake-up, cleared at power-down; the searched code
   * - override_en
     - in
     - 1
     - test: sampled at wake-up and held until power-down; when set the search is skipped
   * - override_code
     - in
     - 6
     - test: the trim code while override_en is held; the trim DAC follows it as it changes
   * - compare_en
     - in
     - 1
     - test: alternate one track and one compare cycle
   * - comp_out
     - out
     - 1
     - the last decision, for compare mode

Every sequencer register runs on the falling clock edge, and pd and rst_n pass through two-flop
synchronisers. Every output to sar_analog comes straight from a register.

Timing
------

A conversion takes 16 clock cycles (1 us): four of track, ten decisions and two in which dout and
drdy are updated and the array returns to VCM. Conversions repeat while the converter is awake.
The sample is taken when TRACK falls.

.. list-table:: Wake-up
   :header-rows: 1

   * - Phase
     - Cycles
     - Time
   * - pd synchroniser
     - 2
     - 0.125 us
   * - start-up wait: bias start-up, CAL and TRACK on, the first trial code applied
     - 24
     - 1.5 us
   * - search: six steps of one track cycle and five decisions, majority of five
     - 36
     - 2.25 us
   * - first conversion to drdy
     - 15
     - 0.94 us
   * - total
     - 77
     - 4.81 us

During the search each decision is compared half a trim step above the trial code, so the search
keeps the code whose offset lies nearest zero. The residual offset is then within about half a step
(0.6 mV) of zero plus the noise of the vote.

Test modes
----------

A production tester reads the calibrated code on trim_code once cal_done is high. With override_en
high at wake-up the search is skipped, cal_done stays low and the trim DAC follows override_code
until power-down, which lets the tester measure the offset at any code. With compare_en high the
sequencer alternates one track cycle and one decision, and comp_out gives each decision, so the
tester can bisect the comparator's offset through the whole signal path with its input.

The first decision after compare mode is entered from conversions, or after a large step of the
input, can be wrong, because one track cycle does not fully clear the top plates. The tester
discards it.

Results
-------

Each figure below is the least, typical and greatest value that a whole sign-off run measured over
the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C) and ff_hot (1.98 V, 105 C), and over the eight
fixed-seed mismatch samples where a row has them. Typical is the value at tt, or the median of the
samples at tt. The last two columns name what was simulated and the specification's row. In the
benches that the From column gives as extracted, the drawn blocks (sampler, capacitor array, bias,
and the comparator with its trim DAC) are their layouts' extracted netlists (capacitance only), and
the wiring between the blocks in sar_analog carries estimated loads. The trim DAC's ladder bench
and the comparator's noise bench run schematics.

.. include:: datasheet_results.rst

Linearity
~~~~~~~~~

The array bench runs the real-number model's full ramp on the bit weights of the extracted array at
each corner, with no noise and no comparator offset, so that every code's width is known. In the
mismatch runs of the sign-off every unit capacitor draws its own value from the kit's combined
models, whose sigma for one 1.85 um unit is 0.24%. SkyWater's own model of the same capacitor gives
1.51%, and over 1000 dies drawn with that larger sigma about the extracted array's weights at tt
(``make linearity`` at commit c3c60bf, seed 1) the model's ramp gave:

.. list-table::
   :header-rows: 1

   * - Over 1000 dies
     - Median
     - Mean + 3 sigma
     - 99.865th percentile
     - Largest
   * - Largest abs(DNL), LSB
     - 0.23
     - 0.63
     - 0.84
     - 0.98
   * - Largest abs(INL), LSB
     - 0.38
     - 0.83
     - 0.94
     - 1.05

No die had a missing code. The largest code error of a die is skewed, so the percentile is the
figure to read as three sigma.

Figures
-------

The plots are drawn by tools/datasheet_plots.py (``make datasheet``) from the same run as the table,
except the wake-up sequence, which is a trace of the sequencer round the real-number model at its
nominal parameters.

.. figure:: datasheet_sweep.png

   The eight sweep levels and the two ends (+-0.79 V) at each corner, and each code's distance from
   the line fitted to the eight levels (limit 2 LSB).

.. figure:: datasheet_offsets.png

   Residual offset at the searched code against the offset before trim, for the eight mismatch
   samples at each corner.

.. figure:: datasheet_linearity.png

   DNL and INL of the real-number model's full ramp on the extracted array's weights at each corner
   and on the eight capacitor mismatch samples at tt, noiseless (rows array_dnl and array_inl).

.. figure:: datasheet_wakeup.png

   Wake-up: pd_a falls two cycles after pd, CAL and TRACK stay high through the 24-cycle start-up
   wait, the search takes six steps of one track cycle and five decisions, and the first drdy
   follows the first conversion.

.. figure:: core_layout.png

   The drawn core: comparator and trim DAC.
