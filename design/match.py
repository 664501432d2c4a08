"""Input match sweep."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = "design/match.toml"
BENCH = "match"
OUTPUT = ROOT / "design" / "match.csv"
RUNS = ROOT / "build" / "signoff" / "match"
TYPICAL = "tt"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_cold_passive_high", "ss_hot_passive_low", "ff_hot_passive_low"]
# Trial change of Cex beside the drawn one, in fF
CEX_DELTAS_FF = list(range(-100, 41, 10))
# E24 SMT parts, in nH, each behind the 1 nH bond wire
SMT_NH = [4.7, 5.1, 5.6, 6.2]
BOND_NH = 1.0
TOLERANCE = 0.05
TYPICAL_S11_DB = -10.0
CORNER_S11_DB = -9.0
# Screen each trial first where the cap-low corners and a short Lg pull S11 up most
SCREEN_CORNERS = ["ff_cold", "ss_hot_passive_low", "ff_hot_passive_low"]
FIGURES = ["nf_db", "s11_max_db", "s21_min_db", "nfmin_db", "nf_minus_nfmin_db"]
LINE = re.compile(r"^match (\S+)((?: \S+=\S+)*): (.*)$")


class MatchError(Exception):
    """A sweep run that failed or printed less than expected."""


def say(text):
    """Print one progress line."""
    print(f"match: {text}", flush=True)


def lg_text(henries):
    """Return an inductance as ngspice text in nH, rounded to a picohenry."""
    return f"{round(henries * 1e9, 3):g}n"


def sweep(corners, deltas_ff, inductances, jobs, folder):
    """Run the match bench over corners, Cex changes and Lg values, and return figures by (corner, delta, lg)."""
    command = ["signoff", "sim", CONFIGURATION, BENCH, "--corner", ",".join(corners), "-j", str(jobs),
               "--out", str(folder),
               "--at", "cex_delta=" + ",".join(f"{delta}f" for delta in deltas_ff),
               "--at", "lg=" + ",".join(lg_text(value) for value in inductances)]
    say(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        settings = dict(item.split("=", 1) for item in match.group(2).split())
        pairs = [item.split("=", 1) for item in match.group(3).split(", ")]
        figures = {name: value for name, value in pairs}
        if any(name not in figures for name in FIGURES):
            raise MatchError(f"a run printed {match.group(3)!r}, not every figure of {', '.join(FIGURES)}")
        delta = float(settings["cex_delta"].rstrip("f")) if settings["cex_delta"] != "0.0" else 0.0
        lg = float(settings["lg"].rstrip("n"))
        found[(match.group(1), delta, lg)] = {name: float(figures[name]) for name in FIGURES}
    # Refuse a sweep with a missing run
    expected = [(corner, float(delta), round(value * 1e9, 3)) for corner in corners for delta in deltas_ff for value in inductances]
    missing = [key for key in expected if key not in found]
    if done.returncode != 0 or missing:
        tail = "\n".join(done.stdout.splitlines()[-5:] + done.stderr.splitlines()[-5:])
        raise MatchError(f"{len(missing)} of {len(expected)} runs printed no figures (status {done.returncode})\n{tail}")
    return found


def main(arguments=None):
    """Sweep Cex and Lg at tt, check the best trials at every corner with Lg 5 % either way, and write the table."""
    parser = argparse.ArgumentParser(prog="design/match.py", description="Sweep the input match on the extracted circuit.")
    parser.add_argument("--jobs", type=int, default=2, help="cores for signoff sim")
    options = parser.parse_args(arguments)
    try:
        # Sweep the grid at tt
        nominal = [(smt + BOND_NH) * 1e-9 for smt in SMT_NH]
        grid = sweep([TYPICAL], CEX_DELTAS_FF, nominal, options.jobs, RUNS / "grid")
        rows = [{"stage": "grid", "corner": corner, "cex_delta_ff": delta, "lg_nh": lg, **figures}
                for (corner, delta, lg), figures in sorted(grid.items())]
        # Rank the trials that meet S11 at tt
        ranked = sorted((figures["nf_db"], delta, lg) for (_, delta, lg), figures in grid.items() if figures["s11_max_db"] <= TYPICAL_S11_DB)
        say(f"{len(ranked)} of {len(grid)} trials keep S11 at most {TYPICAL_S11_DB:g} dB at tt")
        chosen = None
        for nf, delta, lg in ranked:
            # Screen the trial at the cap-low corners with Lg 5 % low
            short = sweep(SCREEN_CORNERS, [delta], [lg * 1e-9 * (1 - TOLERANCE)], options.jobs, RUNS / f"screen_{delta:g}_{lg:g}")
            rows += [{"stage": "screen", "corner": corner, "cex_delta_ff": d, "lg_nh": l, **figures}
                     for (corner, d, l), figures in sorted(short.items())]
            worst = max(figures["s11_max_db"] for figures in short.values())
            say(f"Cex {delta:+g} fF, Lg {lg:g} nH: NF {nf:.3f} dB at tt, S11 at most {worst:.2f} dB at the cap-low corners with Lg 5 % low")
            if worst > CORNER_S11_DB:
                continue
            # Check the trial at every corner with Lg 5 % either way
            values = [lg * 1e-9 * (1 - TOLERANCE), lg * 1e-9, lg * 1e-9 * (1 + TOLERANCE)]
            corners = sweep(CORNERS, [delta], values, options.jobs, RUNS / f"candidate_{delta:g}_{lg:g}")
            rows += [{"stage": "candidate", "corner": corner, "cex_delta_ff": d, "lg_nh": l, **figures}
                     for (corner, d, l), figures in sorted(corners.items())]
            worst = max(figures["s11_max_db"] for figures in corners.values())
            worst_nf = max(figures["nf_db"] for figures in corners.values())
            say(f"Cex {delta:+g} fF, Lg {lg:g} nH: worst NF {worst_nf:.3f} dB, worst S11 {worst:.2f} dB over the corners with Lg 5 % either way")
            if worst <= CORNER_S11_DB:
                chosen = (delta, lg)
                break
        if chosen is None:
            raise MatchError(f"no trial keeps S11 at most {CORNER_S11_DB:g} dB at every corner with Lg 5 % either way")
        for row in rows:
            row["chosen"] = int((row["cex_delta_ff"], row["lg_nh"]) == chosen and row["stage"] == "grid")
        # Write the table
        with open(OUTPUT, "w", newline="") as handle:
            handle.write("# generated by design/match.py (make match) from the match bench on the drawn blocks extracted\n")
            writer = csv.DictWriter(handle, fieldnames=["stage", "corner", "cex_delta_ff", "lg_nh", *FIGURES, "chosen"])
            writer.writeheader()
            writer.writerows(rows)
        say(f"chose Cex {chosen[0]:+g} fF beside the drawn Cex and Lg {chosen[1]:g} nH; wrote {OUTPUT.relative_to(ROOT)}")
    except MatchError as error:
        print(f"match: Error: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
