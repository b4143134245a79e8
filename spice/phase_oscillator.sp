* ilcm phase-domain oscillator and dividers for the settling run
* The bench writes every ph_* figure and the function ph_cline(v) from its own runs at the corner.
*
* psi is the tank's phase in cycles ahead of 16 fref counted from ph_t0, so its node stays near
* zero in lock, and theta = 2 pi (16 fref (time - ph_t0) + psi) + pi is the angle of
* v(tank_p) - v(tank_n) = amp cos(theta). With psi = 0 the tank_p troughs sit at ph_t0 and every
* 1/(16 fref) after it. Nothing in here runs at 5 GHz outside the injection window.

.model ph_adc adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p)
.model ph_tff d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model ph_low d_pulldown
.model ph_high d_pullup
* A hold's count moves the divided phase over 400 ps. The divided phase still advances during the
* move, so a divided edge inside it comes late by up to the move and never twice.
.model ph_count dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=400p t_fall=400p)

* One ctrl line's load as the DAC sees it, fitted to the capbank's own line admittance: the part
* that follows the line at once, and the part behind the varactors' bias resistors.
.subckt phase_gate ctrl gnd
cfast ctrl gnd {ph_cfast}
rslow ctrl slow {ph_rslow}
cslow slow gnd {ph_cslow}
.ends phase_gate

.subckt phase_oscillator tank_p tank_n ctrl15 ctrl14 ctrl13 ctrl12 ctrl11 ctrl10 ctrl9 ctrl8 ctrl7
+ ctrl6 ctrl5 ctrl4 ctrl3 ctrl2 ctrl1 ctrl0 inj_p inj_n run psi amp fdev vdd_logic gnd

* line loads
xg15 ctrl15 gnd phase_gate
xg14 ctrl14 gnd phase_gate
xg13 ctrl13 gnd phase_gate
xg12 ctrl12 gnd phase_gate
xg11 ctrl11 gnd phase_gate
xg10 ctrl10 gnd phase_gate
xg9 ctrl9 gnd phase_gate
xg8 ctrl8 gnd phase_gate
xg7 ctrl7 gnd phase_gate
xg6 ctrl6 gnd phase_gate
xg5 ctrl5 gnd phase_gate
xg4 ctrl4 gnd phase_gate
xg3 ctrl3 gnd phase_gate
xg2 ctrl2 gnd phase_gate
xg1 ctrl1 gnd phase_gate
xg0 ctrl0 gnd phase_gate

* summed line capacitance in pF, each line's from its own level
bcline cline gnd v='ph_cline(v(ctrl0))+ph_cline(v(ctrl1))+ph_cline(v(ctrl2))+ph_cline(v(ctrl3))
+ +ph_cline(v(ctrl4))+ph_cline(v(ctrl5))+ph_cline(v(ctrl6))+ph_cline(v(ctrl7))
+ +ph_cline(v(ctrl8))+ph_cline(v(ctrl9))+ph_cline(v(ctrl10))+ph_cline(v(ctrl11))
+ +ph_cline(v(ctrl12))+ph_cline(v(ctrl13))+ph_cline(v(ctrl14))+ph_cline(v(ctrl15))'

* free-running frequency less 16 fref, with the amplitude's pull
bfdev fdev gnd v='0.15915494309189535/sqrt(ph_l*(ph_cband+1e-12*v(cline))) + ph_slope*(v(amp)-ph_a0) - 16*ph_fref'

* window round each pulse pair, and the tank voltage the injector's collectors see
bwin win gnd v='ph_gate(time)*0.25*(1+tanh((ph_u(time)-ph_centre+ph_half)/ph_soft))*(1-tanh((ph_u(time)-ph_centre-ph_half)/ph_soft))'
btp tank_p gnd v='ph_vdc*ph_ramp(time) + 0.5*v(amp)*v(win)*cos(ph_theta(time, v(psi)))'
btn tank_n gnd v='ph_vdc*ph_ramp(time) - 0.5*v(amp)*v(win)*cos(ph_theta(time, v(psi)))'
vsp tank_p inj_p 0
vsn tank_n inj_n 0

* sunk pulse current a side, 1 V per A
fsp sink_p gnd vsp -1
rsp sink_p gnd 1
fsn sink_n gnd vsn -1
rsn sink_n gnd 1

* The injector's own capacitance draws C d(v(tank_p)-v(tank_n))/dt from the window's voltage, and
* the oscillator runs that the tuning is fitted to already carry it, so it is taken off the
* differential current. It is worked out here rather than measured on a copy capacitor, whose
* current rings under trap.
bcap cap gnd v='ph_cinj*v(amp)*(ph_dwin(time)*cos(ph_theta(time, v(psi)))
+ - 100.5309649*ph_fref*v(win)*sin(ph_theta(time, v(psi))))'
bdrive drive gnd v='v(sink_p) - v(sink_n) - v(cap)'

