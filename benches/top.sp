whole channel from the supply ramp: raw carries, calibration, trimmed carries, full scale

.model lc_cal_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/lc_cal_cosim.vvp"])
.include cells/lc_tia.sp
.include cells/lc_dump.sp
.include cells/lc_top.sp
.include benches/top_stimulus.inc

* supplies, ramped together
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
vbench vbench 0 pwl(0 0 1u {vdd})

* 1 uA reference from a pmos mirror, 0.5 V reference through 10 kOhm
iref_in pref 0 1u
xref_diode pref pref vbench vbench sg13_lv_pmos w=2u l=4u ng=1
xref_out iref pref vbench vbench sg13_lv_pmos w=2u l=4u ng=1
vref_in vref_source 0 0.5
xref_r vref_source vref 0 rppd w=0.5u l=19u b=0

* clock, reset and code through 500 Ohm with 2 ns edges
xclk_r clk_source clk 0 rppd w=0.5u l=0.9u b=0
xrst_r rst_n_source rst_n 0 rppd w=0.5u l=0.9u b=0
xd0_r d0_source d0 0 rppd w=0.5u l=0.9u b=0
xd1_r d1_source d1 0 rppd w=0.5u l=0.9u b=0
xd2_r d2_source d2 0 rppd w=0.5u l=0.9u b=0
xd3_r d3_source d3 0 rppd w=0.5u l=0.9u b=0
xd4_r d4_source d4 0 rppd w=0.5u l=0.9u b=0
xd5_r d5_source d5 0 rppd w=0.5u l=0.9u b=0
xd6_r d6_source d6 0 rppd w=0.5u l=0.9u b=0
xd7_r d7_source d7 0 rppd w=0.5u l=0.9u b=0

xdut vdda vddd 0 iref vref clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 row cal_done lc_top

* row load
xrow_r row row_load 0 rppd w=0.5u l=1.9u b=0
xrow_c row_load 0 cap_cmim w=36u l=36u
ccal_done cal_done 0 20f

.control
set num_threads=1
* keep the default truncation tolerance, which the bridges of the trim logic would cut to 1
set xtrtol=7
save row clk rst_n cal_done d0 d1 d2 d3 d4 d5 d6 d7 vdda#branch vddd#branch
* calibration trace: trims, decisions and the comparator's inner nodes
save xdut.comp_en xdut.az xdut.strobe xdut.comp_buf xdut.bcal xdut.brnd xdut.vbn xdut.vcas xdut.sum xdut.dump xdut.xcomp.sample xdut.xcomp.stage1 xdut.xcomp.stage1_held xdut.xcomp.stage2_p xdut.xcomp.stage2_n xdut.t5_0 xdut.t5_1 xdut.t5_2 xdut.t5_3 xdut.t6_0 xdut.t6_1 xdut.t6_2 xdut.t6_3 xdut.t7_0 xdut.t7_1 xdut.t7_2 xdut.t7_3
tran 2n 103u 0 20n
set wr_singlescale
set wr_vecnames
wrdata top.txt row clk rst_n cal_done d0 d1 d2 d3 d4 d5 d6 d7
wrdata calibration.txt row clk xdut.comp_en xdut.az xdut.strobe xdut.comp_buf xdut.bcal xdut.brnd xdut.vbn xdut.vcas xdut.sum xdut.dump xdut.xcomp.sample xdut.xcomp.stage1 xdut.xcomp.stage1_held xdut.xcomp.stage2_p xdut.xcomp.stage2_n xdut.t5_0 xdut.t5_1 xdut.t5_2 xdut.t5_3 xdut.t6_0 xdut.t6_1 xdut.t6_2 xdut.t6_3 xdut.t7_0 xdut.t7_1 xdut.t7_2 xdut.t7_3

* A failed measure keeps the value it had, so each starts negative and a miss cannot pass.
let release = 0
let done = -1
meas tran release when v(rst_n)=0.5 rise=1
meas tran done when v(cal_done)=0.5 rise=1
let cycles = ceil((done - release) / 1u)
echo "done_cycles = $&cycles"

let idd = -(i(vdda) + i(vddd))
let idd_full = -1
meas tran idd_full avg idd from=102.3u to=102.9u
let idd_ua = idd_full * 1e6
echo "idd_fs_ua = $&idd_ua"

* supply current with the comparator active, averaged over the trials of cells 6 and 7
let idd_search = -1
let search_from = release + 25u
let search_to = done - 1u
meas tran idd_search avg idd from=$&search_from to=$&search_to
let idd_cal_ua = idd_search * 1e6
echo "idd_cal_ua = $&idd_cal_ua"
.endc
.end
