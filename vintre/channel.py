"""The lane's own channel models: RLGC flex and twinax legs, their rational fits and SPICE subcircuits."""

import argparse
import json
import math
import sys
import zipfile
from dataclasses import dataclass, replace
from functools import cache
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq
from skrf.vectorFitting import VectorFitting

SPEED_OF_LIGHT = 299_792_458.0
MU_0 = 4e-7 * math.pi
COPPER_RESISTIVITY = 1.72e-8
Z_REF = 50.0
F_NYQUIST = 8e9
F_SKIN = 1e9
CLOCK_PERIOD = 125e-12
DEBYE_LOW = 1e3
DEBYE_HIGH = 1e12


def debye_shape(frequency):
    """Near-constant loss tangent between DEBYE_LOW and DEBYE_HIGH, causal by construction.

    This is the wideband Debye form of "Wideband frequency-domain characterization of FR-4 and time-domain
    causality" (Djordjevic, Biljic, Likar-Smiljanic and Sarkar, IEEE Trans. EMC, 2001). We use it because a plain
    G = omega C tan_delta has no matching dispersion, and its non-causal part spoils the rational fit.
    """
    return np.log((DEBYE_HIGH + 1j * frequency) / (DEBYE_LOW + 1j * frequency)) / math.log(DEBYE_HIGH / DEBYE_LOW)


def surface_resistance(frequency):
    return math.sqrt(math.pi * frequency * MU_0 * COPPER_RESISTIVITY)


@dataclass(frozen=True)
class Medium:
    """Odd-mode half of a 100 ohm pair, per metre, with eps_eff and tan_delta at F_NYQUIST and r_skin at F_SKIN."""
    name: str
    eps_eff: float
    r_dc: float
    r_skin: float
    tan_delta: float

    @property
    def inductance(self):
        return Z_REF * math.sqrt(self.eps_eff) / SPEED_OF_LIGHT

    @property
    def capacitance(self):
        return math.sqrt(self.eps_eff) / (Z_REF * SPEED_OF_LIGHT)

    def debye_terms(self):
        """eps_infinity and the spread of the wideband Debye form."""
        at_nyquist = debye_shape(F_NYQUIST)
        spread = self.eps_eff * self.tan_delta / -at_nyquist.imag
        return self.eps_eff - spread * at_nyquist.real, spread

    def permittivity(self, frequency):
        eps_infinity, spread = self.debye_terms()
        return eps_infinity + spread * debye_shape(frequency)

    @property
    def front_delay(self):
        """Delay per metre at infinite frequency, the front of the impulse response."""
        eps_infinity, _ = self.debye_terms()
        return math.sqrt(self.inductance * self.capacitance * eps_infinity / self.eps_eff)

    def series_impedance(self, frequency):
        skin = (1 + 1j) * self.r_skin * np.sqrt(frequency / F_SKIN)
        return self.r_dc + skin + 2j * np.pi * frequency * self.inductance

    def shunt_admittance(self, frequency):
        return 2j * np.pi * frequency * self.capacitance * self.permittivity(frequency) / self.eps_eff

    def loss_db_per_m(self, frequency=F_NYQUIST):
        gamma = np.sqrt(self.series_impedance(frequency) * self.shunt_admittance(frequency))
        return float(20 / math.log(10) * gamma.real)

    def lossier(self, scale):
        return replace(self, r_dc=self.r_dc * scale, r_skin=self.r_skin * scale, tan_delta=self.tan_delta * scale)


# Flex is an LCP stripline with a 150 um by 18 um copper trace. Its skin term is the surface resistance over the
# trace width, plus 40% for edge crowding and the return planes.
FLEX = Medium("flex", eps_eff=2.9, r_dc=COPPER_RESISTIVITY / (150e-6 * 18e-6),
              r_skin=1.4 * surface_resistance(F_SKIN) / 150e-6, tan_delta=0.002)

# Twinax is 32 AWG copper (0.202 mm) in foamed polyolefin. Its skin term is the surface resistance over the
# conductor's circumference, plus 30% for proximity to its partner and the shield.
TWINAX = Medium("twinax", eps_eff=1.6, r_dc=COPPER_RESISTIVITY / (math.pi * 0.101e-3 ** 2),
                r_skin=1.3 * surface_resistance(F_SKIN) / (math.pi * 0.202e-3), tan_delta=0.0005)

