clk_buf bench: 5 GHz input, both outputs loaded by six latch clock pairs each
* Source: differential 5 GHz, 1 Vppd open circuit (500 mVppd at matched pins), 30 ps edges,
* 50 ohm per side, AC-coupled (10 pF) onto the cell's on-chip 2 x 50 ohm termination.
* Load per output: six npn13G2 pairs with their bases on the clock, 1 mA tail each, collectors
* at vcc - 0.95 V (where a latch's data-pair emitters sit). The 100 um (10 fF) of wire per side
* is inside clk_buf (CW* capacitors), so the bench adds none.
Vcc vcc 0 dc {vcc}
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Iib vdd ib dc 100u
Vsp sp 0 PULSE(-0.25 0.25 50p 30p 30p 70p 200p)
Vsn sn 0 PULSE(0.25 -0.25 50p 30p 30p 70p 200p)
Rsp sp spp 50
Rsn sn snn 50
Cap spp ck_p 10p
Can snn ck_n 10p
X1 ck_p ck_n cka_p cka_n ckb_p ckb_n ib vcc vss clk_buf
Vcl vcl 0 dc {vcc-0.95}
.subckt ldpair inp inn col vss
XQ1 col inp e vss npn13G2 Nx=1
XQ2 col inn e vss npn13G2 Nx=1
I1 e vss dc 1m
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
XLB5 ckb_p ckb_n vcl vss ldpair
XLB6 ckb_p ckb_n vcl vss ldpair
.tran 0.5p 5n
.control
set num_threads=1
run
let vin = v(ck_p)-v(ck_n)
let va = v(cka_p)-v(cka_n)
let vb = v(ckb_p)-v(ckb_n)
let cma = (v(cka_p)+v(cka_n))/2
let cmb = (v(ckb_p)+v(ckb_n))/2
let ivcc = -i(Vcc)
meas tran amax max va from=3n to=5n
meas tran amin min va from=3n to=5n
meas tran bmax max vb from=3n to=5n
meas tran bmin min vb from=3n to=5n
meas tran inmax max vin from=3n to=5n
meas tran inmin min vin from=3n to=5n
meas tran acm avg cma from=3n to=5n
meas tran bcm avg cmb from=3n to=5n
meas tran icc avg ivcc from=3n to=5n
let vtop = vcc
meas tran vccv avg v(vcc) from=3n to=5n
let appd = amax - amin
let bppd = bmax - bmin
let inppd = inmax - inmin
let adrop = vccv - acm
let bdrop = vccv - bcm
echo "in_vppd = $&inppd"
echo "cka_vppd = $&appd"
echo "ckb_vppd = $&bppd"
echo "cka_vcc_minus_cm = $&adrop"
echo "ckb_vcc_minus_cm = $&bdrop"
let icc_ma = icc*1000
echo "icc_ma = $&icc_ma"
* duty cycle over 8 periods: time va > 0 between the first rising crossing after 3 ns and the 9th
meas tran ar1 when va=0 rise=1 from=3n
meas tran ar9 when va=0 rise=9 from=3n
meas tran af1 when va=0 fall=1 from=$&ar1
meas tran br1 when vb=0 rise=1 from=3n
meas tran bf1 when vb=0 fall=1 from=$&br1
meas tran br9 when vb=0 rise=9 from=3n
meas tran ir1 when vin=0 rise=1 from=3n
let aper = (ar9-ar1)/8
let aduty = 100*(af1-ar1)/aper
let bduty = 100*(bf1-br1)/((br9-br1)/8)
let aperps = aper*1e12
echo "cka_period_ps = $&aperps"
echo "cka_duty_pct = $&aduty"
echo "ckb_duty_pct = $&bduty"
let dly = (ar1-ir1)*1e12
echo "delay_in_to_cka_ps = $&dly"
let a20 = amin + 0.2*appd
let a80 = amin + 0.8*appd
let b20 = bmin + 0.2*bppd
let b80 = bmin + 0.8*bppd
meas tran ta20 when va=$&a20 rise=1 from=3n
meas tran ta80 when va=$&a80 rise=1 from=$&ta20
meas tran tfa80 when va=$&a80 fall=1 from=$&ta80
meas tran tfa20 when va=$&a20 fall=1 from=$&tfa80
meas tran tb20 when vb=$&b20 rise=1 from=3n
meas tran tb80 when vb=$&b80 rise=1 from=$&tb20
let tra = (ta80-ta20)*1e12
let tfa = (tfa20-tfa80)*1e12
let trb = (tb80-tb20)*1e12
echo "cka_rise_20_80_ps = $&tra"
echo "cka_fall_80_20_ps = $&tfa"
echo "ckb_rise_20_80_ps = $&trb"
* Vce extremes (model card range 0.4 to 1.6 V) and the tail NMOS drain
let vce_i = v(x1.o_n)-v(x1.ei)
let vce_f = v(vcc)-v(cka_p)
meas tran vimin min vce_i from=3n to=5n
meas tran vimax max vce_i from=3n to=5n
meas tran vfmin min vce_f from=3n to=5n
meas tran vfmax max vce_f from=3n to=5n
meas tran vtail max v(x1.ei) from=3n to=5n
meas tran vsink max v(x1.sa_p) from=3n to=5n
.endc
.end
