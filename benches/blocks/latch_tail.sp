latch_tail: cml_latch tail current against the 1.0 mA budget (cml_latch_sel: latch_sel_tail)
* ib: 100 uA into the pin (the bias block's nominal output). Each latch has its own vcc source
* (Vl1). Clock static: ck_p = vcc-0.9, ck_n = vcc-1.1 (X1 transparent), inputs at CM vcc-0.13 with +-25 mV. Each latch's io pins carry a trim_dac at
* code 0 (no current). Outputs unloaded. pd low; then pd high (parked).
* tail = the latch's vcc current less the currents of its bias resistors, each taken from its
* measured node voltage over its drawn value (rhigh 1360 ohm/sq: RP 98 kohm, RB 196 kohm, RG
* 12 kohm; nominal, +-10 % over corners, about 3 uA of error on the tail):
*   RP1/RP2 (io_p/io_n) and RB (dmp).
.param pdon=0
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vl1 vl1 0 {vcc}
Vckp ckp 0 {vcc-0.9}
Vckn ckn 0 {vcc-1.1}
Vdp dp 0 {vcc-0.13+0.0125}
Vdn dn 0 {vcc-0.13-0.0125}
Iib1 vdd ib1 100u
Vpd pd0 0 {pdon*vdd}
Rpd pd0 pd 1k
X1 dp dn ckp ckn q1p q1n io1p io1n pd ib1 vl1 vdd 0 cml_latch
Irf1 vdd irf1 100u
Rcz cz 0 1k
XT1 cz cz cz cz cz cz cz cz cz cz cz cz cz irf1 io1p io1n vdd 0 trim_dac
.control
set num_threads=1
op
let ib1x = v(io1p)/98e3 + v(io1n)/98e3 + v(x1.dmp)/196e3
let i1 = -1e3*i(Vl1) - 1e3*ib1x
let i1s = -1e3*i(Vl1)
echo "latch_tail_ma = $&i1"
echo "latch_ivcc_ma = $&i1s"
alterparam pdon=1
reset
op
let i1 = -1e6*i(Vl1)
echo "latch_ivcc_pd_ua = $&i1"
.endc
.end
