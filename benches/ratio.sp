* divide ratio of rhd_div2_1 at 500 MHz from every start state

vsupply vdd 0 {vdd}

* IDEAL SOURCE, 20 ps edges, 2 ns period
* CLK is high at power-up, so A, B and QB each act from their own start level, and rises first at 1.5 ns
vclock clock 0 pulse(0 {vdd} 0.49n 20p 20p 0.98n 2n)

* RHD_DIV2_1 FROM EVERY START STATE, named by the start levels of A, B and QB
* Q is loaded by 7.8 fF, the input capacitance of two rhd_inv_1 in the tt Liberty
xclock_s000 clock clk_s000 vdd 0 rhd_inv_1
xdut_s000 clk_s000 q_s000 vdd 0 rhd_div2_1
cload_s000 q_s000 0 7.8f
xclock_s001 clock clk_s001 vdd 0 rhd_inv_1
xdut_s001 clk_s001 q_s001 vdd 0 rhd_div2_1
cload_s001 q_s001 0 7.8f
xclock_s010 clock clk_s010 vdd 0 rhd_inv_1
xdut_s010 clk_s010 q_s010 vdd 0 rhd_div2_1
cload_s010 q_s010 0 7.8f
xclock_s011 clock clk_s011 vdd 0 rhd_inv_1
xdut_s011 clk_s011 q_s011 vdd 0 rhd_div2_1
cload_s011 q_s011 0 7.8f
xclock_s100 clock clk_s100 vdd 0 rhd_inv_1
xdut_s100 clk_s100 q_s100 vdd 0 rhd_div2_1
cload_s100 q_s100 0 7.8f
xclock_s101 clock clk_s101 vdd 0 rhd_inv_1
xdut_s101 clk_s101 q_s101 vdd 0 rhd_div2_1
cload_s101 q_s101 0 7.8f
xclock_s110 clock clk_s110 vdd 0 rhd_inv_1
xdut_s110 clk_s110 q_s110 vdd 0 rhd_div2_1
cload_s110 q_s110 0 7.8f
xclock_s111 clock clk_s111 vdd 0 rhd_inv_1
xdut_s111 clk_s111 q_s111 vdd 0 rhd_div2_1
cload_s111 q_s111 0 7.8f

