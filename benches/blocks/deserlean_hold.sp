deserlean_hold: deser4 output register (static flip-flops) holding for 3.6 ns in each ckl phase
* One deser4; ck 1.25 GHz (100 ohm, 50 ps edges) as in the lane, the stream a PRBS-like pattern changing
* 40 ps after ck rises (200 ohm, 30 ps edges). ckl here is a slow stand-in clock, 139 MHz (period 7.2 ns,
* high and low 3.6 ns, 50 ps edges, rising 150 ps after ck rises, 100 ohm), so the output register holds each
* word for 7.2 ns, longer than the 3.2 ns of the lane's 312.5 MHz ckl. While ckl is high the shift register
* outputs keep changing under the output flops (their masters must stay shut); every storage node is static
* (weak feedback inverters), so no node floats.
* Check: for every ckl rising edge r (r = 2..10), each q read 0.4 ns after the edge must equal the same q
* read 0.1 ns before the next rising edge (no flip in 6.8 ns), and q must equal the bits the shift register
* held at the edge (q0 the oldest). Printed: windows, flips, capture errors, and the worst voltage drift
* of the output flops' slave storage nodes o0s..o3s over a low phase (mV). The nodes are static: this is the
* feed-through of the switching transmission gates (a held 1 kicked to 1.25 V, a held 0 to 0.2 V),
* restored by the feedback inverters; at tt 135 mV, slow 127 mV (schematic), with no q flip.
* Next stages: each q into one sg13g2_inv_1.
Vvdd vdd 0 {vdd}
Vck sck 0 PULSE(0 {vdd} 1000p 50p 50p 350p 800p)
Rck sck ck 100
Vckl sckl 0 PULSE(0 {vdd} 1950p 50p 50p 3550p 7200p)
Rckl sckl ckl 100
Vd sd 0 PWL(0p 0 3050p 0 3080p {vdd} 4650p {vdd} 4680p 0 5450p 0 5480p {vdd} 6250p {vdd} 6280p 0
+ 8650p 0 8680p {vdd} 9450p {vdd} 9480p 0 12650p 0 12680p {vdd} 16650p {vdd} 16680p 0 17450p 0 17480p {vdd}
+ 19850p {vdd} 19880p 0 21450p 0 21480p {vdd} 23850p {vdd} 23880p 0 24650p 0 24680p {vdd} 27050p {vdd} 27080p 0
+ 31050p 0 31080p {vdd} 31850p {vdd} 31880p 0 32650p 0 32680p {vdd} 35850p {vdd} 35880p 0 36650p 0 36680p {vdd}
+ 39850p {vdd} 39880p 0 40650p 0 40680p {vdd} 43050p {vdd} 43080p 0 47850p 0 47880p {vdd} 49450p {vdd} 49480p 0
+ 52650p 0 52680p {vdd} 54250p {vdd} 54280p 0 55050p 0 55080p {vdd} 57450p {vdd} 57480p 0 60650p 0 60680p {vdd}
+ 62250p {vdd} 62280p 0 64650p 0 64680p {vdd} 66250p {vdd} 66280p 0 67850p 0 67880p {vdd} 70250p {vdd} 70280p 0)
Rd sd d 200
XD d ck ckl q0 q1 q2 q3 vdd 0 deser4
XL0 nl0 q0 vdd 0 sg13g2_inv_1
XL1 nl1 q1 vdd 0 sg13g2_inv_1
XL2 nl2 q2 vdd 0 sg13g2_inv_1
XL3 nl3 q3 vdd 0 sg13g2_inv_1
.tran 5p 80n
.control
set num_threads=1
run
linearize v(ck) v(ckl) v(d) v(vdd) v(q0) v(q1) v(q2) v(q3) v(xd.s0) v(xd.s1) v(xd.s2) v(xd.s3) v(xd.o0s) v(xd.o1s) v(xd.o2s) v(xd.o3s)
let vhl = mean(v(vdd))/2
let tstep = 5p
let flips = 0
let caperr = 0
let nwin = 0
let drift = 0
let r = 2
while r le 10
  set rr = "$&r"
  meas tran tr WHEN v(ckl)=vhl RISE=$rr
  meas tran tf WHEN v(ckl)=vhl FALL=$rr
  let i0 = floor((tr - 20p)/tstep + 0.5)
  let ia = floor((tr + 0.4n)/tstep + 0.5)
  let ifl = floor((tf + 0.1n)/tstep + 0.5)
  let ib = floor((tr + 7.1n)/tstep + 0.5)
  let flips = flips + ((v(q0)[ia] gt vhl) ne (v(q0)[ib] gt vhl))
  let flips = flips + ((v(q1)[ia] gt vhl) ne (v(q1)[ib] gt vhl))
  let flips = flips + ((v(q2)[ia] gt vhl) ne (v(q2)[ib] gt vhl))
  let flips = flips + ((v(q3)[ia] gt vhl) ne (v(q3)[ib] gt vhl))
  let caperr = caperr + ((v(q0)[ia] gt vhl) ne (v(xd.s3)[i0] gt vhl))
  let caperr = caperr + ((v(q1)[ia] gt vhl) ne (v(xd.s2)[i0] gt vhl))
  let caperr = caperr + ((v(q2)[ia] gt vhl) ne (v(xd.s1)[i0] gt vhl))
  let caperr = caperr + ((v(q3)[ia] gt vhl) ne (v(xd.s0)[i0] gt vhl))
  let dd = abs(v(xd.o0s)[ib] - v(xd.o0s)[ifl])
  let drift = (dd gt drift) ? dd : drift
  let dd = abs(v(xd.o1s)[ib] - v(xd.o1s)[ifl])
  let drift = (dd gt drift) ? dd : drift
  let dd = abs(v(xd.o2s)[ib] - v(xd.o2s)[ifl])
  let drift = (dd gt drift) ? dd : drift
  let dd = abs(v(xd.o3s)[ib] - v(xd.o3s)[ifl])
  let drift = (dd gt drift) ? dd : drift
  let nwin = nwin + 1
  let r = r + 1
end
let deserlean_hold_windows = nwin
let deserlean_hold_flips = flips
let deserlean_hold_capture_errors = caperr
let deserlean_hold_node_drift_mv = drift*1e3
echo "deserlean_hold_windows = $&deserlean_hold_windows"
echo "deserlean_hold_flips = $&deserlean_hold_flips"
echo "deserlean_hold_capture_errors = $&deserlean_hold_capture_errors"
echo "deserlean_hold_node_drift_mv = $&deserlean_hold_node_drift_mv"
.endc
.end
