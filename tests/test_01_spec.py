"""Gate 15: the block's spec (block/spec.tsv) against the SDC, the ORFS config and the STA script.

Passing case: the committed files. Failing cases, each in a copy: a changed clock period, a changed
late/early derate, a swapped corner-RC pair (in sta.tcl and in tech/corners.tsv), a max_capacitance
set in the SDC, a second clock, a value given by a variable, a missing rail-fix hook, a missing
double-height site. Bad input: a missing spec, a repeated key. The spec itself states the brief.
"""
import os
import shutil
import sys

import pytest

TOP = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(TOP, "block"))
sys.path.insert(0, os.path.join(TOP, "tools"))
import ardef_common as ac  # noqa: E402
import spec_check as sc  # noqa: E402

SPEC = os.path.join(TOP, "block", "spec.tsv")
SDC = os.path.join(TOP, "block", "constraint.sdc")
CONFIG = os.path.join(TOP, "block", "config.mk")
STA = os.path.join(TOP, "block", "sta.tcl")
CORNERS = os.path.join(TOP, "tech", "corners.tsv")
PLATFORM = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "sky130hd", "config.mk")


@pytest.fixture(scope="module")
def spec():
    """The committed spec."""
    return sc.read_spec(SPEC)


@pytest.fixture
def run():
    """A clean run folder for this test's copies (under build/block/)."""
    d = os.path.join(TOP, "build", "block", "test_01_spec")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    return d


def edited(src, run, old, new, count=1):
    """Copy src into run with old replaced by new (old must be there)."""
    text = open(src).read()
    assert text.count(old) >= count, f"{old!r} not in {src}"
    dst = os.path.join(run, os.path.basename(src))
    open(dst, "w").write(text.replace(old, new, count))
    return dst


def all_errors(spec, sdc=SDC, config=CONFIG, sta=STA, corners=CORNERS):
    """Every mismatch of the three comparisons."""
    return (sc.check_sdc(sdc, spec) + sc.check_config(config, spec, PLATFORM)
            + sc.check_sta(sta, spec, corners))


def test_spec_states_the_brief(spec):
    want = {"clock_name": "clk", "clock_port": "clk", "clock_period_ns": "10.0",
            "input_delay_ns": "2.0", "output_delay_ns": "2.0", "input_transition_ns": "0.1",
            "output_load_pf": "0.005", "derate_late": "1.05", "derate_early": "0.95",
            "max_transition_ns": "1.5", "max_capacitance": "liberty",
            "corner.tt.rc": "rules.openrcx.sky130A.nom.calibre",
            "corner.ss.rc": "rules.openrcx.sky130A.max.calibre",
            "corner.tt.kit": "sky130_fd_sc_hd__tt_025C_1v80.lib",
            "corner.ss.kit": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
            "corner.tt.ours": "ardef_sc__tt_027C_1v80.lib", "corner.ss.ours": "ardef_sc__ss_n40C_1v60.lib"}
    assert {k: spec.get(k) for k in want} == want


def test_committed_files_match_the_spec(spec):
    assert all_errors(spec) == []


