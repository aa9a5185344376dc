#!/usr/bin/env python3
# cpu seconds of each simulator run, by bench, while a signoff run goes on
# usage: cpu_times.py watch OUT.tsv (until killed) | cpu_times.py sum OUT.tsv
import os
import re
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")
RUN = re.compile(r"/build/signoff/([^/]+)/(?:faults/([^/]+)/)?.*?spec/([^/]+)/([^/]+)")


def fail(msg):
    print(f"error: cpu_times: {msg}", file=sys.stderr)
    sys.exit(1)


def sample():
    """{pid: (cwd, cpu seconds)} of every ngspice process now."""
    out = {}
    for pid in os.listdir("/proc"):
        if not pid.isdigit():
            continue
        try:
            if open(f"/proc/{pid}/comm").read().strip() != "ngspice":
                continue
            cwd = os.readlink(f"/proc/{pid}/cwd")
            f = open(f"/proc/{pid}/stat").read().rsplit(")", 1)[1].split()
            out[pid] = (cwd, (int(f[11]) + int(f[12])) / TICK)
        except OSError:
            continue
    return out


def watch(path):
    # the last sample of each process stands for its total: up to two seconds short
    seen = {}
    while True:
        for pid, (cwd, cpu) in sample().items():
            seen[pid] = (cwd, cpu)
        with open(path + ".tmp", "w") as f:
            for pid, (cwd, cpu) in sorted(seen.items()):
                f.write(f"{pid}\t{cpu:.1f}\t{cwd}\n")
        os.replace(path + ".tmp", path)
        time.sleep(2)


def summary(path):
    if not os.path.exists(path):
        fail(f"no {path}")
    by = {}
    for ln in open(path):
        pid, cpu, cwd = ln.rstrip("\n").split("\t")
        m = RUN.search(cwd)
        if not m:
            fail(f"a run outside a signoff spec folder: {cwd}")
        config, fault, bench, run = m.groups()
        key = (config, fault or "-", bench)
        n, s = by.get(key, (set(), 0.0))
        n.add(run)
        by[key] = (n, s + float(cpu))
    total = 0.0
    print("| configuration | fault | bench | runs | CPU s |")
    print("|---|---|---|---|---|")
    for (config, fault, bench), (runs, s) in sorted(by.items()):
        print(f"| {config} | {fault} | {bench} | {len(runs)} | {s:,.0f} |")
        total += s
    print(f"| all | | | | {total:,.0f} |")


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("watch", "sum"):
        fail("usage: cpu_times.py watch|sum OUT.tsv")
    (watch if sys.argv[1] == "watch" else summary)(sys.argv[2])


if __name__ == "__main__":
    main()
