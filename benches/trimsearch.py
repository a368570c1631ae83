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

# Cutoff ratio from one code to the next, as the trim string gives it on the extracted core
# (doc/trim_table.rst). A higher code gives a higher cutoff.
CODE_STEP = 1.079


def offset(hertz):
    return abs(math.log(hertz / TARGET_HZ))


def nearer(first, second):
    """The code of two (code, cutoff) pairs whose cutoff lies nearer the target in ratio; the
    lower code on a tie."""
    (code_a, hertz_a), (code_b, hertz_b) = sorted([first, second])
    return code_a if offset(hertz_a) <= offset(hertz_b) else code_b


def full_search(cutoff):
    """Walk from the first code towards the target and keep the nearer code of the bracket.

    cutoff(code) returns the simulated cutoff in Hz. A target outside the range gives the end
    code that was reached.
    """
    code = FIRST_CODE
    step = 1 if cutoff(code) < TARGET_HZ else -1
    while code + step in CODES:
        after = code + step
        if (cutoff(after) - TARGET_HZ) * (cutoff(code) - TARGET_HZ) <= 0:
            return nearer((code, cutoff(code)), (after, cutoff(after)))
        code = after
    return code


def predicted(code, hertz, other):
    return hertz * CODE_STEP ** (other - code)


def short_search(cutoff):
    """Predict the code from one run at the first code, then confirm it with one more run.

    The predicted code's neighbour towards the target completes the bracket: its simulated
    cutoff where it is the first code, else a prediction from the step.
    """
    first = cutoff(FIRST_CODE)
    guess = FIRST_CODE + round(math.log(TARGET_HZ / first) / math.log(CODE_STEP))
    guess = min(max(guess, CODES[0]), CODES[-1])
    if guess == FIRST_CODE:
        neighbour = FIRST_CODE + (1 if first < TARGET_HZ else -1)
        if neighbour not in CODES:
            return FIRST_CODE
        return nearer((FIRST_CODE, first), (neighbour, predicted(FIRST_CODE, first, neighbour)))
    found = cutoff(guess)
    neighbour = guess + (1 if found < TARGET_HZ else -1)
    if neighbour not in CODES:
        return guess
    other = first if neighbour == FIRST_CODE else predicted(guess, found, neighbour)
    return nearer((guess, found), (neighbour, other))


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


def search(kind):
    """Run the full or the short search, print what it found, and return the code."""
    forced = forced_code()
    if forced is not None:
        print(f"code = {forced}")
        print("code_forced = 1")
        return forced
    found = {}

    def cutoff(code):
        if code not in found:
            found[code] = response(f"search_code{code}", SEARCH_UA, code, CONDITIONS)[0]
        return found[code]

    code = {"full": full_search, "short": short_search}[kind](cutoff)
    for simulated, hertz in sorted(found.items()):
        print(f"search_code{simulated}_mhz = {hertz / 1e6:.4f}")
    print(f"code = {code}")
    return code
