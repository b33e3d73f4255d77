* rhd_div2_1 sizing: start states, schematic devices
.include bench.inc

.control
set num_threads=1
op
let vop = v(vdd)
set vdc = "$&vop"
* CONTROL VECTORS live in the const plot, so that they outlast each new transient
setplot const
let vr = 0
let hi = 0
let lo = 0
let mid = 0
let p = 0
let w = 0
let d = 0
let stop = 0
let t0 = 0
let errors = 0
let k = 0
let last = 0
let now = 0
let ts = 0
let failed = 0
let code = 0
let l0 = 0
let l1 = 0
let l2 = 0
let l3 = 0
let l4 = 0
let l5 = 0
let l6 = 0
let tl = 0
let th = 0
let tw = 0
let rise = 0
let fall = 0
let next = 0
let a1 = 0
let a2 = 0
let w0 = 0
let w1 = 0
let vr = $vdc
let hi = 0.9 * vr
let lo = 0.1 * vr
let mid = 0.5 * vr
echo "vdd = $&vr"

* START STATES: every rail combination of the seven internal nodes, CLK starting low and high, 500 MHz;
* Q sampled just before each CLK rise after a lock window of four output periods (8 input periods)
let p = 2e-9
alterparam per = 2n
alterparam pw = 0.98n
let failed = 0
foreach start low high
  if $start eq low
    alterparam v1 = $&vr
    alterparam v2 = 0
    let t0 = p / 2
  else
    alterparam v1 = 0
    alterparam v2 = $&vr
    let t0 = p
  end
  alterparam td = 1n
  let code = 0
  while code < 128
    let l0 = vr * (floor(code / 1) - 2 * floor(code / 2))
    let l1 = vr * (floor(code / 2) - 2 * floor(code / 4))
    let l2 = vr * (floor(code / 4) - 2 * floor(code / 8))
    let l3 = vr * (floor(code / 8) - 2 * floor(code / 16))
    let l4 = vr * (floor(code / 16) - 2 * floor(code / 32))
    let l5 = vr * (floor(code / 32) - 2 * floor(code / 64))
    let l6 = vr * (floor(code / 64) - 2 * floor(code / 128))
    alterparam ia = $&l0
    alterparam ib = $&l1
    alterparam iqb = $&l2
    alterparam iq = $&l3
    alterparam ipa = $&l4
    alterparam inb = $&l5
    alterparam inq = $&l6
    reset
    tran 20p 52n
    let errors = 0
    let k = 8
    let last = -1
    while k < 25
      let ts = t0 + k * p - 1e-12
      meas tran s find v(q) at=$&ts
      let now = -1
      if s > hi
        let now = 1
      end
      if s < lo
        let now = 0
      end
      if now < 0
        let errors = errors + 1
      end
      if now = last
        let errors = errors + 1
      end
      let last = now
      let k = k + 1
    end
    if errors > 0
      let failed = failed + 1
      echo "start_fail clk = $start code = $&code errors = $&errors"
    end
    let code = code + 1
  end
end
echo "start_states = 256 failed = $&failed"

quit
.endc
.end
