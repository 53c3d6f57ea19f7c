TIA and DUMP follower loop gain with the array at codes 0 and 255, comparator auto-zero on and off

* Two copies of the channel's analog core share the bench sources. Copy a opens the TIA at
* its OTA output and holds DUMP with lc_dump, copy b holds SUM and ROW with lc_tia and opens
* the DUMP follower at its OTA output. The opened TIA repeats the feedback network of lc_tia,
* which does not bring its OTA output out, so the two must be kept equal.

.include cells/lc_tia.sp
.include cells/lc_dump.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vtia vdda_tia 0 {vdd}
vdump vdda_dump 0 {vdd}

* references
iref_in ref_gate 0 1u
xref_diode ref_gate ref_gate vdda vdda sg13_lv_pmos w=2u l=4u ng=1
xref_a iref_a ref_gate vdda vdda sg13_lv_pmos w=2u l=4u ng=1
xref_b iref_b ref_gate vdda vdda sg13_lv_pmos w=2u l=4u ng=1
vref_in vref_source 0 0.5
xvref_a vref_source vref_a 0 rppd w=0.5u l=20u b=0
xvref_b vref_source vref_b 0 rppd w=0.5u l=20u b=0

* switch gates
* Code 255 first, then code 0. Trims at mid code, calibration unit and rounding source off.
vcode code_source 0 {vdd}
vcodeb codeb_source 0 0
vhigh high_source 0 {vdd}
rcode code_source code 1k
rcodeb codeb_source codeb 1k
rhigh high_source high 1k

* comparator controls
* az is high for both codes, then low.
ven enable_source 0 {vdd}
vaz az_source 0 {vdd}
vstrobe strobe_source 0 0
xenable comp_en enable_source vddd 0 sg13g2_buf_1
xaz az az_source vddd 0 sg13g2_buf_1
xstrobe strobe strobe_source vddd 0 sg13g2_buf_1

* copy a, TIA opened
xbias_a vdda 0 iref_a comp_en vbn_a vcas_a ib_tia_a ib_dump_a ib_comp_a lc_bias
xarray_a 0 vbn_a vcas_a sum_a dump_a
+ code codeb code codeb code codeb code codeb code codeb code codeb code codeb code codeb 0 high 0 high
+ 0 high 0 high 0 high high 0
+ 0 high 0 high 0 high high 0
+ 0 high 0 high 0 high high 0
+ lc_array
xota_a vdda 0 vref_a sum_a out_a ib_tia_a lc_ota
vprobe_a row_a out_a dc 0 ac 0
iprobe_a 0 row_a dc 0 ac 0
xfeedback_r_a row_a sum_a 0 rppd w=1u l=8.34u b=13
xfeedback_c_a row_a sum_a cap_cmim w=25.8u l=25.8u
xrow_r_a row_a row_load_a 0 rppd w=1u l=3.6u b=0
xrow_c_a row_load_a 0 cap_cmim w=36.4u l=36.4u
xcomp_a vdda 0 row_a ib_comp_a az strobe comp_out_a lc_comp
xcomp_next_a comp_next_a comp_out_a vddd 0 sg13g2_buf_1
xdump_a vdda_dump 0 vref_a dump_a ib_dump_a lc_dump

* copy b, DUMP follower opened
xbias_b vdda 0 iref_b comp_en vbn_b vcas_b ib_tia_b ib_dump_b ib_comp_b lc_bias
xarray_b 0 vbn_b vcas_b sum_b dump_b
+ code codeb code codeb code codeb code codeb code codeb code codeb code codeb code codeb 0 high 0 high
+ 0 high 0 high 0 high high 0
+ 0 high 0 high 0 high high 0
+ 0 high 0 high 0 high high 0
+ lc_array
xtia_b vdda_tia 0 vref_b sum_b row_b ib_tia_b lc_tia
xrow_r_b row_b row_load_b 0 rppd w=1u l=3.6u b=0
xrow_c_b row_load_b 0 cap_cmim w=36.4u l=36.4u
xcomp_b vdda 0 row_b ib_comp_b az strobe comp_out_b lc_comp
xcomp_next_b comp_next_b comp_out_b vddd 0 sg13g2_buf_1
xota_b vdda 0 vref_b dump_b out_b ib_dump_b lc_ota
vprobe_b dump_b out_b dc 0 ac 0
iprobe_b 0 dump_b dc 0 ac 0
xdecouple_b dump_b 0 cap_cmim w=36.4u l=36.4u

