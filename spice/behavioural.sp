* ilcm behavioural blocks, same names and ports as the transistor levels
* Ideal elements are the point here: these stand in for the transistors only in the
* behavioural loop and, once fitted to the corner's own benches, in the settling run.
* The figures below are the schematic's at tt; the settling run writes its own.

* trap rings on the ideal tank with the bridges: damp it
.options xmu=0.4 rshunt=1e12

* tank: inductance and loss a side, limiter, load capacitance already on the tank
.param beh_l=0.5n beh_rp=136.5 beh_ilim=1.55m beh_vlim=0.1 beh_cload=0.02p beh_cfix=1.6p
* side capacitance in pF against band and code (bench osc, tt, band 3 and the band step)
.func beh_cside(band, code) {1.9096 + 0.0637*(band - 3) + pwl(code, 0, 0, 512, 0.1217, 1023, 0.2431)}
* divider: tank_p trough to div_i rise, and the part of it set by the last flop
.param beh_div_delay=150p beh_div_fixed=29.4p
* injector and replica
.param beh_iinj=6m beh_pulse=80p beh_f0=5e9 beh_rep_delay=150p beh_trim_step=1.5p

* digital models
.model beh_adc adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p)
.model beh_dac dac_bridge(out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=20p t_fall=20p)
.model beh_tff d_tff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model beh_dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model beh_out d_dff(clk_delay={beh_div_delay-beh_div_fixed} set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model beh_inv d_inverter(rise_delay=1p fall_delay=1p)
.model beh_and d_and(rise_delay=1p fall_delay=1p)
.model beh_high d_pullup
.model beh_low d_pulldown

.subckt bias vdd gnd en ib_osc ib_cml ib_inj vbase
rosc ib_osc gnd 10k
rcml ib_cml gnd 10k
rinj ib_inj gnd 10k
rbase vbase gnd 10k
.ends bias

* segments at the rails, segment 15 on the string tap, each through the DAC's output filter
.subckt varactor_dac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ ctrl15 ctrl14 ctrl13 ctrl12 ctrl11 ctrl10 ctrl9 ctrl8 ctrl7 ctrl6 ctrl5 ctrl4 ctrl3 ctrl2 ctrl1 ctrl0 vdd_logic gnd
btap raw15 gnd v='v(vdd_logic)*((v(code5)*32+v(code4)*16+v(code3)*8+v(code2)*4+v(code1)*2+v(code0))/v(vdd_logic)+0.5)/64'
b14 raw14 gnd v='v(code6)'
b13 raw13 gnd v='v(code7)'
b12 raw12 gnd v='v(code7)'
b11 raw11 gnd v='v(code8)'
b10 raw10 gnd v='v(code8)'
b9 raw9 gnd v='v(code8)'
b8 raw8 gnd v='v(code8)'
b7 raw7 gnd v='v(code9)'
b6 raw6 gnd v='v(code9)'
b5 raw5 gnd v='v(code9)'
b4 raw4 gnd v='v(code9)'
b3 raw3 gnd v='v(code9)'
b2 raw2 gnd v='v(code9)'
b1 raw1 gnd v='v(code9)'
b0 raw0 gnd v='v(code9)'
r15 raw15 ctrl15 2k
r14 raw14 ctrl14 2k
r13 raw13 ctrl13 2k
r12 raw12 ctrl12 2k
r11 raw11 ctrl11 2k
r10 raw10 ctrl10 2k
r9 raw9 ctrl9 2k
r8 raw8 ctrl8 2k
r7 raw7 ctrl7 2k
r6 raw6 ctrl6 2k
r5 raw5 ctrl5 2k
r4 raw4 ctrl4 2k
r3 raw3 ctrl3 2k
r2 raw2 ctrl2 2k
r1 raw1 ctrl1 2k
r0 raw0 ctrl0 2k
c15 ctrl15 gnd 100f
c14 ctrl14 gnd 100f
c13 ctrl13 gnd 100f
c12 ctrl12 gnd 100f
c11 ctrl11 gnd 100f
c10 ctrl10 gnd 100f
c9 ctrl9 gnd 100f
c8 ctrl8 gnd 100f
c7 ctrl7 gnd 100f
c6 ctrl6 gnd 100f
c5 ctrl5 gnd 100f
c4 ctrl4 gnd 100f
c3 ctrl3 gnd 100f
c2 ctrl2 gnd 100f
c1 ctrl1 gnd 100f
c0 ctrl0 gnd 100f
.ends varactor_dac

* one varactor gate pair: the bank's bias resistors into the coupling and gate capacitance
.subckt beh_gate ctrl gate gnd
xrp ctrl gate gnd rppd w=0.5u l=97.04u m=1 b=0
xrn ctrl gate gnd rppd w=0.5u l=97.04u m=1 b=0
xcp gate gnd cap_cmim w=8.2u l=8.2u m=1
xcn gate gnd cap_cmim w=8.2u l=8.2u m=1
.ends beh_gate

* LC tank with a limiting negative conductance. The varactor DAC drives the bank's gate
* networks, and the gates' levels give the code the tuning capacitance follows.
.subckt oscillator tank_p tank_n band2 band1 band0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ ib_osc vbase vdd vdd_logic gnd
xdac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ ctrl15 ctrl14 ctrl13 ctrl12 ctrl11 ctrl10 ctrl9 ctrl8 ctrl7 ctrl6 ctrl5 ctrl4 ctrl3 ctrl2 ctrl1 ctrl0 vdd_logic gnd varactor_dac
xg15 ctrl15 gate15 gnd beh_gate
xg14 ctrl14 gate14 gnd beh_gate
xg13 ctrl13 gate13 gnd beh_gate
xg12 ctrl12 gate12 gnd beh_gate
xg11 ctrl11 gate11 gnd beh_gate
xg10 ctrl10 gate10 gnd beh_gate
xg9 ctrl9 gate9 gnd beh_gate
xg8 ctrl8 gate8 gnd beh_gate
xg7 ctrl7 gate7 gnd beh_gate
xg6 ctrl6 gate6 gnd beh_gate
xg5 ctrl5 gate5 gnd beh_gate
xg4 ctrl4 gate4 gnd beh_gate
xg3 ctrl3 gate3 gnd beh_gate
xg2 ctrl2 gate2 gnd beh_gate
xg1 ctrl1 gate1 gnd beh_gate
xg0 ctrl0 gate0 gnd beh_gate
bband band gnd v='(4*v(band2)+2*v(band1)+v(band0))/v(vdd_logic)'
bcode code gnd v='64*(v(gate0)+v(gate1)+v(gate2)+v(gate3)+v(gate4)+v(gate5)+v(gate6)+v(gate7)
+ +v(gate8)+v(gate9)+v(gate10)+v(gate11)+v(gate12)+v(gate13)+v(gate14)+v(gate15))/v(vdd_logic)-0.5'
l1 tank_p vdd {beh_l}
l2 tank_n vdd {beh_l}
rp1 tank_p vdd {beh_rp}
rp2 tank_n vdd {beh_rp}
cf1 tank_p vdd {beh_cfix}
cf2 tank_n vdd {beh_cfix}
* tuning capacitance k*1p through a Miller-scaled cap, more robust than a behavioural C
bk k gnd v='beh_cside(v(band), v(code)) - (beh_cfix + beh_cload)/1p'
ct1 tank_p mp 1p
ct2 tank_n mn 1p
bmp mp vdd v='(1-v(k))*v(tank_p,vdd)'
bmn mn vdd v='(1-v(k))*v(tank_n,vdd)'
bneg tank_p tank_n i='-beh_ilim*tanh(v(tank_p,tank_n)/beh_vlim)'
.ends oscillator

