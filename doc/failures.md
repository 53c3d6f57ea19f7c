# Design failures

Each entry is a failure met while designing, with its cause and the fix. The early entries come
from ngspice runs of the schematic, before the array was drawn.

## Bias line slow to settle after the supply ramp

A plain cascoded diode of 25 units on the vbn line, which carries about 45 pF of unit gates,
settled to 0.1 percent in about 20 us. The line's time constant is its capacitance over the diode's
gm at 1 uA. The replica's drain is now held at vcas by an amplifier that drives the line, and a
start-up booster slews the line while the replica is starved (startup bench, 5.2 us at tt).

## Bias regulator stuck or slow at the corners

A first booster, a follower from the replica's drain onto vbn, leaked about 100 nA at ff and 70 C,
which the regulator had to sink as 9 to 12 mV of input offset. A version with a diode in series
stopped too early at ss and left the line to the regulator's small tail current, 29 us. A damping
capacitor on the replica node stored the start-up overshoot and took 15 us to discharge. The booster
is now a pmos switched by a weak inverter on the replica's drain, which turns it off cleanly once
the replica takes its current (4.5 to 5.8 us over tt, ss and ff in a scratch run with 45 pF on the
line).

## Calibration ran with a doubled clock

The first top run calibrated in 24 cycles and left 2.5 LSB of DNL. The adc_bridge had separate low
and high thresholds, and a clock sample between them reached Icarus as unknown, which it counted as
a second rising edge. The bridge now has one threshold.

## First trials decided on an unsettled preamplifier

With the auto-zero switch closed only in phase A, the first top run with transistors kept trim
codes that left 2.1 LSB of major-carry DNL at tt. The reference side of the preamplifier had not
converged from power-up when cell 5's first trial was decided, so the early decisions followed the
settling instead of the cells. The auto-zero switch now also closes through the bias settling
cycles, and the same run ends at 0.1 LSB.

## Mismatch runs of the top deck stopped early

Four of the first six mismatch samples at tt stopped with a time step too small, at 12.5 to 88.5 us
and at a clock edge, on the bench's reference diode or the clock input. The nominal run and two
samples finished. The spice options now add rshunt=1e12, a 1 pA/V path from every node to ground,
with which the fourth sample ran through its failing edge. Over the 3 us a decision holds, this
leakage moves the 1 pF held node by under 2 uV.

The next whole run still lost 5 of 21 top runs, four of them at ss, each at or within 1 ns of a
clock edge of the bench's source. Every one ended with the step at an eighth of ngspice's smallest
step, so the Newton iterations failed at every step size down to about 1e-19 s. The node named in
the message is the first one of the deck that no source drives, so it does not point at the cause.
Trapezoidal integration in place of Gear, the XSPICE truncation tolerance cut to 1, or a longer
logic delay each moved the failures to other edges and samples. With abstol at 10 pA and vntol at
10 uV, all four ss decks that had failed ran through their failing edges, and a whole run with
these options finished all 21 top runs. These tolerances stay far below what the measurements
resolve, a unit being 40 nA and 0.1 LSB 137 uV.

The same whole run lost two short runs instead, the step deck at ff at 13.6011 us while the code
inputs fall, and the comparator bench's fourth sample at tt at 19.0017 us. The step deck at ff
stopped there with the iteration limit raised from 10 to 100, with tighter pivoting and with the
KLU solver. It ran through with Gear integration, with the default tolerances, without rshunt,
with ideal resistors in place of the bench's source resistors, or with those resistors 0.1 to 0.8
percent longer (8 of 8 runs under each integration method). After the cascode change below, the
whole run with the same options finished the step deck at every corner but lost three of the 21
top runs, tt samples 1 and 2 and ss sample 1, and again the comparator bench's fourth sample.
The cause is not found. Two facts may bear on it. The kit's lv MOS models carry a gate resistance
of RINT over the gate area, so every gate has an internal node with an estimated time constant of
0.01 to 0.2 ps. In the ngspice OSDI source that was read, devices evaluate at the last iterate, so
a retry after a failed step starts from the failed iterate rather than from a prediction. A
stopped run gives no figure, so its row stays unmet in signoff/pending with the figures of the
runs that finished.

## Bias regulator slow at ff and 70 C

