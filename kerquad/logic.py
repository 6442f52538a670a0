import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Paths stay relative to the project's root, where signoff starts the command, so that a fault
# planted in a copy of the project is compiled from that copy.
RTL = Path("rtl/kerquad_sar.sv")
BENCHES = {
    "bench": (Path("tests/logic/kerquad_sar_tb.sv"), "failures"),
    "reset": (Path("tests/logic/kerquad_sar_reset.sv"), "unknown_outputs"),
}


class LogicError(Exception):
    pass


def count(text, name):
    """The whole number printed as 'name = N' on exactly one line of text."""
    lines = [line.strip() for line in text.splitlines() if line.partition("=")[0].strip() == name]
    if not lines:
        raise LogicError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} '{name}' lines")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"garbled count line '{lines[0]}'")
    return int(match[1])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"missing tool: {name}")
    return path


def run(label, name, sources, folder):
    """Compile sources with iverilog, run them with vvp and return the count printed as name."""
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"missing file: {source}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{label}.vvp"
    image.unlink(missing_ok=True)

    compiled = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    (folder / f"{label}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed on {sources[0]}:\n{compiled.stderr.strip()}")

    done = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    (folder / f"{label}.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line, file=sys.stderr)
    if done.returncode != 0:
        raise LogicError(f"vvp exited with {done.returncode} on {sources[0]}, see {folder / label}.log")
    return count(done.stdout, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SAR bench and reset test in Icarus")
    parser.add_argument("--out", default="build/logic", help="folder for the compiled benches and their logs")
    args = parser.parse_args(argv)
    try:
        counts = {name: run(label, name, [bench, RTL], args.out) for label, (bench, name) in BENCHES.items()}
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in counts.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
