# Replica out of its trim range at the crossings

With the trim in place, the replica bench finds a code within 1 ps of zero at tt (code 0, -0.74 ps), slow (code 12, -0.39 ps) and fast (code 7, +0.20 ps). At the crossings it does not, so the centring step cannot null the error there.

| Corner | Error at code 8 (ps) | Best code | Error there (ps) | Divider copy error (ps) | Front end minus injector delay (ps) |
|---|---|---|---|---|---|
| fast_hot_low | +20.9 | 0 | +12.1 | +19.1 | +1.8 |
| slow_cold | -42.9 | 15 | -33.4 | -23.2 | -19.7 |

At fast_hot_low (ff, 125 C, 1.425 V) the tank_buffer copy (50.2 against 42.1 ps) and the cml_div23 copy (46.0 against 33.0 ps) run late. At slow_cold (ss, -40 C, 1.425 V) the converter copy runs 27 ps early (294 against 321 ps), and the injector's windows slow down more than the replica's gate driver, so the front end runs 20 ps early as well. The copies' latches toggle once a reference cycle and settle fully, while the real latches run at 2.5 and 1.25 GHz, so the two respond differently to supply and temperature.

At slow_cold the code run, which leaves the divider out, also disagrees with the full run by 24 ps at code 8 (2 ps or less elsewhere), and its first steps reach 10 ps, so its figures there are rough; the sign and size of the miss are not in doubt.

The trim cannot simply grow, because slow already takes 3.4 ps for its first step. The fix still open is a divider copy whose stages run at the real ones' rates, and a front end whose delay comes from a copy of the injector's own starved window cells. Runs: `ILCM_CORNER=<corner> python3 benches/replica.py`, schematic.
