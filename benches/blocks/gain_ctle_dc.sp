gain_ctle_dc: the CTLE's largest differential output at low frequency (DC), 800 mVppd, loaded by two real dfe_sum cells
* The low-frequency half of the gain plan's CTLE figure (gain_ctle.sp is the channel half): the
* front end DC-coupled, each side's source at vtt +- vd/2 behind 50 ohm (the bench transmitter
* at DC, its common mode at vtt), vd the differential EMF swept; the CTLE's output is read at
* vd = +-0.8 V (the transmitter's 800 mVppd into a matched load) and at in = +-0.4 V at the
* CTLE pins (800 mVppd there, whatever the termination's corner). lf_out_max_v is the larger.
* DC is the lowest frequency and includes the HBTs' self-heating (an AC run does not: see
* frontend_ac.sp); the switched capacitors are open at DC, so the figure holds at every code
* (run at code 0). Load: the lane's (gain_load.sp: two real dfe_sum cells with their tap DACs
* and slicer switches). vtt: the bias block's divider, 0.8 vcc behind 2 kohm.
* Also printed: small-signal DC gain, compression at +-0.4 V against it, the CTLE pair's Vce
* and the tail drains over in = -0.4 .. +0.4 V.
.include $ROOT/benches/blocks/gain_load.sp

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Rwt1 vcc wtt 2.5k
Rwt2 wtt 0 10k
Iwb 0 wb 100u
Vd vd 0 0
Bsp wsp 0 V = v(wtt) + v(vd)/2
Bsn wsn 0 V = v(wtt) - v(vd)/2
Rwsp wsp wpad_p 50
Rwsn wsn wpad_n 50
Xwpadp wpad_p wcore_p vcc 0 rx_pad
Xwpadn wpad_n wcore_n vcc 0 rx_pad
Xwterm wcore_p wcore_n wtt 0 rx_term
Rw0 0 w0 1k
Xwctle wcore_p wcore_n wout_p wout_n w0 w0 w0 w0 wb vcc vdd 0 ctle
Xwld wout_p wout_n vcc vdd 0 gload

.control
set num_threads=1
dc vd -1.2 1.2 0.01
let win = v(wcore_p) - v(wcore_n)
let wo = v(wout_p) - v(wout_n)
let vce1 = v(wout_n) - v(xwctle.e_p)
let vce2 = v(wout_p) - v(xwctle.e_n)
meas dc lf_p find wo at=0.8
meas dc lf_m find wo at=-0.8
meas dc lfin_p find win at=0.8
meas dc lfin_m find win at=-0.8
meas dc vdp when win=0.4
meas dc vdm when win=-0.4
meas dc l4_p find wo when win=0.4
meas dc l4_m find wo when win=-0.4
meas dc s_a find wo when win=0.02
meas dc s_b find wo when win=-0.02
meas dc ce1min min vce1 from=$&vdm to=$&vdp
meas dc ce1max max vce1 from=$&vdm to=$&vdp
meas dc ce2min min vce2 from=$&vdm to=$&vdp
meas dc ce2max max vce2 from=$&vdm to=$&vdp
meas dc tpmax max v(xwctle.t_p) from=$&vdm to=$&vdp
meas dc tpmin min v(xwctle.t_p) from=$&vdm to=$&vdp
let lf800 = lf_p
if -lf_m > lf800
  let lf800 = -lf_m
end
let lf400 = l4_p
if -l4_m > lf400
  let lf400 = -l4_m
end
let lfin = lfin_p
if -lfin_m > lfin
  let lfin = -lfin_m
end
let lfmax = lf800
if lf400 > lfmax
  let lfmax = lf400
end
let g0 = (s_a - s_b)/0.04
let g0db = db(g0)
let comp = (1 - (l4_p - l4_m)/(0.8*g0))*100
let vcemin = ce1min
if ce2min < vcemin
  let vcemin = ce2min
end
let vcemax = ce1max
if ce2max > vcemax
  let vcemax = ce2max
end
echo "lf_out_max_v_vd800 = $&lf800"
echo "lf_in_max_v_vd800 = $&lfin"
echo "lf_out_max_v_in400 = $&lf400"
echo "lf_out_max_v = $&lfmax"
echo "lf_gain_small_db = $&g0db"
echo "lf_compression_pct_in400 = $&comp"
echo "lf_vce_min_v = $&vcemin"
echo "lf_vce_max_v = $&vcemax"
echo "lf_tail_drain_max_v = $&tpmax"
echo "lf_tail_drain_min_v = $&tpmin"
.endc
.end
