frontend_chan: CTLE output through the project's 14 dB channel, 10 Gb/s PRBS7, codes 0 10 15
* Transmitter as frontend_tran.sp (PRBS7 seeded all ones, 254 bits, 100 ps UI, 25 ps edges,
* +-0.4 V EMF per side behind 50 ohm: 800 mVppd into a matched load), then the project's
* channel (channel/channel.sp: 14.0 dB at 5 GHz, 250 fF board pads at both ends, about 2.1 ns),
* then the bench's AC-coupling capacitors (1 uF, ideal) into rx_pad x2 -> rx_term -> ctle ->
* two summer main-pair equivalents (as in frontend_ac). The source idles at 0 V for the
* operating point. Figures over input bits 130..253 (the second PRBS period, after the
* channel's delay): CTLE output common mode, swing, Vce, and the eye at the CTLE output: for
* each delay D from 1.95 ns to 2.35 ns in 5 ps steps the smallest (2b-1)(out_p - out_n) over
* those bits sampled at 0.2 ns + i x 100 ps + D; eye height = the best D's value, eye width =
* the number of open D steps x 5 ps.
* vtt: the bias block's divider, 0.8 vcc behind 2 kohm.
.include $ROOT/channel/channel.sp

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vicc vcc vcc_c 0
Rvt1 vcc vtt 2.5k
Rvt2 vtt 0 10k
Iib 0 ib 100u

Vdat dat 0 PWL(
+ 0p 0 200p 0 225p 0.4 900p 0.4 925p -0.4 1500p -0.4 1525p 0.4 1600p 0.4
+ 1625p -0.4 2100p -0.4 2125p 0.4 2300p 0.4 2325p -0.4 2700p -0.4 2725p 0.4 2800p 0.4
+ 2825p -0.4 2900p -0.4 2925p 0.4 3000p 0.4 3025p -0.4 3300p -0.4 3325p 0.4 3700p 0.4
+ 3725p -0.4 3900p -0.4 3925p 0.4 4000p 0.4 4025p -0.4 4300p -0.4 4325p 0.4 4400p 0.4
+ 4425p -0.4 4500p -0.4 4525p 0.4 4700p 0.4 4725p -0.4 4900p -0.4 4925p 0.4 5200p 0.4
+ 5225p -0.4 5300p -0.4 5325p 0.4 5400p 0.4 5425p -0.4 5500p -0.4 5525p 0.4 5600p 0.4
+ 5625p -0.4 5800p -0.4 5825p 0.4 6300p 0.4 6325p -0.4 6400p -0.4 6425p 0.4 6500p 0.4
+ 6525p -0.4 6900p -0.4 6925p 0.4 7200p 0.4 7225p -0.4 7500p -0.4 7525p 0.4 7600p 0.4
+ 7625p -0.4 7800p -0.4 7825p 0.4 7900p 0.4 7925p -0.4 8100p -0.4 8125p 0.4 8300p 0.4
+ 8325p -0.4 8400p -0.4 8425p 0.4 8600p 0.4 8625p -0.4 8700p -0.4 8725p 0.4 8800p 0.4
+ 8825p -0.4 8900p -0.4 8925p 0.4 9100p 0.4 9125p -0.4 9200p -0.4 9225p 0.4 9600p 0.4
+ 9625p -0.4 9700p -0.4 9725p 0.4 9900p 0.4 9925p -0.4 10200p -0.4 10225p 0.4 10400p 0.4
+ 10425p -0.4 10500p -0.4 10525p 0.4 10600p 0.4 10625p -0.4 10800p -0.4 10825p 0.4 10900p 0.4
+ 10925p -0.4 11000p -0.4 11025p 0.4 11300p 0.4 11325p -0.4 11400p -0.4 11425p 0.4 11700p 0.4
+ 11725p -0.4 11900p -0.4 11925p 0.4 12100p 0.4 12125p -0.4 12300p -0.4 12325p 0.4 12400p 0.4
+ 12425p -0.4 12500p -0.4 12525p 0.4 12600p 0.4 12625p -0.4 12700p -0.4 12725p 0.4 12800p 0.4
+ 12825p -0.4 12900p -0.4 12925p 0.4 13600p 0.4 13625p -0.4 14200p -0.4 14225p 0.4 14300p 0.4
+ 14325p -0.4 14800p -0.4 14825p 0.4 15000p 0.4 15025p -0.4 15400p -0.4 15425p 0.4 15500p 0.4
+ 15525p -0.4 15600p -0.4 15625p 0.4 15700p 0.4 15725p -0.4 16000p -0.4 16025p 0.4 16400p 0.4
+ 16425p -0.4 16600p -0.4 16625p 0.4 16700p 0.4 16725p -0.4 17000p -0.4 17025p 0.4 17100p 0.4
+ 17125p -0.4 17200p -0.4 17225p 0.4 17400p 0.4 17425p -0.4 17600p -0.4 17625p 0.4 17900p 0.4
+ 17925p -0.4 18000p -0.4 18025p 0.4 18100p 0.4 18125p -0.4 18200p -0.4 18225p 0.4 18300p 0.4
+ 18325p -0.4 18500p -0.4 18525p 0.4 19000p 0.4 19025p -0.4 19100p -0.4 19125p 0.4 19200p 0.4
+ 19225p -0.4 19600p -0.4 19625p 0.4 19900p 0.4 19925p -0.4 20200p -0.4 20225p 0.4 20300p 0.4
+ 20325p -0.4 20500p -0.4 20525p 0.4 20600p 0.4 20625p -0.4 20800p -0.4 20825p 0.4 21000p 0.4
+ 21025p -0.4 21100p -0.4 21125p 0.4 21300p 0.4 21325p -0.4 21400p -0.4 21425p 0.4 21500p 0.4
+ 21525p -0.4 21600p -0.4 21625p 0.4 21800p 0.4 21825p -0.4 21900p -0.4 21925p 0.4 22300p 0.4
+ 22325p -0.4 22400p -0.4 22425p 0.4 22600p 0.4 22625p -0.4 22900p -0.4 22925p 0.4 23100p 0.4
+ 23125p -0.4 23200p -0.4 23225p 0.4 23300p 0.4 23325p -0.4 23500p -0.4 23525p 0.4 23600p 0.4
+ 23625p -0.4 23700p -0.4 23725p 0.4 24000p 0.4 24025p -0.4 24100p -0.4 24125p 0.4 24400p 0.4
+ 24425p -0.4 24600p -0.4 24625p 0.4 24800p 0.4 24825p -0.4 25000p -0.4 25025p 0.4 25100p 0.4
+ 25125p -0.4 25200p -0.4 25225p 0.4 25300p 0.4 25325p -0.4 25400p -0.4 25425p 0.4 25500p 0.4
+ 25525p -0.4
+ )
Vsp sp dat 0
Esn sn 0 dat 0 -1
Rsp sp txp 50
Rsn sn txn 50
Xch txp txn rxp rxn channel
Cacp rxp pad_p 1u
Cacn rxn pad_n 1u
Xpadp pad_p core_p vcc 0 rx_pad
Xpadn pad_n core_n vcc 0 rx_pad
Xterm core_p core_n vtt 0 rx_term
Xctle core_p core_n out_p out_n c0 c1 c2 c3 ib vcc_c vdd 0 ctle

Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Rb0 b0 c0 1k
Rb1 b1 c1 1k
Rb2 b2 c2 1k
Rb3 b3 c3 1k

XQa1 la1 out_p ea1 0 npn13G2 Nx=1
XQa2 la2 out_n ea2 0 npn13G2 Nx=1
Rea1 ea1 ta 75
Rea2 ea2 ta 75
Ita ta 0 1.5m
Rla1 vcc la1 110
Rla2 vcc la2 110
XQb1 lb1 out_p eb1 0 npn13G2 Nx=1
XQb2 lb2 out_n eb2 0 npn13G2 Nx=1
Reb1 eb1 tb 75
Reb2 eb2 tb 75
Itb tb 0 1.5m
Rlb1 vcc lb1 110
Rlb2 vcc lb2 110

.control
set num_threads=1
* gear integration: with the default trapezoidal rule the fast-corner run stalled at
* about 0.1 ps steps near 1.26 ns (before the data arrives); gear runs it
option method=gear
save vdd out_p out_n core_p core_n xctle.e_p xctle.e_n xctle.t_p vicc#branch
op
let vddv = v(vdd)
set vddval = "$&vddv"
foreach code 0 10 15
  let bb0 = $code - 2*floor($code/2)
  let bb1 = floor($code/2) - 2*floor($code/4)
  let bb2 = floor($code/4) - 2*floor($code/8)
  let bb3 = floor($code/8)
  let vv0 = bb0*$vddval
  let vv1 = bb1*$vddval
  let vv2 = bb2*$vddval
  let vv3 = bb3*$vddval
  alter vb0 dc = $&vv0
  alter vb1 dc = $&vv1
  alter vb2 dc = $&vv2
  alter vb3 dc = $&vv3
  tran 1p 27.8n 0 1p
  * a transient that stopped early leaves every meas at 0: fail loudly instead
  let tend = time[length(time)-1]
  if tend < 27.7e-9
    echo "ERROR: frontend_chan code $code stopped at $&tend s, before 27.8 ns"
  end
  let vd = v(out_p) - v(out_n)
  let vcm = (v(out_p) + v(out_n))/2
  let vin = v(core_p) - v(core_n)
  let vce1 = v(out_n) - v(xctle.e_p)
  let vce2 = v(out_p) - v(xctle.e_n)
  meas tran cmavg avg vcm from=15.1n to=27.6n
  meas tran vdmax max vd from=15.1n to=27.6n
  meas tran vdmin min vd from=15.1n to=27.6n
  meas tran vinmax max vin from=15.1n to=27.6n
  meas tran vinmin min vin from=15.1n to=27.6n
  meas tran ce1min min vce1 from=15.1n to=27.6n
  meas tran ce1max max vce1 from=15.1n to=27.6n
  meas tran ce2min min vce2 from=15.1n to=27.6n
  meas tran ce2max max vce2 from=15.1n to=27.6n
  let swing = vdmax - vdmin
  let inswing = vinmax - vinmin
  let vcemin = ce1min
  if ce2min < vcemin
    let vcemin = ce2min
  end
  let vcemax = ce1max
  if ce2max > vcemax
    let vcemax = ce2max
  end
  echo "chan_out_cm_v_c$code = $&cmavg"
  echo "chan_out_swing_vppd_c$code = $&swing"
  echo "chan_in_swing_vppd_c$code = $&inswing"
  echo "chan_vce_min_v_c$code = $&vcemin"
  echo "chan_vce_max_v_c$code = $&vcemax"
  * eye at the CTLE output, on a 1 ps grid
  linearize vd
  compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
  compose bits2 values 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
  let bitv = vector(127)
  let j = 0
  while j < 64
    let bitv[j] = bits[j]
    let j = j + 1
  end
  while j < 127
    let bitv[j] = bits2[j - 64]
    let j = j + 1
  end
  let ebest = -10
  let dbest = 0
  let nopen = 0
  let dd = 1950
  while dd <= 2350
    let emin = 10
    let i = 130
    while i < 254
      let idx = 200 + i*100 + dd
      let k = i - 127*floor(i/127)
      let s = (2*bitv[k] - 1)*vd[idx]
      if s < emin
        let emin = s
      end
      let i = i + 1
    end
    if emin > 0
      let nopen = nopen + 1
    end
    if emin > ebest
      let ebest = emin
      let dbest = dd
    end
    let dd = dd + 5
  end
  let ewidth = nopen*5
  echo "chan_eye_height_v_c$code = $&ebest"
  echo "chan_eye_width_ps_c$code = $&ewidth"
  echo "chan_eye_delay_ps_c$code = $&dbest"
end
.endc
.end
