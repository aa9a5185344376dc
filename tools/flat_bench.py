#!/usr/bin/env python3
# benches whose probes go into the flat chain by net and terminal (R19)
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
KIT_MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TOP_PORTS = "vdd 0 inp inn outp outn iref g1 g0 vtune settle"   # the xdut line of every bench


def fail(msg):
    print(f"error: flat_bench: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"{name} is not set: run this bench through signoff")
    return v


def logical_lines(text):
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw)
    return out


def subckts(text):
    """{name: (ports, [body lines])} of the .subckt blocks, names lowercased."""
    out, cur = {}, None
    for ln in logical_lines(text):
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        key = w[0].lower()
        if key == ".subckt":
            cur = w[1].lower()
            ports = [p for p in w[2:] if "=" not in p]
            out[cur] = (ports, [])
        elif key == ".ends":
            cur = None
        elif cur is not None:
            out[cur][1].append(ln)
    return out


class Dev:
    """One kit device or element of the flat chain: its instance path, its nets, the rest verbatim."""

    def __init__(self, path, kind, nets, model, params):
        self.path, self.kind, self.nets, self.model, self.params = path, kind, nets, model, params

    @property
    def name(self):
        return "_".join(self.path)

    def line(self):
        return " ".join([self.kind + self.name] + self.nets + ([self.model] if self.model else []) + self.params)

    @property
    def mos(self):
        return self.kind == "X" and bool(KIT_MOS.match(self.model or ""))


def flatten(cells, top, portmap, path=()):
    """The devices of cell `top` with every level of the project's own subcircuits expanded."""
    ports, body = cells[top]
    if len(ports) != len(portmap):
        fail(f"{'/'.join(path) or 'top'}: {top} has {len(ports)} ports, the instance {len(portmap)}")
    local = dict(zip([p.lower() for p in ports], portmap))

    def net(n):
        n = n.lower()
        if n in ("0", "gnd"):
            return "0"
        return local.get(n, "_".join(path + (n,)))

    devs = []
    for ln in body:
        w = ln.split()
        if not w or w[0].startswith("*") or w[0].startswith("."):
            if w and w[0].lower() not in (".param",) and w[0].startswith("."):
                fail(f"{top}: cannot flatten the line {ln!r}")
            continue
        name, kind = w[0], w[0][0].upper()
        if kind == "X":
            toks = [t for t in w[1:] if "=" not in t]
            params = [t for t in w[1:] if "=" in t]
            sub, nets = toks[-1].lower(), toks[:-1]
            if sub in cells:
                devs += flatten(cells, sub, [net(n) for n in nets], path + (name.lower(),))
            else:
                devs.append(Dev(path + (name[1:].lower(),), "X", [net(n) for n in nets], toks[-1], params))
        elif kind in "RCVIE":
            nn = 4 if kind == "E" else 2
            devs.append(Dev(path + (name[1:].lower(),), kind, [net(n) for n in w[1:1 + nn]], None, w[1 + nn:]))
        else:
            fail(f"{top}: no rule to flatten the element {name}")
    return devs


def chain():
    """The flat chain of the top cell pilnoa, on the bench's nets."""
    leaves_path = env("SIGNOFF_NETLIST")
    leaves = subckts(open(leaves_path).read())
    levels = subckts(open(os.path.join(ROOT, "build/netlists/pilnoa.spice")).read())
    cells = subckts(open(os.path.join(env("PDK_ROOT"), STDCELLS)).read())   # the decoder's kit cells
    cells.update(levels)
    cells.update(leaves)          # a drawn cell's extraction stands in for its schematic
    if "pilnoa" not in cells:
        fail("no .subckt pilnoa: run `make netlist` first")
    return flatten(cells, "pilnoa", TOP_PORTS.split(), ("xdut",))


def on(devs, net, terms, where=""):
    """(device, terminal index) for every kit MOS with one of the terminals terms (0 d, 1 g, 2 s, 3 b)
    on net, under the instance path prefix `where` (joined by _)."""
    return [(d, t) for d in devs if d.mos and d.name.startswith(where) for t in terms if d.nets[t] == net]


def need(hits, what):
    if not hits:
        fail(f"no {what} in the chain: the probe point is missing")
    return hits


