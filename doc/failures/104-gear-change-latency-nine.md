# LATENCY reset value raised to 9

The model's cold starts at tt never reached the slow gear with LATENCY 5 (failure note "Tracking never reaches the slow gear at LATENCY 5"): the loop answers a code step about 9 clk_logic cycles later, so the fast gear dithers in runs too long for the 7 sign changes that L = 5 asks for. The logic bench showed the same on the RTL.

The tracking filter now takes L from the LATENCY register instead of a parameter, and the register's reset value is 9, which asks for 4 sign changes in 64 decisions. The track_filter testbench keeps its own L of 5 and its listed miss at one cycle more loop latency than L. The weaker gear rule at L = 9, which a slow beat can also meet, stays as that note describes.
