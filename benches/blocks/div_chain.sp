cml_div2 bench: clk_buf 5 GHz -> cml_div2 (5 to 2.5 GHz) -> cml_div2 (2.5 to 1.25 GHz)
* The first divider is clocked by the real clk_buf (ckb), which also carries four latch clock
* pairs (two L2 latches and the spare's L2) at 1 mA; cka carries six. Divider loads are demux
* latch clock pairs (npn13G2, 0.16 mA tails): div1 q: five (first-level demux e) plus div2;
* div1 qb: five (demux o); div2 qb: twenty (four second-level demuxes); div2 q: one pair.
* No reset: each divider starts from its operating point.
Vcc vcc 0 dc {vcc}
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Iib0 vdd ib0 dc 100u
Iib1 vdd ib1 dc 100u
Iib2 vdd ib2 dc 100u
Vsp sp 0 PULSE(-0.25 0.25 50p 30p 30p 70p 200p)
Vsn sn 0 PULSE(0.25 -0.25 50p 30p 30p 70p 200p)
Rsp sp spp 50
Rsn sn snn 50
Cap spp ck_p 10p
Can snn ck_n 10p
X0 ck_p ck_n cka_p cka_n ckb_p ckb_n ib0 vcc vss clk_buf
Vcl vcl 0 dc {vcc-0.95}
Vcd vcd 0 dc {vcc-0.95}
.subckt ldpair inp inn col vss
XQ1 col inp e vss npn13G2 Nx=1
XQ2 col inn e vss npn13G2 Nx=1
I1 e vss dc 1m
.ends
.subckt ldpairs inp inn col vss
XQ1 col inp e vss npn13G2 Nx=1
XQ2 col inn e vss npn13G2 Nx=1
I1 e vss dc 0.16m
.ends
XLA1 cka_p cka_n vcl vss ldpair
XLA2 cka_p cka_n vcl vss ldpair
XLA3 cka_p cka_n vcl vss ldpair
XLA4 cka_p cka_n vcl vss ldpair
XLA5 cka_p cka_n vcl vss ldpair
XLA6 cka_p cka_n vcl vss ldpair
XLB1 ckb_p ckb_n vcl vss ldpair
XLB2 ckb_p ckb_n vcl vss ldpair
XLB3 ckb_p ckb_n vcl vss ldpair
XLB4 ckb_p ckb_n vcl vss ldpair
Vm1 vcc vcc1 dc 0
X1 ckb_p ckb_n q1_p q1_n qb1_p qb1_n ib1 vcc1 vss cml_div2
Vm2 vcc vcc2 dc 0
X2 q1_p q1_n q2_p q2_n qb2_p qb2_n ib2 vcc2 vss cml_div2
XD1 q1_p q1_n vcd vss ldpairs
XD2 q1_p q1_n vcd vss ldpairs
XD3 q1_p q1_n vcd vss ldpairs
XD4 q1_p q1_n vcd vss ldpairs
XD5 q1_p q1_n vcd vss ldpairs
XE1 qb1_p qb1_n vcd vss ldpairs
XE2 qb1_p qb1_n vcd vss ldpairs
XE3 qb1_p qb1_n vcd vss ldpairs
XE4 qb1_p qb1_n vcd vss ldpairs
XE5 qb1_p qb1_n vcd vss ldpairs
XF1 qb2_p qb2_n vcd vss ldpairs
XF2 qb2_p qb2_n vcd vss ldpairs
XF3 qb2_p qb2_n vcd vss ldpairs
XF4 qb2_p qb2_n vcd vss ldpairs
XF5 qb2_p qb2_n vcd vss ldpairs
XF6 qb2_p qb2_n vcd vss ldpairs
XF7 qb2_p qb2_n vcd vss ldpairs
XF8 qb2_p qb2_n vcd vss ldpairs
XF9 qb2_p qb2_n vcd vss ldpairs
XF10 qb2_p qb2_n vcd vss ldpairs
XF11 qb2_p qb2_n vcd vss ldpairs
XF12 qb2_p qb2_n vcd vss ldpairs
XF13 qb2_p qb2_n vcd vss ldpairs
XF14 qb2_p qb2_n vcd vss ldpairs
XF15 qb2_p qb2_n vcd vss ldpairs
XF16 qb2_p qb2_n vcd vss ldpairs
XF17 qb2_p qb2_n vcd vss ldpairs
XF18 qb2_p qb2_n vcd vss ldpairs
XF19 qb2_p qb2_n vcd vss ldpairs
XF20 qb2_p qb2_n vcd vss ldpairs
XG1 q2_p q2_n vcd vss ldpairs
.tran 0.5p 12n
.control
set num_threads=1
run
let vck = v(ckb_p)-v(ckb_n)
let v1 = v(q1_p)-v(q1_n)
let v1b = v(qb1_p)-v(qb1_n)
let v2 = v(q2_p)-v(q2_n)
let v2b = v(qb2_p)-v(qb2_n)
let i1 = i(Vm1)
let i2 = i(Vm2)
meas tran i1a avg i1 from=6n to=12n
meas tran i2a avg i2 from=6n to=12n
let i1ma = i1a*1000
let i2ma = i2a*1000
echo "div1_icc_ma = $&i1ma"
echo "div2_icc_ma = $&i2ma"
* periods over whole cycles after 6 ns (start-up done)
meas tran a1 when v1=0 rise=1 from=6n
meas tran a5 when v1=0 rise=11 from=6n
meas tran b1 when v1b=0 rise=1 from=$&a1
meas tran c1 when v2=0 rise=1 from=6n
meas tran c3 when v2=0 rise=6 from=6n
meas tran d1 when v2b=0 rise=1 from=$&c1
let per1 = (a5-a1)/10*1e12
let per2 = (c3-c1)/5*1e12
let ph1 = 360*(b1-a1)*1e12/per1
let ph2 = 360*(d1-c1)*1e12/per2
echo "div1_period_ps = $&per1"
echo "div2_period_ps = $&per2"
echo "div1_qb_lag_deg = $&ph1"
echo "div2_qb_lag_deg = $&ph2"
meas tran ck1 when vck=0 rise=1 from=6n
meas tran ckf when vck=0 fall=1 from=6n
meas tran a1f when v1=0 fall=1 from=6n
meas tran mx1 max v1 from=6n to=12n
meas tran mn1 min v1 from=6n to=12n
meas tran mx1b max v1b from=6n to=12n
meas tran mn1b min v1b from=6n to=12n
meas tran mx2 max v2 from=6n to=12n
meas tran mn2 min v2 from=6n to=12n
meas tran mx2b max v2b from=6n to=12n
meas tran mn2b min v2b from=6n to=12n
let s1 = mx1-mn1
let s1b = mx1b-mn1b
let s2 = mx2-mn2
let s2b = mx2b-mn2b
echo "div1_q_vppd = $&s1"
echo "div1_qb_vppd = $&s1b"
echo "div2_q_vppd = $&s2"
echo "div2_qb_vppd = $&s2b"
let cm1 = (v(q1_p)+v(q1_n))/2
let cm2b = (v(qb2_p)+v(qb2_n))/2
meas tran cm1a avg cm1 from=6n to=12n
meas tran cm2a avg cm2b from=6n to=12n
let dcm1 = vcc[0]-cm1a
let dcm2 = vcc[0]-cm2a
echo "div1_q_vcc_minus_cm = $&dcm1"
echo "div2_qb_vcc_minus_cm = $&dcm2"
* 20-80 % rise of div2 qb (the 1.25 GHz clock of the second demux level)
let l20 = mn2b+0.2*s2b
let l80 = mn2b+0.8*s2b
meas tran r20 when v2b=$&l20 rise=1 from=6n
meas tran r80 when v2b=$&l80 rise=1 from=$&r20
let tr2b = (r80-r20)*1e12
echo "div2_qb_rise_ps = $&tr2b"
let l20 = mn1+0.2*s1
let l80 = mn1+0.8*s1
meas tran q20 when v1=$&l20 rise=1 from=6n
meas tran q80 when v1=$&l80 rise=1 from=$&q20
let tr1 = (q80-q20)*1e12
echo "div1_q_rise_ps = $&tr1"
* Vce extremes of div1's devices over the last 6 ns (model card range 0.4 to 1.6 V)
let vce_d = v(x1.m_n)-v(x1.emd)
let vce_l = v(x1.m_n)-v(x1.eml)
let vce_c = v(x1.emd)-v(x1.tm)
let vce_f = v(vcc1)-v(q1_p)
meas tran vdmin min vce_d from=6n to=12n
* the same while the master is transparent (ckb_p above ckb_n by 50 mV)
let vce_don = vce_d + 10*(vck lt 0.05)
meas tran vdonmin min vce_don from=6n to=12n
meas tran vlmin min vce_l from=6n to=12n
meas tran vcmin min vce_c from=6n to=12n
meas tran vcmax max vce_c from=6n to=12n
meas tran vfmax max vce_f from=6n to=12n
meas tran tailv min v(x1.tm) from=6n to=12n
.endc
.end
