"""Tester trim procedure on TFLAG."""

from dataclasses import dataclass, field

LOWEST = 0
HIGHEST = 31


class TrimError(ValueError):
    pass


def score(flags):
    """+1 for each redundant decision (TFLAG set) and -1 for each other, and the count."""
    total, count = 0, 0
    for flag in flags:
        if flag is True or flag == 1:
            total += 1
        elif flag is False or flag == 0:
            total -= 1
        else:
            raise TrimError(f"flag {flag!r} is neither 0 nor 1")
        count += 1
    if count == 0:
        raise TrimError("no flags were read")
    return total, count


@dataclass
class Trim:
    """Search for the code at which half of the decisions are redundant.

    read(code) returns the flags read over a ramp at that code. The flag
    fraction must rise with the code, as a faster ring strobes earlier.
    """

    read: object
    low: int = LOWEST
    high: int = HIGHEST
    fractions: dict = field(default_factory=dict)

    def fraction(self, code):
        if code not in self.fractions:
            total, count = score(self.read(code))
            self.fractions[code] = (total + count) / (2 * count)
        return self.fractions[code]

    def choose(self):
        # read both ends first, so a range that never crosses one half stops here
        bottom, top = self.fraction(self.low), self.fraction(self.high)
        if bottom > 0.5:
            raise TrimError(f"the flag fraction is already {bottom:.3f} at code {self.low}, "
                            "so it never crosses one half over the codes")
        if top < 0.5:
            raise TrimError(f"the flag fraction reaches only {top:.3f} at code {self.high}, "
                            "so it never crosses one half over the codes")
        if bottom == 0.5:
            return self.low

        # bisect for the lowest code at or above one half
        below, above = self.low, self.high
        while above - below > 1:
            middle = (below + above) // 2
            if self.fraction(middle) >= 0.5:
                above = middle
            else:
                below = middle

        # take the nearer of the two, the lower on a tie
        if abs(self.fraction(above) - 0.5) < abs(self.fraction(below) - 0.5):
            return above
        return below


def choose(read, low=LOWEST, high=HIGHEST):
    return Trim(read, low, high).choose()
