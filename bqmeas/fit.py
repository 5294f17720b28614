import math

import numpy as np
from scipy.optimize import least_squares

from .table import MeasureError, read_table

LEVELS = (1, 2)
BAND = (1e5, 3e8)         # small-signal fit, up to beyond 5 fc
NOISE_BAND = (1e3, 1e8)
LOAD = 1e3                # X-port errors are weighed as a share of this impedance

# Small-signal parameters with the scale each is fitted in, and their bounds in that scale
SMALL = (("alpha", 1, 0.01, 100), ("fp1", 1e9, 0.05, 100), ("fp2", 1e9, 0.05, 100),
         ("fz", 1e9, 0.05, 100), ("rx", 1, -1e4, 1e5), ("lx", 1e-9, -1e4, 1e5),
         ("kx", 1e-18, -1e5, 1e5), ("cx", 1e-15, -1e3, 1e4), ("beta", 1e-3, -500, 500),
         ("gz", 1e-6, -1e4, 1e4), ("cz", 1e-15, -1e4, 1e4), ("cy", 1e-15, -1e4, 1e4))


def positive_part(value, width):
    return 0.5 * (value + np.sqrt(value * value + width * width))


def copy_shape(current, ix0, a2, a3, knee):
    """Static part of the Z copy, the current that the copy adds at Z divided by alpha."""
    width = knee * ix0
    shaped = current * (1 + a2 * current / ix0 + a3 * (current / ix0) ** 2)
    slope = 0.5 + 0.5 * ix0 / math.sqrt(ix0 * ix0 + width * width)
    return (positive_part(ix0, width) - positive_part(ix0 - shaped, width)) / slope


def copy_gain(s, alpha, fp1, fp2, fz):
    w1, w2, wz = (2 * np.pi * value for value in (fp1, fp2, fz))
    return alpha * (1 + s / wz) / (1 + s * (1 / w1 + 1 / w2) + s * s / (w1 * w2))


def ports(values, s, vy, vx, ix):
    """X voltage and Z current of the model for measured Y and X voltages and X pin current."""
    port = ix - s * values["cx"] * vx
    impedance = values["rx"] + s * values["lx"] + s * s * values["kx"]
    vx_model = vy * (1 + values["beta"]) + impedance * port
    iz_model = copy_gain(s, values["alpha"], values["fp1"], values["fp2"], values["fz"]) * port - values["gz"] * vx
    return vx_model, iz_model


def in_band(frequency, band, what, least=10):
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if chosen.sum() < least:
        raise MeasureError(f"{what}: {chosen.sum()} points between {band[0]:g} and {band[1]:g} Hz, "
                           f"at least {least} are needed")
    return chosen


