# Fine acquisition stops within one count

Fine acquisition stopped at a count within 2 of 1024, which can leave more offset than the 32 LSB that alignment adds (failure note "Fine acquisition leaves more offset than the alignment offset covers"). A part left fast by more than the offset reads early in the right slot and alignment stops a slot late.

Fine acquisition now stops at a count within 1 of 1024. With the count's quantisation that still allows close to 10 MHz in the worst case, about the size of the offset, so centring (which aligns again at the midpoint) stays on by default for cold starts.
