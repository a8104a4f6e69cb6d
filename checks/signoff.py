"""ARDEF sign-off helpers shared by the checkers: kit paths, layer tables, GDS reading, LEF reading."""
import os
import re
import sys
import tempfile
from decimal import Decimal, InvalidOperation

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
from ardef_common import ArdefError, ROOT, atomic_write, cell, cells, check_kit, main_guard  # noqa: E402,F401

import klayout.db as kdb  # noqa: E402

KIT_LIB = "sky130_fd_sc_hd"
TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"
POWER_LABELS = ("VGND", "VPWR")


def kit_path(kind):
    """Path of the kit library view: kind is 'gds', 'lef' or 'mag' (a folder)."""
    pdk_root, pdk = check_kit()
    base = os.path.join(pdk_root, pdk, "libs.ref", KIT_LIB)
    if kind == "mag":
        return os.path.join(base, "mag")
    return os.path.join(base, kind, f"{KIT_LIB}.{kind}")


PLATFORM = "sky130hd"  # the ORFS platform our cells are placed on (block/config.mk)


def tech_rules():
    """The rules dict tech/<PDK>/rules.tcl as {key: (value in um, rule id or meaning)}."""
    _, pdk = check_kit()
    path = os.path.join(ROOT, "tech", pdk, "rules.tcl")
    with open(path) as f:
        text = f.read()
    found = re.findall(r'^\s+(\w+)\s+\{([-\d.]+)\s+(?:"([^"]*)"|([^\s}]+))\}', text, re.M)
    if not found:
        raise ArdefError(f"rules dict {path} has no entries")
    return {k: (float(v), q or w) for k, v, q, w in found}


def tech_rule_nm(key):
    """One rule of tech_rules() in nm (an integer), with its rule id: (nm, id); ArdefError naming a missing key."""
    rules = tech_rules()
    if key not in rules:
        raise ArdefError(f"rules dict tech/<PDK>/rules.tcl has no entry '{key}'")
    v, rid = rules[key]
    return int(round(v * 1000)), rid


def platform_dir(platform):
    """Folder of an ORFS platform under $FLOW_HOME (ArdefError when FLOW_HOME is not set)."""
    if not os.environ.get("FLOW_HOME"):
        raise ArdefError("FLOW_HOME is not set (the OpenROAD-flow-scripts flow folder)")
    return os.path.join(os.environ["FLOW_HOME"], "platforms", platform)


def platform_file(key, platform=None):
    """Path a variable of the ORFS platform's config.mk names (export KEY = $(PLATFORM_DIR)/...)."""
    platform = platform or PLATFORM
    pdir = platform_dir(platform)
    cfg = os.path.join(pdir, "config.mk")
    if not os.path.isfile(cfg):
        raise ArdefError(f"unknown platform '{platform}': no {cfg}")
    with open(cfg) as f:
        m = re.search(rf"^export\s+{key}\s*\??=\s*\$\(PLATFORM_DIR\)/(\S+)\s*$", f.read(), re.M)
    if not m or not os.path.isfile(os.path.join(pdir, m.group(1))):
        raise ArdefError(f"platform '{platform}': {cfg} names no existing file for {key}")
    return os.path.join(pdir, m.group(1))


def platform_value(key, platform=None):
    """A plain word a variable of the ORFS platform's config.mk is set to (export KEY = word)."""
    platform = platform or PLATFORM
    cfg = os.path.join(platform_dir(platform), "config.mk")
    if not os.path.isfile(cfg):
        raise ArdefError(f"unknown platform '{platform}': no {cfg}")
    with open(cfg) as f:
        m = re.search(rf"^export\s+{key}\s*\??=\s*(\w+)\s*$", f.read(), re.M)
    if not m:
        raise ArdefError(f"platform '{platform}': {cfg} sets no {key}")
    return m.group(1)


def read_tsv(name):
    """Rows (lists of fields) of a tab-separated table in checks/, comments skipped."""
    rows = []
    with open(os.path.join(HERE, name)) as f:
        for line in f:
            if line.strip() and not line.startswith("#"):
                rows.append(line.rstrip("\n").split("\t"))
    return rows


def _pairs(field):
    """'67/5,67/16' -> [(67, 5), (67, 16)]; '-' -> []."""
    if field == "-":
        return []
    return [tuple(int(v) for v in p.split("/")) for p in field.split(",")]


def layers():
    """The layer table checks/layers.tsv: {name: dict(shapes, labels, xor)}."""
    return {r[0]: dict(name=r[0], shapes=_pairs(r[1]), labels=_pairs(r[2]), xor=r[3] == "1")
            for r in read_tsv("layers.tsv")}


