bias start-up from the supply ramp with the array on its lines

.include cells/lc_tia.sp
.include cells/lc_dump.sp

* supply and references
vdda vdda 0 pwl(0 0 1u {vdd})
iref_in pref 0 1u
xref_diode pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1
xref_out iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1
vref_in vref_src 0 0.5
xref_r vref_src vref 0 rppd w=0.5u l=20u b=0

* bias and its loads
xbias vdda 0 iref 0 vbn vcas ib_tia ib_dump ib_comp lc_bias
xtia vdda 0 vref sum row ib_tia lc_tia
xdump vdda 0 vref dump ib_dump lc_dump
xrowr row rowc 0 rppd w=0.5u l=2u b=0
xrowc rowc 0 cap_cmim w=36u l=36u

* code 0 with trims at mid code
vhi hi 0 {vdd}
xarray 0 vbn vcas sum dump
+ 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi
+ 0 hi 0 hi 0 hi hi 0 0 hi 0 hi 0 hi hi 0 0 hi 0 hi 0 hi hi 0
+ lc_array
xcomp_load ib_comp ib_comp vdda vdda sg13_lv_pmos w=2u l=4u ng=1

.control
set num_threads=1
tran 20n 30u
meas tran vbn_final find v(vbn) at=29u
meas tran vcas_final find v(vcas) at=29u
let vbn_error = abs(v(vbn) - vbn_final) / vbn_final
let vcas_error = abs(v(vcas) - vcas_final) / vcas_final
meas tran vbn_settle when vbn_error=1e-3 cross=last
meas tran vcas_settle when vcas_error=1e-3 cross=last
let settle = max(vbn_settle, vcas_settle) * 1e6
echo "bias_settle_us = $&settle"
echo "vbn_v = $&vbn_final"
echo "vcas_v = $&vcas_final"
.endc
.end