The startup bench settled in 9.2 us at ff against 5.2 us at tt. The line reached its value within
0.5 percent in 1.5 us, then crept for several microseconds while the regulator worked off a few
millivolts across the damping resistor with the small gm of its 1 uA tail. Doubling the tail to
2 uA brings ff to 6.6 us and tt to 3.3 us. Doubling the damping resistor instead, or as well,
left ss settling only after 26 us, so it stays at 400 kOhm.

## Raw carry DNL read through the comparator's switch-on

A whole run of `signoff run` with trapezoidal integration reported a raw DNL of 1.45 LSB at the 127
to 128 carry at tt, while an operating-point run of lc_bias and lc_array alone, with SUM and DUMP
held at 0.5 V, gave 0.5 LSB. Reset was released 0.2 us into the cycle that applies code 128, and the
comparator's bias switches on at the next clock edge. That step moves vbn, and ROW jumped by 3.7 mV
in the middle of the window that reads code 128. The stimulus now applies a spare code, 5, in the
cycle of the release, so no level that a carry uses is read after it.

## Top cell heavier than its unit count

In the same operating-point run at tt, cell 7 carried 129.0 units against 128.1 by count and cell 6
64.4 against 64.1, a carry DNL of 0.5 LSB before trim, which used a third of the trim range. The
cascodes scaled their width with weight as single fingers of 1 to 16 um. The kit's threshold changes
with finger width, so the tail node of cell 7 sat 40 mV above that of cell 3, and the unit stacks,
with under 0.2 V across them, pass current that grows with that voltage. The cascodes of cells 3 to
7 are now made of 1 um fingers. Cell 7 then carries 127.95 units at tt, and the carry DNL at DC is
-0.1 LSB at tt and ss.
## Runs stopped where a pulse source lost its place in the period

The stops at clock edges above, and those traced later at 41.5, 52.0006, 58.5, 61.5, 67.5 and
77.503 us, share one trigger. ngspice finds a pulse source's place in its period with floor() of
(t - td) / period. At some edges the quotient lands just below a whole number, the source takes
the start of the ramp for the end of the previous period, and it posts no breakpoint at the end of
the ramp. The first step after the ramp's start is then a tenth of the 20 ns tmax, so one 2 ns step
spans the whole ramp, and the clock buffer and the driver latches diverge in the kit's MOS models,
which limit no voltage between Newton iterations. ngspice retries from the diverged iterate, so
every shorter step fails too. Typing out the deck's edge times and repeating that arithmetic in
Python flags 18 of the 94 rising edges, among them all five stops above that lie on rising edges,
and most falling edges, among them the one at 52.0 us.

Every clock, code, trial and phase source is now a PWL with its corners at absolute times,
written by benches/gen_stimulus.py, which posts each corner as its own breakpoint. In
`signoff sim` of the top deck at tt with two mismatch samples, samples 1 and 2, which had stopped at
41.5 and 58.5 us, finished, and the nominal run's figures were those of the earlier runs (major-carry
DNL after calibration 0.107 LSB, supply current 32.3 uA).

