"""Which Liberty entries the independent check re-measures, where, and how close they must be.

One entry of every entry type the brief names, for every bit (its Q's arcs and limit, its D's
constraints and capacitance; bits from the Liberty's pins, Library.bits()) and the shared ones,
each at a TABLE POINT (an index value of the table itself, never interpolated or extrapolated): the index nearest (in log) to the target
transition (default 0.1 ns) and load (default 5 fF). The Liberty value of an entry is read
only through lib_value(), so a corrupted Liberty is compared against the same measurement.
"""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "verilog"))
import liberty  # noqa: E402

# Tolerances: (relative, absolute in SI units); an entry passes if |lib - meas| <= max(rel*|meas|, abs).
TOL = {
    # CLK->Q, preset, clear delays and output transitions: both benches simulate the same
    # netlist with the same models, ramps and thresholds; what is left is time-step and
    # crossing interpolation (measured < 1 %). The brief's arc limit, max(5 %, 2 ps), is used.
    "delay": (0.05, 2e-12),
    "transition": (0.05, 2e-12),
    # setup/hold/recovery/removal: bisected boundaries (0.25 ps resolution) of the 10 %
    # push-out criterion; they differ between benches by the reference-delay definition and
    # by the reading of "pass" (last crossing, final value): 10 ps or 10 %.
    "constraint": (0.10, 10e-12),
    # min_pulse_width: the same kind of boundary, but the pass rule for a pulse (Q right and
    # staying right after the closing edge) is less standard: 15 % or 15 ps.
    "mpw": (0.15, 15e-12),
    # CLK internal energy: the stored value (D=Q=0 or 1) is not stated by a Liberty without
    # `when`, so both are measured and the Liberty value must lie in that span widened by 6 %.
    # Integration window and leakage subtraction move it by ~1 % (draft Liberty: 0.4-1.1 %);
    # rise and fall differ by 13-15 %, so a swap is caught.
    "power": (0.06, 0.0),
    # leakage: DC-settled supply current (1 ms quiet, gear, gmin 1e-15). Well-settled states agree
    # to 0.2 %; a state averaged before it settles reads 20-50 % high (stack nodes with ~100 us
    # time constants): 10 %.
    "leakage": (0.10, 0.0),
    # pin capacitance: charge integration window and Miller charge of internal nodes: 20 %.
    "cap": (0.20, 0.0),
    # output limit: the worst Q transition of every arc, measured at max_capacitance and the
    # largest characterized input slew, against max_transition. Where max_capacitance lies below
    # the largest characterized load the Liberty claims it is where the worst transition reaches
    # max_transition (two-sided); else only that it stays within (one-sided). The Liberty
    # interpolates linearly between loads (tt Q rise: 12.3 ns/pF from 5 to 20 fF, 12.7 from 20 to
    # 80 fF) and takes the worst over every slew (< 1 % apart); measured 0.497 / 0.498 ns against
    # 0.5 ns at tt / ss: the transition limit, 5 % or 2 ps. A max_capacitance twice too large
    # nearly doubles the transition there.
    "limit": (0.05, 2e-12),
}
SLEW_VARS = ("input_net_transition", "related_pin_transition", "constrained_pin_transition", "input_transition_time")
LOAD_VARS = ("total_output_net_capacitance",)


class Entry:
    """One Liberty entry to re-measure: kind, Liberty reference, table point, tolerance."""

    def __init__(self, kind, key, ref, point=None, tol=None):
        self.kind, self.key, self.ref = kind, key, ref
        self.point = point or {}
        self.tol = tol or TOL[kind]

    def as_dict(self):
        """JSON form (the point in library units, by template variable)."""
        return dict(kind=self.kind, key=self.key, ref=self.ref, point=self.point, tol=list(self.tol))


def _nearest(values, target):
    """The index value nearest to target in log distance (ties: the smaller)."""
    pos = [v for v in values if v > 0]
    if not pos:
        return float(values[0])
    return float(min(pos, key=lambda v: (abs(math.log(v / target)), v)))


def table_point(table, lib, slew_s, load_f):
    """Point of a table nearest to the target transition and load: {variable: index value}."""
    pt = {}
    for var, idx in zip(table.vars, table.index):
        if var in SLEW_VARS:
            pt[var] = _nearest(idx, slew_s / lib.t_unit)
        elif var in LOAD_VARS:
            pt[var] = _nearest(idx, load_f / lib.c_unit)
        else:
            raise liberty.LibertyError(f"table {table.name}: unknown axis {var}")
    return pt