* comparator nodes held with az low
* An operating point with az low puts the nodes that the auto-zero switches isolate at their
* leakage levels, and the first stage then sits far from its auto-zeroed point. With az low each
* of them is tied through 1 TH to the level that az high gave it, which holds it at DC and leaves
* it open from 10 Hz, the sweep's lowest frequency. With az high the ties are open (1e15 Ohm).
lhold_sample_a xcomp_a.sample hold_sample_a 1e12
rhold_sample_a hold_sample_a level_sample_a 1e15
vhold_sample_a level_sample_a 0 0
lhold_reference_a xcomp_a.sample_ref hold_reference_a 1e12
rhold_reference_a hold_reference_a level_reference_a 1e15
vhold_reference_a level_reference_a 0 0
lhold_stage1_a xcomp_a.stage1_held hold_stage1_a 1e12
rhold_stage1_a hold_stage1_a level_stage1_a 1e15
vhold_stage1_a level_stage1_a 0 0
lhold_sample_b xcomp_b.sample hold_sample_b 1e12
rhold_sample_b hold_sample_b level_sample_b 1e15
vhold_sample_b level_sample_b 0 0
lhold_reference_b xcomp_b.sample_ref hold_reference_b 1e12
rhold_reference_b hold_reference_b level_reference_b 1e15
vhold_reference_b level_reference_b 0 0
lhold_stage1_b xcomp_b.stage1_held hold_stage1_b 1e12
rhold_stage1_b hold_stage1_b level_stage1_b 1e15
vhold_stage1_b level_stage1_b 0 0

.control
set num_threads=1
save vdda row_a out_a sum_a row_b sum_b dump_a dump_b out_b i(vprobe_a) i(vprobe_b) i(vtia) i(vdump)
+ xcomp_a.sample xcomp_a.sample_ref xcomp_a.stage1 xcomp_a.stage1_held
+ xcomp_b.sample xcomp_b.sample_ref xcomp_b.stage1_held

* auto-zeroed levels of the comparator nodes
op
let supply = v(vdda)
set supply_value = "$&supply"
set holds = ( sample_a reference_a stage1_a sample_b reference_b stage1_b )
set held_nodes = ( xcomp_a.sample xcomp_a.sample_ref xcomp_a.stage1_held
+ xcomp_b.sample xcomp_b.sample_ref xcomp_b.stage1_held )
foreach index 1 2 3 4 5 6
  set hold = $holds[$index]
  set node = $held_nodes[$index]
  let level = v({$node})
  alter vhold_{$hold} dc = $&level
end
set codes = ( fs code0 )
set first = 1

