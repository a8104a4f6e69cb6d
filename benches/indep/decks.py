"""ngspice decks of the independent check (own decks; nothing taken from char/).

Four kinds of deck, each one ngspice process with many instances of the cell:
  delay    CLK->Q of both edges, preset, clear (delays, transitions) at each table point used;
           one transient, `meas` statements.
  energy   CLK internal energy (D=Q=0 and D=Q=1, own supply each) and input pin charge.
  leakage  one instance per state, own supply each; gear integration, small gmin, long quiet time.
  bisect   setup/hold/recovery/removal/min-pulse-width probes, one instance each with its own
           offset parameter; a control loop bisects all offsets together (alterparam + reset).
Times in the decks are seconds; every source is a linear ramp whose 20-80 % (Liberty slew
thresholds) time equals the table transition.
Pin-aware: `pins` (spicerun.subckt_pins) gives the cell's bits (D, Q); every bit is driven and
measured in the same transient (a delay instance switches every bit alike, data checks of different
bits share an instance, a shared check passes only when every bit does); the deck of a one-bit cell
(pins D, Q) is as before.
"""
import math

import spicerun

STEP = 5e-12           # tran step = max step of delay/bisection runs: 0.1 ps (delay), 0.2 ps
                       # (transition) from a 2 ps step; 10 ps moved transitions by 2 %
COARSE = 10e-12        # max step of the energy/charge runs: 0.3 % from a 5 ps step
RESOLUTION = 0.3e-12   # bisection stops at this bracket width
LEAK_T = 1e-3          # leakage: quiet time; internal stack nodes settle over ~100 us
                       # (averages over 150-250 ns were up to 7x off), mean over the second half


class Thresholds:
    """Liberty measurement thresholds (fractions) and the full-ramp factor of a table slew."""

    def __init__(self, lib):
        h = lib.header.attrs
        for k in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
            if h.get(f"{k}_rise") != h.get(f"{k}_fall") and None not in (h.get(f"{k}_rise"), h.get(f"{k}_fall")):
                if float(h[f"{k}_rise"]) != float(h[f"{k}_fall"]):
                    raise ValueError(f"{lib.path}: {k}_rise differs from {k}_fall (not supported)")
        self.v_in = float(h.get("input_threshold_pct_rise", 50)) / 100
        self.v_out = float(h.get("output_threshold_pct_rise", 50)) / 100
        self.s_lo = float(h.get("slew_lower_threshold_pct_rise", 20)) / 100
        self.s_hi = float(h.get("slew_upper_threshold_pct_rise", 80)) / 100
        self.derate = float(h.get("slew_derate_from_library", 1.0))

    def ramp(self, slew):
        """Full 0-100 % ramp time of an input with table transition slew (s)."""
        return slew / self.derate / (self.s_hi - self.s_lo)


def _pwl(init, changes, vdd, ramp):
    """PWL text: init level, then (time expr or float, level) ramps centred on each time."""
    pts = ["0", f"{init * vdd:g}"]
    level = init
    for t, new in changes:
        a = f"{t - ramp / 2:.6e}" if isinstance(t, float) else f"{{{t}-{ramp / 2:.6e}}}"
        b = f"{t + ramp / 2:.6e}" if isinstance(t, float) else f"{{{t}+{ramp / 2:.6e}}}"
        pts += [a, f"{level * vdd:g}", b, f"{new * vdd:g}"]
        level = new
    return "PWL(" + " ".join(pts) + ")"


def _pulse_pwl(init, t, w, vdd, ramp):
    """PWL text of one pulse from level init whose 50 % crossings are at t (a float) and t + w (w a
    parameter name): a trapezoid, or, when w is under the ramp, the triangle where the two ramps meet,
    short of the other rail (as the characterizer draws it)."""
    h = ramp / 2
    m = f"min(1,({w}+{ramp:.6e})/{2 * ramp:.6e})"
    v0, dv = init * vdd, (1 - 2 * init) * vdd
    level = f"{{{v0:g}+{dv:g}*{m}}}"
    return (f"PWL(0 {v0:g} {t - h:.6e} {v0:g} {{{t - h:.6e}+{ramp:.6e}*{m}}} {level} "
            f"{{{t + h:.6e}+{w}-{ramp:.6e}*{m}+1e-14}} {level} {{{t + h:.6e}+{w}}} {v0:g})")


