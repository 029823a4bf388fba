trim_lsb: trim_dac into a cml_latch, input-referred trim LSB, range and error-slicer level
* The latch is held transparent (ck_p = vcc-0.9, ck_n = vcc-1.1); its inputs come from 250 ohm
* sources at CM vcc-0.13 and are swept differentially; the threshold is vd where q_p = q_n.
* Codes from 0 or vdd through 1 kohm; 100 uA into iref_in. Zero-volt sources measure the DAC
* currents into io_p/io_n. A threshold printed as 999 means q_p never rises above q_n in the
* +-0.3 V sweep (the sink current exceeds what the latch's tail can balance).
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 l0=0 l1=0 l2=0 l3=0 l4=0 l5=0
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vckp ckp0 0 {vcc-0.9}
Vckn ckn0 0 {vcc-1.1}
Rckp ckp0 ckp 50
Rckn ckn0 ckn 50
Vd vd 0 0
Bdp dp0 0 V = {vcc-0.13} + 0.5*v(vd)
Bdn dn0 0 V = {vcc-0.13} - 0.5*v(vd)
Rdp dp0 dp 250
Rdn dn0 dn 250
Iib vdd ib 100u
Rpd pd 0 1k
X1 dp dn ckp ckn qp qn iop ion pd ib vcc vdd 0 cml_latch
Vmp iop iopd 0
Vmn ion iond 0
Iref vdd iref 100u
Vc0 c0 0 {c0*vdd}
Vc1 c1 0 {c1*vdd}
Vc2 c2 0 {c2*vdd}
Vc3 c3 0 {c3*vdd}
Vc4 c4 0 {c4*vdd}
Vc5 c5 0 {c5*vdd}
Vl0 l0 0 {l0*vdd}
Vl1 l1 0 {l1*vdd}
Vl2 l2 0 {l2*vdd}
Vl3 l3 0 {l3*vdd}
Vl4 l4 0 {l4*vdd}
Vl5 l5 0 {l5*vdd}
Rc0 c0 cc0 1k
Rc1 c1 cc1 1k
Rc2 c2 cc2 1k
Rc3 c3 cc3 1k
Rc4 c4 cc4 1k
Rc5 c5 cc5 1k
Rl0 l0 ll0 1k
Rl1 l1 ll1 1k
Rl2 l2 ll2 1k
Rl3 l3 ll3 1k
Rl4 l4 ll4 1k
Rl5 l5 ll5 1k
XT cc0 cc1 cc2 cc3 cc4 cc5 ll0 ll1 ll2 ll3 ll4 ll5 iref iopd iond vdd 0 trim_dac
XQA1 ca1 qp ea 0 npn13G2 Nx=1
XQA2 ca2 qn ea 0 npn13G2 Nx=1
RA1 vcc ca1 250
RA2 vcc ca2 250
IA ea 0 1m
XQB1 cb1 qp eb 0 npn13G2 Nx=1
XQB2 cb2 qn eb 0 npn13G2 Nx=1
RB1 vcc cb1 250
RB2 vcc cb2 250
IB eb 0 0.5m
.control
set num_threads=1
* trim codes (signed), then lev codes (unsigned, trim 0)
foreach kind 0 1
  if $kind = 0
    set clist = ( -32 -31 -16 -8 -1 0 1 8 16 31 )
  else
    set clist = ( 1 2 4 8 16 24 32 48 63 )
  end
  foreach c $clist
    let u = $c
    if u < 0
      let u = u + 64
    end
    let kb = 0
    while kb < 6
      let hh = floor(u/2)
      let bit = u - 2*hh
      let u = hh
      if $kind = 0
        alterparam c{$&kb}=$&bit
        alterparam l{$&kb}=0
      else
        alterparam c{$&kb}=0
        alterparam l{$&kb}=$&bit
      end
      let kb = kb + 1
    end
    reset
    dc Vd -0.3 0.3 0.5e-3
    let vq = v(qp)-v(qn)
    let vth_mv = 999
    if vecmax(vq) > 0
      if vecmin(vq) < 0
        meas dc vth when vq=0
        let vth_mv = 1e3*vth
      end
    end
    meas dc ip find i(Vmp) at=0
    meas dc in find i(Vmn) at=0
    let ip_ua = 1e6*ip
    let in_ua = 1e6*in
    meas dc vx find v(xt.x) at=0
    meas dc vy find v(xt.y) at=0
    meas dc vz find v(xt.z) at=0
    set cn = $c
    if $c < 0
      let cabs = -$c
      set cn = m$&cabs
    end
    if $kind = 0
      echo "trim_vth_mv_code$cn = $&vth_mv"
      echo "trim_iop_ua_code$cn = $&ip_ua"
      echo "trim_ion_ua_code$cn = $&in_ua"
    else
      echo "lev_vth_mv_code$c = $&vth_mv"
      echo "lev_iop_ua_code$c = $&ip_ua"
    end
  end
end
.endc
.end
