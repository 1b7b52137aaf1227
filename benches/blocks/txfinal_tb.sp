* txfinal bench: bench clock 2 GHz (1.25-1.75 V per side) into ck_p/ck_n; ev, od ideal CML
* (data level) at 2 Gb/s each, changing together mid-way between capture edges (the capture
* is the ck fall at k*500p+250p; ev/od change at k*500p, plus 18 ps for cml_buf's delay, plus
* tsh; the pattern starts 500 ps late so that tsh may be negative). main and post into a predriver input (30 fF) plus 20 fF wire per side.
* Checks main = ev0,od0,ev1,od1,... and post = main one UI later, sampled at each UI centre.
* Prints: current, errors, eye-centre minimum (differential), post-to-main delay skew,
* and the setup and hold margins: how far the ev/od transitions may move later (setup) or
* earlier (hold) from their nominal place before any bit is wrong (10 ps steps near the
* edge; the nominal place is 250 ps from each capture edge).
.include header.spice
.include ROOT/lane/cml_buf.sp
.include ROOT/lane/fbmcml_latch.sp
.include ROOT/lane/fbmcml_mux2.sp
.include ROOT/lane/txmux.sp
.include ROOT/lane/txfinal.sp
.option num_threads=1
.param tsh=0
vdd vdd 0 {vdd}
vss vss 0 0
vdd2 vdd2 0 {vdd}
ib vdd nb 100u
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vckp ck_p 0 dc 1.75 pulse(1.25 1.75 -12.5p 25p 25p 225p 500p)
vckn ck_n 0 dc 1.25 pulse(1.75 1.25 -12.5p 25p 25p 225p 500p)
* ev bits 1 0 0 1 1 1 0 1 0 0 0 1 1 0 1 0 1
vbe be 0 pwl(0 1 485p 1 515p 0 1485p 0 1515p 1 2985p 1 3015p 0 3485p 0 3515p 1 3985p 1 4015p 0 5485p 0 5515p 1 6485p 1 6515p 0 6985p 0 7015p 1 7485p 1 7515p 0 7985p 0 8015p 1) td={518p+tsh}
* od bits 0 0 1 1 0 1 0 0 1 1 1 0 1 1 0 0 1
vbo bo 0 pwl(0 0 985p 0 1015p 1 1985p 1 2015p 0 2485p 0 2515p 1 2985p 1 3015p 0 3985p 0 4015p 1 5485p 1 5515p 0 5985p 0 6015p 1 6985p 1 7015p 0 7985p 0 8015p 1) td={518p+tsh}
bep ev_p 0 v={vdd}-0.4+0.4*v(be)
ben ev_n 0 v={vdd}-0.4*v(be)
bop od_p 0 v={vdd}-0.4+0.4*v(bo)
bon od_n 0 v={vdd}-0.4*v(bo)
xdut ev_p ev_n od_p od_n ck_p ck_n main_p main_n post_p post_n ckm_p ckm_n nb vdd2 vss txfinal
cmp main_p 0 50f
cmn main_n 0 50f
cpp post_p 0 50f
cpn post_n 0 50f
.control
set num_threads=1
op
let itx = -i(vdd2)
print itx
destroy all
* nominal run: levels, eye, post-to-main skew
tran 1p 9.5n
compose sexp values 1 0 0 0 0 1 1 1 1 0 1 1 0 0 1 0 0 1 0 1 0 1 1 0 1 1 0 1 1 0 0 0 1 1
let nwin = length(sexp)
let md = v(main_p)-v(main_n)
let pd = v(post_p)-v(post_n)
meas tran mhi max v(main_p) from=2n to=9n
meas tran mlo min v(main_p) from=2n to=9n
meas tran phi max v(post_p) from=2n to=9n
meas tran plo min v(post_p) from=2n to=9n
meas tran ckmhi max v(ckm_p) from=2n to=9n
meas tran ckmlo min v(ckm_p) from=2n to=9n
* post(t) = main(t - UI): crossing times of post against main's one UI earlier
let k = 0
let skew_max = 0
let skew_min = 0
while k < 8
  let tt0 = 2.5n + k*500p
  meas tran tmx when md=0 cross=1 td=$&tt0
  let tt1 = tmx + 125p
  meas tran tpx when pd=0 cross=1 td=$&tt1
  let sk = tpx - tmx - 250p
  if sk > skew_max
    let skew_max = sk
  end
  if sk < skew_min
    let skew_min = sk
  end
  let k = k + 1
end
print skew_min skew_max
destroy all
* margins: move the ev/od transitions later (setup) and earlier (hold)
set setup_margin = 0
set hold_margin = 0
set ok = 1
foreach ts 0 100p 160p 200p 220p 240p 250p 260p 270p 280p 290p 300p 320p
  if $ok = 1
    alterparam tsh = $ts
    reset
    tran 1p 9.5n
    let md = v(main_p)-v(main_n)
    let pd = v(post_p)-v(post_n)
    linearize md pd
    compose sexp values 1 0 0 0 0 1 1 1 1 0 1 1 0 0 1 0 0 1 0 1 0 1 1 0 1 1 0 1 1 0 0 0 1 1
    let nwin = length(sexp)
    let errs = 0
    let emin = 10
    let m = 6
    while m < nwin + 3
      let sm = md[floor((m*250p + 190p)/1p)]
      let sp = pd[floor((m*250p + 440p)/1p)]
      let bexp = sexp[m-4]*2-1
      if sm*bexp < 0.05
        let errs = errs + 1
      end
      if sp*bexp < 0.05
        let errs = errs + 1
      end
      if abs(sm) < emin
        let emin = abs(sm)
      end
      if abs(sp) < emin
        let emin = abs(sp)
      end
      let m = m + 1
    end
    echo tsh $ts errors $&errs eye_min $&emin
    if $ts = 0
      echo errors_nominal = $&errs
      echo eye_min_nominal = $&emin
    end
    if errs > 0
      set ok = 0
    else
      set setup_margin = $ts
    end
    destroy all
  end
end
set ok = 1
foreach ts -100p -160p -200p -220p -240p -250p -260p -270p -280p -290p -300p -320p
  if $ok = 1
    alterparam tsh = $ts
    reset
    tran 1p 9.5n
    let md = v(main_p)-v(main_n)
    let pd = v(post_p)-v(post_n)
    linearize md pd
    compose sexp values 1 0 0 0 0 1 1 1 1 0 1 1 0 0 1 0 0 1 0 1 0 1 1 0 1 1 0 1 1 0 0 0 1 1
    let nwin = length(sexp)
    let errs = 0
    let emin = 10
    let m = 6
    while m < nwin + 3
      let sm = md[floor((m*250p + 190p)/1p)]
      let sp = pd[floor((m*250p + 440p)/1p)]
      let bexp = sexp[m-4]*2-1
      if sm*bexp < 0.05
        let errs = errs + 1
      end
      if sp*bexp < 0.05
        let errs = errs + 1
      end
      if abs(sm) < emin
        let emin = abs(sm)
      end
      if abs(sp) < emin
        let emin = abs(sp)
      end
      let m = m + 1
    end
    echo tsh $ts errors $&errs eye_min $&emin
    if $ts = 0
      echo errors_nominal = $&errs
      echo eye_min_nominal = $&emin
    end
    if errs > 0
      set ok = 0
    else
      set hold_margin = $ts
    end
    destroy all
  end
end
echo setup_margin = $setup_margin
echo hold_margin = $hold_margin
.endc
.end
