TIA and DUMP follower loop gain with the array at codes 0 and 255, comparator auto-zero on and off

* The TIA is opened at its OTA output and the DUMP follower at its OTA output, each by a probe
* of zero DC, so both loops close at DC and one copy of the core serves both. The opened TIA
* repeats the feedback network of lc_tia and the opened follower repeats lc_dump, which do not
* bring their OTA outputs out, so each must be kept equal to its cell.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vtia vdda_tia 0 {vdd}
vdump vdda_dump 0 {vdd}

* references
iref_in ref_gate 0 1u
xref_diode ref_gate ref_gate vdda vdda sg13_lv_pmos w=2u l=4u ng=1
xref_out iref ref_gate vdda vdda sg13_lv_pmos w=2u l=4u ng=1
vref_in vref_source 0 0.5
xvref vref_source vref 0 rppd w=0.5u l=20u b=0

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

* analog core
xbias vdda 0 iref comp_en vbn vcas ib_tia ib_dump ib_comp lc_bias
xarray 0 vbn vcas sum dump
+ code codeb code codeb code codeb code codeb code codeb code codeb code codeb code codeb 0 high 0 high
+ 0 high 0 high 0 high high 0
+ 0 high 0 high 0 high high 0
+ 0 high 0 high 0 high high 0
+ lc_array

* TIA opened
xota vdda_tia 0 vref sum out ib_tia lc_ota
vprobe row out dc 0 ac 0
iprobe 0 row dc 0 ac 0
xfeedback_r row sum 0 rppd w=1u l=8.34u b=13
xfeedback_c row sum cap_cmim w=25.8u l=25.8u

* row load and comparator
xrow_r row row_load 0 rppd w=1u l=3.6u b=0
xrow_c row_load 0 cap_cmim w=36.4u l=36.4u
xcomp vdda 0 row ib_comp az strobe comp_out lc_comp
xcomp_next comp_next comp_out vddd 0 sg13g2_buf_1

* DUMP follower opened
xdump_ota vdda_dump 0 vref dump dump_out ib_dump lc_ota
vdump_probe dump dump_out dc 0 ac 0
idump_probe 0 dump dc 0 ac 0
xdecouple dump 0 cap_cmim w=36.4u l=36.4u

* comparator nodes held with az low
* An operating point with az low puts the nodes that the auto-zero switches isolate at their
* leakage levels, and the first stage then sits far from its auto-zeroed point. With az low each
* of them is tied through 1 TH to the level that az high gave it, which holds it at DC and leaves
* it open from 10 Hz, the sweep's lowest frequency. With az high the ties are open (1e15 Ohm).
lhold_sample xcomp.sample hold_sample 1e12
rhold_sample hold_sample level_sample 1e15
vhold_sample level_sample 0 0
lhold_reference xcomp.sample_ref hold_reference 1e12
rhold_reference hold_reference level_reference 1e15
vhold_reference level_reference 0 0
lhold_stage1 xcomp.stage1_held hold_stage1 1e12
rhold_stage1 hold_stage1 level_stage1 1e15
vhold_stage1 level_stage1 0 0

.control
set num_threads=1
option keepopinfo
save vdda row out sum dump dump_out i(vprobe) i(vdump_probe) i(vtia) i(vdump)
+ xcomp.sample xcomp.sample_ref xcomp.stage1 xcomp.stage1_held
set holds = ( sample reference stage1 )
set held_nodes = ( xcomp.sample xcomp.sample_ref xcomp.stage1_held )
set codes = ( fs code0 )
let supply = @vdda[dc]
set supply_value = "$&supply"
set first = 1

* Each ac sweep solves its own operating point, and keepopinfo keeps it, so the levels are read
* from the first sweep of each state and no separate op is run.
foreach az high low
  foreach index 1 2
    set name = {$codes[$index]}_az_{$az}
    let level = $supply_value * (2 - $index)
    let levelb = $supply_value - level
    alter vcode dc = $&level
    alter vcodeb dc = $&levelb

    * TIA voltage injection
    alter vprobe ac = 1
    ac dec 40 10 1g
    alter vprobe ac = 0
    let tia_voltage = -v(out) / v(row)
    set tia_voltage_plot = $curplot
    setplot previous
    let row = v(row)
    let sum = v(sum)
    let dump = v(dump)
    let sample = v(xcomp.sample)
    let stage1 = v(xcomp.stage1)
    let tia_current = -i(vtia) * 1e6
    let dump_current = -i(vdump) * 1e6
    echo "row_{$name}_v = $&row"
    echo "sum_{$name}_v = $&sum"
    echo "dump_{$name}_v = $&dump"
    echo "comp_sample_{$name}_v = $&sample"
    echo "comp_stage1_{$name}_v = $&stage1"
    echo "tia_idd_{$name}_ua = $&tia_current"
    echo "dump_idd_{$name}_ua = $&dump_current"

    * auto-zeroed levels of the comparator nodes
    if $first eq 1
      foreach item 1 2 3
        set hold = $holds[$item]
        set node = $held_nodes[$item]
        let held = v({$node})
        alter vhold_{$hold} dc = $&held
      end
    end
    set first = 0

    * TIA current injection
    alter iprobe ac = 1
    ac dec 40 10 1g
    alter iprobe ac = 0
    let tia_current_gain = i(vprobe) / (1 - i(vprobe))
    let tv = {$tia_voltage_plot}.tia_voltage
    let tia_loop = (tv * tia_current_gain - 1) / (2 + tv + tia_current_gain)
    wrdata tia_loop_{$name}.txt tia_loop
    set tia_loop_plot = $curplot

    * DUMP voltage injection, then current injection
    alter vdump_probe ac = 1
    ac dec 40 10 1g
    alter vdump_probe ac = 0
    let dump_voltage = -v(dump_out) / v(dump)
    set dump_voltage_plot = $curplot
    alter idump_probe ac = 1
    ac dec 40 10 1g
    alter idump_probe ac = 0
    let dump_current_gain = i(vdump_probe) / (1 - i(vdump_probe))
    let dv = {$dump_voltage_plot}.dump_voltage
    let dump_loop = (dv * dump_current_gain - 1) / (2 + dv + dump_current_gain)
    let tia_loop = {$tia_loop_plot}.tia_loop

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
