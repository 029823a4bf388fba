latin_cal: lat_in's cal timing (the short at once with cal), one cal pulse, input a and input b
* cal: a CMOS step 0 / vdd through 1 kohm, 50 ps ramps, high from 1.0 to 5.0 ns. X1 listens to a
* (selb low), X3 to b (selb high). Inputs a/b and cm at the summer's common mode (vcc - 105 mV)
* behind 88 ohm (dfe_sum's load) and 200 ohm; out_p/out_n into 6 fF each (cml_latch_sel's input,
* as latin1_cal). X2, the same cell with cal held high, gives each gate's final value in cal; X1's
* and X3's values at 0 (cal low) the finals after cal falls. Prints each gate's crossing of
* 0.76 vcc after the cal edges (ps); benches/blocks/calgates.py reads calgates.dat and prints the
* settling times to within 10 mV and the lv MOS terminal voltages. X2 and X3 take vcc through the
* ammeters Vm2 / Vm3: x1_vcc_current_ua and x2_vcc_current_ua, each cell's static current from vcc.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vcal cals 0 PWL(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
Rcal cals cal 1k
Vap ap 0 {vcc-0.105}
Rap ap a_p 88
Ran ap a_n 88
Rbp ap b_p 88
Rbn ap b_n 88
Vcm cmx 0 {vcc-0.105}
Rcm cmx cm 200
Rsel0 0 sel0 1k
Rsel1 vdd sel1 1k
X1 a_p a_n b_p b_n cm sel0 cal o_p o_n vcc vdd 0 lat_in
Co1 o_p 0 6f
Co2 o_n 0 6f
Vm3 vcc vcc3 0
X3 a_p a_n b_p b_n cm sel1 cal r_p r_n vcc3 vdd 0 lat_in
Cr1 r_p 0 6f
Cr2 r_n 0 6f
Rcalh vdd calh 1k
Vm2 vcc vcc2 0
X2 a_p a_n b_p b_n cm sel0 calh q_p q_n vcc2 vdd 0 lat_in
Cq1 q_p 0 6f
Cq2 q_n 0 6f
.control
set num_threads=1
tran 1p 9n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata calgates.dat v(cal) v(sel0) v(sel1) v(x1.calb) v(x1.selbb) v(x1.na_m) v(x1.nb_m) v(x1.ena) v(x1.enb) v(x1.enab) v(x1.enbb) v(x1.sa) v(x1.sb) v(x1.sc) v(x1.vg) v(x3.calb) v(x3.selbb) v(x3.na_m) v(x3.nb_m) v(x3.ena) v(x3.enb) v(x3.enab) v(x3.enbb) v(x3.sa) v(x3.sb) v(x3.sc) v(x3.vg) v(a_p) v(a_n) v(o_p) v(o_n) v(r_p) v(r_n) v(vcc) v(vcc3) v(vdd) v(x2.sa) v(x2.sb) v(x2.sc)
let c76 = v(vcc)[0]*0.76
let vh = v(vdd)[0]/2
meas tran tcal when v(cal)=vh rise=1
meas tran tcalf when v(cal)=vh fall=1
meas tran tsa when v(x1.sa)=c76 rise=1
meas tran tsc when v(x1.sc)=c76 fall=1
meas tran tscr when v(x1.sc)=c76 rise=1
meas tran tsaf when v(x1.sa)=c76 fall=1
let a = (-i(vvcc)[0] - i(vm2)[0] - i(vm3)[0])*1e6
echo "x1_vcc_current_ua = $&a"
let a = i(vm2)[0]*1e6
echo "x2_vcc_current_ua = $&a"
let a = (tsa - tcal)*1e12
echo "series_off_ps = $&a"
let a = (tsc - tcal)*1e12
echo "short_on_ps = $&a"
let a = (tscr - tcalf)*1e12
echo "short_off_ps = $&a"
let a = (tsaf - tcalf)*1e12
echo "series_on_ps = $&a"
.endc
.end
