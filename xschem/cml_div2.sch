v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -200 40 0 0 {name=p2 lab=in_n}
C {opin.sym} -200 80 0 0 {name=p3 lab=out_p}
C {opin.sym} -200 120 0 0 {name=p4 lab=out_n}
C {ipin.sym} -200 160 0 0 {name=p5 lab=ib_cml}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CKp model=cap_cmim w=8.94e-6 l=8.94e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l0c0 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 200 30 0 0 {name=l0c1 sig_type=std_logic lab=ck_p}
T {clock coupling} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 0 0 0 {name=RKp w=0.5e-6 l=19.19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -30 0 0 {name=l1p sig_type=std_logic lab=vck}
C {lab_pin.sym} 460 30 0 0 {name=l1m sig_type=std_logic lab=ck_p}
T {clock bias} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CKn model=cap_cmim w=8.94e-6 l=8.94e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l2c0 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 720 30 0 0 {name=l2c1 sig_type=std_logic lab=ck_n}
T {matches CKp} 660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 0 0 0 {name=RKn w=0.5e-6 l=19.19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -30 0 0 {name=l3p sig_type=std_logic lab=vck}
C {lab_pin.sym} 980 30 0 0 {name=l3m sig_type=std_logic lab=ck_n}
T {matches RKp} 920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 0 0 0 {name=RB1 w=1.0e-6 l=13.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -30 0 0 {name=l4p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 30 0 0 {name=l4m sig_type=std_logic lab=vck}
T {clock bias 0.35 V under vdd} 1180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RB2 w=1.0e-6 l=44.23e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l5p sig_type=std_logic lab=vck}
C {lab_pin.sym} 1500 30 0 0 {name=l5m sig_type=std_logic lab=gnd}
T {matches RB1} 1440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=CB model=cap_cmim w=14.14e-6 l=14.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l6c0 sig_type=std_logic lab=vck}
C {lab_pin.sym} 1760 30 0 0 {name=l6c1 sig_type=std_logic lab=gnd}
T {holds the clock bias} 1700 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 0 0 0 {name=RLMp w=1.0e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l7p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l7m sig_type=std_logic lab=m_p}
T {master load, 0.40 V swing} 1960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 260 0 0 {name=RLMn w=1.0e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 230 0 0 {name=l8p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 290 0 0 {name=l8m sig_type=std_logic lab=m_n}
T {matches RLMp} 140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 260 0 0 {name=QDMp model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 480 230 0 0 {name=l9c sig_type=std_logic lab=m_n}
C {lab_pin.sym} 440 260 0 0 {name=l9b sig_type=std_logic lab=out_n}
C {lab_pin.sym} 480 290 0 0 {name=l9e sig_type=std_logic lab=sdM}
C {lab_pin.sym} 480 260 0 0 {name=l9s sig_type=std_logic lab=gnd}
T {data pair} 400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 260 0 0 {name=QDMn model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 740 230 0 0 {name=l10c sig_type=std_logic lab=m_p}
C {lab_pin.sym} 700 260 0 0 {name=l10b sig_type=std_logic lab=out_p}
C {lab_pin.sym} 740 290 0 0 {name=l10e sig_type=std_logic lab=sdM}
C {lab_pin.sym} 740 260 0 0 {name=l10s sig_type=std_logic lab=gnd}
T {matches QDMp} 660 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 260 0 0 {name=QKMp model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1000 230 0 0 {name=l11c sig_type=std_logic lab=m_n}
C {lab_pin.sym} 960 260 0 0 {name=l11b sig_type=std_logic lab=m_p}
C {lab_pin.sym} 1000 290 0 0 {name=l11e sig_type=std_logic lab=skM}
C {lab_pin.sym} 1000 260 0 0 {name=l11s sig_type=std_logic lab=gnd}
T {latch pair} 920 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 260 0 0 {name=QKMn model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1260 230 0 0 {name=l12c sig_type=std_logic lab=m_p}
C {lab_pin.sym} 1220 260 0 0 {name=l12b sig_type=std_logic lab=m_n}
C {lab_pin.sym} 1260 290 0 0 {name=l12e sig_type=std_logic lab=skM}
C {lab_pin.sym} 1260 260 0 0 {name=l12s sig_type=std_logic lab=gnd}
T {matches QKMp} 1180 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MCMt l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l13d sig_type=std_logic lab=sdM}
C {lab_pin.sym} 1480 260 0 0 {name=l13g sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1520 290 0 0 {name=l13s sig_type=std_logic lab=tM}
C {lab_pin.sym} 1520 260 0 0 {name=l13b sig_type=std_logic lab=gnd}
T {clock pair} 1440 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 260 0 0 {name=MCMh l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 230 0 0 {name=l14d sig_type=std_logic lab=skM}
C {lab_pin.sym} 1740 260 0 0 {name=l14g sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1780 290 0 0 {name=l14s sig_type=std_logic lab=tM}
C {lab_pin.sym} 1780 260 0 0 {name=l14b sig_type=std_logic lab=gnd}
T {matches MCMt} 1700 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 260 0 0 {name=QTM model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2040 230 0 0 {name=l15c sig_type=std_logic lab=tM}
C {lab_pin.sym} 2000 260 0 0 {name=l15b sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 2040 290 0 0 {name=l15e sig_type=std_logic lab=tm_e}
C {lab_pin.sym} 2040 260 0 0 {name=l15s sig_type=std_logic lab=gnd}
T {4 x 100 uA tail, base on ib_cml} 1960 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 520 0 0 {name=RTM w=1.0e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 490 0 0 {name=l16p sig_type=std_logic lab=tm_e}
C {lab_pin.sym} 200 550 0 0 {name=l16m sig_type=std_logic lab=gnd}
T {2 kOhm / 4} 140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 520 0 0 {name=RLSp w=1.0e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 490 0 0 {name=l17p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 550 0 0 {name=l17m sig_type=std_logic lab=out_p}
T {slave load, 0.40 V swing} 400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 520 0 0 {name=RLSn w=1.0e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 490 0 0 {name=l18p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 550 0 0 {name=l18m sig_type=std_logic lab=out_n}
T {matches RLSp} 660 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 520 0 0 {name=QDSp model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1000 490 0 0 {name=l19c sig_type=std_logic lab=out_n}
C {lab_pin.sym} 960 520 0 0 {name=l19b sig_type=std_logic lab=m_p}
C {lab_pin.sym} 1000 550 0 0 {name=l19e sig_type=std_logic lab=sdS}
C {lab_pin.sym} 1000 520 0 0 {name=l19s sig_type=std_logic lab=gnd}
T {data pair} 920 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 520 0 0 {name=QDSn model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1260 490 0 0 {name=l20c sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1220 520 0 0 {name=l20b sig_type=std_logic lab=m_n}
C {lab_pin.sym} 1260 550 0 0 {name=l20e sig_type=std_logic lab=sdS}
C {lab_pin.sym} 1260 520 0 0 {name=l20s sig_type=std_logic lab=gnd}
T {matches QDSp} 1180 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 520 0 0 {name=QKSp model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 490 0 0 {name=l21c sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1480 520 0 0 {name=l21b sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1520 550 0 0 {name=l21e sig_type=std_logic lab=skS}
C {lab_pin.sym} 1520 520 0 0 {name=l21s sig_type=std_logic lab=gnd}
T {latch pair} 1440 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 520 0 0 {name=QKSn model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1780 490 0 0 {name=l22c sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1740 520 0 0 {name=l22b sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1780 550 0 0 {name=l22e sig_type=std_logic lab=skS}
C {lab_pin.sym} 1780 520 0 0 {name=l22s sig_type=std_logic lab=gnd}
T {matches QKSp} 1700 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 520 0 0 {name=MCSt l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 490 0 0 {name=l23d sig_type=std_logic lab=sdS}
C {lab_pin.sym} 2000 520 0 0 {name=l23g sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 2040 550 0 0 {name=l23s sig_type=std_logic lab=tS}
C {lab_pin.sym} 2040 520 0 0 {name=l23b sig_type=std_logic lab=gnd}
T {clock pair} 1960 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=MCSh l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l24d sig_type=std_logic lab=skS}
C {lab_pin.sym} 180 780 0 0 {name=l24g sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 220 810 0 0 {name=l24s sig_type=std_logic lab=tS}
C {lab_pin.sym} 220 780 0 0 {name=l24b sig_type=std_logic lab=gnd}
T {matches MCSt} 140 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 780 0 0 {name=QTS model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 480 750 0 0 {name=l25c sig_type=std_logic lab=tS}
C {lab_pin.sym} 440 780 0 0 {name=l25b sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 480 810 0 0 {name=l25e sig_type=std_logic lab=ts_e}
C {lab_pin.sym} 480 780 0 0 {name=l25s sig_type=std_logic lab=gnd}
T {4 x 100 uA tail, base on ib_cml} 400 825 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 780 0 0 {name=RTS w=1.0e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 750 0 0 {name=l26p sig_type=std_logic lab=ts_e}
C {lab_pin.sym} 720 810 0 0 {name=l26m sig_type=std_logic lab=gnd}
T {2 kOhm / 4} 660 825 0 0 0.2 0.2 {}
C {capa.sym} 980 780 0 0 {name=Cw9 m=1 value=1.0f footprint=1206 device="wire load"}
C {lab_pin.sym} 980 750 0 0 {name=l27p sig_type=std_logic lab=m_p}
C {lab_pin.sym} 980 810 0 0 {name=l27m sig_type=std_logic lab=gnd}
T {unequal routing to the slave, also breaks the symmetric start in simulation} 920 825 0 0 0.2 0.2 {}
C {capa.sym} 1240 780 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1240 750 0 0 {name=l28p sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1240 810 0 0 {name=l28m sig_type=std_logic lab=gnd}
T {route to cml_to_cmos} 1180 825 0 0 0.2 0.2 {}
C {capa.sym} 1500 780 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 750 0 0 {name=l29p sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1500 810 0 0 {name=l29m sig_type=std_logic lab=gnd}
T {route to cml_to_cmos} 1440 825 0 0 0.2 0.2 {}
