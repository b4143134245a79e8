# Replica trim codes read while the converter copy's coupling settled

The replica's code run started with uic, held code 8 for 115 ns and then stepped codes 0 to 15, reading each at replica_clk. The converter copy's input coupling has a time constant near 20 ns, and r4 sat in one state for the 25 ns before the reference started, so the coupling began about 100 mV off and was still settling when the first codes were read. At tt, codes 0 to 3 read 2.2, 1.1, 0.6 and 0.6 ps shorter against code 8 than in a run from the operating point that held each code for eight periods (read at r3 every period and at replica_clk once), while codes 4 to 15 agreed within 0.4 ps.

The code run now starts from the operating point with the reference running from t = 0, so the latches toggle before the coupling can drift, and each code is read at r3, ahead of the coupling, in the second of its two periods. The first period after a code change reads up to 0.8 ps off and is skipped.
