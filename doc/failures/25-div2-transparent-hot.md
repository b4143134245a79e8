# cml_div2 passed its clock straight through when hot

At fast_hot_low (ff, 125 C, 1.425 V) benches/divider.py showed d2 rising on every rising edge of cml_div23's output, so div_i ran at twice its rate. Hot, the NMOS threshold falls to about 0.35 V while the tail node sits one VBE under the data levels, and a 0.3 V clock no longer turns the off clock device off, so both latches were open at once.

The clock now sits 0.15 V under the data levels of the latches it drives. In cml_div23 a common resistor over the clock gate's loads shifts ck down, and cml_div2 takes its clock through 120 fF cap_cmim onto a bias 0.35 V under vdd. fast_hot_low then divided correctly.
