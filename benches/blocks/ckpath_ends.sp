* ckpath_ends: does the lane's clock keep running at idac_dcc's end codes?
.include header.spice
.include ROOT/lane/bias_mirror.sp
.include ROOT/lane/cml_buf.sp
.include ROOT/lane/idac_dcc.sp
.include ROOT/lane/ckbuf_dcc.sp
.include ROOT/lane/ck_swap.sp
.include ROOT/lane/fbmcml_latch.sp
.include ROOT/lane/fbmcml_mux2.sp
.include ROOT/lane/fbdiv2.sp
.include ROOT/lane/cml2cmos.sp
.include ROOT/lane/cmos_div2.sp
.include ROOT/lane/cmos_ddrmux.sp
.include ROOT/lane/tree16to2.sp
.include ROOT/lane/cmos2cml.sp
.include ROOT/lane/cml_dly.sp
.include ROOT/lane/ckm_buf.sp
.include ROOT/lane/txmux.sp
.include ROOT/lane/txfinal.sp
.include ROOT/lane/dcc_rc.sp
.option num_threads=1
.param dpc=45 code=-64
.param cu={code < 0 ? code+128 : code}
.param b0={floor(cu/1)-2*floor(cu/2)}   b1={floor(cu/2)-2*floor(cu/4)}
.param b2={floor(cu/4)-2*floor(cu/8)}   b3={floor(cu/8)-2*floor(cu/16)}
.param b4={floor(cu/16)-2*floor(cu/32)} b5={floor(cu/32)-2*floor(cu/64)}
.param b6={floor(cu/64)-2*floor(cu/128)}
Vdd vdd 0 {vdd}
* bias: 100 uA through 1 Mohm, as the lane bench
Ibias 0 ibias 100u
Rbias ibias 0 1meg
Xbias ibias nb_ck nb_div nb_c2c nb_tx nb_prm nb_prp nb_drv vdd 0 bias_mirror
* bench clock: mid-level high time = pw + 30 ps = duty x 500 ps; 50 ohm a side
Vckp ckp_s 0 PULSE({vdd-0.55} {vdd-0.05} 0 30p 30p {dpc*5p-30p} 500p)
Vckn ckn_s 0 PULSE({vdd-0.05} {vdd-0.55} 0 30p 30p {dpc*5p-30p} 500p)
Rckp ckp_s ck2g_p 50
Rckn ckn_s ck2g_n 50
* dcc_code, two's complement on CMOS levels as ctrl drives it
Vc0 c0 0 {vdd*b0}
Vc1 c1 0 {vdd*b1}
Vc2 c2 0 {vdd*b2}
Vc3 c3 0 {vdd*b3}
Vc4 c4 0 {vdd*b4}
Vc5 c5 0 {vdd*b5}
Vc6 c6 0 {vdd*b6}
* the word, held: even bits 1, odd bits 0
Vd1 dh 0 {vdd}
Vd0 dl 0 0
Xckb ck2g_p ck2g_n ck_p ck_n c0 c1 c2 c3 c4 c5 c6 nb_ck vdd 0 ckbuf_dcc
* ck_swap's select tied high, as in the lane
Xsw ck_p ck_n vdd ckd_p ckd_n nb_div vdd 0 ck_swap
Xdiv ckd_p ckd_n c1g_p c1g_n nb_div vdd 0 fbdiv2
Xc2c c1g_p c1g_n ck1g ck1gb nb_c2c vdd 0 cml2cmos
Xtree dh dl dh dl dh dl dh dl dh dl dh dl dh dl dh dl ck1g ck1gb ev od clk250 clk125 vdd 0
+ tree16to2
* pre_on low: pre resets to 0 and PRESET loads it after DCC
Vpre_on pre_on 0 0
Xtx ev od ck_p ck_n pre_p pre_n main_p main_n post_p post_n ckm_p ckm_n pre_on nb_tx vdd 0 txfinal
Xdrc ckm_p ckm_n fdc_p fdc_n vdd 0 dcc_rc
* caimux_lane's wire loads on these nets (pre/main/post: 20 fF each, their outstage left out)
CW_ck_p ck_p 0 50f
CW_ck_n ck_n 0 50f
CW_ckd_p ckd_p 0 20f
CW_ckd_n ckd_n 0 20f
CW_c1g_p c1g_p 0 20f
CW_c1g_n c1g_n 0 20f
CW_ck1g ck1g 0 20f
CW_ck1gb ck1gb 0 20f
CW_ev ev 0 20f
CW_od od 0 20f
CW_ckm_p ckm_p 0 5f
CW_ckm_n ckm_n 0 5f
CW_pre_p pre_p 0 20f
CW_pre_n pre_n 0 20f
CW_main_p main_p 0 20f
CW_main_n main_n 0 20f
CW_post_p post_p 0 20f
CW_post_n post_n 0 20f
* fbdiv2's start: q (c1g) apart and m = not q, a state its ring holds; nets of this level,
* since a condition on a subcircuit's port is dropped (run.log must show no such warning).
* The CMOS dividers start from the operating point.
.ic v(c1g_p)={vdd} v(c1g_n)={vdd-0.4} v(xdiv.m_p)={vdd-0.4} v(xdiv.m_n)={vdd}
.control
set num_threads=1
set allrun = 1
* expected crossings in the 16 ns window: ckm and ck 2 a 500 ps period, ck1g 2 a ns, clk250
* 2 a 4 ns, clk125 2 a 8 ns
let exp_ckm = 64
let exp_ck = 64
let exp_ck1g = 32
let exp_clk250 = 8
let exp_clk125 = 4
* cases: dcc_code -64 and +63, each from a 45 % and a 55 % bench clock; tag dDD_cCODE
foreach dd 45 55
foreach cc -64 63
if $cc lt 0
  set sg = m
