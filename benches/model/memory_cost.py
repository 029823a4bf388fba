#!/usr/bin/env python3
"""What the error slicers' memory costs the training: the logic trained on the model with E_e's
and E_o's memory set case by case.

    python3 benches/model/memory_cost.py [--params tests/cases/model_params_tt.json]
        [--memories=-2.75,-5.5,2.75,0] [--seeds 1] [--out build/runs/memory_cost]

For the parameter set (model/params.py) it runs model.pipeline.run as the model bench does but
without the block benches (measure= returns the set): the PDA's CTLE code and sampling instant,
the logic (crestrx_ctrl in Icarus, rtl/bench/train.py, PRBS7, full mode) trained on
model.plant.Lane, then h_margin_ui and the model's summer eye with the trained taps. The plant's
seed is 1 as in the pipeline; --seeds repeats every case with the plant's noise, jitter and coin
draws seeded otherwise (each seed fixed), which shows the training's own spread. Once as
given, then once per memory m of the list with E_e's and E_o's latch_hyst_mv set to
model.params.hyst_from_memory_mv(m) = -m, D_e, D_o and S as given. A memory is the figure of
benches/blocks/latch_memory.py: (threshold after a 1) - (threshold after a 0) in mV at the latch
input; negative is sticky (the slicer favours its previous decision).

Prints one row per case and seed (memory, the five H, dlev, tap1, tap2, the five trims,
train_time_us, taps_last_us, train_fail, h_margin_ui, model eye) with the command, the date and
the commit, and writes the
rows to OUT/memory_cost.json; each case's training stays in OUT/<case>/. The figures are the
model's: an estimate, with the noise (noise_mv_rms) and jitter (jitter_s_rms) of the set.
"""
import argparse
import datetime
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import params as P  # noqa: E402
from model import pipeline  # noqa: E402

DEFAULT_PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"
DEFAULT_MEMORIES = (-2.75, -5.5, 2.75, 0.0)   # E_e as measured (tt, cml_latch + mon), its
#                                               double, the opposite sign, none
POSITIONS = ("D_e", "D_o", "E_e", "E_o", "S")
ERROR_POSITIONS = (2, 3)
TRIMS = ("trim_de", "trim_do", "trim_ee", "trim_eo", "trim_s")


def five_hyst(params):
    """latch_hyst_mv of a validated set as five numbers by position."""
    h = params["latch_hyst_mv"]
    return [float(x) for x in h] if isinstance(h, (list, tuple)) else [float(h)] * 5


def with_error_memory(params, memory_mv):
    """A copy of the set with E_e's and E_o's latch_hyst_mv set from memory_mv (mV, threshold
    after a 1 minus after a 0); the other positions keep theirs."""
    q = P.validate(params)
    h = five_hyst(q)
    for i in ERROR_POSITIONS:
        h[i] = P.hyst_from_memory_mv(memory_mv)
    q["latch_hyst_mv"] = h
    return P.validate(q)


def parse_memories(text):
    """'-2.75,-5.5,2.75' -> [-2.75, -5.5, 2.75]; ValueError when empty or garbled."""
    if not isinstance(text, str) or not text.strip():
        raise ValueError("no memories given")
    out = []
    for s in text.split(","):
        x = float(s)                       # ValueError on a garbled entry
        P.hyst_from_memory_mv(x)           # ParamsError (a ValueError) when not finite / range
        out.append(x)
    return out


def cases(params, memories):
    """[(name, memory_mv or None, parameter set)]: the set as given, then one per memory."""
    q = P.validate(params)
    out = [("given", None, q)]
    for m in memories:
        out.append((f"mem{m:+g}", float(m), with_error_memory(q, m)))
    return out


def taps_last_us(trace):
    """The last time (us) at which tap 1 or tap 2 stepped in a training's trace [(t_us, tap1,
    tap2, dlev), ...] (the end of their sign-sign LMS: the later phases hold them); 0.0 when
    they never moved. ValueError for a garbled trace."""
    if not isinstance(trace, (list, tuple)):
        raise ValueError("a trace is a list of (t_us, tap1, tap2, dlev)")
    last, prev, t_prev = 0.0, None, None
    for row in trace:
        if not isinstance(row, (list, tuple)) or len(row) != 4:
            raise ValueError(f"a trace row is (t_us, tap1, tap2, dlev), got {row!r}")
        t = float(row[0])
        if t_prev is not None and t < t_prev:
            raise ValueError("a trace's times must not decrease")
        taps = (int(row[1]), int(row[2]))
        if prev is not None and taps != prev:
            last = t
        prev, t_prev = taps, t
    return last


def run_case(q, run_dir, train=None, seed=1):
    """model.pipeline.run on set q without the block benches, the plant seeded with seed;
    returns one row (a dict)."""
    base = train or pipeline.logic_train()
    got = {}

    def train_seeded(params, ctle, rdir, **kw):
        got["r"] = base(params, ctle, rdir, seed=seed, **kw)
        return got["r"]
    r = pipeline.run(run_dir, mode="full", train=train_seeded,
                     measure=lambda d: (q, {"memory_cost": "parameter set given"}))
    c = r["codes"]
    return dict(seed=seed, hyst_mv=five_hyst(r["params"]), ctle=c["ctle"], dlev=c["dlev"], tap1=c["tap1"],
                tap2=c["tap2"], trims=[c[k] for k in TRIMS],
                train_time_us=r["train_time_us"],
                taps_last_us=taps_last_us(got["r"].get("trace", [])), train_fail=r["train_fail"],
                train_done=r["train_done"], h_margin_ui=r["h_margin_ui"],
                model_eye_mv=r["model_eye_mv"], model_eye_ui=r["model_eye_ui"],
                t_sample_ps=r["t_sample_s"] * 1e12)


