Design notes
============

Each entry is a design failure met while building guidetrimsar, with what caused it and how it
was fixed. The newest entries are at the end.

Array VCM gates on while tracking
---------------------------------

The first sampler bench sampled 12 mV for a 0.8 V input. The NOR in each capdac slice gives the
VCM enable, but its output was named and wired as the complement, so the VCM gates were on while
the bottom plates tracked and off while they should have held VCM. Each plate then sat on a divider
between the bus and VCM. The NOR output now feeds an inverter for the PMOS gate and a second one for
the NMOS gate, and the sampler bench (settle_error_lsb, with the sampled difference checked against
the input) catches a swap.

Glitches on the sequencer's outputs in Icarus
---------------------------------------------

The first sequencer gave each output a default and then overrode it in a case statement, both as
nonblocking assignments. Icarus executes both updates, so another process saw a zero-width pulse on
track, which reset the behavioural comparator's vote counter in the testbench. d_cosim passes every
such event to the analog side, where it would have opened and closed real switches. Every output now
has its next value worked out once in combinational logic and is registered with a single
assignment.

Bias current twice the target
-----------------------------

The first constant-gm resistor (res_high_po, 1 um by 40 um) gave 10 uA instead of 5 uA at tt. The
current was estimated with the strong-inversion formula while M1 runs at gm/ID of 10, in moderate
inversion. The resistor is now 60 um long, which gives 5.4 uA at tt, 3.6 uA at ss_cold and 8.7 uA at
ff_hot (bias bench).

Power-down current from short PMOS
----------------------------------

The first pd run gave 12.4 uA at ff_hot against the 5 uA limit. A run with each block on its own
supply showed logic leakage: a 0.15 um pfet_01v8 leaks about 107 nA per um of width at 1.98 V and
105 C, against 0.01 nA at 0.25 um. Every logic and driver PMOS outside the comparator and trim DAC is
now 0.25 um long, which took the sampler from 1 uA to 0.8 nA, the array from 5.9 uA to 4 nA and each
input buffer from 190 nA to 0.05 nA.

Sweep levels and the smallest capacitors
----------------------------------------

The eight sweep levels were first meant to make every dead or swapped capacitor shift some code by
more than 2 LSB. That cannot hold for the smallest ones: after the unit capacitor only one decision
is left, so its fault moves a code by 1 LSB at most, and a dead 2-unit capacitor by 2 LSB. The level
generator now asks of each fault the shift that its weight allows, capped at 3 LSB, and the model
comparison at 1 LSB is the row that sees the two smallest.

Comparator trim gain with a shared tail
---------------------------------------

With the aux pair on the input pair's tail, a change of AUXP - AUXN moved the flip point by only
0.55 of itself, so the trim DAC would have reached about 20 mV instead of 36.9 mV. The aux gates sit
behind 40 kohm, and the tail's clock edge kicks their common mode by tens of mV, which steered tail
current between the two pairs. Each pair now has its own equal clocked tail, a copy of the other, so
the replica argument still holds and each pair's gm is set by its own current. The trim device also
adds about 25 fF of gate capacitance when it turns on, which divided the held trim voltage; a clocked
channel on each aux gate, on in reset and off in evaluation, keeps the total constant. The gain is now
0.97 to 1.00 at the three corners (comparator development runs). This departs from the plan's single
tail, and the trimdac bench measures the gain through the whole signal path on every run.

Comparator kicks and leakage
----------------------------

With the pair drains left floating in reset, the integration nodes fell from 1.8 V to 1.09 V at the
clock edge by charge sharing, so there was no integration phase; the drains are now precharged as
well. With the clock switch under the tail mirror, the mirror's source kicked VBN down by 180 mV and
slowed the decision to 13 ns; the mirror now sits on VSS with the switch above it, and its gates are
fed through 45 kohm and 0.9 pF to keep the remaining kick off the bias line. The output inverters'
0.15 um PMOS leaked 0.4 uA at ff_hot; they are high-Vt now.

Trim DAC settling at ss_cold
----------------------------

A binary tree put six low-Vt gates in series between a tap and an aux gate, and with 0.27 pF and the
string's 14 uA a 16-code move settled only to 0.28 step in one cycle at ss_cold. Resizing the switches
did not help, because their capacitance loads the fine string. The tree is now one radix-8 level and
one radix-4 level with one-hot selects, so two gates and the crossbar sit in series, and the move
settles to 0.05 step (ladder bench, ss_cold). The decoder's XNOR inputs were also skewed (k[i] direct,
k[5] through a buffer), which glitched every select line when the polarity changed; both now pass
through matched inverter pairs.

Co-simulation stalls
--------------------

The first whole-converter runs did not get past the first nanosecond. Icarus's d_cosim shim keeps
each port's value in one 32-bit word, so a 46-bit output vector lost its upper bits and the shim
stalled as soon as they changed. The tester now shifts its 18-bit input level into a shift register of
XSPICE flip-flops in the deck, three bits at a time, which keeps the output vector at 32 bits. The
clock's adc_bridge was also given separate low and high thresholds, which made the clock pass through
an unknown state on every edge, so the sequencer counted each edge twice; both thresholds are now at
half the supply. With any XSPICE device in a deck ngspice also cuts the truncation tolerance to 1, which
multiplied the time points; the converter decks then set xtrtol to the analog default of 7, which
was later withdrawn (see the comparator held balanced by the time step). Last, each clock
event then cost about 14,000 Newton iterations on the whole converter. The cause was not in d_cosim: with CAL driven from a bridge, every clock event nudged the
input's middle node, which floats between two off gates in power-down, and the time step fell to
about 30 ps for good (20 ns took 130 s). A run with 1 Gohm from that node to VCM took 13 s. The
converter decks set ngspice's rshunt to 1 Tohm on every node, which gives such nodes a value and adds
about 1 nA in all; the circuit keeps its two off gates. An attempt with d_cosim's irreversible=0
was fast only because Icarus then never ran, which the tester's missing records showed.

Calibration that disagreed with compare mode
--------------------------------------------

The first whole-converter trim runs selected codes that left 5 to 42 mV of offset, although the
offsets measured in compare mode rose by about one step a code. In the search the comparator fires
five times in a row, and the aux gates' common mode at the clock edge climbed from about 2 mV to
9.5 mV above VCM over those firings, while the floating top plates stayed within 0.6 mV. We took
this for the mean of the aux gates returning to the tap through the string's 40 kohm, and tried
joining the aux gates to the trees only while the comparator is in reset, so that they float on
their decoupling during evaluation as the top plates do. A first version switched on TRACK; its
small switch slowed the 16-code move to 1.1 step at ss_cold, and a node named trk inside the trim
DAC shorted the TRACK port, because SPICE names ignore case. The version clocked by the comparator
met the ladder bench (0.15 step at ss_cold) and was withdrawn after one adc run at tt moved the
first sweep codes by 1 to 4 LSB while a copy with the switch held closed was within 1 LSB. That
comparison does not stand: the plain trim DAC later gave the same +2 to +4 LSB at tt (signoff sim of
adc, tt, schematic), and the sign-off run's residuals sit near -5 mV at tt for six of eight samples,
so a difference between the search's five firings in a row and compare mode may still be there. Part
of the first disagreement came from the simulator, as the next note shows; the rest is not traced.

