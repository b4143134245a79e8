v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sense caps: 20 fF, 0.2 mA peak at 0.3 V a side and 4.9 GHz} 60 -250 0 0 0.2 0.2 {}
T {common base at 0.4 mA, twice the peak cap current, so it never cuts off} 60 -50 0 0 0.2 0.2 {}
T {REp, REn: 0.19 V over 474 Ohm} 160 80 0 0 0.2 0.2 {}
T {RCp, RCn: 0.15 V drop keeps the limiting tail out of saturation} 60 -300 0 0 0.2 0.2 {}
T {RB isolates the bias line, CB grounds the bases at 5 GHz} 300 260 0 0 0.2 0.2 {}
T {limiting pair, 0.6 mA a device} 760 -30 0 0 0.2 0.2 {}
T {RLp, RLn: 0.48 V at 1.2 mA turns the clock pairs off} 760 -300 0 0 0.2 0.2 {}
T {12 x 100 uA tail, 2 kOhm / 12} 900 130 0 0 0.2 0.2 {}
T {route to cml_div23 and output_buffer} 1000 -70 0 0 0.2 0.2 {}
N 280 -360 520 -360 {lab=vdd}
N 520 -360 800 -360 {lab=vdd}
N 800 -360 920 -360 {lab=vdd}
N 920 -360 1240 -360 {lab=vdd}
N 280 360 460 360 {lab=gnd}
N 460 360 520 360 {lab=gnd}
N 520 360 860 360 {lab=gnd}
N 860 360 1080 360 {lab=gnd}
N 1080 360 1160 360 {lab=gnd}
N 1160 360 1240 360 {lab=gnd}
N 100 -160 180 -160 {lab=tank_p}
N 180 -100 180 -40 {lab=e_p}
N 180 -40 280 -40 {lab=e_p}
N 280 -70 280 -40 {lab=e_p}
N 280 -40 280 -10 {lab=e_p}
N 280 50 280 360 {lab=gnd}
N 280 -100 250 -100 {lab=gnd}
N 280 -360 280 -230 {lab=vdd}
N 280 -170 280 -150 {lab=c_p}
N 280 -150 280 -130 {lab=c_p}
N 280 -150 330 -150 {lab=c_p}
N 320 -100 400 -100 {lab=vb}
N 400 -100 480 -100 {lab=vb}
N 400 -100 400 100 {lab=vb}
N 400 100 460 100 {lab=vb}
N 400 160 400 220 {lab=ib_cml}
N 460 160 460 360 {lab=gnd}
N 620 -190 620 -160 {lab=tank_n}
N 620 -100 620 -40 {lab=e_n}
N 520 -40 620 -40 {lab=e_n}
N 520 -70 520 -40 {lab=e_n}
N 520 -40 520 -10 {lab=e_n}
N 520 50 520 360 {lab=gnd}
N 520 -100 550 -100 {lab=gnd}
N 520 -360 520 -230 {lab=vdd}
N 520 -170 520 -150 {lab=c_n}
N 520 -150 520 -130 {lab=c_n}
N 520 -150 570 -150 {lab=c_n}
N 730 -100 760 -100 {lab=c_p}
N 990 -100 960 -100 {lab=c_n}
N 800 -360 800 -230 {lab=vdd}
N 920 -360 920 -230 {lab=vdd}
N 800 -170 800 -150 {lab=out_p}
N 800 -150 800 -130 {lab=out_p}
N 800 -150 770 -150 {lab=out_p}
N 920 -170 920 -150 {lab=out_n}
N 920 -150 920 -130 {lab=out_n}
N 920 -150 1080 -150 {lab=out_n}
N 1080 -150 1240 -150 {lab=out_n}
N 800 -100 830 -100 {lab=gnd}
N 920 -100 890 -100 {lab=gnd}
N 800 -70 800 -40 {lab=ts}
N 800 -40 860 -40 {lab=ts}
N 860 -40 920 -40 {lab=ts}
N 920 -70 920 -40 {lab=ts}
N 860 -40 860 70 {lab=ts}
N 820 100 790 100 {lab=ib_cml}
N 860 100 890 100 {lab=gnd}
N 860 190 860 360 {lab=gnd}
N 1080 -150 1080 -130 {lab=out_n}
N 1080 -70 1080 360 {lab=gnd}
N 1160 -250 1240 -250 {lab=out_p}
N 1160 -250 1160 -230 {lab=out_p}
N 1160 -170 1160 360 {lab=gnd}
C {ipin.sym} 100 -160 0 0 {name=p1 lab=tank_p}
C {ipin.sym} 100 -300 0 0 {name=p2 lab=tank_n}
C {opin.sym} 1240 -250 0 0 {name=p3 lab=out_p}
C {opin.sym} 1240 -150 0 0 {name=p4 lab=out_n}
C {ipin.sym} 100 220 0 0 {name=p5 lab=ib_cml}
C {lab_pin.sym} 400 220 0 0 {name=l14 sig_type=std_logic lab=ib_cml}
C {iopin.sym} 1240 -360 0 0 {name=p6 lab=vdd}
C {iopin.sym} 1240 360 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 180 -130 0 0 {name=CSp model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 300 -100 0 1 {name=QSp model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 250 -100 0 0 {name=l1 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 280 20 0 0 {name=REp w=1.0e-6 l=1.56e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 280 -200 0 0 {name=RCp w=1.0e-6 l=1.17e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 330 -150 0 1 {name=l2 sig_type=std_logic lab=c_p}
C {sg13g2_pr/rppd.sym} 400 130 0 0 {name=RB w=1.0e-6 l=7.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 460 130 0 0 {name=CB model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 0 {name=l3 sig_type=std_logic lab=tank_n}
C {sg13g2_pr/cap_cmim.sym} 620 -130 0 0 {name=CSn model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 500 -100 0 0 {name=QSn model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 550 -100 0 1 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 520 20 0 0 {name=REn w=1.0e-6 l=1.56e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 -200 0 0 {name=RCn w=1.0e-6 l=1.17e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 570 -150 0 1 {name=l5 sig_type=std_logic lab=c_n}
C {lab_pin.sym} 730 -100 0 0 {name=l6 sig_type=std_logic lab=c_p}
C {sg13g2_pr/npn13G2.sym} 780 -100 0 0 {name=QIp model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 830 -100 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=RLp w=1.0e-6 l=1.28e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 770 -150 0 0 {name=l8 sig_type=std_logic lab=out_p}
C {sg13g2_pr/npn13G2.sym} 940 -100 0 1 {name=QIn model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 990 -100 0 1 {name=l9 sig_type=std_logic lab=c_n}
C {lab_pin.sym} 890 -100 0 0 {name=l10 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 920 -200 0 0 {name=RLn w=1.0e-6 l=1.28e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 840 100 0 0 {name=QTS model=npn13G2 spiceprefix=X Nx=12}
C {lab_pin.sym} 790 100 0 0 {name=l11 sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 890 100 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 860 160 0 0 {name=RTS w=1.0e-6 l=0.37e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {capa.sym} 1080 -100 0 0 {name=Cw2 m=1 value=8f footprint=1206 device="wire load"}
C {capa.sym} 1160 -200 0 0 {name=Cw1 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 1160 -250 0 0 {name=l13 sig_type=std_logic lab=out_p}
C {lab_wire.sym} 230 -40 0 0 {name=l15 sig_type=std_logic lab=e_p}
C {lab_wire.sym} 570 -40 0 0 {name=l16 sig_type=std_logic lab=e_n}
C {lab_wire.sym} 440 -100 0 0 {name=l17 sig_type=std_logic lab=vb}
C {lab_wire.sym} 890 -40 0 0 {name=l18 sig_type=std_logic lab=ts}
