#!/usr/bin/env python3
"""Mutation run of the project's own tests.

Usage: tools/mutants.py --seed 61207 --count 30 src/char src/liberty src/study
"""
import argparse
import os
import random
import re
import shutil
import subprocess
import sys
import time

# A mutant is one operator or constant changed at one place, built incrementally in a scratch copy and run
# against ctest and the quick make targets: caught when one fails, survived when all pass, drawn again when it
# does not compile. The unit tests twice over (checked.*) run the same code with bounds checks, so they are left
# out unless --with-checked.
QUICK_TARGETS = ["proof", "sdf", "sta-read", "yosys-read"]
TEST_TIMEOUT_S = 300
TARGETS_TIMEOUT_S = 1200


def masked(text):
    """The text with comments, string and character literals and preprocessor lines blanked, same length."""
    out = list(text)
    i, n = 0, len(text)
    line_start = True
    while i < n:
        c = text[i]
        if line_start and text[i:].lstrip(" \t").startswith("#"):
            end = text.find("\n", i)
            end = n if end < 0 else end
            for k in range(i, end):
                out[k] = " "
            i = end
            continue
        line_start = c == "\n"
        if text.startswith("//", i):
            end = text.find("\n", i)
            end = n if end < 0 else end
            for k in range(i, end):
                out[k] = " "
            i = end
        elif text.startswith("/*", i):
            end = text.find("*/", i + 2)
            end = n if end < 0 else end + 2
            for k in range(i, end):
                if text[k] != "\n":
                    out[k] = " "
            i = end
        elif text.startswith('R"(', i):
            end = text.find(')"', i + 3)
            end = n if end < 0 else end + 2
            for k in range(i, end):
                out[k] = " "
            i = end
        elif c in "\"'":
            k = i + 1
            while k < n and text[k] != c:
                k += 2 if text[k] == "\\" else 1
            for m in range(i, min(k + 1, n)):
                out[m] = " "
            i = k + 1
        else:
            i += 1
    return "".join(out)


# Operators written with a space each side, as the project's format writes binary operators (template angle
# brackets and pointer stars have none).
SWAPS = [
    (r" < ", " <= "), (r" <= ", " < "), (r" > ", " >= "), (r" >= ", " > "),
    (r" == ", " != "), (r" != ", " == "), (r" && ", " || "), (r" \|\| ", " && "),
    (r" \+ ", " - "), (r" - ", " + "), (r" \* ", " / "), (r" / ", " * "),
    (r"\btrue\b", "false"), (r"\bfalse\b", "true"),
]
NUMBER = re.compile(r"(?<![\w.])(\d+\.\d*|\d*\.\d+|\d+)([eE][+-]?\d+)?(?![\w.])")
NEGATION = re.compile(r"!(?=[\w(])")


def changed_number(text):
    """An integer n becomes n + 1; a number with a point or an exponent is doubled."""
    if re.fullmatch(r"\d+", text):
        return str(int(text) + 1)
    return repr(float(text) * 2)


def sites(root, folders):
    """Every place a mutant can be made: (path, offset, original, replacement, "line:column")."""
    found = []
    for folder in folders:
        for name in sorted(os.listdir(os.path.join(root, folder))):
            if not name.endswith(".cpp"):
                continue
            path = os.path.join(folder, name)
            text = open(os.path.join(root, path)).read()
            code = masked(text)
            line_of = lambda at: f"{text.count(chr(10), 0, at) + 1}:{at - text.rfind(chr(10), 0, at)}"
            for pattern, replacement in SWAPS:
                for m in re.finditer(pattern, code):
                    found.append((path, m.start(), text[m.start():m.end()], replacement, line_of(m.start())))
            for m in NUMBER.finditer(code):
                found.append((path, m.start(), m.group(0), changed_number(m.group(0)), line_of(m.start())))
            for m in NEGATION.finditer(code):
                if code[m.start():m.start() + 2] != "!=":
                    found.append((path, m.start(), "!", "", line_of(m.start())))
    return found


