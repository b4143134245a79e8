v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {second divide-by-2: HBT latches over NMOS clock pairs and NMOS tails, clock AC-coupled} -100 -520 0 0 0.4 0.4 {}
C {ipin.sym} 440 -150 0 0 {name=p1 lab=in_p}
C {ipin.sym} 600 -150 0 0 {name=p2 lab=in_n}
C {opin.sym} 1700 -290 0 0 {name=p3 lab=out_p}
C {opin.sym} 1700 -250 0 0 {name=p4 lab=out_n}
C {ipin.sym} -100 -200 0 0 {name=p5 lab=ib_cml}
C {iopin.sym} -100 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -100 240 0 0 {name=p7 lab=gnd}
N -100 -400 1600 -400 {lab=vdd}
N -100 -200 0 -200 {lab=ib_cml}

T {tail bias} 0 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -330 0 1 {name=MPB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 40 -360 40 -400 {lab=vdd}
N 80 -330 140 -330 {lab=pb}
C {lab_wire.sym} 100 -330 0 0 {name=w1 sig_type=std_logic lab=pb}
N 40 -300 40 -280 {lab=pb}
N 40 -280 110 -280 {lab=pb}
N 110 -280 110 -330 {lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -330 0 0 {name=MPB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -330 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 180 -360 180 -400 {lab=vdd}
T {1:1 pmos mirror, long L for matching} 60 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 20 -200 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 40 -200 0 1 {name=l3 sig_type=std_logic lab=gnd}
N 40 -280 40 -230 {lab=pb}
N 40 -170 40 -140 {lab=qb_e}
C {lab_wire.sym} 40 -155 0 0 {name=w12 sig_type=std_logic lab=qb_e}
C {sg13g2_pr/rppd.sym} 40 -110 0 0 {name=RB w=1.0e-6 l=14.94e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -80 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {4 kOhm: half a unit of ib_cml, 50 uA} -80 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -200 0 0 {name=MNB l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 1 {name=l5 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 180 -170 0 0 {name=l6 sig_type=std_logic lab=gnd}
N 180 -300 180 -230 {lab=vbn}
N 140 -200 140 -260 {lab=vbn}
N 140 -260 180 -260 {lab=vbn}
N 180 -260 240 -260 {lab=vbn}
N 240 -260 240 -230 {lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 240 -200 0 0 {name=CBN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -170 0 0 {name=l7 sig_type=std_logic lab=gnd}
T {tail unit, 50 uA at Vov near 0.1 V
so the tails keep 0.2 V at slow_cold} 100 -120 0 0 0.2 0.2 {}
N 140 -200 140 150 {lab=vbn}
N 140 150 1420 150 {lab=vbn}
C {lab_wire.sym} 600 150 0 0 {name=w2 sig_type=std_logic lab=vbn}

T {clock bias, about vdd - 0.47 V} 260 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -330 0 0 {name=RCK w=0.5e-6 l=13e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 300 -400 300 -360 {lab=vdd}
N 300 -300 300 -230 {lab=vck}
N 240 -260 260 -260 {lab=vbn}
N 260 -260 260 -200 {lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -200 0 0 {name=MNCK l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -200 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 300 -170 0 0 {name=l9 sig_type=std_logic lab=gnd}
N 300 -280 360 -280 {lab=vck}
C {sg13g2_pr/cap_cmim.sym} 360 -250 0 0 {name=CB model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -220 0 0 {name=l10 sig_type=std_logic lab=gnd}
T {the clock sits under the data
levels, so the off clock device
turns off when hot} 320 -200 0 0 0.2 0.2 {}
N 360 -280 700 -280 {lab=vck}
C {lab_wire.sym} 420 -280 0 0 {name=w3 sig_type=std_logic lab=vck}

T {clock coupling} 460 -470 0 0 0.3 0.3 {}
N 440 -150 480 -150 {lab=in_p}
N 480 -150 480 -120 {lab=in_p}
C {sg13g2_pr/cap_cmim.sym} 480 -90 0 0 {name=CKp model=cap_cmim w=8.94e-6 l=8.94e-6 m=1 spiceprefix=X}
N 480 -60 540 -60 {lab=ck_p}
N 540 -280 540 -120 {lab=vck}
C {sg13g2_pr/rppd.sym} 540 -90 0 0 {name=RKp w=0.5e-6 l=19.19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -60 0 1 {name=l11 sig_type=std_logic lab=ck_p}
N 600 -150 640 -150 {lab=in_n}
N 640 -150 640 -120 {lab=in_n}
C {sg13g2_pr/cap_cmim.sym} 640 -90 0 0 {name=CKn model=cap_cmim w=8.94e-6 l=8.94e-6 m=1 spiceprefix=X}
N 640 -60 700 -60 {lab=ck_n}
N 700 -280 700 -120 {lab=vck}
C {sg13g2_pr/rppd.sym} 700 -90 0 0 {name=RKn w=0.5e-6 l=19.19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -60 0 1 {name=l12 sig_type=std_logic lab=ck_n}
T {120 fF against about 30 fF of gate:
most of the swing reaches the pairs;
10 kOhm gives 1.2 ns, long against 400 ps} 440 20 0 0 0.2 0.2 {}

T {master latch} 880 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 840 -320 0 0 {name=RLMn w=1.0e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1080 -320 0 0 {name=RLMp w=1.0e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 840 -400 840 -350 {lab=vdd}
N 1080 -400 1080 -350 {lab=vdd}
T {1 kOhm x 0.4 mA: 0.4 V swing} 880 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 820 -200 0 0 {name=QDMp model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 920 -200 0 1 {name=QDMn model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1000 -200 0 0 {name=QKMp model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1100 -200 0 1 {name=QKMn model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 840 -200 0 1 {name=l13 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 900 -200 0 0 {name=l14 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 -200 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1080 -200 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 800 -200 0 0 {name=l17 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 940 -200 0 1 {name=l18 sig_type=std_logic lab=out_p}
N 840 -290 840 -250 {lab=m_n}
N 840 -250 840 -230 {lab=m_n}
N 840 -250 1020 -250 {lab=m_n}
C {lab_wire.sym} 950 -250 0 0 {name=w4 sig_type=std_logic lab=m_n}
N 1020 -250 1020 -230 {lab=m_n}
N 1020 -250 1120 -250 {lab=m_n}
N 1120 -250 1120 -200 {lab=m_n}
N 1080 -290 1080 -270 {lab=m_p}
N 1080 -270 1080 -230 {lab=m_p}
N 900 -270 980 -270 {lab=m_p}
N 980 -270 1080 -270 {lab=m_p}
N 900 -270 900 -230 {lab=m_p}
N 980 -270 980 -200 {lab=m_p}
T {data pair} 800 -160 0 0 0.2 0.2 {}
T {cross pair, Nx=2 for 0.2 mA a side} 990 -160 0 0 0.2 0.2 {}
N 840 -170 840 -140 {lab=sdM}
N 900 -170 900 -140 {lab=sdM}
N 840 -140 870 -140 {lab=sdM}
C {lab_wire.sym} 850 -140 0 0 {name=w8 sig_type=std_logic lab=sdM}
N 870 -140 900 -140 {lab=sdM}
N 870 -140 870 -120 {lab=sdM}
N 1020 -170 1020 -140 {lab=skM}
N 1080 -170 1080 -140 {lab=skM}
N 1020 -140 1050 -140 {lab=skM}
C {lab_wire.sym} 1030 -140 0 0 {name=w9 sig_type=std_logic lab=skM}
N 1050 -140 1080 -140 {lab=skM}
N 1050 -140 1050 -120 {lab=skM}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -90 0 0 {name=MCMt l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1070 -90 0 1 {name=MCMh l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 -90 0 0 {name=l19 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1090 -90 0 1 {name=l20 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 870 -90 0 1 {name=l21 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1050 -90 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {clock pair, wide: it steers
with a 0.3 V coupled clock} 900 -100 0 0 0.2 0.2 {}
N 870 -60 870 -40 {lab=tM}
N 1050 -60 1050 -40 {lab=tM}
N 870 -40 960 -40 {lab=tM}
C {lab_wire.sym} 910 -40 0 0 {name=w6 sig_type=std_logic lab=tM}
N 960 -40 1050 -40 {lab=tM}
N 960 -40 960 -20 {lab=tM}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 10 0 0 {name=MTM l=0.3u w=5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 10 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 960 40 0 0 {name=l24 sig_type=std_logic lab=gnd}
N 920 10 920 150 {lab=vbn}
T {NMOS tail, 8 units: 0.4 mA} 980 60 0 0 0.2 0.2 {}
N 1080 -270 1200 -270 {lab=m_p}
C {lab_wire.sym} 1130 -270 0 0 {name=w5 sig_type=std_logic lab=m_p}
N 1200 -270 1200 -200 {lab=m_p}
N 1200 -200 1300 -200 {lab=m_p}
C {capa.sym} 1160 -240 0 0 {name=Cw9 m=1 value=1.0f}
C {lab_pin.sym} 1160 -210 0 0 {name=l25 sig_type=std_logic lab=gnd}
N 1120 -250 1120 -300 {lab=m_n}
N 1120 -300 1440 -300 {lab=m_n}
N 1440 -300 1440 -200 {lab=m_n}

T {slave latch} 1380 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1340 -320 0 0 {name=RLSn w=1.0e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1580 -320 0 0 {name=RLSp w=1.0e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1340 -400 1340 -350 {lab=vdd}
N 1580 -400 1580 -350 {lab=vdd}
C {sg13g2_pr/npn13G2.sym} 1320 -200 0 0 {name=QDSp model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1420 -200 0 1 {name=QDSn model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1500 -200 0 0 {name=QKSp model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1600 -200 0 1 {name=QKSn model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1340 -200 0 1 {name=l26 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1400 -200 0 0 {name=l27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 -200 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1580 -200 0 0 {name=l29 sig_type=std_logic lab=gnd}
N 1340 -290 1340 -250 {lab=out_n}
N 1340 -250 1340 -230 {lab=out_n}
N 1340 -250 1520 -250 {lab=out_n}
N 1520 -250 1520 -230 {lab=out_n}
N 1520 -250 1620 -250 {lab=out_n}
N 1620 -250 1620 -200 {lab=out_n}
N 1580 -290 1580 -270 {lab=out_p}
N 1580 -270 1580 -230 {lab=out_p}
N 1400 -270 1480 -270 {lab=out_p}
N 1480 -270 1580 -270 {lab=out_p}
N 1400 -270 1400 -230 {lab=out_p}
N 1480 -270 1480 -200 {lab=out_p}
N 1340 -170 1340 -140 {lab=sdS}
N 1400 -170 1400 -140 {lab=sdS}
N 1340 -140 1370 -140 {lab=sdS}
C {lab_wire.sym} 1350 -140 0 0 {name=w10 sig_type=std_logic lab=sdS}
N 1370 -140 1400 -140 {lab=sdS}
N 1370 -140 1370 -120 {lab=sdS}
N 1520 -170 1520 -140 {lab=skS}
N 1580 -170 1580 -140 {lab=skS}
N 1520 -140 1550 -140 {lab=skS}
C {lab_wire.sym} 1530 -140 0 0 {name=w11 sig_type=std_logic lab=skS}
N 1550 -140 1580 -140 {lab=skS}
N 1550 -140 1550 -120 {lab=skS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -90 0 0 {name=MCSt l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1570 -90 0 1 {name=MCSh l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 -90 0 0 {name=l30 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1590 -90 0 1 {name=l31 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1370 -90 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1550 -90 0 0 {name=l33 sig_type=std_logic lab=gnd}
N 1370 -60 1370 -40 {lab=tS}
N 1550 -60 1550 -40 {lab=tS}
N 1370 -40 1460 -40 {lab=tS}
C {lab_wire.sym} 1410 -40 0 0 {name=w7 sig_type=std_logic lab=tS}
N 1460 -40 1550 -40 {lab=tS}
N 1460 -40 1460 -20 {lab=tS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 10 0 0 {name=MTS l=0.3u w=5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 10 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1460 40 0 0 {name=l35 sig_type=std_logic lab=gnd}
N 1420 10 1420 150 {lab=vbn}
T {same as the master} 1480 60 0 0 0.2 0.2 {}
N 1580 -290 1700 -290 {lab=out_p}
N 1620 -250 1700 -250 {lab=out_n}
C {capa.sym} 1660 -260 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 1660 -230 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {capa.sym} 1680 -220 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 1680 -190 0 0 {name=l37 sig_type=std_logic lab=gnd}
T {wire loads: the run to cml_div2's
successor and back to the master} 1560 -150 0 0 0.2 0.2 {}
