# Replica drift with temperature against the divider path

Each corner's stored calibration is made at that corner's own temperature, and no bench held one while the temperature moved. Bench drift now does so at typical transistors: the whole chain in lock at the code where the free-running frequency is 16 fref at -40 and 125 C, with band 3, trim 2 and one hold kept from the 27 C calibration. By hand on the uncommitted tree of 2026-12-25 (schematic), it read a static offset of 9.22 ps at -40 C (code 470) and 23.90 ps at 125 C (code 287). The trim that a cold start would take there leaves 4.52 ps (trim 15) and 21.45 ps (trim 0), because the trim's whole range at 125 C is 19.7 ps and most of it lies on the wrong side.

Bench replica at tt, -40 / 27 / 125 C, shows where it comes from. The replica's total is flat (486.4 / 479.0 / 485.2 ps), while the injector's pulse_centre-to-current delay and the divider path fall together by 31.5 ps (491.0 / 472.2 / 459.5 ps), so the error at trim 8 goes from -4.57 to +6.81 to +25.66 ps. By stage against what it copies, the front end and tank_buffer copy add +23.7 ps, the two latch copies +10.8, the flop copy +6.1 and the converter copy -10.3. The divider's CML stages are clocked by the tank's sine and barely move with temperature. The replica's front end takes its r0 current from an NMOS at about 1 V of gate drive, so the step on r0 falls hot and its fixed threshold is crossed later, and its gate driver on the trim node slows hot as well. At fast the error at trim 8 moves by +24 ps from -40 to 27 C alone.

With the replica's measured error against temperature in the model (bench model at tt: -4.57 / +6.81 / +25.66 ps at trim 8), a cold start at 125 C at tt never locks, so ramp_fall counts the whole ramp. The ramp rows had taken the replica's error at its value for the corner.
