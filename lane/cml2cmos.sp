* cml2cmos: CML clock (1 GHz from fbdiv2) to complementary CMOS clocks y, yb.
* a_p/a_n: CML at the data level (high at vdd, 0.4 V below per side) or the lower clock level
* (common mode down to ~1.2 V). y is high while a_p > a_n; yb is its complement.
* Stage 1, symmetric OTA (output common mode independent of the input's): an NMOS pair (tail
*   2 unit devices at nb = 100 uA) into two PMOS diodes; each diode is copied twice over
*   (x2): once straight to an output node, once through an NMOS mirror to the other output, so
*   o1 = 2*(I(a_p side) - I(a_n side)) and o2 the opposite, each swinging rail to rail.
* Stage 2, inverters o1 -> i1, o2 -> i2 with a cross-coupled inverter pair across i1/i2: the
*   pair forces i1/i2 complementary and puts their crossings half-way between the two
*   converters' edges. o1 rises through one mirror and falls through two (o2 the other way
*   round), so each path alone has a duty error; its sign is the same on i1 and i2 and the
*   cross-coupled pair cancels it.
* Stage 3, buffers: y = two inverters after i2 (i2 is high while a_p > a_n), yb after i1,
*   tapered x4 so each output drives ~80 fF (50 fF spine plus the tree's clock pins).
* Current: 100 uA tail + 2 x 100 uA into the NMOS mirrors = 300 uA static, plus the
* inverters' switching; 0.82-0.95 mA in all at 1 GHz into 2 x 80 fF (cml2cmos bench).
* Every device L=0.15 unless noted; junctions ad=as=W*0.29, pd=ps=2*(W+0.29).
.subckt cml2cmos a_p a_n y yb nb vdd vss
* tail: 2 unit devices of the clock and data family (W=10 L=0.5 each, 50 uA at nb) = 100 uA;
* cml2cmos.sp reads the drain >= 314 mV above Vdsat at ss_cold with the data-level input, the
* tightest slow corner, and >= 198 mV with the input at the 1.0-1.4 V clock level (ss_cold)
xt tail nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* input pair, W=4: 0.4 V per side (0.4 V differential at the crossing region) steers the
* 100 uA fully; drains sit at vdd - Vsg(pmos diode) ~ 1.1 V, enough for an input common
* mode of 1.6 V to keep the pair near saturation
xinp dl a_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn dr a_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos diodes, W=2: up to 100 uA each at a small Vsg, low capacitance for the 1 GHz pole
xdl dl dl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdr dr dr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copies x2 (W=4): left diode -> o1 and -> nmos diode nl; right diode -> o2 and -> nr
xpl1 o1 dl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl2 nl dl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr1 o2 dr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr2 nr dr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nmos mirrors 1:1 (W=2, half the pmos width for equal drive): nr pulls o1 down, nl pulls o2
xnl nl nl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr nr nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno1 o1 nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno2 o2 nl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage 2 inverters, small (1/0.5 um) so o1/o2 stay lightly loaded
xi1p i1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n i1 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p i2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n i2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cross-coupled pair across i1/i2, the same size as the stage 2 inverters: strong enough to
* pull the two crossings together, weak enough that each input still flips it
xc1p i2 i1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1n i2 i1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2p i1 i2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2n i1 i2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* buffers x4 taper: i2 -> b2 (3/1.5) -> y (14/6); i1 -> b1 -> yb. Pmos wider than 2:1: the
* rise was the slow edge at ss_cold with 12/6 (79 ps), and 16/6 moved the duty by +1.6 %;
* 14/6 gives 38-70 ps 20-80 % edges into 80 fF over the four corners
xb2p b2 i2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb2n b2 i2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xyp y b2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xyn y b2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb1p b1 i1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb1n b1 i1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xybp yb b1 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xybn yb b1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends cml2cmos
