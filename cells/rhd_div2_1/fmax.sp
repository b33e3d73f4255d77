* rhd_div2_1 sizing: highest clock frequency, schematic devices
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
let phase = 0
let step = 0
let wrong = 0
let swing = 0
let vr = $vdc
let hi = 0.9 * vr
let lo = 0.1 * vr
let mid = 0.5 * vr
echo "vdd = $&vr"

* HIGHEST FREQUENCY: 50% duty, from the declared start. Q is sampled at half VDD once in each input period
* 10 to 39, at the best of eight phases, and must alternate; in each output period it must also come within
* 10% of both rails
alterparam v1 = $&vr
alterparam v2 = 0
alterparam ia = 0
alterparam ib = $&vr
alterparam iqb = $&vr
alterparam iq = 0
alterparam ipa = $&vr
alterparam inb = 0
alterparam inq = 0
foreach ghz 1 1.5 2 2.5 3 3.5 4 4.5 5 5.5 6 6.5 7 7.5 8 9 10
  let p = 1e-9 / $ghz
  let w = p / 2 - 20e-12
  let d = p / 2
  let stop = 41 * p
  alterparam per = $&p
  alterparam pw = $&w
  alterparam td = $&d
  reset
  let step = p / 100
  tran $&step $&stop
  let errors = 30
  let phase = 0
  while phase < 8
    let wrong = 0
    let k = 10
    let last = -1
    while k < 40
      let ts = d + (k + phase / 8) * p
      meas tran s find v(q) at=$&ts
      let now = 0
      if s > mid
        let now = 1
      end
      if now = last
        let wrong = wrong + 1
      end
      let last = now
      let k = k + 1
    end
    if wrong < errors
      let errors = wrong
    end
    let phase = phase + 1
  end
  let swing = 0
  let k = 10
  while k < 40
    let w0 = d + k * p
    let w1 = w0 + 2 * p
    meas tran qmax max v(q) from=$&w0 to=$&w1
    meas tran qmin min v(q) from=$&w0 to=$&w1
    if (qmax < hi) | (qmin > lo)
      let swing = swing + 1
    end
    let k = k + 2
  end
  echo "f_ghz = $ghz ratio_errors = $&errors swing_errors = $&swing"
end

quit
.endc
.end
