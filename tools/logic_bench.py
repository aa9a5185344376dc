#!/usr/bin/env python3
"""The gain decoder's logic bench (signoff command bench `logic`; `make logic` by hand).

Runs the self-checking bench (tb/gain_decoder_tb.sv) and the reset test (tb/gain_decoder_reset_tb.sv)
in Icarus on two decoders:
- rtl:   rtl/gain_decoder.sv;
- chain: the kit cells that the chain simulates, build/netlists/gain_decoder.spice, written here
  as a Verilog netlist of the same cells (pins by the kit's .subckt order) and simulated with the
  kit's Verilog cell models.

Prints, as "name = number": failures and unknown_outputs (the sums over both decoders, which the
locked rows judge), and each decoder's own counts. Works in $SIGNOFF_DIR (default build/logic) and
writes nowhere else. Exits non-zero if a netlist can't be read, a compile or simulation fails, or a
bench's counts are missing or cover fewer checks than it must make: a check that can't run fails.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_SPICE = KIT / "spice" / "sg13g2_stdcell.spice"
KIT_VERILOG = [KIT / "verilog" / "sg13g2_stdcell.v", KIT / "verilog" / "sg13g2_udp.v"]
POWER = ("VDD", "VSS")

# bench file, top module, the count it prints, the checks it must make
BENCHES = {
    "bench": ("tb/gain_decoder_tb.sv", "gain_decoder_tb", "failures", 192),  # 32 vectors x 6 outputs
    "reset": ("tb/gain_decoder_reset_tb.sv", "gain_decoder_reset_tb", "unknown_outputs", 48),  # 8 rounds x 6
}


class BenchError(Exception):
    pass


def spice_lines(path):
    """The netlist's lines with continuations joined and comments dropped."""
    out = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_pins(path, names):
    """{cell: [pins in .subckt order]} for the cells named."""
    pins = {}
    for line in spice_lines(path):
        f = line.split()
        if f[0].lower() == ".subckt" and f[1] in names:
            pins[f[1]] = [p for p in f[2:] if "=" not in p]
    missing = sorted(set(names) - set(pins))
    if missing:
        raise BenchError(f"{path}: no .subckt for {', '.join(missing)}")
    return pins


def verilog_ports(cell):
    """The port list of a kit cell's Verilog model."""
    for path in KIT_VERILOG:
        m = re.search(r"^\s*module\s+%s\s*\(([^)]*)\)" % re.escape(cell), path.read_text(), re.M)
        if m:
            return [p.strip() for p in m.group(1).split(",")]
    raise BenchError(f"no Verilog model of {cell} in the kit")


def pininfo(spice, top):
    """Each port's direction (I, O, B) from xschem's *.PININFO line inside .subckt top."""
    info, inside = {}, False
    for raw in Path(spice).read_text().splitlines():
        f = raw.split()
        if f and f[0].lower() == ".subckt":
            inside = len(f) > 1 and f[1] == top
        elif f and f[0].lower() == ".ends":
            inside = False
        elif inside and f and f[0] == "*.PININFO":
            for item in f[1:]:
                net, _, d = item.partition(":")
                info[net] = d
    return info


