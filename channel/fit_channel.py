#!/usr/bin/env python3
"""Fit of the crestrx backplane channel model (channel/channel.sp).

Prints the per-section element values that channel/channel.sp holds, and the
figures of the fit. numpy only. Run: python3 channel/fit_channel.py

Model (per side, odd mode: two uncoupled single-ended 50 ohm lines, so the
differential insertion loss between 100 ohm differential terminations equals
the single-ended S21 of one side between 50 ohm terminations):

  pad C | half shunt | NSEC x (series Z, shunt Y), the last shunt halved
        | lossless T line (the bulk delay, behind the ladder) | pad C

Series Z per section: R0 + jw*Lm + sum_k (Rk || Lk)   (skin effect: Re Z ~ sqrt(f))
Shunt  Y per section: jw*Cm + sum_k 1/(Rk + 1/(jw*Ck)) (dielectric: Re Y ~ f)

The branch corner frequencies are fixed (log spaced); the branch values are a
linear least-squares fit of Re Z to ks*sqrt(f) and of Re Y to kd*f over the
band FIT_F; one scale factor on (ks, kd) is then solved so that the channel's
|S21| at 5 GHz is LOSS_DB. Lm and Cm are set so that the total L and C at
5 GHz are Z0*TD_SEC and TD_SEC/Z0 (50 ohm and the section delay at 5 GHz).
"""
import numpy as np

Z0 = 50.0            # single-ended (odd-mode) impedance, ohm
TD_SEC = 3e-12       # delay of one ladder section at 5 GHz, s
NSEC = 100           # sections: ladder delay 0.3 ns
TD_T = 1.7e-9        # bulk delay of the lossless T line, s
CPAD = 250e-15       # board pad + via capacitance per side at each end (project assumption)
RDC = 5.0            # DC resistance of one side of the trace, ohm (0.05 ohm a section)
LOSS_DB = 14.0       # differential insertion loss at 5 GHz
F_SPEC = 5e9
SKIN_SHARE = 0.4     # share of the line loss at 5 GHz from the conductor (skin) term
SKIN_FK = [15e6, 100e6, 700e6, 5e9, 35e9]     # R-L branch corners R/(2 pi L), Hz
DIEL_FK = [15e6, 100e6, 700e6, 5e9, 35e9]     # R-C branch corners 1/(2 pi R C), Hz
FIT_F = (50e6, 20e9)


def fit_branches(fk, fmin, fmax):
    """Least squares, relative error, of sum_k a_k x^2/(1+x^2), x = f/fk (the real part
    of an R-L or R-C branch with corner fk), to sqrt(f/5 GHz) ("sqrt") and to f/5 GHz
    ("lin") over fmin..fmax. Returns {name: (a_k, max relative error)}."""
    f = np.logspace(np.log10(fmin), np.log10(fmax), 400)
    fk = np.asarray(fk)
    x = f[:, None] / fk[None, :]
    basis = x**2 / (1 + x**2)
    out = {}
    for name, target in (("sqrt", np.sqrt(f / F_SPEC)), ("lin", f / F_SPEC)):
        a, *_ = np.linalg.lstsq(basis / target[:, None], np.ones_like(f), rcond=None)
        err = basis @ a / target - 1
        out[name] = (a, np.max(np.abs(err)))
    return out


SK = fit_branches(SKIN_FK, *FIT_F)["sqrt"]   # Re Z_skin(f) = ks * sum a_k ..., ~ ks*sqrt(f/5G)
DI = fit_branches(DIEL_FK, *FIT_F)["lin"]    # Re Y_diel(f) = kd * sum b_k ..., ~ kd*f/5G


def section_values(ks, kd):
    """Per-section element values for skin scale ks (ohm of Re Z at 5 GHz over
    the whole ladder) and dielectric scale kd (S of Re Y at 5 GHz, whole ladder)."""
    a, _ = SK
    b, _ = DI
    rk = ks * a / NSEC                      # skin branch R, ohm
    lk = rk / (2 * np.pi * np.asarray(SKIN_FK))
    gk = kd * b / NSEC                      # dielectric branch 1/R, S
    rdk = 1 / gk
    cdk = gk / (2 * np.pi * np.asarray(DIEL_FK))
    w = 2 * np.pi * F_SPEC
    # internal L of the skin branches and extra C of the dielectric branches at 5 GHz
    xs = F_SPEC / np.asarray(SKIN_FK)
    xd = F_SPEC / np.asarray(DIEL_FK)
    l_int = np.sum(lk / (1 + xs**2))
    c_ext = np.sum(cdk / (1 + xd**2))
    lm = Z0 * TD_SEC - l_int
    cm = TD_SEC / Z0 - c_ext
    return dict(r0=RDC / NSEC, lm=lm, cm=cm, rk=rk, lk=lk, rdk=rdk, cdk=cdk)


def zy(v, f):
    w = 2 * np.pi * f
    z = v["r0"] + 1j * w * v["lm"]
    for r, l in zip(v["rk"], v["lk"]):
        z = z + (r * 1j * w * l) / (r + 1j * w * l)
    y = 1j * w * v["cm"]
    for r, c in zip(v["rdk"], v["cdk"]):
        y = y + 1 / (r + 1 / (1j * w * c))
    return z, y


