# tank_buffer's tail saturates at slow_cold

The divider chain divides correctly at all four crossings, but at slow_cold (ss, -40 C, 1.425 V, 5.1 GHz) the tail of tank_buffer's limiting pair (XQTS) runs at VCE 0.19 V with its base-collector junction forward by 0.67 V. This is the fault that "Latch tails saturate at slow_cold" describes for the latches. The NMOS tails of "NMOS tails for the latches" fixed it in cml_div23 and cml_div2, but tank_buffer kept its HBT tail. The pair's emitters sit one VBE (about 0.95 V cold) under c_p and c_n, which are 0.15 V under vdd, while the tail's base needs one VBE plus its degeneration over ground.

Nothing fails at the crossing yet. The chain's delay is 570 ps, against the datasheet's 505 ps at slow. The div_i periods of the last 16 reference cycles are within 9.5 ps of 16 input cycles (the bench allows 20 ps), where the other crossings read under 1.1 ps, which suggests that the bias is still settling at the end of the run.

The fix goes to the owner of tank_buffer. An NMOS tail from the latches' local mirror, or a lower tail base, would remove it. Run: `ILCM_CORNER=slow_cold python3 benches/divider.py` through `python3 scripts/crossings.py --bench divider`, schematic, 2026-12-21, commit 327b3b1.
