v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The first three inverters run from vpre, vdd less 60 to 90 mV, for overdrive at the slow corner. The drop keeps their gates and the output inverter under 1.6 V at the fast corner.} -200 -420 0 0 0.2 0.2 {}
C {ipin.sym} 220 0 0 1 {name=p1 lab=in_p}
C {ipin.sym} -200 0 0 0 {name=p2 lab=in_n}
C {opin.sym} 1300 0 0 0 {name=p3 lab=clk_out}
C {ipin.sym} -20 130 0 0 {name=p4 lab=ib_cml}
C {iopin.sym} -20 -300 0 1 {name=p5 lab=vdd}
C {iopin.sym} 1240 -220 0 0 {name=p6 lab=vdd_logic}
C {iopin.sym} -20 300 0 1 {name=p7 lab=gnd}
N -20 -300 700 -300 {lab=vdd}
N -20 300 1240 300 {lab=gnd}

T {CML input stage} -20 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 -150 0 0 {name=RLp w=1u l=3.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 140 -150 0 0 {name=RLn w=1u l=3.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {RLn: 0.5 V swing,} 150 -190 0 0 0.15 0.15 {}
T {short of saturation} 150 -175 0 0 0.15 0.15 {}
T {RLp: matched load} -130 -190 0 0 0.15 0.15 {}
N 20 -180 20 -300 {lab=vdd}
N 140 -180 140 -300 {lab=vdd}
N 20 -120 20 -30 {lab=x_p}
N 140 -120 140 -30 {lab=x_n}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QIp model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 160 0 0 1 {name=QIn model=npn13G2 spiceprefix=X Nx=1}
T {QIn: unit device keeps} 190 25 0 0 0.15 0.15 {}
T {the input under 12 fF} 190 40 0 0 0.15 0.15 {}
T {QIp: matched input pair} -130 25 0 0 0.15 0.15 {}
N -200 0 -20 0 {lab=in_n}
N 180 0 220 0 {lab=in_p}
N 20 0 40 0 {lab=gnd}
C {lab_pin.sym} 40 0 2 0 {name=l1 sig_type=std_logic lab=gnd}
N 140 0 120 0 {lab=gnd}
C {lab_pin.sym} 120 0 0 0 {name=l2 sig_type=std_logic lab=gnd}
N 20 30 20 60 {lab=tail}
N 140 30 140 60 {lab=tail}
N 20 60 140 60 {lab=tail}
N 80 60 80 100 {lab=tail}
C {lab_wire.sym} 80 80 0 0 {name=l3 sig_type=std_logic lab=tail}
C {sg13g2_pr/npn13G2.sym} 60 130 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=5}
T {QT: 5 x 100 uA tail} 130 120 0 0 0.15 0.15 {}
N -20 130 40 130 {lab=ib_cml}
N 80 130 110 130 {lab=gnd}
C {lab_pin.sym} 110 130 2 0 {name=l4 sig_type=std_logic lab=gnd}
N 80 160 80 190 {lab=tail_e}
C {lab_wire.sym} 80 180 0 0 {name=l5 sig_type=std_logic lab=tail_e}
C {sg13g2_pr/rppd.sym} 80 220 0 0 {name=RT w=1u l=1.28u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {RT: 2 kOhm / 5} 100 215 0 0 0.15 0.15 {}
N 80 250 80 300 {lab=gnd}

N 20 -80 -140 -80 {lab=x_p}
C {lab_wire.sym} -30 -80 0 0 {name=l6 sig_type=std_logic lab=x_p}
C {sg13g2_pr/cap_cmim.sym} -80 -50 0 0 {name=CD model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} -80 -20 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {capa.sym} -140 -50 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} -140 -20 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {CD: dummy for the coupled gate load} -200 -140 0 0 0.15 0.15 {}
T {Cw2: collector to dummy} -200 -125 0 0 0.15 0.15 {}

N 140 -80 360 -80 {lab=x_n}
C {lab_wire.sym} 250 -80 0 0 {name=l9 sig_type=std_logic lab=x_n}
C {capa.sym} 320 -50 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 320 -20 0 0 {name=l10 sig_type=std_logic lab=gnd}
T {Cw1: collector to coupling cap} 230 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 390 -80 3 0 {name=CC model=cap_cmim w=6.32u l=6.32u m=1 spiceprefix=X}
T {CC: AC coupling, 8x the gate} 350 -50 0 0 0.15 0.15 {}
N 420 -80 520 -80 {lab=a0}
C {lab_wire.sym} 470 -80 0 0 {name=l11 sig_type=std_logic lab=a0}

T {RF: self bias at the trip point} 500 -190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 580 -140 3 0 {name=RF w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 520 -140 550 -140 {lab=a0}
N 610 -140 640 -140 {lab=a1}
N 640 -140 640 0 {lab=a1}
N 520 -140 520 50 {lab=a0}

T {MP1, MN1: first gain stage} 500 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -50 0 0 {name=MP1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 50 0 0 {name=MN1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 -50 520 -50 {lab=a0}
N 540 50 520 50 {lab=a0}
N 580 -80 580 -100 {lab=vpre}
C {lab_pin.sym} 580 -100 0 0 {name=l12 sig_type=std_logic lab=vpre}
N 580 -50 610 -50 {lab=vpre}
N 610 -50 610 -80 {lab=vpre}
N 610 -80 580 -80 {lab=vpre}
N 580 -20 580 20 {lab=a1}
N 580 80 580 300 {lab=gnd}
N 580 50 610 50 {lab=gnd}
N 610 50 610 80 {lab=gnd}
N 610 80 580 80 {lab=gnd}
N 580 0 720 0 {lab=a1}
C {lab_wire.sym} 680 0 0 0 {name=l13 sig_type=std_logic lab=a1}

T {RS: 100 Ohm drop,} 710 -280 0 0 0.15 0.15 {}
T {overdrive with margin} 710 -265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 -260 0 0 {name=RS w=2u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 700 -300 700 -290 {lab=vdd}
N 700 -230 700 -220 {lab=vpre}
N 700 -220 1040 -220 {lab=vpre}
C {lab_wire.sym} 880 -220 0 0 {name=l17 sig_type=std_logic lab=vpre}

T {MP2, MN2: ratio} 700 150 0 0 0.15 0.15 {}
T {sets duty at slow} 700 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -50 0 0 {name=MP2 w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 50 0 0 {name=MN2 w=2.1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -50 720 -50 {lab=a1}
N 720 -50 720 50 {lab=a1}
N 720 50 740 50 {lab=a1}
N 780 -80 780 -220 {lab=vpre}
N 780 -50 810 -50 {lab=vpre}
N 810 -50 810 -80 {lab=vpre}
N 810 -80 780 -80 {lab=vpre}
N 780 -20 780 20 {lab=a2}
N 780 80 780 300 {lab=gnd}
N 780 50 810 50 {lab=gnd}
N 810 50 810 80 {lab=gnd}
N 810 80 780 80 {lab=gnd}
N 780 0 920 0 {lab=a2}
C {lab_wire.sym} 860 0 0 0 {name=l14 sig_type=std_logic lab=a2}

T {MP3, MN3: fanout of two} 900 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -50 0 0 {name=MP3 w=10u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 50 0 0 {name=MN3 w=4.2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 -50 920 -50 {lab=a2}
N 920 -50 920 50 {lab=a2}
N 920 50 940 50 {lab=a2}
N 980 -80 980 -220 {lab=vpre}
N 980 -50 1010 -50 {lab=vpre}
N 1010 -50 1010 -80 {lab=vpre}
N 1010 -80 980 -80 {lab=vpre}
N 980 -20 980 20 {lab=a3}
N 980 80 980 300 {lab=gnd}
N 980 50 1010 50 {lab=gnd}
N 1010 50 1010 80 {lab=gnd}
N 1010 80 980 80 {lab=gnd}
N 980 0 1120 0 {lab=a3}
C {lab_wire.sym} 1060 0 0 0 {name=l15 sig_type=std_logic lab=a3}

T {CS: pre-driver supply decoupling} 1000 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -180 0 0 {name=CS model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
N 1040 -220 1040 -210 {lab=vpre}
C {lab_pin.sym} 1040 -150 0 0 {name=l16 sig_type=std_logic lab=gnd}

T {MP4, MN4: 50 fF at 5.1 GHz} 1100 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -50 0 0 {name=MP4 w=24u l=0.13u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 50 0 0 {name=MN4 w=9u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 -50 1120 -50 {lab=a3}
N 1120 -50 1120 50 {lab=a3}
N 1120 50 1140 50 {lab=a3}
N 1150 -220 1240 -220 {lab=vdd_logic}
N 1180 -80 1180 -220 {lab=vdd_logic}
N 1180 -50 1210 -50 {lab=vdd_logic}
N 1210 -50 1210 -80 {lab=vdd_logic}
N 1210 -80 1180 -80 {lab=vdd_logic}
N 1180 -20 1180 20 {lab=clk_out}
N 1180 80 1180 300 {lab=gnd}
N 1180 50 1210 50 {lab=gnd}
N 1210 50 1210 80 {lab=gnd}
N 1210 80 1180 80 {lab=gnd}
N 1180 0 1300 0 {lab=clk_out}

T {Cw3: driver to the output pin} 1250 40 0 0 0.15 0.15 {}
C {capa.sym} 1240 30 0 0 {name=Cw3 value=5f m=1}
N 1240 60 1240 300 {lab=gnd}
