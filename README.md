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

Figures are from the clean-clone run of `.ci/run` at commit e20bb5e, whose `make check` runs
`signoff run` on signoff/lc_array.toml and signoff/lerpcurrent.toml. The array is simulated as
extracted from its drawn layout, the other blocks as schematic transistors with estimated wire
loads, and the trim logic in Icarus through d_cosim. Mismatch rows give the worst of six fixed-seed
samples at each of tt, ss and ff. The last column says whether the row's bench holds the extracted
array.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| dnl_cal, major-carry DNL after calibration | at most 0.5 LSB | 0.150 LSB | ff sample 1 of 18 runs | extracted array |
| dnl_raw, major-carry DNL before trim | reported | 0.522 LSB | tt sample 6 of 18 runs | extracted array |
| function_cal, DNL after calibration without mismatch | at most 0.5 LSB | 0.086 LSB | tt | extracted array |
| cal_time | at most 64 cycles | 56 cycles | tt, ss, ff | extracted array |
| function_fs, ROW at full scale | 0.84 to 0.86 V | 0.852 V | tt | extracted array |
| idd_fs, supply current at full scale | at most 45 uA | 32.8 uA | tt | extracted array |
| idd_fs_corners, the same at every corner | at most 45 uA | 33.3 uA | ff | extracted array |
| idd_cal, supply current with the comparator active | at most 45 uA | 40.5 uA | ff | extracted array |
| settle, 127 to 128 step to 0.5 LSB | at most 800 ns | 52.3 ns | ff, 1.08 V, 0 C | extracted array |
| settle_fine, 127 to 128 step to 0.1 LSB | at most 250 ns | 133 ns | tt | extracted array |
| settle_full, 0 to 255 step | at most 800 ns | 313 ns | ss, 1.08 V, 0 C | extracted array |
| glitch, net impulse at 127 to 128 | at most 200 pV s | 73.2 pV s | ss | extracted array |
| tia_pm, TIA loop phase margin | at least 55 deg | 65.0 deg | ff | extracted array |
| dump_pm, DUMP follower phase margin | at least 55 deg | 63.5 deg | ff | extracted array |
| bias_pm, bias regulator phase margin | at least 55 deg | 73.4 deg | ss | extracted array |
| preamp_pm, comparator auto-zero loop | at least 55 deg | 86.0 deg | ss | schematic |
| tia_dc_gain, TIA loop gain at 10 Hz | at least 68 dB | 73.5 dB | ss, 1.08 V | extracted array |
| ota_headroom, OTA pairs and tails above saturation | at least 0.05 V | 0.075 V | ss, 1.08 V | extracted array |
| bias_headroom, regulator pair and tail above saturation | at least 0.05 V | 0.081 V | ss, 1.08 V | extracted array |
| driver_cascode, lowest switch source node | at least 0.3 V | 0.450 V | ss | extracted array |
| driver_crossover, cell 7's gate crossover over VDDD | at least 0.85 | 0.999 | ff | extracted array |
| comp_offset, residual comparator offset | at most 0.07 mV | 0.0224 mV | ss sample 5 | schematic |
| startup_vbn, bias settling after the supply ramp | at most 8 us | 6.55 us | ff | extracted array |
| drift, carries at 70 C with trims found at 0 C | at most 0.5 LSB | 0.197 LSB | ff sample 3 | extracted array |
| drift_superposition, source currents against their sum | at most 0.02 LSB | 0.0017 LSB | tt sample 2 | extracted array |
| cal_noise, noise of one trim decision at 3 sigma | at most 0.17 LSB | 0.661 LSB, unmet | ff | estimate from .noise, extracted array |
| latchup_ties, N+ farther than 20 um from a tie (LU.b) | 0 | 0 | drawn array | layout |
| wide_metal_space, wide-metal spacing violations | 0 | 0 | drawn array | layout |
| top_weights, weight error of cells 5 to 7 at mid trim | at most 0.35 LSB | 0.111 LSB | tt | extracted array |
| trim_steps, trim step error | at most 5 % | 2.8 % | ss | extracted array |
| trim_gap, widest gap between trim codes | at most 0.22 LSB | 0.203 LSB | ff | extracted array |

The array passes DRC and LVS in signoff/lc_array.toml, and both planted faults are caught. Over
100 mismatch samples at each of tt, ss and ff, `make mismatch` keeps mean ± 3 sigma of every trim
code inside codes 1 to 14 (doc/mismatch.md). The noise estimate and CI's cost are unmet and listed
in signoff/pending with their figures and causes. The model, the agreement bench, the logic bench,
the logic's flow and the datasheet are not built yet, so their rows are open.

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
the comparator is biased and auto-zeroes on ROW. After reset release the bias settles for 8 cycles,
then each top cell (5, 6, 7) gets a 4-bit successive approximation, MSB first. A decision takes four
cycles: two with the cell alone while the comparator auto-zeroes (A), one with the cells below it,
the calibration unit and the rounding source (B), and the latch decision (C). cal_done rises 56
cycles after reset release, the comparator's bias switches off, and the trims hold until the next
reset.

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
pytest and KLayout's Python module (the klayout package), Matplotlib for `make mismatch`, the IHP
SG13G2 PDK under PDK_ROOT, and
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
| `make crossings` | runs each block's shortest bench at four crossings of process, supply, temperature and passives and writes doc/crossings.md, outside CI |
| `make mismatch` | runs the drift bench's trim search over 100 mismatch samples a corner and writes doc/mismatch.md with its histogram, outside CI |

CI runs `.ci/run`, which installs what it needs, calls `make check` and prints its own wall and
CPU time.

The clean-clone run at commit e20bb5e took 75.1 minutes of wall time and 517 CPU-minutes on 8
cores. Its 21 top runs took about 401 of those minutes, 19 CPU-minutes each, and the nominal top
run at tt, which `make channel` runs, took 17.5 of them. This is over CI's budget of about 30
minutes, as signoff/pending records.

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit per block, and the array's generator |
| layout/ | the array's layout script, its plot and the own rule script |
| benches/ | ngspice decks, the stimulus and drift-deck generators, the crossings script and the logic's co-simulation wrapper |
| rtl/ | the trim logic |
| python/lerpcurrent/ | measurements run after the decks, and the mismatch target |
| tests/ | pytest cases, their inputs under tests/cases/ and the planted faults under tests/faults/ |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | design review, design failures, crossings, mismatch and the layout plot |
