"""Real-number model of the Dilvox amplifier, fitted to transistor runs at one corner."""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from dilvox import noise

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "dilvox_model.sv", ROOT / "model" / "dilvox_model_bench.sv"]

# chopper timing, as benches/chopping.inc and benches/clock.inc
PERIOD = 100e-6
T_RELEASE = 50e-6
T_OPEN = T_RELEASE + 20 * PERIOD
T_CLOSE = T_OPEN + 50 * PERIOD

# the 40 Hz run, as benches/chopped.sp
TONE_HZ = 40.0
TONE_V = 1e-3
TONE_START = T_RELEASE + 50 * PERIOD
TONE_STOP = TONE_START + 1 / TONE_HZ

# fixture
SOURCE_OHM = 10e3
IMBALANCE = 0.01
MAINS_HZ = 50.0

# frozen fit: the band where the response is the amplifier's, not the bench's
FIT_BAND = (0.1, 500.0)
FIT_LIMIT = 0.05
DESIGN_NOISE_GAIN = 1.08
DESIGN_FORWARD_GAIN = 1e5
DESIGN_OTA_POLE = 300e3

# model runs
MODEL_DT = 1e-6
LONG_RUN_S = 10.0
STEP_AT_S = 0.5
STEP_V = 1e-3
STEP_RUN_S = 20.0
COMMON_MODE_V = 0.5
SPECTRUM_SEGMENT_S = 2.0


class ModelError(RuntimeError):
    """A run that failed or a figure that can't be read."""


# Decks

def kit_cell(name, netlist_text):
    """A kit standard cell's subcircuit, unless the netlist already holds it."""
    if re.search(rf"(?im)^\.subckt\s+{name}\s", netlist_text):
        return ""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", text)
    if not found:
        raise ModelError(f"{library} has no {name}")
    return found.group(0)


def deck_head(title, setup, range_level):
    """Title, models, cells and the bench fixture of benches/dut.inc, with a 50 Hz common-mode source."""
    return f"""* {title}
.include {setup['header']}
.include {setup['netlist']}
.include {setup['top']}
{setup['clock_cell']}
.param range_level={range_level}

* electrodes, 10 kohm each, common mode at vdd/2
Ecm cm_dc 0 vdd 0 0.5
Vcm cm cm_dc dc 0 ac 0
Rsp sigp inp {SOURCE_OHM:g}
Rsn cm inn {SOURCE_OHM:g}

* clock driver, a kit buffer on the amplifier's supply
Xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

Xdut vdd 0 inp inn outp outn clk rst range ibias dilvox

* converter sampling capacitors
Cloadp outp 0 2p
Cloadn outn 0 2p
"""


def quiet_latches(setup):
    """altermod lines that give the control logic's latch pass devices tnoimod = 0, as benches/noise.sp
    does. The device paths are found in the netlist, so they follow whatever the logic is built from."""
    lines = [f"  altermod @m.{path}.msky130_fd_pr__special_nfet_01v8[tnoimod] = 0"
             for path in special_devices(setup["subcircuits"], "dilvox_ctrl", "xdut.xctrl")]
    return "\n".join(lines)


def read_subcircuits(text):
    """Instance lines of each subcircuit, by lower-case name, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    subcircuits, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = subcircuits.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            current.append([word for word in words if "=" not in word])
    return subcircuits


def special_devices(subcircuits, cell, path):
    found = []
    for words in subcircuits.get(cell, []):
        model = words[-1].lower()
        if model == "sky130_fd_pr__special_nfet_01v8":
            found.append(f"{path}.{words[0].lower()}")
        elif model in subcircuits:
            found.extend(special_devices(subcircuits, model, f"{path}.{words[0].lower()}"))
    return found


def frozen_deck(setup, range_name):
    """Frozen responses in both phases: the differential response, and in EEG the .noise run, in
    ECG the 50 Hz common-mode response with a 1 % electrode imbalance."""
    range_level = "0" if range_name == "eeg" else "{vdd}"
    extra = ""
    if range_name == "eeg":
        extra = f"""
  noise v(outp, outn) vsig dec 20 0.1 20k 1
  setplot previous
  if $level = 1
    write noise_clk1.raw all
  else
    write noise_clk0.raw all
  end
