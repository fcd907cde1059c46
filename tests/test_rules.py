# ------------------------------------------------------------------------------------------------
# test_rules.py              tests of the LU.b and wide-space script
# ------------------------------------------------------------------------------------------------
# usage: $PYTHON_EXE tests/test_rules.py
# Each tests/cases/rules/*.txt becomes build/tests/rules/NAME.gds (tests/rulecase.py); the rule
# script runs on it in this process and its figures are held against the case's expect lines.
# Three cases also run as a command, for the exit status a shell sees.

import glob
import importlib.util
import io
import os
import re
import subprocess
import sys
import time

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "rules")
BUILD = os.path.join(ROOT, "build", "tests", "rules")
SCRIPT = os.path.join(ROOT, "scripts", "rules.py")
AS_COMMAND = ["lub_diag_19", "lub_diag_21", "err_garbage"]   # exit 0, 1, 2

npass = nfail = 0


def check(name, ok, detail=""):
    global npass, nfail
    if ok:
        npass += 1
        print(f"PASS {name}")
    else:
        nfail += 1
        print(f"FAIL {name} {detail}".rstrip())


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def figures(text):
    figs, bad = {}, []
    for line in text.splitlines():
        m = re.fullmatch(r"([a-z0-9_]+) = (.+)", line)
        if m:
            figs[m.group(1)] = m.group(2)
        else:
            bad.append(line)
    return figs, bad


# a figure's first word against VALUE: numbers (or x,y pairs) within tol, words exactly
def matches(got, want, tol):
    if got is None:
        return False
    first = got.split()[0]
    g, w = first.split(","), want.split(",")
    if len(g) != len(w):
        return False
    try:
        return all(abs(float(a) - float(b)) <= tol + 1e-9 for a, b in zip(g, w))
    except ValueError:
        return first == want


def run_case(rules, rulecase, path):
    case = rulecase.Case(path)
    gds = os.path.join(BUILD, case.name + ".gds")
    case.write(gds)
    out = io.StringIO()
    rc = rules.main([gds] + case.args, out)
    text = out.getvalue()
    figs, bad = figures(text)
    check(f"{case.name} lines are 'name = value'", not bad, f"({bad[:2]})")
    for name, want, tol in case.expect:
        if name == "exit":
            check(f"{case.name} exit {want}", rc == int(want), f"(got {rc}; {figs.get('error', '')})")
        else:
            check(f"{case.name} {name} {want}", matches(figs.get(name), want, tol),
                  f"(got {figs.get(name)})")
    if rc == 1:
        n = sum(int(v.split()[0]) for k, v in figs.items()
                if k.endswith("_violations") and k != "wide_space_violations")
        places = [k for k in figs if re.fullmatch(r"[a-z0-9_]+_violation_\d+", k)]
        check(f"{case.name} a place for each violation", n > 0 and len(places) == n,
              f"({n} violations, {len(places)} places)")
    return case, gds, rc, text


def main():
    t0 = time.time()
    os.makedirs(BUILD, exist_ok=True)
    try:
        import klayout.db  # noqa: F401
    except ImportError as e:
        check("klayout module in " + sys.executable, False, f"({e})")
        print(f"{npass} passed, {nfail} failed")
        return 1
    rules = load(SCRIPT, "rules")
    rulecase = load(os.path.join(ROOT, "tests", "rulecase.py"), "rulecase")

    paths = sorted(glob.glob(os.path.join(CASES, "*.txt")))
    check("rule cases found", len(paths) >= 30, f"({len(paths)})")
    done = {}
    for p in paths:
        try:
            case, gds, rc, text = run_case(rules, rulecase, p)
            done[case.name] = (case, gds, rc, text)
        except Exception as e:
            check(os.path.basename(p), False, f"({type(e).__name__}: {e})")

    for name in AS_COMMAND:
        if name not in done:
            check(f"{name} as a command", False, "(case missing)")
            continue
        case, gds, rc, text = done[name]
        r = subprocess.run([sys.executable, SCRIPT, gds] + case.args, capture_output=True, text=True)
        check(f"{name} as a command: exit {rc}, same figures", r.returncode == rc and r.stdout == text,
              f"(exit {r.returncode}) {r.stderr[-300:]}")

    print(f"rule tests: {time.time() - t0:.1f} s")
    print(f"{npass} passed, {nfail} failed")
    return 1 if nfail else 0


if __name__ == "__main__":
    sys.exit(main())
