* Oscillator: Colpitts core, bank and varactors, varactor DAC and the external coil
.subckt oscillator tank_p tank_n band[2] band[1] band[0]
+ code[9] code[8] code[7] code[6] code[5] code[4] code[3] code[2] code[1] code[0]
+ ib_osc vbase vdd vdd_logic gnd
Xcore vdd gnd tank_p tank_n ib_osc vbase colpitts
Xbank tank_p tank_n band[2] band[1] band[0]
+ ctrl[15] ctrl[14] ctrl[13] ctrl[12] ctrl[11] ctrl[10] ctrl[9] ctrl[8]
+ ctrl[7] ctrl[6] ctrl[5] ctrl[4] ctrl[3] ctrl[2] ctrl[1] ctrl[0] vdd vdd_logic gnd capbank
Xdac code[9] code[8] code[7] code[6] code[5] code[4] code[3] code[2] code[1] code[0]
+ ctrl[15] ctrl[14] ctrl[13] ctrl[12] ctrl[11] ctrl[10] ctrl[9] ctrl[8]
+ ctrl[7] ctrl[6] ctrl[5] ctrl[4] ctrl[3] ctrl[2] ctrl[1] ctrl[0] vdd_logic gnd varactor_dac
Xcoil tank_p tank_n vdd gnd coil_pi
.ends oscillator
