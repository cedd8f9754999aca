import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.counter import LOGIC_LEVEL, single_pulse  # noqa: E402
from measure.waveform import crossings  # noqa: E402
from measure.wrdata import MeasureError, read_columns  # noqa: E402

OSDI = ROOT / "build" / "model" / "chevco.osdi"
COSIM = ROOT / "build" / "cosim" / "counter_cosim.so"

VDD = 3.3
VDDL = 1.2
TEST_RISE = 0.5e-6  # s
FIRST_TCLK = 0.7e-6  # s, first rising tester edge
FULL = 2**14 - 1
TIMEOUT = 16  # tester cycles
TOLERANCE = 5e-9  # s, on a window's length

# Model settings for the cases that need a frequency away from the line: a plain offset
# current at Vctl = Vref, with ct_dv and td given, sets f = Ic / (2 (ct_dv + Ic td)).
CT_DV = 0.72e-12


def offset_for(frequency, td):
    return 2 * frequency * CT_DV / (1 - 2 * frequency * td)


SLOW_PART = {"offset": offset_for(0.3e6, 3e-9), "ct_dv": CT_DV, "td": 3e-9}
FAST_PART = {"offset": offset_for(70e6, 1e-9), "ct_dv": CT_DV, "td": 1e-9}


class Case(NamedTuple):
    name: str
    code: int = 0
    lo: int = 0
    hi: int = FULL
    vctl: float = 1.8
    model: dict = {}
    pd_rise: float = None  # s, PD asserted here to stop the VCO
    dead: bool = False  # PD never released
    test_drop: float = None  # s, TEST low here for 2 us, then high again
    expect_pass: bool = None  # None: from the limits and the edges
    expect_count: int = None
    stop: float = None  # s, end of the run


def cycles(code):
    return 16 << min(code, 4)


def run_time(case):
    if case.stop is not None:
        return case.stop
    return 10e-6 + cycles(case.code) * 1e-6


# DECK

def bits(value, width):
    return ["high" if (value >> bit) & 1 else "low" for bit in range(width - 1, -1, -1)]


def deck(case):
    parameters = " ".join(f"{name}={value:.6g}" for name, value in case.model.items())
    pd_release = "pwl(0 {vdd} 0.2u {vdd} 0.201u 0)"
    if case.dead:
        pd = "dc {vdd}"
    elif case.pd_rise is not None:
        pd = f"pwl(0 {{vdd}} 0.2u {{vdd}} 0.201u 0 {case.pd_rise:.6g} 0 {case.pd_rise + 1e-9:.6g} {{vdd}})"
    else:
        pd = pd_release
    if case.test_drop is not None:
        drop, back = case.test_drop, case.test_drop + 2e-6
        test = (f"pwl(0 0 {TEST_RISE:.6g} 0 {TEST_RISE + 1e-9:.6g} {{vddl}} {drop:.6g} {{vddl}} "
                f"{drop + 1e-9:.6g} 0 {back:.6g} 0 {back + 1e-9:.6g} {{vddl}})")
    else:
        test = f"pwl(0 0 {TEST_RISE:.6g} 0 {TEST_RISE + 1e-9:.6g} {{vddl}})"
    inputs = ["tclk_d", "lclk_d", "test_d", *bits(case.code, 3), *bits(case.lo, 14), *bits(case.hi, 14)]
    outputs = ["window", "pass", "done", *[f"c{bit}" for bit in range(13, -1, -1)]]
    count = " + ".join(f"{2**bit}*(v(a_c{bit}) gt {LOGIC_LEVEL})" for bit in range(14))
    return f"""* chevco logic: counter in d_cosim beside the Verilog-A model, case {case.name}
.param vdd={VDD} vddl={VDDL}
.control
pre_osdi {OSDI}
.endc
.model vco_model chevco

* SUPPLIES AND PINS
vvdd VDD 0 {{vdd}}
vvddl VDDL 0 {{vddl}}
vctl_src VCTL 0 {case.vctl}
vref_src VREF 0 1.2
ibias 0 IBIAS 10u
vpd pd_s 0 {pd}
rpd pd_s PD 1k
vtest test_s 0 {test}
rtest test_s TEST 1k
vtclk tclk_s 0 pulse(0 {{vddl}} {FIRST_TCLK:.6g} 1n 1n 499n 1u)
rtclk tclk_s TCLK 1k
ctclk TCLK 0 20f

* VCO MODEL
nvco VCTL VREF IBIAS PD TEST OUT LCLK VDD VDDL 0 vco_model {parameters}
cout OUT 0 100f
clclk LCLK 0 5f

* COUNTER
abridge_in [TCLK LCLK TEST] [tclk_d lclk_d test_d] to_logic
.model to_logic adc_bridge in_low={{vddl/2}} in_high={{vddl/2}}
azero low zero_logic
.model zero_logic d_pulldown
aone high one_logic
.model one_logic d_pullup
acounter [{" ".join(inputs)}] [{" ".join(outputs)}] counter_rtl
.model counter_rtl d_cosim simulation="{COSIM}"
abridge_out [{" ".join(outputs)}] [{" ".join("a_" + name for name in outputs)}] to_analog
.model to_analog dac_bridge out_low=0 out_high=1

.control
set num_threads=1
set wr_singlescale
save v(LCLK) v(TEST) v(a_window) v(a_pass) v(a_done) {" ".join(f"v(a_c{bit})" for bit in range(14))}
tran 1n {run_time(case):.6g} 0 2n
wrdata logic.txt v(LCLK) v(TEST) v(a_window) v(a_pass) v(a_done)
let count = {count}
let count_end = count[length(count)-1]
echo "count_end = $&count_end"
.endc
.end
"""


