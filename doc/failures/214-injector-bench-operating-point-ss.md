# Injector bench without an operating point at the ss crossings

benches/injector.py stops at slow_cold and at passives_fast, the two crossings with ss MOS and npn13G2 at wcs. ngspice cannot find the operating point of the first deck (on.sp, injection on). Dynamic and true gmin stepping and source stepping all fail, the transient's own operating point ends with "timestep too small", and the last Newton iterate holds NaN on every node that is not tied to a source, from the bias cell on. The bench then exits with an error, so both runs are failures and give no figure. At fast_hot_low and passives_slow (ff MOS) the same bench runs in 1.6 CPU minutes.

The run does not show which device first goes to NaN. The bias cell and the idle injector find their operating point at slow_cold in the oscillator bench of the same set, so the parts that only this deck holds (ref_buffer, tspc_div4, the replica and the driven tank) are the first places to look. Both the bench and the injector schematic had uncommitted changes in the working tree at the time (injector netlist of 2026-12-21 03:53 UTC), so this goes to the injector's owner with the redesign.

At the two crossings that ran, the bench takes its tank swing and its trough delay from the signoff corner of the same MOS process (fast), not from the crossing. At fast_hot_low the pulse centre therefore lands 50.1 ps from the tank_p trough (trough_offset_ps), about a quarter of an output period, where the bench aims for a few ps. Its figures there hold for that phase only. Run: `python3 scripts/crossings.py --bench injector`, schematic, 2026-12-21, commit eddfa6a with the working tree's changes to the injector.
