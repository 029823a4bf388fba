latch_sel_resel: cml_latch_sel reselection time, edge swapped low -> high and high -> low
* Clock 5 GHz CML-L (CM vcc-1.0, 400 mVppd), 25 ps edges, 50 ohm. One 10 Gb/s data stream
* (full CML-H swing, CM vcc-0.2, 25 ps edges, 250 ohm sources) feeds three latches: X1
* (cml_latch, transparent while ck_p > ck_n: samples at 200k+100 ps), X3 (cml_latch, clock
* swapped: samples at 200k+200 ps) and XS (cml_latch_sel, clock straight: edge low = X1's phase,
* edge high = X3's). From 0.9 ns the stream repeats 8 bits (1 1 0 0 1 0 0 0, slot j centred at
* 100 j ps): X1 reads the odd slots (1 0 1 0), X3 the even ones (1 0 0 0), so a latch on the
* wrong phase disagrees with the reference of the right one at one sample in four.
* XS loaded by its real next stages: its L2 (cml_latch_sel with the complementary edge, io open
* to q) and tap_sel (input b; sel high) plus 10 fF of route per side; X1/X3 by an L2 each.
* Every io pin is left open (no trim current; the latches bias them themselves); an io pin tied
* to vcc or to q made the operating point fail here.
* edge (and L2's edgeb) from 0 or vdd through 1 kohm with 50 ps edges: low -> high at ts1, back
* at ts2. Each sample of XS (q at the end of its hold: 200k+195 ps for edge low, 200k+295 ps for
* edge high) is compared with the reference of the same phase; reselection = the time from the
* edge pin's vdd/2 crossing to the end of the last disagreeing sample after it. gate figures:
* from the same crossing until g1/g2 have both crossed 20 % / 80 % of vcc towards their new
* levels; resel_gate_low_v is the low gate's level before the swap. The transient starts from
* zero (uic): with these latches the deck found no operating point (cml_latch-operating-point.md).
.param ts1=3n ts2=9n tend=15n
.csparam cts1={ts1} cts2={ts2} ctend={tend}
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vckp ckp0 0 PULSE({vcc-1.0+0.1} {vcc-1.0-0.1} 87.5p 25p 25p 75p 200p)
Vckn ckn0 0 PULSE({vcc-1.0-0.1} {vcc-1.0+0.1} 87.5p 25p 25p 75p 200p)
Rckp ckp0 ckp 50
Rckn ckn0 ckn 50
* 10 Gb/s stream, bit boundaries at 100k+50 ps (slot j centred at 100 j ps), 8-bit period 800 ps
Vpat pat 0 PWL(0 1 237.5p 1 262.5p -1 437.5p -1 462.5p 1 537.5p 1 562.5p -1 837.5p -1 862.5p 1 1037.5p 1 1062.5p -1 1237.5p -1 1262.5p 1 1337.5p 1 1362.5p -1 1637.5p -1 1662.5p 1) r=862.5p
Rpat pat 0 1k
Bdp dp0 0 V = {vcc-0.2} + 0.125*v(pat)
Bdn dn0 0 V = {vcc-0.2} - 0.125*v(pat)
Rdp1 dp0 dp1 250
Rdn1 dn0 dn1 250
Rdp3 dp0 dp3 250
Rdn3 dn0 dn3 250
Rdps dp0 dps 250
Rdns dn0 dns 250
Ved ed0 0 PWL(0 0 {ts1} 0 {ts1+50p} {vdd} {ts2} {vdd} {ts2+50p} 0)
Red ed0 edge 1k
Vedb edb0 0 PWL(0 {vdd} {ts1} {vdd} {ts1+50p} 0 {ts2} 0 {ts2+50p} {vdd})
Redb edb0 edgeb 1k
Rpd pd 0 1k
Iib1 vdd ib1 100u
Iib3 vdd ib3 100u
Iibs vdd ibs 100u
Iib12 vdd ib12 100u
Iib32 vdd ib32 100u
Iibs2 vdd ibs2 100u
Iibt vdd ibt 100u
X1 dp1 dn1 ckp ckn q1p q1n i1p i1n pd ib1 vcc vdd 0 cml_latch
X3 dp3 dn3 ckn ckp q3p q3n i3p i3n pd ib3 vcc vdd 0 cml_latch
XS dps dns ckp ckn edge qsp qsn isp isn pd ibs vcc vdd 0 cml_latch_sel
* next stages
X12 q1p q1n ckn ckp q12p q12n o12p o12n pd ib12 vcc vdd 0 cml_latch
X32 q3p q3n ckp ckn q32p q32n o32p o32n pd ib32 vcc vdd 0 cml_latch
XS2 qsp qsn ckp ckn edgeb qs2p qs2n os2p os2n pd ibs2 vcc vdd 0 cml_latch_sel
Vap ap0 0 {vcc}
Van an0 0 {vcc-0.25}
Rap ap0 ap 250
Ran an0 an 250
Vsel sel0 0 {vdd}
Rsel sel0 sel 1k
XTS ap an qsp qsn sel tsp tsn ibt vcc vdd 0 tap_sel
RTL1 vcc tsp 100
RTL2 vcc tsn 100
CSP qsp 0 10f
CSN qsn 0 10f
.control
set num_threads=1
option method=gear
save v(q1p) v(q1n) v(q3p) v(q3n) v(qsp) v(qsn) v(edge) v(xs.g1) v(xs.g2) v(vcc) v(vdd)
tran 1p $&ctend uic
let vq1 = v(q1p)-v(q1n)
let vq3 = v(q3p)-v(q3n)
let vqs = v(qsp)-v(qsn)
let vh = v(vdd)[0]/2
let vc = v(vcc)[0]
let tw1 = cts1 - 100e-12
let v20 = 0.2*vc
let v80 = 0.8*vc
let tw2 = cts2 - 100e-12
meas tran tx1 when v(edge)=vh rise=1 td=$&tw1
meas tran tx2 when v(edge)=vh fall=1 td=$&tw2
* gates: low -> high swap turns g1 off and g2 on (crossings of 20 % and 80 % of vcc)
meas tran tg1off when v(xs.g1)=v20 fall=1 td=$&tw1
meas tran tg2on when v(xs.g2)=v80 rise=1 td=$&tw1
meas tran tg2off when v(xs.g2)=v20 fall=1 td=$&tw2
meas tran tg1on when v(xs.g1)=v80 rise=1 td=$&tw2
meas tran g2lo find v(xs.g2) at=$&tw1
let gate_up = 1e9*(max(tg1off, tg2on) - tx1)
let gate_dn = 1e9*(max(tg2off, tg1on) - tx2)
* samples: before ts1 and after ts2 compare with X1 (edge low), between with X3 (edge high)
let nbad_pre = 0
let last_up = tx1
let last_dn = tx2
let nchk = 0
let k = 5
while k < 74
  let ta = 200e-12*k + 195e-12
  let tb = 200e-12*k + 295e-12
  if ta < cts1
    meas tran a find vqs at=$&ta
    meas tran r find vq1 at=$&ta
    if a*r < 0
      let nbad_pre = nbad_pre + 1
    end
    let nchk = nchk + 1
  end
  if tb > tx1
    if tb < cts2
      meas tran a find vqs at=$&tb
      meas tran r find vq3 at=$&tb
      if a*r < 0
        let last_up = tb
      end
      let nchk = nchk + 1
    end
  end
  if ta > tx2
    meas tran a find vqs at=$&ta
    meas tran r find vq1 at=$&ta
    if a*r < 0
      let last_dn = ta
    end
    let nchk = nchk + 1
  end
  let k = k + 1
end
let resel_up = 1e9*(last_up - tx1)
let resel_dn = 1e9*(last_dn - tx2)
let resel = max(resel_up, resel_dn)
* a reselection that still disagrees at the end of its window is not over
let win_up = 1e9*(cts2 - tx1) - 1
let win_dn = 1e9*(ctend - tx2) - 1
if resel_up > win_up
  echo "resel_error: edge low -> high not settled within its window"
end
if resel_dn > win_dn
  echo "resel_error: edge high -> low not settled within its window"
end
echo "resel_low_to_high_ns = $&resel_up"
echo "resel_high_to_low_ns = $&resel_dn"
echo "resel_ns = $&resel"
echo "resel_gate_low_to_high_ns = $&gate_up"
echo "resel_gate_high_to_low_ns = $&gate_dn"
echo "resel_wrong_before_swap = $&nbad_pre"
echo "resel_gate_low_v = $&g2lo"
echo "resel_samples_checked = $&nchk"
.endc
.end
