# lerpcurrent datasheet

lerpcurrent is one channel of an 8-bit current-steering DAC for a row of an analog matrix-vector
tile, built on IHP SG13G2 with sg13_lv devices for a supply of 1.08 to 1.32 V and 0 to 70 C. Binary
cells of 40 nA units are steered into the summing node of a transimpedance amplifier, whose output
drives one crossbar row from 0.5 V at code 0 to 0.85 V at code 255. The three most significant cells
carry 4-bit trims of 0.2 LSB steps, which the channel sets itself after every reset by comparing
each top cell with the cells below it. The switch drivers are gated-D latches whose outputs rise
fast and fall slowly, so that one switch of a pair is on before its partner turns off and every
cascode stays in saturation.

```
 IREF ─► lc_bias ──vbn,vcas──► lc_array (250 units, 3 half units, 12 trim sources, rounding source)
                 ──bias────►          │ switch pairs          │ trim switches (static)
 CLK,RST_N,D[7:0] ─► lc_cal ─code,cal,rnd─► lc_driver x10 ─►  │
                     (SystemVerilog) ─trims─────────────────────┘
                        ▲ comp          SUM ─► lc_tia (lc_ota, Rf, Cf) ─► ROW ─► row load
                        └── lc_comp (auto-zeroed preamp, StrongARM) ◄── ROW
                                        DUMP ◄─ lc_dump (lc_ota follower of VREF)
```

| Block | Function |
|---|---|
| lc_bias | Regulated cascode bias of the unit array from IREF, with a start-up booster and the bias currents of the amplifiers and the comparator |
| lc_array | 250 unit sources with their cascodes and NMOS switch pairs, the half-unit, trim, calibration and rounding sources, drawn in layout |
| lc_driver | Gated-D latch switch driver with a high crossover, one per cell and one each for the calibration and rounding sources |
| lc_tia | Two-stage Miller OTA (lc_ota) with a 34.3 kOhm rppd feedback resistor and 1 pF in parallel |
| lc_dump | lc_ota as a follower of VREF that takes the off-side currents on DUMP |
| lc_comp | Two auto-zeroed preamplifier stages, a StrongARM latch and an SR latch |
| lc_cal | Input register, code multiplexer, trim registers and calibration sequencer in SystemVerilog |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDDA | supply | analog supply |
| VDDD | supply | driver and logic supply, at the same voltage as VDDA |
| VSS | supply | ground |
| IREF | in | 1 uA reference current, sunk by the channel. The decision noise below holds for a reference as noisy as the testbenches' own, a 2 um by 4 um PMOS mirror fed by a noiseless 1 uA |
| VREF | in | 0.5 V summing-node reference, no DC current |
| CLK | in | 1 MHz clock |
| RST_N | in | reset, active low, calibration starts on its release |
| D7 to D0 | in | input code, registered on the rising clock edge |
| ROW | out | row voltage, 0.5 V plus 1.372 mV per code step at nominal rppd |
| CAL_DONE | out | high from the end of calibration until the next reset |

ROW is specified into one crossbar row, 2 pF of cap_cmim to ground through 1 kOhm of rppd with no DC
path.

## Operation

### Power-up

RST_N must be held low while the supplies ramp and for at least 8 us afterwards, which is the time
the bias needs to bring vbn and vcas within 0.1 percent of their final values (startup_vbn below).
The testbenches apply IREF and VREF from the start of the supply ramp. CLK starts with them too,
except in the decks of the whole channel, which hold it low until two cycles before reset release.

### Calibration

Calibration starts when RST_N is released and needs no host action. The comparator auto-zeroes
for 3 cycles, and then cells 5, 6 and 7 are trimmed in that order, each by six trials. The first
four are a successive approximation that starts with the most significant trim bit. The fifth tries
the code one above the result and keeps it if ROW is still lower, and the sixth tries the result
itself and drops it by one code if ROW is higher, which undoes a final code that one noisy decision
left a code from its target. Each trial takes three cycles. The top cell is on alone with its trial
code while the comparator auto-zeroes on ROW, from the falling edge that brings the code to the
switches until the second rising edge after it. Then the cells below it, the calibration unit and a
0.1 LSB rounding source are on instead, and at the next rising edge the latch decides whether the
trial code is kept, which it is when ROW was lower with the top cell alone. The logic reads the
decision on the falling edge that brings the next trial's code. CAL_DONE rises 58 cycles after
reset release, the comparator is unbiased, and the trims hold until the next reset. D is ignored
during calibration, and ROW follows the trial codes.

