frontend_rl: differential input return loss of pads + ESD + termination + CTLE input, 10 MHz to 5 GHz
* A 100 ohm differential port (50 ohm per side, antiphase) drives rxp/rxn through the bench's
* AC-coupling capacitors (1 uF, ideal). Port voltage and current are taken at the port
* terminals (behind the 50 ohm source resistors): Zd = Vd / Id,
* Gamma_dd = (Zd - 100) / (Zd + 100), return loss = -20 log10 |Gamma_dd|.
* Worst value over the whole sweep, 10 MHz to 5 GHz (both ends included), at CTLE code 0 and code 15; the figure is the worse one.
* vtt: the bias block's divider, 0.8 vcc behind 2 kohm. CTLE outputs carry the summer
* main-pair equivalents as in frontend_ac.
* Also printed: the capacitance of one rx_pad seen at its pad, biased at 0.8 vcc, core open
* (bond pad + ESD + its 50 fF estimated ESD-strap wire + the 10 fF core wire through the
* 2.3 ohm rsil), at 1 GHz.

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Rvt1 vcc vtt 2.5k
Rvt2 vtt 0 10k
Iib 0 ib 100u

Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp tp 50
Rsn sn tn 50
Cacp tp pad_p 1u
Cacn tn pad_n 1u
Xpadp pad_p core_p vcc 0 rx_pad
Xpadn pad_n core_n vcc 0 rx_pad
Xterm core_p core_n vtt 0 rx_term
Xctle core_p core_n out_p out_n c0 c1 c2 c3 ib vcc vdd 0 ctle

Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Rb0 b0 c0 1k
Rb1 b1 c1 1k
Rb2 b2 c2 1k
Rb3 b3 c3 1k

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

* one rx_pad alone, pad at 0.8 vcc, core open
Vpm padm 0 dc {0.8*vcc} ac 0
Xpadm padm corem vcc 0 rx_pad

.control
set num_threads=1
op
let vddv = v(vdd)
set vddval = "$&vddv"
set worst = 1000
foreach code 0 15
  let vk = $vddval*$code/15
  alter vb0 dc = $&vk
  alter vb1 dc = $&vk
  alter vb2 dc = $&vk
  alter vb3 dc = $&vk
  ac dec 50 1e7 5e9
  let vd = v(tp) - v(tn)
  let id = (v(sp) - v(tp))/50
  let zd = vd/id
  let gam = (zd - 100)/(zd + 100)
  let rl = -db(gam)
  let zre = real(zd)
  let zim = imag(zd)
  let rlmin = vecmin(rl)
  meas ac rl5 find rl at=5e9
  meas ac rl1 find rl at=1e9
  meas ac zr5 find zre at=5e9
  meas ac zi5 find zim at=5e9
  echo "return_loss_db_c$code = $&rlmin"
  echo "return_loss_5g_db_c$code = $&rl5"
  echo "return_loss_1g_db_c$code = $&rl1"
  echo "zdiff_re_5g_c$code = $&zr5"
  echo "zdiff_im_5g_c$code = $&zi5"
  if rlmin < $worst
    set worst = "$&rlmin"
  end
end
echo "return_loss_db = $worst"
alter vsp acmag = 0
alter vsn acmag = 0
alter vpm acmag = 1
ac lin 1 1e9 1e9
let cpad = -imag(i(vpm))/(2*pi*1e9)*1e15
echo "rx_pad_c_ff = $&cpad"
.endc
.end
