"""Compile the Trock model once per work folder, in Icarus or Verilator, and run one scenario per call."""

import hashlib
import math
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
TOP = "tb_trock"
TIMEOUT_S = 300
COLD_START_S = 14e-6
LOSS_WATCH_PERIODS = 20
SETTLE_S = 0.2e-6
STATES = ("IBIAS_CAL", "BAND_SEARCH", "ACQUIRE", "LOCKED")
MODES = ("disabled", "locked", "bypass")
SIMULATORS = ("icarus", "verilator")
VERILATOR_FLAGS = ["--binary", "--timing", "-Wno-fatal", "-j", "2", "--top-module", TOP]

# model rule breaches by rule, told apart by the text that trock_checks prints
BREACH = re.compile(r"model rule breach at (\S+) ns: (.*)")
RULES = {
    "output_pulse": re.compile(r"output (high|low) time \S+ ps under 40 % of \S+ ps"),
    "prescaler": re.compile(r"prescaler free-running while the oscillator is enabled"),
    "loss_flag": re.compile(r"ref_loss not up \d+ reference periods after the last edge"),
    "loss_pump": re.compile(r"pump still enabled \d+ reference periods after the last edge"),
    "false_flag": re.compile(r"ref_loss raised while the reference runs"),
    "frozen_band": re.compile(r"band code changed while the reference is lost"),
    "frozen_pump": re.compile(r"pump enabled while the reference is lost"),
    "window": re.compile(r"vctrl \S+ V outside the window while locked"),
}


def _bank_size():
    """The band count from the model's package, so that the runner checks against the same bank."""
    found = re.search(r"localparam int BANDS = (\d+);", (MODEL / "base.sv").read_text())
    if not found:
        raise RuntimeError("model/base.sv declares no BANDS")
    return int(found.group(1))


BANDS = _bank_size()


def sources():
    """The logic, then the model with its package first, since Icarus needs a package before its users."""
    logic = sorted(RTL.glob("*.sv"))
    if not logic:
        raise RuntimeError(f"no logic in {RTL}")
    package = MODEL / "base.sv"
    model = [package] + sorted(path for path in MODEL.glob("*.sv") if path != package)
    return logic + model