Comparator held balanced by the time step
-----------------------------------------

In the whole-converter runs the comparator sometimes ended an evaluation with both latch nodes at
0.97 V and both pair drains at 0.2 V, so the SR latch kept the previous decision. Offsets bisected in
compare mode then came out as fixed points of the bisection (-20.0 mV at two different mismatch
draws and at tt without mismatch), and the searched codes were far from the offsets. The comparator
bench never showed it. The time points gave the cause: during regeneration the step had grown to 2
to 5 ns, fifty times the latch's time constant, and trapezoidal integration then rings about the
balanced point instead of leaving it. The converter decks had raised the truncation tolerance to 7
to save time points (see the co-simulation stalls above). With ngspice's XSPICE default of 1 the same
evaluations resolve as they do with the step capped at 0.5 ns. That was compared on the first three
decisions of one diagnostic trim run (tt, mismatch sample 2, 2.3 us); a tolerance of 2 and Gear
integration still held the latch there, and a 1 ns step cap changed the third decision. The whole
converter now costs 2 to 3 minutes of one core per simulated microsecond, four to five times as
much, and the sign-off run took 104 minutes on 8 cores.

Offsets that move by a step within a run
----------------------------------------

With the latch resolved, the converter benches still disagree with themselves at the millivolt
level. At tt the first three conversions of the same input gave 80, 80 and 78, and forced
overrides one code apart moved the bisected offset by -0.6 mV at tt, +0.95 mV at ss_cold and
+4.5 mV at ff_hot, where every code is one step of 1.17 mV in the same direction on the trim DAC's
own bench (signoff sim runs of adc and override at each corner). The likely cause is ngspice's
default reltol of 1e-3, which lets a floating top plate or a held aux gate sit up to about 0.9 mV
from its converged value at each time point, as much as the quantities being measured; the ladder
bench runs at reltol 1e-5 for this reason. This has not been shown yet: no converter run at a
tighter tolerance was made, because the default already costs 2 to 3 minutes of one core per
simulated microsecond. The residual offset, the override shift and the first-code rows stay open
until the benches are both accurate and fast enough.

The cause was the integration of the latch, not reltol: with the setting described under the
integration setting below, the first three codes of one level agree and the overrides move the
offset by 0.98 and 1.02 steps at every corner (CI run of commit 76f68a5).

Trim DAC taps read in power-down
--------------------------------

The trimdac bench read the tap of code 0 on the first clock edges after power-down was released,
while the synchroniser still held the string open, so tap 0 read 0 V and the gain check of offset
against aux difference came out at 1.104 at ss_cold. The tester now waits four clock edges first.
The bench still reads one code a cycle at the aux gates, partly in compare mode while the comparator
fires, and at ss_cold in the sign-off run the tap at code 62 did not rise; whether that is the
reading or the trim DAC is not yet known.

Pending rows that failed the run
--------------------------------

signoff fails a pending row under which nothing fails, and a stretch row never fails: a trial run
of a reduced configuration with the bias bench alone showed both. The stretch rows that wait for the
model and the flow script were listed under the specification's keys, so they would fail every
sign-off run; they now stand under keys without a colon, which are the project's own.

Trim DAC of 534 transistors
---------------------------

The first trim DAC was 534 of the converter's 1,128 transistors: two trees of transmission gates
with one radix-8 and one radix-4 level, and for their twelve one-hot select lines a NAND, a NOR and
two buffers each, with an AOI magnitude decoder in front. Every whole-converter run paid for them at
every time point. The trim DAC is now two binary 32:1 trees of single pfet_01v8_lvt switches (a
PMOS alone passes 0.9 V at every corner, 2.8 kohm at 8 um and ss_cold). One tree serves taps 1 to
32 and the other taps 33 to 64 in reverse order, so both take the same 5-bit index, k[4:0] inverted
while k[5] is high, and the decoder is one multiplexer and two inverters a bit. Between codes 31 and
32 the index stays at 31 and only the crossbar changes. The string uses one resistor unit
everywhere, so the step is still a ratio of the reference, and its fine taps see about a third of
the first string's resistance, which pays for the five switches in series. The new plan was reviewed
before it was built (doc/design_review.rst, rows 21 to 26). Two of the review's findings changed it:
with 1 um by 1 um units the mismatch of the two 38-unit sections moved the aux gates' mean by
1.3 mV rms, so the middle of the middle section is now tied to VCM and power-down opens both ends of
the string, and the units are 2 um by 3 um (1.23% rms) so that no single step goes over 1.25 mV.
It is 174 transistors. The ladder bench gives 1.176 to 1.177 mV steps, a 37.0 mV reach, 13.1 to
16.3 uA, settling to 0.056 step and a common-mode error of 0.30 mV (signoff sim of ladder at each
corner, schematic); the 0.30 mV is the half fine unit by which the two taps sit above the middle.

Tester level that passed through other words
--------------------------------------------

