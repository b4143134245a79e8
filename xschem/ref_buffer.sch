v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -700 0 0 {name=p1 lab=ref_in}
C {opin.sym} 40 -660 0 0 {name=p2 lab=ref_clk}
C {iopin.sym} 40 -620 0 0 {name=p3 lab=vdd_logic}
C {iopin.sym} 40 -580 0 0 {name=p4 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=MP1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -670 0 0 {name=l1 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 180 -700 0 0 {name=l2 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 220 -730 0 0 {name=l3 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 220 -700 0 0 {name=l4 sig_type=std_logic lab=vdd_logic}
T {small input load on 50 Ohm line} 140 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -700 0 0 {name=MN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -730 0 0 {name=l5 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 400 -700 0 0 {name=l6 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 440 -670 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 -700 0 0 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -700 0 0 {name=MP2 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -670 0 0 {name=l9 sig_type=std_logic lab=ref_clk}
C {lab_pin.sym} 620 -700 0 0 {name=l10 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 660 -730 0 0 {name=l11 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 660 -700 0 0 {name=l12 sig_type=std_logic lab=vdd_logic}
T {drives injector and TSPC clock} 580 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -700 0 0 {name=MN2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -730 0 0 {name=l13 sig_type=std_logic lab=ref_clk}
C {lab_pin.sym} 840 -700 0 0 {name=l14 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 880 -670 0 0 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 880 -700 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {capa.sym} 1080 -700 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 1080 -730 0 0 {name=l17 sig_type=std_logic lab=ref_clk}
C {lab_pin.sym} 1080 -670 0 0 {name=l18 sig_type=std_logic lab=gnd}
T {route to injector and tspc_div4} 1020 -660 0 0 0.2 0.2 {}