def inputs(pins):
    """The driven pins of a cell in deck order: CLK, the data pins in bit order, SET_B, RESET_B."""
    return ["CLK"] + pins.d + ["SET_B", "RESET_B"]


def q_net(q, tag):
    """Net of output pin q of instance tag."""
    return f"{q.lower()}_{tag}"


def data(pins, wave):
    """The same data waveform (init, changes) on every data pin: {D pin: wave}."""
    return {d: wave for d in pins.d}


def instance(tag, pins, sig, vdd, ramp, load, supply="vdd"):
    """Sources, instance and a load on each output; sig: pin -> (init, [(t, level)]) for every driven
    pin (inputs()); ramp: s, or {pin or '*': s}."""
    nets = {p: q_net(p, tag) for p in inputs(pins) + pins.q}
    lines = []
    for p in inputs(pins):
        init, changes = sig[p]
        r = ramp.get(p, ramp.get("*")) if isinstance(ramp, dict) else ramp
        if isinstance(changes, Pulse):
            src = _pulse_pwl(init, changes.t, changes.w, vdd, r)
        else:
            src = _pwl(init, changes, vdd, r) if changes else f"{init * vdd:g}"
        lines.append(f"V{p.lower()}_{tag} {nets[p]} 0 {src}")
    lines.append(spicerun.instance(tag, pins, nets, supply))
    for q in pins.q:
        lines.append(f"Cl_{tag}{_sfx(pins, q)} {nets[q]} 0 {load:g}")
    return lines


def _sfx(pins, q):
    """Name suffix of output q's measurements: none in a one-bit cell, _<q> in a multi-bit one."""
    return "" if len(pins.q) == 1 else f"_{q.lower()}"


# ---------------------------------------------------------------- delay and energy decks
DELAY_D = [1, 1, 0, 0, 0, 1, 1, 0]  # D at edges r f r f r f r f: Q rises at 1, falls at 3 (rising_edge), 6, 8 (falling)
# edge index (0-7) of each CLK->Q arc. Every bit of a multi-bit cell gets the same D and switches at
# the same edges, as in use (one clock) and as the Liberty is characterized: on the R+C extraction of
# ardef_sc__tgdetbb2_1 each bit switching alone (the other quiet) gave output transitions 5-6 % faster
# than with both switching (delays within 1 %), the bits sharing the cell's supply rails.
ARC_EDGE = {("rising_edge", "cell_rise"): 0, ("rising_edge", "cell_fall"): 2,
            ("falling_edge", "cell_rise"): 5, ("falling_edge", "cell_fall"): 7}


def _delay_data(edges, period, pattern):
    """D changes (half a period before each edge) of a bit whose D at the 8 edges is pattern."""
    out, d = [], 0
    for t, v in zip(edges, pattern):
        if v != d:
            out.append((t - period / 2, v))
            d = v
    return out


def delay_instance(tag, pins, vdd, ramp, load, th, period):
    """Instance running 8 CLK edges, a set and a reset pulse, every bit switching Q at both CLK
    edges (all bits alike); returns (lines, meas lines, names) with names[(Q pin, timing type,
    table)] = (meas name, scale)."""
    t0 = 1.0e-9
    edges = [t0 + (k + 1) * period for k in range(8)]
    tp = edges[-1] + period
    sig = {"CLK": (0, [(t, (k + 1) % 2) for k, t in enumerate(edges)]),
           "SET_B": (1, [(tp, 0), (tp + period, 1)]),
           "RESET_B": (0, [(0.5e-9, 1), (tp + 2 * period, 0), (tp + 3 * period, 1)])}
    sig.update(data(pins, (0, _delay_data(edges, period, DELAY_D))))
    n = {"CLK": f"clk_{tag}", "SET_B": f"set_b_{tag}", "RESET_B": f"reset_b_{tag}"}
    meas, names = [], {}
    for q in pins.q:
        arcs = [(ttype, table, "CLK", "RISE" if ttype == "rising_edge" else "FALL",
                 "RISE" if table == "cell_rise" else "FALL", edges[ARC_EDGE[(ttype, table)]])
                for ttype, table in (("rising_edge", "cell_rise"), ("rising_edge", "cell_fall"),
                                     ("falling_edge", "cell_rise"), ("falling_edge", "cell_fall"))]
        arcs += [("preset", "cell_rise", "SET_B", "FALL", "RISE", tp),
                 ("clear", "cell_fall", "RESET_B", "FALL", "FALL", tp + 2 * period)]
        m, nm = _delay_meas(tag, n, q_net(q, tag), _sfx(pins, q), arcs, vdd, th, period)
        meas += m
        names.update({(q,) + k: v for k, v in nm.items()})
    return instance(tag, pins, sig, vdd, ramp, load), meas, names


