"""Bounded ngspice runs of the project's own decks"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC_IMAGE = Path("build/rtl/postherm_cal.vvp")
NGSPICE = "ngspice"

# Icarus prints this when its image does not open, then either runs without the logic or
# waits for ngspice forever.
NO_IMAGE = "Unable to open input file"
SIM_ARGS = re.compile(r'sim_args\s*=\s*\[\s*"([^"]*)"', re.IGNORECASE)
POLL_SECONDS = 0.2


class SpiceError(RuntimeError):
    """An ngspice run that did not start, did not end in time or lost its logic."""


def link_logic_image(folder, root=ROOT):
    """Link the logic image into folder under a lower-case name, and return that name.

    ngspice lowers the case of a .model line, strings included, so an absolute path in d_cosim's
    sim_args breaks in any checkout whose path holds a capital letter."""
    return link_image(Path(root) / LOGIC_IMAGE, folder)


def link_image(image, folder):
    """Link one image into folder under its lower-case file name, and return that name."""
    image = Path(image)
    if not image.is_file():
        raise SpiceError(f"logic image {image} is missing: run make rtl")
    name = image.name.lower()
    link = Path(folder) / name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image.resolve())
    return name


def localize_images(text, folder):
    """The deck with every d_cosim image linked into folder and named by its lower-case file name."""
    def local(match):
        return match.group(0).replace(match.group(1), link_image(match.group(1), folder))
    return SIM_ARGS.sub(local, text)


def check_images(text, folder):
    """Refuse a deck whose d_cosim image would not open once ngspice has lowered its case."""
    for written in SIM_ARGS.findall(text):
        opened = Path(written.lower())
        if not opened.is_absolute():
            opened = Path(folder) / opened
        if not opened.is_file():
            raise SpiceError(f"logic image {written} would open as {opened}, which does not exist "
                             "(ngspice lowers the case of a .model line)")


def run(deck, folder, seconds, log_name="run.log"):
    """Run `ngspice -b deck` in folder and return (exit status, log text).

    Output and errors go to log_name as they come. The run is stopped and refused as soon as
    Icarus reports an image it cannot open, and when it passes seconds."""
    folder = Path(folder)
    check_images((folder / deck).read_text(errors="replace"), folder)
    log = folder / log_name
    polls = max(1, round(seconds / POLL_SECONDS))
    with open(log, "w") as output, open(log, errors="replace") as reader:
        process = subprocess.Popen([NGSPICE, "-b", deck], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        seen = ""
        try:
            for _ in range(polls):
                try:
                    process.wait(POLL_SECONDS)
                    break
                except subprocess.TimeoutExpired:
                    pass

                # watch the new output for an image that did not open
                seen = seen[-len(NO_IMAGE):] + reader.read()
                if NO_IMAGE in seen:
                    raise SpiceError(f"{folder / deck}: the co-simulator did not start "
                                     f"({NO_IMAGE}), see {log}")
            else:
                raise SpiceError(f"{folder / deck}: no result within {seconds:g} s, see {log}")
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    text = log.read_text(errors="replace")
    if NO_IMAGE in text:
        raise SpiceError(f"{folder / deck}: the co-simulator did not start ({NO_IMAGE}), see {log}")
    return process.returncode, text
