import re

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"  # the kit's models need hsa mode
DOUBTFUL = re.compile(r"error|warning|fatal|singular|not converge|abort", re.IGNORECASE)
STEPPING = re.compile(r"stepping (completed|failed)", re.IGNORECASE)


def run_problems(stdout, stderr, returncode):
    """What makes an ngspice run's output doubtful: no hsa mode, a nonzero exit, or an error or warning line.

    A failed dynamic gmin stepping is no problem when the next stepping that ngspice tries completes, because the
    operating point is then found all the same.
    """
    problems = []
    if "Compatibility modes selected: hs a" not in stdout:
        problems.append("hsa mode not set from .spiceinit")
    if returncode != 0:
        problems.append(f"exit code {returncode}")
    lines = (stdout + stderr).splitlines()
    for index, line in enumerate(lines):
        if not DOUBTFUL.search(line):
            continue
        if "dynamic gmin stepping failed" in line.lower():
            later = [STEPPING.search(other) for other in lines[index + 1:]]
            outcome = next((found[1].lower() for found in later if found), None)
            if outcome == "completed":
                continue
        problems.append(line.strip())
    return problems
