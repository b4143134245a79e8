# VBE over R loop latched high

The first CTAT loop drove RC from a mirror copy of the diode current, with the diode's own base on RC. Above the intended point the diode's current grows faster than RC's, so the loop ran away to 1.06 V on RC and 330 uA lines. Seen in the bias DC check at tt.

An LV NMOS follower now puts the diode's VBE across RC and carries RC's current into the mirror diode, which is the usual stable form of the VBE/R source.
