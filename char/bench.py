"""ARDEF characterization: stimuli, waveform measurements and constraint searches.

Every measurement is a function of (sim, cfg, ...) returning numbers; cfg holds the corner,
char/settings.tsv and the cell's bits (cfg['bits'], sim.Layout: each bit's D source and Q column;
one bit D/Q when absent). Times in ns, loads in pF, energies in pJ, leakage in nW.
A run drives every bit and measures every Q: an arc of Q gives one result a bit (a list); a
constraint of a shared pin (CLK, SET_B, RESET_B) is the worst over the bits (every bit must pass);
setup and hold of each D are searched for every bit at once, each bit with its own D timing in the
same runs (the searches advance in lockstep, one transient a step).
"""
import math

import numpy as np

INF = float("inf")


def load_settings(path):
    """Read char/settings.tsv: {key: float or list of floats}."""
    out = {}
    with open(path) as f:
        for line in f:
            if not line.strip() or line.startswith("#"):
                continue
            w = line.split("#")[0].split()
            vals = [float(x) for x in w[1:]]
            out[w[0]] = vals[0] if len(vals) == 1 else vals
    return out


def full_ramp(cfg, slew):
    """0-100 % ramp time of a linear input whose low-high threshold slew is `slew`."""
    return slew / ((cfg["slew_high_pct"] - cfg["slew_low_pct"]) / 100.0) * cfg["slew_derate"]


def wave(cfg, level0, toggles):
    """PWL points of a logic input: start level (0/1), toggles [(t50_ns, slew_ns)] in time order.

    Two ramps closer than their length meet in a triangle that stops short of the rail.
    """
    vdd = cfg["vdd"]
    pts, lvl = [(0.0, level0 * vdd)], level0
    for t50, slew in toggles:
        half = full_ramp(cfg, slew) / 2
        a, b = (t50 - half, lvl * vdd), (t50 + half, (1 - lvl) * vdd)
        if len(pts) > 1 and a[0] <= pts[-1][0]:
            a = _meet(pts[-2], pts[-1], a, b)
            pts.pop()
        pts += [a, b]
        lvl = 1 - lvl
    return pts


def _meet(p0, p1, q0, q1):
    """Intersection point of segment lines p0-p1 and q0-q1 (a rising and a falling ramp)."""
    sp = (p1[1] - p0[1]) / (p1[0] - p0[0])
    sq = (q1[1] - q0[1]) / (q1[0] - q0[0])
    t = (q0[1] - p0[1] + sp * p0[0] - sq * q0[0]) / (sp - sq)
    return (t, p0[1] + sp * (t - p0[0]))


SINGLE = (dict(d="D", q="Q", src="vd", qcol="q", icol="id"),)


def bits(cfg):
    """The bits of the cell under test (sim.Layout.bits); one bit D/Q when cfg names none."""
    return cfg.get("bits") or SINGLE


def init_waves(cfg, q0, d_toggles=(), clk0=0, clk_toggles=(), rb=(), sb=(), d_bits=None):
    """Waves of one run: Q set to q0 by a set/reset pulse ending at init_ns, then the given toggles;
    every D toggles as d_toggles, or bit i as d_bits[i] when given."""
    s0 = cfg["async_slew"]
    rel = [(cfg["init_ns"], s0)]
    rb_t = (rel if q0 == 0 else []) + list(rb)
    sb_t = (rel if q0 == 1 else []) + list(sb)
    waves = dict(vclk=wave(cfg, clk0, clk_toggles), vrb=wave(cfg, 0 if q0 == 0 else 1, rb_t),
                 vsb=wave(cfg, 1 if q0 == 0 else 0, sb_t))
    for i, b in enumerate(bits(cfg)):
        waves[b["src"]] = wave(cfg, q0, d_toggles if d_bits is None else d_bits[i])
    return waves


