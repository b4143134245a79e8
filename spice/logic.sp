* ilcm logic, the tracking filter RTL in d_cosim behind kit buffers

.subckt logic clk_logic early rst_n en preset9 preset8 preset7 preset6 preset5 preset4 preset3 preset2 preset1 preset0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd_logic gnd

* input buffers; the preset is a static register value and goes straight to its bridge
xin_clk_logic in_clk_logic clk_logic vdd_logic gnd sg13g2_buf_1
xin_early in_early early vdd_logic gnd sg13g2_buf_1
xin_rst_n in_rst_n rst_n vdd_logic gnd sg13g2_buf_1
xin_en in_en en vdd_logic gnd sg13g2_buf_1

* The thresholds meet at mid-supply so that no input is ever unknown: an unknown
* between two known levels would clock the RTL twice on one edge.
.model logic_adc adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p)
aadc [in_clk_logic in_rst_n in_early in_en preset9 preset8 preset7 preset6 preset5 preset4 preset3 preset2 preset1 preset0]
+ [d_clk_logic d_rst_n d_early d_en d_preset9 d_preset8 d_preset7 d_preset6 d_preset5 d_preset4 d_preset3 d_preset2 d_preset1 d_preset0] logic_adc

* RTL, one vector each way, most significant bit first
* The compiled RTL is logic.vvp in the run folder, which the bench copies from build/rtl.
* The output delay stands for a kit flip-flop's clock to output.
.model logic_rtl d_cosim(simulation="ivlng" sim_args=["logic.vvp"] delay=150p)
artl [d_clk_logic d_rst_n d_early d_en d_preset9 d_preset8 d_preset7 d_preset6 d_preset5 d_preset4 d_preset3 d_preset2 d_preset1 d_preset0]
+ [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_slow_gear] logic_rtl

* output buffers
.model logic_dac dac_bridge(out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=50p t_fall=50p)
adac [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_slow_gear]
+ [out_code9 out_code8 out_code7 out_code6 out_code5 out_code4 out_code3 out_code2 out_code1 out_code0 out_slow_gear] logic_dac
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
xout_slow_gear slow_gear out_slow_gear vdd_logic gnd sg13g2_buf_1
.ends logic
