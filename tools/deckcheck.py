"""Checks that an ngspice deck's subcircuits resolve, without running ngspice.

Every X instance that the deck reaches (its own X lines and, through them, those inside the
subcircuits they name) must name a subcircuit defined in the deck or in a file it includes
(.include, and .lib FILE SECTION for that section only), in its own scope (a subcircuit nested
in another is seen inside that one only) or at the top level, with exactly the number of nodes
that the subcircuit's .subckt line declares. Names are case-insensitive; `+` lines continue the
line before them (comment lines between are skipped); parameters (NAME=VALUE, `params:`) end a
node list; .control blocks and lines after .end are not part of the circuit; both branches of
.if / .else are read. $ROOT in a path is the project's root.

check_deck(text, ...) raises DeckError naming each instance that does not resolve (and each
include that cannot be read); definitions that no instance reaches are not judged, as ngspice
does not expand them.

The benches' files: rundeck_header() writes the header that tools/rundeck.sh puts in a deck
(the kit's corner libraries, every netlist of build/cells, the kit's standard cells);
signoff_files() writes a header and a netlist as signoff supplies them to a bench of a
configuration (the bench's `cell` list, or [library] cells, each from its [[cell]] schematic, a
kit standard cell from the kit's SPICE); signoff_deck() drops a deck's own .lib lines and its
includes of leaf cells (build/cells), as signoff does.
"""
import os
import re
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNER_LIBS = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
               ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"))


class DeckError(Exception):
    """A deck whose subcircuits do not resolve, or that cannot be read."""


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def kit_models():
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def kit_stdcells():
    return pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


# ---------------------------------------------------------------- reading
def _squeeze(line):
    """The line with the blanks inside {...}, '...' and "..." taken out and `a = b` as `a=b`."""
    out, depth, quote = [], 0, None
    for ch in line:
        if quote:
            if ch == quote:
                quote = None
            if not ch.isspace():
                out.append(ch)
            continue
        if ch in "'\"":
            quote = ch
        elif ch == "{":
            depth += 1
        elif ch == "}":
            depth = max(0, depth - 1)
        if depth and ch.isspace():
            continue
        out.append(ch)
    return re.sub(r"\s*=\s*", "=", "".join(out))


def logical_lines(text, root=ROOT):
    """[(line number, tokens)] of a SPICE text: comments and blanks out, `+` lines joined to the
    line before, inline comments (` $`, ` ;`) cut, $ROOT replaced."""
    out = []
    for k, raw in enumerate(text.splitlines(), 1):
        line = raw.replace("$ROOT", str(root))
        line = re.sub(r"(^|\s)[$;].*$", "", line)
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1] = (out[-1][0], out[-1][1] + " " + s[1:])
            continue
        out.append((k, s))
    return [(k, _squeeze(s).split()) for k, s in out]


@lru_cache(maxsize=None)
def _cached_lines(path, root, stamp):
    return logical_lines(Path(path).read_text(encoding="latin-1"), Path(root))


def _file_lines(path, root):
    st = os.stat(path)
    return _cached_lines(path, root, (st.st_mtime_ns, st.st_size))


# ---------------------------------------------------------------- the circuit
@dataclass
class Subckt:
    name: str
    ports: int
    where: str
    parent: "Subckt" = None
    defs: dict = field(default_factory=dict)       # nested: name -> [Subckt]
    models: set = field(default_factory=set)
    insts: list = field(default_factory=list)      # (instance, nodes, subckt name, where)


def _params_start(tok):
    for i, t in enumerate(tok):
        if "=" in t or t.lower() == "params:":
            return i
    return len(tok)


