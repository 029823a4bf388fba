bias bench: 48 outputs of the bias block into block-like NMOS diodes, 100 uA reference, vtt
* iref: 100 uA from an ideal source out of vdd into the pin (the bench's reference current).
* ib0..ib23 each feed a diode-connected lv NMOS 10 um / 1 um (pin near 0.5 V); ib24..ib46 a diode
* 3 um / 1 um (pin near 0.6-0.7 V, toward the top of the contract's 0.4-0.75 V window), each through a 0 V
* ammeter. ib47 feeds a voltage source, set to 0.75 V and then 0.4 V (the window's ends) to show the
* output stays saturated. vtt is loaded by its termination's DC path only (none: AC-coupled) plus a
* 10 Mohm meter. Printed: every output current (uA), the min, max and spread over the outputs, the
* pin voltages' range, the ib47 currents at 0.75 V and 0.4 V, vtt, and supply currents.
Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}
Iref vdd iref 100u
XB iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23 ib24 ib25 ib26 ib27 ib28 ib29 ib30 ib31 ib32 ib33 ib34 ib35 ib36 ib37 ib38 ib39 ib40 ib41 ib42 ib43 ib44 ib45 ib46 ib47 vtt vcc vdd 0 bias
Vm0 ib0 d0 0
XN0 d0 d0 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm1 ib1 d1 0
XN1 d1 d1 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm2 ib2 d2 0
XN2 d2 d2 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm3 ib3 d3 0
XN3 d3 d3 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm4 ib4 d4 0
XN4 d4 d4 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm5 ib5 d5 0
XN5 d5 d5 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm6 ib6 d6 0
XN6 d6 d6 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm7 ib7 d7 0
XN7 d7 d7 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm8 ib8 d8 0
XN8 d8 d8 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm9 ib9 d9 0
XN9 d9 d9 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm10 ib10 d10 0
XN10 d10 d10 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm11 ib11 d11 0
XN11 d11 d11 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm12 ib12 d12 0
XN12 d12 d12 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm13 ib13 d13 0
XN13 d13 d13 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm14 ib14 d14 0
XN14 d14 d14 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm15 ib15 d15 0
XN15 d15 d15 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm16 ib16 d16 0
XN16 d16 d16 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm17 ib17 d17 0
XN17 d17 d17 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm18 ib18 d18 0
XN18 d18 d18 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm19 ib19 d19 0
XN19 d19 d19 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm20 ib20 d20 0
XN20 d20 d20 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm21 ib21 d21 0
XN21 d21 d21 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm22 ib22 d22 0
XN22 d22 d22 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm23 ib23 d23 0
XN23 d23 d23 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
Vm24 ib24 d24 0
XN24 d24 d24 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm25 ib25 d25 0
XN25 d25 d25 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm26 ib26 d26 0
XN26 d26 d26 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm27 ib27 d27 0
XN27 d27 d27 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm28 ib28 d28 0
XN28 d28 d28 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm29 ib29 d29 0
XN29 d29 d29 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm30 ib30 d30 0
XN30 d30 d30 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm31 ib31 d31 0
XN31 d31 d31 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm32 ib32 d32 0
XN32 d32 d32 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm33 ib33 d33 0
XN33 d33 d33 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm34 ib34 d34 0
XN34 d34 d34 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm35 ib35 d35 0
XN35 d35 d35 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm36 ib36 d36 0
XN36 d36 d36 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm37 ib37 d37 0
XN37 d37 d37 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm38 ib38 d38 0
XN38 d38 d38 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm39 ib39 d39 0
XN39 d39 d39 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm40 ib40 d40 0
XN40 d40 d40 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm41 ib41 d41 0
XN41 d41 d41 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm42 ib42 d42 0
XN42 d42 d42 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm43 ib43 d43 0
XN43 d43 d43 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm44 ib44 d44 0
XN44 d44 d44 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm45 ib45 d45 0
XN45 d45 d45 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vm46 ib46 d46 0
XN46 d46 d46 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1
Vhr ib47 0 0.75
Rvtt vtt 0 10meg
.include $ROOT/spice/bias.sp
.control
set num_threads=1
op
let imin = 1e6
let imax = 0
let vmin = 10
let vmax = 0
let i0 = i(Vm0)*1e6
echo "bias_ib0_ua = $&i0"
if i0 lt imin
  let imin = i0
end
if i0 gt imax
  let imax = i0
end
if v(d0) lt vmin
  let vmin = v(d0)
end
if v(d0) gt vmax
  let vmax = v(d0)
end
let i1 = i(Vm1)*1e6
echo "bias_ib1_ua = $&i1"
if i1 lt imin
  let imin = i1
end
if i1 gt imax
  let imax = i1
end
if v(d1) lt vmin
  let vmin = v(d1)
end
if v(d1) gt vmax
  let vmax = v(d1)
end
let i2 = i(Vm2)*1e6
echo "bias_ib2_ua = $&i2"
if i2 lt imin
  let imin = i2
end
if i2 gt imax
  let imax = i2
end
if v(d2) lt vmin
  let vmin = v(d2)
end
if v(d2) gt vmax
  let vmax = v(d2)
end
let i3 = i(Vm3)*1e6
echo "bias_ib3_ua = $&i3"
if i3 lt imin
  let imin = i3
end
if i3 gt imax
  let imax = i3
end
if v(d3) lt vmin
  let vmin = v(d3)
end
if v(d3) gt vmax
  let vmax = v(d3)
end
let i4 = i(Vm4)*1e6
echo "bias_ib4_ua = $&i4"
if i4 lt imin
  let imin = i4
end
if i4 gt imax
  let imax = i4
end
if v(d4) lt vmin
  let vmin = v(d4)
end
if v(d4) gt vmax
  let vmax = v(d4)
end
let i5 = i(Vm5)*1e6
echo "bias_ib5_ua = $&i5"
if i5 lt imin
  let imin = i5
end
if i5 gt imax
  let imax = i5
end
if v(d5) lt vmin
  let vmin = v(d5)
end
if v(d5) gt vmax
  let vmax = v(d5)
end
let i6 = i(Vm6)*1e6
echo "bias_ib6_ua = $&i6"
if i6 lt imin
  let imin = i6
end
if i6 gt imax
  let imax = i6
end
if v(d6) lt vmin
  let vmin = v(d6)
end
if v(d6) gt vmax
  let vmax = v(d6)
end
let i7 = i(Vm7)*1e6
echo "bias_ib7_ua = $&i7"
if i7 lt imin
  let imin = i7
end
if i7 gt imax
  let imax = i7
end
if v(d7) lt vmin
  let vmin = v(d7)
end
if v(d7) gt vmax
  let vmax = v(d7)
end
let i8 = i(Vm8)*1e6
echo "bias_ib8_ua = $&i8"
if i8 lt imin
  let imin = i8
end
if i8 gt imax
  let imax = i8
end
if v(d8) lt vmin
  let vmin = v(d8)
end
if v(d8) gt vmax
  let vmax = v(d8)
end
let i9 = i(Vm9)*1e6
echo "bias_ib9_ua = $&i9"
if i9 lt imin
  let imin = i9
end
if i9 gt imax
  let imax = i9
end
if v(d9) lt vmin
  let vmin = v(d9)
end
if v(d9) gt vmax
  let vmax = v(d9)
end
let i10 = i(Vm10)*1e6
echo "bias_ib10_ua = $&i10"
if i10 lt imin
  let imin = i10
end
if i10 gt imax
  let imax = i10
end
if v(d10) lt vmin
  let vmin = v(d10)
end
if v(d10) gt vmax
  let vmax = v(d10)
end
let i11 = i(Vm11)*1e6
echo "bias_ib11_ua = $&i11"
if i11 lt imin
  let imin = i11
end
if i11 gt imax
  let imax = i11
end
if v(d11) lt vmin
  let vmin = v(d11)
end
if v(d11) gt vmax
  let vmax = v(d11)
end
let i12 = i(Vm12)*1e6
echo "bias_ib12_ua = $&i12"
if i12 lt imin
  let imin = i12
end
if i12 gt imax
  let imax = i12
end
if v(d12) lt vmin
  let vmin = v(d12)
end
if v(d12) gt vmax
  let vmax = v(d12)
end
let i13 = i(Vm13)*1e6
echo "bias_ib13_ua = $&i13"
if i13 lt imin
  let imin = i13
end
if i13 gt imax
  let imax = i13
end
if v(d13) lt vmin
  let vmin = v(d13)
end
if v(d13) gt vmax
  let vmax = v(d13)
end
let i14 = i(Vm14)*1e6
echo "bias_ib14_ua = $&i14"
if i14 lt imin
  let imin = i14
end
if i14 gt imax
  let imax = i14
end
if v(d14) lt vmin
  let vmin = v(d14)
end
if v(d14) gt vmax
  let vmax = v(d14)
end
let i15 = i(Vm15)*1e6
echo "bias_ib15_ua = $&i15"
if i15 lt imin
  let imin = i15
end
if i15 gt imax
  let imax = i15
end
if v(d15) lt vmin
  let vmin = v(d15)
end
if v(d15) gt vmax
  let vmax = v(d15)
end
let i16 = i(Vm16)*1e6
echo "bias_ib16_ua = $&i16"
if i16 lt imin
  let imin = i16
end
if i16 gt imax
  let imax = i16
end
if v(d16) lt vmin
  let vmin = v(d16)
end
if v(d16) gt vmax
  let vmax = v(d16)
end
let i17 = i(Vm17)*1e6
echo "bias_ib17_ua = $&i17"
if i17 lt imin
  let imin = i17
end
if i17 gt imax
  let imax = i17
end
if v(d17) lt vmin
  let vmin = v(d17)
end
if v(d17) gt vmax
  let vmax = v(d17)
end
let i18 = i(Vm18)*1e6
echo "bias_ib18_ua = $&i18"
if i18 lt imin
  let imin = i18
end
if i18 gt imax
  let imax = i18
end
if v(d18) lt vmin
  let vmin = v(d18)
end
if v(d18) gt vmax
  let vmax = v(d18)
end
let i19 = i(Vm19)*1e6
echo "bias_ib19_ua = $&i19"
if i19 lt imin
  let imin = i19
end
if i19 gt imax
  let imax = i19
end
if v(d19) lt vmin
  let vmin = v(d19)
end
if v(d19) gt vmax
  let vmax = v(d19)
end
let i20 = i(Vm20)*1e6
echo "bias_ib20_ua = $&i20"
if i20 lt imin
  let imin = i20
end
if i20 gt imax
  let imax = i20
end
if v(d20) lt vmin
  let vmin = v(d20)
end
if v(d20) gt vmax
  let vmax = v(d20)
end
let i21 = i(Vm21)*1e6
echo "bias_ib21_ua = $&i21"
if i21 lt imin
  let imin = i21
end
if i21 gt imax
  let imax = i21
end
if v(d21) lt vmin
  let vmin = v(d21)
end
if v(d21) gt vmax
  let vmax = v(d21)
end
let i22 = i(Vm22)*1e6
echo "bias_ib22_ua = $&i22"
if i22 lt imin
  let imin = i22
end
if i22 gt imax
  let imax = i22
end
if v(d22) lt vmin
  let vmin = v(d22)
end
if v(d22) gt vmax
  let vmax = v(d22)
end
let i23 = i(Vm23)*1e6
echo "bias_ib23_ua = $&i23"
if i23 lt imin
  let imin = i23
end
if i23 gt imax
  let imax = i23
end
if v(d23) lt vmin
  let vmin = v(d23)
end
if v(d23) gt vmax
  let vmax = v(d23)
end
let i24 = i(Vm24)*1e6
echo "bias_ib24_ua = $&i24"
if i24 lt imin
  let imin = i24
end
if i24 gt imax
  let imax = i24
end
if v(d24) lt vmin
  let vmin = v(d24)
end
if v(d24) gt vmax
  let vmax = v(d24)
end
let i25 = i(Vm25)*1e6
echo "bias_ib25_ua = $&i25"
if i25 lt imin
  let imin = i25
end
if i25 gt imax
  let imax = i25
end
if v(d25) lt vmin
  let vmin = v(d25)
end
if v(d25) gt vmax
  let vmax = v(d25)
end
let i26 = i(Vm26)*1e6
echo "bias_ib26_ua = $&i26"
if i26 lt imin
  let imin = i26
end
if i26 gt imax
  let imax = i26
end
if v(d26) lt vmin
  let vmin = v(d26)
end
if v(d26) gt vmax
  let vmax = v(d26)
end
let i27 = i(Vm27)*1e6
echo "bias_ib27_ua = $&i27"
if i27 lt imin
  let imin = i27
end
if i27 gt imax
  let imax = i27
end
if v(d27) lt vmin
  let vmin = v(d27)
end
if v(d27) gt vmax
  let vmax = v(d27)
end
let i28 = i(Vm28)*1e6
echo "bias_ib28_ua = $&i28"
if i28 lt imin
  let imin = i28
end
if i28 gt imax
  let imax = i28
end
if v(d28) lt vmin
  let vmin = v(d28)
end
if v(d28) gt vmax
  let vmax = v(d28)
end
let i29 = i(Vm29)*1e6
echo "bias_ib29_ua = $&i29"
if i29 lt imin
  let imin = i29
end
if i29 gt imax
  let imax = i29
end
if v(d29) lt vmin
  let vmin = v(d29)
end
if v(d29) gt vmax
  let vmax = v(d29)
end
let i30 = i(Vm30)*1e6
echo "bias_ib30_ua = $&i30"
if i30 lt imin
  let imin = i30
end
if i30 gt imax
  let imax = i30
end
if v(d30) lt vmin
  let vmin = v(d30)
end
if v(d30) gt vmax
  let vmax = v(d30)
end
let i31 = i(Vm31)*1e6
echo "bias_ib31_ua = $&i31"
if i31 lt imin
  let imin = i31
end
if i31 gt imax
  let imax = i31
end
if v(d31) lt vmin
  let vmin = v(d31)
end
if v(d31) gt vmax
  let vmax = v(d31)
end
let i32 = i(Vm32)*1e6
echo "bias_ib32_ua = $&i32"
if i32 lt imin
  let imin = i32
end
if i32 gt imax
  let imax = i32
end
if v(d32) lt vmin
  let vmin = v(d32)
end
if v(d32) gt vmax
  let vmax = v(d32)
end
let i33 = i(Vm33)*1e6
echo "bias_ib33_ua = $&i33"
if i33 lt imin
  let imin = i33
end
if i33 gt imax
  let imax = i33
end
if v(d33) lt vmin
  let vmin = v(d33)
end
if v(d33) gt vmax
  let vmax = v(d33)
end
let i34 = i(Vm34)*1e6
echo "bias_ib34_ua = $&i34"
if i34 lt imin
  let imin = i34
end
if i34 gt imax
  let imax = i34
end
if v(d34) lt vmin
  let vmin = v(d34)
end
if v(d34) gt vmax
  let vmax = v(d34)
end
let i35 = i(Vm35)*1e6
echo "bias_ib35_ua = $&i35"
if i35 lt imin
  let imin = i35
end
if i35 gt imax
  let imax = i35
end
if v(d35) lt vmin
  let vmin = v(d35)
end
if v(d35) gt vmax
  let vmax = v(d35)
end
let i36 = i(Vm36)*1e6
echo "bias_ib36_ua = $&i36"
if i36 lt imin
  let imin = i36
end
if i36 gt imax
  let imax = i36
end
if v(d36) lt vmin
  let vmin = v(d36)
end
if v(d36) gt vmax
  let vmax = v(d36)
end
let i37 = i(Vm37)*1e6
echo "bias_ib37_ua = $&i37"
if i37 lt imin
  let imin = i37
end
if i37 gt imax
  let imax = i37
end
if v(d37) lt vmin
  let vmin = v(d37)
end
if v(d37) gt vmax
  let vmax = v(d37)
end
let i38 = i(Vm38)*1e6
echo "bias_ib38_ua = $&i38"
if i38 lt imin
  let imin = i38
end
if i38 gt imax
  let imax = i38
end
if v(d38) lt vmin
  let vmin = v(d38)
end
if v(d38) gt vmax
  let vmax = v(d38)
end
let i39 = i(Vm39)*1e6
echo "bias_ib39_ua = $&i39"
if i39 lt imin
  let imin = i39
end
if i39 gt imax
  let imax = i39
end
if v(d39) lt vmin
  let vmin = v(d39)
end
if v(d39) gt vmax
  let vmax = v(d39)
end
let i40 = i(Vm40)*1e6
echo "bias_ib40_ua = $&i40"
if i40 lt imin
  let imin = i40
end
if i40 gt imax
  let imax = i40
end
if v(d40) lt vmin
  let vmin = v(d40)
end
if v(d40) gt vmax
  let vmax = v(d40)
end
let i41 = i(Vm41)*1e6
echo "bias_ib41_ua = $&i41"
if i41 lt imin
  let imin = i41
end
if i41 gt imax
  let imax = i41
end
if v(d41) lt vmin
  let vmin = v(d41)
end
if v(d41) gt vmax
  let vmax = v(d41)
end
let i42 = i(Vm42)*1e6
echo "bias_ib42_ua = $&i42"
if i42 lt imin
  let imin = i42
end
if i42 gt imax
  let imax = i42
end
if v(d42) lt vmin
  let vmin = v(d42)
end
if v(d42) gt vmax
  let vmax = v(d42)
end
let i43 = i(Vm43)*1e6
echo "bias_ib43_ua = $&i43"
if i43 lt imin
  let imin = i43
end
if i43 gt imax
  let imax = i43
end
if v(d43) lt vmin
  let vmin = v(d43)
end
if v(d43) gt vmax
  let vmax = v(d43)
end
let i44 = i(Vm44)*1e6
echo "bias_ib44_ua = $&i44"
if i44 lt imin
  let imin = i44
end
if i44 gt imax
  let imax = i44
end
if v(d44) lt vmin
  let vmin = v(d44)
end
if v(d44) gt vmax
  let vmax = v(d44)
end
let i45 = i(Vm45)*1e6
echo "bias_ib45_ua = $&i45"
if i45 lt imin
  let imin = i45
end
if i45 gt imax
  let imax = i45
end
if v(d45) lt vmin
  let vmin = v(d45)
end
if v(d45) gt vmax
  let vmax = v(d45)
end
let i46 = i(Vm46)*1e6
echo "bias_ib46_ua = $&i46"
if i46 lt imin
  let imin = i46
end
if i46 gt imax
  let imax = i46
end
if v(d46) lt vmin
  let vmin = v(d46)
end
if v(d46) gt vmax
  let vmax = v(d46)
end
let ih75 = i(Vhr)*1e6
echo "bias_ib47_at_0p75v_ua = $&ih75"
let bias_ib_min_ua = imin
let bias_ib_max_ua = imax
let bias_ib_spread_pct = (imax - imin)/100*100
echo "bias_ib_min_ua = $&bias_ib_min_ua"
echo "bias_ib_max_ua = $&bias_ib_max_ua"
echo "bias_ib_spread_pct = $&bias_ib_spread_pct"
echo "bias_pin_v_min = $&vmin"
echo "bias_pin_v_max = $&vmax"
let bias_vtt_v = v(vtt)
echo "bias_vtt_v = $&bias_vtt_v"
let bias_vcc_minus_vtt_v = v(vcc) - v(vtt)
echo "bias_vcc_minus_vtt_v = $&bias_vcc_minus_vtt_v"
let bias_vbp_v = v(xb.vbp)
let bias_vbpc_v = v(xb.vbpc)
echo "bias_vbp_v = $&bias_vbp_v"
echo "bias_vbpc_v = $&bias_vbpc_v"
let bias_ivdd_ma = -i(Vvdd)*1e3
let bias_ivcc_ma = -i(Vvcc)*1e3
echo "bias_ivdd_ma = $&bias_ivdd_ma"
echo "bias_ivcc_ma = $&bias_ivcc_ma"
alter Vhr dc = 0.4
op
let ih40 = i(Vhr)*1e6
echo "bias_ib47_at_0p4v_ua = $&ih40"
quit
.endc
.end
