# Tracking never reaches the slow gear at LATENCY 5

With LATENCY 5, the first register default, every one of the 416 cold starts of the model at tt (306.25 to 318.75 MHz in 0.5 MHz steps, all 16 starting slots, `Parameters.typical()`) ended in CAL_FAIL when TRACK reached its limit. The fast gear dithered 3 LSB peak to peak in runs of 14 to 16 decisions, so a window of 64 showed 4 or 5 sign changes against the 7 that LATENCY 5 asks for.

The loop's own decision latency in the model is about 9 clk_logic cycles, not 5: one for the code register, three for the DAC (27.0 ns to settle the varactor gates within one LSB, bench dac at tt), one for the lock's own time constant 1 / (2 pi fL), up to two because the flop clocks only every second cycle, and two retiming flops. `model.loop.decision_latency()` adds these up from the parameters, and the model's rows run with LATENCY set to it (`registers_for()`, 9 at tt and slow, 8 at fast). The register's reset value is now 9 (failure note "LATENCY reset value raised to 9"), and the tt cold starts lock with it.

One risk is left. At LATENCY 9 the gear rule asks for only 4 sign changes in 64, which a beat in runs of 19 decisions also reaches with a 2 LSB excursion. The test `test_no_gear_change_on_a_beat_at_the_model_latency` keeps that case as a listed miss, and the frequency monitor is then the only guard.
