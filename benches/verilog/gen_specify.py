#!/usr/bin/env python3
"""Generate, or check, the Verilog specify block of a cell from its Liberty.

  gen_specify.py --lib L [--cell C] [--slew 0.1] [--load 0.005] --out F.specify.vh   (generate)
  gen_specify.py --lib L [--cell C] [--slew 0.1] [--load 0.005] --check F.specify.vh (check)

--cell names the cell of a library file that holds several (default: the file's only cell).

Pin-aware: the bits are the Liberty cell's data pins paired by suffix (D/Q, or D0/Q0, D1/Q1 ...;
ardef_common.pin_roles), and must be those of the cell's schematic where it has one. Each bit gets
its CLK->Q (both edges), preset and clear path delays and its $setuphold against both CLK edges; a
multi-bit cell's data checks toggle the bit's own notifier<n> (a one-bit cell's: notifier); the
shared checks ($recrem of SET_B/RESET_B, $width) toggle notifier.

Every number is read from the Liberty at one stated table point: input, related-pin and
constrained-pin transition = --slew ns, output load = --load pF, multilinear interpolation
inside the table (a point outside a table is an error, never extrapolated). Written in ns
with 4 decimals. The check re-reads the Liberty and fails (exit 1) when a statement is
missing or extra, or any number differs by more than half a unit of the last decimal.
"""
import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import liberty  # noqa: E402
from ardef_common import ArdefError, atomic_write, main_guard, pin_roles, subckt_pins  # noqa: E402

DECIMALS = 4
NUM = re.compile(r"(?<![\w'.])-?\d+\.\d+(?![\w.])")
EDGE = {"rising": "posedge", "falling": "negedge"}
DIR = {"rise": "posedge", "fall": "negedge"}


class Point:
    """The stated table point, in ns and pF, and its conversion to a Library's units."""

    def __init__(self, slew_ns, load_pf):
        self.slew, self.load = slew_ns, load_pf

    def vars(self, lib):
        """Template-variable values in the library's own units."""
        s = self.slew * 1e-9 / lib.t_unit
        return dict(input_net_transition=s, related_pin_transition=s, constrained_pin_transition=s,
                    input_transition_time=s, total_output_net_capacitance=self.load * 1e-12 / lib.c_unit)

    def text(self):
        """The point as stated in the header of the generated file."""
        return (f"table point: input/related/constrained transition {self.slew:g} ns, "
                f"output load {self.load:g} pF (multilinear interpolation); values in ns")


def _ns(lib, group, table, point):
    """One table value at the point, converted to ns."""
    return lib.table(group, table).at(**point.vars(lib)) * lib.t_unit / 1e-9


def _tag(bits, q, text):
    """Comment text of a bit's statement: as is for a one-bit cell, with the output pin in front for
    a multi-bit one."""
    return text if len(bits) == 1 else f"{q} {text}"


def notifier(bits, d):
    """Notifier of a data pin's checks: `notifier` in a one-bit cell, `notifier<n>` for pin D<n> of a
    multi-bit cell (the model declares one a bit)."""
    return "notifier" if len(bits) == 1 else f"notifier{d[1:]}"


def _delay_items(lib, point, bits):
    """Path delays of every bit: CLK->Q of both edges, preset (SET_B) and clear (RESET_B)."""
    out = []
    for d, q in bits:
        for ttype, edge in (("rising_edge", "posedge"), ("falling_edge", "negedge")):
            t = lib.timing(q, "CLK", ttype)
            out.append((f"( {edge} CLK => ( {q} +: {d} ) ) = ( {{}} , {{}} ) ;  // "
                        + _tag(bits, q, f"{ttype}: cell_rise, cell_fall"),
                        [_ns(lib, t, "cell_rise", point), _ns(lib, t, "cell_fall", point)]))
        for pin, ttype, main, other, sign in (("SET_B", "preset", "cell_rise", "cell_fall", "-"),
                                              ("RESET_B", "clear", "cell_fall", "cell_rise", "+")):
            t = lib.timing(q, pin, ttype)
            names = {s.name for s in t.groups}
            if other in names:
                vals = [_ns(lib, t, "cell_rise", point), _ns(lib, t, "cell_fall", point)]
                out.append((f"( {pin} => ( {q} {sign}: {pin} ) ) = ( {{}} , {{}} ) ;  // "
                            + _tag(bits, q, f"{ttype}: cell_rise, cell_fall"), vals))
            else:
                out.append((f"( negedge {pin} => ( {q} {sign}: {pin} ) ) = ( {{}} ) ;  // "
                            + _tag(bits, q, f"{ttype}: {main}"), [_ns(lib, t, main, point)]))
    return out