class Deck:
    """The parsed circuit: a top scope (a Subckt without name) and the problems met reading it."""

    def __init__(self, root=ROOT, drop_include=None, drop_lib=None):
        self.root = Path(root)
        self.top = Subckt("", 0, "top")
        self.problems = []
        self._chain = []                          # the files being read, outermost first
        self.drop_include = drop_include
        self.drop_lib = drop_lib
        self._seen = set()

    def read_text(self, text, name, base, drops=False):
        """Reads a text at the top level; drops: its own includes pass drop_include / drop_lib."""
        stack = [self.top]
        self._read(logical_lines(text, self.root), name, Path(base), stack, None, drops)
        if len(stack) > 1:
            self.problems.append(f".subckt {stack[-1].name} ({stack[-1].where}) has no .ends")

    def _include(self, tok, name, k, base, stack, section, drops=False):
        where = f"{name}:{k}"
        if len(tok) < 2:
            self.problems.append(f"{tok[0]} without a file at {where}")
            return
        path = Path(tok[1].strip("'\""))
        path = path if path.is_absolute() else base / path
        if drops and section is None and self.drop_include and self.drop_include(path):
            return
        if drops and section is not None and self.drop_lib and self.drop_lib(path):
            return
        full = str(path.resolve())
        if (full, section) in self._chain:
            self.problems.append(f"{tok[0]} {tok[1]} at {where} includes itself")
            return
        try:
            lines = _file_lines(full, str(self.root))
        except OSError as e:
            self.problems.append(f"{tok[0]} {tok[1]} at {where} cannot be read ({e.strerror or e})")
            return
        self._chain.append((full, section))
        self._read(lines, str(path), path.parent, stack, section)
        self._chain.pop()

    def _read(self, lines, name, base, stack, section, drops=False):
        """Lines of one file; section: only those of `.lib section` ... `.endl` (a .lib FILE SECTION
        include), None: the whole file but its library sections."""
        in_section = section is None
        skip_lib = 0            # depth inside a library section not asked for
        control = False
        for k, tok in lines:
            head = tok[0].lower()
            if control:
                control = head != ".endc"
                continue
            if head == ".control":
                control = True
                continue
            if head == ".lib" and len(tok) == 2:          # a section starts
                if section is not None and tok[1].lower() == section.lower() and not in_section:
                    in_section = True
                else:
                    skip_lib += 1
                continue
            if head == ".endl":
                if skip_lib:
                    skip_lib -= 1
                elif section is not None and in_section:
                    return
                continue
            if skip_lib or not in_section:
                continue
            if head == ".end":
                return
            if head in (".include", ".inc"):
                self._include(tok, name, k, base, stack, None, drops)
            elif head == ".lib":
                if len(tok) < 3:
                    self.problems.append(f".lib without a section at {name}:{k}")
                    continue
                self._include(tok[:2], name, k, base, stack, tok[2], drops)
            elif head == ".subckt":
                if len(tok) < 2:
                    self.problems.append(f".subckt without a name at {name}:{k}")
                    continue
                nports = _params_start(tok[2:])
                sub = Subckt(tok[1].lower(), nports, f"{name}:{k}", parent=stack[-1])
                if (name, k) not in self._seen:    # a file read twice: one definition
                    self._seen.add((name, k))
                    stack[-1].defs.setdefault(sub.name, []).append(sub)
                stack.append(sub)
            elif head.startswith(".ends"):
                if len(stack) == 1:
                    self.problems.append(f".ends without .subckt at {name}:{k}")
                else:
                    stack.pop()
            elif head == ".model":
                if len(tok) >= 2:
                    stack[-1].models.add(tok[1].lower())
            elif head[0] == "x":
                body = tok[1:_params_start(tok)]
                if not body:
                    self.problems.append(f"instance {tok[0]} at {name}:{k} names no subcircuit")
                    continue
                stack[-1].insts.append((tok[0].lower(), len(body) - 1, body[-1].lower(), f"{name}:{k}"))

    # ------------------------------------------------------------ resolving
    def lookup(self, scope, name):
        while scope is not None:
            if name in scope.defs:
                return scope.defs[name]
            scope = scope.parent
        return None

    def is_model(self, scope, name):
        while scope is not None:
            if name in scope.models:
                return True
            scope = scope.parent
        return False

    def resolve(self):
        """Walks every X instance the top level reaches; returns the number checked."""
        done, count = set(), 0
        todo = [("", self.top)]
        while todo:
            path, scope = todo.pop()
            for inst, nodes, sub, where in scope.insts:
                count += 1
                full = f"{path}{inst}"
                inside = f" in subckt {scope.name}" if scope.name else ""
                found = self.lookup(scope, sub)
                if not found:
                    what = "a model, not a subcircuit" if self.is_model(scope, sub) else "not defined"
                    self.problems.append(f"instance {full} ({where}{inside}): subcircuit {sub} is {what}")
                    continue
                counts = sorted(set(d.ports for d in found))
                if len(counts) > 1:
                    self.problems.append(
                        f"instance {full} ({where}{inside}): subcircuit {sub} is defined with "
                        + " and ".join(f"{d.ports} nodes ({d.where})" for d in found))
                    continue
                d = found[-1]
                if nodes != d.ports:
                    self.problems.append(
                        f"instance {full} ({where}{inside}): {nodes} nodes, subcircuit {sub} "
                        f"({d.where}) declares {d.ports}")
                    continue
                if id(d) not in done:
                    done.add(id(d))
                    todo.append((f"{full}.", d))
        return count


