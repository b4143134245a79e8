* ilcm behavioural blocks, same names and ports as the transistor levels
* Ideal elements are the point here: these stand in for the transistors only in the
* behavioural loop and, once fitted to the benches, in the settling run.

* trap rings on the ideal tank with the bridges: damp it
.options xmu=0.4 rshunt=1e12
.param beh_pi=3.14159265 beh_f0=5.0e9 beh_l=0.5n beh_q=10
.param beh_band_c=89f beh_code_c=134f beh_band0=4 beh_code0=512
.param beh_c0='1/(4*beh_pi*beh_pi*beh_f0*beh_f0*beh_l)'
.param beh_iinj=12m beh_pulse=100p beh_ilim=1.6m

* digital models
.model beh_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model beh_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)
.model beh_tff d_tff(clk_delay=50p set_delay=10p reset_delay=10p rise_delay=50p fall_delay=50p)
.model beh_dff d_dff(clk_delay=50p set_delay=10p reset_delay=10p rise_delay=50p fall_delay=50p)
.model beh_inv d_inverter(rise_delay=10p fall_delay=10p)

.subckt bias vdd gnd en ib_osc ib_cml ib_inj vbase
rosc ib_osc gnd 10k
rcml ib_cml gnd 10k
rinj ib_inj gnd 10k
rbase vbase gnd 10k
.ends bias

* LC tank with a limiting negative conductance; band and code add capacitance
.subckt oscillator tank_p tank_n band2 band1 band0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ ib_osc vbase vdd vdd_logic gnd
bband band gnd v='(4*v(band2)+2*v(band1)+v(band0))/1.2'
bcode code gnd v='(512*v(code9)+256*v(code8)+128*v(code7)+64*v(code6)+32*v(code5)
+ +16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/1.2'
l1 tank_p vdd {beh_l}
l2 tank_n vdd {beh_l}
rp1 tank_p vdd {beh_q*2*beh_pi*beh_f0*beh_l}
rp2 tank_n vdd {beh_q*2*beh_pi*beh_f0*beh_l}
cf1 tank_p vdd {beh_c0-beh_band_c*beh_band0-beh_code_c*beh_code0/1023}
cf2 tank_n vdd {beh_c0-beh_band_c*beh_band0-beh_code_c*beh_code0/1023}
* tuning capacitance k*1p through a Miller-scaled cap, more robust than a behavioural C
bk k gnd v='(beh_band_c*v(band)+beh_code_c*v(code)/1023)/1p'
ct1 tank_p mp 1p
ct2 tank_n mn 1p
bmp mp vdd v='(1-v(k))*v(tank_p,vdd)'
bmn mn vdd v='(1-v(k))*v(tank_n,vdd)'
bneg tank_p tank_n i='-beh_ilim*tanh(v(tank_p,tank_n)/0.1)'
.ends oscillator

.subckt ref_buffer ref_in ref_clk vdd_logic gnd
bbuf ref_raw gnd v='1.2*(0.5+0.5*tanh((v(ref_in)-0.6)/0.05))'
rbuf ref_raw ref_clk 100
cbuf ref_clk gnd 5f
.ends ref_buffer

* a pulse of beh_pulse after each rising ref_clk edge, pulled from tank_p
.subckt injector ref_clk inj_en tank_p tank_n pulse_centre ib_inj vdd vdd_logic gnd
tcentre ref_clk gnd centre_raw gnd z0=50 td={beh_pulse/2}
rcentre centre_raw gnd 50
bcentre pulse_centre gnd v='v(centre_raw)'
tend ref_clk gnd late gnd z0=50 td={beh_pulse}
rend late gnd 50
binj tank_p gnd i='beh_iinj*(v(inj_en)>0.6 ? 1 : 0)*(0.5+0.5*tanh((v(ref_clk)-0.6)/0.03))*(0.5-0.5*tanh((v(late)-0.6)/0.03))'
.ends injector

* clocks at the positive peak of the tank, as the quadrature-sensing tank_buffer does
.subckt divider tank_p tank_n hold rst buf_p buf_n div_i div_q ib_cml vdd vdd_logic gnd
cdp tank_p qp 10f
rdp qp vdd 50
cdn tank_n qn 10f
rdn qn vdd 50
bslope slope_raw gnd v='-tanh(v(qp,qn)/0.002)'
rslope slope_raw slope 100
cslope slope gnd 2f
bbp bp_raw gnd v='vdd-0.2+0.2*v(slope)'
bbn bn_raw gnd v='vdd-0.2-0.2*v(slope)'
rbp bp_raw buf_p 100
rbn bn_raw buf_n 100
cbp buf_p gnd 5f
cbn buf_n gnd 5f
aclk [slope] [dclk] beh_zero
.model beh_zero adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
arst [rst] [drst2] beh_adc
ahigh one beh_high
alow zero beh_low
.model beh_high d_pullup
.model beh_low d_pulldown
* each hold edge masks one rising tank edge: the swallow flops sample on the falling edge
ahold [hold] [dhold] beh_adc
aclkb dclk dclkb beh_inv
as1 dhold dclkb zero drst2 s1 s1b beh_dff
as2 s1 dclkb zero drst2 s2 s2b beh_dff
aswallow [s1 s2b] swallow beh_and
aswb swallow swallowb beh_inv
agate [dclk swallowb] gclk beh_and
.model beh_and d_and(rise_delay=1p fall_delay=1p)
a1 one gclk zero drst2 d1 d1b beh_tff
a2 one d1 zero drst2 d2 d2b beh_tff
* Johnson /4: div_i and div_q in quadrature
a3 d4b d2 zero drst2 d3 d3b beh_dff
a4 d3 d2 zero drst2 d4 d4b beh_dff
aout [d3 d4] [div_i div_q] beh_dac
.ends divider

* the behavioural divider's delay from the tank peak: 1p + 1p + 50p + 50p + 50p + 10p
.subckt replica in out ib_cml vdd vdd_logic gnd
tdel in gnd late gnd z0=50 td=162p
rdel late gnd 50
bout out gnd v='v(late)'
.ends replica

.subckt bb_flop d clk q vdd_logic gnd
ain [d clk] [dd dc] beh_adc
aff dd dc zero zero dq dqb beh_dff
alow zero beh_low
.model beh_low d_pulldown
aout [dq] [q] beh_dac
.ends bb_flop

.subckt output_buffer in_p in_n clk_out ib_cml vdd vdd_logic gnd
bout out_raw gnd v='1.2*(0.5+0.5*tanh(v(in_p,in_n)/0.05))'
rout out_raw clk_out 100
cout clk_out gnd 5f
.ends output_buffer

.subckt tspc_div4 clk rst div_i div_q vdd_logic gnd
ain [clk rst] [dclk drst] beh_adc
alow zero beh_low
.model beh_low d_pulldown
a3 d4b dclk zero drst d3 d3b beh_dff
a4 d3 dclk zero drst d4 d4b beh_dff
aout [d3 d4] [div_i div_q] beh_dac
.ends tspc_div4
