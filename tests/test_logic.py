"""Known-answer tests of the logic bench (tools/logic_bench.py): on a copy of the files it reads, it
must count 0 on the design as it is and the exact count on each planted slip (the fault patch, a
wrong cell in the chain, a floating output, a reset driver that leaves X), and must exit non-zero,
printing no figure, where a check can't run (a compile error, a bench that stops early, a cell pin
on the wrong net, no netlist). Cases written for these tests are in tests/cases/logic_*."""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
NETLIST = os.path.join("build", "netlists", "gain_decoder.spice")
FIGURES = ("failures", "unknown_outputs", "rtl_failures", "rtl_unknown_outputs",
           "chain_failures", "chain_unknown_outputs")


@pytest.fixture(scope="module")
def netlist():
    """The chain's decoder netlist, made by the Makefile's rule where it is not built yet."""
    path = os.path.join(ROOT, NETLIST)
    if not os.path.isfile(path):
        subprocess.run(["make", NETLIST], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return path


@pytest.fixture
def copy(tmp_path, netlist):
    """A copy of what the bench reads: rtl/, tb/, the script, the fault patch and the netlist."""
    for d in ("rtl", "tb"):
        shutil.copytree(os.path.join(ROOT, d), tmp_path / d)
    (tmp_path / "tools").mkdir()
    shutil.copy(os.path.join(ROOT, "tools", "logic_bench.py"), tmp_path / "tools")
    (tmp_path / "build" / "netlists").mkdir(parents=True)
    shutil.copy(netlist, tmp_path / NETLIST)
    return tmp_path


def bench(copy):
    env = dict(os.environ, SIGNOFF_DIR=str(copy / "run"))
    r = subprocess.run([sys.executable, "tools/logic_bench.py"], cwd=copy, env=env,
                       capture_output=True, text=True, timeout=120)
    figs = {m.group(1): int(m.group(2))
            for m in re.finditer(r"^(\w+) = (\d+)$", r.stdout, re.M)}
    return r.returncode, figs, r.stderr


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new))


def test_design_passes(copy):
    rc, figs, err = bench(copy)
    assert rc == 0, err
    assert figs == {f: 0 for f in FIGURES}
    cells = (copy / "run" / "gain_decoder_cells.v").read_text()
    for cell in ("or2_1", "nor2_1", "buf_1", "inv_1", "and2_1", "nand2_1"):
        assert f"sg13g2_{cell} " in cells


def test_fault_patch_is_counted(copy):
    subprocess.run(["patch", "-p1", "-i", os.path.join(ROOT, "tests", "faults", "logic_en3_or.patch")],
                   cwd=copy, check=True, stdout=subprocess.DEVNULL)
    rc, figs, err = bench(copy)
    assert rc == 0, err
    # en3 and en3b wrong at codes 1 and 2, each checked 8 times (4 pairs from it, 4 to it)
    assert figs["failures"] == figs["rtl_failures"] == 32
    assert figs["chain_failures"] == 0 and figs["unknown_outputs"] == 0


def test_wrong_cell_in_chain_is_counted(copy):
    # en3b's NAND drawn as an AND: en3b equals en3 at every one of the 32 vectors
    edit(copy / NETLIST, "x6 EN3B G0 G1 VDD VSS sg13g2_nand2_1", "x6 EN3B G0 G1 VDD VSS sg13g2_and2_1")
    rc, figs, err = bench(copy)
    assert rc == 0, err
    assert figs["chain_failures"] == figs["failures"] == 32
    assert figs["rtl_failures"] == 0


def test_floating_output_is_counted(copy):
    shutil.copy(os.path.join(CASES, "logic_gain_decoder_floating.sv"), copy / "rtl" / "gain_decoder.sv")
    rc, figs, err = bench(copy)
    assert rc == 0, err
    assert figs["rtl_failures"] == 32 and figs["rtl_unknown_outputs"] == 8
    assert figs["unknown_outputs"] == 8 and figs["chain_unknown_outputs"] == 0


def test_reset_driver_leaving_x_is_counted(copy):
    shutil.copy(os.path.join(CASES, "logic_reset_drives_x_tb.sv"), copy / "tb" / "gain_decoder_reset_tb.sv")
    rc, figs, err = bench(copy)
    assert rc == 0, err
    assert figs["rtl_unknown_outputs"] == 16 and figs["chain_unknown_outputs"] == 16
    assert figs["unknown_outputs"] == 32 and figs["failures"] == 0


def no_figure_and_fails(copy, says):
    rc, figs, err = bench(copy)
    assert rc != 0
    assert figs == {}
    assert says in err


def test_compile_error_fails(copy):
    edit(copy / "rtl" / "gain_decoder.sv", "assign en2  = g1;", "assign en2  = g1")
    no_figure_and_fails(copy, "exited")


def test_bench_that_stops_early_fails(copy):
    edit(copy / "tb" / "gain_decoder_tb.sv", "    for (from = 0; from < 4;", "    $finish;\n    for (from = 0; from < 4;")
    no_figure_and_fails(copy, "did not finish")


def test_fewer_checks_fail(copy):
    edit(copy / "tb" / "gain_decoder_reset_tb.sv", "code < 4", "code < 3")
    no_figure_and_fails(copy, "36 checks made, 48 expected")


def test_power_pin_on_wrong_net_fails(copy):
    edit(copy / NETLIST, "x3 EN2 G1 VDD VSS sg13g2_buf_1", "x3 EN2 G1 VSS VDD sg13g2_buf_1")
    no_figure_and_fails(copy, "pin VDD on VSS")


def test_missing_netlist_fails(copy):
    os.remove(copy / NETLIST)
    no_figure_and_fails(copy, "make netlist")