def inst_prefix(devs, *path):
    """The instance path of an OTA where the chain has it as an instance (schematic), else its
    stage (an extraction is flat: there, every MOS on the OTA's output nets is the OTA's)."""
    p = "_".join(path)
    return p if any(d.name.startswith(p + "_") for d in devs) else "_".join(path[:-1])


def loop_breaks(devs):
    """Breaks for double injection, as (name, driver net, load net): each OTA's outputs, split between
    the OTA's output devices (drain and source terminals: the driver side, net NET_o) and every other
    terminal on the net (the load side, with the Cf, Cin2, follower, CMFB and capacitor-bank loads).
    The post injects on both outputs at once, differentially for the differential loop and in common
    mode for the common-mode loop, so that each loop is cut wherever its paths run: stage 1's CM loop
    has a fast path through VCMFB and a slow one through the tail sink MNS."""
    out = []
    for k, (stage, ota, outp, outn) in enumerate((
            ("xdut_xstage1", "xota1", "xdut_x1p", "xdut_x1n"),
            ("xdut_xstage2", "xota2", "outp", "outn")), start=1):
        where = inst_prefix(devs, stage, ota)
        for net, side in ((outp, "p"), (outn, "n")):
            for d, t in need(on(devs, net, (0, 2), where), f"OTA{k} output device on {net}"):
                d.nets[t] = net + "_o"
            out.append((f"ota{k}_{side}", net + "_o", net))
    return out


def settle_breaks(devs):
    """Breaks on each stage's settle path, as (name, driver net, load net): the gates of the OTA's
    input pair (every MOS gate on VGkP or VGkN, net NET_g, the load side) split from everything else
    on the net (the settle switch, the pseudo-resistor, the capacitors and the wiring: the driver)."""
    out = []
    for k, stage in ((1, "xdut_xstage1"), (2, "xdut_xstage2")):
        for side in ("p", "n"):
            net = f"{stage}_vg{k}{side}"
            for d, t in need(on(devs, net, (1,)), f"OTA{k} input gate on {net}"):
                d.nets[t] = net + "_g"
            out.append((f"set{k}_{side}", net, net + "_g"))
    return out


def ports(breaks, run_dir, group):
    """Each break as two ports of an sp analysis: a series port from the driver to the load net (its
    voltage is the voltage injection) and a shunt port from the load net to VSS (its current the
    current injection). One operating point gives the admittance matrix of every port, from which
    the post solves each injection; ports_GROUP.txt maps the port numbers to the breaks."""
    lines, rows = [], []
    for i, (name, drv, load) in enumerate(breaks):
        s, h = 2 * i + 1, 2 * i + 2
        # 1 ohm in series drops nothing; 1 Tohm to VSS draws a picoampere a volt from a driven node
        lines += [f"vport{s} {drv} {load} dc 0 ac 1 portnum {s} z0 1",
                  f"vport{h} {load} 0 dc 0 ac 1 portnum {h} z0 1e12"]
        rows += [f"{s} {name} series", f"{h} {name} shunt"]
    open(os.path.join(run_dir, f"ports_{group}.txt"), "w").write("\n".join(rows) + "\n")
    return lines


def wr_ports(body, n, group):
    """The deck's '* @wr_ports TAG' lines, as wrdata of every port's admittance into GROUP_y_TAG.txt."""
    ys = " ".join(f"Y_{i}_{j}" for i in range(1, n + 1) for j in range(1, n + 1))
    out = []
    for ln in body:
        w = ln.split()
        if len(w) == 3 and w[:2] == ["*", "@wr_ports"]:
            out.append(ln[:len(ln) - len(ln.lstrip())] + f"wrdata {group}_y_{w[2]}.txt {ys}")
        else:
            out.append(ln)
    if out == body:
        fail("the deck has no '* @wr_ports TAG' line")
    return out


def port_groups(bench, devs, body, run_dir):
    """(group, probes, body) of the deck: every break as ports of one sp analysis a code."""
    if bench == "loop_settle":
        brk = settle_breaks(devs)
        return [("settle", ports(brk, run_dir, "settle"), wr_ports(body, 2 * len(brk), "settle"))]
    brk = loop_breaks(devs)
    return [("out", ports(brk, run_dir, "out"), wr_ports(body, 2 * len(brk), "out"))]