def spacing_rules():
    """The damage rule table checks/spacing_rules.tsv: {layer: dict(space, width, magic, klayout, avoid)}."""
    return {r[0]: dict(layer=r[0], space=float(r[1]), width=float(r[2]), magic=r[3], klayout=r[4],
                       avoid=[] if r[5] == "-" else r[5].split(","))
            for r in read_tsv("spacing_rules.tsv")}


def load_layout(path):
    """Read a GDS into a klayout Layout, or ArdefError naming the file."""
    if not os.path.isfile(path):
        raise ArdefError(f"missing GDS {path}")
    ly = kdb.Layout()
    try:
        ly.read(path)
    except Exception as e:  # klayout raises RuntimeError with the reader's message
        raise ArdefError(f"broken GDS {path}: {str(e).splitlines()[0]}")
    if ly.cells() == 0:
        raise ArdefError(f"broken GDS {path}: no cells")
    return ly


def get_cell(ly, name, path):
    """The cell `name` of a layout read from `path`, or ArdefError naming both."""
    c = ly.cell(name)
    if c is None:
        raise ArdefError(f"unknown cell '{name}' in {path}")
    return c


def region(ly, cell, pairs):
    """Merged region (all hierarchy levels) of `cell` on the given (layer, datatype) pairs."""
    r = kdb.Region()
    for ld in pairs:
        li = ly.find_layer(*ld)
        if li is not None:
            r.insert(kdb.Region(cell.begin_shapes_rec(li)))
    return r.merged()


def texts(ly, cell, pairs):
    """Texts (string, x, y) in dbu of `cell` and its children on the given pairs."""
    out = []
    for ld in pairs:
        li = ly.find_layer(*ld)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                p = it.trans() * kdb.Point(s.text.x, s.text.y)
                out.append((s.text.string, p.x, p.y))
            it.next()
    return out


def boundary(ly, cell, path):
    """Cell outline (dbu Box) from the boundary layers (areaid.sc 81/4, prBoundary 235/4)."""
    for ld in layers()["boundary"]["shapes"]:
        r = region(ly, cell, [ld])
        if not r.is_empty():
            return r.bbox()
    raise ArdefError(f"cell '{cell.name}' in {path} has no boundary shape "
                     f"(81/4 or 235/4): give its LEF for the size")


def write_layout(ly, path, tops=None):
    """Write a layout (or only the trees of the cells `tops`) to a GDS atomically (temp + rename)."""
    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=d, prefix=".tmp_", suffix=".gds")
    os.close(fd)
    opt = kdb.SaveLayoutOptions()
    if tops is not None:
        opt.select_all_layers()
        opt.clear_cells()
        for c in tops:
            opt.add_cell(c.cell_index())
    try:
        ly.write(tmp, opt)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.remove(tmp)


def um2dbu(text, where):
    """A LEF number in um as an integer nm, or ArdefError if it is not a number on the 1 nm grid."""
    try:
        v = Decimal(text) * 1000
    except InvalidOperation:
        raise ArdefError(f"{where}: '{text}' is not a number")
    if v != v.to_integral_value():
        raise ArdefError(f"{where}: {text} is off the 1 nm grid")
    return int(v)


# ---------------------------------------------------------------- LEF reading
class Lef:
    """Macros of one LEF file: {name: dict(name, cls, foreign, origin, size, site, symmetry, pins, obs)}."""

    def __init__(self, path):
        """An empty LEF record for `path`."""
        self.path = path
        self.macros = {}
        self.sites = {}


