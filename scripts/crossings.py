import subprocess
import sys
from pathlib import Path

CONFIG = "scripts/crossings.toml"
PENDING = Path("signoff/pending")
OUT = Path("build/crossings")
CROSSINGS = ["ss_cold_high", "ff_hot_low", "ss_hot_fast_passives", "ff_cold_slow_passives"]

# The shortest bench of each block: trim for the calibration blocks, ac for core, DAC and tree,
# the whole circuit at the crossing with the least headroom, and the restoration with its mode on.
RUNS = [("trim", CROSSINGS), ("ac", CROSSINGS), ("system", ["ff_hot_low"]), ("restore", CROSSINGS)]


def pending_rows(text):
    """Row names that the pending list holds as NAME:spec:ROW."""
    rows = set()
    for line in text.splitlines():
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            rows.add(parts[2])
    return rows


def verdicts(text):
    """(row, verdict) for each judged row that signoff sim printed; verdict is met, missed or not measured."""
    found = []
    for line in text.splitlines():
        if not line.startswith("row ") or "," not in line:
            continue
        row, rest = line[4:].split(",", 1)
        rest = rest.strip()
        verdict = next((word for word in ("not measured", "missed", "met") if rest.startswith(word)), None)
        if verdict is None:
            raise ValueError(f"unread verdict: {line}")
        found.append((row.strip(), verdict))
    return found


def run(bench, corners):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0", "-j", "2",
               "--out", str(OUT / bench)]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    print(text, flush=True)
    return result.returncode, text


def main():
    known = pending_rows(PENDING.read_text())
    failures = []
    for bench, corners in RUNS:
        code, text = run(bench, corners)
        found = verdicts(text)
        # signoff sim exits non-zero on any missed row, pending ones too, so the verdicts decide.
        if not found:
            failures.append(f"{bench}: signoff sim exit {code} and no row judged")
        failures += [f"{bench}: row {row} {verdict}" for row, verdict in found if verdict != "met" and row not in known]
        for row, verdict in found:
            if verdict != "met" and row in known:
                print(f"{bench}: row {row} {verdict}, on the pending list")

    print("CROSSINGS " + ("FAIL" if failures else "PASS"))
    for failure in failures:
        print(f"  {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
