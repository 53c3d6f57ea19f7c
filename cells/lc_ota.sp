.subckt lc_ota VDDA VSS inp inn out ibias

* bias and tail
* One tail feeds the pair with no degeneration, so the tail's noise is common mode and every
* device after the pair is referred to the input by the pair's whole gm.
xm_bias ibias ibias VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4  ; holds ibias at 1 uA, weak inversion for tail headroom
xm_tail source ibias VDDA VDDA sg13_lv_pmos w=32u l=2u ng=8  ; 2 uA, saturated from about 0.1 V

* input pair, bulks at the common source
xm_inp d1 inp source source sg13_lv_pmos w=16u l=1u ng=4  ; weak inversion, source near 0.9 V at ss 0 C
xm_inn d2 inn source source sg13_lv_pmos w=16u l=1u ng=4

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
xr_zero o1 zero VSS rppd w=1u l=9u b=11  ; 32 kOhm, zero near 10 MHz at every code
xc_miller zero out cap_cmim w=22.6u l=22.6u  ; 0.78 pF for the pair's full gm, 2.6 V/us from the 2 uA tail

.ends
