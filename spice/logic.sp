* ilcm logic, ilcm_logic in d_cosim behind kit buffers

.subckt logic clk_logic rst_n div_i div_q early cal_valid cal_band2 cal_band1 cal_band0 cal_code9
+ cal_code8 cal_code7 cal_code6 cal_code5 cal_code4 cal_code3 cal_code2 cal_code1 cal_code0
+ cal_trim3 cal_trim2 cal_trim1 cal_trim0 band2 band1 band0 code9 code8 code7 code6 code5 code4
+ code3 code2 code1 code0 trim3 trim2 trim1 trim0 inj_en hold locked lock_lost cal_fail vdd_logic
+ gnd

* input buffers; the straps are static and go straight to their bridges
xin_clk_logic in_clk_logic clk_logic vdd_logic gnd sg13g2_buf_1
xin_rst_n in_rst_n rst_n vdd_logic gnd sg13g2_buf_1
xin_div_i in_div_i div_i vdd_logic gnd sg13g2_buf_1
xin_div_q in_div_q div_q vdd_logic gnd sg13g2_buf_1
xin_early in_early early vdd_logic gnd sg13g2_buf_1

* The thresholds meet at mid-supply so that no input is ever unknown: an unknown
* between two known levels would clock the RTL twice on one edge.
.model logic_adc adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p)
aadc [in_clk_logic in_rst_n in_div_i in_div_q in_early cal_valid cal_band2 cal_band1 cal_band0
+ cal_code9 cal_code8 cal_code7 cal_code6 cal_code5 cal_code4 cal_code3 cal_code2 cal_code1
+ cal_code0 cal_trim3 cal_trim2 cal_trim1 cal_trim0]
+ [d_clk_logic d_rst_n d_div_i d_div_q d_early d_cal_valid d_cal_band2 d_cal_band1 d_cal_band0
+ d_cal_code9 d_cal_code8 d_cal_code7 d_cal_code6 d_cal_code5 d_cal_code4 d_cal_code3 d_cal_code2
+ d_cal_code1 d_cal_code0 d_cal_trim3 d_cal_trim2 d_cal_trim1 d_cal_trim0] logic_adc

* RTL, one vector each way, most significant bit first
* The compiled RTL is logic.vvp in the run folder, which the bench copies from build/rtl.
* The output delay stands for a kit flip-flop's clock to output.
.model logic_rtl d_cosim(simulation="ivlng" sim_args=["logic.vvp"] delay=150p)
artl [d_clk_logic d_rst_n d_div_i d_div_q d_early d_cal_valid d_cal_band2 d_cal_band1 d_cal_band0
+ d_cal_code9 d_cal_code8 d_cal_code7 d_cal_code6 d_cal_code5 d_cal_code4 d_cal_code3 d_cal_code2
+ d_cal_code1 d_cal_code0 d_cal_trim3 d_cal_trim2 d_cal_trim1 d_cal_trim0]
+ [d_band2 d_band1 d_band0 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0 d_trim3 d_trim2 d_trim1 d_trim0 d_inj_en d_hold d_locked d_lock_lost d_cal_fail] logic_rtl

* output buffers
.model logic_dac dac_bridge(out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=50p t_fall=50p)
adac [d_band2 d_band1 d_band0 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2
+ d_code1 d_code0 d_trim3 d_trim2 d_trim1 d_trim0 d_inj_en d_hold d_locked d_lock_lost d_cal_fail]
+ [out_band2 out_band1 out_band0 out_code9 out_code8 out_code7 out_code6 out_code5 out_code4
+ out_code3 out_code2 out_code1 out_code0 out_trim3 out_trim2 out_trim1 out_trim0 out_inj_en
+ out_hold out_locked out_lock_lost out_cal_fail] logic_dac
xout_band2 band2 out_band2 vdd_logic gnd sg13g2_buf_1
xout_band1 band1 out_band1 vdd_logic gnd sg13g2_buf_1
xout_band0 band0 out_band0 vdd_logic gnd sg13g2_buf_1
xout_code9 code9 out_code9 vdd_logic gnd sg13g2_buf_1
xout_code8 code8 out_code8 vdd_logic gnd sg13g2_buf_1
xout_code7 code7 out_code7 vdd_logic gnd sg13g2_buf_1
xout_code6 code6 out_code6 vdd_logic gnd sg13g2_buf_1
xout_code5 code5 out_code5 vdd_logic gnd sg13g2_buf_1
xout_code4 code4 out_code4 vdd_logic gnd sg13g2_buf_1
xout_code3 code3 out_code3 vdd_logic gnd sg13g2_buf_1
xout_code2 code2 out_code2 vdd_logic gnd sg13g2_buf_1
xout_code1 code1 out_code1 vdd_logic gnd sg13g2_buf_1
xout_code0 code0 out_code0 vdd_logic gnd sg13g2_buf_1
xout_trim3 trim3 out_trim3 vdd_logic gnd sg13g2_buf_1
xout_trim2 trim2 out_trim2 vdd_logic gnd sg13g2_buf_1
xout_trim1 trim1 out_trim1 vdd_logic gnd sg13g2_buf_1
xout_trim0 trim0 out_trim0 vdd_logic gnd sg13g2_buf_1
xout_inj_en inj_en out_inj_en vdd_logic gnd sg13g2_buf_1
xout_hold hold out_hold vdd_logic gnd sg13g2_buf_1
xout_locked locked out_locked vdd_logic gnd sg13g2_buf_1
xout_lock_lost lock_lost out_lock_lost vdd_logic gnd sg13g2_buf_1
xout_cal_fail cal_fail out_cal_fail vdd_logic gnd sg13g2_buf_1
.ends logic
