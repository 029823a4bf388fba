"""Channel measurements for crestrx: differential S21 from an ngspice .ac, the pulse
response from a .tran, the same pulse from an inverse FFT of S21, their comparison and the
pulse response cursors. numpy only; ngspice 45 runs the decks (one thread, one at a time).

Conventions
- The channel is driven by a Thevenin source per side behind 50 ohm (EMF +e and -e) and
  loaded by 50 ohm per side to ground. Sdd21 = V(out_p) - V(out_n) for e = +-1 V ac (the
  mixed-mode S21 between 100 ohm differential terminations).
- In .tran the EMFs are +-amp times a trapezoid pulse (differential EMF 2 amp), so the
  differential voltage the source puts on a matched 100 ohm load is amp times the pulse, and
  V_d(out) = Sdd21 * amp * pulse: the IFFT of Sdd21 times the pulse compares one to one.
- The pulse: 0 until t0, a linear edge of tr (0-100 %), flat, and a linear fall of tr that
  starts at t0 + width: 50 % width = width (a single 100 ps bit with 30 ps edges).
"""
import os
import pathlib
import subprocess

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
CHANNEL_SP = HERE / "channel.sp"

# the analysis grid of the tests and the plot: df sets the FFT period 1/df
DF = 20e6
FMAX = 60e9
DT = 0.5e-12


class MeasureError(RuntimeError):
    """A run or a waveform that can't give a figure."""


def run_ngspice(deck_text, rundir, name="deck"):
    """Write deck_text to rundir/name.sp and run ngspice -b on it in rundir."""
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    deck = rundir / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, capture_output=True,
                       text=True, timeout=900, env=env)
    log = p.stdout + p.stderr
    (rundir / f"{name}.log").write_text(log)
    bad = [ln for ln in log.splitlines()
           if ln.lower().startswith("error") or "fatal" in ln.lower()
           or "no such subcircuit" in ln.lower() or "unknown subckt" in ln.lower()]
    if p.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed in {rundir} ({name}): " + " | ".join(bad[:5]))
    return log


def _bench(channel_sp):
    return (f".include {channel_sp}\n"
            "Rsp sp in_p 50\nRsn sn in_n 50\n"
            "Xch in_p in_n out_p out_n channel\n"
            "Rlp out_p 0 50\nRln out_n 0 50\n")


def ac_deck(channel_sp, out="ac.txt", df=DF, fmax=FMAX):
    n = int(round(fmax / df))
    return ("channel ac: Sdd21 between 50 ohm per side\n"
            "Vp sp 0 dc 0 ac 1\nVn sn 0 dc 0 ac 1 180\n" + _bench(channel_sp) +
            ".control\nset num_threads=1\n"
            "ac lin 1 1 1\n"
            "let sdd21 = v(out_p) - v(out_n)\n"
            f"set wr_singlescale\nset wr_vecnames\nwrdata dc_{out} sdd21\n"
            f"ac lin {n} {df:g} {n * df:g}\n"
            "let sdd21 = v(out_p) - v(out_n)\n"
            f"wrdata {out} sdd21\n"
            ".endc\n.end\n")


def pulse_pwl(amp, t0, tr, width):
    """PWL points (t, v) of the trapezoid pulse."""
    return [(0.0, 0.0), (t0, 0.0), (t0 + tr, amp), (t0 + width, amp),
            (t0 + width + tr, 0.0)]


def tran_deck(channel_sp, out="tran.txt", amp=1.0, t0=100e-12, tr=30e-12, width=100e-12,
              tstop=6e-9, tstep=1e-12):
    def pwl(sign):
        return " ".join(f"{t:.6g} {sign * v:.6g}" for t, v in pulse_pwl(amp, t0, tr, width))
    return ("channel tran: pulse response between 50 ohm per side\n"
            f"Vp sp 0 pwl({pwl(1)})\nVn sn 0 pwl({pwl(-1)})\n" + _bench(channel_sp) +
            ".control\nset num_threads=1\n"
            f"tran {tstep:g} {tstop:g}\n"
            "let vd = v(out_p) - v(out_n)\n"
            f"set wr_singlescale\nset wr_vecnames\nwrdata {out} vd\n"
            ".endc\n.end\n")


