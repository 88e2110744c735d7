import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from rx315 import gain

PATHS = 8
F_LO = 315e6

# combiner unit counts: 12 for the unity weight, 17 for w = 12/17
WEIGHT = 12 / 17

# 5th percentile of the trials, as the hr rows judge it
PERCENTILE = 5


class ModelError(ValueError):
    pass


def ideal_gains(weight=WEIGHT):
    """Signed I and Q gains of paths 0..7 with the combiner's nominal weights.

    Path k sits at k x 45 degrees of the LO, path k+4 on the other input of
    the same TIA, so I takes cos(k pi/4) and Q sin(k pi/4), rounded to the
    unit counts.
    """
    gain_i = np.array([1, weight, 0, -weight, -1, -weight, 0, weight], dtype=float)
    gain_q = np.array([0, weight, 1, weight, 0, -weight, -1, -weight], dtype=float)
    return gain_i, gain_q


def ideal_edges(f_lo=F_LO):
    """Rising and falling edges of ideal 12.5% pulses, path k from k T/8 to (k+1) T/8."""
    t_lo = 1 / f_lo
    rise = np.arange(PATHS) * t_lo / PATHS
    return rise, rise + t_lo / PATHS


def coefficients(rise, fall, n, f_lo=F_LO):
    """n-th Fourier coefficient of each path's conduction pulse.

    c_k,n = (exp(-j n w t_r,k) - exp(-j n w t_f,k)) / (j 2 pi n)
    """
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    omega = 2 * np.pi * f_lo
    return (np.exp(-1j * n * omega * rise) - np.exp(-1j * n * omega * fall)) / (2j * np.pi * n)


def response(gains, rise, fall, n, f_lo=F_LO):
    """Baseband amplitude at one output from a tone at n f_LO + f_IF, per unit tone."""
    return abs(np.sum(np.asarray(gains, dtype=float) * coefficients(rise, fall, n, f_lo)))


def ratio_db(wanted, harmonic):
    if wanted == 0:
        raise ModelError("the output holds no fundamental response")
    if harmonic == 0:
        return math.inf
    return 20 * math.log10(wanted / harmonic)


def rejection_db(gains, rise, fall, n, f_lo=F_LO):
    """HR_n = 20 log10 |sum g_k c_k,1| / |sum g_k c_k,n|."""
    return ratio_db(response(gains, rise, fall, 1, f_lo), response(gains, rise, fall, n, f_lo))


# conduction waveforms

HARMONICS = (1, 3, 5)


def waveform_responses(conductance, f_lo, f_if, r_o, c_x, c_c, c_m):
    """Each path's baseband current for a unit current into X at n f_LO + f_IF, n = 1, 3, 5.

    conductance holds one LO period of each switch's conductance, sampled from
    the origin of the ideal pulses, and the mixer is solved as the gain model
    solves it (gain.path_currents), with the transconductor's r_o and C_X, Cc
    and C_M. For hard pulses the responses are a factor a harmonic times the
    complex conjugates of the pulses' coefficients.
    """
    return {n: gain.path_currents(conductance, f_lo, n * f_lo + f_if, r_o, c_x, c_c, c_m, -n)
            for n in HARMONICS}


def pulse_scales(responses, rise, fall, f_lo=F_LO):
    """Least-squares factor of each harmonic from hard pulses at rise, fall to the responses."""
    scales = {}
    for n, response_n in responses.items():
        shape = np.conj(coefficients(rise, fall, n, f_lo))
        scales[n] = complex(np.sum(response_n * np.conj(shape)) / np.sum(np.abs(shape) ** 2))
    return scales


def waveform_rejection_db(gains, responses, n):
    """HR_n = 20 log10 |sum g_k R_k,1| / |sum g_k R_k,n| from the paths' responses."""
    gains = np.asarray(gains, dtype=float)
    return ratio_db(abs(np.sum(gains * responses[1])), abs(np.sum(gains * responses[n])))


def check_paths(name, values):
    values = np.asarray(values, dtype=float)
    if values.shape[-1] != PATHS:
        raise ModelError(f"{name} holds {values.shape[-1]} paths, {PATHS} expected")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds a value that is not finite")
    return values


def part_rejection(gain_i, gain_q, rise, fall, f_lo=F_LO):
    """HR3 and HR5 on I and on Q of one part."""
    gain_i, gain_q, rise, fall = (
        check_paths(name, values)
        for name, values in (("gain_i", gain_i), ("gain_q", gain_q), ("rise", rise), ("fall", fall))
    )
    if np.any(fall <= rise):
        raise ModelError("a path falls before it rises")
    return {
        f"hr{n}_{output}_db": rejection_db(gains, rise, fall, n, f_lo)
        for n in (3, 5)
        for output, gains in (("i", gain_i), ("q", gain_q))
    }


