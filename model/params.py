"""The model's parameter set: every key, its unit and its bench, and its validation.

A parameter set is a plain dict (JSON-serialisable) that model.blocks measures at one corner
from the block benches (model/blocks.py), or that a test writes by hand. Every figure is
differential, at the data latch's input (behind lat_in) unless a key says otherwise.

Keys (unit; the bench of model/blocks.py that measures it):
  schema              "crestrx-model-params/1"
  corner              "tt", "slow", "fast" (or "synthetic" in a test)
  source              what made it: generator, benches, date; "provisional" sets say so
  ui_s                the unit interval, 100e-12 s
  pulse               the response to ONE symbol s = +1 of the bench transmitter (s = 2b - 1;
                      EMF +-0.4 V a side behind 50 ohm, 30 ps edges, AC-coupled, through the
                      channel, the pads, the termination, the CTLE, the summer loaded as in the
                      lane, lat_in), per CTLE code (bench "pulse"):
    codes             the CTLE codes measured, ascending (others are interpolated linearly)
    t0_s, dt_s        time of the first sample after the symbol leaves the transmitter, and the
                      sample step (s)
    h_mv              one list per code: h(t0 + m dt) at the latch input (mV)
    hs_mv             the same at the summer output (mV), for the model's summer eye
  tap1_mv_per_lsb     |tap 1 step| per LSB at the latch input, fully settled (mV); bench "taps"
  tap1_sign           +1 when a positive tap-1 code subtracts from the summer output for a
                      previous decision 1 (cancels positive post-cursor ISI), -1 if swapped
  tap1_settled        the fraction of a tap-1 step settled at the next latch's sampling
                      instant (0 to 2: above 1 the loop still overshoots there, and the
                      decision before enters with the opposite sign); the rest still carries
                      the decision before (bench "taps")
  tap2_mv_per_lsb, tap2_sign   the same for tap 2 (L2 holds it a whole period: settled)
  tap_steps           optional (the model's summer eye needs it): the shapes of a tap step at
                      the summer output, 0 -> 1, sampled every dt_s: u1 from t0_s after D_o's
                      sampling instant, u2 from t0_2_s after the L2 stand-in's edge (bench "taps")
  trim_mv_per_lsb     the trim DAC's input-referred CLOCKED step (mV per LSB): bench "trim"
                      (track mode) times model.blocks.TRIM_CLOCKED_PER_TRACK; the code is signed
                      7 bits, -64..+63
  trim_sign           +1 when a positive trim code raises the slicer's threshold
  dlev_mv_per_lsb     the level DAC's input-referred step (mV per LSB, raises the threshold)
  dlev_lin_max        the highest dlev code inside the DAC's linear range (above it the level
                      stays at this code's value)
  latch_sens_mv       the smallest latch input (|v|, mV) that resolves within the period;
                      below it the decision is random (bench "latch")
  latch_hyst_mv       the latch's hysteresis (mV): its threshold moves by half of it towards
                      its previous decision (bench "latch"); negative when the latch favours
                      the opposite of its previous decision (a memory of the last one). One
                      number for all five positions (model.blocks measures D_e's), or five by
                      position D_e D_o E_e E_o S. A memory figure as benches/blocks/latch_memory.py
                      prints it (threshold after a 1 minus after a 0, negative sticky) is
                      -latch_hyst_mv: hyst_from_memory_mv converts it
  clk_delay_s         from the bench clock source's delay (its rising edge starts at
                      ck_delay) to the even latches' sampling instant (s); bench "clock"
  offsets_mv          five input offsets (mV) by position D_e D_o E_e E_o S: model.blocks puts
                      the data latch's systematic offset (bench "latch") in all five; a test or
                      the offset bench sets others
  cal_offset_mv       five offset changes (mV) between the replica common mode at which a
                      position is auto-zeroed and the common mode it sees in use (default 0)
  noise_mv_rms        input-referred noise per decision (mV rms, an assumption: 1 mV)
  jitter_s_rms        sampling jitter (s rms, an assumption: 1 ps)
  mon_lag_words       words by which mon leads d (default 0: the lane's monitors change with d)
  mon_bit_e, mon_bit_o  bit of d[31:0] that an even / odd position's mon carries (30, 31: mon
                      takes its decision on the edges of demux8's streams s6 and s7, cells/mon.sch;
                      the lane bench prints the bit and lag it finds, benches/lane/lane.py)
  t_sample_s          optional: the sampling instant after the symbol leaves the transmitter
                      (s, h0 of symbol n at n ui + t_sample_s); model.pda picks it, and the plant
                      samples at the pulse's peak of each code when it is absent
"""
import json
import math
from pathlib import Path