def startup_probes(devs):
    """A 0 V ammeter vam_NET in each current that the bias leg delivers (IBP1, IBN1, IBP2, IBN2),
    between the leg's own terminals on the net and every other terminal on it."""
    out = []
    for net in ("ibp1", "ibn1", "ibp2", "ibn2"):
        hits = [(d, t) for d in devs if d.name.startswith("xdut_xleg_") for t in range(len(d.nets))
                if d.nets[t] == "xdut_" + net]
        for d, t in need(hits, f"bias leg terminal on {net}"):
            d.nets[t] = f"xdut_{net}_b"
        out.append(f"vam_{net} xdut_{net}_b xdut_{net} 0")
    return out


# settle switch gates: SET and SETB, and stage 2's release chain's copies of them
SETTLE_GATES = ("xdut_set", "xdut_setb", "xdut_xstage2_set2", "xdut_xstage2_set2b")


def leak_hits(devs):
    """The DC paths into each OTA input other than the pseudo-resistor's channel: the gate of each
    MOS whose gate is on VG (the input pair), and the drain or source of each MOS on VG whose gate is
    one of SETTLE_GATES (the settle switches), and the junction of the PR element's diffusion on VG (a
    MOS with a drain or source on VG and its gate on neither VG nor a settle gate): its channel
    current is the pseudo-resistor's, its junction leakage is not. The capacitors (no DC path in the
    kit's model) are left out. Returns {VG net: [(device, terminal, kind)]}."""
    hits = {}
    for vg in ("xdut_xstage1_vg1p", "xdut_xstage1_vg1n", "xdut_xstage2_vg2p", "xdut_xstage2_vg2n"):
        h = [(d, t, "gate") for d, t in need(on(devs, vg, (1,)), f"OTA input gate on {vg}")]
        diff = on(devs, vg, (0, 2))
        sw = [(d, t, "channel") for d, t in diff if d.nets[1] in SETTLE_GATES]
        pr = [(d, t, "junction") for d, t in diff if d.nets[1] not in SETTLE_GATES + (vg,)]
        hits[vg] = h + need(sw, f"settle switch on {vg} (a MOS on it gated by one of {', '.join(SETTLE_GATES)})") + \
            need(pr, f"pseudo-resistor element on {vg}")
    return hits


def leak_dc(hits, volts, header):
    """Each path's DC current, from a second deck: every metered device alone, its four terminals
    held by DC sources at the voltages of the settled chain, and a DC operating point. A capacitor
    carries nothing at DC there, so no displacement current of a drifting VG enters the figure
    (design review, R14). A PR element's junction is read with both its diffusions at VG's voltage,
    so that its channel carries nothing. Returns the deck's lines."""
    lines = [f"* leak bench, DC part: each path into VG alone at the chain's voltages (tools/flat_bench.py)",
             f".include {header}"]
    lets = []
    for vg, hs in hits.items():
        tag = vg.split("_")[-1]
        parts = []
        for i, (d, t, kind) in enumerate(hs):
            nets = [f"{tag}_{i}_{k}" for k in range(4)]
            for k, n in enumerate(d.nets):
                if n not in volts:
                    fail(f"the chain run printed no voltage of {n}")
                held = d.nets[t] if kind == "junction" and k in (0, 2) else n
                lines.append(f"vt_{tag}_{i}_{k} {nets[k]} 0 dc {volts[held]:.9e}")
            lines.append(" ".join([f"X{tag}_{i}"] + nets + [d.model] + d.params))
            share = f"{tag}_{d.path[-1]}_{kind}_fa"
            lets.append(f"let {share} = i(vt_{tag}_{i}_{t}) * 1e15")
            parts.append(share)
        lets.append(f"let {tag}_leak_fa = " + " + ".join(parts))
    lines += [".control", "op"] + lets + [
        "let vg1_leak_fa = abs(vg1p_leak_fa)", "if abs(vg1n_leak_fa) > vg1_leak_fa", "  let vg1_leak_fa = abs(vg1n_leak_fa)", "end",
        "let vg2_leak_fa = abs(vg2p_leak_fa)", "if abs(vg2n_leak_fa) > vg2_leak_fa", "  let vg2_leak_fa = abs(vg2n_leak_fa)", "end",
        "print " + " ".join(ln.split()[1] for ln in lets), "print vg1_leak_fa vg2_leak_fa", ".endc", ".end"]
    return lines