In compare mode the tester shifted its 18-bit level three bits at a time into the deck's register
at the start of the one track cycle, so the input passed through the register's intermediate words
(+185 mV, then -756 mV in one traced step) while the array tracked, and at ss_cold about 10 mV of
that was left on the top plates. The deck now holds two shadow registers that the tester fills with
the two levels that can follow the pending decision, one bit a clock, and a load strobe copies the
chosen one onto the input in one step. The tester reads the comparator 15 ns after the clock edge
that fired it, loads the next level then, and checks at the next data-ready that the sequencer
registered the same decision. A first version shifted every 0.25 ns and its words arrived shifted
by a group, and with 1 ns between edges the words were still wrong once the decks took 4 ns steps
(the first conversion of code 78's level read 546 in a converge run at tt). XSPICE events on nets that reach no analog part
are not kept in order when several fall into one analog step, so every line of the level interface
now also drives a bridge, which puts a time point on each of its edges, and the edges are a
nanosecond apart. tests/test_level_register.py runs the register with the sequencer and tester in
ngspice at the converter decks' 4 ns step and checks that the input moves only while the array holds
or CAL isolates it, never leaves the span between two loaded words, and holds no other word. It
fails on the register without the bridges.

Trim DAC taps read before they had settled
------------------------------------------

The trimdac bench read every tap one cycle after its code was set, and partly while the comparator
fired, and its steps alternated between short and long: 1.05 to 1.33 mV at ff_hot in a run with the
new trim DAC (signoff sim of trimdac, ff_hot, schematic), against 1.176 to 1.177 mV on the trim DAC
alone. One cycle leaves about 0.05 step of the differential settling, and the steps are the
differences of two such readings, which is all of the 1.25 mV limit's margin. Each code now has two
cycles on the aux gates before it is read, while the sequencer waits after a wake-up with the
override held, so the comparator never fires during the reading. Seven wake-ups of ten codes read
all 64. The first code after each wake-up gets four cycles, because the string reconnects to the
reference with it: with two, that code read 40 uV low at ss_cold and the step into it came out at
1.12 mV and the step out of it at 1.25 mV (signoff sim of trimdac, ss_cold, extracted core).

Co-simulation time running backwards
------------------------------------

With the tester acting between clock edges, some runs printed "time reversal ... in Icarus Shim
VPI" and signoff voided them (trim at ss_cold, mismatch sample 2). d_cosim pushes an output of
Icarus straight through when the analog step passed it by less than the model's delay, and
otherwise shortens the step to make room for it, and ngspice sometimes retried that step from a time
before the one Icarus had reached. The converter decks now take a 4 ns maximum step (the tran's
print step) and give d_cosim a delay of 4.5 ns, so every output is late by exactly 4.5 ns and no step
is ever shortened. The sequencer's outputs reach the analog blocks 4.5 ns after their clock edge
instead of 2 ns, which leaves the array 26 ns to settle in the low half of the clock.

First core layout against the two rule decks
--------------------------------------------

The first drawn core matched its schematic but failed DRC in four ways. Each ntap's own well stuck
out 0.05 to 0.1 um past its row's well, which left slivers under the 0.84 um well width. The gate
bars of the 0.15 um reset and mirror fingers were cut to the gate edges, narrower than the contacts
on them. The via3 under each capacitor strap was only half covered where the strap met its track.
Magic's full rules also hold every diffusion within 15 um of a tap of the other type (LU.2, LU.3),
which the KLayout deck does not check, and the tree rows and the comparator's NMOS row had taps only
at their ends. Row wells now reach past every tap's well, the bars reach 0.2 um past the outer
gates, each landing on met4 has its own pad, and the rows carry unconnected taps every 11 um and
between the comparator's NMOS devices.

Bias start-up that rang in the bench
------------------------------------

At the crossed corner sf_cold the bias bench gave a start-up of 1.22 us against the 1 us limit: the
tail current reached 4.2 uA 41 ns after release and then alternated between 4.28 and 4.11 uA at
every 2 ns time point until 3.2 us, about its final 4.19 uA. That alternation is trapezoidal
integration ringing, not the circuit. The bias bench now integrates with Gear, which gives 0.052 us
at sf_cold and 0.030 us at tt (signoff sim of bias, crossed and locked configurations, schematic),
against 0.057 us and 0.031 us from trapezoidal integration with reltol 1e-5 and the step held at
0.1 ns.

Integration setting of the converter benches
--------------------------------------------

The latch regenerates from microvolts that the truncation-error control cannot see, and a step
longer than its time constant rings it about balance (trapezoidal) or damps it (Gear with long
steps). The comparator bench with a 5 uV input and a 1 ps step gives that time constant as 225 ps at
tt, 280 ps at ss_cold and 130 ps at ff_hot (late regeneration, 1 mV to 100 mV). The benches hold the
step down for a window after every rising clock edge that fires the comparator, with a sine on its
own capacitor whose truncation error sets the step, and loosen the truncation tolerance to 7
everywhere else (benches/setting.inc). The reference (benches/reference.inc) has reltol ten times
tighter and the step near 12 ps through the same kind of window.

The check is the converge deck: a wake-up with its search, three conversions of the centre of code
78, then the offset at the searched code bisected to 0.05 mV. The first check used a 0.625 ns sine
(a step near 80 ps) over 12.5 ns, against the reference over 12 ns. The table below is from
``make convergence`` on the circuits of commit 79cf30d (schematic, with the estimated wire loads
that the drawn core has since lost), six runs side by side on 8 cores. Analysis seconds are
ngspice's transient analysis time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes, setting
     - Codes, reference
     - Searched code
     - Offset, setting (mV)
     - Offset, reference (mV)
     - Difference (mV)
     - Analysis s, setting
     - Analysis s, reference
     - Verdict
   * - tt
     - 77, 77, 77
     - 77, 77, 77
     - 31 and 31
     - -0.575
     - -0.575
     - 0.000
     - 495
     - 2488
     - agrees
   * - ss_cold
     - 77, 77, 77
     - 77, 77, 77
     - 31 and 31
     - -0.625
     - -0.625
     - 0.000
     - 496
     - 2566
     - agrees
   * - ff_hot
     - 77, 77, 77
     - 77, 77, 77
     - 31 and 31
     - -0.625
     - -0.625
     - 0.000
     - 511
     - 2277
     - agrees


The extracted core decides later: in a traced trim run at ss_cold it took 8.4 to 10.7 ns from its
clock edge to a 0.8 V latch difference, close to the end of a 12.5 ns window, and one of eight trim
runs there ended with the tester and the sequencer reading different decisions. The windows are now
16.25 ns for the benches and 16.5 ns for the reference, and the tester reads the decision 20 ns after
the edge. With those windows on the extracted core, a 1.25 ns sine (a step near 165 ps) gave the
same codes, searched codes and offsets as the 0.625 ns sine at every corner, with a quarter fewer
iterations (signoff sim of converge on benches/convergence/convergence.toml, extracted core), so the
benches use it:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Searched code and offset (mV), 0.625 ns sine over 15.625 ns
     - Searched code and offset (mV), 1.25 ns sine over 16.25 ns
     - Iterations, 0.625 ns and 1.25 ns
   * - tt
     - 77, 77, 77 with both
     - 30, -0.575
     - 30, -0.575
     - 93,363 and 69,610
   * - ss_cold
     - 77, 77, 77 with both
     - 30, -0.975
     - 30, -0.975
     - 93,081 and 69,213
   * - ff_hot
     - 77, 77, 77 with both
     - 29, -0.475
     - 29, -0.475
     - 92,562 and 70,005

The reference runs on the extracted core with a 15.5 ns window were started with these and stopped
before they finished, to leave the machine to CI. The reference's window is now 16.5 ns, so that it
covers the benches' own. The check was then run on the extracted core with the calibration half step
in the array (make convergence at commit 0dbd002, tools/convergence_table.py). The setting runs and
the reference runs shared the machine with other runs, which inflates their CPU seconds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes, setting
     - Codes, reference
     - Searched code, setting and reference
     - Offset, setting (mV)
     - Offset, reference (mV)
     - Analysis s, setting
     - Analysis s, reference
     - Verdict
   * - tt
     - 77, 77, 77
     - 78, 78, 78
     - 30 and 31
     - -0.575 at code 30
     - 0.575 at code 31
     - 669
     - 3878
     - differs
   * - ss_cold
     - 78, 78, 78
     - 78, 78, 78
     - 31 and 31
     - -0.025
     - -0.025
     - 651
     - 4097
     - agrees
   * - ff_hot
     - 77, 77, 77
     - 77, 77, 77
     - 29 and 29
     - -0.475
     - -0.525
     - 674
     - 3695
     - agrees

At ss_cold and ff_hot the setting gives the reference's codes, searched code and offset within
0.05 mV. At tt the two runs agree on the flip but not on the search. The setting's offset at code 30
and the reference's at code 31 are equal and opposite, so the flip lies midway between the two codes,
where the half-step trial of code 31 compares an input within the bisection's 0.1 mV of its
threshold. The setting kept code 30 and the reference code 31, and one trim step (0.75 LSB) of
difference in the comparator's offset then moved the first three codes from 78 to 77. The codes
therefore do not meet the check at tt, and the check stays open in signoff/pending.

Two variants of the setting were then run on the same deck at tt (signoff sim of converge at commit
5094130, with benches/setting.inc changed in a scratch copy; the two variants ran side by side, and
the benches' setting ran alone afterwards):

.. list-table::
   :header-rows: 1

   * - Setting at tt
     - Codes
     - Searched code and offset (mV)
     - CPU s
   * - the benches' setting (1.25 ns sine)
     - 77, 77, 77
     - 30, -0.575
     - 424
   * - 0.625 ns sine, otherwise the same
     - 78, 78, 78
     - 31, -0.625
     - 708
   * - the benches' setting with reltol 1e-4
     - 78, 78, 78
     - 31, -0.575
     - 1,050
   * - the reference
     - 78, 78, 78
     - 31, -0.575
     - 3,878 (loaded)

Both variants resolve the tie as the reference does, so the benches' setting is the one that is not
converged for a search decision this close to its threshold. Its bisected offsets stay within
0.05 mV everywhere, which is why the residual and override rows are not in doubt. The finer sine
costs two thirds more CPU and the tighter tolerance one and a half times more, in every converter
run, which at today's 40 minutes would take CI well past its 45, so the benches keep the 1.25 ns sine and the check stays open until a cheaper way
(for example the finer sine only while CAL is high) is measured.

Two cheaper ways were then run at tt on the same deck, side by side with the benches' setting and
six runs on 8 cores (signoff sim of converge at commit 2fa198b, with benches/setting.inc changed in
scratch copies). In the second and third rows the sine is multiplied by
exp(-((V(xp) - V(xn)) / 0.15 V)^2), where xp and xn are the latch's nodes, so it fades once the latch
has split by a few hundred millivolts and the fine step is paid only while the decision is still
open. At tt and ff_hot that ends 6 to 7 ns after the edge, well inside the 16.25 ns window.

.. list-table::
   :header-rows: 1

   * - Setting at tt
     - Codes
     - Searched code and offset (mV)
     - Analysis s
   * - the benches' setting (1.25 ns sine through the window)
     - 77, 77, 77
     - 30, -0.575
     - 563
   * - 0.625 ns sine while CAL is high, 1.25 ns otherwise
     - 78, 78, 78
     - 31, +0.675
     - 630
   * - 1.25 ns sine fading with the latch's split
     - 77, 77, 77
     - 30, -0.525
     - 448
   * - 0.625 ns sine fading with the latch's split
     - 78, 78, 78
     - 31, +0.625
     - 521

The fading 0.625 ns sine gives the reference's codes and searched code at tt for less CPU than the
benches' setting, because the step is long again as soon as the latch has decided. In the same batch
it gave 78, 78, 78 with code 31 and -0.025 mV at ss_cold (614 s), and 77, 77, 77 with code 29 and
-0.475 mV at ff_hot (455 s), which are the reference's codes and within 0.05 mV of its offsets at
commit 0dbd002. The benches now use it (commit 6c90372). The fade reads the latch's nodes by their
names in the extracted core (xcomparator_xp and xcomparator_xn). If the layout renamed them,
ngspice would make two new nodes that the decks' 1 Tohm shunts hold at zero, so the sine would not
fade and the runs would be slower but no coarser.

The whole check was then rerun with the fading sine (make convergence at commit 6c90372, six runs
side by side on 8 cores, tools/convergence_table.py). The setting gives the reference's codes and
searched code at every corner and its offsets within 0.05 mV, so the check on the extracted core
is met:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes, setting
     - Codes, reference
     - Searched code
     - Offset, setting (mV)
     - Offset, reference (mV)
     - Difference (mV)
     - Analysis s, setting
     - Analysis s, reference
     - Verdict
   * - tt
     - 78, 78, 78
     - 78, 78, 78
     - 31 and 31
     - 0.625
     - 0.575
     - 0.050
     - 535
     - 3060
     - agrees
   * - ss_cold
     - 78, 78, 78
     - 78, 78, 78
     - 31 and 31
     - -0.025
     - -0.025
     - 0.000
     - 598
     - 3250
     - agrees
   * - ff_hot
     - 77, 77, 77
     - 77, 77, 77
     - 29 and 29
     - -0.475
     - -0.525
     - 0.050
     - 472
     - 2949
     - agrees

Each lever on CPU was measured on the same converge deck at tt, one thread a run. Iterations are
ngspice's transient iterations and CPU seconds the process's own. The second row ran alone; the
others ran side by side with about ten runs on 8 cores, which slows each a little, so the first and
last rows, which ran together, give the trim DAC's gain per iteration.

.. list-table::
   :header-rows: 1

   * - Circuit and setting
     - Codes
     - Searched code and offset (mV)
     - Iterations
     - CPU s
   * - first trim DAC (534 transistors), the setting
     - 77, 77, 77
     - 31, -0.575
     - 84,460
     - 766
   * - trim DAC of 174 transistors, the setting
     - 77, 77, 77
     - 31, -0.575
     - 84,411
     - 504
   * - trapezoidal at ngspice's defaults
     - 80, 80, 80
     - 36, +3.1, with two decisions that the sequencer registered otherwise
     - 87,516
     - 539
   * - Gear at ngspice's defaults
     - 77, 77, 77
     - 31, -0.775, 0.2 mV from the reference
     - 113,651
     - 729
   * - the setting with a 1.25 ns sine (a step near 165 ps) over 12.5 ns
     - 77, 77, 77
     - 31, -0.575; at ff_hot -0.575 against the reference's -0.625
     - 64,796
     - 400
   * - the setting with d_cosim's delay at 2 ns
     - 77, 77, 77
     - 31, -0.575
     - 83,018
     - 516

These ran on the schematic with the first windows (12.5 ns). The trim DAC's cut took a third off
every iteration. The 0.625 ns setting costs about the same as trapezoidal integration at the
defaults, which is wrong by 3 LSB here, and two thirds of Gear, which is 0.2 mV off. The coarser
hold saved a fifth, but with the 12.5 ns window it missed the reference by one bisection step at
ff_hot; with the longer window on the extracted core it matched the finer hold at every corner, as
above. The d_cosim delay changes nothing in CPU; it is there to stop the time reversals. The sequences cut the
rest: the trim bench simulates 5.2 us instead of 11.1 us, because it measures only the searched
code's offset and takes the offset before trim from it with the nominal step, and the +0.7 V
conversion before the measured wake-up runs once a corner in the override bench instead of in all
24 trim runs. We did not cut the capdac slices' local logic (220 of the converter's transistors),
because the other levers brought CI within its budget without it.

CI time and the order of the runs
---------------------------------

The CI run of commit 76f68a5 took 44 min 41 s on 8 cores, against 104 minutes before, with
18,526 s of ngspice transient analysis time over the 58 bench runs, which would fill 8 cores for
39 minutes. The rest is the tail: signoff started the three adc runs (about 1,100 s each) and the
cycle run (873 s) after the 24 trim runs, so for the last ten minutes four cores were idle. We have
not yet looked for a way to have the longest runs start first.

Half-step trial in the offset search
------------------------------------

The six-step search keeps the last trial code on one side of the flip, so the residual lay anywhere
between zero and one step. In the CI run of commit 76f68a5 it reached 1.15 mV, and 3 of the 24 runs
missed the 1 mV stretch row (ff_hot sample 5 the worst). Each trial is now compared half a step away
from its code, so the search keeps the code nearest the flip and the residual lies within about half
a step of zero.

The half step comes from the capdac. Each side has one more cap_mim_m3_1 of 1.1 um by 1.1 um, 0.37 to
0.41 of a unit over the capacitor corners once the kit's edge bias is counted. Its bottom plate sits
at VCM except while CAL and the array's HOLD phase are both high, which happens only in the search's
decisions. Then the P one goes to VREFP and the N one to VREFN, which adds about 0.38 LSB (0.6 mV)
to the held sample, half the trim step. HOLD is made from the sampler's late track phase, so the
capacitors move only after the top-plate switch has opened and the whole step stays on the top
plates. The input is still shorted to VCM through the normal path, and the sequencer, its ports, the
trim DAC and the drawn core do not change. The capdac gains ten transistors and one port (CAL).

Two other ways were set aside. Moving one aux gate by one fine tap needs a borrow through the trees'
shared index, or a third leaf on every first-level node of both trees, and a way for the two gates to
meet on one tap at the first trial (code 32): 40 transistors or more, above the trim DAC's 180, and a
new core layout. Feeding the calibration gates from two fine-string taps would no longer short the
input to common mode, and the middle taps have about 12 kohm of source resistance, which leaves close
to 40% of the half step unsettled on the 4.6 pF array after the one track cycle of a search step.

A fresh reviewer, given the specification and this plan, found seven faults (rows 27 to 33 of the
design review). The planned decode was CAL AND COMP_EN, which in the reviewer's run of the real
sampler and capdac lost up to 41% of the step at ff_hot, because the capacitors moved before the
top-plate switch had opened; the decode from HOLD removes that race. The first size (1.07 um) left
out the kit's edge bias. The sampler bench now prints the half step (row half_step, 0.5 to 0.7 mV),
so a missing or reversed step fails a short bench, and the planted fault half_step_sides (the two
capacitors on the wrong top plates) must fail that row.

In signoff sim of the sampler bench on the circuit of commit 0dbd002 the half step is 0.575 mV at
ff_hot, 0.613 mV at tt and 0.647 mV at ss_cold. In signoff sim of the trim bench the eight samples
ended with residuals of 0.05 to 0.45 mV at tt (an uncommitted tree with the first size, 1.07 um), and
of 0.05 to 0.65 mV at ss_cold and ff_hot (the circuit of commit 0dbd002, 1.1 um), of both signs. The capdac's new devices change the order of the mismatch draws, so these
samples are not the ones of earlier runs (offsets before trim of -9.2 to +6.7 mV here). In the CI
run of commit 5fd381a the residual lay between 0.05 and 0.65 mV in all 24 runs (ss_cold sample 3 the
largest), so the 1 mV stretch row is met, with offsets before trim of -9.20 to +7.92 mV. At the
eleven crossed corners (make crossed at commit a39de76, doc/crossed_corners.rst) the half step lies
between 0.572 and 0.647 mV, and the comparator on the extracted core decides within 6.5 to 8.1 ns.

Comparator bench on the extracted core
--------------------------------------

The comparator bench ran the schematic comparator, while in traced trim runs the extracted core took
8.4 to 10.7 ns from its clock edge to a 0.8 V latch difference at ss_cold. The bench now runs the
drawn core's extracted netlist with the trim DAC at code 32 and the array's capacitance at its
inputs. Its first version set the input 0.5 LSB either side of code 32's tap difference, and at
ff_hot it found no decision at all: the extracted core's flip point lay more than 0.7 mV from the tap
difference there. The bench now bisects the flip point first (eight runs of two cycles, to 0.03 mV)
and then times three decisions 0.5 LSB either side of it. The flip point lies 0.33 to 1.95 mV above
code 32's tap difference of 0.59 mV (0.92 mV at ss_cold, 1.07 mV at tt, 2.54 mV at ff_hot), and the
slowest decision takes 8.97 ns at ss_cold, 7.00 ns at tt and 6.07 ns at ff_hot (signoff sim of
comparator at the three corners with the deck of commit 0105fe1, extracted core; the CI run of
5fd381a gave the same figures). The bench costs about 400 CPU seconds a corner against 160 for the
schematic one; it no longer prints the kickback and idle figures, which no row read. A first run of the
extracted bench also printed no kickback figure, because a vector made in the operating-point plot
is not visible once a transient has run; values carried across analyses are now string variables.

The CI run of commit 5fd381a, with the half step and the comparator bench on the extracted core,
took 40 min 46 s on 8 cores with 17,559 s of transient analysis time over the same 58 runs. The
comparator bench grew from 462 to 1,015 s over its three runs, but signoff starts it after the
converter's runs, so it fills cores that the adc and cycle runs leave idle at the end. The other
benches took a little less than in the run of 76f68a5, so part of the difference is the load of the
machine rather than the change.

Model bench
-----------

The model bench (README, Model bench) takes offset_k from the extracted core alone, as the core
bench does, because reading every tap inside the whole converter, as the trimdac bench does, costs
about 850 CPU seconds a corner. The core bench holds the step at 50 ps through every run and takes
about 250 s a corner for the flip points at codes 0 and 63. The model bench holds the step near
50 ps for 15.6 ns after each rising clock edge with a sine on its own capacitor, as
benches/setting.inc does for the converter, and caps it elsewhere. A cap of 1 ns put the flip point
at code 0 0.47 mV low at ff_hot, and a second window after the falling clock edge moved both flip
points further from the 50 ps figures, so the bench caps the step at 0.25 ns. The flip points at
codes 0 and 63 (mV), with nine runs in 6 mV either side of each tap, so one step of the bisection is
0.094 mV:

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ss_cold
     - ff_hot
     - Analysis s at ff_hot
   * - 50 ps throughout (benches/core.sp)
     - -35.801, 37.208
     - -35.589, 36.527
     - -34.298, 38.704
     - 242
   * - 50 ps windows, 1 ns elsewhere
     - -35.708, 37.301
     - -35.495, 36.527
     - -34.767, 38.704
     - 26
   * - 50 ps windows and one after the falling edge, 1 ns elsewhere
     -
     -
     - -34.954, 38.423
     - 33
   * - 50 ps windows, 0.25 ns elsewhere
     - -35.708, 37.301
     - -35.589, 36.527
     - -34.204, 38.798
     - 58

Every run in the table was made on the netlist that signoff sim of the model bench gave at that
corner, with the decks of commits a497574 to 59a8fc4 run one at a time from a scratch script. The
bench itself now bisects codes 0, 31 and 63 in 4 mV either side of the tap with eight runs each
(0.125 mV), and scales the taps piecewise between them, because the flip point at code 31 lies
below the line through the end points, by 0.07 mV at tt, 0.02 mV at ss_cold and 0.20 mV at ff_hot.

The transistor sweep holds the trim code by override rather than searching it. With its search the
wake-up chose the code whose offset_k lies nearest zero at ss_cold (31), but one code below it at tt
(30 against 31, where the tighter reference of the convergence check chose 31) and at ff_hot (29
against 30). The model,
given offset_k from the core alone, searches the code nearest zero, so a searched sweep would differ
from it by a whole trim step (0.75 LSB) before any other error. Held codes put the model and the
transistors on the same code, and a trial of model/sar_analog_model.sv and model/model_run.sv from
the main tree at commit 0a2e19c (compiled outside the project, three seeds) on the parameter files
of the runs below searched codes 31, 31 and 30 and read the transistors' codes within 1 LSB at every
corner (0 at ss_cold). The hold also saves about a quarter of the sweep's CPU, because the search's
36 cycles (2.25 us) fire the comparator on five of every six:

.. list-table::
   :header-rows: 1

   * - Corner
     - Held: code, codes, CPU s
     - Searched: code, codes, CPU s
   * - tt
     - 31, 78 173 330 430 570 705 844 955, 508
     - 30, 77 172 329 430 570 704 843 954, 668
   * - ss_cold
     - 31, 78 173 330 430 570 704 843 954, 492
     - 31, 78 173 330 430 570 704 843 954, 646
   * - ff_hot
     - 30, 78 173 330 430 571 705 844 955, 535
     - 29, 77 172 329 430 570 704 843 954, 704

The held runs are those of the CPU table in the README (commit a549a23). All of these sweeps used
the earlier setting, a 1.25 ns hold at every corner, which the reference did not confirm at tt, so
the searched code 30 at tt is that setting's and not the circuit's (the confirmed setting searches
31 there, make convergence at 6c90372). The searched runs ran the
same sweep deck from a scratch script, at tt and ff_hot beside six other simulations, which inflated
their CPU (the held sweep at tt took 556 s in such a run against 508 s here), and at ss_cold beside
the held run alone.

CI time with the fading hold
----------------------------

The CI run of commit 9bbecc6 (the fading hold at every corner, with the logic and flow benches)
took 47 min 39 s on 8 cores, over the 45-minute budget, with 19,633 s of transient analysis time
against 17,559 s in the run of 5fd381a. Part of the difference is load rather than work: the
comparator bench, whose deck had not changed, took 424 s at tt in that run and 312 s in a signoff sim
alone. The rest came from ss_cold and from the order of the runs. The adc runs start only after the
24 trim runs and the override runs, at 25 minutes, and the one at ss_cold (1,244 s) ended the spec
check, with six cores idle for its last four minutes.

At ss_cold the fading hold costs more than the old hold, because the latch decides last there and
the fine step lasts until it has. On the converge deck at ss_cold, side by side, the 1.25 ns sine
through the whole window took 509 s and the fading 0.625 ns sine 590 s, with the same codes, searched
code (31) and offset (-0.025 mV), which are the reference's at that corner in make convergence at
commit 6c90372 and at commit 0dbd002 (signoff sim of converge at ss_cold with the settings of commits
2fa198b and 7937be9). The benches now use the 1.25 ns sine below 0 C and the fading sine above,
chosen in the hold's source from the circuit temperature, so each corner runs a form that the
reference has confirmed there: the fading sine at tt and ff_hot (make convergence at 6c90372) and the
1.25 ns sine at ss_cold.
The converge deck with the combined setting (signoff sim of converge at ss_cold and tt side by side,
with the benches/setting.inc of commit f553477 in a scratch copy) gave 78, 78, 78 with code 31 and
-0.025 mV at ss_cold in 547 s, and 78, 78, 78 with code 31 and +0.625 mV at tt in 524 s, the same as
the two forms alone.

The CI run of commit 70723c4, with this setting, took 40 min 38 s on 8 cores with 17,210 s of
transient analysis time over 58 ngspice runs, beside the logic and flow benches. Every row met
before is met again. The adc runs started 23.5 minutes after the first bench run, and the one at
ss_cold took 930 s.

Model offsets taken with a bench clock
--------------------------------------

The model read the top three sweep levels one code above the transistors at tt and ff_hot. Its
offsets came from the core deck, which drove the comparator's clock from a 150 ps bench edge, while
in sar_analog the clock passes the NOR and NAND gate of COMP_EN and an inverter of 2 and 4 um. The
extracted core's offset depends on that edge. In scratch runs of the model bench's core deck at tt
(the netlist of signoff sim of bench model at commit 4766693, code 31 bisected to 0.016 mV), the flip
point was 0.12 mV with the bench edge and 0.61 mV through a copy of sar_analog's gate, against
0.59 mV in sar_analog with the same trim code and 0.65 mV (at the input) in the override bench at
tt. A 200 pF bias decoupling or an ideal supply moved it by less than 0.05 mV. sar_analog's clock gate
is now its own subcircuit (sar_analog_clock), and the model's core deck drives the core through it.

Model weights without the reference load
----------------------------------------

The array deck held the sampler and capdac with 30 fF of linear load for the comparator. In
sar_analog the trim DAC's string takes about 15 uA through the 10 ohm reference pins, which narrows
the reference span by some 0.3 mV, and the comparator's input gates are a load that changes with
voltage. A bit pair moved alone from a sample of 0 V swings the top plates by up to 0.2 V, so its
weight carries that load's average, while a conversion decides each code's edge with the top plates
back near VCM. The model's array deck (benches/model_array.sp) now runs sar_analog with the comparator
idle and the trim DAC at code 32, samples each pair's nominal weight and then moves the pair, and
reads the residue near balance. The attenuation comes from a 20 mV sample. At tt weight8 fell from
255.99 to 255.89 LSB. A scratch run of sar_analog with hand-made logic, which applied the bit pattern
of code 954 to its sweep level, then left 9 uV at the last decision against the model, where the
old weights left 89 uV. The array bench keeps the one-bit deck (benches/array.sp), because the code
widths do not need this accuracy and the deck costs a fifth of the time.

The sweep levels on a noisy model
---------------------------------

The model converted the eight sweep levels with its comparator noise (about 0.25 mV rms), while the
transistors make no noise in a transient, so a level within about 0.2 LSB of a code edge could read
either code. The levels now run on a copy of the corner's parameters with every noise source at zero,
and the sine and the calibration keep the noise.

Comparator thresholds in back-to-back firings
---------------------------------------------

With the three repairs above, signoff sim of bench model gave a largest code error of 1, 0 and 1
LSB at tt, ss_cold and ff_hot (one level one code low at tt, two one code high at ff_hot). The code
edges of whole conversions at tt with trim code 31 held (a scratch tester scenario at commit
4766693, 4 units of 6.25 uV) lay at -104, 154, 48102, 82816 and 110538 units for codes 512, 513, 705,
844 and 955. The noiseless model with the new parameters puts them at -98, 150, 48131, 82867 and
110609, so the transistors' gain is about 0.06% higher. sar_analog with hand-made logic gave the same
edges (151 and 110537), and the top-plate residue at the tenth firing matched the model within 9 uV,
but the comparator's threshold there was 1.046 mV after the decisions of code 954 and 0.572 mV after
those of code 512, against 0.59 mV for a firing that follows a track cycle. A firing straight after
a strong decision moved the next one's flip point by about 0.3 mV toward repeating it (flip points of
-0.254 and -0.895 mV against -0.607 mV), while in compare mode, with a track cycle between, a strong
previous decision moved it by 4 uV. A 200 pF load on VBN and on the tail mirrors' gate moved both
edges by about 40 units and left their difference, so the tail bias is not the path. The model holds
one offset for every firing and does not carry this. Whether part of it comes from the integration
setting, which the tighter reference confirmed on codes and first-firing offsets only, has not been
checked. model_match stays within its limit of 1 LSB, and the exact match is on signoff/pending.

