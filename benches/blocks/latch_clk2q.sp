latch_clk2q: cml_latch clock-to-q, smallest input resolved at 5 GHz, supply current, HBT Vce
* Clock 5 GHz CML-L (CM vcc-1.0, 400 mVppd), 25 ps edges, 50 ohm source (emitter follower).
* Data CML-H (CM vcc-0.13), 25 ps edges, 250 ohm source (a CML stage's load).
* q load per side: two npn13G2 input pairs (tap_sel and L2 input) + 30 fF of routes.
.param vcm={vcc-0.13} ckcm={vcc-1.0} cka=0.1 amp=0.25 tdat=337.5p pdon=0
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
* The clock starts transparent and the data at zero so that the operating point, which includes
* the HBTs' self-heating (thermal time constant about 5 ns at Nx=1), is balanced: a held state at
* t=0 leaves one hold device several kelvin hotter, a memory of several mV for nanoseconds.
Vckp ckp0 0 PULSE({ckcm+cka} {ckcm-cka} 87.5p 25p 25p 75p 200p)
Vckn ckn0 0 PULSE({ckcm-cka} {ckcm+cka} 87.5p 25p 25p 75p 200p)
Rckp ckp0 ckp 50
Rckn ckn0 ckn 50
* data = sq x (amp, plus 50 mV before 1.2 ns so that the HBTs' self-heating starts balanced:
* the model's thermal time constant is about 5 ns for Nx=1)
Vsq sq 0 PULSE(-1 1 {tdat} 25p 25p 175p 400p)
Bdp dp0 0 V = {vcm} + 0.5*v(sq)*({amp} + (time < 1.2n ? 0.05 : 0))*(time > 150p ? 1 : 0)
Bdn dn0 0 V = {vcm} - 0.5*v(sq)*({amp} + (time < 1.2n ? 0.05 : 0))*(time > 150p ? 1 : 0)
Rsq sq 0 1k
Rdp dp0 dp 250
Rdn dn0 dn 250
Iib vdd ib 100u
Vpd pd0 0 {pdon*vdd}
Rpd pd0 pd 1k
X1 dp dn ckp ckn qp qn iop ion pd ib vcc vdd 0 cml_latch
Iiop iop 0 0
Iion ion 0 0
* load pair 1 (tap_sel input) and pair 2 (L2 input), 30 fF per side
XQA1 ca1 qp ea 0 npn13G2 Nx=1
XQA2 ca2 qn ea 0 npn13G2 Nx=1
RA1 vcc ca1 250
RA2 vcc ca2 250
IA ea 0 1m
XQB1 cb1 qp eb 0 npn13G2 Nx=1
XQB2 cb2 qn eb 0 npn13G2 Nx=1
RB1 vcc cb1 250
RB2 vcc cb2 250
IB eb 0 0.5m
CLP qp 0 30f
CLN qn 0 30f
.control
set num_threads=1
option method=gear
tran 0.5p 3n
let vck = v(ckp)-v(ckn)
let vqd = v(qp)-v(qn)
let vqc = (v(qp)+v(qn))/2
let vce1 = v(qn)-v(x1.e1)
let vce3 = v(qn)-v(x1.eh)
let vce5 = v(x1.et)-v(x1.t)
let vce6 = v(x1.eh)-v(x1.t)
let vtsn = v(x1.ts)
let vtn = v(x1.t)
meas tran c2q_rise trig vck val=0 td=1.39n rise=1 targ vqd val=0 td=1.39n cross=1
meas tran c2q_fall trig vck val=0 td=1.59n rise=1 targ vqd val=0 td=1.59n cross=1
meas tran qdiff_hi find vqd at=1.69n
meas tran qdiff_lo find vqd at=1.89n
meas tran qcm_avg avg vqc from=1.4n to=2.2n
meas tran ivcc_avg avg i(Vvcc) from=1.4n to=2.2n
meas tran vce_q1_min min vce1 from=1.4n to=2.6n
meas tran vce_q1_max max vce1 from=1.4n to=2.6n
meas tran vce_q3_min min vce3 from=1.4n to=2.6n
meas tran vce_q3_max max vce3 from=1.4n to=2.6n
meas tran vce_q5_min min vce5 from=1.4n to=2.6n
meas tran vce_q5_max max vce5 from=1.4n to=2.6n
meas tran vce_q6_min min vce6 from=1.4n to=2.6n
meas tran vce_q6_max max vce6 from=1.4n to=2.6n
meas tran vds_tail_min min vtsn from=1.4n to=2.6n
meas tran vtail_min min vtn from=1.4n to=2.6n
let c2q_ps = 1e12*max(c2q_rise, c2q_fall)
echo "latch_c2q_ps = $&c2q_ps"
let qswing_mv = 1e3*(qdiff_hi - qdiff_lo)/2
echo "latch_q_swing_se_mv = $&qswing_mv"
let qcm_mv = 1e3*(v(vcc)[0] - qcm_avg)
echo "latch_q_cm_below_vcc_mv = $&qcm_mv"
let ivcc_ma = -1e3*ivcc_avg - 1.5
let vcemin = vce_q1_min
if vce_q3_min < vcemin
  let vcemin = vce_q3_min
end
if vce_q5_min < vcemin
  let vcemin = vce_q5_min
end
if vce_q6_min < vcemin
  let vcemin = vce_q6_min
end
let vcemax = vce_q1_max
if vce_q3_max > vcemax
  let vcemax = vce_q3_max
end
if vce_q5_max > vcemax
  let vcemax = vce_q5_max
end
if vce_q6_max > vcemax
  let vcemax = vce_q6_max
end
echo "latch_vce_min = $&vcemin"
echo "latch_vce_max = $&vcemax"
echo "latch_vds_tail_min = $&vds_tail_min"
echo "latch_ivcc_ma = $&ivcc_ma"
* (the 1.5 mA of the bench's ideal load-pair tails IA/IB is taken out above)
let fs = 0.8*qswing_mv/1e3
set fsv = "$&fs"
* sensitivity: data toggles every period at the opening clock edge (worst case: q must leave the
* opposite full state), amplitude a = differential peak; q checked at the end of each hold.
alterparam tdat=187.5p
set smin = none
foreach a 20000 10000 5000 3000 2000 1500 1000 700 500
  let av = $a*1e-6
  alterparam amp=$&av
  reset
  tran 0.5p 3.6n
  let vqd = v(qp)-v(qn)
  let worst = 10
  let s = -1
  let k = 5
  while k < 16
    let tq = 200e-12*k + 395e-12
    meas tran vq find vqd at=$&tq
    let w = s*vq
    if w < worst
      let worst = w
    end
    let s = -s
    let k = k + 1
  end
  let worst_mv = 1e3*worst
  echo "latch_q_endhold_min_mv_at_uv$a = $&worst_mv"
  if worst > $fsv
    set smin = $a
  end
end
echo "latch_min_input_uv = $smin"
* figures: resolved = right sign and at least 80 % of the full differential level at the end of every hold
alterparam pdon=1
reset
op
let ipd_ua = -1e6*i(Vvcc) - 1.5e3
echo "latch_ivcc_pd_ua = $&ipd_ua"
.endc
.end
