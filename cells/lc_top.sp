.subckt lc_top VDDA VDDD VSS IREF VREF CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0 ROW CAL_DONE

* analog core
xbias VDDA VSS IREF comp_en vbn vcas ib_tia ib_dump ib_comp lc_bias
xtia VDDA VSS VREF sum ROW ib_tia lc_tia
xdump VDDA VSS VREF dump ib_dump lc_dump
xcomp VDDA VSS ROW ib_comp az strobe comp_out lc_comp
xarray VSS vbn vcas sum dump
+ q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 qcal qbcal qrnd qbrnd
+ t5_0 tb5_0 t5_1 tb5_1 t5_2 tb5_2 t5_3 tb5_3
+ t6_0 tb6_0 t6_1 tb6_1 t6_2 tb6_2 t6_3 tb6_3
+ t7_0 tb7_0 t7_1 tb7_1 t7_2 tb7_2 t7_3 tb7_3
+ lc_array

* switch drivers
xclock clock CLK VDDD VSS sg13g2_buf_4
xdriver0 VDDD VSS clock b0 q0 qb0 lc_driver
xdriver1 VDDD VSS clock b1 q1 qb1 lc_driver
xdriver2 VDDD VSS clock b2 q2 qb2 lc_driver
xdriver3 VDDD VSS clock b3 q3 qb3 lc_driver
xdriver4 VDDD VSS clock b4 q4 qb4 lc_driver
xdriver5 VDDD VSS clock b5 q5 qb5 lc_driver
xdriver6 VDDD VSS clock b6 q6 qb6 lc_driver
xdriver7 VDDD VSS clock b7 q7 qb7 lc_driver
xdrivercal VDDD VSS clock bcal qcal qbcal lc_driver
xdriverrnd VDDD VSS clock brnd qrnd qbrnd lc_driver

* trim logic
* lc_cal runs in the deck's d_cosim model lc_cal_logic. The bridges stand only at the logic's
* own pins, and every signal into the analog blocks passes a kit standard cell.
abridge_in [CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0 comp_buf] [clk_l rst_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l comp_l] lc_bridge_in
alogic [clk_l rst_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l comp_l]
+ [b7_l b6_l b5_l b4_l b3_l b2_l b1_l b0_l cal_l rnd_l
+ t5_3_l t5_2_l t5_1_l t5_0_l t6_3_l t6_2_l t6_1_l t6_0_l t7_3_l t7_2_l t7_1_l t7_0_l
+ az_l strobe_l comp_en_l done_l] lc_cal_logic
abridge_out [b7_l b6_l b5_l b4_l b3_l b2_l b1_l b0_l cal_l rnd_l
+ t5_3_l t5_2_l t5_1_l t5_0_l t6_3_l t6_2_l t6_1_l t6_0_l t7_3_l t7_2_l t7_1_l t7_0_l
+ az_l strobe_l comp_en_l done_l]
+ [b7_o b6_o b5_o b4_o b3_o b2_o b1_o b0_o cal_o rnd_o
+ t5_3_o t5_2_o t5_1_o t5_0_o t6_3_o t6_2_o t6_1_o t6_0_o t7_3_o t7_2_o t7_1_o t7_0_o
+ az_o strobe_o comp_en_o done_o] lc_bridge_out
* One threshold, so that a sampled edge never reaches Icarus as unknown, which it takes as a
* second clock edge.
.model lc_bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model lc_bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* logic outputs
xbuf_b0 b0 b0_o VDDD VSS sg13g2_buf_1
xbuf_b1 b1 b1_o VDDD VSS sg13g2_buf_1
xbuf_b2 b2 b2_o VDDD VSS sg13g2_buf_1
xbuf_b3 b3 b3_o VDDD VSS sg13g2_buf_1
xbuf_b4 b4 b4_o VDDD VSS sg13g2_buf_1
xbuf_b5 b5 b5_o VDDD VSS sg13g2_buf_1
xbuf_b6 b6 b6_o VDDD VSS sg13g2_buf_1
xbuf_b7 b7 b7_o VDDD VSS sg13g2_buf_1
xbuf_cal bcal cal_o VDDD VSS sg13g2_buf_1
xbuf_rnd brnd rnd_o VDDD VSS sg13g2_buf_1
xbuf_az az az_o VDDD VSS sg13g2_buf_1
xbuf_strobe strobe strobe_o VDDD VSS sg13g2_buf_1
xbuf_comp_en comp_en comp_en_o VDDD VSS sg13g2_buf_1
xbuf_done CAL_DONE done_o VDDD VSS sg13g2_buf_2
xbuf_comp comp_buf comp_out VDDD VSS sg13g2_buf_1

