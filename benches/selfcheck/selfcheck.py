"""Self-checking functional proof of a dual-edge set/reset flip-flop (Ribas et al. section III,
../shared/reference/001_e812393bf52040aa.txt lines 48-52): generate the deck, run ngspice
once (one thread), write result.json and the coverage tables, optionally the unmet rows.

Exit: 0 the counter ran every step correctly, 1 a wrong state (the deck stopped there),
2 bad input, 3 the simulator failed.  With --expect-fail, 0 and 1 swap (planted fault)."""
import argparse
import json
import os
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "tools"))
sys.path.insert(0, HERE)
from ardef_common import ArdefError, atomic_write, check_kit, corner as get_corner, main_guard  # noqa: E402,E501
import deck  # noqa: E402
from deck import cell_layout, dual_edge_cell  # noqa: E402
import report  # noqa: E402
import sc_model  # noqa: E402

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset skywaterpdk\nset rndseed=1\n"


def prepare(run_dir, sched, netlist, cell, corner):
    """Fresh run folder with .spiceinit and the deck; old outputs removed."""
    os.makedirs(run_dir, exist_ok=True)
    for f in ("trace.txt", "result.txt", "result.json", "ngspice.log"):
        if os.path.exists(os.path.join(run_dir, f)):
            os.remove(os.path.join(run_dir, f))
    atomic_write(os.path.join(run_dir, ".spiceinit"), SPICEINIT)
    pdk_root, pdk = check_kit()
    deck.write_deck(os.path.join(run_dir, "selfcheck.cir"), sched, netlist, cell, corner, pdk_root, pdk)


def run_ngspice(run_dir):
    """Run the deck in its folder; return (exit code, seconds)."""
    t0 = time.time()
    with open(os.path.join(run_dir, "ngspice.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", "selfcheck.cir"], cwd=run_dir, stdout=log,
                             stderr=subprocess.STDOUT)
    return rc, time.time() - t0


def verdict(run_dir, rc, sched, vdd):
    """Combine ngspice's exit code, result.txt and the trace into one checked verdict dict."""
    status, k = deck.read_result(os.path.join(run_dir, "result.txt"))
    trace = deck.read_trace(os.path.join(run_dir, "trace.txt"), sched.n, vdd)
    if status == "PASS" and rc == 0 and k == len(sched.steps) and len(trace) == k:
        bad = [r["k"] for r in trace if r["q"] != sched.steps[r["k"]]["q"]]
        if not bad:
            return dict(status="pass", steps=k), trace
        return dict(status="error", message=f"deck passed but its trace disagrees at step {bad[0]}"), []
    if status == "FAIL" and rc == 1 and trace and trace[-1]["k"] == k:
        bad = [r["k"] for r in trace if r["q"] != sched.steps[r["k"]]["q"]]
        if bad != [k]:
            return dict(status="error", message=f"deck failed step {k} but its trace disagrees "
                        f"at steps {bad}"), []
        st = sched.steps[k]
        got = trace[-1]["qv"]
        msg = (f"wrong state at step {k} ({st['name']}): expected count {sc_model.count_of(st['q'])}"
               f" Q{sched.n}..Q1={''.join(map(str, reversed(st['q'])))}, measured Q{sched.n}..Q1 = "
               + " ".join(f"{v:.3f}" for v in reversed(got)) + " V")
        wrong = [i for i in range(sched.n) if trace[-1]["q"][i] != st["q"][i]]
        res = dict(status="fail", step=k, step_name=st["name"], step_kind=st["kind"], message=msg)
        if len(sched.layout.bits) > 1:      # a multi-bit cell: name the instance and pin of each wrong bit
            res["wrong_bits"] = [f"counter bit {i + 1} = F{sched.layout.label(i)}" for i in wrong]
            res["message"] += " (" + ", ".join(res["wrong_bits"]) + ")"
        return res, trace[:-1]
    ok = 0
    while ok < len(trace) and trace[ok]["q"] == sched.steps[trace[ok]["k"]]["q"]:
        ok += 1
    return dict(status="error", message=f"ngspice exit {rc}, result {status} {k}, "
                f"{len(trace)} trace lines (see {run_dir}/ngspice.log)"), trace[:ok]


def parse_args(argv):
    """Command line."""
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--cell", required=True, help="a cell of the list (cells/cells.tsv)")
    p.add_argument("--netlist", required=True, help="cell netlist (.subckt with the kit pins)")
    p.add_argument("--corner", default="tt_125C_1v80")
    p.add_argument("--run-dir", required=True)
    p.add_argument("--hold", type=float, default=1e-3, help="retention step length (s)")
    p.add_argument("--label", default="good", help="name of this run in reports")
    p.add_argument("--expect-fail", action="store_true", help="planted fault: pass only on a wrong state")
    p.add_argument("--unmet", help="reports/unmet.tsv to update with coverage below 100%%")
    return p.parse_args(argv)


def main(argv=None):
    """Generate, run, judge, report."""
    a = parse_args(argv)
    dual_edge_cell(a.cell)
    corner = get_corner(a.corner)
    if a.hold <= 0:
        raise ArdefError(f"--hold must be positive, got {a.hold}")
    sched = sc_model.build_schedule(hold=a.hold, layout=cell_layout(a.cell))
    prepare(a.run_dir, sched, a.netlist, a.cell, corner)
    rc, secs = run_ngspice(a.run_dir)
    res, trace = verdict(a.run_dir, rc, sched, corner["vdd"])
    res.update(cell=a.cell, corner=a.corner, netlist=os.path.abspath(a.netlist), label=a.label,
               hold_s=a.hold, seconds=round(secs, 1), total_steps=len(sched.steps))
    res["coverage"] = report.write_coverage(a.run_dir, trace, res, sched.layout)
    if len(sched.layout.bits) > 1:
        res["coverage_bits"] = report.bit_coverage(trace, sched.layout)
    atomic_write(os.path.join(a.run_dir, "result.json"), json.dumps(res, indent=1) + "\n")
    if a.unmet:
        report.update_unmet(a.unmet, a.cell, a.corner, res["coverage"])
    cov = res["coverage"]
    line = (f"selfcheck {a.label} {a.cell} {a.corner}: {res['status'].upper()}"
            f" ({secs:.0f} s); coverage steady {cov['a'][0]}/{cov['a'][1]},"
            f" transitions {cov['b'][0]}/{cov['b'][1]}, no-change {cov['c'][0]}/{cov['c'][1]}")
    print(line)
    if res["status"] != "pass":
        print(f"selfcheck {a.label}: {res['message']}")
    if res["status"] == "error":
        return 3
    failed = res["status"] == "fail"
    if a.expect_fail:
        if not failed:
            print(f"selfcheck {a.label}: planted fault NOT detected: the deck passed every step")
        return 0 if failed else 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main_guard(main))
