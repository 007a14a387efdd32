"""Noise-figure estimate of the mixer from .noise densities and sampled switch noise.

The switch noise follows *A Study on Design of Low Noise Direct Sampling Mixer*,
section 3: each sampled kT/C event is white over the output rate with a density
set by the capacitors alone, and is shaped by the charge-sharing IIR that
follows it.
"""

import numpy as np

from . import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50.0
MIN_CAPACITANCE = 10e-15


def iir_output_part(frequency, fs, cr, cb):
    """|H1|^2 of section 3.1, eq. (16): the dump noise held on CB."""
    z1 = np.exp(-2j * np.pi * frequency / fs)
    return abs(1.0 / (1.0 - cb / (cr + cb) * z1)) ** 2


def iir_input_part(frequency, fs, cr, cb):
    """|H2|^2 of section 3.2, eq. (17): the sampled CR noise read out through CB."""
    z1 = np.exp(-2j * np.pi * frequency / fs)
    return abs(cr / (cr + cb) * z1 / (1.0 - cb / (cr + cb) * z1)) ** 2


def output_part_density(temperature, fs, cr, cb):
    """One-sided white density on CB from the dump switches, section 3.1 (V^2/Hz)."""
    return 2.0 * BOLTZMANN * temperature / fs * cr / (cb * (cr + cb))


def input_part_density(temperature, fs, ch, cr):
    """One-sided white density on CR from the switches to X, section 3.2 (V^2/Hz)."""
    return 2.0 * BOLTZMANN * temperature / fs * ch / (cr * (ch + cr))


def side_noise(frequency, temperature, fs, ch, cr, cb):
    """Density on one side's CB from its sampled switch noise (V^2/Hz)."""
    return (output_part_density(temperature, fs, cr, cb) * iir_output_part(frequency, fs, cr, cb)
            + input_part_density(temperature, fs, ch, cr) * iir_input_part(frequency, fs, cr, cb))


def switch_noise(frequency, temperature, fs, sides):
    """Differential density on CB from the sampled switch noise of every side (V^2/Hz).

    sides holds one (CH, CR, CB) triple for each side.
    """
    return sum(side_noise(frequency, temperature, fs, *side) for side in sides)


def source_density(resistance=SOURCE_OHM, temperature=T0):
    """Thermal density of the source resistance (V^2/Hz)."""
    return 4.0 * BOLTZMANN * temperature * resistance


def folded_noise_factor(excess, source):
    """Noise factor of the commutated amplifier, double sideband.

    excess[k] and source[k] are output current densities (A^2/Hz) at the k-th
    odd LO harmonic plus the IF, from the circuit and from the source at T0;
    harmonic n is weighted 1/n^2 by the square-wave commutation, and only the
    fundamental carries the signal.
    """
    orders = 2 * np.arange(len(excess)) + 1
    weights = 1.0 / orders ** 2
    folded = np.sum(weights * (np.asarray(excess) + np.asarray(source)))
    return folded / source[0]


def dump_response(frequency, cr, cb, fs):
    """Magnitude of the dump into CB, the IIR of section 2, eq. (3), with N = 1 at the output rate."""
    z1 = np.exp(-2j * np.pi * frequency / fs)
    return abs(cr / (cr + cb * (1 - z1)))


def conversion_gain(frequency, gm, c0, g, ch, cr, cb, flo=400e6, fs=100e6):
    """Differential gain from the RF pins to CB at an IF, from the plan's charge model.

    1/Reff = 4 fLO C0 + fs CR + G per side; X carries CH + CR; then the dump into CB.
    """
    reff = 1.0 / (4 * flo * c0 + fs * cr + g)
    history = 1.0 / abs(1 + 2j * np.pi * frequency * reff * (ch + cr))
    return 2 / np.pi * gm * reff * history * dump_response(frequency, cr, cb, fs)