Icarus crash in the edge search
-------------------------------

The model's run module first returned each conversion's code through an output argument of an
automatic task into a dynamic array, and vvp stopped with a segmentation fault before the first time
step. The search now keeps a module-level array and reads dout where it is needed. Icarus 13 also
refuses an unpacked array as a localparam, so the counts of firings of the compare-mode readings are
a module-level array.

Capacitor mismatch in the kit's two models
------------------------------------------

Each bit's capacitor is one cap_mim_m3_1 instance of m units, which draws one mismatch value. The kit
holds two models of it. SkyWater's own model file reads the multiplier as mf and gives a relative
sigma of 2.8% over the square root of the area in um2 (1.51% for the 1.85 um unit). The combined
models, which signoff's header includes, read it as mult and give 0.47%. A scratch signoff sim of one
unit and of 256 units at tt, 20 mismatch samples each, gave a unit sigma of 0.24%, 0.012% for
m=256 mult=256 and 0.20% for m=256 mult=1, so with mult the capdac already drew the sigma of its
units together in every simulated run. The capdac now gives both mult and mf, so either model draws
it right, and the model's ramp over many dies draws with SkyWater's larger coefficient.

Override bench input moved while tracking
-----------------------------------------

The first version of the override bench's mid-scale edges loaded the first level right after compare
mode was turned off, which fell in the track cycle of the last compare decision. The tester's own
check (tests/test_sequencer.py) reported the input moving while the array tracked. The level is now
shifted in beforehand and chosen in that decision's cycle, as the bisection of compare mode does.