def set_d(cfg, waves, level):
    """Every D at a constant level from the start."""
    for b in bits(cfg):
        waves[b["src"]] = wave(cfg, level, [])
    return waves


def crossings(t, v, level):
    """All crossing times of v through level: list of (time, +1 rising / -1 falling)."""
    s = np.sign(v - level)
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    out = []
    for i in idx:
        tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        out.append((tc, 1 if v[i + 1] > v[i] else -1))
    return out


def first_cross(t, v, level, direction, after):
    """First crossing of level in direction (+1/-1) at or after time `after`, or None."""
    for tc, d in crossings(t, v, level):
        if tc >= after and d == direction:
            return tc
    return None


def out_event(cfg, w, direction, after, qcol="q"):
    """Delay point (50 %) and transition (20-80 %) of Q's (column qcol) first transition after `after`."""
    vdd, t, q = cfg["vdd"], w["time"], w[qcol]
    t50 = first_cross(t, q, vdd * cfg["delay_pct"] / 100, direction, after)
    if t50 is None:
        return None, None
    lo, hi = vdd * cfg["slew_low_pct"] / 100, vdd * cfg["slew_high_pct"] / 100
    ta = first_cross(t, q, lo if direction > 0 else hi, direction, after)
    tb = first_cross(t, q, hi if direction > 0 else lo, direction, after)
    tr = (tb - ta) / cfg["slew_derate"] if ta is not None and tb is not None else None
    return t50, tr


def tstop(cfg, extra=0.0):
    """End of a run: the measured edge, any extra time, then the tail."""
    return cfg["edge_ns"] + extra + cfg["tail_ns"]


def run(sim, cfg, waves, load, stop, tmax=None):
    """One transient through the worker's ngspice."""
    return sim.run(waves, load, stop, tmax or cfg["tmax_ns"])


def bit_events(cfg, w, direction, after, t_ref, what):
    """[(delay from t_ref, transition)] of every bit's Q (its first transition after `after`)."""
    out = []
    for b in bits(cfg):
        t50, tr = out_event(cfg, w, direction, after, b["qcol"])
        if t50 is None:
            raise ValueError(f"no {b['q']} {what}")
        out.append((t50 - t_ref, tr))
    return out


def clk_q(sim, cfg, edge, qdir, slew, load):
    """CLK->Q arc of every bit: [(delay, transition)] for CLK edge 'rise'/'fall', Q direction 'rise'/'fall'."""
    te, q0 = cfg["edge_ns"], 0 if qdir == "rise" else 1
    w = run(sim, cfg, init_waves(cfg, q0, [(te - cfg["d_early_ns"], cfg["async_slew"])],
                                 clk0=0 if edge == "rise" else 1, clk_toggles=[(te, slew)]),
            load, tstop(cfg))
    return bit_events(cfg, w, 1 if qdir == "rise" else -1, te - full_ramp(cfg, slew), te,
                      f"{qdir} after CLK {edge} (slew {slew}, load {load})")


def async_q(sim, cfg, pin, slew, load):
    """SET_B->Q (Q rises) or RESET_B->Q (Q falls) arc of every bit with CLK low and D = old Q:
    [(delay, transition)]."""
    te = cfg["edge_ns"]
    q0 = 0 if pin == "SET_B" else 1
    kw = {"sb" if pin == "SET_B" else "rb": [(te, slew)]}
    w = run(sim, cfg, init_waves(cfg, q0, **kw), load, tstop(cfg))
    return bit_events(cfg, w, 1 if q0 == 0 else -1, te - full_ramp(cfg, slew), te,
                      f"change after {pin} falls (slew {slew}, load {load})")


def held_glitch(cfg, w, level, after, qcol="q"):
    """Largest excursion (fraction of VDD) of Q (column qcol) from a held logic level after time `after`."""
    m = w["time"] >= after
    return float(np.max(np.abs(w[qcol][m] - level * cfg["vdd"]))) / cfg["vdd"]