def deck_body(bench):
    """The bench's own deck less its title, its netlist includes and its xdut line."""
    path = os.path.join(ROOT, "benches", f"{bench}.sp")
    lines = open(path).read().splitlines()[1:]
    keep = []
    for ln in lines:
        low = ln.strip().lower()
        if low.startswith(".include") and "build/netlists" in low:
            continue
        if low.startswith("xdut "):
            if " ".join(low.split()[1:-1]) != TOP_PORTS:
                fail(f"benches/{bench}.sp: its xdut line is not on the nets {TOP_PORTS}")
            continue
        keep.append(ln)
    return keep


def ngspice(run_dir, deck, lines):
    """Run one deck in run_dir; any error stops the bench. Returns ngspice's output."""
    open(os.path.join(run_dir, deck + ".sp"), "w").write("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck + ".sp"], cwd=run_dir, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    out = done.stdout + done.stderr
    open(os.path.join(run_dir, deck + ".log"), "w").write(out)
    bad = [ln.strip() for ln in out.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                        r"Unable to find definition|Too (few|many) parameters|no such vector", ln)]
    if done.returncode != 0 or bad:
        fail(f"ngspice failed on {deck}.sp ({done.returncode}): {'; '.join(bad[:3])}; see {run_dir}/{deck}.log")
    return done.stdout


def figures(text):
    """The 'name = number' lines that ngspice printed."""
    return [ln.strip() for ln in text.splitlines() if re.match(r"^\s*[a-z][a-z0-9_]* = \S+$", ln)]


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("loop", "loop_settle", "startup", "leak"):
        fail("usage: flat_bench.py loop|loop_settle|startup|leak")
    bench = sys.argv[1]
    header, run_dir = env("SIGNOFF_HEADER"), env("SIGNOFF_DIR")
    devs = chain()
    kit_init = os.path.join(env("PDK_ROOT"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    open(os.path.join(run_dir, ".spiceinit"), "w").write(
        open(kit_init).read() + f"\nset num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    body = deck_body(bench)
    probes, hits = [], {}
    if bench == "startup":
        probes = startup_probes(devs)
    elif bench == "leak":
        hits = leak_hits(devs)
        nets = sorted({n for hs in hits.values() for d, _, _ in hs for n in d.nets if n != "0"})
        i = next((k for k, ln in enumerate(body) if ln.strip() == "* @print_nets"), None)
        if i is None:
            fail("benches/leak.sp has no '* @print_nets' line")
        body[i:i + 1] = [f"let v_{n} = v({n})" for n in nets] + ["print " + " ".join(f"v_{n}" for n in nets)]
    groups = port_groups(bench, devs, body, run_dir) if bench in ("loop", "loop_settle") else [("", probes, body)]
    out = ""
    for group, probes, body in groups:
        deck = [f"* {bench} bench on the flat chain (tools/flat_bench.py {bench}); generated, not committed",
                f".include {header}", "* the chain, flattened, with the bench's probes"]
        deck += [d.line() for d in devs] + probes + body
        if not any(ln.strip().lower() == ".end" for ln in body):
            deck.append(".end")
        out += ngspice(run_dir, f"run_{group}" if group else "run", deck)
    if bench == "leak":
        volts = {"0": 0.0}
        for ln in figures(out):
            name, val = [x.strip() for x in ln.split("=")]
            if name.startswith("v_"):
                volts[name[2:]] = float(val)
        out = ngspice(run_dir, "dc", leak_dc(hits, volts, header))
    for ln in figures(out):
        if not ln.startswith("v_"):
            print(ln)
    post = os.path.join(ROOT, "benches", f"post_{bench}.py")
    if os.path.exists(post):
        p = subprocess.run([sys.executable, post], cwd=ROOT, env=os.environ)
        if p.returncode != 0:
            fail(f"benches/post_{bench}.py failed")


if __name__ == "__main__":
    main()
