"""Writes the ONE ngspice deck of the self-checking counter: N instances of the cell netlist,
ideal behavioral next-state logic, PWL stimulus from the schedule, an in-circuit checker
(expected Q as PWL, a strobe before each step ends) that STOPS the transient at the first
wrong state, and a .control part that traces every checked step and quits 1 naming the step.
Also parses the deck's trace and result files.

(Checks by stop/resume at each step were tried and dropped: in ngspice 45 a `stop when
time > t` set during a paused run makes the next step skip the PWL corners.)"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from ardef_common import ArdefError, cell_info, cell_pins  # noqa: E402

PINS = ("CLK", "D", "RESET_B", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q")
T_STEP = 5e-9        # length of an ordinary step (s)
T_EDGE = 0.1e-9      # 0-100 % ramp of every stimulus edge (s)
T_CHECK = 0.5e-9     # check this long before the end of the step (s)
C_LOAD = 2e-15       # load on each Q (F), about two kit gate inputs
T_STROBE = 0.2e-9    # width of the in-circuit checker's strobe (s)
HI, LO = 0.8, 0.2    # logic thresholds as fractions of VDD
LOGIC_W = 0.05       # sigmoid width of the ideal next-state logic (V): gain about 9


def dual_edge_cell(cell):
    """Check that `cell` is on the cell list with edges 'both' (the counter counts at every CLK edge);
    returns its list row, or ArdefError naming the cell."""
    row = cell_info(cell)
    if row["edges"] != "both":
        raise ArdefError(f"cell '{cell}' loads Q on CLK edges '{row['edges']}': the self-checking counter "
                         f"counts at both CLK edges (cells/cells.tsv edges 'both')")
    return row


def subckt_ports(netlist, cell):
    """Port names of .subckt cell in netlist (continuation lines joined), or ArdefError."""
    if not os.path.isfile(netlist):
        raise ArdefError(f"netlist '{netlist}' not found (cell {cell})")
    text = open(netlist).read()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == cell:
            return [p for p in w[2:] if "=" not in p]
    raise ArdefError(f"netlist '{netlist}' has no .subckt {cell}")


def cell_layout(cell, n=None):
    """The counter's Layout for a listed cell: its bits (D, Q pairs) from its schematic's pins."""
    import sc_model
    return sc_model.Layout(cell_pins(cell)["bits"], n or sc_model.N_BITS)


def instance_line(i, ports, netlist, cell, data=None, pins=PINS):
    """X line of instance i, ports mapped by name; data maps each D/Q pin to its net (default d<i>,
    q<i>); unknown extra ports get their own open net."""
    missing = [p for p in pins if p not in ports]
    if missing:
        raise ArdefError(f"netlist '{netlist}': .subckt lacks pins {' '.join(missing)}")
    net = dict(CLK="clk", D=f"d{i}", RESET_B=f"rb{i}", SET_B=f"sb{i}", VGND="vgnd",
               VNB="vgnd", VPB="vpwr", VPWR="vpwr", Q=f"q{i}")
    net.update(data or {})
    return f"X{i} " + " ".join(net.get(p, f"nc{i}_{p.lower()}") for p in ports) + f" {cell}"


def drives_pins(cell, pins):
    """True when the deck can drive a cell with these pins: CLK, SET_B, RESET_B, the supplies, and
    D/Q bits that pair and fit the counter (sc_model.Layout)."""
    import sc_model
    from ardef_common import pin_roles
    try:
        layout = sc_model.Layout(pin_roles(cell, pins)["bits"])
    except ArdefError:
        return False
    return set(layout_pins(layout)) <= set(pins)


def layout_pins(layout):
    """Pins the netlist must have for a layout: the control and supply pins and every D/Q pin."""
    return [p for p in PINS if p not in ("D", "Q")] + [p for b in layout.bits for p in b]


def instance_lines(layout, ports, netlist, cell):
    """X line of every instance (SET_B/RESET_B on sb<j>/rb<j>); counter bit k's D/Q pins on d<k>/q<k>."""
    out, pins = [], layout_pins(layout)
    for j in range(layout.m):
        data = {}
        for i in layout.members(j):
            dpin, qpin = layout.bits[layout.pos(i)]
            data.update({dpin: f"d{i + 1}", qpin: f"q{i + 1}"})
        out.append(instance_line(j + 1, ports, netlist, cell, data, pins))
    return out


def ns(t):
    """Time as exact-enough SPICE text in ns (0.1 fs resolution over any run length)."""
    return f"{t * 1e9:.7f}n"


def step_times(steps):
    """Start time of every step and the stop time (s)."""
    t, starts = 0.0, []
    for st in steps:
        starts.append(t)
        t += st["dur"] or T_STEP
    return starts, t


