mon_tb: the monitor cell (mon): CML-to-CMOS delay, clock-to-output, capture, load and supply current
* Input: a position's latch output as a CML-H source (common mode vcc - 0.13 V, +-125 mV a side)
* behind 250 ohm (the latch's load resistance), 30 ps edges; its decision changes at 5.0 ns
* (0 -> 1), 12.9 ns (1 -> 0) and 15.8 ns (0 -> 1): 2.2, 0.7 and 1.0 ns before rising edges of
* ck312 (7.2, 13.6 and 16.8 ns), so each change must show on mon just after that edge.
* ck312: 312.5 MHz (3.2 ns), from a PULSE through a kit inverter (sg13g2_inv_1: real edges), with
* 10 fF of wire. Load on mon: a kit inverter input (the logic's flip-flop stands for it) + the
* cell's own 20 fF wire estimate. The clock's rising edges at mon's pin are at 0.8 + 3.2 k ns
* (the PULSE falls there; the inverter turns it round).
* Prints: mon_c2c_ps (input crossing to the CML-to-CMOS output xdut.dd at vdd/2, rising),
* mon_clk_q_ps (ck312 rising at vdd/2 to mon rising at vdd/2), mon_capture_errors (samples of mon
* in the middle of each word that differ from the input at the word's starting edge), supply
* currents averaged over 32 ns (mon_vcc_ua, mon_vdd_ua) and mon_power_uw.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vsq sq 0 PWL(0 -1 5n -1 5.03n 1 12.9n 1 12.93n -1 15.8n -1 15.83n 1)
Bp ip0 0 V = {vcc-0.13} + 0.125*v(sq)
Bn in0 0 V = {vcc-0.13} - 0.125*v(sq)
Rp ip0 in_p 250
Rn in0 in_n 250
Vck ck0 0 PULSE({vdd} 0 0.8n 50p 50p 1.55n 3.2n)
Vckd vckd 0 {vdd}
xdrv ck312 ck0 vckd 0 sg13g2_inv_1
Cwck ck312 0 10f
Vmv vdd vddm 0
Vmc vcc vccm 0
xdut in_p in_n ck312 mon vccm vddm 0 mon
xload lo mon vdd 0 sg13g2_inv_1
.control
set num_threads=1
tran 2p 33n
meas tran tin when v(sq)=0 rise=1
meas tran tdd when v(xdut.dd)={vdd/2} rise=1
let c2c = (tdd - tin)*1e12
echo "mon_c2c_ps = $&c2c"
meas tran tck when v(ck312)={vdd/2} rise=3
meas tran tmo when v(mon)={vdd/2} rise=1
let ckq = (tmo - tck)*1e12
echo "mon_clk_q_ps = $&ckq"
* expected mon over each word (edge at 0.8 + 3.2k ns: input level just before the edge)
let errs = 0
let k = 0
while k < 9
  let te = 0.8e-9 + 3.2e-9*k
  let tmid = te + 1.6e-9
  meas tran vin find v(sq) at=$&te
  meas tran vmo find v(mon) at=$&tmid
  let want = vin gt 0
  let got = vmo gt 0.6
  if want ne got
    let errs = errs + 1
  end
  let k = k + 1
end
echo "mon_capture_errors = $&errs"
meas tran ivcc avg i(vmc) from=1n to=33n
meas tran ivdd avg i(vmv) from=1n to=33n
let ivccu = abs(ivcc)*1e6
let ivddu = abs(ivdd)*1e6
let pw = (ivccu*v(vcc)[0] + ivddu*v(vdd)[0])
echo "mon_vcc_ua = $&ivccu"
echo "mon_vdd_ua = $&ivddu"
echo "mon_power_uw = $&pw"
.endc
.end
