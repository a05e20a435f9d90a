# ==============================================================================
# ngspice.py    ngspice runs for the command benches
# ==============================================================================
import os
import re
import subprocess
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
KIT_DEVICES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class BenchError(Exception):
    pass


def environment(program):
    """$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR as paths."""
    try:
        return tuple(Path(os.environ[name])
                     for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise BenchError(f"{program}: {error.args[0]} is not set")


def run(folder, name, text, outputs=(), osdi=(), timeout=1500):
    """Write name.sp into folder and run it; every file in outputs must appear.

    Decks that share a folder may run at once, so the init file is replaced
    whole rather than rewritten under a reader.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    init = folder / f".spiceinit.{name}"
    init.write_text("set num_threads=1\nset ng_nomodcheck\noptran 1 1 1 10n 10u 0\n"
                    + "".join(f"osdi {KIT / 'osdi' / device}\n" for device in KIT_DEVICES)
                    + "".join(f"osdi {path}\n" for path in osdi))
    os.replace(init, folder / ".spiceinit")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder.name}/{name}: ngspice ran past {timeout} s")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*error", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{folder.name}/{name}: ngspice failed: "
                         f"{(errors or ['exit %d' % done.returncode])[0]}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise BenchError(f"{folder.name}/{name}: no {', '.join(missing)}")
