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
