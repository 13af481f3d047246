"""PRBS7 pattern and the ngspice PWL source that carries it to the receiver pins."""

import argparse
import sys

PERIOD = 127
EDGE_FULL = 375e-12  # linear ramp whose 10 to 90 % time is 300 ps


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1, first bit first, starting from a seven-bit seed."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a nonzero seven-bit value")
    bits = [(seed >> (6 - index)) & 1 for index in range(7)]
    while len(bits) < count:
        bits.append(bits[-7] ^ bits[-6])
    return bits[:count]


def transitions(bits):
    """Indices k where bit k differs from bit k-1 (the edge at the start of bit k)."""
    return [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]


def pwl_points(bits, sign, pause_after=None):
    """PWL pairs in ngspice parameter form; sign +1 for the P pin, -1 for the N pin.

    With pause_after = P the source holds bit P - 1 for a further t_pause, so bit P and every
    later bit start t_pause late.
    """
    def level(bit):
        polarity = sign if bit else -sign
        return "{vcm+vid/2}" if polarity > 0 else "{vcm-vid/2}"

    half = EDGE_FULL / 2
    points = [("0", level(bits[0]))]
    for index in transitions(bits):
        late = "+t_pause" if pause_after is not None and index >= pause_after else ""
        points.append((f"{{prbs_t0+{index}/rate{late}-{half:.4g}}}", level(bits[index - 1])))
        points.append((f"{{prbs_t0+{index}/rate{late}+{half:.4g}}}", level(bits[index])))
    return points


def source_lines(periods, pause_after=None):
    bits = prbs7(periods * PERIOD)
    lines = [
        f"* PRBS7 (x^7 + x^6 + 1, seed all ones), {periods} periods, written by measure/prbs.py",
        "* Needs the parameters rate, vcm, vid and prbs_t0. Edges are 300 ps from 10 to 90 %.",
    ]
    if pause_after is not None:
        lines.append(f"* Bit {pause_after} and every later bit start t_pause late (parameter t_pause).")
    for name, node, sign in (("vprbs_p", "prbs_p", 1), ("vprbs_n", "prbs_n", -1)):
        lines.append(f"{name} {node} 0 pwl(")
        for time, value in pwl_points(bits, sign, pause_after):
            lines.append(f"+ {time} {value}")
        lines.append("+ )")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the PRBS7 PWL source for the benches.")
    parser.add_argument("output")
    parser.add_argument("--periods", type=int, default=2)
    parser.add_argument("--pause-after", type=int, help="bits before a pause of t_pause")
    args = parser.parse_args(argv)
    if args.periods < 1:
        parser.error("--periods must be at least 1")
    if args.pause_after is not None and not 0 < args.pause_after < args.periods * PERIOD:
        parser.error("--pause-after must fall inside the pattern")
    with open(args.output, "w") as handle:
        handle.write("\n".join(source_lines(args.periods, args.pause_after)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
