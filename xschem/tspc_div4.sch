v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Johnson divide by four. Two clocked-inverter flops in a ring, div_q fed back through the reset NOR, so div_i and div_q come out a quarter period apart.} -100 -320 0 0 0.25 0.25 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=clk}
C {ipin.sym} 240 0 0 0 {name=p2 lab=rst}
C {opin.sym} 1700 -260 0 0 {name=p3 lab=div_i}
C {opin.sym} 1680 0 0 0 {name=p4 lab=div_q}
C {iopin.sym} -60 -190 0 1 {name=p5 lab=vdd_logic}
C {iopin.sym} -60 190 0 1 {name=p6 lab=gnd}
N -60 -190 1650 -190 {lab=vdd_logic}
N -60 190 1650 190 {lab=gnd}

T {local clock complement} -40 210 0 0 0.15 0.15 {}
T {MNCK half of MPCK} -40 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MPCK l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MNCK l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -100 0 -40 0 {lab=clk}
N -20 -40 -40 -40 {lab=clk}
N -40 -40 -40 40 {lab=clk}
N -40 40 -20 40 {lab=clk}
N 20 -70 20 -190 {lab=vdd_logic}
N 20 -10 20 10 {lab=clkb}
N 20 70 20 190 {lab=gnd}
N 20 -40 50 -40 {lab=vdd_logic}
N 50 -40 50 -190 {lab=vdd_logic}
N 20 40 50 40 {lab=gnd}
N 50 40 50 190 {lab=gnd}
N 20 0 80 0 {lab=clkb}
C {lab_pin.sym} 80 0 2 0 {name=l1 sig_type=std_logic lab=clkb}

