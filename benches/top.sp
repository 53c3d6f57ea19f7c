whole channel from the supply ramp: raw carries, calibration, trimmed carries, full scale

.model lc_cal_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/lc_cal_cosim.vvp"])
.include cells/lc_tia.sp
.include cells/lc_dump.sp
.include cells/lc_top.sp
.include benches/top_stimulus.inc
.include benches/top_circuit.inc

.control
set num_threads=1
* keep the default truncation tolerance, which the bridges of the trim logic would cut to 1
set xtrtol=7
save row clk rst_n cal_done d0 d1 d2 d3 d4 d5 d6 d7 vdda#branch vddd#branch
* calibration trace: trims, decisions and the comparator's inner nodes
save xdut.comp_en xdut.az xdut.strobe xdut.comp_buf xdut.bcal xdut.brnd xdut.vbn xdut.vcas xdut.sum xdut.dump xdut.xcomp.sample xdut.xcomp.stage1 xdut.xcomp.stage1_held xdut.xcomp.stage2_p xdut.xcomp.stage2_n xdut.t5_0 xdut.t5_1 xdut.t5_2 xdut.t5_3 xdut.t6_0 xdut.t6_1 xdut.t6_2 xdut.t6_3 xdut.t7_0 xdut.t7_1 xdut.t7_2 xdut.t7_3
tran 2n 103u 0 100n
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
