# lerpcurrent

lerpcurrent is one DAC channel of an analog matrix-vector tile on IHP SG13G2 (sg13_lv devices,
1.08 to 1.32 V, 0 to 70 C). An 8-bit code is latched on each 1 MHz clock and steers binary cells of
40 nA units into the summing node of a transimpedance amplifier, whose output drives one crossbar
row from 0.5 V at code 0 to 0.85 V at full scale. At power-up the three most significant cells are
trimmed against the cells below them, so that the major carries meet 0.5 LSB DNL.

```
 IREF ─► lc_bias ──vbn,vcas──► lc_array (250 units, 3 half units, 12 trim sources, rounding source)
                 ──bias────►          │ switch pairs          │ trim switches (static)
 CLK,RST_N,D[7:0] ─► lc_cal ─code,cal,rnd─► lc_driver x10 ─►  │
                     (SystemVerilog) ─trims─────────────────────┘
                        ▲ comp          SUM ─► lc_tia (lc_ota, Rf, Cf) ─► ROW ─► row load
                        └── lc_comp (auto-zeroed preamp, StrongARM) ◄── ROW
                                        DUMP ◄─ lc_dump (lc_ota follower of VREF)
```

The switch drivers are gated-D latches whose output inverters rise fast and fall slowly, so that
one switch of a pair turns on before its partner turns off and every cascode stays in saturation.
Off-side currents return to DUMP, a node held at VREF by its own follower, so a switch pair in its
crossover connects its cell to DUMP and SUM but never ROW to SUM.

## Results

