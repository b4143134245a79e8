# The injection angle barely follows the code at slow and fast

At tt the injection angle moves about 1 ps a code (codes 464 and 494 of the cycles bench read +11.2 and -19.8 ps, and the locked bench read +3.3 ps at code 476 and -1.1 ps at 479). At slow and fast it moves far less: codes 371 and 401 at slow read -3.5 and -8.1 ps (0.15 ps a code), and codes 560, 575, 578 and 590 at fast read -0.3, -2.8, -2.7 and -1.6 ps. The output count was 160 in every run, so the oscillator was locked. The bench osc's DAC gain at these corners is 0.28 to 0.29 MHz a code near mid-code, as at tt, so either the lock range at slow and fast is several times the 15 to 22 MHz of the design window, or the varactors near these codes tune far less than the bench osc's figure; the runs here do not tell which.

The presets at slow and fast therefore set the angle's mean only loosely, and a frequency error of a few MHz hardly shows in the static offset there. The model bench's lock-range figure at the same corners is the check.
