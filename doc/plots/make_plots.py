"""The datasheet's response and noise plots from a sign-off run: python3 doc/plots/make_plots.py RUN [NAME]

RUN is either the project tree in which `signoff run signoff/dilvox.toml` ran (CI's clean clone,
for example), or the --out folder of `signoff sim signoff/dilvox.toml ac_eeg ac_ecg noise
--corner tt`, which then needs NAME, the run's name for the plots. The EEG and ECG response
benches write their frozen curves there (response_ph1.txt, clk high, and response_ph2.txt, clk
low) and the noise bench its .noise data. Needs matplotlib."""

import math
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
from dilvox import noise  # noqa: E402

CORNER = "tt"


def curve(path):
    """Frequency and value columns of an ngspice wrdata file."""
    frequency, value = [], []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if words:
            frequency.append(float(words[0]))
            value.append(float(words[1]))
    if len(frequency) < 10:
        raise SystemExit(f"{path} holds no response")
    return frequency, value


def response(folder, title, output, commit):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for name, label in (("response_ph1.txt", "clk high"), ("response_ph2.txt", "clk low")):
        frequency, gain = curve(folder / name)
        axes.semilogx(frequency, gain, label=f"frozen, {label}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_ylim(0, 45)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower center")
    axes.set_title(f"{title}, {CORNER}, extracted core ({commit})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def density(folder, output, commit):
    """Input-referred density of the frozen circuit, and the chopped estimate of the noise bench."""
    vectors = noise.read_raw(folder / "noise_ph1.raw")
    frequency = vectors["frequency"]
    transfer = noise.gain(vectors)
    unchopped = [0.0] * len(frequency)
    window = None
    for device, spectrum in noise.device_spectra(vectors).items():
        referred = [value / magnitude for value, magnitude in zip(spectrum, transfer)]
        inside = device[len("xdut") + 1:] if device.startswith("xdut.") else None
        if device in ("rsp", "rsn") or inside is not None and inside.startswith(noise.CHOPPED):
            power = noise.band_power(frequency, referred, noise.CHOPPER_HZ - noise.WINDOW_HZ,
                                     noise.CHOPPER_HZ + noise.WINDOW_HZ) / (2 * noise.WINDOW_HZ)
            window = (window or 0.0) + power
        elif inside is not None:
            unchopped = [total + value ** 2 for total, value in zip(unchopped, referred)]
    if window is None:
        raise SystemExit("the noise data has no chopped devices")
    estimate = [math.sqrt(window + rest) * 1e9 for rest in unchopped]
    frozen = [value * 1e9 for value in vectors["inoise_spectrum"]]
    band = [index for index, f in enumerate(frequency) if 0.5 <= f <= 1e3]
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.loglog([frequency[i] for i in band], [frozen[i] for i in band], label="choppers frozen (flicker unchopped)")
    axes.loglog([frequency[i] for i in band], [estimate[i] for i in band], label="chopped estimate")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title(f"EEG range, {CORNER}, 10 kohm sources, extracted core ({commit})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    root = Path(argv[1]).resolve()
    spec = root / "build" / "signoff" / "dilvox" / "spec"
    if spec.is_dir():
        commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        commit = f"signoff run on {commit}"
    elif len(argv) == 3:
        spec, commit = root / "spec", argv[2]
    else:
        raise SystemExit(f"{root} holds no whole sign-off run, and no run name was given")
    response(spec / "ac_eeg" / CORNER, "EEG range", HERE / "response_eeg.png", commit)
    response(spec / "ac_ecg" / CORNER, "ECG range", HERE / "response_ecg.png", commit)
    density(spec / "noise" / CORNER, HERE / "noise_density.png", commit)


if __name__ == "__main__":
    main(sys.argv)