def _delay_meas(tag, n, qn, sfx, arcs, vdd, th, period):
    """meas lines of one output's arcs (delay and transition each) and {(ttype, table): (name, scale)}."""
    vi, vo, lo, hi = th.v_in * vdd, th.v_out * vdd, th.s_lo * vdd, th.s_hi * vdd
    meas, names = [], {}
    for k, (ttype, table, pin, edge_in, edge_out, t) in enumerate(arcs):
        td = t - period / 2
        m = f"dl{k}_{tag}{sfx}"
        meas.append(f"meas tran {m} TRIG v({n[pin]}) VAL={vi:g} TD={td:.6e} {edge_in}=1 "
                    f"TARG v({qn}) VAL={vo:g} TD={td:.6e} {edge_out}=1")
        names[(ttype, table)] = (m, 1.0)
        tr = "rise_transition" if edge_out == "RISE" else "fall_transition"
        a, b = (lo, hi) if edge_out == "RISE" else (hi, lo)
        m = f"tr{k}_{tag}{sfx}"
        meas.append(f"meas tran {m} TRIG v({qn}) VAL={a:g} TD={td:.6e} {edge_out}=1 "
                    f"TARG v({qn}) VAL={b:g} TD={td:.6e} {edge_out}=1")
        names[(ttype, tr)] = (m, th.derate)
    return meas, names


def power_instance(tag, pins, vdd, ramp, d):
    """Instance with its own supply, D=Q=d, CLK rising then falling; energies per edge via meas."""
    supply = f"vdd_{tag}"
    t_r, t_f = 4e-9, 8e-9
    init = {"SET_B": (0, [(0.5e-9, 1)]) if d else (1, []), "RESET_B": (1, []) if d else (0, [(0.5e-9, 1)])}
    sig = dict(init, CLK=(0, [(t_r, 1), (t_f, 0)]), **data(pins, (d, [])))
    lines = [f"Vsup_{tag} {supply} 0 {vdd:g}"] + instance(tag, pins, sig, vdd, ramp, 5e-15, supply)
    w = ramp + 1.5e-9
    meas, names = [], {}
    for table, t in (("rise_power", t_r), ("fall_power", t_f)):
        a = t - ramp / 2
        e, b = f"e_{table[:4]}_{tag}", f"b_{table[:4]}_{tag}"
        meas.append(f"meas tran {e} INTEG i(Vsup_{tag}) FROM={a:.6e} TO={a + w:.6e}")
        meas.append(f"meas tran {b} INTEG i(Vsup_{tag}) FROM={a - w:.6e} TO={a:.6e}")
        names[table] = (e, b)
    return lines, meas, names


def cap_instance(tag, pins, vdd, ramp, pin):
    """Instance whose pin is ramped down/up (Q unchanged); charge of the pin source via meas."""
    t1, t2 = 3e-9, 7e-9
    sig = dict({"CLK": (0, []), "SET_B": (1, []), "RESET_B": (0, [(0.5e-9, 1)])}, **data(pins, (0, [])))
    if pin == "SET_B":
        sig.update(SET_B=(0, [(0.5e-9, 1)]), RESET_B=(1, []), **data(pins, (1, [])))
    first = 0 if pin in ("SET_B", "RESET_B") else 1
    init = sig[pin]
    sig[pin] = (init[0], init[1] + [(t1, first), (t2, 1 - first)])
    lines = instance(tag, pins, sig, vdd, ramp, 5e-15)
    meas, names = [], {}
    for k, t in enumerate((t1, t2)):
        m = f"qc{k}_{tag}"
        meas.append(f"meas tran {m} INTEG i(V{pin.lower()}_{tag}) FROM={t - ramp / 2:.6e} TO={t + ramp / 2 + 1e-9:.6e}")
        names["rise" if (first if k == 0 else 1 - first) else "fall"] = m
    return lines, meas, names


