# The fitted behavioural tank ran low and small

The behavioural tank of the settling run was first fitted by formula: the inductance from the measured Rp and Q, and the capacitance a side from the measured frequencies, less the divider's 20 fF sense capacitors and the 15.4 fF that the transistor injector puts on tank_p (from an .ac run). Free-running alone at tt, band 3 code 484, with a 4 ps step it ran at 4.9914 GHz against about 5.0043 GHz on the transistor oscillator, and its swing was 0.22 V a side against 0.27 V.

About half of the frequency error is trap's phase error. The behavioural tank takes exactly the largest time step, and trap shortens the period by (omega h)^2/12, about 1300 ppm at 50 steps a cycle, while the transistor runs take shorter steps where their devices switch. The rest, and the low swing, come from the damping that `xmu=0.4` adds, which the behavioural library needs against trap ringing on the ideal tank (see "Behavioural tank stopped on timestep too small").

The settling bench now runs the behavioural tank alone for 12 ns after the formula fit, at the settling run's own time step, scales its capacitance by the square of the frequency ratio and its limiter current by the swing ratio, and runs it again. In the settling run at tt (8 ps step) the first run gave 4.9769 GHz and 0.203 V, and the second was 288 ppm (1.4 MHz) under the measured frequency with 0.295 V. The lock range follows from the injected harmonic, the capacitance and the swing, so it does not depend on the damped Q. The settling run itself takes steps shorter than 8 ps around the transistor blocks' edges, so its tank runs a little faster than the calibration's.
