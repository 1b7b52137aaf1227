* cmos_ddrmux setup/hold bench at 250 MHz (the first tree stage, clocked by clk250)
.include header.spice
.include ROOT/lane/cmos_ddrmux.sp
.option num_threads=1
vdd vdd 0 {vdd}
vss vss 0 0
* ck rises at 1 ns + k x 4 ns, 100 ps edges
vck ck 0 pulse(0 {vdd} 0.95n 100p 100p 1.9n 4n)
vckb ckb 0 pulse({vdd} 0 0.95n 100p 100p 1.9n 4n)
* a toggles once a cycle, crossing mid-supply at 0.5 ns + k x 4.02 ns: against ck's edge k it
* slides from -500 ps to +480 ps in 20 ps steps (30 ps RC edges); b = not a
bsrc araw 0 v = {vdd} * (floor((time - 0.479n)/4.02n) + 1 - 2*floor((floor((time - 0.479n)/4.02n) + 1)/2)) * (time > 0.479n ? 1 : 0)
ra araw a 1k
ca a 0 30f
bnot bpre 0 v = {vdd} - v(a)
rb bpre b 100
cb b 0 5f
x1 a b ck ckb y vdd vss cmos_ddrmux
cy y 0 20f
.tran 2p 200n
.control
set num_threads=1
run
let vh = 0.5*maximum(v(vdd))
let last_new_a = -999
let last_new_b = -999
let first_old_a = 999
let first_old_b = 999
* edge k takes the new value when a changed early enough (setup), the old one when late
* enough (hold); y read 1 ns after edge k (a) and 3 ns after it (b)
let k = 1
while k < 49
  let ta = 1n + k*4n + 1n
  let tb = 1n + k*4n + 3n
  meas tran ya find v(y) at=$&ta
  meas tran yb find v(y) at=$&tb
  let newv = (k + 1) - 2*floor((k + 1)/2)
  let ca = ya gt vh
  let cb = yb lt vh
  let off = -500 + 20*k
  if ca eq newv
    let last_new_a = off
  end
  if cb eq newv
    let last_new_b = off
  end
  if ca ne newv
    if first_old_a > 998
      let first_old_a = off
    end
  end
  if cb ne newv
    if first_old_b > 998
      let first_old_b = off
    end
  end
  let k = k + 1
end
* the capture switches from the new value to the old one between these offsets (ps from the
* rising edge); a clean switch has first_old = last_new + 20
print last_new_a first_old_a last_new_b first_old_b
.endc
.end
