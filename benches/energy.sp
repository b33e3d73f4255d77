* energy per cycle of the flip-flops at 100 MHz

* IDEAL SOURCES, 20 ps edges
* Cycle k runs from 10k ns. D moves at 0.5 ns into the cycle, CLK rises at 2.5 ns and falls at 7.5 ns,
* so every cycle ends quiet.
vclock clock_in 0 pulse({vdd} 0 2.49n 20p 20p 4.98n 10n)

* Cycles 0 to 8 are zeros, 9 to 17 ones, 18 to 34 p0101 and 35 to 162 prbs, each opening with one
* settling cycle. prbs is the LFSR x^7 + x^6 + 1 from seed 1, each new bit being register bit 7 xor
* bit 6 (0000011000010100011110010001...), and its settling cycle holds the last of its 127 bits.
vpattern pattern 0 pwl(0 0
+ 90.49n 0 90.51n 1
+ 180.49n 1 180.51n 0 190.49n 0 190.51n 1 200.49n 1 200.51n 0 210.49n 0 210.51n 1 220.49n 1 220.51n 0 230.49n 0 230.51n 1
+ 240.49n 1 240.51n 0 250.49n 0 250.51n 1 260.49n 1 260.51n 0 270.49n 0 270.51n 1 280.49n 1 280.51n 0 290.49n 0 290.51n 1
+ 300.49n 1 300.51n 0 310.49n 0 310.51n 1 320.49n 1 320.51n 0 330.49n 0 330.51n 1 340.49n 1 340.51n 0
+ 350.49n 0 350.51n 1 360.49n 1 360.51n 0 410.49n 0 410.51n 1 430.49n 1 430.51n 0 470.49n 0 470.51n 1 480.49n 1 480.51n 0
+ 490.49n 0 490.51n 1 500.49n 1 500.51n 0 530.49n 0 530.51n 1 570.49n 1 570.51n 0 590.49n 0 590.51n 1 600.49n 1 600.51n 0
+ 630.49n 0 630.51n 1 640.49n 1 640.51n 0 650.49n 0 650.51n 1 670.49n 1 670.51n 0 690.49n 0 690.51n 1 720.49n 1 720.51n 0
+ 730.49n 0 730.51n 1 740.49n 1 740.51n 0 750.49n 0 750.51n 1 760.49n 1 760.51n 0 780.49n 0 780.51n 1 830.49n 1 830.51n 0
+ 840.49n 0 840.51n 1 850.49n 1 850.51n 0 890.49n 0 890.51n 1 920.49n 1 920.51n 0 950.49n 0 950.51n 1 960.49n 1 960.51n 0
+ 980.49n 0 980.51n 1 990.49n 1 990.51n 0 1010.49n 0 1010.51n 1 1030.49n 1 1030.51n 0 1040.49n 0 1040.51n 1 1060.49n 1 1060.51n 0
+ 1070.49n 0 1070.51n 1 1080.49n 1 1080.51n 0 1090.49n 0 1090.51n 1 1110.49n 1 1110.51n 0 1120.49n 0 1120.51n 1 1160.49n 1 1160.51n 0
+ 1170.49n 0 1170.51n 1 1190.49n 1 1190.51n 0 1220.49n 0 1220.51n 1 1240.49n 1 1240.51n 0 1250.49n 0 1250.51n 1 1260.49n 1 1260.51n 0
+ 1280.49n 0 1280.51n 1 1290.49n 1 1290.51n 0 1300.49n 0 1300.51n 1 1330.49n 1 1330.51n 0 1340.49n 0 1340.51n 1 1370.49n 1 1370.51n 0
+ 1390.49n 0 1390.51n 1 1410.49n 1 1410.51n 0 1430.49n 0 1430.51n 1 1440.49n 1 1440.51n 0 1450.49n 0 1450.51n 1 1460.49n 1 1460.51n 0
+ 1470.49n 0 1470.51n 1 1480.49n 1 1480.51n 0 1490.49n 0 1490.51n 1 1560.49n 1 1560.51n 0 1620.49n 0 1620.51n 1
+ 1630n 1)
* the data driver inverts, so its input is the inverse of the pattern
vhigh high 0 1
edata data_in 0 high pattern {vdd}

* RHD_DFFTG_1
vcore_rhd_dfftg_1 core_rhd_dfftg_1 0 {vdd}
vclock_rhd_dfftg_1 clock_supply_rhd_dfftg_1 0 {vdd}
vdata_rhd_dfftg_1 data_supply_rhd_dfftg_1 0 {vdd}
vload_rhd_dfftg_1 load_supply_rhd_dfftg_1 0 {vdd}
xclock_rhd_dfftg_1 clock_in clk_rhd_dfftg_1 clock_supply_rhd_dfftg_1 0 rhd_inv_1
xdata_rhd_dfftg_1 data_in d_rhd_dfftg_1 data_supply_rhd_dfftg_1 0 rhd_inv_1
xdut_rhd_dfftg_1 clk_rhd_dfftg_1 d_rhd_dfftg_1 q_rhd_dfftg_1 core_rhd_dfftg_1 0 rhd_dfftg_1
vqsense_rhd_dfftg_1 q_rhd_dfftg_1 q_load_rhd_dfftg_1 0
xqload1_rhd_dfftg_1 q_load_rhd_dfftg_1 q_load1_rhd_dfftg_1 load_supply_rhd_dfftg_1 0 rhd_inv_1
xqload2_rhd_dfftg_1 q_load_rhd_dfftg_1 q_load2_rhd_dfftg_1 load_supply_rhd_dfftg_1 0 rhd_inv_1
vdsense_rhd_dfftg_1 d_rhd_dfftg_1 d_load_rhd_dfftg_1 0
xdload1_rhd_dfftg_1 d_load_rhd_dfftg_1 d_load1_rhd_dfftg_1 load_supply_rhd_dfftg_1 0 rhd_inv_1
xdload2_rhd_dfftg_1 d_load_rhd_dfftg_1 d_load2_rhd_dfftg_1 load_supply_rhd_dfftg_1 0 rhd_inv_1