def lib_value(lib, ref, point):
    """The Liberty's value of an entry, in library units (a limit: NaN, failing every judgement,
    when the Liberty's max_capacitance is no longer the load it was measured at)."""
    if ref["what"] == "limit":
        mt, mc = _limits(lib, ref["pin"])
        load = point["total_output_net_capacitance"]
        return mt if abs(mc - load) <= 1e-9 * max(abs(load), 1e-30) else float("nan")
    if ref["what"] == "table":
        grp = _group(lib, ref)
        return lib.table(grp, ref["table"]).at(**point)
    if ref["what"] == "pin_attr":
        v = lib.pin(ref["pin"]).attrs.get(ref["attr"])
        if v is None:
            raise liberty.LibertyError(f"{lib.path}: pin {ref['pin']} has no {ref['attr']}")
        return float(v)
    if ref["what"] == "cell_leakage":
        return float(lib.cell.attrs["cell_leakage_power"])
    if ref["what"] == "leakage_when":
        for g in lib.cell.find("leakage_power"):
            if g.attrs.get("when") == ref["when"]:
                return float(g.attrs["value"])
        raise liberty.LibertyError(f"{lib.path}: no leakage_power when {ref['when']}")
    raise ValueError(ref)


def _group(lib, ref):
    """Timing or internal_power group an entry lives in."""
    if ref["group"] == "timing":
        return lib.timing(ref["pin"], ref["related"], ref["ttype"])
    ips = [g for g in lib.pin(ref["pin"]).find("internal_power") if g.attrs.get("when") == ref.get("when")]
    if not ips:
        raise liberty.LibertyError(f"{lib.path}: pin {ref['pin']} has no internal_power")
    return ips[0]


def _timing_entry(lib, kind, pin, related, ttype, table, slew, load):
    """Entry for one table of a timing arc, at its nearest table point."""
    ref = dict(what="table", group="timing", pin=pin, related=related, ttype=ttype, table=table)
    t = lib.table(lib.timing(pin, related, ttype), table)
    return Entry(kind, f"{pin}<-{related} {ttype} {table}", ref, table_point(t, lib, slew, load))


def _delay_entries(lib, slew, load):
    """Of every output: CLK->Q of both edges (delays and transitions) at the target load and at the
    index nearest 4x it (where rise and fall differ more: at 5 fF, ss, they are 4.6 % apart), preset
    and clear."""
    out = []
    for _, q in lib.bits():
        for ttype in ("rising_edge", "falling_edge"):
            for table, kind in (("cell_rise", "delay"), ("cell_fall", "delay"),
                                ("rise_transition", "transition"), ("fall_transition", "transition")):
                e = _timing_entry(lib, kind, q, "CLK", ttype, table, slew, load)
                e2 = _timing_entry(lib, kind, q, "CLK", ttype, table, slew, 4 * load)
                out.append(e)
                if e2.point != e.point:
                    e2.key += " (load 2)"
                    out.append(e2)
        out.append(_timing_entry(lib, "delay", q, "SET_B", "preset", "cell_rise", slew, load))
        out.append(_timing_entry(lib, "delay", q, "RESET_B", "clear", "cell_fall", slew, load))
    return out


def _constraint_entries(lib, slew, load, full):
    """Setup/hold of every data pin at both edges (D rise and fall), recovery/removal, CLK min pulse
    widths."""
    out = []
    for d, _ in lib.bits():
        for ttype in ("setup_rising", "hold_rising", "setup_falling", "hold_falling"):
            for table in ("rise_constraint", "fall_constraint"):
                out.append(_timing_entry(lib, "constraint", d, "CLK", ttype, table, slew, load))
    found = {"recovery": 0, "removal": 0}
    for kind in ("recovery", "removal"):
        for pin in ("RESET_B", "SET_B"):
            for edge in ("rising", "falling"):
                if lib.has_timing(pin, "CLK", f"{kind}_{edge}") and (full or not found[kind]):
                    out.append(_timing_entry(lib, "constraint", pin, "CLK", f"{kind}_{edge}",
                                             "rise_constraint", slew, load))
                    found[kind] += 1
    for kind, n in found.items():
        if not n:
            raise liberty.LibertyError(f"{lib.path}: no {kind}_rising/_falling arc on SET_B or RESET_B")
    for table in ("rise_constraint", "fall_constraint"):
        out.append(_timing_entry(lib, "mpw", "CLK", "CLK", "min_pulse_width", table, slew, load))
    if full:
        for pin in ("SET_B", "RESET_B"):
            if lib.has_timing(pin, pin, "min_pulse_width"):
                out.append(_timing_entry(lib, "mpw", pin, pin, "min_pulse_width", "fall_constraint", slew, load))
    return out


