"""One ngspice run of a written deck, as the command benches make them."""
import re
import subprocess
import sys


def run(path, label, seconds, cwd):
    """Run the deck at path, keep its log beside it and stop the bench on any ngspice error."""
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=cwd, capture_output=True, text=True,
                                timeout=seconds)
    except subprocess.TimeoutExpired:
        sys.exit(f"{label}: {path} ran past {seconds} s")
    output = result.stdout + result.stderr
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", output, re.M):
        sys.exit(f"{label}: ngspice failed; see {path[:-3]}.log")
    return result.stdout


def figures(output, label, prefix=""):
    """Every "name = number" line of the output, after prefix; an unreadable number stops the bench."""
    found = {}
    for name, value in re.findall(rf"^\s*{prefix}(\w+) = (\S+)\s*$", output, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            sys.exit(f"{label}: unreadable {name} = {value}")
    return found