### Normal conversion

After CAL_DONE has risen, D is registered on each rising edge of CLK, the drivers pass it to the
switches on the following falling edge, and ROW settles within that half period. Off-side cell
currents flow into DUMP, which lc_dump holds at VREF, so a switch pair in its crossover connects its
cell to DUMP and SUM but never connects ROW to SUM.

### Reset

While RST_N is low the trims sit at mid code (8), CAL_DONE is low, and the comparator is biased
and auto-zeroes on ROW. Every output of lc_cal takes its reset value as soon as RST_N is low, with no
clock edge needed. D bypasses the input register and reaches the switch drivers directly, which pass
it on the next falling clock edge, so a code set up on the rising edge reaches ROW half a period
later. The untrimmed transfer can be read in this state. Asserting RST_N at any time discards the
trims, and its release starts a new calibration from code 0.

## Electrical characteristics

Each figure is given at the three corners of the sign-off configuration.

| Corner | MOS | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss | slow | 1.08 V | 0 C | worst case |
| ff | fast | 1.32 V | 70 C | best case |

A row that names a supply or temperature holds it at every corner with the corner's process and
passives. The Source column says how the circuit was simulated. Extracted array means lc_array as
extracted from its drawn layout, with every other block as a schematic with estimated wire loads and
the trim logic in Icarus through d_cosim where the row needs it. Schematic means a bench without the
array. The Trim column gives the trims in effect, where raw is mid code as in reset. Rows over
mismatch give the worst of six fixed-seed samples at the corner, and the model's rows the worst of
four. Model means the real-number model of model/lc_channel.sv in Icarus, with its weights and
settling from DC and step runs of the extracted array at the corner and sample. The Run column
refers to the runs below.

| Run | What ran |
|---|---|
| sign-off | the clean-clone sign-off run at commit 1ed29bb (`.ci/run`, which runs `signoff run` on signoff/lc_array.toml and signoff/lerpcurrent.toml) |
| mismatch | `make mismatch` at commit e20bb5e, 100 samples a corner, recorded in Major-carry DNL and trim codes over mismatch (doc/mismatch.md) |

### Transfer and linearity

| Figure | Limit | tt | ss | ff | Source | Trim | Run |
|---|---|---|---|---|---|---|---|
| ROW at code 0 | none | 0.5003 V | 0.5003 V | 0.5005 V | extracted array | calibrated | sign-off |
| ROW at code 255 (function_fs) | 0.84 to 0.86 V at tt | 0.851 V | 0.881 V | 0.821 V | extracted array | calibrated | sign-off |
| LSB | none | 1.375 mV | 1.494 mV | 1.255 mV | extracted array | calibrated | sign-off |
| Major-carry DNL without mismatch (function_cal) | at most 0.5 LSB | 0.081 LSB | 0.084 LSB | 0.078 LSB | extracted array | calibrated | sign-off |
| Major-carry DNL over mismatch (dnl_cal) | at most 0.5 LSB | 0.134 LSB | 0.122 LSB | 0.148 LSB | extracted array | calibrated | sign-off |
| Major-carry DNL over mismatch (dnl_raw) | reported | 0.462 LSB | 0.452 LSB | 0.426 LSB | extracted array | raw | sign-off |
| Major-carry DNL at 70 C over mismatch, trims found at 0 C (drift) | at most 0.5 LSB | 0.194 LSB | 0.142 LSB | 0.208 LSB | extracted array, DC source currents | calibrated | sign-off |
| Major-carry DNL over mismatch, with comparator offset and noise (model_carry) | at most 0.5 LSB | 0.189 LSB | 0.235 LSB | 0.203 LSB | model | calibrated | sign-off |
| 99th percentile of the worst major carry over 1000 power-ups a sample, each with fresh decision noise (model_carry_powerups) | at most 0.5 LSB | 0.348 LSB | 0.375 LSB | 0.368 LSB | model | calibrated | sign-off |
| Power-ups with a major carry over 0.5 LSB (model_carry_over) | reported | 0 % | 0 % | 0 % | model | calibrated | sign-off |
| Full-ramp INL over mismatch (model_inl, stretch) | at most 0.5 LSB | 0.114 LSB | 0.186 LSB | 0.123 LSB | model | calibrated | sign-off |
| SFDR of a 2.01 kHz sine at 1 MS/s over mismatch (model_sfdr, stretch) | at least 48 dB | 68.0 dB | 65.2 dB | 67.7 dB | model | calibrated | sign-off |
| Model against transistors, worst major-carry DNL difference (model_agree) | at most 0.15 LSB at tt | 0.209 LSB, unmet | | | model and extracted array | raw and calibrated | sign-off |
| Top cells' weights from the raw carries against the forced trim states (agree_draw) | at most 0.05 LSB at tt | 0.0082 LSB | | | extracted array | raw and each trim bit alone | sign-off |

