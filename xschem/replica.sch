v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -1150 0 0 {name=p1 lab=in}
C {opin.sym} 1940 800 0 0 {name=p2 lab=out}
C {ipin.sym} 80 -810 0 0 {name=p7 lab=trim3}
C {ipin.sym} 200 -810 0 0 {name=p8 lab=trim2}
C {ipin.sym} 320 -810 0 0 {name=p9 lab=trim1}
C {ipin.sym} 440 -810 0 0 {name=p10 lab=trim0}
C {ipin.sym} 1080 -800 0 0 {name=p3 lab=ib_cml}
C {iopin.sym} 2100 -1400 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 -1400 0 1 {name=p5 lab=vdd_logic}
C {iopin.sym} 2100 -600 0 0 {name=p6 lab=gnd}
C {lab_pin.sym} 2800 -360 0 1 {name=l280 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 360 0 1 {name=l281 sig_type=std_logic lab=gnd}
T {gate driver and tail switch at a twelfth: r0 steps on the rising edge of pulse_centre} 0 -1520 0 0 0.25 0.25 {}
T {gate driver} 560 -1330 0 0 0.2 0.2 {}
T {CR0 (3.6 fF) with the pair's own input load sets the r0 edge; it is kept small because its delay grows less at slow than a trim step, so cutting it narrows the spread of best codes over corners} 760 -1500 0 0 0.2 0.2 {}
T {tank_buffer copy: limiting pair (0.5 mA tail, 1 kOhm, 0.5 V swing); it drives the div23 copy's clock pairs directly, and with less swing they no longer switch cleanly cold at fast} 1080 -1470 0 0 0.2 0.2 {}
N 0 -1400 120 -1400 {lab=vdd_logic}
N 120 -1400 420 -1400 {lab=vdd_logic}
N 420 -1400 620 -1400 {lab=vdd_logic}
N 780 -1400 860 -1400 {lab=vdd}
N 860 -1400 960 -1400 {lab=vdd}
N 960 -1400 1040 -1400 {lab=vdd}
N 1040 -1400 1120 -1400 {lab=vdd}
N 1120 -1400 1240 -1400 {lab=vdd}
N 1240 -1400 1700 -1400 {lab=vdd}
N 1700 -1400 2100 -1400 {lab=vdd}
N 120 -600 240 -600 {lab=gnd}
N 240 -600 420 -600 {lab=gnd}
N 420 -600 620 -600 {lab=gnd}
N 620 -600 780 -600 {lab=gnd}
N 780 -600 960 -600 {lab=gnd}
N 960 -600 1180 -600 {lab=gnd}
N 1180 -600 1830 -600 {lab=gnd}
N 1830 -600 2100 -600 {lab=gnd}
N 620 -1400 620 -1290 {lab=vdd_logic}
N 620 -1290 620 -1260 {lab=vdd_logic}
N 620 -1230 620 -1150 {lab=sw}
N 620 -1150 620 -1070 {lab=sw}
N 620 -1040 620 -1010 {lab=gnd}
N 620 -1010 620 -600 {lab=gnd}
N 580 -1260 560 -1260 {lab=in}
N 560 -1260 560 -1150 {lab=in}
N 560 -1150 560 -1040 {lab=in}
N 560 -1040 580 -1040 {lab=in}
N 620 -1150 660 -1150 {lab=sw}
N 660 -1150 700 -1150 {lab=sw}
N 660 -1150 660 -1120 {lab=sw}
N 700 -1150 700 -700 {lab=sw}
N 700 -700 740 -700 {lab=sw}
N 780 -700 810 -700 {lab=gnd}
N 780 -930 780 -900 {lab=sw_e}
N 780 -840 780 -820 {lab=sw_t}
N 780 -760 780 -730 {lab=sw_d}
N 780 -670 780 -600 {lab=gnd}
N 780 -960 810 -960 {lab=gnd}
N 700 -1220 720 -1220 {lab=sw_b}
N 720 -1220 740 -1220 {lab=sw_b}
N 720 -1220 720 -960 {lab=sw_b}
N 720 -960 740 -960 {lab=sw_b}
N 780 -1400 780 -1280 {lab=vdd}
N 860 -1400 860 -1280 {lab=vdd}
N 780 -1220 780 -1100 {lab=r0}
N 780 -1100 780 -990 {lab=r0}
N 860 -1220 860 -1100 {lab=r0}
N 780 -1100 860 -1100 {lab=r0}
N 860 -1100 900 -1100 {lab=r0}
N 900 -1100 900 -900 {lab=r0}
N 900 -900 1300 -900 {lab=r0}
N 1300 -900 1300 -1000 {lab=r0}
N 1300 -1000 1280 -1000 {lab=r0}
N 960 -1400 960 -1280 {lab=vdd}
N 960 -1220 960 -1000 {lab=vref0}
N 960 -1000 960 -880 {lab=vref0}
N 960 -820 960 -790 {lab=swd_s}
N 960 -730 960 -600 {lab=gnd}
N 960 -1000 1040 -1000 {lab=vref0}
N 1040 -1000 1080 -1000 {lab=vref0}
N 1040 -1400 1040 -1280 {lab=vdd}
N 1040 -1220 1040 -1000 {lab=vref0}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1260 0 0 {name=MPPG l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1040 0 0 {name=MNPG l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -1150 560 -1150 {lab=in}
C {lab_pin.sym} 660 -1120 0 1 {name=l107 sig_type=std_logic lab=sw}
T {trim: binary caps on sw, switched to gnd by trim3..trim0; the centring step sets the code, 8 nominal} 80 -1010 0 0 0.2 0.2 {}
T {about 2 fF a step (CT0 at the kit's smallest cmim) and a 0.45u switch a step: 1.5 to 1.8 ps a step at tt, 2.4 ps at slow} 80 -985 0 0 0.2 0.2 {}
N 120 -960 160 -960 {lab=sw}
N 160 -960 280 -960 {lab=sw}
N 280 -960 400 -960 {lab=sw}
N 400 -960 520 -960 {lab=sw}
C {lab_pin.sym} 120 -960 0 0 {name=l400 sig_type=std_logic lab=sw}
T {no fixed cap on sw: with the r0 step and vref0 tracking the injector, every corner sits near mid-range without one} 80 -1060 0 0 0.2 0.2 {}
N 160 -960 160 -930 {lab=sw}
C {sg13g2_pr/cap_cmim.sym} 160 -900 0 0 {name=CT3 model=cap_cmim w=3.03e-6 l=3.03e-6 m=1 spiceprefix=X}
N 160 -870 160 -840 {lab=tk3}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -810 0 0 {name=MT3 l=0.13u w=3.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -810 80 -810 {lab=trim3}
N 160 -780 160 -750 {lab=gnd}
C {lab_pin.sym} 160 -750 0 0 {name=l401 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 160 -810 0 1 {name=l402 sig_type=std_logic lab=gnd}
N 280 -960 280 -930 {lab=sw}
C {sg13g2_pr/cap_cmim.sym} 280 -900 0 0 {name=CT2 model=cap_cmim w=2.15e-6 l=2.15e-6 m=1 spiceprefix=X}
N 280 -870 280 -840 {lab=tk2}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -810 0 0 {name=MT2 l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 240 -810 200 -810 {lab=trim2}
N 280 -780 280 -750 {lab=gnd}
C {lab_pin.sym} 280 -750 0 0 {name=l403 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 -810 0 1 {name=l404 sig_type=std_logic lab=gnd}
N 400 -960 400 -930 {lab=sw}
C {sg13g2_pr/cap_cmim.sym} 400 -900 0 0 {name=CT1 model=cap_cmim w=1.52e-6 l=1.52e-6 m=1 spiceprefix=X}
N 400 -870 400 -840 {lab=tk1}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -810 0 0 {name=MT1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 360 -810 320 -810 {lab=trim1}
N 400 -780 400 -750 {lab=gnd}
C {lab_pin.sym} 400 -750 0 0 {name=l405 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 400 -810 0 1 {name=l406 sig_type=std_logic lab=gnd}
N 520 -960 520 -930 {lab=sw}
C {sg13g2_pr/cap_cmim.sym} 520 -900 0 0 {name=CT0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
N 520 -870 520 -840 {lab=tk0}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -810 0 0 {name=MT0 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 -810 440 -810 {lab=trim0}
N 520 -780 520 -750 {lab=gnd}
C {lab_pin.sym} 520 -750 0 0 {name=l407 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 -810 0 1 {name=l408 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 760 -960 0 0 {name=QSW model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 810 -960 0 1 {name=l103 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 780 -870 0 0 {name=RSW w=1.0e-6 l=1.12e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 780 -790 0 0 {name=RSWT w=1.0e-6 l=19.4e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -700 0 0 {name=MSW l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 810 -700 0 1 {name=l104 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 700 -1250 0 0 {name=RSWB w=0.5e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -1280 0 0 {name=l109 sig_type=std_logic lab=ib_cml}
C {sg13g2_pr/cap_cmim.sym} 740 -1250 0 0 {name=CSWB model=cap_cmim w=8.94e-6 l=8.94e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 740 -1280 0 1 {name=l114 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 780 -1250 0 0 {name=RR0 w=1.0e-6 l=2.31e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 860 -1250 0 0 {name=CR0 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 820 -1100 0 0 {name=l105 sig_type=std_logic lab=r0}
C {sg13g2_pr/rsil.sym} 960 -1250 0 0 {name=RV1 w=0.5e-6 l=69e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
T {r0 tail and vref0
QSW (Nx 3) mirrors 0.3 mA from ib_cml as the CML tails do, so the r0 step stays at 0.18 to 0.19 V at every corner.
RSWB (4 kOhm) and CSWB keep QSW's switching kick off ib_cml.
RSW and RSWT make up the degeneration with the on MSW. RSWT is rsil (+3100 ppm/K), about a quarter of it,
and takes out most of the step's rise with temperature.
MSW (3u) only switches. It is wide so that its on drop stays small, and it lets go near its threshold,
late in the sw fall, so the r0 edge slows at slow MOS as the injector does.
MSWD (0.5u over RSWD) is the old MOS-set tail at a third: about 0.1 mA into RV1, a 0.09 V drop at tt.
RV1 is rsil, so the drop grows hot against the flat step and the r1 pair flips earlier hot.
At slow MOS the drop shrinks and the pair flips later, which again follows the injector.
CV0 holds vref0 against the pair's kick.} 1300 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -1250 0 0 {name=CV0 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -850 0 0 {name=MSWD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -850 0 0 {name=l118 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 960 -850 0 1 {name=l119 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 960 -760 0 0 {name=RSWD w=1.0e-6 l=7.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1020 -1000 0 0 {name=l106 sig_type=std_logic lab=vref0}
N 1120 -1400 1120 -1280 {lab=vdd}
N 1240 -1400 1240 -1280 {lab=vdd}
N 1120 -1220 1120 -1150 {lab=r1_p}
N 1120 -1150 1120 -1030 {lab=r1_p}
N 1240 -1220 1240 -1180 {lab=r1_n}
N 1240 -1180 1240 -1030 {lab=r1_n}
N 1120 -1150 1400 -1150 {lab=r1_p}
N 1240 -1180 1460 -1180 {lab=r1_n}
N 1120 -970 1120 -940 {lab=ats}
N 1240 -970 1240 -940 {lab=ats}
N 1120 -940 1180 -940 {lab=ats}
N 1180 -940 1240 -940 {lab=ats}
N 1180 -940 1180 -870 {lab=ats}
N 1180 -810 1180 -770 {lab=ats_e}
N 1180 -710 1180 -600 {lab=gnd}
C {sg13g2_pr/rppd.sym} 1120 -1250 0 0 {name=RALp w=1.0e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1240 -1250 0 0 {name=RALn w=1.0e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1100 -1000 0 0 {name=QAIp model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1260 -1000 0 1 {name=QAIn model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1120 -1000 0 1 {name=l110 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1240 -1000 0 0 {name=l111 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1160 -840 0 0 {name=QATS model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1140 -840 0 0 {name=l112 sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 1180 -840 0 1 {name=l113 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1180 -740 0 0 {name=RATS w=1.0e-6 l=1.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -1150 0 1 {name=l115 sig_type=std_logic lab=r1_p}
C {lab_pin.sym} 1460 -1180 0 1 {name=l117 sig_type=std_logic lab=r1_n}
T {div23 copy: half of a cml_div23 latch (Nx 2 pairs, 8u clock pairs)} 0 -440 0 0 0.25 0.25 {}
T {div2 copy: half of cml_div2 (Nx 1 pairs, 6u clock pairs), clock DC-coupled from r3} 1400 -440 0 0 0.25 0.25 {}
T {a copy toggles once a reference cycle and settles fully, so it runs faster than half scale to match the real latch at speed} 0 -410 0 0 0.2 0.2 {}
N 120 -360 560 -360 {lab=vdd}
N 560 -360 820 -360 {lab=vdd}
N 820 -360 1260 -360 {lab=vdd}
N 1260 -360 1520 -360 {lab=vdd}
N 1520 -360 1960 -360 {lab=vdd}
N 1960 -360 2220 -360 {lab=vdd}
N 2220 -360 2660 -360 {lab=vdd}
N 2660 -360 2800 -360 {lab=vdd}
N 330 360 1030 360 {lab=gnd}
N 1030 360 1730 360 {lab=gnd}
N 1730 360 2430 360 {lab=gnd}
N 2430 360 2800 360 {lab=gnd}
N 120 -360 120 -290 {lab=vdd}
N 120 -230 120 -180 {lab=cm_n}
N 120 -180 120 -130 {lab=cm_n}
N 120 -180 440 -180 {lab=cm_n}
N 440 -180 620 -180 {lab=cm_n}
N 440 -180 440 -130 {lab=cm_n}
N 620 -180 620 -100 {lab=cm_n}
N 620 -100 600 -100 {lab=cm_n}
N 560 -360 560 -320 {lab=vdd}
N 560 -260 560 -220 {lab=cm_p}
N 560 -220 560 -130 {lab=cm_p}
N 240 -220 380 -220 {lab=cm_p}
N 380 -220 560 -220 {lab=cm_p}
N 240 -220 240 -130 {lab=cm_p}
N 380 -220 380 -100 {lab=cm_p}
N 380 -100 400 -100 {lab=cm_p}
N 560 -220 640 -220 {lab=cm_p}
N 120 -70 120 -40 {lab=sdCM}
N 240 -70 240 -40 {lab=sdCM}
N 120 -40 180 -40 {lab=sdCM}
N 180 -40 240 -40 {lab=sdCM}
N 180 -40 180 10 {lab=sdCM}
N 440 -70 440 -40 {lab=skCM}
N 560 -70 560 -40 {lab=skCM}
N 440 -40 480 -40 {lab=skCM}
N 480 -40 560 -40 {lab=skCM}
N 480 -40 480 10 {lab=skCM}
N 180 70 180 100 {lab=tCM}
N 480 70 480 100 {lab=tCM}
N 180 100 330 100 {lab=tCM}
N 330 100 480 100 {lab=tCM}
N 330 100 330 130 {lab=tCM}
N 330 190 330 220 {lab=tcm_e}
N 330 280 330 360 {lab=gnd}
C {sg13g2_pr/rppd.sym} 120 -260 0 0 {name=RLCMn w=1.0e-6 l=3.71e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 -290 0 0 {name=RLCMp w=1.0e-6 l=3.71e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 100 -100 0 0 {name=QDCMp model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 260 -100 0 1 {name=QDCMn model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 420 -100 0 0 {name=QKCMp model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 580 -100 0 1 {name=QKCMn model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 40 0 0 {name=MCCMt l=0.13u w=8.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 40 0 0 {name=MCCMh l=0.13u w=8.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.45 mA tail (RTC for 4.5 units under Nx=5), 1.03 kOhm loads: full 0.46 V swing, which the r3 copy needs to switch the div2 copy's clock pair cold} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 310 160 0 0 {name=QTCM model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/rppd.sym} 330 250 0 0 {name=RTCM w=1.0e-6 l=1.45e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {capa.sym} 640 -190 0 0 {name=CwC9 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 -160 0 0 {name=l200 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 -100 0 0 {name=l201 sig_type=std_logic lab=r3_n}
C {lab_pin.sym} 280 -100 0 1 {name=l202 sig_type=std_logic lab=r3_p}
C {lab_pin.sym} 120 -100 0 1 {name=l203 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 240 -100 0 0 {name=l204 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 -100 0 1 {name=l205 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 560 -100 0 0 {name=l206 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 140 40 0 0 {name=l207 sig_type=std_logic lab=r1_n}
C {lab_pin.sym} 440 40 0 0 {name=l208 sig_type=std_logic lab=r1_p}
C {lab_pin.sym} 180 40 0 1 {name=l209 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 480 40 0 1 {name=l210 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 290 160 0 0 {name=l211 sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 330 160 0 1 {name=l212 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 120 -180 0 0 {name=l213 sig_type=std_logic lab=cm_n}
C {lab_wire.sym} 560 -220 0 0 {name=l214 sig_type=std_logic lab=cm_p}
N 820 -360 820 -290 {lab=vdd}
N 820 -230 820 -180 {lab=r3_n}
N 820 -180 820 -130 {lab=r3_n}
N 820 -180 1140 -180 {lab=r3_n}
N 1140 -180 1320 -180 {lab=r3_n}
N 1140 -180 1140 -130 {lab=r3_n}
N 1320 -180 1320 -100 {lab=r3_n}
N 1320 -100 1300 -100 {lab=r3_n}
N 760 -180 820 -180 {lab=r3_n}
N 1260 -360 1260 -320 {lab=vdd}
N 1260 -260 1260 -220 {lab=r3_p}
N 1260 -220 1260 -130 {lab=r3_p}
N 940 -220 1080 -220 {lab=r3_p}
N 1080 -220 1260 -220 {lab=r3_p}
N 940 -220 940 -130 {lab=r3_p}
N 1080 -220 1080 -100 {lab=r3_p}
N 1080 -100 1100 -100 {lab=r3_p}
N 1260 -220 1340 -220 {lab=r3_p}
N 820 -70 820 -40 {lab=sdCS}
N 940 -70 940 -40 {lab=sdCS}
N 820 -40 880 -40 {lab=sdCS}
N 880 -40 940 -40 {lab=sdCS}
N 880 -40 880 10 {lab=sdCS}
N 1140 -70 1140 -40 {lab=skCS}
N 1260 -70 1260 -40 {lab=skCS}
N 1140 -40 1180 -40 {lab=skCS}
N 1180 -40 1260 -40 {lab=skCS}
N 1180 -40 1180 10 {lab=skCS}
N 880 70 880 100 {lab=tCS}
N 1180 70 1180 100 {lab=tCS}
N 880 100 1030 100 {lab=tCS}
N 1030 100 1180 100 {lab=tCS}
N 1030 100 1030 130 {lab=tCS}
N 1030 190 1030 220 {lab=tcs_e}
N 1030 280 1030 360 {lab=gnd}
C {sg13g2_pr/rppd.sym} 820 -260 0 0 {name=RLCSn w=1.0e-6 l=3.71e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1260 -290 0 0 {name=RLCSp w=1.0e-6 l=3.71e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 800 -100 0 0 {name=QDCSp model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 960 -100 0 1 {name=QDCSn model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1120 -100 0 0 {name=QKCSp model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1280 -100 0 1 {name=QKCSn model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 40 0 0 {name=MCCSt l=0.13u w=8.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 40 0 0 {name=MCCSh l=0.13u w=8.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1010 160 0 0 {name=QTCS model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/rppd.sym} 1030 250 0 0 {name=RTCS w=1.0e-6 l=1.45e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {capa.sym} 1340 -190 0 0 {name=Cw3 m=1 value=2.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1340 -160 0 0 {name=l220 sig_type=std_logic lab=gnd}
C {capa.sym} 760 -150 0 0 {name=Cw4 m=1 value=2.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 760 -120 0 0 {name=l221 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 780 -100 0 0 {name=l222 sig_type=std_logic lab=cm_p}
C {lab_pin.sym} 980 -100 0 1 {name=l223 sig_type=std_logic lab=cm_n}
C {lab_pin.sym} 820 -100 0 1 {name=l224 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 -100 0 0 {name=l225 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1140 -100 0 1 {name=l226 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1260 -100 0 0 {name=l227 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 840 40 0 0 {name=l228 sig_type=std_logic lab=r1_p}
C {lab_pin.sym} 1140 40 0 0 {name=l229 sig_type=std_logic lab=r1_n}
C {lab_pin.sym} 880 40 0 1 {name=l230 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1180 40 0 1 {name=l231 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 990 160 0 0 {name=l232 sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 1030 160 0 1 {name=l233 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 820 -180 0 0 {name=l234 sig_type=std_logic lab=r3_n}
C {lab_wire.sym} 1260 -220 0 0 {name=l235 sig_type=std_logic lab=r3_p}
N 1520 -360 1520 -290 {lab=vdd}
N 1520 -230 1520 -180 {lab=em_n}
N 1520 -180 1520 -130 {lab=em_n}
N 1520 -180 1840 -180 {lab=em_n}
N 1840 -180 2020 -180 {lab=em_n}
N 1840 -180 1840 -130 {lab=em_n}
N 2020 -180 2020 -100 {lab=em_n}
N 2020 -100 2000 -100 {lab=em_n}
N 1960 -360 1960 -320 {lab=vdd}
N 1960 -260 1960 -220 {lab=em_p}
N 1960 -220 1960 -130 {lab=em_p}
N 1640 -220 1780 -220 {lab=em_p}
N 1780 -220 1960 -220 {lab=em_p}
N 1640 -220 1640 -130 {lab=em_p}
N 1780 -220 1780 -100 {lab=em_p}
N 1780 -100 1800 -100 {lab=em_p}
N 1960 -220 2040 -220 {lab=em_p}
N 1520 -70 1520 -40 {lab=sdEM}
N 1640 -70 1640 -40 {lab=sdEM}
N 1520 -40 1580 -40 {lab=sdEM}
N 1580 -40 1640 -40 {lab=sdEM}
N 1580 -40 1580 10 {lab=sdEM}
N 1840 -70 1840 -40 {lab=skEM}
N 1960 -70 1960 -40 {lab=skEM}
N 1840 -40 1880 -40 {lab=skEM}
N 1880 -40 1960 -40 {lab=skEM}
N 1880 -40 1880 10 {lab=skEM}
N 1580 70 1580 100 {lab=tEM}
N 1880 70 1880 100 {lab=tEM}
N 1580 100 1730 100 {lab=tEM}
N 1730 100 1880 100 {lab=tEM}
N 1730 100 1730 130 {lab=tEM}
N 1730 190 1730 220 {lab=tem_e}
N 1730 280 1730 360 {lab=gnd}
C {sg13g2_pr/rppd.sym} 1520 -260 0 0 {name=RLEMn w=1.0e-6 l=4.89e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1960 -290 0 0 {name=RLEMp w=1.0e-6 l=4.89e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1500 -100 0 0 {name=QDEMp model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1660 -100 0 1 {name=QDEMn model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1820 -100 0 0 {name=QKEMp model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1980 -100 0 1 {name=QKEMn model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 40 0 0 {name=MCEMt l=0.13u w=6.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 40 0 0 {name=MCEMh l=0.13u w=6.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3 mA tail, 1.33 kOhm loads: 0.4 V swing, as the converter copy's input needs} 1560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1710 160 0 0 {name=QTEM model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/rppd.sym} 1730 250 0 0 {name=RTEM w=1.0e-6 l=2.31e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {capa.sym} 2040 -190 0 0 {name=CwE9 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2040 -160 0 0 {name=l240 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1480 -100 0 0 {name=l241 sig_type=std_logic lab=r4_n}
C {lab_pin.sym} 1680 -100 0 1 {name=l242 sig_type=std_logic lab=r4_p}
C {lab_pin.sym} 1520 -100 0 1 {name=l243 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1640 -100 0 0 {name=l244 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1840 -100 0 1 {name=l245 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1960 -100 0 0 {name=l246 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1540 40 0 0 {name=l247 sig_type=std_logic lab=r3_n}
C {lab_pin.sym} 1840 40 0 0 {name=l248 sig_type=std_logic lab=r3_p}
C {lab_pin.sym} 1580 40 0 1 {name=l249 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1880 40 0 1 {name=l250 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1690 160 0 0 {name=l251 sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 1730 160 0 1 {name=l252 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 1520 -180 0 0 {name=l253 sig_type=std_logic lab=em_n}
C {lab_wire.sym} 1960 -220 0 0 {name=l254 sig_type=std_logic lab=em_p}
N 2220 -360 2220 -290 {lab=vdd}
N 2220 -230 2220 -180 {lab=r4_n}
N 2220 -180 2220 -130 {lab=r4_n}
N 2220 -180 2540 -180 {lab=r4_n}
N 2540 -180 2720 -180 {lab=r4_n}
N 2540 -180 2540 -130 {lab=r4_n}
N 2720 -180 2720 -100 {lab=r4_n}
N 2720 -100 2700 -100 {lab=r4_n}
N 2160 -180 2220 -180 {lab=r4_n}
N 2660 -360 2660 -320 {lab=vdd}
N 2660 -260 2660 -220 {lab=r4_p}
N 2660 -220 2660 -130 {lab=r4_p}
N 2340 -220 2480 -220 {lab=r4_p}
N 2480 -220 2660 -220 {lab=r4_p}
N 2340 -220 2340 -130 {lab=r4_p}
N 2480 -220 2480 -100 {lab=r4_p}
N 2480 -100 2500 -100 {lab=r4_p}
N 2660 -220 2740 -220 {lab=r4_p}
N 2220 -70 2220 -40 {lab=sdES}
N 2340 -70 2340 -40 {lab=sdES}
N 2220 -40 2280 -40 {lab=sdES}
N 2280 -40 2340 -40 {lab=sdES}
N 2280 -40 2280 10 {lab=sdES}
N 2540 -70 2540 -40 {lab=skES}
N 2660 -70 2660 -40 {lab=skES}
N 2540 -40 2580 -40 {lab=skES}
N 2580 -40 2660 -40 {lab=skES}
N 2580 -40 2580 10 {lab=skES}
N 2280 70 2280 100 {lab=tES}
N 2580 70 2580 100 {lab=tES}
N 2280 100 2430 100 {lab=tES}
N 2430 100 2580 100 {lab=tES}
N 2430 100 2430 130 {lab=tES}
N 2430 190 2430 220 {lab=tes_e}
N 2430 280 2430 360 {lab=gnd}
C {sg13g2_pr/rppd.sym} 2220 -260 0 0 {name=RLESn w=1.0e-6 l=4.89e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2660 -290 0 0 {name=RLESp w=1.0e-6 l=4.89e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 2200 -100 0 0 {name=QDESp model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2360 -100 0 1 {name=QDESn model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2520 -100 0 0 {name=QKESp model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2680 -100 0 1 {name=QKESn model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 40 0 0 {name=MCESt l=0.13u w=6.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 40 0 0 {name=MCESh l=0.13u w=6.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2410 160 0 0 {name=QTES model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/rppd.sym} 2430 250 0 0 {name=RTES w=1.0e-6 l=2.31e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {capa.sym} 2740 -190 0 0 {name=Cw5 m=1 value=2.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2740 -160 0 0 {name=l260 sig_type=std_logic lab=gnd}
C {capa.sym} 2160 -150 0 0 {name=Cw6 m=1 value=2.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2160 -120 0 0 {name=l261 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2180 -100 0 0 {name=l262 sig_type=std_logic lab=em_p}
C {lab_pin.sym} 2380 -100 0 1 {name=l263 sig_type=std_logic lab=em_n}
C {lab_pin.sym} 2220 -100 0 1 {name=l264 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2340 -100 0 0 {name=l265 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2540 -100 0 1 {name=l266 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2660 -100 0 0 {name=l267 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2240 40 0 0 {name=l268 sig_type=std_logic lab=r3_p}
C {lab_pin.sym} 2540 40 0 0 {name=l269 sig_type=std_logic lab=r3_n}
C {lab_pin.sym} 2280 40 0 1 {name=l270 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2580 40 0 1 {name=l271 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2390 160 0 0 {name=l272 sig_type=std_logic lab=ib_cml}
C {lab_pin.sym} 2430 160 0 1 {name=l273 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 2220 -180 0 0 {name=l274 sig_type=std_logic lab=r4_n}
C {lab_wire.sym} 2660 -220 0 0 {name=l275 sig_type=std_logic lab=r4_p}
T {converter copy: half of cml_to_cmos; CFI is 16 times the real coupling cap, because its input toggles 16 times less often and must see the same droop} 0 520 0 0 0.25 0.25 {}
T {TSPC copy: a half-size clocked-inverter flop toggling on r5, loaded by a second flop as div_i is; its output stage is full size (MP73, MP74, MN73, MN74), because out drives the sampling flop's clock, 16u of gates} 1380 520 0 0 0.25 0.25 {}
N 40 640 120 640 {lab=vdd_logic}
N 120 640 460 640 {lab=vdd_logic}
N 460 640 600 640 {lab=vdd_logic}
N 600 640 780 640 {lab=vdd_logic}
N 780 640 940 640 {lab=vdd_logic}
N 940 640 1080 640 {lab=vdd_logic}
N 1080 640 1460 640 {lab=vdd_logic}
N 1460 640 1660 640 {lab=vdd_logic}
N 1660 640 1820 640 {lab=vdd_logic}
N 40 960 120 960 {lab=gnd}
N 120 960 180 960 {lab=gnd}
N 180 960 460 960 {lab=gnd}
N 460 960 600 960 {lab=gnd}
N 600 960 780 960 {lab=gnd}
N 780 960 940 960 {lab=gnd}
N 940 960 1080 960 {lab=gnd}
N 1080 960 1460 960 {lab=gnd}
N 1460 960 1660 960 {lab=gnd}
N 1660 960 1820 960 {lab=gnd}
N 40 1040 460 1040 {lab=vdd_logic}
N 460 1040 600 1040 {lab=vdd_logic}
N 600 1040 780 1040 {lab=vdd_logic}
N 780 1040 1460 1040 {lab=vdd_logic}
N 1460 1040 1660 1040 {lab=vdd_logic}
N 1660 1040 1820 1040 {lab=vdd_logic}
N 40 1360 460 1360 {lab=gnd}
N 460 1360 600 1360 {lab=gnd}
N 600 1360 780 1360 {lab=gnd}
N 780 1360 1460 1360 {lab=gnd}
N 1460 1360 1660 1360 {lab=gnd}
N 1660 1360 1820 1360 {lab=gnd}
C {lab_pin.sym} 40 640 0 0 {name=l300 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 40 960 0 0 {name=l301 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 40 1040 0 0 {name=l302 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 40 1360 0 0 {name=l303 sig_type=std_logic lab=gnd}
N 120 640 120 690 {lab=vdd_logic}
N 120 690 120 720 {lab=vdd_logic}
N 120 750 120 800 {lab=fvm}
N 120 800 120 850 {lab=fvm}
N 120 880 120 910 {lab=gnd}
N 120 910 120 960 {lab=gnd}
N 80 720 60 720 {lab=fvm}
N 60 720 60 800 {lab=fvm}
N 60 800 60 880 {lab=fvm}
N 60 880 80 880 {lab=fvm}
N 60 800 120 800 {lab=fvm}
N 120 800 180 800 {lab=fvm}
N 180 800 180 870 {lab=fvm}
N 180 930 180 960 {lab=gnd}
N 180 800 180 700 {lab=fvm}
N 180 700 260 700 {lab=fvm}
N 260 700 260 720 {lab=fvm}
N 260 780 260 800 {lab=fx0p}
N 260 800 340 800 {lab=fx0p}
N 340 780 340 800 {lab=fx0p}
N 340 800 400 800 {lab=fx0p}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 720 0 0 {name=MPFB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=MNFB0 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 180 900 0 0 {name=CFM model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 160 800 0 0 {name=l304 sig_type=std_logic lab=fvm}
C {sg13g2_pr/rppd.sym} 260 750 0 0 {name=RFIp w=0.5e-6 l=77.57e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 340 750 0 0 {name=CFIp model=cap_cmim w=17.9e-6 l=17.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 720 0 1 {name=l305 sig_type=std_logic lab=r4_p}
C {lab_wire.sym} 380 800 0 0 {name=l306 sig_type=std_logic lab=fx0p}
N 260 1180 260 1200 {lab=fx0n}
N 260 1200 340 1200 {lab=fx0n}
N 340 1180 340 1200 {lab=fx0n}
N 340 1200 400 1200 {lab=fx0n}
C {sg13g2_pr/rppd.sym} 260 1150 0 0 {name=RFIn w=0.5e-6 l=77.57e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1120 0 0 {name=l307 sig_type=std_logic lab=fvm}
C {sg13g2_pr/cap_cmim.sym} 340 1150 0 0 {name=CFIn model=cap_cmim w=17.9e-6 l=17.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 1120 0 1 {name=l308 sig_type=std_logic lab=r4_n}
C {lab_wire.sym} 380 1200 0 0 {name=l309 sig_type=std_logic lab=fx0n}
N 460 640 460 690 {lab=vdd_logic}
N 460 690 460 720 {lab=vdd_logic}
N 460 750 460 800 {lab=fx1p}
N 460 800 460 850 {lab=fx1p}
N 460 880 460 910 {lab=gnd}
N 460 910 460 960 {lab=gnd}
N 420 720 400 720 {lab=fx0p}
N 400 720 400 800 {lab=fx0p}
N 400 800 400 880 {lab=fx0p}
N 400 880 420 880 {lab=fx0p}
N 460 800 540 800 {lab=fx1p}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 720 0 0 {name=MPF1p l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 880 0 0 {name=MNF1p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 640 600 690 {lab=vdd_logic}
N 600 690 600 720 {lab=vdd_logic}
N 600 750 600 800 {lab=fx2p}
N 600 800 600 850 {lab=fx2p}
N 600 880 600 910 {lab=gnd}
N 600 910 600 960 {lab=gnd}
N 560 720 540 720 {lab=fx1p}
N 540 720 540 800 {lab=fx1p}
N 540 800 540 880 {lab=fx1p}
N 540 880 560 880 {lab=fx1p}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 720 0 0 {name=MPF2p l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 880 0 0 {name=MNF2p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 600 800 0 1 {name=l310 sig_type=std_logic lab=fx2p}
N 780 640 780 690 {lab=vdd_logic}
N 780 690 780 720 {lab=vdd_logic}
N 780 750 780 800 {lab=fx2p}
N 780 800 780 850 {lab=fx2p}
N 780 880 780 910 {lab=gnd}
N 780 910 780 960 {lab=gnd}
N 740 720 720 720 {lab=fx2n}
N 720 720 720 800 {lab=fx2n}
N 720 800 720 880 {lab=fx2n}
N 720 880 740 880 {lab=fx2n}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 720 0 0 {name=MPFKn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 880 0 0 {name=MNFKn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 800 0 0 {name=l311 sig_type=std_logic lab=fx2n}
C {lab_pin.sym} 780 800 0 1 {name=l312 sig_type=std_logic lab=fx2p}
T {weak keeper} 700 580 0 0 0.2 0.2 {}
N 940 640 940 690 {lab=vdd_logic}
N 940 690 940 720 {lab=vdd_logic}
N 940 750 940 800 {lab=fx3}
N 940 800 940 850 {lab=fx3}
N 940 880 940 910 {lab=gnd}
N 940 910 940 960 {lab=gnd}
N 900 720 880 720 {lab=fx2p}
N 880 720 880 800 {lab=fx2p}
N 880 800 880 880 {lab=fx2p}
N 880 880 900 880 {lab=fx2p}
N 940 800 1020 800 {lab=fx3}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 720 0 0 {name=MPF3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 880 0 0 {name=MNF3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l313 sig_type=std_logic lab=fx2p}
N 1080 640 1080 690 {lab=vdd_logic}
N 1080 690 1080 720 {lab=vdd_logic}
N 1080 750 1080 800 {lab=r5}
N 1080 800 1080 850 {lab=r5}
N 1080 880 1080 910 {lab=gnd}
N 1080 910 1080 960 {lab=gnd}
N 1040 720 1020 720 {lab=fx3}
N 1020 720 1020 800 {lab=fx3}
N 1020 800 1020 880 {lab=fx3}
N 1020 880 1040 880 {lab=fx3}
N 1080 800 1180 800 {lab=r5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 720 0 0 {name=MPF4 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 880 0 0 {name=MNF4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 1180 830 0 0 {name=CwFc m=1 value=2.0f footprint=1206 device="wire load"}
C {lab_pin.sym} 1180 860 0 0 {name=l314 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 1180 800 0 1 {name=l315 sig_type=std_logic lab=r5}
N 460 1040 460 1090 {lab=vdd_logic}
N 460 1090 460 1120 {lab=vdd_logic}
N 460 1150 460 1200 {lab=fx1n}
N 460 1200 460 1250 {lab=fx1n}
N 460 1280 460 1310 {lab=gnd}
N 460 1310 460 1360 {lab=gnd}
N 420 1120 400 1120 {lab=fx0n}
N 400 1120 400 1200 {lab=fx0n}
N 400 1200 400 1280 {lab=fx0n}
N 400 1280 420 1280 {lab=fx0n}
N 460 1200 540 1200 {lab=fx1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1120 0 0 {name=MPF1n l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1280 0 0 {name=MNF1n l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 1040 600 1090 {lab=vdd_logic}
N 600 1090 600 1120 {lab=vdd_logic}
N 600 1150 600 1200 {lab=fx2n}
N 600 1200 600 1250 {lab=fx2n}
N 600 1280 600 1310 {lab=gnd}
N 600 1310 600 1360 {lab=gnd}
N 560 1120 540 1120 {lab=fx1n}
N 540 1120 540 1200 {lab=fx1n}
N 540 1200 540 1280 {lab=fx1n}
N 540 1280 560 1280 {lab=fx1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1120 0 0 {name=MPF2n l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1280 0 0 {name=MNF2n l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 600 1200 0 1 {name=l316 sig_type=std_logic lab=fx2n}
N 780 1040 780 1090 {lab=vdd_logic}
N 780 1090 780 1120 {lab=vdd_logic}
N 780 1150 780 1200 {lab=fx2n}
N 780 1200 780 1250 {lab=fx2n}
N 780 1280 780 1310 {lab=gnd}
N 780 1310 780 1360 {lab=gnd}
N 740 1120 720 1120 {lab=fx2p}
N 720 1120 720 1200 {lab=fx2p}
N 720 1200 720 1280 {lab=fx2p}
N 720 1280 740 1280 {lab=fx2p}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1120 0 0 {name=MPFKp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1280 0 0 {name=MNFKp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1200 0 0 {name=l317 sig_type=std_logic lab=fx2p}
C {lab_pin.sym} 780 1200 0 1 {name=l318 sig_type=std_logic lab=fx2n}
N 1460 640 1460 690 {lab=vdd_logic}
N 1460 690 1460 720 {lab=vdd_logic}
N 1460 750 1460 800 {lab=r5b}
N 1460 800 1460 850 {lab=r5b}
N 1460 880 1460 910 {lab=gnd}
N 1460 910 1460 960 {lab=gnd}
N 1420 720 1400 720 {lab=r5}
N 1400 720 1400 800 {lab=r5}
N 1400 800 1400 880 {lab=r5}
N 1400 880 1420 880 {lab=r5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 720 0 0 {name=MPGCK l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 880 0 0 {name=MNGCK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 800 0 0 {name=l320 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1460 800 0 1 {name=l321 sig_type=std_logic lab=r5b}
N 1460 1040 1460 1090 {lab=vdd_logic}
N 1460 1090 1460 1120 {lab=vdd_logic}
N 1460 1150 1460 1200 {lab=d7}
N 1460 1200 1460 1250 {lab=d7}
N 1460 1280 1460 1310 {lab=gnd}
N 1460 1310 1460 1360 {lab=gnd}
N 1420 1120 1400 1120 {lab=out}
N 1400 1120 1400 1200 {lab=out}
N 1400 1200 1400 1280 {lab=out}
N 1400 1280 1420 1280 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1120 0 0 {name=MPGT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1280 0 0 {name=MNGT l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1200 0 0 {name=l322 sig_type=std_logic lab=out}
C {lab_pin.sym} 1460 1200 0 1 {name=l323 sig_type=std_logic lab=d7}
T {toggles the copy on every r5 rise} 1380 1420 0 0 0.2 0.2 {}
N 1660 640 1660 650 {lab=vdd_logic}
N 1660 650 1660 680 {lab=vdd_logic}
N 1660 710 1660 730 {lab=u7}
N 1660 790 1660 800 {lab=m7}
N 1660 800 1660 810 {lab=m7}
N 1660 870 1660 890 {lab=v7}
N 1660 920 1660 950 {lab=gnd}
N 1660 950 1660 960 {lab=gnd}
N 1620 680 1600 680 {lab=d7}
N 1600 680 1600 800 {lab=d7}
N 1600 800 1600 920 {lab=d7}
N 1600 920 1620 920 {lab=d7}
N 1660 800 1760 800 {lab=m7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 680 0 0 {name=MP71 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 760 0 0 {name=MP72 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 840 0 0 {name=MN72 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 920 0 0 {name=MN71 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 800 0 0 {name=l330 sig_type=std_logic lab=d7}
C {lab_pin.sym} 1620 760 0 0 {name=l331 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1620 840 0 0 {name=l332 sig_type=std_logic lab=r5b}
C {lab_pin.sym} 1660 760 0 1 {name=l333 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1660 840 0 1 {name=l334 sig_type=std_logic lab=gnd}
N 1820 640 1820 650 {lab=vdd_logic}
N 1820 650 1820 680 {lab=vdd_logic}
N 1820 710 1820 730 {lab=w7}
N 1820 790 1820 800 {lab=out}
N 1820 800 1820 810 {lab=out}
N 1820 870 1820 890 {lab=x7}
N 1820 920 1820 950 {lab=gnd}
N 1820 950 1820 960 {lab=gnd}
N 1780 680 1760 680 {lab=m7}
N 1760 680 1760 800 {lab=m7}
N 1760 800 1760 920 {lab=m7}
N 1760 920 1780 920 {lab=m7}
N 1820 800 1860 800 {lab=out}
N 1860 800 1940 800 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 680 0 0 {name=MP73 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 760 0 0 {name=MP74 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 840 0 0 {name=MN74 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 920 0 0 {name=MN73 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 760 0 0 {name=l335 sig_type=std_logic lab=r5b}
C {lab_pin.sym} 1780 840 0 0 {name=l336 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1820 760 0 1 {name=l337 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1820 840 0 1 {name=l338 sig_type=std_logic lab=gnd}
C {capa.sym} 1860 830 0 0 {name=Cw7 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1860 860 0 0 {name=l339 sig_type=std_logic lab=gnd}
N 1660 1040 1660 1050 {lab=vdd_logic}
N 1660 1050 1660 1080 {lab=vdd_logic}
N 1660 1110 1660 1130 {lab=u8}
N 1660 1190 1660 1200 {lab=m8}
N 1660 1200 1660 1210 {lab=m8}
N 1660 1270 1660 1290 {lab=v8}
N 1660 1320 1660 1350 {lab=gnd}
N 1660 1350 1660 1360 {lab=gnd}
N 1620 1080 1600 1080 {lab=out}
N 1600 1080 1600 1200 {lab=out}
N 1600 1200 1600 1320 {lab=out}
N 1600 1320 1620 1320 {lab=out}
N 1660 1200 1760 1200 {lab=m8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1080 0 0 {name=MP81 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1160 0 0 {name=MP82 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1240 0 0 {name=MN82 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1320 0 0 {name=MN81 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1200 0 0 {name=l340 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 1160 0 0 {name=l341 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1620 1240 0 0 {name=l342 sig_type=std_logic lab=r5b}
C {lab_pin.sym} 1660 1160 0 1 {name=l343 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1660 1240 0 1 {name=l344 sig_type=std_logic lab=gnd}
N 1820 1040 1820 1050 {lab=vdd_logic}
N 1820 1050 1820 1080 {lab=vdd_logic}
N 1820 1110 1820 1130 {lab=w8}
N 1820 1190 1820 1200 {lab=q8}
N 1820 1200 1820 1210 {lab=q8}
N 1820 1270 1820 1290 {lab=x8}
N 1820 1320 1820 1350 {lab=gnd}
N 1820 1350 1820 1360 {lab=gnd}
N 1780 1080 1760 1080 {lab=m8}
N 1760 1080 1760 1200 {lab=m8}
N 1760 1200 1760 1320 {lab=m8}
N 1760 1320 1780 1320 {lab=m8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1080 0 0 {name=MP83 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1160 0 0 {name=MP84 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1240 0 0 {name=MN84 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1320 0 0 {name=MN83 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1160 0 0 {name=l345 sig_type=std_logic lab=r5b}
C {lab_pin.sym} 1780 1240 0 0 {name=l346 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1820 1160 0 1 {name=l347 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1820 1240 0 1 {name=l348 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 1820 1200 0 1 {name=l349 sig_type=std_logic lab=q8}