# SMALL SIGNAL
def small_signal(table):
    frequency = table.expect_scale("frequency")
    chosen = in_band(frequency, BAND, str(table.path))
    s = 2j * np.pi * frequency[chosen]
    data = {name: table.complex(name)[chosen] for name in
            ("vyf", "vxf", "ixf", "izf", "iyf", "vxi", "ixi", "izi", "izd")}
    positions = ((data["vyf"], data["vxf"], data["ixf"], data["izf"]),
                 (np.zeros_like(data["vxi"]), data["vxi"], data["ixi"], data["izi"]))
    for vy, vx, ix, iz in positions:
        if np.any(np.abs(ix) == 0) or np.any(np.abs(iz) == 0):
            raise MeasureError(f"{table.path}: an X or Z current is exactly zero in the fit band")

    def unpack(vector):
        return {name: value * scale for (name, scale, _, _), value in zip(SMALL, vector)}

    def residuals(vector):
        values = unpack(vector)
        parts = []
        for vy, vx, ix, iz in positions:
            vx_model, iz_model = ports(values, s, vy, vx, ix)
            parts += [(vx_model - vx) / (np.abs(ix) * LOAD), (iz_model - iz) / np.abs(iz)]
        admittance = values["gz"] + s * values["cz"]
        parts.append((admittance - data["izd"]) / np.abs(data["izd"]))
        parts.append((s * values["cy"] * data["vyf"] - data["iyf"]) / np.abs(data["iyf"]))
        joined = np.concatenate(parts)
        return np.concatenate([joined.real, joined.imag])

    # Start from the input position at the low end and the Z admittance
    low = 0
    zx = data["vxi"][low] / data["ixi"][low]
    middle = int(np.argmin(np.abs(frequency[chosen] - 50e6)))
    start = {"alpha": abs(data["izi"][low] / data["ixi"][low]), "fp1": 2e9, "fp2": 3e9, "fz": 5e9,
             "rx": zx.real, "lx": (data["vxi"][middle] / data["ixi"][middle]).imag / s[middle].imag,
             "kx": 0.0, "cx": 30e-15, "beta": 0.0, "gz": data["izd"][low].real,
             "cz": data["izd"][middle].imag / s[middle].imag,
             "cy": (data["iyf"][middle] / data["vyf"][middle]).imag / s[middle].imag}
    lower = [bound for _, _, bound, _ in SMALL]
    upper = [bound for _, _, _, bound in SMALL]
    vector = [min(max(start[name] / scale, bottom), top) for (name, scale, bottom, top) in SMALL]
    result = least_squares(residuals, vector, bounds=(lower, upper), x_scale="jac", max_nfev=2000)
    if not result.success:
        raise MeasureError(f"{table.path}: the small-signal fit did not converge ({result.message})")
    values = unpack(result.x)

    # Worst errors over the band, as a check of the fit
    errors = []
    for vy, vx, ix, iz in positions:
        vx_model, iz_model = ports(values, s, vy, vx, ix)
        errors.append((np.max(np.abs(iz_model / iz - 1)), np.max(np.abs((vx_model - vx) / ix))))
    values["copy_error"] = max(error[0] for error in errors)
    values["port_error"] = max(error[1] for error in errors)
    return values


# LARGE SIGNAL
def large_signal(table, small):
    current = table.expect_scale("i-sweep")
    vx, iz = table.real("vx"), table.real("iz")
    if not current[0] < 0 < current[-1]:
        raise MeasureError(f"{table.path}: the X current sweep must cross zero "
                           f"({current[0]:g} to {current[-1]:g} A)")
    vos = float(np.interp(0.0, current, vx))
    gz, alpha = small["gz"], small["alpha"]
    iz0 = float(np.interp(0.0, current, iz)) + gz * vos

    # Z takes at most alpha*ix0, so the top of the sweep sets the first guess
    ix0_start = (np.max(iz - iz0 + gz * vx)) / alpha
    if ix0_start <= 0 or ix0_start >= current[-1]:
        raise MeasureError(f"{table.path}: Z does not level off inside the sweep, so ix0 cannot be found")
    scale = alpha * ix0_start

    def residuals(vector):
        ix0, a2, a3, knee = vector[0] * 1e-6, vector[1], vector[2], vector[3]
        model = iz0 + alpha * copy_shape(current, ix0, a2, a3, knee) - gz * vx
        return (model - iz) / scale

    result = least_squares(residuals, [ix0_start * 1e6, 0.0, 0.0, 0.1],
                           bounds=([0.01, -1, -1, 1e-3], [1e4, 1, 1, 1]), x_scale="jac")
    if not result.success:
        raise MeasureError(f"{table.path}: the large-signal fit did not converge ({result.message})")
    ix0, a2, a3, knee = result.x[0] * 1e-6, result.x[1], result.x[2], result.x[3]

    # X rises past the cut-off; vos and the low-frequency R_x are fitted with it
    width = knee * ix0
    rise = positive_part(current - ix0, width) - positive_part(-ix0, width)
    basis = np.column_stack([np.ones_like(current), current, rise])
    (_, _, rcut), *_ = np.linalg.lstsq(basis, vx, rcond=None)
    return {"vos": vos, "iz0": iz0, "ix0": ix0, "a2": a2, "a3": a3, "knee": knee, "rcut": max(rcut, 0.0)}


