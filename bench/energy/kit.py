# ==============================================================================
#  kit.py    Energy bench on the kit's static NAND and XOR
# ==============================================================================

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

HERE   = os.path.dirname(os.path.abspath(__file__))
ROOT   = os.path.dirname(os.path.dirname(HERE))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")

SUPPLY = 1.2
DRIVER = "sg13g2_inv_1"

CORNERS = {
    "typ":  {"process": "tt", "diode": "tt", "temp": 25},
    "slow": {"process": "ss", "diode": "ss", "temp": 125},
}

# cell: (output, level of the load's B, function)
CELLS = {
    "sg13g2_nand2_1": ("Y", 1, "!(A&B)"),
    "sg13g2_xor2_1":  ("X", 0, "A^B"),
}

FIGURES = ["mean_fJ", "ned_pct", "nsd_pct", "history_pct"]
FIGURE  = re.compile(r"^(\w+) = (\S+)$")


def header(corner, supply=SUPPLY):
    settings = CORNERS[corner]
    lines = [f"* {corner}",
             f".lib {MODELS}/cornerMOSlv.lib mos_{settings['process']}",
             f".lib {MODELS}/cornerMOShv.lib mos_{settings['process']}",
             f".lib {MODELS}/cornerRES.lib res_typ",
             f".lib {MODELS}/cornerCAP.lib cap_typ",
             f".lib {MODELS}/cornerHBT.lib hbt_typ",
             f".lib {MODELS}/cornerDIO.lib dio_{settings['diode']}",
             f".include {MODELS}/sg13g2_bondpad.lib",
             ".option seed=1",
             f".temp {settings['temp']}",
             f".param vdd={supply:g}"]
    return "\n".join(lines) + "\n"


def run_one(cell, corner, netlists, out):
    folder = os.path.join(out, cell, corner)
    os.makedirs(folder, exist_ok=True)
    header_path = os.path.join(folder, "header.spice")
    with open(header_path, "w", encoding="utf-8") as handle:
        handle.write(header(corner))

    output, hold, function = CELLS[cell]
    environment = dict(os.environ,
                       SIGNOFF_NETLIST=os.path.join(netlists, cell + ".spice"),
                       SIGNOFF_HEADER=header_path,
                       SIGNOFF_DIR=folder,
                       SIGNOFF_CORNER=corner,
                       SIGNOFF_VDD=f"{SUPPLY:g}",
                       SIGNOFF_TEMP=str(CORNERS[corner]["temp"]))
    command = [sys.executable, os.path.join(HERE, "energy.py"), "--style", "static",
               "--hold", str(hold), "--function", function, "--output", output, "--driver", DRIVER,
               "--driver-netlist", os.path.join(netlists, DRIVER + ".spice")]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    with open(os.path.join(folder, "energy.log"), "w", encoding="utf-8") as handle:
        handle.write(result.stderr)

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stderr


def main(argv=None):
    parser = argparse.ArgumentParser(description="Energy bench on kit cells at 1.2 V.")
    parser.add_argument("--netlists", default=os.path.join(ROOT, "build", "extracted"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "energy", "kit"))
    args = parser.parse_args(argv)

    for name in list(CELLS) + [DRIVER]:
        path = os.path.join(args.netlists, name + ".spice")
        if not os.path.isfile(path):
            sys.exit(f"kit.py: {path} is missing; signoff extract signoff/oddrail.toml {name} writes it")

    # One ngspice run each; energy.py gets the whole JOBS for itself
    jobs = int(os.environ.get("JOBS") or os.cpu_count() or 1)
    cases = [(cell, corner) for cell in CELLS for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(jobs, len(cases))) as pool:
        results = list(pool.map(lambda case: run_one(*case, args.netlists, args.out), cases))

    failed = False
    print(f"{'cell':<16} {'corner':<6} " + " ".join(f"{name:>12}" for name in FIGURES))
    for (cell, corner), (code, figures, errors) in zip(cases, results):
        missing = [name for name in FIGURES if name not in figures]
        if code != 0 or missing:
            failed = True
            reason = errors.strip() or f"no {', '.join(missing)}"
            print(f"{cell:<16} {corner:<6} failed:\n{reason}")
            continue
        print(f"{cell:<16} {corner:<6} " + " ".join(f"{figures[name]:>12.4g}" for name in FIGURES))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