Clock gating of the sequencer
-----------------------------

With the clock gate in place and the flow's stock clock-tree settings, the tree tool balanced the
latency by putting eleven clkbuf_16 ahead of the free-running loads and clkbuf_16 on every branch,
which drew 54.7 uW asleep. The tree now uses clkbuf_2 to clkbuf_8 without latency balancing or
dummy loads. OpenSTA's read_vcd matches the cells' pins, not the nets between them, so a VCD of the
top-level nets annotated only the 59 port pins and OpenSTA filled in the other 1,649 itself; the
sleep testbench now dumps one level into the cells, and the flow bench fails on any pin without an
activity from the VCD. For the awake figure OpenSTA scaled the gated clock by the duty that it
estimated for the gate's enable (81 against 99 uW), so the enable is held at 1 there.

A single synchroniser cleared by pd or rst_n got no event in simulation when pd started high and
rst_n was then pulsed, and the gated registers kept unknown outputs. The reset synchroniser stays,
behind the gate, which opens until it has released. With the gate on clk itself, its latch open in
the low half, a rst_n pulse inside a high half was missed and the release came a cycle late, so the
gate takes the inverted clock, whose latch is open up to the falling edge. With four free-clock
flip-flops and clkbuf_4, the sleep power was 6.7 uW, so the power-down synchroniser became a
reset-type falling-edge flop that needs no clock inverter, and the reset synchroniser moved behind
the gate. clkbuf_1 would save more but gave 1 ns clock slews and 0.69 ns of setup slack.