def conversion_gain_iq(frequency, gm, c0, g, ch, cr, cb, flo=400e6, fs=100e6):
    """Gains of the upper and lower sideband from the RF pins to CB of one path of the I/Q pair.

    The 25% window's fundamental is 1/sqrt(2) of the 50% one's. Each X node meets an
    amplifier output half the time, so G loads it half as much, and C0 carries the other
    core's node: per X node C dz/dt = -2 fLO C0 (1 - j) z for z = v_I + j v_Q. The real
    part sets 1/Reff = 2 fLO C0 + fs CR + G/2, and the imaginary part moves the baseband
    response by 2 fLO C0 / (2 pi (CH + CR)) towards the lower sideband, which therefore
    sees the higher gain.
    """
    reff = 1.0 / (2 * flo * c0 + fs * cr + g / 2)
    dump = dump_response(frequency, cr, cb, fs)
    gains = []
    for sign in (-1, 1):
        history = 1.0 / abs(1 + 1j * (2 * np.pi * frequency * (ch + cr) - sign * 2 * flo * c0) * reff)
        gains.append(2 / np.pi / np.sqrt(2) * gm * reff * history * dump)
    return tuple(gains)


def two_sideband_source(gain, resistance=SOURCE_OHM, temperature=T0):
    """Source noise of both sidebands at the fundamental, referred through a tone's gain (V^2/Hz)."""
    return 2.0 * source_density(resistance, temperature) * gain ** 2


def noise_parts(excess, source, switch_density, follower_density, gain_cb):
    """Parts of the double-sideband noise factor above 1.

    The amplifier part comes from the folded current densities; the switch and
    follower densities on CB are referred to the source noise of both sidebands
    through the tone gain to CB, as the amplifier part is.
    """
    reference = two_sideband_source(gain_cb)
    return {
        "amplifier": folded_noise_factor(excess, source) - 1.0,
        "switches": switch_density / reference,
        "follower": follower_density / reference,
    }


def noise_figure_db(parts):
    """Noise figure from the parts of the noise factor (dB)."""
    return 10.0 * np.log10(1.0 + sum(parts.values()))


def bank_capacitances(admittance, frequency):
    """CH, each bank's CR and CB of each side from the core's port admittances (F).

    admittance maps a port and a phase state to the complex admittance at that
    port: cb_p and cb_n idle and with each bank dumping, ta_p and ta_n idle and
    with their LO switches closed to X. Returns {"p": {"ch", "cr_a", "cr_b", "cb"}, "n": ...}.
    """
    def capacitance(key):
        if key not in admittance:
            raise MeasurementError(f"no admittance for {key}")
        value = complex(admittance[key]).imag / (2 * np.pi * frequency)
        if not np.isfinite(value):
            raise MeasurementError(f"admittance for {key} is not a number")
        return value

    sides = {}
    for side in ("p", "n"):
        cb = capacitance(f"cb_{side}_idle")
        values = {
            "ch": capacitance(f"ta_{side}_lo") - capacitance(f"ta_{side}_idle"),
            "cr_a": capacitance(f"cb_{side}_dump_a") - cb,
            "cr_b": capacitance(f"cb_{side}_dump_b") - cb,
            "cb": cb,
        }
        names = {"ch": "CH", "cr_a": "CR bank A", "cr_b": "CR bank B", "cb": "CB"}
        for key, value in values.items():
            if value < MIN_CAPACITANCE:
                raise MeasurementError(
                    f"{names[key]} of side {side} reads {value * 1e15:.2f} fF: the port or phase is not connected")
        sides[side] = values
    return sides


def core_capacitances(admittance, frequency):
    """CH, CR and CB of each side from the core's port admittances (F).

    Returns {"p": (CH, CR, CB), "n": ...}, with CR the mean of the two banks.
    """
    return {side: (values["ch"], float(np.mean([values["cr_a"], values["cr_b"]])), values["cb"])
            for side, values in bank_capacitances(admittance, frequency).items()}