def pushout_metric(cfg, w, q_to, t_ref_edge, ref_delay, after, qcol="q"):
    """Search metric of one run: <= 0 passes, inf fails. Q (column qcol) must reach q_to within the
    push-out, come within glitch_pct of the rail and then stay within 2 x glitch_pct of it."""
    direction = 1 if q_to == 1 else -1
    t50, _ = out_event(cfg, w, direction, after, qcol)
    if t50 is None:
        return INF, None
    g = cfg["glitch_pct"] / 100
    settle = first_cross(w["time"], w[qcol], cfg["vdd"] * (1 - g if q_to else g), direction, t50)
    if settle is None or held_glitch(cfg, w, q_to, settle, qcol) > 2 * g:
        return INF, t50 - t_ref_edge      # never settled, or moved back after settling
    d = t50 - t_ref_edge
    if ref_delay is None:
        return 0.0, d
    return d / ref_delay - (1 + cfg["pushout_pct"] / 100), d


def _try(cfg, memo, x, what):
    """A search's metric at x (asked of the driver by yielding x, once: memoized), count-limited."""
    if x not in memo:
        if len(memo) >= cfg["search_runs"]:
            raise ValueError(f"{what}: no bracket within {cfg['search_runs']:g} runs")
        memo[x] = yield x
    return memo[x]


def bracket(cfg, memo, guess, what):
    """(x_fail, x_pass) around the threshold: stepping out from a guess, doubling the step (a generator
    of the x to try, see search_steps)."""
    lo, hi, step = cfg["search_lo"], cfg["search_hi"], cfg["search_step"]
    x = min(max(guess, lo), hi)
    if (yield from _try(cfg, memo, x, what)) <= 0:
        while True:
            f = x - step
            if f <= lo:
                if (yield from _try(cfg, memo, lo, what)) <= 0:
                    raise ValueError(f"{what}: passes already at {lo} ns: widen search_lo")
                return lo, x
            if (yield from _try(cfg, memo, f, what)) > 0:
                return f, x
            x, step = f, 2 * step
    while True:
        p = x + step
        if p >= hi:
            if (yield from _try(cfg, memo, hi, what)) > 0:
                raise ValueError(f"{what}: fails even at {hi} ns")
            return x, hi
        if (yield from _try(cfg, memo, p, what)) <= 0:
            return x, p
        x, step = p, 2 * step


def search_steps(cfg, what, guess, interp=True):
    """The search of search() as a generator: yields each x to try, is sent its metric, returns the
    result (so that several searches can share runs, see drive_many)."""
    memo = {}
    lo, hi = yield from bracket(cfg, memo, guess, what)
    g_lo, g_hi = memo[lo], memo[hi]
    side, bisect = 0, not (interp and math.isfinite(g_lo))
    while len(memo) < cfg["search_runs"] and hi - lo >= cfg["search_res"]:
        width = hi - lo
        if not bisect and math.isfinite(g_lo):
            x = hi - g_hi * (hi - lo) / (g_hi - g_lo)
            x = min(max(x, lo + 0.01 * width), hi - 0.01 * width)
        else:
            x = 0.5 * (lo + hi)
        gx = yield from _try(cfg, memo, x, what)
        if abs(gx) <= cfg["search_tol"]:
            return x
        if gx > 0:
            lo, g_lo = x, gx
            if side == -1:
                g_hi *= 0.5
            side = -1
        else:
            hi, g_hi = x, gx
            if side == 1 and math.isfinite(g_lo):
                g_lo *= 0.5
            side = 1
        bisect = not interp or (hi - lo) > 0.5 * width
    if interp and math.isfinite(g_lo) and g_lo > g_hi:
        return hi - g_hi * (hi - lo) / (g_hi - g_lo)
    return hi


