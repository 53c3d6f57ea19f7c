Design review
=============

The plan of the channel was reviewed twice before design work, by working concrete cases through
it at the worst corner, and the landed circuit was reviewed once more from its netlists, benches,
measurements and a clean-clone run of CI. Each finding that held is listed here with its fix and the
test or run that covers it. Rows named here are those of signoff/lerpcurrent.toml,
signoff/lc_array.toml and the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Minimum switches with a 0.75 x VDDD crossover pull the cascode drains of cells 5 to 7 to
       0.1 to 0.2 V on every major carry at ss, 1.08 V, 0 C, so the cascodes leave saturation.
     - serious
     - Switch width scales with cell weight, and the switch drivers are gated-D latches whose
       skewed output inverters raise the crossover to 0.85 x VDDD or above.
     - driver bench, row driver_cascode; glitch row
   * - One auto-zeroed gain-20 stage leaves the latch offset at 0.2 LSB sigma, the same sign on
       all three trims.
     - serious
     - Two auto-zeroed preamplifier stages with output offset storage, gain of 200 or more.
     - comp bench, row comp_offset (6 mismatch samples at each corner)
   * - Strobing the latch on the edge that opens the auto-zero switch freezes its kickback on the
       sampling capacitor, up to 0.7 LSB in every decision.
     - serious
     - The latch is strobed only after phase B, a full cycle after the auto-zero switch opened.
     - comp bench (offset through full A, B, C cycles); dnl_cal
   * - The trim range misses a 3-sigma cell 7, and a search that keeps bits only while the cell
       is low ends 0.1 LSB short on average.
     - serious
     - A 0.1 LSB rounding source is on in phase B. Units have 27 um2 of gate (1.59 percent
       current sigma), and the units of cells 0 to 4, of which every trim's target is made, have
       four times that area.
     - dnl_cal samples. make mismatch keeps mean ± 3 sigma of the trim codes of cells 5, 6 and
       7 inside codes 1 to 14 at tt, ss and ff
   * - An NMOS output stage with 2.4 uA left for gm puts the TIA's second pole near 5.6 MHz, so
       the lag alone breaks the glitch row and a 0 to 255 step slews below 1 V/us.
     - serious
     - PMOS common-source output stage with its own standing sink and a Miller capacitor with
       a nulling resistor, Cf near 1 pF.
     - tia_pm and glitch rows; settle_full row (0 to 255 step)
   * - Rf, the units that are on, the input pair and kT/C give 0.24 to 0.37 LSB at 3 sigma over
       the decisions, which no transient shows.
     - serious
     - 4 pF sampling capacitor, input bandwidth near 1 MHz, rounding search and a 4 uA OTA first
       stage. The noise term is to be an estimate from .noise.
     - noise bench, row cal_noise, an estimate from .noise: 0.462 LSB at 3 sigma at tt, 0.443
       at ss and 0.509 at ff, unmet and listed in signoff/pending
   * - The noise budget took one 4 pF kT/C, a 1 MHz preamplifier pole and correlated double
       sampling for every source. The array's units differ between phases A and B, so their
       noise does not cancel, two 4 pF capacitors are sampled and the first stage's own noise
       dominates what they hold, and the phase B code reaches ROW only 0.5 us before the strobe.
       The TIA's folded first stage refers its mirror and cascode noise to the input about as
       strongly as its input pair's.
     - serious
     - The OTA has one tail and no degeneration, which leaves 0.44 to 0.51 LSB. A narrower
       comparator band loses more signal than noise in the 0.5 us window, and a narrower bias
       loop moved the unit current between reset and operation.
     - noise bench, row cal_noise (unmet, in signoff/pending)
   * - vbn carries about 45 pF of unit gates, so a diode at 1 uA settles to 0.1 percent only about
       20 us after the reference appears.
     - serious
     - An amplifier holds the replica's drain at vcas and drives the gate line, with a start-up
       booster that switches itself off. The top bench holds reset for 10 us after the ramp.
     - startup bench, row startup_vbn
   * - A 25 um unit lies outside the 0.13 to 10 um length range of the lv models.
     - serious
     - Units and fractional sources are series stacks of devices of 10 um or less.
     - tests/test_array_netlist.py
   * - The first decision of each top cell is taken while the preamplifier input still settles
       from the previous cell's phase B, which keeps trim bit 3 on a heavy cell.
     - serious
     - Phase A lasts 1.5 us in every trial, from the code's arrival at the switches to the
       opening of the auto-zero switch, and calibration takes 58 cycles.
     - rtl/lc_cal.sv; cal_time row; dnl_cal samples
   * - With off-side currents returned to ROW, both switches of a pair conduct in triode from ROW
       to SUM during the high crossover at ff, adding charge to the glitch.
     - serious
     - Off-side currents return to DUMP, held at 0.5 V by an OTA follower of VREF, and the TIA's
       output stage has its own standing current.
     - glitch row at every corner, ff included; dump_pm row (the follower's phase margin at
       codes 0 and 255)
   * - Trims found at 0 C drift at 70 C as gm/I falls, about 0.13 LSB at the 127 to 128 carry,
       and every top run calibrates and measures at one temperature.
     - serious
     - The drift bench measures every source of the array alone at 0 C and 70 C on one mismatch
       draw, replays the calibration's search at 0 C on those currents, and reads the seven
       carries at 70 C with the trims found. A trimmed carry moves by at most 0.190 LSB from
       0 C to 70 C over 100 samples a corner (ff), and the carries read at 70 C stay within
       0.251 LSB (make mismatch). The DNL budget below carries the drift term.
     - drift and drift_superposition rows (6 samples at every corner); doc/mismatch.md
   * - The top deck at about 600 transistors and 100 us costs minutes a run.
     - minor
     - Top runs are timed and recorded with the transistor count and what limits the time step.
       The top deck now holds 1999 MOS devices, 1448 of them in the extracted array, and CI's
       CPU time is over its budget after the attempts that doc/failures.md records.
     - README, section Tools and commands; signoff/pending
   * - 250 units with the fractional sources do not fit a 16 x 16 grid symmetric about cell 0.
     - minor
     - A grid of 5 columns and 83 rows of unit slots with the calibration unit at the centre and
       every cell point-symmetric about it, each unit of cells 0 to 4 point-symmetric on its own,
       and the fractional sources in their own point-symmetric group about the centre, inside a
       ring of dummies.
     - layout/lc_array.py and tests/test_layout.py; signoff/lc_array.toml (DRC, LVS, rows
       top_weights, trim_steps and trim_gap on the extracted array)
   * - Three top mismatch runs and one comparator sample stop in ngspice with the time step too
       small, at clock and strobe edges.
     - serious
     - Pulse sources lose their place in the period at some edges and post no breakpoint at the
       ramp's end, so one step spans the ramp. Every bench source is now a PWL with absolute
       corners, the comparator bench posts breakpoints every 25 ps for 5 ns through each
       decision, and the top and step decks every 0.25 ns through the nanoseconds after each edge
       where the clock buffer, the drivers and the code buffers switch.
     - every run of every bench in `signoff run`; doc/failures.md
   * - Cell 5's trims end about 0.1 LSB light at every corner without mismatch.
     - serious
     - The comparator's auto-zero loop was unsettled when its switch opened. The comparator is
       biased and auto-zeroes from reset on, and each trial holds phase A for 1.5 us after its
       code arrives.
     - function_cal and dnl_cal rows; cal_time row
   * - The comparator's 4 pF sampling capacitor hangs on ROW during auto-zero, which the TIA loop
       bench leaves out.
     - moderate
     - lc_comp is on ROW in the tia_loop bench with az high and with az low. With az low the nodes
       that the switches isolate are held at the levels auto-zero left on them, and the rows take
       the worse state, 71.8 degrees at tt and 65.0 at ff, both with az low.
     - tia_pm and dump_pm rows
   * - No row checks operating points at ss and ff, and DNL rows divide by their own LSB, so a
       stage out of saturation only changes gain.
     - moderate
     - At ss, 1.08 V and 0 C the OTA's tail sat 10 mV below saturation and the bias regulator's tail
       2 mV above it. The OTA's pair is twice as wide with one tail and no degeneration, and its
       cascode diodes are 2 um long. The regulator's pair, tail and pmos line are four times wider.
       The least headroom is now 75 and 81 mV.
     - operating_point bench, rows ota_headroom, bias_headroom and tia_dc_gain at 1.08 V at every
       corner
   * - The bias regulator drives about 45 pF of gate line, and only its settling is shown.
     - moderate
     - The bias_loop bench breaks the loop at the amplifier's output with the extracted array on
       vbn. Its worst margin is 65.7 degrees at 0.45 MHz, at ss.
     - bias_pm row, and tests/test_bias_loop_copy.py, which holds the bench's copy of lc_bias to
       the cell
   * - The settle row is a half-way crossing of a 0.9 LSB step, while phase B needs settling to
       0.1 LSB.
     - minor
     - The settle row stays as the specification defines it. A project row holds the same step
       to 0.1 LSB within 250 ns, half of the time from a phase B code's arrival at ROW to the
       strobe, which leaves the other half to the preamplifier.
     - settle_fine row at every corner
   * - The step deck reads code 0 while the bias settles, the top measurement classifies a window
       by its first edge alone, and 10 of 13 small edits of the measurements pass the tests.
     - moderate
     - Every level of the step deck comes from the last cycle of its code. A top window counts
       only when reset and cal_done hold through it, and a table cut inside a window raises. New
       cases cover balanced glitch lobes, cut tables, a missing 0 to 255 step, reset rising in a
       raw window, an off first cycle, search cycles and a calibration that never ends. Of 20
       small edits of the measurements tried by hand, 19 fail the tests, and the one that passes
       takes the mean clock period for the median, which differs only on an irregular clock.
     - tests/test_measure.py
   * - The array-netlist test compares the generator with a netlist just regenerated.
     - minor
     - CI checks that every generated file equals its committed copy after the build.
     - `make generated`, run by `make check`
   * - Wire loads are estimated inside the array only.
     - minor
     - Estimates on the clock net to the drivers, the bit lines, the bias currents, VREF and ROW at
       the comparator in lc_top; the drawn array is simulated extracted.
     - top and step decks
   * - Supply current is held at tt only, and with the comparator idle only.
     - minor
     - Rows at every corner with the comparator idle and with it active during calibration.
     - idd_fs_corners and idd_cal rows
   * - The switch drivers' crossover is shown only through the cascode node.
     - moderate
     - A row on the crossover of cell 7's gates, at least 0.85 of VDDD.
     - driver_crossover row; fault low_crossover
   * - A unit wired to the wrong cell in the layout moves two cell weights by 1 LSB, which no
       schematic run shows.
     - serious
     - The layout is drawn from the generator's own records.
     - LVS in signoff/lc_array.toml; fault unit_wrong_cell
   * - The top cells' weights could part from their unit counts through the drawn wiring.
     - moderate
     - Each cell's units are point-symmetric about the grid's centre, and the fractional group is
       mirrored about it.
     - top_weights row (extracted array)
   * - N+ areas far from a substrate tie, and wide lines closer than their space rule.
     - moderate
     - A tie stripe between every pair of unit rows.
     - rules bench, rows latchup_ties and wide_metal_space
   * - With the comparator auto-zeroing in reset, a carry code read right after a full-scale step
       reads 0.24 LSB low.
     - minor
     - The raw and trimmed ramps start at full scale, so no carry code follows a full-scale step.
     - dnl_raw row
   * - Decision noise equals a trim step, so up to 2.6 percent of power-ups ended over 0.5 LSB.
     - serious
     - A quieter OTA, and two more trials a cell that retry the final code from both sides.
     - model_carry_powerups row
   * - Trims sized for exactly their weights span 2.93 LSB at ss, short of 3 LSB.
     - minor
     - Trims 1 to 3 are 6 % wider and near the unit's length, so their current tracks the unit's
       over the corners, and each step sits 2 % heavy.
     - trim_span row (array bench, extracted)

DNL budget after calibration
----------------------------

The plan budgets the major-carry DNL after calibration as a sum of terms against the 0.5 LSB
limit. The review added the drift of a cold calibration held hot. With it and with the noise
estimate from .noise, the sum exceeds the limit, although the rows that measure the trimmed carries
directly (dnl_cal, drift) are met, since the terms do not all reach their worst in one channel.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Term
     - Budget (LSB)
     - Figure and source
   * - rounded trim step
     - 0.1
     - half of the 0.2 LSB step, trim_steps and trim_gap rows (array bench, extracted)
   * - comparator residual offset
     - 0.05
     - comp_offset row (comparator bench, schematic with mismatch)
   * - settling at the sampling edges
     - 0.05
     - settle_fine row (step bench, extracted array)
   * - calibration unit against the mean LSB
     - 0.08
     - unit mismatch, not measured on its own
   * - comparator-input noise at 3 sigma
     - 0.17
     - 0.44 to 0.51 LSB, an estimate from .noise, cal_noise row (unmet)
   * - drift from 0 C to 70 C
     - 0.2
     - 0.190 LSB worst over 100 samples a corner (make mismatch, extracted array), drift row
   * - sum
     - 0.65
     - over the 0.5 LSB limit by the drift and noise terms

