* dcc_rc bench: gain, ripple at cmp_clk's phase, and the step response with both taus.
* Clock: 2 GHz at cml_buf's clock level (vdd-0.3 V high, vdd-0.7 V low, 40 ps 0-100 % ramps)
* through 150 ohm a side (cml_buf's load as a source), ck_n the complement of ck_p. The duty D
* is ck_p's high time at mid-level over the period. A B-source picks the clock of duty da
* before tstep and of duty db after it; tstep falls where both clocks are low, so the switch
* is clean. The filter's outputs drive a strongarm (the lane's load), swap = 0, q/qb 20 fF.
* The filter nodes start from .ic at the ideal mean of the clock before the step
* (vdd - 0.7 + 0.4 x da, and + 0.4 x (1 - da) on the n side).
* Run 1: D = 50 %, cmp_clk at 12.5 MHz (rising at 40 + 80k ns), 640 ns. Prints
*   d50_mv      (f_p - f_n) averaged over the last cmp_clk period (ideal 0)
*   ripple_pp_mv  peak-to-peak of f_p - f_n over that period (kickback and 2 GHz ripple)
*   phase_spread_mv  spread of f_p - f_n 0.1 ns before the last three rising cmp_clk edges
*   phase_offset_mv  their mean: what the comparator reads against the period average
*   ripple_pp_pct  ripple_pp_mv / gain, in % of duty (the kickback right after each decision,
*                gone before the next one)
*   phase_ripple_pct  (phase_spread_mv + |phase_offset_mv|) / gain: the ripple the comparator
*                sees at its fixed phase, in % of duty (R6 and the architecture: <= 0.1 %)
* Run 2: D = 45 % then 55 % from tstep = 100.4 ns, cmp_clk held low, to 900 ns. Prints
*   d45_mv, d55_mv  the settled f_p - f_n before the step and over the last 40 ns
*   gain_mv_pct  (d55 - d45) / 10  (8 mV per % ideal, at 0.4 V a side)
*   tau_slow_ns  from the tail: the times at which the remaining error is 10 % and 1 %
*   tau_fast_ns  from the time at which the error is 95 %, solving the two-pole step
*                e(t) = (ts exp(-t/ts) - tf exp(-t/tf)) / (ts - tf) for tf by bisection
*   ratio        tau_slow / tau_fast (R16: >= 5)
*   settle_ns    time after the step to within 1 % of the step (R16: about 5 tau_slow,
*                the error of 8 mV x 10 % of step is then 0.8 mV)
*   wait_ns      5 x tau_slow: the DCC step's wait this corner needs
* Run: benches/blocks/run.sh benches/blocks/dcc_rc_tb.sp CORNER
.include header.spice
.include ROOT/lane/dcc_rc.sp
.include ROOT/lane/strongarm.sp
* reltol 1e-5 for the 0.1 mV figures; abstol stays at its default (1e-15 stopped a run on the
* comparator's idle inverter nodes with "timestep too small")
.option num_threads=1 reltol=1e-5 vntol=1e-8
.param da=0.5 db=0.5 clkon=1 tstep=100.4n
.param vl={vdd-0.7}
Vdd vdd 0 {vdd}
* the two clocks of duty da and db (ck_p side; the n side is their complement)
Va pa 0 PULSE({vl} {vl+0.4} 0 40p 40p {da*500p-40p} 500p)
Vb pb 0 PULSE({vl} {vl+0.4} 0 40p 40p {db*500p-40p} 500p)
Bp sp 0 V = time < tstep ? v(pa) : v(pb)
Bn sn 0 V = 2*vl + 0.4 - v(sp)
Rsp sp ckp 150
Rsn sn ckn 150
X1 ckp ckn fp fn vdd 0 dcc_rc
Vclk cclk 0 PULSE(0 {vdd*clkon} 40n 0.2n 0.2n 39.8n 80n)
Vsw swap 0 0
X2 fp fn cclk swap q qb vdd 0 strongarm
Cq q 0 20f
Cqb qb 0 20f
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
* ---- run 2: 45 % -> 55 % step, comparator idle ----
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
