# Output buffer without gain at the slow corner

The first output buffer ran its inverter chain from vdd_logic behind the AC-coupled CML stage. At the slow corner (1.14 V, 125 C, 5.1 GHz) each inverter biased near its trip point had a small-signal gain of about one at the clock frequency, so the 0.4 V signal at the first gate never grew, and clk_out stayed stuck or reached 0.58 V with 27 % duty. Larger inverters did not help, because the load grows with them, and a second AC-coupled, self-biased stage on vdd_logic still gave only 0.88 V. Running the first three inverters from the 1.5 V supply roughly doubles their overdrive and gives a full swing with 50 % duty at slow. That raised a safe-operating fault at the fast corner, described in 47. Runs: benches/output_buffer.py at slow and tt, schematic.
