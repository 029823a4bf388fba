#!/usr/bin/env python3
"""The offset bench's control loop beside ONE uninterrupted transient (ngspice's shared library,
libngspice, through ctypes): no `stop`, no `resume`.

usage: python3 benches/offset/offset_ctl.py RUN_DIR   (RUN_DIR/offset.sp, written by offset.py's
       write_deck with PAUSE_FREE; the log on stdout, ngspice's errors on stderr; run by offset.py)

The deck's controlled sources (the 5 GHz clock's enable, cal, the summer input, every trim and
tap code bit) are EXTERNAL voltage sources whose value ngspice asks of this process at every
evaluation (GetVSRCData). The loop is `program`, the same schedule as offset.py's pausing loop
(offset.control_part): the same searches, sign-sign steps, centrings and ramps, the same records
(TRL, FND, CAL, SSG, SSE, RMP, RME) for offset.py's figures. Each of its reads is the waveform
at the read time, INTERPOLATED between the accepted time points around it (SendData gives every
accepted point); the pausing loop read the first point after it.

Causality: a change the loop makes in answer to a read at time t starts at t + T_DELAY (2 x TMAX):
the simulator's next point is at most TMAX past its last accepted one, so when it asks a
source's value at or after t + T_DELAY, the accepted point after t, from which the read is
interpolated, exists, and the read depends only on points computed before the change's start.
The loop waits (the simulator's thread stays in SendData) until it has taken every read up to the
last accepted point. Each change is a linear ramp of T_RAMP (TMAX) from the value before, with a
breakpoint at its start and its end (ngSpice_SetBkpt): the pausing loop's `alter` made the same
change over the one time step after a pause. The clock's enable changes at T_EN itself (no read
before it; the source's zero crossing). When the loop is done, wave.txt (every accepted point of
the saved vectors, as the pausing deck's wrdata wrote them) and the log are written and the
process ends: no time is simulated past the loop's last read's point.

The shared library does not read a .spiceinit: its commands (signoff's OSDI models and settings,
from SPICE_USERINIT_DIR as ngspice -b reads it) are given before the deck (init_lines).
"""
import ctypes
import os
import sys
import threading
import time
from bisect import bisect_right
from ctypes import CFUNCTYPE, POINTER, Structure, c_bool, c_char_p, c_double, c_int, c_void_p
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import offset as B  # noqa: E402  (the bench: its schedule's constants and figures)

LIB = "/usr/local/lib/libngspice.so"


class _Vec(Structure):
    _fields_ = [("name", c_char_p), ("creal", c_double), ("cimag", c_double),
                ("is_scale", c_bool), ("is_complex", c_bool)]


class _VecAll(Structure):
    _fields_ = [("veccount", c_int), ("vecindex", c_int), ("vecsa", POINTER(POINTER(_Vec)))]


_SendChar = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_SendStat = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_Exit = CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)
_SendData = CFUNCTYPE(c_int, POINTER(_VecAll), c_int, c_int, c_void_p)
_SendInit = CFUNCTYPE(c_int, c_void_p, c_int, c_void_p)
_BGRun = CFUNCTYPE(c_int, c_bool, c_int, c_void_p)
_GetV = CFUNCTYPE(c_int, POINTER(c_double), c_double, c_char_p, c_int, c_void_p)


class Sources:
    """The external sources' schedules: per source a list of changes (start, from, to), each a
    linear ramp of `ramp` seconds; value(name, t) at any time (the simulator's trial points
    included)."""

    def __init__(self, initial, ramp):
        self.ramp = ramp
        self.init = dict(initial)
        self.starts = {n: [] for n in initial}
        self.moves = {n: [] for n in initial}

    def value(self, name, t):
        st = self.starts[name]
        if not st:
            return self.init[name]
        k = bisect_right(st, t) - 1
        if k < 0:
            return self.init[name]
        t0, a, b = self.moves[name][k]
        x = (t - t0) / self.ramp
        return b if x >= 1.0 else a + (b - a) * x

    def set(self, name, v, t0):
        """A change of source `name` to v starting at t0 (not before the last change's start; at
        the same start it replaces that change). False (nothing scheduled) when v is the value
        the source is going to already."""
        st, mv = self.starts[name], self.moves[name]
        v = float(v)
        if st and t0 < st[-1]:
            raise ValueError(f"{name}: a change at {t0:g} s before the one at {st[-1]:g} s")
        if st and t0 == st[-1]:
            a = mv[-1][1]
            st.pop()
            mv.pop()
            if v == a and (mv[-1][2] if mv else self.init[name]) == a:
                return False
        else:
            if v == (mv[-1][2] if mv else self.init[name]):
                return False
            a = self.value(name, t0)
        st.append(t0)
        mv.append((t0, a, v))
        return True


