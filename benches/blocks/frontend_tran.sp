frontend_tran: CTLE output with a 10 Gb/s PRBS7 through a 50 ohm source, codes 0 and 15
* Source: PRBS7 (x^7 + x^6 + 1, seeded all ones), two periods (254 bits), 100 ps UI, 25 ps
* linear edges, +-0.4 V EMF per side behind 50 ohm, so 800 mVppd differential at the matched
* pads; AC-coupled (1 uF, ideal) to rx_pad x2 -> rx_term -> ctle -> two summer main-pair
* equivalents (as in frontend_ac). The source idles at 0 V for the operating point, so the
* coupling capacitors hold vtt and the line swings around vtt. No channel: this is the
* CTLE's own large-signal check (linearity, common mode, swing, Vce); figures are taken over
* the second period (127 bits, 12.9 ns to 25.6 ns).
* Three cases: _c0 code 0 and _c15 code 15 with the pattern straight from the source (code 15
* then over-boosts a lossless input: an overdrive check, not a use case); _c15lp code 15 with
* the source's EMF first through a one-pole 1 GHz low-pass (ideal, in the bench; 14 dB at
* 5 GHz, like the channel's loss at 5 GHz, though not its shape), still behind 50 ohm.
* vtt: the bias block's divider, 0.8 vcc behind 2 kohm.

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
* EMF: v(sp) = g1 v(dat) + g2 v(datf); g1 = 1, g2 = 0 unless the low-pass case
Rf dat datf 1k
Cf datf 0 159.155f
Ed1 sp m1 dat 0 1
Ed2 m1 0 datf 0 0
Esn sn 0 sp 0 -1
Rsp sp tp 50
Rsn sn tn 50
Cacp tp pad_p 1u
Cacn tn pad_n 1u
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
op
let vddv = v(vdd)
set vddval = "$&vddv"
foreach k 0 1 2
  let vk = $vddval
  if $k = 0
    let vk = 0
    set tag = c0
  end
  if $k = 1
    set tag = c15
  end
  if $k = 2
    set tag = c15lp
    alter ed1 gain = 0
    alter ed2 gain = 1
  end
  alter vb0 dc = $&vk
  alter vb1 dc = $&vk
  alter vb2 dc = $&vk
  alter vb3 dc = $&vk
  tran 1p 25.6n 0 1p
  * a transient that stopped early leaves every meas at 0: fail loudly instead
  let tend = time[length(time)-1]
  if tend < 25.5e-9
    echo "ERROR: frontend_tran case $tag stopped at $&tend s, before 25.6 ns"
  end
  let vd = v(out_p) - v(out_n)
  let vcm = (v(out_p) + v(out_n))/2
  let vin = v(core_p) - v(core_n)
  let vce1 = v(out_n) - v(xctle.e_p)
  let vce2 = v(out_p) - v(xctle.e_n)
  let icc = i(vicc)
  meas tran cmavg avg vcm from=12.9n to=25.6n
  meas tran cmmax max vcm from=12.9n to=25.6n
  meas tran cmmin min vcm from=12.9n to=25.6n
  meas tran vdmax max vd from=12.9n to=25.6n
  meas tran vdmin min vd from=12.9n to=25.6n
  meas tran vinmax max vin from=12.9n to=25.6n
  meas tran vinmin min vin from=12.9n to=25.6n
  meas tran opmax max v(out_p) from=12.9n to=25.6n
  meas tran opmin min v(out_p) from=12.9n to=25.6n
  meas tran ce1min min vce1 from=12.9n to=25.6n
  meas tran ce1max max vce1 from=12.9n to=25.6n
  meas tran ce2min min vce2 from=12.9n to=25.6n
  meas tran ce2max max vce2 from=12.9n to=25.6n
  meas tran tpmax max v(xctle.t_p) from=12.9n to=25.6n
  meas tran tpmin min v(xctle.t_p) from=12.9n to=25.6n
  meas tran iccavg avg icc from=12.9n to=25.6n
  let swing = vdmax - vdmin
  let cmrip = cmmax - cmmin
  let inswing = vinmax - vinmin
  let cmdrop = v(vcc)[0] - cmavg
  let vcemin = ce1min
  if ce2min < vcemin
    let vcemin = ce2min
  end
  let vcemax = ce1max
  if ce2max > vcemax
    let vcemax = ce2max
  end
  let iccma = iccavg*1000
  echo "tran_out_cm_v_$tag = $&cmavg"
  echo "tran_out_cm_drop_v_$tag = $&cmdrop"
  echo "tran_out_cm_ripple_v_$tag = $&cmrip"
  echo "tran_out_swing_vppd_$tag = $&swing"
  echo "tran_out_p_max_v_$tag = $&opmax"
  echo "tran_out_p_min_v_$tag = $&opmin"
  echo "tran_in_swing_vppd_$tag = $&inswing"
  echo "tran_vce_min_v_$tag = $&vcemin"
  echo "tran_vce_max_v_$tag = $&vcemax"
  echo "tran_tail_drain_max_v_$tag = $&tpmax"
  echo "tran_tail_drain_min_v_$tag = $&tpmin"
  echo "tran_icc_ma_$tag = $&iccma"
end
.endc
.end
