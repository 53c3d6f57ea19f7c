switch drivers and array through the 127 to 128 carry and back

.include cells/lc_tia.sp
.include cells/lc_dump.sp
.include benches/driver_stimulus.inc

* supplies and references
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
iref_in pref 0 1u
xref_diode pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1
xref_out iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1
xbias vdda 0 iref 0 vbn vcas ib_tia ib_dump ib_comp lc_bias
xcomp_load ib_comp ib_comp vdda vdda sg13_lv_pmos w=2u l=4u ng=1
vref_in vref_src 0 0.5
xref_r vref_src vref 0 rppd w=0.5u l=20u b=0

* summing node, dump node and row
xtia vdda 0 vref sum row ib_tia lc_tia
xdump vdda 0 vref dump ib_dump lc_dump
xrow_r row row_c 0 rppd w=0.5u l=2u b=0
xrow_c row_c 0 cap_cmim w=36u l=36u

* clock
* Rising edges at 0.5 us plus whole periods. Codes change 0.1 us after a rising edge
* and reach the switches on the next falling edge.
rclock clock_source clock_in 1k
xclock_buffer clock clock_in vddd 0 sg13g2_buf_1

* codes 0, 127, 128, 127
vlow low_src 0 pwl(0 0 10.6u 0 10.601u {vdd} 11.6u {vdd} 11.601u 0 12.6u 0 12.601u {vdd})
vhigh high_src 0 pwl(0 0 11.6u 0 11.601u {vdd} 12.6u {vdd} 12.601u 0)
vzero zero_src 0 0
rlow low_src low_in 1k
rhigh high_src high_in 1k
rzero zero_src zero_in 1k
xlow_buffer low low_in vddd 0 sg13g2_buf_1
xhigh_buffer high high_in vddd 0 sg13g2_buf_1
xzero_buffer zero zero_in vddd 0 sg13g2_buf_1

* drivers
xdriver0 vddd 0 clock low q0 qb0 lc_driver
xdriver1 vddd 0 clock low q1 qb1 lc_driver
xdriver2 vddd 0 clock low q2 qb2 lc_driver
xdriver3 vddd 0 clock low q3 qb3 lc_driver
xdriver4 vddd 0 clock low q4 qb4 lc_driver
xdriver5 vddd 0 clock low q5 qb5 lc_driver
xdriver6 vddd 0 clock low q6 qb6 lc_driver
xdriver7 vddd 0 clock high q7 qb7 lc_driver
xdriver_cal vddd 0 clock zero qcal qbcal lc_driver
xdriver_rnd vddd 0 clock zero qrnd qbrnd lc_driver

* hold of the latch
* Ten more drivers hang on a clock buffer as in lc_top, each loaded by the gates of a switch
* pair of cell 7's size. Their data rise 40 ps apart around the rising edge at 10.5 us, and the
* first of the later ones to keep its old value sets the hold time from the buffer's input,
* where the trim logic's clock is taken.
xhold_clock_buffer hold_clock clock_in vddd 0 sg13g2_buf_4
cwire_hold_clock hold_clock 0 100f
vhold0 hold_source0 0 pwl(0 0 1.049994e-05 0 1.050094e-05 {vdd})
rhold0 hold_source0 hold_in0 1k
xhold_buffer0 hold_d0 hold_in0 vddd 0 sg13g2_buf_1
xhold0 vddd 0 hold_clock hold_d0 hold_q0 hold_qb0 lc_driver
xhold_on0 0 hold_q0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
xhold_off0 0 hold_qb0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
vhold1 hold_source1 0 pwl(0 0 1.049998e-05 0 1.050098e-05 {vdd})
rhold1 hold_source1 hold_in1 1k
xhold_buffer1 hold_d1 hold_in1 vddd 0 sg13g2_buf_1
xhold1 vddd 0 hold_clock hold_d1 hold_q1 hold_qb1 lc_driver
xhold_on1 0 hold_q1 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
xhold_off1 0 hold_qb1 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
vhold2 hold_source2 0 pwl(0 0 1.050002e-05 0 1.050102e-05 {vdd})
rhold2 hold_source2 hold_in2 1k
xhold_buffer2 hold_d2 hold_in2 vddd 0 sg13g2_buf_1
xhold2 vddd 0 hold_clock hold_d2 hold_q2 hold_qb2 lc_driver
xhold_on2 0 hold_q2 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
xhold_off2 0 hold_qb2 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
vhold3 hold_source3 0 pwl(0 0 1.050006e-05 0 1.050106e-05 {vdd})
rhold3 hold_source3 hold_in3 1k
xhold_buffer3 hold_d3 hold_in3 vddd 0 sg13g2_buf_1
xhold3 vddd 0 hold_clock hold_d3 hold_q3 hold_qb3 lc_driver
xhold_on3 0 hold_q3 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
xhold_off3 0 hold_qb3 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
vhold4 hold_source4 0 pwl(0 0 1.05001e-05 0 1.05011e-05 {vdd})
rhold4 hold_source4 hold_in4 1k
xhold_buffer4 hold_d4 hold_in4 vddd 0 sg13g2_buf_1
xhold4 vddd 0 hold_clock hold_d4 hold_q4 hold_qb4 lc_driver
xhold_on4 0 hold_q4 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
xhold_off4 0 hold_qb4 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
vhold5 hold_source5 0 pwl(0 0 1.050014e-05 0 1.050114e-05 {vdd})
rhold5 hold_source5 hold_in5 1k
xhold_buffer5 hold_d5 hold_in5 vddd 0 sg13g2_buf_1
xhold5 vddd 0 hold_clock hold_d5 hold_q5 hold_qb5 lc_driver
xhold_on5 0 hold_q5 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
xhold_off5 0 hold_qb5 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
vhold6 hold_source6 0 pwl(0 0 1.050018e-05 0 1.050118e-05 {vdd})
rhold6 hold_source6 hold_in6 1k
xhold_buffer6 hold_d6 hold_in6 vddd 0 sg13g2_buf_1
xhold6 vddd 0 hold_clock hold_d6 hold_q6 hold_qb6 lc_driver
xhold_on6 0 hold_q6 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
xhold_off6 0 hold_qb6 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
vhold7 hold_source7 0 pwl(0 0 1.050022e-05 0 1.050122e-05 {vdd})
rhold7 hold_source7 hold_in7 1k
xhold_buffer7 hold_d7 hold_in7 vddd 0 sg13g2_buf_1
xhold7 vddd 0 hold_clock hold_d7 hold_q7 hold_qb7 lc_driver
xhold_on7 0 hold_q7 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
xhold_off7 0 hold_qb7 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
vhold8 hold_source8 0 pwl(0 0 1.050026e-05 0 1.050126e-05 {vdd})
rhold8 hold_source8 hold_in8 1k
xhold_buffer8 hold_d8 hold_in8 vddd 0 sg13g2_buf_1
xhold8 vddd 0 hold_clock hold_d8 hold_q8 hold_qb8 lc_driver
xhold_on8 0 hold_q8 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
xhold_off8 0 hold_qb8 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
vhold9 hold_source9 0 pwl(0 0 1.05003e-05 0 1.05013e-05 {vdd})
rhold9 hold_source9 hold_in9 1k
xhold_buffer9 hold_d9 hold_in9 vddd 0 sg13g2_buf_1
xhold9 vddd 0 hold_clock hold_d9 hold_q9 hold_qb9 lc_driver
xhold_on9 0 hold_q9 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
xhold_off9 0 hold_qb9 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1

