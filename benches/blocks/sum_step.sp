dfe_sum tap-step settling bench: tap 1 toggles at full tap current, main input static
Vvcc vcc 0 {vcc}
Vvccl vccl 0 {vcc}
Vvdd vdd 0 {vdd}
Vss vss 0 0
Iib vdd ib 100u
* Input: CTLE output held at its common mode (vcc - 0.2 V), 200 ohm per side
Vcm cmx 0 {vcc-0.2}
Rsp cmx in_p 200
Rsn cmx in_n 200
* Tap 1: ideal-edged CML-H source standing for tap_sel (vcc / vcc - 0.25 V, 284 ohm, 25 ps edges)
Vt1p t1px 0 PULSE({vcc-0.25} {vcc} 200p 25p 25p 375p 800p)
Vt1n t1nx 0 PULSE({vcc} {vcc-0.25} 200p 25p 25p 375p 800p)
Rt1p t1px t1_p 284
Rt1n t1nx t1_n 284
* Tap 2 static at +1
Vt2p t2px 0 {vcc}
Vt2n t2nx 0 {vcc-0.25}
Rt2p t2px t2_p 284
Rt2n t2nx t2_n 284
* Tap currents: ideal sinks at full scale, 0.96 mA (32 x 30 uA), tap 1 in it1p, tap 2 in it2p
I1p it1p 0 0.96m
I1n it1n 0 0
I2p it2p 0 0.96m
I2n it2n 0 0
C1p it1p 0 20f
C1n it1n 0 20f
C2p it2p 0 20f
C2n it2n 0 20f
X1 in_p in_n t1_p t1_n t2_p t2_n out_p out_n it1p it1n it2p it2n ib vcc vss dfe_sum
* Load: three CML latch input pairs (1 mA tails, 250 ohm loads) + 30 fF switch and wire per side
XQL11 cl1n out_p el1 0 npn13G2 Nx=1
XQL12 cl1p out_n el1 0 npn13G2 Nx=1
IL1 el1 0 1m
XQL21 cl2n out_p el2 0 npn13G2 Nx=1
XQL22 cl2p out_n el2 0 npn13G2 Nx=1
IL2 el2 0 1m
XQL31 cl3n out_p el3 0 npn13G2 Nx=1
XQL32 cl3p out_n el3 0 npn13G2 Nx=1
IL3 el3 0 1m
RL1p vccl cl1p 250
RL1n vccl cl1n 250
RL2p vccl cl2p 250
RL2n vccl cl2n 250
RL3p vccl cl3p 250
RL3n vccl cl3n 250
CSp out_p 0 30f
CSn out_n 0 30f
.control
set num_threads=1
tran 0.2p 1.4n
let vt = v(t1_p) - v(t1_n)
let vo = v(out_p) - v(out_n)
* t1 goes + at 1.0 ns (second rise): out_p is pulled down, vo falls
meas tran t0f when vt=0 rise=2
meas tran vo_hi avg vo from=0.9n to=0.99n
meas tran vo_lo avg vo from=1.3n to=1.39n
let step = vo_hi - vo_lo
let l50 = vo_lo + 0.5*step
let l90 = vo_lo + 0.9*step
let l10 = vo_lo + 0.1*step
meas tran t50f when vo=$&l50 fall=2
meas tran t90f when vo=$&l90 fall=2
meas tran t10x when vo=$&l10 fall=2
meas tran vo_min min vo from=1.0n to=1.3n
* settling: the last time the output is outside a band of 10 / 5 / 2 % of the step around its final value
let w = (time gt 1.0e-9) * (time lt 1.35e-9)
let o10 = time * w * (abs(vo - vo_lo) gt 0.1*step)
let o05 = time * w * (abs(vo - vo_lo) gt 0.05*step)
let o02 = time * w * (abs(vo - vo_lo) gt 0.02*step)
meas tran t10f max o10
meas tran t05f max o05
meas tran t02f max o02
let ts10 = (t10f - t0f)*1e12
let ts05 = (t05f - t0f)*1e12
let ts02 = (t02f - t0f)*1e12
let td50 = (t50f - t0f)*1e12
let tr = (t10x - t90f)*1e12
let ovs = (vo_lo - vo_min)/step*100
let stepmv = step*1e3
echo "tap_step_mVppd = $&stepmv"
echo "tap_delay_50_ps = $&td50"
echo "tap_settle_10pct_ps = $&ts10"
echo "tap_settle_5pct_ps = $&ts05"
echo "tap_settle_2pct_ps = $&ts02"
echo "tap_fall_90_10_ps = $&tr"
echo "tap_overshoot_pct = $&ovs"
* the other direction (t1 goes - at 1.4 ns is beyond; use the first fall at 0.6 ns)
meas tran t0r when vt=0 fall=1
meas tran vo_lo1 avg vo from=0.5n to=0.59n
meas tran vo_hi1 avg vo from=0.9n to=0.99n
let step1 = vo_hi1 - vo_lo1
let wr = (time gt 0.6e-9) * (time lt 0.95e-9)
let q10 = time * wr * (abs(vo - vo_hi1) gt 0.1*step1)
let q05 = time * wr * (abs(vo - vo_hi1) gt 0.05*step1)
meas tran t10r max q10
meas tran t05r max q05
let rs10 = (t10r - t0r)*1e12
let rs05 = (t05r - t0r)*1e12
echo "tap_settle_10pct_rise_ps = $&rs10"
echo "tap_settle_5pct_rise_ps = $&rs05"
meas tran i_vcc avg i(Vvcc) from=0.2n to=1.4n
let ivcc = -i_vcc*1e3
echo "ivcc_mA = $&ivcc"
.endc
.end
