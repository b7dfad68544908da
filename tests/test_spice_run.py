"""Logic image paths and bounded ngspice runs"""

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from postherm import spice_run

ROOT = Path(__file__).resolve().parents[1]

# A deck whose logic image is named by the test; it runs in well under a second when the
# co-simulator starts.
DECK = """* logic image probe
VDD vdd 0 0.8
AIN [vdd vdd vdd] [clk_d rst_n_d cmp_d] to_logic
.model to_logic adc_bridge(in_low=0.4 in_high=0.4)
ALOGIC [clk_d rst_n_d cmp_d] [preset cal eq strobe t30 t29 t28 t27 t26 t25 t24 t23 t22 t21
+ t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 half done] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["IMAGE"]
.control
set num_threads=1
tran 1u 20u
.endc
.end
"""


def probe(folder, image):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(DECK.replace("IMAGE", str(image)))
    return folder


# paths that survive lower case

def test_an_image_path_with_capitals_is_refused_before_the_run(tmp_path):
    image = tmp_path / "UpperCase" / "Image.vvp"
    image.parent.mkdir()
    image.write_text("image\n")
    print("checking an absolute image path with capitals")
    with pytest.raises(spice_run.SpiceError, match="uppercase/image.vvp"):
        spice_run.check_images(DECK.replace("IMAGE", str(image)), tmp_path)
    (image.parent / "image.vvp").symlink_to(image)
    spice_run.check_images(DECK.replace("IMAGE", "image.vvp"), image.parent)


def test_a_missing_image_is_refused_before_the_run(tmp_path):
    with pytest.raises(spice_run.SpiceError, match="does not exist"):
        spice_run.check_images(DECK.replace("IMAGE", "postherm_cal.vvp"), tmp_path)


def test_images_are_linked_under_lower_case_names(tmp_path):
    image = tmp_path / "UpperCase" / "Logic.vvp"
    image.parent.mkdir()
    image.write_text("image\n")
    folder = tmp_path / "Run"
    folder.mkdir()
    text = spice_run.localize_images(DECK.replace("IMAGE", str(image)), folder)
    assert 'sim_args=["logic.vvp"]' in text
    assert (folder / "logic.vvp").resolve() == image.resolve()
    spice_run.check_images(text, folder)
    with pytest.raises(spice_run.SpiceError, match="missing"):
        spice_run.localize_images(DECK.replace("IMAGE", str(tmp_path / "nokit.vvp")), folder)


def test_the_logic_image_link_needs_the_built_image(tmp_path):
    with pytest.raises(spice_run.SpiceError, match="make rtl"):
        spice_run.link_logic_image(tmp_path, root=tmp_path / "Clone")


# runs in ngspice and Icarus

def test_a_co_simulator_without_its_image_fails_at_once(tmp_path, monkeypatch):
    # let the deck through, so that ngspice and Icarus meet the missing image themselves
    monkeypatch.setattr(spice_run, "check_images", lambda text, folder: None)
    folder = probe(tmp_path / "Missing", "postherm_cal.vvp")
    print("running ngspice with no logic image")
    started = time.monotonic()
    with pytest.raises(spice_run.SpiceError, match="co-simulator did not start"):
        spice_run.run("run.sp", folder, 60)
    seconds = time.monotonic() - started
    print(f"refused after {seconds:.1f} s")
    assert seconds < 10


def test_a_linked_image_runs_in_a_folder_with_capitals(tmp_path):
    image = ROOT / spice_run.LOGIC_IMAGE
    if not image.is_file():
        pytest.fail(f"{spice_run.LOGIC_IMAGE} is missing: run make rtl first")
    folder = probe(tmp_path / "UpperCase" / "Run", "postherm_cal.vvp")
    spice_run.link_logic_image(folder)
    print("running ngspice with the linked logic image")
    returncode, log = spice_run.run("run.sp", folder, 60)
    assert returncode == 0
    assert "mismatched" not in log


def test_one_logic_case_runs_in_a_clone_under_capitals(tmp_path):
    clone = tmp_path / "UpperCase" / "Postherm"
    print(f"cloning the committed HEAD into {clone}")
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True, timeout=120)
    print("building the logic image and the model in the clone")
    subprocess.run(["make", "rtl", "model"], cwd=clone, check=True, timeout=300,
                   stdout=subprocess.DEVNULL)

    # one case of the logic bench, bounded
    environment = {**os.environ, "SIGNOFF_VDD": "0.8", "SIGNOFF_TEMP": "37"}
    environment.pop("SIGNOFF_DIR", None)
    command = [sys.executable, "-m", "postherm.logic_bench", str(clone / "build" / "Run"),
               "--case", "offset_m2.00", "--jobs", "1"]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=clone, env=environment, capture_output=True, text=True,
                            timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "case offset_m2.00: code 17, HALF 1" in result.stdout
    assert "failures = 0" in result.stdout
