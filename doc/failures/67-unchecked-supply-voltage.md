# Power check let a NaN supply voltage through

`average_power_mw` refused a NaN in the current but not in the voltage, so a garbled voltage record gave a power of NaN instead of an error. A bench that compares that figure with a limit sees no failure, because every comparison with NaN is false. The voltage is now broadcast to the record's length and checked like the current, and a voltage array of the wrong length is refused. The tests feed a NaN into each input in turn.