# CHECKS

class Record(NamedTuple):
    time: np.ndarray
    lclk: np.ndarray
    test: np.ndarray
    window: np.ndarray
    passed: np.ndarray
    done: np.ndarray
    count: int


def simulate(case, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "logic.sp").write_text(deck(case))
    result = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice stopped with code {result.returncode}, see {folder / 'run.log'}")
    counts = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("count_end =")]
    if len(counts) != 1:
        raise MeasureError(f"no final count in {folder / 'run.log'}")
    data = read_columns(folder / "logic.txt", 6)
    (folder / "logic.txt").unlink()
    return Record(*data, count=int(round(float(counts[0]))))


def final(values):
    return bool(values[-1] > LOGIC_LEVEL)


def edges_inside(record, start, stop):
    rises = crossings(record.time, record.lclk, VDDL / 2, "rising")
    return int(np.count_nonzero((rises >= start) & (rises < stop)))


def check_measurement(case, record, after=0.0):
    """Problems of a run that must open one window and finish it with DONE."""
    problems = []
    inside = record.time >= after
    time = record.time[inside]
    try:
        start, stop = single_pulse(time, record.window[inside], "the window")
    except MeasureError as error:
        return [str(error)]

    length = stop - start
    if abs(length - cycles(case.code) * 1e-6) > TOLERANCE:
        problems.append(f"window {length * 1e6:.4f} us, expected {cycles(case.code)} tester cycles")
    if not final(record.done):
        problems.append("DONE low at the end")

    edges = edges_inside(record, start, stop)
    expected = case.expect_count if case.expect_count is not None else edges
    if abs(record.count - expected) > (0 if case.expect_count is not None else 1):
        problems.append(f"COUNT {record.count}, expected {expected} ({edges} LCLK edges in the window)")

    if case.expect_pass is not None:
        wanted = case.expect_pass
    else:
        wanted = case.lo <= record.count <= case.hi and edges <= FULL
    if final(record.passed) != wanted:
        problems.append(f"PASS {int(final(record.passed))}, expected {int(wanted)} with COUNT {record.count}")
    return problems