SCHEMA = "crestrx-model-params/1"

SCALARS = {
    "ui_s": (50e-12, 200e-12),
    "tap1_mv_per_lsb": (1e-3, 100.0),
    "tap2_mv_per_lsb": (1e-3, 100.0),
    "tap1_settled": (0.0, 2.0),      # model.blocks.TAP1_SETTLED_RANGE: above 1 an overshoot
    "trim_mv_per_lsb": (1e-3, 100.0),
    "dlev_mv_per_lsb": (1e-3, 100.0),
    "latch_sens_mv": (0.0, 100.0),
    "clk_delay_s": (-500e-12, 500e-12),
    "noise_mv_rms": (0.0, 100.0),
    "jitter_s_rms": (0.0, 50e-12),
}
# one number for all five positions, or five numbers by position D_e D_o E_e E_o S
PER_POSITION = {"latch_hyst_mv": (-100.0, 100.0)}
SIGNS = ("tap1_sign", "tap2_sign", "trim_sign")
INTS = {"dlev_lin_max": (0, 63), "mon_lag_words": (-8, 8), "mon_bit_e": (0, 31),
        "mon_bit_o": (0, 31)}
LISTS5 = ("offsets_mv", "cal_offset_mv")
DEFAULTS = {
    "offsets_mv": [0.0] * 5,
    "cal_offset_mv": [0.0] * 5,
    "noise_mv_rms": 1.0,
    "jitter_s_rms": 1e-12,
    "mon_lag_words": 0,
    "mon_bit_e": 30,
    "mon_bit_o": 31,
    "dlev_lin_max": 63,
}


class ParamsError(ValueError):
    """A parameter set that is missing a key, or holds a garbled or impossible value."""


def _num(name, v):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ParamsError(f"{name} must be a finite number, got {v!r}")
    return float(v)


def hyst_from_memory_mv(memory_mv):
    """The model's latch_hyst_mv H (model/plant.py: u = ... + (H / 2) q(n-2), decision 1 if
    u > 0) of a latch whose memory is memory_mv = (threshold after a 1) - (threshold after a 0)
    in mV, the figure of benches/blocks/latch_memory.py (negative: sticky). The plant's
    threshold is -H/2 after a 1 and +H/2 after a 0, so memory = -H and H = -memory_mv
    (H > 0 sticky). ParamsError for anything but a finite number within +-100 mV."""
    m = _num("memory_mv", memory_mv)
    lo, hi = PER_POSITION["latch_hyst_mv"]
    if not lo <= -m <= hi:
        raise ParamsError(f"memory_mv = {m:g} outside [{lo:g}, {hi:g}]")
    return 0.0 - m          # 0.0 - m: no -0.0 for a memory of 0