Full scale follows the absolute value of the rppd feedback resistor, which moves by 10 percent at
the slow and fast corners, so its limit holds at tt alone. DNL is taken against the LSB of the same
run, (ROW(255) - ROW(0)) / 255, and major-carry DNL is the worst magnitude over the carries from
codes 1, 3, 7, 15, 31, 63 and 127. The drift row replays the calibration's search on the source
currents of the array at 0 C and reads the carries at 70 C, with the comparator and the TIA left
out. Over 100 samples a corner in the mismatch run the trimmed carries read at 70 C stay within
0.251 LSB.

The model's carry DNL holds the comparator's worst residual offset and its decision noise of 0.15 to
0.17 LSB rms from the noise estimate, so a wrong decision near a tie moves a carry by a 0.2 LSB trim
step. The search retries each cell's final code from both sides, so over 1000 power-ups of each
sample the worst major carry never exceeded 0.5 LSB, and its 99th percentile stayed within 0.375
LSB. The sine has 33 cycles in 16384 samples. The agreement compares
the model and the transistors on one mismatch draw at tt, three samples of 0.209, 0.161 and 0.152
LSB. Before trim they differ by at most 0.032 LSB. After trim they end on different trim codes, cell
7 one code apart in samples 1 and 2 and cells 6 and 7 one code apart each in sample 3, and the
decisions behind those codes have not been read from the run. The row stays unmet.

### Calibration

| Figure | Limit | tt | ss | ff | Source | Trim | Run |
|---|---|---|---|---|---|---|---|
| Reset release to CAL_DONE (cal_time) | at most 64 cycles | 58 | 58 | 58 | extracted array, logic in Icarus | during calibration | sign-off |
| Residual comparator offset over mismatch (comp_offset) | at most 0.07 mV | 0.0166 mV | 0.0244 mV | 0.0127 mV | schematic | none | sign-off |
| Noise of one trim decision at 3 sigma (cal_noise) | at most 0.17 LSB | 0.462 LSB | 0.443 LSB | 0.509 LSB | estimate from .noise, extracted array | raw | sign-off |
| Weight error of cells 5 to 7 (top_weights) | at most 0.35 LSB | 0.050 LSB | 0.115 LSB | 0.032 LSB | extracted array | raw | sign-off |
| Trim step error (trim_steps) | at most 5 % | 2.4 % | 2.3 % | 2.5 % | extracted array | each trim bit alone | sign-off |
| Widest gap between trim codes (trim_gap) | at most 0.22 LSB | 0.207 LSB | 0.207 LSB | 0.208 LSB | extracted array | every trim code | sign-off |
| Trim span, code 15 less code 0 (trim_span) | at least 3.0 LSB | 3.069 LSB | 3.065 LSB | 3.071 LSB | extracted array | codes 0 and 15 | sign-off |

The decision noise misses its limit at every corner and stays printed as unmet. ngspice devices are
silent in transient, so the figure is an estimate from two .noise analyses of the comparator's
phases. The transistor rows of calibrated DNL above do not contain it, and the model's rows do. The
attempts to reduce it are listed in the Design review.

### Dynamics

