# ==============================================================================
# codes.py                  Trim code choice from a passing set
# ==============================================================================
"""Trim code choice for one VGND generator.

The passing set holds one bit for each code 0 to 7 (bit k set when code k
read back both patterns correctly). The longest contiguous run of passing
codes is taken, the lowest one on a tie. Within that run the code c whose
ln(1 + c) lies nearest the mean of ln(1 + k) over the run is chosen, the
higher one on a tie, because VGND moves with the logarithm of the stack
count. A set with no passing code gives code 3 and the error flag.

The state machine, the trim search and the model all use this one rule.
"""

from fractions import Fraction

CODES = 8
FALLBACK_CODE = 3


def longest_run(passing: int) -> tuple[int, int] | None:
    """Return (lo, hi) of the longest run of set bits, or None for an empty set."""
    check_passing(passing)
    best = None
    lo = None
    for code in range(CODES + 1):
        bit = code < CODES and (passing >> code) & 1
        if bit and lo is None:
            lo = code
        elif not bit and lo is not None:
            if best is None or code - lo > best[1] - best[0] + 1:
                best = (lo, code - 1)
            lo = None
    return best


def choose_code(passing: int) -> tuple[int, bool]:
    """Return (code, error) for a passing set of 0 to 255."""
    run = longest_run(passing)
    if run is None:
        return FALLBACK_CODE, True
    lo, hi = run

    # Distances are compared exactly. |n ln(1 + c) - sum ln(1 + k)| is the
    # log of max(x, 1/x) with x = (1 + c)^n / prod(1 + k), so equal distances
    # come out equal and the tie rule holds.
    count = hi - lo + 1
    product = 1
    for code in range(lo, hi + 1):
        product *= 1 + code

    best_code = lo
    best_score = None
    for code in range(lo, hi + 1):
        ratio = Fraction((1 + code) ** count, product)
        score = max(ratio, 1 / ratio)
        if best_score is None or score <= best_score:
            best_code, best_score = code, score
    return best_code, False


def check_passing(passing: int) -> None:
    if isinstance(passing, bool) or not isinstance(passing, int):
        raise ValueError(f"passing set must be an integer, not {passing!r}")
    if not 0 <= passing < 1 << CODES:
        raise ValueError(f"passing set {passing} is outside 0 to {(1 << CODES) - 1}")
