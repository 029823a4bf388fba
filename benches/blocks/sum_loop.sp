dfe_sum + tap_sel + tap_dac tap-1 feedback path: settling of the summer output after a latch output step
* The latch is replaced by an ideal-edged CML-H source (vcc / vcc - 0.25 V through 270 ohm, 25 ps edges);
* everything from the tap_sel input to the summer output (and its three latch input loads) is transistors.
Vvcc vcc 0 {vcc}
Vvccs vccs 0 {vcc}
Vvccl vccl 0 {vcc}
Vvdd vdd 0 {vdd}
Vss vss 0 0
* bias: 100 uA into each ib / iref_in pin
Iib1 vdd ib1 100u
Iib2 vdd ib2 100u
Iir1 vdd ir1 100u
Iir2 vdd ir2 100u
* main input: CTLE output held at its common mode (vcc - 0.2 V), 200 ohm per side
Vcm cmx 0 {vcc-0.2}
Rsp cmx in_p 200
Rsn cmx in_n 200
* latch D_o stand-in on tap_sel input a, toggling every 400 ps; b (the spare latch S) static
Vap apx 0 PULSE({vcc-0.25} {vcc} 200p 25p 25p 375p 800p)
Van anx 0 PULSE({vcc} {vcc-0.25} 200p 25p 25p 375p 800p)
Rap apx a_p 270
Ran anx a_n 270
Vbp bpx 0 {vcc-0.25}
Vbn bnx 0 {vcc}
Rbp bpx b_p 270
Rbn bnx b_n 270
Vsel selx 0 0
Rsel selx sel 1k
X2 a_p a_n b_p b_n sel t1_p t1_n ib2 vccs vdd vss tap_sel
* tap 2 (L2 output stand-in) static at +1
Vt2p t2px 0 {vcc}
Vt2n t2nx 0 {vcc-0.25}
Rt2p t2px t2_p 270
Rt2n t2nx t2_n 270
* tap DACs at code +31 (full positive weight) for both taps, codes from vdd / 0 through 1 kohm
Vhi hix 0 {vdd}
Vlo lox 0 0
Rh1 hix k1 1k
Rh2 hix k2 1k
Rh3 hix k3 1k
Rh4 hix k4 1k
Rh5 hix k5 1k
Rl6 lox k6 1k
Rl7 lox k7 1k
X3 k1 k2 k3 k4 k5 k6 k7 ir1 it1p it1n vdd vss tap_dac
X4 k1 k2 k3 k4 k5 k6 k7 ir2 it2p it2n vdd vss tap_dac
X1 in_p in_n t1_p t1_n t2_p t2_n out_p out_n it1p it1n it2p it2n ib1 vcc vss dfe_sum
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
let va = v(a_p) - v(a_n)
let vo = v(out_p) - v(out_n)
let vt = v(t1_p) - v(t1_n)
* a goes + at 1.0 ns: t1 goes +, out_p is pulled down, vo falls
meas tran t0 when va=0 rise=2
meas tran tt1 when vt=0 rise=2
meas tran vo_hi avg vo from=0.9n to=0.99n
meas tran vo_lo avg vo from=1.3n to=1.39n
let step = vo_hi - vo_lo
let l50 = vo_lo + 0.5*step
meas tran t50 when vo=$&l50 fall=2
meas tran vo_min min vo from=1.0n to=1.3n
* settling: the last time the output is outside a band of 10 / 5 / 2 % of the step around its final value
let w = (time gt 1.0e-9) * (time lt 1.35e-9)
let o10 = time * w * (abs(vo - vo_lo) gt 0.1*step)
let o05 = time * w * (abs(vo - vo_lo) gt 0.05*step)
let o02 = time * w * (abs(vo - vo_lo) gt 0.02*step)
meas tran t10 max o10
meas tran t05 max o05
meas tran t02 max o02
let sel_delay = (tt1 - t0)*1e12
let d50 = (t50 - t0)*1e12
let s10 = (t10 - t0)*1e12
let s05 = (t05 - t0)*1e12
let s02 = (t02 - t0)*1e12
let ovs = (vo_lo - vo_min)/step*100
let stepmv = step*1e3
echo "loop_tap_step_mVppd = $&stepmv"
echo "loop_tapsel_delay_ps = $&sel_delay"
echo "loop_delay_50_ps = $&d50"
echo "loop_settle_10pct_ps = $&s10"
echo "loop_settle_5pct_ps = $&s05"
echo "loop_settle_2pct_ps = $&s02"
echo "loop_overshoot_pct = $&ovs"
* the opposite edge (a goes - at 0.6 ns)
meas tran t0r when va=0 fall=1
meas tran vo_lo1 avg vo from=0.5n to=0.59n
let step1 = vo_hi - vo_lo1
let wr = (time gt 0.6e-9) * (time lt 0.95e-9)
let q05 = time * wr * (abs(vo - vo_hi) gt 0.05*step1)
let q02 = time * wr * (abs(vo - vo_hi) gt 0.02*step1)
meas tran t05r max q05
meas tran t02r max q02
let r05 = (t05r - t0r)*1e12
let r02 = (t02r - t0r)*1e12
echo "loop_settle_5pct_rise_ps = $&r05"
echo "loop_settle_2pct_rise_ps = $&r02"
meas tran i_sum avg i(Vvcc) from=0.2n to=1.4n
meas tran i_sel avg i(Vvccs) from=0.2n to=1.4n
let isum = -i_sum*1e3
let isel = -i_sel*1e3
echo "ivcc_sum_full_code_mA = $&isum"
echo "ivcc_tapsel_mA = $&isel"
* transient Vce extremes of the tap-1 pair A and of tap_sel's pair A over the run after start-up
let vq1 = v(out_p) - v(it1p)
let vq2 = v(out_n) - v(it1p)
let vs1 = v(t1_n) - v(x2.eA)
let vs2 = v(t1_p) - v(x2.eA)
meas tran vq1min min vq1 from=0.3n to=1.4n
meas tran vq2min min vq2 from=0.3n to=1.4n
meas tran vq1max max vq1 from=0.3n to=1.4n
meas tran vs1min min vs1 from=0.3n to=1.4n
meas tran vs2min min vs2 from=0.3n to=1.4n
meas tran vs1max max vs1 from=0.3n to=1.4n
let vcetmin = min(vq1min, vq2min)
let vcesmin = min(vs1min, vs2min)
echo "vce_tap1A_min_tran = $&vcetmin"
echo "vce_tap1A_max_tran = $&vq1max"
echo "vce_tapsel_A_min_tran = $&vcesmin"
echo "vce_tapsel_A_max_tran = $&vs1max"
meas tran vit1p avg v(it1p) from=0.2n to=1.4n
echo "v_it1p = $&vit1p"
.endc
.end