Figures are from the clean-clone run of `.ci/run` at commit 1ed29bb, whose `make check` runs
`signoff run` on signoff/lc_array.toml and signoff/lerpcurrent.toml. The array is simulated as
extracted from its drawn layout, the other blocks as schematic transistors with estimated wire
loads, and the trim logic in Icarus through d_cosim. Mismatch rows give the worst of six fixed-seed
samples at each of tt, ss and ff, and the model's rows the worst of four. The last column says
whether the row's bench holds the extracted array.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| dnl_cal, major-carry DNL after calibration | at most 0.5 LSB | 0.148 LSB | ff sample 6 of 18 runs | extracted array |
| dnl_raw, major-carry DNL before trim | reported | 0.462 LSB | tt sample 5 of 18 runs | extracted array |
| function_cal, DNL after calibration without mismatch | at most 0.5 LSB | 0.084 LSB | ss | extracted array |
| cal_time | at most 64 cycles | 58 cycles | tt, ss, ff | extracted array |
| function_fs, ROW at full scale | 0.84 to 0.86 V | 0.851 V | tt | extracted array |
| idd_fs, supply current at full scale | at most 45 uA | 32.9 uA | tt | extracted array |
| idd_fs_corners, the same at every corner | at most 45 uA | 33.4 uA | ff | extracted array |
| idd_cal, supply current with the comparator active | at most 45 uA | 40.6 uA | ff | extracted array |
| settle, 127 to 128 step to 0.5 LSB | at most 800 ns | 24.3 ns | ss, 1.08 V, 0 C | extracted array |
| settle_fine, 127 to 128 step to 0.1 LSB | at most 250 ns | 142 ns | ff | extracted array |
| settle_full, 0 to 255 step | at most 800 ns | 352 ns | ss, 1.08 V, 0 C | extracted array |
| glitch, net impulse at 127 to 128 | at most 200 pV s | 61.4 pV s | ss | extracted array |
| tia_pm, TIA loop phase margin | at least 55 deg | 77.0 deg | ff | extracted array |
| dump_pm, DUMP follower phase margin | at least 55 deg | 76.3 deg | ff | extracted array |
| bias_pm, bias regulator phase margin | at least 55 deg | 73.5 deg | ss | extracted array |
| preamp_pm, comparator auto-zero loop | at least 55 deg | 86.0 deg | ss | schematic |
| tia_dc_gain, TIA loop gain at 10 Hz | at least 68 dB | 78.4 dB | ff, 1.08 V | extracted array |
| ota_headroom, OTA pairs and tails above saturation | at least 0.05 V | 0.075 V | ss, 1.08 V | extracted array |
| bias_headroom, regulator pair and tail above saturation | at least 0.05 V | 0.081 V | ss, 1.08 V | extracted array |
| driver_cascode, lowest switch source node | at least 0.3 V | 0.450 V | ss | extracted array |
| driver_crossover, cell 7's gate crossover over VDDD | at least 0.85 | 0.9998 | ss | extracted array |
| comp_offset, residual comparator offset | at most 0.07 mV | 0.0244 mV | ss sample 5 | schematic |
| startup_vbn, bias settling after the supply ramp | at most 8 us | 6.50 us | ff | extracted array |
| drift, carries at 70 C with trims found at 0 C | at most 0.5 LSB | 0.208 LSB | ff sample 3 | extracted array |
| drift_superposition, source currents against their sum | at most 0.02 LSB | 0.0017 LSB | tt sample 2 | extracted array |
| cal_noise, noise of one trim decision at 3 sigma | at most 0.17 LSB | 0.509 LSB, unmet | ff | estimate from .noise, extracted array |
| model_carry, major-carry DNL after the model's calibration with offset and noise | at most 0.5 LSB | 0.235 LSB | ss sample 4 of 12 runs | model on the extracted array |
| model_carry_powerups, 99th percentile of the worst carry over 1000 power-ups a sample | at most 0.5 LSB | 0.375 LSB | ss sample 2 of 12 runs | model on the extracted array |
| model_carry_over, power-ups with a carry over 0.5 LSB | reported | 0 % | every one of 12 runs | model on the extracted array |
| model_inl, full-ramp INL after calibration | stretch, at most 0.5 LSB | 0.186 LSB | ss sample 4 of 12 runs | model on the extracted array |
| model_sfdr, SFDR of a 2.01 kHz sine at 1 MS/s | stretch, at least 48 dB | 65.2 dB | ss sample 4 of 12 runs | model on the extracted array |
| model_agree, model against transistors on one draw | at most 0.15 LSB | 0.209 LSB, unmet | tt sample 1 of 3 runs | model and extracted array |
| agree_draw, top cells' weights read two ways in one run | at most 0.05 LSB | 0.0082 LSB | tt sample 2 of 3 runs | extracted array |
| logic_bench, failed checks of the logic bench | 0 | 0 | Icarus | RTL and model |
| logic_reset, unknown outputs after reset | 0 | 0 | Icarus | RTL |
| flow_violations, route and DRC violations of lc_cal | 0 | 0 | stock flow | routed |
| flow_slack_slow, worst slack at the slow corner | at least 0 ns | 0.281 ns | slow library, 5 % derate | routed |
| flow_slack_fast, worst slack at the fast corner | at least 0 ns | 0.026 ns | fast library, 5 % derate | routed |
| latchup_ties, N+ farther than 20 um from a tie (LU.b) | 0 | 0 | drawn array | layout |
| wide_metal_space, wide-metal spacing violations | 0 | 0 | drawn array | layout |
| top_weights, weight error of cells 5 to 7 at mid trim | at most 0.35 LSB | 0.115 LSB | ss | extracted array |
| trim_steps, trim step error | at most 5 % | 2.5 % | ff | extracted array |
| trim_gap, widest gap between trim codes | at most 0.22 LSB | 0.208 LSB | ff | extracted array |
| trim_span, trim code 15 less code 0 | at least 3.0 LSB | 3.065 LSB | ss | extracted array |

The array passes DRC and LVS in signoff/lc_array.toml, and all four planted faults are caught
(unit_wrong_cell by LVS, low_crossover by driver_crossover, lost_unit by model_carry and lsb_first
by logic_bench). Over 100 mismatch samples at each of tt, ss and ff, `make mismatch` keeps mean ± 3
sigma of every trim code inside codes 1 to 14 (doc/mismatch.md). The noise estimate, the model's
agreement with the transistors and CI's cost are unmet and listed in signoff/pending with their
figures and causes.

The datasheet (doc/datasheet.md) gives each row's figure at tt, ss and ff with its source, trim
state and run, the supply current with the comparator idle and active, the channel's area, and
plots of the steps, the TIA loop gain, the DNL over mismatch and the model's transfer.

## Ports of lc_top

