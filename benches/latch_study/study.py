#!/usr/bin/env python3
# Latch timing study

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RUN = ROOT / "benches" / "run"
DELAY_DECK = HERE / "dlxtp_1_delay.sp"

VDD = 3.3
RAMP = 0.12e-9
CLOSE = 5.06e-9  # GATE falling at 50 %
STOP = 12e-9
CHECK = 11.9e-9
REFERENCE = 3e-9
LIMIT = 1.1
RESOLUTION = 1e-12

# Window tests
# Each test sweeps x, given as (50 % time, level) edges. Setup x is D ahead of GATE falling,
# hold x is D after it, and pulse x is the GATE high width.
TESTS = {
    "setup_rise": dict(kind="delay", rising=True, low=-1e-9, high=1e-9,
                       gate=(VDD, [(CLOSE, 0)]), d=(0, [(f"{CLOSE} - x", VDD)])),
    "setup_fall": dict(kind="delay", rising=False, low=-1e-9, high=1e-9,
                       gate=(VDD, [(CLOSE, 0)]), d=(VDD, [(f"{CLOSE} - x", 0)])),
    "hold_rise": dict(kind="hold", rising=True, low=-1e-9, high=1e-9,
                      gate=(VDD, [(CLOSE, 0)]), d=(0, [(f"{CLOSE} + x", VDD)])),
    "hold_fall": dict(kind="hold", rising=False, low=-1e-9, high=1e-9,
                      gate=(VDD, [(CLOSE, 0)]), d=(VDD, [(f"{CLOSE} + x", 0)])),
    "pulse_rise": dict(kind="pulse", rising=True, high=1.5e-9,
                       gate=(VDD, [(1.06e-9, 0), (4.06e-9, VDD), ("4.06e-9 + x", 0)]),
                       d=(0, [(2.06e-9, VDD)])),
    "pulse_fall": dict(kind="pulse", rising=False, high=1.5e-9,
                       gate=(VDD, [(1.06e-9, 0), (4.06e-9, VDD), ("4.06e-9 + x", 0)]),
                       d=(VDD, [(2.06e-9, 0)])),
}


def pwl(start, edges, ramp):
    points = [f"0 {start}"]
    level = start
    for time, new in edges:
        points.append(f"{{{time} - {ramp / 2}}} {level} {{{time} + {ramp / 2}}} {new}")
        level = new
    return "PWL(" + " ".join(points) + ")"


def measures(test):
    edge = "RISE" if test["rising"] else "FALL"
    settled = f"qend gt {0.9 * VDD}" if test["rising"] else f"qend lt {0.1 * VDD}"

    # Pass a hold when Q never reaches 50 % and ends at its old level
    if test["kind"] == "hold":
        swing = "MAX" if test["rising"] else "MIN"
        kept = f"qpeak lt {VDD / 2}" if test["rising"] else f"qpeak gt {VDD / 2}"
        held = f"qend lt {0.1 * VDD}" if test["rising"] else f"qend gt {0.9 * VDD}"
        return [f"let qpeak = {VDD / 2}",
                f"meas tran qpeak {swing} v(Q) FROM=1n TO={STOP}",
                f"meas tran qend FIND v(Q) AT={CHECK}",
                f"let pass = ({kept}) * ({held})"]

    # Pass a setup or pulse when Q switches once, within 10 % of the reference delay
    # A failed meas leaves its vector as preset, so -1 marks a missing crossing.
    source = "v(D)" if test["kind"] == "delay" else "v(GATE)"
    trigger = edge if test["kind"] == "delay" else "RISE"
    return ["let delay = -1",
            "let back = -1",
            f"meas tran delay TRIG {source} VAL={VDD / 2} {trigger}=1 TARG v(Q) VAL={VDD / 2} {edge}=1",
            f"meas tran back WHEN v(Q)={VDD / 2} CROSS=2",
            f"meas tran qend FIND v(Q) AT={CHECK}",
            f"let pass = (delay gt 0) * (delay le {LIMIT} * reference) * (back lt 0) * ({settled})"]


def run_block(test, value, keep="let const.passed = pass", indent=""):
    lines = [f"alterparam x = $&{value}", "reset"] if value else []
    lines += [f"tran 2p {STOP} 0 2p", *measures(test), keep, "destroy all"]
    return "\n".join(indent + line for line in lines)


def window_deck(name, test, gate_ramp):
    # Start a pulse search just above the GATE ramp, because a PWL needs rising times
    low = test.get("low", gate_ramp + 4e-12)
    reference = "" if test["kind"] == "hold" else f"""* Take the reference at a wide margin
{run_block(test, "", keep="let const.reference = delay")}
"""
    return f"""* ecrow__dlxtp_1 {name} search, tt, 3.3 V, 25 C

* Read the models and the netlist under test
.include models.spice
.include dut.spice

.temp 25
.param x={REFERENCE}

* Power the cell
VPWR VPWR 0 {VDD}
VGND VGND 0 0

* Drive GATE and D
VGATE GATE 0 {pwl(*test["gate"], gate_ramp)}
VD D 0 {pwl(*test["d"], RAMP)}

* Load Q
XDUT D GATE Q VGND VPWR ecrow__dlxtp_1
CLOAD Q VGND 10f

.control
* Keep the search state in the const plot
* Every run makes a new plot, and only the const plot is seen from all of them.
* let const.name assigns only to a vector that already exists, so each one is made here first.
setplot const
let reference = 1
let passed = 0
let low = {low}
let high = {test["high"]}

{reference}
* Check both ends of the bracket
{run_block(test, "low")}
if passed gt 0
  echo result {name} below $&low $&reference
  quit
end
{run_block(test, "high")}
if passed lt 1
  echo result {name} above $&high $&reference
  quit
end

* Bisect to the resolution
while high - low gt {RESOLUTION}
  let mid = (low + high) / 2
{run_block(test, "mid", indent="  ")}
  echo step $&mid $&passed
  if passed gt 0
    let high = mid
  else
    let low = mid
  end
end
echo result {name} $&high $&reference
.endc

.end
"""


