* tb_bias_mirror: bias_mirror from 100 uA with 1 Mohm and 100 Mohm of source impedance
.include header.spice
.include ROOT/lane/bias_mirror.sp
.option num_threads=1
Vdd vdd 0 {vdd}
* bench bias source: 100 uA in parallel with its impedance (1 Mohm, then 100 Mohm)
Iib 0 ibias 100u
Rib ibias 0 1meg
X1 ibias nb_ck nb_div nb_c2c nb_tx nb_prm nb_prp nb_drv vdd 0 bias_mirror
* tails: drains at 0.5 V through 0 V sources that read their current; a 40-unit tail (2 mA) on
* nb_ck, 2-unit tails (100 uA) on the others, each of its line's unit
Vt40 t40 0 0.5
XT40 t40 nb_ck 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 m=40 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vtd td 0 0.5
XTd td nb_div 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vtc tc 0 0.5
XTc tc nb_c2c 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vtt tt 0 0.5
XTt tt nb_tx 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vtm tm 0 0.5
XTm tm nb_prm 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtp tp 0 0.5
XTp tp nb_prp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtr tr 0 0.5
XTr tr nb_drv 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
foreach rs 1meg 100meg
alter rib = $rs
if $rs = 1meg
  set sfx = _1m
else
  set sfx = _100m
end
op
let t40_err_pct = 100*(-i(Vt40)/2e-3 - 1)
let worst = 0
foreach v Vtd Vtc Vtt Vtm Vtp Vtr
  let e = abs(100*(-i($v)/100e-6 - 1))
  if e > worst
    let worst = e
  end
end
echo "nb_ck$sfx = $&v(nb_ck)"
echo "nb_drv$sfx = $&v(nb_drv)"
echo "v_ibias$sfx = $&v(ibias)"
echo "vd_unit$sfx = $&v(x1.d_ck)"
echo "vc$sfx = $&v(x1.vc)"
let it40 = -i(Vt40)*1e3
echo "i_tail40_ma$sfx = $&it40"
echo "tail40_err_pct$sfx = $&t40_err_pct"
echo "tail2_worst_err_pct$sfx = $&worst"
let idd = -i(Vdd)*1e3
echo "i_vdd_ma$sfx = $&idd"
end
.endc
.end
