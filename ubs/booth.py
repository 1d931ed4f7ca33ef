"""Floor 1: the radix-4 (modified) Booth recoding the multiplier implements, as a Python model.

    python3 -m ubs.booth      check every signed 8-bit pair and write reports/recoding_model.yaml

The recoder (Table 1 of Chow & Wey, the glitch-free redundant encoding) turns the multiplier bits Y(2i+1), Y(2i),
Y(2i-1) into NEG, X1, X2P, ZP; the levelized decoder (ubs_mbedec_1, equation (1)) turns them and two multiplicand
bits into one partial-product bit:  PP_j = !(X1 & A | X2P & (ZP | B)),  A = !(x_j ^ NEG), B = !(x_(j-1) ^ NEG).
A row of n+1 such bits is the digit times the multiplicand, inverted when NEG (one's complement); the row's +1
completing the two's complement is NEG unless the digit is zero (X2P & ZP, where the decoder gives 0 whatever NEG
is). The product is the sum of the rows (sign-extended), each shifted by two bits per digit.
"""
import sys
from pathlib import Path

import yaml

from ubs import files

REPORT = Path(__file__).resolve().parent.parent / "reports" / "recoding_model.yaml"

# Table 1: (Y2I1, Y2I, Y2IM1) -> (digit, NEG, X1, X2P, ZP), as printed in the paper.
TABLE1 = {
    (0, 0, 0): (0, 0, 0, 1, 1), (0, 0, 1): (1, 0, 1, 0, 1), (0, 1, 0): (1, 0, 1, 0, 0), (0, 1, 1): (2, 0, 0, 1, 0),
    (1, 0, 0): (-2, 1, 0, 1, 0), (1, 0, 1): (-1, 1, 1, 0, 0), (1, 1, 0): (-1, 1, 1, 0, 1), (1, 1, 1): (0, 1, 0, 1, 1),
}


def recode(y2i1: int, y2i: int, y2im1: int) -> dict:
    """The recoder's outputs (the issue's equations): NEG = Y2I1, X1 = Y2I ^ Y2IM1, X2P = !X1, ZP = !(Y2I1 ^ Y2I)."""
    x1 = y2i ^ y2im1
    return {"NEG": y2i1, "X1": x1, "X2P": 1 - x1, "ZP": 1 - (y2i1 ^ y2i)}


def digit(sel: dict) -> int:
    """The Booth digit the select lines stand for: +-1 when X1, +-2 when neither X1 nor ZP, else 0."""
    size = 1 if sel["X1"] else (0 if sel["ZP"] else 2)
    return -size if sel["NEG"] else size


def decode(sel: dict, xj: int, xj1: int) -> int:
    """One partial-product bit from the levelized decoder's function (ubs_mbedec_1)."""
    a, b = 1 - (xj ^ sel["NEG"]), 1 - (xj1 ^ sel["NEG"])
    return 1 - ((sel["X1"] & a) | (sel["X2P"] & (sel["ZP"] | b)))


def bit(value: int, k: int) -> int:
    """Bit k of a two's-complement integer (k < 0 reads 0)."""
    return (value >> k) & 1 if k >= 0 else 0


def digits(y: int, n: int = 8) -> list:
    """The select lines of each radix-4 digit of an n-bit signed multiplier, least significant first."""
    return [recode(bit(y, 2 * i + 1), bit(y, 2 * i), bit(y, 2 * i - 1)) for i in range(n // 2)]


def product(x: int, y: int, n: int = 8) -> int:
    """x * y as the array forms it: per digit a row of n+1 decoder bits (signed) plus its +1, shifted 2 bits each."""
    total = 0
    for i, sel in enumerate(digits(y, n)):
        row = [decode(sel, bit(x, j), bit(x, j - 1)) for j in range(n + 1)]
        value = sum(b << j for j, b in enumerate(row)) - (row[n] << (n + 1))    # n+1 bits, two's complement
        plus_one = sel["NEG"] & (1 - (sel["X2P"] & sel["ZP"]))
        total += (value + plus_one) << (2 * i)
    return total


def check(n: int = 8) -> dict:
    """Every signed n-bit pair and every row of Table 1: {'met', 'measured', 'pairs', 'wrong', 'table1_rows'}."""
    lo, hi = -(1 << (n - 1)), 1 << (n - 1)
    wrong = [(x, y) for x in range(lo, hi) for y in range(lo, hi) if product(x, y, n) != x * y]
    table = [k for k, (d, *sel) in TABLE1.items()
             if list(recode(*k).values()) != sel or digit(recode(*k)) != d or d != -2 * k[0] + k[1] + k[2]]
    met = not wrong and not table
    return {"met": met, "pairs": (hi - lo) ** 2, "wrong": len(wrong), "first_wrong": [list(p) for p in wrong[:5]],
            "table1_rows_differing": [list(k) for k in table],
            "measured": f"{(hi - lo) ** 2 - len(wrong)} of {(hi - lo) ** 2} signed {n}-bit pairs give a*b; "
                        f"Table 1 rows differing: {len(table)}"}


def main():
    result = check()
    files.write_text(REPORT, "# written by `python3 -m ubs.booth` (make); tests/test_booth.py checks it\n"
                     + yaml.safe_dump(result, sort_keys=True))
    print(f"wrote {REPORT}: {result['measured']}")
    return 0 if result["met"] else 1


if __name__ == "__main__":
    sys.exit(main())
