v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every mirror unit is a 30 uA PTAT device (gate_ptat) beside a 20 uA CTAT device (gate_ctat), so a unit gives 50 uA flat over temperature.} 1240 -480 0 0 0.25 0.25 {}
N 140 -400 7200 -400 {lab=vdd}
N 140 400 7200 400 {lab=gnd}
C {iopin.sym} 7200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 7200 400 0 0 {name=p2 lab=gnd}
C {ipin.sym} 20 0 0 0 {name=p3 lab=en}
C {opin.sym} 4700 -240 0 0 {name=p4 lab=ib_osc}
C {opin.sym} 5900 -240 0 0 {name=p5 lab=ib_cml}
C {opin.sym} 7100 -240 0 0 {name=p6 lab=ib_inj}
C {opin.sym} 3560 -160 0 0 {name=p7 lab=vbase}
T {input inverter, MENP1 long
so MENN1 wins at en 1.2 V} 20 130 0 0 0.2 0.2 {}
T {en at vdd level} 230 180 0 0 0.2 0.2 {}
N 20 0 100 0 {lab=en}
N 100 -60 100 0 {lab=en}
N 100 0 100 60 {lab=en}
N 140 -400 140 -90 {lab=vdd}
N 140 -90 140 -60 {lab=vdd}
N 140 -30 140 0 {lab=en_b}
N 140 0 140 30 {lab=en_b}
N 140 0 260 0 {lab=en_b}
N 140 60 140 90 {lab=gnd}
N 140 90 140 400 {lab=gnd}
N 260 -60 260 0 {lab=en_b}
N 260 0 260 60 {lab=en_b}
N 300 -400 300 -90 {lab=vdd}
N 300 -90 300 -60 {lab=vdd}
N 300 -30 300 0 {lab=en_high}
N 300 0 300 30 {lab=en_high}
N 300 0 400 0 {lab=en_high}
N 300 60 300 90 {lab=gnd}
N 300 90 300 400 {lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -60 0 0 {name=MENP1 w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 0 {name=MENN1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 200 0 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -60 0 0 {name=MENP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 60 0 0 {name=MENN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 0 2 0 {name=l2 sig_type=std_logic lab=en_high}
T {kick ends once
both loops run} 600 -390 0 0 0.2 0.2 {}
T {kick ends near 5 uA} 400 60 0 0 0.2 0.2 {}
T {kick only while enabled} 380 180 0 0 0.2 0.2 {}
T {no kick while en is low} 740 -60 0 0 0.2 0.2 {}
T {kick inverted} 920 30 0 0 0.2 0.2 {}
N 580 -400 580 -330 {lab=vdd}
N 580 -330 580 -300 {lab=vdd}
N 580 -270 580 -210 {lab=quiet}
N 580 -150 580 -100 {lab=kick}
N 580 -100 580 20 {lab=kick}
N 580 80 580 110 {lab=kick_en}
N 580 140 580 170 {lab=gnd}
N 580 170 580 400 {lab=gnd}
N 820 -400 820 -210 {lab=vdd}
N 820 -210 820 -180 {lab=vdd}
N 820 -150 820 -100 {lab=kick}
N 580 -100 820 -100 {lab=kick}
N 820 -100 940 -100 {lab=kick}
N 940 -160 940 -100 {lab=kick}
N 940 -100 940 -40 {lab=kick}
N 980 -400 980 -190 {lab=vdd}
N 980 -190 980 -160 {lab=vdd}
N 980 -130 980 -100 {lab=kick_high}
N 980 -100 980 -70 {lab=kick_high}
N 980 -100 1040 -100 {lab=kick_high}
N 980 -40 980 -10 {lab=gnd}
N 980 -10 980 400 {lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MQUIET_P w=24u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -300 0 0 {name=l3 sig_type=std_logic lab=gate_ptat}
C {lab_wire.sym} 580 -240 0 0 {name=l4 sig_type=std_logic lab=quiet}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -180 0 0 {name=MQUIET_C w=24u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -180 0 0 {name=l5 sig_type=std_logic lab=gate_ctat}
C {lab_pin.sym} 580 -180 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 700 -100 0 0 {name=l7 sig_type=std_logic lab=kick}
C {sg13g2_pr/rppd.sym} 580 50 0 0 {name=RKICK w=0.5u l=388.96u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 580 95 0 0 {name=l8 sig_type=std_logic lab=kick_en}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 140 0 0 {name=MEN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 140 0 0 {name=l9 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=MKOFF w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -180 0 0 {name=l10 sig_type=std_logic lab=en_high}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -160 0 0 {name=MKIP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -40 0 0 {name=MKIN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -100 2 0 {name=l11 sig_type=std_logic lab=kick_high}
T {holds the mirrors
off while en is low} 1110 -330 0 0 0.2 0.2 {}
T {pulls the mirror gates down,
their load is several pF} 1100 -30 0 0 0.2 0.2 {}
T {30 uA PTAT mirror} 1285 -380 0 0 0.2 0.2 {}
T {loop compensation} 1530 -430 0 0 0.2 0.2 {}
T {eight units for the delta VBE} 1300 -20 0 0 0.2 0.2 {}
T {VT ln 8 over RP is 30 uA} 1420 70 0 0 0.2 0.2 {}
T {unit diode} 1620 -50 0 0 0.2 0.2 {}
T {lifts base from zero} 1700 -140 0 0 0.2 0.2 {}
N 1260 -400 1260 -270 {lab=vdd}
N 1260 -270 1260 -240 {lab=vdd}
N 1260 -210 1260 -190 {lab=gate_ptat}
N 1260 -190 1260 -130 {lab=gate_ptat}
N 1260 -190 1400 -190 {lab=gate_ptat}
N 1260 -100 1260 -70 {lab=gnd}
N 1260 -70 1260 400 {lab=gnd}
N 1400 -400 1400 -330 {lab=vdd}
N 1400 -330 1400 -300 {lab=vdd}
N 1600 -400 1600 -330 {lab=vdd}
N 1600 -330 1600 -300 {lab=vdd}
N 1440 -300 1480 -300 {lab=gate_ptat}
N 1480 -300 1520 -300 {lab=gate_ptat}
N 1520 -300 1560 -300 {lab=gate_ptat}
N 1400 -270 1400 -240 {lab=gate_ptat}
N 1400 -240 1480 -240 {lab=gate_ptat}
N 1480 -240 1480 -300 {lab=gate_ptat}
N 1520 -340 1520 -300 {lab=gate_ptat}
N 1400 -240 1400 -190 {lab=gate_ptat}
N 1400 -190 1400 -130 {lab=gate_ptat}
N 1600 -270 1600 -160 {lab=base}
N 1600 -160 1600 -130 {lab=base}
N 1600 -160 1500 -160 {lab=base}
N 1500 -160 1500 -100 {lab=base}
N 1440 -100 1500 -100 {lab=base}
N 1500 -100 1560 -100 {lab=base}
N 1600 -160 1680 -160 {lab=base}
N 1680 -170 1680 -160 {lab=base}
N 1400 -70 1400 -30 {lab=ptat}
N 1400 30 1400 400 {lab=gnd}
N 1600 -70 1600 400 {lab=gnd}
N 1680 -400 1680 -230 {lab=vdd}
N 1680 -230 1680 -200 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -240 0 0 {name=MOFF_P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -240 0 0 {name=l12 sig_type=std_logic lab=en_high}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -100 0 0 {name=MKG_P w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -100 0 0 {name=l13 sig_type=std_logic lab=kick_high}
C {lab_wire.sym} 1340 -190 0 0 {name=l14 sig_type=std_logic lab=gate_ptat}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -300 0 1 {name=MP1 w=24u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -300 0 0 {name=MP2 w=24u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1520 -370 2 0 {name=CP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1420 -100 0 1 {name=QB model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1400 -100 0 0 {name=l15 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1580 -100 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1600 -100 2 0 {name=l16 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 1550 -160 0 0 {name=l17 sig_type=std_logic lab=base}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RP w=1u l=7.0u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1400 -50 0 0 {name=l18 sig_type=std_logic lab=ptat}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 1 {name=MKICK_P w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -200 2 0 {name=l19 sig_type=std_logic lab=kick}
T {holds the mirrors
off while en is low} 1810 -330 0 0 0.2 0.2 {}
T {pulls the mirror gates down} 1800 -30 0 0 0.2 0.2 {}
T {20 uA CTAT mirror} 1985 -380 0 0 0.2 0.2 {}
T {puts the VBE across RC} 2150 -225 0 0 0.2 0.2 {}
T {VBE over RC is 20 uA} 1920 60 0 0 0.2 0.2 {}
T {holds vbe at one VBE} 2320 -20 0 0 0.2 0.2 {}
T {loop compensation} 2420 -60 0 0 0.2 0.2 {}
T {lifts drive from zero} 2520 -140 0 0 0.2 0.2 {}
N 1960 -400 1960 -270 {lab=vdd}
N 1960 -270 1960 -240 {lab=vdd}
N 1960 -210 1960 -190 {lab=gate_ctat}
N 1960 -190 1960 -130 {lab=gate_ctat}
N 1960 -190 2100 -190 {lab=gate_ctat}
N 1960 -100 1960 -70 {lab=gnd}
N 1960 -70 1960 400 {lab=gnd}
N 2100 -400 2100 -330 {lab=vdd}
N 2100 -330 2100 -300 {lab=vdd}
N 2300 -400 2300 -330 {lab=vdd}
N 2300 -330 2300 -300 {lab=vdd}
N 2140 -300 2180 -300 {lab=gate_ctat}
N 2180 -300 2260 -300 {lab=gate_ctat}
N 2100 -270 2100 -240 {lab=gate_ctat}
N 2100 -240 2180 -240 {lab=gate_ctat}
N 2180 -240 2180 -300 {lab=gate_ctat}
N 2100 -240 2100 -190 {lab=gate_ctat}
N 2100 -130 2100 -60 {lab=vbe}
N 2100 -60 2100 -30 {lab=vbe}
N 2100 -60 2260 -60 {lab=vbe}
N 2100 30 2100 400 {lab=gnd}
N 2300 -270 2300 -160 {lab=drive}
N 2300 -160 2300 -90 {lab=drive}
N 2140 -160 2300 -160 {lab=drive}
N 2300 -160 2400 -160 {lab=drive}
N 2400 -160 2400 -130 {lab=drive}
N 2400 -160 2500 -160 {lab=drive}
N 2500 -190 2500 -160 {lab=drive}
N 2300 -30 2300 400 {lab=gnd}
N 2400 -70 2400 400 {lab=gnd}
N 2500 -400 2500 -250 {lab=vdd}
N 2500 -250 2500 -220 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -240 0 0 {name=MOFF_C w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -240 0 0 {name=l20 sig_type=std_logic lab=en_high}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -100 0 0 {name=MKG_C w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -100 0 0 {name=l21 sig_type=std_logic lab=kick_high}
C {lab_wire.sym} 2040 -190 0 0 {name=l22 sig_type=std_logic lab=gate_ctat}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -300 0 1 {name=MP3 w=24u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -300 0 0 {name=MP4 w=24u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -160 0 1 {name=MFC w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -160 0 0 {name=l23 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RC w=0.5u l=73.68u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 2180 -60 0 0 {name=l24 sig_type=std_logic lab=vbe}
C {sg13g2_pr/npn13G2.sym} 2280 -60 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2300 -60 2 0 {name=l25 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 2350 -160 0 0 {name=l26 sig_type=std_logic lab=drive}
C {sg13g2_pr/cap_cmim.sym} 2400 -100 0 0 {name=CC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -220 0 0 {name=MKICK_C w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -220 0 0 {name=l27 sig_type=std_logic lab=kick}
T {four units, headroom drop} 2735 -380 0 0 0.2 0.2 {}
T {tail headroom, 2.75 kOhm} 2660 120 0 0 0.2 0.2 {}
T {one unit keeps the diode on} 3135 -380 0 0 0.2 0.2 {}
T {VBE of the core} 3240 -10 0 0 0.2 0.2 {}
T {charges the base bypass,
50 uA would take 70 ns} 3380 -120 0 0 0.2 0.2 {}
N 2720 -400 2720 -330 {lab=vdd}
N 2720 -330 2720 -300 {lab=vdd}
N 2920 -400 2920 -330 {lab=vdd}
N 2920 -330 2920 -300 {lab=vdd}
N 2720 -270 2720 -240 {lab=headroom}
N 2920 -270 2920 -240 {lab=headroom}
N 2720 -240 2820 -240 {lab=headroom}
N 2820 -240 2920 -240 {lab=headroom}
N 2820 -240 2820 20 {lab=headroom}
N 2820 20 2820 50 {lab=headroom}
N 2820 110 2820 400 {lab=gnd}
N 3120 -400 3120 -330 {lab=vdd}
N 3120 -330 3120 -300 {lab=vdd}
N 3320 -400 3320 -330 {lab=vdd}
N 3320 -330 3320 -300 {lab=vdd}
N 3120 -270 3120 -240 {lab=vbase}
N 3320 -270 3320 -240 {lab=vbase}
N 3120 -240 3220 -240 {lab=vbase}
N 3220 -240 3320 -240 {lab=vbase}
N 3220 -240 3220 -160 {lab=vbase}
N 3220 -160 3220 -120 {lab=vbase}
N 3220 -120 3220 -90 {lab=vbase}
N 3180 -60 3180 -120 {lab=vbase}
N 3180 -120 3220 -120 {lab=vbase}
N 3220 -30 3220 20 {lab=headroom}
N 2820 20 3220 20 {lab=headroom}
N 3220 -160 3460 -160 {lab=vbase}
N 3460 -190 3460 -160 {lab=vbase}
N 3460 -160 3560 -160 {lab=vbase}
N 3460 -400 3460 -250 {lab=vdd}
N 3460 -250 3460 -220 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=MP_headroom_P w=24u l=1u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -300 0 0 {name=l28 sig_type=std_logic lab=gate_ptat}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -300 0 0 {name=MP_headroom_C w=24u l=1u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 -300 0 0 {name=l29 sig_type=std_logic lab=gate_ctat}
C {sg13g2_pr/rppd.sym} 2820 80 0 0 {name=R_headroom w=1u l=10.37u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 3000 20 0 0 {name=l30 sig_type=std_logic lab=headroom}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -300 0 0 {name=MP_base_P w=24u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -300 0 0 {name=l31 sig_type=std_logic lab=gate_ptat}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=MP_base_C w=24u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -300 0 0 {name=l32 sig_type=std_logic lab=gate_ctat}
C {sg13g2_pr/npn13G2.sym} 3200 -60 0 0 {name=Q_base model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 -60 2 0 {name=l33 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 -220 0 0 {name=MKICK_B w=10u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -220 0 0 {name=l34 sig_type=std_logic lab=kick}
T {two units, 100 uA} 3730 -380 0 0 0.2 0.2 {}
T {three units, line and bases} 4210 -380 0 0 0.2 0.2 {}
T {unit line device} 3840 0 0 0 0.2 0.2 {}
T {2 kOhm line degeneration} 3640 120 0 0 0.2 0.2 {}
T {line loop dominant pole} 3970 -40 0 0 0.2 0.2 {}
T {sinks what the bases leave} 4220 10 0 0 0.2 0.2 {}
T {line bypass} 4510 -40 0 0 0.2 0.2 {}
T {line routing to its cells} 4630 -40 0 0 0.2 0.2 {}
N 3720 -400 3720 -330 {lab=vdd}
N 3720 -330 3720 -300 {lab=vdd}
N 3920 -400 3920 -330 {lab=vdd}
N 3920 -330 3920 -300 {lab=vdd}
N 3720 -270 3720 -240 {lab=collector_osc}
N 3920 -270 3920 -240 {lab=collector_osc}
N 3720 -240 3820 -240 {lab=collector_osc}
N 3820 -240 3920 -240 {lab=collector_osc}
N 3820 -240 3820 -160 {lab=collector_osc}
N 3820 -160 3820 -70 {lab=collector_osc}
N 3820 -160 3960 -160 {lab=collector_osc}
N 3960 -160 3960 -130 {lab=collector_osc}
N 3960 -160 4160 -160 {lab=collector_osc}
N 4160 -160 4160 -60 {lab=collector_osc}
N 3960 -70 3960 400 {lab=gnd}
N 3820 -10 3820 30 {lab=emitter_osc}
N 3820 90 3820 400 {lab=gnd}
N 4200 -400 4200 -330 {lab=vdd}
N 4200 -330 4200 -300 {lab=vdd}
N 4400 -400 4400 -330 {lab=vdd}
N 4400 -330 4400 -300 {lab=vdd}
N 4200 -270 4200 -240 {lab=ib_osc}
N 4400 -270 4400 -240 {lab=ib_osc}
N 4200 -240 4400 -240 {lab=ib_osc}
N 4200 -240 4200 -90 {lab=ib_osc}
N 4200 -90 4200 -60 {lab=ib_osc}
N 4200 -30 4200 400 {lab=gnd}
N 4400 -240 4500 -240 {lab=ib_osc}
N 4500 -240 4620 -240 {lab=ib_osc}
N 4620 -240 4700 -240 {lab=ib_osc}
N 4500 -240 4500 -130 {lab=ib_osc}
N 4500 -70 4500 400 {lab=gnd}
N 4620 -240 4620 -130 {lab=ib_osc}
N 4620 -70 4620 400 {lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -300 0 0 {name=MP_osc_P w=24u l=1u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -300 0 0 {name=l35 sig_type=std_logic lab=gate_ptat}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -300 0 0 {name=MP_osc_C w=24u l=1u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 -300 0 0 {name=l36 sig_type=std_logic lab=gate_ctat}
C {sg13g2_pr/npn13G2.sym} 3800 -40 0 0 {name=Q_osc model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3780 -40 0 0 {name=l37 sig_type=std_logic lab=ib_osc}
C {lab_pin.sym} 3820 -40 2 0 {name=l38 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 3820 60 0 0 {name=RE_osc w=1u l=7.47u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 3820 10 0 0 {name=l39 sig_type=std_logic lab=emitter_osc}
C {lab_wire.sym} 3900 -160 0 0 {name=l40 sig_type=std_logic lab=collector_osc}
C {sg13g2_pr/cap_cmim.sym} 3960 -100 0 0 {name=CD_osc model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 -60 0 0 {name=MF_osc w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 -300 0 0 {name=MU_osc_P w=24u l=1u ng=4 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4160 -300 0 0 {name=l41 sig_type=std_logic lab=gate_ptat}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 -300 0 0 {name=MU_osc_C w=24u l=1u ng=4 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4360 -300 0 0 {name=l42 sig_type=std_logic lab=gate_ctat}
C {sg13g2_pr/cap_cmim.sym} 4500 -100 0 0 {name=CL_osc model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {capa.sym} 4620 -100 0 0 {name=Cw_osc value=10f m=1}
T {two units, 100 uA} 4930 -380 0 0 0.2 0.2 {}
T {three units, line and bases} 5410 -380 0 0 0.2 0.2 {}
T {unit line device} 5040 0 0 0 0.2 0.2 {}
T {2 kOhm line degeneration} 4840 120 0 0 0.2 0.2 {}
T {line loop dominant pole} 5170 -40 0 0 0.2 0.2 {}
T {sinks what the bases leave} 5420 10 0 0 0.2 0.2 {}
T {line bypass} 5710 -40 0 0 0.2 0.2 {}
T {line routing to its cells} 5830 -40 0 0 0.2 0.2 {}
N 4920 -400 4920 -330 {lab=vdd}
N 4920 -330 4920 -300 {lab=vdd}
N 5120 -400 5120 -330 {lab=vdd}
N 5120 -330 5120 -300 {lab=vdd}
N 4920 -270 4920 -240 {lab=collector_cml}
N 5120 -270 5120 -240 {lab=collector_cml}
N 4920 -240 5020 -240 {lab=collector_cml}
N 5020 -240 5120 -240 {lab=collector_cml}
N 5020 -240 5020 -160 {lab=collector_cml}
N 5020 -160 5020 -70 {lab=collector_cml}
N 5020 -160 5160 -160 {lab=collector_cml}
N 5160 -160 5160 -130 {lab=collector_cml}
N 5160 -160 5360 -160 {lab=collector_cml}
N 5360 -160 5360 -60 {lab=collector_cml}
N 5160 -70 5160 400 {lab=gnd}
N 5020 -10 5020 30 {lab=emitter_cml}
N 5020 90 5020 400 {lab=gnd}
N 5400 -400 5400 -330 {lab=vdd}
N 5400 -330 5400 -300 {lab=vdd}
N 5600 -400 5600 -330 {lab=vdd}
N 5600 -330 5600 -300 {lab=vdd}
N 5400 -270 5400 -240 {lab=ib_cml}
N 5600 -270 5600 -240 {lab=ib_cml}
N 5400 -240 5600 -240 {lab=ib_cml}
N 5400 -240 5400 -90 {lab=ib_cml}
N 5400 -90 5400 -60 {lab=ib_cml}
N 5400 -30 5400 400 {lab=gnd}
N 5600 -240 5700 -240 {lab=ib_cml}
N 5700 -240 5820 -240 {lab=ib_cml}
N 5820 -240 5900 -240 {lab=ib_cml}
N 5700 -240 5700 -130 {lab=ib_cml}
N 5700 -70 5700 400 {lab=gnd}
N 5820 -240 5820 -130 {lab=ib_cml}
N 5820 -70 5820 400 {lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -300 0 0 {name=MP_cml_P w=24u l=1u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 -300 0 0 {name=l43 sig_type=std_logic lab=gate_ptat}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -300 0 0 {name=MP_cml_C w=24u l=1u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5080 -300 0 0 {name=l44 sig_type=std_logic lab=gate_ctat}
C {sg13g2_pr/npn13G2.sym} 5000 -40 0 0 {name=Q_cml model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4980 -40 0 0 {name=l45 sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 5020 -40 2 0 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 5020 60 0 0 {name=RE_cml w=1u l=7.47u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 5020 10 0 0 {name=l47 sig_type=std_logic lab=emitter_cml}
C {lab_wire.sym} 5100 -160 0 0 {name=l48 sig_type=std_logic lab=collector_cml}
C {sg13g2_pr/cap_cmim.sym} 5160 -100 0 0 {name=CD_cml model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5380 -60 0 0 {name=MF_cml w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5380 -300 0 0 {name=MU_cml_P w=24u l=1u ng=4 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5360 -300 0 0 {name=l49 sig_type=std_logic lab=gate_ptat}
C {sg13g2_pr/sg13_lv_pmos.sym} 5580 -300 0 0 {name=MU_cml_C w=24u l=1u ng=4 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5560 -300 0 0 {name=l50 sig_type=std_logic lab=gate_ctat}
C {sg13g2_pr/cap_cmim.sym} 5700 -100 0 0 {name=CL_cml model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {capa.sym} 5820 -100 0 0 {name=Cw_cml value=10f m=1}
T {two units, 100 uA} 6130 -380 0 0 0.2 0.2 {}
T {three units, line and bases} 6610 -380 0 0 0.2 0.2 {}
T {unit line device} 6240 0 0 0 0.2 0.2 {}
T {2 kOhm line degeneration} 6040 120 0 0 0.2 0.2 {}
T {line loop dominant pole} 6370 -40 0 0 0.2 0.2 {}
T {sinks what the bases leave} 6620 10 0 0 0.2 0.2 {}
T {line bypass} 6910 -40 0 0 0.2 0.2 {}
T {line routing to its cells} 7030 -40 0 0 0.2 0.2 {}
N 6120 -400 6120 -330 {lab=vdd}
N 6120 -330 6120 -300 {lab=vdd}
N 6320 -400 6320 -330 {lab=vdd}
N 6320 -330 6320 -300 {lab=vdd}
N 6120 -270 6120 -240 {lab=collector_inj}
N 6320 -270 6320 -240 {lab=collector_inj}
N 6120 -240 6220 -240 {lab=collector_inj}
N 6220 -240 6320 -240 {lab=collector_inj}
N 6220 -240 6220 -160 {lab=collector_inj}
N 6220 -160 6220 -70 {lab=collector_inj}
N 6220 -160 6360 -160 {lab=collector_inj}
N 6360 -160 6360 -130 {lab=collector_inj}
N 6360 -160 6560 -160 {lab=collector_inj}
N 6560 -160 6560 -60 {lab=collector_inj}
N 6360 -70 6360 400 {lab=gnd}
N 6220 -10 6220 30 {lab=emitter_inj}
N 6220 90 6220 400 {lab=gnd}
N 6600 -400 6600 -330 {lab=vdd}
N 6600 -330 6600 -300 {lab=vdd}
N 6800 -400 6800 -330 {lab=vdd}
N 6800 -330 6800 -300 {lab=vdd}
N 6600 -270 6600 -240 {lab=ib_inj}
N 6800 -270 6800 -240 {lab=ib_inj}
N 6600 -240 6800 -240 {lab=ib_inj}
N 6600 -240 6600 -90 {lab=ib_inj}
N 6600 -90 6600 -60 {lab=ib_inj}
N 6600 -30 6600 400 {lab=gnd}
N 6800 -240 6900 -240 {lab=ib_inj}
N 6900 -240 7020 -240 {lab=ib_inj}
N 7020 -240 7100 -240 {lab=ib_inj}
N 6900 -240 6900 -130 {lab=ib_inj}
N 6900 -70 6900 400 {lab=gnd}
N 7020 -240 7020 -130 {lab=ib_inj}
N 7020 -70 7020 400 {lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 -300 0 0 {name=MP_inj_P w=24u l=1u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6080 -300 0 0 {name=l51 sig_type=std_logic lab=gate_ptat}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -300 0 0 {name=MP_inj_C w=24u l=1u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6280 -300 0 0 {name=l52 sig_type=std_logic lab=gate_ctat}
C {sg13g2_pr/npn13G2.sym} 6200 -40 0 0 {name=Q_inj model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6180 -40 0 0 {name=l53 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 6220 -40 2 0 {name=l54 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 6220 60 0 0 {name=RE_inj w=1u l=7.47u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 6220 10 0 0 {name=l55 sig_type=std_logic lab=emitter_inj}
C {lab_wire.sym} 6300 -160 0 0 {name=l56 sig_type=std_logic lab=collector_inj}
C {sg13g2_pr/cap_cmim.sym} 6360 -100 0 0 {name=CD_inj model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6580 -60 0 0 {name=MF_inj w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6580 -300 0 0 {name=MU_inj_P w=24u l=1u ng=4 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6560 -300 0 0 {name=l57 sig_type=std_logic lab=gate_ptat}
C {sg13g2_pr/sg13_lv_pmos.sym} 6780 -300 0 0 {name=MU_inj_C w=24u l=1u ng=4 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6760 -300 0 0 {name=l58 sig_type=std_logic lab=gate_ctat}
C {sg13g2_pr/cap_cmim.sym} 6900 -100 0 0 {name=CL_inj model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {capa.sym} 7020 -100 0 0 {name=Cw_inj value=10f m=1}
