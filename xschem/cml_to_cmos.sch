v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ib_cml and vdd are not used in this cell} -200 -470 0 0 0.2 0.2 {}
T {self-biased inverter, vm sits at the gain stages' threshold} -300 -130 0 0 0.2 0.2 {}
T {holds vm} 40 20 0 0 0.2 0.2 {}
T {AC coupling from the CML swing} -60 -250 0 0 0.2 0.2 {}
T {biases the input at vm} 110 -110 0 0 0.2 0.2 {}
T {first and second gain stages} 220 -30 0 0 0.2 0.2 {}
T {weak cross coupling,
keeps x2p and x2n complementary} 600 -140 0 0 0.2 0.2 {}
T {buffer, then drives the flop clocks} 920 -30 0 0 0.2 0.2 {}
T {route to tspc_div4} 1220 -130 0 0 0.2 0.2 {}
N 220 -340 380 -340 {lab=vdd_logic}
N 380 -340 920 -340 {lab=vdd_logic}
N 920 -340 1080 -340 {lab=vdd_logic}
N 1080 -340 1280 -340 {lab=vdd_logic}
N 220 -340 220 -290 {lab=vdd_logic}
N 220 -290 220 -260 {lab=vdd_logic}
N 380 -340 380 -290 {lab=vdd_logic}
N 380 -290 380 -260 {lab=vdd_logic}
N 920 -340 920 -290 {lab=vdd_logic}
N 920 -290 920 -260 {lab=vdd_logic}
N 1080 -340 1080 -290 {lab=vdd_logic}
N 1080 -290 1080 -260 {lab=vdd_logic}
N -120 -200 -30 -200 {lab=in_p}
N 30 -200 100 -200 {lab=x0p}
N 100 -200 180 -200 {lab=x0p}
N 100 -200 100 -180 {lab=x0p}
N 180 -260 180 -200 {lab=x0p}
N 180 -200 180 -140 {lab=x0p}
N 220 -230 220 -200 {lab=x1p}
N 220 -200 220 -170 {lab=x1p}
N 220 -200 340 -200 {lab=x1p}
N 340 -260 340 -200 {lab=x1p}
N 340 -200 340 -140 {lab=x1p}
N 380 -230 380 -200 {lab=x2p}
N 380 -200 380 -170 {lab=x2p}
N 380 -200 680 -200 {lab=x2p}
N 680 -200 880 -200 {lab=x2p}
N 680 -200 680 0 {lab=x2p}
N 880 -260 880 -200 {lab=x2p}
N 880 -200 880 -140 {lab=x2p}
N 920 -230 920 -200 {lab=x3}
N 920 -200 920 -170 {lab=x3}
N 920 -200 1040 -200 {lab=x3}
N 1040 -260 1040 -200 {lab=x3}
N 1040 -200 1040 -140 {lab=x3}
N 1080 -230 1080 -200 {lab=out}
N 1080 -200 1080 -170 {lab=out}
N 1080 -200 1200 -200 {lab=out}
N 1200 -200 1280 -200 {lab=out}
N 220 -140 220 -110 {lab=gnd}
N 220 -110 220 -60 {lab=gnd}
N 380 -140 380 -110 {lab=gnd}
N 380 -110 380 -60 {lab=gnd}
N 220 -60 380 -60 {lab=gnd}
N 920 -140 920 -110 {lab=gnd}
N 920 -110 920 -60 {lab=gnd}
N 1080 -140 1080 -110 {lab=gnd}
N 1080 -110 1080 -60 {lab=gnd}
N 1200 -140 1200 -60 {lab=gnd}
N 920 -60 1080 -60 {lab=gnd}
N 1080 -60 1200 -60 {lab=gnd}
N -80 -90 -80 -60 {lab=vdd_logic}
N -120 -60 -120 0 {lab=vm}
N -120 0 -120 60 {lab=vm}
N -80 -30 -80 0 {lab=vm}
N -80 0 -80 30 {lab=vm}
N -120 0 -80 0 {lab=vm}
N -80 0 20 0 {lab=vm}
N 20 0 100 0 {lab=vm}
N 100 -120 100 0 {lab=vm}
N 100 0 100 120 {lab=vm}
N -80 60 -80 90 {lab=gnd}
N 580 -100 580 -70 {lab=vdd_logic}
N 580 -70 580 -40 {lab=vdd_logic}
N 780 -100 780 -70 {lab=vdd_logic}
N 780 -70 780 -40 {lab=vdd_logic}
N 540 -40 540 40 {lab=x2n}
N 540 40 540 140 {lab=x2n}
N 540 140 540 200 {lab=x2n}
N 580 -10 580 0 {lab=x2p}
N 580 0 580 10 {lab=x2p}
N 580 0 680 0 {lab=x2p}
N 680 0 740 0 {lab=x2p}
N 740 -40 740 0 {lab=x2p}
N 740 0 740 40 {lab=x2p}
N 780 -10 780 0 {lab=x2n}
N 780 0 780 10 {lab=x2n}
N 780 0 860 0 {lab=x2n}
N 860 0 860 140 {lab=x2n}
N 540 140 860 140 {lab=x2n}
N 580 40 580 70 {lab=gnd}
N 580 70 580 100 {lab=gnd}
N 780 40 780 70 {lab=gnd}
N 780 70 780 100 {lab=gnd}
N 220 60 380 60 {lab=vdd_logic}
N 220 60 220 110 {lab=vdd_logic}
N 220 110 220 140 {lab=vdd_logic}
N 380 60 380 110 {lab=vdd_logic}
N 380 110 380 140 {lab=vdd_logic}
N -120 200 -30 200 {lab=in_n}
N 30 200 100 200 {lab=x0n}
N 100 200 180 200 {lab=x0n}
N 100 180 100 200 {lab=x0n}
N 180 140 180 200 {lab=x0n}
N 180 200 180 260 {lab=x0n}
N 220 170 220 200 {lab=x1n}
N 220 200 220 230 {lab=x1n}
N 220 200 340 200 {lab=x1n}
N 340 140 340 200 {lab=x1n}
N 340 200 340 260 {lab=x1n}
N 380 170 380 200 {lab=x2n}
N 380 200 380 230 {lab=x2n}
N 380 200 540 200 {lab=x2n}
N 220 260 220 290 {lab=gnd}
N 220 290 220 340 {lab=gnd}
N 380 260 380 290 {lab=gnd}
N 380 290 380 340 {lab=gnd}
N 220 340 380 340 {lab=gnd}
N 380 340 1280 340 {lab=gnd}
C {ipin.sym} -120 -200 0 0 {name=p1 lab=in_p}
C {ipin.sym} -120 200 0 0 {name=p2 lab=in_n}
C {opin.sym} 1280 -200 0 0 {name=p3 lab=out}
C {ipin.sym} -160 -500 0 0 {name=p4 lab=ib_cml}
C {iopin.sym} -160 -540 0 0 {name=p5 lab=vdd}
C {iopin.sym} 1280 -340 0 0 {name=p6 lab=vdd_logic}
C {iopin.sym} 1280 340 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 0 {name=MPB0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -90 0 0 {name=l1 sig_type=std_logic lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=MNB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 90 0 0 {name=l2 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 20 30 0 0 {name=CM model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 60 0 0 0 {name=l4 sig_type=std_logic lab=vm}
C {sg13g2_pr/cap_cmim.sym} 0 -200 3 0 {name=CIp model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 -150 2 0 {name=RIp w=0.5e-6 l=38.65e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 70 -200 0 0 {name=l5 sig_type=std_logic lab=x0p}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 0 {name=MP1p l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=MN1p l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 300 -200 0 0 {name=l6 sig_type=std_logic lab=x1p}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -260 0 0 {name=MP2p l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -140 0 0 {name=MN2p l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 500 -200 0 0 {name=l7 sig_type=std_logic lab=x2p}
C {lab_pin.sym} 220 -60 0 0 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 200 3 0 {name=CIn model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 150 0 0 {name=RIn w=0.5e-6 l=38.65e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 70 200 0 0 {name=l9 sig_type=std_logic lab=x0n}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 140 0 0 {name=MP1n l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MN1n l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 300 200 0 0 {name=l10 sig_type=std_logic lab=x1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 140 0 0 {name=MP2n l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=MN2n l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 500 200 0 0 {name=l11 sig_type=std_logic lab=x2n}
C {lab_pin.sym} 220 60 0 0 {name=l12 sig_type=std_logic lab=vdd_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -40 0 0 {name=MPKn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l13 sig_type=std_logic lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 40 0 0 {name=MNKn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l14 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -40 0 0 {name=MPKp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l15 sig_type=std_logic lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 40 0 0 {name=MNKp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -260 0 0 {name=MP3 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -140 0 0 {name=MN3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1000 -200 0 0 {name=l17 sig_type=std_logic lab=x3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -260 0 0 {name=MP4 l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -140 0 0 {name=MN4 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 1200 -170 0 0 {name=Cwc m=1 value=4.0f}
C {lab_pin.sym} 920 -60 0 0 {name=l18 sig_type=std_logic lab=gnd}
