* outstage: bench of the output stage, both sides of one lane, as lane/outstage.sp builds it
.include header.spice
.include ROOT/lane/bias_mirror.sp
.include ROOT/lane/predrv.sp
.include ROOT/lane/drv_out.sp
.include ROOT/lane/term_seg.sp
.include ROOT/lane/pad_esd.sp
.option num_threads=1 method=gear
Vdd vdd 0 {vdd}
* bias: 100 uA with 100 Mohm of source impedance into bias_mirror (the top of the datasheet's
* range: the most current, so the least headroom)
Ibias 0 ibias 100u
Rbias ibias 0 100meg
Xbias ibias nb_ck nb_div nb_c2c nb_tx nbm nbp nbd vdd 0 bias_mirror
* CML inputs: pattern sources on vdd, static offsets in series (0 = the pattern's first bit,
* a one, on main and post; the DC part sets post to zero with -0.4/+0.4)
* main pattern (bits, first first): 1111000011111111000000001010110011100010; post = main delayed 1 UI
* offsets on top of vdd: a_p 0 for a 1 and -0.4 for a 0, a_n the complement (ideal CML, 30 ps edges)
Vmpt mp0 vdd PWL(0p 0 985p 0 1015p -0.4 1985p -0.4 2015p 0 3985p 0 4015p -0.4 5985p -0.4
+ 6015p 0 6235p 0 6265p -0.4 6485p -0.4 6515p 0 6735p 0 6765p -0.4 6985p -0.4
+ 7015p 0 7485p 0 7515p -0.4 7985p -0.4 8015p 0 8735p 0 8765p -0.4 9485p -0.4
+ 9515p 0 9735p 0 9765p -0.4)
Vmnt mn0 vdd PWL(0p -0.4 985p -0.4 1015p 0 1985p 0 2015p -0.4 3985p -0.4 4015p 0 5985p 0
+ 6015p -0.4 6235p -0.4 6265p 0 6485p 0 6515p -0.4 6735p -0.4 6765p 0 6985p 0
+ 7015p -0.4 7485p -0.4 7515p 0 7985p 0 8015p -0.4 8735p -0.4 8765p 0 9485p 0
+ 9515p -0.4 9735p -0.4 9765p 0)
Vppt pp0 vdd PWL(0p 0 1235p 0 1265p -0.4 2235p -0.4 2265p 0 4235p 0 4265p -0.4 6235p -0.4
+ 6265p 0 6485p 0 6515p -0.4 6735p -0.4 6765p 0 6985p 0 7015p -0.4 7235p -0.4
+ 7265p 0 7735p 0 7765p -0.4 8235p -0.4 8265p 0 8985p 0 9015p -0.4 9735p -0.4
+ 9765p 0)
Vpnt pn0 vdd PWL(0p -0.4 1235p -0.4 1265p 0 2235p 0 2265p -0.4 4235p -0.4 4265p 0 6235p 0
+ 6265p -0.4 6485p -0.4 6515p 0 6735p 0 6765p -0.4 6985p -0.4 7015p 0 7235p 0
+ 7265p -0.4 7735p -0.4 7765p 0 8235p 0 8265p -0.4 8985p -0.4 9015p 0 9735p 0
+ 9765p -0.4)
* pre = main 250 ps earlier
Vept ep0 vdd PWL(0p 0 735p 0 765p -0.4 1735p -0.4 1765p 0 3735p 0 3765p -0.4 5735p -0.4
+ 5765p 0 5985p 0 6015p -0.4 6235p -0.4 6265p 0 6485p 0 6515p -0.4 6735p -0.4 6765p 0
+ 7235p 0 7265p -0.4 7735p -0.4 7765p 0 8485p 0 8515p -0.4 9235p -0.4 9265p 0 9485p 0
+ 9515p -0.4)
Vent en0 vdd PWL(0p -0.4 735p -0.4 765p 0 1735p 0 1765p -0.4 3735p -0.4 3765p 0 5735p 0
+ 5765p -0.4 5985p -0.4 6015p 0 6235p 0 6265p -0.4 6485p -0.4 6515p 0 6735p 0 6765p -0.4
+ 7235p -0.4 7265p 0 7735p 0 7765p -0.4 8485p -0.4 8515p 0 9235p 0 9265p -0.4 9485p -0.4
+ 9515p 0)
Vmp mp mp0 0
Vmn mn mn0 0
Vpp pp pp0 0
Vpn pn pn0 0
Vep ep ep0 0
Ven en en0 0
Vidle idle 0 dc 0 PWL(0 0 1 0)
* pre, post and term codes (CMOS)
Ve0 e0 0 0
Ve1 e1 0 0
Ve2 e2 0 0
Ve3 e3 0 0
Vk0 k0 0 0
Vk1 k1 0 0
Vk2 k2 0 0
Vk3 k3 0 0
Vk4 k4 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
* blocks, each tap's predrivers and drv_out with vss through its own 0 V source
Vsm sm 0 0
Vsp sp 0 0
Vse se 0 0
Vsd sd 0 0
XPM1 mp mn pm1p pm1n idle nbm vdd sm predrv units=40
XPM2 pm1p pm1n gmp gmn idle nbm vdd sm predrv units=140
XPP1 pp pn pp1p pp1n idle nbp vdd sp predrv units=20
XPP2 pp1p pp1n gpp gpn idle nbp vdd sp predrv units=40
XPE1 ep en pe1p pe1n pidle nbp vdd se predrv units=20
XPE2 pe1p pe1n gep gen pidle nbp vdd se predrv units=40
* wire loads as in lane/outstage.sp: mux to predriver 20 fF, inside the predriver pair 5 fF,
* predriver to driver 50 fF
CW0 mp 0 20f
CW1 mn 0 20f
CW2 pp 0 20f
CW3 pn 0 20f
CW4 pm1p 0 5f
CW5 pm1n 0 5f
CW6 pp1p 0 5f
CW7 pp1n 0 5f
CW8 gmp 0 50f
CW9 gmn 0 50f
CW10 gpp 0 50f
CW11 gpn 0 50f
CW12 ep 0 20f
CW13 en 0 20f
CW14 pe1p 0 5f
CW15 pe1n 0 5f
CW16 gep 0 50f
CW17 gen 0 50f
XD gmp gmn gpp gpn gep gen k0 k1 k2 k3 k4 e0 e1 e2 e3 idle txp txn pre_on pidle nbd vdd sd
+ drv_out
XTP txp t0 t1 t2 t3 t4 vdd 0 term_seg
XTN txn t0 t1 t2 t3 t4 vdd 0 term_seg
XEP txp vdd 0 pad_esd
XEN txn vdd 0 pad_esd
* far end, no channel: 50 ohm a side to the output common mode, vdd - 0.4 V, and 200 fF
Vcm vcm 0 {vdd-0.4}
RFP txp vcm 50
RFN txn vcm 50
CFP txp 0 200f
CFN txn 0 200f
* test currents for R(pad)
Iip 0 txp dc 0 ac 0
Iin 0 txn dc 0 ac 0
* every tail's own Vds and Vdsat (BSIM4 instance values of the kit's inner device)
.save all
+ @m.xpm1.xt.msky130_fd_pr__nfet_01v8[vds] @m.xpm1.xt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xpm2.xt.msky130_fd_pr__nfet_01v8[vds] @m.xpm2.xt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xpp1.xt.msky130_fd_pr__nfet_01v8[vds] @m.xpp1.xt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xpp2.xt.msky130_fd_pr__nfet_01v8[vds] @m.xpp2.xt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xtf.msky130_fd_pr__nfet_01v8[vds] @m.xd.xtf.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xtm0.msky130_fd_pr__nfet_01v8[vds] @m.xd.xtm0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xtm1.msky130_fd_pr__nfet_01v8[vds] @m.xd.xtm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xtm2.msky130_fd_pr__nfet_01v8[vds] @m.xd.xtm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xtm3.msky130_fd_pr__nfet_01v8[vds] @m.xd.xtm3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xtm4.msky130_fd_pr__nfet_01v8[vds] @m.xd.xtm4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xtp0.msky130_fd_pr__nfet_01v8[vds] @m.xd.xtp0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xtp1.msky130_fd_pr__nfet_01v8[vds] @m.xd.xtp1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xtp2.msky130_fd_pr__nfet_01v8[vds] @m.xd.xtp2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xtp3.msky130_fd_pr__nfet_01v8[vds] @m.xd.xtp3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xtp4.msky130_fd_pr__nfet_01v8[vds] @m.xd.xtp4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xpe1.xt.msky130_fd_pr__nfet_01v8[vds] @m.xpe1.xt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xpe2.xt.msky130_fd_pr__nfet_01v8[vds] @m.xpe2.xt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xtn0.msky130_fd_pr__nfet_01v8[vds] @m.xd.xtn0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xtn1.msky130_fd_pr__nfet_01v8[vds] @m.xd.xtn1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xtn2.msky130_fd_pr__nfet_01v8[vds] @m.xd.xtn2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xtn3.msky130_fd_pr__nfet_01v8[vds] @m.xd.xtn3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xte0.msky130_fd_pr__nfet_01v8[vds] @m.xd.xte0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xte1.msky130_fd_pr__nfet_01v8[vds] @m.xd.xte1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xte2.msky130_fd_pr__nfet_01v8[vds] @m.xd.xte2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xd.xte3.msky130_fd_pr__nfet_01v8[vds] @m.xd.xte3.msky130_fd_pr__nfet_01v8[vdsat]
.control
set num_threads=1
op
let vdv = v(vdd)
set vdv = "$&vdv"
let vlo = vdv - 0.4
set vlo = "$&vlo"
* ---- currents (k=0, steady state main=post=1)
let i_prm = i(vsm)*1e3
let i_prp = i(vsp)*1e3
let i_pre = i(vse)*1e3
let i_drv = i(vsd)*1e3
echo "i_predrv_main_ma = $&i_prm"
echo "i_predrv_post_ma = $&i_prp"
echo "i_predrv_pre_ma = $&i_pre"
echo "i_drv_out_ma = $&i_drv"
let gh = v(gmp)
let gl = v(gmn)
echo "gate_high_v = $&gh"
echo "gate_low_v = $&gl"
let vtm = v(xd.tm)
echo "drv_tail_node_v = $&vtm"
let vcs = v(xpm2.cs)
echo "predrv_main_tail_node_v = $&vcs"
* ---- tail headroom at the operating point (k=0, pre 0, steady one): Vds - Vdsat, mV, of the
* tails that carry current there (the post and pre sets and the pre chain are off); a failed
* read stops the run
let h = 1e30
let h = (@m.xpm1.xt.msky130_fd_pr__nfet_01v8[vds] - @m.xpm1.xt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
if h > 1e29
  echo "error: tail prm1: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
echo "dc_margin_mv_prm1 = $&h"
let h = 1e30
let h = (@m.xpm2.xt.msky130_fd_pr__nfet_01v8[vds] - @m.xpm2.xt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
if h > 1e29
  echo "error: tail prm2: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
echo "dc_margin_mv_prm2 = $&h"
let h = 1e30
let h = (@m.xpp1.xt.msky130_fd_pr__nfet_01v8[vds] - @m.xpp1.xt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
if h > 1e29
  echo "error: tail prp1: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
echo "dc_margin_mv_prp1 = $&h"
let h = 1e30
let h = (@m.xpp2.xt.msky130_fd_pr__nfet_01v8[vds] - @m.xpp2.xt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
if h > 1e29
  echo "error: tail prp2: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
echo "dc_margin_mv_prp2 = $&h"
let h = 1e30
let h = (@m.xd.xtf.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtf.msky130_fd_pr__nfet_01v8[vdsat])*1e3
if h > 1e29
  echo "error: tail drv_fixed: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
echo "dc_margin_mv_drv_fixed = $&h"
let h = 1e30
let h = (@m.xd.xtm0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtm0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
if h > 1e29
  echo "error: tail drv_m0: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
echo "dc_margin_mv_drv_m0 = $&h"
let h = 1e30
let h = (@m.xd.xtm1.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtm1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
if h > 1e29
  echo "error: tail drv_m1: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
echo "dc_margin_mv_drv_m1 = $&h"
let h = 1e30
let h = (@m.xd.xtm2.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtm2.msky130_fd_pr__nfet_01v8[vdsat])*1e3
if h > 1e29
  echo "error: tail drv_m2: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
echo "dc_margin_mv_drv_m2 = $&h"
let h = 1e30
let h = (@m.xd.xtm3.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtm3.msky130_fd_pr__nfet_01v8[vdsat])*1e3
if h > 1e29
  echo "error: tail drv_m3: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
echo "dc_margin_mv_drv_m3 = $&h"
let h = 1e30
let h = (@m.xd.xtm4.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtm4.msky130_fd_pr__nfet_01v8[vdsat])*1e3
if h > 1e29
  echo "error: tail drv_m4: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
echo "dc_margin_mv_drv_m4 = $&h"
let h = 1e30
let h = (@m.xd.xtn0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtn0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
if h > 1e29
  echo "error: tail drv_n0: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
echo "dc_margin_mv_drv_n0 = $&h"
let h = 1e30
let h = (@m.xd.xtn1.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtn1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
if h > 1e29
  echo "error: tail drv_n1: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
echo "dc_margin_mv_drv_n1 = $&h"
let h = 1e30
let h = (@m.xd.xtn2.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtn2.msky130_fd_pr__nfet_01v8[vdsat])*1e3
if h > 1e29
  echo "error: tail drv_n2: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
echo "dc_margin_mv_drv_n2 = $&h"
let h = 1e30
let h = (@m.xd.xtn3.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtn3.msky130_fd_pr__nfet_01v8[vdsat])*1e3
if h > 1e29
  echo "error: tail drv_n3: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
echo "dc_margin_mv_drv_n3 = $&h"
* ---- termination: R(pad) vs code (ac 10 MHz, far-end 50 ohm taken out)
set best = 0
set bestr = 1e9
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let x = ($c - 2*floor($c/2))*$vdv
  alter vt0 dc = $&x
  let x = (floor($c/2) - 2*floor($c/4))*$vdv
  alter vt1 dc = $&x
  let x = (floor($c/4) - 2*floor($c/8))*$vdv
  alter vt2 dc = $&x
  let x = (floor($c/8) - 2*floor($c/16))*$vdv
  alter vt3 dc = $&x
  let x = floor($c/16)*$vdv
  alter vt4 dc = $&x
  alter iip ac = 1
  alter iin ac = 0
  ac lin 1 1e7 1e7
  let zp = 1/(1/real(v(txp)) - 1/50)
  set zp = "$&zp"
  alter iip ac = 0
  alter iin ac = 1
  ac lin 1 1e7 1e7
  let zn = 1/(1/real(v(txn)) - 1/50)
  let zr = ($zp + zn)/2
  echo "rpad_code$c = $&zr"
  if abs(zr - 50) < abs($bestr - 50)
    set best = $c
    set bestr = "$&zr"
  end
end
echo "term_code_50 = $best"
echo "rpad_at_code = $bestr"
alter iip ac = 0
alter iin ac = 0
* keep the best code for what follows
let x = ($best - 2*floor($best/2))*$vdv
alter vt0 dc = $&x
let x = (floor($best/2) - 2*floor($best/4))*$vdv
alter vt1 dc = $&x
let x = (floor($best/4) - 2*floor($best/8))*$vdv
alter vt2 dc = $&x
let x = (floor($best/8) - 2*floor($best/16))*$vdv
alter vt3 dc = $&x
let x = floor($best/16)*$vdv
alter vt4 dc = $&x
* ---- pad at the chosen code: total capacitance at 1 GHz and single-ended return loss at
* 2 GHz against 50 ohm (driver, term_seg, pad_esd; far end taken out)
alter iip ac = 1
ac lin 1 1e9 1e9
let yp = 1/v(txp) - 1/50 - j(2*3.14159265e9*200e-15)
let cpt = imag(yp)/(2*3.14159265e9)*1e15
echo "c_pad_total_ff = $&cpt"
ac lin 1 2e9 2e9
let yp = 1/v(txp) - 1/50 - j(4*3.14159265e9*200e-15)
let zz = 1/yp
let gm = abs((zz - 50)/(zz + 50))
let rl = -20*log10(gm)
echo "rl_se_2ghz_db = $&rl"
alter iip ac = 0
* ---- de-emphasis from DC levels: transition (main=1, post=0) over steady (main=post=1)
set dmax = 0
set dmin = 100
set dprev = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28
  let x = ($k - 2*floor($k/2))*$vdv
  alter vk0 dc = $&x
  let x = (floor($k/2) - 2*floor($k/4))*$vdv
  alter vk1 dc = $&x
  let x = (floor($k/4) - 2*floor($k/8))*$vdv
  alter vk2 dc = $&x
  let x = (floor($k/8) - 2*floor($k/16))*$vdv
  alter vk3 dc = $&x
  let x = floor($k/16)*$vdv
  alter vk4 dc = $&x
  alter vpp dc = 0
  alter vpn dc = 0
  op
  let vs = v(txp) - v(txn)
  set vs = "$&vs"
  alter vpp dc = -0.4
  alter vpn dc = 0.4
  op
  let vt = v(txp) - v(txn)
  let de = 20*log10(vt/$vs)
  let ideal = 20*log10(16/(16 - 0.4*$k))
  echo "deemph_k$k = $&de"
  echo "deemph_ideal_k$k = $&ideal"
  if $k = 0
    let vtm = vt*1e3
    echo "vdiff_dc_k0_mv = $&vtm"
  end
  let st = de - $dprev
  if $k > 0
    if st > $dmax
      set dmax = "$&st"
    end
    if st < $dmin
      set dmin = "$&st"
    end
  end
  set dprev = "$&de"
end
echo "deemph_max_db = $dprev"
echo "deemph_step_max_db = $dmax"
echo "deemph_step_min_db = $dmin"
* ---- idle (k = 0; active reference: main = post = 1)
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter vk3 dc = 0
alter vk4 dc = 0
alter vpp dc = 0
alter vpn dc = 0
op
let vcma = (v(txp) + v(txn))/2
set vcma = "$&vcma"
echo "vcm_active_v = $&vcma"
* the active differential (code 0, steady one), the idle exit's target
let vda = v(txp) - v(txn)
set vdact = "$&vda"
alter vidle dc = $vdv
op
let vcmi = (v(txp) + v(txn))/2
let vdi = (v(txp) - v(txn))*1e3
let dcm = (vcmi - $vcma)*1e3
echo "idle_vdiff_mv = $&vdi"
echo "idle_vcm_v = $&vcmi"
echo "idle_cm_shift_mv = $&dcm"
let i_prm = i(vsm)*1e3
let i_prp = i(vsp)*1e3
let i_drv = i(vsd)*1e3
echo "idle_i_predrv_main_ma = $&i_prm"
echo "idle_i_predrv_post_ma = $&i_prp"
let i_pre = i(vse)*1e3
echo "idle_i_predrv_pre_ma = $&i_pre"
echo "idle_i_drv_out_ma = $&i_drv"
let gh = v(gmp)
echo "idle_gate_v = $&gh"
let vtm = v(xd.tm)
echo "idle_drv_tail_node_v = $&vtm"
alter vidle dc = 0
* ---- transient at the presets (post, pre) (0, 0), (15, 0), (28, 0), (15, 15), (28, 12) (bits:
* 8 = rising transition after 4 zeros, 15 = 8th one of the run, 16 = falling transition,
* 23 = 8th zero)
* tail margins: the least over the five presets, kept in shell variables, each tail counted
* in the transients where it carries current (a steered set of group n is on at codes whose
* bit n sends it to its pair; the five presets turn each set on once at least, and the pre
* chain runs at pre codes other than 0); a failed read leaves the 1e30 sentinel and stops
* the run
set h_prm1 = 1e30
set h_prm2 = 1e30
set h_prp1 = 1e30
set h_prp2 = 1e30
set h_drv_fixed = 1e30
set h_drv_m0 = 1e30
set h_drv_m1 = 1e30
set h_drv_m2 = 1e30
set h_drv_m3 = 1e30
set h_drv_m4 = 1e30
set h_drv_p0 = 1e30
set h_drv_p1 = 1e30
set h_drv_p2 = 1e30
set h_drv_p3 = 1e30
set h_drv_p4 = 1e30
set h_pre1 = 1e30
set h_pre2 = 1e30
set h_drv_n0 = 1e30
set h_drv_n1 = 1e30
set h_drv_n2 = 1e30
set h_drv_n3 = 1e30
set h_drv_e0 = 1e30
set h_drv_e1 = 1e30
set h_drv_e2 = 1e30
set h_drv_e3 = 1e30
* preset c = post + 32 pre
foreach c 0 15 28 495 412
  let x = $c - 32*floor($c/32)
  set k = "$&x"
  let x = floor($c/32)
  set j = "$&x"
  let x = ($j - 2*floor($j/2))*$vdv
  alter ve0 dc = $&x
  let x = (floor($j/2) - 2*floor($j/4))*$vdv
  alter ve1 dc = $&x
  let x = (floor($j/4) - 2*floor($j/8))*$vdv
  alter ve2 dc = $&x
  let x = floor($j/8)*$vdv
  alter ve3 dc = $&x
  let x = ($k - 2*floor($k/2))*$vdv
  alter vk0 dc = $&x
  let x = (floor($k/2) - 2*floor($k/4))*$vdv
  alter vk1 dc = $&x
  let x = (floor($k/4) - 2*floor($k/8))*$vdv
  alter vk2 dc = $&x
  let x = (floor($k/8) - 2*floor($k/16))*$vdv
  alter vk3 dc = $&x
  let x = floor($k/16)*$vdv
  alter vk4 dc = $&x
  tran 1p 6.2n 0 2p
  let vd = v(txp) - v(txn)
  let vg = v(gmp) - v(gmn)
  let vi = v(mp) - v(mn)
  meas tran tin when vi=0 rise=2
  meas tran tout when vd=0 rise=2
  let dly = tout - tin
  let t8 = 2.125n + dly
  let t15 = 3.875n + dly
  let t16 = 4.125n + dly
  let t23 = 5.875n + dly
  meas tran v8 find vd at=$&t8
  meas tran v15 find vd at=$&t15
  meas tran v16 find vd at=$&t16
  meas tran v23 find vd at=$&t23
  let det = 20*log10((v8 - v16)/(v15 - v23))
  let dlyp = dly*1e12
  echo "tran_delay_ps_k{$k}_j{$j} = $&dlyp"
  echo "tran_deemph_db_k{$k}_j{$j} = $&det"
  let vpp = (v8 - v16)*1e3
  let vss = (v15 - v23)*1e3
  echo "tran_vdiff_pp_transition_mv_k{$k}_j{$j} = $&vpp"
  echo "tran_vdiff_pp_steady_mv_k{$k}_j{$j} = $&vss"
  meas tran vmax max vd from=1.5n to=6n
  meas tran vmin min vd from=1.5n to=6n
  let vpk = (vmax - vmin)*1e3
  echo "tran_vdiff_peak_peak_mv_k{$k}_j{$j} = $&vpk"
  let vc = (v(txp) + v(txn))/2
  meas tran cmv avg vc from=1.5n to=6n
  echo "tran_vcm_v_k{$k}_j{$j} = $&cmv"
  meas tran ghi find vg at=3.9n
  meas tran glo find vg at=5.9n
  let g20 = glo + 0.2*(ghi - glo)
  let g80 = glo + 0.8*(ghi - glo)
  meas tran tr20 when vg=$&g20 rise=2
  meas tran tr80 when vg=$&g80 rise=2
  meas tran tf80 when vg=$&g80 fall=2
  meas tran tf20 when vg=$&g20 fall=2
  let trp = (tr80 - tr20)*1e12
  let tfp = (tf20 - tf80)*1e12
  echo "tran_predrv_main_rise_20_80_ps_k{$k}_j{$j} = $&trp"
  echo "tran_predrv_main_fall_20_80_ps_k{$k}_j{$j} = $&tfp"
  let gsw = (ghi - glo)*1e3
  echo "tran_predrv_main_vdiff_pp_mv_k{$k}_j{$j} = $&gsw"
  let o20 = v23 + 0.2*(v15 - v23)
  let o80 = v23 + 0.8*(v15 - v23)
  meas tran to20 when vd=$&o20 rise=2
  meas tran to80 when vd=$&o80 rise=2
  let top = (to80 - to20)*1e12
  echo "tran_pad_rise_20_80_ps_k{$k}_j{$j} = $&top"
  meas tran idrv avg i(vsd) from=1.5n to=6n
  let idm = idrv*1e3
  echo "tran_i_drv_out_ma_k{$k}_j{$j} = $&idm"
  meas tran iprm avg i(vsm) from=1.5n to=6n
  let ipm = iprm*1e3
  echo "tran_i_predrv_main_ma_k{$k}_j{$j} = $&ipm"
  meas tran ipre avg i(vse) from=1.5n to=6n
  let ipe = ipre*1e3
  echo "tran_i_predrv_pre_ma_k{$k}_j{$j} = $&ipe"
* each tap's delay: its input's first rising crossing to its pair's gate's (the bit at 2 ns
* on main, 2.25 ns on post, 1.75 ns on pre)
  meas tran tmin when vi=0 rise=1
  meas tran tmg when vg=0 rise=1
  let vpi = v(pp) - v(pn)
  let vpg = v(gpp) - v(gpn)
  meas tran tpin when vpi=0 rise=1
  meas tran tpg when vpg=0 rise=1
  let dm = (tmg - tmin)*1e12
  let dp = (tpg - tpin)*1e12
  echo "tran_dly_main_ps_k{$k}_j{$j} = $&dm"
  echo "tran_dly_post_ps_k{$k}_j{$j} = $&dp"
  if $j > 0
    let vei = v(ep) - v(en)
    let veg = v(gep) - v(gen)
    meas tran tein when vei=0 rise=1
    meas tran teg when veg=0 rise=1
    let dpe = (teg - tein)*1e12
    let dpm = dpe - dm
    echo "tran_dly_pre_ps_k{$k}_j{$j} = $&dpe"
    echo "tran_dly_pre_minus_main_ps_k{$k}_j{$j} = $&dpm"
  end
* tail headroom over this transient (whole run, from the operating point on)
  let b0 = floor($k/1) - 2*floor($k/2)
  let b1 = floor($k/2) - 2*floor($k/4)
  let b2 = floor($k/4) - 2*floor($k/8)
  let b3 = floor($k/8) - 2*floor($k/16)
  let b4 = floor($k/16) - 2*floor($k/32)
  let h = 1e30
  let h = vecmin(@m.xpm1.xt.msky130_fd_pr__nfet_01v8[vds] - @m.xpm1.xt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  if h < $h_prm1
    set h_prm1 = "$&h"
  end
  let h = 1e30
  let h = vecmin(@m.xpm2.xt.msky130_fd_pr__nfet_01v8[vds] - @m.xpm2.xt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  if h < $h_prm2
    set h_prm2 = "$&h"
  end
  let h = 1e30
  let h = vecmin(@m.xpp1.xt.msky130_fd_pr__nfet_01v8[vds] - @m.xpp1.xt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  if h < $h_prp1
    set h_prp1 = "$&h"
  end
  let h = 1e30
  let h = vecmin(@m.xpp2.xt.msky130_fd_pr__nfet_01v8[vds] - @m.xpp2.xt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  if h < $h_prp2
    set h_prp2 = "$&h"
  end
  let h = 1e30
  let h = vecmin(@m.xd.xtf.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtf.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  if h < $h_drv_fixed
    set h_drv_fixed = "$&h"
  end
  if b0 = 0
    let h = 1e30
    let h = vecmin(@m.xd.xtm0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtm0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_m0
      set h_drv_m0 = "$&h"
    end
  end
  if b1 = 0
    let h = 1e30
    let h = vecmin(@m.xd.xtm1.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtm1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_m1
      set h_drv_m1 = "$&h"
    end
  end
  if b2 = 0
    let h = 1e30
    let h = vecmin(@m.xd.xtm2.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtm2.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_m2
      set h_drv_m2 = "$&h"
    end
  end
  if b3 = 0
    let h = 1e30
    let h = vecmin(@m.xd.xtm3.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtm3.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_m3
      set h_drv_m3 = "$&h"
    end
  end
  if b4 = 0
    let h = 1e30
    let h = vecmin(@m.xd.xtm4.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtm4.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_m4
      set h_drv_m4 = "$&h"
    end
  end
  if b0 = 1
    let h = 1e30
    let h = vecmin(@m.xd.xtp0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtp0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_p0
      set h_drv_p0 = "$&h"
    end
  end
  if b1 = 1
    let h = 1e30
    let h = vecmin(@m.xd.xtp1.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtp1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_p1
      set h_drv_p1 = "$&h"
    end
  end
  if b2 = 1
    let h = 1e30
    let h = vecmin(@m.xd.xtp2.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtp2.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_p2
      set h_drv_p2 = "$&h"
    end
  end
  if b3 = 1
    let h = 1e30
    let h = vecmin(@m.xd.xtp3.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtp3.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_p3
      set h_drv_p3 = "$&h"
    end
  end
  if b4 = 1
    let h = 1e30
    let h = vecmin(@m.xd.xtp4.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtp4.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_p4
      set h_drv_p4 = "$&h"
    end
  end
  let a0 = floor($j/1) - 2*floor($j/2)
  let a1 = floor($j/2) - 2*floor($j/4)
  let a2 = floor($j/4) - 2*floor($j/8)
  let a3 = floor($j/8) - 2*floor($j/16)
  if $j > 0
    let h = 1e30
    let h = vecmin(@m.xpe1.xt.msky130_fd_pr__nfet_01v8[vds] - @m.xpe1.xt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_pre1
      set h_pre1 = "$&h"
    end
    let h = 1e30
    let h = vecmin(@m.xpe2.xt.msky130_fd_pr__nfet_01v8[vds] - @m.xpe2.xt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_pre2
      set h_pre2 = "$&h"
    end
  end
  if a0 = 0
    let h = 1e30
    let h = vecmin(@m.xd.xtn0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtn0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_n0
      set h_drv_n0 = "$&h"
    end
  end
  if a0 = 1
    let h = 1e30
    let h = vecmin(@m.xd.xte0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xte0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_e0
      set h_drv_e0 = "$&h"
    end
  end
  if a1 = 0
    let h = 1e30
    let h = vecmin(@m.xd.xtn1.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtn1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_n1
      set h_drv_n1 = "$&h"
    end
  end
  if a1 = 1
    let h = 1e30
    let h = vecmin(@m.xd.xte1.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xte1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_e1
      set h_drv_e1 = "$&h"
    end
  end
  if a2 = 0
    let h = 1e30
    let h = vecmin(@m.xd.xtn2.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtn2.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_n2
      set h_drv_n2 = "$&h"
    end
  end
  if a2 = 1
    let h = 1e30
    let h = vecmin(@m.xd.xte2.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xte2.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_e2
      set h_drv_e2 = "$&h"
    end
  end
  if a3 = 0
    let h = 1e30
    let h = vecmin(@m.xd.xtn3.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtn3.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_n3
      set h_drv_n3 = "$&h"
    end
  end
  if a3 = 1
    let h = 1e30
    let h = vecmin(@m.xd.xte3.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xte3.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    if h < $h_drv_e3
      set h_drv_e3 = "$&h"
    end
  end
end
* every margin must have been read (a number below the sentinel), else stop with an error
set hmin = 1e30
if $h_prm1 > 1e29
  echo "error: tail prm1: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_prm1 < $hmin
  set hmin = $h_prm1
end
if $h_prm2 > 1e29
  echo "error: tail prm2: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_prm2 < $hmin
  set hmin = $h_prm2
end
if $h_prp1 > 1e29
  echo "error: tail prp1: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_prp1 < $hmin
  set hmin = $h_prp1
end
if $h_prp2 > 1e29
  echo "error: tail prp2: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_prp2 < $hmin
  set hmin = $h_prp2
end
if $h_drv_fixed > 1e29
  echo "error: tail drv_fixed: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_fixed < $hmin
  set hmin = $h_drv_fixed
end
if $h_drv_m0 > 1e29
  echo "error: tail drv_m0: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_m0 < $hmin
  set hmin = $h_drv_m0
end
if $h_drv_m1 > 1e29
  echo "error: tail drv_m1: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_m1 < $hmin
  set hmin = $h_drv_m1
end
if $h_drv_m2 > 1e29
  echo "error: tail drv_m2: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_m2 < $hmin
  set hmin = $h_drv_m2
end
if $h_drv_m3 > 1e29
  echo "error: tail drv_m3: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_m3 < $hmin
  set hmin = $h_drv_m3
end
if $h_drv_m4 > 1e29
  echo "error: tail drv_m4: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_m4 < $hmin
  set hmin = $h_drv_m4
end
if $h_drv_p0 > 1e29
  echo "error: tail drv_p0: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_p0 < $hmin
  set hmin = $h_drv_p0
end
if $h_drv_p1 > 1e29
  echo "error: tail drv_p1: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_p1 < $hmin
  set hmin = $h_drv_p1
end
if $h_drv_p2 > 1e29
  echo "error: tail drv_p2: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_p2 < $hmin
  set hmin = $h_drv_p2
end
if $h_drv_p3 > 1e29
  echo "error: tail drv_p3: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_p3 < $hmin
  set hmin = $h_drv_p3
end
if $h_drv_p4 > 1e29
  echo "error: tail drv_p4: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_p4 < $hmin
  set hmin = $h_drv_p4
end
if $h_pre1 > 1e29
  echo "error: tail pre1: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_pre1 < $hmin
  set hmin = $h_pre1
end
if $h_pre2 > 1e29
  echo "error: tail pre2: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_pre2 < $hmin
  set hmin = $h_pre2
end
if $h_drv_n0 > 1e29
  echo "error: tail drv_n0: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_n0 < $hmin
  set hmin = $h_drv_n0
end
if $h_drv_n1 > 1e29
  echo "error: tail drv_n1: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_n1 < $hmin
  set hmin = $h_drv_n1
end
if $h_drv_n2 > 1e29
  echo "error: tail drv_n2: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_n2 < $hmin
  set hmin = $h_drv_n2
end
if $h_drv_n3 > 1e29
  echo "error: tail drv_n3: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_n3 < $hmin
  set hmin = $h_drv_n3
end
if $h_drv_e0 > 1e29
  echo "error: tail drv_e0: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_e0 < $hmin
  set hmin = $h_drv_e0
end
if $h_drv_e1 > 1e29
  echo "error: tail drv_e1: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_e1 < $hmin
  set hmin = $h_drv_e1
end
if $h_drv_e2 > 1e29
  echo "error: tail drv_e2: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_e2 < $hmin
  set hmin = $h_drv_e2
end
if $h_drv_e3 > 1e29
  echo "error: tail drv_e3: its Vds or Vdsat could not be read (no margin)"
  quit 1
end
if $h_drv_e3 < $hmin
  set hmin = $h_drv_e3
end
echo "tail_margin_mv_prm1 = $h_prm1"
echo "tail_margin_mv_prm2 = $h_prm2"
echo "tail_margin_mv_prp1 = $h_prp1"
echo "tail_margin_mv_prp2 = $h_prp2"
echo "tail_margin_mv_drv_fixed = $h_drv_fixed"
echo "tail_margin_mv_drv_m0 = $h_drv_m0"
echo "tail_margin_mv_drv_m1 = $h_drv_m1"
echo "tail_margin_mv_drv_m2 = $h_drv_m2"
echo "tail_margin_mv_drv_m3 = $h_drv_m3"
echo "tail_margin_mv_drv_m4 = $h_drv_m4"
echo "tail_margin_mv_drv_p0 = $h_drv_p0"
echo "tail_margin_mv_drv_p1 = $h_drv_p1"
echo "tail_margin_mv_drv_p2 = $h_drv_p2"
echo "tail_margin_mv_drv_p3 = $h_drv_p3"
echo "tail_margin_mv_drv_p4 = $h_drv_p4"
echo "tail_margin_mv_pre1 = $h_pre1"
echo "tail_margin_mv_pre2 = $h_pre2"
echo "tail_margin_mv_drv_n0 = $h_drv_n0"
echo "tail_margin_mv_drv_n1 = $h_drv_n1"
echo "tail_margin_mv_drv_n2 = $h_drv_n2"
echo "tail_margin_mv_drv_n3 = $h_drv_n3"
echo "tail_margin_mv_drv_e0 = $h_drv_e0"
echo "tail_margin_mv_drv_e1 = $h_drv_e1"
echo "tail_margin_mv_drv_e2 = $h_drv_e2"
echo "tail_margin_mv_drv_e3 = $h_drv_e3"
echo "tail_margin_min_mv = $hmin"
* ---- idle exit: idle falls at 1 ns (code 0, data held at a steady one from the operating point
* in idle); the time until the pads' differential is within 1 % of its active value (the
* operating point above). The predriver's tails start from a gate at vss and recharge it from
* nb. A run that has not settled within 1 % by 118 ns, or a failed read, stops the run
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter vk3 dc = 0
alter vk4 dc = 0
alter ve0 dc = 0
alter ve1 dc = 0
alter ve2 dc = 0
alter ve3 dc = 0
alter vmp dc = 0
alter vmn dc = 0
alter vpp dc = 0
alter vpn dc = 0
alter vep dc = 0
alter ven dc = 0
let pw = vector(4)
let pw[0] = 0
let pw[1] = 0
let pw[2] = 1
let pw[3] = 0
alter @vmpt[pwl] = pw
alter @vppt[pwl] = pw
alter @vept[pwl] = pw
let pw[1] = -0.4
let pw[3] = -0.4
alter @vmnt[pwl] = pw
alter @vpnt[pwl] = pw
alter @vent[pwl] = pw
let pw = vector(6)
let pw[0] = 0
let pw[1] = $vdv
let pw[2] = 1n
let pw[3] = $vdv
let pw[4] = 1.05n
let pw[5] = 0
alter @vidle[pwl] = pw
tran 10p 120n 0 100p
let vd = v(txp) - v(txn)
meas tran x_vfin find vd at=118n
let off = abs(x_vfin/$vdact - 1)
if off > 0.01
  echo "error: the pads are not within 1 % of their active differential 117 ns after idle"
  quit 1
end
let v99 = 0.99*$vdact
meas tran x_t99 when vd=$&v99 rise=1
let ex = 1e30
let ex = (x_t99 - 1.05n)*1e9
if ex > 1e29
  echo "error: the idle exit time could not be read"
  quit 1
end
echo "idle_exit_99_ns = $&ex"
* ---- idle exit at post 0, pre 15: the active target from its own operating point, then the
* same idle pulse; the last time the differential leaves the +-1 % band (it may overshoot while
* the pre chain lags the main one)
alter ve0 dc = $vdv
alter ve1 dc = $vdv
alter ve2 dc = $vdv
alter ve3 dc = $vdv
op
let vda = v(txp) - v(txn)
set vdact = "$&vda"
tran 10p 120n 0 100p
let vd = v(txp) - v(txn)
meas tran x_vfin find vd at=118n
let off = abs(x_vfin/$vdact - 1)
if off > 0.01
  echo "error: at pre 15 the pads are not within 1 % of their active differential 117 ns after idle"
  quit 1
end
let vlo = 0.99*$vdact
let vhi = 1.01*$vdact
meas tran x_tlo when vd=$&vlo cross=last
* with no overshoot x_thi fails (the log shows its error) and tu stays 0
let tu = 0
meas tran x_thi when vd=$&vhi cross=last
let tu = x_thi
let ex = 1e30
let ex = (x_tlo - 1.05n)*1e9
if ex > 1e29
  echo "error: the idle exit time at pre 15 could not be read"
  quit 1
end
let exu = (tu - 1.05n)*1e9
if exu > ex
  let ex = exu
end
echo "idle_exit_pre15_ns = $&ex"
.endc
.end