T {reset NOR, minimum size} 300 210 0 0 0.15 0.15 {}
T {d1 = NOR(rst, div_q)} 300 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=MPR1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -40 0 0 {name=MPR2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 120 0 0 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 240 0 300 0 {lab=rst}
N 380 -120 300 -120 {lab=rst}
N 300 -120 300 120 {lab=rst}
N 300 120 380 120 {lab=rst}
N 380 -40 360 -40 {lab=div_q}
C {lab_pin.sym} 360 -40 0 0 {name=l2 sig_type=std_logic lab=div_q}
N 540 120 520 120 {lab=div_q}
C {lab_pin.sym} 520 120 0 0 {name=l3 sig_type=std_logic lab=div_q}
N 420 -150 420 -190 {lab=vdd_logic}
N 420 -90 420 -70 {lab=r1}
C {lab_wire.sym} 420 -80 0 0 {name=l4 sig_type=std_logic lab=r1}
N 420 -10 420 90 {lab=d1}
N 420 60 580 60 {lab=d1}
N 580 60 580 90 {lab=d1}
N 420 150 420 190 {lab=gnd}
N 580 150 580 190 {lab=gnd}
N 420 -120 450 -120 {lab=vdd_logic}
N 420 -40 450 -40 {lab=vdd_logic}
N 450 -40 450 -190 {lab=vdd_logic}
N 420 120 450 120 {lab=gnd}
N 450 120 450 190 {lab=gnd}
N 580 120 610 120 {lab=gnd}
N 610 120 610 190 {lab=gnd}
N 420 0 660 0 {lab=d1}
C {lab_wire.sym} 540 0 0 0 {name=l5 sig_type=std_logic lab=d1}

T {master, open while clk low} 660 210 0 0 0.15 0.15 {}
T {2u/1u, sized for the slave's gates} 660 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -120 0 0 {name=MP11 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -40 0 0 {name=MP12 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 40 0 0 {name=MN12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 120 0 0 {name=MN11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -120 660 -120 {lab=d1}
N 660 -120 660 120 {lab=d1}
N 660 120 740 120 {lab=d1}
N 740 -40 720 -40 {lab=clk}
C {lab_pin.sym} 720 -40 0 0 {name=l6 sig_type=std_logic lab=clk}
N 740 40 720 40 {lab=clkb}
C {lab_pin.sym} 720 40 0 0 {name=l7 sig_type=std_logic lab=clkb}
N 780 -150 780 -190 {lab=vdd_logic}
N 780 -90 780 -70 {lab=u1}
C {lab_wire.sym} 780 -80 0 0 {name=l8 sig_type=std_logic lab=u1}
N 780 -10 780 10 {lab=m1}
N 780 70 780 90 {lab=v1}
C {lab_wire.sym} 780 80 0 0 {name=l9 sig_type=std_logic lab=v1}
N 780 150 780 190 {lab=gnd}
N 780 -120 810 -120 {lab=vdd_logic}
N 780 -40 810 -40 {lab=vdd_logic}
N 810 -40 810 -190 {lab=vdd_logic}
N 780 40 810 40 {lab=gnd}
N 780 120 810 120 {lab=gnd}
N 810 40 810 190 {lab=gnd}
N 780 0 920 0 {lab=m1}
C {lab_wire.sym} 860 0 0 0 {name=l10 sig_type=std_logic lab=m1}

T {slave, open while clk high} 920 210 0 0 0.15 0.15 {}
T {twice the master, drives the} 920 230 0 0 0.15 0.15 {}
T {next stage and the route} 920 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -120 0 0 {name=MP13 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -40 0 0 {name=MP14 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 40 0 0 {name=MN14 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 120 0 0 {name=MN13 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 -120 920 -120 {lab=m1}
N 920 -120 920 120 {lab=m1}
N 920 120 1000 120 {lab=m1}
N 1000 -40 980 -40 {lab=clkb}
C {lab_pin.sym} 980 -40 0 0 {name=l11 sig_type=std_logic lab=clkb}
N 1000 40 980 40 {lab=clk}
C {lab_pin.sym} 980 40 0 0 {name=l12 sig_type=std_logic lab=clk}
N 1040 -150 1040 -190 {lab=vdd_logic}
N 1040 -90 1040 -70 {lab=w1}
C {lab_wire.sym} 1040 -80 0 0 {name=l13 sig_type=std_logic lab=w1}
N 1040 -10 1040 10 {lab=div_i}
N 1040 70 1040 90 {lab=x1}
C {lab_wire.sym} 1040 80 0 0 {name=l14 sig_type=std_logic lab=x1}
N 1040 150 1040 190 {lab=gnd}
N 1040 -120 1070 -120 {lab=vdd_logic}
N 1040 -40 1070 -40 {lab=vdd_logic}
N 1070 -40 1070 -190 {lab=vdd_logic}
N 1040 40 1070 40 {lab=gnd}
N 1040 120 1070 120 {lab=gnd}
N 1070 40 1070 190 {lab=gnd}
N 1040 0 1180 0 {lab=div_i}
C {lab_wire.sym} 1140 0 0 0 {name=l15 sig_type=std_logic lab=div_i}

T {Cw1: route to the sampling flop} 920 270 0 0 0.15 0.15 {}
C {capa.sym} 1110 60 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="wire load"}
N 1110 0 1110 30 {lab=div_i}
N 1110 90 1110 190 {lab=gnd}

T {master, open while clk low} 1180 210 0 0 0.15 0.15 {}
T {same as the first stage} 1180 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -120 0 0 {name=MP21 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -40 0 0 {name=MP22 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 40 0 0 {name=MN22 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 120 0 0 {name=MN21 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1260 -120 1180 -120 {lab=div_i}
N 1180 -120 1180 120 {lab=div_i}
N 1180 120 1260 120 {lab=div_i}
N 1260 -40 1240 -40 {lab=clk}
C {lab_pin.sym} 1240 -40 0 0 {name=l16 sig_type=std_logic lab=clk}
N 1260 40 1240 40 {lab=clkb}
C {lab_pin.sym} 1240 40 0 0 {name=l17 sig_type=std_logic lab=clkb}
N 1300 -150 1300 -190 {lab=vdd_logic}
N 1300 -90 1300 -70 {lab=u2}
C {lab_wire.sym} 1300 -80 0 0 {name=l18 sig_type=std_logic lab=u2}
N 1300 -10 1300 10 {lab=m2}
N 1300 70 1300 90 {lab=v2}
C {lab_wire.sym} 1300 80 0 0 {name=l19 sig_type=std_logic lab=v2}
N 1300 150 1300 190 {lab=gnd}
N 1300 -120 1330 -120 {lab=vdd_logic}
N 1300 -40 1330 -40 {lab=vdd_logic}
N 1330 -40 1330 -190 {lab=vdd_logic}
N 1300 40 1330 40 {lab=gnd}
N 1300 120 1330 120 {lab=gnd}
N 1330 40 1330 190 {lab=gnd}
N 1300 0 1440 0 {lab=m2}
C {lab_wire.sym} 1380 0 0 0 {name=l20 sig_type=std_logic lab=m2}

T {slave, open while clk high} 1440 210 0 0 0.15 0.15 {}
T {same as the first stage} 1440 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -120 0 0 {name=MP23 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -40 0 0 {name=MP24 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 40 0 0 {name=MN24 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 120 0 0 {name=MN23 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 -120 1440 -120 {lab=m2}
N 1440 -120 1440 120 {lab=m2}
N 1440 120 1520 120 {lab=m2}
N 1520 -40 1500 -40 {lab=clkb}
C {lab_pin.sym} 1500 -40 0 0 {name=l21 sig_type=std_logic lab=clkb}
N 1520 40 1500 40 {lab=clk}
C {lab_pin.sym} 1500 40 0 0 {name=l22 sig_type=std_logic lab=clk}
N 1560 -150 1560 -190 {lab=vdd_logic}
N 1560 -90 1560 -70 {lab=w2}
C {lab_wire.sym} 1560 -80 0 0 {name=l23 sig_type=std_logic lab=w2}
N 1560 -10 1560 10 {lab=div_q}
N 1560 70 1560 90 {lab=x2}
C {lab_wire.sym} 1560 80 0 0 {name=l24 sig_type=std_logic lab=x2}
N 1560 150 1560 190 {lab=gnd}
N 1560 -120 1590 -120 {lab=vdd_logic}
N 1560 -40 1590 -40 {lab=vdd_logic}
N 1590 -40 1590 -190 {lab=vdd_logic}
N 1560 40 1590 40 {lab=gnd}
N 1560 120 1590 120 {lab=gnd}
N 1590 40 1590 190 {lab=gnd}
N 1560 0 1680 0 {lab=div_q}

T {Cw2: route to the logic} 1440 250 0 0 0.15 0.15 {}
C {capa.sym} 1630 60 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="wire load"}
N 1630 0 1630 30 {lab=div_q}
N 1630 90 1630 190 {lab=gnd}
