"""The one stimulus of the Verilog-vs-ngspice compare, in slots of SLOT_NS.

CLK toggles every CLK_SLOTS slots (first edge, rising, at slot CLK_SLOTS). D, SET_B and
RESET_B change only at slot starts that are not clock edges, so every change is at least one
slot away from every CLK edge. Q is sampled SAMPLE_AT of the way through every slot, i.e.
long after the change that opened the slot and before the next one.

A multi-bit cell (data pins D0, D1, ...) gets D's waveform on its even bits and its complement on
its odd bits (bit_waveforms()): neighbouring bits hold different data wherever the clock decides, so
bits swapped in a model or a netlist disagree; SET_B and RESET_B act on every bit alike.
"""

SLOT_NS = 4.0
SAMPLE_AT = 0.75
CLK_SLOTS = 4
INITIAL = {"D": 0, "SET_B": 1, "RESET_B": 0}

# (slot, signal, value, why); edges: rising at 4, 12, 20, ...; falling at 8, 16, 24, ...
EVENTS = [
    (2, "RESET_B", 1, "reset released while CLK low"),
    (3, "D", 1, "rising edge 4 takes 1; falling edge 8 keeps 1"),
    (9, "D", 0, "rising edge 12 takes 0"),
    (13, "D", 1, "falling edge 16 takes 1"),
    (17, "D", 0, "rising edge 20 takes 0"),
    (21, "D", 1, "falling edge 24 takes 1"),
    (25, "D", 0, "rising edge 28 takes 0"),
    (29, "D", 1, "D pulse while CLK high: Q must not follow"),
    (30, "D", 0, "falling edge 32 takes 0"),
    (33, "D", 1, "D pulse while CLK low: Q must not follow"),
    (34, "D", 0, "rising edge 36 takes 0"),
    (37, "SET_B", 0, "set while CLK high"),
    (38, "SET_B", 1, "set released while CLK high: Q stays 1 until falling edge 40 takes 0"),
    (41, "SET_B", 0, "set while CLK low, held over edges 44 (rise) and 48 (fall) with D=0"),
    (49, "SET_B", 1, "set released while CLK low: Q stays 1 until rising edge 52 takes 0"),
    (53, "D", 1, "falling edge 56 takes 1"),
    (57, "RESET_B", 0, "reset while CLK low, held over rising edge 60 with D=1"),
    (61, "RESET_B", 1, "reset released while CLK high: falling edge 64 takes 1"),
    (65, "RESET_B", 0, "reset while CLK low"),
    (66, "RESET_B", 1, "reset released while CLK low: rising edge 68 takes 1"),
    (69, "D", 0, "D low for the set+reset part"),
    (70, "RESET_B", 0, "reset while CLK high"),
    (71, "SET_B", 0, "set and reset together: set wins, held over falling edge 72"),
    (73, "SET_B", 1, "set released first, reset still low: Q=0"),
    (74, "RESET_B", 1, "reset released: Q stays 0"),
    (75, "D", 1, "rising edge 76 takes 1"),
    (77, "SET_B", 0, "set while CLK high"),
    (78, "RESET_B", 0, "set and reset together again"),
    (79, "D", 0, "falling edge 80 while both asserted: Q stays 1"),
    (81, "RESET_B", 1, "reset released first, set still low: Q=1"),
    (82, "SET_B", 1, "set released: Q stays 1 until rising edge 84 takes 0"),
    (85, "RESET_B", 0, "reset while CLK high, held over falling edge 88"),
    (86, "D", 1, "D=1 while reset held"),
    (89, "RESET_B", 1, "reset released one slot after falling edge 88: rising edge 92 takes 1"),
    (93, "D", 0, "D=0"),
    (94, "SET_B", 0, "set while CLK high"),
    (95, "SET_B", 1, "set released one slot before falling edge 96, which takes 0"),
    (97, "D", 1, "rising edge 100 takes 1"),
    (101, "D", 0, "falling edge 104 takes 0"),
    (106, "D", 0, "end"),
]
N_SLOTS = 108


def clk_at(slot):
    """CLK level during a slot: 0 before slot CLK_SLOTS, then toggling each CLK_SLOTS."""
    return (slot // CLK_SLOTS) % 2


def check():
    """Refuse a stimulus with a change on a clock edge or two changes of one signal in a slot."""
    seen = set()
    for slot, sig, _, _ in EVENTS:
        if slot % CLK_SLOTS == 0:
            raise ValueError(f"stimulus: {sig} changes at slot {slot}, a CLK edge")
        if (slot, sig) in seen:
            raise ValueError(f"stimulus: {sig} changes twice at slot {slot}")
        seen.add((slot, sig))
        if not 0 < slot < N_SLOTS:
            raise ValueError(f"stimulus: slot {slot} outside 1..{N_SLOTS - 1}")


def waveforms():
    """Per signal, the list of (slot, value) changes, CLK included, first entry at slot 0."""
    check()
    out = {s: [(0, v)] for s, v in INITIAL.items()}
    out["CLK"] = [(0, 0)] + [(k, clk_at(k)) for k in range(CLK_SLOTS, N_SLOTS, CLK_SLOTS)]
    for slot, sig, val, _ in sorted(EVENTS):
        if out[sig][-1][1] != val:
            out[sig].append((slot, val))
    return out


def bit_waveforms(dpins=("D",)):
    """waveforms() with D replaced by one waveform a data pin (in the same place): D itself on even
    bits, its complement on odd bits."""
    out = {}
    for sig, w in waveforms().items():
        if sig != "D":
            out[sig] = w
            continue
        for b, d in enumerate(dpins):
            out[d] = [(k, 1 - v) for k, v in w] if b % 2 else w
    return out


def levels(slot, dpins=("D",)):
    """Input levels during a slot (for the report); D: the data pins' levels side by side."""
    w = bit_waveforms(dpins)
    at = {s: [v for k, v in w[s] if k <= slot][-1] for s in w}
    return dict({s: at[s] for s in ("CLK", "SET_B", "RESET_B")}, D="".join(str(at[d]) for d in dpins))
