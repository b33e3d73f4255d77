* rhd_presc23_1 sizing: stage delays of the loop at 1 GHz in each mode, schematic devices
.include bench.inc

.control
set num_threads=1
op
let vop = v(vdd)
set vdc = "$&vop"
setplot const
let vr = $vdc
let mid = 0.5 * vr

* DIVIDE BY 3: edges at 3.5, 4.5 and 5.5 ns take the states 00 to 01, 01 to 11 and 11 to 00
alterparam mode = 1
reset
tran 1p 7n
* 00 to 01: CLK rise discharges B2, B2 fall lifts S2, S2 rise drops N2, A1 rises once CLK is low
meas tran clk_b2 trig v(clk) val=$&mid rise=1 td=3.3n targ v(xdut.b2) val=$&mid fall=1 td=3.3n
meas tran b2_s2 trig v(xdut.b2) val=$&mid fall=1 td=3.3n targ v(xdut.s2) val=$&mid rise=1 td=3.3n
meas tran s2_n2 trig v(xdut.s2) val=$&mid rise=1 td=3.3n targ v(xdut.n2) val=$&mid fall=1 td=3.3n
meas tran clkf_a1 trig v(clk) val=$&mid fall=1 td=3.8n targ v(xdut.a1) val=$&mid rise=1 td=3.3n
* 01 to 11: CLK rise discharges B1, B1 fall lifts S1, S1 rise clears A1, A2 and Q
meas tran clk_b1 trig v(clk) val=$&mid rise=1 td=4.3n targ v(xdut.b1) val=$&mid fall=1 td=4.3n
meas tran b1_s1 trig v(xdut.b1) val=$&mid fall=1 td=4.3n targ v(xdut.s1) val=$&mid rise=1 td=4.3n
meas tran s1_a1 trig v(xdut.s1) val=$&mid rise=1 td=4.3n targ v(xdut.a1) val=$&mid fall=1 td=4.3n
meas tran s1_a2 trig v(xdut.s1) val=$&mid rise=1 td=4.3n targ v(xdut.a2) val=$&mid fall=1 td=4.3n
meas tran s1_q trig v(xdut.s1) val=$&mid rise=1 td=4.3n targ v(q) val=$&mid fall=1 td=4.3n
* 11 to 00: CLK rise pulls S1 and S2 down through their NMOS stacks, S2 fall lifts N2
meas tran clk_s1 trig v(clk) val=$&mid rise=1 td=5.3n targ v(xdut.s1) val=$&mid fall=1 td=5.3n
meas tran clk_s2 trig v(clk) val=$&mid rise=1 td=5.3n targ v(xdut.s2) val=$&mid fall=1 td=5.3n
meas tran s2_n2r trig v(xdut.s2) val=$&mid fall=1 td=5.3n targ v(xdut.n2) val=$&mid rise=1 td=5.3n
meas tran s1_qr trig v(xdut.s1) val=$&mid fall=1 td=5.3n targ v(q) val=$&mid rise=1 td=5.3n
meas tran clkf_a2 trig v(clk) val=$&mid fall=1 td=5.8n targ v(xdut.a2) val=$&mid rise=1 td=5.3n
echo "DIV3 clk_b2=$&clk_b2 b2_s2=$&b2_s2 s2_n2=$&s2_n2 clkf_a1=$&clkf_a1"
echo "DIV3 clk_b1=$&clk_b1 b1_s1=$&b1_s1 s1_a1=$&s1_a1 s1_a2=$&s1_a2 s1_q=$&s1_q"
echo "DIV3 clk_s1=$&clk_s1 clk_s2=$&clk_s2 s2_n2r=$&s2_n2r s1_qr=$&s1_qr clkf_a2=$&clkf_a2"
destroy all

* DIVIDE BY 2: edges at 4.5 and 5.5 ns take the states 00 to 11 and 11 to 00
alterparam mode = 0
reset
tran 1p 7n
meas tran clk_b1 trig v(clk) val=$&mid rise=1 td=4.3n targ v(xdut.b1) val=$&mid fall=1 td=4.3n
meas tran b1_s1 trig v(xdut.b1) val=$&mid fall=1 td=4.3n targ v(xdut.s1) val=$&mid rise=1 td=4.3n
meas tran clk_b2 trig v(clk) val=$&mid rise=1 td=4.3n targ v(xdut.b2) val=$&mid fall=1 td=4.3n
meas tran b2_s2 trig v(xdut.b2) val=$&mid fall=1 td=4.3n targ v(xdut.s2) val=$&mid rise=1 td=4.3n
meas tran s1_a1 trig v(xdut.s1) val=$&mid rise=1 td=4.3n targ v(xdut.a1) val=$&mid fall=1 td=4.3n
meas tran s1_q trig v(xdut.s1) val=$&mid rise=1 td=4.3n targ v(q) val=$&mid fall=1 td=4.3n
meas tran clk_s1 trig v(clk) val=$&mid rise=1 td=5.3n targ v(xdut.s1) val=$&mid fall=1 td=5.3n
meas tran clkf_a1 trig v(clk) val=$&mid fall=1 td=5.8n targ v(xdut.a1) val=$&mid rise=1 td=5.3n
meas tran clkf_b1 trig v(clk) val=$&mid fall=1 td=4.8n targ v(xdut.b1) val=$&mid rise=1 td=4.3n
echo "DIV2 clk_b1=$&clk_b1 b1_s1=$&b1_s1 clk_b2=$&clk_b2 b2_s2=$&b2_s2 s1_a1=$&s1_a1 s1_q=$&s1_q"
echo "DIV2 clk_s1=$&clk_s1 clkf_a1=$&clkf_a1 clkf_b1=$&clkf_b1"
quit
.endc
.end
