v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {small, keeps the load on the 50 Ohm line low} 230 60 0 0 0.2 0.2 {}
T {sized to drive the injector and the TSPC clock} 550 60 0 0 0.2 0.2 {}
T {route to injector and tspc_div4} 700 40 0 0 0.2 0.2 {}
N 220 -180 540 -180 {lab=vdd_logic}
N 540 -180 880 -180 {lab=vdd_logic}
N 220 -180 220 -130 {lab=vdd_logic}
N 220 -130 220 -100 {lab=vdd_logic}
N 540 -180 540 -130 {lab=vdd_logic}
N 540 -130 540 -100 {lab=vdd_logic}
N 100 -40 180 -40 {lab=ref_in}
N 180 -100 180 -40 {lab=ref_in}
N 180 -40 180 20 {lab=ref_in}
N 220 -70 220 -40 {lab=ref_n}
N 220 -40 220 -10 {lab=ref_n}
N 220 -40 500 -40 {lab=ref_n}
N 500 -100 500 -40 {lab=ref_n}
N 500 -40 500 20 {lab=ref_n}
N 540 -70 540 -40 {lab=ref_clk}
N 540 -40 540 -10 {lab=ref_clk}
N 540 -40 760 -40 {lab=ref_clk}
N 760 -40 880 -40 {lab=ref_clk}
N 220 20 220 50 {lab=gnd}
N 220 50 220 110 {lab=gnd}
N 540 20 540 50 {lab=gnd}
N 540 50 540 110 {lab=gnd}
N 760 20 760 110 {lab=gnd}
N 220 110 540 110 {lab=gnd}
N 540 110 760 110 {lab=gnd}
N 760 110 880 110 {lab=gnd}
C {ipin.sym} 100 -40 0 0 {name=p1 lab=ref_in}
C {opin.sym} 880 -40 0 0 {name=p2 lab=ref_clk}
C {iopin.sym} 880 -180 0 0 {name=p3 lab=vdd_logic}
C {iopin.sym} 880 110 0 0 {name=p4 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=MN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 360 -40 0 0 {name=l1 sig_type=std_logic lab=ref_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -100 0 0 {name=MP2 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 20 0 0 {name=MN2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 760 -10 0 0 {name=Cw1 m=1 value=3f}