def check_deck(text, base=None, root=ROOT, prelude=(), drop_include=None, drop_lib=None, name="deck"):
    """Checks a deck's text (its first line the title). prelude: lines read right after the title
    (a header's .include / .lib lines); drop_include(path), drop_lib(path): includes and .lib
    files left out (as signoff leaves out a deck's own models and cells). Returns the number of
    X instances checked; raises DeckError listing every problem."""
    if not isinstance(text, str) or not text.strip():
        raise DeckError(f"{name}: empty deck")
    deck = Deck(root, drop_include, drop_lib)
    base = Path(base) if base else Path.cwd()
    _, _, rest = text.partition("\n")          # the first line is the title
    deck.read_text("\n".join(list(prelude)), f"{name} (header)", base)
    deck.read_text("\n" + rest, name, base, drops=True)   # line numbers as in the deck
    if len(deck.top.insts) == 0:
        deck.problems.append("no X instance at the deck's top level")
    n = deck.resolve()
    if deck.problems:
        raise DeckError(f"{name}: " + "; ".join(deck.problems))
    return n


def check_file(path, **kw):
    path = Path(path)
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as e:
        raise DeckError(f"{path}: cannot be read ({e.strerror or e})") from None
    kw.setdefault("base", path.parent)
    kw.setdefault("name", str(path))
    return check_deck(text, **kw)


# ---------------------------------------------------------------- the benches' headers
def kit_lib_lines():
    return [f".lib {kit_models() / f} {s}" for f, s in CORNER_LIBS]


def leaf_netlists(root=ROOT):
    found = sorted((Path(root) / "build" / "cells").glob("*.spice"))
    if not found:
        raise DeckError("no netlists in build/cells: run `make cells` first")
    return found


def rundeck_header(out, root=ROOT):
    """out/header.spice as tools/rundeck.sh writes it (typical corner)."""
    lines = ["* header as tools/rundeck.sh writes it, corner tt", *kit_lib_lines(), ".temp 27",
             ".param vdd=1.2", ".param vcc=2.5", f".include {kit_stdcells()}"]
    lines += [f".include {f}" for f in leaf_netlists(root)]
    p = Path(out) / "header.spice"
    p.write_text("\n".join(lines) + "\n")
    return p


def stdcell_text(names):
    """The kit's standard-cell subcircuits of these names, copied from its SPICE."""
    lib = kit_stdcells().read_text(encoding="latin-1")
    out = []
    for name in names:
        m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", lib, re.S | re.M | re.I)
        if not m:
            raise DeckError(f"no {name} in the kit's standard cells ({kit_stdcells()})")
        out.append(m.group(0))
    return "\n".join(out) + "\n"


def signoff_cells(config, bench=None, root=ROOT):
    """[(cell, schematic path or None for a kit standard cell)] that signoff supplies to a bench
    of a configuration (signoff/NAME.toml): the bench's `cell` list, else [library] cells."""
    conf = tomllib.loads((Path(root) / config).read_text())
    schem = {c["name"]: c.get("schematic") for c in conf.get("cell", [])}
    names = conf.get("library", {}).get("cells", [])
    if bench is not None:
        b = [x for x in conf.get("bench", []) if x.get("name") == bench]
        if len(b) != 1:
            raise DeckError(f"{config}: no bench {bench!r}")
        names = b[0].get("cell", names)
        names = [names] if isinstance(names, str) else names
    out = []
    for n in names:
        s = schem.get(n)
        if s is None and not n.startswith("sg13g2_"):
            raise DeckError(f"{config}: cell {n} has no schematic and is no kit standard cell")
        out.append((n, Path(root) / s if s else None))
    return out


def signoff_files(out, config, bench=None, root=ROOT):
    """(header, netlist) paths in out as signoff supplies them to a bench (typical corner)."""
    out = Path(out)
    hdr = out / "signoff_header.spice"
    hdr.write_text("\n".join(["* header as signoff supplies it, corner tt", *kit_lib_lines(),
                              ".temp 27", ".param vdd=1.2", ".param vcc=2.5"]) + "\n")
    cells = signoff_cells(config, bench, root)
    kit = [n for n, s in cells if s is None]
    lines = [f"* the cells of {config}" + (f" bench {bench}" if bench else "")]
    lines += [f".include {s}" for _, s in cells if s is not None]
    if kit:
        (out / "signoff_stdcells.spice").write_text(stdcell_text(kit))
        lines.append(f".include {out / 'signoff_stdcells.spice'}")
    net = out / "signoff_netlist.spice"
    net.write_text("\n".join(lines) + "\n")
    return hdr, net


def is_leaf_cell(path, root=ROOT):
    return Path(path).resolve().parent == (Path(root) / "build" / "cells").resolve()


def is_kit_file(path):
    return str(Path(path).resolve()).startswith(str(pdk_root().resolve()))


def signoff_deck(text, out, config, bench=None, root=ROOT):
    """Checks a deck bench the way signoff runs it: its own .lib lines and leaf-cell includes
    dropped, the configuration's header and cells put after its title."""
    hdr, net = signoff_files(out, config, bench, root)
    return dict(prelude=[f".include {hdr}", f".include {net}"],
                drop_include=lambda p: is_leaf_cell(p, root), drop_lib=is_kit_file)
