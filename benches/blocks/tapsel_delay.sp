tap_sel delay, swing and isolation bench, loaded with a dfe_sum tap-pair pair (A + B bases)
* Supplies: the tap_sel alone on vcc (Vvcc) so its supply current is read; the load on Vvccl.
Vvcc vcc 0 {vcc}
Vvccl vccl 0 {vcc}
Vvdd vdd 0 {vdd}
* bias: 100 uA flowing into the ib pin
Iib vdd ib 100u
* sel is a static CMOS code from 0 through 1 kohm (a selected)
Vsel selx 0 0
Rsel selx sel 1k
* Stand-in for the latch output: CML-H Thevenin source, vcc (off side) or vcc - 0.25 V (on side),
* through 270 ohm (a latch load resistor), 25 ps edges. a toggles at 2.5 GHz (200 ps bits).
Vap apx 0 PULSE({vcc-0.25} {vcc} 100p 25p 25p 175p 400p)
Van anx 0 PULSE({vcc} {vcc-0.25} 100p 25p 25p 175p 400p)
Rap apx a_p 270
Ran anx a_n 270
* b toggles at another rate to show the deselected input's feedthrough
Vbp bpx 0 PULSE({vcc-0.25} {vcc} 150p 25p 25p 275p 600p)
Vbn bnx 0 PULSE({vcc} {vcc-0.25} 150p 25p 25p 275p 600p)
Rbp bpx b_p 270
Rbn bnx b_n 270
X1 a_p a_n b_p b_n sel out_p out_n ib vcc vdd vss tap_sel
Vss vss 0 0
* Load: the summer's tap-1 pairs. Pair A (bases t1_p=out_p -> cp, t1_n=out_n -> cn) carrying the
* largest tap current, 0.47 mA (tap_dac code +31 at 15 uA a step), pair B (crossed) on its
* bleed (15 uA), summer loads 88 ohm + 60 fF per side (dfe_sum's load and its node in dfe_half).
XQA1 cp out_p eA 0 npn13G2 Nx=1
XQA2 cn out_n eA 0 npn13G2 Nx=1
IA eA 0 0.47m
XQB1 cn out_p eB 0 npn13G2 Nx=1
XQB2 cp out_n eB 0 npn13G2 Nx=1
IB eB 0 15u
RLp vccl cp 88
RLn vccl cn 88
CLp cp 0 60f
CLn cn 0 60f
.control
set num_threads=1
tran 0.5p 1.6n
let vin = v(a_p) - v(a_n)
let vsrc = v(apx) - v(anx)
let vout = v(out_p) - v(out_n)
meas tran tin_r when vin=0 rise=2
meas tran tout_r when vout=0 rise=2
meas tran tin_f when vin=0 fall=2
meas tran tout_f when vout=0 fall=2
meas tran tsrc_r when vsrc=0 rise=2
let tpd_r = (tout_r - tin_r)*1e12
let tpd_f = (tout_f - tin_f)*1e12
let tpd_src = (tout_r - tsrc_r)*1e12
echo "tpd_rise_ps = $&tpd_r"
echo "tpd_fall_ps = $&tpd_f"
echo "tpd_from_source_ps = $&tpd_src"
meas tran outp_hi max v(out_p) from=0.55n to=0.7n
meas tran outp_lo min v(out_p) from=0.75n to=0.9n
meas tran vcc_v avg v(vcc) from=0.5n to=1.6n
let swing = (outp_hi - outp_lo)*1e3
let cm = ((outp_hi + outp_lo)/2 - vcc_v)*1e3
echo "swing_se_mV = $&swing"
echo "cm_minus_vcc_mV = $&cm"
meas tran i_vcc avg i(Vvcc) from=0.4n to=1.6n
let ivcc = -i_vcc*1e3
echo "ivcc_mA = $&ivcc"
meas tran vb_ib avg v(ib) from=0.4n to=1.6n
echo "v_ib = $&vb_ib"
meas tran t20 when vout=-0.15 rise=2
meas tran t80 when vout=0.15 rise=2
let trise = (t80 - t20)*1e12
echo "t_rise_20_80_ps = $&trise"
* Vce of the on and off HBTs of pair A at the low output (Q1 on when a_p high)
meas tran vce_on min v(out_n) from=0.55n to=0.7n
meas tran ve_a avg v(x1.eA) from=0.55n to=0.7n
let vceon = vce_on - ve_a
echo "vce_on_min = $&vceon"
meas tran vcoff max v(out_p) from=0.55n to=0.7n
let vceoff = vcoff - ve_a
echo "vce_off = $&vceoff"
meas tran vd_a max v(x1.dA) from=0.4n to=1.6n
echo "vds_tail_max = $&vd_a"
* sel high: b selected, delay from b
let vddv = v(vdd)[0]
alter Vsel dc = $&vddv
tran 0.5p 1.6n
let vinb = v(b_p) - v(b_n)
let voutb = v(out_p) - v(out_n)
meas tran tinb_r when vinb=0 rise=2
meas tran toutb_r when voutb=0 rise=2
meas tran tinb_f when vinb=0 fall=2
meas tran toutb_f when voutb=0 fall=2
let tpdb_r = (toutb_r - tinb_r)*1e12
let tpdb_f = (toutb_f - tinb_f)*1e12
echo "tpd_b_rise_ps = $&tpdb_r"
echo "tpd_b_fall_ps = $&tpdb_f"
meas tran outb_hi max v(out_p) from=0.9n to=1.0n
meas tran outb_lo min v(out_p) from=1.2n to=1.3n
let swingb = (outb_hi - outb_lo)*1e3
echo "swing_b_se_mV = $&swingb"
* isolation: b selected and held static (b_p high), a toggling; peak-to-peak output disturbance from a
let vcv = v(vcc)[0]
let vcl = v(vcc)[0] - 0.25
alter @Vbp[pulse] = [ $&vcv $&vcv 0 25e-12 25e-12 275e-12 600e-12 ]
alter @Vbn[pulse] = [ $&vcl $&vcl 0 25e-12 25e-12 275e-12 600e-12 ]
tran 0.5p 1.6n
let voi = v(out_p) - v(out_n)
meas tran voi_max max voi from=0.4n to=1.6n
meas tran voi_min min voi from=0.4n to=1.6n
let feed = (voi_max - voi_min)*1e3
echo "feedthrough_from_deselected_mVppd = $&feed"
* settled part: output 150 ps after a's edges (a crosses at 0.5, 0.7, 0.9 ns ...)
meas tran vs1 find voi at=0.65n
meas tran vs2 find voi at=0.85n
let feeds = abs(vs1 - vs2)*1e3
echo "feedthrough_settled_mV = $&feeds"
.endc
.end
