frontend_dc: CTLE DC transfer and linear range, up to 1.6 Vppd differential at the pads
* DC-coupled version of the front end: each side's source is vtt +- vd/2 behind 50 ohm, so
* the termination carries no common-mode current; vd (the differential EMF) is swept and the
* CTLE's differential input is read at its pins, in = v(core_p) - v(core_n) (about vd/2).
* Figures at in = +-0.4 V (800 mVppd): output, compression against the small-signal gain,
* Vce of the pair and the tail drains over that range. DC does not depend on the code (the
* switched capacitors are open at DC); code 0.
* vtt: the bias block's divider, 0.8 vcc behind 2 kohm. Outputs carry the summer main-pair
* equivalents as in frontend_ac.

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Rvt1 vcc vtt 2.5k
Rvt2 vtt 0 10k
Iib 0 ib 100u

Vd vd 0 0
Bsp sp 0 V = v(vtt) + v(vd)/2
Bsn sn 0 V = v(vtt) - v(vd)/2
Rsp sp pad_p 50
Rsn sn pad_n 50
Xpadp pad_p core_p vcc 0 rx_pad
Xpadn pad_n core_n vcc 0 rx_pad
Xterm core_p core_n vtt 0 rx_term
Xctle core_p core_n out_p out_n c0 c0 c0 c0 ib vcc vdd 0 ctle
Vb0 b0 0 0
Rb0 b0 c0 1k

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
dc vd -1.7 1.7 0.01
let vin = v(core_p) - v(core_n)
let vo = v(out_p) - v(out_n)
let vce1 = v(out_n) - v(xctle.e_p)
let vce2 = v(out_p) - v(xctle.e_n)
meas dc vdp when vin=0.4
meas dc vdm when vin=-0.4
meas dc vo_p find vo when vin=0.4
meas dc vo_m find vo when vin=-0.4
meas dc vo_a find vo when vin=0.02
meas dc vo_b find vo when vin=-0.02
meas dc ce1min min vce1 from=$&vdm to=$&vdp
meas dc ce1max max vce1 from=$&vdm to=$&vdp
meas dc ce2min min vce2 from=$&vdm to=$&vdp
meas dc ce2max max vce2 from=$&vdm to=$&vdp
meas dc tpmax max v(xctle.t_p) from=$&vdm to=$&vdp
meas dc tpmin min v(xctle.t_p) from=$&vdm to=$&vdp
meas dc opmax max v(out_p) from=$&vdm to=$&vdp
meas dc opmin min v(out_p) from=$&vdm to=$&vdp
meas dc vomax max vo
meas dc vomin min vo
let g0 = (vo_a - vo_b)/0.04
let g0db = db(g0)
let vo800 = vo_p - vo_m
let comp = (1 - vo800/(g0*0.8))*100
let vcemin = ce1min
if ce2min < vcemin
  let vcemin = ce2min
end
let vcemax = ce1max
if ce2max > vcemax
  let vcemax = ce2max
end
let vosat = vomax - vomin
echo "dc_gain_small_db = $&g0db"
echo "dc_out_vppd_at_800mvppd = $&vo800"
echo "dc_compression_pct_at_800mvppd = $&comp"
echo "dc_out_p_max_v = $&opmax"
echo "dc_out_p_min_v = $&opmin"
echo "dc_vce_min_v = $&vcemin"
echo "dc_vce_max_v = $&vcemax"
echo "dc_tail_drain_max_v = $&tpmax"
echo "dc_tail_drain_min_v = $&tpmin"
echo "dc_out_limit_vppd = $&vosat"
.endc
.end