# statistics

EVEN = np.arange(PATHS) % 2 == 0


@dataclass
class Spread:
    """Nominal edges and gains of one corner and sample, with their random sigmas.

    rise and fall are each path's nominal edges (s). sigma_rise and sigma_fall
    are each path's own random edge sigmas. sigma_centre and sigma_width are
    the random sigmas of the even less odd pulse centre and width, drawn once a
    trial for every path of a parity. gain_i and gain_q hold the nominal signed
    gains on I and Q, sigma_weight_i and sigma_weight_q the relative sigma of
    each TIA's combiner weight on that output (paths j and j+4), and sigma_path
    the relative sigma of each path's own R2 and TIA gain, which I and Q share.
    degrees holds the degrees of freedom of each fitted sigma (keys edge,
    centre, width, weight and path), or None for sigmas taken as exact.
    responses holds each path's response at f_LO, 3 f_LO and 5 f_LO from its
    nominal conduction waveform (waveform_responses), or None for hard pulses
    at the nominal edges. With responses, a trial's edge shifts are added as
    the change of hard pulses' coefficients, scaled to the responses.
    """

    rise: np.ndarray
    fall: np.ndarray
    sigma_rise: np.ndarray
    sigma_fall: np.ndarray
    sigma_centre: float
    sigma_width: float
    gain_i: np.ndarray
    gain_q: np.ndarray
    sigma_weight_i: np.ndarray
    sigma_weight_q: np.ndarray
    sigma_path: np.ndarray
    degrees: dict = None
    responses: dict = None

    def __post_init__(self):
        for name in ("rise", "fall", "sigma_rise", "sigma_fall", "gain_i", "gain_q", "sigma_path"):
            setattr(self, name, check_paths(name, getattr(self, name)))
        for name in ("sigma_weight_i", "sigma_weight_q"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (PATHS // 2,):
                raise ModelError(f"{name} holds {value.size} TIAs, {PATHS // 2} expected")
            setattr(self, name, value)
        sigmas = np.concatenate([self.sigma_rise, self.sigma_fall, self.sigma_weight_i,
                                 self.sigma_weight_q, self.sigma_path,
                                 [self.sigma_centre, self.sigma_width]])
        if not np.all(np.isfinite(sigmas)) or np.any(sigmas < 0):
            raise ModelError("a sigma is negative or not finite")
        if self.degrees is not None:
            missing = DEGREES - set(self.degrees)
            if missing:
                raise ModelError(f"no degrees of freedom for {', '.join(sorted(missing))}")
            if not all(np.isfinite(self.degrees[name]) and self.degrees[name] >= 1
                       for name in DEGREES):
                raise ModelError("degrees of freedom below 1 or not finite")
        if self.responses is not None:
            if set(self.responses) != set(HARMONICS):
                raise ModelError(f"responses at harmonics {sorted(self.responses)}, "
                                 f"{list(HARMONICS)} expected")
            self.responses = {n: np.asarray(value, dtype=complex)
                              for n, value in self.responses.items()}
            for n, value in self.responses.items():
                if value.shape != (PATHS,) or not np.all(np.isfinite(value)):
                    raise ModelError(f"responses at harmonic {n} do not hold {PATHS} finite values")
            self.scales = pulse_scales(self.responses, self.rise, self.fall)

    def rejection(self, gains, rise, fall, f_lo=F_LO):
        """HR3 and HR5 of one trial's gains and edges."""
        if self.responses is None:
            return {n: rejection_db(gains, rise, fall, n, f_lo) for n in (3, 5)}
        responses = {
            n: self.responses[n] + self.scales[n] * np.conj(
                coefficients(rise, fall, n, f_lo) - coefficients(self.rise, self.fall, n, f_lo))
            for n in HARMONICS}
        return {n: waveform_rejection_db(gains, responses, n) for n in (3, 5)}


DEGREES = {"edge", "centre", "width", "weight", "path"}
OUTPUTS = ("i", "q")


def uncertain(generator, sigma, degrees):
    """One draw of a sigma fitted with degrees of freedom nu: sigma sqrt(nu / chi2_nu).

    This is the spread of the true sigma given the fitted one, so a trial that
    draws it carries the fit's own uncertainty. None leaves the sigma exact.
    """
    if degrees is None:
        return sigma
    return sigma * np.sqrt(degrees / generator.chisquare(degrees, np.shape(sigma)))


def draw(spread, trials, seed, f_lo=F_LO):
    """HR3 and HR5 on I and on Q of each trial, drawn around the nominal part.

    Each trial draws one set of edges and path gains, which both outputs share,
    and each output's own combiner weights. With spread.degrees set, every
    sigma is first drawn from its own fit's spread.
    """
    if trials < 1:
        raise ModelError(f"{trials} trials")
    generator = np.random.default_rng(seed)
    degrees = spread.degrees or {}
    parity = np.where(EVEN, 0.5, -0.5)
    result = {f"hr{n}_{output}": np.empty(trials) for n in (3, 5) for output in OUTPUTS}
    for trial in range(trials):
        sigma_rise = uncertain(generator, spread.sigma_rise, degrees.get("edge"))
        sigma_fall = uncertain(generator, spread.sigma_fall, degrees.get("edge"))
        sigma_centre = uncertain(generator, spread.sigma_centre, degrees.get("centre"))
        sigma_width = uncertain(generator, spread.sigma_width, degrees.get("width"))
        sigma_path = uncertain(generator, spread.sigma_path, degrees.get("path"))
        sigma_weight = {output: uncertain(generator, getattr(spread, f"sigma_weight_{output}"),
                                          degrees.get("weight"))
                        for output in OUTPUTS}

        centre = generator.normal(0, sigma_centre)
        width = generator.normal(0, sigma_width)
        rise = (spread.rise + generator.normal(0, sigma_rise)
                + parity * (centre - width / 2))
        fall = (spread.fall + generator.normal(0, sigma_fall)
                + parity * (centre + width / 2))
        path = 1 + generator.normal(0, sigma_path)
        for output in OUTPUTS:
            weight = np.tile(1 + generator.normal(0, sigma_weight[output]), 2)
            gains = getattr(spread, f"gain_{output}") * weight * path
            for n, value in spread.rejection(gains, rise, fall, f_lo).items():
                result[f"hr{n}_{output}"][trial] = value
    return result


def percentile(values, share=PERCENTILE):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(np.isnan(values)):
        raise ModelError("no trials to rank")
    return float(np.percentile(values, share))


# production use

PART_LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


def read_part(path):
    """Read a part file of name = value lines.

    gain_i_k and gain_q_k are the tester's signed gains of held path k, as
    the testmode bench prints them. rise_k_ps and fall_k_ps are the
    generator's characterised edges of path k at the switch's turn-on level,
    against the ideal 12.5% pulse from k T/8 to (k+1) T/8. f_lo_hz is optional.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("#", 1)[0]
        if not content.strip():
            continue
        match = PART_LINE.match(content)
        if not match:
            raise ModelError(f"{path}:{number}: not a 'name = number' line")
        name, field = match.groups()
        if name in values:
            raise ModelError(f"{path}:{number}: {name} given twice")
        try:
            value = float(field)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} is not a number ({field})") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {name} is not finite")
        values[name] = (value, number)

    known = {f"{kind}_{k}" for kind in ("gain_i", "gain_q") for k in range(PATHS)}
    known |= {f"{edge}_{k}_ps" for edge in ("rise", "fall") for k in range(PATHS)}
    known.add("f_lo_hz")
    for name, (_, number) in values.items():
        if name not in known:
            raise ModelError(f"{path}:{number}: unknown field {name}")
    missing = sorted(known - {"f_lo_hz"} - set(values))
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")

    f_lo = values.get("f_lo_hz", (F_LO, 0))[0]
    if f_lo <= 0:
        raise ModelError(f"{path}:{values['f_lo_hz'][1]}: f_lo_hz must be positive")
    ideal_rise, ideal_fall = ideal_edges(f_lo)

    def series(pattern):
        return np.array([values[pattern.format(k)][0] for k in range(PATHS)])

    return {
        "gain_i": series("gain_i_{}"),
        "gain_q": series("gain_q_{}"),
        "rise": ideal_rise + series("rise_{}_ps") * 1e-12,
        "fall": ideal_fall + series("fall_{}_ps") * 1e-12,
        "f_lo": f_lo,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rx315.model",
        description="HR3 and HR5 of one part from its test-mode gains and the generator's edges")
    parser.add_argument("part", help="file of gain_i_k, gain_q_k, rise_k_ps and fall_k_ps lines")
    arguments = parser.parse_args(argv)
    try:
        part = read_part(arguments.part)
        figures = part_rejection(**part)
    except ModelError as error:
        print(f"rx315.model: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
