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


def corner_frequency(r2, c2):
    """Frequency of the R2 || C2 pole."""
    _positive(r2=r2, c2=c2)
    return 1 / (2 * np.pi * r2 * c2)


def conversion_gain(
    gm, r_o, c_x, r_on, c_c, r2, c2, f_rf, f_if,
    mixer=MIXER_IDEAL, combiner=1.0, tia=1.0, weight=WEIGHT, ratio=1.0,
):
    """Conversion gain from RFIN to the I output, as a ratio.

    With the ideal mixer factor, w = 1/sqrt(2) and a combiner whose feedback
    resistance equals its main input resistance (ratio 1) the leading factor
    is 4 sin(pi/8)/pi = 0.487. combiner and tia are the closed-loop gains of
    the combiner and the TIA over their ideal values, which carry the finite
    loop gains.
    """
    _positive(gm=gm, mixer=mixer, combiner=combiner, tia=tia, ratio=ratio)
    lead = 2 * combiner_sum(weight) * mixer * ratio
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


def _conductance_rows(conductance):
    rows = np.asarray(conductance, dtype=float)
    if rows.ndim != 2 or rows.shape[0] != PATHS:
        raise ModelError(f"conductance has shape {rows.shape}, not {PATHS} paths")
    if np.any(rows < 0):
        raise ModelError("a conductance is negative")
    return rows


def _mixing(coefficients, index, order):
    """Conversion matrix of one conductance: the current at tone n is sum over m of G[n - m] V[m]."""
    return coefficients[2 * order + index[:, None] - index[None, :]]


def path_currents(conductance, f_lo, f_in, r_o, c_x, c_c, c_m, output, order=60):
    """Baseband currents of the paths for a unit current into X at f_in.

    conductance holds one row a path, each one LO period of the switch's
    conductance from M to its baseband node, which is held at ground. The
    circuit is the transconductor's Norton source with r_o || C_X at X, Cc
    from X to M, C_M at M and the paths. Its periodic steady state is solved
    over the tones f_in + n f_LO, |n| <= order, and the currents are taken
    at f_in + output f_LO.
    """
    rows = _conductance_rows(conductance)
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
    mixing = _mixing(total, index, order)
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


def feedback_admittance(conductance, f_lo, f_in, c_feed, c_node, r_base, c_base, order=60):
    """Admittance of the feedback branch at RFIN, at f_in, with the TIA outputs at ac ground.

    Cf (c_feed) joins RFIN to FB, c_node loads FB, and each switch conducts
    from FB to its baseband node F_k, which carries RF to ground with CF and
    the hold cap (c_base). conductance holds one LO period of each switch as
    in path_currents. RFIN is driven at f_in and held at every other tone,
    and the periodic steady state is solved over f_in + n f_LO, |n| <= order.
    With ideal 12.5% pulses, a large Cf and a small c_node, 1/y is close to
    R_on + (8/pi^2) sin^2(pi/8) Z_BB(f_in - f_LO).
    """
    rows = _conductance_rows(conductance)
    _positive(f_lo=f_lo, f_in=f_in, c_feed=c_feed, r_base=r_base, c_base=c_base)
    if not c_node >= 0:
        raise ModelError(f"c_node = {c_node!r}")

    index = np.arange(-order, order + 1)
    omega = 2 * np.pi * (f_in + index * f_lo)
    y_base = np.diag(1 / r_base + 1j * omega * c_base)

    # each path as seen from FB, its baseband node eliminated
    node = np.diag(1j * omega * (c_feed + c_node))
    for row in rows:
        mixing = _mixing(harmonics(row, 2 * order), index, order)
        node = node + mixing - mixing @ np.linalg.solve(y_base + mixing, mixing)

    y_feed = 1j * omega[order] * c_feed
    drive = np.zeros(len(index), dtype=complex)
    drive[order] = y_feed
    v_fb = np.linalg.solve(node, drive)[order]
    return y_feed * (1 - v_fb)


def baseband_admittance(conductance, f_lo, f_if, r_o, c_x, c_c, c_m, c_h, pair=(0, 4), order=60):
    """Admittance that the mixer presents to one TIA input at f_if, its hold cap left out.

    A differential current drives the baseband nodes of the pair at f_if,
    each node loaded by its hold cap c_h, while every other path's node is
    held at ground by its TIA. The transconductor stands as r_o || C_X at X,
    with Cc to M and C_M at M. The periodic steady state is solved over the
    tones f_if + n f_LO, |n| <= order. Half the pair's differential impedance
    is the impedance of one input to the common mode. With ideal pulses, a
    large Cc and no C_X or C_M, that input sees about 8 (R_on + r_o).
    """
    rows = _conductance_rows(conductance)
    _positive(f_lo=f_lo, f_if=f_if, r_o=r_o, c_x=c_x, c_c=c_c, c_h=c_h)
    if not c_m >= 0:
        raise ModelError(f"c_m = {c_m!r}")
    first, second = pair
    if first == second or not all(0 <= path < PATHS for path in pair):
        raise ModelError(f"path pair {pair!r}")

    index = np.arange(-order, order + 1)
    omega = 2 * np.pi * (f_if + index * f_lo)
    size = len(index)
    mixing = [_mixing(harmonics(row, 2 * order), index, order) for row in rows]
    y_x = np.diag(1 / r_o + 1j * omega * c_x)
    y_c = np.diag(1j * omega * c_c)
    y_h = np.diag(1j * omega * c_h)

    # unknowns: V_X, V_M and the pair's two nodes at each tone
    matrix = np.zeros((4 * size, 4 * size), dtype=complex)
    x, m, a, b = (slice(k * size, (k + 1) * size) for k in range(4))
    matrix[x, x] = y_x + y_c
    matrix[x, m] = -y_c
    matrix[m, x] = -y_c
    matrix[m, m] = y_c + np.diag(1j * omega * c_m) + sum(mixing)
    for node, path in ((a, first), (b, second)):
        matrix[m, node] = -mixing[path]
        matrix[node, m] = -mixing[path]
        matrix[node, node] = mixing[path] + y_h
    drive = np.zeros(4 * size, dtype=complex)
    drive[2 * size + order] = 1
    drive[3 * size + order] = -1
    voltages = np.linalg.solve(matrix, drive)
    z_pair = voltages[2 * size + order] - voltages[3 * size + order]

    y_input = 2 / z_pair - 1j * omega[order] * c_h
    return complex(y_input)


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


