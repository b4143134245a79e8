# SOA warnings and a failing operating point in the divider bench

The first tt run of benches/divider.py reported 609 SOA violations, with gate voltages up to 32 V on the clock gate's devices, all printed before the transient's initial solution by the operating point's gmin and source stepping. Later the operating point stopped converging at slow and slow_cold, once with the ideal 100 uA stand-in reference and once with the bias cell.

The divider, hold and replica benches now ramp the supplies from zero in 2 ns and start the transient with `uic`, so no operating point is computed and every SOA warning in the log counts. The tank sine starts at 6 ns. With the sine at 3 ns the common-base sense devices in tank_buffer briefly exceeded VCE = 1.6 V at tt and fast while ib_cml was still charging, so the later start is needed.
