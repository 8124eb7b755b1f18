import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from lutrim.cells import liberty
from lutrim.errors import DataError, LutrimError
from lutrim.files import swap_in


class MappingFailure(DataError):
    """The design did not map cleanly onto the libraries, as opposed to a check that
    could not run."""


# every file that a map writes in its folder, and all that a folder of lutrim's own holds
OWN_FILES = ("abc.lib", "abc.log", "map.ys", "yosys.log", "stat.txt", "netlist.v")

UNITS = ("time_unit", "voltage_unit", "current_unit", "capacitive_load_unit",
         "pulling_resistance_unit", "leakage_power_unit")

# ABC prints this for every combinational design, so it says nothing about a library.
HARMLESS = ("The network is combinational",)
# ABC maps the logic alone and skips each flip-flop, which dfflibmap has mapped before it.
# A cell skipped for any other reason (three-state, dont_use, no function) is a complaint.
SKIPPED_FLOP = re.compile(r'Scl_LibertyReadGenlib\(\) skipped sequential cell "[^"]*"\.')
SKIPPED = re.compile(r"has \d+ cells \((\d+) skipped: ([^()]*)\)")

ABC_PROBLEM = re.compile(r"warning|error|cannot|can't|fail|not find|not found|skipped",
                         re.IGNORECASE)
GROUP_HEAD = re.compile(r"(\w+)\s*\(\s*\"?([^()\"]*?)\"?\s*\)\s*$")
MODULE = re.compile(r"^=== (\S+) ===$")
TOTAL = re.compile(r"^\s*(\d+)(?:\s+(?:[-+.\deE]+|-))?\s+cells$")
PORTS = re.compile(r"^\s*\d+(?:\s+(?:[-+.\deE]+|-))?\s+ports$")
WIRES = re.compile(r"^\s*\d+(?:\s+(?:[-+.\deE]+|-))?\s+"
                   r"(?:public )?(?:wires|wire bits|ports|port bits|memories|memory bits)$")
ROW = re.compile(r"^\s*(\d+)(?:\s+(?:[-+.\deE]+|-))?\s+(\S+)$")
UNKNOWN_AREA = re.compile(r"Area for cell type \\?(\S+) is unknown")
LEGALIZE = re.compile(r"cannot be legalized")
FLOP = re.compile(r"\$_(?:S?DFF|ALDFF|DLATCH|SR)")


def check(design, libs, top=None, folder=None):
    """Map a design onto the given Liberty files and return its cell counts by type.

    The map runs in a fresh folder beside the given one, which takes its place only when
    the map succeeds, so a map that fails leaves an earlier run's folder as it was."""
    if folder is None:
        folder = Path(os.environ.get("LUTRIM_BUILD", "build")) / "map"
    folder = Path(folder).resolve()
    fresh, old = beside(folder, "part"), beside(folder, "old")
    libs = [Path(lib).resolve() for lib in libs]
    design = Path(design).resolve()
    for path in [design, *libs]:
        for place in (folder, fresh, old):
            if place == path or place in path.parents:
                raise DataError(f"{path} lies in the map folder {place}, which each map "
                                f"replaces; give the inputs from elsewhere")
    own_files(folder)
    discard(old)
    discard(fresh)
    try:
        fresh.mkdir(parents=True)
    except OSError as error:
        raise DataError(f"map folder {fresh} cannot be made: {error}") from None

    try:
        found = run(design, libs, top, fresh)
    except BaseException:
        shutil.rmtree(fresh, ignore_errors=True)
        raise

    try:
        swap_in(fresh, folder, old)
    except DataError:
        shutil.rmtree(fresh, ignore_errors=True)
        raise
    discard(old)
    return found


