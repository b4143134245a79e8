# Divider edges too slow for a 1 ms ramp

The harness first drew each div_i/div_q transition with a nonblocking assignment delayed into the reference cycle (`{div_i, div_q} <= #t ...`). With a stand-in of a few lines in place of ilcm_logic, 20,000 clk_logic cycles took 3.2 s of Icarus time alone, about 12 s for each 1 ms thermal ramp (78,125 cycles) before any Python ran.

One process now runs each reference cycle. It waits for each transition with a blocking delay counted in whole femtoseconds from the cycle's start, and rotates the Johnson pair ({div_i, div_q} = {~div_q, div_i}) instead of decoding a state. The same 20,000 cycles then took 1.1 to 1.4 s on this shared machine. The counts of the band search still match the plant's frequency to within 1.1 of 1024 in every cold start.

The second cost was cocotb's own, about a third of the Python time: a 22-bit logic vector read and two small vector writes each cycle. The harness now hands Python an `int` of the outputs (-1 while any bit is unknown) and takes one `int` for the flop's decision and its slot.
