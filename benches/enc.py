"""enc bench: the encoder's logic in Icarus (rows encoder_bench and encoder_reset).

Compiles and runs two SystemVerilog benches around rtl/tdc_enc.sv:
    benches/enc_tb.sv        self-checking against a reference model; prints failures = N
    benches/enc_reset_tb.sv  reset test;                              prints x_outputs = N
and prints both figures again as this bench's own lines. No transistor corner bears on either: the
row entries run it once (no_corners). It exits non-zero when a bench does not compile, does not run
to its end, or does not print its figure and its PASS or FAIL line, so a check that can't run fails;
a bench that runs and finds failures exits 0 and its figure fails the row.
"""

import os
import re
import subprocess
import sys

RTL = ["rtl/tdc_enc.sv"]
BENCHES = {  # bench file: the figure it prints
    "benches/enc_tb.sv": "failures",
    "benches/enc_reset_tb.sv": "x_outputs",
}


class BenchError(Exception):
    pass


def run_bench(source, figure, workdir):
    """Compile one bench with the RTL (bench first: its timescale covers the RTL), run it, return its figure."""
    name = os.path.splitext(os.path.basename(source))[0]
    image = os.path.join(workdir, name + ".vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", image, source, *RTL], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"{source} did not compile:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    with open(os.path.join(workdir, name + ".log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name} stopped with exit code {run.returncode}:\n{run.stdout[-2000:]}{run.stderr}")
    lines = [line.strip() for line in run.stdout.splitlines()]
    for line in lines:
        if line.startswith(("FAILED", "UNKNOWN")):
            print(f"{name}: {line}")
    found = [m for m in (re.fullmatch(rf"{figure} = (\d+)", line) for line in lines) if m]
    verdicts = [line for line in lines if line in ("PASS", "FAIL")]
    if len(found) != 1 or len(verdicts) != 1:
        raise BenchError(f"{name} printed {len(found)} '{figure} = N' lines and {len(verdicts)} PASS/FAIL lines, not one each")
    value = int(found[0].group(1))
    if (value == 0) != (verdicts[0] == "PASS"):
        raise BenchError(f"{name} printed {figure} = {value} and {verdicts[0]}")
    return value


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "enc")
    os.makedirs(workdir, exist_ok=True)
    try:
        figures = {figure: run_bench(source, figure, workdir) for source, figure in BENCHES.items()}
    except (BenchError, OSError) as error:
        print(f"enc: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
