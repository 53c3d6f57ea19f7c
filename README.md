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

Figures are from one run of `make check`, which runs `signoff run signoff/lerpcurrent.toml` as CI
does, on the schematic (transistors with estimated wire loads, the trim logic in Icarus through
d_cosim). No layout is drawn yet, so no figure comes from an extracted layout. Mismatch rows give
the worst of six fixed-seed samples at each corner named.

| Row | Limit | Figure | Where |
|---|---|---|---|
| dnl_cal, major-carry DNL after calibration | at most 0.5 LSB | 0.213 LSB, 15 of 18 runs finished | ss, mismatch |
| dnl_raw, major-carry DNL before trim | reported | 0.487 LSB, 15 of 18 runs finished | ss, mismatch |
| function_cal, DNL after calibration without mismatch | at most 0.5 LSB | 0.110 LSB | ff |
| cal_time | at most 64 cycles | 47 cycles | tt, ss, ff |
| function_fs, ROW at full scale | 0.84 to 0.86 V | 0.851 V | tt |
| idd_fs, supply current at full scale | at most 45 uA | 32.3 uA | tt |
| settle, 127 to 128 step | at most 800 ns | 44.8 ns | ss, 1.08 V, 0 C |
| settle_full, 0 to 255 step | at most 800 ns | 347 ns | ss, 1.08 V, 0 C |
| glitch, net impulse at 127 to 128 | at most 200 pV s | 101 pV s | ss |
| tia_pm, TIA loop phase margin | at least 55 deg | 69.5 deg | ff |
| dump_pm, DUMP follower phase margin | at least 55 deg | 71.4 deg | ff |
| preamp_pm, comparator auto-zero loop | at least 55 deg | 86.0 deg | ss |
| driver_cascode, lowest switch source node | at least 0.3 V | 0.450 V | ss, 1.08 V, 0 C |
| comp_offset, residual comparator offset | at most 0.07 mV | 0.0127 mV, 5 of 6 runs finished | tt, mismatch |
| startup_vbn, bias settling after the ramp | at most 8 us | 6.61 us | ff |

Three mismatch runs of the top deck and one of the comparator bench stop in ngspice with the time
step too small at a clock edge. Their rows stay in signoff/pending with the figures of the runs
that finished, and doc/failures.md records what was tried. The model, the agreement bench, the
logic bench and the logic's flow are not built yet, so their rows are open.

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

## Tools and commands

The project needs ngspice 45 with the kit's OSDI models, Icarus Verilog, Python 3 with NumPy and
pytest, the IHP SG13G2 PDK under PDK_ROOT, and `signoff`, the sign-off command of this workplace.
Only a run whose last line reads SIGNOFF PASS is signed off. Rows that are not met yet, and parts
not built yet, are listed in signoff/pending with their figures and reasons.

| Command | Does |
|---|---|
| `make channel` | the main job: the whole channel at typical from power-up, calibration and the carry ramps, with its results printed |
| `make check` | the tests, as CI runs them: builds the array netlist, the stimulus and the logic's simulation model, runs pytest, runs `signoff run signoff/lerpcurrent.toml` whole and prints signoff/pending |

CI runs `.ci/run`, which installs what it needs and calls `make check`.

The top deck holds 1486 MOS transistors, 939 of them in the array, and simulates 94 us. One run at
tt took 11 minutes on one core of this machine while seven other runs shared it, in the run of
`make check`. The time step limits it. The run takes 13,100 time points with a median step of
200 ps. Two thirds of them lie within 50 ns after a clock edge and 40 percent of all steps are
shorter than 100 ps, taken by the clock buffer, the switch drivers and the comparator's latch as
they switch. The decision and hold phases between edges take few points.

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit per block, and the array's generator |
| benches/ | ngspice decks, the stimulus generator and the logic's co-simulation wrapper |
| rtl/ | the trim logic |
| python/lerpcurrent/ | measurements run after the decks |
| tests/ | pytest cases |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
