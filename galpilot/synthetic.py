"""Synthetic test-mode records"""

import numpy as np

from galpilot.noise import draw

# Bench load of 20 kOhm to mid-supply
LOAD_OHMS = 20e3

# Ringing amplitude before the load, which gives the first peak, and the TOUT
# noise through 1 pF, by code, from the testmode bench at tt
CODE_AMPLITUDE_V = {0: 23e-3, 4: 53e-3, 15: 131e-3}
CODE_NOISE_V = {0: 212e-6, 4: 344e-6, 15: 611e-6}
BENCH_LOAD_F = 1e-12

DENSITY_LOWEST_HZ = 1e3
DENSITY_POINTS = 200


def nominal_period(code):
    """Return 1/f0 nominal of a code, in seconds."""
    return 6e-6 / (2 + code)


def step_response(time, f0, q, amplitude, load_tau):
    """Return the ringing of a bandpass step seen through a first-order load.

    Before the load the ringing is amplitude exp(-t w0/2Q) sin(wd t). The
    load is 1/(1 + s load_tau), starting from rest at time 0.
    """
    time = np.asarray(time, dtype=float)
    natural = 2 * np.pi * f0
    pole = complex(-natural / (2 * q),
                   natural * np.sqrt(1 - 1 / (4 * q * q)))

    # Take the exact response of the pole to a sinusoid that starts at zero
    gain = 1 / (1 + pole * load_tau)
    waves = np.exp(pole * time) - np.exp(-time / load_tau)
    return amplitude * np.imag(gain * waves)


def clean_record(code, load_f, step, f0_ratio=1.0, q=1.0, amplitude=0.05,
                 periods=3.0):
    """Return time, voltage and period of a noiseless record of a code.

    The ringing is at f0_ratio times nominal, through 20 kOhm and load_f.
    """
    period = nominal_period(code)
    time = step * np.arange(int(round(periods * period / step)))
    voltage = step_response(time, f0_ratio / period, q, amplitude,
                            LOAD_OHMS * load_f)
    return time, voltage, period


def load_density(rms, load_tau, highest):
    """Return frequency and density of white noise through the load pole.

    rms is the total over every frequency, and the density reaches highest.
    """
    corner = 1 / (2 * np.pi * load_tau)
    frequency = np.geomspace(DENSITY_LOWEST_HZ, highest, DENSITY_POINTS)

    # Integrate the pole's power from zero to infinity, pi/2 times its corner
    floor = rms / np.sqrt(np.pi / 2 * corner)
    return frequency, floor / np.sqrt(1 + (frequency / corner) ** 2)


def seeded_records(code, load_f, step, records, seeds, periods=3.0):
    """Yield time, voltage and period of averaged noisy records, a seed each.

    The load is the bench's 20 kOhm with load_f, the noise is the bench's
    scaled as kT/C, band-limited at the Nyquist frequency of step, and the
    mean of records independent records.
    """
    time, clean, period = clean_record(code, load_f, step,
                                       amplitude=CODE_AMPLITUDE_V[code],
                                       periods=periods)
    load_tau = LOAD_OHMS * load_f
    rms = CODE_NOISE_V[code] * np.sqrt(BENCH_LOAD_F / load_f / records)
    frequency, density = load_density(rms, load_tau, 1e9)
    for seed in seeds:
        generator = np.random.default_rng(seed)
        noise = draw(frequency, density, step, time.size, generator)
        yield time, clean + noise, period
