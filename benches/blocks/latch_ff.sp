latch_ff: cml_latch then an L2 cml_latch on the opposite clock phase work as a flip-flop at 5 GHz
* Clock 5 GHz CML-L (CM vcc-1.0, 400 mVppd), 25 ps edges, 50 ohm source; L1 transparent while
* ck_p > ck_n (samples at the falling crossings, 200k+300 ps), L2 on the swapped clock.
* Data: 40 bits of PRBS7 at 5 Gb/s (one half-rate stream), 25 ps edges, 250 ohm sources, bit k
* centred on L1's sampling instant; amplitude amp = differential peak (25 mV = the 50 mVppd eye).
* L1 q load: L2 + one npn13G2 pair (tap_sel) + 30 fF + its trim_dac on io_p/io_n; L2 q load: two npn13G2 pairs + 30 fF.
* Check: L2's q at 200k+490 ps (end of its hold) must equal bit k, for every k.
.param vcm={vcc-0.2} ckcm={vcc-1.0} cka=0.1 amp=0.025
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vckp ckp0 0 PULSE({ckcm+cka} {ckcm-cka} 87.5p 25p 25p 75p 200p)
Vckn ckn0 0 PULSE({ckcm-cka} {ckcm+cka} 87.5p 25p 25p 75p 200p)
Rckp ckp0 ckp 50
Rckn ckn0 ckn 50
Vpat pat 0 PWL(0p 1 1587.5p 1 1612.5p -1 2787.5p -1 2812.5p 1 2987.5p 1 3012.5p -1 3987.5p -1 4012.5p 1 4387.5p 1 4412.5p -1 5187.5p -1 5212.5p 1 5387.5p 1 5412.5p -1 5587.5p -1 5612.5p 1 5787.5p 1 5812.5p -1 6387.5p -1 6412.5p 1 7187.5p 1 7212.5p -1 7587.5p -1 7612.5p 1 7787.5p 1 7812.5p -1)
Rpat pat 0 1k
Bdp dp0 0 V = {vcm} + 0.5*{amp}*v(pat)
Bdn dn0 0 V = {vcm} - 0.5*{amp}*v(pat)
Rdp dp0 dp 250
Rdn dn0 dn 250
Iib1 vdd ib1 100u
Iib2 vdd ib2 100u
Rpd pd 0 1k
X1 dp dn ckp ckn q1p q1n io1p io1n pd ib1 vcc vdd 0 cml_latch
X2 q1p q1n ckn ckp q2p q2n io2p io2n pd ib2 vcc vdd 0 cml_latch
* L1 carries its trim DAC (codes 0, lev 0: the cascode drains load q_p/q_n unequally)
Iref vdd iref 100u
Rcz cz 0 1k
XT cz cz cz cz cz cz cz cz cz cz cz cz cz iref io1p io1n vdd 0 trim_dac
Iio2p io2p 0 0
Iio2n io2n 0 0
XQA1 ca1 q1p ea 0 npn13G2 Nx=1
XQA2 ca2 q1n ea 0 npn13G2 Nx=1
RA1 vcc ca1 250
RA2 vcc ca2 250
IA ea 0 1m
CL1P q1p 0 30f
CL1N q1n 0 30f
XQB1 cb1 q2p eb 0 npn13G2 Nx=1
XQB2 cb2 q2n eb 0 npn13G2 Nx=1
RB1 vcc cb1 250
RB2 vcc cb2 250
IB eb 0 1m
XQC1 cc1 q2p ec 0 npn13G2 Nx=1
XQC2 cc2 q2n ec 0 npn13G2 Nx=1
RC1 vcc cc1 250
RC2 vcc cc2 250
IC ec 0 0.5m
CL2P q2p 0 30f
CL2N q2n 0 30f
.control
set num_threads=1
option method=gear
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
foreach a 250 25 10 5
  let av = $a*1e-3
  alterparam amp=$&av
  reset
  tran 0.5p 8.6n
  let vq2 = v(q2p)-v(q2n)
  let nerr = 0
  let vmin = 10
  let k = 0
  while k < 40
    let tq = 200e-12*k + 490e-12
    meas tran vq find vq2 at=$&tq
    let s = 2*bits[k] - 1
    let w = s*vq
    if w < 0
      let nerr = nerr + 1
    end
    if w < vmin
      let vmin = w
    end
    let k = k + 1
  end
  let vmin_mv = 1e3*vmin
  echo "ff_errors_amp_mv$a = $&nerr"
  echo "ff_l2_min_level_mv_amp_mv$a = $&vmin_mv"
  echo "ff_bits_checked_amp_mv$a = 40"
end
.endc
.end
