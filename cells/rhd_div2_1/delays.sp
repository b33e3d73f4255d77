* rhd_div2_1 sizing: stage delays of the loop at 1 GHz, schematic devices
.include bench.inc

.control
set num_threads=1
op
let vop = v(vdd)
set vdc = "$&vop"
setplot const
let vr = $vdc
let mid = 0.5 * vr
alterparam v1 = $&vr
alterparam v2 = 0
alterparam ia = 0
alterparam ib = $&vr
alterparam iqb = $&vr
alterparam iq = 0
alterparam ipa = $&vr
alterparam per = 1n
alterparam pw = 0.48n
alterparam td = 0.5n
reset
tran 1p 8n

* STAGES, each from the 50% crossing of its input to that of its output, in the fifth and sixth periods
* QB low before the edge (A high): CLK rise discharges B, B fall lifts QB, QB rise clears A and Q
meas tran clk_b trig v(clk) val=$&mid rise=6 targ v(xdut.b) val=$&mid fall=3
meas tran b_qb trig v(xdut.b) val=$&mid fall=3 targ v(xdut.qb) val=$&mid rise=3
meas tran qb_q_fall trig v(xdut.qb) val=$&mid rise=3 targ v(q) val=$&mid fall=3
meas tran qb_a_fall trig v(xdut.qb) val=$&mid rise=3 targ v(xdut.a) val=$&mid fall=3
meas tran clkf_b trig v(clk) val=$&mid fall=6 targ v(xdut.b) val=$&mid rise=3
* QB high before the edge (A low, B precharged): CLK rise pulls QB down through XN3 and XN4
meas tran clk_qb trig v(clk) val=$&mid rise=5 targ v(xdut.qb) val=$&mid fall=3
meas tran qb_q_rise trig v(xdut.qb) val=$&mid fall=3 targ v(q) val=$&mid rise=3
meas tran clkf_a trig v(clk) val=$&mid fall=5 targ v(xdut.a) val=$&mid rise=3
echo "DELAY clk_b=$&clk_b b_qb=$&b_qb qb_q_fall=$&qb_q_fall qb_a_fall=$&qb_a_fall clkf_b=$&clkf_b"
echo "DELAY clk_qb=$&clk_qb qb_q_rise=$&qb_q_rise clkf_a=$&clkf_a"
quit
.endc
.end
