v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 30 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 60 0 0 {name=p3 lab=clk_out}
C {ipin.sym} -400 90 0 0 {name=p4 lab=ib_cml}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vdd_logic}
C {iopin.sym} -400 180 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QIn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=x_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {unit device keeps the input under 12 fF} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=QIp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {matched input pair} 290 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=tail_e}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {5 x 100 uA tail} 550 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RT w=1u l=1.28u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l13 sig_type=std_logic lab=tail_e}
C {lab_pin.sym} 780 30 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {2 kOhm / 5} 810 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RLn w=1u l=3.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 30 0 0 {name=l16 sig_type=std_logic lab=x_n}
T {0.5 V swing, short of saturation} 1070 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RLp w=1u l=3.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 30 0 0 {name=l18 sig_type=std_logic lab=x_p}
T {matched load} 1330 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CC model=cap_cmim w=6.32u l=6.32u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l19 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1560 30 0 0 {name=l20 sig_type=std_logic lab=a0}
T {AC coupling, 8x the gate} 1590 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1820 0 0 0 {name=CD model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 1820 30 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {dummy for the coupled gate load} 1850 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RF w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l23 sig_type=std_logic lab=a0}
C {lab_pin.sym} 0 250 0 0 {name=l24 sig_type=std_logic lab=a1}
T {self bias at the trip point} 30 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=RS w=2u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 190 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 250 0 0 {name=l26 sig_type=std_logic lab=vpre}
T {100 Ohm drop, overdrive with margin} 290 260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 220 0 0 {name=CS model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l27 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 520 250 0 0 {name=l28 sig_type=std_logic lab=gnd}
T {pre-driver supply decoupling} 550 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=MP1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 250 0 0 {name=l29 sig_type=std_logic lab=a1}
C {lab_pin.sym} 760 220 0 0 {name=l30 sig_type=std_logic lab=a0}
C {lab_pin.sym} 800 190 0 0 {name=l31 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 800 220 0 0 {name=l32 sig_type=std_logic lab=vpre}
T {first gain stage} 810 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MN1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l33 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1020 220 0 0 {name=l34 sig_type=std_logic lab=a0}
C {lab_pin.sym} 1060 250 0 0 {name=l35 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1060 220 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {first gain stage} 1070 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=MP2 w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 250 0 0 {name=l37 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1280 220 0 0 {name=l38 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1320 190 0 0 {name=l39 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 1320 220 0 0 {name=l40 sig_type=std_logic lab=vpre}
T {ratio sets duty at slow} 1330 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=MN2 w=2.1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l41 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1540 220 0 0 {name=l42 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1580 250 0 0 {name=l43 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1580 220 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {ratio sets duty at slow} 1590 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 220 0 0 {name=MP3 w=10u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 250 0 0 {name=l45 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1800 220 0 0 {name=l46 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1840 190 0 0 {name=l47 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 1840 220 0 0 {name=l48 sig_type=std_logic lab=vpre}
T {fanout of two} 1850 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MN3 w=4.2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l49 sig_type=std_logic lab=a3}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 470 0 0 {name=l51 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 440 0 0 {name=l52 sig_type=std_logic lab=gnd}
T {fanout of two} 30 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=MP4 w=24u l=0.13u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 0 {name=l53 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 240 440 0 0 {name=l54 sig_type=std_logic lab=a3}
C {lab_pin.sym} 280 410 0 0 {name=l55 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 280 440 0 0 {name=l56 sig_type=std_logic lab=vdd_logic}
T {50 fF at 5.1 GHz} 290 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MN4 w=9u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l57 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 500 440 0 0 {name=l58 sig_type=std_logic lab=a3}
C {lab_pin.sym} 540 470 0 0 {name=l59 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 440 0 0 {name=l60 sig_type=std_logic lab=gnd}
T {50 fF at 5.1 GHz} 550 480 0 0 0.15 0.15 {}
C {capa.sym} 780 440 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 780 410 0 0 {name=l61 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 780 470 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {collector to coupling cap} 810 480 0 0 0.15 0.15 {}
C {capa.sym} 1040 440 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 1040 410 0 0 {name=l63 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 1040 470 0 0 {name=l64 sig_type=std_logic lab=gnd}
T {collector to dummy} 1070 480 0 0 0.15 0.15 {}
C {capa.sym} 1300 440 0 0 {name=Cw3 value=5f m=1}
C {lab_pin.sym} 1300 410 0 0 {name=l65 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 1300 470 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {driver to the output pin} 1330 480 0 0 0.15 0.15 {}
T {The first three inverters run from vpre, vdd less 60 to 90 mV, for overdrive at the slow corner. The drop keeps their gates and the output inverter under 1.6 V at the fast corner.} 0 -120 0 0 0.2 0.2 {}