"""
    else:
        extra = f"""
  ac lin 1 {MAINS_HZ:g} {MAINS_HZ:g}
  let vout = v(outp) - v(outn)
  wrdata dm50_clk$level vout
  alter rsn = {SOURCE_OHM * (1 + IMBALANCE):g}
  alter @vsig[acmag] = 0
  alter @vcm[acmag] = 1
  ac lin 1 {MAINS_HZ:g} {MAINS_HZ:g}
  let vout = v(outp) - v(outn)
  wrdata cm50_clk$level vout
  alter rsn = {SOURCE_OHM:g}
  alter @vsig[acmag] = 1
  alter @vcm[acmag] = 0
"""
    return deck_head(f"Dilvox model bench: frozen responses, {range_name.upper()} range", setup, range_level) + f"""
.include {ROOT / 'benches' / 'frozen.inc'}
Vsig sigp cm dc 0 ac 1

.control
set filetype=ascii
set wr_singlescale
foreach level 1 0
  alterparam clock_high = $level
  reset
{quiet_latches(setup) if range_name == 'eeg' else ''}
  * The transient fallback of the first .op can end in the false state of the common-mode
  * loops; a second .op started from it converges directly to the real one.
  op
  op
  echo frozen phase with clk = $level
.include {ROOT / 'benches' / 'gates.inc'}
  ac dec 20 5m 10k
  let vout = v(outp) - v(outn)
  wrdata response_{range_name}_clk$level vout
{extra}
  echo frozen_done_clk$level = 1
end
.endc
.end
"""


def chopped_deck(setup, title, stop, amplitude):
    """A chopped run of benches/chopping.inc, EEG range, with a tone from the release."""
    return deck_head(title, setup, "0") + f"""
.include {ROOT / 'benches' / 'chopping.inc'}
.param amplitude={amplitude:g} tone={TONE_HZ:g} t_start={TONE_START:g} t_stop={stop:g}
.csparam t_start={TONE_START:g} t_stop={stop:g} t_release={T_RELEASE:g} tone={TONE_HZ:g}
.csparam check_to={stop:g}
Vsig sigp cm sin(0 {{amplitude}} {{tone}} {{t_release}})
.save v(outp) v(outn) v(sigp) v(cm) v(vdd) v(xdut.rsti) v(xdut.ph1) v(xdut.ph2)
+ v(xdut.xp) v(xdut.xn) v(xdut.vsp) v(xdut.vsn) v(xdut.xcore.vgp) v(xdut.xcore.vgn)

.control
set wr_singlescale
tran 0.5u {stop:g} 0 5u
.include {ROOT / 'benches' / 'levels.inc'}
.include {ROOT / 'benches' / 'released_check.inc'}
let half = v(vdd) / 2
meas tran release_time when v(xdut.rsti) = half fall = 1
let output = v(outp) - v(outn)
let electrode = v(sigp) - v(cm)
wrdata chopped_wave output electrode
echo chopped_done = 1
.endc
.end
"""


# Runs

def run_ngspice(directory, name, deck):
    """Run one deck in its own folder and return its log; any error fails the bench."""
    folder = directory / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with {result.returncode} on {folder / name}.sp")
    for line in text.splitlines():
        if re.search(r"\b(Error|ERROR)\b", line) or "simulation(s) aborted" in line or "Timestep too small" in line:
            raise ModelError(f"{folder / name}.log: {line.strip()}")
    return folder, text


def printed(text, name, where):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise ModelError(f"{where} prints no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise ModelError(f"{where}: {name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {name} = {value}")
    return value


def read_columns(path, count):
    """Rows of a wrdata file (one scale column, then the vectors) as a float array."""
    try:
        rows = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"can't read {path}: {error}") from None
    if rows.shape[0] < 1 or rows.shape[1] != count or not numpy.all(numpy.isfinite(rows)):
        raise ModelError(f"{path}: expected finite rows of {count} columns, found {rows.shape}")
    return rows


def complex_response(path):
    """Frequency and complex response from a wrdata file of one complex vector."""
    rows = read_columns(path, 3)
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


# Fits

def frozen_transfer(frequency, gain_ratio, unity, highpass, ota_pole,
                    noise_gain=DESIGN_NOISE_GAIN, forward_gain=DESIGN_FORWARD_GAIN):
    """The model's response with the choppers standing still, from its own equations."""
    s = 2j * math.pi * numpy.asarray(frequency)
    beta = 1 / (gain_ratio * noise_gain)
    forward = (s / (2 * math.pi * unity) + 1 / forward_gain) * (1 + s / (2 * math.pi * ota_pole))
    return gain_ratio / (1 + forward / beta + 2 * math.pi * highpass / s)


