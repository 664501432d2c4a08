"""Constant-current locus search."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 2.45e9
OMEGA = 2 * math.pi * FREQUENCY
CORE_CURRENT = 3.8e-3
FINGERS = 200
LEAST_FINGER = 0.42
LENGTH = 0.15
POLY_SHEET = 48.0
GATE_WIRING = 0.5
CDC = 2.916e-12
CDC_BOTTOM = 0.015
# Take the pad and clamp from the drawn block, extracted at tt, with the pad's substrate loss
# and the clamp's own loss in parallel.
PAD_CAPACITANCE = 277.6e-15
PAD_LOSS = 53e3
PAD_WIRING = 20e-15
LG_QUALITY = 75.0
LS_QUALITY = 10.0
RB_LENGTH = 14.1
BODY_FACTOR = 1.35
VDD = 1.8
BARE_DRAIN = 0.9
SWEEP_TOP = 1.8
WIDTHS = [84, 90, 100, 110, 120, 130, 140, 150, 175, 200, 250, 300]
CEX_GRID = np.linspace(0.0, 1.0e-12, 21)
MATCH_DB = -13.0
# Treat widths within a tenth of a dB of the least NF as equal, and take the one of most gain among them.
NF_TIE_DB = 0.1
LS_GRID = np.linspace(1.0e-9, 6.0e-9, 21)
MAP_CEX = np.linspace(0.0, 2.0e-12, 26)
MAP_LS = np.linspace(1.0e-9, 8.0e-9, 29)


class LocusError(Exception):
    """A width or a sweep that the search must not extrapolate."""


def gate_resistance(width):
    """Return the gate resistance of FINGERS fingers contacted at one end, plus wiring."""
    count = fingers(width)
    return POLY_SHEET * width / count / LENGTH / 3.0 / count + GATE_WIRING


def fingers(width):
    """Return the finger count, 200 so that a 1:100 replica has two equal fingers, refusing a finger under the model's least."""
    if width / FINGERS < LEAST_FINGER - 1e-9:
        raise LocusError(f"W = {width} um gives fingers of {width / FINGERS:.3f} um, under the model's {LEAST_FINGER} um")
    return FINGERS


def device(name, drain, gate, source, width):
    """Return an nfet_01v8 line with its fingers and junction areas."""
    count = fingers(width)
    finger = width / count
    strips = count // 2
    area = strips * finger * 0.29
    perimeter = 2 * strips * (finger + 0.29)
    return (f"{name} {drain} {gate} {source} 0 sky130_fd_pr__nfet_01v8 L={LENGTH} W={width} nf={count} "
            f"ad={area:.3f} as={area:.3f} pd={perimeter:.3f} ps={perimeter:.3f}")


def models():
    """Return the line that loads the kit's models at tt."""
    return f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt"


def deck(width, control):
    """Return the locus deck for one width around a control block."""
    return f"""locus at W = {width} um
{models()}
.options sparse
* board source and Lg
V1 src 0 dc 0 ac 1 portnum 1 z0 50
Llg src lgmid 1p
Rlg lgmid pad 1m
* pad and clamp as the drawn block's capacitance with its substrate loss, then the DC block
Cpad pad 0 {PAD_CAPACITANCE}
Rpad pad 0 {PAD_LOSS}
Vdd vdd 0 {VDD}
Cdc pad g {CDC}
Cbottom pad 0 {CDC * CDC_BOTTOM}
Cwire pad 0 {PAD_WIRING}
* bias through the high-resistance poly
Vbias vb 0 dc 0.8
Xrb vb g 0 sky130_fd_pr__res_high_po_0p35 l={RB_LENGTH}
Rgate g gi {gate_resistance(width):.4f}
Cex gi s 1p
{device("Xm1", "mid", "gi", "s", width)}
Ls s sl 1n
Rls sl 0 1
{device("Xm2", "d", "vdd", "mid", width)}
* ideal feed and output port for the search only
Lfeed vdd d 1u
Cout d out 100p
V2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
{control}
.endc
.end
"""


