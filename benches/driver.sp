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

* array, trims at mid code
xarray 0 vbn vcas sum dump
+ q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 qcal qbcal qrnd qbrnd
+ 0 vddd 0 vddd 0 vddd vddd 0
+ 0 vddd 0 vddd 0 vddd vddd 0
+ 0 vddd 0 vddd 0 vddd vddd 0
+ lc_array

.control
set num_threads=1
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
.endc
.end