* static trim switches, both polarities
xbuf_t5_0 t5_0 t5_0_o VDDD VSS sg13g2_buf_1
xinv_t5_0 tb5_0 t5_0_o VDDD VSS sg13g2_inv_1
xbuf_t5_1 t5_1 t5_1_o VDDD VSS sg13g2_buf_1
xinv_t5_1 tb5_1 t5_1_o VDDD VSS sg13g2_inv_1
xbuf_t5_2 t5_2 t5_2_o VDDD VSS sg13g2_buf_1
xinv_t5_2 tb5_2 t5_2_o VDDD VSS sg13g2_inv_1
xbuf_t5_3 t5_3 t5_3_o VDDD VSS sg13g2_buf_1
xinv_t5_3 tb5_3 t5_3_o VDDD VSS sg13g2_inv_1
xbuf_t6_0 t6_0 t6_0_o VDDD VSS sg13g2_buf_1
xinv_t6_0 tb6_0 t6_0_o VDDD VSS sg13g2_inv_1
xbuf_t6_1 t6_1 t6_1_o VDDD VSS sg13g2_buf_1
xinv_t6_1 tb6_1 t6_1_o VDDD VSS sg13g2_inv_1
xbuf_t6_2 t6_2 t6_2_o VDDD VSS sg13g2_buf_1
xinv_t6_2 tb6_2 t6_2_o VDDD VSS sg13g2_inv_1
xbuf_t6_3 t6_3 t6_3_o VDDD VSS sg13g2_buf_1
xinv_t6_3 tb6_3 t6_3_o VDDD VSS sg13g2_inv_1
xbuf_t7_0 t7_0 t7_0_o VDDD VSS sg13g2_buf_1
xinv_t7_0 tb7_0 t7_0_o VDDD VSS sg13g2_inv_1
xbuf_t7_1 t7_1 t7_1_o VDDD VSS sg13g2_buf_1
xinv_t7_1 tb7_1 t7_1_o VDDD VSS sg13g2_inv_1
xbuf_t7_2 t7_2 t7_2_o VDDD VSS sg13g2_buf_1
xinv_t7_2 tb7_2 t7_2_o VDDD VSS sg13g2_inv_1
xbuf_t7_3 t7_3 t7_3_o VDDD VSS sg13g2_buf_1
xinv_t7_3 tb7_3 t7_3_o VDDD VSS sg13g2_inv_1

* wire-load estimates until the channel is drawn
cwire_clock clock VSS 100f
cwire_b0 b0 VSS 10f
cwire_b1 b1 VSS 10f
cwire_b2 b2 VSS 10f
cwire_b3 b3 VSS 10f
cwire_b4 b4 VSS 10f
cwire_b5 b5 VSS 10f
cwire_b6 b6 VSS 10f
cwire_b7 b7 VSS 10f
cwire_bcal bcal VSS 10f
cwire_brnd brnd VSS 10f
cwire_ib_tia ib_tia VSS 20f
cwire_ib_dump ib_dump VSS 20f
cwire_ib_comp ib_comp VSS 20f
cwire_vref VREF VSS 50f
cwire_row ROW VSS 50f

.ends lc_top