def switch_noise(r_on, kelvin, frequency, r_o, c_x, c_c, c_m):
    """Current at X equivalent to the thermal noise of the conducting main switch.

    The switch's v_n = sqrt(4kT R_on) sits in series between M and the TIA's
    virtual ground. It drives the path as the current
    v_n (Z_X + Z_c + Z_M) / (Z_X Z_M) = v_n (Y_X + Y_M (1 + Y_X Z_c)) at X
    would, with Z_c of Cc and Y_M of C_M. Without C_M this is v_n / Z_X.
    """
    _positive(r_on=r_on, kelvin=kelvin, frequency=frequency, r_o=r_o, c_x=c_x, c_c=c_c)
    if not c_m >= 0:
        raise ModelError(f"c_m = {c_m!r}")
    omega = 2 * np.pi * frequency
    y_x = output_admittance(frequency, r_o, c_x)
    y_m = 1j * omega * c_m
    z_c = 1 / (1j * omega * c_c)
    return np.sqrt(4 * BOLTZMANN * kelvin * r_on) * abs(y_x + y_m * (1 + y_x * z_c))


def noise_factor(
    *, lna_density, lna_fold_density, switch_density, switch_fold_density, gm, folds, y_in,
    tia_density, cg, combiner, rf_density, r_f, r_on, mixer, combiner_density,
    weight=WEIGHT, source=SOURCE_OHM,
):
    """Shares of the noise factor above 1 at one output, from .noise of the blocks (an estimate).

    Densities are per root hertz: the short-circuit current at X of the
    transconductor and the equivalent current of the main switches, at f_RF
    and at the folded harmonics, one TIA's differential output voltage at
    f_IF, the current of one RF, and the combiner's output voltage. The
    translational loop acts alike on the source and on the forward path, so
    the blocks inside it are referred through R_s || 1/y_in and the loop gain
    drops out. The combiner follows the loop, so its noise is referred
    through the conversion gain from a matched input, where RFIN carries
    half the source's EMF. The TIA share holds for Q as well, whose weights
    w, 1, w have the same sum of squares as those of I.
    """
    _positive(
        gm=gm, lna_density=lna_density, switch_density=switch_density, tia_density=tia_density,
        cg=cg, combiner=combiner, rf_density=rf_density, r_f=r_f, r_on=r_on, mixer=mixer,
        combiner_density=combiner_density, source=source,
    )
    for name, densities in (("lna", lna_fold_density), ("switch", switch_fold_density)):
        if len(densities) != len(folds):
            raise ModelError(f"one folded {name} density is needed for each folding gain")
        for density in densities:
            _positive(**{f"{name}_fold_density": density})
    if not np.isfinite(y_in):
        raise ModelError(f"y_in = {y_in!r}")
    four_kt = 4 * BOLTZMANN * T0
    refer = abs(1 + source * y_in) ** 2

    def at_x(density, fold_density):
        folded = sum((fold * folded_density) ** 2 for fold, folded_density in zip(folds, fold_density))
        return (density ** 2 + folded) / gm ** 2 * refer

    tia_paths = 1 + 2 * weight ** 2
    tia = tia_paths * (combiner * tia_density) ** 2 / cg ** 2 * refer

    # the feedback switch's own 4kT R_on adds to RF's voltage noise
    feedback = PATHS * mixer ** 2 * rf_density ** 2 * (1 + r_on / r_f) * source ** 2

    output = (2 * combiner_density / cg) ** 2

    shares = {
        "lna": at_x(lna_density, lna_fold_density),
        "switch": at_x(switch_density, switch_fold_density),
        "tia": tia,
        "rf": feedback,
        "combiner": output,
    }
    return {name: value / (four_kt * source) for name, value in shares.items()}


def noise_figure_db(shares):
    total = 1 + sum(shares.values())
    if not np.isfinite(total) or min(shares.values(), default=0) < 0:
        raise ModelError(f"noise shares {shares!r}")
    return 10 * float(np.log10(total))


def worse_output(outputs):
    """Name and noise figure of the output with the highest noise figure."""
    if not outputs:
        raise ModelError("no output to judge")
    figures = {name: noise_figure_db(shares) for name, shares in outputs.items()}
    name = max(figures, key=figures.get)
    return name, figures[name]


def output_noise(shares, cg, source=SOURCE_OHM):
    """Density of each share at the output, beside the source's own (one sideband, matched input)."""
    _positive(cg=cg, source=source)
    own = np.sqrt(4 * BOLTZMANN * T0 * source) * cg / 2
    densities = {"source": own}
    for name, share in shares.items():
        if not np.isfinite(share) or share < 0:
            raise ModelError(f"{name} share = {share!r}")
        densities[name] = np.sqrt(share) * own
    return densities


def agreement_db(model_db, transistor_db):
    for name, value in (("model", model_db), ("transistor", transistor_db)):
        if not np.isfinite(value):
            raise ModelError(f"{name} gain {value!r} is not finite")
    return abs(model_db - transistor_db)
