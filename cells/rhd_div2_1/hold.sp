* rhd_div2_1 sizing: stretched clock phases, schematic devices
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
let tshort = 0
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

* STRETCHED PHASES: one phase long, the other 0.5 ns; Q sampled at the end of every phase of 6 periods,
* and its least and greatest level over each long phase after its first nanosecond
alterparam v1 = $&vr
alterparam v2 = 0
alterparam ia = 0
alterparam ib = $&vr
alterparam iqb = $&vr
alterparam iq = 0
alterparam ipa = $&vr
alterparam inb = 0
alterparam inq = 0
foreach phase high low
  foreach long 20e-9 50e-9 100e-9 200e-9 500e-9 1e-6
    let tl = $long
    let tshort = 0.5e-9
    if $phase eq high
      let th = tl
      let tw = tshort
    else
      let th = tshort
      let tw = tl
    end
    let p = th + tw
    let w = th - 20e-12
    let stop = tw + 6 * p
    alterparam per = $&p
    alterparam pw = $&w
    alterparam td = $&tw
    reset
    tran 0.1n $&stop
    let errors = 0
    let k = 0
    let last = -1
    while k < 6
      let rise = tw + k * p
      let fall = rise + th
      let next = rise + p
      let a1 = fall - 1e-12
      let a2 = next - 1e-12
      meas tran sh find v(q) at=$&a1
      meas tran sl find v(q) at=$&a2
      if $phase eq high
        let w0 = rise + 1e-9
        let w1 = fall
      else
        let w0 = fall + 1e-9
        let w1 = next
      end
      meas tran qmax max v(q) from=$&w0 to=$&w1
      meas tran qmin min v(q) from=$&w0 to=$&w1
      let now = -1
      if sh > hi
        let now = 1
      end
      if sh < lo
        let now = 0
      end
      if now < 0
        let errors = errors + 1
      end
      if now = last
        let errors = errors + 1
      end
      if abs(sl - sh) > lo
        let errors = errors + 1
      end
      if (qmax > lo) & (qmin < hi)
        let errors = errors + 1
      end
      let last = now
      let k = k + 1
    end
    echo "stretch phase = $phase long = $long errors = $&errors"
  end
end
quit
.endc
.end
