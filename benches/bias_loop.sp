bias regulator loop gain with the array on the gate line

* lc_bias_opened repeats lc_bias with the regulator's output, the drains of xpn and xno, on
* its own port amp, so that the probe sits between the amplifier and the gate line. A test
* compares the two netlists.

.include cells/lc_tia.sp
.include cells/lc_dump.sp

.subckt lc_bias_opened VDDA VSS IREF comp_en amp vbn vcas ib_tia ib_dump ib_comp
xr1_a rs1 vbn ra1 VSS sg13_lv_nmos w=25u l=9u ng=25
xr1_b ra1 vbn rb1 VSS sg13_lv_nmos w=25u l=9u ng=25
xr1_c rb1 vbn VSS VSS sg13_lv_nmos w=25u l=9u ng=25
xrc IREF vcas rs1 VSS sg13_lv_nmos w=3.2u l=0.5u ng=1
xpt tail pgate VDDA VDDA sg13_lv_pmos w=32u l=4u ng=4
xpp ota_d IREF tail tail sg13_lv_pmos w=32u l=2u ng=4
xpn amp vcas tail tail sg13_lv_pmos w=32u l=2u ng=4
xnd ota_d ota_d VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xno amp ota_d VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xrdamp IREF vcas VSS rppd w=0.5u l=77u b=9
xsensen1 boost IREF sense VSS sg13_lv_nmos w=0.15u l=10u ng=1
xsensen2 sense IREF VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
xsensep boost IREF VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u ng=1
xboost vbn boost VDDA VDDA sg13_lv_pmos w=0.5u l=1u ng=1
xsp1 sp1 vbn sp2 VSS sg13_lv_nmos w=3.65u l=3u ng=1
xsp2 sp2 vbn sp3 VSS sg13_lv_nmos w=3.65u l=3u ng=1
xsp3 sp3 vbn VSS VSS sg13_lv_nmos w=3.65u l=3u ng=1
xspc pgate vcas sp1 VSS sg13_lv_nmos w=2u l=1u ng=1
xpd pgate pgate VDDA VDDA sg13_lv_pmos w=8u l=4u ng=1
xpv vcas pgate VDDA VDDA sg13_lv_pmos w=8u l=4u ng=1
xcd vcas vcas cm VSS sg13_lv_nmos w=1u l=1u ng=1
xcm cm vcas VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1
xt1 t1 vbn t2 VSS sg13_lv_nmos w=7.3u l=3u ng=1
xt2 t2 vbn t3 VSS sg13_lv_nmos w=7.3u l=3u ng=1
xt3 t3 vbn VSS VSS sg13_lv_nmos w=7.3u l=3u ng=1
xtc ib_tia vcas t1 VSS sg13_lv_nmos w=2u l=1u ng=1
xd1 d1 vbn d2 VSS sg13_lv_nmos w=7.3u l=3u ng=1
xd2 d2 vbn d3 VSS sg13_lv_nmos w=7.3u l=3u ng=1
xd3 d3 vbn VSS VSS sg13_lv_nmos w=7.3u l=3u ng=1
xdc ib_dump vcas d1 VSS sg13_lv_nmos w=2u l=1u ng=1
xc1 c1 vbn c2 VSS sg13_lv_nmos w=7.3u l=3u ng=1
xc2 c2 vbn c3 VSS sg13_lv_nmos w=7.3u l=3u ng=1
xc3 c3 vbn VSS VSS sg13_lv_nmos w=7.3u l=3u ng=1
xcc cs vcas c1 VSS sg13_lv_nmos w=2u l=1u ng=1
xcen ib_comp comp_en cs VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref_in pref 0 1u
xref_diode pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1
xref_out iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1
vref_in vref_source 0 0.5
xref_r vref_source vref 0 rppd w=0.5u l=20u b=0

* comparator idle
vlow low_source 0 0
xenable comp_en low_source vddd 0 sg13g2_buf_1
xaz az low_source vddd 0 sg13g2_buf_1
xstrobe strobe low_source vddd 0 sg13g2_buf_1

* bias opened at the regulator output
xbias vdda 0 iref comp_en amp vbn vcas ib_tia ib_dump ib_comp lc_bias_opened
vprobe vbn amp dc 0 ac 0
iprobe 0 vbn dc 0 ac 0

* loads of the bias lines, code 0 with trims at mid code
vhigh high_source 0 {vdd}
rhigh high_source high 1k
xarray 0 vbn vcas sum dump
+ 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high
+ 0 high 0 high 0 high high 0
+ 0 high 0 high 0 high high 0
+ 0 high 0 high 0 high high 0
+ lc_array
xtia vdda 0 vref sum row ib_tia lc_tia
xdump vdda 0 vref dump ib_dump lc_dump
xrow_r row row_load 0 rppd w=1u l=3.6u b=0
xrow_c row_load 0 cap_cmim w=36.4u l=36.4u
xcomp vdda 0 row ib_comp az strobe comp_out lc_comp
xcomp_next comp_next comp_out vddd 0 sg13g2_buf_1

.control
set num_threads=1
save vbn amp vcas iref i(vprobe)
op
let vbn_level = v(vbn)
let vcas_level = v(vcas)
let iref_level = v(iref)
echo "vbn_v = $&vbn_level"
echo "vcas_v = $&vcas_level"
echo "iref_v = $&iref_level"

* voltage injection, then current injection
alter vprobe ac = 1
ac dec 40 1 100meg
let voltage_gain = -v(amp) / v(vbn)
set voltage_plot = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 100meg
let current_gain = i(vprobe) / (1 - i(vprobe))
let tv = {$voltage_plot}.voltage_gain
let loop = (tv * current_gain - 1) / (2 + tv + current_gain)

* unity gain and phase margin
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let unity = -1
let phase_unity = -1000
meas ac unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase at=unity
let pm = 180 + phase_unity
let ugf = unity / 1e6
let dc_gain = loop_db[0]
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
echo "dc_gain_db = $&dc_gain"
.endc

.end
