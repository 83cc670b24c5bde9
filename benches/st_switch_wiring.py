import argparse
from collections import defaultdict

import numpy as np

parser = argparse.ArgumentParser(description="wiring resistance of st_switch's attenuator nets from an rc extraction")
parser.add_argument("netlist", help="st_switch extracted with parasitics = \"rc\"")
args = parser.parse_args()

resistors = defaultdict(list)
devices = []
for line in open(args.netlist):
    fields = line.split()
    if not fields:
        continue
    if fields[0].startswith("R") and len(fields) >= 4 and float(fields[3]) < 1e6:
        resistors[fields[1].split("__")[0]].append((fields[1], fields[2], float(fields[3])))
    elif fields[0].startswith("X"):
        devices.append(fields)


def base(node):
    return node.split("__")[0]


def solve(net, ground, inject):
    nodes = sorted({n for a, b, _ in resistors[net] for n in (a, b)} | set(inject) | {ground})
    index = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, r in resistors[net]:
        i, j = index[a], index[b]
        g[i, i] += 1 / r
        g[j, j] += 1 / r
        g[i, j] -= 1 / r
        g[j, i] -= 1 / r
    current = np.zeros(len(nodes))
    for node, value in inject.items():
        current[index[node]] += value
    keep = [k for k in range(len(nodes)) if k != index[ground]]
    v = np.zeros(len(nodes))
    v[keep] = np.linalg.solve(g[np.ix_(keep, keep)] + np.eye(len(keep)) * 1e-12, current[keep])
    return {n: v[index[n]] for n in nodes}


def share(groups):
    inject = defaultdict(float)
    for nodes, total in groups:
        for node in nodes:
            inject[node] += total / len(nodes)
    return inject


def figure(net, ground, groups):
    # the wiring's power over the current squared, each group of terminals taking an equal share
    inject = share(groups)
    v = solve(net, ground, inject)
    return abs(sum(v[n] * i for n, i in inject.items())), v


def own(net, nodes):
    # each terminal's resistors in parallel, the unit's own head contacts, then all units in parallel
    each = [1 / sum(1 / r for a, b, r in resistors[net] if node in (a, b)) for node in nodes]
    return 1 / sum(1 / r for r in each)


units = [f for f in devices if "rppd" in f and "l=2u" in f]
switches = [f for f in devices if "sg13_lv_nmos" in f]


def heads(net, other):
    return [f[1] if base(f[1]) == net else f[2] for f in units if {base(f[1]), base(f[2])} == {net, other}]


def terminals(gate, net):
    return [n for f in switches if base(f[2]) == gate for n in (f[1], f[3]) if base(n) == net]


shunt_vss, shunt_att = heads("vss", "att"), heads("att", "vss")
series_tone, series_att = heads("tone", "att"), heads("att", "tone")

vss, _ = figure("vss", "vss", [(shunt_vss, 1.0)])
print(f"vss, shunt heads to the pin: {vss:.4f} ohm, of which the heads' own {own('vss', shunt_vss):.4f}")

att, v = figure("att", shunt_att[0], [(series_att, 1.0), (shunt_att, -1.0)])
rise = np.mean([v[n] for n in terminals("ens", "att")]) - np.mean([v[n] for n in shunt_att])
print(f"att, series heads to shunt heads: {att:.4f} ohm, of which the heads' own "
      f"{own('att', series_att) + own('att', shunt_att):.4f}; xmser's att side above the shunt heads {rise:.4f} ohm")

tone, _ = figure("tone", "tone", [(series_tone, 1.0)])
print(f"tone, pin to series heads: {tone:.4f} ohm, of which the heads' own {own('tone', series_tone):.4f}")

rfin, _ = figure("rfin", "rfin", [(terminals("ens", "rfin"), 1.0)])
print(f"rfin, xmser to the pin: {rfin:.4f} ohm")

track, _ = figure("tone", "tone", [(terminals("tg", "tone"), 1.0)])
xrd1 = heads("dt", "ref")
dt, _ = figure("dt", xrd1[0], [(terminals("tg", "dt"), 1.0), (xrd1, -1.0)])
print(f"divider's top leg: tone pin to xmtrack {track:.4f} ohm, xmtrack to xrd1 {dt:.4f} ohm, "
      f"xrd1 heads' own {own('dt', xrd1):.4f}")
