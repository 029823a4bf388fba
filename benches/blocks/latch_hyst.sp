latch_hyst: cml_latch hysteresis, input swept slowly up then down with the 5 GHz clock running
* The data-slicer position as in the lane: the summer output (an ideal source behind 250 ohm
* per side, the summer's load resistance, CM vcc-0.2) through lat_in (selb low, cal low) into
* the latch X1 with its trim_dac on io_p/io_n (codes 0); X1's q loaded by its real next stages:
* L2 (cml_latch on the opposite clock phase, io tied to q as in spice/slicers.sp) and tap_sel
* (input a; b held at a static CML-H level; sel low) plus 10 fF of route per side (100 um of
* Metal2 at 0.1 fF/um to tap_sel; L2 sits beside the latch, and the latch's own 5 fF Cw stands
* for its first 50 um). tap_sel's outputs carry one npn13G2 pair of the summer's tap (0.8 mA) on
* 100 ohm loads.
* Clock 5 GHz CML-L (CM vcc-1.0, 400 mVppd), 25 ps edges, 50 ohm source. X1 is transparent
* while ck_p > ck_n and samples at the falling crossings (200k+100 ps); its decision is read at
* the end of each hold (200k+195 ps).
* Input vd: held at -vr for th = 8 ns (the HBTs' thermal state settles on decision 0: thermal time
* constant about 5 ns at Nx=1), ramped to +vr over tr, held th (decision 1), ramped back to
* -vr over tr. Threshold up = vd at the first 0 -> 1 decision of the rising ramp; threshold down
* = vd at the first 1 -> 0 of the falling ramp; hysteresis = up - down, offset = their mean.
* Resolution: 2 vr / (tr / 200 ps) per clock period (0.2 mV with the values below); a decision
* has been constant for th plus half a ramp (14 ns, about 3 thermal time constants) when it flips.
* The transient starts from zero (uic): decks with several of these latches found no operating
* point (docs/notes/cml_latch-operating-point.md); the first plateau settles the state.
* The trim code (pos: code tcode >= 0 on bits c0..c4) lets the same bench check that the trim
* moves both thresholds together.
.param vr=6m tr=12n th=8n dcm=0.2 tcode=0
.param t1={th} t2={th+tr} t3={2*th+tr} t4={2*th+2*tr}
.csparam tp1={t1} tp2={t2} tp3={t3} tp4={t4}
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vckp ckp0 0 PULSE({vcc-1.0+0.1} {vcc-1.0-0.1} 87.5p 25p 25p 75p 200p)
Vckn ckn0 0 PULSE({vcc-1.0-0.1} {vcc-1.0+0.1} 87.5p 25p 25p 75p 200p)
Rckp ckp0 ckp 50
Rckn ckn0 ckn 50
Vd vd 0 PWL(0 {-vr} {t1} {-vr} {t2} {vr} {t3} {vr} {t4} {-vr})
Rvd vd 0 1k
Bsp sp0 0 V = {vcc-dcm} + 0.5*v(vd)
Bsn sn0 0 V = {vcc-dcm} - 0.5*v(vd)
Rsp sp0 sp 250
Rsn sn0 sn 250
* lat_in: selb low (a), cal low; cm at the summer CM behind 100 ohm
Vcm cm0 0 {vcc-dcm}
Rcm cm0 cm 100
Rselb selb 0 1k
Rcal cal 0 1k
XSW sp sn sp sn cm selb cal lp ln vcc vdd 0 lat_in
Iib1 vdd ib1 100u
Iib2 vdd ib2 100u
Rpd pd 0 1k
X1 lp ln ckp ckn q1p q1n io1p io1n pd ib1 vcc vdd 0 cml_latch
* trim_dac on X1 (lev 0; trim code tcode, 0..31 on bits 0..4, bits 5 and 6 at 0)
Iref vdd iref 100u
Vt0 t0x 0 {vdd*(floor(tcode/1)-2*floor(tcode/2))}
Vt1 t1x 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
Vt2 t2x 0 {vdd*(floor(tcode/4)-2*floor(tcode/8))}
Vt3 t3x 0 {vdd*(floor(tcode/8)-2*floor(tcode/16))}
Vt4 t4x 0 {vdd*(floor(tcode/16)-2*floor(tcode/32))}
Rt0 t0x tc0 1k
Rt1 t1x tc1 1k
Rt2 t2x tc2 1k
Rt3 t3x tc3 1k
Rt4 t4x tc4 1k
Rcz cz 0 1k
XT tc0 tc1 tc2 tc3 tc4 cz cz cz cz cz cz cz cz iref io1p io1n vdd 0 trim_dac
* L2 (opposite phase), io tied to q as in slicers.sp
X2 q1p q1n ckn ckp q2p q2n q2p q2n pd ib2 vcc vdd 0 cml_latch
XQC1 cc1 q2p ec 0 npn13G2 Nx=1
XQC2 cc2 q2n ec 0 npn13G2 Nx=1
RC1 vcc cc1 250
RC2 vcc cc2 250
IC ec 0 1m
* tap_sel (a = X1), b static, sel low
Iib3 vdd ib3 100u
Vbp bp0 0 {vcc}
Vbn bn0 0 {vcc-0.25}
Rbp bp0 bp 250
Rbn bn0 bn 250
Rsel sel 0 1k
XTS q1p q1n bp bn sel tsp tsn ib3 vcc vdd 0 tap_sel
XQT1 ct1 tsp et 0 npn13G2 Nx=1
XQT2 ct2 tsn et 0 npn13G2 Nx=1
IT et 0 0.8m
RTL1 vcc ct1 100
RTL2 vcc ct2 100
CL1P q1p 0 10f
CL1N q1n 0 10f
.control
set num_threads=1
option method=gear
save v(q1p) v(q1n) v(vd) v(ckp) v(ckn)
tran 1p $&tp4 uic
let vq = v(q1p)-v(q1n)
* decisions at the end of each hold, from the start of each ramp
let nup = 0
let ndn = 0
let vup = 999
let vdn = 999
let k = floor(tp1/200e-12)
let kend = floor(tp2/200e-12)
let prev = -1
while k < kend
  let tq = 200e-12*k + 195e-12
  meas tran vs find vq at=$&tq
  meas tran vin find v(vd) at=$&tq
  if vs > 0
    if prev < 0
      if vup > 998
        let vup = vin
      end
      let nup = nup + 1
    end
  end
  if vs > 0
    let prev = 1
  else
    let prev = -1
  end
  let k = k + 1
end
let k = floor(tp3/200e-12)
let kend = floor(tp4/200e-12)
let prev = 1
while k < kend
  let tq = 200e-12*k + 195e-12
  meas tran vs find vq at=$&tq
  meas tran vin find v(vd) at=$&tq
  if vs < 0
    if prev > 0
      if vdn > 998
        let vdn = vin
      end
      let ndn = ndn + 1
    end
  end
  if vs > 0
    let prev = 1
  else
    let prev = -1
  end
  let k = k + 1
end
* the decision at the end of each hold plateau must be the plateau's (else no threshold found)
let tq = tp1 - 5e-12
meas tran vs_lo find vq at=$&tq
let tq = tp3 - 5e-12
meas tran vs_hi find vq at=$&tq
let ok = 1
if vs_lo > 0
  let ok = 0
end
if vs_hi < 0
  let ok = 0
end
if vup > 998
  let ok = 0
end
if vdn > 998
  let ok = 0
end
if ok > 0
  let up_mv = 1e3*vup
  let dn_mv = 1e3*vdn
  let hyst_mv = up_mv - dn_mv
  let off_mv = (up_mv + dn_mv)/2
  echo "hyst_thr_up_mv = $&up_mv"
  echo "hyst_thr_down_mv = $&dn_mv"
  echo "hyst_mv = $&hyst_mv"
  echo "hyst_offset_mv = $&off_mv"
  echo "hyst_flips_up = $&nup"
  echo "hyst_flips_down = $&ndn"
else
  echo "hyst_error: no threshold inside +-vr (or a plateau decided wrongly)"
end
.endc
.end