def pwl(levels, starts, vdd):
    """PWL text of a source that takes level[k] (0/1) from the start of step k."""
    pts = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            pts += [(starts[k], levels[k - 1] * vdd), (starts[k] + T_EDGE, levels[k] * vdd)]
    return "PWL(" + " ".join(f"{ns(t)} {v:g}" for t, v in pts) + ")"


def logic_lines(n, vdd):
    """Ideal next-state logic D_i = Q_i xor carry_i as smooth B-sources (sigmoid levels)."""
    out = [f".func lv(x) {{1/(1+exp(-(x-{vdd / 2:g})/{LOGIC_W:g}))}}",
           ".func xr(a,b) {a+b-2*a*b}"]
    for i in range(1, n + 1):
        carry = "*".join(f"lv(v(q{j}))" for j in range(1, i)) or "1"
        out.append(f"BD{i} dr{i} 0 V={{{vdd:g}*xr(lv(v(q{i})),{carry})}}")
        out.append(f"RD{i} dr{i} d{i} 1k")
        out.append(f"CD{i} d{i} 0 5f")
        out.append(f"CQ{i} q{i} 0 {C_LOAD:g}")
    return out


def check_times(steps, starts):
    """Time of the state check of every step: T_CHECK before the step ends."""
    return [starts[k] + (st["dur"] or T_STEP) - T_CHECK for k, st in enumerate(steps)]


def checker_lines(steps, starts, n, vdd):
    """In-circuit checker: expected Q_i as PWL, a strobe at each check, err>0.5 on a wrong Q."""
    tchk = check_times(steps, starts)
    pts = ["0 0"]
    for t in tchk:
        pts += [f"{ns(t)} 0", f"{ns(t + 0.01e-9)} 1", f"{ns(t + T_STROBE)} 1", f"{ns(t + T_STROBE + 0.01e-9)} 0"]
    out = ["VSTB stb 0 PWL(" + " ".join(pts) + ")",
           ".func over(x) {1/(1+exp(-x/0.005))}"]
    wrong = []
    for i in range(1, n + 1):
        out.append(f"VEX{i} ex{i} 0 " + pwl([st["q"][i - 1] for st in steps], starts, 1.0))
        wrong.append(f"v(ex{i})*over({HI * vdd:g}-v(q{i}))+(1-v(ex{i}))*over(v(q{i})-{LO * vdd:g})")
    out.append("BERR err 0 V={v(stb)*(" + "+".join(wrong) + ")}")
    return out


def trace_vectors(layout):
    """(measure name, node) of every traced value: CLK, then SET_B, RESET_B, D, Q of each counter bit
    (SET_B/RESET_B: the lines of the bit's instance)."""
    n = layout.n
    sr = [(f"{p}{i}", f"{p}{layout.inst(i - 1) + 1}") for p in ("sb", "rb") for i in range(1, n + 1)]
    return [("clk", "clk")] + sr + [(f"{p}{i}", f"{p}{i}") for p in ("d", "q") for i in range(1, n + 1)]


def control_lines(steps, starts, layout, vdd, tstop, tmax):
    """Run until the checker flags a wrong Q (stop) or the end; then trace and judge each step."""
    n = layout.n
    tchk = check_times(steps, starts)
    tv = trace_vectors(layout)
    vecs = [v for v, _ in tv]
    saved = list(dict.fromkeys(node for _, node in tv))
    out = [".control", "set noaskquit",
           "save " + " ".join(f"v({v})" for v in saved + ["err"]),
           "stop when v(err) > 0.5",
           f"tran 10p {ns(tstop)} 0 {ns(tmax)}",
           "let tend = time[length(time) - 1]",
           "compose ecnt values " + " ".join(str(sum(b << i for i, b in enumerate(st["q"])))
                                             for st in steps)]
    for i in range(1, n + 1):
        out.append(f"compose e{i} values " + " ".join(str(st["q"][i - 1]) for st in steps))
    out += [f"let hi = {HI * vdd:g}", f"let lo = {LO * vdd:g}", "let k = 0",
            f"let nst = {len(steps)}",
            "foreach tc " + " ".join(f"{t:.13e}" for t in tchk),
            "  let tcv = $tc", "  if tcv > tend", "    break", "  end", "  let ek = ecnt[k]"]
    out += [f"  meas tran {v}v find v({node}) at=$tc" for v, node in tv]
    out.append("  echo trace $&k $tc " + " ".join(f"$&{v}v" for v in vecs) + " >> trace.txt")
    out.append("  let bad = 0")
    for i in range(1, n + 1):
        out += [f"  let m{i} = (q{i}v gt hi) + 2*((q{i}v ge lo) and (q{i}v le hi))",
                f"  let x{i} = e{i}[k]",
                f"  let bad = bad + (m{i} ne x{i})"]
    ms = " ".join(f"$&m{i}" for i in range(n, 0, -1))
    xs = " ".join(f"$&x{i}" for i in range(n, 0, -1))
    out += ["  if bad > 0",
            f"    echo SELFCHECK FAIL step $&k time $tc expected count $&ek Q{n}..Q1 {xs}"
            f" measured {ms} '(2 = between thresholds)'",
            f"    echo FAIL $&k $tc $&ek {xs} {ms} > result.txt",
            "    quit 1", "  end",
            "  let k = k + 1",
            "end",
            "if k < nst",
            "  echo SELFCHECK ERROR the run ended at $&tend after $&k correct steps of $&nst",
            "  echo ERROR $&k $&tend > result.txt",
            "  quit 3",
            "end",
            "echo SELFCHECK PASS steps $&nst",
            "echo PASS $&nst > result.txt",
            "quit 0", ".endc"]
    return out


