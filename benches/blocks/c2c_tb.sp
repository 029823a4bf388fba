cml2cmos bench: 1.25 GHz clock and 1.25 Gb/s data, CML-H in, CMOS out into a kit flip-flop
* Two cml2cmos: XC takes a 1.25 GHz CML-H clock, XD a 32-bit 1.25 Gb/s CML-H pattern whose edges sit
* on the clock's falling edges (clock rising edges at 600p + k 800p, mid-bit). Each CML-H input comes from an ideal source with 25 ps edges through
* 400 ohm per side (a CML load resistor's source impedance), common mode vcc - 0.13 V, 250 mV
* single-ended swing. Loads: XC's out drives the CLK pin and XD's out the D pin of one
* sg13g2_dfrbpq_1 (plus the cells' own 50 fF wire estimate). Delays are taken from the input
* differential zero crossing to out at vdd/2. Printed: clock and data delays (rise, fall), the
* clock's duty-cycle distortion (output high time - half period = fall delay - rise delay), data delay spread over 16 edges, the
* worst HBT Vce inside XC, supply currents of one cell, and whether the flop captured the pattern.
.param cm={vcc-0.13}
Vvdd vdd 0 {vdd}
Vvccc vccc 0 {vcc}
Vvcc vcc 0 {vcc}
Vvddc vddc 0 {vdd}
* clock source
Vckp sckp 0 PULSE({cm-0.125} {cm+0.125} 600p 25p 25p 375p 800p)
Vckn sckn 0 PULSE({cm+0.125} {cm-0.125} 600p 25p 25p 375p 800p)
Rckp sckp ckp 400
Rckn sckn ckn 400
* data source: bits 11010001111001011000010101110010, bit edges at 200p + k 800p
Vdp sdp 0 PWL(0p {cm-0.125} 200p {cm-0.125} 225p {cm+0.125} 1800p {cm+0.125} 1825p {cm-0.125} 2600p {cm-0.125} 2625p {cm+0.125} 3400p {cm+0.125} 3425p {cm-0.125} 5800p {cm-0.125} 5825p {cm+0.125} 9000p {cm+0.125} 9025p {cm-0.125} 10600p {cm-0.125} 10625p {cm+0.125} 11400p {cm+0.125} 11425p {cm-0.125} 12200p {cm-0.125} 12225p {cm+0.125} 13800p {cm+0.125} 13825p {cm-0.125} 17000p {cm-0.125} 17025p {cm+0.125} 17800p {cm+0.125} 17825p {cm-0.125} 18600p {cm-0.125} 18625p {cm+0.125} 19400p {cm+0.125} 19425p {cm-0.125} 20200p {cm-0.125} 20225p {cm+0.125} 22600p {cm+0.125} 22625p {cm-0.125} 24200p {cm-0.125} 24225p {cm+0.125} 25000p {cm+0.125} 25025p {cm-0.125})
Vdn sdn 0 PWL(0p {cm+0.125} 200p {cm+0.125} 225p {cm-0.125} 1800p {cm-0.125} 1825p {cm+0.125} 2600p {cm+0.125} 2625p {cm-0.125} 3400p {cm-0.125} 3425p {cm+0.125} 5800p {cm+0.125} 5825p {cm-0.125} 9000p {cm-0.125} 9025p {cm+0.125} 10600p {cm+0.125} 10625p {cm-0.125} 11400p {cm-0.125} 11425p {cm+0.125} 12200p {cm+0.125} 12225p {cm-0.125} 13800p {cm-0.125} 13825p {cm+0.125} 17000p {cm+0.125} 17025p {cm-0.125} 17800p {cm-0.125} 17825p {cm+0.125} 18600p {cm+0.125} 18625p {cm-0.125} 19400p {cm-0.125} 19425p {cm+0.125} 20200p {cm+0.125} 20225p {cm-0.125} 22600p {cm-0.125} 22625p {cm+0.125} 24200p {cm+0.125} 24225p {cm-0.125} 25000p {cm-0.125} 25025p {cm+0.125})
Rdp sdp dp 400
Rdn sdn dn 400
XC ckp ckn ckc vccc vddc 0 cml2cmos
XD dp dn dc vcc vdd 0 cml2cmos
* next stage: one kit flip-flop, clock from XC, data from XD
XFF qff ckc dc vdd vdd 0 sg13g2_dfrbpq_1
.tran 2p 26n
.control
set num_threads=1
run
let vh = vdd/2
let ckd = v(ckp) - v(ckn)
let dd = v(dp) - v(dn)
let ckcn = v(ckc) - vh
let dcn = v(dc) - vh
* clock: rise and fall delay averaged over 4 cycles after 4 ns, duty from high time
meas tran ckr1 TRIG ckd VAL=0 TD=4.1n RISE=1 TARG ckcn VAL=0 TD=4.1n RISE=1
meas tran ckr4 TRIG ckd VAL=0 TD=4.1n RISE=4 TARG ckcn VAL=0 TD=4.1n RISE=4
meas tran ckf1 TRIG ckd VAL=0 TD=4.1n FALL=1 TARG ckcn VAL=0 TD=4.1n FALL=1
meas tran ckf4 TRIG ckd VAL=0 TD=4.1n FALL=4 TARG ckcn VAL=0 TD=4.1n FALL=4
let c2c_ck_delay_rise_ps = (ckr1+ckr4)/2*1e12
let c2c_ck_delay_fall_ps = (ckf1+ckf4)/2*1e12
* the input clock has a 50 % duty cycle: the output's high time is T/2 + (fall delay - rise delay)
let c2c_ck_dcd_ps = c2c_ck_delay_fall_ps - c2c_ck_delay_rise_ps
let c2c_ck_duty_pct = 50 + c2c_ck_dcd_ps/8
echo "c2c_ck_delay_rise_ps = $&c2c_ck_delay_rise_ps"
echo "c2c_ck_delay_fall_ps = $&c2c_ck_delay_fall_ps"
echo "c2c_ck_dcd_ps = $&c2c_ck_dcd_ps"
echo "c2c_ck_duty_pct = $&c2c_ck_duty_pct"
* data: 8 rising and 8 falling edges after 1 ns
let dmin = 1
let dmax = 0
let dsum = 0
let k = 1
while k <= 8
  set kk = "$&k"
  meas tran tdr TRIG dd VAL=0 TD=1n RISE=$kk TARG dcn VAL=0 TD=1n RISE=$kk
  meas tran tdf TRIG dd VAL=0 TD=1n FALL=$kk TARG dcn VAL=0 TD=1n FALL=$kk
  let dsum = dsum + tdr + tdf
  if tdr lt dmin
    let dmin = tdr
  end
  if tdf lt dmin
    let dmin = tdf
  end
  if tdr gt dmax
    let dmax = tdr
  end
  if tdf gt dmax
    let dmax = tdf
  end
  let k = k + 1
end
let c2c_data_delay_mean_ps = dsum/16*1e12
let c2c_data_delay_min_ps = dmin*1e12
let c2c_data_delay_max_ps = dmax*1e12
let c2c_data_delay_spread_ps = (dmax-dmin)*1e12
echo "c2c_data_delay_mean_ps = $&c2c_data_delay_mean_ps"
echo "c2c_data_delay_min_ps = $&c2c_data_delay_min_ps"
echo "c2c_data_delay_max_ps = $&c2c_data_delay_max_ps"
echo "c2c_data_delay_spread_ps = $&c2c_data_delay_spread_ps"
* output levels (rail to rail)
meas tran ckc_max MAX v(ckc) FROM=4n TO=26n
meas tran ckc_min MIN v(ckc) FROM=4n TO=26n
let c2c_out_high_v = ckc_max
let c2c_out_low_v = ckc_min
echo "c2c_out_high_v = $&c2c_out_high_v"
echo "c2c_out_low_v = $&c2c_out_low_v"
* HBT Vce inside the clock cell
let vce1 = v(vccc) - v(xc.e1p)
let vce2 = v(xc.c2p) - v(xc.e2p)
meas tran vce1max MAX vce1 FROM=4n TO=26n
meas tran vce1min MIN vce1 FROM=4n TO=26n
meas tran vce2max MAX vce2 FROM=4n TO=26n
meas tran vce2min MIN vce2 FROM=4n TO=26n
meas tran e2cm AVG v(xc.e2p) FROM=4n TO=26n
echo "c2c_vce_q1_max_v = $&vce1max"
echo "c2c_vce_q1_min_v = $&vce1min"
echo "c2c_vce_q2_max_v = $&vce2max"
echo "c2c_vce_q2_min_v = $&vce2min"
echo "c2c_shifted_cm_v = $&e2cm"
* supply currents of the clock cell
meas tran ivcc AVG i(Vvccc) FROM=4n TO=26n
meas tran ivdd AVG i(Vvddc) FROM=4n TO=26n
let c2c_ivcc_ma = -ivcc*1e3
let c2c_ivdd_ma = -ivdd*1e3
echo "c2c_ivcc_ma = $&c2c_ivcc_ma"
echo "c2c_ivdd_ma = $&c2c_ivdd_ma"
* the flop samples XD on XC's rising edges (mid-bit): compare with the sent bits
linearize v(qff) v(vdd)
let qffv = v(qff)
let vhl = mean(v(vdd))/2
let err = 0
let nb = 0
compose bits values 1 1 0 1 0 0 0 1 1 1 1 0 0 1 0 1 1 0 0 0 0 1 0 1 0 1 1 1 0 0 1 0
let k = 3
while k <= 30
  let idx = floor((1300p + k*800p)/2p + 0.5)
  let qv = qffv[$&idx]
  let b = qv gt vhl
  if b ne bits[k]
    let err = err + 1
  end
  let nb = nb + 1
  let k = k + 1
end
echo "c2c_flop_bits = $&nb"
echo "c2c_flop_errors = $&err"
quit
.endc
.end
