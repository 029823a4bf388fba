latin1_cal: lat_in1's cal timing (the short late, the release at once), one cal pulse
* cal: a CMOS step 0 / vdd through 1 kohm, 50 ps ramps, high from 1.0 to 5.0 ns. Inputs a_p/a_n and
* cm at the summer's common mode (vcc - 105 mV) behind 88 ohm (dfe_sum's load) and 200 ohm; out_p/out_n
* into 6 fF each (cml_latch's input, 5.2 - 6.7 fF, lat_in1's comment). Prints each control node's
* crossing after the cal edge (ps): cald (the delayed cal) at vdd/2, gc at vcc/2, the series gate
* sa and the short's gate sc through 0.76 vcc (halfway between vcc and vg = 0.52 vcc).
* X2, the same cell with cal held high (the same loads), gives each gate's final value in cal;
* X1's values at 0 (the operating point, cal low) are the finals after cal falls. The waves of
* X1's and X2's nodes go to calgates.dat: benches/blocks/calgates.py reads them and prints each
* gate's settling time to within 10 mV of its final value after each cal edge and the largest
* voltage across any two terminals of each lv MOS (run it, not this deck, for those figures).
* X2's vcc through the ammeter Vm2: x1_vcc_current_ua (cal low) and x2_vcc_current_ua (cal high) are
* each cell's static current from vcc at the operating point.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vcal cals 0 PWL(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
Rcal cals cal 1k
Vap ap 0 {vcc-0.105}
Van an 0 {vcc-0.105}
Rap ap a_p 88
Ran an a_n 88
Vcm cmx 0 {vcc-0.105}
Rcm cmx cm 200
X1 a_p a_n cm cal o_p o_n vcc vdd 0 lat_in1
Co1 o_p 0 6f
Co2 o_n 0 6f
Rcalh vdd calh 1k
Vm2 vcc vcc2 0
X2 a_p a_n cm calh q_p q_n vcc2 vdd 0 lat_in1
Cq1 q_p 0 6f
Cq2 q_n 0 6f
.control
set num_threads=1
tran 1p 9n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata calgates.dat v(cal) v(x1.calb) v(x1.cd1) v(x1.cald) v(x1.gc) v(x1.gcb) v(x1.sa) v(x1.sc) v(x1.vg) v(a_p) v(a_n) v(o_p) v(o_n) v(vcc) v(vdd) v(x2.sa) v(x2.sc) v(x2.vg)
let vh = v(vdd)[0]/2
let ch = v(vcc)[0]/2
let c76 = v(vcc)[0]*0.76
meas tran tcal when v(cal)=vh rise=1
meas tran tcalf when v(cal)=vh fall=1
meas tran tcd when v(x1.cald)=vh rise=1
meas tran tgc when v(x1.gc)=ch fall=1
meas tran tsa when v(x1.sa)=c76 rise=1
meas tran tsc when v(x1.sc)=c76 fall=1
meas tran tcdf when v(x1.cald)=vh fall=1
meas tran tgcr when v(x1.gc)=ch rise=1
meas tran tscr when v(x1.sc)=c76 rise=1
meas tran tsaf when v(x1.sa)=c76 fall=1
let a = (-i(vvcc)[0] - i(vm2)[0])*1e6
echo "x1_vcc_current_ua = $&a"
let a = i(vm2)[0]*1e6
echo "x2_vcc_current_ua = $&a"
let a = (tcd - tcal)*1e12
echo "cald_rise_ps = $&a"
let a = (tgc - tcal)*1e12
echo "gc_fall_ps = $&a"
let a = (tsa - tcal)*1e12
echo "series_off_ps = $&a"
let a = (tsc - tcal)*1e12
echo "short_on_ps = $&a"
let a = (tcdf - tcalf)*1e12
echo "cald_fall_ps = $&a"
let a = (tgcr - tcalf)*1e12
echo "gc_rise_ps = $&a"
let a = (tscr - tcalf)*1e12
echo "short_off_ps = $&a"
let a = (tsaf - tcalf)*1e12
echo "series_on_ps = $&a"
.endc
.end
