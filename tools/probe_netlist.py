#!/usr/bin/env python3
"""Write a copy of the chain's netlist (as xschem wrote it from the schematics) with measuring
elements added for one bench. Generated into build/netlists: never edit the output, never commit it.

  probe_netlist.py loop  IN OUT   top cell pilnoa_loop: breaks for Middlebrook's double injection
  probe_netlist.py bias  IN OUT   top cell pilnoa_bias: ammeters in the bias block's output currents
  probe_netlist.py leak  IN OUT   top cell pilnoa_leak: ammeters in every branch into VG1 and VG2
                                  except the pseudo-resistor's channel

Every added source is 0 V DC, with no AC unless the loop bench sets the global parameters; with
them at 0 each copy is the product's circuit, node for node. Subcircuits that change get the
mode's suffix; the others are left to the product's netlist (the bench includes both files).

loop: a break at each OTA's two outputs (the differential loop) with series sources vbrk_p,
  vbrk_n (AC inj1_vdm / inj2_vdm, in antiphase) and shunt current sources ibrk_p, ibrk_n on the load
  side (AC inj1_idm / inj2_idm, in antiphase); a break in each OTA's common-mode feedback line
  between the CMFB amplifier's output and the gates that it drives (ota1: VCMFB to the tail trim MTC;
  ota2: CMC to the loads M7, M8) with vbrk_cm (AC inj1_vcm / inj2_vcm) and ibrk_cm (inj1_icm /
  inj2_icm).
bias: vam_ibp1, vam_ibn1, vam_ibp2, vam_ibn2 in the top cell, in series with IBP1 ... IBN2.
leak: vam_inp, vam_inn at each OTA's input pins, and vam_sw (dcfb1: the settle switch MSW;
  dcfb2: MSN and MSP) at the VG terminal of each settle switch; the capacitors on VG have no DC
  path in the kit's model and are not metered.
"""
import re
import sys


def fail(msg):
    print(f"error: probe_netlist: {msg}", file=sys.stderr)
    sys.exit(1)


def subckts(text):
    """Ordered {name: [lines]} of the .subckt blocks (continuation lines joined)."""
    lines, out, cur = [], {}, None
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    for ln in lines:
        w = ln.split()
        if w and w[0].lower() == ".subckt":
            cur = w[1]
            out[cur] = [ln]
        elif cur is not None:
            out[cur].append(ln)
            if w and w[0].lower() == ".ends":
                cur = None
    return out


class Copy:
    """A renamed copy of one subcircuit, edited line by line."""

    def __init__(self, sc, name, suffix):
        if name not in sc:
            fail(f"the netlist has no .subckt {name}")
        self.lines = list(sc[name])
        self.name = f"{name}_{suffix}"
        self.lines[0] = re.sub(rf"^\.subckt {name} ", f".subckt {self.name} ", self.lines[0])

    def edit(self, pattern, fn, what):
        hits = [i for i, ln in enumerate(self.lines) if re.match(pattern, ln)]
        if len(hits) != 1:
            fail(f"{self.name}, {what}: expected one line matching {pattern!r}, found {len(hits)}")
        self.lines[hits[0]] = fn(self.lines[hits[0]])

    def add(self, new):
        i = max(k for k, ln in enumerate(self.lines) if ln.split() and ln.split()[0].lower() == ".ends")
        self.lines[i:i] = new


def retype(line, old, new):
    """Change the subcircuit that an instance line calls (its last token)."""
    w = line.split()
    if w[-1] != old:
        fail(f"instance {w[0]} calls {w[-1]}, not {old}")
    return " ".join(w[:-1] + [new])


def pins(line, new):
    """Rename whole-word nets in an instance line (not its name or its subcircuit)."""
    w = line.split()
    return " ".join([w[0]] + [new.get(t, t) if i < len(w) - 2 else t for i, t in enumerate(w[1:])])