With the split OTA tails and the wider bias regulator, `signoff sim` of the top deck with six
mismatch samples a corner lost ss sample 2 at 99.0006 us, 0.6 ns into a falling clock edge, and
the default reltol of 1e-3 (tried for CI's cost) had lost tt samples 1 and 5 at 71.0006 and
12.0006 us in the same way. After the breakpoint at the start of a ramp, ngspice's first step is a
tenth of the ramp and doubles, so a step of 0.4 ns or more spans the drivers' latch flip. The top
deck now posts a breakpoint every 0.25 ns through the first 4 ns of every clock edge and of the
reset release, from the same generator. All 18 mismatch samples of the three corners then
finished, ss sample 2 among them with its trimmed DNL at 0.089 LSB.

## Comparator bench stopped in a latch decision

The comparator bench's fourth mismatch sample at tt still stopped at 19.0017 us with PWL sources.
A trace of the latch's evaluations showed steps of 0.2 and 0.4 ns up to 19.0017266 us, then one
0.1 ns step in which the StrongARM latch regenerated, its drain nodes went to 3e8 V and every retry
failed from that iterate. The bisection drives the comparator's input towards zero, so its last
trials leave the latch near its metastable point, and the flip comes suddenly and late in the
strobe's edge. A source on its own node now posts a breakpoint every 25 ps through each strobe's
decision window (the middle of the strobe's ramp and the 2 ns after it), which no step can cross.
All six samples then finished. Samples 1 to 3 and 5 gave the same first-trial offsets as before to
within 2 nV. The offsets after a saturating trial moved by up to 8 uV (eight bisection steps), in
samples 1, 3, 5 and 6. Those trials decide inputs of a few microvolts, below the solver's node
tolerance of 10 uV plus 1e-4 of the node voltage, so the row resolves about 10 uV. The worst sample
gives 0.015 mV against the row's 0.07 mV.

## Calibration kept cell 5 about 0.1 LSB light

The carry from code 31 to 32 came out of calibration at -0.107 LSB at tt without mismatch, and
near -0.1 LSB at ss and ff. A trace of the comparator through the search showed the first stage
drifting after the auto-zero switch opened, with ROW unchanged: +3.4 mV at cell 5's first trial,
about 0.1 LSB at the input, in the direction that clears the bit. Two causes added up. The
comparator's bias came on only at reset release, and its 4 pF sampling capacitors, charged from
the first stage and from a 0.5 uA reference diode, were still creeping when cell 5's first trial
was decided. And each trial's code reaches ROW at the falling clock edge, half a cycle before the
auto-zero switch opens, about three time constants of the auto-zero loop, which left 1 to 3 mV of
drift at the later trials of every cell. The comparator is now biased and auto-zeroes from reset
on, and every trial holds phase A for two cycles, so calibration takes 56 cycles. The drift at the
switch's opening fell to 0.3 mV or less. Without mismatch the trimmed carries of cells 5, 6 and 7
came to 0.079, -0.009 and 0.102 LSB at tt, 0.089, 0.026 and -0.034 LSB at ss, and 0.080, -0.025 and
0.069 LSB at ff (`signoff sim` of the top deck at each corner, schematic), where the rounding
search leaves at most half a 0.2 LSB trim step.

## Gate pins of the switch row under minimum area

The first DRC run of the drawn array failed on all 44 gate pins of the switch row. Their Metal1
pads of 0.068 um2 and Metal2 pads of 0.09 um2 were under the minimum areas of 0.09 and 0.144 um2,
and the 260 nm Metal1 pad gave Via1 no 50 nm end enclosure. The pads are now 0.26 by 0.40 um on
Metal1 and 0.30 by 0.50 um on Metal2, and DRC is clean.

## Noise estimate read from the wrong listing

The first noise bench gave 117 uV from Rf and 2.9 mV from the row resistor, and 0.51 LSB at
3 sigma for a decision. ngspice fills the integrated total of an OSDI device, such as the kit's
rppd, with that device's input-referred noise instead of its share at the output, and the post
script read those totals. In a deck of 1 kOhm on 2 pF the same entry reads 370 V, while the
resistor's sources add up to 45.4 uV, the kT/C of 2 pF. The bench also held the comparator unbiased
with its auto-zero switches open, cancelled every source between the two phases, although the units
that are on differ between them, and assumed one 4 pF kT/C and a 1 MHz pole. The post now adds up
each device's own sources from the spectra and checks that they sum to the output spectrum. The
bench runs two .noise analyses with the comparator biased, one on the stored input in phase A and
one on the latch input in phase B, with both phases' transfers measured by AC. The corrected
estimate is 0.59 LSB at tt (noise bench, schematic with the extracted array), and the row stays
unmet.

## CI over its time budget

The clean-clone run took 236 CPU-minutes, most of it in 21 top runs, and the extracted array, the
PWL breakpoints and the new benches add to it. `signoff sim` of the top deck at tt took 668 CPU
seconds. Device evaluation sets the cost, 86 percent of the analysis time in the first 28 us of the
deck at tt, where ngspice took 5,184 time points, rejected 1,063 of them and ran 19,294 Newton
iterations. Against that run, raising itl4 to 40 changed nothing, so the rejections come from the
truncation error, and the XSPICE truncation tolerance at 14 saved 3 percent of the iterations and
tmax 40 ns 7 percent. Three attempts on the whole deck are recorded. A tmax of 100 ns moved the raw
levels by 0.07 LSB, since a reading window then holds too few points. Gear integration saved 23
percent but stopped a run at 69.0006 us. The default reltol of 1e-3 saved 39 percent of the
iterations and moved no carry by more than 0.005 LSB, but tt mismatch samples 1 and 5 stopped at
71.0006 and 12.0006 us, inside clock edges, and the same two decks finished at 1e-4. The fractional
sources were also rebuilt as stacks of 0.6 to 1 um wide devices, 93 devices in place of 135, which
the drawn array took with DRC and LVS clean. That saves 2.5 percent of the top deck's devices, but
the narrow trims drift 9 percent against the unit at ss and open a 0.217 LSB gap between trim
codes, against 2.7 percent and 0.199 LSB with unit-wide stacks (array bench, extracted), so the
array keeps its stacks. The top deck stays at the configuration's options, and CI's cost stays over
its budget, as signoff/pending records.
At commit 6302210, with the breakpoints through every clock edge, `signoff sim` of the top deck at
tt without mismatch took 866 CPU seconds.

## OTA and bias regulator tails out of saturation at 1.08 V

The operating-point bench at 1.08 V showed the OTA's 2 uA tail 10 mV below its saturation voltage
at ss and 0 C, and the bias regulator's tail 2 mV above it. With the input at 0.5 V the pmos pair's
source sits near 0.93 V, and the tail lost another 35 mV across the degeneration resistors, which
carried the pair's current. A pair and tail four times wider left the pair only 27 mV above its
stacked diode loads, and 2 um cascodes in the loads as well cost the loops 12 to 16 degrees at tt
through the larger gates in the signal path. The OTA now has one 1 uA tail a side with the
degeneration between the sources, so no DC current crosses it, a pair twice as wide and 2 um
cascode diodes, which leaves 75 mV at ss. The regulator's pair and tail are four times wider, which
leaves 81 mV. A first split-tail version and the tia_loop bench with the former cells each stopped
once in an operating point at ss, and with the cells as now every operating point converged at every
corner run (`signoff sim` of operating_point, tia_loop, bias_loop, startup and step, schematic with
the extracted array). The wider regulator pair raised the noise estimate at tt from 0.59 to 0.64 LSB,
since its faster loop puts more of its pair's noise on vbn within the comparator's band.

## Trim search at DC stalled in gmin stepping

The first drift bench searched the trims by switching whole configurations of the analog core with
the TIA, the DUMP follower and the comparator, and an array-bench version ran one operating point
per configuration after `alter`. With the kit's PSP models each fresh operating point fell back to
gmin or source stepping, 11 to 50 s a point at tt, and a switch pair flipped within one point of a
DC sweep did the same, so a sample took over 10 CPU-minutes. The bench now holds SUM and DUMP at
0.5 V, drives every gate from a B source that is a function of a selector, and walks all
configurations in one nested DC sweep over the selector and temperature (70, 35 and 0 C), with
pairs switched make-before-break over 3 points and trim gates over 8. ngspice then solves one
operating point from scratch and the rest by continuation, 27 to 55 CPU-seconds a sample. The
search adds the sources' currents, which the drift_superposition row holds to the direct sum
within 0.002 LSB.

## Trim codes of cell 7 spread past codes 1 to 14

`make mismatch` (100 samples a corner, extracted array) gave cell 7's trim code a sigma of 2.26
codes at tt, 2.31 at ss and 2.26 at ff around means of 7.44, 6.59 and 7.89, and reached codes 0
and 14. The plan took cell 7's needed trim as 25 unit sigmas with the units at 1.5 percent. The
source currents of `signoff sim` of the drift bench at ss (100 samples, schematic array, commit
60db79f) show the units at 1.59 percent, and the calibration's cascade as the larger term. Cells 5
and 6 are trimmed first, so cell 7's target is about four times cells 0 to 4 and the calibration
unit, and it carries four times their error and the rounded trims of cells 5 and 6. In that run
cell 7's code had a sigma of 2.21 codes around a mean of 6.96, where 1.86 codes would fit codes 1
to 14 about the mean of 6.59 that `make mismatch` gives at ss.
The trim's four 0.2 LSB bits are the specification's, so its range cannot grow.

Units of 1.5 times the gate area at the same W/L, each a stack of four 1.22 by 8.25 um devices
with the fractional sources scaled to match, were tried in a copy of the same commit with the same
run. The unit sigma fell to 1.39 percent and cell 7's code sigma only to 2.10 codes around a mean
of 7.03, so 3 sigma still spans 0.73 to 13.33, and the larger units are not taken. The trimmed
carries meet 0.5 LSB in all 300 samples of `make mismatch`, worst 0.279 LSB.

The source currents of the extracted array at ss (`signoff sim` of the drift bench, 100 samples,
commit fb66f12) split cell 7's needed trim into its terms. Cells 0 to 4 and the calibration unit,
taken four times, give 0.34 LSB sigma, cell 7 itself 0.135 LSB, and the rounded trims of cells 5
and 6 0.126 LSB. Only the first term is worth buying down, so the second attempt gave the units of
cells 0 to 4 alone four times the gate area at the unit's W/L, as two parallel strings of six
1 by 9 um devices. In a copy with the schematic array, cell 7's code sigma fell to 1.50 codes at ss
as the terms predict, but its mean fell by 2.2 codes at tt, ss and ff. A string's five lower devices
degenerate its top one, so its output resistance is higher than a unit's, and with the tail at
0.15 V a pair of strings carries 0.4 percent less than a unit (an operating point of both without
mismatch). Cell 7's target carries four times that. The third attempt shortened the strings'
devices to 8.96 um, which `make mismatch` showed still 0.5 codes low at ss (mean 6.07, sigma 1.67,
3 sigma reaching code 1.07). The fourth, 8.94 um, is taken. With it `make mismatch` gives cell
7's code a sigma of 1.46, 1.50 and 1.37 codes around means of 8.43, 7.14 and 9.24 at tt, ss and
ff, so mean ± 3 sigma stays inside codes 1 to 14 at every corner, and the trimmed carries' worst
falls from 0.279 to 0.162 LSB at 0 C. The grid grew to 83 rows, with the
calibration unit alone at its centre and eight dummy stacks in its outermost slots. The larger
gate area on vbn moves the bias settling after the supply ramp from 5.38 to 6.56 us at ff and the
bias regulator's phase margin from 65.7 to 73.5 degrees at ss (startup and bias_loop benches,
extracted array). The array's device count grows from 939 to 1242 in the schematic.

## Raw codes applied a cycle early once bits followed D in reset

Once lc_cal's outputs were gated by reset, so that they are known with no clock edge, bits
followed D straight through while reset is asserted. The top deck changed its raw-carry codes on
falling clock edges, where the drivers' latches open, so each code would have reached the switches
a cycle before the window that reads it. The top deck now changes its codes in reset on rising
edges, and the measurement reads each code halfway between the rising and the falling edge, where
it is stable on both paths. The whole channel at typical gave the same raw and calibrated carries
as before the change to within 1e-5 LSB.

## Agreement run read trim states that had not settled

The first agreement run forced its trim states on the rising clock edge, inside the reading window
of the state before, and the static trim switches take about 0.5 us to settle. The wrapper now
changes the forced states on the falling edge, as the drivers apply codes.

## Weights deck stalled with the TIA in its loop

The model's first DC weights deck held the TIA in the loop and crawled through gmin and source
stepping at ff sample 1. It now holds SUM and DUMP at 0.5 V, as the drift deck does, and scales the
source currents by the full-scale rise of the step run.

## Model against transistors after trim

The agreement bench compares the model and the transistors on one mismatch draw. Before trim
their carries differ by 0.050 LSB at tt. Codes reached by a large upward step read above the sum
of their cells, by 0.055 LSB at code 127 in sample 1, a slow settling tail that the model's single
time constant lacks. After trim the difference is one trim step wherever a decision lies near a
tie, since a flipped decision moves a carry by 0.2 LSB.

| Attempt | Comparator offset of the model | Sample 1 | Sample 2 |
|---|---|---|---|
| 1 | the comparator bench's worst, 0.0224 mV, taken positive | 0.181 LSB | 0.184 LSB |
| 2 | none | 0.181 LSB | 0.050 LSB |
| 3 | the comparator bench's worst, taken negative | 0.190 LSB | 0.050 LSB |

Figures are from two tt samples of the agree bench run by `signoff sim` on the tree of commit
0d777d3 before it was committed (extracted array), recomputed from the same run folders. The transistors' own ROW at each az fall and strobe
shows why no choice of offset serves both. In sample 1 they kept the last trial bit of cell 6
although ROW was 0.011 LSB lower in phase B than in phase A, and in sample 2 they dropped the first
trial bit of cell 5 although ROW was 0.001 LSB higher in phase B. Both decisions were taken by the
residual offset of that draw's comparator, which has opposite signs in the two draws and which the
run does not expose. The transistors' ROW differences at the decision instants also differ from
the model's static levels by 0.005 to 0.06 LSB, most for cell 7. The agreement runs without offset. In
the clean-clone run at commit 0d777d3 its three samples gave 0.181, 0.050 and 0.161 LSB, the third
with cell 7 one code from the transistors', and model_agree stays unmet in signoff/pending.

## Array bench in gmin and source stepping

The array bench ran 25 fresh operating points after `alter`, and at ff each one failed dynamic and
true gmin stepping and ended in source stepping, so the run took 588 s of wall time and the
lc_array configuration about ten minutes ahead of everything else in CI. The bench now walks its
configurations in one DC sweep over a selector, as the drift deck does, from benches/gen_array_bench.py.
Plain continuation then left each configuration that ends a ramp inside ngspice's tolerance with
the switched cell's tail node up to 4 uV off, and the switch's transconductance turned that into
about 67 pA (1.6 mLSB) for every trim gate that had just reached 0 V, which moved the trim steps
by up to 0.44 percent at ff. A reltol of 1e-7 gave the earlier figures back, and so does holding
each measured configuration for two more sweep points at the configuration's own options, which
the generator does. Every figure at tt, ss and ff then lies within 0.0011 LSB and 0.05 percent of
the earlier bench (`signoff sim` of each corner, extracted array), and the ff run takes 59 s.

## Levels read from the saved points alone

The measurement averaged a reading window over the saved points inside it, across their own span.
Where a level still drifts across its window, as the raw codes 0 and 255 do just after a
full-scale step, the level then moved with where the time points fell, by up to 0.065 LSB between
runs whose waveforms agreed within 0.007 LSB. The mean is now the integral of the interpolated
signal over exactly the window, divided by its length. Read both ways from the nominal top run at tt
(`signoff sim` on the tree of commit ab1f3c8, extracted array), the trimmed levels differ by at most
0.0002 LSB and the raw carry DNL is 0.1284 LSB before and 0.1281 LSB after.

## Top deck's breakpoints past the drivers' switching

The top deck posted a breakpoint every 0.25 ns through the first 4 ns of every clock edge, and its
tmax of 20 ns held every quiet half cycle to at least 25 steps. A breakpoint also cuts the next
step to a tenth of the one before, so each corner after the drivers had switched cost points of
its own. The nominal run at tt (`signoff sim` on the tree of commit ab1f3c8, extracted array) saved
26,651 time points, 4,758 of them more than 50 ns after an edge. Copies of its deck with other
breakpoints, run directly in ngspice side by side with other runs, show where the drivers switch.
The points crowd from 1 to 3.5 ns after the edge whatever the breakpoints. The table counts the
points that ngspice kept and the Newton iterations of each whole run.

| Breakpoints after each edge, tmax | Points | Iterations | CPU |
|---|---|---|---|
| every 0.25 ns from 0 to 4 ns, 20 ns | 26,651 | | 1205 s in `signoff sim` |
| every 0.5 ns from 0 to 4 ns, 100 ns | 17,255 | 67,868 | 951 s |
| every 0.25 ns from 0.75 to 2.75 ns, 100 ns | 17,273 | 66,398 | 933 s |
| every 0.5 ns from 0.5 to 3 ns, 100 ns | 15,423 | 64,213 | 906 s |

The deck now posts a corner every 0.25 ns from 0.75 to 3.25 ns after each edge, which keeps the
spacing that cured the stops where the clock buffer, the latches and their delayed outputs switch,
and runs with a tmax of 100 ns. The agreement deck takes the same stimulus and tmax. With few
points in a quiet reading window, the levels depend on the window mean below. `signoff sim` of the
top deck on this set finished every run that had ever stopped and the rest of their corners: tt
nominal and samples 1 and 2, ss nominal and samples 1 to 4, ff nominal and samples 1 to 6, and the
agreement deck's three samples. At tt without mismatch the calibrated carries moved by at most
0.0001 LSB, the raw carry DNL from 0.1281 to 0.1272 LSB and the full-scale supply current from 32.81
to 32.85 uA. The worst calibrated DNL at ff stayed 0.150 LSB (sample 1), and the agreement bench
gave 0.181 LSB at sample 1 and 0.0084 LSB for agree_draw, as before.

The clean-clone CI run at commit be0d4ec, with this set, the window mean and the array bench's
sweep, finished every run of every bench, the 21 top runs, the three agreement runs and the
planted faults among them, in 81.9 minutes. Against the clean-clone run at commit 0d777d3, the
worst figure of every row is the same to the precision that the README gives, except agree_draw
(0.0082 LSB before, 0.0084 LSB now) and the third agreement sample (0.161 LSB before, 0.160 LSB
now).

## Calibrated carries over 0.5 LSB on a share of power-ups

The noise bench put one trim decision's noise at 0.596, 0.559 and 0.661 LSB at 3 sigma at tt, ss
and ff, as large as a 0.2 LSB trim step rms, and the search took each of its twelve decisions once.
The model bench, calibrating 1000 times a sample with fresh decision noise at that estimate, gave a
99th percentile of the worst major carry of 0.487 to 0.536 LSB at tt, 0.482 to 0.499 at ss and 0.557
to 0.572 at ff, with up to 2.6 percent of power-ups over 0.5 LSB (`signoff sim` of the model bench,
four samples a corner, commit b3b44fe). Without noise the same search ends within 0.13 LSB, so the
misses were the noise's tail alone.

Of the 274 uV sigma at tt, the TIA's OTA gave 202 uV and the bias 135 uV, which is the bench's IREF
mirror, the replica and the regulator, whose loop passes their noise onto vbn up to about 300 kHz.
In the OTA the degeneration between the split tails halved the pair's transconductance, so every
device after the pair was referred to the input twice as strongly, and the split tails and the
resistors made noise of their own. The OTA now has one 2 uA tail and no degeneration, with the
Miller capacitor doubled to 0.78 pF and the nulling resistor halved, which keeps the loop's
unity-gain frequency and leaves 2.6 V/us of slew. Its share fell to 115 uV at tt.

Two attempts on the bias share were dropped. An RC filter between the regulator and the array's
gate line put the line's 45 pF behind 720 kOhm, so the regulator lost its dominant pole and its loop
had -11 to 5 degrees of margin, and the gates' leakage through the resistor cut the unit current by
2.5 percent at tt and 5 percent at ff. A regulator tail that dropped from 2 uA to 0.25 uA at reset
release narrowed the loop from about 300 kHz to 40 kHz and brought the noise to 0.380, 0.339 and
0.456 LSB. But the two tails' mismatch moved the regulator's offset between reset and operation, so
every level read in reset differed from the same level read after it by 0.41 to 1.68 LSB of gain in
the agreement bench's three samples (agree_draw, clean-clone run at commit 6d0b7e2), and the drift
bench's superposition at ss sample 1 rose to 0.031 LSB. The regulator keeps its single loop.

The search now also takes two more trials a cell after its four bits, the code one above the
result, kept if ROW is still lower, and then the result itself, dropped by a code if ROW is higher.
A wrong decision near a tie usually leaves the final code one code from its target, and these two
fresh decisions undo it. Eighteen trials fit the 64 cycles because a trial now takes three. The
auto-zero switch closes and the logic reads the decision on the falling edge after the strobe, with
the next trial's code, so the cycle that only waited for the decision is gone. The settling before
the first trial is 3 cycles instead of 8, and cal_done rises 58 cycles after release. The noise
bench now gives 0.463, 0.444 and 0.509 LSB at 3 sigma at tt, ss and ff (`signoff sim` on the tree
of this change), and with it the model bench gives a 99th percentile of 0.288 to 0.357 LSB at tt,
0.305 to 0.345 at ss and 0.302 to 0.362 at ff, with at most 0.1 percent of power-ups over 0.5 LSB
(four samples a corner).

Reading the comparator and releasing reset on the falling edge cost the stock flow 200 ns of slack
at both corners in that clean-clone run, since its constraints still gave both inputs against the
rising edge with the delays of the old search. They now give the comparator 250 ns after the rising
edge and the reset release 200 ns after the falling edge, which is what the benches apply.

Two runs stopped with a time step too small after the change, both at latch flips that the
existing breakpoints did not cover. The step deck at ss stopped 0.6 ns into a code edge at
13.6 us, and it now posts breakpoints every 0.25 ns for 4 ns after every code edge. The comparator bench's ss sample 5 stopped 3.1 ns after a strobe, where its
latch flipped after the 2 ns of breakpoints, and the comb now covers 5 ns.

The clean-clone CI run at commit 6d0b7e2 ran past its 120 minutes. Its top runs took 27 to 34
minutes of wall time each, eight at a time, against about 18 at commit be0d4ec, and the rows after
them took another 32 minutes. The time is spent at clock edges, where the clock buffer, the driver
latches and the trim logic's outputs switch in steps of tens of picoseconds. The decks of the whole
channel now hold the clock low until two cycles before reset release, so the raw codes reach the
switches through transparent drivers with no clock edges between them. They read the trimmed ramp
from 85 us, as soon as cal_done has risen, and their breakpoints after each edge sit 0.25 ns apart
only where the latches flip and the logic's outputs switch. The step deck posts its breakpoints
after code edges alone.

The clean-clone run at commit a842fec took 116 minutes, and its TIA loop bench did not finish within
its 30 minutes at tt and ff. The bench solves each of its operating points from zero, two copies of
the channel's core with the extracted array. With the one-tail OTA and the regulator's single loop
the first at tt fails gmin and source stepping and falls back to ngspice's transient operating
point, and at ff each converges only through source stepping and three of the four states took 22
minutes. Three attempts on the operating points were run with `signoff sim` or on that run's decks,
and none finished every corner. Guesses for vbn, vcas, SUM, DUMP and ROW let the first operating
point at tt converge in a minute, but the one before the first ac sweep then fell back to the
transient one. Setting the comparator's hold levels only for az low as well took three states at tt,
ss and ff through in 10 to 29 minutes, and the fourth, code 0 with az low, fell back to the
transient one at tt and ss. Guesses for vbn, vcas, SUM and DUMP alone finished ss in 10 minutes,
reached one state at tt in 10 minutes and none at ff.

The fix halves the circuit. The probes that open the two loops carry no DC, so one copy of the
core with both loops opened has the operating point of the closed channel, and each loop is read
by its own pair of ac sweeps while the other's probes stay at zero. Each sweep's operating point is
kept, so no separate op is run. In `signoff sim` every operating point converged through dynamic
gmin or source stepping, and each corner finished in 4 to 6 minutes. The ss figures, 85.47 and
83.61 deg, equal those of the two copies. In the clean-clone run at commit 1ed29bb, with the resized
trims, ten of the sixteen operating points at ff needed source stepping and that corner took 17
minutes.

For one commit the planted fault lost_unit was judged by top_weights in the array's configuration,
which saved its thirteen model runs. The specification asks one planted circuit fault to move a
figure of the model, and lost_unit is that fault, so it is judged by model_carry again.

## Trim span short of 3 LSB

The four trim sources of each top cell were sized for exactly 0.2, 0.4, 0.8 and 1.6 LSB at typical,
so their span from code 0 to code 15 was 2.965 LSB at tt, 2.925 at ss and 2.999 at ff, short of the
3.0 LSB that the specification asks. The array bench now reads code 15 and holds the span in the
trim_span row. A first resize shortened the devices of trims 1 to 3 from about 8.2 um to 7.7 um. In
`signoff sim` of the array bench that brought the span to 3.007 LSB at ss, but the steps then came
out 4.6 % heavy at ff against the 5 % limit, because a device shorter than the unit's 9 um gains
about 3 % of current for each micron from ss to ff against the unit. A stack of the same devices
alone at each corner's vbn showed that a wider device drifts the other way, so trims 1 to 3 now take
6 % more width and 8.45 to 8.55 um lengths, which cancels the drift. The span is 3.065 to 3.071 LSB
and each step sits within 2.6 % of its weight at every corner (`signoff run` of the array
configuration on a clean clone at commit c0db099, extracted array). The wider actives grow toward
their gate spines, and DRC and LVS pass.