def validate(p):
    """Returns a complete copy of parameter set p (defaults filled in) or raises ParamsError."""
    if not isinstance(p, dict):
        raise ParamsError("a parameter set is a dict")
    if p.get("schema") != SCHEMA:
        raise ParamsError(f"schema must be {SCHEMA!r}, got {p.get('schema')!r}")
    q = dict(DEFAULTS)
    q.update(p)
    for k in ("corner", "source"):
        if not isinstance(q.get(k), str) or not q[k]:
            raise ParamsError(f"{k} missing or not a string")
    for k, (lo, hi) in SCALARS.items():
        if k not in q:
            raise ParamsError(f"missing key {k}")
        x = _num(k, q[k])
        if not lo <= x <= hi:
            raise ParamsError(f"{k} = {x:g} outside [{lo:g}, {hi:g}]")
        q[k] = x
    for k, (lo, hi) in PER_POSITION.items():
        if k not in q:
            raise ParamsError(f"missing key {k}")
        v = q[k]
        if isinstance(v, (list, tuple)):
            if len(v) != 5:
                raise ParamsError(f"{k} must be a number or a list of 5 numbers")
            x = [_num(k, y) for y in v]
        else:
            x = _num(k, v)
        for y in (x if isinstance(x, list) else [x]):
            if not lo <= y <= hi:
                raise ParamsError(f"{k} = {y:g} outside [{lo:g}, {hi:g}]")
        q[k] = x
    for k in SIGNS:
        if q.get(k) not in (1, -1):
            raise ParamsError(f"{k} must be +1 or -1, got {q.get(k)!r}")
    for k, (lo, hi) in INTS.items():
        v = q.get(k)
        if isinstance(v, bool) or not isinstance(v, int) or not lo <= v <= hi:
            raise ParamsError(f"{k} must be an int in [{lo}, {hi}], got {v!r}")
    if q["mon_bit_e"] % 2 != 0 or q["mon_bit_o"] % 2 != 1:
        raise ParamsError("mon_bit_e must be an even bit and mon_bit_o an odd one")
    for k in LISTS5:
        v = q.get(k)
        if not isinstance(v, (list, tuple)) or len(v) != 5:
            raise ParamsError(f"{k} must be a list of 5 numbers")
        q[k] = [_num(k, x) for x in v]
    if "t_sample_s" in q and q["t_sample_s"] is not None:
        q["t_sample_s"] = _num("t_sample_s", q["t_sample_s"])
    ts = q.get("tap_steps")
    if ts is not None:
        if not isinstance(ts, dict):
            raise ParamsError("tap_steps must be a dict")
        for k in ("dt_s", "t0_s", "t0_2_s"):
            if k not in ts:
                raise ParamsError(f"missing key tap_steps.{k}")
            _num(f"tap_steps.{k}", ts[k])
        for k in ("u1", "u2"):
            u = ts.get(k)
            if not isinstance(u, list) or len(u) < 10:
                raise ParamsError(f"tap_steps.{k} missing or too short")
            for x in u:
                _num(f"tap_steps.{k}", x)
    pu = q.get("pulse")
    if not isinstance(pu, dict):
        raise ParamsError("missing key pulse")
    codes = pu.get("codes")
    if (not isinstance(codes, list) or not codes
            or any(isinstance(c, bool) or not isinstance(c, int) or not 0 <= c <= 15 for c in codes)
            or sorted(set(codes)) != codes):
        raise ParamsError("pulse.codes must be ascending distinct CTLE codes 0..15")
    for k in ("t0_s", "dt_s"):
        if k not in pu:
            raise ParamsError(f"missing key pulse.{k}")
        _num(f"pulse.{k}", pu[k])
    if not 0 < pu["dt_s"] <= q["ui_s"] / 4:
        raise ParamsError("pulse.dt_s must be in (0, ui/4]")
    for k in ("h_mv", "hs_mv"):
        h = pu.get(k)
        if not isinstance(h, list) or len(h) != len(codes):
            raise ParamsError(f"pulse.{k} must hold one list per code")
        n = None
        for row in h:
            if not isinstance(row, list) or len(row) < 8:
                raise ParamsError(f"pulse.{k}: a row is missing or too short")
            if n is not None and len(row) != n:
                raise ParamsError(f"pulse.{k}: rows of unequal length")
            n = len(row)
            for x in row:
                _num(f"pulse.{k}", x)
        span = (n - 1) * pu["dt_s"]
        if span < 8 * q["ui_s"]:
            raise ParamsError(f"pulse.{k} spans {span * 1e12:.0f} ps, less than 8 UI")
    if len(pu["h_mv"][0]) != len(pu["hs_mv"][0]):
        raise ParamsError("pulse.h_mv and pulse.hs_mv differ in length")
    return q


def load(path):
    """Reads and validates a parameter set from a JSON file (ParamsError if missing/garbled)."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"missing parameter file {path}")
    try:
        p = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise ParamsError(f"garbled parameter file {path}: {e}") from None
    return validate(p)


def dump(p, path):
    """Validates p and writes it as JSON."""
    validate(p)
    Path(path).write_text(json.dumps(p, indent=1) + "\n")
