* supply current of the cells with no devices
vtap vdd_tap 0 {vdd}
xtap vdd_tap 0 rhd_tap
vfill vdd_fill 0 {vdd}
xfill vdd_fill 0 rhd_fill_1
vfill2 vdd_fill2 0 {vdd}
xfill2 vdd_fill2 0 rhd_fill_2
vfill4 vdd_fill4 0 {vdd}
xfill4 vdd_fill4 0 rhd_fill_4

.control
set num_threads=1
op
let tap_pa = abs(i(vtap)) * 1e12
let fill_pa = abs(i(vfill)) * 1e12
let fill2_pa = abs(i(vfill2)) * 1e12
let fill4_pa = abs(i(vfill4)) * 1e12
echo "rhd_tap_leak_pa = $&tap_pa"
echo "rhd_fill_1_leak_pa = $&fill_pa"
echo "rhd_fill_2_leak_pa = $&fill2_pa"
echo "rhd_fill_4_leak_pa = $&fill4_pa"
quit
.endc
.end