def run(design, libs, top, folder):
    if not libs:
        raise DataError("no Liberty library was given to map onto")
    missing = [str(lib) for lib in libs if not lib.is_file()]
    if missing:
        raise DataError("Liberty file not found: " + ", ".join(missing))
    # our own reader refuses what ABC and Yosys would take in silence (nan, a cut-off
    # file), naming the file and the value
    for lib in libs:
        liberty.read(lib)
    if not design.is_file():
        raise DataError(f"design not found: {design}")
    for tool in ("yosys", "yosys-abc"):
        if shutil.which(tool) is None:
            raise LutrimError(f"{tool} is not on PATH")

    log, script, stat_file = folder / "yosys.log", folder / "map.ys", folder / "stat.txt"
    merged = folder / "abc.lib"
    merged.write_text(merge(libs))

    script.write_text(yosys_script(design, libs, top, merged.name))

    # Both tools run in a private, short TMPDIR. ABC hangs under a long one, and Yosys
    # keeps converted libraries in TMPDIR keyed on path and mtime, which go stale when a
    # library is rewritten within the second.
    scratch = tempfile.mkdtemp(prefix="lutrim-", dir="/tmp")
    options = dict(cwd=folder, env=dict(os.environ, TMPDIR=scratch), capture_output=True,
                   text=True, stdin=subprocess.DEVNULL)
    try:
        # Yosys converts the libraries for ABC out of sight of its log, so ABC first
        # reads the merged file on its own to show us its complaints.
        reading = subprocess.run(["yosys-abc", "-c", f"read_lib -w {merged.name}"], **options)
        said = reading.stdout + reading.stderr
        (folder / "abc.log").write_text(said)
        complaints = [line.strip() for line in said.splitlines() if abc_problem(line)]
        if reading.returncode < 0:
            raise MappingFailure(failure(f"yosys-abc crashed (signal {-reading.returncode}) "
                                         "reading the libraries", said.splitlines()[-15:]))
        if reading.returncode != 0 or complaints:
            raise MappingFailure(failure("ABC could not use the libraries",
                                         complaints or said.splitlines()[-15:]))

        done = subprocess.run(["yosys", "-q", "-l", log.name, "-s", script.name], **options)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    text = log.read_text(errors="replace") if log.is_file() else ""
    if done.returncode != 0:
        said = told(text, done.stderr)
        errors = [line for line in said if "ERROR" in line]
        # dfflibmap stops Yosys at the first flop that no library cell can take
        if any(LEGALIZE.search(line) for line in errors):
            left = ", ".join(f"{count} {name}" for name, count in flops(text, top).items())
            raise MappingFailure(failure(
                f"the libraries hold no flip-flop for the design's flops, so dfflibmap "
                f"left {left} as generic cells", errors))
        raise MappingFailure(failure(f"yosys exited with status {done.returncode}",
                                     errors or said[-15:]))
    noted = warnings(text)
    if noted:
        raise MappingFailure(failure("yosys or ABC warned while mapping", noted))

    if not stat_file.is_file():
        raise DataError(failure("yosys wrote no statistics", text.splitlines()[-15:]))
    found = mapped(stat_file.read_text(), top)
    if not found:
        raise MappingFailure(f"{design} maps to no cell, because synthesis left no logic "
                             f"in {top or 'its top module'} (each output is a constant, "
                             f"an input or undriven)")
    return found


def told(log, stderr):
    """The lines of a Yosys run's log, then those of its stderr that the log lacks.

    Yosys under -q writes each error both to its log and to stderr, so taking both
    whole would give every error twice."""
    lines = log.splitlines()
    seen = set(lines)
    return lines + [line for line in stderr.splitlines() if line not in seen]


def beside(folder, suffix):
    return folder.with_name(f"{folder.name}.{suffix}")


def own_files(folder):
    """The entries of a map folder, which must all be files of the names in OWN_FILES.

    Any other entry (a file of another name, a subfolder) means that the folder is not
    lutrim's own, and it is refused and left as it is. A missing folder has no entries."""
    if folder.is_symlink() or (folder.exists() and not folder.is_dir()):
        raise DataError(f"map folder {folder} is not a folder")
    if not folder.exists():
        return []
    try:
        entries = sorted(folder.iterdir())
    except OSError as error:
        raise DataError(f"map folder {folder} cannot be read: {error}") from None
    foreign = [entry.name for entry in entries if entry.name not in OWN_FILES
               or (entry.is_dir() and not entry.is_symlink())]
    if foreign:
        raise DataError(f"map folder {folder} holds {', '.join(foreign)}, which no map "
                        f"writes, so it is not lutrim's own and is left as it is; a "
                        f"map folder holds only {', '.join(OWN_FILES)}")
    return entries


def discard(folder):
    """Remove a map folder that an earlier run left, if it is lutrim's own."""
    entries = own_files(folder)
    try:
        for entry in entries:
            entry.unlink()
        if folder.exists():
            folder.rmdir()
    except OSError as error:
        raise DataError(f"map folder {folder} cannot be removed: {error}") from None


