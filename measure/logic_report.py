import argparse
import re
import sys


class ReportError(Exception):
    pass


def read_log(path, marker):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}")
    if not re.search(rf"^{re.escape(marker)}$", text, re.MULTILINE):
        raise ReportError(f"{path} stops before '{marker}'")
    return text


def one_count(text, name, path):
    values = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"{path}: expected one line {name}, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise ReportError(f"{path}: {name} is not a count: {values[0]}")
    return int(values[0])


def bench_failures(path):
    text = read_log(path, "end of enarep_tb")
    failures = one_count(text, "failures", path)
    cases = re.findall(r"^case (\S+): (pass|FAIL)$", text, re.MULTILINE)
    if not cases:
        raise ReportError(f"{path} ran no case")
    failed = [name for name, verdict in cases if verdict == "FAIL"]
    if bool(failed) != (failures > 0):
        raise ReportError(f"{path}: failures = {failures} but {len(failed)} cases failed")
    return failures, failed


def unknown_outputs(path):
    text = read_log(path, "end of reset_test")
    samples = re.findall(r"^reset test: (\d+) samples", text, re.MULTILINE)
    if len(samples) != 1 or int(samples[0]) == 0:
        raise ReportError(f"{path} took no sample")
    return one_count(text, "unknown_outputs", path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the logic bench and the reset tests")
    parser.add_argument("bench", help="log of enarep_tb")
    parser.add_argument("reset", nargs="+", help="logs of reset_test, one for each view of the logic")
    args = parser.parse_args(argv)
    try:
        failures, failed = bench_failures(args.bench)
        unknown = sum(unknown_outputs(path) for path in args.reset)
    except ReportError as error:
        print(f"logic report: {error}", file=sys.stderr)
        return 2
    for name in failed:
        print(f"failed case: {name}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