* START STATES
.ic v(xdut_s000.a)=0 v(xdut_s000.b)=0 v(xdut_s000.qb)=0
.ic v(xdut_s001.a)=0 v(xdut_s001.b)=0 v(xdut_s001.qb)={vdd}
.ic v(xdut_s010.a)=0 v(xdut_s010.b)={vdd} v(xdut_s010.qb)=0
.ic v(xdut_s011.a)=0 v(xdut_s011.b)={vdd} v(xdut_s011.qb)={vdd}
.ic v(xdut_s100.a)={vdd} v(xdut_s100.b)=0 v(xdut_s100.qb)=0
.ic v(xdut_s101.a)={vdd} v(xdut_s101.b)=0 v(xdut_s101.qb)={vdd}
.ic v(xdut_s110.a)={vdd} v(xdut_s110.b)={vdd} v(xdut_s110.qb)=0
.ic v(xdut_s111.a)={vdd} v(xdut_s111.b)={vdd} v(xdut_s111.qb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 74 rising CLK edges: a lock window of 8 cycles, 64 sampled cycles and the middle of one more
* every solver point is written, at most 5 ps apart, for benches/ratio.py
save v(clk_s000) v(q_s000) v(clk_s001) v(q_s001) v(clk_s010) v(q_s010) v(clk_s011) v(q_s011) v(clk_s100) v(q_s100) v(clk_s101) v(q_s101) v(clk_s110) v(q_s110) v(clk_s111) v(q_s111) v(xdut_s000.a) v(xdut_s000.b) v(xdut_s000.qb) v(xdut_s001.a) v(xdut_s001.b) v(xdut_s001.qb) v(xdut_s010.a) v(xdut_s010.b) v(xdut_s010.qb) v(xdut_s011.a) v(xdut_s011.b) v(xdut_s011.qb) v(xdut_s100.a) v(xdut_s100.b) v(xdut_s100.qb) v(xdut_s101.a) v(xdut_s101.b) v(xdut_s101.qb) v(xdut_s110.a) v(xdut_s110.b) v(xdut_s110.qb) v(xdut_s111.a) v(xdut_s111.b) v(xdut_s111.qb)
tran 5p 149n 0 5p
wrdata ratio_rhd_div2_1.txt v(clk_s000) v(q_s000) v(clk_s001) v(q_s001) v(clk_s010) v(q_s010) v(clk_s011) v(q_s011) v(clk_s100) v(q_s100) v(clk_s101) v(q_s101) v(clk_s110) v(q_s110) v(clk_s111) v(q_s111)
* the start levels as the transient found them at 0 s, for benches/ratio.py to check
echo "start node set volts" > ratio_rhd_div2_1_start.txt
let s000_a = v(xdut_s000.a)[0]
let s000_b = v(xdut_s000.b)[0]
let s000_qb = v(xdut_s000.qb)[0]
echo "s000 a low $&s000_a" >> ratio_rhd_div2_1_start.txt
echo "s000 b low $&s000_b" >> ratio_rhd_div2_1_start.txt
echo "s000 qb low $&s000_qb" >> ratio_rhd_div2_1_start.txt
let s001_a = v(xdut_s001.a)[0]
let s001_b = v(xdut_s001.b)[0]
let s001_qb = v(xdut_s001.qb)[0]
echo "s001 a low $&s001_a" >> ratio_rhd_div2_1_start.txt
echo "s001 b low $&s001_b" >> ratio_rhd_div2_1_start.txt
echo "s001 qb high $&s001_qb" >> ratio_rhd_div2_1_start.txt
let s010_a = v(xdut_s010.a)[0]
let s010_b = v(xdut_s010.b)[0]
let s010_qb = v(xdut_s010.qb)[0]
echo "s010 a low $&s010_a" >> ratio_rhd_div2_1_start.txt
echo "s010 b high $&s010_b" >> ratio_rhd_div2_1_start.txt
echo "s010 qb low $&s010_qb" >> ratio_rhd_div2_1_start.txt
let s011_a = v(xdut_s011.a)[0]
let s011_b = v(xdut_s011.b)[0]
let s011_qb = v(xdut_s011.qb)[0]
echo "s011 a low $&s011_a" >> ratio_rhd_div2_1_start.txt
echo "s011 b high $&s011_b" >> ratio_rhd_div2_1_start.txt
echo "s011 qb high $&s011_qb" >> ratio_rhd_div2_1_start.txt
let s100_a = v(xdut_s100.a)[0]
let s100_b = v(xdut_s100.b)[0]
let s100_qb = v(xdut_s100.qb)[0]
echo "s100 a high $&s100_a" >> ratio_rhd_div2_1_start.txt
echo "s100 b low $&s100_b" >> ratio_rhd_div2_1_start.txt
echo "s100 qb low $&s100_qb" >> ratio_rhd_div2_1_start.txt
let s101_a = v(xdut_s101.a)[0]
let s101_b = v(xdut_s101.b)[0]
let s101_qb = v(xdut_s101.qb)[0]
echo "s101 a high $&s101_a" >> ratio_rhd_div2_1_start.txt
echo "s101 b low $&s101_b" >> ratio_rhd_div2_1_start.txt
echo "s101 qb high $&s101_qb" >> ratio_rhd_div2_1_start.txt
let s110_a = v(xdut_s110.a)[0]
let s110_b = v(xdut_s110.b)[0]
let s110_qb = v(xdut_s110.qb)[0]
echo "s110 a high $&s110_a" >> ratio_rhd_div2_1_start.txt
echo "s110 b high $&s110_b" >> ratio_rhd_div2_1_start.txt
echo "s110 qb low $&s110_qb" >> ratio_rhd_div2_1_start.txt
let s111_a = v(xdut_s111.a)[0]
let s111_b = v(xdut_s111.b)[0]
let s111_qb = v(xdut_s111.qb)[0]
echo "s111 a high $&s111_a" >> ratio_rhd_div2_1_start.txt
echo "s111 b high $&s111_b" >> ratio_rhd_div2_1_start.txt
echo "s111 qb high $&s111_qb" >> ratio_rhd_div2_1_start.txt
quit
.endc
.end