def fit_frozen(responses):
    """Gain ratio and each range's unity and high-pass frequencies, by damped Gauss-Newton on the
    complex log of the mean of the two frozen phases. Only the product of the noise gain and the
    unity frequency sets the response, so the noise gain stays at its design value."""
    data = {}
    for range_name, (frequency, response) in responses.items():
        keep = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
        if keep.sum() < 20:
            raise ModelError(f"the {range_name} response has {keep.sum()} points in the fit band")
        data[range_name] = (frequency[keep], response[keep])

    def split(values):
        gain_ratio, unity_eeg, unity_ecg, highpass_eeg, highpass_ecg = numpy.exp(values)
        return gain_ratio, {"eeg": (unity_eeg, highpass_eeg), "ecg": (unity_ecg, highpass_ecg)}

    def residual(values):
        gain_ratio, ranges = split(values)
        parts = []
        for range_name, (frequency, response) in data.items():
            unity, highpass = ranges[range_name]
            model = frozen_transfer(frequency, gain_ratio, unity, highpass, DESIGN_OTA_POLE)
            error = numpy.log(model / response)
            parts.append(numpy.concatenate([error.real, error.imag]))
        return numpy.concatenate(parts)

    values = numpy.log([100.0, 15e3, 22e3, 0.5, 0.05])
    damping = 1e-3
    cost = float(numpy.sum(residual(values) ** 2))
    for _ in range(200):
        base = residual(values)
        jacobian = numpy.empty((base.size, values.size))
        for index in range(values.size):
            moved = values.copy()
            moved[index] += 1e-6
            jacobian[:, index] = (residual(moved) - base) / 1e-6
        normal = jacobian.T @ jacobian
        step = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal)), -jacobian.T @ base)
        trial = values + numpy.clip(step, -1.0, 1.0)
        trial_cost = float(numpy.sum(residual(trial) ** 2))
        if trial_cost < cost:
            values, damping = trial, damping / 3
            converged = cost - trial_cost < 1e-10 * cost
            cost = trial_cost
            if converged:
                break
        else:
            damping *= 10
            if damping > 1e8:
                break
    worst = float(numpy.max(numpy.abs(residual(values))))
    if worst > FIT_LIMIT:
        raise ModelError(f"the frozen responses fit the model's equations only to {worst:.3f} (log units)")
    gain_ratio, ranges = split(values)
    return {
        "gain_ratio": gain_ratio,
        "noise_gain": DESIGN_NOISE_GAIN,
        "forward_gain": DESIGN_FORWARD_GAIN,
        "unity_eeg": ranges["eeg"][0],
        "unity_ecg": ranges["ecg"][0],
        "ota_pole": DESIGN_OTA_POLE,
        "highpass_eeg": ranges["eeg"][1],
        "highpass_ecg": ranges["ecg"][1],
    }, worst


def fit_noise(raw_paths):
    """White density and flicker corner of the input-referred noise, both phases averaged.
    Chopped devices count with their density around 10 kHz, which chopping brings to the band as
    white noise; the unchopped ones keep their baseband density, fitted as a + b/f over 1 to 50 Hz."""
    white_power, flicker_power = [], []
    for path in raw_paths:
        try:
            vectors = noise.read_raw(path)
            frequency = vectors["frequency"]
            transfer = noise.gain(vectors)
            spectra = noise.device_spectra(vectors)
        except (noise.NoiseError, KeyError) as error:
            raise ModelError(f"{path}: {error}") from None
        chopped = numpy.zeros(len(frequency))
        unchopped = numpy.zeros(len(frequency))
        for device, density in spectra.items():
            referred = numpy.asarray(density) / numpy.asarray(transfer)
            inside = device[len("xdut."):] if device.startswith("xdut.") else None
            if device in ("rsp", "rsn") or inside is not None and inside.startswith(noise.CHOPPED):
                chopped += referred ** 2
            elif inside is not None:
                unchopped += referred ** 2
        frequency = numpy.asarray(frequency)
        window = noise.band_power(list(frequency), list(numpy.sqrt(chopped)),
                                  noise.CHOPPER_HZ - noise.WINDOW_HZ, noise.CHOPPER_HZ + noise.WINDOW_HZ)
        band = (frequency >= 1.0) & (frequency <= 50.0)
        if band.sum() < 5:
            raise ModelError(f"{path}: too few points between 1 and 50 Hz")
        design = numpy.column_stack([numpy.ones(band.sum()), 1 / frequency[band]])
        (level, slope), *_ = numpy.linalg.lstsq(design, unchopped[band], rcond=None)
        white_power.append(window / (2 * noise.WINDOW_HZ) + max(level, 0.0))
        flicker_power.append(max(slope, 0.0))
    white = math.sqrt(sum(white_power) / len(white_power))
    return {"white_density": white, "flicker_corner": sum(flicker_power) / len(flicker_power) / white ** 2}


