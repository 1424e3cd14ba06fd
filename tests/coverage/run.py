# ---------------------------------------------------------------------------
# run.py   self-test coverage: each single fault at two corners
# ---------------------------------------------------------------------------
"""Applies each patch of tests/coverage/ to a copy of the project and runs
the selftest bench there at ss_cold and ff_hot. Writes
build/coverage/coverage.csv, where named faults replace their earlier
rows, and prints one line a fault.

Usage, from the project's root: python3 tests/coverage/run.py [JOBS] [NAME ...]
"""

import concurrent.futures
import csv
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "coverage"
CORNERS = ("ss_cold", "ff_hot")
BUILT = ("build/gds/nip_core.gds", "build/nip_seq.vvp")


def copy_project(target):
    if target.exists():
        shutil.rmtree(target)
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.split("\0")
    for name in [f for f in files if f] + list(BUILT):
        source = ROOT / name
        if not source.is_file():
            raise SystemExit(f"coverage: {name} is missing; run make layout build/nip_seq.vvp")
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target / name)


def run_fault(patch):
    name = patch.stem
    copy = OUT / name / "project"
    copy_project(copy)
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True)
    log = OUT / name / "selftest.log"
    with open(log, "w") as stream:
        subprocess.run(["signoff", "sim", "signoff/nipreuse.toml", "selftest",
                        "--corner", ",".join(CORNERS), "-j", str(len(CORNERS)),
                        "--out", str(OUT / name / "signoff")],
                       cwd=copy, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    result = {"fault": name}
    for corner in CORNERS:
        match = re.search(rf"^selftest {corner}: .*?\bpass_mask=(\d+)", text, re.M)
        result[corner] = match.group(1) if match else "no mask"
    shutil.rmtree(copy)
    return result


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    names = sys.argv[2:]
    patches = sorted((ROOT / "tests" / "coverage").glob("*.patch"))
    if names:
        unknown = set(names) - {p.stem for p in patches}
        if unknown:
            raise SystemExit(f"coverage: no patch for {', '.join(sorted(unknown))}")
        patches = [p for p in patches if p.stem in names]
    if not patches:
        raise SystemExit("coverage: no patch to run")
    OUT.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(run_fault, patches))
    # Faults not run this time keep their rows from an earlier run.
    table = OUT / "coverage.csv"
    rows = {}
    if names and table.exists():
        with open(table, newline="") as stream:
            rows = {row["fault"]: row for row in csv.DictReader(stream)}
    rows.update({result["fault"]: result for result in results})
    with open(table, "w", newline="") as stream:
        writer = csv.DictWriter(stream, ["fault", *CORNERS])
        writer.writeheader()
        writer.writerows(rows[name] for name in sorted(rows))
    escapes = 0
    for result in results:
        caught = all(result[c] not in ("7", "no mask") for c in CORNERS)
        escapes += not caught
        marks = "  ".join(f"{c} {result[c]:>7}" for c in CORNERS)
        print(f"{result['fault']:20s} {marks}  {'caught' if caught else 'ESCAPE or undecided'}")
    print(f"coverage: {len(results) - escapes} of {len(results)} faults caught at both corners")


if __name__ == "__main__":
    main()