def run_folder(base, index, netlist):
    """The run folder of one netlist, numbered so that netlists of the same name never share one."""
    return base / f"{index}_{netlist.name}"


def prepare(folder, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    (folder / "models.spice").write_text(f'.lib "{models}" tt\n')
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    dut = folder / "dut.spice"
    if dut.is_symlink() or dut.exists():
        dut.unlink()
    dut.symlink_to(netlist)


def search(folder, name, test, gate_ramp):
    deck = folder / f"{name}.sp"
    deck.write_text(window_deck(name, test, gate_ramp))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", deck.name, "-o", f"{name}.log"], cwd=folder, env=environment,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, stdin=subprocess.DEVNULL)
    log = (folder / f"{name}.log").read_text(errors="replace")
    found = re.search(rf"^result {name} (\S+)(?: (\S+))?(?: (\S+))?$", log, re.M)
    if not found:
        return name, None
    words = [word for word in found.groups() if word]
    if words[0] in ("below", "above"):
        return name, (words[0], float(words[1]), float(words[2]))
    return name, ("at", float(words[0]), float(words[1]))


def delays(folder, netlist):
    run = subprocess.run(["bash", str(RUN), str(DELAY_DECK), str(netlist), str(folder)],
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if run.returncode:
        return "delay", None
    return "delay", {name: float(value) for name, value in
                     (line.split() for line in (folder / "results.txt").read_text().splitlines())}


def report(netlist, results):
    delay = results.get("delay") or {}

    def ns(key):
        return f"{delay[key] * 1e9:.3f}" if key in delay else "-"

    def window(key, reference=False):
        found = results.get(key)
        if not found:
            return "failed"
        where, value, base = found
        text = f"{(base if reference else value) * 1e9:.3f}"
        if reference:
            return text
        return {"at": text, "below": f"< {text}", "above": f"> {text}"}[where]

    rows = [
        ("GATE to Q rise / fall (ns)", f"{ns('gate_q_rise')} / {ns('gate_q_fall')}"),
        ("D to Q rise / fall (ns)", f"{ns('d_q_rise')} / {ns('d_q_fall')}"),
        ("Setup D rise / fall (ns)", f"{window('setup_rise')} / {window('setup_fall')}"),
        ("Setup reference D to Q rise / fall (ns)",
         f"{window('setup_rise', True)} / {window('setup_fall', True)}"),
        ("Hold D rise / fall (ns)", f"{window('hold_rise')} / {window('hold_fall')}"),
        ("Pulse width Q rise / fall (ns)", f"{window('pulse_rise')} / {window('pulse_fall')}"),
        ("Pulse reference GATE to Q rise / fall (ns)",
         f"{window('pulse_rise', True)} / {window('pulse_fall', True)}"),
    ]
    if delay:
        rows += [
            ("D cap, GATE low / high (fF)",
             f"{delay['d_cap_gate_low'] * 1e15:.2f} / {delay['d_cap_gate_high'] * 1e15:.2f}"),
            ("GATE cap (fF)", f"{delay['gate_cap'] * 1e15:.2f}"),
            ("Leakage (pW)", f"{delay['leakage'] * 1e12:.1f}"),
        ]
    print(f"\n{netlist}")
    for label, value in rows:
        print(f"  {label:44} {value}")


def main():
    parser = argparse.ArgumentParser(description="Search the latch timing windows of each netlist.")
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "bench" / "latch_study")
    parser.add_argument("--gate-ramp", type=float, default=0.12,
                        help="GATE ramp of the window tests, rail to rail in ns")
    parser.add_argument("--tests", nargs="*", default=list(TESTS), choices=list(TESTS))
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("study: PDK_ROOT is not set")

    for netlist in arguments.netlists:
        if not netlist.is_file():
            sys.exit(f"study: no netlist at {netlist}")

    # Start every run, four at a time
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        for index, netlist in enumerate(arguments.netlists):
            netlist = netlist.resolve()
            folder = run_folder(arguments.folder.resolve(), index, netlist)
            prepare(folder, netlist)
            jobs[pool.submit(delays, folder / "delay", netlist)] = netlist
            for name in arguments.tests:
                jobs[pool.submit(search, folder, name, TESTS[name], arguments.gate_ramp * 1e-9)] = netlist

        # Collect the results as they finish
        results = {netlist.resolve(): {} for netlist in arguments.netlists}
        for job in concurrent.futures.as_completed(jobs):
            name, value = job.result()
            results[jobs[job]][name] = value
            print(f"== {jobs[job].stem} {name}: {'done' if value else 'failed'}", flush=True)

    # Print one table per netlist
    for netlist, found in results.items():
        report(netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist, found)
    # Fail on a run that printed nothing and on a search whose bracket never closed
    failed = any(value is None or (name != "delay" and value[0] != "at")
                 for found in results.values() for name, value in found.items())
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
