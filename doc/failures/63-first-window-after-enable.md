# False sign changes in the first window after enable

In the testbench's forced beat at a 55 MHz offset, the filter changed gear at loop latency 6, and at 7 after the first of the two changes below, although the beat slips in runs of about 12 decisions (5 sign changes a window against 7 needed). The first window after enable counted three extra changes. One came from the stored previous decision, which was reset to late while tracking was off, against a first decision that read early. Two came from the testbench, which reset the model's phase at enable while the delay line still held decisions from the case before, so one stale late decision sat among early ones.

The filter's previous decision now follows the retimed decision while enable is low, so the first comparison is against a real decision. The testbench resets the model's phase at the start of the disabled time and keeps tracking off for the loop latency plus 4 cycles, so the pipeline holds only decisions of the plant under test. With both changes no beat case changes gear at loop latencies 3 to 8.