def _tokens(path):
    """LEF tokens as (text, line): comments dropped, quoted strings kept whole, ';' split off."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise ArdefError(f"broken LEF {path}: {e}")
    toks = []
    for n, line in enumerate(lines, 1):
        for m in re.finditer(r'"[^"]*"|#.*|;|[^\s;"#]+|"', line):
            t = m.group(0)
            if t.startswith("#"):
                break
            if t == '"':
                raise ArdefError(f"broken LEF {path}: line {n}: unterminated string")
            toks.append((t, n))
    return toks


class _Reader:
    """A cursor over LEF tokens with errors that name the file and line."""

    def __init__(self, path):
        """Tokenise `path` and start at its first token."""
        self.path, self.toks, self.i = path, _tokens(path), 0

    def fail(self, msg):
        """Raise ArdefError naming the file and the current line."""
        line = self.toks[min(self.i, len(self.toks) - 1)][1] if self.toks else 0
        raise ArdefError(f"broken LEF {self.path}: line {line}: {msg}")

    def next(self, what):
        """Next token; end of file while reading `what` is an error."""
        if self.i >= len(self.toks):
            self.fail(f"file ends inside {what} (truncated?)")
        t = self.toks[self.i][0]
        self.i += 1
        return t

    def statement(self, what):
        """Tokens up to (not including) the next ';'."""
        out = []
        while True:
            t = self.next(what)
            if t == ";":
                return out
            out.append(t)

    def skip_block(self, end_name, what):
        """Skip tokens up to 'END end_name'."""
        while True:
            if self.next(what) == "END" and self.next(what) == end_name:
                return


# top-level blocks skipped: closed by 'END <name>' / by 'END <keyword>'
_NAMED_BLOCKS = ("LAYER", "VIA", "VIARULE", "NONDEFAULTRULE", "SITE", "ARRAY")
_KEYWORD_BLOCKS = ("UNITS", "PROPERTYDEFINITIONS", "SPACING")


def read_lef(path):
    """Parse a LEF file into a Lef; a truncated or malformed file gives ArdefError naming it."""
    if not os.path.isfile(path):
        raise ArdefError(f"missing LEF {path}")
    r, lef = _Reader(path), Lef(path)
    while True:
        if r.i >= len(r.toks):
            r.fail("no 'END LIBRARY' (truncated?)")
        t = r.next("library")
        if t == "END":
            if r.next("END LIBRARY") != "LIBRARY":
                r.fail("unexpected END")
            return lef
        if t == "MACRO":
            m = _macro(r, r.next("MACRO"))
            lef.macros[m["name"]] = m
        elif t == "SITE" and r.i + 1 < len(r.toks) and r.toks[r.i + 1][0] != ";":
            s = _site(r, r.next("SITE"))
            lef.sites[s["name"]] = s
        elif t in _NAMED_BLOCKS and r.i + 1 < len(r.toks) and r.toks[r.i + 1][0] != ";":
            r.skip_block(r.next(t), f"{t} block")
        elif t in _KEYWORD_BLOCKS:
            r.skip_block(t, f"{t} block")
        elif t == "BEGINEXT":
            while r.next("BEGINEXT") != "ENDEXT":
                pass
        else:
            r.statement(t)


def _macro(r, name):
    """Read one MACRO body up to 'END name'."""
    m = dict(name=name, cls=None, foreign=None, foreign_pt=(0, 0), origin=(0, 0), size=None,
             site=None, symmetry=[], pins={}, obs=[])
    where = f"MACRO {name}"
    while True:
        t = r.next(where)
        if t == "END":
            if r.next(where) != name:
                r.fail(f"{where} closed by another name")
            return m
        if t == "PIN":
            p = _pin(r, r.next(where), where)
            m["pins"][p["name"]] = p
        elif t == "OBS":
            m["obs"] = _geometry(r, f"{where} OBS")
        else:
            _macro_statement(r, m, t, r.statement(where), where)


def _macro_statement(r, m, key, args, where):
    """Store the macro header statements the checks use."""
    w = f"{r.path}: {where} {key}"
    if key == "CLASS":
        m["cls"] = " ".join(args)
    elif key == "FOREIGN":
        m["foreign"] = args[0] if args else r.fail("FOREIGN without a name")
        if len(args) >= 3:
            m["foreign_pt"] = (um2dbu(args[1], w), um2dbu(args[2], w))
    elif key == "ORIGIN":
        m["origin"] = (um2dbu(args[0], w), um2dbu(args[1], w)) if len(args) == 2 else r.fail("bad ORIGIN")
    elif key == "SIZE":
        if len(args) != 3 or args[1] != "BY":
            r.fail("bad SIZE")
        m["size"] = (um2dbu(args[0], w), um2dbu(args[2], w))
    elif key == "SITE":
        m["site"] = args[0] if args else r.fail("SITE without a name")
    elif key == "SYMMETRY":
        m["symmetry"] = args


def _site(r, name):
    """Read one SITE body up to 'END name': class, symmetry, size in nm."""
    s, where = dict(name=name, cls=None, symmetry=[], size=None), f"SITE {name}"
    while True:
        t = r.next(where)
        if t == "END":
            if r.next(where) != name:
                r.fail(f"{where} closed by another name")
            return s
        args = r.statement(where)
        if t == "SIZE":
            if len(args) != 3 or args[1] != "BY":
                r.fail("bad SIZE")
            w = f"{r.path}: {where} SIZE"
            s["size"] = (um2dbu(args[0], w), um2dbu(args[2], w))
        elif t == "CLASS":
            s["cls"] = " ".join(args)
        elif t == "SYMMETRY":
            s["symmetry"] = args


def _pin(r, name, where):
    """Read one PIN body up to 'END name': direction, use, port shapes."""
    p = dict(name=name, direction=None, use=None, shape=None, ports=[])
    where = f"{where} PIN {name}"
    while True:
        t = r.next(where)
        if t == "END":
            if r.next(where) != name:
                r.fail(f"{where} closed by another name")
            return p
        if t == "PORT":
            p["ports"].append(_geometry(r, f"{where} PORT"))
            continue
        args = r.statement(where)
        if t in ("DIRECTION", "USE", "SHAPE") and args:
            p[t.lower()] = args[0]


def _geometry(r, where):
    """Read a PORT or OBS body up to 'END': list of (layer, Polygon in nm)."""
    out, layer = [], None
    while True:
        t = r.next(where)
        if t == "END":
            return out
        args = r.statement(where)
        if t == "LAYER":
            layer = args[0] if args else r.fail("LAYER without a name")
        elif t in ("VIA", "ITERATE") or "ITERATE" in args:
            r.fail(f"{where}: {t} {' '.join(args[:1])} is not supported (RECT and POLYGON only)")
        elif t in ("RECT", "POLYGON"):
            if layer is None:
                r.fail(f"{t} before any LAYER")
            out.append((layer, _shape(r, t, args, where)))


def _shape(r, kind, args, where):
    """RECT / POLYGON numbers (an optional MASK n first) as a klayout Polygon in nm."""
    if args[:1] == ["MASK"]:
        args = args[2:]
    w = f"{r.path}: {where} {kind}"
    v = [um2dbu(a, w) for a in args]
    if kind == "RECT":
        if len(v) != 4:
            r.fail("RECT needs 4 numbers")
        return kdb.Polygon(kdb.Box(min(v[0], v[2]), min(v[1], v[3]), max(v[0], v[2]), max(v[1], v[3])))
    if len(v) < 6 or len(v) % 2:
        r.fail("POLYGON needs at least 3 points")
    return kdb.Polygon([kdb.Point(v[k], v[k + 1]) for k in range(0, len(v), 2)])


def lef_macro(lef, name):
    """The MACRO `name` of a read LEF, or ArdefError naming the file."""
    if name not in lef.macros:
        raise ArdefError(f"LEF {lef.path} has no MACRO '{name}' (has: {', '.join(sorted(lef.macros)[:8])})")
    return lef.macros[name]


# ---------------------------------------------------------------- runners shared by make and tests
def build_dir(*parts):
    """A path under the build folder (make's BUILD, default build/ of the repository)."""
    return os.path.join(os.environ.get("BUILD", os.path.join(ROOT, "build")), *parts)


def make(*targets, timeout=3600):
    """Run `make -s` on targets in the repository (tests reach the gates through make, which records
    them and reuses what is up to date); returns (exit code, stdout + stderr)."""
    import subprocess
    p = subprocess.run(["make", "-s", "--no-print-directory", *targets], cwd=ROOT, capture_output=True,
                       text=True, timeout=timeout)
    return p.returncode, p.stdout + p.stderr


def run_folder(*parts, clean=True):
    """A run folder build/checks/<parts...> (emptied first unless clean=False)."""
    import shutil
    d = build_dir("checks", *parts)
    if clean and os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d, exist_ok=True)
    return d


