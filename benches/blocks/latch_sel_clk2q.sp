latch_sel_clk2q: cml_latch_sel clock-to-q with edge low and high, against cml_latch
* Clock 5 GHz CML-L (CM vcc-1.0, 400 mVppd), 25 ps edges, 50 ohm source. Full CML-H data
* (250 mV per side, CM vcc-0.13) behind 250 ohm, toggling every 200 ps in the middle of the hold
* phase of the latch it feeds: data A (transitions at 200k+350 ps) for latches transparent while
* ck_p > ck_n, data B (200k+250 ps) for the other phase. XS (cml_latch_sel) takes A with edge low
* and B with edge high; the references are cml_latch X1 (clock straight, data A) and X3 (clock
* swapped, data B). Each q load: two npn13G2 pairs + 30 fF per side.
.param vcm={vcc-0.13} ckcm={vcc-1.0} cka=0.1 amp=0.25 edgev=0 pdon=0
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vckp ckp0 0 PULSE({ckcm+cka} {ckcm-cka} 87.5p 25p 25p 75p 200p)
Vckn ckn0 0 PULSE({ckcm-cka} {ckcm+cka} 87.5p 25p 25p 75p 200p)
Rckp ckp0 ckp 50
Rckn ckn0 ckn 50
VsqA sqa 0 PULSE(-1 1 337.5p 25p 25p 175p 400p)
VsqB sqb 0 PULSE(-1 1 237.5p 25p 25p 175p 400p)
RsqA sqa 0 1k
RsqB sqb 0 1k
BAp ap0 0 V = {vcm} + 0.5*{amp}*v(sqa)
BAn an0 0 V = {vcm} - 0.5*{amp}*v(sqa)
BBp bp0 0 V = {vcm} + 0.5*{amp}*v(sqb)
BBn bn0 0 V = {vcm} - 0.5*{amp}*v(sqb)
BSp sp0 0 V = {vcm} + 0.5*{amp}*({edgev} > 0.5 ? v(sqb) : v(sqa))
BSn sn0 0 V = {vcm} - 0.5*{amp}*({edgev} > 0.5 ? v(sqb) : v(sqa))
RAp ap0 ap 250
RAn an0 an 250
RBp bp0 bp 250
RBn bn0 bn 250
RSp sp0 sp 250
RSn sn0 sn 250
Iib1 vdd ib1 100u
Iib3 vdd ib3 100u
Iibs vdd ibs 100u
Vpd pd0 0 {pdon*vdd}
Rpd pd0 pd 1k
Ved ed0 0 {edgev*vdd}
Red ed0 edge 1k
X1 ap an ckp ckn q1p q1n i1p i1n pd ib1 vcc vdd 0 cml_latch
X3 bp bn ckn ckp q3p q3n i3p i3n pd ib3 vcc vdd 0 cml_latch
XS sp sn ckp ckn edge qsp qsn isp isn pd ibs vcc vdd 0 cml_latch_sel
* io pins open (no trim current)
I1p i1p 0 0
I1n i1n 0 0
I3p i3p 0 0
I3n i3n 0 0
Isp isp 0 0
Isn isn 0 0
* loads: two npn13G2 pairs (ideal tails, 250 ohm collector loads) + 30 fF per side on each q
XQA1 vcc q1p ea1 0 npn13G2 Nx=1
XQA2 vcc q1n ea1 0 npn13G2 Nx=1
IA1 ea1 0 1m
XQB1 vcc q1p eb1 0 npn13G2 Nx=1
XQB2 vcc q1n eb1 0 npn13G2 Nx=1
IB1 eb1 0 0.5m
XQA3 vcc q3p ea3 0 npn13G2 Nx=1
XQA4 vcc q3n ea3 0 npn13G2 Nx=1
IA3 ea3 0 1m
XQB3 vcc q3p eb3 0 npn13G2 Nx=1
XQB4 vcc q3n eb3 0 npn13G2 Nx=1
IB3 eb3 0 0.5m
XQA5 vcc qsp eas 0 npn13G2 Nx=1
XQA6 vcc qsn eas 0 npn13G2 Nx=1
IAS eas 0 1m
XQB5 vcc qsp ebs 0 npn13G2 Nx=1
XQB6 vcc qsn ebs 0 npn13G2 Nx=1
IBS ebs 0 0.5m
C1P q1p 0 30f
C1N q1n 0 30f
C3P q3p 0 30f
C3N q3n 0 30f
CSP qsp 0 30f
CSN qsn 0 30f
.control
set num_threads=1
option method=gear
foreach e 0 1
  alterparam edgev=$e
  reset
  tran 0.5p 2.6n
  let vck = v(ckp)-v(ckn)
  let vq1 = v(q1p)-v(q1n)
  let vq3 = v(q3p)-v(q3n)
  let vqs = v(qsp)-v(qsn)
  if $e = 0
    meas tran tr_s trig vck val=0 td=1.39n rise=1 targ vqs val=0 td=1.39n cross=1
    meas tran tf_s trig vck val=0 td=1.59n rise=1 targ vqs val=0 td=1.59n cross=1
    meas tran tr_r trig vck val=0 td=1.39n rise=1 targ vq1 val=0 td=1.39n cross=1
    meas tran tf_r trig vck val=0 td=1.59n rise=1 targ vq1 val=0 td=1.59n cross=1
  else
    meas tran tr_s trig vck val=0 td=1.29n fall=1 targ vqs val=0 td=1.29n cross=1
    meas tran tf_s trig vck val=0 td=1.49n fall=1 targ vqs val=0 td=1.49n cross=1
    meas tran tr_r trig vck val=0 td=1.29n fall=1 targ vq3 val=0 td=1.29n cross=1
    meas tran tf_r trig vck val=0 td=1.49n fall=1 targ vq3 val=0 td=1.49n cross=1
  end
  let c2q_s = 1e12*max(tr_s, tf_s)
  let c2q_r = 1e12*max(tr_r, tf_r)
  let dc2q = c2q_s - c2q_r
  meas tran qs_hi max vqs from=1.4n to=2.2n
  meas tran qs_lo min vqs from=1.4n to=2.2n
  let sw = 1e3*(qs_hi - qs_lo)/2
  echo "latchsel_c2q_ps_edge$e = $&c2q_s"
  echo "latch_ref_c2q_ps_edge$e = $&c2q_r"
  echo "latchsel_c2q_minus_ref_ps_edge$e = $&dc2q"
  echo "latchsel_q_swing_se_mv_edge$e = $&sw"
end
alterparam edgev=0
reset
op
let isel = -1e3*i(Vvcc)
echo "all_ivcc_ma_incl_loads = $&isel"
.endc
.end
