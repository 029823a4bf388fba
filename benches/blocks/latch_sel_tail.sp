latch_sel_tail: cml_latch_sel tail current against the 1.0 mA budget (cml_latch: latch_tail)
* ib: 100 uA into the pin (the bias block's nominal output). Each latch has its own vcc source
* (Vls). Clock static: ck_p = vcc-0.9, ck_n = vcc-1.1 (XS with edge low: transparent), inputs at CM vcc-0.13 with +-25 mV. Each latch's io pins carry a trim_dac at
* code 0 (no current). Outputs unloaded. pd low; then pd high (parked).
* tail = the latch's vcc current less the currents of its bias resistors, each taken from its
* measured node voltage over its drawn value (rhigh 1360 ohm/sq: RP 98 kohm, RB 196 kohm, RG
* 8 kohm; nominal, +-10 % over corners, about 3 uA of error on the tail):
*   RP1A/RP2A/RP1B/RP2B, RB, and RG2 (g2 held low). A deck with both latches found no
*   operating point at slow (each alone does): cml_latch is in latch_tail.
.param pdon=0
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vls vls 0 {vcc}
Vckp ckp 0 {vcc-0.9}
Vckn ckn 0 {vcc-1.1}
Vdp dp 0 {vcc-0.13+0.0125}
Vdn dn 0 {vcc-0.13-0.0125}
Iibs vdd ibs 100u
Vpd pd0 0 {pdon*vdd}
Rpd pd0 pd 1k
Red edge 0 1k
XS dp dn ckp ckn edge qsp qsn iosp iosn pd ibs vls vdd 0 cml_latch_sel
Irfs vdd irfs 100u
Rcz cz 0 1k
XTS cz cz cz cz cz cz cz cz cz cz cz cz cz irfs iosp iosn vdd 0 trim_dac
.control
set num_threads=1
op
let ibsx = (v(xs.sap) + v(xs.san) + v(xs.sbp) + v(xs.sbn))/98e3 + v(xs.dmp)/196e3 + (v(vls) - v(xs.g2))/8e3
let is = -1e3*i(Vls) - 1e3*ibsx
let iss = -1e3*i(Vls)
echo "latchsel_tail_ma = $&is"
echo "latchsel_ivcc_ma = $&iss"
alterparam pdon=1
reset
op
let is = -1e6*i(Vls)
echo "latchsel_ivcc_pd_ua = $&is"
.endc
.end
