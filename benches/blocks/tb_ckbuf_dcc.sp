* tb_ckbuf_dcc: ckbuf_dcc (cml_buf x2 + idac_dcc) from the lane's bench clock, over dcc_code
.include header.spice
.include ROOT/lane/cml_buf.sp
.include ROOT/lane/idac_dcc.sp
.include ROOT/lane/ckbuf_dcc.sp
.option num_threads=1
.param duty=0.45 code=0
.param cu={code < 0 ? code+128 : code}
.param b0={floor(cu/1)-2*floor(cu/2)}   b1={floor(cu/2)-2*floor(cu/4)}
.param b2={floor(cu/4)-2*floor(cu/8)}   b3={floor(cu/8)-2*floor(cu/16)}
.param b4={floor(cu/16)-2*floor(cu/32)} b5={floor(cu/32)-2*floor(cu/64)}
.param b6={floor(cu/64)-2*floor(cu/128)}
* the DUT on its own supply, so that its current reads alone
Vdut vdut 0 {vdd}
Vdd vdd 0 {vdd}
* nb: 100 uA into two unit devices (bias_mirror's stand-in)
Ib vdd nb 100u
XMb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* bench clock 2 GHz, vdd-0.55 V to vdd-0.05 V a side, 30 ps edges, 50 ohm a side; mid-level
* crossing high time = pw + 30 ps = duty x 500 ps
Vp sp 0 PULSE({vdd-0.55} {vdd-0.05} 100p 30p 30p {duty*500p-30p} 500p)
Vn sn 0 PULSE({vdd-0.05} {vdd-0.55} 100p 30p 30p {duty*500p-30p} 500p)
Rp sp ck2g_p 50
Rn sn ck2g_n 50
* dcc_code, two's complement on CMOS levels
Vc0 c0 0 {vdd*b0}
Vc1 c1 0 {vdd*b1}
Vc2 c2 0 {vdd*b2}
Vc3 c3 0 {vdd*b3}
Vc4 c4 0 {vdd*b4}
Vc5 c5 0 {vdd*b5}
Vc6 c6 0 {vdd*b6}
X1 ck2g_p ck2g_n ck_p ck_n c0 c1 c2 c3 c4 c5 c6 nb vdut 0 ckbuf_dcc
* load: 50 fF of wire a side and two cml_buf inputs
Cwp ck_p 0 50f
Cwn ck_n 0 50f
Xl1 ck_p ck_n l1p l1n nb vdd 0 cml_buf
Xl2 ck_p ck_n l2p l2n nb vdd 0 cml_buf
Cl1 l1p 0 20f
Cl2 l1n 0 20f
Cl3 l2p 0 20f
Cl4 l2n 0 20f
.control
set num_threads=1
let hm_s1 = 10
let hm_s2 = 10
let hv_s1 = 10
let hv_s2 = 10
foreach dd 0.45 0.55
alterparam duty=$dd
* codes 16 apart at the ends, where the duty bends, so that the largest step between
* sampled codes sees the ends as well as code 0
foreach cc -64 -48 -32 -16 -8 0 8 16 32 48 63
alterparam code=$cc
reset
* the save list goes with reset: given again for each run
save all @m.x1.xs1.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.x1.xs2.xmt.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.5p 4.6n 0 1p
* duty: zero crossings of ck_p - ck_n, the mean of 4 periods after 2 ns
let vd = v(ck_p)-v(ck_n)
meas tran r1 when vd=0 rise=5
meas tran f1 when vd=0 fall=5
meas tran r2 when vd=0 rise=9
meas tran f2 when vd=0 fall=9
let per = (r2-r1)/4
let h1 = f1-r1
if h1 < 0
  let h1 = h1 + per
end
let h2 = f2-r2
if h2 < 0
  let h2 = h2 + per
end
let dty = 100*(h1+h2)/2/per
meas tran vmx max vd from=2.5n to=4.5n
meas tran vmn min vd from=2.5n to=4.5n
meas tran t20 when vd={0.8*vmn+0.2*vmx} rise=6
meas tran t80 when vd={0.2*vmn+0.8*vmx} rise=6
meas tran iavg avg i(Vdut) from=2.5n to=4.5n
let ed = (t80-t20)*1e12
let vpp = vmx-vmn
let ima = -iavg*1e3
let din = 100*$dd
echo "duty_in = $&din"
echo "code = $cc"
echo "duty = $&dty"
echo "edge2080_ps = $&ed"
echo "vdiff_pp = $&vpp"
echo "i_ma = $&ima"
* tail headroom of both stages in this case
let hm_a = @m.x1.xs1.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_b = @m.x1.xs2.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let hm_len = 0
let hm_len = length(hm_a)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for x1.xs1.xmt"
  quit 1
end
let hm_len = 0
let hm_len = length(hm_b)
if hm_len < length(time)
  echo "tail headroom: no vdsat vector for x1.xs2.xmt"
  quit 1
end
let hma = v(x1.xs1.t) - hm_a
let hmb = v(x1.xs2.t) - hm_b
meas tran m1 min hma from=1.5n to=4.6n
meas tran m2 min hmb from=1.5n to=4.6n
meas tran n1 min v(x1.xs1.t) from=1.5n to=4.6n
meas tran n2 min v(x1.xs2.t) from=1.5n to=4.6n
let hm_ok = 0
let hm_ok = length(m1) + length(m2) + length(n1) + length(n2)
if hm_ok < 4
  echo "tail headroom: measure failed"
  quit 1
end
let mm1 = m1*1e3
let mm2 = m2*1e3
echo "margin_s1_mv = $&mm1"
echo "margin_s2_mv = $&mm2"
if m1 < hm_s1
  let hm_s1 = m1
end
if m2 < hm_s2
  let hm_s2 = m2
end
if n1 < hv_s1
  let hv_s1 = n1
end
if n2 < hv_s2
  let hv_s2 = n2
end
unlet m1 m2 n1 n2
end
end
let tail_margin_s1_mv = hm_s1*1e3
let tail_margin_s2_mv = hm_s2*1e3
let tail_vmin_s1_mv = hv_s1*1e3
let tail_vmin_s2_mv = hv_s2*1e3
print tail_margin_s1_mv tail_margin_s2_mv tail_vmin_s1_mv tail_vmin_s2_mv
.endc
.end
