"""Current ratios a_k and section impedance ratios b_k of a tapered line.

A Low-Power Tapered Matrix Distributed Amplifier for Ultra-Wideband Applications, section 3,
equations (3) to (8) and Table 1. Column k = 0 sits at the forward end of the line, next to its
termination, and section k carries the currents of columns k to N-1. Every section then holds the
same voltage, S times the unit cell's current times Z0, so no wave is sent back."""

from dataclasses import dataclass

from cartis.analysis.common import number

# table 1 of the paper for N = 3, S = 3
PRINTED_A2 = 1.49


@dataclass(frozen=True)
class Taper:
    columns: int
    s: float
    a: tuple
    b: tuple
    printed_a2: float | None
    printed_a2_difference: float | None


def coefficients(inputs):
    """a_k and b_k for N columns whose current ratios sum to S."""
    columns = int(number(inputs, "columns", minimum=2, integer=True))
    s = number(inputs, "s", above=1)

    # equations (3) and (4), the columns before the last
    a = []
    b = []
    for _ in range(columns - 1):
        a.append((s - sum(a)) / s)
        b.append(1 / a[-1])

    # equations (7) and (8), the last column at the reverse end
    a.append(s - sum(a))
    b.append(s / a[-1])

    # table 1 prints a2 = 1.49 (1/0.67) where equation (7) gives 4/3, so the printed value is only listed
    printed = PRINTED_A2 if columns == 3 and s == 3 else None
    difference = printed - a[2] if printed is not None else None
    return Taper(columns, s, tuple(a), tuple(b), printed, difference)
