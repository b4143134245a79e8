# Off bank plates over the HV NMOS drain-bulk limit

The off bank units had their plates pulled to vdd, so with the tank swing coupled onto them the switches' drain-bulk voltage reached 1.62 V against the model's 1.6 V limit for sg13_hv_nmos (Vdb and Vsb are limited to 1.6 V even for the thick-oxide device). Seen in the PSP reports of the osc.py band 2 log at tt.

The plates of an off unit now sit at vdd_logic, taken from the band bit's input inverter, which leaves about 0.4 V of margin for the coupled swing.