def write_deck(path, sched, netlist, cell, corner, pdk_root, pdk):
    """Write the deck for a schedule (its layout places the counter bits in the cell's instances),
    a cell netlist and a corner dict (ardef_common.corner)."""
    steps, n, vdd, layout = sched.steps, sched.n, corner["vdd"], sched.layout
    ports = subckt_ports(netlist, cell)
    starts, tstop = step_times(steps)
    hold = max([st["dur"] or 0 for st in steps] + [T_STEP])
    lib = os.path.join(pdk_root, pdk, "libs.tech", "combined", "sky130.lib.spice")
    out = [f"* generated by benches/selfcheck/deck.py, do not edit",
           f"* self-checking dual-edge up-counter: {layout.m} x {cell}, corner {corner['name']}",
           f"* netlist {os.path.abspath(netlist)}"]
    out += [f"* step {k:3d} {st['name']:<32s} expect Q{n}..Q1 = "
            + "".join(str(b) for b in reversed(st["q"])) for k, st in enumerate(steps)]
    out += [f".lib {lib} {corner['section']}", f".include {os.path.abspath(netlist)}",
            f".temp {corner['temp']:g}", ".options klu",
            f"VPWR vpwr 0 {vdd:g}", "VGND vgnd 0 0",
            "VCLK clk 0 " + pwl([st["clk"] for st in steps], starts, vdd)]
    xlines = instance_lines(layout, ports, netlist, cell)
    for j in range(layout.m):
        out.append(f"VSB{j + 1} sb{j + 1} 0 " + pwl([1 - st["sl"][j] for st in steps], starts, vdd))
        out.append(f"VRB{j + 1} rb{j + 1} 0 " + pwl([1 - st["rl"][j] for st in steps], starts, vdd))
        out.append(xlines[j])
    out += logic_lines(n, vdd)
    out += checker_lines(steps, starts, n, vdd)
    out += control_lines(steps, starts, layout, vdd, tstop, max(hold / 100, T_STEP))
    out.append(".end")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


def read_trace(path, n, vdd):
    """Measured states from trace.txt: list of dict(k, t, clk, s, r, d, q); levels 0/1/None."""
    def lvl(v):
        """Logic level of a voltage, None between the thresholds."""
        return 1 if v > HI * vdd else 0 if v < LO * vdd else None
    rows = []
    if not os.path.isfile(path):
        return rows
    for line in open(path):
        w = line.split()
        if not w or w[0] != "trace":
            continue
        v = [float(x) for x in w[3:]]
        if len(v) != 1 + 4 * n:
            raise ArdefError(f"trace '{path}': line has {len(v)} values, expected {1 + 4 * n}")
        sb, rb, d, q = (v[1 + j * n:1 + (j + 1) * n] for j in range(4))
        inv = lambda x: None if lvl(x) is None else 1 - lvl(x)  # noqa: E731  asserted = low
        rows.append(dict(k=int(float(w[1])), t=float(w[2]), clk=lvl(v[0]),
                         s=tuple(inv(x) for x in sb), r=tuple(inv(x) for x in rb),
                         d=tuple(lvl(x) for x in d), q=tuple(lvl(x) for x in q), qv=tuple(q)))
    return rows


def read_result(path):
    """The deck's verdict: (PASS|FAIL|ERROR, step count or step), (None, None) if absent."""
    if not os.path.isfile(path):
        return None, None
    w = open(path).read().split()
    if len(w) >= 2 and w[0] in ("PASS", "FAIL", "ERROR"):
        return w[0], int(float(w[1]))
    return None, None