| Port | Direction | Function |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and driver/logic supplies at vdd, one ground |
| IREF | in | 1 uA reference current, sunk by the channel |
| VREF | in | 0.5 V summing-node reference, no DC current |
| CLK | in | 1 MHz clock |
| RST_N | in | reset, active low; calibration starts on its release |
| D7 to D0 | in | code, registered on the rising clock edge |
| ROW | out | row voltage, 0.5 V plus 1.372 mV per code step |
| CAL_DONE | out | high from the end of calibration until the next reset |

## Operation

D is registered on the rising edge, the drivers pass it on the falling edge, and ROW settles within
the following half period. While RST_N is low the trims sit at mid code, the code path is live, and
the comparator is biased and auto-zeroes on ROW. Three cycles after reset release each top cell (5,
6, 7) gets six trials: its four trim bits from the MSB, then the code one above the result, kept if
ROW is still lower, and the result itself, which drops a code if ROW is higher. The last two undo a
final code that one noisy decision left a code from its target. A trial takes three cycles. The cell
is on alone with its trial code while the comparator auto-zeroes (A), from the falling edge that
brings the code to the switches to the second rising edge after it. Then the cells below it, the
calibration unit and the rounding source are on (B), the latch decides at the next rising edge, and
the logic reads the decision and changes the trims on the falling edge after it, with the next
trial's code. cal_done rises 58 cycles after reset release, the comparator's bias switches off, and
the trims hold until the next reset.

## Trim logic

lc_cal gates every output with RST_N itself, so the outputs are known as soon as reset is
asserted, with no clock edge and no falling edge of RST_N. While reset is asserted D passes
straight to the switch drivers, which pass it on the falling clock edge. The top deck holds the
clock low through its raw-carry ramp, so the drivers are transparent and each code reaches the
switches as its pins change. After release bits is registered again and starts from code 0.

The command bench `logic` runs two Icarus testbenches. tb/lc_cal_reset_tb.sv holds RST_N low
from time zero, which raises no event, or drives it low from an unknown level, with the clock
running or stopped low or high for the first 5 us of reset. It counts unknown output bits while
reset is asserted and over 80 cycles after release with the clock running (logic.reset_unknowns).
Each stopped clock is started before release, because a register whose reset has no falling
edge stays unknown in simulation until a clock edge in reset. A release with no clock edge during
a reset held from time zero is not tested.

tb/lc_channel_tb.sv runs the real-number model with lc_cal inside it over 500 weight sets from
fixed seeds, one in five with all three top cells beyond the trim range, and counts failed checks
(logic.failures). The planted fault lsb_first searches the trim bits from the LSB up, and the
logic bench must fail.

| Check | Pass condition |
|---|---|
| trim codes | each within one code of the best code, computed from the weights with the lower cells' trims as found |
| calibration time | cal_done within 64 cycles of release |
| hold | trims and cal_done unchanged over the coded cycles after calibration |
| code path | bits equal D and ROW is within 0.05 LSB of the weights' sum, in reset and after calibration |
| restart | a reset at a random point of the search restores the reset state at once, and the search then ends with the same trims in the same number of cycles |

flow/flow.py runs the kit's stock OpenROAD flow on lc_cal at 1 MHz in build/flow (or the run
folder), repairs against the kit's slow and fast libraries, runs the kit's KLayout DRC on the
routed GDS, and times the routed netlist with its extracted parasitics in OpenSTA, one corner at a
time, with the 5 % derate of flow/lc_cal.sdc. It prints flow.route_violations (detailed-route
violations plus DRC errors) and the worst setup or hold slack at each corner. The SDC holds bits,
cal and rnd for the switch drivers' hold time, which the driver bench prints as driver.hold_ns,
because the deck's bridges add a delay that the silicon does not have. The DRC leaves out the
kit's density rules, which hold over the whole chip and its fill. Run alone on the routed GDS,
they fail nine global minimum densities, since the block's core holds standard cells and fillers
but no metal fill.

## Model

The behavioural model (model/lc_channel.sv) is real-number SystemVerilog around the unchanged
trim logic, run in Icarus. ROW is VREF plus the rise of every source that is switched on. Each
cell has its own weight, each trim source its own step, and the calibration unit and the
rounding source their own weights. A trim source feeds its cell's tail node, so its step adds to
ROW only while its cell is on. Codes, cal and rnd reach the sources through a latch that is
transparent while the clock is low, as the switch drivers are, and the trims are static. ROW
follows its settled value after a transport lag and then with one time constant. The comparator
holds ROW when az falls (phase A) and decides at the rising edge of strobe (phase B), with an
offset and a Gaussian decision noise from a seeded draw. It reports 1 when ROW was lower in
phase A than in phase B, which is when lc_cal keeps the trial code.