def compile_model(folder, simulator="icarus"):
    """Compile into folder unless the same sources are already compiled there for this simulator;
    returns the vvp file or the Verilator executable."""
    if simulator not in SIMULATORS:
        raise ValueError(f"simulator must be one of {SIMULATORS}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp") if simulator == "icarus" else ("verilator",):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    files = sources()
    digest = hashlib.sha256()
    if simulator == "verilator":
        digest.update(" ".join(VERILATOR_FLAGS).encode())
    for path in files:
        digest.update(str(path).encode())
        digest.update(path.read_bytes())
    stamp = digest.hexdigest()
    name = "trock_model.vvp" if simulator == "icarus" else "trock_model_verilator"
    compiled = folder / name
    stamp_file = folder / f"{compiled.stem}.sha256"
    if compiled.exists() and stamp_file.exists() and stamp_file.read_text() == stamp:
        return compiled

    # Compile under a private name and rename, so runs sharing the folder never see half a file.
    private = f"{os.getpid()}.{threading.get_ident()}"
    if simulator == "icarus":
        partial = folder / f"trock_model.{private}.vvp"
        command = ["iverilog", "-g2012", "-s", TOP, "-o", str(partial), *map(str, files)]
    else:
        build = folder / f"verilator.{private}"
        partial = build / "trock_model"
        command = ["verilator", *VERILATOR_FLAGS, "--Mdir", str(build), "-o", "trock_model", *map(str, files)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{simulator} compile did not finish within {TIMEOUT_S} s") from None
    if result.returncode != 0 or not partial.exists():
        raise RuntimeError(f"{command[0]} failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    os.replace(partial, compiled)
    if simulator == "verilator":
        shutil.rmtree(build, ignore_errors=True)
    stamp_file.write_text(stamp)
    return compiled


def parse(text):
    """Results and edges of one run's printed lines. A run that did not reach its end raises."""
    results, edges = {}, {"reference": [], "feedback": []}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("result", "edge"):
            continue
        if len(words) != 3:
            raise RuntimeError(f"unparsable line: {line!r}")
        kind, name, value = words
        if kind == "edge":
            if name not in edges:
                raise RuntimeError(f"unknown edge in line: {line!r}")
            edges[name].append(_number(value, line))
            continue
        if name in results:
            raise RuntimeError(f"{name} is printed twice")
        results[name] = None if value == "none" else _number(value, line)
    if results.get("done") != 1:
        raise RuntimeError("the run ended before its last line")
    if "violations" not in results:
        raise RuntimeError("the run printed no violation count")
    return results, edges


def breaches(text, violations):
    """Count of each rule's breaches in a run's printed lines. A breach of no known rule, or a count
    that differs from the run's own violation count, raises."""
    counts = dict.fromkeys(RULES, 0)
    for line in text.splitlines():
        found = BREACH.search(line)
        if not found:
            continue
        _number(found.group(1), line)
        rules = [rule for rule, pattern in RULES.items() if pattern.fullmatch(found.group(2).strip())]
        if len(rules) != 1:
            raise RuntimeError(f"breach of no known rule in line: {line!r}")
        counts[rules[0]] += 1
    if sum(counts.values()) != violations:
        raise RuntimeError(f"{sum(counts.values())} breaches printed for a violation count of {violations:g}")
    return counts


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise RuntimeError(f"unparsable number in line: {line!r}") from None
    if not math.isfinite(value):
        raise RuntimeError(f"value is not finite in line: {line!r}")
    return value


def run(params, folder, scenario, simulator="icarus", **settings):
    """One simulation call; returns its results, its edges and its whole output."""
    params = Path(params).resolve()
    if not params.is_file():
        raise RuntimeError(f"no parameter file {params}")
    compiled = compile_model(folder, simulator)
    arguments = [f"+params={params}", f"+scenario={scenario}"]
    arguments += [f"+{name}={value!r}" if isinstance(value, float) else f"+{name}={value}"
                  for name, value in settings.items()]
    command = ["vvp", "-n", str(compiled)] if simulator == "icarus" else [str(compiled)]
    try:
        result = subprocess.run([*command, *arguments], capture_output=True, text=True, timeout=TIMEOUT_S,
                                cwd=folder)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{scenario} did not finish within {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or any(word in output for word in ("FATAL", "ERROR", "%Fatal", "%Error")):
        raise RuntimeError(f"{scenario} failed (exit {result.returncode}):\n{output[-3000:]}")
    results, edges = parse(output)
    return results, edges, output


def _required(results, names):
    missing = [name for name in names if name not in results]
    if missing:
        raise RuntimeError(f"the run printed no {', '.join(missing)}")


def cold_start(params, folder, reference_hz, window_phase=0, run_s=COLD_START_S, band=None, ibias=None,
               simulator="icarus"):
    """Reset release to lock in locked mode. lock_time_s is infinite when the frequency never settled
    within 100 ppm for good. A band or Ibias code given here is held through its register override, as
    for a part calibrated at another temperature. breaches holds the count of each rule's breaches."""
    if not 0 <= window_phase < 1:
        raise ValueError("window_phase is a fraction of a reference period, from 0 to below 1")
    if band is not None and not 0 <= int(band) < BANDS or ibias is not None and not 0 <= int(ibias) <= 31:
        raise ValueError(f"band is 0 to {BANDS - 1} and ibias 0 to 31")
    results, _, output = run(params, folder, "cold_start", simulator, reference_hz=float(reference_hz),
                             window_phase=float(window_phase), run_s=float(run_s),
                             band=-1 if band is None else int(band), ibias=-1 if ibias is None else int(ibias))
    _required(results, ["lock_time_s", "cal_fail", "locked", "ibias", "band", "band_steps", "vctrl_v", "node1_v"])
    lock_time = results["lock_time_s"]
    return {
        "lock_time_s": math.inf if lock_time is None else lock_time,
        "cal_fail": int(results["cal_fail"]),
        "locked": int(results["locked"]),
        "ibias": int(results["ibias"]),
        "band": int(results["band"]),
        "band_steps": int(results["band_steps"]),
        "vctrl_v": results["vctrl_v"],
        "node1_v": results["node1_v"],
        "violations": int(results["violations"]),
        "breaches": breaches(output, results["violations"]),
    }


def loss(params, folder, reference_hz, state, mode, ibias, clk_half_phase, stopped_level, settle_s=SETTLE_S,
         simulator="icarus"):
    """Stop the reference settle_s after the sequencer reaches state (or after reset release when state is
    None), in the given mode and with the Ibias code forced. loss_periods is infinite when ref_loss never
    rose within 20 periods."""
    if state is not None and state not in STATES:
        raise ValueError(f"state must be one of {STATES} or None")
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}")
    if not 0 <= int(ibias) <= 31 or clk_half_phase not in (0, 1) or stopped_level not in (0, 1):
        raise ValueError("ibias is 0 to 31, clk_half_phase and stopped_level are 0 or 1")
    results, _, _ = run(params, folder, "loss", simulator, reference_hz=float(reference_hz),
                        state=state or "none", mode=mode, ibias=int(ibias), clk_half_phase=clk_half_phase,
                        stopped_level=stopped_level, settle_s=float(settle_s))
    _required(results, ["loss_periods"])
    periods = results["loss_periods"]
    return {"loss_periods": math.inf if periods is None else periods, "violations": int(results["violations"])}


def mode_changes(params, folder, reference_hz, delay_s=0.0, hold_s=2e-6, simulator="icarus"):
    """Cold start, then every change between the three modes and a reset in locked mode, each held for
    hold_s. min_pulse_pct is the shortest output high or low time as a share of the faster clock's period,
    or None when the output never toggled."""
    results, _, _ = run(params, folder, "mode_changes", simulator, reference_hz=float(reference_hz),
                        delay_s=float(delay_s), hold_s=float(hold_s))
    _required(results, ["min_pulse_pct"])
    return {"min_pulse_pct": results["min_pulse_pct"], "violations": int(results["violations"])}


def phase_errors(reference, feedback, period, cycles):
    """Feedback edge minus the nearest reference edge for the first cycles reference edges; every one
    must have a feedback edge within half a period. Positive means the feedback lags."""
    if len(reference) < cycles:
        raise RuntimeError(f"{len(reference)} reference edges for {cycles} cycles")
    if not feedback:
        raise RuntimeError("no feedback edge")
    errors = []
    for edge in reference[:cycles]:
        nearest = min(feedback, key=lambda other: abs(other - edge))
        if abs(nearest - edge) >= period / 2:
            raise RuntimeError(f"no feedback edge within half a period of the reference edge at {edge:.6e} s")
        errors.append(nearest - edge)
    return errors


def phase_step(params, folder, band, ibias, vctrl_v, reference_hz, step_s, cycles, simulator="icarus"):
    """The loop's blocks running at band, code and vctrl with the pump enabled and the reference step_s
    ahead of the first compared feedback edge; errors_s holds one phase error a reference cycle."""
    if not 0 <= int(band) < BANDS or not 0 <= int(ibias) <= 31 or int(cycles) < 1:
        raise ValueError(f"band is 0 to {BANDS - 1}, ibias 0 to 31 and cycles at least 1")
    results, edges, _ = run(params, folder, "phase_step", simulator, reference_hz=float(reference_hz),
                            band=int(band), ibias=int(ibias), vctrl_v=float(vctrl_v), step_s=float(step_s),
                            cycles=int(cycles))
    errors = phase_errors(edges["reference"], edges["feedback"], 1 / reference_hz, int(cycles))
    return {"errors_s": errors, "violations": int(results["violations"])}


def force_settle(params, folder, start_v, hold_s, read_s, reference_hz=195e6, simulator="icarus"):
    """Both filter nodes from start_v, force high for hold_s, then read_s with the pump off. Returns the
    nodes at the release and read_s after it."""
    if hold_s < 0 or read_s < 0:
        raise ValueError("hold_s and read_s must not be negative")
    results, _, _ = run(params, folder, "force_settle", simulator, reference_hz=float(reference_hz),
                        start_v=float(start_v), hold_s=float(hold_s), read_s=float(read_s))
    names = ["release_vctrl_v", "release_node1_v", "vctrl_v", "node1_v"]
    _required(results, names)
    return {name: results[name] for name in names} | {"violations": int(results["violations"])}