Trim steps read before the fine string had settled
--------------------------------------------------

The trimdac bench's spread of 1.156 to 1.215 mV across codes at ss_cold was not in the trim DAC: the
ladder bench gave 1.17594 to 1.17599 mV and the extracted core's DC sweep 1.17594 mV at every code.
Its largest step was 47 to 48 and its smallest 48 to 49, and tap 48 was still moving by 27 uV in its
last 16 ns before it was read. At a code that flips every index bit the select lines rise over about
5 ns with their complements lagging, which kicked the whole fine string by +97 mV and then -23 mV,
and the string's slowest mode (its 50 kohm against about 4 pF of tree load) relaxed it with a time
constant of 23 ns. Each fine position is now two units in parallel and the fine string's middle is
tied to VCM, which halves the string's resistance and quarters its slowest mode; every step moves one
tap in each half, so the tie leaves the steps alone. The same 47 to 48 step now settles to 0.2 uV in
125 ns (trimdac bench at ss_cold, commit 757cbc8). The outer sections went from 38 to 36 units to keep
the step at 1.173 mV.

Trim step window on mismatch
----------------------------

Unit mismatch and the spread of the gain that the two tail mirrors set (an aux mirror 2% wider raises
the gain by 1.8%) both move the largest step. With the step set 1.3% higher and one outer section a
unit shorter (commit 757cbc8), the trimdac bench at ff_hot read 1.2545 mV in one of seven mismatch
samples. Equal sections of 36 units brought that to 1.232 mV at most over eight samples. Each tail
mirror is now nine instances, so each finger draws its own mismatch in a schematic run as it does in
the extracted netlist.

