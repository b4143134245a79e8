v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -700 0 0 {name=p1 lab=d}
C {ipin.sym} 40 -660 0 0 {name=p2 lab=clk}
C {opin.sym} 40 -620 0 0 {name=p3 lab=q}
C {iopin.sym} 40 -580 0 0 {name=p4 lab=vdd_logic}
C {iopin.sym} 40 -540 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -700 0 0 {name=MTAIL l=0.13u w=12.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 -700 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 -670 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 220 -700 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {fast evaluate on clk rise} 140 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -700 0 0 {name=MIN1 l=0.13u w=8.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -730 0 0 {name=l5 sig_type=std_logic lab=x1}
C {lab_pin.sym} 400 -700 0 0 {name=l6 sig_type=std_logic lab=d_t}
C {lab_pin.sym} 440 -670 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 -700 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {large pair for offset} 360 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -700 0 0 {name=MIN2 l=0.13u w=8.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -730 0 0 {name=l9 sig_type=std_logic lab=x2}
C {lab_pin.sym} 620 -700 0 0 {name=l10 sig_type=std_logic lab=d_c}
C {lab_pin.sym} 660 -670 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 -700 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {matches MIN1} 580 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -700 0 0 {name=MLN1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -730 0 0 {name=l13 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 840 -700 0 0 {name=l14 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 880 -670 0 0 {name=l15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 880 -700 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {latch} 800 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -700 0 0 {name=MLN2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -730 0 0 {name=l17 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1060 -700 0 0 {name=l18 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1100 -670 0 0 {name=l19 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1100 -700 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {latch} 1020 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -700 0 0 {name=MLP1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -670 0 0 {name=l21 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1280 -700 0 0 {name=l22 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1320 -730 0 0 {name=l23 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1320 -700 0 0 {name=l24 sig_type=std_logic lab=vdd_logic}
T {latch} 1240 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -700 0 0 {name=MLP2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -670 0 0 {name=l25 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1500 -700 0 0 {name=l26 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1540 -730 0 0 {name=l27 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1540 -700 0 0 {name=l28 sig_type=std_logic lab=vdd_logic}
T {latch} 1460 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -700 0 0 {name=MRO1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -670 0 0 {name=l29 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1720 -700 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1760 -730 0 0 {name=l31 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1760 -700 0 0 {name=l32 sig_type=std_logic lab=vdd_logic}
T {precharge} 1680 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -440 0 0 {name=MRO2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -410 0 0 {name=l33 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 180 -440 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 -470 0 0 {name=l35 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 220 -440 0 0 {name=l36 sig_type=std_logic lab=vdd_logic}
T {precharge} 140 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -440 0 0 {name=MRX1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -410 0 0 {name=l37 sig_type=std_logic lab=x1}
C {lab_pin.sym} 400 -440 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 -470 0 0 {name=l39 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 440 -440 0 0 {name=l40 sig_type=std_logic lab=vdd_logic}
T {precharge, clears memory} 360 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -440 0 0 {name=MRX2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -410 0 0 {name=l41 sig_type=std_logic lab=x2}
C {lab_pin.sym} 620 -440 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 660 -470 0 0 {name=l43 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 660 -440 0 0 {name=l44 sig_type=std_logic lab=vdd_logic}
T {precharge, clears memory} 580 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -440 0 0 {name=MPSPL l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -410 0 0 {name=l45 sig_type=std_logic lab=d_t}
C {lab_pin.sym} 840 -440 0 0 {name=l46 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 880 -470 0 0 {name=l47 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 880 -440 0 0 {name=l48 sig_type=std_logic lab=vdd_logic}
T {true side of d} 800 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -440 0 0 {name=MNSPL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -470 0 0 {name=l49 sig_type=std_logic lab=d_t}
C {lab_pin.sym} 1060 -440 0 0 {name=l50 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 1100 -410 0 0 {name=l51 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1100 -440 0 0 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -440 0 0 {name=MTGN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 0 {name=l53 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 1280 -440 0 0 {name=l54 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1320 -410 0 0 {name=l55 sig_type=std_logic lab=d_c}
C {lab_pin.sym} 1320 -440 0 0 {name=l56 sig_type=std_logic lab=gnd}
T {pass gate delay matches inverter} 1240 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -440 0 0 {name=MTGP l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -410 0 0 {name=l57 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 1500 -440 0 0 {name=l58 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1540 -470 0 0 {name=l59 sig_type=std_logic lab=d_c}
C {lab_pin.sym} 1540 -440 0 0 {name=l60 sig_type=std_logic lab=vdd_logic}
T {pass gate delay matches inverter} 1460 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -440 0 0 {name=MPAS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -410 0 0 {name=l61 sig_type=std_logic lab=q}
C {lab_pin.sym} 1720 -440 0 0 {name=l62 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1760 -470 0 0 {name=l63 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1760 -440 0 0 {name=l64 sig_type=std_logic lab=vdd_logic}
T {SR latch} 1680 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=MPBS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} 180 -180 0 0 {name=l66 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 220 -210 0 0 {name=l67 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 220 -180 0 0 {name=l68 sig_type=std_logic lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -180 0 0 {name=MNAS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -210 0 0 {name=l69 sig_type=std_logic lab=q}
C {lab_pin.sym} 400 -180 0 0 {name=l70 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 440 -150 0 0 {name=l71 sig_type=std_logic lab=s_mid}
C {lab_pin.sym} 440 -180 0 0 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -180 0 0 {name=MNBS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -210 0 0 {name=l73 sig_type=std_logic lab=s_mid}
C {lab_pin.sym} 620 -180 0 0 {name=l74 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 660 -150 0 0 {name=l75 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 660 -180 0 0 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -180 0 0 {name=MPAR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -150 0 0 {name=l77 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 840 -180 0 0 {name=l78 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 880 -210 0 0 {name=l79 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 880 -180 0 0 {name=l80 sig_type=std_logic lab=vdd_logic}
T {SR latch} 800 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -180 0 0 {name=MPBR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -150 0 0 {name=l81 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1060 -180 0 0 {name=l82 sig_type=std_logic lab=q}
C {lab_pin.sym} 1100 -210 0 0 {name=l83 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1100 -180 0 0 {name=l84 sig_type=std_logic lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -180 0 0 {name=MNAR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -210 0 0 {name=l85 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1280 -180 0 0 {name=l86 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1320 -150 0 0 {name=l87 sig_type=std_logic lab=r_mid}
C {lab_pin.sym} 1320 -180 0 0 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -180 0 0 {name=MNBR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -210 0 0 {name=l89 sig_type=std_logic lab=r_mid}
C {lab_pin.sym} 1500 -180 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 1540 -150 0 0 {name=l91 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1540 -180 0 0 {name=l92 sig_type=std_logic lab=gnd}
C {capa.sym} 1740 -180 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 1740 -210 0 0 {name=l93 sig_type=std_logic lab=q}
C {lab_pin.sym} 1740 -150 0 0 {name=l94 sig_type=std_logic lab=gnd}
T {route to retiming flop} 1680 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 80 0 0 {name=MPDB l=0.13u w=7.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 110 0 0 {name=ldb0 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 1720 80 0 0 {name=ldb1 sig_type=std_logic lab=d}
C {lab_pin.sym} 1760 50 0 0 {name=ldb2 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1760 80 0 0 {name=ldb3 sig_type=std_logic lab=vdd_logic}
T {delays d to the pair's sampling instant} 1680 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 80 0 0 {name=MNDB l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 50 0 0 {name=ldb4 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 1940 80 0 0 {name=ldb5 sig_type=std_logic lab=d}
C {lab_pin.sym} 1980 110 0 0 {name=ldb6 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1980 80 0 0 {name=ldb7 sig_type=std_logic lab=gnd}
T {d input stage} 1900 120 0 0 0.2 0.2 {}
