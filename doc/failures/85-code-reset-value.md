# DAC held the reset code for the first 50 ns

In the loop's free-running runs at codes 384 and 640 both gave 5.008 GHz. The tracking filter's code register resets to 512, loads the preset only on clk_logic edges after the synchronised reset, and the DAC's 20 ns output filter then had to settle, so the preset reached the varactors only after about 50 ns.

The filter now passes the preset straight to its output while tracking is off or in reset, and the DAC's output filters are 5 ns. The Icarus testbench's reset check expects the preset.
