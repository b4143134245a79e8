# Replica cml_div2 copy toggled late at fast

To match the smaller swing that the real latches reach at speed, we tried lower load resistors in the replica's latch copies (3.3 um instead of 4.18 um in the cml_div23 copy, 6.0 um instead of 7.47 um in the cml_div2 copy). At tt and slow both copies came within 9 ps of the real stages. At fast, in the replica design runs, the cml_div2 copy answered its clock 0.5 to 1.1 ns late, so the replica's out edge moved by a large part of a reference cycle. Restoring the cml_div2 copy's loads alone did not help. The cause is its clock, which comes DC-coupled from the cml_div23 copy: with 0.37 V of swing the cold, fast NMOS clock pair no longer switched its latch cleanly.

The cml_div23 copy keeps its full 0.46 V swing and gets its speed from a fifth more tail current (Nx=5 tails over 1.27 um) with 3.3 um loads. The cml_div2 copy likewise keeps 0.4 V of swing with 0.3 mA tails (Nx=3 over 2.31 um) and 4.89 um loads, because the converter copy behind it needs that swing.
