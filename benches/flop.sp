* bb_flop timing offset: d edge swept across the clock edge, one decision a cycle
xdut d clk q vdd_logic gnd bb_flop
vsupply vdd_logic 0 {vdd_logic}

* d and clk from CMOS stages, 40 ps edges through 50 Ohm. d's period is 0.25 ps shorter than clk's,
* so d's edge walks across clk's by 0.25 ps a cycle: skew -8.875 to 9.125 ps over 73 cycles, positive when d leads
rd d_src d 50
rclk clk_src clk 50
vd d_src 0 pulse(0 {vdd_logic} 988.875p 40p 40p 1560p 3199.75p)
vclk clk_src 0 pulse(0 {vdd_logic} 980p 40p 40p 1560p 3200p)

* retiming flop input and route
cq q 0 3f

.tran 1p 233.6n 0 5p
.control
run
if length(time) < 100
  echo "flop: transient did not run"
  quit 1
end

* decisions and the flip point are taken from these waves by benches/flop_local.py
linearize v(q) v(d) v(clk) v(d_src) v(clk_src) v(vdd_logic)
wrdata flop_waves.txt v(q) v(d) v(clk) v(d_src) v(clk_src) v(vdd_logic)
.endc
.end