# TONE
def harmonics(time, values, frequency, window):
    """Phasors of the first three harmonics over the last window periods, sampled uniformly."""
    chosen = time >= time[-1] - window / frequency - 1e-6 / frequency
    start = int(np.argmax(chosen))
    count = len(time) - start - 1
    if count < 16 * window:
        raise MeasureError(f"{count} samples in the last {window} periods, at least {16 * window} are needed")
    when = time[start:start + count]
    if np.any(np.abs(np.diff(when) / (when[1] - when[0]) - 1) > 1e-3):
        raise MeasureError("the samples of the tone are not evenly spaced (linearize before wrdata)")
    part = values[start:start + count]
    return [2 * np.mean(part * np.exp(-2j * np.pi * order * frequency * when)) for order in (1, 2, 3)]


def tone(table, small, ix0, window=8):
    """Second- and third-order terms of the X port, from a tone on Y in the filter position.

    The X port adds d/dt((l2 + l3*ix/ix0)*ix^2/ix0) to V(X), the tracking error of a loop whose gain falls
    as 1/f. At a harmonic V(Y) has no share, so what V(X) holds beyond Z_x times the port current is that
    term.
    """
    time = table.expect_scale("time")
    frequency = float(np.median(table.real("tone")))
    if not frequency > 0:
        raise MeasureError(f"{table.path}: the tone column holds no frequency")
    current, voltage = (harmonics(time, table.real(name), frequency, window) for name in ("ix", "vx"))
    s = 2j * np.pi * frequency * np.arange(1, 4)
    port = [current[k] - s[k] * small["cx"] * voltage[k] for k in range(3)]
    if abs(port[0]) == 0:
        raise MeasureError(f"{table.path}: the X current holds no tone")
    rest = [voltage[k] - (small["rx"] + s[k] * small["lx"] + s[k] ** 2 * small["kx"]) * port[k] for k in range(3)]
    second = 2 * ix0 * rest[1] / (s[1] * port[0] ** 2)
    third = 4 * ix0 ** 2 * (rest[2] / s[2] - second / ix0 * port[0] * port[1]) / port[0] ** 3
    # the magnitude sets the distortion, so it is kept whole with the sign of the real part
    return {"l2": math.copysign(abs(second), second.real), "l3": math.copysign(abs(third), third.real),
            "hd2": abs(current[1] / current[0])}


# NOISE
def log_interp(frequency, scale, values):
    where = np.log(frequency)
    return (np.interp(where, np.log(scale), values.real) + 1j * np.interp(where, np.log(scale), values.imag))


def noise(low, high, ac):
    """X current noise and Y voltage noise from the two X loads, each as white level and 1/f corner."""
    frequency = low.expect_scale("frequency")
    other = high.expect_scale("frequency")
    if len(other) != len(frequency) or np.any(np.abs(other / frequency - 1) > 1e-9):
        raise MeasureError(f"{low.path} and {high.path} are not on the same frequencies")
    chosen = in_band(frequency, NOISE_BAND, str(low.path), least=5)
    frequency = frequency[chosen]
    voltage = low.real("inoise_spectrum")[chosen] ** 2
    current = high.real("inoise_spectrum")[chosen] ** 2
    scale = ac.expect_scale("frequency")
    if frequency[0] < scale[0] or frequency[-1] > scale[-1]:
        raise MeasureError(f"{ac.path} does not cover the noise sweep")
    low_load = np.abs(log_interp(frequency, scale, ac.complex("zla"))) ** 2
    high_load = np.abs(log_interp(frequency, scale, ac.complex("zlb"))) ** 2

    # Low load: S = e^2 + i^2 |Z_low|^2, referred to Y. High load: S = i^2 + e^2/|Z_high|^2, referred to X.
    determinant = 1 - low_load / high_load
    if np.any(determinant < 0.1):
        raise MeasureError(f"{ac.path}: the two X loads are too alike to separate the noise sources")
    e2 = (voltage - low_load * current) / determinant
    i2 = (current - voltage / high_load) / determinant
    good = (e2 > 0) & (i2 > 0)
    if good.sum() < 5:
        raise MeasureError(f"{low.path}: fewer than 5 frequencies give positive noise powers")

    def white_and_corner(power):
        def residuals(vector):
            level, corner = 10 ** vector[0], 10 ** vector[1]
            return np.log(level * (1 + corner / frequency[good])) - np.log(power[good])
        top = np.log10(np.median(power[good][-5:]))
        result = least_squares(residuals, [top, 5.0], bounds=([top - 3, 0], [top + 3, 10]))
        return math.sqrt(10 ** result.x[0]), 10 ** result.x[1]

    inx, fcx = white_and_corner(i2)
    eny, fcy = white_and_corner(e2)
    return {"inx": inx, "fcx": fcx, "eny": eny, "fcy": fcy}