.subckt ref_buffer ref_in ref_clk vdd_logic gnd
bbuf ref_raw gnd v='vdd_logic*(0.5+0.5*tanh((v(ref_in)-vdd_logic/2)/0.05))'
rbuf ref_raw ref_clk 100
cbuf ref_clk gnd 5f
.ends ref_buffer

* one pulse of beh_pulse a side after each rising ref_clk edge, tank_n half an output period later
.subckt injector ref_clk inj_en tank_p tank_n pulse_centre ib_inj vdd vdd_logic gnd
tcentre ref_clk gnd centre_raw gnd z0=50 td={beh_pulse/2}
rcentre centre_raw gnd 50
bcentre pulse_centre gnd v='v(centre_raw)'
tend ref_clk gnd late_p gnd z0=50 td={beh_pulse}
rend late_p gnd 50
tnstart ref_clk gnd early_n gnd z0=50 td={0.5/beh_f0}
rnstart early_n gnd 50
tnend ref_clk gnd late_n gnd z0=50 td={0.5/beh_f0+beh_pulse}
rnend late_n gnd 50
binjp tank_p gnd i='beh_iinj*(v(inj_en)>0.6 ? 1 : 0)*(0.5+0.5*tanh((v(ref_clk)-0.6)/0.03))*(0.5-0.5*tanh((v(late_p)-0.6)/0.03))'
binjn tank_n gnd i='beh_iinj*(v(inj_en)>0.6 ? 1 : 0)*(0.5+0.5*tanh((v(early_n)-0.6)/0.03))*(0.5-0.5*tanh((v(late_n)-0.6)/0.03))'
.ends injector

