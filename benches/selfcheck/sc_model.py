"""Golden model of the ARDEF self-checking counter: the modified up-counter of Ribas et al.
(../shared/reference/001_e812393bf52040aa.txt, section III, lines 48-52; Table III at lines 62-90,
Table IV at lines 59-61 and 91-100),
rebuilt for a DUAL-EDGE flip-flop with active-low asynchronous set/reset (set wins).

Pure Python, no simulator: the step schedule, the expected state after every step,
and the coverage tables (a) steady states, (b) single-input output transitions,
(c) single-input changes that must leave Q unchanged, computed from any trace of
measured (or expected) states.  Instance 1 is the counter's least significant bit.
"""
from itertools import product

N_BITS = 4          # flip-flop instances in the counter (the paper uses 5; 4 reach every row)
INPUTS = ("S", "R", "CLK", "D")   # S/R = set/reset ASSERTED (SET_B/RESET_B low), as in the paper


def flop_next(q, d, s, r, edge):
    """Q of the cell after one step: set wins, then reset, then a CLK edge (either) loads D."""
    if s:
        return 1
    if r:
        return 0
    return d if edge else q


def next_state_d(q):
    """Counter next-state logic: D_i = Q_i xor (Q_1 & ... & Q_{i-1}), i.e. D = Q + 1."""
    d, carry = [], 1
    for qi in q:
        d.append(qi ^ carry)
        carry &= qi
    return tuple(d)


def count_of(q):
    """Counter value of a state tuple (instance 1 = LSB)."""
    return sum(b << i for i, b in enumerate(q))


class Schedule:
    """Builds the step list: each step changes ONE input class (CLK, or some S/R lines) or holds."""

    def __init__(self, n=N_BITS, hold=1e-3):
        self.n, self.hold = n, hold
        self.clk = 0
        self.s = [0] * n
        self.r = [1] * n      # IC: general reset asserted from t=0 (paper's IC column)
        self.q = (0,) * n
        self.steps = []
        self._add("IC", "ic", edge=False)

    def _add(self, name, kind, edge, dur=None):
        """Apply the current inputs to the golden model and record the step."""
        d = next_state_d(self.q)
        self.q = tuple(flop_next(self.q[i], d[i], self.s[i], self.r[i], edge) for i in range(self.n))
        self.steps.append(dict(index=len(self.steps), name=name, kind=kind, clk=self.clk,
                               s=tuple(self.s), r=tuple(self.r), q=self.q,
                               d=next_state_d(self.q), dur=dur))

    def edge(self):
        """One CLK edge (the counter counts on both)."""
        self.clk ^= 1
        self._add("CLK " + ("rise" if self.clk else "fall"), "clk", edge=True)

    def count_to(self, value):
        """Clock until the counter shows value (at most 2**n edges)."""
        for _ in range(2 ** self.n):
            if count_of(self.q) == value:
                return
            self.edge()
        raise ValueError(f"count {value} not reached")

    def hold_clk(self):
        """Retention step: no input changes for self.hold seconds (CLK stays at its level)."""
        self._add(f"hold CLK {'high' if self.clk else 'low'} {self.hold * 1e6:g} us", "hold",
                  edge=False, dur=self.hold)

    def async_set(self, name, set_on=(), set_off=(), reset_on=(), reset_off=()):
        """One asynchronous step: assert/release the named instances' set and reset (1-based)."""
        for i in set_on:
            self.s[i - 1] = 1
        for i in set_off:
            self.s[i - 1] = 0
        for i in reset_on:
            self.r[i - 1] = 1
        for i in reset_off:
            self.r[i - 1] = 0
        self._add(name, "async", edge=False)

    def jump(self, sets, resets):
        """The paper's jump: set some bits and reset others at once, then release (two steps)."""
        self.async_set(f"jump: set {sets} reset {resets}", set_on=sets, reset_on=resets)
        self.async_set("jump release", set_off=sets, reset_off=resets)

    def set_wins(self, i):
        """Exercise set-over-reset on instance i now and after one more CLK edge (9 steps)."""
        self.async_set(f"F{i} reset on", reset_on=[i])
        self.async_set(f"F{i} set on (reset on)", set_on=[i])
        self.async_set(f"F{i} reset off (set on)", reset_off=[i])
        self.async_set(f"F{i} reset on (set on)", reset_on=[i])
        self.async_set(f"F{i} set off (reset on)", set_off=[i])
        self.edge()
        self.async_set(f"F{i} set on (reset on)", set_on=[i])
        self.async_set(f"F{i} set off (reset on)", set_off=[i])
        self.async_set(f"F{i} reset off", reset_off=[i])