def magic_command():
    """Magic batch command line with the kit's rc file, running checks/drc_magic.tcl."""
    pdk_root, pdk = check_kit()
    rc = os.path.join(pdk_root, pdk, "libs.tech", "magic", f"{pdk}.magicrc")
    return ["magic", "-dnull", "-noconsole", "-rcfile", rc, os.path.join(HERE, "drc_magic.tcl")]


def magic_drc(src, cell, report):
    """Run checks/drc_magic.tcl on `cell` of `src`: (exit code, count or None, {rule: fragments}, output)."""
    import subprocess
    env = dict(os.environ, ARDEF_IN=os.path.abspath(src), ARDEF_CELL=cell, ARDEF_REPORT=os.path.abspath(report))
    p = subprocess.run(magic_command(), env=env, cwd=os.path.dirname(os.path.abspath(report)),
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    count, rules = None, {}
    for line in p.stdout.splitlines():
        w = line.split(" ", 2)
        if w[0] == "magic_drc" and len(w) == 3 and w[1] == cell:
            count = int(w[2])
        elif w[0] == "rule" and len(w) == 3:
            rules[w[2]] = int(w[1])
    return p.returncode, count, rules, p.stdout + p.stderr


def cell_views(cell):
    """Paths of one of our cells' views: build GDS and LEF, committed LEF (not checked here)."""
    build = os.environ.get("BUILD", os.path.join(ROOT, "build"))
    committed = os.environ.get("CHK_LEF_DIR", os.path.join(ROOT, "cells"))
    return dict(gds=os.path.join(build, "cells", cell, f"{cell}.gds"),
                lef=os.path.join(build, "cells", cell, f"{cell}.lef"),
                committed=os.path.join(committed, cell, f"{cell}.lef"))


def missing_views(cell, keys=("gds", "lef")):
    """Message naming the missing views of `cell` (empty when all are there)."""
    v = cell_views(cell)
    gone = [v[k] for k in keys if not os.path.isfile(v[k])]
    return f"cell {cell}: missing {', '.join(gone)} (run make build / commit the LEF)" if gone else ""
