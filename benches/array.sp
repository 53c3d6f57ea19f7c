array weights, each cell on alone with the trims at mid code

.include cells/lc_bias.sp

* supply and reference
vdda vdda 0 {vdd}
iref_in pref 0 1u
xref_diode pref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1
xref_out iref pref vdda vdda sg13_lv_pmos w=2u l=4u ng=1

* bias with the OTA and comparator bias inputs as its loads, comparator idle
xbias vdda 0 iref 0 vbn vcas ib_tia ib_dump ib_comp lc_bias
xtia_load ib_tia ib_tia vdda vdda sg13_lv_pmos w=4u l=2u ng=1
xdump_load ib_dump ib_dump vdda vdda sg13_lv_pmos w=4u l=2u ng=1
xcomp_load ib_comp ib_comp vdda vdda sg13_lv_pmos w=2u l=4u ng=1

* SUM and DUMP held at 0.5 V through small resistors
vsum_source sum_source 0 0.5
xsum_r sum_source sum 0 rppd w=1u l=1u b=0
vdump_source dump_source 0 0.5
xdump_r dump_source dump 0 rppd w=1u l=1u b=0

* switch gates, all cells off; trims at mid code 8, the 1.6 LSB source on
vhi hi 0 {vdd}
vq0 q0 0 0
vqb0 qb0 0 {vdd}
vq1 q1 0 0
vqb1 qb1 0 {vdd}
vq2 q2 0 0
vqb2 qb2 0 {vdd}
vq3 q3 0 0
vqb3 qb3 0 {vdd}
vq4 q4 0 0
vqb4 qb4 0 {vdd}
vq5 q5 0 0
vqb5 qb5 0 {vdd}
vq6 q6 0 0
vqb6 qb6 0 {vdd}
vq7 q7 0 0
vqb7 qb7 0 {vdd}
xarray 0 vbn vcas sum dump
+ q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 0 hi 0 hi
+ 0 hi 0 hi 0 hi hi 0 0 hi 0 hi 0 hi hi 0 0 hi 0 hi 0 hi hi 0
+ lc_array

.control
set num_threads=1
op
let level = v(vdda)
set supply = "$&level"
let current = -i(vsum_source)
set leakage = "$&current"
foreach k 0 1 2 3 4 5 6 7
  alter vq$k dc = $supply
  alter vqb$k dc = 0
  op
  let current = -i(vsum_source) - $leakage
  set cell$k = "$&current"
  alter vq$k dc = 0
  alter vqb$k dc = $supply
end
let unit = ($cell0 + $cell1 + $cell2 + $cell3 + $cell4) / 31
let weight5 = $cell5 / unit
let weight6 = $cell6 / unit
let weight7 = $cell7 / unit
let error5 = weight5 - 32.1
let error6 = weight6 - 64.1
let error7 = weight7 - 128.1
let worst = max(abs(error5), max(abs(error6), abs(error7)))
let unit_na = unit * 1e9
echo "unit_na = $&unit_na"
echo "weight5_lsb = $&weight5"
echo "weight6_lsb = $&weight6"
echo "weight7_lsb = $&weight7"
echo "error5_lsb = $&error5"
echo "error6_lsb = $&error6"
echo "error7_lsb = $&error7"
echo "weight_error_lsb = $&worst"
.endc
.end