def _static_entries(lib, slew):
    """CLK internal energy (rise, fall), leakage, input pin capacitances."""
    out = []
    ips = lib.pin("CLK").find("internal_power")
    if not ips:
        raise liberty.LibertyError(f"{lib.path}: pin CLK has no internal_power")
    when = ips[0].attrs.get("when")
    for table in ("rise_power", "fall_power"):
        ref = dict(what="table", group="internal_power", pin="CLK", when=when, table=table)
        t = lib.table(ips[0], table)
        out.append(Entry("power", f"CLK internal_power {table}", ref, table_point(t, lib, slew, 5e-15)))
    if "cell_leakage_power" not in lib.cell.attrs:
        raise liberty.LibertyError(f"{lib.path}: no cell_leakage_power")
    out.append(Entry("leakage", "cell_leakage_power", dict(what="cell_leakage")))
    for w in (g.attrs.get("when") for g in lib.cell.find("leakage_power")):
        if w:
            out.append(Entry("leakage", f"leakage_power when {w}", dict(what="leakage_when", when=w)))
    for pin in ["CLK"] + [d for d, _ in lib.bits()] + ["SET_B", "RESET_B"]:
        out.append(Entry("cap", f"{pin} capacitance", dict(what="pin_attr", pin=pin, attr="capacitance")))
    return out


def _limits(lib, pin):
    """(max_transition, max_capacitance) of an output pin, or LibertyError naming the missing one."""
    p = lib.pin(pin)
    for attr in ("max_transition", "max_capacitance"):
        if attr not in p.attrs:
            raise liberty.LibertyError(f"{lib.path}: pin {pin} has no {attr}")
    return float(p.attrs["max_transition"]), float(p.attrs["max_capacitance"])


def _limit_entries(lib):
    """Each output's max_transition, re-measured at its max_capacitance and the largest input slew
    of its CLK->Q transition table; bound: max_capacitance below the largest characterized load."""
    out = []
    for _, q in lib.bits():
        _, mc = _limits(lib, q)
        t = lib.table(lib.timing(q, "CLK", "rising_edge"), "rise_transition")
        if t.vars != ["input_net_transition", "total_output_net_capacitance"]:
            raise liberty.LibertyError(f"{lib.path}: {q} rise_transition axes {t.vars}, not input slew x load")
        ref = dict(what="limit", pin=q, bound=bool(mc < float(t.index[1][-1]) * (1 - 1e-9)))
        point = {"input_net_transition": float(t.index[0][-1]), "total_output_net_capacitance": mc}
        out.append(Entry("limit", f"{q} max_transition at max_capacitance", ref, point))
    return out


def plan(lib, slew=0.1e-9, load=5e-15, full=False):
    """All entries to re-measure. full: every recovery/removal arc and SET_B/RESET_B pulse widths."""
    return (_delay_entries(lib, slew, load) + _limit_entries(lib) + _constraint_entries(lib, slew, load, full)
            + _static_entries(lib, slew))


def leakage_states(lib):
    """Leakage states to simulate: the Liberty's `when` list, else the 8 CLK/D/Q states (every bit's
    D alike, every bit's Q alike)."""
    whens = [g.attrs.get("when") for g in lib.cell.find("leakage_power") if g.attrs.get("when")]
    if whens:
        return whens
    bits = lib.bits()
    return [f"SET_B&RESET_B&{c}CLK&" + "&".join(f"{d}{p}" for p, _ in bits) + "&" + "&".join(f"{q}{p}" for _, p in bits)
            for c in ("!", "") for d in ("!", "") for q in ("!", "")]
