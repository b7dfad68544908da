"""Block benches at any corner"""

import os
import re
import subprocess
import sys
from pathlib import Path

from postherm import spice_run

USAGE = ("usage: python3 -m postherm.blocks BENCH [CORNER ...] [NAME=VALUE ...]\n"
         "(runs under $BLOCKS_OUT, default build/blocks)")

ROOT = Path(__file__).resolve().parents[1]

# name: (MOS, resistors, capacitors, temperature C, supply V)
CORNERS = {
    "tt": ("tt", "typ", "typ", 37, 0.80),
    "ss_cold": ("ss", "wcs", "wcs", 0, 0.75),
    "ff_hot": ("ff", "bcs", "bcs", 70, 0.85),
    "sf": ("sf", "typ", "typ", 37, 0.80),
    "fs": ("fs", "typ", "typ", 37, 0.80),
    "ff_hot_low_supply": ("ff", "bcs", "bcs", 70, 0.75),
    "ss_cold_fast_passives": ("ss", "bcs", "bcs", 0, 0.75),
    "ff_hot_slow_passives": ("ff", "wcs", "wcs", 70, 0.85),
}

# The longest block bench takes a few minutes, so a run past this bound has hung.
RUN_SECONDS = 1800

FIGURE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+$")

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def commit():
    """Short hash of the checked-out commit, which the recorded runs name."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise SystemExit(f"no ngspice models under {folder}")
    return folder


def corner_header(name, temperature=None, vdd=None):
    mos, res, cap, corner_temperature, corner_vdd = CORNERS[name]
    temperature = corner_temperature if temperature is None else temperature
    vdd = corner_vdd if vdd is None else vdd
    models = kit_folder() / "models"
    return "\n".join([
        f"* corner {name}",
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {temperature}",
        f".param vdd={vdd}",
        "",
    ])


def run(bench, corner, settings=None):
    deck = ROOT / "benches" / "blocks" / f"{bench}.sp"
    if not deck.is_file():
        raise SystemExit(f"no block bench {deck}")
    suffix = "".join(f"_{name}_{value}" for name, value in (settings or {}).items())
    folder = Path(os.environ.get("BLOCKS_OUT", ROOT / "build" / "blocks")) / bench / (corner + suffix)
    folder.mkdir(parents=True, exist_ok=True)

    # run folder: models, corner and the deck with project paths made absolute
    osdi = kit_folder() / "osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi {osdi / name}\n" for name in OSDI))
    # supply and temperature move the corner itself; other settings are deck parameters
    settings = dict(settings or {})
    temperature, vdd = settings.pop("temp", None), settings.pop("vdd", None)
    (folder / "corner.spice").write_text(corner_header(corner, temperature, vdd))
    text = deck.read_text().replace(".include cells/", f".include {ROOT}/cells/")

    # A deck written for signoff has no corner include, so add one below its title line.
    if not re.search(r"^\.include corner\.spice$", text, flags=re.M):
        title, _, rest = text.partition("\n")
        text = f"{title}\n.include corner.spice\n{rest}"
    for name, value in settings.items():
        text, count = re.subn(rf"^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value}", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"{bench} has no single .param {name} to set")
    text = text.replace("$ROOT", str(ROOT))
    try:
        text = spice_run.localize_images(text, folder)
    except spice_run.SpiceError as error:
        print(f"  failed: {error}")
        return None
    (folder / "run.sp").write_text(text)

    print(f"running {bench} at {corner}", flush=True)
    try:
        returncode, log = spice_run.run("run.sp", folder, RUN_SECONDS)
    except spice_run.SpiceError as error:
        print(f"  failed: {error}")
        return None
    figures = [line.strip() for line in log.splitlines() if FIGURE.match(line.strip())]
    if returncode != 0 or "Error" in log:
        print(f"  failed, see {folder / 'run.log'}")
        return None

    # figures from the bench's data files, by the channel benches' own measurements
    marker = re.search(r"^\* post: (\w+)$", text, flags=re.M)
    if marker:
        post = subprocess.run([sys.executable, "-m", "postherm.post", marker.group(1), str(folder)],
                              cwd=ROOT, capture_output=True, text=True)
        (folder / "post.log").write_text(post.stdout + post.stderr)
        if post.returncode != 0:
            print(f"  measurement failed, see {folder / 'post.log'}")
            return None
        figures += [line.strip() for line in post.stdout.splitlines() if FIGURE.match(line.strip())]
    return figures


def main(argv):
    if len(argv) < 2:
        print(USAGE, file=sys.stderr)
        return 2
    settings = dict(arg.split("=", 1) for arg in argv[2:] if "=" in arg)
    corners = [arg for arg in argv[2:] if "=" not in arg] or ["tt"]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        print(f"unknown corner {', '.join(unknown)}; known: {', '.join(CORNERS)}", file=sys.stderr)
        return 2
    failed = 0
    for corner in corners:
        figures = run(argv[1], corner, settings)
        if figures is None:
            failed += 1
            continue
        for line in figures:
            print(f"  {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