* SG13G2_DFRBPQ_1, RESET_B held high from its own supply
vcore_sg13g2_dfrbpq_1 core_sg13g2_dfrbpq_1 0 {vdd}
vclock_sg13g2_dfrbpq_1 clock_supply_sg13g2_dfrbpq_1 0 {vdd}
vdata_sg13g2_dfrbpq_1 data_supply_sg13g2_dfrbpq_1 0 {vdd}
vload_sg13g2_dfrbpq_1 load_supply_sg13g2_dfrbpq_1 0 {vdd}
xclock_sg13g2_dfrbpq_1 clock_in clk_sg13g2_dfrbpq_1 clock_supply_sg13g2_dfrbpq_1 0 rhd_inv_1
xdata_sg13g2_dfrbpq_1 data_in d_sg13g2_dfrbpq_1 data_supply_sg13g2_dfrbpq_1 0 rhd_inv_1
xdut_sg13g2_dfrbpq_1 q_sg13g2_dfrbpq_1 clk_sg13g2_dfrbpq_1 d_sg13g2_dfrbpq_1 core_sg13g2_dfrbpq_1 core_sg13g2_dfrbpq_1 0 sg13g2_dfrbpq_1
vqsense_sg13g2_dfrbpq_1 q_sg13g2_dfrbpq_1 q_load_sg13g2_dfrbpq_1 0
xqload1_sg13g2_dfrbpq_1 q_load_sg13g2_dfrbpq_1 q_load1_sg13g2_dfrbpq_1 load_supply_sg13g2_dfrbpq_1 0 rhd_inv_1
xqload2_sg13g2_dfrbpq_1 q_load_sg13g2_dfrbpq_1 q_load2_sg13g2_dfrbpq_1 load_supply_sg13g2_dfrbpq_1 0 rhd_inv_1
vdsense_sg13g2_dfrbpq_1 d_sg13g2_dfrbpq_1 d_load_sg13g2_dfrbpq_1 0
xdload1_sg13g2_dfrbpq_1 d_load_sg13g2_dfrbpq_1 d_load1_sg13g2_dfrbpq_1 load_supply_sg13g2_dfrbpq_1 0 rhd_inv_1
xdload2_sg13g2_dfrbpq_1 d_load_sg13g2_dfrbpq_1 d_load2_sg13g2_dfrbpq_1 load_supply_sg13g2_dfrbpq_1 0 rhd_inv_1

* Under the default reltol the step grows on the tail of each edge, and the clock part moved by up to
* 8% with the data pattern. At 1e-4 it stays within 0.5% over the patterns and of a run with a 10 ps
* largest step, at about the same run time. The post prints the spread for the bench's own row.
.options reltol=1e-4

.control
set num_threads=1
tran 10n 1630n

foreach cell rhd_dfftg_1 sg13g2_dfrbpq_1
  setplot tran1
  let charge_core = integ(-i(vcore_{$cell}))
  let charge_clock = integ(-i(vclock_{$cell}))
  let charge_data = integ(-i(vdata_{$cell}))
  let charge_qload = integ(i(vqsense_{$cell}))
  let charge_dload = integ(i(vdsense_{$cell}))
  let q_level = v(q_{$cell})
  let d_level = v(pattern)
  let supply_level = v(core_{$cell})
  * linearize samples at the 10 ns print step, the end of each cycle
  linearize charge_core charge_clock charge_data charge_qload charge_dload q_level d_level supply_level
  let supply = supply_level[0]
  compose first values 1 10 19 36
  compose cycles values 8 8 16 127

  * Load energy is left out: the load inverters' own supply, and in each cycle where the charge into
  * their inputs is positive, that charge times the supply, drawn by the flip-flop (Q) or the data driver (D).
  let qload = charge_qload[1,163] - charge_qload[0,162]
  let dload = charge_dload[1,163] - charge_dload[0,162]
  let qload = (qload + abs(qload)) / 2
  let dload = (dload + abs(dload)) / 2

  * Q at the end of each cycle against the bit taken at its clock edge
  let wrong = abs(q_level[1,163] - supply * d_level[1,163]) gt supply / 2
  let errors = mean(wrong) * 163
  echo "{$cell}_e_cycle_errors = $&errors"
  if errors > 0
    set wrong_cycles
  end

  let p = 0
  foreach pattern zeros ones p0101 prbs
    let start = first[$&p]
    let stop = first[$&p] + cycles[$&p]
    let count = cycles[$&p]
    let load_q = mean(qload[$&start, $&stop - 1]) * count
    let load_d = mean(dload[$&start, $&stop - 1]) * count
    let internal = (charge_core[$&stop] - charge_core[$&start] - load_q) * supply / count * 1e15
    let clock = (charge_clock[$&stop] - charge_clock[$&start]) * supply / count * 1e15
    let data = (charge_data[$&stop] - charge_data[$&start] - load_d) * supply / count * 1e15
    let total = internal + clock + data
    echo "{$cell}_e_{$pattern}_fj = $&total"
    echo "{$cell}_e_{$pattern}_internal_fj = $&internal"
    echo "{$cell}_e_{$pattern}_clock_fj = $&clock"
    echo "{$cell}_e_{$pattern}_data_fj = $&data"
    let p = p + 1
  end
end

* a wrong cycle voids the run
if $?wrong_cycles
  quit 1
end
quit
.endc
.end
