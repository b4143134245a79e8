v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -700 0 0 {name=p1 lab=ref_clk}
C {ipin.sym} 40 -660 0 0 {name=p2 lab=inj_en}
C {iopin.sym} 40 -620 0 0 {name=p3 lab=tank_p}
C {iopin.sym} 40 -580 0 0 {name=p4 lab=tank_n}
C {opin.sym} 40 -540 0 0 {name=p5 lab=pulse_centre}
C {ipin.sym} 40 -500 0 0 {name=p6 lab=ib_inj}
C {iopin.sym} 40 -460 0 0 {name=p7 lab=vdd}
C {iopin.sym} 40 -420 0 0 {name=p8 lab=vdd_logic}
C {iopin.sym} 40 -380 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=MPD1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -670 0 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 -700 0 0 {name=l2 sig_type=std_logic lab=ref_clk}
C {lab_pin.sym} 220 -730 0 0 {name=l3 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 220 -700 0 0 {name=l4 sig_type=std_logic lab=vdd_logic}
T {delay line stage} 140 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -700 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -730 0 0 {name=l5 sig_type=std_logic lab=d1}
C {lab_pin.sym} 400 -700 0 0 {name=l6 sig_type=std_logic lab=ref_clk}
C {lab_pin.sym} 440 -670 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 -700 0 0 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -700 0 0 {name=MPD2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -670 0 0 {name=l9 sig_type=std_logic lab=d2}
C {lab_pin.sym} 620 -700 0 0 {name=l10 sig_type=std_logic lab=d1}
C {lab_pin.sym} 660 -730 0 0 {name=l11 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 660 -700 0 0 {name=l12 sig_type=std_logic lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -700 0 0 {name=MND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -730 0 0 {name=l13 sig_type=std_logic lab=d2}
C {lab_pin.sym} 840 -700 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 880 -670 0 0 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 880 -700 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -700 0 0 {name=MPD3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -670 0 0 {name=l17 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1060 -700 0 0 {name=l18 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1100 -730 0 0 {name=l19 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1100 -700 0 0 {name=l20 sig_type=std_logic lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -700 0 0 {name=MND3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 0 {name=l21 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1280 -700 0 0 {name=l22 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1320 -670 0 0 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 -700 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -700 0 0 {name=MPD4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -670 0 0 {name=l25 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1500 -700 0 0 {name=l26 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1540 -730 0 0 {name=l27 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1540 -700 0 0 {name=l28 sig_type=std_logic lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -700 0 0 {name=MND4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -730 0 0 {name=l29 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1720 -700 0 0 {name=l30 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1760 -670 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1760 -700 0 0 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -440 0 0 {name=MPC1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -410 0 0 {name=l49 sig_type=std_logic lab=pulse_centre}
C {lab_pin.sym} 1060 -440 0 0 {name=l50 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1100 -470 0 0 {name=l51 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1100 -440 0 0 {name=l52 sig_type=std_logic lab=vdd_logic}
T {tap from d1, rises with ref_clk; the replica copies NOR to switch after it} 1020 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -440 0 0 {name=MNC1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 0 {name=l53 sig_type=std_logic lab=pulse_centre}
C {lab_pin.sym} 1280 -440 0 0 {name=l54 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1320 -410 0 0 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 -440 0 0 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -440 0 0 {name=MPAP l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -410 0 0 {name=l57 sig_type=std_logic lab=p_mid}
C {lab_pin.sym} 1500 -440 0 0 {name=l58 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1540 -470 0 0 {name=l59 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1540 -440 0 0 {name=l60 sig_type=std_logic lab=vdd_logic}
T {pulse from d1 fall to d4 rise} 1460 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -440 0 0 {name=MPBP l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -410 0 0 {name=l61 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1720 -440 0 0 {name=l62 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1760 -470 0 0 {name=l63 sig_type=std_logic lab=p_mid}
C {lab_pin.sym} 1760 -440 0 0 {name=l64 sig_type=std_logic lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -180 0 0 {name=MNAP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -210 0 0 {name=l65 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 180 -180 0 0 {name=l66 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 -150 0 0 {name=l67 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 220 -180 0 0 {name=l68 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -180 0 0 {name=MNBP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -210 0 0 {name=l69 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 400 -180 0 0 {name=l70 sig_type=std_logic lab=d4}
C {lab_pin.sym} 440 -150 0 0 {name=l71 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 -180 0 0 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -180 0 0 {name=MPG1 l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -150 0 0 {name=l73 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 620 -180 0 0 {name=l74 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 660 -210 0 0 {name=l75 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 660 -180 0 0 {name=l76 sig_type=std_logic lab=vdd_logic}
T {taper to switch gate} 580 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -180 0 0 {name=MNG1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -210 0 0 {name=l77 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 840 -180 0 0 {name=l78 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 880 -150 0 0 {name=l79 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 880 -180 0 0 {name=l80 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -180 0 0 {name=MPG2 l=0.13u w=30.0u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -150 0 0 {name=l81 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1060 -180 0 0 {name=l82 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 1100 -210 0 0 {name=l83 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1100 -180 0 0 {name=l84 sig_type=std_logic lab=vdd_logic}
T {drives the 60 um switch} 1020 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -180 0 0 {name=MNG2 l=0.13u w=15.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -210 0 0 {name=l85 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1280 -180 0 0 {name=l86 sig_type=std_logic lab=pulse_n}
C {lab_pin.sym} 1320 -150 0 0 {name=l87 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 -180 0 0 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -180 0 0 {name=MSW l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -210 0 0 {name=l89 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1500 -180 0 0 {name=l90 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1540 -150 0 0 {name=l91 sig_type=std_logic lab=tail_s}
C {lab_pin.sym} 1540 -180 0 0 {name=l92 sig_type=std_logic lab=gnd}
T {13 mA peak at 1.2 V gate} 1460 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1740 -180 0 0 {name=RT w=20e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 -210 0 0 {name=l93 sig_type=std_logic lab=tail_s}
C {lab_pin.sym} 1740 -150 0 0 {name=l94 sig_type=std_logic lab=gnd}
T {10 Ohm sets the peak with the switch} 1680 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 80 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 220 50 0 0 {name=l95 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 180 80 0 0 {name=l96 sig_type=std_logic lab=base_tank}
C {lab_pin.sym} 220 110 0 0 {name=l97 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 80 0 0 {name=l98 sig_type=std_logic lab=gnd}
T {Nx=6: 12 mA at 15 fF} 140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 80 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 440 50 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 80 0 0 {name=l100 sig_type=std_logic lab=base_dump}
C {lab_pin.sym} 440 110 0 0 {name=l101 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 80 0 0 {name=l102 sig_type=std_logic lab=gnd}
T {takes the pulse when disabled} 360 120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 80 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 660 50 0 0 {name=l103 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 620 80 0 0 {name=l104 sig_type=std_logic lab=base_tank}
C {lab_pin.sym} 660 110 0 0 {name=l105 sig_type=std_logic lab=base_tank}
C {lab_pin.sym} 660 80 0 0 {name=l106 sig_type=std_logic lab=gnd}
T {off dummy matches tank_n load} 580 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 80 0 0 {name=RBT w=0.5e-6 l=5.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 50 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 110 0 0 {name=l108 sig_type=std_logic lab=base_tank}
T {3 kOhm, 75 mV under vdd} 800 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 80 0 0 {name=RBD w=0.5e-6 l=5.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 50 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 110 0 0 {name=l110 sig_type=std_logic lab=base_dump}
T {matches RBT} 1020 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 80 0 0 {name=CBT model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 50 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 110 0 0 {name=l112 sig_type=std_logic lab=base_tank}
T {holds base through pulse} 1240 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1520 80 0 0 {name=CBD model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 50 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 110 0 0 {name=l114 sig_type=std_logic lab=base_dump}
T {holds base through pulse} 1460 120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1740 80 0 0 {name=QKT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1760 50 0 0 {name=l115 sig_type=std_logic lab=base_tank}
C {lab_pin.sym} 1720 80 0 0 {name=l116 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 1760 110 0 0 {name=l117 sig_type=std_logic lab=kt_e}
C {lab_pin.sym} 1760 80 0 0 {name=l118 sig_type=std_logic lab=gnd}
T {25 uA keeps base below vdd} 1680 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 340 0 0 {name=RKT w=0.5e-6 l=15.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 310 0 0 {name=l119 sig_type=std_logic lab=kt_e}
C {lab_pin.sym} 200 370 0 0 {name=l120 sig_type=std_logic lab=gnd}
T {8 kOhm, quarter unit} 140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 340 0 0 {name=QKD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 310 0 0 {name=l121 sig_type=std_logic lab=base_dump}
C {lab_pin.sym} 400 340 0 0 {name=l122 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 440 370 0 0 {name=l123 sig_type=std_logic lab=kd_e}
C {lab_pin.sym} 440 340 0 0 {name=l124 sig_type=std_logic lab=gnd}
T {25 uA keeps base below vdd} 360 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 340 0 0 {name=RKD w=0.5e-6 l=15.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 310 0 0 {name=l125 sig_type=std_logic lab=kd_e}
C {lab_pin.sym} 640 370 0 0 {name=l126 sig_type=std_logic lab=gnd}
T {8 kOhm, quarter unit} 580 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 860 340 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 880 310 0 0 {name=l127 sig_type=std_logic lab=steer}
C {lab_pin.sym} 840 340 0 0 {name=l128 sig_type=std_logic lab=ib_inj}
C {lab_pin.sym} 880 370 0 0 {name=l129 sig_type=std_logic lab=s_e}
C {lab_pin.sym} 880 340 0 0 {name=l130 sig_type=std_logic lab=gnd}
T {100 uA steering sink, 0.3 V} 800 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 340 0 0 {name=RS w=0.5e-6 l=3.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 310 0 0 {name=l131 sig_type=std_logic lab=s_e}
C {lab_pin.sym} 1080 370 0 0 {name=l132 sig_type=std_logic lab=gnd}
T {2 kOhm unit} 1020 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 340 0 0 {name=MST l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 310 0 0 {name=l133 sig_type=std_logic lab=base_tank}
C {lab_pin.sym} 1280 340 0 0 {name=l134 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1320 370 0 0 {name=l135 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1320 340 0 0 {name=l136 sig_type=std_logic lab=gnd}
T {pulls tank base off} 1240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 340 0 0 {name=MSD l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 310 0 0 {name=l137 sig_type=std_logic lab=base_dump}
C {lab_pin.sym} 1500 340 0 0 {name=l138 sig_type=std_logic lab=en}
C {lab_pin.sym} 1540 370 0 0 {name=l139 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1540 340 0 0 {name=l140 sig_type=std_logic lab=gnd}
T {pulls dump base off} 1460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 340 0 0 {name=MPE1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 370 0 0 {name=l141 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1720 340 0 0 {name=l142 sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 1760 310 0 0 {name=l143 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1760 340 0 0 {name=l144 sig_type=std_logic lab=vdd_logic}
T {steering polarity} 1680 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l145 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 180 600 0 0 {name=l146 sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 220 630 0 0 {name=l147 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 220 600 0 0 {name=l148 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MPE2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l149 sig_type=std_logic lab=en}
C {lab_pin.sym} 400 600 0 0 {name=l150 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 440 570 0 0 {name=l151 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 440 600 0 0 {name=l152 sig_type=std_logic lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=MNE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l153 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 600 0 0 {name=l154 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 660 630 0 0 {name=l155 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 660 600 0 0 {name=l156 sig_type=std_logic lab=gnd}
C {capa.sym} 860 600 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 860 570 0 0 {name=l157 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 860 630 0 0 {name=l158 sig_type=std_logic lab=gnd}
T {route to tank} 800 640 0 0 0.2 0.2 {}
C {capa.sym} 1080 600 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 1080 570 0 0 {name=l159 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1080 630 0 0 {name=l160 sig_type=std_logic lab=gnd}
T {route to tank} 1020 640 0 0 0.2 0.2 {}
C {capa.sym} 1300 600 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 1300 570 0 0 {name=l161 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 630 0 0 {name=l162 sig_type=std_logic lab=gnd}
T {shared emitter node} 1240 640 0 0 0.2 0.2 {}
C {capa.sym} 1520 600 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 1520 570 0 0 {name=l163 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1520 630 0 0 {name=l164 sig_type=std_logic lab=gnd}
T {wide switch gate line} 1460 640 0 0 0.2 0.2 {}
C {capa.sym} 1740 600 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 1740 570 0 0 {name=l165 sig_type=std_logic lab=pulse_centre}
C {lab_pin.sym} 1740 630 0 0 {name=l166 sig_type=std_logic lab=gnd}
T {route to replica} 1680 640 0 0 0.2 0.2 {}