foreach az high low
  foreach index 1 2
    set name = {$codes[$index]}_az_{$az}
    let level = $supply_value * (2 - $index)
    let levelb = $supply_value - level
    alter vcode dc = $&level
    alter vcodeb dc = $&levelb

    * operating point of the closed cells
    * The first state, code 255 with az high, is that of the operating point above, whose ties
    * are open, so its levels are read there and not solved again from zero.
    if $first eq 0
      op
    end
    set first = 0
    let row = v(row_b)
    let sum = v(sum_b)
    let dump = v(dump_a)
    let sample = v(xcomp_a.sample)
    let stage1 = v(xcomp_a.stage1)
    let tia_current = -i(vtia) * 1e6
    let dump_current = -i(vdump) * 1e6
    echo "row_{$name}_v = $&row"
    echo "sum_{$name}_v = $&sum"
    echo "dump_{$name}_v = $&dump"
    echo "comp_sample_{$name}_v = $&sample"
    echo "comp_stage1_{$name}_v = $&stage1"
    echo "tia_idd_{$name}_ua = $&tia_current"
    echo "dump_idd_{$name}_ua = $&dump_current"

    * voltage injection, then current injection
    alter vprobe_a ac = 1
    alter vprobe_b ac = 1
    alter iprobe_a ac = 0
    alter iprobe_b ac = 0
    ac dec 40 10 1g
    let tia_voltage = -v(out_a) / v(row_a)
    let dump_voltage = -v(out_b) / v(dump_b)
    set voltage_plot = $curplot
    alter vprobe_a ac = 0
    alter vprobe_b ac = 0
    alter iprobe_a ac = 1
    alter iprobe_b ac = 1
    ac dec 40 10 1g
    let tia_current_gain = i(vprobe_a) / (1 - i(vprobe_a))
    let dump_current_gain = i(vprobe_b) / (1 - i(vprobe_b))
    let tv = {$voltage_plot}.tia_voltage
    let dv = {$voltage_plot}.dump_voltage
    let tia_loop = (tv * tia_current_gain - 1) / (2 + tv + tia_current_gain)
    wrdata tia_loop_{$name}.txt tia_loop
    let dump_loop = (dv * dump_current_gain - 1) / (2 + dv + dump_current_gain)
    alter iprobe_a ac = 0
    alter iprobe_b ac = 0

    * unity gain and phase margin
    let tia_db = db(tia_loop)
    let tia_phase = 180 / pi * cph(tia_loop)
    let dump_db = db(dump_loop)
    let dump_phase = 180 / pi * cph(dump_loop)
    let tia_unity = -1
    let tia_phase_unity = -1000
    let dump_unity = -1
    let dump_phase_unity = -1000
    meas ac tia_unity when tia_db=0 fall=1
    meas ac tia_phase_unity find tia_phase at=tia_unity
    meas ac dump_unity when dump_db=0 fall=1
    meas ac dump_phase_unity find dump_phase at=dump_unity
    let tia_pm = 180 + tia_phase_unity
    let dump_pm = 180 + dump_phase_unity
    let tia_ugf = tia_unity / 1e6
    let dump_ugf = dump_unity / 1e6
    let tia_dc = tia_db[0]
    let dump_dc = dump_db[0]
    echo "tia_pm_{$name}_deg = $&tia_pm"
    echo "tia_ugf_{$name}_mhz = $&tia_ugf"
    echo "tia_dc_gain_{$name}_db = $&tia_dc"
    echo "dump_pm_{$name}_deg = $&dump_pm"
    echo "dump_ugf_{$name}_mhz = $&dump_ugf"
    echo "dump_dc_gain_{$name}_db = $&dump_dc"
    set tia_pm_{$name} = "$&tia_pm"
    set dump_pm_{$name} = "$&dump_pm"
  end

  * az low, comparator nodes held
  alter vaz dc = 0
  foreach hold $holds
    alter rhold_{$hold} = 1
  end
end

let pm_az_high = min($tia_pm_fs_az_high, $tia_pm_code0_az_high)
let pm_az_low = min($tia_pm_fs_az_low, $tia_pm_code0_az_low)
let pm = min(pm_az_high, pm_az_low)
let dump_pm_az_high = min($dump_pm_fs_az_high, $dump_pm_code0_az_high)
let dump_pm_az_low = min($dump_pm_fs_az_low, $dump_pm_code0_az_low)
let dump_pm = min(dump_pm_az_high, dump_pm_az_low)
echo "pm_az_high_deg = $&pm_az_high"
echo "pm_az_low_deg = $&pm_az_low"
echo "pm_deg = $&pm"
echo "dump_pm_az_high_deg = $&dump_pm_az_high"
echo "dump_pm_az_low_deg = $&dump_pm_az_low"
echo "dump_pm_deg = $&dump_pm"
.endc

.end
