* minimum D-Q delay of the flip-flops
.param offr_tg=300p offf_tg=300p offr_kit=300p offf_kit=300p

vsupply vdd 0 {vdd}

* IDEAL SOURCES, 20 ps edges
* CLK pins rise at 1 and 5 ns to load 0 and 1, at 3 and 7 ns to take D rising and falling
vclk clk_in 0 pulse({vdd} 0 0.99n 20p 20p 0.98n 2n)
* data edges offr before 3 ns and offf before 7 ns
vd_tg d_in_tg 0 pwl(0 {vdd} {2.99n-offr_tg} {vdd} {3.01n-offr_tg} 0 {6.99n-offf_tg} 0 {7.01n-offf_tg} {vdd})
vd_kit d_in_kit 0 pwl(0 {vdd} {2.99n-offr_kit} {vdd} {3.01n-offr_kit} 0 {6.99n-offf_kit} 0 {7.01n-offf_kit} {vdd})
vrst rst_in 0 0

* RHD_DFFTG_1
xclk_tg clk_in clk_tg vdd 0 rhd_inv_1
xd_tg d_in_tg d_tg vdd 0 rhd_inv_1
xdut_tg clk_tg d_tg q_tg vdd 0 rhd_dfftg_1
xdload1_tg d_tg dload1_tg vdd 0 rhd_inv_1
xdload2_tg d_tg dload2_tg vdd 0 rhd_inv_1
xqload1_tg q_tg qload1_tg vdd 0 rhd_inv_1
xqload2_tg q_tg qload2_tg vdd 0 rhd_inv_1

* SG13G2_DFRBPQ_1, reset held off
xclk_kit clk_in clk_kit vdd 0 rhd_inv_1
xd_kit d_in_kit d_kit vdd 0 rhd_inv_1
xrst_kit rst_in rstb_kit vdd 0 rhd_inv_1
xdut_kit q_kit clk_kit d_kit rstb_kit vdd 0 sg13g2_dfrbpq_1
xdload1_kit d_kit dload1_kit vdd 0 rhd_inv_1
xdload2_kit d_kit dload2_kit vdd 0 rhd_inv_1
xqload1_kit q_kit qload1_kit vdd 0 rhd_inv_1
xqload2_kit q_kit qload2_kit vdd 0 rhd_inv_1

