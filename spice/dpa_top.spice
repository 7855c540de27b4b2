* dpa_top: duty-trimmed 403 MHz output stage, leaf cells and trim logic

* Supplies are split by block so that each can be measured. They are tied to
* one rail at the chip level.
.subckt dpa_top vdd_buf vdd_drv vdd_out vdd_cal vss rf_in cal_clk iref en rf_out done

* RF PATH
xbuf vdd_buf vss en_a rf_in inj buf_out dpa_buffer
xdrv vdd_drv vss en_a buf_out gp gn dpa_driver
xout vdd_out vss gp gn sw rf_out dpa_output

* TRIM LOOP
xdac vdd_cal vss en_a iref sign b4 b3 b2 b1 b0 half inj dpa_dac
xdet vdd_cal vss det_en sw det_p det_n dpa_detector
xcmp vdd_cal vss cmp_clk det_p det_n cmp_a valid_a dpa_comparator

* ENABLE AND CLOCK
xen_buf en_a en vdd_cal vss sg13g2_buf_2
xclk_buf clk_a cal_clk vdd_cal vss sg13g2_buf_1
xgate cmp_clk clk_a cmp_en vdd_cal vss sg13g2_lgcp_1
xdet_en det_en done en_a vdd_cal vss sg13g2_nor2b_1

* LOGIC BRIDGES
* The comparator's outputs pass one kit buffer each before the bridge, as
* they would before the synthesised flops.
xcmp_buf cmp cmp_a vdd_cal vss sg13g2_buf_1
xvalid_buf valid valid_a vdd_cal vss sg13g2_buf_1
aadc [clk_a en_a cmp valid] [clk_d en_d cmp_d valid_d] dpa_adc
asar [clk_d en_d cmp_d valid_d] [sign_d b4_d b3_d b2_d b1_d b0_d half_d done_d cmp_en_d] dpa_sar_logic
adac [sign_d b4_d b3_d b2_d b1_d b0_d half_d done_d cmp_en_d] [sign_l b4_l b3_l b2_l b1_l b0_l half_l done_l cmp_en_l] dpa_dac_bridge

* LOGIC OUTPUT BUFFERS
xsign_buf sign sign_l vdd_cal vss sg13g2_buf_1
xb4_buf b4 b4_l vdd_cal vss sg13g2_buf_1
xb3_buf b3 b3_l vdd_cal vss sg13g2_buf_1
xb2_buf b2 b2_l vdd_cal vss sg13g2_buf_1
xb1_buf b1 b1_l vdd_cal vss sg13g2_buf_1
xb0_buf b0 b0_l vdd_cal vss sg13g2_buf_1
xhalf_buf half half_l vdd_cal vss sg13g2_buf_1
xdone_buf done done_l vdd_cal vss sg13g2_buf_2
xcmp_en_buf cmp_en cmp_en_l vdd_cal vss sg13g2_buf_1

* BRIDGE MODELS
* Thresholds and edges follow the supply of the corner. Every delay is set
* here because XSPICE defaults to 1 ns. The input bridge has one threshold,
* because a dead band gives X, and Verilog takes 0-X-1 as two rising edges.
.model dpa_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model dpa_dac_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=80p t_fall=80p)
.model dpa_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/dpa_sar_cosim"] delay=50p

* ESTIMATED WIRE LOADS
* Nets inside the drawn cells (gp, gn, sw, det_p, det_n) come from their
* extraction. rf_out keeps its route to the pad.
cw_buf_out buf_out vss 4f
cw_inj inj vss 6f
cw_cmp_clk cmp_clk vss 5f
cw_rf_out rf_out vss 60f
cw_en en_a vss 20f
cw_sign sign vss 5f
cw_b4 b4 vss 5f
cw_b3 b3 vss 5f
cw_b2 b2 vss 5f
cw_b1 b1 vss 5f
cw_b0 b0 vss 5f
cw_half half vss 5f
.ends dpa_top
