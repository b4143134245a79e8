# Settling bench's prediction stepped away from the zero

Bench settle predicts its equilibrium code from the flop clock's lead in two lead decks 16 codes apart and straps the code where the line through them crosses zero. With the second deck 16 codes above the fit's code, tt read -14.94 ps at code 487 and -20.18 ps at 503. That is -0.33 ps a code next to the 512 boundary, where the DAC barely tunes, so the line put the zero at code 441. Decks at 471 and 455 read -2.85 and +8.38 ps (-0.70 ps a code) and put it at 467. Run: bench settle's lead decks at tt, by hand on the work tree of commit 062c537.

Fix: the second deck goes 16 codes towards the zero. A higher code lowers the tank's frequency and with it the lead, so the first lead's sign gives the direction. In the bench run at tt the decks at 487 and 471 predicted code 467.
