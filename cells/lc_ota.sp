.subckt lc_ota VDDA VSS inp inn out ibias

* bias and split tail
* Each side has its own 1 uA tail and the degeneration joins the two sources, so no DC current
* crosses it. A common tail through the resistors lost 35 mV to them and left the tail out of
* saturation at ss, 1.08 V, 0 C.
xm_bias ibias ibias VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4  ; holds ibias at 1 uA, weak inversion for tail headroom
xm_tail_p source_p ibias VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4  ; 1 uA, saturated from about 0.1 V
xm_tail_n source_n ibias VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4

* input pair, each bulk at its own source
xr_degp source_p middle VSS rppd w=1u l=9u b=13  ; 37 kOhm a side, lowers gm so the tail slews 3 V/us at the crossover
xr_degn middle source_n VSS rppd w=1u l=9u b=13
xm_inp d1 inp source_p source_p sg13_lv_pmos w=16u l=1u ng=4  ; weak inversion, source near 0.9 V at ss 0 C
xm_inn d2 inn source_n source_n sg13_lv_pmos w=16u l=1u ng=4

* stacked diode loads
xm_load1 n1 n1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1  ; 1 uA, also the sink's mirror input
xm_cas1 d1 d1 n1 VSS sg13_lv_nmos w=4u l=2u ng=1  ; cascode diode, biases the mirror cascodes
* The diodes are 2 um long, where the lv nmos threshold is about 60 mV below that at 1 um, so d1
* and d2 sit low enough for the input pair at 1.08 V. Both mirrors' outputs lose the same VDS.
xm_load2 n2 n2 VSS VSS sg13_lv_nmos w=1u l=2u ng=1
xm_cas2 d2 d2 n2 VSS sg13_lv_nmos w=4u l=2u ng=1

* d1 side turned up through the pmos mirror
xm_fold f1 n1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1  ; 1:1 with load1
xm_foldc mirror d1 f1 VSS sg13_lv_nmos w=2u l=1u ng=1
xm_up mirror mirror VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1  ; small gate area keeps the mirror pole high
xm_pull o1 mirror VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1

* d2 side pulls o1 down
xm_down f2 n2 VSS VSS sg13_lv_nmos w=1u l=2u ng=1  ; 1:1 with load2
xm_downc o1 d2 f2 VSS sg13_lv_nmos w=2u l=1u ng=1  ; cascode, nmos output resistance is poor at 1 uA

* output stage
xm_out out o1 VDDA VDDA sg13_lv_pmos w=20u l=0.5u ng=2  ; 5 to 16 uA, saturated at 0.19 V at ss
* The sink mirrors the d1 side, so it stands at 5 uA and reaches 10 uA while out slews down.
xm_sink out n1 VSS VSS sg13_lv_nmos w=5u l=2u ng=5  ; 5:1 with load1

* compensation
xr_zero o1 zero VSS rppd w=1u l=9u b=21  ; 58 kOhm, zero near 10 MHz at every code
xc_miller zero out cap_cmim w=16u l=16u  ; 0.39 pF, 3 V/us from the 2 uA tail

.ends