def abcd_series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]])


def abcd_shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]])


def mul(a, b):
    return np.einsum("ijf,jkf->ikf", a, b)


def s21_from_abcd(m, z0=Z0):
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    return 2 / (a + b / z0 + c * z0 + d)


def s11_from_abcd(m, z0=Z0):
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    return (a + b / z0 - c * z0 - d) / (a + b / z0 + c * z0 + d)


def ladder_abcd(v, f, nsec=None):
    nsec = NSEC if nsec is None else nsec
    z, y = zy(v, f)
    sec = mul(abcd_series(z), abcd_shunt(y))
    m = abcd_shunt(y / 2)
    # nsec-1 full sections, then a series Z and a half shunt
    p = sec
    n = nsec - 1
    acc = None
    while n:                               # binary power of the section matrix
        if n & 1:
            acc = p if acc is None else mul(acc, p)
        p = mul(p, p)
        n >>= 1
    if acc is not None:
        m = mul(m, acc)
    return mul(mul(m, abcd_series(z)), abcd_shunt(y / 2))


def line_abcd(v, f, nsec=None):
    """The distributed line the ladder stands for (same total Z and Y)."""
    nsec = NSEC if nsec is None else nsec
    z, y = zy(v, f)
    zt, yt = z * nsec, y * nsec
    g = np.sqrt(zt * yt)
    zc = np.sqrt(zt / yt)
    return np.array([[np.cosh(g), zc * np.sinh(g)], [np.sinh(g) / zc, np.cosh(g)]])


def tline_abcd(f, td=None):
    td = TD_T if td is None else td
    th = 2 * np.pi * f * td
    return np.array([[np.cos(th), 1j * Z0 * np.sin(th)], [1j * np.sin(th) / Z0, np.cos(th) + 0j]])


def channel_abcd(v, f, core=ladder_abcd):
    pad = abcd_shunt(1j * 2 * np.pi * f * CPAD)
    return mul(mul(mul(pad, core(v, f)), tline_abcd(f)), pad)


def values_for_scale(s):
    # line loss split: alpha = R/(2 Z0) + G Z0/2 (Np); s is the line loss in dB at 5 GHz
    np_loss = s / 8.686
    ks = 2 * Z0 * SKIN_SHARE * np_loss
    kd = 2 / Z0 * (1 - SKIN_SHARE) * np_loss
    return section_values(ks, kd)


def il_db(v, f, core=ladder_abcd):
    return -20 * np.log10(np.abs(s21_from_abcd(channel_abcd(v, np.atleast_1d(f), core))))


def solve():
    lo, hi = 5.0, 20.0
    for _ in range(60):                    # bisection, bounded by count
        mid = (lo + hi) / 2
        if il_db(values_for_scale(mid), F_SPEC)[0] < LOSS_DB:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def main():
    s = solve()
    v = values_for_scale(s)
    print(f"skin fit: max relative error of Re Z vs sqrt(f), {FIT_F[0]:.0e}-{FIT_F[1]:.0e} Hz = {SK[1]:.4f}")
    print(f"dielectric fit: max relative error of Re Y vs f = {DI[1]:.4f}")
    print(f"line loss parameter (dB at 5 GHz, before pads) = {s:.4f}")
    print(f"r0 = {v['r0']:.6g}")
    print(f"lm = {v['lm']:.6g}")
    print(f"cm = {v['cm']:.6g}")
    for i, (r, l, fk) in enumerate(zip(v["rk"], v["lk"], SKIN_FK)):
        print(f"skin branch {i}: fk = {fk:.4g} rs{i} = {r:.6g} ls{i} = {l:.6g}")
    for i, (r, c, fk) in enumerate(zip(v["rdk"], v["cdk"], DIEL_FK)):
        print(f"diel branch {i}: fk = {fk:.4g} rd{i} = {r:.6g} cd{i} = {c:.6g}")
    f = np.array([10e6, 100e6, 1e9, 2.5e9, 5e9, 7.5e9, 10e9, 15e9, 20e9])
    il = il_db(v, f)
    il_line = il_db(v, f, line_abcd)
    m = ladder_abcd(v, f)
    ml = line_abcd(v, f)
    s21l = s21_from_abcd(m)
    s21c = s21_from_abcd(ml)
    # group-free comparison: phase of the ladder vs the distributed line
    dph = np.angle(s21l / s21c)
    z, y = zy(v, f)
    zc = np.sqrt(z / y)
    rl = -20 * np.log10(np.abs(s11_from_abcd(channel_abcd(v, f))))
    print("f_GHz  IL_dB  IL_line_dB  dphase_ps(ladder-line)  Re,Im Zc  RL_dB")
    for i in range(len(f)):
        print(f"{f[i]/1e9:6.2f} {il[i]:7.3f} {il_line[i]:7.3f} {-dph[i]/(2*np.pi*f[i])*1e12:8.3f}"
              f"  {zc[i].real:6.2f} {zc[i].imag:6.2f} {rl[i]:6.2f}")


if __name__ == "__main__":
    main()