Comparator offset from the mirrors' placement
---------------------------------------------

With the interleaved tail mirrors at the right end of the comparator's NMOS row, the bias line
coupled 5.5 fF into dn and gave a -14 mV offset without mismatch, which failed the comparator
bench's 4 mV check. The mirrors sit at the left end. That moves the latch about 23 um from the pairs
and lengthens the decision at ss_cold from 8.97 to 9.27 ns.

Core bench and tester on mismatch samples
-----------------------------------------

The core bench searched each flip point 6 mV either side of its tap, and the tester guessed the
step at 189 units and searched code 31 over 2048 units. Neither held the comparator's own offset
on a mismatch sample. The core bench now searches code 0 over 16 mV either side, and the tester
guesses 191 units and searches code 31 over 4096.

Top-plate coupling of the drawn array
-------------------------------------

The first drawn array tied the outer dummy row to the top plate, so its met3 faced the last row's
plates, which hold bits 8 and 7 with twice bit 7's share, and the bottom-plate tracks ran unshielded
beside the next column's capacitors, with a length per unit that grows as the bit gets smaller. The
top plate coupled 0.46 to 0.54 fF per unit depending on the bit, which gave a DNL of 0.30 LSB at code
512 without mismatch. The ring now sits on VSS, the top plates join through via4 and a met5 spine,
and every channel has a VSS shield, so the coupling is 0.43 to 0.46 fF for every bit and the DNL 0.072
LSB. A via4 on a unit's via3 left that top plate isolated in Magic's extraction, and a via4 beside
the via3 inside the capm broke Magic's MIM contact rule, so the via4 sits on the strap past the last
row. A first route shield floated, with 30 fF to TOPP, until met4 bridges tied it to the ring.

