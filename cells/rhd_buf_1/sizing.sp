* rhd_buf_1 sizing of the input stage, tt, schematic devices
.lib cornerMOSlv.lib mos_tt
.param wn1=0.60u wp1=0.74u cl=16.6f

.subckt inv A Y VDD VSS wn=0.74u wp=1.24u
XN0 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends

* STAGES: a shaping rhd_inv_1, the buffer's two stages, a load of four rhd_inv_1 inputs (16.6 fF)
* or four rhd_dfftg_1 clock pins (60 fF)
vdd vdd 0 1.2
vin in 0 pulse(0 1.2 100p 20p 20p 1n 2n)
x0 in a vdd 0 inv
x1 a y1 vdd 0 inv wn={wn1} wp={wp1}
x2 y1 x vdd 0 inv wn=0.88u wp=1.24u
cl x 0 {cl}

.control
set num_threads=1
foreach load 16.6f 60f
  foreach size 0.44u 0.50u 0.60u 0.74u
    alterparam cl=$load
    alterparam wn1=$size
    reset
    tran 1p 4n
    meas tran rise_s trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
    meas tran fall_s trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
    meas tran driver_s trig v(in) val=0.6 rise=1 targ v(a) val=0.6 fall=1
    let rise = rise_s * 1e12
    let fall = fall_s * 1e12
    let driver = driver_s * 1e12
    echo "load = $load wn1 = $size rise_ps = $&rise fall_ps = $&fall driver_ps = $&driver"
  end
end
quit
.endc
.end