def interpolate(t0, v0, t1, v1, t):
    """The vectors at t, linear between the accepted points (t0, v0) and (t1, v1), t0 < t <= t1
    (the read's time between them); t outside that raises."""
    if not t0 < t <= t1:
        raise ValueError(f"interpolate: {t:g} s not in ({t0:g}, {t1:g}]")
    f = (t - t0) / (t1 - t0)
    return {k: v0[k] + f * (v1[k] - v0[k]) for k in v1}


class Loop:
    """What `program` sees: now (the time of its last read), read results, set / code (changes
    from now + T_DELAY), and the records it echoes."""

    def __init__(self, sources, delay):
        self.src = sources
        self.delay = delay
        self.now = 0.0
        self.log = []
        self.breaks = []           # breakpoints to hand to ngspice (Run, at its next point)

    def set(self, name, v, at=None):
        t0 = self.now + self.delay if at is None else at
        if self.src.set(name, v, t0):
            self.breaks += [t0, t0 + self.src.ramp]

    def code(self, src, value):
        """A signed code on the bit sources vb_SRC0..n-1 (as offset.set_code_lines)."""
        n = B.TRIM_BITS if src.startswith("tr") else 6
        u = int(value) + (1 << n) if value < 0 else int(value)
        for k in range(n):
            self.set(f"vb_{src}{k}", (u >> k) & 1)

    def echo(self, text):
        self.log.append(text)


def _fmt(x):
    return f"{x:.8g}"


