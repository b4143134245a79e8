v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitor bank and varactor segments. The circuit is mirrored about the tank's differential axis: tank_p on the left rail, tank_n on the right.} -1100 -400 0 0 0.3 0.3 {}
C {iopin.sym} -300 -150 0 1 {name=p1 lab=tank_p}
C {iopin.sym} 300 -150 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -1200 -300 0 0 {name=p3 lab=band[2:0]}
C {ipin.sym} -1200 -260 0 0 {name=p4 lab=ctrl[15:0]}
C {iopin.sym} -1000 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1000 -260 0 0 {name=p6 lab=vdd_logic}
C {iopin.sym} -1000 -220 0 0 {name=p7 lab=gnd}
N -300 -150 -300 4700 {lab=tank_p}
N 300 -150 300 4700 {lab=tank_n}

T {Level shifters, vdd_logic to vdd} -1100 -180 0 0 0.25 0.25 {}
T {band_b inverter on vdd_logic, minimum size} -1100 220 0 0 0.15 0.15 {}
T {MLA, MLB 2u/0.45u pull-downs overpower the} -1100 245 0 0 0.15 0.15 {}
T {weak 0.5u/0.5u cross-coupled loads MLC, MLD} -1100 265 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -1040 0 0 0 {name=MIP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 100 0 0 {name=MIN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 0 0 1 {name=MLC0 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -660 0 0 0 {name=MLD0 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 100 0 0 {name=MLA0 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 100 0 1 {name=MLB0 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1100 -80 -990 -80 {lab=vdd_logic}
N -1020 -30 -1020 -80 {lab=vdd_logic}
N -1020 0 -990 0 {lab=vdd_logic}
N -990 0 -990 -80 {lab=vdd_logic}
N -1060 0 -1060 100 {lab=band[0]}
N -1100 50 -1060 50 {lab=band[0]}
N -1020 30 -1020 70 {lab=band_b0}
N -1020 50 -940 50 {lab=band_b0}
N -1020 130 -1020 200 {lab=gnd}
N -1020 100 -990 100 {lab=gnd}
N -990 100 -990 200 {lab=gnd}
N -1100 200 -610 200 {lab=gnd}
N -860 -80 -610 -80 {lab=vdd}
N -800 -30 -800 -80 {lab=vdd}
N -640 -30 -640 -80 {lab=vdd}
N -800 0 -830 0 {lab=vdd}
N -830 0 -830 -80 {lab=vdd}
N -640 0 -610 0 {lab=vdd}
N -610 0 -610 -80 {lab=vdd}
N -800 30 -800 70 {lab=off_0}
N -640 30 -640 70 {lab=on_0}
N -760 0 -760 40 {lab=on_0}
N -760 40 -640 40 {lab=on_0}
N -680 0 -680 60 {lab=off_0}
N -680 60 -800 60 {lab=off_0}
N -640 50 -560 50 {lab=on_0}
N -800 130 -800 200 {lab=gnd}
N -800 100 -770 100 {lab=gnd}
N -770 100 -770 200 {lab=gnd}
N -840 100 -870 100 {lab=band[0]}
N -640 130 -640 200 {lab=gnd}
N -640 100 -670 100 {lab=gnd}
N -670 100 -670 200 {lab=gnd}
N -600 100 -570 100 {lab=band_b0}
C {lab_pin.sym} -1100 -80 0 0 {name=l1 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} -1100 50 0 0 {name=l2 sig_type=std_logic lab=band[0]}
C {lab_pin.sym} -940 50 2 0 {name=l3 sig_type=std_logic lab=band_b0}
C {lab_pin.sym} -1100 200 0 0 {name=l4 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -860 -80 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -800 40 0 0 {name=l6 sig_type=std_logic lab=off_0}
C {lab_pin.sym} -560 50 2 0 {name=l7 sig_type=std_logic lab=on_0}
C {lab_pin.sym} -870 100 0 0 {name=l8 sig_type=std_logic lab=band[0]}
C {lab_pin.sym} -570 100 2 0 {name=l9 sig_type=std_logic lab=band_b0}

C {sg13g2_pr/sg13_lv_pmos.sym} -1040 400 0 0 {name=MIP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 500 0 0 {name=MIN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 400 0 1 {name=MLC1 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -660 400 0 0 {name=MLD1 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 500 0 0 {name=MLA1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 500 0 1 {name=MLB1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1100 320 -990 320 {lab=vdd_logic}
N -1020 370 -1020 320 {lab=vdd_logic}
N -1020 400 -990 400 {lab=vdd_logic}
N -990 400 -990 320 {lab=vdd_logic}
N -1060 400 -1060 500 {lab=band[1]}
N -1100 450 -1060 450 {lab=band[1]}
N -1020 430 -1020 470 {lab=band_b1}
N -1020 450 -940 450 {lab=band_b1}
N -1020 530 -1020 600 {lab=gnd}
N -1020 500 -990 500 {lab=gnd}
N -990 500 -990 600 {lab=gnd}
N -1100 600 -610 600 {lab=gnd}
N -860 320 -610 320 {lab=vdd}
N -800 370 -800 320 {lab=vdd}
N -640 370 -640 320 {lab=vdd}
N -800 400 -830 400 {lab=vdd}
N -830 400 -830 320 {lab=vdd}
N -640 400 -610 400 {lab=vdd}
N -610 400 -610 320 {lab=vdd}
N -800 430 -800 470 {lab=off_1}
N -640 430 -640 470 {lab=on_1}
N -760 400 -760 440 {lab=on_1}
N -760 440 -640 440 {lab=on_1}
N -680 400 -680 460 {lab=off_1}
N -680 460 -800 460 {lab=off_1}
N -640 450 -560 450 {lab=on_1}
N -800 530 -800 600 {lab=gnd}
N -800 500 -770 500 {lab=gnd}
N -770 500 -770 600 {lab=gnd}
N -840 500 -870 500 {lab=band[1]}
N -640 530 -640 600 {lab=gnd}
N -640 500 -670 500 {lab=gnd}
N -670 500 -670 600 {lab=gnd}
N -600 500 -570 500 {lab=band_b1}
C {lab_pin.sym} -1100 320 0 0 {name=l10 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} -1100 450 0 0 {name=l11 sig_type=std_logic lab=band[1]}
C {lab_pin.sym} -940 450 2 0 {name=l12 sig_type=std_logic lab=band_b1}
C {lab_pin.sym} -1100 600 0 0 {name=l13 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -860 320 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -800 440 0 0 {name=l15 sig_type=std_logic lab=off_1}
C {lab_pin.sym} -560 450 2 0 {name=l16 sig_type=std_logic lab=on_1}
C {lab_pin.sym} -870 500 0 0 {name=l17 sig_type=std_logic lab=band[1]}
C {lab_pin.sym} -570 500 2 0 {name=l18 sig_type=std_logic lab=band_b1}

C {sg13g2_pr/sg13_lv_pmos.sym} -1040 800 0 0 {name=MIP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 900 0 0 {name=MIN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 800 0 1 {name=MLC2 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -660 800 0 0 {name=MLD2 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 900 0 0 {name=MLA2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 900 0 1 {name=MLB2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1100 720 -990 720 {lab=vdd_logic}
N -1020 770 -1020 720 {lab=vdd_logic}
N -1020 800 -990 800 {lab=vdd_logic}
N -990 800 -990 720 {lab=vdd_logic}
N -1060 800 -1060 900 {lab=band[2]}
N -1100 850 -1060 850 {lab=band[2]}
N -1020 830 -1020 870 {lab=band_b2}
N -1020 850 -940 850 {lab=band_b2}
N -1020 930 -1020 1000 {lab=gnd}
N -1020 900 -990 900 {lab=gnd}
N -990 900 -990 1000 {lab=gnd}
N -1100 1000 -610 1000 {lab=gnd}
N -860 720 -610 720 {lab=vdd}
N -800 770 -800 720 {lab=vdd}
N -640 770 -640 720 {lab=vdd}
N -800 800 -830 800 {lab=vdd}
N -830 800 -830 720 {lab=vdd}
N -640 800 -610 800 {lab=vdd}
N -610 800 -610 720 {lab=vdd}
N -800 830 -800 870 {lab=off_2}
N -640 830 -640 870 {lab=on_2}
N -760 800 -760 840 {lab=on_2}
N -760 840 -640 840 {lab=on_2}
N -680 800 -680 860 {lab=off_2}
N -680 860 -800 860 {lab=off_2}
N -640 850 -560 850 {lab=on_2}
N -800 930 -800 1000 {lab=gnd}
N -800 900 -770 900 {lab=gnd}
N -770 900 -770 1000 {lab=gnd}
N -840 900 -870 900 {lab=band[2]}
N -640 930 -640 1000 {lab=gnd}
N -640 900 -670 900 {lab=gnd}
N -670 900 -670 1000 {lab=gnd}
N -600 900 -570 900 {lab=band_b2}
C {lab_pin.sym} -1100 720 0 0 {name=l19 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} -1100 850 0 0 {name=l20 sig_type=std_logic lab=band[2]}
C {lab_pin.sym} -940 850 2 0 {name=l21 sig_type=std_logic lab=band_b2}
C {lab_pin.sym} -1100 1000 0 0 {name=l22 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -860 720 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -800 840 0 0 {name=l24 sig_type=std_logic lab=off_2}
C {lab_pin.sym} -560 850 2 0 {name=l25 sig_type=std_logic lab=on_2}
C {lab_pin.sym} -870 900 0 0 {name=l26 sig_type=std_logic lab=band[2]}
C {lab_pin.sym} -570 900 2 0 {name=l27 sig_type=std_logic lab=band_b2}

T {Binary bank, 2^k units for band[k]} 330 -180 0 0 0.25 0.25 {}
T {CBP, CBN 8.5 um square MIM, one bank unit a side} 330 -60 0 0 0.15 0.15 {}
T {MSW 160u/0.45u thick oxide across the plates,} 330 -35 0 0 0.15 0.15 {}
T {the only device that takes the tank swing when off} 330 -15 0 0 0.15 0.15 {}
T {RBP, RBN 20 kOhm: plates to vdd_logic when off,} 330 10 0 0 0.15 0.15 {}
T {to gnd when on} 330 30 0 0 0.15 0.15 {}
T {band[0]} 330 80 0 0 0.2 0.2 {}
T {band[1]} 330 280 0 0 0.2 0.2 {}
T {band[2]} 330 680 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} -220 0 3 0 {name=CBP0 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 20 3 0 {name=MSW0 w=160u l=0.45u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 220 0 1 0 {name=CBN0 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -110 60 0 0 {name=RBP0 w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 110 60 0 0 {name=RBN0 w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 0 -250 0 {lab=tank_p}
N -190 0 -30 0 {lab=plate_p0}
N 30 0 190 0 {lab=plate_n0}
N 250 0 300 0 {lab=tank_n}
N -110 0 -110 30 {lab=plate_p0}
N 110 0 110 30 {lab=plate_n0}
N 0 0 0 -30 {lab=gnd}
N 0 40 0 70 {lab=on_0}
N -110 90 -110 110 {lab=band_b0}
N -110 110 110 110 {lab=band_b0}
N 110 110 110 90 {lab=band_b0}
C {lab_wire.sym} -150 0 0 0 {name=l28 sig_type=std_logic lab=plate_p0}
C {lab_wire.sym} 170 0 0 0 {name=l29 sig_type=std_logic lab=plate_n0}
C {lab_pin.sym} 0 -30 1 0 {name=l30 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 0 70 3 0 {name=l31 sig_type=std_logic lab=on_0}
C {lab_pin.sym} 0 110 3 0 {name=l32 sig_type=std_logic lab=band_b0}

C {sg13g2_pr/cap_cmim.sym} -220 200 3 0 {name=CBP1 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 3 0 {name=MSW1 w=160u l=0.45u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 220 200 1 0 {name=CBN1 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -110 260 0 0 {name=RBP1 w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 110 260 0 0 {name=RBN1 w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 200 -250 200 {lab=tank_p}
N -190 200 -30 200 {lab=plate_p1}
N 30 200 190 200 {lab=plate_n1}
N 250 200 300 200 {lab=tank_n}
N -110 200 -110 230 {lab=plate_p1}
N 110 200 110 230 {lab=plate_n1}
N 0 200 0 170 {lab=gnd}
N 0 240 0 270 {lab=on_1}
N -110 290 -110 310 {lab=band_b1}
N -110 310 110 310 {lab=band_b1}
N 110 310 110 290 {lab=band_b1}
C {lab_wire.sym} -150 200 0 0 {name=l33 sig_type=std_logic lab=plate_p1}
C {lab_wire.sym} 170 200 0 0 {name=l34 sig_type=std_logic lab=plate_n1}
C {lab_pin.sym} 0 170 1 0 {name=l35 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 0 270 3 0 {name=l36 sig_type=std_logic lab=on_1}
C {lab_pin.sym} 0 310 3 0 {name=l37 sig_type=std_logic lab=band_b1}

C {sg13g2_pr/cap_cmim.sym} -220 400 3 0 {name=CBP2 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 3 0 {name=MSW2 w=160u l=0.45u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 220 400 1 0 {name=CBN2 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -110 460 0 0 {name=RBP2 w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 110 460 0 0 {name=RBN2 w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 400 -250 400 {lab=tank_p}
N -190 400 -30 400 {lab=plate_p2}
N 30 400 190 400 {lab=plate_n2}
N 250 400 300 400 {lab=tank_n}
N -110 400 -110 430 {lab=plate_p2}
N 110 400 110 430 {lab=plate_n2}
N 0 400 0 370 {lab=gnd}
N 0 440 0 470 {lab=on_1}
N -110 490 -110 510 {lab=band_b1}
N -110 510 110 510 {lab=band_b1}
N 110 510 110 490 {lab=band_b1}
C {lab_wire.sym} -150 400 0 0 {name=l38 sig_type=std_logic lab=plate_p2}
C {lab_wire.sym} 170 400 0 0 {name=l39 sig_type=std_logic lab=plate_n2}
C {lab_pin.sym} 0 370 1 0 {name=l40 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 0 470 3 0 {name=l41 sig_type=std_logic lab=on_1}
C {lab_pin.sym} 0 510 3 0 {name=l42 sig_type=std_logic lab=band_b1}

C {sg13g2_pr/cap_cmim.sym} -220 600 3 0 {name=CBP3 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 620 3 0 {name=MSW3 w=160u l=0.45u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 220 600 1 0 {name=CBN3 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -110 660 0 0 {name=RBP3 w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 110 660 0 0 {name=RBN3 w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 600 -250 600 {lab=tank_p}
N -190 600 -30 600 {lab=plate_p3}
N 30 600 190 600 {lab=plate_n3}
N 250 600 300 600 {lab=tank_n}
N -110 600 -110 630 {lab=plate_p3}
N 110 600 110 630 {lab=plate_n3}
N 0 600 0 570 {lab=gnd}
N 0 640 0 670 {lab=on_2}
N -110 690 -110 710 {lab=band_b2}
N -110 710 110 710 {lab=band_b2}
N 110 710 110 690 {lab=band_b2}
C {lab_wire.sym} -150 600 0 0 {name=l43 sig_type=std_logic lab=plate_p3}
C {lab_wire.sym} 170 600 0 0 {name=l44 sig_type=std_logic lab=plate_n3}
C {lab_pin.sym} 0 570 1 0 {name=l45 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 0 670 3 0 {name=l46 sig_type=std_logic lab=on_2}
C {lab_pin.sym} 0 710 3 0 {name=l47 sig_type=std_logic lab=band_b2}

C {sg13g2_pr/cap_cmim.sym} -220 800 3 0 {name=CBP4 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 820 3 0 {name=MSW4 w=160u l=0.45u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 220 800 1 0 {name=CBN4 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -110 860 0 0 {name=RBP4 w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 110 860 0 0 {name=RBN4 w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 800 -250 800 {lab=tank_p}
N -190 800 -30 800 {lab=plate_p4}
N 30 800 190 800 {lab=plate_n4}
N 250 800 300 800 {lab=tank_n}
N -110 800 -110 830 {lab=plate_p4}
N 110 800 110 830 {lab=plate_n4}
N 0 800 0 770 {lab=gnd}
N 0 840 0 870 {lab=on_2}
N -110 890 -110 910 {lab=band_b2}
N -110 910 110 910 {lab=band_b2}
N 110 910 110 890 {lab=band_b2}
C {lab_wire.sym} -150 800 0 0 {name=l48 sig_type=std_logic lab=plate_p4}
C {lab_wire.sym} 170 800 0 0 {name=l49 sig_type=std_logic lab=plate_n4}
C {lab_pin.sym} 0 770 1 0 {name=l50 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 0 870 3 0 {name=l51 sig_type=std_logic lab=on_2}
C {lab_pin.sym} 0 910 3 0 {name=l52 sig_type=std_logic lab=band_b2}

C {sg13g2_pr/cap_cmim.sym} -220 1000 3 0 {name=CBP5 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1020 3 0 {name=MSW5 w=160u l=0.45u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 220 1000 1 0 {name=CBN5 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -110 1060 0 0 {name=RBP5 w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 110 1060 0 0 {name=RBN5 w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 1000 -250 1000 {lab=tank_p}
N -190 1000 -30 1000 {lab=plate_p5}
N 30 1000 190 1000 {lab=plate_n5}
N 250 1000 300 1000 {lab=tank_n}
N -110 1000 -110 1030 {lab=plate_p5}
N 110 1000 110 1030 {lab=plate_n5}
N 0 1000 0 970 {lab=gnd}
N 0 1040 0 1070 {lab=on_2}
N -110 1090 -110 1110 {lab=band_b2}
N -110 1110 110 1110 {lab=band_b2}
N 110 1110 110 1090 {lab=band_b2}
C {lab_wire.sym} -150 1000 0 0 {name=l53 sig_type=std_logic lab=plate_p5}
C {lab_wire.sym} 170 1000 0 0 {name=l54 sig_type=std_logic lab=plate_n5}
C {lab_pin.sym} 0 970 1 0 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 0 1070 3 0 {name=l56 sig_type=std_logic lab=on_2}
C {lab_pin.sym} 0 1110 3 0 {name=l57 sig_type=std_logic lab=band_b2}

C {sg13g2_pr/cap_cmim.sym} -220 1200 3 0 {name=CBP6 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1220 3 0 {name=MSW6 w=160u l=0.45u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 220 1200 1 0 {name=CBN6 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -110 1260 0 0 {name=RBP6 w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 110 1260 0 0 {name=RBN6 w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 1200 -250 1200 {lab=tank_p}
N -190 1200 -30 1200 {lab=plate_p6}
N 30 1200 190 1200 {lab=plate_n6}
N 250 1200 300 1200 {lab=tank_n}
N -110 1200 -110 1230 {lab=plate_p6}
N 110 1200 110 1230 {lab=plate_n6}
N 0 1200 0 1170 {lab=gnd}
N 0 1240 0 1270 {lab=on_2}
N -110 1290 -110 1310 {lab=band_b2}
N -110 1310 110 1310 {lab=band_b2}
N 110 1310 110 1290 {lab=band_b2}
C {lab_wire.sym} -150 1200 0 0 {name=l58 sig_type=std_logic lab=plate_p6}
C {lab_wire.sym} 170 1200 0 0 {name=l59 sig_type=std_logic lab=plate_n6}
C {lab_pin.sym} 0 1170 1 0 {name=l60 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 0 1270 3 0 {name=l61 sig_type=std_logic lab=on_2}
C {lab_pin.sym} 0 1310 3 0 {name=l62 sig_type=std_logic lab=band_b2}

T {Varactor segments, ctrl[i] sets segment i} 330 1420 0 0 0.25 0.25 {}
T {CVP, CVN 6.6 um square MIM, about the varactor's largest value} 330 1520 0 0 0.15 0.15 {}
T {MVP, MVN 8u/0.5u inversion varactors, source and drain on channel} 330 1545 0 0 0.15 0.15 {}
T {RVP, RVN 50 kOhm gate bias from ctrl} 330 1570 0 0 0.15 0.15 {}

C {sg13g2_pr/rppd.sym} 0 1480 0 0 {name=RCH1 w=0.5u l=116.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1450 1 0 {name=l63 sig_type=std_logic lab=vdd_logic}
N 0 1510 0 4730 {lab=channel}
C {lab_wire.sym} 0 1530 0 0 {name=l64 sig_type=std_logic lab=channel}

C {sg13g2_pr/cap_cmim.sym} -220 1600 3 0 {name=CVP0 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1600 0 0 {name=MVP0 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} -160 1660 0 0 {name=RVP0 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 220 1600 1 0 {name=CVN0 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 1 {name=MVN0 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 160 1660 0 0 {name=RVN0 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 1600 -250 1600 {lab=tank_p}
N -190 1600 -120 1600 {lab=gate_p0}
N -160 1600 -160 1630 {lab=gate_p0}
N -80 1570 -80 1550 {lab=channel}
N -80 1550 0 1550 {lab=channel}
N -80 1630 -80 1650 {lab=channel}
N -80 1650 0 1650 {lab=channel}
N -80 1600 -50 1600 {lab=gnd}
N 250 1600 300 1600 {lab=tank_n}
N 190 1600 120 1600 {lab=gate_n0}
N 160 1600 160 1630 {lab=gate_n0}
N 80 1570 80 1550 {lab=channel}
N 80 1550 0 1550 {lab=channel}
N 80 1630 80 1650 {lab=channel}
N 80 1650 0 1650 {lab=channel}
N 80 1600 50 1600 {lab=gnd}
C {lab_wire.sym} -140 1600 0 0 {name=l65 sig_type=std_logic lab=gate_p0}
C {lab_wire.sym} 140 1600 0 0 {name=l66 sig_type=std_logic lab=gate_n0}
C {lab_pin.sym} -160 1690 0 0 {name=l67 sig_type=std_logic lab=ctrl[0]}
C {lab_pin.sym} 160 1690 2 0 {name=l68 sig_type=std_logic lab=ctrl[0]}
C {lab_pin.sym} -50 1600 2 0 {name=l69 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 50 1600 0 0 {name=l70 sig_type=std_logic lab=gnd}

C {sg13g2_pr/cap_cmim.sym} -220 1800 3 0 {name=CVP1 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1800 0 0 {name=MVP1 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} -160 1860 0 0 {name=RVP1 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 220 1800 1 0 {name=CVN1 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1800 0 1 {name=MVN1 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 160 1860 0 0 {name=RVN1 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 1800 -250 1800 {lab=tank_p}
N -190 1800 -120 1800 {lab=gate_p1}
N -160 1800 -160 1830 {lab=gate_p1}
N -80 1770 -80 1750 {lab=channel}
N -80 1750 0 1750 {lab=channel}
N -80 1830 -80 1850 {lab=channel}
N -80 1850 0 1850 {lab=channel}
N -80 1800 -50 1800 {lab=gnd}
N 250 1800 300 1800 {lab=tank_n}
N 190 1800 120 1800 {lab=gate_n1}
N 160 1800 160 1830 {lab=gate_n1}
N 80 1770 80 1750 {lab=channel}
N 80 1750 0 1750 {lab=channel}
N 80 1830 80 1850 {lab=channel}
N 80 1850 0 1850 {lab=channel}
N 80 1800 50 1800 {lab=gnd}
C {lab_wire.sym} -140 1800 0 0 {name=l71 sig_type=std_logic lab=gate_p1}
C {lab_wire.sym} 140 1800 0 0 {name=l72 sig_type=std_logic lab=gate_n1}
C {lab_pin.sym} -160 1890 0 0 {name=l73 sig_type=std_logic lab=ctrl[1]}
C {lab_pin.sym} 160 1890 2 0 {name=l74 sig_type=std_logic lab=ctrl[1]}
C {lab_pin.sym} -50 1800 2 0 {name=l75 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 50 1800 0 0 {name=l76 sig_type=std_logic lab=gnd}

C {sg13g2_pr/cap_cmim.sym} -220 2000 3 0 {name=CVP2 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 2000 0 0 {name=MVP2 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} -160 2060 0 0 {name=RVP2 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 220 2000 1 0 {name=CVN2 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2000 0 1 {name=MVN2 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 160 2060 0 0 {name=RVN2 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 2000 -250 2000 {lab=tank_p}
N -190 2000 -120 2000 {lab=gate_p2}
N -160 2000 -160 2030 {lab=gate_p2}
N -80 1970 -80 1950 {lab=channel}
N -80 1950 0 1950 {lab=channel}
N -80 2030 -80 2050 {lab=channel}
N -80 2050 0 2050 {lab=channel}
N -80 2000 -50 2000 {lab=gnd}
N 250 2000 300 2000 {lab=tank_n}
N 190 2000 120 2000 {lab=gate_n2}
N 160 2000 160 2030 {lab=gate_n2}
N 80 1970 80 1950 {lab=channel}
N 80 1950 0 1950 {lab=channel}
N 80 2030 80 2050 {lab=channel}
N 80 2050 0 2050 {lab=channel}
N 80 2000 50 2000 {lab=gnd}
C {lab_wire.sym} -140 2000 0 0 {name=l77 sig_type=std_logic lab=gate_p2}
C {lab_wire.sym} 140 2000 0 0 {name=l78 sig_type=std_logic lab=gate_n2}
C {lab_pin.sym} -160 2090 0 0 {name=l79 sig_type=std_logic lab=ctrl[2]}
C {lab_pin.sym} 160 2090 2 0 {name=l80 sig_type=std_logic lab=ctrl[2]}
C {lab_pin.sym} -50 2000 2 0 {name=l81 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 50 2000 0 0 {name=l82 sig_type=std_logic lab=gnd}

C {sg13g2_pr/cap_cmim.sym} -220 2200 3 0 {name=CVP3 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 2200 0 0 {name=MVP3 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} -160 2260 0 0 {name=RVP3 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 220 2200 1 0 {name=CVN3 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2200 0 1 {name=MVN3 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 160 2260 0 0 {name=RVN3 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 2200 -250 2200 {lab=tank_p}
N -190 2200 -120 2200 {lab=gate_p3}
N -160 2200 -160 2230 {lab=gate_p3}
N -80 2170 -80 2150 {lab=channel}
N -80 2150 0 2150 {lab=channel}
N -80 2230 -80 2250 {lab=channel}
N -80 2250 0 2250 {lab=channel}
N -80 2200 -50 2200 {lab=gnd}
N 250 2200 300 2200 {lab=tank_n}
N 190 2200 120 2200 {lab=gate_n3}
N 160 2200 160 2230 {lab=gate_n3}
N 80 2170 80 2150 {lab=channel}
N 80 2150 0 2150 {lab=channel}
N 80 2230 80 2250 {lab=channel}
N 80 2250 0 2250 {lab=channel}
N 80 2200 50 2200 {lab=gnd}
C {lab_wire.sym} -140 2200 0 0 {name=l83 sig_type=std_logic lab=gate_p3}
C {lab_wire.sym} 140 2200 0 0 {name=l84 sig_type=std_logic lab=gate_n3}
C {lab_pin.sym} -160 2290 0 0 {name=l85 sig_type=std_logic lab=ctrl[3]}
C {lab_pin.sym} 160 2290 2 0 {name=l86 sig_type=std_logic lab=ctrl[3]}
C {lab_pin.sym} -50 2200 2 0 {name=l87 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 50 2200 0 0 {name=l88 sig_type=std_logic lab=gnd}

C {sg13g2_pr/cap_cmim.sym} -220 2400 3 0 {name=CVP4 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 2400 0 0 {name=MVP4 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} -160 2460 0 0 {name=RVP4 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 220 2400 1 0 {name=CVN4 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2400 0 1 {name=MVN4 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 160 2460 0 0 {name=RVN4 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 2400 -250 2400 {lab=tank_p}
N -190 2400 -120 2400 {lab=gate_p4}
N -160 2400 -160 2430 {lab=gate_p4}
N -80 2370 -80 2350 {lab=channel}
N -80 2350 0 2350 {lab=channel}
N -80 2430 -80 2450 {lab=channel}
N -80 2450 0 2450 {lab=channel}
N -80 2400 -50 2400 {lab=gnd}
N 250 2400 300 2400 {lab=tank_n}
N 190 2400 120 2400 {lab=gate_n4}
N 160 2400 160 2430 {lab=gate_n4}
N 80 2370 80 2350 {lab=channel}
N 80 2350 0 2350 {lab=channel}
N 80 2430 80 2450 {lab=channel}
N 80 2450 0 2450 {lab=channel}
N 80 2400 50 2400 {lab=gnd}
C {lab_wire.sym} -140 2400 0 0 {name=l89 sig_type=std_logic lab=gate_p4}
C {lab_wire.sym} 140 2400 0 0 {name=l90 sig_type=std_logic lab=gate_n4}
C {lab_pin.sym} -160 2490 0 0 {name=l91 sig_type=std_logic lab=ctrl[4]}
C {lab_pin.sym} 160 2490 2 0 {name=l92 sig_type=std_logic lab=ctrl[4]}
C {lab_pin.sym} -50 2400 2 0 {name=l93 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 50 2400 0 0 {name=l94 sig_type=std_logic lab=gnd}

C {sg13g2_pr/cap_cmim.sym} -220 2600 3 0 {name=CVP5 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 2600 0 0 {name=MVP5 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} -160 2660 0 0 {name=RVP5 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 220 2600 1 0 {name=CVN5 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2600 0 1 {name=MVN5 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 160 2660 0 0 {name=RVN5 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 2600 -250 2600 {lab=tank_p}
N -190 2600 -120 2600 {lab=gate_p5}
N -160 2600 -160 2630 {lab=gate_p5}
N -80 2570 -80 2550 {lab=channel}
N -80 2550 0 2550 {lab=channel}
N -80 2630 -80 2650 {lab=channel}
N -80 2650 0 2650 {lab=channel}
N -80 2600 -50 2600 {lab=gnd}
N 250 2600 300 2600 {lab=tank_n}
N 190 2600 120 2600 {lab=gate_n5}
N 160 2600 160 2630 {lab=gate_n5}
N 80 2570 80 2550 {lab=channel}
N 80 2550 0 2550 {lab=channel}
N 80 2630 80 2650 {lab=channel}
N 80 2650 0 2650 {lab=channel}
N 80 2600 50 2600 {lab=gnd}
C {lab_wire.sym} -140 2600 0 0 {name=l95 sig_type=std_logic lab=gate_p5}
C {lab_wire.sym} 140 2600 0 0 {name=l96 sig_type=std_logic lab=gate_n5}
C {lab_pin.sym} -160 2690 0 0 {name=l97 sig_type=std_logic lab=ctrl[5]}
C {lab_pin.sym} 160 2690 2 0 {name=l98 sig_type=std_logic lab=ctrl[5]}
C {lab_pin.sym} -50 2600 2 0 {name=l99 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 50 2600 0 0 {name=l100 sig_type=std_logic lab=gnd}

C {sg13g2_pr/cap_cmim.sym} -220 2800 3 0 {name=CVP6 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 2800 0 0 {name=MVP6 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} -160 2860 0 0 {name=RVP6 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 220 2800 1 0 {name=CVN6 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2800 0 1 {name=MVN6 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 160 2860 0 0 {name=RVN6 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 2800 -250 2800 {lab=tank_p}
N -190 2800 -120 2800 {lab=gate_p6}
N -160 2800 -160 2830 {lab=gate_p6}
N -80 2770 -80 2750 {lab=channel}
N -80 2750 0 2750 {lab=channel}
N -80 2830 -80 2850 {lab=channel}
N -80 2850 0 2850 {lab=channel}
N -80 2800 -50 2800 {lab=gnd}
N 250 2800 300 2800 {lab=tank_n}
N 190 2800 120 2800 {lab=gate_n6}
N 160 2800 160 2830 {lab=gate_n6}
N 80 2770 80 2750 {lab=channel}
N 80 2750 0 2750 {lab=channel}
N 80 2830 80 2850 {lab=channel}
N 80 2850 0 2850 {lab=channel}
N 80 2800 50 2800 {lab=gnd}
C {lab_wire.sym} -140 2800 0 0 {name=l101 sig_type=std_logic lab=gate_p6}
C {lab_wire.sym} 140 2800 0 0 {name=l102 sig_type=std_logic lab=gate_n6}
C {lab_pin.sym} -160 2890 0 0 {name=l103 sig_type=std_logic lab=ctrl[6]}
C {lab_pin.sym} 160 2890 2 0 {name=l104 sig_type=std_logic lab=ctrl[6]}
C {lab_pin.sym} -50 2800 2 0 {name=l105 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 50 2800 0 0 {name=l106 sig_type=std_logic lab=gnd}

C {sg13g2_pr/cap_cmim.sym} -220 3000 3 0 {name=CVP7 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 3000 0 0 {name=MVP7 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} -160 3060 0 0 {name=RVP7 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 220 3000 1 0 {name=CVN7 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3000 0 1 {name=MVN7 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 160 3060 0 0 {name=RVN7 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 3000 -250 3000 {lab=tank_p}
N -190 3000 -120 3000 {lab=gate_p7}
N -160 3000 -160 3030 {lab=gate_p7}
N -80 2970 -80 2950 {lab=channel}
N -80 2950 0 2950 {lab=channel}
N -80 3030 -80 3050 {lab=channel}
N -80 3050 0 3050 {lab=channel}
N -80 3000 -50 3000 {lab=gnd}
N 250 3000 300 3000 {lab=tank_n}
N 190 3000 120 3000 {lab=gate_n7}
N 160 3000 160 3030 {lab=gate_n7}
N 80 2970 80 2950 {lab=channel}
N 80 2950 0 2950 {lab=channel}
N 80 3030 80 3050 {lab=channel}
N 80 3050 0 3050 {lab=channel}
N 80 3000 50 3000 {lab=gnd}
C {lab_wire.sym} -140 3000 0 0 {name=l107 sig_type=std_logic lab=gate_p7}
C {lab_wire.sym} 140 3000 0 0 {name=l108 sig_type=std_logic lab=gate_n7}
C {lab_pin.sym} -160 3090 0 0 {name=l109 sig_type=std_logic lab=ctrl[7]}
C {lab_pin.sym} 160 3090 2 0 {name=l110 sig_type=std_logic lab=ctrl[7]}
C {lab_pin.sym} -50 3000 2 0 {name=l111 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 50 3000 0 0 {name=l112 sig_type=std_logic lab=gnd}

C {sg13g2_pr/cap_cmim.sym} -220 3200 3 0 {name=CVP8 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 3200 0 0 {name=MVP8 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} -160 3260 0 0 {name=RVP8 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 220 3200 1 0 {name=CVN8 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3200 0 1 {name=MVN8 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 160 3260 0 0 {name=RVN8 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 3200 -250 3200 {lab=tank_p}
N -190 3200 -120 3200 {lab=gate_p8}
N -160 3200 -160 3230 {lab=gate_p8}
N -80 3170 -80 3150 {lab=channel}
N -80 3150 0 3150 {lab=channel}
N -80 3230 -80 3250 {lab=channel}
N -80 3250 0 3250 {lab=channel}
N -80 3200 -50 3200 {lab=gnd}
N 250 3200 300 3200 {lab=tank_n}
N 190 3200 120 3200 {lab=gate_n8}
N 160 3200 160 3230 {lab=gate_n8}
N 80 3170 80 3150 {lab=channel}
N 80 3150 0 3150 {lab=channel}
N 80 3230 80 3250 {lab=channel}
N 80 3250 0 3250 {lab=channel}
N 80 3200 50 3200 {lab=gnd}
C {lab_wire.sym} -140 3200 0 0 {name=l113 sig_type=std_logic lab=gate_p8}
C {lab_wire.sym} 140 3200 0 0 {name=l114 sig_type=std_logic lab=gate_n8}
C {lab_pin.sym} -160 3290 0 0 {name=l115 sig_type=std_logic lab=ctrl[8]}
C {lab_pin.sym} 160 3290 2 0 {name=l116 sig_type=std_logic lab=ctrl[8]}
C {lab_pin.sym} -50 3200 2 0 {name=l117 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 50 3200 0 0 {name=l118 sig_type=std_logic lab=gnd}

C {sg13g2_pr/cap_cmim.sym} -220 3400 3 0 {name=CVP9 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 3400 0 0 {name=MVP9 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} -160 3460 0 0 {name=RVP9 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 220 3400 1 0 {name=CVN9 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3400 0 1 {name=MVN9 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 160 3460 0 0 {name=RVN9 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 3400 -250 3400 {lab=tank_p}
N -190 3400 -120 3400 {lab=gate_p9}
N -160 3400 -160 3430 {lab=gate_p9}
N -80 3370 -80 3350 {lab=channel}
N -80 3350 0 3350 {lab=channel}
N -80 3430 -80 3450 {lab=channel}
N -80 3450 0 3450 {lab=channel}
N -80 3400 -50 3400 {lab=gnd}
N 250 3400 300 3400 {lab=tank_n}
N 190 3400 120 3400 {lab=gate_n9}
N 160 3400 160 3430 {lab=gate_n9}
N 80 3370 80 3350 {lab=channel}
N 80 3350 0 3350 {lab=channel}
N 80 3430 80 3450 {lab=channel}
N 80 3450 0 3450 {lab=channel}
N 80 3400 50 3400 {lab=gnd}
C {lab_wire.sym} -140 3400 0 0 {name=l119 sig_type=std_logic lab=gate_p9}
C {lab_wire.sym} 140 3400 0 0 {name=l120 sig_type=std_logic lab=gate_n9}
C {lab_pin.sym} -160 3490 0 0 {name=l121 sig_type=std_logic lab=ctrl[9]}
C {lab_pin.sym} 160 3490 2 0 {name=l122 sig_type=std_logic lab=ctrl[9]}
C {lab_pin.sym} -50 3400 2 0 {name=l123 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 50 3400 0 0 {name=l124 sig_type=std_logic lab=gnd}

C {sg13g2_pr/cap_cmim.sym} -220 3600 3 0 {name=CVP10 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 3600 0 0 {name=MVP10 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} -160 3660 0 0 {name=RVP10 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 220 3600 1 0 {name=CVN10 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3600 0 1 {name=MVN10 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 160 3660 0 0 {name=RVN10 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 3600 -250 3600 {lab=tank_p}
N -190 3600 -120 3600 {lab=gate_p10}
N -160 3600 -160 3630 {lab=gate_p10}
N -80 3570 -80 3550 {lab=channel}
N -80 3550 0 3550 {lab=channel}
N -80 3630 -80 3650 {lab=channel}
N -80 3650 0 3650 {lab=channel}
N -80 3600 -50 3600 {lab=gnd}
N 250 3600 300 3600 {lab=tank_n}
N 190 3600 120 3600 {lab=gate_n10}
N 160 3600 160 3630 {lab=gate_n10}
N 80 3570 80 3550 {lab=channel}
N 80 3550 0 3550 {lab=channel}
N 80 3630 80 3650 {lab=channel}
N 80 3650 0 3650 {lab=channel}
N 80 3600 50 3600 {lab=gnd}
C {lab_wire.sym} -140 3600 0 0 {name=l125 sig_type=std_logic lab=gate_p10}
C {lab_wire.sym} 140 3600 0 0 {name=l126 sig_type=std_logic lab=gate_n10}
C {lab_pin.sym} -160 3690 0 0 {name=l127 sig_type=std_logic lab=ctrl[10]}
C {lab_pin.sym} 160 3690 2 0 {name=l128 sig_type=std_logic lab=ctrl[10]}
C {lab_pin.sym} -50 3600 2 0 {name=l129 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 50 3600 0 0 {name=l130 sig_type=std_logic lab=gnd}

C {sg13g2_pr/cap_cmim.sym} -220 3800 3 0 {name=CVP11 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 3800 0 0 {name=MVP11 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} -160 3860 0 0 {name=RVP11 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 220 3800 1 0 {name=CVN11 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3800 0 1 {name=MVN11 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 160 3860 0 0 {name=RVN11 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 3800 -250 3800 {lab=tank_p}
N -190 3800 -120 3800 {lab=gate_p11}
N -160 3800 -160 3830 {lab=gate_p11}
N -80 3770 -80 3750 {lab=channel}
N -80 3750 0 3750 {lab=channel}
N -80 3830 -80 3850 {lab=channel}
N -80 3850 0 3850 {lab=channel}
N -80 3800 -50 3800 {lab=gnd}
N 250 3800 300 3800 {lab=tank_n}
N 190 3800 120 3800 {lab=gate_n11}
N 160 3800 160 3830 {lab=gate_n11}
N 80 3770 80 3750 {lab=channel}
N 80 3750 0 3750 {lab=channel}
N 80 3830 80 3850 {lab=channel}
N 80 3850 0 3850 {lab=channel}
N 80 3800 50 3800 {lab=gnd}
C {lab_wire.sym} -140 3800 0 0 {name=l131 sig_type=std_logic lab=gate_p11}
C {lab_wire.sym} 140 3800 0 0 {name=l132 sig_type=std_logic lab=gate_n11}
C {lab_pin.sym} -160 3890 0 0 {name=l133 sig_type=std_logic lab=ctrl[11]}
C {lab_pin.sym} 160 3890 2 0 {name=l134 sig_type=std_logic lab=ctrl[11]}
C {lab_pin.sym} -50 3800 2 0 {name=l135 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 50 3800 0 0 {name=l136 sig_type=std_logic lab=gnd}

C {sg13g2_pr/cap_cmim.sym} -220 4000 3 0 {name=CVP12 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 4000 0 0 {name=MVP12 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} -160 4060 0 0 {name=RVP12 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 220 4000 1 0 {name=CVN12 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4000 0 1 {name=MVN12 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 160 4060 0 0 {name=RVN12 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 4000 -250 4000 {lab=tank_p}
N -190 4000 -120 4000 {lab=gate_p12}
N -160 4000 -160 4030 {lab=gate_p12}
N -80 3970 -80 3950 {lab=channel}
N -80 3950 0 3950 {lab=channel}
N -80 4030 -80 4050 {lab=channel}
N -80 4050 0 4050 {lab=channel}
N -80 4000 -50 4000 {lab=gnd}
N 250 4000 300 4000 {lab=tank_n}
N 190 4000 120 4000 {lab=gate_n12}
N 160 4000 160 4030 {lab=gate_n12}
N 80 3970 80 3950 {lab=channel}
N 80 3950 0 3950 {lab=channel}
N 80 4030 80 4050 {lab=channel}
N 80 4050 0 4050 {lab=channel}
N 80 4000 50 4000 {lab=gnd}
C {lab_wire.sym} -140 4000 0 0 {name=l137 sig_type=std_logic lab=gate_p12}
C {lab_wire.sym} 140 4000 0 0 {name=l138 sig_type=std_logic lab=gate_n12}
C {lab_pin.sym} -160 4090 0 0 {name=l139 sig_type=std_logic lab=ctrl[12]}
C {lab_pin.sym} 160 4090 2 0 {name=l140 sig_type=std_logic lab=ctrl[12]}
C {lab_pin.sym} -50 4000 2 0 {name=l141 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 50 4000 0 0 {name=l142 sig_type=std_logic lab=gnd}

C {sg13g2_pr/cap_cmim.sym} -220 4200 3 0 {name=CVP13 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 4200 0 0 {name=MVP13 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} -160 4260 0 0 {name=RVP13 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 220 4200 1 0 {name=CVN13 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4200 0 1 {name=MVN13 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 160 4260 0 0 {name=RVN13 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 4200 -250 4200 {lab=tank_p}
N -190 4200 -120 4200 {lab=gate_p13}
N -160 4200 -160 4230 {lab=gate_p13}
N -80 4170 -80 4150 {lab=channel}
N -80 4150 0 4150 {lab=channel}
N -80 4230 -80 4250 {lab=channel}
N -80 4250 0 4250 {lab=channel}
N -80 4200 -50 4200 {lab=gnd}
N 250 4200 300 4200 {lab=tank_n}
N 190 4200 120 4200 {lab=gate_n13}
N 160 4200 160 4230 {lab=gate_n13}
N 80 4170 80 4150 {lab=channel}
N 80 4150 0 4150 {lab=channel}
N 80 4230 80 4250 {lab=channel}
N 80 4250 0 4250 {lab=channel}
N 80 4200 50 4200 {lab=gnd}
C {lab_wire.sym} -140 4200 0 0 {name=l143 sig_type=std_logic lab=gate_p13}
C {lab_wire.sym} 140 4200 0 0 {name=l144 sig_type=std_logic lab=gate_n13}
C {lab_pin.sym} -160 4290 0 0 {name=l145 sig_type=std_logic lab=ctrl[13]}
C {lab_pin.sym} 160 4290 2 0 {name=l146 sig_type=std_logic lab=ctrl[13]}
C {lab_pin.sym} -50 4200 2 0 {name=l147 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 50 4200 0 0 {name=l148 sig_type=std_logic lab=gnd}

C {sg13g2_pr/cap_cmim.sym} -220 4400 3 0 {name=CVP14 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 4400 0 0 {name=MVP14 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} -160 4460 0 0 {name=RVP14 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 220 4400 1 0 {name=CVN14 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4400 0 1 {name=MVN14 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 160 4460 0 0 {name=RVN14 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 4400 -250 4400 {lab=tank_p}
N -190 4400 -120 4400 {lab=gate_p14}
N -160 4400 -160 4430 {lab=gate_p14}
N -80 4370 -80 4350 {lab=channel}
N -80 4350 0 4350 {lab=channel}
N -80 4430 -80 4450 {lab=channel}
N -80 4450 0 4450 {lab=channel}
N -80 4400 -50 4400 {lab=gnd}
N 250 4400 300 4400 {lab=tank_n}
N 190 4400 120 4400 {lab=gate_n14}
N 160 4400 160 4430 {lab=gate_n14}
N 80 4370 80 4350 {lab=channel}
N 80 4350 0 4350 {lab=channel}
N 80 4430 80 4450 {lab=channel}
N 80 4450 0 4450 {lab=channel}
N 80 4400 50 4400 {lab=gnd}
C {lab_wire.sym} -140 4400 0 0 {name=l149 sig_type=std_logic lab=gate_p14}
C {lab_wire.sym} 140 4400 0 0 {name=l150 sig_type=std_logic lab=gate_n14}
C {lab_pin.sym} -160 4490 0 0 {name=l151 sig_type=std_logic lab=ctrl[14]}
C {lab_pin.sym} 160 4490 2 0 {name=l152 sig_type=std_logic lab=ctrl[14]}
C {lab_pin.sym} -50 4400 2 0 {name=l153 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 50 4400 0 0 {name=l154 sig_type=std_logic lab=gnd}

C {sg13g2_pr/cap_cmim.sym} -220 4600 3 0 {name=CVP15 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 4600 0 0 {name=MVP15 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} -160 4660 0 0 {name=RVP15 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 220 4600 1 0 {name=CVN15 model=cap_cmim w=6.6u l=6.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4600 0 1 {name=MVN15 w=8u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {sg13g2_pr/rppd.sym} 160 4660 0 0 {name=RVN15 w=0.5u l=97.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 4600 -250 4600 {lab=tank_p}
N -190 4600 -120 4600 {lab=gate_p15}
N -160 4600 -160 4630 {lab=gate_p15}
N -80 4570 -80 4550 {lab=channel}
N -80 4550 0 4550 {lab=channel}
N -80 4630 -80 4650 {lab=channel}
N -80 4650 0 4650 {lab=channel}
N -80 4600 -50 4600 {lab=gnd}
N 250 4600 300 4600 {lab=tank_n}
N 190 4600 120 4600 {lab=gate_n15}
N 160 4600 160 4630 {lab=gate_n15}
N 80 4570 80 4550 {lab=channel}
N 80 4550 0 4550 {lab=channel}
N 80 4630 80 4650 {lab=channel}
N 80 4650 0 4650 {lab=channel}
N 80 4600 50 4600 {lab=gnd}
C {lab_wire.sym} -140 4600 0 0 {name=l155 sig_type=std_logic lab=gate_p15}
C {lab_wire.sym} 140 4600 0 0 {name=l156 sig_type=std_logic lab=gate_n15}
C {lab_pin.sym} -160 4690 0 0 {name=l157 sig_type=std_logic lab=ctrl[15]}
C {lab_pin.sym} 160 4690 2 0 {name=l158 sig_type=std_logic lab=ctrl[15]}
C {lab_pin.sym} -50 4600 2 0 {name=l159 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 50 4600 0 0 {name=l160 sig_type=std_logic lab=gnd}

T {RCH1 60 kOhm over RCH2 20 kOhm holds channel at a quarter} 330 4730 0 0 0.15 0.15 {}
T {of vdd_logic, so ctrl crosses threshold near mid-range.} 330 4750 0 0 0.15 0.15 {}
T {CCH 30 um square MIM bypasses channel.} 330 4770 0 0 0.15 0.15 {}
T {Cw_tank_p, Cw_tank_n: wire load of the bank and varactor rails} 330 4800 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 4760 0 0 {name=RCH2 w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 80 4760 0 0 {name=CCH model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 0 4700 80 4700 {lab=channel}
N 80 4700 80 4730 {lab=channel}
N 0 4790 0 4830 {lab=gnd}
N 80 4790 80 4830 {lab=gnd}
N 0 4830 80 4830 {lab=gnd}
C {lab_pin.sym} 0 4830 0 0 {name=l161 sig_type=std_logic lab=gnd}
C {capa.sym} -300 4730 0 0 {name=Cw_tank_p value=20f m=1}
C {capa.sym} 300 4730 0 0 {name=Cw_tank_n value=20f m=1}
C {lab_pin.sym} -300 4760 0 0 {name=l162 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 300 4760 2 0 {name=l163 sig_type=std_logic lab=gnd}
