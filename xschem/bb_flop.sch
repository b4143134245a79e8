v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {d input stage, delays d
to the pair's sampling instant} -540 -180 0 0 0.2 0.2 {}
T {true side of d} -300 -140 0 0 0.2 0.2 {}
T {pass gate, always on,
its delay matches the inverter} -120 310 0 0 0.2 0.2 {}
T {precharge} 120 -320 0 0 0.2 0.2 {}
T {precharge,
clears memory} 0 -180 0 0 0.2 0.2 {}
T {cross-coupled latch} 400 -340 0 0 0.2 0.2 {}
T {large pair for offset} 640 40 0 0 0.2 0.2 {}
T {fast evaluate on clk rise} 490 150 0 0 0.2 0.2 {}
T {SR latch} 1280 -340 0 0 0.2 0.2 {}
T {buffers: the SR latch's gate load
follows its state, which left
2 ps of hysteresis on out_n / out_p} 760 30 0 0 0.2 0.2 {}
T {route to retiming flop} 1720 130 0 0 0.2 0.2 {}
N -400 -400 1800 -400 {lab=vdd_logic}
N -400 360 1800 360 {lab=gnd}
N -520 -20 -440 -20 {lab=d}
N -440 -80 -440 -20 {lab=d}
N -440 -20 -440 40 {lab=d}
N -400 -400 -400 -110 {lab=vdd_logic}
N -400 -110 -400 -80 {lab=vdd_logic}
N -400 -50 -400 -20 {lab=d_b}
N -400 -20 -400 10 {lab=d_b}
N -400 40 -400 70 {lab=gnd}
N -400 70 -400 360 {lab=gnd}
N -400 -20 -300 -20 {lab=d_b}
N -300 -20 -240 -20 {lab=d_b}
N -240 -80 -240 -20 {lab=d_b}
N -240 -20 -240 40 {lab=d_b}
N -200 -400 -200 -110 {lab=vdd_logic}
N -200 -110 -200 -80 {lab=vdd_logic}
N -200 -50 -200 -20 {lab=d_t}
N -200 -20 -200 10 {lab=d_t}
N -200 40 -200 70 {lab=gnd}
N -200 70 -200 100 {lab=gnd}
N -200 -20 300 -20 {lab=d_t}
N -300 -20 -300 180 {lab=d_b}
N -300 180 -80 180 {lab=d_b}
N -80 180 220 180 {lab=d_b}
N -80 180 -80 200 {lab=d_b}
N 220 180 220 200 {lab=d_b}
N -80 260 -80 290 {lab=d_c}
N 220 260 220 290 {lab=d_c}
N -80 290 220 290 {lab=d_c}
N 220 290 700 290 {lab=d_c}
N 700 290 700 -20 {lab=d_c}
N 700 -20 640 -20 {lab=d_c}
N 180 -400 180 -260 {lab=vdd_logic}
N 180 -260 180 -230 {lab=vdd_logic}
N 180 -200 340 -200 {lab=out_n}
N 100 -400 100 -140 {lab=vdd_logic}
N 100 -140 100 -110 {lab=vdd_logic}
N 100 -80 340 -80 {lab=x1}
N 340 -400 340 -290 {lab=vdd_logic}
N 340 -290 340 -260 {lab=vdd_logic}
N 340 -230 340 -220 {lab=out_n}
N 340 -220 340 -200 {lab=out_n}
N 340 -200 340 -170 {lab=out_n}
N 340 -110 340 -80 {lab=x1}
N 340 -80 340 -50 {lab=x1}
N 600 -400 600 -290 {lab=vdd_logic}
N 600 -290 600 -260 {lab=vdd_logic}
N 600 -230 600 -200 {lab=out_p}
N 600 -200 600 -180 {lab=out_p}
N 600 -180 600 -170 {lab=out_p}
N 600 -110 600 -80 {lab=x2}
N 600 -80 600 -50 {lab=x2}
N 380 -260 380 -180 {lab=out_p}
N 380 -180 380 -140 {lab=out_p}
N 560 -260 560 -220 {lab=out_n}
N 560 -220 560 -140 {lab=out_n}
N 340 -220 560 -220 {lab=out_n}
N 380 -180 600 -180 {lab=out_p}
N 600 -200 760 -200 {lab=out_p}
N 760 -400 760 -260 {lab=vdd_logic}
N 760 -260 760 -230 {lab=vdd_logic}
N 600 -80 840 -80 {lab=x2}
N 840 -400 840 -140 {lab=vdd_logic}
N 840 -140 840 -110 {lab=vdd_logic}
N 340 10 340 40 {lab=tail}
N 600 10 600 40 {lab=tail}
N 340 40 470 40 {lab=tail}
N 470 40 600 40 {lab=tail}
N 470 40 470 70 {lab=tail}
N 300 100 430 100 {lab=clk}
N 470 100 470 130 {lab=gnd}
N 470 130 470 360 {lab=gnd}
N 1040 -400 1040 -290 {lab=vdd_logic}
N 1040 -290 1040 -260 {lab=vdd_logic}
N 1200 -400 1200 -290 {lab=vdd_logic}
N 1200 -290 1200 -260 {lab=vdd_logic}
N 960 -160 1000 -160 {lab=sn}
N 1000 -260 1000 -160 {lab=sn}
N 1000 -160 1000 -140 {lab=sn}
N 1000 -140 1020 -140 {lab=sn}
N 1040 -230 1040 -200 {lab=q}
N 1200 -230 1200 -200 {lab=q}
N 1040 -200 1060 -200 {lab=q}
N 1060 -200 1200 -200 {lab=q}
N 1060 -200 1060 -170 {lab=q}
N 1200 -200 1200 -180 {lab=q}
N 1200 -180 1400 -180 {lab=q}
N 1060 -110 1060 -70 {lab=s_mid}
N 1060 -40 1060 -10 {lab=gnd}
N 1060 -10 1060 360 {lab=gnd}
N 1240 -260 1240 -120 {lab=q_n}
N 1240 -120 1240 -40 {lab=q_n}
N 1240 -40 1100 -40 {lab=q_n}
N 1440 -400 1440 -290 {lab=vdd_logic}
N 1440 -290 1440 -260 {lab=vdd_logic}
N 1600 -400 1600 -290 {lab=vdd_logic}
N 1600 -290 1600 -260 {lab=vdd_logic}
N 1440 -230 1440 -200 {lab=q_n}
N 1600 -230 1600 -200 {lab=q_n}
N 1440 -200 1580 -200 {lab=q_n}
N 1580 -200 1600 -200 {lab=q_n}
N 1580 -200 1580 -170 {lab=q_n}
N 1440 -200 1440 -120 {lab=q_n}
N 1240 -120 1440 -120 {lab=q_n}
N 1580 -110 1580 -70 {lab=r_mid}
N 1580 -40 1580 -10 {lab=gnd}
N 1580 -10 1580 360 {lab=gnd}
N 1400 -260 1400 -180 {lab=q}
N 1400 -180 1400 -40 {lab=q}
N 1400 -40 1540 -40 {lab=q}
N 1400 -40 1400 60 {lab=q}
N 1400 60 1700 60 {lab=q}
N 1700 60 1800 60 {lab=q}
N 1700 120 1700 360 {lab=gnd}
N 1640 -260 1640 -160 {lab=sp}
N 1640 -160 1640 -140 {lab=sp}
N 1620 -140 1640 -140 {lab=sp}
N 1640 -160 1680 -160 {lab=sp}
N 840 100 840 130 {lab=vdd_logic}
N 840 160 840 190 {lab=bn}
N 840 190 840 220 {lab=bn}
N 840 250 840 280 {lab=gnd}
N 800 130 800 190 {lab=out_n}
N 800 190 800 250 {lab=out_n}
N 960 100 960 130 {lab=vdd_logic}
N 960 160 960 190 {lab=sn}
N 960 190 960 220 {lab=sn}
N 960 250 960 280 {lab=gnd}
N 920 130 920 190 {lab=bn}
N 920 190 920 250 {lab=bn}
N 840 190 920 190 {lab=bn}
N 960 190 1000 190 {lab=sn}
N 1160 100 1160 130 {lab=vdd_logic}
N 1160 160 1160 190 {lab=bp}
N 1160 190 1160 220 {lab=bp}
N 1160 250 1160 280 {lab=gnd}
N 1120 130 1120 190 {lab=out_p}
N 1120 190 1120 250 {lab=out_p}
N 1280 100 1280 130 {lab=vdd_logic}
N 1280 160 1280 190 {lab=sp}
N 1280 190 1280 220 {lab=sp}
N 1280 250 1280 280 {lab=gnd}
N 1240 130 1240 190 {lab=bp}
N 1240 190 1240 250 {lab=bp}
N 1160 190 1240 190 {lab=bp}
N 1280 190 1320 190 {lab=sp}
C {ipin.sym} -520 -20 0 0 {name=p1 lab=d}
C {ipin.sym} 300 100 0 0 {name=p2 lab=clk}
C {opin.sym} 1800 60 0 0 {name=p3 lab=q}
C {iopin.sym} 1800 -400 0 0 {name=p4 lab=vdd_logic}
C {iopin.sym} 1800 360 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -80 0 0 {name=MPDB l=0.13u w=7.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 40 0 0 {name=MNDB l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -340 -20 0 0 {name=l1 sig_type=std_logic lab=d_b}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -80 0 0 {name=MPSPL l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 40 0 0 {name=MNSPL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 100 0 0 {name=l2 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 0 -20 0 0 {name=l3 sig_type=std_logic lab=d_t}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 230 0 1 {name=MTGN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 230 2 0 {name=l4 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} -80 230 0 0 {name=l5 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 230 2 1 {name=MTGP l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 230 0 0 {name=l6 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 220 230 2 0 {name=l7 sig_type=std_logic lab=vdd_logic}
C {lab_wire.sym} 400 290 0 0 {name=l8 sig_type=std_logic lab=d_c}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -230 0 0 {name=MRO1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -230 0 0 {name=l9 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -110 0 0 {name=MRX1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -110 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_wire.sym} 260 -200 0 0 {name=l11 sig_type=std_logic lab=out_n}
C {lab_wire.sym} 220 -80 0 0 {name=l12 sig_type=std_logic lab=x1}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -260 0 1 {name=MLP1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -140 0 1 {name=MLN1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -140 0 0 {name=l13 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -20 0 0 {name=MIN1 l=0.13u w=8.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -20 2 0 {name=l14 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -260 0 0 {name=MLP2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -140 0 0 {name=MLN2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -140 2 0 {name=l15 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -20 0 1 {name=MIN2 l=0.13u w=8.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -20 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 680 -200 0 0 {name=l17 sig_type=std_logic lab=out_p}
C {lab_wire.sym} 720 -80 0 0 {name=l18 sig_type=std_logic lab=x2}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -230 0 1 {name=MRO2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -230 2 0 {name=l19 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -110 0 1 {name=MRX2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -110 2 0 {name=l20 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=MTAIL l=0.13u w=12.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 410 40 0 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 960 -160 0 0 {name=l22 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -260 0 0 {name=MPAS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -260 0 1 {name=MPBS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -140 0 0 {name=MNAS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -140 2 0 {name=l23 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -40 0 1 {name=MNBS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1060 -90 0 0 {name=l24 sig_type=std_logic lab=s_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -260 0 0 {name=MPBR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -260 0 1 {name=MPAR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -140 0 1 {name=MNAR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -140 0 0 {name=l25 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -40 0 0 {name=MNBR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1580 -90 0 0 {name=l26 sig_type=std_logic lab=r_mid}
C {lab_wire.sym} 1340 -120 0 0 {name=l27 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1680 -160 2 0 {name=l28 sig_type=std_logic lab=sp}
C {capa.sym} 1700 90 0 0 {name=Cw1 m=1 value=2f}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 130 0 0 {name=MPBN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 250 0 0 {name=MNBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 100 2 0 {name=l29 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 840 280 2 0 {name=l30 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 130 0 0 {name=MPBN2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 250 0 0 {name=MNBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 100 2 0 {name=l31 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 960 280 2 0 {name=l32 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 800 190 0 0 {name=l33 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1000 190 2 0 {name=l34 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 130 0 0 {name=MPBP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 250 0 0 {name=MNBP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 100 2 0 {name=l35 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1160 280 2 0 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 130 0 0 {name=MPBP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 250 0 0 {name=MNBP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 100 2 0 {name=l37 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1280 280 2 0 {name=l38 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1120 190 0 0 {name=l39 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1320 190 2 0 {name=l40 sig_type=std_logic lab=sp}
C {lab_wire.sym} 880 190 0 0 {name=l41 sig_type=std_logic lab=bn}
C {lab_wire.sym} 1200 190 0 0 {name=l42 sig_type=std_logic lab=bp}