else
  set sg = p
end
let ca = abs($cc)
set tag = d{$dd}_c$sg{$&ca}
alterparam dpc=$dd
alterparam code=$cc
reset
set okc = 0
tran 1p 20.05n 0 5p
if length(time) gt 100
  * uniform 1 ps grid; the window is 4 ns to 20 ns (16001 points), crossings by sign change
  linearize v(vdd) v(ckm_p) v(ckm_n) v(ck_p) v(ck_n) v(ck1g) v(clk250) v(clk125)
  let n = length(time)
  if n gt 20000
    let vd = v(vdd)
    let half = vd[0]/2
    let nw = 16000
    let vd = v(ckm_p) - v(ckm_n)
    let a = vd[4000,20000] gt 0
    let e_ckm = nw*mean(abs(a[1,nw] - a[0,nw-1]))
    let dty_ckm = 100*mean(a[0,nw-1])
    let vd = v(ck_p) - v(ck_n)
    let a = vd[4000,20000] gt 0
    let e_ck = nw*mean(abs(a[1,nw] - a[0,nw-1]))
    let dty_ck = 100*mean(a[0,nw-1])
    let vd = v(ck1g)
    let a = vd[4000,20000] gt half
    let e_ck1g = nw*mean(abs(a[1,nw] - a[0,nw-1]))
    let vd = v(clk250)
    let a = vd[4000,20000] gt half
    let e_clk250 = nw*mean(abs(a[1,nw] - a[0,nw-1]))
    let vd = v(clk125)
    let a = vd[4000,20000] gt half
    let e_clk125 = nw*mean(abs(a[1,nw] - a[0,nw-1]))
    * counts are whole numbers; round off the mean's last bit before comparing
    let ok = (floor(e_ckm+0.5) eq exp_ckm) and (floor(e_ck+0.5) eq exp_ck)
    let ok = ok and (floor(e_ck1g+0.5) eq exp_ck1g) and (floor(e_clk250+0.5) eq exp_clk250)
    let ok = ok and (floor(e_clk125+0.5) eq exp_clk125)
    echo "edges_ckm_$tag = $&e_ckm"
    echo "edges_ck_$tag = $&e_ck"
    echo "edges_ck1g_$tag = $&e_ck1g"
    echo "edges_clk250_$tag = $&e_clk250"
    echo "edges_clk125_$tag = $&e_clk125"
    echo "duty_ckm_$tag = $&dty_ckm"
    echo "duty_ck_$tag = $&dty_ck"
    if ok
      set okc = 1
    end
  else
    echo "ERROR: case $tag: the run is too short for the window ($&n points)"
  end
else
  echo "ERROR: case $tag: the transient did not run"
end
echo "runs_$tag = $okc"
if $okc eq 0
  set allrun = 0
end
end
end
echo "all_run = $allrun"
.endc
.end