| Parameter | Unit | Source |
|---|---|---|
| cell_weight_0 to 7, trim_step_5_0 to 7_3, calibration_weight, rounding_weight | V | SUM current at DC with each source of the array on alone and SUM and DUMP held at 0.5 V (benches/model_weights.sp), scaled so that the cells at mid trim give the full-scale rise of the step |
| vref | V | ROW at code 0 before the step |
| lag, tau | s | first-order fit between 30 % and 0.3 % of the remaining step of ROW from code 0 to 255 (benches/model_step.sp) |
| comparator_offset | V | model/comparator.txt, the worst residual offset of the comparator bench |
| comparator_noise | V rms | model/comparator.txt, the .noise estimate of one decision over 3 |
| seed | | the sample's seed, 1 for a run without mismatch |

The command bench `model` (python/lerpcurrent/model.py) runs both decks at the corner and sample
on the extracted array with the schematic bias, TIA, DUMP follower and drivers, writes
parameters.txt to its run folder, and runs model/lc_channel_bench.sv. The bench ramps the
untrimmed codes in reset, calibrates, ramps the trimmed codes 0 to 255 (ramp.txt) and plays a
sine of 33 cycles in 16384 samples at 1 MS/s (sine.txt). It then asserts reset and calibrates
1000 more times, each with fresh decision noise from the running seed, and lists the trims of each
power-up (powerups.txt). It prints the end-point INL of the trimmed ramp, the worst major-carry DNL
after calibration and the SFDR of the sine, and over the power-ups the 99th percentile of the worst
major-carry DNL, the share above 0.5 LSB and the worst. Each power-up's carries are added up from
the weights, and those of the first calibration must match its ramp within 0.001 LSB. The planted
fault lost_unit takes one unit out of cell 3 in the array's generator, and model_carry must fail.

The agreement bench `agree` (benches/agree.sp) runs the top deck's own instance lines, which
both decks include from benches/top_circuit.inc, so that every sample draws the same mismatch.
Its trim logic runs in a wrapper (benches/lc_cal_agree_cosim.sv) that, after the trimmed
carries, forces one state a cycle: all sources off, each top cell alone at trim code 0 and with
each trim bit alone, then the calibration unit and the rounding source alone. The post script
(python/lerpcurrent/agree.py) builds the model's parameters from these levels and from the
trimmed carries, runs the model without noise or offset, and compares the major-carry DNL of
both before and after trim. agree_draw checks that the top cells' weights read from the untrimmed
carries and rebuilt from the forced states agree, which shows that both come from one draw.

## Layout

The current-cell array is drawn by layout/lc_array.py with KLayout's Python module from the same
records that cells/gen_array.py types out as the schematic. Units sit on a grid of 5 columns and 83
rows of slots. The units of cells 0 to 4 have four times the gate area of the others, since every
trim's target is made of them, and each is two strings of six devices, one across columns 0 and 1
of a row and the other turned half a turn across columns 3 and 4 of the mirrored row. The units of
cells 5 to 7 fill the other slots point-symmetric about the calibration unit at the centre, the
fractional sources form their own point-symmetric group, eight dummy stacks fill the outermost
slots, a ring of dummies surrounds the grid, and the cascodes and switch pairs run along one edge.
signoff/lc_array.toml judges its DRC, LVS and extraction and holds the array bench's rows on the
extracted netlist, and layout/rules.py measures the latch-up tie distance (LU.b) and the wide-metal
spacing rules. The other blocks are not drawn yet and are simulated as schematics.

![drawn array](doc/lc_array.png)

## Tools and commands

The project needs ngspice 45 with the kit's OSDI models, Icarus Verilog, Python 3 with NumPy,
pytest and KLayout's Python module (the klayout package), Matplotlib for `make mismatch` and
`make figures`, the IHP SG13G2 PDK under PDK_ROOT, the OpenROAD flow scripts under FLOW_HOME with
OpenROAD, Yosys and KLayout, and
`signoff`, the sign-off command of this workplace, which runs Magic and netgen for the array's
extraction and LVS. Only a run whose last line reads SIGNOFF PASS is signed off. Rows that are not
met yet, and parts not built yet, are listed in signoff/pending with their figures and reasons,
and a run whose only failures are listed there ends SIGNOFF OPEN.