def delay_deck(head, pins, vdd, th, delay_points, period):
    """Delay deck text and, per instance tag, what each meas means. delay_points: {(slew, load): tag}."""
    body, meas, what = list(head), [], {}
    for (slew, load), tag in delay_points.items():
        ln, ms, nm = delay_instance(tag, pins, vdd, th.ramp(slew), load, th, period)
        body += ln
        meas += ms
        what[tag] = nm
    tstop = 1.0e-9 + 13 * period
    body += [".control", f"tran {STEP:g} {tstop:.6e}"] + meas + [".endc", ".end"]
    return "\n".join(body) + "\n", what


def energy_deck(head, pins, vdd, th, power_slew, cap_slew, cap_pins=None):
    """CLK internal energy (D=Q=0 and 1) and input pin charge deck (of cap_pins, default every input);
    what each meas means."""
    body, meas, what = list(head), [], {}
    for d in (0, 1):
        ln, ms, nm = power_instance(f"pw{d}", pins, vdd, th.ramp(power_slew), d)
        body += ln
        meas += ms
        what[("power", d)] = nm
    for pin in cap_pins or inputs(pins):
        tag = "cp" + pin.replace("_", "").lower()
        ln, ms, nm = cap_instance(tag, pins, vdd, th.ramp(cap_slew), pin)
        body += ln
        meas += ms
        what[("cap", pin)] = nm
    body += [".control", f"tran {COARSE:g} 11n"] + meas + [".endc", ".end"]
    return "\n".join(body) + "\n", what


# ---------------------------------------------------------------- leakage deck
def parse_when(when):
    """Liberty when string ('SET_B&!RESET_B&CLK&D&Q&!Q_N') to {pin: 0/1}."""
    out = {}
    for lit in when.replace(" ", "").split("&"):
        neg = lit.startswith("!")
        out[lit.lstrip("!")] = 0 if neg else 1
    return out


def leakage_instance(tag, pins, vdd, when):
    """Instance set to one state, own supply: every Q the same (a set or reset pulse, then the
    state's levels), or bits of different Q (a reset, then a CLK edge to the state's CLK level takes
    each Q from its D, then D to the state's levels)."""
    s = parse_when(when)
    c, sb, rb = (s.get(k, 1) for k in ("CLK", "SET_B", "RESET_B"))
    d = {p: s.get(p, 1) for p in pins.d}
    qs = {q: s.get(q, 1 if sb == 0 else 0 if rb == 0 else d[dp]) for dp, q in pins.bits}
    if (sb == 0 and 0 in qs.values()) or (sb == 1 and rb == 0 and 1 in qs.values()):
        raise ValueError(f"leakage state '{when}' is impossible for this cell")
    t_pulse, t_state = 1e-9, 2e-9
    supply = f"vdd_{tag}"
    if len(set(qs.values())) > 1:
        sig = {"CLK": (1 - c, [(1.5e-9, c)]), "SET_B": (1, []), "RESET_B": (0, [(t_pulse, 1)])}
        sig.update({dp: (qs[q], [(2.5e-9, d[dp])] if d[dp] != qs[q] else []) for dp, q in pins.bits})
        return [f"Vsup_{tag} {supply} 0 {vdd:g}"] + instance(tag, pins, sig, vdd, 0.1e-9, 5e-15, supply)
    q = qs[pins.q[0]]
    set_b = (0, [(t_pulse, 1)]) if q else (1, [])
    reset_b = (1, []) if q else (0, [(t_pulse, 1)])
    set_b = (set_b[0], set_b[1] + ([(t_state, 0)] if sb == 0 else []))
    reset_b = (reset_b[0], reset_b[1] + ([(t_state, 0)] if rb == 0 else []))
    sig = dict({"CLK": (c, []), "SET_B": set_b, "RESET_B": reset_b}, **{p: (v, []) for p, v in d.items()})
    return [f"Vsup_{tag} {supply} 0 {vdd:g}"] + instance(tag, pins, sig, vdd, 0.1e-9, 5e-15, supply)


