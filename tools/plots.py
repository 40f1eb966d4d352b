# ----------------------------------------------------------------------------
# plots.py    generates the datasheet plots in doc/
# ----------------------------------------------------------------------------
# usage: python plots.py RUN_FOLDER MODEL_FOLDER OUT_FOLDER
# RUN_FOLDER is a whole sign-off run (build/signoff/bristdc) and MODEL_FOLDER
# holds the model's linearity sweep at tt (build/model). Any missing input
# stops the script.
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "#1f4e79", "ss_cold": "#2e7d32", "ff_hot": "#c62828"}


def read(path):
    if not os.path.isfile(path):
        sys.exit(f"plots.py: no {path}")
    with open(path) as handle:
        return handle.read()


def figure(text, name, path):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        sys.exit(f"plots.py: no {name} in {path}")
    return float(match.group(1))


def save(fig, out, name):
    path = os.path.join(out, name)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    print(f"plots.py: wrote {path}")


# ----------------------------------------------------------------------------
# Transfer and INL at the three corners
# ----------------------------------------------------------------------------
def transfer(run, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True,
                                      gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        path = os.path.join(run, "spec", "transfer", corner, "transfer_codes.txt")
        rows = [line.split() for line in read(path).splitlines()[1:] if line.strip()]
        points = sorted((float(gap), int(code)) for gap, code, _ in rows)
        gaps = [gap for gap, _ in points]
        codes = [code for _, code in points]

        # deviation from the least-squares line, as the inl row takes it
        count = len(gaps)
        mean_gap = sum(gaps) / count
        mean_code = sum(codes) / count
        slope = sum((g - mean_gap) * (c - mean_code) for g, c in zip(gaps, codes)) / \
            sum((g - mean_gap) ** 2 for g in gaps)
        deviation = [c - (mean_code + slope * (g - mean_gap)) for g, c in zip(gaps, codes)]

        top.plot(gaps, codes, "o-", ms=3, color=COLOURS[corner],
                 label=f"{corner}, {1 / slope:.2f} ps/LSB")
        bottom.plot(gaps, deviation, "o-", ms=3, color=COLOURS[corner])
    top.set_ylabel("code")
    top.set_title("Transfer at default trim, extracted pump core")
    top.legend(loc="upper left")
    top.grid(alpha=0.3)
    bottom.set_xlabel("REF to OSC gap (ps)")
    bottom.set_ylabel("INL (LSB)")
    bottom.axhline(0, color="black", lw=0.5)
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, out, "transfer.png")


# ----------------------------------------------------------------------------
# DNL and INL of the model over every code
# ----------------------------------------------------------------------------
def linearity(model, out):
    path = os.path.join(model, "linearity_tt_figures.txt")
    values = {}
    for line in read(path).splitlines():
        key, _, rest = line.partition(" ")
        values[key] = rest.split()
    first = int(values["first_code"][0])
    dnl = [float(v) for v in values["dnl"]]
    inl = [float(v) for v in values["inl"]]
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(range(first, first + len(dnl)), dnl, lw=0.8, color=COLOURS["tt"])
    lower.plot(range(first, first + len(inl)), inl, lw=0.8, color=COLOURS["tt"])
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title("Model at tt, 1,024 gaps from 0 to 1.28 ns")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
        axis.axhline(0, color="black", lw=0.5)
    fig.tight_layout()
    save(fig, out, "linearity_model_tt.png")


# ----------------------------------------------------------------------------
# Code shift under supply ripple
# ----------------------------------------------------------------------------
def ripple(run, out):
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        text = read(os.path.join(run, "spec", "ripple", corner, "command.log"))
        for phase, marker in (("a", "o"), ("b", "s")):
            codes = [int(code) for code in re.findall(rf"^ripple_{phase} \d+ code (\d+)", text, re.M)]
            if len(codes) != 11:
                sys.exit(f"plots.py: {len(codes)} ripple_{phase} codes at {corner}, 11 expected")
            shifts = [code - codes[0] for code in codes[1:]]
            axis.plot(range(1, 11), shifts, marker + "-", ms=3, color=COLOURS[corner],
                      label=f"{corner}, phase {phase}")
    axis.set_xlabel("conversion with ripple")
    axis.set_ylabel("code shift (LSB)")
    axis.set_title("500 ps input, 50 mVpp 93 MHz ripple on VDD")
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, out, "ripple.png")


# ----------------------------------------------------------------------------
# Transfer at the TRIM code that the tester's procedure sets
# ----------------------------------------------------------------------------
def trim(run, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0),
                                      gridspec_kw={"height_ratios": [2, 1]})
    positions = range(len(CORNERS))
    before, after = [], []
    for corner in CORNERS:
        folder = os.path.join(run, "spec", "trim", corner)
        path = os.path.join(folder, "trim_codes.txt")
        rows = [line.split() for line in read(path).splitlines()[1:] if line.strip()]
        points = sorted((float(gap), int(code)) for gap, code, _ in rows)
        summary = os.path.join(folder, "trim.txt")
        code = int(figure(read(summary), "trim_code", summary))
        top.plot([gap for gap, _ in points], [code for _, code in points], "o-", ms=3,
                 color=COLOURS[corner], label=f"{corner}, TRIM {code:03b}")

        path = os.path.join(run, "spec", "transfer", corner, "command.log")
        before.append(figure(read(path), "lsb_ps", path))
        after.append(figure(read(summary), "lsb_trimmed_ps", summary))
    top.set_xlabel("REF to OSC gap (ps)")
    top.set_ylabel("code")
    top.set_title("Transfer after the tester's trim, extracted pump core")
    top.legend(loc="upper left")
    top.grid(alpha=0.3)

    bottom.plot(positions, before, "o", color="grey", label="default trim")
    bottom.plot(positions, after, "s", color=COLOURS["tt"], label="after trim")
    bottom.axhspan(4.8, 5.2, color="#dddddd", alpha=0.6, label="4.8 to 5.2 ps")
    bottom.set_xticks(list(positions), CORNERS)
    bottom.set_ylabel("t_LSB (ps)")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, out, "trim.png")


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: python plots.py RUN_FOLDER MODEL_FOLDER OUT_FOLDER")
    run, model, out = arguments
    transfer(run, out)
    linearity(model, out)
    ripple(run, out)
    trim(run, out)


if __name__ == "__main__":
    main(sys.argv[1:])
