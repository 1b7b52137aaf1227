* cmos_div2 chain bench: an ideal 1 GHz CMOS clock halved to 500, 250 and 125 MHz
.include header.spice
.include ROOT/lane/cmos_div2.sp
.option num_threads=1
vdd vdd 0 {vdd}
vss vss 0 0
* 1 GHz, 30 ps edges
vck ck 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
vckb ckb 0 pulse({vdd} 0 0.5n 30p 30p 470p 1n)
* rst high from 40 to 44 ns on the first divider (q_rst reads q there: low expected)
vrst rst 0 pwl(0 0 40n 0 40.03n {vdd} 44n {vdd} 44.03n 0)
* no initial condition: the chain starts from the operating point
x1 ck ckb c500 c500b rst vdd vss cmos_div2
x2 c500 c500b c250 c250b vss vdd vss cmos_div2
x3 c250 c250b c125 c125b vss vdd vss cmos_div2
* 60 fF on each output: a few mux clock pins
c1 c500 0 60f
c2 c500b 0 60f
c3 c250 0 60f
c4 c250b 0 60f
c5 c125 0 60f
c6 c125b 0 60f
.tran 2p 50n
.control
set num_threads=1
run
let vh = vdd/2
meas tran t500a when v(c500)=vh rise=4
meas tran t500b when v(c500)=vh rise=5
meas tran t250a when v(c250)=vh rise=2
meas tran t250b when v(c250)=vh rise=3
meas tran t125a when v(c125)=vh rise=1
meas tran t125b when v(c125)=vh rise=2
let p500 = (t500b-t500a)*1e12
let p250 = (t250b-t250a)*1e12
let p125 = (t125b-t125a)*1e12
meas tran tck when v(ck)=vh rise=6
meas tran tq when v(c500)=vh cross=1 from=5.5n
let tcq_ps = (tq-tck)*1e12
meas tran tqb when v(c500b)=vh cross=1 from=5.5n
let skew_q_qb_ps = (tqb-tq)*1e12
meas tran q_rst find v(c500) at=43.5n
meas tran q_after find v(c500) at=49.9n
meas tran idd avg i(vdd) from=10n to=38n
let idd_ua = -idd*1e6
print p500 p250 p125 tcq_ps skew_q_qb_ps q_rst idd_ua
.endc
.end
