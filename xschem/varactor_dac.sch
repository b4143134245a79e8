v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Varactor DAC: 4 MSBs switch 15 segments in groups of 8, 4, 2 and 1, the 6 LSBs set segment 15 from a 64-unit string} -1040 -960 0 0 0.4 0.4 {}
T {Each ctrl line has about 3.5 kOhm of source resistance into 100 fF and the capbank's 25 kOhm / 200 fF, so segments leave and enter an MSB boundary together} -1040 -920 0 0 0.25 0.25 {}
C {ipin.sym} -1040 -860 0 0 {name=p1 lab=code[9:0]}
C {opin.sym} -940 -860 0 0 {name=p2 lab=ctrl[15:0]}
C {iopin.sym} -840 -860 0 0 {name=p3 lab=vdd_logic}
C {iopin.sym} -740 -860 0 0 {name=p4 lab=gnd}

T {LSB complements, 2u/1u: they only drive switch gates} -1040 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -760 0 0 {name=MCP0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -680 0 0 {name=MCN0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1020 -760 -1020 -720 {lab=code[0]}
N -1020 -720 -1020 -680 {lab=code[0]}
N -1050 -720 -1020 -720 {lab=code[0]}
N -980 -730 -980 -720 {lab=code_b0}
N -980 -720 -980 -710 {lab=code_b0}
N -980 -720 -940 -720 {lab=code_b0}
C {lab_pin.sym} -1050 -720 0 0 {name=l1 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} -940 -720 0 1 {name=l2 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} -980 -790 0 1 {name=l3 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} -980 -760 0 1 {name=l4 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} -980 -680 0 1 {name=l5 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -980 -650 0 1 {name=l6 sig_type=std_logic lab=gnd}

C {sg13g2_pr/sg13_lv_pmos.sym} -840 -760 0 0 {name=MCP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 -680 0 0 {name=MCN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -860 -760 -860 -720 {lab=code[1]}
N -860 -720 -860 -680 {lab=code[1]}
N -890 -720 -860 -720 {lab=code[1]}
N -820 -730 -820 -720 {lab=code_b1}
N -820 -720 -820 -710 {lab=code_b1}
N -820 -720 -780 -720 {lab=code_b1}
C {lab_pin.sym} -890 -720 0 0 {name=l7 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} -780 -720 0 1 {name=l8 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} -820 -790 0 1 {name=l9 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} -820 -760 0 1 {name=l10 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} -820 -680 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -820 -650 0 1 {name=l12 sig_type=std_logic lab=gnd}

C {sg13g2_pr/sg13_lv_pmos.sym} -680 -760 0 0 {name=MCP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 -680 0 0 {name=MCN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -700 -760 -700 -720 {lab=code[2]}
N -700 -720 -700 -680 {lab=code[2]}
N -730 -720 -700 -720 {lab=code[2]}
N -660 -730 -660 -720 {lab=code_b2}
N -660 -720 -660 -710 {lab=code_b2}
N -660 -720 -620 -720 {lab=code_b2}
C {lab_pin.sym} -730 -720 0 0 {name=l13 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} -620 -720 0 1 {name=l14 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} -660 -790 0 1 {name=l15 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} -660 -760 0 1 {name=l16 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} -660 -680 0 1 {name=l17 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -660 -650 0 1 {name=l18 sig_type=std_logic lab=gnd}

C {sg13g2_pr/sg13_lv_pmos.sym} -520 -760 0 0 {name=MCP3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -680 0 0 {name=MCN3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -540 -760 -540 -720 {lab=code[3]}
N -540 -720 -540 -680 {lab=code[3]}
N -570 -720 -540 -720 {lab=code[3]}
N -500 -730 -500 -720 {lab=code_b3}
N -500 -720 -500 -710 {lab=code_b3}
N -500 -720 -460 -720 {lab=code_b3}
C {lab_pin.sym} -570 -720 0 0 {name=l19 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} -460 -720 0 1 {name=l20 sig_type=std_logic lab=code_b3}
C {lab_pin.sym} -500 -790 0 1 {name=l21 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} -500 -760 0 1 {name=l22 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} -500 -680 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -500 -650 0 1 {name=l24 sig_type=std_logic lab=gnd}

C {sg13g2_pr/sg13_lv_pmos.sym} -360 -760 0 0 {name=MCP4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -680 0 0 {name=MCN4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -380 -760 -380 -720 {lab=code[4]}
N -380 -720 -380 -680 {lab=code[4]}
N -410 -720 -380 -720 {lab=code[4]}
N -340 -730 -340 -720 {lab=code_b4}
N -340 -720 -340 -710 {lab=code_b4}
N -340 -720 -300 -720 {lab=code_b4}
C {lab_pin.sym} -410 -720 0 0 {name=l25 sig_type=std_logic lab=code[4]}
C {lab_pin.sym} -300 -720 0 1 {name=l26 sig_type=std_logic lab=code_b4}
C {lab_pin.sym} -340 -790 0 1 {name=l27 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} -340 -760 0 1 {name=l28 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} -340 -680 0 1 {name=l29 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -340 -650 0 1 {name=l30 sig_type=std_logic lab=gnd}

C {sg13g2_pr/sg13_lv_pmos.sym} -200 -760 0 0 {name=MCP5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -680 0 0 {name=MCN5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -220 -760 -220 -720 {lab=code[5]}
N -220 -720 -220 -680 {lab=code[5]}
N -250 -720 -220 -720 {lab=code[5]}
N -180 -730 -180 -720 {lab=code_b5}
N -180 -720 -180 -710 {lab=code_b5}
N -180 -720 -140 -720 {lab=code_b5}
C {lab_pin.sym} -250 -720 0 0 {name=l31 sig_type=std_logic lab=code[5]}
C {lab_pin.sym} -140 -720 0 1 {name=l32 sig_type=std_logic lab=code_b5}
C {lab_pin.sym} -180 -790 0 1 {name=l33 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} -180 -760 0 1 {name=l34 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} -180 -680 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -180 -650 0 1 {name=l36 sig_type=std_logic lab=gnd}

T {String from vdd_logic to gnd: 2 kOhm units, 9 uA, and the tap's source resistance at most 33 kOhm} -420 -640 0 0 0.2 0.2 {}
T {Half a unit at each end puts the tap at (code + 1/2) / 64, so the step into the next segment is one unit too} -420 -620 0 0 0.2 0.2 {}
T {Bit k shorts 2^k units above the tap when set and below it when clear, so 64 units always carry the current} -420 -600 0 0 0.2 0.2 {}
T {half unit} -80 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=RTOP w=1u l=3.60u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -590 0 0 {name=l40 sig_type=std_logic lab=vdd_logic}
N 0 -530 0 -510 {lab=top}
T {Bypass switches 12u N and 12u P: 0.55 kOhm at mid-rail at tt (0.77 at slow), under half a unit,} 240 -540 0 0 0.2 0.2 {}
T {and their equal gate charges cancel at the tap} 240 -520 0 0 0.2 0.2 {}

T {32 units} -90 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=RU5 w=1u l=247.36u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -480 0 1 {name=MU5N w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -480 0 1 {name=MU5P w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -510 40 -510 {lab=top}
N 40 -510 160 -510 {lab=top}
N 0 -450 40 -450 {lab=up5}
N 40 -450 160 -450 {lab=up5}
C {lab_pin.sym} 40 -480 0 0 {name=l44 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 -480 0 1 {name=l45 sig_type=std_logic lab=code[5]}
C {lab_pin.sym} 160 -480 0 0 {name=l46 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 200 -480 0 1 {name=l47 sig_type=std_logic lab=code_b5}
N 0 -450 0 -430 {lab=up5}

T {16 units} -90 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RU4 w=1u l=123.54u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -400 0 1 {name=MU4N w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -400 0 1 {name=MU4P w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -430 40 -430 {lab=up5}
N 40 -430 160 -430 {lab=up5}
N 0 -370 40 -370 {lab=up4}
N 40 -370 160 -370 {lab=up4}
C {lab_pin.sym} 40 -400 0 0 {name=l48 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 -400 0 1 {name=l49 sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 160 -400 0 0 {name=l50 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 200 -400 0 1 {name=l51 sig_type=std_logic lab=code_b4}
N 0 -370 0 -350 {lab=up4}

T {8 units} -90 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -320 0 0 {name=RU3 w=1u l=61.64u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -320 0 1 {name=MU3N w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -320 0 1 {name=MU3P w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -350 40 -350 {lab=up4}
N 40 -350 160 -350 {lab=up4}
N 0 -290 40 -290 {lab=up3}
N 40 -290 160 -290 {lab=up3}
C {lab_pin.sym} 40 -320 0 0 {name=l52 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 -320 0 1 {name=l53 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 160 -320 0 0 {name=l54 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 200 -320 0 1 {name=l55 sig_type=std_logic lab=code_b3}
N 0 -290 0 -270 {lab=up3}

T {4 units} -90 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=RU2 w=1u l=30.68u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -240 0 1 {name=MU2N w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -240 0 1 {name=MU2P w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -270 40 -270 {lab=up3}
N 40 -270 160 -270 {lab=up3}
N 0 -210 40 -210 {lab=up2}
N 40 -210 160 -210 {lab=up2}
C {lab_pin.sym} 40 -240 0 0 {name=l56 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 -240 0 1 {name=l57 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 160 -240 0 0 {name=l58 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 200 -240 0 1 {name=l59 sig_type=std_logic lab=code_b2}
N 0 -210 0 -190 {lab=up2}

T {2 units} -90 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=RU1 w=1u l=15.21u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -160 0 1 {name=MU1N w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -160 0 1 {name=MU1P w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -190 40 -190 {lab=up2}
N 40 -190 160 -190 {lab=up2}
N 0 -130 40 -130 {lab=up1}
N 40 -130 160 -130 {lab=up1}
C {lab_pin.sym} 40 -160 0 0 {name=l60 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 -160 0 1 {name=l61 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 160 -160 0 0 {name=l62 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 200 -160 0 1 {name=l63 sig_type=std_logic lab=code_b1}
N 0 -130 0 -110 {lab=up1}

T {1 unit} -90 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=RU0 w=1u l=7.47u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -80 0 1 {name=MU0N w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -80 0 1 {name=MU0P w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -110 40 -110 {lab=up1}
N 40 -110 160 -110 {lab=up1}
N 0 -50 40 -50 {lab=tap}
N 40 -50 160 -50 {lab=tap}
C {lab_pin.sym} 40 -80 0 0 {name=l64 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 -80 0 1 {name=l65 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 160 -80 0 0 {name=l66 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 200 -80 0 1 {name=l67 sig_type=std_logic lab=code_b0}

N 0 -50 0 -30 {lab=tap}
N 0 -30 0 -10 {lab=tap}
N 0 -30 260 -30 {lab=tap}
C {capa.sym} 260 0 0 0 {name=Cw_tap m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 30 0 0 {name=l68 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 260 -30 0 1 {name=l69 sig_type=std_logic lab=tap}
T {tap wiring to RF15} 280 -10 0 0 0.2 0.2 {}

T {32 units} -90 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 20 0 0 {name=RL5 w=1u l=247.36u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 20 0 1 {name=ML5N w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 20 0 1 {name=ML5P w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -10 40 -10 {lab=tap}
N 40 -10 160 -10 {lab=tap}
N 0 50 40 50 {lab=low5}
N 40 50 160 50 {lab=low5}
C {lab_pin.sym} 40 20 0 0 {name=l70 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 20 0 1 {name=l71 sig_type=std_logic lab=code_b5}
C {lab_pin.sym} 160 20 0 0 {name=l72 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 200 20 0 1 {name=l73 sig_type=std_logic lab=code[5]}
N 0 50 0 70 {lab=low5}

T {16 units} -90 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RL4 w=1u l=123.54u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 100 0 1 {name=ML4N w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 100 0 1 {name=ML4P w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 70 40 70 {lab=low5}
N 40 70 160 70 {lab=low5}
N 0 130 40 130 {lab=low4}
N 40 130 160 130 {lab=low4}
C {lab_pin.sym} 40 100 0 0 {name=l74 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 100 0 1 {name=l75 sig_type=std_logic lab=code_b4}
C {lab_pin.sym} 160 100 0 0 {name=l76 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 200 100 0 1 {name=l77 sig_type=std_logic lab=code[4]}
N 0 130 0 150 {lab=low4}

T {8 units} -90 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=RL3 w=1u l=61.64u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 180 0 1 {name=ML3N w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 180 0 1 {name=ML3P w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 150 40 150 {lab=low4}
N 40 150 160 150 {lab=low4}
N 0 210 40 210 {lab=low3}
N 40 210 160 210 {lab=low3}
C {lab_pin.sym} 40 180 0 0 {name=l78 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 180 0 1 {name=l79 sig_type=std_logic lab=code_b3}
C {lab_pin.sym} 160 180 0 0 {name=l80 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 200 180 0 1 {name=l81 sig_type=std_logic lab=code[3]}
N 0 210 0 230 {lab=low3}

T {4 units} -90 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RL2 w=1u l=30.68u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 260 0 1 {name=ML2N w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 260 0 1 {name=ML2P w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 230 40 230 {lab=low3}
N 40 230 160 230 {lab=low3}
N 0 290 40 290 {lab=low2}
N 40 290 160 290 {lab=low2}
C {lab_pin.sym} 40 260 0 0 {name=l82 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 260 0 1 {name=l83 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 160 260 0 0 {name=l84 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 200 260 0 1 {name=l85 sig_type=std_logic lab=code[2]}
N 0 290 0 310 {lab=low2}

T {2 units} -90 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=RL1 w=1u l=15.21u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 340 0 1 {name=ML1N w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 340 0 1 {name=ML1P w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 310 40 310 {lab=low2}
N 40 310 160 310 {lab=low2}
N 0 370 40 370 {lab=low1}
N 40 370 160 370 {lab=low1}
C {lab_pin.sym} 40 340 0 0 {name=l86 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 340 0 1 {name=l87 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 160 340 0 0 {name=l88 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 200 340 0 1 {name=l89 sig_type=std_logic lab=code[1]}
N 0 370 0 390 {lab=low1}

T {1 unit} -90 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=RL0 w=1u l=7.47u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 420 0 1 {name=ML0N w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 420 0 1 {name=ML0P w=12u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 390 40 390 {lab=low1}
N 40 390 160 390 {lab=low1}
N 0 450 40 450 {lab=bottom}
N 40 450 160 450 {lab=bottom}
C {lab_pin.sym} 40 420 0 0 {name=l90 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 420 0 1 {name=l91 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 160 420 0 0 {name=l92 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 200 420 0 1 {name=l93 sig_type=std_logic lab=code[0]}
N 0 450 0 470 {lab=bottom}

T {half unit} -80 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RBOT w=1u l=3.60u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 530 0 0 {name=l94 sig_type=std_logic lab=gnd}

T {MSB drivers: the second inverter grows with the segments it drives, about 0.5 kOhm per line} 400 -640 0 0 0.2 0.2 {}
T {code[6], 1 segment} 400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -520 0 0 {name=MAP6 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -440 0 0 {name=MAN6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 -520 440 -480 {lab=code[6]}
N 440 -480 440 -440 {lab=code[6]}
N 410 -480 440 -480 {lab=code[6]}
N 480 -490 480 -480 {lab=drive_b6}
N 480 -480 480 -470 {lab=drive_b6}
N 480 -480 580 -480 {lab=drive_b6}
C {lab_pin.sym} 410 -480 0 0 {name=l100 sig_type=std_logic lab=code[6]}
C {lab_pin.sym} 480 -550 0 1 {name=l101 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 480 -520 0 1 {name=l102 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 480 -440 0 1 {name=l103 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 -410 0 1 {name=l104 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -520 0 0 {name=MBP6 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -440 0 0 {name=MBN6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -520 580 -480 {lab=drive_b6}
N 580 -480 580 -440 {lab=drive_b6}
N 620 -490 620 -480 {lab=segment6}
N 620 -480 620 -470 {lab=segment6}
N 620 -480 680 -480 {lab=segment6}
C {lab_pin.sym} 680 -480 0 1 {name=l105 sig_type=std_logic lab=segment6}
C {lab_pin.sym} 620 -550 0 1 {name=l106 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 620 -520 0 1 {name=l107 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 620 -440 0 1 {name=l108 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 -410 0 1 {name=l109 sig_type=std_logic lab=gnd}

T {code[7], 2 segments} 400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -340 0 0 {name=MAP7 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -260 0 0 {name=MAN7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 -340 440 -300 {lab=code[7]}
N 440 -300 440 -260 {lab=code[7]}
N 410 -300 440 -300 {lab=code[7]}
N 480 -310 480 -300 {lab=drive_b7}
N 480 -300 480 -290 {lab=drive_b7}
N 480 -300 580 -300 {lab=drive_b7}
C {lab_pin.sym} 410 -300 0 0 {name=l110 sig_type=std_logic lab=code[7]}
C {lab_pin.sym} 480 -370 0 1 {name=l111 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 480 -340 0 1 {name=l112 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 480 -260 0 1 {name=l113 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 -230 0 1 {name=l114 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -340 0 0 {name=MBP7 w=5u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -260 0 0 {name=MBN7 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -340 580 -300 {lab=drive_b7}
N 580 -300 580 -260 {lab=drive_b7}
N 620 -310 620 -300 {lab=segment7}
N 620 -300 620 -290 {lab=segment7}
N 620 -300 680 -300 {lab=segment7}
C {lab_pin.sym} 680 -300 0 1 {name=l115 sig_type=std_logic lab=segment7}
C {lab_pin.sym} 620 -370 0 1 {name=l116 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 620 -340 0 1 {name=l117 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 620 -260 0 1 {name=l118 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 -230 0 1 {name=l119 sig_type=std_logic lab=gnd}

T {code[8], 4 segments} 400 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -160 0 0 {name=MAP8 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -80 0 0 {name=MAN8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 -160 440 -120 {lab=code[8]}
N 440 -120 440 -80 {lab=code[8]}
N 410 -120 440 -120 {lab=code[8]}
N 480 -130 480 -120 {lab=drive_b8}
N 480 -120 480 -110 {lab=drive_b8}
N 480 -120 580 -120 {lab=drive_b8}
C {lab_pin.sym} 410 -120 0 0 {name=l120 sig_type=std_logic lab=code[8]}
C {lab_pin.sym} 480 -190 0 1 {name=l121 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 480 -160 0 1 {name=l122 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 480 -80 0 1 {name=l123 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 -50 0 1 {name=l124 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=MBP8 w=10u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MBN8 w=4u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -160 580 -120 {lab=drive_b8}
N 580 -120 580 -80 {lab=drive_b8}
N 620 -130 620 -120 {lab=segment8}
N 620 -120 620 -110 {lab=segment8}
N 620 -120 680 -120 {lab=segment8}
C {lab_pin.sym} 680 -120 0 1 {name=l125 sig_type=std_logic lab=segment8}
C {lab_pin.sym} 620 -190 0 1 {name=l126 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 620 -160 0 1 {name=l127 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 620 -80 0 1 {name=l128 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 -50 0 1 {name=l129 sig_type=std_logic lab=gnd}

T {code[9], 8 segments} 400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 20 0 0 {name=MAP9 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=MAN9 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 20 440 60 {lab=code[9]}
N 440 60 440 100 {lab=code[9]}
N 410 60 440 60 {lab=code[9]}
N 480 50 480 60 {lab=drive_b9}
N 480 60 480 70 {lab=drive_b9}
N 480 60 580 60 {lab=drive_b9}
C {lab_pin.sym} 410 60 0 0 {name=l130 sig_type=std_logic lab=code[9]}
C {lab_pin.sym} 480 -10 0 1 {name=l131 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 480 20 0 1 {name=l132 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 480 100 0 1 {name=l133 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 130 0 1 {name=l134 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 20 0 0 {name=MBP9 w=20u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MBN9 w=8u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 20 580 60 {lab=drive_b9}
N 580 60 580 100 {lab=drive_b9}
N 620 50 620 60 {lab=segment9}
N 620 60 620 70 {lab=segment9}
N 620 60 680 60 {lab=segment9}
C {lab_pin.sym} 680 60 0 1 {name=l135 sig_type=std_logic lab=segment9}
C {lab_pin.sym} 620 -10 0 1 {name=l136 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 620 20 0 1 {name=l137 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 620 100 0 1 {name=l138 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 130 0 1 {name=l139 sig_type=std_logic lab=gnd}

T {Line filters: 3 kOhm after a driver and 2.2 kOhm after the string's ends give every line about 3.5 kOhm, so the segments that} 700 -680 0 0 0.2 0.2 {}
T {change at an MSB boundary move together; 100 fF (0.35 ns) soaks up the switch kicks without slowing the line} 700 -660 0 0 0.2 0.2 {}
T {ctrl wiring to the capbank, 5 fF a line} 960 -620 0 0 0.2 0.2 {}

C {lab_pin.sym} 720 -560 0 0 {name=l140 sig_type=std_logic lab=tap}
N 720 -560 790 -560 {lab=tap}
C {sg13g2_pr/rppd.sym} 820 -560 3 0 {name=RF15 w=1u l=8.24u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 850 -560 920 -560 {lab=ctrl[15]}
N 920 -560 980 -560 {lab=ctrl[15]}
N 980 -560 1020 -560 {lab=ctrl[15]}
C {sg13g2_pr/cap_cmim.sym} 920 -530 0 0 {name=CF15 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {capa.sym} 980 -530 0 0 {name=Cw_ctrl15 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 -500 0 0 {name=l141 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 -500 0 0 {name=l142 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 -560 0 1 {name=l143 sig_type=std_logic lab=ctrl[15]}

C {lab_pin.sym} 720 -480 0 0 {name=l144 sig_type=std_logic lab=segment6}
C {capa.sym} 720 -450 0 0 {name=Cw_segment6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 -420 0 0 {name=l145 sig_type=std_logic lab=gnd}
N 720 -480 790 -480 {lab=segment6}
C {sg13g2_pr/rppd.sym} 820 -480 3 0 {name=RF14 w=1u l=11.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 850 -480 920 -480 {lab=ctrl[14]}
N 920 -480 980 -480 {lab=ctrl[14]}
N 980 -480 1020 -480 {lab=ctrl[14]}
C {sg13g2_pr/cap_cmim.sym} 920 -450 0 0 {name=CF14 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {capa.sym} 980 -450 0 0 {name=Cw_ctrl14 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 -420 0 0 {name=l146 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 -420 0 0 {name=l147 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 -480 0 1 {name=l148 sig_type=std_logic lab=ctrl[14]}

C {lab_pin.sym} 720 -400 0 0 {name=l149 sig_type=std_logic lab=segment7}
C {capa.sym} 720 -370 0 0 {name=Cw_segment7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 -340 0 0 {name=l150 sig_type=std_logic lab=gnd}
N 720 -400 760 -400 {lab=segment7}
N 760 -400 760 -320 {lab=segment7}
N 760 -400 790 -400 {lab=segment7}
N 760 -320 790 -320 {lab=segment7}
C {sg13g2_pr/rppd.sym} 820 -400 3 0 {name=RF13 w=1u l=11.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 850 -400 920 -400 {lab=ctrl[13]}
N 920 -400 980 -400 {lab=ctrl[13]}
N 980 -400 1020 -400 {lab=ctrl[13]}
C {sg13g2_pr/cap_cmim.sym} 920 -370 0 0 {name=CF13 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {capa.sym} 980 -370 0 0 {name=Cw_ctrl13 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 -340 0 0 {name=l151 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 -340 0 0 {name=l152 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 -400 0 1 {name=l153 sig_type=std_logic lab=ctrl[13]}
C {sg13g2_pr/rppd.sym} 820 -320 3 0 {name=RF12 w=1u l=11.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 850 -320 920 -320 {lab=ctrl[12]}
N 920 -320 980 -320 {lab=ctrl[12]}
N 980 -320 1020 -320 {lab=ctrl[12]}
C {sg13g2_pr/cap_cmim.sym} 920 -290 0 0 {name=CF12 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {capa.sym} 980 -290 0 0 {name=Cw_ctrl12 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 -260 0 0 {name=l154 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 -260 0 0 {name=l155 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 -320 0 1 {name=l156 sig_type=std_logic lab=ctrl[12]}

C {lab_pin.sym} 720 -240 0 0 {name=l157 sig_type=std_logic lab=segment8}
C {capa.sym} 720 -210 0 0 {name=Cw_segment8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 -180 0 0 {name=l158 sig_type=std_logic lab=gnd}
N 720 -240 760 -240 {lab=segment8}
N 760 -240 760 -160 {lab=segment8}
N 760 -160 760 -80 {lab=segment8}
N 760 -80 760 0 {lab=segment8}
N 760 -240 790 -240 {lab=segment8}
N 760 -160 790 -160 {lab=segment8}
N 760 -80 790 -80 {lab=segment8}
N 760 0 790 0 {lab=segment8}
C {sg13g2_pr/rppd.sym} 820 -240 3 0 {name=RF11 w=1u l=11.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 850 -240 920 -240 {lab=ctrl[11]}
N 920 -240 980 -240 {lab=ctrl[11]}
N 980 -240 1020 -240 {lab=ctrl[11]}
C {sg13g2_pr/cap_cmim.sym} 920 -210 0 0 {name=CF11 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {capa.sym} 980 -210 0 0 {name=Cw_ctrl11 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 -180 0 0 {name=l159 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 -180 0 0 {name=l160 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 -240 0 1 {name=l161 sig_type=std_logic lab=ctrl[11]}
C {sg13g2_pr/rppd.sym} 820 -160 3 0 {name=RF10 w=1u l=11.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 850 -160 920 -160 {lab=ctrl[10]}
N 920 -160 980 -160 {lab=ctrl[10]}
N 980 -160 1020 -160 {lab=ctrl[10]}
C {sg13g2_pr/cap_cmim.sym} 920 -130 0 0 {name=CF10 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {capa.sym} 980 -130 0 0 {name=Cw_ctrl10 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 -100 0 0 {name=l162 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 -100 0 0 {name=l163 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 -160 0 1 {name=l164 sig_type=std_logic lab=ctrl[10]}
C {sg13g2_pr/rppd.sym} 820 -80 3 0 {name=RF9 w=1u l=11.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 850 -80 920 -80 {lab=ctrl[9]}
N 920 -80 980 -80 {lab=ctrl[9]}
N 980 -80 1020 -80 {lab=ctrl[9]}
C {sg13g2_pr/cap_cmim.sym} 920 -50 0 0 {name=CF9 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {capa.sym} 980 -50 0 0 {name=Cw_ctrl9 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 -20 0 0 {name=l165 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 -20 0 0 {name=l166 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 -80 0 1 {name=l167 sig_type=std_logic lab=ctrl[9]}
C {sg13g2_pr/rppd.sym} 820 0 3 0 {name=RF8 w=1u l=11.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 850 0 920 0 {lab=ctrl[8]}
N 920 0 980 0 {lab=ctrl[8]}
N 980 0 1020 0 {lab=ctrl[8]}
C {sg13g2_pr/cap_cmim.sym} 920 30 0 0 {name=CF8 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {capa.sym} 980 30 0 0 {name=Cw_ctrl8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 60 0 0 {name=l168 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 60 0 0 {name=l169 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 0 0 1 {name=l170 sig_type=std_logic lab=ctrl[8]}

C {lab_pin.sym} 720 80 0 0 {name=l171 sig_type=std_logic lab=segment9}
C {capa.sym} 720 110 0 0 {name=Cw_segment9 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 140 0 0 {name=l172 sig_type=std_logic lab=gnd}
N 720 80 760 80 {lab=segment9}
N 760 80 760 160 {lab=segment9}
N 760 160 760 240 {lab=segment9}
N 760 240 760 320 {lab=segment9}
N 760 320 760 400 {lab=segment9}
N 760 400 760 480 {lab=segment9}
N 760 480 760 560 {lab=segment9}
N 760 560 760 640 {lab=segment9}
N 760 80 790 80 {lab=segment9}
N 760 160 790 160 {lab=segment9}
N 760 240 790 240 {lab=segment9}
N 760 320 790 320 {lab=segment9}
N 760 400 790 400 {lab=segment9}
N 760 480 790 480 {lab=segment9}
N 760 560 790 560 {lab=segment9}
N 760 640 790 640 {lab=segment9}
C {sg13g2_pr/rppd.sym} 820 80 3 0 {name=RF7 w=1u l=11.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 850 80 920 80 {lab=ctrl[7]}
N 920 80 980 80 {lab=ctrl[7]}
N 980 80 1020 80 {lab=ctrl[7]}
C {sg13g2_pr/cap_cmim.sym} 920 110 0 0 {name=CF7 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {capa.sym} 980 110 0 0 {name=Cw_ctrl7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 140 0 0 {name=l173 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 140 0 0 {name=l174 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 80 0 1 {name=l175 sig_type=std_logic lab=ctrl[7]}
C {sg13g2_pr/rppd.sym} 820 160 3 0 {name=RF6 w=1u l=11.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 850 160 920 160 {lab=ctrl[6]}
N 920 160 980 160 {lab=ctrl[6]}
N 980 160 1020 160 {lab=ctrl[6]}
C {sg13g2_pr/cap_cmim.sym} 920 190 0 0 {name=CF6 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {capa.sym} 980 190 0 0 {name=Cw_ctrl6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 220 0 0 {name=l176 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 220 0 0 {name=l177 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 160 0 1 {name=l178 sig_type=std_logic lab=ctrl[6]}
C {sg13g2_pr/rppd.sym} 820 240 3 0 {name=RF5 w=1u l=11.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 850 240 920 240 {lab=ctrl[5]}
N 920 240 980 240 {lab=ctrl[5]}
N 980 240 1020 240 {lab=ctrl[5]}
C {sg13g2_pr/cap_cmim.sym} 920 270 0 0 {name=CF5 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {capa.sym} 980 270 0 0 {name=Cw_ctrl5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 300 0 0 {name=l179 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 300 0 0 {name=l180 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 240 0 1 {name=l181 sig_type=std_logic lab=ctrl[5]}
C {sg13g2_pr/rppd.sym} 820 320 3 0 {name=RF4 w=1u l=11.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 850 320 920 320 {lab=ctrl[4]}
N 920 320 980 320 {lab=ctrl[4]}
N 980 320 1020 320 {lab=ctrl[4]}
C {sg13g2_pr/cap_cmim.sym} 920 350 0 0 {name=CF4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {capa.sym} 980 350 0 0 {name=Cw_ctrl4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 380 0 0 {name=l182 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 380 0 0 {name=l183 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 320 0 1 {name=l184 sig_type=std_logic lab=ctrl[4]}
C {sg13g2_pr/rppd.sym} 820 400 3 0 {name=RF3 w=1u l=11.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 850 400 920 400 {lab=ctrl[3]}
N 920 400 980 400 {lab=ctrl[3]}
N 980 400 1020 400 {lab=ctrl[3]}
C {sg13g2_pr/cap_cmim.sym} 920 430 0 0 {name=CF3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {capa.sym} 980 430 0 0 {name=Cw_ctrl3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 460 0 0 {name=l185 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 460 0 0 {name=l186 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 400 0 1 {name=l187 sig_type=std_logic lab=ctrl[3]}
C {sg13g2_pr/rppd.sym} 820 480 3 0 {name=RF2 w=1u l=11.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 850 480 920 480 {lab=ctrl[2]}
N 920 480 980 480 {lab=ctrl[2]}
N 980 480 1020 480 {lab=ctrl[2]}
C {sg13g2_pr/cap_cmim.sym} 920 510 0 0 {name=CF2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {capa.sym} 980 510 0 0 {name=Cw_ctrl2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 540 0 0 {name=l188 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 540 0 0 {name=l189 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 480 0 1 {name=l190 sig_type=std_logic lab=ctrl[2]}
C {sg13g2_pr/rppd.sym} 820 560 3 0 {name=RF1 w=1u l=11.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 850 560 920 560 {lab=ctrl[1]}
N 920 560 980 560 {lab=ctrl[1]}
N 980 560 1020 560 {lab=ctrl[1]}
C {sg13g2_pr/cap_cmim.sym} 920 590 0 0 {name=CF1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {capa.sym} 980 590 0 0 {name=Cw_ctrl1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 620 0 0 {name=l191 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 620 0 0 {name=l192 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 560 0 1 {name=l193 sig_type=std_logic lab=ctrl[1]}
C {sg13g2_pr/rppd.sym} 820 640 3 0 {name=RF0 w=1u l=11.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 850 640 920 640 {lab=ctrl[0]}
N 920 640 980 640 {lab=ctrl[0]}
N 980 640 1020 640 {lab=ctrl[0]}
C {sg13g2_pr/cap_cmim.sym} 920 670 0 0 {name=CF0 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {capa.sym} 980 670 0 0 {name=Cw_ctrl0 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 700 0 0 {name=l194 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 700 0 0 {name=l195 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 640 0 1 {name=l196 sig_type=std_logic lab=ctrl[0]}