def search(cfg, metric, what, guess, interp=True):
    """Smallest x that passes (metric(x) <= 0), larger x being safer: count-limited search.

    metric(x) returns a number (inf for a functional failure). After bracketing from the guess,
    steps are Illinois false position while both ends are finite and the bracket at least
    halves, else bisection (always bisection if not interp: a pass/fail metric).
    The result is interpolated between the last failing and passing points (interp only).
    """
    return drive_many([search_steps(cfg, what, guess, interp)], lambda xs: {0: metric(xs[0])})[0]


def drive_many(gens, evaluate):
    """Run search generators in lockstep: at each step evaluate({i: x}) of the searches still running
    (one transient for all of them) returns {i: metric}; the results in order."""
    out, todo = {}, {}
    for i, g in enumerate(gens):
        try:
            todo[i] = next(g)
        except StopIteration as e:
            out[i] = e.value
    while todo:
        got, nxt = evaluate(dict(todo)), {}
        for i in todo:
            try:
                nxt[i] = gens[i].send(got[i])
            except StopIteration as e:
                out[i] = e.value
        todo = nxt
    return [out[i] for i in range(len(gens))]


def predict(done, slews):
    """Next value of a row from the ones before it: linear in slew from the last two, else the last."""
    if len(done) >= 2:
        s0, s1, s2 = slews[len(done) - 2], slews[len(done) - 1], slews[len(done)]
        return done[-1] + (done[-1] - done[-2]) * (s2 - s1) / (s1 - s0)
    return done[-1]


def chain(cfg, metrics, what, slews, guesses=None, interp=True):
    """Searches of one table row in order; each starts from a guess (given, or predicted)."""
    return [r[0] for r in chain_many(cfg, [lambda xs, m=m: {0: m(xs[0])} for m in metrics], what, slews,
                                     None if guesses is None else [[g] for g in guesses], interp, 1)]


def chain_many(cfg, evals, what, slews, guesses=None, interp=True, n=None):
    """Searches of one table row in order, for n bits at once (default: the cell's bits): search k of
    every bit runs in lockstep through evals[k]({bit: x}) -> {bit: metric}; each starts from a guess
    (guesses[k][bit], or predicted from the bit's results before). [search][bit] results."""
    n = n or len(bits(cfg))
    out = []
    for k, (ev, w) in enumerate(zip(evals, what)):
        gens = []
        for i in range(n):
            done = [r[i] for r in out]
            if guesses is not None:
                guess, c = guesses[k][i], dict(cfg, search_step=cfg["search_step_chain"])
            elif done:
                guess, c = predict(done, slews), dict(cfg, search_step=cfg["search_step_chain"])
            else:
                guess, c = cfg["search_guess"], cfg
            gens.append(search_steps(c, w if n == 1 else f"{w} [bit {i}]", guess, interp))
        out.append(drive_many(gens, ev))
    return out


def shared(evaluate, n):
    """metric(x) of a shared pin's criterion: every bit at the same x, the worst bit's metric."""
    return lambda x: max(evaluate({i: x for i in range(n)}).values())


def pushout_eval(sim, cfg, waves_of, load, q0, edge_of, slew, state):
    """evaluate({bit: x}) of a push-out criterion: one run of waves_of({bit: x}); each bit's metric
    against its reference delay, taken (once, kept in state) with every bit at x = search_hi."""
    def delays(xs, refs):
        w = run(sim, cfg, waves_of(xs), load, tstop(cfg, max(abs(x) for x in xs.values())))
        out = {}
        for i, x in xs.items():
            te = edge_of(x)
            out[i] = pushout_metric(cfg, w, 1 - q0, te, refs and refs[i], te - full_ramp(cfg, slew),
                                    bits(cfg)[i]["qcol"])
        return out

    def evaluate(xs):
        if "ref" not in state:
            got = delays({i: cfg["search_hi"] for i in range(len(bits(cfg)))}, None)
            if any(d is None or g > 0 for g, d in got.values()):
                raise ValueError(f"no reference Q transition at {cfg['search_hi']} ns")
            state["ref"] = {i: d for i, (g, d) in got.items()}
        return {i: g for i, (g, _) in delays(xs, state["ref"]).items()}
    return evaluate


