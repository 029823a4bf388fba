mon_tb: the monitor cell (mon) on clocks timed as in the lane: capture, clock to output, Vce, supply
* Input: a position's first-latch output as a CML-H source (common mode vcc - 0.13 V, +-125 mV a
* side) behind 250 ohm (the latch's load), 20 ps edges; bit n holds from 200n - 5 ps.
* Clocks (t = 0 at a rising edge of ckb), each a PULSE behind 100 ohm (a follower's output) with real
* edges: ck (the L2 phase of ckb: CML-L, vcc - 0.95 V +- 0.12 V a side, 30 ps edges, rising at
* 200k ps); c2 (demux8's mci: 2.5 GHz, CML-L at cml_cbuf's level, vcc - 1.12 V +- 0.12 V, 40 ps edges, rising at 170 + 400k ps: ci's rising
* edge about 140 ps after ckb's, and the buffer's delay); c4 (mck: 1.25 GHz, rising at 420 + 800k
* ps); ck125 (CMOS, through a kit inverter, rising about 620 + 800k ps, as cml2cmos_l delays c125);
* ckl (CMOS, through a kit inverter, 312.5 MHz, rising about 1430 + 3200k ps: wordclk counts on
* ck125's falling edge, ckl rising about 400 ps after it at tt, deserlean_tb). mon_chain.sp runs
* the cell on the lane's own clocks; this bench gives the cell's own figures.
* The chain: ck's latch closes at 100 + 200k, c2's flip-flop takes it at 170 + 400k, c4's at
* 420 + 800k, ck125's shift flip-flop on its falling edge, ckl's output flip-flop on its rising
* edge: the word that starts at ckl's rising edge 1430 + 3200k carries the input at
* 100 + 3200k ps, bit 16k. The pattern puts each word's bit opposite to its 15 neighbours, so
* a slip of any stage by one edge is an error.
* Load on mon: a kit inverter input (the logic's flip-flop) + the cell's own 20 fF wire estimate.
* Prints: mon_capture_errors (words whose mon, read 1.6 ns after ckl's rising edge, is not bit
* 16k; mon_words_checked), mon_c2c_ps (xdut.n5 crossing zero to xdut.cmo at vdd/2, rising),
* mon_clk_q_ps (ckl rising at vdd/2 to mon rising at vdd/2), Vce minima of the five latches'
* data pairs (mon_vce_data_min, while the latch conducts mon_vce_data_on_min) and clock pairs
* (mon_vce_clk_min), the tail NMOS drain minimum (mon_tail_v_min), supply currents averaged over
* whole words (mon_vcc_ua, mon_vdd_ua, mon_ib_ua into ib) and mon_power_uw.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vsq sq 0 PWL(
+ 0p -1 1585p -1 1605p 1 3185p 1 3205p -1 3385p -1 3405p 1 4785p 1 4805p -1 6385p -1 6405p 1
+ 6585p 1 6605p -1 9585p -1 9605p 1 9785p 1 9805p -1 11185p -1 11205p 1 12785p 1 12805p -1
+ 12985p -1 13005p 1 15985p 1 16005p -1 16185p -1 16205p 1 17585p 1 17605p -1 19185p -1
+ 19205p 1 19385p 1 19405p -1 20785p -1 20805p 1 22385p 1 22405p -1 22585p -1 22605p 1
+ 23985p 1 24005p -1 25585p -1 25605p 1 25785p 1 25805p -1 28785p -1 28805p 1 28985p 1
+ 29005p -1 31985p -1 32005p 1 32185p 1 32205p -1 33585p -1 33605p 1)
Bp ip0 0 V = {vcc-0.13} + 0.125*v(sq)
Bn in0 0 V = {vcc-0.13} - 0.125*v(sq)
Rp ip0 in_p 250
Rn in0 in_n 250
Vckp ckp0 0 PULSE({vcc-1.07} {vcc-0.83} -15p 30p 30p 70p 200p)
Vckn ckn0 0 PULSE({vcc-0.83} {vcc-1.07} -15p 30p 30p 70p 200p)
Rckp ckp0 ck_p 100
Rckn ckn0 ck_n 100
Vc2p c2p0 0 PULSE({vcc-1.24} {vcc-1.00} 150p 40p 40p 160p 400p)
Vc2n c2n0 0 PULSE({vcc-1.00} {vcc-1.24} 150p 40p 40p 160p 400p)
Rc2p c2p0 c2_p 100
Rc2n c2n0 c2_n 100
Vc4p c4p0 0 PULSE({vcc-1.24} {vcc-1.00} 400p 40p 40p 360p 800p)
Vc4n c4n0 0 PULSE({vcc-1.00} {vcc-1.24} 400p 40p 40p 360p 800p)
Rc4p c4p0 c4_p 100
Rc4n c4n0 c4_n 100
Vk125 k0 0 PULSE({vdd} 0 600p 40p 40p 360p 800p)
Vkd kd 0 {vdd}
xdrk ck125 k0 kd 0 sg13g2_inv_1
Cwk ck125 0 10f
Vkl l0 0 PULSE({vdd} 0 1410p 40p 40p 1560p 3200p)
xdrl ckl l0 kd 0 sg13g2_inv_1
Cwl ckl 0 10f
Iib vdd ibm dc 100u
Vmi ibm ib 0
Vmv vdd vddm 0
Vmc vcc vccm 0
xdut in_p in_n ck_p ck_n c2_p c2_n c4_p c4_n ck125 ckl mon ib vccm vddm 0 mon
xload lo mon vdd 0 sg13g2_inv_1
.tran 1p 32n 0 2p uic
.control
set num_threads=1
option method=gear
run
let errs = 0
let nw = 0
let k = 1
while k lt 9
  let tl = 1.43e-9 + 3.2e-9*k
  let tmid = tl + 1.6e-9
  let tin = 0.1e-9 + 3.2e-9*k
  meas tran vin find v(sq) at=$&tin
  meas tran vmo find v(mon) at=$&tmid
  let want = vin gt 0
  let got = vmo gt v(vdd)[0]/2
  if want ne got
    let errs = errs + 1
  end
  let nw = nw + 1
  let k = k + 1
end
echo "mon_capture_errors = $&errs"
echo "mon_words_checked = $&nw"
let v5 = v(xdut.n5_p)-v(xdut.n5_n)
let hv = v(vdd)[0]/2
meas tran t5 when v5=0 rise=1 from=3n
meas tran tdd when v(xdut.cmo)=$&hv rise=1 from=$&t5
let c2c = (tdd - t5)*1e12
echo "mon_c2c_ps = $&c2c"
meas tran tmo when v(mon)=$&hv rise=1 from=4n
let tmo0 = tmo - 3.2n
meas tran tck when v(ckl)=$&hv rise=1 from=$&tmo0
let ckq = (tmo - tck)*1e12
echo "mon_clk_q_ps = $&ckq"
let cka = v(ck_p)-v(ck_n)
let vdap = v(xdut.n1_p)-v(xdut.ae)
meas tran mdap min vdap from=3n
let voap = vdap + 10*(cka lt 0.05)
meas tran moap min voap from=3n
let vlap = v(xdut.n1_p)-v(xdut.ah)
meas tran mlap min vlap from=3n
let vdan = v(xdut.n1_n)-v(xdut.ae)
meas tran mdan min vdan from=3n
let voan = vdan + 10*(cka lt 0.05)
meas tran moan min voan from=3n
let vlan = v(xdut.n1_n)-v(xdut.ah)
meas tran mlan min vlan from=3n
let vca1 = v(xdut.ae)-v(xdut.at)
let vca2 = v(xdut.ah)-v(xdut.at)
meas tran mca1 min vca1 from=3n
meas tran mca2 min vca2 from=3n
meas tran mta min v(xdut.at) from=3n
let ckb = v(c2_n)-v(c2_p)
let vdbp = v(xdut.n2_p)-v(xdut.be)
meas tran mdbp min vdbp from=3n
let vobp = vdbp + 10*(ckb lt 0.05)
meas tran mobp min vobp from=3n
let vlbp = v(xdut.n2_p)-v(xdut.bh)
meas tran mlbp min vlbp from=3n
let vdbn = v(xdut.n2_n)-v(xdut.be)
meas tran mdbn min vdbn from=3n
let vobn = vdbn + 10*(ckb lt 0.05)
meas tran mobn min vobn from=3n
let vlbn = v(xdut.n2_n)-v(xdut.bh)
meas tran mlbn min vlbn from=3n
let vcb1 = v(xdut.be)-v(xdut.bt)
let vcb2 = v(xdut.bh)-v(xdut.bt)
meas tran mcb1 min vcb1 from=3n
meas tran mcb2 min vcb2 from=3n
meas tran mtb min v(xdut.bt) from=3n
let ckc = v(c2_p)-v(c2_n)
let vdcp = v(xdut.n3_p)-v(xdut.ce)
meas tran mdcp min vdcp from=3n
let vocp = vdcp + 10*(ckc lt 0.05)
meas tran mocp min vocp from=3n
let vlcp = v(xdut.n3_p)-v(xdut.ch)
meas tran mlcp min vlcp from=3n
let vdcn = v(xdut.n3_n)-v(xdut.ce)
meas tran mdcn min vdcn from=3n
let vocn = vdcn + 10*(ckc lt 0.05)
meas tran mocn min vocn from=3n
let vlcn = v(xdut.n3_n)-v(xdut.ch)
meas tran mlcn min vlcn from=3n
let vcc1 = v(xdut.ce)-v(xdut.ct)
let vcc2 = v(xdut.ch)-v(xdut.ct)
meas tran mcc1 min vcc1 from=3n
meas tran mcc2 min vcc2 from=3n
meas tran mtc min v(xdut.ct) from=3n
let ckd = v(c4_n)-v(c4_p)
let vddp = v(xdut.n4_p)-v(xdut.de)
meas tran mddp min vddp from=3n
let vodp = vddp + 10*(ckd lt 0.05)
meas tran modp min vodp from=3n
let vldp = v(xdut.n4_p)-v(xdut.dh)
meas tran mldp min vldp from=3n
let vddn = v(xdut.n4_n)-v(xdut.de)
meas tran mddn min vddn from=3n
let vodn = vddn + 10*(ckd lt 0.05)
meas tran modn min vodn from=3n
let vldn = v(xdut.n4_n)-v(xdut.dh)
meas tran mldn min vldn from=3n
let vcd1 = v(xdut.de)-v(xdut.dt)
let vcd2 = v(xdut.dh)-v(xdut.dt)
meas tran mcd1 min vcd1 from=3n
meas tran mcd2 min vcd2 from=3n
meas tran mtd min v(xdut.dt) from=3n
let cke = v(c4_p)-v(c4_n)
let vdep = v(xdut.n5_p)-v(xdut.ee)
meas tran mdep min vdep from=3n
let voep = vdep + 10*(cke lt 0.05)
meas tran moep min voep from=3n
let vlep = v(xdut.n5_p)-v(xdut.eh)
meas tran mlep min vlep from=3n
let vden = v(xdut.n5_n)-v(xdut.ee)
meas tran mden min vden from=3n
let voen = vden + 10*(cke lt 0.05)
meas tran moen min voen from=3n
let vlen = v(xdut.n5_n)-v(xdut.eh)
meas tran mlen min vlen from=3n
let vce1 = v(xdut.ee)-v(xdut.et)
let vce2 = v(xdut.eh)-v(xdut.et)
meas tran mce1 min vce1 from=3n
meas tran mce2 min vce2 from=3n
meas tran mte min v(xdut.et) from=3n
let vdm = mdap
if mlap lt vdm
  let vdm = mlap
end
if mdan lt vdm
  let vdm = mdan
end
if mlan lt vdm
  let vdm = mlan
end
if mdbp lt vdm
  let vdm = mdbp
end
if mlbp lt vdm
  let vdm = mlbp
end
if mdbn lt vdm
  let vdm = mdbn
end
if mlbn lt vdm
  let vdm = mlbn
end
if mdcp lt vdm
  let vdm = mdcp
end
if mlcp lt vdm
  let vdm = mlcp
end
if mdcn lt vdm
  let vdm = mdcn
end
if mlcn lt vdm
  let vdm = mlcn
end
if mddp lt vdm
  let vdm = mddp
end
if mldp lt vdm
  let vdm = mldp
end
if mddn lt vdm
  let vdm = mddn
end
if mldn lt vdm
  let vdm = mldn
end
if mdep lt vdm
  let vdm = mdep
end
if mlep lt vdm
  let vdm = mlep
end
if mden lt vdm
  let vdm = mden
end
if mlen lt vdm
  let vdm = mlen
end
let von = moap
if moan lt von
  let von = moan
end
if mobp lt von
  let von = mobp
end
if mobn lt von
  let von = mobn
end
if mocp lt von
  let von = mocp
end
if mocn lt von
  let von = mocn
end
if modp lt von
  let von = modp
end
if modn lt von
  let von = modn
end
if moep lt von
  let von = moep
end
if moen lt von
  let von = moen
end
let vcm = mca1
if mca2 lt vcm
  let vcm = mca2
end
if mcb1 lt vcm
  let vcm = mcb1
end
if mcb2 lt vcm
  let vcm = mcb2
end
if mcc1 lt vcm
  let vcm = mcc1
end
if mcc2 lt vcm
  let vcm = mcc2
end
if mcd1 lt vcm
  let vcm = mcd1
end
if mcd2 lt vcm
  let vcm = mcd2
end
if mce1 lt vcm
  let vcm = mce1
end
if mce2 lt vcm
  let vcm = mce2
end
let vtm = mta
if mtb lt vtm
  let vtm = mtb
end
if mtc lt vtm
  let vtm = mtc
end
if mtd lt vtm
  let vtm = mtd
end
if mte lt vtm
  let vtm = mte
end
echo "mon_vce_data_min = $&vdm"
echo "mon_vce_data_on_min = $&von"
echo "mon_vce_clk_min = $&vcm"
echo "mon_tail_v_min = $&vtm"
meas tran ivcc avg i(vmc) from=3.2n to=28.8n
meas tran ivdd avg i(vmv) from=3.2n to=28.8n
meas tran iib avg i(vmi) from=3.2n to=28.8n
let ivccu = abs(ivcc)*1e6
let ivddu = abs(ivdd)*1e6
let iibu = abs(iib)*1e6
let pw = ivccu*v(vcc)[0] + ivddu*v(vdd)[0] + iibu*v(vdd)[0]
echo "mon_vcc_ua = $&ivccu"
echo "mon_vdd_ua = $&ivddu"
echo "mon_ib_ua = $&iibu"
echo "mon_power_uw = $&pw"
.endc
.end
