operating points and TIA DC loop gain at codes 0 and 255

* The TIA is opened at its OTA output as in the tia_loop bench, whose feedback network repeats
* that of lc_tia. The comparator sits idle on ROW, as in normal operation.

.include cells/lc_dump.sp

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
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

* comparator idle
vlow low_source 0 0
xenable comp_en low_source vddd 0 sg13g2_buf_1
xaz az low_source vddd 0 sg13g2_buf_1
xstrobe strobe low_source vddd 0 sg13g2_buf_1

* analog core
xbias vdda 0 iref comp_en vbn vcas ib_tia ib_dump ib_comp lc_bias
xarray 0 vbn vcas sum dump
+ code codeb code codeb code codeb code codeb code codeb code codeb code codeb code codeb 0 high 0 high
+ 0 high 0 high 0 high high 0
+ 0 high 0 high 0 high high 0
+ 0 high 0 high 0 high high 0
+ lc_array
xdump vdda 0 vref dump ib_dump lc_dump

* TIA opened at the OTA output
xota vdda 0 vref sum out ib_tia lc_ota
vprobe row out dc 0 ac 0
iprobe 0 row dc 0 ac 0
xfeedback_r row sum 0 rppd w=1u l=8.34u b=13
xfeedback_c row sum cap_cmim w=25.8u l=25.8u

* row load and comparator
xrow_r row row_load 0 rppd w=1u l=3.6u b=0
xrow_c row_load 0 cap_cmim w=36.4u l=36.4u
xcomp vdda 0 row ib_comp az strobe comp_out lc_comp
xcomp_next comp_next comp_out vddd 0 sg13g2_buf_1

.control
set num_threads=1
save vdda row out sum dump vbn vcas i(vprobe)

op
let supply = v(vdda)
set supply_value = "$&supply"
set codes = ( fs code0 )
set devices = ( xota.xm_inp xota.xm_inn xota.xm_tail
+ xdump.xota.xm_inp xdump.xota.xm_inn xdump.xota.xm_tail
+ xbias.xpp xbias.xpn xbias.xpt )
set labels = ( tia_inp tia_inn tia_tail dump_inp dump_inn dump_tail
+ bias_inp bias_inn bias_tail )
set worst_ota_value = 1000
set worst_bias_value = 1000
set worst_gain_value = 1000

foreach index 1 2
  set code = $codes[$index]
  let level = $supply_value * (2 - $index)
  let levelb = $supply_value - level
  alter vcode dc = $&level
  alter vcodeb dc = $&levelb

  * headroom, drain-source voltage above saturation
  op
  let row_level = v(row)
  echo "row_{$code}_v = $&row_level"
  let worst_ota = $worst_ota_value
  let worst_bias = $worst_bias_value
  foreach item 1 2 3 4 5 6 7 8 9
    set device = $devices[$item]
    set label = $labels[$item]
    let vds = @n.{$device}.nsg13_lv_pmos[vds]
    let vdsat = @n.{$device}.nsg13_lv_pmos[vdss]
    let headroom = vds - vdsat
    echo "headroom_{$label}_{$code}_v = $&headroom"
    if $item < 7
      let worst_ota = min(worst_ota, headroom)
    else
      let worst_bias = min(worst_bias, headroom)
    end
  end
  set worst_ota_value = "$&worst_ota"
  set worst_bias_value = "$&worst_bias"

  * DC loop gain, voltage injection then current injection
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac lin 1 10 10
  let voltage_gain = -v(out) / v(row)
  set voltage_plot = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac lin 1 10 10
  let current_gain = i(vprobe) / (1 - i(vprobe))
  let tv = {$voltage_plot}.voltage_gain
  let loop = (tv * current_gain - 1) / (2 + tv + current_gain)
  let gain_db = db(loop)
  alter iprobe ac = 0
  echo "tia_dc_gain_{$code}_db = $&gain_db"
  let worst_gain = min($worst_gain_value, gain_db)
  set worst_gain_value = "$&worst_gain"
end

echo "ota_headroom_v = $worst_ota_value"
echo "bias_headroom_v = $worst_bias_value"
echo "tia_dc_gain_db = $worst_gain_value"
.endc

.end