def pushout_fn(sim, cfg, waves_of, load, q0, edge_of, slew, state):
    """metric(x) of a push-out criterion of a shared pin: every bit must pass (the worst bit's metric)."""
    return shared(pushout_eval(sim, cfg, lambda xs: waves_of(next(iter(xs.values()))), load, q0, edge_of,
                               slew, state), len(bits(cfg)))


def seq_eval(sim, cfg, kind, edge, ddir, clk_slew, d_slew, state):
    """evaluate({bit: x}) for setup or hold of each bit's D at a CLK edge; x is that bit's setup or hold
    time (ns); a bit not in the step keeps its D at the old value."""
    te, early = cfg["edge_ns"], cfg["d_early_ns"]
    clk0 = 0 if edge == "rise" else 1
    q0 = (0 if ddir == "rise" else 1) if kind == "setup" else (1 if ddir == "rise" else 0)

    def toggles(x):
        return [(te - x, d_slew)] if kind == "setup" else [(te - early, d_slew), (te + x, d_slew)]

    def waves_of(xs):
        d_bits = [toggles(xs[i]) if i in xs else [] for i in range(len(bits(cfg)))]
        return init_waves(cfg, q0, clk0=clk0, clk_toggles=[(te, clk_slew)], d_bits=d_bits)
    return pushout_eval(sim, cfg, waves_of, cfg["constraint_load"], q0, lambda x: te, clk_slew, state)


def constraint_table(sim, cfg, kind, edge, ddir):
    """Setup or hold tables of every bit's D (constrained direction ddir) at a CLK edge:
    [bit][clk slew][d slew] (ns)."""
    cs = cfg["constraint_slews"]
    tabs = [[] for _ in bits(cfg)]
    for a in cs:
        state = {}
        evals = [seq_eval(sim, cfg, kind, edge, ddir, a, b, state) for b in cs]
        what = [f"{kind} D {ddir} at CLK {edge} (slews {a}/{b})" for b in cs]
        if tabs[0]:
            # a row after the first: the row above shifted by the change of the first column
            first = chain_many(cfg, evals[:1], what[:1], cs, [[t[-1][0] for t in tabs]])[0]
            guesses = [[t[-1][j] + f - t[-1][0] for t, f in zip(tabs, first)] for j in range(1, len(cs))]
            rest = chain_many(cfg, evals[1:], what[1:], cs, guesses)
            for i, t in enumerate(tabs):
                t.append([first[i]] + [r[i] for r in rest])
        else:
            rows = chain_many(cfg, evals, what, cs)
            for i, t in enumerate(tabs):
                t.append([r[i] for r in rows])
    return tabs


def recovery_metric(sim, cfg, pin, edge, clk_slew):
    """metric(x): SET_B/RESET_B released x ns before a CLK edge; every Q must follow D within push-out."""
    te, s = cfg["edge_ns"], cfg["async_slew"]
    q0 = 0 if pin == "RESET_B" else 1
    key = "vrb" if pin == "RESET_B" else "vsb"

    def waves_of(x):
        waves = init_waves(cfg, q0, clk0=0 if edge == "rise" else 1, clk_toggles=[(te, clk_slew)])
        set_d(cfg, waves, 1 - q0)                   # D at the new value from the start
        waves[key] = wave(cfg, 0, [(te - x, s)])    # asserted from the start, released at te - x
        return waves
    return pushout_fn(sim, cfg, waves_of, cfg["constraint_load"], q0, lambda x: te, clk_slew, {})


