# Types out the phase-source section of bench/ota_headroom.sp (clkgen's timing, gap g).
# Usage: python3 bench/ota_headroom_phases.py > section.txt, then paste it over the section between
# "phases" and "the circuit" in the deck. Its output in that deck is generated, not hand-written.
g=2.0; tr=0.3; t0=1000
w=50-g-tr; wa=45-g-tr; wt=50-3*g-tr
L=[]
def pair(name, srcs, srcs_b, note):
    L.append(f"* {note}")
    for tag,ss in (("",srcs),("_b",srcs_b)):
        n=name+tag; prev="0"
        for i,s in enumerate(ss):
            node=f"{n}_s{i}"; L.append(f"v{n}{i} {node} {prev} {s}"); prev=node
        L.append(f"r{n} {prev} {n} 100")
V="{vdd}"; NV="{-vdd}"
ti=40  # track starts here: the boosted switches first charge their caps with their phase low
ta=t0        # the auto-zero opens at the edge that ends track
tr0=ta+g      # rst and C2's empty state open a gap later
pair("az",[f"pwl(0 0 {ti}n 0 {ti+tr}n {V} {ta}n {V} {ta+tr}n 0)"],[f"pwl(0 {V} {ti}n {V} {ti+tr}n 0 {ta}n 0 {ta+tr}n {V})"],
     "az: auto-zero in track, opens first, at the edge that ends track")
pair("rst",[f"pwl(0 0 {ti}n 0 {ti+tr}n {V} {tr0}n {V} {tr0+tr}n 0)"],[f"pwl(0 {V} {ti}n {V} {ti+tr}n 0 {tr0}n 0 {tr0+tr}n {V})"],
     "rst: track, opens a gap after az (the sampling instant)")
pair("trk",[f"pwl(0 0 {ti}n 0 {ti+tr}n {V} {t0+2*g}n {V} {t0+2*g+tr}n 0)"],[f"pwl(0 {V} {ti}n {V} {ti+tr}n 0 {t0+2*g}n 0 {t0+2*g+tr}n {V})"],
     "trk: track, opens a gap after rst")
pair("hold",[f"pwl(0 0 {t0+3*g}n 0 {t0+3*g+tr}n {V})"],[f"pwl(0 {V} {t0+3*g}n {V} {t0+3*g+tr}n 0)"],
     "hold: conversion, closes a gap after trk opens")
pair("c2r",[f"pulse(0 {V} {t0+g}n {tr}n {tr}n {g-tr}n 100n 9)"],[f"pulse({V} 0 {t0+g}n {tr}n {tr}n {g-tr}n 100n 9)"],
     "c2r: C2's bottom to vcm, conversion cycles, from clk rise + g to + 2g")
pair("top",[f"pulse(0 {V} {t0+3*g}n {tr}n {tr}n {wt}n 100n 9)"],[f"pulse({V} 0 {t0+3*g}n {tr}n {tr}n {wt}n 100n 9)"],
     "top: C2's top to vsum, conversion cycles, from clk rise + 3g to clk fall")
pair("tc1",[f"pwl(0 0 {ti}n 0 {ti+tr}n {V} {t0+2*g}n {V} {t0+2*g+tr}n 0)", f"pulse(0 {V} {t0+3*g}n {tr}n {tr}n {wt}n 100n 9)"],
           [f"pwl(0 {V} {ti}n {V} {ti+tr}n 0 {t0+2*g}n 0 {t0+2*g+tr}n {V})", f"pulse({V} 0 {t0+3*g}n {tr}n {tr}n {wt}n 100n 9)", f"dc {NV}"],
     "tc1 = trk or top: C1's top to vsum")
pair("sh",[f"pulse(0 {V} {t0+4*g}n {tr}n {tr}n {wt}n 100n 9)"],[f"pulse({V} 0 {t0+4*g}n {tr}n {tr}n {wt}n 100n 9)"],
     "sh: C1 and C2 bottoms joined, from clk rise + 4g to clk fall + g")
pair("ax",[f"pulse(0 {V} {t0+55}n {tr}n {tr}n {wa}n 100n 7)"],[f"pulse({V} 0 {t0+55}n {tr}n {tr}n {wa}n 100n 7)"],
     "ax: crossed accumulations 1..7 (r0..r6 > 0 for vin = +0.99 V), clk fall + 5 ns to clk rise - g")
pair("as",[f"pwl(0 0 {ti}n 0 {ti+tr}n {V} {tr0}n {V} {tr0+tr}n 0)", f"pulse(0 {V} {t0+755}n {tr}n {tr}n {wa}n 100n 1)"],
          [f"pwl(0 {V} {ti}n {V} {ti+tr}n 0 {tr0}n 0 {tr0+tr}n {V})", f"pulse({V} 0 {t0+755}n {tr}n {tr}n {wa}n 100n 1)", f"dc {NV}"],
     "as: C2 empty in track; straight accumulation 8 (r7 < 0)")
pair("c1",[f"pulse(0 {V} {2*g}n {tr}n {tr}n {w}n 100n)"],[f"pulse({V} 0 {2*g}n {tr}n {tr}n {w}n 100n)"],
     "c1: CMFB phase 1, clk high less a gap at its start, a gap late")
pair("c2",[f"pulse(0 {V} {50+2*g}n {tr}n {tr}n {w}n 100n)"],[f"pulse({V} 0 {50+2*g}n {tr}n {tr}n {w}n 100n)"],
     "c2: CMFB phase 2, clk low less a gap at its start, a gap late")
print("\n".join(L))