def read_wrdata(path, ncol, min_rows=2):
    """Numeric columns of an ngspice wrdata file (header line skipped)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"missing data file {path}")
    try:
        a = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise MeasureError(f"garbled data file {path}: {e}") from None
    if a.shape[0] < min_rows or a.shape[1] != ncol or not np.all(np.isfinite(a)):
        raise MeasureError(f"bad data in {path}: shape {a.shape}")
    return a


def run_ac(channel_sp, rundir, df=DF, fmax=FMAX):
    """Returns f (Hz) and complex Sdd21 on the grid 0, df, 2 df, ..., fmax. The value at
    f = 0 is the .ac at 1 Hz (phase about 1e-8 rad there, taken as real)."""
    run_ngspice(ac_deck(channel_sp, df=df, fmax=fmax), rundir, "ac")
    d = read_wrdata(pathlib.Path(rundir) / "dc_ac.txt", 3, min_rows=1)
    a = read_wrdata(pathlib.Path(rundir) / "ac.txt", 3)
    f = np.concatenate([[0.0], a[:, 0]])
    h = np.concatenate([[d[0, 1]], a[:, 1] + 1j * a[:, 2]])
    if not np.allclose(f[1:], df * np.arange(1, len(f)), rtol=1e-6) or d[0, 0] != 1.0:
        raise MeasureError("ac grid is not k*df")
    return f, h


def run_tran(channel_sp, rundir, **kw):
    """Returns t (s) and the differential output voltage of the pulse run."""
    run_ngspice(tran_deck(channel_sp, **kw), rundir, "tran")
    a = read_wrdata(pathlib.Path(rundir) / "tran.txt", 2)
    return a[:, 0], a[:, 1]


def loss_db_at(f, h, f0):
    """Insertion loss -20 log10 |Sdd21| at f0 (linear interpolation of |Sdd21| in dB)."""
    f = np.asarray(f)
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{f0:g} Hz outside the ac sweep")
    return float(np.interp(f0, f, -20 * np.log10(np.abs(h))))


def trapezoid(t, amp=1.0, t0=100e-12, tr=30e-12, width=100e-12):
    pts = pulse_pwl(amp, t0, tr, width)
    return np.interp(t, [p[0] for p in pts], [p[1] for p in pts], right=0.0)


def ifft_pulse(f, h, dt=DT, **pulse):
    """Pulse response from Sdd21: y = IFFT(S21 * FFT(pulse)). f must be the grid k*df,
    k = 0..K (k = 0 the DC value, as run_ac gives it); the period is 1/df; S21 is taken as
    zero above f[-1]. Returns t and y on the grid dt."""
    f = np.asarray(f)
    h = np.asarray(h)
    if len(f) < 8 or len(h) != len(f) or not np.all(np.isfinite(h)):
        raise MeasureError("S21 missing or not finite")
    df = f[1]
    if f[0] != 0 or not np.allclose(f, df * np.arange(len(f)), rtol=1e-6):
        raise MeasureError("S21 grid is not k*df from 0")
    n = int(round(1 / (df * dt)))
    t = np.arange(n) * dt
    x = trapezoid(t, **pulse)
    xf = np.fft.rfft(x)
    hf = np.zeros(len(xf), complex)
    k = min(len(h), len(hf))
    hf[:k] = h[:k]
    hf[0] = hf[0].real
    return t, np.fft.irfft(xf * hf, n)


def peak(t, y):
    """Time and value of the maximum, refined by a parabola through 3 samples."""
    t = np.asarray(t)
    y = np.asarray(y)
    if len(y) < 3 or not np.all(np.isfinite(y)):
        raise MeasureError("waveform missing or not finite")
    i = int(np.argmax(y))
    if i == 0 or i == len(y) - 1:
        raise MeasureError("peak at the edge of the window")
    y0, y1, y2 = y[i - 1:i + 2]
    den = y0 - 2 * y1 + y2
    p = 0.5 * (y0 - y2) / den if den != 0 else 0.0
    dtl, dtr = t[i] - t[i - 1], t[i + 1] - t[i]
    tp = t[i] + p * (dtr if p > 0 else dtl)
    return float(tp), float(y1 - 0.25 * (y0 - y2) * p)


def compare(t_ref, y_ref, t_sim, y_sim):
    """Compares a simulated pulse with the reference. Returns the relative peak error,
    the peak-time difference (sim - ref, s) and the rms difference over the simulated
    window relative to the reference peak."""
    tr_, pr = peak(t_ref, y_ref)
    ts, ps = peak(t_sim, y_sim)
    if pr <= 0:
        raise MeasureError("reference pulse has no positive peak")
    yr = np.interp(t_sim, t_ref, y_ref)
    rms = float(np.sqrt(np.mean((np.asarray(y_sim) - yr) ** 2)) / pr)
    return {"peak_rel": ps / pr - 1, "delay": ts - tr_, "rms_rel": rms,
            "peak_ref": pr, "t_ref": tr_, "peak_sim": ps, "t_sim": ts}


def cursors(t, y, ui=100e-12, pre=1, post=3):
    """Pulse cursors sampled at the peak time + k*ui, k = -pre..post (h0 the peak)."""
    tp, _ = peak(t, y)
    ks = range(-pre, post + 1)
    return {k: float(np.interp(tp + k * ui, t, y)) for k in ks}
