"""The lane as the logic sees it, bit by bit: model.plant.Lane, one 312.5 MHz cycle a call.

Each call sends the next 32 symbols s(n) = 2 b(n) - 1 (PRBS7 or PRBS31) and returns (d, mon).

Summer (both halves see the same CTLE output; bit n is even-half when n is even):
    v(n) = sum_k h_k s(n - k) + dt(n) sum_k h'_k s(n - k) + w(n)
           - sg1 G1 tap1 (f1 q(n-1) + (1 - f1) q(n-3)) - sg2 G2 tap2 q(n-2)
  h_k, h'_k   cursors and their slopes at the sampling instant (model/pulse.py), of the CTLE
              code of this call
  dt, w       sampling jitter (jitter_s_rms) and input noise (noise_mv_rms), Gaussian, per bit
  q(n)        the DATA stream's symbol, 2 d(n) - 1: the decisions that really feed back (a
              wrong decision feeds back wrongly); tap 1 of a half comes from the other half's
              latch, which held q(n-3) before it took q(n-1): f1 = tap1_settled is the part of
              that step settled when bit n is sampled; tap 2 comes from this half's L2 (settled)
  G1, G2      tap steps per LSB (mV), sg1, sg2 their signs (+1: a positive code cancels
              positive post-cursor ISI); tap 2 is 0 while pd_tap2 is high
Slicer i (0 D_e, 1 D_o, 2 E_e, 3 E_o, 4 S) deciding bit n of its half:
    u_i(n) = v_i(n) + off_i - sgt T_i trim_i - L(lev_i) + (H_i / 2) q_i(n-2)
    decision = 1 if u_i > 0; a random bit if |u_i| < latch_sens_mv (seeded)
  v_i = v(n), or 0 while cal[i] is high (lat_in shorts the input at the replica common mode;
  the offset is then off_i + cal_offset_i); q_i(n-2) is the slicer's own previous decision
  (hysteresis H_i); lev = dlev for E_e, E_o and for S at spare_pos 3 or 4, else 0; L(c) =
  dlev_mv_per_lsb min(c, dlev_lin_max). A parked error slicer (pd_err) decides 0.
Routing (docs/architecture.md): S listens to summer e at spare_pos 0, 1, 3 and to summer o at
2, 4; sel_de = (spare_pos == 1) & cal0 and sel_do = (spare_pos == 2) & cal1 put S in place of
D_e / D_o on d and on the taps. The word: d[j] = the data stream's decision of bit 32 w + j.
mon[i] = slicer i's decision of bit mon_bit_e (even slicers, S on summer e) or mon_bit_o of
word w, returned at call w, while d of word w comes out mon_lag_words calls later (d is 0
before that). DFE recursion: the decisions are solved per word by a fixed-point iteration from
the sent bits (at most 33 passes; each pass fixes at least the next bit, since bit n depends
only on earlier decisions and on random draws made before the pass).
"""
import numpy as np

from . import params as P
from . import pulse as PU

CTL_KEYS = ("ctle", "tap1", "tap2", "dlev", "trim_de", "trim_do", "trim_ee", "trim_eo",
            "trim_s", "spare_pos", "cal", "pd_tap2", "pd_err")
CTL_RANGES = {"ctle": (0, 15), "tap1": (-32, 31), "tap2": (-32, 31), "dlev": (0, 63),
              "trim_de": (-64, 63), "trim_do": (-64, 63), "trim_ee": (-64, 63),
              "trim_eo": (-64, 63), "trim_s": (-64, 63), "spare_pos": (0, 7), "cal": (0, 31),
              "pd_tap2": (0, 1), "pd_err": (0, 1)}
TRIM_KEYS = ("trim_de", "trim_do", "trim_ee", "trim_eo", "trim_s")
PER_SLICER = ("trim_mv_per_lsb", "trim_sign", "latch_sens_mv", "latch_hyst_mv")
WORD = 32
BLOCK = 512            # words of random draws made at once


def prbs_bits(pattern, n):
    """n bits of PRBS7 (x^7 + x^6 + 1, seed 0x7F as benches/lane/tx.py) or PRBS31
    (x^31 + x^28 + 1, all-ones seed): b(n) = b(n-7) ^ b(n-6), or b(n-31) ^ b(n-28)."""
    if pattern == "prbs7":
        a, b, width = 7, 6, 7
    elif pattern == "prbs31":
        a, b, width = 31, 28, 31
    else:
        raise ValueError(f"pattern must be prbs7 or prbs31, got {pattern!r}")
    seed = 0x7F if pattern == "prbs7" else (1 << 31) - 1
    hist = np.array([(seed >> (width - 1 - i)) & 1 for i in range(width)], np.int8)
    out = np.empty(width + n, np.int8)
    out[:width] = hist
    i = width
    step = b            # b(i..i+step-1) only needs bits at least b back
    while i < width + n:
        m = min(step, width + n - i)
        out[i:i + m] = out[i - a:i - a + m] ^ out[i - b:i - b + m]
        i += m
    return out[width:]