def test_cli_passes_committed_files():
    import subprocess
    p = subprocess.run([sys.executable, os.path.join(TOP, "block", "spec_check.py")], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "0 mismatches" in p.stdout


def test_kit_holds_the_spec_files(spec):
    kit = ac.kit_dir()
    for c in ("tt", "ss"):
        assert os.path.isfile(os.path.join(kit, "libs.ref", "sky130_fd_sc_hd", "lib", spec[f"corner.{c}.kit"]))
        assert os.path.isfile(os.path.join(kit, "libs.tech", "openlane", spec[f"corner.{c}.rc"]))


def test_changed_period_fails(spec, run):
    errs = sc.check_sdc(edited(SDC, run, "-period 10.0", "-period 9.0"), spec)
    assert any("clock period 9.0" in e for e in errs), errs


def test_changed_late_derate_fails(spec, run):
    errs = sc.check_sdc(edited(SDC, run, "-late 1.05", "-late 1.06"), spec)
    assert any("derate -late 1.06" in e for e in errs), errs


def test_changed_early_derate_fails(spec, run):
    errs = sc.check_sdc(edited(SDC, run, "-early 0.95", "-early 0.94"), spec)
    assert any("derate -early 0.94" in e for e in errs), errs


def test_removed_derate_fails(spec, run):
    errs = sc.check_sdc(edited(SDC, run, "set_timing_derate -late 1.05", "# no late derate"), spec)
    assert any("set_timing_derate: found 0 times" in e for e in errs), errs


def test_swapped_rc_pair_in_sta_fails(spec, run):
    sta = edited(STA, run, "rc rules.openrcx.sky130A.nom.calibre", "rc rules.openrcx.sky130A.max.calibre")
    errs = sc.check_sta(sta, spec, CORNERS)
    assert any("sta corner tt rc" in e for e in errs), errs


def test_changed_rc_in_corners_tsv_fails(spec, run):
    tsv = edited(CORNERS, run, "tt_027C_1v80\ttt\t27\t1.80\tnom", "tt_027C_1v80\ttt\t27\t1.80\tmax")
    errs = sc.check_sta(STA, spec, tsv)
    assert any("corners.tsv tt_027C_1v80 rc=max" in e for e in errs), errs


def test_changed_kit_liberty_in_sta_fails(spec, run):
    sta = edited(STA, run, "kit sky130_fd_sc_hd__ss_n40C_1v60.lib", "kit sky130_fd_sc_hd__ss_100C_1v60.lib")
    errs = sc.check_sta(sta, spec, CORNERS)
    assert any("sta corner ss kit" in e for e in errs), errs


def test_derate_in_sta_script_fails(spec, run):
    sta = edited(STA, run, "  set_propagated_clock [all_clocks]", "  set_propagated_clock [all_clocks]\n  set_timing_derate -late 1.2")
    errs = sc.check_sta(sta, spec, CORNERS)
    assert any("derates belong to the SDC" in e for e in errs), errs


def test_max_capacitance_in_sdc_fails(spec, run):
    sdc = edited(SDC, run, "set_max_transition 1.5 [current_design]",
                 "set_max_transition 1.5 [current_design]\nset_max_capacitance 0.1 [current_design]")
    errs = sc.check_sdc(sdc, spec)
    assert any("set_max_capacitance" in e for e in errs), errs


def test_second_clock_fails(spec, run):
    sdc = edited(SDC, run, "create_clock -name clk -period 10.0 [get_ports clk]",
                 "create_clock -name clk -period 10.0 [get_ports clk]\ncreate_clock -name clk -period 5.0 [get_ports clk]")
    errs = sc.check_sdc(sdc, spec)
    assert any("create_clock: found 2 times" in e for e in errs), errs


def test_value_by_variable_is_refused(spec, run):
    sdc = edited(SDC, run, "set_input_delay  2.0", "set_input_delay  $io_delay")
    errs = sc.check_sdc(sdc, spec)
    assert any("not a literal number" in e for e in errs), errs


def test_changed_load_and_transition_fail(spec, run):
    sdc = edited(SDC, run, "set_load 0.005", "set_load 0.05")
    assert any("set_load 0.05" in e for e in sc.check_sdc(sdc, spec))
    sdc = edited(SDC, run, "set_input_transition 0.1", "set_input_transition 0.2")
    assert any("set_input_transition 0.2" in e for e in sc.check_sdc(sdc, spec))


def test_missing_rail_fix_hook_fails(spec, run):
    cfg = edited(CONFIG, run, "export PRE_PDN_TCL", "#export PRE_PDN_TCL")
    errs = sc.check_config(cfg, spec, PLATFORM)
    assert any("PRE_PDN_TCL" in e for e in errs), errs


@pytest.mark.parametrize("hook", ["POST_PDN_TCL", "PDN_TCL"])
def test_missing_stripe_hook_fails(spec, run, hook):
    # without them our cells are not under the grid's stripes (issue 5)
    cfg = edited(CONFIG, run, f"export {hook} ", f"#export {hook} ")
    errs = sc.check_config(cfg, spec, PLATFORM)
    assert any(hook in e for e in errs), errs


def test_missing_additional_site_fails(spec, run):
    cfg = edited(CONFIG, run, "export ADDITIONAL_SITES = ardef_sc_dbl", "export ADDITIONAL_SITES =")
    errs = sc.check_config(cfg, spec, PLATFORM)
    assert any("ADDITIONAL_SITES" in e for e in errs), errs


def test_changed_flow_rc_fails(spec, run):
    cfg = edited(CONFIG, run, "rules.openrcx.sky130A.nom.calibre", "rules.openrcx.sky130A.max.calibre")
    errs = sc.check_config(cfg, spec, PLATFORM)
    assert any("RCX_RULES" in e for e in errs), errs


def test_cli_fails_on_a_changed_copy(run):
    import subprocess
    sdc = edited(SDC, run, "-period 10.0", "-period 12.0")
    p = subprocess.run([sys.executable, os.path.join(TOP, "block", "spec_check.py"), "--sdc", sdc],
                       capture_output=True, text=True)
    assert p.returncode == 1 and "clock period 12.0" in p.stdout, p.stdout + p.stderr


def test_missing_spec_is_named(run):
    missing = os.path.join(run, "nospec.tsv")
    with pytest.raises(ac.ArdefError, match="nospec.tsv"):
        sc.read_spec(missing)


def test_repeated_key_is_an_error(run):
    bad = os.path.join(run, "spec.tsv")
    shutil.copy(SPEC, bad)
    with open(bad, "a") as f:
        f.write("clock_period_ns\t5.0\tagain\n")
    with pytest.raises(ac.ArdefError, match="clock_period_ns"):
        sc.read_spec(bad)