def removal_metric(sim, cfg, pin, edge, clk_slew):
    """metric(x): SET_B/RESET_B released x ns after a CLK edge; every Q must keep its forced value."""
    te, s = cfg["edge_ns"], cfg["async_slew"]
    q0 = 0 if pin == "RESET_B" else 1
    key = "vrb" if pin == "RESET_B" else "vsb"

    def metric(x):
        waves = init_waves(cfg, q0, clk0=0 if edge == "rise" else 1, clk_toggles=[(te, clk_slew)])
        set_d(cfg, waves, 1 - q0)                   # D at the other value from the start
        waves[key] = wave(cfg, 0, [(te + x, s)])    # asserted from the start, released at te + x
        w = run(sim, cfg, waves, cfg["constraint_load"], tstop(cfg, max(x, 0)))
        return max(held_glitch(cfg, w, q0, cfg["init_ns"] + 0.5, b["qcol"]) for b in bits(cfg)) \
            - cfg["glitch_pct"] / 100
    return metric


def async_table(sim, cfg, kind, pin, edge):
    """Recovery or removal (ns) of SET_B/RESET_B at a CLK edge, one value a CLK slew (worst bit)."""
    fn = recovery_metric if kind == "recovery" else removal_metric
    cs = cfg["constraint_slews"]
    return chain(cfg, [fn(sim, cfg, pin, edge, a) for a in cs],
                 [f"{kind} {pin} at CLK {edge} (slew {a})" for a in cs], cs, interp=kind == "recovery")


def pulse_metric(sim, cfg, pin, level, slew, edges, q0=0):
    """metric(x): a pulse of `pin` at `level` (1 high, 0 low) x ns wide; every Q must change once and stay.

    CLK: D is at 1 - q0 from d_early_ns before the pulse and stays there; Q starts at q0 and must take
    D at the first edge of the pulse that loads Q (the opening edge of a cell that uses it, else the
    closing edge) within the push-out, then hold it through the other edge and to the end. A cell
    whose internal clock pulse (a pulsed latch) is cut short by a short CLK pulse fails when the cut
    pulse no longer writes its latch in time."""
    te, s = cfg["edge_ns"], cfg["async_slew"]
    if pin == "CLK":
        first = "rise" if level == 1 else "fall"
        at_first = first in edges      # Q changes at the opening edge if the cell uses it

        def waves_of(x):
            return init_waves(cfg, q0, [(te - cfg["d_early_ns"], s)], clk0=1 - level,
                              clk_toggles=[(te, slew), (te + x, slew)])
    else:
        q0, at_first = (0 if pin == "SET_B" else 1), True
        key = "sb" if pin == "SET_B" else "rb"

        def waves_of(x):
            return init_waves(cfg, q0, **{key: [(te, slew), (te + x, slew)]})
    return pushout_fn(sim, cfg, waves_of, cfg["constraint_load"], q0,
                      lambda x: te if at_first else te + x, slew, {})


def pulse_table(sim, cfg, pin, level, slews, edges):
    """Minimum pulse width (ns) of `pin` at `level`, one value a slew. CLK: the larger of the two
    widths at which the cell takes D = 1 (Q rises) and D = 0 (Q falls): the pulse must let the cell
    capture either value (a latch may need longer to write one of them)."""
    cfg = dict(cfg, search_lo=cfg["pulse_lo"])
    rows = []
    for q0 in ((0, 1) if pin == "CLK" else (None,)):
        rows.append(chain(cfg, [pulse_metric(sim, cfg, pin, level, a, edges, q0) for a in slews],
                          [f"min pulse width {pin} {'high' if level else 'low'}"
                           + ("" if q0 is None else f" Q {'rise' if q0 == 0 else 'fall'}") + f" (slew {a})"
                           for a in slews], slews))
    return [max(v) for v in zip(*rows)]


def charge(w, col, t0, t1):
    """Charge (pC) into the cell through source current column col over [t0, t1] ns."""
    m = (w["time"] >= t0) & (w["time"] <= t1)
    return -float(np.trapezoid(w[col][m], w["time"][m] * 1e-9)) * 1e12


