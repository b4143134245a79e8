# Logic bench reset with no falling edge

The first cocotb harness held rst_n low from time zero and started stepping the plant only once the logic's outputs were known. Every case then failed in its first tick: lock_lost read X, so the outputs were never known and the plant never started. The reference monitor's div_i-side flops have an asynchronous reset that acts on a falling edge of rst_n (through div_rst_n), and a variable that starts at 0 gives Icarus no such edge. With the plant stopped there were no div_i edges either, so nothing ever cleared them.

The harness now starts with rst_n high and every case asserts it, so the reset has a real falling edge, as it has on the chip at power-up. The plant is stepped from the first tick with band 3, code 512 and injection off until the outputs are known, because the oscillator and its divider run whatever the logic is doing. An unknown output while rst_n is high is counted, and no case has shown one since. The Icarus reset test covers a reset held from time zero.
