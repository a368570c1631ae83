"""MUDIF trim search"""

import math
import os
import sys

import numpy as np

import measure
import smallsignal

TARGET_HZ = 5.0e6
CODES = range(8)
FIRST_CODE = 4
SEARCH_UA = 10
CONDITIONS = smallsignal.Conditions(temp=27, vdd=1.5)
RUNS = 3

# A trim that moves the cutoff by less than this ratio a code is taken as one that does not work
LEAST_STEP = 1.01


def offset(hertz):
    return abs(math.log(hertz / TARGET_HZ))


def nearer(first, second):
    """The code of two (code, cutoff) pairs whose cutoff lies nearer the target in ratio; the
    lower code on a tie."""
    (code_a, hertz_a), (code_b, hertz_b) = sorted([first, second])
    return code_a if offset(hertz_a) <= offset(hertz_b) else code_b


def string_step(cells):
    """The first guess of the cutoff ratio a code, from the trim string of mudif_bias.

    The constant-gm core sets gm to 1/R and the cutoff follows gm, so the guess is the string's
    mean tap ratio R(code) / R(code + 1), counted in squares from rs to each tap tN. The squares
    leave out the heads and the tap switches, so the guess runs above the real step, which the
    runs then measure.
    """
    try:
        bias = cells["mudif_bias"]
    except KeyError:
        raise smallsignal.RunError("no mudif_bias in the netlist to read the trim string from") from None

    # Collect the resistor segments
    segments = {}
    for element in bias.elements:
        if "res_" not in element.model or len(element.nodes) < 2:
            continue
        try:
            squares = float(element.params["l"]) / float(element.params["w"])
        except (KeyError, ValueError):
            raise smallsignal.RunError(f"mudif_bias {element.name}: no plain w and l to count squares from") from None
        for near, far in (element.nodes[:2], element.nodes[1::-1]):
            segments.setdefault(near, []).append((far, squares))

    # Walk the string from rs
    resistance = {}
    node, total, seen = "rs", 0.0, {"rs"}
    while True:
        onward = [(far, squares) for far, squares in segments.get(node, []) if far not in seen]
        if len(onward) != 1:
            break
        node, squares = onward[0]
        total += squares
        seen.add(node)
        if node.startswith("t") and node[1:].isdigit():
            resistance[int(node[1:])] = total
    missing = [code for code in CODES if code not in resistance]
    if missing:
        taps = ", ".join(f"t{code}" for code in reversed(missing))
        raise smallsignal.RunError(f"the trim string of mudif_bias reaches no tap {taps} from rs")
    step = (resistance[CODES[0]] / resistance[CODES[-1]]) ** (1.0 / (CODES[-1] - CODES[0]))
    if step < LEAST_STEP:
        raise smallsignal.RunError(f"the trim string of mudif_bias steps by {step:.4f} a code, which moves nothing")
    return step


def estimate(found, code, first_step):
    """The cutoff at code from the simulated ones: from a single run with first_step, else on a
    line or, from three runs, a parabola through their log cutoffs."""
    codes = sorted(found)
    if len(codes) == 1:
        return found[codes[0]] * first_step ** (code - codes[0])
    logs = [math.log(found[simulated]) for simulated in codes]
    return math.exp(np.polyval(np.polyfit(codes, logs, len(codes) - 1), code))


def predicted(found, first_step):
    return min(CODES, key=lambda code: (offset(estimate(found, code, first_step)), code))


def toward(hertz):
    """The direction of the code that moves a cutoff towards the target."""
    return 1 if hertz < TARGET_HZ else -1


def check_rise(found):
    codes = sorted(found)
    for low, high in zip(codes, codes[1:]):
        if (found[high] / found[low]) ** (1.0 / (high - low)) < LEAST_STEP:
            raise smallsignal.RunError(
                f"the cutoff does not rise with the trim code: {found[low] / 1e6:.4f} MHz at code {low}, "
                f"{found[high] / 1e6:.4f} MHz at code {high}")


