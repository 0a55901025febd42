#!/usr/bin/env python3
import json, sys

P = "sky130_fd_pr__pfet_01v8"
N = "sky130_fd_pr__nfet_01v8"
NL = "sky130_fd_pr__nfet_01v8_lvt"

base = dict(
    ref=(N, 4, 2),          # ibias diode, 10 uA
    nsrc=(N, 4, 2),         # nmos current source, 10 uA a unit
    pdio=(P, 16, 2),        # pmos bias diode, 10 uA
    tail=(P, 16, 2),        # pair tail, 10 uA
    pair=(P, 100, 0.35),
    ddapair=(P, 100, 0.35),
    fold_p=(N, 4, 2),       # fold source of xp follower, 10 uA
    fold_n=(N, 6, 2),       # fold source of xn follower, 15 uA
    ncas=(N, 10, 0.5),
    ptop=(P, 8, 1),         # top mirror, 5 uA
    pcas=(P, 8, 0.5),
    mp=(P, 30, 0.15),
    mpc=(P, 40, 0.5),
    mn=(NL, 30, 0.5),
    mcp=(P, 10, 0.15),
    mcn=(NL, 10, 0.5),
    mpr=(P, 5, 0.15),
    mnr=(NL, 5, 0.5),
    cc=0.0,                  # miller cap side, um (0 for none)
    cc_to="gn",
    vcn_dio=(N, 1, 8),       # nmos cascode bias diode
    vcp_dio=(P, 1, 4),       # pmos cascode bias diode, top mirror
    vco_dio=(P, 1, 4),       # pmos cascode bias diode, output
    itop=5, ir=2.5, iq_note=15,
)

def dev(name, d, s, g, b, spec, scale=1.0):
    kind, w, l = spec
    return f"{name} {d} {g} {s} {b} {kind} w={w*scale:g} l={l:g}"

def cell(p):
    L = [".subckt dxccii y xp xn zp zn vcm ibias vdd vss" + (" fbp fbn" if p.get("probe") else "")]
    u = p["nsrc"]
    def nsrc(name, d, cur):
        return dev(name, d, "vss", "nb", "vss", u, cur / 10)
    def psrc(name, d, cur, spec=None):
        spec = spec or p["tail"]
        return dev(name, d, "vdd", "pb", "vdd", spec, cur / 10)
    L += ["", "* bias reference",
          dev("xref", "ibias", "vss", "ibias", "vss", p["ref"]),
          dev("xnb", "nb", "vss", "ibias", "vss", p["nsrc"]),
          ]
    # nb is the gate of the nmos sources: tie to ibias
    L[-1] = None
    L = [x for x in L if x is not None]
    L = [x.replace(" nb ", " ibias ") for x in L]
    p_nb = "ibias"
    def nsrc(name, d, cur):
        return dev(name, d, "vss", p_nb, "vss", u, cur / 10)
    L += [nsrc("xsp", "pb", 10), dev("xpd", "pb", "vdd", "pb", "vdd", p["pdio"])]
    L += ["", "* cascode biases",
          psrc("xscn", "vcn", 5), dev("xdcn", "vcn", "vss", "vcn", "vss", p["vcn_dio"]),
          nsrc("xscp", "vcp", 5), dev("xdcp", "vcp", "vdd", "vcp", "vdd", p["vcp_dio"]),
          nsrc("xsco", "vco", 5), dev("xdco", "vco", "vdd", "vco", "vdd", p["vco_dio"])]
    ir = p["ir"]
    L += ["", "* class-ab bias stacks",
          dev("xmpr", "sp", "vdd", "sp", "vdd", p["mpr"]),
          dev("xmcpr", "vbp", "sp", "vbp", "sp", p["mcp"]),
          nsrc("xsbp", "vbp", ir),
          psrc("xsbn", "vbn", ir),
          dev("xmcnr", "vbn", "sn", "vbn", "vss", p["mcn"]),
          dev("xmnr", "sn", "vss", "sn", "vss", p["mnr"])]
    itop = p["itop"]
    for side in ("p", "n"):
        x = "x" + side
        z = "z" + side
        gp, gn, fl, fr = f"gp{side}", f"gn{side}", f"fl{side}", f"fr{side}"
        lf, rt, ta, tb, ca = f"tl{side}", f"tr{side}", f"ma{side}", f"mb{side}", f"ca{side}"
        L += ["", f"* {x} follower input" if side == "p" else f"* {x} difference stage input"]
        if side == "p":
            L += [psrc("xtp", "sp1", 10),
                  dev("xin1p", fr, "sp1", "y", "sp1", p["pair"]),
                  dev("xin2p", fl, "sp1", "fbp" if p.get("probe") else "xp", "sp1", p["pair"])]
            fold = p["fold_p"]
        else:
            L += [psrc("xtn1", "sn1", 10), psrc("xtn2", "sn2", 10),
                  dev("xin1n", fr, "sn1", "vcm", "sn1", p["ddapair"]),
                  dev("xin2n", fl, "sn1", "y", "sn1", p["ddapair"]),
                  dev("xin3n", fl, "sn2", "fbn" if p.get("probe") else "xn", "sn2", p["ddapair"]),
                  dev("xin4n", fr, "sn2", "vcm", "sn2", p["ddapair"])]
            fold = p["fold_n"]
        L += ["", f"* {x} folded cascode",
              dev(f"xfl{side}", fl, "vss", p_nb, "vss", fold),
              dev(f"xfr{side}", fr, "vss", p_nb, "vss", fold),
              dev(f"xcl{side}", lf, fl, "vcn", "vss", p["ncas"]),
              dev(f"xcr{side}", gn, fr, "vcn", "vss", p["ncas"]),
              dev(f"xta{side}", ta, "vdd", lf, "vdd", p["ptop"]),
              dev(f"xtb{side}", tb, "vdd", lf, "vdd", p["ptop"]),
              dev(f"xpa{side}", lf, ta, "vcp", "vdd", p["pcas"]),
              dev(f"xpb{side}", gp, tb, "vcp", "vdd", p["pcas"])]
        L += ["", f"* {x} class-ab control",
              dev(f"xcp{side}", gn, gp, "vbp", gp, p["mcp"]),
              dev(f"xcn{side}", gp, gn, "vbn", "vss", p["mcn"])]
        L += ["", f"* {x} output and its {z} repeat"]
        for o, tag in ((x, ""), (z, "z")):
            L += [dev(f"xmp{tag}{side}", f"d{tag}{side}", "vdd", gp, "vdd", p["mp"]),
                  dev(f"xmc{tag}{side}", o, f"d{tag}{side}", "vco", "vdd", p["mpc"]),
                  dev(f"xmn{tag}{side}", o, "vss", gn, "vss", p["mn"])]
        if p["cc"]:
            for t in p["cc_to"].split(","):
                t = t.replace("g", "g", 1) + side
                L.append(f"xcc{t} {t} {x} sky130_fd_pr__cap_mim_m3_1 w={p['cc']:g} l={p['cc']:g}")
    L += ["", ".ends dxccii"]
    return "\n".join(L) + "\n"

if __name__ == "__main__":
    p = dict(base)
    if len(sys.argv) > 2:
        for k, v in json.loads(sys.argv[2]).items():
            p[k] = tuple(v) if isinstance(v, list) else v
    open(sys.argv[1], "w").write("* class-AB candidate, generated by studies/conveyor/class_ab.py from studies/conveyor/class_ab.json\n" + cell(p))
