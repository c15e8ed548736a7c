#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# va_bench.py    benches of multa_ota run on its Verilog-A model
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys

from va_records import MODEL, NUMBER

# multa_ota on the model, in place of the extracted netlist that signoff gives the benches
WRAPPER = """\
* multa_ota on the Verilog-A model
.subckt multa_ota INP INN OUT IBIAS VDD VSS
nota INP INN OUT IBIAS VDD VSS multa_ota_model
.model multa_ota_model multa_ota
.ends multa_ota
"""

ERROR = re.compile(r"^.*(^(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"^Warning from checkvalid|no such command|Unable to find definition).*$", re.MULTILINE)


def fail(message):
    sys.stderr.write(f"va_bench: {message}\n")
    sys.exit(1)


def printed_names(deck):
    """Figures that a bench prints, from its print lines."""
    with open(deck, encoding="utf-8") as handle:
        text = handle.read()
    names = re.findall(r"^[ \t]*print[ \t]+(\w+)[ \t]*$", text, re.MULTILINE)
    if not names:
        fail(f"{deck} has no print line")
    return text, names


def run_bench(deck, osdi, vdd, folder):
    """The figures that DECK prints when run on the model, by name."""
    text, names = printed_names(deck)
    title, _, rest = text.partition("\n")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "multa_ota.spice"), "w") as handle:
        handle.write(WRAPPER)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nset numdgt=10\nosdi {os.path.abspath(osdi)}\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"{title}\n.param vdd={vdd}\n.include multa_ota.spice\n{rest}")

    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(folder))
    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as handle:
        output = handle.read()
    error = ERROR.search(output)
    if status != 0 or error:
        said = error.group(0) if error else f"exit status {status}"
        fail(f"ngspice failed on {deck} with the model ({folder}/run.log): {said}")

    figures = {}
    for name in names:
        lines = re.findall(rf"^[ \t]*{name}[ \t]*=.*$", output, re.MULTILINE)
        if len(lines) != 1:
            fail(f"{deck} printed {name} {len(lines)} times on the model, not once ({folder}/run.log)")
        match = re.fullmatch(rf"[ \t]*{name} = ({NUMBER})[ \t]*", lines[0])
        if not match or not math.isfinite(float(match.group(1))):
            fail(f"{deck} printed the unreadable line '{lines[0].strip()}' on the model ({folder}/run.log)")
        figures[name] = float(match.group(1))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run benches of multa_ota on its compiled Verilog-A model.")
    parser.add_argument("osdi", help="the compiled model")
    parser.add_argument("decks", nargs="+", help="bench decks that instantiate multa_ota")
    parser.add_argument("--out", required=True, help="folder of the runs")
    parser.add_argument("--vdd", default="3.3", help="supply of the runs")
    arguments = parser.parse_args()

    if not os.path.isfile(arguments.osdi):
        fail(f"no compiled model {arguments.osdi}")
    for deck in arguments.decks:
        bench = os.path.splitext(os.path.basename(deck))[0]
        figures = run_bench(deck, arguments.osdi, arguments.vdd, os.path.join(arguments.out, bench))
        print(f"{bench} tt: " + ", ".join(f"{name}={value:.8g}" for name, value in figures.items()), flush=True)
    print(f"{MODEL}{arguments.osdi}; runs in {arguments.out}")


if __name__ == "__main__":
    main()