def _setuphold_items(lib, point, bits):
    """$setuphold of every data pin against both CLK edges, D rising and falling, each bit with its
    own notifier in a multi-bit cell."""
    out = []
    for d, _ in bits:
        for edge, clk in EDGE.items():
            s, h = lib.timing(d, "CLK", f"setup_{edge}"), lib.timing(d, "CLK", f"hold_{edge}")
            for dd, dedge in DIR.items():
                vals = [_ns(lib, s, f"{dd}_constraint", point), _ns(lib, h, f"{dd}_constraint", point)]
                out.append((f"$setuphold ( {clk} CLK &&& cond_sr , {dedge} {d} &&& cond_sr , {{}} , {{}} , "
                            f"{notifier(bits, d)} ) ;  // " + _tag(bits, d, f"setup_{edge}, hold_{edge}: {dd}_constraint"),
                            vals))
    return out


def _recrem_items(lib, point):
    """$recrem (or $recovery / $removal) of SET_B and RESET_B release against each CLK edge."""
    out = []
    for pin, cond in (("SET_B", "cond_r"), ("RESET_B", "cond_s")):
        found = set()
        for edge, clk in EDGE.items():
            rec = lib.has_timing(pin, "CLK", f"recovery_{edge}")
            rem = lib.has_timing(pin, "CLK", f"removal_{edge}")
            found |= {"recovery"} if rec else set()
            found |= {"removal"} if rem else set()
            head = f"posedge {pin} , {clk} CLK &&& {cond}"
            if rec and rem:
                vals = [_ns(lib, lib.timing(pin, "CLK", f"{k}_{edge}"), "rise_constraint", point)
                        for k in ("recovery", "removal")]
                out.append((f"$recrem ( {head} , {{}} , {{}} , notifier ) ;  // recovery_{edge}, removal_{edge}", vals))
            elif rec or rem:
                k = "recovery" if rec else "removal"
                out.append((f"${k} ( {head} , {{}} , notifier ) ;  // {k}_{edge}",
                            [_ns(lib, lib.timing(pin, "CLK", f"{k}_{edge}"), "rise_constraint", point)]))
        for k in ("recovery", "removal"):
            if k not in found:
                raise liberty.LibertyError(f"{lib.path}: no {k}_rising/{k}_falling arc CLK->{pin}")
    return out


def _width_items(lib, point):
    """$width of the CLK high and low pulses and of the SET_B/RESET_B low pulses."""
    t = lib.timing("CLK", "CLK", "min_pulse_width")
    out = [(f"$width ( posedge CLK &&& cond_sr , {{}} , 0 , notifier ) ;  // min_pulse_width CLK: rise_constraint",
            [_ns(lib, t, "rise_constraint", point)]),
           (f"$width ( negedge CLK &&& cond_sr , {{}} , 0 , notifier ) ;  // min_pulse_width CLK: fall_constraint",
            [_ns(lib, t, "fall_constraint", point)])]
    for pin in ("SET_B", "RESET_B"):
        if lib.has_timing(pin, pin, "min_pulse_width"):
            t = lib.timing(pin, pin, "min_pulse_width")
            out.append((f"$width ( negedge {pin} &&& awake , {{}} , 0 , notifier ) ;"
                        f"  // min_pulse_width {pin}: fall_constraint", [_ns(lib, t, "fall_constraint", point)]))
    return out


def schematic_bits(cell):
    """The (D, Q) pairs of a cell's reference schematic cells/<cell>/<cell>.spice, or None without one."""
    path = os.path.join(ROOT, "cells", cell, f"{cell}.spice")
    if not os.path.isfile(path):
        return None
    return pin_roles(cell, subckt_pins(path, cell), os.path.relpath(path, ROOT))["bits"]


