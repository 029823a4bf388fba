latin_sw: lat_in1 / lat_in on-resistance, added capacitance, added delay and residual input during cal
* Sources: the summer output modelled as an ideal step behind 90 ohm per side (dfe_sum's load,
* 88 ohm; CM vcc-0.2), 25 ps edges; lat_in1's (XS1) and lat_in's (XS) outputs each drive a
* cml_latch (held transparent: the input pair on, its largest input capacitance). A third latch
* driven by an identical source without a switch is the reference for the added delay. cm comes
* from an ideal source behind 100 ohm.
* Controls from 0 or vdd through 1 kohm.
.param selbv=0 calv=0 vstep=0.1 tst=100p rsum=90 itest=0 dcm=0.2 iac=1 se=0
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vsel selb0 0 {selbv*vdd}
Rsel selb0 selb 1k
Vcal cal0 0 {calv*vdd}
Rcal cal0 cal 1k
Vcm cm0 0 {vcc-dcm}
Rcm cm0 cm 100
* data (differential step -vstep -> +vstep at tst, then back at tst+400p)
Vsq sq 0 PULSE(-1 1 {tst} 25p 25p 375p 800p)
Rsq sq 0 1k
Bap ap0 0 V = {vcc-dcm} + 0.5*{vstep}*v(sq)
Ban an0 0 V = {vcc-dcm} - 0.5*{vstep}*v(sq)*(1-{se})
Rap ap0 ap {rsum}
Ran an0 an {rsum}
* b inputs carry the opposite data, so that a wrong selection shows
Bbp bp0 0 V = {vcc-dcm} - 0.5*{vstep}*v(sq)
Bbn bn0 0 V = {vcc-dcm} + 0.5*{vstep}*v(sq)
Rbp bp0 bp {rsum}
Rbn bn0 bn {rsum}
XS ap an bp bn cm selb cal op on vcc vdd 0 lat_in
Itest op 0 DC {itest} AC {iac}
Iacs ap 0 AC {1-iac}
* lat_in1 on its own identical source
Bcp cp0 0 V = {vcc-dcm} + 0.5*{vstep}*v(sq)
Bcn cn0 0 V = {vcc-dcm} - 0.5*{vstep}*v(sq)*(1-{se})
Rcp cp0 cp {rsum}
Rcn cn0 cn {rsum}
XS1 cp cn cm cal o1p o1n vcc vdd 0 lat_in1
Itest1 o1p 0 DC 0 AC {iac}
Iacs1 cp 0 AC {1-iac}
Iib3 vdd ib3 100u
X3 o1p o1n ckp ckn q3p q3n io3p io3n pd ib3 vcc vdd 0 cml_latch
Iio3p io3p 0 0
Iio3n io3n 0 0
Iacr rp 0 AC {1-iac}
* reference path: identical source straight into a latch
Brp rp0 0 V = {vcc-dcm} + 0.5*{vstep}*v(sq)
Brn rn0 0 V = {vcc-dcm} - 0.5*{vstep}*v(sq)
Rrp rp0 rp {rsum}
Rrn rn0 rn {rsum}
* two latches, transparent
Vckp ckp0 0 {vcc-0.9}
Vckn ckn0 0 {vcc-1.1}
Rckp ckp0 ckp 50
Rckn ckn0 ckn 50
Rpd pd 0 1k
Iib1 vdd ib1 100u
Iib2 vdd ib2 100u
X1 op on ckp ckn q1p q1n io1p io1n pd ib1 vcc vdd 0 cml_latch
X2 rp rn ckp ckn q2p q2n io2p io2n pd ib2 vcc vdd 0 cml_latch
Iio1p io1p 0 0
Iio1n io1n 0 0
Iio2p io2p 0 0
Iio2n io2n 0 0
.control
set num_threads=1
option method=gear
* 1) R_on of the selected series switch: 1 A of ac current (1 MHz) into out_p; the impedance
*    there is R_on in series with the summer's 90 ohm (the latch input is open at 1 MHz):
*    R_on = |Z| - 90 ohm; at input CM vcc-0.05, vcc-0.2, vcc-0.3 (lat_in a and b; lat_in1).
alterparam calv=0
alterparam itest=0
foreach sb 0 1
  foreach c 50 200 300
    let cv = $c*1e-3
    alterparam dcm=$&cv
    alterparam selbv=$sb
    reset
    ac lin 1 1e6 1e6
    let ron = abs(v(op)) - 90
    echo "latin_ron_ohm_sel{$sb}_cm$c = $&ron"
    let ron1 = abs(v(o1p)) - 90
    echo "latin1_ron_ohm_cm$c = $&ron1"
  end
