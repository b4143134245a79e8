# NMOS tails for the latches

This closes the fault in "Latch tails saturate at slow_cold". The HBT tail with 0.2 V of degeneration needs its collector within about 0.3 V of its base, one VBE plus 0.2 V up, while the clock pair's sources sit under the data pair's emitters, one VBE under vdd. At -40 C and 1.425 V those two demands overlap.

cml_div23 and cml_div2 now take their tails from a local mirror: a unit npn13G2 with 4 kOhm on ib_cml gives 50 uA, a 1:1 pmos mirror turns it into an NMOS diode, and each tail is a number of 5 um / 0.3 um units of that diode (16 for the cml_div23 latches, 8 for cml_div2). A unit keeps its saturation knee near 0.12 V at ss and -40 C. The tail nodes sit at about 0.18 to 0.21 V in cml_div23 and 0.25 to 0.31 V in cml_div2 at slow_cold (the divider deck with one hold at slow_cold, hand-written netlist of the same circuit as the schematic), so every tail stays saturated. The clock, AC-coupled in both cells now, is centred about 0.6 V under vdd in cml_div23 and 0.47 V under vdd in cml_div2 at tt.

On the drawn cells, `ILCM_CORNER=slow_cold python3 benches/divider.py` (schematic) divides at 5.1 GHz with no SOA warning. The lowest VCE of any HBT in the two cells is 0.40 V and the highest VBC 0.44 V (the bias reference QB), against 0.06 V and 0.78 V for the old tails.

Note that the tail current drops to about 80% of its nominal value at slow_cold because of channel-length modulation at that VDS. The chain still divides there at 5.1 GHz.
