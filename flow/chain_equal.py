"""The chain's kit-cell decoder against the flow's netlist, over every input code.

The chain simulates the subcircuit gain_decoder of xschem's netlists of design/gain_decoder.sch:
build/netlists/gain_decoder.spice, and its copy inside build/netlists/pilnoa.spice, which the
benches include. This types each out as structural Verilog, pins by the kit's SPICE pin order (the
logic bench's chain_to_verilog, tools/logic_bench.py, which also checks each cell's supply pins and
its Verilog model's ports), and runs them beside the flow's final netlist in Icarus with the kit's Verilog cell models, through all
four codes of G1 G0. Every netlist must be combinational cells only (no flip-flop or latch in the
kit's Liberty), so those four codes are every state there is and the run is a proof. An output of a
chain netlist that differs from the flow's, or is X or Z in either, is one mismatch. Prints
chain_mismatches (summed over the chain netlists), chain_netlists and chain_codes; exits non-zero
when anything could not be read or run, so that no figure is printed for what did not run.

    python3 flow/chain_equal.py FLOW_NETLIST.v WORKDIR CHAIN.spice [CHAIN.spice ...]
"""
import os
import re
import subprocess
import sys

# the chain's decoder typed out as Verilog by the logic bench's own function
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from logic_bench import BenchError, chain_to_verilog  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
CELL_SPICE = os.path.join(KIT, "spice", "sg13g2_stdcell.spice")
CELL_VERILOG = [os.path.join(KIT, "verilog", f) for f in ("sg13g2_udp.v", "sg13g2_stdcell.v")]
LIBERTY = os.path.join(KIT, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")


def die(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def stateful_cells():
    """Kit cells whose Liberty holds an ff or latch group."""
    text = open(LIBERTY).read()
    names = re.findall(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)", text)
    starts = [m.start() for m in re.finditer(r"\bcell\s*\(", text)] + [len(text)]
    return {n for n, a, b in zip(names, starts, starts[1:]) if re.search(r"\b(ff|latch)\s*\(", text[a:b])}


def flow_ports(netlist, stateful):
    text = open(netlist).read()
    m = re.search(r"module\s+gain_decoder\s*\(([^)]*)\)", text)
    if not m:
        die(f"{netlist}: no module gain_decoder")
    for cell in set(re.findall(r"^\s*(sg13g2_\w+)\s", text, re.M)) & stateful:
        die(f"{netlist}: {cell} holds state")
    ins = re.findall(r"^\s*input\s+(?:wire\s+)?(\w+)\s*;", text, re.M)
    outs = re.findall(r"^\s*output\s+(?:wire\s+)?(\w+)\s*;", text, re.M)
    return ins, outs


def main():
    if len(sys.argv) < 4:
        die(__doc__)
    netlist, work, chains = sys.argv[1], sys.argv[2], sys.argv[3:]
    for p in (netlist, *chains, CELL_SPICE, LIBERTY, *CELL_VERILOG):
        if not os.path.isfile(p):
            die(f"missing {p}")
    os.makedirs(work, exist_ok=True)
    stateful = stateful_cells()
    if not stateful:
        die(f"{LIBERTY}: found no flip-flop or latch cell, so the Liberty was not read")
    ins, outs = flow_ports(netlist, stateful)
    if sorted(ins) != ["g0", "g1"]:
        die(f"the flow's inputs are {ins}, not g1 g0")
    flow_sig = {**{p: "input" for p in ins}, **{p: "output" for p in outs}}
    files, duts, checks = [], [], []
    for i, spice in enumerate(chains):
        module = f"chain{i}"
        try:
            text, cells, chain_sig = chain_to_verilog(spice, module=module)
        except (BenchError, OSError) as e:
            die(f"{spice}: {e}")
        for cell in sorted(cells & stateful):
            die(f"{spice}: {cell} holds state")
        if chain_sig != flow_sig:
            die(f"{spice}: ports differ: flow {flow_sig}, chain {chain_sig}")
        files.append(os.path.join(work, f"{module}.v"))
        open(files[-1], "w").write(text)
        conn = ", ".join(f".{p}({module}_{p})" if p in outs else f".{p}({p})" for p in ins + outs)
        duts.append(f"  wire {', '.join(f'{module}_{o}' for o in outs)};\n  {module} u_{module} ({conn});")
        checks += [
            f"      if (f_{o} !== {module}_{o} || f_{o} === 1'bx || f_{o} === 1'bz) begin\n"
            f"        mismatches = mismatches + 1;\n"
            f"        $display(\"mismatch: code %0d {o}: flow %b, {spice} %b\", code, f_{o}, {module}_{o});\n"
            f"      end" for o in outs]
    conn = ", ".join(f".{p}(f_{p})" if p in outs else f".{p}({p})" for p in ins + outs)
    nl = "\n"
    tb = f"""`timescale 1ns/10ps
module tb;
  reg g1, g0;
  wire {', '.join('f_' + o for o in outs)};
  integer code, mismatches, codes;
  gain_decoder flow ({conn});
{nl.join(duts)}
  initial begin
    mismatches = 0; codes = 0;
    for (code = 0; code < 4; code = code + 1) begin
      {{g1, g0}} = code[1:0];
      #10;
{nl.join(checks)}
      codes = codes + 1;
    end
    $display("chain_mismatches = %0d", mismatches);
    $display("chain_codes = %0d", codes);
    $finish;
  end
endmodule
"""
    tb_file = os.path.join(work, "tb_chain_equal.v")
    open(tb_file, "w").write(tb)
    sim = os.path.join(work, "chain_equal.vvp")
    r = subprocess.run(["iverilog", "-g2005", "-gno-specify", "-o", sim, tb_file, *files, netlist, *CELL_VERILOG],
                       capture_output=True, text=True)
    if r.returncode:
        die("iverilog failed:\n" + r.stdout + r.stderr)
    r = subprocess.run(["vvp", "-n", sim], capture_output=True, text=True)
    sys.stderr.write(r.stderr)
    figs = dict(re.findall(r"^(chain_\w+) = (\d+)$", r.stdout, re.M))
    for line in r.stdout.splitlines():
        if line.startswith("mismatch:"):
            print(line, file=sys.stderr)
    if r.returncode or figs.get("chain_codes") != "4" or "chain_mismatches" not in figs:
        die("the Icarus run did not go through the four codes:\n" + r.stdout)
    print(f"chain_mismatches = {figs['chain_mismatches']}")
    print(f"chain_netlists = {len(chains)}")
    print(f"chain_codes = {figs['chain_codes']}")


if __name__ == "__main__":
    main()
