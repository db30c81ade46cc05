"""Rerun mismatch samples of a bench with the mismatch of one block taken out.

python3 doc/block_mismatch.py OUT RUN [RUN ...] -- BLOCK [BLOCK ...]

Each RUN is a sample's run folder left by `signoff sim ... --samples N`. For
each RUN and BLOCK a copy is made under OUT, and in the copy's cells.spice the
kit devices inside the subcircuit BLOCK take renamed copies of the kit's
mismatch subcircuits whose every agauss and gauss is drawn but multiplied by
zero. The sequence of draws is therefore unchanged, and every other device keeps
exactly the mismatch that it had in RUN. BLOCK may carry a pattern after a colon
(logstage:xcmfb_), and then only the device lines that match it are changed.
The copy is simulated with ngspice, under the .spiceinit that signoff wrote
for the run, and with the bench's post, and a Markdown table of
error_pct for each run and block is printed. A copy without the figure is listed
as failed, and then the exit status is 1.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT_FILES = {
    "sg13_lv_nmos": "sg13g2_moslv_mod_mismatch.lib",
    "sg13_lv_pmos": "sg13g2_moslv_mod_mismatch.lib",
    "rhigh": "resistors_mod_mismatch.lib",
    "rppd": "resistors_mod_mismatch.lib",
    "rsil": "resistors_mod_mismatch.lib",
    "cap_cmim": "capacitors_mod_mismatch.lib",
    "pnpMPA": "sg13g2_hbt_mod_mismatch.lib",
}
SUFFIX = "_nominal"
DRAW = re.compile(r"\b(a?gauss)\(")


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise ValueError(f"no model folder {folder}")
    return folder


def closing(text, start):
    """Index of the parenthesis that closes the one opened just before start."""
    depth = 1
    for index in range(start, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                return index
    raise ValueError("unbalanced parentheses in a kit subcircuit")


def zero_draws(text):
    """Rewrite each agauss(nominal, ...) and gauss(nominal, ...) as its nominal plus the draw times zero."""
    out = []
    position = 0
    while True:
        match = DRAW.search(text, position)
        if not match:
            out.append(text[position:])
            return "".join(out)
        end = closing(text, match.end())
        arguments = text[match.end():end]
        nominal = arguments.split(",")[0].strip()
        if not nominal:
            raise ValueError(f"cannot read the nominal of {match.group(1)}({arguments})")
        out.append(text[position:match.start()])
        out.append(f"(({nominal})+0*{match.group(1)}({zero_draws(arguments)}))")
        position = end + 1


def kit_subcircuit(name, models):
    """The kit's mismatch subcircuit NAME, renamed, with its draws zeroed and its includes made absolute."""
    lines = (models / KIT_FILES[name]).read_text().splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.I)), None)
    if start is None:
        raise ValueError(f"no subcircuit {name} in {KIT_FILES[name]}")
    end = next((i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise ValueError(f"subcircuit {name} has no .ends")
    body = lines[start:end + 1]
    body[0] = re.sub(rf"^(\.subckt\s+){re.escape(name)}", rf"\g<1>{name}{SUFFIX}", body[0], flags=re.I)
    body = [re.sub(r"^\.include\s+(\S+)", lambda m: f".include {models / m.group(1)}", line) for line in body]
    return zero_draws("\n".join(body))


def rewrite(cells, block, pattern, models):
    """cells.spice with the kit devices of BLOCK on nominal copies, and the names of the kit subcircuits used."""
    lines = cells.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(block)}\s", line, re.I)), None)
    if start is None:
        raise ValueError(f"no subcircuit {block} in cells.spice")
    used = set()
    index = start + 1
    while index < len(lines) and not re.match(r"\.ends\b", lines[index], re.I):
        line = lines[index]
        fields = line.split()
        if fields and fields[0][0] in "xX" and (pattern is None or re.search(pattern, line)):
            for position, field in enumerate(fields[1:], start=1):
                if field in KIT_FILES:
                    fields[position] = field + SUFFIX
                    used.add(field)
                    lines[index] = " ".join(fields)
                    break
        index += 1
    if index == len(lines):
        raise ValueError(f"subcircuit {block} has no .ends")
    if not used:
        raise ValueError(f"no kit device in {block}" + (f" matches {pattern}" if pattern else ""))
    lines.extend(kit_subcircuit(name, models) for name in sorted(used))
    return "\n".join(lines) + "\n", used


def spice_init(run):
    """The .spiceinit that signoff wrote for the run, with the kit's OSDI models and the [spice] init lines."""
    init = run.resolve().parents[2] / "spice" / ".spiceinit"
    if not init.is_file():
        raise ValueError(f"no {init}")
    return init


def read_error(post_log):
    for line in post_log.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() == "error_pct":
            return float(value)
    raise ValueError("no error_pct")


def simulate(copy, root):
    with open(copy / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", str((copy / "run.sp").resolve())], cwd=copy, stdout=log, stderr=subprocess.STDOUT, check=True)
    command = (copy / "post.log.cmd").read_text()
    post = re.search(r"-c '([^']+)'", command)
    if not post:
        raise ValueError("cannot read post.log.cmd")
    with open(copy / "post.log", "w") as log:
        subprocess.run(post.group(1), shell=True, cwd=root, env=dict(os.environ, SIGNOFF_DIR=str(copy)),
                       stdout=log, stderr=subprocess.STDOUT, check=True)
    return read_error(copy / "post.log")


def isolate(out, run, block, root, models):
    name, _, pattern = block.partition(":")
    copy = out / f"{run.name}_{re.sub(r'[^A-Za-z0-9]+', '_', block).strip('_')}"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(run, copy, symlinks=True)
    for stale in ("run.log", "post.log"):
        (copy / stale).unlink(missing_ok=True)
    shutil.copy(spice_init(run), copy / ".spiceinit")
    text, _ = rewrite((copy / "cells.spice").read_text(), name, pattern or None, models)
    (copy / "cells.spice").write_text(text)
    (copy / "run.sp").write_text((copy / "run.sp").read_text().replace(str(run.resolve()), str(copy.resolve())))
    return simulate(copy, root)


def main(argv):
    if "--" not in argv or argv.index("--") < 3 or argv.index("--") == len(argv) - 1:
        print("usage: block_mismatch.py OUT RUN [RUN ...] -- BLOCK [BLOCK ...]", file=sys.stderr)
        return 2
    split = argv.index("--")
    out, runs, blocks = Path(argv[1]), [Path(run) for run in argv[2:split]], argv[split + 1:]
    root = Path.cwd()
    try:
        models = models_folder()
        for run in runs:
            if not (run / "cells.spice").is_file():
                raise ValueError(f"{run} is not a run folder")
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)

    failed = False
    print("| Run | as sampled | " + " | ".join(f"{block} nominal" for block in blocks) + " |")
    print("|---|---|" + "---|" * len(blocks))
    for run in runs:
        cells = [f"{read_error(run / 'post.log'):.3f}" if (run / "post.log").is_file() else "no post.log"]
        for block in blocks:
            try:
                cells.append(f"{isolate(out, run, block, root, models):.3f}")
            except (ValueError, OSError, subprocess.CalledProcessError) as error:
                cells.append(f"failed: {error}")
                failed = True
        print(f"| {run.name} | " + " | ".join(cells) + " |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
