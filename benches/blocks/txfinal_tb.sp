* txfinal bench: the three-tap retimer's function, eye and clock-to-output delays
.include header.spice
.include ROOT/lane/ckm_buf.sp
.include ROOT/lane/fbmcml_latch.sp
.include ROOT/lane/fbmcml_mux2.sp
.include ROOT/lane/cml_dly.sp
.include ROOT/lane/cmos2cml.sp
.include ROOT/lane/txmux.sp
.include ROOT/lane/txfinal.sp
* XSPICE devices make ngspice cut trtol to 1; xtrtol=7 gives it back
.option num_threads=1 xtrtol=7
vdd vdd 0 {vdd}
vss vss 0 0
* the DUT on its own supply, so that its current reads alone
vdd2 vdd2 0 {vdd}
* nb: 100 uA into two unit tail devices (bias_mirror's stand-in)
ib vdd nb 100u
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* bench clock 2 GHz, 1.25-1.75 V a side, 25 ps ramps
vckp ck_p 0 dc 1.75 pulse(1.25 1.75 -12.5p 25p 25p 225p 500p)
vckn ck_n 0 dc 1.25 pulse(1.75 1.25 -12.5p 25p 25p 225p 500p)
* pre_on high: the three muxes run
von pre_on 0 {vdd}
* ev and od as tree16to2 drives them: two taps of a 5-bit LFSR (x^5 + x^3 + 1, period 31) on
* ckm's falling crossings, the capture edge (ckmnd rises when ckm_n passes ckm_p), each
* changing 250 ps after it, mid-way between capture edges wherever the corner puts that edge
Bckdn ckdn 0 v=v(ckm_n)-v(ckm_p)
abck [ckdn] [ckmnd] abr
.model abr adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
af0 fb ckmnd null null q0 q0n dff1
af1 q0 ckmnd null null q1 q1n dff0
af2 q1 ckmnd null null q2 q2n dff0
af3 q2 ckmnd null null q3 q3n dff1
af4 q3 ckmnd null null q4 q4n dff0
axr [q4 q2] fb xr
.model dff0 d_dff(clk_delay=250p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model dff1 d_dff(clk_delay=250p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)
.model xr d_xor(rise_delay=1p fall_delay=1p)
adq [q0 q3] [ev od] dbr
.model dbr dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
* 50 ps ramps and 20 fF of wire
cwev ev 0 20f
cwod od 0 20f
xdut ev od ck_p ck_n pre_p pre_n main_p main_n post_p post_n ckm_p ckm_n pre_on nb vdd2 vss txfinal
* pre, main, post: a predriver input (30 fF) and 20 fF of wire a side
crp pre_p 0 50f
crn pre_n 0 50f
cmp main_p 0 50f
cmn main_n 0 50f
cpp post_p 0 50f
cpn post_n 0 50f
.control
set num_threads=1
op
let itx_ma = -i(vdd2)*1e3
print itx_ma
tran 1p 14n 0 5p
linearize v(ckm_p) v(ckm_n) v(pre_p) v(pre_n) v(main_p) v(main_n) v(post_p) v(post_n) v(ev) v(od)
let ckd = v(ckm_p) - v(ckm_n)
let y0 = v(pre_p) - v(pre_n)
let y1 = v(main_p) - v(main_n)
let y2 = v(post_p) - v(post_n)
let vh = vecmax(v(ev))/2
* ckm's falling (tf) and rising (tr) crossings after 2 ns: 22 of each; tr[k] is the first rise
* after tf[k]
let nk = 22
let tf = vector(22)
let tr = vector(22)
let tt0 = 2n
let k = 0
while k < nk
  meas tran tfx when ckd=0 fall=1 td=$&tt0
  let ok = 0
  let ok = length(tfx)
  if ok < 1
    echo "txfinal_tb: ckm fall not found"
    quit 1
  end
  let tf[k] = tfx
  let tt0 = tfx + 20p
  meas tran trx when ckd=0 rise=1 td=$&tt0
  let ok = 0
  let ok = length(trx)
  if ok < 1
    echo "txfinal_tb: ckm rise not found"
    quit 1
  end
  let tr[k] = trx
  let tt0 = trx + 20p
  unlet tfx trx
  let k = k + 1
end
* slots: slot 2k starts at tr[k] (a, ckm high), slot 2k+1 at tf[k+1] (b); pre's slot 2k holds
* ev captured at tf[k], its slot 2k+1 od captured at tf[k]
let ns = 2*nk - 2
let tsl = vector(42)
let bex = vector(42)
let k = 0
while k < nk - 1
  let tsl[2*k] = tr[k]
  let tsl[2*k+1] = tf[k+1]
  let ib = floor((tf[k] - 5p)/1p + 0.5)
  let bex[2*k] = v(ev)[ib] gt vh
  let bex[2*k+1] = v(od)[ib] gt vh
  let k = k + 1
end
* per output o (shift s = o slots): expected bit of slot j is pre's of slot j - s. Delays from
* the transitions of slots 4..ns-3, then errors and eye over slots 4..ns-3
let ta = vector(3)
let tb = vector(3)
let errs = vector(3)
let emin = 10
let o = 0
while o < 3
  let na = 0
  let nb = 0
  let sa = 0
  let sb = 0
  let j = 4
  while j < ns - 2
    if bex[j - o] ne bex[j - o - 1]
      let w = tsl[j] - 20p
      if o = 0
        meas tran tx when y0=0 cross=1 td=$&w
      end
      if o = 1
        meas tran tx when y1=0 cross=1 td=$&w
      end
      if o = 2
        meas tran tx when y2=0 cross=1 td=$&w
      end
      let ok = 0
      let ok = length(tx)
      if ok < 1
        echo "txfinal_tb: an output transition not found"
        quit 1
      end
      let jj = floor(j/2)
      if j - 2*jj
        let sb = sb + tx - tsl[j]
        let nb = nb + 1
      else
        let sa = sa + tx - tsl[j]
        let na = na + 1
      end
      unlet tx
    end
    let j = j + 1
  end
  let ta[o] = sa/na
  let tb[o] = sb/nb
  let e = 0
  let j = 4
  * sampled mid-UI, half-way between the expected crossings that bound the slot; an error is
  * the wrong sign or under 50 mV
  while j < ns - 2
    let jj = floor(j/2)
    if j - 2*jj
      let tm = (tsl[j] + tb[o] + tsl[j+1] + ta[o])/2
    else
      let tm = (tsl[j] + ta[o] + tsl[j+1] + tb[o])/2
    end
    let im = floor(tm/1p + 0.5)
    if o = 0
      let ys = y0[im]
    end
    if o = 1
      let ys = y1[im]
    end
    if o = 2
      let ys = y2[im]
    end
    let sv = ys*(2*bex[j - o] - 1)
    if sv < 0.05
      let e = e + 1
    end
    if abs(ys) < emin
      let emin = abs(ys)
    end
    let j = j + 1
  end
  let errs[o] = e
  let o = o + 1
end
let tcq_pre_a_ps = ta[0]*1e12
let tcq_pre_b_ps = tb[0]*1e12
let tcq_main_a_ps = ta[1]*1e12
let tcq_main_b_ps = tb[1]*1e12
let tcq_post_a_ps = ta[2]*1e12
let tcq_post_b_ps = tb[2]*1e12
let skew_main_pre_ps = ((ta[1] + tb[1]) - (ta[0] + tb[0]))/2*1e12
let skew_post_main_ps = ((ta[2] + tb[2]) - (ta[1] + tb[1]))/2*1e12
print tcq_pre_a_ps tcq_pre_b_ps tcq_main_a_ps tcq_main_b_ps tcq_post_a_ps tcq_post_b_ps
print skew_main_pre_ps skew_post_main_ps
let errors_pre = errs[0]
let errors_main = errs[1]
let errors_post = errs[2]
let errors = errs[0] + errs[1] + errs[2]
let eye_min_mv = emin*1e3
print errors_pre errors_main errors_post errors eye_min_mv
.endc
.end
