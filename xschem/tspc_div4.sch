v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 40 0 0 {name=p2 lab=rst}
C {opin.sym} -200 80 0 0 {name=p3 lab=div_i}
C {opin.sym} -200 120 0 0 {name=p4 lab=div_q}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd_logic}
C {iopin.sym} -200 200 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPCK l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l0d sig_type=std_logic lab=clkb}
C {lab_pin.sym} 180 0 0 0 {name=l0g sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 -30 0 0 {name=l0s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 220 0 0 0 {name=l0b sig_type=std_logic lab=vdd_logic}
T {local clock complement} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MNCK l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l1d sig_type=std_logic lab=clkb}
C {lab_pin.sym} 440 0 0 0 {name=l1g sig_type=std_logic lab=clk}
C {lab_pin.sym} 480 30 0 0 {name=l1s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 0 0 0 {name=l1b sig_type=std_logic lab=gnd}
T {matches MPCK} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MP11 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l2d sig_type=std_logic lab=u1}
C {lab_pin.sym} 700 0 0 0 {name=l2g sig_type=std_logic lab=d1}
C {lab_pin.sym} 740 -30 0 0 {name=l2s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 740 0 0 0 {name=l2b sig_type=std_logic lab=vdd_logic}
T {master, open while clk low} 660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=MP12 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=l3d sig_type=std_logic lab=m1}
C {lab_pin.sym} 960 0 0 0 {name=l3g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1000 -30 0 0 {name=l3s sig_type=std_logic lab=u1}
C {lab_pin.sym} 1000 0 0 0 {name=l3b sig_type=std_logic lab=vdd_logic}
T {matches MP11} 920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=MN12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l4d sig_type=std_logic lab=m1}
C {lab_pin.sym} 1220 0 0 0 {name=l4g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1260 30 0 0 {name=l4s sig_type=std_logic lab=v1}
C {lab_pin.sym} 1260 0 0 0 {name=l4b sig_type=std_logic lab=gnd}
T {matches MP12} 1180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l5d sig_type=std_logic lab=v1}
C {lab_pin.sym} 1480 0 0 0 {name=l5g sig_type=std_logic lab=d1}
C {lab_pin.sym} 1520 30 0 0 {name=l5s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 0 0 0 {name=l5b sig_type=std_logic lab=gnd}
T {matches MN12} 1440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MP13 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l6d sig_type=std_logic lab=w1}
C {lab_pin.sym} 1740 0 0 0 {name=l6g sig_type=std_logic lab=m1}
C {lab_pin.sym} 1780 -30 0 0 {name=l6s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1780 0 0 0 {name=l6b sig_type=std_logic lab=vdd_logic}
T {slave, open while clk high} 1700 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 0 0 0 {name=MP14 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 30 0 0 {name=l7d sig_type=std_logic lab=div_i}
C {lab_pin.sym} 2000 0 0 0 {name=l7g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2040 -30 0 0 {name=l7s sig_type=std_logic lab=w1}
C {lab_pin.sym} 2040 0 0 0 {name=l7b sig_type=std_logic lab=vdd_logic}
T {matches MP13} 1960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MN14 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l8d sig_type=std_logic lab=div_i}
C {lab_pin.sym} 180 260 0 0 {name=l8g sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 290 0 0 {name=l8s sig_type=std_logic lab=x1}
C {lab_pin.sym} 220 260 0 0 {name=l8b sig_type=std_logic lab=gnd}
T {matches MP14} 140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 260 0 0 {name=MN13 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l9d sig_type=std_logic lab=x1}
C {lab_pin.sym} 440 260 0 0 {name=l9g sig_type=std_logic lab=m1}
C {lab_pin.sym} 480 290 0 0 {name=l9s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 260 0 0 {name=l9b sig_type=std_logic lab=gnd}
T {matches MN14} 400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=MP21 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 0 {name=l10d sig_type=std_logic lab=u2}
C {lab_pin.sym} 700 260 0 0 {name=l10g sig_type=std_logic lab=div_i}
C {lab_pin.sym} 740 230 0 0 {name=l10s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 740 260 0 0 {name=l10b sig_type=std_logic lab=vdd_logic}
T {master, open while clk low} 660 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 260 0 0 {name=MP22 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 290 0 0 {name=l11d sig_type=std_logic lab=m2}
C {lab_pin.sym} 960 260 0 0 {name=l11g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1000 230 0 0 {name=l11s sig_type=std_logic lab=u2}
C {lab_pin.sym} 1000 260 0 0 {name=l11b sig_type=std_logic lab=vdd_logic}
T {matches MP21} 920 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 260 0 0 {name=MN22 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l12d sig_type=std_logic lab=m2}
C {lab_pin.sym} 1220 260 0 0 {name=l12g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1260 290 0 0 {name=l12s sig_type=std_logic lab=v2}
C {lab_pin.sym} 1260 260 0 0 {name=l12b sig_type=std_logic lab=gnd}
T {matches MP22} 1180 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MN21 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l13d sig_type=std_logic lab=v2}
C {lab_pin.sym} 1480 260 0 0 {name=l13g sig_type=std_logic lab=div_i}
C {lab_pin.sym} 1520 290 0 0 {name=l13s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 260 0 0 {name=l13b sig_type=std_logic lab=gnd}
T {matches MN22} 1440 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 260 0 0 {name=MP23 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 290 0 0 {name=l14d sig_type=std_logic lab=w2}
C {lab_pin.sym} 1740 260 0 0 {name=l14g sig_type=std_logic lab=m2}
C {lab_pin.sym} 1780 230 0 0 {name=l14s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1780 260 0 0 {name=l14b sig_type=std_logic lab=vdd_logic}
T {slave, open while clk high} 1700 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 260 0 0 {name=MP24 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 290 0 0 {name=l15d sig_type=std_logic lab=div_q}
C {lab_pin.sym} 2000 260 0 0 {name=l15g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2040 230 0 0 {name=l15s sig_type=std_logic lab=w2}
C {lab_pin.sym} 2040 260 0 0 {name=l15b sig_type=std_logic lab=vdd_logic}
T {matches MP23} 1960 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MN24 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l16d sig_type=std_logic lab=div_q}
C {lab_pin.sym} 180 520 0 0 {name=l16g sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 550 0 0 {name=l16s sig_type=std_logic lab=x2}
C {lab_pin.sym} 220 520 0 0 {name=l16b sig_type=std_logic lab=gnd}
T {matches MP24} 140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 520 0 0 {name=MN23 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l17d sig_type=std_logic lab=x2}
C {lab_pin.sym} 440 520 0 0 {name=l17g sig_type=std_logic lab=m2}
C {lab_pin.sym} 480 550 0 0 {name=l17s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 520 0 0 {name=l17b sig_type=std_logic lab=gnd}
T {matches MN24} 400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=MPR1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 550 0 0 {name=l18d sig_type=std_logic lab=r1}
C {lab_pin.sym} 700 520 0 0 {name=l18g sig_type=std_logic lab=rst}
C {lab_pin.sym} 740 490 0 0 {name=l18s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 740 520 0 0 {name=l18b sig_type=std_logic lab=vdd_logic}
T {reset NOR} 660 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 520 0 0 {name=MPR2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 550 0 0 {name=l19d sig_type=std_logic lab=d1}
C {lab_pin.sym} 960 520 0 0 {name=l19g sig_type=std_logic lab=div_q}
C {lab_pin.sym} 1000 490 0 0 {name=l19s sig_type=std_logic lab=r1}
C {lab_pin.sym} 1000 520 0 0 {name=l19b sig_type=std_logic lab=vdd_logic}
T {matches MPR1} 920 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 520 0 0 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l20d sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 520 0 0 {name=l20g sig_type=std_logic lab=rst}
C {lab_pin.sym} 1260 550 0 0 {name=l20s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1260 520 0 0 {name=l20b sig_type=std_logic lab=gnd}
T {matches MPR2} 1180 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l21d sig_type=std_logic lab=d1}
C {lab_pin.sym} 1480 520 0 0 {name=l21g sig_type=std_logic lab=div_q}
C {lab_pin.sym} 1520 550 0 0 {name=l21s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 520 0 0 {name=l21b sig_type=std_logic lab=gnd}
T {matches MNR1} 1440 565 0 0 0.2 0.2 {}
C {capa.sym} 1760 520 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 490 0 0 {name=l22p sig_type=std_logic lab=div_i}
C {lab_pin.sym} 1760 550 0 0 {name=l22m sig_type=std_logic lab=gnd}
T {route to the sampling flop} 1700 565 0 0 0.2 0.2 {}
C {capa.sym} 2020 520 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2020 490 0 0 {name=l23p sig_type=std_logic lab=div_q}
C {lab_pin.sym} 2020 550 0 0 {name=l23m sig_type=std_logic lab=gnd}
T {route to the logic} 1960 565 0 0 0.2 0.2 {}