def program(c):
    """offset.control_part's schedule as a generator: each `yield t` waits for the waveform at t
    and gets {vector: value there}; c.now is then t."""
    POS, T_CK, G = B.POS, B.T_CK, B.G_NOM
    dec = lambda w: {p: int(w[f"d{p}"] > 0) for p in POS}          # noqa: E731

    def next_rise(t):
        """The first read strictly after t (offset.next_rise: there t is the pause, a little past
        the wait's end, which may itself fall on a read)."""
        off = B.T_R0 + B.DREAD
        return off + (int((t - off) / T_CK + 1e-6) + 1) * T_CK

    c.set("vcken", 1, at=B.T_EN)
    w = yield B.T_EN
    c.set("vb_cal", 1)
    st = {"c": {}, "h": {}, "th": {}, "vxe": 0.0, "vx0": 0.0, "rcs": 0.0}

    def trial(trd, codes):
        """One trial: the codes set now, the decisions TRIAL_N - 1 and TRIAL_N periods after trd."""
        for p in POS:
            c.code(f"tr{p}", codes[p])
        trd += (B.TRIAL_N - 1) * T_CK
        w = yield trd
        a = dec(w)
        trd += T_CK
        w = yield trd
        return trd, a, dec(w), w

    # ---- pair 0: the search ----
    u = {p: 0 for p in POS}
    trd = B.TRD0
    for k, b in enumerate(range(B.SAR_BITS - 1, -1, -1)):
        x = {p: u[p] + (1 << b) + B.TRIM_LO for p in POS}
        trd, a, m, w = yield from trial(trd, x)
        for p in POS:
            if m[p]:
                u[p] += 1 << b
        c.echo(f"TRL 0 {k} {_fmt(trd)} " + " ".join(f"{x[p]} {a[p]} {m[p]}" for p in POS))
    st["c"] = {p: u[p] + B.TRIM_LO for p in POS}
    for p in POS:
        c.code(f"tr{p}", st["c"][p])
    c.echo(f"FND 0 {_fmt(trd)} " + " ".join(f"{st['c'][p]}" for p in POS))
    c.echo(f"CAL 0 {_fmt(trd)} {_fmt(w['dse'])} {_fmt(w['dcme'])}")
    st["vxe"] = st["vx0"] = -w["dse"] / G
    c.set("vine", st["vxe"])
    c.set("vb_cal", 0)
    w = yield c.now + B.SETTLE_OP

    def ramp(j, tag, start):
        """offset.ramp_lines: the summer input from `start` (latch input, V) about vxe."""
        step = B.RAMP_STEP / G
        vr = st["vxe"] + start / G
        c.set("vine", vr)
        trd = next_rise(c.now)
        ph, n, over, done = 0, 0, 0, 0
        up = {p: 0 for p in POS}
        dn = {p: 0 for p in POS}
        vu = {p: 0.0 for p in POS}
        vd = {p: 0.0 for p in POS}
        while n < B.RAMP_MAX:
            w = yield trd
            k = dec(w)
            c.echo(f"RMP {j} {tag} {n} {ph} {_fmt(trd)} {_fmt(vr)} " + " ".join(str(k[p]) for p in POS))
            if ph == 1:
                for p in POS:
                    if not up[p] and k[p]:
                        up[p], vu[p] = 1, vr
                if all(up.values()):
                    over += 1
            if ph == 2:
                for p in POS:
                    if not dn[p] and not k[p]:
                        dn[p], vd[p] = 1, vr
                if all(dn.values()):
                    done = 1
            if done:
                break
            nph = ph
            if ph == 0 and not any(k.values()):
                nph = 1
            if ph == 1 and over > B.RAMP_OVER:
                nph = 2
            ph = nph
            vr = vr + step if ph == 1 else vr - step
            c.set("vine", vr)
            trd += T_CK
            n += 1
        c.echo(f"RME {j} {tag} {_fmt(c.now)} {done} {n}")
        st["th"] = {p: 0.5 * (vu[p] + vd[p]) - st["vxe"] for p in POS}

    yield from ramp(0, "found", -B.RAMP_PRE)
    st["h"] = dict(st["th"])
    cc = st["c"]
    sh = -B.SHIFT if any(cc[p] > B.TRIM_HI - B.SHIFT for p in POS) else B.SHIFT
    s = {}
    for p in POS:
        s[p] = cc[p] + sh
        if s[p] > B.TRIM_HI:
            s[p] = cc[p] - B.SHIFT
        if s[p] < B.TRIM_LO:
            s[p] = cc[p] + B.SHIFT
        c.code(f"tr{p}", s[p])
    w = yield c.now + B.SETTLE_FINE
    yield from ramp(0, "shift", min(st["h"][p] * G + (s[p] - cc[p]) * B.LSB_EST[p] - B.RAMP_PRE for p in POS))

    # ---- the other pairs ----
    for j, (ta, tb) in enumerate(B.PAIRS[1:], start=1):
        c.code("t1_", ta)
        c.code("t2_", tb)
        for p in POS:
            c.code(f"tr{p}", cc[p])
        c.set("vine", st["vx0"])
        c.set("vb_cal", 1)
        # the sign-sign (offset.signsign_lines)
        x = dict(cc)
        dr = {p: 0 for p in POS}
        ok = {p: 0 for p in POS}
        g = dict(cc)
        w = yield c.now + B.TAP_SETTLE
        trd = next_rise(c.now)
        n = 0
        while n < B.SS_MAX:
            trd, a, m, w = yield from trial(trd, x)
            c.echo(f"SSG {j} {n} {_fmt(trd)} " + " ".join(f"{x[p]} {a[p]} {m[p]}" for p in POS))
            for p in POS:
                if ok[p]:
                    continue
                sgn = 2 * m[p] - 1
                if dr[p] != 0 and sgn != dr[p]:
                    ok[p] = 1
                    if dr[p] > 0:
                        x[p] -= 1
                    g[p] = x[p]
                else:
                    dr[p] = sgn
                    nx = x[p] + sgn
                    if nx > B.TRIM_HI or nx < B.TRIM_LO:
                        ok[p], g[p] = 1, x[p]
                    else:
                        x[p], g[p] = nx, nx - sgn
            n += 1
            if all(ok.values()):
                break
        c.echo(f"SSE {j} {_fmt(trd)} " + " ".join(f"{g[p]} {ok[p]}" for p in POS))
        c.echo(f"CAL {j} {_fmt(trd)} {_fmt(w['dse'])} {_fmt(w['dcme'])}")
        rcs = w["dse"]

        def centred(codes, start_of, tag):
            for p in POS:
                c.code(f"tr{p}", codes[p])
            st["vxe"] = st["vx0"] - rcs / G
            c.set("vine", st["vxe"])
            c.set("vb_cal", 0)
            w = yield c.now + B.SETTLE_OP
            st["vxe"] = st["vxe"] - w["dse"] / G
            c.set("vine", st["vxe"])
            w = yield c.now + B.SETTLE_FINE
            yield from ramp(j, tag, min(start_of(p) for p in POS))
        if not B.FIXED_CM:
            yield from centred(g, lambda p: st["h"][p] * G + (g[p] - cc[p]) * B.LSB_EST[p] - B.RAMP_PRE, "found")
            continue
        yield from centred(cc, lambda p: st["h"][p] * G - B.RAMP_PRE, "fixed")
        if any(g[p] != cc[p] for p in POS):
            for p in POS:
                c.code(f"tr{p}", g[p])
            w = yield c.now + B.SETTLE_FINE
            th = dict(st["th"])
            yield from ramp(j, "found", min(th[p] * G + (g[p] - cc[p]) * B.LSB_EST[p] - B.RAMP_PRE for p in POS))


