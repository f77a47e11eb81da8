"""make sparams: Touchstone files of every corner and S-parameter plots for the datasheet."""
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import band_post  # noqa: E402
from tools.sweeps import CONFIG, CORNERS, SweepError, signoff_sim  # noqa: E402
from meas import corners, sparam  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sparams"
DOC = ROOT / "doc"
WIDE_PLOT_HZ = (10e6, 3e9)
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
SOURCE = f"extracted core (LNA, buffer, detector and PTAT); signoff sim {CONFIG} band --corner C --samples 0"


def plotted_corners(sweeps):
    """tt, and the corners of least S21, worst S11 and worst S22 in the band."""
    least_gain = {corner: sparam.db(band.s[1, 0]).min() for corner, (band, _) in sweeps.items()}
    input_match = {corner: sparam.db(band.s[0, 0]).max() for corner, (band, _) in sweeps.items()}
    output_match = {corner: sparam.db(band.s[1, 1]).max() for corner, (band, _) in sweeps.items()}
    picked = ["tt", corners.worst(least_gain, "min")[0], corners.worst(input_match, "max")[0],
              corners.worst(output_match, "max")[0]]
    return list(dict.fromkeys(picked))


def plot(path, sweeps, picked, span, logarithmic, title):
    figure, (gain_axis, match_axis) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    for corner in picked:
        band, wide = sweeps[corner]
        sweep = wide if logarithmic else band
        inside = (sweep.frequency >= span[0] * (1 - 1e-9)) & (sweep.frequency <= span[1] * (1 + 1e-9))
        frequency = sweep.frequency[inside] / 1e6
        s = sweep.s[:, :, inside]
        colour = COLOURS.get(corner, None)
        gain_axis.plot(frequency, sparam.db(s[1, 0]), color=colour, label=f"S21 {corner}")
        match_axis.plot(frequency, sparam.db(s[0, 0]), color=colour, label=f"S11 {corner}")
        match_axis.plot(frequency, sparam.db(s[1, 1]), color=colour, linestyle="--", label=f"S22 {corner}")
        if logarithmic:
            gain_axis.plot(frequency, sparam.db(s[0, 1]), color=colour, linestyle=":", label=f"S12 {corner}")
    for axis in (gain_axis, match_axis):
        if logarithmic:
            axis.set_xscale("log")
        axis.set_xlim(span[0] / 1e6, span[1] / 1e6)
        axis.set_xlabel("frequency (MHz)")
        axis.grid(True, which="both", alpha=0.3)
        axis.axvline(401.635, color="grey", linewidth=0.8)
        axis.legend(fontsize=7, loc="best")
    gain_axis.set_ylabel("dB")
    gain_axis.set_title("S21 and S12" if logarithmic else "S21", fontsize=10)
    match_axis.set_title("S11 and S22", fontsize=10)
    figure.suptitle(title, fontsize=10)
    figure.text(0.5, 0.01, SOURCE, ha="center", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # A 64-colour palette keeps a plot near 25 kB instead of 100 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)


def main():
    sweeps, failures = {}, []
    for corner in CORNERS:
        print(f"sparams: band at {corner}", flush=True)
        try:
            figures, folder = signoff_sim("band", corner)
            band, wide = band_post.load(folder)
        except (SweepError, band_post.PostError) as error:
            failures.append(f"{corner}: {error}")
            continue
        sweeps[corner] = (band, wide)
        frequency, s = sparam.merge_sweeps((wide.frequency, wide.s), (band.frequency, band.s))
        written = sparam.write_touchstone(
            OUT / f"bukaro_{corner}.s2p", frequency, s,
            [f"Bukaro at corner {corner}, trim code {figures.get('code', float('nan')):.0f}, "
             "at the package's 50 ohm ports", SOURCE.replace(" C ", f" {corner} ")])
        print(f"sparams: {written.relative_to(ROOT)}")
    if failures:
        for line in failures:
            print(f"FAILED: {line}", file=sys.stderr)
        return 1

    picked = plotted_corners(sweeps)
    plot(DOC / "sparams_band.png", sweeps, picked, band_post.BAND_HZ, False,
         "Bukaro S-parameters, 354.2 to 462.5 MHz")
    plot(DOC / "sparams_wide.png", sweeps, picked, WIDE_PLOT_HZ, True,
         "Bukaro S-parameters, 10 MHz to 3 GHz")
    for name in ("sparams_band.png", "sparams_wide.png"):
        print(f"sparams: doc/{name} ({(DOC / name).stat().st_size // 1024} kB), corners {', '.join(picked)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
