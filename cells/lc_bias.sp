.subckt lc_bias VDDA VSS IREF comp_en vbn vcas ib_tia ib_dump ib_comp

* replica of 25 units, regulated so that it sinks IREF exactly
xr1_a rs1 vbn ra1 VSS sg13_lv_nmos w=25u l=9u ng=25  ; 25 unit stacks side by side, 1 um fingers as in lc_array
xr1_b ra1 vbn rb1 VSS sg13_lv_nmos w=25u l=9u ng=25
xr1_c rb1 vbn VSS VSS sg13_lv_nmos w=25u l=9u ng=25
xrc IREF vcas rs1 VSS sg13_lv_nmos w=3.2u l=0.5u ng=1  ; current density of the array cascodes, saturated since IREF sits at vcas

* gate line regulator
* The line carries about 45 pF of unit gates, so a plain diode at 1 uA would settle in 20 us.
* The amplifier drives the line and holds IREF at vcas instead. The replica node integrates too,
* so rdamp, across the amplifier's inputs, holds that node's gain near 7 and leaves the line's
* pole dominant. No DC current leaves the replica node.
xpt tail pgate VDDA VDDA sg13_lv_pmos w=32u l=4u ng=4  ; 2 uA tail for the loop bandwidth at ff and 70 C, four of the diode's 0.5 uA
xpp ota_d IREF tail tail sg13_lv_pmos w=32u l=2u ng=4  ; wide input pair in weak inversion for gm, offset and tail headroom
xpn vbn vcas tail tail sg13_lv_pmos w=32u l=2u ng=4
xnd ota_d ota_d VSS VSS sg13_lv_nmos w=2u l=4u ng=1  ; long mirror for low systematic offset
xno vbn ota_d VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xrdamp IREF vcas VSS rppd w=0.5u l=77u b=9  ; about 400 kOhm, replica gm times rdamp near 7

* start-up booster
* While the replica is starved IREF rises towards VDDA, the weak inverter pulls boost low and
* the pmos slews the line. At balance IREF sits near vcas, below the inverter's threshold, which
* the long nmos keeps high, so the booster is off and leaks nothing the amplifier must sink.
xsensen1 boost IREF sense VSS sg13_lv_nmos w=0.15u l=10u ng=1  ; 20 um stack, under 0.1 uA at balance
xsensen2 sense IREF VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
xsensep boost IREF VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u ng=1  ; inverter trips between vcas and VDDA
xboost vbn boost VDDA VDDA sg13_lv_pmos w=0.5u l=1u ng=1  ; tens of uA while on

* pmos bias line
xsp1 sp1 vbn sp2 VSS sg13_lv_nmos w=3.65u l=3u ng=1  ; half of a 1 uA output sink, 0.5 uA
xsp2 sp2 vbn sp3 VSS sg13_lv_nmos w=3.65u l=3u ng=1
xsp3 sp3 vbn VSS VSS sg13_lv_nmos w=3.65u l=3u ng=1
xspc pgate vcas sp1 VSS sg13_lv_nmos w=2u l=1u ng=1
xpd pgate pgate VDDA VDDA sg13_lv_pmos w=8u l=4u ng=1  ; diode of the pmos line, weak inversion for the tail's headroom

* cascode gate
xpv vcas pgate VDDA VDDA sg13_lv_pmos w=8u l=4u ng=1  ; 0.5 uA
xcd vcas vcas cm VSS sg13_lv_nmos w=1u l=1u ng=1  ; self-cascode, vcas one threshold plus 0.15 V
xcm cm vcas VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1

* output sinks of 1 uA
xt1 t1 vbn t2 VSS sg13_lv_nmos w=7.3u l=3u ng=1  ; scaled stack, within 15 % of 1 uA at every corner
xt2 t2 vbn t3 VSS sg13_lv_nmos w=7.3u l=3u ng=1
xt3 t3 vbn VSS VSS sg13_lv_nmos w=7.3u l=3u ng=1
xtc ib_tia vcas t1 VSS sg13_lv_nmos w=2u l=1u ng=1

xd1 d1 vbn d2 VSS sg13_lv_nmos w=7.3u l=3u ng=1
xd2 d2 vbn d3 VSS sg13_lv_nmos w=7.3u l=3u ng=1
xd3 d3 vbn VSS VSS sg13_lv_nmos w=7.3u l=3u ng=1
xdc ib_dump vcas d1 VSS sg13_lv_nmos w=2u l=1u ng=1

xc1 c1 vbn c2 VSS sg13_lv_nmos w=7.3u l=3u ng=1
xc2 c2 vbn c3 VSS sg13_lv_nmos w=7.3u l=3u ng=1
xc3 c3 vbn VSS VSS sg13_lv_nmos w=7.3u l=3u ng=1
xcc cs vcas c1 VSS sg13_lv_nmos w=2u l=1u ng=1
xcen ib_comp comp_en cs VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; comparator bias off while comp_en is low

.ends