def leakage_deck(head, pins, vdd, whens, t_to=LEAK_T):
    """Leakage deck text and the meas name of each state (gear, gmin 1e-15: default gmin tripled it)."""
    t_from = t_to / 2
    body, meas, names = list(head) + [".options method=gear gmin=1e-15"], [], {}
    for k, w in enumerate(whens):
        body += leakage_instance(f"lk{k}", pins, vdd, w)
        meas.append(f"meas tran il{k} AVG i(Vsup_lk{k}) FROM={t_from:.6e} TO={t_to:.6e}")
        names[w] = f"il{k}"
    body += [".control", f"tran 1n {t_to:.6e} 0 {t_to / 100:.6e}"] + meas + [".endc", ".end"]
    return "\n".join(body) + "\n", names


# ---------------------------------------------------------------- bisection deck
class Probe:
    """One bisection probe: sources as a function of the offset parameter, pass rule, bracket; qs:
    the outputs checked (a data check: its bit's Q; a shared check: every Q); data: the data pin
    the offset moves (None for a shared check), so probes of different bits can share an instance."""

    def __init__(self, key, sig, te, expect, lo, hi, tend, ref=True, hold10=False, qs=("Q",), data=None):
        self.key, self.sig, self.te, self.expect = key, sig, te, expect
        self.lo, self.hi, self.tend, self.ref, self.hold10 = lo, hi, tend, ref, hold10
        self.qs, self.data = list(qs), data
        self.res, self.delay = RESOLUTION, None   # bracket width to stop at; a given reference delay
        self.far = hi                              # the offset the reference delay is taken at

    def narrow(self, lo, hi, res):
        """Bisect only in [lo, hi] (within the bracket) down to width res; the reference delay is still
        taken at the far offset, in a run of its own before the bracket's ends."""
        self.lo, self.hi, self.res = max(lo, self.lo), min(hi, self.hi), res

    def given_reference(self, delay, res):
        """Take the reference CLK->Q (s after the edge) as measured elsewhere, not at the upper bracket,
        and stop bisecting at bracket width res."""
        self.ref, self.delay, self.res = False, delay, res


INIT = 0.3e-9    # set/reset pulse that fixes the starting state ends here
QUIET = 1.5e-9   # after it, nothing moves for this long: the latches take the starting D in
                 # (at ss a hold probe with 0.6 ns here measured the start-up, not the hold)
SETTLE = 2.0e-9  # time left after the measured edge for Q to switch (and stay): ss CLK->Q ~1.3 ns
# offset brackets (s): a pulsed latch has setups below -0.5 ns and holds and removals past 1 ns at
# ss_n40C_1v60 (a latch open for a pulse after the edge); a pulse width may be under its ramp
BRACKET = {"setup": (-1.5e-9, 1.5e-9), "hold": (-1.0e-9, 2.0e-9), "recovery": (-2.0e-9, 1.5e-9),
           "removal": (-1.0e-9, 2.0e-9), "min_pulse_width": (1e-12, 1.5e-9)}


def _init(q0):
    """SET_B/RESET_B start: a set (q0=1) or reset (q0=0) pulse released at INIT."""
    if q0:
        return {"SET_B": (0, [(INIT, 1)]), "RESET_B": (1, [])}
    return {"SET_B": (1, []), "RESET_B": (0, [(INIT, 1)])}


def _edge_time(ramps, before):
    """Time of the measured edge: after the start pulse, the widest ramp and the earliest offset."""
    return INIT + QUIET + max(ramps.values()) + before


def _bit_q(pins, d):
    """The output paired with data pin d."""
    for dp, q in pins.bits:
        if dp == d:
            return q
    raise ValueError(f"pin {d} is not a data pin of {pins.cell} (data pins {pins.d})")