def fourier(time, value, frequency, start, stop):
    """Complex amplitude of one frequency over a window of a sampled waveform (trapezoids)."""
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 100:
        raise ModelError(f"only {keep.sum()} samples between {start} and {stop} s")
    t, v = time[keep], value[keep]
    kernel = v * numpy.exp(-2j * math.pi * frequency * t)
    return 2 / (t[-1] - t[0]) * numpy.trapezoid(kernel, t)


def triangle_slope(time, value, start, stop, settle=5e-6):
    """Mean slope of the output within each chopper phase, signed by the phase (ph1 positive),
    leaving out the edge steps. This is the chopped offset's triangle."""
    slopes = []
    edge = T_RELEASE + math.ceil((start - T_RELEASE) / (PERIOD / 2)) * PERIOD / 2
    while edge + PERIOD / 2 <= stop:
        keep = (time >= edge + settle) & (time <= edge + PERIOD / 2 - settle)
        if keep.sum() < 5:
            raise ModelError(f"only {keep.sum()} samples in the chopper phase from {edge} s")
        slope = numpy.polyfit(time[keep], value[keep], 1)[0]
        first_phase = round((edge - T_RELEASE) / (PERIOD / 2)) % 2 == 0
        slopes.append(slope if first_phase else -slope)
        edge += PERIOD / 2
    if len(slopes) < 10:
        raise ModelError(f"only {len(slopes)} chopper phases between {start} and {stop} s")
    return sum(slopes) / len(slopes)


def signed_gain(time, output, electrode, start, stop, frequency):
    """Gain at one frequency over a window, with the sign of its in-phase part, as benches/chopped.sp."""
    out = fourier(time, output, frequency, start, stop)
    into = fourier(time, electrode, frequency, start, stop)
    ratio = out / into
    return math.copysign(abs(ratio), ratio.real)