def pin_cap(sim, cfg, pin, clk_level):
    """(rise, fall) input capacitance (pF) of a pin from the charge it draws over each ramp (a D pin:
    that D alone toggles, the other bits' D stay low)."""
    te, s, vdd = cfg["edge_ns"], cfg["cap_slew"], cfg["vdd"]
    dpins = [b["d"] for b in bits(cfg)]
    col = dict(CLK="iclk", SET_B="isb", RESET_B="irb", **{b["d"]: b["icol"] for b in bits(cfg)})[pin]
    t2 = te + 2.5
    if pin == "CLK":
        waves = init_waves(cfg, 0, clk0=clk_level, clk_toggles=[(te, s), (t2, s)])
        first_rise = clk_level == 0
    elif pin in dpins:
        waves = init_waves(cfg, 0, clk0=clk_level, d_bits=[[(te, s), (t2, s)] if d == pin else [] for d in dpins])
        first_rise = True
    else:
        q0 = 1 if pin == "SET_B" else 0      # Q already at the value the pin forces
        key = "vsb" if pin == "SET_B" else "vrb"
        waves = init_waves(cfg, q0, clk0=clk_level)
        waves[key] = wave(cfg, 1, [(te, s), (t2, s)])
        first_rise = False
    w = run(sim, cfg, waves, cfg["constraint_load"], t2 + 2.5)
    h = full_ramp(cfg, s) / 2
    c1 = abs(charge(w, col, te - h, t2 - h)) / vdd
    c2 = abs(charge(w, col, t2 - h, t2 + 2.4)) / vdd
    return (c1, c2) if first_rise else (c2, c1)


def supply_energy(cfg, w, t0, t1):
    """Energy (pJ) drawn from VPWR and VPB over [t0, t1] ns, less the quiet current before t0."""
    vdd = cfg["vdd"]
    i = -(w["ivpwr"] + w["ivpb"])
    t = w["time"]
    quiet = (t >= t0 - 1.0) & (t <= t0 - 0.1)
    i0 = float(np.mean(i[quiet])) if np.any(quiet) else 0.0
    m = (t >= t0) & (t <= t1)
    return vdd * float(np.trapezoid(i[m] - i0, t[m] * 1e-9)) * 1e12


def clk_energy(sim, cfg, slew, q0):
    """(rise, fall) internal energy (pJ) a CLK edge with every D = Q = q0 (no Q changes): the cell's."""
    te, t2 = cfg["edge_ns"], cfg["edge_ns"] + 2.5
    w = run(sim, cfg, init_waves(cfg, q0, clk0=0, clk_toggles=[(te, slew), (t2, slew)]),
            cfg["constraint_load"], t2 + 2.5)
    h = full_ramp(cfg, slew) / 2
    return supply_energy(cfg, w, te - h, t2 - h - 0.2), supply_energy(cfg, w, t2 - h, t2 + 2.3)


def leakage(sim, cfg, state):
    """Leakage power (nW) in a state dict(CLK, D, Q, SET_B, RESET_B) of 0/1 (D and Q: of every bit) after
    a long quiet time."""
    s = cfg["async_slew"]
    q0 = state["Q"]
    toggles = [(cfg["edge_ns"], s)] if state["D"] != q0 else []
    waves = init_waves(cfg, q0, toggles, clk0=state["CLK"])
    if not state["SET_B"]:
        waves["vsb"] = wave(cfg, 0, [])
    if not state["RESET_B"]:
        waves["vrb"] = wave(cfg, 0, [])
    t1 = cfg["edge_ns"] + cfg["leak_settle_ns"]
    w = run(sim, cfg, waves, cfg["constraint_load"], t1 + cfg["leak_window_ns"], cfg["leak_tmax_ns"])
    m = w["time"] >= t1
    i = -(w["ivpwr"] + w["ivpb"])
    t = w["time"][m]
    return cfg["vdd"] * float(np.trapezoid(i[m], t * 1e-9)) / ((t[-1] - t[0]) * 1e-9) * 1e9
