import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50.0
PATHS = 8
WEIGHT = 12 / 17
MIXER_IDEAL = np.sin(np.pi / PATHS) / np.pi
FOLDED = (7, 9)


class ModelError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise ModelError(f"{name} = {value!r} is not a positive number")


def i_weights(weight=WEIGHT):
    """Signed gains of paths 0 to 7 on the I output: I = D0 + w D1 - w D3, Dj from paths j and j+4."""
    return np.array([1, weight, 0, -weight, -1, -weight, 0, weight], dtype=float)


def combiner_sum(weight=WEIGHT):
    """|sum of a_k exp(-j k pi/4)| over 2, which is 1 + sqrt(2) w and 2 for w = 1/sqrt(2)."""
    phases = np.exp(-1j * np.pi / 4 * np.arange(PATHS))
    return abs(np.dot(i_weights(weight), phases)) / 2


def output_admittance(frequency, r_o, c_x):
    return 1 / r_o + 2j * np.pi * frequency * c_x


def division(frequency, r_o, c_x, r_on, c_c):
    """|Z_X / (Z_X + R_on + 1/(j w Cc))|: share of the transconductor's current that reaches the mixer."""
    _positive(frequency=frequency, r_o=r_o, c_x=c_x, r_on=r_on, c_c=c_c)
    z_x = 1 / output_admittance(frequency, r_o, c_x)
    return abs(z_x / (z_x + r_on + 1 / (2j * np.pi * frequency * c_c)))


def pole(frequency, r2, c2):
    _positive(frequency=frequency, r2=r2, c2=c2)
    return 1 / abs(1 + 2j * np.pi * frequency * r2 * c2)


def conversion_gain(
    gm, r_o, c_x, r_on, c_c, r2, c2, f_rf, f_if,
    mixer=MIXER_IDEAL, combiner=1.0, tia=1.0, weight=WEIGHT,
):
    """Conversion gain from RFIN to the I output, as a ratio.

    With the ideal mixer factor and w = 1/sqrt(2) the leading factor is
    4 sin(pi/8)/pi = 0.487. combiner and tia are the closed-loop gains of the
    combiner and the TIA over their ideal values, which carry the finite loop gains.
    """
    _positive(gm=gm, mixer=mixer, combiner=combiner, tia=tia)
    lead = 2 * combiner_sum(weight) * mixer
    return (
        lead * gm * r2
        * division(f_rf, r_o, c_x, r_on, c_c)
        * pole(f_if, r2, c2)
        * combiner * tia
    )


def harmonics(waveform, order):
    """Fourier coefficients c_n, n = -order..order, of samples evenly spread over one period."""
    samples = np.asarray(waveform, dtype=float)
    if samples.ndim != 1 or len(samples) < 4 * order + 2:
        raise ModelError(f"{samples.size} samples a period for {order} harmonics")
    if not np.all(np.isfinite(samples)):
        raise ModelError("waveform holds a value that is not finite")
    angle = 2 * np.pi * np.arange(len(samples)) / len(samples)
    index = np.arange(-order, order + 1)
    return np.exp(-1j * np.outer(index, angle)) @ samples / len(samples)


def path_currents(conductance, f_lo, f_in, r_o, c_x, c_c, c_m, output, order=60):
    """Baseband currents of the paths for a unit current into X at f_in.

    conductance holds one row a path, each one LO period of the switch's
    conductance from M to its baseband node, which is held at ground. The
    circuit is the transconductor's Norton source with r_o || C_X at X, Cc
    from X to M, C_M at M and the paths. Its periodic steady state is solved
    over the tones f_in + n f_LO, |n| <= order, and the currents are taken
    at f_in + output f_LO.
    """
    rows = np.asarray(conductance, dtype=float)
    if rows.ndim != 2 or rows.shape[0] != PATHS:
        raise ModelError(f"conductance has shape {rows.shape}, not {PATHS} paths")
    if np.any(rows < 0):
        raise ModelError("a conductance is negative")
    _positive(f_lo=f_lo, f_in=f_in, r_o=r_o, c_x=c_x, c_c=c_c)
    if not c_m >= 0:
        raise ModelError(f"c_m = {c_m!r}")
    if abs(output) > order:
        raise ModelError(f"output tone {output} beyond order {order}")

    paths = np.array([harmonics(row, 2 * order) for row in rows])
    total = paths.sum(axis=0)
    index = np.arange(-order, order + 1)
    omega = 2 * np.pi * (f_in + index * f_lo)
    y_x = 1 / r_o + 1j * omega * c_x
    y_c = 1j * omega * c_c
    size = len(index)

    # unknowns: V_X then V_M at each tone
    matrix = np.zeros((2 * size, 2 * size), dtype=complex)
    matrix[:size, :size] = np.diag(y_x + y_c)
    matrix[:size, size:] = np.diag(-y_c)
    matrix[size:, :size] = np.diag(-y_c)
    mixing = total[2 * order + index[:, None] - index[None, :]]
    matrix[size:, size:] = np.diag(y_c + 1j * omega * c_m) + mixing
    drive = np.zeros(2 * size, dtype=complex)
    drive[order] = 1
    v_m = np.linalg.solve(matrix, drive)[size:]

    return paths[:, 2 * order + output - index] @ v_m


