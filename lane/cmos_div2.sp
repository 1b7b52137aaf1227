.subckt cmos_div2 ck ckb q qb rst vdd vss
* CMOS divide-by-two, toggles on the rising edge of ck: a static C2MOS master-slave flip-flop fed
* from its own slave, every node static, so it toggles from any power-up state. Levels: CMOS;
* ck and ckb (its complement; skew of an inverter delay is tolerated); q qb outputs; rst (tie
* low) high holds m low, so the next rising edge sets q low with no device fighting.
* master: clocked NOR2(sb, rst) -> m, enabled while ck low (pmos gate ck, nmos gate ckb)
* three series pmos: W=2 each so m rises within ~100 ps at ss_cold (500 ps available)
xmp1 mp1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 mp2 sb mp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3 m ck mp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clock device next to m (less charge sharing); the two data nmos in parallel below it
xmn3 m ckb mn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 mn2 sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 mn2 rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mf = not m: drives the slave's sb stage and the master keeper, so 1.5/0.75 um
xfp mf m vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfn mf m vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* master keeper: clocked inverter mf -> m while ck high; minimum width and L=0.3 so it only
* holds m against leakage and never slows the master
xkmp2 km1 mf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkmp3 m ckb km1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkmn3 m ck km2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkmn2 km2 mf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
* slave, s side: clocked inverter m -> s, enabled while ck high (pmos gate ckb, nmos gate ck);
* 3/1.5 um: drives the q buffer, the keeper and about 15 fF in ~50 ps at tt
xsp1 sp1 m vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp2 s ckb sp1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsn2 s ck sn1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsn1 sn1 m vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* slave, sb side: the same clocked inverter from mf -> sb (sb also feeds the master), so s and
* sb switch together on the rising edge and q, qb are symmetric
xtp1 tp1 mf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtp2 sb ckb tp1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtn2 sb ck tn1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtn1 tn1 mf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* slave keeper: weak cross-coupled inverters s <-> sb (0.42 um, L=0.3): hold s/sb while ck
* is low; about a tenth of the clocked stages' drive, so they barely slow the toggle
xksp1 sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xksn1 sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xksp2 s sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xksn2 s sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output buffers: q = not s, qb = not sb, 4/2 um: the next divider plus up to eight ddrmux
* clock pins and 20 fF of wire (about 100 fF) with edges near 100 ps at tt
xqp q s vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqn q s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbp qb sb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqbn qb sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cmos_div2
