v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_clk to a: two inverters, the second sized for the four loads on a} 80 -1480 0 0 0.3 0.3 {}
T {spacing cell a to a2 (n pulse starts one half output period after the p pulse)} 480 -1480 0 0 0.3 0.3 {}
T {width cell a2 to b2, tap, n window} 780 -1440 0 0 0.3 0.3 {}
T {width cell a to b, tap, p window} 480 -1000 0 0 0.3 0.3 {}
T {injection pair, pulsed NMOS sinks mirrored from ib_inj} 900 -560 0 0 0.3 0.3 {}
T {reference: 100 uA unit from ib_inj, mirrored x2 into the NMOS diode} 80 -560 0 0 0.3 0.3 {}
C {ipin.sym} 100 -1230 0 0 {name=p1 lab=ref_clk}
C {ipin.sym} 1780 -780 0 0 {name=p2 lab=inj_en}
C {iopin.sym} 1020 -420 0 0 {name=p3 lab=tank_p}
C {iopin.sym} 1420 -420 0 0 {name=p4 lab=tank_n}
C {opin.sym} 1660 -780 0 0 {name=p5 lab=pulse_centre}
C {ipin.sym} 100 -200 0 0 {name=p6 lab=ib_inj}
C {iopin.sym} 60 -1600 0 0 {name=p7 lab=vdd}
C {iopin.sym} 60 -1570 0 0 {name=p8 lab=vdd_logic}
C {iopin.sym} 60 -1540 0 0 {name=p9 lab=gnd}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1300 0 0 {name=MI1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1160 0 0 {name=MI1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 100 -1230 180 -1230 {lab=ref_clk}
N 180 -1300 180 -1230 {lab=ref_clk}
N 180 -1230 180 -1160 {lab=ref_clk}
N 220 -1270 220 -1230 {lab=ref_n}
N 220 -1230 220 -1190 {lab=ref_n}
N 220 -1330 220 -1360 {lab=vdd_logic}
N 220 -1130 220 -1100 {lab=gnd}
C {lab_pin.sym} 220 -1360 0 0 {name=l1 lab=vdd_logic}
C {lab_pin.sym} 220 -1300 0 0 {name=l2 lab=vdd_logic}
C {lab_pin.sym} 220 -1160 0 0 {name=l3 lab=gnd}
C {lab_pin.sym} 220 -1100 0 0 {name=l4 lab=gnd}
T {small load on ref_clk} 140 -1080 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 360 -1300 0 0 {name=MI2P l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -1160 0 0 {name=MI2N l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -1230 340 -1230 {lab=ref_n}
N 340 -1300 340 -1230 {lab=ref_n}
N 340 -1230 340 -1160 {lab=ref_n}
N 380 -1270 380 -1230 {lab=a}
N 380 -1230 380 -1190 {lab=a}
N 380 -1330 380 -1360 {lab=vdd_logic}
N 380 -1130 380 -1100 {lab=gnd}
C {lab_pin.sym} 380 -1230 0 0 {name=l138 lab=a}
C {lab_pin.sym} 380 -1360 0 0 {name=l5 lab=vdd_logic}
C {lab_pin.sym} 380 -1300 0 0 {name=l6 lab=vdd_logic}
C {lab_pin.sym} 380 -1160 0 0 {name=l7 lab=gnd}
C {lab_pin.sym} 380 -1100 0 0 {name=l8 lab=gnd}
T {a drives two cells, a NAND and a dummy tap: sharp edge into the starved stacks} 300 -1060 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1300 0 0 {name=MSSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1160 0 0 {name=MSSN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1040 0 0 {name=MSSF l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 -1230 480 -1230 {lab=a}
N 480 -1300 480 -1230 {lab=a}
N 480 -1230 480 -1160 {lab=a}
N 520 -1270 520 -1230 {lab=rs}
N 520 -1230 520 -1190 {lab=rs}
N 520 -1130 520 -1070 {lab=fs}
N 520 -1330 520 -1360 {lab=vdd_logic}
N 520 -1010 520 -980 {lab=gnd}
N 520 -1230 580 -1230 {lab=rs}
C {lab_pin.sym} 520 -1360 0 0 {name=l9 lab=vdd_logic}
C {lab_pin.sym} 520 -1300 0 0 {name=l10 lab=vdd_logic}
C {lab_pin.sym} 520 -1160 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 520 -1040 0 0 {name=l12 lab=gnd}
C {lab_pin.sym} 480 -1040 0 0 {name=l13 lab=vg}
C {lab_pin.sym} 520 -980 0 0 {name=l14 lab=gnd}
T {foot on vg: the fall of rs is set by the mirrored current} 430 -960 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 660 -1300 0 0 {name=MRSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -1160 0 0 {name=MRSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -1230 640 -1230 {lab=rs}
N 640 -1300 640 -1230 {lab=rs}
N 640 -1230 640 -1160 {lab=rs}
N 680 -1270 680 -1230 {lab=a2}
N 680 -1230 680 -1190 {lab=a2}
N 680 -1330 680 -1360 {lab=vdd_logic}
N 680 -1130 680 -1100 {lab=gnd}
C {lab_pin.sym} 680 -1360 0 0 {name=l16 lab=vdd_logic}
C {lab_pin.sym} 680 -1300 0 0 {name=l17 lab=vdd_logic}
C {lab_pin.sym} 680 -1160 0 0 {name=l18 lab=gnd}
C {lab_pin.sym} 680 -1100 0 0 {name=l19 lab=gnd}
C {lab_pin.sym} 680 -1230 0 0 {name=l20 lab=a2}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1300 0 0 {name=MW2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1160 0 0 {name=MW2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1040 0 0 {name=MW2F l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 -1230 780 -1230 {lab=a2}
N 780 -1300 780 -1230 {lab=a2}
N 780 -1230 780 -1160 {lab=a2}
N 820 -1270 820 -1230 {lab=rw2}
N 820 -1230 820 -1190 {lab=rw2}
N 820 -1130 820 -1070 {lab=fw2}
N 820 -1330 820 -1360 {lab=vdd_logic}
N 820 -1010 820 -980 {lab=gnd}
C {lab_pin.sym} 820 -1360 0 0 {name=l21 lab=vdd_logic}
C {lab_pin.sym} 820 -1300 0 0 {name=l22 lab=vdd_logic}
C {lab_pin.sym} 820 -1160 0 0 {name=l23 lab=gnd}
C {lab_pin.sym} 820 -1040 0 0 {name=l24 lab=gnd}
C {lab_pin.sym} 780 -1040 0 0 {name=l25 lab=vg}
C {lab_pin.sym} 820 -980 0 0 {name=l26 lab=gnd}
T {no cap: width set by the 2u foot and the node's own load} 740 -960 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 960 -1300 0 0 {name=MRW2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -1160 0 0 {name=MRW2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -1230 880 -1230 {lab=rw2}
N 880 -1230 940 -1230 {lab=rw2}
N 880 -1230 880 -1190 {lab=rw2}
C {sg13g2_pr/cap_cmim.sym} 880 -1160 0 0 {name=CW2 model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
N 880 -1130 880 -1100 {lab=gnd}
C {lab_pin.sym} 880 -1100 0 0 {name=l15 lab=gnd}
T {CW2 as CW1} 900 -1120 0 0 0.2 0.2 {}
N 940 -1300 940 -1230 {lab=rw2}
N 940 -1230 940 -1160 {lab=rw2}
N 980 -1270 980 -1230 {lab=b2}
N 980 -1230 980 -1190 {lab=b2}
N 980 -1330 980 -1360 {lab=vdd_logic}
N 980 -1130 980 -1100 {lab=gnd}
C {lab_pin.sym} 980 -1360 0 0 {name=l27 lab=vdd_logic}
C {lab_pin.sym} 980 -1300 0 0 {name=l28 lab=vdd_logic}
C {lab_pin.sym} 980 -1160 0 0 {name=l29 lab=gnd}
C {lab_pin.sym} 980 -1100 0 0 {name=l30 lab=gnd}
T {only the rising b2 matters: strong PMOS} 900 -1080 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -1300 0 0 {name=MTB2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -1160 0 0 {name=MTB2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 -1230 1080 -1230 {lab=b2}
N 1080 -1300 1080 -1230 {lab=b2}
N 1080 -1230 1080 -1160 {lab=b2}
N 1120 -1270 1120 -1230 {lab=tb2}
N 1120 -1230 1120 -1190 {lab=tb2}
N 1120 -1330 1120 -1360 {lab=vdd_logic}
N 1120 -1130 1120 -1100 {lab=gnd}
C {lab_pin.sym} 1120 -1360 0 0 {name=l31 lab=vdd_logic}
C {lab_pin.sym} 1120 -1300 0 0 {name=l32 lab=vdd_logic}
C {lab_pin.sym} 1120 -1160 0 0 {name=l33 lab=gnd}
C {lab_pin.sym} 1120 -1100 0 0 {name=l34 lab=gnd}

C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -1300 0 0 {name=MNNPA l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1300 0 0 {name=MNNPB l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -1160 0 0 {name=MNNNA l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -1040 0 0 {name=MNNNB l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 -1230 1160 -1230 {lab=tb2}
C {lab_pin.sym} 1160 -1230 0 0 {name=l139 lab=tb2}
N 1160 -1230 1160 -1040 {lab=tb2}
N 1160 -1040 1240 -1040 {lab=tb2}
N 1240 -1300 1240 -1230 {lab=a2}
N 1240 -1230 1240 -1160 {lab=a2}
N 1280 -1270 1280 -1230 {lab=win_n}
N 1280 -1230 1280 -1190 {lab=win_n}
N 1280 -1130 1280 -1070 {lab=sn}
N 1420 -1270 1420 -1230 {lab=win_n}
N 1420 -1230 1280 -1230 {lab=win_n}
N 1280 -1330 1280 -1360 {lab=vdd_logic}
N 1420 -1330 1420 -1360 {lab=vdd_logic}
N 1280 -1010 1280 -980 {lab=gnd}
C {lab_pin.sym} 1240 -1230 0 0 {name=l35 lab=a2}
C {lab_pin.sym} 1380 -1300 0 0 {name=l36 lab=tb2}
C {lab_pin.sym} 1280 -1360 0 0 {name=l37 lab=vdd_logic}
C {lab_pin.sym} 1420 -1360 0 0 {name=l38 lab=vdd_logic}
C {lab_pin.sym} 1280 -1300 0 0 {name=l39 lab=vdd_logic}
C {lab_pin.sym} 1420 -1300 0 0 {name=l40 lab=vdd_logic}
C {lab_pin.sym} 1280 -1160 0 0 {name=l41 lab=gnd}
C {lab_pin.sym} 1280 -1040 0 0 {name=l42 lab=gnd}
C {lab_pin.sym} 1280 -980 0 0 {name=l43 lab=gnd}
T {n window: low from a2 up to tb2 down} 1200 -960 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -1300 0 0 {name=MDNP l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -1160 0 0 {name=MDNN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -1230 1540 -1230 {lab=win_n}
N 1540 -1300 1540 -1230 {lab=win_n}
N 1540 -1230 1540 -1160 {lab=win_n}
N 1580 -1270 1580 -1230 {lab=gate_n}
N 1580 -1230 1580 -1190 {lab=gate_n}
N 1580 -1330 1580 -1360 {lab=vgd}
N 1580 -1130 1580 -1100 {lab=gnd}
C {lab_pin.sym} 1580 -1360 0 0 {name=l44 lab=vgd}
C {lab_pin.sym} 1580 -1300 0 0 {name=l45 lab=vgd}
C {lab_pin.sym} 1580 -1160 0 0 {name=l46 lab=gnd}
C {lab_pin.sym} 1580 -1100 0 0 {name=l47 lab=gnd}
C {lab_pin.sym} 1580 -1230 0 0 {name=l48 lab=gate_n}
T {driver on vgd: the switch gate rises to the mirror's own level} 1480 -1080 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -1300 0 0 {name=MSDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -1160 0 0 {name=MSDN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1700 -1300 1700 -1230 {lab=a2}
N 1700 -1230 1700 -1160 {lab=a2}
N 1740 -1270 1740 -1230 {lab=spare_a2}
N 1740 -1230 1740 -1190 {lab=spare_a2}
N 1740 -1330 1740 -1360 {lab=vdd_logic}
N 1740 -1130 1740 -1100 {lab=gnd}
C {lab_pin.sym} 1700 -1230 0 0 {name=l49 lab=a2}
C {lab_pin.sym} 1740 -1360 0 0 {name=l50 lab=vdd_logic}
C {lab_pin.sym} 1740 -1300 0 0 {name=l51 lab=vdd_logic}
C {lab_pin.sym} 1740 -1160 0 0 {name=l52 lab=gnd}
C {lab_pin.sym} 1740 -1100 0 0 {name=l53 lab=gnd}
T {dummy: a2 sees the same spacing-cell load as a} 1660 -1080 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -850 0 0 {name=MDTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -710 0 0 {name=MDTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 -850 180 -780 {lab=a2}
N 180 -780 180 -710 {lab=a2}
N 220 -820 220 -780 {lab=spare_tap}
N 220 -780 220 -740 {lab=spare_tap}
N 220 -880 220 -910 {lab=vdd_logic}
N 220 -680 220 -650 {lab=gnd}
C {lab_pin.sym} 180 -780 0 0 {name=l54 lab=a2}
C {lab_pin.sym} 220 -910 0 0 {name=l55 lab=vdd_logic}
C {lab_pin.sym} 220 -850 0 0 {name=l56 lab=vdd_logic}
C {lab_pin.sym} 220 -710 0 0 {name=l57 lab=gnd}
C {lab_pin.sym} 220 -650 0 0 {name=l58 lab=gnd}
T {dummy of the centre tap, so a2 and a match} 120 -630 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -850 0 0 {name=MW1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -710 0 0 {name=MW1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -590 0 0 {name=MW1F l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 -850 480 -780 {lab=a}
N 480 -780 480 -710 {lab=a}
N 520 -820 520 -780 {lab=rw1}
N 520 -780 520 -740 {lab=rw1}
N 520 -680 520 -620 {lab=fw1}
N 520 -880 520 -910 {lab=vdd_logic}
N 520 -560 520 -530 {lab=gnd}
C {lab_pin.sym} 480 -780 0 0 {name=l59 lab=a}
C {lab_pin.sym} 520 -910 0 0 {name=l60 lab=vdd_logic}
C {lab_pin.sym} 520 -850 0 0 {name=l61 lab=vdd_logic}
C {lab_pin.sym} 520 -710 0 0 {name=l62 lab=gnd}
C {lab_pin.sym} 520 -590 0 0 {name=l63 lab=gnd}
C {lab_pin.sym} 480 -590 0 0 {name=l64 lab=vg}
C {lab_pin.sym} 520 -530 0 0 {name=l65 lab=gnd}

C {sg13g2_pr/sg13_lv_pmos.sym} 660 -850 0 0 {name=MRW1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -710 0 0 {name=MRW1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -780 580 -780 {lab=rw1}
N 580 -780 640 -780 {lab=rw1}
N 580 -780 580 -740 {lab=rw1}
C {sg13g2_pr/cap_cmim.sym} 580 -710 0 0 {name=CW1 model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
N 580 -680 580 -650 {lab=gnd}
C {lab_pin.sym} 580 -650 0 0 {name=l190 lab=gnd}
T {CW1 gives the width a part set by the foot current, so it narrows less at fast} 540 -640 0 0 0.2 0.2 {}
N 640 -850 640 -780 {lab=rw1}
N 640 -780 640 -710 {lab=rw1}
N 680 -820 680 -780 {lab=b}
N 680 -780 680 -740 {lab=b}
N 680 -880 680 -910 {lab=vdd_logic}
N 680 -680 680 -650 {lab=gnd}
C {lab_pin.sym} 680 -910 0 0 {name=l66 lab=vdd_logic}
C {lab_pin.sym} 680 -850 0 0 {name=l67 lab=vdd_logic}
C {lab_pin.sym} 680 -710 0 0 {name=l68 lab=gnd}
C {lab_pin.sym} 680 -650 0 0 {name=l69 lab=gnd}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -850 0 0 {name=MTBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -710 0 0 {name=MTBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 -780 780 -780 {lab=b}
N 780 -850 780 -780 {lab=b}
N 780 -780 780 -710 {lab=b}
N 820 -820 820 -780 {lab=tb}
N 820 -780 820 -740 {lab=tb}
N 820 -880 820 -910 {lab=vdd_logic}
N 820 -680 820 -650 {lab=gnd}
C {lab_pin.sym} 820 -910 0 0 {name=l70 lab=vdd_logic}
C {lab_pin.sym} 820 -850 0 0 {name=l71 lab=vdd_logic}
C {lab_pin.sym} 820 -710 0 0 {name=l72 lab=gnd}
C {lab_pin.sym} 820 -650 0 0 {name=l73 lab=gnd}

C {sg13g2_pr/sg13_lv_pmos.sym} 960 -850 0 0 {name=MNPPA l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -850 0 0 {name=MNPPB l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -710 0 0 {name=MNPNA l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -590 0 0 {name=MNPNB l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -780 860 -780 {lab=tb}
C {lab_pin.sym} 860 -780 0 0 {name=l140 lab=tb}
N 860 -780 860 -590 {lab=tb}
N 860 -590 940 -590 {lab=tb}
N 940 -850 940 -780 {lab=a}
N 940 -780 940 -710 {lab=a}
N 980 -820 980 -780 {lab=win_p}
N 980 -780 980 -740 {lab=win_p}
N 980 -680 980 -620 {lab=sp}
N 1120 -820 1120 -780 {lab=win_p}
N 1120 -780 980 -780 {lab=win_p}
N 980 -880 980 -910 {lab=vdd_logic}
N 1120 -880 1120 -910 {lab=vdd_logic}
N 980 -560 980 -530 {lab=gnd}
C {lab_pin.sym} 940 -780 0 0 {name=l74 lab=a}
C {lab_pin.sym} 1080 -850 0 0 {name=l75 lab=tb}
C {lab_pin.sym} 980 -910 0 0 {name=l76 lab=vdd_logic}
C {lab_pin.sym} 1120 -910 0 0 {name=l77 lab=vdd_logic}
C {lab_pin.sym} 980 -850 0 0 {name=l78 lab=vdd_logic}
C {lab_pin.sym} 1120 -850 0 0 {name=l79 lab=vdd_logic}
C {lab_pin.sym} 980 -710 0 0 {name=l80 lab=gnd}
C {lab_pin.sym} 980 -590 0 0 {name=l81 lab=gnd}
C {lab_pin.sym} 980 -530 0 0 {name=l82 lab=gnd}
T {p window: low from a up to tb down} 900 -510 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -850 0 0 {name=MDPP l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -710 0 0 {name=MDPN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 -780 1240 -780 {lab=win_p}
N 1240 -850 1240 -780 {lab=win_p}
N 1240 -780 1240 -710 {lab=win_p}
N 1280 -820 1280 -780 {lab=gate_p}
N 1280 -780 1280 -740 {lab=gate_p}
N 1280 -880 1280 -910 {lab=vgd}
N 1280 -680 1280 -650 {lab=gnd}
C {lab_pin.sym} 1280 -910 0 0 {name=l83 lab=vgd}
C {lab_pin.sym} 1280 -850 0 0 {name=l84 lab=vgd}
C {lab_pin.sym} 1280 -710 0 0 {name=l85 lab=gnd}
C {lab_pin.sym} 1280 -650 0 0 {name=l86 lab=gnd}
C {lab_pin.sym} 1280 -780 0 0 {name=l87 lab=gate_p}
T {24u: 80 switch gates and their 5 fF route} 1180 -630 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -850 0 0 {name=MCTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -710 0 0 {name=MCTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1400 -850 1400 -780 {lab=a}
N 1400 -780 1400 -710 {lab=a}
N 1440 -820 1440 -780 {lab=centre_n}
N 1440 -780 1440 -740 {lab=centre_n}
N 1440 -880 1440 -910 {lab=vdd_logic}
N 1440 -680 1440 -650 {lab=gnd}
C {lab_pin.sym} 1400 -780 0 0 {name=l88 lab=a}
C {lab_pin.sym} 1440 -910 0 0 {name=l89 lab=vdd_logic}
C {lab_pin.sym} 1440 -850 0 0 {name=l90 lab=vdd_logic}
C {lab_pin.sym} 1440 -710 0 0 {name=l91 lab=gnd}
C {lab_pin.sym} 1440 -650 0 0 {name=l92 lab=gnd}
T {small centre tap on a, ahead of both windows, so the replica copies the delay to the current} 1360 -630 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -850 0 0 {name=MBCP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -710 0 0 {name=MBCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 1660 -710 0 0 {name=Cw1 m=1 value=5f}
N 1440 -780 1540 -780 {lab=centre_n}
N 1540 -850 1540 -780 {lab=centre_n}
N 1540 -780 1540 -710 {lab=centre_n}
N 1580 -820 1580 -780 {lab=pulse_centre}
N 1580 -780 1580 -740 {lab=pulse_centre}
N 1580 -780 1660 -780 {lab=pulse_centre}
N 1660 -780 1660 -740 {lab=pulse_centre}
N 1660 -680 1660 -650 {lab=gnd}
N 1580 -880 1580 -910 {lab=vdd_logic}
N 1580 -680 1580 -650 {lab=gnd}
C {lab_pin.sym} 1580 -910 0 0 {name=l93 lab=vdd_logic}
C {lab_pin.sym} 1580 -850 0 0 {name=l94 lab=vdd_logic}
C {lab_pin.sym} 1580 -710 0 0 {name=l95 lab=gnd}
C {lab_pin.sym} 1580 -650 0 0 {name=l96 lab=gnd}
C {lab_pin.sym} 1660 -650 0 0 {name=l97 lab=gnd}
T {route to the replica} 1620 -630 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -850 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -710 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1780 -780 1840 -780 {lab=inj_en}
N 1840 -850 1840 -780 {lab=inj_en}
N 1840 -780 1840 -710 {lab=inj_en}
N 1880 -820 1880 -780 {lab=en_b}
N 1880 -780 1880 -740 {lab=en_b}
N 1880 -880 1880 -910 {lab=vdd_logic}
N 1880 -680 1880 -650 {lab=gnd}
C {lab_pin.sym} 1880 -780 0 0 {name=l98 lab=en_b}
C {lab_pin.sym} 1880 -910 0 0 {name=l99 lab=vdd_logic}
C {lab_pin.sym} 1880 -850 0 0 {name=l100 lab=vdd_logic}
C {lab_pin.sym} 1880 -710 0 0 {name=l101 lab=gnd}
C {lab_pin.sym} 1880 -650 0 0 {name=l102 lab=gnd}
T {injection off cuts the drivers' rail, the line keeps running} 1760 -630 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 220 -110 0 0 {name=RR w=1e-6 l=7.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -340 0 0 {name=MPR1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 100 -200 180 -200 {lab=ib_inj}
N 220 -170 220 -140 {lab=emit_r}
N 220 -80 220 -50 {lab=gnd}
N 220 -310 220 -280 {lab=coll_r}
N 220 -280 220 -230 {lab=coll_r}
N 180 -340 180 -280 {lab=coll_r}
N 180 -280 220 -280 {lab=coll_r}
N 220 -370 220 -400 {lab=vdd}
C {lab_pin.sym} 220 -200 0 0 {name=l103 lab=gnd}
C {lab_pin.sym} 220 -50 0 0 {name=l104 lab=gnd}
C {lab_pin.sym} 220 -400 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 220 -340 0 0 {name=l106 lab=vdd}
T {unit copy of the bias: 100 uA over 2 kOhm} 80 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 360 -340 0 0 {name=MPR2 l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -200 0 0 {name=MR l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 380 -110 0 0 {name=RSR w=1e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {sg13g2_pr/cap_cmim.sym} 460 -200 0 0 {name=CG model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 220 -280 300 -280 {lab=coll_r}
N 300 -280 300 -340 {lab=coll_r}
N 300 -340 340 -340 {lab=coll_r}
N 380 -310 380 -270 {lab=vg}
N 380 -270 380 -230 {lab=vg}
N 340 -270 380 -270 {lab=vg}
N 340 -270 340 -200 {lab=vg}
N 380 -170 380 -140 {lab=src_r}
N 380 -80 380 -50 {lab=gnd}
N 380 -270 460 -270 {lab=vg}
N 460 -270 460 -230 {lab=vg}
N 460 -170 460 -140 {lab=gnd}
N 380 -370 380 -400 {lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 380 -340 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l109 lab=gnd}
C {lab_pin.sym} 380 -50 0 0 {name=l110 lab=gnd}
C {lab_pin.sym} 460 -140 0 0 {name=l111 lab=gnd}
C {lab_pin.sym} 460 -270 0 0 {name=l112 lab=vg}
T {200 uA into two 0.5u units over 1 kOhm each: vg sets 100 uA a unit} 300 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -340 0 0 {name=MGS l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MGO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=CGD model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {capa.sym} 780 -200 0 0 {name=Cw2 m=1 value=5f}
N 620 -370 620 -400 {lab=vg}
N 620 -310 620 -270 {lab=vgd}
N 620 -270 620 -230 {lab=vgd}
N 620 -170 620 -140 {lab=gnd}
N 620 -270 700 -270 {lab=vgd}
N 700 -270 700 -230 {lab=vgd}
N 700 -170 700 -140 {lab=gnd}
N 700 -270 780 -270 {lab=vgd}
N 780 -270 780 -230 {lab=vgd}
N 780 -170 780 -140 {lab=gnd}
C {lab_pin.sym} 620 -400 0 0 {name=l113 lab=vg}
C {lab_pin.sym} 620 -340 0 0 {name=l114 lab=vg}
C {lab_pin.sym} 580 -340 0 0 {name=l115 lab=en_b}
C {lab_pin.sym} 580 -200 0 0 {name=l116 lab=en_b}
C {lab_pin.sym} 620 -200 0 0 {name=l117 lab=gnd}
C {lab_pin.sym} 620 -140 0 0 {name=l118 lab=gnd}
C {lab_pin.sym} 700 -140 0 0 {name=l119 lab=gnd}
C {lab_pin.sym} 780 -140 0 0 {name=l120 lab=gnd}
C {lab_pin.sym} 780 -270 0 0 {name=l121 lab=vgd}
T {1.35 pF holds vgd through a gate charge} 560 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 1000 -340 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MSP l=0.13u w=0.5u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1020 -110 0 0 {name=RSP w=1e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=80}
C {capa.sym} 1080 -390 0 0 {name=Cw3 m=1 value=5f}
N 1020 -370 1020 -420 {lab=tank_p}
N 1020 -420 1080 -420 {lab=tank_p}
N 1080 -360 1080 -330 {lab=gnd}
N 1020 -310 1020 -270 {lab=emit_p}
N 1020 -270 1020 -230 {lab=emit_p}
C {lab_pin.sym} 1020 -270 0 0 {name=l141 lab=emit_p}
N 1020 -170 1020 -140 {lab=src_p}
N 1020 -80 1020 -50 {lab=gnd}
C {lab_pin.sym} 980 -340 0 0 {name=l122 lab=vb}
C {lab_pin.sym} 1020 -340 0 0 {name=l123 lab=gnd}
C {lab_pin.sym} 980 -200 0 0 {name=l124 lab=gate_p}
C {lab_pin.sym} 1020 -200 0 0 {name=l125 lab=gnd}
C {lab_pin.sym} 1020 -50 0 0 {name=l126 lab=gnd}
C {lab_pin.sym} 1080 -330 0 0 {name=l127 lab=gnd}
T {base held at 0.9 vdd: the emitter floats near 0.9 V when off, so VCE stays under 1.6 V at the tank peak} 860 -470 0 0 0.2 0.2 {}
T {80 units of the vg mirror, about 5 mA peak against the headroom under the pair} 880 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1160 -460 0 0 {name=RB1 w=0.5e-6 l=9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1160 -340 0 0 {name=RB2 w=0.5e-6 l=81e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1240 -340 0 0 {name=CB model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 1160 -490 1160 -520 {lab=vdd}
N 1160 -430 1160 -400 {lab=vb}
N 1160 -400 1160 -370 {lab=vb}
N 1160 -400 1240 -400 {lab=vb}
N 1240 -400 1240 -370 {lab=vb}
N 1160 -310 1160 -280 {lab=gnd}
N 1240 -310 1240 -280 {lab=gnd}
C {lab_pin.sym} 1160 -520 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 1240 -400 0 0 {name=l129 lab=vb}
C {lab_pin.sym} 1160 -280 0 0 {name=l130 lab=gnd}
C {lab_pin.sym} 1240 -280 0 0 {name=l131 lab=gnd}
T {VBC under 0.3 V at the trough} 1120 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 1400 -340 0 0 {name=QN model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1420 -110 0 0 {name=RSN w=1e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=80}
C {capa.sym} 1480 -390 0 0 {name=Cw4 m=1 value=5f}
N 1420 -370 1420 -420 {lab=tank_n}
N 1420 -420 1480 -420 {lab=tank_n}
N 1480 -360 1480 -330 {lab=gnd}
N 1420 -310 1420 -270 {lab=emit_n}
N 1420 -270 1420 -230 {lab=emit_n}
C {lab_pin.sym} 1420 -270 0 0 {name=l142 lab=emit_n}
N 1420 -170 1420 -140 {lab=src_n}
N 1420 -80 1420 -50 {lab=gnd}
C {lab_pin.sym} 1380 -340 0 0 {name=l132 lab=vb}
C {lab_pin.sym} 1420 -340 0 0 {name=l133 lab=gnd}
C {lab_pin.sym} 1380 -200 0 0 {name=l134 lab=gate_n}
C {lab_pin.sym} 1420 -200 0 0 {name=l135 lab=gnd}
C {lab_pin.sym} 1420 -50 0 0 {name=l136 lab=gnd}
C {lab_pin.sym} 1480 -330 0 0 {name=l137 lab=gnd}
T {Nx=4 carries the 5 mA pulse with little tank load} 1340 -20 0 0 0.2 0.2 {}

T {wire loads of the long label runs} 1580 -300 0 0 0.2 0.2 {}
C {capa.sym} 1600 -200 0 0 {name=Cw5 m=1 value=3f}
C {capa.sym} 1680 -200 0 0 {name=Cw6 m=1 value=3f}
C {capa.sym} 1760 -200 0 0 {name=Cw7 m=1 value=5f}
C {capa.sym} 1840 -200 0 0 {name=Cw8 m=1 value=5f}
C {lab_pin.sym} 1600 -230 0 0 {name=l143 lab=a}
C {lab_pin.sym} 1680 -230 0 0 {name=l144 lab=a2}
C {lab_pin.sym} 1760 -230 0 0 {name=l145 lab=gate_p}
C {lab_pin.sym} 1840 -230 0 0 {name=l146 lab=gate_n}
C {lab_pin.sym} 1600 -170 0 0 {name=l147 lab=gnd}
C {lab_pin.sym} 1680 -170 0 0 {name=l148 lab=gnd}
C {lab_pin.sym} 1760 -170 0 0 {name=l149 lab=gnd}
C {lab_pin.sym} 1840 -170 0 0 {name=l150 lab=gnd}
