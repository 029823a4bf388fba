frontend_ac: CTLE boost at 5 GHz over DC for every code, DC gain, output pole, supply current
* Front end as in the lane: source (50 ohm per side, AC-coupled) -> rx_pad x2 -> rx_term ->
* ctle -> two dfe_sum main-pair equivalents. Boost and gain are the CTLE's own transfer,
* (out_p - out_n) / (in_p - in_n) at the CTLE pins. The DC gain is a true DC transfer: a DC
* sweep of a small differential current pushed into the CTLE pins (Gdp/Gdn, +-0.2 mA against
* the 50 ohm halves, +-10 mV per pin; ideal current sources, off in the AC runs). It is not
* read from the AC sweep: below the HBTs' thermal pole (about 30 MHz) ngspice's AC result
* with the kit's self-heating (selft=1) disagrees with DC and transient by about 0.5 dB
* (0.78 dB against 1.29 dB at tt); a 1 MHz transient agrees with the DC sweep. The AC gain
* at 100 kHz is printed for reference only (ac_gain_100k_db).
* vtt: the bias block's divider is modelled as 0.8 vcc behind 2 kohm (2.5 k / 10 k).
* Load per output pair: two npn13G2 Nx=1 pairs, 75 ohm emitter resistor per side to the tail,
* 1.5 mA tail, 110 ohm collector loads (the summer's main pair); the wire to them is the
* CTLE's own Cw1/Cw2.

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vicc vcc vcc_c 0
Vidd vdd vdd_c 0
Rvt1 vcc vtt 2.5k
Rvt2 vtt 0 10k
Iib 0 ib 100u

* differential source, 50 ohm per side, AC-coupled to the pads
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp sp1 50
Rsn sn sn1 50
Cacp sp1 pad_p 1u
Cacn sn1 pad_n 1u
Xpadp pad_p core_p vcc 0 rx_pad
Xpadn pad_n core_n vcc 0 rx_pad
Xterm core_p core_n vtt 0 rx_term
Xctle core_p core_n out_p out_n c0 c1 c2 c3 ib vcc_c vdd_c 0 ctle

* codes: from 0 or vdd through 1 kohm
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Rb0 b0 c0 1k
Rb1 b1 c1 1k
Rb2 b2 c2 1k
Rb3 b3 c3 1k

* load: two summer main pairs (e and o)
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

* output-impedance probe (AC only, off in the gain runs)
Iop 0 out_p dc 0 ac 0
Ion 0 out_n dc 0 ac 0
* DC-gain probe: differential DC current into the CTLE pins, set by vdc (1 mA/V)
Vdc vdc 0 0
Gdp 0 core_p vdc 0 1m
Gdn core_n 0 vdc 0 1m

* the largest switch alone, for its on-resistance: gate at vdd, 10 mV across
Vron dr 0 0.01
XMron dr vdd 0 0 sg13_lv_nmos w=2.8u l=0.13u ng=1 m=8
* the largest bit's capacitor alone (one side), for its value at this corner
Vcm8 cm8 0 0 ac 1
XCm8 cm8 0 cap_cmim w=9e-6 l=9e-6 m=8

.control
set num_threads=1
op
let icc = i(vicc)
let idd = i(vidd)
let vcm = (v(out_p) + v(out_n))/2
let icc_ma = icc*1000
let idd_ua = idd*1e6
let cmdrop = v(vcc) - vcm
let vce1 = v(out_n) - v(xctle.e_p)
let vce2 = v(out_p) - v(xctle.e_n)
let vdst = v(xctle.t_p)
let ron = 0.01/(-i(vron))
let vtt_v = v(vtt)
let vib = v(ib)
echo "ctle_icc_ma = $&icc_ma"
echo "ctle_idd_ua = $&idd_ua"
echo "out_cm_v = $&vcm"
echo "out_cm_drop_v = $&cmdrop"
echo "vce_q1_v = $&vce1"
echo "vce_q2_v = $&vce2"
echo "tail_vds_v = $&vdst"
echo "ib_pin_v = $&vib"
echo "vtt_v = $&vtt_v"
echo "ron_msb_ohm = $&ron"

* gain and boost for every code (loop state in shell variables: each ac run opens a new plot)
let vddv = v(vdd)
set vddval = "$&vddv"
set ronval = "$&ron"
set mono = 1
set prev = -100
set gdclo = 100
set gdchi = -100
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bb0 = $code - 2*floor($code/2)
  let bb1 = floor($code/2) - 2*floor($code/4)
  let bb2 = floor($code/4) - 2*floor($code/8)
  let bb3 = floor($code/8)
  let vv0 = bb0*$vddval
  let vv1 = bb1*$vddval
  let vv2 = bb2*$vddval
  let vv3 = bb3*$vddval
  alter vb0 dc = $&vv0
  alter vb1 dc = $&vv1
  alter vb2 dc = $&vv2
  alter vb3 dc = $&vv3
  dc vdc -0.2 0.2 0.4
  let vin = v(core_p) - v(core_n)
  let vo = v(out_p) - v(out_n)
  let gdc = db((vo[1] - vo[0])/(vin[1] - vin[0]))
  set gdcval = "$&gdc"
  ac dec 10 1e5 2e10
  let h = db((v(out_p) - v(out_n))/(v(core_p) - v(core_n)))
  meas ac gac find h at=1e5
  meas ac gh find h at=5e9
  let gl = $gdcval
  let bk = gh - gl
  echo "boost_c$code = $&bk"
  if bk <= $prev
    set mono = 0
  end
  set prev = "$&bk"
  if gl < $gdclo
    set gdclo = "$&gl"
  end
  if gl > $gdchi
    set gdchi = "$&gl"
  end
  if $code = 0
    let ftot = db((v(out_p) - v(out_n))/(v(sp) - v(sn)))
    meas ac fth find ftot at=5e9
    echo "boost_low_db = $&bk"
    echo "dcgain_c0_db = $&gl"
    echo "ac_gain_100k_c0_db = $&gac"
    echo "frontend_gain_5g_c0_db = $&fth"
  end
  if $code = 15
    let ftot = db((v(out_p) - v(out_n))/(v(sp) - v(sn)))
    meas ac fth find ftot at=5e9
    let hm = h
    let fk = frequency
    let gpk = vecmax(hm)
    let gpkr = gpk - gl
    echo "boost_high_db = $&bk"
    echo "dcgain_c15_db = $&gl"
    echo "peak_over_dc_c15_db = $&gpkr"
    echo "frontend_gain_5g_c15_db = $&fth"
  end
end
* monotonic: 1 when every step up in code raised the 5 GHz boost
echo "boost_monotonic = $mono"
echo "dcgain_min_db = $gdclo"
echo "dcgain_max_db = $gdchi"

* output pole at code 0: differential current into the outputs, input source quiet
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vsp acmag = 0
alter vsn acmag = 0
alter iop acmag = 0.5
alter ion acmag = 0.5
alter ion acphase = 180
ac dec 40 1e6 1e11
let zo = db(v(out_p) - v(out_n))
let zom = mag(v(out_p) - v(out_n))
meas ac z0 find zo at=1e6
meas ac r0 find zom at=1e6
let z3 = z0 - 3
meas ac fpole when zo=z3 fall=1
let fpg = fpole/1e9
let cout = 1/(2*pi*fpole*r0)*1e15
echo "rout_ohm = $&r0"
echo "out_pole_ghz = $&fpg"
echo "cout_ff = $&cout"

* the largest bit's switch pole: R_on in series with C/2 (both sides' capacitors in series)
ac lin 1 1e9 1e9
let cm8v = -imag(i(vcm8))/(2*pi*1e9)
let cm8f = cm8v*1e15
let fsw = 1/(2*pi*$ronval*cm8v/2)/1e9
echo "c_msb_side_ff = $&cm8f"
echo "ron_pole_ghz = $&fsw"
.endc
.end
