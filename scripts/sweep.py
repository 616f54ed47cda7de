#!/usr/bin/env python3
"""Sweep ENR at 150 GHz against alpha and stage-1 current, and fit the trim code law."""
import argparse
import math
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spice_run  # noqa: E402

LIMITS = ROOT / "signoff" / "spotnoise.limits.toml"
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
CODES = 32
WORKERS = 3
KELVIN_27C = 300.15
FLOOR_ALPHA = 0.0011
ALPHA_TOP = 0.97
STEP_TARGET = 0.46
SHARE_CORNERS = ("tt", "slow_hot", "fast_cold")
SPREAD_PAIR = ("fast_hot", "slow_hot")
COLUMNS = ["frequency", "onoise_spectrum", "alpha", "i1", "stage1", "output", "signal", "collector"]


def temperatures():
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    return {name: corners[name]["temp"] for name in CORNERS}


def bias_parameters(celsius):
    """The sweep deck's ideal bias at a temperature: shaped as T squared, ptat as T."""
    ratio = (celsius + 273.15) / KELVIN_27C
    return {"shaped": f"{ratio ** 2:.6f}", "ptat": f"{ratio:.6f}"}


def run(corner, celsius, folder, extracted):
    """Run the sweep deck at one corner with the shaped and PTAT bias of its temperature."""
    print(f"sweep: {corner} started", file=sys.stderr, flush=True)

    # clear the last run's points, which a changed grid would otherwise mix into this one
    for stale in Path(folder).glob("sweep_*.dat"):
        stale.unlink()
    command = [sys.executable, str(ROOT / "scripts/spice_run.py"), str(ROOT / "benches/sweep.sp"),
               "--corner", corner, "--dir", str(folder), "--extracted", str(extracted),
               *(f"--param={key}={value}" for key, value in bias_parameters(celsius).items())]
    result = subprocess.run(command, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    if result.returncode:
        sys.exit(f"sweep: {corner} failed\n{result.stderr[-2000:]}")
    print(f"sweep: {corner} done", file=sys.stderr, flush=True)
    return {"alpha": read(folder, "sweep_alpha_*.dat", "alpha"),
            "stage1": read(folder, "sweep_stage1_*.dat", "i1")}


def read(folder, pattern, key):
    """Rows of (swept value, point) sorted by the swept value."""
    rows = []
    for path in measure.family(folder, pattern):
        columns = measure.read_table(path, COLUMNS)
        temperatures = measure.band_temperatures(path)
        point = {name: columns[name][0] for name in COLUMNS[2:]}
        point["t_150"] = temperatures[measure.CENTER]
        point["t_band"] = temperatures
        rows.append((point[key], point))
    return sorted(rows, key=lambda row: row[0])


def enr(temperature):
    return measure.enr_db(temperature) if temperature > measure.T_REFERENCE else float("nan")


def interpolate(points, x):
    """Linear interpolation in a sorted list of (x, y), held inside its ends."""
    if x <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


class Corner:
    """One corner's curves against alpha, with the floor taken off."""

    def __init__(self, name, data):
        self.name = name
        rows = [point for _, point in data["alpha"]]
        self.floor = min(rows, key=lambda point: point["alpha"])
        self.rows = [point for point in rows if point["alpha"] > FLOOR_ALPHA]
        top = max(self.rows, key=lambda point: point["alpha"])
        self.unit_swing = top["collector"] / top["alpha"]
        self.stage1 = [point for _, point in data["stage1"]]
        self.raw = [(math.log(point["alpha"]), 10 * math.log10(point["t_150"] - self.floor["t_150"]))
                    for point in self.rows]
        self.full = [(math.log(point["alpha"]), point["t_150"]) for point in self.rows]

    def raw_db(self, alpha):
        return interpolate(self.raw, math.log(alpha))

    def enr_150(self, alpha):
        return enr(interpolate(self.full, math.log(alpha)))

    def octave(self, high):
        return self.raw_db(high) - self.raw_db(high / 2)

    def enr_octave(self, high):
        return self.enr_150(high) - self.enr_150(high / 2)

    def share(self, alpha):
        """The signal cascode's share of the RF current at 150 GHz, against its share at the top alpha."""
        points = [(math.log(point["alpha"]), point["collector"] / self.unit_swing) for point in self.rows]
        return interpolate(points, math.log(alpha))

    def band_at(self, target):
        """Lowest band ENR where ENR at 150 GHz crosses the target, or at the top alpha if it never does."""
        enrs = [enr(point["t_150"]) for point in self.rows]
        for lower, upper, low, high in zip(self.rows, self.rows[1:], enrs, enrs[1:]):
            if low <= target <= high:
                share = (target - low) / (high - low)
                band = [enr(a + share * (b - a)) for a, b in zip(lower["t_band"], upper["t_band"])]
                return min(band), True
        return min(enr(value) for value in self.rows[-1]["t_band"]), False


def fit(corners, top=ALPHA_TOP, target=STEP_TARGET):
    """Alphas from code 31 down, each step the largest that keeps every corner's ENR step at the target."""
    alphas = [top]
    for _ in range(CODES - 1):
        previous = alphas[-1]
        start = [corner.enr_150(previous) for corner in corners]
        near, far = math.log(previous), math.log(previous) - math.log(3)
        for _ in range(60):
            middle = (near + far) / 2
            steps = [base - corner.enr_150(math.exp(middle)) for corner, base in zip(corners, start)]
            near, far = (middle, far) if max(steps) < target else (near, middle)
        alphas.append(math.exp(near))
    return alphas[::-1], f"code 31 at {top}, largest ENR step {target} dB at every code"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default="build/sweep", help="run folders go under here")
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted/output_core.spice"),
                        help="output_core's extracted netlist (signoff extract signoff/output_core.toml)")
    args = parser.parse_args()

    # sweep every corner, up to three at a time
    celsius = temperatures()
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(run, name, celsius[name], Path(args.dir).resolve() / name, args.extracted)
                for name in CORNERS}
        data = {name: job.result() for name, job in jobs.items()}
    corners = [Corner(name, data[name]) for name in CORNERS]

    # write the table
    table = ROOT / "doc" / "sweep.csv"
    with table.open("w") as out:
        out.write(f"# written by scripts/sweep.py from benches/sweep.sp (extracted output_core, other blocks schematic, ideal bias sources), commit {spice_run.commit()}\n")
        out.write("corner,sweep,alpha,i1_ma,stage1_ma,output_ma,signal_ma,rf_share,t_150_k,enr_150_db,enr_band_min_db\n")
        for corner in corners:
            for sweep, rows in (("alpha", [corner.floor] + corner.rows), ("stage1", corner.stage1)):
                for point in rows:
                    band = min(enr(value) for value in point["t_band"])
                    share = point["collector"] / corner.unit_swing if sweep == "alpha" else float("nan")
                    out.write(f"{corner.name},{sweep},{point['alpha']:.4f},{point['i1'] * 1e3:.4f},"
                              f"{point['stage1'] * 1e3:.4f},{point['output'] * 1e3:.4f},"
                              f"{point['signal'] * 1e3:.4f},{share:.4f},{point['t_150']:.1f},"
                              f"{enr(point['t_150']):.3f},{band:.3f}\n")

    # report floors, octaves and spread
    print("corner      floor_K  floor_dB  dB/oct 0.97  0.485  0.243  0.121  enr_0.15  enr_0.97  band_at_17.75")
    for corner in corners:
        band, reached = corner.band_at(measure.ENR_TARGET_DB)
        octaves = "  ".join(f"{corner.enr_octave(high):5.2f}" for high in (0.97, 0.485, 0.2425, 0.12125))
        print(f"{corner.name:10s} {corner.floor['t_150']:8.0f}  {enr(corner.floor['t_150']):8.2f}  "
              f"      {octaves}  {corner.enr_150(0.15):8.2f}  {corner.enr_150(ALPHA_TOP):8.2f}  "
              f"{band:6.2f}{'' if reached else ' (not reached, at alpha 0.999)'}")
    print("RF share of the signal cascode at 150 GHz, against alpha")
    print("alpha   " + "  ".join(f"{name:>9s}" for name in SHARE_CORNERS))
    for alpha in (0.97, 0.7, 0.5, 0.3, 0.15, 0.1):
        shares = [next(c for c in corners if c.name == name).share(alpha) for name in SHARE_CORNERS]
        print(f"{alpha:5.2f}  " + "  ".join(f"{value:9.3f}" for value in shares))
    high, low = (next(c for c in corners if c.name == name) for name in SPREAD_PAIR)
    print(f"code-31 spread {SPREAD_PAIR[0]} less {SPREAD_PAIR[1]}: "
          f"{high.enr_150(ALPHA_TOP) - low.enr_150(ALPHA_TOP):.2f} dB")

    # fit and write the law
    alphas, how = fit(corners)
    slopes = [corner.enr_150(ALPHA_TOP) - corner.enr_150(alphas[0]) for corner in corners]
    print(f"slope ratio, steepest over shallowest corner between code 0 and 31: {max(slopes) / min(slopes):.2f}")
    law = ROOT / "circuit" / "trim_law.csv"
    with law.open("w") as out:
        out.write("code,alpha\n")
        for code, alpha in enumerate(alphas):
            out.write(f"{code},{alpha:.5f}\n")
    print(f"law: {how}, alpha {alphas[0]:.4f} to {alphas[-1]:.4f}")

    # predict ENR per code
    print("code   alpha  " + "  ".join(f"{corner.name:>9s}" for corner in corners))
    for code, alpha in enumerate(alphas):
        print(f"{code:4d}  {alpha:.4f}  " + "  ".join(f"{corner.enr_150(alpha):9.2f}" for corner in corners))
    print("corner      range_dB  step_max_dB  raw_step_min  raw_step_max")
    for corner in corners:
        enrs = [corner.enr_150(alpha) for alpha in alphas]
        steps = [b - a for a, b in zip(enrs, enrs[1:])]
        raws = [corner.raw_db(b) - corner.raw_db(a) for a, b in zip(alphas, alphas[1:])]
        print(f"{corner.name:10s} {enrs[-1] - enrs[0]:8.2f}  {max(steps):11.3f}  {min(raws):12.3f}  {max(raws):12.3f}")
    print(f"sweep: wrote {table.relative_to(ROOT)} and {law.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
