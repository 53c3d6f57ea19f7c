comparator first stage in its auto-zero loop

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference current and row level
iref 0 iref 1u
rref iref 0 1g
vrow row_source 0 0.67
xrow row_source row 0 rppd w=1u l=3.7u b=0  ; about 1 kOhm

* bias, with the array's gate load
xbias vdda 0 iref comp_en vbn vcas vdda vdda ib_comp lc_bias
cvbn vbn 0 45p  ; estimate of the array's unit gates
cvcas vcas 0 2p  ; estimate of the array's cascode gates
ven enable 0 {vdd}
xen comp_en enable vddd 0 sg13g2_buf_1

* comparator with its own switches open
vaz az_source 0 0
xaz az az_source vddd 0 sg13g2_buf_1
vstrobe strobe_source 0 0
xstrobe strobe strobe_source vddd 0 sg13g2_buf_1
xcomp vdda 0 row ib_comp az strobe out lc_comp
xload next out vdda 0 sg13g2_inv_1

* The cell's own switches are held open and copies of them close the auto-zero loop,
* so that the probe can sit in series with the feedback switch.
vprobe probe xcomp.stage1 dc 0 ac 1
iprobe 0 probe dc 0 ac 0
xfeedback_n probe vdda xcomp.sample 0 sg13_lv_nmos w=0.15u l=0.3u ng=1
xfeedback_p probe 0 xcomp.sample vdda sg13_lv_pmos w=0.15u l=0.3u ng=1
xsample_ref_n xcomp.ref vdda xcomp.sample_ref 0 sg13_lv_nmos w=0.15u l=0.3u ng=1
xsample_ref_p xcomp.ref 0 xcomp.sample_ref vdda sg13_lv_pmos w=0.15u l=0.3u ng=1
xheld_n xcomp.stage1 vdda xcomp.stage1_held 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xheld_p xcomp.stage1 0 xcomp.stage1_held vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
xclamp_p_n xcomp.clamp vdda xcomp.latch_p 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xclamp_p_p xcomp.clamp 0 xcomp.latch_p vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
xclamp_n_n xcomp.clamp vdda xcomp.latch_n 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xclamp_n_p xcomp.clamp 0 xcomp.latch_n vdda sg13_lv_pmos w=0.15u l=0.13u ng=1

.control
save probe xcomp.stage1 xcomp.sample xcomp.ref ib_comp i(vprobe)
op
print v(xcomp.stage1) v(xcomp.sample) v(xcomp.ref) v(ib_comp)

* voltage injection, then current injection
ac dec 40 1k 1g
let v_voltage = v(probe)
let i_voltage = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 1g
let v_current = v(probe)
let i_current = i(vprobe)
let loop = -1/(1-1/(2*(ac1.i_voltage*v_current - ac1.v_voltage*i_current) + ac1.v_voltage + i_current))

let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity
let pm = 180 + phase_at_unity
let gain_db = loop_db[0]
let unity_mhz = unity/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&unity_mhz"
echo "dc_gain_db = $&gain_db"
.endc

.end
