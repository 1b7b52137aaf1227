* term_rep bench: the replica / 8 against the pad at every tcode, and the sinks' mismatch
.include header.spice
.include ROOT/lane/term_rep.sp
.include ROOT/lane/term_seg.sp
.option num_threads=1
Vdd vdd 0 {vdd}
* the replica's legs on their own supply: R_rep = (vdd - v(vrep)) / I(Vrs)
Vrs vrs 0 {vdd}
* en = vdd, swap = 0 for the code sweep
Ven en 0 {vdd}
* nb: 100 uA into two of nb_drv's unit devices (bias_mirror's stand-in)
Ib vdd nb 100u
XMb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* REXT = 8 x 50 ohm, ideal (the bench's reference), from rext to vdd through an ammeter
Vre vdd vre 0
Rext vre rext 400
* tcode = floor(vc): one DC sweep of vc (code + 0.25) steps through the 32 codes, the
* B-sources putting its bits on t0..t4 at vdd or 0
Vc vc 0 16.25
Bt0 t0 0 V = v(vdd)*(floor(v(vc)) - 2*floor(v(vc)/2))
Bt1 t1 0 V = v(vdd)*(floor(v(vc)/2) - 2*floor(v(vc)/4))
Bt2 t2 0 V = v(vdd)*(floor(v(vc)/4) - 2*floor(v(vc)/8))
Bt3 t3 0 V = v(vdd)*(floor(v(vc)/8) - 2*floor(v(vc)/16))
Bt4 t4 0 V = v(vdd)*(floor(v(vc)/16) - 2*floor(v(vc)/32))
Vsw swap 0 0
X1 rext t0 t1 t2 t3 t4 en swap vrep nb vrs 0 term_rep
* the pad held at the replica's voltage (the same drop): R_pad = (vdd - v(pad)) / I(pad)
Ep pad0 0 vrep 0 1
Vpad pad0 pad 0
X2 pad t0 t1 t2 t3 t4 vdd 0 term_seg
.control
set num_threads=1
dc Vc 0.25 31.25 1
if length(v(vrep)) < 32
  echo "term_rep_tb: the code sweep stopped early"
  quit 1
end
let irep = -i(Vrs)
let rrep = (v(vdd) - v(vrep))/irep
let rpad = (v(vdd) - v(pad))/(-i(Vpad))
* after calibration the pad sits at 50 ohm / (1 + err)
let err = (rrep/8 - rpad)/rpad*100
let drop = (v(vdd) - v(vrep))*1e3
let emin = vecmin(err)
let emax = vecmax(err)
let rp0 = rpad[0]
let rp31 = rpad[31]
let dr0 = drop[0]
let dr31 = drop[31]
let isk = irep[16]*1e3
* the first code at which the replica reads below REXT (ctrl's trip, straight comparator)
let trip = -1
let rtrip = 0
let k = 0
while k < 32
  let a = rrep[k]/8
  let b = rpad[k]
  let c = err[k]
  echo "* code $&k r_rep/8 $&a r_pad $&b err_pct $&c"
  if trip < 0
    if rrep[k] < 400
      let trip = k
      let rtrip = rpad[k]
    end
  end
  let k = k + 1
end
echo "r_pad_c0 = $&rp0"
echo "r_pad_c31 = $&rp31"
echo "drop_c0_mv = $&dr0"
echo "drop_c31_mv = $&dr31"
echo "err_min_pct = $&emin"
echo "err_max_pct = $&emax"
echo "i_sink_ma = $&isk"
echo "trip_code = $&trip"
echo "r_pad_trip = $&rtrip"
* ---- sinks' mismatch: 50 samples at code 16, seeds 1..50 ----
* each sample redraws the kit's mismatch (setseed, then reset re-reads the netlist) and reads
* the ratio of the replica's current to REXT's with swap = 0 (r0) and swap = 1 (r1); TERM's
* mean of the straight and swapped codes leaves about (r0 + r1)/2. The sums are kept in shell
* variables, since every operating point opens a new plot.
alterparam MC_MM_SWITCH=1
set sum = 0
set sum2 = 0
set rsum = 0
set rsum2 = 0
set smin = 100
set smax = -100
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50
  setseed $seed
  reset
  alter Vsw dc = 0
  op
  let r = (-i(Vrs)/i(Vre) - 1)*100
  set sr0 = "$&r"
  let vsw = v(vdd)
  alter Vsw dc = $&vsw
  op
  let r1 = (-i(Vrs)/i(Vre) - 1)*100
  let r0 = $sr0
  let res = (r0 + r1)/2
  let a1 = $sum + r0
  let a2 = $sum2 + r0*r0
  let a3 = $rsum + res
  let a4 = $rsum2 + res*res
  set sum = "$&a1"
  set sum2 = "$&a2"
  set rsum = "$&a3"
  set rsum2 = "$&a4"
  if r0 < $smin
    set smin = "$&r0"
  end
  if r0 > $smax
    set smax = "$&r0"
  end
  echo "* sample $seed sink ratio - 1: straight $&r0 % swapped $&r1 % mean $&res %"
end
let m = $sum/50
let sd = sqrt(($sum2 - 50*m*m)/49)
let sd3 = 3*sd
let spread = $smax - $smin
let rm = $rsum/50
let rsd = sqrt(($rsum2 - 50*rm*rm)/49)
let rsd3 = 3*rsd
echo "sink_mean_pct = $&m"
echo "sink_sigma_pct = $&sd"
echo "sink_3sigma_pct = $&sd3"
echo "sink_spread_pct = $&spread"
echo "sink_swapmean_mean_pct = $&rm"
echo "sink_swapmean_sigma_pct = $&rsd"
echo "sink_swapmean_3sigma_pct = $&rsd3"
.endc
.end