| Command | Does |
|---|---|
| `make channel` | the main job: the whole channel at typical from power-up, calibration and the carry ramps, with its results printed |
| `make check` | the tests, as CI runs them: builds the array netlist, the stimulus, the drift deck, the logic's simulation model and the array's GDS, checks that the generated files equal their committed copies, runs pytest, runs `signoff run` on signoff/lc_array.toml and signoff/lerpcurrent.toml and prints signoff/pending |
| `make layout` | draws the array into build/gds/lc_array.gds |
| `make plot` | renders the drawn array to doc/lc_array.png |
| `make model` | the real-number model at typical with two mismatch samples |
| `make logic` | the trim logic's reset test and self-checking bench in Icarus |
| `make flow` | the trim logic through the kit's stock OpenROAD flow, with its DRC and timing at the slow and fast corners |
| `make figures` | writes the datasheet's plots into doc/ from the sign-off run in build/signoff and the mismatch runs in build/mismatch, and fails naming any source that is missing |
| `make crossings` | runs each block's shortest bench at four crossings of process, supply, temperature and passives and writes doc/crossings.md, outside CI |
| `make mismatch` | runs the drift bench's trim search over 100 mismatch samples a corner and writes doc/mismatch.md with its histogram, outside CI |

CI runs `.ci/run`, which installs what it needs, calls `make check` and prints its own wall and
CPU time. While `make check` runs, python/lerpcurrent/cputime.py polls /proc once a second and
places each process in a run folder by its working folder or else its SIGNOFF_DIR. CI then prints
the CPU minutes of each bench summed over its runs, with a row for each other folder below
build/signoff, and fails if the watcher failed or wrote no table. A process may lose up to
one poll interval of its time, and one shorter than an interval may be missed.

The clean-clone run at commit 1ed29bb took 73 minutes of wall time and 494 CPU-minutes on 8
cores. The 21 top runs and the three agreement runs ran first, in three rounds of 13 to 15 minutes,
then the short benches, of which the TIA loop bench at ff ran longest with 17 minutes, and then the
planted faults in 10 minutes. The watcher's table of that run follows, with the configurations'
other folders (extraction and DRC) left out, since they took under a CPU-minute together. It
lists two of the three preamp_loop runs, which last under a second each and may fall between polls.

| Bench | Runs | CPU minutes |
|---|---|---|
| top | 21 | 292.4 |
| agree | 3 | 47.0 |
| comp | 18 | 34.0 |
| tia_loop | 3 | 23.3 |
| model | 12 | 18.7 |
| step | 6 | 18.2 |
| drift | 18 | 11.5 |
| noise | 3 | 7.6 |
| driver | 3 | 4.9 |
| operating_point | 3 | 2.5 |
| flow | 1 | 2.3 |
| startup | 3 | 1.5 |
| array (lc_array) | 3 | 1.4 |
| bias_loop | 3 | 1.4 |
| logic | 1 | 0.5 |
| preamp_loop | 2 | 0.03 |
| fault lost_unit | 13 | 18.2 |
| fault low_crossover | 4 | 5.1 |
| fault lsb_first | 1 | 0.5 |

This is over CI's budget of about 30 minutes, as signoff/pending records.

doc/crossings.md was written by `make crossings` on the tree of commit 0d777d3, before it was
committed, and every row was met at every crossing.

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit per block, and the array's generator |
| layout/ | the array's layout script, its plot and the own rule script |
| benches/ | ngspice decks, the stimulus, drift, model, agreement and array deck generators, the crossings script and the logic's co-simulation wrappers |
| rtl/ | the trim logic |
| model/ | the real-number model, its testbench and the comparator's parameters |
| tb/ | the trim logic's reset test and self-checking bench |
| flow/ | the stock flow's script, configuration and constraints for the trim logic |
| python/lerpcurrent/ | measurements run after the decks, the model, logic and agreement benches, the mismatch target, the datasheet's plots and CI's CPU time watcher |
| tests/ | pytest cases, their inputs under tests/cases/ and the planted faults under tests/faults/ |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossings, mismatch, the layout plot and the datasheet's plots |