* array, trims at mid code
xarray 0 vbn vcas sum dump
+ q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 qcal qbcal qrnd qbrnd
+ 0 vddd 0 vddd 0 vddd vddd 0
+ 0 vddd 0 vddd 0 vddd vddd 0
+ 0 vddd 0 vddd 0 vddd vddd 0
+ lc_array

.control
set num_threads=1
save v(clock_in) v(hold_d0) v(hold_q0) v(hold_d1) v(hold_q1) v(hold_d2) v(hold_q2) v(hold_d3) v(hold_q3) v(hold_d4) v(hold_q4)
save v(hold_d5) v(hold_q5) v(hold_d6) v(hold_q6) v(hold_d7) v(hold_q7) v(hold_d8) v(hold_q8) v(hold_d9) v(hold_q9)
save v(vddd) v(clock) v(q7) v(qb7) v(q6) v(qb6) v(xarray.common5) v(xarray.common6) v(xarray.common7) v(sum) v(dump) v(row)
* Start every node at zero with the supply, because the operating point at zero supply
* takes minutes at ss and the transient after it stalls.
tran 5n 13.5u 9u 20n uic

* lowest switch source node through the carry and back
let common_low = min(min(v(xarray.common5), v(xarray.common6)), v(xarray.common7))
meas tran common_min min common_low from=11.9u to=13.5u
echo "vcasc_min_v = $&common_min"

* crossover of cell 7 on the carry up and back down
meas tran cross_up_time when v(q7)=v(qb7) rise=1 from=11.9u
meas tran cross_up find v(q7) at=cross_up_time
meas tran cross_down_time when v(q7)=v(qb7) fall=1 from=12.9u
meas tran cross_down find v(q7) at=cross_down_time
meas tran supply find v(vddd) at=12u
let cross_min = min(cross_up, cross_down)
let cross_ratio = cross_min / supply
echo "cross7_v = $&cross_min"
echo "cross7_ratio = $&cross_ratio"

* delays from the falling clock edge at the driver
let half = supply / 2
meas tran edge_up when v(clock)=half fall=1 from=11.9u
meas tran q7_rise when v(q7)=half rise=1 from=11.9u
meas tran qb7_fall when v(qb7)=half fall=1 from=11.9u
meas tran edge_down when v(clock)=half fall=1 from=12.9u
meas tran q7_fall when v(q7)=half fall=1 from=12.9u
meas tran qb7_rise when v(qb7)=half rise=1 from=12.9u
let rise_delay = max(q7_rise - edge_up, qb7_rise - edge_down) * 1e9
let fall_delay = max(qb7_fall - edge_up, q7_fall - edge_down) * 1e9
echo "rise_delay_ns = $&rise_delay"
echo "fall_delay_ns = $&fall_delay"

* hold time of the latch, counted from the later drivers down
meas tran clock_edge when v(clock_in)=half rise=1 from=10.4u
let hold = 1
let holding = 1
let leaked = 0
foreach i 9 8 7 6 5 4 3 2 1 0
  let data_edge = -1
  let data_q = -1
  meas tran data_edge when v(hold_d$i)=half rise=1 from=10.4u
  meas tran data_q find v(hold_q$i) at=10.9u
  if data_edge < 0 | data_q < 0
    let holding = 0
    let leaked = -1
  end
  if data_q > half
    let holding = 0
    let leaked = leaked + 1
  end
  if holding
    let hold = (data_edge - clock_edge) * 1e9
  end
end
* A figure only when one driver at least has kept its value and one has not.
if leaked > 0 & hold < 1
  echo "hold_ns = $&hold"
else
  echo "the hold drivers do not bracket the hold time"
end
.endc
.end