class Run:
    """One transient of the deck in ngspice's shared library, the loop beside it."""

    SAVE = ("dse", "dck", "dcme")

    def __init__(self, deck, initial, tmax):
        self.lib = ctypes.CDLL(LIB)
        self.lib.ngSpice_SetBkpt.argtypes = [c_double]
        self.lib.ngSpice_SetBkpt.restype = c_bool
        self.lib.ngSpice_Command.argtypes = [c_char_p]
        self.lib.ngSpice_running.restype = c_bool
        self.out, self.err = [], []
        self.sources = Sources(initial, tmax)
        self.loop = Loop(self.sources, 2.0 * tmax)
        self.gen = program(self.loop)
        self.pending = next(self.gen)           # the first time the loop waits for
        self.prev = None                        # (time, {vector: value}) of the last accepted point
        self.done = threading.Event()
        self.failed = None
        self.names = None
        self.points = []
        self._names = {}           # the sources' names as ngspice passes them (bytes) -> ours
        self.wave = ["dck", "dse", "dcme"] + [f"{x}{p}" for p in B.POS for x in ("d", "dt")]
        self.run_dir = Path(deck).resolve().parent
        self._keep = [_SendChar(self._char), _SendStat(lambda s, i, u: 0), _Exit(self._exit),
                      _SendData(self._data), _SendInit(lambda p, i, u: 0), _BGRun(self._bg),
                      _GetV(self._getv)]
        self.lib.ngSpice_Init(*self._keep[:6], None)
        self.lib.ngSpice_Init_Sync(self._keep[6], None, None, ctypes.byref(c_int(0)), None)
        self.deck = deck

    def _flush_breaks(self):
        for t in sorted(set(self.loop.breaks)):
            self.lib.ngSpice_SetBkpt(c_double(t))
        self.loop.breaks = []

    def _char(self, s, i, u):
        line = s.decode(errors="replace")
        if line.startswith("stderr "):
            self.err.append(line[7:])
        else:
            self.out.append(line[7:] if line.startswith("stdout ") else line)
        return 0

    def _exit(self, status, unload, quit_, i, u):
        self.failed = self.failed or f"ngspice exited ({status})"
        self.done.set()
        return 0

    def _bg(self, not_running, i, u):
        if not_running:
            self.done.set()
        return 0

    def _getv(self, val, t, name, i, u):
        n = self._names.get(name)
        if n is None:
            n = self._names[name] = name.decode().lower()
        val[0] = self.sources.value(n, t)
        return 0

    def _data(self, p, n, i, u):
        if self.failed or self.pending is None:
            return 0
        v = p.contents
        if self.names is None:
            self.names = [v.vecsa[k].contents.name.decode().lower() for k in range(v.veccount)]
        vals = {self.names[k]: v.vecsa[k].contents.creal for k in range(v.veccount)}
        t = vals["time"]
        if self.prev is not None and t <= self.prev[0]:
            self.prev = (t, vals)          # a repeated point (a breakpoint's): keep the last
            self.points.append((t, [vals[n] for n in self.wave]))
            return 0
        try:
            while self.pending is not None and self.pending <= t:
                tr = self.pending
                got = vals if self.prev is None else interpolate(self.prev[0], self.prev[1], t, vals, tr)
                self.loop.now = tr
                try:
                    self.pending = self.gen.send(got)
                except StopIteration:
                    self.pending = None
                    self.points.append((t, [vals[n] for n in self.wave]))
                    self.finish()           # ends the process: no time simulated past the loop
                    break
                if self.pending is not None and self.pending < tr:
                    raise RuntimeError(f"the loop asked for {self.pending:g} s after {tr:g} s")
        except Exception as e:      # a failing loop stops the run (and is reported)
            self.failed = f"control loop: {type(e).__name__}: {e}"
            self.pending = None
            self.done.set()
        self._flush_breaks()
        self.points.append((t, [vals[n] for n in self.wave]))
        self.prev = (t, vals)
        return 0

    def finish(self):
        """The loop is done: write wave.txt (every accepted point of the saved vectors, as
        wrdata would), the log on stdout (ngspice's lines, the loop's records, END) and
        ngspice's errors on stderr, and end the process at once (os._exit: the transient is
        not halted, it stops with the process)."""
        head = "time " + " ".join(f"v({n})" for n in self.wave)
        rows = "\n".join(" ".join(f"{x:.9e}" for x in (t, *row)) for t, row in self.points)
        (self.run_dir / "wave.txt").write_text(head + "\n" + rows + "\n")
        sys.stdout.write("\n".join(self.out + self.loop.log) + "\nEND\n")
        sys.stderr.write("\n".join(self.err) + "\n")
        sys.stdout.flush()
        sys.stderr.flush()
        os._exit(0)

    def run(self):
        """Source the deck and run its transient in the background; returns when the loop
        failed or the transient ended before it (a loop that ends ends the process: finish)."""
        cmd = self.lib.ngSpice_Command
        for line in init_lines():
            cmd(line.encode())
        cmd(f"source {self.deck}".encode())
        cmd(b"bg_run")
        self.done.wait()
        while self.lib.ngSpice_running():
            cmd(b"bg_halt")
            time.sleep(0.05)


