v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=tank_p}
C {ipin.sym} -200 40 0 0 {name=p2 lab=tank_n}
C {opin.sym} -200 80 0 0 {name=p3 lab=out_p}
C {opin.sym} -200 120 0 0 {name=p4 lab=out_n}
C {ipin.sym} -200 160 0 0 {name=p5 lab=ib_cml}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RB w=1.0e-6 l=7.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l0p sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 200 30 0 0 {name=l0m sig_type=std_logic lab=vb}
T {isolates the bias line} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=CB model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l1c0 sig_type=std_logic lab=vb}
C {lab_pin.sym} 460 30 0 0 {name=l1c1 sig_type=std_logic lab=gnd}
T {AC ground for the bases} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CSp model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l2c0 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 720 30 0 0 {name=l2c1 sig_type=std_logic lab=e_p}
T {senses tank current, omega C much less than gm} 660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 0 0 0 {name=QSp model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1000 -30 0 0 {name=l3c sig_type=std_logic lab=c_p}
C {lab_pin.sym} 960 0 0 0 {name=l3b sig_type=std_logic lab=vb}
C {lab_pin.sym} 1000 30 0 0 {name=l3e sig_type=std_logic lab=e_p}
C {lab_pin.sym} 1000 0 0 0 {name=l3s sig_type=std_logic lab=gnd}
T {common base, 0.3 mA} 920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 0 0 0 {name=REp w=1.0e-6 l=2.31e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -30 0 0 {name=l4p sig_type=std_logic lab=e_p}
C {lab_pin.sym} 1240 30 0 0 {name=l4m sig_type=std_logic lab=gnd}
T {emitter bias, tracks ib_cml} 1180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RCp w=1.0e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l5p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 30 0 0 {name=l5m sig_type=std_logic lab=c_p}
T {keeps the next gate high} 1440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 0 0 0 {name=CSn model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l6c0 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1760 30 0 0 {name=l6c1 sig_type=std_logic lab=e_n}
T {matches CSp} 1700 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 0 0 0 {name=QSn model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 2040 -30 0 0 {name=l7c sig_type=std_logic lab=c_n}
C {lab_pin.sym} 2000 0 0 0 {name=l7b sig_type=std_logic lab=vb}
C {lab_pin.sym} 2040 30 0 0 {name=l7e sig_type=std_logic lab=e_n}
C {lab_pin.sym} 2040 0 0 0 {name=l7s sig_type=std_logic lab=gnd}
T {matches QSp} 1960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 260 0 0 {name=REn w=1.0e-6 l=2.31e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 230 0 0 {name=l8p sig_type=std_logic lab=e_n}
C {lab_pin.sym} 200 290 0 0 {name=l8m sig_type=std_logic lab=gnd}
T {matches REp} 140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 260 0 0 {name=RCn w=1.0e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 230 0 0 {name=l9p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 290 0 0 {name=l9m sig_type=std_logic lab=c_n}
T {matches RCp} 400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 260 0 0 {name=RLp w=1.0e-6 l=1.28e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 230 0 0 {name=l10p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 290 0 0 {name=l10m sig_type=std_logic lab=out_p}
T {0.48 V at 1.2 mA turns the clock pairs off} 660 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 260 0 0 {name=RLn w=1.0e-6 l=1.28e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 230 0 0 {name=l11p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 290 0 0 {name=l11m sig_type=std_logic lab=out_n}
T {matches RLp} 920 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 260 0 0 {name=QIp model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1260 230 0 0 {name=l12c sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1220 260 0 0 {name=l12b sig_type=std_logic lab=c_p}
C {lab_pin.sym} 1260 290 0 0 {name=l12e sig_type=std_logic lab=ts}
C {lab_pin.sym} 1260 260 0 0 {name=l12s sig_type=std_logic lab=gnd}
T {limiting pair} 1180 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 260 0 0 {name=QIn model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1520 230 0 0 {name=l13c sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1480 260 0 0 {name=l13b sig_type=std_logic lab=c_n}
C {lab_pin.sym} 1520 290 0 0 {name=l13e sig_type=std_logic lab=ts}
C {lab_pin.sym} 1520 260 0 0 {name=l13s sig_type=std_logic lab=gnd}
T {matches QIp} 1440 305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 260 0 0 {name=QTS model=npn13G2 spiceprefix=X Nx=12}
C {lab_pin.sym} 1780 230 0 0 {name=l14c sig_type=std_logic lab=ts}
C {lab_pin.sym} 1740 260 0 0 {name=l14b sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 1780 290 0 0 {name=l14e sig_type=std_logic lab=ts_e}
C {lab_pin.sym} 1780 260 0 0 {name=l14s sig_type=std_logic lab=gnd}
T {12 x 100 uA tail, base on ib_cml} 1700 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 260 0 0 {name=RTS w=1.0e-6 l=0.37e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 230 0 0 {name=l15p sig_type=std_logic lab=ts_e}
C {lab_pin.sym} 2020 290 0 0 {name=l15m sig_type=std_logic lab=gnd}
T {2 kOhm / 12} 1960 305 0 0 0.2 0.2 {}
C {capa.sym} 200 520 0 0 {name=Cw1 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 490 0 0 {name=l16p sig_type=std_logic lab=out_p}
C {lab_pin.sym} 200 550 0 0 {name=l16m sig_type=std_logic lab=gnd}
T {route to the divider and output buffer} 140 565 0 0 0.2 0.2 {}
C {capa.sym} 460 520 0 0 {name=Cw2 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 460 490 0 0 {name=l17p sig_type=std_logic lab=out_n}
C {lab_pin.sym} 460 550 0 0 {name=l17m sig_type=std_logic lab=gnd}
T {route to the divider and output buffer} 400 565 0 0 0.2 0.2 {}
