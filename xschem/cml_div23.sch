v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 440 -150 0 0 {name=p1 lab=in_p}
C {ipin.sym} 600 -150 0 0 {name=p2 lab=in_n}
C {ipin.sym} -100 750 0 0 {name=p3 lab=hold}
C {opin.sym} 1700 -290 0 0 {name=p4 lab=out_p}
C {opin.sym} 1700 -250 0 0 {name=p5 lab=out_n}
C {ipin.sym} -100 -200 0 0 {name=p6 lab=ib_cml}
C {iopin.sym} -100 -400 0 0 {name=p7 lab=vdd}
C {iopin.sym} -100 520 0 0 {name=p8 lab=vdd_logic}
C {iopin.sym} -100 240 0 0 {name=p9 lab=gnd}
T {first divide-by-2 with a one-cycle swallow on each rising edge of hold} -100 -560 0 0 0.4 0.4 {}
T {The hold path below draws current only while hold is high. Its tails are mirrored from vbh, which is
switched on by hold; vf, the supply of the retiming latch, comes up after the tails and drops before them,
so f is never left at vdd by an unbiased latch. t follows hold about 3.5 ns later (tt), once the synchroniser has settled.
The swallow comes about 4 ns after the rising edge of hold, so hold must stay high, and then low, for at least 8 ns.} -100 -520 0 0 0.25 0.25 {}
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
C {lab_wire.sym} 40 -155 0 0 {name=w2 sig_type=std_logic lab=qb_e}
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
so the tails keep 0.18 V at slow_cold} 100 -120 0 0 0.2 0.2 {}
N 140 -200 140 200 {lab=vbn}
N 140 200 1420 200 {lab=vbn}
C {lab_wire.sym} 600 200 0 0 {name=w3 sig_type=std_logic lab=vbn}