def bits_of(lib):
    """The Liberty cell's (D, Q) pairs; where the cell has a schematic, they must be its bits."""
    bits, want = lib.bits(), schematic_bits(lib.cell_name)
    if want is not None and bits != want:
        raise ArdefError(f"{lib.path}: cell {lib.cell_name} has data pins {bits}, its schematic {want}")
    return bits


def items(lib, point):
    """All specify statements as (template with {} for numbers, values in ns): each bit's delays and
    data checks, then the shared checks."""
    bits = bits_of(lib)
    return (_delay_items(lib, point, bits) + _setuphold_items(lib, point, bits) + _recrem_items(lib, point)
            + _width_items(lib, point))


def _rel(path):
    """Path relative to the repository when inside it (stable header text)."""
    p = os.path.abspath(path)
    return os.path.relpath(p, ROOT) if p.startswith(ROOT + os.sep) else p


def render(lib, point):
    """Text of the generated specify include file."""
    lines = [f"// {lib.cell_name} specify block -- generated by benches/verilog/gen_specify.py, do not edit.",
             f"// source: {_rel(lib.path)} (cell {lib.cell_name})",
             f"// {point.text()}",
             "// regenerate: make verilog-specify; check: make verilog-check"]
    for tmpl, vals in items(lib, point):
        lines.append("    " + tmpl.format(*(f"{v:.{DECIMALS}f}" for v in vals)))
    return "\n".join(lines) + "\n"


def _statements(text):
    """Specify text to {statement key (numbers blanked): [numbers]}, comments dropped."""
    body = re.sub(r"//[^\n]*", "", text)
    out = {}
    for st in body.split(";"):
        st = " ".join(st.split())
        if not st:
            continue
        nums = [float(x) for x in NUM.findall(st)]
        key = NUM.sub("{}", st)
        if key in out:
            raise ArdefError(f"duplicate specify statement: {st}")
        out[key] = nums
    return out


def check(lib, point, path):
    """Differences between a specify file and the Liberty at the point (empty list = agrees)."""
    with open(path) as f:
        text = f.read()
    errs = []
    if point.text() not in text:
        errs.append(f"header does not state the checked point ({point.text()})")
    have = _statements(text)
    want = {" ".join(t.split("//")[0].split()).rstrip(" ;"): v for t, v in items(lib, point)}
    tol = 0.5 * 10 ** -DECIMALS + 1e-9
    for key, vals in want.items():
        if key not in have:
            errs.append(f"missing: {key}")
            continue
        got = have[key]
        if len(got) != len(vals) or any(abs(a - b) > tol for a, b in zip(got, vals)):
            errs.append(f"differs: {key}: specify {got} liberty {[round(v, DECIMALS + 2) for v in vals]}")
    errs += [f"extra (not in Liberty): {k}" for k in have if k not in want]
    return errs


def main():
    """Command line: generate with --out, or check with --check."""
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", required=True)
    ap.add_argument("--cell", help="cell of the Liberty (default: the file's only cell)")
    ap.add_argument("--slew", type=float, default=0.1, help="transition, ns (20-80%%)")
    ap.add_argument("--load", type=float, default=0.005, help="output load, pF")
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--out")
    g.add_argument("--check")
    a = ap.parse_args()
    if not os.path.isfile(a.lib):
        raise ArdefError(f"Liberty not found: {a.lib}")
    try:
        lib = liberty.Library(a.lib, liberty.cell_of(a.lib, a.cell))
        point = Point(a.slew, a.load)
        if a.out:
            atomic_write(a.out, render(lib, point))
            print(f"wrote {a.out}")
            return 0
        if not os.path.isfile(a.check):
            raise ArdefError(f"specify file not found: {a.check}")
        errs = check(lib, point, a.check)
    except liberty.LibertyError as e:
        raise ArdefError(str(e))
    for e in errs:
        print(f"FAIL {e}")
    print(f"{'FAIL' if errs else 'PASS'}: {a.check} vs {a.lib}, cell {lib.cell_name} ({len(errs)} differences)")
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main_guard(main))