def yosys_script(design, libs, top, merged):
    """The Yosys script, which names its own outputs relative to the map folder that it
    runs in, so that it still holds once the folder is swapped in."""
    each = " ".join(f'-liberty "{lib}"' for lib in libs)
    reader = "read_slang" if design.suffix == ".sv" else "read_verilog"
    lines = [f'{reader} "{design}"']
    lines += [f'read_liberty -lib "{lib}"' for lib in libs]
    lines += [
        f"synth -top {top} -flatten" if top else "synth -auto-top -flatten",
        f"dfflibmap {each}",
        f'abc -liberty "{merged}"',
        "opt_clean",
        f'tee -o stat.txt stat {each}',
        "write_verilog -noattr netlist.v",
    ]
    return "\n".join(lines) + "\n"


def warnings(text):
    """Lines of a Yosys log that warn or that tell of a library that ABC could not use."""
    found = []
    for line in text.splitlines():
        if line.startswith("ABC: "):
            if not line.startswith("ABC: + ") and abc_problem(line[len("ABC: "):]):
                found.append(line.strip())
        elif re.match(r"warnings?:", line.strip(), re.IGNORECASE):
            found.append(line.strip())
    return found


def abc_problem(message):
    message = message.strip()
    if any(note in message for note in HARMLESS) or SKIPPED_FLOP.fullmatch(message):
        return False
    # quoted names and paths can hold any word, so only the rest is searched
    bare = re.sub(r'"[^"]*"', '""', message)
    if summary := SKIPPED.search(bare):
        if not flops_alone(int(summary.group(1)), summary.group(2)):
            return True
        bare = bare[:summary.start()] + bare[summary.end():]
    return bool(ABC_PROBLEM.search(bare))


def flops_alone(skipped, reasons):
    """Whether ABC's count of skipped cells, as '1 seq; 0 tri-state; ...', holds
    flip-flops and nothing else."""
    found = {}
    for reason in reasons.split(";"):
        match = re.fullmatch(r"\s*(\d+)\s+(.+?)\s*", reason)
        if not match:
            return False
        found[match.group(2)] = int(match.group(1))
    return found.get("seq") == skipped and sum(found.values()) == skipped


def flops(log, top=None):
    """The generic flip-flops and latches that synth left for dfflibmap, by type, from
    the statistics that synth prints last."""
    end = log.find("Executing DFFLIBMAP pass")
    start = log.rfind("Printing statistics.", 0, end) if end >= 0 else -1
    if start < 0:
        raise DataError("the yosys log holds no statistics of synth before dfflibmap")
    found = counts(log[start:end], top)
    left = {name: found[name] for name in sorted(found) if FLOP.match(name)}
    if not left:
        raise DataError("dfflibmap could not map a flip-flop, but the statistics of synth "
                        "show none")
    return left


def mapped(text, top=None):
    """Cell counts from stat output in which every cell is a library cell of known area."""
    found = counts(text, top)
    generic = sorted(name for name in found if name.startswith("$"))
    if generic:
        raise MappingFailure("abc left generic cells unmapped: "
                        + ", ".join(f"{found[name]} {name}" for name in generic))
    unknown = sorted(set(UNKNOWN_AREA.findall(text)))
    if unknown:
        raise MappingFailure("no library gives the area of " + ", ".join(unknown))
    return found


def counts(text, top=None):
    """Cell counts by type from the output of the stat command."""
    lines = text.splitlines()
    modules = [(index, match.group(1).lstrip("\\")) for index, line in enumerate(lines)
               if (match := MODULE.match(line.strip()))]
    if top is not None:
        modules = [(index, name) for index, name in modules if name == top]
    if len(modules) != 1:
        raise DataError(f"stat output holds {len(modules)} matching modules, not one")

    start = modules[0][0] + 1
    total, counted = None, []
    for index in range(start, len(lines)):
        if MODULE.match(lines[index].strip()):
            break
        if match := TOTAL.match(lines[index]):
            total, start = int(match.group(1)), index + 1
            break
        if re.match(r"\s*\d", lines[index]):
            counted.append(lines[index])
    # stat leaves out the cell total of a module that holds no cell, and counts only
    # its wires and ports
    if total is None and any(PORTS.match(line) for line in counted) \
            and all(WIRES.match(line) for line in counted):
        return {}
    if total is None:
        raise DataError("stat output gives no cell total")

    found = {}
    for line in lines[start:]:
        match = ROW.match(line)
        if not match:
            break
        count, name = int(match.group(1)), match.group(2).lstrip("\\")
        found[name] = found.get(name, 0) + count
    if sum(found.values()) != total:
        raise DataError(f"stat output lists {sum(found.values())} cells by type "
                        f"but gives a total of {total}")
    return found


