# Reference noise deck found no operating point at slow

With the bias cell and the injector (enabled, its tank pins on vdd) loading ref_clk, the operating point failed at slow in both the edge run and the .noise run, on the bias cell's reference HBT. In the edge run the injector is now idle (inj_en low), as in the osc bench's loads, and the operating point converges. The .noise run holds ref_in, ref_n and ref_clk at each bias point, where the loads on ref_clk are gates that draw no current, so that run now holds ref_buffer alone. Runs: characterise's noise part at slow, schematic.
