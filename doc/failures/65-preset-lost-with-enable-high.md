# Tracking code jumped to 512 at reset release

In the loop deck with tracking enable tied high, the DAC code jumped from the preset 480 to 512 one cycle after reset release, and the loop spent its run walking back. The code register's reset value is 512, and the register loaded the preset only while enable was low, so with enable already high at release it never held the preset.

Fix: the filter now tracks from the second cycle of enable after reset (`active`), so the register loads the preset first in every case. The track_filter testbench checks the preset with enable high through reset; the old RTL fails that check.

The first version of that fix still let the register's reset value through the output multiplexer for the one cycle between reset release and the preset load. In the loop deck at tt that cycle put code 512 on the DAC for 12.8 ns, an 8 MHz step that moved the divided edge by about 20 ps and took about 100 ns to settle, inside the bench's window. The output now follows the register only while `active` is high, and the testbench checks every cycle after reset release.
