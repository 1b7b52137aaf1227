* strongarm bench: decisions for +-0.5 mV inputs, straight and swapped, at three common modes
.include header.spice
.include ROOT/lane/strongarm.sp
* tight tolerances: at the default reltol (1e-3) the solver's own error is about the current
* imbalance that 0.5 mV makes in the pair (0.3 %), and decisions came out at random
.option num_threads=1 reltol=1e-5 vntol=1e-8 abstol=1e-15
.param dcm=0.45 vsig=0.5m
.param cm={vdd-dcm}
Vdd vdd 0 {vdd}
* the comparator on its own supply, so that its charge a comparison reads alone
Vdut vdut 0 {vdd}
* cmp_clk 12.5 MHz (the fastest the logic gives): rising at 40, 120, ... ns; high 40 ns
Vclk clk 0 PULSE(0 {vdd} 40n 0.2n 0.2n 39.8n 80n)
* dv = +-0.5 mV, changing at 20 + 80k ns (the middle of clk low); with swap below, the eight
* comparisons are (dv, swap) = (+,0) (-,0) (+,1) (-,1) (-,0) (+,0) (-,1) (+,1)
Vdp sp cmx PWL(0 {vsig} 100n {vsig} 100.5n {-vsig} 180n {-vsig} 180.5n {vsig} 260n {vsig}
+ 260.5n {-vsig} 340n {-vsig} 340.5n {-vsig} 420n {-vsig} 420.5n {vsig} 500n {vsig}
+ 500.5n {-vsig} 580n {-vsig} 580.5n {vsig})
Vcm cmx 0 {cm}
* inn side held at cm - dv/2, inp at cm + dv/2 (Vdp carries dv; the halves by a divider)
Ep inp0 0 VOL='v(cmx)+0.5*(v(sp)-v(cmx))'
En inn0 0 VOL='v(cmx)-0.5*(v(sp)-v(cmx))'
* 2 kohm and 1 pF a side: dcc_rc's output and the replica's node, where the kickback goes
Rsp inp0 inp 2k
Rsn inn0 inn 2k
Csp inp 0 1p
Csn inn 0 1p
* swap: 0, 0, 1, 1, 0, 0, 1, 1 (changes at 180.5 and 340.5 and 500.5 ns)
Vsw swap 0 PWL(0 0 180n 0 180.5n {vdd} 340n {vdd} 340.5n 0 500n 0 500.5n {vdd})
X1 inp inn clk swap q qb vdut 0 strongarm
* wire and a synchroniser input
Cq q 0 20f
Cqb qb 0 20f
.control
set num_threads=1
* common modes vdd-0.6, vdd-0.45, vdd-0.3 V: suffixes _lo, _mid, _hi
let dcms = vector(3)
let dcms[0] = 0.6
let dcms[1] = 0.45
let dcms[2] = 0.3
let ic = 0
foreach side lo mid hi
  let dd = dcms[ic]
  alterparam dcm = $&dd
  let ic = ic + 1
  reset
  tran 0.05n 660n 0 0.5n
  * a run that stopped early is no figure: the bench exits non-zero
  if time[length(time)-1] < 659n
    echo "strongarm_tb: the transient stopped early"
    quit 1
  end
  * read on a uniform 0.05 ns grid (linearize), so no .meas is needed
  linearize v(q) v(x1.a) v(x1.b) v(vdut) i(Vdut)
  let vh = v(vdut)[0]/2
  let wrong = 0
  let tworst = 0
  * expected q: (dv > 0) xor swap
  let expd = vector(8)
  let expd[0] = 1
  let expd[1] = 0
  let expd[2] = 0
  let expd[3] = 1
  let expd[4] = 0
  let expd[5] = 1
  let expd[6] = 1
  let expd[7] = 0
  * core outputs: the lower of a and b falls through vdd/2 at each decision
  let mnab = 0.5*(v(x1.a)+v(x1.b)) - 0.5*abs(v(x1.a)-v(x1.b))
  let k = 0
  while k < 8
    let ir = floor((40n + 80n*k)/0.05n + 0.5)
    * q read 30 ns after the rising edge
    let qk = v(q)[ir + 600]
    let dk = 0
    if qk > vh
      let dk = 1
    end
    echo "dec_$side$&k = $&dk"
    if dk <> expd[k]
      let wrong = wrong + 1
    end
    * decision time: clk at vdd/2 (0.1 ns after ir) to the falling core output at vdd/2
    let j = ir
    while mnab[j] > vh
      let j = j + 1
      if j > ir + 500
        break
      end
    end
    let td = (j - ir)*0.05n - 0.1n
    if j > ir + 500
      let td = 1
    end
    if td > tworst
      let tworst = td
    end
    let k = k + 1
  end
  let tns = tworst*1e9
  * charge per comparison: the supply current integrated over the eight comparisons
  let qi = integ(i(Vdut))
  let qpc = -(qi[12400] - qi[800])/8*1e12
  echo "wrong_$side = $&wrong"
  echo "tdec_ns_$side = $&tns"
  echo "q_pc_$side = $&qpc"
end
.endc
.end
