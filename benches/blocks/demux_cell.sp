cml_demux12 bench: one cell at the first level, 5 Gb/s CML-H data, 2.5 GHz CML-L clock
* Data: 20 bits (the first 20 of PRBS7, all-ones seed) at 200 ps, vcc / vcc - 0.25 V per side,
* 20 ps edges, through 200 ohm; transitions centred 90 ps after a clock edge, so every edge of ck
* samples 10 ps before the middle of a bit. Clock: 2.5 GHz at CML-L (common mode vcc - 0.95 V, 250 mV per side
* = 500 mVppd), 20 ps edges, through 100 ohm (an emitter follower's output). Loads: each output
* drives two npn13G2 data pairs at 0.155 mA (the next level's two master latches).
Vcc vcc 0 dc {vcc}
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Iib vdd ib dc 100u
Vm vcc vccm dc 0
Vckp ckp_s vcc PULSE(-1.075 -0.825 0 20p 20p 180p 400p)
Vckn ckn_s vcc PULSE(-0.825 -1.075 0 20p 20p 180p 400p)
Rckp ckp_s ck_p 100
Rckn ckn_s ck_n 100
* bits 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1, bit k centred at 200k + 200 ps (edges at 200k + 100)
Vdp dps vcc PWL(0 0 1490p 0 1510p -0.25 2690p -0.25 2710p 0 2890p 0 2910p -0.25 3890p -0.25 3910p 0)
Vdn dns vcc PWL(0 -0.25 1490p -0.25 1510p 0 2690p 0 2710p -0.25 2890p -0.25 2910p 0 3890p 0 3910p -0.25)
Rdp dps d_p 200
Rdn dns d_n 200
X1 d_p d_n ck_p ck_n a_p a_n b_p b_n ib vccm vss cml_demux12
.subckt ldp inp inn col vss
XQ1 col inp e vss npn13G2 Nx=1
XQ2 col inn e vss npn13G2 Nx=1
I1 e vss dc 0.155m
.ends
XLa1 a_p a_n vcc vss ldp
XLa2 a_p a_n vcc vss ldp
XLb1 b_p b_n vcc vss ldp
XLb2 b_p b_n vcc vss ldp
.tran 0.5p 4.4n
.control
set num_threads=1
run
let va = v(a_p)-v(a_n)
let vb = v(b_p)-v(b_n)
let vck = v(ck_p)-v(ck_n)
let im = i(Vm)
meas tran icc avg im from=0.4n to=4.4n
let icc_ma = icc*1000
echo "demux12_icc_ma = $&icc_ma"
meas tran amax max va from=0.4n to=4.4n
meas tran amin min va from=0.4n to=4.4n
let appd = amax-amin
echo "a_vppd = $&appd"
let cma = (v(a_p)+v(a_n))/2
meas tran acm avg cma from=0.4n to=4.4n
let adrop = vcc[0]-acm
echo "a_vcc_minus_cm = $&adrop"
* the 1 -> 0 step of the data (bit 7, centred at 1.6 ns) and 0 -> 1 (bit 13, at 2.8 ns):
* a takes the bit at each rising clock edge (0.4 ns + 0.4k), b the bit at the falling edge before
meas tran tca when vck=0 rise=1 from=1.55n
meas tran ta when va=0 fall=1 from=1n
meas tran tb when vb=0 fall=1 from=1n
let dla = (ta-tca)*1e12
meas tran tcb when vck=0 rise=1 from=1.95n
let dlb = (tb-tcb)*1e12
echo "ck_to_a_ps = $&dla"
echo "ck_to_b_ps = $&dlb"
* Vce extremes of the first latch (model card range 0.4 to 1.6 V)
let vce_d = v(x1.a1_n)-v(x1.a1d)
let vce_c = v(x1.a1d)-v(x1.a1t)
let vce_c2 = v(x1.a1l)-v(x1.a1t)
meas tran vdmin min vce_d from=0.4n to=4.4n
* the same while the latch is transparent (its clock pair conducting, ck_n above ck_p by 50 mV)
let vce_don = vce_d + 10*(vck gt -0.05)
meas tran vdonmin min vce_don from=0.4n to=4.4n
meas tran vcmin min vce_c from=0.4n to=4.4n
meas tran vcmax max vce_c2 from=0.4n to=4.4n
meas tran tailv min v(x1.a1t) from=0.4n to=4.4n
linearize va vb
* read a and b 150 ps after each rising clock edge at 0.4 ns + 0.4k ns, k = 0..9
let j = 0
let abits = vector(10)*0
let bbits = vector(10)*0
while j lt 10
  let ix = floor((0.4n + j*0.4n + 150p)/0.5p + 0.5)
  let abits[j] = va[ix] gt 0
  let bbits[j] = vb[ix] gt 0
  let j = j+1
end
* expected: after the rising edge at 0.41 + 0.4j ns, a = bit 2j+1 and b = bit 2j
compose aexp values 1 1 1 0 0 0 1 0 0 1
compose bexp values 1 1 1 1 0 0 0 0 0 0
let nerr = 0
let j = 0
while j lt 10
  let nerr = nerr + abs(abits[j]-aexp[j]) + abs(bbits[j]-bexp[j])
  let j = j+1
end
echo "demux12_bits_checked = 20"
echo "demux12_errors = $&nerr"
.endc
.end
