# Bench loop's run to lock failed on what ngspice printed after its halt

The run to lock at slow halted as planned, 64 reference cycles after locked rose, and wrote its record. At the quit that follows, ngspice resumed the halted run for a step and printed a singular matrix, and the bench took the log's error as a failed run, so two runs of more than two CPU hours each gave no figure.

Fix: a log that holds the halt and a written record counts as a finished run, whatever ngspice printed after the halt, while an error before the halt still fails it. `--reread` judges a finished run folder again without running ngspice.