def loop(sc):
    o1 = Copy(sc, "ota1", "loop")
    o1.edit(r"^XMTC tail VCMFB VDD VDD ", lambda s: s.replace(" VCMFB ", " VCMC ", 1), "MTC")
    o1.add(["vbrk_cm VCMFB VCMC dc 0 ac {inj1_vcm}", "ibrk_cm 0 VCMC dc 0 ac {inj1_icm}"])
    o2 = Copy(sc, "ota2", "loop")
    for dev in ("XM7", "XM8"):
        o2.edit(rf"^{dev} \S+ CMC VDD VDD ", lambda s: s.replace(" CMC ", " CMCC ", 1), dev)
    o2.add(["vbrk_cm CMC CMCC dc 0 ac {inj2_vcm}", "ibrk_cm 0 CMCC dc 0 ac {inj2_icm}"])
    s1 = Copy(sc, "stage1", "loop")
    s1.edit(r"^xota1 ", lambda s: retype(pins(s, {"X1P": "X1P_o", "X1N": "X1N_o"}), "ota1", o1.name), "xota1")
    s1.add(["vbrk_p X1P_o X1P dc 0 ac {inj1_vdm}", "vbrk_n X1N_o X1N dc 0 ac {-inj1_vdm}",
            "ibrk_p 0 X1P dc 0 ac {inj1_idm}", "ibrk_n 0 X1N dc 0 ac {-inj1_idm}"])
    s2 = Copy(sc, "stage2", "loop")
    s2.edit(r"^xota2 ", lambda s: retype(pins(s, {"OUTP": "OUTP_o", "OUTN": "OUTN_o"}), "ota2", o2.name), "xota2")
    s2.add(["vbrk_p OUTP_o OUTP dc 0 ac {inj2_vdm}", "vbrk_n OUTN_o OUTN dc 0 ac {-inj2_vdm}",
            "ibrk_p 0 OUTP dc 0 ac {inj2_idm}", "ibrk_n 0 OUTN dc 0 ac {-inj2_idm}"])
    top = Copy(sc, "pilnoa", "loop")
    top.edit(r"^xstage1 ", lambda s: retype(s, "stage1", s1.name), "xstage1")
    top.edit(r"^xstage2 ", lambda s: retype(s, "stage2", s2.name), "xstage2")
    params = [".param inj1_vdm=0 inj1_idm=0 inj1_vcm=0 inj1_icm=0 inj2_vdm=0 inj2_idm=0 inj2_vcm=0 inj2_icm=0"]
    return params, [o1, o2, s1, s2, top]


def bias(sc):
    top = Copy(sc, "pilnoa", "bias")
    names = ("IBP1", "IBN1", "IBP2", "IBN2")
    top.edit(r"^xbias ", lambda s: pins(s, {n: f"{n}_b" for n in names}), "xbias")
    top.add([f"vam_{n.lower()} {n}_b {n} 0" for n in names])
    return [], [top]


def leak(sc):
    d1 = Copy(sc, "dcfb1", "leak")
    d1.edit(r"^XMSW VG ", lambda s: s.replace("XMSW VG ", "XMSW VG_sw ", 1), "MSW")
    d1.add(["vam_sw VG VG_sw 0"])
    d2 = Copy(sc, "dcfb2", "leak")
    d2.edit(r"^XMSN VG ", lambda s: s.replace("XMSN VG ", "XMSN VG_sw ", 1), "MSN")
    d2.edit(r"^XMSP VG ", lambda s: s.replace("XMSP VG ", "XMSP VG_sw ", 1), "MSP")
    d2.add(["vam_sw VG VG_sw 0"])
    s1 = Copy(sc, "stage1", "leak")
    s1.edit(r"^xota1 ", lambda s: pins(s, {"VG1P": "VG1P_a", "VG1N": "VG1N_a"}), "xota1")
    for inst in ("xdcp", "xdcn"):
        s1.edit(rf"^{inst} ", lambda s: retype(s, "dcfb1", d1.name), inst)
    s1.add(["vam_inp VG1P VG1P_a 0", "vam_inn VG1N VG1N_a 0"])
    s2 = Copy(sc, "stage2", "leak")
    s2.edit(r"^xota2 ", lambda s: pins(s, {"VG2P": "VG2P_a", "VG2N": "VG2N_a"}), "xota2")
    for inst in ("xdcp", "xdcn"):
        s2.edit(rf"^{inst} ", lambda s: retype(s, "dcfb2", d2.name), inst)
    s2.add(["vam_inp VG2P VG2P_a 0", "vam_inn VG2N VG2N_a 0"])
    top = Copy(sc, "pilnoa", "leak")
    top.edit(r"^xstage1 ", lambda s: retype(s, "stage1", s1.name), "xstage1")
    top.edit(r"^xstage2 ", lambda s: retype(s, "stage2", s2.name), "xstage2")
    return [], [d1, d2, s1, s2, top]


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("loop", "bias", "leak"):
        fail("usage: probe_netlist.py loop|bias|leak IN OUT")
    mode, src, dst = sys.argv[1:]
    try:
        text = open(src).read()
    except OSError as e:
        fail(f"cannot read {src}: {e}")
    params, copies = {"loop": loop, "bias": bias, "leak": leak}[mode](subckts(text))
    out = [f"* pilnoa_{mode}: generated by tools/probe_netlist.py {mode} from {src}; do not edit, do not commit",
           f"* the bench includes the product's netlist too: only the copies below are new"] + params
    for c in copies:
        out.extend(c.lines + [""])
    open(dst, "w").write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
