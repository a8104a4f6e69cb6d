"""Golden model of the ARDEF self-checking counter: the modified up-counter of Ribas et al.
(../shared/reference/001_e812393bf52040aa.txt, section III, lines 48-52; Table III at lines 62-90,
Table IV at lines 59-61 and 91-100),
rebuilt for a DUAL-EDGE flip-flop with active-low asynchronous set/reset (set wins).

Pure Python, no simulator: the step schedule, the expected state after every step,
and the coverage tables (a) steady states, (b) single-input output transitions,
(c) single-input changes that must leave Q unchanged, computed from any trace of
measured (or expected) states.  Counter bit 1 is the least significant bit.

A multi-bit cell (bits from its pins, tools/ardef_common.cell_pins) holds several counter bits in
one instance, and those bits share the instance's SET_B and RESET_B: the Layout says which
(instance, cell bit) holds each counter bit, and the schedule drives set/reset per instance.
"""
import os
import sys
from itertools import product

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from ardef_common import ArdefError  # noqa: E402

N_BITS = 4          # counter bits (the paper uses 5; 4 reach every row)
INPUTS = ("S", "R", "CLK", "D")   # S/R = set/reset ASSERTED (SET_B/RESET_B low), as in the paper


class Layout:
    """Counter bit i (0-based) sits in instance i mod m, cell bit i // m (m = n / bits a cell): the
    jump S[4,2] R[3,1] (Table III) then never sets and resets bits of one instance together."""

    def __init__(self, bits=(("D", "Q"),), n=N_BITS):
        self.bits, self.n = [tuple(b) for b in bits], n
        nb = len(self.bits)
        if nb < 1 or n % nb or n // nb < 2:
            raise ArdefError(f"a cell of {nb} bits does not fit the {n}-bit counter: it needs at least two "
                             f"instances holding {n} bits together (cells of 1 or {n // 2} bits)")
        self.m = n // nb

    def inst(self, i):
        """Instance (0-based) of counter bit i (0-based)."""
        return i % self.m

    def pos(self, i):
        """Cell bit (0-based, the order of cell_pins bits) of counter bit i."""
        return i // self.m

    def members(self, j):
        """Counter bits (0-based) held by instance j, in cell-bit order."""
        return [i for i in range(self.n) if self.inst(i) == j]

    def label(self, i):
        """Fn of counter bit i in the coverage tables: the instance, and its Q pin for a multi-bit cell."""
        j = str(self.inst(i) + 1)
        return j if len(self.bits) == 1 else f"{j}.{self.bits[self.pos(i)][1]}"

    def hold_count(self, p, start):
        """First count from start (counting up, wrapping) where the lowest counter bit c of cell bit p
        holds 1 against D = 0 and the next one (same cell bit, m >= 2) holds 0 against D = 1: counter
        bits 1..c all 1, bit c+1 = 0."""
        c = p * self.m
        mask, want = (1 << (c + 2)) - 1, (1 << (c + 1)) - 1
        for k in range(2 ** self.n):
            v = (start + k) % 2 ** self.n
            if v & mask == want:
                return v
        raise ArdefError(f"no hold count for cell bit {p}")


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
    """Builds the step list: each step changes ONE input class (CLK, or some S/R lines) or holds.
    Set and reset are lines of the instances (layout); a step records them per counter bit too."""

    def __init__(self, n=N_BITS, hold=1e-3, layout=None):
        self.layout = layout or Layout(n=n)
        self.n, self.hold = self.layout.n, hold
        self.clk = 0
        self.sl = [0] * self.layout.m
        self.rl = [1] * self.layout.m   # IC: general reset asserted from t=0 (paper's IC column)
        self.q = (0,) * self.n
        self.steps = []
        self._add("IC", "ic", edge=False)

    def _add(self, name, kind, edge, dur=None):
        """Apply the current inputs to the golden model and record the step."""
        d = next_state_d(self.q)
        s = tuple(self.sl[self.layout.inst(i)] for i in range(self.n))
        r = tuple(self.rl[self.layout.inst(i)] for i in range(self.n))
        self.q = tuple(flop_next(self.q[i], d[i], s[i], r[i], edge) for i in range(self.n))
        self.steps.append(dict(index=len(self.steps), name=name, kind=kind, clk=self.clk,
                               s=s, r=r, sl=tuple(self.sl), rl=tuple(self.rl), q=self.q,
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

    def retention(self, clk):
        """One retention step per cell bit, each at its hold_count, all at CLK level clk."""
        for p in range(len(self.layout.bits)):
            self.count_to(self.layout.hold_count(p, count_of(self.q)))
            if self.clk != clk:
                raise ArdefError(f"hold of cell bit {p} falls at CLK {self.clk}, not {clk}")
            self.hold_clk()

    def _lines(self, bits):
        """Instances (0-based) of counter bits given 1-based."""
        return {self.layout.inst(i - 1) for i in bits}

    def async_set(self, name, set_on=(), set_off=(), reset_on=(), reset_off=()):
        """One asynchronous step: assert/release the set and reset of the instances holding the named
        counter bits (1-based); a multi-bit instance's other bits follow."""
        for j in self._lines(set_on):
            self.sl[j] = 1
        for j in self._lines(set_off):
            self.sl[j] = 0
        for j in self._lines(reset_on):
            self.rl[j] = 1
        for j in self._lines(reset_off):
            self.rl[j] = 0
        self._add(name, "async", edge=False)

    def jump(self, sets, resets):
        """The paper's jump: set some bits and reset others at once, then release (two steps)."""
        both = self._lines(sets) & self._lines(resets)
        if both:
            raise ArdefError(f"jump set {sets} reset {resets}: instance(s) "
                             f"{', '.join(f'F{j + 1}' for j in sorted(both))} would get set and reset at once")
        self.async_set(f"jump: set {sets} reset {resets}", set_on=sets, reset_on=resets)
        self.async_set("jump release", set_off=sets, reset_off=resets)

    def set_wins(self, i):
        """Exercise set-over-reset on the instance of counter bit i now and after one more CLK edge
        (9 steps)."""
        f = f"F{self.layout.inst(i - 1) + 1}"
        self.async_set(f"{f} reset on", reset_on=[i])
        self.async_set(f"{f} set on (reset on)", set_on=[i])
        self.async_set(f"{f} reset off (set on)", reset_off=[i])
        self.async_set(f"{f} reset on (set on)", reset_on=[i])
        self.async_set(f"{f} set off (reset on)", set_off=[i])
        self.edge()
        self.async_set(f"{f} set on (reset on)", set_on=[i])
        self.async_set(f"{f} set off (reset on)", set_off=[i])
        self.async_set(f"{f} reset off", reset_off=[i])


def build_schedule(hold=1e-3, layout=None):
    """The modified dual-edge up-counter sequence (4 bits; paper Table III adapted)."""
    sc = Schedule(N_BITS, hold, layout)
    sc.async_set("general reset off", reset_off=range(1, N_BITS + 1))
    sc.retention(clk=1)     # count 1 at CLK=1: Q1=1 and Q2=0 differ from their D (and so on for
                            # each further cell bit): latch L holds both values against D
    sc.count_to(7)          # lower bits 111 at CLK=1
    sc.set_wins(4)
    sc.count_to(5)          # 'state 1' of the paper, CLK=1
    sc.jump(sets=(2, 4), resets=(1, 3))      # -> 'state 2' (count 10), CLK high
    sc.retention(clk=0)     # count 13 at CLK=0: Q1=1, Q2=0 again: latch H holds both values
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


def coverage(trace, labels=None, only=None):
    """Rows reached by a trace [{s,r,clk,d,q} per step, tuples per counter bit]: first (step, Fn),
    Fn = labels[i] (default the counter bit i + 1); only: the counter bits (0-based) to count."""
    steady, events = {}, {}
    for k, st in enumerate(trace):
        for i in range(len(st["q"])):
            if only is not None and i not in only:
                continue
            fn = labels[i] if labels else i + 1
            row = (st["s"][i], st["r"][i], st["clk"], st["d"][i], st["q"][i])
            steady.setdefault(row, (k, fn))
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
            events.setdefault(ev, (k, fn))
    return steady, events


def summary(steady, events):
    """Counts reached / target for tables (a), (b), (c)."""
    su, tu, nu = steady_universe(), transition_universe(), nochange_universe()
    return dict(a=(sum(r in steady for r in su), len(su)),
                b=(sum(e in events for e in tu), len(tu)),
                c=(sum(e in events for e in nu), len(nu)))