def probe_for(entry, ramps, pins, bracket=None):
    """The Probe measuring a constraint or min_pulse_width entry ('off' is its offset param) in its
    bracket (default BRACKET). A data check moves its own data pin and checks its own Q, the other
    bits' D held at the starting value; a shared check drives every bit alike and checks every Q."""
    r = entry.ref
    ttype, table, pin = r["ttype"], r["table"], r["pin"]
    if ttype == "min_pulse_width":
        return _mpw_probe(entry.key, pin, table, ramps, pins)
    kind, edge = ttype.split("_")
    lo, hi = bracket or BRACKET[kind]
    te = _edge_time(ramps, max(0.0, hi if kind in ("setup", "recovery") else -lo))   # never inside QUIET
    clk0 = 0 if edge == "rising" else 1
    clk = (clk0, [(te, 1 - clk0)])
    if kind in ("setup", "hold"):
        rise, q = table == "rise_constraint", [_bit_q(pins, pin)]
        if kind == "setup":  # D changes to the new value before the edge; Q starts opposite
            new = 1 if rise else 0
            sig = dict(_init(1 - new), CLK=clk, **data(pins, (1 - new, [])))
            sig[pin] = (1 - new, [(f"{te:.6e}-off", new)])
            return Probe(entry.key, sig, te, "rise" if new else "fall", lo, hi, te + SETTLE, qs=q, data=pin)
        old = 0 if rise else 1  # hold: D leaves the captured value after the edge
        sig = dict(_init(1 - old), CLK=clk, **data(pins, (old, [])))
        sig[pin] = (old, [(f"{te:.6e}+off", 1 - old)])
        return Probe(entry.key, sig, te, "rise" if old else "fall", lo, hi, te + max(SETTLE, hi + 1.0e-9),
                     qs=q, data=pin)
    forced = 0 if pin == "RESET_B" else 1
    d = 1 - forced
    other = "SET_B" if pin == "RESET_B" else "RESET_B"
    if kind == "recovery":  # release before the edge: the edge must take D
        sig = dict({"CLK": clk, other: (1, []), pin: (0, [(f"{te:.6e}-off", 1)])}, **data(pins, (d, [])))
        return Probe(entry.key, sig, te, "rise" if d else "fall", lo, hi, te + SETTLE, qs=pins.q)
    if kind == "removal":  # release after the edge: the edge must be ignored
        sig = dict({"CLK": clk, other: (1, []), pin: (0, [(f"{te:.6e}+off", 1)])}, **data(pins, (d, [])))
        return Probe(entry.key, sig, te, "stay_high" if forced else "stay_low", lo, hi,
                     te + hi + SETTLE, ref=False, qs=pins.q)
    raise ValueError(f"no probe for {ttype}")


def widened(bracket, v, tol):
    """(lo, hi, resolution) (s): bracket (or None) widened to 1.5 x tol around the value v, resolution a
    fifth of the smallest tol (1 ps at least): a narrowed bisection's bracket, shared by the checks of
    one group."""
    lo, hi, res = bracket or (math.inf, -math.inf, math.inf)
    return min(lo, v - 1.5 * tol), max(hi, v + 1.5 * tol), min(res, max(tol / 5, 1e-12))


def probes_for(entry, ramps, pins):
    """The Probes of an entry: one, or for a CLK pulse width two (D = 1 and D = 0, keys '<key> [D=1]'
    and '<key> [D=0]'): the entry's value is the larger width, the pulse must let either value in."""
    r = entry.ref
    if r["ttype"] == "min_pulse_width" and r["pin"] == "CLK":
        return [_mpw_probe(f"{entry.key} [D={d}]", "CLK", r["table"], ramps, pins, d) for d in (1, 0)]
    return [probe_for(entry, ramps, pins)]


class Pulse:
    """One pulse of a source: first edge centred at t, the second w later (w a parameter name)."""

    def __init__(self, t, w):
        self.t, self.w = t, w

    def __repr__(self):
        return f"Pulse({self.t!r}, {self.w!r})"


def _mpw_probe(key, pin, table, ramps, pins, d=1):
    """Pulse-width probe: pulse of width off at 50 % (a triangle under the ramp); every Q must switch
    in time and stay. CLK: every D at d from the start, every Q starting at the other value."""
    lo, hi = BRACKET["min_pulse_width"]
    te = _edge_time(ramps, 0.0)
    if pin == "CLK":
        c0 = 0 if table == "rise_constraint" else 1
        sig = dict(_init(1 - d), CLK=(c0, Pulse(te, "off")), **data(pins, (d, [])))
        return Probe(key, sig, te, "rise" if d else "fall", lo, hi, te + hi + SETTLE, hold10=True, qs=pins.q)
    q0 = 0 if pin == "SET_B" else 1
    sig = dict(_init(q0), CLK=(0, []), **data(pins, (q0, [])))
    if sig[pin][1]:
        raise ValueError(f"pulse probe of {pin}: the pin already changes before the pulse")
    sig[pin] = (1, Pulse(te, "off"))
    return Probe(key, sig, te, "rise" if pin == "SET_B" else "fall", lo, hi, te + hi + SETTLE, hold10=True,
                 qs=pins.q)


