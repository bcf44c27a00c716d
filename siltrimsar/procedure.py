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

    read(code) returns the flags read over a ramp at that code. The codes
    are read upwards from the lowest, the slowest ring, and the search stops
    at the first that reaches one half. A faster ring can strobe G1 before
    the integration floor, and the flags then collapse at the top codes, so
    a search that starts from the top code could miss a crossing below it.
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
        bottom = self.fraction(self.low)
        if bottom > 0.5:
            raise TrimError(f"the flag fraction is already {bottom:.3f} at code {self.low}, "
                            "so it never crosses one half over the codes")

        # take the first code at or above one half, or the one below if nearer
        for code in range(self.low, self.high + 1):
            fraction = self.fraction(code)
            if fraction >= 0.5:
                if code > self.low and 0.5 - self.fraction(code - 1) <= fraction - 0.5:
                    return code - 1
                return code
        top = max(self.fractions.values())
        raise TrimError(f"the flag fraction reaches only {top:.3f} up to code {self.high}, "
                        "so it never crosses one half over the codes")


def choose(read, low=LOWEST, high=HIGHEST):
    return Trim(read, low, high).choose()
