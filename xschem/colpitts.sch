v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdd reaches the collectors through the coil's centre tap} 40 -540 0 0 0.2 0.2 {}
T {core device, 2.5 mA a side} 420 -250 0 0 0.2 0.2 {}
T {core device, 2.5 mA a side} 840 -250 0 0 0.2 0.2 {}
T {C1, feedback from collector to emitter} 40 -150 0 0 0.2 0.2 {}
T {C1, feedback from collector to emitter} 960 -150 0 0 0.2 0.2 {}
T {C2 across the emitters, so the common mode sees no feedback.
C1 near C2 a side gives the most negative conductance.} 430 -170 0 0 0.2 0.2 {}
T {base bypass} 600 -400 0 0 0.2 0.2 {}
T {base line routing} 750 -290 0 0 0.2 0.2 {}
T {collector to tank routing} 60 -450 0 0 0.2 0.2 {}
T {collector to tank routing} 960 -450 0 0 0.2 0.2 {}
T {each tail half of the 2.5 mA} 80 -10 0 0 0.2 0.2 {}
T {160 Ohm, line rule for 1.25 mA} 40 110 0 0 0.2 0.2 {}
T {each tail half of the 2.5 mA} 1040 -10 0 0 0.2 0.2 {}
T {160 Ohm, line rule for 1.25 mA} 1040 110 0 0 0.2 0.2 {}
N 380 -480 380 -400 {lab=tank_p}
N 380 -400 380 -300 {lab=tank_p}
N 380 -300 380 -230 {lab=tank_p}
N 140 -400 380 -400 {lab=tank_p}
N 220 -300 380 -300 {lab=tank_p}
N 220 -300 220 -230 {lab=tank_p}
N 820 -480 820 -400 {lab=tank_n}
N 820 -400 820 -300 {lab=tank_n}
N 820 -300 820 -230 {lab=tank_n}
N 820 -400 1060 -400 {lab=tank_n}
N 820 -300 980 -300 {lab=tank_n}
N 980 -300 980 -230 {lab=tank_n}
N 480 -340 600 -340 {lab=vbase}
N 600 -340 660 -340 {lab=vbase}
N 660 -340 720 -340 {lab=vbase}
N 600 -340 600 -200 {lab=vbase}
N 420 -200 600 -200 {lab=vbase}
N 600 -200 780 -200 {lab=vbase}
N 380 -170 380 -100 {lab=emitter_p}
N 380 -100 380 -60 {lab=emitter_p}
N 220 -170 220 -100 {lab=emitter_p}
N 220 -100 380 -100 {lab=emitter_p}
N 380 -100 570 -100 {lab=emitter_p}
N 280 -60 380 -60 {lab=emitter_p}
N 380 -60 480 -60 {lab=emitter_p}
N 280 -60 280 -30 {lab=emitter_p}
N 480 -60 480 -30 {lab=emitter_p}
N 820 -170 820 -100 {lab=emitter_n}
N 820 -100 820 -60 {lab=emitter_n}
N 980 -170 980 -100 {lab=emitter_n}
N 820 -100 980 -100 {lab=emitter_n}
N 630 -100 820 -100 {lab=emitter_n}
N 720 -60 820 -60 {lab=emitter_n}
N 820 -60 920 -60 {lab=emitter_n}
N 720 -60 720 -30 {lab=emitter_n}
N 920 -60 920 -30 {lab=emitter_n}
N 320 0 380 0 {lab=ib_osc}
N 380 0 440 0 {lab=ib_osc}
N 760 0 820 0 {lab=ib_osc}
N 820 0 880 0 {lab=ib_osc}
N 380 0 380 190 {lab=ib_osc}
N 820 0 820 190 {lab=ib_osc}
N 160 190 380 190 {lab=ib_osc}
N 380 190 820 190 {lab=ib_osc}
N 280 30 280 80 {lab=tail_p1}
N 480 30 480 80 {lab=tail_p2}
N 720 30 720 80 {lab=tail_n2}
N 920 30 920 80 {lab=tail_n1}
N 280 140 280 240 {lab=gnd}
N 480 140 480 240 {lab=gnd}
N 720 140 720 240 {lab=gnd}
N 920 140 920 240 {lab=gnd}
N 280 240 480 240 {lab=gnd}
N 480 240 720 240 {lab=gnd}
N 720 240 920 240 {lab=gnd}
N 920 240 1060 240 {lab=gnd}
C {iopin.sym} 40 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} 1060 240 0 0 {name=p2 lab=gnd}
C {iopin.sym} 380 -480 0 0 {name=p3 lab=tank_p}
C {iopin.sym} 820 -480 0 0 {name=p4 lab=tank_n}
C {ipin.sym} 160 190 0 0 {name=p5 lab=ib_osc}
C {ipin.sym} 480 -340 0 0 {name=p6 lab=vbase}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 1 {name=QP model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 380 -200 0 0 {name=l1 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 220 -200 0 0 {name=C1P model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {capa.sym} 140 -370 0 0 {name=Cw_tank_p m=1 value=10f}
C {lab_pin.sym} 140 -340 0 0 {name=l2 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 0 0 1 {name=QTP1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 280 0 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 280 110 0 0 {name=RTP1 w=2u l=0.96u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 280 55 0 0 {name=l4 sig_type=std_logic lab=tail_p1}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=QTP2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 480 0 2 0 {name=l5 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 480 110 0 0 {name=RTP2 w=2u l=0.96u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 480 55 0 0 {name=l6 sig_type=std_logic lab=tail_p2}
C {lab_wire.sym} 330 -60 0 0 {name=l7 sig_type=std_logic lab=emitter_p}
C {sg13g2_pr/cap_cmim.sym} 600 -100 3 0 {name=C2 model=cap_cmim w=25.4u l=25.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 660 -310 0 0 {name=CB model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 660 -280 0 0 {name=l8 sig_type=std_logic lab=gnd}
C {capa.sym} 720 -310 0 0 {name=Cw_vbase m=1 value=5f}
C {lab_pin.sym} 720 -280 0 0 {name=l9 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=QN model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 -200 2 0 {name=l10 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 980 -200 0 0 {name=C1N model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {capa.sym} 1060 -370 0 0 {name=Cw_tank_n m=1 value=10f}
C {lab_pin.sym} 1060 -340 0 0 {name=l11 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 740 0 0 1 {name=QTN2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 720 0 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 720 110 0 0 {name=RTN2 w=2u l=0.96u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 720 55 0 0 {name=l13 sig_type=std_logic lab=tail_n2}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QTN1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 920 0 2 0 {name=l14 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 920 110 0 0 {name=RTN1 w=2u l=0.96u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 920 55 0 0 {name=l15 sig_type=std_logic lab=tail_n1}
C {lab_wire.sym} 870 -60 0 0 {name=l16 sig_type=std_logic lab=emitter_n}
