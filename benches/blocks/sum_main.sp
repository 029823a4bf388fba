dfe_sum main path, tap gain, output common mode and supply bench (loaded with three latch input pairs)
Vvcc vcc 0 {vcc}
Vvccl vccl 0 {vcc}
Vvdd vdd 0 {vdd}
Vss vss 0 0
* bias: 100 uA into ib
Iib vdd ib 100u
* Input: the CTLE output, common mode vcc - 0.2 V, 200 ohm source per side
Vcm cmx 0 {vcc-0.2}
Vd vd 0 0 AC 1
Ep inpx cmx vd 0 0.5
En innx cmx vd 0 -0.5
Rsp inpx in_p 200
Rsn innx in_n 200
* Taps: CML-H sources standing for tap_sel / L2 outputs (high vcc, low vcc - 0.25, 280 ohm)
Vt1p t1px 0 {vcc}
Vt1n t1nx 0 {vcc-0.25}
Vt2p t2px 0 {vcc}
Vt2n t2nx 0 {vcc-0.25}
Rt1p t1px t1_p 280
Rt1n t1nx t1_n 280
Rt2p t2px t2_p 280
Rt2n t2nx t2_n 280
* Tap currents: ideal sinks standing for the tap DACs, 20 fF of cascode drain and wire each
I1p it1p 0 0
I1n it1n 0 0
I2p it2p 0 0
I2n it2n 0 0
C1p it1p 0 20f
C1n it1n 0 20f
C2p it2p 0 20f
C2n it2n 0 20f
X1 in_p in_n t1_p t1_n t2_p t2_n out_p out_n it1p it1n it2p it2n ib vcc vss dfe_sum
* Load: three CML latch input pairs (npn13G2, 1 mA tails, 250 ohm loads) + 30 fF switch and wire per side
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
* full-scale tap current of one tap DAC: 0.48 mA (32 x 15 uA, code -32)
set itf = 0.48e-3
* code 0: no tap current
op
let vcc0 = v(vcc)
let cm0 = ((v(out_p)+v(out_n))/2 - vcc0)*1e3
let vo0 = v(out_p)-v(out_n)
let imain = -i(Vvcc)*1e3
set cm0v = $&cm0
set vo0v = $&vo0
set vccv = $&vcc0
echo "cm_code0_mV = $&cm0"
echo "ivcc_code0_mA = $&imain"
echo "v_ib = $&v(ib)"
let vet = v(x1.dt)
echo "vds_tail = $&vet"
* AC: main path, differential out / differential in at the pins and from the source
ac dec 50 10meg 100g
let gpin = db((v(out_p)-v(out_n))/(v(in_p)-v(in_n)))
let gsrc = db(v(out_p)-v(out_n))
meas ac gain_db find gpin at=100meg
meas ac gsrc_db find gsrc at=100meg
let g3 = gain_db - 3
let gs3 = gsrc_db - 3
meas ac f3db_pin when gpin=g3 fall=1
meas ac f3db_src when gsrc=gs3 fall=1
let glin = 10^(gain_db/20)
let bwp = f3db_pin/1e9
let bws = f3db_src/1e9
echo "main_gain = $&glin"
echo "main_gain_db = $&gain_db"
echo "main_bw_pins_GHz = $&bwp"
echo "main_bw_from_source_GHz = $&bws"
* input capacitance per side (differential drive) at 5 GHz, from the current through the 200 ohm source
let iin = (v(inpx) - v(in_p))/200
let cin = imag(iin/v(in_p))/(2*pi*frequency)*1e15
meas ac cin_5g find cin at=5g
echo "cin_per_side_fF_5GHz = $&cin_5g"
* Linearity: DC transfer of the main path
dc Vd -0.3 0.3 0.01
let vo = v(out_p)-v(out_n)
let vi = v(in_p)-v(in_n)
meas dc vo_p200 find vo when vi=0.25
meas dc vo_m200 find vo when vi=-0.25
meas dc vo_p50 find vo when vi=0.05
meas dc vo_m50 find vo when vi=-0.05
let gsmall = (vo_p50 - vo_m50)/0.1
let glarge = (vo_p200 - vo_m200)/0.5
let compr = (1 - glarge/gsmall)*100
echo "gain_small_dc = $&gsmall"
echo "gain_at_500mVppd = $&glarge"
echo "compression_500mVppd_pct = $&compr"
let vo200 = vo_p200*1e3
echo "main_out_at_250mV_in_mV = $&vo200"
* Tap gain: tap 1 current in it1p with t1 = +1 (t1_p high) pulls out_p down
alter I1p dc = 100u
op
let vo1 = v(out_p)-v(out_n)
let tg = (vo1 - $vo0v)/100*1e3
echo "tap1_gain_mV_per_uA = $&tg"
alter I1p dc = $itf
alter I2p dc = $itf
op
let vof = v(out_p)-v(out_n)
let tgf = (vof - $vo0v)/2*1e3
let cmf = ((v(out_p)+v(out_n))/2 - v(vcc))*1e3
let dcm = (cmf - $cm0v)/(2*$itf*1e3)
let ifull = -i(Vvcc)*1e3
echo "tap_out_per_tap_at_full_mV = $&tgf"
echo "cm_full_mV = $&cmf"
echo "cm_per_mA_tap_mV = $&dcm"
echo "ivcc_full_codes_mA = $&ifull"
* tap 1 through pair B (it1n): the opposite sign
alter I1p dc = 0
alter I2p dc = 0
alter I1n dc = 100u
op
let vo2 = v(out_p)-v(out_n)
let tgn = (vo2 - $vo0v)/100*1e3
echo "tap1n_gain_mV_per_uA = $&tgn"
* Worst Vce: full taps via pair A with t1 = t2 = -1 (t1_n, t2_n high) and +250 mV in
alter I1n dc = 0
alter I1p dc = $itf
alter I2p dc = $itf
let vhi = $vccv
let vlo = $vccv - 0.25
alter Vt1p dc = $&vlo
alter Vt1n dc = $&vhi
alter Vt2p dc = $&vlo
alter Vt2n dc = $&vhi
alter Vd dc = 0.25
op
let vcem = v(out_n) - v(x1.em1)
let vcet = v(out_n) - v(it1p)
let vcemoff = v(out_p) - v(x1.em2)
let vcetoff = v(out_p) - v(it1p)
let omin = (v(out_n) - v(vcc))*1e3
echo "out_min_rel_vcc_mV = $&omin"
echo "vce_main_on_min = $&vcem"
echo "vce_tap_on_min = $&vcet"
echo "vce_main_off = $&vcemoff"
echo "vce_tap_off = $&vcetoff"
echo "v_it1p = $&v(it1p)"
* off-side maximum: code 0, input -250 mV (main QM1 base low, its collector high)
alter I1p dc = 0
alter I2p dc = 0
alter Vd dc = -0.25
op
let vcemx = v(out_n) - v(x1.em1)
echo "vce_main_max = $&vcemx"
.endc
.end
