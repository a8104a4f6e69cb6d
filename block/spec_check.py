"""ARDEF spec check (gate 15): the block's SDC, ORFS config and STA script against block/spec.tsv.

Each file is read as text; every value the spec names must be stated once, literally, and equal.
Usage: spec_check.py [--spec S] [--sdc F] [--config F] [--sta F] [--corners F] [--platform-config F]
Exit 0 when everything matches, 1 on any mismatch (each printed), 2 on bad input.
"""
import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import ardef_common as ac  # noqa: E402

TOP = os.path.abspath(os.path.join(HERE, ".."))


def read_spec(path):
    """Spec rows {key: value}; a repeated or malformed row is an error naming the file."""
    if not os.path.isfile(path):
        raise ac.ArdefError(f"spec not found: {path}")
    spec = {}
    for n, line in enumerate(open(path), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.rstrip("\n").split("\t")
        if len(parts) < 2 or not parts[0] or not parts[1]:
            raise ac.ArdefError(f"{path}:{n}: malformed spec row")
        if parts[0] in spec:
            raise ac.ArdefError(f"{path}:{n}: key '{parts[0]}' repeated")
        spec[parts[0]] = parts[1]
    return spec


def tcl_words(line):
    """Split one Tcl command line into words, keeping [...] and {...} groups whole."""
    words, cur, depth = [], "", 0
    for ch in line:
        if ch in "[{":
            depth += 1
        elif ch in "]}":
            depth -= 1
        if ch.isspace() and depth == 0:
            if cur:
                words.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        words.append(cur)
    return words


def tcl_commands(path):
    """Commands of a Tcl/SDC file as word lists (comments, blank lines dropped; no continuations)."""
    if not os.path.isfile(path):
        raise ac.ArdefError(f"file not found: {path}")
    out = []
    text = open(path).read().replace("\\\n", " ")
    for line in text.splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            out.append(tcl_words(line))
    return out


def num(word, what, errs):
    """A literal number, or None with an error line (variables and expressions are refused)."""
    try:
        return float(word)
    except ValueError:
        errs.append(f"{what}: '{word}' is not a literal number")
        return None


def same(a, b):
    """Two numbers equal to 1e-9."""
    return a is not None and abs(a - b) < 1e-9


def only(cmds, name, errs, pred=lambda w: True):
    """The single command called name (and matching pred); an error line if none or several."""
    hits = [w for w in cmds if w[0] == name and pred(w)]
    if len(hits) != 1:
        errs.append(f"{name}: found {len(hits)} times, want exactly 1")
        return None
    return hits[0]


def opt(words, flag):
    """The word after a flag, or None."""
    return words[words.index(flag) + 1] if flag in words and words.index(flag) + 1 < len(words) else None


def check_sdc(path, spec):
    """Mismatches between an SDC and the spec."""
    errs, cmds = [], tcl_commands(path)
    w = only(cmds, "current_design", errs)
    if w and (len(w) < 2 or w[1] != spec["design"]):
        errs.append(f"current_design: {w[1:]} != {spec['design']}")
    w = only(cmds, "create_clock", errs)
    if w:
        if opt(w, "-name") != spec["clock_name"]:
            errs.append(f"create_clock -name {opt(w, '-name')} != {spec['clock_name']}")
        p = num(opt(w, "-period") or "", "clock period", errs)
        if p is not None and not same(p, float(spec["clock_period_ns"])):
            errs.append(f"clock period {p} != {spec['clock_period_ns']}")
        if w[-1] != f"[get_ports {spec['clock_port']}]":
            errs.append(f"create_clock source {w[-1]} != [get_ports {spec['clock_port']}]")
    for cmd, key, target in (("set_input_delay", "input_delay_ns", "[all_inputs -no_clocks]"),
                             ("set_output_delay", "output_delay_ns", "[all_outputs]")):
        w = only(cmds, cmd, errs)
        if w:
            v = num(w[1], cmd, errs)
            if v is not None and not same(v, float(spec[key])):
                errs.append(f"{cmd} {v} != {spec[key]}")
            if opt(w, "-clock") != spec["clock_name"] or w[-1] != target:
                errs.append(f"{cmd}: want -clock {spec['clock_name']} on {target}, got {w[1:]}")
    for cmd, key, target in (("set_input_transition", "input_transition_ns", "[all_inputs]"),
                             ("set_load", "output_load_pf", "[all_outputs]"),
                             ("set_max_transition", "max_transition_ns", "[current_design]")):
        w = only(cmds, cmd, errs)
        if w:
            v = num(w[1], cmd, errs)
            if v is not None and not same(v, float(spec[key])):
                errs.append(f"{cmd} {v} != {spec[key]}")
            if w[-1] != target or len(w) != 3:
                errs.append(f"{cmd}: want '{cmd} <value> {target}', got {' '.join(w)}")
    for flag, key in (("-late", "derate_late"), ("-early", "derate_early")):
        w = only(cmds, "set_timing_derate", errs, lambda w, f=flag: f in w)
        if w:
            if len(w) != 3:
                errs.append(f"set_timing_derate {flag}: want one plain derate, got {' '.join(w)}")
            v = num(w[-1], f"derate {flag}", errs)
            if v is not None and not same(v, float(spec[key])):
                errs.append(f"derate {flag} {v} != {spec[key]}")
    caps = [w for w in cmds if w[0] == "set_max_capacitance"]
    if spec["max_capacitance"] == "liberty" and caps:
        errs.append("set_max_capacitance in the SDC, but the spec takes max_capacitance from the Liberty")
    return errs


def make_vars(path):
    """Assignments of a make fragment {name: value} (export/override/+= handled, last wins for =)."""
    if not os.path.isfile(path):
        raise ac.ArdefError(f"file not found: {path}")
    out = {}
    for line in open(path):
        line = line.split("#", 1)[0].strip()
        m = re.match(r"^(?:override\s+)?(?:export\s+)?([A-Z_][A-Z0-9_]*)\s*(\+=|\?=|:=|=)\s*(.*)$", line)
        if not m:
            continue
        name, op, val = m.groups()
        out[name] = (out.get(name, "") + " " + val).strip() if op == "+=" else val.strip()
    return out


def check_config(path, spec, platform_config):
    """Mismatches between block/config.mk (and the platform's site) and the spec."""
    errs, v = [], make_vars(path)
    want = {"DESIGN_NAME": spec["design"], "PLATFORM": spec["platform"],
            "ADDITIONAL_SITES": spec["additional_sites"]}
    for k, val in want.items():
        if v.get(k) != val:
            errs.append(f"config {k} = {v.get(k)!r}, spec {val!r}")
    if not v.get("SDC_FILE", "").endswith("/block/constraint.sdc"):
        errs.append(f"config SDC_FILE = {v.get('SDC_FILE')!r}, want block/constraint.sdc")
    if not v.get("RCX_RULES", "").endswith("/" + spec["flow_rc"]):
        errs.append(f"config RCX_RULES = {v.get('RCX_RULES')!r}, spec {spec['flow_rc']}")
    if "ardef_sc__sites.lef" not in v.get("ADDITIONAL_LEFS", ""):
        errs.append("config ADDITIONAL_LEFS lacks tech/ardef_sc__sites.lef")
    for hook, script, why in (("PRE_PDN_TCL", "pdn_rows_remove.tcl", "rail fix"),
                              ("POST_PDN_TCL", "pdn_post.tcl", "rail fix, our cells under the stripes"),
                              ("PDN_TCL", "pdn.tcl", "the platform grid, stripes clear of the taps")):
        if not v.get(hook, "").endswith("/block/" + script):
            errs.append(f"config {hook} = {v.get(hook)!r}, want block/{script} ({why})")
    if "PLACE_SITE" in v and v["PLACE_SITE"] != spec["place_site"]:
        errs.append(f"config PLACE_SITE = {v['PLACE_SITE']!r}, spec {spec['place_site']}")
    pv = make_vars(platform_config)
    if pv.get("PLACE_SITE") != spec["place_site"]:
        errs.append(f"platform PLACE_SITE = {pv.get('PLACE_SITE')!r}, spec {spec['place_site']}")
    return errs


def sta_corners(path):
    """The ardef_corners table of block/sta.tcl: {corner: {ours, kit, rc}}."""
    if not os.path.isfile(path):
        raise ac.ArdefError(f"file not found: {path}")
    m = re.search(r"^set ardef_corners \{\n(.*?)\n\}", open(path).read(), re.S | re.M)
    if not m:
        raise ac.ArdefError(f"{path}: no 'set ardef_corners {{...}}' table")
    out = {}
    for line in m.group(1).splitlines():
        mm = re.match(r"^\s*(\w+)\s*\{(.*)\}\s*$", line)
        if not mm:
            continue
        w = mm.group(2).split()
        out[mm.group(1)] = dict(zip(w[0::2], w[1::2]))
    return out


def check_sta(path, spec, corners_tsv):
    """Mismatches between the STA script's corner table (and tech/corners.tsv) and the spec."""
    errs, table = [], sta_corners(path)
    want = sorted({k.split(".")[1] for k in spec if k.startswith("corner.")})
    if sorted(table) != want:
        errs.append(f"sta corners {sorted(table)} != spec {want}")
    rows = ac.corners(corners_tsv)
    for c in want:
        got = table.get(c, {})
        for field in ("ours", "kit", "rc"):
            if got.get(field) != spec[f"corner.{c}.{field}"]:
                errs.append(f"sta corner {c} {field} = {got.get(field)!r}, spec {spec[f'corner.{c}.{field}']!r}")
        name = spec[f"corner.{c}.name"]
        if name not in rows:
            errs.append(f"corner {name} not in {corners_tsv}")
        elif f".{rows[name]['rc']}." not in spec[f"corner.{c}.rc"]:
            errs.append(f"corners.tsv {name} rc={rows[name]['rc']} but spec rule {spec[f'corner.{c}.rc']}")
        elif not rows[name]["ci"]:
            errs.append(f"corner {name} is not a CI corner in {corners_tsv}")
    text = open(path).read()
    if re.search(r"^\s*set_timing_derate", text, re.M):
        errs.append("sta script sets its own derate; the derates belong to the SDC")
    return errs


def main():
    """Run all three comparisons; print each mismatch."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", default=os.path.join(TOP, "block", "spec.tsv"))
    ap.add_argument("--sdc", default=os.path.join(TOP, "block", "constraint.sdc"))
    ap.add_argument("--config", default=os.path.join(TOP, "block", "config.mk"))
    ap.add_argument("--sta", default=os.path.join(TOP, "block", "sta.tcl"))
    ap.add_argument("--corners", default=os.path.join(TOP, "tech", "corners.tsv"))
    ap.add_argument("--platform-config", default=os.path.join(
        os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "sky130hd", "config.mk"))
    a = ap.parse_args()
    spec = read_spec(a.spec)
    errs = (check_sdc(a.sdc, spec) + check_config(a.config, spec, a.platform_config)
            + check_sta(a.sta, spec, a.corners))
    for e in errs:
        print("MISMATCH", e)
    print(f"spec_check: {len(errs)} mismatches")
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(ac.main_guard(main))
