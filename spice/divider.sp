* tank buffer and the x16 divider chain
.subckt divider tank_p tank_n hold rst buf_p buf_n div_i div_q ib_cml vdd vdd_logic gnd
* The injector sinks its pulse from tank_p, so zero angle is the trough of tank_p: the
* buffer's inputs are swapped to clock at the positive peak of v(tank_n)-v(tank_p).
xbuf tank_n tank_p buf_p buf_n ib_cml vdd gnd tank_buffer
xd23 buf_p buf_n hold d23_p d23_n ib_cml vdd vdd_logic gnd cml_div23
xd2 d23_p d23_n d2_p d2_n ib_cml vdd gnd cml_div2
xconv d2_p d2_n clk4 ib_cml vdd vdd_logic gnd cml_to_cmos
xdiv4 clk4 rst div_i div_q vdd_logic gnd tspc_div4
.ends