LEGS = {"short": (("flex", 0.10), ("twinax", 1.0)),
        "long": (("flex", 0.50), ("twinax", 3.0))}
LOSS_TARGET_DB = {"short": 6.0, "long": 18.0}

# Three short channels give 18 dB with only 30 cm of flex, so the two figures on their own leave the long
# channel's other 20 cm of flex lossless. We hold the flex at 3 dB/m at 8 GHz, which keeps both channels within
# 0.15 dB of their figures, and fit the twinax so that the two errors are equal and opposite.
FLEX_LOSS_DB_PER_M = 3.0


# Lines and channels

def leg(medium, length, frequency):
    """ABCD of a uniform line, written with sinh(x)/x so that DC gives a plain series resistance."""
    z = medium.series_impedance(frequency)
    y = medium.shunt_admittance(frequency)
    gamma_length = np.sqrt(z * y) * length
    sinhc = np.ones_like(gamma_length)
    nonzero = gamma_length != 0
    sinhc[nonzero] = np.sinh(gamma_length[nonzero]) / gamma_length[nonzero]

    abcd = np.empty((len(frequency), 2, 2), complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = np.cosh(gamma_length)
    abcd[:, 0, 1] = z * length * sinhc
    abcd[:, 1, 0] = y * length * sinhc
    grid = skrf.Frequency.from_f(frequency, unit="Hz")
    return skrf.Network(frequency=grid, s=skrf.network.a2s(abcd, Z_REF), z0=Z_REF, name=f"{medium.name} {length} m")


def cascade(legs, media_by_name, frequency):
    network = None
    for medium_name, length in legs:
        piece = leg(media_by_name[medium_name], length, frequency)
        network = piece if network is None else network ** piece
    return network


def loss_db(frequency, s21, at=F_NYQUIST):
    magnitude = np.interp(at, frequency, np.abs(s21))
    return float(-20 * np.log10(magnitude))


@cache
def media():
    """FLEX and TWINAX with their loss constants scaled to the channel figures, and the two scales."""
    flex_scale = brentq(lambda scale: FLEX.lossier(scale).loss_db_per_m() - FLEX_LOSS_DB_PER_M,
                        1e-3, 10, xtol=1e-10, maxiter=100)
    flex = FLEX.lossier(flex_scale)
    nyquist = np.array([F_NYQUIST])

    def error_sum(scale):
        trial = {"flex": flex, "twinax": TWINAX.lossier(scale)}
        return sum(loss_db(nyquist, cascade(LEGS[name], trial, nyquist).s[:, 1, 0]) - target
                   for name, target in LOSS_TARGET_DB.items())

    twinax_scale = brentq(error_sum, 0.05, 20, xtol=1e-10, maxiter=100)
    return {"flex": flex, "twinax": TWINAX.lossier(twinax_scale)}, {"flex": flex_scale, "twinax": twinax_scale}


def check_name(name):
    if name not in LEGS:
        raise ValueError(f"unknown channel {name!r}, expected one of {', '.join(LEGS)}")


def channel(name, frequency):
    check_name(name)
    return cascade(LEGS[name], media()[0], np.asarray(frequency, float))


def s21(name, frequency):
    return channel(name, frequency).s[:, 1, 0]


def delay(name):
    """Front delay of the cascade, which is what the ideal line carries."""
    check_name(name)
    scaled = media()[0]
    return sum(length * scaled[medium_name].front_delay for medium_name, length in LEGS[name])


# Rational fit

# The fit needs points down to 10 kHz because the skin and DC terms reshape the response below 1 MHz.
FIT_FREQUENCY = np.concatenate(([0], np.geomspace(1e4, 1e9, 200, endpoint=False), np.linspace(1e9, 40e9, 411)))
FIT_POLES = 16


def fit(name):
    """Vector fit of S21 with the front delay taken out, as a one-port response."""
    advanced = s21(name, FIT_FREQUENCY) * np.exp(2j * np.pi * FIT_FREQUENCY * delay(name))
    response = skrf.Network(frequency=skrf.Frequency.from_f(FIT_FREQUENCY, unit="Hz"), s=advanced, z0=Z_REF)
    fitted = VectorFitting(response)
    fitted.vector_fit(n_poles_real=FIT_POLES, n_poles_cmplx=0, init_pole_spacing="log", enforce_dc=False)
    if not fitted.is_passive():
        raise RuntimeError(f"the fit of the {name} channel is not passive")
    return fitted


# SPICE

def spice_subcircuit(fitted, subckt, line_delay):
    """Matched reciprocal two-port with S21 = S12 = the fit, and then an ideal 50 ohm line for the delay."""
    lines = [f".subckt {subckt} in out"]
    for port, node, far in ((1, "in", "port2"), (2, "mid", "port1")):
        lines += [f"* wave from port {port}",
                  f"Vsense{port} {node} port{port} 0",
                  f"Rport{port} port{port} 0 {Z_REF:g}"]
        lines += state_networks(fitted, port, node, far)
    lines += ["* delay",
              f"Tdelay mid 0 out 0 Z0={Z_REF:g} TD={line_delay:.9e} REL=10",
              f".ends {subckt}"]
    return "\n".join(lines) + "\n"


def state_networks(fitted, port, node, far):
    """One low-pass state per pole, driven by V + 50 I at the port, summed as a Norton current at the far port.

    Each state is scaled to unity gain at DC to keep it near the port voltage and well above vntol. The far port
    carries the emitted wave as a Norton current beside its own 50 ohm, which keeps both ports matched whatever
    the fit.
    """
    lines = []
    constant = float(fitted.constant_coeff[0])
    if constant:
        lines += [f"Gconst_p{port} 0 {far} {node} 0 {constant / Z_REF:.9e}",
                  f"Fconst_p{port} 0 {far} Vsense{port} {constant:.9e}"]

    for k, (pole, residue) in enumerate(zip(fitted.poles, fitted.residues[0]), 1):
        state = f"x{k}_p{port}"
        rate = abs(pole)
        if pole.imag == 0:
            lines += [f"C_{state} {state} 0 {1 / rate:.9e}",
                      f"R_{state} {state} 0 1",
                      f"Gin_{state} 0 {state} {node} 0 1",
                      f"Fin_{state} 0 {state} Vsense{port} {Z_REF:g}",
                      f"Gout_{state} 0 {far} {state} 0 {residue.real / rate / Z_REF:.9e}"]
        else:
            real, imag = f"{state}re", f"{state}im"
            resistance = -rate / pole.real
            gain = 2 / rate / Z_REF
            lines += [f"C_{real} {real} 0 {1 / rate:.9e}",
                      f"R_{real} {real} 0 {resistance:.9e}",
                      f"G_{real} 0 {real} {imag} 0 {-pole.imag / rate:.9e}",
                      f"Gin_{real} 0 {real} {node} 0 1",
                      f"Fin_{real} 0 {real} Vsense{port} {Z_REF:g}",
                      f"C_{imag} {imag} 0 {1 / rate:.9e}",
                      f"R_{imag} {imag} 0 {resistance:.9e}",
                      f"G_{imag} 0 {imag} {real} 0 {pole.imag / rate:.9e}",
                      f"Gout_{real} 0 {far} {real} 0 {gain * residue.real:.9e}",
                      f"Gout_{imag} 0 {far} {imag} 0 {-gain * residue.imag:.9e}"]
    return lines


# Files

MODEL_FREQUENCY = np.linspace(0, 100e9, 10001)


def write_channel(name, folder):
    check_name(name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fitted = fit(name)
    full_delay = delay(name)
    mod_delay = full_delay % CLOCK_PERIOD
    response = s21(name, MODEL_FREQUENCY)

    deck = [f"* {name} channel, a vector fit with the front delay taken out and an ideal line behind it",
            spice_subcircuit(fitted, f"channel_{name}", full_delay),
            f"* as channel_{name}, with the delay taken modulo {CLOCK_PERIOD * 1e12:g} ps",
            spice_subcircuit(fitted, f"channel_{name}_mod", mod_delay)]
    (folder / f"{name}.spice").write_text("\n".join(deck))
    np.savez(folder / f"{name}.npz", frequency=MODEL_FREQUENCY, s21=response)

    summary = {"name": name,
               "loss_db_8ghz": loss_db(MODEL_FREQUENCY, response),
               "loss_target_db": LOSS_TARGET_DB[name],
               "delay_s": full_delay,
               "delay_mod_s": mod_delay,
               "fit_rms_error": float(fitted.get_rms_error()),
               "fit_poles": len(fitted.poles)}
    (folder / f"{name}.json").write_text(json.dumps(summary, indent=2) + "\n")
    return summary


def load_s21(path):
    """Frequency and S21 from a channel's npz, refusing anything that could not be a channel."""
    try:
        data = np.load(path, allow_pickle=False)
        if not isinstance(data, np.lib.npyio.NpzFile):
            raise ValueError("not an npz archive")
        with data:
            missing = {"frequency", "s21"} - set(data.files)
            if missing:
                raise ValueError(f"it lacks {', '.join(sorted(missing))}")
            frequency, response = data["frequency"], data["s21"]
    except (OSError, EOFError, ValueError, zipfile.BadZipFile) as error:
        raise ValueError(f"{path} is not a readable channel file: {error}") from error
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
        raise ValueError(f"{path}: frequency and s21 must be equal 1-D arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError(f"{path} holds values that are not finite")
    if frequency[0] != 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency must rise from 0 Hz")
    if np.any(np.abs(response) > 1):
        raise ValueError(f"{path}: |S21| above 1 is not a passive channel")
    return frequency, response


# Pulse response

def pulse_response(frequency, response, width=62.5e-12, edge=10e-12, start=20e-12, amplitude=1.0,
                   time_step=0.5e-12):
    """Voltage at a 50 ohm load for a trapezoidal pulse from a 50 ohm source, by inverse FFT of S21.

    width is at half amplitude and edge runs from 0 to 100%. S21 is taken as zero above the last frequency given,
    which must lie on a uniform grid from 0 Hz.
    """
    step = frequency[1] - frequency[0]
    if not np.allclose(np.diff(frequency), step):
        raise ValueError("pulse_response needs a uniform frequency grid")
    points = int(round(1 / (time_step * step)))
    bins = points // 2 + 1
    grid = np.arange(bins) * step
    kept = min(bins, len(frequency))
    padded = np.zeros(bins, complex)
    padded[:kept] = response[:kept]

    centre = start + edge + (width - edge) / 2
    source = (amplitude * width * np.sinc(grid * width) * np.sinc(grid * edge)
              * np.exp(-2j * np.pi * grid * centre))
    voltage = np.fft.irfft(source * padded / 2 * step * points, points)
    return np.arange(points) / (points * step), voltage


# Plot

def plot_loss(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(0, 16e9, 801)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name in LEGS:
        response = s21(name, frequency)
        axes.plot(frequency / 1e9, -20 * np.log10(np.abs(response)),
                  label=f"{name}, {loss_db(frequency, response):.2f} dB at 8 GHz")
    axes.axvline(F_NYQUIST / 1e9, color="grey", linestyle="--", linewidth=1)
    axes.text(F_NYQUIST / 1e9 + 0.15, 0.5, "8 GHz", color="grey")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Insertion loss (dB)")
    axes.set_xlim(0, 16)
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write each channel's SPICE subcircuits, S21 and summary.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--channel", action="append", choices=tuple(LEGS), help="default: every channel")
    parser.add_argument("--plot", type=Path, help="also draw the insertion loss to this PNG")
    args = parser.parse_args(argv)

    _, scales = media()
    print(f"loss scales: flex {scales['flex']:.4f}, twinax {scales['twinax']:.4f}")
    for name in args.channel or LEGS:
        summary = write_channel(name, args.folder)
        print(f"{name}: {summary['loss_db_8ghz']:.2f} dB at 8 GHz, delay {summary['delay_s'] * 1e9:.4f} ns "
              f"({summary['delay_mod_s'] * 1e12:.2f} ps modulo {CLOCK_PERIOD * 1e12:g} ps), "
              f"fit rms error {summary['fit_rms_error']:.2e}")
    if args.plot:
        plot_loss(args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
