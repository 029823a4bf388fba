trim_lsb: trim_dac into a cml_latch: input-referred trim and lev steps, their linearity and range
* The latch X1 is held transparent (ck_p = vcc-0.9, ck_n = vcc-1.1, 50 ohm): its steering pair
* sends the DAC's currents into the tracking pair's emitters (see cml_latch). Inputs from 250 ohm
* sources at CM vcc-0.2 (the summer's load and output CM), swept differentially; the threshold is
* vd where q_p = q_n. q loaded as in the lane: L2 (cml_latch, opposite phase: holding) and
* tap_sel (input a) plus 10 fF of route per side. Codes from 0 or vdd through 1 kohm; 100 uA
* into iref_in; zero-volt sources measure the DAC currents into io_p/io_n.
* Referral: the DAC's current I sunk from one emitter of the degenerated tracking pair moves the
* input at which both collector currents are equal by I x RE (RE = 150 ohm at tt), which this
* bench measures directly as the input threshold (no output-side gain enters).
* Figures: trim_lsb_mv = least-squares slope of vth(code) - vth(0) through 0 over the trim codes
* below; lev_lsb_mv the same over the lev codes whose threshold is at most 230 mV (trim 0);
* *_nonlin_pct = the largest |vth - lsb x code| over those codes, in % of lsb x (largest code);
* lev_code_at_200mv = the first listed code at or above 200 mV; trim_sign_ok = 1 when code +8
* raises the threshold. A threshold printed as 999 means q_p never crosses q_n in the sweep.
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 l0=0 l1=0 l2=0 l3=0 l4=0 l5=0
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vckp ckp0 0 {vcc-0.9}
Vckn ckn0 0 {vcc-1.1}
Rckp ckp0 ckp 50
Rckn ckn0 ckn 50
Vd vd 0 0
Bdp dp0 0 V = {vcc-0.2} + 0.5*v(vd)
Bdn dn0 0 V = {vcc-0.2} - 0.5*v(vd)
Rdp dp0 dp 250
Rdn dn0 dn 250
Iib vdd ib 100u
Iib2 vdd ib2 100u
Rpd pd 0 1k
X1 dp dn ckp ckn qp qn iop ion pd ib vcc vdd 0 cml_latch
Vmp iop iopd 0
Vmn ion iond 0
Iref vdd iref 100u
Vc0 c0 0 {c0*vdd}
Vc1 c1 0 {c1*vdd}
Vc2 c2 0 {c2*vdd}
Vc3 c3 0 {c3*vdd}
Vc4 c4 0 {c4*vdd}
Vc5 c5 0 {c5*vdd}
Vc6 c6 0 {c6*vdd}
Vl0 l0 0 {l0*vdd}
Vl1 l1 0 {l1*vdd}
Vl2 l2 0 {l2*vdd}
Vl3 l3 0 {l3*vdd}
Vl4 l4 0 {l4*vdd}
Vl5 l5 0 {l5*vdd}
Rc0 c0 cc0 1k
Rc1 c1 cc1 1k
Rc2 c2 cc2 1k
Rc3 c3 cc3 1k
Rc4 c4 cc4 1k
Rc5 c5 cc5 1k
Rc6 c6 cc6 1k
Rl0 l0 ll0 1k
Rl1 l1 ll1 1k
Rl2 l2 ll2 1k
Rl3 l3 ll3 1k
Rl4 l4 ll4 1k
Rl5 l5 ll5 1k
XT cc0 cc1 cc2 cc3 cc4 cc5 cc6 ll0 ll1 ll2 ll3 ll4 ll5 iref iopd iond vdd 0 trim_dac
* next stages: L2 (holding: clock pins swapped) and tap_sel, 10 fF of route per side
X2 qp qn ckn ckp q2p q2n q2p q2n pd ib2 vcc vdd 0 cml_latch
Iib3 vdd ib3 100u
Vbp bp0 0 {vcc}
Vbn bn0 0 {vcc-0.25}
Rbp bp0 bp 250
Rbn bn0 bn 250
Rsel sel 0 1k
XTS qp qn bp bn sel tsp tsn ib3 vcc vdd 0 tap_sel
RTL1 vcc tsp 100
RTL2 vcc tsn 100
CLP qp 0 10f
CLN qn 0 10f
* 1 Gohm from every node to ground (about 1 nA): at slow no sweep of the 7-bit DAC's deck found
* an operating point at its start (vd = -0.35 V, code 0 included: trouble with x1.xq1); with it
* 10 of 14 trim codes converge at slow, all 14 at tt and fast, and lev codes 2 and 8 at tt and 40
* at fast have none (docs/notes/trim_dac-range-shortfall.md): a code without a threshold is
* counted (trim_lsb_error) and spoils the bench's fits
.option rshunt=1e9
.control
set num_threads=1
* kind 0: trim codes (signed, lev 0); kind 1: lev codes (unsigned, trim 0)
let s_cv = 0
let s_cc = 0
let t_res = 0
let l_res = 0
let l_cv = 0
let l_cc = 0
let l_cmax = 0
let t_cmax = 0
let code200 = 999
let vth0 = 0
let vtrim8 = 0
let vlev63 = 0
let nbad = 0
* (compose would read '-64 -48' as one expression: the codes are listed offset by 64)
compose tcu values 0 16 32 48 56 60 63 65 68 72 80 96 112 127
let tcodes = tcu - 64
compose lcodes values 1 2 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 63
compose tv values 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose lv values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
foreach kind 2 0 1
  if $kind = 2
    set clist = ( 0 )
  end
  if $kind = 0
    set clist = ( -64 -48 -32 -16 -8 -4 -1 1 4 8 16 32 48 63 )
  end
  if $kind = 1
    set clist = ( 1 2 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 63 )
  end
  let idx = 0
  foreach c $clist
    let u = $c
    if u < 0
      let u = u + 128
    end
    let kb = 0
    while kb < 7
      let hh = floor(u/2)
      let bit = u - 2*hh
      let u = hh
      if $kind = 1
        alterparam c{$&kb}=0
        if kb < 6
          alterparam l{$&kb}=$&bit
        end
      else
        alterparam c{$&kb}=$&bit
        if kb < 6
          alterparam l{$&kb}=0
        end
      end
      let kb = kb + 1
    end
    reset
    dc Vd -0.35 0.35 0.5e-3
    let vq = v(qp)-v(qn)
    let vth_mv = 999
    if vecmax(vq) > 0
      if vecmin(vq) < 0
        meas dc vth when vq=0
        let vth_mv = 1e3*vth
      end
    end
    if vth_mv > 998
* the operating point of the first sweep point can fail (seen at fast): sweep once more downwards
      dc Vd 0.35 -0.35 -0.5e-3
      let vq = v(qp)-v(qn)
      if vecmax(vq) > 0
        if vecmin(vq) < 0
          meas dc vth when vq=0
          let vth_mv = 1e3*vth
        end
      end
    end
    if vth_mv > 998
      let nbad = nbad + 1
    end
    meas dc ip find i(Vmp) at=0
    meas dc in find i(Vmn) at=0
    let ip_ua = 1e6*ip
    let in_ua = 1e6*in
    set cn = $c
    if $c < 0
      let cabs = -$c
      set cn = m$&cabs
    end
    if $kind = 2
      let vth0 = vth_mv
      echo "trim_vth_mv_code0 = $&vth_mv"
      let g = deriv(vq)
      meas dc gain0 find g when vq=0
      echo "latch_track_gain_dc = $&gain0"
    end
    if $kind = 0
      let tv[idx] = vth_mv - vth0
      echo "trim_vth_mv_code$cn = $&vth_mv"
      echo "trim_iop_ua_code$cn = $&ip_ua"
      echo "trim_ion_ua_code$cn = $&in_ua"
    end
    if $kind = 1
      let lv[idx] = vth_mv - vth0
      echo "lev_vth_mv_code$c = $&vth_mv"
      echo "lev_iop_ua_code$c = $&ip_ua"
    end
    let idx = idx + 1
  end
end
* least-squares steps through the origin
let k = 0
while k < 14
  let s_cv = s_cv + tcodes[k]*tv[k]
  let s_cc = s_cc + tcodes[k]*tcodes[k]
  let k = k + 1
end
let trim_lsb = s_cv/s_cc
let k = 0
while k < 18
  if lv[k] <= 230
    let l_cv = l_cv + lcodes[k]*lv[k]
    let l_cc = l_cc + lcodes[k]*lcodes[k]
    let l_cmax = lcodes[k]
  end
  if lv[k] >= 200
    if code200 > 998
      let code200 = lcodes[k]
    end
  end
  let k = k + 1
end
let lev_lsb = l_cv/l_cc
let k = 0
while k < 14
  let r = abs(tv[k] - trim_lsb*tcodes[k])/(trim_lsb*64)
  if r > t_res
    let t_res = r
  end
  let k = k + 1
end
let k = 0
while k < 18
  if lcodes[k] <= l_cmax
    let r = abs(lv[k] - lev_lsb*lcodes[k])/(lev_lsb*l_cmax)
    if r > l_res
      let l_res = r
    end
  end
  let k = k + 1
end
let t_pct = 100*t_res
let l_pct = 100*l_res
let lev_fs = lv[17]
let sign_ok = 0
if tv[9] > 0
  let sign_ok = 1
end
if nbad > 0
  echo "trim_lsb_error: $&nbad codes without a threshold"
end
echo "trim_lsb_mv = $&trim_lsb"
echo "trim_nonlin_pct = $&t_pct"
echo "trim_sign_ok = $&sign_ok"
echo "lev_lsb_mv = $&lev_lsb"
echo "lev_nonlin_pct = $&l_pct"
echo "lev_fit_max_code = $&l_cmax"
echo "lev_code_at_200mv = $&code200"
echo "lev_vth_code63_mv = $&lev_fs"
* operating point at the largest trim currents plus the level (the error slicer's worst case):
* cases 1..4 = trim +63 / lev at 200 mV (lev_code_at_200mv), trim +63 / lev 63 (both on io_p),
* trim -64 / lev 63 (io_n and io_p), trim -64 / lev 0; read where q_p = q_n (the tracking pair
* balanced, as at the decision), the sweep widened to +-0.5 V (thresholds up to about 0.41 V).
* op_*: qcm = output common mode while tracking; vce_q1/q2 tracking pair, q5 clock pair, q9/q11
* steering pairs (e - io); x, y the DAC's summing nodes and s5 its largest unit's drain (the unit's
* Vds); io_p/io_n; l5 the largest lev unit's drain.
let lc200 = code200
if lc200 > 63
  let lc200 = 63
end
foreach ocase 1 2 3 4
  let tcv = 63
  let lcv = lc200
  if $ocase = 2
    let lcv = 63
  end
  if $ocase = 3
    let tcv = -64
    let lcv = 63
  end
  if $ocase = 4
    let tcv = -64
    let lcv = 0
  end
  let u = tcv
  if u < 0
    let u = u + 128
  end
  let w = lcv
  let kb = 0
  while kb < 7
    let hh = floor(u/2)
    let bit = u - 2*hh
    let u = hh
    alterparam c{$&kb}=$&bit
    if kb < 6
      let hw = floor(w/2)
      let lbit = w - 2*hw
      let w = hw
      alterparam l{$&kb}=$&lbit
    end
    let kb = kb + 1
  end
  echo "op_trim_code_case$ocase = $&tcv"
  echo "op_lev_code_case$ocase = $&lcv"
  reset
  dc Vd -0.5 0.5 1e-3
  let vq = v(qp)-v(qn)
  let ok = 0
  if vecmax(vq) > 0
    if vecmin(vq) < 0
      let ok = 1
    end
  end
  if ok = 0
    echo "trim_lsb_error: operating-point case $ocase without a threshold"
  else
    meas dc o_vth when vq=0
    let qcm = (v(qp)+v(qn))/2 - v(vcc)
    let vq1 = v(qn)-v(x1.e1)
    let vq2 = v(qp)-v(x1.e2)
    let vq5 = v(x1.et)-v(x1.t)
    let vq9 = v(x1.e2)-v(iop)
    let vq11 = v(x1.e1)-v(ion)
    let vx = v(xt.x)
    let vy = v(xt.y)
    let vs5 = v(xt.s5)
    let vl5 = v(xt.l5)
    let vio_p = v(iop)
    let vio_n = v(ion)
    meas dc o_qcm find qcm when vq=0
    meas dc o_q1 find vq1 when vq=0
    meas dc o_q2 find vq2 when vq=0
    meas dc o_q5 find vq5 when vq=0
    meas dc o_q9 find vq9 when vq=0
    meas dc o_q11 find vq11 when vq=0
    meas dc o_x find vx when vq=0
    meas dc o_y find vy when vq=0
    meas dc o_s5 find vs5 when vq=0
    meas dc o_l5 find vl5 when vq=0
    meas dc o_iop find vio_p when vq=0
    meas dc o_ion find vio_n when vq=0
    meas dc o_ip find i(Vmp) when vq=0
    meas dc o_in find i(Vmn) when vq=0
    let o_vth_mv = 1e3*o_vth
    let o_ip_ua = 1e6*o_ip
    let o_in_ua = 1e6*o_in
    let o_qcm_vcc = o_qcm
    echo "op_vth_mv_case$ocase = $&o_vth_mv"
    echo "op_iop_ua_case$ocase = $&o_ip_ua"
    echo "op_ion_ua_case$ocase = $&o_in_ua"
    echo "op_qcm_below_vcc_case$ocase = $&o_qcm_vcc"
    echo "op_vce_q1_case$ocase = $&o_q1"
    echo "op_vce_q2_case$ocase = $&o_q2"
    echo "op_vce_q5_case$ocase = $&o_q5"
    echo "op_vce_q9_case$ocase = $&o_q9"
    echo "op_vce_q11_case$ocase = $&o_q11"
    echo "op_v_x_case$ocase = $&o_x"
    echo "op_v_y_case$ocase = $&o_y"
    echo "op_v_s5_case$ocase = $&o_s5"
    echo "op_v_l5_case$ocase = $&o_l5"
    echo "op_v_iop_case$ocase = $&o_iop"
    echo "op_v_ion_case$ocase = $&o_ion"
  end
end
.endc
.end
