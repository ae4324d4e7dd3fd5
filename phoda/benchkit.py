# ============================================================================
# benchkit.py           Run folders and ngspice runs for command benches
# ============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COSIM_IMAGE = ROOT / "build" / "rtl" / "trim_sar_cosim.vvp"

# Lines of an ngspice log that make its results worthless
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|is not available|Unable to open|Undefined parameter|"
                   r"Too (few|many) parameters|Could not find include", re.M)


class BenchError(RuntimeError):
    """A simulation that failed or did not do what the bench measures."""


# ----------------------------------------------------------------------------
# Environment given by signoff
# ----------------------------------------------------------------------------

def environment():
    """The run folder, header, cell netlist and corner that signoff passes to a command bench."""
    wanted = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    check_rf_devices(netlist)
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": netlist,
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def check_rf_devices(netlist):
    """Fail a bench whose gain cell breaks the RF-device rule; return (count, extracted, feeds) or None."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cell netlist unreadable: {error}") from error
    if not re.search(r"(?im)^\.subckt\s+gain_cell\b", text):
        return None

    # Imported here, because the deck's CPU call runs this file without the package
    from phoda.rfdevices import NetlistError, check_gain_cell
    try:
        return check_gain_cell(text)
    except NetlistError as error:
        raise BenchError(f"gain_cell: {error}") from error


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def flatten(path, folder, seen=()):
    """Text of a project SPICE file with its project includes read in.

    ngspice lowers the case of a d_cosim path, so the trim logic image is
    linked into the run folder under a lower-case name and $ROOT is replaced
    by that link.
    """
    path = Path(path).resolve()
    if path in seen:
        return ""
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            target = (path.parent / match[1]).resolve()
            if not target.is_file():
                raise BenchError(f"{path}: include {match[1]} not found")
            lines.append(flatten(target, folder, (*seen, path)))
        elif "$ROOT/build/rtl/trim_sar_cosim.vvp" in line:
            if not COSIM_IMAGE.is_file():
                raise BenchError(f"{COSIM_IMAGE} missing: run make rtl")
            link = Path(folder) / "sarimage.vvp"
            link.unlink(missing_ok=True)
            link.symlink_to(COSIM_IMAGE)
            lines.append(line.replace("$ROOT/build/rtl/trim_sar_cosim.vvp", "./sarimage.vvp"))
        else:
            lines.append(line)
    return "\n".join(lines)


def deck(env, title, body, files=()):
    """A whole deck: the corner's header, the listed cells, project files and the body."""
    parts = [f"* {title}", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"']
    parts += [flatten(ROOT / name, env["dir"]) for name in files]
    parts += [body, ".end", ""]
    return "\n".join(parts)


def run(env, name, text, timeout=1800):
    """Run one deck in the run folder and return its log. Raises BenchError on any failure."""
    folder = env["dir"]
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exit code {done.returncode}; see {folder / name}.log")
    if match := FATAL.search(log):
        line = log[match.start():].split("\n")[0]
        raise BenchError(f"{name}: {line.strip()}; see {folder / name}.log")
    if re.search(r"(?im)^\s*\S+\s*=\s*failed|measure .* failed", log):
        raise BenchError(f"{name}: a measure found nothing; see {folder / name}.log")
    return log


def values(log, names):
    """Last value printed as 'name = number' for each name. Raises on a missing one."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
        if not matches:
            raise BenchError(f"no value of {name} in the log")
        found[name] = float(matches[-1])
    return found


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

SEARCH_CONTROL = """
.control
tran 0.5n 4.5u 0 2n
meas tran code0 find v(code_in0) at=4.45u
meas tran code1 find v(code_in1) at=4.45u
meas tran code2 find v(code_in2) at=4.45u
meas tran code3 find v(code_in3) at=4.45u
meas tran done_v find v(done) at=4.45u
meas tran range_v find v(range_err) at=4.45u
print code0 code1 code2 code3 done_v range_v
.endc
"""


def search(env, control=SEARCH_CONTROL, name="search", extra=""):
    """Run the trim search in the tester environment and return (code, range_err, log).

    The search must end (done high) before 4.45 us. A search that ends with
    range_err keeps the code held before it, which is returned with the flag.
    """
    text = deck(env, f"trim search at {env['corner']}", extra + "\nvrf rfsrc 0 {rf_dc}\n" + control, ["benches/tester.sp"])
    log = run(env, name, text)
    level = values(log, ["code0", "code1", "code2", "code3", "done_v", "range_v"])
    half = env["vdd"] / 2
    if level["done_v"] < half:
        raise BenchError(f"{name}: the search did not end")
    code = sum(1 << bit for bit in range(4) if level[f"code{bit}"] > half)
    return code, level["range_v"] > half, log


NORMAL_MODE = """
vsup    vdd 0 {{vdd}}
{codes}
vten    ten  0 0
vsel0   sel0 0 0
vsel1   sel1 0 0
vsink   hsink 0 0
xdut    vdd 0 rf_in rf_out iref ten sel0 sel1 amux_out
+       code_in0 code_in1 code_in2 code_in3 cmp hsink phoda
"""


def normal_mode(code, vdd):
    """PHODA in normal mode with the code held on its logic inputs, as in an AC run."""
    return NORMAL_MODE.format(codes=code_sources(code, vdd))


def code_sources(code, vdd):
    """DC sources for the code lines at the logic boundary, as the held SAR outputs."""
    return "\n".join(f"vcode{bit} code_in{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4))


# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------

def children_cpu():
    """CPU seconds of the simulators that this bench has run and waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice_cpu(pid=None, depth=4):
    """CPU seconds used so far by the nearest ngspice process above pid.

    A deck calls this module through a backquote in echo, whose shell sits
    between ngspice and Python. The time comes from /proc, because ngspice's
    own rusage reports wall time.
    """
    pid = os.getppid() if pid is None else pid
    for _ in range(depth):
        text = Path(f"/proc/{pid}/stat").read_text()
        command = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        if command == "ngspice":
            ticks = sum(int(value) for value in fields[11:15])   # utime, stime, cutime, cstime
            return ticks / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    raise BenchError(f"no ngspice process within {depth} levels above this one")


# ----------------------------------------------------------------------------
# Entry and figures
# ----------------------------------------------------------------------------

def print_figures(figures):
    """Print each figure as 'name = number', the form signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


def entry(name, function):
    """Exit status of a command bench: 1 with the reason on stderr when it fails.

    The CPU time of the simulators is printed as cpu_s in both cases.
    """
    try:
        return function()
    except (BenchError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {children_cpu():.4g}")


# Plain decks print their own CPU time with
#     echo cpu_s = `python3 $ROOT/phoda/benchkit.py`
if __name__ == "__main__":
    print(f"{ngspice_cpu():.2f}")
