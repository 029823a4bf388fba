spare_dec_tt: spare_dec truth table, every spare_pos (0..7) with cal0/cal1 in all four states
* Inputs from 0 or vdd through 1 kohm; dlev = 45 (101101); each output loaded by 5 fF. Expected,
* per the rotation contract: sel_de = (pos == 1) & cal0, sel_do = (pos == 2) & cal1,
* s_odd = pos in {2, 4}, s_even = NOT s_odd, s_err = pos in {3, 4}, lev = dlev & s_err.
* An output counts as 1 above vdd/2 (rounded to the nearer rail). Prints the number of wrong outputs over the 32 states.
.param p=0 c0=0 c1=0
Vvdd vdd 0 {vdd}
Vp0 p0x 0 {vdd*(p-2*floor(p/2))}
Vp1 p1x 0 {vdd*(floor(p/2)-2*floor(p/4))}
Vp2 p2x 0 {vdd*(floor(p/4)-2*floor(p/8))}
Vc0 c0x 0 {vdd*c0}
Vc1 c1x 0 {vdd*c1}
Rp0 p0x p0 1k
Rp1 p1x p1 1k
Rp2 p2x p2 1k
Rc0 c0x c0 1k
Rc1 c1x c1 1k
Vd0 l0 0 {vdd}
Vd1 l1 0 0
Vd2 l2 0 {vdd}
Vd3 l3 0 {vdd}
Vd4 l4 0 0
Vd5 l5 0 {vdd}
X1 p0 p1 p2 c0 c1 l0 l1 l2 l3 l4 l5 sde sdo sodd seven serr o0 o1 o2 o3 o4 o5 vdd 0 spare_dec
C1 sde 0 5f
C2 sdo 0 5f
C3 sodd 0 5f
C4 seven 0 5f
C5 serr 0 5f
C6 o0 0 5f
C7 o5 0 5f
.include $ROOT/spice/spare_dec.sp
.control
set num_threads=1
let nerr = 0
let nchk = 0
foreach pp 0 1 2 3 4 5 6 7
  foreach cc 0 1 2 3
    let c0v = $cc - 2*floor($cc/2)
    let c1v = floor($cc/2)
    alterparam p=$pp
    alterparam c0=$&c0v
    alterparam c1=$&c1v
    reset
    op
    let e_sde = 0
    let e_sdo = 0
    let e_odd = 0
    let e_err = 0
    if $pp = 1
      let e_sde = c0v
    end
    if $pp = 2
      let e_sdo = c1v
      let e_odd = 1
    end
    if $pp = 3
      let e_err = 1
    end
    if $pp = 4
      let e_odd = 1
      let e_err = 1
    end
    let g_sde = floor(v(sde)/v(vdd) + 0.5)
    let g_sdo = floor(v(sdo)/v(vdd) + 0.5)
    let g_odd = floor(v(sodd)/v(vdd) + 0.5)
    let g_evn = floor(v(seven)/v(vdd) + 0.5)
    let g_err = floor(v(serr)/v(vdd) + 0.5)
    let g_o0 = floor(v(o0)/v(vdd) + 0.5)
    let g_o1 = floor(v(o1)/v(vdd) + 0.5)
    let g_o2 = floor(v(o2)/v(vdd) + 0.5)
    let g_o3 = floor(v(o3)/v(vdd) + 0.5)
    let g_o4 = floor(v(o4)/v(vdd) + 0.5)
    let g_o5 = floor(v(o5)/v(vdd) + 0.5)
    let bad = abs(g_sde - e_sde) + abs(g_sdo - e_sdo) + abs(g_odd - e_odd) + abs(g_evn - (1 - e_odd))
    let bad = bad + abs(g_err - e_err) + abs(g_o0 - e_err) + g_o1 + abs(g_o2 - e_err) + abs(g_o3 - e_err)
    let bad = bad + g_o4 + abs(g_o5 - e_err)
    let nerr = nerr + bad
    let nchk = nchk + 11
  end
end
echo "spare_dec_wrong_outputs = $&nerr"
echo "spare_dec_outputs_checked = $&nchk"
.endc
.end
