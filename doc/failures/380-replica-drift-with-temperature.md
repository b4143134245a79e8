# Replica drift with temperature against the divider path

Each corner's stored calibration is made at that corner's own temperature, and no bench held one while the temperature moved. Bench drift now does so at typical transistors: the whole chain in lock at the code where the free-running frequency is 16 fref at -40 and 125 C, with band 3, trim 2 and one hold kept from the 27 C calibration. By hand on the uncommitted tree of 2026-12-25 (schematic), it read a static offset of 9.22 ps at -40 C (code 470) and 23.90 ps at 125 C (code 287). The trim that zeroes the lead at that code (the bench's first rule for a cold start's trim) leaves 4.52 ps (trim 15) and 21.45 ps (trim 0), because the trim's whole range at 125 C is 19.7 ps and most of it lies on the wrong side.

Bench replica at tt, -40 / 27 / 125 C, shows where it comes from. The replica's total is flat (486.4 / 479.0 / 485.2 ps), while the injector's pulse_centre-to-current delay and the divider path fall together by 31.5 ps (491.0 / 472.2 / 459.5 ps), so the error at trim 8 goes from -4.57 to +6.81 to +25.66 ps. By stage against what it copies, the front end and tank_buffer copy add +23.7 ps, the two latch copies +10.8, the flop copy +6.1 and the converter copy -10.3. The divider's CML stages are clocked by the tank's sine and barely move with temperature. The replica's front end takes its r0 current from an NMOS at about 1 V of gate drive, so the step on r0 falls hot and its fixed threshold is crossed later, and its gate driver on the trim node slows hot as well. At fast the error at trim 8 moves by +24 ps from -40 to 27 C alone.

With the replica's measured error against temperature in the model (bench model at tt: -4.57 / +6.81 / +25.66 ps at trim 8), a cold start at 125 C at tt never locks, so ramp_fall counts the whole ramp. The ramp rows had taken the replica's error at its value for the corner.

The helper runs behind the fix also showed that bench replica's converter copy had not settled at its last edge at tt 125 C on the old front end (r5 143.9, 155.4, 159.2 ps over the last three edges), so the +25.66 ps read about 4.7 ps low there, and the old drift was nearer 34 ps.

Fix: the r0 step now comes from QSW as an npn13G2 tail mirrored from ib_cml (Nx 3) over rppd and rsil (RSW, RSWT), switched at its foot by MSW, so the step is about 0.19 V at every corner. vref0's drop comes from an NMOS-set copy of the old tail (MSWD, RSWD) into an rsil RV1, so the drop grows hot and shrinks at slow MOS, as the injector's delay does. CTF was taken off. A temperature fix alone (an rsil part in vref0's divider) left ss 125 C at about -32 ps at trim 8, out of the trim's reach, because the old best codes of 2 / 13 / 9 held only where the temperature error offset a process error, so the front end had to follow the MOS corner as well. Seventeen variants were run with bench replica at tt -40 / 27 / 125 C, ss 125 C and ff -40 C. On the committed netlist the error at trim 8 is 5.77 / 4.34 / 7.51 ps at tt -40 / 27 / 125 C, -2.98 ps at ss 125 C, 2.94 ps at ff -40 C and 8.34 ps at ff 27 C, with best codes 5 / 9 / 5 at tt / slow / fast (bench model by hand on commit e5054e2, schematic). Tilting the error to fall with temperature (a longer RSWT) stopped the operating point at tt 27 C and made the converter copy chatter at ff -40 C.

The chain's angle at the free-running zero-detuning code sits near -17 ps at both -40 and 125 C, so a trim that zeroes the lead there does not put the flop's zero at the centre of the injection angle. Bench drift now takes the trim that puts the flop's zero nearest zero angle, where a cold start's centring puts it. The calibration generator takes the stored trim the same way from the chain's own flop zero, because bench replica's best trim left the chain's zero 3.7 to 7.7 ps of angle off at the corners.

In the clean-clone run of commit 95673cc (schematic), bench drift read 3.48 ps at -40 C and 6.89 ps at 125 C with typical's calibration held (trim 3), and 0.89 and 2.09 ps with a cold start's trim (1 and 0). The ramps counted no unlocked cycle at any corner.

Not mended at slow. By hand on commit 10fde8f with each corner's own calibration held, the chain's flop zero sat at -8.01 and -4.84 ps of angle at fast at 27 and 125 C (within the 10 ps), and at +11.81 ps at slow at 27 C, still pulling in over the window. At slow at -40 C the chain's operating point fails in the bias cell's HBT, and bench replica has no operating point at ss below 125 C, so the front end's drift at slow MOS has not been measured on the replica alone.
