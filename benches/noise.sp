comparator-input noise of a trim decision, an estimate from .noise

.include cells/lc_tia.sp
.include cells/lc_dump.sp

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref_in pref 0 1u
xref_diode pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1
xref_out iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1
vref_in vref_source 0 dc 0.5 ac 1
xref_r vref_source vref 0 rppd w=0.5u l=19u b=0

* comparator controls, biased with the latch idle
ven enable_source 0 {vdd}
xenable comp_en enable_source vddd 0 sg13g2_buf_1
vaz az_source 0 0
xaz az az_source vddd 0 sg13g2_buf_1
vstrobe strobe_source 0 0
xstrobe strobe strobe_source vddd 0 sg13g2_buf_1

* analog core
xbias vdda 0 iref comp_en vbn vcas ib_tia ib_dump ib_comp lc_bias
xtia vdda 0 vref sum row ib_tia lc_tia
xdump vdda 0 vref dump ib_dump lc_dump
xcomp vdda 0 row ib_comp az strobe comp_out lc_comp
xcomp_next comp_next comp_out vddd 0 sg13g2_inv_1
xrow_r row row_load 0 rppd w=0.5u l=1.9u b=0
xrow_c row_load 0 cap_cmim w=36u l=36u

* The auto-zero switches are open in phase B, which leaves the sampling nodes without a DC
* path. Ideal inductors in parallel with them hold the operating point of phase A at DC and
* are open from 1 kHz up, so the small-signal circuit is that of phase B.
lhold_sample xcomp.stage1 xcomp.sample 1e9
lhold_reference xcomp.ref xcomp.sample_ref 1e9
lhold_stage1 xcomp.stage1 xcomp.stage1_held 1e9
lhold_latch_p xcomp.clamp xcomp.latch_p 1e9
lhold_latch_n xcomp.clamp xcomp.latch_n 1e9

* stored input of phase A as the decision sees it, ROW less the first-stage input over the divider
estored stored_input 0 xcomp.sample_ref xcomp.sample 1
eprobe probe stored_input row 0 1

* switch gates, phase B of cell 7 first
* Cells 0 to 6 with the calibration unit and the rounding source, trims at mid code. Phase A
* turns cell 7 on alone.
vlower lower_source 0 {vdd}
vlowerb lowerb_source 0 0
vtop top_source 0 0
vtopb topb_source 0 {vdd}
vextra extra_source 0 {vdd}
vextrab extrab_source 0 0
vhigh high 0 {vdd}
rlower lower_source lower 1k
rlowerb lowerb_source lowerb 1k
rtop top_source top 1k
rtopb topb_source topb 1k
rextra extra_source extra 1k
rextrab extrab_source extrab 1k
xarray 0 vbn vcas sum dump
+ lower lowerb lower lowerb lower lowerb lower lowerb lower lowerb lower lowerb lower lowerb
+ top topb extra extrab extra extrab
+ 0 high 0 high 0 high high 0
+ 0 high 0 high 0 high high 0
+ 0 high 0 high 0 high high 0
+ lc_array

.csparam supply = {vdd}
btemperature temperature 0 v = temper

.control
set num_threads=1
set filetype=binary

* phase B, auto-zero switches open
op
let level_b = v(row)
let kelvin = v(temperature) + 273.15
echo "level_b = $&level_b" > levels.txt
echo "kelvin = $&kelvin" >> levels.txt
ac dec 20 1k 1g
let latch_gain = (v(xcomp.latch_p) - v(xcomp.latch_n))/v(row)
let stage1_gain = v(xcomp.stage1)/v(row)
wrdata ac_b.txt latch_gain stage1_gain
let divider = mag(v(xcomp.sample)[0]/v(row)[0])
let inverse = 1/divider
echo "divider = $&divider" >> levels.txt
alter estored gain = $&inverse
noise v(xcomp.latch_p,xcomp.latch_n) vref_in dec 10 1k 1g 1
setplot noise1
write latch_b.raw

* phase A, cell 7 alone with the auto-zero switches closed
alter vlower dc = 0
alter vlowerb dc = $&supply
alter vextra dc = 0
alter vextrab dc = $&supply
alter vtop dc = $&supply
alter vtopb dc = 0
alter vaz dc = $&supply
op
let level_a = v(row)
echo "level_a = $&level_a" >> levels.txt
ac dec 20 1k 1g
let stored_gain = v(probe)/v(row)
wrdata ac_a.txt stored_gain
noise v(probe) vref_in dec 10 1k 1g 1
setplot noise3
write stored_a.raw
noise v(xcomp.stage1,xcomp.stage1_held) vref_in dec 10 1k 1g
setplot noise5
wrdata held_a.txt onoise_spectrum
noise v(xcomp.latch_p,xcomp.latch_n) vref_in dec 10 1k 1g
setplot noise7
wrdata clamp_a.txt onoise_spectrum

* codes 0 and 255, trims at mid code, for the LSB
alter vtop dc = 0
alter vtopb dc = $&supply
op
let level_zero = v(row)
echo "level_zero = $&level_zero" >> levels.txt
alter vlower dc = $&supply
alter vlowerb dc = 0
alter vtop dc = $&supply
alter vtopb dc = 0
op
let level_full = v(row)
echo "level_full = $&level_full" >> levels.txt
.endc
.end
