# Datasheet plots
import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def fail(message):
    print(f"plot_figures: {message}", file=sys.stderr)
    sys.exit(1)


def read_rows(path):
    if not os.path.isfile(path):
        fail(f"cannot read {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        fail(f"{path} holds no rows")
    return rows


def read_wrdata(path, names):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into columns by name."""
    if not os.path.isfile(path):
        fail(f"cannot read {path}")
    with open(path) as handle:
        header = handle.readline().split()
        missing = [name for name in names if name not in header]
        if missing:
            fail(f"{path} has no column {', '.join(missing)}")
        columns = {name: [] for name in names}
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if len(words) != len(header):
                fail(f"{path} line {number} has {len(words)} values, not {len(header)}")
            for name in names:
                columns[name].append(float(words[header.index(name)]))
    return columns


def rising_time(times, values, level):
    for index in range(1, len(values)):
        if values[index - 1] < level <= values[index]:
            return times[index]
    fail("EN never rises in the wake record")


# VSW waking at codes 0 and 7, transistors and model
def plot_wake(rail_dir, model_dir, out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for code, colour in ((0, "tab:blue"), (7, "tab:red")):
        wave = read_wrdata(os.path.join(rail_dir, f"wake_code{code}"), ["time", "v(en)", "v(vsw)"])
        start = rising_time(wave["time"], wave["v(en)"], 0.6)
        axes.plot([(time - start) * 1e6 for time in wave["time"]], [value * 1e3 for value in wave["v(vsw)"]],
                  color=colour, label=f"code {code}, transistors (rail bench, line load as its mean current)")
        rows = read_rows(os.path.join(model_dir, f"vsw_code{code}.csv"))
        enable = 1e-6
        axes.plot([(float(row["time"]) - enable) * 1e6 for row in rows], [float(row["vsw"]) * 1e3 for row in rows],
                  color=colour, linestyle="--", label=f"code {code}, model (link burst)")
    axes.set_xlim(-0.2, 3.0)
    axes.set_xlabel("time after EN (us)")
    axes.set_ylabel("VSW (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"plot_figures: wrote {out}")


# energy per bit against code, transistors and model
def plot_energy(link_csvs, model_dir, out):
    transistors = {}
    for path in link_csvs:
        for row in read_rows(path):
            if row["row"] != "energy_pj":
                continue
            where = row["where"].split()
            code = 5
            for word in where:
                if word.startswith("code="):
                    code = int(float(word.split("=")[1]))
            transistors[code] = float(row["value"])
    if sorted(transistors) != list(range(8)):
        fail(f"the link records give codes {sorted(transistors)}, not 0 to 7")
    model = {int(row["code"]): float(row["energy_pj"]) for row in read_rows(os.path.join(model_dir, "model_codes.csv"))}
    if sorted(model) != list(range(8)):
        fail(f"the model records give codes {sorted(model)}, not 0 to 7")
    figure, axes = plt.subplots(figsize=(6, 3.6))
    codes = list(range(8))
    axes.plot(codes, [transistors[code] for code in codes], "o-", label="transistors (link bench, extracted receiver)")
    axes.plot(codes, [model[code] for code in codes], "s--", label="model")
    axes.axhline(10, color="grey", linestyle=":", label="specification, 10 pJ")
    axes.set_xlabel("code (V_S = (code + 1) x 25 mV)")
    axes.set_ylabel("energy per bit (pJ)")
    axes.set_ylim(0, 11)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"plot_figures: wrote {out}")


# fused code over drawn receiver offsets, model
def plot_trim(model_dir, out):
    rows = read_rows(os.path.join(model_dir, "trim_offsets.csv"))
    counts = [0] * 8
    failed = 0
    for row in rows:
        if int(row["fail"]):
            failed += 1
        else:
            counts[int(row["fuse_code"])] += 1
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.bar(range(8), counts)
    axes.set_xlabel("fused code (lowest passing code + 1)")
    axes.set_ylabel(f"pairs of {len(rows)}")
    axes.set_title(f"model, {failed} of {len(rows)} with no passing code", fontsize=9)
    axes.set_xticks(range(8))
    axes.grid(True, axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"plot_figures: wrote {out}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rail", required=True, help="rail bench run folder with wake_code0 and wake_code7")
    parser.add_argument("--model", required=True, help="model records run folder")
    parser.add_argument("--link", required=True, nargs="+", help="values.csv of the link runs at codes 0 to 7")
    parser.add_argument("--out", required=True, help="folder for the pictures")
    arguments = parser.parse_args()
    plot_wake(arguments.rail, arguments.model, os.path.join(arguments.out, "vsw_wake.png"))
    plot_energy(arguments.link, arguments.model, os.path.join(arguments.out, "energy_code.png"))
    plot_trim(arguments.model, os.path.join(arguments.out, "trim_codes.png"))


if __name__ == "__main__":
    main()