* Phase and amplitude states, 1 uF each: on 1 pF the truncation check's charge tolerance
* (chgtol, 1e-14 C) is 0.01 V, a hundredth of a cycle of phase, so it would not steer the step. The phase stands still until run
* goes high, so that the start is defined at that instant whatever the varactor lines did before.
bon on gnd v='0.5+0.5*tanh((v(run)-ph_vlogic/2)/0.05)'
bpsi gnd psi i='1e-6*(v(on)*v(fdev) + v(drive)*sin(ph_theta(time, v(psi)))/(6.283185307*v(amp)*ph_cside))'
cpsi psi gnd 1u
rpsi psi gnd 1e15
bamp gnd amp i='1e-6*((ph_a0-v(amp))/ph_tau - v(drive)*cos(ph_theta(time, v(psi)))/ph_cside)'
camp amp gnd 1u
ramp amp gnd 1e15
.ends phase_oscillator

* x16 divider counting the tank_p troughs: div_i rises ph_delay after trough ph_slot + holds from
* the one at ph_t0, div_q four troughs later
.subckt phase_divider psi fdev hold rst div_i div_q vdd_logic gnd
ahold [hold] [dhold] ph_adc
alow zero ph_low
ahigh one ph_high
a0 one dhold zero zero c0 c0b ph_tff
a1 one c0b zero zero c1 c1b ph_tff
a2 one c1b zero zero c2 c2b ph_tff
a3 one c2b zero zero c3 c3b ph_tff
a4 one c3b zero zero c4 c4b ph_tff
a5 one c4b zero zero c5 c5b ph_tff
abits [c0 c1 c2 c3 c4 c5] [n0 n1 n2 n3 n4 n5] ph_count
bholds holds gnd v='v(n0)+2*v(n1)+4*v(n2)+8*v(n3)+16*v(n4)+32*v(n5)'
bcount count gnd v='16*ph_fref*(time-ph_delay-ph_t0) + v(psi) - ph_delay*v(fdev) - v(holds) - ph_slot'
brun run gnd v='0.5-0.5*tanh((v(rst)-ph_vlogic/2)/0.05)'
bi raw_i gnd v='ph_vlogic*v(run)*(0.5+0.5*tanh(ph_sharp*sin(0.3926990817*v(count))))'
bq raw_q gnd v='ph_vlogic*v(run)*(0.5+0.5*tanh(ph_sharp*sin(0.3926990817*(v(count)-4))))'
ri raw_i div_i 200
rq raw_q div_q 200
.ends phase_divider

* ilcm_logic in d_cosim for the settling run. Every input and output goes straight through its
* bridge: the code, trim, inj_en and hold lines reach the DAC, the replica, the injector and the
* dividers from the bridge's 50 ps edges rather than through kit buffers, which saves 64 PSP
* evaluations an iteration.
.subckt settle_logic clk_logic rst_n div_i div_q early cal_valid cal_band2 cal_band1 cal_band0 cal_code9
+ cal_code8 cal_code7 cal_code6 cal_code5 cal_code4 cal_code3 cal_code2 cal_code1 cal_code0
+ cal_trim3 cal_trim2 cal_trim1 cal_trim0 band2 band1 band0 code9 code8 code7 code6 code5 code4
+ code3 code2 code1 code0 trim3 trim2 trim1 trim0 inj_en hold locked lock_lost cal_fail vdd_logic
+ gnd
.model settle_adc adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p)
aadc [clk_logic rst_n div_i div_q early cal_valid cal_band2 cal_band1 cal_band0
+ cal_code9 cal_code8 cal_code7 cal_code6 cal_code5 cal_code4 cal_code3 cal_code2
+ cal_code1 cal_code0 cal_trim3 cal_trim2 cal_trim1 cal_trim0]
+ [d_clk_logic d_rst_n d_div_i d_div_q d_early d_cal_valid d_cal_band2 d_cal_band1 d_cal_band0
+ d_cal_code9 d_cal_code8 d_cal_code7 d_cal_code6 d_cal_code5 d_cal_code4 d_cal_code3 d_cal_code2
+ d_cal_code1 d_cal_code0 d_cal_trim3 d_cal_trim2 d_cal_trim1 d_cal_trim0] settle_adc
.model settle_rtl d_cosim(simulation="ivlng" sim_args=["logic.vvp"] delay=150p)
artl [d_clk_logic d_rst_n d_div_i d_div_q d_early d_cal_valid d_cal_band2 d_cal_band1 d_cal_band0
+ d_cal_code9 d_cal_code8 d_cal_code7 d_cal_code6 d_cal_code5 d_cal_code4 d_cal_code3 d_cal_code2
+ d_cal_code1 d_cal_code0 d_cal_trim3 d_cal_trim2 d_cal_trim1 d_cal_trim0]
+ [d_band2 d_band1 d_band0 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0 d_trim3 d_trim2 d_trim1 d_trim0 d_inj_en d_hold d_locked d_lock_lost d_cal_fail] settle_rtl
.model settle_dac dac_bridge(out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=50p t_fall=50p)
adac [d_band2 d_band1 d_band0 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2
+ d_code1 d_code0 d_trim3 d_trim2 d_trim1 d_trim0 d_inj_en d_hold d_locked d_lock_lost d_cal_fail]
+ [band2 band1 band0 code9 code8 code7 code6 code5 code4
+ code3 code2 code1 code0 trim3 trim2 trim1 trim0 inj_en
+ hold locked lock_lost cal_fail] settle_dac
.ends settle_logic