def build_schedule(hold=1e-3):
    """The modified dual-edge up-counter sequence (4 bits; paper Table III adapted)."""
    sc = Schedule(N_BITS, hold)
    sc.async_set("general reset off", reset_off=range(1, N_BITS + 1))
    sc.count_to(1)          # count 1 at CLK=1: Q1=1 and Q2=0 differ from their D
    sc.hold_clk()           # latch L holds both polarities against D
    sc.count_to(7)          # lower bits 111 at CLK=1
    sc.set_wins(4)
    sc.count_to(5)          # 'state 1' of the paper, CLK=1
    sc.jump(sets=(2, 4), resets=(1, 3))      # -> 'state 2' (count 10), CLK high
    sc.count_to(13)         # count 13 at CLK=0: Q1=1, Q2=0 again
    sc.hold_clk()           # latch H holds both polarities against D
    sc.count_to(15)         # lower bits 111 at CLK=0
    sc.set_wins(4)
    sc.count_to(5)          # 'state 1' again, now at CLK=0
    sc.jump(sets=(2, 4), resets=(1, 3))      # -> 'state 2', CLK low
    sc.count_to(15)
    sc.count_to(2)          # wrap-around 15 -> 0 at both CLK phases
    return sc


def steady_universe():
    """All steady states (S R CLK D Q) of the cell; with S and R both asserted Q=1 (set wins)."""
    rows = []
    for s, r in ((0, 0), (1, 0), (0, 1), (1, 1)):
        for clk, d in product((0, 1), (0, 1)):
            if s == 0 and r == 0:
                rows += [(s, r, clk, d, q) for q in (0, 1)]
            else:
                rows.append((s, r, clk, d, 1 if s else 0))
    return rows


def single_input_events():
    """Every single-input change from every steady state: (input, new value, S R CLK D Qprev, Q)."""
    out = []
    for (s, r, clk, d, q) in steady_universe():
        for inp in INPUTS:
            ns, nr, nclk, nd = s, r, clk, d
            if inp == "S":
                ns = 1 - s
            elif inp == "R":
                nr = 1 - r
            elif inp == "CLK":
                nclk = 1 - clk
            else:
                nd = 1 - d
            nq = flop_next(q, d, ns, nr, edge=(inp == "CLK"))
            new = {"S": ns, "R": nr, "CLK": nclk, "D": nd}[inp]
            out.append((inp, new, s, r, clk, d, q, nq))
    return out


def _event_order(e):
    """Sort key of an event row: by input (S, R, CLK, D), asserted/rising first, then context."""
    return (INPUTS.index(e[0]), -e[1], e[3], e[2], e[4], e[5], e[6])


def transition_universe():
    """Table (b): single-input changes that change Q."""
    return sorted((e for e in single_input_events() if e[6] != e[7]), key=_event_order)


def nochange_universe():
    """Table (c): single-input changes that must leave Q unchanged."""
    return sorted((e for e in single_input_events() if e[6] == e[7]), key=_event_order)


def coverage(trace):
    """Rows reached by a trace [{s,r,clk,d,q} per step, tuples per instance]: first (step, inst)."""
    steady, events = {}, {}
    for k, st in enumerate(trace):
        for i in range(len(st["q"])):
            row = (st["s"][i], st["r"][i], st["clk"], st["d"][i], st["q"][i])
            steady.setdefault(row, (k, i + 1))
            if k == 0:
                continue
            pv = trace[k - 1]
            before = dict(S=pv["s"][i], R=pv["r"][i], CLK=pv["clk"], D=pv["d"][i])
            after = dict(S=st["s"][i], R=st["r"][i], CLK=st["clk"], D=st["d"][i])
            direct = [x for x in ("S", "R", "CLK") if before[x] != after[x]]
            if len(direct) > 1:
                continue
            # a D change is a single-input event only when no direct input of the cell changed
            inp = direct[0] if direct else ("D" if before["D"] != after["D"] else None)
            if inp is None:
                continue
            ev = (inp, after[inp], before["S"], before["R"], before["CLK"], before["D"],
                  pv["q"][i], st["q"][i])
            events.setdefault(ev, (k, i + 1))
    return steady, events


def summary(steady, events):
    """Counts reached / target for tables (a), (b), (c)."""
    su, tu, nu = steady_universe(), transition_universe(), nochange_universe()
    return dict(a=(sum(r in steady for r in su), len(su)),
                b=(sum(e in events for e in tu), len(tu)),
                c=(sum(e in events for e in nu), len(nu)))
