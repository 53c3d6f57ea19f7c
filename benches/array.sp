array weights, each cell on alone with the trims at mid code, then each fractional source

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

* switch gates, all cells off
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
* trim gates at mid code 8, the 1.6 LSB source on
vt50 t50 0 0
vtb50 tb50 0 {vdd}
vt51 t51 0 0
vtb51 tb51 0 {vdd}
vt52 t52 0 0
vtb52 tb52 0 {vdd}
vt53 t53 0 {vdd}
vtb53 tb53 0 0
vt60 t60 0 0
vtb60 tb60 0 {vdd}
vt61 t61 0 0
vtb61 tb61 0 {vdd}
vt62 t62 0 0
vtb62 tb62 0 {vdd}
vt63 t63 0 {vdd}
vtb63 tb63 0 0
vt70 t70 0 0
vtb70 tb70 0 {vdd}
vt71 t71 0 0
vtb71 tb71 0 {vdd}
vt72 t72 0 0
vtb72 tb72 0 {vdd}
vt73 t73 0 {vdd}
vtb73 tb73 0 0
vqrnd qrnd 0 0
vqbrnd qbrnd 0 {vdd}
xarray 0 vbn vcas sum dump
+ q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 0 hi qrnd qbrnd
+ t50 tb50 t51 tb51 t52 tb52 t53 tb53
+ t60 tb60 t61 tb61 t62 tb62 t63 tb63
+ t70 tb70 t71 tb71 t72 tb72 t73 tb73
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

* fractional sources in units, each trim switched on alone over its cell at trim code 0
set unit = "$&unit"
set worst_step = 0
set gap = -1
set span_low = -10
set span_high = 10
foreach k 5 6 7
  alter vq$k dc = $supply
  alter vqb$k dc = 0
  alter vt{$k}3 dc = 0
  alter vtb{$k}3 dc = $supply
  op
  let current = -i(vsum_source) - $leakage
  set base = "$&current"
  foreach j 0 1 2 3
    alter vt$k$j dc = $supply
    alter vtb$k$j dc = 0
    op
    let step = (-i(vsum_source) - $leakage - $base) / $unit
    set step$j = "$&step"
    alter vt$k$j dc = 0
    alter vtb$k$j dc = $supply
  end
  alter vt{$k}3 dc = $supply
  alter vtb{$k}3 dc = 0
  alter vq$k dc = 0
  alter vqb$k dc = $supply
  let short = $base / $unit - 2 ^ $k
  let half = short + 2
  let error = 100 * max(abs($step0 / 0.2 - 1), max(abs($step1 / 0.4 - 1), max(abs($step2 / 0.8 - 1), abs($step3 / 1.6 - 1))))
  let worst = max($worst_step, error)
  set worst_step = "$&worst"
  let widest = max($gap, max($step0, max($step1 - $step0, max($step2 - $step1 - $step0, $step3 - $step2 - $step1 - $step0))))
  set gap = "$&widest"
  let low = max($span_low, short)
  set span_low = "$&low"
  let high = min($span_high, short + $step0 + $step1 + $step2 + $step3)
  set span_high = "$&high"
  echo "half{$k}_lsb = $&half"
  echo "trim{$k}_0_lsb = $step0"
  echo "trim{$k}_1_lsb = $step1"
  echo "trim{$k}_2_lsb = $step2"
  echo "trim{$k}_3_lsb = $step3"
end
alter vqrnd dc = $supply
alter vqbrnd dc = 0
op
let round = (-i(vsum_source) - $leakage) / $unit
echo "round_lsb = $&round"
echo "trim_step_error_pct = $worst_step"
echo "trim_gap_lsb = $gap"
echo "trim_span_low_lsb = $span_low"
echo "trim_span_high_lsb = $span_high"
.endc
.end