HEAD = ("case", "E mem mV", "H D_e/D_o/E_e/E_o/S mV", "seed", "ctle", "dlev", "tap1", "tap2",
        "trims de/do/ee/eo/s", "train_us", "taps_last_us", "fail", "h_margin_ui", "eye mV",
        "eye UI")


def format_row(name, memory, row):
    mem = "as given" if memory is None else f"{memory:+.2f}"
    return (name, mem, "/".join(f"{h:+.2f}" for h in row["hyst_mv"]), str(row["seed"]),
            str(row["ctle"]),
            str(row["dlev"]), str(row["tap1"]), str(row["tap2"]),
            "/".join(str(t) for t in row["trims"]), f"{row['train_time_us']:.2f}",
            f"{row['taps_last_us']:.2f}", str(row["train_fail"]), f"{row['h_margin_ui']:.3f}", f"{row['model_eye_mv']:.1f}",
            f"{row['model_eye_ui']:.3f}")


def table(rows):
    """A markdown table of [(name, memory, row)]."""
    lines = ["| " + " | ".join(HEAD) + " |", "|" + "---|" * len(HEAD)]
    lines += ["| " + " | ".join(format_row(*r)) + " |" for r in rows]
    return "\n".join(lines)


def summary(rows):
    """Per case over its seeds: [(name, memory, n, mean tap1, tap1 range, mean tap2, tap2 range,
    mean dlev, dlev range, mean train_time_us, mean taps_last_us, fails)]."""
    out, names = [], []
    for n, _, _ in rows:
        if n not in names:
            names.append(n)
    for n in names:
        rr = [r for nn, _, r in rows if nn == n]
        m = next(mm for nn, mm, _ in rows if nn == n)

        def st(k):
            v = [r[k] for r in rr]
            return sum(v) / len(v), (min(v), max(v))
        t1, t2, lv = st("tap1"), st("tap2"), st("dlev")
        out.append((n, m, len(rr), t1[0], t1[1], t2[0], t2[1], lv[0], lv[1],
                    st("train_time_us")[0], st("taps_last_us")[0],
                    sum(r["train_fail"] for r in rr)))
    return out


def summary_table(rows):
    head = ("case", "E mem mV", "seeds", "tap1 mean (range)", "tap2 mean (range)",
            "dlev mean (range)", "train_us mean", "taps_last_us mean", "fails")
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for n, m, k, t1, r1, t2, r2, lv, rl, tt, tl, nf in summary(rows):
        mem = "as given" if m is None else f"{m:+.2f}"
        lines.append(f"| {n} | {mem} | {k} | {t1:.2f} ({r1[0]}..{r1[1]}) | {t2:.2f} "
                     f"({r2[0]}..{r2[1]}) | {lv:.2f} ({rl[0]}..{rl[1]}) | {tt:.2f} | {tl:.2f} "
                     f"| {nf} |")
    return "\n".join(lines)


def parse_seeds(text):
    """'1,2,3' -> [1, 2, 3]; ValueError when empty, garbled, negative or repeated."""
    if not isinstance(text, str) or not text.strip():
        raise ValueError("no seeds given")
    out = [int(s) for s in text.split(",")]
    if any(s < 0 for s in out) or len(set(out)) != len(out):
        raise ValueError("seeds must be distinct ints >= 0")
    return out


def _commit():
    try:
        h = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                           capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "-uno"],
                               capture_output=True, text=True, check=True).stdout.strip()
        return h + (" (with uncommitted changes)" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main(argv=None, train=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", default=str(DEFAULT_PARAMS), help="parameter set (JSON)")
    ap.add_argument("--memories", default=",".join(f"{m:g}" for m in DEFAULT_MEMORIES),
                    help="E_e's and E_o's memories, mV (threshold after a 1 minus after a 0), "
                         "comma-separated")
    ap.add_argument("--seeds", default="1", help="the plant's seeds, comma-separated (1: the "
                    "pipeline's)")
    ap.add_argument("--out", default=str(ROOT / "build" / "runs" / "memory_cost"))
    a = ap.parse_args(argv)
    try:
        mems = parse_memories(a.memories)
    except ValueError as e:
        ap.error(f"--memories: {e}")
    try:
        seeds = parse_seeds(a.seeds)
    except ValueError as e:
        ap.error(f"--seeds: {e}")
    p = P.load(a.params)                   # ParamsError when missing or garbled
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    cmd = "python3 " + " ".join([str(Path(sys.argv[0]))] + (sys.argv[1:] if argv is None
                                                             else list(argv)))
    print(f"# memory_cost: {cmd}")
    print(f"# {stamp}, commit {_commit()}; parameter set {a.params} (corner {p['corner']}; "
          f"{p['source']})")
    print(f"# the model's figures (an estimate): noise {p['noise_mv_rms']:g} mV rms, jitter "
          f"{p['jitter_s_rms'] * 1e12:g} ps rms, PRBS7, the plant's seeds {seeds}")
    rows = []
    for name, m, q in cases(p, mems):
        for sd in seeds:
            row = run_case(q, out / f"{name}_s{sd}", train=train, seed=sd)
            rows.append((name, m, row))
            print("  ".join(format_row(name, m, row)), flush=True)
    print(table(rows))
    if len(seeds) > 1:
        print(summary_table(rows))
    (out / "memory_cost.json").write_text(json.dumps(
        dict(command=cmd, date=stamp, commit=_commit(), params=str(a.params),
             corner=p["corner"], rows=[dict(case=n, memory_mv=m, **r) for n, m, r in rows]),
        indent=1))
    return rows


if __name__ == "__main__":
    main()