def _outputs(k, p, pins, tag):
    """(net, name suffix) of each output probe k checks, in instance tag."""
    return [(q_net(q, tag), _sfx(pins, q)) for q in p.qs]


def _check(k, p, vdd, pins, tag):
    """Control lines that set variable ok{k} to 1 when probe k passes (every output it checks), else 0.

    rise/fall: Q's last 50 % crossing no later than the edge + 1.1 x the reference delay (10 %
    push-out); pulse widths also: Q past 90 % (10 %) no later than edge + 1.1 x the reference
    90 % time, and held there to the end (Q held within 10 % of VDD). stay_*: Q held within 10 %
    of VDD of its forced level from the end of the start pulse to the end (removal)."""
    rising = p.expect in ("rise", "stay_high")
    fn = "MIN" if rising else "MAX"
    tests = []
    for net, sfx in _outputs(k, p, pins, tag):
        if p.expect.startswith("stay"):
            tests.append((net, f"{INIT + 0.2e-9:.6e}", 0.9 if rising else 0.1))
        else:
            tests += [(net, f"$tchk{k}{sfx}", 0.5)] + \
                ([(net, f"$tchk90_{k}{sfx}", 0.9 if rising else 0.1)] if p.hold10 else [])
    out = [f"set ok{k} = 1"]
    for j, (net, frm, frac) in enumerate(tests):
        out += [f"meas tran m{k}_{j} {fn} v({net}) FROM={frm} TO={p.tend:.6e}",
                f"if m{k}_{j} {'<' if rising else '>'} {frac * vdd:g}", f"set ok{k} = 0", "end"]
    return out


def _reference(k, p, vdd, pins, tag):
    """Control lines of the reference run (offset = upper bracket): times the checks start."""
    out = []
    marks = [("", 0.5)] + ([("90_", 0.9 if p.expect == "rise" else 0.1)] if p.hold10 else [])
    for net, sfx in _outputs(k, p, pins, tag):
        for mk, frac in marks:
            v, t = f"tq{mk}{k}{sfx}", f"tchk{mk}{k}{sfx}"
            out += [f"meas tran {v} WHEN v({net})={frac * vdd:g} CROSS=LAST",
                    f"let {t} = {p.te:.6e} + 1.1*({v} - {p.te:.6e})",
                    f'set {t} = "$&{t}"', f"echo REF{mk} {k}{sfx} $&{v}"]
    return out


def _substitute(sig, k):
    """Replace the generic offset name by the probe's own parameter."""
    def one(ch):
        if isinstance(ch, Pulse):
            return Pulse(ch.t, ch.w.replace("off", f"off{k}"))
        return [(t.replace("off", f"off{k}") if isinstance(t, str) else t, v) for t, v in ch]
    return {p: (i, one(ch)) for p, (i, ch) in sig.items()}


def share(probes, ramps):
    """Instances of a bisection deck: [[probe index, ...]], data checks of different bits with the same
    clock, set/reset, edge and ramps sharing one instance (each bit moved by its own offset); every
    other probe alone."""
    groups, open_ = [], {}
    for k, p in enumerate(probes):
        if p.data is None:
            groups.append([k])
            continue
        rest = tuple(sorted((n, repr(w)) for n, w in p.sig.items() if n not in _data_pins(p)))
        ramp = tuple(sorted(("<data>" if n == p.data else n, v) for n, v in ramps[k].items()))
        key = (rest, p.te, p.tend, p.expect, p.lo, p.hi, p.ref, p.hold10, ramp)
        g = open_.get(key)
        if g is None or any(probes[i].data == p.data for i in g):
            g = open_[key] = []
            groups.append(g)
        g.append(k)
    return groups


def _data_pins(p):
    """The data pins of a data probe's sources (every pin named D or D<n>)."""
    return [n for n in p.sig if n[:1] == "D" and n[1:].isdigit() or n == "D"]


