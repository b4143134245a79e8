v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -200 40 0 0 {name=p2 lab=in_n}
C {ipin.sym} -200 80 0 0 {name=p3 lab=hold}
C {opin.sym} -200 120 0 0 {name=p4 lab=out_p}
C {opin.sym} -200 160 0 0 {name=p5 lab=out_n}
C {ipin.sym} -200 200 0 0 {name=p6 lab=ib_cml}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdd_logic}
C {iopin.sym} -200 320 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPH1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l0d sig_type=std_logic lab=hb}
C {lab_pin.sym} 180 0 0 0 {name=l0g sig_type=std_logic lab=hold}
C {lab_pin.sym} 220 -30 0 0 {name=l0s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 220 0 0 0 {name=l0b sig_type=std_logic lab=vdd_logic}
T {clock buffers} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MNH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l1d sig_type=std_logic lab=hb}
C {lab_pin.sym} 440 0 0 0 {name=l1g sig_type=std_logic lab=hold}
C {lab_pin.sym} 480 30 0 0 {name=l1s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 0 0 0 {name=l1b sig_type=std_logic lab=gnd}
T {matches MPH1} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MPH2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l2d sig_type=std_logic lab=hd}
C {lab_pin.sym} 700 0 0 0 {name=l2g sig_type=std_logic lab=hb}
C {lab_pin.sym} 740 -30 0 0 {name=l2s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 740 0 0 0 {name=l2b sig_type=std_logic lab=vdd_logic}
T {matches MNH1} 660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=MNH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l3d sig_type=std_logic lab=hd}
C {lab_pin.sym} 960 0 0 0 {name=l3g sig_type=std_logic lab=hb}
C {lab_pin.sym} 1000 30 0 0 {name=l3s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1000 0 0 0 {name=l3b sig_type=std_logic lab=gnd}
T {matches MPH2} 920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=MNT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l4d sig_type=std_logic lab=m1}
C {lab_pin.sym} 1220 0 0 0 {name=l4g sig_type=std_logic lab=hb}
C {lab_pin.sym} 1260 30 0 0 {name=l4s sig_type=std_logic lab=ts1}
C {lab_pin.sym} 1260 0 0 0 {name=l4b sig_type=std_logic lab=gnd}
T {master, open while hold low} 1180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l5d sig_type=std_logic lab=ts1}
C {lab_pin.sym} 1480 0 0 0 {name=l5g sig_type=std_logic lab=hd}
C {lab_pin.sym} 1520 -30 0 0 {name=l5s sig_type=std_logic lab=m1}
C {lab_pin.sym} 1520 0 0 0 {name=l5b sig_type=std_logic lab=vdd_logic}
T {matches MNT1} 1440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MPM1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l6d sig_type=std_logic lab=m2}
C {lab_pin.sym} 1740 0 0 0 {name=l6g sig_type=std_logic lab=m1}
C {lab_pin.sym} 1780 -30 0 0 {name=l6s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1780 0 0 0 {name=l6b sig_type=std_logic lab=vdd_logic}
T {matches MPT1} 1700 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 0 0 0 {name=MNM1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 0 {name=l7d sig_type=std_logic lab=m2}
C {lab_pin.sym} 2000 0 0 0 {name=l7g sig_type=std_logic lab=m1}
C {lab_pin.sym} 2040 30 0 0 {name=l7s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2040 0 0 0 {name=l7b sig_type=std_logic lab=gnd}
T {matches MPM1} 1960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MPM2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l8d sig_type=std_logic lab=m3}
C {lab_pin.sym} 180 260 0 0 {name=l8g sig_type=std_logic lab=m2}
C {lab_pin.sym} 220 230 0 0 {name=l8s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 220 260 0 0 {name=l8b sig_type=std_logic lab=vdd_logic}
T {weak keepers} 140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 260 0 0 {name=MNM2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l9d sig_type=std_logic lab=m3}
C {lab_pin.sym} 440 260 0 0 {name=l9g sig_type=std_logic lab=m2}
C {lab_pin.sym} 480 290 0 0 {name=l9s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 260 0 0 {name=l9b sig_type=std_logic lab=gnd}
T {matches MPM2} 400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MNT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l10d sig_type=std_logic lab=m1}
C {lab_pin.sym} 700 260 0 0 {name=l10g sig_type=std_logic lab=hd}
C {lab_pin.sym} 740 290 0 0 {name=l10s sig_type=std_logic lab=m3}
C {lab_pin.sym} 740 260 0 0 {name=l10b sig_type=std_logic lab=gnd}
T {matches MNM2} 660 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 260 0 0 {name=MPT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 290 0 0 {name=l11d sig_type=std_logic lab=m3}
C {lab_pin.sym} 960 260 0 0 {name=l11g sig_type=std_logic lab=hb}
C {lab_pin.sym} 1000 230 0 0 {name=l11s sig_type=std_logic lab=m1}
C {lab_pin.sym} 1000 260 0 0 {name=l11b sig_type=std_logic lab=vdd_logic}
T {matches MNT2} 920 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 260 0 0 {name=MNT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l12d sig_type=std_logic lab=ts1}
C {lab_pin.sym} 1220 260 0 0 {name=l12g sig_type=std_logic lab=hd}
C {lab_pin.sym} 1260 290 0 0 {name=l12s sig_type=std_logic lab=m2}
C {lab_pin.sym} 1260 260 0 0 {name=l12b sig_type=std_logic lab=gnd}
T {slave, open while hold high} 1180 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=MPT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l13d sig_type=std_logic lab=m2}
C {lab_pin.sym} 1480 260 0 0 {name=l13g sig_type=std_logic lab=hb}
C {lab_pin.sym} 1520 230 0 0 {name=l13s sig_type=std_logic lab=ts1}
C {lab_pin.sym} 1520 260 0 0 {name=l13b sig_type=std_logic lab=vdd_logic}
T {matches MNT3} 1440 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 260 0 0 {name=MPS1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 290 0 0 {name=l14d sig_type=std_logic lab=tq}
C {lab_pin.sym} 1740 260 0 0 {name=l14g sig_type=std_logic lab=ts1}
C {lab_pin.sym} 1780 230 0 0 {name=l14s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1780 260 0 0 {name=l14b sig_type=std_logic lab=vdd_logic}
T {matches MPT3} 1700 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 260 0 0 {name=MNS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 230 0 0 {name=l15d sig_type=std_logic lab=tq}
C {lab_pin.sym} 2000 260 0 0 {name=l15g sig_type=std_logic lab=ts1}
C {lab_pin.sym} 2040 290 0 0 {name=l15s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2040 260 0 0 {name=l15b sig_type=std_logic lab=gnd}
T {matches MPS1} 1960 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=MPS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l16d sig_type=std_logic lab=ts2}
C {lab_pin.sym} 180 520 0 0 {name=l16g sig_type=std_logic lab=tq}
C {lab_pin.sym} 220 490 0 0 {name=l16s sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 220 520 0 0 {name=l16b sig_type=std_logic lab=vdd_logic}
T {matches MNS1} 140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 520 0 0 {name=MNS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l17d sig_type=std_logic lab=ts2}
C {lab_pin.sym} 440 520 0 0 {name=l17g sig_type=std_logic lab=tq}
C {lab_pin.sym} 480 550 0 0 {name=l17s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 520 0 0 {name=l17b sig_type=std_logic lab=gnd}
T {matches MPS2} 400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MNT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l18d sig_type=std_logic lab=ts1}
C {lab_pin.sym} 700 520 0 0 {name=l18g sig_type=std_logic lab=hb}
C {lab_pin.sym} 740 550 0 0 {name=l18s sig_type=std_logic lab=ts2}
C {lab_pin.sym} 740 520 0 0 {name=l18b sig_type=std_logic lab=gnd}
T {matches MNS2} 660 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 520 0 0 {name=MPT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 550 0 0 {name=l19d sig_type=std_logic lab=ts2}
C {lab_pin.sym} 960 520 0 0 {name=l19g sig_type=std_logic lab=hd}
C {lab_pin.sym} 1000 490 0 0 {name=l19s sig_type=std_logic lab=ts1}
C {lab_pin.sym} 1000 520 0 0 {name=l19b sig_type=std_logic lab=vdd_logic}
T {matches MNT4} 920 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 520 0 0 {name=MPV1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 550 0 0 {name=l20d sig_type=std_logic lab=t_hv}
C {lab_pin.sym} 1220 520 0 0 {name=l20g sig_type=std_logic lab=tq}
C {lab_pin.sym} 1260 490 0 0 {name=l20s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 520 0 0 {name=l20b sig_type=std_logic lab=vdd}
T {to vdd levels} 1180 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MNV1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l21d sig_type=std_logic lab=t_hv}
C {lab_pin.sym} 1480 520 0 0 {name=l21g sig_type=std_logic lab=tq}
C {lab_pin.sym} 1520 550 0 0 {name=l21s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 520 0 0 {name=l21b sig_type=std_logic lab=gnd}
T {matches MPV1} 1440 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 520 0 0 {name=RV1 w=1.0e-6 l=11.34e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 490 0 0 {name=l22p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 550 0 0 {name=l22m sig_type=std_logic lab=vref}
T {reference 0.15 V under vdd} 1700 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 520 0 0 {name=RV2 w=1.0e-6 l=104.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 490 0 0 {name=l23p sig_type=std_logic lab=vref}
C {lab_pin.sym} 2020 550 0 0 {name=l23m sig_type=std_logic lab=gnd}
T {matches RV1} 1960 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 780 0 0 {name=RLY1p w=1.0e-6 l=15.21e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 750 0 0 {name=l24p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 810 0 0 {name=l24m sig_type=std_logic lab=y1_p}
T {sync load, 0.40 V swing} 140 825 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 780 0 0 {name=RLY1n w=1.0e-6 l=15.21e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 750 0 0 {name=l25p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 810 0 0 {name=l25m sig_type=std_logic lab=y1_n}
T {matches RLY1p} 400 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=MDY1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l26d sig_type=std_logic lab=y1_n}
C {lab_pin.sym} 700 780 0 0 {name=l26g sig_type=std_logic lab=t_hv}
C {lab_pin.sym} 740 810 0 0 {name=l26s sig_type=std_logic lab=sdY1}
C {lab_pin.sym} 740 780 0 0 {name=l26b sig_type=std_logic lab=gnd}
T {MOS data pair takes the full-swing input} 660 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 780 0 0 {name=MDY1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 750 0 0 {name=l27d sig_type=std_logic lab=y1_p}
C {lab_pin.sym} 960 780 0 0 {name=l27g sig_type=std_logic lab=vref}
C {lab_pin.sym} 1000 810 0 0 {name=l27s sig_type=std_logic lab=sdY1}
C {lab_pin.sym} 1000 780 0 0 {name=l27b sig_type=std_logic lab=gnd}
T {matches MDY1p} 920 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 780 0 0 {name=QKY1p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 750 0 0 {name=l28c sig_type=std_logic lab=y1_n}
C {lab_pin.sym} 1220 780 0 0 {name=l28b sig_type=std_logic lab=y1_p}
C {lab_pin.sym} 1260 810 0 0 {name=l28e sig_type=std_logic lab=skY1}
C {lab_pin.sym} 1260 780 0 0 {name=l28s sig_type=std_logic lab=gnd}
T {latch pair} 1180 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 780 0 0 {name=QKY1n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 750 0 0 {name=l29c sig_type=std_logic lab=y1_p}
C {lab_pin.sym} 1480 780 0 0 {name=l29b sig_type=std_logic lab=y1_n}
C {lab_pin.sym} 1520 810 0 0 {name=l29e sig_type=std_logic lab=skY1}
C {lab_pin.sym} 1520 780 0 0 {name=l29s sig_type=std_logic lab=gnd}
T {matches QKY1p} 1440 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 780 0 0 {name=MCY1t l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 750 0 0 {name=l30d sig_type=std_logic lab=sdY1}
C {lab_pin.sym} 1740 780 0 0 {name=l30g sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1780 810 0 0 {name=l30s sig_type=std_logic lab=tY1}
C {lab_pin.sym} 1780 780 0 0 {name=l30b sig_type=std_logic lab=gnd}
T {clock pair} 1700 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 780 0 0 {name=MCY1h l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 750 0 0 {name=l31d sig_type=std_logic lab=skY1}
C {lab_pin.sym} 2000 780 0 0 {name=l31g sig_type=std_logic lab=in_p}
C {lab_pin.sym} 2040 810 0 0 {name=l31s sig_type=std_logic lab=tY1}
C {lab_pin.sym} 2040 780 0 0 {name=l31b sig_type=std_logic lab=gnd}
T {matches MCY1t} 1960 825 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1040 0 0 {name=QTY1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1010 0 0 {name=l32c sig_type=std_logic lab=tY1}
C {lab_pin.sym} 180 1040 0 0 {name=l32b sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 220 1070 0 0 {name=l32e sig_type=std_logic lab=ty1_e}
C {lab_pin.sym} 220 1040 0 0 {name=l32s sig_type=std_logic lab=gnd}
T {1 x 100 uA tail, base on ib_cml} 140 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 1040 0 0 {name=RTY1 w=1.0e-6 l=7.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 1010 0 0 {name=l33p sig_type=std_logic lab=ty1_e}
C {lab_pin.sym} 460 1070 0 0 {name=l33m sig_type=std_logic lab=gnd}
T {2 kOhm / 1} 400 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1040 0 0 {name=RLY2p w=1.0e-6 l=7.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1010 0 0 {name=l34p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1070 0 0 {name=l34m sig_type=std_logic lab=y2_p}
T {load, 0.40 V swing} 660 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 1040 0 0 {name=RLY2n w=1.0e-6 l=7.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 1010 0 0 {name=l35p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1070 0 0 {name=l35m sig_type=std_logic lab=y2_n}
T {matches RLY2p} 920 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 1040 0 0 {name=QDY2p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 1010 0 0 {name=l36c sig_type=std_logic lab=y2_n}
C {lab_pin.sym} 1220 1040 0 0 {name=l36b sig_type=std_logic lab=y1_p}
C {lab_pin.sym} 1260 1070 0 0 {name=l36e sig_type=std_logic lab=sdY2}
C {lab_pin.sym} 1260 1040 0 0 {name=l36s sig_type=std_logic lab=gnd}
T {data pair} 1180 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1040 0 0 {name=QDY2n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1010 0 0 {name=l37c sig_type=std_logic lab=y2_p}
C {lab_pin.sym} 1480 1040 0 0 {name=l37b sig_type=std_logic lab=y1_n}
C {lab_pin.sym} 1520 1070 0 0 {name=l37e sig_type=std_logic lab=sdY2}
C {lab_pin.sym} 1520 1040 0 0 {name=l37s sig_type=std_logic lab=gnd}
T {matches QDY2p} 1440 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 1040 0 0 {name=QKY2p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 1010 0 0 {name=l38c sig_type=std_logic lab=y2_n}
C {lab_pin.sym} 1740 1040 0 0 {name=l38b sig_type=std_logic lab=y2_p}
C {lab_pin.sym} 1780 1070 0 0 {name=l38e sig_type=std_logic lab=skY2}
C {lab_pin.sym} 1780 1040 0 0 {name=l38s sig_type=std_logic lab=gnd}
T {latch pair} 1700 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 1040 0 0 {name=QKY2n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2040 1010 0 0 {name=l39c sig_type=std_logic lab=y2_p}
C {lab_pin.sym} 2000 1040 0 0 {name=l39b sig_type=std_logic lab=y2_n}
C {lab_pin.sym} 2040 1070 0 0 {name=l39e sig_type=std_logic lab=skY2}
C {lab_pin.sym} 2040 1040 0 0 {name=l39s sig_type=std_logic lab=gnd}
T {matches QKY2p} 1960 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MCY2t l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l40d sig_type=std_logic lab=sdY2}
C {lab_pin.sym} 180 1300 0 0 {name=l40g sig_type=std_logic lab=in_p}
C {lab_pin.sym} 220 1330 0 0 {name=l40s sig_type=std_logic lab=tY2}
C {lab_pin.sym} 220 1300 0 0 {name=l40b sig_type=std_logic lab=gnd}
T {clock pair} 140 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1300 0 0 {name=MCY2h l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1270 0 0 {name=l41d sig_type=std_logic lab=skY2}
C {lab_pin.sym} 440 1300 0 0 {name=l41g sig_type=std_logic lab=in_n}
C {lab_pin.sym} 480 1330 0 0 {name=l41s sig_type=std_logic lab=tY2}
C {lab_pin.sym} 480 1300 0 0 {name=l41b sig_type=std_logic lab=gnd}
T {matches MCY2t} 400 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1300 0 0 {name=QTY2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 740 1270 0 0 {name=l42c sig_type=std_logic lab=tY2}
C {lab_pin.sym} 700 1300 0 0 {name=l42b sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 740 1330 0 0 {name=l42e sig_type=std_logic lab=ty2_e}
C {lab_pin.sym} 740 1300 0 0 {name=l42s sig_type=std_logic lab=gnd}
T {2 x 100 uA tail, base on ib_cml} 660 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 1300 0 0 {name=RTY2 w=1.0e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 1270 0 0 {name=l43p sig_type=std_logic lab=ty2_e}
C {lab_pin.sym} 980 1330 0 0 {name=l43m sig_type=std_logic lab=gnd}
T {2 kOhm / 2} 920 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 1300 0 0 {name=RLY3p w=1.0e-6 l=15.21e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 1270 0 0 {name=l44p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1330 0 0 {name=l44m sig_type=std_logic lab=y3_p}
T {load, 0.40 V swing} 1180 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1300 0 0 {name=RLY3n w=1.0e-6 l=15.21e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1270 0 0 {name=l45p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 1330 0 0 {name=l45m sig_type=std_logic lab=y3_n}
T {matches RLY3p} 1440 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 1300 0 0 {name=QDY3p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780 1270 0 0 {name=l46c sig_type=std_logic lab=y3_n}
C {lab_pin.sym} 1740 1300 0 0 {name=l46b sig_type=std_logic lab=y2_p}
C {lab_pin.sym} 1780 1330 0 0 {name=l46e sig_type=std_logic lab=sdY3}
C {lab_pin.sym} 1780 1300 0 0 {name=l46s sig_type=std_logic lab=gnd}
T {data pair} 1700 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 1300 0 0 {name=QDY3n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2040 1270 0 0 {name=l47c sig_type=std_logic lab=y3_p}
C {lab_pin.sym} 2000 1300 0 0 {name=l47b sig_type=std_logic lab=y2_n}
C {lab_pin.sym} 2040 1330 0 0 {name=l47e sig_type=std_logic lab=sdY3}
C {lab_pin.sym} 2040 1300 0 0 {name=l47s sig_type=std_logic lab=gnd}
T {matches QDY3p} 1960 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1560 0 0 {name=QKY3p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1530 0 0 {name=l48c sig_type=std_logic lab=y3_n}
C {lab_pin.sym} 180 1560 0 0 {name=l48b sig_type=std_logic lab=y3_p}
C {lab_pin.sym} 220 1590 0 0 {name=l48e sig_type=std_logic lab=skY3}
C {lab_pin.sym} 220 1560 0 0 {name=l48s sig_type=std_logic lab=gnd}
T {latch pair} 140 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 1560 0 0 {name=QKY3n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 1530 0 0 {name=l49c sig_type=std_logic lab=y3_p}
C {lab_pin.sym} 440 1560 0 0 {name=l49b sig_type=std_logic lab=y3_n}
C {lab_pin.sym} 480 1590 0 0 {name=l49e sig_type=std_logic lab=skY3}
C {lab_pin.sym} 480 1560 0 0 {name=l49s sig_type=std_logic lab=gnd}
T {matches QKY3p} 400 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1560 0 0 {name=MCY3t l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=l50d sig_type=std_logic lab=sdY3}
C {lab_pin.sym} 700 1560 0 0 {name=l50g sig_type=std_logic lab=in_n}
C {lab_pin.sym} 740 1590 0 0 {name=l50s sig_type=std_logic lab=tY3}
C {lab_pin.sym} 740 1560 0 0 {name=l50b sig_type=std_logic lab=gnd}
T {clock pair} 660 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1560 0 0 {name=MCY3h l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1530 0 0 {name=l51d sig_type=std_logic lab=skY3}
C {lab_pin.sym} 960 1560 0 0 {name=l51g sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1000 1590 0 0 {name=l51s sig_type=std_logic lab=tY3}
C {lab_pin.sym} 1000 1560 0 0 {name=l51b sig_type=std_logic lab=gnd}
T {matches MCY3t} 920 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 1560 0 0 {name=QTY3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 1530 0 0 {name=l52c sig_type=std_logic lab=tY3}
C {lab_pin.sym} 1220 1560 0 0 {name=l52b sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 1260 1590 0 0 {name=l52e sig_type=std_logic lab=ty3_e}
C {lab_pin.sym} 1260 1560 0 0 {name=l52s sig_type=std_logic lab=gnd}
T {1 x 100 uA tail, base on ib_cml} 1180 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1560 0 0 {name=RTY3 w=1.0e-6 l=7.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1530 0 0 {name=l53p sig_type=std_logic lab=ty3_e}
C {lab_pin.sym} 1500 1590 0 0 {name=l53m sig_type=std_logic lab=gnd}
T {2 kOhm / 1} 1440 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 1560 0 0 {name=RLY4p w=1.0e-6 l=7.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1530 0 0 {name=l54p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 1590 0 0 {name=l54m sig_type=std_logic lab=y4_p}
T {load, 0.40 V swing} 1700 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 1560 0 0 {name=RLY4n w=1.0e-6 l=7.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 1530 0 0 {name=l55p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1590 0 0 {name=l55m sig_type=std_logic lab=y4_n}
T {matches RLY4p} 1960 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1820 0 0 {name=QDY4p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1790 0 0 {name=l56c sig_type=std_logic lab=y4_n}
C {lab_pin.sym} 180 1820 0 0 {name=l56b sig_type=std_logic lab=y3_p}
C {lab_pin.sym} 220 1850 0 0 {name=l56e sig_type=std_logic lab=sdY4}
C {lab_pin.sym} 220 1820 0 0 {name=l56s sig_type=std_logic lab=gnd}
T {data pair} 140 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 1820 0 0 {name=QDY4n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 1790 0 0 {name=l57c sig_type=std_logic lab=y4_p}
C {lab_pin.sym} 440 1820 0 0 {name=l57b sig_type=std_logic lab=y3_n}
C {lab_pin.sym} 480 1850 0 0 {name=l57e sig_type=std_logic lab=sdY4}
C {lab_pin.sym} 480 1820 0 0 {name=l57s sig_type=std_logic lab=gnd}
T {matches QDY4p} 400 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1820 0 0 {name=QKY4p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 1790 0 0 {name=l58c sig_type=std_logic lab=y4_n}
C {lab_pin.sym} 700 1820 0 0 {name=l58b sig_type=std_logic lab=y4_p}
C {lab_pin.sym} 740 1850 0 0 {name=l58e sig_type=std_logic lab=skY4}
C {lab_pin.sym} 740 1820 0 0 {name=l58s sig_type=std_logic lab=gnd}
T {latch pair} 660 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 1820 0 0 {name=QKY4n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1000 1790 0 0 {name=l59c sig_type=std_logic lab=y4_p}
C {lab_pin.sym} 960 1820 0 0 {name=l59b sig_type=std_logic lab=y4_n}
C {lab_pin.sym} 1000 1850 0 0 {name=l59e sig_type=std_logic lab=skY4}
C {lab_pin.sym} 1000 1820 0 0 {name=l59s sig_type=std_logic lab=gnd}
T {matches QKY4p} 920 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1820 0 0 {name=MCY4t l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1790 0 0 {name=l60d sig_type=std_logic lab=sdY4}
C {lab_pin.sym} 1220 1820 0 0 {name=l60g sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1260 1850 0 0 {name=l60s sig_type=std_logic lab=tY4}
C {lab_pin.sym} 1260 1820 0 0 {name=l60b sig_type=std_logic lab=gnd}
T {clock pair} 1180 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1820 0 0 {name=MCY4h l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1790 0 0 {name=l61d sig_type=std_logic lab=skY4}
C {lab_pin.sym} 1480 1820 0 0 {name=l61g sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1520 1850 0 0 {name=l61s sig_type=std_logic lab=tY4}
C {lab_pin.sym} 1520 1820 0 0 {name=l61b sig_type=std_logic lab=gnd}
T {matches MCY4t} 1440 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 1820 0 0 {name=QTY4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1780 1790 0 0 {name=l62c sig_type=std_logic lab=tY4}
C {lab_pin.sym} 1740 1820 0 0 {name=l62b sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 1780 1850 0 0 {name=l62e sig_type=std_logic lab=ty4_e}
C {lab_pin.sym} 1780 1820 0 0 {name=l62s sig_type=std_logic lab=gnd}
T {2 x 100 uA tail, base on ib_cml} 1700 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 1820 0 0 {name=RTY4 w=1.0e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 1790 0 0 {name=l63p sig_type=std_logic lab=ty4_e}
C {lab_pin.sym} 2020 1850 0 0 {name=l63m sig_type=std_logic lab=gnd}
T {2 kOhm / 2} 1960 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2080 0 0 {name=RLXp w=1.0e-6 l=9.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2050 0 0 {name=l64p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 2110 0 0 {name=l64m sig_type=std_logic lab=p_p}
T {xor load, 0.50 V swing} 140 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 2080 0 0 {name=RLXn w=1.0e-6 l=9.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 2050 0 0 {name=l65p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 2110 0 0 {name=l65m sig_type=std_logic lab=p_n}
T {matches RLXp} 400 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2080 0 0 {name=MAXp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2050 0 0 {name=l66d sig_type=std_logic lab=p_n}
C {lab_pin.sym} 700 2080 0 0 {name=l66g sig_type=std_logic lab=y2_p}
C {lab_pin.sym} 740 2110 0 0 {name=l66s sig_type=std_logic lab=saX}
C {lab_pin.sym} 740 2080 0 0 {name=l66b sig_type=std_logic lab=gnd}
T {straight pair} 660 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2080 0 0 {name=MAXn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2050 0 0 {name=l67d sig_type=std_logic lab=p_p}
C {lab_pin.sym} 960 2080 0 0 {name=l67g sig_type=std_logic lab=y2_n}
C {lab_pin.sym} 1000 2110 0 0 {name=l67s sig_type=std_logic lab=saX}
C {lab_pin.sym} 1000 2080 0 0 {name=l67b sig_type=std_logic lab=gnd}
T {matches MAXp} 920 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2080 0 0 {name=MBXp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2050 0 0 {name=l68d sig_type=std_logic lab=p_p}
C {lab_pin.sym} 1220 2080 0 0 {name=l68g sig_type=std_logic lab=y2_p}
C {lab_pin.sym} 1260 2110 0 0 {name=l68s sig_type=std_logic lab=sbX}
C {lab_pin.sym} 1260 2080 0 0 {name=l68b sig_type=std_logic lab=gnd}
T {crossed pair} 1180 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2080 0 0 {name=MBXn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2050 0 0 {name=l69d sig_type=std_logic lab=p_n}
C {lab_pin.sym} 1480 2080 0 0 {name=l69g sig_type=std_logic lab=y2_n}
C {lab_pin.sym} 1520 2110 0 0 {name=l69s sig_type=std_logic lab=sbX}
C {lab_pin.sym} 1520 2080 0 0 {name=l69b sig_type=std_logic lab=gnd}
T {matches MBXp} 1440 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2080 0 0 {name=MSXa l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2050 0 0 {name=l70d sig_type=std_logic lab=saX}
C {lab_pin.sym} 1740 2080 0 0 {name=l70g sig_type=std_logic lab=y4_n}
C {lab_pin.sym} 1780 2110 0 0 {name=l70s sig_type=std_logic lab=tX}
C {lab_pin.sym} 1780 2080 0 0 {name=l70b sig_type=std_logic lab=gnd}
T {select pair} 1700 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 2080 0 0 {name=MSXb l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 2050 0 0 {name=l71d sig_type=std_logic lab=sbX}
C {lab_pin.sym} 2000 2080 0 0 {name=l71g sig_type=std_logic lab=y4_p}
C {lab_pin.sym} 2040 2110 0 0 {name=l71s sig_type=std_logic lab=tX}
C {lab_pin.sym} 2040 2080 0 0 {name=l71b sig_type=std_logic lab=gnd}
T {matches MSXa} 1960 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 2340 0 0 {name=QTX model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 2310 0 0 {name=l72c sig_type=std_logic lab=tX}
C {lab_pin.sym} 180 2340 0 0 {name=l72b sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 220 2370 0 0 {name=l72e sig_type=std_logic lab=tx_e}
C {lab_pin.sym} 220 2340 0 0 {name=l72s sig_type=std_logic lab=gnd}
T {2 x 100 uA tail, base on ib_cml} 140 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 2340 0 0 {name=RTX w=1.0e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 2310 0 0 {name=l73p sig_type=std_logic lab=tx_e}
C {lab_pin.sym} 460 2370 0 0 {name=l73m sig_type=std_logic lab=gnd}
T {2 kOhm / 2} 400 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 2340 0 0 {name=RLY5p w=1.0e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2310 0 0 {name=l74p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 2370 0 0 {name=l74m sig_type=std_logic lab=g_p}
T {select drive load, 0.50 V swing} 660 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 2340 0 0 {name=RLY5n w=1.0e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 2310 0 0 {name=l75p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2370 0 0 {name=l75m sig_type=std_logic lab=g_n}
T {matches RLY5p} 920 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 2340 0 0 {name=QDY5p model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1260 2310 0 0 {name=l76c sig_type=std_logic lab=g_n}
C {lab_pin.sym} 1220 2340 0 0 {name=l76b sig_type=std_logic lab=p_p}
C {lab_pin.sym} 1260 2370 0 0 {name=l76e sig_type=std_logic lab=sdY5}
C {lab_pin.sym} 1260 2340 0 0 {name=l76s sig_type=std_logic lab=gnd}
T {data pair} 1180 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 2340 0 0 {name=QDY5n model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 2310 0 0 {name=l77c sig_type=std_logic lab=g_p}
C {lab_pin.sym} 1480 2340 0 0 {name=l77b sig_type=std_logic lab=p_n}
C {lab_pin.sym} 1520 2370 0 0 {name=l77e sig_type=std_logic lab=sdY5}
C {lab_pin.sym} 1520 2340 0 0 {name=l77s sig_type=std_logic lab=gnd}
T {matches QDY5p} 1440 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 2340 0 0 {name=QKY5p model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1780 2310 0 0 {name=l78c sig_type=std_logic lab=g_n}
C {lab_pin.sym} 1740 2340 0 0 {name=l78b sig_type=std_logic lab=g_p}
C {lab_pin.sym} 1780 2370 0 0 {name=l78e sig_type=std_logic lab=skY5}
C {lab_pin.sym} 1780 2340 0 0 {name=l78s sig_type=std_logic lab=gnd}
T {latch pair} 1700 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 2340 0 0 {name=QKY5n model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2040 2310 0 0 {name=l79c sig_type=std_logic lab=g_p}
C {lab_pin.sym} 2000 2340 0 0 {name=l79b sig_type=std_logic lab=g_n}
C {lab_pin.sym} 2040 2370 0 0 {name=l79e sig_type=std_logic lab=skY5}
C {lab_pin.sym} 2040 2340 0 0 {name=l79s sig_type=std_logic lab=gnd}
T {matches QKY5p} 1960 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=MCY5t l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l80d sig_type=std_logic lab=sdY5}
C {lab_pin.sym} 180 2600 0 0 {name=l80g sig_type=std_logic lab=in_n}
C {lab_pin.sym} 220 2630 0 0 {name=l80s sig_type=std_logic lab=tY5}
C {lab_pin.sym} 220 2600 0 0 {name=l80b sig_type=std_logic lab=gnd}
T {clock pair} 140 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2600 0 0 {name=MCY5h l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2570 0 0 {name=l81d sig_type=std_logic lab=skY5}
C {lab_pin.sym} 440 2600 0 0 {name=l81g sig_type=std_logic lab=in_p}
C {lab_pin.sym} 480 2630 0 0 {name=l81s sig_type=std_logic lab=tY5}
C {lab_pin.sym} 480 2600 0 0 {name=l81b sig_type=std_logic lab=gnd}
T {matches MCY5t} 400 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 2600 0 0 {name=QTY5 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 740 2570 0 0 {name=l82c sig_type=std_logic lab=tY5}
C {lab_pin.sym} 700 2600 0 0 {name=l82b sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 740 2630 0 0 {name=l82e sig_type=std_logic lab=ty5_e}
C {lab_pin.sym} 740 2600 0 0 {name=l82s sig_type=std_logic lab=gnd}
T {5 x 100 uA tail, base on ib_cml} 660 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 2600 0 0 {name=RTY5 w=1.0e-6 l=1.28e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 2570 0 0 {name=l83p sig_type=std_logic lab=ty5_e}
C {lab_pin.sym} 980 2630 0 0 {name=l83m sig_type=std_logic lab=gnd}
T {2 kOhm / 5} 920 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 2600 0 0 {name=RLGc w=1.0e-6 l=0.45e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 2570 0 0 {name=l84p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2630 0 0 {name=l84m sig_type=std_logic lab=gtop}
T {shifts the clock 0.15 V down} 1180 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 2600 0 0 {name=RLGp w=1.0e-6 l=1.93e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2570 0 0 {name=l85p sig_type=std_logic lab=gtop}
C {lab_pin.sym} 1500 2630 0 0 {name=l85m sig_type=std_logic lab=ck_p}
T {gate load} 1440 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 2600 0 0 {name=RLGn w=1.0e-6 l=1.93e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 2570 0 0 {name=l86p sig_type=std_logic lab=gtop}
C {lab_pin.sym} 1760 2630 0 0 {name=l86m sig_type=std_logic lab=ck_n}
T {matches RLGp} 1700 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 2600 0 0 {name=QGp model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2040 2570 0 0 {name=l87c sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 2000 2600 0 0 {name=l87b sig_type=std_logic lab=in_p}
C {lab_pin.sym} 2040 2630 0 0 {name=l87e sig_type=std_logic lab=ga}
C {lab_pin.sym} 2040 2600 0 0 {name=l87s sig_type=std_logic lab=gnd}
T {clock pair} 1960 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 2860 0 0 {name=QGn model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 2830 0 0 {name=l88c sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 180 2860 0 0 {name=l88b sig_type=std_logic lab=in_n}
C {lab_pin.sym} 220 2890 0 0 {name=l88e sig_type=std_logic lab=ga}
C {lab_pin.sym} 220 2860 0 0 {name=l88s sig_type=std_logic lab=gnd}
T {matches QGp} 140 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 2860 0 0 {name=QGh model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 480 2830 0 0 {name=l89c sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 440 2860 0 0 {name=l89b sig_type=std_logic lab=gtop}
C {lab_pin.sym} 480 2890 0 0 {name=l89e sig_type=std_logic lab=gb}
C {lab_pin.sym} 480 2860 0 0 {name=l89s sig_type=std_logic lab=gnd}
T {forces the clock low, base at the shifted top} 400 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2860 0 0 {name=MGa l=0.13u w=16.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2830 0 0 {name=l90d sig_type=std_logic lab=ga}
C {lab_pin.sym} 700 2860 0 0 {name=l90g sig_type=std_logic lab=g_n}
C {lab_pin.sym} 740 2890 0 0 {name=l90s sig_type=std_logic lab=gt}
C {lab_pin.sym} 740 2860 0 0 {name=l90b sig_type=std_logic lab=gnd}
T {select pair} 660 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2860 0 0 {name=MGb l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2830 0 0 {name=l91d sig_type=std_logic lab=gb}
C {lab_pin.sym} 960 2860 0 0 {name=l91g sig_type=std_logic lab=g_p}
C {lab_pin.sym} 1000 2890 0 0 {name=l91s sig_type=std_logic lab=gt}
C {lab_pin.sym} 1000 2860 0 0 {name=l91b sig_type=std_logic lab=gnd}
T {matches MGa} 920 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 2860 0 0 {name=QTG model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1260 2830 0 0 {name=l92c sig_type=std_logic lab=gt}
C {lab_pin.sym} 1220 2860 0 0 {name=l92b sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 1260 2890 0 0 {name=l92e sig_type=std_logic lab=tg_e}
C {lab_pin.sym} 1260 2860 0 0 {name=l92s sig_type=std_logic lab=gnd}
T {8 x 100 uA tail, base on ib_cml} 1180 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 2860 0 0 {name=RTG w=1.0e-6 l=0.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2830 0 0 {name=l93p sig_type=std_logic lab=tg_e}
C {lab_pin.sym} 1500 2890 0 0 {name=l93m sig_type=std_logic lab=gnd}
T {2 kOhm / 8} 1440 2905 0 0 0.2 0.2 {}
C {capa.sym} 1760 2860 0 0 {name=Cw1 m=1 value=4.0f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 2830 0 0 {name=l94p sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1760 2890 0 0 {name=l94m sig_type=std_logic lab=gnd}
T {gated clock to two latches} 1700 2905 0 0 0.2 0.2 {}
C {capa.sym} 2020 2860 0 0 {name=Cw2 m=1 value=4.0f footprint=1206 device="wire load"}
C {lab_pin.sym} 2020 2830 0 0 {name=l95p sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 2020 2890 0 0 {name=l95m sig_type=std_logic lab=gnd}
T {gated clock to two latches} 1960 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 3120 0 0 {name=RLMp w=1.0e-6 l=1.95e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 3090 0 0 {name=l96p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 3150 0 0 {name=l96m sig_type=std_logic lab=m_p}
T {master load, 0.46 V swing} 140 3165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 3120 0 0 {name=RLMn w=1.0e-6 l=1.95e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 3090 0 0 {name=l97p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 3150 0 0 {name=l97m sig_type=std_logic lab=m_n}
T {matches RLMp} 400 3165 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 3120 0 0 {name=QDMp model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 740 3090 0 0 {name=l98c sig_type=std_logic lab=m_n}
C {lab_pin.sym} 700 3120 0 0 {name=l98b sig_type=std_logic lab=out_n}
C {lab_pin.sym} 740 3150 0 0 {name=l98e sig_type=std_logic lab=sdM}
C {lab_pin.sym} 740 3120 0 0 {name=l98s sig_type=std_logic lab=gnd}
T {data pair} 660 3165 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 3120 0 0 {name=QDMn model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1000 3090 0 0 {name=l99c sig_type=std_logic lab=m_p}
C {lab_pin.sym} 960 3120 0 0 {name=l99b sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1000 3150 0 0 {name=l99e sig_type=std_logic lab=sdM}
C {lab_pin.sym} 1000 3120 0 0 {name=l99s sig_type=std_logic lab=gnd}
T {matches QDMp} 920 3165 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 3120 0 0 {name=QKMp model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1260 3090 0 0 {name=l100c sig_type=std_logic lab=m_n}
C {lab_pin.sym} 1220 3120 0 0 {name=l100b sig_type=std_logic lab=m_p}
C {lab_pin.sym} 1260 3150 0 0 {name=l100e sig_type=std_logic lab=skM}
C {lab_pin.sym} 1260 3120 0 0 {name=l100s sig_type=std_logic lab=gnd}
T {latch pair} 1180 3165 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 3120 0 0 {name=QKMn model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1520 3090 0 0 {name=l101c sig_type=std_logic lab=m_p}
C {lab_pin.sym} 1480 3120 0 0 {name=l101b sig_type=std_logic lab=m_n}
C {lab_pin.sym} 1520 3150 0 0 {name=l101e sig_type=std_logic lab=skM}
C {lab_pin.sym} 1520 3120 0 0 {name=l101s sig_type=std_logic lab=gnd}
T {matches QKMp} 1440 3165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 3120 0 0 {name=MCMt l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 3090 0 0 {name=l102d sig_type=std_logic lab=sdM}
C {lab_pin.sym} 1740 3120 0 0 {name=l102g sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1780 3150 0 0 {name=l102s sig_type=std_logic lab=tM}
C {lab_pin.sym} 1780 3120 0 0 {name=l102b sig_type=std_logic lab=gnd}
T {clock pair} 1700 3165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 3120 0 0 {name=MCMh l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 3090 0 0 {name=l103d sig_type=std_logic lab=skM}
C {lab_pin.sym} 2000 3120 0 0 {name=l103g sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 2040 3150 0 0 {name=l103s sig_type=std_logic lab=tM}
C {lab_pin.sym} 2040 3120 0 0 {name=l103b sig_type=std_logic lab=gnd}
T {matches MCMt} 1960 3165 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 3380 0 0 {name=QTM model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 220 3350 0 0 {name=l104c sig_type=std_logic lab=tM}
C {lab_pin.sym} 180 3380 0 0 {name=l104b sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 220 3410 0 0 {name=l104e sig_type=std_logic lab=tm_e}
C {lab_pin.sym} 220 3380 0 0 {name=l104s sig_type=std_logic lab=gnd}
T {8 x 100 uA tail, base on ib_cml} 140 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 3380 0 0 {name=RTM w=1.0e-6 l=0.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 3350 0 0 {name=l105p sig_type=std_logic lab=tm_e}
C {lab_pin.sym} 460 3410 0 0 {name=l105m sig_type=std_logic lab=gnd}
T {2 kOhm / 8} 400 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 3380 0 0 {name=RLSp w=1.0e-6 l=1.95e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 3350 0 0 {name=l106p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 3410 0 0 {name=l106m sig_type=std_logic lab=out_p}
T {slave load, 0.46 V swing} 660 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 3380 0 0 {name=RLSn w=1.0e-6 l=1.95e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 3350 0 0 {name=l107p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 3410 0 0 {name=l107m sig_type=std_logic lab=out_n}
T {matches RLSp} 920 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 3380 0 0 {name=QDSp model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1260 3350 0 0 {name=l108c sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1220 3380 0 0 {name=l108b sig_type=std_logic lab=m_p}
C {lab_pin.sym} 1260 3410 0 0 {name=l108e sig_type=std_logic lab=sdS}
C {lab_pin.sym} 1260 3380 0 0 {name=l108s sig_type=std_logic lab=gnd}
T {data pair} 1180 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 3380 0 0 {name=QDSn model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1520 3350 0 0 {name=l109c sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1480 3380 0 0 {name=l109b sig_type=std_logic lab=m_n}
C {lab_pin.sym} 1520 3410 0 0 {name=l109e sig_type=std_logic lab=sdS}
C {lab_pin.sym} 1520 3380 0 0 {name=l109s sig_type=std_logic lab=gnd}
T {matches QDSp} 1440 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 3380 0 0 {name=QKSp model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1780 3350 0 0 {name=l110c sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1740 3380 0 0 {name=l110b sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1780 3410 0 0 {name=l110e sig_type=std_logic lab=skS}
C {lab_pin.sym} 1780 3380 0 0 {name=l110s sig_type=std_logic lab=gnd}
T {latch pair} 1700 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2020 3380 0 0 {name=QKSn model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2040 3350 0 0 {name=l111c sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2000 3380 0 0 {name=l111b sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2040 3410 0 0 {name=l111e sig_type=std_logic lab=skS}
C {lab_pin.sym} 2040 3380 0 0 {name=l111s sig_type=std_logic lab=gnd}
T {matches QKSp} 1960 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3640 0 0 {name=MCSt l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3610 0 0 {name=l112d sig_type=std_logic lab=sdS}
C {lab_pin.sym} 180 3640 0 0 {name=l112g sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 220 3670 0 0 {name=l112s sig_type=std_logic lab=tS}
C {lab_pin.sym} 220 3640 0 0 {name=l112b sig_type=std_logic lab=gnd}
T {clock pair} 140 3685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 3640 0 0 {name=MCSh l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3610 0 0 {name=l113d sig_type=std_logic lab=skS}
C {lab_pin.sym} 440 3640 0 0 {name=l113g sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 480 3670 0 0 {name=l113s sig_type=std_logic lab=tS}
C {lab_pin.sym} 480 3640 0 0 {name=l113b sig_type=std_logic lab=gnd}
T {matches MCSt} 400 3685 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 3640 0 0 {name=QTS model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 740 3610 0 0 {name=l114c sig_type=std_logic lab=tS}
C {lab_pin.sym} 700 3640 0 0 {name=l114b sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 740 3670 0 0 {name=l114e sig_type=std_logic lab=ts_e}
C {lab_pin.sym} 740 3640 0 0 {name=l114s sig_type=std_logic lab=gnd}
T {8 x 100 uA tail, base on ib_cml} 660 3685 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 3640 0 0 {name=RTS w=1.0e-6 l=0.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 3610 0 0 {name=l115p sig_type=std_logic lab=ts_e}
C {lab_pin.sym} 980 3670 0 0 {name=l115m sig_type=std_logic lab=gnd}
T {2 kOhm / 8} 920 3685 0 0 0.2 0.2 {}
C {capa.sym} 1240 3640 0 0 {name=Cw9 m=1 value=1.0f footprint=1206 device="wire load"}
C {lab_pin.sym} 1240 3610 0 0 {name=l116p sig_type=std_logic lab=m_p}
C {lab_pin.sym} 1240 3670 0 0 {name=l116m sig_type=std_logic lab=gnd}
T {unequal routing to the slave, also breaks the symmetric start in simulation} 1180 3685 0 0 0.2 0.2 {}
C {capa.sym} 1500 3640 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 3610 0 0 {name=l117p sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1500 3670 0 0 {name=l117m sig_type=std_logic lab=gnd}
T {route to cml_div2} 1440 3685 0 0 0.2 0.2 {}
C {capa.sym} 1760 3640 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 3610 0 0 {name=l118p sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1760 3670 0 0 {name=l118m sig_type=std_logic lab=gnd}
T {route to cml_div2} 1700 3685 0 0 0.2 0.2 {}
