# Code search circled on a flat stretch

The settling bench's first code search at slow (band 0) ran five oscillator runs and gave up without a code within 1.5 LSB of 16 fref. Secant steps jumped across codes 361 to 384, where the frequency falls 0.4 MHz a code from 361 to 371 and only 37 kHz a code from 371 to 384. That is the string tap's varactor segment, whose capacitance moves mostly in the middle of the tap's range, so no single slope holds over a few codes.

The search now keeps a bracket of one code above and one below 16 fref, takes secant steps only inside it and halves it when a step would land next to an end. It stops when the bracket is four codes wide or a run lies within 1 MHz of 16 fref.
