#!/usr/bin/env python3
"""Trim drift: search at 3.3 V and 27 C for each process, then hold that code at the process's corners."""

import argparse
import concurrent.futures
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import trim  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402

LIMITS = tomllib.loads((ROOT / "signoff" / "enarep.limits.toml").read_text())
CELLS = tomllib.loads((ROOT / "signoff" / "enarep.toml").read_text())["library"]["cells"]
DECK = ROOT / "benches" / "trim.sp"
SEARCH_VDD, SEARCH_VDDL, SEARCH_TEMP = 3.3, 1.2, 27

MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}


def header(corner):
    models = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    passive = {kind: corner.get(kind, "typ") for kind in ("res", "cap", "hbt")}
    lines = [f"* trim drift run {corner['name']}",
             f".lib {models}/cornerMOSlv.lib {MOS[corner['process']]}",
             f".lib {models}/cornerMOShv.lib {MOS[corner['process']]}",
             f".lib {models}/cornerRES.lib res_{passive['res']}",
             f".lib {models}/cornerCAP.lib cap_{passive['cap']}",
             f".lib {models}/cornerHBT.lib hbt_{passive['hbt']}",
             f".lib {models}/cornerDIO.lib {DIODE[corner['process']]}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}",
             f".param vddl={corner['params']['vddl']}"]
    lines += [f".include {ROOT}/build/netlist/{cell}.spice" for cell in CELLS]
    return lines


def bounds(row):
    spec = next(spec for spec in LIMITS["spec"] if spec["name"] == row)
    return spec["min"], spec["max"]


def conditions():
    """Search conditions, one per process, and the corners that hold each one's code."""
    searches, holds = {}, []
    for corner in LIMITS["corner"]:
        process = corner["process"]
        searches.setdefault(process, dict(corner, name=f"{process}_search", vdd=SEARCH_VDD,
                                          temp=SEARCH_TEMP, params={"vddl": SEARCH_VDDL}))
        holds.append(corner)
    return searches, holds


def simulate(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "trim.txt"
    table.unlink(missing_ok=True)
    osdi = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    init = ["set num_threads=1", "set norefvalue"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    body = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    (folder / "run.sp").write_text("\n".join(body[:1] + header(corner) + body[1:]) + "\n")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode or not table.exists():
        raise RuntimeError(f"{corner['name']}: ngspice failed, see {folder / 'run.log'}")
    return table


def held(search_table, hold_table):
    """Code found on the search table, and |VOD| and VOCM of every output and state at that code."""
    search_vod, _ = trim.read(search_table)
    vod, vocm = trim.read(hold_table)
    code = trim.search(trim.tester_levels(search_vod))
    return code, [levels[code] for levels in vod.values()], [levels[code] for levels in vocm.values()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "trim_drift"))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    searches, holds = conditions()
    runs = list(searches.values()) + holds

    # SIMULATIONS
    tables, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = {pool.submit(simulate, corner, out / corner["name"]): corner["name"] for corner in runs}
        for job in concurrent.futures.as_completed(jobs):
            try:
                tables[jobs[job]] = job.result()
            except RuntimeError as error:
                failed.append(str(error))
    if failed:
        print("\n".join(failed), file=sys.stderr)
        return 1

    # HELD CODE AT EACH CORNER
    vod_mv, vocm_v = bounds("vod_trimmed"), bounds("vocm")
    lines = ["| corner | code found at 3.3 V, 27 C | \\|VOD\\| (mV) | VOCM (V) | result |", "|---|---|---|---|---|"]
    unmet = 0
    for corner in holds:
        try:
            code, vod, vocm = held(tables[f"{corner['process']}_search"], tables[corner["name"]])
        except WaveformError as error:
            print(f"trim_drift: {error}", file=sys.stderr)
            return 1
        met = (vod_mv[0] <= min(vod) and max(vod) <= vod_mv[1]
               and vocm_v[0] <= min(vocm) and max(vocm) <= vocm_v[1])
        unmet += not met
        lines.append(f"| {corner['name']} | {code} | {min(vod):.1f} to {max(vod):.1f} | "
                     f"{min(vocm):.4f} to {max(vocm):.4f} | {'met' if met else 'unmet'} |")
    report = "\n".join(lines)
    (out / "report.md").write_text(report + "\n")
    print(report)
    print(f"{unmet} of {len(holds)} corners unmet")
    return 0


if __name__ == "__main__":
    sys.exit(main())
