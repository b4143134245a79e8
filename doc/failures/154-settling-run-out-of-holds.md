# The settling run spent its time on holds

The first whole settling run at tt (416 ns, warm start from band 3 code 484, dividers' reset released at 20 ns, reference's first edge at 2.8 ns) enabled injection at 61 ns and was locked about 80 ns later, but the divided edge sat 757 ps behind the replica clock when alignment began. The sequencer issues a hold on every late read until it has seen an early one, and each hold costs five logic cycles (64 ns), so four holds had come and gone at the end of the run and tracking had not started. Four-cycle windows of the output read within 20 ppm of 16 fref from 140 ns on, but the bench found no tracking and stopped.

The behavioural divider starts counting on the first tank edge after its reset, so its slot moves one output cycle for each 200 ps of reset release. The reset now releases 0.8 ns earlier (19.2 ns), four slots, which put the divided edge 59 ps ahead at the first read in the next run at tt. One hold then made it 137 ps late and ended alignment. The bench also no longer stops when tracking has not started, and prints whether it did before the window.

During alignment the same run shows the divided edge 43 ps ahead of the flop clock modulo one output cycle, with the 32 LSB offset applied, and the next run ended with it 119 ps behind in the slot that alignment chose. Neither the replica trim (about 12 ps either way) nor the lock angle (about 50 ps at the divided edge) can take that up. It is the replica's error in this deck: the transistor replica at trim 8 against the behavioural divider fitted to the divider bench's 387.3 ps.