| Figure | Limit | tt | ss | ff | Source | Trim | Run |
|---|---|---|---|---|---|---|---|
| 127 to 128 step to 0.5 LSB at 1.08 V and 0 C (settle) | at most 800 ns | 17.8 ns | 24.3 ns | 14.5 ns | extracted array | raw | sign-off |
| 127 to 128 step to 0.1 LSB (settle_fine) | at most 250 ns | 131 ns | 95 ns | 142 ns | extracted array | raw | sign-off |
| 0 to 255 step to 0.5 LSB at 1.08 V and 0 C (settle_full) | at most 800 ns | 276 ns | 352 ns | 196 ns | extracted array | raw | sign-off |
| Net glitch impulse at 127 to 128 (glitch) | at most 200 pV s | 21.1 pV s | 61.4 pV s | 44.9 pV s | extracted array | raw | sign-off |
| Lowest switch source node of cells 5 to 7 (driver_cascode) | at least 0.3 V | 0.478 V | 0.450 V | 0.479 V | extracted array | raw | sign-off |
| Crossover of cell 7's switch gates over VDDD (driver_crossover) | at least 0.85 | 0.9999 | 0.9998 | 0.9999 | extracted array | raw | sign-off |

Settling is timed from the falling clock edge that applies the new code. The glitch impulse is the
integral over one clock period of ROW against an ideal step at that edge.

### Stability, gain and start-up

| Figure | Limit | tt | ss | ff | Source | Trim | Run |
|---|---|---|---|---|---|---|---|
| TIA loop phase margin, codes 0 and 255 (tia_pm) | at least 55 deg | 81.7 deg | 85.5 deg | 77.0 deg | extracted array | raw | sign-off |
| DUMP follower phase margin (dump_pm) | at least 55 deg | 79.9 deg | 83.6 deg | 76.3 deg | extracted array | raw | sign-off |
| Bias regulator phase margin (bias_pm) | at least 55 deg | 76.2 deg | 73.5 deg | 80.0 deg | extracted array | raw | sign-off |
| Preamplifier phase margin in auto-zero (preamp_pm) | at least 55 deg | 86.7 deg | 86.0 deg | 87.6 deg | schematic | none | sign-off |
| TIA loop gain at 10 Hz at 1.08 V (tia_dc_gain) | at least 68 dB | 79.9 dB | 79.5 dB | 78.4 dB | extracted array | raw | sign-off |
| Bias settling after the supply ramp (startup_vbn) | at most 8 us | 3.05 us | 3.72 us | 6.50 us | extracted array | raw | sign-off |
| OTA pairs and tails above saturation at 1.08 V (ota_headroom) | at least 0.05 V | 0.129 V | 0.075 V | 0.170 V | extracted array | raw | sign-off |
| Bias regulator pair and tail above saturation at 1.08 V (bias_headroom) | at least 0.05 V | 0.188 V | 0.081 V | 0.285 V | extracted array | raw | sign-off |

The phase margins of the TIA and the DUMP follower are the worse of the comparator auto-zeroing and
holding.

### Trim logic

| Figure | Limit | Figure | Source | Run |
|---|---|---|---|---|
| Failed checks of the self-checking logic bench over 500 weight sets (logic_bench) | 0 | 0 | lc_cal in Icarus around the model | sign-off |
| Unknown output bits after reset (logic_reset) | 0 | 0 | lc_cal in Icarus | sign-off |
| Detailed-route violations plus kit DRC errors, density rules left out (flow_violations) | 0 | 0 | stock flow, routed | sign-off |
| Worst setup or hold slack at the slow corner, 5 % derate (flow_slack_slow) | at least 0 | 0.281 ns | stock flow, routed | sign-off |
| Worst setup or hold slack at the fast corner, 5 % derate (flow_slack_fast) | at least 0 | 0.026 ns | stock flow, routed | sign-off |
| Hold time of the switch drivers after the rising clock edge (driver.hold_ns) | none | 0.30, 0.42 and 0.20 ns at tt, ss and ff | extracted array, schematic drivers | sign-off |

The flow holds bits, cal and rnd for the drivers' worst hold time after the clock edge, and its
slack is judged with one corner loaded at a time. The kit's density rules hold over a whole chip
and its fill, and fail on the block alone.

### Supply current

