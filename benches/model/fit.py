import math
import re
import sys

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
BASE_UNITS = 30
AREA_RATIO = 8.0
FIT_CODES = (0, 22, 63)
BIAS_POINTS = range(3)
STEPS = range(8)
COILS = {"xlg": "lg", "xls": "ls", "xld1": "ld1", "xld2": "ld2"}


class FitError(Exception):
    pass


def read_figures(text):
    """Every "name = number" line; a name given twice or a value that is not a number fails."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^([a-z_][a-z0-9_]*) = (.*?)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FitError(f"{name} is not a number: {value!r}")
        if not math.isfinite(number):
            raise FitError(f"{name} is not finite: {value}")
        if name in figures:
            raise FitError(f"{name} is given twice")
        figures[name] = number
    return figures


def need(figures, name, positive=True):
    if name not in figures:
        raise FitError(f"missing {name}")
    value = figures[name]
    if positive and not value > 0:
        raise FitError(f"{name} must be positive, not {value}")
    return value


def coil_parameters(text):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 5 and words[0].lower() in COILS and words[3] == "coil":
            match = re.fullmatch(r"ind=(\S+)", words[4])
            if not match:
                raise FitError(f"coil without ind=: {line}")
            name = COILS[words[0].lower()]
            if name in values:
                raise FitError(f"{words[0]} is given twice")
            values[name] = match.group(1)
    missing = [name for name in COILS.values() if name not in values]
    if missing:
        raise FitError("missing coils: " + " ".join(missing))
    return ".param " + " ".join(f"{name}={values[name]}" for name in COILS.values())


def bias_resistor(text):
    """The one rppd of bias_core, with its far end on vss."""
    inside = False
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == "bias_core"
        elif keyword == ".ends":
            inside = False
        elif inside and len(words) >= 5 and words[4] == "rppd":
            found.append(words)
    if len(found) != 1:
        raise FitError(f"bias_core holds {len(found)} rppd resistors, not one")
    words = found[0]
    if words[2] != "vss":
        raise FitError(f"the bias resistor {words[0]} does not end on vss")
    options = dict(word.split("=", 1) for word in words[5:] if "=" in word)
    for key in ("w", "l"):
        if key not in options:
            raise FitError(f"the bias resistor has no {key}=")
    return words[1], options["w"], options["l"], options.get("b", "0")


def least_squares_ratio(measured, basis):
    """r minimising the sum of (measured - r basis)^2."""
    return sum(m * b for m, b in zip(measured, basis)) / sum(b * b for b in basis)


def linear_law(name, measured, basis, tolerance=0.02):
    """The ratio of a current to its law, failing where one code strays from it."""
    ratio = least_squares_ratio(measured, basis)
    for code, m, b in zip(FIT_CODES, measured, basis):
        error = m / (ratio * b) - 1
        if abs(error) > tolerance:
            raise FitError(f"{name} at code {code} is {100 * error:+.1f} % off its linear law")
    return ratio


def fit(figures, temp):
    parameters = {}

    # beta multiplier: n UT ln K is the voltage across its resistor
    thermal_voltage = BOLTZMANN * (temp + KELVIN) / CHARGE
    core_voltage = need(figures, "core_voltage")
    bias_res = need(figures, "bias_res")
    bias_res_warm = need(figures, "bias_res_warm")
    parameters["slope_factor"] = core_voltage / (thermal_voltage * math.log(AREA_RATIO))
    parameters["area_ratio"] = AREA_RATIO
    parameters["bias_res"] = bias_res
    parameters["bias_res_tc"] = (bias_res_warm / bias_res - 1) / 10
    parameters["fit_temp"] = temp
    parameters["temp"] = temp
    core_current = core_voltage / bias_res

    # trim mirror: replica and lna copies against B + code units
    replica = [need(figures, f"replica_c{code}") for code in FIT_CODES]
    unit = linear_law("replica", replica, [BASE_UNITS + code for code in FIT_CODES])
    lna1 = [need(figures, f"lna1_c{code}") for code in FIT_CODES]
    lna2 = [need(figures, f"lna2_c{code}") for code in FIT_CODES]
    parameters["unit_gain"] = unit / core_current
    parameters["copy1_ratio"] = linear_law(
        "lna1", lna1, [unit * (BASE_UNITS + code + 0.5) for code in FIT_CODES])
    parameters["copy2_ratio"] = linear_law(
        "lna2", lna2, [unit * (BASE_UNITS + code) for code in FIT_CODES])
    parameters["ref_res"] = need(figures, "ref_res")

    # stages: short-circuit transfer at 2.44 GHz against the stage current, at three biases
    for stage, copy in ((1, "lna1_current"), (2, "lna2_current")):
        currents = [need(figures, f"stage{stage}_current{point}") for point in BIAS_POINTS]
        if not all(low < high for low, high in zip(currents, currents[1:])):
            raise FitError(f"stage {stage} currents do not rise with the bias: {currents}")
        parameters[f"stage{stage}_ratio"] = currents[1] / need(figures, copy)
        for point in BIAS_POINTS:
            parameters[f"stage{stage}_current{point}"] = currents[point]
            parameters[f"stage{stage}_transfer{point}"] = need(figures, f"stage{stage}_transfer{point}")
    parameters["tank1_re"] = need(figures, "tank1_re")
    parameters["tank1_im"] = need(figures, "tank1_im", positive=False)
    parameters["tank2"] = need(figures, "tank2")

    # gain device admittance at each step
    for step in STEPS:
        parameters[f"shunt_g{step}"] = need(figures, f"shunt_g{step}", positive=False)
        parameters[f"shunt_b{step}"] = need(figures, f"shunt_b{step}", positive=False)
        if parameters[f"shunt_g{step}"] < 0:
            raise FitError(f"shunt_g{step} is negative")

    # not fitted: the comparator's offset and the settling time constant of vref and vrep, ns
    parameters["cmp_offset"] = 0.0
    parameters["settle_tau"] = 70.0

    slope = parameters["slope_factor"]
    if not 1.0 < slope < 2.0:
        raise FitError(f"slope factor {slope:.3f} is outside 1 to 2, so the pair is not in weak inversion")
    return parameters


def compare(model, reference):
    figures = {}
    figures["gain_err_db"] = need(model, "model_gain_max_db", False) - need(reference, "ref_gain_max_db", False)
    figures["gain_min_err_db"] = need(model, "model_gain_min_db", False) - need(reference, "ref_gain_min_db", False)
    figures["model_gain_max_db"] = model["model_gain_max_db"]
    figures["transistor_gain_max_db"] = reference["ref_gain_max_db"]
    figures["model_gain_min_db"] = model["model_gain_min_db"]
    figures["transistor_gain_min_db"] = reference["ref_gain_min_db"]

    # every step, and the step whose error is largest in size
    errors = []
    for step in STEPS:
        error = need(model, f"model_gain_s{step}_db", False) - need(reference, f"ref_gain_s{step}_db", False)
        figures[f"step_err_s{step}_db"] = error
        errors.append((abs(error), step, error))
    _, worst_step, worst_error = max(errors)
    figures["step_err_worst_db"] = worst_error
    figures["step_err_worst_step"] = worst_step

    figures["model_code"] = need(model, "model_code", False)
    figures["transistor_code"] = need(reference, "ref_code", False)
    figures["model_stage1_ma"] = 1e3 * need(model, "model_stage1_current")
    figures["transistor_stage1_ma"] = 1e3 * need(reference, "ref_stage1_current")
    return figures


def read_files(paths):
    figures = {}
    for path in paths:
        with open(path) as handle:
            for name, value in read_figures(handle.read()).items():
                if name in figures:
                    raise FitError(f"{name} is given in two logs")
                figures[name] = value
    return figures


def main(arguments):
    if not arguments:
        raise FitError("no subcommand")
    command, rest = arguments[0], arguments[1:]
    if command == "coils" and len(rest) == 1:
        with open(rest[0]) as handle:
            print(coil_parameters(handle.read()))
    elif command == "resistor" and len(rest) == 1:
        with open(rest[0]) as handle:
            print(" ".join(bias_resistor(handle.read())))
    elif command == "fit" and len(rest) >= 2:
        for name, value in fit(read_files(rest[1:]), float(rest[0])).items():
            print(f"{name} {value:.7g}")
    elif command == "compare" and len(rest) == 2:
        model = read_files(rest[:1])
        reference = read_files(rest[1:])
        for name, value in compare(model, reference).items():
            print(f"{name} = {value:.6g}")
    else:
        raise FitError("usage: fit.py coils FILE | resistor NETLIST | fit TEMP LOG... | compare MODEL REFERENCE")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (FitError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
