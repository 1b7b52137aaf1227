* dcc_rc bench: gain, ripple at cmp_clk's phase, and the step response with both taus
.include header.spice
.include ROOT/lane/dcc_rc.sp
.include ROOT/lane/strongarm.sp
* reltol 1e-5 for the 0.1 mV figures; abstol stays at its default (1e-15 stopped a run on the
* comparator's idle inverter nodes with "timestep too small")
.option num_threads=1 reltol=1e-5 vntol=1e-8
.param da=0.5 db=0.5 clkon=1 tstep=100.4n
.param vl={vdd-0.7}
Vdd vdd 0 {vdd}
* 2 GHz at the clock level (vdd-0.7 V to vdd-0.3 V); duty da before tstep, db after it (ck_p;
* ck_n the complement). tstep falls where both clocks are low, so the switch is clean.
Va pa 0 PULSE({vl} {vl+0.4} 0 40p 40p {da*500p-40p} 500p)
Vb pb 0 PULSE({vl} {vl+0.4} 0 40p 40p {db*500p-40p} 500p)
Bp sp 0 V = time < tstep ? v(pa) : v(pb)
Bn sn 0 V = 2*vl + 0.4 - v(sp)
* 150 ohm a side: cml_buf's load as a source
Rsp sp ckp 150
Rsn sn ckn 150
X1 ckp ckn fp fn vdd 0 dcc_rc
* cmp_clk 12.5 MHz, rising at 40 + 80k ns; held low in run 2
Vclk cclk 0 PULSE(0 {vdd*clkon} 40n 0.2n 0.2n 39.8n 80n)
* strongarm, the lane's load on the filter, swap = 0
Vsw swap 0 0
X2 fp fn cclk swap q qb vdd 0 strongarm
Cq q 0 20f
Cqb qb 0 20f
* the filter starts at the ideal mean of the clock before the step
.ic v(fp)={vl+0.4*da} v(fn)={vl+0.4*(1-da)} v(x1.m_p)={vl+0.4*da} v(x1.m_n)={vl+0.4*(1-da)}
* strongarm's SR latch starts set apart (q low): ngspice has no noise to move it off its
* symmetric operating point, and with cmp_clk held low it would sit there and, at these
* tolerances, stop the run ('timestep too small' at its nodes)
.ic v(q)=0 v(qb)={vdd}
.control
set num_threads=1
* ---- run 1: 50 %, comparator clocked ----
alterparam da=0.5
alterparam db=0.5
alterparam clkon=1
reset
tran 10p 640n 0 10p
if time[length(time)-1] < 639n
  echo "dcc_rc_tb: the transient stopped early"
  quit 1
end
linearize v(fp) v(fn)
let d = v(fp) - v(fn)
* last cmp_clk period: 560..640 ns (indices 56000..64000 on the 10 ps grid)
let seg = d[56000,63999]
let d50 = mean(seg)*1e3
let rpp = (vecmax(seg) - vecmin(seg))*1e3
let s1 = d[43990]
let s2 = d[51990]
let s3 = d[59990]
let smx = s1
let smn = s1
if s2 > smx
  let smx = s2
end
if s3 > smx
  let smx = s3
end
if s2 < smn
  let smn = s2
end
if s3 < smn
  let smn = s3
end
let pspread = (smx - smn)*1e3
let poff = ((s1 + s2 + s3)/3)*1e3 - d50
echo "d50_mv = $&d50"
echo "ripple_pp_mv = $&rpp"
echo "phase_spread_mv = $&pspread"
echo "phase_offset_mv = $&poff"
set srpp = "$&rpp"
let pr = pspread + abs(poff)
set spr = "$&pr"
* ---- run 2: 45 % -> 55 % step at 100.4 ns, comparator idle ----
alterparam da=0.45
alterparam db=0.55
alterparam clkon=0
reset
tran 10p 900n 0 10p
if time[length(time)-1] < 899n
  echo "dcc_rc_tb: the transient stopped early"
  quit 1
end
linearize v(fp) v(fn)
let d = v(fp) - v(fn)
let t0 = 100.4n
* settled values: 60..100 ns before the step, 860..900 ns after it
let d45 = mean(d[6000,9999])
let d55 = mean(d[86000,89999])
let gain = (d55 - d45)/10*1e3
let d45m = d45*1e3
let d55m = d55*1e3
echo "d45_mv = $&d45m"
echo "d55_mv = $&d55m"
echo "gain_mv_pct = $&gain"
let rpct = $srpp/gain
let ppct = $spr/gain
echo "ripple_pp_pct = $&rpct"
echo "phase_ripple_pct = $&ppct"
* remaining error e(t) = (d55 - d)/(d55 - d45), first crossings of 0.95, 0.1 and 0.01
let e = (d55 - d)/(d55 - d45)
let i0 = 10040
let k = i0
let t95 = -1
let t10 = -1
let t01 = -1
while k < 90000
  if t95 < 0
    if e[k] < 0.95
      let t95 = (k - i0)*10p
    end
  end
  if t10 < 0
    if e[k] < 0.1
      let t10 = (k - i0)*10p
    end
  end
  if e[k] < 0.01
    let t01 = (k - i0)*10p
    break
  end
  let k = k + 1
end
if t01 < 0
  echo "dcc_rc_tb: the step did not settle to 1 % in 800 ns"
  quit 1
end
* the slow tau from the tail (10 % to 1 %)
let ts = (t01 - t10)/ln(10)
* tf by bisection: e(t95) = 0.95 with ts known (e falls as tf rises)
let lo = 1e-12
let hi = ts/2
let n = 0
while n < 40
  let tf = (lo + hi)/2
  let em = (ts*exp(-t95/ts) - tf*exp(-t95/tf))/(ts - tf)
  if em > 0.95
    let hi = tf
  else
    let lo = tf
  end
  let n = n + 1
end
let tsn = ts*1e9
let tfn = tf*1e9
let ratio = ts/tf
let setn = t01*1e9
let waitn = 5*ts*1e9
echo "tau_slow_ns = $&tsn"
echo "tau_fast_ns = $&tfn"
echo "ratio = $&ratio"
echo "settle_ns = $&setn"
echo "wait_ns = $&waitn"
.endc
.end