def run(command, cwd, log, env=None, timeout=None):
    """Runs a shell command with its output appended to log; returns its exit code (124 on a time-out)."""
    with open(log, "a") as out:
        out.write("$ " + command + "\n")
        out.flush()
        try:
            return subprocess.run(command, shell=True, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=env, timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            out.write("time-out\n")
            return 124


def first_failure(log, start):
    """The first failed test or target named in log after offset start."""
    text = open(log).read()[start:]
    m = re.search(r"\d+ - (\S+) \((Failed|Timeout|SEGFAULT|Subprocess aborted|Exception)", text)
    if m:
        return m.group(1)
    m = re.search(r"Test +#\d+: (\S+) \.+\*\*\*", text)
    if m:
        return m.group(1)
    m = re.search(r"make: \*\*\* \[Makefile:\d+: ([\w-]+)\]", text)
    return "make " + m.group(1) if m else "a failure"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("folders", nargs="+", help="source folders whose .cpp files are mutated")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, default=30, help="mutants that compile")
    parser.add_argument("--jobs", type=int, default=2, help="build jobs, ctest jobs and ngspice workers")
    parser.add_argument("--scratch", default="/tmp/tla-mutants", help="the scratch copy, made afresh")
    parser.add_argument("--targets", default=" ".join(QUICK_TARGETS), help="quick make targets run after ctest")
    parser.add_argument("--with-checked", action="store_true", help="also build and run the checked unit tests")
    args = parser.parse_args()
    root = subprocess.run(["git", "rev-parse", "--show-toplevel"], capture_output=True, text=True, check=True).stdout.strip()

    # Draw the places in a fixed order from the seed
    candidates = sites(root, args.folders)
    random.Random(args.seed).shuffle(candidates)
    print(f"mutants: {len(candidates)} places in {' '.join(args.folders)}, seed {args.seed}, {args.count} to run", flush=True)

    # Copy the project's files into the scratch folder, with the build cache
    scratch = os.path.abspath(args.scratch)
    if os.path.exists(scratch):
        shutil.rmtree(scratch)
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=root, capture_output=True, text=True, check=True).stdout.split("\n")
    for name in filter(None, files):
        if os.path.isfile(os.path.join(root, name)):
            os.makedirs(os.path.dirname(os.path.join(scratch, name)), exist_ok=True)
            shutil.copy2(os.path.join(root, name), os.path.join(scratch, name))
    # The fault build's test copies the project's tracked files, so the scratch copy is a repository of its own
    git = ["git", "-c", "user.name=tla mutants", "-c", "user.email=mutants@localhost"]
    for command in (["init", "-q"], ["add", "-A"], ["commit", "-q", "-m", "scratch copy for tools/mutants.py"]):
        subprocess.run(git + command, cwd=scratch, check=True)
    if os.path.isdir(os.path.join(root, "build/ccache")):
        shutil.copytree(os.path.join(root, "build/ccache"), os.path.join(scratch, "build/ccache"))
    env = dict(os.environ, CCACHE_DIR=os.path.join(scratch, "build/ccache"), CCACHE_BASEDIR=scratch)
    log = os.path.join(scratch, "mutants.log")
    build_dir = "build/cmake"
    targets = "tla tla_unit" + (" tla_unit_checked" if args.with_checked else "")
    exclude = "" if args.with_checked else " -E '^checked[.]|^tla_unit_checked_NOT_BUILT'"
    build = f"cmake --build {build_dir} -j{args.jobs} --target {targets}"
    test = f"cd {build_dir} && ctest -j{args.jobs} --timeout {TEST_TIMEOUT_S} --stop-on-failure{exclude}"
    make = f"make -s -o build {args.targets} JOBS={args.jobs}" if args.targets else "true"

    # The unmutated copy must build and pass
    start = time.time()
    print("mutants: building and testing the unmutated copy", flush=True)
    if run(f"cmake -S . -B {build_dir} -DCMAKE_BUILD_TYPE=Release -Wno-dev", scratch, log, env) != 0 or run(build, scratch, log, env) != 0:
        sys.exit(f"mutants: the unmutated copy does not build; see {log}")
    if run(test, scratch, log, env) != 0 or run(make, scratch, log, env) != 0:
        sys.exit(f"mutants: the unmutated copy fails {first_failure(log, 0)}; see {log}")
    print(f"mutants: the unmutated copy passes ({time.time() - start:.0f} s)", flush=True)

    # Run each mutant, restoring its file after it
    caught, survived, stillborn = [], [], 0
    for path, offset, original, replacement, line in candidates:
        if len(caught) + len(survived) == args.count:
            break
        source = os.path.join(scratch, path)
        text = open(source).read()
        mutant = text[:offset] + replacement + text[offset + len(original):]
        where = f"{path}:{line} '{original.strip()}' -> '{replacement.strip()}'"
        number = len(caught) + len(survived) + 1
        started = time.time()
        with open(source, "w") as out:
            out.write(mutant)
        try:
            mark = os.path.getsize(log)
            if run(build, scratch, log, env) != 0:
                stillborn += 1
                print(f"mutant: {where}: does not compile, drawn again", flush=True)
                continue
            mark = os.path.getsize(log)
            if run(test, scratch, log, env) != 0 or run(make, scratch, log, env, TARGETS_TIMEOUT_S) != 0:
                caught.append((where, first_failure(log, mark)))
                print(f"mutant {number}: {where}: caught by {caught[-1][1]} ({time.time() - started:.0f} s)", flush=True)
            else:
                survived.append(where)
                print(f"mutant {number}: {where}: SURVIVED ({time.time() - started:.0f} s)", flush=True)
        finally:
            with open(source, "w") as out:
                out.write(text)

    # Score
    total = len(caught) + len(survived)
    print(f"mutants: seed {args.seed}, {' '.join(args.folders)}: {len(caught)} of {total} caught "
          f"({100 * len(caught) / max(total, 1):.0f}%), {len(survived)} survived, {stillborn} did not compile, "
          f"{time.time() - start:.0f} s")
    for where in survived:
        print(f"survivor: {where}")
    if total < args.count:
        sys.exit(f"mutants: only {total} places compiled of the {args.count} asked for")


if __name__ == "__main__":
    main()
