.subckt strongarm inp inn clk swap q qb vdd vss
* Clocked StrongARM latch comparator with a swap port, then an SR latch (NOR). On each rising
* clk, q = 1 when inp > inn (swap = 0) or when inn > inp (swap = 1); q qb hold it until the next
* rising clk (ctrl inverts a swapped decision itself). Levels: inp inn analog, 1.2-1.5 V; clk
* (cmp_clk, up to 12.5 MHz), swap (static during a comparison), q qb: CMOS. No current while clk
* is low (precharge) or at rest after a decision.
* --- swap: local inverter and two pairs of transmission gates (static control) ---
* inverter for swapb; minimum size, drives four switch gates
XIswp swapb swap vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIswn swapb swap vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* straight path (on when swap = 0): inp -> gp, inn -> gn. Gates in front of the one core, so the
* straight and swapped decisions see the same devices and their mean cancels the core's offset;
* the PMOS half conducts at this common mode, the NMOS half helps near the bottom. PMOS W=4
* (~1 kohm at Vsg 1.3 V), NMOS W=2: low resistance, because the pair's common-mode kick at each
* clk rise (t falls by ~1 V under ~0.3 pF of Cgs) relaxes through these switches while the core
* decides, and a difference between their resistances is an offset that swapping does not cancel
XSp1 gp swap inp vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSn1 gp swapb inp vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSp2 gn swap inn vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSn2 gn swapb inn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* swapped path (on when swap = 1): inn -> gp, inp -> gn; the same sizes
XSp3 gp swapb inn vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSn3 gp swap inn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSp4 gn swapb inp vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSn4 gn swap inp vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate reservoirs: NMOS capacitors (W=8 L=8, ~0.55 pF in inversion at 1.2-1.5 V) on gp and gn
* hold the pair's gates while the kick's charge is shared, so the kick at the gates is about
* 0.3/(0.3+0.55) of its bare size and relaxes slower than the decision: the switches' mismatch
* reaches the input far less
XCgp vss gp vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCgn vss gn vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- StrongARM core ---
* clocked tail: W=8 L=0.15, a switch (Vgs = vdd) that leaves the pair's sources near vss
XMt  t clk vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair: NMOS, since the inputs sit high (a PMOS pair with its source at vdd would see only
* 0.3-0.5 V of Vsg against |Vtp| near 1 V). W=20 L=2 for offset (0.75 mV sigma from the pair
* alone) and a moderate Vov, so its gm/I is high and the latch devices' offsets are divided by a
* gain of several; one device each (no m=), so the kit's mismatch scales with the whole area.
* strongarm_offset (50 samples) reads ~0.1 mV sigma after ctrl's straight-and-swapped mean
XM1  xp gp t vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2  xn gn t vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* NMOS cross pair: W=8 L=0.5 (4 um2), large for matching: its offset reaches the input divided
* by the pair's gain of a few; decisions stay under 1 ns against a comparison time of tens of ns
XM3  a b xp vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4  b a xn vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS cross pair: W=8 L=0.5, as the NMOS pair; it acts last, when the outputs are already apart
XM5  a b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6  b a vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* precharge of the outputs and of the pair's drains to vdd while clk is low (no memory of the
* last decision); W=1 charges ~30 fF in well under a ns
XM7  a clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8  b clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9  xp clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 xn clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- output: two equal inverters, then a NOR SR latch ---
* The inverters give a and b the same load whatever the latch holds (a load that follows the
* stored state keeps the core at its last decision for small inputs). Minimum size.
XIap an a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIan an a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIbp bn b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIbn bn b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR SR latch: a falls when gp > gn, so an = 1 sets q = 1 (qb = NOR(an, q) = 0,
* q = NOR(bn, qb) = 1); an = bn = 0 during precharge holds. Series PMOS W=2, NMOS W=0.5: they
* drive the other NOR and ~20 fF of wire and synchroniser input
XLp1 l1 bn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLp2 q qb l1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLn1 q bn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLn2 q qb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLp3 l2 an vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLp4 qb q l2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLn3 qb an vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLn4 qb q vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends strongarm
