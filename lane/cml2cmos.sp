.subckt cml2cmos a_p a_n y yb nb vdd vss
* CML clock (1 GHz from fbdiv2) to complementary CMOS clocks: y is high while a_p > a_n, yb is
* its complement. a_p/a_n: CML at the data level (high at vdd, 0.4 V below a side) or the lower
* clock level (common mode down to ~1.2 V). Stage 1, a symmetric OTA, swings o1/o2 rail to rail
* with an output common mode independent of the input's; stage 2, inverters tied by a
* cross-coupled pair, cancels each path's duty error; stage 3 buffers drive ~80 fF each.
* Current: 300 uA static plus the inverters' switching. Every device L=0.15 unless noted;
* junctions ad=as=W*0.29, pd=ps=2*(W+0.29).
* tail: 2 unit devices of the clock and data family (W=10 L=0.5 each, 50 uA at nb) = 100 uA,
* wide for a low Vdsat: cml2cmos.sp reads the drain >= 198 mV above Vdsat with the input at the
* clock level at ss_cold, the tightest
xt tail nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* input pair, W=4: 0.4 V per side (0.4 V differential at the crossing region) steers the
* 100 uA fully; drains sit at vdd - Vsg(pmos diode) ~ 1.1 V, enough for an input common
* mode of 1.6 V to keep the pair near saturation
xinp dl a_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn dr a_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos diodes, W=2: up to 100 uA each at a small Vsg, low capacitance for the 1 GHz pole
xdl dl dl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdr dr dr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copies x2 (W=4), each diode copied twice: once straight to an output, once through an nmos
* mirror to the other (left diode -> o1 and -> nl; right diode -> o2 and -> nr), so
* o1 = 2 (I(a_p side) - I(a_n side)) and o2 the opposite, each swinging rail to rail
xpl1 o1 dl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl2 nl dl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr1 o2 dr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr2 nr dr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nmos mirrors 1:1 (W=2, half the pmos width for equal drive): nr pulls o1 down, nl pulls o2
xnl nl nl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr nr nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno1 o1 nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno2 o2 nl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage 2 inverters o1 -> i1, o2 -> i2, small (1/0.5 um) so o1/o2 stay lightly loaded
xi1p i1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n i1 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p i2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n i2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cross-coupled pair across i1/i2: o1 rises through one mirror and falls through two (o2 the
* other way round), so each path alone has a duty error, of the same sign on i1 and i2; the pair
* forces i1/i2 complementary and puts their crossings half-way, which cancels it. The same size
* as the stage 2 inverters: strong enough to pull the two crossings together, weak enough that
* each input still flips it
xc1p i2 i1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1n i2 i1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2p i1 i2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2n i1 i2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* buffers, x4 taper: i2 -> b2 (3/1.5) -> y (14/6), i2 being high while a_p > a_n; i1 -> b1 -> yb;
* each drives ~80 fF (50 fF spine plus the tree's clock pins). Pmos wider than 2:1 for the rise
* at ss_cold, no wider for the duty: 38-70 ps 20-80 % edges over the four corners
xb2p b2 i2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb2n b2 i2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xyp y b2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xyn y b2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb1p b1 i1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb1n b1 i1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xybp yb b1 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xybn yb b1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends cml2cmos
