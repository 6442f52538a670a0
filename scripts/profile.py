"""Cost of one bench run as ngspice counts it: Newton iterations times MOSFETs.

signoff sim writes the run's deck, which is copied with `rusage all` and `inventory` added to its
last control block and run again by ngspice alone, so the figures are those of the signed-off deck.
"""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

FIELDS = {
    "equations": r"Circuit Equations = (\d+)",
    "iterations": r"Total iterations = (\d+)",
    "accepted": r"Accepted timepoints = (\d+)",
    "rejected": r"Rejected timepoints = (\d+)",
    "analysis_s": r"Total analysis time \(seconds\) = ([\d.]+)",
    "load_s": r"Transient load time = ([\d.]+)",
    "factor_s": r"Transient factor time = ([\d.]+)",
    "mosfets": r"PSP103VA: (\d+)",
}


def deck(config, bench, corner, sample, out):
    """Let signoff write the run folder, then stop it before its own simulation costs anything."""
    sim = out / "sim"
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(sim)]
    command += ["--samples", "0"] if sample is None else ["--samples", str(sample)]
    process = subprocess.Popen(command, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
                               start_new_session=True)
    pattern = f"spec/{bench}/{corner}*/run.sp"
    deadline = time.monotonic() + 600
    try:
        while time.monotonic() < deadline:
            runs = sorted(sim.glob(pattern))
            if sample is not None:
                runs = [run for run in runs if run.parent.name.endswith(f"sample_{sample}")]
            else:
                runs = [run for run in runs if "sample" not in run.parent.name]
            if runs and (runs[0].parent / "run.log").exists():
                return runs[0].parent, sim / "spice"
            if process.poll() is not None and not runs:
                sys.exit(f"signoff sim ended without a run folder for {bench} at {corner}")
            time.sleep(0.5)
        sys.exit("signoff sim wrote no run folder within 600 s")
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()


def profile(run, init, out):
    copy = out / "run"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(run, copy, ignore=shutil.ignore_patterns("*.raw", "run.log", "post.log"))
    text = (copy / "run.sp").read_text()
    # the last control block runs last; a DC search's reset clears the counts before it
    end = text.rindex("\n.endc")
    (copy / "run.sp").write_text(text[:end] + "\nrusage all\ninventory" + text[end:])
    log = copy / "profile.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=copy, stdout=handle, stderr=subprocess.STDOUT,
                                env=os.environ | {"SPICE_USERINIT_DIR": str(init)})
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"Timestep too small|simulation\(s\) aborted", text, re.I):
        sys.exit(f"ngspice failed, see {log}")
    figures = {}
    for name, pattern in FIELDS.items():
        found = re.findall(pattern, text)
        if not found:
            sys.exit(f"no '{name}' in {log}")
        figures[name] = float(found[-1])
    figures["evaluations_m"] = figures["iterations"] * figures["mosfets"] / 1e6
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--sample", type=int)
    parser.add_argument("--config", default="signoff/kerquad.toml")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args()
    label = f"{args.bench}_{args.corner}" + ("" if args.sample is None else f"_sample{args.sample}")
    out = (args.out or Path("build/profile") / label).resolve()
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    run, init = deck(args.config, args.bench, args.corner, args.sample, out)
    figures = profile(run, init, out)
    print(f"{label}: " + " ".join(f"{name}={value:g}" for name, value in figures.items()))


if __name__ == "__main__":
    main()
