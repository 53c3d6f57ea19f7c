comparator residual offset by bisection over full auto-zero, compare and strobe cycles

.param vmid=0.67
.param start=12u
.param span=1m
.param first=0
.param cycle={3u + first*1u}
.param period={6u - first*2u}
.param azwidth={1u + first*1u}
.param level={2m + first*88m}
.param trials=10
.param idle={start + trials*period + 1u}
.csparam start={start}
.csparam trials={trials}

* supplies from a ramp
vdda vdda 0 pwl(0 0 2u {vdd})
vcomp vdda_comp 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vdd})

* reference current
iref 0 iref pwl(0 0 2u 1u)
rref iref 0 1g

* bias, with the array's gate load
xbias vdda 0 iref comp_en vbn vcas vdda vdda ib_comp lc_bias
cvbn vbn 0 45p  ; estimate of the array's unit gates
cvcas vcas 0 2p  ; estimate of the array's cascode gates
ven enable 0 pwl(0 0 2u {vdd} {idle} {vdd} {idle + 2n} 0)
xen comp_en enable vddd 0 sg13g2_buf_1

* clocks from logic cells
* The trial clocks, row phases and bisection window come from benches/comp_stimulus.inc.
.include benches/comp_stimulus.inc
* A long auto-zero before the first trial clears the state left by the ramp.
vazfirst az_first 0 pwl(0 0 4u 0 4.002u {vdd} {start + 10n} {vdd} {start + 12n} 0)
vazend az_end 0 pwl(0 {vdd} {idle - 0.5u} {vdd} {idle - 0.5u + 2n} 0)
xazor az_or az_first az_trial vddd 0 sg13g2_or2_1
xazand az az_or az_end vddd 0 sg13g2_and2_1
xstrobeand strobe strobe_trial az_end vddd 0 sg13g2_and2_1

* row level
* Every trial compares vmid in A with vmid plus delta in B. In the default case a trial whose
* difference saturates the preamplifier runs first, with the same B level, so the measured trial
* starts from a saturated preamplifier as in the trim search. In the first-trial case the row sits
* 90 mV lower until the middle of a two-cycle auto-zero, as before the first trial of a cell.
brow row_source 0 v = {vmid} + v(delta)*(1 - v(aphase)) - {level}*v(low)
xrow row_source row 0 rppd w=1u l=3.7u b=0  ; about 1 kOhm

* comparator and the flip-flop input it drives
xcomp vdda_comp 0 row ib_comp az strobe out lc_comp
xnext next out vddd 0 sg13g2_inv_1

* bisection
* After each trial delta moves by half the previous step, down if out was high.
bstep 0 delta i = v(window)*{span}/90n*pow(0.5, floor((time - {start})/{period}))*(v(out) > {vdd/2} ? -1 : 1)
cdelta delta 0 1
rdelta delta 0 1t

.control
save delta out row i(vcomp) az strobe comp_en xcomp.stage1 xcomp.sample xcomp.stage2_p xcomp.stage2_n

* trial after a saturating trial
let idle = start + trials*6u + 1u
let stop = idle + 6u
let active_from = start + 6u
let active_to = start + 12u
let idle_from = idle + 4u
tran 2n $&stop
meas tran delta_next find v(delta) at=$&idle
meas tran idd_active avg i(vcomp) from=$&active_from to=$&active_to
meas tran idd_idle avg i(vcomp) from=$&idle_from to=$&stop
let offset_next = 1000*delta_next
let active = -1e6*idd_active
let idle_current = -1e6*idd_idle
set offset_next = "$&offset_next"
set active = "$&active"
set idle_current = "$&idle_current"

* first trial of a cell, after a row step
alterparam first=1
reset
let idle = start + trials*4u + 1u
let stop = idle + 0.5u
tran 2n $&stop
meas tran delta_first find v(delta) at=$&idle
let offset_first = 1000*delta_first

let worst = abs(offset_first)
if abs($offset_next) > worst
  let worst = abs($offset_next)
end
echo "offset_mv = $&worst"
echo "offset_next_mv = $offset_next"
echo "offset_first_mv = $&offset_first"
echo "idd_active_ua = $active"
echo "idd_idle_ua = $idle_current"
.endc

.end