T {hold tail bias, on with hold} 200 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 20 0 0 {name=MPB3 l=0.5u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -10 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 20 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 20 0 0 {name=l10 sig_type=std_logic lab=pb}
N 260 50 260 70 {lab=pbh}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=MSW l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 100 0 0 {name=l11 sig_type=std_logic lab=hs}
C {lab_pin.sym} 260 100 0 1 {name=l12 sig_type=std_logic lab=gnd}
N 260 130 340 130 {lab=vbh}
C {lab_wire.sym} 300 130 0 0 {name=w4 sig_type=std_logic lab=vbh}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 130 0 0 {name=MNBH l=0.3u w=5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 380 100 380 80 {lab=vbh}
N 380 80 340 80 {lab=vbh}
N 340 80 340 130 {lab=vbh}
C {lab_pin.sym} 380 130 0 1 {name=l13 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 380 160 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {4 units, 200 uA, so vbh
settles in under 1 ns; the
switch is gated from vdd
because 1.14 V does not
open it at slow_cold} 420 30 0 0 0.2 0.2 {}

T {clock bias, about vdd - 0.6 V} 260 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -330 0 0 {name=RCK w=0.5e-6 l=16e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 300 -400 300 -360 {lab=vdd}
N 300 -300 300 -230 {lab=vck}
N 240 -260 260 -260 {lab=vbn}
N 260 -260 260 -200 {lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -200 0 0 {name=MNCK l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -200 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 300 -170 0 0 {name=l16 sig_type=std_logic lab=gnd}
N 300 -280 360 -280 {lab=vck}
C {sg13g2_pr/cap_cmim.sym} 360 -250 0 0 {name=CB model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -220 0 0 {name=l17 sig_type=std_logic lab=gnd}
T {low enough that f at vdd
overrides the master's clock,
high enough for the tails} 320 -200 0 0 0.2 0.2 {}
N 360 -280 700 -280 {lab=vck}
C {lab_wire.sym} 420 -280 0 0 {name=w5 sig_type=std_logic lab=vck}

T {clock coupling} 460 -470 0 0 0.3 0.3 {}
N 440 -150 480 -150 {lab=in_p}
N 480 -150 480 -120 {lab=in_p}
C {sg13g2_pr/cap_cmim.sym} 480 -90 0 0 {name=CKp model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 480 -60 540 -60 {lab=ck_p}
N 540 -280 540 -120 {lab=vck}
C {sg13g2_pr/rppd.sym} 540 -90 0 0 {name=RKp w=0.5e-6 l=19.19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -60 0 1 {name=l18 sig_type=std_logic lab=ck_p}
C {capa.sym} 510 -30 0 0 {name=Cw1 m=1 value=4f}
C {lab_pin.sym} 510 0 0 0 {name=l19 sig_type=std_logic lab=gnd}
N 600 -150 640 -150 {lab=in_n}
N 640 -150 640 -120 {lab=in_n}
C {sg13g2_pr/cap_cmim.sym} 640 -90 0 0 {name=CKn model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 640 -60 700 -60 {lab=ck_n}
N 700 -280 700 -120 {lab=vck}
C {sg13g2_pr/rppd.sym} 700 -90 0 0 {name=RKn w=0.5e-6 l=19.19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -60 0 1 {name=l20 sig_type=std_logic lab=ck_n}
C {capa.sym} 670 -30 0 0 {name=Cw2 m=1 value=4f}
C {lab_pin.sym} 670 0 0 0 {name=l21 sig_type=std_logic lab=gnd}
T {150 fF against 50 fF of gate;
the clock run to both latches} 440 40 0 0 0.2 0.2 {}

T {master latch, held by f} 880 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 840 -320 0 0 {name=RLMn w=1.0e-6 l=1.95e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1080 -320 0 0 {name=RLMp w=1.0e-6 l=1.95e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 840 -400 840 -350 {lab=vdd}
N 1080 -400 1080 -350 {lab=vdd}
T {520 Ohm x 0.8 mA: 0.42 V swing,
enough to switch cml_div2's clock} 880 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 820 -200 0 0 {name=QDMp model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 920 -200 0 1 {name=QDMn model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 1000 -200 0 0 {name=QKMp model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 1100 -200 0 1 {name=QKMn model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 840 -200 0 1 {name=l22 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 900 -200 0 0 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 -200 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1080 -200 0 0 {name=l25 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 800 -200 0 0 {name=l26 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 940 -200 0 1 {name=l27 sig_type=std_logic lab=out_p}
N 840 -290 840 -250 {lab=m_n}
N 840 -250 840 -230 {lab=m_n}
N 840 -250 1020 -250 {lab=m_n}
C {lab_wire.sym} 950 -250 0 0 {name=w6 sig_type=std_logic lab=m_n}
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
T {cross pair, Nx=4 for 0.4 mA a side} 990 -160 0 0 0.2 0.2 {}
N 840 -170 840 -140 {lab=sdM}
N 900 -170 900 -140 {lab=sdM}
N 840 -140 870 -140 {lab=sdM}
C {lab_wire.sym} 850 -140 0 0 {name=w7 sig_type=std_logic lab=sdM}
N 870 -140 900 -140 {lab=sdM}
N 870 -140 870 -120 {lab=sdM}
N 1020 -170 1020 -140 {lab=skM}
N 1080 -170 1080 -140 {lab=skM}
N 1020 -140 1050 -140 {lab=skM}
C {lab_wire.sym} 1030 -140 0 0 {name=w8 sig_type=std_logic lab=skM}
N 1050 -140 1080 -140 {lab=skM}
N 1050 -140 1050 -120 {lab=skM}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -90 0 0 {name=MCMt l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1070 -90 0 1 {name=MCMh l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 -90 0 0 {name=l28 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1090 -90 0 1 {name=l29 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 870 -90 0 1 {name=l30 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1050 -90 0 0 {name=l31 sig_type=std_logic lab=gnd}
T {clock pair} 900 -100 0 0 0.2 0.2 {}
N 1080 -140 1130 -140 {lab=skM}
N 1130 -140 1130 -120 {lab=skM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -90 0 1 {name=MFM l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -90 0 1 {name=l32 sig_type=std_logic lab=f}
C {lab_pin.sym} 1130 -90 0 0 {name=l33 sig_type=std_logic lab=gnd}
N 1130 -60 1130 -40 {lab=tM}
T {force: f at vdd sits about 0.4 V over the
clock, takes the tail from the data
pair and holds the master for one
transparent phase (one input cycle);
f is 0 V when idle} 1180 -130 0 0 0.2 0.2 {}
N 870 -60 870 -40 {lab=tM}
N 1050 -60 1050 -40 {lab=tM}
N 870 -40 960 -40 {lab=tM}
C {lab_wire.sym} 910 -40 0 0 {name=w9 sig_type=std_logic lab=tM}
N 960 -40 1050 -40 {lab=tM}
N 1050 -40 1130 -40 {lab=tM}
N 960 -40 960 -20 {lab=tM}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 10 0 0 {name=MTM l=0.3u w=5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 10 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 960 40 0 0 {name=l35 sig_type=std_logic lab=gnd}
N 920 10 920 200 {lab=vbn}
T {NMOS tail, 16 units: 0.8 mA} 980 60 0 0 0.2 0.2 {}
N 1080 -270 1200 -270 {lab=m_p}
C {lab_wire.sym} 1130 -270 0 0 {name=w10 sig_type=std_logic lab=m_p}
N 1200 -270 1200 -200 {lab=m_p}
N 1200 -200 1300 -200 {lab=m_p}
C {capa.sym} 1160 -240 0 0 {name=Cw9 m=1 value=1.0f}
C {lab_pin.sym} 1160 -210 0 0 {name=l36 sig_type=std_logic lab=gnd}
N 1120 -250 1120 -300 {lab=m_n}
N 1120 -300 1440 -300 {lab=m_n}
N 1440 -300 1440 -200 {lab=m_n}

T {slave latch} 1380 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1340 -320 0 0 {name=RLSn w=1.0e-6 l=1.95e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1580 -320 0 0 {name=RLSp w=1.0e-6 l=1.95e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1340 -400 1340 -350 {lab=vdd}
N 1580 -400 1580 -350 {lab=vdd}
C {sg13g2_pr/npn13G2.sym} 1320 -200 0 0 {name=QDSp model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 1420 -200 0 1 {name=QDSn model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 1500 -200 0 0 {name=QKSp model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 1600 -200 0 1 {name=QKSn model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1340 -200 0 1 {name=l37 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1400 -200 0 0 {name=l38 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 -200 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1580 -200 0 0 {name=l40 sig_type=std_logic lab=gnd}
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
C {lab_wire.sym} 1350 -140 0 0 {name=w11 sig_type=std_logic lab=sdS}
N 1370 -140 1400 -140 {lab=sdS}
N 1370 -140 1370 -120 {lab=sdS}
N 1520 -170 1520 -140 {lab=skS}
N 1580 -170 1580 -140 {lab=skS}
N 1520 -140 1550 -140 {lab=skS}
C {lab_wire.sym} 1530 -140 0 0 {name=w12 sig_type=std_logic lab=skS}
N 1550 -140 1580 -140 {lab=skS}
N 1550 -140 1550 -120 {lab=skS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -90 0 0 {name=MCSt l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1570 -90 0 1 {name=MCSh l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 -90 0 0 {name=l41 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1590 -90 0 1 {name=l42 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1370 -90 0 1 {name=l43 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1550 -90 0 0 {name=l44 sig_type=std_logic lab=gnd}
N 1370 -60 1370 -40 {lab=tS}
N 1550 -60 1550 -40 {lab=tS}
N 1370 -40 1460 -40 {lab=tS}
C {lab_wire.sym} 1410 -40 0 0 {name=w13 sig_type=std_logic lab=tS}
N 1460 -40 1550 -40 {lab=tS}
N 1460 -40 1460 -20 {lab=tS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 10 0 0 {name=MTS l=0.3u w=5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 10 0 1 {name=l45 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1460 40 0 0 {name=l46 sig_type=std_logic lab=gnd}
N 1420 10 1420 200 {lab=vbn}
T {same as the master, without the force} 1480 60 0 0 0.2 0.2 {}
N 1580 -290 1700 -290 {lab=out_p}
N 1620 -250 1700 -250 {lab=out_n}
C {capa.sym} 1660 -260 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 1660 -230 0 0 {name=l47 sig_type=std_logic lab=gnd}
C {capa.sym} 1680 -220 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 1680 -190 0 0 {name=l48 sig_type=std_logic lab=gnd}
T {wire loads: the run to cml_div2 and back to the master} 1500 -150 0 0 0.2 0.2 {}

T {hold enable, on vdd_logic} 0 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l50 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 20 700 0 1 {name=l51 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 20 800 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 830 0 0 {name=l53 sig_type=std_logic lab=gnd}
N -20 700 -20 800 {lab=hold}
N -100 750 -20 750 {lab=hold}
N 20 730 20 750 {lab=hb}
N 20 750 20 770 {lab=hb}
N 20 750 100 750 {lab=hb}
C {lab_wire.sym} 60 750 0 0 {name=w20 sig_type=std_logic lab=hb}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 700 0 0 {name=MPE l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 800 0 0 {name=MNE l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 670 0 0 {name=l54 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 140 700 0 1 {name=l55 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 140 800 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 140 830 0 0 {name=l57 sig_type=std_logic lab=gnd}
N 100 700 100 800 {lab=hb}
N 140 730 140 750 {lab=hd}
N 140 750 140 770 {lab=hd}
N 140 750 180 750 {lab=hd}
C {lab_pin.sym} 180 750 0 1 {name=l58 sig_type=std_logic lab=hd}
T {twice minimum: hd drives both RC loads;
the other inverters are minimum, their
edges need only be clean within a ns} -80 590 0 0 0.2 0.2 {}

T {late enable for vf} 220 560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 240 700 0 0 {name=RD w=0.5e-6 l=37e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 670 0 0 {name=l59 sig_type=std_logic lab=hd}
N 240 730 240 760 {lab=dr}
C {sg13g2_pr/cap_cmim.sym} 240 790 0 0 {name=CD model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 820 0 0 {name=l60 sig_type=std_logic lab=gnd}
N 240 760 300 760 {lab=dr}
T {20 kOhm x 100 fF: ed about 2 ns after hold} 200 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 700 0 0 {name=MPD1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 670 0 0 {name=l61 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 340 700 0 1 {name=l62 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 340 800 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 340 830 0 0 {name=l64 sig_type=std_logic lab=gnd}
N 300 700 300 800 {lab=dr}
N 340 730 340 750 {lab=edb}
N 340 750 340 770 {lab=edb}
N 340 750 400 750 {lab=edb}
C {lab_wire.sym} 370 750 0 0 {name=w21 sig_type=std_logic lab=edb}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 700 0 0 {name=MPD2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=MND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 670 0 0 {name=l65 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 440 700 0 1 {name=l66 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 440 800 0 1 {name=l67 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 830 0 0 {name=l68 sig_type=std_logic lab=gnd}
N 400 700 400 800 {lab=edb}
N 440 730 440 750 {lab=ed}
N 440 750 440 770 {lab=ed}
N 440 750 480 750 {lab=ed}
C {lab_pin.sym} 480 750 0 1 {name=l69 sig_type=std_logic lab=ed}

T {delayed hold into the synchroniser} 520 560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 540 700 0 0 {name=RT w=0.5e-6 l=37e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 670 0 0 {name=l70 sig_type=std_logic lab=hd}
N 540 730 540 760 {lab=tr}
C {sg13g2_pr/cap_cmim.sym} 540 790 0 0 {name=CT model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 820 0 0 {name=l71 sig_type=std_logic lab=gnd}
N 540 760 600 760 {lab=tr}
T {20 kOhm x 180 fF: t about 3.5 ns
after hold, once vf is up} 500 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 700 0 0 {name=MPT1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=MNT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 670 0 0 {name=l72 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 640 700 0 1 {name=l73 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 640 800 0 1 {name=l74 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 640 830 0 0 {name=l75 sig_type=std_logic lab=gnd}
N 600 700 600 800 {lab=tr}
N 640 730 640 750 {lab=tb}
N 640 750 640 770 {lab=tb}
N 640 750 700 750 {lab=tb}
C {lab_wire.sym} 670 750 0 0 {name=w22 sig_type=std_logic lab=tb}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 700 0 0 {name=MPT2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MNT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 670 0 0 {name=l76 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 740 700 0 1 {name=l77 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 740 800 0 1 {name=l78 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 740 830 0 0 {name=l79 sig_type=std_logic lab=gnd}
N 700 700 700 800 {lab=tb}
N 740 730 740 750 {lab=t}
N 740 750 740 770 {lab=t}
N 740 750 940 750 {lab=t}
C {lab_wire.sym} 840 750 0 0 {name=w23 sig_type=std_logic lab=t}
N 940 750 940 800 {lab=t}
N 940 800 1000 800 {lab=t}

T {vbh switch drive, hd or ed to vdd level} -100 880 0 0 0.3 0.3 {}
T {weak pmos against 1 to 2 um nmos, so the pair always flips;
hs rises with hd and falls with ed, about 2 ns after hold,
so the tails outlast vf at both ends of a hold} -100 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 950 0 0 {name=MHQn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 950 0 1 {name=MHQp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 920 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 950 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 920 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 950 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1050 0 0 {name=MHN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1050 0 1 {name=MHP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l84 sig_type=std_logic lab=hd}
C {lab_pin.sym} 220 1050 0 1 {name=l85 sig_type=std_logic lab=hb}
C {lab_pin.sym} 60 1050 0 1 {name=l86 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 60 1080 0 0 {name=l87 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 180 1050 0 0 {name=l88 sig_type=std_logic lab=gnd}
N 180 1080 180 1120 {lab=hsm}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1150 0 1 {name=MHP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1150 0 1 {name=l89 sig_type=std_logic lab=edb}
C {lab_pin.sym} 180 1150 0 0 {name=l112 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 180 1180 0 0 {name=l113 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 1050 0 0 {name=MHN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 1050 0 0 {name=l114 sig_type=std_logic lab=ed}
C {lab_pin.sym} -60 1050 0 1 {name=l115 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -60 1080 0 0 {name=l116 sig_type=std_logic lab=gnd}
N -60 1020 -60 1000 {lab=hs_n}
N -60 1000 60 1000 {lab=hs_n}
N 60 980 60 1000 {lab=hs_n}
N 60 1000 60 1020 {lab=hs_n}
N 180 980 180 1000 {lab=hs}
N 180 1000 180 1020 {lab=hs}
N 20 950 20 910 {lab=hs}
N 20 910 120 910 {lab=hs}
N 120 910 120 1000 {lab=hs}
N 120 1000 180 1000 {lab=hs}
N 220 950 220 890 {lab=hs_n}
N 220 890 100 890 {lab=hs_n}
N 100 890 100 1000 {lab=hs_n}
N 100 1000 60 1000 {lab=hs_n}
C {lab_wire.sym} 80 1000 0 0 {name=w25 sig_type=std_logic lab=hs_n}
N 180 1000 260 1000 {lab=hs}
C {lab_pin.sym} 260 1000 0 1 {name=l90 sig_type=std_logic lab=hs}

T {vf: on after ed, off with hd} 400 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 950 0 0 {name=MLQn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 950 0 1 {name=MLQp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 920 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 950 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 920 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 950 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1050 0 0 {name=MLNa l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1150 0 0 {name=MLNb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1050 0 1 {name=MLPa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1050 0 1 {name=MLPb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1050 0 0 {name=l95 sig_type=std_logic lab=hd}
C {lab_pin.sym} 420 1150 0 0 {name=l96 sig_type=std_logic lab=ed}
C {lab_pin.sym} 620 1050 0 1 {name=l97 sig_type=std_logic lab=hb}
C {lab_pin.sym} 720 1050 0 1 {name=l98 sig_type=std_logic lab=edb}
C {lab_pin.sym} 460 1050 0 1 {name=l99 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 460 1150 0 1 {name=l100 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 460 1180 0 0 {name=l101 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 580 1050 0 0 {name=l102 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 580 1080 0 0 {name=l103 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 680 1050 0 0 {name=l104 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 680 1080 0 0 {name=l105 sig_type=std_logic lab=gnd}
N 460 1080 460 1120 {lab=lsm}
N 460 980 460 1000 {lab=ls_n}
N 460 1000 460 1020 {lab=ls_n}
N 580 980 580 1000 {lab=ls_p}
N 580 1000 580 1020 {lab=ls_p}
N 580 1000 680 1000 {lab=ls_p}
N 680 1000 680 1020 {lab=ls_p}
N 420 950 420 910 {lab=ls_p}
N 420 910 520 910 {lab=ls_p}
N 520 910 520 1000 {lab=ls_p}
N 520 1000 580 1000 {lab=ls_p}
N 620 950 620 890 {lab=ls_n}
N 620 890 500 890 {lab=ls_n}
N 500 890 500 1000 {lab=ls_n}
N 500 1000 460 1000 {lab=ls_n}
C {lab_wire.sym} 480 1000 0 0 {name=w24 sig_type=std_logic lab=ls_n}
T {ls_n falls only while hd and ed
are both high} 400 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 950 0 0 {name=MPF l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1050 0 0 {name=MNF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 920 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 950 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 1050 0 1 {name=l108 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 840 1080 0 0 {name=l109 sig_type=std_logic lab=gnd}
N 800 950 800 1050 {lab=ls_n}
C {lab_pin.sym} 800 1000 0 0 {name=l110 sig_type=std_logic lab=ls_n}
N 840 980 840 1000 {lab=vf}
N 840 1000 840 1020 {lab=vf}
N 840 1000 900 1000 {lab=vf}
C {lab_pin.sym} 900 1000 0 1 {name=l111 sig_type=std_logic lab=vf}
T {12 um: under 0.1 V drop
at 0.7 mA} 780 1100 0 0 0.2 0.2 {}

T {synchroniser: Y1-Y2 then Y3-Y4, one input cycle apart} 1000 540 0 0 0.3 0.3 {}
N 950 600 2900 600 {lab=vdd}
C {lab_pin.sym} 950 600 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1230 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1230 0 0 {name=l121 sig_type=std_logic lab=hs_n}
C {lab_pin.sym} 900 1230 0 1 {name=l122 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 900 1260 0 0 {name=l123 sig_type=std_logic lab=gnd}
N 900 1200 3120 1200 {lab=vbh}
C {lab_wire.sym} 1000 1200 0 0 {name=w30 sig_type=std_logic lab=vbh}
T {holds the hold tails off} 760 1290 0 0 0.2 0.2 {}

T {Y1 samples t, open while in_p is high} 1000 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 680 0 0 {name=RLY1n w=1.0e-6 l=15.21e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1280 680 0 0 {name=RLY1p w=1.0e-6 l=15.21e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1040 600 1040 650 {lab=vdd}
N 1280 600 1280 650 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 800 0 0 {name=MDY1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 800 0 1 {name=MDY1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=QKY1p model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1300 800 0 1 {name=QKY1n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1040 800 0 1 {name=l124 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1100 800 0 0 {name=l125 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 800 0 1 {name=l126 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1280 800 0 0 {name=l127 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1140 800 0 1 {name=l128 sig_type=std_logic lab=tb}
T {NMOS inputs take t and tb at CMOS levels} 1000 840 0 0 0.2 0.2 {}
N 1040 710 1040 750 {lab=y1_n}
N 1040 750 1040 770 {lab=y1_n}
N 1040 750 1220 750 {lab=y1_n}
N 1220 750 1220 770 {lab=y1_n}
N 1220 750 1320 750 {lab=y1_n}
N 1320 750 1320 800 {lab=y1_n}
N 1280 710 1280 730 {lab=y1_p}
N 1280 730 1280 770 {lab=y1_p}
N 1100 730 1180 730 {lab=y1_p}
N 1180 730 1280 730 {lab=y1_p}
N 1100 730 1100 770 {lab=y1_p}
N 1180 730 1180 800 {lab=y1_p}
N 1040 830 1040 860 {lab=sdY1}
N 1100 830 1100 860 {lab=sdY1}
N 1040 860 1070 860 {lab=sdY1}
N 1070 860 1100 860 {lab=sdY1}
N 1070 860 1070 880 {lab=sdY1}
N 1220 830 1220 860 {lab=skY1}
N 1280 830 1280 860 {lab=skY1}
N 1220 860 1250 860 {lab=skY1}
N 1250 860 1280 860 {lab=skY1}
N 1250 860 1250 880 {lab=skY1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 910 0 0 {name=MCY1t l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1270 910 0 1 {name=MCY1h l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 910 0 0 {name=l129 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1290 910 0 1 {name=l130 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1070 910 0 1 {name=l131 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1250 910 0 0 {name=l132 sig_type=std_logic lab=gnd}
N 1070 940 1070 960 {lab=tY1}
N 1250 940 1250 960 {lab=tY1}
N 1070 960 1160 960 {lab=tY1}
N 1160 960 1250 960 {lab=tY1}
N 1160 960 1160 980 {lab=tY1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1010 0 0 {name=MTY1 l=0.3u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1010 0 1 {name=l133 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1160 1040 0 0 {name=l134 sig_type=std_logic lab=gnd}
N 1120 1010 1120 1200 {lab=vbh}
T {0.1 mA, 4 kOhm} 1180 1060 0 0 0.2 0.2 {}
N 1280 730 1360 730 {lab=y1_p}
N 1360 730 1360 800 {lab=y1_p}
N 1360 800 1400 800 {lab=y1_p}
N 1320 750 1320 700 {lab=y1_n}
N 1320 700 1540 700 {lab=y1_n}
N 1540 700 1540 800 {lab=y1_n}

T {Y2, open while in_n is high} 1400 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 680 0 0 {name=RLY2n w=1.0e-6 l=7.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1680 680 0 0 {name=RLY2p w=1.0e-6 l=7.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1440 600 1440 650 {lab=vdd}
N 1680 600 1680 650 {lab=vdd}
C {sg13g2_pr/npn13G2.sym} 1420 800 0 0 {name=QDY2p model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1520 800 0 1 {name=QDY2n model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1600 800 0 0 {name=QKY2p model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1700 800 0 1 {name=QKY2n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1440 800 0 1 {name=l135 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1500 800 0 0 {name=l136 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1620 800 0 1 {name=l137 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1680 800 0 0 {name=l138 sig_type=std_logic lab=gnd}
N 1440 710 1440 750 {lab=y2_n}
N 1440 750 1440 770 {lab=y2_n}
N 1440 750 1620 750 {lab=y2_n}
N 1620 750 1620 770 {lab=y2_n}
N 1620 750 1720 750 {lab=y2_n}
N 1720 750 1720 800 {lab=y2_n}
N 1680 710 1680 730 {lab=y2_p}
N 1680 730 1680 770 {lab=y2_p}
N 1500 730 1580 730 {lab=y2_p}
N 1580 730 1680 730 {lab=y2_p}
N 1500 730 1500 770 {lab=y2_p}
N 1580 730 1580 800 {lab=y2_p}
N 1440 830 1440 860 {lab=sdY2}
N 1500 830 1500 860 {lab=sdY2}
N 1440 860 1470 860 {lab=sdY2}
N 1470 860 1500 860 {lab=sdY2}
N 1470 860 1470 880 {lab=sdY2}
N 1620 830 1620 860 {lab=skY2}
N 1680 830 1680 860 {lab=skY2}
N 1620 860 1650 860 {lab=skY2}
N 1650 860 1680 860 {lab=skY2}
N 1650 860 1650 880 {lab=skY2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 910 0 0 {name=MCY2t l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1670 910 0 1 {name=MCY2h l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 910 0 0 {name=l139 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1690 910 0 1 {name=l140 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1470 910 0 1 {name=l141 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1650 910 0 0 {name=l142 sig_type=std_logic lab=gnd}
N 1470 940 1470 960 {lab=tY2}
N 1650 940 1650 960 {lab=tY2}
N 1470 960 1560 960 {lab=tY2}
N 1560 960 1650 960 {lab=tY2}
N 1560 960 1560 980 {lab=tY2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1010 0 0 {name=MTY2 l=0.3u w=5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1010 0 1 {name=l143 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1560 1040 0 0 {name=l144 sig_type=std_logic lab=gnd}
N 1520 1010 1520 1200 {lab=vbh}
T {0.2 mA, 2 kOhm: it drives
Y3 and the xor} 1580 1060 0 0 0.2 0.2 {}
N 1680 730 1760 730 {lab=y2_p}
C {lab_wire.sym} 1700 730 0 0 {name=w31 sig_type=std_logic lab=y2_p}
N 1760 730 1760 800 {lab=y2_p}
N 1760 800 1800 800 {lab=y2_p}
N 1720 750 1720 700 {lab=y2_n}
N 1720 700 1940 700 {lab=y2_n}
C {lab_wire.sym} 1800 700 0 0 {name=w32 sig_type=std_logic lab=y2_n}
N 1940 700 1940 800 {lab=y2_n}
C {capa.sym} 1740 760 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 1740 790 0 0 {name=l145 sig_type=std_logic lab=gnd}
C {capa.sym} 1860 730 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 1860 760 0 0 {name=l146 sig_type=std_logic lab=gnd}

T {Y3, open while in_p is high} 1800 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1840 680 0 0 {name=RLY3n w=1.0e-6 l=15.21e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2080 680 0 0 {name=RLY3p w=1.0e-6 l=15.21e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1840 600 1840 650 {lab=vdd}
N 2080 600 2080 650 {lab=vdd}
C {sg13g2_pr/npn13G2.sym} 1820 800 0 0 {name=QDY3p model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1920 800 0 1 {name=QDY3n model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2000 800 0 0 {name=QKY3p model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2100 800 0 1 {name=QKY3n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 800 0 1 {name=l150 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1900 800 0 0 {name=l151 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2020 800 0 1 {name=l152 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2080 800 0 0 {name=l153 sig_type=std_logic lab=gnd}
N 1840 710 1840 750 {lab=y3_n}
N 1840 750 1840 770 {lab=y3_n}
N 1840 750 2020 750 {lab=y3_n}
N 2020 750 2020 770 {lab=y3_n}
N 2020 750 2120 750 {lab=y3_n}
N 2120 750 2120 800 {lab=y3_n}
N 2080 710 2080 730 {lab=y3_p}
N 2080 730 2080 770 {lab=y3_p}
N 1900 730 1980 730 {lab=y3_p}
N 1980 730 2080 730 {lab=y3_p}
N 1900 730 1900 770 {lab=y3_p}
N 1980 730 1980 800 {lab=y3_p}
N 1840 830 1840 860 {lab=sdY3}
N 1900 830 1900 860 {lab=sdY3}
N 1840 860 1870 860 {lab=sdY3}
N 1870 860 1900 860 {lab=sdY3}
N 1870 860 1870 880 {lab=sdY3}
N 2020 830 2020 860 {lab=skY3}
N 2080 830 2080 860 {lab=skY3}
N 2020 860 2050 860 {lab=skY3}
N 2050 860 2080 860 {lab=skY3}
N 2050 860 2050 880 {lab=skY3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 910 0 0 {name=MCY3t l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2070 910 0 1 {name=MCY3h l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 910 0 0 {name=l154 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 2090 910 0 1 {name=l155 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1870 910 0 1 {name=l156 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2050 910 0 0 {name=l157 sig_type=std_logic lab=gnd}
N 1870 940 1870 960 {lab=tY3}
N 2050 940 2050 960 {lab=tY3}
N 1870 960 1960 960 {lab=tY3}
N 1960 960 2050 960 {lab=tY3}
N 1960 960 1960 980 {lab=tY3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1010 0 0 {name=MTY3 l=0.3u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 1010 0 1 {name=l158 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1960 1040 0 0 {name=l159 sig_type=std_logic lab=gnd}
N 1920 1010 1920 1200 {lab=vbh}
T {as Y1} 1980 1060 0 0 0.2 0.2 {}
N 2080 730 2160 730 {lab=y3_p}
N 2160 730 2160 800 {lab=y3_p}
N 2160 800 2200 800 {lab=y3_p}
N 2120 750 2120 700 {lab=y3_n}
N 2120 700 2340 700 {lab=y3_n}
N 2340 700 2340 800 {lab=y3_n}

T {Y4, open while in_n is high} 2200 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 680 0 0 {name=RLY4n w=1.0e-6 l=7.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2480 680 0 0 {name=RLY4p w=1.0e-6 l=7.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 2240 600 2240 650 {lab=vdd}
N 2480 600 2480 650 {lab=vdd}
C {sg13g2_pr/npn13G2.sym} 2220 800 0 0 {name=QDY4p model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2320 800 0 1 {name=QDY4n model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2400 800 0 0 {name=QKY4p model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2500 800 0 1 {name=QKY4n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2240 800 0 1 {name=l160 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2300 800 0 0 {name=l161 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2420 800 0 1 {name=l162 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2480 800 0 0 {name=l163 sig_type=std_logic lab=gnd}
N 2240 710 2240 750 {lab=y4_n}
N 2240 750 2240 770 {lab=y4_n}
N 2240 750 2420 750 {lab=y4_n}
C {lab_wire.sym} 2260 750 0 0 {name=w33 sig_type=std_logic lab=y4_n}
N 2420 750 2420 770 {lab=y4_n}
N 2420 750 2520 750 {lab=y4_n}
N 2520 750 2520 800 {lab=y4_n}
N 2480 710 2480 730 {lab=y4_p}
N 2480 730 2480 770 {lab=y4_p}
N 2300 730 2380 730 {lab=y4_p}
N 2380 730 2480 730 {lab=y4_p}
C {lab_wire.sym} 2440 730 0 0 {name=w34 sig_type=std_logic lab=y4_p}
N 2300 730 2300 770 {lab=y4_p}
N 2380 730 2380 800 {lab=y4_p}
N 2240 830 2240 860 {lab=sdY4}
N 2300 830 2300 860 {lab=sdY4}
N 2240 860 2270 860 {lab=sdY4}
N 2270 860 2300 860 {lab=sdY4}
N 2270 860 2270 880 {lab=sdY4}
N 2420 830 2420 860 {lab=skY4}
N 2480 830 2480 860 {lab=skY4}
N 2420 860 2450 860 {lab=skY4}
N 2450 860 2480 860 {lab=skY4}
N 2450 860 2450 880 {lab=skY4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 910 0 0 {name=MCY4t l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2470 910 0 1 {name=MCY4h l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 910 0 0 {name=l164 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 2490 910 0 1 {name=l165 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 2270 910 0 1 {name=l166 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2450 910 0 0 {name=l167 sig_type=std_logic lab=gnd}
N 2270 940 2270 960 {lab=tY4}
N 2450 940 2450 960 {lab=tY4}
N 2270 960 2360 960 {lab=tY4}
N 2360 960 2450 960 {lab=tY4}
N 2360 960 2360 980 {lab=tY4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1010 0 0 {name=MTY4 l=0.3u w=5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1010 0 1 {name=l168 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2360 1040 0 0 {name=l169 sig_type=std_logic lab=gnd}
N 2320 1010 2320 1200 {lab=vbh}
T {as Y2} 2380 1060 0 0 0.2 0.2 {}

T {xor of y2 and y4: high for one input cycle after t changes} 2600 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2640 680 0 0 {name=RLXn w=1.0e-6 l=9.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2880 680 0 0 {name=RLXp w=1.0e-6 l=9.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 2640 600 2640 650 {lab=vdd}
N 2880 600 2880 650 {lab=vdd}
T {2.5 kOhm x 0.2 mA: 0.5 V
into Y5's NMOS pair} 2660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 800 0 0 {name=MAXp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 800 0 1 {name=MAXn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MBXn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 800 0 1 {name=MBXp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 800 0 0 {name=l170 sig_type=std_logic lab=y2_p}
C {lab_pin.sym} 2740 800 0 1 {name=l171 sig_type=std_logic lab=y2_n}
C {lab_pin.sym} 2780 800 0 0 {name=l172 sig_type=std_logic lab=y2_n}
C {lab_pin.sym} 2920 800 0 1 {name=l173 sig_type=std_logic lab=y2_p}
C {lab_pin.sym} 2640 800 0 1 {name=l174 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2700 800 0 0 {name=l175 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2820 800 0 1 {name=l176 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2880 800 0 0 {name=l177 sig_type=std_logic lab=gnd}
N 2640 710 2640 750 {lab=p_n}
N 2640 750 2640 770 {lab=p_n}
N 2640 750 2820 750 {lab=p_n}
N 2820 750 2820 770 {lab=p_n}
N 2880 710 2880 730 {lab=p_p}
N 2880 730 2880 770 {lab=p_p}
N 2700 730 2880 730 {lab=p_p}
N 2700 730 2700 770 {lab=p_p}
N 2640 830 2640 860 {lab=saX}
N 2700 830 2700 860 {lab=saX}
N 2640 860 2670 860 {lab=saX}
N 2670 860 2700 860 {lab=saX}
N 2670 860 2670 880 {lab=saX}
N 2820 830 2820 860 {lab=sbX}
N 2880 830 2880 860 {lab=sbX}
N 2820 860 2850 860 {lab=sbX}
N 2850 860 2880 860 {lab=sbX}
N 2850 860 2850 880 {lab=sbX}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 910 0 0 {name=MSXa l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2870 910 0 1 {name=MSXb l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2630 910 0 0 {name=l178 sig_type=std_logic lab=y4_n}
C {lab_pin.sym} 2890 910 0 1 {name=l179 sig_type=std_logic lab=y4_p}
C {lab_pin.sym} 2670 910 0 1 {name=l180 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2850 910 0 0 {name=l181 sig_type=std_logic lab=gnd}
T {select pair on y4} 2660 940 0 0 0.2 0.2 {}
N 2670 940 2670 960 {lab=tX}
N 2850 940 2850 960 {lab=tX}
N 2670 960 2760 960 {lab=tX}
N 2760 960 2850 960 {lab=tX}
N 2760 960 2760 980 {lab=tX}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 1010 0 0 {name=MTX l=0.3u w=5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 1010 0 1 {name=l182 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2760 1040 0 0 {name=l183 sig_type=std_logic lab=gnd}
N 2720 1010 2720 1200 {lab=vbh}
N 2880 730 2960 730 {lab=p_p}
N 2960 730 2960 800 {lab=p_p}
N 2960 800 3000 800 {lab=p_p}
N 2820 750 2820 700 {lab=p_n}
N 2820 700 3140 700 {lab=p_n}
N 3140 700 3140 800 {lab=p_n}

T {Y5 retimes the xor into f, open while in_p is high; all NMOS so that its inputs
may sit at vdd while vf is at 0 V} 3000 520 0 0 0.2 0.2 {}
N 3040 630 3280 630 {lab=vf}
C {lab_wire.sym} 3160 630 0 0 {name=w35 sig_type=std_logic lab=vf}
N 3040 630 3040 650 {lab=vf}
N 3280 630 3280 650 {lab=vf}
C {sg13g2_pr/rppd.sym} 3040 680 0 0 {name=RLY5n w=1.0e-6 l=3.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3280 680 0 0 {name=RLY5p w=1.0e-6 l=3.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {1 kOhm x 0.7 mA: f swings to vdd - 0.7 V,
under the clock's low level} 3060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 800 0 0 {name=MDY5p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 800 0 1 {name=MDY5n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 800 0 0 {name=MKY5p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 800 0 1 {name=MKY5n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3040 800 0 1 {name=l184 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3100 800 0 0 {name=l185 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3220 800 0 1 {name=l186 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3280 800 0 0 {name=l187 sig_type=std_logic lab=gnd}
N 3040 710 3040 750 {lab=f_n}
N 3040 750 3040 770 {lab=f_n}
N 3040 750 3220 750 {lab=f_n}
N 3220 750 3220 770 {lab=f_n}
N 3220 750 3320 750 {lab=f_n}
N 3320 750 3320 800 {lab=f_n}
N 3280 710 3280 730 {lab=f}
N 3280 730 3280 770 {lab=f}
N 3100 730 3180 730 {lab=f}
N 3180 730 3280 730 {lab=f}
N 3100 730 3100 770 {lab=f}
N 3180 730 3180 800 {lab=f}
N 3040 830 3040 860 {lab=sdY5}
N 3100 830 3100 860 {lab=sdY5}
N 3040 860 3070 860 {lab=sdY5}
N 3070 860 3100 860 {lab=sdY5}
N 3070 860 3070 880 {lab=sdY5}
N 3220 830 3220 860 {lab=skY5}
N 3280 830 3280 860 {lab=skY5}
N 3220 860 3250 860 {lab=skY5}
N 3250 860 3280 860 {lab=skY5}
N 3250 860 3250 880 {lab=skY5}
C {sg13g2_pr/sg13_lv_nmos.sym} 3050 910 0 0 {name=MCY5t l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3270 910 0 1 {name=MCY5h l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3030 910 0 0 {name=l188 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 3290 910 0 1 {name=l189 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 3070 910 0 1 {name=l190 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3250 910 0 0 {name=l191 sig_type=std_logic lab=gnd}
N 3070 940 3070 960 {lab=tY5}
N 3250 940 3250 960 {lab=tY5}
N 3070 960 3160 960 {lab=tY5}
N 3160 960 3250 960 {lab=tY5}
N 3160 960 3160 980 {lab=tY5}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 1010 0 0 {name=MTY5 l=0.3u w=5u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 1010 0 1 {name=l192 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3160 1040 0 0 {name=l193 sig_type=std_logic lab=gnd}
N 3120 1010 3120 1200 {lab=vbh}
T {0.7 mA: f settles inside the
half cycle after in_p rises} 3180 1060 0 0 0.2 0.2 {}
N 3280 730 3360 730 {lab=f}
C {lab_pin.sym} 3360 730 0 1 {name=l194 sig_type=std_logic lab=f}
C {capa.sym} 3360 760 0 0 {name=Cw7 m=1 value=5f}
C {lab_pin.sym} 3360 790 0 0 {name=l195 sig_type=std_logic lab=gnd}
T {f runs back to the master} 3300 820 0 0 0.2 0.2 {}
C {capa.sym} 3440 880 0 0 {name=Cw8 m=1 value=5f}
C {lab_pin.sym} 3440 850 0 0 {name=l196 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 3440 910 0 0 {name=l197 sig_type=std_logic lab=gnd}
C {capa.sym} 3520 880 0 0 {name=Cw10 m=1 value=5f}
C {lab_pin.sym} 3520 850 0 0 {name=l198 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 3520 910 0 0 {name=l199 sig_type=std_logic lab=gnd}
T {in_p and in_n run to every hold latch} 3400 940 0 0 0.2 0.2 {}