def merge(libs):
    """One Liberty library holding the cells of every file, for ABC.

    ABC refuses a first library with fewer than three kinds of cell and then reads
    every later file on its own, so one-cell files must be joined before abc sees
    them."""
    parts = [split(lib) for lib in libs]

    first_lib, first = libs[0], parts[0]
    for lib, part in zip(libs[1:], parts[1:]):
        for unit in UNITS:
            if part["units"].get(unit) != first["units"].get(unit):
                raise DataError(f"{lib} gives {unit} as {part['units'].get(unit)!r}, "
                                f"{first_lib} as {first['units'].get(unit)!r}")

    owners = {}
    for lib, part in zip(libs, parts):
        for kind, name, _ in part["groups"]:
            if kind != "cell":
                continue
            if name in owners:
                raise DataError(f"cell {name} is defined twice, in {owners[name]} and {lib}")
            owners[name] = lib

    # ABC 0.69 crashes on a template without an index for each of its variables, so such
    # a library is refused here by name rather than left to a segfault.
    for lib, part in zip(libs, parts):
        for kind, name, body in part["groups"]:
            if kind.endswith("_template"):
                variables = set(re.findall(r"\bvariable_(\d)\s*:", body))
                missing = variables - set(re.findall(r"\bindex_(\d)\s*\(", body))
                if missing:
                    lacking = ", ".join(f"index_{n}" for n in sorted(missing))
                    raise DataError(f"{lib}: {kind} {name} lacks {lacking}, which ABC needs")

    # other groups (templates, operating conditions) are taken from the first file
    # that names them
    seen = {(kind, name) for kind, name, _ in first["groups"]}
    extra = []
    for part in parts[1:]:
        for kind, name, body in part["groups"]:
            if kind == "cell" or (kind, name) not in seen:
                seen.add((kind, name))
                extra.append(body)
    text = first["text"]
    end = first["end"]
    return text[:end] + "".join(f"\n  {body}\n" for body in extra) + text[end:]


def split(path):
    """The top-level groups and unit attributes of one Liberty file."""
    text = Path(path).read_text(errors="replace")
    opening = next(liberty.scan(text), None)
    head = GROUP_HEAD.search(text[:opening[0]]) if opening and opening[1] == 1 else None
    if not head or head.group(1) != "library":
        raise DataError(f"{path} holds no library group")
    start = opening[0] + 1

    groups, attributes = [], []
    mark, head_at = start, None
    for index, depth in liberty.scan(text, start, 1):
        char = text[index]
        if char == "{" and depth == 2:
            head = GROUP_HEAD.search(text[mark:index])
            if not head:
                raise DataError(f"{path}: a group without a name at character {index}")
            attributes.append(text[mark:mark + head.start()])
            head_at = (mark + head.start(), head.group(1), head.group(2).strip())
        elif char == "}" and depth == 1 and head_at:
            groups.append((head_at[1], head_at[2], text[head_at[0]:index + 1]))
            mark, head_at = index + 1, None
        elif char == ";" and depth == 1:
            attributes.append(text[mark:index + 1])
            mark = index + 1
        elif char == "}" and depth == 0:
            units = {}
            for attribute in attributes:
                attribute = re.sub(r"/\*.*?\*/", "", attribute, flags=re.DOTALL)
                match = re.match(r"\s*(\w+)\s*(?::\s*\"?([^\";]*)\"?|\(([^)]*)\))", attribute)
                if match and match.group(1) in UNITS:
                    value = match.group(2) if match.group(2) is not None else match.group(3)
                    units[match.group(1)] = unit(value)
            return {"text": text, "end": index, "groups": groups, "units": units}
    raise DataError(f"{path}: the library group is not closed")


def unit(value):
    """A unit attribute in one spelling, so that (1, pf) matches (1.0, "pf")."""
    words = []
    for word in value.split(","):
        word = word.strip().strip('"').strip().lower()
        try:
            word = repr(float(word))
        except ValueError:
            pass
        words.append(word)
    return ",".join(words)


def failure(title, lines):
    return "\n  ".join([f"{title}:", *lines])