Bias bench probes on an extracted netlist
-----------------------------------------

The bias bench read gm and the start-up and detector currents as @m.x1.xm1 and the like, and Magic
numbers the devices of an extracted netlist anew, so the bench, and the model bench that runs the
same deck, could not simulate the drawn bias. The bench reads these values from copies of M1, M2,
XMst and XMsen driven at the bias's node voltages, which gave exactly the direct probes' figures on
the schematic, and tools/post_bias.py fails a run whose copies differ from the schematic. A series
ammeter on the kick device read 1.2 pA that its drain current does not carry, so the copies' own
drain current is used.

Wiring on the bias start-up detector
------------------------------------

The first drawn bias started up in 0.104 us at tt and 0.173 us at ss_cold, against 0.032 and
0.067 us for the schematic. The detector's 20 um long pull-up drives SENSE slowly, and the layout
added about 5.6 fF of wiring to it. XMsen now has its SENSE end first, over the first SENSE pin of
the NMOS row, which cut the wiring to about 3.5 fF and the start-up to 0.072 us at tt and 0.121 us at
ss_cold, well within its 1 us.

Drawing the sampler and bias
----------------------------

The first sampler layout had four nwell.1 errors in both decks: each ntap drew its own well 0.3 um
below its diffusion while the well over its PMOS pair started 0.2 um below the row, which left a
strip 0.1 um tall. The pair's well now starts 0.3 um below the row. Its first placement also put
INON's output stub within 0.14 um of the ISO gate stub, which the script's own check refused; the
logic row now slides in 0.05 um steps until every stub clears. In the first bias layout two VBN pins
landed 0.02 um apart on one track and their via2 cuts merged into one 0.22 um long, which broke
KLayout's via2.1a_b; the PMOS row is moved until no two pins of one net come closer than 0.42 um
without coinciding.

Cost of the extracted array
---------------------------

Before the drawn array went into every bench, one adc run at tt was made with it and one with the
schematic, side by side on one core each (signoff sim of bench adc at commit b581c97, the schematic
run on a copy of the configuration without the capdac's layout key). Both gave the same codes,
wake-up, sweep INL (0.459 LSB) and edge errors; the active current rose from 59.2 to 64.3 uA with
the drawn array's wiring. The transient analysis took 565 s against 354 s, 1.59 times as long. The
extracted netlist holds 1,226 capacitors (200 of them shorted dummies), 432 transistors, one a finger,
and 2,139 wiring capacitors of 4.48 pF in all; a floor of 1 fF would keep 425 of them and 92.5% of the
capacitance. If every whole-converter bench grew by the same ratio, a whole run would take about
9,000 CPU s more, which the 45-minute budget on 8 cores holds, so the netlist is used as Magic
extracts it. The CI run's bench table gives the cost that was met.

Model bench windows after the trim DAC changed
----------------------------------------------

A whole run of the converter's configuration at commit c3c60bf with the sampler, capdac and bias as
schematics stopped the model bench at ff_hot: the core deck bisected each flip point 4 mV either side
of its tap, and with the new string and the clock gate's offset the flip point at code 0 lay outside
that window. Code 0 is now bisected 16 mV either side of its tap, as in the core bench, and codes 31
and 63 4 mV either side of code 0's flip point moved by the taps' difference. ngspice takes a repeat
loop's count when it builds the control block, before any variable is set, so the loop counts its runs
in a string variable under a while.

Floating bus in the model's array deck
--------------------------------------

With the drawn sampler and array, the model's array deck took more than 18 minutes of CPU at tt and
ff_hot, against 70 s at ss_cold. In hold the bus floats between two off gates, and it rang by 51 uV
with the step held near 4 ps from 35 ns after TRACK fell. The converter decks give every node a shunt of
1 Tohm (converter.inc) for the same reason, and the array deck now does too: 57 s at tt.

Bias start-up with the comparator's filter as its load
------------------------------------------------------

The bias bench loaded VBN with one tail copy and 20 fF, and read start-up times of 0.03 to 0.07 us.
In sar_analog the comparator's bias filter (XRbias, about 45 kohm, into XCbias and the 18 mirror
gates, about 1.5 pF in all) hangs on VBN, and VBN was the gate of M1 and M2, inside the constant-gm
loop. After release the start-up kick lifted VBN only part of the way before the detector let go,
and from there the loop, with little gain far from its operating point, charged the filter alone.
With the bias bench loading the extracted bias with the extracted core as sar_analog wires it (PD
through sar_analog's buffer, trim code 32, clock idle), the bias current settled within 2% in:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias current, loop on VBN
     - Comparator tails, loop on VBN
     - Bias current, mirrored output
     - Comparator tails, mirrored output
   * - tt
     - 1.11 us
     - 1.22 us
     - 0.43 us
     - 0.59 us
   * - ss_cold
     - 1.74 us
     - 1.86 us
     - 0.59 us
     - 0.78 us
   * - ff_hot
     - 0.83 us
     - 0.92 us
     - 0.33 us
     - 0.47 us

Each figure is from signoff sim of the loaded bias bench on the extracted bias and core, the first
two columns on the bias of commit 94a0cd0 and the last two on that of commit 002d9d0, which the CI
run of commit 5d1fe91 gave again. At ss_cold the comparator's tails ran at 86% of their current 1.5 us after release, as the
search took its first decisions. The loop's own node is now VBLOOP, and VBN is a diode of its own
(two copies of M1) fed by two copies of M4, so the loop starts unloaded and the output branch
charges the filter with twice the bias current. Four copies of each gained under 0.1 us at ss_cold
(0.41 against 0.50 us for the bias current, signoff sim of bench bias with --schematic on the
working tree before commit 002d9d0), because the filter's own time constant then sets the
tails' start, so two were kept. The output branch adds about 11 uA at tt. The filter is unchanged,
and the tails' kick now reaches VBN's diode, not the loop. The model's t_bias is now the tails'
start-up (comparator_bias_startup), not that of the unloaded bias.


Convergence with every block drawn and the new bias
---------------------------------------------------

The integration setting of the whole-converter benches had been checked against the reference with
only the core extracted. ``make convergence`` on the tree of commit a3806b3, with the extracted sampler,
array, core and the bias of commit 002d9d0 (comments alone differed from that commit), gave the same
codes and searched code as the reference at every corner, with offsets within 0.05 mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes, setting
     - Codes, reference
     - Searched code
     - Offset, setting (mV)
     - Offset, reference (mV)
     - Difference (mV)
     - Analysis s, setting
     - Analysis s, reference
     - Verdict
   * - tt
     - 77, 77, 77
     - 77, 77, 77
     - 29 and 29
     - -0.275
     - -0.325
     - 0.050
     - 244
     - 1683
     - agrees
   * - ss_cold
     - 78, 78, 78
     - 78, 78, 78
     - 30 and 30
     - -0.025
     - -0.025
     - 0.000
     - 284
     - 1711
     - agrees
   * - ff_hot
     - 77, 77, 77
     - 77, 77, 77
     - 28 and 28
     - 0.325
     - 0.275
     - 0.050
     - 198
     - 1562
     - agrees