* Clocks at the tank_p trough, where tank_buffer's divider toggles. The 20 fF sense
* capacitors load the tank as tank_buffer's do.
.subckt divider tank_p tank_n hold rst buf_p buf_n div_i div_q ib_cml vdd vdd_logic gnd
cdp tank_p qp 20f
rdp qp vdd 50
cdn tank_n qn 20f
rdn qn vdd 50
bslope slope_raw gnd v='tanh(v(qp,qn)/0.002)'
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

* A hold's rising edge masks one rising tank edge. The swallow flops sample on the falling
* edge and must settle within half an output cycle, so they are fast.
ahold [hold] [dhold] beh_adc
aclkb dclk dclkb beh_inv
as1 dhold dclkb zero drst2 s1 s1b beh_dff
as2 s1 dclkb zero drst2 s2 s2b beh_dff
aswallow [s1 s2b] swallow beh_and
aswb swallow swallowb beh_inv
agate [dclk swallowb] gclk beh_and
a1 one gclk zero drst2 d1 d1b beh_tff
a2 one d1 zero drst2 d2 d2b beh_tff

* Johnson /4: div_i and div_q in quadrature; its flops carry the fitted delay
a3 d4b d2 zero drst2 d3 d3b beh_out
a4 d3 d2 zero drst2 d4 d4b beh_out
aout [d3 d4] [div_i div_q] beh_dac
.ends divider

* the divider's delay, and the trim: 0 shortest, 8 nominal, 15 longest
.subckt replica in out trim3 trim2 trim1 trim0 ib_cml vdd vdd_logic gnd
tbase in gnd a0 gnd z0=50 td={beh_rep_delay-8*beh_trim_step}
ra0 a0 gnd 50
t0 a0 gnd a0d gnd z0=50 td={beh_trim_step}
r0 a0d gnd 50
b0 a1 gnd v='v(trim0)>0.6 ? v(a0d) : v(a0)'
t1 a1 gnd a1d gnd z0=50 td={2*beh_trim_step}
r1 a1d gnd 50
b1 a2 gnd v='v(trim1)>0.6 ? v(a1d) : v(a1)'
t2 a2 gnd a2d gnd z0=50 td={4*beh_trim_step}
r2 a2d gnd 50
b2 a3 gnd v='v(trim2)>0.6 ? v(a2d) : v(a2)'
t3 a3 gnd a3d gnd z0=50 td={8*beh_trim_step}
r3 a3d gnd 50
bout out gnd v='v(trim3)>0.6 ? v(a3d) : v(a3)'
.ends replica

.subckt bb_flop d clk q vdd_logic gnd
ain [d clk] [dd dc] beh_adc
aff dd dc zero zero dq dqb beh_dff
alow zero beh_low
aout [dq] [q] beh_dac
.ends bb_flop

.subckt output_buffer in_p in_n clk_out ib_cml vdd vdd_logic gnd
bout out_raw gnd v='vdd_logic*(0.5+0.5*tanh(v(in_p,in_n)/0.05))'
rout out_raw clk_out 100
cout clk_out gnd 5f
.ends output_buffer

.subckt tspc_div4 clk rst div_i div_q vdd_logic gnd
ain [clk rst] [dclk drst] beh_adc
alow zero beh_low
a3 d4b dclk zero drst d3 d3b beh_dff
a4 d3 dclk zero drst d4 d4b beh_dff
aout [d3 d4] [div_i div_q] beh_dac
.ends tspc_div4
