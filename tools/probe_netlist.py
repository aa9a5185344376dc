#!/usr/bin/env python3
"""Write build/netlists/pilnoa_probe.spice: the chain's netlist, as xschem wrote it from the
schematics, with measuring elements added for the loop and startup benches. Generated: never edit
the output, and never commit it.

What it adds, and nothing else (every added source is 0 V DC with no AC unless a bench sets the
global parameters below; with them at 0 the circuit is the product's, node for node):
  - ammeters (0 V sources) in series with the four currents that the bias block delivers
    (IBP1, IBN1, IBP2, IBN2), in the top cell: vam_ibp1 ... vam_ibn2;
  - a break at each OTA's two outputs (the differential loop: Middlebrook's double injection)
    with a series source each (vbrk_p, vbrk_n: AC inj1_vdm / inj2_vdm, in antiphase) and a shunt
    current source on the load side (ibrk_p, ibrk_n: AC inj1_idm / inj2_idm, in antiphase);
  - a break in each OTA's common-mode feedback line, between the CMFB amplifier's output and the
    gates that it drives (ota1: VCMFB to the tail trim device MTC; ota2: CMC to the loads M7, M8),
    with vbrk_cm (AC inj1_vcm / inj2_vcm) and ibrk_cm (AC inj1_icm / inj2_icm).
The subcircuits that change get the suffix _probe; all others are copied unchanged.

usage: probe_netlist.py IN OUT
"""
import re
import sys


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


def fail(msg):
    print(f"error: probe_netlist: {msg}", file=sys.stderr)
    sys.exit(1)


def replace_line(block, pattern, repl, what):
    hits = [i for i, ln in enumerate(block) if re.match(pattern, ln)]
    if len(hits) != 1:
        fail(f"{what}: expected one line matching {pattern!r}, found {len(hits)}")
    i = hits[0]
    block[i] = repl(block[i])


def insert_before_ends(block, new):
    i = max(k for k, ln in enumerate(block) if ln.split() and ln.split()[0].lower() == ".ends")
    block[i:i] = new


def main(src, dst):
    text = open(src).read()
    sc = subckts(text)
    for need in ("pilnoa", "stage1", "stage2", "ota1", "ota2", "bias"):
        if need not in sc:
            fail(f"{src} has no .subckt {need}")

    # ota1: the CMFB output VCMFB drives the tail trim device MTC; break between them
    o1 = list(sc["ota1"])
    o1[0] = o1[0].replace(".subckt ota1 ", ".subckt ota1_probe ", 1)
    replace_line(o1, r"^XMTC tail VCMFB VDD VDD ", lambda s: s.replace(" VCMFB ", " VCMC ", 1), "ota1 MTC")
    insert_before_ends(o1, ["vbrk_cm VCMFB VCMC dc 0 ac {inj1_vcm}", "ibrk_cm 0 VCMC dc 0 ac {inj1_icm}"])

    # ota2: the CMFB output CMC drives the loads M7 and M8 (and its own diode MPY, kept)
    o2 = list(sc["ota2"])
    o2[0] = o2[0].replace(".subckt ota2 ", ".subckt ota2_probe ", 1)
    for dev in ("XM7", "XM8"):
        replace_line(o2, rf"^{dev} \S+ CMC VDD VDD ", lambda s: s.replace(" CMC ", " CMCC ", 1), f"ota2 {dev}")
    insert_before_ends(o2, ["vbrk_cm CMC CMCC dc 0 ac {inj2_vcm}", "ibrk_cm 0 CMCC dc 0 ac {inj2_icm}"])

    # stage1: break at ota1's outputs
    s1 = list(sc["stage1"])
    s1[0] = s1[0].replace(".subckt stage1 ", ".subckt stage1_probe ", 1)
    replace_line(s1, r"^xota1 VDD VSS VG1P VG1N X1P X1N .* ota1$",
                 lambda s: s.replace(" X1P X1N ", " X1P_o X1N_o ", 1)[:-len("ota1")] + "ota1_probe", "stage1 xota1")
    insert_before_ends(s1, ["vbrk_p X1P_o X1P dc 0 ac {inj1_vdm}", "vbrk_n X1N_o X1N dc 0 ac {-inj1_vdm}",
                            "ibrk_p 0 X1P dc 0 ac {inj1_idm}", "ibrk_n 0 X1N dc 0 ac {-inj1_idm}"])

    # stage2: break at ota2's outputs
    s2 = list(sc["stage2"])
    s2[0] = s2[0].replace(".subckt stage2 ", ".subckt stage2_probe ", 1)
    replace_line(s2, r"^xota2 VDD VSS VG2P VG2N OUTP OUTN .* ota2$",
                 lambda s: s.replace(" OUTP OUTN ", " OUTP_o OUTN_o ", 1)[:-len("ota2")] + "ota2_probe", "stage2 xota2")
    insert_before_ends(s2, ["vbrk_p OUTP_o OUTP dc 0 ac {inj2_vdm}", "vbrk_n OUTN_o OUTN dc 0 ac {-inj2_vdm}",
                            "ibrk_p 0 OUTP dc 0 ac {inj2_idm}", "ibrk_n 0 OUTN dc 0 ac {-inj2_idm}"])

    # top: ammeters on the bias currents; the probed stages
    top = list(sc["pilnoa"])
    top[0] = top[0].replace(".subckt pilnoa ", ".subckt pilnoa_probe ", 1)
    replace_line(top, r"^xbias .* IBP1 IBN1 IBP2 IBN2 bias$",
                 lambda s: s.replace(" IBP1 IBN1 IBP2 IBN2 bias", " IBP1_b IBN1_b IBP2_b IBN2_b bias"), "top xbias")
    replace_line(top, r"^xstage1 .* stage1$", lambda s: s[:-len("stage1")] + "stage1_probe", "top xstage1")
    replace_line(top, r"^xstage2 .* stage2$", lambda s: s[:-len("stage2")] + "stage2_probe", "top xstage2")
    insert_before_ends(top, [f"vam_{n.lower()} {n}_b {n} 0" for n in ("IBP1", "IBN1", "IBP2", "IBN2")])

    out = ["* pilnoa_probe: generated by tools/probe_netlist.py from " + src + "; do not edit, do not commit",
           ".param inj1_vdm=0 inj1_idm=0 inj1_vcm=0 inj1_icm=0 inj2_vdm=0 inj2_idm=0 inj2_vcm=0 inj2_icm=0"]
    for name, block in sc.items():
        out.extend(block)
        out.append("")
    for block in (o1, o2, s1, s2, top):
        out.extend(block)
        out.append("")
    open(dst, "w").write("\n".join(out) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        fail("usage: probe_netlist.py IN OUT")
    main(sys.argv[1], sys.argv[2])
