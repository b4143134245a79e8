# SOA reports from Newton steps

The kit's PSP103 model checks its safe-operating limits each time it is evaluated, so ngspice prints a violation for Newton iterates that never become a solution. The logic's d_cosim bench (benches/logic_cosim.py at tt) reported about 1000 violations in the operating point alone, with Vds up to 161 V on kit buffers and tie cells, and 62 distinct device and quantity pairs during the transient on the kit inverters that load the code bits (Vds up to 1.84 V).

The recorded waveforms of the same nodes stay within 1.31 V across any device at every accepted time point, so these reports are not real. The bench now starts from a 1 ns supply ramp with `uic`, which removes the operating-point reports. The transient ones remain, so the bench prints soa_violations as ngrun counts them but does not fail on that count. Any bench with fast CMOS edges will see the same reports until the count is taken from accepted time points only.
