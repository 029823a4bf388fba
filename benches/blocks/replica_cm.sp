replica_cm: cm_replica's common mode against the real dfe_sum's output common mode, tap codes -32..31
* The summer (dfe_sum) with its two tap_dac, loaded as in the lane by three slicers (lat_in, a
* cml_latch behind it with its trim_dac, code 0), and a cm_replica fed the same codes whose cm pin
* carries three lat_in cm pins (cal high on one of them, as while a position is auto-zeroed). The
* summer's input: the CTLE's output common mode vcc - 0.2 V behind 200 ohm a side, differential 0.
* Tap inputs: static CML-H decisions (vcc / vcc - 0.25 V behind 280 ohm), as tap_sel drives them.
* Clock: the latches held transparent at CML-L levels behind 50 ohm. Codes: 0 / vdd through 1 kohm.
* Bias: 100 uA into each ib pin. One transient from one operating point (code 0/0): the codes are
* changed by alter at pauses 3 ns apart and the common modes read just before the next change
* (operating points at other codes failed to converge in this deck; a pause costs nothing).
* Prints: replica_cm_err_mv (worst |cm_replica - summer cm| over the codes), the summer's and the
* replica's cm at code 0/0 and at the codes of largest tap current, and the worst point's codes.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vcm cmx 0 {vcc-0.2}
Rsp cmx in_p 200
Rsn cmx in_n 200
Vt1p t1px 0 {vcc}
Vt1n t1nx 0 {vcc-0.25}
Vt2p t2px 0 {vcc}
Vt2n t2nx 0 {vcc-0.25}
Rt1p t1px t1_p 280
Rt1n t1nx t1_n 280
Rt2p t2px t2_p 280
Rt2n t2nx t2_n 280
Ib1 vdd ib1 100u
Ib3 vdd ib3 100u
Ib5 vdd ib5 100u
Ib33 vdd ib33 100u
Ib34 vdd ib34 100u
Vpd pd 0 0
Vb10 b10 0 0
Ec10 c10x 0 b10 0 {vdd}
Vb11 b11 0 0
Ec11 c11x 0 b11 0 {vdd}
Vb12 b12 0 0
Ec12 c12x 0 b12 0 {vdd}
Vb13 b13 0 0
Ec13 c13x 0 b13 0 {vdd}
Vb14 b14 0 0
Ec14 c14x 0 b14 0 {vdd}
Vb15 b15 0 0
Ec15 c15x 0 b15 0 {vdd}
Vb20 b20 0 0
Ec20 c20x 0 b20 0 {vdd}
Vb21 b21 0 0
Ec21 c21x 0 b21 0 {vdd}
Vb22 b22 0 0
Ec22 c22x 0 b22 0 {vdd}
Vb23 b23 0 0
Ec23 c23x 0 b23 0 {vdd}
Vb24 b24 0 0
Ec24 c24x 0 b24 0 {vdd}
Vb25 b25 0 0
Ec25 c25x 0 b25 0 {vdd}
Rc10 c10x c10 1k
Rc11 c11x c11 1k
Rc12 c12x c12 1k
Rc13 c13x c13 1k
Rc14 c14x c14 1k
Rc15 c15x c15 1k
Rc20 c20x c20 1k
Rc21 c21x c21 1k
Rc22 c22x c22 1k
Rc23 c23x c23 1k
Rc24 c24x c24 1k
Rc25 c25x c25 1k
XS in_p in_n t1_p t1_n t2_p t2_n so_p so_n it1p it1n it2p it2n ib1 vcc 0 dfe_sum
XT1 c10 c11 c12 c13 c14 c15 0 ib3 it1p it1n vdd 0 tap_dac
XT2 c20 c21 c22 c23 c24 c25 pd ib5 it2p it2n vdd 0 tap_dac
XR c10 c11 c12 c13 c14 c15 c20 c21 c22 c23 c24 c25 pd cm ib33 ib34 vcc vdd 0 cm_replica
* clock: transparent (ck_p above ck_n), CML-L
Vckp ckp0 0 {vcc-0.9}
Vckn ckn0 0 {vcc-1.1}
Rckp ckp0 ckp 50
Rckn ckn0 ckn 50
Vcal1 cal1x 0 PWL(0 0 0.1n 0 0.15n {vdd})
Rcal1 cal1x cal1 1k
Rcal0 0 cal0 1k
Rselb 0 selb 1k
Ibl1 vdd ibl1 100u
Ibl2 vdd ibl2 100u
Ibl3 vdd ibl3 100u
Ibt1 vdd ibt1 100u
Ibt2 vdd ibt2 100u
Ibt3 vdd ibt3 100u
* three slicers on the summer (D, E and S as in the lane)
XL1 so_p so_n so_p so_n cm selb cal1 li1p li1n vcc vdd 0 lat_in
XL2 so_p so_n so_p so_n cm selb cal0 li2p li2n vcc vdd 0 lat_in
XL3 so_p so_n so_p so_n cm selb cal0 li3p li3n vcc vdd 0 lat_in
XK1 li1p li1n ckp ckn q1p q1n io1p io1n 0 ibl1 vcc vdd 0 cml_latch
XK2 li2p li2n ckp ckn q2p q2n io2p io2n 0 ibl2 vcc vdd 0 cml_latch
XK3 li3p li3n ckp ckn q3p q3n io3p io3n 0 ibl3 vcc vdd 0 cml_latch
XD1 0 0 0 0 0 0 0 0 0 0 0 0 0 ibt1 io1p io1n vdd 0 trim_dac
XD2 0 0 0 0 0 0 0 0 0 0 0 0 0 ibt2 io2p io2n vdd 0 trim_dac
XD3 0 0 0 0 0 0 0 0 0 0 0 0 0 ibt3 io3p io3n vdd 0 trim_dac
* rshunt: 1 Gohm from every node to ground (the operating point with the latches' tail switches
* and the lat_in level shifters did not converge without it).
.option rshunt=1e9
.control
set num_threads=1
option numdgt=8
* code pairs: both taps at the ends of their range (the largest total tap current) and every sign,
* each tap alone over its range in steps of 8 with the other at 0, -1/+1, and -16/+15 on both.
* Every vector is made before the analysis, in the const plot, so that it keeps its value.
let t1v = vector(23)
let t2v = vector(23)
let t1v[0] = 0
let t1v[1] = -32
let t1v[2] = 31
let t1v[3] = -32
let t1v[4] = 31
let t1v[5] = -24
let t1v[6] = -16
let t1v[7] = -8
let t1v[8] = 8
let t1v[9] = 16
let t1v[10] = 24
let t1v[11] = -1
let t1v[12] = 1
let t1v[13] = 0
let t1v[14] = 0
let t1v[15] = 0
let t1v[16] = 0
let t1v[17] = 0
let t1v[18] = 0
let t1v[19] = 0
let t1v[20] = 0
let t1v[21] = -16
let t1v[22] = 15
let t2v[0] = 0
let t2v[1] = -32
let t2v[2] = 31
let t2v[3] = 31
let t2v[4] = -32
let t2v[5] = 0
let t2v[6] = 0
let t2v[7] = 0
let t2v[8] = 0
let t2v[9] = 0
let t2v[10] = 0
let t2v[11] = 0
let t2v[12] = 0
let t2v[13] = -24
let t2v[14] = -16
let t2v[15] = -8
let t2v[16] = 8
let t2v[17] = 16
let t2v[18] = 24
let t2v[19] = -1
let t2v[20] = 1
let t2v[21] = -16
let t2v[22] = 15
let pc1 = 0
let pc2 = 0
let u1 = 0
let u2 = 0
let kb = 0
let h1 = 0
let h2 = 0
let b1 = 0
let b2 = 0
let scm = 0
let rcm = 0
let err = 0
let aerr = 0
let cmdrop = 0
let worst = 0
let wt1 = 0
let wt2 = 0
let cmlo = 1e9
let cmhi = 0
let nlast = 0
let tp = 3e-9
let i = 0
let ddt = 0
save v(so_p) v(so_n) v(cm) v(vcc) v(xs.dt) v(xr.dt)
stop when time > $&tp
tran 10p 1u 0 20p
while i < length(t1v)
  let pc1 = t1v[i]
  let pc2 = t2v[i]
  let u1 = pc1
  if u1 < 0
    let u1 = u1 + 64
  end
  let u2 = pc2
  if u2 < 0
    let u2 = u2 + 64
  end
  let kb = 0
  while kb < 6
    let h1 = floor(u1/2)
    let b1 = u1 - 2*h1
    let u1 = h1
    let h2 = floor(u2/2)
    let b2 = u2 - 2*h2
    let u2 = h2
    set n1 = vb1{$&kb}
    set n2 = vb2{$&kb}
    alter $n1 dc = $&b1
    alter $n2 dc = $&b2
    let kb = kb + 1
  end
  let tp = tp + 3e-9
  delete all
  stop when time > $&tp
  resume
  let nlast = length(time) - 1
  let scm = (v(so_p)[nlast]+v(so_n)[nlast])/2
  let rcm = v(cm)[nlast]
  let err = 1e3*(rcm-scm)
  let aerr = abs(err)
  let cmdrop = 1e3*(v(vcc)[nlast]-scm)
  let ddt = 1e3*(v(xr.dt)[nlast]-v(xs.dt)[nlast])
  echo "point tap1 $&pc1 tap2 $&pc2 summer_cm_drop_mv $&cmdrop replica_err_mv $&err tail_drain_diff_mv $&ddt"
  if aerr > worst
    let worst = aerr
    let wt1 = pc1
    let wt2 = pc2
  end
  if cmdrop > cmhi
    let cmhi = cmdrop
  end
  if cmdrop < cmlo
    let cmlo = cmdrop
  end
  let i = i + 1
end
echo "replica_cm_err_mv = $&worst"
echo "replica_worst_tap1 = $&wt1"
echo "replica_worst_tap2 = $&wt2"
echo "summer_cm_drop_min_mv = $&cmlo"
echo "summer_cm_drop_max_mv = $&cmhi"
.endc
.end
