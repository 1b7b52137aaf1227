.subckt tree16to2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck1g ck1gb ev od
+ clk250 clk125 vdd vss
* CMOS 16:2 serialiser tree and its divider chain (a level: leaves and wire loads). Levels:
* CMOS. ck1g ck1gb in (1 GHz); d0..d15 launched by the logic on clk250's rising edge and
* captured by the first stage on the next one; ev od out, changing together on every ck1g edge
* (2 Gb/s each; the stream ev, od, ev, od, ... is d0 ... d15, d0 first); clk250 clk125 the
* logic's clocks.
* divider chain ck1g -> c500 -> clk250 -> clk125 (cmos_div2, toggle on the rising edge; rst
* tied low: the dividers start from any power-up state)
xdiv1 ck1g ck1gb c500 c500b vss vdd vss cmos_div2
xdiv2 c500 c500b clk250 clk250b vss vdd vss cmos_div2
xdiv3 clk250 clk250b clk125 clk125b vss vdd vss cmos_div2
* 16:8 on clk250
xf1 d0 d8 clk250 clk250b f1 vdd vss cmos_ddrmux
xf2 d1 d9 clk250 clk250b f2 vdd vss cmos_ddrmux
xf3 d2 d10 clk250 clk250b f3 vdd vss cmos_ddrmux
xf4 d3 d11 clk250 clk250b f4 vdd vss cmos_ddrmux
xf5 d4 d12 clk250 clk250b f5 vdd vss cmos_ddrmux
xf6 d5 d13 clk250 clk250b f6 vdd vss cmos_ddrmux
xf7 d6 d14 clk250 clk250b f7 vdd vss cmos_ddrmux
xf8 d7 d15 clk250 clk250b f8 vdd vss cmos_ddrmux
* each stage a cmos_ddrmux (y = a while ck high, b while ck low): 16:8 above, f(k) = (d(k-1),
* d(k+7)); 8:4 on c500: p = (f1, f5), q = (f2, f6), r = (f3, f7), s = (f4, f8)
xp f1 f5 c500 c500b p vdd vss cmos_ddrmux
xq f2 f6 c500 c500b q vdd vss cmos_ddrmux
xr f3 f7 c500 c500b r vdd vss cmos_ddrmux
xs f4 f8 c500 c500b s vdd vss cmos_ddrmux
* 4:2 on ck1g: ev = (p, r), od = (q, s). In the 500 ps slots of ck1g (high in even slots) ev
* carries d0 d2 ... d14 and od d1 d3 ... d15: ev the first bit and od the second of each pair
xev p r ck1g ck1gb ev vdd vss cmos_ddrmux
xod q s ck1g ck1gb od vdd vss cmos_ddrmux
* wire loads (docs/design.md): 20 fF on each divided clock net (they run across the tree and
* clk250/clk125 leave it), 5 fF on each data net between stages; ck1g/ck1gb, d and ev/od get
* theirs in the level above
cw_c500 c500 vss 20f
cw_c500b c500b vss 20f
cw_clk250 clk250 vss 20f
cw_clk250b clk250b vss 20f
cw_clk125 clk125 vss 20f
cw_clk125b clk125b vss 20f
cw_f1 f1 vss 5f
cw_f2 f2 vss 5f
cw_f3 f3 vss 5f
cw_f4 f4 vss 5f
cw_f5 f5 vss 5f
cw_f6 f6 vss 5f
cw_f7 f7 vss 5f
cw_f8 f8 vss 5f
cw_p p vss 5f
cw_q q vss 5f
cw_r r vss 5f
cw_s s vss 5f
.ends tree16to2
