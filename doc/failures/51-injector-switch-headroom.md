# Injection switch short of saturation

The NMOS sinks under the injection pair are 80 units of the reference device (0.5u over 1 kOhm of rppd each), whose diode carries 100 uA a unit, so they should carry 8 mA. They carry 5.0 mA at tt. The pair's base is held low so that VBC stays under 0.3 V at the tank trough at fast, and that leaves little room under the emitter. In a tt run with the base at 0.88 vdd the emitter sat at 0.41 V at the pulse peak, and the switch saw 0.35 V from drain to source with 0.94 V on its gate, so it was partly in triode.

Runs of `benches/injector.py` at tt on netlist variants show the effect. With the base at 0.88 vdd, 74 and 80 units gave 0.135 and 0.134 mA of sixteenth harmonic, while 70 units with the base at 0.90 vdd gave 0.137 mA. Raising the base to 0.92 vdd added 2% at tt but took VBC at fast to 0.29 V, so the base stays at 0.90 vdd. The pulse current therefore follows the bias only in part, and partly the base level and the pair's VBE.

Widening the unit to 1u, to lower its overdrive, halved the current of the delay-cell feet that share vg and broke the pulse timing, so that change was not kept.
