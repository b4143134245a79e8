# DAC testbench operating points

The static sweep first ran 1024 operating points, one `alter` and `op` per code, with the capbank loading the ctrl lines. Every point fell back on gmin stepping, some ended in a singular-matrix warning, and the PSP model's Newton-step reports from the capbank's level shifters filled a 470 MB log. The first codes also read 0.5 V on MSB lines that should have been at 0 V, because the sg13g2_buf_1 instances had their output and input swapped (the cell's port order is X A VDD VSS).

The sweep is now one `.dc` of a code voltage, decoded bit by bit onto the buffers' inputs, so each point starts from its neighbour. The capbank is left out of the static sweep because its ctrl inputs draw no DC current. It stays in the transient run. That run's operating point still hit a singular matrix at a ctrl node, since every MSB driver is off at the first Newton step. `rshunt=1e12` gets it through and adds about 1 pA a node.
