# Reference buffer's noise taken at a static switching point

We first estimated the reference path's timing noise from a .noise run of ref_buffer (with the injector and tspc_div4 on ref_clk) biased at the input level that puts ref_clk at half supply, dividing the integrated output noise by the edge's slew. At tt this gave 31.6 mV over 21.9 V/ns, 1.44 ps for every edge. At that bias both inverters sit at their full static gain, and the integral runs over the whole bandwidth of a node that an edge crosses in about 33 ps, so the figure counts noise that an edge never gathers. The kT/C noise of ref_clk alone (about 20 fF) is 0.45 mV, which at the same slew is about 20 fs.

The estimate now follows the edge. ref_buffer's inner node is brought out, and ref_in, ref_n and ref_clk are held at 16 bias points along one rising edge of ref_clk taken from a transient. At each point the current in each holding source is the current that charges that node, and .noise gives the node's noise current. While a node slews freely, a charge q moves the rest of the edge by q over that current, so the timing variance is the integral of S / (2 I^2) over the points between 20 and 80% of the supply (measure.oscillation.edge_jitter). At tt this gives 69 fs from ref_n and 32 fs from ref_clk, 76 fs an edge. The injector's own pulse stages are not in it. Runs: characterise's noise part at tt, schematic.