def _group_sig(probes, g):
    """Sources of a shared instance: the first probe's, each probe's own data pin from it (offset
    parameter substituted by the probe's own)."""
    sig = dict(_substitute(probes[g[0]].sig, g[0]))
    for k in g[1:]:
        sig[probes[k].data] = _substitute(probes[k].sig, k)[probes[k].data]
    return sig


def _given(k, p, pins):
    """Control lines setting the check times of a probe from its given reference delays
    (Probe.given_reference: {Q: s after the edge})."""
    out = []
    for q in p.qs:
        t = f"tchk{k}{_sfx(pins, q)}"
        out += [f"let {t} = {p.te + 1.1 * p.delay[q]:.6e}", f'set {t} = "$&{t}"']
    return out


def bisect_deck(head, pins, vdd, probes, ramps, load, ends=True):
    """Bisection deck text for a list of probes (ramps[k]: full ramp of probe k); probes of different
    bits share an instance where they can (share()). Where a probe was narrowed (Probe.narrow), a first
    run at every probe's far offset takes the reference delays. ends: run both ends of every bracket
    first (HI/LO lines); without, the bisection starts in the middle and a boundary outside the bracket
    shows as an end never moved: 'MOVED k <lo moved> <hi moved>' (0/1) counts the moves, since ngspice
    echoes RESULT's ends with 6 significant digits and an unmoved end need not read back as written."""
    body, tags = list(head), {}
    far = any(p.far != p.hi and p.ref for p in probes)
    for g in share(probes, ramps):
        tag = f"p{g[0]}"
        for k in g:
            body.append(f".param off{k}={(probes[k].far if far else probes[k].hi):.6e}")
            tags[k] = tag
        ramp = dict(ramps[g[0]])
        for k in g[1:]:
            ramp[probes[k].data] = ramps[k][probes[k].data]
        body += instance(tag, pins, _group_sig(probes, g), vdd, ramp, load)
    tstop = max(p.tend for p in probes)
    tran = f"tran {STEP:g} {tstop:.6e}"
    ctl = [".control"] + ([tran] if far or ends or any(p.ref for p in probes) else [])
    for k, p in enumerate(probes):
        ctl += [f"set lo{k} = {p.lo:.6e}", f"set hi{k} = {p.hi:.6e}", f"set mlo{k} = 0", f"set mhi{k} = 0"]
        if p.ref:
            ctl += _reference(k, p, vdd, pins, tags[k])
        elif p.delay:
            ctl += _given(k, p, pins)
        if ends and not far:
            ctl += _check(k, p, vdd, pins, tags[k]) + [f"echo HI {k} $ok{k}"]
    if ends and far:
        ctl += ["destroy all"] + [f"alterparam off{k} = {p.hi:.6e}" for k, p in enumerate(probes)] + ["reset", tran]
        for k, p in enumerate(probes):
            ctl += _check(k, p, vdd, pins, tags[k]) + [f"echo HI {k} $ok{k}"]
    if ends:
        ctl += [f"alterparam off{k} = {p.lo:.6e}" for k, p in enumerate(probes)] + ["reset", tran]
        for k, p in enumerate(probes):
            ctl += _check(k, p, vdd, pins, tags[k]) + [f"echo LO {k} $ok{k}"]
    steps = max(math.ceil(math.log2((p.hi - p.lo) / p.res)) for p in probes)
    ctl += ["destroy all", f"repeat {steps}"]
    for k in range(len(probes)):
        ctl += [f"let mid{k} = ($lo{k} + $hi{k})/2", f'set mid{k} = "$&mid{k}"', f"alterparam off{k} = $mid{k}"]
    ctl += ["reset", tran]
    for k, p in enumerate(probes):
        ctl += _check(k, p, vdd, pins, tags[k])
        ctl += [f"if $ok{k} > 0", f'set hi{k} = "$mid{k}"', f"set mhi{k} = 1", "else", f'set lo{k} = "$mid{k}"',
                f"set mlo{k} = 1", "end"]
    ctl += ["destroy all", "end"] + [f"echo RESULT {k} $lo{k} $hi{k}" for k in range(len(probes))]
    ctl += [f"echo MOVED {k} $mlo{k} $mhi{k}" for k in range(len(probes))]
    return "\n".join(body + ctl + [".endc", ".end"]) + "\n"
