# Output buffer gates beyond 1.6 V at the fast corner

With the first three inverters on vdd, the fast corner (vdd 1.575 V) drove the pre-driver output to 1.613 V, 38 mV above the rail through the gate-drain coupling, while clk_out dipped to -0.067 V. The output NMOS then had 1.68 V from gate to drain. ngrun's count no longer covers MOS devices, so benches/output_buffer.py now reads every MOS terminal of the cell from the waveforms and counts any device beyond 1.6 V (mos_peak_v). Moving only the first inverter to vdd avoided the stress but lost the swing at slow again. The three pre-driver inverters now run from vpre, which is vdd through 100 Ohm of rppd and decoupled by 2 pF of MIM. The peak across any MOS device is 1.54 V at fast, and slow keeps its full swing. Runs: benches/output_buffer.py at fast and slow, schematic.
