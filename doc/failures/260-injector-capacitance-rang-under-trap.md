# Injector capacitance current rang under trap

The first settling deck with the phase-domain oscillator stopped at 19.3 ns at tt with a singular matrix in the replica and "timestep too small" in the bias cell. Before that the phase and amplitude states alternated from step to step (amplitude 0.543 and 0.547 V every other point). The deck measured the injector's own capacitive current on a copy: a cap_cmim-sized capacitor driven by the same B source as the tank node, read through a 0 V source. With an ideal source across a capacitor the trapezoidal rule keeps any current it has and only flips its sign each step, so the copy's current never died out and fed straight into both states.

The capacitive current is now worked out in the B source from the window's voltage and its time derivative, with the injector's capacitance from an .ac run at 16 fref, and the settling and lock decks use Gear integration. The phase no longer rings and the run goes on past the bias start-up.
