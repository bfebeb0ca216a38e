#!/usr/bin/env python3
"""Runs the logic bench: compiles both testbenches with Icarus and runs every case once."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Cases and their simulated time limits in microseconds. The model costs about 0.3 s of CPU for
# every simulated microsecond with the oscillator on, so the default run keeps the costliest shared
# cases on the stand-in alone.
SHARED_CASES = {
    "reset_unknowns": 8,
    "cold_start_191": 20,
    "cold_start_195": 20,
    "cold_start_199": 20,
    "loss_ibias_cal": 40,
    "loss_band_search": 40,
    "loss_acquire": 40,
    "loss_locked": 40,
    "loss_disabled": 30,
    "loss_bypass": 30,
    "mode_changes": 80,
    "reset_in_ibias_cal": 40,
    "reset_in_band_search": 40,
    "reset_in_acquire": 40,
    "reset_in_locked": 40,
    "loss_to_disabled": 30,
    "loss_to_bypass": 30,
    "loss_code0": 25,
    "loss_code16": 25,
    "loss_code31": 25,
    "registers_loss_10": 20,
    "registers_loss_97": 20,
    "registers_loss_200": 20,
    "restart_in_loss": 40,
    "reset_in_write": 20,
}

PLANT_CASES = {
    "calibration_199_phase0": 10,
    "calibration_199_phase1": 10,
    "calibration_199_phase2": 10,
    "calibration_199_phase3": 10,
    "calibration_191_phase0": 10,
    "calibration_191_phase1": 10,
    "no_code_fits_slow": 10,
    "no_code_fits_fast": 10,
    "fb_stopped": 10,
    "dead_codes_high": 10,
    "dead_codes_above_target": 10,
    "no_band_fits_slow": 20,
    "no_band_fits_fast": 20,
    "fb_plus_1pct": 10,
    "fb_minus_1pct": 10,
    "fb_312mhz": 10,
    "fb2_fastest_191": 15,
    "code_jumps_191": 10,
    "no_reference": 2,
    "loss_cal_fail": 15,
    "registers": 15,
    "restart_after_cal_fail": 30,
    "standby_recalibration": 30,
    "lock_watch": 30,
    "acquire_band_step": 30,
    "loss_flapping": 30,
}

MODEL_CASES = ["reset_unknowns", "cold_start_191", "cold_start_195", "cold_start_199", "mode_changes",
               "loss_acquire", "loss_locked", "loss_disabled", "loss_bypass", "loss_to_disabled",
               "loss_code0", "loss_code31", "registers_loss_97"]


def case_list(full):
    """(name, testbench, limit) for every case; full runs every shared case on the model too."""
    cases = [(name, "model", SHARED_CASES[name]) for name in SHARED_CASES if full or name in MODEL_CASES]
    cases += [(name, "plant", limit) for name, limit in SHARED_CASES.items()]
    cases += [(name, "plant", limit) for name, limit in PLANT_CASES.items()]
    return cases


# wall-clock guard on one vvp run, far above what any case needs
WALL_SECONDS = {"plant": 60, "model": 300}

VERDICT = re.compile(r"^verdict (\S+) (pass|fail)(?::\s*(.*))?$")


def parse_verdict(name, output, returncode):
    """Returns (ended, passed, detail) for one case from its simulator output.

    A case has ended when it printed exactly one verdict line with its own name. It passes only if
    that verdict is a pass and the simulator exited cleanly."""
    verdicts = [line.strip() for line in output.splitlines() if line.startswith("verdict")]
    if not verdicts:
        return False, False, "no verdict"
    if len(verdicts) > 1:
        return False, False, "more than one verdict"
    match = VERDICT.match(verdicts[0])
    if not match:
        return False, False, "garbled verdict"
    if match.group(1) != name:
        return False, False, f"verdict names {match.group(1)}"
    if match.group(2) == "fail":
        return True, False, match.group(3) or "failed"
    if returncode != 0:
        return True, False, f"simulator exit status {returncode}"
    return True, True, "passed"


def summarize(results):
    """Counts failures and ended cases from (name, bench, ended, passed, detail) rows."""
    failures = sum(1 for row in results if not row[3])
    cases = sum(1 for row in results if row[2])
    lines = []
    for name, bench, ended, passed, detail in results:
        verdict = "pass" if passed else "FAIL"
        text = f"case {bench} {name} {verdict} {detail}".replace("=", " ")
        lines.append(" ".join(text.split()))
    return failures, cases, lines


def parameter_file(given=None):
    """The model's parameter file: the one given, else the committed typical set or its local copy."""
    if given:
        path = Path(given).resolve()
        return path if path.is_file() else None
    for path in (ROOT / "model" / "params" / "typical.txt", ROOT / "build" / "logic" / "typical.txt"):
        if path.is_file():
            return path
    return None


def sources(bench):
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if bench == "plant":
        return rtl + [str(ROOT / "tb" / "plant.sv"), str(ROOT / "tb" / "tb_plant.sv")]
    # the model's own scenario bench is left out
    model = sorted(str(path) for path in (ROOT / "model").glob("*.sv") if not path.name.startswith("tb_"))
    return rtl + model + [str(ROOT / "tb" / "tb_model.sv")]


def compile_bench(bench, folder):
    """Compiles one testbench and returns (image, problem); problem is None on success."""
    files = sources(bench)
    missing = [name for name in files if not Path(name).is_file()]
    if not any(Path(name).parent.name == "rtl" for name in files):
        return None, "no RTL found"
    if bench == "model" and not any(Path(name).name == "trock.sv" for name in files):
        return None, "model/trock.sv is missing"
    if missing:
        return None, f"missing {' '.join(missing)}"
    image = folder / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-s", f"tb_{bench}", "-I", str(ROOT / "tb"), "-o", str(image)] + files
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        return None, f"iverilog did not run ({error.__class__.__name__})"
    (folder / f"{bench}_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        return None, "compile error"
    return image, None


def run_case(name, bench, limit_us, image, params, folder):
    command = ["vvp", "-n", str(image), f"+case={name}", f"+limit_us={limit_us}"]
    if bench == "model":
        command.append(f"+params={params}")
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=WALL_SECONDS[bench])
    except subprocess.TimeoutExpired:
        return False, False, "wall-clock time-out"
    except OSError as error:
        return False, False, f"vvp did not run ({error.__class__.__name__})"
    output = done.stdout + done.stderr
    (folder / f"{bench}_{name}.log").write_text(output)
    return parse_verdict(name, output, done.returncode)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", action="store_true", help="run every shared case on the model too")
    parser.add_argument("--params", help="the model's parameter file, instead of the typical set")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic") / "tb"
    folder.mkdir(parents=True, exist_ok=True)
    params = parameter_file(arguments.params)

    images = {}
    problems = {}
    for bench in ("plant", "model"):
        images[bench], problems[bench] = compile_bench(bench, folder)
    if params is None and problems["model"] is None:
        problems["model"] = "no parameter file" if arguments.params else "no typical parameter file"

    results = []
    for name, bench, limit_us in case_list(arguments.full):
        if problems[bench]:
            results.append((name, bench, False, False, problems[bench]))
            continue
        ended, passed, detail = run_case(name, bench, limit_us, images[bench], params, folder)
        results.append((name, bench, ended, passed, detail))

    failures, cases, lines = summarize(results)
    for line in lines:
        print(line)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulators used {children.ru_utime + children.ru_stime:.1f} s of CPU, logs in {folder}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