| Figure | Limit | tt | ss | ff | Source | Trim | Run |
|---|---|---|---|---|---|---|---|
| Full scale, comparator idle (idd_fs, idd_fs_corners) | at most 45 uA | 32.9 uA | 32.0 uA | 33.4 uA | extracted array | calibrated | sign-off |
| Calibration, comparator active (idd_cal) | at most 45 uA | 39.9 uA | 38.7 uA | 40.6 uA | extracted array, logic in Icarus | during calibration | sign-off |
| Power of lc_cal, vectorless, at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries | none | | 4.26 uW | 6.12 uW | stock flow, routed | | sign-off |

Supply current is the sum over VDDA and VDDD. The idle figure is the mean over 0.6 us at code 255
at the end of the top run, and the active figure the mean over the trials of cells 6 and 7. lc_cal
runs in Icarus and draws no current in these runs, so its share comes from the stock flow's power
report, with OpenSTA's default activity and the 1 MHz clock toggling every cycle. At tt the channel
without lc_cal takes 39.4 uW at full scale, and lc_cal adds up to 4.6 uA.

## Area

| Block | Area | How it was found |
|---|---|---|
| lc_array | 33218 um2 | drawn, from the sign-off of lc_array |
| lc_comp | 10200 um2 | estimate |
| lc_bias | 3600 um2 | estimate |
| lc_dump with its lc_ota | 3300 um2 | estimate |
| lc_tia with its lc_ota | 2400 um2 | estimate |
| lc_driver, ten | 600 um2 | estimate |
| standard cells of lc_top | 400 um2 | estimate |
| lc_cal | 6472 um2 of cells in a core of 17088 um2 | stock flow at 30 % utilisation |
| channel | 70800 um2 | drawn array, estimates and the flow's core |

The blocks other than lc_array are not drawn yet. Their estimates add up the footprints of the
devices in cells/*.sp and multiply the sum by 1.40, the ratio of the drawn array's area to the same
sum over cells/lc_array.sp. Each MOS finger counts as its width plus 1 um by its length plus 1 um,
each cap_cmim and rppd as its width plus 1 um by its length plus 1 um, and each standard cell at its
size in the kit's LEF. The capacitors, which are most of lc_comp, lc_dump and lc_tia, are counted
beside the devices, although a MIM capacitor can be placed over them.

The drawn array passes DRC and matches its schematic in LVS (1242 devices and 49 ports). No N+
area lies farther than 20 um from a substrate tie (latchup_ties) and no line is closer than its
wide-metal space (wide_metal_space), both measured on the layout in the sign-off run.

![drawn array](lc_array.png)

The drawn array, rendered from build/gds/lc_array.gds by layout/plot.py.

## Plots

The plots are written by python/lerpcurrent/plots.py from the folders of a sign-off run and of
`make mismatch`. Each plot's source must be present, or the script fails and names the missing file.

![127 to 128 and 0 to 255 steps](steps.png)

The 127 to 128 and 0 to 255 steps from the step bench of the sign-off run, at tt (1.2 V, 27 C) and
ss (1.08 V, 0 C), extracted array with trims at mid code. The 127 to 128 step is drawn against the
settled level of code 128 in LSB of the same run, with the 0.5 LSB band dotted, and its switching
spike leaves the plotted range.

![TIA loop gain and phase](tia_loop.png)

The TIA loop gain and phase at tt from the tia_loop bench of the sign-off run, extracted array with
trims at mid code, at codes 0 and 255 with the comparator auto-zeroing (az high) and holding
(az low).

![worst major-carry DNL over mismatch](mismatch_dnl.png)

The worst major-carry DNL of each of 100 mismatch samples a corner from the mismatch run, before
trim, trimmed and read at 0 C, and trimmed at 0 C and read at 70 C. The figures are from the drift
bench's DC source currents of the extracted array with the calibration's search replayed, so the
comparator's offset and noise and the TIA's settling are not in them. The dotted line is the
specification's 0.5 LSB.

![model transfer, INL and DNL](model_ramp.png)

The calibrated transfer over the full ramp with its end-point INL and DNL, from the model bench of
the sign-off run at tt, four mismatch samples, with the comparator's offset and decision noise.

![model sine spectrum](model_spectrum.png)

The spectrum of the 2.01 kHz sine at 1 MS/s, 33 cycles in 16384 samples, from the model bench of
the sign-off run at tt sample 1, against the tone's level.
