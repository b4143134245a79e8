# Divider start moved with the corner

The first start that kicked the tank two output periods before the first injected pulse (kick at 0.82 ns at tt and 0.74 ns at fast, reset released an eighth of a reference period in) left div_i one slot before the flop's zero at tt (bench locked, lead +202.8 ps) but in it at fast (lead -2.9 ps), with the same latch states and no holds. Until the kick the tank is at rest, so the prescaler's latches sit on a balanced clock for most of a nanosecond and move away from their initial states at a rate that depends on the corner.

The second start released reset at once, kicked the tank 40 ps in, before the latches could move, and started the reference so that the first injected pulse comes four output periods after the kick's trough, from the pulse's delay that a short run without the kick finds. With it bench locked read start_slot -1 at tt and fast but +3 at slow, one clk4 cycle later. In 11 ns runs of the same start the first clk4 edge came at 1.14 ns at tt and 0.99 ns at fast but at 1.98 ns at slow, so the converter's first edge after the kick is lost at slow and the TSPC divider counts from the next one. The first clk4 edges after the kick were not four output periods apart while the tank swing built up. In 3.5 ns runs they came 4.65, 8.40 and 12.31 output periods after the kick at fast, 5.51, 8.93 and 12.76 at tt and 9.87, 13.49 and 17.29 at slow, with the tank_p troughs a whole number of periods after the kick at every corner.

The deck now holds reset until 6.5 output periods after the kick, between the first and second clk4 edges at tt and fast and ahead of the first at slow, so the TSPC divider counts from the same tank cycle at every corner (the second clk4 edge at tt and fast, the first that the converter passes at slow). After the reset buffer's delay reset fell 6.75, 6.84 and 6.95 output periods after the kick at fast, tt and slow, at least 1.3 periods from either neighbouring edge. Because div_i now comes one clk4 cycle later at tt and fast, the first injected pulse was moved from four to eight output periods after the kick's trough. With the same stored calibration bench locked then read start_slot -1 at slow and at tt.