def run(text, folder):
    """Run one deck in ngspice and return its printed rows, grouped by their first word."""
    path = Path(folder) / "locus.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=1800)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", done.stdout):
        raise RuntimeError(f"ngspice failed in {folder}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    groups = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if words and words[0] in ("row", "matched", "current", "bare", "inductor"):
            groups.setdefault(words[0], []).append([float(word) for word in words[1:]])
    return groups


def set_ls(inductance, vg):
    """Return the control lines that set Ls with its loss, and lift the gate bias by its DC drop."""
    loss = OMEGA * inductance / LS_QUALITY
    return (f"alter @ls[inductance] = {inductance:.6e}\nalter @rls[resistance] = {loss:.6e}\n"
            f"alter vbias dc = {vg + BODY_FACTOR * CORE_CURRENT * loss:.6f}")


POINT = """alter @cex[capacitance] = {cex:.6e}
{ls}
alter @llg[inductance] = 1e-12
alter @rlg[resistance] = 1e-3
op
let id = -i(vdd)
echo current $&id
sp lin 1 {f} {f} 1
let zin = 50*(1+s_1_1)/(1-s_1_1)
let zopt = 50*(1+sopt)/(1-sopt)
let zinr = real(zin)
let zini = imag(zin)
let zoptr = real(zopt)
let zopti = imag(zopt)
let nfr = real(nf)
let nfminr = real(nfmin)
let rnr = real(rn)
echo row {tag} $&zinr $&zini $&zoptr $&zopti $&nfr $&nfminr $&rnr
let lgv = -zini/(2*pi*{f}) {shift}
if lgv < 1e-12
let lgv = 1e-12
end
let rlgv = 2*pi*{f}*lgv/{q}
alter @llg[inductance] = $&lgv
alter @rlg[resistance] = $&rlgv
echo inductor $&lgv
sp lin 1 {f} {f} 1
let nfr = real(nf)
let nfminr = real(nfmin)
let s11 = db(s_1_1)
let s21 = db(s_2_1)
let s11r = real(s11)
let s21r = real(s21)
echo matched {tag} $&nfr $&s11r $&s21r $&nfminr"""


def measure_point(tag, cex, ls, vg, shift=0.0):
    """Return the control lines for one Cex and Ls: the pad's Zin and Zopt with Lg at zero, then with Lg set."""
    return POINT.format(cex=max(cex, 1e-18), ls=set_ls(ls, vg), f=FREQUENCY, tag=tag, q=LG_QUALITY,
                        shift=f"+ {shift:.6e}" if shift else "")


def crossing(gate, current, target=CORE_CURRENT):
    """Return the gate voltage where a rising current sweep meets the target, refusing one that never reaches it."""
    gate, current = np.asarray(gate, dtype=float), np.asarray(current, dtype=float)
    if gate.size < 2 or current.size != gate.size:
        raise LocusError("the bias sweep is empty or ragged")
    if current.max() < target:
        raise LocusError(f"the bias sweep tops out at {current.max() * 1e3:.3f} mA at {gate[-1]:.3f} V, "
                         f"under {target * 1e3:.2f} mA")
    if current.min() > target:
        raise LocusError(f"the bias sweep starts at {current.min() * 1e3:.3f} mA, over {target * 1e3:.2f} mA")
    index = int(np.argmax(current >= target))
    low, high = current[index - 1], current[index]
    return float(gate[index - 1] + (target - low) * (gate[index] - gate[index - 1]) / (high - low))


def bias(width, folder):
    """Find the gate bias that gives the core current with Ls at 1 nH."""
    control = f"{set_ls(1e-9, 0.8)}\ndc vbias 0.3 {SWEEP_TOP} 0.002\nlet id = -i(vdd)\nwrdata bias.dat id"
    run(deck(width, control), folder)
    rows = np.loadtxt(Path(folder) / "bias.dat")
    return crossing(rows[:, 0], rows[:, 1]) - BODY_FACTOR * CORE_CURRENT * OMEGA * 1e-9 / LS_QUALITY


def bare_nfmin(width, vg, folder):
    """Return the bare device's NFmin at its locus bias, gate and drain at ideal ports, its drain held in saturation."""
    text = f"""bare device
{models()}
.options sparse
V1 g 0 dc {vg} ac 1 portnum 1 z0 50
V2 d 0 dc {BARE_DRAIN} ac 0 portnum 2 z0 50
{device("Xm1", "d", "g", "0", width)}
.control
set num_threads=1
op
let vdsat = @m.xm1.msky130_fd_pr__nfet_01v8[vdsat]
echo current $&vdsat
sp lin 1 {FREQUENCY} {FREQUENCY} 1
let nfminr = real(nfmin)
echo bare $&nfminr
.endc
.end
"""
    groups = run(text, folder)
    vdsat = groups["current"][0][0]
    if vdsat > BARE_DRAIN - 0.1:
        raise LocusError(f"W = {width} um: the bare device's Vdsat of {vdsat:.3f} V leaves its {BARE_DRAIN} V drain "
                         "out of saturation")
    return groups["bare"][0][0]


def grid(width, vg, folder, cex_values=CEX_GRID, ls_values=LS_GRID):
    """Sweep Cex and Ls, recording the pad's Zin and Zopt and the NF once Lg cancels Im[Zin]."""
    lines = []
    for i, cex in enumerate(cex_values):
        for j, ls in enumerate(ls_values):
            lines.append(measure_point(i * 1000 + j, cex, ls, vg))
    groups = run(deck(width, "\n".join(lines)), folder)
    table = {}
    for current, row, inductor, matched in zip(groups["current"], groups["row"], groups["inductor"], groups["matched"]):
        i, j = divmod(int(row[0]), 1000)
        table[i, j] = {"current": current[0], "zin": complex(row[1], row[2]), "zopt": complex(row[3], row[4]),
                       "nfmin": row[6], "lg": inductor[0], "nf": matched[1], "s11": matched[2], "s21": matched[3],
                       "matched_nfmin": matched[4]}
    return table


def solve(table):
    """Pick the matched point (S11 at or below MATCH_DB with Lg set) of least NF, and report how far Re[Zopt] is from 50 ohm."""
    matched = [(key, value) for key, value in table.items() if value["s11"] <= MATCH_DB]
    if not matched:
        key, value = min(table.items(), key=lambda item: item[1]["s11"])
        return key, value, False
    key, value = min(matched, key=lambda item: item[1]["nf"])
    return key, value, True


def refine(width, vg, cex, ls, folder):
    """Sweep Lg about the value that cancels Im[Zin] and keep the one with the least S11."""
    shifts = np.linspace(-1.5e-9, 1.5e-9, 31)
    lines = [measure_point(k, cex, ls, vg, shift) for k, shift in enumerate(shifts)]
    groups = run(deck(width, "\n".join(lines)), folder)
    k = min(range(len(shifts)), key=lambda n: groups["matched"][n][2])
    matched = groups["matched"][k]
    return [k, groups["inductor"][k][0], *matched[1:]], groups["current"][k][0]


def point(width):
    """Run the whole search at one width, in a folder of its own."""
    with tempfile.TemporaryDirectory(prefix=f"locus{width}_") as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        print(f"W = {width} um: bias search", flush=True)
        vg = bias(width, folder)
        bare = bare_nfmin(width, vg, folder)
        print(f"W = {width} um: Vgs = {vg:.4f} V, bare NFmin = {bare:.3f} dB; Cex and Ls grid", flush=True)
        table = grid(width, vg, folder)
        (i, j), chosen, matched = solve(table)
        # Search a finer grid around the coarse choice
        cex_fine = np.clip(CEX_GRID[i] + np.linspace(-40e-15, 40e-15, 17), 0.0, None)
        ls_fine = np.clip(LS_GRID[j] + np.linspace(-0.25e-9, 0.25e-9, 21), 0.2e-9, None)
        print(f"W = {width} um: fine grid about Cex = {CEX_GRID[i] * 1e15:.0f} fF, Ls = {LS_GRID[j] * 1e9:.2f} nH", flush=True)
        table = grid(width, vg, folder, cex_fine, ls_fine)
        (i, j), chosen, matched = solve(table)
        cex, ls, zin, zopt = cex_fine[i], ls_fine[j], chosen["zin"], chosen["zopt"]
        best, current = refine(width, vg, cex, ls, folder)
        print(f"W = {width} um: Cex = {cex * 1e15:.0f} fF, Ls = {ls * 1e9:.3f} nH, Lg = {best[1] * 1e9:.3f} nH, "
              f"Zin = {zin:.1f}, Zopt = {zopt:.1f}, NF = {best[2]:.3f} dB, NF - NFmin = {best[2] - best[5]:.3f} dB, "
              f"S11 = {best[3]:.1f} dB, matched = {matched}", flush=True)
        return {"width_um": width, "vgs_v": round(vg, 4), "core_ma": round(current * 1e3, 4),
                "bare_nfmin_db": round(bare, 4), "cex_ff": round(cex * 1e15, 1), "ls_nh": round(ls * 1e9, 4),
                "lg_nh": round(best[1] * 1e9, 4), "re_zin_ohm": round(zin.real, 2), "im_zin_ohm": round(zin.imag, 2),
                "re_zopt_ohm": round(zopt.real, 2), "im_zopt_ohm": round(zopt.imag, 2),
                "nf_db": round(best[2], 4), "nf_minus_nfmin_db": round(best[2] - best[5], 4),
                "s11_db": round(best[3], 2), "s21_pad_db": round(best[4], 2),
                "matched": int(matched), "rg_ohm": round(gate_resistance(width), 3)}


def map_point(width):
    """Sweep Re[Zin] and Re[Zopt] over a wide Cex and Ls grid at one width, for the map."""
    with tempfile.TemporaryDirectory(prefix=f"locusmap{width}_") as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        print(f"map at W = {width} um: bias search", flush=True)
        vg = bias(width, folder)
        print(f"map at W = {width} um: {len(MAP_CEX)} x {len(MAP_LS)} points", flush=True)
        table = grid(width, vg, folder, MAP_CEX, MAP_LS)
    zin = np.array([[table[i, j]["zin"] for j in range(len(MAP_LS))] for i in range(len(MAP_CEX))])
    zopt = np.array([[table[i, j]["zopt"] for j in range(len(MAP_LS))] for i in range(len(MAP_CEX))])
    return zin, zopt


def plot_map(width, zin, zopt, design, path):
    """Plot Re[Zin] and Re[Zopt] over Cex and Ls, with their 50 ohm contours and the design point."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cex, ls = np.meshgrid(MAP_CEX * 1e15, MAP_LS * 1e9, indexing="ij")
    figure, axis = plt.subplots(figsize=(6, 4.5), dpi=100)
    levels = [20, 30, 40, 50, 60, 80]
    zin_lines = axis.contour(cex, ls, zin.real, levels=levels, colors="C0", linewidths=1)
    zopt_lines = axis.contour(cex, ls, zopt.real, levels=levels, colors="C3", linewidths=1, linestyles="--")
    axis.clabel(zin_lines, fontsize=7, fmt="%d")
    axis.clabel(zopt_lines, fontsize=7, fmt="%d")
    # Mark where both real parts sit nearest 50 ohm
    distance = np.abs(zin.real - 50) + np.abs(zopt.real - 50)
    i, j = np.unravel_index(np.argmin(distance), distance.shape)
    gap = zin[i, j].imag + zopt[i, j].imag
    axis.plot(cex[i, j], ls[i, j], "ks", label=f"both near 50 ohm, Im[Zin] + Im[Zopt] = {gap:.0f} ohm")
    axis.plot(design["cex_ff"], design["ls_nh"], "o", color="C2", label=f"design point (S11 at most {MATCH_DB:g} dB)")
    axis.plot([], [], color="C0", label="Re[Zin] (ohm)")
    axis.plot([], [], color="C3", linestyle="--", label="Re[Zopt] (ohm)")
    axis.set_xlabel("Cex (fF)")
    axis.set_ylabel("Ls (nH)")
    axis.set_title(f"Re[Zin] and Re[Zopt] at the pad, W = {width} um, tt, schematic")
    axis.legend(fontsize=7, loc="upper right")
    figure.text(0.99, 0.01, "generated by design/locus.py (make locus)", ha="right", fontsize=7, color="0.4")
    figure.tight_layout()
    figure.savefig(path)
    return zin[i, j], zopt[i, j], cex[i, j], ls[i, j]


def choose(rows):
    """Return the matched width of most gain among those within NF_TIE_DB of the least NF."""
    matched = [row for row in rows if row["matched"]]
    if not matched:
        raise LocusError("no width reaches the power match")
    least = min(row["nf_db"] for row in matched)
    return max((row for row in matched if row["nf_db"] <= least + NF_TIE_DB), key=lambda row: row["s21_pad_db"])


def plot(rows, path):
    """Plot NF along the locus against the bare-device NFmin choice."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    widths = [row["width_um"] for row in rows]
    design = choose(rows)
    bare = min(rows, key=lambda row: row["bare_nfmin_db"])
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(widths, [row["nf_db"] for row in rows], "o-", label="matched amplifier NF (Cp, Cdc, Cex, Lg, Ls)")
    axis.plot(widths, [row["bare_nfmin_db"] for row in rows], "s--", label="bare device NFmin")
    axis.plot(widths, [row["nf_minus_nfmin_db"] for row in rows], "^:", label="matched NF minus its NFmin")
    axis.axvline(design["width_um"], color="C0", alpha=0.4, label=f"design point, {design['width_um']} um")
    axis.axvline(bare["width_um"], color="C1", alpha=0.6, linestyle=":", label=f"bare NFmin choice, {bare['width_um']} um")
    axis.set_xlabel("M1 width (um) at 3.8 mA")
    axis.set_ylabel("noise figure at 2.45 GHz (dB)")
    axis.set_title("Constant-current locus, tt, 1.8 V, 27 C, schematic")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.text(0.99, 0.01, "generated by design/locus.py (make locus)", ha="right", fontsize=7, color="0.4")
    figure.tight_layout()
    figure.savefig(path)


def read_rows(path):
    """Read the rows of an earlier run's CSV."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return [{key: float(value) if "." in value else int(value) for key, value in row.items()} for row in csv.DictReader(lines)]


def main():
    """Run the search over every width, or plot an earlier run."""
    parser = argparse.ArgumentParser(description="Constant-current locus search")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "design" / "locus"))
    parser.add_argument("--widths", type=float, nargs="*", default=WIDTHS)
    parser.add_argument("--replot", action="store_true", help="plot the CSV of an earlier run without simulating")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    if arguments.replot:
        print(f"locus: plotting {out.with_suffix('.csv')}", flush=True)
        plot(read_rows(out.with_suffix(".csv")), out.with_suffix(".png"))
        return 0
    print(f"locus: {len(arguments.widths)} widths on {arguments.workers} workers", flush=True)
    widths = [int(width) for width in arguments.widths]
    try:
        # Refuse a width out of reach before any simulation
        for width in widths:
            fingers(width)
        with ProcessPoolExecutor(max(1, arguments.workers)) as pool:
            rows = list(pool.map(point, widths))
            design = choose(rows)
            zin, zopt = pool.submit(map_point, design["width_um"]).result()
    except LocusError as error:
        print(f"Error: {error}", flush=True)
        return 1
    with open(out.with_suffix(".csv"), "w", newline="") as handle:
        handle.write("# generated by design/locus.py (make locus)\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    plot(rows, out.with_suffix(".png"))
    both_zin, both_zopt, both_cex, both_ls = plot_map(design["width_um"], zin, zopt, design,
                                                       out.with_name(out.name + "_map.png"))
    print(f"locus: at W = {design['width_um']} um both real parts come nearest 50 ohm at Cex = {both_cex:.0f} fF, "
          f"Ls = {both_ls:.2f} nH, with Zin = {both_zin:.1f} and Zopt = {both_zopt:.1f} ohm", flush=True)
    bare = min(rows, key=lambda row: row["bare_nfmin_db"])
    print(f"locus: bare-device NFmin choice W = {bare['width_um']} um, matched NF there = {bare['nf_db']} dB", flush=True)
    print(f"locus: design point W = {design['width_um']} um, NF = {design['nf_db']} dB, "
          f"NF - NFmin = {design['nf_minus_nfmin_db']} dB", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