def welch(values, spacing, segment_s):
    """One-sided density of a sampled record, Hann-windowed segments overlapping by half."""
    length = int(round(segment_s / spacing))
    if length < 16 or len(values) < 2 * length:
        raise ModelError(f"{len(values)} samples are too few for {segment_s} s segments")
    window = numpy.hanning(length)
    scale = 2 * spacing / numpy.sum(window ** 2)
    powers = []
    for start in range(0, len(values) - length + 1, length // 2):
        piece = values[start:start + length]
        powers.append(numpy.abs(numpy.fft.rfft((piece - piece.mean()) * window)) ** 2 * scale)
    return numpy.fft.rfftfreq(length, spacing), numpy.sqrt(numpy.mean(powers, axis=0))


# Model runs

class Model:
    def __init__(self, directory):
        self.directory = directory / "verilated"
        if self.directory.exists():
            shutil.rmtree(self.directory)
        self.directory.mkdir(parents=True)
        command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-O2", "--Mdir", str(self.directory / "build"),
                   f"-GDT={MODEL_DT:.3e}", "--top-module", "dilvox_model_bench", "-o", "bench",
                   *map(str, MODEL_SOURCES)]
        with open(self.directory / "verilator.log", "w") as log:
            result = subprocess.run(command, cwd=self.directory, stdout=log, stderr=subprocess.STDOUT)
        self.binary = self.directory / "build" / "bench"
        if result.returncode != 0 or not self.binary.exists():
            raise ModelError(f"Verilator failed, see {self.directory / 'verilator.log'}")

    def run(self, name, parameters, **settings):
        params = self.directory / f"{name}.params"
        params.write_text("".join(f"{key} {value:.9g}\n" for key, value in parameters.items()))
        output = self.directory / f"{name}.txt"
        arguments = [str(self.binary), f"+dilvox_params={params}", f"+out={output}"]
        arguments += [f"+{key}={value}" for key, value in settings.items()]
        with open(self.directory / f"{name}.log", "w") as log:
            result = subprocess.run(arguments, cwd=self.directory, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise ModelError(f"the model run {name} failed, see {self.directory / name}.log")
        return read_columns(output, 3)


def release_of(text, where):
    release = printed(text, "release_time", where)
    if not T_RELEASE < release < T_RELEASE + 5 * PERIOD:
        raise ModelError(f"{where}: the amplifier was released at {release} s")
    return release


def transistor_runs(directory, setup, jobs):
    """The frozen, residual and 40 Hz runs, as (folder, log) pairs. With two jobs the 40 Hz run
    goes alone and the rest one after another beside it."""
    def long_run():
        return run_ngspice(directory, "chopped_40hz",
                           chopped_deck(setup, "Dilvox model bench: 40 Hz gain, chopped", TONE_STOP, TONE_V))

    def short_runs():
        frozen = {name: run_ngspice(directory, f"frozen_{name}", frozen_deck(setup, name)) for name in ("eeg", "ecg")}
        residual = run_ngspice(directory, "chopped_residual",
                               chopped_deck(setup, "Dilvox model bench: chopper residual", T_CLOSE, 0.0))
        return frozen, residual

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        long_future = pool.submit(long_run)
        short_future = pool.submit(short_runs)
        frozen, residual = short_future.result()
        tone = long_future.result()
    return frozen, residual, tone


def main():
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    print(f"header: {header}")
    print(f"netlist: {netlist}")
    netlist_text = Path(netlist).read_text()
    setup = {
        "header": header,
        "netlist": netlist,
        "top": ROOT / "cells" / "dilvox.sp",
        "clock_cell": kit_cell("sky130_fd_sc_hd__clkbuf_2", netlist_text),
        "subcircuits": read_subcircuits(netlist_text + (ROOT / "cells" / "dilvox.sp").read_text()),
    }
    if not special_devices(setup["subcircuits"], "dilvox_ctrl", "xdut.xctrl"):
        raise ModelError("no latch pass device found in dilvox_ctrl for the noise run")

    # One job runs every deck in turn, beside another bench.
    jobs = int(os.environ.get("DILVOX_MODEL_JOBS", "2"))
    if jobs not in (1, 2):
        raise ModelError(f"DILVOX_MODEL_JOBS is {jobs}, not 1 or 2")
    frozen, residual, tone = transistor_runs(directory, setup, jobs)
    return evaluate(directory, frozen, residual, tone)


def evaluate(directory, frozen, residual, tone):
    """Fit the model to the transistor runs, run it, and print the figures."""
    tone_folder, tone_log = tone
    for name, (folder, text) in frozen.items():
        for level in (1, 0):
            printed(text, f"frozen_done_clk{level}", folder)

    # frozen responses, both phases averaged
    responses = {}
    for name, (folder, _) in frozen.items():
        frequency, phase1 = complex_response(folder / f"response_{name}_clk1")
        check, phase2 = complex_response(folder / f"response_{name}_clk0")
        if not numpy.allclose(frequency, check):
            raise ModelError(f"the {name} phases were swept at different frequencies")
        responses[name] = (frequency, (phase1 + phase2) / 2)
    parameters, fit_error = fit_frozen(responses)

    parameters.update(fit_noise([frozen["eeg"][0] / f"noise_clk{level}.raw" for level in (1, 0)]))

    # Common-mode conversion. What converts between the input chopper and CHout changes sign with
    # the phase, and chopping moves it to 10 kHz, so only the mean of the two phases stays.
    folder = frozen["ecg"][0]
    common = differential = 0
    for level in (1, 0):
        differential += complex_response(folder / f"dm50_clk{level}")[1][0] / 2
        common += complex_response(folder / f"cm50_clk{level}")[1][0] / 2
    parameters["common_mode_gain"] = abs(common / differential)

    # chopper residual: scale the model's triangle to the transistors' one
    folder, text = residual
    release = release_of(text, folder)
    wave = read_columns(folder / "chopped_wave", 3)
    measured = triangle_slope(wave[:, 0], wave[:, 1], T_OPEN, T_CLOSE)

    model = Model(directory)
    probe = dict(parameters, ota_offset=1e-5, white_density=0.0)
    timing = {"release": f"{release:.9e}", "clock_start": f"{T_RELEASE:.9e}", "tone_start": f"{T_RELEASE:.9e}"}
    rows = model.run("residual", probe, stop=f"{T_CLOSE:.9e}", **timing)
    reference = triangle_slope(rows[:, 0], rows[:, 2], T_OPEN, T_CLOSE)
    if reference == 0:
        raise ModelError("the model's offset left no triangle")
    parameters["ota_offset"] = 1e-5 * measured / reference

    # 40 Hz gain, transistors and model, same timing and window
    printed(tone_log, "chopped_done", tone_folder)
    wave = read_columns(tone_folder / "chopped_wave", 3)
    gain = signed_gain(wave[:, 0], wave[:, 1], wave[:, 2], TONE_START, TONE_STOP, TONE_HZ)
    if gain <= 0:
        raise ModelError(f"the transistors' 40 Hz gain is {gain}")
    transistor_gain_db = 20 * math.log10(gain)
    release = release_of(tone_log, tone_folder)
    timing["release"] = f"{release:.9e}"
    rows = model.run("tone40", parameters, stop=f"{TONE_STOP + 2 * MODEL_DT:.9e}", tone_amplitude=TONE_V,
                     tone_frequency=TONE_HZ, **timing)
    gain = signed_gain(rows[:, 0], rows[:, 2], rows[:, 1], TONE_START, TONE_STOP, TONE_HZ)
    if gain <= 0:
        raise ModelError(f"the model's 40 Hz gain is {gain}")
    model_gain_db = 20 * math.log10(gain)

    # CMRR at 50 Hz, ECG range, from ten-second runs without noise
    quiet = dict(parameters, white_density=0.0)
    long_timing = dict(timing, block=200, range=1, record_start=f"{LONG_RUN_S - 5.0:.9e}")
    rows = model.run("cm50", quiet, stop=f"{LONG_RUN_S:.9e}", cm_amplitude=COMMON_MODE_V,
                     cm_frequency=MAINS_HZ, **long_timing)
    common = abs(fourier(rows[:, 0], rows[:, 2], MAINS_HZ, rows[0, 0], rows[-1, 0])) / COMMON_MODE_V
    rows = model.run("dm50", quiet, stop=f"{LONG_RUN_S:.9e}", tone_amplitude=TONE_V, tone_frequency=MAINS_HZ,
                     **long_timing)
    differential = abs(fourier(rows[:, 0], rows[:, 2], MAINS_HZ, rows[0, 0], rows[-1, 0])) / TONE_V
    if common <= 0 or differential <= 0:
        raise ModelError("the 50 Hz runs left no 50 Hz component")
    cmrr_db = 20 * math.log10(differential / common)

    # ten-second spectrum with noise and 50 Hz interference, ECG range
    rows = model.run("spectrum", parameters, stop=f"{LONG_RUN_S:.9e}", cm_amplitude=COMMON_MODE_V,
                     cm_frequency=MAINS_HZ, **dict(long_timing, record_start="0"))
    rows = rows[rows[:, 0] >= 1.0]
    frequency, density = welch(rows[:, 2], rows[1, 0] - rows[0, 0], SPECTRUM_SEGMENT_S)
    keep = (frequency > 0) & (frequency <= 500)
    numpy.savetxt(directory / "model_spectrum.csv", numpy.column_stack([frequency[keep], density[keep] / parameters["gain_ratio"]]),
                  delimiter=",", header="frequency_hz,input_referred_v_per_rthz", comments="", fmt="%.6g")

    # step recovery, ECG range
    rows = model.run("step_ecg", quiet, stop=f"{STEP_RUN_S:.9e}", step_time=f"{STEP_AT_S:.9e}",
                     step_amplitude=STEP_V, **dict(long_timing, block=10000, record_start="0"))
    numpy.savetxt(directory / "model_step_ecg.csv", rows[:, [0, 2]], delimiter=",",
                  header="time_s,output_v", comments="", fmt="%.6g")
    after = rows[rows[:, 0] > STEP_AT_S]
    peak = after[:, 2].max()
    below = after[after[:, 2] < peak / math.e]
    if peak <= 0 or not len(below):
        raise ModelError("the ECG step did not decay within the run")
    decay_s = below[0, 0] - STEP_AT_S

    print(f"corner: {os.environ.get('SIGNOFF_CORNER', 'not given')}")
    for key, value in parameters.items():
        print(f"{key} = {value:.6g}")
    print(f"fit_error = {fit_error:.3g}")
    print(f"transistor_gain40_db = {transistor_gain_db:.6g}")
    print(f"model_gain40_db = {model_gain_db:.6g}")
    print(f"gain_error_db = {abs(model_gain_db - transistor_gain_db):.6g}")
    print(f"cmrr_50hz_db = {cmrr_db:.6g}")
    print(f"step_peak_mv = {peak * 1e3:.6g}")
    print(f"step_decay_s = {decay_s:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, KeyError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