# BIAS PINS
def bias_pins(first, second):
    pins = []
    for table in (first, second):
        table.expect_scale("i-sweep")
        pins.append({name: float(np.median(table.real(name))) for name in ("vbp", "vbx", "ibp", "ibx")})
    one, two = pins
    if not 0.05 * one["ibx"] < two["ibx"] - one["ibx"]:
        raise MeasureError(f"IBX of {second.path} ({two['ibx']:g} A) must be above that of {first.path} "
                           f"({one['ibx']:g} A) by 5% or more, the model interpolates between them")
    if one["ibp"] <= 0 or one["vbp"] <= 0:
        raise MeasureError(f"{first.path}: IBP carries no current")
    rbx = (two["vbx"] - one["vbx"]) / (two["ibx"] - one["ibx"])
    if rbx <= 0:
        raise MeasureError(f"V(VDD, IBX) falls as the IBX current rises ({one['vbx']:g} V, {two['vbx']:g} V)")
    return {"ibx_1": one["ibx"], "ibx_2": two["ibx"], "vbx": one["vbx"] - rbx * one["ibx"], "rbx": rbx,
            "rbp": one["vbp"] / one["ibp"]}


# WHOLE FIT
PER_LEVEL = ("alpha", "fp1", "fp2", "fz", "rx", "lx", "kx", "cx", "beta", "vos", "cy", "gz", "cz", "iz0",
             "ix0", "a2", "a3", "knee", "rcut", "l2", "l3", "inx", "fcx", "eny", "fcy")


def fit_folder(folder, name=None):
    """Model parameters from the block bench's files in folder, and the figures to print."""
    params, checks, dc = {}, {}, {}
    for level in LEVELS:
        ac = read_table(folder / f"fit_ac{level}.txt")
        small = small_signal(ac)
        dc[level] = read_table(folder / f"fit_dc{level}.txt")
        values = dict(small)
        values.update(large_signal(dc[level], small))
        values.update(tone(read_table(folder / f"fit_tone{level}.txt"), small, values["ix0"]))
        values.update(noise(read_table(folder / f"fit_noise_low{level}.txt"),
                            read_table(folder / f"fit_noise_high{level}.txt"), ac))
        for key in PER_LEVEL:
            params[f"{key}_{level}"] = values[key]
        checks[level] = (values["copy_error"], values["port_error"], values["hd2"])
    params.update(bias_pins(dc[1], dc[2]))

    figures = []
    for level in LEVELS:
        value = {key: params[f"{key}_{level}"] for key in PER_LEVEL}
        tag = f"{name}_{level}" if name else str(level)
        figures += [(f"alpha_{tag}", value["alpha"]), (f"rx_{tag}_ohm", value["rx"]),
                    (f"lx_{tag}_nh", value["lx"] * 1e9), (f"cx_{tag}_ff", value["cx"] * 1e15),
                    (f"gz_{tag}_us", value["gz"] * 1e6), (f"ix0_{tag}_ua", value["ix0"] * 1e6),
                    (f"inx_{tag}_pa", value["inx"] * 1e12), (f"eny_{tag}_nv", value["eny"] * 1e9),
                    (f"l2_{tag}_nh", value["l2"] * 1e9), (f"hd2_{tag}_db", 20 * math.log10(checks[level][2])),
                    (f"copy_error_{tag}_pct", 100 * checks[level][0]),
                    (f"port_error_{tag}_ohm", checks[level][1])]
    return params, figures


def write_params(path, params, prefix="ccii"):
    lines = ["* conveyor model parameters, written by python3 -m bqmeas fit"]
    lines += [f".param {prefix}_{name}={value:.10g}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")