end
op
let vgr = v(vcc) - v(xs1.vg)
echo "latin1_gate_rail_below_vcc_v = $&vgr" 
* 2) capacitance added at the summer node: C = Im(1/Z)/w at 1 GHz with the summer's 250 ohm,
*    lat_in + latch (ap) and lat_in1 + latch (cp) against the latch alone (rp)
alterparam dcm=0.2
alterparam iac=0
alterparam selbv=0
reset
ac lin 1 1e9 1e9
let cap = abs(imag(1/v(ap)))/(2*pi*1e9)
let car = abs(imag(1/v(rp)))/(2*pi*1e9)
let cadd = 1e15*(cap-car)
let clat = 1e15*car
echo "latin_added_cap_ff = $&cadd"
let cap1 = abs(imag(1/v(cp)))/(2*pi*1e9)
let cadd1 = 1e15*(cap1-car)
echo "latin1_added_cap_ff = $&cadd1"
echo "latin_latch_input_cap_ff = $&clat"
* 3) added delay and selection
alterparam selbv=0
alterparam calv=0
alterparam vstep=0.1
alterparam rsum=90
reset
tran 0.5p 1n
let dout = v(op)-v(on)
let dref = v(rp)-v(rn)
meas tran t_out trig at=0 targ dout val=0 rise=1
meas tran t_ref trig at=0 targ dref val=0 rise=1
let dly_ps = 1e12*(t_out - t_ref)
echo "latin_added_delay_ps = $&dly_ps"
let dout1 = v(o1p)-v(o1n)
meas tran t_out1 trig at=0 targ dout1 val=0 rise=1
let dly1_ps = 1e12*(t_out1 - t_ref)
echo "latin1_added_delay_ps = $&dly1_ps"
* the 90 % point of the +-50 mV step (settling, not only the crossing)
meas tran t_o90 trig at=0 targ dout1 val=0.08 rise=1
meas tran t_r90 trig at=0 targ dref val=0.08 rise=1
let d90 = 1e12*(t_o90 - t_r90)
echo "latin1_added_delay_90pct_ps = $&d90"
meas tran dfin find dout at=0.45n
let dfin_mv = 1e3*dfin
echo "latin_out_diff_sel_a_mv = $&dfin_mv"
* b selected: out follows b (the opposite data)
alterparam selbv=1
reset
tran 0.5p 1n
let dout = v(op)-v(on)
meas tran dfinb find dout at=0.45n
let dfinb_mv = 1e3*dfinb
echo "latin_out_diff_sel_b_mv = $&dfinb_mv"
* cal: both series switches open, outputs shorted to cm; inputs at +-200 mV differential (a_p - a_n = +-0.2 V)
alterparam selbv=0
alterparam calv=1
alterparam vstep=0.2
reset
tran 0.5p 1n
let dout = v(op)-v(on)
let cmo = (v(op)+v(on))/2 - v(cm)
meas tran res_max max dout from=0.2n to=1n
meas tran res_min min dout from=0.2n to=1n
meas tran res_dc find dout at=0.45n
meas tran cm_err find cmo at=0.45n
let rmax = 1e3*max(abs(res_max), abs(res_min))
let rdc = 1e3*res_dc
let cme = 1e3*cm_err
echo "latin_cal_residual_peak_mv = $&rmax"
echo "latin_cal_residual_settled_mv = $&rdc"
echo "latin_cal_cm_error_mv = $&cme"
let dout1 = v(o1p)-v(o1n)
meas tran r1_max max dout1 from=0.2n to=1n
meas tran r1_min min dout1 from=0.2n to=1n
let r1 = 1e3*max(abs(r1_max), abs(r1_min))
echo "latin1_cal_residual_peak_mv = $&r1"
* cal with a_p alone swinging +-200 mV (a_n, b still): the unbalanced feedthrough of the open
* switches is what the short has to hold off
alterparam se=1
alterparam vstep=0.4
reset
tran 0.5p 1n
let dout = v(op)-v(on)
meas tran res2_max max dout from=0.2n to=1n
meas tran res2_min min dout from=0.2n to=1n
meas tran res2_dc find dout at=0.45n
let rmax2 = 1e3*max(abs(res2_max), abs(res2_min))
let rdc2 = 1e3*res2_dc
echo "latin_cal_residual_se_peak_mv = $&rmax2"
echo "latin_cal_residual_se_settled_mv = $&rdc2"
.endc
.end
