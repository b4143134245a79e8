* ilcm analog core
.subckt core ref_in en rst band2 band1 band0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ trim3 trim2 trim1 trim0 inj_en hold clk_out clk_logic div_i div_q early tank_p tank_n vdd vdd_logic gnd

* bias and oscillator
xbias vdd gnd en ib_osc ib_cml ib_inj vbase bias
xosc tank_p tank_n band2 band1 band0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ ib_osc vbase vdd vdd_logic gnd oscillator

* reference path and injection
xref ref_in ref_clk vdd_logic gnd ref_buffer
xinj ref_clk inj_en tank_p tank_n pulse_centre ib_inj vdd vdd_logic gnd injector
xlogicdiv ref_clk rst clk_logic clk_logic_q vdd_logic gnd tspc_div4

* divider, replica and sampling flop
xdiv tank_p tank_n hold rst buf_p buf_n div_i div_q ib_cml vdd vdd_logic gnd divider
xrep pulse_centre replica_clk trim3 trim2 trim1 trim0 ib_cml vdd vdd_logic gnd replica
xflop div_i replica_clk early vdd_logic gnd bb_flop

* output
xout buf_p buf_n clk_out ib_cml vdd vdd_logic gnd output_buffer
.ends core