.control
set num_threads=1
* 31 coarse points at 20 ps, 500 ps to -100 ps
* then 21 fine points at 2 ps, 20 ps either side of each coarse minimum
* every point goes to dq_points.txt, where benches/dq_pick.py checks the sweep and picks the least D-Q
let coarse = 31
let points = 52
let big = 1e9
let best_r_tg = big
let best_f_tg = big
let best_r_kit = big
let best_f_kit = big
let at_r_tg = 0
let at_f_tg = 0
let at_r_kit = 0
let at_f_kit = 0
let off_r_tg = 0
let off_f_tg = 0
let off_r_kit = 0
let off_f_kit = 0
let mid_r_tg = 0
let mid_f_tg = 0
let mid_r_kit = 0
let mid_f_kit = 0
let m_half = 0
let m_dq = 0
let m_off = 0
let m_low = 0
let m_high = 0
let n = 0
set stage = coarse
echo "stage cell edge offset_ps supply_v q_end_v dq_ps" > dq_points.txt
while n < points
  if n < coarse
    let off_r_tg = 500e-12 - 20e-12 * n
    let off_f_tg = off_r_tg
    let off_r_kit = off_r_tg
    let off_f_kit = off_r_tg
  else
    if n eq coarse
      set stage = fine
      let mid_r_tg = at_r_tg
      let mid_f_tg = at_f_tg
      let mid_r_kit = at_r_kit
      let mid_f_kit = at_f_kit
    end
    let off_r_tg = mid_r_tg - 20e-12 + 2e-12 * (n - coarse)
    let off_f_tg = mid_f_tg - 20e-12 + 2e-12 * (n - coarse)
    let off_r_kit = mid_r_kit - 20e-12 + 2e-12 * (n - coarse)
    let off_f_kit = mid_f_kit - 20e-12 + 2e-12 * (n - coarse)
  end
  alterparam offr_tg = $&off_r_tg
  alterparam offf_tg = $&off_f_tg
  alterparam offr_kit = $&off_r_kit
  alterparam offf_kit = $&off_f_kit
  reset
  * 5 ps steps, within 0.2 ps of 1 ps steps
  tran 5p 8.95n 0 5p
  meas tran m_vdd find v(vdd) at=0.5n
  let m_half = m_vdd / 2
  * a point counts only once Q holds the new value before the next clock edge

  * rhd_dfftg_1, D rising
  let m_off = off_r_tg * 1e12
  meas tran m_end find v(q_tg) at=4.9n
  if m_end > m_half
    meas tran m_d when v(d_tg)=$&m_half rise=1
    meas tran m_clk when v(clk_tg)=$&m_half rise=1 td=2.5n
    meas tran m_q when v(q_tg)=$&m_half rise=1 td=$&m_clk
    let m_dq = (m_q - m_d) * 1e12
    echo "$stage rhd_dfftg_1 rise $&m_off $&m_vdd $&m_end $&m_dq" >> dq_points.txt
    if n < coarse & m_dq < best_r_tg
      let best_r_tg = m_dq
      let at_r_tg = off_r_tg
    end
  else
    echo "$stage rhd_dfftg_1 rise $&m_off $&m_vdd $&m_end" >> dq_points.txt
  end

  * rhd_dfftg_1, D falling
  let m_off = off_f_tg * 1e12
  meas tran m_end find v(q_tg) at=8.9n
  if m_end < m_half
    meas tran m_d when v(d_tg)=$&m_half fall=1
    meas tran m_clk when v(clk_tg)=$&m_half rise=1 td=6.5n
    meas tran m_q when v(q_tg)=$&m_half fall=1 td=$&m_clk
    let m_dq = (m_q - m_d) * 1e12
    echo "$stage rhd_dfftg_1 fall $&m_off $&m_vdd $&m_end $&m_dq" >> dq_points.txt
    if n < coarse & m_dq < best_f_tg
      let best_f_tg = m_dq
      let at_f_tg = off_f_tg
    end
  else
    echo "$stage rhd_dfftg_1 fall $&m_off $&m_vdd $&m_end" >> dq_points.txt
  end

  * sg13g2_dfrbpq_1, D rising
  let m_off = off_r_kit * 1e12
  meas tran m_end find v(q_kit) at=4.9n
  if m_end > m_half
    meas tran m_d when v(d_kit)=$&m_half rise=1
    meas tran m_clk when v(clk_kit)=$&m_half rise=1 td=2.5n
    meas tran m_q when v(q_kit)=$&m_half rise=1 td=$&m_clk
    let m_dq = (m_q - m_d) * 1e12
    echo "$stage sg13g2_dfrbpq_1 rise $&m_off $&m_vdd $&m_end $&m_dq" >> dq_points.txt
    if n < coarse & m_dq < best_r_kit
      let best_r_kit = m_dq
      let at_r_kit = off_r_kit
    end
  else
    echo "$stage sg13g2_dfrbpq_1 rise $&m_off $&m_vdd $&m_end" >> dq_points.txt
  end

  * sg13g2_dfrbpq_1, D falling
  let m_off = off_f_kit * 1e12
  meas tran m_end find v(q_kit) at=8.9n
  if m_end < m_half
    meas tran m_d when v(d_kit)=$&m_half fall=1
    meas tran m_clk when v(clk_kit)=$&m_half rise=1 td=6.5n
    meas tran m_q when v(q_kit)=$&m_half fall=1 td=$&m_clk
    let m_dq = (m_q - m_d) * 1e12
    echo "$stage sg13g2_dfrbpq_1 fall $&m_off $&m_vdd $&m_end $&m_dq" >> dq_points.txt
    if n < coarse & m_dq < best_f_kit
      let best_f_kit = m_dq
      let at_f_kit = off_f_kit
    end
  else
    echo "$stage sg13g2_dfrbpq_1 fall $&m_off $&m_vdd $&m_end" >> dq_points.txt
  end

  * 20-80% slews at the pins of rhd_dfftg_1 for benches/dq_check.py, at the 300 ps point
  if n eq 10
    let m_low = m_vdd * 0.2
    let m_high = m_vdd * 0.8
    meas tran tg_d_rise_slew trig v(d_tg) val=$&m_low rise=1 targ v(d_tg) val=$&m_high rise=1
    meas tran tg_d_fall_slew trig v(d_tg) val=$&m_high fall=1 targ v(d_tg) val=$&m_low fall=1
    meas tran tg_clk_slew_d_rise trig v(clk_tg) val=$&m_low rise=1 td=2.5n targ v(clk_tg) val=$&m_high rise=1 td=2.5n
    meas tran tg_clk_slew_d_fall trig v(clk_tg) val=$&m_low rise=1 td=6.5n targ v(clk_tg) val=$&m_high rise=1 td=6.5n
  end
  destroy all
  let n = n + 1
end
echo "end" >> dq_points.txt
quit
.endc
.end