def chain_to_verilog(spice, top="gain_decoder", module=None):
    """A Verilog netlist (module `module`, default `top`) of the kit cells in SPICE's subcircuit
    `top`. Returns (text, the set of kit cells it uses, {port: "input" or "output"}); also used by
    flow/chain_equal.py."""
    lines = spice_lines(spice)
    start = [i for i, l in enumerate(lines) if l.split()[0].lower() == ".subckt" and l.split()[1] == top]
    if len(start) != 1:
        raise BenchError(f"{spice}: {len(start)} .subckt {top}")
    ports, insts = lines[start[0]].split()[2:], []
    for line in lines[start[0] + 1:]:
        f = line.split()
        if f[0].lower() == ".ends":
            break
        if f[0][0].lower() != "x":
            raise BenchError(f"{spice}: not a cell instance: {line}")
        insts.append((f[0], f[-1], f[1:-1]))
    else:
        raise BenchError(f"{spice}: .subckt {top} has no .ends")
    if not insts:
        raise BenchError(f"{spice}: .subckt {top} has no instance")
    for p in POWER:
        if p not in ports:
            raise BenchError(f"{spice}: {top} has no port {p}")
    signals = [p for p in ports if p not in POWER]
    pins = subckt_pins(KIT_SPICE, {cell for _, cell, _ in insts})

    def vname(node):
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", node):
            raise BenchError(f"{spice}: net {node} is no Verilog name")
        return node.lower()

    if len({vname(n) for n in signals}) != len(signals):
        raise BenchError(f"{spice}: port names differ only in case")
    nets = set()
    body = []
    for name, cell, nodes in insts:
        order = pins[cell]
        if len(nodes) != len(order):
            raise BenchError(f"{name}: {len(nodes)} nodes on {cell}, whose .subckt has {len(order)} pins")
        conn = dict(zip(order, nodes))
        for p in POWER:
            if conn.get(p) != p:
                raise BenchError(f"{name} ({cell}): pin {p} on {conn.get(p)}, not on {top}'s {p}")
        vports = verilog_ports(cell)
        sig = [p for p in order if p not in POWER]
        if sorted(vports) != sorted(sig):
            raise BenchError(f"{cell}: Verilog ports {vports} against .subckt signal pins {sig}")
        for n in conn.values():
            if n not in POWER:
                nets.add(vname(n))
        body.append(f"  {cell} {name.lower()} (" + ", ".join(f".{p}({vname(conn[p])})" for p in sig) + ");")
    wires = sorted(nets - {vname(n) for n in signals})
    head = [f"// Written by tools/logic_bench.py from {spice} (generated; never committed)",
            "`timescale 1ns / 1ps",
            f"module {module or top} ("]
    info = pininfo(spice, top)
    out = head + ["  " + ", ".join(vname(n) for n in signals), ");"]
    dirs = {}
    for n in signals:
        d = {"I": "input", "O": "output"}.get(info.get(n))
        if d is None:
            raise BenchError(f"{spice}: no input or output direction for port {n} (*.PININFO)")
        out.append(f"  {d} {vname(n)};")
        dirs[vname(n)] = d
    out += [f"  wire {w};" for w in wires] + body + ["endmodule", ""]
    return "\n".join(out), {cell for _, cell, _ in insts}, dirs


def run(cmd, log, cwd):
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, timeout=300)
    if r.returncode != 0:
        raise BenchError(f"{' '.join(map(str, cmd))} exited {r.returncode} (log {log})")
    return Path(log).read_text()


def figure(text, name, log):
    vals = re.findall(r"^%s = (\d+)\s*$" % re.escape(name), text, re.M)
    if len(vals) != 1:
        raise BenchError(f"{log}: {len(vals)} lines '{name} = N'")
    return int(vals[0])


def main():
    root = Path.cwd()
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    spice = root / "build" / "netlists" / "gain_decoder.spice"
    if not spice.is_file():
        raise BenchError(f"no {spice}: run `make netlist` first")
    cells_v = work / "gain_decoder_cells.v"
    cells_v.write_text(chain_to_verilog(spice.relative_to(root))[0])
    duts = {"rtl": [root / "rtl" / "gain_decoder.sv"], "chain": [cells_v] + KIT_VERILOG}

    counts = {}
    for dut, files in duts.items():
        for bench, (tb, top, count, need) in BENCHES.items():
            tag = f"{dut}_{bench}"
            vvp = work / f"{tag}.vvp"
            run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", vvp, root / tb]
                + files, work / f"{tag}.compile.log", work)
            log = work / f"{tag}.log"
            text = run(["vvp", "-n", vvp], log, work)
            if not re.search(r"^done$", text, re.M):
                raise BenchError(f"{log}: the bench did not finish")
            checks = figure(text, "checks", log)
            if checks != need:
                raise BenchError(f"{log}: {checks} checks made, {need} expected")
            counts[tag] = figure(text, count, log)

    print(f"failures = {counts['rtl_bench'] + counts['chain_bench']}")
    print(f"unknown_outputs = {counts['rtl_reset'] + counts['chain_reset']}")
    print(f"rtl_failures = {counts['rtl_bench']}")
    print(f"rtl_unknown_outputs = {counts['rtl_reset']}")
    print(f"chain_failures = {counts['chain_bench']}")
    print(f"chain_unknown_outputs = {counts['chain_reset']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as e:
        print(f"logic_bench: error: {e}", file=sys.stderr)
        sys.exit(1)
