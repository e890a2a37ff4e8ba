from yarrow_deck.errors import CheckFailed, InputError


def search(measure, starts: dict, target: float, tolerance: float, rounds: int, where: str) -> dict:
    """Secant search for the load at which each curve's slew reaches target.

    measure takes {curve: [loads]} and returns {curve: [slews]}, one ngspice run a call. A curve is done
    when a measured slew lies within tolerance of target; the load returned is the secant through the two
    points nearest target, with that secant's slope and offset.
    """
    tried = {curve: [] for curve in starts}
    loads = dict(starts)
    for _ in range(rounds):
        slews = measure(loads)
        for curve in loads:
            tried[curve] += list(zip(loads[curve], slews[curve]))
        done = True
        estimates = {}
        for curve, points in tried.items():
            nearest = sorted(points, key=lambda point: abs(point[1] - target))
            if abs(nearest[0][1] - target) > tolerance * target:
                done = False
            if len(nearest) < 2:
                raise InputError(f"{where}: the search needs two starting loads")
            (load_1, slew_1), (load_2, slew_2) = nearest[:2]
            if slew_1 == slew_2 or load_1 == load_2:
                raise CheckFailed(f"{where}: the output slew does not move with the load")
            slope = (slew_2 - slew_1) / (load_2 - load_1)
            estimate = load_1 + (target - slew_1) / slope
            if estimate <= 0 or slope <= 0:
                raise CheckFailed(f"{where}: no positive load gives a slew of {target * 1e9:g} ns")
            estimates[curve] = (estimate, slope, slew_1 - slope * load_1)
        if done:
            return estimates
        loads = {curve: [estimates[curve][0]] for curve in tried}
    raise CheckFailed(f"{where}: the max_capacitance search did not converge in {rounds} runs")


def bisect(passes, low: float, high: float, step: float, widenings: int, trials: int, where: str) -> float:
    """Least value that passes, within step, for a criterion that passes at and above some value.

    The bracket [low, high] must fail at low and pass at high. Where it does not, it is moved past its
    end that is wrong and doubled in width, at most widenings times. passes is called at most trials
    times.
    """
    if high <= low:
        raise InputError(f"{where}: empty bracket {low:g} to {high:g}")
    count = 0

    def judged(value):
        nonlocal count
        count += 1
        if count > trials:
            raise CheckFailed(f"{where}: no result within {trials} trials")
        return passes(value)

    low_passes, high_passes = judged(low), judged(high)
    widened = 0
    while low_passes or not high_passes:
        if low_passes and not high_passes:
            raise CheckFailed(f"{where}: the criterion passes at {low:g} and fails at {high:g}, so it is not "
                              "monotonic")
        if widened == widenings:
            raise CheckFailed(f"{where}: no transition between {low:g} and {high:g} after {widenings} widenings")
        widened += 1
        width = 2 * (high - low)
        if low_passes:
            low, high, high_passes = low - width, low, True
            low_passes = judged(low)
        else:
            low, high, low_passes = high, high + width, False
            high_passes = judged(high)
    while high - low > step:
        middle = (low + high) / 2
        if judged(middle):
            high = middle
        else:
            low = middle
    return high


def deeper(value: float, margin: float) -> float:
    """A recovery or removal of an output two edges deep, moved away from its edge by the margin of its
    distance, because the first stage's lateness never reaches the output to widen the window."""
    if margin < 0:
        raise InputError(f"a margin of {margin:g} below zero")
    return value + margin * abs(value)


def widest(least: list, margin: float) -> float:
    """The pulse width written: the widest of the least passing widths, grown by the margin."""
    if not least or margin < 0:
        raise InputError(f"no least width, or a margin of {margin:g} below zero")
    return max(least) * (1 + margin)


def centre(values: list, i: int, j: int) -> float:
    """The seed of point (i, j): the plane through the three solved neighbours where they exist, else
    the left neighbour, or for the first of a row the point above."""
    if i and j:
        return values[i][j - 1] + values[i - 1][j] - values[i - 1][j - 1]
    return values[i][j - 1] if j else values[i - 1][0]


def table(passes_at, rows: int, columns: int, first: tuple, span: float, step: float, widenings: int,
          trials: int, where: str) -> list:
    """A constraint table, point after point along each row; every point after the first is seeded
    with a bracket of span about its centre."""
    values = [[None] * columns for _ in range(rows)]
    for i in range(rows):
        for j in range(columns):
            if i == 0 and j == 0:
                low, high = first
            else:
                seed = centre(values, i, j)
                low, high = seed - span / 2, seed + span / 2
            values[i][j] = bisect(lambda value: passes_at(i, j, value), low, high, step, widenings, trials,
                                  f"{where} [{i}][{j}]")
    return values
