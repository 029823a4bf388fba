#!/usr/bin/env python3
"""The trim range against the chip's offsets, per position, from the offset bench's runs.

Reads every run folder that a signoff run or sim of the offset bench left
(OUT/spec/offset/NAME/command.log, NAME = CORNER[_temp_T]_sample_K), takes each simulated position's
clocked untrimmed offset (untrimmed_P_mv) and clocked trim step (trim_step_P_mv), P = de, ee, s,
and prints, for each corner and temperature, a Markdown table: per position the samples' count,
mean, standard deviation sigma (n - 1) and worst |untrimmed|, the smallest and largest clocked step,
and the range that the smallest step gives (TRIM_HI codes up, TRIM_LO codes down) in mV and in
sigma; then the same with sigma over every position's samples together (the chip's spread) and the
smallest step of any position. The trim reaches +-k sigma when the smallest step x min(TRIM_HI,
|TRIM_LO|) is at least k sigma.

    python3 tools/trim_range.py build/signoff/crestrx [more folders]

A folder without runs, a run without a position's figure, or a figure that does not parse raises:
the table is never made from part of the runs silently.
"""
import re
import sys
from pathlib import Path

import numpy as np

POSITIONS = ("de", "ee", "s")
NAMES = {"de": "D_e", "ee": "E_e", "s": "S"}
TRIM_HI, TRIM_LO = 63, -64          # the signed 7-bit trim code (cells/trim_dac.sch)
FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
RUN = re.compile(r"^(?P<group>.+)_sample_(?P<k>\d+)$")


class RangeError(Exception):
    """Runs that can't give the table: none found, a figure missing or garbled."""


def read_figures(text):
    """The `name = number` lines of a bench's output; a line of that form whose value is not a
    finite number raises."""
    out = {}
    for line in text.splitlines():
        m = FIG.match(line)
        if not m:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise RangeError(f"figure {m.group(1)}: '{m.group(2)}' is not a number") from None
        if not np.isfinite(v):
            raise RangeError(f"figure {m.group(1)} is not finite")
        out[m.group(1)] = v
    return out


def collect(folders):
    """{group: [(sample, {position: (untrimmed_mv, step_mv)})]} from the run folders."""
    groups = {}
    for folder in folders:
        runs = sorted(Path(folder).glob("spec/offset/*/command.log"))
        if not runs:
            raise RangeError(f"{folder}: no offset run (spec/offset/*/command.log)")
        for log in runs:
            m = RUN.match(log.parent.name)
            if not m:
                raise RangeError(f"{log.parent}: not a run folder NAME_sample_K")
            fig = read_figures(log.read_text())
            per = {}
            for p in POSITIONS:
                keys = (f"untrimmed_{p}_mv", f"trim_step_{p}_mv")
                missing = [k for k in keys if k not in fig]
                if missing:
                    raise RangeError(f"{log}: no {', '.join(missing)}")
                if fig[keys[1]] <= 0:
                    raise RangeError(f"{log}: {keys[1]} = {fig[keys[1]]} is not a positive step")
                per[p] = (fig[keys[0]], fig[keys[1]])
            groups.setdefault(m.group("group"), []).append((int(m.group("k")), per))
    return groups


def stats(untrimmed, steps):
    """Figures of one set of samples: n, mean, sigma (n - 1), worst |untrimmed|, smallest and
    largest step, the range up and down at the smallest step, and that range in sigma."""
    u = np.asarray(untrimmed, dtype=float)
    s = np.asarray(steps, dtype=float)
    if u.size < 2 or u.size != s.size:
        raise RangeError("sigma needs at least two samples, each with its step")
    sigma = float(np.std(u, ddof=1))
    lo = float(np.min(s))
    up, down = lo * TRIM_HI, lo * abs(TRIM_LO)
    return dict(n=int(u.size), mean=float(np.mean(u)), sigma=sigma,
                worst=float(np.max(np.abs(u))), step_min=lo, step_max=float(np.max(s)),
                range_up=up, range_down=down,
                range_sigma=(min(up, down) / sigma) if sigma > 0 else float("inf"))


def table(groups):
    """The Markdown table, one block of rows a corner and temperature."""
    head = ("| corner, temp | position | samples | mean mV | sigma mV | worst mV | step min / max mV "
            "| range at the smallest step mV | range / sigma |\n|---|---|---|---|---|---|---|---|---|")
    rows = [head]
    for g in sorted(groups):
        runs = groups[g]
        for p in POSITIONS:
            st = stats([r[p][0] for _, r in runs], [r[p][1] for _, r in runs])
            rows.append(f"| {g} | {NAMES[p]} | {st['n']} | {st['mean']:+.2f} | {st['sigma']:.2f} | "
                        f"{st['worst']:.2f} | {st['step_min']:.3f} / {st['step_max']:.3f} | "
                        f"+{st['range_up']:.1f} / -{st['range_down']:.1f} | {st['range_sigma']:.1f} |")
        st = stats([r[p][0] for _, r in runs for p in POSITIONS],
                   [r[p][1] for _, r in runs for p in POSITIONS])
        rows.append(f"| {g} | all three | {st['n']} | {st['mean']:+.2f} | {st['sigma']:.2f} | "
                    f"{st['worst']:.2f} | {st['step_min']:.3f} / {st['step_max']:.3f} | "
                    f"+{st['range_up']:.1f} / -{st['range_down']:.1f} | {st['range_sigma']:.1f} |")
    return "\n".join(rows)


def main(argv):
    if not argv:
        sys.exit(__doc__)
    try:
        print(table(collect(argv)))
    except RangeError as e:
        sys.exit(f"trim_range: {e}")


if __name__ == "__main__":
    main(sys.argv[1:])