def find_code(cutoff, first_step):
    """Choose the code nearest the target in at most three calls of cutoff(code), in Hz.

    The second code is predicted from the first run with first_step, and the third from the step
    of the first two runs. The nearer code of the bracket is kept. A member of the bracket is
    simulated while a run is left and estimated from the runs otherwise. Returns the code and
    the simulated cutoffs by code.
    """
    found = {}

    def run(code):
        hertz = cutoff(code)
        if isinstance(hertz, bool) or not isinstance(hertz, (int, float, np.floating)) \
                or not math.isfinite(hertz) or hertz <= 0:
            raise smallsignal.RunError(f"code {code} gave a cutoff of {hertz!r}, not a positive frequency")
        found[code] = float(hertz)
        check_rise(found)

    # Predict from the first code with the first step
    run(FIRST_CODE)
    second = predicted(found, first_step)
    if second == FIRST_CODE:
        second += toward(found[FIRST_CODE])
    run(second)

    # Predict again with the step of the two runs
    best = predicted(found, first_step)
    step = (found[second] / found[FIRST_CODE]) ** (1.0 / (second - FIRST_CODE))
    print(f"search: {100 * (step - 1):.2f}% a code from the runs, code {best} predicted", file=sys.stderr, flush=True)
    if best not in found:
        run(best)

    # Complete the bracket, walking on estimates past the runs where the step has changed
    def value(code):
        return found[code] if code in found else estimate(found, code, first_step)

    code = best
    while True:
        neighbour = code + toward(value(code))
        if neighbour not in CODES:
            return code, found
        if neighbour not in found and len(found) < RUNS:
            run(neighbour)
        if toward(value(neighbour)) != toward(value(code)):
            return nearer((code, value(code)), (neighbour, value(neighbour))), found
        code = neighbour


def response(name, photo_ua, code, conditions=smallsignal.CORNER):
    """Return (f3db, ripple) of the transimpedance, from a held operating point."""
    data = f"{name}.txt"
    smallsignal.held_run(name, photo_ua, code, f"""ac dec 40 1k 100meg
let transimpedance = v(outp) - v(outn)
wrdata {data} transimpedance""", conditions)
    columns = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], data), ["frequency", "transimpedance"])
    frequency, gain = columns["frequency"], np.abs(columns["transimpedance"])
    f3db = measure.cutoff_3db(frequency, gain)
    ripple = measure.passband_ripple_db(frequency, gain, f3db / measure.CHEBYSHEV_EDGE_RATIO)
    print(f"{name}: code {code}, {photo_ua} uA, {conditions.describe()}: {f3db / 1e6:.3f} MHz, "
          f"ripple {ripple:.3f} dB", file=sys.stderr, flush=True)
    return f3db, ripple


def forced_code():
    """The code that a corner's `code` parameter forces, or None; the crossings use it to run the
    ends of the trim range."""
    text = os.environ.get("SIGNOFF_CODE")
    if text is None:
        return None
    try:
        code = int(float(text))
    except ValueError:
        raise smallsignal.RunError(f"SIGNOFF_CODE {text!r} is not a code") from None
    if code not in CODES or code != float(text):
        raise smallsignal.RunError(f"SIGNOFF_CODE {text!r} is not a code from 0 to 7")
    return code


# The cutoff of each code that the last search simulated, in Hz
SEARCHED = {}


def search():
    """Search the code at 27 C and 1.5 V, print what it found, and return the code."""
    forced = forced_code()
    if forced is not None:
        print(f"code = {forced}")
        print("code_forced = 1")
        return forced
    first_step = string_step(smallsignal.library())

    def cutoff(code):
        return response(f"search_code{code}", SEARCH_UA, code, CONDITIONS)[0]

    code, found = find_code(cutoff, first_step)
    SEARCHED.clear()
    SEARCHED.update(found)
    for simulated, hertz in sorted(found.items()):
        print(f"search_code{simulated}_mhz = {hertz / 1e6:.4f}")
    print(f"code = {code}")
    return code
