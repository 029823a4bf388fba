tap_dac output current at codes -32 -17 -16 -1 0 1 15 16 31 and with pd, outputs held at the summer's tap emitter level
Vvdd vdd 0 {vdd}
Vss vss 0 0
* bias: 100 uA flowing into iref_in from a PMOS mirror standing for the bias block's output
* (so that in pd the pin floats up towards vdd and the current stops, as with the real bias block)
* (on its own copy of vdd, Vvddb, so Vvdd reads the DAC's own CMOS supply current)
Vvddb vddb 0 {vdd}
Iref pb 0 100u
XMPb pb pb vddb vddb sg13_lv_pmos w=10u l=1u ng=1 m=1
XMPo irx pb vddb vddb sg13_lv_pmos w=10u l=1u ng=1 m=1
Vim irx iref_in 0
* codes and pd: static CMOS levels from 0 or vdd through 1 kohm (set in .control)
Vc0 c0x 0 0
Vc1 c1x 0 0
Vc2 c2x 0 0
Vc3 c3x 0 0
Vc4 c4x 0 0
Vc5 c5x 0 0
Vpd pdx 0 0
Rc0 c0x code0 1k
Rc1 c1x code1 1k
Rc2 c2x code2 1k
Rc3 c3x code3 1k
Rc4 c4x code4 1k
Rc5 c5x code5 1k
Rpd pdx pd 1k
* outputs: held at the summer's tap emitter level, vcc - 0.9 V (1.475 V slow .. 1.725 V fast)
Vop it_p 0 {vcc-0.9}
Von it_n 0 {vcc-0.9}
X1 code0 code1 code2 code3 code4 code5 pd iref_in it_p it_n vdd vss tap_dac
.control
set num_threads=1
op
let vd = v(vdd)
set vdv = $&vd
foreach c -32 -17 -16 -1 0 1 15 16 31
  let u = $c
  if u < 0
    let u = u + 64
  end
  let b0 = u - 2*floor(u/2)
  let b1 = floor(u/2) - 2*floor(u/4)
  let b2 = floor(u/4) - 2*floor(u/8)
  let b3 = floor(u/8) - 2*floor(u/16)
  let b4 = floor(u/16) - 2*floor(u/32)
  let b5 = floor(u/32) - 2*floor(u/64)
  let v0 = b0*$vdv
  let v1 = b1*$vdv
  let v2 = b2*$vdv
  let v3 = b3*$vdv
  let v4 = b4*$vdv
  let v5 = b5*$vdv
  alter Vc0 dc = $&v0
  alter Vc1 dc = $&v1
  alter Vc2 dc = $&v2
  alter Vc3 dc = $&v3
  alter Vc4 dc = $&v4
  alter Vc5 dc = $&v5
  op
  let ip = -i(Vop)*1e6
  let in = -i(Von)*1e6
  let cv = $c
  if cv < 0
    let mg = -cv
    set tag = m$&mg
  else
    set tag = $c
  end
  echo "itp_sink_uA_code$tag = $&ip"
  echo "itn_sink_uA_code$tag = $&in"
  if $c = 31
    let x4v = v(x1.x4)
    let x0v = v(x1.x0)
    echo "vx_msb_code31 = $&x4v"
    echo "vx_lsb_code31 = $&x0v"
    let ivdd = -i(Vvdd)*1e6
    echo "ivdd_code31_uA = $&ivdd"
    echo "v_iref_in = $&v(iref_in)"
    let irn = i(Vim)*1e6
    echo "iref_in_current_uA = $&irn"
  end
  if $c = -32
    let x4v = v(x1.x4)
    echo "vx_msb_codem32 = $&x4v"
  end
end
* output compliance at code 31: sink current with it_p swept from 0.6 V to 1.9 V
dc Vop 0.6 1.9 0.01
let isk = -i(Vop)*1e6
meas dc ip_at_0v8 find isk at=0.8
meas dc ip_at_1v0 find isk at=1.0
meas dc ip_at_1v9 find isk at=1.9
meas dc ip_at_1v4 find isk at=1.4
let cmp = (ip_at_1v9 - ip_at_1v4)/ip_at_1v4*100
echo "code31_sink_uA_at_0v8 = $&ip_at_0v8"
echo "code31_sink_uA_at_1v0 = $&ip_at_1v0"
echo "code31_change_1v4_to_1v9_pct = $&cmp"
* pd high at code -32 and at code 31
alter Vpd dc = $vdv
op
let ip = -i(Vop)*1e6
let in = -i(Von)*1e6
let irf = -i(Vvdd)*1e6
echo "ivdd_pd_uA = $&irf"
let irb = i(Vim)*1e6
echo "iref_in_current_pd_uA = $&irb"
echo "itp_pd_code31_uA = $&ip"
echo "itn_pd_code31_uA = $&in"
echo "v_iref_in_pd = $&v(iref_in)"
alter Vc5 dc = $vdv
alter Vc4 dc = 0
alter Vc3 dc = 0
alter Vc2 dc = 0
alter Vc1 dc = 0
alter Vc0 dc = 0
op
let ip = -i(Vop)*1e6
let in = -i(Von)*1e6
echo "itp_pd_codem32_uA = $&ip"
echo "itn_pd_codem32_uA = $&in"
.endc
.end