def init_lines():
    """The commands of the .spiceinit that ngspice -b would read (SPICE_USERINIT_DIR's, else the
    working folder's, else HOME's: signoff's OSDI models and settings), which the shared library
    does not read itself; comments and blank lines left out. None found raises (the kit's models
    would be missing)."""
    for d in (os.environ.get("SPICE_USERINIT_DIR"), os.getcwd(), os.environ.get("HOME")):
        if d and (Path(d) / ".spiceinit").is_file():
            text = (Path(d) / ".spiceinit").read_text(errors="replace")
            return [l.strip() for l in text.splitlines() if l.strip() and not l.lstrip().startswith("*")]
    raise RuntimeError("offset_ctl: no .spiceinit (SPICE_USERINIT_DIR, the working folder, HOME)")


def main(argv):
    run_dir = Path(argv[1]).resolve()
    deck = run_dir / "offset.sp"
    initial = {}
    for line in deck.read_text().splitlines():
        tok = line.split()
        if len(tok) >= 5 and tok[0][0] in "vV" and tok[-1].lower() == "external":
            initial[tok[0].lower()] = float(tok[4])
    if not initial:
        sys.exit("offset_ctl: no external sources in the deck")
    r = Run(deck, initial, B.TMAX)
    r.run()
    sys.stdout.write("\n".join(r.out + r.loop.log) + "\n")
    sys.stderr.write("\n".join(r.err) + "\n")
    sys.stdout.write(f"Error: {r.failed or 'the transient ended before the control loop'}\n")
    sys.exit(1)


if __name__ == "__main__":
    main(sys.argv)