def check_timeout(case, record, due):
    """Problems of a run whose flag never returns: DONE by the time-out, PASS low."""
    problems = []
    rises = crossings(record.time, record.done, LOGIC_LEVEL, "rising")
    if rises.size == 0:
        return ["DONE never rose"]
    # two tester cycles of synchronizer and one of the state register beyond the time-out
    latest = due + (TIMEOUT + 3) * 1e-6
    if rises[0] > latest:
        problems.append(f"DONE rose at {rises[0] * 1e6:.3f} us, after {latest * 1e6:.3f} us")
    if final(record.passed):
        problems.append("PASS high for a part whose flag never returned")
    return problems


def check_test_drop(case, record):
    problems = []
    after = (record.time > case.test_drop + 10e-9) & (record.time < case.test_drop + 2e-6)
    for name, values in (("window", record.window), ("PASS", record.passed), ("DONE", record.done)):
        if np.any(values[after] > LOGIC_LEVEL):
            problems.append(f"{name} high while TEST is low")
    # the window before the drop is cut short, so the measurement is judged after it
    problems += check_measurement(case, record, after=case.test_drop + 2e-6)
    return problems


# CASES

def cases(base_count):
    window_end = FIRST_TCLK + 4e-6 + 16e-6
    plain = [Case(f"window_code_{code}", code=code) for code in range(8)]
    limits = [
        Case("limits_at_count", lo=base_count, hi=base_count, expect_count=base_count, expect_pass=True),
        Case("lo_above_count", lo=base_count + 1, expect_count=base_count, expect_pass=False),
        Case("hi_below_count", hi=base_count - 1, expect_count=base_count, expect_pass=False),
    ]
    special = [
        Case("slow_part_0p3_mhz", vctl=1.2, model=SLOW_PART, stop=55e-6),
        Case("saturating_count", code=4, vctl=1.2, model=FAST_PART, expect_count=FULL, expect_pass=False),
        Case("dead_part", dead=True, stop=30e-6),
        Case("stopped_mid_window", pd_rise=FIRST_TCLK + 12e-6, stop=window_end + 25e-6),
        Case("test_low_mid_window", test_drop=FIRST_TCLK + 10e-6, stop=50e-6),
    ]
    return plain + limits + special


def judge(case, record):
    if case.dead:
        return check_timeout(case, record, due=FIRST_TCLK + 2e-6)
    if case.pd_rise is not None:
        try:
            _, stop = single_pulse(record.time, record.window, "the window")
        except MeasureError as error:
            return [str(error)]
        return check_timeout(case, record, due=stop)
    if case.test_drop is not None:
        return check_test_drop(case, record)
    return check_measurement(case, record)


def edge_number(when):
    """Tester edge counted from TEST rising (the first edge after it is 1)."""
    return int(round((when - FIRST_TCLK) / 1e-6)) + 1


def timing_note(record):
    parts = []
    for name, values in (("window opens", record.window), ("DONE", record.done)):
        rises = crossings(record.time, values, LOGIC_LEVEL, "rising")
        if rises.size:
            parts.append(f"{name} at TCLK edge {edge_number(rises[-1])}")
    falls = crossings(record.time, record.window, LOGIC_LEVEL, "falling")
    if falls.size:
        parts.insert(1, f"window closes at edge {edge_number(falls[-1])}")
    return ", ".join(parts)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 benches/logic.py RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    for needed in (OSDI, COSIM):
        if not needed.exists():
            print(f"logic: {needed} is missing, run make model cosim", file=sys.stderr)
            return 1

    try:
        base = Case("window_code_0")
        base_count = simulate(base, folder / "base").count
        if base_count < 2:
            raise MeasureError(f"the base case counted {base_count} edges")
        failures = 0
        for case in cases(base_count):
            record = simulate(case, folder / case.name)
            problems = judge(case, record)
            failures += len(problems)
            summary = f"ok, COUNT {record.count}, PASS {int(final(record.passed))}, {timing_note(record)}"
            for problem in problems or [summary]:
                print(f"# {case.name}: {problem}")
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