class Lane:
    """The lane for the logic's bench. See the module's docstring for the equations.

    params: a parameter set (model/params.py); overrides replace its keys, e.g.
    offsets_mv=[...], offset_mv={0: 8.0} (one slicer), trim_mv_per_lsb=[...] (per slicer),
    t_sample_s=..., noise_mv_rms=0. An unknown override is an error.
    """

    def __init__(self, params: dict, pattern: str = "prbs7", seed: int = 1, **overrides):
        q = P.validate(params)
        for k, v in overrides.items():
            if k == "offset_mv":
                off = list(q["offsets_mv"])
                for i, x in dict(v).items():
                    off[int(i)] = float(x)
                q["offsets_mv"] = off
            elif k in q or k == "t_sample_s":
                q[k] = v
            else:
                raise TypeError(f"unknown override {k!r}")
        self.p = q
        self.ui = q["ui_s"]
        self.pattern = pattern
        if pattern == "prbs7":
            self._seq = prbs_bits("prbs7", 127)
        else:
            prbs_bits(pattern, 1)           # rejects an unknown pattern
            self._seq = prbs_bits(pattern, 1 << 16)
        self.rng = np.random.default_rng(seed)
        self._sl = {k: self._five(k) for k in PER_SLICER}
        for k in ("offsets_mv", "cal_offset_mv"):
            self._sl[k] = self._five(k)
        if np.any(np.abs(self._sl["trim_sign"]) != 1):
            raise P.ParamsError("trim_sign must be +1 or -1")
        self._ks = np.arange(-PU.PRE, PU.POST + 1)
        self._cur = {}
        self.n0 = 64                         # first bit index: history exists before it
        self.word = 0                        # words sent so far
        self.q_hist = np.ones(4)             # data stream symbols of the last 4 bits (q(n-4)..q(n-1))
        self.pos_hist = np.ones(5)           # each slicer's last decision (as +-1)
        self._dq, self._mq = [], []
        self._draws = None
        self.last = {}

    def _five(self, k):
        v = self.p[k]
        a = np.array(v if isinstance(v, (list, tuple, np.ndarray)) else [v] * 5, float)
        if a.shape != (5,) or not np.all(np.isfinite(a)):
            raise P.ParamsError(f"{k} must be a number or 5 numbers")
        return a

    # ---- transmitted symbols ----
    def bits(self, n0, n):
        """Sent bits b(n0) .. b(n0 + n - 1) (0/1)."""
        idx = np.arange(n0, n0 + n)
        if self.pattern == "prbs7":
            return self._seq[idx % 127]
        while idx[-1] >= len(self._seq):
            self._seq = prbs_bits(self.pattern, 2 * len(self._seq))
        return self._seq[idx]

    def sent_word(self, w):
        """The 32 bits sent as word w (bit j = b(n0 + 32 w + j)), as d would carry them."""
        b = self.bits(self.n0 + WORD * w, WORD).astype(np.int64)
        return int((b << np.arange(WORD)).sum())

    @property
    def d_lag_words(self):
        """d at call c carries word c - d_lag_words (compare with sent_word)."""
        return max(self.p["mon_lag_words"], 0)

    def cursors(self, ctle):
        """(h_k, h'_k) of CTLE code ctle at the sampling instant, k = -PRE..POST."""
        if ctle not in self._cur:
            t, h = PU.waveform(self.p, ctle)
            ts = self.p.get("t_sample_s")
            if ts is None:
                ts = PU.peak_time(t, h)
            self._cur[ctle] = (PU.cursors(t, h, ts, self.ui), PU.slopes(t, h, ts, self.ui))
        return self._cur[ctle]

    def _draw(self):
        if self._draws is None or self._k >= BLOCK:
            r = self.rng
            self._draws = (r.standard_normal((BLOCK, WORD)), r.standard_normal((BLOCK, WORD)),
                           r.random((BLOCK, 5, WORD)) < 0.5)
            self._k = 0
        k = self._k
        self._k += 1
        return self._draws[0][k], self._draws[1][k], self._draws[2][k]

    @staticmethod
    def _ctl(ctl):
        if not isinstance(ctl, dict):
            raise TypeError("ctl must be a dict")
        out = {}
        for k in CTL_KEYS:
            if k not in ctl:
                raise KeyError(f"ctl is missing {k!r}")
            v = ctl[k]
            if isinstance(v, bool) or not isinstance(v, (int, np.integer)):
                raise TypeError(f"ctl[{k!r}] must be an int, got {v!r}")
            lo, hi = CTL_RANGES[k]
            if not lo <= int(v) <= hi:
                raise ValueError(f"ctl[{k!r}] = {v} outside [{lo}, {hi}]")
            out[k] = int(v)
        return out

    # ---- one 312.5 MHz cycle ----
    def cycle(self, ctl: dict) -> tuple:
        c = self._ctl(ctl)
        p, sl = self.p, self._sl
        h, hp = self.cursors(c["ctle"])
        n0 = self.n0 + WORD * self.word
        K = len(self._ks)
        b = self.bits(n0 - PU.POST, WORD + PU.POST + PU.PRE)
        s = 2.0 * b - 1.0
        # S[j, m] = s(n0 + j - k_m)
        idx = (np.arange(WORD)[:, None] + PU.POST - self._ks[None, :])
        S = s[idx]
        nz, nj, coin = self._draw()
        v_lin = S @ h + (S @ hp) * (nj * p["jitter_s_rms"]) + nz * p["noise_mv_rms"]

        cal = [(c["cal"] >> i) & 1 for i in range(5)]
        sp = c["spare_pos"] if c["spare_pos"] <= 4 else 0
        sel_de = sp == 1 and cal[0] == 1
        sel_do = sp == 2 and cal[1] == 1
        s_par = 1 if sp in (2, 4) else 0             # S's half: 0 even (summer e), 1 odd
        lev_code = min(c["dlev"], p["dlev_lin_max"])
        lev = p["dlev_mv_per_lsb"] * lev_code
        par = np.array([0, 1, 0, 1, s_par])
        lev_i = np.array([0.0, 0.0, lev, lev, lev if sp in (3, 4) else 0.0])
        trim = np.array([c[k] for k in TRIM_KEYS], float)
        thr = sl["trim_sign"] * sl["trim_mv_per_lsb"] * trim + lev_i          # per slicer
        off = sl["offsets_mv"] + np.array(cal) * sl["cal_offset_mv"]
        use_in = 1.0 - np.array(cal, float)
        parked = np.array([0, 0, c["pd_err"], c["pd_err"], 0], bool)
        g1 = p["tap1_sign"] * p["tap1_mv_per_lsb"] * c["tap1"]
        g2 = 0.0 if c["pd_tap2"] else p["tap2_sign"] * p["tap2_mv_per_lsb"] * c["tap2"]
        f1 = p["tap1_settled"]
        jj = np.arange(WORD)
        cols = par[:, None] + 2 * np.arange(WORD // 2)[None, :]                # (5, 16) bits
        hyst = 0.5 * sl["latch_hyst_mv"][:, None]
        sens = sl["latch_sens_mv"][:, None]
        coin_i = np.take_along_axis(coin, cols, axis=1)
        fixed = off[:, None] - thr[:, None]
        q_guess = s[PU.POST:PU.POST + WORD].copy()   # start from correct decisions
        dec_guess = None
        for _ in range(WORD + 2):
            qq = np.concatenate([self.q_hist, q_guess])          # qq[4 + j] = q(n0 + j)
            fb = g1 * (f1 * qq[3:3 + WORD] + (1 - f1) * qq[1:1 + WORD]) + g2 * qq[2:2 + WORD]
            v = v_lin - fb
            base = use_in[:, None] * v[cols] + fixed
            # hysteresis: each slicer's own previous decision, solved the same way
            own = np.sign(base) if dec_guess is None else dec_guess
            own[own == 0] = 1.0
            for _h in range(WORD // 2 + 2):
                prev = np.concatenate([self.pos_hist[:, None], own[:, :-1]], axis=1)
                u = base + hyst * prev
                dec = np.where(np.abs(u) < sens, coin_i, u > 0)
                dec[parked] = False
                new = 2.0 * dec - 1.0
                if np.array_equal(new, own):
                    break
                own = new
            dec_guess = own
            data = np.empty(WORD)
            data[0::2] = dec[4] if sel_de else dec[0]
            data[1::2] = dec[4] if sel_do else dec[1]
            q_new = 2.0 * data - 1.0
            if np.array_equal(q_new, q_guess):
                break
            q_guess = q_new
        self.q_hist = q_guess[-4:].copy()
        self.pos_hist = own[:, -1].copy()
        d = int((data.astype(np.int64) << jj).sum())
        mb = np.where(par == 0, p["mon_bit_e"], p["mon_bit_o"]) // 2
        mon = int(sum(int(dec[i, mb[i]]) << i for i in range(5)))
        self.last = dict(v=v, dec=dec, data=data, sel_de=sel_de, sel_do=sel_do)
        self.word += 1
        lag = p["mon_lag_words"]
        self._dq.append(d)
        self._mq.append(mon)
        d_out = self._dq.pop(0) if len(self._dq) > max(lag, 0) else 0
        m_out = self._mq.pop(0) if len(self._mq) > max(-lag, 0) else 0
        return d_out, m_out
