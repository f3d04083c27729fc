"""Search for a pass/fail boundary, such as a setup, hold or pulse width."""


class SearchError(RuntimeError):
    pass


def find_boundary(passes, passing_end, failing_end, tolerance, guess=None, step=None, lazy=False):
    """The value nearest the failing end that still passes, within `tolerance`.

    `passes` must be monotonic over the range [failing_end, passing_end] (in either order). The
    passing end is tried first, or with `lazy` (which needs a guess) only once the bracket grows
    to it. With a guess, a bracket is grown from it in steps that double; without one, the
    failing end is tried. Either way a boundary that lies outside the range is reported as such
    and never returned as the range's end.
    """
    if tolerance <= 0:
        raise SearchError("tolerance must be positive")
    if passing_end == failing_end:
        raise SearchError("the search range is empty")
    toward_fail = 1.0 if failing_end > passing_end else -1.0

    def inside(x):
        return min(passing_end, failing_end) <= x <= max(passing_end, failing_end)

    def check_passing_end():
        if not passes(passing_end):
            raise SearchError(f"fails even at the passing end of the range ({passing_end:.6g})")

    if lazy and (guess is None or not inside(guess)):
        raise SearchError("a lazy search needs a guess inside the range")
    if not lazy:
        check_passing_end()

    if guess is None or not inside(guess):
        if passes(failing_end):
            raise SearchError(f"passes even at the failing end of the range ({failing_end:.6g}); "
                              "the boundary lies outside the search range")
        good, bad = passing_end, failing_end
    else:
        if step is None or step <= 0:
            raise SearchError("a guess needs a positive step")
        if passes(guess):
            good, x = guess, guess
            while True:
                x += toward_fail * step
                step *= 2
                if not inside(x):
                    if passes(failing_end):
                        raise SearchError(f"passes even at the failing end of the range "
                                          f"({failing_end:.6g}); the boundary lies outside the search range")
                    bad = failing_end
                    break
                if passes(x):
                    good = x
                else:
                    bad = x
                    break
        else:
            bad, x = guess, guess
            while True:
                x -= toward_fail * step
                step *= 2
                if not inside(x):
                    if lazy:
                        check_passing_end()
                    good = passing_end
                    break
                if passes(x):
                    good = x
                    break
                bad = x

    while abs(good - bad) > tolerance:
        middle = 0.5 * (good + bad)
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good
