v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -200 40 0 0 {name=p2 lab=in_n}
C {opin.sym} -200 80 0 0 {name=p3 lab=out}
C {ipin.sym} -200 120 0 0 {name=p4 lab=ib_cml}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd_logic}
C {iopin.sym} -200 240 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPB0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l0d sig_type=std_logic lab=vm}
C {lab_pin.sym} 180 0 0 0 {name=l0g sig_type=std_logic lab=vm}
C {lab_pin.sym} 220 -30 0 0 {name=l0s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 220 0 0 0 {name=l0b sig_type=std_logic lab=vdd_logic}
T {threshold reference} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MNB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l1d sig_type=std_logic lab=vm}
C {lab_pin.sym} 440 0 0 0 {name=l1g sig_type=std_logic lab=vm}
C {lab_pin.sym} 480 30 0 0 {name=l1s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 0 0 0 {name=l1b sig_type=std_logic lab=gnd}
T {matches MPB0} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CM model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l2c0 sig_type=std_logic lab=vm}
C {lab_pin.sym} 720 30 0 0 {name=l2c1 sig_type=std_logic lab=gnd}
T {holds the reference} 660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 0 0 0 {name=CIp model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l3c0 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 980 30 0 0 {name=l3c1 sig_type=std_logic lab=x0p}
T {AC coupling} 920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 0 0 0 {name=RIp w=0.5e-6 l=38.65e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -30 0 0 {name=l4p sig_type=std_logic lab=vm}
C {lab_pin.sym} 1240 30 0 0 {name=l4m sig_type=std_logic lab=x0p}
T {bias at the threshold} 1180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP1p l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l5d sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1480 0 0 0 {name=l5g sig_type=std_logic lab=x0p}
C {lab_pin.sym} 1520 -30 0 0 {name=l5s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1520 0 0 0 {name=l5b sig_type=std_logic lab=vdd_logic}
T {first gain stage} 1440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MN1p l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l6d sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1740 0 0 0 {name=l6g sig_type=std_logic lab=x0p}
C {lab_pin.sym} 1780 30 0 0 {name=l6s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1780 0 0 0 {name=l6b sig_type=std_logic lab=gnd}
T {matches MP1p} 1700 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 0 0 0 {name=MP2p l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 30 0 0 {name=l7d sig_type=std_logic lab=x2p}
C {lab_pin.sym} 2000 0 0 0 {name=l7g sig_type=std_logic lab=x1p}
C {lab_pin.sym} 2040 -30 0 0 {name=l7s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 2040 0 0 0 {name=l7b sig_type=std_logic lab=vdd_logic}
T {matches MN1p} 1960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MN2p l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l8d sig_type=std_logic lab=x2p}
C {lab_pin.sym} 180 260 0 0 {name=l8g sig_type=std_logic lab=x1p}
C {lab_pin.sym} 220 290 0 0 {name=l8s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 220 260 0 0 {name=l8b sig_type=std_logic lab=gnd}
T {matches MP2p} 140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 260 0 0 {name=CIn model=cap_cmim w=6.32e-6 l=6.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 230 0 0 {name=l9c0 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 460 290 0 0 {name=l9c1 sig_type=std_logic lab=x0n}
T {matches CIp} 400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 260 0 0 {name=RIn w=0.5e-6 l=38.65e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 230 0 0 {name=l10p sig_type=std_logic lab=vm}
C {lab_pin.sym} 720 290 0 0 {name=l10m sig_type=std_logic lab=x0n}
T {matches RIp} 660 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 260 0 0 {name=MP1n l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 290 0 0 {name=l11d sig_type=std_logic lab=x1n}
C {lab_pin.sym} 960 260 0 0 {name=l11g sig_type=std_logic lab=x0n}
C {lab_pin.sym} 1000 230 0 0 {name=l11s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1000 260 0 0 {name=l11b sig_type=std_logic lab=vdd_logic}
T {matches MP1p} 920 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 260 0 0 {name=MN1n l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l12d sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1220 260 0 0 {name=l12g sig_type=std_logic lab=x0n}
C {lab_pin.sym} 1260 290 0 0 {name=l12s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1260 260 0 0 {name=l12b sig_type=std_logic lab=gnd}
T {matches MN1p} 1180 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=MP2n l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l13d sig_type=std_logic lab=x2n}
C {lab_pin.sym} 1480 260 0 0 {name=l13g sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1520 230 0 0 {name=l13s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1520 260 0 0 {name=l13b sig_type=std_logic lab=vdd_logic}
T {matches MP2p} 1440 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 260 0 0 {name=MN2n l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 230 0 0 {name=l14d sig_type=std_logic lab=x2n}
C {lab_pin.sym} 1740 260 0 0 {name=l14g sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1780 290 0 0 {name=l14s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1780 260 0 0 {name=l14b sig_type=std_logic lab=gnd}
T {matches MN2p} 1700 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 260 0 0 {name=MPKp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 290 0 0 {name=l15d sig_type=std_logic lab=x2n}
C {lab_pin.sym} 2000 260 0 0 {name=l15g sig_type=std_logic lab=x2p}
C {lab_pin.sym} 2040 230 0 0 {name=l15s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 2040 260 0 0 {name=l15b sig_type=std_logic lab=vdd_logic}
T {weak cross coupling} 1960 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MNKp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l16d sig_type=std_logic lab=x2n}
C {lab_pin.sym} 180 520 0 0 {name=l16g sig_type=std_logic lab=x2p}
C {lab_pin.sym} 220 550 0 0 {name=l16s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 220 520 0 0 {name=l16b sig_type=std_logic lab=gnd}
T {matches MPKp} 140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 520 0 0 {name=MPKn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 550 0 0 {name=l17d sig_type=std_logic lab=x2p}
C {lab_pin.sym} 440 520 0 0 {name=l17g sig_type=std_logic lab=x2n}
C {lab_pin.sym} 480 490 0 0 {name=l17s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 480 520 0 0 {name=l17b sig_type=std_logic lab=vdd_logic}
T {matches MPKp} 400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MNKn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l18d sig_type=std_logic lab=x2p}
C {lab_pin.sym} 700 520 0 0 {name=l18g sig_type=std_logic lab=x2n}
C {lab_pin.sym} 740 550 0 0 {name=l18s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 740 520 0 0 {name=l18b sig_type=std_logic lab=gnd}
T {matches MNKp} 660 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 520 0 0 {name=MP3 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 550 0 0 {name=l19d sig_type=std_logic lab=x3}
C {lab_pin.sym} 960 520 0 0 {name=l19g sig_type=std_logic lab=x2p}
C {lab_pin.sym} 1000 490 0 0 {name=l19s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1000 520 0 0 {name=l19b sig_type=std_logic lab=vdd_logic}
T {matches MNKn} 920 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 520 0 0 {name=MN3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l20d sig_type=std_logic lab=x3}
C {lab_pin.sym} 1220 520 0 0 {name=l20g sig_type=std_logic lab=x2p}
C {lab_pin.sym} 1260 550 0 0 {name=l20s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1260 520 0 0 {name=l20b sig_type=std_logic lab=gnd}
T {matches MP3} 1180 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=MP4 l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 550 0 0 {name=l21d sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 520 0 0 {name=l21g sig_type=std_logic lab=x3}
C {lab_pin.sym} 1520 490 0 0 {name=l21s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1520 520 0 0 {name=l21b sig_type=std_logic lab=vdd_logic}
T {drives the flop clocks} 1440 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 520 0 0 {name=MN4 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 490 0 0 {name=l22d sig_type=std_logic lab=out}
C {lab_pin.sym} 1740 520 0 0 {name=l22g sig_type=std_logic lab=x3}
C {lab_pin.sym} 1780 550 0 0 {name=l22s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1780 520 0 0 {name=l22b sig_type=std_logic lab=gnd}
T {matches MP4} 1700 565 0 0 0.2 0.2 {}
C {capa.sym} 2020 520 0 0 {name=Cwc m=1 value=4.0f footprint=1206 device="wire load"}
C {lab_pin.sym} 2020 490 0 0 {name=l23p sig_type=std_logic lab=out}
C {lab_pin.sym} 2020 550 0 0 {name=l23m sig_type=std_logic lab=gnd}
T {route to tspc_div4} 1960 565 0 0 0.2 0.2 {}
