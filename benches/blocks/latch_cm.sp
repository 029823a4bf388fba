latch_cm: cml_latch input offset (static, transparent) against the input common mode
* Clock held transparent at CML-L levels (ck_p = vcc-0.9, ck_n = vcc-1.1); inputs from 250 ohm
* sources at common mode vcc - dcm, differential vd swept; threshold = vd where q_p = q_n.
* Runs with no trim current and with 66.7 uA sunk at io_p (10 trim LSB, about +10 mV),
* which is the trim that cancels a 10 mV device mismatch: its drift with CM is what the
* common-mode-matched calibration has to follow.
.param dcm=0.13 itrim=0
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vckp ckp0 0 {vcc-0.9}
Vckn ckn0 0 {vcc-1.1}
Rckp ckp0 ckp 50
Rckn ckn0 ckn 50
Vd vd 0 0
Bdp dp0 0 V = {vcc-dcm} + 0.5*v(vd)
Bdn dn0 0 V = {vcc-dcm} - 0.5*v(vd)
Rdp dp0 dp 250
Rdn dn0 dn 250
Iib vdd ib 100u
Rpd pd 0 1k
X1 dp dn ckp ckn qp qn iop ion pd ib vcc vdd 0 cml_latch
Iiop iop 0 {itrim}
Iion ion 0 0
XQA1 ca1 qp ea 0 npn13G2 Nx=1
XQA2 ca2 qn ea 0 npn13G2 Nx=1
RA1 vcc ca1 250
RA2 vcc ca2 250
IA ea 0 1m
XQB1 cb1 qp eb 0 npn13G2 Nx=1
XQB2 cb2 qn eb 0 npn13G2 Nx=1
RB1 vcc cb1 250
RB2 vcc cb2 250
IB eb 0 0.5m
CLP qp 0 30f
CLN qn 0 30f
.control
set num_threads=1
foreach it 0 66.7e-6
  foreach c 100 130 160 200 250 300 350 400
    let cv = $c*1e-3
    alterparam dcm=$&cv
    alterparam itrim=$it
    reset
    dc Vd -0.05 0.05 0.25e-3
    let vq = v(qp)-v(qn)
    meas dc vth when vq=0
    let vth_mv = 1e3*vth
    if $it > 0
      echo "latch_vth_trim10_mv_cm$c = $&vth_mv"
    else
      echo "latch_vth_mv_cm$c = $&vth_mv"
    end
    let g = deriv(vq)
    meas dc gain find g when vq=0
    echo "latch_track_gain_cm$c = $&gain"
  end
end
.endc
.end
