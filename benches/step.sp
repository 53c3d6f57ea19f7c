analog core stepped from bench codes: 127 to 128 and 0 to 255

.include cells/lc_tia.sp
.include cells/lc_dump.sp
.include benches/step_stimulus.inc

* supplies and references
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
vbench vbench 0 pwl(0 0 1u {vdd})
iref_in pref 0 1u
xref_diode pref pref vbench vbench sg13_lv_pmos w=2u l=4u ng=1
xref_out iref pref vbench vbench sg13_lv_pmos w=2u l=4u ng=1
vref_in vref_source 0 0.5
xref_r vref_source vref 0 rppd w=0.5u l=19u b=0

* clock and code through 500 Ohm with 2 ns edges
xclk_r clk_source clk 0 rppd w=0.5u l=0.9u b=0
xd0_r d0_source d0 0 rppd w=0.5u l=0.9u b=0
xd1_r d1_source d1 0 rppd w=0.5u l=0.9u b=0
xd2_r d2_source d2 0 rppd w=0.5u l=0.9u b=0
xd3_r d3_source d3 0 rppd w=0.5u l=0.9u b=0
xd4_r d4_source d4 0 rppd w=0.5u l=0.9u b=0
xd5_r d5_source d5 0 rppd w=0.5u l=0.9u b=0
xd6_r d6_source d6 0 rppd w=0.5u l=0.9u b=0
xd7_r d7_source d7 0 rppd w=0.5u l=0.9u b=0

* analog core with the comparator idle on ROW
xbias vdda 0 iref 0 vbn vcas ib_tia ib_dump ib_comp lc_bias
xtia vdda 0 vref sum row ib_tia lc_tia
xdump vdda 0 vref dump ib_dump lc_dump
xcomp vdda 0 row ib_comp 0 0 comp_out lc_comp
xarray 0 vbn vcas sum dump
+ q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 qcal qbcal qrnd qbrnd
+ 0 vddd 0 vddd 0 vddd vddd 0 0 vddd 0 vddd 0 vddd vddd 0 0 vddd 0 vddd 0 vddd vddd 0
+ lc_array

* switch drivers, fed as in lc_top
xclock clock clk vddd 0 sg13g2_buf_4
xbuf0 b0 d0 vddd 0 sg13g2_buf_1
xbuf1 b1 d1 vddd 0 sg13g2_buf_1
xbuf2 b2 d2 vddd 0 sg13g2_buf_1
xbuf3 b3 d3 vddd 0 sg13g2_buf_1
xbuf4 b4 d4 vddd 0 sg13g2_buf_1
xbuf5 b5 d5 vddd 0 sg13g2_buf_1
xbuf6 b6 d6 vddd 0 sg13g2_buf_1
xbuf7 b7 d7 vddd 0 sg13g2_buf_1
xdriver0 vddd 0 clock b0 q0 qb0 lc_driver
xdriver1 vddd 0 clock b1 q1 qb1 lc_driver
xdriver2 vddd 0 clock b2 q2 qb2 lc_driver
xdriver3 vddd 0 clock b3 q3 qb3 lc_driver
xdriver4 vddd 0 clock b4 q4 qb4 lc_driver
xdriver5 vddd 0 clock b5 q5 qb5 lc_driver
xdriver6 vddd 0 clock b6 q6 qb6 lc_driver
xdriver7 vddd 0 clock b7 q7 qb7 lc_driver
xdrivercal vddd 0 clock 0 qcal qbcal lc_driver
xdriverrnd vddd 0 clock 0 qrnd qbrnd lc_driver

* row load
xrow_r row row_load 0 rppd w=0.5u l=1.9u b=0
xrow_c row_load 0 cap_cmim w=36u l=36u

* wire load estimates
cwire_clock clock 0 100f
cwire_b0 b0 0 10f
cwire_b1 b1 0 10f
cwire_b2 b2 0 10f
cwire_b3 b3 0 10f
cwire_b4 b4 0 10f
cwire_b5 b5 0 10f
cwire_b6 b6 0 10f
cwire_b7 b7 0 10f
cwire_ib_tia ib_tia 0 20f
cwire_ib_dump ib_dump 0 20f
cwire_ib_comp ib_comp 0 20f
cwire_vref vref 0 50f
cwire_row row 0 50f

.control
set num_threads=1
save row clk d0 d1 d2 d3 d4 d5 d6 d7
tran 1n 17u 0 5n
set wr_singlescale
set wr_vecnames
wrdata step.txt row clk d0 d1 d2 d3 d4 d5 d6 d7
.endc
.end
