* rhd_inv_1 sizing at a fanout of four, tt, schematic devices
.lib cornerMOSlv.lib mos_tt
.param wp=1.24u wn=0.74u

.subckt inv A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends

* STAGES: a shaping inverter, the stage under test, four loads, each loaded by four more
vdd vdd 0 1.2
vin in 0 pulse(0 1.2 100p 20p 20p 1n 2n)
x0 in a vdd 0 inv
x1 a b vdd 0 inv
x2 b c0 vdd 0 inv
x3 b c1 vdd 0 inv
x4 b c2 vdd 0 inv
x5 b c3 vdd 0 inv
x6 c0 d0 vdd 0 inv
x7 c1 d1 vdd 0 inv
x8 c2 d2 vdd 0 inv
x9 c3 d3 vdd 0 inv

.control
set num_threads=1
foreach width 0.74u 1.0u 1.12u 1.24u
  alterparam wp=$width
  reset
  tran 1p 4n
  meas tran fall_ps trig v(a) val=0.6 rise=1 targ v(b) val=0.6 fall=1
  meas tran rise_ps trig v(a) val=0.6 fall=1 targ v(b) val=0.6 rise=1
  let fall = fall_ps * 1e12
  let rise = rise_ps * 1e12
  echo "wp = $width fall_ps = $&fall rise_ps = $&rise"
end
quit
.endc
.end
