v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Varactor DAC: 4 MSBs switch 15 segments in groups of 8, 4, 2 and 1, the 6 LSBs set segment 15 from a resistor string} -1040 -960 0 0 0.4 0.4 {}
T {Every ctrl line swings between gnd and 0.45 vdd_logic, and a higher code pulls lines lower} -1040 -920 0 0 0.25 0.25 {}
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

T {String from gnd at RTOP to vtop at RBOT: 2 kOhm units, about 4 uA, and the tap's source resistance at most 33 kOhm} -420 -640 0 0 0.2 0.2 {}
T {The short ends (0.5u, about 0.2 kOhm) let the tap run from near vtop at code 0 to near gnd at code 63} -420 -620 0 0 0.2 0.2 {}
T {Bit k shorts 2^k units above the tap when set and below it when clear, so 63 units always carry the current} -420 -600 0 0 0.2 0.2 {}
T {short end} -80 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=RTOP w=1u l=0.50u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -590 0 0 {name=l40 sig_type=std_logic lab=gnd}
N 0 -530 0 -510 {lab=top}
T {Bypass switches 12u N and 12u P. Each resistor is lengthened by its switch's on-resistance (50 to 300 Ohm, most in the lower half near vtop),} 240 -540 0 0 0.2 0.2 {}
T {so a set bit and a clear bit add the same resistance and the tap does not follow the count of set bits} 240 -520 0 0 0.2 0.2 {}

T {32 units} -90 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=RU5 w=1u l=247.58u model=rppd body=gnd spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RU4 w=1u l=123.84u model=rppd body=gnd spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/rppd.sym} 0 -320 0 0 {name=RU3 w=1u l=61.97u model=rppd body=gnd spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=RU2 w=1u l=31.03u model=rppd body=gnd spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=RU1 w=1u l=15.57u model=rppd body=gnd spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=RU0 w=1u l=7.83u model=rppd body=gnd spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/rppd.sym} 0 20 0 0 {name=RL5 w=1u l=247.98u model=rppd body=gnd spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RL4 w=1u l=124.41u model=rppd body=gnd spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=RL3 w=1u l=62.69u model=rppd body=gnd spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RL2 w=1u l=31.82u model=rppd body=gnd spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=RL1 w=1u l=16.37u model=rppd body=gnd spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=RL0 w=1u l=8.58u model=rppd body=gnd spiceprefix=X b=0 m=1}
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

T {short end} -80 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RBOT w=1u l=0.50u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 0 530 0 750 {lab=vtop}

T {MSB drivers: one inverter a group on code[k], sized with the segments it drives, about 0.5 kOhm per line} 400 -640 0 0 0.2 0.2 {}
T {code[6], 1 segment} 400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -520 0 0 {name=MBP6 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -440 0 0 {name=MBN6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -480 580 -480 {lab=code[6]}
N 580 -520 580 -480 {lab=code[6]}
N 580 -480 580 -440 {lab=code[6]}
C {lab_pin.sym} 520 -480 0 0 {name=l100 sig_type=std_logic lab=code[6]}
N 620 -490 620 -480 {lab=segment6}
N 620 -480 620 -470 {lab=segment6}
N 620 -480 680 -480 {lab=segment6}
C {lab_pin.sym} 680 -480 0 1 {name=l105 sig_type=std_logic lab=segment6}
C {lab_pin.sym} 620 -550 0 1 {name=l106 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 620 -520 0 1 {name=l107 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 620 -440 0 1 {name=l108 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 -410 0 1 {name=l109 sig_type=std_logic lab=gnd}

T {code[7], 2 segments} 400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -340 0 0 {name=MBP7 w=5u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -260 0 0 {name=MBN7 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -300 580 -300 {lab=code[7]}
N 580 -340 580 -300 {lab=code[7]}
N 580 -300 580 -260 {lab=code[7]}
C {lab_pin.sym} 520 -300 0 0 {name=l110 sig_type=std_logic lab=code[7]}
N 620 -310 620 -300 {lab=segment7}
N 620 -300 620 -290 {lab=segment7}
N 620 -300 680 -300 {lab=segment7}
C {lab_pin.sym} 680 -300 0 1 {name=l115 sig_type=std_logic lab=segment7}
C {lab_pin.sym} 620 -370 0 1 {name=l116 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 620 -340 0 1 {name=l117 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 620 -260 0 1 {name=l118 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 -230 0 1 {name=l119 sig_type=std_logic lab=gnd}

T {code[8], 4 segments} 400 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=MBP8 w=10u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MBN8 w=4u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -120 580 -120 {lab=code[8]}
N 580 -160 580 -120 {lab=code[8]}
N 580 -120 580 -80 {lab=code[8]}
C {lab_pin.sym} 520 -120 0 0 {name=l120 sig_type=std_logic lab=code[8]}
N 620 -130 620 -120 {lab=segment8}
N 620 -120 620 -110 {lab=segment8}
N 620 -120 680 -120 {lab=segment8}
C {lab_pin.sym} 680 -120 0 1 {name=l125 sig_type=std_logic lab=segment8}
C {lab_pin.sym} 620 -190 0 1 {name=l126 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 620 -160 0 1 {name=l127 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 620 -80 0 1 {name=l128 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 -50 0 1 {name=l129 sig_type=std_logic lab=gnd}

T {code[9], 8 segments} 400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 20 0 0 {name=MBP9 w=20u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MBN9 w=8u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 60 580 60 {lab=code[9]}
N 580 20 580 60 {lab=code[9]}
N 580 60 580 100 {lab=code[9]}
C {lab_pin.sym} 520 60 0 0 {name=l130 sig_type=std_logic lab=code[9]}
N 620 50 620 60 {lab=segment9}
N 620 60 620 70 {lab=segment9}
N 620 60 680 60 {lab=segment9}
C {lab_pin.sym} 680 60 0 1 {name=l135 sig_type=std_logic lab=segment9}
C {lab_pin.sym} 620 -10 0 1 {name=l136 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 620 20 0 1 {name=l137 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 620 100 0 1 {name=l138 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 130 0 1 {name=l139 sig_type=std_logic lab=gnd}

T {Coarse lines: RA (44.4 kOhm less the driver's resistance) and RB (36.4 kOhm) put a line at 0.45 vdd_logic while its driver is high} 700 -700 0 0 0.2 0.2 {}
T {and at gnd while it is low, with 20 kOhm into the line. CF 4 um square MIM (24 fF) on each coarse line} 700 -680 0 0 0.2 0.2 {}
T {Fine line: RF15 0.5 kOhm into CF15 8.16 um square MIM (100 fF), which takes up the bypass switches' charge kicks} 700 -660 0 0 0.2 0.2 {}
T {ctrl wiring to the capbank, 5 fF a line} 960 -620 0 0 0.2 0.2 {}

C {lab_pin.sym} 720 -560 0 0 {name=l140 sig_type=std_logic lab=tap}
N 720 -560 790 -560 {lab=tap}
C {sg13g2_pr/rppd.sym} 820 -560 3 0 {name=RF15 w=1u l=1.7u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 -530 0 0 {name=CF15 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {capa.sym} 1000 -530 0 0 {name=Cw_ctrl15 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 850 -560 940 -560 {lab=ctrl[15]}
N 940 -560 1000 -560 {lab=ctrl[15]}
N 1000 -560 1040 -560 {lab=ctrl[15]}
C {lab_pin.sym} 940 -500 0 0 {name=l141 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 -500 0 0 {name=l142 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 -560 0 1 {name=l143 sig_type=std_logic lab=ctrl[15]}

C {lab_pin.sym} 720 -480 0 0 {name=l144 sig_type=std_logic lab=segment6}
C {capa.sym} 720 -450 0 0 {name=Cw_segment6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 -420 0 0 {name=l145 sig_type=std_logic lab=gnd}
N 720 -480 790 -480 {lab=segment6}
C {sg13g2_pr/rppd.sym} 820 -480 3 0 {name=RA14 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 -450 0 0 {name=RB14 w=0.5u l=71.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 -450 0 0 {name=CF14 model=cap_cmim w=4.00u l=4.00u m=1 spiceprefix=X}
C {capa.sym} 1000 -450 0 0 {name=Cw_ctrl14 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 850 -480 880 -480 {lab=ctrl[14]}
N 880 -480 940 -480 {lab=ctrl[14]}
N 940 -480 1000 -480 {lab=ctrl[14]}
N 1000 -480 1040 -480 {lab=ctrl[14]}
C {lab_pin.sym} 880 -420 0 0 {name=l146 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 -420 0 0 {name=l147 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 -420 0 0 {name=l148 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 -480 0 1 {name=l149 sig_type=std_logic lab=ctrl[14]}

C {lab_pin.sym} 720 -400 0 0 {name=l150 sig_type=std_logic lab=segment7}
C {capa.sym} 720 -370 0 0 {name=Cw_segment7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 -340 0 0 {name=l151 sig_type=std_logic lab=gnd}
N 720 -400 760 -400 {lab=segment7}
N 760 -400 760 -320 {lab=segment7}
N 760 -400 790 -400 {lab=segment7}
N 760 -320 790 -320 {lab=segment7}
C {sg13g2_pr/rppd.sym} 820 -400 3 0 {name=RA13 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 -370 0 0 {name=RB13 w=0.5u l=71.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 -370 0 0 {name=CF13 model=cap_cmim w=4.00u l=4.00u m=1 spiceprefix=X}
C {capa.sym} 1000 -370 0 0 {name=Cw_ctrl13 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 850 -400 880 -400 {lab=ctrl[13]}
N 880 -400 940 -400 {lab=ctrl[13]}
N 940 -400 1000 -400 {lab=ctrl[13]}
N 1000 -400 1040 -400 {lab=ctrl[13]}
C {lab_pin.sym} 880 -340 0 0 {name=l152 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 -340 0 0 {name=l153 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 -340 0 0 {name=l154 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 -400 0 1 {name=l155 sig_type=std_logic lab=ctrl[13]}
C {sg13g2_pr/rppd.sym} 820 -320 3 0 {name=RA12 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 -290 0 0 {name=RB12 w=0.5u l=71.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 -290 0 0 {name=CF12 model=cap_cmim w=4.00u l=4.00u m=1 spiceprefix=X}
C {capa.sym} 1000 -290 0 0 {name=Cw_ctrl12 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 850 -320 880 -320 {lab=ctrl[12]}
N 880 -320 940 -320 {lab=ctrl[12]}
N 940 -320 1000 -320 {lab=ctrl[12]}
N 1000 -320 1040 -320 {lab=ctrl[12]}
C {lab_pin.sym} 880 -260 0 0 {name=l156 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 -260 0 0 {name=l157 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 -260 0 0 {name=l158 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 -320 0 1 {name=l159 sig_type=std_logic lab=ctrl[12]}

C {lab_pin.sym} 720 -240 0 0 {name=l160 sig_type=std_logic lab=segment8}
C {capa.sym} 720 -210 0 0 {name=Cw_segment8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 -180 0 0 {name=l161 sig_type=std_logic lab=gnd}
N 720 -240 760 -240 {lab=segment8}
N 760 -240 760 -160 {lab=segment8}
N 760 -160 760 -80 {lab=segment8}
N 760 -80 760 0 {lab=segment8}
N 760 -240 790 -240 {lab=segment8}
N 760 -160 790 -160 {lab=segment8}
N 760 -80 790 -80 {lab=segment8}
N 760 0 790 0 {lab=segment8}
C {sg13g2_pr/rppd.sym} 820 -240 3 0 {name=RA11 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 -210 0 0 {name=RB11 w=0.5u l=71.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 -210 0 0 {name=CF11 model=cap_cmim w=4.00u l=4.00u m=1 spiceprefix=X}
C {capa.sym} 1000 -210 0 0 {name=Cw_ctrl11 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 850 -240 880 -240 {lab=ctrl[11]}
N 880 -240 940 -240 {lab=ctrl[11]}
N 940 -240 1000 -240 {lab=ctrl[11]}
N 1000 -240 1040 -240 {lab=ctrl[11]}
C {lab_pin.sym} 880 -180 0 0 {name=l162 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 -180 0 0 {name=l163 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 -180 0 0 {name=l164 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 -240 0 1 {name=l165 sig_type=std_logic lab=ctrl[11]}
C {sg13g2_pr/rppd.sym} 820 -160 3 0 {name=RA10 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 -130 0 0 {name=RB10 w=0.5u l=71.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 -130 0 0 {name=CF10 model=cap_cmim w=4.00u l=4.00u m=1 spiceprefix=X}
C {capa.sym} 1000 -130 0 0 {name=Cw_ctrl10 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 850 -160 880 -160 {lab=ctrl[10]}
N 880 -160 940 -160 {lab=ctrl[10]}
N 940 -160 1000 -160 {lab=ctrl[10]}
N 1000 -160 1040 -160 {lab=ctrl[10]}
C {lab_pin.sym} 880 -100 0 0 {name=l166 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 -100 0 0 {name=l167 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 -100 0 0 {name=l168 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 -160 0 1 {name=l169 sig_type=std_logic lab=ctrl[10]}
C {sg13g2_pr/rppd.sym} 820 -80 3 0 {name=RA9 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 -50 0 0 {name=RB9 w=0.5u l=71.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 -50 0 0 {name=CF9 model=cap_cmim w=4.00u l=4.00u m=1 spiceprefix=X}
C {capa.sym} 1000 -50 0 0 {name=Cw_ctrl9 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 850 -80 880 -80 {lab=ctrl[9]}
N 880 -80 940 -80 {lab=ctrl[9]}
N 940 -80 1000 -80 {lab=ctrl[9]}
N 1000 -80 1040 -80 {lab=ctrl[9]}
C {lab_pin.sym} 880 -20 0 0 {name=l170 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 -20 0 0 {name=l171 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 -20 0 0 {name=l172 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 -80 0 1 {name=l173 sig_type=std_logic lab=ctrl[9]}
C {sg13g2_pr/rppd.sym} 820 0 3 0 {name=RA8 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 30 0 0 {name=RB8 w=0.5u l=71.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 30 0 0 {name=CF8 model=cap_cmim w=4.00u l=4.00u m=1 spiceprefix=X}
C {capa.sym} 1000 30 0 0 {name=Cw_ctrl8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 850 0 880 0 {lab=ctrl[8]}
N 880 0 940 0 {lab=ctrl[8]}
N 940 0 1000 0 {lab=ctrl[8]}
N 1000 0 1040 0 {lab=ctrl[8]}
C {lab_pin.sym} 880 60 0 0 {name=l174 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 60 0 0 {name=l175 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 60 0 0 {name=l176 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 0 0 1 {name=l177 sig_type=std_logic lab=ctrl[8]}

C {lab_pin.sym} 720 80 0 0 {name=l178 sig_type=std_logic lab=segment9}
C {capa.sym} 720 110 0 0 {name=Cw_segment9 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 140 0 0 {name=l179 sig_type=std_logic lab=gnd}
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
C {sg13g2_pr/rppd.sym} 820 80 3 0 {name=RA7 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 110 0 0 {name=RB7 w=0.5u l=71.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 110 0 0 {name=CF7 model=cap_cmim w=4.00u l=4.00u m=1 spiceprefix=X}
C {capa.sym} 1000 110 0 0 {name=Cw_ctrl7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 850 80 880 80 {lab=ctrl[7]}
N 880 80 940 80 {lab=ctrl[7]}
N 940 80 1000 80 {lab=ctrl[7]}
N 1000 80 1040 80 {lab=ctrl[7]}
C {lab_pin.sym} 880 140 0 0 {name=l180 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 140 0 0 {name=l181 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 140 0 0 {name=l182 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 80 0 1 {name=l183 sig_type=std_logic lab=ctrl[7]}
C {sg13g2_pr/rppd.sym} 820 160 3 0 {name=RA6 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 190 0 0 {name=RB6 w=0.5u l=71.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 190 0 0 {name=CF6 model=cap_cmim w=4.00u l=4.00u m=1 spiceprefix=X}
C {capa.sym} 1000 190 0 0 {name=Cw_ctrl6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 850 160 880 160 {lab=ctrl[6]}
N 880 160 940 160 {lab=ctrl[6]}
N 940 160 1000 160 {lab=ctrl[6]}
N 1000 160 1040 160 {lab=ctrl[6]}
C {lab_pin.sym} 880 220 0 0 {name=l184 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 220 0 0 {name=l185 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 220 0 0 {name=l186 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 160 0 1 {name=l187 sig_type=std_logic lab=ctrl[6]}
C {sg13g2_pr/rppd.sym} 820 240 3 0 {name=RA5 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 270 0 0 {name=RB5 w=0.5u l=71.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 270 0 0 {name=CF5 model=cap_cmim w=4.00u l=4.00u m=1 spiceprefix=X}
C {capa.sym} 1000 270 0 0 {name=Cw_ctrl5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 850 240 880 240 {lab=ctrl[5]}
N 880 240 940 240 {lab=ctrl[5]}
N 940 240 1000 240 {lab=ctrl[5]}
N 1000 240 1040 240 {lab=ctrl[5]}
C {lab_pin.sym} 880 300 0 0 {name=l188 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 300 0 0 {name=l189 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 300 0 0 {name=l190 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 240 0 1 {name=l191 sig_type=std_logic lab=ctrl[5]}
C {sg13g2_pr/rppd.sym} 820 320 3 0 {name=RA4 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 350 0 0 {name=RB4 w=0.5u l=71.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 350 0 0 {name=CF4 model=cap_cmim w=4.00u l=4.00u m=1 spiceprefix=X}
C {capa.sym} 1000 350 0 0 {name=Cw_ctrl4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 850 320 880 320 {lab=ctrl[4]}
N 880 320 940 320 {lab=ctrl[4]}
N 940 320 1000 320 {lab=ctrl[4]}
N 1000 320 1040 320 {lab=ctrl[4]}
C {lab_pin.sym} 880 380 0 0 {name=l192 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 380 0 0 {name=l193 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 380 0 0 {name=l194 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 320 0 1 {name=l195 sig_type=std_logic lab=ctrl[4]}
C {sg13g2_pr/rppd.sym} 820 400 3 0 {name=RA3 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 430 0 0 {name=RB3 w=0.5u l=71.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 430 0 0 {name=CF3 model=cap_cmim w=4.00u l=4.00u m=1 spiceprefix=X}
C {capa.sym} 1000 430 0 0 {name=Cw_ctrl3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 850 400 880 400 {lab=ctrl[3]}
N 880 400 940 400 {lab=ctrl[3]}
N 940 400 1000 400 {lab=ctrl[3]}
N 1000 400 1040 400 {lab=ctrl[3]}
C {lab_pin.sym} 880 460 0 0 {name=l196 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 460 0 0 {name=l197 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 460 0 0 {name=l198 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 400 0 1 {name=l199 sig_type=std_logic lab=ctrl[3]}
C {sg13g2_pr/rppd.sym} 820 480 3 0 {name=RA2 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 510 0 0 {name=RB2 w=0.5u l=71.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 510 0 0 {name=CF2 model=cap_cmim w=4.00u l=4.00u m=1 spiceprefix=X}
C {capa.sym} 1000 510 0 0 {name=Cw_ctrl2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 850 480 880 480 {lab=ctrl[2]}
N 880 480 940 480 {lab=ctrl[2]}
N 940 480 1000 480 {lab=ctrl[2]}
N 1000 480 1040 480 {lab=ctrl[2]}
C {lab_pin.sym} 880 540 0 0 {name=l200 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 540 0 0 {name=l201 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 540 0 0 {name=l202 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 480 0 1 {name=l203 sig_type=std_logic lab=ctrl[2]}
C {sg13g2_pr/rppd.sym} 820 560 3 0 {name=RA1 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 590 0 0 {name=RB1 w=0.5u l=71.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 590 0 0 {name=CF1 model=cap_cmim w=4.00u l=4.00u m=1 spiceprefix=X}
C {capa.sym} 1000 590 0 0 {name=Cw_ctrl1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 850 560 880 560 {lab=ctrl[1]}
N 880 560 940 560 {lab=ctrl[1]}
N 940 560 1000 560 {lab=ctrl[1]}
N 1000 560 1040 560 {lab=ctrl[1]}
C {lab_pin.sym} 880 620 0 0 {name=l204 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 620 0 0 {name=l205 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 620 0 0 {name=l206 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 560 0 1 {name=l207 sig_type=std_logic lab=ctrl[1]}
C {sg13g2_pr/rppd.sym} 820 640 3 0 {name=RA0 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 670 0 0 {name=RB0 w=0.5u l=71.34u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 940 670 0 0 {name=CF0 model=cap_cmim w=4.00u l=4.00u m=1 spiceprefix=X}
C {capa.sym} 1000 670 0 0 {name=Cw_ctrl0 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 850 640 880 640 {lab=ctrl[0]}
N 880 640 940 640 {lab=ctrl[0]}
N 940 640 1000 640 {lab=ctrl[0]}
N 1000 640 1040 640 {lab=ctrl[0]}
C {lab_pin.sym} 880 700 0 0 {name=l208 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 700 0 0 {name=l209 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 700 0 0 {name=l210 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 640 0 1 {name=l211 sig_type=std_logic lab=ctrl[0]}

T {vtop: four copies of a coarse line's off path, MVT always on like MBP6 and RVA as RA, hold the string's end at the coarse off level and track it over corners} 100 850 0 0 0.2 0.2 {}
T {RVB is lengthened to 39.3 kOhm so that the four copies together also carry the string's current and the tap spans one coarse step} 100 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 620 0 0 {name=MVT0 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 120 700 0 0 {name=RVA0 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 120 780 0 0 {name=RVB0 w=0.5u l=77.24u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 120 650 120 670 {lab=top0}
N 120 730 120 750 {lab=vtop}
C {lab_pin.sym} 80 620 0 0 {name=l212 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 590 0 1 {name=l213 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 120 620 0 1 {name=l214 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 120 810 0 0 {name=l215 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 620 0 0 {name=MVT1 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 280 700 0 0 {name=RVA1 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 280 780 0 0 {name=RVB1 w=0.5u l=77.24u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 280 650 280 670 {lab=top1}
N 280 730 280 750 {lab=vtop}
C {lab_pin.sym} 240 620 0 0 {name=l216 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 590 0 1 {name=l217 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 280 620 0 1 {name=l218 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 280 810 0 0 {name=l219 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 620 0 0 {name=MVT2 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 440 700 0 0 {name=RVA2 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 780 0 0 {name=RVB2 w=0.5u l=77.24u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 440 650 440 670 {lab=top2}
N 440 730 440 750 {lab=vtop}
C {lab_pin.sym} 400 620 0 0 {name=l220 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 590 0 1 {name=l221 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 440 620 0 1 {name=l222 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 440 810 0 0 {name=l223 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 620 0 0 {name=MVT3 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 700 0 0 {name=RVA3 w=0.5u l=86.66u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 780 0 0 {name=RVB3 w=0.5u l=77.24u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 600 650 600 670 {lab=top3}
N 600 730 600 750 {lab=vtop}
C {lab_pin.sym} 560 620 0 0 {name=l224 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 600 590 0 1 {name=l225 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 600 620 0 1 {name=l226 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 600 810 0 0 {name=l227 sig_type=std_logic lab=gnd}
N 0 750 120 750 {lab=vtop}
N 120 750 280 750 {lab=vtop}
N 280 750 440 750 {lab=vtop}
N 440 750 600 750 {lab=vtop}
C {lab_wire.sym} 60 750 0 0 {name=l228 sig_type=std_logic lab=vtop}