def mixer_factor(conductance, f_lo, f_rf, r_o, c_x, r_on, c_c, c_m, weight=WEIGHT, order=60):
    """Mixer factor of the real conduction waveform, in place of sin(pi/8)/pi.

    It is the I output's baseband current for a unit current at X, over the
    share that the division passes and the combiner's sum, so that ideal
    12.5% pulses of conductance 1/R_on with no C_M give sin(pi/8)/pi.
    """
    currents = path_currents(conductance, f_lo, f_rf, r_o, c_x, c_c, c_m, -1, order)
    summed = abs(np.dot(i_weights(weight), currents))
    return summed / (2 * combiner_sum(weight) * division(f_rf, r_o, c_x, r_on, c_c))


def folding(conductance, f_lo, f_if, r_o, c_x, c_c, c_m, harmonic, weight=WEIGHT, order=60):
    """Gain from a current at X at harmonic f_LO + f_IF to the I output, over that of f_LO + f_IF."""
    weights = i_weights(weight)
    wanted = path_currents(conductance, f_lo, f_lo + f_if, r_o, c_x, c_c, c_m, -1, order)
    folded = path_currents(
        conductance, f_lo, harmonic * f_lo + f_if, r_o, c_x, c_c, c_m, -harmonic, order
    )
    return abs(np.dot(weights, folded)) / abs(np.dot(weights, wanted))


def ideal_conductance(r_on, samples=4096):
    """Eight 12.5% pulses of 1/R_on, path k conducting over the k-th eighth of the period."""
    _positive(r_on=r_on)
    if samples % PATHS:
        raise ModelError(f"{samples} samples do not split into {PATHS} paths")
    rows = np.zeros((PATHS, samples))
    share = samples // PATHS
    for path in range(PATHS):
        rows[path, path * share:(path + 1) * share] = 1 / r_on
    return rows


def noise_factor(
    lna_density, gm, folds, lna_fold_density, y_in, f_rf,
    tia_density, cg, combiner, rf_density, mixer, weight=WEIGHT, source=SOURCE_OHM,
):
    """Shares of the noise factor above 1, from .noise of the blocks (an estimate).

    Densities are per root hertz: the transconductor's short-circuit output
    current at f_RF and at the folded harmonics, one TIA's differential output
    voltage at f_IF, and the current of one RF. The translational loop acts
    alike on the source and on the forward path, so the transconductor and the
    TIAs are referred through R_s || 1/y_in, and the loop gain drops out.
    """
    _positive(
        gm=gm, f_rf=f_rf, lna_density=lna_density, tia_density=tia_density, cg=cg,
        combiner=combiner, rf_density=rf_density, mixer=mixer, source=source,
    )
    if len(folds) != len(lna_fold_density):
        raise ModelError("one folded noise density is needed for each folding gain")
    four_kt = 4 * BOLTZMANN * T0
    shunt = 1 / (1 / source + y_in)
    refer = (source / abs(shunt)) ** 2

    folded = sum((gain * density) ** 2 for gain, density in zip(folds, lna_fold_density))
    lna = (lna_density ** 2 + folded) / abs(gm) ** 2 * refer

    tia_paths = 1 + 2 * weight ** 2
    tia = tia_paths * (combiner * tia_density) ** 2 / cg ** 2 * refer

    feedback = PATHS * mixer ** 2 * rf_density ** 2 * source ** 2

    return {
        "lna": lna / (four_kt * source),
        "tia": tia / (four_kt * source),
        "rf": feedback / (four_kt * source),
    }


def noise_figure_db(shares):
    total = 1 + sum(shares.values())
    return 10 * float(np.log10(total))


def agreement_db(model_db, transistor_db):
    for name, value in (("model", model_db), ("transistor", transistor_db)):
        if not np.isfinite(value):
            raise ModelError(f"{name} gain {value!r} is not finite")
    return abs(model_db - transistor_db)
